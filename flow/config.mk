# Trim logic on the stock flow

export DESIGN_NAME = trimosc_trim
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(TRIMOSC_ROOT)/rtl/trimosc_trim.sv
export SDC_FILE = $(TRIMOSC_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Map for area, because the logic idles at kHz and its leakage is what counts.
# The stock flow reads the clock period from the SDC's first -period, which here is a variable.
export ABC_AREA = 1
export ABC_CLOCK_PERIOD_IN_PS = 16666667

# Liberty from the kit
export STDCELL_LIB_DIR = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(STDCELL_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(STDCELL_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(STDCELL_LIB_DIR)/sg13g2_stdcell_typ_1p20V_25C.lib

# Floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60

# Tracks on the cells' grid, and less routing capacity taken off
export MAKE_TRACKS = $(TRIMOSC_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(TRIMOSC_ROOT)/flow/fastroute.tcl

# Liberty's fanout limit of 8 holds on the clock tree as well
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Repair once the SDC is read again on the built tree
# The stock flow unsets SDC_FILE before the hook runs, so the hook takes the path under its own name.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(TRIMOSC_ROOT)/flow/post_cts.tcl
export TRIMOSC_SDC = $(SDC_FILE)
export HOLD_SLACK_MARGIN = 0.1

# Fill without decap, placed ahead of detailed routing
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(TRIMOSC_ROOT)/flow/pre_route.tcl

export OR_SEED = 1
