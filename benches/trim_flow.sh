#!/usr/bin/env bash
# trim_ctrl through the stock flow
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
design=$root/flow/trim_ctrl
work=$root/build/flow/trim_ctrl
results=$work/results/sky130hd/trim_ctrl/base
logs=$work/logs/sky130hd/trim_ctrl/base
reports=$work/reports/sky130hd/trim_ctrl/base

fail() {
  echo "trim_flow: $*" >&2
  exit 1
}

# make runs in the work area, so that nothing the tools drop in their folder lands in FLOW_HOME.
flow_make() {
  (cd "$work" && make --file="$FLOW_HOME/Makefile" DESIGN_CONFIG="$design/config.mk" \
    WORK_HOME="$work" NUM_CORES=2 "$@")
}

# Check the tools
for tool in make openroad yosys klayout python3; do
  command -v "$tool" > /dev/null || fail "$tool not found"
done
[[ -n ${FLOW_HOME:-} && -f $FLOW_HOME/Makefile ]] || fail "FLOW_HOME does not hold the stock flow"

# Start from an empty work area
rm -rf "$work"
mkdir -p "$work"

# Take each corner's Liberty from the flow's settings
declare -A corner_lib
for corner in slow fast; do
  variable=${corner^^}_LIB_FILES
  corner_lib[$corner]=$(flow_make "print-$variable" 2> /dev/null | sed -n "s/^$variable: //p") \
    || fail "the flow does not read $design/config.mk"
  [[ -f ${corner_lib[$corner]} ]] || fail "$variable names no Liberty file: '${corner_lib[$corner]}'"
done

# Run the flow stage by stage
for stage in synth floorplan place cts route finish; do
  echo "trim_flow: $stage" >&2
  if ! flow_make "$stage" > "$work/make_$stage.log" 2>&1; then
    tail -n 20 "$work/make_$stage.log" >&2
    fail "$stage failed, log in build/flow/trim_ctrl/make_$stage.log"
  fi
done

# Check the routed results
for file in 6_final.odb 6_final.spef; do
  [[ -s $results/$file ]] || fail "the flow left no $file"
done

# Time the routed design at each corner
for corner in slow fast; do
  echo "trim_flow: timing at $corner, $(basename "${corner_lib[$corner]}")" >&2
  if ! STA_LIB=${corner_lib[$corner]} STA_ODB=$results/6_final.odb STA_SPEF=$results/6_final.spef \
    STA_SDC=$design/trim_ctrl.sdc openroad -no_init -threads 2 -exit "$design/final_sta.tcl" \
    > "$work/sta_$corner.log" 2>&1; then
    tail -n 20 "$work/sta_$corner.log" >&2
    fail "timing at $corner failed, log in build/flow/trim_ctrl/sta_$corner.log"
  fi
done

# Read the worst slacks
setup=$(sed -n 's/^setup_slack_ns = \(-\{0,1\}[0-9][0-9.]*\)$/\1/p' "$work/sta_slow.log")
hold=$(sed -n 's/^hold_slack_ns = \(-\{0,1\}[0-9][0-9.]*\)$/\1/p' "$work/sta_fast.log")
[[ $setup =~ ^-?[0-9]+\.[0-9]+$ ]] || fail "no setup slack in build/flow/trim_ctrl/sta_slow.log"
[[ $hold =~ ^-?[0-9]+\.[0-9]+$ ]] || fail "no hold slack in build/flow/trim_ctrl/sta_fast.log"

# Count the detailed router's violations
# The metric must agree with the router's own report, which lists one entry for each violation.
[[ -f $reports/5_route_drc.rpt ]] || fail "the detailed router left no 5_route_drc.rpt"
violations=$(python3 -c \
  'import json, sys; print(int(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"]))' \
  "$logs/5_2_route.json") || fail "no detailedroute__route__drc_errors in 5_2_route.json"
listed=$(grep -c 'violation type:' "$reports/5_route_drc.rpt" || true)
[[ $violations == "$listed" ]] || fail "the router's metric gives $violations violations and its report $listed"

# Print the figures
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "route_violations = $violations"
