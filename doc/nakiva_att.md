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

Each input is coupled through 1.52 pF of cap_cmim into the gate of its follower, drawn as
four 15.88 um units in parallel (the kit's generator draws at most 30 um a side, and four
units of 15.88 um hold the area and perimeter capacitance of one 31.8 um square within
0.1 %). The top plates face the input and the bottom plates the follower gate. A chain of four rhigh segments (0.5 um by 203 um,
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
gate that sees the full supply. Tk high with TkB low selects tap k, and the decoder selects
one tap at a time. Two selected taps are shorted together, which changes the gain but not
the DC level, since every tap sits at the follower level.

Tap 3 is also the default. Its switches are driven from two small gates in the cell rather
than from T3 and T3B directly, so that tap 3 is on whenever T3 is high or none of T0 to T2
is high:

| net | drives | logic | devices |
|---|---|---|---|
| tap3_sel | NMOS of both tap-3 switches | NOT(T3B AND (T0 OR T1 OR T2)) | MSEL1P to MSEL4P, MSEL1N to MSEL4N |
| tap3_selb | PMOS of both tap-3 switches | NOT(T3 OR (T0B AND T1B AND T2B)) | MSELB1P to MSELB4P, MSELB1N to MSELB4N |

Each half of the switch keeps a gate of its own, so the NMOS and PMOS of tap 3 move together
as the true and complement lines of the other taps do, and every one of the eight input
lines is used. The devices are 1 um or 2 um wide at the minimum lengths for full-supply
gates, and the section Power-up and reset gives the reason for the default and its
timing.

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
| T0 ... T3 | input | tap select, high selects, 3.3 V levels; with T0 to T2 low, tap 3 is selected |
| T0B ... T3B | input | complement of Tk |

## Bias and output common mode

IB comes in at about 10.4 uA from nakiva_bias and sinks into a cascoded diode: four 4/4 um
NMOS units at the bottom (MIB1 to MIB4, gates on `ib_low`) and four at the top (MIBC1 to
MIBC4, gates on IB). One unit (MREF) feeds the PMOS reference MPREF through the cascode
MREFC, whose gate is on IB, so MREF's drain sits at the diode's own voltage and no longer
follows VDD. The PMOS mirrors give 35 uA to each follower and two units to the node
`replica`. MSINK, one more bottom unit, pulls one unit through MSHIFT. The follower sources
are 134.1 um wide, 13.4 units of 10 um rather than 14, because they sit at a higher VSD
than the reference diode and channel-length modulation would push them above 35 uA. They
read 34.5 to 35.4 uA over the corners and crossings. The IB pin now sits two VGS up, about
1.85 V at tt, which the bias cell's PMOS outputs accept, since they already drive the
stages' pins at up to 2.2 V.

The output level is built from the next stage's needs. MPAIR is the next stage's input
device at its current density (14.75/1 um at 2.61 uA (tt) against 240/1 um at 42.5 uA) with
its body on VSS, and it stands on the node `headroom`, which takes the place of the tail
sink's drain. The headroom is the same current in four rppd segments of 0.5 um by 134.3 um,
in series with the triode NMOS MTRIODE (0.5/2.6 um), whose gate is on `replica`. MSHIFT is
a copy of the follower at the follower's current density, and it takes one VSG off
`replica` to make `gate_bias`. The follower adds the same VSG back, so its source, and with
it the centre of the string and every tap, sits at the replica voltage.

The current in MPAIR is the difference of two units from the PMOS side and one unit from
MSINK, so any change of the PMOS current shows up twice over in it. Without the cascode,
MREF's current rose 0.9 % from 3.0 V to 3.6 V, the pair current rose 2.7 %, and the output
level rose 28 mV with VDD at ss_cold (Design failures).

The pair's VGS falls with temperature, and the rppd drop hardly moves. The triode's drop
rises as the mobility falls, and its 67 to 132 mV (table below) cancel the drift between
-40 C and 85 C. What remains is process spread. At ss both the pair's VGS and the wcs rppd
drop rise, so the output level spans 1.526 V (ff_cold) to 1.771 V (ss_hot) at the corners,
and 1.514 V to 1.786 V at the crossings (section Results). The VGS part of that spread is
intended, since a slow pair needs the higher input level to leave its tail sink the same
headroom. The rppd part only follows the resistor corner. MTRIODE is 2.6 um long, not 2 um,
because its larger drop moves the extremes of the spread from ss_cold and ff_hot to a
balance of ss_cold against ss_hot and of ff_cold against ff_hot.

The level also follows IB at about 9 mV per percent, because the rppd drop carries the
pair current. An error of IREF moves it by the same amount.

| run | replica_v | headroom_v | pair VGS (replica_v - headroom_v) | triode_v |
|---|---|---|---|---|
| tt | 1.649 | 0.814 | 0.835 | 0.099 |
| ss_cold | 1.766 | 0.835 | 0.931 | 0.067 |
| ss_hot | 1.773 | 0.908 | 0.865 | 0.123 |
| ff_cold | 1.521 | 0.719 | 0.803 | 0.072 |
| ff_hot | 1.527 | 0.790 | 0.737 | 0.132 |

Voltages are in V and come from the schematic through the runs listed under Runs.

## Interfaces and estimated loads

The input comes from a stage with a common mode of VDD - 0.8 V and a source resistance of
up to 54 kOhm a side, so INP and INN must present no more than 0.15 pF. The bench reads
48.2 fF (ss_cold) to 54.2 fF (ff_hot) at 6 MHz. OUTP and OUTN drive the gates of
the next stage's input pair. The main bench loads each output with 1 pF to VSS as an
estimate of that input with its Miller capacitance, and the upper band edges under Results
rest on that estimate. The section With the stage as load repeats
the small-signal figures with the stage's first cut in its place.

The schematic carries no estimated wire loads any more. The extraction of the drawn cell
(section Layout) gives the wiring, and the routes between blocks stay with the chain's own
estimates (20 fF on each stage-to-attenuator net).

## Power-up and reset

With every T line low, which is the state before the decoder's first reset or clock edge,
the first cut had no tap on, and the next stage's gates floated. A gate that drifts high
starves that stage's cascode and drives its output to VDD. Every output now has a DC path
to the follower level whenever no tap line is high, through the default tap.

We chose a default tap over a large rhigh from each output to `mid`. The resistor loads
the selected tap with its own value, and tap 1 has the largest source resistance, about
10 kOhm. A trial with 2.7 MOhm (four rhigh segments of 0.5 um by 203 um a side) lowered
the tap-1 gain by 0.036 dB, moved the 0-to-1 step from 6.027 dB to 6.048 dB, HD3 at tap 0
from -79.1 dBc to -78.8 dBc, and the tap-1 band edge from 12.24 MHz to 12.05 MHz (tt). Twice
that resistance halves the gain error but costs 16 more segments a cell, more than the
gate resistors already take. The decoded default uses 16 small devices, adds nothing to
the signal path, and leaves every gain, band edge and HD3 figure exactly as it was.

While VDDL is down the level shifters' outputs are not defined. Their latches power up
with both nodes high in the chain transients, so T and TB both sit low. Tap 3's NMOS is
then on through tap3_sel, and the PMOS of taps 0 to 2 are on through their low TB lines,
so every output rests at the follower level (bench case tap -2). A shifter that powers up
the other way turns its own tap on. Two taps on together short two points of the string
that rest at the same DC level. An output is left without a path only while a shifter
output rests between the rails, with its switch off and tap3_sel undefined, which no
transient of the chain has shown.

The gain is undefined until the decoder has been reset with VDDL up. RST_N must be held
low while VDDL rises and released only after VDDL is within its range (1.08 V or more),
and the chain needs about 7 coupling time constants of the buffer (100 us at tt) after VDD
rises before its levels reach the operating point within a millivolt (the power-up bench
in the note on the chain benches). The levels themselves are defined before the reset, as
that bench shows.

The default costs a little time on tap 3 alone. `benches/blocks/att_select_tb.sp` drives
T0 to T3 from four nakiva_ls cells, each driven by a kit buffer, with 15 fF of route on
every line and 1 pF on each output. The decoder lines go from tap 2 to tap 3, then to no
tap, then to tap 0. The bench prints how long tap3_sel and tap3_selb lag the T3 line and
T3B line when tap 3 is selected, how far they move while no tap is selected, and how long
they lag T0 and T0B when tap 0 takes over. A negative lag is a lead.

| run | tap3_sel after T3 (ns) | tap3_selb after T3B (ns) | tap3_sel dip, no tap (mV) | tap3_sel after T0 (ns) | tap3_selb after T0B (ns) |
|---|---|---|---|---|---|
| tt | 1.22 | -0.63 | 0.066 | 0.45 | 0.86 |
| ss_cold | 1.21 | -0.57 | 0.066 | 0.38 | 1.06 |
| ss_hot | 1.83 | -0.96 | 0.139 | 0.59 | 1.43 |
| ff_cold | 0.79 | -0.40 | 0.031 | 0.34 | 0.51 |
| ff_hot | 1.23 | -0.68 | 0.065 | 0.52 | 0.72 |
| x_ss_cold_hv | 0.99 | -0.45 | 0.061 | 0.38 | 0.79 |

These come from `python3 benches/run_deck.py benches/blocks/att_select_tb.sp --folder
/tmp/nakiva-main/att/select_RUN` with the options of the runs under Runs (schematic). Tap 3
turns on at most 1.8 ns after the other taps' lines would, against the 2 us that the chain
waits before it reads a code's gain, and tap 3 stays off by 1.4 ns at most after tap 0
takes over.


## Testbench

`benches/blocks/att_tb.sp` feeds each input from a source at VDD - 0.8 V through 54 kOhm,
takes IB from nakiva_bias fed with IREF as in the chain, and loads each output with 1 pF of
the kit's cparasitic (which follows the capacitor corner) as an estimate of the next stage's
gates. It drives the tap selects from sources at 0 V and VDD and steps through the taps with
`alterparam`; tap -1 selects none and tap -2 holds every line and its complement low, as the
shifters leave them while VDDL is down. It prints, in this order:

- the followers' gm/ID and current and the pair replica's current at the operating point,
- the settled output common mode, output offset, supply current and replica voltages from
  a transient without signal,
- the gain at 500 kHz and both -3 dB frequencies for every tap, and the steps between taps,
- the capacitance of INP at 6 MHz,
- HD3 and the output swing at taps 0 and 3 for 0.94 Vpp differential in, from a DFT over
  the ten periods between 30 us and 50 us, after the coupling has settled,
- the gain with no tap line high against tap 3, and the outputs' distance from the follower
  level with every line low.

Every figure starts at -999, so a meas that fails shows up as a miss instead of an old
value. The supply current is that of VDD alone, because IB comes from a separate supply.

## Runs

Every run was made from the repository root after `make build`, as `python3
benches/run_deck.py benches/blocks/att_tb.sp --folder /tmp/nakiva-main/att/RUN --process P
--temp T --vdd V --vddl VL --res R --cap R` with these values:

| run | process | temp (C) | VDD (V) | VDDL (V) | passives |
|---|---|---|---|---|---|
| tt | tt | 27 | 3.3 | 1.2 | typ |
| ss_cold | ss | -40 | 3.0 | 1.08 | wcs |
| ss_hot | ss | 85 | 3.0 | 1.08 | wcs |
| ff_cold | ff | -40 | 3.6 | 1.32 | bcs |
| ff_hot | ff | 85 | 3.6 | 1.32 | bcs |
| x_ss_cold_hv | ss | -40 | 3.6 | 1.08 | wcs |
| x_ff_hot_lv | ff | 85 | 3.0 | 1.32 | bcs |
| x_ss_cold_bcs | ss | -40 | 3.0 | 1.08 | bcs |
| x_ss_hot_bcs | ss | 85 | 3.0 | 1.08 | bcs |
| x_ff_cold_wcs | ff | -40 | 3.6 | 1.32 | wcs |
| x_ff_hot_wcs | ff | 85 | 3.6 | 1.32 | wcs |

The runs from x_ss_cold_hv on are the crossings that the specification's ranges allow and
that no project corner covers.

## Results

All figures are schematic figures from the runs above, and each column names its run.
These runs were made before the cell was drawn, when the schematic still carried the
estimated wire loads and one 31.8 um capacitor a side. The section Layout gives the figures
of the present schematic against the extraction.
Both followers read the same, since no mismatch is simulated.

| figure | target | tt | ss_cold | ss_hot | ff_cold | ff_hot | x_ss_cold_hv | x_ff_hot_lv | x_ss_cold_bcs | x_ss_hot_bcs | x_ff_cold_wcs | x_ff_hot_wcs |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| gain at tap 0, 500 kHz (dB) | -1.5 within 0.5 | -1.50 | -1.24 | -1.49 | -1.51 | -1.85 | -1.23 | -1.86 | -1.57 | -1.91 | -1.19 | -1.44 |
| gain at tap 3 (dB) |  | -19.56 | -19.30 | -19.56 | -19.58 | -19.91 | -19.29 | -19.92 | -19.63 | -19.97 | -19.25 | -19.50 |
| step 0 to 1 (dB) | 6.02 within 0.05 | 6.027 | 6.030 | 6.030 | 6.025 | 6.026 | 6.029 | 6.026 | 6.025 | 6.026 | 6.029 | 6.030 |
| step 1 to 2 (dB) | 6.02 within 0.05 | 6.018 | 6.016 | 6.016 | 6.019 | 6.019 | 6.017 | 6.019 | 6.019 | 6.018 | 6.017 | 6.016 |
| step 2 to 3 (dB) | 6.02 within 0.05 | 6.018 | 6.017 | 6.017 | 6.019 | 6.019 | 6.018 | 6.019 | 6.019 | 6.019 | 6.018 | 6.018 |
| lower -3 dB, worst tap (kHz) | 39 at tt, 67 at ff_hot | 37.8 | 23.8 | 31.5 | 47.8 | 63.0 | 23.9 | 63.0 | 47.8 | 63.0 | 23.8 | 31.6 |
| upper -3 dB, tap 1 (MHz) | 10 or more | 12.2 | 10.4 | 9.8 | 15.2 | 14.3 | 10.8 | 14.0 | 14.4 | 13.6 | 10.9 | 10.3 |
| upper -3 dB, worst tap (MHz) | 10 or more | 12.2 | 10.4 | 9.8 | 15.2 | 14.3 | 10.8 | 14.0 | 14.4 | 13.6 | 10.9 | 10.3 |
| HD3 at tap 0 (dBc) | -62 or less | -79.2 | -79.4 | -81.2 | -78.4 | -77.2 | -82.1 | -76.7 | -77.6 | -76.5 | -82.7 | -81.1 |
| HD3 at tap 3 (dBc) | -62 or less | -79.6 | -82.5 | -80.9 | -78.4 | -77.3 | -83.1 | -76.9 | -77.6 | -76.7 | -83.4 | -81.7 |
| output common mode (V) | 1.65 at tt, 1.5 to 1.8 | 1.650 | 1.768 | 1.771 | 1.526 | 1.528 | 1.786 | 1.514 | 1.618 | 1.626 | 1.678 | 1.677 |
| supply current (uA) | 80 or less at tt | 77.7 | 76.7 | 76.9 | 78.5 | 78.6 | 78.0 | 77.4 | 76.7 | 77.0 | 78.5 | 78.6 |
| follower gm/ID | 8 or less | 6.27 | 7.05 | 5.50 | 7.31 | 5.70 | 7.00 | 5.74 | 7.05 | 5.49 | 7.32 | 5.70 |
| follower current (uA) | about 35 | 34.9 | 34.5 | 34.6 | 35.3 | 35.3 | 35.1 | 34.8 | 34.5 | 34.6 | 35.3 | 35.3 |
| INP capacitance at 6 MHz (fF) | 150 or less | 51.2 | 48.7 | 53.5 | 49.6 | 53.8 | 48.3 | 54.0 | 49.4 | 53.6 | 48.7 | 53.5 |
| no tap high: gain against tap 3 (dB) | 0 | -0.000 | 0.000 | 0.000 | -0.000 | -0.000 | 0.000 | -0.000 | -0.000 | 0.000 | -0.000 | 0.000 |
| every line low: output off the follower level (mV) |  | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 |

Every target is met at every run but one. The upper band edge at tap 1 reads 9.8 MHz at
ss_hot against 10 MHz, because the 1 pF estimate grows with the wcs capacitor corner (it was
a fixed capacitor before, and read 10.7 MHz). With the drawn stage as the load instead
(section With the stage as load) the same edge is 18.3 MHz at ss_hot, so the miss belongs to
the estimate, and the chain's bw_high, which has the real stage there, holds. The output
common mode spans 1.514 V (x_ff_hot_lv) to 1.786 V (x_ss_cold_hv), inside 1.5 to 1.8 V at
every crossing, with 14 mV left at each end. The lower band edge in ss_cold is 23.8 kHz, a
coupling time constant of 6.6 us, a little longer than the 6.4 us that NAKIVA architecture
(section Budgets) assumes for the settling after a code change.

## With the stage as load

`benches/blocks/att_stage_tb.sp` replaces the 1 pF estimate with the drawn stage at its top
gain (r = 3, h = 1), extracted, which in turn drives a second attenuator on tap 0. It prints
the attenuator's gain and upper band edge at every tap, the stage's gain, its source level
and its output common mode. The runs are

`python3 benches/run_deck.py benches/blocks/att_stage_tb.sp --netlist nakiva_stage=build/extracted/nakiva_stage.spice --folder /tmp/nakiva-main/att/stage_RUN` with the options of tt and ss_hot above.

| figure | stage_tt | stage_ss_hot |
|---|---|---|
| gain at tap 0 (dB) | -1.50 | -1.49 |
| upper -3 dB, tap 0 (MHz) | 37.7 | 33.3 |
| upper -3 dB, tap 1 (MHz) | 20.4 | 18.3 |
| upper -3 dB, tap 2 (MHz) | 27.5 | 24.6 |
| upper -3 dB, tap 3 (MHz) | 41.5 | 36.7 |
| stage gain (dB) | 26.75 | 26.42 |
| stage source level (V) | 0.811 | 0.899 |
| stage output common mode (V) | 2.450 | 2.066 |

The stage's input loads the attenuator far less than 1 pF, so the upper band edges roughly
double, and the gains agree with the main runs within 0.01 dB.

## Sign-off bench

`benches/blocks/att_step_tb.sp` is the bench of the cell's own configuration
`signoff/nakiva_att.toml`. It feeds each input from VDD - 0.8 V through 54 kOhm with 20 fF
of route, as the stage before it gives at its top gain, and drives T0 to T3B from four
nakiva_ls cells, each fed by a kit sg13g2_buf_1 at VDDL. The outputs carry the chain's
20 fF routes and the extracted stage (build/layout/nakiva_stage_pex.spice, as the chain
benches simulate it) at r = 3, h = 1, whose outputs carry 20 fF and 1 pF. IB is 10 uA with
10 MOhm beside it. The bench selects tap 0, runs an AC sweep, moves the decoder's line to
tap 1, and sweeps again. It probes only nets.

| figure | meaning |
|---|---|
| out_cm_v | output common mode at the operating point, tap 0 |
| gain_db_tap0, gain_db_tap1 | OUTP - OUTN over the differential source at 500 kHz |
| f_high_mhz_tap0, f_high_mhz_tap1 | upper -3 dB frequency at that tap |
| tap_step_db | gain_db_tap0 - gain_db_tap1 |
| tap_step_err_db | distance of tap_step_db from 20 log10 2 = 6.02 dB, the row att_tap_step |

Every measure starts at -999. If one of them misses, the bench prints an error line and
none of the figures, so the row has no value and fails. The row's bound is 0.05 dB, the
step tolerance of the Results table, which keeps the taps' share of the gain-line budget
(0.3 dB for all terms other than RS, NAKIVA architecture, section Budgets).

## Layout

![nakiva_att layout](nakiva_att_layout.png)

`layout/nakiva_att.tcl` draws the cell in Magic with the kit's generators and the helpers
of `layout/draw.tcl`. The cell is about 192 um by 215 um, and the sign-off run gives
nakiva_att.area_um2 = 41208 and nakiva_att.wiring_fF = 1485. A substrate ring runs round
the whole cell, and every row has its own substrate or well rail. The tall rhigh chains
set the height.

| group | place | arrangement |
|---|---|---|
| rhigh bias chains RBP1..4, RBN1..4 | left edge, full height | one row of ten 203 um bars, P N N P P N N P between two dummies, so both chains share their centroid; gate_p, gate_n and gate_bias leave at the top |
| headroom string RH1..4 | beside the rhigh row | one serpentine with a dummy at each end, both ends at the bottom next to MPAIR and MTRIODE |
| IB diode, cascode, MREF, MREFC, MSINK | bottom rows | 4/4 um units, each row between two dummies |
| MPAIR, MTRIODE | third NMOS row | gates on the replica rail |
| MSP, MSN, MPREF, MPREP | one VDD well | nine 14.9/4 um units a side, P N N P P N N P P, MPREF, N N P P N N P P N, with MPREP's two 10/4 um units and a dummy at each end |
| MFP, MFN | three wells above the sources | two 13/1 um units a side, P N N P; the two N units share the middle well and each P unit has its own, every well tied to its follower's source |
| MSHIFT | a fourth well | tied to the replica |
| string RP1..8, RN1..8 | middle | one row of 2 x 35.5 um units, interleaved unit by unit between two dummies |
| tap switches, default-tap gates | beside the string | one column a device pair, NMOS under PMOS; the switches tap by tap for both sides, then MSEL* and MSELB* |
| CCP1..4, CCN1..4 | top | two 2 x 2 blocks side by side in a Metal5 ring on VSS, with a bar between them |

The string's halves run in opposite directions: RP1 starts at tap0_p at the left end and
RN1 at tap0_n at the right end, so each pair RPk, RNk straddles the row's centre. A linear
gradient along the row then adds the same amount to every pair, and the differential tap
ratios, which depend only on pair sums, do not move. The two far ends (RP8 and RN8) are
joined for `mid` on Metal4. The P half's links are on Metal1 straps and the N half's on
Metal2, so that the interleaved halves cross on one side of the row.

Each tap reaches its switches on a Metal3 riser from its strap and a Metal2 track under the
NMOS row. A second set of tracks over the PMOS row reaches the PMOS switches, and risers at
the right end join the two. The select lines run between the two device rows, and T0 to
T3B and OUTP, OUTN end in pins on Metal2 at the right edge. INP and INN are on Metal3 left
and right of the capacitor ring, IB on its Metal3 riser left of the NMOS rows, VDD on the
source row's well rail and VSS on the ring.

The two capacitor blocks keep their top plates on one TopMetal1 sheet each, which leaves
sideways to its input through a TopVia1. The bottom plates leave on Metal5 tabs to Metal4:
at the bottom to the follower gates and at the top to the rhigh chains. gate_p and gate_n
run apart on Metal4 (at least 3.8 um on parallel stretches), because the capacitance
between them counts twice for the differential signal and adds to the coupling's divider
(Design failures).

The schematic was changed for the drawing: each coupling capacitor is now its four units
(CCP1 to CCP4, CCN1 to CCN4), and every cap_cpara is gone. The other devices are drawn as
units whose parallel sum is the schematic's device (MSP 9 x 14.9 um, MFP 2 x 13 um, MPREP
2 x 10 um, the switches as two fingers), which the LVS merges.

### Extracted against schematic

The runs are `signoff sim signoff/nakiva_att.toml att_step --schematic --corner
tt,ss_cold,ff_hot -j 1 --out build/work/nakiva_att/schematic` (schematic) and the same
without `--schematic` into build/work/nakiva_att/extracted (extracted, Magic's extraction
of the present layout). ss_cold is the row's worst corner. ff_hot is shown as well, because
the gain at tap 0 is lowest there.

| figure | tt schematic | tt extracted | ss_cold schematic | ss_cold extracted | ff_hot schematic | ff_hot extracted |
|---|---|---|---|---|---|---|
| tap_step_err_db (row, 0.05 or less) | 0.0035 | 0.0045 | 0.0042 | 0.0055 | 0.0031 | 0.0039 |
| tap_step_db | 6.0241 | 6.0251 | 6.0248 | 6.0261 | 6.0236 | 6.0245 |
| gain_db_tap0 (-1.5 within 0.5) | -1.463 | -1.615 | -1.195 | -1.338 | -1.818 | -1.980 |
| gain_db_tap1 | -7.487 | -7.640 | -7.220 | -7.364 | -7.842 | -8.004 |
| f_high_mhz_tap0 | 36.7 | 24.7 | 37.8 | 25.5 | 34.9 | 23.6 |
| f_high_mhz_tap1 (10 or more) | 19.9 | 14.6 | 18.8 | 13.9 | 20.7 | 15.2 |
| out_cm_v | 1.624 | 1.629 | 1.745 | 1.753 | 1.499 | 1.503 |

The sign-off run `signoff run signoff/nakiva_att.toml -j 2` (extracted) gives the row as
0.00454 dB at tt, 0.00547 dB at ss_cold and 0.00387 dB at ff_hot, and passes DRC, LVS, the
extraction and the LEF check. The output level reads about 25 mV under the table of
section Bias and output common mode, because this bench gives IB as 10.0 uA and those runs
took about 10.4 uA from nakiva_bias.

The step hardly moves, since the wiring of every tap is alike. The gain at tap 0 falls by
0.15 dB, almost all of it in the coupling divider: gate_p and gate_n carry 39 fF and 40 fF
of wiring, 26 fF of it to VSS (bottom plates, ring and Metal4), against the 10 fF that the
schematic used to estimate. At ff_hot that leaves -1.98 dB, 0.02 dB inside -1.5 within 0.5.
The upper band edges fall by about a quarter, because every tap now carries 56 fF to 62 fF
of track (the tap tracks run up to 125 um under the switches and 70 um over them) and OUTP and
OUTN 56 fF to 64 fF, and tap 1 keeps 13.9 MHz at ss_cold against the 10 MHz target.

| net | extracted wiring (fF) |
|---|---|
| INP, INN | 12.2, 12.2 |
| gate_p, gate_n | 39.4, 40.3 |
| tap0_p, tap0_n | 96.5, 114.9 |
| tap1_p .. tap3_p | 62.4, 60.8, 55.9 |
| tap1_n .. tap3_n | 62.3, 61.3, 56.0 |
| OUTP, OUTN | 63.8, 55.7 |
| gate_bias | 27.3 |
| tap3_sel, tap3_selb | 41.5, 31.3 |

These are sums of every extracted capacitance on the net, from the extraction that the
sign-off run wrote (build/extracted/nakiva_att.spice). The followers' n-wells appear there
only as wiring of tap0_p and tap0_n. The 30 fF estimate of each well's junction to the
substrate, which the schematic used to carry, has no element in the extraction.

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
- With every T line low no tap was on and the outputs floated (section Power-up and reset).
  Tap 3 is now the default whenever no other tap line is high.
- The output level rose 28 mV from 3.0 V to 3.6 V at ss_cold, because MREF's current
  followed VDD by 0.9 % and the pair replica's current, a difference of two currents, by
  2.7 %. At the crossings with the high supply that put the level outside 1.5 to 1.8 V.
  The IB diode and MREF are now cascoded (MIBC1 to MIBC4, MREFC), and MTRIODE was lengthened
  to 2.6 um to balance the remaining spread over temperature.
- The kit's cap_cmim generator draws at most 30 um a side, so the 31.8 um square came out
  as a 30 um one. Each coupling is now four 15.88 um units, in the schematic as well.
- The first extraction did not match: the middle follower well (tap0_n) rose to its Metal3
  riser, but the source row's tap0_n track stopped short of that riser. The track now
  reaches it.
- KLayout's DRC found four M1.b notches where the N followers' gate wires met the via
  landing 0.08 um above the gate contact. The gate lines were raised by 0.4 um.
- In the first layout that passed, gate_p and gate_n ran side by side at 0.8 um pitch on
  Metal4 for about 160 um and carried 17.3 fF between them. For the differential signal
  that counts twice, and the gain at tap 0 fell 0.29 dB from the schematic (tt, -1.76 dB),
  to -2.13 dB at ff_hot, outside -1.5 within 0.5. The two routes now run at least 3.8 um
  apart, the coupling is 2.6 fF, and the loss is 0.15 dB.

## Not yet simulated

These checks have not been run, so nothing is claimed for them:

- the main bench, the select bench and the stage bench on the extraction (`att_tb.sp`
  probes devices by name, which the extraction renumbers, and none of them was rerun on
  the present schematic),

- mismatch, which sets the output offset that the next stage amplifies and the spread of
  the output common mode,
- a tap change in a transient, with its glitch at the outputs and its settling,
- noise,
- HD3 with the stage as load.
