#!/usr/bin/env bash
# a late reference, the integrator's constraint, outside ci
set -uo pipefail
cd "$(dirname "$0")/.."

out=build/constraints
rm -rf "$out"
mkdir -p "$out"

for bench in vrefstart; do
  for corner in tt slow fast; do
    log=$out/${bench}_$corner.log
    echo "signoff sim signoff/constraints/kavra.toml $bench --corner $corner" > "$log"
    signoff sim signoff/constraints/kavra.toml "$bench" --corner "$corner" --out "$out/${bench}_$corner" >> "$log" 2>&1
    echo "exit $?" >> "$log"
  done
done
python3 tools/constraints_report.py "$out" > doc/constraints.rst || exit 1
echo "constraints: record written to doc/constraints.rst"
