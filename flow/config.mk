export DESIGN_NAME = hp_counter
export PLATFORM    = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/hp_counter.sv
export SDC_FILE      = $(DESIGN_DIR)/hp_counter.sdc

# SYNTHESIS
export SYNTH_HDL_FRONTEND = slang

# The half-adder cells ripple through the 8-bit counts, too slowly for div_out
# at the slow corner. Without them abc builds the carry from plain gates.
export ADDER_MAP_FILE :=

# The flow takes the first period in the SDC as picoseconds for abc, so the
# 5 ns period of div_out is given here.
export ABC_CLOCK_PERIOD_IN_PS = 5000

# TIMING CORNERS
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60

# REPAIR
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN  = 0.1

# THREADS
export NUM_CORES = 2
