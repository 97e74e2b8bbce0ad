export DESIGN_NAME = pll_control
export DESIGN_NICKNAME = pll_control
export PLATFORM = ihp-sg13g2

PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# SOURCES
# The same files as the RTL lint, the package first.
RTL_PACKAGE := $(PROJECT_ROOT)/rtl/pll_control_pkg.sv
export VERILOG_FILES = $(RTL_PACKAGE) $(sort $(filter-out $(RTL_PACKAGE),$(wildcard $(PROJECT_ROOT)/rtl/*.sv)))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05

# FLOORPLAN
export CORE_UTILIZATION = 55
export PLACE_DENSITY = 0.70

# ROUTING
export MAKE_TRACKS = $(PROJECT_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl

# RELEASE GATE
# A pin swap would move the reference to the release gate's other input, away from the pin where
# the SDC stops the clock, and a clone would have no stop at all.
export SKIP_PIN_SWAP = 1
export SKIP_GATE_CLONING = 1

# CLOCK TREE
# The kit's Liberty allows a fanout of 8, which binds the tree's leaves too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export POST_CTS_TCL = $(PROJECT_ROOT)/flow/cts.tcl

# REPORT
export POST_FINAL_REPORT_TCL = $(PROJECT_ROOT)/flow/report.tcl

# FILL
# Decap cells break the kit's rule M1.b, so the rows get plain fill cells.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL = 1
