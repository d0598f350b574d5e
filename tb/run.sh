#!/bin/bash
# ------------------------------------------------------------------
# run.sh  Build and run the annex_fsm benches with Icarus
# ------------------------------------------------------------------
# Usage: tb/run.sh [BUILD_DIR]   (default build/rtl)
# Prints the full output of the bench and of the reset test; exits
# non-zero if a tool is missing, a build fails or a run fails.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
build=${1:-$root/build/rtl}

for tool in iverilog vvp; do
  command -v "$tool" >/dev/null || { echo "run.sh: $tool not found" >&2; exit 2; }
done

rm -rf "$build"
mkdir -p "$build"
iverilog -g2012 -Wall -o "$build/bench.vvp" \
  "$root/tb/annex_tb.sv" "$root/tb/annex_ref.sv" "$root/rtl/annex_fsm.sv"
iverilog -g2012 -Wall -o "$build/reset.vvp" \
  "$root/tb/annex_reset_tb.sv" "$root/rtl/annex_fsm.sv"
vvp -n "$build/bench.vvp" > "$build/bench.log"
vvp -n "$build/reset.vvp" > "$build/reset.log"
cat "$build/bench.log" "$build/reset.log"
