#!/bin/bash
# The sequencer through the kit's stock OpenROAD flow, platform ihp-sg13g2, with the settings
# of flow/orfs: 10 MHz, slow and fast corners, 5 % derate. Everything lands in build/flow
# (or in the folder given as the first argument); nothing of it is committed.
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
work="$(realpath -m "${1:-$root/build/flow}")"
rm -rf "$work"
mkdir -p "$work"
# yosys and OpenROAD write temporary files under TMPDIR; one thread for each tool
export TMPDIR=${TMPDIR:-/tmp} NUM_CORES=${NUM_CORES:-1} LETHE_ROOT="$root"
make --no-print-directory -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/orfs/config.mk" \
    WORK_HOME="$work" finish > "$work/flow.log" 2>&1 || {
    tail -n 40 "$work/flow.log" >&2
    echo "orfs_sequencer: the flow failed, log in $work/flow.log" >&2
    exit 1
}
