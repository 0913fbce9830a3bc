# Code-step bench

The code-step bench changes the gain code by one step up and back down across each of the
five places where the decoder moves from one block to the next, and watches what the chain
does in the microseconds after CTL moves. It gives three figures for every step: how long the
output takes to settle, how far each stage's output common mode moves on the way, and how
large the gain step really is. It runs outside CI through `make codestep`, on the same chain,
corners and mismatch draws as the sign-off. The stage is its extracted layout (capacitance
only), and the attenuators, buffer, level shifters, order cells, bias and the decoder's
buffers are schematics, as in every chain bench.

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

From `make codestep JOBS=4`, run on 2026-12-25 on a checkout of commit 8c6cb2e (the stage
with the dump replica, the slowed degeneration switch and the VGX shield, extracted with its
units joined; the order cell that hands each group over on GB; other cells schematic), runs
in build/codestep. The two tables are the target's own output, build/codestep.md. The same
target on commit 2bda32c, with the stage's extraction at one line a unit, gave each corner's
worst figures within 1.2 mV and 0.04 us of these; the mismatch samples draw differently now.

The worst of each corner and sample, over all ten steps:

| run | largest CM excursion (mV) | at | largest at OUT (mV) | at | longest settling (us) | at | largest step error (dB) | at | largest vout (Vpp) |
|---|---|---|---|---|---|---|---|---|---|
| ff_cold | -60.8 | S2, 9 to 8 | -16.5 | 26 to 27 | 3.11 | 9 to 8 | +0.775 | 8 to 9 | 0.453 |
| ff_hot | -57.2 | S2, 9 to 8 | -16.5 | 18 to 19 | 6.07 | 9 to 8 | +0.117 | 27 to 26 | 0.283 |
| ss_cold | +57.6 | S2, 9 to 8 | +16.7 | 26 to 27 | 5.67 | 9 to 8 | +1.194 | 8 to 9 | 0.540 |
| ss_hot | +44.2 | S2, 8 to 9 | -21.3 | 18 to 19 | 4.11 | 9 to 8 | +0.383 | 8 to 9 | 0.342 |
| tt | +48.0 | S2, 9 to 8 | -13.9 | 18 to 19 | 3.63 | 9 to 8 | +0.563 | 8 to 9 | 0.393 |
| tt, sample 1 | -48.7 | S2, 9 to 8 | -16.4 | 18 to 19 | 12.47 | 9 to 8 | +0.523 | 8 to 9 | 0.387 |
| tt, sample 2 | -48.3 | S2, 9 to 8 | -16.4 | 18 to 19 | 3.79 | 9 to 8 | +0.570 | 8 to 9 | 0.386 |
| tt, sample 3 | +54.9 | S2, 9 to 8 | +15.2 | 26 to 27 | 3.43 | 9 to 8 | +0.595 | 8 to 9 | 0.399 |

Every step of every run:

| run | step | settle (us) | S1 (mV) | S2 (mV) | S3 (mV) | OUT (mV) | step (dB) | step error (dB) |
|---|---|---|---|---|---|---|---|---|
| ff_cold | 5 to 6 | 0.02 | +0.7 | +17.0 | +0.4 | +0.5 | +3.066 | +0.066 |
| ff_cold | 6 to 5 | 0.01 | -1.5 | -21.0 | +0.6 | +0.6 | -3.065 | -0.065 |
| ff_cold | 8 to 9 | 0.45 | +22.7 | +50.5 | -1.3 | -0.9 | +3.775 | +0.775 |
| ff_cold | 9 to 8 | 3.11 | -40.7 | -60.8 | -5.0 | -4.6 | -3.774 | -0.774 |
| ff_cold | 17 to 18 | 0.03 | -0.1 | -20.6 | -1.3 | -1.0 | +2.903 | -0.097 |
| ff_cold | 18 to 17 | 0.02 | -0.0 | -7.6 | +1.0 | +1.0 | -2.902 | +0.098 |
| ff_cold | 18 to 19 | 0.01 | +0.0 | +0.1 | -17.9 | -15.8 | +2.979 | -0.021 |
| ff_cold | 19 to 18 | 0.01 | +0.0 | +0.1 | +12.5 | +11.0 | -2.978 | +0.022 |
| ff_cold | 26 to 27 | 0.02 | +0.0 | -0.1 | -19.7 | -16.5 | +2.910 | -0.090 |
| ff_cold | 27 to 26 | 0.02 | +0.0 | -0.0 | -6.6 | -6.9 | -2.908 | +0.092 |
| ff_hot | 5 to 6 | 0.02 | +0.9 | +14.8 | -0.2 | +0.3 | +3.082 | +0.082 |
| ff_hot | 6 to 5 | 0.01 | -1.6 | -20.6 | +0.6 | +0.6 | -3.082 | -0.082 |
| ff_hot | 8 to 9 | 0.62 | +28.6 | +50.4 | -1.6 | -1.3 | +2.895 | -0.105 |
| ff_hot | 9 to 8 | 6.07 | -52.3 | -57.2 | -3.4 | -3.1 | -2.894 | +0.106 |
| ff_hot | 17 to 18 | 0.03 | -0.1 | -19.2 | -1.1 | -0.9 | +2.885 | -0.115 |
| ff_hot | 18 to 17 | 0.02 | -0.0 | -8.4 | +0.8 | +0.7 | -2.884 | +0.116 |
| ff_hot | 18 to 19 | 0.02 | +0.0 | +0.0 | -18.1 | -16.5 | +2.966 | -0.034 |
| ff_hot | 19 to 18 | 0.01 | +0.0 | +0.0 | +16.7 | +14.9 | -2.966 | +0.034 |
| ff_hot | 26 to 27 | 0.03 | +0.0 | -0.1 | -19.0 | -15.8 | +2.884 | -0.116 |
| ff_hot | 27 to 26 | 0.02 | +0.0 | -0.0 | -8.0 | -8.0 | -2.883 | +0.117 |
| ss_cold | 5 to 6 | 0.03 | -0.7 | +12.2 | +0.6 | +0.7 | +3.062 | +0.062 |
| ss_cold | 6 to 5 | 0.02 | -0.8 | -16.8 | -0.6 | -0.6 | -3.061 | -0.061 |
| ss_cold | 8 to 9 | 0.17 | +11.7 | +38.2 | -1.1 | +1.1 | +4.194 | +1.194 |
| ss_cold | 9 to 8 | 5.67 | -25.0 | +57.6 | -6.4 | -7.2 | -4.193 | -1.193 |
| ss_cold | 17 to 18 | 0.04 | +0.1 | +18.9 | -2.2 | -1.7 | +2.900 | -0.100 |
| ss_cold | 18 to 17 | 0.03 | -0.0 | -10.7 | +1.5 | +1.3 | -2.899 | +0.101 |
| ss_cold | 18 to 19 | 0.02 | +0.0 | +0.1 | -14.8 | -13.0 | +2.984 | -0.016 |
| ss_cold | 19 to 18 | 0.01 | +0.0 | +0.1 | +12.2 | +11.0 | -2.983 | +0.017 |
| ss_cold | 26 to 27 | 0.03 | +0.0 | +0.0 | +16.9 | +16.7 | +2.910 | -0.090 |
| ss_cold | 27 to 26 | 0.02 | +0.0 | -0.0 | -9.4 | -9.4 | -2.905 | +0.095 |
| ss_hot | 5 to 6 | 0.03 | -0.9 | +12.8 | -0.3 | +0.4 | +3.074 | +0.074 |
| ss_hot | 6 to 5 | 0.02 | -0.9 | -16.4 | +0.4 | +0.4 | -3.073 | -0.073 |
| ss_hot | 8 to 9 | 0.14 | +14.6 | +44.2 | -1.6 | -1.2 | +3.383 | +0.383 |
| ss_hot | 9 to 8 | 4.11 | -32.4 | +43.3 | -4.4 | -4.4 | -3.382 | -0.382 |
| ss_hot | 17 to 18 | 0.04 | +0.0 | +17.1 | -1.9 | -1.6 | +2.884 | -0.116 |
| ss_hot | 18 to 17 | 0.03 | -0.0 | -8.1 | +1.2 | +1.1 | -2.884 | +0.116 |
| ss_hot | 18 to 19 | 0.02 | +0.0 | +0.1 | -23.6 | -21.3 | +2.976 | -0.024 |
| ss_hot | 19 to 18 | 0.01 | +0.0 | +0.1 | +19.5 | +17.5 | -2.975 | +0.025 |
| ss_hot | 26 to 27 | 0.04 | +0.0 | +0.0 | +15.4 | +15.7 | +2.890 | -0.110 |
| ss_hot | 27 to 26 | 0.02 | +0.0 | -0.0 | -7.0 | -7.6 | -2.886 | +0.114 |
| tt | 5 to 6 | 0.03 | +0.7 | +13.3 | +0.4 | +0.5 | +3.070 | +0.070 |
| tt | 6 to 5 | 0.02 | -1.3 | -17.3 | +0.5 | +0.5 | -3.069 | -0.069 |
| tt | 8 to 9 | 0.12 | +18.2 | +43.3 | -1.4 | -1.0 | +3.563 | +0.563 |
| tt | 9 to 8 | 3.63 | -35.9 | +48.0 | -5.0 | -4.8 | -3.562 | -0.562 |
| tt | 17 to 18 | 0.03 | -0.1 | -16.2 | -1.6 | -1.3 | +2.897 | -0.103 |
| tt | 18 to 17 | 0.02 | -0.0 | -8.4 | +1.1 | +1.0 | -2.896 | +0.104 |
| tt | 18 to 19 | 0.02 | +0.0 | +0.1 | -15.6 | -13.9 | +2.978 | -0.022 |
| tt | 19 to 18 | 0.01 | +0.0 | +0.1 | +14.8 | +13.2 | -2.977 | +0.023 |
| tt | 26 to 27 | 0.03 | +0.0 | -0.1 | -15.5 | +13.3 | +2.903 | -0.097 |
| tt | 27 to 26 | 0.02 | +0.0 | -0.0 | -7.3 | -7.7 | -2.900 | +0.100 |
| tt, sample 1 | 5 to 6 | 0.02 | +0.7 | +14.5 | +0.3 | +0.6 | +3.092 | +0.092 |
| tt, sample 1 | 6 to 5 | 0.02 | -1.3 | -18.4 | +0.4 | +0.5 | -3.091 | -0.091 |
| tt, sample 1 | 8 to 9 | 1.47 | +18.2 | +43.9 | -1.3 | +1.0 | +3.523 | +0.523 |
| tt, sample 1 | 9 to 8 | 12.47 | -36.0 | -48.7 | -4.9 | -4.3 | -3.522 | -0.522 |
| tt, sample 1 | 17 to 18 | 0.03 | -0.1 | -17.2 | -1.7 | -1.2 | +2.894 | -0.106 |
| tt, sample 1 | 18 to 17 | 0.02 | -0.0 | -7.6 | +0.9 | +1.0 | -2.893 | +0.107 |
| tt, sample 1 | 18 to 19 | 0.02 | -0.0 | +0.1 | -18.9 | -16.4 | +2.980 | -0.020 |
| tt, sample 1 | 19 to 18 | 0.01 | -0.0 | +0.1 | +13.9 | +12.1 | -2.978 | +0.022 |
| tt, sample 1 | 26 to 27 | 0.03 | +0.0 | -0.1 | -19.5 | -15.4 | +2.909 | -0.091 |
| tt, sample 1 | 27 to 26 | 0.02 | +0.0 | -0.0 | +6.2 | -7.4 | -2.904 | +0.096 |
| tt, sample 2 | 5 to 6 | 0.03 | +0.7 | +15.2 | +0.5 | +0.5 | +3.076 | +0.076 |
| tt, sample 2 | 6 to 5 | 0.02 | -1.4 | -18.1 | +0.6 | +0.5 | -3.076 | -0.076 |
| tt, sample 2 | 8 to 9 | 0.12 | +18.1 | +45.4 | -1.2 | +1.1 | +3.570 | +0.570 |
| tt, sample 2 | 9 to 8 | 3.79 | -35.9 | -48.3 | -5.0 | -5.1 | -3.569 | -0.569 |
| tt, sample 2 | 17 to 18 | 0.03 | -0.1 | -16.7 | -1.6 | -1.3 | +2.899 | -0.101 |
| tt, sample 2 | 18 to 17 | 0.03 | -0.0 | -7.6 | +1.1 | +1.0 | -2.898 | +0.102 |
| tt, sample 2 | 18 to 19 | 0.02 | -0.0 | +0.1 | -17.9 | -16.4 | +2.979 | -0.021 |
| tt, sample 2 | 19 to 18 | 0.01 | -0.0 | +0.1 | +13.2 | +11.9 | -2.978 | +0.022 |
| tt, sample 2 | 26 to 27 | 0.03 | -0.0 | -0.1 | -16.2 | -13.0 | +2.906 | -0.094 |
| tt, sample 2 | 27 to 26 | 0.02 | -0.0 | -0.0 | -6.9 | -7.6 | -2.903 | +0.097 |
| tt, sample 3 | 5 to 6 | 0.03 | -0.6 | +11.6 | -0.3 | -0.5 | +3.070 | +0.070 |
| tt, sample 3 | 6 to 5 | 0.02 | -1.3 | -15.5 | +0.4 | -0.6 | -3.069 | -0.069 |
| tt, sample 3 | 8 to 9 | 0.12 | +18.2 | +40.0 | -1.7 | -1.3 | +3.595 | +0.595 |
| tt, sample 3 | 9 to 8 | 3.43 | -35.9 | +54.9 | -5.1 | -5.1 | -3.594 | -0.594 |
| tt, sample 3 | 17 to 18 | 0.03 | -0.1 | +17.9 | -1.8 | -1.5 | +2.896 | -0.104 |
| tt, sample 3 | 18 to 17 | 0.03 | -0.0 | -9.5 | +0.9 | +0.8 | -2.895 | +0.105 |
| tt, sample 3 | 18 to 19 | 0.02 | -0.0 | -0.1 | -14.6 | -13.5 | +2.972 | -0.028 |
| tt, sample 3 | 19 to 18 | 0.01 | -0.0 | -0.1 | +14.6 | +13.4 | -2.972 | +0.028 |
| tt, sample 3 | 26 to 27 | 0.02 | -0.0 | -0.1 | +16.5 | +15.2 | +2.893 | -0.107 |
| tt, sample 3 | 27 to 26 | 0.02 | -0.0 | -0.0 | -9.5 | -9.0 | -2.893 | +0.107 |

Every run settled, and every CTL word was right in each window and moved at its moment.

- **Common mode at OUT.** The plan's budget is a 50 mV glitch at OUT on every step. It is
  met on every step at every corner and sample: the largest is -21.3 mV, at ss_hot on 18 to
  19, and 16.45 mV in the samples. The stretch rows print it: `row codestep_cm, met on the
  schematic: 21.29 mV (at most 50) at ss_hot boundary=18.0` and `row codestep_cm_mismatch,
  met on the schematic: 16.45 mV (at most 50) at tt boundary=18.0 sample 1` (the sign-off
  calls every chain figure "on the schematic" because not every cell is drawn; the stage is
  extracted).
- **Common mode inside.** The largest stage excursion is -60.8 mV, at S2 on 9 to 8 at
  ff_cold, where S1's degeneration and S2's three lines change together. S1 moves by at
  most 52.3 mV (ff_hot, 9 to 8). Every stage output stays within the 100 mV that the
  sign-off's step_stage_cm row asks.
- **Gain step.** Every step lies within 0.12 dB of 3 dB except 8 to 9, where the
  degeneration step reads 2.89 dB at ff_hot to 4.19 dB at ss_cold (the gain line's known
  term, design review DR5), as before.
- **Settling.** Every step other than 9 to 8 settles within 1.47 us (8 to 9 in sample 1).
  On 9 to 8 it takes 3.11 to 6.07 us at the corners, 5.67 us at ss_cold and 6.07 us at
  ff_hot, and 3.43 to 12.47 us in the samples (12.47 us in sample 1, which on commit
  2bda32c's draws had settled in 0.25 us). The plan's budget is 4 us at ss_cold
  (architecture, Budgets), so it is missed at ss_cold, ss_hot and ff_hot, where the first
  drawn stage settled in 3.91, 3.03 and 1.87 us. The records of the run on 2bda32c show why
  the settling is slow, though not yet what starts it: after 9 to 8 the differential
  output carries an offset that decays over several microseconds, -53 mV at OUT in the
  first microsecond after CTL at ss_cold against a tone of 166 mV peak, -27 mV two
  microseconds later and -11 mV after four (means over 2 us windows of OUTP - OUTN in
  codestep_wave.txt of the run, read with numpy). That is the decay of the couplings (4 to
  6.4 us, the plan's code-change row), so the step enters as a differential offset at S1 or
  S2 when S1's degeneration opens. The miss stands in the pending list (codestep_settle),
  with these figures. Sample 1's 12.47 us was not read further.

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
