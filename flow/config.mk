export DESIGN_NAME = prbs7_checker
export PLATFORM    = sky130hd

export VERILOG_FILES      = $(DESIGN_DIR)/../rtl/prbs7_checker.sv
export SDC_FILE           = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Yosys's own abc pass turns the counters into slow ripple chains on sky130hd
export SYNTH_ARGS = -noabc

# The platform's half adders are placed before abc runs, and their sum output
# takes 0.6 ns at ss_n40C_1v60, so the counters are left to abc as gates.
export ADDER_MAP_FILE =

# Timing corners
SC_HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export CORNERS = slow_hot slow_cold fast
export SLOW_HOT_LIB_FILES  = $(SC_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export SLOW_COLD_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES      = $(SC_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Wide OR, three-input XOR and four-input mux cells slow down 2.6 to 2.8 times
# from tt to ss_n40C_1v60, against 2.2 for most cells, and abc maps at tt.
export DONT_USE_CELLS += \
    sky130_fd_sc_hd__or3_* sky130_fd_sc_hd__or3b_* \
    sky130_fd_sc_hd__or4_* sky130_fd_sc_hd__or4b_* sky130_fd_sc_hd__or4bb_* \
    sky130_fd_sc_hd__xor3_* sky130_fd_sc_hd__xnor3_* sky130_fd_sc_hd__mux4_*

# Floorplan
export CORE_UTILIZATION = 30

# Timing repair
export HOLD_SLACK_MARGIN = 0.10

# The port budgets count from the built tree, so the repair after CTS is moved
# into a hook that reads the SDC again first. The SDC path goes under a name of
# our own, because the flow drops SDC_FILE before that stage. run.sh writes
# the hooks into the work folder.
export SKIP_CTS_REPAIR_TIMING = 1
export CHECKER_SDC  = $(SDC_FILE)
export POST_CTS_TCL = $(WORK_HOME)/post_cts.tcl

# conb_1 next to some cells breaks npc.2, so it is padded before every
# legalisation.
export PRE_DETAIL_PLACE_TCL = $(WORK_HOME)/tie_padding.tcl
export PRE_CTS_TCL          = $(WORK_HOME)/tie_padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(WORK_HOME)/tie_padding.tcl

export OR_SEED = 1
