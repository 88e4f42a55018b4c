# ristrim_cal on sky130hd: the stock OpenROAD flow's settings (read by flow/run.sh)
export DESIGN_NAME     = ristrim_cal
export DESIGN_NICKNAME = ristrim_cal
export PLATFORM        = sky130hd

RISTRIM_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

# SystemVerilog through Yosys's built-in slang front end
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(RISTRIM_ROOT)/rtl/ristrim_cal.sv
export SDC_FILE           = $(RISTRIM_ROOT)/flow/ristrim_cal.sdc
# the SDC again after the tree (SDC_FILE is unset by the CTS stage)
export RISTRIM_SDC        = $(RISTRIM_ROOT)/flow/ristrim_cal.sdc

# two timing corners: slow at the low supply, fast at the high supply
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES  = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan and placement: about 150 cells; pins on the top and bottom edges (met2)
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60
export PLACE_PINS_ARGS  = -exclude left:* -exclude right:*

# clock tree: the stock arguments without latency balancing, which delayed the ungated
# registers (CMP_EN) to the gated ones' latency
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -no_insertion_delay

# timing repair: hold with margin at both corners; the post-tree repair in POST_CTS_TCL
export HOLD_SLACK_MARGIN      = 0.1
export SETUP_SLACK_MARGIN     = 0.05
export TNS_END_PERCENT        = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(RISTRIM_ROOT)/flow/post_cts.tcl
# worst slack at each corner after the final report
export POST_FINAL_REPORT_TCL  = $(RISTRIM_ROOT)/flow/final_slack.tcl
