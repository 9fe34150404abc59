FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
PROJECT_ROOT := $(abspath $(FLOW_DIR)/../..)
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = qualify
export DESIGN_NICKNAME = qualify
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/qualify.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export QUALIFY_SDC = $(FLOW_DIR)/constraint.sdc

# repair against the slow and fast corners, not the typical one alone
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.05

# the tree's own repair is skipped and redone with propagated clocks
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# a core wide enough for one met4 and one met5 strap of the grid
export DIE_AREA = 0 0 60 60
export CORE_AREA = 10 10 50 50
export PLACE_DENSITY = 0.5

# left to itself buffer_ports puts the delay cell clkdlybuf4s15_1 on every
# port, clk_q too, and Magic's full rules flag licon.8a inside that cell
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__clkbuf_4

export ABC_AREA = 1
export EQUIVALENCE_CHECK = 0
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/post_final.tcl
