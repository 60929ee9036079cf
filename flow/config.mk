# Sequencer flow settings

SEQUENCER_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = sequencer
export PLATFORM    = sky130hd

export VERILOG_FILES = $(SEQUENCER_FLOW)/../rtl/sequencer.sv
export SDC_FILE      = $(SEQUENCER_FLOW)/constraint.sdc

# Read SystemVerilog (typed enums) through yosys-slang
export SYNTH_HDL_FRONTEND = slang

# Repair at the kit's slow and fast corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Repair hold to 100 ps above zero, so that the corners timed one at a time
# after routing still keep a margin
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# Fix the detailed router's seed
export OR_SEED = 1
