#!/bin/sh
# Refresh controller place and route

set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
if [ $# -ne 1 ]; then
    echo "usage: flow/run.sh WORK_FOLDER" >&2
    exit 2
fi

# Make the work folder outside the tracked tree
# Only build/ is allowed inside the project, because git ignores it (signoff's run folders are there).
work=$(realpath -m "$1")
case "$work/" in
    "$root"/build/*)
        ;;
    "$root"/*)
        echo "run.sh: $work is inside the project's tracked tree; give a folder outside it or under build/" >&2
        exit 2
        ;;
esac
mkdir -p "$work"
: "${FLOW_HOME:?FLOW_HOME must point to OpenROAD-flow-scripts}"

# Start from an empty folder
# The flow keeps a failed stage's log, and make then takes that stage as done on the next run.
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$work/flow.log" "$work/time.log"

# Hold the flow to two cores, because it runs beside the simulations in CI
cores=${NUM_CORES:-2}
if [ "$cores" -gt 2 ]; then
    cores=2
fi

# Run every stage from synthesis to the final report
echo "run.sh: flow in $work, log $work/flow.log"
start=$(date +%s)
status=0
/usr/bin/time -v -o "$work/time.log" \
    make -C "$FLOW_HOME" \
        DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" \
        NUM_CORES="$cores" \
        finish > "$work/flow.log" 2>&1 || status=$?
echo "run.sh: flow exited with $status after $(( $(date +%s) - start )) s"
if [ "$status" -ne 0 ]; then
    tail -n 30 "$work/flow.log" >&2
fi
exit "$status"
