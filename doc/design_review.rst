Design review of the plan
=========================

The plan was reviewed once before any design work, by reviewers who had only the
specification, the locked limits and the plan, and who worked by reading and hand
calculation. The plan was fixed before design started. The table keeps each finding, what
was done about it, and the run that covers it now. "Schematic" means the run simulated the
xschem netlists with estimated wire loads; "extracted" means the drawn stage's extraction
stood in for its schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - DR1
     - Buffer at ss_cold, 0.5 Vpp out: a level-shifted PMOS gate would have to reach 0.1 V at
       the negative peak, so its sink leaves saturation.
     - serious
     - The PMOS gate is coupled from the input through cap_cmim and biased through rhigh
       from a DC replica, corner below 20 kHz. No active device sits on a node that swings
       near VSS.
     - ``benches/blocks/buf_tb.sp`` at ss_cold (schematic) prints the least VDS - VDSAT of
       every transistor over the signal record: 1.009 V in the signal path and 0.164 V in
       the bias (MGATE1, a DC node), with the replica built from the stage's units. Recorded in the buffer's design note. The hd3 row at
       ss_cold runs in CI.
   * - DR2
     - Level shifter at ss, -40 C, VDD 3.6 V, VDDL 1.08 V (and sf): the pull-down's drive is
       set by VDDL, the PMOS pair's by VDD, so it can stick.
     - serious
     - The pull-downs sink at least twice the PMOS current at that crossing.
     - ``benches/blocks/ls_fight.sp`` and ``ls_tb.sp`` at both crossings (schematic): ratio
       3.04 (ss) and 3.01 (sf), flips both ways in 2.0 to 2.7 ns. Recorded in the level
       shifter's design note. Not a CI row.
   * - DR3
     - Common-mode shift with mismatch at r = 3: any error in the 22/34 mirror ratio is
       multiplied by 1.83.
     - serious
     - Tails, groups, the NMOS leg and the PMOS leg are sized for a ratio sigma of 0.25 % or
       less (L of 11 um NMOS and 8 um PMOS, leg as large as a tail). The NMOS leg is
       cascoded so that its drain sits near the tails' drains.
     - Row cm_shift_mismatch in CI (30 samples at tt). The cm bench prints each stage's
       spread and resistor current at r = 3.
   * - DR4
     - HD3 at code 0, with S2 and S3 at h = 1, r = 0 and followers near gm/ID 16.
     - moderate
     - HD3 budgeted per block, attenuator followers at gm/ID of 8 or less (5.5 to 7.3 over
       the corners).
     - Row hd3 at codes 0 and 27 at every corner in CI, with HD3 printed at each block's
       output.
   * - DR5
     - Gain line at ss_cold and ff_hot: the degeneration step holds 1/gm and moves by about
       1 dB.
     - moderate
     - RS_big sized so that the degeneration step is somewhat larger than 3 dB, because
       every r step is about 0.1 dB short; the rest of the line is resistor ratios. The step
       now lies between codes 8 and 9 (finding R1) and reads 3.59 dB at tt in the CI run of
       the README's results (2.92 dB at ff_hot to 4.23 dB at ss_cold), with the stage
       extracted.
     - Row gain_line at every corner in CI; the ac bench prints step_8_9_db.
   * - DR6
     - Code change 27 to 26 and 5 to 6 (S1's degeneration step, now between codes 8 and 9):
       the wrong order of a group and its segment drops the stage output by 333 mV.
     - moderate
     - Each stage orders its own switches (the cell nakiva_order beside it): a group is
       steered to the output before its segment opens, and a segment is shorted before its
       group leaves. Groups are steered, never switched off.
     - The ramp bench prints glitch_mv and glitch at codes 6, 9 and 27; the order cell's
       bench prints each line's lead at the corners and crossings (its note). Corner runs of the
       ramp are in CI (row function).
   * - DR7
     - Settling after a code change: offset steps decay through the coupling (4 to 6.4 us).
     - moderate
     - Settling is quoted as measured. The ramp reads each code's gain in a window that
       starts 2 us after CTL moves, with a straight line fitted beside the tone.
     - The ramp bench prints settle_us, and settle at codes 6, 9 and 27. Finding R3 shows
       that settle_us reads near zero by construction.
   * - DR8
     - CI time: 30 transient cm samples and five ramps overrun 30 minutes.
     - moderate
     - cm is a DC bench, 28 operating points with the code moved by one source; the ramp
       uses a 5 us dwell and a 2 MHz clock; the chain benches use KLU, which the default
       solver's pivoting at -40 C made necessary.
     - Each bench's time is printed by CI (``make test``), the command benches (model,
       logic, flow) too. With the model, the decoder's bench and flow and two more planted
       faults added, the CI run on a clean clone of commit 0294654 (eight runs at a time
       on an 8-core machine) took 4019 s, over the 30-minute aim: the chain's spec
       rows 2525 s and its three planted faults 1440 s (the model fault reruns the model
       bench at all five corners). A model corner took 459 to 1066 s, a ramp 527 to 554 s,
       a power-up run 403 to 486 s, an hd3 run 173 to 249 s, a cm run 100 to 137 s.
       The first cut, on the schematic stage, took about 8 and a half minutes.
       The plan now gives CI 12,000 s summed over its runs and 30 minutes; the CI run on a
       clean clone of commit 2bda32c took 19,342 s and 56 min 48 s with no run dropped.
       With the stage's units joined in the chain benches and the configurations run side
       by side, the CI run on a clean clone of commit 8c6cb2e took 9,932 s and 28 min 26 s,
       within both, with 94 s to spare on the 30 minutes (the benches' note, Run time).
       With every analog cell drawn, each in its own configuration, and those run before
       the chain's, the CI run on a clean clone of commit eab3fc9 took 10,038 s and
       24 min 23 s.
   * - DR9
     - S1 at code 0, ss_cold, input common mode 1.5 V: the tail leaves saturation at the
       input peak.
     - moderate
     - Input common mode 1.65 V; the attenuators set their outputs from a replica of the
       stage's pair and tail, 1.53 to 1.78 V over the corners.
     - The stage's operating points at tt, ss_cold and ff_hot are in its design note (tail
       VDS 0.74 V against VDSAT 0.26 V at ss_cold). Row hd3 at code 0 in CI.
   * - DR10
     - Coupling corner: 1.2 MOhm with 3 pF gives 44 kHz.
     - minor
     - rhigh of about 1.4 MOhm with 3.04 pF: 37.8 kHz at tt, 62.6 kHz at ff_hot.
     - Row bw_low at every corner in CI.
   * - DR11
     - Gates that see 3.6 V at the fast corners.
     - minor
     - L of at least 0.6 um (NMOS) and 0.5 um (PMOS) on every gate that swings to VDD. The
       buffer's followers and the shifters' pull-downs are shorter; their gates never reach
       VDD.
     - The netlists were read for this; each design note lists its exceptions, and the
       datasheet states the stress and the exceptions (Gate stress).
   * - DR12
     - Budget arithmetic of supply current and noise.
     - minor
     - Supply budget and noise split recomputed in the plan.
     - Rows idd (ramp) and noise in CI.

Review of the first cut
=======================

The first whole chain was reviewed once more after it met every row with a bench on the
schematic at the five corners. The review read the netlists, benches and measurement
scripts, ran short decks of its own, reran every row at five crossing corners, and compared
the ac bench with a plain transient Fourier measurement (within 0.005 dB at 15 points). No
serious fault was shown, and no limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - R1
     - HD3 at ff_hot is worst at code 6, -41.8 dBc, where S1 runs at h = 1, r = 0 with a
       1.15 Vpp output. The hd3 bench set its input from the small-signal gain, so the output
       came out at 0.488 Vpp.
     - moderate
     - The hd3 bench trims its input in the same run so that the output is 0.5 Vpp within
       1 %, and its script fails outside that. The decoder keeps S1 at r = 3 whenever h = 1:
       codes 6 to 8 take A1 tap 2 and S2 r = 1 to 3, and S1's degeneration step moves to
       between codes 8 and 9.
     - Row hd3 at codes 0 and 27 in CI. ``make hd3-codes`` (codes 0, 6, 7, 8, 9 and 27 at
       the five corners, outside CI), results in the stage's note. ``tb/ctl_table.sv`` stops
       the build if a code's planned gain is wrong or S1 runs at h = 1 below r = 3.
   * - R2
     - Each load segment was one rppd bar; twelve 12.1 um units read 2.05 % more than one bar
       of the same length, so the drawn stage would sit 17 mV lower and 0.17 dB higher, and
       the buffer replica off it. RS_big and RS_small shared no unit.
     - moderate
     - The stage schematic is built from the units that the layout draws (34 load units a
       side, RS_big and RS_small from one unit, dummies, MOS arrays as unit fingers), the
       buffer replica from 51 load units, and the stage is drawn and extracted.
     - ac and cm at tt before and after, in the stage's note (+0.16 dB and -16 mV a stage).
       LVS and the extracted stage in every chain bench (``signoff/nakiva_stage.toml``,
       ``signoff/nakiva.toml``).
   * - R3
     - settle_us reads 0.02 to 0.03 us by construction; the largest common-mode excursion is
       147.6 mV at ss_hot, code 18 to 19, against the plan's 50 mV; the ramp only counts up.
     - moderate
     - A code-step bench (``benches/codestep.sp``, ``make codestep``) steps the code up and
       down across 5/6, 8/9, 17/18, 18/19 and 26/27 with the decoder acting, references
       settling to a final window 22 us after the edge, and watches S1, S2, S3 and OUT and
       the differential step, at the five corners and in three mismatch samples at tt.
       Settling is 3.91 us at worst (ss_cold, 9 to 8), inside the plan's 13 us. The glitch
       at OUT is not cut but stated: up to +181.0 mV at ss_hot on 18 to 19 (S3 r 0 to 1),
       +87.1 mV at tt and up to 88.8 mV in the samples, above 20 mV for 12 to 17 ns. It is
       the order cell's intended order (group steered in before the segment opens, DR6)
       seen at S3, which drives the buffer directly; the ways to cut it in the order cell
       are in the bench's note.
     - The code-step bench's note and the datasheet, from one run of ``make
       codestep`` on the present design; the stretch rows codestep_cm and
       codestep_cm_mismatch print the 50 mV budget as missed.
   * - R4
     - With every T line low (power-up, or VDDL not yet up) no attenuator tap is on and the
       next stage's gates float; the ramp needed .ic.
     - moderate
     - Tap 3 is the attenuator's default whenever none of T0 to T2 is high, decoded in the
       cell by two small gates, so every output keeps its DC path. The reset requirement is
       stated in the README and the attenuator's note, and the ramp runs without .ic.
     - Rows powerup_levels and powerup_att_level of ``signoff/nakiva.toml`` (the power-up
       bench at every corner, CTL lines starting all low and all high); the rows function and
       function_tt (the ramp without .ic); ``benches/blocks/att_tb.sp`` with no tap and with
       every line low.
   * - R5
     - Band edges were taken 3 dB below the 500 kHz gain, not below the passband maximum.
     - minor
     - Both edges are referenced to the largest gain of the sweep; the ac script fails if
       the band so found leaves out 500 kHz.
     - ``tests/test_measure.py``: responses peaking off 500 kHz, above and below it.
   * - R6
     - Absolute gain moves with the corner (code 27: 78.09 dB at ss_cold, 72.07 dB at
       ff_hot), because 1/gm follows mobility and temperature at a fixed IREF.
     - minor
     - No row is affected, and the gain is not trimmed. The datasheet gives the absolute
       gain at every code and corner, with its least and greatest value per code.
     - The datasheet's absolute-gain table, written by ``make datasheet`` from the ac
       bench's run folders of a whole sign-off run (the run is named in the datasheet).
   * - R7
     - This table's DR5 row quoted a 3.06 dB step where the stage's note gave 3.43 dB;
       supply current moves from 0.79 to 0.96 mA over the codes.
     - minor
     - DR5 corrected above. The datasheet gives the supply current over the codes from the
       ramp bench at every corner.
     - The datasheet's supply-current table (``make datasheet``); reading at the next
       review.

Review of the drawn stage and the model
=======================================

Once the stage was drawn and every row was met with its extraction in the chain, the whole
design was reviewed again: every leaf netlist, the chain, the Magic script, the extraction,
the benches and their scripts, the model and the decoder were read, and an operating-point
survey was run at ss_hot. No locked row failed, and no limit was eased. The same review
found that CI took about 67 minutes on 8 cores, with about 26,000 s of run time summed over
its runs, and the review of the AGC plan that followed (its finding A3) asked for about 2.5
times less time a run, never fewer runs. The run-time work is in the benches' note, Run
time: the CI run on a clean clone of commit 8c6cb2e took 9,932 s summed and 28 min 26 s.
The other analog cells were drawn after this review, and the figures below name the CI run
on a clean clone of commit eab3fc9, in which every chain bench simulates every analog cell
as extracted layout.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - R8
     - A dumped group's drain sat one threshold above or below the output, not at its level,
       so steering the group in moved that charge into the output: OUT's common mode jumped
       by +181 mV at ss_hot on 18 to 19, and S1 and S2 by up to 376 and 380 mV on 8/9.
     - serious for the AGC, moderate now
     - Each group dumps through a cascode MX whose gate VGX comes from a replica of the load
       drop, so the dumped drain sits within 12.3 mV of the output at every corner; the order
       cell hands the group over on the segment's edge; S1's degeneration gate is slowed by
       an rhigh resistor; the steering switch is smaller; VGX is shielded from GB3. Each
       cause and its fix is in the stage's note, Code changes.
     - Rows step_out_cm (50 mV) and step_stage_cm (100 mV) of ``signoff/nakiva.toml`` at the
       five corners on 8/9 and 18/19, up and down, with every analog cell extracted: in the
       CI run on a clean clone of commit eab3fc9, at most 20.87 mV at OUT (ss_hot, 18/19)
       and 69.81 mV at S2 (ss_cold, 9 to 8); with only the stage drawn (commit 8c6cb2e),
       22.61 and 64.67 mV. ``make codestep``
       (the code-step bench's note) at the five corners and in three mismatch samples: at
       most 21.3 mV at OUT and 60.8 mV at S2 (on a checkout of commit 8c6cb2e). Its settling on 9 to 8 misses the plan's
       4 us at ss_cold (5.67 us), which stays open as ``codestep_settle``.
   * - R9
     - The noise deck had neither KLU nor the node shunt; at ss_hot its operating point ended
       in the transient fallback, and its figure, 14.20 nV/rtHz, came from a gain 0.36 dB
       below the ac bench's. The fallback cost 989 s.
     - moderate
     - The noise deck shunts every node as the other chain decks do (on the sparse solver,
       since KLU breaks ``.noise``), and ``noise_post.py`` fails on the fallback and on an ac
       point of the same deck that disagrees with the noise analysis.
     - Row noise at every corner in CI: in the CI runs on clean clones of commits 2bda32c and
       8c6cb2e, and on eab3fc9 with every cell extracted, every operating point converged
       without the fallback, 13.63 nV/rtHz at ss_hot.
       ``tests/test_posts.py`` feeds the script a
       log with the fallback and one with a disagreeing gain; both fail.
   * - R10
     - The datasheet gave an input common mode of 1.5 to 1.8 V, but every bench drove
       1.65 V; S1's tails have the least headroom at 1.5 V, code 0, ss_hot (DR9).
     - moderate
     - Every chain deck takes its input common mode as the parameter incm, and ``make incm``
       runs ac and cm, and hd3 at codes 0 and 27, at 1.5 and 1.8 V at the five corners.
     - The datasheet's input common-mode table, from ``make incm`` on the present design.
   * - R11
     - The model bench's output common-mode line compared two operating points of the same
       buffer at the same setting, so its agreement held by construction.
     - minor
     - The model's note says so; model_gain and the band edges and noise, which the model
       takes from block runs and the bench compares with the whole chain, are the lines that
       test it.
     - Reading; the model's note.
   * - R12
     - The chain drew 0.795 to 0.967 mA at tt over the codes against the plan's split of
       0.65 mA, and no table showed where the current went.
     - minor
     - A bench copies the chain net for net with a 0 V source in every block's VDD pin
       (``benches/blocks/current_tb.sp``, ``make current``), and the datasheet gives each
       block's current at codes 0 and 27 beside the split, and says where the excess lies.
       Nothing was cut: the excess is the stages' PMOS bias legs and dumped groups, which the
       gain steps and the common mode need.
     - The datasheet's supply-current table, from ``make current`` on the present design.
   * - R13
     - The layout fault pair_unit_side moves one unit to the other side, a count change that
       LVS catches, while nothing checked the layout's centroid claims themselves.
     - minor
     - The stage's note says what LVS checks, which unit orders were read in the script, and
       that the positions and the wiring's symmetry are not checked by any run.
     - Reading; the stage's note, Layout.

Latch-up reach of the drawn cells
=================================

A run of the kit's latch-up rule LU.b that judges every part of an active shape, made on a
clean checkout of commit 7fb9284, found N+Activ in two drawn cells more than 20 um from a
substrate tie, though the sign-off's DRC passed them (the kit's deck passes a whole shape
once any part of it reaches a tie).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - R14
     - The buffer's five 80/20 um mirror units had only a tap rail below them, and their
       tops lay 75.02 um from a tie; the stage's pair and MC lay up to 28.45 um from one
       (``make latchup`` on the drawn layouts of commit 7fb9284).
     - moderate
     - A tap column beside every mirror unit of the buffer, and a tap rail over the stage's
       pair, MD and MC (each cell's note, Layout). ``layout/latchup.py`` measures every
       part of N+Activ outside an n-well, and ``make test`` runs it on every drawn cell.
     - ``make latchup`` in the CI run on a clean clone of commit 640cfab: 18.98 um at most
       (nakiva_stage), 10.97 um in nakiva_buf. ``tests/test_latchup.py`` holds the measure
       to known distances, among them a long active that reaches a tie at one end only.
