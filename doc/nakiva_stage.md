# nakiva_stage amplifier stage

S1, S2 and S3 are three copies of this cell. Each is a source-degenerated NMOS pair with
the switched-current load, the technique that lets the chain run without common-mode
feedback. When the code raises a load's resistance, the same code steers a mirrored PMOS
current into the output, so the current through the resistors falls in proportion and the
drop across them, which sets the output common mode, stays where it was.

## Circuit

The input pair M1 and M2 has a tail sink on each source (MT1, MT2) and its degeneration
between the sources. RS_big (RB1 and RB2 in series) is always in. H switches RS_small
(RS1, MH, RS2) in parallel with it. MH sits at the middle of RS_small, which is an AC ground
for the differential signal, so its channel never moves with the signal. The degeneration
carries no DC, so H changes no bias point.

Each load is 34 rppd units of w 2 um and l 12.1 um (1.6 kOhm), in segments of 12, 5, 7 and
10 units from the output up. PMOS switches at the VDD end (MS1 to MS3) short the upper
segments, so the load is 12, 17, 24 or 34 units for r = 0 to 3. The tail is 34 current
units of 1.25 uA. Current groups of 10, 7 and 5 units (MG1 to MG3) are steered into the
output together with segments 1, 2 and 3, so the load resistance times the resistor current
is 12 x 34 = 17 x 24 = 24 x 17 = 34 x 12 = 408 units at every r. That is a drop of 0.816 V
at tt, and the output common mode is VDD - 0.816 V.

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 3.3 V, ground |
| INP, INN | input | common mode 1.65 V (1.5 to 1.8 V) |
| OUTP, OUTN | output | OUTP - OUTN has the sign of INP - INN |
| IB | input | 10 uA sourced into the cell |
| R1, R2, R3 and their complements | input | thermometer code of r, 3.3 V levels |
| H | input | 1 selects RS_small, the high-gain setting |
| HB | input | not used inside |

| setting | gain at 500 kHz, tt | plan |
|---|---|---|
| h = 1, r = 0, 1, 2, 3 | 17.66, 20.68, 23.65, 26.60 dB | 17.5 + 3r |
| h = 0, r = 0, 1, 2, 3 | -0.45, 2.57, 5.55, 8.51 dB | -0.5 + 3r |

These come from the schematic with 150 fF on each output, in a stage bench outside CI
(`python3 benches/run_deck.py` on a deck that drives the stage alone from ideal 1.65 V
inputs). The upper band edge at r = 3 is 9.5 MHz there. RS_big is
sized for an 18 dB degeneration step on the stage alone (18.09 dB at r = 3 in this bench),
which gives a step of 3.43 dB from code 5 to code 6 in the chain at tt. The step is larger
than 3 dB on purpose, see Design failures.

## Bias and matching

IB enters through MD into the reference MR (8 units). MR's gate VNB biases both tails, the
NMOS leg MNL and MCB. MNL (34 units) pulls its current out of the PMOS leg MPL (34 PMOS units
of w 6 um and l 8 um), and MPL's gate PB biases every group. MD lifts the IB pin by one VGS,
and the cascode MC, with its gate on the IB pin, holds MNL's drain near VNB. Without MC,
MNL's drain sat at PB (2.3 V) while the tails' drains sit at 0.8 V, and channel-length
modulation alone made the groups 0.9 % too large, which is 12 mV of common-mode shift.

The common mode at r = 3 rests on the ratio of the groups to the tail, and any error in it
is multiplied by 22/12. That ratio is (MNL/MT) x (MG/MPL), so MR's own mismatch cancels,
and MNL and MPL are each as large as one side's tail. In the mismatch run the worst spread
of 30 samples was 9.15 mV against the limit of 40 mV (row cm_shift_mismatch of `signoff run
signoff/nakiva.toml`, schematic).

The segment switches are sized by the current that each carries (42, 30 and 21 uA at the r
where it is on), so each drops about 4 mV. The common mode then moves by 3.53 mV over the 28
codes at tt (cm bench at tt in `signoff run signoff/nakiva.toml`, schematic).

## Cascode and its bias

MC1 and MC2 cascode the pair. Without them the pair's output resistance, about 330 kOhm with
RS_small in, sat in parallel with the load and cut the r = 3 step to 2.6 dB. The cascode gate
VC comes from RC, a rppd resistor from VDD that carries the current of 4 units through MCB,
so VC sits 0.46 V below VDD and follows the supply and the resistor corner as the outputs
do. At r = 3 and h = 1 with no signal, the operating points are:

| corner | pair VDS (VDSAT) | cascode VDS (VDSAT) | tail VDS (VDSAT) |
|---|---|---|---|
| tt | 1.01 V (0.12 V) | 0.67 V (0.13 V) | 0.81 V (0.28 V) |
| ss_cold | 0.71 V (0.10 V) | 0.69 V (0.11 V) | 0.74 V (0.26 V) |
| ff_hot | 1.32 V (0.14 V) | 0.66 V (0.15 V) | 0.89 V (0.30 V) |

These are from `python3 benches/run_deck.py` on a stage deck with ideal 1.65 V inputs, at
each corner's process, supply, temperature and resistor corner (schematic). The largest
stage output swing, 0.235 V a side, comes off the cascode's margin.

## Steering and switch order

The groups are never switched off. Each group's drain D goes either through MW to the
output or through MX, a long PMOS whose drain is at VSS, into the substrate. MX is sized so
that D sits near the output level when the group is dumped, so D hardly moves when the
group is steered back.

Each line has its own order logic, built from HV gates with L of 0.6 um (NMOS) and 0.5 um
(PMOS) because every gate there swings the full supply. A starved inverter and a restoring
inverter give a copy RD of R that lags by about 1 ns. GS = R nor RD steers the group to the
output as soon as R rises and takes it back only after RD falls. SG = R and RD, made as RB
nor RDB, opens the segment only after RD has risen and shorts it as soon as R falls. The
load drop therefore falls first in both directions, and the common mode moves toward VDD.

| transition, tt | common-mode excursion at the stage output |
|---|---|
| r 0 to 1 | +83 mV |
| r 1 to 0 | +54 mV |

These come from the schematic, in a stage deck outside CI (`python3 benches/run_deck.py`
on a deck that steps R1 and R1B with 1 ns edges, 150 fF on each output). In the chain the
ramp bench prints the excursion at OUT for every code change.

## Design failures

- **Group charge dump.** The first cut switched each group by a series PMOS only. When off,
  the group's drain rose to VDD and its 8 um channel filled with charge in triode, and
  steering it back dumped that charge into the output. The common mode jumped 476 mV for
  about 20 ns at r 0 to 1. Steering the current into MX instead keeps the group in
  saturation, and the jump is now 83 mV.
- **Order delay too long.** A 23 ns lag between the group and its segment gave a 259 mV
  excursion, because for that long the output sees the lower resistor current through the
  old resistance. The lag is now about 1 ns, just enough to fix the order.
- **Step compression.** Without cascodes the r steps at h = 1 were 2.80, 2.71 and 2.61 dB.
  The cascodes bring them to 3.02, 2.97 and 2.95 dB.
- **Trim of RS_big against the line.** With RS_big shortened to 2 x 55.5 um the chain
  stepped 3.06 dB from code 5 to code 6 at tt, but the ramp's line error grew from 0.34 dB
  to 0.59 dB at tt and reached 1.25 dB at ff_hot. Each step of r was about 0.1 dB short,
  from the groups' output resistance and from the next block's bias resistor across the
  load, so the low codes already sat above the fitted line and the trim lifted them
  further. RS_big is back at 2 x 59.5 um, and the attenuator's bias resistor was doubled
  (with half the coupling capacitance) to cut the short steps. The AC line error is then
  0.26 dB at tt, 0.70 dB at ss_cold and 0.66 dB at ff_hot (`python3 benches/run_deck.py
  benches/ac.sp` at those corners, schematic).
- **Body effect.** The pair's sources sit 0.8 V above the substrate, so gmb/gm is about 0.24
  and the degeneration acts as RS x 1.24. RS_big and RS_small were sized with that in.
