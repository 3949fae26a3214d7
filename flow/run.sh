#!/bin/sh
# ----------------------------------------------------------------------------
# run.sh   sequencer through the stock OpenROAD flow
# ----------------------------------------------------------------------------
# usage: flow/run.sh [WORK_HOME]   (default build/flow)

set -eu

ROOT=$(cd "$(dirname "$0")/.." && pwd)
WORK=${1:-$ROOT/build/flow}
mkdir -p "$WORK"
WORK=$(cd "$WORK" && pwd)

: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow}"
: "${PDK_ROOT:?PDK_ROOT must name the kit}"
NUM_CORES=${NUM_CORES:-$(nproc)}

# Yosys's abc can hang where TERM is unset or dumb and TMPDIR is long.
export TMPDIR=/tmp

# Only the routed design's report is made. The GDS is not needed for the
# figures and is left out to keep the run short.
LOG_DIR=$WORK/logs/sky130hd/sequencer/base

exec make --no-print-directory -C "$FLOW_HOME" \
    DESIGN_CONFIG="$ROOT/flow/config.mk" \
    WORK_HOME="$WORK" \
    NUM_CORES="$NUM_CORES" \
    "$LOG_DIR/6_report.log"
