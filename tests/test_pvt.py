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
import summary  # noqa: E402
import sweep  # noqa: E402

LIMIT = 1.65
TYPICAL = "tt_1p20V_3p30V_25C"
SLOW = "ss_1p08V_3p00V_125C"
FAST = "ff_1p32V_3p60V_m40C"


BENCH_COMMAND = "build/venv/bin/python benches/stress.py --cell LSUP_X1 --bias cells/LSBIAS_X1.spice"
ROW_VOLTS = re.compile(r"^(?P<head>(?P<device>LSUP_X1:X\d+)\s+.+?\s+v[dgsb]{2}\s+)(?P<value>\d+\.\d{4})", re.M)


def case(name):
    return (CASES / name).read_text()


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


def write_point(results, name, value=1.387319, bench="bench.txt", stress="stress.txt", exit=0):
    folder = results / name
    folder.mkdir(parents=True)
    (folder / "run.json").write_text(json.dumps({"point": name, "exit": exit, "error": "", "seconds": 40.0}))
    figure = f"lv_max_v = {value:.6f}"
    worst = f"| = {value:.4f} V"
    for text, target in ((case(bench), "bench.log"), (case(stress), "stress.log")):
        text = text.replace(TYPICAL, name)
        text = re.sub(r"^lv_max_v = \d+\.\d+$", figure, text, flags=re.M)
        text = re.sub(r"\| = \d+\.\d+ V", worst, text)
        text = with_rows(text, {"LSUP_X1:X6": round(value, 4)}, cap=value)
        (folder / target).write_text(text)
    return folder


def write_sweep(results, names, **fields):
    results.mkdir(parents=True, exist_ok=True)
    sweep = {"config": "studies/pvt/pvt.toml", "bench_command": BENCH_COMMAND, "spice_options": None,
             "points": names, "all_points": False, "jobs": 3, "commit": "0" * 40, "changed": [],
             "date": "Thu Jan  1 00:00:00 UTC 2026", "seconds": 90.0}
    (results / "sweep.json").write_text(json.dumps(sweep | fields))


def run_summary(tmp_path):
    code = summary.main(["--results", str(tmp_path / "results"), "--out", str(tmp_path / "table")])
    with open(tmp_path / "table" / "results.csv") as stream:
        rows = {row["point"]: row for row in csv.DictReader(stream)}
    return code, rows, (tmp_path / "table" / "README.md").read_text()


def test_limit_is_the_locked_one():
    assert summary.read_limit() == LIMIT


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
    (folder / "bench.log").write_text(case("bench.txt").replace("lv_max_v = 1.387319", f"lv_max_v = {figure:.6f}"))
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


@pytest.mark.parametrize("key", ["bench_command", "spice_options", "points"])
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
        summary.read_limit(limits)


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
    lines = [f"{name} = {value:.6f}\n" for name, value in zip(summary.REST, (int1, int2)) if value is not None]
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
    assert f"| {n3[0]} | {pairs[n3[0]]} | {n3[1]} | {n4[0]} | {pairs[n4[0]]} | {n4[1]} | pass, worst point |" in text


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
    (folder / "bench.log").write_text(case("bench.txt").replace("lv_max_v = 1.387319", f"lv_max_v = {figure:.6f}"))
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


# configuration and runner

def test_configuration_is_as_generated():
    assert corners.main(["--check"]) == 0


def test_points_and_passive_corners():
    found = summary.read_corners()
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
    text = summary.readme(json.loads((results / "sweep.json").read_text()), [], 1.65, "studies/pvt/pvt.toml", "build/pvt")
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


def test_options_appended_to_the_bench_command():
    written = tomllib.loads(corners.text(OPTIONS))
    committed = tomllib.loads(corners.text())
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
    committed = corners.CONFIG.read_text()
    out = tmp_path / "build" / "pvt_options.toml"
    assert corners.main(["--spice-options", OPTIONS, "--out", str(out)]) == 0
    assert corners.CONFIG.read_text() == committed
    assert out.read_text().startswith('# generated by studies/pvt/corners.py --spice-options "method=trap reltol=1e-4"')
    assert corners.main(["--check", "--spice-options", OPTIONS, "--out", str(out)]) == 0
    assert corners.main(["--check", "--out", str(out)]) == 1


def test_check_compares_the_committed_file(tmp_path, monkeypatch):
    copy = tmp_path / "pvt.toml"
    copy.write_text(corners.CONFIG.read_text())
    monkeypatch.setattr(corners, "CONFIG", copy)
    assert corners.main(["--check"]) == 0
    copy.write_text(copy.read_text().replace("temp = 125", "temp = 85", 1))
    assert corners.main(["--check"]) == 1
    copy.unlink()
    assert corners.main(["--check"]) == 1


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


def test_make_pvt_with_options_writes_to_build():
    lines = make_pvt(f"SPICE_OPTIONS={OPTIONS}", "JOBS=2")
    assert lines == [
        "build/venv/bin/python studies/pvt/corners.py --spice-options 'method=trap reltol=1e-4'"
        " --out build/pvt_options.toml",
        "build/venv/bin/python studies/pvt/sweep.py --config build/pvt_options.toml --jobs 2 --out build/pvt ",
        "build/venv/bin/python studies/pvt/summary.py --config build/pvt_options.toml --results build/pvt"
        " --out build/pvt"]


def test_make_pvt_without_options_checks_the_committed_file():
    lines = make_pvt("JOBS=2")
    assert lines == [
        "build/venv/bin/python studies/pvt/corners.py --check",
        "build/venv/bin/python studies/pvt/sweep.py --config studies/pvt/pvt.toml --jobs 2 --out build/pvt ",
        "build/venv/bin/python studies/pvt/summary.py --config studies/pvt/pvt.toml --results build/pvt"
        " --out studies/pvt"]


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
    assert f'`make pvt JOBS=1 POINTS="{TYPICAL}" SPICE_OPTIONS="method=trap reltol=1e-4"`' in text
    assert "with the simulator options `method=trap reltol=1e-4` in place of the bench's default" in text
    assert "Only a full `make pvt` with the bench's default options writes them to studies/pvt." in text


def test_configuration_leaves_out_the_fixture_of_the_arcs_check():
    text = corners.head()
    assert "fixture" not in text and "bias =" not in text
    assert 'ports = "A VBIAS X VDD VDDQ VSS"' in text
