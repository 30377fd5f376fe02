#!/usr/bin/env bash
# Stock OpenROAD-flow-scripts run of the self-test controller, RTL to a finished and DRC-checked layout.
# Usage: flow/run.sh [WORK_DIR]   (default build/flow; BIST_RTL overrides rtl/bist_marchc.sv)
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD

flow_home=${FLOW_HOME:-/opt/orfs/flow}
work=$(realpath -m "${1:-build/flow}")
rtl=$(realpath -m "${BIST_RTL:-rtl/bist_marchc.sv}")

[ -f "$flow_home/Makefile" ] || { echo "OpenROAD-flow-scripts not found at $flow_home" >&2; exit 1; }
[ -f "$rtl" ] || { echo "no RTL at $rtl" >&2; exit 1; }
: "${PDK_ROOT:?PDK_ROOT is not set}"

# The controller must never be the slower part, so it runs at the macro's shortest recorded cycle.
period=$(python3 -m meas.flow_report period runs/min-period.md)
echo "clock period ${period} ns from runs/min-period.md"

rm -rf "$work"
mkdir -p "$work"
start=$(date +%s)

# KLayout DRC of the final GDS comes after finish
export BIST_RTL=$rtl BIST_FLOW_DIR=$root/flow BIST_SDC=$root/flow/bist_marchc.sdc BIST_PERIOD_NS=$period
make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 finish drc > "$work/make.log" 2>&1 || { tail -n 40 "$work/make.log" >&2; echo "flow failed, see $work/make.log" >&2; exit 1; }

echo "flow finished in $(( $(date +%s) - start )) s on 2 cores"
