#!/bin/sh
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/orfs}
FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export FLOW_HOME PDK_ROOT
export CITRINE_ROOT="$root"
# abc hangs on a long TMPDIR
export TMPDIR=/tmp

for tool in openroad yosys tclsh make; do
  command -v "$tool" >/dev/null 2>&1 || { echo "flow: $tool is not on PATH" >&2; exit 1; }
done
if [ ! -f "$FLOW_HOME/platforms/sky130hd/config.mk" ]; then
  echo "flow: $FLOW_HOME holds no sky130hd platform" >&2
  exit 1
fi

# STOCK FLOW
# Everything the flow writes goes under the work folder, which make runs in.
mkdir -p "$work"
work=$(cd "$work" && pwd)
cd "$work"
rm -rf logs objects reports results
if ! make -f "$FLOW_HOME/Makefile" FLOW_HOME="$FLOW_HOME" WORK_HOME="$work" \
    DESIGN_CONFIG="$root/flow/config.mk" NUM_CORES=2 \
    OPENROAD_EXE="$(command -v openroad)" YOSYS_EXE="$(command -v yosys)" \
    finish > flow.log 2>&1; then
  tail -n 30 flow.log >&2
  echo "flow: the stock flow failed, see $work/flow.log" >&2
  exit 1
fi

# ROUTED DESIGN
export CITRINE_RESULTS="$work/results/sky130hd/citrine_ctrl/base"
export CITRINE_REPORTS="$work/routed"
rm -rf "$CITRINE_REPORTS"
mkdir -p "$CITRINE_REPORTS"
if ! openroad -exit -no_init -threads 2 "$root/flow/report.tcl" > report.log 2>&1; then
  tail -n 30 report.log >&2
  echo "flow: the report session failed, see $work/report.log" >&2
  exit 1
fi
cp "$work/reports/sky130hd/citrine_ctrl/base/5_route_drc.rpt" "$CITRINE_REPORTS/route_drc.rpt"

cd "$root"
tclsh flow/figures.tcl "$CITRINE_REPORTS"
