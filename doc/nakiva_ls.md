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
two crossings on their own, ss and sf at -40 C with VDD at 3.6 V and VDDL at 1.08 V. We ask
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
OUT and OUTB edges of one flip are within 0.1 ns of each other at tt and within 0.4 ns at
every corner and crossing.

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

Every figure here comes from the schematic netlist, with no layout parasitics. The runs
are listed below with their settings, followed by the exact command line of each run,
given from the top of the repository.

| run | process | temperature | VDD | VDDL | passives |
|---|---|---|---|---|---|
| tt | tt | 27 C | 3.3 V | 1.2 V | typ |
| ss_cold | ss | -40 C | 3.0 V | 1.08 V | wcs |
| ss_hot | ss | 85 C | 3.0 V | 1.08 V | wcs |
| ff_cold | ff | -40 C | 3.6 V | 1.32 V | bcs |
| ff_hot | ff | 85 C | 3.6 V | 1.32 V | bcs |
| cross_ss | ss | -40 C | 3.6 V | 1.08 V | wcs |
| cross_sf | sf | -40 C | 3.6 V | 1.08 V | wcs |

```
python3 benches/run_deck.py benches/blocks/ls_tb.sp --folder /tmp/nakiva-ls/ls_tb/tt --process tt --temp 27 --vdd 3.3 --vddl 1.2 --res typ --cap typ
python3 benches/run_deck.py benches/blocks/ls_tb.sp --folder /tmp/nakiva-ls/ls_tb/ss_cold --process ss --temp -40 --vdd 3.0 --vddl 1.08 --res wcs --cap wcs
python3 benches/run_deck.py benches/blocks/ls_tb.sp --folder /tmp/nakiva-ls/ls_tb/ss_hot --process ss --temp 85 --vdd 3.0 --vddl 1.08 --res wcs --cap wcs
python3 benches/run_deck.py benches/blocks/ls_tb.sp --folder /tmp/nakiva-ls/ls_tb/ff_cold --process ff --temp -40 --vdd 3.6 --vddl 1.32 --res bcs --cap bcs
python3 benches/run_deck.py benches/blocks/ls_tb.sp --folder /tmp/nakiva-ls/ls_tb/ff_hot --process ff --temp 85 --vdd 3.6 --vddl 1.32 --res bcs --cap bcs
python3 benches/run_deck.py benches/blocks/ls_tb.sp --folder /tmp/nakiva-ls/ls_tb/cross_ss --process ss --temp -40 --vdd 3.6 --vddl 1.08 --res wcs --cap wcs
python3 benches/run_deck.py benches/blocks/ls_tb.sp --folder /tmp/nakiva-ls/ls_tb/cross_sf --process sf --temp -40 --vdd 3.6 --vddl 1.08 --res wcs --cap wcs
```

```
python3 benches/run_deck.py benches/blocks/ls_fight.sp --folder /tmp/nakiva-ls/ls_fight/tt --process tt --temp 27 --vdd 3.3 --vddl 1.2 --res typ --cap typ
python3 benches/run_deck.py benches/blocks/ls_fight.sp --folder /tmp/nakiva-ls/ls_fight/ss_cold --process ss --temp -40 --vdd 3.0 --vddl 1.08 --res wcs --cap wcs
python3 benches/run_deck.py benches/blocks/ls_fight.sp --folder /tmp/nakiva-ls/ls_fight/ss_hot --process ss --temp 85 --vdd 3.0 --vddl 1.08 --res wcs --cap wcs
python3 benches/run_deck.py benches/blocks/ls_fight.sp --folder /tmp/nakiva-ls/ls_fight/ff_cold --process ff --temp -40 --vdd 3.6 --vddl 1.32 --res bcs --cap bcs
python3 benches/run_deck.py benches/blocks/ls_fight.sp --folder /tmp/nakiva-ls/ls_fight/ff_hot --process ff --temp 85 --vdd 3.6 --vddl 1.32 --res bcs --cap bcs
python3 benches/run_deck.py benches/blocks/ls_fight.sp --folder /tmp/nakiva-ls/ls_fight/cross_ss --process ss --temp -40 --vdd 3.6 --vddl 1.08 --res wcs --cap wcs
python3 benches/run_deck.py benches/blocks/ls_fight.sp --folder /tmp/nakiva-ls/ls_fight/cross_sf --process sf --temp -40 --vdd 3.6 --vddl 1.08 --res wcs --cap wcs
```

The specification's limits for this cell are a delay of at most 10 ns at every corner
and crossing, a skew of at most 1 ns at tt, settled outputs within 10 mV of the rails, an
idle current of at most 10 nA from each supply at tt, and a pull-down ratio of at least 2
at both crossings. Every run meets them.

Delays and skew from ls_tb (ns):

| run | IN rise to OUT | IN rise to OUTB | IN fall to OUT | IN fall to OUTB | skew, IN rise | skew, IN fall |
|---|---|---|---|---|---|---|
| tt | 2.38 | 2.46 | 2.50 | 2.41 | 0.08 | 0.09 |
| ss_cold | 2.89 | 2.61 | 2.67 | 2.94 | -0.28 | -0.27 |
| ss_hot | 3.59 | 3.73 | 3.79 | 3.64 | 0.14 | 0.15 |
| ff_cold | 1.59 | 1.62 | 1.65 | 1.62 | 0.03 | 0.04 |
| ff_hot | 2.06 | 2.40 | 2.43 | 2.08 | 0.34 | 0.35 |
| cross_ss | 2.63 | 2.38 | 2.43 | 2.68 | -0.25 | -0.25 |
| cross_sf | 2.01 | 2.09 | 2.13 | 2.05 | 0.08 | 0.08 |

Settled levels and idle currents from ls_tb. The rail column is the largest of the four
printed distances (out_high_mv, outb_low_mv, out_low_mv, outb_high_mv).

| run | farthest from rail (mV) | IDD, IN high (nA) | IDD, IN low (nA) | IDDL, IN high (nA) | IDDL, IN low (nA) |
|---|---|---|---|---|---|
| tt | 4.8e-07 | 0.0011 | 0.0011 | 0.045 | 0.027 |
| ss_cold | 2.5e-09 | 1.4e-05 | 1.4e-05 | 2.4e-05 | 0.0023 |
| ss_hot | 3.6e-06 | 0.0068 | 0.0068 | 0.056 | 0.015 |
| ff_cold | 2.6e-06 | 0.0044 | 0.0044 | 0.021 | 0.049 |
| ff_hot | 4.8e-05 | 0.16 | 0.16 | 4.3 | 0.96 |
| cross_ss | 3.4e-09 | 2.1e-05 | 2.1e-05 | 2.4e-05 | 0.0023 |
| cross_sf | 5.7e-07 | 0.00088 | 0.00088 | 0.0038 | 0.013 |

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
| cross_ss | 119.5 | 39.3 | 3.04 | 119.5 | 39.3 | 3.04 |
| cross_sf | 144.5 | 48.0 | 3.01 | 144.5 | 48.0 | 3.01 |

At both crossings the cell flips both ways in 2.0 to 2.7 ns (the cross_ss and cross_sf
rows of the delay table).

## Not yet covered

The fs process, mismatch, layout parasitics and power-up have not been simulated. With
VDD up and VDDL still down, both pull-downs are off and the latch keeps whatever state it
came up in. We expect OUT and OUTB to come up complementary and the first valid IN to set
them, but no run shows it yet. The bench loads each output with 0.5 pF, while the load
that a given CTL line really sees depends on the block it drives.
