"""Write the datasheet's tables and curves from signoff run folders."""

import argparse
import csv
import fnmatch
import importlib.util
import json
import math
import os
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# font cache under build/, so that an empty or read-only HOME costs no warning on stderr
os.environ.setdefault("MPLCONFIGDIR", str(ROOT / "build" / "matplotlib"))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402

sys.path.insert(0, str(ROOT / "tools"))
from record import list_table  # noqa: E402

CONFIGS = ("signoff/kavra.toml", "signoff/kavra_core.toml")
FOLDERS = ("build/signoff/kavra", "build/signoff/kavra_core")
COLUMNS = ("row", "where", "value", "unit", "netlist")
COUNTS = ("decisions", "edges", "points", "failures", "outputs", "violations")
SOURCES = {"schematic": "schematic", "layout": "extracted layout", "configured": None}

# benches that simulate no transistors, whose netlist signoff calls configured
LOGIC_SOURCES = {"sequencer": "RTL and the rail model", "reset": "RTL", "flow": "routed sequencer"}
# signoff also calls a transistor bench's netlist configured when no cell of it is a schematic, as for
# offset once the divider and comparator are drawn; its cells.spice then says how each cell was made
EXTRACTED = re.compile(r"^\* (\w+), extracted by Magic$")
SUBCIRCUIT = re.compile(r"^\.subckt (\w+)", re.IGNORECASE)
WHERE = re.compile(r"^(\w+)(?: temp=(-?[0-9.]+))?(?:, ([\w/]+) of (\d+) samples)?$")
SAMPLE = re.compile(r"^(.*)_sample_\d+$")
MEASURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")
TABLES = "datasheet-tables.rst"
COLOURS = {"tt": "tab:blue", "slow": "tab:orange", "fast": "tab:red"}


class DatasheetError(Exception):
    pass


# configurations and the pending list

def load_config(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no configuration {path}")
    config = tomllib.loads(path.read_text())
    includes = config.get("include", [])
    parts = []
    for include in [includes] if isinstance(includes, str) else includes:
        included = Path(include) if Path(include).is_absolute() else path.parent.parent / include
        if not included.is_file():
            raise DatasheetError(f"no file {included}, included by {path}")
        parts.append((tomllib.loads(included.read_text()), True))
    parts.append((config, False))
    corners, rows = {}, []
    for part, locked in parts:
        for corner in part.get("corner", []):
            corners[corner["name"]] = corner
        for row in part.get("spec", []):
            rows.append(dict(row, config=path.stem, locked=locked))
    if not corners:
        raise DatasheetError(f"no corners in {path} or its includes")
    return corners, rows


def load_pending(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no pending list {path}")
    pending = []
    for line in path.read_text().splitlines():
        if line.strip():
            key, _, reason = line.strip().partition(" ")
            pending.append((key, reason.strip()))
    return pending


def pending_reason(pending, row):
    for key, reason in pending:
        parts = key.split(":")
        if len(parts) == 3 and parts[1] == "spec" and fnmatch.fnmatchcase(row["config"], parts[0]) \
                and fnmatch.fnmatchcase(row["name"], parts[2]):
            return reason
    return None


def expected_places(row, corners):
    at = row.get("at", {})
    unknown = [name for name in at if name != "temp"]
    if unknown:
        raise DatasheetError(f"row {row['name']}: at key {unknown[0]} is not handled")
    names = row.get("corners", list(corners))
    return [(corner, float(temp) if temp is not None else None)
            for corner in names for temp in at.get("temp", [None])]


# run folders

def read_values(folder, rows, benches=None):
    table = Path(folder) / "spec" / "values.csv"
    if not table.is_file():
        raise DatasheetError(f"no {table}")
    with open(table, newline="") as source:
        reader = csv.DictReader(source)
        missing = [name for name in COLUMNS if name not in (reader.fieldnames or [])]
        if missing:
            raise DatasheetError(f"{table} has no column {missing[0]}")
        records = []
        for line, record in enumerate(reader, 2):
            match = WHERE.match(record["where"])
            if benches is not None and record["row"] in rows \
                    and rows[record["row"]]["figure"].split(".")[0] not in benches:
                continue
            if not match:
                raise DatasheetError(f"{table}:{line}: where {record['where']!r} not understood")
            if record["row"] not in rows:
                raise DatasheetError(f"{table}:{line}: row {record['row']} is in no configuration")
            if record["unit"] != rows[record["row"]].get("unit", ""):
                raise DatasheetError(f"{table}:{line}: unit {record['unit']} of row {record['row']} "
                                     f"is not the configuration's {rows[record['row']].get('unit')}")
            if record["netlist"] not in SOURCES:
                raise DatasheetError(f"{table}:{line}: netlist {record['netlist']!r} not understood")
            try:
                value = float(record["value"])
            except ValueError:
                value = float("nan")
            if not math.isfinite(value):
                raise DatasheetError(f"{table}:{line}: value {record['value']!r} of row {record['row']} "
                                     "is not a number")
            corner, temp, statistic, samples = match.groups()
            records.append(dict(row=record["row"], corner=corner, temp=float(temp) if temp else None,
                                statistic=statistic, samples=samples, value=value,
                                netlist=record["netlist"], folder=str(folder)))
    return records


def merge(folders, rows, benches=None):
    values = {}
    for folder in folders:
        for record in read_values(folder, rows, benches):
            key = (record["row"], record["corner"], record["temp"])
            if key in values:
                raise DatasheetError(f"row {key[0]} at {where_text(key[1], key[2])} is in both "
                                     f"{values[key]['folder']} and {record['folder']}")
            values[key] = record
    return values


def corner_order(name):
    return (list(COLOURS).index(name) if name in COLOURS else len(COLOURS), name)


def run_command(folder):
    """The signoff command that left a run folder, from its report or from its bench folders."""
    folder = Path(folder)
    report = folder / "report.json"
    if report.is_file():
        content = json.loads(report.read_text())
        text = f"``signoff run signoff/{content['name']}.toml``, verdict {content['verdict']}"
        if content.get("not_run"):
            text += ", with checks left out"
        return text
    runs = {}
    for path in sorted((folder / "spec").glob("*/*"), key=lambda path: (path.parent.name, corner_order(path.name))):
        if path.is_dir():
            runs.setdefault(path.parent.name, []).append(SAMPLE.sub(r"\1", path.name))
    texts = []
    for bench, names in runs.items():
        places = [name if names.count(name) == 1 else f"{name}, {names.count(name)} samples"
                  for name in dict.fromkeys(names)]
        separator = "; " if any("," in place for place in places) else ", "
        texts.append(f"{bench} ({separator.join(places)})")
    return "``signoff sim`` of " + ", ".join(texts)


def run_folder(folders, bench, corner):
    found = [Path(folder) / "spec" / bench / corner for folder in folders
             if (Path(folder) / "spec" / bench / corner).is_dir()]
    if not found:
        raise DatasheetError(f"no run folder spec/{bench}/{corner} in " + ", ".join(map(str, folders)))
    if len(found) > 1:
        raise DatasheetError(f"spec/{bench}/{corner} is in both {found[0]} and {found[1]}")
    return found[0]


def need_file(path):
    if not path.is_file():
        raise DatasheetError(f"no {path}")
    return path


def wrdata(path, columns):
    path = need_file(path)
    try:
        data = numpy.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise DatasheetError(f"{path}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != columns:
        raise DatasheetError(f"{path}: expected {columns} columns of data, found {data.shape[1]}")
    return data


def measures(path, names):
    found = {}
    for line in need_file(path).read_text(errors="replace").splitlines():
        match = MEASURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise DatasheetError(f"{path}: no measure {missing[0]}")
    return [found[name] for name in names]


def crossing(time, value, level, where):
    above = numpy.nonzero(value > level)[0]
    if len(above) == 0 or above[0] == 0:
        raise DatasheetError(f"{where}: no rising crossing of {level:.3g} V")
    index = above[0]
    share = (level - value[index - 1]) / (value[index] - value[index - 1])
    return time[index - 1] + share * (time[index] - time[index - 1])


# table text

def where_text(corner, temp):
    return corner if temp is None else f"{corner} {temp:g} C"


def number(value, unit):
    if unit in COUNTS and value == int(value):
        return str(int(value))
    decimals = 3 if abs(value) < 10 else 2 if abs(value) < 100 else 1
    return f"{value:.{decimals}f}"


def limit_text(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g} {unit}"
    if "max" in row:
        return f"at most {row['max']:g} {unit}"
    return f"at least {row['min']:g} {unit}"


def inside(row, value):
    return row.get("min", -float("inf")) <= value <= row.get("max", float("inf"))


def cell(records, row):
    texts = []
    for record in records:
        text = f"{number(record['value'], row.get('unit', ''))} {row.get('unit', '')}"
        if record["temp"] is not None:
            text += f" at {record['temp']:g} C"
        if record["statistic"]:
            text += f" ({record['statistic']} of {record['samples']} samples)"
        texts.append(text)
    return ", ".join(texts)


def row_entry(row, corners, values, pending):
    places = expected_places(row, corners)
    found = {place: values.get((row["name"],) + place) for place in places}
    reason = pending_reason(pending, row)
    missing = [place for place, record in found.items() if record is None]
    if missing and reason is None:
        raise DatasheetError(f"row {row['name']} has no value at {where_text(*missing[0])}")
    records = [record for record in found.values() if record is not None]

    cells = []
    for corner in corners:
        wanted = [place for place in places if place[0] == corner]
        if not wanted:
            extra = [record for key, record in values.items() if key[:2] == (row["name"], corner)]
            cells.append(cell(extra, row) + " (not judged)" if extra else "not judged")
        elif any(found[place] is None for place in wanted):
            cells.append("not run")
        else:
            cells.append(cell([found[place] for place in wanted], row))

    if not records:
        status = "not built"
    else:
        status = "met" if all(inside(row, record["value"]) for record in records) else "not met"
        if missing:
            status = "not met" if status == "not met" else "not run at every corner"
    if row.get("stretch"):
        status += " (stretch)"
    if reason is not None:
        status += ", on signoff/pending"
    bench = row["figure"].split(".")[0]
    if any(record["netlist"] == "configured" for record in records):
        if bench in LOGIC_SOURCES:
            source = LOGIC_SOURCES[bench]
        else:
            source = configured_source(row, bench, records)
    else:
        netlists = sorted({SOURCES[record["netlist"]] for record in records})
        source = " and ".join(netlists) if netlists else "none"
    if bench == "model":
        source = f"model against {source}"
    return dict(name=row["name"], about=row.get("about", ""), limit=limit_text(row), cells=cells,
                source=source, bench=bench, status=status, reason=reason,
                folders=sorted({record["folder"] for record in records}))


def configured_source(row, bench, records):
    """extracted layout when every subcircuit in the bench's cells.spice is Magic's extraction."""
    netlists = sorted({path for record in records
                       for path in (Path(record["folder"]) / "spec" / bench).glob("*/cells.spice")})
    if not netlists:
        raise DatasheetError(f"row {row['name']}: a configured netlist of bench {bench} and no cells.spice "
                             "to tell its source")
    for path in netlists:
        extracted, previous = set(), ""
        for line in path.read_text().splitlines():
            subcircuit = SUBCIRCUIT.match(line)
            if subcircuit:
                match = EXTRACTED.match(previous)
                if not match or match.group(1) != subcircuit.group(1):
                    raise DatasheetError(f"row {row['name']}: {path} holds {subcircuit.group(1)}, "
                                         "which is not an extracted layout")
                extracted.add(subcircuit.group(1))
            previous = line.strip()
        if not extracted:
            raise DatasheetError(f"row {row['name']}: {path} holds no subcircuit")
    return "extracted layout"


def escape(text):
    return text.replace("*", "\\*").replace("|", "\\|")


def tables_text(configs, folders, values, pending, benches):
    corners = list(configs[0][0])
    entries = []
    for corners_of, rows in configs:
        entries += [(row["locked"], row_entry(row, corners_of, values, pending)) for row in rows
                    if benches is None or row["figure"].split(".")[0] in benches]

    text = [f".. generated by tools/datasheet.py from {', '.join(map(str, folders))}, do not edit", ""]
    if benches is not None:
        text += [f"Only the rows of the benches {', '.join(sorted(benches))} are given here.", ""]
    header = ["Row", "Limit"] + corners + ["Source", "Bench", "Status"]
    for locked, title in ((True, "Rows of the specification"), (False, "Rows added by the project")):
        lines = [[f"{escape(entry['about'])} ({entry['name']})", entry["limit"]] + entry["cells"]
                 + [entry["source"], entry["bench"], entry["status"]]
                 for flag, entry in entries if flag == locked]
        if lines:
            text += list_table(title, header, lines, [30, 10] + [12] * len(corners) + [10, 8, 8])

    lines = [[entry["name"], entry["status"], escape(entry["reason"] or "not on signoff/pending")]
             for _, entry in entries if entry["reason"] is not None or "not met" in entry["status"]]
    if lines:
        text += list_table("Rows not met or not built, with the reasons from signoff/pending",
                           ["Row", "Status", "Reason"], lines, [15, 15, 70])
    else:
        text += ["Every row above is met.", ""]

    runs = {}
    for _, entry in entries:
        for folder in entry["folders"]:
            runs.setdefault(folder, set()).add(entry["bench"])
    lines = [[folder, ", ".join(sorted(names)), run_command(folder)] for folder, names in sorted(runs.items())]
    if lines:
        text += list_table("Runs", ["Folder", "Benches", "Command"], lines, [25, 20, 55])
    return "\n".join(text)


# curves

def corner_label(corners, corner):
    settings = corners[corner]
    return f"{corner} ({settings['process']}, {settings['vdd']:g} V, {settings['temp']:g} C)"


def figure(rows=1, columns=1, sharex=False):
    return plt.subplots(rows, columns, figsize=(6.4, 4.0), dpi=100, sharex=sharex, squeeze=False)


def save(chart, path):
    chart.tight_layout()
    chart.savefig(path, dpi=100)
    plt.close(chart)


def regulate_trace(folders, corner):
    path = run_folder(folders, "regulate", corner) / "regulate.txt"
    data = wrdata(path, 6)
    time, vout, trip, enable = data[:, 0], data[:, 1], data[:, 3], data[:, 5]
    half = enable.max() / 2
    return time, vout, crossing(time, enable, half, f"{path} v(en)"), crossing(time, trip, half, f"{path} v(trip)")


def plot_startup(folders, corners, path):
    chart, axes = figure()
    axes = axes[0][0]
    longest = 0.0
    for corner in corners:
        time, vout, enabled, tripped = regulate_trace(folders, corner)
        longest = max(longest, tripped - enabled)
        shown = time <= tripped + 2e-6
        axes.plot((time[shown] - enabled) * 1e6, vout[shown], color=COLOURS.get(corner),
                  linewidth=0.8, label=corner_label(corners, corner))
        axes.plot([(tripped - enabled) * 1e6], [numpy.interp(tripped, time, vout)], "o",
                  color=COLOURS.get(corner), markersize=4)
    axes.set_xlim(-0.5, longest * 1e6 + 2)
    axes.set_xlabel("time from enable (us)")
    axes.set_ylabel("vout (V)")
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="lower right", fontsize=8)
    save(chart, path)


def plot_regulation(folders, corners, path):
    chart, axes = figure(len(corners), 1, sharex=True)
    for axis, corner in zip(axes[:, 0], corners):
        time, vout, _, tripped = regulate_trace(folders, corner)
        shown = (time >= tripped + 2e-6) & (time <= tripped + 5e-6)
        axis.plot((time[shown] - tripped) * 1e6, vout[shown], color=COLOURS.get(corner), linewidth=0.8)
        axis.set_ylabel("vout (V)", fontsize=8)
        axis.set_title(corner_label(corners, corner), fontsize=8, loc="left")
        axis.tick_params(labelsize=8)
        axis.grid(True, linewidth=0.3)
    axes[-1][0].set_xlabel("time from the first trip (us)")
    save(chart, path)


def plot_testmode(folders, corners, path):
    chart, axes = figure()
    axes = axes[0][0]
    points = []
    for corner in corners:
        log = run_folder(folders, "testmode", corner) / "run.log"
        enabled, tripped, count = measures(log, ["t_en", "t_trip", "count"])
        cycles = (tripped - enabled) * corners[corner]["params"]["fclk"]
        points.append(cycles)
        axes.plot([cycles], [count], "o", color=COLOURS.get(corner), label=corner_label(corners, corner))
        axes.annotate(f"{count - cycles:+.2f}", (cycles, count), textcoords="offset points", xytext=(6, -12),
                      fontsize=8)
    span = numpy.array([min(points) - 5, max(points) + 5])
    axes.plot(span, span, color="black", linewidth=0.6, label="count equal to the start-up")
    axes.fill_between(span, span - 2, span + 2, color="grey", alpha=0.25, label="within 2 cycles")
    axes.set_xlim(*span)
    axes.set_xlabel("(t_trip - t_en) x fclk (cycles)")
    axes.set_ylabel("count")
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="upper left", fontsize=8)
    save(chart, path)


def model_enable_time():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench.T_ENABLE


def plot_model(folders, corners, path):
    enabled = model_enable_time()
    chart, axes = figure(1, len(corners))
    for axis, corner in zip(axes[0], corners):
        run = run_folder(folders, "model", corner)
        transistors = wrdata(run / "startup.txt", 4)
        transistors = transistors[transistors[:, 0] >= enabled - 0.2e-6]
        model = wrdata(run / "model.txt", 3)

        # the model's trace begins at ready, with the rail still parked since enable
        model = numpy.vstack([[enabled, model[0, 1], model[0, 2]], model])
        for column, label in ((1, "transistors"), (3, None)):
            axis.plot((transistors[:, 0] - enabled) * 1e6, transistors[:, column], color=COLOURS.get(corner),
                      linewidth=0.8, label=label)
        for column, label in ((1, "model"), (2, None)):
            axis.plot((model[:, 0] - enabled) * 1e6, model[:, column], color="black", linestyle="--",
                      linewidth=0.7, label=label)
        axis.set_title(corner, fontsize=9)
        axis.set_xlabel("time from enable (us)", fontsize=8)
        axis.tick_params(labelsize=8)
        axis.grid(True, linewidth=0.3)
    axes[0][0].set_ylabel("V")
    axes[0][0].legend(loc="upper left", fontsize=7)
    save(chart, path)


CURVES = (("regulate", "datasheet-startup.png", plot_startup),
          ("regulate", "datasheet-regulation.png", plot_regulation),
          ("testmode", "datasheet-testmode.png", plot_testmode),
          ("model", "datasheet-model.png", plot_model))


def main(argv):
    parser = argparse.ArgumentParser(prog="tools/datasheet.py", description="datasheet tables and curves")
    parser.add_argument("folders", nargs="*", default=list(FOLDERS), help="signoff run folders, merged")
    parser.add_argument("--config", action="append", help="configuration, once each (default: "
                        + ", ".join(CONFIGS) + ")")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--benches", help="only the rows and curves of these benches, with commas between")
    parser.add_argument("--out", default="doc", help="folder for the table and the curves")
    options = parser.parse_args(argv)
    benches = set(options.benches.split(",")) if options.benches else None

    configs = [load_config(path) for path in options.config or CONFIGS]
    rows = {}
    for _, config_rows in configs:
        for row in config_rows:
            if row["name"] in rows:
                raise DatasheetError(f"row {row['name']} is in two configurations")
            rows[row["name"]] = row
    for folder in options.folders:
        if not Path(folder).is_dir():
            raise DatasheetError(f"no run folder {folder}")
    values = merge(options.folders, rows, benches)
    pending = load_pending(options.pending)

    out = Path(options.out)
    out.mkdir(parents=True, exist_ok=True)
    text = tables_text(configs, options.folders, values, pending, benches)
    corners = configs[0][0]
    for bench, name, plot in CURVES:
        if benches is None or bench in benches:
            plot(options.folders, corners, out / name)
    (out / TABLES).write_text(text)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except DatasheetError as error:
        sys.exit(f"datasheet: {error}")
