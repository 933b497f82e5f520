#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/seqflow}/flow
results=$work/results/sky130hd/sequencer/base
logs=$work/logs/sky130hd/sequencer/base
reports=$work/reports/sky130hd/sequencer/base

for tool in make yosys openroad python3; do
  command -v "$tool" >/dev/null || { echo "seqflow: missing tool: $tool" >&2; exit 1; }
done
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || { echo "seqflow: FLOW_HOME does not hold the flow" >&2; exit 1; }

# the flow gets its own empty home and two threads
rm -rf "$work"
mkdir -p "$work/home"
export HOME=$work/home

make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 \
  "$logs/6_report.log" > "$work/flow.log" 2>&1 || { tail -n 30 "$work/flow.log"; echo "seqflow: the flow failed" >&2; exit 1; }

export SEQFLOW_RESULTS=$results SEQFLOW_SDC=$root/flow/constraint.sdc
openroad -no_init -no_splash -exit -threads 2 "$root/flow/report.tcl" > "$work/timing.log" 2>&1 \
  < /dev/null || { tail -n 30 "$work/timing.log"; echo "seqflow: timing report failed" >&2; exit 1; }

python3 "$root/scripts/seqflow_figures.py" "$work/timing.log" "$logs/5_2_route.json" "$reports/5_route_drc.rpt"
