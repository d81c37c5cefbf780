"""Reads the PVT sweep of one cell, holds every point to the stress rows, and writes README.md and results.csv."""

import argparse
import csv
import dataclasses
import json
import math
import re
import sys
import tomllib
from pathlib import Path

import corners
import stress_cells

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
LIMITS = ROOT / "signoff" / "ucross.limits.toml"
PROJECT = ROOT / "signoff" / "ucross.toml"

FIGURE = "lv_max_v"
# figures held to the project's own rows, named CELL_SUFFIX in lower case
CHECKED = (("junction_max_v", "junction"), ("off_current_ratio", "off_current"), ("x_off_rail_v", "x_off_rail"))
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
WORST = re.compile(rf"^worst: (?P<device>\S+) \|v(?P<pair>[dgsb]{{2}})\| = (?P<value>{NUMBER}) V"
                   rf" in (?P<scenario>\S+) at (?P<time>{NUMBER}) us(?: \((?P<phase>.*)\))?$")
# the worst line rounds to four decimals, the figure line to six
ROUNDING = 0.5e-4 + 1e-9
DEVICES = re.compile(r"1\.2 V devices: (\d+) in \S+, (\d+) in .+")
HEADER = re.compile(r"device\s+d g s b\s+pair\s+volts\s+scenario\s+time \(us\)\s+phase")
ROW = re.compile(rf"(?P<device>\S+)\s+(?P<nets>\S+ \S+ \S+ \S+)\s+v(?P<pair>[dgsb]{{2}})\s+(?P<value>{NUMBER})"
                 rf"\s+(?P<scenario>\S+)\s+(?P<time>{NUMBER})\s+(?P<phase>\S.*)")
# a list of points or paths longer than this is given by its count
NAMED = 5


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
class Row:
    device: str
    nets: tuple
    pair: str
    value: float
    scenario: str
    time_us: float
    phase: str


@dataclasses.dataclass
class Limit:
    name: str
    figure: str
    max: float
    unit: str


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
    halves: dict = dataclasses.field(default_factory=dict)
    unread: dict = dataclasses.field(default_factory=dict)
    reason: str = ""
    seconds: float | None = None

    @property
    def measured(self):
        return not self.reason and FIGURE in self.figures

    @property
    def value(self):
        return self.figures.get(FIGURE) if self.measured else None

    def has(self, name):
        return self.measured and name in self.figures


def spec_rows(path):
    try:
        rows = tomllib.loads(Path(path).read_text()).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CannotRead(f"cannot read the rows of {path}: {error}") from None
    return {row.get("name"): row for row in rows if isinstance(row, dict)}


def spec_row(rows, name, figure, path):
    row = rows.get(name)
    if row is None or isinstance(row.get("max"), bool) or not isinstance(row.get("max"), (int, float)):
        raise CannotRead(f"{Path(path).name} has no [[spec]] {name} with a max")
    if row.get("figure") != figure:
        raise CannotRead(f"[[spec]] {name} of {Path(path).name} is of {row.get('figure')}, not {figure}")
    return Limit(name, figure, float(row["max"]), row.get("unit", ""))


def read_limit(cell, path=LIMITS):
    """The locked stress limit of cell."""
    return spec_row(spec_rows(path), cell.limit_row, f"{cell.bench}.{FIGURE}", path).max


def read_checked(cell, path=PROJECT):
    """The project's own row of each figure of CHECKED, by figure."""
    rows = spec_rows(path)
    return {figure: spec_row(rows, f"{cell.folder}_{suffix}", f"{cell.bench}.{figure}", path)
            for figure, suffix in CHECKED}


def read_corners(cell, path=None):
    path = path or corners.config_path(cell)
    try:
        data = tomllib.loads(Path(path).read_text())
        found = data["corner"]
        library = data["library"]["cells"]
    except (OSError, KeyError, TypeError, tomllib.TOMLDecodeError) as error:
        raise CannotRead(f"cannot read the points of {path}: {error}") from None
    if library != [cell.name]:
        raise CannotRead(f"{shown(path)} is a configuration of {library}, not of {cell.name}")
    if not any(bench.get("name") == cell.bench for bench in data.get("bench", [])):
        raise CannotRead(f"{shown(path)} has no [[bench]] {cell.bench}")
    return {corner["name"]: corner for corner in found}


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


def device_table(text):
    """Every row of the device table of stress.log, which must hold each 1.2 V device the bench counted."""
    lines = text.splitlines()
    heads = [index for index, line in enumerate(lines) if HEADER.fullmatch(line.strip())]
    if len(heads) != 1:
        raise CannotRead(f"{len(heads)} device tables in stress.log")
    counts = [DEVICES.fullmatch(line.strip()) for line in lines if line.startswith("1.2 V devices:")]
    if len(counts) != 1 or not counts[0]:
        raise CannotRead("no single line '1.2 V devices: ...' in stress.log")
    expected = int(counts[0][1]) + int(counts[0][2])

    rows = []
    for line in lines[heads[0] + 1:]:
        if not line.strip():
            break
        match = ROW.fullmatch(line.rstrip())
        if not match:
            raise CannotRead(f"unread device row in stress.log: {line.strip()[:80]}")
        rows.append(Row(match["device"], tuple(match["nets"].lower().split()), match["pair"], float(match["value"]),
                        match["scenario"], float(match["time"]), match["phase"]))
    if len(rows) != expected:
        raise CannotRead(f"the device table has {len(rows)} rows for {expected} 1.2 V devices")
    if len({row.device for row in rows}) != len(rows):
        raise CannotRead("a device is named twice in the device table")
    return rows


def half_worsts(cell, rows, figure):
    """The worst device of each half of the cell, held to the bench's own lv_max_v."""
    for row in rows:
        if row.value > figure + ROUNDING:
            raise CannotRead(f"{row.device} {row.value:.4f} V in the device table is over {FIGURE} = {figure:.6f}")
    found = {}
    for half in cell.halves:
        members = [row for row in rows if row.device.startswith(f"{cell.name}:") and set(row.nets) & set(half.nets)]
        if not members:
            raise CannotRead(f"no device of the {half.name} half (a terminal on {' or '.join(half.nets)})"
                             " in the device table")
        found[half.name] = max(members, key=lambda row: row.value)
    return found


def read_file(folder, name):
    path = folder / name
    if not path.is_file():
        raise CannotRead(f"no {name}")
    return path.read_text(errors="replace")


def checked_figures(found):
    """The figures of CHECKED that bench.log gives, and the reason for each that it does not."""
    values, unread = {}, {}
    for name, _ in CHECKED:
        try:
            if name not in found:
                raise CannotRead(f"no {name} line")
            values[name] = number(name, found[name])
        except CannotRead as error:
            unread[name] = str(error)
    return values, unread


def measure(point, folder, cell):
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
    rest = {name: number(name, found[name]) for name in cell.rest_figures if name in found}
    checked, unread = checked_figures(found)

    stress = read_file(folder, "stress.log")
    if not re.match(rf"stress bench of \S+ at {re.escape(point.name)},", stress):
        raise CannotRead(f"stress.log is not of {point.name}")
    worst = worst_line(stress)
    if abs(worst.value - value) > ROUNDING:
        raise CannotRead(f"stress.log worst {worst.value:.4f} V differs from {FIGURE} = {value:.6f}")
    halves = half_worsts(cell, device_table(stress), value)
    point.figures = {FIGURE: value, **rest, **checked}
    point.worst = worst
    point.halves = halves
    point.unread = unread


def check_points(config_corners):
    """The points of the configuration must be exactly those of corners.py, which the README describes."""
    expected = {name: (process, vdd, vddq, temp, corners.PASSIVES.get(process, "typ"))
                for name, process, vdd, vddq, temp in corners.points()}
    found = {}
    for name, corner in config_corners.items():
        res, cap = corner.get("res", "typ"), corner.get("cap", "typ")
        found[name] = (corner.get("process"), corner.get("vdd"), corner.get("params", {}).get("vddq"),
                       corner.get("temp"), res if res == cap else f"res {res}, cap {cap}")
    if found != expected:
        differ = sorted({name for name, _ in set(found.items()) ^ set(expected.items())})
        raise CannotRead(f"the points of the configuration are not those of corners.py, first at {differ[0]}")


def read_sweep(results, config_corners, cell):
    path = Path(results) / "sweep.json"
    try:
        sweep = json.loads(path.read_text())
        names = list(sweep["points"])
        command, options = sweep["bench_command"], sweep["spice_options"]
        swept = sweep["cell"]
    except (OSError, KeyError, TypeError, json.JSONDecodeError) as error:
        raise CannotRead(f"cannot read {path}: {error}") from None
    if swept != cell.name:
        raise CannotRead(f"{path} is a sweep of {swept}, not of {cell.name}")
    changed = sweep.get("changed")
    if not isinstance(command, str) or not isinstance(options, (str, type(None))) or not (
            changed is None or isinstance(changed, list) and all(isinstance(item, str) for item in changed)):
        raise CannotRead(f"{path} is garbled")
    points = []
    for name in names:
        corner = config_corners.get(name)
        if corner is None:
            points.append(Point(name, reason="not a point of the configuration"))
            continue
        point = Point(name, corner["process"], corner["temp"], corner["vdd"], corner.get("params", {}).get("vddq"),
                      corner.get("res", "typ"), corner.get("cap", "typ"))
        try:
            measure(point, Path(results) / name, cell)
        except CannotRead as error:
            point.figures, point.worst, point.halves, point.unread, point.reason = {}, None, {}, {}, str(error)
        points.append(point)
    return sweep, points


def worst_point(points, name=FIGURE):
    measured = [point for point in points if point.has(name)]
    return max(measured, key=lambda point: point.figures[name]) if measured else None


def over(points, limit, name=FIGURE):
    return [point for point in points if point.has(name) and point.figures[name] > limit]


def missing(points, name):
    """The measured points that lack the figure name."""
    return [point for point in points if point.measured and not point.has(name)]


def not_measured(points):
    return [point for point in points if not point.measured]


def spread(points, name):
    values = [point.figures[name] for point in points if point.has(name)]
    return (max(values) - min(values), len(values)) if values else (None, 0)


def listed(words):
    words = [str(word) for word in words]
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def measured_at(points, name):
    absent = [point.name for point in points if not point.has(name)]
    noun = "point" if len(points) == 1 else "points"
    if not absent:
        return f"all {len(points)} points" if len(points) > 1 else f"{len(points)} of {len(points)} {noun}"
    where = listed(absent) if len(absent) <= NAMED else f"{len(absent)} points"
    return f"{len(points) - len(absent)} of {len(points)} {noun}, not at {where}"


def terminals(nets):
    return " or ".join(net.upper() for net in nets)


def point_set():
    """The points and passive corners of corners.py, in words."""
    temperatures = listed(f"{value:g}" for value in corners.TEMPERATURES)
    supplies = listed(f"({vdd:.2f}, {vddq:.2f})" for vdd, vddq in corners.SUPPLIES)
    groups = {}
    for process in sorted(corners.PROCESSES, key=lambda process: process not in corners.PASSIVES):
        groups.setdefault(corners.PASSIVES.get(process, "typ"), []).append(process)
    (first, processes), *others = groups.items()
    passives = f"The {listed(processes)} points use the kit's {first} resistors and capacitors"
    clauses = [f"the {listed(processes)} points {passive}" for passive, processes in others]
    if clauses:
        passives += ", " + ", ".join(clauses[:-1] + [f"and {clauses[-1]}"])
    return (f"{len(list(corners.points()))} points: the processes {listed(corners.PROCESSES)}, the temperatures"
            f" {temperatures} C, and the supply pairs (VDD, VDDQ) of {supplies} V. {passives}.")


def tree(sweep):
    commit = (sweep.get("commit") or "")[:12]
    text = f"commit {commit}" if commit else "an unknown commit"
    changed = sweep.get("changed")
    if changed is None:
        return text + ", with the state of the work tree unknown because git status could not be run"
    if not changed:
        return text + " with a clean work tree"
    if len(changed) > NAMED:
        return text + f", with uncommitted changes to {len(changed)} paths"
    return text + f", with uncommitted changes to {listed(changed)}"


def status(point, limit, worst):
    if not point.measured:
        return f"not measured ({point.reason})"
    word = "over" if point.value > limit else "pass"
    return f"{word}, worst point" if point is worst else word


def volts(value, digits):
    return "not measured" if value is None else f"{value:.{digits}f}"


def celsius(value):
    return "" if value is None else f"{value:g}"


def half_cells(cell, point):
    """Device, pair and volts of the worst device of each half, blank where the point was not measured."""
    cells = []
    for half in cell.halves:
        row = point.halves.get(half.name)
        cells += [row.device, f"v{row.pair}", f"{row.value:.4f}"] if row else ["", "", ""]
    return cells


def amount(value, unit, digits=None):
    text = f"{value:g}" if digits is None else f"{value:.{digits}f}"
    return f"{text} V" if unit == "V" else text


def checked_cell(point, name, row):
    """The points table's entry of one figure of CHECKED, marked where it is over its row."""
    if not point.measured:
        return ""
    if not point.has(name):
        return "not measured"
    value = point.figures[name]
    return f"{value:.6f} over" if value > row.max else f"{value:.6f}"


def write_csv(path, cell, points, limit):
    worst = worst_point(points)
    with open(path, "w", newline="") as stream:
        table = csv.writer(stream, lineterminator="\n")
        halves = [f"{half.name.lower()}_half_{column}" for half in cell.halves for column in ("device", "pair", "v")]
        checked = [name for name, _ in CHECKED]
        table.writerow(["point", "process", "temp_c", "vdd_v", "vddq_v", "res", "cap", *cell.rest_figures, FIGURE,
                        "worst_device", "worst_pair", "worst_scenario", "worst_time_us", *halves, *checked, "status",
                        "seconds"])
        for point in points:
            worst_of = point.worst
            table.writerow([point.name, point.process, celsius(point.temp), point.vdd, point.vddq, point.res, point.cap,
                            *(f"{point.figures[name]:.6f}" if name in point.figures else ""
                              for name in cell.rest_figures),
                            f"{point.value:.6f}" if point.measured else "",
                            worst_of.device if worst_of else "", f"v{worst_of.pair}" if worst_of else "",
                            worst_of.scenario if worst_of else "", f"{worst_of.time_us:.6f}" if worst_of else "",
                            *half_cells(cell, point),
                            *(f"{point.figures[name]:.6f}" if point.has(name) else "" for name in checked),
                            status(point, limit, worst), "" if point.seconds is None else point.seconds])


def description(cell, limit, checked, config, project):
    """The README's first paragraph, on what was run and what is held to which row."""
    bias = (f"with the bias cell {cell.bias} from the netlist that the bench command's --bias names" if cell.bias
            else "with no bias cell in the deck")
    text = (f"The stress bench {cell.bench} is run on the netlist that signoff extracts from the layout of {cell.name},"
            f" {bias}, at {point_set()} Every point is its own `signoff sim` run of {config}, and lv_max_v, the"
            f" largest stress of any 1.2 V device, must stay at or below {limit:g} V at every point.")
    if cell.rest:
        text += f" {listed(label for _, label in cell.rest)} at rest are the bench's {listed(cell.rest_figures)}."
    if cell.halves:
        first, *others = cell.halves
        parts = [f"The {first.name} half is every 1.2 V device with a terminal on {terminals(first.nets)}"
                 f" ({first.members})"]
        parts += [f"the {half.name} half every one with a terminal on {terminals(half.nets)} ({half.members})"
                  for half in others]
        text += (f" The points table also gives the worst 1.2 V device of each half of {cell.name}, read from the"
                 f" device table of stress.log. {listed(parts)}.")
        if cell.outside:
            text += f" {cell.outside[0].upper()}{cell.outside[1:]} is in neither half."
    rows = listed(f"{row.name} (at most {amount(row.max, row.unit)})" for row in checked.values())
    text += (f" The points table also gives the bench's {listed(checked)}, held to the rows {rows} of {project}."
             " A point whose bench.log has no such line, or one that is not a number, is not measured for that"
             " figure. The status column judges lv_max_v alone.")
    return text


def readme(sweep, cell, points, limit, checked, config, results, project):
    worst = worst_point(points)
    total = len(list(corners.points()))
    options = sweep["spice_options"]
    chosen = "" if sweep.get("all_points") else f' POINTS="{" ".join(sweep["points"])}"'
    if options is not None:
        chosen += f' SPICE_OPTIONS="{options}"'
    simulator = ("the bench's default simulator options" if options is None
                 else f"the simulator options `{options}` in place of the bench's default")
    lines = [
        f"# PVT sweep of {cell.name} stress",
        "",
        description(cell, limit, checked, config, project),
        "",
        f"These results are from `make pvt CELL={cell.name} JOBS={sweep.get('jobs')}{chosen}` on {tree(sweep)},"
        f" started {sweep.get('date') or 'at an unknown date'}. {len(points)} of the {total} points were run,"
        f" {sweep.get('jobs')} at once, in {sweep.get('seconds', 0):.0f} s, with {simulator}. The bench command"
        f" is `{sweep['bench_command']}`. The output of each point is in {results}/POINT.",
        "",
        "## Summary",
        "",
        "| Figure | Value | Measured at |",
        "|---|---|---|",
        f"| points run | {len(points)} of {total} | |",
    ]
    if worst:
        where = f", {worst.worst.device} v{worst.worst.pair}" if worst.worst else ""
        lines.append(f"| largest lv_max_v | {worst.value:.6f} V at {worst.name}{where} | {measured_at(points, FIGURE)} |")
    else:
        lines.append(f"| largest lv_max_v | not measured | {measured_at(points, FIGURE)} |")
    lines += [f"| points over {limit:g} V | {len(over(points, limit))} | |",
              f"| points not measured | {len(not_measured(points))} | |"]
    for name, label in cell.rest:
        width, count = spread(points, name)
        value = f"{width:.4f} V over {count} {'point' if count == 1 else 'points'}" if count else "not measured"
        lines.append(f"| {label} at rest, max minus min | {value} | {measured_at(points, name)} |")
    for name, row in checked.items():
        largest = worst_point(points, name)
        value = (f"{amount(largest.figures[name], row.unit, 6)} at {largest.name}" if largest else "not measured")
        count = len(over(points, row.max, name)) if largest else "not measured"
        where = measured_at(points, name)
        lines += [f"| largest {name} | {value} | {where} |",
                  f"| points over {amount(row.max, row.unit)} in {name} ({row.name}) | {count} | {where} |"]

    rest_heads = [f"{label} at rest (V)" for _, label in cell.rest]
    half_heads = [f"{half.name} half | Pair | {half.name} (V)" for half in cell.halves]
    checked_heads = [f"{name} ({row.unit})" if row.unit == "V" else name for name, row in checked.items()]
    heads = ["Point", "Process", "Temp (C)", "VDD (V)", "VDDQ (V)", *rest_heads, "lv_max_v (V)", "Worst device",
             "Pair", *half_heads, *checked_heads, "Status"]
    width = len(heads) + 2 * len(half_heads)
    lines += ["", "## Points", "", "| " + " | ".join(heads) + " |", "|" + "---|" * width]
    for point in points:
        worst_of = point.worst
        lines.append("| " + " | ".join([
            point.name, point.process, celsius(point.temp),
            "" if point.vdd is None else f"{point.vdd:.2f}", "" if point.vddq is None else f"{point.vddq:.2f}",
            *(volts(point.figures.get(name), 4) if point.measured else "" for name in cell.rest_figures),
            volts(point.value, 6), worst_of.device if worst_of else "", f"v{worst_of.pair}" if worst_of else "",
            *half_cells(cell, point), *(checked_cell(point, name, row) for name, row in checked.items()),
            status(point, limit, worst).replace("|", "/")]) + " |")
    table = f"build/pvt/{cell.folder}"
    if sweep.get("all_points") and options is None:
        where = ("Each full `make pvt` replaces them, and a run of chosen points (POINTS) or with other simulator"
                 f" options (SPICE_OPTIONS) writes its own to {table}.")
    else:
        where = (f"This run had chosen points or other simulator options, so they are written to {table}. Only a"
                 f" full `make pvt` with the bench's default options writes them to studies/pvt/{cell.folder}.")
    lines += ["", "This file and results.csv are generated by studies/pvt/summary.py from the sweep's results. " + where, ""]
    return "\n".join(lines)


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else path.name


def failures(cell, points, limit, checked):
    """A line for every point over a row or not measured in it, and for every rest figure missing."""
    worst = worst_point(points)
    lines = [f"{point.name}: {status(point, limit, worst)}" + (f", lv_max_v = {point.value:.6f}" if point.measured else "")
             for point in over(points, limit) + not_measured(points)]
    for point in points:
        if point.measured and (absent := [name for name in cell.rest_figures if name not in point.figures]):
            lines.append(f"{point.name}: {' and '.join(absent)} not measured")
    for name, row in checked.items():
        lines += [f"{point.name}: {name} = {point.figures[name]:.6f}, over {amount(row.max, row.unit)} ({row.name})"
                  for point in over(points, row.max, name)]
        lines += [f"{point.name}: {name} not measured ({point.unread.get(name, 'no value')})"
                  for point in missing(points, name)]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cell", default=stress_cells.DEFAULT, help=f"one of {', '.join(stress_cells.CELLS)}")
    parser.add_argument("--results", type=Path, help="the sweep's folder, by default build/pvt/CELL")
    parser.add_argument("--out", type=Path, help="folder for README.md and results.csv, by default CELL")
    parser.add_argument("--config", type=Path, help="by default CELL/pvt.toml")
    parser.add_argument("--limits", type=Path, default=LIMITS)
    parser.add_argument("--project", type=Path, default=PROJECT, help="the configuration with the project's own rows")
    options = parser.parse_args(argv)

    try:
        cell = stress_cells.cell(options.cell)
    except ValueError as error:
        print(f"summary: {error}", file=sys.stderr)
        return 2
    options.results = options.results or ROOT / "build" / "pvt" / cell.folder
    options.out = options.out or cell.study
    options.config = options.config or corners.config_path(cell)
    try:
        limit = read_limit(cell, options.limits)
        checked = read_checked(cell, options.project)
        config_corners = read_corners(cell, options.config)
        check_points(config_corners)
        sweep, points = read_sweep(options.results, config_corners, cell)
        if not isinstance(sweep.get("config"), str) or (ROOT / sweep["config"]).resolve() != options.config.resolve():
            raise CannotRead(f"the sweep ran {sweep.get('config')}, not {shown(options.config)}")
    except CannotRead as error:
        print(f"summary: {error}", file=sys.stderr)
        return 2
    options.out.mkdir(parents=True, exist_ok=True)
    (options.out / "README.md").write_text(readme(sweep, cell, points, limit, checked, shown(options.config),
                                                  shown(options.results), shown(options.project)))
    write_csv(options.out / "results.csv", cell, points, limit)

    for line in failures(cell, points, limit, checked):
        print(line)
    worst = worst_point(points)
    counts = "; ".join(f"{name} {len(over(points, row.max, name))} over {amount(row.max, row.unit)} and"
                       f" {len(missing(points, name))} not measured" for name, row in checked.items())
    print(f"pvt: {cell.name}, {len(points)} points, "
          + (f"worst {worst.name} lv_max_v = {worst.value:.6f} V, " if worst else "")
          + f"{len(over(points, limit))} over {limit:g} V, {len(not_measured(points))} not measured; {counts};"
          f" README.md and results.csv in {options.out}")
    failed = over(points, limit) + not_measured(points)
    for name, row in checked.items():
        failed += over(points, row.max, name) + missing(points, name)
    return 1 if failed or not points else 0


if __name__ == "__main__":
    sys.exit(main())
