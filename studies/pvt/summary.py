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

import corners

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
CONFIG = HERE / "pvt.toml"
LIMITS = ROOT / "signoff" / "ucross.limits.toml"
RESULTS = ROOT / "build" / "pvt"
LIMIT_ROW = "lsup_x1_stress"
CELL = corners.CELL

FIGURE = "lv_max_v"
REST = ("int1_rest_v", "int2_rest_v")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
WORST = re.compile(rf"^worst: (?P<device>\S+) \|v(?P<pair>[dgsb]{{2}})\| = (?P<value>{NUMBER}) V"
                   rf" in (?P<scenario>\S+) at (?P<time>{NUMBER}) us(?: \((?P<phase>.*)\))?$")
# the worst line rounds to four decimals, the figure line to six
ROUNDING = 0.5e-4 + 1e-9
DEVICES = re.compile(r"1\.2 V devices: (\d+) in \S+, (\d+) in .+")
HEADER = re.compile(r"device\s+d g s b\s+pair\s+volts\s+scenario\s+time \(us\)\s+phase")
ROW = re.compile(rf"(?P<device>\S+)\s+(?P<nets>\S+ \S+ \S+ \S+)\s+v(?P<pair>[dgsb]{{2}})\s+(?P<value>{NUMBER})"
                 rf"\s+(?P<scenario>\S+)\s+(?P<time>{NUMBER})\s+(?P<phase>\S.*)")
# each half of LSUP_X1 is every 1.2 V device with a terminal on one of its nets
HALVES = {"N3": ("int1", "m1"), "N4": ("int2", "m2")}
MEMBERS = {"N3": "N1 and N3", "N4": "N2 and N4"}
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
        found = tomllib.loads(Path(path).read_text())["corner"]
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise CannotRead(f"cannot read the points of {path}: {error}") from None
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


def half_worsts(rows, figure):
    """The worst device of each half of the cell, held to the bench's own lv_max_v."""
    for row in rows:
        if row.value > figure + ROUNDING:
            raise CannotRead(f"{row.device} {row.value:.4f} V in the device table is over {FIGURE} = {figure:.6f}")
    found = {}
    for half, nets in HALVES.items():
        members = [row for row in rows if row.device.startswith(f"{CELL}:") and set(row.nets) & set(nets)]
        if not members:
            raise CannotRead(f"no device of the {half} half (a terminal on {' or '.join(nets)}) in the device table")
        found[half] = max(members, key=lambda row: row.value)
    return found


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
    halves = half_worsts(device_table(stress), value)
    point.figures = {FIGURE: value, **rest}
    point.worst = worst
    point.halves = halves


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


def read_sweep(results, config_corners):
    path = Path(results) / "sweep.json"
    try:
        sweep = json.loads(path.read_text())
        names = list(sweep["points"])
        command, options = sweep["bench_command"], sweep["spice_options"]
    except (OSError, KeyError, TypeError, json.JSONDecodeError) as error:
        raise CannotRead(f"cannot read {path}: {error}") from None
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
            measure(point, Path(results) / name)
        except CannotRead as error:
            point.figures, point.worst, point.halves, point.reason = {}, None, {}, str(error)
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
    values = [point.figures[name] for point in points if point.has(name)]
    return (max(values) - min(values), len(values)) if values else (None, 0)


def listed(words):
    words = [str(word) for word in words]
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def measured_at(points, name):
    missing = [point.name for point in points if not point.has(name)]
    noun = "point" if len(points) == 1 else "points"
    if not missing:
        return f"all {len(points)} points" if len(points) > 1 else f"{len(points)} of {len(points)} {noun}"
    where = listed(missing) if len(missing) <= NAMED else f"{len(missing)} points"
    return f"{len(points) - len(missing)} of {len(points)} {noun}, not at {where}"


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


def half_cells(point):
    """Device, pair and volts of the worst device of each half, blank where the point was not measured."""
    cells = []
    for half in HALVES:
        row = point.halves.get(half)
        cells += [row.device, f"v{row.pair}", f"{row.value:.4f}"] if row else ["", "", ""]
    return cells


def write_csv(path, points, limit):
    worst = worst_point(points)
    with open(path, "w", newline="") as stream:
        table = csv.writer(stream, lineterminator="\n")
        halves = [f"{half.lower()}_half_{column}" for half in HALVES for column in ("device", "pair", "v")]
        table.writerow(["point", "process", "temp_c", "vdd_v", "vddq_v", "res", "cap", *REST, FIGURE,
                        "worst_device", "worst_pair", "worst_scenario", "worst_time_us", *halves, "status", "seconds"])
        for point in points:
            worst_of = point.worst
            table.writerow([point.name, point.process, celsius(point.temp), point.vdd, point.vddq, point.res, point.cap,
                            *(f"{point.figures[name]:.6f}" if name in point.figures else "" for name in REST),
                            f"{point.value:.6f}" if point.measured else "",
                            worst_of.device if worst_of else "", f"v{worst_of.pair}" if worst_of else "",
                            worst_of.scenario if worst_of else "", f"{worst_of.time_us:.6f}" if worst_of else "",
                            *half_cells(point), status(point, limit, worst),
                            "" if point.seconds is None else point.seconds])


def readme(sweep, points, limit, config, results):
    worst = worst_point(points)
    total = len(list(corners.points()))
    options = sweep["spice_options"]
    chosen = "" if sweep.get("all_points") else f' POINTS="{" ".join(sweep["points"])}"'
    if options is not None:
        chosen += f' SPICE_OPTIONS="{options}"'
    simulator = ("the bench's default simulator options" if options is None
                 else f"the simulator options `{options}` in place of the bench's default")
    (first, first_nets), (second, second_nets) = HALVES.items()
    halves = (f"The {first} half is every 1.2 V device with a terminal on {terminals(first_nets)}"
              f" ({MEMBERS[first]}) and the {second} half every one with a terminal on {terminals(second_nets)}"
              f" ({MEMBERS[second]})")
    lines = [
        "# PVT sweep of LSUP_X1 stress",
        "",
        f"The stress bench stress_lsup_x1 is run on the netlist that signoff extracts from the layout of {CELL},"
        " with the bias cell LSBIAS_X1 from the netlist that the bench command's --bias names, at"
        f" {point_set()}"
        f" Every point is its own `signoff sim` run of {config}, and lv_max_v, the largest stress of any 1.2 V"
        f" device, must stay at or below {limit:g} V at every point. INT1 and INT2 at rest are the bench's"
        " int1_rest_v and int2_rest_v. The points table also gives the worst 1.2 V device of each half of"
        f" {CELL}, read from the device table of stress.log. {halves}. The input"
        " inverter is in neither half.",
        "",
        f"These results are from `make pvt JOBS={sweep.get('jobs')}{chosen}` on {tree(sweep)}, started"
        f" {sweep.get('date') or 'at an unknown date'}. {len(points)} of the {total} points were run,"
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
    for name, label in zip(REST, ("INT1", "INT2")):
        width, count = spread(points, name)
        value = f"{width:.4f} V over {count} {'point' if count == 1 else 'points'}" if count else "not measured"
        lines.append(f"| {label} at rest, max minus min | {value} | {measured_at(points, name)} |")
    lines += [
        "",
        "## Points",
        "",
        "| Point | Process | Temp (C) | VDD (V) | VDDQ (V) | INT1 at rest (V) | INT2 at rest (V) | lv_max_v (V)"
        " | Worst device | Pair | " + " | ".join(f"{half} half | Pair | {half} (V)" for half in HALVES) + " | Status |",
        "|---|---|---|---|---|---|---|---|---|---|" + "---|---|---|" * len(HALVES) + "---|",
    ]
    for point in points:
        worst_of = point.worst
        lines.append("| " + " | ".join([
            point.name, point.process, celsius(point.temp),
            "" if point.vdd is None else f"{point.vdd:.2f}", "" if point.vddq is None else f"{point.vddq:.2f}",
            *(volts(point.figures.get(name), 4) if point.measured else "" for name in REST),
            volts(point.value, 6), worst_of.device if worst_of else "", f"v{worst_of.pair}" if worst_of else "",
            *half_cells(point), status(point, limit, worst).replace("|", "/")]) + " |")
    if sweep.get("all_points") and options is None:
        where = ("Each full `make pvt` replaces them, and a run of chosen points (POINTS) or with other simulator"
                 " options (SPICE_OPTIONS) writes its own to build/pvt.")
    else:
        where = ("This run had chosen points or other simulator options, so they are written to build/pvt. Only a"
                 " full `make pvt` with the bench's default options writes them to studies/pvt.")
    lines += ["", "This file and results.csv are generated by studies/pvt/summary.py from the sweep's results. " + where, ""]
    return "\n".join(lines)


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else path.name


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--results", type=Path, default=RESULTS, help="the sweep's folder")
    parser.add_argument("--out", type=Path, default=HERE, help="folder for README.md and results.csv")
    parser.add_argument("--config", type=Path, default=CONFIG)
    parser.add_argument("--limits", type=Path, default=LIMITS)
    options = parser.parse_args(argv)

    try:
        limit = read_limit(options.limits)
        config_corners = read_corners(options.config)
        check_points(config_corners)
        sweep, points = read_sweep(options.results, config_corners)
        if not isinstance(sweep.get("config"), str) or (ROOT / sweep["config"]).resolve() != options.config.resolve():
            raise CannotRead(f"the sweep ran {sweep.get('config')}, not {shown(options.config)}")
    except CannotRead as error:
        print(f"summary: {error}", file=sys.stderr)
        return 2
    options.out.mkdir(parents=True, exist_ok=True)
    (options.out / "README.md").write_text(readme(sweep, points, limit, shown(options.config),
                                                  shown(options.results)))
    write_csv(options.out / "results.csv", points, limit)

    worst = worst_point(points)
    failed = over(points, limit) + not_measured(points)
    for point in failed:
        print(f"{point.name}: {status(point, limit, worst)}" + (f", lv_max_v = {point.value:.6f}" if point.measured else ""))
    for point in points:
        if point.measured and (missing := [name for name in REST if name not in point.figures]):
            print(f"{point.name}: {' and '.join(missing)} not measured")
    print(f"pvt: {len(points)} points, " + (f"worst {worst.name} lv_max_v = {worst.value:.6f} V, " if worst else "")
          + f"{len(over(points, limit))} over {limit:g} V, {len(not_measured(points))} not measured;"
          f" README.md and results.csv in {options.out}")
    return 1 if failed or not points else 0


if __name__ == "__main__":
    sys.exit(main())
