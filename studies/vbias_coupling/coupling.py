"""Largest coupling onto one VBIAS net that keeps the LSUP_X1 loads within the stress margin."""

import argparse
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "studies" / "pvt"))

import corners  # noqa: E402
import stress  # noqa: E402
from stresslib import (BenchError, Peak, instance_line, kit_subckts, lv_devices,  # noqa: E402
                       lv_max, netlist_cell, run_ngspice, spice_number)

LIMIT = 1.55
LOADS = 8
LOAD_CAP = 10e-15
EDGES = ("rise", "fall")

# stimulus
STILL = 5e-6
COUPLE_EDGE = 100e-12
DELAY = 2e-6
INPUT_EDGE = 20e-12
AFTER = 1e-6
STEPS = (10e-12, 2e-12, 2e-9)
MAX_STEP = 150e-9
STILL_TOLERANCE = 1e-3


class BudgetError(BenchError):
    pass


@dataclass
class Run:
    cc: float
    edge: str
    peak: Peak
    still: float
    vbias_peak: float
    vbias_lift: float
    int_lift: float


def femto(value):
    return f"{value * 1e15:g} fF"


def shown(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


# corner point

def point_values(name):
    """Process, VDD, VDDQ and temperature of a point of the PVT sweep."""
    known = {point[0]: point[1:] for point in corners.points()}
    if name not in known:
        raise BenchError(f"{name!r} is not a point of the PVT sweep (corners.py --names)")
    return known[name]


def header_text(name):
    process, vdd, vddq, temp = point_values(name)
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT is not set")
    models = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    passive = corners.PASSIVES.get(process, "typ")
    libraries = [("cornerMOSlv.lib", f"mos_{process}"), ("cornerMOShv.lib", f"mos_{process}"),
                 ("cornerRES.lib", f"res_{passive}"), ("cornerCAP.lib", f"cap_{passive}")]
    lines = [f"* {name}"]
    for library, section in libraries:
        if not (models / library).is_file():
            raise BenchError(f"no {library} in {models}")
        lines.append(f".lib {models / library} {section}")
    lines += [f".temp {temp}", f".param vdd={vdd:g}", f".param vddq={vddq:g}"]
    return "\n".join(lines) + "\n", vdd, vddq


def timeline(edge, vdd, vddq, delay=DELAY):
    """A at rest, the coupling edge, and the edge of A after the delay; also the coupling time."""
    rising = edge == "rise"
    line = stress.Timeline(f"couple_{edge}", vdd, vddq, *STEPS)
    line.rest(not rising)
    line.hold(STILL, f"hold A {'low' if rising else 'high'} from the operating point",
              check=False, still=True)
    couple = line.time
    # the coupling edge gets the same fine steps as an edge of A
    line.guards += [(couple, couple + COUPLE_EDGE, COUPLE_EDGE / 10),
                    (couple + COUPLE_EDGE, couple + COUPLE_EDGE + STEPS[2], STEPS[0])]
    line.hold(delay, "hold after the coupling edge", check=False, settled=False)
    line.edge(rising, INPUT_EDGE)
    line.hold(AFTER, check=False, settled=False)
    return line, couple


# deck

@dataclass
class Study:
    point: str
    loads: Path
    load_cell: str
    bias: Path
    bias_cell: str
    folder: Path
    spiceinit: Path
    options: str = "method=gear"
    delay: float = DELAY

    def prepare(self):
        self.folder.mkdir(parents=True, exist_ok=True)
        text, self.vdd, self.vddq = header_text(self.point)
        self.header = self.folder / "header.spice"
        self.header.write_text(text)
        kit = kit_subckts(self.header)

        load_subckts, load = netlist_cell(self.loads, self.load_cell)
        bias_subckts, bias = netlist_cell(self.bias, self.bias_cell)
        shared = sorted(set(bias_subckts) & set(load_subckts))
        if shared:
            raise BenchError(f"{self.loads} and {self.bias} both define {', '.join(shared)}")
        missing = sorted({"int1", "int2"} - stress.nets_of(load))
        if missing:
            raise BenchError(f"{self.load_cell} in {self.loads} has no net"
                             f" {', '.join(missing).upper()}")

        supplies = {"vdd": "vdd", "vddq": "vddq", "vss": "vss", "vbias": "vbias"}
        self.bias_line = instance_line("xbias", bias, supplies)
        self.bias_nets = sorted(f"xbias.{net}" for net in stress.nets_of(bias)
                                if net not in {port.lower() for port in bias.ports}
                                and net not in ("0", "gnd"))
        self.devices = lv_devices(bias_subckts, self.bias_cell, "xbias", supplies, kit)
        self.load_lines = []
        for index in range(1, LOADS + 1):
            nets = dict(supplies, a="a", x=f"x{index}")
            instance = f"xload{index}"
            self.load_lines.append(instance_line(instance, load, nets))
            self.devices += lv_devices(load_subckts, self.load_cell, instance, nets, kit,
                                       instance)
        if not self.devices:
            raise BenchError(f"no 1.2 V device in {self.load_cell} or {self.bias_cell}")
        self.watched = ["vbias"] + [f"xload{index}.{net}" for index in range(1, LOADS + 1)
                                    for net in ("int1", "int2")]

    def includes(self):
        return [f".include {self.header.resolve()}", f".include {self.loads.resolve()}",
                f".include {self.bias.resolve()}"]

    def bias_point(self):
        """Operating point of the bias cell with no load, the start guess of the loaded decks."""
        deck = self.folder / "bias_point.sp"
        nets = ["vbias", *self.bias_nets]
        text = [f"* {self.bias_cell} alone, operating point", *self.includes(), "",
                "vvss vss 0 0", f"vvdd vdd 0 {self.vdd:g}", f"vvddq vddq 0 {self.vddq:g}",
                self.bias_line, "", ".save " + " ".join(f"v({net})" for net in nets),
                f".option {self.options}", ".tran 1n 10n", ".end"]
        deck.write_text("\n".join(text) + "\n")
        waves = run_ngspice(deck, self.folder, self.spiceinit, stop_time=10e-9)
        self.nodeset = {net: stress.rest_value(waves, net, "bias_point") for net in nets}
        return self.nodeset

    def deck(self, cc, edge):
        line, couple = timeline(edge, self.vdd, self.vddq, self.delay)
        aggressor = [(0.0, 0.0), (couple, 0.0), (couple + COUPLE_EDGE, self.vddq)]
        input_points = [(time, self.vdd * value) for time, value in line.points["frac"]]
        text = [f"* {self.load_cell} loads on one {self.bias_cell}, {femto(cc)} from a VDDQ net"
                f" onto VBIAS, A {edge}s, {self.point}", *self.includes(), "",
                "* supplies", "vvss vss 0 0", f"vvdd vdd 0 {self.vdd:g}",
                f"vvddq vddq 0 {self.vddq:g}", "",
                "* input and aggressor",
                f"va a 0 pwl {stress.pwl(input_points)}",
                f"vagg agg 0 pwl {stress.pwl(aggressor)}"]
        if cc > 0:
            text.append(f"ccouple agg vbias {cc:.6g}")
        text += ["", "* breakpoints that bound the time step on edges",
                 f"vguard guard 0 pwl {stress.pwl(line.guard_points())}",
                 "", "* cells", self.bias_line, *self.load_lines,
                 *(f"cx{index} x{index} 0 {LOAD_CAP:g}" for index in range(1, LOADS + 1)), "",
                 "* start guess from the bias cell alone",
                 ".nodeset " + " ".join(f"v({net})={value:.6f}"
                                        for net, value in self.nodeset.items()), "",
                 ".save " + " ".join(f"v({net})" for net in self.saved()),
                 f".option {self.options}",
                 f".tran {STEPS[1]:g} {line.time:.15g} 0 {MAX_STEP:g}", ".end"]
        return "\n".join(text) + "\n", line, couple

    def saved(self):
        nets = {"a", "agg", "vbias", "vdd", "vddq", "vss", *self.watched}
        nets.update(f"x{index}" for index in range(1, LOADS + 1))
        for device in self.devices:
            nets.update(net for net in device.nodes.values() if net != "0")
        return sorted(nets)

    def run(self, cc, edge):
        folder = self.folder / f"cc{cc * 1e15:g}f_{edge}"
        folder.mkdir(parents=True, exist_ok=True)
        text, line, couple = self.deck(cc, edge)
        deck = folder / f"couple_{edge}.sp"
        deck.write_text(text)
        waves = run_ngspice(deck, folder, self.spiceinit, stop_time=line.time)
        moves = stress.check_still(line, waves, self.watched, STILL_TOLERANCE)
        check_outputs(waves, line, self.vddq)
        return measure(waves, self.devices, cc, edge, couple, couple + self.delay,
                       max(moves.values()))


def check_outputs(waves, line, vddq):
    """Every load must hold X at the level of A before the edge of A and reach it after."""
    time = waves["time"]
    edge = next(phase for phase in line.phases if phase.label.startswith("A "))
    for when, phase_time in (("before", edge.start), ("after", line.time)):
        index = int(abs(time - phase_time).argmin())
        high = (edge.levels["frac"] > 0.5) == (when == "after")
        for number in range(1, LOADS + 1):
            net = f"x{number}"
            if net not in waves:
                raise BenchError(f"{line.name}: {net} is missing from the results")
            value = waves[net][index]
            if (high and value < 0.9 * vddq) or (not high and value > 0.1 * vddq):
                raise BenchError(f"{line.name}: {net} is {value:.3f} V {when} the edge of A"
                                 f" ({time[index] * 1e6:.3f} us), so the load does not follow A")


def measure(waves, devices, cc, edge, couple, input_edge, still=0.0):
    """lv_max from the coupling edge on, the largest lift of VBIAS before A moves, and the lift of
    VBIAS and INT when it does."""
    time = waves["time"]
    after = time >= couple
    if after.sum() < 2:
        raise BenchError(f"the {edge} results hold no time points after the coupling edge")
    window = {name: values[after] for name, values in waves.items()}
    top, _ = lv_max(devices, {edge: window})
    start = int(abs(time - couple).argmin())
    moved = int(abs(time - input_edge).argmin())
    node = "xload1.int1" if edge == "rise" else "xload1.int2"
    for net in ("vbias", node):
        if net not in waves:
            raise BenchError(f"{net} is missing from the {edge} results")
    vbias = waves["vbias"] - waves["vbias"][start]
    return Run(cc, edge, top, still, float(vbias[start:moved + 1].max()), float(vbias[moved]),
               float(waves[node][moved] - waves[node][start]))


# budget

def worst_run(runs):
    if not runs:
        raise BudgetError("no runs to take the worst of")
    return max(runs, key=lambda run: run.peak.value)


def budget(results):
    """The largest Cc that passes below the smallest failing one, and that failing Cc or None.
    results maps Cc to lv_max; a pass above a failure does not count."""
    if not results:
        raise BudgetError("no results to pick a budget from")
    for cc, value in results.items():
        if not (isinstance(cc, (int, float)) and math.isfinite(cc) and cc >= 0):
            raise BudgetError(f"Cc {cc!r} is not a capacitance")
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value >= 0):
            raise BudgetError(f"lv_max {value!r} at Cc {cc!r} is not a voltage")
    failing = [cc for cc, value in results.items() if value > LIMIT]
    ceiling = min(failing) if failing else None
    passing = [cc for cc, value in results.items()
               if value <= LIMIT and (ceiling is None or cc < ceiling)]
    if not passing:
        raise BudgetError(f"lv_max is over {LIMIT} V at every Cc run, the least of them"
                          f" {femto(min(results))}")
    return max(passing), ceiling


def bisection_steps(top, resolution):
    sound = math.isfinite(top) and math.isfinite(resolution) and resolution > 0
    units = top / resolution if sound else 0.0
    steps = round(math.log2(units)) if units >= 1 else -1
    if steps < 1 or abs(units - 2 ** steps) > 1e-9 * units:
        raise BudgetError(f"the top Cc {femto(top)} must be a power of two times the resolution"
                          f" {femto(resolution)}, and at least twice it")
    return steps


def search(evaluate, top, resolution):
    """Bisection between 0 and top, to resolution, in a number of runs fixed by the two.
    evaluate(cc) gives lv_max. Returns the results by Cc, the budget and the failing Cc."""
    steps = bisection_steps(top, resolution)
    results = {0.0: evaluate(0.0)}
    results[top] = evaluate(top)
    low, high = budget(results)
    if high is None:
        return results, low, high
    for _ in range(steps):
        middle = low + (high - low) / 2
        results[middle] = evaluate(middle)
        low, high = budget(results)
    return results, low, high


# report

def run_line(run):
    peak = run.peak
    return (f"{femto(run.cc):>8}  A {run.edge:<4}  lv_max {peak.value:.6f} V  {peak.device}"
            f" v{peak.pair} at {peak.time * 1e6:.6f} us  VBIAS peak {run.vbias_peak * 1e3:+.1f} mV,"
            f" at A {run.vbias_lift * 1e3:+.1f} mV  INT at A {run.int_lift * 1e3:+.1f} mV"
            f"  still to {run.still * 1e3:.4f} mV")


def arguments(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--point", default="ss_1p08V_3p60V_m40C")
    parser.add_argument("--bias", type=Path, default=ROOT / "cells" / "LSBIAS_X1.spice")
    parser.add_argument("--bias-cell", default="LSBIAS_X1")
    parser.add_argument("--loads", type=Path,
                        default=ROOT / "build" / "extracted" / "LSUP_X1.spice")
    parser.add_argument("--load-cell", default="LSUP_X1")
    parser.add_argument("--cc", nargs="+", help="run these values instead of the bisection")
    parser.add_argument("--top", default="128f", help="upper end of the bisection")
    parser.add_argument("--resolution", default="1f")
    parser.add_argument("--delay", default="2u", help="from the coupling edge to the edge of A")
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2))
    parser.add_argument("--spice-options", default="method=gear")
    parser.add_argument("--spiceinit", type=Path, default=ROOT / ".spiceinit")
    parser.add_argument("--out", type=Path, required=True)
    return parser.parse_args(argv)


def run(argv):
    options = arguments(argv)
    study = Study(options.point, options.loads, options.load_cell, options.bias,
                  options.bias_cell, options.out, options.spiceinit, options.spice_options,
                  spice_number(options.delay))
    print(f"{options.point}, bias {shown(options.bias)}, {LOADS} loads of {options.load_cell}"
          f" from {shown(options.loads)}, limit {LIMIT:g} V, A {options.delay}s after the"
          f" coupling edge, options {options.spice_options}", flush=True)
    study.prepare()
    nodeset = study.bias_point()
    print(f"bias cell alone: VBIAS {nodeset['vbias']:.6f} V", flush=True)

    def evaluate(cc):
        with ThreadPoolExecutor(options.jobs) as pool:
            pair = list(pool.map(lambda edge: study.run(cc, edge), EDGES))
        for item in pair:
            print(run_line(item), flush=True)
        return worst_run(pair).peak.value

    if options.cc:
        values = [spice_number(value) for value in options.cc]
        results = {cc: evaluate(cc) for cc in values}
        low, high = budget(results)
    else:
        results, low, high = search(evaluate, spice_number(options.top),
                                    spice_number(options.resolution))
    if high is None:
        raise BudgetError(f"no Cc run is over {LIMIT:g} V, the largest being"
                          f" {femto(max(results))}, so the budget is not bracketed")
    print(f"budget {femto(low)}: lv_max {results[low]:.6f} V, and {results[high]:.6f} V at"
          f" {femto(high)}")
    return low, high


def main(argv=None):
    try:
        run(sys.argv[1:] if argv is None else argv)
    except BenchError as error:
        print(f"coupling: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
