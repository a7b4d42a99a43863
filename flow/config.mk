# Amris trim register flow

FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = amris_trim_reg
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)../rtl/amris_trim_reg.sv
export SDC_FILE = $(FLOW_DIR)constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# timing at both ends of the 1.08 V to 1.32 V supply
# The platform names the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty files.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# The stock reports give each path group's worst slack over both corners, so the final stage also writes it
# for each corner alone.
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)corner_slack.tcl

# floorplan
# The platform's power grid needs a core of at least 53.6 um each way for its TopMetal straps, and 16.5 um
# around the core for its ring. The core's corner lies on the site grid (0.48 um by 3.78 um).
export DIE_AREA = 0 0 89.28 94.50
export CORE_AREA = 17.28 18.90 72.00 75.60
export PLACE_DENSITY = 0.6

# clock tree
# The kit's Liberty limits every fanout to 8, the clock tree's leaves included.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing
export MAKE_TRACKS = $(FLOW_DIR)make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)fastroute.tcl

# Decap cells break the kit's rule M1.b, so the rows are filled with filler cells alone.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
