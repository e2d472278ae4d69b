import re
import statistics
import sys
from pathlib import Path

from record import heading, list_table, misses_section, paragraph, usage

CORNERS = ("tt", "slow", "fast")
ENABLE = re.compile(r"^enable (\d+) on_us ([\d.]+) off_us ([\d.]+) startup_us (none|[\d.]+)"
                    r"(?: vout_avg_v ([\d.]+) vout_min_v ([\d.]+) vout_max_v ([\d.]+))?$")
STEP = re.compile(r"^step from_ua ([\d.]+) to_ua ([\d.]+) vout_avg_v ([\d.]+) vout_min_v ([\d.]+) vout_max_v ([\d.]+)$")


def read(log):
    lines = log.read_text().splitlines()
    command, status = lines[0], lines[-1]
    enables, steps, unread = [], [], []
    for line in lines[1:-1]:
        if match := ENABLE.match(line):
            enables.append(match.groups())
        elif match := STEP.match(line):
            steps.append(match.groups())
        elif line.strip() and not line.startswith("model/sequences_tb.sv") and "$finish" not in line:
            unread.append(line)
    return command, status, enables, steps, unread


def main():
    folder = Path(usage(sys.argv, "rail_runs_report.py", "FOLDER"))
    misses = []
    heading("Real-number model runs", "=")
    paragraph("The real-number model (model/kavra_rail.sv) ran in Icarus with the parameters that the model bench",
              "extracted at each corner (model/params/), by `make rail-runs`. The output below comes from the model,",
              "not from transistors. Each enable starts from the parked rail. The average, lowest and highest output",
              "are taken from the first trip to the disable, sampled every 10 ns.")
    for corner in CORNERS:
        command, status, enables, steps, unread = read(folder / f"{corner}.log")
        if status != "exit 0":
            misses.append(f"{corner}: the run ended with {status}")
        misses += [f"{corner}: unread line {line}" for line in unread]
        if len(enables) != 100 or len(steps) != 2:
            misses.append(f"{corner}: {len(enables)} enables and {len(steps)} load steps recorded, not 100 and 2")
        title = f"Corner {corner}"
        heading(title)
        print(f"Command: ``{command}``")
        print()
        print("\n".join(list_table("Load steps in regulation, 20 us after the step",
                                    ["Step (uA)", "Average (V)", "Lowest (V)", "Highest (V)"],
                                    [[f"{start} to {end}", average, lowest, highest]
                                     for start, end, average, lowest, highest in steps])))
        for number, on, off, startup, average, lowest, highest in enables:
            if startup != "none" and float(startup) > 15.0:
                misses.append(f"{corner}: enable {number} started in {startup} us, over the 15 us limit")
            if startup != "none" and float(on) - float(startup) >= 5.0 and not 2.88 <= float(average) <= 3.12:
                misses.append(f"{corner}: enable {number} averaged {average} V, outside 2.88 to 3.12 V")
        started = [entry for entry in enables if entry[3] != "none"]
        short = [entry for entry in enables if entry[3] == "none"]
        if started:
            startups = [float(entry[3]) for entry in started]
            averages = [float(entry[4]) for entry in started]
            print(f"Of 100 enables, {len(started)} reached the first trip, with start-up from {min(startups):.3f} to "
                  f"{max(startups):.3f} us (median {statistics.median(startups):.3f} us) and average output from "
                  f"{min(averages):.4f} to {max(averages):.4f} V. Enables whose on time was shorter than the "
                  f"start-up, so that they ended before the first trip: {len(short)}.")
        print()
        print("\n".join(list_table("Each enable",
                                    ["Enable", "On (us)", "Off (us)", "Start-up (us)", "Average (V)", "Lowest (V)",
                                     "Highest (V)"],
                                    [[number, on, off, startup, average or "", lowest or "", highest or ""]
                                     for number, on, off, startup, average, lowest, highest in enables])))
    misses_section(misses, "Every run ended normally and every line of its log was read.")


if __name__ == "__main__":
    main()
