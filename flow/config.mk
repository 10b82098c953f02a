export PROJECT_DIR := $(abspath $(dir $(DESIGN_CONFIG))/..)

export DESIGN_NAME = cal_logic
export DESIGN_NICKNAME = cal_logic
export PLATFORM = sky130hd

# SOURCES
export VERILOG_FILES = $(PROJECT_DIR)/rtl/cal_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT_DIR)/flow/cal_logic.sdc

# The stock flow reads the SDC's -period as picoseconds for ABC; ours is in ns.
export ABC_CLOCK_PERIOD_IN_PS = 125000

# CORNERS
# Both ends of VCORE are taken cold. At 1.60 V the cells are slower at -40 C than at 100 C, and their
# removal time is longest there.
export LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.5

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.55

# CLOCK TREE
# Port delays count from the built tree, so timing is repaired in the hook once the SDC is read again.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PROJECT_DIR)/flow/post_cts.tcl
export CAL_LOGIC_SDC = $(SDC_FILE)
