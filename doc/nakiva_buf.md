# nakiva_buf, output buffer

The buffer takes the third stage's output to the pins and drives 2 pF in parallel with
10 kOhm between OUTP and OUTN. Each side is a complementary class-AB source follower, the
output stage of "Low-Power Variable Gain Amplifier Free of Common-Mode Feedback Circuit"
(Yang Xiao et al., Journal of University of Electronic Science and Technology of China,
2013, section 1.4). We changed how the PMOS half is driven, because at ss_cold the slow
NMOS follower puts OUT near 1.1 V and the PMOS gate then has to sit a few hundred mV
above VSS. Nothing active may sit on that node (design review of the plan, DR1).

The figures in this note come from the runs listed under Results and Side runs.

## Ports

| port | direction | use |
|---|---|---|
| VDD | supply | 3.0 to 3.6 V |
| VSS | supply | ground and substrate |
| INP, INN | in | third stage's output, common mode VDD - 0.816 V nominal |
| OUTP, OUTN | out | chain output, common mode 1.1 to 1.9 V over the corners |
| IB | bias | 10 uA sourced into the pin by nakiva_bias |

## How it works

An NMOS follower with its drain at VDD and its gate on the input pulls OUT up. A PMOS
follower with its source on OUT, its drain at VSS and its n-well tied to OUT pulls it
down. Both gates carry the input signal, so the two devices push and pull around a
quiescent current and neither ever turns off at 0.5 Vpp. The NMOS gate is tied to the
input directly. The PMOS gate (gate_p, gate_n) is coupled from the input through a
5.95 pF cap_cmim with its top plate on the input, and it is held at the DC level
replica_gate through four 175 um rhigh segments in series (2.1 MOhm at tt). The coupling
corner is 11.5 kHz at tt and stays below 20 kHz at every corner.

The DC level of the PMOS gates comes from a replica, so the quiescent current is a device
ratio. Six rppd resistors of w 2 um and l 102.85 um hang from VDD and carry a 10 uA copy of
IB. The stage's load at r = 3 is four rppd segments, 411.4 um of w 2 um in all, carrying
15 uA, so the replica is that load made 1.5 times longer with 1.5 times as many resistor
ends, at two thirds of the current. Its drop is the stage's, contact resistance included,
so replica_in sits where the stage's output common mode sits and follows it over the
resistor corner and temperature. Below replica_in, one NMOS unit and one diode-connected
PMOS unit at 5 uA put replica_gate exactly where the main PMOS gates must sit for 5 uA a
unit. Each side's followers are ten units wide, drawn as ten fingers, so a side draws
50 uA by design. In simulation it draws about 56 uA at tt, for two reasons. The main PMOS
sees about 0.85 V more drain voltage than its diode-connected replica, and the long-L copy
that loads the rppd string carries about 0.7 % more than IB at its 2.5 V drain, which puts
replica_in 7 mV below the stage's common mode.

As an example, at ss_cold the input sits at 2.11 V, OUT at 1.14 V and the PMOS gates at
0.34 V. The gates dip to 0.19 V at the negative peak of a 0.5 Vpp output, and only gate
oxide, an rhigh end and a capacitor plate see that node. The only transistor whose drain
sits that low is MGATE1, the replica's 5 uA sink, and its node carries no signal. It is
long and wide enough to stay in saturation there with 0.18 V to spare.

The output common mode is the input's less one NMOS gate-source voltage, so it runs from
1.14 V at ss_hot to 1.94 V at ff_cold. The differential load does not care.

## Sizing

The gain is the followers' transconductance against the 5 kOhm that each side sees of the
differential load. The NMOS follower sits on the substrate, so its body effect keeps its
own gain near 0.88, and its width buys little gain. It also puts its full gate-drain
overlap on the stage's output. We therefore kept it narrow (20/0.45 in ten fingers a side) and
gave the width to the PMOS (100/0.4 in ten fingers), whose n-well is on its source. The input capacitance
sets the limit, since the stage's pole at r = 3 needs each buffer input at or below about
0.1 pF. The bias network is a large part of it, because the rhigh's end capacitance and
the cap_cmim bottom plate both sit on the PMOS gate. We split the rhigh into four
segments so that its capacitance to the substrate is spread along the line as on silicon,
rather than lumped at the gate end by the model.

The followers use L below the 0.6 um (NMOS) and 0.5 um (PMOS) that the architecture
(section Blocks) asks of gates seeing the full supply. No follower gate sees more than
3.0 V to any terminal, and that peak is the NMOS gate to the substrate at ff_cold. The
mirror uses 80/20 units (an IB diode of two units, 160/20 in two fingers, and two units
for the 10 uA copy) so that the rppd copy stays within 1 % up to a 2.9 V drain and MGATE1
keeps a low VDSAT. The schematic carries
the reason for each size beside the device.

Wire loads are estimates (cap_cpara to VSS): 3 fF on each input, 2 fF on each PMOS gate,
50 fF on each output for the wire and the PMOS n-well, 10 fF on replica_gate, and the
cap_cmim bottom plate at 20 fF.

## Testbench

benches/blocks/buf_tb.sp feeds each input from an ideal common-mode source through
54.4 kOhm, which stands for the third stage at its top gain. The common mode is one of the
replica's six rppd resistors carrying a copy of the bench's IB, scaled by 6, so it is the
replica-equivalent level at every corner. IB is 10 uA in parallel with 10 MOhm, and the load is 2 pF in
parallel with 10 kOhm between OUTP and OUTN.

An AC run gives the gain and the upper -3 dB frequency from the source. The input
capacitance is the imaginary part of the current in the 54.4 kOhm resistor over the input
voltage at 1 MHz, under differential drive. The gate corner is where the PMOS gate's
response to the input falls 3 dB below its 500 kHz value. The transient starts its tone
at 5 us with the amplitude that the AC gain says gives 0.5 Vpp differential at the
output. The quiescent figures are averages over 3 to 5 us, before the tone. Harmonics come
from a Hann-weighted DFT of ten periods (25 to 45 us), and the headroom of every transistor
is its least VDS - VDSAT over the same record, from the PSP operating-point
variables vds and vdss. A missing device or a failed measure prints a line starting with
"error", which makes the runner fail.

The runner's --param lines come before the deck's own .param line and lose to it, so the
side runs below edit rsource, cm_offset or the time step in a copy of the deck.
benches/blocks/buf_measure_tb.sp checks the harmonic and windowed-minimum lines on
signals with known answers.

| figure | meaning |
|---|---|
| gain_500k_db | OUTP - OUTN over INP - INN at 500 kHz |
| gain_step_150k_db | gain at 150 kHz less gain at 500 kHz |
| source_gain_500k_db | output over the source voltage at 500 kHz |
| f_high_mhz | upper -3 dB frequency of source_gain |
| gate_corner_khz | lower -3 dB frequency of gate_p over INP |
| cin_ff | capacitance of one input at 1 MHz |
| idd_pin_ua | quiescent current into the VDD pin |
| idd_q_ua | idd_pin_ua plus the current fed into IB |
| idd_signal_ua | as idd_q_ua, averaged while the tone runs |
| out_cm_v, in_cm_v | output and input common mode at rest |
| replica_in_v, replica_gate_v | replica nodes at rest |
| gate_low_v | lowest gate_p voltage during the record |
| hd3_dbc, hd2_dbc, vout_vpp | harmonics and peak-to-peak of OUTP - OUTN |
| headroom_DEV | least VDS - VDSAT of device XMDEV over the record |

## Results

Every figure below is a schematic figure. The runs were made from the repository root
after `make build/xschem/nakiva_buf.spice`, with `python3 benches/run_deck.py
benches/blocks/buf_tb.sp --folder FOLDER` and these corner options.

| run | options |
|---|---|
| tt | `--process tt --temp 27 --vdd 3.3 --vddl 1.2 --res typ --cap typ` |
| ss_cold | `--process ss --temp -40 --vdd 3.0 --vddl 1.08 --res wcs --cap wcs` |
| ss_hot | `--process ss --temp 85 --vdd 3.0 --vddl 1.08 --res wcs --cap wcs` |
| ff_cold | `--process ff --temp -40 --vdd 3.6 --vddl 1.32 --res bcs --cap bcs` |
| ff_hot | `--process ff --temp 85 --vdd 3.6 --vddl 1.32 --res bcs --cap bcs` |

| figure | target | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| gain_500k_db | -1.5 within 0.5 | -1.78 | -1.72 | -2.01 | -1.56 | -1.83 |
| gain_step_150k_db | within 0.3 | -0.017 | -0.006 | -0.012 | -0.026 | -0.049 |
| source_gain_500k_db | | -1.98 | -1.86 | -2.20 | -1.78 | -2.14 |
| f_high_mhz | at least 10 | 32.7 | 33.9 | 30.1 | 36.1 | 31.8 |
| gate_corner_khz | below 20 | 11.5 | 7.2 | 9.6 | 14.6 | 19.5 |
| cin_ff | about 100 or less | 96.7 | 97.5 | 100.1 | 93.7 | 96.9 |
| idd_pin_ua | | 127.3 | 123.4 | 122.4 | 135.7 | 131.2 |
| idd_q_ua | about 130, at most 150 at tt | 137.5 | 133.6 | 132.6 | 146.0 | 141.5 |
| idd_signal_ua | | 138.8 | 135.1 | 134.0 | 147.2 | 142.7 |
| in_cm_v | | 2.480 | 2.110 | 2.091 | 2.866 | 2.851 |
| replica_in_v | | 2.473 | 2.104 | 2.086 | 2.856 | 2.842 |
| out_cm_v | stated | 1.532 | 1.141 | 1.136 | 1.938 | 1.931 |
| replica_gate_v | | 0.857 | 0.340 | 0.454 | 1.275 | 1.384 |
| gate_low_v | | 0.705 | 0.189 | 0.297 | 1.127 | 1.232 |
| hd3_dbc | at most -65 | -85.0 | -84.8 | -82.8 | -87.2 | -84.4 |
| hd2_dbc | | -99.1 | -96.1 | -96.4 | -103.5 | -107.0 |
| vout_vpp | 0.5 | 0.500 | 0.500 | 0.500 | 0.500 | 0.500 |

The headroom rows give the least VDS - VDSAT in volts. At ss_cold this is the DR1 check,
and every transistor stays in saturation over the whole record.

| device | role | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| MUPP1 | pull-up, side P | 1.619 | 1.741 | 1.688 | 1.542 | 1.492 |
| MUPN1 | pull-up, side N | 1.615 | 1.737 | 1.684 | 1.539 | 1.489 |
| MDOWNP1 | pull-down, side P | 1.392 | 1.021 | 0.978 | 1.819 | 1.775 |
| MDOWNN1 | pull-down, side N | 1.394 | 1.024 | 0.980 | 1.818 | 1.774 |
| MUPR1 | replica pull-up | 1.620 | 1.742 | 1.689 | 1.546 | 1.494 |
| MDOWNR1 | replica pull-down, diode | 0.537 | 0.682 | 0.526 | 0.546 | 0.392 |
| MREF1 | IB diode | 0.541 | 0.653 | 0.522 | 0.557 | 0.427 |
| MDROP1 | rppd string copy | 2.293 | 1.942 | 1.883 | 2.698 | 2.643 |
| MGATE1 | replica sink | 0.677 | 0.178 | 0.251 | 1.117 | 1.186 |

## Side runs

These runs were made on the first version of the schematic, which drew each follower as
ten separate 1-finger devices, the IB diode and the string copy as two devices each, and
the replica string as 51 units of 2 x 12.1 um. They have not been rerun on the present
schematic. They use copies of the deck in the run folder.

| run | command |
|---|---|
| cm_up | `sed 's/^\.param rsource=54.4k cm_offset=0$/.param rsource=54.4k cm_offset=0.01/' benches/blocks/buf_tb.sp > /tmp/nakiva-buf/side/buf_cm_up.sp` then `python3 benches/run_deck.py /tmp/nakiva-buf/side/buf_cm_up.sp --folder /tmp/nakiva-buf/side/cm_up` |
| cm_down | `sed 's/^\.param rsource=54.4k cm_offset=0$/.param rsource=54.4k cm_offset=-0.01/' benches/blocks/buf_tb.sp > /tmp/nakiva-buf/side/buf_cm_down.sp` then `python3 benches/run_deck.py /tmp/nakiva-buf/side/buf_cm_down.sp --folder /tmp/nakiva-buf/side/cm_down` |
| low_source | `sed 's/^\.param rsource=54.4k cm_offset=0$/.param rsource=19.2k cm_offset=0/' benches/blocks/buf_tb.sp > /tmp/nakiva-buf/side/buf_low_source.sp` then `python3 benches/run_deck.py /tmp/nakiva-buf/side/buf_low_source.sp --folder /tmp/nakiva-buf/side/low_source` |
| fine_step | `sed 's/^tran 2n 45u 0 2n$/tran 0.5n 45u 0 0.5n/' benches/blocks/buf_tb.sp > /tmp/nakiva-buf/side/buf_fine_step.sp` then `python3 benches/run_deck.py /tmp/nakiva-buf/side/buf_fine_step.sp --folder /tmp/nakiva-buf/side/fine_step` |
| measure | `python3 benches/run_deck.py benches/blocks/buf_measure_tb.sp --folder /tmp/nakiva-buf/measure` |

All at tt. The first four are schematic figures.

| figure | tt | cm_up (+10 mV) | cm_down (-10 mV) | low_source (19.2 kOhm) | fine_step (0.5 ns) |
|---|---|---|---|---|---|
| gain_500k_db | -1.78 | -1.74 | -1.82 | -1.78 | -1.78 |
| f_high_mhz | 32.0 | 32.5 | 31.6 | 56.8 | 32.0 |
| idd_q_ua | 137.5 | 144.6 | 130.6 | 137.5 | 137.5 |
| out_cm_v | 1.518 | 1.523 | 1.513 | 1.518 | 1.518 |
| hd3_dbc | -85.03 | -84.80 | -85.47 | -84.85 | -85.03 |

An error in the stage's output common mode moves the buffer's quiescent current by about
0.7 uA per mV, because the followers run near gm/ID 14 and nothing degenerates them. A
quarter of the time step leaves HD3 within 0.01 dB.

The measure run takes a tone with HD3 of -60 dBc and HD2 of -80 dBc plus a decaying 2 mV
offset, and a second tone with the two swapped. It printed hd3_dbc_a = -60.0003,
hd2_dbc_a = -80.0012, hd3_dbc_b = -80, hd2_dbc_b = -60.0002. For the windowed minimum it
printed least_c = 0.3 (deeper dip before the record, ignored) and least_d = 0.1 (deeper
dip inside it).

## Open points

- The gain is -2.01 dB at ss_hot, just past its target, and the input capacitance is
  100.1 fF there. At tt both are inside. More pull-down width buys gain and costs input
  capacitance at about the same rate, so the next step is a lower-capacitance bias for
  the PMOS gate (a bootstrapped rhigh, for one).
- The main pairs run about 9 % above the 10:1 ratio at tt. About half of that comes from
  the lower drain voltage of the diode-connected replica PMOS and half from the 0.7 % that
  MDROP carries above IB, so both need a fix if the ratio has to hold closer.
- Not run yet: noise, mismatch, the crossing corners, power-up (the PMOS gates charge
  through 2.1 MOhm and 6 pF, about 12 us a time constant at tt), the response to a
  code-change glitch, and the chain benches. The 50 fF on each output for the n-well is
  an estimate, not an extraction.
