"""Draws the regulator cells with klayout.db, one GDS a cell.

Usage: python3 layout/regulator.py OUTPUT_FOLDER
"""

import sys

import pump
from pump import Cell, STRIP, snap

pump.LAYERS.update({"lvtn": (125, 44), "urpm": (79, 20), "poly_res": (66, 13), "hvi": (75, 20), "hvntm": (125, 20)})

# res_xhigh_po 0.69 um strips, heads as magic's generator draws them
XHIGH_WIDTH = 0.69
XHIGH_HEAD = 2.08
XHIGH_PITCH = 1.17


def xhigh_segment(cell, across, start, length, horizontal=False):
    """One straight res_xhigh_po strip centred on across, its body from start on, contacted to first metal at both heads.

    Returns the centres of the two heads along the strip. urpm and psdm are left to the caller, who covers
    a whole array with them.
    """
    def box(layer, a0, c0, a1, c1):
        cell.box(layer, a0, c0, a1, c1) if horizontal else cell.box(layer, c0, a0, c1, a1)

    def mcons(a0, c0, a1, c1):
        (a0, a1), (c0, c1) = sorted((a0, a1)), sorted((c0, c1))
        cell.mcons(a0, c0, a1, c1) if horizontal else cell.mcons(c0, a0, c1, a1)

    half = XHIGH_WIDTH / 2
    end = start + length
    box("poly", start - XHIGH_HEAD, across - half, end + XHIGH_HEAD, across + half)
    box("npc", start - XHIGH_HEAD - 0.095, across - half - 0.095, end + XHIGH_HEAD + 0.095, across + half + 0.095)
    box("poly_res", start, across - half, end, across + half)
    for inner, outer in ((start, start - XHIGH_HEAD), (end, end + XHIGH_HEAD)):
        sign = 1 if outer > inner else -1
        box("licon", inner, across - 0.095, inner + sign * 2.0, across + 0.095)
        box("li", inner - sign * 0.08, across - half, outer, across + half)
        mcons(inner + sign * 0.06, across - 0.265, inner + sign * 1.94, across + 0.265)
        box("met1", inner - sign * 0.055, across - 0.295, outer - sign * 0.03, across + 0.295)
    return snap(start - XHIGH_HEAD / 2), snap(end + XHIGH_HEAD / 2)


def mim_cap(cell, x, y, side):
    """cap_mim_m3_1 with its capm at (x, y); met3 plate 0.3 um round it, met4 top plate just inside."""
    cell.box("capm", x, y, x + side, y + side)
    cell.box("met3", x - 0.3, y - 0.3, x + side + 0.3, y + side + 0.3)
    cell.vias3(x + 0.6, y + 0.6, x + side - 0.6, y + side - 0.6, space=1.0)
    cell.box("met4", x + 0.1, y + 0.1, x + side - 0.1, y + side - 0.1)


def finger_row(cell, kind, x0, y0, width, length, gates, bare=(), span=None, pitch=None):
    """One diffusion of equal fingers at a pitch (the tightest if None), every strip contacted up to first metal.

    The strips in bare stop at li, contacted only from span[0] to span[1] when span is given. Returns the
    left edges of the strips and of the gates.
    """
    pitch = pitch or STRIP + length
    gap = snap(pitch - length)
    x1 = snap(x0 + gates * pitch + gap)
    cell.box("diff", x0, y0, x1, y0 + width)
    cell.box("psdm" if kind == "p" else "nsdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y0 + width + 0.125)
    strips = [snap(x0 + index * pitch) for index in range(gates + 1)]
    poly = [snap(x + gap) for x in strips[:-1]]
    for index, x in enumerate(strips):
        xc = x + gap / 2
        if index in bare:
            low, high = span or (y0 - 0.02, y0 + width + 0.02)
            cell.licons(xc - 0.085, max(low + 0.08, y0 + 0.06), xc + 0.085, min(high - 0.08, y0 + width - 0.06))
            cell.box("li", xc - 0.085, low, xc + 0.085, high)
        else:
            cell.strip_contacts(x, y0, x + gap, y0 + width)
    for x in poly:
        cell.box("poly", x, y0 - 0.13, x + length, y0 + width + 0.13)
    return strips, poly


def bar_contact(cell, x0, x1, yc, contacted=None):
    """A poly bar from x0 to x1, contacted up to first metal over contacted (the whole bar if None).

    The licons sit 0.1 um inside the contacted span for the li enclosure.
    """
    cell.box("poly", x0, yc - 0.175, x1, yc + 0.175)
    x0, x1 = contacted or (x0, x1)
    cell.licons(x0 + 0.1, yc - 0.085, x1 - 0.1, yc + 0.085)
    cell.box("npc", x0 - 0.05, yc - 0.275, x1 + 0.05, yc + 0.275)
    cell.box("li", x0, yc - 0.085, x1, yc + 0.085)
    cell.mcons(x0 + 0.1, yc - 0.085, x1 - 0.1, yc + 0.085)
    cell.box("met1", x0, yc - 0.13, x1, yc + 0.13)


def gate_bar(cell, x0, x1, gates, length, edge, up, contacted=None):
    """Gates from the diffusion edge to a contacted bar 0.475 um beyond it. Returns the bar's centre."""
    yc = snap(edge + 0.475 if up else edge - 0.475)
    for x in gates:
        cell.box("poly", x, edge, x + length, yc)
    bar_contact(cell, x0, x1, yc, contacted)
    return yc


def strap(cell, x0, x1, band, xs):
    """A second-metal band with a via column down to each strip centre in xs."""
    cell.box("met2", x0, band[0], x1, band[1])
    for xc in xs:
        cell.vias(xc - 0.075, band[0] + 0.1, xc + 0.075, band[1] - 0.1)


def riser(cell, x, ys):
    """A third-metal riser through second-metal landings at every y in ys."""
    cell.box("met3", x - 0.25, min(ys) - 0.25, x + 0.25, max(ys) + 0.25)
    for y in ys:
        cell.box("met2", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
        cell.vias2(x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def drop(cell, x, y0, y1):
    """A first-metal wire from y0 to a second-metal track at y1, with its via."""
    cell.box("met1", x - 0.13, min(y0, y1 - 0.16), x + 0.13, max(y0, y1 + 0.16))
    cell.vias(x - 0.075, y1 - 0.075, x + 0.075, y1 + 0.075)


def stack(cell, x, y, li=False):
    """A via1 and via2 stack from first metal (or from li) up to a third-metal pad at (x, y)."""
    if li:
        cell.mcons(x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        cell.box("met1", x - 0.13, y - 0.2, x + 0.13, y + 0.2)
    cell.vias(x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    cell.box("met2", x - 0.15, y - 0.185, x + 0.15, y + 0.185)
    cell.vias2(x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    cell.box("met3", x - 0.165, y - 0.165, x + 0.165, y + 0.165)


def tap_side(cell, kind, x0, y0, x1, y1, cut):
    """One straight tap band, contacted up to first metal along the box cut (x0, y0, x1, y1 of the cuts)."""
    cell.box("tap", x0, y0, x1, y1)
    cell.box("nsdm" if kind == "n" else "psdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    cell.licons(*cut)
    cell.mcons(*cut)
    vertical = y1 - y0 > x1 - x0
    inset = ((x1 - x0 if vertical else y1 - y0) - 0.17) / 2
    metal = ((x1 - x0 if vertical else y1 - y0) - 0.29) / 2
    if vertical:
        cell.box("li", x0 + inset, y0, x1 - inset, y1)
        cell.box("met1", x0 + metal, y0, x1 - metal, y1)
    else:
        cell.box("li", x0, y0 + inset, x1, y1 - inset)
        cell.box("met1", x0, y0 + metal, x1, y1 - metal)


def decision_inverter(cell, contact, y):
    """xdecisionn and xdecisionp in one row from just right of the gate contact at contact = (x, y_bar).

    Both gates rise to one poly bar, contacted once at its left end. Returns the x of the nmos source,
    the two drains, the pmos source and the n-tap, and the right edge of the n-well.
    """
    cx, bar = contact
    n_x = snap(cx + 0.315)
    p_x = snap(n_x + 2.1)
    tap_x = snap(p_x + 2.7)
    for kind, x, length in (("n", n_x, 0.15), ("p", p_x, 1.0)):
        x1 = snap(x + 1.4 + length)
        cell.box("diff", x, y, x1, y + 0.42)
        # the pmos implant reaches down into the ring's, which it would otherwise miss by less than 0.38 um
        bottom = y - 0.55 if kind == "p" else y - 0.125
        cell.box("psdm" if kind == "p" else "nsdm", x - 0.125, bottom, x1 + 0.125, y + 0.545)
        for xc in (x + 0.35, x1 - 0.35):
            cell.strip_contacts(xc - 0.145, y, xc + 0.145, y + 0.42)
        cell.box("poly", x + 0.7, y - 0.13, x + 0.7 + length, bar)
    # 0.41 um wide, so the tap encloses its contact by 0.12 um across
    cell.box("tap", tap_x, y, tap_x + 0.41, y + 0.42)
    cell.box("nsdm", tap_x - 0.125, y - 0.125, tap_x + 0.535, y + 0.545)
    cell.strip_contacts(tap_x, y, tap_x + 0.41, y + 0.42)
    well_right = snap(tap_x + 0.59)
    cell.box("nwell", p_x - 0.18, y - 0.24, well_right, y + 0.6)

    # gate bar and its contact
    cell.box("poly", cx - 0.135, bar - 0.085, p_x + 1.7, bar + 0.085)
    cell.box("poly", cx - 0.135, bar - 0.165, cx + 0.135, bar + 0.165)
    cell.licons(cx - 0.085, bar - 0.085, cx + 0.085, bar + 0.085)
    cell.box("npc", cx - 0.185, bar - 0.185, cx + 0.185, bar + 0.185)
    cell.box("li", cx - 0.085, bar - 0.165, cx + 0.085, bar + 0.165)
    cell.mcons(cx - 0.085, bar - 0.085, cx + 0.085, bar + 0.085)
    cell.box("met1", cx - 0.13, bar - 0.2, cx + 0.13, bar + 0.2)
    stack(cell, cx, bar)
    pins = [snap(n_x + 0.35), snap(n_x + 1.2), snap(p_x + 0.35), snap(p_x + 2.05), snap(tap_x + 0.205)]
    return pins, well_right


def logic_device(cell, kind, x, y, width, length, band):
    """A one-gate transistor with its gate pad above it. Returns the source, gate and drain pins.

    The implant covers the sub-row's band height and 0.15 um each side, so that neighbours 0.3 um apart
    share one implant.
    """
    x1 = snap(x + 1.4 + length)
    cell.box("diff", x, y, x1, y + width)
    cell.box("psdm" if kind == "p" else "nsdm", x - 0.15, y - 0.125, x1 + 0.15, y + band + 0.125)
    source, gate, drain = snap(x + 0.35), snap(x + 0.7 + length / 2), snap(x1 - 0.35)
    for xc in (source, drain):
        cell.strip_contacts(xc - 0.145, y, xc + 0.145, y + width)
    pad = snap(y + width + 0.45)
    cell.box("poly", x + 0.7, y - 0.13, x + 0.7 + length, pad)
    cell.box("poly", gate - 0.135, pad - 0.165, gate + 0.135, pad + 0.165)
    cell.licons(gate - 0.085, pad - 0.085, gate + 0.085, pad + 0.085)
    cell.box("npc", gate - 0.185, pad - 0.185, gate + 0.185, pad + 0.185)
    cell.box("li", gate - 0.085, pad - 0.165, gate + 0.085, pad + 0.165)
    cell.mcons(gate - 0.085, pad - 0.085, gate + 0.085, pad + 0.085)
    return {"source": (source, y), "gate": (gate, pad - 0.145), "drain": (drain, y)}, x1


# comparator logic, left to right: kind, instance, width, length, drain, gate, source
# ptap joins the guard band to vss, ntap taps the logic n-well
COMPARATOR_LOGIC = [
    ("ptap",), ("ntap",),
    ("n", "xenablebn", 0.42, 0.15, "en_b", "en", "vss"),
    ("p", "xenablebp", 1.0, 0.15, "en_b", "en", "vdd"),
    ("n", "xenablen", 0.42, 0.15, "en_buf", "en_b", "vss"),
    ("p", "xenablep", 1.0, 0.15, "en_buf", "en_b", "vdd"),
    ("n", "xbiason", 1.0, 0.15, "bias_foot", "en", "vss"),
    ("p", "xbiasoff", 0.42, 0.15, "pbias", "en", "vdd"),
    ("p", "xtailoff", 0.42, 0.15, "tail", "en", "vdd"),
    ("ntap",),
    ("n", "xclear", 0.42, 0.15, "ready_rc", "en_b", "vss"),
    ("n", "xreadyn1", 0.42, 0.15, "ready_n", "ready_rc", "vss"),
    ("n", "xreadyn2", 0.42, 0.15, "ready_b", "ready_rc", "ready_n"),
    ("n", "xreadyn3", 0.42, 0.15, "ready_n", "ready_b", "vdd"),
    ("p", "xreadyp1", 1.0, 0.15, "ready_p", "ready_rc", "vdd"),
    ("p", "xreadyp2", 1.0, 0.15, "ready_b", "ready_rc", "ready_p"),
    ("p", "xreadyp3", 0.42, 0.15, "ready_p", "ready_b", "vss"),
    ("n", "xreadyon", 0.42, 0.15, "ready", "ready_b", "vss"),
    ("p", "xreadyop", 1.0, 0.15, "ready", "ready_b", "vdd"),
    ("ptap",), ("ntap",),
    ("n", "xaboven", 0.84, 0.15, "above", "above_b", "vss"),
    ("p", "xabovep", 2.0, 0.15, "above", "above_b", "vdd"),
    ("n", "xbelown", 0.84, 0.15, "below", "above", "vss"),
    ("p", "xbelowp", 2.0, 0.15, "below", "above", "vdd"),
    ("n", "xtripn", 0.42, 0.15, "trip", "ready", "above"),
    ("p", "xtripp", 1.0, 0.15, "trip", "ready_b", "above"),
    ("n", "xtripoff", 0.42, 0.15, "trip", "ready_b", "vss"),
    ("n", "xrunn", 0.42, 0.15, "run", "ready", "below"),
    ("p", "xrunp", 1.0, 0.15, "run", "ready_b", "below"),
    ("n", "xrunoff", 0.42, 0.15, "run", "ready_b", "vss"),
    ("ntap",), ("ptap",),
]

# channel tracks, bottom to top
# above_b comes up from the decision inverter below the pair, so it takes the lowest track
COMPARATOR_TRACKS = ["above_b", "vss", "vdd", "en", "en_b", "en_buf", "pbias", "bias_foot", "tail",
                     "above", "below", "trip", "run", "ready_b", "ready", "ready_p", "ready_n", "ready_rc"]


def draw_comparator(layout):
    cell = Cell(layout, "kavra_comparator")
    links = {name: [] for name in COMPARATOR_TRACKS}

    # rows bottom to top: mirror, decision inverter, pair
    # the pair is raised by the inverter's height, and its n-well keeps 1.27 um from the inverter's
    mirror_y, mirror_w, mirror_l = 2.0, 0.75, 3.0
    mirror_ring_top = snap(mirror_y + mirror_w + 0.77)
    inverter_y = snap(mirror_ring_top + 0.37)
    gate_y = snap(inverter_y + 0.82)
    frame_top = snap(gate_y + 0.85)
    pair_y = snap(inverter_y + 0.6 + 1.27 + 1.7)

    # input pair, fingers d A A B B B B A A d (A xintap, B xinref)
    # both centroids fall on the row's centre, which cancels a linear gradient
    # a unit is two fingers around its drain, so that its outer strips are tail and the end dummies can
    # sit wholly on tail
    pair_x, pair_w, pair_l = 3.0, 3.5, 2.9
    # the pair takes the mirror's finger pitch, so that each drain lies straight over the mirror drain it joins
    pair_pitch = STRIP + mirror_l
    pair_gap = snap(pair_pitch - pair_l)
    # the drains carry 2 ua, so each is contacted only round its via stack, because a full li and
    # first-metal strip between two gates adds about 0.5 fF of gate-drain fringe a strip
    drain_y = snap(pair_y + 0.3)
    strips, gates = finger_row(cell, "p", pair_x, pair_y, pair_w, pair_l, 10, bare=(2, 4, 6, 8),
                               span=(drain_y - 0.3, drain_y + 0.3), pitch=pair_pitch)
    pair_top = pair_y + pair_w
    pair_right = snap(strips[-1] + pair_gap)
    centre = snap((pair_x + pair_right) / 2)
    middle = [snap(x + pair_gap / 2) for x in strips]
    tap_y = gate_bar(cell, gates[1], gates[2] + pair_l, gates[1:3], pair_l, pair_y, False)
    gate_bar(cell, gates[7], gates[8] + pair_l, gates[7:9], pair_l, pair_y, False)
    vref_y = gate_bar(cell, gates[3], gates[6] + pair_l, gates[3:7], pair_l, pair_top, True)
    # the dummies give the end fingers the same poly neighbours as the inner ones
    gate_bar(cell, strips[0], gates[0] + pair_l, gates[:1], pair_l, pair_top, True)
    gate_bar(cell, gates[9], pair_right, gates[9:], pair_l, pair_top, True)
    for xc in (middle[0], middle[-1]):
        cell.box("met1", xc - 0.13, pair_top, xc + 0.13, vref_y)

    # tap below the pair and vref above it, the same length, out to the left edge
    end = gates[8] + pair_l
    unit = 2 * pair_l + pair_gap
    bars = {"tap": [(gates[1], gates[1] + unit), (end - unit, end)], "vref": [(gates[3], gates[6] + pair_l)]}
    for name, y in (("tap", tap_y), ("vref", vref_y)):
        cell.box("met2", 0, y - 0.15, end, y + 0.15)
        for x0, x1 in bars[name]:
            cell.vias(x0 + 0.2, y - 0.1, x1 - 0.2, y + 0.1)
        cell.label("met2", name, 0.3, y)

    # the pair's own n-well, tapped to tail, with the low-vt implant over the fingers
    ring = (pair_x - 1.1, pair_y - 1.5, pair_right + 1.1, pair_top + 1.5)
    cell.tap_ring("n", *ring, 0.5)
    cell.box("nwell", ring[0] - 0.2, ring[1] - 0.2, ring[2] + 0.2, ring[3] + 0.2)
    cell.box("lvtn", pair_x - 0.3, pair_y - 0.85, pair_right + 0.3, pair_top + 0.85)
    # tail bands span the whole row, so that both inputs see the same metal over their fingers
    # the lower one sits just above the drain stacks, so that the drops leave the row without crossing it
    pair_bands = {"tail": (pair_y + 0.7, pair_y + 1.2), "high": (pair_y + 2.85, pair_y + 3.35)}
    pair_nets = ["tail", "tail", "mirror", "tail", "stage", "tail", "stage", "tail", "mirror", "tail", "tail"]

    # mirror below, xmirror and xload in the same order with dummies on vss, four 0.75 um fingers a device
    # the gates and both mirror drains meet on the bar below the row, which leaves the top free, so
    # the ring closes in and the drops from the pair land on the drains without crossing the bar
    mirror_x = snap(centre - (10 * (STRIP + mirror_l) + STRIP) / 2)
    mstrips, mgates = finger_row(cell, "n", mirror_x, mirror_y, mirror_w, mirror_l, 10, bare=(4, 6))
    mirror_top = mirror_y + mirror_w
    mirror_right = snap(mstrips[-1] + STRIP)
    mmiddle = [snap(x + STRIP / 2) for x in mstrips]
    # the bar is contacted only between the two mirror drains it serves
    bar_y = gate_bar(cell, mgates[1], mgates[8] + mirror_l, mgates[1:9], mirror_l, mirror_y, False,
                     (mmiddle[2] - 0.2, mmiddle[8] + 0.2))
    gate_bar(cell, mstrips[0], mgates[0] + mirror_l, mgates[:1], mirror_l, mirror_y, False)
    gate_bar(cell, mgates[9], mirror_right, mgates[9:], mirror_l, mirror_y, False)
    cell.box("npc", mstrips[0] - 0.05, bar_y - 0.275, mirror_right + 0.05, bar_y + 0.275)
    mring = (mirror_x - 1.1, snap(bar_y - 1.4), mirror_right + 1.1, mirror_ring_top)
    cell.tap_ring("p", *mring, 0.5)
    mirror_nets = ["vss", "vss", "mirror", "vss", "stage", "vss", "stage", "vss", "mirror", "vss", "vss"]
    for index, (xc, net) in enumerate(zip(mmiddle, mirror_nets)):
        if net == "vss":
            cell.box("met1", xc - 0.13, bar_y if index in (0, 10) else mirror_y, xc + 0.13, mring[3] - 0.25)
        elif net == "mirror":
            cell.box("met1", xc - 0.13, bar_y, xc + 0.13, mirror_y)

    # drains straight down in third metal, each pair drain onto the mirror drain under it
    # every drain gets the same stack at the same height, so A and B carry equal metal, and no
    # drain band crosses the fingers
    stage_x = [x for x, n in zip(middle, pair_nets) if n == "stage"]
    landing = snap(mirror_top - 0.2)
    for x, xc, net in zip(middle, mmiddle, pair_nets):
        if net in ("mirror", "stage"):
            stack(cell, x, drain_y, li=True)
            stack(cell, xc, landing, li=net == "stage")
            cell.box("met3", x - 0.165, landing - 0.165, x + 0.165, drain_y)

    # decision inverter between the rings, its gate contact under the right-hand stage drop
    # stage is then two drops and one join, about 17 um of third metal in all, and the inverter sits
    # right of the join, so above_b and vdd leave to the right without crossing stage
    # a vss frame standing on the mirror ring lies between the inverter and the pair's ring, tap wire
    # and fingers
    cell.box("met3", stage_x[0] - 0.165, gate_y - 0.165, stage_x[1] + 0.165, gate_y + 0.165)
    (source_n, drain_n, drain_p, source_p, well_tap), well_right = decision_inverter(cell, (stage_x[1], gate_y), inverter_y)
    frame = (snap(stage_x[1] - 0.9), mirror_ring_top - 0.5, snap(well_right + 0.7), frame_top)
    for x0, x1 in ((frame[0], frame[0] + 0.5), (frame[2] - 0.5, frame[2])):
        xc = (x0 + x1) / 2
        tap_side(cell, "p", x0, frame[1], x1, frame[3], (xc - 0.085, mirror_ring_top + 0.05, xc + 0.085, frame[3] - 0.55))
    yc = frame[3] - 0.25
    tap_side(cell, "p", frame[0], frame[3] - 0.5, frame[2], frame[3], (frame[0] + 0.55, yc - 0.085, frame[2] - 0.55, yc + 0.085))
    cell.box("met1", source_n - 0.13, mirror_ring_top - 0.25, source_n + 0.13, inverter_y)
    above_y = snap(mirror_ring_top + 0.25)
    for x in (drain_n, drain_p):
        cell.box("met1", x - 0.13, above_y - 0.16, x + 0.13, inverter_y)
        cell.vias(x - 0.075, above_y - 0.075, x + 0.075, above_y + 0.075)
    for x in (source_p, well_tap):
        cell.box("met1", x - 0.13, inverter_y + 0.42, x + 0.13, gate_y + 0.16)
        cell.vias(x - 0.075, gate_y - 0.075, x + 0.075, gate_y + 0.075)

    # tail band onto the ring, out to its riser
    tail_riser = snap(max(ring[2], mring[2]) + 1.0)
    xs = [x for x, n in zip(middle, pair_nets) if n == "tail"]
    for band in ("tail", "high"):
        strap(cell, ring[0] + 0.05, tail_riser + 0.25, pair_bands[band], xs + [ring[0] + 0.25, ring[2] - 0.25])

    # tail row T T B T T, two fingers a unit, dummies on vdd
    # the bias unit at the centre sees the same gradient average as the four tail units around it
    row_l, row_w = 1.0, 2.0
    row_y = snap(ring[3] + 0.2 + 1.3 + 0.2 + 1.0)
    row_x = snap(centre - (12 * (STRIP + row_l) + STRIP) / 2)
    tstrips, tgates = finger_row(cell, "p", row_x, row_y, row_w, row_l, 12)
    row_top = row_y + row_w
    row_right = snap(tstrips[-1] + STRIP)
    tmiddle = [snap(x + STRIP / 2) for x in tstrips]
    pbias_y = gate_bar(cell, tgates[1], tgates[10] + row_l, tgates[1:11], row_l, row_top, True)
    gate_bar(cell, tstrips[0], tgates[0] + row_l, tgates[:1], row_l, row_top, True)
    gate_bar(cell, tgates[11], row_right, tgates[11:], row_l, row_top, True)
    cell.box("npc", tstrips[0] - 0.05, pbias_y - 0.275, row_right + 0.05, pbias_y + 0.275)
    tring = (row_x - 1.1, row_y - 1.0, row_right + 1.1, row_y + 3.5)
    cell.tap_ring("n", *tring, 0.5)
    cell.box("nwell", tring[0] - 0.2, tring[1] - 0.2, tring[2] + 0.2, tring[3] + 0.2)
    row_nets = ["vdd", "vdd", "tail", "vdd", "tail", "vdd", "pbias", "vdd", "tail", "vdd", "tail", "vdd", "vdd"]
    for index, (xc, net) in enumerate(zip(tmiddle, row_nets)):
        if net == "vdd":
            top = pbias_y if index in (0, 12) else row_top
            cell.box("met1", xc - 0.13, tring[1] + 0.25, xc + 0.13, top)
        elif net == "pbias":
            cell.box("met1", xc - 0.13, row_top, xc + 0.13, pbias_y)
    xs = [x for x, n in zip(tmiddle, row_nets) if n == "tail"]
    strap(cell, min(xs) - 0.2, tail_riser + 0.25, (row_y + 0.5, row_y + 1.5), xs)

    # supplies of the core out to their risers
    vdd_riser, vss_riser = tail_riser + 1.0, tail_riser + 2.0
    vdd_y = tring[1] + 0.25
    strap(cell, tring[2] - 0.7, vdd_riser + 0.25, (vdd_y - 0.15, vdd_y + 0.15), [])
    cell.vias(tring[2] - 0.6, vdd_y - 0.075, tring[2] - 0.3, vdd_y + 0.075)
    vss_y = mring[1] + 0.25
    strap(cell, mring[2] - 0.7, vss_riser + 0.25, (vss_y - 0.15, vss_y + 0.15), [])
    cell.vias(mring[2] - 0.6, vss_y - 0.075, mring[2] - 0.3, vss_y + 0.075)

    # inverter supply and output out to the right, above_b on the outermost riser, clear of tail and
    # 1 um from the vss riser
    above_riser = vss_riser + 1.5
    cell.box("met2", source_p - 0.2, gate_y - 0.15, vdd_riser, gate_y + 0.15)
    cell.box("met2", drain_n - 0.2, above_y - 0.15, above_riser, above_y + 0.15)

    # logic, one column per device, nmos above the guard band and pmos in the n-well band over it
    # the tail row's vdd ring and the vss guard band lie between the pair and every switching device
    # the output buffers sit right of the pair and the ready group over the tail row, away from tap and vref
    guard = (0.5, snap(tring[3] + 0.7))
    guard_top = guard[1] + 0.5
    n_y = guard_top + 0.5
    well_y = n_y + 1.9
    p_y = well_y + 0.5
    well_top = p_y + 3.0
    track_y = {name: snap(well_top + 0.6 + index * 0.62) for index, name in enumerate(COMPARATOR_TRACKS)}
    x = 5.0
    for entry in COMPARATOR_LOGIC:
        if entry[0] == "ptap":
            links["vss"].append((x + 0.25, guard_top - 0.25))
            x += 0.8
            continue
        if entry[0] == "ntap":
            x += 0.2
            cell.box("tap", x, p_y, x + 0.5, p_y + 1.0)
            cell.box("nsdm", x - 0.125, p_y - 0.125, x + 0.625, p_y + 1.125)
            cell.strip_contacts(x + 0.105, p_y, x + 0.395, p_y + 1.0)
            links["vdd"].append((x + 0.25, p_y))
            x += 1.0
            continue
        kind, _, width, length, drain, gate, source = entry
        pins, x1 = logic_device(cell, kind, x, n_y if kind == "n" else p_y, width, length, 1.0 if kind == "n" else 2.0)
        for pin, net in (("drain", drain), ("gate", gate), ("source", source)):
            links[net].append(pins[pin])
        x = snap(x1 + 0.3)
    logic_right = x
    cell.box("tap", guard[0], guard[1], logic_right, guard_top)
    cell.box("psdm", guard[0] - 0.125, guard[1] - 0.125, logic_right + 0.125, guard_top + 0.125)
    gy = guard[1] + 0.25
    cell.licons(guard[0] + 0.1, gy - 0.085, logic_right - 0.1, gy + 0.085)
    cell.box("li", guard[0] + 0.05, gy - 0.085, logic_right - 0.05, gy + 0.085)
    cell.mcons(guard[0] + 0.1, gy - 0.085, logic_right - 0.1, gy + 0.085)
    cell.box("met1", guard[0] + 0.05, gy - 0.145, logic_right - 0.05, gy + 0.145)
    cell.box("nwell", 0.3, well_y, logic_right + 0.2, well_top)
    for net, pins in links.items():
        for px, py in pins:
            drop(cell, px, py, track_y[net])

    # core risers onto the channel
    riser(cell, above_riser, [above_y, track_y["above_b"]])
    riser(cell, tail_riser, [sum(pair_bands["tail"]) / 2, sum(pair_bands["high"]) / 2, row_y + 1.0, track_y["tail"]])
    riser(cell, vdd_riser, [gate_y, vdd_y, track_y["vdd"]])
    riser(cell, vss_riser, [vss_y, track_y["vss"]])
    cell.vias(centre - 0.2, pbias_y - 0.1, centre + 0.2, pbias_y + 0.1)
    riser(cell, centre, [pbias_y, track_y["pbias"]])
    extra = {"above_b": [above_riser], "tail": [tail_riser], "vdd": [vdd_riser], "vss": [vss_riser], "pbias": [centre]}

    # resistors above the channel, straight segments in a serpentine joined in first metal
    # rbias 4 x 59.5 um and rready 10 x 54.8 um, both ends of each on the left
    res_x = 4.0
    res_y = snap(track_y[COMPARATOR_TRACKS[-1]] + 2.0)
    segments = [(238 / 4, index) for index in range(4)] + [(548 / 10, index) for index in range(10)]
    heads = []
    right_edge = 0
    for row, (length, index) in enumerate(segments):
        yc = snap(res_y + 1.5 * row)
        left, right = xhigh_segment(cell, yc, res_x + XHIGH_HEAD, snap(length), horizontal=True)
        x1 = snap(right + XHIGH_HEAD / 2)
        heads.append((left, right, yc))
        right_edge = max(right_edge, x1)
        if row > 0 and index > 0:
            side = left if index % 2 == 0 else right
            cell.box("met1", side - XHIGH_HEAD / 2 + 0.03, heads[row - 1][2], side + XHIGH_HEAD / 2 - 0.03, yc)
    cell.box("urpm", res_x - 0.2, res_y - 0.635, right_edge + 0.2, heads[-1][2] + 0.635)
    # substrate tap along the top of the block, tied to vss through the capacitor's bottom plate
    tap_y = snap(heads[-1][2] + 0.345 + 0.6)
    cell.box("tap", res_x, tap_y, right_edge, tap_y + 0.5)
    cell.box("psdm", res_x - 0.3, res_y - 0.75, right_edge + 0.3, tap_y + 0.625)
    cell.licons(res_x + 0.15, tap_y + 0.165, right_edge - 0.15, tap_y + 0.335)
    cell.box("li", res_x + 0.05, tap_y + 0.165, right_edge - 0.05, tap_y + 0.335)
    cell.mcons(res_x + 0.1, tap_y + 0.165, right_edge - 0.1, tap_y + 0.335)
    cell.box("met1", res_x + 0.05, tap_y + 0.105, right_edge - 0.05, tap_y + 0.395)
    # terminals drop to the channel on columns left of the heads
    for row, net, column in ((0, "pbias", res_x + 0.3), (3, "bias_foot", res_x - 0.7), (4, "en_buf", res_x - 1.7), (13, "ready_rc", res_x - 2.7)):
        yc = heads[row][2]
        cell.box("met1", column - 0.13, yc - 0.15, res_x + 0.5, yc + 0.15)
        drop(cell, column, yc, track_y[net])
        extra.setdefault(net, []).append(column)

    # ready capacitor over the resistors, bottom plate vss
    side = 20.0
    cap_x, cap_y = snap(right_edge - side - 2.0), snap(res_y - 0.3)
    cell.box("capm", cap_x, cap_y, cap_x + side, cap_y + side)
    cell.box("met3", cap_x - 0.3, cap_y - 0.3, cap_x + side + 0.3, tap_y + 0.5)
    cell.vias(cap_x + 1.0, tap_y + 0.175, cap_x + side - 1.0, tap_y + 0.325)
    cell.box("met2", cap_x + 0.9, tap_y + 0.05, cap_x + side - 0.9, tap_y + 0.45)
    cell.vias2(cap_x + 1.0, tap_y + 0.15, cap_x + side - 1.0, tap_y + 0.35)
    cell.vias3(cap_x + 0.6, cap_y + 0.6, cap_x + side - 0.6, cap_y + side - 0.6, space=1.0)
    cell.box("met4", cap_x + 0.1, cap_y + 0.1, cap_x + side - 0.1, cap_y + side - 0.1)
    top_x = cap_x + 1.0
    rc_y = track_y["ready_rc"]
    cell.box("met4", top_x - 0.5, rc_y - 0.25, top_x + 0.5, cap_y + 0.5)
    cell.box("met3", top_x - 0.9, rc_y - 0.25, top_x + 0.4, rc_y + 0.25)
    cell.vias3(top_x - 0.1, rc_y - 0.1, top_x + 0.1, rc_y + 0.1)
    cell.vias2(top_x - 0.7, rc_y - 0.1, top_x - 0.5, rc_y + 0.1)
    extra["ready_rc"].append(top_x - 0.6)
    plate_x = cap_x + side - 0.2
    cell.box("met3", plate_x - 0.4, track_y["vss"] - 0.25, plate_x + 0.4, cap_y)
    cell.vias2(plate_x - 0.1, track_y["vss"] - 0.1, plate_x + 0.1, track_y["vss"] + 0.1)
    extra["vss"].append(plate_x)

    # channel tracks, ports out to the edges
    width = snap(right_edge + 0.3)
    ports = {"vss": "both", "vdd": "both", "en": "left", "trip": "right", "run": "right", "ready": "right"}
    for net in COMPARATOR_TRACKS:
        xs = [px for px, _ in links[net]] + extra.get(net, [])
        x0, x1 = min(xs) - 0.3, max(xs) + 0.3
        if ports.get(net) in ("left", "both"):
            x0 = 0
        if ports.get(net) in ("right", "both"):
            x1 = width
        y = track_y[net]
        cell.box("met2", x0, y - 0.16, x1, y + 0.16)
        if net in ports:
            cell.label("met2", net, 0.3 if ports[net] != "right" else width - 0.3, y)
    return cell


def draw_divider(layout):
    cell = Cell(layout, "kavra_divider")

    def via_column(xc, y0, y1):
        cell.box("met2", xc - 0.16, y0, xc + 0.16, y1)

    def via1_at(xc, yc):
        cell.vias(xc - 0.075, yc - 0.075, xc + 0.075, yc + 0.075)

    def pad_to_met4(xc, yc):
        """A first-metal point stacked up to a fourth-metal landing at (xc, yc)."""
        stack(cell, xc, yc)
        cell.box("met3", xc - 0.25, yc - 0.25, xc + 0.25, yc + 0.25)
        cell.vias3(xc - 0.1, yc - 0.1, xc + 0.1, yc + 0.1)
        cell.box("met4", xc - 0.25, yc - 0.25, xc + 0.25, yc + 0.25)

    def gate_pad(xc, yc):
        """A contacted poly pad on a gate, with its first-metal landing."""
        cell.licons(xc - 0.085, yc - 0.085, xc + 0.085, yc + 0.085)
        cell.box("npc", xc - 0.185, yc - 0.185, xc + 0.185, yc + 0.185)
        cell.box("li", xc - 0.085, yc - 0.165, xc + 0.085, yc + 0.165)
        cell.mcons(xc - 0.085, yc - 0.085, xc + 0.085, yc + 0.085)
        cell.box("met1", xc - 0.13, yc - 0.2, xc + 0.13, yc + 0.2)

    # string order across the array, a digit a unit and d for a dummy
    # xr0 sits at 1, 6, 13 and 18 of the 20 active strips, in mirror pairs about the middle. Its centroid
    # is then that of the sixteen upper strips, so a linear gradient leaves the tap ratio alone.
    order = "d10111202223330344404d"
    upper = [index for unit in "4321" for index in reversed(range(len(order))) if order[index] == unit]
    bottom = [index for index in range(len(order)) if order[index] == "0"]
    segment = snap(317 / 4)
    ring_width = 0.29

    # the array stands on the speed-up caps, two rows of units under it
    band = 15.5
    body = band + ring_width + 0.48 + XHIGH_HEAD
    top = body + segment
    x0 = 0.125 + ring_width + 0.48 + XHIGH_WIDTH / 2
    xs = [snap(x0 + index * XHIGH_PITCH) for index in range(len(order))]
    width = snap(xs[-1] + XHIGH_WIDTH / 2 + 0.48 + ring_width + 0.125)

    # resistor array
    # the dummies give the end strips the same neighbours as the rest
    for xc in xs:
        xhigh_segment(cell, xc, body, segment)
    half = XHIGH_WIDTH / 2
    cell.box("urpm", xs[0] - half - 0.29, body - XHIGH_HEAD - 0.2, xs[-1] + half + 0.29, top + XHIGH_HEAD + 0.2)
    ring = (0.125, band, width - 0.125, top + XHIGH_HEAD + 0.48 + ring_width)
    cell.box("psdm", 0, band - 0.125, width, ring[3] + 0.125)
    cell.tap_ring("p", *ring, ring_width)

    # head rows, first-metal bridges between neighbours and second-metal tracks over the heads for jumps
    def head(side):
        return (body - XHIGH_HEAD, body) if side == "bottom" else (top, top + XHIGH_HEAD)

    def track(side, offset):
        return body - offset if side == "bottom" else top + offset

    def join(a, b, side, offset):
        y0, y1 = head(side)
        if abs(a - b) == 1:
            cell.box("met1", xs[a], y0 + 0.03, xs[b], y1 - 0.03)
            return
        yc = track(side, offset)
        via1_at(xs[a], yc)
        via1_at(xs[b], yc)
        cell.box("met2", min(xs[a], xs[b]) - 0.16, yc - 0.15, max(xs[a], xs[b]) + 0.16, yc + 0.15)

    # upper chain from vout to tap, then xr0 from tap to foot
    # The upper chain leaves vout at the bottom, so its jumps over xr0 strips all land on the top row.
    for step, (a, b) in enumerate(zip(upper, upper[1:])):
        join(a, b, "top" if step % 2 == 0 else "bottom", 0.45)
    for step, (a, b) in enumerate(zip(bottom, bottom[1:])):
        join(a, b, "top" if step % 2 == 0 else "bottom", 1.05)
    join(1, 2, "bottom", 0)

    # dummies tied to the ring at both heads, so the device drops out of lvs
    for index, ring_middle in ((0, ring[0] + ring_width / 2), (len(order) - 1, ring[2] - ring_width / 2)):
        for side in ("bottom", "top"):
            y0, y1 = head(side)
            cell.box("met1", ring_middle, y0 + 0.03, xs[index], y1 - 0.03)

    # speed-up caps, four equal units in two rows, xlower bottom left and the three xtop units round it
    # xlower sits nearest the tap column, and upper3 and vout come down on the right onto the top units.
    # units of different plates keep 1.7 um apart, for the 1.34 um from a cap to other third metal
    unit, gap = 5.7, 1.7
    lower = (4.2, 1.5)
    column, row = snap(lower[0] + unit + gap), snap(lower[1] + unit + gap)
    tops = [(column, lower[1]), (lower[0], row), (column, row)]
    for x, y in [lower] + tops:
        mim_cap(cell, x, y, unit)

    # top units: bottom plates and top plates each joined across the gaps between them
    cell.box("met3", tops[0][0] - 0.3, lower[1] + unit + 0.3, tops[0][0] + unit + 0.3, tops[2][1] - 0.3)
    cell.box("met3", lower[0] + unit + 0.3, tops[1][1] - 0.3, tops[2][0] - 0.3, tops[1][1] + unit + 0.3)
    cell.box("met4", tops[0][0] + 0.1, lower[1] + unit - 0.1, tops[0][0] + unit - 0.1, tops[2][1] + 0.1)
    cell.box("met4", lower[0] + unit - 0.1, tops[1][1] + 0.1, tops[2][0] + 0.1, tops[1][1] + unit - 0.1)

    # xlower's bottom plate reaches upper3 through a tab under it and fourth metal into the top plates
    tab_x = lower[0] + 0.2
    cell.box("met3", lower[0] - 0.3, 0.35, tab_x + 0.5, lower[1] - 0.3)
    cell.vias3(tab_x - 0.1, 0.5, tab_x + 0.1, 0.7)
    strap_x = tops[0][0] + unit / 2
    cell.box("met4", tab_x - 0.3, 0.35, strap_x + 0.5, 0.85)
    cell.box("met4", strap_x - 0.5, 0.35, strap_x + 0.5, tops[0][1] + 0.2)

    # foot cap, its bottom plate on vss, where its plate parasitic is shorted out
    foot_cap = (19.4, 2.16)
    mim_cap(cell, *foot_cap, 4.5)
    cell.box("met3", foot_cap[0] - 0.3, 1.5, foot_cap[0] + 4.8, foot_cap[1])

    # vout column from the last strip down, with a met3 bar back to the top units' bottom plates
    # the bar keeps 1.39 um from the foot cap's capm, which is another plate's
    vout_x = xs[upper[0]]
    via1_at(vout_x, track("bottom", 1.65))
    via_column(vout_x, 0.8, track("bottom", 1.65) + 0.16)
    bar = (8.05, 8.55)
    cell.box("met3", tops[0][0] + unit, bar[0], vout_x + 0.265, bar[1])
    cell.vias2(vout_x - 0.1, bar[0] + 0.15, vout_x + 0.1, bar[1] - 0.15)
    cell.label("met2", "vout", vout_x, 1.0)

    # upper3 from the bridge between xr4 and xr3 down to a stack right of the top units, fourth metal
    # across to their top plates and a met3 bar out to the level switch
    upper3_x = snap((xs[upper[3]] + xs[upper[4]]) / 2)
    upper3_y = 12.0
    via1_at(upper3_x, track("bottom", 1.65))
    via_column(upper3_x, upper3_y - 0.25, track("bottom", 1.65) + 0.16)
    cell.box("met3", upper3_x - 0.25, upper3_y - 0.25, upper3_x + 0.25, upper3_y + 0.25)
    cell.vias2(upper3_x - 0.1, upper3_y - 0.1, upper3_x + 0.1, upper3_y + 0.1)
    cell.vias3(upper3_x - 0.1, upper3_y - 0.1, upper3_x + 0.1, upper3_y + 0.1)
    cell.box("met4", tops[2][0] + unit - 0.1, upper3_y - 0.3, upper3_x + 0.3, upper3_y + 0.3)

    # foot stacked up to met4 on its head, met4 down to the foot cap and met2 down to the foot switch
    foot_x = xs[bottom[-1]]
    via1_at(foot_x, track("bottom", 1.65))
    via_column(foot_x, 2.84, track("bottom", 0.6))
    yc = track("bottom", 0.9)
    cell.box("met3", foot_x - 0.25, yc - 0.25, foot_x + 0.25, yc + 0.25)
    cell.vias2(foot_x - 0.1, yc - 0.1, foot_x + 0.1, yc + 0.1)
    cell.vias3(foot_x - 0.1, yc - 0.1, foot_x + 0.1, yc + 0.1)
    cell.box("met4", foot_x - 0.27, foot_cap[1] + 4.0, foot_x + 0.27, yc + 0.25)

    # foot switch, gate on en at the bottom, with its substrate tap on the left
    diffusion = (foot_x + 0.145 - 2 * STRIP - 0.15, 1.0, foot_x + 0.145, 5.0)
    cell.box("diff", *diffusion)
    cell.box("nsdm", diffusion[0] - 0.125, diffusion[1] - 0.125, diffusion[2] + 0.125, diffusion[3] + 0.125)
    gate = diffusion[0] + STRIP
    cell.box("poly", gate, 0.185, gate + 0.15, diffusion[3] + 0.13)
    cell.strip_contacts(diffusion[0], 1.0, diffusion[0] + STRIP, 5.0)
    cell.strip_contacts(foot_x - 0.145, 1.0, foot_x + 0.145, 5.0)
    via1_at(foot_x, 3.0)
    substrate = (diffusion[0] - 0.27 - STRIP, diffusion[0] - 0.27)
    cell.box("tap", substrate[0], 1.0, substrate[1], 5.0)
    cell.box("psdm", substrate[0] - 0.125, 0.875, substrate[1] + 0.125, 5.125)
    cell.strip_contacts(substrate[0], 1.0, substrate[1], 5.0)
    cell.box("met1", substrate[0] + 0.015, 1.0, diffusion[0] + STRIP - 0.015, 5.0)

    # vss column from the substrate tap to the ring, joining the foot cap's plate below its capm
    vss_x = (substrate[0] + substrate[1]) / 2
    via_column(vss_x, 1.45, band + ring_width / 2 + 0.16)
    via1_at(vss_x, 2.5)
    via1_at(vss_x, band + ring_width / 2)
    cell.vias2(vss_x - 0.1, 1.6, vss_x + 0.1, 1.8)
    cell.label("met1", "vss", ring[0] + ring_width / 2, band + 5.0)

    # hold switch in its n-well on the far left, drain under the tap column
    tap_x = xs[upper[-1]]
    hold = (tap_x + 0.145 - 2 * STRIP - 0.5, 1.0, tap_x + 0.145, 1.42)
    cell.box("diff", *hold)
    cell.box("psdm", hold[0] - 0.125, hold[1] - 0.125, hold[2] + 0.125, hold[3] + 0.125)
    hold_gate = hold[0] + STRIP
    cell.box("poly", hold_gate, 0.1, hold_gate + 0.5, hold[3] + 0.13)
    cell.strip_contacts(hold[0], hold[1], hold[0] + STRIP, hold[3])
    cell.strip_contacts(tap_x - 0.145, hold[1], tap_x + 0.145, hold[3])
    # 0.41 um wide, so the tap encloses its contacts by 0.12 um across
    well_tap = (hold[0] - 0.585 - 0.41, hold[0] - 0.585)
    cell.box("tap", well_tap[0], 0.85, well_tap[1], 1.57)
    cell.box("nsdm", well_tap[0] - 0.125, 0.725, well_tap[1] + 0.125, 1.695)
    cell.strip_contacts(well_tap[0], 0.85, well_tap[1], 1.57)
    cell.box("nwell", well_tap[0] - 0.2, 0.67, hold[2] + 0.2, 1.75)
    cell.box("met1", 0, 1.05, hold[0] + STRIP - 0.015, 1.37)
    cell.label("met1", "vdd", 0.2, 1.21)

    # en: gate pads on a first-metal bus along the bottom edge
    for xc, pad in ((hold_gate + 0.25, 0.25), (gate + 0.075, 0.135)):
        cell.box("poly", xc - pad, 0.185, xc + pad, 0.515)
        cell.licons(xc - 0.085, 0.265, xc + 0.085, 0.435)
        cell.box("npc", xc - 0.185, 0.165, xc + 0.185, 0.535)
        cell.box("li", xc - 0.085, 0.185, xc + 0.085, 0.515)
        cell.mcons(xc - 0.085, 0.265, xc + 0.085, 0.435)
    cell.box("met1", hold_gate + 0.1, 0.2, gate + 0.22, 0.5)
    cell.label("met1", "en", 12.0, 0.35)

    # tap column from the first strip down to the hold drain, met4 across to xlower's top plate
    # The tap crosses no vout or en metal, and leaves at the left edge.
    via1_at(tap_x, track("bottom", 1.65))
    via_column(tap_x, hold[1], track("bottom", 1.65) + 0.16)
    via1_at(tap_x, 1.21)
    landing = lower[1] + 2.8
    cell.box("met3", tap_x - 0.25, landing - 0.25, tap_x + 0.25, landing + 0.25)
    cell.vias2(tap_x - 0.1, landing - 0.1, tap_x + 0.1, landing + 0.1)
    cell.vias3(tap_x - 0.1, landing - 0.1, tap_x + 0.1, landing + 0.1)
    cell.box("met4", tap_x - 0.3, landing - 0.3, lower[0] + 0.5, landing + 0.3)
    cell.box("met2", 0, 2.4, tap_x, 2.7)
    cell.label("met2", "tap", 0.2, 2.55)

    # level switch beside the top unit's strips, right of the ring, in an n-well on vout with its own n+ tap
    # two 15 um fingers share one upper3 drain, which halves the drain junction whose leakage reaches
    # upper3, with the sources on vout outside and the gates on a bar below
    # the well keeps 0.475 um from the ring's p+ tap and its p+ 0.875 um, over the kit's 0.43 and 0.76 um
    well = (27.4, 12.8, 32.7, 31.0)
    switch_x, switch_y, switch_w, switch_l = 27.8, band, 15.0, 1.5
    sstrips, sgates = finger_row(cell, "p", switch_x, switch_y, switch_w, switch_l, 2)
    smiddle = [snap(x + STRIP / 2) for x in sstrips]
    bypass_y = gate_bar(cell, sgates[0], sstrips[-1], sgates, switch_l, switch_y, False)
    well_tap = (31.94, 13.2, 32.35, switch_y + switch_w)
    wc = (well_tap[0] + well_tap[2]) / 2
    tap_side(cell, "n", *well_tap, (wc - 0.085, well_tap[1] + 0.15, wc + 0.085, well_tap[3] - 0.15))
    cell.box("nwell", *well)

    # shifter pmos pair under the switch in the same well, bypass_b drain left and bypass right
    # the pitch and the nmos pair's below match, so each drain drops straight onto its nmos drain
    # xshiftpb's gate runs up into the switch's gate bar, both being bypass_b
    shift_pitch = 1.29
    pstrips, pgates = finger_row(cell, "p", switch_x, 13.2, 0.42, 1.0, 2, pitch=shift_pitch)
    pmiddle = [snap(x + STRIP / 2) for x in pstrips]
    cell.box("poly", pgates[1], 13.75, pgates[1] + 1.0, bypass_y)
    cross_y = 12.75
    cell.box("poly", pgates[0], cross_y - 0.165, pgates[0] + 1.0, 13.2)
    gate_pad(pgates[0] + 0.5, cross_y)

    # shifter nmos pair below the well, gates on level and level_b, with hvntm over their n+
    # their 0.79 um strips centre each drain under the pmos drain above it
    nstrips, ngates = finger_row(cell, "n", switch_x - 0.25, 10.2, 2.0, 0.5, 2, pitch=shift_pitch)
    nright = snap(nstrips[-1] + shift_pitch - 0.5)
    input_y = 9.825
    for x in ngates:
        cell.box("poly", x, input_y - 0.165, x + 0.5, 10.2)
        gate_pad(x + 0.25, input_y)
    cell.box("hvntm", nstrips[0] - 0.185, 10.2 - 0.185, nright + 0.185, 12.2 + 0.185)
    # one hvi over every thick-oxide device and the well, 0.275 um clear of the ring's tap
    cell.box("hvi", 27.2, input_y - 0.425, 33.0, well[3] + 0.2)

    # bypass_b: drains up to the switch's gate bar, bypass: drains over to xshiftp's gate
    left, middle, right = pmiddle
    cell.box("met1", left - 0.13, 10.2, left + 0.13, bypass_y + 0.13)
    cell.box("met1", left - 0.13, bypass_y - 0.13, sgates[0] + 0.11, bypass_y + 0.13)
    cell.box("met1", right - 0.13, 10.2, right + 0.13, 13.62)
    cell.box("met1", pgates[0] + 0.37, cross_y - 0.13, right + 0.13, cross_y + 0.13)

    # the ring's right side runs on down past the nmos pair as its substrate tap, and takes its source
    ring_tap = (ring[2] - ring_width, 10.0, ring[2], band + ring_width)
    rc = (ring_tap[0] + ring_tap[2]) / 2
    tap_side(cell, "p", *ring_tap, (rc - 0.085, ring_tap[1] + 0.15, rc + 0.085, band - 0.15))
    source_y = 11.2
    via1_at(middle, source_y)
    via1_at(rc, source_y)
    cell.box("met2", rc - 0.16, source_y - 0.16, middle + 0.16, source_y + 0.16)

    # vout: a met2 bar from the vout column across the switch's sources, its well tap and the pmos sources
    vout_y = track("bottom", 1.65)
    cell.box("met2", vout_x - 0.16, vout_y - 0.15, wc + 0.16, vout_y + 0.15)
    for xc in (smiddle[0], smiddle[2], wc):
        via1_at(xc, vout_y)
    via1_at(middle, 13.41)
    cell.box("met2", middle - 0.16, 13.25, middle + 0.16, vout_y)

    # upper3: the bar from the top units rises in met3 to the switch's drain
    drain_x, drain_y = smiddle[1], switch_y + 4.5
    cell.box("met3", upper3_x, upper3_y - 0.25, drain_x + 0.25, upper3_y + 0.25)
    cell.box("met3", drain_x - 0.25, upper3_y - 0.25, drain_x + 0.25, drain_y + 0.25)
    cell.box("met2", drain_x - 0.25, drain_y - 0.25, drain_x + 0.25, drain_y + 0.25)
    cell.vias2(drain_x - 0.1, drain_y - 0.1, drain_x + 0.1, drain_y + 0.1)
    via1_at(drain_x, drain_y)

    # shifter loads below the shifter, their bottom plates on vss and joined to the foot cap's
    # each top plate rises in met4 straight up to its drain column
    loads = [(24.9, foot_cap[1]), (30.3, foot_cap[1])]
    for x, y in loads:
        mim_cap(cell, x, y, 4.5)
    cell.box("met3", foot_cap[0] + 4.8, foot_cap[1] - 0.3, loads[1][0] + 4.8, foot_cap[1] + 4.8)
    load_y = 10.7
    for (x, y), xc in zip(loads, (left, right)):
        pad_to_met4(xc, load_y)
        cell.box("met4", xc - 0.25, y + 4.0, xc + 0.25, load_y)

    # level inverter over the second load, in its own n-well on vdd, over 2 um from the hvi well
    # the n+ tap sits between the two devices, beside the pmos source
    inverter_y = 7.4
    ptap = (32.85, inverter_y, 33.26, inverter_y + 0.42)
    pins_n, n_right = logic_device(cell, "n", 33.6, inverter_y, 0.42, 0.15, 1.0)
    itap = (35.7, 6.9, 36.11, inverter_y + 0.42)
    pins_p, p_right = logic_device(cell, "p", 36.4, inverter_y, 0.42, 0.15, 1.0)
    for kind, box in (("p", ptap), ("n", itap)):
        cell.box("tap", *box)
        cell.box("psdm" if kind == "p" else "nsdm", box[0] - 0.125, box[1] - 0.125, box[2] + 0.125, box[3] + 0.125)
        cell.strip_contacts(*box)
    cell.box("nwell", 35.52, 6.72, snap(p_right + 0.18), inverter_y + 0.6)
    # one n implant over the nmos and the tap, which would otherwise stand 0.28 um apart
    cell.box("nsdm", n_right, inverter_y - 0.125, itap[0], itap[3] + 0.125)
    n_source, p_source = pins_n["source"][0], pins_p["source"][0]
    n_drain, p_drain = pins_n["drain"][0], pins_p["drain"][0]
    icx = (itap[0] + itap[2]) / 2
    cell.box("met1", (ptap[0] + ptap[2]) / 2 - 0.13, inverter_y + 0.05, n_source + 0.13, inverter_y + 0.37)
    cell.box("met1", icx - 0.13, inverter_y + 0.05, p_source + 0.13, inverter_y + 0.37)

    # inverter vss, the nmos source down onto a tab of the loads' plate
    cell.box("met1", n_source - 0.13, 6.85, n_source + 0.13, inverter_y)
    stack(cell, n_source, 7.05)
    cell.box("met3", n_source - 0.25, loads[1][1] + 4.7, n_source + 0.25, 7.215)

    # vdd: a met2 track along the bottom edge from the hold's vdd bar to the inverter's n+ tap
    vdd_y = (0.1, 0.45)
    cell.box("met2", 0.15, vdd_y[0], icx + 0.15, vdd_y[1])
    cell.box("met2", 0.14, vdd_y[0], 0.46, 1.37)
    via1_at(0.3, 1.21)
    cell.box("met2", icx - 0.16, vdd_y[0], icx + 0.16, 7.26)
    via1_at(icx, 7.1)

    # level: both inverter gates and xshiftn's gate on one first-metal line
    level_y = pins_n["gate"][1] + 0.145
    cell.box("met1", ngates[0] + 0.12, level_y - 0.15, pins_p["gate"][0] + 0.2, level_y + 0.15)
    cell.box("met1", ngates[0] + 0.12, level_y - 0.15, ngates[0] + 0.38, input_y)
    cell.label("met1", "level", pins_p["gate"][0], level_y)

    # level_b: both drains on met2, then over to xshiftnb's gate
    output_y = inverter_y + 0.21
    for xc in (n_drain, p_drain):
        via1_at(xc, output_y)
    cell.box("met2", n_drain - 0.16, output_y - 0.16, p_drain + 0.16, output_y + 0.16)
    cell.box("met2", n_drain - 0.16, output_y - 0.16, n_drain + 0.16, 9.46)
    level_b_x = ngates[1] + 0.25
    cell.box("met2", level_b_x - 0.16, 9.14, n_drain + 0.16, 9.46)
    cell.box("met2", level_b_x - 0.16, 9.14, level_b_x + 0.16, input_y + 0.16)
    via1_at(level_b_x, input_y)
    return cell


def main():
    return pump.write_cells((draw_divider, draw_comparator))


if __name__ == "__main__":
    sys.exit(main())
