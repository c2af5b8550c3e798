export DESIGN_NAME = tutis_logic
export PLATFORM    = sky130hd

TUTIS_ROOT := $(realpath $(dir $(DESIGN_CONFIG))/..)
TUTIS_FLOW := $(TUTIS_ROOT)/flow

export VERILOG_FILES = $(TUTIS_ROOT)/rtl/tutis_sequencer.sv \
                       $(TUTIS_ROOT)/rtl/tutis_counter.sv \
                       $(TUTIS_ROOT)/rtl/tutis_ratio.sv \
                       $(TUTIS_ROOT)/rtl/tutis_logic.sv
export SDC_FILE = $(TUTIS_FLOW)/tutis_logic.sdc
export SYNTH_HDL_FRONTEND = slang
export NUM_CORES = 2

# slow and fast corners, so that hold is repaired where it is shortest
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export CORE_UTILIZATION = 35
# with the default 1 um margin the edge pins sat beside the stripes' via stacks, which routing never cleared
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.55

export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# conb_1 beside some cells breaks npc.2, so it is padded before every legalisation
export PRE_DETAIL_PLACE_TCL = $(TUTIS_FLOW)/tie_padding.tcl
export PRE_CTS_TCL = $(TUTIS_FLOW)/tie_padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(TUTIS_FLOW)/tie_padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(TUTIS_FLOW)/tie_padding.tcl
