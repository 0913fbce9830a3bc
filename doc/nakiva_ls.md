# nakiva_ls level shifter

Each of the twenty CTL lines from the decoder crosses from VDDL to VDD in its own nakiva_ls.
The cell gives the true (OUT) and the complement (OUTB) gate drive that the switches of a
stage or an attenuator need, and it draws no current once it has settled.

## Circuit

An LV inverter (MLP, MLN) at VDDL makes INB from IN. Two HV NMOS pull-downs sit under a
cross-coupled HV PMOS pair at VDD. MN1 has its gate on IN and pulls LATCHB down, MN2 has
its gate on INB and pulls LATCH down, and MP1 and MP2 hold whichever node is high. Two HV
inverters buffer the latch, so OUT is the inverse of LATCHB and OUTB the inverse of LATCH.
With IN high, LATCHB is low and LATCH high, which puts OUT at VDD and OUTB at VSS.
Two small cross-coupled NMOS (MN5 under LATCHB, MN6 under LATCH) make the latch whole, so
that it also holds its rails while VDDL is down (see Without VDDL).

When IN rises, MN1 has to pull LATCHB down against MP1, which is still fully on. Only when
LATCHB has fallen far enough does MP2 pull LATCH up and turn MP1 off. A falling IN works
the same way on the other side through INB.

| port | direction | function |
|---|---|---|
| VDD | supply | 3.3 V (3.0 to 3.6 V) |
| VDDL | supply | 1.2 V (1.08 to 1.32 V), LV inverter only |
| VSS | supply | ground, body of every NMOS |
| IN | input | VDDL logic from the decoder |
| OUT | output | same sense as IN, VSS to VDD |
| OUTB | output | complement of IN, VSS to VDD |

## Sizing

| device | type | W / L (um) | gate swing | role |
|---|---|---|---|---|
| MLP | sg13_lv_pmos | 1 / 0.13 | 0 to VDDL | inverter for INB |
| MLN | sg13_lv_nmos | 0.5 / 0.13 | 0 to VDDL | inverter for INB |
| MN1, MN2 | sg13_hv_nmos | 4 / 0.45 | 0 to VDDL | pull-downs |
| MP1, MP2 | sg13_hv_pmos | 0.3 / 1 | 0 to VDD | cross-coupled pair |
| MN3, MN4 | sg13_hv_nmos | 3 / 0.6 | 0 to VDD | output inverters |
| MP3, MP4 | sg13_hv_pmos | 0.8 / 0.5 | 0 to VDD | output inverters |
| MN5 | sg13_hv_nmos | 0.3 / 1 | 0 to VDD | holds LATCHB low while LATCH is high |
| MN6 | sg13_hv_nmos | 0.5 / 0.6 | 0 to VDD | holds LATCH low while LATCHB is high, and wins at power-up |

The pull-down's drive is set by VDDL and the PMOS pair's by VDD, so the hardest flip is at
slow NMOS, cold, high VDD and low VDDL. No project corner has that combination, so we check
two crossings on their own, ss and sf at -40 C with VDD at 3.6 V and VDDL at 1.08 V
(x_ss_cold_hv and x_sf_cold under Schematic figures). We ask
for a pull-down current of at least twice the current of the PMOS it fights, taken with the
contested node held at VDD/2 and the other latch node at VSS (the PMOS fully on). MP1 and
MP2 are therefore kept narrow (0.3 um) with L of 1 um, and MN1 and MN2 are made wide
enough for a ratio of 3.0 at both crossings. The extra margin covers mismatch, which has
not been simulated yet.

The output inverters drive the gates of their line, which range from the order cell's
inputs to MH of the stage (40/0.6 um) on the h line. In every flip the rising output leads
by one latch transition. On a rising IN, for example, LATCHB falls right away through MN1,
while LATCH rises only after MP2 has turned on, so OUT would rise well before OUTB falls.
A narrow output PMOS (0.8 um) delays the rising output, and a wide output NMOS (3 um) speeds
the falling one, which pulls the two edges of a flip together. The first sizing (2.2 um
and 2 um, for 0.5 pF) left 1.27 ns of skew on the real loads; the present one leaves
0.93 ns at tt (see Design failures).

MN5 and MN6 are a weak NMOS pair across the latch. While the cell works they only help:
MN5 is on when LATCH is high and holds LATCHB low beside MN1, and MN6 is on when LATCHB is
high and holds LATCH low beside MN2. When IN moves, each has its gate on the node that is
falling, so it turns off while its PMOS takes over. Without VDDL neither pull-down
conducts, and then the pair decides the state: MN6 has 2.8 times the W/L of MN5, so as VDD
comes up LATCH is pulled low first, which puts OUT at VSS and OUTB at VDD on every line.
They are kept small because their gates load the latch nodes, which the narrow PMOS pair
charges: with MN5 at 0.3/10 um and MN6 at 0.5/2 um the h line's skew grew to 1.35 ns at tt.

MN1 and MN2 are the only HV devices at the kit's minimum L. Their gates never go above
VDDL, so the gate-rating rule of the process specification (HV-NMOS and HV-PMOS sections)
does not apply to them. Every other HV gate swings the full VDD and uses at least 0.6 um
(NMOS) or 0.5 um (PMOS). Note that every HV device that is off with its drain at the
other rail still sees VDD from drain to gate, MN1 and MN2 included, and that this reaches
3.6 V at the fast corners.

## Testbenches

The decks are run through `benches/run_deck.py` from the top of the repository, after
`make netlists`. ls_tb also needs the order cell, the drawn stage and the attenuator, and it
includes their netlists itself (`build/xschem/nakiva_order.spice`, the stage's extraction
`build/layout/nakiva_stage_pex.spice` from `make layout`, `build/xschem/nakiva_att.spice`), so
that the shifter's own sign-off, where they are not cells, can run it. With `run_deck.py` it
takes `--netlist nakiva_stage=build/layout/nakiva_stage_pex.spice`, which keeps the runner from
adding the stage's schematic beside the included extraction.

`benches/blocks/ls_tb.sp` is a transient with three shifters, one on each kind of line
in the chain. One pulse with 0.2 ns edges drives a kit sg13g2_buf_1 for each shifter, the
buffers on a VDDL source of their own, and each shifter has its own VDD and VDDL sources,
so the currents printed are each cell's alone. Every output carries 15 fF of cparasitic
for its route, as the chain estimates it, and the real gates of its line:

| shifter | OUT drives | OUTB drives |
|---|---|---|
| r | R1 of a nakiva_order (R2 and R3 held low) | nothing, since the order cell has no R1B input |
| h | H of a nakiva_stage, the gate of MH (40/0.6 um) | nothing in the stage |
| t | T0 of a nakiva_att, two NMOS of 8/0.6 um | T0B, two PMOS of 16/0.5 um |

The three loads are one chain piece, biased as the stage bench has it. The order cell
drives the stage, the stage (inputs at 1.65 V through 500 Ohm, IB of 10 uA with 10 MOhm)
drives the attenuator, whose tap 3 is held on so that its outputs never float, and the
attenuator's outputs carry 1 pF of cparasitic for the next stage's gates. When IN rises,
r goes from 0 to 1, h from 0 to 1, and tap 0 turns on beside tap 3.

IN rises at 20 ns and falls at 220 ns. Delays run from IN at VDDL/2 to the output at
VDD/2, and skew is the OUTB edge minus the OUT edge of the same flip. Settled levels are
read at 215 ns and 395 ns as the distance of each output from the rail it should sit at.
Idle currents are averaged from 120 to 215 ns (IN high) and from 320 to 395 ns (IN low).
Every figure carries the shifter's letter in front (r_skew_in_rise_ns, for example). A
measure that fails prints a line starting with "error", which makes the runner fail.
delay_max_ns is the longest of the twelve delays, and a failed delay measure sets it to
1e6, so that the sign-off row fails with it. The deck uses the chain benches' solver settings
(`benches/solver.inc`), without which the extracted stage's operating point was not found
at 3.3 and 3.6 V (Design failures).

The order cell's outputs carry no route estimates in this deck and drive the stage's gates
directly. They reach the shifter only through the order cell's input gates, so this changes
the r line's figures little; the order cell's own bench carries them.

`benches/blocks/ls_fight.sp` is an operating point with IN held at VDDL and then at VSS.
Two ideal sources hold LATCHB and LATCH through their flattened names (`xls.latchb`,
`xls.latch`), one at VDD/2 and the other at VSS. The deck prints the channel current of
the pull-down and of the opposing PMOS (the PSP `ids` of each device) and their ratio.

## Schematic figures

Every figure here comes from the schematic netlists (shifter, order cell, stage and
attenuator), with no layout parasitics, on the sizes of the table above. These runs predate
the drawn stage and its RH, and the order cell then had an R1B input, so they differ from
the runs under Layout, which use the present loads. The three decks
ran at the five corners and once at each crossing that the specification's ranges allow,
from the top of the repository after `make netlists`, on 2026-12-23:

```
python3 benches/run_deck.py benches/blocks/ls_tb.sp --folder /tmp/nakiva-ls/ls_tb/RUN OPTIONS
python3 benches/run_deck.py benches/blocks/ls_fight.sp --folder /tmp/nakiva-ls/ls_fight/RUN OPTIONS
python3 benches/run_deck.py benches/blocks/ls_novddl.sp --folder /tmp/nakiva-ls/ls_novddl/RUN OPTIONS
```

| run | OPTIONS |
|---|---|
| tt | `--process tt --temp 27 --vdd 3.3 --vddl 1.2 --res typ --cap typ` |
| ss_cold | `--process ss --temp -40 --vdd 3.0 --vddl 1.08 --res wcs --cap wcs` |
| ss_hot | `--process ss --temp 85 --vdd 3.0 --vddl 1.08 --res wcs --cap wcs` |
| ff_cold | `--process ff --temp -40 --vdd 3.6 --vddl 1.32 --res bcs --cap bcs` |
| ff_hot | `--process ff --temp 85 --vdd 3.6 --vddl 1.32 --res bcs --cap bcs` |
| x_ss_cold_hv | `--process ss --temp -40 --vdd 3.6 --vddl 1.08 --res wcs --cap wcs` |
| x_ff_hot_lv | `--process ff --temp 85 --vdd 3.0 --vddl 1.32 --res bcs --cap bcs` |
| x_ss_cold_bcs | `--process ss --temp -40 --vdd 3.0 --vddl 1.08 --res bcs --cap bcs` |
| x_ss_hot_bcs | `--process ss --temp 85 --vdd 3.0 --vddl 1.08 --res bcs --cap bcs` |
| x_ff_cold_wcs | `--process ff --temp -40 --vdd 3.6 --vddl 1.32 --res wcs --cap wcs` |
| x_ff_hot_wcs | `--process ff --temp 85 --vdd 3.6 --vddl 1.32 --res wcs --cap wcs` |
| x_sf_cold, x_fs_cold | `--process sf` (or `fs`) `--temp -40 --vdd 3.6 --vddl 1.08 --res typ --cap typ` |
| x_sf_hot, x_fs_hot | `--process sf` (or `fs`) `--temp 85 --vdd 3.6 --vddl 1.08 --res typ --cap typ` |
| x_sf_cold_lv, x_fs_cold_lv | as x_sf_cold and x_fs_cold with `--vdd 3.0` |
| x_sf_hot_lv, x_fs_hot_lv | as x_sf_hot and x_fs_hot with `--vdd 3.0` |

The sf and fs runs take high VDD with low VDDL, the hard case for the fight (design review
of the plan, DR2). We also ran them at 3.0 V, where the output inverters are weakest and
the delays longest. The shifter has no resistor or capacitor of the kit, but its loads do,
so the passive corner moves the delays by up to 0.02 ns (x_ss_hot_bcs against ss_hot).
ls_fight and ls_novddl carry no load of the kit's passives, so the passive corner does not
enter them.

The cell's own targets are a delay of at most 10 ns at every corner and crossing, a skew
of at most 1 ns at tt, settled outputs within 10 mV of the rails, an idle current of at
most 10 nA from each supply at tt, a pull-down ratio of at least 2 at every run, and,
without VDDL, every node within 10 mV of its rail and at most 10 nA from VDD at every run.
Every target is met at every run.

Delays and skew from ls_tb (ns). The delay columns are the longest of the four delays of
each shifter, and the skew columns give IN rise and IN fall.

| run | delay r | delay h | delay t | skew r | skew h | skew t |
|---|---|---|---|---|---|---|
| tt | 1.26 | 1.47 | 1.28 | 0.38, 0.18 | 0.06, 0.93 | 0.42, 0.25 |
| ss_cold | 1.46 | 1.67 | 1.47 | 0.29, 0.06 | -0.03, 0.85 | 0.34, 0.04 |
| ss_hot | 2.04 | 2.34 | 2.03 | 0.59, 0.31 | 0.12, 1.36 | 0.65, 0.23 |
| ff_cold | 0.79 | 0.92 | 0.83 | 0.23, 0.08 | 0.01, 0.61 | 0.26, 0.21 |
| ff_hot | 1.19 | 1.40 | 1.24 | 0.45, 0.26 | 0.11, 0.99 | 0.48, 0.41 |
| x_ss_cold_hv | 1.41 | 1.55 | 1.40 | 0.19, -0.03 | -0.10, 0.64 | 0.23, 0.07 |
| x_ff_hot_lv | 1.43 | 1.68 | 1.45 | 0.62, 0.39 | 0.22, 1.26 | 0.65, 0.43 |
| x_ss_cold_bcs | 1.45 | 1.67 | 1.47 | 0.31, 0.09 | -0.01, 0.88 | 0.37, 0.15 |
| x_ss_hot_bcs | 2.02 | 2.34 | 2.03 | 0.63, 0.34 | 0.14, 1.40 | 0.68, 0.36 |
| x_ff_cold_wcs | 0.80 | 0.92 | 0.82 | 0.21, 0.07 | -0.00, 0.58 | 0.24, 0.15 |
| x_ff_hot_wcs | 1.20 | 1.40 | 1.24 | 0.43, 0.24 | 0.11, 0.96 | 0.46, 0.33 |
| x_sf_cold | 1.18 | 1.32 | 1.19 | 0.24, 0.06 | 0.00, 0.59 | 0.26, 0.15 |
| x_sf_hot | 1.61 | 1.84 | 1.64 | 0.45, 0.23 | 0.11, 0.97 | 0.49, 0.32 |
| x_fs_cold | 1.07 | 1.22 | 1.10 | 0.18, -0.01 | -0.09, 0.62 | 0.22, 0.14 |
| x_fs_hot | 1.52 | 1.76 | 1.57 | 0.40, 0.16 | 0.00, 1.01 | 0.44, 0.32 |
| x_sf_cold_lv | 1.24 | 1.42 | 1.25 | 0.32, 0.13 | 0.05, 0.77 | 0.36, 0.13 |
| x_sf_hot_lv | 1.77 | 2.04 | 1.77 | 0.61, 0.37 | 0.20, 1.25 | 0.65, 0.32 |
| x_fs_cold_lv | 1.19 | 1.38 | 1.21 | 0.27, 0.06 | -0.03, 0.81 | 0.32, 0.12 |
| x_fs_hot_lv | 1.74 | 2.03 | 1.76 | 0.56, 0.30 | 0.11, 1.30 | 0.61, 0.33 |

The longest delay is 2.34 ns, on the h line at ss_hot and x_ss_hot_bcs. The skew is
0.93 ns at tt at most, on the h line at IN fall, where MH's gate loads OUT and OUTB has
only its route. Over all runs it reaches 1.40 ns (h line, x_ss_hot_bcs), which stays below
the 4 ns that the stages' switch order allows (architecture, section Budgets). At some
cold runs the falling output now leads by up to 0.10 ns (h line, IN rise, x_ss_cold_hv),
and on the r line by up to 0.03 ns at IN fall (x_ss_cold_hv). The order cell's least lead
(row order_lead, at least 0.3 ns) moved from 0.689 ns to 0.623 ns at ff_cold with these
sizes (CI runs on clean clones of commits a144307 and 9b08bfe).

Settled levels and idle currents from ls_tb. The rail column is the largest of the twelve
printed distances, and each current column the largest of the three shifters, with its
sign.

| run | farthest from rail (mV) | IDD, IN high (nA) | IDD, IN low (nA) | IDDL, IN high (nA) | IDDL, IN low (nA) |
|---|---|---|---|---|---|
| tt | 0.001 | 0.045 | -0.29 | 0.045 | 0.027 |
| ss_cold | 0.001 | 0.11 | -0.23 | 2.4e-05 | 0.0023 |
| ss_hot | 0.001 | 0.18 | -0.18 | 0.056 | 0.015 |
| ff_cold | 4.6e-05 | -0.065 | -0.32 | 0.021 | 0.049 |
| ff_hot | 0.001 | 0.14 | -0.2 | 4.3 | 0.96 |
| x_ss_cold_hv | 0.001 | 0.029 | -0.41 | 2.4e-05 | 0.0023 |
| x_ff_hot_lv | 0.00011 | 0.16 | 0.1 | 4.3 | 0.96 |
| x_ss_cold_bcs | 2.8e-05 | 0.046 | -0.16 | 2.4e-05 | 0.0023 |
| x_ss_hot_bcs | 7.7e-05 | 0.098 | -0.14 | 0.056 | 0.015 |
| x_ff_cold_wcs | 0.001 | -0.0043 | -0.48 | 0.021 | 0.049 |
| x_ff_hot_wcs | 0.001 | 0.17 | -0.33 | 4.3 | 0.96 |
| x_sf_cold | 0.001 | -0.032 | -0.36 | 0.0038 | 0.013 |
| x_sf_hot | 0.001 | 0.024 | -0.33 | 1.4 | 0.067 |
| x_fs_cold | 0.001 | -0.013 | -0.41 | 0.00014 | 0.005 |
| x_fs_hot | 0.001 | 0.077 | -0.35 | 0.17 | 0.33 |
| x_sf_cold_lv | 3.8e-05 | 0.058 | -0.2 | 0.0038 | 0.013 |
| x_sf_hot_lv | 0.0001 | 0.13 | -0.15 | 1.4 | 0.067 |
| x_fs_cold_lv | 0.001 | 0.076 | -0.24 | 0.00014 | 0.005 |
| x_fs_hot_lv | 0.001 | 0.18 | -0.18 | 0.17 | 0.33 |

The largest idle current is at ff_hot, 4.3 nA from VDDL with IN high. It is leakage of MLP,
the only device on VDDL, which is off then. The twenty cells together draw about 86 nA from
VDDL there. From VDD each shifter draws at most 0.18 nA. The VDD current of the t shifter
takes either sign, down to -0.48 nA at x_ff_cold_wcs, and it decays through each window:
it is charge still moving through the tap gates while the attenuator settles, not leakage
(an earlier copy of the deck that wrote i(vddt) showed it falling from -0.50 nA at 320 ns
to -0.09 nA at 395 ns at tt), and it stays far inside the 10 nA target.

Pull-down against the opposing PMOS from ls_fight. The two sides are drawn alike, so they
print the same currents. MN5 and MN6 do not enter: the deck holds both latch nodes.

| run | MN1 (uA) | MP1 (uA) | ratio, IN high | MN2 (uA) | MP2 (uA) | ratio, IN low |
|---|---|---|---|---|---|---|
| tt | 219.0 | 30.1 | 7.28 | 219.0 | 30.1 | 7.28 |
| ss_cold | 115.4 | 27.4 | 4.22 | 115.4 | 27.4 | 4.22 |
| ss_hot | 93.1 | 18.3 | 5.10 | 93.1 | 18.3 | 5.10 |
| ff_cold | 455.1 | 50.7 | 8.98 | 455.1 | 50.7 | 8.98 |
| ff_hot | 330.6 | 33.0 | 10.01 | 330.6 | 33.0 | 10.01 |
| x_ss_cold_hv | 119.5 | 39.3 | 3.04 | 119.5 | 39.3 | 3.04 |
| x_ff_hot_lv | 323.7 | 22.8 | 14.22 | 323.7 | 22.8 | 14.22 |
| x_ss_cold_bcs | 115.4 | 27.4 | 4.22 | 115.4 | 27.4 | 4.22 |
| x_ss_hot_bcs | 93.1 | 18.3 | 5.10 | 93.1 | 18.3 | 5.10 |
| x_ff_cold_wcs | 455.1 | 50.7 | 8.98 | 455.1 | 50.7 | 8.98 |
| x_ff_hot_wcs | 330.6 | 33.0 | 10.01 | 330.6 | 33.0 | 10.01 |
| x_sf_cold | 144.5 | 48.0 | 3.01 | 144.5 | 48.0 | 3.01 |
| x_sf_hot | 113.1 | 31.5 | 3.59 | 113.1 | 31.5 | 3.59 |
| x_fs_cold | 203.8 | 42.4 | 4.81 | 203.8 | 42.4 | 4.81 |
| x_fs_hot | 152.9 | 28.2 | 5.42 | 152.9 | 28.2 | 5.42 |
| x_sf_cold_lv | 140.0 | 33.1 | 4.23 | 140.0 | 33.1 | 4.23 |
| x_sf_hot_lv | 109.8 | 21.6 | 5.07 | 109.8 | 21.6 | 5.07 |
| x_fs_cold_lv | 198.2 | 29.3 | 6.76 | 198.2 | 29.3 | 6.76 |
| x_fs_hot_lv | 148.8 | 19.4 | 7.67 | 148.8 | 19.4 | 7.67 |

The least ratio is 3.01 at x_sf_cold and 3.04 at x_ss_cold_hv, and on the real loads the
cell's longest delay is 1.32 ns at x_sf_cold and 1.55 ns at x_ss_cold_hv. fs is easier than sf because its NMOS is
the fast one. At 3.0 V the PMOS fights with less current, so every _lv run has a higher
ratio than its 3.6 V twin.

## Without VDDL

While VDDL is down, IN and INB are both at VSS and neither pull-down conducts. MN5 and MN6
then set the state, and the latch comes up with LATCH at VSS and LATCHB at VDD, so OUT
rests at VSS and OUTB at VDD on every line, and the cell draws only leakage.

`benches/blocks/ls_novddl.sp` is a transient of one shifter with VDDL held at 0 and VDD
ramped from 0 to its level in 5 us. IN comes from a kit sg13g2_buf_1 on the same dead
supply, as the decoder's buffers are in the chain, and each output carries 15 fF of
cparasitic for its route. The levels are read at 19 us, and the VDD current is averaged
from 15 to 19 us. Every figure is a distance from the rail that the node should rest at.

| run | OUT above VSS (mV) | OUTB below VDD (mV) | LATCH above VSS (mV) | LATCHB below VDD (mV) | IDD (nA) |
|---|---|---|---|---|---|
| tt | 1.3e-07 | 0 | 2.5e-06 | 0 | 0.0029 |
| ss_cold | 1.7e-09 | 0 | -2.9e-07 | 0 | 0.0037 |
| ss_hot | 1e-06 | 0 | 5e-06 | 0 | 0.0082 |
| ff_cold | 6.2e-07 | 0 | 1.5e-06 | 0 | 0.0049 |
| ff_hot | 1.4e-05 | 0 | 2.2e-05 | 0.003 | 0.13 |
| x_ss_cold_hv | 2e-09 | 0 | -2.6e-07 | 0 | 0.0039 |
| x_ff_hot_lv | 1.1e-05 | 0 | 1.5e-05 | 0.003 | 0.1 |
| x_ss_cold_bcs | 1.7e-09 | 0 | -2.9e-07 | 0 | 0.0037 |
| x_ss_hot_bcs | 1e-06 | 0 | 5e-06 | 0 | 0.0082 |
| x_ff_cold_wcs | 6.2e-07 | 0 | 1.5e-06 | 0 | 0.0049 |
| x_ff_hot_wcs | 1.4e-05 | 0 | 2.2e-05 | 0.003 | 0.13 |
| x_sf_cold | 1.4e-07 | 0 | -1.2e-06 | 0 | 0.004 |
| x_sf_hot | 7.7e-06 | 0 | 1.2e-05 | 0 | 0.023 |
| x_fs_cold | 3.4e-09 | 0 | -1.6e-08 | 0 | 0.0079 |
| x_fs_hot | 1.7e-06 | 0 | 2.8e-06 | 0.002 | 0.053 |
| x_sf_cold_lv | 3e-08 | 0 | -1.6e-06 | 0 | 0.0038 |
| x_sf_hot_lv | 6.2e-06 | 0 | 8.6e-06 | 0 | 0.017 |
| x_fs_cold_lv | 1.7e-09 | 0 | -2.3e-08 | 0 | 0.0064 |
| x_fs_hot_lv | 1.6e-06 | 0 | 2.5e-06 | 0.001 | 0.04 |

Every node rests within 0.003 mV of its rail, and the cell draws at most 0.13 nA from VDD
(ff_hot and x_ff_hot_wcs). The chain's power-up bench reads the whole chain's VDD current
in this state (idd_vddl_low_ma): 0.70 mA at tt and 0.66 to 0.78 mA over the corners,
with every shifter at leakage, against 3.1 mA at tt with the first cut (CI run on a
clean clone of commit 0294654, extracted stage).

Mismatch has not been simulated in this deck. MN6's W/L is 2.8 times MN5's, and we expect that no threshold mismatch of the size that such small
devices have reverses that, but no run shows it.

## Layout

![nakiva_ls layout](nakiva_ls_layout.png)

The cell is 17.9 um wide and 12.97 um tall in its LEF abstract, and `signoff run
signoff/nakiva_ls.toml` gives nakiva_ls.area_um2 = 230.37 and nakiva_ls.wiring_fF = 20.6.
`layout/nakiva_ls.tcl` places every device with the kit's generators and draws every wire,
and `make build/layout/nakiva_ls.gds build/layout/nakiva_ls.lef` builds it (the cell has no
poly resistor, so `layout/extblock.py` passes it through). Every device is drawn as the
schematic has it, one finger each.

The cell is meant to stand in a row of twenty. Three Metal1 rails run the whole width, so
that neighbours share them: VSS at the bottom over the substrate tap, VDD over the HV n-well's
tap, and VDDL at the top. The substrate tap stops 0.2 um short of each edge, so that its
implant stays inside the cell and neighbours meet on the metal alone. IN is a Metal3 pin at
the left end of its track, and OUT and OUTB are Metal2 pins on the output columns' drain
lines. A row of three cells with the third mirrored passes the kit's KLayout deck (a check
run outside the sign-off, from a GDS that places the built cell three times at its 17.9 um
pitch).

From left to right:

- the LV inverter MLN and MLP in a column, MLP in an n-well of its own at VDDL, tapped under
  the VDDL rail; MLP's source crosses the VDD rail on Metal2;
- the keepers MN5 and MN6, NMOS only, in the 1.8 um (NW.b1) between the LV and the HV n-well;
- four columns in the HV n-well: MN1 under MP1 (LATCHB), MN2 under MP2 (LATCH), MN3 under MP3
  (OUT) and MN4 under MP4 (OUTB). Each column's drains are joined by one Metal2 line.

The HV n-well stops 0.97 um short of the right edge and the LV n-well starts 0.9 um from the
left edge, so that a neighbour's LV well keeps the 1.8 um from this cell's HV well. The LV
devices keep 1.96 um of Activ from the thick-oxide marker that the generators put
around the HV devices, so the marker never reaches them (TGO.b asks 0.27 um).

Every drain leaves on Metal2 and every gate on Metal1, into a channel between the NMOS and
the PMOS row, where IN, INB, LATCH and LATCHB run on Metal3 at 1.2 um pitch. The latch nodes'
lines are kept short: the keepers and MN3 stand as high as their gate's track, and the
pull-downs take their drain cut at the top of the strip (Design failures).

Wiring capacitance of each net from the sign-off's extraction
(`build/signoff/nakiva_ls/netlists/nakiva_ls.spice`, final layout):

| net | total (fF) | to VSS (fF) | largest coupling (fF) |
|---|---|---|---|
| IN | 3.01 | 1.48 | 0.52 to INB |
| INB | 3.67 | 1.77 | 0.77 to LATCHB |
| LATCH | 5.67 | 2.95 | 0.95 to LATCHB |
| LATCHB | 5.67 | 2.41 | 0.95 to LATCH |
| OUT | 1.39 | 0.58 | 0.29 to LATCHB |
| OUTB | 1.54 | 0.85 | 0.27 to LATCH |

### Sign-off

`signoff run signoff/nakiva_ls.toml -j 2` ended SIGNOFF PASS in 2 min 29 s of wall time:
DRC clean in the kit's KLayout deck, LVS matched, the extraction, the LEF check and the row.
The row ls_delay asks for a delay of at most 10 ns, the cell's own target. Each of tt,
ss_cold and ff_hot runs at VDD of 3.0, 3.3 and 3.6 V with the corner's own VDDL, so the
hardest flip (ss, -40 C, VDD 3.6 V, VDDL 1.08 V) and the slowest supply (ff_hot at 3.0 V with
VDDL 1.32 V) are both run. delay_max_ns on the extraction:

| corner | VDD 3.0 V | VDD 3.3 V | VDD 3.6 V |
|---|---|---|---|
| tt (VDDL 1.2 V) | 1.729 | 1.584 | 1.480 |
| ss_cold (VDDL 1.08 V) | 1.840 | 1.756 | 1.713 |
| ff_hot (VDDL 1.32 V) | 1.782 | 1.614 | 1.487 |

The longest delay is 1.840 ns at ss_cold and 3.0 V, 5.4 times inside the target, on the r
line's falling OUT. The deck's transient runs with a 50 ps step, so ngspice takes at most
50 ps between points and the runs cost about 25 s each. With a 10 ps step, as the other
tables of this section were run, each run took about 110 s and the figures moved by 3 ps
at most (1.839 ns at ss_cold and 3.0 V, 9 min 20 s for the sign-off run on two cores). The skew at tt and 3.3 V is 0.990 ns at most (r line, IN fall), inside
the 1 ns target. Over the other runs it reaches 1.321 ns (r line, IN fall, ff_hot at 3.0 V),
which stays inside the 4 ns that the stages' switch order allows.

### Schematic against extraction

From `signoff sim signoff/nakiva_ls.toml ls --corner tt --at vdd=3.3 --schematic -j 1 --out
build/work/nakiva_ls/schematic_tt` against the same without `--schematic` (`--out
build/work/nakiva_ls/extracted`), and the same pair at ss_cold with `--at vdd=3.0`, the worst
case of the row (folders `schematic_ss_cold` and `extracted_ss_cold`). The extracted runs
give the sign-off run's figures. The loads are the same in both: the drawn stage's
extraction and the order cell and attenuator schematics. Delays and skews in ns.

| figure | tt schematic | tt extracted | ss_cold 3.0 V schematic | ss_cold 3.0 V extracted |
|---|---|---|---|---|
| delay_max_ns (the row) | 1.354 | 1.584 | 1.556 | 1.839 |
| r_delay_out_fall_ns | 1.354 | 1.584 | 1.556 | 1.839 |
| h_delay_out_fall_ns | 1.210 | 1.426 | 1.433 | 1.703 |
| t_delay_outb_fall_ns | 1.229 | 1.436 | 1.441 | 1.695 |
| r_skew_in_rise_ns | -0.004 | 0.146 | -0.093 | 0.064 |
| r_skew_in_fall_ns | 0.816 | 0.990 | 0.734 | 0.917 |
| h_skew_in_fall_ns | 0.673 | 0.832 | 0.611 | 0.782 |
| t_skew_in_rise_ns | 0.422 | 0.587 | 0.344 | 0.516 |

The wiring lengthens the slow edges by 0.2 to 0.3 ns. Each slow edge waits for a latch node
that a 0.3/1 um PMOS pulls up, and each latch node carries 5.67 fF of wiring. The row keeps
a margin of 5.4 and the skew at tt stays inside its target, 0.010 ns short of it. The
settled levels and the idle currents are the same in both runs within 0.03 nA.

At tt the h shifter draws 839 nA from VDD in the window with IN high, and its OUT sits
4.3 mV below VDD, in both runs. That is MH's gate still charging through the stage's RH
(three rhigh bars) at 120 to 215 ns, not a leak: an operating point of the extracted stage
alone with H held at 3.3 V draws 36 pA from H (a small deck run through
`benches/run_deck.py`, not kept among the benches). The r and t shifters draw 0.10 and
1.4 nA there. As the deck measures it, the idle-current target of 10 nA is therefore missed
on the h line since the stage gained RH.

## Design failures

**Skew on the real loads.** The output inverters were first sized with 0.5 pF on each
output, where their own delay hid the extra latch transition and the skew was 0.08 ns at
tt. On the gates that the lines drive, which are far lighter, the rising output led by
0.71 to 1.27 ns at tt, and the h line missed the 1 ns target on IN fall (1.27 ns). Cause:
the output PMOS (2.2 um) was sized for a heavy load, where it set the edge; on a light
load the latch transition sets it again. Fix: a narrower output PMOS to delay the rising
output and a wider output NMOS to speed the falling one. Three sizings were run with ls_tb
at tt, each as (skew at IN rise, at IN fall) on the r, h and t lines in ns:

| attempt | MP3, MP4 | MN3, MN4 | r | h | t |
|---|---|---|---|---|---|
| first cut | 2.2 / 0.5 | 2 / 0.6 | 0.93, 0.84 | 0.71, 1.27 | 0.95, 0.86 |
| A | 1.0 / 0.5 | 2 / 0.6 | 0.49, 0.30 | 0.19, 0.96 | 0.52, 0.36 |
| B | 0.8 / 0.5 | 3 / 0.6 | 0.36, 0.14 | 0.06, 0.88 | 0.41, 0.21 |
| C | 0.6 / 0.5 | 3 / 0.6 | 0.15, -0.13 | -0.20, 0.78 | 0.21, -0.04 |

C lets the falling output lead on three edges, which the order cell's lead would have to
absorb, so B was kept. Adding MN5 and MN6 (next failure) then raised the h line's skew at
IN fall, which their sizes had to bring back (0.93 ns with the final pair).

**No state without VDDL.** With only the PMOS pair, both latch nodes rose with VDD while
VDDL was down and nothing pulled either of them low. In the deck above at tt the first cut
rested with OUT at 0.31 V and LATCHB at 1.48 V, so both output inverters conducted and the
cell drew 104.5 uA from VDD (3.1 mA for the chain, the power-up bench's idd_vddl_low_ma in
the CI run of commit a144307). Cause: a latch of two PMOS has no pull-down of its own.
Fix: the NMOS pair MN5 and MN6, made unequal so that the state it comes up in is known.
The attempts, each with the output inverters of B, at tt unless the row says otherwise:

| attempt | MN5 | MN6 | without VDDL | skew h at IN fall (ns) |
|---|---|---|---|---|
| weak pair | 0.3 / 10 | 0.6 / 10 | rails, but LATCH high (OUT high against IN low) | not run |
| equal pair | 0.3 / 5 | 0.3 / 5 | rails, but LATCH high | not run |
| MN6 only | none | 0.3 / 1 | LATCH high, LATCHB at 1.05 V, 67.6 uA | not run |
| MN6 only | none | 0.3 / 2 | LATCH high, LATCHB at 1.03 V, 59.3 uA | not run |
| long pair | 0.3 / 10 | 0.5 / 2 | rails, LATCH low, 0.003 nA | 1.35 |
| short pair | 0.3 / 3 | 0.5 / 1 | rails, LATCH low | 1.09 |
| | 0.3 / 5 | 0.3 / 1 | rails, LATCH low | 1.12 |
| | 0.3 / 2 | 0.5 / 0.6 | rails, LATCH low | 1.00 |
| | 0.3 / 2 | 0.3 / 0.6 | rails, LATCH low | 0.97 |
| final | 0.3 / 1 | 0.5 / 0.6 | rails, LATCH low, at every run above | 0.93 |

With MN6 alone, LATCH won but LATCHB had nothing to hold it down and floated. The long pair
worked, but its gates (3 um2 of MN5 on LATCH) slowed the latch. Of the pairs run, the final
one has the least skew; it keeps MN6 at the gate-rating minimum L of 0.6 um and MN5 at
2.8 times less W/L.

**Latch wiring in the first drawn cell.** The first layout had the keepers MN5 and MN6
and every NMOS at the foot of the row, and the pull-downs' drain cuts under their strips.
In ls_tb at tt and 3.3 V on its extraction the r line's skew at IN fall was 1.070 ns against
0.816 ns on the schematic, over the 1 ns target, and delay_max_ns 1.678 ns (`signoff sim
signoff/nakiva_ls.toml ls --corner tt --at vdd=3.3`). Cause: 6.7 fF of wiring on each latch
node, 1.38 fF of it between LATCH and LATCHB, which a flip sees twice. The same deck through
`benches/run_deck.py` on that extraction with the latch nodes' wiring capacitors deleted gave
0.642 ns, and with those of IN and INB deleted instead 1.011 ns, so the latch nodes were the
ones to shorten. Fix: the keepers and MN3 stand as high as their gate's track, and the
pull-downs take their drain cut at the top of the strip, which brought each latch node to
5.67 fF (0.95 fF between them), the skew to 0.990 ns and delay_max_ns to 1.584 ns in the same
run on the new extraction.

**Rails that did not abut.** In the first drawn cell the substrate tap ran to both edges, and
its implant, which the GDS grows 0.03 um past the Activ, made the cell 17.96 um wide. Three
cells placed at that width failed M1.b, Act.b and pSD.b at the joints. Fix: the tap stops
0.2 um short of each edge and the Metal1 rail alone reaches it, so the cell is 17.9 um wide
and the row passes.

**No operating point on the extracted stage.** With the stage's extraction as the h line's
load, ls_tb stopped at tt with 3.3 and 3.6 V ('Transient op failed, timestep too small')
and ran only at 3.0 V. Fix: the deck includes `benches/solver.inc`, the KLU solver with a
1 TOhm shunt on every node that the chain benches use.

## Not yet covered

The idle-current window of ls_tb (120 to 215 ns) ends before the h line's load has settled
behind the stage's RH, so the h shifter's idle current reads 839 nA at tt; the window has
not been moved. Mismatch has not been simulated for this cell. ls_fight probes the latch devices by name,
which the extraction renumbers, so it runs on the schematic only, and ls_novddl has not been
run on the extraction. The order cell and the attenuator in ls_tb are schematics, so only the
stage's wires of the three loads are in the figures.
