#!/bin/bash
# Stock OpenROAD flow of the shot sequencer and its slack at each corner, from the project root
set -u

root=$(pwd)
work=${SIGNOFF_DIR:-build/flow}
case $work in
  /*) ;;
  *) work=$root/$work ;;
esac

fail() {
  echo "flow: $*" >&2
  exit 1
}

[ -n "${FLOW_HOME:-}" ] || fail "FLOW_HOME is not set"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
for tool in make openroad yosys python3; do
  command -v $tool >/dev/null || fail "$tool not found"
done

orfs() {
  make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" NUM_CORES=2 "$@"
}

# stock flow
# A rerun starts from synthesis, because the flow's make rules don't follow the SDC.
mkdir -p "$work"
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$work"/slack_*
log=$work/flow.log
if ! orfs finish >"$log" 2>&1; then
  tail -n 20 "$log" >&2
  fail "make finish failed, see $log"
fi

orfs_var() {
  orfs -s print-$1 | sed -n "s/^$1: //p"
}
results=$(orfs_var RESULTS_DIR)
reports=$(orfs_var REPORTS_DIR)
logs=$(orfs_var LOG_DIR)
[ -f "$results/6_final.odb" ] || fail "no 6_final.odb in $results"
[ -f "$results/6_final.spef" ] || fail "no 6_final.spef in $results"

# one corner at a time
for corner in slow fast; do
  key=$(echo $corner | tr a-z A-Z)_LIB_FILES
  liberty=$(orfs_var $key)
  [ -f "$liberty" ] || fail "no Liberty for the $corner corner: '$liberty'"
  if ! ESCLI_CORNER=$corner ESCLI_LIBERTY=$liberty ESCLI_RESULTS=$results \
      ESCLI_SDC=$root/flow/escli_sequencer.sdc ESCLI_REPORT=$work/slack_$corner.rpt \
      openroad -no_init -threads 1 -exit "$root/flow/slack.tcl" >"$work/slack_$corner.log" 2>&1; then
    tail -n 20 "$work/slack_$corner.log" >&2
    fail "timing at the $corner corner failed, see $work/slack_$corner.log"
  fi
done

python3 -m escli.flow --drc "$reports/5_route_drc.rpt" --route-metrics "$logs/5_2_route.json" \
  --slow "$work/slack_slow.rpt" --fast "$work/slack_fast.rpt"
