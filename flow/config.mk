# Gain control logic through the kit's stock OpenROAD flow
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = fda_gain_control
export PLATFORM = sky130hd

export VERILOG_FILES = $(abspath $(FLOW_DIR)/../rtl/fda_gain_control.sv)
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The flow hands ABC the SDC's period as picoseconds, which would ask for a 20 ps clock.
export ABC_CLOCK_PERIOD_IN_PS = 20000

export CORE_UTILIZATION = 30

# Pins on the top and bottom edges only, on met2. A met3 pin on a side edge left its routed
# stub under met3's minimum area, because the GDS carries the pin box on the pin layer only.
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*

# repair at both Liberty corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.08

# Timing is repaired in our own hook after the tree is built, which reads the SDC again
# with the clock propagated. SDC_FILE is unset by then, so the path goes under its own name.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export GAIN_CONTROL_SDC := $(FLOW_DIR)/constraint.sdc
