# cam_ctrl flow settings

CTRL_FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
CTRL_ROOT := $(abspath $(CTRL_FLOW_DIR)/..)
CTRL_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = cam_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(CTRL_ROOT)/rtl/cam_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(CTRL_FLOW_DIR)/cam_ctrl.sdc
export ABC_CLOCK_PERIOD_IN_PS = 10000

# Repair at both ends of 1.62 to 1.98 V and -40 to 85 C.
# ss_n40C_1v60 is the slowest register library at the kit's lowest supply (dfrtp_1 clock to Q
# 0.594 ns against 0.572 ns at 100 C). ff_n40C_1v95 is the fastest at its highest supply (0.176 ns
# against 0.188 ns at 100 C). The kit has no 1.98 V library, so the fast corner is 30 mV short.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CTRL_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(CTRL_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.05

# Stay on one core beside the simulations of a sign-off run
export NUM_CORES = 1

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# Repair after the tree with the port delays taken from it. SDC_FILE is erased by then, so the
# hook reads the constraints under a name of its own.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(CTRL_FLOW_DIR)/post_cts.tcl
export CTRL_SDC = $(SDC_FILE)
