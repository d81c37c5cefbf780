import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))
sys.dont_write_bytecode = True

import stress  # noqa: E402
from benchfiles import bench_environment, write_header  # noqa: E402
from stresslib import BenchError, Device, junction_max, lv_max, run_ngspice  # noqa: E402

LSDN = ROOT / "cells" / "LSDN_X1.spice"
STEPS = [50e-12, 10e-12, 1e-9]
NANO = 1e-9


def waves(**nets):
    length = len(next(iter(nets.values())))
    result = {"time": np.arange(length) * 1e-9}
    result.update({name: np.array(values, dtype=float) for name, values in nets.items()})
    return result


def state(name="off_vddq_low", current=0.5 * NANO, rest=0.25 * NANO, x=0.0, rail=1.2, before=0.0):
    supply, high = stress.OFF[name]
    return stress.OffState(name, stress.other(supply), high, current, rest, x, rail, before)


# current ratio and X

def test_limit_is_twice_the_rest_leakage_and_a_nanoampere():
    assert state(rest=0.25 * NANO).limit == pytest.approx(1.5 * NANO)
    assert state(rest=-0.25 * NANO).limit == pytest.approx(1.5 * NANO)
    assert state(current=-0.75 * NANO, rest=0.25 * NANO).ratio == pytest.approx(0.5)


@pytest.mark.parametrize("scale", [1 - 1e-4, 1 + 1e-4])
def test_off_current_just_inside_and_past_its_limit(scale):
    off = state(current=1.5 * NANO * scale, rest=0.25 * NANO)
    ratio, _ = stress.off_worst([off])
    assert (ratio.ratio > 1) == (scale > 1)
    printed = float(stress.figure_line(ratio.ratio, "off_current_ratio").split("=")[1])
    assert (printed > 1) == (scale > 1)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_off_state_in_both_orders(order):
    states = [state("off_vdd_low", current=0.8 * NANO, rest=0.1 * NANO, x=3.25, rail=3.3, before=3.3),
              state("off_vddq_high", current=3.0 * NANO, rest=2.0 * NANO, x=0.02, rail=1.2),
              state("off_vddq_low", current=0.6 * NANO, rest=0.0, x=1.17, rail=1.2, before=1.2)][::order]
    ratio, distance = stress.off_worst(states)
    # 0.8/1.2, 3.0/5.0 and 0.6/1.0 nA; 0.05, 0.02 and 0.03 V from a rail
    assert (ratio.name, ratio.ratio) == ("off_vdd_low", pytest.approx(2 / 3))
    assert (distance.name, distance.distance) == ("off_vdd_low", pytest.approx(0.05))


@pytest.mark.parametrize("x, rail, before, distance", [
    (0.3, 0.0, 0.0, 0.3), (0.3, 0.0, 3.3, 0.3), (-0.02, 1.2, 0.0, 0.02), (1.25, 1.2, 1.2, 0.05),
    (0.7, 1.2, 0.0, 0.7), (0.7, 1.2, 1.2, 0.5), (1.2, 1.2, 0.0, 1.2), (0.0, 3.3, 3.3, 3.3)])
def test_x_is_measured_from_the_rail_it_held(x, rail, before, distance):
    assert state(x=x, rail=rail, before=before).distance == pytest.approx(distance)


@pytest.mark.parametrize("field", ["current", "rest", "x", "before"])
def test_garbled_off_state_fails(field):
    off = state()
    setattr(off, field, math.nan)
    with pytest.raises(BenchError, match=f"off_vddq_low: {field} is not a number"):
        stress.off_worst([state("off_vdd_low"), off])


def test_no_off_state_fails():
    with pytest.raises(BenchError, match="no supply-off state"):
        stress.off_worst([])


# still holds with one supply off

def off_pairs(hold=8e-9, source="vddq"):
    return {line.name: (drop, line)
            for drop, line in stress.off_states(1.2, 3.3, STEPS, source, hold)}


def off_line(name="off_vddq_low", hold=8e-9):
    return off_pairs(hold)[name][1]


@pytest.mark.parametrize("source", ["vdd", "vddq"])
def test_off_states_fall_and_then_start_static(source):
    pairs = off_pairs(1e-3, source)
    assert list(pairs) == list(stress.OFF)
    for name, (drop, line) in pairs.items():
        supply, high = stress.OFF[name]
        on = stress.other(supply)
        levels = {"vdd": 1.2, "vddq": 3.3}
        assert drop.name == name.replace("off_", "drop_") and drop.whole and line.whole
        assert drop.input == line.input == source

        # the supply falls in 2 us from the rest state and stays off as long as the hold
        assert drop.points[supply] == [(0.0, levels[supply]), (2e-6, 0.0)]
        assert drop.points[on] == [(0.0, levels[on])]
        assert drop.points["frac"] == [(0.0, 1.0 if high else 0.0)]
        assert drop.time == pytest.approx(1.002e-3)
        assert not any(phase.check for phase in drop.phases)

        assert line.points[supply] == [(0.0, 0.0)]
        assert line.points[on] == [(0.0, levels[on])]
        assert line.points["frac"] == [(0.0, 1.0 if high else 0.0)]
        [phase] = line.phases
        assert (phase.start, phase.stop, phase.still, phase.check) == (0.0, 1e-3, True, False)
        assert phase.label == (f"hold {supply.upper()} off from the operating point,"
                               f" A {'high' if high else 'low'} before")
        assert not line.guard_points()


@pytest.mark.parametrize("move", [1.09e-2, -1.09e-2, 1.11e-2, -1.11e-2])
def test_off_current_move_just_inside_and_past_the_tolerance(move):
    # 5 percent of 0.2 nA and a floor of 1 pA allow 11 pA
    current = np.full(9, 0.2 * NANO)
    current[4:] += move * NANO
    run = waves(**{"i(vdut_vdd)": current})
    if abs(move) < 1.1e-2:
        end, moved = stress.still_current(off_line(), run, "i(vdut_vdd)", 0.05, 1e-12)
        assert end == pytest.approx((0.2 + move) * NANO)
        assert moved == pytest.approx(abs(move) * NANO)
    else:
        with pytest.raises(BenchError, match="off_vddq_low: i\\(vdut_vdd\\) moves by 0.0111 nA"
                                             " from 0.2 nA .* so the hold ends before the state"
                                             " settles"):
            stress.still_current(off_line(), run, "i(vdut_vdd)", 0.05, 1e-12)


def test_hold_that_ends_before_y_settles_fails():
    # Y still charging towards mid-rail, as without the keeper
    y = 0.68 * (1 - np.exp(-np.arange(9) / 20.0))
    run = waves(**{"xdut.y": y, "xdut.y_n": np.full(9, 1.2), "x": np.zeros(9),
                   "i(vdut_vdd)": np.full(9, 0.2 * NANO)})
    stress.still_current(off_line(), run, "i(vdut_vdd)", 0.05, 1e-12)
    with pytest.raises(BenchError, match="off_vddq_low: xdut.y moves by .* mV in 'hold VDDQ off"
                                         " from the operating point, A low before'"):
        stress.check_still(off_line(), run, ["xdut.y", "xdut.y_n", "x"], 1e-3)


@pytest.mark.parametrize("start, end, same", [(3.3, 3.3, True), (0.0, 0.0, True),
                                               (1.64, 1.0, True), (1.66, 1.0, False),
                                               (0.0, 3.3, False), (3.3, 0.0, False)])
def test_operating_point_must_keep_the_state_that_the_fall_left(start, end, same):
    drop, line = off_pairs()["off_vdd_high"]
    point = waves(x=[start] * 9)
    fallen = waves(x=[3.3] * 8 + [end])
    if same:
        stress.check_same_state(line, point, drop, fallen, 3.3)
    else:
        with pytest.raises(BenchError, match=f"off_vdd_high: X is {start:.3f} V at the operating"
                                             f" point and {end:.3f} V at the end of"
                                             " drop_vdd_high"):
            stress.check_same_state(line, point, drop, fallen, 3.3)


def test_state_of_x_without_its_supply_is_not_compared():
    drop, line = off_pairs()["off_vddq_high"]
    stress.check_same_state(line, waves(x=[0.4] * 9), drop, waves(x=[0.0] * 9), 0.0)
    with pytest.raises(BenchError, match="drop_vddq_high: x is missing"):
        stress.check_same_state(line, waves(x=[0.0] * 9), drop, waves(y=[0.0] * 9), 0.0)


@pytest.mark.parametrize("case, message", [
    ("no current", "i\\(vdut_vdd\\) is missing from the results"),
    ("short", "the results do not cover"),
    ("two holds", "has 2 still holds, not one"),
])
def test_off_current_without_its_input_fails(case, message):
    run = waves(**{"i(vdut_vdd)": np.full(9, 0.2 * NANO)})
    line = off_line()
    if case == "no current":
        run = {"time": run["time"], "i(vdut_vddq)": run["i(vdut_vdd)"]}
    elif case == "short":
        run = {name: values[:5] for name, values in run.items()}
    else:
        line.hold(8e-9, "hold again", check=False, still=True)
    with pytest.raises(BenchError, match=message):
        stress.still_current(line, run, "i(vdut_vdd)", 0.05, 1e-12)


def test_rest_without_its_current_fails():
    with pytest.raises(BenchError, match="i\\(vdut_vddq\\) is missing from the rest_low results"):
        stress.rest_value(waves(**{"i(vdut_vdd)": [1e-10, 1e-10]}), "i(vdut_vddq)", "rest_low")


# junctions

def device(name, **nodes):
    return Device(f"CELL:{name}", "CELL", "sg13_lv_nmos", nodes)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_junction_of_two_devices_in_both_orders(order):
    devices = [device("XN3", d="int1", g="vdd", s="m1", b="0"),
               device("XN1", d="m1", g="a", s="0", b="0")][::order]
    run = waves(int1=[0, 1.81, 1.9], m1=[0, 1.1, 1.2], vdd=[0, 1.2, 1.2], a=[0, 0, 1.2])
    top, peaks = junction_max(devices, {"bench": run})
    assert (top.device, top.pair, top.time) == ("CELL:XN3", "db", 2e-9)
    assert top.value == pytest.approx(1.9)
    assert {peak.device: (peak.pair, round(peak.value, 6)) for peak in peaks} == {
        "CELL:XN3": ("db", 1.9), "CELL:XN1": ("db", 1.2)}


@pytest.mark.parametrize("drain, source, pair", [(1.7, 1.6, "db"), (1.6, 1.7, "sb")])
def test_worst_junction_pair_in_both_orders(drain, source, pair):
    run = waves(d=[0, drain], s=[0, source], g=[0, 0], b=[0, 0])
    top, _ = junction_max([device("XM", d="d", g="g", s="s", b="b")], {"bench": run})
    assert top.pair == pair and top.value == pytest.approx(1.7)


def test_junction_leaves_out_the_gate_and_lv_max_the_junctions():
    # the gate 1.5 V over the bulk, the drain 1.62 V over it with the gate 0.5 V from the drain
    run = waves(d=[0, 1.62], g=[0, 1.5], s=[0, 0.9], b=[0, 0])
    xm = device("XM", d="d", g="g", s="s", b="b")
    junction, _ = junction_max([xm], {"bench": run})
    assert (junction.pair, junction.value) == ("db", pytest.approx(1.62))
    top, _ = lv_max([xm], {"bench": run})
    assert (top.pair, top.value) == ("gb", pytest.approx(1.5))


def test_junction_with_a_missing_bulk_fails():
    with pytest.raises(BenchError, match="node xdut.pw of CELL:XM"):
        junction_max([device("XM", d="d", g="d", s="0", b="xdut.pw")],
                     {"bench": waves(d=[0, 1.0])})


# the LSDN table

def lsdn_plan(hold_up=10e-6, hold_state=10e-6):
    return {line.name: line for line in stress.lsdn_scenarios(1.2, 3.3, hold_up, hold_state,
                                                             STEPS, 40e-6, 5e-6)}


def test_lsdn_table_covers_its_stimulus():
    plan = lsdn_plan()
    assert list(plan) == ["settle_low", "settle_high", "rest_low", "rest_high",
                          *stress.LSDN_SEQUENCES]
    labels = {name: [phase.label for phase in line.phases] for name, line in plan.items()}
    everything = sum(labels.values(), [])
    for line in plan.values():
        assert line.input == "vddq"
    for edge in ("A rises in 10 ps", "A falls in 10 ps", "A rises in 20 ps", "A falls in 20 ps"):
        assert edge in everything
    for name in ("vdd_first", "vddq_first"):
        bursts = [label for label in labels[name] if label.startswith("toggle")]
        assert "toggle A at 1000 MHz, 10 ps edges, 8 cycles" in bursts and len(bursts) == 4
    first_up = {name: [label for label in labels[name] if " up in " in label][0]
                for name in ("vdd_first", "vddq_first")}
    assert first_up == {"vdd_first": "VDD up in 5 us", "vddq_first": "VDDQ up in 5 us"}
    for supply in ("VDD", "VDDQ"):
        name = f"{supply.lower()}_off"
        assert {f"{supply} down in 2 us", f"{supply} up in 0.05 us"} <= set(labels[name])

    # A swings with VDD off, and is changed while VDDQ is off so that Y must turn on its return
    assert "A falls in 10 ps" in labels["vdd_off"][labels["vdd_off"].index("hold A high, VDD off"):]
    assert "hold VDDQ off, A at 0 V, set low" in labels["vddq_off"]
    returned = labels["vddq_off"].index("VDDQ up in 2 us")
    assert labels["vddq_off"][returned + 1] == "hold A low"
    assert plan["vddq_off"].phases[returned + 1].check


def test_lsdn_checked_holds_are_powered_and_long_enough():
    for line in lsdn_plan(15e-6, 10e-6).values():
        for phase in line.phases:
            if phase.check:
                assert phase.levels["vdd"] > 0 and phase.levels["vddq"] > 0
            if phase.check and phase.settled and not phase.still:
                assert phase.stop - phase.start >= 10e-6 - 1e-12


def lsdn_bench(folder, netlist=LSDN):
    bench = stress.Bench(write_header(folder), netlist, netlist, "LSDN_X1", None, "LSBIAS_X1",
                         1e-14, ["Y", "Y_N"], ROOT / ".spiceinit", "method=gear", [])
    bench.prepare()
    return bench


def test_lsdn_deck_takes_a_from_vddq_and_senses_the_cell_pins(tmp_path):
    bench = lsdn_bench(tmp_path)
    assert not bench.bias_line and bench.settle_waves == ["xdut.y", "xdut.y_n"]
    assert bench.state_waves == ["xdut.a_n", "xdut.y", "xdut.y_n", "x"]
    plan = lsdn_plan()
    deck = bench.deck(plan["vdd_off"], 150e-9).splitlines()
    assert "ba a 0 v = v(vddq) * v(frac)" in deck and "xdut a x vdd vddq vss LSDN_X1" in deck
    saved = next(line for line in deck if line.startswith(".save "))
    assert "i(vdut_vdd)" not in saved and "v(xdut.a_n)" not in saved
    assert not any(line.startswith("vdut_") for line in deck)

    # the rest runs read the currents of the cell's pins
    deck = bench.deck(plan["rest_low"], 150e-9).splitlines()
    for line in ("ba a 0 v = v(vddq) * v(frac)", "vdut_vdd vdd dut_vdd 0",
                 "vdut_vddq vddq dut_vddq 0", "xdut a x dut_vdd dut_vddq vss LSDN_X1"):
        assert line in deck
    saved = next(line for line in deck if line.startswith(".save "))
    assert saved.endswith("i(vdut_vdd) i(vdut_vddq)") and "v(xdut.a_n)" not in saved

    # the runs of a supply-off state keep every net too, to seed an operating point
    deck = bench.deck(off_line(), 150e-9).splitlines()
    saved = next(line for line in deck if line.startswith(".save "))
    assert "v(xdut.a_n)" in saved and "v(x)" in saved and "i(vdut_vddq)" in saved


def test_runs_without_sense_sources_read_the_supplies_at_the_pins(tmp_path):
    bench = lsdn_bench(tmp_path)
    line = lsdn_plan()["vdd_first"]
    line.points = {"vdd": [(0.0, 1.2)], "vddq": [(0.0, 3.3)], "frac": [(0.0, 0.0)]}
    line.phases, line.guards, line.time = [], [], 0.0
    line.hold(1e-9, check=False)
    run = bench.simulate(line, tmp_path, 1e-10, print)
    assert list(run["dut_vdd"]) == list(run["vdd"]) and list(run["dut_vddq"]) == list(run["vddq"])
    top, _ = lv_max(bench.devices, {"vdd_first": run})
    assert top.value == pytest.approx(1.2, abs=1e-3)


def test_lsdn_follows_a_at_the_vdd_rail():
    line = stress.Timeline("vdd_first", 1.2, 3.3, *STEPS, input="vddq")
    line.rest(True)
    line.hold(8e-9, "hold A high", check=True)
    run = waves(x=np.full(9, 1.2 * 0.9 + 1e-3), **{"xdut.y": np.full(9, 1.2)})
    stress.check_holds(line, run, ["xdut.y"], 1.2, 5e-3)
    # at the VDDQ rail of LSUP the same X would not follow
    with pytest.raises(BenchError, match="X is 1.081 V at the end of 'hold A high'"):
        stress.check_holds(line, run, ["xdut.y"], 3.3, 5e-3)


# simulated supply-off states

HOLD = stress.OffHold(1e-3, 1000, 150e-9, 1e-3, 0.05, 1e-12)


def bench_off_state(folder, bench, name, source="vddq", rest=0.0, rail=1.2, hold=HOLD,
                    notes=print):
    """One supply-off state as the bench runs it."""
    def plan(fall):
        return {line.name: (drop, line)
                for drop, line in stress.off_states(1.2, 3.3, STEPS, source, hold.time, fall)}

    before = rail if stress.OFF[name][1] else 0.0
    return stress.supply_off(bench, name, plan, folder, hold, rest, rail, before, notes)


def device_current(folder, name, nodes, model, sizes, levels):
    """Current that one device alone draws through the terminals at VDD, from a one-point run."""
    sources = [f"v{terminal} {terminal} 0 {1.2 * levels[node]}"
               for terminal, node in zip("dgsb", nodes)]
    deck = folder / f"{name.lower()}.sp"
    deck.write_text("\n".join([f"* {name} alone", f".include {write_header(folder)}", *sources,
                               f"{name} d g s b {model} {' '.join(sizes)}",
                               ".save " + " ".join(f"i(v{terminal})" for terminal in "dgsb"),
                               ".tran 1n 1n", ".end"]) + "\n")
    result = run_ngspice(deck, folder, ROOT / ".spiceinit", stop_time=1e-9)
    # a source's current flows into its positive node, so the device draws its negative
    return sum(-result[f"i(v{terminal})"][0] for terminal, node in zip("dgsb", nodes)
               if levels[node])


def test_off_current_against_each_device_alone(tmp_path):
    bench = lsdn_bench(tmp_path)
    state, _, (_, run) = bench_off_state(tmp_path, bench, "off_vddq_low")
    current = state.current
    assert run["xdut.y"][0] == pytest.approx(0.0, abs=1e-3) and state.x == pytest.approx(0.0,
                                                                                       abs=1e-3)

    # by hand: VDDQ off, A low before, so Y and X sit at 0 V and Y_N at VDD through XMP1, which
    # is on; VDD and Y_N are one node that the VDD pin alone feeds
    levels = {"vdd": 1, "y_n": 1, "vddq": 0, "vss": 0, "a": 0, "a_n": 0, "y": 0, "x": 0}
    drawn = {}
    for text in LSDN.read_text().splitlines():
        words = text.split()
        if words and words[0].startswith("X"):
            name, nodes, model = words[0], [node.lower() for node in words[1:5]], words[5]
            if any(levels[node] for node in nodes):
                drawn[name] = device_current(tmp_path, name, nodes, model, words[6:], levels)
    assert sorted(drawn) == ["XMN1", "XMN2", "XMNK", "XMP1", "XMP2", "XMPK", "XNUP"]
    # the off devices' leakage is not the whole of it: the gates of the on devices leak too
    assert drawn["XMN1"] + drawn["XMPK"] < 0.5 * sum(drawn.values())
    assert 0.1 * NANO < current < 1 * NANO
    assert current == pytest.approx(sum(drawn.values()), rel=0.1)


def test_drifting_off_state_gives_no_figure(tmp_path):
    netlist = CASES / "stress_drift.spice"
    bench = stress.Bench(write_header(tmp_path), netlist, netlist, "STRESS_DRIFT", None,
                         "LSBIAS_X1", 1e-14, ["INT"], ROOT / ".spiceinit", "method=gear", [])
    bench.prepare()
    with pytest.raises(BenchError, match="off_vdd_low: xdut.int moves by .* mV in 'hold VDD off"
                                         " from the operating point, A low before'"):
        bench_off_state(tmp_path, bench, "off_vdd_low", "vdd", rail=3.3)


def keeperless(folder):
    copy = folder / "copy"
    (copy / "cells").mkdir(parents=True)
    (copy / "layout").mkdir()
    shutil.copy(LSDN, copy / "cells")
    shutil.copy(ROOT / "layout" / "lsdn_x1.py", copy / "layout")
    if shutil.which("patch") is None:
        pytest.fail("patch is not on PATH")
    subprocess.run(["patch", "-s", "-p1", "-d", str(copy), "-i",
                    str(ROOT / "tests" / "faults" / "no_keeper.patch")], check=True)
    netlist = copy / "cells" / "LSDN_X1.spice"
    assert "XMNK" not in netlist.read_text()
    return lsdn_bench(folder, netlist)


def keeperless_off_state(folder, notes=print):
    state, _, (_, run) = bench_off_state(folder, keeperless(folder), "off_vddq_low",
                                         rest=0.2 * NANO, notes=notes)
    return state, run


def test_floating_y_shows_as_current_rather_than_as_a_late_hold(tmp_path):
    notes = []
    off, run = keeperless_off_state(tmp_path, notes.append)
    # Y floats to mid-rail from the operating point and stays there
    assert 0.5 < run["xdut.y"][-1] < 0.9
    assert off.current > 1e-6 and off.ratio > 100
    # after 1 ms X has not yet turned, so the fall runs again for 4 ms
    assert len(notes) == 1 and notes[0].endswith("running drop_vddq_low again with a fall of"
                                                 " 4000 us")


def lsup_bench(folder):
    schematic = ROOT / "cells" / "LSUP_X1.spice"
    bench = stress.Bench(write_header(folder), schematic, schematic, "LSUP_X1",
                         ROOT / "cells" / "LSBIAS_X1.spice", "LSBIAS_X1", 1e-14,
                         ["INT1", "INT2", "M1", "M2"], ROOT / ".spiceinit", "method=gear",
                         ["INT1", "INT2"])
    bench.prepare()
    return bench


def test_lsup_latch_keeps_its_state_with_vdd_off(tmp_path):
    bench = lsup_bench(tmp_path)
    assert "xbias.vbias" not in bench.state_waves and "vbias" in bench.state_waves
    assert any(net.startswith("xbias.") for net in bench.state_waves)
    state, _, (fallen, run) = bench_off_state(tmp_path, bench, "off_vdd_high", "vdd", rail=3.3)
    assert state.x == pytest.approx(3.3, abs=1e-3) and fallen["x"][-1] == pytest.approx(3.3,
                                                                                         abs=1e-3)
    assert run["xdut.lsdr1"][0] < 0.01 and run["xdut.lsdr2"][0] > 3.29
    assert 1e-12 < state.current < 0.1 * NANO


def test_operating_point_in_the_other_latch_state_fails(tmp_path):
    # 10 us after VDD falls, LSDR1 is still 50 mV below ground, and from there ngspice finds the
    # operating point of the other latch state
    bench = lsup_bench(tmp_path)
    short = stress.OffHold(10e-6, 1000, 150e-9, 1e-3, 0.05, 1e-12, 4, 1)
    with pytest.raises(BenchError, match="off_vdd_high: X is 0.000 V at the operating point and"
                                         " 3.300 V at the end of drop_vdd_high, so the operating"
                                         " point is not the state that the supply left, after"
                                         " falls of 10 us"):
        bench_off_state(tmp_path, bench, "off_vdd_high", "vdd", rail=3.3, hold=short)


def test_x_figure_sees_the_keeperless_copy_flip(tmp_path):
    off, _ = keeperless_off_state(tmp_path)
    assert off.distance > 0.1


# the whole bench

QUICK = ["--cell", "LSDN_X1", "--circuit", "lsdn", "--schematic", str(LSDN),
         "--settle-hold", "40u", "--edge-step", "50p", "--fine-step", "10p", "--edge-window", "1n",
         "--off-hold", "100u"]


def printed(text):
    return {name: float(value) for name, _, value in
            (line.partition(" = ") for line in text.splitlines())}


def test_lsdn_bench_prints_its_figures_and_log(tmp_path, monkeypatch, capsys):
    bench_environment(monkeypatch, tmp_path, LSDN)
    assert stress.main(QUICK) == 0
    figures = printed(capsys.readouterr().out)
    assert list(figures) == ["lv_max_v", "junction_max_v", "off_current_ratio", "x_off_rail_v"]
    assert 1.2 <= figures["lv_max_v"] < 1.65 and figures["junction_max_v"] <= figures["lv_max_v"]
    assert 0 < figures["off_current_ratio"] < 1 and figures["x_off_rail_v"] < 1e-3
    log = (tmp_path / "run" / "stress.log").read_text()
    assert "circuit lsdn, A at VDDQ, X at VDD" in log and "bias netlist none" in log
    rest = re.findall(r"^leakage at rest with A (low|high): VDD pin (\S+) nA, VDDQ pin (\S+) nA$",
                      log, re.MULTILINE)
    assert [found[0] for found in rest] == ["low", "high"]
    ratios = {}
    for name in stress.OFF:
        found = re.search(rf"^{name}: .* pin (\S+) nA against (\S+) nA \(ratio (\S+)\), X (\S+) V",
                          log, re.MULTILINE)
        assert found, name
        ratios[name] = float(found[3])
    assert max(ratios.values()) == pytest.approx(figures["off_current_ratio"], abs=1e-4)
    # VDDQ off from A low holds the same VDD-side state as the rest with A low
    low = float(rest[0][1]) * NANO
    assert ratios["off_vddq_low"] == pytest.approx(low / (2 * low + NANO), rel=1e-3)
    assert re.search(r"^worst junction: LSDN_X1:XM\S+ \|v[ds]b\| = \S+ V in \S+ at \S+ us \(",
                     log, re.MULTILINE)
    assert "_rest_v" not in log


@pytest.mark.parametrize("option, value, message", [
    ("--off-hold", "1x3", "not a number: '1x3'"),
    ("--off-hold", "0", "--off-hold, --off-tolerance and --off-current-floor must be positive"),
    ("--off-current-tolerance", "-0.1", "--off-current-tolerance at least 0"),
    ("--rest-nets", "", "needs two nets, one for A low and one for A high, or none"),
])
def test_garbled_supply_off_option_gives_no_figure(tmp_path, monkeypatch, capsys, option, value,
                                                   message):
    bench_environment(monkeypatch, tmp_path, LSDN)
    assert stress.main(QUICK + [option, value]) == 1
    out = capsys.readouterr()
    assert out.out == "" and message in out.err


def test_lsdn_without_its_watched_nets_fails(tmp_path, monkeypatch, capsys):
    netlist = tmp_path / "renamed.spice"
    netlist.write_text(re.sub(r"\bY\b", "NET7", LSDN.read_text()))
    bench_environment(monkeypatch, tmp_path, netlist)
    assert stress.main(QUICK) == 1
    out = capsys.readouterr()
    assert out.out == "" and "has no net Y in LSDN_X1" in out.err
