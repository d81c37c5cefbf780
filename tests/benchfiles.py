import os
from pathlib import Path

import numpy as np
import pytest


def write_header(folder):
    """A typical-corner header that names the kit's MOS models, as signoff's would."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set, so the kit models cannot be found")
    models = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    header = folder / "header.spice"
    header.write_text(f"* typical\n.lib {models}/cornerMOSlv.lib mos_tt\n"
                      f".lib {models}/cornerMOShv.lib mos_tt\n.temp 25\n")
    return header


def bench_environment(monkeypatch, folder, netlist, header=None):
    """The variables that signoff gives a command bench at the typical corner."""
    monkeypatch.setenv("SIGNOFF_HEADER", str(header or write_header(folder)))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(folder / "run"))
    monkeypatch.setenv("SIGNOFF_CORNER", "typ_1p20V_3p30V_25C")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_VDDQ", "3.3")


def write_raw(path, waves, title, ascii=False):
    """An ngspice raw file of waves, keyed by net or current name, time first."""
    names = ["time"] + [name if name.startswith("i(") else f"v({name})"
                        for name in waves if name != "time"]
    lines = [f"Title: * {title}", "Date: Thu Jan  1 00:00:00  1970", "Plotname: Transient Analysis",
             "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {len(waves['time'])}",
             "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    table = np.column_stack([waves["time"]] + [waves[name] for name in waves if name != "time"])
    if ascii:
        lines.append("Values:")
        for index, row in enumerate(table):
            lines.append(f"{index}\t\t{row[0]:.15e}")
            lines += [f"\t{value:.15e}" for value in row[1:]]
        path.write_text("\n".join(lines) + "\n")
        return
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + table.astype("<f8").tobytes())
