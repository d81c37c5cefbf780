"""Runs the first edge of A after a DC rest on LSUP_X1 with a chosen LSBIAS_X1 at PVT points."""

import argparse
import dataclasses
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from decimal import Decimal
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
LIMITS = ROOT / "signoff" / "ucross.limits.toml"
LIMIT_ROW = "lsup_x1_stress"

# the points and passive corners of the PVT sweep, so that both studies run the same 75 points
sys.path.insert(0, str(ROOT / "studies" / "pvt"))
from corners import PASSIVES, PROCESSES, SUPPLIES, TEMPERATURES  # noqa: E402

KEY = (("tt", 25, 1.20, 3.3), ("ss", 125, 1.08, 3.0), ("ff", -40, 1.32, 3.6), ("ss", -40, 1.32, 3.6),
       ("sf", -40, 1.32, 3.6), ("fs", -40, 1.32, 3.6), ("ss", -40, 1.32, 3.0), ("tt", -40, 1.32, 3.6),
       ("ff", 125, 1.08, 3.0), ("ss", 125, 1.32, 3.6))
EDGES = ("rise", "fall")
DEVICES = ("N1", "N2", "N3", "N4")
# terminal order of a device line: drain, gate, source, bulk
PAIRS = {"ds": (0, 2), "gd": (1, 0), "gs": (1, 2), "gb": (1, 3)}
REST = ("vbias_v", "int1_v", "int2_v", "ibias_na")
# the instance line of the decks, in the port order of LSUP_X1
TOP = ("a", "vbias", "x", "vdd", "vddq", "0")
EDGE_AT = 10e-9
END = 14e-9
# X must be within a tenth of VDDQ of the rail that A asks for at the end of a deck
FOLLOW = 0.1
OPTIONS = "method=gear"
# The spikes need a tight tolerance. On the chosen cell at the key points, ngspice's default reltol of 1e-3
# gave N3 spikes 14.9 to 46.8 mV lower where they stayed the worst pair, and 1e-7 with a 0.25 ps step gave
# them 0.4 to 2.4 mV higher.
RELTOL = "1e-6"
MAX_STEP = "2p"
SCALES = {"f": -15, "p": -12, "n": -9}
# The operating point of the long bias chains now and then fails, and ngspice then falls back to a short
# transient that is not a DC rest, or stops. Which solver gets through differs from point to point, so a
# deck is run again with the next setting until one reads cleanly. On the chosen cell at the key points,
# the settings that converged gave the same table to the last digit but for one spike 0.1 mV apart.
SOLVERS = ("klu itl1=1000", "itl1=1000 rshunt=1e18", "klu itl1=1000 rshunt=1e16")
# VBIAS must come out the same in both decks of a point
VBIAS_MATCH = 1e-3

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE = re.compile(r"^\s*(\w+)\s*=\s*(.*?)(?:\s+at\s*=\s*\S+)?\s*$")


class CannotRun(Exception):
    pass


class NotMeasured(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Point:
    process: str
    temp: int
    vdd: float
    vddq: float

    @property
    def key(self):
        return f"{self.process}:{self.temp}:{self.vdd:.2f}:{self.vddq:.2f}"

    @property
    def name(self):
        def volts(value):
            return f"{value:.2f}".replace(".", "p") + "V"
        temp = f"m{-self.temp}C" if self.temp < 0 else f"{self.temp}C"
        return f"{self.process}_{volts(self.vdd)}_{volts(self.vddq)}_{temp}"


@dataclasses.dataclass
class Result:
    point: Point
    values: dict = dataclasses.field(default_factory=dict)
    reason: str = ""
    retries: int = 0

    @property
    def measured(self):
        return not self.reason

    @property
    def vbias(self):
        return self.values["rise"]["vbias_v"]

    @property
    def int1(self):
        return self.values["rise"]["int1_v"]

    @property
    def int2(self):
        return self.values["fall"]["int2_v"]

    @property
    def ibias(self):
        return max(self.values[edge]["ibias_na"] for edge in EDGES)

    def stresses(self):
        return [(self.values[edge][stress_name(device, pair)], device, pair, edge)
                for edge in EDGES for device in DEVICES for pair in PAIRS]

    @property
    def worst(self):
        return max(self.stresses(), key=lambda stress: stress[0])

    def follows(self, edge):
        end = self.values[edge]["x_end_v"]
        if edge == "rise":
            return end >= (1 - FOLLOW) * self.point.vddq
        return end <= FOLLOW * self.point.vddq


def stress_name(device, pair):
    return f"{device.lower()}_{pair}"


def expected():
    return [*REST, *(stress_name(device, pair) for device in DEVICES for pair in PAIRS), "x_end_v"]


# points

def parse_points(text):
    if text == "key":
        chosen = KEY
    elif text == "all":
        chosen = [(process, temp, vdd, vddq) for process in PROCESSES for temp in TEMPERATURES
                  for vdd, vddq in SUPPLIES]
    else:
        chosen = []
        for item in text.split(","):
            words = item.split(":")
            if len(words) != 4 or words[0] not in PROCESSES:
                raise ValueError(f"'{item}' is not PROCESS:TEMP:VDD:VDDQ with a process of {', '.join(PROCESSES)}")
            try:
                chosen.append((words[0], int(words[1]), float(words[2]), float(words[3])))
            except ValueError:
                raise ValueError(f"'{item}' has a temperature or supply that is not a number") from None
    points = [Point(*point) for point in chosen]
    if len({point.name for point in points}) != len(points):
        raise ValueError("a point is named twice")
    return points


def parse_reltol(text):
    if not re.fullmatch(NUMBER, text) or not 0 < float(text) < 1:
        raise ValueError(f"--reltol {text} is not a number between 0 and 1")
    return text


def parse_max_step(text):
    match = re.fullmatch(rf"({NUMBER})([{''.join(SCALES)}])", text)
    # decimal, so that a step of exactly the transient length is not lost to rounding
    if not match or not 0 < Decimal(match[1]).scaleb(SCALES[match[2]]) <= Decimal(repr(END)):
        raise ValueError(f"--max-step {text} is not a time with f, p or n, within the {END * 1e9:g} ns transient")
    return text


def parse_solver(text):
    if text is None:
        return SOLVERS
    if not re.fullmatch(r"\d+", text) or not 1 <= int(text) <= len(SOLVERS):
        raise ValueError(f"--solver {text} is not a setting from 1 to {len(SOLVERS)}")
    return (SOLVERS[int(text) - 1],)


def read_limit(path=LIMITS):
    try:
        rows = tomllib.loads(Path(path).read_text()).get("spec", [])
        row = next(row for row in rows if row.get("name") == LIMIT_ROW)
        return float(row["max"])
    except (OSError, tomllib.TOMLDecodeError, StopIteration, KeyError, TypeError, ValueError) as error:
        raise CannotRun(f"cannot read the {LIMIT_ROW} limit from {path}: {error!r}") from None


# decks

def statements(path):
    """The lines of a SPICE file with continuations joined and comments dropped."""
    lines = []
    for line in Path(path).read_text().splitlines()[1:]:
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line)
    return [line.split() for line in lines]


def terminals(cell):
    """The ngspice vector of each terminal of N1 to N4, seen from the deck's top level."""
    try:
        lines = statements(cell)
    except OSError as error:
        raise CannotRun(f"cannot read {cell}: {error}") from None
    heads = [words for words in lines if words[0].lower() == ".subckt" and words[1].upper() == "LSUP_X1"]
    if len(heads) != 1 or len(heads[0]) != 2 + len(TOP):
        raise CannotRun(f"{cell} has no .subckt LSUP_X1 with {len(TOP)} ports")
    ports = {port.lower(): top for port, top in zip(heads[0][2:], TOP)}

    def vector(net):
        net = ports.get(net.lower(), f"x1.{net.lower()}")
        return "0" if net == "0" else f"v({net})"

    found = {}
    for device in DEVICES:
        lines_of = [words for words in lines if words[0].upper() == "X" + device]
        if len(lines_of) != 1 or len(lines_of[0]) < 6:
            raise CannotRun(f"{cell} has {len(lines_of)} device lines X{device}")
        found[device] = [vector(net) for net in lines_of[0][1:5]]
    return found


def model_lines(models, process):
    passive = PASSIVES.get(process, "typ")
    return [f".lib {models}/cornerMOSlv.lib mos_{process}", f".lib {models}/cornerMOShv.lib mos_{process}",
            f".lib {models}/cornerRES.lib res_{passive}", f".lib {models}/cornerCAP.lib cap_{passive}"]


def title(point, edge):
    return f"* LSUP_X1 {edge} of A after a DC rest at {point.name}"


def deck(point, edge, cell, bias, models, nets, solver, reltol=RELTOL, max_step=MAX_STEP):
    start, end = (0, point.vdd) if edge == "rise" else (point.vdd, 0)
    lines = [title(point, edge), *model_lines(models, point.process), f".temp {point.temp}",
             f".include {cell}", f".include {bias}", "",
             f"vdd vdd 0 {point.vdd}", f"vddq vddq 0 {point.vddq}", f"vbiasq biasq 0 {point.vddq}",
             f"va a 0 pwl(0 {start} {EDGE_AT:g} {start} {EDGE_AT + 20e-12:g} {end})",
             "xbias vbias vdd biasq 0 LSBIAS_X1", f"x1 {' '.join(TOP[:5])} 0 LSUP_X1", "cx x 0 10f",
             f".option {OPTIONS} reltol={reltol} {solver}", "", ".control", "op",
             "let vbias_v = v(vbias)", "let int1_v = v(x1.int1)", "let int2_v = v(x1.int2)",
             "let ibias_na = -i(vbiasq)*1e9", f"print {' '.join(REST)}", "",
             f"tran 1p {END:g} 0 {max_step}"]
    for device in DEVICES:
        for pair, (first, second) in PAIRS.items():
            name = stress_name(device, pair)
            lines.append(f"let w_{name} = abs({nets[device][first]} - {nets[device][second]})")
            lines.append(f"meas tran {name} max w_{name}")
    lines += [f"meas tran x_end_v find v(x) at={END - 0.1e-9:g}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# runs

def run_deck(folder, edge, text):
    (folder / f"{edge}.sp").write_text(text)
    with open(folder / f"{edge}.log", "w") as log:
        try:
            code = subprocess.run(["ngspice", "-b", f"{edge}.sp"], cwd=folder, stdout=log,
                                  stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL).returncode
        except OSError as error:
            log.write(f"trial: ngspice not started, {error}\n")
            return
        log.flush()
        log.write(f"trial: ngspice exit {code}\n")


def run_point(point, folder, cell, bias, models, nets, solvers=SOLVERS, reltol=RELTOL, max_step=MAX_STEP):
    # start from an empty folder, so that no earlier log is read as this run's
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copyfile(ROOT / ".spiceinit", folder / ".spiceinit")
    for edge in EDGES:
        log = folder / f"{edge}.log"
        for attempt, solver in enumerate(solvers, 1):
            run_deck(folder, edge, deck(point, edge, cell, bias, models, nets, solver, reltol, max_step))
            try:
                read_log(point, edge, log.read_text(errors="replace"))
                break
            except NotMeasured:
                if attempt < len(solvers):
                    log.rename(folder / f"{edge}.try{attempt}.log")


# reading

def number(name, words):
    if not re.fullmatch(NUMBER, words) or not math.isfinite(float(words)):
        raise NotMeasured(f"{name} = {words} is not a number")
    return float(words)


def read_log(point, edge, text):
    lines = text.splitlines()
    # ngspice prints the title line in lower case
    if f"circuit: {title(point, edge)}".lower() not in (line.strip().lower() for line in lines):
        raise NotMeasured(f"{edge}.log is not of {point.name}")
    ends = [line for line in lines if line.startswith("trial: ngspice")]
    if not ends:
        raise NotMeasured(f"{edge}.log has no ngspice exit line")
    if ends[-1] != "trial: ngspice exit 0" or len(ends) != 1:
        raise NotMeasured(f"{edge}.log: {ends[-1][len('trial: '):]}")
    for line in lines:
        if re.match(r"\s*error\b", line, re.I) or "failed!" in line:
            raise NotMeasured(f"{edge}.log: {line.strip()[:80]}")
        if "Transient op started" in line:
            raise NotMeasured(f"{edge}.log: operating point from ngspice's transient fallback")

    found = {}
    for line in lines:
        if match := VALUE.match(line):
            found.setdefault(match[1].lower(), []).append(match[2])
    values = {}
    for name in expected():
        words = found.get(name, [])
        if len(words) != 1:
            raise NotMeasured(f"{edge}.log has {len(words)} lines {name}")
        values[name] = number(name, words[0])
    return values


def read_point(point, folder):
    result = Result(point, retries=len(list(folder.glob("*.try*.log"))))
    try:
        for edge in EDGES:
            path = folder / f"{edge}.log"
            if not path.is_file():
                raise NotMeasured(f"no {edge}.log")
            result.values[edge] = read_log(point, edge, path.read_text(errors="replace"))
        rise, fall = (result.values[edge]["vbias_v"] for edge in EDGES)
        if abs(rise - fall) > VBIAS_MATCH:
            raise NotMeasured(f"VBIAS {rise:.4f} V on rise and {fall:.4f} V on fall")
    except NotMeasured as error:
        result.values, result.reason = {}, str(error)
    return result


# report

COLUMNS = ("point", "VBIAS", "VBIAS-VDD", "INT1", "INT2", "Ibias nA", "lv_max", "device", "pair", "edge",
           "X rise", "X fall", "status")
WIDTHS = (18, 7, 10, 7, 7, 9, 8, 7, 5, 5, 7, 7, 0)


def row(words):
    return "".join(f"{word:<{width}}" for word, width in zip(words, WIDTHS)).rstrip()


def status(result, limit):
    if not result.measured:
        return f"not measured, {result.reason}"
    faults = []
    if result.worst[0] > limit:
        faults.append(f"over {limit:g} V")
    faults += [f"X does not follow A on {edge}" for edge in EDGES if not result.follows(edge)]
    return ", ".join(faults) or "ok"


def point_line(result, limit):
    if not result.measured:
        return row([result.point.key, *["-"] * (len(COLUMNS) - 2), status(result, limit)])
    value, device, pair, edge = result.worst
    return row([result.point.key, f"{result.vbias:.3f}", f"{result.vbias - result.point.vdd:.3f}",
                f"{result.int1:.3f}", f"{result.int2:.3f}", f"{result.ibias:.1f}", f"{value:.4f}",
                device, pair, edge, *("yes" if result.follows(edge) else "no" for edge in EDGES),
                status(result, limit)])


def summary_lines(results, limit):
    measured = [result for result in results if result.measured]
    retries = sum(result.retries for result in results)
    lines = [f"summary: {len(results)} points, {len(results) - len(measured)} not measured,"
             f" {retries} decks run again with another solver"]
    if not measured:
        return lines + ["summary: nothing measured"]
    ints = [value for result in measured for value in (result.int1, result.int2)]
    worst = max(measured, key=lambda result: result.worst[0])
    current = max(measured, key=lambda result: result.ibias)
    value, device, pair, edge = worst.worst
    over = [result for result in measured if result.worst[0] > limit]
    stuck = [result for result in measured if not all(result.follows(edge) for edge in EDGES)]
    lines += [f"summary: INT at rest {min(ints):.3f} to {max(ints):.3f} V, spread {max(ints) - min(ints):.3f} V",
              f"summary: worst {value:.4f} V, {device} {pair} on {edge}, at {worst.point.key}",
              f"summary: largest bias current {current.ibias:.1f} nA at {current.point.key}",
              f"summary: {len(over)} of {len(results)} points over {limit:g} V,"
              f" {len(stuck)} where X does not follow A"]
    return lines


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def command(options):
    words = ["python3", shown(__file__), "--cell", shown(options.cell), "--bias", shown(options.bias),
             "--points", options.points, "--reltol", options.reltol, "--max-step", options.max_step]
    if options.solver is not None:
        words += ["--solver", options.solver]
    words += ["--jobs", str(options.jobs), "--out", shown(options.out)]
    return " ".join(words + (["--reread"] if options.reread else []))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cell", type=Path, default=ROOT / "cells" / "LSUP_X1.spice", help="LSUP_X1 netlist")
    parser.add_argument("--bias", type=Path, default=ROOT / "cells" / "LSBIAS_X1.spice", help="LSBIAS_X1 netlist")
    parser.add_argument("--points", default="key", help="key, all, or a comma list of PROCESS:TEMP:VDD:VDDQ")
    parser.add_argument("--reltol", default=RELTOL, help="ngspice reltol of the decks")
    parser.add_argument("--max-step", default=MAX_STEP, help="largest transient step, with f, p or n (2p)")
    parser.add_argument("--solver", help=f"run only this solver setting, 1 to {len(SOLVERS)}, with no fallback")
    parser.add_argument("--jobs", type=int, default=1, help="points at once, each one ngspice thread")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "lsbias_pvt", help="folder for the runs")
    parser.add_argument("--reread", action="store_true", help="read the logs already in --out and run nothing")
    options = parser.parse_args(argv)

    try:
        points = parse_points(options.points)
        solvers = parse_solver(options.solver)
        reltol, max_step = parse_reltol(options.reltol), parse_max_step(options.max_step)
        limit = read_limit()
        if not options.reread:
            root = os.environ.get("PDK_ROOT")
            models = Path(root or ".") / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
            if not root or not models.is_dir():
                raise CannotRun("no ihp-sg13g2 models under PDK_ROOT")
            if not shutil.which("ngspice"):
                raise CannotRun("ngspice is not installed")
            if not options.bias.is_file():
                raise CannotRun(f"no {options.bias}")
            nets = terminals(options.cell)
    except (ValueError, CannotRun) as error:
        print(f"trial: {error}", file=sys.stderr)
        return 2

    print(f"# generated by studies/lsbias_pvt/trial.py: {command(options)}")
    print(row(COLUMNS), flush=True)
    cell, bias = options.cell.resolve(), options.bias.resolve()

    def one(point):
        folder = options.out / point.name
        if not options.reread:
            try:
                run_point(point, folder, cell, bias, models, nets, solvers, reltol, max_step)
            except OSError as error:
                return Result(point, reason=f"not run, {error}")
        return read_point(point, folder)

    results = []
    with ThreadPoolExecutor(max_workers=max(1, options.jobs)) as pool:
        for result in pool.map(one, points):
            print(point_line(result, limit), flush=True)
            results.append(result)
    for line in summary_lines(results, limit):
        print(line)

    if any(not result.measured for result in results):
        return 2
    return 1 if any(status(result, limit) != "ok" for result in results) else 0


if __name__ == "__main__":
    sys.exit(main())
