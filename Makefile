# citrine-flash
SIGNOFF ?= signoff
CONFIG  := signoff/citrine.toml
LONG    := benches/long.toml
MODE    ?= fast
CORNERS := tt ss_cold ff_hot
BUILD   := build

.PHONY: all rtl flow ctrl-netlist power typ corners kickback mc sweep model draw layout layout-check datasheet test test-scripts test-rtl signoff clean

all: rtl

# CONTROLLER FOR CO-SIMULATION
rtl: $(BUILD)/rtl/citrine_ctrl.vvp

$(BUILD)/rtl/citrine_ctrl.vvp: rtl/citrine_ctrl.sv rtl/citrine_ctrl_cosim.sv
	mkdir -p $(BUILD)/rtl
	iverilog -g2012 -o $@ -s citrine_ctrl_cosim rtl/citrine_ctrl_cosim.sv rtl/citrine_ctrl.sv

# CONTROLLER FLOW
# The stock OpenROAD flow works in build/orfs.
flow:
	sh flow/run.sh

# CONTROLLER NETLIST
# Yosys maps the controller onto the kit's cells at tt, and scripts/ctrl_spice.tcl writes it as one
# subcircuit of kit cells for the power bench. The cell choices follow the stock flow's sky130hd
# platform: no lpflow or probe cells, conb_1 for constants and buf_4 where two ports share a net.
KIT_HD       := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
CTRL_LIB     := $(KIT_HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CTRL_PORTS   := CLK RST_N PD FAST D TRK CMP P1 P2 P3 LAT LEGB PDN CODE VALID
CTRL_NETLIST := $(BUILD)/ctrl/citrine_ctrl.spice
CTRL_DONT_USE := -dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe*
CTRL_SYNTH   := read_liberty -lib $(CTRL_LIB); \
	read_slang rtl/citrine_ctrl.sv; \
	synth -top citrine_ctrl; \
	dfflibmap -liberty $(CTRL_LIB) $(CTRL_DONT_USE); \
	abc -liberty $(CTRL_LIB) $(CTRL_DONT_USE); \
	hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO; \
	flatten; \
	clean -purge; \
	insbuf -buf sky130_fd_sc_hd__buf_4 A X; \
	clean -purge; \
	check -assert; \
	tee -q -o $(BUILD)/ctrl/cells.txt stat -liberty $(CTRL_LIB); \
	write_verilog -noattr $(BUILD)/ctrl/citrine_ctrl.v

ctrl-netlist: $(CTRL_NETLIST)

# abc hangs where TERM is unset and TMPDIR is long
$(BUILD)/ctrl/citrine_ctrl.v: rtl/citrine_ctrl.sv Makefile
	mkdir -p $(BUILD)/ctrl
	TMPDIR=/tmp yosys -q -l $(BUILD)/ctrl/synth.log -p '$(CTRL_SYNTH)'

$(CTRL_NETLIST): $(BUILD)/ctrl/citrine_ctrl.v scripts/ctrl_spice.tcl
	tclsh scripts/ctrl_spice.tcl -cells $(KIT_HD)/spice/sky130_fd_sc_hd.spice -ports '$(CTRL_PORTS)' \
	    -out $@ $(BUILD)/ctrl/citrine_ctrl.v

# TRANSISTOR RUNS
# The ramps run at 0.05 LSB a conversion here, against 0.2 LSB in CI. Every bench runs even when
# an earlier one misses a row, and the target fails at the end. The fast ramp is a command bench
# that also runs the model, so its figures are in command.log.
RUNS := $(BUILD)/signoff/citrine.sim
RAMP_LOG := $(if $(filter fast,$(MODE)),command.log,post.log)

typ:
	$(MAKE) --no-print-directory corners CORNERS=tt

corners: rtl
	status=0; \
	for corner in $(CORNERS); do \
	  $(SIGNOFF) sim $(LONG) ramp_$(MODE) --corner $$corner -D resolution=fine || status=1; \
	  grep -E '^(codes|worst_error_lsb|model_agreement_lsb)' \
	    $(RUNS).ramp_$(MODE)/spec/ramp_$(MODE)/$$corner/$(RAMP_LOG) || status=1; \
	  $(SIGNOFF) sim $(LONG) tone_$(MODE) --corner $$corner || status=1; \
	  grep -E '^(codes|sndr_db|ideal_sndr_db|worst_code_error|wake_worst_code_error)' \
	    $(RUNS).tone_$(MODE)/spec/tone_$(MODE)/$$corner/post.log || status=1; \
	done; \
	exit $$status

kickback:
	for corner in $(CORNERS); do \
	  for mode in fast slow; do \
	    $(SIGNOFF) sim $(LONG) kickback_$$mode --corner $$corner || exit 1; \
	  done; \
	done
	$(MAKE) layout-check
	for mode in fast slow; do \
	  $(SIGNOFF) sim benches/drawn.toml kickback_$$mode --corner ss_cold --out $(BUILD)/drawn_kickback_$$mode || exit 1; \
	done

mc:
	$(SIGNOFF) sim $(CONFIG) offset --corner tt --samples 30
	tclsh scripts/samples.tcl -figure offset_mv -count 30 $(RUNS).offset/spec/offset
	$(SIGNOFF) sim $(CONFIG) ladder --corner tt --samples 30

# AMPLIFIER SIZING
sweep:
	for corner in $(CORNERS); do \
	  $(SIGNOFF) sim $(CONFIG) sweep --corner $$corner || exit 1; \
	done
	tclsh scripts/sweep.tcl -choose doc/sweep

# MODEL RECORDS
# The model bench runs the block runs at each corner, and the long records reuse the parameter
# file that each one wrote.
model:
	for corner in $(CORNERS); do \
	  $(SIGNOFF) sim $(CONFIG) model --corner $$corner --out $(BUILD)/model_$$corner || exit 1; \
	done
	tclsh scripts/model_records.tcl -out doc/model -work $(BUILD)/model_records \
	    -plot doc/model_spectrum.png \
	    $(foreach corner,$(CORNERS),$(corner) $(BUILD)/model_$(corner)/spec/model/$(corner)/citrine_params.txt)

# DRAWN SLICE
# The generators write their cells into the working folder.
# make draw only draws, for the planted layout fault, whose LVS sign-off must catch it.
draw:
	rm -rf $(BUILD)/layout
	mkdir -p $(BUILD)/layout
	cd $(BUILD)/layout && magic -dnull -noconsole -rcfile $$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
	    $(CURDIR)/layout/slice.tcl < /dev/null > draw.log 2>&1
	grep -E "^(slice|sampler|trk_driver):" $(BUILD)/layout/draw.log

# The quiet nets' capacitance is printed beside the plan's targets; a miss is reported, not failed.
# make layout ends with the fast ramp at tt on fifteen extracted slices, about an hour of CPU time,
# so sign-off and CI take layout-check alone.
layout-check: draw
	cd $(BUILD)/layout && sh $(CURDIR)/layout/check.sh
	$(SIGNOFF) extract signoff/slice.toml slice
	tclsh scripts/netcap.tcl $(BUILD)/extracted/slice.spice

layout: layout-check
	$(SIGNOFF) sim benches/drawn.toml ramp_fast --corner tt --out $(BUILD)/drawn

# DATASHEET
# Written from the last whole sign-off run in build/signoff (make test) and the records in doc/;
# RUN names that run in the datasheet.
RUN ?= the last sign-off run in build/signoff
datasheet:
	for corner in $(CORNERS); do \
	  $(SIGNOFF) sim $(CONFIG) noise --corner $$corner --out $(BUILD)/noise_$$corner || exit 1; \
	done
	tclsh scripts/datasheet.tcl -run $(BUILD)/signoff -noise $(BUILD) -out doc -label "$(RUN)"

# POWER
# The whole converter at tt with the controller's netlist in kit cells (benches/power.sp)
power: $(CTRL_NETLIST)
	$(SIGNOFF) sim $(CONFIG) power --corner tt --out $(BUILD)/power_tt

# CONTROLLER LOGIC
# The self-checking bench around the model and the reset test, in Icarus
.PHONY: logic logic-netlist
LOGIC_LOG := $(BUILD)/logic/spec/logic/tt/command.log

logic:
	$(SIGNOFF) sim $(CONFIG) logic --out $(BUILD)/logic
	grep -qx 'failures = 0' $(LOGIC_LOG)
	grep -qx 'reset_unknown_outputs = 0' $(LOGIC_LOG)

# The same benches on the synthesised netlist, which the power bench simulates
logic-netlist: $(CTRL_NETLIST)
	sh logic/run.sh netlist > $(BUILD)/ctrl/logic.log
	cat $(BUILD)/ctrl/logic.log
	grep -qx 'failures = 0' $(BUILD)/ctrl/logic.log
	grep -qx 'reset_unknown_outputs = 0' $(BUILD)/ctrl/logic.log

# TESTS
test-scripts:
	tclsh tests/all.tcl

test-rtl:
	sh tests/rtl/run.sh

signoff: rtl $(CTRL_NETLIST) layout-check
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	status=0; \
	$(SIGNOFF) run signoff/slice.toml || status=1; \
	$(SIGNOFF) run $(CONFIG) || status=1; \
	exit $$status

test: test-scripts test-rtl logic-netlist signoff

clean:
	rm -rf $(BUILD)
