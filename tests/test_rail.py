import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "rail"
sys.path.insert(0, str(ROOT / "model"))
import rail  # noqa: E402


def flat():
    return rail.read(CASES / "flat.params")


def test_flat_startup_counted_by_hand():
    # 0.5 pc on 20 pf lifts vout 25 mv an edge, so the 49th edge after ready passes 3.0 v
    # (48 edges reach exactly 3.000 v, not above); ready at 2.5 us is an edge, the first
    # fired edge, so the 49th comes 48 half periods later and trip 40 ns after that
    run = rail.startup(flat(), 1e-6, 40e-6)
    assert run.startup == pytest.approx(1.5e-6 + 48 * 50e-9 + 40e-9, abs=1e-12)


def test_stage_one_balance_keeps_v1():
    run = rail.startup(flat(), 1e-6, 40e-6)
    assert max(run.v1) == pytest.approx(1.8, abs=1e-12)


def test_charge_interpolates_and_clips():
    table = [7e-13, 6e-13, 5e-13, 4e-13, 3e-13, 2e-13, 1e-13]
    assert rail.charge(table, 0.1) == pytest.approx(6.5e-13)
    assert rail.charge(table, -0.3) == pytest.approx(7e-13)
    assert rail.charge(table, 1.2) == pytest.approx(1e-13)
    assert rail.charge(table, 1.5) == 0.0


def test_decay_follows_load_and_divider():
    parameters = flat()
    parameters.r_div = 5e6
    v1, vout = rail.decay(parameters, 2.4, 3.0, 4e-6, 100e-9)
    expected = -20.0 + 23.0 * math.exp(-100e-9 / (5e6 * 2e-11))
    assert vout == pytest.approx(expected, rel=1e-6)
    assert 3.0 - vout == pytest.approx(100e-9 * (4e-6 + 0.6e-6) / 2e-11, rel=1e-2)
    assert v1 == 2.4


def test_held_currents_move_both_nodes():
    parameters = flat()
    parameters.v1_hold = [0.0, 1e-7, 2e-7, 3e-7, 4e-7, 5e-7, 6e-7]
    parameters.out_hold = [-1e-7] * 7
    v1, vout = rail.decay(parameters, 2.4, 3.0, 0.0, 100e-9)
    assert v1 - 2.4 == pytest.approx(3e-7 * 100e-9 / 3e-12, rel=2e-2)
    assert vout - 3.0 == pytest.approx(-1e-7 * 100e-9 / 2e-11, rel=1e-3)


def test_missing_parameter_is_refused(tmp_path):
    lines = [line for line in (CASES / "flat.params").read_text().splitlines() if not line.startswith("t_delay")]
    broken = tmp_path / "broken.params"
    broken.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="t_delay"):
        rail.read(broken)


def test_short_table_is_refused(tmp_path):
    text = (CASES / "flat.params").read_text().replace("stage2_charge 5e-13 ", "stage2_charge ")
    broken = tmp_path / "short.params"
    broken.write_text(text)
    with pytest.raises(ValueError, match="stage2_charge"):
        rail.read(broken)


def systemverilog_startup(params, tmp_path):
    binary = tmp_path / "startup"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(CASES / "startup_tb.sv"),
                    str(ROOT / "model" / "kavra_rail.sv")], check=True)
    output = subprocess.run(["vvp", "-n", str(binary), f"+rail_params={params}"], check=True,
                            capture_output=True, text=True).stdout
    values = [line.split("=")[1] for line in output.splitlines() if line.startswith("startup_us")]
    assert len(values) == 1, output
    return float(values[0]) * 1e-6


PARAMS = sorted((ROOT / "model" / "params").glob("*.params")) + [CASES / "flat.params"]


@pytest.mark.parametrize("params", PARAMS, ids=[path.stem for path in PARAMS])
def test_systemverilog_model_agrees(params, tmp_path):
    expected = rail.startup(rail.read(params), 1e-6, 40e-6).startup
    assert math.isfinite(expected)
    assert systemverilog_startup(params, tmp_path) == pytest.approx(expected, rel=0.01)


def test_systemverilog_model_refuses_missing_file(tmp_path):
    binary = tmp_path / "startup"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(CASES / "startup_tb.sv"),
                    str(ROOT / "model" / "kavra_rail.sv")], check=True)
    result = subprocess.run(["vvp", "-n", str(binary), f"+rail_params={tmp_path / 'none.params'}"],
                            capture_output=True, text=True)
    assert "cannot read" in result.stdout + result.stderr
