import math
from dataclasses import dataclass

# lifts at which the model bench measures each stage's charge per edge
LIFT_STEP = 0.2
LIFT_POINTS = 7

# Euler step between edges, the same as the real-number model's time step
STEP = 1e-9

SCALARS = ("vdd", "fclk", "iload", "t_ready", "v_trip", "t_delay", "c_v1", "c_out", "r_div")
TABLES = ("stage1_charge", "stage2_charge", "v1_hold", "out_hold")


@dataclass
class Parameters:
    vdd: float
    fclk: float
    iload: float
    t_ready: float
    v_trip: float
    t_delay: float
    c_v1: float
    c_out: float
    r_div: float
    stage1_charge: list
    stage2_charge: list
    v1_hold: list
    out_hold: list


def read(path):
    values = {}
    with open(path) as source:
        for number, line in enumerate(source, 1):
            words = line.split()
            if not words or words[0].startswith("#"):
                continue
            name, numbers = words[0], words[1:]
            if name not in SCALARS + TABLES:
                raise ValueError(f"{path}:{number}: unknown parameter {name}")
            size = LIFT_POINTS if name in TABLES else 1
            if len(numbers) != size:
                raise ValueError(f"{path}:{number}: {name} takes {size} values, got {len(numbers)}")
            values[name] = [float(word) for word in numbers] if size > 1 else float(numbers[0])
    missing = [name for name in SCALARS + TABLES if name not in values]
    if missing:
        raise ValueError(f"{path}: missing {', '.join(missing)}")
    return Parameters(**values)


def write(path, parameters, first_line):
    with open(path, "w") as target:
        target.write(f"# {first_line}\n")
        for name in SCALARS:
            target.write(f"{name} {getattr(parameters, name):.6g}\n")
        for name in TABLES:
            target.write(f"{name} " + " ".join(f"{value:.6g}" for value in getattr(parameters, name)) + "\n")


def lookup(table, lift):
    """A table at a stage lift, linear between the measured lifts and beyond the last two."""
    position = max(lift, 0.0) / LIFT_STEP
    index = min(int(position), LIFT_POINTS - 2)
    share = position - index
    return table[index] + share * (table[index + 1] - table[index])


def charge(table, lift):
    """Charge per fired edge, never negative."""
    return max(lookup(table, lift), 0.0)


def decay(parameters, v1, vout, iload, elapsed):
    """Between edges, in Euler steps of STEP:
    c_v1 dv1/dt = v1_hold(v1 - vdd)
    c_out dvout/dt = out_hold(vout - v1) - iload - vout/r_div
    """
    while elapsed > 1e-15:
        step = min(STEP, elapsed)
        into_v1 = lookup(parameters.v1_hold, v1 - parameters.vdd)
        into_out = lookup(parameters.out_hold, vout - v1) - iload - vout / parameters.r_div
        v1 += into_v1 * step / parameters.c_v1
        vout += into_out * step / parameters.c_out
        elapsed -= step
    return v1, vout


def fire(parameters, v1, vout):
    """One fired edge: stage 1 lifts v1 against stage 2's intake, stage 2 lifts vout."""
    delivered1 = charge(parameters.stage1_charge, v1 - parameters.vdd)
    delivered2 = charge(parameters.stage2_charge, vout - v1)
    return v1 + (delivered1 - delivered2) / parameters.c_v1, vout + delivered2 / parameters.c_out


@dataclass
class Run:
    startup: float
    times: list
    v1: list
    vout: list


def startup(parameters, t_enable, t_stop, clock_delay=0.0, iload=None):
    """Enable at t_enable from the parked rail; returns the time from enable to the first trip.

    Edges come at clock_delay + k/(2 fclk). Each edge at which run is high fires, and run is
    the ready comparator's decision delayed by t_delay, as in the clock generator's edge gate.
    """
    iload = parameters.iload if iload is None else iload
    half = 0.5 / parameters.fclk
    t_ready = t_enable + parameters.t_ready
    v1 = vout = parameters.vdd
    times, trace1, trace_out = [t_ready], [v1], [vout]
    first_above = None

    edge = math.ceil((t_ready - clock_delay) / half)
    previous = t_ready
    while True:
        now = clock_delay + edge * half
        if now > t_stop:
            return Run(math.nan, times, trace1, trace_out)
        v1, vout = decay(parameters, v1, vout, iload, now - previous)
        previous = now
        if first_above is not None and now >= first_above + parameters.t_delay:
            return Run(first_above + parameters.t_delay - t_enable, times, trace1, trace_out)
        v1, vout = fire(parameters, v1, vout)
        times.append(now)
        trace1.append(v1)
        trace_out.append(vout)
        if first_above is None and vout > parameters.v_trip:
            first_above = now
        edge += 1
