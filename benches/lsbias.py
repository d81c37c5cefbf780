import argparse
import math
import re
import sys
import time as clock
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from stress import (environment, log_writer, nets_of, off_limit, pwl, signoff_corner,  # noqa: E402
                    title)
from stresslib import (BenchError, ConvergenceError, instance_line, kit_subckts,  # noqa: E402
                       lv_devices, netlist_cell, run_batch, run_from_operating_point,
                       run_ngspice, spice_number)

ROOT = Path(__file__).resolve().parents[1]
RAMP_STEPS = 50
# time step after an edge of A, as (window, step) in edge durations
EDGE_GUARDS = ((10, 0.05), (250, 0.5))
STEP_FACTORS = (1.0, 0.7, 0.5)
DECAP_NAMES = ("vbias_op_v", "impedance_real", "impedance_imag")
OFF_WATCHED = ("vbias", "x1.int1", "x1.int2", "i(vbiasq)")


@dataclass
class Plan:
    name: str
    up: float
    rest_low: float
    stop: float
    vdd: list
    vddq: list
    a: list = field(default_factory=lambda: [(0.0, 0.0)])
    rest_high: float | None = None
    guards: list = field(default_factory=list)

    def guard_points(self):
        """Breakpoints that bound the time step on ramps and edges."""
        times = set()
        for start, stop, step in self.guards:
            count = int(math.ceil((stop - start) / step - 1e-6))
            times.update(round(start + index * step, 18) for index in range(count + 1))
        return [(time, index % 2 * 1e-3) for index, time in enumerate(sorted(times))]


def plans(vdd, vddq, ramp, delay, settle, hold, after, edge):
    """The three power-up orders. Only the first switches A, up and then down, on every load."""
    def supply(level, start):
        return [(0.0, 0.0)] + ([(start, 0.0)] if start else []) + [(start + ramp, level)]

    def ramp_guard(start):
        return (start, start + ramp, ramp / RAMP_STEPS)

    rest_high = settle + edge + hold
    together = Plan("together", ramp, settle, rest_high + edge + after,
                    supply(vdd, 0.0), supply(vddq, 0.0), rest_high=rest_high,
                    a=[(0.0, 0.0), (settle, 0.0), (settle + edge, vdd), (rest_high, vdd),
                       (rest_high + edge, 0.0)],
                    guards=[ramp_guard(0.0)])
    for start in (settle, rest_high):
        for window, step in EDGE_GUARDS:
            together.guards.append((start, start + window * edge, step * edge))
    vdd_first = Plan("vdd_first", delay + ramp, settle, settle, supply(vdd, 0.0),
                     supply(vddq, delay), guards=[ramp_guard(0.0), ramp_guard(delay)])
    vddq_first = Plan("vddq_first", delay + ramp, settle, settle, supply(vdd, delay),
                      supply(vddq, 0.0), guards=[ramp_guard(0.0), ramp_guard(delay)])
    return {plan.name: plan for plan in (together, vdd_first, vddq_first)}


# measurement

def covered(waves, name, start, stop):
    if name not in waves:
        raise BenchError(f"{name} is missing from the results")
    time = waves["time"]
    if time[0] > start or time[-1] < stop * (1 - 1e-12):
        raise BenchError(f"the results do not cover {start * 1e6:g} to {stop * 1e6:g} us")
    return time, waves[name]


def span(waves, name, start, stop):
    """Times and values of one vector from start to stop, which the results must cover."""
    time, wave = covered(waves, name, start, stop)
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise BenchError(f"no time points between {start * 1e6:g} and {stop * 1e6:g} us")
    return time[inside], wave[inside]


def value_at(waves, name, when):
    time, wave = covered(waves, name, when, when)
    return float(np.interp(when, time, wave))


def still(waves, name, end, window, tolerance):
    """Largest move of a vector from its value at end over the window before it, which must
    stay under tolerance for that value to count as at rest."""
    _, wave = span(waves, name, end - window, end)
    move = float(np.abs(wave - value_at(waves, name, end)).max())
    if not move < tolerance:
        unit = "A" if name.startswith("i(") else "V"
        raise BenchError(f"{name} moves by {move:.4g} {unit} in the {window * 1e6:g} us before"
                         f" {end * 1e6:g} us, not under {tolerance:.4g} {unit}, so it is not at"
                         " rest")
    return move


def settling_time(waves, name, start, stop, final, band):
    """Time after start from which a vector stays within band of final, up to stop."""
    time, wave = span(waves, name, start, stop)
    away = np.abs(wave - final) - band
    outside = np.nonzero(away > 0)[0]
    if not len(outside):
        return 0.0
    last = outside[-1]
    if last + 1 == len(wave):
        raise BenchError(f"{name} is still {away[-1] + band:.4g} from {final:.6g} at"
                         f" {stop * 1e6:g} us")
    # the crossing into the band, between the last point outside it and the next
    fraction = away[last] / (away[last] - away[last + 1])
    return float(time[last] + fraction * (time[last + 1] - time[last]) - start)


def dip(waves, name, start, stop, rest):
    """How far a vector falls below its rest value between start and stop."""
    _, wave = span(waves, name, start, stop)
    return rest - float(wave.min())


def peak_charge(waves, name, start, stop):
    """Peak of the running integral of a current from start."""
    time, current = span(waves, name, start, stop)
    charge = np.concatenate([[0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)])
    return float(charge.max())


def total_charge(waves, name, start, stop):
    time, current = span(waves, name, start, stop)
    return float(np.trapezoid(current, time))


def largest(values):
    """The name and value of the greatest of several figures."""
    if not values:
        raise BenchError("no values to compare")
    name = max(values, key=values.get)
    return name, values[name]


def check_outputs(waves, names, when, high, vddq):
    """Every load's X must sit at the level of A."""
    for name in names:
        level = value_at(waves, name, when)
        if (high and level < 0.9 * vddq) or (not high and level > 0.1 * vddq):
            raise BenchError(f"{name} is {level:.3f} V at {when * 1e6:g} us with A"
                             f" {'high' if high else 'low'}, so the load does not follow A")


def capacitance(impedance, frequency):
    """Capacitance of the admittance of an impedance at a frequency."""
    if not impedance or not frequency > 0:
        raise BenchError(f"no capacitance from an impedance of {impedance} at {frequency} Hz")
    farads = (1 / impedance).imag / (2 * math.pi * frequency)
    if not farads > 0:
        raise BenchError(f"the admittance on VBIAS is not capacitive: {1 / impedance:.4g} S")
    return farads


def printed(text, names):
    """Values that ngspice printed as 'name = number', each exactly once."""
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text,
                           re.MULTILINE | re.IGNORECASE)
        if len(found) != 1:
            raise BenchError(f"ngspice printed {name} {len(found)} times, not once")
        values[name] = spice_number(found[0])
        if not math.isfinite(values[name]):
            raise BenchError(f"ngspice printed {name} as {found[0]}")
    return values


@dataclass
class Rest:
    vbias: float
    int1: float
    int2: float
    current: float
    vbias_high: float
    moves: dict


def rest(waves, plan, window, tolerance, current_tolerance):
    """VBIAS, INT1 and the bias cell's VDDQ current at rest with A low, and INT2 and VBIAS at
    rest with A high, each still over the window before it."""
    moves = {}
    for name, end, limit in (("vbias", plan.rest_low, tolerance),
                             ("x1.int1", plan.rest_low, tolerance),
                             ("i(vbiasq)", plan.rest_low, current_tolerance),
                             ("x1.int2", plan.rest_high, tolerance),
                             ("vbias", plan.rest_high, tolerance)):
        moves[f"{name} at {end * 1e6:g} us"] = still(waves, name, end, window, limit)
    return Rest(value_at(waves, "vbias", plan.rest_low), value_at(waves, "x1.int1", plan.rest_low),
                value_at(waves, "x1.int2", plan.rest_high),
                -value_at(waves, "i(vbiasq)", plan.rest_low),
                value_at(waves, "vbias", plan.rest_high), moves)


@dataclass
class Off:
    vbias: float
    int1: float
    int2: float
    current: float
    moves: dict


def vdd_off_rest(waves, hold, tolerance, current_tolerance):
    """VBIAS, INT1, INT2 and the bias cell's VDDQ current at the operating point with VDD off,
    the first point of a transient without uic, each still over the hold that follows."""
    if "time" not in waves or waves["time"][0] != 0.0:
        raise BenchError("the VDD-off results do not start at the operating point")
    values = {}
    moves = {}
    for name in OFF_WATCHED:
        limit, unit = (current_tolerance, "A") if name.startswith("i(") else (tolerance, "V")
        time, wave = covered(waves, name, 0.0, hold)
        wave = wave[time <= hold * (1 + 1e-9)]
        values[name] = float(wave[0])
        moves[name] = float(np.abs(wave - wave[0]).max())
        if not moves[name] < limit:
            raise BenchError(f"{name} moves by {moves[name]:.4g} {unit} in the first"
                             f" {hold * 1e6:g} us from the operating point with VDD off, not"
                             f" under {limit:.4g} {unit}, so it is not at rest")
    return Off(values["vbias"], values["x1.int1"], values["x1.int2"], -values["i(vbiasq)"],
               moves)


def startups(runs, band, window, tolerance):
    """Final VBIAS and start-up time of each power-up order; runs maps order to (plan, waves)."""
    finals = {}
    times = {}
    for name, (plan, waves) in runs.items():
        still(waves, "vbias", plan.rest_low, window, tolerance)
        finals[name] = value_at(waves, "vbias", plan.rest_low)
        times[name] = settling_time(waves, "vbias", plan.up, plan.rest_low, finals[name], band)
    return finals, times


def droops(waves, plan, at_rest):
    """Dip of VBIAS after A rises and after A falls, and the peak charge into the first load."""
    dips = {"rise": dip(waves, "vbias", plan.rest_low, plan.rest_high, at_rest.vbias),
            "fall": dip(waves, "vbias", plan.rest_high, plan.stop, at_rest.vbias_high)}
    charges = {"rise": peak_charge(waves, "i(vprobe)", plan.rest_low, plan.rest_high),
               "fall": peak_charge(waves, "i(vprobe)", plan.rest_high, plan.stop)}
    return dips, charges


def check_loads(runs, outputs, vddq):
    for plan, waves in runs.values():
        check_outputs(waves, outputs, plan.rest_low, False, vddq)
        if plan.rest_high is not None:
            check_outputs(waves, outputs, plan.rest_high, True, vddq)
            check_outputs(waves, outputs, plan.stop, False, vddq)


# decks

@dataclass
class Bench:
    header: Path
    netlist: Path
    cell: str
    load: Path
    load_cell: str
    loads: int
    load_cap: float
    spiceinit: Path
    options: str
    frequency: float
    edge: float

    def prepare(self):
        kit = kit_subckts(self.header)
        bias_subckts, bias = netlist_cell(self.netlist, self.cell)
        load_subckts, load = netlist_cell(self.load, self.load_cell)
        shared = sorted(set(bias_subckts) & set(load_subckts))
        if shared:
            raise BenchError(f"{self.netlist} and {self.load} both define {', '.join(shared)}")
        missing = [net for net in ("int1", "int2") if net not in nets_of(load)]
        if missing:
            raise BenchError(f"{self.load_cell} in {self.load} has no net"
                             f" {', '.join(missing).upper()}")

        # every instance must be a kit device or a subcircuit of its own netlist
        bias_nets = {"vbias": "vbias", "vdd": "vdd", "vddq": "biasq", "vss": "0"}
        lv_devices(bias_subckts, self.cell, "xbias", bias_nets, kit)
        self.bias_line = instance_line("xbias", bias, bias_nets)
        self.decap_line = instance_line("xbias", bias, bias_nets | {"vddq": "vddq"})
        self.outputs = [f"out{number}" for number in range(1, self.loads + 1)]
        # the first load takes VBIAS through a 0 V source, which measures its charge
        load_nets = [{"a": "a", "vbias": "vbias_probe" if number == 1 else "vbias", "x": output,
                      "vdd": "vdd", "vddq": "vddq", "vss": "0"}
                     for number, output in enumerate(self.outputs, 1)]
        lv_devices(load_subckts, self.load_cell, "x1", load_nets[0], kit)
        self.load_lines = [instance_line(f"x{number}", load, nets)
                           for number, nets in enumerate(load_nets, 1)]
        return self

    def includes(self):
        return [f".include {self.header.resolve()}", f".include {self.netlist.resolve()}"]

    def cells(self):
        return ["* bias cell and loads",
                self.bias_line,
                "vprobe vbias vbias_probe 0",
                *self.load_lines,
                *[f"c{output} {output} 0 {self.load_cap:.6g}" for output in self.outputs],
                ""]

    def option_lines(self):
        return [f".option {self.options.strip()}"] if self.options.strip() else []

    def deck(self, plan, corner, max_step):
        text = [f"* lsbias {plan.name} at {corner}", *self.includes(),
                f".include {self.load.resolve()}",
                "",
                "* supplies, the bias cell on its own VDDQ source",
                f"vvdd vdd 0 pwl {pwl(plan.vdd)}",
                f"vvddq vddq 0 pwl {pwl(plan.vddq)}",
                f"vbiasq biasq 0 pwl {pwl(plan.vddq)}",
                f"va a 0 pwl {pwl(plan.a)}",
                "",
                "* breakpoints that bound the time step on ramps and edges",
                f"vguard guard 0 pwl {pwl(plan.guard_points())}",
                "",
                *self.cells(),
                ".save v(vbias) v(x1.int1) v(x1.int2) i(vbiasq) i(vprobe) v(a) v(vdd) v(vddq) "
                + " ".join(f"v({name})" for name in self.outputs),
                *self.option_lines(),
                f".tran {self.edge:.6g} {plan.stop:.15g} 0 {max_step:.6g}", ".end"]
        return "\n".join(text) + "\n"

    def off_deck(self, corner, vddq, hold):
        # at -40 C the chain settles through picoamperes and a transient from a powered state
        # would take milliseconds, so the hold starts from the DC operating point (no uic)
        return "\n".join([
            f"* lsbias vdd_off at {corner}", *self.includes(),
            f".include {self.load.resolve()}",
            "",
            "* VDD and A at 0 V, VDDQ up, the bias cell on its own VDDQ source",
            "vvdd vdd 0 0",
            f"vvddq vddq 0 {vddq:.6g}",
            f"vbiasq biasq 0 {vddq:.6g}",
            "va a 0 0",
            "",
            *self.cells(),
            ".save v(vbias) v(x1.int1) v(x1.int2) i(vbiasq)",
            *self.option_lines(),
            f".tran {hold / 100:.6g} {hold:.6g} 0 {hold / 100:.6g}", ".end"]) + "\n"

    def decap_deck(self, corner, vdd, vddq):
        return "\n".join([
            f"* lsbias decap at {corner}", *self.includes(),
            "",
            "* supplies as AC ground, 1 A into VBIAS",
            f"vvdd vdd 0 {vdd:.6g}",
            f"vvddq vddq 0 {vddq:.6g}",
            self.decap_line,
            "iprobe 0 vbias dc 0 ac 1",
            "",
            ".control",
            "op",
            "let vbias_op_v = v(vbias)",
            "print vbias_op_v",
            f"ac lin 1 {self.frequency:.6g} {self.frequency:.6g}",
            "let impedance_real = real(v(vbias))",
            "let impedance_imag = imag(v(vbias))",
            "print impedance_real impedance_imag",
            ".endc",
            ".end"]) + "\n"

    def simulate(self, plan, folder, corner, max_step, note):
        deck = folder / f"lsbias_{plan.name}.sp"
        # ngspice stalled on the chain's inner nodes in eight-load decks with some step limits
        # and ran through with others, so a stalled run is tried again with smaller steps
        for count, factor in enumerate(STEP_FACTORS):
            deck.write_text(self.deck(plan, corner, max_step * factor))
            try:
                return run_ngspice(deck, folder, self.spiceinit, stop_time=plan.stop)
            except ConvergenceError as error:
                if count + 1 == len(STEP_FACTORS):
                    raise
                log = folder / f"lsbias_{plan.name}.log"
                log.rename(folder / f"lsbias_{plan.name}_run{count + 1}.log")
                note(f"{plan.name}: {error}; running again with a maximum step of"
                     f" {max_step * STEP_FACTORS[count + 1] * 1e9:.4g} ns")

    def vdd_off(self, folder, corner, vddq, hold):
        deck = folder / "lsbias_vdd_off.sp"
        deck.write_text(self.off_deck(corner, vddq, hold))
        return run_from_operating_point(deck, folder, self.spiceinit, hold, "with VDD off")

    def decap(self, folder, corner, vdd, vddq):
        deck = folder / "lsbias_decap.sp"
        deck.write_text(self.decap_deck(corner, vdd, vddq))
        values = printed(run_batch(deck, folder, self.spiceinit), DECAP_NAMES)
        impedance = complex(values["impedance_real"], values["impedance_imag"])
        return values["vbias_op_v"], capacitance(impedance, self.frequency)


def figure_line(name, value):
    digits = {"_v": 6, "_na": 4, "_us": 4, "_ff": 3, "_fc": 4, "_ratio": 6}
    places = next(count for suffix, count in digits.items() if name.endswith(suffix))
    return f"{name} = {value:.{places}f}"


def arguments(argv):
    parser = argparse.ArgumentParser(description="VBIAS of a bias cell with its LSUP loads")
    parser.add_argument("--load", type=Path, required=True)
    parser.add_argument("--load-cell", default="LSUP_X1")
    parser.add_argument("--cell", default="LSBIAS_X1")
    parser.add_argument("--loads", type=int, default=8)
    parser.add_argument("--load-cap", default="10f")
    parser.add_argument("--ramp", default="1u")
    parser.add_argument("--delay", default="20u")
    parser.add_argument("--settle", default="200u")
    parser.add_argument("--hold", default="100u")
    parser.add_argument("--after", default="50u")
    parser.add_argument("--edge", default="20p")
    parser.add_argument("--band", default="50m")
    parser.add_argument("--still-window", default="50u")
    parser.add_argument("--still-tolerance", default="1m")
    parser.add_argument("--still-current", default="1n")
    parser.add_argument("--off-hold", default="5u")
    parser.add_argument("--frequency", default="10meg")
    parser.add_argument("--hold-steps", type=int, default=2000)
    parser.add_argument("--spiceinit", type=Path, default=ROOT / ".spiceinit")
    parser.add_argument("--spice-options", default="method=gear")
    return parser.parse_args(argv)


def run(argv):
    options = arguments(argv)
    folder, vdd, vddq, corner = signoff_corner()
    (ramp, delay, settle, hold, after, edge, band, window, tolerance, current_tolerance,
     off_hold) = (spice_number(value) for value in (
        options.ramp, options.delay, options.settle, options.hold, options.after, options.edge,
        options.band, options.still_window, options.still_tolerance, options.still_current,
        options.off_hold))
    if options.loads < 1 or options.hold_steps < 1:
        raise BenchError("--loads and --hold-steps must be at least 1")
    if not off_hold > 0:
        raise BenchError("--off-hold must be longer than 0")
    if settle < delay + ramp + window or min(hold, after) < window:
        raise BenchError("--settle must leave the still window after both supplies are up, and"
                         " --hold and --after must each be as long as the window")

    note = log_writer(folder / "lsbias.log")

    def record(name, value):
        note(figure_line(name, value))

    bench = Bench(Path(environment("SIGNOFF_HEADER")), Path(environment("SIGNOFF_NETLIST")),
                  options.cell, options.load, options.load_cell, options.loads,
                  spice_number(options.load_cap), options.spiceinit, options.spice_options,
                  spice_number(options.frequency), edge)
    note(f"bias bench of {options.cell} at {corner}, VDD {vdd:g} V, VDDQ {vddq:g} V,"
         f" {options.loads} {options.load_cell} loads")
    note(f"bias netlist {bench.netlist} {title(bench.netlist)}")
    note(f"load netlist {bench.load} {title(bench.load)}")
    bench.prepare()

    started = clock.monotonic()
    max_step = settle / options.hold_steps
    runs = {}
    for name, plan in plans(vdd, vddq, ramp, delay, settle, hold, after, edge).items():
        runs[name] = plan, bench.simulate(plan, folder, corner, max_step, note)
        note(f"{name}: {plan.stop * 1e6:g} us, {len(runs[name][1]['time'])} points,"
             f" both supplies up at {plan.up * 1e6:g} us")

    check_loads(runs, bench.outputs, vddq)
    plan, waves = runs["together"]
    at_rest = rest(waves, plan, window, tolerance, current_tolerance)
    note(f"largest moves in the {window * 1e6:g} us before each rest: "
         + ", ".join(f"{name} {move:.3g}" for name, move in at_rest.moves.items()))
    finals, times = startups(runs, band, window, tolerance)
    dips, charges = droops(waves, plan, at_rest)
    latest, startup = largest(times)
    worse, droop = largest(dips)

    # quantities for the hand comparisons of studies/lsbias_bench
    note(f"loads = {options.loads}")
    for name, value in (("vdd_v", vdd), ("vddq_v", vddq), ("band_v", band),
                        ("vbias_up_v", value_at(waves, "vbias", plan.up))):
        record(name, value)
    for name in runs:
        record(f"vbias_final_{name}_v", finals[name])
        record(f"startup_{name}_us", times[name] * 1e6)
    for name in dips:
        record(f"droop_{name}_v", dips[name])
        record(f"charge_{name}_fc", charges[name] * 1e15)
    startup_charge = 0.0
    if times["together"] > 0:
        startup_charge = total_charge(waves, "i(vprobe)", plan.up, plan.up + times["together"])
    record("charge_startup_fc", startup_charge * 1e15)
    note(f"simulation time {clock.monotonic() - started:.1f} s")

    # the capacitance counts as at rest only where the cell alone rests where it did with loads
    vbias_op, decap = bench.decap(folder, corner, vdd, vddq)
    record("vbias_op_v", vbias_op)
    offset = vbias_op - at_rest.vbias
    note(f"decap deck: VBIAS of {options.cell} alone at its operating point is"
         f" {offset * 1e3:+.3f} mV from the rest with {options.loads} loads")
    if not abs(offset) < tolerance:
        raise BenchError(f"VBIAS of {options.cell} alone rests {offset * 1e3:+.3f} mV from its"
                         f" rest with the loads, not within {tolerance * 1e3:g} mV")
    note(f"latest start-up {latest}, worse droop A {'rising' if worse == 'rise' else 'falling'}")

    # VDD off, VDDQ up
    off = vdd_off_rest(bench.vdd_off(folder, corner, vddq, off_hold), off_hold, tolerance,
                       current_tolerance)
    note(f"VDD off: operating point VBIAS {off.vbias:.6f} V, INT1 {off.int1:.6f} V,"
         f" INT2 {off.int2:.6f} V; largest moves in the first {off_hold * 1e6:g} us: "
         + ", ".join(f"{name} {move:.3g}" for name, move in off.moves.items()))
    limit = off_limit(at_rest.current)
    note(f"current from VDDQ into {options.cell}: {off.current * 1e9:.4f} nA with VDD off,"
         f" {at_rest.current * 1e9:.4f} nA with both supplies up, limit {limit * 1e9:.4f} nA")

    figures = [("int_v", at_rest.int1), ("int_v", at_rest.int2), ("vbias_v", at_rest.vbias),
               ("i_static_na", at_rest.current * 1e9), ("i_vdd_off_na", off.current * 1e9),
               ("off_current_ratio", abs(off.current) / limit),
               ("startup_us", startup * 1e6), ("droop_v", droop), ("decap_ff", decap * 1e15)]
    note()
    for name, value in figures:
        record(name, value)
    print(f"lsbias {options.cell} at {corner}, log {folder / 'lsbias.log'}", file=sys.stderr)
    return figures


def main(argv=None):
    try:
        figures = run(sys.argv[1:] if argv is None else argv)
    except BenchError as error:
        print(f"lsbias: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(figure_line(name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
