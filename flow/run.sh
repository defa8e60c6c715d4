#!/usr/bin/env bash
set -uo pipefail

fail() {
  echo "flow: $*" >&2
  exit 1
}

project_dir=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
run_dir=${SIGNOFF_DIR:-$project_dir/build/flow}

[ -f "$flow_home/Makefile" ] || fail "no OpenROAD flow in $flow_home"
command -v openroad > /dev/null || fail "openroad is not on the path"
mkdir -p "$run_dir" || fail "can't make $run_dir"
run_dir=$(cd "$run_dir" && pwd)
rm -rf "$run_dir"/{logs,objects,reports,results} "$run_dir"/slack_* "$run_dir"/check_setup_*

results=$run_dir/results/sky130hd/ikalna_seq/base
logs=$run_dir/logs/sky130hd/ikalna_seq/base

# hooks
cat > "$run_dir/conb_padding.tcl" <<'TCL'
# conb_1 beside some cells breaks npc.2, so it keeps a site clear on each side
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
TCL

cat > "$run_dir/post_cts.tcl" <<'TCL'
# port budgets count from the built tree's mean arrival
set ::clock_tree_built 1
read_sdc $::env(IKALNA_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
TCL

# stock flow
orfs() {
  make -f "$flow_home/Makefile" FLOW_HOME="$flow_home" DESIGN_CONFIG="$project_dir/flow/config.mk" \
    WORK_HOME="$run_dir" NUM_CORES=2 "$@"
}
setting() {
  orfs -s "print-$1" 2> /dev/null | sed -n "s/^$1: //p"
}

export TMPDIR=/tmp
# a parent make's job settings would reach the stock flow, whose rules are not safe in parallel
unset MAKEFLAGS MFLAGS MAKELEVEL
cd "$run_dir"
orfs finish > flow.log 2>&1 \
  || fail "the OpenROAD flow stopped at $(ls -t "$logs" 2> /dev/null | head -1) (see $run_dir/flow.log)"
for file in 6_final.odb 6_final.spef 6_final.gds; do
  [ -s "$results/$file" ] || fail "the flow wrote no $file"
done

# router and antenna counts
metric() {
  python3 - "$1" "$2" <<'PY'
import json, sys
value = json.load(open(sys.argv[1]))[sys.argv[2]]
if not isinstance(value, int) or value < 0:
    sys.exit(1)
print(value)
PY
}
route_metrics=$logs/5_2_route.json
route_violations=$(metric "$route_metrics" detailedroute__route__drc_errors) \
  || fail "no violation count in $route_metrics"
for kind in nets pins; do
  count=$(metric "$route_metrics" "detailedroute__antenna__violating__$kind") \
    || fail "no antenna count in $route_metrics"
  [ "$count" -eq 0 ] || fail "$count $kind break the antenna rule (see $logs/5_2_route.log)"
done

# slack, one corner a session
corners=$(setting CORNERS)
[ "$(wc -w <<< "$corners")" -eq 2 ] || fail "expected a slow and a fast corner in CORNERS, found '$corners'"
for corner in $corners; do
  lib=$(setting "${corner^^}_LIB_FILES")
  [ -f "$lib" ] || fail "no Liberty file for corner $corner ('$lib')"
  SLACK_CORNER=$corner SLACK_LIB=$lib SLACK_RESULTS=$results SLACK_OUT=$run_dir \
    SLACK_SDC=$project_dir/flow/constraint.sdc \
    openroad -no_init -no_splash -exit "$project_dir/flow/slack.tcl" > "slack_$corner.log" 2>&1 \
    || fail "timing at $corner stopped (see $run_dir/slack_$corner.log)"
  grep "^slack $corner " "slack_$corner.log" >> slack_corners.txt \
    || fail "no slack in $run_dir/slack_$corner.log"
done
read -r setup hold < <(awk 'NR == 1 || $3 < setup { setup = $3 } NR == 1 || $4 < hold { hold = $4 }
  END { if (NR == 2) print setup, hold }' slack_corners.txt)
[ -n "${hold:-}" ] || fail "slack of both corners not found in $run_dir/slack_corners.txt"

echo "route_violations = $route_violations"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
