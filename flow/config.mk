# calibration engine on sky130hd
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))
CELL_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = cal_engine
export DESIGN_NICKNAME = cal_engine
export PLATFORM = sky130hd

# design and constraints
export VERILOG_FILES = $(sort $(wildcard $(PROJECT_DIR)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export VERILOG_TOP_PARAMS = COLUMNS 16
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# The clock tree stage has no SDC_FILE when it reads the SDC again.
export CAL_SDC_FILE = $(SDC_FILE)

# timing corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CELL_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(CELL_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# The flow takes the period for ABC from the SDC's text, where it is a variable.
export ABC_CLOCK_PERIOD_IN_PS = 20000

# Place at an even density with a site between cells, because pin access and
# detailed routing then take half the time of a denser placement.
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.47
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Build the clock tree of clkbuf_4 cells with no latency balancing and no dummy loads.
# At 50 MHz hold buffers repair the skew that the clock gates leave, at far less power
# than the clkbuf_16 trunk and delay buffers of the default tree drew.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -no_insertion_delay \
    -dont_use_dummy_load -buf_list sky130_fd_sc_hd__clkbuf_4

# timing repair
export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# Leave buffering out of setup repair: it built chains of 40 buffers in series.
export SETUP_MOVE_SEQUENCE = unbuffer,sizeup,swap,clone,split

# routing
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export POST_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/post_grt.tcl
