# nakiva_buf, output buffer

The buffer takes the third stage's output to the pins and drives 2 pF in parallel with
10 kOhm between OUTP and OUTN. Each side is a complementary class-AB source follower, the
output stage of "Low-Power Variable Gain Amplifier Free of Common-Mode Feedback Circuit"
(Yang Xiao et al., Journal of University of Electronic Science and Technology of China,
2013, section 1.4). We changed how the PMOS half is driven, because at ss_cold the slow
NMOS follower puts OUT near 1.1 V and the PMOS gate then has to sit a few hundred mV
above VSS. Nothing active may sit on that node (design review of the plan, DR1).

The figures in this note come from the runs listed under Results, Crossings, Layout,
Design failures and Side runs.

## Ports

| port | direction | use |
|---|---|---|
| VDD | supply | 3.0 to 3.6 V |
| VSS | supply | ground and substrate |
| INP, INN | in | third stage's output, common mode VDD - 0.82 V nominal |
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
ratio. The replica load is 51 rppd units in series from VDD, each a separate instance of
the stage's own load unit (w 2 um, l 12.1 um), and it carries a 10 uA copy of IB. In
units of the stage, that is 51 resistor units at 8 current units of 1.25 uA, which is the
408 units of drop that the stage's load has at every r (34 units at 12 current units at
r = 3, for example). The heads are counted the same way on both sides, so replica_in sits
where the stage's output common mode sits and follows it over the resistor corner and
temperature. Below replica_in, one NMOS finger and one diode-connected PMOS finger at
5 uA set replica_gate, and the main followers repeat that finger 12 times (NMOS) and
10 times (PMOS) a side. With both in series, a side carries between 50 and 60 uA by
design. In simulation it carries 60.5 uA at tt, because the main PMOS sees about 0.85 V
more drain voltage than its diode-connected replica. The long-L copy that loads the rppd
string carries about 0.7 % more than IB at its 2.5 V drain, which puts replica_in 7 mV
below the stage's common mode.

As an example, at ss_cold the input sits at 2.09 V, OUT at 1.13 V and the PMOS gates at
0.33 V. The gates dip to 0.175 V at the negative peak of a 0.5 Vpp output, and only gate
oxide, an rhigh end and a capacitor plate see that node. The only transistor whose drain
sits that low is MGATE1, the replica's 5 uA sink, and its node carries no signal. It is
long and wide enough to stay in saturation there with 0.16 V to spare.

The output common mode is the input's less one NMOS gate-source voltage, so it runs from
1.13 V at ss_hot to 1.93 V at ff_cold. The differential load does not care.

## Sizing

The gain is the followers' transconductance against the 5 kOhm that each side sees of the
differential load. The NMOS follower sits on the substrate, so its body effect keeps its
own gain near 0.88, and its gate-drain overlap sits on the stage's output. The PMOS
(100/0.4 in ten fingers) has its n-well on its source. The input capacitance sets the
limit, since the stage's pole at r = 3 needs each buffer input at or below about 0.1 pF.
Two extra NMOS fingers cost less input capacitance per dB of gain than PMOS width does,
because the added NMOS current flows through the PMOS too and raises both
transconductances. In side runs at tt, one NMOS finger a side gave 0.042 dB per fF of
input capacitance, one PMOS finger 0.019 dB per fF. The NMOS followers are therefore
24/0.45 in twelve fingers, two more than the PMOS, which keeps the gain inside its target
at ss_hot (see Design failures). The bias network is a large part of the input
capacitance, because the rhigh's end capacitance and the cap_cmim bottom plate both sit on
the PMOS gate. We split the rhigh into four segments so that its capacitance to the
substrate is spread along the line as on silicon, rather than lumped at the gate end by
the model.

The followers use L below the 0.6 um (NMOS) and 0.5 um (PMOS) that the architecture
(section Blocks) asks of gates seeing the full supply. No follower gate sees more than
3.0 V to any terminal, and that peak is the NMOS gate to the substrate at ff_cold. The
mirror uses 80/20 units (an IB diode of two units, 160/20 in two fingers, and two units
for the 10 uA copy) so that the rppd copy stays within 1 % up to a 2.9 V drain and MGATE1
keeps a low VDSAT. The schematic carries the reason for each size beside the device.

The schematic carries no wire loads, since the cell is drawn and its extraction gives them
(Layout). Until then it carried estimates as cap_cpara to VSS: 3 fF on each input, 2 fF on
each PMOS gate, 50 fF on each output for the wire and the PMOS n-well, 10 fF on
replica_gate, and the cap_cmim bottom plate at 20 fF. The tables under Results and
Crossings were made with those estimates.

## Testbench

benches/blocks/buf_tb.sp feeds each input from a stand-in of the third stage at its top
gain, built of the kit's parts. Each is the stage's load at r = 3, 34 separate rppd units
of w 2 um and l 12.1 um in series from VDD, whose lower end is the buffer input. A
current source at that end sinks 15 uA (12 current units) with the signal current on
top, and the 15 uA follows the bench's IB with its 10 MOhm share, as the stage's current
does. The input level and the source impedance (54.4 kOhm at tt, with the string's own
capacitance to the substrate) therefore follow the resistor corner and temperature as the
stage's do, independently of the buffer's own replica. A 0 V source between each string
and its input measures the input current. IB is 10 uA in parallel with 10 MOhm, and the
load is 2 pF in parallel with 10 kOhm between OUTP and OUTN.

An AC run gives the gain and the upper -3 dB frequency from the source. The source
voltage is the stand-in's unloaded one, the string's voltage scaled by the source current
over the current that the string carries with the input attached. The input capacitance
is the imaginary part of the measured input current over the input voltage at 1 MHz,
under differential drive. The gate corner is where the PMOS gate's response to the input
falls 3 dB below its 500 kHz value. The transient starts its tone at 5 us with the
current amplitude that the AC run says gives 0.5 Vpp differential at the output. The
quiescent figures are averages over 3 to 5 us, before the tone. Harmonics come from a
Hann-weighted DFT of ten periods (25 to 45 us), and the headroom of every transistor is
its least VDS - VDSAT over the same record, from the PSP operating-point variables vds and
vdss. A missing device or a failed measure prints a line starting with "error", which
makes the runner fail.

Before the stand-in was built from rppd units, the bench took its common mode from a
unity-gain copy of one string and fed each input from an ideal source through a fixed
54.4 kOhm. The side runs below were made on copies of that earlier deck.
benches/blocks/buf_measure_tb.sp checks the harmonic and windowed-minimum lines on
signals with known answers.

benches/blocks/buf_signoff_tb.sp is the bench that `signoff/nakiva_buf.toml` runs on the
extraction. It repeats buf_tb.sp with two changes. The extraction renumbers the devices,
so it probes nets only (gate_p, replica_in, replica_gate) and has no headroom lines. The
stand-in's IB share, which buf_tb.sp draws as a transconductance from the bench's IB node,
is a 6.4 MOhm resistor from each string's lower end to VSS. That end follows VDD as the
stage's IB pin does, and the resistor draws the same 0.3 to 0.45 uA within 3 %. Against
buf_tb.sp on the same schematic, the input common mode moved by 0.1 mV and idd_q_ua by
0.1 uA at most over tt, ss_cold and ff_hot (runs in build/work/nakiva_buf/new_CORNER and
old_CORNER, `signoff sim ... buf --corner CORNER --schematic -j 1`, with a copy of the
configuration that names buf_tb.sp for the old ones).

| figure | meaning |
|---|---|
| gain_500k_db | OUTP - OUTN over INP - INN at 500 kHz |
| gain_step_150k_db | gain at 150 kHz less gain at 500 kHz |
| source_gain_500k_db | output over the unloaded source voltage at 500 kHz |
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

Every figure below is a schematic figure, made while the schematic still carried its wire
estimates (Sizing). The runs were made from the repository root
after `make build/xschem/nakiva_buf.spice`, with `python3 benches/run_deck.py
benches/blocks/buf_tb.sp --folder /tmp/nakiva-order/buf_tb/RUN` and these corner options.

| run | options |
|---|---|
| tt | `--process tt --temp 27 --vdd 3.3 --vddl 1.2 --res typ --cap typ` |
| ss_cold | `--process ss --temp -40 --vdd 3.0 --vddl 1.08 --res wcs --cap wcs` |
| ss_hot | `--process ss --temp 85 --vdd 3.0 --vddl 1.08 --res wcs --cap wcs` |
| ff_cold | `--process ff --temp -40 --vdd 3.6 --vddl 1.32 --res bcs --cap bcs` |
| ff_hot | `--process ff --temp 85 --vdd 3.6 --vddl 1.32 --res bcs --cap bcs` |

| figure | target | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| gain_500k_db | -1.5 within 0.5 | -1.72 | -1.68 | -1.94 | -1.51 | -1.76 |
| gain_step_150k_db | within 0.3 | -0.016 | -0.006 | -0.012 | -0.025 | -0.047 |
| source_gain_500k_db | | -1.92 | -1.83 | -2.14 | -1.71 | -2.04 |
| f_high_mhz | at least 10 | 27.2 | 25.8 | 23.4 | 32.2 | 28.6 |
| gate_corner_khz | below 20 | 11.5 | 7.2 | 9.6 | 14.6 | 19.5 |
| cin_ff | about 100 or less | 98.4 | 99.3 | 101.8 | 95.5 | 98.5 |
| idd_pin_ua | | 136.5 | 131.7 | 131.5 | 144.9 | 141.1 |
| idd_q_ua | about 130, at most 150 at tt | 146.7 | 141.9 | 141.7 | 155.2 | 151.4 |
| idd_signal_ua | | 148.0 | 143.3 | 143.0 | 156.4 | 152.6 |
| in_cm_v | | 2.464 | 2.093 | 2.076 | 2.849 | 2.835 |
| replica_in_v | | 2.457 | 2.087 | 2.071 | 2.839 | 2.826 |
| out_cm_v | stated | 1.524 | 1.132 | 1.130 | 1.929 | 1.925 |
| replica_gate_v | | 0.843 | 0.325 | 0.441 | 1.260 | 1.371 |
| gate_low_v | | 0.693 | 0.176 | 0.287 | 1.113 | 1.221 |
| hd3_dbc | at most -65 | -87.8 | -87.4 | -85.6 | -89.5 | -86.7 |
| hd2_dbc | | -100.7 | -97.5 | -98.0 | -104.9 | -108.6 |
| vout_vpp | 0.5 | 0.500 | 0.500 | 0.500 | 0.500 | 0.500 |

Every target is met at the five corners, two of them closely. Against the earlier bench
with its ideal source through 54.4 kOhm, only the source side moved. The upper -3 dB
frequency fell by 3.7 to 8.4 MHz over the corners (to 23.4 MHz at ss_hot), because the
source now carries the string's capacitance to the substrate and its resistance follows
the resistor corner, and source_gain_500k_db moved by 0.03 dB at most. The gain, the
currents and the levels stayed within 0.1 dB, 0.1 uA and 1 mV, and HD3 within 0.1 dB. The quiescent current at
tt is 146.7 uA, above the 130 uA aimed at and 3.3 uA inside the 150 uA limit. The input
capacitance is 101.8 fF at ss_hot, 2 % above the 100 fF aimed at. It reaches the chain
through the stage's pole at r = 3, and the last chain run (5.09 MHz at ss_hot against the
specification's 1.2 MHz, with the previous buffer) leaves ample room for it.

The headroom rows give the least VDS - VDSAT in volts. At ss_cold this is the DR1 check,
and every transistor stays in saturation over the whole record.

| device | role | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| MUPP1 | pull-up, side P | 1.625 | 1.748 | 1.692 | 1.551 | 1.498 |
| MUPN1 | pull-up, side N | 1.630 | 1.754 | 1.699 | 1.555 | 1.502 |
| MDOWNP1 | pull-down, side P | 1.384 | 1.013 | 0.973 | 1.807 | 1.765 |
| MDOWNN1 | pull-down, side N | 1.381 | 1.008 | 0.969 | 1.806 | 1.766 |
| MUPR1 | replica pull-up | 1.634 | 1.757 | 1.702 | 1.561 | 1.507 |
| MDOWNR1 | replica pull-down, diode | 0.537 | 0.682 | 0.526 | 0.546 | 0.392 |
| MREF1 | IB diode | 0.541 | 0.653 | 0.522 | 0.557 | 0.427 |
| MDROP1 | rppd string copy | 2.277 | 1.925 | 1.868 | 2.681 | 2.628 |
| MGATE1 | replica sink | 0.663 | 0.164 | 0.238 | 1.102 | 1.173 |

## Crossings

The same bench was run once at the crossings that the specification's ranges allow, with
the same command and run folder pattern as above. VDDL does not reach the buffer, so it is
left at 1.08 V in the sf and fs runs. Every figure is a schematic figure.

| run | options |
|---|---|
| x_ss_cold_hv | `--process ss --temp -40 --vdd 3.6 --vddl 1.08 --res wcs --cap wcs` |
| x_ff_hot_lv | `--process ff --temp 85 --vdd 3.0 --vddl 1.32 --res bcs --cap bcs` |
| x_ss_cold_bcs | `--process ss --temp -40 --vdd 3.0 --vddl 1.08 --res bcs --cap bcs` |
| x_ss_hot_bcs | `--process ss --temp 85 --vdd 3.0 --vddl 1.08 --res bcs --cap bcs` |
| x_ff_cold_wcs | `--process ff --temp -40 --vdd 3.6 --vddl 1.32 --res wcs --cap wcs` |
| x_ff_hot_wcs | `--process ff --temp 85 --vdd 3.6 --vddl 1.32 --res wcs --cap wcs` |
| x_sf_cold, x_fs_cold | `--process sf` (or `fs`) `--temp -40 --vdd 3.0 --vddl 1.08 --res typ --cap typ` |
| x_sf_hot, x_fs_hot | `--process sf` (or `fs`) `--temp 85 --vdd 3.0 --vddl 1.08 --res typ --cap typ` |
| x_sf_cold_hv, x_fs_cold_hv | as x_sf_cold and x_fs_cold with `--vdd 3.6` |
| x_sf_hot_hv, x_fs_hot_hv | as x_sf_hot and x_fs_hot with `--vdd 3.6` |

For sf and fs we ran both ends of VDD. The input common mode is VDD - 0.82 V, so every
node of the buffer moves up and down with VDD while the gate-source voltages do not. Low
VDD therefore gives the least headroom (MGATE1 0.37 V at x_sf_cold against 0.89 V at
x_sf_cold_hv) and also the lowest gain, and it is the hard end at sf and fs as it is at
ss. High VDD gives the highest quiescent current and the highest NMOS gate-to-substrate voltage. The "others"
column is the least headroom of the eight other transistors.

| run | gain (dB) | f_high (MHz) | gate corner (kHz) | cin (fF) | idd_q (uA) | in_cm (V) | out_cm (V) | gate_low (V) | hd3 (dBc) | MGATE1 (V) | others (V) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -1.72 | 27.2 | 11.5 | 98.4 | 146.7 | 2.464 | 1.524 | 0.693 | -87.8 | 0.663 | 0.537 |
| ss_cold | -1.68 | 25.8 | 7.2 | 99.3 | 141.9 | 2.093 | 1.132 | 0.176 | -87.4 | 0.164 | 0.653 |
| ss_hot | -1.94 | 23.4 | 9.6 | 101.8 | 141.7 | 2.076 | 1.130 | 0.287 | -85.6 | 0.238 | 0.522 |
| ff_cold | -1.51 | 32.2 | 14.6 | 95.5 | 155.2 | 2.849 | 1.929 | 1.113 | -89.5 | 1.102 | 0.546 |
| ff_hot | -1.76 | 28.6 | 19.5 | 98.5 | 151.4 | 2.835 | 1.925 | 1.221 | -86.7 | 1.173 | 0.392 |
| x_ss_cold_hv | -1.59 | 26.4 | 7.2 | 98.0 | 150.2 | 2.688 | 1.654 | 0.699 | -89.5 | 0.684 | 0.653 |
| x_ff_hot_lv | -1.84 | 28.1 | 19.5 | 99.8 | 144.9 | 2.240 | 1.399 | 0.694 | -85.1 | 0.648 | 0.392 |
| x_ss_cold_bcs | -1.67 | 31.5 | 14.6 | 94.9 | 142.7 | 2.254 | 1.270 | 0.314 | -86.8 | 0.302 | 0.653 |
| x_ss_hot_bcs | -1.93 | 28.0 | 19.5 | 97.9 | 142.3 | 2.240 | 1.270 | 0.427 | -84.1 | 0.378 | 0.522 |
| x_ff_cold_wcs | -1.51 | 26.3 | 7.2 | 99.8 | 154.3 | 2.687 | 1.788 | 0.972 | -90.8 | 0.960 | 0.546 |
| x_ff_hot_wcs | -1.76 | 23.8 | 9.6 | 102.3 | 150.6 | 2.669 | 1.782 | 1.077 | -89.4 | 1.029 | 0.392 |
| x_sf_cold | -1.63 | 28.4 | 9.9 | 98.4 | 144.0 | 2.173 | 1.232 | 0.382 | -86.5 | 0.369 | 0.579 |
| x_sf_hot | -1.89 | 25.5 | 13.2 | 101.0 | 143.3 | 2.158 | 1.232 | 0.491 | -84.6 | 0.443 | 0.425 |
| x_fs_cold | -1.62 | 28.6 | 9.9 | 97.3 | 144.2 | 2.173 | 1.298 | 0.377 | -90.0 | 0.367 | 0.581 |
| x_fs_hot | -1.88 | 25.7 | 13.2 | 100.0 | 143.4 | 2.157 | 1.296 | 0.488 | -87.7 | 0.442 | 0.451 |
| x_sf_cold_hv | -1.55 | 29.0 | 9.9 | 97.1 | 152.5 | 2.768 | 1.757 | 0.906 | -88.4 | 0.893 | 0.580 |
| x_sf_hot_hv | -1.81 | 26.0 | 13.2 | 99.7 | 149.4 | 2.753 | 1.753 | 1.014 | -86.5 | 0.963 | 0.426 |
| x_fs_cold_hv | -1.54 | 29.2 | 9.9 | 96.0 | 152.8 | 2.768 | 1.825 | 0.904 | -91.8 | 0.892 | 0.581 |
| x_fs_hot_hv | -1.80 | 26.2 | 13.2 | 98.7 | 149.6 | 2.752 | 1.820 | 1.012 | -89.6 | 0.964 | 0.452 |

No crossing stops the buffer or misses a target. The lowest gain of the crossings is
-1.93 dB at x_ss_hot_bcs, within 0.01 dB of ss_hot, because the gain follows the process
and the temperature and hardly the passives. The input capacitance reaches 102.3 fF at
x_ff_hot_wcs, and the gate corner 19.5 kHz at x_ss_hot_bcs, where the low-resistance rhigh
is hot. That corner depends only on the passives and the temperature, so ff_hot shows the
same figure. MGATE1 keeps its least headroom at the ss_cold corner (0.16 V). In gain and headroom the
sf and fs runs sit between the ss and ff corners. HD3 is worst at x_ss_hot_bcs
(-84.1 dBc), far inside its target.

## Layout

![nakiva_buf layout](nakiva_buf_layout.png)

The cell is 192.3 um by 185.8 um, and the sign-off run gives nakiva_buf.area_um2 =
35,639 um2 (0.0356 mm2). `make build/layout/nakiva_buf.gds build/layout/nakiva_buf.lef`
runs `layout/nakiva_buf.tcl` in Magic, which places every device with the kit's generators
and writes every wire, then adds EXTBlock over the rppd bodies and nSD with EXTBlock over
the rhigh bodies (`layout/extblock.py`) and writes the LEF abstract. The picture comes from
`make doc/nakiva_buf_layout.png`. From the bottom up the cell holds:

- the replica load row along the bottom edge, 51 units and a dummy at each end;
- the mirror row, five 80/20 um units with a substrate tap column on each side of every
  unit, and below it the tap rail that the columns rise from and the replica tracks;
- right of the mirror, the followers: the NMOS row with its tracks, and above it the three
  PMOS wells, with the Metal3 columns of the gate-side nets on the left and of the
  output-side nets on the right;
- over the mirror, CCOUPLEP and CCOUPLEN side by side, and under them a corridor of Metal4
  lines that carries both plates of each coupling to the columns;
- on the left edge, the ten rhigh bars of both bias chains;
- a substrate ring around everything, on VSS.

| port | metal | place |
|---|---|---|
| VSS | Metal1 | substrate ring, lower left corner |
| VDD | Metal2 | line under the replica row, at unit 1 |
| IB | Metal1 | mirror gate strap, left end |
| INP, INN | Metal4 | corridor, under each coupling's top plate tab |
| OUTP, OUTN | Metal3 | output columns right of the followers |

The matching is drawn as follows:

| devices | arrangement |
|---|---|
| MUPP1, MUPN1 against MUPR1 | one row of separate 2/0.45 um fingers, D P N R N P D, where P and N are halves of six fingers of MUPP1 and MUPN1, R is MUPR1 and D a dummy finger on VSS, so both followers are common-centroid about the replica finger |
| MDOWNP1, MDOWNN1 against MDOWNR1 | three n-wells in one row, side P (ten fingers), the replica (one finger), side N (ten fingers); each well is tied to its own source, so the replica finger sits at the row's centre in a well of its own |
| RLOAD1 to RLOAD51 | one row of the stage's load unit (rppd 2 x 12.1 um at the stage's 3 um pitch), joined head to head as a serpentine, a dummy on VSS at each end |
| MREF1, MDROP1, MGATE1 | 80/20 um units DROP REF GATE REF DROP, one centroid for all three |
| CCOUPLEP, CCOUPLEN | side by side, 6 um apart, both plates led out at the same edge of each |
| RBIASP1 to RBIASP4, RBIASN1 to RBIASN4 | one row, P N P N P N P N with a dummy on VSS at each end |

LVS checks that every finger and unit exists and is wired to its net. Nothing checks where
they sit. The orders above were checked by reading the lists in `layout/nakiva_buf.tcl`
that place them. The replica PMOS finger is alone in a small well, so well-proximity and
diffusion-length effects differ from those of the ten-finger arrays. The extraction does
not carry them, so no run shows their size.

The mirror's units are single fingers 80 um tall, and the kit's latch-up rule LU.b wants
every part of N+Activ outside an n-well within 20 um of a substrate tie. The columns bring
the farthest part to 10.97 um from a tie (`make latchup` on the drawn layout of commit
640cfab). They make the row 3.2 um longer and add about 11 fF of extracted wiring against
the CI run on commit eab3fc9, nearly all of it on the DC nodes replica_in, replica_gate and
IB.

`signoff run signoff/nakiva_buf.toml -j 2` on the layout of commit 640cfab ended SIGNOFF
PASS: no DRC violation in the kit's KLayout deck, 70 devices and 7 ports matched in LVS, the
LEF checked, and the row buf_idd_q met on the extraction at all three corners (146.82 uA at
tt, 141.94 uA at ss_cold and 151.51 uA at ff_hot, against at most 160 uA). The extraction
is capacitance only and gives nakiva_buf.wiring_fF = 1,507 fF. These are the nets that matter, summed per
net from that run's extraction, `build/signoff/nakiva_buf/netlists/nakiva_buf.spice`:

| net | wiring (fF) | what it does |
|---|---|---|
| INP, INN | 32.3, 30.9 | input capacitance; 13.3 and 12.7 fF of it to VSS, 2.0 fF between them, 10.0 and 9.6 fF to the side's gate node |
| gate_p, gate_n | 65.2, 66.5 | reaches the input through the 6 pF coupling nearly whole; 43.0 and 48.7 fF to VSS, of which about 36 fF is the bottom plate (4,122 um2 of Metal5) |
| OUTP, OUTN | 28.1, 31.9 | output pole, small against 2 pF |
| replica_in, replica_gate | 56.9, 56.6 | DC nodes; 19.3 fF between them, two Metal2 tracks under the mirror |
| IB | 763 | DC node; 711 fF of it is the mirror's 8,000 um2 of gate area counted once more as poly over the substrate |

The kit's Magic extraction rules give every transistor gate its area again as poly to the
substrate, at 87 aF/um2 (the type list allpoly in `defaultareacap` holds allfets). Only IB
carries much of it here, and IB is a DC node.

The schematic and the extraction, simulated with the sign-off bench at tt, at ff_hot (the
row's worst corner) and at ss_cold, give these figures. The schematic runs are `signoff sim
signoff/nakiva_buf.toml buf --schematic -j 1 --out build/work/nakiva_buf/schematic`, the
extracted ones are the sign-off run above (`build/signoff/nakiva_buf/spec/buf/CORNER`).

| figure | tt, schematic | tt, extracted | ff_hot, schematic | ff_hot, extracted | ss_cold, schematic | ss_cold, extracted |
|---|---|---|---|---|---|---|
| idd_q_ua | 146.82 | 146.82 | 151.51 | 151.51 | 141.94 | 141.94 |
| idd_signal_ua | 148.09 | 148.06 | 152.68 | 152.65 | 143.37 | 143.33 |
| gain_500k_db | -1.703 | -1.727 | -1.746 | -1.772 | -1.661 | -1.682 |
| source_gain_500k_db | -1.903 | -1.927 | -2.020 | -2.046 | -1.812 | -1.835 |
| f_high_mhz | 34.1 | 20.7 | 34.4 | 22.0 | 34.2 | 19.5 |
| gate_corner_khz | 11.58 | 11.53 | 19.57 | 19.47 | 7.25 | 7.22 |
| cin_ff | 74.1 | 130.9 | 76.7 | 132.7 | 72.5 | 129.9 |
| out_cm_v | 1.524 | 1.524 | 1.925 | 1.925 | 1.132 | 1.132 |
| replica_gate_v | 0.843 | 0.843 | 1.371 | 1.371 | 0.325 | 0.325 |
| gate_low_v | 0.693 | 0.693 | 1.220 | 1.221 | 0.176 | 0.176 |
| hd3_dbc | -86.7 | -88.2 | -86.0 | -87.0 | -86.2 | -87.9 |
| vout_vpp | 0.500 | 0.500 | 0.500 | 0.500 | 0.500 | 0.500 |

The extraction carries capacitance only, so the quiescent current and every DC level agree
within 0.01 uA and 1 mV, and the row keeps its margin (8.5 uA at ff_hot). The input
capacitance nearly doubles, 57 fF over the schematic, and with the stand-in's 54.4 kOhm it
sets the upper -3 dB frequency, which falls to 19.5 MHz at ss_cold (at least 10 MHz aimed
at). The gain loses 0.02 to 0.03 dB. The schematic figures are lower in input capacitance
and higher in f_high than those under Results, because the schematic no longer carries the
25 fF of estimates on each input side.

## Design failures

**Replica of bars against a stage of units.** The replica used to be six rppd bars of
102.85 um, matched to the stage's old load of bars. The stage is now drawn from separate
12.1 um units, and twelve units read 2 % above one bar of the same length because of the
heads, so its common mode sits about 16 mV lower than a bar replica expects. With the old
replica and the unit-built stand-in, replica_in sat 9 mV above the input instead of 7 mV
below, and the quiescent current fell from 137.5 to 126.6 uA at tt (and the gain at
ss_hot to -2.08 dB). This was run with the previous schematic netlisted into a copy of the
bench, `/tmp/nakiva-cross/var/oldbars.sp`, in `/tmp/nakiva-cross/var_oldbars/tt` and
`/tmp/nakiva-cross/var_oldbars/ss_hot`. The fix is the 51-unit replica described under How
it works.

**Gain below target at ss_hot and at x_ss_hot_bcs.** With the unit replica and the old
followers (20/0.45 in ten fingers), the gain was -2.015 dB at ss_hot, -2.010 dB at
x_ss_hot_bcs and -1.970 dB at x_sf_hot, against a target of -2.0 dB at the lowest (runs
in `/tmp/nakiva-cross/buf_tb_replica/RUN` with the options above, on that schematic).
More current raises the follower transconductance against the 5 kOhm load, and the cheapest
place to buy it in input capacitance is the NMOS follower. Side runs at tt and ss_hot on
copies of the netlist with the finger counts edited gave these figures. Each deck is a
copy of buf_tb.sp that includes its edited netlist (`/tmp/nakiva-cross/var/NAME.sp` with
NAME p11, n11, ng11, n12 or n14, run in `/tmp/nakiva-cross/var_NAME/tt` and
`/tmp/nakiva-cross/var_NAME/ss_hot`), and the junction areas stay those of ten fingers.
The chosen row agrees with the schematic run, which has the areas of twelve.

| followers a side | gain, tt (dB) | gain, ss_hot (dB) | cin, tt (fF) | cin, ss_hot (fF) | idd_q, tt (uA) |
|---|---|---|---|---|---|
| NMOS 10, PMOS 10 (before) | -1.78 | -2.02 | 96.7 | 100.1 | 137.5 |
| NMOS 10, PMOS 11 | -1.73 | -1.96 | 99.5 | 102.8 | 143.5 |
| NMOS 11, PMOS 10 | -1.75 | -1.97 | 97.6 | 100.9 | 142.3 |
| NMOS 11, PMOS 11 | -1.70 | -1.92 | 100.3 | 103.6 | 148.7 |
| NMOS 12, PMOS 10 (chosen) | -1.72 | -1.94 | 98.4 | 101.8 | 146.7 |
| NMOS 14, PMOS 10 | -1.67 | -1.88 | 100.3 | 103.6 | 154.9 |

Twelve NMOS fingers give 0.06 dB of margin at ss_hot for 1.7 fF of input capacitance and
9 uA, and keep the quiescent current at tt inside 150 uA. The PMOS and the replica are
unchanged. The figures in this failure note come from the earlier bench with the ideal
source. All five corners and every crossing were rerun on the new schematic, and again
when the bench got its rppd stand-ins (the tables above).

**Input capacitance of the first drawn cell.** The first layout ran the NMOS gate tracks
INP, INN and replica_in at 0.6 um pitch, the left columns and the corridor lines at 0.8 um
with side P and side N alternating, and the two couplings 4 um apart. The extraction gave
148.9 fF of input capacitance at tt against 74.1 fF on the schematic, f_high 18.2 MHz
(`signoff sim signoff/nakiva_buf.toml buf --corner tt -j 1 --out
build/work/nakiva_buf/ext1_tt`). Among the parasitics were 7.4 fF between INP and INN,
4.7 fF between gate_p and INN and 3.6 fF between gate_p and gate_n, and each of them counts
twice at an input under differential drive. The fix groups side P's lines apart from side
N's: replica_in runs between the two input tracks, the DC replica columns stand between the
sides' columns, the corridor's two pairs of lines are 2 um apart, the gate_n track sits
1.2 um above gate_p, the couplings are 6 um apart, and each plate's tab sits at the
coupling's corner nearest the followers. The same run then gave 130.5 fF and 20.7 MHz
(`--out build/work/nakiva_buf/ext2_tt`), with 2.0, 1.5 and 1.45 fF between the sides.

**Input capacitance left above 100 fF.** The remaining 57 fF over the schematic is not
mended. The largest part is each coupling's bottom plate, about 36 fF to the substrate by
the kit's rules (7.1 aF/um2 over 4,122 um2 of Metal5 and its edge), where the schematic's
estimate was 20 fF. The gate node follows the input within 0.2 dB, so this capacitance
reaches the input nearly whole. Turning the coupling over would put the plate on the input
directly. A plate of Metal4 under it, tied to the output, would add about 276 fF plate to plate, and the output's gain of 0.84 against the gate node leaves some 44 fF of it, more than it removes. An n-well under
each plate tied to its output would bootstrap most of it away, but the kit's Magic rules
extract no well junction, so the extraction would then read better than silicon.

**cap_cmim clamped to 30 um.** The generator's defaults carry wmax and lmax of 30 um, and a
coupling asked for at 63 x 63 um came out 30 x 30 um with no message (a probe cell in Magic
before the cell was drawn). The kit's deck allows a MIM of up to 5,625 um2 (MIM.g), so the
script passes wmax and lmax of 63 um with w and l.

**Mirror beyond a tie's reach.** The mirror row first had only the tap rail below it, so
the upper parts of its 80 um units lay up to 75.02 um from a substrate tie (`make latchup`
on the drawn layout of commit 7fb9284), against 20 um in the kit's LU.b. The sign-off's DRC stayed clean, because
the kit's deck passes a whole active shape once any part of it lies within reach of a tie.
The fix is a tap column beside every unit (Layout).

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

- The quiescent current at tt is 146.7 uA against the 150 uA limit, and the input
  capacitance is just above 100 fF at ss_hot and x_ff_hot_wcs. The next gain step should
  come from a lower-capacitance bias for the PMOS gate (a bootstrapped rhigh, for one)
  rather than from more current.
- The main followers carry 60.5 uA a side at tt, just above the 50 to 60 uA that the finger
  counts give. The diode-connected replica PMOS sees about 0.85 V less drain voltage
  than the main one, so a replica with matched drain voltage would hold the current closer.
- Not run yet: noise, mismatch, power-up (the PMOS gates charge through 2.1 MOhm and 6 pF,
  about 12 us a time constant at tt), the response to a code-change glitch, and the chain
  benches with this schematic.
- The drawn input capacitance is 131 fF at tt, against about 100 fF aimed at (Layout). Most
  of the rise is the couplings' bottom plates, 36 fF each to the substrate, which reach the
  input through 6 pF nearly whole.
- The followers' n-wells on OUTP and OUTN (133 um2 each) add their junction capacitance to
  the outputs. Neither the schematic nor the extraction carries it, since the kit's Magic
  rules extract no well junction, and it is small against the 2 pF load.
