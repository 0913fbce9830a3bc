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

S1 to S3 are three copies of `nakiva_stage`, A1 and A2 two copies of `nakiva_att`. Each
cell has a design note in `doc/` with its sizes, its own benches and the design failures
met on the way.

| cell | view | ports |
|---|---|---|
| nakiva_stage | xschem | VDD VSS INP INN OUTP OUTN IB R1 R1B R2 R2B R3 R3B H HB |
| nakiva_att | xschem | VDD VSS INP INN OUTP OUTN IB T0 T0B T1 T1B T2 T2B T3 T3B |
| nakiva_buf | xschem | VDD VSS INP INN OUTP OUTN IB |
| nakiva_ls | xschem | VDD VDDL VSS IN OUT OUTB |
| nakiva_bias | xschem | VDD VSS IREF IB_S1 IB_S2 IB_S3 IB_A1 IB_A2 IB_BUF |
| nakiva_chain | SPICE | VDD VDDL VSS INP INN OUTP OUTN IREF CTL0 ... CTL19 |
| nakiva_dec | SystemVerilog | CLK RST_N CODE[4:0] CTL[19:0] |

IREF is a 10 uA current sunk by the IP. The input common mode is 1.65 V (1.5 to 1.8 V).

## Results

Every figure below comes from the schematic (xschem netlists with estimated wire loads; no
block is drawn yet), from one run of `signoff run signoff/nakiva.toml` in CI, through
`make test` on a clean clone. Each figure is the worst over the five corners (tt, ss_cold,
ss_hot, ff_cold, ff_hot) unless the row says otherwise, and the range is the least and
greatest value that the run saw.

| row | limit | worst | at | range | status |
|---|---|---|---|---|---|
| gain_line: distance from a fitted 3 dB-per-code line (ac) | at most 1.5 dB | 0.687 dB | ss_cold | 0.247 to 0.687 | met |
| cm_shift: common-mode spread over the codes (cm) | at most 40 mV | 6.2 mV | ss_cold | 2.74 to 6.2 | met |
| cm_shift_mismatch: the same, 30 samples at tt (cm) | at most 40 mV | 9.15 mV | sample 2 | 2.87 to 9.15 | met |
| bw_high: lowest upper -3 dB frequency (ac) | at least 1.2 MHz | 5.09 MHz | ss_hot | 5.09 to 6.71 | met, on the schematic stage |
| bw_low: highest lower -3 dB frequency (ac) | at most 150 kHz | 99.5 kHz | ff_hot | 38.0 to 99.5 | met |
| noise: input-referred at 500 kHz, code 27 (noise) | at most 30 nV/rtHz | 13.7 nV/rtHz | ss_hot | 9.56 to 13.7 | met |
| hd3: at 0.5 Vpp out, codes 0 and 27 (hd3) | at most -40 dBc | -46.9 dBc | ff_hot, code 0 | -78.3 to -46.9 | met |
| idd: supply current, tt only (ramp) | at most 1.2 mA | 0.961 mA | tt | | met |
| function_tt: code ramp line error, tt only (ramp) | at most 1.5 dB | 0.199 dB | tt | | met |
| function: code ramp line error (ramp) | at most 1.5 dB | 0.678 dB | ss_cold | 0.199 to 0.678 | met |
| model_gain, logic_bench, logic_reset, flow_violations, flow_setup_slack, flow_hold_slack | | | | | not built yet, listed in `signoff/pending` |
| gain_abs (stretch): distance from -6 + 3k dB, tt | at most 1.5 dB | 0.647 dB | tt | | met |
| noise_low (stretch): noise at tt | at most 18 nV/rtHz | 11.7 nV/rtHz | tt | | met |

The planted fault (a stage's third current group drawn with 6 units instead of 5) fails
the row cm_shift, as it must. The verdict of that run was SIGNOFF OPEN: everything that
failed stands in `signoff/pending`, so the IP is not signed off.

## Building and testing

`make` netlists the cells, writes the decoder's table for the benches, and runs the chain's
AC bench at tt, which prints the gain table. `make test` is the test command, and CI runs
it through `.ci/run`: it builds everything, runs the unit tests of the benches'
measurement scripts, then `signoff run` on every configuration in `signoff/`, and prints
the open items and each bench run's time.

The project needs these tools: `signoff`, the sign-off command, whose last line is the
verdict, and only SIGNOFF PASS is signed off (SIGNOFF OPEN means that everything that
failed is listed in `signoff/pending`); ngspice 45 with the kit's OSDI models; xschem;
Icarus Verilog 13; Python 3 with NumPy; and the IHP SG13G2 kit under `PDK_ROOT`.

`benches/run_deck.py` runs a deck at any process, supply, temperature and passive corner,
for the block benches in `benches/blocks/` and for crossings that the sign-off's corners
do not cover. Its runs are outside CI.

## Repository

| folder | contents |
|---|---|
| xschem | leaf cells |
| spice | the chain |
| rtl, tb | the decoder, and the testbench that writes its table for the benches |
| benches | chain benches, their measurement scripts, block benches |
| signoff | the sign-off configuration, the copy of the locked limits, the open items |
| doc | design notes, the review of the plan |
| tests | unit tests with their cases, planted faults |
