# trim_ctrl on the stock flow

flow_dir := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME     = trim_ctrl
export DESIGN_NICKNAME = trim_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(flow_dir)/../rtl/trim_ctrl.sv
export SDC_FILE           = $(flow_dir)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Give ABC the xtal period
# The kit's config.mk takes it from a literal -period in the SDC, and this SDC holds variables.
export ABC_CLOCK_PERIOD_IN_PS = 31250

# Size the floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60

# Repair at both corners
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Build the clock tree
# The Liberty fanout limit of 8 binds the tree too, so clusters hold 8 sinks at most.
# A buffer distance of 20 um puts a buffer at every branch of the tree. At 100 um the
# branches were shorter than the distance, so one root buffer drove all 16 leaf buffers
# of the 66 xtal sinks, twice the fanout limit.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 20

# Repair timing on the built tree
# The stock repair after the tree is skipped and runs from post_cts.tcl instead, once the SDC is reloaded with propagated clocks.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(flow_dir)/post_cts.tcl

# Set up routing
# The kit's tracks miss the cells' grid. In a run with its tracks and its layer adjustment of 0.05, global and detailed routing of this block took 163 s instead of 58 s.
export MAKE_TRACKS   = $(flow_dir)/tracks.tcl
export FASTROUTE_TCL = $(flow_dir)/fastroute.tcl

# Fill without decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
