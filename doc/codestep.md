# Code-step bench

The code-step bench changes the gain code by one step up and back down across each of the
five places where the decoder moves from one block to the next, and watches what the chain
does in the microseconds after CTL moves. It gives three figures for every step: how long the
output takes to settle, how far each stage's output common mode moves on the way, and how
large the gain step really is. It runs outside CI through `make codestep`, on the same chain,
corners and mismatch draws as the sign-off. Every analog cell is its extracted layout
(capacitance only), and the decoder's buffers are the kit's layout extracted, as in every
chain bench.

## What the bench runs

`benches/codestep.sp` takes one parameter, `boundary`, the lower code of the pair. One run
holds that code, steps to the next code up, and comes back:

| time (us) | CODE | what happens |
|---|---|---|
| 0 to 16 | boundary | reset on the first clock edge, the decoder at the low code from 1.25 us |
| 16 | boundary + 1 | CODE moves on a falling clock edge, CTL follows at 16.75 us |
| 46 | boundary | CODE moves back, CTL follows at 46.75 us |
| 76 | | end of the record |

The decoder is `rtl/nakiva_dec.sv` in d_cosim under Icarus, and its CTL lines reach the chain
through the kit's 1.2 V buffers in `benches/chain_fixture.inc`. CTL follows CODE on the
second rising edge of the 2 MHz clock, 0.75 us after the code's edge, because CODE passes
through both of the decoder's registers. The input is a 500 kHz tone from 500 Ohm a side,
held at one level for the whole run. Its level is set for 0.35 Vpp differential at the
output at the upper code's nominal gain (-6 + 3k dB), so the lower code gives about
0.25 Vpp. The absolute gain moves with the corner (design review, R6), and the largest
output of the run was 0.540 Vpp, at ss_cold.

These are the lines that move at each boundary, from the decoder's table:

| step | S1 | A1 | S2 | S3 | A2 | order cell lines that move |
|---|---|---|---|---|---|---|
| 5 to 6 | | tap 3 to 2 | r 2 to 1 | | | S2 line 2 |
| 8 to 9 | h 0 to 1 | tap 2 to 3 | r 3 to 0 | | | S2 lines 1, 2 and 3 |
| 17 to 18 | | | r 2 to 3 | | | S2 line 3 |
| 18 to 19 | | | | r 0 to 1 | | S3 line 1 |
| 26 to 27 | | | | r 2 to 3 | | S3 line 3 |

The bench has three details that a reader of the deck may not expect:

- **The operating point sits at the low code.** d_cosim gives 0 on every line at the
  operating point, which is code 0. A behavioural source between each bridge output and its
  buffer (HOLD, as in the power-up bench) shows the buffers the low code until the decoder
  gives that code itself at 1.25 us, so the run starts settled and needs no ramp from code 0.
- **The clock runs in bursts.** Every clock edge cuts the time step, while the chain sees the
  clock only through CTL. The clock therefore gives three periods at the start and three at
  each code change, and stays low in between. The deck also allows a time step of up to
  40 ns instead of the ramp's 20 ns. On a 16 us trial at tt both together took the run from
  102 s to 54 s and moved the gains by 0.001 dB and the excursions by less than 0.1 mV.
- **One threshold in the bridge.** With separate `in_low` and `in_high` the bridge passes an
  unknown value on each clock edge, and Icarus takes 0 to X and X to 1 as two rising edges.
  Both registers then load on one edge, and CTL followed CODE after 0.25 us instead of
  0.75 us (a decoder-only deck, CODE0 rising at 4.000 us, CTL0 rising at 4.253 us with the
  band and at 4.753 us without it). The bench's bridge has `in_low` equal to `in_high`.

## Definitions

Each segment of the run ends in a final window, the last four periods (8 us) before the next
code edge. After a step the window thus starts 22 us after the code's edge, or 21.25 us
after CTL moves. In the first segment it runs from 8 to 16 us.

| figure | definition |
|---|---|
| settle_A_B_us | time after CTL moves until the differential output stays within 10 % of the reference amplitude of the reference, which is the tone fitted over the final window plus the window's mean |
| cm_NODE_A_B_mv | largest distance of the node's common mode from its mean over the final window, anywhere from the code's edge to the end of that window, with its sign (positive toward VDD) |
| step_A_B_db | gain in the window after the step minus gain in the window before it, each a fit of the tone with a straight line beside it, output over input |
| step_err_A_B_db | step_A_B_db less the planned step, +3 dB going up and -3 dB going down |
| cm_ripple_mv | largest distance of any common mode from its own mean within a final window, the floor under every excursion |
| cm_excursion_mv, settle_us, step_err_db | the largest magnitude of each over both steps of the run |
| cm_out_excursion_mv | the largest magnitude of cm_out_A_B_mv over both steps, the figure of the plan's 50 mV budget at OUT |

NODE is s1, s2 or s3 (each stage's output pair, `xdut.S1P` and `xdut.S1N` and so on) or out
(OUTP and OUTN). The common mode is the mean of the pair. A and B are the codes before and
after the step, so settle_18_19_us is the step up from code 18.

`benches/codestep_post.py` fails when the output is not within 10 % of its reference over
its own window, when the record ends early, or when CTL is not at the word of its code in
each window, or is not still at the old word 20 ns before the moment the deck gives for CTL
and at the new word 20 ns after it. The expected words come from the decoder's table, which
the deck echoes into its log. `tests/test_codestep.py` holds the script to records with
known settling times, signed excursions and steps, and to missing or garbled input.

## Running it

`make codestep` runs
`signoff sim benches/codestep.toml codestep --at boundary=5,8,17,18,26 -j $(JOBS) --out build/codestep`
(two runs at a time unless `JOBS` says otherwise, as in `make codestep JOBS=3`),
which covers the five sign-off corners and mismatch samples 1 to 3 at tt, and writes the
tables below to `build/codestep.md`. `benches/codestep.toml` includes the chain's sign-off
configuration, so the corners, the extracted stage and the mismatch draws are the sign-off's
own, and it adds the bench and two printed rows that hold the excursion at OUT to the 50 mV
budget of the plan (stretch rows, which gate nothing). It lies outside `signoff/`, so `make
signoff` does not run it. The whole target is 40 runs; with `JOBS=3` it took about 25 minutes
on an 8-core machine that other runs shared (the run of the results below).

## Results

From `make codestep JOBS=8`, run on 2026-12-25 on the cells and benches of commit eab3fc9
(every analog cell extracted: the stage with its units joined, the attenuators, buffer,
bias cell, shifters and order cells as the sign-off's own extraction of each, and the kit's
buffers as the kit's layout), runs in build/codestep. The two tables are the target's own
output, build/codestep.md. The same target on commit 8c6cb2e, with only the stage drawn,
gave each corner's worst excursion within 5 mV and its longest settling within 0.45 us of
these; the mismatch samples draw differently with the new netlists.

The worst of each corner and sample, over all ten steps:

| run | largest CM excursion (mV) | at | largest at OUT (mV) | at | longest settling (us) | at | largest step error (dB) | at | largest vout (Vpp) |
|---|---|---|---|---|---|---|---|---|---|
| ff_cold | -61.3 | S2, 9 to 8 | -15.6 | 26 to 27 | 3.19 | 9 to 8 | +0.775 | 8 to 9 | 0.441 |
| ff_hot | -57.4 | S2, 9 to 8 | -15.4 | 18 to 19 | 5.63 | 9 to 8 | +0.119 | 27 to 26 | 0.276 |
| ss_cold | +61.2 | S2, 9 to 8 | +15.9 | 26 to 27 | 5.79 | 9 to 8 | +1.196 | 8 to 9 | 0.528 |
| ss_hot | +47.5 | S2, 9 to 8 | -20.0 | 18 to 19 | 4.23 | 9 to 8 | +0.384 | 8 to 9 | 0.335 |
| tt | +52.5 | S2, 9 to 8 | -13.1 | 18 to 19 | 3.75 | 9 to 8 | +0.564 | 8 to 9 | 0.384 |
| tt, sample 1 | +59.7 | S2, 9 to 8 | -13.0 | 18 to 19 | 2.99 | 9 to 8 | +0.574 | 8 to 9 | 0.383 |
| tt, sample 2 | +63.7 | S2, 9 to 8 | -14.4 | 18 to 19 | 2.75 | 9 to 8 | +0.602 | 8 to 9 | 0.395 |
| tt, sample 3 | +50.6 | S2, 9 to 8 | -16.3 | 18 to 19 | 3.15 | 9 to 8 | +0.600 | 8 to 9 | 0.386 |

Every step of every run:

| run | step | settle (us) | S1 (mV) | S2 (mV) | S3 (mV) | OUT (mV) | step (dB) | step error (dB) |
|---|---|---|---|---|---|---|---|---|
| ff_cold | 5 to 6 | 0.04 | -0.9 | +19.6 | -0.3 | -0.3 | +3.066 | +0.066 |
| ff_cold | 6 to 5 | 0.05 | -2.1 | -25.2 | +0.7 | +0.8 | -3.065 | -0.065 |
| ff_cold | 8 to 9 | 0.45 | +22.6 | +43.8 | -1.0 | +0.7 | +3.775 | +0.775 |
| ff_cold | 9 to 8 | 3.19 | -40.5 | -61.3 | -4.3 | -4.2 | -3.774 | -0.774 |
| ff_cold | 17 to 18 | 0.03 | -0.1 | -20.0 | -1.1 | -0.8 | +2.904 | -0.096 |
| ff_cold | 18 to 17 | 0.02 | -0.0 | -7.6 | +0.8 | +0.8 | -2.903 | +0.097 |
| ff_cold | 18 to 19 | 0.01 | +0.0 | +0.1 | -16.2 | -14.3 | +2.978 | -0.022 |
| ff_cold | 19 to 18 | 0.01 | +0.0 | +0.1 | +11.4 | +10.2 | -2.977 | +0.023 |
| ff_cold | 26 to 27 | 0.02 | -0.0 | -0.1 | -18.4 | -15.6 | +2.908 | -0.092 |
| ff_cold | 27 to 26 | 0.01 | +0.0 | -0.0 | -6.6 | -6.8 | -2.907 | +0.093 |
| ff_hot | 5 to 6 | 0.05 | -1.1 | +18.9 | -0.4 | -0.2 | +3.081 | +0.081 |
| ff_hot | 6 to 5 | 0.05 | -1.8 | -24.5 | +0.8 | +0.8 | -3.081 | -0.081 |
| ff_hot | 8 to 9 | 0.62 | +28.4 | +39.9 | -1.2 | -0.9 | +2.893 | -0.107 |
| ff_hot | 9 to 8 | 5.63 | -51.9 | -57.4 | -3.1 | -2.9 | -2.893 | +0.107 |
| ff_hot | 17 to 18 | 0.03 | -0.1 | -18.7 | -1.0 | -0.8 | +2.886 | -0.114 |
| ff_hot | 18 to 17 | 0.02 | -0.0 | -9.7 | +0.7 | +0.6 | -2.885 | +0.115 |
| ff_hot | 18 to 19 | 0.02 | +0.0 | +0.0 | -16.9 | -15.4 | +2.966 | -0.034 |
| ff_hot | 19 to 18 | 0.01 | +0.0 | +0.0 | +14.7 | +13.2 | -2.966 | +0.034 |
| ff_hot | 26 to 27 | 0.03 | -0.0 | -0.1 | -17.8 | -14.9 | +2.882 | -0.118 |
| ff_hot | 27 to 26 | 0.01 | +0.0 | -0.0 | -8.7 | -8.9 | -2.881 | +0.119 |
| ss_cold | 5 to 6 | 0.05 | -1.0 | +17.2 | -0.3 | -0.4 | +3.062 | +0.062 |
| ss_cold | 6 to 5 | 0.05 | -1.5 | -19.2 | +0.2 | -0.5 | -3.061 | -0.061 |
| ss_cold | 8 to 9 | 0.17 | +11.7 | +29.3 | -1.1 | +1.0 | +4.196 | +1.196 |
| ss_cold | 9 to 8 | 5.79 | -24.9 | +61.2 | -5.3 | -7.3 | -4.195 | -1.195 |
| ss_cold | 17 to 18 | 0.04 | +0.0 | +18.5 | -2.0 | -1.6 | +2.900 | -0.100 |
| ss_cold | 18 to 17 | 0.03 | -0.0 | -9.9 | +1.3 | +1.1 | -2.899 | +0.101 |
| ss_cold | 18 to 19 | 0.02 | +0.0 | +0.1 | -14.0 | -12.2 | +2.983 | -0.017 |
| ss_cold | 19 to 18 | 0.01 | +0.0 | +0.1 | +12.2 | +11.2 | -2.982 | +0.018 |
| ss_cold | 26 to 27 | 0.04 | +0.0 | +0.0 | +16.0 | +15.9 | +2.907 | -0.093 |
| ss_cold | 27 to 26 | 0.02 | +0.0 | -0.0 | -8.3 | -8.4 | -2.903 | +0.097 |
| ss_hot | 5 to 6 | 0.05 | -1.3 | +17.1 | -0.5 | -0.3 | +3.074 | +0.074 |
| ss_hot | 6 to 5 | 0.06 | -1.2 | -19.3 | +0.3 | +0.4 | -3.073 | -0.073 |
| ss_hot | 8 to 9 | 0.15 | +14.6 | +32.1 | -1.4 | -1.1 | +3.384 | +0.384 |
| ss_hot | 9 to 8 | 4.23 | -32.1 | +47.5 | -3.9 | -3.9 | -3.383 | -0.383 |
| ss_hot | 17 to 18 | 0.05 | +0.0 | +16.6 | -1.8 | -1.5 | +2.884 | -0.116 |
| ss_hot | 18 to 17 | 0.04 | -0.0 | -8.6 | +1.0 | +0.9 | -2.884 | +0.116 |
| ss_hot | 18 to 19 | 0.02 | +0.0 | +0.1 | -22.3 | -20.0 | +2.975 | -0.025 |
| ss_hot | 19 to 18 | 0.01 | +0.0 | +0.1 | +17.7 | +16.1 | -2.974 | +0.026 |
| ss_hot | 26 to 27 | 0.03 | +0.0 | +0.0 | +14.5 | +14.8 | +2.888 | -0.112 |
| ss_hot | 27 to 26 | 0.02 | +0.0 | -0.0 | -7.4 | -7.9 | -2.884 | +0.116 |
| tt | 5 to 6 | 0.05 | -1.1 | +17.6 | -0.3 | -0.3 | +3.069 | +0.069 |
| tt | 6 to 5 | 0.05 | -1.6 | -21.0 | +0.5 | +0.6 | -3.068 | -0.068 |
| tt | 8 to 9 | 0.12 | +18.1 | +34.1 | -1.1 | -0.8 | +3.564 | +0.564 |
| tt | 9 to 8 | 3.75 | -35.6 | +52.5 | -4.4 | -4.3 | -3.563 | -0.563 |
| tt | 17 to 18 | 0.04 | -0.0 | -15.8 | -1.5 | -1.2 | +2.898 | -0.102 |
| tt | 18 to 17 | 0.03 | -0.0 | -8.7 | +1.0 | +0.9 | -2.897 | +0.103 |
| tt | 18 to 19 | 0.02 | +0.0 | +0.1 | -14.6 | -13.1 | +2.978 | -0.022 |
| tt | 19 to 18 | 0.01 | +0.0 | +0.1 | +13.5 | +12.3 | -2.977 | +0.023 |
| tt | 26 to 27 | 0.03 | +0.0 | -0.0 | -14.6 | +12.5 | +2.901 | -0.099 |
| tt | 27 to 26 | 0.02 | +0.0 | -0.0 | -7.7 | -7.9 | -2.898 | +0.102 |
| tt, sample 1 | 5 to 6 | 0.05 | -1.1 | +16.8 | -0.4 | -0.5 | +3.075 | +0.075 |
| tt, sample 1 | 6 to 5 | 0.05 | -1.6 | -19.1 | +0.4 | +0.5 | -3.074 | -0.074 |
| tt, sample 1 | 8 to 9 | 0.14 | +18.2 | +33.3 | -1.4 | -1.1 | +3.574 | +0.574 |
| tt, sample 1 | 9 to 8 | 2.99 | -35.8 | +59.7 | -4.4 | -3.8 | -3.574 | -0.574 |
| tt, sample 1 | 17 to 18 | 0.04 | -0.0 | +16.4 | -1.5 | -1.1 | +2.896 | -0.104 |
| tt, sample 1 | 18 to 17 | 0.03 | -0.0 | -10.2 | +0.8 | +0.9 | -2.895 | +0.105 |
| tt, sample 1 | 18 to 19 | 0.02 | -0.0 | -0.1 | -14.6 | -13.0 | +2.978 | -0.022 |
| tt, sample 1 | 19 to 18 | 0.01 | -0.0 | -0.1 | +13.0 | +11.8 | -2.977 | +0.023 |
| tt, sample 1 | 26 to 27 | 0.03 | -0.0 | -0.0 | -15.1 | +12.6 | +2.900 | -0.100 |
| tt, sample 1 | 27 to 26 | 0.02 | +0.0 | -0.0 | -8.2 | -8.0 | -2.898 | +0.102 |
| tt, sample 2 | 5 to 6 | 0.04 | -1.2 | +18.8 | -0.5 | -0.2 | +3.078 | +0.078 |
| tt, sample 2 | 6 to 5 | 0.04 | -1.5 | -19.2 | -0.2 | -0.3 | -3.077 | -0.077 |
| tt, sample 2 | 8 to 9 | 0.14 | +18.2 | +37.1 | -1.6 | -1.2 | +3.602 | +0.602 |
| tt, sample 2 | 9 to 8 | 2.75 | -35.6 | +63.7 | -5.0 | -4.5 | -3.602 | -0.602 |
| tt, sample 2 | 17 to 18 | 0.04 | +0.0 | +16.8 | -1.7 | -1.3 | +2.897 | -0.103 |
| tt, sample 2 | 18 to 17 | 0.03 | -0.0 | -9.7 | +0.7 | +0.8 | -2.896 | +0.104 |
| tt, sample 2 | 18 to 19 | 0.02 | -0.0 | -0.1 | -16.3 | -14.4 | +2.981 | -0.019 |
| tt, sample 2 | 19 to 18 | 0.01 | -0.0 | -0.1 | +13.1 | +11.8 | -2.980 | +0.020 |
| tt, sample 2 | 26 to 27 | 0.03 | +0.0 | -0.0 | -16.4 | -13.0 | +2.901 | -0.099 |
| tt, sample 2 | 27 to 26 | 0.02 | +0.0 | -0.0 | -7.2 | -7.8 | -2.898 | +0.102 |
| tt, sample 3 | 5 to 6 | 0.05 | -1.2 | +19.0 | -0.3 | -0.3 | +3.074 | +0.074 |
| tt, sample 3 | 6 to 5 | 0.05 | -1.6 | -22.8 | +0.4 | +0.5 | -3.073 | -0.073 |
| tt, sample 3 | 8 to 9 | 0.13 | +18.1 | +37.4 | -1.0 | +1.0 | +3.600 | +0.600 |
| tt, sample 3 | 9 to 8 | 3.15 | -35.6 | +50.6 | -4.7 | -4.8 | -3.599 | -0.599 |
| tt, sample 3 | 17 to 18 | 0.03 | -0.1 | -17.4 | -1.6 | -1.3 | +2.898 | -0.102 |
| tt, sample 3 | 18 to 17 | 0.03 | -0.0 | -7.2 | +1.0 | +0.9 | -2.897 | +0.103 |
| tt, sample 3 | 18 to 19 | 0.02 | -0.0 | +0.1 | -18.4 | -16.3 | +2.979 | -0.021 |
| tt, sample 3 | 19 to 18 | 0.01 | -0.0 | +0.1 | +12.2 | +10.9 | -2.977 | +0.023 |
| tt, sample 3 | 26 to 27 | 0.03 | -0.0 | -0.0 | -17.0 | -13.7 | +2.904 | -0.096 |
| tt, sample 3 | 27 to 26 | 0.02 | -0.0 | -0.0 | -7.6 | -8.2 | -2.900 | +0.100 |

Every run settled, and every CTL word was right in each window and moved at its moment.

- **Common mode at OUT.** The plan's budget is a 50 mV glitch at OUT on every step. It is
  met on every step at every corner and sample: the largest is -20.0 mV, at ss_hot on 18 to
  19, and 16.3 mV in the samples. The stretch rows print it: `row codestep_cm, met: 19.99 mV
  (at most 50) at ss_hot boundary=18.0` and `row codestep_cm_mismatch, met: 16.27 mV (at
  most 50) at tt boundary=18.0 sample 3`.
- **Common mode inside.** The largest stage excursion is 63.7 mV, at S2 on 9 to 8 in
  sample 2 (61.3 mV at ff_cold among the corners), where S1's degeneration and S2's three
  lines change together. S1 moves by at most 51.9 mV (ff_hot, 9 to 8). Every stage output
  stays within the 100 mV that the sign-off's step_stage_cm row asks.
- **Gain step.** Every step lies within 0.12 dB of 3 dB except 8 to 9, where the
  degeneration step reads 2.89 dB at ff_hot to 4.20 dB at ss_cold (the gain line's known
  term, design review DR5), as before.
- **Settling.** Every step other than 9 to 8 settles within 0.62 us (8 to 9 at ff_hot).
  On 9 to 8 it takes 3.19 to 5.79 us at the corners, 5.79 us at ss_cold and 5.63 us at
  ff_hot, and 2.75 to 3.15 us in the samples. With only the stage drawn (commit 8c6cb2e)
  the corners took 3.11 to 6.07 us and sample 1 of that draw 12.47 us. The plan's budget is
  4 us at ss_cold (architecture, Budgets), so it is missed at ss_cold, ss_hot (4.23 us) and
  ff_hot, where the first drawn stage settled in 3.91, 3.03 and 1.87 us. The records of the
  run on 2bda32c show why the settling is slow, though not yet what starts it: after 9 to 8
  the differential output carries an offset that decays over several microseconds, -53 mV
  at OUT in the first microsecond after CTL at ss_cold against a tone of 166 mV peak,
  -27 mV two microseconds later and -11 mV after four (means over 2 us windows of OUTP -
  OUTN in codestep_wave.txt of the run, read with numpy). That is the decay of the
  couplings (4 to 6.4 us, the plan's code-change row), so the step enters as a differential
  offset at S1 or S2 when S1's degeneration opens. The miss stands in the pending list
  (codestep_settle), with these figures.

## Before the dump replica

The first drawn stage dumped each current group at a level set by MX's own threshold, 0.43 V
above the output at ss_hot and 0.41 V below it at ff_cold, and its degeneration switch MH
had a bare gate. The same target on that design (run on 2026-12-23, level shifter with MN5
and MN6) gave these worsts:

| run | largest CM excursion (mV) | at | largest at OUT (mV) | at | longest settling (us) | at |
|---|---|---|---|---|---|---|
| ff_cold | -376.2 | S1, 9 to 8 | -78.7 | 18 to 19 | 2.39 | 9 to 8 |
| ff_hot | -350.9 | S1, 9 to 8 | +64.9 | 19 to 18 | 1.87 | 9 to 8 |
| ss_cold | +300.9 | S2, 9 to 8 | +133.8 | 18 to 19 | 3.91 | 9 to 8 |
| ss_hot | +380.5 | S2, 9 to 8 | +181.0 | 18 to 19 | 3.03 | 9 to 8 |
| tt | -298.9 | S1, 9 to 8 | +87.1 | 18 to 19 | 2.71 | 9 to 8 |
| tt, sample 1 | -297.9 | S1, 9 to 8 | +86.1 | 18 to 19 | 0.12 | 9 to 8 |
| tt, sample 2 | -300.1 | S1, 9 to 8 | +80.5 | 18 to 19 | 3.07 | 9 to 8 |
| tt, sample 3 | -299.0 | S1, 9 to 8 | +88.8 | 18 to 19 | 2.87 | 9 to 8 |

What set those excursions, and what the stage and the order cell now do about each, is in
the stage's note (Code changes). In short: the dumped drain sat far from the output, so
the output charged it when the group was steered back; MH's channel charge went into the
pair's sources when S1's degeneration switched; and the segment switch, the steering
switch and the group drains each moved charge at the moment the output was most exposed.
