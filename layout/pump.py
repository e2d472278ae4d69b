"""Draws kavra_stage and kavra_driver with klayout.db, one GDS a cell.

Usage: python3 layout/pump.py OUTPUT_FOLDER
"""

import argparse
import sys
from pathlib import Path

import klayout.db as db

LAYERS = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "licon": (66, 44), "npc": (95, 20), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# contacted source and drain strip, one licon column with 0.06 um to each gate
STRIP = 0.29


class Cell:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(db.DBox(x0, y0, x1, y1))

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layout.layer(*LABELS[layer])).insert(db.DText(text, x, y))

    def cuts(self, layer, x0, y0, x1, y1, size, space):
        """The most cuts of one size that fit in a box, centred in it."""
        pitch = size + space
        columns = max(1, int((x1 - x0 - size) / pitch + 1e-9) + 1)
        rows = max(1, int((y1 - y0 - size) / pitch + 1e-9) + 1)
        left = snap(x0 + (x1 - x0 - (columns - 1) * pitch - size) / 2)
        bottom = snap(y0 + (y1 - y0 - (rows - 1) * pitch - size) / 2)
        for column in range(columns):
            for row in range(rows):
                x, y = left + column * pitch, bottom + row * pitch
                self.box(layer, x, y, x + size, y + size)

    def licons(self, x0, y0, x1, y1):
        self.cuts("licon", x0, y0, x1, y1, 0.17, 0.17)

    def mcons(self, x0, y0, x1, y1):
        self.cuts("mcon", x0, y0, x1, y1, 0.17, 0.19)

    def vias(self, x0, y0, x1, y1):
        self.cuts("via1", x0, y0, x1, y1, 0.15, 0.17)

    def vias2(self, x0, y0, x1, y1):
        self.cuts("via2", x0, y0, x1, y1, 0.2, 0.2)

    def vias3(self, x0, y0, x1, y1, space=0.2):
        self.cuts("via3", x0, y0, x1, y1, 0.2, space)

    def strip_contacts(self, x0, y0, x1, y1):
        """A vertical diffusion or tap strip, contacted up to first metal along its length."""
        xc = (x0 + x1) / 2
        self.licons(xc - 0.085, y0 + 0.06, xc + 0.085, y1 - 0.06)
        self.box("li", xc - 0.085, y0 - 0.02, xc + 0.085, y1 + 0.02)
        self.mcons(xc - 0.085, y0 + 0.06, xc + 0.085, y1 - 0.06)
        self.box("met1", xc - 0.13, y0, xc + 0.13, y1)

    def tap_ring(self, kind, x0, y0, x1, y1, width):
        """A tap frame of one width inside a box, contacted along all four sides."""
        implant = "nsdm" if kind == "n" else "psdm"
        sides = [(x0, y0, x0 + width, y1), (x1 - width, y0, x1, y1), (x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1)]
        for sx0, sy0, sx1, sy1 in sides:
            self.box("tap", sx0, sy0, sx1, sy1)
            self.box(implant, sx0 - 0.125, sy0 - 0.125, sx1 + 0.125, sy1 + 0.125)
        xc0, xc1, yc0, yc1 = x0 + width / 2, x1 - width / 2, y0 + width / 2, y1 - width / 2
        for xc in (xc0, xc1):
            self.licons(xc - 0.085, yc0 + 0.3, xc + 0.085, yc1 - 0.3)
            self.mcons(xc - 0.085, yc0 + 0.3, xc + 0.085, yc1 - 0.3)
        for yc in (yc0, yc1):
            self.licons(xc0 + 0.3, yc - 0.085, xc1 - 0.3, yc + 0.085)
            self.mcons(xc0 + 0.3, yc - 0.085, xc1 - 0.3, yc + 0.085)
        for sx0, sy0, sx1, sy1 in sides:
            inset = (width - 0.17) / 2
            self.box("li", sx0 + inset, sy0 + inset, sx1 - inset, sy1 - inset)
            inset = (width - 0.29) / 2
            self.box("met1", sx0 + inset, sy0 + inset, sx1 - inset, sy1 - inset)


def snap(value, grid=0.005):
    return round(round(value / grid) * grid, 3)


def gate_contact(cell, x0, x1, yc):
    """A poly bar across the gates from x0 to x1, centred at yc, contacted up to a first-metal bar."""
    cell.box("poly", x0, yc - 0.175, x1, yc + 0.175)
    cell.licons(x0 + 0.05, yc - 0.085, x1 - 0.05, yc + 0.085)
    cell.box("npc", x0 - 0.05, yc - 0.275, x1 + 0.05, yc + 0.275)
    cell.box("li", x0, yc - 0.085, x1, yc + 0.085)
    cell.mcons(x0 + 0.03, yc - 0.085, x1 - 0.03, yc + 0.085)
    cell.box("met1", x0, yc - 0.13, x1, yc + 0.13)


def latch_row(cell, kind, x0, y0, width, length, fingers, straps):
    """Two cross-coupled transistors of one kind in one diffusion, sharing their sources.

    The left device has its gates on b and its drains on a, the right one the reverse. The left
    gates are joined above the diffusion and the right gates below it. straps gives the second-metal
    band (y0, y1) of each net: a, b and the sources. Returns the row's right edge.
    """
    gates = 2 * fingers
    x1 = snap(x0 + (gates + 1) * STRIP + gates * length)
    y1 = y0 + width
    cell.box("diff", x0, y0, x1, y1)
    implant = "psdm" if kind == "p" else "nsdm"
    cell.box(implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)

    top, bottom = y1 + 0.475, y0 - 0.475
    for gate in range(gates):
        gx = snap(x0 + STRIP + gate * (STRIP + length))
        upper = gate < fingers
        cell.box("poly", gx, y0 - 0.13 if upper else bottom, gx + length, top if upper else y1 + 0.13)
    left_end = snap(x0 + STRIP + (fingers - 1) * (STRIP + length) + length)
    right_start = snap(x0 + STRIP + fingers * (STRIP + length))
    gate_contact(cell, x0 + STRIP, left_end, top)
    gate_contact(cell, right_start, x1 - STRIP, bottom)
    cell.vias(x0 + STRIP, top - 0.1, left_end, top + 0.1)
    cell.vias(right_start, bottom - 0.1, x1 - STRIP, bottom + 0.1)

    for strip in range(gates + 1):
        sx = snap(x0 + strip * (STRIP + length))
        cell.strip_contacts(sx, y0, sx + STRIP, y1)
        if strip % 2 == 0:
            net = "source"
        else:
            net = "a" if strip < fingers else "b"
        band0, band1 = straps[net]
        xc = sx + STRIP / 2
        cell.vias(xc - 0.075, max(band0, y0) + 0.1, xc + 0.075, min(band1, y1) - 0.1)
    return x1


def draw_stage(layout):
    cell = Cell(layout, "kavra_stage")

    # device region: one deep n-well with its n-well ring, the pmos pair on the left, the nmos pair in the
    # isolated p-well on the right, and the n-well between them tapped as a guard to out
    width, height = 21.1, 15.3
    ring, hole_left = 2.0, 11.3
    hole = (hole_left, ring, width - ring, height - ring)
    diff_bottom = 3.7
    cell.box("dnwell", 0.5, 0.5, width - 0.5, height - 0.5)
    well = db.DBox(0, 0, width, height)
    nwell = db.Region(well.to_itype(layout.dbu)) - db.Region(db.DBox(*hole).to_itype(layout.dbu))
    cell.cell.shapes(layout.layer(*LAYERS["nwell"])).insert(nwell)
    cell.tap_ring("n", 0.7, 0.7, width - 0.7, height - 0.7, 0.5)
    cell.tap_ring("p", hole[0] + 0.3, hole[1] + 0.3, hole[2] - 0.3, hole[3] - 0.3, 0.5)

    # guard column, joined to the ring tap at both ends
    guard = (10.4, 0.7, 10.9, height - 0.7)
    cell.box("tap", *guard)
    cell.box("nsdm", guard[0] - 0.125, guard[1], guard[2] + 0.125, guard[3])
    cell.strip_contacts(guard[0], 1.4, guard[2], height - 1.4)
    xc = (guard[0] + guard[2]) / 2
    cell.box("li", xc - 0.085, 0.9, xc + 0.085, height - 0.9)
    cell.box("met1", xc - 0.13, 0.9, xc + 0.13, height - 0.9)

    # second-metal straps over both rows
    straps = {"b": (9.7, 12.7), "source": (6.9, 8.9), "a": (2.7, 6.1)}
    latch_row(cell, "p", 2.6, diff_bottom, 8.0, 0.15, 8, straps)
    nmos_left = hole_left + 1.2
    nmos_right = latch_row(cell, "n", nmos_left, diff_bottom, 8.0, 0.35, 4, straps)
    cell.box("met2", 2.6, straps["a"][0], nmos_right, straps["a"][1])
    cell.box("met2", 2.6, straps["b"][0], nmos_right, straps["b"][1])
    # the pump nodes are ports, for the park's pump-node switches
    cell.label("met2", "a", 5.0, (straps["a"][0] + straps["a"][1]) / 2)
    cell.label("met2", "b", 5.0, (straps["b"][0] + straps["b"][1]) / 2)

    # out: pmos sources, ring and guard
    cell.box("met2", 0.7, straps["source"][0], 10.9, straps["source"][1])
    cell.vias(0.8, straps["source"][0] + 0.1, 1.1, straps["source"][1] - 0.1)
    cell.vias(10.575, straps["source"][0] + 0.1, 10.725, straps["source"][1] - 0.1)
    cell.label("met2", "out", 1.5, (straps["source"][0] + straps["source"][1]) / 2)

    # in: nmos sources and the p-well frame
    frame_left, frame_right = hole[0] + 0.3, hole[2] - 0.3
    cell.box("met2", frame_left, straps["source"][0], frame_right, straps["source"][1])
    cell.vias(frame_left + 0.1, straps["source"][0] + 0.1, frame_left + 0.4, straps["source"][1] - 0.1)
    cell.vias(frame_right - 0.4, straps["source"][0] + 0.1, frame_right - 0.1, straps["source"][1] - 0.1)
    cell.label("met2", "in", nmos_right - 0.5, (straps["source"][0] + straps["source"][1]) / 2)

    # pump capacitors: halves a1 b1 b2 a2 in one row above the devices
    # capacitors keep 1.34 um from any met3 of another plate
    side, gap, enclosure = 15.65, 2.2, 0.3
    row_width = 4 * side + 3 * gap
    shift = snap((row_width - width) / 2)
    cap_bottom = height + 5.8
    caps = [snap(-shift + index * (side + gap)) for index in range(4)]
    bus = (height + 1.7, height + 2.7)
    landing = (height + 3.3, height + 4.1)
    tops = []
    for index, x in enumerate(caps):
        cell.box("capm", x, cap_bottom, x + side, cap_bottom + side)
        cell.vias3(x + 0.6, cap_bottom + 0.6, x + side - 0.6, cap_bottom + side - 0.6, space=1.0)
        tops.append((x + 0.1, cap_bottom + 0.1, x + side - 0.1, cap_bottom + side - 0.1))

    # bottom plates: a halves own, b halves share one, a halves joined by a bar above the row
    plate = lambda x0, x1, y1: cell.box("met3", x0 - enclosure, cap_bottom - enclosure, x1 + enclosure, y1)
    bar = (cap_bottom + side + 1.6, cap_bottom + side + 2.6)
    plate(caps[0], caps[0] + side, bar[1])
    plate(caps[3], caps[3] + side, bar[1])
    plate(caps[1], caps[2] + side, cap_bottom + side + enclosure)
    cell.box("met3", caps[0] - enclosure, bar[0], caps[3] + side + enclosure, bar[1])
    cell.label("met3", "pla", caps[0] + 1.0, bar[0] + 0.5)
    cell.label("met3", "plb", caps[1] + side + gap / 2, cap_bottom + 0.5)

    # top plates: a halves through a bus under the row, b halves joined across their gap
    for index in (0, 3):
        x0, y0, x1, y1 = tops[index]
        cell.box("met4", x0, bus[0], x1, y1)
    cell.box("met4", tops[0][0], bus[0], tops[3][2], bus[1])
    cell.box("met4", tops[1][0], tops[1][1], tops[2][2], tops[2][3])

    # risers from the straps to the top plates
    a_riser = (3.0, 4.2)
    b_riser = (6.0, 7.2)
    cell.vias2(a_riser[0], straps["a"][0] + 0.1, a_riser[1], straps["a"][1] - 0.1)
    cell.box("met3", a_riser[0] - 0.1, straps["a"][0], a_riser[1] + 0.1, bus[1])
    cell.vias3(a_riser[0], bus[0] + 0.1, a_riser[1], bus[1] - 0.1)
    cell.vias2(b_riser[0], straps["b"][0] + 0.1, b_riser[1], straps["b"][1] - 0.1)
    cell.box("met3", b_riser[0] - 0.1, straps["b"][0], b_riser[1] + 0.1, landing[1])
    cell.vias3(b_riser[0], landing[0] + 0.1, b_riser[1], landing[1] - 0.1)
    cell.box("met4", b_riser[0] - 0.1, landing[0], b_riser[1] + 0.1, tops[1][1] + 1.0)
    return cell


def draw_driver(layout):
    cell = Cell(layout, "kavra_driver")
    width, rail = 6.4, 0.5

    # two inverters: (left edge, nmos width, pmos width)
    inverters = [(0.5, 0.42, 1.5), (2.0, 1.25, 4.4)]

    # hold nand on in and out, and the hold pmos that it gates
    nand_x, nand_n, nand_p = 3.5, 0.42, 1.5
    hold_x, hold_p = 5.3, 8.8  # its psdm 0.38 um from the nand's

    n_bottom = 1.0
    pad_y = n_bottom + max(n for _, n, _ in inverters) + 0.4
    well_y = pad_y + 0.4
    p_bottom = well_y + 0.7
    top = p_bottom + max(hold_p, max(p for _, _, p in inverters)) + 1.5

    # rails and their taps
    cell.box("met1", 0, 0, width, rail)
    cell.box("met1", 0, top - rail, width, top)
    cell.box("tap", 0.3, 0.1, width - 0.3, 0.4)
    cell.box("psdm", 0.175, -0.025, width - 0.175, 0.525)
    cell.box("tap", 0.3, top - 0.4, width - 0.3, top - 0.1)
    cell.box("nsdm", 0.175, top - 0.525, width - 0.175, top + 0.025)
    for y in (0.25, top - 0.25):
        cell.licons(0.4, y - 0.085, width - 0.4, y + 0.085)
        cell.box("li", 0.32, y - 0.085, width - 0.32, y + 0.085)
        cell.mcons(0.4, y - 0.085, width - 0.4, y + 0.085)
    cell.box("nwell", -0.2, well_y, width + 0.2, top + 0.2)
    cell.label("met1", "vss", 0.2, rail / 2)
    cell.label("met1", "vdd", 0.2, top - rail / 2)

    def pad(x, right_of=None):
        """A gate contact at pad_y centred on x, its poly bar running to the gate line."""
        gate_left, gate_right = right_of if right_of else (x, x)
        cell.box("poly", min(x - 0.135, gate_left), pad_y - 0.165, max(x + 0.135, gate_right), pad_y + 0.165)
        cell.licons(x - 0.085, pad_y - 0.085, x + 0.085, pad_y + 0.085)
        cell.box("npc", x - 0.185, pad_y - 0.185, x + 0.185, pad_y + 0.185)
        cell.box("li", x - 0.165, pad_y - 0.085, x + 0.165, pad_y + 0.085)

    def metal_pad(x, y, half=0.145):
        cell.mcons(x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        cell.box("met1", x - half, y - half, x + half, y + half)

    def diffusion(kind, x0, y0, device_width, gates):
        x1 = snap(x0 + (gates + 1) * STRIP + gates * 0.15)
        y1 = y0 + device_width
        cell.box("diff", x0, y0, x1, y1)
        cell.box("nsdm" if kind == "n" else "psdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
        strips = [snap(x0 + index * (STRIP + 0.15) + STRIP / 2) for index in range(gates + 1)]
        return strips, y1

    def contact(xc, y0, y1):
        cell.licons(xc - 0.085, y0 + 0.06, xc + 0.085, y1 - 0.06)

    pads = []
    for x0, n_width, p_width in inverters:
        gate = x0 + STRIP
        x1 = gate + 0.15 + STRIP
        for kind, y0, device_width in (("n", n_bottom, n_width), ("p", p_bottom, p_width)):
            y1 = y0 + device_width
            cell.box("diff", x0, y0, x1, y1)
            cell.box("nsdm" if kind == "n" else "psdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)

            # source to its rail, in first metal
            xc = x0 + STRIP / 2
            cell.licons(xc - 0.085, y0 + 0.06, xc + 0.085, y1 - 0.06)
            if kind == "n":
                cell.box("li", xc - 0.085, 0.1, xc + 0.085, y1 + 0.02)
            else:
                cell.box("li", xc - 0.085, y0 - 0.02, xc + 0.085, top - 0.1)

            # drain
            xc = gate + 0.15 + STRIP / 2
            cell.licons(xc - 0.085, y0 + 0.06, xc + 0.085, y1 - 0.06)
        drain = gate + 0.15 + STRIP / 2
        cell.box("li", drain - 0.085, n_bottom - 0.02, drain + 0.085, p_bottom + p_width + 0.02)

        # gate line with a contact pad to its left, between the two diffusions
        cell.box("poly", gate, n_bottom - 0.13, gate + 0.15, p_bottom + p_width + 0.13)
        pad(x0, (gate, gate + 0.15))
        pads.append((x0, drain))

    # nand: nmos vss, in, stack, out, hold and pmos vdd, in, hold, out, vdd
    n_strips, n_top = diffusion("n", nand_x, n_bottom, nand_n, 2)
    p_strips, p_top = diffusion("p", nand_x, p_bottom, nand_p, 2)
    for xc in n_strips:
        contact(xc, n_bottom, n_top)
    for xc in p_strips:
        contact(xc, p_bottom, p_top)
    cell.box("li", n_strips[0] - 0.085, 0.1, n_strips[0] + 0.085, n_top + 0.02)
    cell.box("li", n_strips[1] - 0.085, n_bottom - 0.02, n_strips[1] + 0.085, n_top + 0.02)
    for xc in (p_strips[0], p_strips[2]):
        cell.box("li", xc - 0.085, p_bottom - 0.02, xc + 0.085, top - 0.1)
    cell.box("li", p_strips[1] - 0.085, p_bottom - 0.02, p_strips[1] + 0.085, p_top + 0.02)
    nand_gates = [snap(nand_x + STRIP + index * (STRIP + 0.15)) for index in range(2)]
    for gate in nand_gates:
        cell.box("poly", gate, n_bottom - 0.13, gate + 0.15, p_top + 0.13)
    in_pad = nand_x
    out_pad = snap(nand_gates[1] + 0.15 + STRIP / 2)
    pad(in_pad, (nand_gates[0], nand_gates[0] + 0.15))
    pad(out_pad, (nand_gates[1], nand_gates[1] + 0.15))

    # hold pmos: vdd on the left strip, out on the right
    h_strips, h_top = diffusion("p", hold_x, p_bottom, hold_p, 1)
    for xc in h_strips:
        contact(xc, p_bottom, h_top)
    cell.box("li", h_strips[0] - 0.085, p_bottom - 0.02, h_strips[0] + 0.085, top - 0.1)
    cell.box("li", h_strips[1] - 0.085, p_bottom - 0.02, h_strips[1] + 0.085, h_top + 0.02)
    hold_gate = snap(hold_x + STRIP)
    cell.box("poly", hold_gate, pad_y - 0.165, hold_gate + 0.15, h_top + 0.13)
    pad(hold_x, (hold_gate, hold_gate + 0.15))

    # hold: nand nmos drain along the bottom in li, nand pmos drain across in first metal
    hold_y = n_bottom + 0.21
    cell.box("li", n_strips[2] - 0.085, n_bottom - 0.02, n_strips[2] + 0.085, n_top + 0.02)
    cell.box("li", n_strips[2] - 0.085, hold_y - 0.085, hold_x + 0.085, hold_y + 0.085)
    cell.box("li", hold_x - 0.085, hold_y - 0.085, hold_x + 0.085, pad_y)
    hold_metal = p_bottom + 0.5
    metal_pad(p_strips[1], hold_metal)
    metal_pad(hold_x, pad_y)
    cell.box("met1", p_strips[1] - 0.145, hold_metal - 0.145, hold_x + 0.145, hold_metal + 0.145)
    cell.box("met1", hold_x - 0.145, pad_y - 0.145, hold_x + 0.145, hold_metal + 0.145)

    # in on the first pad, carried to the nand in first metal along the pad row
    first_pad, _ = pads[0]
    metal_pad(first_pad, pad_y)
    metal_pad(in_pad, pad_y)
    cell.box("met1", first_pad - 0.145, pad_y - 0.145, in_pad + 0.145, pad_y + 0.145)
    cell.label("met1", "in", first_pad, pad_y)

    # mid from the first drain to the second pad
    first_drain = pads[0][1]
    cell.box("li", first_drain - 0.085, pad_y - 0.085, pads[1][0], pad_y + 0.085)

    # out: second drain, hold pmos drain and the nand's out gate, joined in second metal
    _, drain = pads[1]
    out_y = p_bottom + 1.5
    for xc in (drain, h_strips[1]):
        cell.mcons(xc - 0.085, out_y - 0.5, xc + 0.085, out_y + 0.5)
        cell.box("met1", xc - 0.13, out_y - 0.56, xc + 0.13, out_y + 0.56)
        cell.vias(xc - 0.075, out_y - 0.075, xc + 0.075, out_y + 0.075)
    metal_pad(out_pad, pad_y, 0.165)
    cell.vias(out_pad - 0.075, pad_y - 0.075, out_pad + 0.075, pad_y + 0.075)
    # 0.16 um around each via centre, so second metal encloses each via by 0.085 um on all sides
    cell.box("met2", drain - 0.16, out_y - 0.16, h_strips[1] + 0.16, out_y + 0.16)
    cell.box("met2", out_pad - 0.16, pad_y - 0.16, out_pad + 0.16, out_y + 0.16)
    cell.label("met1", "out", drain, out_y)
    return cell


def write_cells(draws):
    """Draws each cell into a layout of its own and writes it as NAME.gds to the folder given on the command line."""
    parser = argparse.ArgumentParser()
    parser.add_argument("folder")
    arguments = parser.parse_args()
    folder = Path(arguments.folder)
    folder.mkdir(parents=True, exist_ok=True)
    for draw in draws:
        layout = db.Layout()
        layout.dbu = 0.001
        cell = draw(layout)
        layout.write(str(folder / f"{cell.cell.name}.gds"))
    return 0


def main():
    return write_cells((draw_stage, draw_driver))


if __name__ == "__main__":
    sys.exit(main())
