# nevbuf_seq OpenROAD flow configuration

SEQ_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
SEQ_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

ifeq ($(strip $(SEQ_NETLIST)),)
  $(error SEQ_NETLIST must name the synthesised netlist of nevbuf_seq)
endif

export DESIGN_NAME = nevbuf_seq
export PLATFORM = sky130hd

# Netlist from flow/synth_seq.tcl
export SYNTH_NETLIST_FILES = $(SEQ_NETLIST)
export SDC_FILE = $(SEQ_FLOW_DIR)/nevbuf_seq.sdc
export SEQ_SDC = $(SDC_FILE)

# Timing corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SEQ_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SEQ_LIB_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib
export SLOW_RCX_RULES = $(PDK_ROOT)/sky130A/libs.tech/openlane/rules.openrcx.sky130A.max.calibre
export FAST_RCX_RULES = $(PDK_ROOT)/sky130A/libs.tech/openlane/rules.openrcx.sky130A.min.calibre

# Floorplan
export DIE_AREA = 0 0 50 50
export CORE_AREA = 5.52 5.44 44.62 43.52
export PLACE_DENSITY = 0.5
export DONT_BUFFER_PORTS = 1

# Timing repair after the tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SEQ_FLOW_DIR)/seq_post_cts.tcl
export HOLD_SLACK_MARGIN = 0.1

# Run length
export NUM_CORES = 2
export OR_SEED = 1
