import json
import os
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "char"))
sys.path.insert(0, str(ROOT / "benches"))

import characterise  # noqa: E402
import liberty  # noqa: E402
from stresslib import run_batch, spice_number  # noqa: E402

TYPICAL = "typ_1p20V_3p30V_25C"
EXTRACTED = ROOT / "build" / "extracted"
EPSILON_0 = 8.854e-12


def typical_cell(name):
    library = liberty.read((ROOT / "lib" / f"ucross_{TYPICAL}.lib").read_text())
    return library.one("cell", name)


def meas_deck(rising, slew, load):
    """A single LSUP_X1 with its own LSBIAS_X1, one edge of A from rest, the delay by .meas."""
    corner = characterise.read_corners()[TYPICAL]
    vdd, vddq = corner.supplies["VDD"], corner.supplies["VDDQ"]
    start, end = (0.0, vdd) if rising else (vdd, 0.0)
    ramp = slew / 0.6
    sense = "rise" if rising else "fall"
    return "\n".join([
        "* LSUP_X1, one edge at one grid point, delay by .meas",
        *corner.header(),
        f".include {EXTRACTED / 'LSUP_X1.spice'}",
        f".include {EXTRACTED / 'LSBIAS_X1.spice'}",
        f"vvdd vdd 0 {vdd}", f"vvddq vddq 0 {vddq}", "vvss vss 0 0",
        f"vbd bvdd 0 {vdd}", f"vbq bvddq 0 {vddq}",
        "xbias vbias bvdd bvddq vss LSBIAS_X1",
        "xdut a vbias x vdd vddq vss LSUP_X1",
        f"va a 0 pwl(0 {start} 100p {start} {100e-12 + ramp:.6g} {end})",
        f"cl x 0 {load:g}",
        ".option method=trap reltol=1e-3",
        ".tran 1p 12n 0 2p",
        f".meas tran delay trig v(a) val={vdd / 2} {sense}=1 targ v(x) val={vddq / 2} {sense}=1",
        ".end"]) + "\n"


@pytest.mark.parametrize("rising, table", [(True, "cell_rise"), (False, "cell_fall")])
def test_delay_entry_against_a_single_point_deck(tmp_path, rising, table):
    row, column = 1, 2
    timing = typical_cell("LSUP_X1").one("pin", "X").one("timing")
    entry = liberty.values(timing.one(table))[row][column] * 1e-9
    slews, loads, _ = characterise.read_cells()
    deck = tmp_path / "point.sp"
    deck.write_text(meas_deck(rising, slews[row], loads[column]))
    log = run_batch(deck, tmp_path, ROOT / ".spiceinit")
    match = re.search(r"^delay\s*=\s*(\S+)", log, re.MULTILINE)
    assert match, "the deck measured no delay"
    measured = float(match.group(1))
    assert abs(entry - measured) <= max(0.03 * measured, 2e-12), (entry, measured)


def test_bias_cell_leakage_against_its_source_chain():
    # the chain's current flows from VDDQ through the diode back into VDD, so the cell takes
    # (VDDQ - VDD) times that current; the current is the source chain simulated alone
    record = json.loads((ROOT / "tests" / "cases" / "lsbias" /
                         f"record_{TYPICAL}.json").read_text())
    corner = characterise.read_corners()[TYPICAL]
    hand = (corner.supplies["VDDQ"] - corner.supplies["VDD"]) * record["chain_na"] * 1e-9
    cell = typical_cell("LSBIAS_X1")
    total = float(cell.attributes["cell_leakage_power"]) * 1e-12
    assert total == pytest.approx(hand, rel=0.01)
    powers = {group.attributes["related_pg_pin"]: float(group.attributes["value"]) * 1e-12
              for group in cell.find("leakage_power")}
    assert powers["VDDQ"] == pytest.approx(corner.supplies["VDDQ"] * record["chain_na"] * 1e-9,
                                           rel=0.01)
    assert powers["VDD"] == pytest.approx(-corner.supplies["VDD"] * record["chain_na"] * 1e-9,
                                          rel=0.01)


def model_parameter(text, name):
    match = re.search(rf"\b{name}\s*=\s*'([-+\d.e]+)", text)
    assert match, f"no {name} in the model card"
    return float(match.group(1))


def test_bias_pin_capacitance_against_the_clamp_gates():
    # with A low, NA2 is on and NA1 sits below threshold: the whole gate area of one clamp,
    # the overlaps of the other, and the extracted wiring of VBIAS; the depletion charge of the
    # clamp that is off is left out, so the simulation may lie up to a quarter above
    card = Path(os.path.expandvars(characterise.MODELS)) / "sg13g2_moshv_parm.lib"
    text = card.read_text()
    oxide = model_parameter(text, "toxo")
    overlap = 6.3866e-08 - 1e-08
    assert "lov           =  '6.3866e-08 -((1-pre_layout)*1e-08 )'" in text
    area_cap = 3.9 * EPSILON_0 / oxide
    netlist = (EXTRACTED / "LSUP_X1.spice").read_text().splitlines()
    clamps = [line.split() for line in netlist if " VBIAS " in f" {line} " and "sg13_hv_nmos" in line]
    assert len(clamps) == 2
    sizes = [dict(item.split("=") for item in clamp if "=" in item) for clamp in clamps]
    width = spice_number(sizes[0]["w"])
    length = spice_number(sizes[0]["l"])
    wiring = sum(float(line.split()[3]) for line in netlist
                 if line.startswith("Cw") and "VBIAS" in line.split()[1:3])
    hand = area_cap * width * length + 2 * area_cap * width * overlap + wiring
    simulated = float(typical_cell("LSUP_X1").one("pin", "VBIAS").attributes["capacitance"]) * 1e-12
    assert 1.0 <= simulated / hand <= 1.25, (simulated, hand)
