#!/usr/bin/env bash
# OpenROAD flow of the sequencer: worst slack over the corners and routing violations.
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
out_dir=${SIGNOFF_DIR:-$root/build}
mkdir -p "$out_dir"
log=$out_dir/sequencer_flow.log

# The flow's own output stays in the log, so that only our figures reach sign-off
if ! bash "$root/flow/sequencer.sh" > "$log" 2>&1; then
    tail -n 30 "$log" >&2
    echo "sequencer flow failed, see $log" >&2
    exit 1
fi

reports=$root/build/flow/logs/ihp-sg13g2/sequencer/base
cp "$reports/timing_slow.log" "$reports/timing_fast.log" "$out_dir/"
cd "$root"
python3 -m balcor.flow_report "$out_dir/timing_slow.log" "$out_dir/timing_fast.log"
