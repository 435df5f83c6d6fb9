#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

work="$PWD/build/flow"
rm -rf "$work"
mkdir -p "$work"

# yosys abc hangs under a long TMPDIR
export TMPDIR=/tmp

# the stock flow reads no settings of an outer make
unset MAKEFLAGS MFLAGS MAKELEVEL

# two threads, not one for every core of the machine, because other benches run beside it
if ! make --no-print-directory -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$PWD/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 \
        finish >"$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    echo "flow/run.sh: the flow failed, see $work/flow.log" >&2
    exit 1
fi
