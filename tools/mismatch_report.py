"""Write the mismatch record in reStructuredText from the runs of tools/mismatch.sh."""

import pathlib
import re
import statistics
import sys
import tomllib

from record import misses_section, usage

FIGURES = {
    "regulate": ["vout_avg_v", "ripple_mv", "startup_us", "supply_ua", "vout_first_trip_v"],
    "regulate_low": ["vout_avg_v", "ripple_mv", "startup_us", "supply_ua", "vout_first_trip_v"],
    "offset": ["offset_mv", "trip_mv"],
}
# rows by bench: the locked ones at 3.0 v, the project's own at 2.4 v
LIMITS = {
    "regulate": {"vout_avg_v": "vout_avg", "ripple_mv": "ripple", "startup_us": "startup"},
    "regulate_low": {"vout_avg_v": "low_vout_avg", "ripple_mv": "low_ripple", "startup_us": "low_startup"},
    "offset": {},
}
VALUE = re.compile(r"^(\w+)\s*=\s*(\S+)")


def limits():
    rows = []
    for path in ("signoff/kavra.limits.toml", "signoff/kavra.toml"):
        rows += tomllib.loads(pathlib.Path(path).read_text()).get("spec", [])
    return {row["name"]: row for row in rows}


def samples(folder, bench, names):
    runs = sorted((folder / "spec" / bench).glob("*_sample_*"),
                  key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not runs:
        sys.exit(f"mismatch: no samples in {folder}")
    table = []
    for run in runs:
        found = {}
        log = run / "run.log"
        if log.exists():
            for line in log.read_text(errors="replace").splitlines():
                match = VALUE.match(line.strip())
                if match and match.group(1) in names:
                    found[match.group(1)] = float(match.group(2))
        table.append((run.name.rsplit("_", 1)[1], [found.get(name) for name in names]))
    return table


def number(value):
    return "failed" if value is None else f"{value:.4g}"


def main(out):
    out = pathlib.Path(out)
    spec = limits()
    print("Mismatch")
    print("========")
    print()
    print("This file is written by ``make mismatch`` (tools/mismatch.sh and")
    print("tools/mismatch_report.py) and is not edited by hand. Each sample is one fixed-seed")
    print("draw of the kit's mismatch models over the whole netlist that the bench")
    print("simulates, drawn cells as extracted and the rest as schematic.")
    misses = []
    for log in sorted(out.glob("*.log")):
        label = log.stem
        bench, corner = label.rsplit("_", 1)
        names = FIGURES[bench]
        lines = log.read_text().splitlines()
        print()
        print(label)
        print("-" * len(label))
        print()
        print(f"``{lines[0]}``, {lines[-1] if lines else 'no exit status'}.")
        print()
        table = samples(out / label, bench, names)
        print(".. list-table::")
        print("   :header-rows: 1")
        print()
        print("   * - Sample")
        for name in names:
            print(f"     - {name}")
        for sample, values in table:
            print(f"   * - {sample}")
            for name, value in zip(names, values):
                print(f"     - {number(value)}")
                if value is None:
                    misses.append(f"{label} sample {sample}: {name} was not printed")
                elif name in LIMITS[bench]:
                    row = spec[LIMITS[bench][name]]
                    if value < row.get("min", -1e30) or value > row.get("max", 1e30):
                        misses.append(f"{label} sample {sample}: {name} = {value:.4g} against row {row['name']}")
        for word, pick in (("least", min), ("greatest", max), ("mean", statistics.mean), ("sigma", statistics.stdev)):
            print(f"   * - {word}")
            for index in range(len(names)):
                column = [values[index] for _, values in table if values[index] is not None]
                print(f"     - {number(pick(column)) if len(column) > 1 else 'failed'}")
        print()
        verdicts = [line[4:] for line in lines if line.startswith("row ")]
        if verdicts:
            print("signoff's rows over the samples:")
            print()
            for verdict in verdicts:
                print(f"* {verdict}")
            print()
    misses_section(misses, "Every sample met the average output, ripple and start-up limits.")


if __name__ == "__main__":
    main(usage(sys.argv, "mismatch_report.py", "RUN_FOLDER"))
