"""Reads a PVT sweep of stress_lsup_x1, holds every point to the stress limit, and writes README.md and results.csv."""

import argparse
import csv
import dataclasses
import json
import math
import re
import sys
import tomllib
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
CONFIG = HERE / "pvt.toml"
LIMITS = ROOT / "signoff" / "ucross.limits.toml"
RESULTS = ROOT / "build" / "pvt"
LIMIT_ROW = "lsup_x1_stress"

FIGURE = "lv_max_v"
REST = ("int1_rest_v", "int2_rest_v")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
WORST = re.compile(rf"^worst: (?P<device>\S+) \|v(?P<pair>[dgsb]{{2}})\| = (?P<value>{NUMBER}) V"
                   rf" in (?P<scenario>\S+) at (?P<time>{NUMBER}) us(?: \((?P<phase>.*)\))?$")
# the worst line rounds to four decimals, the figure line to six
ROUNDING = 0.5e-4 + 1e-9


class CannotRead(Exception):
    pass


@dataclasses.dataclass
class Worst:
    device: str
    pair: str
    value: float
    scenario: str
    time_us: float
    phase: str


@dataclasses.dataclass
class Point:
    name: str
    process: str = ""
    temp: float | None = None
    vdd: float | None = None
    vddq: float | None = None
    res: str = "typ"
    cap: str = "typ"
    figures: dict = dataclasses.field(default_factory=dict)
    worst: Worst | None = None
    reason: str = ""
    seconds: float | None = None

    @property
    def measured(self):
        return not self.reason and FIGURE in self.figures

    @property
    def value(self):
        return self.figures.get(FIGURE) if self.measured else None


def read_limit(path=LIMITS):
    try:
        rows = tomllib.loads(Path(path).read_text()).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CannotRead(f"cannot read the limit from {path}: {error}") from None
    row = next((row for row in rows if row.get("name") == LIMIT_ROW), None)
    if row is None or not isinstance(row.get("max"), (int, float)):
        raise CannotRead(f"{Path(path).name} has no [[spec]] {LIMIT_ROW} with a max")
    return float(row["max"])


def read_corners(path=CONFIG):
    try:
        corners = tomllib.loads(Path(path).read_text())["corner"]
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise CannotRead(f"cannot read the points of {path}: {error}") from None
    return {corner["name"]: corner for corner in corners}


def figures(text):
    """Every 'name = value' line of the bench's output, as name to a list of the words after '='."""
    found = {}
    for line in text.splitlines():
        if match := re.fullmatch(r"\s*(\w+)\s*=\s*(.*?)\s*", line):
            found.setdefault(match[1], []).append(match[2])
    return found


def number(name, words):
    if len(words) != 1:
        raise CannotRead(f"{len(words)} lines {name}")
    if not re.fullmatch(NUMBER, words[0]) or not math.isfinite(float(words[0])):
        raise CannotRead(f"{name} = {words[0]} is not a number")
    return float(words[0])


def worst_line(text):
    lines = [line for line in text.splitlines() if line.startswith("worst:")]
    if len(lines) != 1:
        raise CannotRead(f"{len(lines)} lines 'worst:' in stress.log")
    match = WORST.match(lines[0])
    if not match:
        raise CannotRead(f"unread line in stress.log: {lines[0][:80]}")
    return Worst(match["device"], match["pair"], float(match["value"]), match["scenario"],
                 float(match["time"]), match["phase"] or "")


def read_file(folder, name):
    path = folder / name
    if not path.is_file():
        raise CannotRead(f"no {name}")
    return path.read_text(errors="replace")


def measure(point, folder):
    """Fill in the figures of one point from its folder, or the reason why it was not measured."""
    try:
        record = json.loads(read_file(folder, "run.json"))
    except json.JSONDecodeError:
        raise CannotRead("run.json is garbled") from None
    if not isinstance(record, dict):
        raise CannotRead("run.json is garbled")
    point.seconds = record.get("seconds")
    if record.get("exit") != 0:
        raise CannotRead(record.get("error") or f"signoff sim exit {record.get('exit')}")

    found = figures(read_file(folder, "bench.log"))
    if FIGURE not in found:
        raise CannotRead(f"no {FIGURE} line")
    value = number(FIGURE, found[FIGURE])
    rest = {name: number(name, found[name]) for name in REST if name in found}

    stress = read_file(folder, "stress.log")
    if not re.match(rf"stress bench of \S+ at {re.escape(point.name)},", stress):
        raise CannotRead(f"stress.log is not of {point.name}")
    worst = worst_line(stress)
    if abs(worst.value - value) > ROUNDING:
        raise CannotRead(f"stress.log worst {worst.value:.4f} V differs from {FIGURE} = {value:.6f}")
    point.figures = {FIGURE: value, **rest}
    point.worst = worst


def read_sweep(results, corners):
    try:
        sweep = json.loads((Path(results) / "sweep.json").read_text())
        names = list(sweep["points"])
    except (OSError, KeyError, TypeError, json.JSONDecodeError) as error:
        raise CannotRead(f"cannot read {Path(results) / 'sweep.json'}: {error}") from None
    points = []
    for name in names:
        corner = corners.get(name)
        if corner is None:
            points.append(Point(name, reason="not a point of the configuration"))
            continue
        point = Point(name, corner["process"], corner["temp"], corner["vdd"], corner.get("params", {}).get("vddq"),
                      corner.get("res", "typ"), corner.get("cap", "typ"))
        try:
            measure(point, Path(results) / name)
        except CannotRead as error:
            point.figures, point.worst, point.reason = {}, None, str(error)
        points.append(point)
    return sweep, points


def worst_point(points):
    measured = [point for point in points if point.measured]
    return max(measured, key=lambda point: point.value) if measured else None


def over(points, limit):
    return [point for point in points if point.measured and point.value > limit]


def not_measured(points):
    return [point for point in points if not point.measured]


def spread(points, name):
    values = [point.figures[name] for point in points if point.measured and name in point.figures]
    return (max(values) - min(values), len(values)) if values else (None, 0)


def status(point, limit, worst):
    if not point.measured:
        return f"not measured ({point.reason})"
    word = "over" if point.value > limit else "pass"
    return f"{word}, worst point" if point is worst else word


def volts(value, digits):
    return "not measured" if value is None else f"{value:.{digits}f}"


def celsius(value):
    return "" if value is None else f"{value:g}"


def write_csv(path, points, limit):
    worst = worst_point(points)
    with open(path, "w", newline="") as stream:
        table = csv.writer(stream, lineterminator="\n")
        table.writerow(["point", "process", "temp_c", "vdd_v", "vddq_v", "res", "cap", *REST, FIGURE,
                        "worst_device", "worst_pair", "worst_scenario", "worst_time_us", "status", "seconds"])
        for point in points:
            worst_of = point.worst
            table.writerow([point.name, point.process, celsius(point.temp), point.vdd, point.vddq, point.res, point.cap,
                            *(f"{point.figures[name]:.6f}" if name in point.figures else "" for name in REST),
                            f"{point.value:.6f}" if point.measured else "",
                            worst_of.device if worst_of else "", f"v{worst_of.pair}" if worst_of else "",
                            worst_of.scenario if worst_of else "", f"{worst_of.time_us:.6f}" if worst_of else "",
                            status(point, limit, worst), "" if point.seconds is None else point.seconds])


def readme(sweep, points, limit, corners, results):
    worst = worst_point(points)
    commit = (sweep.get("commit") or "unknown")[:12]
    if sweep.get("design_changed"):
        commit += ", with uncommitted changes to the design files"
    chosen = "" if sweep.get("all_points") else f' POINTS="{" ".join(sweep["points"])}"'
    lines = [
        "# PVT sweep of LSUP_X1 stress",
        "",
        "The stress bench stress_lsup_x1 is run on the extracted LSUP_X1 with the schematic LSBIAS_X1 at"
        f" {len(corners)} points: the processes tt, ff, ss, fs and sf, the temperatures -40, 25 and 125 C, and"
        " the supply pairs (VDD, VDDQ) of (1.08, 3.0), (1.20, 3.3), (1.32, 3.6), (1.08, 3.6) and (1.32, 3.0) V."
        " The ss points use the kit's wcs resistors and capacitors, the ff points bcs, and the tt, fs and sf"
        " points typ, as the project's typical corner does. Every point is its own `signoff sim` run of"
        " studies/pvt/pvt.toml, and lv_max_v, the largest stress of any 1.2 V device, must stay at or below"
        f" {limit:g} V at every point. INT1 and INT2 at rest are the bench's int1_rest_v and int2_rest_v.",
        "",
        f"These results are from `make pvt JOBS={sweep.get('jobs')}{chosen}` on commit {commit}, started"
        f" {sweep.get('date') or 'at an unknown date'}. {len(points)} of the {len(corners)} points were run,"
        f" {sweep.get('jobs')} at once, in {sweep.get('seconds', 0):.0f} s. The output of each point is in"
        f" {results}/POINT.",
        "",
        "## Summary",
        "",
        "| Figure | Value |",
        "|---|---|",
        f"| points run | {len(points)} of {len(corners)} |",
    ]
    if worst:
        where = f", {worst.worst.device} v{worst.worst.pair}" if worst.worst else ""
        lines.append(f"| largest lv_max_v | {worst.value:.6f} V at {worst.name}{where} |")
    else:
        lines.append("| largest lv_max_v | not measured |")
    lines += [f"| points over {limit:g} V | {len(over(points, limit))} |",
              f"| points not measured | {len(not_measured(points))} |"]
    for name, label in zip(REST, ("INT1", "INT2")):
        width, count = spread(points, name)
        lines.append(f"| {label} at rest, max minus min | "
                     + (f"{width:.4f} V over {count} points |" if count else "not measured |"))
    lines += [
        "",
        "## Points",
        "",
        "| Point | Process | Temp (C) | VDD (V) | VDDQ (V) | INT1 at rest (V) | INT2 at rest (V) | lv_max_v (V)"
        " | Worst device | Pair | Status |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for point in points:
        worst_of = point.worst
        lines.append("| " + " | ".join([
            point.name, point.process, celsius(point.temp),
            "" if point.vdd is None else f"{point.vdd:.2f}", "" if point.vddq is None else f"{point.vddq:.2f}",
            *(volts(point.figures.get(name), 4) if point.measured else "" for name in REST),
            volts(point.value, 6), worst_of.device if worst_of else "", f"v{worst_of.pair}" if worst_of else "",
            status(point, limit, worst).replace("|", "/")]) + " |")
    if sweep.get("all_points"):
        where = "Each full `make pvt` replaces them, and a run of chosen points (POINTS) writes its own to build/pvt."
    else:
        where = "Only chosen points were run, so they are written to build/pvt. A full `make pvt` writes them to studies/pvt."
    lines += ["", "This file and results.csv are generated by studies/pvt/summary.py from the sweep's results. " + where, ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--results", type=Path, default=RESULTS, help="the sweep's folder")
    parser.add_argument("--out", type=Path, default=HERE, help="folder for README.md and results.csv")
    parser.add_argument("--config", type=Path, default=CONFIG)
    parser.add_argument("--limits", type=Path, default=LIMITS)
    options = parser.parse_args(argv)

    try:
        limit = read_limit(options.limits)
        corners = read_corners(options.config)
        sweep, points = read_sweep(options.results, corners)
    except CannotRead as error:
        print(f"summary: {error}", file=sys.stderr)
        return 2
    results = options.results.resolve()
    shown = str(results.relative_to(ROOT)) if results.is_relative_to(ROOT) else results.name
    options.out.mkdir(parents=True, exist_ok=True)
    (options.out / "README.md").write_text(readme(sweep, points, limit, corners, shown))
    write_csv(options.out / "results.csv", points, limit)

    worst = worst_point(points)
    failed = over(points, limit) + not_measured(points)
    for point in failed:
        print(f"{point.name}: {status(point, limit, worst)}" + (f", lv_max_v = {point.value:.6f}" if point.measured else ""))
    print(f"pvt: {len(points)} points, " + (f"worst {worst.name} lv_max_v = {worst.value:.6f} V, " if worst else "")
          + f"{len(over(points, limit))} over {limit:g} V, {len(not_measured(points))} not measured;"
          f" README.md and results.csv in {options.out}")
    return 1 if failed or not points else 0


if __name__ == "__main__":
    sys.exit(main())
