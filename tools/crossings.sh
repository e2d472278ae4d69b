#!/usr/bin/env bash
# block benches at the crossings of the supply, temperature and process ranges, outside ci
set -uo pipefail
cd "$(dirname "$0")/.."

out=build/crossings
rm -rf "$out"
mkdir -p "$out/logs"

# copies with every res_xhigh_po at its value at the run's temperature
# ngspice drops the body's tc1 and tc2, so the length is scaled instead.
# factor = 1 + tc1 (t - 25) + tc2 (t - 25)^2, tc1 = -1.47e-3 - 5e-7 rs, tc2 = 2.7e-6
poly_copy() {
  local name=$1 factor=$2
  local copy=$out/$name
  mkdir -p "$copy"
  rsync -a --exclude build --exclude .git ./ "$copy/"
  mkdir -p "$copy/build"
  cp -r build/rtl build/gds "$copy/build/" 2>/dev/null
  python3 - "$copy" "$factor" <<'PY'
import pathlib, re, sys
root, factor = pathlib.Path(sys.argv[1]), float(sys.argv[2])
for cell in sorted((root / "cells").glob("*.sp")):
    lines = []
    for line in cell.read_text().splitlines():
        if "sky130_fd_pr__res_xhigh_po" in line and not line.startswith("*"):
            match = re.search(r"\bl=([0-9.]+)", line)
            if not match:
                sys.exit(f"{cell}: no length in: {line}")
            length = float(match.group(1)) * factor
            line = line[:match.start(1)] + f"{length:.1f}" + line[match.end(1):]
        lines.append(line)
    cell.write_text("\n".join(lines) + "\n")
PY
}
poly_copy poly_slow_cold 1.182
poly_copy poly_fast_cold 1.162
poly_copy poly_fast_hot 0.832

# label, folder, configuration, bench, corner, temperature
runs=$(cat <<'LIST'
clockgen_slow . signoff/crossings/kavra.toml clockgen slow -
clockgen_fast_low_supply . signoff/crossings/kavra.toml clockgen fast_low_supply -
clockgen_fast_cold . signoff/crossings/kavra.toml clockgen fast_cold -
clockgen_slow_low_rc . signoff/crossings/kavra.toml clockgen slow_low_rc -
clockgen_fast_high_rc . signoff/crossings/kavra.toml clockgen fast_high_rc -
clockgen_sf . signoff/crossings/kavra.toml clockgen sf -
clockgen_fs . signoff/crossings/kavra.toml clockgen fs -
core_slow . signoff/crossings/kavra_core.toml core slow -
core_fast_low_supply . signoff/crossings/kavra_core.toml core fast_low_supply -
core_fast_cold . signoff/crossings/kavra_core.toml core fast_cold -
core_slow_low_rc . signoff/crossings/kavra_core.toml core slow_low_rc -
core_fast_high_rc . signoff/crossings/kavra_core.toml core fast_high_rc -
core_sf . signoff/crossings/kavra_core.toml core sf -
core_fs . signoff/crossings/kavra_core.toml core fs -
reenable_slow . signoff/crossings/kavra.toml reenable slow -
reenable_fast_low_supply . signoff/crossings/kavra.toml reenable fast_low_supply -
reenable_fast_cold . signoff/crossings/kavra.toml reenable fast_cold -
reenable_slow_low_rc . signoff/crossings/kavra.toml reenable slow_low_rc -
reenable_fast_high_rc . signoff/crossings/kavra.toml reenable fast_high_rc -
reenable_sf . signoff/crossings/kavra.toml reenable sf -
reenable_fs . signoff/crossings/kavra.toml reenable fs -
regulate_fast_low_supply . signoff/crossings/kavra.toml regulate fast_low_supply -
regulate_fast_cold . signoff/crossings/kavra.toml regulate fast_cold -
regulate_slow_low_rc . signoff/crossings/kavra.toml regulate slow_low_rc -
regulate_fast_high_rc . signoff/crossings/kavra.toml regulate fast_high_rc -
regulate_sf . signoff/crossings/kavra.toml regulate sf -
regulate_fs . signoff/crossings/kavra.toml regulate fs -
reenable_poly_slow_cold build/crossings/poly_slow_cold signoff/kavra.toml reenable slow -
regulate_poly_slow_cold build/crossings/poly_slow_cold signoff/kavra.toml regulate slow -
reenable_poly_fast_cold build/crossings/poly_fast_cold signoff/kavra.toml reenable fast -40
regulate_poly_fast_cold build/crossings/poly_fast_cold signoff/kavra.toml regulate fast -40
stress_poly_fast_cold build/crossings/poly_fast_cold signoff/kavra.toml stress fast -40
reenable_poly_fast_hot build/crossings/poly_fast_hot signoff/kavra.toml reenable fast -
regulate_poly_fast_hot build/crossings/poly_fast_hot signoff/kavra.toml regulate fast -
stress_poly_fast_hot build/crossings/poly_fast_hot signoff/kavra.toml stress fast 105
clockloss_fast_low_supply . signoff/crossings/kavra.toml clockloss fast_low_supply -
clockloss_fast_cold . signoff/crossings/kavra.toml clockloss fast_cold -
clockloss_slow_low_rc . signoff/crossings/kavra.toml clockloss slow_low_rc -
clockloss_fast_high_rc . signoff/crossings/kavra.toml clockloss fast_high_rc -
clockloss_sf . signoff/crossings/kavra.toml clockloss sf -
clockloss_fs . signoff/crossings/kavra.toml clockloss fs -
clockloss_poly_slow_cold build/crossings/poly_slow_cold signoff/kavra.toml clockloss slow -
clockloss_poly_fast_cold build/crossings/poly_fast_cold signoff/kavra.toml clockloss fast -40
clockloss_poly_fast_hot build/crossings/poly_fast_hot signoff/kavra.toml clockloss fast -
LIST
)

# regulate_low at every crossing of regulate
runs+=$'\n'$(printf '%s\n' "$runs" | sed -n 's/^regulate_\([^ ]*\) \(.*\) regulate \(.*\)$/regulate_low_\1 \2 regulate_low \3/p')

run_one() {
  local label=$1 folder=$2 config=$3 bench=$4 corner=$5 temp=$6
  local at=()
  [ "$temp" = "-" ] || at=(--at "temp=$temp")
  local log=$PWD/build/crossings/logs/$label.log
  echo "signoff sim $config $bench --corner $corner ${at[*]}" > "$log"
  (cd "$folder" && signoff sim "$config" "$bench" --corner "$corner" "${at[@]}" \
    --out "build/crossings/runs/$label" >> "$log" 2>&1)
  echo "exit $?" >> "$log"
}
export -f run_one

echo "$runs" | xargs -P "${JOBS:-$(nproc)}" -L 1 bash -c 'run_one "$@"' _
python3 tools/crossings_report.py "$out/logs" > doc/crossings.rst
echo "crossings: record written to doc/crossings.rst"
