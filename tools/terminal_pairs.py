#!/usr/bin/env python3
"""Types out the ngspice lines that take every MOSFET's terminal pairs and junctions.

usage: terminal_pairs.py CELLFILE:INSTANCE:NET,NET,... [...]

Each argument names a cell file, the instance path of one copy in the deck and
the deck's nets on the cell's ports, in port order. The lines accumulate
pair_max_v (largest voltage between any two of d, g, s and b) and
junction_forward_v (nmos: b above d or s, pmos: d or s above b) over every
MOSFET, and echo both for each device.
"""
import sys


def read_cell(path):
    ports, devices, lines = None, [], []
    with open(path) as handle:
        for raw in handle:
            line = raw.split("$")[0].rstrip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line.strip():
                lines.append(line.strip())
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            ports = [word for word in words[2:] if "=" not in word]
        elif words[0].lower().startswith("x") and len(words) > 5:
            model = words[5].lower()
            if "nfet" in model or "pfet" in model:
                kind = "n" if "nfet" in model else "p"
                devices.append((words[0], kind, words[1:5]))
    if ports is None:
        sys.exit(f"error: no .subckt line in {path}")
    if not devices:
        sys.exit(f"error: no MOSFET in {path}")
    return ports, devices


def node(net, ports, nets, instance):
    if net in ports:
        return f"v({nets[ports.index(net)]})"
    return f"v({instance}.{net})"


def main(arguments):
    if not arguments:
        sys.exit(__doc__.strip())
    out = ["* typed out from the cells, do not edit", "* tools/terminal_pairs.py " + " ".join(arguments), ".control"]
    for argument in arguments:
        parts = argument.split(":")
        if len(parts) != 3:
            sys.exit(f"error: {argument} is not CELLFILE:INSTANCE:NETS")
        path, instance, nets = parts[0], parts[1], parts[2].split(",")
        ports, devices = read_cell(path)
        if len(nets) != len(ports):
            sys.exit(f"error: {instance} has {len(nets)} nets for {len(ports)} ports")
        for name, kind, terminals in devices:
            d, g, s, b = (node(net, ports, nets, instance) for net in terminals)
            out.append(f"let pair = vecmax(max(max({d}, {g}), max({s}, {b})) - min(min({d}, {g}), min({s}, {b})))")
            if kind == "n":
                out.append(f"let forward = vecmax(max({b} - {d}, {b} - {s}))")
            else:
                out.append(f"let forward = vecmax(max({d} - {b}, {s} - {b}))")
            out.append("let pair_max_v = max(pair_max_v, pair)")
            out.append("let junction_forward_v = max(junction_forward_v, forward)")
            out.append(f'echo "device {instance}.{name} pair $&pair forward $&forward"')
    out.append(".endc")
    print("\n".join(out))


if __name__ == "__main__":
    main(sys.argv[1:])
