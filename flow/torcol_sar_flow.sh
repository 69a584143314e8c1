#!/bin/sh
# =============================================================================
# torcol_sar_flow.sh        Sequencer place, route and timing
# =============================================================================

set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
build=${1:-${SIGNOFF_DIR:-$root/build/flow}}
mkdir -p "$build"
build=$(cd "$build" && pwd)

export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}

fail() {
  echo "torcol_sar_flow.sh: $1" >&2
  exit 1
}

# -----------------------------------------------------------------------------
# Fresh work folders
# -----------------------------------------------------------------------------
# The tools get an empty home, so that no user setting enters the run, and
# results from an earlier run are removed so that none can stand in.

rm -rf "$build/home" "$build/orfs" "$build/timing"
mkdir -p "$build/home" "$build/orfs" "$build/timing"
export HOME="$build/home"
cd "$build/orfs"

# A make that calls this script passes its job count down. The flow takes
# its steps one at a time instead, on two threads.
unset MAKEFLAGS MFLAGS MAKELEVEL

flow() {
  make -j 1 -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/torcol_sar.mk" \
    WORK_HOME="$build/orfs" NUM_CORES=2 "$@"
}

setting() {
  value=$(flow "print-$1" | sed -n "s|^$1: ||p")
  [ -n "$value" ] || fail "the flow does not set $1"
  echo "$value"
}

# -----------------------------------------------------------------------------
# Synthesis, place and route
# -----------------------------------------------------------------------------

if ! flow finish > "$build/flow.log" 2>&1; then
  tail -n 30 "$build/flow.log" >&2
  fail "the flow failed, see $build/flow.log"
fi

logs=$(setting LOG_DIR)
FLOW_RESULTS=$(setting RESULTS_DIR)
SLOW_LIB_FILES=$(setting SLOW_LIB_FILES)
FAST_LIB_FILES=$(setting FAST_LIB_FILES)
FLOW_SDC="$root/flow/torcol_sar.sdc"
FLOW_REPORTS="$build/timing"
export FLOW_RESULTS SLOW_LIB_FILES FAST_LIB_FILES FLOW_SDC FLOW_REPORTS

# -----------------------------------------------------------------------------
# Timing at slow and fast
# -----------------------------------------------------------------------------

if ! sta -no_splash -exit "$root/flow/torcol_sar_timing.tcl" > "$build/timing.log" 2>&1; then
  tail -n 30 "$build/timing.log" >&2
  fail "timing failed, see $build/timing.log"
fi

# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

python3 "$root/flow/torcol_flow_figures.py" "$logs/5_2_route.log" \
  "$FLOW_REPORTS/timing_slow.rpt" "$FLOW_REPORTS/timing_fast.rpt"
