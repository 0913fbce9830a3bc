# nakiva_dec gain-code decoder

The decoder turns the 5-bit gain code into the twenty switch lines of the chain. It is
written in SystemVerilog (`rtl/nakiva_dec.sv`) for the kit's 1.2 V standard cells, and each
of its CTL outputs feeds one nakiva_ls level shifter. CODE is registered and clamped, the
registered code is mapped to the block settings, and the mapped lines are registered again,
so every line that changes does so on one clock edge.

| port | direction | function |
|---|---|---|
| CLK | input | clock, up to 50 MHz, rising edge active |
| RST_N | input | asynchronous reset, active low, selects code 0 |
| CODE[4:0] | input | gain code, 0 to 27 for -6 to 75 dB, 28 to 31 clamp to 27 |
| CTL[19:0] | output | switch lines of S1, S2, S3, A1 and A2 |

| CTL bits | block | lines |
|---|---|---|
| 3:0 | S1 | {h, r == 3, r >= 2, r >= 1} |
| 7:4 | S2 | as S1 |
| 11:8 | S3 | as S1 |
| 15:12 | A1 | one-hot tap, 0001 is tap 0 |
| 19:16 | A2 | one-hot tap |

## Mapping

The blocks' planned gains are 17.5 + 3r dB for a stage at h = 1 and -0.5 + 3r dB at h = 0,
-1.5 - 6 tap dB for an attenuator and -1.5 dB for the buffer. Code 27 sets every block to
its top setting, and going down we take gain out of the back of the chain first. Codes 27
to 18 step S3 and A2, and codes 17 to 9 step S2 and A1. Below code 9, S1 drops its
degeneration step (h goes to 0) while it still sits at r = 3, A1 and S2 take the next steps,
and S1 lowers r only for codes 2 to 0. S1 therefore runs at h = 1 only with r = 3, where its
full output swing stays a small share of its tail current.

Take code 13 as an example. S1 gives 26.5 dB, A1 at tap 2 gives -13.5 dB, S2 at r = 2 gives
23.5 dB, A2 at tap 3 gives -19.5 dB, S3 at r = 0 gives 17.5 dB and the buffer -1.5 dB, which
adds up to 33 dB, or -6 + 3 x 13.

| code | S1 (h, r) | A1 tap | S2 r | A2 tap | S3 r | CTL (hex) | planned gain (dB) |
|---|---|---|---|---|---|---|---|
| 0 | 0, 0 | 3 | 0 | 3 | 0 | 88880 | -6 |
| 1 | 0, 1 | 3 | 0 | 3 | 0 | 88881 | -3 |
| 2 | 0, 2 | 3 | 0 | 3 | 0 | 88883 | 0 |
| 3 | 0, 3 | 3 | 0 | 3 | 0 | 88887 | 3 |
| 4 | 0, 3 | 3 | 1 | 3 | 0 | 88897 | 6 |
| 5 | 0, 3 | 3 | 2 | 3 | 0 | 888B7 | 9 |
| 6 | 0, 3 | 2 | 1 | 3 | 0 | 84897 | 12 |
| 7 | 0, 3 | 2 | 2 | 3 | 0 | 848B7 | 15 |
| 8 | 0, 3 | 2 | 3 | 3 | 0 | 848F7 | 18 |
| 9 | 1, 3 | 3 | 0 | 3 | 0 | 8888F | 21 |
| 10 | 1, 3 | 3 | 1 | 3 | 0 | 8889F | 24 |
| 11 | 1, 3 | 3 | 2 | 3 | 0 | 888BF | 27 |
| 12 | 1, 3 | 3 | 3 | 3 | 0 | 888FF | 30 |
| 13 | 1, 3 | 2 | 2 | 3 | 0 | 848BF | 33 |
| 14 | 1, 3 | 2 | 3 | 3 | 0 | 848FF | 36 |
| 15 | 1, 3 | 1 | 2 | 3 | 0 | 828BF | 39 |
| 16 | 1, 3 | 1 | 3 | 3 | 0 | 828FF | 42 |
| 17 | 1, 3 | 0 | 2 | 3 | 0 | 818BF | 45 |
| 18 | 1, 3 | 0 | 3 | 3 | 0 | 818FF | 48 |
| 19 | 1, 3 | 0 | 3 | 3 | 1 | 819FF | 51 |
| 20 | 1, 3 | 0 | 3 | 3 | 2 | 81BFF | 54 |
| 21 | 1, 3 | 0 | 3 | 3 | 3 | 81FFF | 57 |
| 22 | 1, 3 | 0 | 3 | 2 | 2 | 41BFF | 60 |
| 23 | 1, 3 | 0 | 3 | 2 | 3 | 41FFF | 63 |
| 24 | 1, 3 | 0 | 3 | 1 | 2 | 21BFF | 66 |
| 25 | 1, 3 | 0 | 3 | 1 | 3 | 21FFF | 69 |
| 26 | 1, 3 | 0 | 3 | 0 | 2 | 11BFF | 72 |
| 27 | 1, 3 | 0 | 3 | 0 | 3 | 11FFF | 75 |

S2 and S3 always run at h = 1. Codes 28 to 31 give the lines of code 27.

## Timing

There are two registers. The first holds the clamped code (code_q) and the second holds
CTL, which is mapped from code_q. A new CODE is taken in on the first rising edge after it
changes and reaches CTL on the second, so CODE must meet setup to CLK as any synchronous
input would. Because all twenty lines come from flip-flops on the same clock, they move on
the same edge, and the order between a stage's current group and its load segment is set
by that stage's nakiva_order cell.

## Reset

RST_N is asynchronous. While it is low both registers hold code 0, so CTL reads 88880
(hex) whatever CLK and CODE do, even when they are unknown. RST_N must be held low while
VDDL rises and released only once VDDL is within its range. Until that first reset the
decoder's outputs are undefined, and each attenuator then selects tap 3 by its own design.

## Verification

Two Icarus testbenches cover the decoder, and `tb/logic.sh` compiles and runs both. The
sign-off runs them as the command bench logic (`signoff sim signoff/nakiva.toml logic
--corner tt`), and `make logic` runs them into build/logic.

`tb/nakiva_dec_tb.sv` is self-checking. It holds the table above as a literal list of
settings and checks first that each code plans -6 + 3c dB and keeps S1 at r = 3 whenever
h = 1. The clock runs at 50 MHz, and CODE moves 5 ns after a rising edge, as a register on
the same clock would drive it. Every code from 0 to 31 is applied in turn, followed by 15
jumps into and out of the clamp (for example 0 to 28 and 29 to 5). After each change, CTL
must still hold its old lines after the first rising edge and the table's lines after the
second. An always block watches CTL against the clock and flags any change away from a
rising edge, on any other edge than the second after a code change, or to an unknown value.
The bench then feeds CTL to the chain's real-number model (`model/nakiva_model.sv` with
`model/tables/tt.tab`) and drives its input with a 500 kHz tone around 1.65 V, set for
10 mV peak at the output. At each code from 0 to 27 it waits 40 us after CTL moves and then
takes the gain from Fourier sums of the input and the output over 20 whole periods. The
gain must lie within 0.05 dB of the sum of the model's own table gains for the settings
decoded from CTL, and the 28 gains must lie within 1.5 dB of a 3 dB-per-code line whose
offset is fitted by least squares. Last, RST_N is pulled low between two edges, and CTL
must show code 0's lines at once. Every failed check is printed with a FAIL line and
counted in `failures`.

`tb/nakiva_reset_tb.sv` starts with CLK, RST_N and CODE all unknown, pulls RST_N low with
CLK and CODE still unknown, and counts the CTL bits that are x or z (`reset_unknowns`). It
then clocks the decoder with code 27 after the release and counts again
(`release_unknowns`).

| figure | limit | result |
|---|---|---|
| logic.failures | at most 0 | 0 |
| logic.reset_unknowns | at most 0 | 0 |
| logic.release_unknowns | none | 0 |

The results are from `signoff sim signoff/nakiva.toml logic --corner tt` on the RTL in
Icarus 13 (run folder build/signoff/nakiva.sim.logic/spec), with the model's table
`model/tables/tt.tab` as committed. Both rows were met. The bench has `no_corners`: it runs
in Icarus, where no corner bears on it, and it reads only the tt table of the model.

A first run, before `model/tables/tt.tab` had been written, shows a design failure of the
bench itself: the self-checking testbench stopped at time 0 and printed no failures figure,
`tb/logic.sh` exited with an error, and the sign-off recorded both rows as not measured
(a check that can't run fails). The fix is in the build: the table is committed with the
model, and `make model-tables` renews it from the model bench.

The planted fault `dec_clamp_off_by_one` (`tests/faults/dec_clamp_off_by_one.patch`) makes
the clamp compare CODE with 28, so code 28 passes unclamped and gives the lines of code 20
(81BFF). `tb/ctl_table.sv`, which writes the chain benches' table, checks codes 0 to 27 only,
so `make tables` still succeeds with it. In a patched copy the clamp check failed at each
of the three visits to code 28, and the testbench printed failures = 3.
