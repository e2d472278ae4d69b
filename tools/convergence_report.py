"""Write the convergence record in reStructuredText from the runs of tools/convergence.sh."""

import pathlib
import re
import sys

from record import heading, list_table, misses_section, paragraph, usage

STEP = re.compile(r", step ([0-9.]+)n$")
VALUE = re.compile(r"^(\w+)\s*=\s*(\S+)$")
CPU = re.compile(r"^cpu_s = (\d+)$")
TOLERANCE_V = 0.005
EXIT = re.compile(r"^exit (-?\d+)$")


def figures(folder, bench):
    logs = sorted((folder / "spec" / bench).glob("*/run.log"))
    if len(logs) != 1:
        return None
    found = {}
    for line in logs[0].read_text(errors="replace").splitlines():
        match = VALUE.match(line.strip())
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return found


def summary(log):
    cpu = code = step = None
    rows = []
    if not log.is_file():
        return cpu, code, rows, step
    for line in log.read_text(errors="replace").splitlines():
        if step is None and STEP.search(line):
            step = f"{STEP.search(line).group(1)} ns"
        elif CPU.match(line):
            cpu = int(CPU.match(line).group(1))
        elif EXIT.match(line):
            code = int(EXIT.match(line).group(1))
        elif line.startswith("row "):
            rows.append(line)
    return cpu, code, rows, step


def main(out):
    out = pathlib.Path(out)
    misses = []
    heading("Convergence of the long testbenches", "=")
    paragraph(
        "This file is written by ``make convergence`` (tools/convergence.sh and",
        "tools/convergence_report.py) and is not edited by hand. The whole-circuit",
        "testbenches that judge maxima over a long run use the gear method. Each ran at",
        "fast and -40 C as committed and on a copy whose time step and largest step",
        "are a quarter of it, both with ``signoff sim signoff/kavra.toml BENCH --corner",
        "fast --at temp=-40``. Drawn cells are simulated as extracted, the rest as",
        "schematic. CPU is the user and system time of signoff and the ngspice run",
        "that it started.")
    benches = sorted({log.stem.rsplit("_", 1)[0] for log in (out / "logs").glob("*.log")})
    if not benches:
        misses.append("no run left a log")
    for bench in benches:
        heading(bench)
        full = figures(out / "runs" / f"{bench}_full", bench)
        quarter = figures(out / "runs" / f"{bench}_quarter", bench)
        full_cpu, full_code, full_rows, full_step = summary(out / "logs" / f"{bench}_full.log")
        quarter_cpu, quarter_code, quarter_rows, quarter_step = summary(out / "logs" / f"{bench}_quarter.log")
        if full_step is None or quarter_step is None:
            misses.append(f"{bench}: a run's log is missing or names no step")
            paragraph(f"The {bench} runs cannot be compared without both steps.")
            continue
        if full is None or quarter is None:
            misses.append(f"{bench}: a run left no single run.log")
            paragraph(f"The {bench} runs left no figures to compare.")
            continue
        if not set(full) & set(quarter):
            misses.append(f"{bench}: the two runs have no figure in common")
            paragraph(f"The {bench} runs have no figure in common to compare.")
            continue
        lines = []
        moved = []
        for name in sorted(set(full) & set(quarter)):
            difference = quarter[name] - full[name]
            lines.append([name, f"{full[name]:.5g}", f"{quarter[name]:.5g}", f"{difference:+.4g}"])
            if name.endswith("_v") and abs(difference) > TOLERANCE_V:
                moved.append(f"{name} ({difference * 1e3:+.1f} mV)")
        for name in sorted(set(full) ^ set(quarter)):
            misses.append(f"{bench}: {name} printed by one run only")
        lines.append(["CPU", f"{full_cpu} s", f"{quarter_cpu} s", ""])
        lines.append(["signoff exit", f"{full_code}", f"{quarter_code}", ""])
        print("\n".join(list_table(f"{bench}, fast, -40 C", ["Figure", full_step, quarter_step, "difference"], lines)))
        if full_cpu is None or quarter_cpu is None or full_code is None or quarter_code is None:
            misses.append(f"{bench}: a run has no cpu time or exit code")
        if moved:
            paragraph(f"Voltages that moved by more than {TOLERANCE_V * 1e3:.0f} mV at the quarter step, so that their "
                      f"figure at {full_step} does not stand: " + ", ".join(moved) + ".")
        else:
            paragraph(f"Every voltage agrees within {TOLERANCE_V * 1e3:.0f} mV at the quarter step.")
        for line in full_rows:
            paragraph(f"{full_step}: {line}")
        for line in quarter_rows:
            paragraph(f"{quarter_step}: {line}")
    misses_section(misses, "Every run printed its figures.")


if __name__ == "__main__":
    main(usage(sys.argv, "convergence_report.py", "OUT"))
