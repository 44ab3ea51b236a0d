# cielo_step_ctrl through the stock ORFS flow on ihp-sg13g2

export DESIGN_NAME = cielo_step_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/cielo_step_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc

# post-CTS repair re-reads the SDC, and SDC_FILE is unset by then
export CIELO_SDC = $(SDC_FILE)
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(DESIGN_DIR)/post_cts.tcl

# repair at both library corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# floorplan
# The stock power ring needs a core of about 100 um, 20 um inside the die,
# although the 16 cells would fit in a tenth of it.
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.6

# Track pitches on the cell grid (0.48 um sites, 3.78 um rows) instead of the
# platform's, which miss the pins and slow the router down.
export MAKE_TRACKS = $(DESIGN_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl

# clock tree
# Liberty's fanout limit of 8 binds the tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Decap cells break rule M1.b in the kit's DRC, so fill with fill cells only.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 1
