#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# run.sh: the kit's OpenROAD flow on the logic, synthesis to routing
# ---------------------------------------------------------------------------
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
work=$(realpath -m "${1:-$here/../build/flow}")
: "${FLOW_HOME:?is not set, so the OpenROAD flow cannot be found}"

# signoff gives a command bench one OpenMP thread, which leaves the router
# single-threaded, so the flow takes its own thread count instead.
unset OMP_NUM_THREADS

rm -rf "$work"
mkdir -p "$work"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work" \
    NUM_CORES="${FLOW_CORES:-3}" finish

# figures at both Liberty corners from the routed database
results="$work/results/ihp-sg13g2/nevlock_logic/base"
FLOW_RESULTS="$results" PLATFORM_DIR="$FLOW_HOME/platforms/ihp-sg13g2" \
    openroad -no_init -exit "$here/figures.tcl" > "$work/figures.log" 2>&1
