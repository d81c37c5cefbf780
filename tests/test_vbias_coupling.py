import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "studies" / "vbias_coupling"))
sys.dont_write_bytecode = True

import coupling  # noqa: E402
from stresslib import BenchError, Device, Peak  # noqa: E402

LIMIT = 1.55
FEMTO = 1e-15
POINT = "ss_1p08V_3p60V_m40C"
SCHEMATIC = ROOT / "cells" / "LSUP_X1.spice"


def study(tmp_path, loads=SCHEMATIC, bias=ROOT / "cells" / "LSBIAS_X1.spice", point=POINT):
    return coupling.Study(point, Path(loads), "LSUP_X1", Path(bias), "LSBIAS_X1", tmp_path / "run",
                          ROOT / ".spiceinit")


def run_of(value, edge="rise", cc=0.0):
    return coupling.Run(cc, edge, Peak(f"xload1:{edge}", "ds", value, edge, 0.0), 0.0, 0.0, 0.0,
                        0.0)


def nmos(name):
    nodes = {"d": "d", "g": "g", "s": "s", "b": "0"}
    return Device(name, name.split(":")[0], "sg13_lv_nmos", nodes)


# budget

@pytest.mark.parametrize("value, expected", [(LIMIT + 1e-4, (24 * FEMTO, 25 * FEMTO)),
                                             (LIMIT - 1e-4, (25 * FEMTO, 26 * FEMTO))])
def test_budget_just_over_and_under_the_margin(value, expected):
    results = {0.0: 1.5371, 24 * FEMTO: 1.5496, 25 * FEMTO: value, 26 * FEMTO: 1.5511}
    assert coupling.budget(results) == pytest.approx(expected)


def test_budget_holds_a_figure_at_the_margin():
    low, high = coupling.budget({0.0: 1.5371, 30 * FEMTO: LIMIT})
    assert (low, high) == (30 * FEMTO, None)


@pytest.mark.parametrize("order", [1, -1])
def test_budget_is_the_same_in_both_orders(order):
    items = [(0.0, 1.5371), (16 * FEMTO, 1.5449), (24 * FEMTO, 1.5496), (32 * FEMTO, 1.5564),
             (64 * FEMTO, 1.6362)][::order]
    assert coupling.budget(dict(items)) == (24 * FEMTO, 32 * FEMTO)


@pytest.mark.parametrize("order", [1, -1])
def test_pass_above_a_failure_does_not_count(order):
    items = [(0.0, 1.50), (10 * FEMTO, 1.56), (20 * FEMTO, 1.54), (30 * FEMTO, 1.58)][::order]
    assert coupling.budget(dict(items)) == (0.0, 10 * FEMTO)


@pytest.mark.parametrize("order", [1, -1])
def test_budget_fails_when_no_coupling_is_over_the_margin(order):
    items = [(0.0, LIMIT + 1e-4), (8 * FEMTO, LIMIT + 0.01)][::order]
    with pytest.raises(coupling.BudgetError, match="every Cc"):
        coupling.budget(dict(items))


@pytest.mark.parametrize("results", [
    {},
    {0.0: float("nan")},
    {0.0: 1.54, 8 * FEMTO: float("inf")},
    {-1 * FEMTO: 1.54},
    {0.0: "1.54"},
    {float("nan"): 1.54},
    {0.0: -0.1},
])
def test_garbled_results_fail(results):
    with pytest.raises(coupling.BudgetError):
        coupling.budget(results)


@pytest.mark.parametrize("order", [1, -1])
def test_worse_edge_sets_the_figure_in_both_orders(order):
    runs = [run_of(1.5371, "rise"), run_of(1.4683, "fall")][::order]
    assert coupling.worst_run(runs).edge == "rise"


def test_worst_of_no_runs_fails():
    with pytest.raises(coupling.BudgetError):
        coupling.worst_run([])


# bisection

@pytest.mark.parametrize("crossing", [3.2, 24.5, 100.7])
def test_bisection_takes_a_fixed_count_of_runs(crossing):
    calls = []

    def evaluate(cc):
        calls.append(cc)
        return 1.537 + (LIMIT - 1.537) * cc / (crossing * FEMTO)

    results, low, high = coupling.search(evaluate, 128 * FEMTO, 1 * FEMTO)
    assert len(calls) == 2 + 7
    assert low == pytest.approx(int(crossing) * FEMTO)
    assert high == pytest.approx((int(crossing) + 1) * FEMTO)
    assert set(results) == set(calls)


def test_bisection_stops_when_the_top_passes():
    calls = []

    def evaluate(cc):
        calls.append(cc)
        return 1.54

    results, low, high = coupling.search(evaluate, 128 * FEMTO, 1 * FEMTO)
    assert (low, high, len(calls)) == (128 * FEMTO, None, 2)


@pytest.mark.parametrize("top, resolution", [(100, 1), (1, 1), (0.5, 1), (128, 0), (128, -1),
                                             (float("inf"), 1), (128, float("nan"))])
def test_bisection_needs_a_power_of_two(top, resolution):
    with pytest.raises(coupling.BudgetError):
        coupling.search(lambda cc: 1.54, top * FEMTO, resolution * FEMTO)


def test_failed_run_stops_the_bisection():
    def evaluate(cc):
        if cc > 0:
            raise BenchError("ngspice exited with 1")
        return 1.54

    with pytest.raises(BenchError, match="ngspice"):
        coupling.search(evaluate, 128 * FEMTO, 1 * FEMTO)


# measurement

def test_stress_before_the_coupling_edge_is_not_counted():
    devices = [nmos("xload1:X6")]
    time = np.arange(5) * 1e-6
    waves = {"time": time, "d": np.array([0, 1.70, 0.2, 1.52, 0.2]), "g": np.ones(5) * 0.2,
             "s": np.zeros(5), "vbias": np.array([2.4, 2.6, 2.4, 2.45, 2.4]),
             "xload1.int1": np.array([1.8, 1.8, 1.8, 1.81, 1.8])}
    run = coupling.measure(waves, devices, 20 * FEMTO, "rise", 2e-6, 3e-6)
    assert (run.peak.value, run.peak.time) == (pytest.approx(1.52), 3e-6)
    assert run.vbias_peak == pytest.approx(0.05)
    assert run.vbias_lift == pytest.approx(0.05)
    assert run.int_lift == pytest.approx(0.01)


@pytest.mark.parametrize("lifts, peak", [([0.08, 0.03], 0.08), ([0.03, 0.08], 0.08)])
def test_largest_lift_of_vbias_in_both_orders(lifts, peak):
    devices = [nmos("xload1:X3")]
    time = np.arange(6) * 1e-6
    vbias = np.array([2.4, 2.4 + lifts[0], 2.4 + lifts[1], 2.42, 2.5, 2.4])
    waves = {"time": time, "d": np.ones(6), "g": np.zeros(6), "s": np.zeros(6), "vbias": vbias,
             "xload1.int2": np.ones(6) * 1.8}
    run = coupling.measure(waves, devices, 40 * FEMTO, "fall", 0.0, 3e-6)
    assert run.vbias_peak == pytest.approx(peak)
    assert run.vbias_lift == pytest.approx(0.02)


def test_results_without_the_watched_net_fail():
    devices = [nmos("xload1:X6")]
    waves = {"time": np.arange(4) * 1e-6, "d": np.ones(4), "g": np.zeros(4), "s": np.zeros(4),
             "vbias": np.ones(4) * 2.4}
    with pytest.raises(BenchError, match="xload1.int2"):
        coupling.measure(waves, devices, 0.0, "fall", 1e-6, 2e-6)


def output_waves(line, before, after):
    time = np.array([0.0, line.phases[2].start, line.time])
    waves = {"time": time}
    for index in range(1, coupling.LOADS + 1):
        waves[f"x{index}"] = np.array([before, before, after])
    return waves


@pytest.mark.parametrize("edge, before, after", [
    ("rise", 0.0, 3.6), ("fall", 3.6, 0.0),
    ("rise", 0.1 * 3.6 - 1e-3, 0.9 * 3.6 + 1e-3), ("fall", 0.9 * 3.6 + 1e-3, 0.1 * 3.6 - 1e-3)])
def test_loads_that_follow_pass(edge, before, after):
    line, _ = coupling.timeline(edge, 1.08, 3.6)
    coupling.check_outputs(output_waves(line, before, after), line, 3.6)


@pytest.mark.parametrize("edge, before, after", [
    ("rise", 0.0, 0.9 * 3.6 - 1e-3), ("rise", 0.1 * 3.6 + 1e-3, 3.6),
    ("fall", 3.6, 0.1 * 3.6 + 1e-3), ("fall", 0.9 * 3.6 - 1e-3, 0.0)])
def test_load_that_does_not_follow_fails(edge, before, after):
    line, _ = coupling.timeline(edge, 1.08, 3.6)
    good = output_waves(line, *(((0.0, 3.6) if edge == "rise" else (3.6, 0.0))))
    bad = output_waves(line, before, after)
    good["x5"] = bad["x5"]
    with pytest.raises(BenchError, match="x5 is .* the edge of A"):
        coupling.check_outputs(good, line, 3.6)


def test_results_without_an_output_fail():
    line, _ = coupling.timeline("rise", 1.08, 3.6)
    waves = output_waves(line, 0.0, 3.6)
    del waves["x8"]
    with pytest.raises(BenchError, match="x8 is missing"):
        coupling.check_outputs(waves, line, 3.6)


# deck

def prepared(tmp_path, **kwargs):
    item = study(tmp_path, **kwargs)
    item.prepare()
    item.nodeset = {"vbias": 2.478137}
    return item


def test_deck_couples_a_vddq_edge_and_moves_a_later(tmp_path):
    item = prepared(tmp_path)
    text, line, couple = item.deck(24 * FEMTO, "rise")
    assert "ccouple agg vbias 2.4e-14" in text
    assert f"vagg agg 0 pwl 0 0 {couple:.15g} 0 {couple + 100e-12:.15g} 3.6" in text
    edge = [phase for phase in line.phases if phase.label.startswith("A ")]
    assert len(edge) == 1 and edge[0].start == pytest.approx(couple + 2e-6)
    assert edge[0].stop - edge[0].start == pytest.approx(20e-12)
    assert couple == pytest.approx(5e-6)
    assert ".nodeset v(vbias)=2.478137" in text
    assert text.count(" LSUP_X1\n") == 8 and text.count(" LSBIAS_X1\n") == 1
    assert "mos_ss" in item.header.read_text() and "res_wcs" in item.header.read_text()
    assert len(item.devices) == 8 * 6


def test_deck_without_coupling_has_no_capacitor(tmp_path):
    text, _, _ = prepared(tmp_path).deck(0.0, "fall")
    assert "ccouple" not in text


def test_unknown_point_fails(tmp_path):
    with pytest.raises(BenchError, match="nokit_1p08V_3p60V_m40C"):
        prepared(tmp_path, point="nokit_1p08V_3p60V_m40C")


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(BenchError, match="PDK_ROOT"):
        prepared(tmp_path)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(BenchError, match="cornerMOSlv.lib"):
        prepared(tmp_path)


def test_missing_bias_netlist_fails(tmp_path):
    with pytest.raises(BenchError, match="does not exist"):
        prepared(tmp_path, bias=tmp_path / "LSBIAS_X1.spice")


def test_garbled_bias_netlist_fails(tmp_path):
    with pytest.raises(BenchError, match="stress_garbled.spice:4"):
        prepared(tmp_path, bias=CASES / "stress_garbled.spice")


def test_bias_netlist_without_the_cell_fails(tmp_path):
    with pytest.raises(BenchError, match="holds no .subckt LSBIAS_X1"):
        prepared(tmp_path, bias=CASES / "stress_hand.spice")


def test_load_without_int_fails(tmp_path):
    loads = tmp_path / "LSUP_X1.spice"
    loads.write_text("* load without INT\n.subckt LSUP_X1 A VBIAS X VDD VDDQ VSS\n"
                     "XN1 X A VSS VSS sg13_lv_nmos w=1u l=0.13u\n"
                     "XP1 X VBIAS VDDQ VDDQ sg13_hv_pmos w=1u l=0.45u\n.ends LSUP_X1\n")
    with pytest.raises(BenchError, match="INT1, INT2"):
        prepared(tmp_path, loads=loads)


# runs

def test_start_away_from_rest_fails(tmp_path, monkeypatch):
    item = prepared(tmp_path)

    def drifting(deck, folder, spiceinit, stop_time=None):
        time = np.linspace(0, stop_time, 801)
        waves = {"time": time, **{net: np.full(time.shape, 1.8) for net in item.saved()}}
        waves["vbias"] = 2.478 + 2e-3 * np.minimum(time / 5e-6, 1)
        return waves

    monkeypatch.setattr(coupling, "run_ngspice", drifting)
    with pytest.raises(BenchError, match="vbias moves by"):
        item.run(0.0, "rise")


@pytest.mark.parametrize("body, message", [
    ("echo 'Error: no such model'\nexit 1", "ngspice exited with 1"),
    ("exit 0", "wrote no"),
])
def test_failed_ngspice_run_fails_the_study(tmp_path, fake_ngspice, capsys, body, message):
    fake_ngspice(body)
    code = coupling.main(["--loads", str(SCHEMATIC), "--cc", "0", "--jobs", "1",
                          "--out", str(tmp_path / "run")])
    captured = capsys.readouterr()
    assert code == 1
    assert message in captured.err
    assert "budget" not in captured.out


def test_study_of_the_schematic_runs_and_needs_a_failing_coupling(tmp_path, capsys):
    code = coupling.main(["--point", "tt_1p20V_3p30V_25C", "--loads", str(SCHEMATIC), "--cc", "0",
                          "--jobs", "1", "--out", str(tmp_path / "run")])
    captured = capsys.readouterr()
    assert code == 1
    assert "not bracketed" in captured.err
    lines = [line for line in captured.out.splitlines() if "lv_max" in line]
    assert [line.split()[3] for line in lines] == ["rise", "fall"]
    for line in lines:
        assert 1.2 < float(line.split()[5]) < 1.5
