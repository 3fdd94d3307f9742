export DESIGN_NAME = rrm_ctrl
export DESIGN_NICKNAME = rrm_ctrl
export PLATFORM = sky130hd

# PROJECT_ROOT is passed in by run_flow.py
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/rrm_ctrl.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# TIMING CORNERS
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# CLOCK TREE
# The stock tree is built of clkbuf_16, adds dummy loads, and pads the free
# clock with delay buffers to match the latency behind the clock gates. At
# 25 MHz each such buffer draws about 5 uW, more than the idle budget of the
# logic, so the trees are built of clkbuf_2 without either, and hold is
# repaired on the data paths instead. Only the three gated clocks with many
# flops get a tree. clk, div_clk, run_clk, timer_clk and step_clk have few
# sinks or pulse seldom in a run, so each is driven by its pin or gate alone.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -no_insertion_delay -dont_use_dummy_load \
    -root_buf sky130_fd_sc_hd__clkbuf_2 -buf_list sky130_fd_sc_hd__clkbuf_2 \
    -clk_nets {search_clk sample_clk result_clk}
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PROJECT_ROOT)/flow/post_cts.tcl
# The stock scripts drop SDC_FILE before CTS, so post_cts.tcl reads the
# constraints under a name of its own.
export RRM_SDC_FILE = $(SDC_FILE)

# REPORTS
export POST_FINAL_REPORT_TCL = $(PROJECT_ROOT)/flow/final_report.tcl
