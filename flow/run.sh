#!/usr/bin/env bash
# stock openroad flow on kavra_sequencer, then timing at the slow and fast libraries
set -euo pipefail

root="$(pwd)"
work="$(mkdir -p "${SIGNOFF_DIR:-build/flow}" && cd "${SIGNOFF_DIR:-build/flow}" && pwd)"

for command in make yosys openroad klayout; do
  command -v "$command" >/dev/null || { echo "error: $command is not installed" >&2; exit 1; }
done
test -f "${FLOW_HOME:-}/Makefile" || { echo "error: no OpenROAD flow under FLOW_HOME" >&2; exit 1; }
test -d "${PDK_ROOT:-}/sky130A/libs.ref/sky130_fd_sc_hd/lib" || { echo "error: no sky130_fd_sc_hd Liberty under PDK_ROOT" >&2; exit 1; }

# the flow writes into WORK_HOME and the current folder, both kept under the run folder
orfs="$work/orfs"
rm -rf "$orfs"
flow=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$orfs" NUM_CORES=2)
start=$(date +%s)
( cd "$work" && "${flow[@]}" finish ) > "$work/flow.log" 2>&1 || { tail -n 30 "$work/flow.log"; echo "error: the flow failed, see $work/flow.log" >&2; exit 1; }
echo "flow took $(( $(date +%s) - start )) s of wall time"

results="$orfs/results/sky130hd/kavra_sequencer/base"
logs="$orfs/logs/sky130hd/kavra_sequencer/base"

# routing violations left by the detailed router
route_json="$logs/5_2_route.json"
test -f "$route_json" || { echo "error: no routing metrics in $route_json" >&2; exit 1; }
violations=$(python3 -c 'import json, sys; print(int(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"]))' "$route_json") \
  || { echo "error: no violation count in $route_json" >&2; exit 1; }

# timing of the routed design with its extracted parasitics
libraries=$(cd "$work" && "${flow[@]}" -s print-SLOW_LIB_FILES print-FAST_LIB_FILES)
slow_lib=$(sed -n 's/^SLOW_LIB_FILES: //p' <<< "$libraries")
fast_lib=$(sed -n 's/^FAST_LIB_FILES: //p' <<< "$libraries")
test -f "$slow_lib" -a -f "$fast_lib" || { echo "error: no slow or fast Liberty in flow/config.mk" >&2; exit 1; }
( cd "$work" && RESULTS_DIR="$results" SEQUENCER_SDC="$root/flow/kavra_sequencer.sdc" SLOW_LIB="$slow_lib" FAST_LIB="$fast_lib" \
    openroad -no_init -threads 2 -exit "$root/flow/timing.tcl" ) > "$work/timing.log" 2>&1 \
  || { tail -n 20 "$work/timing.log"; echo "error: timing failed, see $work/timing.log" >&2; exit 1; }
grep '^corner ' "$work/timing.log"
setup=$(sed -n 's/^setup_slack_ns = \(-\{0,1\}[0-9][0-9.]*\)$/\1/p' "$work/timing.log")
hold=$(sed -n 's/^hold_slack_ns = \(-\{0,1\}[0-9][0-9.]*\)$/\1/p' "$work/timing.log")
test -n "$setup" -a -n "$hold" || { echo "error: no slack in $work/timing.log" >&2; exit 1; }

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "route_violations = $violations"
