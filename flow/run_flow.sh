#!/usr/bin/env bash
# Stock ORFS flow for march_c on ihp-sg13g2, then slack at the slow and fast corners
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$root/build/flow
config=$root/flow/config.mk
cores=3

fail() {
  echo "run_flow: $*" >&2
  exit 1
}

# inputs
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold the ORFS Makefile"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
lib_dir=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
slow_lib=$lib_dir/sg13g2_stdcell_slow_1p08V_125C.lib
fast_lib=$lib_dir/sg13g2_stdcell_fast_1p32V_m40C.lib
for file in "$root/rtl/march_c.sv" "$config" "$slow_lib" "$fast_lib"; do
  [ -f "$file" ] || fail "missing $file"
done
command -v openroad >/dev/null || fail "openroad not found"

# flow
# A caller's make flags (-s, job server) would leak into the ORFS make, so we drop them.
unset MAKEFLAGS MFLAGS MAKELEVEL
rm -rf "$work"
mkdir -p "$work/home"

# KLayout and Yosys keep state in HOME, so it is moved under build/ as well.
export HOME=$work/home
start_time=$(date +%s)
echo "run_flow: ORFS synth to finish, log in build/flow/flow.log"
if ! (cd "$work" && make --file="$FLOW_HOME/Makefile" DESIGN_CONFIG="$config" \
        WORK_HOME="$work" NUM_CORES=$cores finish) >"$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log" | sed 's/ = /=/g' >&2
  fail "the ORFS flow failed"
fi
echo "run_flow: flow took $(( $(date +%s) - start_time )) s"

results=$work/results/ihp-sg13g2/march_c/base
logs=$work/logs/ihp-sg13g2/march_c/base
for file in 6_final.odb 6_final.sdc 6_final.spef 6_final.gds; do
  [ -s "$results/$file" ] || fail "the flow left no $file"
done

# detailed-route markers
route_json=$logs/5_2_route.json
[ -f "$route_json" ] || fail "missing $route_json"
violations=$(python3 - "$route_json" <<'EOF'
import json, sys
metrics = json.load(open(sys.argv[1]))
print(int(metrics["detailedroute__route__drc_errors"]))
EOF
) || fail "no DRC count in $route_json"
drc_report=$work/reports/ihp-sg13g2/march_c/base/5_route_drc.rpt
[ -f "$drc_report" ] || fail "missing $drc_report"
markers=$(grep -c "violation type" "$drc_report" || true)
[ "$markers" -eq "$violations" ] || fail "$drc_report holds $markers markers against $violations in the metrics"

# slack, one corner a session
cat >"$work/sta.tcl" <<'EOF'
read_liberty $::env(STA_LIB)
read_db $::env(STA_RESULTS)/6_final.odb
read_sdc $::env(STA_RESULTS)/6_final.sdc
set_propagated_clock [all_clocks]
read_spef $::env(STA_RESULTS)/6_final.spef
report_parasitic_annotation
check_setup -verbose
write_sdc -no_timestamp $::env(STA_APPLIED)
puts "sta period [get_property [get_clocks clk] period]"
puts "sta setup [sta::worst_slack -max]"
puts "sta hold [sta::worst_slack -min]"
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
EOF

figure() {
  local value
  value=$(awk -v key="$2" '$1 == "sta" && $2 == key { print $3 }' "$1")
  [[ "$value" =~ ^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$ ]] || fail "no $2 in $1"
  # OpenSTA reports a missing path as a slack of 1e30
  awk -v v="$value" 'BEGIN { exit !(v > -1e6 && v < 1e6) }' || fail "no timed path for $2 in $1"
  echo "$value"
}

for corner in slow fast; do
  lib=$slow_lib
  if [ "$corner" = fast ]; then lib=$fast_lib; fi
  STA_LIB=$lib STA_RESULTS=$results STA_APPLIED=$work/applied_$corner.sdc \
    openroad -no_init -exit "$work/sta.tcl" >"$work/sta_$corner.log" 2>&1 \
    || fail "OpenROAD timing failed at $corner, see build/flow/sta_$corner.log"
  grep -q "^Found 0 unannotated drivers" "$work/sta_$corner.log" \
    || fail "nets without parasitics at $corner, see build/flow/sta_$corner.log"
  for key in setup hold period; do
    value=$(figure "$work/sta_$corner.log" $key) || exit 1
    printf -v "${key}_$corner" '%s' "$value"
  done
done
[ "$period_slow" = "$period_fast" ] || fail "the corners disagree on the period"

# derate as the timer holds it, the smaller of early and late
derate=$(awk '
  $1 == "set_timing_derate" {
    for (i = 2; i <= NF; i++) {
      if ($i == "-early") kind = "early"
      else if ($i == "-late") kind = "late"
      else if ($i ~ /^[0-9.]+$/) factor = $i
    }
    if (kind == "early") early = (early == "" || 1 - factor < early) ? 1 - factor : early
    if (kind == "late") late = (late == "" || factor - 1 < late) ? factor - 1 : late
    kind = ""
  }
  END {
    if (early == "" || late == "") exit 1
    printf "%.2f\n", 100 * (early < late ? early : late)
  }' "$work/applied_slow.sdc") || fail "no early and late derate in the applied SDC"

echo "run_flow: total $(( $(date +%s) - start_time )) s"
echo "route_violations = $violations"
echo "setup_slack_slow_ns = $setup_slow"
echo "hold_slack_slow_ns = $hold_slow"
echo "setup_slack_fast_ns = $setup_fast"
echo "hold_slack_fast_ns = $hold_fast"
echo "derate_pct = $derate"
echo "period_ns = $period_slow"
