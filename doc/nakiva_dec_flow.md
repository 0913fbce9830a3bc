# nakiva_dec through the stock OpenROAD flow

The decoder (`rtl/nakiva_dec.sv`) is placed and routed in the kit's 1.2 V standard cells by
the stock OpenROAD-flow-scripts Makefile of the ihp-sg13g2 platform. We keep only the
design configuration in `flow/`, and every run works in a folder of its own outside the
sources, so nothing of the flow is copied into the repository. `flow/run.sh` runs the flow
from synthesis to the final report, then the flow's KLayout DRC, and `flow/report.py`
reads the figures from the flow's own reports.

| file | contents |
|---|---|
| flow/config.mk | the ORFS design configuration |
| flow/constraint.sdc | clock, port budgets, derates |
| flow/post_cts.tcl | timing repair after the clock tree |
| flow/make_tracks.tcl, flow/fastroute.tcl | routing grid and global routing capacity |
| flow/corner_slack.tcl | each corner's worst setup and hold slack, written in the final step |
| flow/run.sh | the run, into `$SIGNOFF_DIR` under the sign-off, else `build/flow` |
| flow/report.py | violations and worst slacks |

`make flow` runs it into `build/flow` in about two minutes on two cores (NUM_CORES = 2).
The sign-off runs the same script as the command bench `flow`.

## Configuration

| item | choice |
|---|---|
| die | 140.64 by 144.90 um |
| core | 100.32 by 102.06 um (209 sites by 27 rows), 20.16 um in from the left and right edges, 22.68 um from the bottom and 20.16 um from the top |
| placement density | 0.6 |
| clock | 20 ns on CLK, uncertainty 0.2 ns for setup and 0.05 ns for hold |
| corners | slow and fast, both timed and repaired in every step |
| derate | 0.95 early and 1.05 late on every cell and net delay |
| hold margin | HOLD_SLACK_MARGIN = 0.1 ns |
| clock tree | CTS_CLUSTER_SIZE = 8, CTS_BUF_DISTANCE = 100 um |
| routing | Metal2 to Metal5, tracks at 0.48 um in x and 0.42 um in y on Metal1 to Metal5, global routing layer adjustment 0.3 |
| fill cells | sg13g2_fill_1 and sg13g2_fill_2 |

The core is placed on the site grid because the floorplan snaps a core edge that misses the
grid inwards, and an unaligned 100 um core ends up below 100 um. The power ring of the
platform needs a core of at least 100 um and the 20 um margin around it.

The Liberty files are the kit's own, from `$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib`.

| corner | Liberty | why |
|---|---|---|
| slow | sg13g2_stdcell_slow_1p08V_125C | 1.08 V is the lowest VDDL, and 125 C lies beyond our 85 C |
| fast | sg13g2_stdcell_fast_1p32V_m40C | 1.32 V is the highest VDDL, at our coldest -40 C |
| synthesis | sg13g2_stdcell_typ_1p20V_25C | the flow maps the netlist at the typical corner |

The kit's other slow and fast files (1.35 V and 1.65 V) belong to a higher core supply and
do not apply to VDDL. Note that the kit's files are a later revision than the copies in the
ORFS platform folder. The cell names are the same, and the cell footprints that sizing
matches on are consistent within the kit's set.

### Port budgets

CODE comes from the gain controller on the same clock, and CTL drives the twenty level
shifters beside the analog chain. We give each port what such a neighbour would need.

| port | constraint |
|---|---|
| every input, CLK too | driven by sg13g2_buf_4 |
| CODE[4:0] | input delay 8 ns max, 1 ns min |
| CTL[19:0] | output delay 8 ns max, 0 ns min, 50 fF load (shifter input and wire) |
| RST_N | set_max_delay 5 ns with -ignore_clock_latency, no hold or removal check |

The port delays count from the mean clock arrival at the registers, through
`at_mean_arrival` of `/opt/signoff/sdc.tcl`, so the SDC needs the signoff package at run
time. Before the tree exists they count from the clock port. The stock flow would repair
timing right after the tree, with the port delays still measured from the port, so we set
SKIP_CTS_REPAIR_TIMING = 1 and repair in `flow/post_cts.tcl` instead. That script sets
`::clock_tree_built`, sources the SDC again (under NAKIVA_SDC_FILE, because the flow has
cleared SDC_FILE by then), repairs setup and hold, and legalises the placement. Every later
step reads the SDC that the CTS step writes, in which each port delay names its reference
register pin.

RST_N is asserted and released by the power-up logic without regard to CLK. Its delay to
the registers is bounded, but the release is not timed against CLK, so the chip must
release it away from a rising CLK edge, or with CLK stopped.

## Results

The figures below come from `signoff sim signoff/nakiva.toml flow --corner tt`, run folder
`build/signoff/nakiva.sim.flow/spec/flow/tt`. They are the flow's own, on the routed
layout with its OpenRCX extraction in the final step.

| figure | value |
|---|---|
| violations (router, antenna and DRC markers, density rules aside) | 0 |
| density markers | 15 |
| worst setup slack | 4.074 ns (slow) |
| worst hold slack | 0.139 ns (fast) |
| setup slack at slow, fast | 4.074, 4.647 ns |
| hold slack at slow, fast | 0.418, 0.139 ns |
| standard cells, fill cells not counted | 115 |
| cell area | 1896 um2 (18.5 % of the 10239 um2 core) |
| registers | 23 (sg13g2_dfrbpq_1) |
| clock tree | 5 buffers, 1 inverter |
| repair buffers | 31 |
| routed wire | 2715 um, 626 vias |

Two CTL lines never change (CTL[7] and CTL[11], the h lines of S2 and S3), so synthesis
ties them to sg13g2_tiehi cells and keeps 23 of the 25 registers. The worst setup path is
the RST_N bound into the recovery check of a CTL register (0.60 ns of a 5 ns budget). The
reg-to-reg and port paths at 20 ns have more than 11 ns to spare. The worst hold path runs
from a code register to a CTL register at the fast corner.

## How the figures are read

`flow/report.py` takes its figures from four places in the work folder.

| figure | source |
|---|---|
| routing violations | the last DRT-0199 count in `5_2_route.log`, which must match the entries of the router's `5_route_drc.rpt` |
| antenna violations | the last ANT-0002 net count in `5_2_route.log` |
| DRC markers | every item of the KLayout report `6_drc.lyrdb` (sg13g2_minimal deck) |
| slacks | `6_corner_slack.rpt` from `flow/corner_slack.tcl`, which must agree with `finish__timing__setup__ws` and `finish__timing__hold__ws` of `6_report.json` within 1 ps |

`violations` is the sum of the first three. A missing file, a line that does not parse, a
corner other than slow and fast, or a disagreement between two sources makes the script
exit non-zero with no figure printed. Its tests are in `tests/test_flow.py`.

The deck's fifteen density rules (the global densities of Activ, GatPoly, Metal1 to Metal5,
TopMetal1 and TopMetal2, and the coverage of 800 um windows) are counted apart, as
`density_markers`. They hold for a whole chip after the kit's filler has run, and an
800 um window is larger than this die, so a block on its own breaks them whatever it
contains. In the GDS of the run above, Activ covers 12.6 % of the die, GatPoly 10.9 % and
Metal1 10.4 %, against minimums of 35 %, 15 % and 35 %, so the chip's fill must cover the
decoder too.
