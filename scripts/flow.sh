#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$root/build/flow
platform=ihp-sg13g2
design=cal_fsm

fail() {
  echo "flow: $*" >&2
  exit 1
}

[[ -n ${FLOW_HOME:-} && -f $FLOW_HOME/Makefile ]] || fail "FLOW_HOME does not hold OpenROAD-flow-scripts"
for tool in openroad yosys make; do
  command -v "$tool" >/dev/null || fail "$tool not found"
done

rm -rf "$work"
mkdir -p "$work"
cd "$work"

# FLOW
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" NUM_CORES=1 finish >flow.log 2>&1; then
  tail -n 30 flow.log >&2
  fail "OpenROAD flow failed, see $work/flow.log"
fi

results=$work/results/$platform/$design/base
reports=$work/reports/$platform/$design/base
odb=$results/6_final.odb
spef=$results/6_final.spef
drc_report=$reports/5_route_drc.rpt
for file in "$odb" "$spef"; do
  [[ -s $file ]] || fail "missing $file"
done
[[ -f $drc_report ]] || fail "missing $drc_report"

# ROUTING DRC
# The detailed router lists each remaining violation under its own
# "violation type" line, and an empty report means a clean route.
drc_count=$(grep -c 'violation type' "$drc_report" || true)

# ANTENNA AND SLACK
# Each corner is timed in a session of its own, with only its Liberty loaded.
lib_dir=$FLOW_HOME/platforms/$platform/lib
declare -A corner_lib=(
  [slow]=$lib_dir/sg13g2_stdcell_slow_1p08V_125C.lib
  [fast]=$lib_dir/sg13g2_stdcell_fast_1p32V_m40C.lib
)

cat >antenna.tcl <<TCL
read_db $odb
check_antennas -report_file $work/antenna.rpt
TCL
openroad -no_init -no_splash -exit antenna.tcl >antenna.log 2>&1 || fail "antenna check failed, see $work/antenna.log"
antenna_count=$(sed -n 's/.*Found \([0-9]*\) net violations.*/\1/p' antenna.log | tail -n 1)
[[ -n $antenna_count ]] || fail "no antenna result in $work/antenna.log"

setup_values=()
hold_values=()
for corner in slow fast; do
  cat >"sta_$corner.tcl" <<TCL
read_db $odb
read_liberty ${corner_lib[$corner]}
read_sdc $root/flow/constraint.sdc
read_spef $spef
set_propagated_clock [all_clocks]
report_checks -path_delay min_max -format full_clock_expanded
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "setup_slack [format %.4f [sta::worst_slack -max]]"
puts "hold_slack [format %.4f [sta::worst_slack -min]]"
TCL
  openroad -no_init -no_splash -exit "sta_$corner.tcl" >"sta_$corner.log" 2>&1 \
    || fail "timing at $corner failed, see $work/sta_$corner.log"
  setup=$(sed -n 's/^setup_slack \(-*[0-9.]*\)$/\1/p' "sta_$corner.log")
  hold=$(sed -n 's/^hold_slack \(-*[0-9.]*\)$/\1/p' "sta_$corner.log")
  [[ -n $setup && -n $hold ]] || fail "no slack in $work/sta_$corner.log"
  setup_values+=("$setup")
  hold_values+=("$hold")
done

worst() {
  printf '%s\n' "$@" | sort -g | head -n 1
}

echo "violations = $((drc_count + antenna_count))"
echo "setup_slack_ns = $(worst "${setup_values[@]}")"
echo "hold_slack_ns = $(worst "${hold_values[@]}")"
