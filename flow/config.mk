# wts_ctrl on sky130hd

FLOW_DIR    := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
RTL_DIR     := $(PROJECT_DIR)/rtl
LIB_DIR     := $(or $(PDK_ROOT),/opt/pdk)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export PLATFORM    = sky130hd
export DESIGN_NAME = wts_ctrl

# Sources, in the logic bench's order
export SYNTH_HDL_FRONTEND   = slang
export VERILOG_INCLUDE_DIRS = $(RTL_DIR)
export VERILOG_FILES        = $(RTL_DIR)/wts_timing_pkg.sv $(RTL_DIR)/wts_sync.sv \
                              $(RTL_DIR)/wts_edge_chain.sv $(RTL_DIR)/wts_counter.sv $(RTL_DIR)/wts_seq.sv \
                              $(RTL_DIR)/wts_result.sv $(RTL_DIR)/wts_ctrl.sv

# Synthesis
# The counter's carry and saturation decode are left to ABC, at the ring's period. Mapped to the
# kit's half adders they form a ripple of ten cells, which misses the ring's period.
export ADDER_MAP_FILE :=
export ABC_CLOCK_PERIOD_IN_PS = 2500

# Constraints
export SDC_FILE     = $(FLOW_DIR)/wts_ctrl.sdc
export WTS_SDC_FILE = $(FLOW_DIR)/wts_ctrl.sdc

# Corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
export DIE_AREA  = 0 0 80 80
export CORE_AREA = 5 5 75 75
export PLACE_DENSITY = 0.55

# Timing repair
export HOLD_SLACK_MARGIN      = 0.1
export PRE_CTS_TCL            = $(FLOW_DIR)/pre_cts.tcl
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl

# Run
export OR_SEED   = 42
export NUM_CORES = 2
