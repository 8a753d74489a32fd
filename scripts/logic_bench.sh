#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)

fail() {
  echo "logic_bench: $*" >&2
  exit 1
}

command -v verilator >/dev/null || fail "verilator not found"

mkdir -p "$root/build"
work=$(mktemp -d "$root/build/logic_bench.XXXXXX")
trap 'rm -rf "$work"' EXIT

if ! verilator --binary --timing -Wno-fatal --build-jobs 2 --top-module cal_fsm_tb \
    -Mdir "$work" "$root/tb/cal_fsm_tb.sv" "$root/rtl/cal_fsm.sv" >"$work/build.log" 2>&1; then
  tail -n 20 "$work/build.log" >&2
  fail "bench did not build"
fi

"$work/Vcal_fsm_tb" >"$work/run.log" 2>&1 || { tail -n 20 "$work/run.log" >&2; fail "bench did not finish"; }
grep '^FAIL' "$work/run.log" >&2 || true
line=$(grep -E '^bench_failures = [0-9]+$' "$work/run.log") || fail "no bench_failures line"
echo "$line"
