# nakiva_dec on ihp-sg13g2, for the stock OpenROAD-flow-scripts Makefile

NAKIVA_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
NAKIVA_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = nakiva_dec
export DESIGN_NICKNAME = nakiva_dec
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(NAKIVA_FLOW)/../rtl/nakiva_dec.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(NAKIVA_FLOW)/constraint.sdc

# the stock flow erases SDC_FILE before CTS, and post_cts.tcl sources it again
export NAKIVA_SDC_FILE = $(SDC_FILE)

# kit Liberty, slow at 1.08 V and 125 C, fast at 1.32 V and -40 C
export CORNERS = slow fast
export SLOW_LIB_FILES = $(NAKIVA_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(NAKIVA_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(NAKIVA_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib

# The core sits on the site grid (0.48 by 3.78 um), 209 sites by 27 rows, so that the
# floorplan does not snap it below 100 um. The power ring takes the 20 um around it.
export DIE_AREA = 0 0 140.64 144.90
export CORE_AREA = 20.16 22.68 120.48 124.74
export PLACE_DENSITY = 0.6

# clock tree within the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# timing repair after the tree, with the port delays taken from the built tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(NAKIVA_FLOW)/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# routing grid on the cell pitch
export MAKE_TRACKS = $(NAKIVA_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(NAKIVA_FLOW)/fastroute.tcl

# fillers only, no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# each corner's worst slack, for flow/report.py
export POST_FINAL_REPORT_TCL = $(NAKIVA_FLOW)/corner_slack.tcl
