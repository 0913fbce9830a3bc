# nakiva_order switch order cell

Each stage has its own nakiva_order beside it. The cell takes the three r lines of the
stage from their shifters and makes the gate drive of the stage's load switches, so that
the load drop falls first whenever r changes (design review of the plan, DR6). On the way
up the current group is steered into the output before its segment opens, and on the way
down the segment is shorted before the group is steered away.

## Circuit

The three lines are drawn alike. For line k, a starved inverter (MDNk, MDPk, 0.5/2 um)
and a restoring inverter (MINk, MIPk) make RD, a copy of R that lags it by about 1 ns,
and a third inverter (MJNk, MJPk) makes RDB. Three gates then drive the stage:

- GS = R nor RD drives MW, the PMOS that steers group k into the output (active low). It
  falls as soon as R rises and rises only after RD has fallen.
- GB is GS inverted and drives MX, the dump switch of the same group.
- SG = R and RD, made as RB nor RDB, drives MS, the PMOS that shorts segment k (high
  opens the segment). It rises only after RD has risen and falls as soon as RB rises.

Every gate swings the full supply, so NMOS devices have L of at least 0.6 um and PMOS
devices 0.5 um. The SG gate (4/0.6 NMOS, 16/0.5 PMOS in series) is the widest, because it
drives the segment switches. The schematic carries 10 fF of cparasitic on each output
for the route to the stage.

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 3.3 V (3.0 to 3.6 V), ground |
| R1, R2, R3 | input | thermometer code of r from the shifters' OUT, VSS to VDD |
| R1B, R2B, R3B | input | complements from the shifters' OUTB |
| GS1, GS2, GS3 | output | steering gates MW1 to MW3, low steers the group to the output |
| GB1, GB2, GB3 | output | dump gates MX1 to MX3, the complement of GS |
| SG1, SG2, SG3 | output | segment gates MS1 to MS3, high opens the segment |

## Testbench

`benches/blocks/order_tb.sp` drives the cell as the chain does. A pulse with 0.2 ns edges
at VDDL feeds a kit sg13g2_buf_1 at VDDL for each line, and a nakiva_ls lifts it to VDD.
Each shifter output carries 15 fF of cparasitic for its route, as the chain estimates it.
R1, R2 and R3 rise at 30, 90 and 150 ns and fall at 210 (R3), 270 (R2) and 330 ns (R1),
so r steps 0, 1, 2, 3 and back down, one line every 60 ns, and the record ends at 390 ns.

The outputs drive the drawn stage's gates. The stage is the extraction of its layout
(capacitance only), which the runner takes in place of the schematic with
`--netlist nakiva_stage=build/extracted/nakiva_stage.spice`. The stage is biased and fed
as in the stage bench: IB is 10 uA with 10 MOhm beside it, the inputs sit at 1.65 V
through 500 Ohm a side, H is high, and the outputs drive an attenuator at tap 0 whose
outputs carry 1 pF of cparasitic for the next stage's gates. The deck writes the
record with `wrdata`, and `benches/blocks/order_post.py` reads it and prints the figures.
Without `--netlist` the deck runs on the schematic stage, whose gate lines have no wire
capacitance, so that run does not count.

The script finds the two edges of each R line at VDD/2 and reads everything else relative
to them. The levels are read from 15 to 10 ns before each edge of R, before the shifter's
complement moves, and over the last 5 ns of the record. Every output of the moving line
must cross VDD/2 exactly once between 10 ns before its R edge and the next level window,
and in the right direction, or the script fails. It also fails on a missing or garbled
record and on an R line that does not rise once and then fall once. `tests/test_order.py`
holds it to made-up records with known answers. On a copy of the cell with the GS3 and GB3
pins swapped (the patch of the order_line3_swapped fault, netlisted outside the
repository and passed with `--netlist nakiva_order=...`) the script stopped at tt with
"GS3 rises at 151.48 ns, where it should fall" (`/tmp/nakiva-order/fault/tt`).

| figure | meaning |
|---|---|
| lead_K_up_ns | SG crossing minus GS crossing at VDD/2 when RK rises |
| lead_K_down_ns | GS crossing minus SG crossing at VDD/2 when RK falls |
| edge_NAMEK_up_ns, edge_NAMEK_down_ns | 10 to 90 % time of GSK, GBK or SGK on that edge |
| level_NAMEK_low_mv, level_NAMEK_high_mv | largest distance from VSS or VDD while the output should sit there |
| kick_NAMEK_mv | largest move of a quiet output toward its other rail while another line switches |
| cm_K_up_mv, cm_K_down_mv | largest excursion of the stage's output common mode after the edge, with its sign (positive toward VDD), from its level before the edge |
| lead_min_ns, edge_max_ns, level_max_mv, kick_max_mv | the least lead and the largest of the others |

A positive lead is the right order in both directions. We ask for a lead of at least
0.3 ns at every run.

## Results

The runs below were made with the level shifter's first sizes. The shifter has since had
its output inverters resized and a weak NMOS pair added (level shifter's note, Design
failures), which moves its skew and so the leads; the block runs below have not been
repeated. The sign-off's order bench, on the present shifter, reads a least lead of
0.623 ns at ff_cold (0.689 ns before), in the CI run on a clean clone of commit 9b08bfe.

Every figure here comes from the schematic of the order cell, the shifters and the
attenuator, with the extracted stage as the load. The runs were made from the top of the
repository after `make build` and `signoff extract signoff/nakiva_stage.toml`, with

```
python3 benches/run_deck.py benches/blocks/order_tb.sp --netlist nakiva_stage=build/extracted/nakiva_stage.spice --folder /tmp/nakiva-order/order_tb/RUN OPTIONS
python3 benches/blocks/order_post.py /tmp/nakiva-order/order_tb/RUN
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

Lead of the group over the segment (ns):

| run | R1 up | R2 up | R3 up | R1 down | R2 down | R3 down |
|---|---|---|---|---|---|---|
| tt | 1.22 | 1.11 | 1.00 | 1.84 | 1.94 | 2.01 |
| ss_cold | 1.23 | 1.10 | 0.98 | 1.72 | 1.83 | 1.90 |
| ss_hot | 1.74 | 1.58 | 1.43 | 2.69 | 2.83 | 2.92 |
| ff_cold | 0.81 | 0.73 | 0.65 | 1.22 | 1.29 | 1.34 |
| ff_hot | 1.20 | 1.09 | 0.99 | 1.92 | 2.02 | 2.09 |
| x_ss_cold_hv | 0.99 | 0.89 | 0.78 | 1.36 | 1.46 | 1.52 |
| x_ff_hot_lv | 1.49 | 1.36 | 1.25 | 2.38 | 2.49 | 2.58 |
| x_ss_cold_bcs | 1.24 | 1.11 | 0.99 | 1.73 | 1.83 | 1.90 |
| x_ss_hot_bcs | 1.75 | 1.59 | 1.44 | 2.70 | 2.83 | 2.93 |
| x_ff_cold_wcs | 0.81 | 0.73 | 0.65 | 1.22 | 1.28 | 1.34 |
| x_ff_hot_wcs | 1.19 | 1.08 | 0.99 | 1.92 | 2.01 | 2.09 |
| x_sf_cold | 0.85 | 0.76 | 0.68 | 1.24 | 1.32 | 1.38 |
| x_sf_hot | 1.24 | 1.12 | 1.02 | 1.96 | 2.06 | 2.15 |
| x_fs_cold | 0.92 | 0.83 | 0.73 | 1.31 | 1.39 | 1.45 |
| x_fs_hot | 1.32 | 1.20 | 1.08 | 2.06 | 2.16 | 2.24 |

The order is right on every line, in both directions, at every run. The least lead is
0.65 ns, on R3 going up at ff_cold and at x_ff_cold_wcs, where the starved inverter is
fastest. The lead going down is longer than going up, because on a falling R the
shifter's OUTB rises about 0.8 ns before its OUT falls, and SG follows RB while GS waits
for RD. At tt, for example, SG1 falls 0.35 ns before R1 and GS1 rises 1.49 ns after it.
Going up, SG waits for RDB, which falls after RB, so the shifter's skew does not enter.

Edges, levels, kicks and the common-mode excursion. The edge columns are the slowest
10 to 90 % time of each kind of output over the three lines and both directions, and the
kick columns the largest kick of each kind.

| run | GS edge (ns) | GB edge (ns) | SG edge (ns) | level (mV) | GS kick (mV) | GB kick (mV) | SG kick (mV) | CM, R1 up/down (mV) | CM, R2 up/down (mV) | CM, R3 up/down (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.59 | 0.97 | 0.85 | 0.0014 | 322 | 477 | 114 | +92 / +93 | +61 / +55 | +50 / +30 |
| ss_cold | 0.66 | 1.11 | 0.90 | 0.0029 | 344 | 480 | 124 | +152 / +82 | +98 / +44 | +68 / +19 |
| ss_hot | 0.85 | 1.44 | 1.19 | 0.0056 | 306 | 442 | 110 | +206 / +119 | +134 / +69 | +87 / +33 |
| ff_cold | 0.41 | 0.65 | 0.61 | 0.0022 | 344 | 515 | 119 | -104 / +74 | -75 / +45 | -51 / +30 |
| ff_hot | 0.55 | 0.86 | 0.83 | 0.0022 | 311 | 485 | 109 | -62 / +103 | -48 / +65 | -35 / +41 |
| x_ss_cold_hv | 0.59 | 0.98 | 0.82 | 0.0010 | 403 | 577 | 150 | +49 / +74 | +37 / +41 | +39 / +23 |
| x_ff_hot_lv | 0.64 | 1.03 | 0.95 | 0.0017 | 270 | 411 | 93 | +129 / +110 | +84 / +68 | +60 / +39 |
| x_ss_cold_bcs | 0.65 | 1.09 | 0.90 | 0.0013 | 353 | 492 | 126 | +109 / +83 | +70 / +48 | +52 / +26 |
| x_ss_hot_bcs | 0.84 | 1.41 | 1.18 | 0.0031 | 313 | 453 | 112 | +162 / +116 | +105 / +72 | +72 / +40 |
| x_ff_cold_wcs | 0.41 | 0.66 | 0.62 | 0.0014 | 336 | 502 | 118 | -61 / +71 | -48 / +40 | -35 / +25 |
| x_ff_hot_wcs | 0.55 | 0.88 | 0.83 | 0.0015 | 304 | 472 | 107 | +72 / +102 | +50 / +61 | +46 / +34 |
| x_sf_cold | 0.44 | 0.71 | 0.65 | 0.0019 | 325 | 489 | 114 | -74 / +73 | -56 / +43 | -40 / +28 |
| x_sf_hot | 0.59 | 0.97 | 0.93 | 0.0017 | 294 | 460 | 104 | +60 / +104 | +42 / +64 | +41 / +38 |
| x_fs_cold | 0.52 | 0.86 | 0.74 | 0.0014 | 405 | 582 | 147 | -58 / +73 | -46 / +42 | -35 / +26 |
| x_fs_hot | 0.67 | 1.11 | 0.98 | 0.0016 | 365 | 543 | 132 | +79 / +105 | +53 / +63 | +46 / +36 |

Every output settles within 0.01 mV of its rail. GB is the slowest edge (1.44 ns at
ss_hot), because its inverter is the smallest gate and drives 74 fF of wire on GB1 and
GB2.

The kicks come from the drawn stage. Its gate lines run side by side, and each line has
31 to 34 fF to each neighbour, which is most of its wire capacitance of 45 to 78 fF. The
neighbours are GS1, GS2, GS3, GB1, GB2 and GB3 in that order, and SG1, SG2 and SG3. The
largest kick is 582 mV on GB2 at x_fs_cold, when GB3 falls. In the x_fs_cold record no
kick stays more than 100 mV off its rail for longer than 1.04 ns, and none comes near
VDD/2.

The common-mode column is the largest excursion of the stage's output common mode after
each edge, with its sign. Going down it is positive at every run, as the order intends.
Going up it is positive at the slow and typical runs, but at ff_cold, ff_hot, x_ff_cold_wcs,
x_sf_cold and x_fs_cold the largest excursion is a dip, down to -104 mV at ff_cold on R1.
In the ff_cold record the dip begins as GS1 falls, 0.6 ns before SG1 starts to move, and
reaches its depth before the segment has opened. It therefore comes from steering the
group, not from the order. While group 1 is dumped its drain sits 0.41 V below the
outputs at ff_cold (2.44 V against 2.86 V), so the outputs charge it when MW1 turns on.
This was read from a copy of the deck that also saves the drains (`xdut.d1p`,
`xdut.d1n`), run with the ff_cold options in `/tmp/nakiva-order/order_dnodes/ff_cold`.
The dump level is set by MX in the stage, so the cure belongs there.

With the schematic stage in place of the extraction (the same command without
`--netlist`, at tt, in `/tmp/nakiva-order/order_sch/tt`) the least lead is 1.14 ns
instead of 1.00 ns, the largest kick 4 mV instead of 477 mV, and the R1 excursions
+117 and +110 mV instead of +92 and +93 mV. The drawn wires thus shorten the lead going
up by about 0.14 ns, lengthen it going down by about 0.15 ns, and bring all of the kicks.
The deck as committed was run again at tt and ff_cold (`/tmp/nakiva-order/order_final`)
and printed the same figures as the table runs.

## Not yet covered

The cell is not drawn, so its own wires and the route to the stage are the 10 fF
estimates of the schematic. Mismatch and a change of several lines on one edge (code 5
to 6 moves lines of two stages) have not been run on this bench.
