#!/usr/bin/env bash
# load steps and 100 duty-cycled enables of the real-number model at each corner, outside ci
set -uo pipefail
cd "$(dirname "$0")/.."

out=build/rail
rm -rf "$out"
mkdir -p "$out"
iverilog -g2012 -o "$out/sequences" model/sequences_tb.sv model/kavra_rail.sv || exit 1

for corner in tt slow fast; do
  log=$out/$corner.log
  echo "vvp -n $out/sequences +rail_params=model/params/$corner.params +seed=1" > "$log"
  vvp -n "$out/sequences" "+rail_params=model/params/$corner.params" +seed=1 >> "$log" 2>&1
  echo "exit $?" >> "$log"
done
python3 tools/rail_runs_report.py "$out" > doc/rail-runs.rst || exit 1
echo "rail runs: record written to doc/rail-runs.rst"
