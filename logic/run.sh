#!/bin/sh
set -eu
cd "$(dirname "$0")/.."
sources="model/citrine_adc.sv model/citrine_front.sv"
defines=
case "${1:-rtl}" in
  rtl)
    out=${SIGNOFF_DIR:-build/rtl/logic}
    sources="$sources rtl/citrine_ctrl.sv"
    ;;
  netlist)
    # The synthesised controller with the kit's functional cell models at zero delay
    out=${SIGNOFF_DIR:-build/ctrl/logic}
    models=${PDK_ROOT:?}/sky130A/libs.ref/sky130_fd_sc_hd/verilog
    sources="$sources build/ctrl/citrine_ctrl.v $models/primitives.v $models/sky130_fd_sc_hd.v"
    defines="-DFUNCTIONAL -DUNIT_DELAY="
    ;;
  *)
    echo "usage: logic/run.sh [rtl|netlist]" >&2
    exit 1
    ;;
esac
mkdir -p "$out"

# BUILD
iverilog -g2012 $defines -o "$out/citrine_logic_tb.vvp" -s citrine_logic_tb logic/citrine_logic_tb.sv $sources
iverilog -g2012 $defines -o "$out/citrine_reset_tb.vvp" -s citrine_reset_tb logic/citrine_reset_tb.sv $sources

# LOGIC BENCH
# Ideal model, then the non-ideal parameters. A run that stops before its
# summary line, or that checked nothing, stops the script.
checks=0
failures=0
for run in ideal nonideal; do
  params=
  if [ "$run" = nonideal ]; then
    params=+citrine_params=tests/cases/logic_params.txt
  fi
  log="$out/logic_$run.log"
  status=0
  vvp -n "$out/citrine_logic_tb.vvp" +logic_run=$run $params > "$log" 2>&1 || status=$?
  grep -E '^(FAIL|FATAL|ERROR)' "$log" || true
  summary=$(sed -n "s/^logic $run: \([0-9][0-9]*\) checks, \([0-9][0-9]*\) failures\$/\1 \2/p" "$log")
  if [ "$status" -ne 0 ] || [ -z "$summary" ]; then
    echo "logic: the $run run stopped early (exit $status), see $log" >&2
    exit 1
  fi
  set -- $summary
  if [ "$1" -eq 0 ]; then
    echo "logic: the $run run made no checks" >&2
    exit 1
  fi
  echo "logic $run: $1 checks, $2 failures"
  checks=$((checks + $1))
  failures=$((failures + $2))
done

# RESET TEST
log="$out/reset.log"
status=0
vvp -n "$out/citrine_reset_tb.vvp" > "$log" 2>&1 || status=$?
grep -E '^(UNKNOWN|FATAL|ERROR)' "$log" || true
summary=$(sed -n 's/^reset: \([0-9][0-9]*\) outputs checked, \([0-9][0-9]*\) unknown$/\1 \2/p' "$log")
if [ "$status" -ne 0 ] || [ -z "$summary" ]; then
  echo "logic: the reset test stopped early (exit $status), see $log" >&2
  exit 1
fi
set -- $summary
if [ "$1" -eq 0 ]; then
  echo "logic: the reset test checked no output" >&2
  exit 1
fi

echo "checks = $checks"
echo "failures = $failures"
echo "reset_outputs_checked = $1"
echo "reset_unknown_outputs = $2"
