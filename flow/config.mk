# ORFS configuration of turc_logic, read by flow/turc_logic.tcl

TURC_FLOW := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = turc_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(TURC_FLOW)/../rtl/turc_logic.sv
export SDC_FILE = $(TURC_FLOW)/turc_logic.sdc
export SYNTH_HDL_FRONTEND = slang

# Timing corners
# The flow repairs only the corners it is given, so both are named here and
# synthesis keeps the platform's typical view.
CELL_LIBS = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CELL_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(CELL_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60

# Synthesis
# We leave out the platform's adder map, as the gcd example does. Its half
# adder put 0.5 ns at the slow corner into the sequence counter's decode,
# and that path missed setup by 0.3 ns. ABC maps the logic faster from gates.
export ADDER_MAP_FILE :=

# Repair
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.3
export TNS_END_PERCENT = 100

export OR_SEED = 1
