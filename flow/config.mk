export DESIGN_NAME = ldd_treg
export PLATFORM = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/ldd_treg.sv
export SDC_FILE = $(DESIGN_DIR)/ldd_treg.sdc

# fixed floorplan
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.28 54.4

# the stock flow repairs only the corners it is given, so it gets both
PDK_ROOT ?= /opt/pdk
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

export OR_SEED = 7
