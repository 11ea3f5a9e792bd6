#!/bin/sh
set -e
root=$(cd "$(dirname "$0")/.." && pwd)
test $# -le 2 || { echo "usage: flow/run.sh [WORK_DIR] [RTL_FILE]" >&2; exit 2; }
work=$(mkdir -p "${1:-$root/build/flow}" && cd "${1:-$root/build/flow}" && pwd)
rtl=${2:-$root/rtl/svf_ctrl.sv}

: "${FLOW_HOME:?FLOW_HOME must point at OpenROAD-flow-scripts/flow}"
test -f "$rtl" || { echo "Error: no RTL at $rtl" >&2; exit 1; }
rtl=$(cd "$(dirname "$rtl")" && pwd)/$(basename "$rtl")

# A fresh run every time, so that no stage is taken from an older RTL or setting.
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

exec make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$work" SVF_RTL="$rtl" NUM_CORES=2 finish
