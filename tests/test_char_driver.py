import shutil
import subprocess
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
from characterise import Arc, CharError, Copy, Corner, Result  # noqa: E402

CORNER = Corner("typ_fake", "tt", 25, {"VDD": 1.2, "VDDQ": 3.3})
PORTS = ["A", "Y", "VDD", "VDDQ", "VSS"]


def own_grid_text(slew="[0.04, 0.4, 1.5]", load="[0.005, 0.1, 0.6]"):
    text = (CASES / "cells_own_grid.toml").read_text()
    text = text.replace("slew = [0.04, 0.4, 1.5]", f"slew = {slew}")
    return text.replace("load = [0.005, 0.1, 0.6]", f"load = {load}")


def read_text(tmp_path, text):
    path = tmp_path / "cells.toml"
    path.write_text(text)
    return characterise.read_cells(path)


# cell descriptions

def test_cell_with_its_own_grid_and_one_without():
    slews, loads, cells = characterise.read_cells(CASES / "cells_own_grid.toml")
    assert slews == pytest.approx([0.05e-9, 0.5e-9, 2e-9])
    assert loads == pytest.approx([2e-15, 10e-15, 50e-15])
    assert cells["BUF_FAKE"].grid is None
    grid = cells["INV_FAKE"].grid
    assert grid.slews == pytest.approx([0.04e-9, 0.4e-9, 1.5e-9])
    assert grid.loads == pytest.approx([5e-15, 100e-15, 600e-15])


def test_own_grid_without_loads_fails():
    with pytest.raises(CharError, match="the grid of INV_FAKE gives no load"):
        characterise.read_cells(CASES / "cells_grid_missing.toml")


def test_own_grid_without_slews_fails(tmp_path):
    text = own_grid_text().replace("slew = [0.04, 0.4, 1.5]\n", "")
    with pytest.raises(CharError, match="the grid of INV_FAKE gives no slew"):
        read_text(tmp_path, text)


def test_garbled_own_grid_fails():
    with pytest.raises(CharError, match="not a list of numbers"):
        characterise.read_cells(CASES / "cells_grid_garbled.toml")


@pytest.mark.parametrize("load", ["[]", "0.1", "[true, 0.1]", '["0.005", 0.1]'])
def test_own_grid_that_is_no_list_of_numbers_fails(tmp_path, load):
    with pytest.raises(CharError, match="not a list of numbers"):
        read_text(tmp_path, own_grid_text(load=load))


@pytest.mark.parametrize("load, good", [
    ("[0.0, 0.1, 0.6]", False),
    ("[1e-9, 0.1, 0.6]", True),
    ("[-0.005, 0.1, 0.6]", False),
    ("[0.005, 0.1, 0.1]", False),
    ("[0.005, 0.1, 0.100001]", True),
    ("[0.005, 0.6, 0.1]", False),
    ("[0.005, 0.1, 0.6]", True),
])
def test_own_grid_must_rise_from_above_zero(tmp_path, load, good):
    if good:
        _, _, cells = read_text(tmp_path, own_grid_text(load=load))
        assert len(cells["INV_FAKE"].grid.loads) == 3
    else:
        with pytest.raises(CharError, match="does not rise from above zero"):
            read_text(tmp_path, own_grid_text(load=load))


def test_own_grid_with_an_unknown_key_or_no_table_fails(tmp_path):
    text = own_grid_text().replace("load = [", "loads = [")
    with pytest.raises(CharError, match="loads, which is neither"):
        read_text(tmp_path, text)
    text = own_grid_text().replace("[cell.INV_FAKE.grid]\nslew = [0.04, 0.4, 1.5]\n"
                                   "load = [0.005, 0.1, 0.6]\n", "")
    text = text.replace('footprint = "fake_inv"', 'footprint = "fake_inv"\ngrid = "driver"')
    with pytest.raises(CharError, match="not a table"):
        read_text(tmp_path, text)


def test_missing_shared_grid_fails(tmp_path):
    text = own_grid_text().replace("[grid]\n", "[unused]\n", 1)
    with pytest.raises(CharError, match="gives no grid"):
        read_text(tmp_path, text)


def test_library_describes_the_inverter_on_a_grid_of_its_own():
    slews, loads, cells = characterise.read_cells()
    inverter = cells["GRINV_X4"]
    assert inverter.footprint == "ucross_grinv"
    assert inverter.pins["Y"].function == "!A"
    assert {pin.name: pin.power for pin in inverter.pins.values()} == {"A": "VDDQ", "Y": "VDDQ"}
    assert inverter.grid.slews == pytest.approx(slews)
    assert max(inverter.grid.loads) > max(loads)
    assert all(cells[name].grid is None for name in ("LSUP_X1", "LSBIAS_X1", "LSDN_X1"))
    assert inverter.rails_only == ["VDD"]
    assert all(cells[name].rails_only == [] for name in ("LSUP_X1", "LSBIAS_X1", "LSDN_X1"))


# the inverting arc

def inverter():
    pins = {"A": characterise.Pin("A", "input", "VDDQ"),
            "Y": characterise.Pin("Y", "output", "VDDQ", "!A")}
    return characterise.Cell("INV_FAKE", pins, "fake_inv", PORTS)


def inverter_arc(rise_delay, fall_delay):
    """Waves of both edges of A, Y rising rise_delay after A falls in 100 ps and falling
    fall_delay after A rises in 40 ps."""
    cell = inverter()
    stop = 10e-9
    time = np.linspace(0.0, stop, 20001)
    waves = {"time": time}
    copies = []
    for start in (0, 1):
        copy = Copy(len(copies), {"A": start}, 1e-15, {}, 0.06e-9)
        copies.append(copy)
        low, high = (0.0, 3.3) if start == 0 else (3.3, 0.0)
        waves[f"a_{copy.index}"] = np.interp(time, [0.1e-9, 0.2e-9], [low, high])
        middle = 0.15e-9 + (fall_delay if start == 0 else rise_delay)
        duration = 40e-12 if start == 0 else 100e-12
        waves[f"y_{copy.index}"] = np.interp(time, [middle - duration / 2, middle + duration / 2],
                                             [high, low])
        waves[f"i(va_{copy.index})"] = np.zeros_like(time)
        for supply in ("vdd", "vddq"):
            waves[f"i(vm{supply}_{copy.index})"] = np.zeros_like(time)
    leakage = {(("A", 0),): {"VDD": 0.0, "VDDQ": 0.0}, (("A", 1),): {"VDD": 0.0, "VDDQ": 0.0}}
    arc, _ = characterise.arc_figures(cell, CORNER, cell.pins["Y"], "A", copies, waves, stop,
                                      leakage)
    return arc


@pytest.mark.parametrize("rise_delay, fall_delay", [(150e-12, 90e-12), (90e-12, 150e-12)])
def test_inverting_arc_takes_each_output_edge_from_the_opposite_edge_of_a(rise_delay,
                                                                          fall_delay):
    arc = inverter_arc(rise_delay, fall_delay)
    assert arc.sense == "negative_unate"
    assert arc.tables[("cell_rise", 0.06e-9, 1e-15)] == pytest.approx(rise_delay, abs=1e-14)
    assert arc.tables[("cell_fall", 0.06e-9, 1e-15)] == pytest.approx(fall_delay, abs=1e-14)
    assert arc.tables[("rise_transition", 0.06e-9, 1e-15)] == pytest.approx(60e-12, abs=1e-14)
    assert arc.tables[("fall_transition", 0.06e-9, 1e-15)] == pytest.approx(24e-12, abs=1e-14)


def test_input_of_the_vddq_domain_swings_to_vddq():
    _, _, cells = characterise.read_cells()
    cell = cells["GRINV_X4"]
    cell.ports = PORTS
    rests = {(("A", 0),): {}, (("A", 1),): {}}
    text, copies, _ = characterise.arc_deck(cell, CORNER, [ROOT / "cells" / "GRINV_X4.spice"],
                                            None, cell.pins["Y"], "A", [0.06e-9], [1e-15], rests)
    assert [copy.inputs for copy in copies] == [{"A": 0}, {"A": 1}]
    assert "va_0 a_0 0 pwl(0 0 1e-10 0 2e-10 3.3 1 3.3)" in text
    assert "va_1 a_1 0 pwl(0 3.3 1e-10 3.3 2e-10 0 1 0)" in text
    assert ".nodeset" not in text


def test_arc_deck_takes_the_cells_own_grid(tmp_path, fake_ngspice):
    fake_ngspice("exit 0")
    slews, loads, cells = characterise.read_cells(CASES / "cells_own_grid.toml")
    spiceinit = tmp_path / "spiceinit"
    spiceinit.write_text("set num_threads=1\n")
    runner = characterise.Runner(cells, slews, loads, ROOT / "cells", ROOT / "lef",
                                 tmp_path / "work", spiceinit, lambda text: None)
    rests = {(("A", 0),): {}, (("A", 1),): {}}
    for name in ("INV_FAKE", "BUF_FAKE"):
        cell = cells[name]
        cell.ports = PORTS
        with pytest.raises(CharError):
            runner.arc(Result(cell, CORNER, 1.0, {}, {}), rests, cell.pins["Y"], "A")
    own = (tmp_path / "work" / "typ_fake" / "INV_FAKE" / "A_Y" / "deck.sp").read_text()
    shared = (tmp_path / "work" / "typ_fake" / "BUF_FAKE" / "A_Y" / "deck.sp").read_text()
    assert own.count("\ncl_") == shared.count("\ncl_") == 18
    assert "cl_17 y_17 0 6e-13" in own
    assert "cl_17 y_17 0 5e-14" in shared


def test_rest_of_a_cell_without_inner_nets():
    assert characterise.rest_nets("a_0 = 0\ny_0 = 3.3\n", 0, required=False) == {}
    with pytest.raises(CharError, match="no inner net"):
        characterise.rest_nets("a_0 = 0\ny_0 = 3.3\n", 0)


def test_inner_nets_of_a_netlist():
    _, subckt = characterise.netlist_cell(ROOT / "cells" / "GRINV_X4.spice", "GRINV_X4")
    assert characterise.inner_nets(subckt) == []
    _, subckt = characterise.netlist_cell(ROOT / "cells" / "LSDN_X1.spice", "LSDN_X1")
    assert characterise.inner_nets(subckt)


# liberty and verilog

def fake_result(cell, slews, loads, rise_delay, fall_delay):
    """A result whose delay tables rise by row and column from the given delays, in s."""
    cell.ports = PORTS
    supplies = cell.supplies
    tables = {}
    energy = {}
    for row, slew in enumerate(slews):
        for column, load in enumerate(loads):
            step = (row + 10 * column) * 1e-12
            tables[("cell_rise", slew, load)] = rise_delay + step
            tables[("cell_fall", slew, load)] = fall_delay + step
            tables[("rise_transition", slew, load)] = 50e-12 + step
            tables[("fall_transition", slew, load)] = 40e-12 + step
            for supply in supplies:
                for direction in ("rise", "fall"):
                    energy[(supply, direction, slew, load)] = 1e-13
    sense = "negative_unate" if cell.pins["Y"].function.startswith("!") else "positive_unate"
    leakage = {(("A", level),): {supply: 1e-12 for supply in supplies} for level in (0, 1)}
    result = Result(cell, CORNER, 10.0, leakage, {},
                    {"A": {"rise": [20e-15], "fall": [22e-15]}})
    result.arcs.append(Arc("A", "Y", sense, tables, energy))
    return result


def written(cells, slews, loads):
    results = [fake_result(cells["BUF_FAKE"], slews, loads, 200e-12, 210e-12)]
    grid = cells["INV_FAKE"].grid
    results.append(fake_result(cells["INV_FAKE"], grid.slews, grid.loads, 150e-12, 100e-12))
    return liberty.write(CORNER, results, [CORNER], slews, loads)


def test_liberty_gives_the_own_grid_a_template_of_its_own():
    slews, loads, cells = characterise.read_cells(CASES / "cells_own_grid.toml")
    library = liberty.read(written(cells, slews, loads))
    assert library.one("lu_table_template", "delay_3x3").attributes["index_2"] == [
        "0.002, 0.01, 0.05"]
    assert library.one("power_lut_template", "energy_3x3").attributes["index_1"] == [
        "0.05, 0.5, 2"]
    assert library.one("lu_table_template", "delay_inv_fake_3x3").attributes["index_2"] == [
        "0.005, 0.1, 0.6"]
    assert library.one("power_lut_template", "energy_inv_fake_3x3").attributes["index_1"] == [
        "0.04, 0.4, 1.5"]
    for name, delay, energy, load, slew in [
            ("BUF_FAKE", "delay_3x3", "energy_3x3", "0.05", "2"),
            ("INV_FAKE", "delay_inv_fake_3x3", "energy_inv_fake_3x3", "0.6", "1.5")]:
        cell = library.one("cell", name)
        pin = cell.one("pin", "Y")
        assert pin.attributes["max_capacitance"] == load
        assert cell.one("pin", "A").attributes["max_transition"] == slew
        timing = pin.one("timing")
        assert {group.args[0] for group in timing.groups} == {delay}
        assert {group.args[0] for power in pin.find("internal_power")
                for group in power.groups} == {energy}


def test_liberty_without_an_own_grid_holds_the_shared_templates_alone():
    slews, loads, cells = characterise.read_cells(CASES / "cells_own_grid.toml")
    text = liberty.write(CORNER, [fake_result(cells["BUF_FAKE"], slews, loads, 2e-10, 2e-10)],
                         [CORNER], slews, loads)
    library = liberty.read(text)
    assert [group.args for group in library.groups if group.kind.endswith("template")] == [
        ["delay_3x3"], ["energy_3x3"]]


def rails_only_text(value):
    return own_grid_text().replace('footprint = "fake_inv"\n', f'footprint = "fake_inv"\nrails_only = {value}\n')


def test_power_down_function_leaves_out_a_rail_that_no_device_uses(tmp_path):
    slews, loads, cells = read_text(tmp_path, rails_only_text('["VDD"]'))
    library = liberty.read(written(cells, slews, loads))
    down = {name: library.one("cell", name).one("pin", "Y").attributes["power_down_function"]
            for name in ("BUF_FAKE", "INV_FAKE")}
    assert down == {"BUF_FAKE": "!VDD + !VDDQ + VSS", "INV_FAKE": "!VDDQ + VSS"}


@pytest.mark.parametrize("value", ['"VDD"', "[1]", "true"])
def test_rails_only_that_is_no_list_of_names_fails(tmp_path, value):
    with pytest.raises(CharError, match="rails_only of INV_FAKE"):
        read_text(tmp_path, rails_only_text(value))


class Reached(Exception):
    pass


class FakeRunner:
    """Holds the cells and netlists that characterise checks first, and stops at the first run."""

    def __init__(self, cells, netlists):
        self.cells = cells
        self.netlists = netlists

    def static(self, cell, corner):
        raise Reached(cell.name)


@pytest.mark.parametrize("rail, known", [("VDD", True), ("VDDD", False)])
def test_rails_only_must_name_a_supply_of_the_netlist(tmp_path, rail, known):
    _, _, cells = read_text(tmp_path, rails_only_text(f'["{rail}"]'))
    (tmp_path / "INV_FAKE.spice").write_text(
        "* inverter for the test\n.subckt INV_FAKE A Y VDD VDDQ VSS\n"
        "XMN Y A VSS VSS sg13_hv_nmos w=1u l=0.45u\nXMP Y A VDDQ VDDQ sg13_hv_pmos w=2u l=0.45u\n"
        ".ends INV_FAKE\n")
    runner = FakeRunner(cells, tmp_path)
    if known:
        with pytest.raises(Reached):
            characterise.characterise(runner, [CORNER], ["INV_FAKE"], 1)
    else:
        with pytest.raises(CharError, match="rails_only of INV_FAKE names VDDD"):
            characterise.characterise(runner, [CORNER], ["INV_FAKE"], 1)


def test_negative_zero_is_written_as_zero():
    assert liberty.number(-0.0) == "0"
    assert liberty.number(-1e-30) == "-1e-30"


def inverter_model(tmp_path):
    slews, loads, cells = characterise.read_cells(CASES / "cells_own_grid.toml")
    source = tmp_path / "fake.lib"
    source.write_text(written(cells, slews, loads))
    assert verilog.main([str(source), "--out", str(tmp_path / "models")]) == 0
    return tmp_path / "models" / "INV_FAKE.v"


def test_verilog_of_an_inverter(tmp_path):
    text = inverter_model(tmp_path).read_text()
    assert "  assign Y = ~A;" in text
    # the entries at the third slew and load: 150 ps and 100 ps plus 2 and 20 ps
    assert "    (A => Y) = (0.172, 0.122);" in text


def test_verilog_inverter_switches_at_its_specify_delays(tmp_path):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not installed"
    bench = tmp_path / "bench.v"
    bench.write_text("\n".join([
        "`timescale 1ns/1ps",
        "module bench;",
        "  reg A;",
        "  wire Y;",
        "  INV_FAKE dut (.A(A), .Y(Y));",
        '  always @(Y) $display("%0.3f %b %b", $realtime, A, Y);',
        "  initial begin",
        "    A = 0;",
        "    #5 A = 1;",
        "    #5 A = 0;",
        "    #5 $finish;",
        "  end",
        "endmodule", ""]))
    program = tmp_path / "bench.vvp"
    subprocess.run(["iverilog", "-gspecify", "-o", str(program), str(bench),
                    str(inverter_model(tmp_path))], check=True, capture_output=True, text=True)
    run = subprocess.run(["vvp", "-n", str(program)], check=True, capture_output=True, text=True)
    lines = [line for line in run.stdout.splitlines() if line and line[0].isdigit()]
    assert lines == ["0.172 0 1", "5.122 1 0", "10.172 0 1"]
