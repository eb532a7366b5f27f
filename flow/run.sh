#!/usr/bin/env bash
set -euo pipefail

root=$(pwd)
work=$root/build/flow
flow_home=${FLOW_HOME:-/opt/orfs/flow}

for tool in make yosys openroad klayout; do
  command -v "$tool" > /dev/null || { echo "flow: missing tool $tool" >&2; exit 1; }
done
[ -f "$flow_home/Makefile" ] || { echo "flow: no Makefile in $flow_home" >&2; exit 1; }

# every run starts empty, so no figure comes from an older run
rm -rf "$work"
mkdir -p "$work"
orfs=(make -C "$work" -f "$flow_home/Makefile" FLOW_HOME="$flow_home"
  DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2)

start=$SECONDS
if ! "${orfs[@]}" > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log" >&2
  echo "flow: the stock flow failed, see build/flow/flow.log" >&2
  exit 1
fi
echo "flow took $((SECONDS - start)) s"

# figures from the routed database, in the flow's own environment
if ! "${orfs[@]}" RUN_SCRIPT="$root/flow/report.tcl" run > "$work/report.log" 2>&1 \
    || [ ! -s "$work/figures.txt" ]; then
  tail -n 40 "$work/report.log" >&2
  echo "flow: no figures from the routed design, see build/flow/report.log" >&2
  exit 1
fi
grep -v ' = ' "$work/figures.txt" || true
grep ' = ' "$work/figures.txt"
