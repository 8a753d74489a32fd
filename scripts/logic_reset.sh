#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)

fail() {
  echo "logic_reset: $*" >&2
  exit 1
}

command -v iverilog >/dev/null || fail "iverilog not found"
command -v vvp >/dev/null || fail "vvp not found"

mkdir -p "$root/build"
work=$(mktemp -d "$root/build/logic_reset.XXXXXX")
trap 'rm -rf "$work"' EXIT

if ! iverilog -g2012 -o "$work/reset_tb.vvp" \
    "$root/tb/cal_fsm_reset_tb.sv" "$root/rtl/cal_fsm.sv" >"$work/build.log" 2>&1; then
  tail -n 20 "$work/build.log" >&2
  fail "reset test did not build"
fi

vvp -n "$work/reset_tb.vvp" >"$work/run.log" 2>&1 || { tail -n 20 "$work/run.log" >&2; fail "reset test did not finish"; }
line=$(grep -E '^reset_unknowns = [0-9]+$' "$work/run.log") || fail "no reset_unknowns line"
echo "$line"
