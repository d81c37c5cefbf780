import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "char"
sys.path.insert(0, str(ROOT / "char"))
sys.path.insert(0, str(ROOT / "benches"))

import characterise  # noqa: E402
import liberty  # noqa: E402
import verilog  # noqa: E402
from characterise import CharError, Copy, Corner  # noqa: E402
from measure import MeasureError, crossing, edge, integral, printed, settled, slowest  # noqa: E402

THRESHOLDS = (0.2, 0.5, 0.8)


# threshold crossings

def ramp_wave(start, duration, low, high, stop, points=2001):
    time = np.linspace(0.0, stop, points)
    wave = np.interp(time, [start, start + duration], [low, high])
    return time, wave


def test_crossing_is_interpolated_between_time_points():
    time = np.array([0.0, 1e-9, 2e-9])
    wave = np.array([0.0, 0.2, 1.2])
    assert crossing(time, wave, 0.6, True, 0.0, 2e-9) == pytest.approx(1.4e-9, rel=1e-12)


def test_crossing_just_before_the_window_ends_is_found():
    time, wave = ramp_wave(1e-9, 1e-9, 0.0, 1.0, 4e-9)
    # the crossing of 0.5 V is at 1.5 ns
    assert crossing(time, wave, 0.5, True, 0.0, 1.5e-9 + 1e-15) == pytest.approx(1.5e-9)


def test_crossing_just_after_the_window_ends_fails():
    time, wave = ramp_wave(1e-9, 1e-9, 0.0, 1.0, 4e-9)
    with pytest.raises(MeasureError, match="no rising crossing"):
        crossing(time, wave, 0.5, True, 0.0, 1.5e-9 - 1e-15)


def test_crossing_just_before_the_window_starts_is_not_taken():
    time, wave = ramp_wave(1e-9, 1e-9, 0.0, 1.0, 4e-9)
    with pytest.raises(MeasureError):
        crossing(time, wave, 0.5, True, 1.5e-9 + 1e-15, 4e-9)
    assert crossing(time, wave, 0.5, True, 1.5e-9 - 1e-15, 4e-9) == pytest.approx(1.5e-9)


def test_crossing_keeps_to_its_direction():
    time, wave = ramp_wave(1e-9, 1e-9, 1.0, 0.0, 4e-9)
    with pytest.raises(MeasureError, match="no rising"):
        crossing(time, wave, 0.5, True, 0.0, 4e-9)
    assert crossing(time, wave, 0.5, False, 0.0, 4e-9) == pytest.approx(1.5e-9)


def test_crossing_refuses_a_short_or_unequal_wave():
    with pytest.raises(MeasureError):
        crossing([0.0], [0.0], 0.5, True, 0.0, 1.0)
    with pytest.raises(MeasureError):
        crossing([0.0, 1.0, 2.0], [0.0, 1.0], 0.5, True, 0.0, 2.0)


# edges

def edge_waves(delay, out_duration, vin=1.2, vout=3.3, rising=True, stop=10e-9):
    time = np.linspace(0.0, stop, 20001)
    low, high = (0.0, 1.0) if rising else (1.0, 0.0)
    a = vin * np.interp(time, [0.1e-9, 0.2e-9], [low, high])
    middle = 0.15e-9 + delay
    x = vout * np.interp(time, [middle - out_duration / 2, middle + out_duration / 2], [low, high])
    return time, a, x


def test_edge_gives_delay_and_slew():
    time, a, x = edge_waves(300e-12, 100e-12)
    delay, slew = edge(time, a, x, 1.2, 3.3, True, True, 0.1e-9, 10e-9, THRESHOLDS)
    assert delay == pytest.approx(300e-12, abs=1e-14)
    assert slew == pytest.approx(60e-12, abs=1e-14)


def test_edge_of_a_falling_output():
    time, a, x = edge_waves(500e-12, 200e-12, rising=False)
    delay, slew = edge(time, a, x, 1.2, 3.3, False, False, 0.1e-9, 10e-9, THRESHOLDS)
    assert delay == pytest.approx(500e-12, abs=1e-14)
    assert slew == pytest.approx(120e-12, abs=1e-14)


def test_edge_before_the_input_threshold_gives_a_negative_delay():
    time, a, x = edge_waves(-20e-12, 10e-12)
    delay, _ = edge(time, a, x, 1.2, 3.3, True, True, 0.1e-9, 10e-9, THRESHOLDS)
    assert delay == pytest.approx(-20e-12, abs=1e-14)


def test_edge_that_never_comes_fails():
    time, a, x = edge_waves(300e-12, 100e-12)
    with pytest.raises(MeasureError):
        edge(time, a, np.zeros_like(x), 1.2, 3.3, True, True, 0.1e-9, 10e-9, THRESHOLDS)


def test_output_short_of_its_rail_fails():
    time, a, x = edge_waves(300e-12, 100e-12)
    edge(time, a, x * 0.981, 1.2, 3.3, True, True, 0.1e-9, 10e-9, THRESHOLDS)
    with pytest.raises(MeasureError, match="from its rail"):
        edge(time, a, x * 0.979, 1.2, 3.3, True, True, 0.1e-9, 10e-9, THRESHOLDS)


def test_run_that_ends_before_the_window_fails():
    time, wave = ramp_wave(1e-9, 1e-9, 0.0, 1.0, 4e-9)
    settled(time, wave, 1.0, 1.0, 0.02, 4e-9)
    with pytest.raises(MeasureError, match="ends at"):
        settled(time, wave, 1.0, 1.0, 0.02, 4.1e-9)


def test_output_that_settles_after_the_window_fails():
    time, a, x = edge_waves(300e-12, 100e-12, stop=10e-9)
    slow = 3.3 * np.interp(time, [0.2e-9, 9.99e-9], [0.0, 1.0])
    with pytest.raises(MeasureError, match="from its rail"):
        edge(time, a, slow, 1.2, 3.3, True, True, 0.1e-9, 9.5e-9, THRESHOLDS)


def test_integral_of_a_step_current():
    time = np.array([0.0, 1e-9, 1e-9 + 1e-15, 3e-9])
    current = np.array([0.0, 0.0, 1e-3, 1e-3])
    assert integral(time, current, 0.0, 3e-9) == pytest.approx(2e-12, rel=1e-5)
    assert integral(time, current, 2e-9, 3e-9) == pytest.approx(1e-12, rel=1e-9)
    with pytest.raises(MeasureError):
        integral(time, current, 0.0, 4e-9)


# worst side state

def test_slowest_state_in_either_order():
    assert slowest({"B": 1e-10, "C": 2e-10}) == ("C", 2e-10)
    assert slowest({"C": 2e-10, "B": 1e-10}) == ("C", 2e-10)


def test_slowest_refuses_no_state_or_a_missing_value():
    with pytest.raises(MeasureError):
        slowest({})
    with pytest.raises(MeasureError):
        slowest({"B": 1e-10, "C": float("nan")})


def test_side_states_of_a_function():
    states = characterise.side_states("(A & B) | (A & C)", "A", ["A", "B", "C"])
    assert states == [({"B": 0, "C": 1}, True), ({"B": 1, "C": 0}, True), ({"B": 1, "C": 1}, True)]
    assert characterise.side_states("!(A B)", "A", ["A", "B"]) == [({"B": 1}, False)]
    assert characterise.side_states("A ^ B", "A", ["A", "B"]) == [({"B": 0}, True),
                                                                  ({"B": 1}, False)]
    with pytest.raises(CharError, match="never follows"):
        characterise.side_states("B", "A", ["A", "B"])
    with pytest.raises(CharError, match="no input"):
        characterise.side_states("A & D", "A", ["A", "B"])


def fake_cell():
    pins = {"A": characterise.Pin("A", "input", "VDD"), "B": characterise.Pin("B", "input", "VDD"),
            "C": characterise.Pin("C", "input", "VDD"),
            "Y": characterise.Pin("Y", "output", "VDD", "(A & B) | (A & C)")}
    cell = characterise.Cell("AO_FAKE", pins, "fake", ["A", "B", "C", "Y", "VDD", "VSS"])
    return cell


def fake_arc(delays):
    """Waves of the rising and falling edges of A for each side state, the output delayed as
    delays gives for each state by index."""
    cell = fake_cell()
    corner = Corner("typ", "tt", 25, {"VDD": 1.2})
    states = characterise.side_states(cell.pins["Y"].function, "A", ["A", "B", "C"])
    copies = []
    waves = {}
    stop = 10e-9
    time = np.linspace(0.0, stop, 20001)
    waves["time"] = time
    for start in (0, 1):
        for number, (state, _) in enumerate(states):
            copy = Copy(len(copies), state | {"A": start}, 1e-15, state, 0.06e-9)
            copies.append(copy)
            low, high = (0.0, 1.2) if start == 0 else (1.2, 0.0)
            waves[f"a_{copy.index}"] = np.interp(time, [0.1e-9, 0.2e-9], [low, high])
            middle = 0.15e-9 + delays[number]
            waves[f"y_{copy.index}"] = np.interp(time, [middle - 50e-12, middle + 50e-12],
                                                 [low, high])
            waves[f"i(va_{copy.index})"] = np.zeros_like(time)
            waves[f"i(vmvdd_{copy.index})"] = np.zeros_like(time)
    leakage = {tuple(sorted(copy.inputs.items())): {"VDD": 0.0} for copy in copies}
    leakage |= {tuple(sorted((copy.inputs | {"A": 1 - copy.inputs["A"]}).items())): {"VDD": 0.0}
                for copy in copies}
    arc, _ = characterise.arc_figures(cell, corner, cell.pins["Y"], "A", copies, waves, stop,
                                      leakage)
    return arc


@pytest.mark.parametrize("delays", [(100e-12, 200e-12, 300e-12), (300e-12, 200e-12, 100e-12),
                                    (100e-12, 300e-12, 200e-12)])
def test_arc_table_takes_the_slowest_side_state(delays):
    arc = fake_arc(delays)
    assert arc.sense == "positive_unate"
    assert arc.tables[("cell_rise", 0.06e-9, 1e-15)] == pytest.approx(300e-12, abs=1e-14)
    assert arc.tables[("cell_fall", 0.06e-9, 1e-15)] == pytest.approx(300e-12, abs=1e-14)


def test_arc_with_a_missing_vector_fails():
    cell = fake_cell()
    corner = Corner("typ", "tt", 25, {"VDD": 1.2})
    copy = Copy(0, {"A": 0, "B": 1, "C": 0}, 1e-15, {"B": 1, "C": 0}, 0.06e-9)
    waves = {"time": np.linspace(0.0, 1e-9, 11), "a_0": np.zeros(11)}
    with pytest.raises(CharError, match="y_0 is missing"):
        characterise.arc_figures(cell, corner, cell.pins["Y"], "A", [copy], waves, 1e-9, {})


# ngspice output

def test_printed_values_are_read():
    text = "Doing analysis\nleak_vdd_0 = 1.505945e-10\nrest_vbias_0 = 2.383178e+00\n"
    assert printed(text, ["leak_vdd_0", "rest_vbias_0"]) == {"leak_vdd_0": 1.505945e-10,
                                                             "rest_vbias_0": 2.383178}


@pytest.mark.parametrize("text, message", [
    ("leak_vdd_0 = 1.5e-10\n", "printed no rest_vbias_0"),
    ("leak_vdd_0 = 1.5e-10\nrest_vbias_0 = -nan\n", "printed as"),
    ("leak_vdd_0 = 1.5e-10\nrest_vbias_0 = 2.3x\n", "printed as"),
    ("leak_vdd_0 = 1.5e-10\nleak_vdd_0 = 1.5e-10\nrest_vbias_0 = 2.3\n", "printed twice"),
    ("", "printed no"),
])
def test_missing_or_garbled_values_fail(text, message):
    with pytest.raises(MeasureError, match=message):
        printed(text, ["leak_vdd_0", "rest_vbias_0"])


def test_rest_nets_of_one_copy():
    text = "xdut_0.int1 = 1.803261e+00\nxdut_1.int1 = 4.2e-08\nxfix_0.s1 = 3.1e+00\nx_0 = 0\n"
    assert characterise.rest_nets(text, 0) == {("xdut", "int1"): 1.803261, ("xfix", "s1"): 3.1}
    with pytest.raises(CharError, match="no inner net"):
        characterise.rest_nets(text, 2)
    with pytest.raises(CharError, match="printed as"):
        characterise.rest_nets("xdut_0.int1 = nan(ind)x\n", 0)


def runner(tmp_path):
    slews, loads, cells = characterise.read_cells()
    spiceinit = tmp_path / "spiceinit"
    spiceinit.write_text("set num_threads=1\n")
    return characterise.Runner(cells, slews, loads, ROOT / "build" / "extracted", ROOT / "lef",
                               tmp_path / "work", spiceinit, lambda text: None)


def test_failed_ngspice_run_fails(tmp_path, fake_ngspice):
    fake_ngspice("echo 'Error: unknown subckt'; exit 1")
    with pytest.raises(CharError, match="exited with 1"):
        runner(tmp_path).run(tmp_path, "* deck\n.end\n")


def test_ngspice_that_reports_an_error_fails(tmp_path, fake_ngspice):
    fake_ngspice("echo 'doAnalyses: TRAN:  Timestep too small'; exit 0")
    with pytest.raises(CharError, match="reported an error"):
        runner(tmp_path).run(tmp_path, "* deck\n.end\n")


def test_static_run_with_a_value_missing_fails(tmp_path, fake_ngspice):
    fake_ngspice("echo 'leak_vdd_0 = 1e-10'; exit 0")
    chosen = runner(tmp_path)
    cell = chosen.cells["LSBIAS_X1"]
    cell.ports = ["VBIAS", "VDD", "VDDQ", "VSS"]
    corner = characterise.read_corners()["typ_1p20V_3p30V_25C"]
    with pytest.raises(CharError, match="printed no leak_vddq_0"):
        chosen.static(cell, corner)


def test_garbled_waveforms_fail(tmp_path, fake_ngspice):
    fake_ngspice("printf 'Title: x\\nNo. Variables: 2\\nBinary:\\nxx' > arc.raw; exit 0")
    chosen = runner(tmp_path)
    cell = chosen.cells["LSUP_X1"]
    cell.ports = ["A", "VBIAS", "X", "VDD", "VDDQ", "VSS"]
    chosen.cells["LSBIAS_X1"].ports = ["VBIAS", "VDD", "VDDQ", "VSS"]
    corner = characterise.read_corners()["typ_1p20V_3p30V_25C"]
    result = characterise.Result(cell, corner, 1.0, {}, {})
    rests = {(("A", 0),): {("xdut", "int1"): 1.8}, (("A", 1),): {("xdut", "int1"): 0.0}}
    with pytest.raises(CharError):
        chosen.arc(result, rests, cell.pins["X"], "A")


# inputs

def test_missing_descriptions_fail(tmp_path):
    with pytest.raises(CharError, match="cannot read"):
        characterise.read_cells(tmp_path / "none.toml")
    with pytest.raises(CharError, match="cannot read corners"):
        characterise.read_corners(tmp_path / "none.toml")
    empty = tmp_path / "empty.toml"
    empty.write_text('kind = "cells"\n')
    with pytest.raises(CharError, match="holds no corner"):
        characterise.read_corners(empty)


def test_corner_header_names_the_kit_sections():
    corner = characterise.read_corners()["slow_1p08V_3p00V_125C"]
    header = corner.header()
    assert header[0].endswith("cornerMOSlv.lib mos_ss")
    assert header[2].endswith("cornerRES.lib res_wcs")
    assert header[5].endswith("cornerDIO.lib dio_ss")
    assert header[-1] == ".temp 125"
    assert corner.supplies == {"VDD": 1.08, "VDDQ": 3.0}


def test_area_comes_from_the_lef(tmp_path):
    assert characterise.lef_area(ROOT / "lef" / "LSUP_X1.lef", "LSUP_X1") == pytest.approx(76.2048)
    garbled = tmp_path / "cell.lef"
    garbled.write_text("MACRO LSUP_X1\n  CLASS CORE ;\nEND LSUP_X1\n")
    with pytest.raises(CharError, match="no SIZE"):
        characterise.lef_area(garbled, "LSUP_X1")
    with pytest.raises(CharError, match="cannot read"):
        characterise.lef_area(tmp_path / "none.lef", "LSUP_X1")


def test_cell_not_described_fails(capsys):
    assert characterise.main(["NOCELL_X1", "--work", "/nonexistent/char"]) == 1
    assert "no description of NOCELL_X1" in capsys.readouterr().err


def test_corner_not_locked_fails(capsys):
    assert characterise.main(["LSUP_X1", "--corners", "nokit_1p20V_25C"]) == 1
    assert "no corner nokit_1p20V_25C" in capsys.readouterr().err


# liberty and verilog

def test_liberty_of_the_tests_is_read():
    library = liberty.read((CASES / "small.lib").read_text())
    cell = library.one("cell", "BUF_FAKE")
    pin = cell.one("pin", "Y")
    assert pin.attributes["function"] == "A"
    rows = liberty.values(pin.one("timing").one("cell_rise"))
    assert rows == [[0.1, 0.2, 0.3], [0.15, 0.25, 0.35], [0.2, 0.3, 0.4]]
    assert library.repeated["voltage_map"] == [["VDD", "1.2"], ["VSS", "0"]]


@pytest.mark.parametrize("name", ["unclosed.lib", "garbled_values.lib"])
def test_garbled_liberty_fails(name):
    with pytest.raises(liberty.LibertyError):
        library = liberty.read((CASES / name).read_text())
        liberty.values(library.one("cell").one("pin", "Y").one("timing").one("cell_rise"))


def test_verilog_from_the_small_liberty(tmp_path):
    assert verilog.main([str(CASES / "small.lib"), "--out", str(tmp_path)]) == 0
    text = (tmp_path / "BUF_FAKE.v").read_text()
    assert text.startswith("// generated by char/verilog.py from small.lib")
    assert "  assign Y = A;" in text
    assert "(A => Y) = (0.4, 0.41);" in text


def test_verilog_delays_are_the_chosen_entries(tmp_path):
    source = ROOT / "lib" / "ucross_typ_1p20V_3p30V_25C.lib"
    assert verilog.main([str(source), "--out", str(tmp_path), "--source", "lib/x.lib"]) == 0
    library = liberty.read(source.read_text())
    timing = library.one("cell", "LSUP_X1").one("pin", "X").one("timing")
    rise = liberty.values(timing.one("cell_rise"))[2][2]
    fall = liberty.values(timing.one("cell_fall"))[2][2]
    assert f"(A => X) = ({rise:.6g}, {fall:.6g});" in (tmp_path / "LSUP_X1.v").read_text()
    assert rise < fall


def test_verilog_expressions():
    assert verilog.expression("!(A B) + C") == "~(A & B) | C"
    assert verilog.expression("A*B ^ C") == "A&B ^ C"
    with pytest.raises(liberty.LibertyError):
        verilog.expression("A'")


def test_verilog_of_a_missing_or_garbled_liberty_fails(tmp_path):
    assert verilog.main([str(tmp_path / "none.lib"), "--out", str(tmp_path)]) == 1
    assert verilog.main([str(CASES / "unclosed.lib"), "--out", str(tmp_path)]) == 1
    assert verilog.main([str(CASES / "small_point_missing.lib"), "--out", str(tmp_path)]) == 1


def test_leakage_adds_the_current_of_a_high_input_to_its_supply():
    _, _, cells = characterise.read_cells()
    cell = cells["LSUP_X1"]
    cell.ports = ["A", "VBIAS", "X", "VDD", "VDDQ", "VSS"]
    corner = Corner("typ", "tt", 25, {"VDD": 1.2, "VDDQ": 3.3})
    states = [{"A": 0}, {"A": 1}]
    # the input source drives 50 pA into the cell with A high, and reads -50 pA
    values = {"leak_vdd_0": 100e-12, "leak_vddq_0": 50e-12, "leak_a_0": 7e-12,
              "leak_vdd_1": 100e-12, "leak_vddq_1": 50e-12, "leak_a_1": -50e-12,
              "cap_vbias_0": 6e-15, "cap_vbias_1": 7e-15}
    leakage, capacitance = characterise.static_figures(cell, corner, states, values)
    assert leakage[(("A", 0),)] == pytest.approx({"VDD": 120e-12, "VDDQ": 165e-12})
    assert leakage[(("A", 1),)] == pytest.approx({"VDD": 180e-12, "VDDQ": 165e-12})
    assert capacitance == {"VBIAS": 7e-15}
    values["cap_vbias_1"] = -1e-15
    values["cap_vbias_0"] = -2e-15
    with pytest.raises(CharError, match="capacitance"):
        characterise.static_figures(cell, corner, states, values)


@pytest.mark.parametrize("corner", ["typ_1p20V_3p30V_25C", "slow_1p08V_3p00V_125C"])
def test_every_committed_cell_has_its_own_footprint_and_is_kept_from_repair(corner):
    # OpenROAD takes LSDN_X1 and LSUPREF_X1 as equivalent (both X = A) unless their footprints differ
    library = liberty.read((ROOT / "lib" / f"ucross_{corner}.lib").read_text())
    cells = library.find("cell")
    footprints = [cell.attributes.get("cell_footprint") for cell in cells]
    assert {cell.args[0] for cell in cells} >= {"LSUP_X1", "LSDN_X1", "LSBIAS_X1"}
    assert None not in footprints and len(set(footprints)) == len(cells)
    for cell in cells:
        assert (cell.attributes.get("dont_use"), cell.attributes.get("dont_touch")) == ("true", "true")
