export DESIGN_NAME = lahra_correlator
export PLATFORM = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/lahra_correlator.sv
export SDC_FILE = $(DESIGN_DIR)/lahra_correlator.sdc
export SYNTH_HDL_FRONTEND = slang

# area mapping without a delay target
# The flow would hand abc the sdc's period, in ns, as a target in ps, so it is left empty.
export ABC_AREA = 1
export ABC_CLOCK_PERIOD_IN_PS =

# logic rail 1.62 to 1.98 V, 0 to 70 C
# Each view lies beyond that range on its own side. At 1.60 V the cells are slower cold
# than hot (about 1 ns less setup slack here at -40 C than at 100 C), so slow is the cold
# ss view. No view goes above 1.95 V, and against the 1.76 V view the missing 30 mV is
# worth under 10 ps of hold.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6

# detailed routing is the only step that takes a seed
export OR_SEED = 1
