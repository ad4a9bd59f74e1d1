export DESIGN_NAME     = trim_decoder
export DESIGN_NICKNAME = tektrim_decoder
export PLATFORM        = ihp-sg13g2

PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)

# SOURCES
export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/trim_decoder.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(PROJECT_ROOT)/flow/constraint.sdc

# CORNERS
# Repair sees the slow and the fast Liberty together, so hold is mended where it binds, with 0.1 ns to spare.
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
# The core is the smallest that holds one strap of the platform's power grid each way (53.6 um on TopMetal1
# and TopMetal2). The margin holds the supply rings.
export DIE_AREA  = 0 0 89.76 94.50
export CORE_AREA = 17.76 18.90 72.00 75.60

# ROUTING
# Metal1 to Metal5 tracks on the cells' own 0.48 by 0.42 um grid, because the platform's tracks miss it.
export MAKE_TRACKS   = $(PROJECT_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl

# FILL
# The decoder never switches in use, so it gets fillers and no decap cells. They are placed ahead of the
# detailed route, so that its rule check covers them.
export FILL_CELLS           = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
export PRE_DETAIL_ROUTE_TCL = $(PROJECT_ROOT)/flow/fill_before_route.tcl
