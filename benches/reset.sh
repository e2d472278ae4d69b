#!/usr/bin/env bash
# icarus reset test of kavra_sequencer, run by signoff in the project root
set -euo pipefail

work="${SIGNOFF_DIR:-build/reset}"
mkdir -p "$work"

iverilog -g2012 -Wall -Wno-timescale -o "$work/reset_tb.vvp" -s reset_tb rtl/kavra_sequencer.sv benches/reset_tb.sv
vvp -n "$work/reset_tb.vvp" > "$work/reset_tb.log"
cat "$work/reset_tb.log"

# a run that stopped early prints no figure
grep -q '^unknown_outputs = [0-9][0-9]*$' "$work/reset_tb.log" || { echo "error: the reset test printed no figure" >&2; exit 1; }
