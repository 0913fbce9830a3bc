# nakiva_ls level shifter

Each of the twenty CTL lines from the decoder crosses from VDDL to VDD in its own nakiva_ls.
The cell gives the true (OUT) and the complement (OUTB) gate drive that the switches of a
stage or an attenuator need, and it draws no current once it has settled.

## Circuit

An LV inverter (MLP, MLN) at VDDL makes INB from IN. Two HV NMOS pull-downs sit under a
cross-coupled HV PMOS pair at VDD. MN1 has its gate on IN and pulls LATCHB down, MN2 has
its gate on INB and pulls LATCH down, and MP1 and MP2 hold whichever node is high. Two HV
inverters buffer the latch, so OUT is the inverse of LATCHB and OUTB the inverse of LATCH.
With IN high, LATCHB is low and LATCH high, which puts OUT at VDD and OUTB at VSS.

When IN rises, MN1 has to pull LATCHB down against MP1, which is still fully on. Only when
LATCHB has fallen far enough does MP2 pull LATCH up and turn MP1 off. A falling IN works
the same way on the other side through INB.

| port | direction | function |
|---|---|---|
| VDD | supply | 3.3 V (3.0 to 3.6 V) |
| VDDL | supply | 1.2 V (1.08 to 1.32 V), LV inverter only |
| VSS | supply | ground, body of every NMOS |
| IN | input | VDDL logic from the decoder |
| OUT | output | same sense as IN, VSS to VDD |
| OUTB | output | complement of IN, VSS to VDD |

## Sizing

| device | type | W / L (um) | gate swing | role |
|---|---|---|---|---|
| MLP | sg13_lv_pmos | 1 / 0.13 | 0 to VDDL | inverter for INB |
| MLN | sg13_lv_nmos | 0.5 / 0.13 | 0 to VDDL | inverter for INB |
| MN1, MN2 | sg13_hv_nmos | 4 / 0.45 | 0 to VDDL | pull-downs |
| MP1, MP2 | sg13_hv_pmos | 0.3 / 1 | 0 to VDD | cross-coupled pair |
| MN3, MN4 | sg13_hv_nmos | 2 / 0.6 | 0 to VDD | output inverters |
| MP3, MP4 | sg13_hv_pmos | 2.2 / 0.5 | 0 to VDD | output inverters |

The pull-down's drive is set by VDDL and the PMOS pair's by VDD, so the hardest flip is at
slow NMOS, cold, high VDD and low VDDL. No project corner has that combination, so we check
two crossings on their own, ss and sf at -40 C with VDD at 3.6 V and VDDL at 1.08 V
(x_ss_cold_hv and x_sf_cold under Schematic figures). We ask
for a pull-down current of at least twice the current of the PMOS it fights, taken with the
contested node held at VDD/2 and the other latch node at VSS (the PMOS fully on). MP1 and
MP2 are therefore kept narrow (0.3 um) with L of 1 um, and MN1 and MN2 are made wide
enough for a ratio of 3.0 at both crossings. The extra margin covers mismatch, which has
not been simulated yet.

The output inverters drive 0.5 pF of switch gates in about 2.5 ns at tt. Their PMOS is
narrower than a balanced inverter would have, and that is what keeps the two outputs
together. In every flip the rising output leads by one latch transition. On a rising IN,
for example, LATCHB falls right away through MN1, while LATCH rises only after MP2 has
turned on, so OUT would rise well before OUTB falls. A weak output PMOS delays the rising
output and lowers the inverter threshold, which speeds up the falling one. At 2.2 um the
OUT and OUTB edges of one flip are within 0.1 ns of each other at tt, within 0.4 ns at
every corner and within 0.5 ns at every crossing.

MN1 and MN2 are the only HV devices at the kit's minimum L. Their gates never go above
VDDL, so the gate-rating rule of the process specification (HV-NMOS and HV-PMOS sections)
does not apply to them. Every other HV gate swings the full VDD and uses at least 0.6 um
(NMOS) or 0.5 um (PMOS). Note that every HV device that is off with its drain at the
other rail still sees VDD from drain to gate, MN1 and MN2 included, and that this reaches
3.6 V at the fast corners.

## Testbenches

The cell is netlisted with `make build/xschem/nakiva_ls.spice`, and both decks are run
through `benches/run_deck.py` from the top of the repository.

`benches/blocks/ls_tb.sp` is a transient. A kit sg13g2_buf_1 on a VDDL source of its own
drives IN from a pulse with 0.2 ns edges, so the VDDL current printed is the cell's alone.
OUT and OUTB each carry 0.5 pF to VSS. IN rises at 20 ns and falls at 220 ns. Delays run
from IN at VDDL/2 to the output at VDD/2, and skew is the OUTB edge minus the OUT edge of
the same flip. Settled levels are read at 215 ns and 395 ns as the distance of each output
from the rail it should sit at. Idle currents are averaged from 120 to 215 ns (IN high) and from 320 to 395 ns (IN
low).

`benches/blocks/ls_fight.sp` is an operating point with IN held at VDDL and then at VSS.
Two ideal sources hold LATCHB and LATCH through their flattened names (`xls.latchb`,
`xls.latch`), one at VDD/2 and the other at VSS. The deck prints the channel current of
the pull-down and of the opposing PMOS (the PSP `ids` of each device) and their ratio.

## Schematic figures

Every figure here comes from the schematic netlist, with no layout parasitics. Both decks
ran at the five corners and once at each crossing that the specification's ranges allow,
all in one set, from the top of the repository after `make build/xschem/nakiva_ls.spice`:

```
python3 benches/run_deck.py benches/blocks/ls_tb.sp --folder /tmp/nakiva-cross/ls_tb/RUN OPTIONS
python3 benches/run_deck.py benches/blocks/ls_fight.sp --folder /tmp/nakiva-cross/ls_fight/RUN OPTIONS
```

| run | OPTIONS |
|---|---|
| tt | `--process tt --temp 27 --vdd 3.3 --vddl 1.2 --res typ --cap typ` |
| ss_cold | `--process ss --temp -40 --vdd 3.0 --vddl 1.08 --res wcs --cap wcs` |
| ss_hot | `--process ss --temp 85 --vdd 3.0 --vddl 1.08 --res wcs --cap wcs` |
| ff_cold | `--process ff --temp -40 --vdd 3.6 --vddl 1.32 --res bcs --cap bcs` |
| ff_hot | `--process ff --temp 85 --vdd 3.6 --vddl 1.32 --res bcs --cap bcs` |
| x_ss_cold_hv | `--process ss --temp -40 --vdd 3.6 --vddl 1.08 --res wcs --cap wcs` |
| x_ff_hot_lv | `--process ff --temp 85 --vdd 3.0 --vddl 1.32 --res bcs --cap bcs` |
| x_ss_cold_bcs | `--process ss --temp -40 --vdd 3.0 --vddl 1.08 --res bcs --cap bcs` |
| x_ss_hot_bcs | `--process ss --temp 85 --vdd 3.0 --vddl 1.08 --res bcs --cap bcs` |
| x_ff_cold_wcs | `--process ff --temp -40 --vdd 3.6 --vddl 1.32 --res wcs --cap wcs` |
| x_ff_hot_wcs | `--process ff --temp 85 --vdd 3.6 --vddl 1.32 --res wcs --cap wcs` |
| x_sf_cold, x_fs_cold | `--process sf` (or `fs`) `--temp -40 --vdd 3.6 --vddl 1.08 --res typ --cap typ` |
| x_sf_hot, x_fs_hot | `--process sf` (or `fs`) `--temp 85 --vdd 3.6 --vddl 1.08 --res typ --cap typ` |
| x_sf_cold_lv, x_fs_cold_lv | as x_sf_cold and x_fs_cold with `--vdd 3.0` |
| x_sf_hot_lv, x_fs_hot_lv | as x_sf_hot and x_fs_hot with `--vdd 3.0` |

The sf and fs runs take high VDD with low VDDL, the hard case for the fight (design review
of the plan, DR2). We also ran them at 3.0 V, where the output inverters are weakest and
the delays longest. The cell has no resistor or capacitor of the kit, so the passive
corner does not change any figure (x_ss_cold_bcs prints what ss_cold prints). The
x_ss_cold_hv and x_sf_cold rows are the two DR2 crossings that were run before as
cross_ss and cross_sf, and they print the same figures.

The cell's own targets are a delay of at most 10 ns at every corner and crossing, a skew
of at most 1 ns at tt, settled outputs within 10 mV of the rails, an idle current of at
most 10 nA from each supply at tt, and a pull-down ratio of at least 2 at every run. Every
run meets them.

Delays and skew from ls_tb (ns):

| run | IN rise to OUT | IN rise to OUTB | IN fall to OUT | IN fall to OUTB | skew, IN rise | skew, IN fall |
|---|---|---|---|---|---|---|
| tt | 2.38 | 2.46 | 2.50 | 2.41 | 0.08 | 0.09 |
| ss_cold | 2.89 | 2.61 | 2.67 | 2.94 | -0.28 | -0.27 |
| ss_hot | 3.59 | 3.73 | 3.79 | 3.64 | 0.14 | 0.15 |
| ff_cold | 1.59 | 1.62 | 1.65 | 1.62 | 0.03 | 0.04 |
| ff_hot | 2.06 | 2.40 | 2.43 | 2.08 | 0.34 | 0.35 |
| x_ss_cold_hv | 2.63 | 2.38 | 2.43 | 2.68 | -0.25 | -0.25 |
| x_ff_hot_lv | 2.42 | 2.82 | 2.86 | 2.45 | 0.40 | 0.42 |
| x_ss_cold_bcs | 2.89 | 2.61 | 2.67 | 2.94 | -0.28 | -0.27 |
| x_ss_hot_bcs | 3.59 | 3.73 | 3.79 | 3.64 | 0.14 | 0.15 |
| x_ff_cold_wcs | 1.59 | 1.62 | 1.65 | 1.62 | 0.03 | 0.04 |
| x_ff_hot_wcs | 2.06 | 2.40 | 2.43 | 2.08 | 0.34 | 0.35 |
| x_sf_cold | 2.01 | 2.09 | 2.13 | 2.05 | 0.08 | 0.08 |
| x_sf_hot | 2.53 | 2.95 | 2.99 | 2.57 | 0.42 | 0.42 |
| x_fs_cold | 2.20 | 1.95 | 2.00 | 2.24 | -0.25 | -0.24 |
| x_fs_hot | 2.77 | 2.80 | 2.86 | 2.81 | 0.04 | 0.05 |
| x_sf_cold_lv | 2.25 | 2.30 | 2.34 | 2.29 | 0.05 | 0.05 |
| x_sf_hot_lv | 2.85 | 3.34 | 3.39 | 2.89 | 0.49 | 0.50 |
| x_fs_cold_lv | 2.50 | 2.20 | 2.25 | 2.55 | -0.30 | -0.29 |
| x_fs_hot_lv | 3.16 | 3.24 | 3.30 | 3.21 | 0.08 | 0.09 |

The longest delay is 3.79 ns at ss_hot and the largest skew 0.50 ns at x_sf_hot_lv. The
skew of the crossings stays far below the 4 ns that the stages' switch order allows
(architecture, section Budgets).

Settled levels and idle currents from ls_tb. The rail column is the largest of the four
printed distances (out_high_mv, outb_low_mv, out_low_mv, outb_high_mv).

| run | farthest from rail (mV) | IDD, IN high (nA) | IDD, IN low (nA) | IDDL, IN high (nA) | IDDL, IN low (nA) |
|---|---|---|---|---|---|
| tt | 4.8e-07 | 0.0011 | 0.0011 | 0.045 | 0.027 |
| ss_cold | 2.5e-09 | 1.4e-05 | 1.4e-05 | 2.4e-05 | 0.0023 |
| ss_hot | 3.6e-06 | 0.0068 | 0.0068 | 0.056 | 0.015 |
| ff_cold | 2.6e-06 | 0.0044 | 0.0044 | 0.021 | 0.049 |
| ff_hot | 4.8e-05 | 0.16 | 0.16 | 4.3 | 0.96 |
| x_ss_cold_hv | 3.4e-09 | 2.1e-05 | 2.1e-05 | 2.4e-05 | 0.0023 |
| x_ff_hot_lv | 3.6e-05 | 0.11 | 0.11 | 4.3 | 0.96 |
| x_ss_cold_bcs | 2.5e-09 | 1.4e-05 | 1.4e-05 | 2.4e-05 | 0.0023 |
| x_ss_hot_bcs | 3.6e-06 | 0.0068 | 0.0068 | 0.056 | 0.015 |
| x_ff_cold_wcs | 2.6e-06 | 0.0044 | 0.0044 | 0.021 | 0.049 |
| x_ff_hot_wcs | 4.8e-05 | 0.16 | 0.16 | 4.3 | 0.96 |
| x_sf_cold | 5.7e-07 | 0.00088 | 0.00088 | 0.0038 | 0.013 |
| x_sf_hot | 2.6e-05 | 0.035 | 0.035 | 1.4 | 0.067 |
| x_fs_cold | 9.7e-09 | 3.3e-05 | 3.3e-05 | 0.00014 | 0.005 |
| x_fs_hot | 6e-06 | 0.054 | 0.054 | 0.17 | 0.33 |
| x_sf_cold_lv | 1.2e-07 | 0.00018 | 0.00018 | 0.0038 | 0.013 |
| x_sf_hot_lv | 2e-05 | 0.025 | 0.025 | 1.4 | 0.067 |
| x_fs_cold_lv | 2.9e-09 | 1.7e-05 | 1.7e-05 | 0.00014 | 0.005 |
| x_fs_hot_lv | 5.4e-06 | 0.042 | 0.042 | 0.17 | 0.33 |

The largest idle current is at ff_hot, 4.3 nA from VDDL with IN high. It is leakage of MLP,
the only device on VDDL, which is off then. The twenty cells together draw about 86 nA from
VDDL there.

Pull-down against the opposing PMOS from ls_fight. The two sides are drawn alike, so they
print the same currents.

| run | MN1 (uA) | MP1 (uA) | ratio, IN high | MN2 (uA) | MP2 (uA) | ratio, IN low |
|---|---|---|---|---|---|---|
| tt | 219.0 | 30.1 | 7.28 | 219.0 | 30.1 | 7.28 |
| ss_cold | 115.4 | 27.4 | 4.22 | 115.4 | 27.4 | 4.22 |
| ss_hot | 93.1 | 18.3 | 5.10 | 93.1 | 18.3 | 5.10 |
| ff_cold | 455.1 | 50.7 | 8.98 | 455.1 | 50.7 | 8.98 |
| ff_hot | 330.6 | 33.0 | 10.01 | 330.6 | 33.0 | 10.01 |
| x_ss_cold_hv | 119.5 | 39.3 | 3.04 | 119.5 | 39.3 | 3.04 |
| x_ff_hot_lv | 323.7 | 22.8 | 14.22 | 323.7 | 22.8 | 14.22 |
| x_ss_cold_bcs | 115.4 | 27.4 | 4.22 | 115.4 | 27.4 | 4.22 |
| x_ss_hot_bcs | 93.1 | 18.3 | 5.10 | 93.1 | 18.3 | 5.10 |
| x_ff_cold_wcs | 455.1 | 50.7 | 8.98 | 455.1 | 50.7 | 8.98 |
| x_ff_hot_wcs | 330.6 | 33.0 | 10.01 | 330.6 | 33.0 | 10.01 |
| x_sf_cold | 144.5 | 48.0 | 3.01 | 144.5 | 48.0 | 3.01 |
| x_sf_hot | 113.1 | 31.5 | 3.59 | 113.1 | 31.5 | 3.59 |
| x_fs_cold | 203.8 | 42.4 | 4.81 | 203.8 | 42.4 | 4.81 |
| x_fs_hot | 152.9 | 28.2 | 5.42 | 152.9 | 28.2 | 5.42 |
| x_sf_cold_lv | 140.0 | 33.1 | 4.23 | 140.0 | 33.1 | 4.23 |
| x_sf_hot_lv | 109.8 | 21.6 | 5.07 | 109.8 | 21.6 | 5.07 |
| x_fs_cold_lv | 198.2 | 29.3 | 6.76 | 198.2 | 29.3 | 6.76 |
| x_fs_hot_lv | 148.8 | 19.4 | 7.67 | 148.8 | 19.4 | 7.67 |

The least ratio is 3.01 at x_sf_cold and 3.04 at x_ss_cold_hv, and the cell flips both
ways in 2.0 to 2.7 ns at both. fs is easier than sf because its NMOS is the fast one.
At 3.0 V the PMOS fights with less current, so every _lv run has a higher ratio than its
3.6 V twin.

## Not yet covered

Mismatch, layout parasitics and power-up have not been simulated. With
VDD up and VDDL still down, both pull-downs are off and the latch keeps whatever state it
came up in. We expect OUT and OUTB to come up complementary and the first valid IN to set
them, but no run shows it yet. The bench loads each output with 0.5 pF, while the load
that a given CTL line really sees depends on the block it drives.
