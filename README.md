# NAKIVA

NAKIVA is a dB-linear, digitally controlled IF variable-gain amplifier for the low-IF
receiver of a short-range radio on IHP SG13G2. A 5-bit code selects one of 28 gains from
-6 dB to 75 dB in 3 dB steps around a 500 kHz IF. The chain is fully differential and has
no common-mode feedback anywhere: each stage switches its load resistance and its load
current together, so the drop across the load, and with it the output common mode, stays
where it was. The analog part runs in sg13_hv MOS at 3.3 V (3.0 to 3.6 V) with rppd, rhigh
and cap_cmim, and the decoder in the kit's 1.2 V standard cells.

```
 CODE[4:0], CLK, RST_N (1.2 V)
        |
   nakiva_dec --- CTL[19:0] at 1.2 V ---> 20 x nakiva_ls ---> gate pairs at 3.3 V
                                                                 |
 IREF (10 uA) --> nakiva_bias --> IB of every block              v
 INP/INN --> S1 --> A1 --> S2 --> A2 --> S3 --> BUF --> OUTP/OUTN (2 pF || 10 kOhm)
```

S1 to S3 are three copies of `nakiva_stage`, each with a `nakiva_order` beside it that
orders its load switches, and A1 and A2 are two copies of `nakiva_att`. Every analog cell
is drawn in Magic by its own script in `layout/`, with a LEF abstract, and every chain bench
simulates the six cells as extracted layout. Only the routes between the blocks keep
estimated wire loads, since no top-level layout joins the cells yet. Each cell has a design
note in `doc/` with its sizes, its layout, its own benches and the design failures met on
the way.

| cell | view | ports |
|---|---|---|
| nakiva_stage | xschem, Magic layout, LEF | VDD VSS INP INN OUTP OUTN IB H SG1 SG2 SG3 GS1 GS2 GS3 GB1 GB2 GB3 |
| nakiva_order | xschem, Magic layout, LEF | VDD VSS R1 R2 R3 GS1 GS2 GS3 GB1 GB2 GB3 SG1 SG2 SG3 |
| nakiva_att | xschem, Magic layout, LEF | VDD VSS INP INN OUTP OUTN IB T0 T0B T1 T1B T2 T2B T3 T3B |
| nakiva_buf | xschem, Magic layout, LEF | VDD VSS INP INN OUTP OUTN IB |
| nakiva_ls | xschem, Magic layout, LEF | VDD VDDL VSS IN OUT OUTB |
| nakiva_bias | xschem, Magic layout, LEF | VDD VSS IREF IB_S1 IB_S2 IB_S3 IB_A1 IB_A2 IB_BUF |
| nakiva_chain | SPICE | VDD VDDL VSS INP INN OUTP OUTN IREF CTL0 ... CTL19 |
| nakiva_dec | SystemVerilog | CLK RST_N CODE[4:0] CTL[19:0] |

IREF is a 10 uA current sunk by the IP. The input common mode is 1.65 V (1.5 to 1.8 V).
RST_N must be held low while VDDL rises and released only once VDDL is within its range;
until the first reset, each attenuator selects tap 3, so no stage input floats.

## Results

Every figure below comes from one run of `signoff run` on each configuration in `signoff/`,
made by CI (`make test` through `.ci/run`, with an empty HOME) on a clean clone of commit
eab3fc9. In the chain benches every analog cell is its extracted layout, capacitance only:
the stage as drawn by `layout/nakiva_stage.tcl` with its units joined (the stage's note),
the attenuators, buffer, bias cell, shifters and order cells as the sign-off's own
extraction of each, and the kit's buffers on CTL0 to CTL19 as the kit's layout extracted.
The sign-off calls these netlists "configured", since the configuration sets each one, and
its notes name no cell as simulated from the SPICE netlist. The rows of the cells' own
configurations come from their block benches on the extracted cell at tt, ss_cold and
ff_hot. Each chain figure is the worst over the five corners (tt,
ss_cold, ss_hot, ff_cold, ff_hot) unless the row says otherwise, and the range is the least
and greatest value that the run saw.

| row | limit | worst | at | range | source | status |
|---|---|---|---|---|---|---|
| gain_line: distance from a fitted 3 dB-per-code line (ac) | at most 1.5 dB | 0.801 dB | ss_cold | 0.226 to 0.801 | every cell extracted | met |
| cm_shift: common-mode spread over the codes (cm) | at most 40 mV | 6.84 mV | ss_cold | 2.70 to 6.84 | every cell extracted | met |
| cm_shift_mismatch: the same, 30 samples at tt (cm) | at most 40 mV | 12.44 mV | sample 8 | 3.04 to 12.44 | every cell extracted | met |
| bw_high: lowest upper -3 dB frequency (ac) | at least 1.2 MHz | 3.31 MHz | ss_hot | 3.31 to 4.14 | every cell extracted | met |
| bw_low: highest lower -3 dB frequency (ac) | at most 150 kHz | 99.7 kHz | ff_hot | 37.5 to 99.7 | every cell extracted | met |
| noise: input-referred at 500 kHz, code 27 (noise) | at most 30 nV/rtHz | 13.63 nV/rtHz | ss_hot | 9.47 to 13.63 | every cell extracted | met |
| hd3: at 0.5 Vpp out, codes 0 and 27 (hd3) | at most -40 dBc | -47.21 dBc | ff_hot, code 0 | -80.52 to -47.21 | every cell extracted | met |
| idd: supply current, tt only (ramp) | at most 1.2 mA | 0.967 mA | tt |  | every cell extracted | met |
| function_tt: code ramp line error, tt only (ramp) | at most 1.5 dB | 0.3541 dB | tt |  | every cell extracted | met |
| function: code ramp line error (ramp) | at most 1.5 dB | 0.795 dB | ss_cold | 0.222 to 0.795 | every cell extracted | met |
| model_gain: largest gain difference of the model from the transistor chain over the 28 codes (model) | at most 0.3 dB | 0.114 dB | ff_hot | 0.019 to 0.114 | model against the chain with every cell extracted | met |
| logic_bench: failures of the decoder's self-checking testbench (logic) | at most 0 | 0 | Icarus, no corner | | decoder RTL and the model | met |
| logic_reset: outputs unknown after reset (logic) | at most 0 | 0 | Icarus, no corner | | decoder RTL | met |
| flow_violations: routing and DRC violations after detailed route (flow) | at most 0 | 0 | the flow's own corners | | the kit's stock OpenROAD flow | met |
| flow_setup_slack: worst setup slack at 20 ns, 5 % derate (flow) | at least 0 ns | 4.074 ns | the flow's slow and fast corners | | the kit's stock OpenROAD flow | met |
| flow_hold_slack: worst hold slack, 5 % derate (flow) | at least 0 ns | 0.139 ns | the flow's slow and fast corners | | the kit's stock OpenROAD flow | met |
| gain_abs (stretch): distance from -6 + 3k dB, tt | at most 1.5 dB | 0.8575 dB | tt |  | every cell extracted | met |
| noise_low (stretch): noise at tt | at most 18 nV/rtHz | 11.58 nV/rtHz | tt |  | every cell extracted | met |
| powerup_levels (project): spread of the three stages' output common modes in any power-up phase (powerup) | at most 10 mV | 5.84 mV | ss_cold, CTL starting low | 1.01 to 5.84 | every cell extracted | met |
| powerup_att_level (project): attenuator output from its follower level in any power-up phase (powerup) | at most 10 mV | 0.0207 mV | ss_cold, CTL starting low | 0.0002 to 0.0207 (near the deck's 10 uV node tolerance) | every cell extracted | met |
| order_lead (project): least lead of a group over its segment, each line (order) | at least 0.3 ns | 0.561 ns | ff_cold | 0.561 to 1.238 | every cell extracted | met |
| step_out_cm (project): OUT's common-mode excursion within 2.5 us of a code step, up and down across 8/9 and 18/19 (step) | at most 50 mV | 20.87 mV | ss_hot, 18/19 | 3.10 to 20.87 | every cell extracted | met |
| step_stage_cm (project): the same at S1, S2 and S3 (step) | at most 100 mV | 69.81 mV | ss_cold, 9/8 (S2) | 13.96 to 69.81 | every cell extracted | met |
| stage_f_high (project, nakiva_stage): upper -3 dB frequency of the stage at h = 1, r = 3 into an attenuator's input (stage) | at least 6 MHz | 8.57 MHz | ss_cold | 8.57 to 9.69 (tt, ss_cold, ff_hot) | extracted stage | met |
| stage_dump_level (project, nakiva_stage): largest distance of a dumped group's drain from the output (stage) | at most 25 mV | 12.31 mV | ff_hot | 3.71 to 12.31 (tt, ss_cold, ff_hot) | extracted stage | met |
| att_tap_step (project, nakiva_att): distance of the tap 0 to tap 1 step from 6.02 dB (att_step) | at most 0.05 dB | 0.0055 dB | ss_cold | 0.0039 to 0.0055 (tt, ss_cold, ff_hot) | extracted cell | met |
| buf_idd_q (project, nakiva_buf): the buffer's quiescent current (buf) | at most 160 uA | 151.5 uA | ff_hot | 141.9 to 151.5 (tt, ss_cold, ff_hot) | extracted cell | met |
| bias_copy_error (project, nakiva_bias): largest IB copy error against IREF (bias) | at most 4 % | 2.88 % | ff_hot | 1.73 to 2.88 (tt, ss_cold, ff_hot) | extracted cell | met |
| ls_delay (project, nakiva_ls): longest shifter delay, VDD at 3.0, 3.3 and 3.6 V at each corner (ls) | at most 10 ns | 1.840 ns | ss_cold, 3.0 V | 1.480 to 1.840 | extracted cell | met |
| order_lead (project, nakiva_order): least lead of a group over its segment, the drawn order cell on the extracted stage (order) | at least 0.3 ns | 0.845 ns | ff_hot | 0.845 to 0.856 (tt, ss_cold, ff_hot) | extracted cell | met |

Every noise run's operating point converged without ngspice's transient fallback, which
the noise script would fail on; at ss_hot the first drawn stage's run had needed it and
printed 14.20 nV/rtHz from a gain 0.36 dB low.

Every drawn cell passes DRC with no violation in the kit's KLayout deck (density and
antenna rules are not run by the sign-off), LVS and the sign-off's check of its LEF
abstract:

| cell | LVS | area (um2) | wiring (fF) |
|---|---|---|---|
| nakiva_stage | 453 devices and 17 ports | 70,561 | 3,534 |
| nakiva_att | 88 devices and 15 ports | 41,208 | 1,485 |
| nakiva_buf | 70 devices and 7 ports | 35,639 | 1,496 |
| nakiva_bias | 9 devices and 9 ports | 5,595 | 331 |
| nakiva_ls | 12 devices and 6 ports | 230 | 21 |
| nakiva_order | 54 devices and 14 ports | 1,699 | 118 |

The kit's latch-up rule LU.b wants every part of N+Activ outside an n-well within 20 um of
a substrate tie. The kit's deck, as the sign-off runs it, passes a whole active shape once
any part of it lies within that reach, so `make latchup` (`layout/latchup.py`) measures
every part. The buffer has a tap column beside each mirror unit and the stage a tap rail over
its pair, MD and MC, both drawn after the run above. On the drawn layouts of commit 640cfab
(`make latchup` in the CI run on a clean clone of that commit) the farthest part lies
18.98 um from a tie in nakiva_stage, 17.93 um in nakiva_att, 10.97 um in nakiva_buf,
6.58 um in nakiva_order, 4.78 um in nakiva_ls and 4.03 um in nakiva_bias. In that CI run
the two cells' own configurations ended SIGNOFF PASS with their rows unchanged at the
printed digits (extracted cells), with 1,507 fF of extracted wiring in nakiva_buf and
3,535 fF in nakiva_stage, and the chain's rows as above except step_out_cm, 20.85 mV.

Against the previous CI run, with the stage alone drawn, the extraction of the other cells
moved bw_high from 3.56 to 3.31 MHz at ss_hot, mostly through the buffer's input (130 fF a
side against 74 fF in its schematic, the two coupling capacitors' bottom plates to
substrate) and the attenuators' tap tracks (56 to 62 fF a tap), and powerup_levels, once
the bench read its levels after the attenuators had settled (the benches' note, Failures
met on the benches), from 9.79 to 5.84 mV. gain_abs came down from 1.07 to 0.86 dB, since
each attenuator's tap 0 lost 0.15 dB to the wiring on its follower gates (the attenuator's
note, Layout), and step_stage_cm rose from 64.7 to 69.8 mV (S2 on 9 to 8 at ss_cold), still
30 mV inside its bound. Every other row moved by less than 10 % of its margin. Four planted faults, each a patch that the sign-off applies to a copy, were caught in the
same run:

| fault | what it plants | caught by |
|---|---|---|
| order_line3_swapped | the order cell's GS3 and SG3 outputs swapped, so the stage's third group and segment take the opposite state at every r | cm_shift, 167.3 mV at ss_hot |
| pair_unit_side | one unit of the input pair drawn on the wrong side of the common centroid in the layout script | LVS of nakiva_stage |
| dec_clamp_off_by_one | the decoder's clamp compares CODE with 28 in place of 27, so code 28 reaches the mapping unclamped | logic_bench, 3 failures |
| chain_line5_swapped | one shifter's true and complement outputs swapped on CTL5 in the chain | model_gain, 5.95 dB at ff_cold |

Every configuration ended SIGNOFF PASS: nakiva, nakiva_stage, nakiva_att, nakiva_buf,
nakiva_bias, nakiva_ls and nakiva_order. The run took 24 min 23 s on an 8-core machine
with the machine to itself, and its 127 runs took 10,038 s summed, within the plan's 30
minutes and 12,000 s (the benches' note, Run time, on where the time goes). CI on a clean
clone of commit 948cb11, with the same cells and benches but every configuration run side
by side, gave the same figures in 26 min 14 s and 12,079 s, over the sum's budget, which
is why `make signoff` now runs the cells' configurations first. The datasheet
(`doc/datasheet.md`) is written from the run on eab3fc9 by `make datasheet`, with the
model's records and the runs of `make codestep`, `make incm` and `make current` on a
checkout of the same commit.

## Building and testing

`make` netlists the cells, draws them, writes the decoder's table for the benches, and
runs the chain's AC bench at tt, which prints the gain table. `make layout` draws every
cell that has a script `layout/nakiva_*.tcl` (Magic, then `layout/extblock.py`) into
`build/layout/CELL.gds`, writes its LEF abstract (`layout/lef.tcl`) into
`build/layout/CELL.lef`, and writes the stage's netlist with its units joined, which the
chain benches simulate (`layout/extract.tcl`, `layout/pex.py`), into
`build/layout/nakiva_stage_pex.spice`. The chain simulates the other cells as the
sign-off's own extraction of each. `make pictures` draws each cell's picture in `doc/`. `make test` is the test command, and CI runs it
through `.ci/run`: it builds everything, runs the unit tests of the benches' measurement
scripts, measures every drawn cell against LU.b (`make latchup`), then runs `signoff run`
on every configuration in `signoff/` (the drawn cells' side by side, then the chain's),
and prints the open items and each bench run's time.

Other targets run parts on their own or outside CI:

| target | what it runs |
|---|---|
| `make logic` | the decoder's self-checking testbench around the model, and its reset test, in Icarus (build/logic) |
| `make flow` | the decoder through the kit's stock OpenROAD flow, printing its violations and slacks (build/flow) |
| `make model-tables` | the model bench at every corner, and copies each corner's table to `model/tables/` |
| `make model-records` | the model's gain against input level at codes 0 and 27, and against frequency at every code (build/model/records.txt) |
| `make hd3-codes` | HD3 at codes 0, 6, 7, 8, 9 and 27 at every corner |
| `make codestep` | the code-step bench at every corner and in three mismatch samples at tt (`benches/codestep.toml`) |
| `make incm` | the ac and cm benches, and hd3 at codes 0 and 27, with the input common mode at 1.5 and 1.8 V at every corner (build/incm.md) |
| `make current` | each block's supply current at tt, codes 0 and 27 (`benches/current.toml`, build/current.md) |
| `make datasheet` | the datasheet's tables and plots from a whole sign-off run, the code-step, input common-mode and current runs, and the model's records |

The project needs these tools: `signoff`, the sign-off command, whose last line is the
verdict, and only SIGNOFF PASS is signed off (SIGNOFF OPEN means that everything that
failed is listed in `signoff/pending`); ngspice 45 with the kit's OSDI models; xschem;
Magic; Icarus Verilog 13; OpenROAD-flow-scripts under `FLOW_HOME` with OpenROAD, Yosys and
KLayout; Python 3 with NumPy and KLayout's module (matplotlib for `make datasheet`); and the
IHP SG13G2 kit under `PDK_ROOT`.

| configuration | kind | holds |
|---|---|---|
| signoff/nakiva.toml | models | every locked row, on the chain with every analog cell extracted, the model, the decoder's testbench and flow, and the project's rows order_lead, powerup_levels, powerup_att_level, step_out_cm and step_stage_cm |
| signoff/nakiva_stage.toml | analog | the drawn stage: DRC, LVS, extraction, LEF, and the rows stage_f_high and stage_dump_level at tt, ss_cold and ff_hot |
| signoff/nakiva_att.toml | analog | the drawn attenuator: DRC, LVS, extraction, LEF, and the row att_tap_step at tt, ss_cold and ff_hot |
| signoff/nakiva_buf.toml | analog | the drawn buffer: the same checks and the row buf_idd_q |
| signoff/nakiva_bias.toml | analog | the drawn bias cell: the same checks and the row bias_copy_error |
| signoff/nakiva_ls.toml | analog | the drawn level shifter: the same checks and the row ls_delay, each corner at VDD of 3.0, 3.3 and 3.6 V |
| signoff/nakiva_order.toml | analog | the drawn switch order cell: the same checks and the row order_lead |
| benches/codestep.toml | models (outside CI) | includes signoff/nakiva.toml and adds the code-step bench with two stretch rows on the plan's 50 mV budget for the glitch at OUT |

`benches/run_deck.py` runs a deck at any process, supply, temperature and passive corner,
for the block benches in `benches/blocks/` and for crossings that the sign-off's corners
do not cover, and takes an extracted netlist in place of a schematic (`--netlist
nakiva_stage=build/extracted/nakiva_stage.spice`, made by `signoff extract
signoff/nakiva_stage.toml`). Its runs are outside CI.

## Repository

| folder | contents |
|---|---|
| xschem | leaf cells |
| layout | one Magic script a drawn cell and their shared helpers, the EXTBlock fix for the GDS, the LEF and extraction scripts, the latch-up check, the picture script |
| spice | the chain |
| rtl, tb | the decoder, its self-checking testbench and reset test, and the testbench that writes its table for the benches |
| model | the real-number model, its corner tables, the block decks and scripts that make them, the model bench |
| flow | the decoder's OpenROAD configuration, constraints, run script and report reader |
| benches | chain benches, their measurement scripts, block benches |
| signoff | the sign-off configurations, the copy of the locked limits, the open items |
| doc | the datasheet with its source, generator and plots, design notes, the reviews, each drawn cell's picture |
| tests | unit tests with their cases, planted faults |
