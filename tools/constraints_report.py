import re
import sys
from pathlib import Path

from record import heading, list_table, misses_section, paragraph, usage

CORNERS = ("tt", "slow", "fast")
BENCHES = {
    "vrefstart": ("Reference starting with the rail",
                  "benches/vrefstart.sp ramps vref from 0 V to 0.6 V over 10 us from time zero and raises en at 1 us, "
                  "at 4 uA. The forward bias figures are the largest from ready to 30 us."),
}
FIGURES = re.compile(r"^(\w+) (\w+): (.*)$")


def read(log, bench, corner):
    lines = log.read_text().splitlines()
    command, status = lines[0], lines[-1]
    for line in lines[1:-1]:
        match = FIGURES.match(line)
        if match and match.group(1) == bench and match.group(2) == corner:
            pairs = [item.split("=") for item in match.group(3).split(", ")]
            if all(len(pair) == 2 for pair in pairs):
                return command, status, {name: value for name, value in pairs}
            return command, match.group(3), None
    return command, status, None


def main():
    folder = Path(usage(sys.argv, "constraints_report.py", "FOLDER"))
    misses = []
    heading("Operating constraints", "=")
    paragraph("The testbench runs the whole circuit (stage and driver extracted, the other cells schematic) by",
              "`make constraints`. No row of the specification judges it. It shows the state that the",
              "integrator must avoid, whose figures the datasheet quotes.")
    for bench, (title, text) in BENCHES.items():
        heading(title)
        paragraph(text)
        results = {}
        for corner in CORNERS:
            command, status, figures = read(folder / f"{bench}_{corner}.log", bench, corner)
            if figures is None:
                misses.append(f"{bench} at {corner}: no figures, {status}")
                continue
            results[corner] = (command, figures)
        names = []
        for _, figures in results.values():
            names += [name for name in figures if name not in names]
        lines = [[name] + [results[corner][1].get(name, "not printed") if corner in results else "none, see Misses"
                           for corner in CORNERS] for name in names]
        print("\n".join(list_table(title, ["Figure", *CORNERS], lines)))
        for corner, (command, _) in results.items():
            print(f"* ``{command}``")
        print()
    misses_section(misses, "Every run printed its figures.")


if __name__ == "__main__":
    main()
