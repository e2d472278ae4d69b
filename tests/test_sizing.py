import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "sizing"
SIZE = ROOT / "model" / "size.py"
sys.path.insert(0, str(ROOT / "model"))

import kit  # noqa: E402
import size  # noqa: E402
import stage  # noqa: E402

PFET = ("sky130_fd_pr__pfet_01v8", 0.15, 64, 8)
NFET = ("sky130_fd_pr__nfet_01v8", 0.35, 32, 4)
WORKED = {"vout": "4", "iload": "4e-6", "ripple": "0.02", "fclk": "10e6"}


def load_cap(values, python=sys.executable):
    command = [python, str(SIZE), "load-cap"]
    for name, value in values.items():
        command += [f"--{name}", value]
    return subprocess.run(command, capture_output=True, text=True, cwd=ROOT, timeout=60)


# load capacitor, equations 11 and 12

def test_worked_example_gives_10_pf():
    c_load = size.load_capacitance(4.0, 4e-6, 0.02, 10e6)
    assert c_load == pytest.approx(10e-12, rel=1e-3)


def test_worked_example_through_the_command_line():
    result = load_cap(WORKED)
    assert result.returncode == 0, result.stderr
    assert result.stdout == "c_load_pf = 10.000\n"


def test_load_cap_needs_no_scipy():
    # the plain python3 of the machine has numpy but no scipy
    blocked = ("import runpy, sys; sys.modules['scipy'] = None; "
               f"sys.argv = ['size.py', 'load-cap'] + {sum(([f'--{k}', v] for k, v in WORKED.items()), [])!r}; "
               f"runpy.run_path({str(SIZE)!r}, run_name='__main__')")
    result = subprocess.run([sys.executable, "-c", blocked], capture_output=True, text=True, cwd=ROOT, timeout=60)
    assert result.returncode == 0, result.stderr
    assert result.stdout == "c_load_pf = 10.000\n"


@pytest.mark.parametrize("v_average, i_load, v_ripple, fclk", [
    (4.0, 4e-6, 0.02, 10e6), (3.0, 4.6e-6, 0.15, 10e6), (3.0, 4.6e-6, 0.08, 10e6), (1.2, 1e-3, 0.5, 1e6)])
def test_ripple_recovered_from_the_load_capacitor(v_average, i_load, v_ripple, fclk):
    c_load = size.load_capacitance(v_average, i_load, v_ripple, fclk)
    assert size.ripple(v_average, v_average / i_load, c_load, fclk) == pytest.approx(v_ripple, rel=1e-9)


def test_ripple_against_its_closed_form_and_small_signal_limit():
    # 2 V tanh(T / 4 tau), and I T / (2 C_L) for a small ripple
    assert size.ripple(4.0, 1e6, 10e-12, 10e6) == pytest.approx(8 * math.tanh(0.0025), rel=1e-9)
    assert size.ripple(4.0, 1e6, 10e-12, 10e6) == pytest.approx(4e-6 * 1e-7 / (2 * 10e-12), rel=1e-4)


# command line refusals

@pytest.mark.parametrize("name", list(WORKED))
def test_missing_parameter_is_refused(name):
    values = {key: value for key, value in WORKED.items() if key != name}
    result = load_cap(values)
    assert result.returncode != 0
    assert result.stdout == ""
    assert f"--{name}" in result.stderr
    assert len(result.stderr.strip().splitlines()) == 1


@pytest.mark.parametrize("name", list(WORKED))
@pytest.mark.parametrize("value", ["0", "-1", "nan", "inf", "abc"])
def test_non_positive_parameter_is_refused(name, value):
    result = load_cap({**WORKED, name: value})
    assert result.returncode != 0
    assert result.stdout == ""
    assert f"--{name}" in result.stderr
    assert len(result.stderr.strip().splitlines()) == 1


@pytest.mark.parametrize("ripple", ["8", "9"])
def test_ripple_of_twice_the_output_is_refused(ripple):
    result = load_cap({**WORKED, "ripple": ripple})
    assert result.returncode != 0
    assert "--ripple" in result.stderr


# kit reader

def test_kit_reader_known_bins():
    scope = kit.corner_scope("tt")
    pmos = kit.mosfet(*PFET, scope)
    assert pmos.name == "pshort_model.8"
    assert pmos["toxe"] == pytest.approx(4.23e-9)
    assert pmos["cgso"] == pytest.approx(5.248925e-11)
    # vth0 -0.8585156044 binned with lvth0 -3.4565e-8 over leff 0.177988 um
    assert pmos["leff"] == pytest.approx(0.177988e-6)
    assert pmos["vth0"] == pytest.approx(-0.8585156044 - 3.456498403605279e-8 / 0.177988e-6, abs=1e-9)

    nmos = kit.mosfet(*NFET, scope)
    assert nmos.name == "nshort_model.6"
    assert nmos["cjs"] == pytest.approx(1.35e-3)
    assert kit.mim_capacitance(15.65, 15.65, scope) == pytest.approx(2e-15 * 15.8 ** 2)


def test_kit_corner_values_move():
    slow = kit.corner_scope("ss", "high")
    assert kit.mosfet(*PFET, slow)["delvto"] == pytest.approx(-0.01 * (0.023 * 8 / 0.15 + 0.977)
                                                              * (0.028 * 7 / 64 + 0.972) * (0.0005 * 56 / (64 * 0.15) + 0.9995))
    assert kit.mim_capacitance(15.65, 15.65, slow) == pytest.approx(2.23e-15 * (15.65 + 0.245) ** 2)


def ngspice(case, corner, folder, **values):
    values.update(models=Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "continuous",
                  cells=ROOT / "cells", process=corner.process, temp=corner.temp, passives=corner.passives)
    deck = (CASES / case).read_text()
    for key, value in values.items():
        deck = deck.replace("{" + key + "}", str(value))
    assert "{" not in deck
    (folder / case).write_text(deck)
    result = subprocess.run(["ngspice", "-b", case], capture_output=True, text=True, cwd=folder, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    return result


@pytest.mark.parametrize("corner", stage.CORNERS, ids=lambda corner: corner.name)
def test_thresholds_match_ngspice(tmp_path, corner):
    result = ngspice("threshold.sp", corner, tmp_path)
    printed = dict(re.findall(r"@m\.(\w+)\.\S+\[vth\] = (\S+)", result.stdout))
    assert set(printed) == {"xpmos", "xnmos"}, result.stdout + result.stderr

    scope = kit.corner_scope(corner.process, corner.passives)
    pmos = stage.Switch(PFET[0], dict(l=PFET[1], w=PFET[2], nf=PFET[3], ad=9.28, pd=66.32), scope, corner.temp)
    nmos = stage.Switch(NFET[0], dict(l=NFET[1], w=NFET[2], nf=NFET[3], ad=4.64, pd=33.16), scope, corner.temp)
    assert pmos.vth == pytest.approx(float(printed["xpmos"]), abs=3e-3)
    assert nmos.vth == pytest.approx(float(printed["xnmos"]), abs=3e-3)


def test_kit_reader_refuses_a_wrong_kit():
    with pytest.raises(kit.KitError, match="nokit"):
        kit.corner_scope("tt", kit="nokit")
    with pytest.raises(kit.KitError, match="nokit"):
        kit.mosfet(*PFET, kit.corner_scope("tt"), kit="nokit")


def test_kit_reader_refuses_a_missing_file(tmp_path):
    models = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "continuous"
    copy = tmp_path / "sky130A" / "libs.tech" / "combined" / "continuous"
    copy.mkdir(parents=True)
    for path in models.iterdir():
        if path.name != "models_fet.spice":
            (copy / path.name).symlink_to(path)
    scope = kit.corner_scope("tt", root=tmp_path)
    with pytest.raises(kit.KitError, match="models_fet.spice"):
        kit.mosfet(*PFET, scope, root=tmp_path)


def test_kit_reader_refuses_a_missing_value():
    card = kit.mosfet(*PFET, kit.corner_scope("tt"))
    with pytest.raises(kit.KitError, match="cgsx"):
        card["cgsx"]
    with pytest.raises(kit.KitError, match="no bin"):
        kit.mosfet(PFET[0], 0.10, 64, 8, kit.corner_scope("tt"))


def test_kit_reader_needs_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT"):
        kit.corner_scope("tt")


# stage model

@pytest.fixture(scope="module")
def typical():
    return stage.Stage(stage.CORNERS[0])


def test_stage_reads_the_cells(typical):
    assert typical.c_pump == pytest.approx(2 * 2e-15 * 15.8 ** 2)
    assert typical.c_load_cells == pytest.approx(10 * 2e-15 * 31.75 ** 2)
    assert typical.nmos.width == pytest.approx(32e-6)
    assert typical.pmos.width == pytest.approx(64e-6)


def test_top_plate_parasitic_is_the_gate_and_drain_load(typical):
    k, parasitic = typical.lift_ratio(2.4, 3.0)
    assert k == pytest.approx(typical.c_pump / (typical.c_pump + parasitic), rel=1e-9)
    # both gates of the other pair, at least their channel area, and at most twice that with junctions
    gates = sum(switch.cox * switch.width_cv * switch.length_cv for switch in (typical.nmos, typical.pmos))
    assert gates < parasitic < 2 * gates


def test_transfer_is_threshold_limited_below_vtp(typical):
    k = 0.8
    vdd, vtp = typical.corner.vdd, typical.pmos.vth
    assert typical.edge_charge(k, 0.3) == pytest.approx(typical.c_pump * (k * vdd - vtp))
    assert typical.edge_charge(k, 0.3) == typical.edge_charge(k, vtp - 0.01)
    assert typical.edge_charge(k, vtp + 0.2) == pytest.approx(typical.c_pump * (k * vdd - vtp - 0.2))


def test_state_equations_at_zero_load_give_the_no_load_level(typical):
    v_in = 2.4
    average, swing = typical.steady_state(v_in, None, 2e-12, 10e6)
    k, _ = typical.lift_ratio(v_in, average)
    assert average == pytest.approx(v_in + k * typical.corner.vdd, abs=2e-3)
    assert swing < 1e-3


def test_state_equations_agree_with_equation_11(typical):
    v_in, r_load, c_load = 2.4, 3.0 / 4.6e-6, 22e-12
    average, swing = typical.steady_state(v_in, r_load, c_load, 10e6)
    k, _ = typical.lift_ratio(v_in, average)
    assert v_in + typical.pmos.vth < average < v_in + k * typical.corner.vdd
    assert swing == pytest.approx(size.ripple(average, r_load, c_load, 10e6), rel=0.2)


def test_fired_edge_moves_the_edge_charge(typical):
    v_in, c_load = 2.4, 22e-12
    k, _ = typical.lift_ratio(v_in, 3.0)
    step = typical.fired_edge(3.0, v_in, 3.0 / 4.6e-6, c_load, 10e6)
    assert step * c_load == pytest.approx(typical.edge_charge(k, 0.6), rel=0.05)


@pytest.mark.parametrize("corner", stage.CORNERS, ids=lambda corner: corner.name)
def test_transfer_is_conservative_against_the_schematic_stage(tmp_path, corner):
    # the schematic stage also conducts below threshold for the rest of the half period
    lift = (3.0 - corner.vdd) / 2
    result = ngspice("stage_current.sp", corner, tmp_path, vdd=corner.vdd, v1=corner.vdd + lift, vout=3.0)
    measured = re.search(r"^stage_current\s*=\s*(\S+)", result.stdout, re.M)
    assert measured, result.stdout
    pump_stage = stage.Stage(corner)
    k, _ = pump_stage.lift_ratio(corner.vdd + lift, 3.0)
    modelled = 2 * 10e6 * pump_stage.edge_charge(k, lift)
    assert modelled < float(measured.group(1)) < 2 * modelled
