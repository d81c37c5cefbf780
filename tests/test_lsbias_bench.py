import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "studies" / "lsbias_bench"))
sys.dont_write_bytecode = True

import compare  # noqa: E402
from stresslib import BenchError  # noqa: E402

RECORD = CASES / "lsbias" / "record_typ_1p20V_3p30V_25C.json"


def test_comparisons_of_the_committed_record_hold():
    record = compare.load_record(RECORD)
    rows = {name: simulated / hand for name, simulated, hand, _, _ in compare.comparisons(record)}
    bench = record["bench"]
    assert rows["static current"] == pytest.approx(bench["i_static_na"] / record["chain_na"])
    for edge, name in (("rise", "droop, A rising"), ("fall", "droop, A falling")):
        hand = bench["loads"] * bench[f"charge_{edge}_fc"] / bench["decap_ff"]
        assert rows[name] == pytest.approx(bench[f"droop_{edge}_v"] / hand)
    assert 0.9 <= rows["start-up, supplies together"] <= 1.1
    assert compare.table([record]).count(record["corner"]) == 4


def test_startup_by_hand_of_a_constant_capacitance_and_current():
    record = compare.load_record(RECORD)
    bench = record["bench"]
    low = bench["vbias_up_v"]
    high = bench["vbias_final_together_v"] - bench["band_v"]
    record["sweep"] = {"vbias_v": [low, (low + high) / 2, high], "cap_ff": [500.0] * 3,
                       "current_na": [40.0] * 3}
    loads = bench["loads"] * bench["charge_startup_fc"]
    expected = ((500 * (high - low) + loads) * 1e-15) / 40e-9
    assert compare.startup_hand(record) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("change, row", [
    (("bench", "i_static_na", 2.0), "static current"),
    (("bench", "i_static_na", 0.5), "static current"),
    (("chain_na", None, 2.0), "static current"),
    (("bench", "charge_rise_fc", 2.0), "droop, A rising"),
    (("bench", "charge_fall_fc", 0.5), "droop, A falling"),
    (("bench", "decap_ff", 2.0), "droop, A rising"),
    (("bench", "droop_fall_v", 2.0), "droop, A falling"),
    (("bench", "startup_together_us", 2.0), "start-up"),
    (("bench", "startup_together_us", 0.5), "start-up"),
    (("sweep", "cap_ff", 2.0), "start-up"),
    (("sweep", "current_na", 0.5), "start-up"),
])
def test_comparison_off_by_a_factor_of_two_fails(change, row):
    record = compare.load_record(RECORD)
    group, name, factor = change
    if name is None:
        record[group] *= factor
    elif group == "sweep":
        record[group][name] = [value * factor for value in record[group][name]]
    else:
        record[group][name] *= factor
    with pytest.raises(BenchError, match=row):
        compare.comparisons(record)


@pytest.mark.parametrize("first, second", [("charge_rise_fc", "charge_fall_fc"),
                                           ("droop_rise_v", "droop_fall_v")])
def test_comparison_with_the_edges_swapped_fails(first, second):
    record = compare.load_record(RECORD)
    bench = record["bench"]
    bench[first], bench[second] = bench[second], bench[first]
    with pytest.raises(BenchError, match="droop, A rising"):
        compare.comparisons(record)


def test_sweep_that_does_not_span_the_rise_fails():
    record = compare.load_record(RECORD)
    record["sweep"] = {name: values[1:] for name, values in record["sweep"].items()}
    with pytest.raises(BenchError, match="not upwards"):
        compare.comparisons(record)


def test_sweep_where_the_cell_does_not_charge_vbias_fails():
    record = compare.load_record(RECORD)
    record["sweep"]["current_na"][3] = -1.0
    with pytest.raises(BenchError, match="would not rise"):
        compare.comparisons(record)


@pytest.mark.parametrize("edit", ["missing key", "not a number", "nan", "uneven sweep",
                                  "truncated"])
def test_garbled_record_fails(tmp_path, edit):
    text = RECORD.read_text()
    if edit == "missing key":
        text = text.replace('"decap_ff"', '"decap"')
    elif edit == "not a number":
        text = text.replace('"chain_na": ', '"chain_na": "x', 1).replace(',\n "sweep"',
                                                                          '",\n "sweep"', 1)
    elif edit == "nan":
        text = text.replace('"chain_na": ', '"chain_na": NaN, "old": ', 1)
    elif edit == "uneven sweep":
        text = text.replace('"cap_ff": [', '"cap_ff": [1.0, ', 1)
    else:
        text = text[:len(text) // 2]
    path = tmp_path / "record.json"
    path.write_text(text)
    with pytest.raises(BenchError, match="record"):
        compare.load_record(path)


def test_bench_log_without_a_quantity_fails(tmp_path):
    log = tmp_path / "lsbias.log"
    log.write_text("loads = 8\nvdd_v = 1.2\n")
    with pytest.raises(BenchError, match="vddq_v 0 times"):
        compare.bench_values(log)
    with pytest.raises(BenchError, match="cannot read"):
        compare.bench_values(tmp_path / "none.log")


EXTRACTED_CHAIN = """* LSBIAS_X1, extracted by Magic
.subckt LSBIAS_X1 VBIAS VDD VDDQ VSS
X0 s2 VDD s1 VDDQ sg13_hv_pmos ad=22.5f pd=0.45u as=22.5f ps=0.45u w=0.15u l=9u pre_layout=0
X1 VBIAS VDD s2 VDDQ sg13_hv_pmos ad=22.5f pd=0.45u as=22.5f ps=0.45u w=0.15u l=9u pre_layout=0
X2 s1 VDD VDDQ VDDQ sg13_hv_pmos ad=22.5f pd=0.45u as=22.5f ps=0.45u w=0.15u l=9u pre_layout=0
X3 d1 VDD VBIAS VBIAS sg13_hv_pmos w=0.15u l=8.5u pre_layout=0
.ends LSBIAS_X1
"""


def test_chain_of_an_extracted_netlist_is_read_in_order(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(EXTRACTED_CHAIN)
    assert compare.chain_devices(netlist) == [("0.15u", "9u")] * 3
    schematic = tmp_path / "chain.cir"
    schematic.write_text("XMS1 S1 VDD VDDQ VDDQ sg13_hv_pmos w=0.15u l=9u ng=1\n"
                         "XMS2 S2 VDD S1 VDDQ sg13_hv_pmos w=0.15u l=9u ng=1\n"
                         "XMS3 VBIAS VDD S2 VDDQ sg13_hv_pmos w=0.15u l=9u ng=1\n")
    assert compare.chain_devices(schematic) == compare.chain_devices(netlist)


def test_chain_of_the_study_matches_the_cell():
    chain = compare.chain_devices(compare.HERE / "chain.cir")
    assert chain == compare.chain_devices(ROOT / "cells" / "LSBIAS_X1.spice")
    assert len(chain) == 18


@pytest.mark.parametrize("change, message", [
    (("w=0.15u l=9u pre_layout=0\nX1", "w=0.3u l=9u pre_layout=0\nX1"), None),
    (("X1 VBIAS VDD s2", "X1 VBIAS VDD s5"), "does not run in series"),
    (("X1 VBIAS VDD s2", "X1 VX VDD s2"), "ends on vx"),
    (("VDDQ sg13_hv_pmos", "VDDQ sg13_hv_nmos"), "holds no device"),
])
def test_chain_that_differs_or_breaks_fails(tmp_path, change, message):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(EXTRACTED_CHAIN.replace(*change))
    if message is None:
        assert compare.chain_devices(netlist) != [("0.15u", "9u")] * 3
    else:
        with pytest.raises(BenchError, match=message):
            compare.chain_devices(netlist)
