# nakiva_stage amplifier stage

S1, S2 and S3 are three copies of this cell. Each is a source-degenerated NMOS pair with
the switched-current load, the technique that lets the chain run without common-mode
feedback. When the code raises a load's resistance, the same code steers a mirrored PMOS
current into the output, so the current through the resistors falls in proportion and the
drop across them, which sets the output common mode, stays where it was.

The stage is drawn in Magic (`layout/nakiva_stage.tcl`), and every chain bench simulates its
extraction. The gates that order its switches are a leaf cell of their own beside it,
`nakiva_order` (see its note), so the drawn cell holds the pair, the loads, the segment
switches, the current groups and their steering, the degeneration, the tails and the
mirrors.

## Circuit

The input pair M1 and M2 has a tail sink on each source (MT1, MT2) and its degeneration
between the sources. RS_big (RB1 and RB2 in series) is always in. H switches RS_small
(RS1, MH, RS2) in parallel with it. MH sits at the middle of RS_small, which is an AC ground
for the differential signal, so its channel never moves with the signal. The degeneration
carries no DC, so H changes no bias point.

Each load is 34 separate rppd units of w 2 um and l 12.1 um (1.6 kOhm), tapped at 12, 17 and
24 units from the output. PMOS switches at the VDD end (MS1 to MS3, fingers of 10/0.5 um)
short the upper segments, so the load is 12, 17, 24 or 34 units for r = 0 to 3. The tail is
34 current units of 1.25 uA. Current groups of 20, 14 and 10 PMOS units of 3/8 um (10, 7 and
5 current units, MG1 to MG3) are steered into the output together with segments 1, 2 and 3,
so the load resistance times the resistor current is 12 x 34 = 17 x 24 = 24 x 17 = 34 x 12 =
408 units at every r. That is a drop of 0.82 V at tt, and the output common mode is
VDD - 0.82 V.

Each group k has two ways out of its drain Dk. MWk (PMOS 1.2/0.5, gate GSk) steers it into
the output. Otherwise it is dumped through MXk and MNk in series: MXk is a PMOS with its
source on Dk and its gate on VGX, and MNk (NMOS 0.6/0.6, gate GBk) takes MXk's drain Ek to
VSS. While the group is dumped, Dk therefore sits one VGS of MXk above VGX. VGX comes from a
replica of the load drop: a string of 26 rppd units of w 2 um and l 48.4 um (each as long as
four load units) from VDD carries the current of 4 tail units from MCB, 5 uA, so that its
end VREP sits 26 x 4 x 4 = 416 drops of one load unit at one current unit below VDD,
within 2 % of the outputs' 408. A PMOS diode MXR (1/0.5) from VREP gives VGX = VREP - VGS at
the current density of the MX devices (2.5, 1.75 and 1.25 um wide for 12.5, 8.75 and
6.25 uA, 5 uA/um as in MXR). A dumped drain thus sits at the output's level at every corner,
so that steering the group in moves no charge (Dump level, below). While a group is steered
in, MNk is off, Ek rises and MXk turns off. The cascode gate VC is the string's tap after
15 units.

The degeneration switch MH takes H through RH, three rhigh units of w 0.5 um and l 150 um
in series, so that its gate moves over some hundred nanoseconds and its channel charge
leaves into the pair's sources slowly (Code changes, below).

The degeneration is built from one rppd unit of w 1 um and l 8.5 um. Each half of RS_big is
7 units in series and each half of RS_small 2 units in parallel. Every MOS array is drawn as
the unit fingers in the schematic: tails, reference, leg and cascode bias of 3/11 um, the
PMOS leg and groups of 3/8 um, and the pair as four units of two 30/1 um fingers a side.

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 3.3 V, ground |
| INP, INN | input | common mode 1.65 V (1.5 to 1.8 V) |
| OUTP, OUTN | output | OUTP - OUTN has the sign of INP - INN |
| IB | input | 10 uA sourced into the cell |
| H | input | 1 selects RS_small, the high-gain setting, 3.3 V levels |
| SG1 to SG3 | input | segment switch gates from nakiva_order, low shorts the segment |
| GS1 to GS3 | input | steering gates, low steers group k to the output |
| GB1 to GB3 | input | dump gates MN1 to MN3, high dumps group k through MXk into VSS |

## Gain at each setting

`benches/stage.sp` drives the stage through 500 Ohm a side from 1.65 V, sets r and h through
the kit's buffers, level shifters and an order cell, and loads the outputs with an
attenuator on tap 0. `benches/stage_post.py` prints the gain at 500 kHz and the upper -3 dB
frequency, taken 3 dB below the largest gain of the sweep. The shifters, the order cell
and the attenuator come in as their schematics, because the stage's configuration lists the
stage alone; the order cell's lines carry the chain's 10 fF route estimates, and the
attenuator's inputs lack the 12 fF a side of wiring that its extraction gives (the
attenuator's note, Layout). The row stage_f_high of
`signoff/nakiva_stage.toml` holds the upper edge at h = 1, r = 3 to at least 6 MHz, the stage
pole that the plan's bandwidth budget rests on.

| setting | gain, schematic (dB) | gain, extracted (dB) | upper -3 dB, schematic (MHz) | upper -3 dB, extracted (MHz) |
|---|---|---|---|---|
| h = 1, r = 0 | 17.830 | 17.830 | 67.5 | 59.3 |
| h = 1, r = 1 | 20.814 | 20.813 | 39.5 | 28.2 |
| h = 1, r = 2 | 23.755 | 23.752 | 23.8 | 15.5 |
| h = 1, r = 3 | 26.666 | 26.659 | 14.0 | 8.97 |
| h = 0, r = 0 | -0.548 | -0.548 | 95.6 | 349 |
| h = 0, r = 1 | 2.440 | 2.439 | 43.3 | 39.5 |
| h = 0, r = 2 | 5.386 | 5.384 | 24.5 | 17.1 |
| h = 0, r = 3 | 8.305 | 8.298 | 14.2 | 9.27 |

All at tt, from `python3 benches/run_deck.py benches/stage.sp --param h=H --param r=R
--folder F`, with `--netlist nakiva_stage=build/extracted/nakiva_stage.spice` for the
extracted column (made by `signoff extract signoff/nakiva_stage.toml`). The schematic column
is the drawn stage's schematic, which carries no wire loads. At h = 0, r = 0 the extracted
response rises by 1.1 dB near 40 MHz before it falls, because the wiring of the pair's
sources bypasses RS_big there; that is why its edge lies so far out. The table was made on
the first drawn stage and has not been repeated; the present one reads 26.656 dB and
8.65 MHz at h = 1, r = 3 at tt (Dump level's runs), against 26.659 dB and 8.97 MHz.

## Bias and matching

IB enters through MD into the reference MR (8 units). MR's gate VNB biases both tails, the
NMOS leg MNL (34 units) and MCB (4 units). MNL pulls its current out of the PMOS leg MPL (68
units), and MPL's gate PB biases every group. MD lifts the IB pin by one VGS, and the
cascode MC, with its gate on the IB pin, holds MNL's drain near VNB. Without MC, MNL's drain
sat at PB (2.3 V) while the tails' drains sit at 0.8 V, and channel-length modulation alone
made the groups 0.9 % too large, which is 12 mV of common-mode shift.

The common mode at r = 3 rests on the ratio of the groups to the tail, and any error in it
is multiplied by 22/12. That ratio is (MNL/MT) x (MG/MPL), so MR's own mismatch cancels,
and MNL and MPL are each as large as one side's tail. The segment switches are sized by the
current that each carries (42, 30 and 21 uA at the r where it is on), so each drops about
4 mV.

MC1 and MC2 cascode the pair. Without them the pair's output resistance, about 330 kOhm with
RS_small in, sat in parallel with the load and cut the r = 3 step to 2.6 dB. The cascode gate
VC is the replica string's tap after 15 units, which carries the current of 4 units through
MCB, so VC sits 0.48 V below VDD (2.82 V at tt) and follows the supply and the resistor
corner as the outputs do. The first drawn stage took VC from a rppd bar of its own; the
string now serves both.

## Dump level

`benches/stage.sp` also sets r = 0, where every group is dumped, and prints each dumped
drain's level (the mean of both sides) against the output's common mode in that state; the
row stage_dump_level of `signoff/nakiva_stage.toml` holds the largest distance to 25 mV at
tt, ss_cold and ff_hot. From `python3 benches/run_deck.py benches/stage.sp --netlist
nakiva_stage=build/extracted/nakiva_stage.spice` with each corner's options (extracted
stage, design of commit 449afda, runs in /tmp/nakiva-stage/dump):

| corner | output CM at r = 3 (V) | output CM, all dumped (V) | VGX (V) | D1 - out (mV) | D2 - out (mV) | D3 - out (mV) |
|---|---|---|---|---|---|---|
| tt | 2.4754 | 2.4721 | 1.154 | -1.9 | -5.4 | -8.2 |
| ss_cold | 2.1105 | 2.1039 | 0.669 | +3.7 | +0.8 | -1.5 |
| ss_hot | 2.0899 | 2.0847 | 0.677 | +1.0 | -1.6 | -3.2 |
| ff_cold | 2.8583 | 2.8566 | 1.630 | -2.2 | -6.5 | -10.8 |
| ff_hot | 2.8424 | 2.8414 | 1.646 | -4.6 | -8.7 | -12.3 |

Every dumped drain sits within 12.3 mV of the output, against +0.43 V at ss_hot and
-0.41 V at ff_cold in the first drawn stage, whose MX had its gate at a fixed level and
set the drain by its own threshold. The smaller groups sit a little lower because the
narrower MX devices carry their current at a slightly higher VGS once the drawn wiring and
the heads of the units are in. Every device of the dump path keeps its margin in
saturation while dumped. From the same deck at ss_cold and ff_hot with ngspice's `show` of
each device after the r = 0 operating point (/tmp/prof/vds), VDS against VDSsat: MCB, the
replica's sink, whose drain is VGX, 0.669 V against 0.258 V at ss_cold (the least margin)
and 1.646 V against 0.302 V at ff_hot; MX1 2.07 against 0.28 V and 2.79 against 0.32 V;
MXR 1.44 against 0.27 V and 1.19 against 0.32 V. MN1 is a switch and drops 37 and 47 mV.
The dump devices were first 1 um long; at ss_cold that put VGX low enough to take MCB out
of saturation, and they are now 0.5 um long. These runs printed a worst of 15.5 mV at tt where the worst of the three is 8.2 mV:
the script then read the signed values as one expression, and now takes the largest
magnitude from a vector (`benches/stage.sp`).

In five fixed-seed mismatch samples at tt (`signoff sim signoff/nakiva_stage.toml stage
--corner tt --samples 5`, extracted stage, commit 003c3e5, runs in /tmp/prof/stagemm) the
worst dumped drain lies 3.5 to 12.6 mV from the output (sigma 4.1 mV), D1 from -2.2 to
+11.8 mV, D2 from -10.3 to +12.6 mV and D3 from -3.5 to +4.1 mV, and VGX moves by 22 mV over
the samples. The sign-off's row runs at the corners only, without samples.

## Layout

![nakiva_stage layout](nakiva_stage_layout.png)

The cell is 314.2 um by 224.6 um (0.0706 mm2). `make layout` runs the Magic script, which places
every device with the kit's generators and writes every wire, and `layout/extblock.py` then
adds the EXTBlock layer over the rppd bodies and nSD with EXTBlock over the rhigh bodies,
which Magic leaves out of its GDS. The picture
is made by `make pictures` (`layout/picture.py`, KLayout) from the built GDS. From the
bottom up the cell holds:

- the NMOS array, 6 rows of 19 units of 3/11 um with a dummy at each row end, inside the
  substrate ring;
- the core: the degeneration rows, MH, the cascodes, the interdigitated pair, MD and MC,
  between the substrate rail under its tracks and a second rail over the pair, MD and MC
  that joins the ring's left side;
- the n-well with its ring: the steering switches MW and MX, the PMOS array (6 rows of 26
  units of 3/8 um with a dummy at each row end) and the segment switches;
- the load row, 68 units and a dummy at each end;
- right of the pair, the replica string RRA and RRB as one serpentine of 26 long units with
  a dummy at each end, and the row of dump switches MN over it, under the ring's top edge;
- at the foot of the n-well, MW and MX under each side's half of the PMOS array, with MXR
  beside side N's switches; the gate lines GS, GB and SG run over them, and VGX last, with
  a VDD line between it and GB3;
- on the left edge, the three rhigh bars of RH.

The matching scheme is this:

| devices | arrangement |
|---|---|
| RL, both sides | one row, A B B A repeated, so both strings share their centroid, dummies at the ends |
| RB1, RB2 | one row, A B A B ..., dummies at the ends |
| RS1, RS2 | one row, C D D C, dummies at the ends |
| M1, M2 | units D A B B A A B B A D (D a dummy) |
| MT1, MT2 against MNL | MNL in the outer rows, the tails in the four middle rows, MT1 in the left half and MT2 its point mirror; MR in the middle column and at the row ends, MCB in the outer rows, both point-symmetric |
| MG of both sides against MPL | MPL in the outer rows and at the row ends, side P's groups in the left half and side N's as their point mirror |

The tails and the groups are point mirrors of the other side rather than spread over the
whole array, so that the groups of both sides together (and the tails together) share the
centroid of the leg, which is what the common mode depends on, while each keeps a compact
block. The blocks keep the wiring of the pair's sources and of the group drains short, and
both carry signal (Design failures). A gradient across the array then moves side P against
side N, which is a differential offset that the next coupling capacitor blocks.

What checks these claims. LVS checks that every unit exists and is wired to its net, so a
unit moved from one side to the other is caught as a count change (the planted fault
pair_unit_side). Nothing checks where the units sit. The order of the units in each row was
checked by reading the lists in `layout/nakiva_stage.tcl` that place them: the load row's
A B B A order for both strings, RB1 and RB2 alternating, RS1 and RS2 as C D D C, the pair's
D A B B A A B B A D, and in the NMOS and PMOS arrays the count of each device's units per
row and the point mirror of side N's blocks. The positions that the generators then give,
and whether the wiring of one side matches the other's, were not checked by any tool or
reading; the centroids of the drawn GDS have not been computed.

`signoff run signoff/nakiva_stage.toml` holds the drawn cell to zero DRC errors in the kit's
KLayout deck and to an LVS match against `xschem/nakiva_stage.sch`, and it runs the stage
bench on the extraction at tt, ss_cold and ff_hot. The extraction is capacitance only.

The kit's latch-up rule LU.b wants every part of N+Activ outside an n-well within 20 um of
a substrate tie. The pair's active is 30 um tall, so it needs the rail over it as well as
the one under the core. `make latchup` on the drawn layout of commit 640cfab puts the
farthest part of the stage's N+Activ 18.98 um from a tie, at the top of the cascode MC1,
which only the rail under the core reaches. The middle of the pair lies 18.5 um from both
rails, whose edges the script places at y = 58.6 and 95.6 um.

These are the wiring capacitances that matter most, summed per net from
`build/extracted/nakiva_stage.spice` of commit 003c3e5:

| net | wiring (fF) | what it does |
|---|---|---|
| OUTP, OUTN | 27, 24 | output pole |
| SP, SN | 136, 122 | bypasses RS_big at high frequency; 13 fF of it lies between them |
| D1P, D2P, D3P | 61, 47, 21 | sits on the output through MW when the group is steered in |
| D1N, D2N, D3N | 53, 35, 19 | the same on side N |
| VGX | 90, of it 0.4 to GB3 | the dump level of every group; 9.7 fF to GB3 before the VDD line between them |
| HS | 12 | MH's gate behind RH |

## Simulation netlist

The chain benches simulate the stage through `build/layout/nakiva_stage_pex.spice`, which
`make layout` writes. Magic flattens the built GDS and extracts it with capacitance only and
every transistor on its own line (`layout/extract.tcl`), and `layout/pex.py` joins the units
of each array into one kit transistor with m units wherever they share model, size, gate,
bulk and the same pair of nets. The stage's 384 transistors become 47, and the three stages
of the chain 141 in place of 1,152, which were two thirds of the chain's transistors and
most of each Newton iteration's device evaluation. Capacitors and resistors pass as
extracted. `signoff/nakiva_stage.toml` simulates the sign-off's own extraction of the same
GDS, which keeps the schematic's net names that the stage bench probes, and holds the GDS to
LVS there. The chain's configuration takes the joined netlist as it is, so its match with
the schematic rests on that LVS, on the port check in `pex.py` and on its tests.

Flat, Magic gives nearly every unit its own drain and source area. Where two units share a
diffusion, one of them carries it and the other zero, and the bulk ties' area sits on one
transistor of VDD and of VSS. `pex.py` therefore sums each net's area and perimeter over the
set and spreads them evenly over its m units, so each net keeps its junction total. On the
present GDS (`make layout` on commit 8c6cb2e, both netlists read with a short Python
sum) the joined netlist has the sign-off's own extraction's junction total (5.795e-9 m2)
and its capacitance (3.534 pF). Mismatch changes slightly. The kit scales a transistor's
threshold and mobility spread by one over the square root of m, as for the mean of m
independent units, but gives the whole set one unit's width and length spread, so that term
reads high.

On the cm bench at tt (`signoff sim signoff/nakiva.toml cm --corner tt`, the nominal run
and 30 fixed-seed mismatch samples, eight at a time) the joined netlist of commit 7bf30a7
took 2,566 s over the 31 runs against 3,778 s with one line per unit (commit 152f1da), and
cm_shift at tt read 3.538 mV against 3.550 mV. The mismatch samples draw differently now:
in the CI run on a clean clone of commit 8c6cb2e their worst is 13.56 mV (sample 27), with
the range 3.43 to 13.56 mV, against 12.98 mV (sample 7) and 2.57 to 12.98 mV in the CI run
on commit 2bda32c with one line per unit. The other rows' worst figures moved by at most one
in their last printed digit from the run on 2bda32c (cm_shift 6.85 to 6.84 mV, HD3 -47.41
to -47.42 dBc), HD3 at code 27 from -80.17 to -80.23 dBc, and the two code-step rows from
25.29 to 22.61 mV (step_out_cm) and from 62.13 to 64.67 mV (step_stage_cm).

## Schematic against extraction in the chain

These runs were made on the first drawn stage and have not been repeated. The same benches on the chain with the stage's schematic (`--schematic`) and with its
extraction, from `signoff sim signoff/nakiva.toml ac cm --corner tt,ss_hot,ss_cold
--samples 0` (other cells schematic in both). ss_hot is where bw_high is lowest and ss_cold
where the gain line error and the common-mode shift are largest.

| figure | tt, schematic | tt, extracted | ss_hot, schematic | ss_hot, extracted | ss_cold, schematic | ss_cold, extracted |
|---|---|---|---|---|---|---|
| gain at code 0 (dB) | -5.179 | -5.179 | -6.185 | -6.185 | -3.116 | -3.116 |
| gain at code 6 (dB) | 12.675 | 12.666 | 11.653 | 11.642 | 14.766 | 14.755 |
| gain at code 18 (dB) | 49.007 | 48.991 | 47.765 | 47.744 | 51.765 | 51.745 |
| gain at code 27 (dB) | 75.894 | 75.868 | 74.638 | 74.607 | 78.680 | 78.649 |
| gain line error (dB) | 0.357 | 0.359 | 0.224 | 0.226 | 0.799 | 0.802 |
| bw_high (MHz) | 5.68 | 4.06 | 5.02 | 3.62 | 5.18 | 3.69 |
| cm_shift (mV) | 3.70 | 3.70 | 5.81 | 5.81 | 7.03 | 7.03 |

cm is a DC bench, so the extraction's capacitance leaves it unchanged. The extraction takes
28 % off the upper band edge, which still leaves 3 times the 1.2 MHz that the specification
asks at its worst corner. The lowest edge at ss_hot is at code 25.

## Units against bars

The first cut drew each load segment as one rppd bar. The unit schematic adds the heads of
every unit. Both runs are `signoff sim signoff/nakiva.toml ac --corner tt` and `cm --corner
tt` with the first cut's decoder table and buffer, on the schematic:

| figure | bars | units |
|---|---|---|
| gain at code 0 (dB) | -5.573 | -5.308 |
| gain at code 6 (dB) | 12.647 | 13.147 |
| gain at code 18 (dB) | 48.394 | 48.879 |
| gain at code 27 (dB) | 75.287 | 75.767 |
| gain line error (dB) | 0.259 | 0.356 |
| step from code 5 to 6 (dB) | 3.429 | 3.680 |
| bw_high (MHz) | 5.81 | 5.69 |
| cm_shift (mV) | 3.53 | 3.70 |
| S1 output common mode (V) | 2.4659 | 2.4496 |
| resistor current at r = 3 (uA) | 15.65 | 15.65 |

Each stage gains 0.16 dB and its output sits 16 mV lower, as the heads predict (2 % more
resistance). RS_big grew 2.6 %, because 7 units of 8.5 um have more heads than the 59.5 um
bar, and the degeneration step grew with it. The buffer's replica was rebuilt from the same
unit afterwards (its note), and the decoder table changed (HD3 at the middle codes), so the
chain figures above under Schematic against extraction are the present ones.

## Crossings

These runs were made on the first drawn stage, before the dump replica, and have not been
repeated on the present one; its gains and band edges at the five corners are within
0.01 dB and 0.4 MHz of the first five rows (Dump level's runs print 26.656, 27.452, 26.331,
26.999 and 25.773 dB and 8.65, 8.15, 7.85, 9.72 and 9.32 MHz). The stage bench on the
extraction at the five corners and at the crossings that the
specification's ranges allow, from `python3 benches/run_deck.py benches/stage.sp --netlist
nakiva_stage=build/extracted/nakiva_stage.spice --folder F` with each run's process,
temperature, supplies and passives:

| run | process, temp, VDD, passives | gain (dB) | upper -3 dB (MHz) | output common mode (V) | cascode VDS (V) | pair VDS (V) | tail VDS (V) | VC (V) |
|---|---|---|---|---|---|---|---|---|
| tt | tt, 27 C, 3.3 V, typ | 26.66 | 8.97 | 2.476 | 0.69 | 0.97 | 0.81 | 2.83 |
| ss_cold | ss, -40 C, 3.0 V, wcs | 27.45 | 8.39 | 2.111 | 0.69 | 0.68 | 0.73 | 2.49 |
| ss_hot | ss, 85 C, 3.0 V, wcs | 26.33 | 8.06 | 2.090 | 0.64 | 0.65 | 0.80 | 2.48 |
| ff_cold | ff, -40 C, 3.6 V, bcs | 27.00 | 10.13 | 2.858 | 0.73 | 1.30 | 0.83 | 3.18 |
| ff_hot | ff, 85 C, 3.6 V, bcs | 25.78 | 9.70 | 2.843 | 0.69 | 1.26 | 0.89 | 3.17 |
| x_ss_cold_hv | ss, -40 C, 3.6 V, wcs | 27.55 | 8.29 | 2.705 | 0.77 | 1.19 | 0.74 | 3.09 |
| x_ff_hot_lv | ff, 85 C, 3.0 V, bcs | 25.67 | 9.75 | 2.247 | 0.61 | 0.75 | 0.89 | 2.57 |
| x_ss_cold_bcs | ss, -40 C, 3.0 V, bcs | 26.66 | 9.95 | 2.268 | 0.77 | 0.76 | 0.74 | 2.58 |
| x_ss_hot_bcs | ss, 85 C, 3.0 V, bcs | 25.41 | 9.52 | 2.252 | 0.72 | 0.73 | 0.80 | 2.58 |
| x_ff_cold_wcs | ff, -40 C, 3.6 V, wcs | 27.78 | 8.48 | 2.699 | 0.66 | 1.22 | 0.83 | 3.08 |
| x_ff_hot_wcs | ff, 85 C, 3.6 V, wcs | 26.68 | 8.14 | 2.679 | 0.61 | 1.18 | 0.89 | 3.07 |

Every run works, and the upper edge stays above 6 MHz. The tightest margin is the cascode's
VDS, which the largest stage swing of 0.24 V a side comes off.

## HD3 at the middle codes

The table in this section was made on the present stage, on a clean clone of commit 2bda32c;
the first drawn stage's table differed from it at the chain's output by 0.07 dB
at most at codes 0 to 9, and by up to 0.95 dB at code 27 (ss_hot), where HD3 is near
-78 dBc, far from any limit.

In the first cut's decoder table, S1 took the steps just below code 9 at h = 1 (r = 2, 1, 0
for codes 8, 7, 6). At code 6 it therefore ran at h = 1 and r = 0 with the whole 1.15 Vpp
output swing on its 12-unit load, where the signal current is the largest share of the
tail, and HD3 at ff_hot read -41.8 dBc there (-41.35 dBc once the hd3 bench trimmed the
output to 0.5 Vpp) against the -45 dBc that we budget at every code. The decoder now
switches S1's degeneration in at code 8 while S1 still sits at r = 3, and A1 (tap 2) and S2
(r = 3, 2, 1) take codes 8 to 6. S1 thus runs at h = 1 only at r = 3, and its output at codes
6 to 8 falls to a third or less. The degeneration step moves to between codes 8 and 9, and
codes 9 to 27 are as before, so the noise at code 27 is unchanged.

`make hd3-codes` runs HD3 at codes 0, 6, 7, 8, 9 and 27 at the five sign-off corners with
0.5 Vpp out (`signoff sim signoff/nakiva.toml hd3 --at code=0,6,7,8,9,27`, extracted stage,
other cells schematic, eight runs at a time in place of the target's two; S1, S2 and S3
columns are each block's own HD3 and swing):

| corner | code | hd3_dbc | vout_vpp | hd3_s1_dbc | vpp_s1_v | hd3_s2_dbc | vpp_s2_v | hd3_s3_dbc | vpp_s3_v |
|---|---|---|---|---|---|---|---|---|---|
| ff_cold | 0 | -52.58 | 0.4998 | -74.00 | 0.7790 | -56.61 | 0.6804 | -52.60 | 0.5937 |
| ff_cold | 6 | -56.40 | 0.5000 | -101.08 | 0.2759 | -64.00 | 0.6807 | -56.44 | 0.5940 |
| ff_cold | 7 | -58.18 | 0.4999 | -107.42 | 0.1965 | -69.20 | 0.6804 | -58.24 | 0.5938 |
| ff_cold | 8 | -59.13 | 0.5000 | -114.04 | 0.1405 | -73.30 | 0.6806 | -59.20 | 0.5939 |
| ff_cold | 9 | -52.44 | 0.4999 | -72.17 | 0.7792 | -56.35 | 0.6805 | -52.45 | 0.5939 |
| ff_cold | 27 | -79.72 | 0.5000 | -120.27 | 0.0016 | -92.91 | 0.0307 | -80.69 | 0.5931 |
| ff_hot | 0 | -47.41 | 0.4996 | -63.98 | 1.1246 | -50.33 | 0.8285 | -47.42 | 0.6112 |
| ff_hot | 6 | -52.34 | 0.4997 | -91.83 | 0.3979 | -58.66 | 0.8288 | -52.37 | 0.6113 |
| ff_hot | 7 | -54.48 | 0.4996 | -97.87 | 0.2836 | -64.03 | 0.8286 | -54.53 | 0.6112 |
| ff_hot | 8 | -55.64 | 0.4996 | -103.83 | 0.2032 | -68.33 | 0.8285 | -55.71 | 0.6111 |
| ff_hot | 9 | -47.32 | 0.4995 | -63.10 | 1.1243 | -50.16 | 0.8283 | -47.33 | 0.6110 |
| ff_hot | 27 | -74.62 | 0.4997 | -128.34 | 0.0023 | -101.58 | 0.0376 | -75.52 | 0.6107 |
| ss_cold | 0 | -56.62 | 0.5010 | -80.27 | 0.6857 | -60.98 | 0.6455 | -56.77 | 0.6069 |
| ss_cold | 6 | -59.91 | 0.5009 | -98.29 | 0.2428 | -67.39 | 0.6454 | -60.13 | 0.6068 |
| ss_cold | 7 | -61.46 | 0.5009 | -104.12 | 0.1729 | -71.56 | 0.6454 | -61.72 | 0.6069 |
| ss_cold | 8 | -62.36 | 0.5009 | -109.51 | 0.1237 | -74.50 | 0.6454 | -62.65 | 0.6069 |
| ss_cold | 9 | -56.64 | 0.5010 | -76.70 | 0.6857 | -60.96 | 0.6455 | -56.79 | 0.6070 |
| ss_cold | 27 | -77.10 | 0.5010 | -119.87 | 0.0014 | -81.39 | 0.0291 | -78.37 | 0.6058 |
| ss_hot | 0 | -52.34 | 0.5005 | -70.59 | 0.9543 | -55.64 | 0.7727 | -52.43 | 0.6254 |
| ss_hot | 6 | -56.79 | 0.5007 | -92.67 | 0.3381 | -63.30 | 0.7731 | -56.94 | 0.6257 |
| ss_hot | 7 | -58.77 | 0.5007 | -98.64 | 0.2409 | -68.08 | 0.7731 | -58.96 | 0.6257 |
| ss_hot | 8 | -59.93 | 0.5006 | -104.44 | 0.1726 | -71.50 | 0.7730 | -60.14 | 0.6256 |
| ss_hot | 9 | -52.54 | 0.5006 | -69.51 | 0.9546 | -55.83 | 0.7730 | -52.62 | 0.6256 |
| ss_hot | 27 | -77.48 | 0.5007 | -124.03 | 0.0020 | -84.07 | 0.0350 | -78.18 | 0.6247 |
| tt | 0 | -52.39 | 0.5004 | -72.40 | 0.8631 | -56.02 | 0.7254 | -52.44 | 0.6092 |
| tt | 6 | -56.50 | 0.5003 | -100.03 | 0.3055 | -63.45 | 0.7252 | -56.58 | 0.6091 |
| tt | 7 | -58.38 | 0.5004 | -106.53 | 0.2177 | -68.45 | 0.7254 | -58.48 | 0.6093 |
| tt | 8 | -59.42 | 0.5002 | -113.52 | 0.1557 | -72.35 | 0.7252 | -59.54 | 0.6091 |
| tt | 9 | -52.31 | 0.5003 | -71.19 | 0.8631 | -55.85 | 0.7253 | -52.35 | 0.6092 |
| tt | 27 | -80.17 | 0.5004 | -127.03 | 0.0018 | -86.96 | 0.0328 | -81.12 | 0.6085 |

Every run meets the -40 dBc limit and the -45 dBc budget. The worst, -47.32 dBc at ff_hot,
code 9, and code 0 next to it are set by S3 at h = 1 and r = 0, not by S1.

## Code changes

When the code moves, the stage changes r, h or both while the signal runs, and every charge
that a switch moves lands on the outputs or the pair's sources. The first drawn stage moved
OUT's common mode by up to 181 mV at ss_hot (on 18 to 19) and S1 and S2 by up to 376 and
380 mV (on 9 to 8), in `make codestep` (code-step bench's note, Before the dump replica).
These are the causes that were found, one at a time, in runs of the code-step deck and the
stage bench on the extraction, and what the cell now does about each:

| cause | what it did | fix |
|---|---|---|
| dumped drain away from the output's level | the output charged or discharged Dk through MW as the group was steered in: the dip at ff_cold and the rise at ss_hot | the replica of the load drop sets VGX, so Dk sits within 12.3 mV of the output (Dump level) |
| MH's channel charge | when S1's degeneration switched, MH's channel charge went into the pair's sources as a common-mode step: +240 and -273 mV at S1, stage alone at r = 3, tt, with a bare gate | RH, three 150 um rhigh bars, slows MH's gate, so the charge leaves over some hundred nanoseconds: about +-40 to 57 mV in the same run, and +18.7 and -36.7 mV at S1 in the chain at tt |
| the group's handover timed from GS | the group left its dump path at GS's edge, a nanosecond before the segment opened, so the output carried the group through the old drop | the order cell times GB from SGB, so MN closes the dump path as SG opens the segment (order cell's note) |
| switch charge | the gate charge of MS and MW, and the charge of each dump path's node Ek, landed on the outputs at every edge | MW is 1.2/0.5 (from 2/0.5); SG's edge is sharper from a stronger inverter in the order cell (0.35 ns at tt, from 0.85 ns); MN (0.6/0.6) and MX (0.5 um long) keep Ek small |
| GB3 beside VGX | GB3's edges coupled 9.7 fF into VGX, which moved the dump level of every group at once: S2 reached 104.6 mV at ff_hot on 9 to 8 | a VDD line between GB3 and VGX (Layout) |

The sign-off's step bench (`benches/step.sp`, rows step_out_cm and step_stage_cm) steps the
code up and down across 18/19 and 8/9 at the five corners. On the design of commit 449afda,
from `signoff sim signoff/nakiva.toml step` (extracted stage, runs in /tmp/step/ext2):

| corner | OUT, 18/19 (mV) | S3, 18/19 (mV) | OUT, 8/9 (mV) | S1, 8/9 (mV) | S2, 8/9 (mV) |
|---|---|---|---|---|---|
| tt | -17.3 | -19.1 | -4.0 | -36.7 | +48.9 |
| ss_cold | -15.9 | -17.4 | -5.2 | -25.8 | +62.1 |
| ss_hot | -25.3 | -27.7 | -3.6 | -33.2 | +44.2 |
| ff_cold | -15.6 | -17.2 | -3.8 | -41.4 | -56.1 |
| ff_hot | -20.3 | -22.1 | -2.6 | -53.0 | -54.0 |

Each column is the larger excursion of the step up and the step down, with its sign. OUT
stays within 25.3 mV, against the 50 mV of the row, and every stage within 62.1 mV, against
100 mV. `make codestep` at the five corners and in three mismatch samples at tt agrees
(the code-step bench's note): 21.9 mV at OUT and 60.8 mV at S2 at most. What remains at S2
on 8/9 is the three groups and segments moving at once with S1's degeneration.

## Design failures

- **Group charge dump.** The first cut switched each group by a series PMOS only. When off,
  the group's drain rose to VDD and its 8 um channel filled with charge in triode, and
  steering it back dumped that charge into the output. The common mode jumped 476 mV for
  about 20 ns at r 0 to 1. Steering the current into MX instead keeps the group in
  saturation, and the jump fell to 83 mV.
- **Order delay too long.** A 23 ns lag between the group and its segment gave a 259 mV
  excursion, because for that long the output sees the lower resistor current through the
  old resistance. The lag is now about 1 ns, just enough to fix the order.
- **Step compression.** Without cascodes the r steps at h = 1 were 2.80, 2.71 and 2.61 dB.
  The cascodes bring them to 2.98, 2.94 and 2.91 dB (table above).
- **Body effect.** The pair's sources sit 0.8 V above the substrate, so gmb/gm is about 0.24
  and the degeneration acts as RS x 1.24. RS_big and RS_small were sized with that in.
- **Bars do not predict the drawn stage.** See Units against bars.
- **Group drains spread over the PMOS array.** The first drawing spread every group's units
  evenly over all six rows, so each group drain ran six 280 um tracks and carried about
  600 fF. Through MW that capacitance sits on the output, and the stage's upper edge at
  h = 1, r = 3 fell to 2.4 MHz against 14 MHz on the schematic. With each side's groups in
  compact blocks the drains carry 20 to 61 fF and the edge is 9.0 MHz.
- **SP beside SN.** In the first drawing the tails were spread over the whole NMOS array and
  the SP and SN tracks ran side by side in every row, with 279 fF between them, which is a
  capacitor across RS. At h = 0, r = 0 the stage's response rose 10 dB above its 500 kHz
  gain near 100 MHz, and the chain's ac bench stopped because its largest gain lay outside
  the band. The tracks were first moved apart (+5.8 dB left), then the tails were gathered
  into the middle rows, which took SP and SN from 442 and 610 fF to 136 and 122 fF and the
  rise to 1.1 dB.
- **Gate lines side by side.** The steering and segment gate lines first ran at the
  0.6 um track pitch, with 31 to 34 fF between neighbours, and the order cell's bench saw a
  quiet line kicked by up to 582 mV for about a nanosecond when its neighbour switched
  (its note). They now run at 1.2 um, which leaves 10 to 11 fF between neighbours.
- **Dumped drain set by a threshold.** The first drawn stage dumped each group through MX
  with its gate at a fixed level, so the dumped drain sat one threshold above that level:
  0.43 V above the output at ss_hot and 0.41 V below it at ff_cold. Steering the group in
  then moved that difference's charge into the output, and OUT's common mode jumped by up to
  181 mV. Fix: the replica of the load drop (Circuit, Dump level).
- **Degeneration switch charge.** MH's channel charge entered the pair's sources when H
  moved, and S1's common mode jumped by up to 376 mV on 9 to 8. Fix: RH slows MH's gate.
- **VGX beside GB3.** In the first drawing of the dump path VGX ran next to GB3 with 9.7 fF
  between them, and GB3's edges moved every group's dump level at once: S2 reached
  104.6 mV at ff_hot on 9 to 8 in the step bench. Fix: a VDD line between them, which
  leaves 0.4 fF; S2 then read 54.0 mV there.
- **Replica sink out of saturation.** With the dump devices 1 um long, VGX sat low enough
  at ss_cold to take MCB out of saturation. Fix: 0.5 um, which leaves MCB 0.669 V against a
  VDSsat of 0.258 V.
- **Pair beyond a tie's reach.** With only the rail under the core, parts of the
  pair and of MC lay up to 28.45 um from a substrate tie (`make latchup` on the drawn
  layout of commit 7fb9284),
  against 20 um in the kit's LU.b. The sign-off's DRC stayed clean, because the kit's deck
  passes a whole active shape once any part of it lies within reach of a tie. Fix: the
  rail over the pair (Layout).
- **Dummy on a strap.** The last RS_small dummy first reached VSS on Metal1 straight down,
  through the X2 strap, and LVS found X2 shorted to VSS. It now drops on Metal3.
- **Junction areas through the generators' subcells.** The first joined netlist came from
  Magic's extraction of the GDS as drawn, with each device in its generator's subcell. Magic
  then summed some nets' diffusion wrongly (`make layout` on commit 3fd034e): 820 um2 on
  pb, the PMOS array's bias net,
  against 72.6 um2 in the sign-off's extraction, and 27.1 and 14.8 um2 on OUTN and OUTP
  against 12.6 um2 each. In the CI run on commit 3fd034e that took bw_high from 3.56 to
  3.15 MHz at ss_hot and step_out_cm from 25.3 to 34.4 mV, with both rows still met. Fix:
  flatten the cell before extraction, which gives the sign-off's junction areas and
  capacitance to the printed digit.
- **Magic's own unit merge.** Magic can join parallel units itself (`ext2spice merge
  conservative`), but it keeps one unit's junction area and multiplies it by M. On the
  flattened GDS of commit 8c6cb2e the transistors' summed drain and source area came to 5.73e-8 m2 against
  5.79e-9 m2 with one line per unit, 11 times too much on VDD and VSS and 7 to 28 % too much
  on three signal nets, among them the pair's source. Fix: Magic writes every unit (`merge
  none`) and `layout/pex.py` joins them with each net's area summed (Simulation netlist).
