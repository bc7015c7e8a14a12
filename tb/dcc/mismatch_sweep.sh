#!/bin/sh
# usage: tb/dcc/mismatch_sweep.sh RUN_FOLDER OUTPUT_MARKDOWN
set -eu

run_folder=$1
output=$2
corners="ss tt ff"
first_seeds="1 9 17 25"

mkdir -p "$run_folder"
commit=$(git rev-parse --short=12 HEAD)
if ! git diff --quiet HEAD -- spice tb/dcc rtl/hcg_dcc.sv; then
    commit="$commit with uncommitted changes to the output path"
fi
echo "$commit" > "$run_folder/commit"

# four batches of eight seeds at a time, one ngspice process each
for corner in $corners; do
    pids=""
    for first in $first_seeds; do
        batch=$run_folder/${corner}_$first
        rm -rf "$batch"
        make --no-print-directory run-bench COMMAND="$(pwd)/build/tb/dcc --first-seed $first --no-wire2" \
            CORNER="$corner" RUN="$batch" > "$batch.out" 2> "$batch.err" &
        pids="$pids $!"
    done
    failed=0
    for pid in $pids; do
        wait "$pid" || failed=1
    done
    if [ $failed -ne 0 ]; then
        echo "dcc-sweep: a batch at $corner failed, see $run_folder/${corner}_*.err" >&2
        exit 1
    fi
done

tb/dcc/mismatch_report.sh "$run_folder" "$output"
