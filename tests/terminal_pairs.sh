#!/usr/bin/env bash
# known answers for the lines that tools/terminal_pairs.py types out
set -uo pipefail
cd "$(dirname "$0")/.."
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
failures=0

# the cell's inner node is driven as a source, so every terminal voltage is known
run_case() {
  local name=$1 peak=$2 trough=$3 pair=$4 forward=$5
  python3 tools/terminal_pairs.py tests/cases/terminal_pairs_cell.sp:x1:in,vdd,vss > "$work/lines.inc" || { echo "FAIL $name: no lines"; failures=$((failures+1)); return; }
  cat > "$work/deck.sp" <<DECK
terminal pairs $name
.subckt terminal_pairs_cell in vdd vss
vmid mid 0 pwl(0 0.9 1n $peak 2n 0.9 3n $trough 4n 0.9)
rmid mid 0 1k
.ends
vdd vdd 0 1.8
vss vss 0 0
vin in 0 pwl(0 0 2.5n 0 2.6n 1.8)
x1 in vdd vss terminal_pairs_cell
.control
set num_threads=1
tran 10p 4n
let pair_max_v = -1e3
let junction_forward_v = -1e3
.endc
.include $work/lines.inc
.control
print pair_max_v junction_forward_v
.endc
.end
DECK
  ngspice -b "$work/deck.sp" > "$work/$name.log" 2>&1
  local got_pair got_forward
  got_pair=$(sed -n 's/^pair_max_v *= *//p' "$work/$name.log")
  got_forward=$(sed -n 's/^junction_forward_v *= *//p' "$work/$name.log")
  if [ -z "$got_pair" ] || [ -z "$got_forward" ]; then
    echo "FAIL $name: no figures"; failures=$((failures+1)); return
  fi
  if python3 -c "import sys; sys.exit(abs($got_pair-$pair)>1e-3 or abs($got_forward-$forward)>1e-3)"; then
    echo "pass $name: pair $got_pair forward $got_forward"
  else
    echo "FAIL $name: pair $got_pair (want $pair), forward $got_forward (want $forward)"; failures=$((failures+1))
  fi
}

# pmos drain above its well sets the junction, then the nmos drain below its well
run_case pmos_worst 2.3 -0.2 2.3 0.5
run_case nmos_worst 2.0 -0.4 2.2 0.4

# garbled input must fail
if python3 tools/terminal_pairs.py tests/cases/terminal_pairs_cell.sp:x1:in,vdd > /dev/null 2>&1; then
  echo "FAIL: a missing port net was accepted"; failures=$((failures+1))
else
  echo "pass missing port net refused"
fi
if python3 tools/terminal_pairs.py tests/cases/no_such_cell.sp:x1:in,vdd,vss > /dev/null 2>&1; then
  echo "FAIL: a missing cell file was accepted"; failures=$((failures+1))
else
  echo "pass missing cell file refused"
fi

[ "$failures" -eq 0 ]
