#!/bin/sh
set -eu

: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow folder}"
root=$(cd "$(dirname "$0")/../.." && pwd)
here=$root/flow/trim_search
work=$root/build/flow
results=$work/results/ihp-sg13g2/trim_search/base

# A fresh tree every run, so that no stage is skipped on stale results.
rm -rf "$work"
mkdir -p "$work"

# STOCK FLOW
make -C "$FLOW_HOME" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work" PROJECT_ROOT="$root" NUM_CORES=1 \
    route > "$work/flow.log" 2>&1 \
    || { tail -n 40 "$work/flow.log"; echo "flow: make route failed, log in $work/flow.log" >&2; exit 1; }

# SLACK AT BOTH CORNERS
for corner in slow fast; do
    CORNER=$corner ODB="$results/5_route.odb" SDC="$here/constraint.sdc" WORK="$work" \
        openroad -exit -no_init -threads 1 "$here/timing.tcl" > "$work/timing_$corner.log" 2>&1 \
        || { tail -n 40 "$work/timing_$corner.log"; echo "flow: timing at $corner failed" >&2; exit 1; }
done

python3 "$here/figures.py" "$work"
