import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))
sys.dont_write_bytecode = True

import kit  # noqa: E402
from benchfiles import write_header, write_raw  # noqa: E402
from stresslib import BenchError  # noqa: E402

VDD = 1.2
VDDQ = 3.3
PLAN = kit.edges(VDD, 50e-12, 10e-9)
RISE_MID = PLAN.rise + PLAN.ramp / 2
FALL_MID = PLAN.fall + PLAN.ramp / 2
SWING = 200e-12
LSUP = ROOT / "cells" / "LSUP_X1.spice"
BIAS = ROOT / "cells" / "LSBIAS_X1.spice"


def knots(points, time):
    times, values = zip(*points)
    return np.interp(time, times, values)


def pulse(start, width, charge):
    """A triangle of current that carries charge, as knots."""
    return [(start, 0.0), (start + width / 2, 2 * charge / width), (start + width, 0.0)]


def leak(low, high, time):
    """A current at low with A low and at high with A high, stepping over 2 ps centred on A's
    crossings of half VDD, so that its integral is that of a clean step there."""
    return knots([(0.0, low), (RISE_MID - 1e-12, low), (RISE_MID + 1e-12, high),
                  (FALL_MID - 1e-12, high), (FALL_MID + 1e-12, low)], time)


def synthetic(rise=150e-12, fall=600e-12, top=VDDQ, bottom=0.0, load=10e-15, leaks=None,
              charges=(4e-15, 2e-15)):
    """Results of one transient: X crosses half VDDQ rise and fall after A, the load's charge
    comes from VDDQ on the rising edge, and VDD gives charges on both edges."""
    leaks = leaks or {"dd": (100e-12, 80e-12), "q": (20e-12, 30e-12)}
    rise_at = RISE_MID + rise - SWING / 2
    fall_at = FALL_MID + fall - SWING / 2
    marks = [RISE_MID, FALL_MID, rise_at, rise_at + SWING, fall_at, fall_at + SWING]
    marks += [mark + offset for mark in (RISE_MID, FALL_MID) for offset in (-1e-12, 1e-12)]
    marks += [time for time, _ in PLAN.points()]
    marks += [start + SWING / 2 for start in (rise_at, fall_at)]
    time = np.unique(np.concatenate([np.linspace(0.0, PLAN.stop, 4201), marks]))
    output = knots([(0.0, 0.0), (rise_at, 0.0), (rise_at + SWING, top), (fall_at, top),
                    (fall_at + SWING, bottom), (PLAN.stop, bottom)], time)
    supply = leak(*leaks["dd"], time) + knots(pulse(rise_at, SWING, charges[0]), time) \
        + knots(pulse(fall_at, SWING, charges[1]), time)
    high = leak(*leaks["q"], time) + knots(pulse(rise_at, SWING, load * VDDQ), time)
    return {"time": time, "a": knots(PLAN.points(), time), "x": output,
            "i(vcelldd)": supply, "i(vcellq)": high}


def delays(waves):
    return (kit.delay(waves, VDD, VDDQ, PLAN.rise, PLAN.fall, True),
            kit.delay(waves, VDD, VDDQ, PLAN.fall, PLAN.stop, False))


# delay

def test_edges_ramp_from_rail_to_rail_at_the_slew_over_sixty_percent():
    assert PLAN.ramp == pytest.approx(50e-12 / 0.6)
    assert PLAN.points()[2] == (pytest.approx(1e-9 + PLAN.ramp), VDD)
    assert (PLAN.fall, PLAN.stop) == (pytest.approx(11e-9), pytest.approx(21e-9))
    with pytest.raises(BenchError, match="half period"):
        kit.edges(VDD, 50e-12, 80e-12)


@pytest.mark.parametrize("rise, fall", [(150e-12, 600e-12), (600e-12, 150e-12)])
def test_delays_of_hand_made_ramps(rise, fall):
    measured = delays(synthetic(rise, fall))
    assert measured == (pytest.approx(rise, abs=1e-15), pytest.approx(fall, abs=1e-15))


def test_crossing_that_never_comes_fails():
    waves = synthetic()
    waves["x"] = np.where(waves["time"] <= PLAN.fall, 0.0, waves["x"])
    with pytest.raises(BenchError, match="X never rises through 1.65 V after A rises"):
        kit.delay(waves, VDD, VDDQ, PLAN.rise, PLAN.fall, True)
    waves = synthetic()
    waves["a"] = np.where(waves["time"] > PLAN.fall, VDD, waves["a"])
    with pytest.raises(BenchError, match="A never falls"):
        kit.delay(waves, VDD, VDDQ, PLAN.fall, PLAN.stop, False)


@pytest.mark.parametrize("short, fails", [(0.0099, False), (0.0101, True)])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_output_that_stops_short_of_its_rail(short, fails, edge):
    if edge == "rise":
        waves = synthetic(top=VDDQ * (1 - short))
    else:
        waves = synthetic(bottom=VDDQ * short)
    if fails:
        with pytest.raises(BenchError, match="short of its rail"):
            delays(waves)
    else:
        delays(waves)


def test_output_already_past_half_before_the_edge_fails():
    waves = synthetic()
    waves["x"] = np.full_like(waves["time"], VDDQ)
    with pytest.raises(BenchError, match="already past 1.65 V before A rises"):
        kit.delay(waves, VDD, VDDQ, PLAN.rise, PLAN.fall, True)


def test_output_that_crosses_before_the_input_fails():
    with pytest.raises(BenchError, match="before A"):
        kit.delay(synthetic(rise=-30e-12), VDD, VDDQ, PLAN.rise, PLAN.fall, True)


@pytest.mark.parametrize("rise, fall, slower", [(150e-12, 600e-12, "fall"),
                                                (600e-12, 150e-12, "rise")])
def test_slower_edge_in_both_orders(rise, fall, slower):
    assert kit.slower({"rise": rise, "fall": fall}) == (slower, 600e-12)


# energy and leakage

def energy_of(waves, leak_low, leak_high):
    rise = kit.input_time(waves, VDD, PLAN.rise, PLAN.fall, True)
    fall = kit.input_time(waves, VDD, PLAN.fall, PLAN.stop, False)
    return kit.transition_energy(waves["time"], kit.supply_power(waves, VDD, VDDQ), rise, fall,
                                 leak_low, leak_high)


def test_energy_of_a_hand_made_current_with_leakage_taken_off():
    low = VDD * 100e-12 + VDDQ * 20e-12
    high = VDD * 80e-12 + VDDQ * 30e-12
    load = 10e-15
    expected = (load * VDDQ ** 2 + VDD * (4e-15 + 2e-15)) / 2
    assert energy_of(synthetic(load=load), low, high) == pytest.approx(expected, rel=1e-9)
    still = synthetic(load=load, leaks={"dd": (0.0, 0.0), "q": (0.0, 0.0)})
    assert energy_of(still, 0.0, 0.0) == pytest.approx(expected, rel=1e-9)
    # leakage left in counts half its energy over the 21 ns
    kept = energy_of(synthetic(load=load), 0.0, 0.0) - expected
    assert kept == pytest.approx((low * (RISE_MID + PLAN.stop - FALL_MID)
                                  + high * (FALL_MID - RISE_MID)) / 2, rel=1e-6)


@pytest.mark.parametrize("load", [10e-15, 20e-15])
def test_load_energy_is_half_c_v_squared_a_transition(load):
    waves = synthetic(load=load, leaks={"dd": (0.0, 0.0), "q": (0.0, 0.0)}, charges=(0.0, 0.0))
    assert energy_of(waves, 0.0, 0.0) == pytest.approx(load * VDDQ ** 2 / 2, rel=1e-9)


def test_energy_left_only_to_leakage_fails():
    waves = synthetic(load=0.0, charges=(0.0, 0.0))
    with pytest.raises(BenchError, match="no energy is left"):
        energy_of(waves, VDD * 100e-12 + VDDQ * 20e-12, VDD * 80e-12 + VDDQ * 30e-12)


def test_energy_without_a_meter_fails():
    waves = synthetic()
    del waves["i(vcellq)"]
    with pytest.raises(BenchError, match=r"i\(vcellq\) missing"):
        kit.supply_power(waves, VDD, VDDQ)


def static_values(part="cell", low=(100e-12, 20e-12), high=(80e-12, 30e-12), x=(0.0, VDDQ)):
    values = {"low_x": x[0], "high_x": x[1]}
    for state, (vdd, vddq) in (("low", low), ("high", high)):
        values[f"{state}_{part}_vdd"] = vdd
        values[f"{state}_{part}_vddq"] = vddq
    return values


def test_leakage_of_each_state_from_both_meters():
    powers = kit.leakage(static_values(), VDD, VDDQ, "cell")
    assert powers["low"] == pytest.approx(VDD * 100e-12 + VDDQ * 20e-12)
    assert powers["high"] == pytest.approx(VDD * 80e-12 + VDDQ * 30e-12)


def test_bias_cell_that_returns_current_into_vdd_counts_net_power():
    # the diode of LSBIAS_X1 returns the chain's current into VDD
    powers = kit.leakage(static_values("bias", (-37e-9, 37e-9), (-37e-9, 37e-9)), VDD, VDDQ,
                         "bias")
    assert powers["low"] == pytest.approx((VDDQ - VDD) * 37e-9)


@pytest.mark.parametrize("x, fails", [((0.0099 * VDDQ, VDDQ), False),
                                      ((0.0101 * VDDQ, VDDQ), True),
                                      ((0.0, 0.9901 * VDDQ), False),
                                      ((0.0, 0.9899 * VDDQ), True)])
def test_output_at_rest_just_inside_and_outside_its_rail(x, fails):
    values = static_values(x=x)
    if fails:
        with pytest.raises(BenchError, match="does not follow A"):
            kit.leakage(values, VDD, VDDQ, "cell")
    else:
        kit.leakage(values, VDD, VDDQ, "cell")


def test_power_at_rest_that_is_not_positive_fails():
    with pytest.raises(BenchError, match="not a positive power"):
        kit.leakage(static_values(high=(-100e-12, 20e-12)), VDD, VDDQ, "cell")


@pytest.mark.parametrize("numerator, denominator", [(0.0, 1.0), (1.0, 0.0), (-1.0, 2.0)])
def test_ratio_of_a_figure_that_is_not_positive_fails(numerator, denominator):
    with pytest.raises(BenchError, match="two positive figures"):
        kit.ratio("energy_ratio_10f", numerator, denominator)


# kit cell

def test_kit_cell_is_copied_alone_from_the_kit(tmp_path):
    source = kit.kit_source(kit.KIT_NETLIST)
    copy = kit.copy_subckt(source, "sg13g2_LevelUp", tmp_path / "cell.spice")
    lines = copy.read_text().splitlines()
    assert lines[1].lower().split()[:2] == [".subckt", "sg13g2_levelup"]
    assert lines[-1].lower().startswith(".ends") and len(lines) == 11


@pytest.mark.parametrize("name, source, message", [
    ("sg13g2_LevelUp", CASES / "kit" / "levelup_twice.spi", "2 times, not once"),
    ("sg13g2_LevelUp", CASES / "kit" / "levelup_open.spi", "has no .ends"),
    ("nokit_LevelUp", None, "0 times, not once"),
    ("sg13g2_LevelUp", CASES / "kit" / "none.spi", "cannot read"),
])
def test_kit_cell_that_is_missing_or_garbled_fails(tmp_path, name, source, message):
    source = source or kit.kit_source(kit.KIT_NETLIST)
    with pytest.raises(BenchError, match=message):
        kit.copy_subckt(source, name, tmp_path / "cell.spice")


# the whole bench

def printed_values(values):
    return "".join(f"{name} = {value:.10e}\n" for name, value in values.items())


# delays, the capacitance whose charge to VDDQ the supply gives, and VDD charges
LEAKS = {"lsup": {"dd": (100e-12, 80e-12), "q": (20e-12, 30e-12)},
         "kit": {"dd": (150e-12, 150e-12), "q": (40e-12, 40e-12)}}
RUNS = {("lsup", "10f"): (150e-12, 600e-12, 10e-15, (4e-15, 2e-15)),
        ("lsup", "20f"): (200e-12, 650e-12, 20e-15, (4e-15, 2e-15)),
        ("kit", "10f"): (540e-12, 630e-12, 30e-15, (8e-15, 6e-15)),
        ("kit", "20f"): (580e-12, 670e-12, 40e-15, (8e-15, 6e-15))}
STATIC = {"lsup": static_values() | static_values("bias", (-37e-9, 37e-9), (-37e-9, 37e-9)),
          "kit": static_values(low=(150e-12, 40e-12), high=(150e-12, 40e-12))}


@pytest.fixture
def bench(tmp_path, monkeypatch, fake_ngspice):
    """Runs the bench with a fake ngspice that returns synthetic results of each deck."""
    folder = tmp_path / "run"
    folder.mkdir()
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_HEADER", str(write_header(tmp_path)))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(LSUP))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_VDDQ", str(VDDQ))
    monkeypatch.setenv("SIGNOFF_CORNER", "typ_1p20V_3p30V_25C")
    fake_ngspice('if [ "$2" = "-r" ]; then cp "${4%.sp}.results" "$3"; else cat "${2%.sp}.txt"; fi')
    for (cell, load), (rise, fall, charge, charges) in RUNS.items():
        write_raw(folder / f"kit_{cell}_{load}.results",
                  synthetic(rise, fall, load=charge, leaks=LEAKS[cell], charges=charges), "kit")
    for cell, values in STATIC.items():
        (folder / f"kit_{cell}_static.txt").write_text(printed_values(values))

    def run(args=("--bias", str(BIAS))):
        return kit.main(list(args))
    run.folder = folder
    return run


def expected_figures():
    low = VDD * 100e-12 + VDDQ * 20e-12
    high = VDD * 80e-12 + VDDQ * 30e-12
    bias = (VDDQ - VDD) * 37e-9
    kit_leak = VDD * 150e-12 + VDDQ * 40e-12
    figures = {"lsup_leakage_pw": (low + high) / 2 * 1e12,
               "lsup_leakage_bias_pw": ((low + high) / 2 + bias / 8) * 1e12,
               "kit_leakage_pw": kit_leak * 1e12}
    for (cell, load), (rise, fall, charge, charges) in RUNS.items():
        figures[f"{cell}_rise_{load}_ps"] = rise * 1e12
        figures[f"{cell}_fall_{load}_ps"] = fall * 1e12
        figures[f"{cell}_energy_{load}_fj"] = (charge * VDDQ ** 2 + VDD * sum(charges)) / 2 * 1e15
    for load in ("10f", "20f"):
        for edge in ("rise", "fall"):
            figures[f"{edge}_ratio_{load}"] = (figures[f"lsup_{edge}_{load}_ps"]
                                               / figures[f"kit_{edge}_{load}_ps"])
        figures[f"delay_ratio_{load}"] = (figures[f"lsup_fall_{load}_ps"]
                                          / figures[f"kit_fall_{load}_ps"])
        figures[f"energy_ratio_{load}"] = (figures[f"lsup_energy_{load}_fj"]
                                           / figures[f"kit_energy_{load}_fj"])
    figures["leakage_ratio"] = figures["lsup_leakage_bias_pw"] / figures["kit_leakage_pw"]
    return figures


def test_bench_prints_every_figure_from_synthetic_results(bench, capsys):
    assert bench() == 0
    lines = capsys.readouterr().out.splitlines()
    measured = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines}
    expected = expected_figures()
    assert sorted(measured) == sorted(expected)
    for name, value in expected.items():
        assert measured[name] == pytest.approx(value, rel=1e-4, abs=2e-3), name
    log = (bench.folder / "kit.log").read_text()
    assert f"cell netlist {LSUP} (* LSUP_X1 protected level-up shifter" in log
    assert f"bias netlist {BIAS} (* LSBIAS_X1 clamp gate bias" in log
    assert "sg13g2_io.spi, .subckt sg13g2_LevelUp copied to" in log
    deck = (bench.folder / "kit_lsup_10f.sp").read_text()
    assert "xbias vbias biasdd biasq 0 LSBIAS_X1" in deck
    assert "xdut a vbias x celldd cellq 0 LSUP_X1" in deck
    deck = (bench.folder / "kit_kit_20f.sp").read_text()
    assert "xdut celldd cellq 0 a x sg13g2_LevelUp" in deck
    assert f".include {bench.folder / 'sg13g2_LevelUp.spice'}" in deck
    assert "cload x 0 2e-14" in deck and "LSBIAS_X1" not in deck


@pytest.mark.parametrize("lsup, reference", [((150e-12, 600e-12), (540e-12, 630e-12)),
                                             ((600e-12, 150e-12), (630e-12, 540e-12)),
                                             ((150e-12, 600e-12), (630e-12, 540e-12))])
def test_bench_delay_ratio_takes_each_cell_s_slower_edge(bench, capsys, lsup, reference):
    for cell, pair in (("lsup", lsup), ("kit", reference)):
        write_raw(bench.folder / f"kit_{cell}_20f.results", synthetic(*pair, leaks=LEAKS[cell]),
                  "kit")
    assert bench() == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["delay_ratio_20f"]) == pytest.approx(600 / 630, abs=1e-6)


def assert_fails(code, capsys, message):
    captured = capsys.readouterr()
    assert code == 1
    assert captured.out == ""
    assert message in captured.err
    assert captured.err.startswith("kit: ") and captured.err.count("\n") == 1


def test_bench_with_an_output_that_never_switches_fails(bench, capsys):
    waves = synthetic()
    waves["x"] = np.zeros_like(waves["time"])
    write_raw(bench.folder / "kit_kit_10f.results", waves, "kit")
    assert_fails(bench(), capsys, "X never rises")


def test_bench_with_garbled_static_values_fails(bench, capsys):
    (bench.folder / "kit_lsup_static.txt").write_text(
        printed_values(STATIC["lsup"]).replace("high_bias_vddq = ", "high_bias_vddq = x"))
    assert_fails(bench(), capsys, "not a number")


def replace_fake(bench, body):
    (bench.folder.parent / "tools" / "ngspice").write_text(f"#!/bin/sh\n{body}\n")


def test_bench_from_a_guessed_operating_point_fails(bench, capsys):
    replace_fake(bench, 'if [ "$2" = "-r" ]; then echo "Note: Transient op started"; '
                 'cp "${4%.sp}.results" "$3"; else cat "${2%.sp}.txt"; fi')
    assert_fails(bench(), capsys, "no DC operating point for kit_lsup_10f.sp")


@pytest.mark.parametrize("script, message", [
    ("echo 'Error: circuit not parsed.'\nexit 1", "exited with 1"),
    ("echo 'doAnalyses: TRAN:  Timestep too small'\nexit 0", "reported an error"),
    ('if [ "$2" = "-r" ]; then exit 0; else cat "${2%.sp}.txt"; fi', "wrote no kit_lsup_10f.raw"),
    ('if [ "$2" = "-r" ]; then head -c 900 "${4%.sp}.results" > "$3"; else cat "${2%.sp}.txt";'
     ' fi', "truncated"),
])
def test_bench_with_a_failed_ngspice_run_fails(bench, capsys, script, message):
    replace_fake(bench, script)
    assert_fails(bench(), capsys, message)


@pytest.mark.parametrize("what", ["netlist", "bias", "no bias", "kit netlist", "header"])
def test_bench_with_a_missing_file_fails(bench, capsys, monkeypatch, tmp_path, what):
    args = ["--bias", str(BIAS)]
    message = "does not exist"
    if what == "netlist":
        monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "LSUP_X1.spice"))
    elif what == "bias":
        args = ["--bias", str(tmp_path / "LSBIAS_X1.spice")]
    elif what == "no bias":
        args, message = [], "needs --bias"
    elif what == "kit netlist":
        args += ["--kit-netlist", str(tmp_path / "sg13g2_io.spi")]
    else:
        monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "none" / "header.spice"))
        message = "cannot read header"
    assert_fails(bench(args), capsys, message)
