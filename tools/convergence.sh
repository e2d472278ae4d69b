#!/usr/bin/env bash
# long whole-circuit benches that judge maxima, at their own step and at a quarter of it, outside ci
set -uo pipefail
cd "$(dirname "$0")/.."

out=build/convergence
rm -rf "$out"
mkdir -p "$out/logs"

# the long benches that judge maxima
benches="stress clockloss levels"

# copy with each bench's tran step, which is also its largest step, cut to a quarter
copy=$out/quarter
mkdir -p "$copy/build"
rsync -a --exclude build --exclude .git ./ "$copy/"
cp -r build/rtl build/gds "$copy/build/" 2>/dev/null
runs=""
for bench in $benches; do
  line=$(grep -E '^tran [0-9.]+n [0-9.]+u$' "benches/$bench.sp")
  [ "$(printf '%s\n' "$line" | grep -c .)" = 1 ] || { echo "convergence: $bench.sp has no single 'tran STEPn STOPu' line"; exit 1; }
  read -r _ step stop <<< "$line"
  quarter=$(awk -v s="${step%n}" 'BEGIN { printf "%gn", s / 4 }')
  sed -i "s/^tran $step $stop\$/tran $quarter $stop/" "$copy/benches/$bench.sp"
  grep -q "^tran $quarter $stop\$" "$copy/benches/$bench.sp" || { echo "convergence: $bench.sp kept its step in the copy"; exit 1; }
  # four times the steps need more than the time-out that ci allows
  sed -i "/^name = \"$bench\"\$/,/^minutes = / s/^minutes = .*/minutes = 240/" "$copy/signoff/kavra.toml"
  grep -A2 "^name = \"$bench\"\$" "$copy/signoff/kavra.toml" | grep -q '^minutes = 240$' || { echo "convergence: no $bench time-out to raise"; exit 1; }
  # label, folder, bench, step
  runs+="${bench}_full . $bench $step"$'\n'"${bench}_quarter $copy $bench $quarter"$'\n'
done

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

printf "%s" "$runs" | xargs -P 4 -L 1 bash -c 'run_one "$@"' _
python3 tools/convergence_report.py "$out" > doc/convergence.rst
echo "convergence: record written to doc/convergence.rst"
