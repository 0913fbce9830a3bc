# nakiva_bias

The bias cell turns IREF, a 10 uA current that the IP sinks, into one 10 uA current for each
block. IREF feeds the NMOS diode MN0, MN1 copies it into the PMOS diode MP0, and MP1 to MP6
source it into the IB pins of S1, S2, S3, A1, A2 and the buffer. Each block sinks its IB
through its own NMOS diode. There is no loop and no start-up circuit.

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 3.3 V, ground |
| IREF | input | 10 uA sunk by the cell |
| IB_S1, IB_S2, IB_S3, IB_A1, IB_A2, IB_BUF | output | 10 uA sourced into each block |

Every device is 4 um long, so the copies keep their current over the spread of the IB pins'
voltages, which run from about 0.6 V (the buffer) to 2.2 V (a stage). The NMOS pair runs
at 5 uA per square and the PMOS at 1.7 uA per square, both near gm/ID 6. An error common to
all the IB currents scales every block's currents together, so it moves gains by the change
in gm only and does not move any common mode, since each stage's load drop and its replicas
scale alike. The chain gives each IB route from the cell to its block an estimated 20 fF of
wire.

| corner | IB into S1 | IB into A1 | IB into the buffer | IB_S1 pin | IB_BUF pin |
|---|---|---|---|---|---|
| tt | 10.45 uA | 10.47 uA | 10.47 uA | 2.07 V | 0.72 V |
| ss_cold | 10.34 uA | 10.38 uA | 10.38 uA | 2.23 V | 0.82 V |
| ff_hot | 10.55 uA | 10.57 uA | 10.57 uA | 1.90 V | 0.63 V |

These are operating points of the whole chain at code 27 (schematic), from
`python3 benches/run_deck.py` on a deck that loads the chain as the cm bench does and prints
the output devices' currents. The 4 % above 10 uA is the bench's 10 MOhm in parallel with
IREF (0.24 uA) and MN1's higher drain voltage than MN0's.

## Block testbench

`benches/blocks/bias_fixture.inc` holds the cell on its own. IREF is 10 uA from VDD in
parallel with 10 MOhm, as in the chain fixture, and each IB output feeds the receiving
block's own input devices at their drawn sizes: for each stage the diode MD (4/2) on top of
the diode MR (24/11 in eight fingers), for each attenuator its four 4/4 diodes MIB1 to MIB4,
and for the buffer its IB diode MREF1 (160/20 in two fingers). The mirror gates that hang on
those pins carry no DC and are left out. VDD ramps from 0 V in 2 us, and every figure is an
average over 15 to 20 us of the transient, read through a 0 V source in each IB line.

`benches/blocks/bias_tb.sp` is the sign-off's bench in `signoff/nakiva_bias.toml`. It prints
each IB current and pin voltage, IREF with its 10 MOhm share, the cell's own supply current
and the largest copy error of any output against that IREF (`ib_error_pct`, the row
bias_copy_error, at most 4 %). It probes nets only, so it runs on the extraction as well as
on the schematic. `benches/blocks/bias_headroom_tb.sp` prints the least VDS - VDSAT of
every transistor of the cell. It reads the devices by name, which the extraction renumbers,
so it runs on the schematic only. In both, a failed measure or a missing device prints a
line starting with "error", which makes the runner fail.

## Results

Every figure in this section is a schematic figure, from the top of the repository after
`make build/xschem/nakiva_bias.spice`, with the schematic's route estimates of 20 fF on each
IB pin still in the cell, with

```
python3 benches/run_deck.py benches/blocks/bias_tb.sp --folder /tmp/nakiva-cross/bias_tb/RUN OPTIONS
```

and the headroom columns from the same decks before the headroom moved to its own deck.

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
| x_sf_cold, x_fs_cold | `--process sf` (or `fs`) `--temp -40 --vdd 3.0 --vddl 1.08 --res typ --cap typ` |
| x_sf_hot, x_fs_hot | `--process sf` (or `fs`) `--temp 85 --vdd 3.0 --vddl 1.08 --res typ --cap typ` |
| x_sf_cold_hv, x_fs_cold_hv | as x_sf_cold and x_fs_cold with `--vdd 3.6` |
| x_sf_hot_hv, x_fs_hot_hv | as x_sf_hot and x_fs_hot with `--vdd 3.6` |

The three stage outputs print the same figures, and so do the two attenuator outputs. The
"others" column is the least headroom of MP0, MP4 to MP6, MN0 and MN1.

| run | IREF (uA) | IB_S1..S3 (uA) | IB_A1, A2 (uA) | IB_BUF (uA) | largest copy error (%) | IB_S1 pin (V) | IB_A1 pin (V) | IB_BUF pin (V) | cell current (uA) | MP1..MP3 (V) | others (V) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 10.24 | 10.45 | 10.47 | 10.47 | 2.30 | 2.068 | 0.818 | 0.723 | 73.2 | 0.977 | 0.636 |
| ss_cold | 10.20 | 10.34 | 10.38 | 10.38 | 1.73 | 2.233 | 0.902 | 0.816 | 72.5 | 0.545 | 0.735 |
| ss_hot | 10.20 | 10.33 | 10.37 | 10.37 | 1.63 | 2.150 | 0.834 | 0.726 | 72.5 | 0.563 | 0.635 |
| ff_cold | 10.27 | 10.58 | 10.60 | 10.60 | 3.19 | 1.989 | 0.802 | 0.718 | 74.1 | 1.393 | 0.636 |
| ff_hot | 10.28 | 10.55 | 10.57 | 10.57 | 2.88 | 1.903 | 0.734 | 0.629 | 73.9 | 1.413 | 0.537 |
| x_ss_cold_hv | 10.26 | 10.50 | 10.53 | 10.53 | 2.60 | 2.239 | 0.904 | 0.818 | 73.6 | 1.139 | 0.735 |
| x_ff_hot_lv | 10.22 | 10.40 | 10.43 | 10.43 | 2.09 | 1.898 | 0.733 | 0.627 | 72.9 | 0.820 | 0.537 |
| x_ss_cold_bcs | 10.20 | 10.34 | 10.38 | 10.38 | 1.73 | 2.233 | 0.902 | 0.816 | 72.5 | 0.545 | 0.735 |
| x_ss_hot_bcs | 10.20 | 10.33 | 10.37 | 10.37 | 1.63 | 2.150 | 0.834 | 0.726 | 72.5 | 0.563 | 0.635 |
| x_ff_cold_wcs | 10.27 | 10.58 | 10.60 | 10.60 | 3.19 | 1.989 | 0.802 | 0.718 | 74.1 | 1.393 | 0.636 |
| x_ff_hot_wcs | 10.28 | 10.55 | 10.57 | 10.57 | 2.88 | 1.903 | 0.734 | 0.629 | 73.9 | 1.413 | 0.537 |
| x_sf_cold | 10.20 | 10.36 | 10.40 | 10.40 | 1.95 | 2.172 | 0.877 | 0.792 | 72.7 | 0.610 | 0.711 |
| x_sf_hot | 10.21 | 10.36 | 10.39 | 10.39 | 1.82 | 2.088 | 0.809 | 0.702 | 72.6 | 0.629 | 0.611 |
| x_fs_cold | 10.21 | 10.38 | 10.41 | 10.41 | 2.02 | 2.046 | 0.826 | 0.742 | 72.8 | 0.733 | 0.661 |
| x_fs_hot | 10.21 | 10.37 | 10.40 | 10.41 | 1.88 | 1.961 | 0.758 | 0.652 | 72.7 | 0.752 | 0.562 |
| x_sf_cold_hv | 10.26 | 10.53 | 10.55 | 10.56 | 2.85 | 2.177 | 0.879 | 0.793 | 73.8 | 1.204 | 0.711 |
| x_sf_hot_hv | 10.27 | 10.51 | 10.53 | 10.53 | 2.58 | 2.094 | 0.811 | 0.703 | 73.6 | 1.221 | 0.612 |
| x_fs_cold_hv | 10.27 | 10.54 | 10.57 | 10.57 | 2.92 | 2.052 | 0.828 | 0.743 | 73.9 | 1.327 | 0.661 |
| x_fs_hot_hv | 10.27 | 10.52 | 10.54 | 10.54 | 2.64 | 1.967 | 0.760 | 0.654 | 73.7 | 1.345 | 0.562 |

The hard end is low VDD, because the stage pins sit near 2.2 V and leave the PMOS outputs
MP1 to MP3 the least room. Their least headroom is 0.55 V at ss_cold, so every output
stays saturated at every run. High VDD gives the largest copy error, 3.2 % at ff_cold,
because the drain voltages of the copies (MN1 against MN0, each output against MP0) part
further as VDD rises. The cell has no resistor and its only
capacitors were wire estimates, so the passive corner changes nothing at DC (x_ss_cold_bcs
prints what ss_cold prints). The tt, ss_cold
and ff_hot rows agree with the chain's operating points above within 0.01 uA and 0.01 V.

Not yet simulated: noise of the bias on its own.

## Layout

![nakiva_bias layout](nakiva_bias_layout.png)

`layout/nakiva_bias.tcl` draws the cell in 80 by 70 um (5,595 um2, the figure
nakiva_bias.area_um2 of `signoff run signoff/nakiva_bias.toml`). Every transistor is drawn
as one-finger units of its schematic fingers: MN0 and MN1 as two 4/4 um units each, MP0 to
MP6 as four 6/4 um units each. Each unit's source drops to its row's tap rail, its drain to
its net's Metal2 track below the row, and its gate to a Metal1 rail above the row, and a
shorted dummy ends every row.

The NMOS row holds MN0 (A) and MN1 (B) as D A B B A D, so the copy and the diode share
their centroid. The PMOS array has four rows of seven units inside one n-well with its
ring. Every row holds one unit of each of MP0 to MP6:

| row | units, left to right |
|---|---|
| 3 | MP6 MP5 MP4 MP0 MP3 MP2 MP1 |
| 2 | MP4 MP3 MP2 MP1 MP0 MP6 MP5 |
| 1 | MP5 MP6 MP0 MP1 MP2 MP3 MP4 |
| 0 | MP1 MP2 MP3 MP0 MP4 MP5 MP6 |

Rows 0 and 3 mirror each other, as do rows 1 and 2, so each device's four units have
their centroid at the array's centre, common with the diode MP0, and a gradient in either
direction moves every copy alike. The second pair of rows is shifted so that no device
keeps one column. The nets leave on Metal3 columns at 0.8 um pitch left of the arrays, and
the pins IREF and IB_* sit on those columns at the bottom edge, VDD and VSS on the rings.

The extraction (capacitance only, 331 fF of wiring) puts 122 fF between PG and VDD, which
only steadies the mirror gate, and 17 to 25 fF between neighbouring IB lines, mostly
between the parallel Metal2 drain tracks of the PMOS rows. Each IB node sits on its block's
diode (near 17 kOhm), so 25 fF passes a thousandth of a signal at 500 kHz from one block's
bias into the next, and the nodes carry only common-mode signal. Moving the Metal3 columns
to 1.6 um pitch lowered that coupling by 2.1 fF at most, so the columns stay at 0.8 um.

| figure | tt schematic | tt extracted | ff_hot schematic | ff_hot extracted |
|---|---|---|---|---|
| IREF (uA) | 10.238 | 10.238 | 10.276 | 10.276 |
| IB into S1 (uA) | 10.445 | 10.445 | 10.549 | 10.549 |
| IB into the buffer (uA) | 10.474 | 10.474 | 10.571 | 10.571 |
| largest copy error (%) | 2.300 | 2.300 | 2.877 | 2.876 |
| cell current (uA) | 73.19 | 73.19 | 73.88 | 73.88 |

The extracted columns come from `signoff run signoff/nakiva_bias.toml`, the schematic ones
from `signoff sim signoff/nakiva_bias.toml bias --schematic`, both on `benches/blocks/bias_tb.sp`,
whose loads carry no route estimate. ff_hot is the row's worst corner (ss_cold: 1.726 % on
both). At DC the wiring's capacitance changes nothing, as expected. The copy error is the
systematic one of the drain voltages, since the runs hold no mismatch; the common centroid
acts on gradients, which the models do not draw, and mismatch between the outputs is still
not simulated.
