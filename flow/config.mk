export DESIGN_NAME = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM = sky130hd
export NUM_CORES = 1

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))
PDK_ROOT ?= /opt/pdk
KIT_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# NETLIST
# The flow starts from the project's own synthesis, so the routed gates are
# those that the transistor column simulates.
export VERILOG_FILES = $(PROJECT_DIR)/rtl/sequencer.sv
export SYNTH_NETLIST_FILES = $(PROJECT_DIR)/build/synth/sequencer.v
export SDC_FILE = $(FLOW_DIR)/sequencer.sdc
export SEQUENCER_SDC = $(FLOW_DIR)/sequencer.sdc

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.05
TYPICAL_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__tt_025C_1v80.lib

# The routed design is also timed at the other temperature end of each
# corner, because the column's own corners reach -40 C and 125 C, and the
# slow cells' removal times are longest cold.
SLOW_COLD_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
FAST_HOT_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 29
export PLACE_DENSITY = 0.6

# Every phase output already leaves through a sized kit driver that the column
# simulates, and a port buffer would add a stage that the column never sees.
export DONT_BUFFER_PORTS = 1

# KEPT GATES
export PRE_FLOORPLAN_TCL = $(FLOW_DIR)/keep.tcl
export PRE_PDN_TCL = $(FLOW_DIR)/release.tcl
export POST_PDN_TCL = $(FLOW_DIR)/keep.tcl

# CLOCK TREE
# The clock buffer of the RTL drives the four clock pins itself, as in the
# column's simulation. The tree builder is given only clk, whose one sink is
# that buffer, so it adds no buffer of its own.
export CTS_ARGS = -clk_nets clk
export PRE_CTS_TCL = $(FLOW_DIR)/release.tcl

# TIMING REPAIR
# Timing is repaired after the tree is built, with the SDC read again and the
# kept gates still released. Setup repair may only add buffers, because every
# other move changes a kept gate.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export SETUP_MOVE_SEQUENCE = buffer
