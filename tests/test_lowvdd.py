import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))
sys.dont_write_bytecode = True

import kit  # noqa: E402
import lowvdd  # noqa: E402
from benchfiles import write_header  # noqa: E402
from stresslib import BenchError  # noqa: E402

VDD = 1.2
VDDQ = 3.3
WINDOW = 10e-9
BAND = 0.1
PLAN = kit.edges(VDD, 50e-12, WINDOW + 1e-9)
RISE_MID = PLAN.rise + PLAN.ramp / 2
FALL_MID = PLAN.fall + PLAN.ramp / 2
LSUP = ROOT / "cells" / "LSUP_X1.spice"
BIAS = ROOT / "cells" / "LSBIAS_X1.spice"


# bisection

def counted(threshold):
    calls = []

    def switches(level):
        calls.append(level)
        return level >= threshold
    return switches, calls


@pytest.mark.parametrize("offset, above", [(-1e-9, 0), (1e-9, 1)])
def test_bisection_just_below_and_above_a_threshold(offset, above):
    low, high, steps = 0.3, 1.08, 8
    step = (high - low) / 2 ** steps
    grid = low + 100 * step
    switches, calls = counted(grid + offset)
    value, failed, at_bound = lowvdd.lowest(switches, low, high, steps)
    assert len(calls) == steps + 2
    assert value == pytest.approx(grid + above * step, abs=1e-12)
    assert failed == pytest.approx(value - step, abs=1e-12)
    assert not at_bound


def test_bisection_that_never_switches_at_the_top_fails():
    switches, calls = counted(1.2)
    with pytest.raises(BenchError, match="does not switch at the upper bound, 1.08 V"):
        lowvdd.lowest(switches, 0.3, 1.08, 8)
    assert calls == [1.08]


def test_bisection_that_switches_at_the_bottom_gives_the_bound():
    switches, calls = counted(0.1)
    assert lowvdd.lowest(switches, 0.3, 1.08, 8) == (0.3, None, True)
    assert calls == [1.08, 0.3]


def test_bisection_passes_on_a_failed_run():
    def switches(level):
        if level < 1:
            raise BenchError("ngspice exited with 1")
        return True
    with pytest.raises(BenchError, match="exited with 1"):
        lowvdd.lowest(switches, 0.3, 1.08, 8)


@pytest.mark.parametrize("low, high, steps", [(1.08, 0.3, 8), (0.3, 0.3, 8), (0.3, 1.08, 0)])
def test_bisection_with_bad_bounds_or_steps_fails(low, high, steps):
    with pytest.raises(BenchError, match="the search needs"):
        lowvdd.lowest(counted(0.5)[0], low, high, steps)


# switching

def knots(points, time):
    times, values = zip(*points)
    return np.interp(time, times, values)


def synthetic(rise=1e-9, fall=1e-9, top=VDDQ, rest=0.0):
    """X ramps from its rail after A at half VDD and reaches the edge of the band at rise or
    fall after it, topping out at top."""
    rise_end = RISE_MID + rise / (1 - BAND) * (top / VDDQ)
    fall_end = FALL_MID + fall / (1 - BAND)
    time = np.unique(np.concatenate([np.linspace(0.0, PLAN.stop, 23001),
                                     [RISE_MID, FALL_MID, rise_end, fall_end]]))
    output = knots([(0.0, rest), (RISE_MID, rest), (max(rise_end, RISE_MID + 1e-12), top),
                    (FALL_MID, top), (fall_end, 0.0), (PLAN.stop, 0.0)], time)
    return {"time": time, "a": knots(PLAN.points(), time), "x": output}


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("late, switches", [(-0.01e-9, True), (0.01e-9, False)])
def test_switching_just_inside_and_outside_the_window(edge, late, switches):
    waves = synthetic(**{edge: WINDOW + late})
    verdict = lowvdd.judge(waves, PLAN, VDDQ, WINDOW, BAND)
    assert verdict.switches == switches
    if not switches:
        assert f"10 ns after A {'rising' if edge == 'rise' else 'falling'}" in verdict.text


@pytest.mark.parametrize("top, switches", [(0.901 * VDDQ, True), (0.899 * VDDQ, False)])
def test_output_just_inside_and_outside_the_band(top, switches):
    verdict = lowvdd.judge(synthetic(rise=0.5e-9, top=top), PLAN, VDDQ, WINDOW, BAND)
    assert verdict.switches == switches


def test_output_that_rests_high_with_a_low_does_not_switch():
    waves = synthetic()
    waves["x"] = np.full_like(waves["time"], VDDQ)
    verdict = lowvdd.judge(waves, PLAN, VDDQ, WINDOW, BAND)
    assert not verdict.switches and "rests at 3.300 V with A low" in verdict.text


def test_results_too_short_for_the_window_or_without_an_edge_fail():
    short = kit.edges(VDD, 50e-12, WINDOW / 2)
    with pytest.raises(BenchError, match="short of the 10 ns window"):
        lowvdd.judge(synthetic(), short, VDDQ, WINDOW, BAND)
    waves = synthetic()
    waves["a"] = np.zeros_like(waves["time"])
    with pytest.raises(BenchError, match="A never rises"):
        lowvdd.judge(waves, PLAN, VDDQ, WINDOW, BAND)


# the whole bench

# numpy is left out so that each fake run starts quickly
FAKE = r'''
import os, re, struct, sys
from pathlib import Path

args = sys.argv[1:]
deck = Path(args[-1])
raw = Path(args[args.index("-r") + 1])
text = deck.read_text()
vdd = float(re.search(r"^vvdd vdd 0 (\S+)", text, re.M).group(1))
vddq = float(re.search(r"^vvddq vddq 0 (\S+)", text, re.M).group(1))
numbers = [float(word) for word in re.search(r"^va a 0 pwl (.*)$", text, re.M).group(1).split()]
points = list(zip(numbers[0::2], numbers[1::2]))
stop = float(re.search(r"^\.tran \S+ (\S+)", text, re.M).group(1))
cell = "kit" if "sg13g2_LevelUp" in text else "lsup"
if vdd < float(os.environ.get("FAKE_FAIL_BELOW", "0")):
    print("Error: circuit not parsed.")
    sys.exit(1)


def interp(time, knots):
    for (t0, v0), (t1, v1) in zip(knots, knots[1:]):
        if t0 <= time <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    return knots[-1][1]


rise, fall = points[1][0] + 1e-9, points[3][0] + 1e-9
output = [(0, 0), (rise, 0), (rise + 1e-10, vddq), (fall, vddq), (fall + 1e-10, 0), (stop, 0)]
if vdd < float(os.environ[f"FAKE_{cell.upper()}"]):
    output = [(0, 0), (stop, 0)]
times = sorted(set([stop * index / 2300 for index in range(2301)] + [t for t, _ in points]))
rows = [(time, interp(time, points), interp(time, output)) for time in times]
names = ["time", "v(a)", "v(x)"]
head = ["Title: * fake", "Date: none", "Plotname: Transient Analysis", "Flags: real",
        f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
head += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
data = b"".join(struct.pack("<3d", *row) for row in rows)
if os.environ.get("FAKE_TRUNCATE"):
    data = data[:-100]
raw.write_bytes(("\n".join(head) + "\nBinary:\n").encode() + data)
'''


@pytest.fixture
def bench(tmp_path, monkeypatch, fake_ngspice):
    """Runs the bench with a fake ngspice whose X follows A at and above a VDD for each cell."""
    folder = tmp_path / "run"
    folder.mkdir()
    for name, value in (("DIR", folder), ("HEADER", write_header(tmp_path)), ("NETLIST", LSUP),
                        ("VDD", VDD), ("VDDQ", VDDQ), ("CORNER", "typ_1p20V_3p30V_25C"),
                        ("PROCESS", "tt"), ("TEMP", 25)):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    script = tmp_path / "fake.py"
    script.write_text(FAKE)
    fake_ngspice(f'exec "{sys.executable}" -S "{script}" "$@"')

    def run(lsup=0.6, kit=0.9, args=("--bias", str(BIAS), "--steps", "4"), **extra):
        monkeypatch.setenv("FAKE_LSUP", str(lsup))
        monkeypatch.setenv("FAKE_KIT", str(kit))
        for name, value in extra.items():
            monkeypatch.setenv(f"FAKE_{name.upper()}", str(value))
        return lowvdd.main(list(args))
    run.folder = folder
    return run


def grid_above(threshold, low=0.3, high=VDD, steps=4):
    step = (high - low) / 2 ** steps
    return low + np.ceil((threshold - low) / step - 1e-9) * step


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines()}


def test_bench_finds_the_lowest_vdd_of_each_cell(bench, capsys):
    assert bench() == 0
    printed = figures(capsys.readouterr().out)
    expected = {"lsup_v": grid_above(0.6), "kit_v": grid_above(0.9)}
    expected["margin_v"] = expected["kit_v"] - expected["lsup_v"]
    assert list(printed) == list(expected)
    assert printed == pytest.approx(expected, abs=1e-6)
    log = (bench.folder / "lowvdd.log").read_text()
    assert log.startswith("lowvdd bench at typ_1p20V_3p30V_25C: process tt, 25 C, VDDQ 3.3 V")
    assert f"lsup_fail_v = {expected['lsup_v'] - 0.05625:.6f}" in log
    assert len(list(bench.folder.glob("lowvdd_lsup_*.sp"))) == 6
    deck = (bench.folder / "lowvdd_lsup_2.sp").read_text()
    assert "vvdd vdd 0 0.3\n" in deck and "xbias vbias biasdd biasq 0 LSBIAS_X1" in deck


def test_bench_that_switches_at_the_lower_bound_prints_the_bound(bench, capsys):
    assert bench(lsup=0.2) == 0
    assert figures(capsys.readouterr().out)["lsup_v"] == pytest.approx(0.3)
    log = (bench.folder / "lowvdd.log").read_text()
    assert "LSUP_X1 still switches at the lower bound, 0.3 V" in log
    assert "lsup_fail_v" not in log


def assert_fails(code, capsys, message):
    captured = capsys.readouterr()
    assert code == 1
    assert captured.out == ""
    assert message in captured.err
    assert captured.err.startswith("lowvdd: ") and captured.err.count("\n") == 1


def test_bench_with_a_cell_that_fails_at_the_upper_bound_fails(bench, capsys):
    assert_fails(bench(kit=1.25), capsys,
                 "sg13g2_LevelUp: the cell does not switch at the upper bound, 1.2 V")


def test_bench_with_a_failed_run_below_the_top_fails(bench, capsys):
    assert_fails(bench(fail_below=0.5), capsys, "ngspice exited with 1 on lowvdd_lsup_2.sp")


def test_bench_with_a_garbled_result_fails(bench, capsys):
    assert_fails(bench(truncate=1), capsys, "lowvdd_lsup_1.raw is truncated")


@pytest.mark.parametrize("what", ["netlist", "bias", "kit netlist"])
def test_bench_with_a_missing_file_fails(bench, capsys, monkeypatch, tmp_path, what):
    args = ["--bias", str(BIAS)]
    if what == "netlist":
        monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "LSUP_X1.spice"))
    elif what == "bias":
        args = ["--bias", str(tmp_path / "LSBIAS_X1.spice")]
    else:
        args += ["--kit-netlist", str(tmp_path / "sg13g2_io.spi")]
    assert_fails(bench(args=args), capsys, "does not exist")
