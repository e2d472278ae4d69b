import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import rail  # noqa: E402

FIGURE = re.compile(r"^(\w+)\s+=\s+([-+0-9.eE]+)")

T_ENABLE = 1e-6

# the loop bench's two rails ramp through the trip at these slopes (V/s)
RAMP_FAST = 1e6
RAMP_SLOW = 0.05e6


def simulate(name, title, body):
    """Runs one deck in the run folder and returns the figures that it printed."""
    folder = Path(os.environ["SIGNOFF_DIR"])
    deck = folder / f"{name}.sp"
    includes = [os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                ROOT / "cells" / "kavra_core.sp", ROOT / "cells" / "kavra.sp"]
    text = [f"kavra model: {title}"] + [f".include {path}" for path in includes] + [body, ".end", ""]
    deck.write_text("\n".join(text))
    log = folder / f"{name}.log"
    with open(log, "w") as output:
        status = subprocess.run(["ngspice", "-b", str(deck)], stdout=output, stderr=subprocess.STDOUT,
                                cwd=folder).returncode
    text = log.read_text()
    if status != 0 or re.search(r"^\s*error", text, re.IGNORECASE | re.MULTILINE):
        sys.exit(f"model: ngspice failed on {deck}, see {log}")
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def need(figures, names, deck):
    missing = [name for name in names if name not in figures or not math.isfinite(figures[name])]
    if missing:
        sys.exit(f"model: {deck} did not print {', '.join(missing)}")
    return [figures[name] for name in names]


def load_lines(node):
    """The macro's load capacitors, as the top netlist places them on vout."""
    lines = []
    for line in (ROOT / "cells" / "kavra.sp").read_text().splitlines():
        if line.startswith("xload"):
            words = line.split()
            lines.append(" ".join([words[0] + "_" + node, node, "vss"] + words[3:]))
    if not lines:
        sys.exit("model: no load capacitors found in cells/kavra.sp")
    return lines


# pump: charge per edge and held currents of each stage against its lift
# Each point holds v1 and vout with sources at equal stage lifts, so stage 2's intake from v1
# equals its delivery to vout, and stage 1's delivery is what v1's source takes plus that.
# run falls at 1.6 us, and the currents with no edge fired (bleed, switch and junction leakage)
# are read at the same lifts. A last point with the clock held ramps both nodes for their
# capacitance.
def pump():
    lifts = [k * rail.LIFT_STEP for k in range(rail.LIFT_POINTS)]
    lines = ["vdd vdd 0 {vdd}", "vss vss 0 0",
             "vclock clock_source 0 pulse(0 {vdd} 0 1n 1n {0.5/fclk-1n} {1/fclk})",
             "vrun run_source 0 pwl(0 {vdd} 1.6u {vdd} 1.601u 0)"]
    saves = []
    for k, lift in enumerate(lifts):
        lines += [f"rclock{k} clock_source clk{k} 1k", f"rrun{k} run_source run{k} 1k", f"rready{k} vdd ready{k} 1k",
                  f"xclock{k} clk{k} run{k} vss pa{k} pb{k} vdd vss kavra_clockgen",
                  f"xcore{k} pa{k} pb{k} pa{k} pb{k} ready{k} vss out{k} vdd vss kavra_core",
                  f"vmid{k} xcore{k}.v1 0 {{vdd+{lift:.3f}}}",
                  f"vout{k} out{k} 0 {{vdd+{2 * lift:.3f}}}"]
        saves += [f"i(vmid{k})", f"i(vout{k})"]

    # held clock, both nodes ramped from 0.6 v of lift a stage, 0.5 and 1 v/us
    lines += ["rclockc clock_source clkc 1k", "rrunc vss runc 1k", "rreadyc vdd readyc 1k",
              "xclockc clkc runc vss pac pbc vdd vss kavra_clockgen",
              "xcorec pac pbc pac pbc readyc vss outc vdd vss kavra_core",
              "vmidc xcorec.v1 0 pwl(0 {vdd+0.6} 0.8u {vdd+0.6} 1.6u {vdd+1.0})",
              "voutc outc 0 pwl(0 {vdd+1.2} 0.8u {vdd+1.2} 1.6u {vdd+2.0})",
              "cgatesc outc 0 2p"] + load_lines("outc")
    saves += ["i(vmidc)", "i(voutc)"]

    control = [".save " + " ".join(saves), ".control", "set num_threads=1", "tran 1n 2.1u"]
    names = []
    for k in range(len(lifts)):
        control += [f"meas tran mid{k} avg i(vmid{k}) from=0.6u to=1.6u",
                    f"meas tran out{k} avg i(vout{k}) from=0.6u to=1.6u",
                    f"meas tran mid_hold{k} avg i(vmid{k}) from=1.8u to=2.1u",
                    f"meas tran out_hold{k} avg i(vout{k}) from=1.8u to=2.1u"]
        names += [f"mid{k}", f"out{k}", f"mid_hold{k}", f"out_hold{k}"]
    control += ["meas tran ramp_mid avg i(vmidc) from=1.1u to=1.5u",
                "meas tran ramp_out avg i(voutc) from=1.1u to=1.5u",
                "print " + " ".join(names), "print ramp_mid ramp_out", ".endc"]
    figures = simulate("pump", "stage charge per edge and held currents against the lift, and the node capacitances",
                       "\n".join(lines + control))

    fclk = float(os.environ["SIGNOFF_FCLK"])
    tables = dict(stage1_charge=[], stage2_charge=[], v1_hold=[], out_hold=[])
    for k in range(len(lifts)):
        mid, out, mid_hold, out_hold = need(figures, [f"mid{k}", f"out{k}", f"mid_hold{k}", f"out_hold{k}"], "pump")
        tables["stage2_charge"].append((out - out_hold) / (2 * fclk))
        tables["stage1_charge"].append((mid - mid_hold + out - out_hold) / (2 * fclk))
        tables["v1_hold"].append(mid_hold)
        tables["out_hold"].append(out_hold)

    # halfway through the measured part of the ramp both lifts are 0.85 v
    ramp_mid, ramp_out = need(figures, ["ramp_mid", "ramp_out"], "pump")
    c_v1 = (rail.lookup(tables["v1_hold"], 0.85) - ramp_mid) / 0.5e6
    c_out = (rail.lookup(tables["out_hold"], 0.85) - ramp_out) / 1e6
    return dict(tables, c_v1=c_v1, c_out=c_out)


# loop: ready delay, static trip, loop delay and divider current
# Copy a ramps the rail at 1 v/us, about the start-up slope, copy b at 0.05 v/us through the trip.
def loop():
    # the fast ramp starts from the supply, so its end follows it to keep the slope
    ramp_end = 4.5e-6 + (3.4 - float(os.environ["SIGNOFF_VDD"])) / RAMP_FAST
    lines = ["vdd vdd 0 {vdd}", "vss vss 0 0",
             f"venable enable_source 0 pwl(0 0 {T_ENABLE} 0 {T_ENABLE + 1e-9} {{vdd}})",
             "vreference reference_source 0 {vref}",
             f"vraila raila_source 0 pwl(0 {{vdd}} 4.5u {{vdd}} {ramp_end:.6g} 3.4)",
             "vrailb railb_source 0 pwl(0 {vdd} 4.5u {vdd} 5u 2.9 5.5u 2.9 9.5u 3.1)"]
    for copy in "ab":
        lines += [f"renable{copy} enable_source en{copy} 1k",
                  f"rreference{copy} reference_source vref{copy} 10k",
                  f"rrail{copy} rail{copy}_source vout{copy} 1k", f"crail{copy} vout{copy} 0 22p",
                  f"xdivider{copy} vout{copy} tap{copy} en{copy} vss vdd vss kavra_divider",
                  f"xcomparator{copy} tap{copy} vref{copy} en{copy} trip{copy} run{copy} ready{copy} vdd vss"
                  " kavra_comparator",
                  f"ctap{copy} tap{copy} 0 3f", f"ctrip{copy} trip{copy} 0 20f", f"crun{copy} run{copy} 0 15f"]
    control = [".save v(ena) v(runa) v(tripa) v(tripb) v(vouta) v(voutb) i(vrailb)", ".control",
               "set num_threads=1", "tran 2n 9.6u", "let half = {vdd}/2",
               "meas tran enable_time when v(ena)=$&half rise=1",
               "meas tran run_time when v(runa)=$&half rise=1",
               "meas tran trip_fast when v(tripa)=$&half rise=1",
               "meas tran trip_slow when v(tripb)=$&half rise=1",
               "meas tran vout_fast find v(vouta) at=$&trip_fast",
               "meas tran vout_slow find v(voutb) at=$&trip_slow",
               "meas tran divider_current avg i(vrailb) from=5.2u to=5.5u",
               "print enable_time run_time vout_fast vout_slow divider_current", ".endc"]
    figures = simulate("loop", "ready delay, trip level and loop delay of the divider and comparator",
                       "\n".join(lines).replace("{vdd}", os.environ["SIGNOFF_VDD"]) + "\n"
                       + "\n".join(control).replace("{vdd}", os.environ["SIGNOFF_VDD"]))
    enable_time, run_time, vout_fast, vout_slow, divider_current = need(
        figures, ["enable_time", "run_time", "vout_fast", "vout_slow", "divider_current"], "loop")
    t_delay = (vout_fast - vout_slow) / (RAMP_FAST - RAMP_SLOW)
    return dict(t_ready=run_time - enable_time, v_trip=vout_slow - RAMP_SLOW * t_delay, t_delay=t_delay,
                r_div=2.9 / -divider_current)


# the whole circuit from rest to its first trip
def transistors():
    vdd = float(os.environ["SIGNOFF_VDD"])
    body = f"""
vdd vdd 0 {{vdd}}
vss vss 0 0
vclock clock_source 0 pulse(0 {{vdd}} 0 1n 1n {{0.5/fclk-1n}} {{1/fclk}})
rclock clock_source clk 1k
venable enable_source 0 pwl(0 0 {T_ENABLE} 0 {T_ENABLE + 1e-9} {{vdd}})
renable enable_source en 1k
vreference reference_source 0 {{vref}}
rreference reference_source vref 10k
vlevel level 0 0
xkavra vdd vss clk en level vref vout trip kavra
cgates vout 0 2p
iload vout 0 {{iload}}
.save v(en) v(trip) v(vout) v(xkavra.xcore.v1)
.control
set num_threads=1
stop when v(trip) > {0.9 * vdd}
tran 1n 16u
let half = {vdd / 2}
meas tran enable_time when v(en)=$&half rise=1
meas tran trip_time when v(trip)=$&half rise=1
let startup_transistors = trip_time - enable_time
print startup_transistors
wrdata startup.txt v(vout) v(xkavra.xcore.v1)
.endc"""
    figures = simulate("startup", "whole circuit from rest to the first trip", body)
    return need(figures, ["startup_transistors"], "startup")[0]


def main():
    corner = os.environ["SIGNOFF_CORNER"]
    values = dict(vdd=float(os.environ["SIGNOFF_VDD"]), fclk=float(os.environ["SIGNOFF_FCLK"]),
                  iload=float(os.environ["SIGNOFF_ILOAD"]))
    values.update(loop())
    values.update(pump())
    parameters = rail.Parameters(**values)
    rail.write(Path(os.environ["SIGNOFF_DIR"]) / "rail.params", parameters,
               f"rail model parameters at corner {corner}, written by benches/model.py from its block simulations")

    run = rail.startup(parameters, T_ENABLE, 40e-6, clock_delay=0.0)
    predicted = run.startup
    if not math.isfinite(predicted):
        sys.exit("model: the model never tripped within 40 us")
    with open(Path(os.environ["SIGNOFF_DIR"]) / "model.txt", "w") as trace:
        for time, v1, vout in zip(run.times, run.v1, run.vout):
            trace.write(f"{time:.6e} {vout:.6f} {v1:.6f}\n")
    measured = transistors()

    for name in rail.SCALARS:
        print(f"{name} = {getattr(parameters, name):.6g}")
    print(f"loop_delay_ns = {parameters.t_delay * 1e9:.3f}")
    print(f"startup_model_us = {predicted * 1e6:.4f}")
    print(f"startup_transistors_us = {measured * 1e6:.4f}")
    print(f"startup_error_pct = {abs(predicted - measured) / measured * 100:.3f}")


if __name__ == "__main__":
    main()
