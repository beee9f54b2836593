#!/usr/bin/env bash
# Runs the stock ORFS flow on the test-mode sequencer: flow/run.sh OUTPUT_FOLDER
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd -P)
if [ $# -ne 1 ] || [ -z "$1" ]; then
    echo "usage: flow/run.sh OUTPUT_FOLDER" >&2
    exit 2
fi
: "${FLOW_HOME:?FLOW_HOME must point to the ORFS flow folder}"
: "${PDK_ROOT:?PDK_ROOT must point to the PDK}"
for tool in yosys openroad klayout make; do
    command -v "$tool" > /dev/null || { echo "flow/run.sh: $tool not found" >&2; exit 1; }
done

work=$(realpath -m "$1")

# The work folder stays out of the tracked tree and out of the kit
case "$work/" in
    "$root"/build/*) ;;
    "$root"/*) echo "flow/run.sh: $work is inside the repository; use build/ or a folder outside" >&2; exit 2 ;;
    /opt/*) echo "flow/run.sh: $work is inside /opt" >&2; exit 2 ;;
esac
mkdir -p "$work"

# Stale results would let make skip stages
rm -rf "$work/results" "$work/logs" "$work/reports" "$work/objects"

log="$work/flow.log"
start=$(date +%s)
echo "flow: ORFS $FLOW_HOME, sky130hd, work folder $work"

# The stock flow's stages break under a caller's parallel make (a missing floorplan SDC when run
# below make -j 2), so its make takes none of the caller's flags or job server
unset MAKEFLAGS MFLAGS MAKELEVEL

# make runs from the work folder, so nothing is written under FLOW_HOME
if ! (cd "$work" && make -f "$FLOW_HOME/Makefile" \
        FLOW_HOME="$FLOW_HOME" \
        DESIGN_CONFIG="$root/flow/config.mk" \
        HINREAD_ROOT="$root" \
        WORK_HOME="$work" \
        NUM_CORES=2 \
        finish drc) > "$log" 2>&1; then
    tail -n 40 "$log" >&2
    echo "flow/run.sh: the flow failed, see $log" >&2
    exit 1
fi

echo "flow: finished in $(( $(date +%s) - start )) s, log $log"
