#!/bin/sh
set -eu
cd "$(dirname "$0")/../.."
mkdir -p build/rtl

# TESTBENCH
iverilog -g2012 -o build/rtl/citrine_ctrl_tb.vvp -s citrine_ctrl_tb tests/rtl/citrine_ctrl_tb.sv rtl/citrine_ctrl.sv
vvp -n build/rtl/citrine_ctrl_tb.vvp | tee build/rtl/citrine_ctrl_tb.log
grep -Eq '^[0-9]+ passed, 0 failed$' build/rtl/citrine_ctrl_tb.log

# SYNTHESIS
# abc can hang on a long TMPDIR
TMPDIR=/tmp yosys -q -l build/rtl/citrine_ctrl_yosys.log \
  -p "read_slang rtl/citrine_ctrl.sv; synth -top citrine_ctrl; check -assert; select -assert-none t:\$*latch* t:\$_DLATCH*; tee -o build/rtl/citrine_ctrl_stat.txt stat"
grep -E '^ +[0-9]+ +cells$' build/rtl/citrine_ctrl_stat.txt
