import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "lsbias_pvt"
STUDY = ROOT / "studies" / "lsbias_pvt"
sys.path.insert(0, str(STUDY))
sys.dont_write_bytecode = True

import candidates  # noqa: E402
import trial  # noqa: E402

TYPICAL = "tt:25:1.20:3.30"
COLD = "ss:-40:1.32:3.60"


def point(key):
    return trial.parse_points(key)[0]


def log(edge, key, values):
    text = (CASES / f"{edge}.txt").read_text().replace("tt_1p20v_3p30v_25c", point(key).name.lower())
    for name, value in values.items():
        text, count = re.subn(rf"^{name}\s*=.*$", f"{name} = {value}", text, flags=re.M)
        assert count == 1
    return text


def write(out, key, rise=None, fall=None):
    folder = out / point(key).name
    folder.mkdir(parents=True)
    for edge, values in (("rise", rise), ("fall", fall)):
        (folder / f"{edge}.log").write_text(log(edge, key, values or {}))


def run(out, keys, capsys, reread=True, extra=()):
    code = trial.main(["--points", ",".join(keys), "--out", str(out), *extra] + (["--reread"] if reread else []))
    lines = capsys.readouterr().out.splitlines()
    rows = {line.split()[0]: line for line in lines if line[:2] in trial.PROCESSES}
    summary = [line for line in lines if line.startswith("summary:")]
    return code, rows, summary


# limits

@pytest.mark.parametrize("value, code, status", [(1.6501, 1, "over 1.65 V"), (1.6499, 0, "ok")])
def test_stress_just_over_and_under_the_limit(tmp_path, capsys, value, code, status):
    write(tmp_path, TYPICAL, rise={"n3_ds": value})
    found, rows, summary = run(tmp_path, [TYPICAL], capsys)
    assert found == code
    assert f"{value:.4f}" in rows[TYPICAL]
    assert rows[TYPICAL].endswith(status)
    assert f"summary: {1 if code else 0} of 1 points over 1.65 V, 0 where X does not follow A" in summary


@pytest.mark.parametrize("edge, value, follows", [("rise", 2.96, "no"), ("rise", 2.98, "yes"),
                                                   ("fall", 0.34, "no"), ("fall", 0.32, "yes")])
def test_output_just_short_of_and_past_the_rail(tmp_path, capsys, edge, value, follows):
    write(tmp_path, TYPICAL, **{edge: {"x_end_v": value}})
    found, rows, summary = run(tmp_path, [TYPICAL], capsys)
    words = rows[TYPICAL].split()
    assert words[10 if edge == "rise" else 11] == follows
    assert found == (0 if follows == "yes" else 1)


# worst, least and greatest

@pytest.mark.parametrize("first, second", [(1.45, 1.40), (1.40, 1.45)])
def test_worst_pair_in_either_order(tmp_path, capsys, first, second):
    write(tmp_path, TYPICAL, rise={"n3_ds": first, "n3_gd": second - 0.01}, fall={"n4_gd": second})
    found, rows, summary = run(tmp_path, [TYPICAL], capsys)
    expected = "N3 ds rise" if first > second else "N4 gd fall"
    assert " ".join(rows[TYPICAL].split()[6:10]) == f"{max(first, second):.4f} {expected}"


@pytest.mark.parametrize("typical, cold", [(1.50, 1.55), (1.55, 1.50)])
def test_worst_point_and_largest_current_in_either_order(tmp_path, capsys, typical, cold):
    write(tmp_path, TYPICAL, rise={"n1_ds": typical}, fall={"ibias_na": typical * 40})
    write(tmp_path, COLD, rise={"n1_ds": cold, "ibias_na": cold * 40})
    found, rows, summary = run(tmp_path, [TYPICAL, COLD], capsys)
    worst = TYPICAL if typical > cold else COLD
    assert f"summary: worst {max(typical, cold):.4f} V, N1 ds on rise, at {worst}" in summary
    assert f"summary: largest bias current {max(typical, cold) * 40:.1f} nA at {worst}" in summary


@pytest.mark.parametrize("order", [(TYPICAL, COLD), (COLD, TYPICAL)])
def test_int_spread(tmp_path, capsys, order):
    write(tmp_path, TYPICAL, rise={"int1_v": 1.81}, fall={"int2_v": 1.80})
    write(tmp_path, COLD, rise={"int1_v": 1.64}, fall={"int2_v": 1.62})
    found, rows, summary = run(tmp_path, order, capsys)
    assert found == 0
    assert "summary: INT at rest 1.620 to 1.810 V, spread 0.190 V" in summary


# inputs that can't be read

@pytest.mark.parametrize("edge, old, new, reason", [
    ("fall", r"^n2_gs .*\n", "", "fall.log has 0 lines n2_gs"),
    ("rise", r"^int1_v = .*$", "int1_v = 1.8.1e+00", "int1_v = 1.8.1e+00 is not a number"),
    ("rise", r"^x_end_v .*$", "x_end_v = nan", "x_end_v = nan is not a number"),
    ("fall", None, None, "no fall.log"),
    ("fall", r"^trial: ngspice exit 0$", "", "fall.log has no ngspice exit line"),
    ("fall", r"^trial: ngspice exit 0$", "trial: ngspice exit 1", "fall.log: ngspice exit 1"),
    ("rise", r"^(x_end_v .*)$", r"\1\nError: no such vector x1.int1", "rise.log: Error: no such vector x1.int1"),
    ("rise", r"^(vbias_v .*)$", r"Note: Transient op started\n\1",
     "rise.log: operating point from ngspice's transient fallback"),
])
def test_unreadable_point_is_not_measured(tmp_path, capsys, edge, old, new, reason):
    write(tmp_path, COLD)
    write(tmp_path, TYPICAL)
    path = tmp_path / point(COLD).name / f"{edge}.log"
    if old is None:
        path.unlink()
    else:
        text, count = re.subn(old, new, path.read_text(), flags=re.M)
        assert count == 1
        path.write_text(text)
    found, rows, summary = run(tmp_path, [COLD, TYPICAL], capsys)
    assert found == 2
    assert rows[COLD].endswith(f"not measured, {reason}")
    assert rows[TYPICAL].endswith("ok")
    assert "summary: 2 points, 1 not measured, 0 decks run again with another solver" in summary
    assert "summary: 0 of 2 points over 1.65 V, 0 where X does not follow A" in summary


@pytest.mark.parametrize("offset, code", [(0.0011, 2), (0.0009, 0)])
def test_vbias_differing_between_decks(tmp_path, capsys, offset, code):
    rise = float(re.search(r"^vbias_v = (\S+)$", (CASES / "rise.txt").read_text(), re.M)[1])
    write(tmp_path, TYPICAL, fall={"vbias_v": f"{rise + offset:.6e}"})
    found, rows, summary = run(tmp_path, [TYPICAL], capsys)
    assert found == code
    assert ("not measured, VBIAS" in rows[TYPICAL]) == (code == 2)


# tolerance, step and solver

def test_deck_with_another_tolerance_and_step():
    nets = trial.terminals(ROOT / "cells" / "LSUP_X1.spice")
    args = (point(COLD), "rise", "cell.spice", "bias.spice", "models", nets, trial.SOLVERS[1])
    default = trial.deck(*args).splitlines()
    other = trial.deck(*args, "1e-7", "0.25p").splitlines()
    assert len(other) == len(default)
    assert [(old, new) for old, new in zip(default, other) if old != new] == [
        (".option method=gear reltol=1e-6 itl1=1000 rshunt=1e18",
         ".option method=gear reltol=1e-7 itl1=1000 rshunt=1e18"),
        ("tran 1p 1.4e-08 0 2p", "tran 1p 1.4e-08 0 0.25p")]


@pytest.mark.parametrize("option, value", [
    ("--reltol", "1e-6x"), ("--reltol", "abc"), ("--reltol", "nan"), ("--reltol", ""), ("--reltol", "-1e-6"),
    ("--reltol", "0"), ("--reltol", "1"),
    ("--max-step", "2"), ("--max-step", "2ps"), ("--max-step", "2P"), ("--max-step", "p"), ("--max-step", "-2p"),
    ("--max-step", "0p"), ("--max-step", "14.001n"),
    ("--solver", "two"), ("--solver", "1.5"), ("--solver", ""), ("--solver", "-1"), ("--solver", "0"),
    ("--solver", "4"),
])
def test_garbled_or_out_of_range_setting_is_refused(tmp_path, capsys, option, value):
    write(tmp_path, TYPICAL)
    code = trial.main(["--points", TYPICAL, "--out", str(tmp_path), "--reread", f"{option}={value}"])
    captured = capsys.readouterr()
    assert code == 2
    assert captured.out == ""
    assert captured.err.startswith(f"trial: {option} {value} is not")


@pytest.mark.parametrize("option, value", [("--reltol", "1e-30"), ("--reltol", "0.999"), ("--max-step", "0.001f"),
                                           ("--max-step", "14n"), ("--solver", "1"), ("--solver", "3")])
def test_setting_just_inside_its_range_is_taken(tmp_path, capsys, option, value):
    write(tmp_path, TYPICAL)
    found, rows, summary = run(tmp_path, [TYPICAL], capsys, extra=[option, value])
    assert found == 0
    assert rows[TYPICAL].endswith("ok")


@pytest.mark.parametrize("extra, shown", [
    ([], "--reltol 1e-6 --max-step 2p"),
    (["--solver", "2", "--max-step", "0.25p", "--reltol", "1e-7"], "--reltol 1e-7 --max-step 0.25p --solver 2"),
])
def test_command_line_names_tolerance_step_and_solver(tmp_path, capsys, extra, shown):
    write(tmp_path, TYPICAL)
    trial.main(["--points", TYPICAL, "--out", str(tmp_path), "--reread", *extra])
    assert capsys.readouterr().out.splitlines()[0] == (
        "# generated by studies/lsbias_pvt/trial.py: python3 studies/lsbias_pvt/trial.py --cell cells/LSUP_X1.spice"
        f" --bias cells/LSBIAS_X1.spice --points {TYPICAL} {shown} --jobs 1 --out {tmp_path} --reread")


@pytest.mark.parametrize("solver, tried", [(None, trial.SOLVERS), ("2", trial.SOLVERS[1:2]), ("3", trial.SOLVERS[2:])])
def test_failing_deck_falls_back_only_without_a_chosen_solver(tmp_path, monkeypatch, solver, tried):
    decks = []

    def failing(folder, edge, text):
        decks.append((edge, re.search(r"^\.option method=gear reltol=1e-6 (.*)$", text, re.M)[1]))
        (folder / f"{edge}.log").write_text(log(edge, COLD, {}).replace("ngspice exit 0", "ngspice exit 1"))

    monkeypatch.setattr(trial, "run_deck", failing)
    folder = tmp_path / point(COLD).name
    nets = trial.terminals(ROOT / "cells" / "LSUP_X1.spice")
    trial.run_point(point(COLD), folder, "cell.spice", "bias.spice", "models", nets, trial.parse_solver(solver))
    assert decks == [(edge, setting) for edge in trial.EDGES for setting in tried]
    result = trial.read_point(point(COLD), folder)
    assert result.reason == "rise.log: ngspice exit 1"
    assert result.retries == 2 * (len(tried) - 1)


# candidates and one real run

def test_candidates_are_what_the_generator_writes():
    for candidate in candidates.CANDIDATES:
        path = STUDY / "candidates" / f"{candidates.name(*candidate)}.spice"
        assert path.read_text() == candidates.netlist(*candidate)


@pytest.mark.xfail(strict=True, reason="LSBIAS_X1 splits its decap between VDD and VSS since commit 18c998e,"
                   " while every candidate keeps the whole XMC on VDD that it was run with")
def test_chosen_candidate_is_the_cell():
    def devices(path):
        return [line for line in path.read_text().splitlines() if not line.startswith("*")]
    assert devices(STUDY / "candidates" / f"{candidates.CHOSEN}.spice") == devices(ROOT / "cells" / "LSBIAS_X1.spice")


def test_chosen_source_and_diode_are_the_cell():
    def source_and_diode(path):
        return [line for line in path.read_text().splitlines()
                if line.startswith(("XMS", "XMP", ".subckt", ".ends"))]
    chosen = source_and_diode(STUDY / "candidates" / f"{candidates.CHOSEN}.spice")
    assert len(chosen) == 18 + 3 + 2
    assert chosen == source_and_diode(ROOT / "cells" / "LSBIAS_X1.spice")


def test_one_point_on_ngspice(tmp_path, capsys):
    found, rows, summary = run(tmp_path, [TYPICAL], capsys, reread=False)
    assert found == 0
    words = rows[TYPICAL].split()
    assert 1.75 <= float(words[3]) <= 1.95
    assert words[-1] == "ok"
