PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/../..)
CELL_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# DESIGN
export DESIGN_NAME = quosam_logic
export DESIGN_NICKNAME = quosam_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/quosam_logic.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/quosam_logic/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# FLOORPLAN
export DIE_AREA = 0 0 70 70
export CORE_AREA = 7.36 8.16 62.56 62.56
export PLACE_DENSITY = 0.5

# TIMING CORNERS
# Without CORNERS the flow repairs against the typical Liberty alone, which synthesis still uses.
# These two are the kit's extremes that signoff takes for sky130hd.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CELL_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(CELL_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Hold is repaired with 0.1 ns to spare, since the bench times the layout with a 5 % derate
# and one corner loaded at a time.
export HOLD_SLACK_MARGIN = 0.1
