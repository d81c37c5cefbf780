import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "studies" / "lsdn_keeper"))

import keeper  # noqa: E402

OUTPUT = """rise                =  1.556000e-10 targ=  5.16e-09 trig=  5.01e-09
fall                =  1.573000e-10 targ=  1.51e-08 trig=  1.50e-08
off_1m              =  -1.885068e-10 from=  9.000000e-04 to=  1.000000e-03
off_10m             =  -7.133228e-06 from=  9.900000e-03 to=  1.000000e-02
y_10m               =  6.816358e-01
"""


def test_figures_are_read_with_their_units_and_sense():
    figures = keeper.read_figures(OUTPUT)
    assert figures == pytest.approx({"rise_ps": 155.6, "fall_ps": 157.3, "off_1m_na": 0.1885068,
                                     "off_10m_na": 7133.228, "y_10m_v": 0.6816358})


@pytest.mark.parametrize("edit", [lambda text: text.replace("fall ", "fail "),
                                  lambda text: text + "rise = 1e-10\n",
                                  lambda text: text.replace("6.816358e-01", "failed")])
def test_missing_doubled_or_garbled_result_fails(edit):
    with pytest.raises(keeper.StudyError):
        keeper.read_figures(edit(OUTPUT))


def test_keeper_removed_from_the_schematic():
    text = keeper.SCHEMATIC.read_text()
    dropped = keeper.without_keeper(text)
    assert len(dropped.splitlines()) == len(text.splitlines()) - 2
    assert "XMNK" not in dropped and "XMPK" not in dropped and "XMN1" in dropped


def test_schematic_without_a_keeper_fails():
    with pytest.raises(keeper.StudyError):
        keeper.without_keeper(keeper.without_keeper(keeper.SCHEMATIC.read_text()))


def test_deck_holds_the_corner():
    text = keeper.deck("LSDN_X1.spice", "slow")
    assert "cornerMOSlv.lib mos_ss" in text and "cornerMOShv.lib mos_ss" in text
    assert ".temp 125" in text and "vvdd vdd 0 1.08" in text
    assert ".meas tran off_10m avg i(vvdd) from=0.0099 to=0.01" in text
