import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "char"))
sys.path.insert(0, str(ROOT / "tests"))
sys.dont_write_bytecode = True

import characterise  # noqa: E402
import lsbias  # noqa: E402
from benchfiles import write_header, write_raw  # noqa: E402
from stresslib import BenchError, read_raw, run_batch  # noqa: E402

VDD = 1.2
VDDQ = 3.3
VBIAS = 2.4
INT = 1.8
CURRENT = 37e-9
WINDOW = 50e-6
TOLERANCE = 1e-3
CURRENT_TOLERANCE = 1e-9
BAND = 0.05
PLANS = lsbias.plans(VDD, VDDQ, 1e-6, 20e-6, 200e-6, 100e-6, 50e-6, 20e-12)
BIAS = ROOT / "cells" / "LSBIAS_X1.spice"
LOAD = ROOT / "cells" / "LSUP_X1.spice"
EXTRACTED = ROOT / "build" / "extracted"
OUTPUTS = [f"out{number}" for number in range(1, 9)]
OFF_HOLD = 5e-6


def knots(points, time):
    """A piecewise-linear wave through (time, value) points, flat outside them."""
    times, values = zip(*points)
    return np.interp(time, times, values)


def waves_of(plan, startup=20e-6, droop=(0.1, 0.1), int1=INT, int2=INT, current=CURRENT,
             drift=0.0):
    """Synthetic results of one plan: VBIAS enters the band startup after both supplies are up,
    rests at VBIAS, dips by the droops 100 ps into each edge, and drifts by drift over the last
    window before the first rest."""
    time = np.linspace(0.0, plan.stop, 4001)
    edges = [edge for edge in (plan.rest_low, plan.rest_high) if edge is not None and
             edge < plan.stop]
    for edge in edges:
        time = np.concatenate([time, edge + np.linspace(0.0, 2e-9, 201)])
    time = np.unique(np.concatenate([time, [plan.up, plan.up + startup, plan.rest_low - WINDOW]]))

    vbias = [(0.0, 0.0), (plan.up, 0.4), (plan.up + startup, VBIAS - BAND),
             (plan.up + startup + 2e-6, VBIAS)]
    if drift:
        vbias += [(plan.rest_low - WINDOW, VBIAS), (plan.rest_low, VBIAS + drift)]
    for edge, depth in zip(edges, droop):
        level = vbias[-1][1]
        vbias += [(edge, level), (edge + 100e-12, level - depth), (edge + 1e-9, level)]
    high = [(0.0, 0.0)]
    if plan.rest_high is not None:
        high = [(0.0, 0.0), (plan.rest_low + 1e-9, 0.0), (plan.rest_low + 2e-9, VDDQ),
                (plan.rest_high + 1e-9, VDDQ), (plan.rest_high + 2e-9, 0.0)]
    pulse = np.zeros_like(time)
    for edge in edges:
        pulse += knots([(edge, 0.0), (edge + 50e-12, 100e-6), (edge + 100e-12, 0.0)], time)
    waves = {"time": time, "vbias": knots(vbias, time), "x1.int1": np.full_like(time, int1),
             "x1.int2": np.full_like(time, int2), "i(vbiasq)": np.full_like(time, -current),
             "i(vprobe)": pulse}
    waves.update({name: knots(high, time) for name in OUTPUTS})
    return waves


def hand_off():
    """The hand-written results of the VDD-off hold, by vector name."""
    names, *rows = [line.split() for line in
                    (CASES / "lsbias" / "vdd_off.txt").read_text().splitlines() if line.strip()]
    return dict(zip(names, np.array(rows, dtype=float).T))


def off_rest(waves):
    return lsbias.vdd_off_rest(waves, OFF_HOLD, TOLERANCE, CURRENT_TOLERANCE)


# measurement

@pytest.mark.parametrize("value", [1.749, 1.751, 1.949, 1.951])
@pytest.mark.parametrize("net", ["int1", "int2"])
def test_int_at_rest_just_inside_and_outside_the_window(value, net):
    plan = PLANS["together"]
    at_rest = lsbias.rest(waves_of(plan, **{net: value}), plan, WINDOW, TOLERANCE,
                          CURRENT_TOLERANCE)
    measured = getattr(at_rest, net)
    assert measured == pytest.approx(value, abs=1e-9)
    assert lsbias.figure_line("int_v", measured) == f"int_v = {value:.6f}"
    assert (1.75 <= measured <= 1.95) == (value in (1.751, 1.949))


@pytest.mark.parametrize("value", [99.9, 100.1])
def test_static_current_just_under_and_over_the_limit(value):
    plan = PLANS["together"]
    at_rest = lsbias.rest(waves_of(plan, current=value * 1e-9), plan, WINDOW, TOLERANCE,
                          CURRENT_TOLERANCE)
    assert at_rest.current * 1e9 == pytest.approx(value, abs=1e-9)
    assert lsbias.figure_line("i_static_na", at_rest.current * 1e9) == f"i_static_na = {value:.4f}"
    assert (at_rest.current * 1e9 > 100) == (value > 100)


@pytest.mark.parametrize("value", [0.249, 0.251])
def test_droop_just_under_and_over_the_limit(value):
    plan = PLANS["together"]
    waves = waves_of(plan, droop=(value, 0.1))
    dips, charges = lsbias.droops(waves, plan, lsbias.rest(waves, plan, WINDOW, TOLERANCE,
                                                           CURRENT_TOLERANCE))
    assert dips["rise"] == pytest.approx(value, abs=1e-9)
    assert dips["fall"] == pytest.approx(0.1, abs=1e-9)
    # a triangle of 100 uA over 100 ps
    assert charges["rise"] == pytest.approx(5e-15, rel=1e-6)
    assert (lsbias.largest(dips)[1] > 0.25) == (value > 0.25)


@pytest.mark.parametrize("rise, fall, worse", [(0.12, 0.2, "fall"), (0.2, 0.12, "rise")])
def test_larger_droop_of_both_edges_in_both_orders(rise, fall, worse):
    plan = PLANS["together"]
    waves = waves_of(plan, droop=(rise, fall))
    dips, _ = lsbias.droops(waves, plan, lsbias.rest(waves, plan, WINDOW, TOLERANCE,
                                                     CURRENT_TOLERANCE))
    assert lsbias.largest(dips) == (worse, pytest.approx(0.2, abs=1e-9))


@pytest.mark.parametrize("limit, inside", [(198.2, True), (198.0, False)])
def test_vdd_off_current_of_a_hand_written_result_just_inside_and_past_a_limit(tmp_path, limit,
                                                                               inside):
    path = tmp_path / "lsbias_vdd_off.raw"
    write_raw(path, hand_off(), "lsbias vdd_off", ascii=True)
    off = off_rest(read_raw(path))
    assert off.current * 1e9 == pytest.approx(198.1, abs=1e-9)
    assert [off.vbias, off.int1, off.int2] == pytest.approx([1.700865, 0.00376, 1.26328],
                                                            abs=1e-12)
    assert off.moves["x1.int2"] == pytest.approx(0.18e-3, rel=1e-6)
    line = lsbias.figure_line("i_vdd_off_na", off.current * 1e9)
    assert line == "i_vdd_off_na = 198.1000"
    assert (float(line.split("=")[1]) <= limit) == inside


@pytest.mark.parametrize("rest", [37e-9, -37e-9])
def test_vdd_off_limit_is_twice_the_rest_current_and_a_nanoampere(rest):
    assert lsbias.off_limit(rest) == pytest.approx(75e-9, rel=1e-12)


@pytest.mark.parametrize("current, over", [(74.99e-9, False), (75.01e-9, True)])
def test_vdd_off_ratio_just_inside_and_past_its_row(current, over):
    ratio = abs(current) / lsbias.off_limit(37e-9)
    line = lsbias.figure_line("off_current_ratio", ratio)
    assert (float(line.split("=")[1]) > 1) == over


def test_vdd_off_limit_of_a_garbled_rest_fails():
    with pytest.raises(BenchError, match="not a number"):
        lsbias.off_limit(math.nan)


@pytest.mark.parametrize("shape", ["ramp", "bump"])
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("share", [0.9, 1.1])
@pytest.mark.parametrize("name", lsbias.OFF_WATCHED)
def test_vdd_off_hold_that_still_moves_fails(name, share, sign, shape):
    # a ramp moves most at the end of the hold, a bump in its middle and back
    waves = hand_off()
    time = waves["time"]
    tolerance = CURRENT_TOLERANCE if name.startswith("i(") else TOLERANCE
    if shape == "ramp":
        profile = time / OFF_HOLD
    else:
        profile = knots([(0.0, 0.0), (1e-6, 0.0), (2e-6, 1.0), (3e-6, 0.0)], time)
    waves[name] = waves[name][0] + sign * share * tolerance * profile
    if share > 1:
        with pytest.raises(BenchError, match=rf"{re.escape(name)} moves by .* with VDD off, not"
                                             r" under .* so it is not at rest"):
            off_rest(waves)
    else:
        assert off_rest(waves).moves[name] == pytest.approx(share * tolerance, rel=1e-6)


@pytest.mark.parametrize("name, message", [
    *[(name, f"{re.escape(name)} is missing") for name in lsbias.OFF_WATCHED],
    ("time", "do not start at the operating point")])
def test_vdd_off_results_without_a_vector_fail(name, message):
    waves = hand_off()
    del waves[name]
    with pytest.raises(BenchError, match=message):
        off_rest(waves)


def test_vdd_off_results_that_start_late_or_stop_early_fail():
    waves = hand_off()
    with pytest.raises(BenchError, match="do not start at the operating point"):
        off_rest({name: values[1:] for name, values in waves.items()})
    with pytest.raises(BenchError, match="do not cover 0 to 5 us"):
        off_rest({name: values[:-2] for name, values in waves.items()})


@pytest.mark.parametrize("value", [99.9e-6, 100.1e-6])
def test_startup_just_under_and_over_the_limit(value):
    plan = PLANS["together"]
    measured = lsbias.settling_time(waves_of(plan, startup=value), "vbias", plan.up,
                                    plan.rest_low, VBIAS, BAND)
    assert measured == pytest.approx(value, abs=1e-12)
    assert lsbias.figure_line("startup_us", measured * 1e6) == f"startup_us = {value * 1e6:.4f}"
    assert (measured > 100e-6) == (value > 100e-6)


def test_startup_within_the_band_from_the_start_is_zero():
    plan = PLANS["vddq_first"]
    waves = waves_of(plan, startup=10e-6)
    waves["vbias"] = np.where(waves["time"] >= plan.up, VBIAS - 0.03, 1.6)
    assert lsbias.settling_time(waves, "vbias", plan.up, plan.rest_low, VBIAS, BAND) == 0.0


@pytest.mark.parametrize("times", [(10e-6, 30e-6, 20e-6), (30e-6, 10e-6, 20e-6),
                                   (20e-6, 10e-6, 30e-6)])
def test_latest_startup_of_three_orders_in_any_order(times):
    runs = {name: (plan, waves_of(plan, startup=time))
            for (name, plan), time in zip(PLANS.items(), times)}
    finals, measured = lsbias.startups(runs, BAND, WINDOW, TOLERANCE)
    assert finals == pytest.approx(dict.fromkeys(PLANS, VBIAS))
    assert list(measured.values()) == pytest.approx(list(times), abs=1e-12)
    latest = list(PLANS)[times.index(30e-6)]
    assert lsbias.largest(measured) == (latest, pytest.approx(30e-6, abs=1e-12))


@pytest.mark.parametrize("value", [399, 401])
def test_decap_just_under_and_over_the_limit(value):
    frequency = 10e6
    admittance = complex(2e-6, 2 * math.pi * frequency * value * 1e-15)
    measured = lsbias.capacitance(1 / admittance, frequency)
    assert measured * 1e15 == pytest.approx(value, abs=1e-9)
    assert lsbias.figure_line("decap_ff", measured * 1e15) == f"decap_ff = {value:.3f}"


@pytest.mark.parametrize("impedance", [0j, complex(1e3, 1e3), complex(1e3, 0)])
def test_impedance_that_is_not_a_capacitance_fails(impedance):
    with pytest.raises(BenchError):
        lsbias.capacitance(impedance, 10e6)


@pytest.mark.parametrize("drift, moves", [(0.9e-3, False), (1.1e-3, True)])
def test_vbias_that_is_not_still_fails(drift, moves):
    plan = PLANS["together"]
    waves = waves_of(plan, drift=drift)
    if moves:
        with pytest.raises(BenchError, match="vbias moves by .* so it is not at rest"):
            lsbias.rest(waves, plan, WINDOW, TOLERANCE, CURRENT_TOLERANCE)
    else:
        at_rest = lsbias.rest(waves, plan, WINDOW, TOLERANCE, CURRENT_TOLERANCE)
        assert at_rest.moves["vbias at 200 us"] == pytest.approx(drift, rel=1e-6)


def test_current_that_is_not_still_fails():
    plan = PLANS["together"]
    waves = waves_of(plan)
    waves["i(vbiasq)"] = waves["i(vbiasq)"] - 2e-9 * (waves["time"] > plan.rest_low - 1e-6)
    with pytest.raises(BenchError, match=r"i\(vbiasq\) moves"):
        lsbias.rest(waves, plan, WINDOW, TOLERANCE, CURRENT_TOLERANCE)


def test_results_that_stop_early_or_lack_a_vector_fail():
    plan = PLANS["together"]
    waves = waves_of(plan)
    short = {name: values[waves["time"] < plan.rest_high] for name, values in waves.items()}
    with pytest.raises(BenchError, match="do not cover"):
        lsbias.rest(short, plan, WINDOW, TOLERANCE, CURRENT_TOLERANCE)
    del waves["x1.int2"]
    with pytest.raises(BenchError, match="x1.int2 is missing"):
        lsbias.rest(waves, plan, WINDOW, TOLERANCE, CURRENT_TOLERANCE)


def test_load_that_does_not_follow_a_fails():
    plan = PLANS["together"]
    waves = waves_of(plan)
    waves["out5"] = np.zeros_like(waves["time"])
    with pytest.raises(BenchError, match="out5 is 0.000 V .* with A high"):
        lsbias.check_loads({"together": (plan, waves)}, OUTPUTS, VDDQ)


@pytest.mark.parametrize("text, message", [
    ("vbias_op_v = 2.4\nimpedance_real = 1\n", "impedance_imag 0 times"),
    ("vbias_op_v = 2.4\nvbias_op_v = 2.4\nimpedance_real = 1\nimpedance_imag = -3e4\n",
     "vbias_op_v 2 times"),
    ("vbias_op_v = 2.4.1\nimpedance_real = 1\nimpedance_imag = -3e4\n", "not a number"),
    ("vbias_op_v = nan\nimpedance_real = 1\nimpedance_imag = -3e4\n", "not a number"),
])
def test_garbled_printed_values_fail(text, message):
    with pytest.raises(BenchError, match=message):
        lsbias.printed(text, lsbias.DECAP_NAMES)


# stimulus

def test_plans_put_both_supplies_up_and_the_edges_where_they_say():
    together, vdd_first, vddq_first = PLANS.values()
    assert together.vdd == [(0.0, 0.0), (1e-6, VDD)]
    assert together.vddq == [(0.0, 0.0), (1e-6, VDDQ)]
    assert vdd_first.vdd == [(0.0, 0.0), (1e-6, VDD)]
    assert vddq_first.vddq == [(0.0, 0.0), (1e-6, VDDQ)]
    for supply in (vdd_first.vddq, vddq_first.vdd):
        assert [time for time, _ in supply] == pytest.approx([0.0, 20e-6, 21e-6])
    assert [level for _, level in vdd_first.vddq] == [0.0, 0.0, VDDQ]
    assert [level for _, level in vddq_first.vdd] == [0.0, 0.0, VDD]
    assert [plan.up for plan in PLANS.values()] == pytest.approx([1e-6, 21e-6, 21e-6])
    assert [time for time, _ in together.a] == pytest.approx(
        [0.0, 200e-6, 200.00002e-6, 300.00002e-6, 300.00004e-6])
    assert [level for _, level in together.a] == [0.0, 0.0, VDD, VDD, 0.0]
    assert together.stop == pytest.approx(350.00004e-6)
    assert vdd_first.a == [(0.0, 0.0)] and vdd_first.rest_high is None
    times = np.array([time for time, _ in together.guard_points()])
    after = times[(times >= 200e-6) & (times <= 200e-6 + 200e-12 + 1e-18)]
    assert len(after) == 201 and np.diff(after).max() == pytest.approx(1e-12)


# the whole bench

DECAP_PRINTED = "vbias_op_v = 2.4000002\nimpedance_real = 5.0e+00\nimpedance_imag = -3.0e+04\n"


@pytest.fixture
def bench(tmp_path, monkeypatch, fake_ngspice):
    """Runs the bench with a fake ngspice that returns the synthetic results of each plan."""
    folder = tmp_path / "run"
    folder.mkdir()
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_HEADER", str(write_header(tmp_path)))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(BIAS))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_VDDQ", str(VDDQ))
    monkeypatch.setenv("SIGNOFF_CORNER", "typ_1p20V_3p30V_25C")
    fake_ngspice('if [ "$2" = "-r" ]; then cp "${4%.sp}.results" "$3";'
                 ' if [ -f "${4%.sp}.notes" ]; then cat "${4%.sp}.notes"; fi;'
                 ' else cat decap.txt; fi')
    (folder / "decap.txt").write_text(DECAP_PRINTED)

    def run(args=("--load", str(LOAD)), drop=None, **changes):
        for name, plan in PLANS.items():
            waves = waves_of(plan, **changes.get(name, {}))
            waves.pop(drop, None)
            write_raw(folder / f"lsbias_{name}.results", waves, "lsbias")
        # a test that needs other VDD-off results writes them first
        off = folder / "lsbias_vdd_off.results"
        if not off.exists():
            write_raw(off, hand_off(), "lsbias vdd_off")
        return lsbias.main(list(args))
    run.folder = folder
    return run


def test_bench_prints_every_figure_from_synthetic_results(bench, capsys):
    assert bench(together={"startup": 30e-6, "droop": (0.12, 0.2)},
                 vdd_first={"startup": 40e-6}) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines == ["int_v = 1.800000", "int_v = 1.800000", "vbias_v = 2.400000",
                     "i_static_na = 37.0000", "i_vdd_off_na = 198.1000",
                     f"off_current_ratio = {198.1 / 75:.6f}", "startup_us = 40.0000",
                     "droop_v = 0.200000",
                     f"decap_ff = {lsbias.capacitance(5 - 3e4j, 10e6) * 1e15:.3f}"]
    log = (bench.folder / "lsbias.log").read_text()
    assert ("current from VDDQ into LSBIAS_X1: 198.1000 nA with VDD off, 37.0000 nA with both"
            " supplies up, limit 75.0000 nA") in log
    assert "VDD off: operating point VBIAS 1.700865 V, INT1 0.003760 V, INT2 1.263280 V" in log
    assert log.count("i_vdd_off_na = ") == log.count("i_static_na = ") == 1
    off_deck = (bench.folder / "lsbias_vdd_off.sp").read_text()
    assert "vvdd vdd 0 0\n" in off_deck and "va a 0 0\n" in off_deck
    assert "vbiasq biasq 0 3.3\n" in off_deck and "xbias vbias vdd biasq 0 LSBIAS_X1" in off_deck
    assert off_deck.count(" LSUP_X1\n") == 8
    assert ".tran 5e-08 5e-06 0 5e-08\n" in off_deck and "uic" not in off_deck.lower()
    assert f"bias netlist {BIAS} (* LSBIAS_X1 clamp gate bias" in log
    assert f"load netlist {LOAD} (* LSUP_X1 protected level-up shifter" in log
    assert "latest start-up vdd_first, worse droop A falling" in log
    deck = (bench.folder / "lsbias_together.sp").read_text()
    assert deck.count(" LSUP_X1\n") == 8 and "vprobe vbias vbias_probe 0" in deck
    assert "xbias vbias vdd biasq 0 LSBIAS_X1" in deck
    assert read_raw(bench.folder / "lsbias_together.raw")["vbias"][-1] == pytest.approx(VBIAS)


def assert_fails(code, capsys, message):
    captured = capsys.readouterr()
    assert code == 1
    assert captured.out == ""
    assert message in captured.err


def test_bench_with_vbias_not_still_fails(bench, capsys):
    assert_fails(bench(vddq_first={"drift": 2e-3}), capsys, "not at rest")


def test_bench_with_a_missing_vector_fails(bench, capsys):
    assert_fails(bench(drop="x1.int2"), capsys, "x1.int2 is missing")


def test_bench_with_a_missing_netlist_fails(bench, capsys, monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "LSBIAS_X1.spice"))
    assert_fails(bench(), capsys, "does not exist")
    assert_fails(bench(("--load", str(tmp_path / "LSUP_X1.spice"))), capsys, "does not exist")


@pytest.mark.parametrize("bias, load, message", [
    (CASES / "lsbias" / "bias_garbled.spice", LOAD, "bias_garbled.spice:23"),
    (BIAS, CASES / "lsbias" / "load_unnamed_int2.spice", "has no net INT2"),
    (BIAS, CASES / "stress_reference.spice", "holds no .subckt LSUP_X1"),
    (LOAD, LOAD, "holds no .subckt LSBIAS_X1"),
])
def test_bench_with_a_garbled_netlist_fails(bench, capsys, monkeypatch, bias, load, message):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(bias))
    assert_fails(bench(("--load", str(load))), capsys, message)


@pytest.mark.parametrize("script, message", [
    ("echo 'Error: circuit not parsed.'\nexit 1", "exited with 1"),
    ("echo 'doAnalyses: TRAN:  Timestep too small'\nexit 0", "reported an error"),
    ("exit 0", "wrote no lsbias_together.raw"),
])
def test_bench_with_a_failed_ngspice_run_fails(tmp_path, monkeypatch, capsys, fake_ngspice,
                                               script, message):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(write_header(tmp_path)))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(BIAS))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_VDDQ", str(VDDQ))
    fake_ngspice(script)
    assert_fails(lsbias.main(["--load", str(LOAD)]), capsys, message)
    retried = sorted(path.name for path in (tmp_path / "run").glob("lsbias_together_run*.log"))
    assert retried == (["lsbias_together_run1.log", "lsbias_together_run2.log"]
                       if "Timestep" in script else [])


def test_bench_with_decap_values_missing_fails(bench, capsys):
    (bench.folder / "decap.txt").write_text("vbias_op_v = 2.4\n")
    assert_fails(bench(), capsys, "impedance_real 0 times")


def test_bench_with_the_cell_alone_away_from_rest_fails(bench, capsys):
    (bench.folder / "decap.txt").write_text(DECAP_PRINTED.replace("2.4000002", "2.4012"))
    assert_fails(bench(), capsys, "from its rest with the loads")


def test_bench_with_vdd_off_not_still_fails(bench, capsys):
    waves = hand_off()
    waves["vbias"] = waves["vbias"] + 2e-3 * waves["time"] / OFF_HOLD
    write_raw(bench.folder / "lsbias_vdd_off.results", waves, "lsbias vdd_off")
    assert_fails(bench(), capsys, "vbias moves by 0.002 V in the first 5 us")


def test_bench_with_a_vdd_off_vector_missing_fails(bench, capsys):
    waves = hand_off()
    del waves["i(vbiasq)"]
    write_raw(bench.folder / "lsbias_vdd_off.results", waves, "lsbias vdd_off")
    assert_fails(bench(), capsys, "i(vbiasq) is missing")


def test_bench_with_a_garbled_vdd_off_line_fails(bench, capsys):
    path = bench.folder / "lsbias_vdd_off.results"
    write_raw(path, hand_off(), "lsbias vdd_off", ascii=True)
    text = path.read_text()
    assert text.count("\t1.700865000000000e+00\n") == 1
    path.write_text(text.replace("\t1.700865000000000e+00\n", "\t1.7008650e+00 V\n"))
    assert_fails(bench(), capsys, "point 0 has 2 words for vector 1")


def test_bench_whose_vdd_off_operating_point_is_a_transient_fails(bench, capsys):
    (bench.folder / "lsbias_vdd_off.notes").write_text("Note: Transient op started\n")
    assert_fails(bench(), capsys, "found no DC operating point with VDD off")


# a second calculation

def test_vdd_off_current_against_an_operating_point_of_the_schematic_alone(tmp_path):
    # the bench's deck on the extracted cells with eight loads, against a plain .op of the
    # schematic LSBIAS_X1 alone, at the corner of the largest current
    name = "fast_1p32V_3p60V_m40C"
    corner = characterise.read_corners()[name]
    vddq = corner.supplies["VDDQ"]
    header = tmp_path / "header.spice"
    header.write_text("\n".join([f"* {name}", *corner.header()]) + "\n")
    bench = lsbias.Bench(header, EXTRACTED / "LSBIAS_X1.spice", "LSBIAS_X1",
                         EXTRACTED / "LSUP_X1.spice", "LSUP_X1", 8, 10e-15, ROOT / ".spiceinit",
                         "method=gear", 10e6, 20e-12).prepare()
    off = off_rest(bench.vdd_off(tmp_path, name, vddq, OFF_HOLD))

    deck = tmp_path / "alone.sp"
    deck.write_text("\n".join([
        "* LSBIAS_X1 alone, VDD at 0 V", *corner.header(), f".include {BIAS}",
        "vvdd vdd 0 0", f"vvddq vddq 0 {vddq}", "xbias vbias vdd vddq 0 LSBIAS_X1",
        ".control", "op", "let i_vddq_na = -i(vvddq)*1e9", "let vbias_v = v(vbias)",
        "print i_vddq_na vbias_v", ".endc", ".end"]) + "\n")
    alone = lsbias.printed(run_batch(deck, tmp_path, ROOT / ".spiceinit"),
                           ["i_vddq_na", "vbias_v"])
    assert 0.98 <= off.current * 1e9 / alone["i_vddq_na"] <= 1.02, (off.current, alone)
    assert off.vbias == pytest.approx(alone["vbias_v"], abs=0.01)
