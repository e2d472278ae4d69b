#!/usr/bin/env bash
# whole-loop and comparator mismatch at the slow and fast corners, outside ci
set -uo pipefail
cd "$(dirname "$0")/.."

out=build/mismatch
rm -rf "$out"
mkdir -p "$out"

run() {
  local label=$1 bench=$2 corner=$3 samples=$4
  local log=$out/$label.log
  echo "signoff sim signoff/kavra.toml $bench --corner $corner --samples $samples" > "$log"
  signoff sim signoff/kavra.toml "$bench" --corner "$corner" --samples "$samples" \
    --out "$out/$label" >> "$log" 2>&1
  echo "exit $?" >> "$log"
}

run regulate_slow regulate slow 20
run regulate_fast regulate fast 20
run regulate_low_slow regulate_low slow 20
run regulate_low_fast regulate_low fast 20
run offset_slow offset slow 50
run offset_fast offset fast 50
python3 tools/mismatch_report.py "$out" > doc/mismatch.rst
echo "mismatch: record written to doc/mismatch.rst"
