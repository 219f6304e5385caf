#!/bin/bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export PROJECT_ROOT=$root
[ -f "$FLOW_HOME/Makefile" ] || { echo "run_flow: no OpenROAD flow in $FLOW_HOME" >&2; exit 1; }

rm -rf "$work"
mkdir -p "$work"

# WORK_HOME keeps every result, log and report out of the stock flow's own tree.
TIMEFORMAT='flow time: %R s wall, %U s user, %S s system'
{ time make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    > "$work/flow.log" 2>&1; } 2> "$work/time.txt" \
  || { tail -40 "$work/flow.log" >&2; exit 1; }
cat "$work/time.txt" >&2
