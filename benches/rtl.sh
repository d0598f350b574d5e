#!/bin/bash
# ------------------------------------------------------------------
# rtl.sh  RTL bench of annex_fsm: failures and reset_unknowns
# ------------------------------------------------------------------
# Run from the project root; no corner bears on it. Builds and runs the
# reference-model bench and the reset test with Icarus in build/rtl and
# prints exactly two lines:
#   failures = N         failed checks of the bench plus the reset test
#   reset_unknowns = N   x or z outputs after reset with en high at 0
# Exits non-zero when a tool is missing, a build or run fails, or a
# figure is not printed exactly once: a check that cannot run fails.
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
build=$root/build/rtl

if ! out=$("$root/tb/run.sh" "$build" 2>&1); then
  echo "$out" | tail -20 >&2
  echo "rtl.sh: build or run failed" >&2
  exit 1
fi

figure() {
  local v
  v=$(echo "$out" | sed -n "s/^$1 = \([0-9][0-9]*\)\$/\1/p")
  if [ "$(echo "$v" | grep -c .)" != 1 ]; then
    echo "$out" | tail -20 >&2
    echo "rtl.sh: '$1' not printed exactly once" >&2
    exit 1
  fi
  echo "$v"
}

bench_failures=$(figure failures) || exit 1
reset_failures=$(figure reset_failures) || exit 1
reset_unknowns=$(figure reset_unknowns) || exit 1

if [ $((bench_failures + reset_failures)) -gt 0 ]; then
  echo "$out" | grep "^FAIL" | head -20 >&2
fi
echo "failures = $((bench_failures + reset_failures))"
echo "reset_unknowns = $reset_unknowns"
