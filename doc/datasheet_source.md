# NAKIVA datasheet

NAKIVA is a dB-linear, digitally controlled IF variable-gain amplifier for a low-IF
receiver on IHP SG13G2. A 5-bit code selects one of 28 gains from -6 dB to 75 dB in 3 dB
steps at 500 kHz. The signal path is fully differential: three gain stages (S1, S2, S3),
two 6 dB-step attenuators (A1, A2) between them and an output buffer, all in sg13_hv MOS at
3.3 V. There is no common-mode feedback. Each stage switches its load resistance and load
current together, so its output common mode holds at every code. A small decoder in the
kit's 1.2 V standard cells registers the code and drives twenty level-shifted control lines.

![Gain against code](datasheet_gain_code.png)

## Pins

| pin | direction | domain | function |
|---|---|---|---|
| VDD | supply | 3.0 to 3.6 V | analog supply |
| VDDL | supply | 1.08 to 1.32 V | decoder and level-shifter input supply |
| VSS | ground | | common ground |
| INP, INN | input | VDD | differential input, common mode 1.65 V (1.5 to 1.8 V), DC coupled |
| OUTP, OUTN | output | VDD | differential output into 2 pF in parallel with 10 kOhm |
| IREF | input | VDD | reference current, 10 uA sunk by the IP from an outside source |
| CLK | input | VDDL | decoder clock, constrained at 20 ns |
| RST_N | input | VDDL | asynchronous reset, active low, selects code 0 |
| CODE[4:0] | input | VDDL | gain code; 28 to 31 act as 27 |

## Operating conditions

| quantity | min | typ | max |
|---|---|---|---|
| VDD | 3.0 V | 3.3 V | 3.6 V |
| VDDL | 1.08 V | 1.2 V | 1.32 V |
| junction temperature | -40 C | 27 C | 85 C |
| IREF | | 10 uA | |
| input common mode | 1.5 V | 1.65 V | 1.8 V |
| source resistance (each side, as in every bench) | | 500 Ohm | |
| load | | 2 pF in parallel with 10 kOhm, differential | |
| output level for the HD3 figures | | 0.5 Vpp differential | |

## Power-up, reset and code changes

RST_N must be held low while VDDL rises and released only once VDDL is within its range.
Until the first reset each attenuator selects tap 3 by a default decoded in the cell, so no
stage input floats, and the stages hold their output common mode whatever state the control
lines start in (rows powerup_levels and powerup_att_level). While VDDL is down the decoder's
lines sit at VSS and each level shifter rests with its true output at VSS and its
complement at VDD, drawing only leakage (level shifter's note, Without VDDL). The reset
selects code 0.

CODE is registered on a rising edge of CLK, and the control lines follow on the next rising
edge from a second register, so all twenty lines move together, one clock period after the
code is taken. The design note of the decoder gives its table. The decoder meets its
timing at 20 ns with a 5 % derate at the kit's slow and fast corners (rows flow_*). After a
code change the output settles through the coupling capacitors, and the common modes move
for a short while. The code-step table below gives both for changes of one code. A change
of many codes at once moves the common modes further and settles more slowly.

## Results

Every figure below comes from {{run}}, unless its table names another run. The chain's
figures simulate every analog cell as extracted layout, capacitance only (the stage with its
units joined), and the kit's buffers on the control lines as the kit's layout extracted;
only the routes between the blocks carry estimated wire loads.
Typical is tt (3.3 V, 27 C, VDDL 1.2 V). The slow corners are ss at 3.0 V with high
resistance and capacitance, at -40 C and 85 C, and the fast ones ff at 3.6 V with low
resistance and capacitance, at -40 C and 85 C.

### Specification rows

Least, typical and greatest figure of each row over its runs (corners, or the 30 mismatch
samples at tt for cm_shift_mismatch).

{{summary}}

### Absolute gain

The gain at 500 kHz, untrimmed. It moves with the corner because the stages' degeneration
includes 1/gm at a fixed IREF, while the steps between codes hold.

{{gain}}

### Band edges

The lower and upper -3 dB frequencies at every code, each 3 dB below the largest gain of
its sweep, over the five corners.

{{edges}}

![Frequency response at tt](datasheet_response.png)

### Common mode, noise and distortion

Output common mode of each stage and of OUT at code 27, and its largest spread over the
codes (cm bench, operating points):

{{cm}}

Input-referred noise at code 27, with noiseless source resistors (noise bench):

{{noise}}

HD3 at 0.5 Vpp differential output, codes 0 and 27, in dBc (hd3 bench, input trimmed for
the output level in the same run):

{{hd3}}

HD3 at the middle codes 6 to 9, where S1 changes its degeneration, is recorded in the
stage's design note from `make hd3-codes` (worst -47.32 dBc, ff_hot, code 9, extracted
stage).

### Input common-mode range

The rows that the input's level can move were run again with the input common mode at both
ends of its range, 1.5 V and 1.8 V, at the five corners: the ac and cm benches, and the hd3
bench at codes 0 and 27 (`make incm JOBS=8` on the cells and benches of commit eab3fc9,
without the mismatch samples), with every analog cell extracted. Every row holds over the
whole range. The worst gain line, band edges and HD3 lie within 0.01 dB, 0.01 MHz, 0.1 kHz
and 0.1 dB of the worst at 1.65 V in the CI run on the same commit, and only the
common-mode shift grows, from 6.84 mV to 9.54 mV (ss_cold, 1.5 V).

{{incm}}

The case with the least headroom in S1's tails is code 0 at 1.5 V, where S1 takes its
largest input (0.53 V peak, differential, at ss_hot) at the lowest common mode. S1's own
HD3 there is -76.8 dBc, and the output's -52.8 dBc comes from S3 (-52.9 dBc at its own
output).

### Supply current

Supply current from VDD over the code ramp (ramp bench: the decoder acting, a 500 kHz tone
at each code). It is highest at the low codes, where the stages dump their current groups
into VSS, and lowest at code 27, where every group is steered into its stage's output.

{{supply}}

Each block's share comes from a testbench that copies the chain net for net and feeds
every block's VDD pin through a 0 V source of its own (`benches/blocks/current_tb.sp`, run
by `make current` on the cells and benches of commit eab3fc9), with every analog cell
extracted. It takes an
operating point at tt for codes 0 and 27, and the branches must add up to the VDD source's
current within 0.1 %. IREF is the branch of the 10 uA reference and its 10 MOhm, which come
from outside the IP. The budget is the one the chain was planned with.

{{current}}

The stages carry all of the excess. Each stage's two tails take 85 uA by design, which is
the budget's 84 uA, but the PMOS leg that biases the current groups (42.5 uA by design) and
the replica string that sets the dump level and the cascode gate (5 uA) draw beside them, so a stage takes 138 uA even when every
group is steered into its output, as at code 27. At code 0 every stage is at r = 0 and
dumps its three groups into VSS, which adds 57 uA a stage (55 uA by design). The
attenuators and the buffer are 8 to 12 uA a block above their budgets, and the bias cell,
the order cells and the level shifters stay under theirs, the shifters and order cells
drawing leakage only. Note that the budget's items add up to 612 uA of its 650 uA.

### Code-change transient

The code-step bench steps the code up and back down across each of the five places where
the decoder moves from one block to the next (5/6, 8/9, 17/18, 18/19, 26/27), with the
decoder acting and a 500 kHz tone at the input, at the five corners and in three mismatch
samples at tt. Settling is the time after the control lines move until the output stays
within 10 % of the tone fitted in a window 22 us after the edge, and each common-mode
excursion is the largest distance from the level in that window. The bench and its
definitions are described in the code-step bench's note.

- The common mode of OUT moves by at most 20.0 mV on any single-code step (ss_hot, 18 to
  19), and by at most 16.3 mV in the mismatch samples, within the plan's 50 mV budget at
  every step, corner and sample. A change of many codes at once moves it further, and a
  jump from code 0 to 27 at tt exceeds 20 mV. Each stage dumps a group that is not
  steered into its output at the output's own level, set by a replica of the load drop,
  so steering it in moves no charge (the stage's note, Dump level and Code changes).
- Inside the chain, each stage output moves by at most 61.3 mV at the corners (S2, ff_cold,
  9 to 8) and 63.7 mV in the samples,
  where S1's degeneration and S2's three load steps change together; they reach the next
  stage only through the attenuators' couplings.
- The output settles within 0.62 us on every single-code step other than 9 to 8. A jump
  from code 0 to 27 at tt takes longer than 0.62 us. On 9 to 8 it takes
  3.19 to 5.79 us at the corners (5.79 us at ss_cold, 5.63 us at ff_hot) and 2.75 to
  3.15 us in the samples, against the plan's 4 us at ss_cold: a differential offset that
  enters as S1's degeneration opens decays through the couplings. This is an open item.

The tables below are from `make codestep JOBS=8`, run on the cells and benches of commit
eab3fc9 (those of the sign-off run above), with every analog cell extracted. The plot is
the tt run across 18/19.

{{codestep}}

![Code step](datasheet_codestep.png)

## Gate stress

At the fast corners VDD reaches 3.6 V, above the 3.3 V gate rating that the process
specification gives for the shortest HV devices. Every device whose gate swings to VDD has
an L of at least 0.6 um (NMOS) or 0.5 um (PMOS). The exceptions, read from the netlists,
never see VDD on their gates: the buffer's followers (NMOS 0.45 um on the stage output,
PMOS 0.4 um on the coupled gates) carry signal levels at a small gate-source voltage, and
the shifters' input pull-downs (NMOS 0.45 um) are driven from VDDL, 1.32 V at most.

## Model

`model/nakiva_model.sv` is a real-number SystemVerilog model of the chain for chip
simulations, and `model/nakiva_vga_model.sv` puts the decoder in front of it
(`rtl/nakiva_dec.sv`). Each block is its entry in a corner table, `model/tables/CORNER.tab`:
its gain at 500 kHz for each setting, first-order high-pass and low-pass sections at its band
edges, its output common mode, its input-referred noise and, for the stages, a tanh swing
limit. The sections run on a fixed 5 ns step. The tables are generated by `make
model-tables`, which runs the sign-off's model bench at every corner.

| port of nakiva_vga_model | type | function |
|---|---|---|
| CLK, RST_N, CODE[4:0] | logic | as the IP's pins |
| INP, INN | real, V | input voltages |
| OUTP, OUTN | real, V | output voltages, around the buffer's common mode |

| parameter | default | function |
|---|---|---|
| TABLE | "model/tables/tt.tab" | corner table, a path seen from the simulator's working folder |
| NOISE | 0 | 1 adds each block's input-referred noise as white noise over the 100 MHz band of the step |
| SEED | 1 | seed of that noise |

An Icarus run that compiles the model with the decoder:

```
iverilog -g2012 -o vga.vvp -Pnakiva_vga_model.TABLE='"model/tables/ss_hot.tab"' \
  rtl/nakiva_dec.sv model/nakiva_model.sv model/nakiva_vga_model.sv your_bench.sv
```

The model bench compares the model with the transistor chain at each corner (row
model_gain):

{{model}}

The model's gain against input level at codes 0 and 27, at 500 kHz, from `make
model-records` (tt table). Only the stages limit in the model, so the attenuators' and
buffer's own compression is left out.

{{levels}}

## Layout

Every analog cell is drawn by its own Magic script in `layout/` and signed off in its own
configuration (`signoff/CELL.toml`: DRC at zero in the kit's KLayout deck, LVS matched, the
extraction and the LEF abstract, and one row on the cell alone at tt, ss_cold and ff_hot).
Every chain bench simulates the six cells as extracted layout, capacitance only. Areas and
wiring come from those configurations' runs beside {{run}}:

{{layout}}

Every part of N+Activ outside an n-well lies within 20 um of a substrate tie, as the kit's
latch-up rule LU.b asks. The farthest part, in the stage, lies 18.98 um from a tie (`make
latchup`, which CI runs, on the drawn layouts of commit 640cfab). The buffer's tap columns
beside its mirror units and the stage's tap rail over its pair came after the run in the
table, and bring the buffer's extracted wiring to 1,507 fF and the stage's to 3,535 fF (each
cell's own configuration in the CI run on a clean clone of commit 640cfab).

The shifter is placed twenty times and the order cell and the stage three times by the
level above, the attenuator twice. No top-level layout joins the cells yet, so the chain
keeps estimates of about 200 um of wire on each route between blocks (20 fF on a signal or
bias route, 15 fF on a control line). The decoder's standard-cell block from the kit's stock
flow is 140.64 by 144.90 um with 115 cells (`make flow`, the decoder's flow note). The
picture is the drawn stage, from `make pictures`. Each cell's note has its own.

![Stage layout](nakiva_stage_layout.png)

| cell | schematic | layout | extracted netlist | LEF | model |
|---|---|---|---|---|---|
| nakiva_stage | `xschem/nakiva_stage.sch` | `build/layout/nakiva_stage.gds` | `build/layout/nakiva_stage_pex.spice` (units joined, for the chain) | `build/layout/nakiva_stage.lef` | its `stage` entries in `model/tables/CORNER.tab` |
| nakiva_att | `xschem/nakiva_att.sch` | `build/layout/nakiva_att.gds` | `build/extracted/nakiva_att.spice` | `build/layout/nakiva_att.lef` | its `att` entries there |
| nakiva_buf | `xschem/nakiva_buf.sch` | `build/layout/nakiva_buf.gds` | `build/extracted/nakiva_buf.spice` | `build/layout/nakiva_buf.lef` | its `buf` entry there |
| nakiva_bias | `xschem/nakiva_bias.sch` | `build/layout/nakiva_bias.gds` | `build/extracted/nakiva_bias.spice` | `build/layout/nakiva_bias.lef` | none, its currents are inside the blocks' entries |
| nakiva_ls | `xschem/nakiva_ls.sch` | `build/layout/nakiva_ls.gds` | `build/extracted/nakiva_ls.spice` | `build/layout/nakiva_ls.lef` | none, the model's control lines are logic |
| nakiva_order | `xschem/nakiva_order.sch` | `build/layout/nakiva_order.gds` | `build/extracted/nakiva_order.spice` | `build/layout/nakiva_order.lef` | none, the model's control lines are logic |

`make layout` builds every GDS and LEF and the stage's joined netlist. `signoff extract
signoff/CELL.toml` writes the sign-off's own extraction of a cell into `build/extracted/`,
the netlist that the chain simulates for every cell but the stage. The schematics are
netlisted into `build/xschem/` by `make netlists`. The real-number model of the whole IP is
`model/nakiva_vga_model.sv` (section Model).
