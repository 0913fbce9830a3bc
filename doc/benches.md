# Chain benches

The sign-off runs seven decks on the whole chain, each at the five corners, and the cm deck
also in 30 fixed-seed mismatch samples at tt. Every chain bench simulates every analog cell
as extracted layout, capacitance only: the drawn stage as its units joined (the stage's
note), the attenuator, buffer, bias cell, shifters and order cells as the sign-off's own
extraction of each, and the kit's buffers on CTL0 to CTL19 as the kit's layout extracted. Every chain deck includes `spice/nakiva_chain.spice`
and `benches/chain_fixture.inc`, which holds the supplies, IREF (10 uA from VDD in parallel
with 10 MOhm), the twenty kit buffers `sg13g2_buf_1` at VDDL that drive CTL0 to CTL19, the
chain itself, and the load of 2 pF in parallel with 10 kOhm between OUTP and OUTN. The input
comes from sources at 1.65 V through 500 Ohm a side. Each deck writes its data with
`wrdata`, and a Python script (`benches/*_post.py`, on the functions of
`benches/measure.py`) turns that data into the figures.

Block benches run in the sign-off as well. `benches/blocks/order_tb.sp` (in the chain's
configuration) steps the switch order cells' lines up and down on the extracted stage's
gates and prints each line's lead of the group over its segment (the order cell's note).
Each drawn cell's own configuration runs one block bench on that cell's extraction at tt,
ss_cold and ff_hot, and each is described in its cell's note:

| configuration | bench | row |
|---|---|---|
| `signoff/nakiva_stage.toml` | `benches/stage.sp` | stage_f_high, stage_dump_level |
| `signoff/nakiva_att.toml` | `benches/blocks/att_step_tb.sp` | att_tap_step |
| `signoff/nakiva_buf.toml` | `benches/blocks/buf_signoff_tb.sp` | buf_idd_q |
| `signoff/nakiva_bias.toml` | `benches/blocks/bias_tb.sp` | bias_copy_error |
| `signoff/nakiva_ls.toml` | `benches/blocks/ls_tb.sp`, at VDD of 3.0, 3.3 and 3.6 V | ls_delay |
| `signoff/nakiva_order.toml` | `benches/blocks/order_cell_tb.sp` | order_lead |

The benches that hold a code, ac, noise and hd3, set the buffers' inputs with
`benches/ctl_levels.inc`. It reads the decoder's table from `build/ctl_table.inc`, which
`tb/ctl_table.sv` writes by running `rtl/nakiva_dec.sv` through every code, so the benches
and the decoder cannot disagree. The code is the DC value of one source, `vcodev`, so a
deck moves through the codes with `alter` and no new parse. The cm deck reads the same
table, but takes its code from a DC sweep (see the failures below), and `cm_post.py` checks
every shifter output against the table at every code.

| bench | what it runs | figures |
|---|---|---|
| ac | AC from 1 kHz to 100 MHz at each code | gain_line_err_db, gain_abs_err_db, f_high_mhz, f_low_khz, step_8_9_db, and each code's gain and band edges |
| cm | one DC sweep that visits every code, each operating point starting from the last, or from gmin stepping where Newton does not reach it (Failures met) | cm_shift_mv, the spread and level of each stage output and OUT, the resistor current of each stage at r = 3, shifter_rail_miss_mv |
| noise | `.noise` at code 27, source resistors noiseless, sparse solver | vn_in_nv, and the twelve largest contributions referred to the input |
| hd3 | AC at 500 kHz for a first input level, a short trim transient, then the real transient with the input trimmed for 0.5 Vpp differential out, at the code that the row gives | hd3_dbc, vout_vpp, HD3 and swing at every block's output, and the echoed input_guess_v, trim_vout_vpp and input_peak_v |
| ramp | the decoder in d_cosim under Icarus, 1 ns edges on CLK and CODE, a code ramp from 0 to 27 with the tone's level stepping 3 dB a code, the clock in bursts | line_err_db, idd_ma, settle_us, glitch_mv, each code's gain |
| powerup | a transient from all supplies at 0 with no initial conditions: VDD ramps in 5 us from 1 us through 1 Ohm, VDDL in 5 us from 60 us, the clock gives three periods from 80 us, where the reset that RST_N holds acts, and three from 160 us, where RST_N is released with CODE at 27 (the run ends at 240 us); until the first clock edge the CTL lines hold the state that the parameter ctl_start gives (bit k for CTL k) | stage_cm_spread_mv, att_level_miss_mv, shifter_rail_miss_mv, idd_ma (code 27, idle), att_level_min_v, att_level_max_v, and every stage's and OUT's common mode and the supply current over the last 5 us before VDDL rises, the first clock edge, the release and the end |
| step | no signal; every CTL line moves on one 0.2 ns edge through the kit's buffers, from code 18 to 19 at 1 us and back at 4 us, or from 8 to 9 (the parameter boundary), and the run ends at 7 us | out_cm_mv, stage_cm_mv, and the excursion of S1, S2, S3 and OUT on each step, up and down, with its sign |

Three command benches run in the chain's configuration besides the decks:

| bench | what it runs | figures | note |
|---|---|---|---|
| model | `model/bench.py`: the stage, attenuator and buffer alone at this corner (operating points, DC transfer, AC, noise at 500 kHz), the corner's table from them, the real-number model in Icarus at the 28 codes with a 500 kHz tone, and its own AC run of the transistor chain at the same codes, with the stage extracted | gain_err_db, gain_err_code, and the model's and the chain's band edges, output common mode and noise at code 27 | the model's note |
| logic | `tb/logic.sh`: the decoder's self-checking testbench around the model, and the reset test, in Icarus (`no_corners`) | failures, reset_unknowns, release_unknowns | the decoder's note |
| flow | `flow/run.sh`: the decoder through the kit's stock OpenROAD flow with a 20 ns clock, timed at the flow's slow and fast corners with a 5 % derate (`no_corners`) | violations, setup_slack_ns, hold_slack_ns, and the density markers counted apart | the decoder's flow note |

The code-step bench (`benches/codestep.sp`, in `benches/codestep.toml`) runs outside CI
through `make codestep`; its definitions and results are in the code-step bench's note.

Some definitions, so that the figures can be checked:
- A gain line error is the largest distance of the 28 gains from a line of 3 dB a code whose
  offset is fitted by least squares.
- The power-up bench's stage_cm_spread_mv is the largest spread of the three stages' output
  common modes, each a mean over a phase's last 5 us, over the four phases; att_level_miss_mv
  is the largest distance of an attenuator output from the centre of its own string (the
  mean of the string's two follower ends, since its halves are equal and the taps drive
  only gates) over the same windows; shifter_rail_miss_mv is the largest distance of a shifter output from
  its nearer rail after the reset and after the release.
- Band edges are the frequencies where the gain has fallen 3 dB below the largest gain of the
  sweep, searched outward from that maximum and interpolated on a log axis. A sweep that does
  not reach them fails, and so does a band that leaves out 500 kHz. step_8_9_db is the gain
  step across S1's degeneration switch, and its name follows the decoder's table (the codes
  on either side of the first code with S1 at h = 1).
- cm fails when any shifter output sits more than 50 mV from its rail.
- The noise contributions come from ngspice's rms noise of each device over a 20 kHz band
  around 500 kHz. A negative contribution fails the run.
- HD3 is the third harmonic over the fundamental, from a fit of whole periods (5 periods
  after 15 us) on an evenly resampled record. The output must be within 1 % of 0.5 Vpp, or
  `hd3_post.py` fails. Because the chain compresses, an input set from the small-signal gain
  alone leaves the output low, so the deck trims its input in the same run. A first transient
  of 12 us on a 20 ns step gives the output's fundamental over the two periods from 8 us, the
  input is scaled once, and the circuit is reset for the real transient. The trim uses vector
  sums on a linearized record instead of `meas`, because a failed `meas` keeps an old value,
  while an empty window here stops the run with a division by zero.

  | deck at ff_hot, code 0 | vout_vpp | hd3_dbc | CPU time |
  |---|---|---|---|
  | input from the small-signal gain only | 0.4931 | -46.85 | 57 s |
  | short trim (the deck as it is) | 0.4995 | -46.61 | 62 s |
  | trim on the full record and step | 0.4998 | -46.60 | 112 s |

  These come from the schematic with `python3 benches/run_deck.py benches/hd3.sp --process ff
  --temp 85 --vdd 3.6 --vddl 1.32 --res bcs --cap bcs --param code=0` (folders
  /tmp/nakiva-hd3/time_old_ffhot_c0, time_new_ffhot_c0 and full_ffhot_c0), all on the
  decoder table of this revision. The first row ran the previous deck, which set its input
  from the AC gain, and the last added `--param trim_step=4n --param trim_start=15u --param
  trim_periods=5`.
- In the ramp, CODE moves at every 5 us, on a falling edge of the 2 MHz clock, and CTL
  follows 0.75 us later on the second rising edge. The clock runs only in bursts, two rising
  edges after each code edge and the falling edge at the next, since every clock edge cuts
  the time step and the chain sees the clock only through CTL. Each code's gain is read
  over one period from 2.75 us after the code's edge, a fit of the tone with a straight line beside it. The deck echoes its
  dwell and the delay to CTL, and `ramp_post.py` takes both from the log. idd_ma is the largest
  mean supply current over those windows. settle_us is the longest time after CTL moves
  until the output stays within 10 % of its amplitude of the steady tone that it holds in
  the window. glitch_mv is the largest excursion of the output common mode within 1.5 us
  of a code's edge, from its mean over the microsecond before.

- In the step bench, each excursion is the largest distance of a common mode from its
  mean over the 0.5 us before the edge, within 2.5 us after it, with its sign. The script
  first checks that the CTL lines hold the first code's word 20 ns before the edge and the
  second's 20 ns after it, so a step that did not happen fails. out_cm_mv is the largest at
  OUT over both edges, and stage_cm_mv the largest at S1, S2 and S3.

`tests/test_measure.py` and `tests/test_posts.py` hold each of these to signals with known
answers and to missing or garbled input.

## Failures met on the benches

- **Floating taps at the operating point.** d_cosim gives all its outputs low at the
  operating point, before the decoder's reset has acted, so no attenuator tap was on, the
  next stages' gates floated and the operating point failed. The ramp held the stage
  inputs at 1.65 V with `.ic` until the transient started. The attenuator now selects tap 3
  whenever none of T0 to T2 is high (nakiva_att design note, section Power-up and reset),
  and the ramp runs without `.ic`: `signoff sim signoff/nakiva.toml ramp --corner tt` gave
  line_err_db 0.1985 dB and idd_ma 0.9618 mA on the schematic, against 0.199 dB and
  0.961 mA with `.ic`.
- **Timestep too small at a clock edge.** With a 10 MHz clock and 0.1 ns bridge edges the
  ramp stopped at 16 us with ngspice's timestep too small at a shifter's latch. The bridge
  edges are now 0.5 ns.
- **Ramp too slow.** The first ramp with a 10 MHz clock and 8 us dwell took 13 minutes at
  tt, because every clock edge cuts the time step. The clock is now 2 MHz and the dwell
  5 us. Then at ss_cold the ramp still ran out of its 15 minutes in CI: ngspice's default
  sparse solver spent 60 of 97 s factoring in the first 24 us of the ramp at ss_cold,
  against 3.5 s at tt, while the device evaluations took about the same time
  (`python3 benches/run_deck.py` on a copy of ramp.sp cut at 24 us, with ngspice's
  `rusage`, schematic). KLU factored the
  same part in 1.4 s, with the same figures, so the ac, cm, hd3 and ramp decks use KLU
  (`benches/solver.inc`).
- **Singular matrix with KLU.** In one of the 30 mismatch samples the cm deck's operating
  point failed with the node between RB1 and RB2 singular, and three more needed the
  transient fallback. A 1 TOhm shunt on every node (`rshunt`) let all of them converge,
  and left the ac figures at tt unchanged to four digits.
- **A failed measure keeps its value.** Every figure is computed in Python from the data
  that the deck writes, so a measure that finds nothing fails the script instead of
  printing an old value.
- **The decoder's unknown flops read as 0.** d_cosim starts every output at 0 and passes a
  change only, so the decoder's registers, unknown in Icarus until the reset acts, reach
  the bridges as 0 and never as unknown. The power-up deck therefore sets the CTL lines
  itself until the first clock edge, from its parameter ctl_start, and a run with every
  line high covers the other extreme. The Icarus model also resets only on a clock edge
  while RST_N is held low from the start, since it sees no falling edge of RST_N. A
  decoder with asynchronous reset flops resets as soon as VDDL is up, so the bench keeps
  the unknown state longer than the silicon would.
- **No decoder after an operating point.** Icarus starts once in an ngspice run. With
  reference operating points ahead of the transient, the transient's d_cosim reported no
  ports ("mismatched XSPICE/co-simulator input counts: 7/0") and CTL never moved; with them
  after it, the same warning came in the operating points, and the sign-off voids a run
  on it. The power-up bench therefore has no operating point. It compares the three stages
  with each other in every phase, since they are alike and their common mode does not
  depend on r, and each attenuator output with its own follower level.
- **A digital node and an analog node with one name.** ngspice names are not case
  sensitive, so the digital bridge inputs q0 to q19 and analog bridge outputs named Q0 to
  Q19 were one node each, and the decoder's outputs never reached the buffers. The analog
  side is now DEC0 to DEC19.
- **Levels read before the chain had settled.** VDDL rose at 20 us, so the window of the
  VDDL-low phase (15 to 20 us) began 9 us after VDD was up, under 1.5 time constants of the
  attenuators' couplings at ss_cold (6.4 us). While the level shifters' latches rested
  between their rails, the stages came up within 7.1 mV of each other at ss_cold; once the
  shifters held their outputs at the rails without VDDL, S3 came up about 20 mV below S1
  and was still rising by about 1 mV/us in the window, and powerup_levels read 20.2 mV at
  ss_cold, 18.8 mV at ss_hot and 14.0 mV at tt (CI run on a clean clone of commit
  9b08bfe). Cause: the phase was shorter than the settling that it was meant to follow.
  Fix: every event after VDD is 20 us later, so the window begins 29 us (4.5 time
  constants at ss_cold) after VDD is up. `signoff sim signoff/nakiva.toml powerup` with
  the later events read 9.79 mV at ss_cold (both starting states), 7.54 mV at ss_hot,
  3.54 mV at tt and 2.60 mV at ff_cold (CTL starting low), and 1.95 mV at ff_hot (CTL
  starting high). The row and its limit are unchanged.
- **Levels read before the attenuators had settled, again.** With every cell extracted,
  powerup_levels read 9.998 mV at ss_cold (CTL starting low) against its 10 mV, from 9.79 mV
  with only the stage drawn. The VDDL-low window still fell inside the attenuators' power-up
  settling: at ss_cold their outputs came down from 2.3 V towards their 1.776 V level with a
  time constant of about 8 us (the gate bias through the rhigh chains), were still 14 mV
  high at 40 us, and S3, whose tails sit on A2's level, was still rising by 0.35 mV/us.
  The spread that the previous entry took for the stages' settled spread was this tail.
  Fix: every event after VDD is 20 us later again, so the window ends 54 us (about 6.5 time
  constants) after VDD is up. `signoff sim signoff/nakiva.toml powerup --corner ss_cold --at
  ctl_start=0` with every cell extracted then read 5.84 mV, and each run takes about 5 %
  longer. The row and its limit are unchanged.
- **A probe on a node that the extraction merges.** The deck read each string's centre
  `mid`, the node between the two halves' last units. The sign-off names an extracted
  cell's nets after the schematic where its LVS matches them, and the LVS merges series
  resistors, so `mid` had no name in the extracted attenuator and the run stopped on a
  missing vector. A label on the layout gave the name back but made `mid` a pin of the LEF,
  which the sign-off's LEF check refuses. The deck now takes the centre as the mean of the
  two follower ends, tap0_p and tap0_n, which is the same node voltage for equal halves with
  no current drawn at the taps (0.0207 mV for att_level_miss_mv with either at ss_cold).
- **Timestep too small as VDDL rises.** At ff_cold the power-up transient stopped at
  22.3 us with ngspice's timestep too small at node vdd, while all twenty shifters flip
  together. A node tolerance of 10 uV and a current tolerance of 10 pA (`vntol`, `abstol`)
  carried it through on the schematic stage, but with the extracted stage the sign-off's
  run at ff_cold stopped at the same point again. The chip's decoupling in the bench is now
  1 nF on VDD and 100 pF on VDDL (from 100 pF and 20 pF), which carries it through
  (`python3 benches/run_deck.py benches/powerup.sp --netlist
  nakiva_stage=build/extracted/nakiva_stage.spice` at ff_cold, which stopped before the
  change and ran through after it); a VDDL ramp four times slower did too.
- **The cm sweep's continuation lost to the dump path.** On the first drawn stage each
  point of the cm sweep converged from the last, and a run took 16 s at tt. With the
  stage's dump path, 22 of the 27 steps at tt are out of Newton's reach from the previous
  point, ngspice starts each of them over with gmin stepping, and a run takes 123 to 159 s
  at tt. In a DC sweep of one r line on the order cell and the extracted stage (a copy of
  the order bench, outside the project), Newton failed whenever the step moved current
  between a group's dump path and the output. None of these restored it: a shunt on the
  dump path's inner node, VGX held by a source, RH shorted, a node shunt of 1 GOhm or
  1 TOhm, ngspice's node damping, a larger iteration limit for the sweep's points, and node
  sets from the previous point. A 100 MOhm node shunt restored it in that block sweep but
  not in the chain, and with MX's gate at VDD every step converged. Cause: not found
  beyond that the cascode MX is in the loop. Fix: none yet; the deck keeps its order and
  its gmin stepping, whose factor of 5 between steps (from 20) took 15 % off the
  iterations with the figures unchanged to 1e-8.

## Run time

The plan gives CI 12,000 s of run time, summed over every bench run that the sign-off makes
(the planted faults' reruns included), and 30 minutes on an 8-core machine, so that a
2-core machine still ends within CI's 120-minute limit. `benches/run_times.py` prints each
run's wall time, from the sign-off's start file to its log, and the sum as its last line;
`make test` ends with it. No run was dropped to save time: every row keeps its corners,
codes and mismatch samples, and every fault stays.

| bench | runs | CI on commit 611cbd1: sum (s) | longest (s) | CI on commit 2bda32c: sum (s) | longest (s) | CI on commit 755ab79: sum (s) |
|---|---|---|---|---|---|---|
| cm | 35, and 5 for order_line3_swapped | 6,069 (the 35) | 222 | 6,715 | 201 | 5,691 |
| model | 5, and 5 for chain_line5_swapped | 5,837 for each five | 1,695 | 4,549 | 517 | 3,777 |
| ramp | 5 | 4,360 | 895 | 2,580 | 527 | 2,132 |
| hd3 | 10 | 3,593 | 421 | 2,048 | 236 | 1,621 |
| powerup | 10 | 6,000 | 632 | 1,455 | 161 | 1,265 |
| ac | 5 | 668 | 149 | 1,067 | 232 | 884 |
| step | 10 | (not yet a bench) | | 333 | 36 | 288 |
| order | 5 | 1,002 | 231 | 282 | 59 | 218 |
| noise | 5 | 1,767 | 989 (ss_hot, transient fallback) | 162 | 40 | 107 |
| flow, logic, stage | 1, 2 and 3 | | | 154 | 61 | 129 |
| all | | about 26,000 | | 19,342 | | 16,114 |

The first columns are those of the CI run on a clean clone of commit 611cbd1, which took
about 67 minutes while other runs shared the machine, so they read about 1.3 times high.
The next are the CI run on a clean clone of commit 2bda32c (`.ci/run` with an empty HOME),
which took 56 min 48 s with the machine to itself. The last column is the CI run on a
clean clone of commit 755ab79, whose cells and decks are those of 2bda32c: every figure
came out the same, and it took 47 min 5 s, with the machine to itself as well, so the same
runs vary by about 17 % from one CI run to the next. Both budgets were missed there.

The fifth and sixth attempts below brought both within the budget. The same benches in the
CI runs on clean clones of the three commits that made them, each with the machine to
itself:

| bench | CI on commit 7bf30a7: sum (s) | longest (s) | CI on commit 3fd034e: sum (s) | longest (s) | CI on commit 8c6cb2e: sum (s) | longest (s) |
|---|---|---|---|---|---|---|
| cm | 3,749 | 130 | 3,644 | 130 | 3,897 | 139 |
| model | 2,847 | 340 | 2,399 | 317 | 2,061 | 259 |
| ramp | 1,246 | 259 | 1,070 | 228 | 1,056 | 223 |
| hd3 | 883 | 105 | 818 | 94 | 1,029 | 125 |
| powerup | 734 | 81 | 668 | 77 | 701 | 84 |
| ac | 565 | 155 | 654 | 155 | 603 | 138 |
| step | 174 | 21 | 165 | 19 | 184 | 21 |
| order | 107 | 23 | 105 | 24 | 114 | 25 |
| noise | 75 | 18 | 68 | 15 | 89 | 21 |
| flow, logic, stage | 167 | 74 | 195 | 60 | 193 | 63 |
| all | 10,546 | | 9,783 | | 9,932 | |
| `.ci/run` | 33 min 56 s | | 29 min 21 s | | 28 min 26 s | |

The run on commit 8c6cb2e is the one that the README's results and the datasheet come
from. Its sum is 2,068 s under the 12,000 s, and it ended 94 s inside the 30 minutes. The
CI run on a clean clone of commit 1f34105, which added only records and the model's tables
from that run, took 9,625 s summed and 28 min 23 s, with both verdicts SIGNOFF PASS and
every row's worst figure the same.

Eight attempts were made:

1. Cheaper runs, on the first drawn stage (commits e1f0cdc, bfe7dda and 3f454f0). The cm
   deck became one DC sweep in which each code starts from the last; the noise deck got the
   node shunt, so that its operating point needs no transient fallback; the ramp and the
   power-up bench run their clock in bursts with a longer step limit between events;
   Icarus sees one rising edge per clock edge; HD3 runs on an 8 ns step, which gives the
   figures of a 4 ns one; the order bench limits its step to 100 ps; and the model's decks
   take no operating points beyond the AC analyses' own. At ss_cold on that stage, these
   took cm from 151 to 61 s (16 s at tt), powerup from 1097 to 338 s,
   ramp from 573 to 303 s, hd3 from 696 to 398 s, order from 137 to 37 s and ac from 153 to
   91 s (runs in /tmp/speed, outside the project). The model bench was left at 820 s.
2. The model's block noise with the node shunt (commit 2bda32c): each block's noise
   operating point took about 25 s of gmin stepping at tt, and about 5 s with the shunt,
   with the tables unchanged; the model bench at tt went from 663 to about 420 s.
3. The cm sweep on the present stage (commit 2bda32c). The dump path took away the
   continuation that the first attempt had bought (Failures met, above), so each cm run
   went back to about 160 s. The ways tried to restore it are listed there; none worked.
   A gmin factor of 5 between steps in place of 20, in the cm, ac and hd3 decks and the
   model's block and chain decks, took 15 % off the cm deck's iterations at tt, with its
   figures unchanged to 1e-8.
4. The cm sweep's control inputs ramped between codes (no commit: copies of the cm deck of
   `signoff sim signoff/nakiva.toml cm --corner tt` on commit 8f7431d, in /tmp/cmx outside
   the project, run with ngspice alone, one at a time or three together). In this order
   the step from code 27 to 26 turns one line, CTL10, and it already needs gmin stepping, so
   it is not the number of lines that a step turns. A sweep in steps of 0.01 code over codes
   27 to 24, with the buffers' inputs ramped linearly between codes, all together or one
   line after the other, still started each step over with gmin stepping (4 and 5 times
   against 4 for the plain sweep) and took 29 and 35 s against 21 s: the level shifter
   flips from rail to rail at one point of the ramp, however fine the ramp, so the stage's
   switch gates still step by 3.3 V. A sweep from code 27 started from node sets at its own
   solution converged there by Newton alone and then failed at code 26 with no fallback.
   Over the whole sweep at tt the sweep's iteration limit at 70, 100 and 150 (50 by
   default) took 104.5, 105.4 and 134.3 s against 106.3 s, with 22 gmin steppings each; a
   node shunt of 1 GOhm and 10 GOhm took 95.6 s and 112.7 s with 22 and 21; source
   stepping and the older fixed gmin stepping, in place of the dynamic one, did not find
   the first point. ngspice's counters (`rusage all`) over codes 27 to 24 give 1,709
   iterations, about 430 for each point that starts over, and 85 % of the analysis time
   in loading the devices: each iteration of the chain costs about 11.5 ms. Nothing was
   changed. The model bench's chain AC runs are the same kind of work: each of its 28
   codes is an operating point found from nothing.
5. A cheaper iteration of the chain (commit 7bf30a7). The three extracted stages held
   1,152 of the chain's 1,756 transistors, one line for each drawn unit. The chain benches
   now simulate the extraction with each set of identical units joined into one kit
   transistor of m units, and each net's junction area kept (the stage's note, Simulation
   netlist): 141 transistors for the three stages. A copy of the cm deck at tt on commit
   8f7431d, run with ngspice alone and the sign-off's own extraction joined the same way,
   took 65.5 s against 106 s, and `signoff sim signoff/nakiva.toml cm --corner tt` took
   2,566 s over its 31 runs against 3,778 s. The CI run on a clean clone of commit 7bf30a7
   took 10,546 s summed and 33 min 56 s, with both verdicts SIGNOFF PASS. The sum was met
   and the 30 minutes were not.
6. The configurations side by side and a shorter model sweep (commit 3fd034e). The
   sign-off gives each planted fault an equal share of the cores, two of eight for the
   chain's three faults, so the model bench's five reruns for chain_line5_swapped took three
   rounds of one model run each (793 s) while other cores stood idle. `make signoff` now
   starts both configurations together, so that the stage's configuration runs in that
   time, and the model's own sweep in Icarus starts at 10 kHz instead of 3.2 kHz, with at
   least one whole period a point instead of two (the model's Icarus run alone, on the tt
   table of the CI run on 7bf30a7, took 32 s against 44 s, with the model's band edges
   within 0.1 %). The CI run on a clean clone of commit 3fd034e took 9,783 s summed and
   29 min 21 s, with both verdicts SIGNOFF PASS. That run also showed the joined netlist's
   junction areas to be wrong (the stage's note, Design failures), and the extraction is
   now flattened first (commit 8c6cb2e), which put bw_high at ss_hot back at 3.556 MHz
   (`signoff sim signoff/nakiva.toml ac --corner ss_hot`). The CI run on a clean clone of
   that commit took 9,932 s summed and 28 min 26 s, with both verdicts SIGNOFF PASS.
7. The model bench's two paths side by side (commit 948cb11). The blocks, their table and
   the model run in the run folder while the transistor chain and its noise run in a folder
   of their own, in two threads of `model/bench.py`, each with one ngspice at a time. The
   bench at tt took about 160 s against about 230 s with the same figures, and the faults'
   phase, which the model fault's reruns set, fell from 563 to 344 s. The same commit drew
   every analog cell and gave each its own configuration, and `make signoff` ran all seven
   configurations side by side: the cells' runs then took two to four times as long as
   alone (the buffer's 45 s runs 132 s, the shifter's 30 s runs up to 127 s), the chain's
   spec phase grew from 1,061 to 1,189 s, and the sum came to 12,079 s, over its budget,
   in 26 min 14 s.
8. The cells' configurations before the chain's (commit eab3fc9). `make signoff` runs the
   six cell configurations side by side, and then the chain's alone; in CI the cells'
   runs had all ended 132 s after `.ci/run` started, its build and unit tests included. The CI run on a clean clone of that commit took 10,038 s summed over its 127 runs
   and 24 min 23 s, with every verdict SIGNOFF PASS and every figure as on 948cb11 (four
   HD3 figures at code 27 by 0.01 dB).

| bench | CI on commit 948cb11: sum (s) | longest (s) | CI on commit eab3fc9: sum (s) | longest (s) |
|---|---|---|---|---|
| cm | 3,924 | 166 | 3,456 | 122 |
| ramp | 1,589 | 330 | 1,401 | 294 |
| model | 1,407 | 176 | 1,349 | 179 |
| hd3 | 930 | 109 | 826 | 96 |
| powerup | 812 | 100 | 841 | 98 |
| ac | 976 | 219 | 525 | 120 |
| step | 183 | 21 | 167 | 19 |
| order (chain) | 121 | | 117 | |
| noise | 61 | 16 | 65 | 16 |
| flow, logic | 140 | 114 | 121 | 97 |
| stage (nakiva_stage) | 234 | 117 | 137 | 62 |
| att_step (nakiva_att) | 36 | 14 | 33 | 12 |
| buf (nakiva_buf) | 397 | 134 | 239 | 81 |
| bias (nakiva_bias) | 23 | 8 | 19 | 7 |
| ls (nakiva_ls) | 972 | 127 | 568 | 72 |
| order (nakiva_order) | 276 | 94 | 172 | 59 |
| all | 12,079 | | 10,038 | |
| `.ci/run` | 26 min 14 s | | 24 min 23 s | |

The run on commit eab3fc9 is the one that the README's results and the datasheet come
from. Its sum is 1,962 s under the 12,000 s, and it ended 5 min 37 s inside the 30 minutes.
Even there the six cell configurations share the cores with each other, so their runs read
about twice their time alone (the shifter's 9 runs 568 s against about 250 s).

The time-step limits of the first attempt were checked on the present design: each deck of
the CI run on commit 2bda32c at tt was run again from its own run folder with the finer
limit that it had before (copies in /tmp/ci/before, the same cells and corner, ngspice
run without the sign-off; the post scripts read both). The row figures:

| deck | step limit before, after | figure | before | after |
|---|---|---|---|---|
| hd3, code 0 | 4 ns, 8 ns | hd3_dbc, vout_vpp | -52.39 dBc, 0.5004 V | -52.39 dBc, 0.5004 V |
| hd3, code 27 | 4 ns, 8 ns | hd3_dbc, vout_vpp | -80.19 dBc, 0.5005 V | -80.17 dBc, 0.5004 V |
| ramp | 20 ns, 40 ns | line_err_db, idd_ma, settle_us, glitch_mv | 0.3545, 0.9667, 0.124, 14.68 | 0.3545, 0.9667, 0.124, 14.68 |
| powerup, CTL starting low | 100 ns, 250 ns | stage_cm_spread_mv, att_level_miss_mv, shifter_rail_miss_mv, idd_ma | 3.538, 0.0010, 0.965, 0.7955 | 3.537, 0.0010, 0.965, 0.7955 |
| order | 20 ps, 100 ps | lead_min_ns, edge_max_ns, kick_max_mv | 0.819, 0.554, 204.7 | 0.8195, 0.556, 205.2 |

Figures that moved by more than their printed resolution: in hd3 at code 27, hd3_dbc by
0.02 dB, vout_vpp by 0.1 mV and each block's own HD3 by up to 0.02 dB (S1's, near
-127 dBc, by 0.53 dB); in hd3 at code 0, S2's and S3's own HD3 by 0.01 dB; in the ramp,
23 of the 28 gains by 0.001 to 0.002 dB, the fitted line's offset, and glitch_mv at code 9
by 0.01 mV; in the power-up, stage_cm_spread_mv by 0.001 mV; in the order bench, 60 of its
67 figures, by up to 0.5 ps in a lead, 2 ps in an edge, 1.0 mV in a kick (GS2: 114.2 mV
before, 113.2 mV after) and 0.22 mV in a common-mode excursion. The least lead, which the
row order_lead reads, moved by 0.5 ps against its 300 ps limit.

Where the time goes now. The cm deck is 39 % of the sum, and nearly all of it is still gmin
stepping at the 22 codes of 27 that Newton does not reach from the previous code. The
continuation that the dump path took away (Failures met on the benches) has not come back, and finding
its cause would pay back most in that deck. The 30 minutes are the tighter budget. In the
run on 8c6cb2e the chain's rows took 1,113 s at eight runs at a time, and its three planted
faults 564 s after them, because each fault gets two of the eight cores and the model
bench's five reruns take three rounds of one model run each. The margin of 94 s is less
than the 17 % by which two CI runs of one commit differed before, so a CI run on a busier
machine can exceed it. A cell or mode added to CI must pay for its own time, and a
cheaper model run (its chain AC at 28 codes, each an operating point found by gmin
stepping) is the next place to find it.
