"""Cross-coupled stage model after "Complex model description and main capacitor sizing
for the cross-coupled charge pump synthesis process", applied to kavra_stage."""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy
from scipy.integrate import solve_ivp
from scipy.optimize import brentq

import kit

ROOT = Path(__file__).resolve().parent.parent

Q = 1.60219e-19
EPS0 = 8.85418e-12
EPSSI = 1.03594e-10
KBOQ = 8.617087e-5
MIN_EXP = 1.713908431e-15


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    passives: str


CORNERS = (
    Corner("tt", "tt", 1.8, 27.0, "nom"),
    Corner("slow", "ss", 1.62, -40.0, "high"),
    Corner("fast", "ff", 1.98, 105.0, "low"),
)


def instances(cell):
    found = {}
    for line in kit.logical_lines(ROOT / "cells" / f"{cell}.sp"):
        if line[0] in "xdc" and "=" in line:
            words = line.split("=")[0].split()[:-1]
            values = kit.assignments(line[line.index(words[-1]) + len(words[-1]):])
            found[words[0]] = (words[1:-1], words[-1], {key: float(value) for key, value in values.items()})
    if not found:
        raise kit.KitError(f"cells/{cell}.sp: no devices read")
    return found


def theta(x):
    # bsim4's short-channel roll-off shape, 1 / (2 (cosh x - 1))
    exponential = math.exp(x)
    return exponential / ((exponential - 1) ** 2 + 2 * exponential * MIN_EXP)


def junction_charge(c0, potential, grading, reverse):
    # depletion charge of a junction at a reverse voltage, straight on past 0.8 pb forward
    knee = -0.8 * potential
    if reverse < knee:
        slope = c0 / (1 + knee / potential) ** grading
        return junction_charge(c0, potential, grading, knee) + slope * (reverse - knee)
    return c0 * potential / (1 - grading) * ((1 + reverse / potential) ** (1 - grading) - 1)


class Switch:
    """One MOSFET of the stage from its kit bin, in magnitudes (nmos sense)."""

    def __init__(self, device, sizes, scope, temp):
        card = kit.mosfet(device, sizes["l"], sizes["w"], int(sizes["nf"]), scope)
        self.card = card
        self.nf = card["nf"]
        self.width = sizes["w"] * 1e-6
        self.cox = card["epsrox"] * EPS0 / card["toxe"]
        self.length_cv = card["l_drawn"] - 2 * card["dlc"]
        self.width_cv = (card["w_finger"] - 2 * card["dwc"]) * self.nf
        self.vth = self.threshold(temp)

        # bsim4 adds the fringe to the overlap
        self.c_source_overlap = (card["cgso"] + card["cf"]) * self.width_cv
        self.c_drain_overlap = (card["cgdo"] + card["cf"]) * self.width_cv
        self.c_bulk_overlap = card["cgbo"] * self.length_cv * self.nf

        # drain junction, perimeter without the gate edge (permod 1)
        area, perimeter = sizes["ad"] * 1e-12, sizes["pd"] * 1e-6
        self.drain_parts = (
            (card.get_default("cjd", "cjs") * area, card.get_default("pbd", "pbs"), card.get_default("mjd", "mjs")),
            (card.get_default("cjswd", "cjsws") * max(perimeter - self.width, 0.0),
             card.get_default("pbswd", "pbsws"), card.get_default("mjswd", "mjsws")),
            (card.get_default("cjswgd", "cjswgs") * self.width,
             card.get_default("pbswgd", "pbswgs"), card.get_default("mjswgd", "mjswgs")),
        )

        mobility = card["u0"] * ((temp + 273.15) / (card["tnom"] + 273.15)) ** card["ute"]
        self.beta = mobility * self.cox * card["weff"] * self.nf / card["leff"]

    def threshold(self, temp, vds=0.05):
        # bsim4 threshold at vbs = 0, since every switch has its body at its own source rail
        card = self.card
        tnom = card["tnom"] + 273.15
        vtm0 = KBOQ * tnom
        gap = 1.16 - 7.02e-4 * tnom ** 2 / (tnom + 1108.0)
        intrinsic = 1.45e10 * (tnom / 300.15) ** 1.5 * math.exp(21.5565981 - gap / (2 * vtm0))
        phi = vtm0 * math.log(card["ndep"] / intrinsic) + card["phin"] + 0.4
        built_in = vtm0 * math.log(card["nsd"] * card["ndep"] / intrinsic ** 2)
        depletion = math.sqrt(2 * EPSSI / (Q * card["ndep"] * 1e6)) * math.sqrt(phi)
        length = math.sqrt(EPSSI / (card["epsrox"] * EPS0) * card["toxe"]) * math.sqrt(depletion)
        leff, weff = card["leff"], card["weff"]
        k1ox = card["k1"] * card["toxe"] / card["toxm"]

        short = card["dvt0"] * theta(card["dvt1"] * leff / length) * (built_in - phi)
        narrow = card["dvt0w"] * theta(card["dvt1w"] * weff * leff / length) * (built_in - phi)
        narrow_shift = card["k3"] * card["toxe"] * phi / (weff + card["w0"])
        pocket = k1ox * (math.sqrt(1 + card["lpe0"] / leff) - 1) * math.sqrt(phi)
        temperature = (card["kt1"] + card["kt1l"] / leff) * ((temp + 273.15) / tnom - 1)
        eta = card["eta0"]
        if eta < 1e-4:
            eta = (2e-4 - eta) / (3 - 2e4 * eta)
        dibl = eta * theta(card["dsub"] * leff / length) * vds
        return (card["type"] * (card["vth0"] + card["delvto"]) + (k1ox - card["k1"]) * math.sqrt(phi)
                - short - narrow + narrow_shift + pocket + temperature - dibl)

    def gate_charge(self, vgb, vds):
        """Ward's piecewise gate charge (capmod 0), gate to body vgb, without overlaps."""
        cox_wl = self.cox * self.width_cv * self.length_cv
        k1 = self.card["k1"]

        def depletion(v):
            return cox_wl * k1 ** 2 / 2 * (math.sqrt(1 + 4 * v / k1 ** 2) - 1)

        drive = vgb - self.card["vfbcv"]
        if drive <= 0:
            return cox_wl * drive
        overdrive = vgb - self.vth
        if overdrive <= 0:
            return depletion(drive)
        # inversion on top of the depletion charge held at threshold
        vds = min(abs(vds), overdrive)
        inversion = cox_wl * (overdrive - vds / 2 + vds ** 2 / (12 * (overdrive - vds / 2)))
        return depletion(self.vth - self.card["vfbcv"]) + inversion

    def drain_charge(self, reverse):
        return sum(junction_charge(c0, potential, grading, reverse)
                   for c0, potential, grading in self.drain_parts)

    def current(self, high, low, gate_drive_high, gate_drive_low):
        # square law, symmetric in source and drain, positive from high to low
        return self.beta / 2 * (max(gate_drive_high - self.vth, 0.0) ** 2
                                - max(gate_drive_low - self.vth, 0.0) ** 2)


class Stage:
    def __init__(self, corner, kit_name="sky130A"):
        self.corner = corner
        scope = kit.corner_scope(corner.process, corner.passives, kit_name)
        devices = instances("kavra_stage")
        self.nmos = Switch(devices["xmna"][1], devices["xmna"][2], scope, corner.temp)
        self.pmos = Switch(devices["xmpa"][1], devices["xmpa"][2], scope, corner.temp)
        self.c_pump = sum(kit.mim_capacitance(values["w"], values["l"], scope)
                          for nodes, model, values in devices.values()
                          if model.endswith("cap_mim_m3_1") and nodes[0] == "a")

        # well junctions at the stage ports, areas from the drawn stage
        wells = instances("kavra_core")
        self.wells = {}
        for name, device in (("dpw2", "sky130_fd_pr__model__parasitic__diode_pw2dn"),
                             ("dsub2", "sky130_fd_pr__model__parasitic__diode_ps2dn")):
            card = kit.diode(device, scope, kit_name)
            values = wells[name][2]
            self.wells[name] = ((card["cj"] * values["area"], card["pb"], card["mj"]),
                                (card["cjsw"] * values["pj"], card["php"], card["mjsw"]))

        load = instances("kavra")
        self.c_load_cells = sum(kit.mim_capacitance(values["w"], values["l"], scope)
                                for name, (nodes, model, values) in load.items()
                                if name.startswith("xload"))

    # pump-stage capacitances, equations 1 to 5

    def node_charge(self, va, vb, v_in, v_out):
        """Charge on pump node a besides its capacitor, with b the opposite node."""
        n, p = self.nmos, self.pmos
        charge = n.drain_charge(va - v_in) - p.drain_charge(v_out - va)
        charge += (n.c_drain_overlap + p.c_drain_overlap) * (va - vb)

        # gates of the other pair, nmos body at in, pmos body at out
        charge += n.gate_charge(va - v_in, vb - v_in)
        charge += (n.c_source_overlap + n.c_bulk_overlap) * (va - v_in) + n.c_drain_overlap * (va - vb)
        charge -= p.gate_charge(v_out - va, v_out - vb)
        charge += (p.c_source_overlap + p.c_bulk_overlap) * (va - v_out) + p.c_drain_overlap * (va - vb)
        return charge

    def well_capacitance(self, lift, v_out):
        """Small-signal capacitances (equation 1) of the wells: p-well to deep n-well, deep n-well to substrate."""
        def slope(parts, reverse, step=1e-3):
            return sum(junction_charge(c0, pb, m, reverse + step) - junction_charge(c0, pb, m, reverse - step)
                       for c0, pb, m in parts) / (2 * step)
        return slope(self.wells["dpw2"], lift), slope(self.wells["dsub2"], v_out)

    def port_capacitances(self, v_in, v_out):
        """Equations 2 and 3 for this stage: self-capacitances of in and out to ground."""
        lift = v_out - v_in
        pwell, substrate = self.well_capacitance(lift, v_out)
        step = 1e-3
        drains_in = 2 * (self.nmos.drain_charge(step) - self.nmos.drain_charge(-step)) / (2 * step)
        drains_out = 2 * (self.pmos.drain_charge(lift + step) - self.pmos.drain_charge(lift - step)) / (2 * step)
        return pwell + drains_in, pwell + substrate + drains_out

    def lift_ratio(self, v_in, v_out, c_pump=None):
        """k = C / (C + top-plate parasitics), from the charge node a takes on its rising edge."""
        c_pump = self.c_pump if c_pump is None else c_pump
        vdd = self.corner.vdd
        top = max(self.pmos.vth, v_out - v_in)
        start = self.node_charge(v_in, v_in + top, v_in, v_out)

        def balance(rise):
            return c_pump * (vdd - rise) - (self.node_charge(v_in + rise, v_in, v_in, v_out) - start)

        rise = brentq(balance, 1e-6, vdd)
        return rise / vdd, c_pump * (vdd - rise) / rise

    # threshold-limited transfer

    def edge_charge(self, k, lift, c_pump=None):
        """Charge moved by one plate edge: the delivering pmos is gated by the opposite node at in,
        so the node stops at in + |vtp| while the lift is below |vtp|."""
        c_pump = self.c_pump if c_pump is None else c_pump
        return c_pump * (k * self.corner.vdd - max(self.pmos.vth, lift))

    # last stage, equations 7 and 8

    def initial_state(self, k, v_in, v_low):
        """Equation 8: node a lifted from in, node b fallen from where it stopped, output at V_oA - V_r/2."""
        rise = k * self.corner.vdd
        return [v_in + rise, v_in + max(self.pmos.vth, v_low - v_in) - rise, v_low]

    def half_period(self, state, v_in, r_load, c_load, c_parasitic, fclk):
        c_node = self.c_pump + c_parasitic
        n, p = self.nmos, self.pmos

        def equations(time, values):
            va, vb, vz = values
            delivered = p.current(va, vz, va - vb, vz - vb)
            taken = n.current(v_in, vb, va - vb, va - v_in)
            load = vz / r_load if r_load else 0.0
            return [-delivered / c_node, taken / c_node, (delivered - load) / c_load]

        return solve_ivp(equations, (0.0, 0.5 / fclk), state, method="LSODA",
                         rtol=1e-9, atol=1e-9, dense_output=True)

    def period(self, v_low, v_in, r_load, c_load, fclk):
        """One clock period from the state of equation 8: a delivers, then b."""
        k, c_parasitic = self.lift_ratio(v_in, max(v_low, v_in))
        rise = k * self.corner.vdd
        first = self.half_period(self.initial_state(k, v_in, v_low), v_in, r_load, c_load, c_parasitic, fclk)
        va, vb, vz = first.y[:, -1]
        second = self.half_period([vb + rise, va - rise, vz], v_in, r_load, c_load, c_parasitic, fclk)
        times = numpy.linspace(0.0, 0.5 / fclk, 401)
        output = numpy.concatenate([first.sol(times)[2], second.sol(times)[2][1:]])
        return output

    def steady_state(self, v_in, r_load, c_load, fclk, periods=400):
        """Every edge fired: the output low point that repeats after one period, then its average and ripple."""
        if r_load:
            ceiling = v_in + self.corner.vdd
            v_low = brentq(lambda low: self.period(low, v_in, r_load, c_load, fclk)[-1] - low, v_in, ceiling,
                           xtol=1e-7)
            output = self.period(v_low, v_in, r_load, c_load, fclk)
        else:
            v_low = v_in
            for _ in range(periods):
                output = self.period(v_low, v_in, r_load, c_load, fclk)
                if abs(output[-1] - v_low) < 1e-7:
                    break
                v_low = output[-1]
            else:
                raise RuntimeError("no-load output did not settle")
        return float(numpy.mean(output)), float(numpy.ptp(output))

    def fired_edge(self, v_start, v_in, r_load, c_load, fclk):
        """Output step of one edge that the pulse-skip gate passes at v_start."""
        k, c_parasitic = self.lift_ratio(v_in, v_start)
        solution = self.half_period(self.initial_state(k, v_in, v_start), v_in, r_load, c_load, c_parasitic, fclk)
        return float(numpy.max(solution.y[2]) - v_start)
