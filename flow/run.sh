#!/usr/bin/env bash
#==================================================================================================
# run.sh  ORFS flow of euptrim_ctrl, its CDL and its figures
#==================================================================================================
# "run.sh route" runs the flow and writes build/flow/euptrim_ctrl.gds and euptrim_ctrl.cdl;
# "run.sh figures" times the routed result and prints the flow bench's figures.
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
out=$root/build/flow
work=$out/orfs
flow_home=${FLOW_HOME:?FLOW_HOME names no ORFS}
platform_dir=$flow_home/platforms/ihp-sg13g2
results=$work/results/ihp-sg13g2/euptrim_ctrl/base
reports=$work/reports/ihp-sg13g2/euptrim_ctrl/base
logs=$work/logs/ihp-sg13g2/euptrim_ctrl/base

export EUPTRIM_ROOT=$root
export NUM_CORES=${NUM_CORES:-2}

declare -A lib=(
  [slow]=sg13g2_stdcell_slow_1p08V_125C.lib
  [fast]=sg13g2_stdcell_fast_1p32V_m40C.lib
)

fail() { echo "flow: $*" >&2; exit 1; }

#---- flow, GDS and CDL
route() {
  local start=$SECONDS
  rm -rf "$work" "$out/euptrim_ctrl.gds" "$out/euptrim_ctrl.cdl" "$out/route_seconds"
  mkdir -p "$work"
  if ! make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
       finish > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    fail "ORFS stopped, log in $work/flow.log"
  fi
  for file in 6_final.odb 6_final.spef 6_final.gds; do
    [[ -s $results/$file ]] || fail "no $file"
  done

  RESULTS_DIR=$results CDL_OUT=$work/euptrim_ctrl.cdl \
  CDL_MASTERS=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl \
    openroad -no_init -no_splash -exit "$root/flow/cdl.tcl" > "$work/cdl.log" 2>&1 \
    || fail "write_cdl stopped, log in $work/cdl.log"
  grep -q '^\.SUBCKT euptrim_ctrl ' "$work/euptrim_ctrl.cdl" \
    || fail "the CDL holds no subcircuit euptrim_ctrl, log in $work/cdl.log"

  # The CDL is the make target, so it is moved in last.
  cp "$results/6_final.gds" "$out/euptrim_ctrl.gds"
  echo $(( SECONDS - start )) > "$out/route_seconds"
  mv "$work/euptrim_ctrl.cdl" "$out/euptrim_ctrl.cdl"
  echo "flow: routed in $(( SECONDS - start )) s, GDS and CDL in $out" >&2
}

#---- slack, one corner an OpenROAD run
figures() {
  local start=$SECONDS
  [[ -s $out/euptrim_ctrl.cdl && -s $results/6_final.odb ]] || fail "no routed result in $out"
  local setup="" hold="" antenna="" corner log line corner_setup corner_hold
  for corner in slow fast; do
    log=$work/figures_$corner.log
    CORNER=$corner LIB_FILES=$platform_dir/lib/${lib[$corner]} RESULTS_DIR=$results \
    REPORTS_DIR=$reports EUPTRIM_SDC=$root/flow/constraint.sdc \
      openroad -no_init -no_splash -exit "$root/flow/figures.tcl" > "$log" 2>&1 \
      || fail "timing at $corner stopped, log in $log"
    line=$(grep -E "^slack $corner setup_ns -?[0-9.]+ hold_ns -?[0-9.]+$" "$log") \
      || fail "no slack at $corner, log in $log"
    corner_setup=$(awk '{print $4}' <<< "$line")
    corner_hold=$(awk '{print $6}' <<< "$line")
    antenna=$(grep -E "^antenna_nets [0-9]+$" "$log" | awk '{print $2}') \
      || fail "no antenna count at $corner, log in $log"
    echo "flow: $corner setup $corner_setup ns, hold $corner_hold ns" >&2
    setup=$(awk -v a="$corner_setup" -v b="$setup" 'BEGIN {print (b == "" || a < b) ? a : b}')
    hold=$(awk -v a="$corner_hold" -v b="$hold" 'BEGIN {print (b == "" || a < b) ? a : b}')
  done

  #---- detailed router violations
  # The report lists each violation, and the metric counts them; the larger is taken.
  [[ -f $reports/5_route_drc.rpt ]] || fail "no detailed router report"
  local drc_report drc_metric drc
  drc_report=$(grep -c "violation type" "$reports/5_route_drc.rpt" || true)
  drc_metric=$(grep -oE '"detailedroute__route__drc_errors": *[0-9]+' "$logs/5_2_route.json" \
               | grep -oE '[0-9]+$') || fail "no router violation count in 5_2_route.json"
  drc=$(( drc_report > drc_metric ? drc_report : drc_metric ))
  echo "flow: $drc detailed router violations, $antenna antenna nets" >&2
  echo "flow: $(( $(cat "$out/route_seconds") + SECONDS - start )) s wall time" \
       "($(cat "$out/route_seconds") s routing, $(( SECONDS - start )) s timing)," \
       "GDS and database in $results" >&2

  echo "setup_slack_ns = $setup"
  echo "hold_slack_ns = $hold"
  echo "violations = $(( drc + antenna ))"
}

case ${1:-} in
  route)   route ;;
  figures) figures ;;
  *)       fail "usage: run.sh route|figures" ;;
esac
