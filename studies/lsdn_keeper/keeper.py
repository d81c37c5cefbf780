"""LSDN_X1 with and without its keeper: delays, and the VDD current while VDDQ is off."""

import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SCHEMATIC = ROOT / "cells" / "LSDN_X1.spice"
MODELS = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models"
KEEPER = ("XMNK", "XMPK")
# process, VDD, VDDQ and temperature of the project's three corners
CORNERS = {"typ": ("tt", 1.20, 3.30, 25), "slow": ("ss", 1.08, 3.00, 125),
           "fast": ("ff", 1.32, 3.60, -40)}
LOAD = "15f"
EDGE = 20e-12
HOLDS = {"1m": 1e-3, "10m": 10e-3}
FIGURES = ("rise_ps", "fall_ps", "off_1m_na", "off_10m_na", "y_10m_v")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class StudyError(Exception):
    pass


def without_keeper(text):
    kept = [line for line in text.splitlines() if not line.split()[:1] or line.split()[0] not in KEEPER]
    if len(kept) != len(text.splitlines()) - len(KEEPER):
        raise StudyError(f"the schematic does not hold exactly one each of {', '.join(KEEPER)}")
    return "\n".join(kept) + "\n"


def deck(netlist, corner):
    process, vdd, vddq, temp = CORNERS[corner]
    ramp = EDGE / 0.6
    # A rises at 5 ns and falls at 15 ns, low from 40 ns; VDDQ falls from 100 ns
    points = [(0, 0), (5e-9, 0), (5e-9 + ramp, vddq), (15e-9, vddq), (15e-9 + ramp, 0)]
    source = " ".join(f"{time:.6g} {level:.6g}" for time, level in points)
    lines = [
        f"* LSDN_X1 keeper study, {corner}",
        f".lib {MODELS}/cornerMOSlv.lib mos_{process}",
        f".lib {MODELS}/cornerMOShv.lib mos_{process}",
        f".include {netlist}",
        f".temp {temp}",
        "vvss vss 0 0",
        f"vvdd vdd 0 {vdd}",
        f"vvddq vddq 0 pwl 0 {vddq} 100n {vddq} 102n 0",
        f"va a 0 pwl {source}",
        "xdut a x vdd vddq vss LSDN_X1",
        f"cload x 0 {LOAD}",
        ".option method=gear reltol=1e-3",
        ".tran 2p 10m 0 2u",
        f".meas tran rise trig v(a) val={vddq / 2} rise=1 targ v(x) val={vdd / 2} rise=1",
        f".meas tran fall trig v(a) val={vddq / 2} fall=1 targ v(x) val={vdd / 2} fall=1",
    ]
    for name, hold in HOLDS.items():
        lines.append(f".meas tran off_{name} avg i(vvdd) from={hold - 100e-6:.6g} to={hold:.6g}")
    lines += [".meas tran y_10m find v(xdut.y) at=10m", ".end"]
    return "\n".join(lines) + "\n"


def read_figures(text):
    found = {}
    for name in ("rise", "fall", *(f"off_{hold}" for hold in HOLDS), "y_10m"):
        matches = re.findall(rf"^{name}\s*=\s*({NUMBER})", text, re.MULTILINE)
        if len(matches) != 1:
            raise StudyError(f"{len(matches)} results for {name} in the ngspice output")
        found[name] = float(matches[0])
    return {"rise_ps": found["rise"] * 1e12, "fall_ps": found["fall"] * 1e12,
            "off_1m_na": -found["off_1m"] * 1e9, "off_10m_na": -found["off_10m"] * 1e9,
            "y_10m_v": found["y_10m"]}


def run(folder, name, netlist, corner):
    path = folder / f"{name}_{corner}.sp"
    path.write_text(deck(netlist, corner))
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}_{corner}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"^\s*error|timestep too small", done.stdout, re.I | re.M):
        raise StudyError(f"ngspice failed on {path.name}, see {path.with_suffix('.log')}")
    return read_figures(done.stdout)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "studies" / "lsdn_keeper")
    parser.add_argument("--corners", default=",".join(CORNERS))
    options = parser.parse_args(argv)
    try:
        corners = options.corners.split(",")
        if unknown := [corner for corner in corners if corner not in CORNERS]:
            raise StudyError(f"no corner {', '.join(unknown)}")
        options.out.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(ROOT / ".spiceinit", options.out / ".spiceinit")
        kept = options.out / "LSDN_X1.spice"
        kept.write_text(SCHEMATIC.read_text())
        dropped = options.out / "LSDN_X1_without_keeper.spice"
        dropped.write_text(without_keeper(SCHEMATIC.read_text()))
        print("| corner | cell | " + " | ".join(FIGURES) + " |")
        print("|---|---|" + "---|" * len(FIGURES))
        for corner in corners:
            for name, netlist in (("keeper", kept), ("without", dropped)):
                figures = run(options.out, name, netlist.name, corner)
                print(f"| {corner} | {name} | " + " | ".join(f"{figures[key]:.4g}" for key in FIGURES) + " |")
    except (OSError, StudyError) as error:
        print(f"keeper: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
