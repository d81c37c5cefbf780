import os
import re
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
# keep the bench imports from writing caches into benches/
sys.dont_write_bytecode = True

import stress  # noqa: E402
from benchfiles import bench_environment  # noqa: E402
from stresslib import (BenchError, Device, instance_line, kit_subckts, lv_devices,  # noqa: E402
                       lv_max, netlist_cell, read_netlist, read_raw, run_ngspice,
                       spice_number)

LIMIT = 1.65


def device(name, **nodes):
    return Device(f"CELL:{name}", "CELL", "sg13_lv_nmos", nodes)


def waves(**nets):
    length = len(next(iter(nets.values())))
    result = {"time": np.arange(length) * 1e-9}
    result.update({name: np.array(values, dtype=float) for name, values in nets.items()})
    return result


def pdk_models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set, so the kit models cannot be found")
    models = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    if not models.is_dir():
        pytest.fail(f"no ihp-sg13g2 models under {root}")
    return models


def write_header(folder):
    models = pdk_models()
    header = folder / "header.spice"
    header.write_text(f"* typical\n"
                      f".lib {models}/cornerMOSlv.lib mos_tt\n"
                      f".lib {models}/cornerMOShv.lib mos_tt\n"
                      ".temp 25\n.param vdd=1.2\n.param vddq=3.3\n")
    return header


# measurement

@pytest.mark.parametrize("value", [LIMIT + 1e-4, LIMIT - 1e-4])
def test_figure_just_over_and_under_the_limit(value):
    devices = [device("XA", d="d", g="g", s="0", b="0"), device("XB", d="d2", g="g2", s="0", b="0")]
    run = waves(d=[0, 1.0, 0.2], g=[0, 0.3, 0.1], d2=[0, value, 0.1], g2=[0, value - 0.5, 0])
    top, peaks = lv_max(devices, {"bench": run})
    assert top.device == "CELL:XB" and top.pair == "ds"
    assert top.value == pytest.approx(value, abs=1e-9)
    assert (top.value > LIMIT) == (value > LIMIT)
    printed = stress.figure_line(top.value)
    assert float(printed.split("=")[1]) == pytest.approx(value, abs=1e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_two_devices_in_both_orders(order):
    devices = [device("XLOW", d="d1", g="g1", s="0", b="0"),
               device("XHIGH", d="d2", g="g2", s="0", b="0")][::order]
    run = waves(d1=[0, 1.30, 0], g1=[0, 1.0, 0], d2=[0, 1.20, 1.52], g2=[0, 1.0, 1.1])
    top, peaks = lv_max(devices, {"bench": run})
    assert top.device == "CELL:XHIGH"
    assert top.value == pytest.approx(1.52)
    assert {peak.device: round(peak.value, 6) for peak in peaks} == {"CELL:XLOW": 1.3,
                                                                     "CELL:XHIGH": 1.52}


@pytest.mark.parametrize("gate, drain, pair", [(1.40, 1.45, "ds"), (1.45, 1.40, "gs")])
def test_worst_of_two_pairs_in_both_orders(gate, drain, pair):
    run = waves(d=[0, drain], g=[0, gate], s=[0, 0], b=[0, 0.5])
    top, _ = lv_max([device("XM", d="d", g="g", s="s", b="b")], {"bench": run})
    assert top.pair == pair
    assert top.value == pytest.approx(1.45)


@pytest.mark.parametrize("pair, drain, gate, source, bulk", [
    ("gs", 0.5, 1.6, 0.0, 0.4), ("gd", 0.0, 1.6, 0.5, 0.4),
    ("gb", 0.4, 1.6, 0.5, 0.0), ("ds", 1.6, 0.5, 0.0, 0.4)])
def test_each_pair_can_be_the_worst(pair, drain, gate, source, bulk):
    run = waves(d=[0, drain], g=[0, gate], s=[0, source], b=[0, bulk])
    top, _ = lv_max([device("XM", d="d", g="g", s="s", b="b")], {"bench": run})
    assert top.pair == pair
    assert top.value == pytest.approx(1.6)


def test_worst_over_scenarios_names_scenario_and_time():
    xm = device("XM", d="d", g="g", s="s", b="0")
    runs = {"first": waves(d=[0, 1.0, 0.5], g=[0, 1.0, 0.5], s=[0, 0, 0]),
            "second": waves(d=[0, 0.2, 1.7, 0.1], g=[0, 0, 0.1, 0], s=[0, 0, 1.0, 0])}
    top, _ = lv_max([xm], runs)
    assert (top.scenario, top.pair, top.time) == ("second", "gd", 2e-9)
    assert top.value == pytest.approx(1.6)


def test_drain_above_gate_counts_as_its_magnitude():
    run = waves(d=[0, 1.9, 1.9], g=[0, 0, 0], s=[0, 0, 1.2], b=[0, 0, 0])
    top, peaks = lv_max([device("XN1", d="d", g="g", s="s", b="b")], {"bench": run})
    assert (top.pair, top.time) == ("gd", 1e-9)
    assert top.value == pytest.approx(1.9)
    assert top.value > LIMIT


# stimulus

def test_scenarios_cover_the_required_stimulus():
    plan = stress.scenarios(1.2, 3.3, 15e-6, 10e-6, [10e-12, 2e-12, 2e-9], 200e-6, 5e-6)
    names = [line.name for line in plan]
    assert names == ["settle_low", "settle_high", "rest_low", "rest_high", "vdd_first",
                     "vddq_first", "vdd_off", "vddq_off", "early_50ns", "early_1us"]
    labels = {line.name: [phase.label for phase in line.phases] for line in plan}
    for line in plan:
        fractions = [value for _, value in line.points["frac"]]
        assert min(fractions) >= 0 and max(fractions) <= 1
        for source in stress.SOURCES:
            times = [time for time, _ in line.points[source]]
            assert times == sorted(set(times))
        for phase in line.phases:
            if phase.check and phase.settled and not phase.still:
                assert phase.stop - phase.start >= 10e-6 - 1e-12

    first_up = {name: [label for label in labels[name] if " up in " in label][0]
                for name in ("vdd_first", "vddq_first")}
    assert first_up == {"vdd_first": "VDD up in 5 us", "vddq_first": "VDDQ up in 5 us"}
    for state in ("high", "low"):
        assert f"hold VDD off, A at 0 V, set {state}" in labels["vdd_off"]
        assert f"hold A {state}, VDDQ off" in labels["vddq_off"]
    bursts = [label for label in labels["vdd_first"] if label.startswith("toggle")]
    assert len(bursts) >= 3 and any("20 ps edges" in label for label in bursts)
    assert any(label.endswith("in 0.05 us") for label in labels["vdd_off"] + labels["vddq_off"])


def early_edges(line):
    """(ramp, delay, rising, after a VDDQ-first power-up) of every edge of A after VDD rises."""
    found = []
    phases = line.phases
    for index, phase in enumerate(phases):
        if not phase.label.startswith("VDD up in "):
            continue
        wait, edge = phases[index + 1], phases[index + 2]
        assert wait.label.startswith("hold ") and not wait.check
        assert edge.start == pytest.approx(phase.stop + (wait.stop - wait.start))
        ramp = phase.stop - phase.start
        first = not any(earlier.label.startswith("VDD down") for earlier in phases[:index])
        found.append((round(ramp * 1e9), round((wait.stop - wait.start) * 1e9),
                      edge.label.startswith("A rises"), first))
        assert edge.label.endswith(f", {(wait.stop - wait.start) * 1e6:g} us after VDD is up")
    return found


def test_early_edges_follow_every_rise_of_vdd():
    plan = {line.name: line for line in stress.scenarios(
        1.32, 3.6, 31e-6, 15e-6, [10e-12, 2e-12, 2e-9], 200e-6, 5e-6)}
    found = early_edges(plan["early_50ns"]) + early_edges(plan["early_1us"])
    assert len(found) == 14
    for ramp in (50, 1000):
        for delay in (300, 1000, 3000):
            for rising in (True, False):
                assert (ramp, delay, rising, False) in found
    assert [case for case in found if case[3]] == [(50, 300, True, True), (1000, 300, False, True)]

    # VDDQ is up before VDD in both, and A is set while VDD is off
    for line in (plan["early_50ns"], plan["early_1us"]):
        assert line.phases[0].label.startswith(("VDDQ up", "A rises in 1000 ps"))
        for phase in line.phases:
            assert phase.levels["vddq"] == 3.6 or phase.label.startswith(("VDDQ up", "A rises"))
            if phase.label.startswith("hold VDD off"):
                assert phase.check and not phase.follow and phase.watch == ("vbias",)
                assert phase.stop - phase.start == pytest.approx(31e-6)
            if phase.label in ("hold A high", "hold A low"):
                assert phase.check and phase.follow and phase.settled and phase.watch is None
                assert phase.stop - phase.start == pytest.approx(31e-6)
            if "A at 0 V" not in phase.label and phase.levels["vdd"] == 0 and phase.check:
                pytest.fail(f"{line.name}: '{phase.label}' is checked with VDD off")


def test_edge_after_vdd_rises_is_fine_stepped():
    plan = {line.name: line for line in stress.scenarios(
        1.32, 3.6, 31e-6, 15e-6, [10e-12, 2e-12, 2e-9], 200e-6, 5e-6)}
    line = plan["early_1us"]
    edge = next(phase for phase in line.phases if phase.label.endswith("3 us after VDD is up"))
    times = np.array([time for time, _ in line.guard_points()])
    after = times[(times > edge.stop) & (times < edge.stop + 100e-12)]
    assert len(after) >= 40 and np.diff(after).max() <= 2e-12 + 1e-18


def test_supply_ramp_is_followed_by_fine_steps():
    line = stress.Timeline("ramp", 1.2, 3.3, *STEPS)
    line.ramp("vdd", True, 50e-9)
    line.hold(3e-6)
    times = [time for time, _ in line.guard_points()]
    after = [time for time in times if 50e-9 < time <= 50e-9 + stress.RAMP_WINDOW + 1e-12]
    gaps = [later - earlier for earlier, later in zip(after, after[1:])]
    assert max(gaps) == pytest.approx(stress.RAMP_STEP)
    assert after[-1] == pytest.approx(50e-9 + stress.RAMP_WINDOW)
    assert not [time for time in times if time > 50e-9 + stress.RAMP_WINDOW + 1e-12]


@pytest.mark.parametrize("name, level, edge", [("rest_low", 0.0, "A rises in 20 ps"),
                                               ("rest_high", 1.0, "A falls in 20 ps")])
def test_rest_timelines_start_powered_with_a_static(name, level, edge):
    plan = stress.scenarios(1.2, 3.3, 15e-6, 10e-6, [10e-12, 2e-12, 2e-9], 200e-6, 5e-6)
    line = {line.name: line for line in plan}[name]
    assert line.points["vdd"] == [(0.0, 1.2)] and line.points["vddq"] == [(0.0, 3.3)]
    assert line.points["frac"][:2] == [(0.0, level), (5e-6, level)]
    first, second = line.phases[:2]
    assert (first.start, first.stop, first.still, first.check) == (0.0, 5e-6, True, True)
    assert second.label == edge
    assert not any(phase.still for phase in line.phases[1:])
    assert not any(phase.settled for phase in line.phases[2:] if phase.check)


# failures

def test_missing_netlist_fails(tmp_path):
    with pytest.raises(BenchError, match="does not exist"):
        read_netlist(tmp_path / "LSUP_X1.spice")


def test_netlist_cell_is_found_by_name_or_fails():
    subckts, cell = netlist_cell(CASES / "stress_hand.spice", "STRESS_HAND")
    assert cell is subckts["stress_hand"]
    with pytest.raises(BenchError, match="stress_hand.spice holds no .subckt LSUP_X1"):
        netlist_cell(CASES / "stress_hand.spice", "LSUP_X1")
    with pytest.raises(BenchError, match="does not exist"):
        netlist_cell(CASES / "nothing.spice", "STRESS_HAND")


def test_garbled_netlist_fails():
    with pytest.raises(BenchError, match="stress_garbled.spice:4"):
        read_netlist(CASES / "stress_garbled.spice")


@pytest.mark.parametrize("body", [
    "X0 Y A VSS VSS sg13_lv_nmos w={0.74u l=0.13u",
    "X0 Y A VSS VSS sg13_lv_nmos w=0.74u\n.include other.spice",
    "X0 Y A\n",
    "0X Y A VSS VSS sg13_lv_nmos w=0.74u",
    "X0 Y A VSS sg13_lv_nmos w=0.74u l=0.13u",
    "X0 Y A VSS VSS sg13_lv_nfet w=0.74u l=0.13u",
])
def test_unparsable_lines_fail(tmp_path, body):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(f"* cell\n.subckt CELL Y A VDD VSS\n{body}\n.ends CELL\n")
    header = write_header(tmp_path)
    with pytest.raises(BenchError):
        subckts = read_netlist(netlist)
        lv_devices(subckts, "CELL", "xdut", {"y": "y", "a": "a", "vdd": "vdd", "vss": "vss"},
                   kit_subckts(header))


def test_subckt_without_ends_fails(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt CELL Y A VDD VSS\nX0 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u\n")
    with pytest.raises(BenchError, match="no .ends"):
        read_netlist(netlist)


def test_missing_node_fails():
    run = waves(d=[0, 1.0], g=[0, 1.0])
    with pytest.raises(BenchError, match="xdut.int1 of CELL:XN3"):
        lv_max([device("XN3", d="xdut.int1", g="g", s="d", b="0")], {"bench": run})


def test_no_device_fails():
    with pytest.raises(BenchError, match="no sg13_lv_nmos"):
        lv_max([], {"bench": waves(d=[0, 1.0])})


@pytest.mark.parametrize("analysis, stop, message", [
    ("XDUT d g s b STRESS_MISSING\n.tran 10p 1n", 1e-9, "ngspice"),
    ("XDUT b s g d STRESS_HAND\n.tran 10p 1n", 2e-9, "stops at"),
    ("XDUT b s g d STRESS_HAND\n.op", None, "not a transient"),
])
def test_failed_ngspice_run_fails(tmp_path, analysis, stop, message):
    header = write_header(tmp_path)
    deck = tmp_path / "broken.sp"
    deck.write_text(f"* broken\n.include {header}\n.include {CASES / 'stress_hand.spice'}\n"
                    "vd d 0 1\nvg g 0 1\nvs s 0 0\nvb b 0 0\n"
                    f"{analysis}\n.end\n")
    with pytest.raises(BenchError, match=message):
        run_ngspice(deck, tmp_path, ROOT / ".spiceinit", stop_time=stop)


@pytest.mark.parametrize("script, message", [
    ("echo 'Error: circuit not parsed.'\nexit 1", "exited with 1"),
    ("echo 'doAnalyses: TRAN:  Timestep too small'\nexit 0", "reported an error"),
    ("echo 'simulation done'\nexit 0", "wrote no"),
])
def test_runner_fails_on_any_sign_of_trouble(tmp_path, fake_ngspice, script, message):
    fake_ngspice(script)
    deck = tmp_path / "deck.sp"
    deck.write_text("* deck\n.end\n")
    with pytest.raises(BenchError, match=message):
        run_ngspice(deck, tmp_path, ROOT / ".spiceinit")


# numbers and raw files

@pytest.mark.parametrize("text", ["1.2.3", "abc", "", "1e", "u"])
def test_garbled_number_fails(text):
    with pytest.raises(BenchError, match="not a number"):
        spice_number(text)


@pytest.mark.parametrize("text, value", [
    ("1.2", 1.2), ("10f", 1e-14), ("150n", 150e-9), ("1e-3", 1e-3), ("5meg", 5e6),
    ("1mil", 25.4e-6), ("2a", 2e-18), ("3.3V", 3.3), ("+.5u", 0.5e-6)])
def test_number_reads_as_ngspice_reads_it(text, value):
    assert spice_number(text) == pytest.approx(value, rel=1e-12)


RAW_NAMES = ["time", "v(a)", "v(xdut.int1)"]
RAW_TABLE = [[0.0, 0.0, 1.8], [1e-9, 0.6, 1.85], [2e-9, 1.2, 1.9]]


def raw_header(points=len(RAW_TABLE), names=RAW_NAMES, flags="real"):
    lines = ["Title: * stress", "Date: Thu Jan  1 00:00:00  1970", "Plotname: Transient Analysis",
             f"Flags: {flags}", f"No. Variables: {len(names)}", f"No. Points: {points:<8}",
             "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}"
              for index, name in enumerate(names)]
    return "\n".join(lines) + "\n"


def raw_values(form, table=RAW_TABLE):
    if form == "binary":
        return b"Binary:\n" + np.array(table, dtype="<f8").tobytes()
    lines = ["Values:"]
    for index, row in enumerate(table):
        lines.append(f"{index}\t\t{row[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in row[1:]]
    return ("\n".join(lines) + "\n").encode()


def write_raw(folder, data):
    path = folder / "stress.raw"
    path.write_bytes(data)
    return path


@pytest.mark.parametrize("form", ["binary", "ascii"])
def test_hand_written_raw_file_reads_back(tmp_path, form):
    result = read_raw(write_raw(tmp_path, raw_header().encode() + raw_values(form)))
    assert list(result) == ["time", "a", "xdut.int1"]
    for index, name in enumerate(result):
        assert list(result[name]) == [row[index] for row in RAW_TABLE]


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(BenchError, match="cannot read"):
        read_raw(tmp_path / "stress.raw")


@pytest.mark.parametrize("form", ["binary", "ascii"])
@pytest.mark.parametrize("case, message", [
    ("last point cut", "is truncated"),
    ("more points declared", "is truncated"),
    ("fewer points declared", "past its 2 points|more than 2 points"),
    ("empty data section", "is truncated"),
    ("no data section", "holds no data section"),
    ("no variable count", "has no variable or point count"),
    ("no point count", "has no variable or point count"),
    ("garbled point count", "has no variable or point count"),
    ("no header", "has no variable or point count"),
    ("no variable list", "has no variable list"),
    ("variable missing", "not a real-valued raw file of 3 vectors"),
    ("garbled variable", "cannot read variable 1"),
    ("complex", "not a real-valued raw file"),
    ("nan", "not finite"),
    ("inf", "not finite"),
])
def test_garbled_raw_file_fails(tmp_path, form, case, message):
    header = raw_header()
    table = [list(row) for row in RAW_TABLE]
    if case == "more points declared":
        header = raw_header(points=4)
    elif case == "fewer points declared":
        header = raw_header(points=2)
    elif case == "no variable count":
        header = header.replace("No. Variables: 3\n", "")
    elif case == "no point count":
        header = re.sub(r"No. Points: .*\n", "", header)
    elif case == "garbled point count":
        header = re.sub(r"No. Points: .*\n", "No. Points: 3x\n", header)
    elif case == "no header":
        header = ""
    elif case == "no variable list":
        header = header.replace("Variables:\n", "")
    elif case == "variable missing":
        header = header.replace("\t2\tv(xdut.int1)\tvoltage\n", "")
    elif case == "garbled variable":
        header = header.replace("\t1\tv(a)\tvoltage", "\tv(a)")
    elif case == "complex":
        header = header.replace("Flags: real", "Flags: complex")
    elif case in ("nan", "inf"):
        table[1][2] = float(case)
    values = raw_values(form, table)
    if case == "last point cut":
        values = values[:-8] if form == "binary" else values[:values.rindex(b"\n2\t") + 1]
    elif case == "empty data section":
        values = values.partition(b":\n")[0] + b":\n"
    elif case == "no data section":
        values = values.partition(b":\n")[2]
    with pytest.raises(BenchError, match=message):
        read_raw(write_raw(tmp_path, header.encode() + values))


@pytest.mark.parametrize("case, message", [
    ("cut inside a number", "is truncated"),
    ("extra row", "more than 3 points"),
    ("short row", "point 1 has 2 words for vector 2"),
    ("two values on one line", "point 1 has 2 words for vector 1"),
    ("row index out of order", "point 1 does not start with its index"),
    ("value not a number", "point 1 holds '1.2.3'"),
])
def test_garbled_ascii_values_fail(tmp_path, case, message):
    lines = raw_values("ascii").decode().splitlines(True)
    if case == "cut inside a number":
        text = "".join(lines)[:-6]
    elif case == "extra row":
        text = "".join(lines) + "3\t\t3.000000000000000e-09\n\t1.2\n\t1.9\n"
    elif case == "short row":
        text = "".join(lines[:6] + lines[7:]) + "\t1.9\n"
    elif case == "two values on one line":
        lines[5] = lines[5].rstrip("\n") + lines[6]
        text = "".join(lines[:6] + lines[7:]) + "\t1.9\n"
    elif case == "row index out of order":
        lines[4] = lines[4].replace("1\t", "2\t", 1)
        text = "".join(lines)
    else:
        lines[5] = "\t1.2.3\n"
        text = "".join(lines)
    with pytest.raises(BenchError, match=message):
        read_raw(write_raw(tmp_path, raw_header().encode() + text.encode()))


# ngspice

HAND = {"d": [0, 1.9, 0.3, 0], "g": [0, 0.2, 1.2, 0], "s": [0, 0.5, 0, 0], "b": [0, 0, 0, 0]}
HAND_TIMES = [0, 1e-9, 2e-9, 3e-9]


def hand_deck(folder):
    header = write_header(folder)
    cell = read_netlist(CASES / "stress_hand.spice")["stress_hand"]
    nets = {port: port for port in "dgsb"}
    sources = [f"v{net} {net} 0 pwl " + " ".join(f"{time:g} {value:g}"
                                                   for time, value in zip(HAND_TIMES, HAND[net]))
               for net in "dgsb"]
    deck = folder / "hand.sp"
    deck.write_text("\n".join([
        "* one nmos with known terminal voltages",
        f".include {header}",
        f".include {CASES / 'stress_hand.spice'}",
        *sources,
        instance_line("xdut", cell, nets),
        ".save v(d) v(g) v(s) v(b)",
        ".tran 10p 3n",
        ".end",
    ]) + "\n")
    return deck, lv_devices({"stress_hand": cell}, "STRESS_HAND", "xdut", nets,
                            kit_subckts(header))


def test_hand_calculation_under_the_environment_pdk(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK", "sky130A")
    deck, devices = hand_deck(tmp_path)
    result = run_ngspice(deck, tmp_path, ROOT / ".spiceinit", stop_time=3e-9)
    top, _ = lv_max(devices, {"hand": result})

    # by hand: at 1 ns the drain is 1.9 V over a gate at 0.2 V, the largest difference
    expected = max(abs(HAND[first][index] - HAND[second][index])
                   for first, second in ("gs", "gd", "gb", "ds") for index in range(4))
    assert expected == pytest.approx(1.7)
    assert (top.device, top.pair) == ("STRESS_HAND:XM1", "gd")
    assert top.time == pytest.approx(1e-9, abs=1e-15)
    assert top.value == pytest.approx(expected, abs=1e-6)
    assert (tmp_path / ".spiceinit").read_text() == (ROOT / ".spiceinit").read_text()


def test_spiceinit_without_osdi_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK", "sky130A")
    deck, _ = hand_deck(tmp_path)
    spiceinit = tmp_path / "no_osdi.spiceinit"
    spiceinit.write_text("".join(line for line in (ROOT / ".spiceinit").read_text().splitlines(True)
                                 if "osdi" not in line))
    with pytest.raises(BenchError, match="ngspice"):
        run_ngspice(deck, tmp_path, spiceinit, stop_time=3e-9)


def test_ascii_raw_file_of_ngspice_reads_as_the_binary_one(tmp_path):
    deck, _ = hand_deck(tmp_path)
    binary = run_ngspice(deck, tmp_path, ROOT / ".spiceinit", stop_time=3e-9)
    spiceinit = tmp_path / "ascii.spiceinit"
    spiceinit.write_text((ROOT / ".spiceinit").read_text() + "set filetype=ascii\n")
    ascii = run_ngspice(deck, tmp_path, spiceinit, stop_time=3e-9)
    assert b"\nValues:\n" in (tmp_path / "hand.raw").read_bytes()
    assert list(ascii) == list(binary)
    for name, values in binary.items():
        np.testing.assert_allclose(ascii[name], values, rtol=1e-13, atol=1e-18)


def test_extracted_style_netlist_nodes_reach_the_results(tmp_path):
    header = write_header(tmp_path)
    cells = read_netlist(CASES / "stress_extracted.spice")
    nets = {"a": "a", "y": "y", "vdd": "vdd", "vss": "vss"}
    line = instance_line("xdut", cells["stress_buf"], nets)
    assert line == "xdut vss y a vdd STRESS_BUF"
    devices = lv_devices(cells, "STRESS_BUF", "xdut", nets, kit_subckts(header))
    assert [(item.path, item.nodes) for item in devices] == [
        ("STRESS_BUF:X0", {"d": "xdut.a_n", "g": "a", "s": "vss", "b": "vss"}),
        ("STRESS_BUF:X1", {"d": "xdut.a_n", "g": "a", "s": "vdd", "b": "vdd"})]
    deck = tmp_path / "buffer.sp"
    deck.write_text(f"* buffer\n.include {header}\n.include {CASES / 'stress_extracted.spice'}\n"
                    "vvdd vdd 0 1.2\nvvss vss 0 0\nva a 0 pwl 0 0 1n 0 1.1n 1.2\n"
                    f"{line}\n.save v(a) v(vdd) v(vss) v(xdut.a_n)\n.tran 10p 2n\n.end\n")
    result = run_ngspice(deck, tmp_path, ROOT / ".spiceinit", stop_time=2e-9)
    top, _ = lv_max(devices, {"buffer": result})
    assert 1.1 < top.value < 1.4


def test_nested_subcircuit_nodes_reach_the_results(tmp_path):
    header = write_header(tmp_path)
    cells = read_netlist(CASES / "stress_nested.spice")
    nets = {"a": "a", "y": "y", "vdd": "vdd", "vss": "vss"}
    devices = lv_devices(cells, "STRESS_NESTED", "xbias", nets, kit_subckts(header))
    assert [(item.path, item.nodes["d"], item.nodes["g"], item.nodes["s"]) for item in devices] == [
        ("STRESS_NESTED:XFIRST:XN", "xbias.mid", "a", "xbias.xfirst.stack"),
        ("STRESS_NESTED:XFIRST:XNS", "xbias.xfirst.stack", "a", "vss"),
        ("STRESS_NESTED:XFIRST:XP", "xbias.mid", "a", "vdd"),
        ("STRESS_NESTED:XSECOND:XN", "y", "xbias.mid", "xbias.xsecond.stack"),
        ("STRESS_NESTED:XSECOND:XNS", "xbias.xsecond.stack", "xbias.mid", "vss"),
        ("STRESS_NESTED:XSECOND:XP", "y", "xbias.mid", "vdd")]
    deck = tmp_path / "nested.sp"
    deck.write_text(f"* nested\n.include {header}\n.include {CASES / 'stress_nested.spice'}\n"
                    "vvdd vdd 0 1.2\nvvss vss 0 0\nva a 0 pwl 0 0 1n 0 1.1n 1.2\n"
                    f"{instance_line('xbias', cells['stress_nested'], nets)}\n"
                    ".save v(a) v(y) v(vdd) v(vss) v(xbias.mid) v(xbias.xfirst.stack)"
                    " v(xbias.xsecond.stack)\n.tran 10p 2n\n.end\n")
    result = run_ngspice(deck, tmp_path, ROOT / ".spiceinit", stop_time=2e-9)
    top, _ = lv_max(devices, {"nested": result})
    assert 1.1 < top.value < 2.0


def test_lv_device_outside_an_instance_fails(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt CELL Y A VDD VSS\n"
                       "N0 Y A VSS VSS sg13g2_lv_nmos_psp w=1u l=0.13u\n.ends CELL\n")
    with pytest.raises(BenchError, match="not an X instance"):
        read_netlist(netlist)


# the whole bench

def stress_environment(monkeypatch, folder, netlist):
    bench_environment(monkeypatch, folder, netlist, write_header(folder))
    monkeypatch.setenv("PDK", "sky130A")


QUICK = ["--cell", "STRESS_REFERENCE", "--schematic", str(CASES / "stress_reference.spice"),
         "--settle-nets", "LSDR1,LSDR2", "--rest-nets", "LSDR1,LSDR2",
         "--settle-hold", "40u", "--edge-step", "50p", "--fine-step", "10p", "--edge-window", "1n"]


def printed(text):
    figures = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return figures


def settled_at_rest(folder, state, hold, nets):
    """The nets at the end of the settle hold after power-up, where the rest deck must start."""
    line = {item.name: item for item in stress.scenarios(1.2, 3.3, 10e-6, 10e-6, STEPS, hold,
                                                         5e-6)}[f"settle_{state}"]
    settled = stress.end_values(line, read_raw(folder / f"stress_settle_{state}.raw"),
                                f"settle A {state} after power-up", nets)
    deck = (folder / f"stress_rest_{state}.sp").read_text().splitlines()
    assert ".nodeset " + " ".join(f"v({net})={value:.6f}" for net, value in settled.items()) in deck
    return settled


def test_bench_prints_figure_and_log(tmp_path, monkeypatch, capsys):
    stress_environment(monkeypatch, tmp_path, CASES / "stress_reference.spice")
    assert stress.main(QUICK) == 0
    out = capsys.readouterr()
    assert out.out.splitlines()[0].startswith("lv_max_v = ")
    figures = printed(out.out)
    assert list(figures) == ["lv_max_v", "junction_max_v", "lsdr1_rest_v", "lsdr2_rest_v",
                             "off_current_ratio", "x_off_rail_v"]
    assert 1.1 < figures["lv_max_v"] < LIMIT
    assert figures["lsdr1_rest_v"] == pytest.approx(3.3, abs=0.01)
    assert figures["lsdr2_rest_v"] == pytest.approx(3.3, abs=0.01)
    log = (tmp_path / "run" / "stress.log").read_text()
    assert "bias netlist none" in log
    assert "worst: STRESS_REFERENCE:XM" in log and "worst: STRESS_REFERENCE:XM" in out.err
    for scenario in ("rest_low", "rest_high", "vdd_first", "vddq_first", "vdd_off", "vddq_off"):
        assert f"worst in {scenario}" in log
    assert "settle_low: settle holds of 40 us, run 1 of at most 3" in log
    for scenario in stress.SEQUENCES:
        assert re.search(f"^{scenario}: holds of [0-9.]+ us and [0-9.]+ us, run 1 of at most 3$",
                         log, re.MULTILINE)
    assert f"lsdr1_rest_v = {figures['lsdr1_rest_v']:.6f}" in log.splitlines()
    for state, high in (("low", "xdut.lsdr1"), ("high", "xdut.lsdr2")):
        settled = settled_at_rest(tmp_path / "run", state, 40e-6, ["xdut.lsdr1", "xdut.lsdr2"])
        assert {net: round(value, 2) for net, value in settled.items()} == {
            net: 3.3 if net == high else 0.0 for net in settled}
    assert (tmp_path / "run" / ".spiceinit").is_file()


def test_bench_holds_the_bias_cell_on_the_cell_vdd(tmp_path, monkeypatch, capsys):
    stress_environment(monkeypatch, tmp_path, ROOT / "cells" / "LSUP_X1.spice")
    bias = ROOT / "cells" / "LSBIAS_X1.spice"
    arguments = ["--cell", "LSUP_X1", "--bias", str(bias)] + QUICK[2:]
    arguments[arguments.index("--schematic") + 1] = str(ROOT / "cells" / "LSUP_X1.spice")
    arguments[arguments.index("--settle-nets") + 1] = "INT1,INT2"
    arguments[arguments.index("--rest-nets") + 1] = "INT1,INT2"
    assert stress.main(arguments) == 0
    figures = printed(capsys.readouterr().out)
    assert 1.0 < figures["lv_max_v"] < 3.0
    assert 1.5 < figures["int1_rest_v"] < 2.2 and 1.5 < figures["int2_rest_v"] < 2.2
    run = tmp_path / "run"
    assert f"bias netlist {bias}" in (run / "stress.log").read_text()
    deck = (run / "stress_vdd_off.sp").read_text()
    assert "xbias vbias vdd vddq vss LSBIAS_X1" in deck.splitlines()
    assert "xdut a vbias x vdd vddq vss LSUP_X1" in deck.splitlines()
    assert "ba a 0 v = v(vdd) * v(frac)" in deck.splitlines()

    # a run that reads the cell's currents feeds its pins alone through the sense sources
    deck = (run / "stress_off_vdd_low.sp").read_text().splitlines()
    assert "xbias vbias vdd vddq vss LSBIAS_X1" in deck
    assert "xdut a vbias x dut_vdd dut_vddq vss LSUP_X1" in deck
    assert "vdut_vdd vdd dut_vdd 0" in deck and "vdut_vddq vddq dut_vddq 0" in deck


def stalling_ngspice(folder, monkeypatch, stalls):
    """An ngspice on PATH whose first runs stall the time step and whose later runs are real."""
    tools = folder / "tools"
    tools.mkdir()
    real = shutil.which("ngspice")
    assert real, "ngspice is not on PATH"
    count = folder / "stalls"
    fake = tools / "ngspice"
    fake.write_text("#!/bin/sh\n"
                    f"if [ $(cat {count} 2>/dev/null | wc -c) -lt {stalls} ]; then\n"
                    f"  printf x >> {count}\n"
                    "  echo 'doAnalyses: TRAN:  Timestep too small; time = 1e-06'\n"
                    "  exit 1\n"
                    "fi\n"
                    f"exec {real} \"$@\"\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")


def test_bench_runs_a_stalled_deck_again(tmp_path, monkeypatch, capsys):
    stress_environment(monkeypatch, tmp_path, CASES / "stress_reference.spice")
    stalling_ngspice(tmp_path, monkeypatch, 1)
    assert stress.main(QUICK) == 0
    assert capsys.readouterr().out.startswith("lv_max_v = ")
    log = (tmp_path / "run" / "stress.log").read_text()
    assert "settle_low: ngspice exited with 1" in log and "running again" in log


def test_bench_fails_when_the_fourth_run_stalls_too(tmp_path, monkeypatch, capsys):
    stress_environment(monkeypatch, tmp_path, CASES / "stress_reference.spice")
    stalling_ngspice(tmp_path, monkeypatch, 4)
    assert stress.main(QUICK) == 1
    out = capsys.readouterr()
    assert "lv_max_v" not in out.out and "Timestep too small" in out.err


def powered_line(name, ramp, hold):
    line = stress.Timeline(name, 1.2, 3.3, *STEPS)
    line.ramp("vdd", True, ramp)
    line.ramp("vddq", True, ramp)
    line.hold(hold)
    return line


@pytest.mark.parametrize("step, retry, analysis", [(2e-6, "150 ns", "1.5e-07"),
                                                   (150e-9, "105 ns", "1.05e-07")])
def test_stalled_long_step_runs_again_at_the_base_step(tmp_path, monkeypatch, step, retry,
                                                       analysis):
    bench = settle_bench(tmp_path, ["INT1", "M1"])
    stalling_ngspice(tmp_path, monkeypatch, 1)
    line = powered_line("vddq_off", 1e-6, 4e-6)
    notes = []
    result = bench.simulate(line, tmp_path, step, notes.append, 150e-9)
    assert result["time"][-1] == pytest.approx(6e-6)
    assert len(notes) == 1 and notes[0].endswith(f"running again with a maximum step of {retry}")
    assert f".tran 1e-11 6e-06 0 {analysis}" in (tmp_path / "stress_vddq_off.sp").read_text()


@pytest.mark.parametrize("step", [2e-6, 150e-9])
@pytest.mark.parametrize("stalls, retry, analysis", [(2, "20 ns", "2e-08"), (3, "5 ns", "5e-09")])
def test_stalled_run_takes_trap_at_the_stall_and_then_the_ramp_step(tmp_path, monkeypatch, step,
                                                                     stalls, retry, analysis):
    bench = settle_bench(tmp_path, ["INT1", "M1"])
    stalling_ngspice(tmp_path, monkeypatch, stalls)
    line = powered_line("vdd_off", 50e-9, 1e-6)
    notes = []
    result = bench.simulate(line, tmp_path, step, notes.append, 150e-9)
    assert result["time"][-1] == pytest.approx(1.1e-6)
    assert len(notes) == stalls
    assert notes[-1].endswith(f"running again with a maximum step of {retry} and the trap method")
    deck = (tmp_path / "stress_vdd_off.sp").read_text()
    assert f".tran 1e-11 1.1e-06 0 {analysis}" in deck and ".option method=trap" in deck
    for count in range(1, stalls + 1):
        assert (tmp_path / f"stress_vdd_off_run{count}.log").exists()


@pytest.mark.parametrize("case", ["missing", "garbled", "no_osdi"])
def test_bench_failure_prints_no_figure(tmp_path, monkeypatch, capsys, case):
    netlist = {"missing": tmp_path / "absent.spice", "garbled": CASES / "stress_garbled.spice",
               "no_osdi": CASES / "stress_reference.spice"}[case]
    stress_environment(monkeypatch, tmp_path, netlist)
    arguments = list(QUICK)
    if case == "no_osdi":
        spiceinit = tmp_path / "no_osdi.spiceinit"
        spiceinit.write_text("set num_threads=1\n")
        arguments += ["--spiceinit", str(spiceinit)]
    assert stress.main(arguments) == 1
    out = capsys.readouterr()
    assert "lv_max_v" not in out.out
    assert out.err.startswith("stress: ")


# watched nets

def settle_bench(tmp_path, nets):
    netlist = tmp_path / "cell.spice"
    netlist.write_text("* cell\n.subckt CELL A X VDD VDDQ VSS\n"
                       "XN1 M1 A VSS VSS sg13_lv_nmos w=1u l=0.13u\n"
                       "XN3 INT1 VDD M1 VSS sg13_lv_nmos w=1u l=0.13u\n"
                       "XP1 X INT1 VDDQ VDDQ sg13_hv_pmos w=1u l=0.45u\n"
                       ".ends CELL\n")
    bench = stress.Bench(write_header(tmp_path), netlist, netlist, "CELL", None, "LSBIAS_X1",
                         1e-14, nets, ROOT / ".spiceinit", "")
    bench.prepare()
    return bench


def test_absent_settle_net_is_named(tmp_path):
    bench = settle_bench(tmp_path, ["INT1", "INT2", "M1", "M2"])
    assert bench.settle_nets == ["INT1", "M1"]
    assert bench.unwatched == ["INT2", "M2"]


def test_no_settle_net_fails(tmp_path):
    with pytest.raises(BenchError, match="none of the nets"):
        settle_bench(tmp_path, ["INT2", "M2"])


LSUP = ROOT / "cells" / "LSUP_X1.spice"
LSBIAS = ROOT / "cells" / "LSBIAS_X1.spice"
WATCHED = ["INT1", "INT2", "M1", "M2"]


def lsup_bench(folder, netlist, schematic=LSUP):
    bench = stress.Bench(write_header(folder), netlist, schematic, "LSUP_X1", LSBIAS, "LSBIAS_X1",
                         1e-14, list(WATCHED), ROOT / ".spiceinit", "", ["INT1", "INT2"])
    bench.prepare()
    return bench


def lsup_copy(folder, name, edit):
    path = folder / name
    path.write_text(edit(LSUP.read_text()))
    return path


def without_n3(text):
    """As tests/faults/cut_n3.patch leaves the schematic: N1 drains INT1, and M1 is gone."""
    text = text.replace("XN1 M1 A VSS", "XN1 INT1 A VSS")
    return "".join(line for line in text.splitlines(True) if not line.startswith("XN3 "))


def test_extracted_names_in_lower_case_are_watched(tmp_path):
    bench = lsup_bench(tmp_path, lsup_copy(tmp_path, "extracted.spice", str.lower))
    assert bench.settle_nets == WATCHED + ["VBIAS"]
    assert bench.unwatched == []


@pytest.mark.parametrize("lost", [["INT1"], ["INT2"], ["M1"], ["M2"], ["INT2", "M1"]])
def test_watched_net_renamed_in_the_cell_netlist_fails(tmp_path, lost):
    def rename(text):
        for index, net in enumerate(lost):
            text = re.sub(rf"\b{net}\b", f"a_{120 + 48 * index}_n40#", text)
        return text

    netlist = lsup_copy(tmp_path, "extracted.spice", rename)
    with pytest.raises(BenchError, match=f"extracted.spice has no net {', '.join(lost)} in LSUP_X1,"
                                         f" which .*LSUP_X1.spice holds"):
        lsup_bench(tmp_path, netlist)


def test_net_absent_from_schematic_and_netlist_is_not_watched(tmp_path):
    schematic = lsup_copy(tmp_path, "schematic.spice", without_n3)
    netlist = lsup_copy(tmp_path, "extracted.spice", lambda text: without_n3(text).lower())
    bench = lsup_bench(tmp_path, netlist, schematic)
    assert bench.settle_nets == ["INT1", "INT2", "M2", "VBIAS"]
    assert bench.unwatched == ["M1"]


def test_net_absent_from_the_schematic_alone_is_still_watched(tmp_path):
    schematic = lsup_copy(tmp_path, "schematic.spice", without_n3)
    bench = lsup_bench(tmp_path, LSUP, schematic)
    assert bench.settle_nets == WATCHED + ["VBIAS"]
    assert bench.unwatched == []


def test_bench_logs_the_net_it_does_not_watch(tmp_path, monkeypatch):
    schematic = lsup_copy(tmp_path, "schematic.spice", without_n3)
    netlist = lsup_copy(tmp_path, "extracted.spice", lambda text: without_n3(text).lower())
    stress_environment(monkeypatch, tmp_path, netlist)

    # stop at the first simulation, as only the log of prepare is wanted
    def stop(*arguments):
        raise BenchError("stopped before the first simulation")

    monkeypatch.setattr(stress.Bench, "simulate", stop)
    assert stress.main(["--cell", "LSUP_X1", "--schematic", str(schematic),
                        "--bias", str(LSBIAS)]) == 1
    log = (tmp_path / "run" / "stress.log").read_text().splitlines()
    assert f"cell schematic {schematic} (* LSUP_X1 protected level-up shifter, X = A, A at VDD," \
           " X at VDDQ)" in log
    assert "not watched for settling, absent from the schematic and the netlist of LSUP_X1: M1" \
        in log


@pytest.mark.parametrize("case, message", [
    ("missing", "schematic .*LSUP_X1.spice does not exist"),
    ("garbled", "stress_garbled.spice:4"),
    ("other cell", "schematic .*stress_hand.spice holds no .subckt LSUP_X1"),
])
def test_schematic_that_cannot_be_read_fails(tmp_path, case, message):
    schematic = {"missing": tmp_path / "LSUP_X1.spice", "garbled": CASES / "stress_garbled.spice",
                 "other cell": CASES / "stress_hand.spice"}[case]
    with pytest.raises(BenchError, match=message):
        lsup_bench(tmp_path, LSUP, schematic)


def test_bench_without_a_schematic_gives_no_figure(tmp_path, monkeypatch, capsys):
    stress_environment(monkeypatch, tmp_path, CASES / "stress_reference.spice")
    arguments = list(QUICK)
    index = arguments.index("--schematic")
    del arguments[index:index + 2]
    with pytest.raises(SystemExit) as stopped:
        stress.main(arguments)
    assert stopped.value.code == 2
    out = capsys.readouterr()
    assert out.out == "" and "--schematic" in out.err


# rest and settling

STEPS = [50e-12, 10e-12, 1e-9]


def rest_run(folder, case, cell):
    bench = stress.Bench(write_header(folder), CASES / case, CASES / case, cell, None,
                         "LSBIAS_X1", 1e-14, ["INT"], ROOT / ".spiceinit", "method=gear",
                         ["INT", "INT"])
    bench.prepare()
    plan = stress.scenarios(1.2, 3.3, 10e-6, 10e-6, STEPS, 40e-6, 5e-6)
    line = {line.name: line for line in plan}["rest_low"]
    return bench, line, bench.simulate(line, folder, 150e-9, print)


def test_still_operating_point_passes(tmp_path):
    bench, line, result = rest_run(tmp_path, "stress_still.spice", "STRESS_STILL")
    moves = stress.check_still(line, result, bench.settle_waves, 1e-3)
    assert moves["xdut.int"] < 1e-6
    assert stress.rest_value(result, "xdut.int", "rest_low") == pytest.approx(1.65, abs=1e-4)


def test_drifting_start_fails(tmp_path):
    bench, line, result = rest_run(tmp_path, "stress_drift.spice", "STRESS_DRIFT")
    assert stress.rest_value(result, "xdut.int", "rest_low") == pytest.approx(1.65, abs=1e-4)
    with pytest.raises(BenchError, match="rest_low: xdut.int moves by .* mV in 'hold A low from"):
        stress.check_still(line, result, bench.settle_waves, 1e-3)


def still_line():
    line = stress.Timeline("rest_low", 1.2, 3.3, *STEPS)
    line.rest(False)
    line.hold(5e-9, "hold A low from the operating point", still=True)
    line.edge(True, 1e-9)
    return line


@pytest.mark.parametrize("move", [0.999e-3, -0.999e-3, 1.001e-3, -1.001e-3])
def test_still_limit_just_under_and_over(move):
    run = waves(int1=[2.0, 2.0, 2.0 + move / 2, 2.0 + move, 2.0, 2.0, 2.5],
                int2=[0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0])
    if abs(move) < 1e-3:
        moves = stress.check_still(still_line(), run, ["int1", "int2"], 1e-3)
        assert moves == {"int1": pytest.approx(abs(move), abs=1e-9), "int2": 0.0}
    else:
        with pytest.raises(BenchError, match="int1 moves by 1.001 mV"):
            stress.check_still(still_line(), run, ["int1", "int2"], 1e-3)


@pytest.mark.parametrize("case, message", [
    ("missing", "int2 is missing"),
    ("short", "no time points"),
    ("no still hold", "no still hold"),
])
def test_still_check_without_input_fails(case, message):
    run = waves(int1=[2.0] * 7, int2=[0.0] * 7)
    line = still_line()
    if case == "missing":
        del run["int2"]
    elif case == "short":
        run = {net: values[:1] for net, values in run.items()}
    else:
        line.phases[0].still = False
    with pytest.raises(BenchError, match=message):
        stress.check_still(line, run, ["int1", "int2"], 1e-3)


@pytest.mark.parametrize("case, message", [("late", "not at the operating point"),
                                           ("missing", "int9 is missing")])
def test_rest_value_without_operating_point_fails(case, message):
    run = waves(int1=[2.0, 2.0])
    if case == "late":
        run["time"] = run["time"] + 1e-12
    with pytest.raises(BenchError, match=message):
        stress.rest_value(run, "int9" if case == "missing" else "int1", "rest_low")


def settle_line(first="low"):
    other = "high" if first == "low" else "low"
    line = stress.Timeline(f"settle_{first}", 1.2, 3.3, *STEPS)
    line.points["frac"] = [(0.0, 1.0 if first == "high" else 0.0)]
    line.hold(8e-9, f"settle A {first} after power-up", check=False)
    line.edge(first == "low", 1e-9)
    line.hold(8e-9, f"settle A {other} after an edge", check=False)
    return line


# rest values differ between the A levels, so a phase judged against the wrong one fails
RESTS = {"low": {"a": 2.0, "b": 1.0}, "high": {"a": 0.5, "b": 3.0}}
SWAPPED = {"low": RESTS["high"], "high": RESTS["low"]}


def settle_waves(end_a=2.0):
    a = [0.0, 1.0, 1.5, 1.8, 1.9, end_a, end_a, end_a, end_a] + [0.5] * 9
    b = [1.0, 1.0, 1.1, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0] + [2.0, 2.5, 2.8, 2.9, 2.996] + [3.0] * 4
    return waves(a=a, b=b)


@pytest.mark.parametrize("first, rests", [("low", RESTS), ("high", SWAPPED)])
@pytest.mark.parametrize("order", [1, -1])
def test_settling_to_rest_across_nets_and_phases_in_both_orders(order, first, rests):
    other = "high" if first == "low" else "low"
    settled = stress.settling(settle_line(first), settle_waves(), ["a", "b"][::order], rests, 5e-3)
    assert settled == {f"settle A {first} after power-up": pytest.approx(5e-9),
                       f"settle A {other} after an edge": pytest.approx(4e-9)}


@pytest.mark.parametrize("order", [1, -1])
def test_longest_settling_across_phases_in_both_orders(order):
    settled = [("settle A low after power-up", 30e-6), ("settle A high after an edge", 2e-6),
               ("settle A high after power-up", 50e-6), ("settle A low after an edge", 8e-6)]
    hold_up, hold_state = stress.hold_times(dict(settled[::order]), 1e-6)
    assert hold_up == pytest.approx(75e-6) and hold_state == pytest.approx(12e-6)


def test_hold_that_ends_still_but_away_from_rest_is_not_settled():
    run = settle_waves(end_a=2.010)
    moves = abs(run["a"][5:9] - run["a"][8])
    assert moves.max() < 5e-3
    with pytest.raises(stress.SettleError,
                       match="a ends 'settle A low after power-up' \\+10.00 mV from its value at"
                             " rest with A low, outside 5 mV"):
        stress.settling(settle_line(), run, ["a", "b"], RESTS, 5e-3)


@pytest.mark.parametrize("offset", [4.99e-3, -4.99e-3, 5.01e-3, -5.01e-3])
def test_rest_tolerance_just_inside_and_outside(offset):
    run = settle_waves(end_a=2.0 + offset)
    if abs(offset) < 5e-3:
        settled = stress.settling(settle_line(), run, ["a", "b"], RESTS, 5e-3)
        assert settled["settle A low after power-up"] == pytest.approx(5e-9)
    else:
        with pytest.raises(stress.SettleError, match=re.escape(f"{offset * 1e3:+.2f} mV from")):
            stress.settling(settle_line(), run, ["a", "b"], RESTS, 5e-3)


@pytest.mark.parametrize("case, message", [
    ("no level", "settle_low: no rest values with A high for 'settle A high after an edge'"),
    ("no net", "b has no rest value"),
    ("no wave", "b is missing from the results"),
])
def test_missing_rest_value_fails(case, message):
    rests = {level: dict(values) for level, values in RESTS.items()}
    run = settle_waves()
    if case == "no level":
        del rests["high"]
    elif case == "no net":
        del rests["low"]["b"]
    else:
        del run["b"]
    with pytest.raises(BenchError, match=message):
        stress.settling(settle_line(), run, ["a", "b"], rests, 5e-3)


def test_rest_deck_starts_from_the_settle_values(tmp_path):
    bench = settle_bench(tmp_path, ["INT1", "M1"])
    settle = settle_line()
    run = waves(**{"xdut.int1": [0.0] * 6 + [1.8, 1.8, 1.8234567] + [0.0] * 9,
                   "xdut.m1": [0.0] * 8 + [0.9] + [0.0] * 9})
    rest = {item.name: item for item in stress.scenarios(
        1.2, 3.3, 10e-6, 10e-6, STEPS, 40e-6, 5e-6)}["rest_low"]
    rest.nodeset = stress.end_values(settle, run, "settle A low after power-up",
                                     bench.settle_waves)
    assert rest.nodeset == {"xdut.int1": pytest.approx(1.8234567), "xdut.m1": pytest.approx(0.9)}
    deck = bench.deck(rest, 150e-9).splitlines()
    assert ".nodeset v(xdut.int1)=1.823457 v(xdut.m1)=0.900000" in deck
    assert deck.index(".nodeset v(xdut.int1)=1.823457 v(xdut.m1)=0.900000") < deck.index(".end")
    assert not any(text.startswith(".nodeset") for text in bench.deck(settle, 150e-9).splitlines())
    with pytest.raises(BenchError, match="settle_low has no phase 'settle A high after power-up'"):
        stress.end_values(settle, run, "settle A high after power-up", bench.settle_waves)


# power sequences

def sequence(hold_up, hold_state, drift=None):
    """A hold A low after VDD comes up, INT1 relaxing with 3 ns, and X low."""
    line = stress.Timeline("vdd_off", 1.2, 3.3, *STEPS)
    line.rest(False)
    line.hold(hold_up, "hold A low", check=True)
    count = int(round(hold_up / 1e-9)) + 1
    relaxing = 2.0 - 0.1 * np.exp(-np.arange(count) / 3.0)
    return line, waves(int1=relaxing if drift is None else drift(count), x=[0.0] * count)


HOLDS = [(8e-9, 4e-9), (32e-9, 16e-9), (128e-9, 64e-9)]


def check_sequence(line, run):
    stress.check_holds(line, run, ["int1"], 3.3, 5e-3)


def held(high, drift=0.0, output=None, moved_at=7):
    """A checked hold of 8 ns with A high or low, INT1 moving by drift from moved_at ns."""
    line = stress.Timeline("vdd_first", 1.2, 3.3, *STEPS)
    line.rest(high)
    line.hold(8e-9, f"hold A {'high' if high else 'low'}", check=True)
    int1 = np.full(9, 2.0)
    int1[moved_at:] += drift
    x = np.full(9, 3.3 if high else 0.0)
    if output is not None:
        x[-1] = output
    return line, waves(int1=int1, x=x)


@pytest.mark.parametrize("high", [True, False])
@pytest.mark.parametrize("drift", [4.99e-3, -4.99e-3, 5.01e-3, -5.01e-3])
def test_hold_drift_just_inside_and_past_the_tolerance(high, drift):
    line, run = held(high, drift)
    if abs(drift) < 5e-3:
        check_sequence(line, run)
    else:
        with pytest.raises(stress.SettleError,
                           match=f"vdd_first: int1 still moves by 5.0 mV in the last quarter of"
                                 f" 'hold A {'high' if high else 'low'}', which ends at 0.008 us"):
            check_sequence(line, run)


@pytest.mark.parametrize("moved_at, settled", [(6, True), (7, False)])
def test_drift_counts_from_the_last_quarter_of_the_hold(moved_at, settled):
    line, run = held(False, 50e-3, moved_at=moved_at)
    if settled:
        check_sequence(line, run)
    else:
        with pytest.raises(stress.SettleError, match="int1 still moves by 50.0 mV"):
            check_sequence(line, run)


@pytest.mark.parametrize("high, output, follows", [
    (True, 0.9 * 3.3 + 1e-3, True), (True, 0.9 * 3.3 - 1e-3, False),
    (False, 0.1 * 3.3 - 1e-3, True), (False, 0.1 * 3.3 + 1e-3, False)])
def test_x_level_just_inside_and_past(high, output, follows):
    line, run = held(high, output=output)
    if follows:
        check_sequence(line, run)
    else:
        state = "high" if high else "low"
        with pytest.raises(BenchError, match=f"vdd_first: X is {output:.3f} V at the end of"
                                             f" 'hold A {state}' \\(0.008 us\\), so the cell"
                                             " does not follow A"):
            check_sequence(line, run)


def off_hold(drift_net, drift):
    """A hold of 8 ns with VDD off and VDDQ up, watched on VBIAS only, X floating at 1.7 V."""
    line = stress.Timeline("early_50ns", 1.2, 3.3, *STEPS)
    line.points = {"vdd": [(0.0, 0.0)], "vddq": [(0.0, 3.3)], "frac": [(0.0, 1.0)]}
    line.hold(8e-9, check=True, watch=("vbias",))
    nets = {"vbias": np.full(9, 1.7), "int1": np.full(9, 1.2)}
    nets[drift_net][7:] += drift
    return line, waves(x=np.full(9, 1.7), **nets)


@pytest.mark.parametrize("drift, settled", [(4.99e-3, True), (-4.99e-3, True),
                                            (5.01e-3, False), (-5.01e-3, False)])
def test_hold_with_vdd_off_watches_vbias(drift, settled):
    line, run = off_hold("vbias", drift)
    assert line.phases[0].label == "hold VDD off, A at 0 V, set high"
    if settled:
        stress.check_holds(line, run, ["int1", "vbias"], 3.3, 5e-3)
    else:
        with pytest.raises(stress.SettleError,
                           match="early_50ns: vbias still moves by 5.0 mV in the last quarter of"
                                 " 'hold VDD off, A at 0 V, set high'"):
            stress.check_holds(line, run, ["int1", "vbias"], 3.3, 5e-3)


def test_hold_with_vdd_off_leaves_the_cell_and_x_alone():
    line, run = off_hold("int1", 0.2)
    stress.check_holds(line, run, ["int1", "vbias"], 3.3, 5e-3)
    del run["vbias"]
    with pytest.raises(BenchError, match="early_50ns: vbias missing from the results"):
        stress.check_holds(line, run, ["int1", "vbias"], 3.3, 5e-3)


@pytest.mark.parametrize("case, message", [
    ("no net", "vdd_first: int1 missing from the results"),
    ("no x", "vdd_first: x missing from the results"),
    ("short", "vdd_first: the results do not cover 'hold A low' \\(0 to 0.008 us\\)"),
    ("no hold", "vdd_first has no hold to check"),
])
def test_hold_check_without_input_fails(case, message):
    line, run = held(False)
    if case == "no net":
        del run["int1"]
    elif case == "no x":
        del run["x"]
    elif case == "short":
        run = {name: values[:5] for name, values in run.items()}
    else:
        line.phases[0].check = False
    with pytest.raises(BenchError, match=message):
        check_sequence(line, run)


def test_sequence_that_settles_on_the_second_run():
    made = []
    notes = []

    def simulate(hold_up, hold_state):
        made.append((hold_up, hold_state))
        return sequence(hold_up, hold_state)

    line, run, count = stress.settled_sequence("vdd_off", HOLDS, simulate, check_sequence,
                                               notes.append)
    assert count == 1 and made == HOLDS[:2]
    assert line.phases[0].stop == pytest.approx(32e-9) and len(run["time"]) == 33
    assert len(notes) == 1
    assert notes[0].startswith("vdd_off: int1 still moves by 6.6 mV in the last quarter of"
                               " 'hold A low'")
    assert notes[0].endswith("running vdd_off again with holds of 0.032 us and 0.016 us")


def test_sequence_that_never_settles_fails_after_the_last_run():
    made = []
    notes = []

    def simulate(hold_up, hold_state):
        made.append((hold_up, hold_state))
        return sequence(hold_up, hold_state, lambda count: 2.0 + 0.01 * np.arange(count))

    with pytest.raises(BenchError, match="vdd_off: int1 still moves by 320.0 mV .* with holds"
                                         " of 0.008 and 0.004, 0.032 and 0.016, 0.128 and 0.064"
                                         " us; lengthen the holds"):
        stress.settled_sequence("vdd_off", HOLDS, simulate, check_sequence, notes.append)
    assert made == HOLDS
    assert [note.rpartition("holds of ")[2] for note in notes] == ["0.032 us and 0.016 us",
                                                                   "0.128 us and 0.064 us"]


def test_sequence_without_holds_fails():
    with pytest.raises(BenchError, match="vdd_off has no holds to run"):
        stress.settled_sequence("vdd_off", [], sequence, check_sequence, print)


def test_deck_stops_exactly_at_the_end_of_a_long_sequence(tmp_path):
    bench = settle_bench(tmp_path, ["INT1", "M1"])
    line = {item.name: item for item in stress.scenarios(
        1.2, 3.3, 4740e-6, 4740e-6, STEPS, 40e-6, 5e-6)}["vdd_off"]
    assert line.time > 30e-3
    analysis = next(text for text in bench.deck(line, 4.74e-6).splitlines()
                    if text.startswith(".tran"))
    assert float(analysis.split()[2]) == pytest.approx(line.time, rel=1e-14, abs=0)
    # nine digits, as the deck had them, end more than the runner allows before the stop
    assert float(f"{line.time:.9g}") < line.time * (1 - 1e-9)


def test_sequence_where_x_does_not_follow_a_fails_at_once():
    made = []

    def simulate(hold_up, hold_state):
        made.append((hold_up, hold_state))
        line, run = sequence(hold_up, hold_state, lambda count: [2.0] * count)
        run["x"][:] = 3.3
        return line, run

    with pytest.raises(BenchError, match="X is 3.300 V at the end of 'hold A low'"):
        stress.settled_sequence("vdd_off", HOLDS, simulate, check_sequence, print)
    assert made == HOLDS[:1]


GROWING = ["--cell", "STRESS_STILL", "--schematic", str(CASES / "stress_still.spice"),
           "--settle-nets", "INT", "--rest-nets", "INT,LSDR2",
           "--settle-hold", "40u", "--edge-step", "50p", "--fine-step", "10p",
           "--edge-window", "1n"]


def test_settle_hold_grows_until_int_settles(tmp_path, monkeypatch, capsys):
    stress_environment(monkeypatch, tmp_path, CASES / "stress_still.spice")
    assert stress.main(GROWING + ["--settle-tries", "2"]) == 0
    figures = printed(capsys.readouterr().out)
    assert list(figures) == ["lv_max_v", "junction_max_v", "int_rest_v", "lsdr2_rest_v",
                             "off_current_ratio", "x_off_rail_v"]
    assert figures["int_rest_v"] == pytest.approx(1.65, abs=1e-4)
    log = (tmp_path / "run" / "stress.log").read_text()
    # the RC node of the deck is 24 mV short of rest 40 us after power-up
    found = re.search(r"settle_low: xdut.int ends 'settle A low after power-up' (\S+) mV from its"
                      r" value at rest with A low, outside 5 mV; running settle_low again with holds"
                      r" of 160 us", log)
    assert found and float(found.group(1)) == pytest.approx(-23.9, abs=0.3)
    assert "settle_low: settle holds of 160 us, run 2 of at most 2" in log
    assert log.count("rest_low: nodeset from the end of 'settle A low after power-up'") == 2
    settled = settled_at_rest(tmp_path / "run", "low", 160e-6, ["xdut.int"])
    assert settled == {"xdut.int": pytest.approx(1.65, abs=1e-4)}


def test_settle_hold_that_never_suffices_gives_no_figure(tmp_path, monkeypatch, capsys):
    stress_environment(monkeypatch, tmp_path, CASES / "stress_still.spice")
    assert stress.main(GROWING + ["--settle-tries", "1"]) == 1
    out = capsys.readouterr()
    assert out.out == ""
    found = re.search(r"settle_low: xdut.int ends 'settle A low after power-up' (\S+) mV", out.err)
    assert found and float(found.group(1)) == pytest.approx(-23.9, abs=0.3)
    assert "with settle holds of 40 us" in out.err


@pytest.mark.parametrize("nets, message", [("LSDR1", "needs two nets"),
                                           ("LSDR1,INT9", "has no INT9 to give at rest")])
def test_rest_nets_that_cannot_be_given_fail(tmp_path, monkeypatch, capsys, nets, message):
    stress_environment(monkeypatch, tmp_path, CASES / "stress_reference.spice")
    arguments = list(QUICK)
    arguments[arguments.index("--rest-nets") + 1] = nets
    assert stress.main(arguments) == 1
    out = capsys.readouterr()
    assert out.out == "" and message in out.err
