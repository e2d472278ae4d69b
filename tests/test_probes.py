import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "probes"
KIT = (CASES / "kit").resolve()
sys.path.insert(0, str(ROOT / "benches"))

import probes  # noqa: E402

FIGURES = ["pair_nmos_v", "pair_pmos_v", "pair_max_v", "junction_nmos_v", "junction_pmos_v", "junction_forward_v"]

BASE = dict(early=1.5, d1=1.5, g1=0.2, s1=0.4, b1=0.7, d2=0, g2=0, s2=0, b2=0, gp=0.2, thick=-1.0, anode=0)

# terminal voltages and the figures that they must give, worked by hand
SETS = {
    "first nmos and the pmos": (
        {},
        dict(pair_nmos_v=1.3, pair_pmos_v=1.3, pair_max_v=1.3, junction_nmos_v=0.3, junction_pmos_v=0.8, junction_forward_v=0.8)),
    "second nmos worst": (
        dict(d2=2.0, b2=0.5),
        dict(pair_nmos_v=2.0, pair_pmos_v=1.3, pair_max_v=2.0, junction_nmos_v=0.5, junction_pmos_v=0.8, junction_forward_v=0.8)),
    "pmos gate and diode worst": (
        dict(d2=0.2, b2=1.2, gp=-0.9, anode=1.6),
        dict(pair_nmos_v=1.3, pair_pmos_v=2.4, pair_max_v=2.4, junction_nmos_v=1.2, junction_pmos_v=0.9, junction_forward_v=1.2)),
    "thick-oxide drain forward": (
        dict(thick=2.0),
        dict(pair_nmos_v=1.3, pair_pmos_v=1.3, pair_max_v=1.3, junction_nmos_v=0.3, junction_pmos_v=1.3, junction_forward_v=1.3)),
}


def assign(name):
    return "nmos" if name.startswith("xn.") else "pmos"


def deck_file(folder, values, *extra, figures=FIGURES):
    cells = [name for name in extra if name.startswith("pulldown")] or ["pulldown.sp"]
    extra = [name for name in extra if not name.startswith("pulldown")]
    lines = ["probe testbench", ".param " + " ".join(f"{name}={value}" for name, value in {**BASE, **values}.items())]
    lines += [f".include {CASES / name}" for name in ["circuit.sp", *cells, *extra]]
    lines += [".option rshunt=1e12", ".control", "set num_threads=1", "tran 0.1n 4n"]
    lines += ["let after = time ge 2n", "let before = 1 - after", ".endc"]
    lines += [f".include {folder / 'probes.inc'}", ".control", "print " + " ".join(figures), ".endc", ".end"]
    path = folder / "deck.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture
def bench(tmp_path):
    def run(values, include, *extra, figures=FIGURES):
        (tmp_path / "probes.inc").write_text(include)
        deck = deck_file(tmp_path, values, *extra, figures=figures)
        result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=60)
        (tmp_path / "run.log").write_text(result.stdout)
        figures = dict(re.findall(r"^(\w+_v|switch_peak)\s*=\s*(\S+)", result.stdout, re.M))
        return deck, tmp_path / "run.log", {name: float(value) for name, value in figures.items()}
    return run


@pytest.fixture
def generated(tmp_path):
    devices, _ = probes.netlist(write_plain_deck(tmp_path), KIT)
    return probes.write(devices, ["nmos", "pmos"], assign)


@pytest.fixture
def grouped(tmp_path):
    devices, _ = probes.netlist(write_plain_deck(tmp_path), KIT)
    return probes.write(devices, ["nmos", "pmos"], assign, switches=("xn.",))


GROUP_FIGURES = ["junction_forward_v", "junction_switches_v", "junction_other_v", "switch_peak"]


def write_plain_deck(folder, *extra):
    path = Path(folder) / "plain.sp"
    lines = ["probe netlist", ".param " + " ".join(f"{name}={value}" for name, value in BASE.items())]
    lines += [f".include {CASES / name}" for name in ["circuit.sp", "pulldown.sp", *extra]]
    path.write_text("\n".join(lines + [".end"]) + "\n")
    return path


# known answers

@pytest.mark.parametrize("case", list(SETS))
def test_figures(bench, generated, case):
    values, expected = SETS[case]
    _, _, figures = bench(values, generated)
    assert set(figures) == set(FIGURES)
    for name in FIGURES:
        assert figures[name] == pytest.approx(expected[name], abs=1e-3), name


def test_nmos_and_pmos_junctions_differ(bench, generated):
    _, _, figures = bench({}, generated)
    assert figures["junction_nmos_v"] == pytest.approx(0.3, abs=1e-3)
    assert figures["junction_pmos_v"] == pytest.approx(0.8, abs=1e-3)


def test_clean_deck_passes_the_check(bench, generated):
    deck, log, _ = bench({}, generated)
    devices, problems = probes.check(deck, log, KIT)
    assert problems == []
    assert len(devices) == 5


def test_thick_oxide_has_junctions_and_no_pairs(generated):
    assert "(v(thick)-v(b1))*after" in generated
    assert "abs(v(g1)-v(thick))" not in generated


# missing or garbled input

def test_unknown_node_fails(bench, generated):
    deck, log, _ = bench({}, generated.replace("abs(v(d1)-v(g1))", "abs(v(nothere)-v(g1))"))
    _, problems = probes.check(deck, log, KIT)
    assert any("nothere is no terminal" in problem for problem in problems)
    assert any("pair d1 g1 not probed" in problem for problem in problems)


def test_node_missing_from_the_simulation_fails(bench, generated, tmp_path):
    deck, log, _ = bench({}, generated)
    log.write_text(re.sub(r"^xn\.inner .*\n", "", log.read_text(), flags=re.M))
    _, problems = probes.check(deck, log, KIT)
    assert problems == ["probed node xn.inner is not in the simulated circuit"]


def test_log_without_nodes_fails(bench, generated):
    deck, log, _ = bench({}, generated)
    log.write_text("Note: no simulation\n")
    with pytest.raises(probes.NetlistError, match="no initial transient solution"):
        probes.check(deck, log, KIT)


def test_uncovered_device_fails(bench, generated):
    deck, log, _ = bench({}, generated, "extra.sp")
    _, problems = probes.check(deck, log, KIT)
    assert any(problem.startswith("xextra (sky130_fd_pr__nfet_01v8): pair") for problem in problems)
    assert "xextra (sky130_fd_pr__nfet_01v8): junction b2 to d1 not probed" in problems


def test_dropped_block_fails(bench, generated):
    dropped = generated.replace("let junction_forward_v = vecmax(junction_nmos_v)", "let junction_forward_v = vecmax(junction_pmos_v)")
    assert dropped != generated
    deck, log, _ = bench({}, dropped)
    _, problems = probes.check(deck, log, KIT)
    assert "xn.xfirst (sky130_fd_pr__nfet_01v8): junction b1 to s1 not probed" in problems


@pytest.mark.parametrize("case, message", [
    ("garbled.sp", "has no nodes or no subcircuit"),
    ("bipolar.sp", "cannot read element q1"),
    ("unknown.sp", "unknown subcircuit or device mystery_cell"),
])
def test_unreadable_netlist_fails(tmp_path, case, message):
    with pytest.raises(probes.NetlistError, match=message):
        probes.netlist(write_plain_deck(tmp_path, case), KIT)


def test_unreadable_probe_fails(bench, generated):
    deck, log, _ = bench({}, generated.replace("abs(v(d1)-v(g1))*after", "abs(v(d1)-v(g1))*after*2"))
    with pytest.raises(probes.NetlistError, match="cannot read"):
        probes.check(deck, log, KIT)


def test_unsaved_node_fails(bench, generated):
    deck, log, _ = bench({}, generated.replace(".save v(anode) ", ".save "))
    _, problems = probes.check(deck, log, KIT)
    assert problems == ["probed node anode is not saved"]


def test_before_enable_left_out(bench, generated):
    _, _, figures = bench(dict(early=3.5), generated)
    assert figures["pair_max_v"] == pytest.approx(1.3, abs=1e-3)


def test_extracted_cell_with_the_same_nets_passes(bench, generated):
    deck, log, figures = bench({}, generated, "pulldown_extracted.sp")
    devices, problems = probes.check(deck, log, KIT)
    assert problems == []
    assert len(devices) == 6
    assert figures["pair_max_v"] == pytest.approx(1.3, abs=1e-3)


def test_extracted_cell_with_a_new_net_fails(bench, generated):
    deck, log, _ = bench({}, generated, "pulldown_new_net.sp")
    _, problems = probes.check(deck, log, KIT)
    assert "xn.x0 (sky130_fd_pr__nfet_01v8): junction b2 to xn.a_12_34 not probed" in problems


def test_device_outside_every_block_fails():
    device = probes.Device("xkavra.xspare.m1", "nmos", ["a", "b", "c", "d"], "sky130_fd_pr__nfet_01v8")
    with pytest.raises(probes.NetlistError, match="belongs to no block"):
        probes.write([device])


def test_command_fails_on_a_problem(bench, generated, capsys):
    deck, log, _ = bench({}, generated, "extra.sp")
    assert probes.main(["check", "--deck", str(deck), "--log", str(log), "--kit", str(KIT)]) == 1
    assert "xextra" in capsys.readouterr().err


# switches and the rest

def test_junction_groups_by_device_and_by_node_pair():
    switch = probes.Device("xs.m1", "nmos", ["d", "g", "s", "w"], "sky130_fd_pr__nfet_01v8")
    twin = probes.Device("xo.m2", "nmos", ["s", "g2", "x", "w"], "sky130_fd_pr__nfet_01v8")
    other = probes.Device("xo.m3", "pmos", ["d", "g", "y", "n"], "sky130_fd_pr__pfet_01v8")
    own, rest = probes.junction_groups([switch, twin, other], ("xs.",))
    assert own == {("w", "d"), ("w", "s")}
    assert rest == {("w", "x"), ("d", "n"), ("y", "n")}


def test_switch_and_other_figures(bench, grouped):
    _, _, figures = bench({}, grouped, figures=GROUP_FIGURES[:3])
    assert figures["junction_switches_v"] == pytest.approx(0.3, abs=1e-3)
    assert figures["junction_other_v"] == pytest.approx(0.8, abs=1e-3)
    assert figures["junction_forward_v"] == pytest.approx(0.8, abs=1e-3)


def test_switch_figures_swap_with_the_voltages(bench, grouped):
    _, _, figures = bench(dict(d2=0.2, b2=1.2, anode=1.6), grouped, figures=GROUP_FIGURES[:3])
    assert figures["junction_switches_v"] == pytest.approx(1.2, abs=1e-3)
    assert figures["junction_other_v"] == pytest.approx(0.9, abs=1e-3)


def test_switch_vector_is_unmasked(bench, grouped):
    include = grouped.replace(".endc", "let switch_peak = vecmax(switch_forward)\n.endc")
    _, _, figures = bench(dict(early=-0.5), include, figures=GROUP_FIGURES)
    assert figures["junction_switches_v"] == pytest.approx(0.3, abs=1e-3)
    assert figures["switch_peak"] == pytest.approx(1.2, abs=1e-3)


def test_grouped_deck_passes_the_check(bench, grouped):
    deck, log, _ = bench({}, grouped, figures=GROUP_FIGURES[:3])
    _, problems = probes.check(deck, log, KIT)
    assert problems == []


def test_junction_left_out_of_both_groups_fails(bench, grouped):
    dropped = "\n".join(line for line in grouped.splitlines()
                         if not (line.startswith("let junction_other_v") and "v(d1)-v(b1)" in line)) + "\n"
    assert dropped != grouped
    deck, log, _ = bench({}, dropped, figures=GROUP_FIGURES[:3])
    _, problems = probes.check(deck, log, KIT)
    assert problems == ["xp (sky130_fd_pr__pfet_01v8): junction d1 to b1 in neither junction_switches_v nor junction_other_v"]


def test_one_group_alone_fails(bench, grouped):
    alone = "\n".join(line for line in grouped.splitlines() if not line.startswith("let junction_other_v")) + "\n"
    deck, log, _ = bench({}, alone, figures=GROUP_FIGURES[:2])
    with pytest.raises(probes.NetlistError, match="without its counterpart"):
        probes.check(deck, log, KIT)


# the whole circuit

def test_circuit_devices():
    devices = probes.circuit_devices()
    thin = [item for item in devices if item.thin_oxide]
    thick = [item for item in devices if item.kind in ("nmos", "pmos") and not item.thin_oxide]
    diodes = [item for item in devices if item.kind == "diode"]
    assert (len(thin), len(thick), len(diodes)) == (318, 19, 4)
    assert all(item.name.startswith(("xkavra.xcore.xpark.", "xkavra.xdivider.")) for item in thick)
    stage = {item.name: item for item in devices}["xkavra.xcore.xstage2.xmpa"]
    assert stage.nodes == ["xkavra.xcore.a2", "xkavra.xcore.b2", "vout", "vout"]


def test_committed_include_is_generated():
    committed = (ROOT / "benches" / "stress_probes.inc").read_text()
    assert committed == probes.write_bench("stress")


def test_committed_clockloss_include_is_generated():
    committed = (ROOT / "benches" / "clockloss_probes.inc").read_text()
    assert committed == probes.write_bench("clockloss")


def test_stage_switch_junctions():
    own, other = probes.junction_groups(probes.circuit_devices(), probes.SWITCHES)
    assert ("xkavra.xcore.a2", "vout") in own
    assert ("xkavra.xcore.v1", "xkavra.xcore.b2") in own
    assert ("vdd", "xkavra.xcore.a1") in own
    assert ("xkavra.xcore.v1", "vout") not in own
    pump_nodes = {f"xkavra.xcore.{node}" for node in ("a1", "b1", "a2", "b2")}
    assert all({anode, cathode} & pump_nodes for anode, cathode in own)
    # the park's pump-node switch shares the stage pmos drain junction, so it is not in other
    assert ("xkavra.xcore.a1", "xkavra.xcore.v1") in own
    assert not own & other


def test_committed_clock_include_is_generated():
    committed = (ROOT / "benches" / "clockgen_probes.inc").read_text()
    assert committed == probes.write_bench("clockgen")
