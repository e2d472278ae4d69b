#!/usr/bin/env python3
import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
COMMAND = "python3 benches/probes.py write {bench} > benches/{bench}_probes.inc"

# for each testbench: its deck, the instances whose devices are probed, and the blocks by instance path
WHOLE_CIRCUIT = [
        ("xkavra.xclock.", "clockgen"),
        ("xkavra.xclock1.", "clockgen"),
        ("xkavra.xcore.xdrv", "drivers"),
        ("xkavra.xcore.xstage1.", "stage1"),
        ("xkavra.xcore.xstage2.", "stage2"),
        ("xkavra.xcore.xpark.", "park"),
        ("xkavra.xdivider.", "divider"),
        ("xkavra.xcomparator.", "comparator"),
        ("xkavra.xmonitor.", "monitor"),
        ("xkavra.xcore.dpw1", "stage1"),
        ("xkavra.xcore.dsub1", "stage1"),
        ("xkavra.xcore.dpw2", "stage2"),
        ("xkavra.xcore.dsub2", "stage2"),
]
BENCHES = {
    "stress": ("benches/stress.sp", ["xkavra"], WHOLE_CIRCUIT),
    "clockloss": ("benches/clockloss.sp", ["xkavra"], WHOLE_CIRCUIT),
    "levels": ("benches/levels.sp", ["xkavra"], WHOLE_CIRCUIT),
    "phase": ("benches/phase.sp", ["xkavra"], WHOLE_CIRCUIT),
    "clockgen": ("benches/clockgen.sp", ["xclock", "xdrva1", "xdrvb1", "xdrva2", "xdrvb2", "xrunn", "xrunp", "xstopn", "xstopp"], [
        ("xclock.", "clockgen"),
        ("xdrv", "drivers"),
        ("xrun", "source"),
        ("xstop", "source"),
    ]),
}
# the stage switches, whose own source and drain junctions have a figure of their own
SWITCHES = ("xkavra.xcore.xstage1.", "xkavra.xcore.xstage2.")
BLOCKS = ["clockgen", "drivers", "stage1", "stage2", "park", "divider", "comparator", "monitor"]
BLOCK_OF_PATH = BENCHES["stress"][2]

PAIR_TOP = "pair_max_v"
JUNCTION_TOP = "junction_forward_v"
SWITCH_TOP = "junction_switches_v"
OTHER_TOP = "junction_other_v"
SWITCH_VECTOR = "switch_forward"

# the testbench sets after to 1 from enable on and before to its complement
PAIR_TERM = "abs(v({})-v({}))*after"
JUNCTION_TERM = "(v({})-v({}))*after-10*before"

MOSFET = re.compile(r"^sky130_fd_pr__(?:special_)?([np])fet_\w+$")
DIODE = re.compile(r"^sky130_fd_pr__(?:model__parasitic__)?diode_\w+$")
PASSIVE = re.compile(r"^sky130_fd_pr__(?:cap_mim_m[345]_[12]|res_\w+)$")
PASSIVE_CARDS = set("rclvieghfbk")
GLOBAL_NODES = {"0", "gnd"}


class NetlistError(Exception):
    pass


class Device:
    def __init__(self, name, kind, nodes, model):
        self.name = name
        self.kind = kind
        self.nodes = nodes
        self.model = model

    @property
    def thin_oxide(self):
        return self.kind in ("nmos", "pmos") and "_01v8" in self.model

    def pairs(self):
        if not self.thin_oxide:
            return set()
        found = set()
        for first in range(4):
            for second in range(first + 1, 4):
                pair = frozenset((self.nodes[first], self.nodes[second]))
                if len(pair) == 2:
                    found.add(pair)
        return found

    def junctions(self):
        """(anode, cathode) pairs, forward while v(anode) > v(cathode)"""
        if self.kind == "diode":
            found = {(self.nodes[0], self.nodes[1])}
        elif self.kind == "nmos":
            body = self.nodes[3]
            found = {(body, self.nodes[0]), (body, self.nodes[2])}
        elif self.kind == "pmos":
            body = self.nodes[3]
            found = {(self.nodes[0], body), (self.nodes[2], body)}
        else:
            return set()
        return {junction for junction in found if junction[0] != junction[1]}


# reading

def logical_lines(path, follow_includes, skip_under=None, seen=None, title=False):
    """(text, where, control) for every logical line, continuations joined and comments dropped"""
    path = Path(path)
    seen = set() if seen is None else seen
    if not path.is_file():
        raise NetlistError(f"{path}: file not found")
    if path.resolve() in seen:
        raise NetlistError(f"{path}: included twice")
    seen.add(path.resolve())

    joined = []
    in_control = False
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        if title and number == 1:
            continue
        line = raw.strip()
        if line.lower().startswith(".control"):
            in_control = True
        if not in_control:
            line = line.split(" $")[0].split(";")[0].rstrip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise NetlistError(f"{path}:{number}: continuation with no line before it")
            joined[-1] = (joined[-1][0] + " " + line[1:].strip(), joined[-1][1], joined[-1][2])
        else:
            joined.append((line, f"{path}:{number}", in_control))
        if line.lower().startswith(".endc"):
            in_control = False

    for text, where, control in joined:
        lowered = text.lower()
        if not control and (lowered.startswith(".include") or lowered.startswith(".inc ")):
            if not follow_includes:
                continue
            target = text.split(None, 1)[1].strip().strip("'\"")
            target = target.replace("$ROOT", str(ROOT)).replace("$PDK_ROOT", os.environ.get("PDK_ROOT", "$PDK_ROOT"))
            target = Path(target) if os.path.isabs(target) else path.parent / target
            if skip_under and target.resolve().is_relative_to(skip_under):
                continue
            yield from logical_lines(target, follow_includes, skip_under, seen)
            continue
        yield lowered, where, control


def parse(lines):
    """subcircuits as {name: (ports, elements)} and the top level's elements"""
    subcircuits = {}
    top = []
    current = None
    for text, where, control in lines:
        if control:
            continue
        tokens = text.split()
        if tokens[0] == ".subckt":
            if current is not None:
                raise NetlistError(f"{where}: nested .subckt")
            if len(tokens) < 2:
                raise NetlistError(f"{where}: .subckt with no name")
            ports = [token for token in tokens[2:] if "=" not in token and token != "params:"]
            current = (tokens[1], ports, [])
            continue
        if tokens[0] == ".ends":
            if current is None:
                raise NetlistError(f"{where}: .ends with no .subckt")
            subcircuits[current[0]] = (current[1], current[2])
            current = None
            continue
        if tokens[0].startswith("."):
            continue
        (current[2] if current is not None else top).append((tokens, where))
    if current is not None:
        raise NetlistError(f"subcircuit {current[0]} has no .ends")
    return subcircuits, top


def positional(tokens):
    """name, nodes and model of an instance or device card, without its parameters"""
    words = []
    for token in tokens[1:]:
        if "=" in token or token == "params:":
            break
        words.append(token)
    return words


def flatten(subcircuits, elements, prefix="", mapping=None, depth=0):
    """every MOSFET and diode below the given elements, with simulator node names"""
    mapping = mapping or {}
    if depth > 20:
        raise NetlistError("subcircuits nest more than 20 deep")

    def node(name):
        if name in GLOBAL_NODES:
            return name
        if name in mapping:
            return mapping[name]
        return prefix + name

    devices = []
    for tokens, where in elements:
        name = prefix + tokens[0]
        letter = tokens[0][0]
        words = positional(tokens)

        if letter == "x":
            if len(words) < 2:
                raise NetlistError(f"{where}: instance {tokens[0]} has no nodes or no subcircuit")
            nodes, model = words[:-1], words[-1]
            if model in subcircuits:
                ports, inner = subcircuits[model]
                if len(ports) != len(nodes):
                    raise NetlistError(f"{where}: {tokens[0]} gives {len(nodes)} nodes to {model}, which has {len(ports)}")
                inner_mapping = {port: node(net) for port, net in zip(ports, nodes)}
                devices += flatten(subcircuits, inner, name + ".", inner_mapping, depth + 1)
                continue
            kind = classify(model, where)
            if kind is None:
                continue
            devices.append(device(name, kind, [node(net) for net in nodes], model, where))
            continue

        if letter == "m":
            if len(words) != 5:
                raise NetlistError(f"{where}: MOSFET {tokens[0]} needs four nodes and a model")
            kind = classify(words[-1], where)
            if kind not in ("nmos", "pmos"):
                raise NetlistError(f"{where}: MOSFET {tokens[0]} has model {words[-1]}, not a kit MOSFET")
            devices.append(device(name, kind, [node(net) for net in words[:4]], words[-1], where))
            continue

        if letter == "d":
            if len(words) != 3:
                raise NetlistError(f"{where}: diode {tokens[0]} needs two nodes and a model")
            devices.append(device(name, "diode", [node(net) for net in words[:2]], words[-1], where))
            continue

        if letter in PASSIVE_CARDS:
            if len(words) < 2:
                raise NetlistError(f"{where}: element {tokens[0]} has fewer than two nodes")
            continue

        raise NetlistError(f"{where}: cannot read element {tokens[0]}")
    return devices


def classify(model, where):
    match = MOSFET.match(model)
    if match:
        return "nmos" if match.group(1) == "n" else "pmos"
    if DIODE.match(model):
        return "diode"
    if PASSIVE.match(model):
        return None
    raise NetlistError(f"{where}: unknown subcircuit or device {model}")


def device(name, kind, nodes, model, where):
    wanted = 2 if kind == "diode" else 4
    if len(nodes) != wanted:
        raise NetlistError(f"{where}: {name} ({model}) has {len(nodes)} nodes, not {wanted}")
    return Device(name, kind, nodes, model)


# writing

def block_of(name, table=BLOCK_OF_PATH):
    for prefix, block in table:
        if name.startswith(prefix):
            return block
    raise NetlistError(f"device {name} belongs to no block")


def bench_blocks(bench):
    return list(dict.fromkeys(block for _, block in BENCHES[bench][2]))


def circuit_devices(bench="stress"):
    deck_name, names, _ = BENCHES[bench]
    cells = sorted((ROOT / "cells").glob("*.sp"))
    deck = ROOT / deck_name
    lines = []
    for path in cells:
        lines += list(logical_lines(path, follow_includes=False))
    deck_lines = list(logical_lines(deck, follow_includes=False, title=True))
    subcircuits, _ = parse(lines)
    _, top = parse(deck_lines)
    instances = []
    for name in names:
        found = [element for element in top if element[0][0] == name]
        if len(found) != 1:
            raise NetlistError(f"{deck}: expected one {name} instance, found {len(found)}")
        instances += found
    return flatten(subcircuits, instances)


def write_bench(bench):
    table = BENCHES[bench][2]
    switches = SWITCHES if table is WHOLE_CIRCUIT else None
    return write(circuit_devices(bench), bench_blocks(bench), lambda name: block_of(name, table),
                 COMMAND.format(bench=bench), switches)


def assignments(name, terms):
    lines = [f"let {name} = vecmax({terms[0]})"]
    lines += [f"let {name} = max({name}, vecmax({term}))" for term in terms[1:]]
    return lines


def junction_groups(devices, switches):
    """junction terms of the switches' own sources and drains, and all the others

    A junction of another device between the same two nodes in the same direction is the same
    voltage, so it goes with the switches.
    """
    own = set()
    for item in devices:
        if item.kind in ("nmos", "pmos") and item.name.startswith(switches):
            own |= item.junctions()
    every = set().union(*(item.junctions() for item in devices))
    return own, every - own


def elementwise_max(name, terms):
    lines = [f"let {name} = {terms[0]}"]
    lines += [f"let {name} = 0.5*({name}+{term}+abs({name}-{term}))" for term in terms[1:]]
    return lines


def write(devices, blocks=BLOCKS, assign=block_of, command=COMMAND.format(bench="stress"), switches=None):
    pairs = {block: set() for block in blocks}
    junctions = {block: set() for block in blocks}
    for item in devices:
        block = assign(item.name)
        pairs[block] |= item.pairs()
        junctions[block] |= item.junctions()
    nodes = sorted({name for item in devices for name in item.nodes} - GLOBAL_NODES)

    lines = [f"* generated by {command}, do not edit",
             f"* {len(devices)} devices, {sum(1 for item in devices if item.thin_oxide)} of them 1.8 V MOSFETs, {len(nodes)} nodes",
             ""]
    lines.append(".save " + " ".join(f"v({name})" for name in nodes[:6]))
    lines += ["+ " + " ".join(f"v({name})" for name in nodes[index:index + 6]) for index in range(6, len(nodes), 6)]
    lines += ["", ".control"]
    for block in blocks:
        if not pairs[block] or not junctions[block]:
            raise NetlistError(f"block {block} has no 1.8 V MOSFET pair or no junction")
        lines.append("")
        lines.append(f"* {block}")
        lines += assignments(f"pair_{block}_v", [PAIR_TERM.format(*sorted(pair)) for pair in sorted(pairs[block], key=sorted)])
        lines += assignments(f"junction_{block}_v", [JUNCTION_TERM.format(*junction) for junction in sorted(junctions[block])])

    lines += ["", "* whole circuit"]
    lines += assignments(PAIR_TOP, [f"pair_{block}_v" for block in blocks])
    lines += assignments(JUNCTION_TOP, [f"junction_{block}_v" for block in blocks])

    if switches:
        own, other = junction_groups(devices, switches)
        if not own or not other:
            raise NetlistError("no switch junction or no other junction to probe")
        lines += ["", "* stage switches' own junctions and every other junction"]
        lines += assignments(SWITCH_TOP, [JUNCTION_TERM.format(*junction) for junction in sorted(own)])
        lines += assignments(OTHER_TOP, [JUNCTION_TERM.format(*junction) for junction in sorted(other)])
        lines += ["", "* stage switches at every time point, unmasked, for figures by phase"]
        lines += elementwise_max(SWITCH_VECTOR, ["(v({})-v({}))".format(*junction) for junction in sorted(own)])
    lines.append(".endc")
    return "\n".join(lines) + "\n"


# checking

VOLTAGE = re.compile(r"v\(([^()\s,]+)\)")
NODE = r"v\(([^()\s,]+)\)"
PAIR_PATTERN = re.compile(r"abs\(" + NODE + "-" + NODE + r"\)\*after")
JUNCTION_PATTERN = re.compile(r"\(" + NODE + "-" + NODE + r"\)\*after-10\*before")
ASSIGNMENT = re.compile(r"^let\s+(\w+)\s*=\s*(.+)$")


def figure_terms(lines):
    """the pair and junction terms that reach the two figures through the let lines of the control blocks"""
    reached = {}
    for text, where, control in lines:
        if not control:
            continue
        match = ASSIGNMENT.match(text)
        if not match:
            continue
        name, expression = match.group(1), match.group(2).replace(" ", "")
        if not (name.startswith("pair_") or name.startswith("junction_")):
            continue
        terms = {("pair", frozenset(found)) for found in PAIR_PATTERN.findall(expression)}
        terms |= {("junction", found) for found in JUNCTION_PATTERN.findall(expression)}
        rest = JUNCTION_PATTERN.sub("", PAIR_PATTERN.sub("", expression))
        for word in re.findall(r"[a-z_][\w.]*", rest):
            if word in ("max", "vecmax"):
                continue
            if word not in reached:
                raise NetlistError(f"{where}: {word} in the probe {name} is neither a probe nor a known term")
            terms |= reached[word]
        leftover = re.sub(r"[a-z_][\w.]*|[(),]", "", rest)
        if leftover:
            raise NetlistError(f"{where}: cannot read '{leftover}' in the probe {name}")
        reached[name] = terms
    for name in (PAIR_TOP, JUNCTION_TOP):
        if name not in reached:
            raise NetlistError(f"no probe computes {name}")
    pairs = {term for kind, term in reached[PAIR_TOP] if kind == "pair"}
    junctions = {term for kind, term in reached[JUNCTION_TOP] if kind == "junction"}
    if len(pairs) != len(reached[PAIR_TOP]) or len(junctions) != len(reached[JUNCTION_TOP]):
        raise NetlistError("a junction term reaches the pair figure or a pair term the junction figure")
    groups = [name for name in (SWITCH_TOP, OTHER_TOP) if name in reached]
    if len(groups) == 1:
        raise NetlistError(f"{groups[0]} is computed without its counterpart")
    grouped = None
    if groups:
        grouped = set()
        for name in groups:
            if any(kind != "junction" for kind, _ in reached[name]):
                raise NetlistError(f"a pair term reaches {name}")
            grouped |= {term for _, term in reached[name]}
    return pairs, junctions, grouped


def saved_nodes(lines):
    nodes = set()
    for text, where, control in lines:
        if not control and text.startswith(".save"):
            nodes |= set(VOLTAGE.findall(text))
    return nodes


def simulated_nodes(log):
    """node names in the simulator's initial transient solution"""
    text = Path(log).read_text(errors="replace")
    match = re.search(r"Initial Transient Solution\s*\n-+\s*\n\s*Node\s+Voltage\s*\n[-\s]+\n(.*?)(?:\n\s*\n|\Z)", text, re.S)
    if not match:
        raise NetlistError(f"{log}: no initial transient solution to read the nodes from")
    nodes = set()
    for line in match.group(1).splitlines():
        words = line.split()
        if len(words) == 2 and "#" not in words[0]:
            nodes.add(words[0].lower())
    return nodes


def netlist(deck, kit):
    """the devices and the lines of a deck, the kit's own files left out"""
    lines = list(logical_lines(deck, True, kit, title=True))
    subcircuits, top = parse(lines)
    devices = flatten(subcircuits, top)
    if not devices:
        raise NetlistError(f"{deck}: no MOSFET or diode found")
    return devices, lines


def check(deck, log, kit):
    devices, lines = netlist(deck, kit)
    pairs, junctions, grouped = figure_terms(lines)
    saved = saved_nodes(lines)

    problems = []
    terminals = {name for item in devices for name in item.nodes}
    nodes = simulated_nodes(log) if log else None
    probed = {name for pair in pairs for name in pair} | {name for junction in junctions for name in junction}
    for name in sorted(probed):
        if name not in terminals:
            problems.append(f"probed node {name} is no terminal of a MOSFET or diode")
        elif nodes is not None and name not in nodes and name not in GLOBAL_NODES:
            problems.append(f"probed node {name} is not in the simulated circuit")
        elif name not in saved:
            problems.append(f"probed node {name} is not saved")

    for item in devices:
        for pair in sorted(item.pairs() - pairs, key=sorted):
            problems.append(f"{item.name} ({item.model}): pair {' '.join(sorted(pair))} not probed")
        for junction in sorted(item.junctions() - junctions):
            problems.append(f"{item.name} ({item.model}): junction {' to '.join(junction)} not probed")
        if grouped is not None:
            for junction in sorted(item.junctions() - grouped):
                problems.append(f"{item.name} ({item.model}): junction {' to '.join(junction)} "
                                f"in neither {SWITCH_TOP} nor {OTHER_TOP}")
    return devices, problems


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="probes.py")
    commands = parser.add_subparsers(dest="command", required=True)
    writer = commands.add_parser("write")
    writer.add_argument("bench", choices=sorted(BENCHES))
    checker = commands.add_parser("check")
    checker.add_argument("--deck", help="the deck that was simulated (default $SIGNOFF_DIR/run.sp)")
    checker.add_argument("--log", help="its log (default run.log beside the deck)")
    checker.add_argument("--kit", help="folder of the model files to leave unread (default $PDK_ROOT)")
    options = parser.parse_args(arguments)

    try:
        if options.command == "write":
            sys.stdout.write(write_bench(options.bench))
            return 0

        folder = os.environ.get("SIGNOFF_DIR")
        if options.deck is None and not folder:
            raise NetlistError("no deck given and SIGNOFF_DIR is not set")
        deck = Path(options.deck or Path(folder) / "run.sp")
        log = Path(options.log) if options.log else deck.parent / "run.log"
        kit = options.kit or os.environ.get("PDK_ROOT")
        if not kit:
            raise NetlistError("PDK_ROOT is not set, so the kit's model files cannot be told apart")
        devices, problems = check(deck, log, Path(kit).resolve())
    except (NetlistError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for problem in problems:
        print(f"error: {problem}", file=sys.stderr)
    if problems:
        print(f"error: {len(problems)} probes missing or wrong", file=sys.stderr)
        return 1
    print(f"probes cover {len(devices)} devices of {deck}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
