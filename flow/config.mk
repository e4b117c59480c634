# Controller on sky130hd through the stock ORFS flow
export DESIGN_NAME = controller
export DESIGN_NICKNAME = controller
export PLATFORM = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/controller.sv
export SYNTH_HDL_FRONTEND = slang
# no power-up preset in silicon; the registers start from their resets
export VERILOG_DEFINES = -D NO_POWER_UP_PRESET
export SDC_FILE = $(DESIGN_DIR)/controller.sdc

# The flow unsets SDC_FILE before POST_CTS_TCL runs, so the path goes under its own name too.
export CONTROLLER_SDC = $(SDC_FILE)

# corners
export KIT_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.6

# Timing repair waits until the SDC is read again on the built tree, because the port
# budgets count from the mean clock arrival.
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(DESIGN_DIR)/post_cts.tcl
