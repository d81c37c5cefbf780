"""Every delay and slew entry of LSUP_X1's Liberty against a deck of one copy and one edge that
measures with .meas, at the typical and slow corners."""

import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT / "char"))
sys.path.insert(0, str(ROOT / "benches"))

import characterise  # noqa: E402
import liberty  # noqa: E402
from stresslib import run_batch  # noqa: E402

CELL = "LSUP_X1"
TABLES = {True: ("cell_rise", "rise_transition"), False: ("cell_fall", "fall_transition")}
# the arcs check of signoff allows 5 percent or 2 ps, whichever is larger
PERCENT = 5.0
PICOSECONDS = 2.0


def deck(corner, rising, slew, load, extracted):
    vdd, vddq = corner.supplies["VDD"], corner.supplies["VDDQ"]
    start, end = (0.0, vdd) if rising else (vdd, 0.0)
    low, high = (0.2 * vddq, 0.8 * vddq) if rising else (0.8 * vddq, 0.2 * vddq)
    sense = "rise" if rising else "fall"
    return "\n".join([
        f"* {CELL} one edge, slew {slew * 1e9:g} ns, load {load * 1e12:g} pF, {corner.name}",
        *corner.header(),
        f".include {extracted / (CELL + '.spice')}",
        f".include {extracted / 'LSBIAS_X1.spice'}",
        f"vvdd vdd 0 {vdd}", f"vvddq vddq 0 {vddq}", "vvss vss 0 0",
        f"vbd bvdd 0 {vdd}", f"vbq bvddq 0 {vddq}",
        "xbias vbias bvdd bvddq vss LSBIAS_X1",
        f"xdut a vbias x vdd vddq vss {CELL}",
        f"va a 0 pwl(0 {start} 100p {start} {100e-12 + slew / 0.6:.6g} {end})",
        f"cl x 0 {load:g}",
        ".option method=trap reltol=1e-3",
        f".tran 1p {100e-12 + slew / 0.6 + 12e-9:.6g} 0 2p",
        f".meas tran delay trig v(a) val={vdd / 2} {sense}=1 targ v(x) val={vddq / 2} {sense}=1",
        f".meas tran slew trig v(x) val={low} {sense}=1 targ v(x) val={high} {sense}=1",
        ".end"]) + "\n"


def worst_entry(entries):
    """The entry farthest from its simulation as a share of what the arcs check allows, from
    (row, column, Liberty ps, simulated ps) tuples, as (share, row, column, entry, simulated,
    allowed)."""
    worst = None
    for row, column, entry, measured in entries:
        allowed = max(PERCENT / 100 * abs(measured), PICOSECONDS)
        share = abs(entry - measured) / allowed
        if worst is None or share > worst[0]:
            worst = (share, row, column, entry, measured, allowed)
    if worst is None:
        raise ValueError("no entry to compare")
    return worst


def measure(job):
    corner, rising, row, column, slew, load, folder, extracted = job
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "point.sp"
    path.write_text(deck(corner, rising, slew, load, extracted))
    log = run_batch(path, folder, ROOT / ".spiceinit")
    values = {}
    for name in ("delay", "slew"):
        match = re.search(rf"^{name}\s*=\s*(\S+)", log, re.MULTILINE)
        if not match:
            raise SystemExit(f"grid: {path} measured no {name}")
        values[name] = float(match.group(1))
    return corner.name, rising, row, column, values


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "char_grid")
    parser.add_argument("--extracted", type=Path, default=ROOT / "build" / "extracted")
    options = parser.parse_args()
    slews, loads, _ = characterise.read_cells()
    corners = characterise.read_corners()
    jobs = []
    for name in characterise.LIBERTY_CORNERS:
        for rising in (True, False):
            for row, slew in enumerate(slews):
                for column, load in enumerate(loads):
                    folder = options.out / name / f"{'rise' if rising else 'fall'}_{row}_{column}"
                    jobs.append((corners[name], rising, row, column, slew, load, folder,
                                 options.extracted.resolve()))
    with ThreadPoolExecutor(max_workers=options.jobs) as pool:
        results = list(pool.map(measure, jobs))

    revision = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                              capture_output=True, text=True).stdout.strip() or "unknown"
    print("| Corner | Table | Worst entry (slew ns, load pF) | Liberty ps | .meas ps | Error |"
          " Allowed |\n|---|---|---|---|---|---|---|")
    worst_overall = 0.0
    for name in characterise.LIBERTY_CORNERS:
        library = liberty.read((ROOT / "lib" / f"ucross_{name}.lib").read_text())
        timing = library.one("cell", CELL).one("pin", "X").one("timing")
        for rising in (True, False):
            for table, figure in zip(TABLES[rising], ("delay", "slew")):
                rows = liberty.values(timing.one(table))
                share, row, column, entry, measured, allowed = worst_entry(
                    (row, column, rows[row][column] * 1e3, values[figure] * 1e12)
                    for corner, edge, row, column, values in results
                    if corner == name and edge == rising)
                worst_overall = max(worst_overall, share)
                print(f"| {name} | {table} | {slews[row] * 1e9:g}, {loads[column] * 1e12:g} |"
                      f" {entry:.1f} | {measured:.1f} | {entry - measured:+.2f} ps |"
                      f" {allowed:.2f} ps |")
    print(f"\nLiberty of commit {revision}; worst entry at {worst_overall:.2f} of its allowance")
    return 0 if worst_overall <= 1.0 else 1


if __name__ == "__main__":
    sys.exit(main())
