import csv
import json
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "pvt"
STUDY = ROOT / "studies" / "pvt"
sys.path.insert(0, str(STUDY))
sys.dont_write_bytecode = True

import corners  # noqa: E402
import stress_cells  # noqa: E402
import summary  # noqa: E402
import sweep  # noqa: E402

LIMIT = 1.65
TYPICAL = "tt_1p20V_3p30V_25C"
SLOW = "ss_1p08V_3p00V_125C"
FAST = "ff_1p32V_3p60V_m40C"
LSUP = stress_cells.CELLS["LSUP_X1"]
LSDN = stress_cells.CELLS["LSDN_X1"]

BENCH_COMMAND = {"LSUP_X1": "build/venv/bin/python benches/stress.py --cell LSUP_X1 --bias cells/LSBIAS_X1.spice",
                 "LSDN_X1": "build/venv/bin/python benches/stress.py --cell LSDN_X1 --schematic cells/LSDN_X1.spice"}
# bench log, stress log and worst device of each cell's captured or written point
CASE_FILES = {"LSUP_X1": ("bench.txt", "stress.txt", "LSUP_X1:X6"),
              "LSDN_X1": ("bench_lsdn.txt", "stress_lsdn.txt", "LSDN_X1:X5")}
ROW_VOLTS = re.compile(r"^(?P<head>(?P<device>LS(?:UP|DN)_X1:X\d+)\s+.+?\s+v[dgsb]{2}\s+)(?P<value>\d+\.\d{4})",
                       re.M)

# the supply-off and junction figures, each inside its row, and the rows' limits
CHECKED = {"junction_max_v": 1.2043, "off_current_ratio": 0.314, "x_off_rail_v": 0.0008}
ROWS = {"junction_max_v": ("junction", 1.6, "V"), "off_current_ratio": ("off_current", 1.0, "ratio"),
        "x_off_rail_v": ("x_off_rail", 0.1, "V")}


def case(name):
    return (CASES / name).read_text()


def checked_lines(values=CHECKED):
    return "".join(f"{name} = {value:.6f}\n" for name, value in values.items())


def with_rows(text, values=None, cap=None):
    """The device table with the volts of the named devices set, and the others held at or below cap."""
    def one(match):
        value = float(match["value"])
        if values and match["device"] in values:
            value = values[match["device"]]
        elif cap is not None:
            value = min(value, cap)
        return f"{match['head']}{value:.4f}"
    return ROW_VOLTS.sub(one, text)


def write_point(results, name, value=1.387319, bench=None, stress=None, exit=0, checked=CHECKED, cell=LSUP):
    """A point's folder from the cell's cases, with lv_max_v set to value and the checked figures given."""
    bench_case, stress_case, top = CASE_FILES[cell.name]
    folder = results / name
    folder.mkdir(parents=True)
    (folder / "run.json").write_text(json.dumps({"point": name, "exit": exit, "error": "", "seconds": 40.0}))
    figure = f"lv_max_v = {value:.6f}"
    worst = f"| = {value:.4f} V"
    for text, target in ((case(bench or bench_case), "bench.log"), (case(stress or stress_case), "stress.log")):
        text = text.replace(TYPICAL, name)
        text = re.sub(r"^lv_max_v = \d+\.\d+$", figure, text, flags=re.M)
        text = re.sub(r"\| = \d+\.\d+ V", worst, text)
        text = with_rows(text, {top: round(value, 4)}, cap=value)
        if target == "bench.log":
            text = re.sub(rf"^(?:{'|'.join(CHECKED)}) = .*\n", "", text, flags=re.M) + checked_lines(checked)
        (folder / target).write_text(text)
    return folder


def write_sweep(results, names, cell=LSUP, **fields):
    results.mkdir(parents=True, exist_ok=True)
    sweep = {"cell": cell.name, "config": f"studies/pvt/{cell.folder}/pvt.toml",
             "bench_command": BENCH_COMMAND[cell.name], "spice_options": None, "points": names, "all_points": False,
             "jobs": 3, "commit": "0" * 40, "changed": [], "date": "Thu Jan  1 00:00:00 UTC 2026", "seconds": 90.0}
    (results / "sweep.json").write_text(json.dumps(sweep | fields))


def run_summary(tmp_path, cell=LSUP):
    code = summary.main(["--cell", cell.name, "--results", str(tmp_path / "results"), "--out", str(tmp_path / "table")])
    with open(tmp_path / "table" / "results.csv") as stream:
        table = list(csv.reader(stream))
    rows = {row[0]: dict(zip(table[0], row)) for row in table[1:]}
    return code, rows, (tmp_path / "table" / "README.md").read_text()


@pytest.mark.parametrize("cell", [LSUP, LSDN])
def test_limit_is_the_locked_one(cell):
    assert summary.read_limit(cell) == LIMIT


# limit

@pytest.mark.parametrize("value, code, word", [(1.6501, 1, "over"), (1.6499, 0, "pass")])
def test_point_just_over_and_under_the_limit(tmp_path, value, code, word):
    results = tmp_path / "results"
    write_sweep(results, [TYPICAL, SLOW])
    write_point(results, TYPICAL, value)
    write_point(results, SLOW, 1.2)
    found, rows, text = run_summary(tmp_path)
    assert found == code
    assert rows[TYPICAL]["status"].startswith(word)
    assert rows[TYPICAL]["lv_max_v"] == f"{value:.6f}"
    assert f"| points over 1.65 V | {1 if word == 'over' else 0} |" in text


# worst point

@pytest.mark.parametrize("order", [(SLOW, FAST), (FAST, SLOW)])
def test_worst_point_in_either_order(tmp_path, order):
    results = tmp_path / "results"
    write_sweep(results, list(order))
    write_point(results, SLOW, 1.5001)
    write_point(results, FAST, 1.5003)
    code, rows, text = run_summary(tmp_path)
    assert code == 0
    assert rows[FAST]["status"] == "pass, worst point"
    assert rows[SLOW]["status"] == "pass"
    assert f"| largest lv_max_v | 1.500300 V at {FAST}, LSUP_X1:X6 vds |" in text


# missing and garbled results

@pytest.mark.parametrize("missing", ["run.json", "bench.log", "stress.log"])
def test_missing_result_file_is_not_measured(tmp_path, missing):
    results = tmp_path / "results"
    write_sweep(results, [TYPICAL, SLOW])
    (write_point(results, TYPICAL) / missing).unlink()
    write_point(results, SLOW, 1.2)
    code, rows, text = run_summary(tmp_path)
    assert code == 1
    assert rows[TYPICAL]["status"] == f"not measured (no {missing})"
    assert rows[TYPICAL]["lv_max_v"] == ""
    assert "| points not measured | 1 |" in text


def test_point_folder_missing_is_not_measured(tmp_path):
    results = tmp_path / "results"
    write_sweep(results, [TYPICAL, SLOW])
    write_point(results, SLOW, 1.2)
    code, rows, _ = run_summary(tmp_path)
    assert code == 1
    assert rows[TYPICAL]["status"].startswith("not measured")


@pytest.mark.parametrize("bench, stress, reason", [
    ("bench_no_figure.txt", "stress.txt", "no lv_max_v line"),
    ("bench_not_a_number.txt", "stress.txt", "lv_max_v = nan is not a number"),
    ("bench.txt", "stress_no_worst.txt", "0 lines 'worst:' in stress.log"),
])
def test_garbled_result_is_not_measured(tmp_path, bench, stress, reason):
    results = tmp_path / "results"
    write_sweep(results, [TYPICAL])
    write_point(results, TYPICAL, bench=bench, stress=stress)
    code, rows, text = run_summary(tmp_path)
    assert code == 1
    assert rows[TYPICAL]["status"] == f"not measured ({reason})"
    assert "| largest lv_max_v | not measured |" in text


def spoil_run_record(results):
    (write_point(results, TYPICAL) / "run.json").write_text("{\"exit\": 0")


def spoil_exit(results):
    write_point(results, TYPICAL, exit=1)


def spoil_stress_log(results):
    folder = write_point(results, TYPICAL)
    (folder / "stress.log").write_text(case("stress.txt").replace(TYPICAL, SLOW))


@pytest.mark.parametrize("spoil, reason", [
    (spoil_run_record, "run.json is garbled"),
    (spoil_exit, "signoff sim exit 1"),
    (spoil_stress_log, f"stress.log is not of {TYPICAL}")])
def test_spoiled_point_is_not_measured(tmp_path, spoil, reason):
    results = tmp_path / "results"
    write_sweep(results, [TYPICAL])
    spoil(results)
    code, rows, _ = run_summary(tmp_path)
    assert code == 1
    assert rows[TYPICAL]["status"] == f"not measured ({reason})"


def test_worst_line_disagreeing_with_figure_is_not_measured(tmp_path):
    results = tmp_path / "results"
    write_sweep(results, [TYPICAL])
    folder = write_point(results, TYPICAL, 1.4)
    (folder / "bench.log").write_text(case("bench.txt").replace("lv_max_v = 1.387319", "lv_max_v = 1.300000"))
    code, rows, _ = run_summary(tmp_path)
    assert code == 1
    assert rows[TYPICAL]["status"].startswith("not measured (stress.log worst 1.4000 V differs")


@pytest.mark.parametrize("figure, measured", [
    (1.38735, True), (1.38725, True), (1.387351, False), (1.387249, False)])
def test_worst_line_rounding_just_inside_and_past(tmp_path, figure, measured):
    results = tmp_path / "results"
    write_sweep(results, [TYPICAL])
    folder = write_point(results, TYPICAL, 1.3873)
    (folder / "bench.log").write_text(case("bench.txt").replace("lv_max_v = 1.387319", f"lv_max_v = {figure:.6f}")
                                      + checked_lines())
    code, rows, _ = run_summary(tmp_path)
    if measured:
        assert code == 0
        assert rows[TYPICAL]["status"] == "pass, worst point"
        assert rows[TYPICAL]["lv_max_v"] == f"{figure:.6f}"
    else:
        assert code == 1
        assert rows[TYPICAL]["status"].startswith("not measured (stress.log worst 1.3873 V differs")


def test_missing_sweep_record_cannot_run(tmp_path):
    (tmp_path / "results").mkdir()
    assert summary.main(["--results", str(tmp_path / "results"), "--out", str(tmp_path / "table")]) == 2
    assert not (tmp_path / "table" / "README.md").exists()


@pytest.mark.parametrize("key", ["cell", "bench_command", "spice_options", "points"])
def test_sweep_record_without_a_field_cannot_run(tmp_path, key):
    results = tmp_path / "results"
    write_sweep(results, [TYPICAL])
    write_point(results, TYPICAL)
    record = json.loads((results / "sweep.json").read_text())
    del record[key]
    (results / "sweep.json").write_text(json.dumps(record))
    assert summary.main(["--results", str(results), "--out", str(tmp_path / "table")]) == 2
    assert not (tmp_path / "table" / "README.md").exists()


def test_sweep_of_another_configuration_cannot_run(tmp_path):
    results = tmp_path / "results"
    write_sweep(results, [TYPICAL], config="build/pvt_options.toml")
    write_point(results, TYPICAL)
    assert summary.main(["--results", str(results), "--out", str(tmp_path / "table")]) == 2


def test_limits_without_the_row_cannot_run(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('kind = "cells"\nkit = "nokit"\n')
    with pytest.raises(summary.CannotRead):
        summary.read_limit(LSUP, limits)


# worst-device line

def test_worst_line_parsed():
    worst = summary.worst_line(case("stress.txt"))
    assert worst == summary.Worst("LSUP_X1:X6", "ds", 1.3873, "vdd_off", 100.201041, "21 ps into 'A rises in 20 ps'")


@pytest.mark.parametrize("line", [
    "worst: LSUP_X1:X6 |vds| = 1.38x V in vdd_off at 100.201041 us",
    "worst: LSUP_X1:X6 vds = 1.3873 V in vdd_off at 100.201041 us",
    "worst: |vds| = 1.3873 V in vdd_off at 100.201041 us",
])
def test_worst_line_garbled(line):
    with pytest.raises(summary.CannotRead):
        summary.worst_line(f"stress bench of LSUP_X1 at {TYPICAL}\n{line}\n")


def test_two_worst_lines_refused():
    text = case("stress.txt")
    line = next(line for line in text.splitlines() if line.startswith("worst:"))
    with pytest.raises(summary.CannotRead):
        summary.worst_line(text + line + "\n")


# INT at rest

def test_rest_figures_taken_when_present(tmp_path):
    results = tmp_path / "results"
    write_sweep(results, [TYPICAL, SLOW, FAST])
    write_point(results, TYPICAL, bench="bench_rest.txt")
    folder = write_point(results, SLOW, 1.2, bench="bench_rest.txt")
    (folder / "bench.log").write_text((folder / "bench.log").read_text().replace("= 1.852300", "= 1.547400"))
    write_point(results, FAST, 1.45)
    code, rows, text = run_summary(tmp_path)
    assert code == 0
    assert rows[TYPICAL]["int1_rest_v"] == "1.852300"
    assert rows[SLOW]["int2_rest_v"] == "1.547400"
    assert rows[FAST]["int1_rest_v"] == ""
    assert "| INT1 at rest, max minus min | 0.3049 V over 2 points |" in text
    assert re.search(rf"\| {FAST} \|.*\| not measured \| not measured \| 1\.450000 \|", text)


def test_rest_figures_absent_say_not_measured(tmp_path):
    results = tmp_path / "results"
    write_sweep(results, [TYPICAL])
    write_point(results, TYPICAL)
    code, _, text = run_summary(tmp_path)
    assert code == 0
    assert "| INT2 at rest, max minus min | not measured |" in text


def test_garbled_rest_figure_is_not_measured(tmp_path):
    results = tmp_path / "results"
    write_sweep(results, [TYPICAL])
    folder = write_point(results, TYPICAL, bench="bench_rest.txt")
    (folder / "bench.log").write_text(case("bench_rest.txt").replace("int2_rest_v = 1.852300", "int2_rest_v = high"))
    code, rows, _ = run_summary(tmp_path)
    assert code == 1
    assert rows[TYPICAL]["status"] == "not measured (int2_rest_v = high is not a number)"


def write_rest(folder, int1=None, int2=None):
    """Adds the rest figures given to the point's bench.log."""
    lines = [f"{name} = {value:.6f}\n" for name, value in zip(LSUP.rest_figures, (int1, int2)) if value is not None]
    with open(folder / "bench.log", "a") as stream:
        stream.write("".join(lines))


def test_point_without_int2_is_not_measured_for_int2_only(tmp_path):
    results = tmp_path / "results"
    write_sweep(results, [TYPICAL, SLOW])
    write_rest(write_point(results, TYPICAL), 1.85, 1.86)
    write_rest(write_point(results, SLOW, 1.2), 1.55)
    code, rows, text = run_summary(tmp_path)
    assert code == 0
    assert rows[SLOW]["int1_rest_v"] == "1.550000"
    assert rows[SLOW]["int2_rest_v"] == ""
    assert rows[SLOW]["lv_max_v"] == "1.200000"
    assert rows[SLOW]["status"] == "pass"
    assert "| points not measured | 0 | |" in text
    assert "| INT1 at rest, max minus min | 0.3000 V over 2 points | all 2 points |" in text
    assert f"| INT2 at rest, max minus min | 0.0000 V over 1 point | 1 of 2 points, not at {SLOW} |" in text
    assert re.search(rf"\| {SLOW} \|.*\| 1\.5500 \| not measured \| 1\.200000 \|", text)


@pytest.mark.parametrize("order", [(TYPICAL, SLOW), (SLOW, TYPICAL)])
def test_int_spread_in_either_order(tmp_path, order):
    results = tmp_path / "results"
    write_sweep(results, list(order))
    write_rest(write_point(results, TYPICAL), 1.9012, 1.6003)
    write_rest(write_point(results, SLOW, 1.2), 1.6007, 1.8511)
    code, _, text = run_summary(tmp_path)
    assert code == 0
    assert "| INT1 at rest, max minus min | 0.3005 V over 2 points | all 2 points |" in text
    assert "| INT2 at rest, max minus min | 0.2508 V over 2 points | all 2 points |" in text


def rest_points(names, missing):
    points = []
    for name in names:
        figures = {"lv_max_v": 1.2} if name in missing else {"lv_max_v": 1.2, "int1_rest_v": 1.8}
        points.append(summary.Point(name, figures=figures))
    return points


@pytest.mark.parametrize("count, where", [(5, "not at p0, p1, p2, p3 and p4"), (6, "not at 6 points")])
def test_points_without_int_named_up_to_five(count, where):
    names = [f"p{index}" for index in range(8)]
    text = summary.measured_at(rest_points(names, names[:count]), "int1_rest_v")
    assert text == f"{8 - count} of 8 points, {where}"


# halves of LSUP_X1

def write_table(results, name, value, rows):
    folder = write_point(results, name, value)
    (folder / "stress.log").write_text(with_rows((folder / "stress.log").read_text(), rows))
    return folder


@pytest.mark.parametrize("rows, n3, n4", [
    ({"LSUP_X1:X6": 1.3873, "LSUP_X1:X3": 1.3018}, ("LSUP_X1:X6", "1.3873"), ("LSUP_X1:X3", "1.3018")),
    ({"LSUP_X1:X6": 1.3018, "LSUP_X1:X3": 1.3873}, ("LSUP_X1:X6", "1.3018"), ("LSUP_X1:X3", "1.3873")),
    ({"LSUP_X1:X1": 1.3500, "LSUP_X1:X6": 1.3000}, ("LSUP_X1:X1", "1.3500"), ("LSUP_X1:X3", "1.3018")),
    ({"LSUP_X1:X1": 1.3000, "LSUP_X1:X6": 1.3500}, ("LSUP_X1:X6", "1.3500"), ("LSUP_X1:X3", "1.3018")),
    ({"LSUP_X1:X3": 1.2500, "LSUP_X1:X8": 1.2900}, ("LSUP_X1:X6", "1.3873"), ("LSUP_X1:X8", "1.2900")),
    ({"LSUP_X1:X3": 1.2900, "LSUP_X1:X8": 1.2500}, ("LSUP_X1:X6", "1.3873"), ("LSUP_X1:X3", "1.2900")),
])
def test_worst_of_each_half_in_either_order(tmp_path, rows, n3, n4):
    results = tmp_path / "results"
    write_sweep(results, [TYPICAL])
    write_table(results, TYPICAL, 1.387319, rows)
    code, found, text = run_summary(tmp_path)
    assert code == 0
    row = found[TYPICAL]
    assert (row["n3_half_device"], row["n3_half_v"]) == n3
    assert (row["n4_half_device"], row["n4_half_v"]) == n4
    pairs = {"LSUP_X1:X1": "vds", "LSUP_X1:X3": "vds", "LSUP_X1:X6": "vds", "LSUP_X1:X8": "vgd"}
    assert (row["n3_half_pair"], row["n4_half_pair"]) == (pairs[n3[0]], pairs[n4[0]])
    assert (f"| {n3[0]} | {pairs[n3[0]]} | {n3[1]} | {n4[0]} | {pairs[n4[0]]} | {n4[1]}"
            " | 1.204300 | 0.314000 | 0.000800 | pass, worst point |") in text


def test_input_inverter_is_in_neither_half(tmp_path):
    results = tmp_path / "results"
    write_sweep(results, [TYPICAL])
    write_table(results, TYPICAL, 1.387319, {"LSUP_X1:X2": 1.3873, "LSUP_X1:X4": 1.3873, "LSUP_X1:X6": 1.3000})
    code, rows, _ = run_summary(tmp_path)
    assert code == 0
    assert (rows[TYPICAL]["n3_half_device"], rows[TYPICAL]["n4_half_device"]) == ("LSUP_X1:X6", "LSUP_X1:X3")


def drop_rows(text, devices, count):
    kept = [line for line in text.splitlines() if line.split(" ")[0] not in devices]
    return "\n".join(kept).replace("1.2 V devices: 6 in", f"1.2 V devices: {count} in") + "\n"


def garble(text, device, old, new):
    line = next(line for line in text.splitlines() if line.startswith(device + " "))
    return text.replace(line, line.replace(old, new, 1))


def no_table(text):
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith("device "))
    return "\n".join(lines[:start] + lines[start + 8:]) + "\n"


def two_tables(text):
    table = "device " + text.split("\ndevice ")[1].split("\n\n")[0]
    return text.replace("\nworst: ", f"\n{table}\n\nworst: ")


@pytest.mark.parametrize("edit, reason", [
    (lambda text: garble(text, "LSUP_X1:X3", "1.3018", "1.30x8"), "unread device row in stress.log: LSUP_X1:X3"),
    (lambda text: garble(text, "LSUP_X1:X3", "m2 vdd int2 vss", "m2 vdd int2"), "unread device row"),
    (lambda text: garble(text, "LSUP_X1:X8", " vgd ", " gd  "), "unread device row in stress.log: LSUP_X1:X8"),
    (lambda text: garble(text, "LSUP_X1:X1", "32.000010", "32.0000x0"), "unread device row"),
    (no_table, "0 device tables in stress.log"),
    (two_tables, "2 device tables in stress.log"),
    (lambda text: drop_rows(text, {"LSUP_X1:X8"}, 6), "the device table has 5 rows for 6 1.2 V devices"),
    (lambda text: text.replace("1.2 V devices: 6 in LSUP_X1, 0 in LSBIAS_X1\n", ""),
     "no single line '1.2 V devices: ...' in stress.log"),
    (lambda text: drop_rows(text, {"LSUP_X1:X3", "LSUP_X1:X8"}, 4),
     "no device of the N4 half (a terminal on int2 or m2) in the device table"),
    (lambda text: drop_rows(text, {"LSUP_X1:X1", "LSUP_X1:X6"}, 4),
     "no device of the N3 half (a terminal on int1 or m1) in the device table"),
])
def test_bad_device_table_is_not_measured(tmp_path, edit, reason):
    results = tmp_path / "results"
    write_sweep(results, [TYPICAL, SLOW])
    folder = write_point(results, TYPICAL)
    (folder / "stress.log").write_text(edit((folder / "stress.log").read_text()))
    write_point(results, SLOW, 1.2)
    code, rows, text = run_summary(tmp_path)
    assert code == 1
    assert rows[TYPICAL]["status"].startswith(f"not measured ({reason}")
    assert rows[TYPICAL]["n3_half_device"] == rows[TYPICAL]["n4_half_device"] == ""
    assert "| points not measured | 1 | |" in text


@pytest.mark.parametrize("figure, measured", [(1.38735, True), (1.387349, False)])
def test_device_row_over_lv_max_just_inside_and_past(tmp_path, figure, measured):
    results = tmp_path / "results"
    write_sweep(results, [TYPICAL])
    folder = write_table(results, TYPICAL, 1.3873, {"LSUP_X1:X3": 1.3874})
    (folder / "bench.log").write_text(case("bench.txt").replace("lv_max_v = 1.387319", f"lv_max_v = {figure:.6f}")
                                      + checked_lines())
    code, rows, _ = run_summary(tmp_path)
    if measured:
        assert code == 0
        assert rows[TYPICAL]["n4_half_v"] == "1.3874"
    else:
        assert code == 1
        assert rows[TYPICAL]["status"] == (
            f"not measured (LSUP_X1:X3 1.3874 V in the device table is over lv_max_v = {figure:.6f})")


def test_device_table_parsed():
    rows = summary.device_table(case("stress.txt"))
    assert [row.device for row in rows] == [f"LSUP_X1:X{index}" for index in (1, 2, 3, 4, 6, 8)]
    assert rows[2] == summary.Row("LSUP_X1:X3", ("m2", "vdd", "int2", "vss"), "ds", 1.3018, "vdd_off", 58.101045,
                                  "45 ps into 'A falls in 20 ps'")


# supply-off and junction figures

def points_row(text, point):
    """The cells of one row of the README's points table, by heading."""
    lines = text.splitlines()
    heads = [cell.strip() for cell in lines[lines.index("## Points") + 2].strip("|").split("|")]
    row = next(line for line in lines if line.startswith(f"| {point} |"))
    return dict(zip(heads, (cell.strip() for cell in row.strip("|").split("|"))))


def amount(value, unit, digits=None):
    text = f"{value:g}" if digits is None else f"{value:.{digits}f}"
    return f"{text} V" if unit == "V" else text


@pytest.mark.parametrize("cell", [LSUP, LSDN])
def test_rows_of_the_checked_figures(cell):
    found = summary.read_checked(cell)
    assert {name: (row.name, row.figure, row.max, row.unit) for name, row in found.items()} == {
        name: (f"{cell.folder}_{suffix}", f"{cell.bench}.{name}", limit, unit)
        for name, (suffix, limit, unit) in ROWS.items()}


@pytest.mark.parametrize("cell", [LSUP, LSDN])
@pytest.mark.parametrize("name", list(CHECKED))
@pytest.mark.parametrize("step, over", [(0.0, False), (1e-6, True)])
def test_checked_figure_just_inside_and_past_its_row(tmp_path, capsys, cell, name, step, over):
    suffix, limit, unit = ROWS[name]
    value = limit + step
    results = tmp_path / "results"
    write_sweep(results, [TYPICAL, SLOW], cell)
    write_point(results, TYPICAL, checked=CHECKED | {name: value}, cell=cell)
    write_point(results, SLOW, 1.2, cell=cell)
    code, rows, text = run_summary(tmp_path, cell)
    assert code == (1 if over else 0)
    assert rows[TYPICAL][name] == f"{value:.6f}"
    assert rows[TYPICAL]["status"] == rows[SLOW]["status"].replace("pass", "pass, worst point")
    assert f"| points over {amount(limit, unit)} in {name} ({cell.folder}_{suffix}) | {int(over)} | all 2 points |" in text
    assert f"| largest {name} | {amount(value, unit, 6)} at {TYPICAL} | all 2 points |" in text
    assert re.search(rf"\| {value:.6f}{' over' if over else ''} \|", text)
    listed = f"{TYPICAL}: {name} = {value:.6f}, over {amount(limit, unit)} ({cell.folder}_{suffix})"
    assert (listed in capsys.readouterr().out) == over


SPREAD = {"junction_max_v": (1.5001, 1.5003), "off_current_ratio": (0.9001, 0.9003), "x_off_rail_v": (0.0901, 0.0903)}


@pytest.mark.parametrize("name", list(CHECKED))
@pytest.mark.parametrize("order", [(SLOW, FAST), (FAST, SLOW)])
def test_largest_checked_figure_in_either_order(tmp_path, name, order):
    smaller, larger = SPREAD[name]
    results = tmp_path / "results"
    write_sweep(results, list(order))
    # the worst lv_max_v is at the other point, so that the two worsts are picked apart
    write_point(results, SLOW, 1.5003, checked=CHECKED | {name: smaller})
    write_point(results, FAST, 1.5001, checked=CHECKED | {name: larger})
    code, rows, text = run_summary(tmp_path)
    assert code == 0
    assert rows[SLOW]["status"] == "pass, worst point"
    assert f"| largest {name} | {amount(larger, ROWS[name][2], 6)} at {FAST} | all 2 points |" in text


@pytest.mark.parametrize("cell", [LSUP, LSDN])
@pytest.mark.parametrize("name", list(CHECKED))
def test_missing_checked_figure_is_not_measured_for_it_alone(tmp_path, capsys, cell, name):
    results = tmp_path / "results"
    write_sweep(results, [TYPICAL, SLOW], cell)
    write_point(results, TYPICAL, checked={key: value for key, value in CHECKED.items() if key != name}, cell=cell)
    write_point(results, SLOW, 1.2, cell=cell)
    code, rows, text = run_summary(tmp_path, cell)
    assert code == 1
    assert rows[TYPICAL][name] == ""
    assert rows[TYPICAL]["status"] == "pass, worst point"
    assert "| points not measured | 0 | |" in text
    largest = amount(CHECKED[name], ROWS[name][2], 6)
    assert f"| largest {name} | {largest} at {SLOW} | 1 of 2 points, not at {TYPICAL} |" in text
    assert (f"| points over {amount(ROWS[name][1], ROWS[name][2])} in {name} ({cell.folder}_{ROWS[name][0]}) | 0"
            f" | 1 of 2 points, not at {TYPICAL} |") in text
    row = points_row(text, TYPICAL)
    assert [row[head] for head in row if head.startswith(name)] == ["not measured"]
    assert row["Status"] == "pass, worst point"
    assert f"{TYPICAL}: {name} not measured (no {name} line)" in capsys.readouterr().out


@pytest.mark.parametrize("name", list(CHECKED))
@pytest.mark.parametrize("lines, reason", [
    (["{name} = high"], "{name} = high is not a number"),
    (["{name} = 1e999"], "{name} = 1e999 is not a number"),
    (["{name} = 0.010000", "{name} = 0.020000"], "2 lines {name}"),
])
def test_garbled_checked_figure_is_not_measured(tmp_path, capsys, name, lines, reason):
    results = tmp_path / "results"
    write_sweep(results, [TYPICAL])
    folder = write_point(results, TYPICAL, checked={key: value for key, value in CHECKED.items() if key != name})
    with open(folder / "bench.log", "a") as stream:
        stream.write("".join(line.format(name=name) + "\n" for line in lines))
    code, rows, text = run_summary(tmp_path)
    assert code == 1
    assert rows[TYPICAL][name] == ""
    assert rows[TYPICAL]["status"] == "pass, worst point"
    assert f"| largest {name} | not measured | 0 of 1 point, not at {TYPICAL} |" in text
    assert f"{TYPICAL}: {name} not measured ({reason.format(name=name)})" in capsys.readouterr().out


def test_bench_without_the_checked_figures_fails_the_sweep(tmp_path):
    results = tmp_path / "results"
    write_sweep(results, [TYPICAL, SLOW])
    write_point(results, TYPICAL, checked={})
    write_point(results, SLOW, 1.2, checked={})
    code, rows, text = run_summary(tmp_path)
    assert code == 1
    assert all(rows[point][name] == "" for point in (TYPICAL, SLOW) for name in CHECKED)
    for name, (suffix, limit, unit) in ROWS.items():
        assert f"| largest {name} | not measured | 0 of 2 points, not at {TYPICAL} and {SLOW} |" in text
        assert (f"| points over {amount(limit, unit)} in {name} (lsup_x1_{suffix}) | not measured"
                f" | 0 of 2 points, not at {TYPICAL} and {SLOW} |") in text


def test_point_not_measured_leaves_the_checked_figures_blank(tmp_path):
    results = tmp_path / "results"
    write_sweep(results, [TYPICAL, SLOW])
    write_point(results, TYPICAL, bench="bench_no_figure.txt")
    write_point(results, SLOW, 1.2)
    code, rows, text = run_summary(tmp_path)
    assert code == 1
    assert all(rows[TYPICAL][name] == "" for name in CHECKED)
    row = points_row(text, TYPICAL)
    assert [row[head] for head in row if head.startswith(tuple(CHECKED))] == ["", "", ""]
    assert row["Status"] == "not measured (no lv_max_v line)"


def write_project(path, leave_out=(), **changed):
    """A configuration holding the checked rows of both cells, without those named in leave_out."""
    blocks = ['kind = "cells"\nkit = "nokit"\n']
    for cell in (LSUP, LSDN):
        for name, (suffix, limit, unit) in ROWS.items():
            row = f"{cell.folder}_{suffix}"
            if row in leave_out:
                continue
            fields = {"name": f'"{row}"', "figure": f'"{cell.bench}.{name}"', "max": repr(limit), "unit": f'"{unit}"'}
            fields |= changed.get(row, {})
            blocks.append("[[spec]]\n" + "".join(f"{key} = {value}\n" for key, value in fields.items() if value))
    path.write_text("\n".join(blocks))
    return path


def test_written_project_rows_are_read(tmp_path):
    project = write_project(tmp_path / "project.toml")
    assert summary.read_checked(LSDN, project) == summary.read_checked(LSDN)


@pytest.mark.parametrize("cell", [LSUP, LSDN])
@pytest.mark.parametrize("suffix", ["junction", "off_current", "x_off_rail"])
def test_missing_row_cannot_run(tmp_path, cell, suffix):
    row = f"{cell.folder}_{suffix}"
    project = write_project(tmp_path / "project.toml", leave_out=[row])
    with pytest.raises(summary.CannotRead, match=f"no \\[\\[spec\\]\\] {row} with a max"):
        summary.read_checked(cell, project)
    results = tmp_path / "results"
    write_sweep(results, [TYPICAL], cell)
    write_point(results, TYPICAL, cell=cell)
    assert summary.main(["--cell", cell.name, "--results", str(results), "--out", str(tmp_path / "table"),
                         "--project", str(project)]) == 2
    assert not (tmp_path / "table").exists()


@pytest.mark.parametrize("changed, reason", [
    ({"max": ""}, "no \\[\\[spec\\]\\] lsdn_x1_junction with a max"),
    ({"max": '"1.6"'}, "no \\[\\[spec\\]\\] lsdn_x1_junction with a max"),
    ({"max": "true"}, "no \\[\\[spec\\]\\] lsdn_x1_junction with a max"),
    ({"figure": '"stress_lsup_x1.junction_max_v"'}, "is of stress_lsup_x1.junction_max_v, not stress_lsdn_x1"),
])
def test_garbled_row_cannot_run(tmp_path, changed, reason):
    project = write_project(tmp_path / "project.toml", lsdn_x1_junction=changed)
    with pytest.raises(summary.CannotRead, match=reason):
        summary.read_checked(LSDN, project)
    assert summary.read_checked(LSUP, project)["junction_max_v"].max == 1.6


@pytest.mark.parametrize("text", [None, "[[spec]\nname = 1\n"])
def test_unreadable_project_cannot_run(tmp_path, text):
    project = tmp_path / "project.toml"
    if text is not None:
        project.write_text(text)
    with pytest.raises(summary.CannotRead, match="cannot read the rows"):
        summary.read_checked(LSUP, project)


# LSDN_X1 and the cell argument

LSUP_COLUMNS = ["point", "process", "temp_c", "vdd_v", "vddq_v", "res", "cap", "int1_rest_v", "int2_rest_v", "lv_max_v",
                "worst_device", "worst_pair", "worst_scenario", "worst_time_us", "n3_half_device", "n3_half_pair",
                "n3_half_v", "n4_half_device", "n4_half_pair", "n4_half_v"]
CHECKED_COLUMNS = ["junction_max_v", "off_current_ratio", "x_off_rail_v", "status", "seconds"]


def table_heads(text):
    lines = text.splitlines()
    start = lines.index("## Points") + 2
    return [cell.strip() for cell in lines[start].strip("|").split("|")], lines[start + 1]


def test_lsup_table_keeps_its_columns(tmp_path):
    results = tmp_path / "results"
    write_sweep(results, [TYPICAL])
    write_rest(write_point(results, TYPICAL), 1.85, 1.86)
    code, _, text = run_summary(tmp_path)
    assert code == 0
    with open(tmp_path / "table" / "results.csv") as stream:
        assert next(csv.reader(stream)) == LSUP_COLUMNS + CHECKED_COLUMNS
    heads, rule = table_heads(text)
    assert heads == ["Point", "Process", "Temp (C)", "VDD (V)", "VDDQ (V)", "INT1 at rest (V)", "INT2 at rest (V)",
                     "lv_max_v (V)", "Worst device", "Pair", "N3 half", "Pair", "N3 (V)", "N4 half", "Pair", "N4 (V)",
                     "junction_max_v (V)", "off_current_ratio", "x_off_rail_v (V)", "Status"]
    assert rule == "|" + "---|" * len(heads)


def test_lsdn_table_has_no_int_or_half_columns(tmp_path):
    results = tmp_path / "results"
    write_sweep(results, [TYPICAL, SLOW], LSDN)
    write_point(results, TYPICAL, 1.260412, cell=LSDN)
    write_point(results, SLOW, 1.2, cell=LSDN)
    code, rows, text = run_summary(tmp_path, LSDN)
    assert code == 0
    with open(tmp_path / "table" / "results.csv") as stream:
        assert next(csv.reader(stream)) == [name for name in LSUP_COLUMNS if "rest" not in name and "half" not in name] \
            + CHECKED_COLUMNS
    assert rows[TYPICAL]["lv_max_v"] == "1.260412"
    assert rows[TYPICAL]["worst_device"] == "LSDN_X1:X5"
    assert rows[TYPICAL]["status"] == "pass, worst point"
    heads, rule = table_heads(text)
    assert heads == ["Point", "Process", "Temp (C)", "VDD (V)", "VDDQ (V)", "lv_max_v (V)", "Worst device", "Pair",
                     "junction_max_v (V)", "off_current_ratio", "x_off_rail_v (V)", "Status"]
    assert rule == "|" + "---|" * len(heads)
    assert f"| {TYPICAL} | tt | 25 | 1.20 | 3.30 | 1.260412 | LSDN_X1:X5 | vgs | 1.204300 | 0.314000 | 0.000800" \
           " | pass, worst point |" in text
    assert not re.search(r"\bINT\d|\bhalf\b", text)
    assert text.startswith("# PVT sweep of LSDN_X1 stress\n")
    assert ("The stress bench stress_lsdn_x1 is run on the netlist that signoff extracts from the layout of LSDN_X1,"
            " with no bias cell in the deck, at 75 points") in text
    assert "held to the rows lsdn_x1_junction (at most 1.6 V), lsdn_x1_off_current (at most 1) and" \
           " lsdn_x1_x_off_rail (at most 0.1 V) of signoff/ucross.toml." in text
    assert "`make pvt CELL=LSDN_X1 JOBS=3 POINTS=" in text
    assert "so they are written to build/pvt/lsdn_x1." in text


@pytest.mark.parametrize("figure, measured", [(1.26045, True), (1.260449, False)])
def test_lsdn_device_row_over_lv_max_just_inside_and_past(tmp_path, figure, measured):
    results = tmp_path / "results"
    write_sweep(results, [TYPICAL], LSDN)
    folder = write_point(results, TYPICAL, 1.2604, cell=LSDN)
    (folder / "stress.log").write_text(with_rows((folder / "stress.log").read_text(), {"LSDN_X1:X9": 1.2605}))
    (folder / "bench.log").write_text(case("bench_lsdn.txt").replace("lv_max_v = 1.260412", f"lv_max_v = {figure:.6f}"))
    code, rows, _ = run_summary(tmp_path, LSDN)
    assert code == (0 if measured else 1)
    if not measured:
        assert rows[TYPICAL]["status"] == (
            f"not measured (LSDN_X1:X9 1.2605 V in the device table is over lv_max_v = {figure:.6f})")


def test_sweep_of_another_cell_cannot_run(tmp_path):
    results = tmp_path / "results"
    write_sweep(results, [TYPICAL], LSDN)
    write_point(results, TYPICAL, cell=LSDN)
    record = json.loads((results / "sweep.json").read_text())
    (results / "sweep.json").write_text(json.dumps(record | {"cell": "LSUP_X1"}))
    assert summary.main(["--cell", "LSDN_X1", "--results", str(results), "--out", str(tmp_path / "table")]) == 2
    assert not (tmp_path / "table").exists()


def test_configuration_of_another_cell_cannot_run(tmp_path):
    results = tmp_path / "results"
    write_sweep(results, [TYPICAL], LSDN, config="studies/pvt/lsup_x1/pvt.toml")
    write_point(results, TYPICAL, cell=LSDN)
    with pytest.raises(summary.CannotRead, match=r"is a configuration of \['LSUP_X1'\], not of LSDN_X1"):
        summary.read_corners(LSDN, corners.config_path(LSUP))
    assert summary.main(["--cell", "LSDN_X1", "--results", str(results), "--out", str(tmp_path / "table"),
                         "--config", str(corners.config_path(LSUP))]) == 2


def test_unknown_cell_cannot_run(tmp_path):
    with pytest.raises(ValueError, match="no PVT sweep of LSXX_X9"):
        stress_cells.cell("LSXX_X9")
    out = tmp_path / "pvt.toml"
    assert corners.main(["--cell", "LSXX_X9", "--out", str(out)]) == 2
    assert not out.exists()
    assert summary.main(["--cell", "LSXX_X9", "--results", str(tmp_path), "--out", str(tmp_path / "table")]) == 2
    done = subprocess.run([sys.executable, str(STUDY / "sweep.py"), "--cell", "LSXX_X9", "--out",
                           str(tmp_path / "results")], capture_output=True, text=True)
    assert done.returncode == 2
    assert not (tmp_path / "results").exists()


def test_lsdn_configuration_has_its_bench_and_cell_keys_only():
    written = tomllib.loads(corners.text(LSDN))
    project = tomllib.loads((ROOT / "signoff" / "ucross.toml").read_text())
    assert written["library"]["cells"] == ["LSDN_X1"]
    assert written["cell"] == [{"name": "LSDN_X1", "ports": "A X VDD VDDQ VSS", "joined": ["VSS"]}]
    assert written["bench"] == [next(bench for bench in project["bench"] if bench["name"] == "stress_lsdn_x1")]
    assert written["corner"] == tomllib.loads(corners.text(LSUP))["corner"]


def test_bench_of_another_cell_is_refused(tmp_path, monkeypatch):
    project = tmp_path / "ucross.toml"
    text = (ROOT / "signoff" / "ucross.toml").read_text()
    project.write_text(text.replace('name = "stress_lsdn_x1"\ncell = "LSDN_X1"', 'name = "stress_lsdn_x1"\ncell = "LSUP_X1"'))
    monkeypatch.setattr(corners, "PROJECT", project)
    with pytest.raises(ValueError, match="stress_lsdn_x1 of ucross.toml is of LSUP_X1, not LSDN_X1"):
        corners.head(LSDN)
    project.write_text(text.replace('name = "stress_lsdn_x1"', 'name = "stress_lsdn_x2"'))
    with pytest.raises(ValueError, match=r"no \[\[bench\]\] named stress_lsdn_x1"):
        corners.head(LSDN)


def test_sweep_refuses_a_configuration_of_another_cell(tmp_path):
    done = subprocess.run([sys.executable, str(STUDY / "sweep.py"), "--cell", "LSDN_X1", "--config",
                           str(corners.config_path(LSUP)), "--out", str(tmp_path / "results")],
                          capture_output=True, text=True)
    assert done.returncode == 2
    assert "is a configuration of ['LSUP_X1'], not of LSDN_X1" in done.stderr
    assert not (tmp_path / "results").exists()


def test_lsdn_point_without_signoff_is_not_measured(tmp_path):
    results = tmp_path / "results"
    done = subprocess.run([sys.executable, str(STUDY / "sweep.py"), "--cell", "LSDN_X1", "--out", str(results),
                           "--signoff", str(tmp_path / "missing" / "signoff"), TYPICAL], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    record = json.loads((results / TYPICAL / "run.json").read_text())
    assert " sim studies/pvt/lsdn_x1/pvt.toml stress_lsdn_x1 --corner " in record["command"]
    assert json.loads((results / "sweep.json").read_text())["cell"] == "LSDN_X1"
    code, rows, _ = run_summary(tmp_path, LSDN)
    assert code == 1
    assert rows[TYPICAL]["status"].startswith("not measured (")


# configuration and runner

@pytest.mark.parametrize("cell", [LSUP, LSDN])
def test_configuration_is_as_generated(cell):
    assert corners.main(["--cell", cell.name, "--check"]) == 0


def test_points_and_passive_corners():
    found = summary.read_corners(LSUP)
    assert len(found) == 75
    assert found["ss_1p32V_3p60V_m40C"] == {"name": "ss_1p32V_3p60V_m40C", "process": "ss", "vdd": 1.32, "temp": -40,
                                            "res": "wcs", "cap": "wcs", "params": {"vddq": 3.6}}
    assert found["ff_1p08V_3p00V_125C"]["res"] == "bcs"
    assert all("res" not in corner and "cap" not in corner for corner in found.values()
               if corner["process"] in ("tt", "fs", "sf"))


def test_missing_signoff_leaves_the_point_not_measured(tmp_path):
    results = tmp_path / "results"
    done = subprocess.run([sys.executable, str(STUDY / "sweep.py"), "--out", str(results), "--jobs", "1",
                           "--signoff", str(tmp_path / "missing" / "signoff"), TYPICAL],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    record = json.loads((results / TYPICAL / "run.json").read_text())
    assert record["exit"] is None and record["error"]
    code, rows, _ = run_summary(tmp_path)
    assert code == 1
    assert rows[TYPICAL]["status"].startswith("not measured (")


def test_unknown_point_runs_nothing(tmp_path):
    done = subprocess.run([sys.executable, str(STUDY / "sweep.py"), "--out", str(tmp_path / "results"),
                           "tt_9p99V_3p30V_25C"], capture_output=True, text=True)
    assert done.returncode == 2
    assert not (tmp_path / "results").exists()


# work tree of a sweep

def git(repo, *arguments):
    subprocess.run(["git", "-c", "user.name=test", "-c", "user.email=test@example.invalid", "-c", "commit.gpgsign=false",
                    *arguments], cwd=repo, check=True, capture_output=True)


@pytest.fixture
def repo(tmp_path):
    root = tmp_path / "repo"
    (root / "studies" / "pvt").mkdir(parents=True)
    (root / ".gitignore").write_text("build/\n")
    (root / ".spiceinit").write_text("set num_threads=1\n")
    (root / "Makefile").write_text("all:\n")
    (root / "studies" / "pvt" / "summary.py").write_text("")
    git(root, "init", "-q")
    git(root, "add", ".")
    git(root, "commit", "-q", "-m", "start")
    return root


def test_clean_tree_has_no_changed_paths(repo):
    (repo / "build").mkdir()
    (repo / "build" / "run.log").write_text("ignored\n")
    assert sweep.changed_paths(repo) == []


def test_changed_and_untracked_paths_outside_the_design_are_recorded(repo):
    (repo / ".spiceinit").write_text("set num_threads=2\n")
    (repo / "studies" / "pvt" / "notes").mkdir()
    (repo / "studies" / "pvt" / "notes" / "new.txt").write_text("untracked\n")
    git(repo, "mv", "Makefile", "GNUmakefile")
    assert sorted(sweep.changed_paths(repo)) == [".spiceinit", "GNUmakefile", "studies/pvt/notes/new.txt"]


def test_tree_without_git_is_unknown(tmp_path, repo):
    (tmp_path / "plain").mkdir()
    assert sweep.changed_paths(tmp_path / "plain") is None
    assert sweep.changed_paths(repo, git=str(tmp_path / "missing" / "git")) is None


@pytest.mark.parametrize("script", ["printf 'garbled'", "printf ' M Makefile'; exit 1"])
def test_unreadable_git_status_is_unknown(repo, tmp_path, script):
    git_command = tmp_path / "git"
    git_command.write_text(f"#!/bin/sh\n{script}\n")
    git_command.chmod(0o755)
    assert sweep.changed_paths(repo, git=str(git_command)) is None


@pytest.mark.parametrize("changed, words", [
    ([], "on commit 000000000000 with a clean work tree, started"),
    ([".spiceinit", "Makefile"], "on commit 000000000000, with uncommitted changes to .spiceinit and Makefile, started"),
    ([f"studies/pvt/file{index}" for index in range(5)], "with uncommitted changes to studies/pvt/file0, "),
    ([f"studies/pvt/file{index}" for index in range(6)], "with uncommitted changes to 6 paths, started"),
    (None, "with the state of the work tree unknown because git status could not be run"),
])
def test_readme_names_the_tree(tmp_path, changed, words):
    results = tmp_path / "results"
    write_sweep(results, [TYPICAL], changed=changed)
    write_point(results, TYPICAL)
    _, _, text = run_summary(tmp_path)
    assert words in text
    assert ("clean" in text) == (changed == [])


def test_readme_without_a_tree_record_says_unknown(tmp_path):
    results = tmp_path / "results"
    write_sweep(results, [TYPICAL])
    record = json.loads((results / "sweep.json").read_text())
    del record["changed"]
    (results / "sweep.json").write_text(json.dumps(record))
    write_point(results, TYPICAL)
    _, _, text = run_summary(tmp_path)
    assert "the state of the work tree unknown" in text
    assert "clean" not in text


def test_garbled_tree_record_cannot_run(tmp_path):
    results = tmp_path / "results"
    write_sweep(results, [TYPICAL], changed="Makefile")
    write_point(results, TYPICAL)
    assert summary.main(["--results", str(results), "--out", str(tmp_path / "table")]) == 2


# point set in the README

def test_point_set_sentence():
    assert summary.point_set() == (
        "75 points: the processes tt, ff, ss, fs and sf, the temperatures -40, 25 and 125 C, and the supply pairs"
        " (VDD, VDDQ) of (1.08, 3.00), (1.20, 3.30), (1.32, 3.60), (1.08, 3.60) and (1.32, 3.00) V. The ff points"
        " use the kit's bcs resistors and capacitors, the ss points wcs, and the tt, fs and sf points typ.")


@pytest.mark.parametrize("name, value, words", [
    ("TEMPERATURES", (-40, 25, 85, 125), "100 points: the processes tt, ff, ss, fs and sf, the temperatures -40, 25, 85"
                                         " and 125 C,"),
    ("PROCESSES", ("tt", "ss"), "30 points: the processes tt and ss, the temperatures"),
    ("SUPPLIES", ((1.20, 3.3),), "15 points: the processes tt, ff, ss, fs and sf, the temperatures -40, 25 and 125 C,"
                                 " and the supply pairs (VDD, VDDQ) of (1.20, 3.30) V."),
    ("PASSIVES", {"ss": "wcs"}, "The ss points use the kit's wcs resistors and capacitors, and the tt, ff, fs and sf"
                                " points typ."),
    ("PASSIVES", {}, "The tt, ff, ss, fs and sf points use the kit's typ resistors and capacitors."),
])
def test_changed_point_set_changes_the_text(tmp_path, monkeypatch, name, value, words):
    results = tmp_path / "results"
    write_sweep(results, [TYPICAL])
    write_point(results, TYPICAL)
    _, _, before = run_summary(tmp_path)
    monkeypatch.setattr(corners, name, value)
    assert words in summary.point_set()
    assert words not in before
    text = summary.readme(json.loads((results / "sweep.json").read_text()), LSUP, [], 1.65, summary.read_checked(LSUP),
                          "studies/pvt/lsup_x1/pvt.toml", "build/pvt/lsup_x1", "signoff/ucross.toml")
    assert words in text


def test_configuration_unlike_corners_cannot_run(tmp_path, monkeypatch):
    results = tmp_path / "results"
    write_sweep(results, [TYPICAL])
    write_point(results, TYPICAL)
    monkeypatch.setattr(corners, "TEMPERATURES", (-40, 25, 85, 125))
    assert summary.main(["--results", str(results), "--out", str(tmp_path / "table")]) == 2
    monkeypatch.setattr(corners, "TEMPERATURES", (-40, 25, 125))
    monkeypatch.setattr(corners, "PASSIVES", {"ss": "wcs", "ff": "wcs"})
    assert summary.main(["--results", str(results), "--out", str(tmp_path / "table")]) == 2
    assert not (tmp_path / "table").exists()


# other simulator options

OPTIONS = "method=trap reltol=1e-4"


@pytest.mark.parametrize("cell", [LSUP, LSDN])
def test_options_appended_to_the_bench_command(cell):
    written = tomllib.loads(corners.text(cell, OPTIONS))
    committed = tomllib.loads(corners.text(cell))
    command = written["bench"][0]["command"]
    assert command == committed["bench"][0]["command"] + ' --spice-options "method=trap reltol=1e-4"'
    assert written["corner"] == committed["corner"]
    assert sweep.spice_options(command) == OPTIONS
    assert sweep.spice_options(committed["bench"][0]["command"]) is None


@pytest.mark.parametrize("text", ["reltol=1e-4", "", "gmethod=trap", 'method=trap "x"', "method=trap $HOME",
                                  "method=trap\\", "method=trap\nreltol=1e-4"])
def test_options_refused(tmp_path, text):
    out = tmp_path / "options.toml"
    assert corners.main(["--spice-options", text, "--out", str(out)]) == 2
    assert not out.exists()


def test_options_written_to_out_leave_the_committed_file(tmp_path):
    committed = corners.config_path(LSUP).read_text()
    out = tmp_path / "build" / "pvt" / "lsup_x1_options.toml"
    assert corners.main(["--spice-options", OPTIONS, "--out", str(out)]) == 0
    assert corners.config_path(LSUP).read_text() == committed
    assert out.read_text().startswith(
        '# generated by studies/pvt/corners.py --cell LSUP_X1 --spice-options "method=trap reltol=1e-4"')
    assert corners.main(["--check", "--spice-options", OPTIONS, "--out", str(out)]) == 0
    assert corners.main(["--check", "--out", str(out)]) == 1
    assert corners.main(["--cell", "LSDN_X1", "--check", "--spice-options", OPTIONS, "--out", str(out)]) == 1


@pytest.mark.parametrize("cell", [LSUP, LSDN])
def test_check_compares_the_committed_file(tmp_path, monkeypatch, cell):
    copy = tmp_path / "pvt.toml"
    copy.write_text(corners.config_path(cell).read_text())
    monkeypatch.setattr(corners, "config_path", lambda cell: copy)
    assert corners.main(["--cell", cell.name, "--check"]) == 0
    copy.write_text(copy.read_text().replace("temp = 125", "temp = 85", 1))
    assert corners.main(["--cell", cell.name, "--check"]) == 1
    copy.unlink()
    assert corners.main(["--cell", cell.name, "--check"]) == 1


@pytest.mark.parametrize("command, reason", [
    ("bench --spice-options", "without a value"),
    ("bench --spice-options method=gear --spice-options=method=trap", "given 2 times"),
    ('bench --spice-options "method=trap', "cannot split"),
])
def test_bench_command_options_unreadable(command, reason):
    with pytest.raises(sweep.BadConfig, match=reason):
        sweep.spice_options(command)


def make_pvt(*arguments):
    # under make test this runs as a sub-make, which would name its folder and take the parent's flags
    environment = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    done = subprocess.run(["make", "--no-print-directory", "-n", "-o", "build/venv/.done", "-o", "cells", "pvt",
                           *arguments], cwd=ROOT, env=environment, capture_output=True, text=True, check=True)
    return done.stdout.splitlines()


@pytest.mark.parametrize("cell, arguments", [
    (LSUP, ()), (LSUP, ("CELL=LSUP_X1",)), (LSDN, ("CELL=LSDN_X1",))])
def test_make_pvt_with_options_writes_to_build(cell, arguments):
    lines = make_pvt(f"SPICE_OPTIONS={OPTIONS}", "JOBS=2", *arguments)
    config = f"build/pvt/{cell.folder}_options.toml"
    assert lines == [
        f"build/venv/bin/python studies/pvt/corners.py --cell {cell.name} --spice-options 'method=trap reltol=1e-4'"
        f" --out {config}",
        f"build/venv/bin/python studies/pvt/sweep.py --cell {cell.name} --config {config} --jobs 2"
        f" --out build/pvt/{cell.folder} ",
        f"build/venv/bin/python studies/pvt/summary.py --cell {cell.name} --config {config}"
        f" --results build/pvt/{cell.folder} --out build/pvt/{cell.folder}"]


@pytest.mark.parametrize("cell, arguments", [
    (LSUP, ()), (LSUP, ("CELL=LSUP_X1",)), (LSDN, ("CELL=LSDN_X1",))])
def test_make_pvt_without_options_checks_the_committed_file(cell, arguments):
    lines = make_pvt("JOBS=2", *arguments)
    config = f"studies/pvt/{cell.folder}/pvt.toml"
    assert lines == [
        f"build/venv/bin/python studies/pvt/corners.py --cell {cell.name} --check",
        f"build/venv/bin/python studies/pvt/sweep.py --cell {cell.name} --config {config} --jobs 2"
        f" --out build/pvt/{cell.folder} ",
        f"build/venv/bin/python studies/pvt/summary.py --cell {cell.name} --config {config}"
        f" --results build/pvt/{cell.folder} --out studies/pvt/{cell.folder}"]


def test_make_pvt_of_chosen_points_of_lsdn_writes_to_build():
    lines = make_pvt("CELL=LSDN_X1", "JOBS=1", f"POINTS={TYPICAL} {SLOW}")
    assert lines[1:] == [
        "build/venv/bin/python studies/pvt/sweep.py --cell LSDN_X1 --config studies/pvt/lsdn_x1/pvt.toml --jobs 1"
        f" --out build/pvt/lsdn_x1 {TYPICAL} {SLOW}",
        "build/venv/bin/python studies/pvt/summary.py --cell LSDN_X1 --config studies/pvt/lsdn_x1/pvt.toml"
        " --results build/pvt/lsdn_x1 --out build/pvt/lsdn_x1"]


def test_sweep_records_the_options_and_the_readme_names_them(tmp_path):
    config = tmp_path / "pvt_options.toml"
    assert corners.main(["--spice-options", OPTIONS, "--out", str(config)]) == 0
    results = tmp_path / "results"
    done = subprocess.run([sys.executable, str(STUDY / "sweep.py"), "--config", str(config), "--out", str(results),
                           "--signoff", str(tmp_path / "missing" / "signoff"), TYPICAL], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    record = json.loads((results / "sweep.json").read_text())
    assert record["spice_options"] == OPTIONS
    assert record["bench_command"].endswith(' --spice-options "method=trap reltol=1e-4"')
    assert record["changed"] is None or isinstance(record["changed"], list)
    code = summary.main(["--results", str(results), "--out", str(tmp_path / "table"), "--config", str(config)])
    assert code == 1
    text = (tmp_path / "table" / "README.md").read_text()
    assert f'`make pvt CELL=LSUP_X1 JOBS=1 POINTS="{TYPICAL}" SPICE_OPTIONS="method=trap reltol=1e-4"`' in text
    assert "with the simulator options `method=trap reltol=1e-4` in place of the bench's default" in text
    assert "Only a full `make pvt` with the bench's default options writes them to studies/pvt/lsup_x1." in text


def test_configuration_leaves_out_the_fixture_of_the_arcs_check():
    text = corners.head(LSUP)
    assert "fixture" not in text and "bias =" not in text
    assert 'ports = "A VBIAS X VDD VDDQ VSS"' in text
