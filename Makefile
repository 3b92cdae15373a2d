# citrine-flash
SIGNOFF ?= signoff
CONFIG  := signoff/citrine.toml
LONG    := benches/long.toml
MODE    ?= fast
CORNERS := tt ss_cold ff_hot
BUILD   := build

.PHONY: all rtl typ corners kickback mc sweep model draw layout layout-check datasheet test test-scripts test-rtl signoff clean

all: rtl

# CONTROLLER FOR CO-SIMULATION
rtl: $(BUILD)/rtl/citrine_ctrl.vvp

$(BUILD)/rtl/citrine_ctrl.vvp: rtl/citrine_ctrl.sv rtl/citrine_ctrl_cosim.sv
	mkdir -p $(BUILD)/rtl
	iverilog -g2012 -o $@ -s citrine_ctrl_cosim rtl/citrine_ctrl_cosim.sv rtl/citrine_ctrl.sv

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

# TESTS
test-scripts:
	tclsh tests/all.tcl

test-rtl:
	sh tests/rtl/run.sh

signoff: rtl layout-check
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	status=0; \
	$(SIGNOFF) run signoff/slice.toml || status=1; \
	$(SIGNOFF) run $(CONFIG) || status=1; \
	exit $$status

test: test-scripts test-rtl signoff

clean:
	rm -rf $(BUILD)
