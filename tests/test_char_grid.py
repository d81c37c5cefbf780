import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "studies" / "char_grid"))

import grid  # noqa: E402


def test_allowance_is_five_percent_or_two_picoseconds():
    # 5 percent of 100 ps, just inside and just past
    assert grid.worst_entry([(0, 0, 104.99, 100.0)])[0] < 1.0
    assert grid.worst_entry([(0, 0, 105.01, 100.0)])[0] > 1.0
    # 2 ps where that is more than 5 percent
    assert grid.worst_entry([(0, 0, 21.99, 20.0)])[0] < 1.0
    assert grid.worst_entry([(0, 0, 18.0 - 0.01, 20.0)])[0] > 1.0


def test_worst_entry_in_either_order():
    entries = [(0, 0, 101.0, 100.0), (1, 2, 96.0, 100.0)]
    assert grid.worst_entry(entries)[1:3] == (1, 2)
    assert grid.worst_entry(entries[::-1])[1:3] == (1, 2)


def test_no_entry_fails():
    with pytest.raises(ValueError):
        grid.worst_entry([])
