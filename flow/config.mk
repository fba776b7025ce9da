# Pribal gain-step control, ORFS configuration

CONTROL_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)
CONTROL_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = pribal_gain_control
export DESIGN_NICKNAME = pribal_gain_control
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(CONTROL_ROOT)/rtl/pribal_gain_control.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(CONTROL_ROOT)/flow/pribal_gain_control.sdc

# Keep the SDC path for the post-tree hook, where SDC_FILE is no longer set
export CONTROL_SDC = $(SDC_FILE)

# Repair at both library corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CONTROL_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(CONTROL_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 25
export PLACE_DENSITY = 0.6

# Clock tree
# The tree's own repair runs in the post-tree hook, after the SDC is read again with
# propagated clocks. Clusters stay within the Liberty fanout limit of 8.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(CONTROL_ROOT)/flow/post_cts.tcl
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing
# Tracks on the cell grid and a lighter layer adjustment shorten routing on this kit.
# Fillers go in before detailed routing, without decaps.
export MAKE_TRACKS = $(CONTROL_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(CONTROL_ROOT)/flow/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(CONTROL_ROOT)/flow/pre_route.tcl
export USE_FILL = 0
