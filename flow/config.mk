export DESIGN_NAME = idac8_logic
export DESIGN_NICKNAME = idac8_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(IDAC8_ROOT)/logic/idac8_logic.sv
export SDC_FILE = $(IDAC8_ROOT)/flow/idac8_logic.sdc
export SYNTH_HDL_FRONTEND = slang

# FLOORPLAN
export DIE_AREA = 0 0 80 80
export CORE_AREA = 10 10 70 70
export PLACE_DENSITY = 0.40

# CORNERS
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# TIMING REPAIR AFTER THE TREE
# Repair after the tree runs in a step of our own, which reads the SDC again with the tree's clock
# propagated. SDC_FILE is unset by then, so the path goes as IDAC8_SDC.
export SKIP_CTS_REPAIR_TIMING = 1
export IDAC8_SDC = $(SDC_FILE)
export POST_CTS_TCL = $(IDAC8_ROOT)/flow/post_cts.tcl
