# ==========================================================================================
# config.mk    OpenROAD flow settings of the test-mode counter
# ==========================================================================================
export DESIGN_NAME     = tm_counter
export DESIGN_NICKNAME = tm_counter
export PLATFORM        = ihp-sg13g2

# ---- sources -----------------------------------------------------------------------------
export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/tm_counter.sv
export SDC_FILE           = $(PROJECT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ---- corners -----------------------------------------------------------------------------
# The flow repairs at the kit's slow and fast Liberty corners together; the hold margin keeps
# the fast corner's repair ahead of the 5 % derate.
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05

# ---- floorplan ---------------------------------------------------------------------------
# About 70 cells: a small square core, placed loosely so that routing is easy
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60

# ---- clock tree --------------------------------------------------------------------------
# Liberty's fanout limit of 8 binds the tree: leaves in clusters of 8 at most
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100

# ---- routing -----------------------------------------------------------------------------
# The kit's own routing tracks, and a light layer adjustment. Tracks of 0.48 x 0.42 um on every
# layer left one Metal3 spacing error that the detailed router fought for 19 iterations (276 CPU-s
# of flow, 217 of them in the router); on the kit's tracks it converges in three (183 CPU-s).
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl

# ---- fill --------------------------------------------------------------------------------
# fillers only: the kit's decap cells are not placed by the flow
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
