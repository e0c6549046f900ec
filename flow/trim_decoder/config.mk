# Trim decoder through the stock ORFS flow on sky130hd

export DESIGN_NAME = trim_decoder
export DESIGN_NICKNAME = trim_decoder
export PLATFORM = sky130hd

# Paths count from this file, so that a patched copy of the project builds its own sources.
TRIM_FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
TRIM_PROJECT_DIR := $(abspath $(TRIM_FLOW_DIR)/../..)

export VERILOG_FILES = $(TRIM_PROJECT_DIR)/rtl/trim_decoder.sv
export SDC_FILE = $(TRIM_FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The platform carries only the typical Liberty, so both corners come from the PDK.
# They are the slow and fast corners signoff uses for sky130hd.
TRIM_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(TRIM_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(TRIM_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.1

# The stock power grid puts its first met4 and met5 straps 13.6 um in and needs 28.8 um
# of core for them, so the die is set by the grid and not by the 46 cells.
export DIE_AREA = 0 0 42 42
export CORE_AREA = 4 4 38 38
export PLACE_DENSITY = 0.6

# Left to itself buffer_ports puts a delay cell (clkdlybuf4s15_1) on every port.
# A plain buffer gives the switch gates a sharp edge.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

export NUM_CORES ?= 2
