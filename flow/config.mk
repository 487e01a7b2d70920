# Loop logic on sky130hd

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
LOGIC_ROOT := $(abspath $(FLOW_DIR)/..)
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = dll_ctrl
export DESIGN_NICKNAME = dll_ctrl
export PLATFORM = sky130hd

# Read the RTL through slang
# slang defines SYNTHESIS, which selects the kit's dlclkp in clock_gate.sv.
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(LOGIC_ROOT)/rtl/clock_gate.sv $(LOGIC_ROOT)/rtl/dll_ctrl.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# Synthesis
# Yosys keeps the tap 0 load flip-flop by its keep attribute with the default
# arguments. OpenROAD's dead-logic removal is held off by the floorplan hooks.
export SYNTH_ARGS =
export ABC_CLOCK_PERIOD_IN_PS = 25000

# Time the slow and fast corners together
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
# The core is sized so that no met4 strap of the grid lies near the die edge,
# where its via pads on met3 would crowd the side pins.
export DIE_AREA = 0 0 100.28 97.92
export CORE_AREA = 5.52 5.44 94.76 92.48
export PLACE_DENSITY = 0.55

# Line side
# The clock, taps and detector output come from the line, so their pins sit
# together and the samplers gather around the clock gate.
LINE_PINS = clk late $(foreach tap,0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15,tap[$(tap)])
export PLACE_PINS_ARGS = -min_distance 1 -min_distance_in_tracks -group_pins {$(LINE_PINS)}

# Route
export DETAILED_ROUTE_END_ITERATION = 20

# Machine share and seed
export NUM_CORES = 2
export OR_SEED = 4242
