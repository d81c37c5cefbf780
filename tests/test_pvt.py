import csv
import json
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "pvt"
STUDY = ROOT / "studies" / "pvt"
sys.path.insert(0, str(STUDY))
sys.dont_write_bytecode = True

import corners  # noqa: E402
import summary  # noqa: E402

LIMIT = 1.65
TYPICAL = "tt_1p20V_3p30V_25C"
SLOW = "ss_1p08V_3p00V_125C"
FAST = "ff_1p32V_3p60V_m40C"


def case(name):
    return (CASES / name).read_text()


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
        (folder / target).write_text(text)
    return folder


def write_sweep(results, names):
    results.mkdir(parents=True, exist_ok=True)
    (results / "sweep.json").write_text(json.dumps({
        "config": "studies/pvt/pvt.toml", "points": names, "all_points": False, "jobs": 3,
        "commit": "0" * 40, "design_changed": False, "date": "Thu Jan  1 00:00:00 UTC 2026", "seconds": 90.0}))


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


def test_missing_sweep_record_cannot_run(tmp_path):
    (tmp_path / "results").mkdir()
    assert summary.main(["--results", str(tmp_path / "results"), "--out", str(tmp_path / "table")]) == 2
    assert not (tmp_path / "table" / "README.md").exists()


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
