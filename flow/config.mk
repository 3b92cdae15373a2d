export DESIGN_NAME     = citrine_ctrl
export DESIGN_NICKNAME = citrine_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(CITRINE_ROOT)/rtl/citrine_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(CITRINE_ROOT)/flow/constraint.sdc

# SYNTHESIS
# The platform maps additions onto its full adder cell, which takes 1.2 to 1.4 ns at the slow
# corner, so the encoder's count is left to abc as plain gates.
export ADDER_MAP_FILE =
export SYNTH_CANONICALIZE_TCL = $(CITRINE_ROOT)/flow/keep_flops.tcl

# CORNERS
# ss at 1.60 V and -40 C and ff at 1.95 V and -40 C bound the specification's 1.7 to 1.9 V and
# -20 to 85 C from outside, since the kit has no Liberty at those supplies.
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.50

# PORTS
# Each output drives one kit buffer nearby, and a port buffer would add about 0.25 ns at the
# slow corner to phases budgeted at a flop's own clock to output, so only inputs are buffered.
export BUFFER_PORTS_ARGS = -inputs

# TIMING REPAIR
# The tree changes the port budgets (they count from the registers' mean clock arrival), so the
# stock repair after CTS is skipped and post_cts.tcl repeats it once the SDC is read again.
export HOLD_SLACK_MARGIN      = 0.05
export SETUP_SLACK_MARGIN     = 0.02
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(CITRINE_ROOT)/flow/post_cts.tcl
export CITRINE_SDC            = $(CITRINE_ROOT)/flow/constraint.sdc
