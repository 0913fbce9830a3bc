# nakiva_att, the attenuator

Each attenuator takes a stage output, buffers it with a pair of PMOS source followers and
divides it on an rppd string, and one-hot transmission gates hand the chosen tap to the
next stage's gates. Tap 0 is the full follower output and every further tap halves the
differential signal, so the taps sit 6.02 dB apart. The topology follows Low-Power Variable
Gain Amplifier Free of Common-Mode Feedback Circuit (Yang, Qi, Wang and Xie, Journal of
University of Electronic Science and Technology of China, 2013), section 1.3, except that
we set the output level with a replica on the follower gates instead of a pull-up resistor
and a current source.

## How it works

Figures in the text are schematic figures from the runs listed under Runs, and the run is
named in parentheses. Resistances without a run are nominal values from the kit's sheet
resistance.

Each input is coupled through a 1.52 pF cap_cmim (31.8 um square) into the gate of its
follower. The top plate faces the input and the bottom plate the follower gate, which
carries the plate's 10 fF estimate. A chain of four rhigh segments (0.5 um by 203 um,
about 2.7 MOhm in all) ties each gate to `gate_bias`. The coupling capacitor and this
resistor set the lower band edge at 37.8 kHz (tt). Because rhigh falls at bcs and with
temperature, the edge rises to 63.0 kHz (ff_hot), still below the 67 kHz that NAKIVA
architecture (section Budgets) allows each coupling.

The bias resistor is also the real part of the load that the attenuator puts on the stage
before it. The first cut had 3.04 pF and 1.3 MOhm, and that resistance in parallel with the
stage's load cut each step of the stage's r by up to 0.1 dB (0.24 dB of the 9 dB from r = 0
to r = 3), which tilted the chain's gain line. With half the capacitance and twice the
resistance the corner is the same and the tilt is about a third.

The followers (MFP, MFN) are 26 um by 1 um HV PMOS with their n-well tied to their source,
so there is no body effect. Each carries 35 uA from a PMOS source (MSP, MSN) and runs at
gm/ID between 5.50 (ss_hot) and 7.31 (ff_cold). We keep gm/ID low for HD3, as Design review
of the plan asks of the followers in its finding on HD3 at code 0, and the narrow follower
gives up some gm for it.

The string is 16 rppd units of 2 um by 35.5 um (about 4.6 kOhm each) between the two
follower sources. Counted from the centre node `mid`, the taps of each half sit at 8, 4, 2
and 1 units. Both ends of the string rest at the same level, so it carries no DC, and the
taps drive only gates, so no DC flows through a switch either. Each switch is an HV NMOS
(8/0.6 um) in parallel with an HV PMOS (16/0.5 um), and the lengths are the minimums for a
gate that sees the full supply. Tk high with TkB low selects tap k. Exactly one tap may be
selected at a time. With none selected the outputs float, and with two the taps are
shorted together.

The unit resistance trades the gain at tap 0 against the bandwidth at tap 1. A larger unit
lifts the follower's gain and lowers its HD3, but tap 1 sits in the middle of its half and
sees the largest source resistance, about (4 units + 1/gm) in parallel with 4 units, which
with the 1 pF load sets the lowest upper band edge of the block, 10.7 MHz (ss_hot). The
size of the switches hardly matters there, since their on-resistance is small against
that source resistance.

## Ports

| port | direction | use |
|---|---|---|
| VDD, VSS | supply | 3.3 V analog supply |
| INP, INN | input | stage output, common mode VDD - 0.8 V |
| OUTP, OUTN | output | selected tap, to the next stage's gates |
| IB | input | 10 uA sourced into the pin by nakiva_bias |
| T0 ... T3 | input | tap select, high selects, 3.3 V levels |
| T0B ... T3B | input | complement of Tk |

## Bias and output common mode

IB sinks into four 4/4 um NMOS units (MIB1 to MIB4). One unit (MREF) feeds the PMOS
reference MPREF, and the PMOS mirrors give 35 uA to each follower and 5 uA to the node
`replica`. MSINK, one more NMOS unit, pulls 2.5 uA through MSHIFT. The follower sources are
133 um wide rather than 14 units of 10 um, because they sit at a higher VSD than the
reference diode and channel-length modulation would push them above 35 uA. They read
34.5 to 35.3 uA (ss_cold, ff_cold).

The output level is built from the next stage's needs. MPAIR is the next stage's input
device at its current density (14.9/1 um at 2.71 uA (tt) against 240/1 um at 42.5 uA) with
its body on VSS, and it stands on the node `headroom`, which takes the place of the tail
sink's drain. The headroom is the same current in four rppd segments of 0.5 um by 134 um,
in series with the triode NMOS MTRIODE, whose gate is on `replica`. MSHIFT is a copy
of the follower at the follower's current density, and it takes one VSG off `replica` to
make `gate_bias`. The follower adds the same VSG back, so its source, and with it the centre
of the string and every tap, sits at the replica voltage.

The pair's VGS falls with temperature, and the rppd drop hardly moves. The triode's drop
rises as the mobility falls, and its 51 to 103 mV (table below) cancel most of the drift
between -40 C and 85 C. What remains is process spread. At ss both the pair's VGS and the
wcs rppd drop rise, so the output level spans 1.530 V (ff_hot) to 1.777 V (ss_cold), with
30 mV and 23 mV left to the limits. The VGS part of that spread is intended, since a slow
pair needs the higher input level to leave its tail sink the same headroom. The rppd part
only follows the resistor corner.

| run | replica_v | headroom_v | pair VGS (replica_v - headroom_v) | triode_v |
|---|---|---|---|---|
| tt | 1.651 | 0.814 | 0.837 | 0.076 |
| ss_cold | 1.774 | 0.840 | 0.934 | 0.051 |
| ss_hot | 1.764 | 0.900 | 0.865 | 0.096 |
| ff_cold | 1.537 | 0.730 | 0.807 | 0.055 |
| ff_hot | 1.524 | 0.787 | 0.737 | 0.103 |

Voltages are in V and come from the schematic through the runs listed under Runs.

## Interfaces and estimated loads

The input comes from a stage with a common mode of VDD - 0.8 V and a source resistance of
up to 54 kOhm a side, so INP and INN must present no more than 0.15 pF. The bench reads
48.2 fF (ss_cold) to 54.2 fF (ff_hot) at 6 MHz. OUTP and OUTN drive the gates of
the next stage's input pair. The main bench loads each output with 1 pF to VSS as an
estimate of that input with its Miller capacitance, and the upper band edges under Results
rest on that estimate. The section With the stage as load repeats
the small-signal figures with the stage's first cut in its place.

The schematic carries these estimated wire loads (cap_cpara to VSS):

| net | load | reason |
|---|---|---|
| gate_p, gate_n | 10 fF | cap_cmim bottom plate |
| INP, INN | 5 fF | input wire |
| tap0_p, tap0_n | 30 fF | follower n-well to substrate, which the MOS model leaves out |
| tap0_p, tap0_n | 20 fF | string wire |
| tap1 to tap3, each side | 5 fF | tap wire |
| OUTP, OUTN | 10 fF | output wire |
| gate_bias | 10 fF | wire to both gate resistors |

## Testbench

`benches/blocks/att_tb.sp` feeds each input from a source at VDD - 0.8 V through 54 kOhm,
feeds IB with 10 uA in parallel with 10 MOhm, and loads each output with 1 pF. It drives
the tap selects from ideal sources at 0 V and VDD and steps through the taps with
`alterparam`. It prints, in this order:

- the followers' gm/ID and current and the pair replica's current at the operating point,
- the settled output common mode, output offset, supply current and replica voltages from
  a transient without signal,
- the gain at 500 kHz and both -3 dB frequencies for every tap, and the steps between taps,
- the capacitance of INP at 6 MHz,
- HD3 and the output swing at taps 0 and 3 for 0.94 Vpp differential in, from a DFT over
  the ten periods between 30 us and 50 us, after the coupling has settled.

Every figure starts at -999, so a meas that fails shows up as a miss instead of an old
value. The supply current is that of VDD alone, because IB comes from a separate source.

## Runs

Every run was made from the repository root after `make build/xschem/nakiva_att.spice`.

| run | command |
|---|---|
| tt | `python3 benches/run_deck.py benches/blocks/att_tb.sp --folder /tmp/nakiva-att/tt --process tt --temp 27 --vdd 3.3 --vddl 1.2 --res typ --cap typ` |
| ss_cold | `python3 benches/run_deck.py benches/blocks/att_tb.sp --folder /tmp/nakiva-att/ss_cold --process ss --temp -40 --vdd 3.0 --vddl 1.08 --res wcs --cap wcs` |
| ss_hot | `python3 benches/run_deck.py benches/blocks/att_tb.sp --folder /tmp/nakiva-att/ss_hot --process ss --temp 85 --vdd 3.0 --vddl 1.08 --res wcs --cap wcs` |
| ff_cold | `python3 benches/run_deck.py benches/blocks/att_tb.sp --folder /tmp/nakiva-att/ff_cold --process ff --temp -40 --vdd 3.6 --vddl 1.32 --res bcs --cap bcs` |
| ff_hot | `python3 benches/run_deck.py benches/blocks/att_tb.sp --folder /tmp/nakiva-att/ff_hot --process ff --temp 85 --vdd 3.6 --vddl 1.32 --res bcs --cap bcs` |
| ss_cold_bcs | `python3 benches/run_deck.py benches/blocks/att_tb.sp --folder /tmp/nakiva-att/ss_cold_bcs --process ss --temp -40 --vdd 3.0 --vddl 1.08 --res bcs --cap bcs` |
| ff_hot_wcs | `python3 benches/run_deck.py benches/blocks/att_tb.sp --folder /tmp/nakiva-att/ff_hot_wcs --process ff --temp 85 --vdd 3.6 --vddl 1.32 --res wcs --cap wcs` |

The last two cross the passives against the transistors and are not project corners.

## Results

All figures are schematic figures from the runs above, and each column names its run.
Both followers read the same, since no mismatch is simulated.

| figure | target | tt | ss_cold | ss_hot | ff_cold | ff_hot | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|---|---|---|---|---|
| gain at tap 0, 500 kHz (dB) | -1.5 within 0.5 | -1.50 | -1.24 | -1.49 | -1.51 | -1.85 | -1.57 | -1.44 |
| gain at tap 1 (dB) | | -7.53 | -7.27 | -7.52 | -7.54 | -7.87 | -7.59 | -7.47 |
| gain at tap 2 (dB) | | -13.54 | -13.28 | -13.54 | -13.56 | -13.89 | -13.61 | -13.48 |
| gain at tap 3 (dB) | | -19.56 | -19.30 | -19.56 | -19.58 | -19.91 | -19.63 | -19.50 |
| step 0 to 1 (dB) | 6.02 within 0.05 | 6.027 | 6.028 | 6.029 | 6.026 | 6.026 | 6.026 | 6.029 |
| step 1 to 2 (dB) | 6.02 within 0.05 | 6.018 | 6.017 | 6.017 | 6.018 | 6.018 | 6.018 | 6.017 |
| step 2 to 3 (dB) | 6.02 within 0.05 | 6.018 | 6.018 | 6.018 | 6.019 | 6.019 | 6.019 | 6.018 |
| lower -3 dB, worst tap (kHz) | 39 at tt, 67 at ff_hot | 37.8 | 23.8 | 31.5 | 47.8 | 63.0 | 47.8 | 31.6 |
| upper -3 dB, tap 0 (MHz) | 10 or more | 26.7 | 27.2 | 22.5 | 31.1 | 25.4 | 27.9 | 25.1 |
| upper -3 dB, tap 1 (MHz) | 10 or more | 12.2 | 11.2 | 10.7 | 14.0 | 13.2 | 13.2 | 11.2 |
| upper -3 dB, tap 2 (MHz) | 10 or more | 16.7 | 15.1 | 14.4 | 19.0 | 18.0 | 17.8 | 15.3 |
| upper -3 dB, tap 3 (MHz) | 10 or more | 26.6 | 23.9 | 22.6 | 30.5 | 28.3 | 27.7 | 24.8 |
| HD3 at tap 0 (dBc) | -62 or less | -79.1 | -79.1 | -81.2 | -78.3 | -77.2 | -77.6 | -81.2 |
| HD3 at tap 3 (dBc) | -62 or less | -79.6 | -82.5 | -80.9 | -78.4 | -77.3 | -77.7 | -81.7 |
| output swing at tap 0 (Vpp) | | 0.791 | 0.815 | 0.791 | 0.790 | 0.760 | 0.784 | 0.796 |
| output common mode (V) | 1.65 at tt, 1.5 to 1.8 | 1.655 | 1.777 | 1.765 | 1.545 | 1.530 | 1.619 | 1.690 |
| supply current (uA) | 80 or less at tt | 77.7 | 76.8 | 76.9 | 78.7 | 78.7 | 76.8 | 78.6 |
| follower gm/ID | 8 or less | 6.27 | 7.05 | 5.50 | 7.31 | 5.70 | 7.05 | 5.70 |
| follower current (uA) | about 35 | 34.9 | 34.5 | 34.6 | 35.3 | 35.3 | 34.5 | 35.3 |
| pair replica current (uA) | | 2.71 | 2.66 | 2.65 | 2.78 | 2.75 | 2.67 | 2.74 |
| INP capacitance at 6 MHz (fF) | 150 or less | 51.2 | 48.2 | 52.9 | 49.9 | 54.2 | 49.8 | 52.9 |

Every target is met at all five corners. The tightest margins are the upper band edge at
tap 1 in ss_hot (10.7 MHz), the output common mode in ss_cold (23 mV below 1.8 V) and in
ff_hot (30 mV above 1.5 V), and the tap-0 gain in ff_hot (0.15 dB inside the window).

Note that the lower band edge in ss_cold is 23.8 kHz, a coupling time constant of 6.6 us
(ss_cold). That is a little longer than the 6.4 us that NAKIVA architecture (section
Budgets) assumes for the settling after a code change.

## With the stage as load

`benches/blocks/att_stage_tb.sp` replaces the 1 pF estimate with the first cut of
`nakiva_stage` at its top gain (r = 3, h = 1), which in turn drives a second attenuator on
tap 0. It prints the attenuator's gain and upper band edge at every tap, the stage's gain,
source level and output common mode, and the margin of the stage's tail sink above
saturation. The runs use the same corner options as the main runs, for example

`python3 benches/run_deck.py benches/blocks/att_stage_tb.sp --folder /tmp/nakiva-att/stage_tt --process tt --temp 27 --vdd 3.3 --vddl 1.2 --res typ --cap typ`

with the folder named stage_tt, stage_ss_cold, stage_ss_hot, stage_ff_cold and
stage_ff_hot. The columns below name these runs, and the figures are schematic figures.

| figure | stage_tt | stage_ss_cold | stage_ss_hot | stage_ff_cold | stage_ff_hot |
|---|---|---|---|---|---|
| gain at tap 0 (dB) | -1.50 | -1.24 | -1.49 | -1.51 | -1.85 |
| upper -3 dB, tap 0 (MHz) | 39.3 | 40.7 | 34.9 | 43.6 | 37.2 |
| upper -3 dB, tap 1 (MHz) | 22.0 | 20.7 | 19.8 | 24.0 | 22.7 |
| upper -3 dB, tap 2 (MHz) | 29.5 | 27.6 | 26.5 | 32.1 | 30.4 |
| upper -3 dB, tap 3 (MHz) | 43.6 | 41.1 | 38.9 | 47.6 | 44.3 |
| stage gain (dB) | 26.49 | 27.29 | 26.20 | 26.77 | 25.57 |
| stage source level (V) | 0.817 | 0.838 | 0.895 | 0.740 | 0.795 |
| stage tail V_DS - V_DSAT (mV) | 538 | 580 | 584 | 489 | 492 |
| stage output common mode (V) | 2.491 | 2.124 | 2.103 | 2.877 | 2.859 |

The stage's input loads the attenuator less than 1 pF, so the upper band edges roughly
double, and the gains agree with the main runs within 0.01 dB. The tail sink keeps 489 to
584 mV above saturation over the corners, which is the tracking the replica is there for.

## Design failures

- The follower's PMOS drain and source were drawn swapped on the followers, their current
  sources and the level-shift PMOS in the first schematic. The netlist showed it before
  any block simulation.
- The supply current read 81.4 uA, because the follower sources sit at a higher VSD than
  the reference diode. They were narrowed from 140 um to 133 um.
- The first lower band edge came out lower than R times C predicted, because the kit's
  rhigh simulates about 10 % above its symbol's value at w = 0.5 um. The segments were
  shortened.
- MPAIR first copied a 120/1 um input pair, and the stage was drawn with 240/1 um. MPAIR
  now copies the 240/1 um pair, and the headroom segments grew from 128 um to 134 um to
  hold 1.65 V at tt.
- The bias resistance of 1.3 MOhm loaded the stage before it and tilted the chain's gain
  line (section How it works). It is now 2.7 MOhm with 1.52 pF.

## Not yet simulated

These checks have not been run, so nothing is claimed for them:

- mismatch, which sets the output offset that the next stage amplifies and the spread of
  the output common mode,
- a tap change in a transient, with its glitch at the outputs and its settling,
- noise,
- the crossings in supply and temperature (ss at -40 C and 3.6 V, ff at 85 C and 3.0 V) and
  the sf and fs processes,
- HD3 with the stage as load.
