#!/bin/sh
# Gain logic through the stock ORFS flow on sky130hd, slow and fast; prints the flow's four figures.
set -eu
root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
: "${FLOW_HOME:?FLOW_HOME is not set}"
[ -n "${PDK_ROOT:-}" ] || { echo "PDK_ROOT is not set" >&2; exit 1; }

rm -rf "$work"   # a fresh run: make would keep stages made from an older config
mkdir -p "$work"
export TMPDIR=/tmp   # yosys-abc hangs with a long TMPDIR
if ! make -C "$root" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" NUM_CORES=2 finish > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    echo "the flow failed; its log is $work/flow.log" >&2
    exit 1
fi
exec python3 "$root/flow/figures.py" "$work"
