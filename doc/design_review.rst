Design review of the plan
=========================

The plan was reviewed once before any design work, by reviewers who had only the
specification, the locked limits and the plan, and who worked by reading and hand
calculation. The plan was fixed before design started. The table keeps each finding, what
was done about it, and the run that covers it now. "Schematic" means the run simulated the
xschem netlists with estimated wire loads; no block is drawn yet.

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
       every transistor over the signal record: 1.02 V in the signal path and 0.18 V in the
       bias (MGATE1, a DC node). Recorded in the buffer's design note. The hd3 row at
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
     - RS_big trimmed at tt so that the chain's step from code 5 to 6 is 3.06 dB; the rest of
       the line is resistor ratios.
     - Row gain_line at every corner in CI; the ac bench prints step_5_6_db.
   * - DR6
     - Code change 27 to 26 and 5 to 6: the wrong order of a group and its segment drops the
       stage output by 333 mV.
     - moderate
     - Each stage orders its own switches: a group is steered to the output before its
       segment opens, and a segment is shorted before its group leaves. Groups are steered,
       never switched off.
     - The ramp bench prints glitch_mv and glitch at codes 6 and 27. Corner runs of the
       ramp are in CI (row function).
   * - DR7
     - Settling after a code change: offset steps decay through the coupling (4 to 6.4 us).
     - moderate
     - Settling is quoted as measured. The ramp reads each code's gain in a window that
       starts 2 us after CTL moves, with a straight line fitted beside the tone.
     - The ramp bench prints settle_us, and settle at codes 6 and 27.
   * - DR8
     - CI time: 30 transient cm samples and five ramps overrun 30 minutes.
     - moderate
     - cm is a DC bench, 28 operating points with the code moved by one source; the ramp
       uses a 5 us dwell and a 2 MHz clock; the chain benches use KLU, which the default
       solver's pivoting at -40 C made necessary.
     - Each bench's time is printed by CI (``make test``). In the CI run of the README's
       results, with eight runs at a time, a cm sample took 33 to 59 s, over the plan's
       30 s, and a ramp 142 to 150 s a corner, within its 5 minutes. The whole run took
       about 8 and a half minutes.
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
     - The netlists were read for this; each design note lists its exceptions. The
       datasheet is still to come.
   * - DR12
     - Budget arithmetic of supply current and noise.
     - minor
     - Supply budget and noise split recomputed in the plan.
     - Rows idd (ramp) and noise in CI.
