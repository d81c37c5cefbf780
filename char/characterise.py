import argparse
import itertools
import os
import re
import sys
import time as clock
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT / "benches"))

import liberty  # noqa: E402
from measure import MeasureError, edge, integral, printed, slowest  # noqa: E402
from stresslib import BenchError, netlist_cell, read_raw, run_batch  # noqa: E402

MODELS = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models"
LIMITS = ROOT / "signoff" / "ucross.limits.toml"
CELLS = HERE / "cells.toml"
GROUND = "VSS"
# the kit's thresholds: delay at 50 percent, slew from 20 to 80 percent
THRESHOLDS = (0.2, 0.5, 0.8)
EDGE_START = 0.1e-9
OPTIONS = "method=gear reltol=1e-3 trtol=0.15 klu"
LIBERTY_CORNERS = ("typ_1p20V_3p30V_25C", "slow_1p08V_3p00V_125C")
AC_FREQUENCY = 1e6


class CharError(Exception):
    pass


@dataclass
class Corner:
    name: str
    process: str
    temp: float
    supplies: dict
    res: str = "typ"
    cap: str = "typ"

    def header(self):
        diode = self.process if self.process in ("tt", "ss", "ff") else "tt"
        lines = [f".lib {MODELS}/cornerMOSlv.lib mos_{self.process}",
                 f".lib {MODELS}/cornerMOShv.lib mos_{self.process}",
                 f".lib {MODELS}/cornerRES.lib res_{self.res}",
                 f".lib {MODELS}/cornerCAP.lib cap_{self.cap}",
                 f".lib {MODELS}/cornerHBT.lib hbt_typ",
                 f".lib {MODELS}/cornerDIO.lib dio_{diode}",
                 f".temp {self.temp:g}"]
        return [os.path.expandvars(line) for line in lines]


def read_corners(path=LIMITS):
    """Every corner of the locked limits, with VDD and each named supply of its params."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CharError(f"cannot read corners from {path}: {error}") from None
    corners = {}
    for entry in data.get("corner", []):
        supplies = {"VDD": float(entry["vdd"])}
        supplies.update({name.upper(): float(value)
                         for name, value in entry.get("params", {}).items()})
        corners[entry["name"]] = Corner(entry["name"], entry["process"], float(entry["temp"]),
                                        supplies, entry.get("res", "typ"), entry.get("cap", "typ"))
    if not corners:
        raise CharError(f"{path} holds no corner")
    return corners


@dataclass
class Grid:
    slews: list
    loads: list


@dataclass
class Pin:
    name: str
    direction: str
    power: str
    function: str | None = None
    bias: bool = False


@dataclass
class Cell:
    name: str
    pins: dict
    footprint: str
    ports: list = field(default_factory=list)
    level_shifter: str | None = None
    input_range: str | None = None
    output_range: str | None = None
    fixture: str | None = None
    window: float = 10e-9
    grid: Grid | None = None
    inner: list = field(default_factory=list)
    rails_only: list = field(default_factory=list)

    @property
    def inputs(self):
        return [pin for pin in self.pins.values() if pin.direction == "input" and not pin.bias]

    @property
    def biases(self):
        return [pin for pin in self.pins.values() if pin.bias]

    @property
    def outputs(self):
        return [pin for pin in self.pins.values() if pin.direction == "output"]

    @property
    def supplies(self):
        return [port for port in self.ports if port.upper() not in self.pins and
                port.upper() != GROUND]


def grid_values(entry, key, unit, label):
    values = entry.get(key)
    if values is None:
        raise CharError(f"{label} gives no {key}")
    if (not isinstance(values, list) or not values or
            any(isinstance(value, bool) or not isinstance(value, (int, float)) for value in values)):
        raise CharError(f"{label} gives {key} as {values!r}, not a list of numbers")
    if values[0] <= 0 or any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise CharError(f"{label} gives {key} {values}, which does not rise from above zero")
    return [float(value) * unit for value in values]


def read_grid(entry, label):
    if not isinstance(entry, dict):
        raise CharError(f"{label} is {entry!r}, not a table")
    unknown = sorted(set(entry) - {"slew", "load"})
    if unknown:
        raise CharError(f"{label} gives {', '.join(unknown)}, which is neither slew nor load")
    return Grid(grid_values(entry, "slew", 1e-9, label), grid_values(entry, "load", 1e-12, label))


def read_cells(path=CELLS):
    """The shared grid's slews and loads, and every described cell."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CharError(f"cannot read {path}: {error}") from None
    if "grid" not in data:
        raise CharError(f"{path} gives no grid")
    shared = read_grid(data["grid"], f"the grid of {Path(path).name}")
    cells = {}
    for name, entry in data.get("cell", {}).items():
        pins = {pin: Pin(pin, value["direction"], value["power"], value.get("function"),
                         value.get("bias", False))
                for pin, value in entry["pin"].items()}
        own = read_grid(entry["grid"], f"the grid of {name}") if "grid" in entry else None
        rails = entry.get("rails_only", [])
        if not isinstance(rails, list) or not all(isinstance(rail, str) for rail in rails):
            raise CharError(f"rails_only of {name} must be a list of supply names")
        cells[name] = Cell(name, pins, entry["footprint"], [], entry.get("level_shifter"),
                           entry.get("input_voltage_range"), entry.get("output_voltage_range"),
                           entry.get("fixture"), entry.get("window_ns", 10) * 1e-9, own,
                           rails_only=rails)
    return shared.slews, shared.loads, cells


# logic

def evaluate(function, values):
    """Value of a Liberty function for input values (pin to 0 or 1)."""
    text = function.replace("+", "|").replace("*", "&")
    text = re.sub(r"(?<=[\w)])\s+(?=[\w(!])", "&", text.strip())
    for token in re.findall(r"[A-Za-z_]\w*", text):
        if token not in values:
            raise CharError(f"function {function!r} names {token}, which is no input")
    python = re.sub(r"[A-Za-z_]\w*", lambda match: str(values[match.group(0)]), text)
    python = python.replace("!", "1^")
    if not re.fullmatch(r"[01&|^() ]+", python):
        raise CharError(f"cannot read function {function!r}")
    return eval(python) & 1


def side_states(function, related, inputs):
    """Every assignment of the other inputs under which the output follows related, with the
    sense of the output when related rises."""
    others = [pin for pin in inputs if pin != related]
    states = []
    for levels in itertools.product((0, 1), repeat=len(others)):
        values = dict(zip(others, levels))
        low = evaluate(function, values | {related: 0})
        high = evaluate(function, values | {related: 1})
        if low != high:
            states.append((values, bool(high)))
    if not states:
        raise CharError(f"the output of {function!r} never follows {related}")
    return states


# decks

def node(pin, index):
    return f"{pin.lower()}_{index}"


def supply_node(supply, index=None):
    return supply.lower() if index is None else f"{supply.lower()}_{index}"


def instance(name, cell, nets):
    missing = [port for port in cell.ports if port.upper() not in nets]
    if missing:
        raise CharError(f"{cell.name} has port {', '.join(missing)} with no net in the deck")
    return " ".join([name] + [nets[port.upper()] for port in cell.ports] + [cell.name])


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6g} {value:.6g}" for time, value in points) + ")"


def ramp(start_level, end_level, slew):
    duration = slew / (THRESHOLDS[2] - THRESHOLDS[0])
    return [(0.0, start_level), (EDGE_START, start_level), (EDGE_START + duration, end_level),
            (1.0, end_level)]


@dataclass
class Copy:
    index: int
    inputs: dict
    load: float = 0.0
    state: dict = field(default_factory=dict)
    slew: float = 0.0


class Deck:
    """One ngspice deck of many copies of a cell, each metered on its own supplies."""

    def __init__(self, title, cell, corner, netlists, fixture):
        self.cell = cell
        self.corner = corner
        self.fixture = fixture
        self.lines = [f"* {title}", *corner.header()]
        self.lines += [".param " + " ".join(f"{name.lower()}={value:g}"
                                             for name, value in corner.supplies.items())]
        self.lines += [f".include {Path(path).resolve()}" for path in netlists]
        self.lines += ["", "* supplies", f"v{GROUND.lower()} {GROUND.lower()} 0 0"]
        for supply in cell.supplies:
            self.lines.append(f"v{supply.lower()} {supply_node(supply)} 0 {self.level(supply)}")
        if cell.biases:
            # the fixture's supplies are its own, so that its current is not the cell's
            self.lines += [f"vfix{supply.lower()} fix{supply.lower()} 0 {self.level(supply)}"
                           for supply in fixture.supplies]

    def level(self, supply):
        if supply.upper() not in self.corner.supplies:
            raise CharError(f"corner {self.corner.name} gives no voltage for {supply}")
        return f"{self.corner.supplies[supply.upper()]:g}"

    def add(self, copy, sources, bias=None):
        """A copy of the cell; sources maps each input to its source text, bias names an ideal
        source for the bias pins in place of the fixture."""
        index = copy.index
        nets = {GROUND: GROUND.lower()}
        self.lines += ["", f"* copy {index}"]
        for supply in self.cell.supplies:
            self.lines.append(f"vm{supply.lower()}_{index} {supply_node(supply)}"
                              f" {supply_node(supply, index)} 0")
            nets[supply.upper()] = supply_node(supply, index)
        for pin in self.cell.pins.values():
            nets[pin.name] = node(pin.name, index)
        for pin, text in sources.items():
            self.lines.append(f"v{pin.lower()}_{index} {node(pin, index)} 0 {text}")
        for pin in self.cell.biases:
            if bias:
                self.lines.append(f"v{pin.name.lower()}_{index} {node(pin.name, index)} 0 {bias}")
                continue
            fixture_nets = {GROUND: GROUND.lower(), pin.name: node(pin.name, index)}
            fixture_nets.update({supply.upper(): f"fix{supply.lower()}"
                                 for supply in self.fixture.supplies})
            self.lines.append(instance(f"xfix_{index}", self.fixture, fixture_nets))
        self.lines.append(instance(f"xdut_{index}", self.cell, nets))
        for pin in self.cell.outputs:
            if copy.load:
                self.lines.append(f"cl_{index} {node(pin.name, index)} 0 {copy.load:g}")

    def text(self, control):
        return "\n".join(self.lines + ["", f".option {OPTIONS}", ".control", *control, "quit",
                                       ".endc", ".end"]) + "\n"


def arc_deck(cell, corner, netlists, fixture, output, related, slews, loads, rests):
    """Both edges of one arc at every grid point and side state, each copy starting from the rest
    of its input state. rests maps each input state, as a tuple of (pin, level), to the voltage
    of every inner net of the cell and its fixture at rest."""
    inputs = [pin.name for pin in cell.inputs]
    states = side_states(output.function, related, inputs)
    vin = corner.supplies[cell.pins[related].power]
    deck = Deck(f"{cell.name} {related} to {output.name}, {corner.name}", cell, corner, netlists,
                fixture)
    copies = []
    nodeset = []
    for start in (0, 1):
        for state, _ in states:
            for slew in slews:
                for load in loads:
                    copy = Copy(len(copies), state | {related: start}, load, state, slew)
                    sources = {pin: f"{corner.supplies[cell.pins[pin].power] * level:g}"
                               for pin, level in state.items()}
                    sources[related] = pwl(ramp(start * vin, (1 - start) * vin, slew))
                    deck.add(copy, sources)
                    copies.append(copy)
                    rest = rests[tuple(sorted(copy.inputs.items()))]
                    nodeset += [f"v({prefix}_{copy.index}.{net})={value:.6g}"
                                for (prefix, net), value in rest.items()]
    # a cold start of many copies at once fails to converge, so each starts from its own rest
    deck.lines += ["", *(f".nodeset {item}" for item in nodeset)]
    stop = round((EDGE_START + max(slews) / (THRESHOLDS[2] - THRESHOLDS[0]) + cell.window) * 1e12)
    stop *= 1e-12
    saves = []
    for copy in copies:
        saves += [f"v({node(related, copy.index)})", f"v({node(output.name, copy.index)})",
                  f"i(v{related.lower()}_{copy.index})"]
        saves += [f"i(vm{supply.lower()}_{copy.index})" for supply in cell.supplies]
    maximum = cell.window / 200
    control = ["save " + " ".join(saves),
               f"tran {maximum / 10:.4g} {stop:.12g} 0 {maximum:.4g}",
               "write arc.raw"]
    return deck.text(control), copies, stop


REST_NET = re.compile(r"^(xdut|xfix)_(\d+)\.([a-z0-9_]+)\s*=\s*(\S+)\s*$", re.IGNORECASE)


def rest_nets(text, index, required=True):
    """Inner nets of copy index of the cell and its fixture, from a print of every vector. A cell
    and fixture without inner nets print none, and are read with required False."""
    nets = {}
    for line in text.splitlines():
        match = REST_NET.match(line)
        if match and int(match.group(2)) == index:
            key = (match.group(1).lower(), match.group(3).lower())
            try:
                nets[key] = float(match.group(4))
            except ValueError:
                raise CharError(f"{key[0]}_{index}.{key[1]} is printed as {match.group(4)!r}") from None
    if not nets and required:
        raise CharError(f"no inner net of copy {index} was printed")
    return nets


def static_deck(cell, corner, netlists, fixture):
    """Each input state at rest: every supply's current and inner net, and the capacitance of
    the bias pins at the operating point that the fixture gives them."""
    inputs = [pin.name for pin in cell.inputs]
    deck = Deck(f"{cell.name} at rest, {corner.name}", cell, corner, netlists, fixture)
    states = [dict(zip(inputs, levels)) for levels in itertools.product((0, 1), repeat=len(inputs))]
    control = ["op"]
    for index, state in enumerate(states):
        sources = {pin: f"{corner.supplies[cell.pins[pin].power] * level:g}"
                   for pin, level in state.items()}
        deck.add(Copy(index, state), sources)
        control += [f"let leak_{supply.lower()}_{index} = i(vm{supply.lower()}_{index})"
                    for supply in cell.supplies]
        control += [f"let leak_{pin.lower()}_{index} = i(v{pin.lower()}_{index})" for pin in inputs]
    names = [f"leak_{supply.lower()}_{index}" for index in range(len(states))
             for supply in cell.supplies]
    names += [f"leak_{pin.lower()}_{index}" for index in range(len(states)) for pin in inputs]
    probes = []
    for index, state in enumerate(states):
        if not cell.biases:
            break
        # an ideal source at the fixture's operating point, so that the charge is the pin's alone
        probe = len(states) + index
        sources = {pin: f"{corner.supplies[cell.pins[pin].power] * level:g}"
                   for pin, level in state.items()}
        deck.add(Copy(probe, state), sources, bias="dc 0 ac 1")
        for pin in cell.biases:
            control.append(f"let rest_{pin.name.lower()}_{index} = v({node(pin.name, index)})")
            probes.append((pin.name.lower(), index, probe))
    names += [f"rest_{pin}_{index}" for pin, index, _ in probes]
    control.append("print all")
    if probes:
        control += [f"alter v{pin}_{probe} dc = rest_{pin}_{index}" for pin, index, probe in probes]
        control.append(f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}")
        control += [f"let cap_{pin}_{index} = -imag(i(v{pin}_{probe})) / (2 * pi * {AC_FREQUENCY:g})"
                    for pin, index, probe in probes]
        capacitances = [f"cap_{pin}_{index}" for pin, index, _ in probes]
        control.append("print " + " ".join(capacitances))
        names += capacitances
    return deck.text(control), states, names


# figures

@dataclass
class Arc:
    related: str
    output: str
    sense: str
    tables: dict
    energy: dict


def arc_figures(cell, corner, output, related, copies, waves, stop, leakage):
    """Delay, slew and internal energy tables of one arc, each entry the slowest side state,
    and the charge that each copy's edge drew from the related input."""
    time = waves["time"]
    vin = corner.supplies[cell.pins[related].power]
    vout = corner.supplies[output.power]
    inputs = [pin.name for pin in cell.inputs]
    senses = {tuple(sorted(state.items())): high
              for state, high in side_states(output.function, related, inputs)}
    entries = {}
    charges = {"rise": [], "fall": []}
    for copy in copies:
        rising_in = copy.inputs[related] == 0
        rising_out = senses[tuple(sorted(copy.state.items()))] == rising_in
        label = f"{cell.name} {related} {'rise' if rising_in else 'fall'}, copy {copy.index}"
        a = wave(waves, f"{node(related, copy.index)}", label)
        x = wave(waves, f"{node(output.name, copy.index)}", label)
        try:
            delay, slew = edge(time, a, x, vin, vout, rising_in, rising_out, EDGE_START, stop,
                               THRESHOLDS)
        except MeasureError as error:
            raise CharError(f"{label} at {corner.name}: {error}") from None
        edge_time = EDGE_START + 0.5 * copy.slew / (THRESHOLDS[2] - THRESHOLDS[0])
        before = tuple(sorted(copy.inputs.items()))
        after = tuple(sorted((copy.inputs | {related: 1 - copy.inputs[related]}).items()))
        energy = {}
        for supply in cell.supplies:
            current = wave(waves, f"i(vm{supply.lower()}_{copy.index})", label)
            volts = corner.supplies[supply.upper()]
            drawn = volts * integral(time, current, 0.0, stop)
            rest = leakage[before][supply] * edge_time + leakage[after][supply] * (stop - edge_time)
            energy[supply] = drawn - rest
        # the load's charge comes from the output's own supply, and is not the cell's
        if rising_out:
            energy[output.power] -= copy.load * vout ** 2
        source = wave(waves, f"i(v{related.lower()}_{copy.index})", label)
        charges["rise" if rising_in else "fall"].append(abs(integral(time, source, 0.0, stop)) / vin)
        key = ("rise" if rising_out else "fall", copy.slew, copy.load)
        entries.setdefault(key, {})[copy.index] = (delay, slew, energy)
    tables = {}
    energies = {}
    for (direction, slew, load), found in entries.items():
        _, worst_delay = slowest({index: value[0] for index, value in found.items()})
        _, worst_slew = slowest({index: value[1] for index, value in found.items()})
        tables[(f"cell_{direction}", slew, load)] = worst_delay
        tables[(f"{direction}_transition", slew, load)] = worst_slew
        for supply in cell.supplies:
            energies[(supply, direction, slew, load)] = max(value[2][supply]
                                                            for value in found.values())
    unate = {high for high in senses.values()}
    sense = ("positive_unate" if unate == {True} else "negative_unate" if unate == {False}
             else "non_unate")
    return Arc(related, output.name, sense, tables, energies), charges


def wave(waves, name, label):
    if name.lower() not in waves:
        raise CharError(f"{label}: {name} is missing from the results")
    return waves[name.lower()]


def static_figures(cell, corner, states, values):
    """Leakage power of every supply in each input state, and the largest capacitance of each
    bias pin over the states."""
    leakage = {}
    for index, state in enumerate(states):
        powers = {supply: corner.supplies[supply.upper()] * values[f"leak_{supply.lower()}_{index}"]
                  for supply in cell.supplies}
        # gate leakage through a high input is drawn from the driver's supply, which is the
        # input's own; a source that drives current into the circuit reads negative
        for pin, level in state.items():
            power = cell.pins[pin].power
            powers[power] -= level * corner.supplies[power] * values[f"leak_{pin.lower()}_{index}"]
        leakage[tuple(sorted(state.items()))] = powers
    capacitance = {}
    for pin in cell.biases:
        found = {index: values[f"cap_{pin.name.lower()}_{index}"] for index in range(len(states))}
        _, capacitance[pin.name] = slowest(found)
        if capacitance[pin.name] <= 0:
            raise CharError(f"{cell.name} pin {pin.name} has a capacitance of"
                            f" {capacitance[pin.name]:.4g} F at {corner.name}")
    return leakage, capacitance


@dataclass
class Result:
    cell: Cell
    corner: Corner
    area: float
    leakage: dict
    bias_capacitance: dict
    charges: dict = field(default_factory=dict)
    arcs: list = field(default_factory=list)


def lef_area(path, name):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CharError(f"cannot read {path}: {error}") from None
    match = re.search(rf"MACRO\s+{name}\b.*?\bSIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text, re.S)
    if not match:
        raise CharError(f"{path} gives no SIZE of {name}")
    return float(match.group(1)) * float(match.group(2))


# runs

class Runner:
    def __init__(self, cells, slews, loads, netlists, lef, work, spiceinit, note):
        self.cells = cells
        self.slews = slews
        self.loads = loads
        self.netlists = Path(netlists)
        self.lef = Path(lef)
        self.work = Path(work)
        self.spiceinit = Path(spiceinit)
        self.note = note

    def netlist_files(self, cell):
        files = [self.netlists / f"{cell.name}.spice"]
        if cell.fixture:
            files.append(self.netlists / f"{cell.fixture}.spice")
        return files

    def folder(self, corner, cell, name):
        folder = self.work / corner.name / cell.name / name
        folder.mkdir(parents=True, exist_ok=True)
        return folder

    def run(self, folder, text):
        deck = folder / "deck.sp"
        deck.write_text(text)
        started = clock.monotonic()
        try:
            log = run_batch(deck, folder, self.spiceinit)
        except BenchError as error:
            raise CharError(str(error)) from None
        self.note(f"{folder.relative_to(self.work)}: {clock.monotonic() - started:.1f} s")
        return log

    def fixture(self, cell):
        return self.cells[cell.fixture] if cell.fixture else None

    def static(self, cell, corner):
        text, states, names = static_deck(cell, corner, self.netlist_files(cell), self.fixture(cell))
        log = self.run(self.folder(corner, cell, "static"), text)
        try:
            values = printed(log, names)
        except MeasureError as error:
            raise CharError(f"{cell.name} at rest, {corner.name}: {error}") from None
        leakage, capacitance = static_figures(cell, corner, states, values)
        fixture = self.fixture(cell)
        required = bool(cell.inner or (fixture and fixture.inner))
        rests = {tuple(sorted(state.items())): rest_nets(log, index, required)
                 for index, state in enumerate(states)}
        area = lef_area(self.lef / f"{cell.name}.lef", cell.name)
        return Result(cell, corner, area, leakage, capacitance), rests

    def arc(self, result, rests, output, related):
        cell, corner = result.cell, result.corner
        grid = cell.grid or Grid(self.slews, self.loads)
        text, copies, stop = arc_deck(cell, corner, self.netlist_files(cell), self.fixture(cell),
                                      output, related, grid.slews, grid.loads, rests)
        folder = self.folder(corner, cell, f"{related}_{output.name}")
        self.run(folder, text)
        try:
            waves = read_raw(folder / "arc.raw")
        except BenchError as error:
            raise CharError(str(error)) from None
        return arc_figures(cell, corner, output, related, copies, waves, stop, result.leakage)


def inner_nets(subckt):
    ports = {port.upper() for port in subckt.ports} | {"0"}
    return sorted({node.upper() for element in subckt.elements for node in element.nodes} - ports)


def characterise(runner, corners, names, jobs):
    """Results of every named cell at every corner, the decks run jobs at a time."""
    for name in names:
        cell = runner.cells[name]
        _, subckt = netlist_cell(runner.netlists / f"{name}.spice", name)
        cell.ports = [port.upper() for port in subckt.ports]
        cell.inner = inner_nets(subckt)
        unknown = sorted(set(cell.pins) - set(cell.ports))
        if unknown:
            raise CharError(f"{name} has no port {', '.join(unknown)} in its netlist")
        strange = sorted(set(cell.rails_only) - set(cell.supplies))
        if strange:
            raise CharError(f"rails_only of {name} names {', '.join(strange)}, which is no supply of its netlist")
    for cell in (runner.cells[name] for name in names):
        if cell.fixture and cell.fixture not in runner.cells:
            raise CharError(f"{cell.name} names fixture {cell.fixture}, which is not described")
        if cell.fixture and not runner.cells[cell.fixture].ports:
            _, subckt = netlist_cell(runner.netlists / f"{cell.fixture}.spice", cell.fixture)
            runner.cells[cell.fixture].ports = [port.upper() for port in subckt.ports]
            runner.cells[cell.fixture].inner = inner_nets(subckt)
    pairs = [(runner.cells[name], corner) for corner in corners for name in names]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        statics = list(pool.map(lambda pair: runner.static(*pair), pairs))
        arcs = []
        for result, rests in statics:
            for output in result.cell.outputs:
                if not output.function:
                    continue
                for related in liberty.function_pins(output.function):
                    arcs.append((result, pool.submit(runner.arc, result, rests, output, related)))
        for result, future in arcs:
            arc, charges = future.result()
            result.arcs.append(arc)
            for direction, values in charges.items():
                result.charges.setdefault(arc.related, {}).setdefault(direction, []).extend(values)
    return [result for result, _ in statics]


def arguments(argv):
    parser = argparse.ArgumentParser(description="Liberty of the library's cells from ngspice")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--corners", default=",".join(LIBERTY_CORNERS))
    parser.add_argument("--netlists", type=Path, default=ROOT / "build" / "extracted")
    parser.add_argument("--lef", type=Path, default=ROOT / "lef")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "char")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "lib")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    parser.add_argument("--spiceinit", type=Path, default=ROOT / ".spiceinit")
    return parser.parse_args(argv)


def main(argv=None):
    options = arguments(sys.argv[1:] if argv is None else argv)
    try:
        slews, loads, cells = read_cells()
        every = read_corners()
        missing = [name for name in options.cells if name not in cells]
        if missing:
            raise CharError(f"no description of {', '.join(missing)} in {CELLS.name}")
        names = [name for name in options.corners.split(",") if name]
        unknown = [name for name in names if name not in every]
        if unknown:
            raise CharError(f"no corner {', '.join(unknown)} in {LIMITS.name}")
        if options.jobs < 1:
            raise CharError("--jobs must be at least 1")
        options.work.mkdir(parents=True, exist_ok=True)
        options.out.mkdir(parents=True, exist_ok=True)
        log = []

        def note(text):
            log.append(text)
            print(text, file=sys.stderr)

        runner = Runner(cells, slews, loads, options.netlists, options.lef, options.work,
                        options.spiceinit, note)
        started = clock.monotonic()
        corners = [every[name] for name in names]
        results = characterise(runner, corners, options.cells, options.jobs)
        for corner in corners:
            path = options.out / f"ucross_{corner.name}.lib"
            chosen = [result for result in results if result.corner is corner]
            path.write_text(liberty.write(corner, chosen, every.values(), slews, loads))
            note(f"wrote {path}")
        note(f"characterisation took {clock.monotonic() - started:.1f} s with {options.jobs} jobs")
        (options.work / "char.log").write_text("\n".join(log) + "\n")
    except (CharError, BenchError, MeasureError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
