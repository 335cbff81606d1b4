export DESIGN_NAME = heimux_logic
export DESIGN_NICKNAME = heimux_logic
export PLATFORM = asap7

HEIMUX_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)

export VERILOG_FILES = $(sort $(wildcard $(HEIMUX_ROOT)/rtl/*.sv))
export SDC_FILE = $(HEIMUX_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# corners
# synthesis maps against the slow library, because the platform's default is the fast one
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN = 20

# die
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.55

# run time
export NUM_CORES = 2
export SKIP_LAST_GASP = 1

# the grid drop analysis is not one of the logic's figures
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =

# read by flow/timing.tcl for the power figure
export TYPICAL_LIB_FILES = $(TC_NLDM_LIB_FILES)
