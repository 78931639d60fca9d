# ======================================================================
# config.mk  OpenROAD flow settings of anctri_seq
# ======================================================================
ANCTRI_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ANCTRI_ROOT := $(abspath $(ANCTRI_FLOW)/..)

# ---------------------------------------------------------------- design
export DESIGN_NAME        = anctri_seq
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(ANCTRI_ROOT)/rtl/anctri_seq.sv
export SDC_FILE           = $(ANCTRI_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ---------------------------------------------------------------- corners
# Timing repair loads both corners, so hold is repaired at the fast one.
# The hold margin covers the gap between that session and timing one
# corner at a time.
export CORNERS            = slow fast
export HOLD_SLACK_MARGIN  = 0.05

# ---------------------------------------------------------------- floorplan
export CORE_UTILIZATION   = 35
export PLACE_DENSITY      = 0.60

# The platform's tracks miss the cells' grid. On a grid of 0.48 um by
# 0.42 um, pin access and detailed routing take less than half the time.
export MAKE_TRACKS        = $(ANCTRI_FLOW)/make_tracks.tcl

# ---------------------------------------------------------------- clock tree
# Liberty's fanout limit of 8 holds on the clock net too.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# ---------------------------------------------------------------- route
export FASTROUTE_TCL      = $(ANCTRI_FLOW)/fastroute.tcl

# Decap cells are kept out of the fill. Placed after detailed routing,
# their metal breaks the routing rules.
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
