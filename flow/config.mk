# Trim search on sg13g2 standard cells

export DESIGN_NAME     = trim_search
export DESIGN_NICKNAME = trim_search
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/trim_search.sv
export SDC_FILE      = $(PROJECT_ROOT)/flow/trim_search.sdc
export SYNTH_HDL_FRONTEND = slang

# Repair at both Liberty corners of the kit, with some hold margin for the sign-off derate
LIBERTY = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export TYP_LIB_FILES  = $(LIBERTY)/sg13g2_stdcell_typ_1p20V_25C.lib
export SLOW_LIB_FILES = $(LIBERTY)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(LIBERTY)/sg13g2_stdcell_fast_1p32V_m40C.lib
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Small fixed die
export DIE_AREA  = 0 0 170 170
export CORE_AREA = 20 20 150 150
export PLACE_DENSITY = 0.75

# The platform's tracks miss the cell grid
export MAKE_TRACKS   = $(PROJECT_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl

# Liberty's fanout limit of 8 applies to the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 40

# Fillers without decaps, placed ahead of detailed routing
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(PROJECT_ROOT)/flow/fillers.tcl

export USE_FILL = 0
export TNS_END_PERCENT = 100
