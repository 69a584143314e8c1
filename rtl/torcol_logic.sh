#!/bin/sh
# =============================================================================
# torcol_logic.sh           Sequencer bench and reset test in Icarus
# =============================================================================

set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
build=${1:-${SIGNOFF_DIR:-$root/build/logic}}
mkdir -p "$build"
build=$(cd "$build" && pwd)

fail() {
  echo "torcol_logic.sh: $1" >&2
  exit 1
}

rm -f "$build"/torcol_sar_bench.* "$build"/torcol_sar_reset.*

# -----------------------------------------------------------------------------
# Compile and run one test
# -----------------------------------------------------------------------------
# A test passes its figure only from a run that ended by itself and printed
# the line once.

run() {
  name=$1
  figure=$2
  shift 2
  if ! iverilog -g2012 -o "$build/$name.vvp" "$@" > "$build/$name.compile.log" 2>&1; then
    cat "$build/$name.compile.log" >&2
    fail "$name does not compile"
  fi
  if ! vvp -n "$build/$name.vvp" > "$build/$name.log" 2>&1; then
    tail -n 20 "$build/$name.log" >&2
    fail "$name stopped, see $build/$name.log"
  fi
  cat "$build/$name.log"
  lines=$(grep -c "^$figure = [0-9][0-9]*\$" "$build/$name.log" || true)
  [ "$lines" = 1 ] || fail "$name printed $figure $lines times, not once"
}

# -----------------------------------------------------------------------------
# Tests
# -----------------------------------------------------------------------------

run torcol_sar_bench failures \
  "$root/rtl/torcol_sar.sv" "$root/model/torcol_channel.sv" "$root/rtl/torcol_sar_bench.sv"
run torcol_sar_reset unknown_outputs \
  "$root/rtl/torcol_sar.sv" "$root/rtl/torcol_sar_reset.sv"
