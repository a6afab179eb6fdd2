#!/usr/bin/env bash
# Sequencer from RTL to routed database through OpenROAD-flow-scripts, then timed at each corner.
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
: "${FLOW_HOME:?FLOW_HOME must name the flow folder of OpenROAD-flow-scripts}"
work=$root/build/flow

orfs() {
    make -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" \
        NUM_CORES=2 \
        "$@"
}

# Fresh run folder every time. The flow writes scratch files into its working
# folder, so it runs there and never in FLOW_HOME.
rm -rf "$work"
mkdir -p "$work"
cd "$work"

orfs

for corner in slow fast; do
    TIMING_CORNER=$corner orfs run \
        RUN_SCRIPT="$root/flow/timing.tcl" RUN_LOG_NAME_STEM="timing_$corner"
done
