#!/usr/bin/env bash
# self-checking sequencer bench around the rail model, once for each parameter file
set -euo pipefail

work="${SIGNOFF_DIR:-build/sequencer}"
mkdir -p "$work"

iverilog -g2012 -Wall -Wno-timescale -o "$work/sequencer_tb.vvp" -s sequencer_tb \
  rtl/kavra_sequencer.sv model/kavra_rail.sv benches/sequencer_tb.sv

total=0
for params in tt slow fast; do
  log="$work/sequencer_$params.log"
  vvp -n "$work/sequencer_tb.vvp" +rail_params="$(pwd)/model/params/$params.params" +params="$params" > "$log" \
    || { tail -n 5 "$log"; echo "error: the $params run failed, see $log" >&2; exit 1; }
  grep '^case ' "$log" || true
  missed=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$log")
  test "$(grep -c '^case ' "$log")" -gt 0 -a "$(grep -c . <<< "$missed")" = 1 \
    || { echo "error: the $params run stopped early, see $log" >&2; exit 1; }
  total=$(( total + missed ))
done

echo "failures = $total"
