#!/usr/bin/env python3
"""Sizing of the cross-coupled pump after "Complex model description and main capacitor sizing
for the cross-coupled charge pump synthesis process". load-cap runs on a python with no scipy."""

import argparse
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

# kavra operating point
VOUT = 3.0
ILOAD = 4e-6
FCLK = 10e6
RIPPLE_LIMIT = 0.150
RIPPLE_TARGET = 0.080
DIVIDER = 5e6
BLEED = 10e6
LOAD_SWITCH_GATES = 2e-12
# half the stage current is left to charge the rail at start-up
MARGIN = 2.0


def ripple(v_average, r_load, c_load, fclk):
    """Equation 11: the output decays for half a period from V_oA + V_r/2."""
    decay = math.exp(-1.0 / (2 * fclk * r_load * c_load))
    return 2 * v_average * (1 - decay) / (1 + decay)


def load_capacitance(v_average, i_load, v_ripple, fclk):
    """Equation 12 with R_L = V_oA / I_L."""
    r_load = v_average / i_load
    return 1.0 / (fclk * 2 * r_load * math.log((2 * v_average + v_ripple) / (2 * v_average - v_ripple)))


def load_cap(arguments):
    names = ("vout", "iload", "ripple", "fclk")
    missing = [f"--{name}" for name in names if getattr(arguments, name) is None]
    if missing:
        sys.exit(f"size.py load-cap: error: missing {', '.join(missing)}")
    values = {}
    for name in names:
        text = getattr(arguments, name)
        try:
            values[name] = float(text)
        except ValueError:
            sys.exit(f"size.py load-cap: error: --{name} is not a number: {text}")
        if not values[name] > 0 or math.isinf(values[name]):
            sys.exit(f"size.py load-cap: error: --{name} must be positive and finite, got {text}")
    if values["ripple"] >= 2 * values["vout"]:
        sys.exit("size.py load-cap: error: --ripple must be below twice --vout")
    c_load = load_capacitance(values["vout"], values["iload"], values["ripple"], values["fclk"])
    print(f"c_load_pf = {c_load * 1e12:.3f}")


def pump(arguments):
    from scipy.optimize import brentq
    import stage

    drawn = stage.Stage(stage.CORNERS[0]).c_pump
    rows = []
    for corner in stage.CORNERS:
        pump_stage = stage.Stage(corner)
        vdd = corner.vdd

        # equal lifts in regulation
        lift = (VOUT - vdd) / 2
        v1 = vdd + lift
        k, c_parasitic = pump_stage.lift_ratio(v1, VOUT)
        top = max(pump_stage.pmos.vth, lift)
        c_in, c_out = pump_stage.port_capacitances(v1, VOUT)

        needed = ILOAD + VOUT / DIVIDER + lift / BLEED
        delivered = 2 * FCLK * pump_stage.edge_charge(k, lift)

        def shortfall(c_pf):
            c_pump = c_pf * 1e-12
            return 2 * FCLK * c_pump * (c_pump / (c_pump + c_parasitic) * vdd - top) - MARGIN * needed

        c_needed = brentq(shortfall, 1e-3, 100.0, xtol=1e-6) * 1e-12 if vdd > top else math.nan

        # load capacitor: equation 12, and one fired edge through equation 7
        i_output = ILOAD + VOUT / DIVIDER
        r_load = VOUT / i_output
        c_load = pump_stage.c_load_cells + LOAD_SWITCH_GATES + c_out
        step = pump_stage.fired_edge(VOUT, v1, r_load, c_load, FCLK)
        edge = step * c_load
        average, swing = pump_stage.steady_state(v1, r_load, c_load, FCLK)

        rows.append({
            "supply (V)": vdd,
            "temperature (C)": corner.temp,
            "|Vtp| of the pfet bin (V)": pump_stage.pmos.vth,
            "Vtn of the nfet bin (V)": pump_stage.nmos.vth,
            "C a node in the cells (pF)": pump_stage.c_pump * 1e12,
            "top-plate parasitic (pF)": c_parasitic * 1e12,
            "k": k,
            "stage input capacitance (pF)": c_in * 1e12,
            "stage output capacitance (pF)": c_out * 1e12,
            "lift a stage (V)": lift,
            "stage current with the cells (uA)": delivered * 1e6,
            "current needed (uA)": needed * 1e6,
            f"C a node needed, margin {MARGIN:g} (pF)": c_needed * 1e12,
            "same, as drawn at nominal capacitance (pF)": c_needed / pump_stage.c_pump * drawn * 1e12,
            "load in the cells and benches (pF)": c_load * 1e12,
            "step of one fired edge at 3.0 V (mV)": step * 1e3,
            "C_L for one edge in 150 mV (pF)": edge / RIPPLE_LIMIT * 1e12,
            "C_L for one edge in 80 mV (pF)": edge / RIPPLE_TARGET * 1e12,
            "C_L of equation 12 at 150 mV (pF)": load_capacitance(VOUT, i_output, RIPPLE_LIMIT, FCLK) * 1e12,
            "C_L of equation 12 at 80 mV (pF)": load_capacitance(VOUT, i_output, RIPPLE_TARGET, FCLK) * 1e12,
            "every edge, v1 held: average (V)": average,
            "every edge, v1 held: ripple (mV)": swing * 1e3,
            "ripple of equation 11 at that average (mV)": ripple(average, average / i_output, c_load, FCLK) * 1e3,
        })

    width = max(len(label) for label in rows[0])
    print(f"{'':{width}}" + "".join(f"{corner.name:>10}" for corner in stage.CORNERS))
    for label in rows[0]:
        print(f"{label:{width}}" + "".join(f"{row[label]:>10.3f}" for row in rows))


class Parser(argparse.ArgumentParser):
    def error(self, message):
        sys.exit(f"{self.prog}: error: {message}")


def main(argv=None):
    parser = Parser(prog="size.py", description="Sizing of the Kavra charge pump.")
    commands = parser.add_subparsers(dest="command", required=True, parser_class=Parser)
    bound = commands.add_parser("load-cap", help="load capacitor of equation 12, in pF")
    for name, unit in (("vout", "V"), ("iload", "A"), ("ripple", "V"), ("fclk", "HZ")):
        bound.add_argument(f"--{name}", metavar=unit)
    bound.set_defaults(run=load_cap)
    sizing = commands.add_parser("pump", help="C a node and C_L at each corner (needs scipy)")
    sizing.set_defaults(run=pump)
    arguments = parser.parse_args(argv)
    arguments.run(arguments)


if __name__ == "__main__":
    main()
