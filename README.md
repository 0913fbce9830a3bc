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
orders its load switches, and A1 and A2 are two copies of `nakiva_att`. The stage is drawn
in Magic (`layout/nakiva_stage.tcl`), and every chain bench simulates its extraction; the
other cells are schematics with estimated wire loads. Each cell has a design note in `doc/`
with its sizes, its own benches and the design failures met on the way.

| cell | view | ports |
|---|---|---|
| nakiva_stage | xschem, Magic layout | VDD VSS INP INN OUTP OUTN IB H SG1 SG2 SG3 GS1 GS2 GS3 GB1 GB2 GB3 |
| nakiva_order | xschem | VDD VSS R1 R1B R2 R2B R3 R3B GS1 GS2 GS3 GB1 GB2 GB3 SG1 SG2 SG3 |
| nakiva_att | xschem | VDD VSS INP INN OUTP OUTN IB T0 T0B T1 T1B T2 T2B T3 T3B |
| nakiva_buf | xschem | VDD VSS INP INN OUTP OUTN IB |
| nakiva_ls | xschem | VDD VDDL VSS IN OUT OUTB |
| nakiva_bias | xschem | VDD VSS IREF IB_S1 IB_S2 IB_S3 IB_A1 IB_A2 IB_BUF |
| nakiva_chain | SPICE | VDD VDDL VSS INP INN OUTP OUTN IREF CTL0 ... CTL19 |
| nakiva_dec | SystemVerilog | CLK RST_N CODE[4:0] CTL[19:0] |

IREF is a 10 uA current sunk by the IP. The input common mode is 1.65 V (1.5 to 1.8 V).
RST_N must be held low while VDDL rises and released only once VDDL is within its range;
until the first reset, each attenuator selects tap 3, so no stage input floats.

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

`make` netlists the cells, draws the stage, writes the decoder's table for the benches, and
runs the chain's AC bench at tt, which prints the gain table. `make layout` draws the stage
alone (Magic, then `layout/extblock.py`) into `build/layout/nakiva_stage.gds`, and `make
pictures` draws its picture in `doc/`. `make test` is the test command, and CI runs it
through `.ci/run`: it builds everything, runs the unit tests of the benches' measurement
scripts, then `signoff run` on every configuration in `signoff/`, and prints the open items
and each bench run's time. `make hd3-codes` runs HD3 at codes 0, 6, 7, 8, 9 and 27 at
every corner outside CI.

The project needs these tools: `signoff`, the sign-off command, whose last line is the
verdict, and only SIGNOFF PASS is signed off (SIGNOFF OPEN means that everything that
failed is listed in `signoff/pending`); ngspice 45 with the kit's OSDI models; xschem;
Magic; Icarus Verilog 13; Python 3 with NumPy and KLayout's module; and the IHP SG13G2 kit
under `PDK_ROOT`.

| configuration | kind | holds |
|---|---|---|
| signoff/nakiva.toml | models | every locked row, on the chain with the extracted stage, and the project's rows order_lead, powerup_levels and powerup_att_level |
| signoff/nakiva_stage.toml | analog | the drawn stage: DRC, LVS, extraction, and the row stage_f_high at tt, ss_cold and ff_hot |

`benches/run_deck.py` runs a deck at any process, supply, temperature and passive corner,
for the block benches in `benches/blocks/` and for crossings that the sign-off's corners
do not cover, and takes an extracted netlist in place of a schematic (`--netlist
nakiva_stage=build/extracted/nakiva_stage.spice`, made by `signoff extract
signoff/nakiva_stage.toml`). Its runs are outside CI.

## Repository

| folder | contents |
|---|---|
| xschem | leaf cells |
| layout | the stage's Magic script, the EXTBlock fix for its GDS, the picture script |
| spice | the chain |
| rtl, tb | the decoder, and the testbench that writes its table for the benches |
| benches | chain benches, their measurement scripts, block benches |
| signoff | the sign-off configurations, the copy of the locked limits, the open items |
| doc | design notes, the reviews, the stage's picture |
| tests | unit tests with their cases, planted faults |
