# nakiva_order switch order cell

Each stage has its own nakiva_order beside it. The cell takes the three r lines of the
stage from their shifters and makes the gate drive of the stage's load switches, so that
the load drop falls first whenever r changes (design review of the plan, DR6). On the way
up the current group is steered into the output before its segment opens, and on the way
down the segment is shorted before the group is steered away.

## Circuit

The three lines are drawn alike. For line k, a starved inverter (MDNk, MDPk, 0.5/2 um)
and a restoring inverter (MINk, MIPk) make RD, a copy of R that lags it by about 1 ns.
Three gates then drive the stage:

- GS = R nor RD drives MW, the PMOS that steers group k into the output (active low). It
  falls as soon as R rises and rises only after RD has fallen. The NOR has 2/0.6 NMOS and
  8/0.5 PMOS in series.
- SGB = R nand RD (6/0.6 NMOS in series, 4/0.5 PMOS), and SG, its inverter (12/0.6 NMOS
  in two fingers of 6 um, 30/0.5 PMOS in four fingers of 7.5 um), drives MS, the PMOS that
  shorts segment k (high opens the segment). SG rises only after RD has risen, and falls
  as soon as R falls.
- GB is SGB through two inverters (1/0.6 and 2/0.5, then 2/0.6 and 4/0.5), so it is the
  complement of SG, a little later. It drives MN, the NMOS that opens group k's dump path
  (high dumps the group, stage's note).

So on the way up GS falls first and the group starts into the output beside its dump
path; about 1 ns later SG opens the segment and GB closes the dump path with it, so the
whole current moves onto the output as the drop through the segment appears. On the way
down SG shorts the segment and GB opens the dump path as soon as R falls, and GS lets go
of the group about 1 ns later.

The first cell made GB as GS inverted and SG as RB nor RDB from the shifter's complement.
Its GB then handed the current over at GS's edge, a nanosecond before the segment moved,
and the output carried the wrong drop for that time; and SG going down followed the
shifter's OUTB, which rises about 0.8 ns before OUT falls. Timing GB from SGB puts the
handover on the segment's edge, and taking both SG and GB from R and RD alone makes the
shifter's complement unused, so the cell has no RB inputs.

Every gate swings the full supply, so NMOS devices have L of at least 0.6 um and PMOS
devices 0.5 um. SG's inverter is the widest, because it drives the segment switches. The
schematic has no wire loads: the extraction gives the cell's own wiring, and the route from
each output to the stage's gates, estimated at 10 fF a line, belongs to the level above, so
the benches carry it (Testbench).

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 3.3 V (3.0 to 3.6 V), ground |
| R1, R2, R3 | input | thermometer code of r from the shifters' OUT, VSS to VDD |
| GS1, GS2, GS3 | output | steering gates MW1 to MW3, low steers the group to the output |
| GB1, GB2, GB3 | output | dump gates MN1 to MN3, high opens the group's dump path; the complement of SG |
| SG1, SG2, SG3 | output | segment gates MS1 to MS3, high opens the segment |

## Testbench

`benches/blocks/order_tb.sp` drives the cell as the chain does. A pulse with 0.2 ns edges
at VDDL feeds a kit sg13g2_buf_1 at VDDL for each line, and a nakiva_ls lifts it to VDD.
Each shifter output carries 15 fF of cparasitic for its route, and each of the cell's nine
outputs 10 fF for its route to the stage, as the chain estimates them.
R1, R2 and R3 rise at 30, 90 and 150 ns and fall at 210 (R3), 270 (R2) and 330 ns (R1),
so r steps 0, 1, 2, 3 and back down, one line every 60 ns, and the record ends at 390 ns.

The outputs drive the drawn stage's gates. The stage is the extraction of its layout
(capacitance only), which the chain's sign-off takes in place of the schematic
(`build/layout/nakiva_stage_pex.spice`). The stage is biased and fed
as in the stage bench: IB is 10 uA with 10 MOhm beside it, the inputs sit at 1.65 V
through 500 Ohm a side, H is high, and the outputs drive an attenuator at tap 0 whose
outputs carry 1 pF of cparasitic for the next stage's gates. The deck writes the
record with `wrdata`, and `benches/blocks/order_post.py` reads it and prints the figures.

`benches/blocks/order_cell_tb.sp` is the same deck for the cell's own sign-off
(`signoff/nakiva_order.toml`), where the stage, the shifters and the attenuator are not
cells. It includes the stage's extraction, `build/layout/nakiva_stage_pex.spice`, and the
shifter and attenuator schematics, then `benches/blocks/order_tb.sp` itself, and it uses
the same post script.

The script finds the two edges of each R line at VDD/2 and reads everything else relative
to them. The levels are read from 15 to 10 ns before each edge of R, before the shifter's
complement moves, and over the last 5 ns of the record. Every output of the moving line
must cross VDD/2 exactly once between 10 ns before its R edge and the next level window,
and in the right direction, or the script fails. It also fails on a missing or garbled
record and on an R line that does not rise once and then fall once. `tests/test_order.py`
holds it to made-up records with known answers. The sign-off's planted fault
order_line3_swapped swaps the GS3 and SG3 pins of the cell; the sign-off holds it to a
failure of the cm row: the stage's third segment and group then take the opposite state
at every r, which moves the output's common mode.

| figure | meaning |
|---|---|
| lead_K_up_ns | SG crossing minus GS crossing at VDD/2 when RK rises |
| lead_K_down_ns | GS crossing minus SG crossing at VDD/2 when RK falls |
| gb_lag_K_up_ns, gb_lag_K_down_ns | GB crossing minus SG crossing at VDD/2 on that edge; GB moves the group's current, so it should follow SG closely |
| edge_NAMEK_up_ns, edge_NAMEK_down_ns | 10 to 90 % time of GSK, GBK or SGK on that edge |
| level_NAMEK_low_mv, level_NAMEK_high_mv | largest distance from VSS or VDD while the output should sit there |
| kick_NAMEK_mv | largest move of a quiet output toward its other rail while another line switches |
| cm_K_up_mv, cm_K_down_mv | largest excursion of the stage's output common mode after the edge, with its sign (positive toward VDD), from its level before the edge |
| lead_min_ns, edge_max_ns, level_max_mv, kick_max_mv | the least lead and the largest of the others |

A positive lead is the right order in both directions. We ask for a lead of at least
0.3 ns at every run.

## Results

At tt, from `signoff sim signoff/nakiva.toml order --corner tt` on commit 003c3e5 (the
extracted stage as the load, the order cell, shifters and attenuator schematic), run in
/tmp/prof/order:

| line, edge | lead (ns) | GB lag behind SG (ns) | GS edge (ns) | GB edge (ns) | SG edge (ns) | stage CM excursion (mV) |
|---|---|---|---|---|---|---|
| R1 up | 0.891 | 0.102 | 0.535 | 0.208 | 0.274 | -15.5 |
| R2 up | 0.851 | 0.131 | 0.555 | 0.210 | 0.237 | -12.5 |
| R3 up | 0.820 | 0.166 | 0.556 | 0.210 | 0.196 | +15.6 |
| R3 down | 0.985 | 0.184 | 0.366 | 0.274 | 0.262 | -10.7 |
| R2 down | 0.954 | 0.150 | 0.366 | 0.275 | 0.308 | -5.3 |
| R1 down | 0.917 | 0.123 | 0.343 | 0.274 | 0.349 | +15.7 |

The order is right on every line in both directions, and the least lead, 0.820 ns on R3
going up, is 2.7 times the 0.3 ns that the row asks. GB follows SG by 0.10 to 0.18 ns. Every
output settles within 0.0002 mV of its rail. The largest kick of a quiet line is 205 mV, on
GB2 (GB3 194 to 204 mV, GS3 195 mV, SG lines 23 mV at most); the gate lines' coupling is in
the stage's note (Layout). The stage's common mode moves by 15.7 mV at most on any edge,
against +92 to +206 mV on R1 with the first cell and the first drawn stage (below).

The sign-off runs this bench at the five corners with the row order_lead. In the CI run on
a clean clone of commit 2bda32c (the same cells as above), each corner's worst:

| corner | least lead (ns) | on | GB lag behind SG (ns) | largest stage CM excursion (mV) | largest kick (mV) |
|---|---|---|---|---|---|
| tt | 0.820 | R3 up | 0.10 to 0.18 | 15.7 | 205 |
| ss_cold | 0.814 | R3 up | 0.10 to 0.20 | 21.6 | 213 |
| ss_hot | 1.168 | R3 up | 0.15 to 0.27 | 23.6 | 191 |
| ff_cold | 0.545 | R3 up | 0.07 to 0.12 | 17.3 | 222 |
| ff_hot | 0.814 | R3 up | 0.10 to 0.17 | 18.4 | 204 |

The least lead, 0.545 ns at ff_cold, is 1.8 times the row's 0.3 ns.

Those runs had the 10 fF route estimates in the schematic and SG's inverter with its PMOS in
two fingers. With the estimates in the deck and the fingers of the drawn cell (Layout),
`signoff sim signoff/nakiva.toml order --corner tt -j 1 --out build/work/nakiva_order/chain`
on the working tree gave a least lead of 0.813 ns at tt, on R3 up, while the chain's
configuration still simulated this cell's schematic, and 0.856 ns once it had the layout
keys of this cell and the shifter, so that the extractions of the order cell, the shifters,
the stage and the attenuator were simulated.

### The first cell

The runs below were made with the first cell (GB = GS inverted, SG from the shifter's
complement) on the first drawn stage, before its dump replica, and with the level
shifter's first sizes. They are kept for the record of what the change bought. The
commands were the block runs of the deck of that time:

```
python3 benches/run_deck.py benches/blocks/order_tb.sp --netlist nakiva_stage=build/extracted/nakiva_stage.spice --folder /tmp/nakiva-order/order_tb/RUN OPTIONS
```

| run | OPTIONS | least lead (ns) | CM, R1 up/down (mV) |
|---|---|---|---|
| tt | `--process tt --temp 27 --vdd 3.3 --vddl 1.2 --res typ --cap typ` | 1.00 | +92 / +93 |
| ss_cold | `--process ss --temp -40 --vdd 3.0 --vddl 1.08 --res wcs --cap wcs` | 0.98 | +152 / +82 |
| ss_hot | `--process ss --temp 85 --vdd 3.0 --vddl 1.08 --res wcs --cap wcs` | 1.43 | +206 / +119 |
| ff_cold | `--process ff --temp -40 --vdd 3.6 --vddl 1.32 --res bcs --cap bcs` | 0.65 | -104 / +74 |
| ff_hot | `--process ff --temp 85 --vdd 3.6 --vddl 1.32 --res bcs --cap bcs` | 0.99 | -62 / +103 |

Going up, the excursion was positive at the slow corners, because for the nanosecond
between GS and SG the output carried the group and the old segment's drop, and negative at
ff_cold and ff_hot, where the dumped drain sat 0.41 V below the outputs (2.44 V against
2.86 V at ff_cold, from a copy of the deck that saved `xdut.d1p` and `xdut.d1n`) and the
outputs charged it when MW1 turned on. The stage's dump replica removed the second cause,
and handing the group over on GB, at SG's edge, the first.

## Layout

![nakiva_order layout](nakiva_order_layout.png)

The cell is 79.56 um wide and 21.45 um tall in its LEF abstract, and `signoff run
signoff/nakiva_order.toml` gives nakiva_order.area_um2 = 1698.6 and nakiva_order.wiring_fF =
118.0. `layout/nakiva_order.tcl` places every device with the kit's generators and draws
every wire, and `make build/layout/nakiva_order.gds build/layout/nakiva_order.lef` builds it
(no poly resistor, so `layout/extblock.py` passes it through).

Every device is drawn in one finger except SG's inverter: MSN in two fingers of 6 um and MSP
in four of 7.5 um, each with its drain strips (SG) between the gates, so that no device is
taller than the 8 um of MAP and MBP. The schematic was changed to match, with W and L as
they were: MSN has ng = 2 (it had 1), MSP ng = 4 (it had 2), and both the junction areas and
perimeters of those fingers, which are the ones that the extraction reports.

One line is drawn by a procedure, and a loop places it three times side by side, 26.52 um
apart, between one VSS rail at the bottom and one VDD rail at the top. The n-well runs under
all three PMOS rows to both edges of the cell, so that the wells of cells placed side by
side merge, and the substrate tap stops 0.2 um short of each edge, so that neighbours meet
on the metal rails alone. A row of three cells with the third mirrored passes the kit's
KLayout deck (a check run outside the sign-off, from a GDS that places the built cell three
times at its 79.56 um pitch).

In each line the NMOS row sits under the PMOS row, one column for each pair of devices on
the same gate, from left to right:

| column | NMOS | PMOS | gate |
|---|---|---|---|
| 1 | MDN | MDP | R |
| 2 | MIN | MIP | RD1 |
| 3 | MBN | MBP | RD |
| 4 | MAN | MAP | R |
| 5 | MNA | MPA | R |
| 6 | MNB | MPB | RD |
| 7 | MSN, two fingers | MSP, four fingers | SGB |
| 8 | MKN | MKP | SGB |
| 9 | MLN | MLP | GBX |

MBP and MAP stand side by side, so their series node GA is one Metal1 bar from strip to
strip, and so do MNA and MNB with NX. The drains of each column that share a net are joined
by one Metal2 line across the channel between the rows. The other nets run on three Metal3
tracks at 1.2 um pitch in the channel, each track shared by nets that never overlap: R and
GBX, RD alone, and RD1, GS and SGB. R1 to R3 are Metal3 pins at the left end of their R
track, and GS, GB and SG are Metal2 pins on the output columns' drain lines (columns 3, 9
and 7). The outputs of one line lie 6.6 um apart or more, and those of neighbouring lines
9.4 um, so the cell adds nothing to the kicks that the stage's own gate lines give each
other. The largest coupling from one line's outputs to another line is 0.17 fF (GB1 to RD1
of line 2).

Wiring capacitance of each net of line 1 from the sign-off's extraction
(`build/signoff/nakiva_order/netlists/nakiva_order.spice`); lines 2 and 3 are the same
within 0.03 fF:

| net | total (fF) | to VSS (fF) | largest coupling (fF) |
|---|---|---|---|
| R1 | 7.68 | 3.55 | 1.67 to VDD |
| RD1 | 3.44 | 1.86 | 0.60 to RD |
| RD | 7.20 | 2.67 | 1.33 to VDD |
| GS1 | 4.15 | 1.28 | 0.95 to RD |
| SGB | 11.82 | 3.72 | 4.09 to VDD |
| GBX | 3.86 | 1.72 | 0.79 to VDD |
| GB1 | 2.15 | 0.61 | 0.63 to VDD |
| SG1 | 5.10 | 1.12 | 2.08 to VDD |

### Sign-off

`signoff run signoff/nakiva_order.toml -j 2` ended SIGNOFF PASS in 42 s of wall time: DRC
clean in the kit's KLayout deck, LVS matched, the extraction, the LEF check and the row
order_lead (least lead at least 0.3 ns) at tt, ss_cold and ff_hot. Each corner's worst, on
the extraction:

| corner | least lead (ns) | on | GB lag behind SG (ns) | largest stage CM excursion (mV) | largest kick (mV) |
|---|---|---|---|---|---|
| tt | 0.856 | R3 up | 0.11 to 0.19 | 17.2 | 202 |
| ss_cold | 0.853 | R3 up | 0.11 to 0.21 | 22.7 | 209 |
| ff_hot | 0.845 | R3 up | 0.11 to 0.17 | 18.7 | 202 |

### Schematic against extraction

From `signoff sim signoff/nakiva_order.toml order --corner tt --schematic -j 1 --out
build/work/nakiva_order/schematic` against the same with `--out build/work/nakiva_order/extracted`
and no `--schematic`, and the same pair at ff_hot, the corner of the least lead (folders
`schematic_ff_hot` and `extracted_ff_hot`). The shifters and the attenuator are schematics
and the stage its extraction in both. Leads and edges in ns, excursions in mV.

| figure | tt schematic | tt extracted | ff_hot schematic | ff_hot extracted |
|---|---|---|---|---|
| lead_min_ns (the row) | 0.813 | 0.856 | 0.808 | 0.845 |
| lead, R1 up | 0.883 | 0.926 | 0.874 | 0.912 |
| lead, R3 up | 0.813 | 0.856 | 0.808 | 0.845 |
| lead, R3 down | 0.990 | 1.192 | 1.038 | 1.225 |
| lead, R1 down | 0.922 | 1.128 | 0.971 | 1.162 |
| GB lag behind SG | 0.11 to 0.19 | 0.11 to 0.19 | 0.11 to 0.17 | 0.11 to 0.17 |
| edge_max_ns | 0.555 | 0.535 | 0.562 | 0.539 |
| largest stage CM excursion | 17.2 | 17.2 | 18.9 | 18.7 |
| kick_max_mv | 205 | 202 | 206 | 202 |

The wiring on RD1 and RD (3.4 and 7.2 fF) slows the delay, so every lead grows, by about
0.04 ns going up and 0.2 ns going down. The edges, the GB lag, the common-mode excursions
and the kicks move by 0.02 ns, 0.01 ns, 0.2 mV and 4 mV at most. Nothing moves toward its
limit, so the layout was left as it is.

## Design failures

**Two devices drawn as one.** In the first build LVS reported R1 to R3 shorted to VSS and
DRC found hundreds of errors on gate poly and contacts. Cause: Magic names a generated cell
by a short hash of its parameter values, and MBN (w 2.0, nf 1) and MSN (w 6.0, nf 2) hash
alike, so every MBN and MAN was placed as a copy of MSN. Fix: the script checks each
device's hash before it places it and writes the width with one more zero ("2.00") until
the hash is new or names the same parameters.

**Wells that did not merge.** With the n-well ending 0.3 um inside each edge, three cells
placed side by side failed NW.b (0.62 um) at the joints. Fix: the n-well runs to both edges.

## Not yet covered

The route to the stage is still the 10 fF estimate a line, since the level above is not
drawn. Mismatch and a change of several lines on one edge have not been run on
this bench; the code-step bench and the sign-off's step bench run such changes in the chain
(code 8 to 9 moves all three lines of S2).
