export DESIGN_NAME = search_logic
export PLATFORM = sky130hd

PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/search_logic.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/search_logic.sdc
export SYNTH_HDL_FRONTEND = slang

# ABC reads the target in ps, while the SDC is in ns
export ABC_CLOCK_PERIOD_IN_PS = 1000000

# small cells only, because every transistor of the logic costs time in the whole-circuit runs
export ABC_AREA = 1
export ADDER_MAP_FILE :=
export DONT_USE_CELLS += sky130_fd_sc_hd__clkinv_* sky130_fd_sc_hd__dlygate* \
  sky130_fd_sc_hd__clkdly* sky130_fd_sc_hd__dlymetal* \
  $(foreach drive,2 4 6 8 12 16,sky130_fd_sc_hd__*_$(drive))
export MIN_BUF_CELL_AND_PORTS = sky130_fd_sc_hd__buf_1 A X

# the ports face blocks of the same IP, not pads
export DONT_BUFFER_PORTS = 1

# floorplan on the site grid
export DIE_AREA = 0 0 50 50
export CORE_AREA = 5.06 5.44 44.62 43.52
export PLACE_DENSITY = 0.6

# one tree for the flip-flops and the gates of fire and sample_now
# CTS crashes (signal 11) when it splits those sinks by itself, so the clock net is named
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -clk_nets clk \
  -buf_list sky130_fd_sc_hd__clkbuf_1 -dont_use_dummy_load

# slow and fast corners
LIB_DIR = $(or $(PDK_ROOT),/opt/pdk)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# timing repair after the tree, against the constraints read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PROJECT_ROOT)/flow/post_cts.tcl
export SEARCH_LOGIC_SDC = $(SDC_FILE)

export NUM_CORES = 2
