import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "kit"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "studies" / "kit"))
sys.dont_write_bytecode = True

import meas_kit  # noqa: E402
import meas_lowvdd  # noqa: E402
from stresslib import BenchError  # noqa: E402

KIT_RECORD = CASES / "record_kit_typ_1p20V_3p30V_25C.json"
LOWVDD_RECORD = CASES / "record_lowvdd_slow_1p08V_3p00V_125C.json"


# bench kit against its second deck

def test_second_deck_of_the_committed_kit_record_agrees():
    record = meas_kit.load_record(KIT_RECORD)
    rows = meas_kit.comparisons(record)
    assert len(rows) == 6
    for _, simulated, second, _ in rows:
        assert 0.98 <= simulated / second <= 1.02
    assert meas_kit.table([record]).count(record["corner"]) == 6


def test_energy_of_the_second_deck_by_hand():
    record = meas_kit.load_record(KIT_RECORD)
    bench = record["bench"]
    record["deck"].update(lsup_vdd_fc=10.0, lsup_vddq_fc=100.0)
    stop = (bench["rise_ns"] + 2 * bench["half_ns"]) * 1e-9
    expected = (bench["vdd_v"] * 10e-15 + bench["vddq_v"] * 100e-15
                - bench["lsup_leakage_pw"] * 1e-12 * stop) / 2
    assert meas_kit.energy(record, "lsup") == pytest.approx(expected * 1e15, rel=1e-12)


@pytest.mark.parametrize("group, name, factor, row", [
    ("bench", "lsup_rise_10f_ps", 2.0, "LSUP_X1 delay, X rising"),
    ("bench", "lsup_fall_10f_ps", 0.5, "LSUP_X1 delay, X falling"),
    ("bench", "kit_rise_10f_ps", 2.0, "sg13g2_LevelUp delay, X rising"),
    ("deck", "kit_fall_ps", 2.0, "sg13g2_LevelUp delay, X falling"),
    ("bench", "lsup_energy_10f_fj", 2.0, "LSUP_X1 energy"),
    ("deck", "kit_vddq_fc", 0.5, "sg13g2_LevelUp energy"),
])
def test_kit_comparison_off_by_a_factor_of_two_fails(group, name, factor, row):
    record = meas_kit.load_record(KIT_RECORD)
    record[group][name] *= factor
    with pytest.raises(BenchError, match=row):
        meas_kit.comparisons(record)


@pytest.mark.parametrize("group, first, second, row", [
    ("bench", "lsup_rise_10f_ps", "lsup_fall_10f_ps", "LSUP_X1 delay, X rising"),
    ("deck", "kit_rise_ps", "kit_fall_ps", "sg13g2_LevelUp delay, X rising"),
])
def test_kit_comparison_with_the_edges_swapped_fails(group, first, second, row):
    record = meas_kit.load_record(KIT_RECORD)
    values = record[group]
    values[first], values[second] = values[second], values[first]
    with pytest.raises(BenchError, match=row):
        meas_kit.comparisons(record)


# bench lowvdd against its single-point decks

def test_single_point_decks_of_the_committed_lowvdd_record_agree():
    record = meas_lowvdd.load_record(LOWVDD_RECORD)
    rows = meas_lowvdd.comparisons(record)
    assert [(row[0], row[1], row[-1]) for row in rows] == [
        ("LSUP_X1", "lowest VDD", True), ("LSUP_X1", "one step below", False),
        ("sg13g2_LevelUp", "lowest VDD", True), ("sg13g2_LevelUp", "one step below", False)]
    bench = record["bench"]
    # the bench's bounds at the slow corner, 0.3 V and 1.08 V, in 8 steps
    step = (1.08 - 0.3) / 2 ** 8
    for cell in ("lsup", "kit"):
        assert bench[f"{cell}_v"] - bench[f"{cell}_fail_v"] == pytest.approx(step, abs=2e-6)


@pytest.mark.parametrize("cell, level, factor, message", [
    ("lsup", "x_high_v", 0.5, "LSUP_X1 does not switch at 0.635156 V"),
    ("kit", "x_high_v", 0.5, "sg13g2_LevelUp does not switch at 0.936797 V"),
    ("kit", "vdd_v", 2.0, "sg13g2_LevelUp lowest VDD was run at"),
])
def test_lowvdd_comparison_off_by_a_factor_fails(cell, level, factor, message):
    record = meas_lowvdd.load_record(LOWVDD_RECORD)
    record["points"][f"{cell}_found"][level] *= factor
    with pytest.raises(BenchError, match=message):
        meas_lowvdd.comparisons(record)


@pytest.mark.parametrize("cell", ["lsup", "kit"])
def test_lowvdd_comparison_with_the_edges_swapped_fails(cell):
    record = meas_lowvdd.load_record(LOWVDD_RECORD)
    point = record["points"][f"{cell}_found"]
    point["x_high_v"], point["x_low_v"] = point["x_low_v"], point["x_high_v"]
    with pytest.raises(BenchError, match="does not switch"):
        meas_lowvdd.comparisons(record)


def test_lowvdd_comparison_where_the_step_below_switches_fails():
    record = meas_lowvdd.load_record(LOWVDD_RECORD)
    record["points"]["lsup_below"]["x_low_v"] = 0.0
    with pytest.raises(BenchError, match="LSUP_X1 switches at 0.632109 V"):
        meas_lowvdd.comparisons(record)


# garbled inputs

@pytest.mark.parametrize("module, record, edit", [
    (meas_kit, KIT_RECORD, ('"kit_fall_ps"', '"kit_fall"')),
    (meas_kit, KIT_RECORD, ('"lsup_vdd_fc": ', '"lsup_vdd_fc": NaN, "old": ')),
    (meas_lowvdd, LOWVDD_RECORD, ('"lsup_fail_v"', '"lsup_fail"')),
    (meas_lowvdd, LOWVDD_RECORD, ('"x_rest_v": ', '"x_rest_v": "0", "old": ')),
    (meas_lowvdd, LOWVDD_RECORD, None),
])
def test_garbled_record_fails(tmp_path, module, record, edit):
    text = record.read_text()
    text = text.replace(*edit, 1) if edit else text[:len(text) // 2]
    path = tmp_path / "record.json"
    path.write_text(text)
    with pytest.raises(BenchError, match="record"):
        module.load_record(path)


@pytest.mark.parametrize("module, log", [(meas_kit, "kit.log"), (meas_lowvdd, "lowvdd.log")])
def test_bench_log_without_a_quantity_or_bias_netlist_fails(tmp_path, module, log):
    path = tmp_path / log
    path.write_text("vdd_v = 1.2\n")
    with pytest.raises(BenchError, match="0 times"):
        module.bench_values(path)
    with pytest.raises(BenchError, match="cannot read"):
        module.bench_values(tmp_path / "none.log")
    values = {"kit.log": meas_kit.LOG_NAMES, "lowvdd.log": meas_lowvdd.LOG_NAMES}[log]
    path.write_text("".join(f"{name} = 1.0\n" for name in values))
    with pytest.raises(BenchError, match="names no bias netlist"):
        module.bench_values(path)
