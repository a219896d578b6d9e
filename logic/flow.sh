#!/usr/bin/env bash
# Decoder through the stock OpenROAD flow
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
work=$root/build/flow
export TMPDIR=/tmp

report() { echo "flow: $*" >&2; }
fail() { report "$*"; exit 1; }

# Check the flow, the kit and the tools
FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
PDK_ROOT=${PDK_ROOT:-/opt/pdk}
[ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME ($FLOW_HOME) does not hold the flow"
[ -d "$PDK_ROOT/sky130A" ] || fail "PDK_ROOT ($PDK_ROOT) does not hold sky130A"
for tool in make openroad yosys python3; do
  command -v "$tool" > /dev/null || fail "$tool is not on PATH"
done

# Start clean
rm -rf "$work"
mkdir -p "$work"

# Write the corner report
# The flow's own metrics give one slack over both corners, so each corner is timed
# again at the end of its final stage, where the extracted SPEF is already read.
cat > "$work/corners.tcl" << 'TCL'
if { ![file exists $::env(RESULTS_DIR)/6_final.spef] } {
  error "no extracted parasitics, the corners would be timed on estimates"
}
set report [open $::env(REPORTS_DIR)/6_corners.rpt w]
foreach corner $::env(CORNERS) {
  puts $report "$corner setup [format %.4f [worst_slack -corner $corner -max]]"
  puts $report "$corner hold [format %.4f [worst_slack -corner $corner -min]]"
  report_checks -corner $corner -path_delay min_max -format full_clock_expanded \
    > $::env(REPORTS_DIR)/6_paths_$corner.rpt
}
close $report
TCL

# Run the stages
# Run make in the work folder, so that files the tools drop in their working folder stay
# there. The flow's make lvs fails on sky130hd as installed, so the layout stops at the GDS.
flow=(make -C "$work" -f "$FLOW_HOME/Makefile" --no-print-directory
  DESIGN_CONFIG="$root/logic/flow/config.mk" WORK_HOME="$work" PDK_ROOT="$PDK_ROOT"
  NUM_CORES=2 POST_FINAL_REPORT_TCL="$work/corners.tcl")
for stage in synth floorplan place cts route finish; do
  report "$stage"
  if ! "${flow[@]}" "$stage" >> "$work/flow.log" 2>&1; then
    tail -n 20 "$work/flow.log" >&2
    fail "$stage failed, see build/flow/flow.log"
  fi
done

# Read the figures
python3 tools/flow_report.py "$work"
