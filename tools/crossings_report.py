"""Write the crossings record in reStructuredText from the logs of tools/crossings.sh."""

import pathlib
import sys
import tomllib

from record import misses_section, usage

CONFIGS = ("signoff/crossings/kavra.toml", "signoff/kavra.limits.toml")


def corners():
    table = {}
    for path in CONFIGS:
        for corner in tomllib.loads(pathlib.Path(path).read_text()).get("corner", []):
            table[corner["name"]] = corner
    return table


def read_log(path):
    lines = path.read_text().splitlines()
    if not lines or not lines[-1].startswith("exit "):
        return lines[:1], [], [], "no exit status, the run did not finish"
    command, body, status = lines[0], lines[1:-1], int(lines[-1].split()[1])
    figures = [line.split(": ", 1)[1] for line in body
               if ": " in line and "=" in line and not line.startswith("row ")]
    rows = [line[4:] for line in body if line.startswith("row ")]
    problem = ""
    if not figures or not rows:
        problem = f"exit {status}, no figures or no rows in the output: " + " ".join(body[-3:])
    elif status != 0 and not any(", missed" in row for row in rows):
        problem = f"exit {status} with every row met: " + " ".join(body[-3:])
    return [command], figures, rows, problem


def cell(text):
    return text.replace("|", "/").replace("*", "\\*")


def main(folder):
    logs = sorted(pathlib.Path(folder).glob("*.log"))
    if not logs:
        sys.exit(f"crossings: no logs in {folder}")
    print("Corner crossings")
    print("================")
    print()
    print("This file is written by ``make crossings`` (tools/crossings.sh and")
    print("tools/crossings_report.py) and is not edited by hand. Each block's testbench")
    print("ran once at the crossings that the supply, temperature and process ranges allow,")
    print("with ``signoff sim`` on the configurations in signoff/crossings/, which add these")
    print("corners to the signed ones. The poly runs use copies of the cells whose")
    print("res_xhigh_po lengths are scaled to the resistance at the run's temperature,")
    print("because ngspice drops the kit's temperature coefficients of that resistor.")
    print("Drawn cells are simulated as extracted, the rest as schematic.")
    print()
    print("Corners")
    print("-------")
    print()
    print(".. list-table::")
    print("   :header-rows: 1")
    print()
    print("   * - Corner\n     - Process\n     - Supply\n     - Temperature\n     - Resistors and capacitors")
    for name, corner in corners().items():
        rc = corner.get("res", "typical")
        print(f"   * - {name}\n     - {corner['process']}\n     - {corner['vdd']} V\n"
              f"     - {corner['temp']} C\n     - {rc}")
    print()
    print("Results")
    print("-------")
    print()
    misses = []
    for log in logs:
        command, figures, rows, problem = read_log(log)
        print(log.stem)
        print("~" * len(log.stem))
        print()
        print(f"``{command[0] if command else 'unknown command'}``")
        print()
        if problem:
            print(f"Run failed, {cell(problem)}")
            print()
            misses.append(f"{log.stem}: the run failed")
            continue
        print(".. code-block:: text")
        print()
        for line in figures + rows:
            print(f"   {line}")
        print()
        misses += [f"{log.stem}: {row}" for row in rows if ", missed" in row]
    misses_section(misses, "Every row printed above was met and every run finished.")


if __name__ == "__main__":
    main(usage(sys.argv, "crossings_report.py", "LOG_FOLDER"))
