#!/usr/bin/env bash
# tc_ring_counter from RTL to a routed layout with the kit's stock OpenROAD-flow-scripts, into build/flow/
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD

: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
cores=${NUM_CORES:-2}
work=$root/build/flow
results=$work/results/sky130hd/tc_ring_counter/base

rm -rf "$work"
mkdir -p "$work"

# Yosys's abc can hang under a long TMPDIR.
export TMPDIR=/tmp

status=0
(cd "$work" && /usr/bin/time -v -o "$work/time.log" \
    make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES="$cores" all) > "$work/flow.log" 2>&1 || status=$?
if [ "$status" -ne 0 ]; then
    tail -n 40 "$work/flow.log" >&2
    echo "flow: a stage failed (exit $status), see $work/flow.log" >&2
    exit 1
fi

for file in 6_final.odb 6_final.v 6_final.spef 6_final.gds; do
    if [ ! -s "$results/$file" ]; then
        echo "flow: $results/$file is missing" >&2
        exit 1
    fi
done

awk -F': ' '/User time/ { user = $2 } /System time/ { sys = $2 } /Elapsed/ { wall = $2 }
    END { printf "flow: done on %s cores, CPU %.1f s (user %.1f s, system %.1f s), wall %s\n",
          cores, user + sys, user, sys, wall }' cores="$cores" "$work/time.log"
