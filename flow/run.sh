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
/usr/bin/time -f "%e %U %S" -o "$WORK/time.txt" make -C "$FLOW_HOME" DESIGN_CONFIG="$CONFIG" WORK_HOME="$WORK" SINPA_ROOT="$ROOT" finish 2>&1 \
    | tee "$WORK/flow.log" | grep --line-buffered -E '^Running '
status=$?
tail -n 1 "$WORK/time.txt" | awk '{ printf "flow time: wall %.0f s, CPU %.0f s\n", $1, $2 + $3 }'
if [ $status -ne 0 ]; then
    tail -n 30 "$WORK/flow.log"
    echo "the flow failed with exit $status"
    exit 1
fi

# figures from the flow's own reports
python3 "$ROOT/flow/figures.py" "$WORK"
