#!/bin/sh
# Sequencer through the ORFS flow into a run folder: scripts/flow/run.sh build/flow
set -eu

if [ $# -ne 1 ]; then
    echo "usage: $0 RUN_FOLDER" >&2
    exit 2
fi
: "${FLOW_HOME:?FLOW_HOME is not set}"

source_dir=$(cd "$(dirname "$0")" && pwd)
mkdir -p "$1"
work=$(cd "$1" && pwd)

# A new run starts from synthesis, because make alone misses changes to the configuration.
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

# ORFS writes some files to the working directory.
cd "$work"
orfs() {
    make -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$source_dir/config.mk" \
        WORK_HOME="$work" \
        FLOW_VARIANT=base \
        NUM_CORES=2 \
        "$@"
}

orfs finish

# slack of the routed design at both corners
orfs run RUN_SCRIPT="$source_dir/timing.tcl" RUN_LOG_NAME_STEM=timing
