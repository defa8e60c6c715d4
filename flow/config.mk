flow_dir := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
project_dir := $(abspath $(flow_dir)/..)
kit_lib_dir := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = ikalna_seq
export DESIGN_NICKNAME = ikalna_seq
export PLATFORM = sky130hd

export VERILOG_FILES = $(project_dir)/rtl/ikalna_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(flow_dir)/constraint.sdc
# the flow would take the SDC's -period as picoseconds and ask abc for 20 ps
export ABC_CLOCK_PERIOD_IN_PS = 20000

# slow is the kit's library nearest 1.62 V and 85 C (ss, 1.60 V, 100 C), and fast the one
# nearest 1.98 V and -40 C (ff, 1.95 V, -40 C). Synthesis maps at the platform's typical library.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(kit_lib_dir)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(kit_lib_dir)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# the flow repairs hold with both corners in one session, so it keeps 0.1 ns in hand for
# the read-out that times each corner alone
export HOLD_SLACK_MARGIN = 0.1

# floorplan and placement
export DIE_AREA = 0 0 80 80
export CORE_AREA = 5.52 5.44 74.52 73.44
export PLACE_DENSITY = 0.5

# the stock repair after the tree times the ports against ideal clock budgets, so it is
# skipped and the hook repeats it with the constraints read again on the built tree
export SKIP_CTS_REPAIR_TIMING = 1
export IKALNA_SDC = $(SDC_FILE)

export OR_SEED = 7

# run-time hooks, written into the run folder by run.sh
export PRE_DETAIL_PLACE_TCL = $(WORK_HOME)/conb_padding.tcl
export PRE_CTS_TCL = $(WORK_HOME)/conb_padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(WORK_HOME)/conb_padding.tcl
export POST_CTS_TCL = $(WORK_HOME)/post_cts.tcl
