"""The cells that the PVT sweep runs, each with its stress bench and what its table shows."""

import dataclasses
from pathlib import Path

HERE = Path(__file__).resolve().parent


@dataclasses.dataclass(frozen=True)
class Half:
    name: str
    nets: tuple
    members: str


@dataclasses.dataclass(frozen=True)
class Cell:
    name: str
    bench: str
    limit_row: str
    rest: tuple = ()
    halves: tuple = ()
    outside: str = ""
    bias: str | None = None

    @property
    def folder(self):
        return self.name.lower()

    @property
    def study(self):
        """The folder of the committed configuration and tables."""
        return HERE / self.folder

    @property
    def rest_figures(self):
        return tuple(figure for figure, _ in self.rest)


# each half of LSUP_X1 is every 1.2 V device with a terminal on one of its nets
CELLS = {cell.name: cell for cell in (
    Cell("LSUP_X1", "stress_lsup_x1", "lsup_x1_stress",
         rest=(("int1_rest_v", "INT1"), ("int2_rest_v", "INT2")),
         halves=(Half("N3", ("int1", "m1"), "N1 and N3"), Half("N4", ("int2", "m2"), "N2 and N4")),
         outside="the input inverter", bias="LSBIAS_X1"),
    Cell("LSDN_X1", "stress_lsdn_x1", "lsdn_x1_stress"),
)}
DEFAULT = "LSUP_X1"


def cell(name):
    if name not in CELLS:
        raise ValueError(f"no PVT sweep of {name}, only of {', '.join(CELLS)}")
    return CELLS[name]
