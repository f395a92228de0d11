#!/usr/bin/env bash
# Trim controller through Yosys and the stock OpenROAD flow on sg13g2_stdcell, then timing and violations
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
rm -rf "$work"
mkdir -p "$work"

platform=$FLOW_HOME/platforms/ihp-sg13g2
results=$work/results/ihp-sg13g2/trim_sar/base
reports=$work/reports/ihp-sg13g2/trim_sar/base
orfs=(make --no-print-directory -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk"
      WORK_HOME="$work" PROJECT_ROOT="$root" NUM_CORES=1)

fail() {
  echo "flow: $*" >&2
  exit 1
}

# Synthesis to the finished layout
"${orfs[@]}" finish > "$work/flow.log" 2>&1 || { tail -n 40 "$work/flow.log"; fail "the flow stopped (build/flow/flow.log)"; }
for file in 6_final.odb 6_final.spef 6_final.gds; do
  [ -s "$results/$file" ] || fail "no $file"
done

# DRC of the GDS
# The density rules are left out: they hold for the whole chip after its fill, and a bare block always fails them.
klayout -b -zz -rd in_gds="$results/6_final.gds" -rd report_file="$work/drc.lyrdb" -rd threads=1 \
  -rd densityRules=false -r "$platform/drc/sg13g2_minimal.lydrc" > "$work/drc.log" 2>&1 \
  || { tail -n 20 "$work/drc.log"; fail "DRC stopped (build/flow/drc.log)"; }
drc_final=$(sed -n 's/^Number of DRC errors: \([0-9][0-9]*\)$/\1/p' "$work/drc.log")
[ -n "$drc_final" ] || fail "no DRC count (build/flow/drc.log)"

# Routing DRC left by the detailed router, empty when clean
[ -f "$reports/5_route_drc.rpt" ] || fail "no routing DRC report"
drc_route=$(grep -c '^violation type' "$reports/5_route_drc.rpt" || true)

# Setup and hold with one corner loaded at a time
for corner in slow fast; do
  case $corner in
    slow) liberty=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) liberty=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  log=$work/timing_$corner.log
  TIMING_LIBERTY=$liberty TIMING_RESULTS=$results TIMING_SDC=$root/flow/trim_sar.sdc \
    openroad -exit -no_init -threads 1 "$root/flow/timing.tcl" > "$log" 2>&1 || fail "timing at $corner stopped ($log)"
  ! grep -E '^(Warning: There (is|are) [0-9]+|\[ERROR)' "$log" || fail "constraints incomplete at $corner ($log)"
  ! grep -q 'VIOLATED' "$log" || fail "slew, capacitance or fanout limit broken at $corner ($log)"
done

awk -v drc_route="$drc_route" -v drc_final="$drc_final" '
  function number(text) { return text ~ /^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$/ }
  $1 ~ /^(setup_slack|hold_slack|antenna_violations)$/ && NF == 2 && number($2) {
    corner = FILENAME; sub(/.*timing_/, "", corner); sub(/\.log$/, "", corner)
    value[$1, corner] = $2; seen[$1, corner] = 1
  }
  END {
    split("setup_slack hold_slack antenna_violations", names, " ")
    for (n = 1; n <= 3; n++)
      for (c = 1; c <= 2; c++)
        if (!seen[names[n], c == 1 ? "slow" : "fast"]) { print "flow: no " names[n] " at " (c == 1 ? "slow" : "fast") > "/dev/stderr"; exit 1 }
    setup = value["setup_slack", "slow"] < value["setup_slack", "fast"] ? value["setup_slack", "slow"] : value["setup_slack", "fast"]
    hold = value["hold_slack", "slow"] < value["hold_slack", "fast"] ? value["hold_slack", "slow"] : value["hold_slack", "fast"]
    antennas = value["antenna_violations", "slow"]
    printf "flow slow: setup %.3f ns, hold %.3f ns; fast: setup %.3f ns, hold %.3f ns\n", value["setup_slack", "slow"], value["hold_slack", "slow"], value["setup_slack", "fast"], value["hold_slack", "fast"]
    printf "flow violations: routing DRC %d, final DRC %d, antenna %d\n", drc_route, drc_final, antennas
    printf "setup_slack_ns = %.4f\n", setup
    printf "hold_slack_ns = %.4f\n", hold
    printf "violations = %d\n", drc_route + drc_final + antennas
  }' "$work/timing_slow.log" "$work/timing_fast.log"
