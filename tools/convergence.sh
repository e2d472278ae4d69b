#!/usr/bin/env bash
# long whole-circuit benches that judge maxima, at their own step and at a quarter of it, outside ci
set -uo pipefail
cd "$(dirname "$0")/.."

out=build/convergence
rm -rf "$out"
mkdir -p "$out/logs"

# copy with every bench's tran step and maximum step cut to a quarter
copy=$out/quarter
mkdir -p "$copy/build"
rsync -a --exclude build --exclude .git ./ "$copy/"
cp -r build/rtl build/gds "$copy/build/" 2>/dev/null
sed -i 's/^tran 0.5n 92u$/tran 0.125n 92u/' "$copy/benches/stress.sp"
sed -i 's/^tran 0.5n 80u$/tran 0.125n 80u/' "$copy/benches/clockloss.sp"
grep -q '^tran 0.125n 92u$' "$copy/benches/stress.sp" || { echo "convergence: stress.sp has no 'tran 0.5n 92u' line"; exit 1; }
grep -q '^tran 0.125n 80u$' "$copy/benches/clockloss.sp" || { echo "convergence: clockloss.sp has no 'tran 0.5n 80u' line"; exit 1; }

# four times the steps need more than the 45 and 30 minutes that ci allows a stress and a clockloss run
for bench in stress clockloss; do
  sed -i "/^name = \"$bench\"\$/,/^minutes = / s/^minutes = .*/minutes = 240/" "$copy/signoff/kavra.toml"
  grep -A2 "^name = \"$bench\"\$" "$copy/signoff/kavra.toml" | grep -q '^minutes = 240$' || { echo "convergence: no $bench time-out to raise"; exit 1; }
done

# label, folder, bench, step
runs=$(cat <<'LIST'
stress_full . stress 0.5n
stress_quarter build/convergence/quarter stress 0.125n
clockloss_full . clockloss 0.5n
clockloss_quarter build/convergence/quarter clockloss 0.125n
LIST
)

# cpu seconds of signoff and everything it started, from the kernel's child accounting
run_one() {
  local label=$1 folder=$2 bench=$3 step=$4
  local log=$PWD/build/convergence/logs/$label.log
  local dest=$PWD/build/convergence/runs/$label
  echo "signoff sim signoff/kavra.toml $bench --corner fast --at temp=-40, step $step" > "$log"
  (cd "$folder" && python3 -c '
import resource, subprocess, sys
code = subprocess.call(sys.argv[1:])
usage = resource.getrusage(resource.RUSAGE_CHILDREN)
print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")
print(f"exit {code}")
' signoff sim signoff/kavra.toml "$bench" --corner fast --at temp=-40 \
    --out "$dest" >> "$log" 2>&1)
}
export -f run_one

echo "$runs" | xargs -P 4 -L 1 bash -c 'run_one "$@"' _
python3 tools/convergence_report.py "$out" > doc/convergence.rst
echo "convergence: record written to doc/convergence.rst"
