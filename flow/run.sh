#!/bin/bash
# Sinpa logic through the OpenROAD flow, run from the project root
set -u -o pipefail

ROOT=$(pwd)
WORK=$ROOT/build/flow
CONFIG=$ROOT/flow/config.mk

if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
    echo "FLOW_HOME does not hold OpenROAD-flow-scripts"
    exit 1
fi

# start from an empty work area
rm -rf "$WORK"
mkdir -p "$WORK"

# run every step to the final report
echo "running the flow in $WORK"
start=$(date +%s)
make -C "$FLOW_HOME" DESIGN_CONFIG="$CONFIG" WORK_HOME="$WORK" SINPA_ROOT="$ROOT" finish 2>&1 \
    | tee "$WORK/flow.log" | grep --line-buffered -E '^Running '
status=$?
wall=$(( $(date +%s) - start ))
cpu=$(times | sed -n 2p | awk '{ split($1, u, /[ms]/); split($2, s, /[ms]/); printf "%.0f", u[1] * 60 + u[2] + s[1] * 60 + s[2] }')
echo "flow time: wall ${wall} s, CPU ${cpu} s"
if [ $status -ne 0 ]; then
    tail -n 30 "$WORK/flow.log"
    echo "the flow failed with exit $status"
    exit 1
fi

# figures from the flow's own reports
python3 "$ROOT/flow/figures.py" "$WORK"
