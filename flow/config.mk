export DESIGN_NAME = nisref_search
export DESIGN_NICKNAME = nisref_search
export PLATFORM = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/nisref_search.sv $(DESIGN_DIR)/../rtl/nisref_clock_gate.sv \
                      $(DESIGN_DIR)/../rtl/nisref_ripple_divider.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(DESIGN_DIR)/nisref_search.sdc

# CORNERS
# The nearest Liberty that the kit has on each side: ss at 1.60 V and 100 C, ff at 1.95 V and -40 C. The typical
# corner carries the power report and comes first, because OpenSTA takes the flip-flops' state-dependent leakage
# from the first corner of a session (about 9 nW a flip-flop at typical when slow was first).
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = typical slow fast
export TYPICAL_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__tt_025C_1v80.lib
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.55

# CLOCK TREE
# The ungated branch keeps toggling after calibration, so it is built from small buffers. With the divider's gate
# beside the search's, latency balancing put eight delay buffers on that branch (14 nW in DONE), so the tree is
# built without insertion delay and hold repair mends the static reset and tap paths instead.
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_1 sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -no_insertion_delay -buf_list {$(CTS_BUF_LIST)}
export PRE_CTS_TCL = $(DESIGN_DIR)/nisref_pre_cts.tcl

export POST_FINAL_REPORT_TCL = $(DESIGN_DIR)/final_reports.tcl
