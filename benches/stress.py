import argparse
import math
import os
import re
import sys
import time as clock
from dataclasses import dataclass, field
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from stresslib import (GROUND, BenchError, ConvergenceError, instance_line,  # noqa: E402
                       junction_max, kit_subckts, lv_devices, lv_max, netlist_cell, read_netlist,
                       run_ngspice, spice_number)

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ("vdd", "vddq", "frac")
RAMP_WINDOW = 1e-6
RAMP_STEP = 5e-9
SETTLE = ("settle_low", "settle_high")
REST = {"rest_low": ("settle_low", "low"), "rest_high": ("settle_high", "high")}
EARLY = {"early_50ns": 50e-9, "early_1us": 1e-6}
EARLY_DELAYS = (0.3e-6, 1e-6, 3e-6)
SEQUENCES = ("vdd_first", "vddq_first", "vdd_off", "vddq_off", *EARLY)
LSDN_SEQUENCES = ("vdd_first", "vddq_first", "vdd_off", "vddq_off")
# each state with one supply off, named by the supply that is off and A before it went off
OFF = {"off_vdd_low": ("vdd", False), "off_vdd_high": ("vdd", True),
       "off_vddq_low": ("vddq", False), "off_vddq_high": ("vddq", True)}
# the run in which that supply falls from the rest state, whose end seeds the state
FALLS = {name: name.replace("off", "drop", 1) for name in OFF}
# zero-volt sources in series with the cell's own supply pins
SENSES = {"vdd": "vdut_vdd", "vddq": "vdut_vddq"}
OFF_MARGIN = 1e-9


class SettleError(BenchError):
    pass


@dataclass
class Phase:
    label: str
    start: float
    stop: float
    levels: dict
    check: bool = False
    period: float = 0.0
    settled: bool = True
    still: bool = False
    follow: bool = True
    watch: tuple | None = None


@dataclass
class Timeline:
    name: str
    vdd: float
    vddq: float
    edge_step: float
    fine_step: float
    edge_window: float
    input: str = "vdd"
    whole: bool = False
    sensed: bool = False
    time: float = 0.0
    points: dict = field(default_factory=lambda: {source: [(0.0, 0.0)] for source in SOURCES})
    guards: list = field(default_factory=list)
    phases: list = field(default_factory=list)
    nodeset: dict = field(default_factory=dict)

    def level(self, source):
        return self.points[source][-1][1]

    def _move(self, source, value, duration):
        last_time, last_value = self.points[source][-1]
        if last_time < self.time:
            self.points[source].append((self.time, last_value))
        self.points[source].append((self.time + duration, value))

    def _phase(self, label, duration, check=False, period=0.0, settled=True, still=False,
               watch=None):
        levels = {source: self.level(source) for source in SOURCES}
        follow = levels["vdd"] > 0 and levels["vddq"] > 0
        self.phases.append(Phase(label, self.time, self.time + duration, levels, check, period,
                                 settled, still, follow, watch))
        self.time += duration

    def rest(self, high, off=None):
        """Supplies at their final levels and A static from t = 0, so that the operating point is
        the rest state; off names a supply held at 0 V."""
        self.points = {"vdd": [(0.0, self.vdd)], "vddq": [(0.0, self.vddq)],
                       "frac": [(0.0, 1.0 if high else 0.0)]}
        if off:
            self.points[off] = [(0.0, 0.0)]

    def ramp(self, source, up, duration):
        target = {"vdd": self.vdd, "vddq": self.vddq}[source] if up else 0.0
        # with large steps on a ramp a weakly held node overshot and the time step collapsed
        self.guards.append((self.time, self.time + duration, duration / 50))
        # the latch of LSDR1 and LSDR2 decides within a few hundred ns after a 50 ns supply ramp,
        # and gear stalled there at 150 to 20 ns steps and trap at 150 ns, while 5 ns ran through
        end = self.time + duration
        self.guards.append((end, end + RAMP_WINDOW, RAMP_STEP))
        self._move(source, target, duration)
        self._phase(f"{source.upper()} {'up' if up else 'down'} in {duration * 1e6:g} us", duration)

    def hold(self, duration, label=None, check=None, settled=True, still=False, watch=None):
        powered = self.level("vdd") > 0 and self.level("vddq") > 0
        state = "high" if self.level("frac") > 0.5 else "low"
        output = other(self.input)
        if not label and self.level(self.input) == 0:
            off = "VDD and VDDQ" if self.level(output) == 0 else self.input.upper()
            label = f"hold {off} off, A at 0 V, set {state}"
        elif not label:
            label = f"hold A {state}" + (f", {output.upper()} off" if self.level(output) == 0
                                         else "")
        self._phase(label, duration, powered if check is None else check, settled=settled,
                    still=still, watch=watch)

    def _guard(self, duration):
        # the worst stress comes within tens of ps of the end of a fast edge, so step finely there
        start = self.time
        self.guards.append((start, start + duration, duration / 10))
        end = start + duration
        self.guards.append((end, end + 50 * self.fine_step, self.fine_step))
        self.guards.append((end, end + self.edge_window, self.edge_step))

    def edge(self, high, duration, when=""):
        self._guard(duration)
        self._move("frac", 1.0 if high else 0.0, duration)
        self._phase(f"A {'rises' if high else 'falls'} in {duration * 1e12:g} ps{when}", duration)

    def burst(self, period, edge, cycles):
        start = self.time
        for _ in range(cycles):
            for high in (self.level("frac") < 0.5, self.level("frac") >= 0.5):
                self._guard(edge)
                self._move("frac", 1.0 if high else 0.0, edge)
                self.time += period / 2
        self.time = start
        self._phase(f"toggle A at {1e-6 / period:g} MHz, {edge * 1e12:g} ps edges, {cycles} cycles",
                    cycles * period, period=period)

    def guard_points(self):
        """Breakpoints that bound the time step on edges and ramps."""
        if not self.guards:
            return []
        times = []
        for start, stop, step in self.guards:
            count = int(math.ceil((stop - start) / step - 1e-6))
            times += [start + index * step for index in range(count + 1)]
        closest = 0.25 * min(step for _, _, step in self.guards)
        kept = []
        for value in sorted(times):
            if not kept or value - kept[-1] > closest:
                kept.append(value)
        return [(value, index % 2 * 1e-3) for index, value in enumerate(kept)]


def other(supply):
    return "vddq" if supply == "vdd" else "vdd"


def pwl(points):
    return " ".join(f"{time:.15g} {value:.15g}" for time, value in points)


def settle_and_rest(timeline, settle_hold, still, edge):
    for name, high in (("settle_low", False), ("settle_high", True)):
        line = timeline(name)
        line.edge(high, 1e-9)
        line.ramp("vdd", True, 5e-6)
        line.ramp("vddq", True, 5e-6)
        line.hold(settle_hold, f"settle A {'high' if high else 'low'} after power-up")
        line.edge(not high, 1e-9)
        line.hold(settle_hold, f"settle A {'low' if high else 'high'} after an edge")

    # the first edge after a long hold, from the rest state
    for name, high in (("rest_low", False), ("rest_high", True)):
        line = timeline(name)
        line.sensed = True
        line.rest(high)
        line.hold(still, f"hold A {'high' if high else 'low'} from the operating point", still=True)
        line.edge(not high, edge)
        line.hold(still, settled=False)
        line.edge(high, edge)
        line.hold(still, settled=False)


def scenarios(vdd, vddq, hold_up, hold_state, steps, settle_hold, still):
    """The power sequences and input patterns of LSUP, each as its own transient."""
    made = []

    def timeline(name):
        line = Timeline(name, vdd, vddq, *steps)
        made.append(line)
        return line

    def bursts(line):
        line.burst(20e-9, 1e-9, 4)
        line.burst(4e-9, 100e-12, 8)
        line.burst(1e-9, 20e-12, 8)

    settle_and_rest(timeline, settle_hold, still, 20e-12)

    line = timeline("vdd_first")
    line.ramp("vdd", True, 5e-6)
    line.hold(2e-6)
    line.ramp("vddq", True, 5e-6)
    line.hold(hold_up)
    line.edge(True, 20e-12)
    line.hold(hold_state)
    line.edge(False, 20e-12)
    line.hold(hold_state)
    bursts(line)
    line.hold(hold_state)

    line = timeline("vddq_first")
    line.edge(True, 1e-9)
    line.ramp("vddq", True, 5e-6)
    line.hold(2e-6)
    line.ramp("vdd", True, 5e-6)
    line.hold(hold_up)
    line.edge(False, 1e-9)
    line.hold(hold_state)
    line.edge(True, 100e-12)
    line.hold(hold_state)
    bursts(line)
    line.hold(hold_state)

    line = timeline("vdd_off")
    line.edge(True, 1e-9)
    line.ramp("vdd", True, 50e-9)
    line.ramp("vddq", True, 50e-9)
    line.hold(hold_up)
    line.ramp("vdd", False, 2e-6)
    line.hold(hold_state)
    line.ramp("vdd", True, 2e-6)
    line.hold(hold_up)
    line.edge(False, 20e-12)
    line.hold(hold_state)
    line.ramp("vdd", False, 50e-9)
    line.hold(hold_state)
    line.ramp("vdd", True, 50e-9)
    line.hold(hold_up)
    line.edge(True, 20e-12)
    line.hold(hold_state)

    line = timeline("vddq_off")
    line.ramp("vdd", True, 5e-6)
    line.ramp("vddq", True, 5e-6)
    line.hold(hold_up)
    line.edge(True, 20e-12)
    line.hold(hold_state)
    line.ramp("vddq", False, 2e-6)
    line.hold(hold_state)
    line.edge(False, 20e-12)
    line.hold(hold_state)
    line.ramp("vddq", True, 2e-6)
    line.hold(hold_up)
    line.edge(True, 20e-12)
    line.hold(hold_state)
    line.ramp("vddq", False, 50e-9)
    line.hold(hold_state)
    line.ramp("vddq", True, 50e-9)
    line.hold(hold_up)
    line.edge(False, 20e-12)
    line.hold(hold_state)

    # edges of A soon after VDD rises with VDDQ up, while VBIAS still carries the lift of its
    # decap: a VDDQ-first power-up, then VDD off and back once for every delay and direction.
    # Delays count from the end of the ramp, and the holds with VDD off must leave VBIAS settled.
    for (name, ramp), first_rising in zip(EARLY.items(), (True, False)):
        line = timeline(name)
        cases = [(EARLY_DELAYS[0], first_rising)]
        cases += [(delay, rising) for delay in EARLY_DELAYS for rising in (True, False)]
        for count, (delay, rising) in enumerate(cases):
            if count:
                line.ramp("vdd", False, ramp)
            if (line.level("frac") > 0.5) == rising:
                line.edge(not rising, 1e-9)
            if not count:
                line.ramp("vddq", True, 5e-6)
            line.hold(hold_up, check=True, watch=("vbias",))
            line.ramp("vdd", True, ramp)
            line.hold(delay, f"hold {delay * 1e6:g} us after VDD is up", check=False)
            line.edge(rising, 20e-12, f", {delay * 1e6:g} us after VDD is up")
            line.hold(hold_up)
    return made


def lsdn_scenarios(vdd, vddq, hold_up, hold_state, steps, settle_hold, still):
    """The power sequences and input patterns of LSDN, whose A swings to VDDQ."""
    made = []

    def timeline(name):
        line = Timeline(name, vdd, vddq, *steps, input="vddq")
        made.append(line)
        return line

    def bursts(line):
        line.burst(20e-9, 1e-9, 4)
        line.burst(4e-9, 100e-12, 8)
        line.burst(1e-9, 20e-12, 8)
        line.burst(1e-9, 10e-12, 8)

    settle_and_rest(timeline, settle_hold, still, 10e-12)

    # X's supply first, with A set high so that it rises with VDDQ
    line = timeline("vdd_first")
    line.edge(True, 1e-9)
    line.ramp("vdd", True, 5e-6)
    line.hold(2e-6)
    line.ramp("vddq", True, 5e-6)
    line.hold(hold_up)
    line.edge(False, 10e-12)
    line.hold(hold_state)
    line.edge(True, 20e-12)
    line.hold(hold_state)
    bursts(line)
    line.hold(hold_state)

    # A's own supply first, with A low
    line = timeline("vddq_first")
    line.ramp("vddq", True, 5e-6)
    line.hold(2e-6)
    line.ramp("vdd", True, 5e-6)
    line.hold(hold_up)
    line.edge(True, 10e-12)
    line.hold(hold_state)
    line.edge(False, 20e-12)
    line.hold(hold_state)
    bursts(line)
    line.hold(hold_state)

    # A keeps switching at VDDQ while VDD is off
    line = timeline("vdd_off")
    line.edge(True, 1e-9)
    line.ramp("vdd", True, 50e-9)
    line.ramp("vddq", True, 50e-9)
    line.hold(hold_up)
    line.ramp("vdd", False, 2e-6)
    line.hold(hold_state)
    line.edge(False, 10e-12)
    line.hold(hold_state)
    line.ramp("vdd", True, 2e-6)
    line.hold(hold_up)
    line.edge(True, 10e-12)
    line.hold(hold_state)
    line.ramp("vdd", False, 50e-9)
    line.hold(hold_state)
    line.edge(False, 20e-12)
    line.hold(hold_state)
    line.ramp("vdd", True, 50e-9)
    line.hold(hold_up)
    line.edge(True, 10e-12)
    line.hold(hold_state)

    # A is set low while VDDQ is off, so that NDN must turn Y against the keeper as VDDQ returns
    line = timeline("vddq_off")
    line.ramp("vdd", True, 5e-6)
    line.ramp("vddq", True, 5e-6)
    line.hold(hold_up)
    line.edge(True, 10e-12)
    line.hold(hold_state)
    line.ramp("vddq", False, 2e-6)
    line.hold(hold_state)
    line.edge(False, 1e-9)
    line.hold(hold_state)
    line.ramp("vddq", True, 2e-6)
    line.hold(hold_up)
    line.edge(True, 10e-12)
    line.hold(hold_state)
    line.ramp("vddq", False, 50e-9)
    line.hold(hold_state)
    line.ramp("vddq", True, 50e-9)
    line.hold(hold_up)
    line.edge(False, 20e-12)
    line.hold(hold_state)
    return made


def off_states(vdd, vddq, steps, source, hold, fall=None):
    """Each state with one supply off, as a pair of runs: the supply falls from the rest state
    and stays off for fall, by default as long as the hold, and the end of that run seeds the
    operating point of the state, which is then held still."""
    made = []
    for name, (supply, high) in OFF.items():
        drop = Timeline(FALLS[name], vdd, vddq, *steps, input=source, whole=True, sensed=True)
        drop.rest(high)
        drop.ramp(supply, False, 2e-6)
        drop.hold(hold if fall is None else fall)
        line = Timeline(name, vdd, vddq, *steps, input=source, whole=True, sensed=True)
        line.rest(high, off=supply)
        line.hold(hold, f"hold {supply.upper()} off from the operating point, A"
                        f" {'high' if high else 'low'} before", check=False, still=True)
        made.append((drop, line))
    return made


@dataclass
class Circuit:
    input: str
    settle_nets: str
    rest_nets: str
    scenarios: object
    sequences: tuple


CIRCUITS = {"lsup": Circuit("vdd", "INT1,INT2,M1,M2", "INT1,INT2", scenarios, SEQUENCES),
            "lsdn": Circuit("vddq", "Y,Y_N", "none", lsdn_scenarios, LSDN_SEQUENCES)}


def nets_of(cell):
    return {node.lower() for element in cell.elements for node in element.nodes}


@dataclass
class Bench:
    header: Path
    netlist: Path
    schematic: Path
    cell: str
    bias: Path | None
    bias_cell: str
    load: float
    settle_nets: list
    spiceinit: Path
    options: str
    rest_nets: list = field(default_factory=list)
    stall_step: float = 20e-9

    def prepare(self):
        kit = kit_subckts(self.header)
        subckts, self.dut = netlist_cell(self.netlist, self.cell)
        ports = {port.lower() for port in self.dut.ports}
        nets = {"a": "a", "x": "x", "vdd": "dut_vdd", "vddq": "dut_vddq", "vss": "vss"}
        if "vbias" in ports:
            nets["vbias"] = "vbias"
        self.dut_line = instance_line("xdut", self.dut, nets)
        self.plain_line = instance_line("xdut", self.dut, nets | {"vdd": "vdd", "vddq": "vddq"})
        self.devices = lv_devices(subckts, self.cell, "xdut", nets, kit)
        if not self.devices:
            raise BenchError(f"{self.cell} in {self.netlist} holds no 1.2 V device")
        self.bias_devices = []
        self.bias_line = None
        if "vbias" in ports:
            if self.bias is None:
                raise BenchError(f"{self.cell} has a VBIAS port, so the bench needs --bias")
            bias_subckts, bias = netlist_cell(self.bias, self.bias_cell)
            shared = sorted(set(bias_subckts) & set(subckts))
            if shared:
                raise BenchError(f"{self.netlist} and {self.bias} both define {', '.join(shared)}")
            bias_nets = {port: port for port in ("vbias", "vdd", "vddq", "vss")}
            self.bias_line = instance_line("xbias", bias, bias_nets)
            self.bias_devices = lv_devices(bias_subckts, self.bias_cell, "xbias", bias_nets, kit)
        # a fault copy removes a net from the schematic and the layout alike, so only a net
        # that the schematic holds must reach the netlist under its own name
        present = nets_of(self.dut)
        drawn = self.drawn_nets()
        lost = [net for net in self.settle_nets if net.lower() in drawn - present]
        if lost:
            raise BenchError(f"{self.netlist} has no net {', '.join(lost)} in {self.cell}, which"
                             f" {self.schematic} holds, so it cannot be watched for settling")
        self.unwatched = [net for net in self.settle_nets if net.lower() not in present]
        self.settle_nets = [net for net in self.settle_nets if net.lower() in present]
        if not self.settle_nets:
            raise BenchError(f"{self.cell} has none of the nets to watch for settling")
        self.settle_waves = [f"xdut.{net.lower()}" for net in self.settle_nets]
        if self.bias_line:
            self.settle_nets.append("VBIAS")
            self.settle_waves.append("vbias")
        absent = [net for net in self.rest_nets if net.lower() not in present]
        if absent:
            raise BenchError(f"{self.cell} has no {', '.join(absent)} to give at rest")
        self.rest_waves = [f"xdut.{net.lower()}" for net in self.rest_nets]
        # every net of both cells, so that the end of one run can seed a whole operating point
        self.state_waves = [f"xdut.{net}" for net in sorted(present - ports - set(GROUND))]
        self.state_waves.append("x")
        if self.bias_line:
            inside = nets_of(bias) - {port.lower() for port in bias.ports} - set(GROUND)
            self.state_waves += [f"xbias.{net}" for net in sorted(inside)] + ["vbias"]
        self.currents = [f"i({SENSES[supply]})" for supply in SENSES]

    def drawn_nets(self):
        if not Path(self.schematic).is_file():
            raise BenchError(f"schematic {self.schematic} does not exist")
        subckts = read_netlist(self.schematic)
        if self.cell.lower() not in subckts:
            raise BenchError(f"schematic {self.schematic} holds no .subckt {self.cell}")
        return nets_of(subckts[self.cell.lower()])

    def saved(self, whole=False, sensed=True):
        nets = {"vdd", "vddq", "a", "x", "vss"}
        if self.bias_line:
            nets.add("vbias")
        nets.update(self.settle_waves + self.rest_waves + (self.state_waves if whole else []))
        for device in self.devices + self.bias_devices:
            nets.update(net for net in device.nodes.values() if net != "0")
        pins = {f"dut_{supply}" for supply in SENSES}
        return sorted(nets | pins if sensed else nets - pins)

    def deck(self, line, max_step, method=None):
        """The ngspice deck of one timeline."""
        text = [f"* stress {self.cell} {line.name}",
                f".include {self.header.resolve()}",
                f".include {self.netlist.resolve()}"]
        if self.bias_line:
            text.append(f".include {self.bias.resolve()}")
        text += [
            "",
            "* supplies",
            "vvss vss 0 0",
            f"vvdd vdd 0 pwl {pwl(line.points['vdd'])}",
            f"vvddq vddq 0 pwl {pwl(line.points['vddq'])}",
            "",
        ]
        if line.sensed:
            text += ["* the cell's own supply pins, apart from the bias cell's",
                     *(f"{sense} {supply} dut_{supply} 0" for supply, sense in SENSES.items()),
                     ""]
        text += [
            f"* input as a fraction of {line.input}",
            f"vfrac frac 0 pwl {pwl(line.points['frac'])}",
            f"ba a 0 v = v({line.input}) * v(frac)",
        ]
        guard = line.guard_points()
        if guard:
            text += ["",
                     "* breakpoints that bound the time step on edges and ramps",
                     f"vguard guard 0 pwl {pwl(guard)}"]
        text += ["", "* cells", self.dut_line if line.sensed else self.plain_line]
        if self.bias_line:
            text.append(self.bias_line)
        text += [f"cload x 0 {self.load:.6g}", ""]
        if line.nodeset:
            text += ["* operating point guess from an earlier run",
                     ".nodeset " + " ".join(f"v({net})={value:.6f}"
                                            for net, value in line.nodeset.items()),
                     ""]
        saved = [f"v({net})" for net in self.saved(line.whole, line.sensed)]
        text.append(".save " + " ".join(saved + (self.currents if line.sensed else [])))
        options = self.options
        if method:
            options = re.sub(r"method=\w+", "", options).strip() + f" method={method}"
        if options.strip():
            text += ["", f".option {options.strip()}"]
        # the stop time in full, because the run must reach it and 9 digits of a 30 ms
        # sequence fall short by tens of ps
        text.append(f".tran {line.fine_step:.6g} {line.time:.15g} 0 {max_step:.6g}")
        text.append(".end")
        return "\n".join(text) + "\n"

    def simulate(self, line, folder, max_step, note, base_step=math.inf):
        deck = folder / f"stress_{line.name}.sp"
        # ngspice now and then stalls the time step on the psp models in a quiet stretch or on
        # the latch decision after a fast supply ramp. A second run with another maximum step
        # moves the time points, and a step grown for long holds goes back to the base maximum,
        # because at ss 1.08 V 3.6 V -40 C vddq_off stalled at one time point with maximum steps
        # of 0.6 to 2.09 us and ran through at 150 ns. Gear stalled on the latch decision in
        # vdd_off at ff 1.32 V 3.6 V 25 C with steps down to 20 ns, where the trapezoidal rule
        # ran through and read the cold N3 spike within 2 mV of gear, so the later runs use it.
        # With the extracted bias cell, vddq_off at fs 1.08 V 3.6 V -40 C stalled on the latch
        # as VDDQ came back with trap at 20 and 1 ns and gear at 20 and 5 ns, and ran through
        # with trap at the 5 ns of the ramp windows.
        runs = [(max_step, None), (min(0.7 * max_step, base_step), None),
                (min(0.7 * max_step, self.stall_step), "trap"),
                (min(0.7 * max_step, self.stall_step, RAMP_STEP), "trap")]
        for count, (step, method) in enumerate(runs):
            deck.write_text(self.deck(line, step, method))
            try:
                waves = run_ngspice(deck, folder, self.spiceinit, stop_time=line.time)
            except ConvergenceError as error:
                if count + 1 == len(runs):
                    raise
                step, method = runs[count + 1]
                with_method = f" and the {method} method" if method else ""
                note(f"{line.name}: {error}; running again with a maximum step of"
                     f" {step * 1e9:.4g} ns{with_method}")
                log = folder / f"stress_{line.name}.log"
                log.rename(folder / f"stress_{line.name}_run{count + 1}.log")
                continue
            # only the runs that read currents hold the sense sources, because in the early runs
            # of LSUP_X1 they moved the time steps enough to shift lv_max_v by 0.4 mV; elsewhere
            # the cell's pins are the supplies themselves
            if not line.sensed:
                for supply in SENSES:
                    waves[f"dut_{supply}"] = waves[supply]
            return waves


def settle_times(waves, nets, start, stop, rest, tolerance):
    """Time after start from which each net stays within tolerance of its rest value, and the
    offset of each from rest at stop."""
    time = waves["time"]
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise BenchError(f"no time points between {start:.3g} s and {stop:.3g} s")
    times = {}
    offsets = {}
    for net in nets:
        if net not in waves:
            raise BenchError(f"{net} is missing from the results")
        if net not in rest:
            raise BenchError(f"{net} has no rest value")
        wave = waves[net][inside] - rest[net]
        away = (abs(wave) > tolerance).nonzero()[0]
        offsets[net] = float(wave[-1])
        if not len(away):
            times[net] = 0.0
        elif away[-1] + 1 < len(wave):
            times[net] = time[inside][away[-1] + 1] - start
        else:
            times[net] = stop - start
    if not times:
        raise BenchError("no nets to watch for settling")
    return times, offsets


def settling(line, waves, nets, rests, tolerance):
    """Longest settling time to the rest values of each settle phase of a timeline, by label.
    rests holds the values of each net at rest with A low and with A high."""
    result = {}
    for phase in line.phases:
        if not phase.label.startswith("settle"):
            continue
        state = "high" if phase.levels["frac"] > 0.5 else "low"
        if state not in rests:
            raise BenchError(f"{line.name}: no rest values with A {state} for '{phase.label}'")
        times, offsets = settle_times(waves, nets, phase.start, phase.stop, rests[state],
                                      tolerance)
        outside = [net for net in nets if abs(offsets[net]) > tolerance]
        if outside:
            net = max(outside, key=lambda net: abs(offsets[net]))
            raise SettleError(f"{line.name}: {net} ends '{phase.label}'"
                              f" {offsets[net] * 1e3:+.2f} mV from its value at rest with"
                              f" A {state}, outside {tolerance * 1e3:g} mV")
        result[phase.label] = max(times.values())
    if not result:
        raise BenchError(f"{line.name} has no settle phase")
    return result


def end_values(line, waves, label, nets):
    """Each net at the end of the phase with this label."""
    phase = next((phase for phase in line.phases if phase.label == label), None)
    if phase is None:
        raise BenchError(f"{line.name} has no phase '{label}'")
    end = (abs(waves["time"] - phase.stop)).argmin()
    values = {}
    for net in nets:
        if net not in waves:
            raise BenchError(f"{line.name}: {net} is missing from the results")
        values[net] = float(waves[net][end])
    return values


def hold_times(settled, min_hold):
    """Holds after a supply comes up and otherwise, 1.5 times the longest settling of each."""
    power_up = [time for label, time in settled.items() if "power-up" in label]
    after_edge = [time for label, time in settled.items() if "power-up" not in label]
    if not power_up or not after_edge:
        raise BenchError("the settle runs need a phase after power-up and one after an edge")
    return tuple(max(min_hold, math.ceil(1.5 * max(times) * 1e6) * 1e-6)
                 for times in (power_up, after_edge))


def check_still(line, waves, nets, tolerance):
    """Largest move of each net from the start of a still hold, which must stay under tolerance."""
    time = waves["time"]
    moves = {}
    for phase in line.phases:
        if not phase.still:
            continue
        inside = (time >= phase.start) & (time <= phase.stop)
        if inside.sum() < 2:
            raise BenchError(f"{line.name}: no time points in '{phase.label}'")
        for net in nets:
            if net not in waves:
                raise BenchError(f"{line.name}: {net} is missing from the results")
            wave = waves[net][inside]
            move = float(abs(wave - wave[0]).max())
            if move >= tolerance:
                raise BenchError(f"{line.name}: {net} moves by {move * 1e3:.3f} mV in"
                                 f" '{phase.label}' ({phase.start * 1e6:g} to"
                                 f" {phase.stop * 1e6:g} us), so the transient does not start"
                                 " at rest")
            moves[net] = max(moves.get(net, 0.0), move)
    if not moves:
        raise BenchError(f"{line.name} has no still hold to check")
    return moves


def rest_value(waves, net, scenario):
    """A net at the operating point, which is the first point of a transient without uic."""
    if net not in waves:
        raise BenchError(f"{net} is missing from the {scenario} results")
    if waves["time"][0] != 0.0:
        raise BenchError(f"the {scenario} results start at {waves['time'][0]:.3g} s,"
                         " not at the operating point")
    return float(waves[net][0])


def check_holds(line, waves, nets, rail, tolerance):
    """Every powered hold must end with X at the level of A, and settled unless marked otherwise;
    rail is the level of X's own supply."""
    time = waves["time"]
    missing = [net for net in ["x", *nets] if net not in waves]
    if missing:
        raise BenchError(f"{line.name}: {', '.join(missing)} missing from the results")
    checked = [phase for phase in line.phases if phase.check]
    if not checked:
        raise BenchError(f"{line.name} has no hold to check")
    for phase in checked:
        watched = nets if phase.watch is None else [net for net in nets if net in phase.watch]
        inside = (time >= phase.start) & (time <= phase.stop)
        if inside.sum() < 2 or time[-1] < phase.stop * (1 - 1e-9):
            raise BenchError(f"{line.name}: the results do not cover '{phase.label}'"
                             f" ({phase.start * 1e6:g} to {phase.stop * 1e6:g} us)")
        end = (abs(time - phase.stop)).argmin()
        quarter = (abs(time - (phase.stop - (phase.stop - phase.start) / 4))).argmin()
        for net in watched if phase.settled else []:
            drift = abs(waves[net][end] - waves[net][quarter])
            if drift > tolerance:
                raise SettleError(f"{line.name}: {net} still moves by {drift * 1e3:.1f} mV in the"
                                  f" last quarter of '{phase.label}', which ends at"
                                  f" {phase.stop * 1e6:.3f} us")
        if not phase.follow:
            continue
        output = waves["x"][end]
        high = phase.levels["frac"] > 0.5
        if (high and output < 0.9 * rail) or (not high and output > 0.1 * rail):
            raise BenchError(f"{line.name}: X is {output:.3f} V at the end of '{phase.label}'"
                             f" ({phase.stop * 1e6:.3f} us), so the cell does not follow A")


def check_same_state(line, waves, drop, fallen, rail):
    """X at the operating point must sit on the side of half its rail where the fall of the
    supply left it, where that rail is up. A fall that ends with X on the other side may not have
    settled yet, so the error is a SettleError."""
    for name, run in ((line.name, waves), (drop.name, fallen)):
        if "x" not in run:
            raise BenchError(f"{name}: x is missing from the results")
    start = rest_value(waves, "x", line.name)
    end = float(fallen["x"][-1])
    # from a nodeset of the powered state, and even from the end of a 10 us fall, ngspice put the
    # latch of LSUP_X1 in its other state with VDD off, where a long transient kept it in its own
    if rail > 0 and (start > rail / 2) != (end > rail / 2):
        raise SettleError(f"{line.name}: X is {start:.3f} V at the operating point and"
                          f" {end:.3f} V at the end of {drop.name}, so the operating point is not"
                          f" the state that the supply left")


def still_current(line, waves, current, share, floor):
    """The current at the end of the still hold, which must stay within share of its starting
    value plus floor all through the hold."""
    if current not in waves:
        raise BenchError(f"{line.name}: {current} is missing from the results")
    phases = [phase for phase in line.phases if phase.still]
    if len(phases) != 1:
        raise BenchError(f"{line.name} has {len(phases)} still holds, not one")
    phase = phases[0]
    time = waves["time"]
    inside = (time >= phase.start) & (time <= phase.stop)
    if inside.sum() < 2 or time[-1] < phase.stop * (1 - 1e-9):
        raise BenchError(f"{line.name}: the results do not cover '{phase.label}'")
    wave = waves[current][inside]
    move = float(abs(wave - wave[0]).max())
    allowed = share * abs(wave[0]) + floor
    if move >= allowed:
        raise BenchError(f"{line.name}: {current} moves by {move * 1e9:.4g} nA from"
                         f" {wave[0] * 1e9:.4g} nA in '{phase.label}', more than"
                         f" {allowed * 1e9:.4g} nA, so the hold ends before the state settles")
    return float(wave[-1]), move


def off_limit(rest):
    """Largest current a pin may draw with the other supply off: twice its leakage at rest with
    both supplies up, plus a floor."""
    if not math.isfinite(rest):
        raise BenchError(f"the current at rest is {rest}, not a number")
    return 2 * abs(rest) + OFF_MARGIN


@dataclass
class OffState:
    name: str
    supply: str
    high: bool
    current: float
    rest: float
    x: float
    rail: float
    before: float
    moves: dict = field(default_factory=dict)
    current_move: float = 0.0

    @property
    def moved(self):
        return max(self.moves, key=self.moves.get)

    @property
    def limit(self):
        return off_limit(self.rest)

    @property
    def ratio(self):
        return abs(self.current) / self.limit

    @property
    def held(self):
        """The rail that X must hold: 0 V where its own supply is off, else the rail it sat at
        before the other supply went off."""
        return self.rail if self.rail > 0 and self.before > self.rail / 2 else 0.0

    @property
    def distance(self):
        return abs(self.x - self.held)


@dataclass
class OffHold:
    time: float
    steps: int
    base_step: float
    tolerance: float
    share: float
    floor: float
    growth: int = 4
    tries: int = 3

    def step(self, duration):
        return max(self.base_step, duration / self.steps)


def supply_off(bench, name, plan, folder, hold, rest, rail, before, note, nodeset=None):
    """One state with a supply off: the fall of that supply, the operating point that the end of
    the fall seeds, and the still hold from there, with longer falls where X has not yet reached
    that state. plan gives the pairs of off_states for a length of fall, rest the current of the
    pin that stays on at rest with both supplies up, rail the level of X's own supply in this
    state and before the level of X at rest. Returns the state, both timelines and both results."""
    supply, high = OFF[name]
    on = other(supply)
    falls = [hold.time * hold.growth ** count for count in range(hold.tries)]
    for count, fall in enumerate(falls):
        drop, line = plan(fall)[name]
        drop.nodeset = nodeset or {}
        fallen = bench.simulate(drop, folder, hold.step(fall), note, hold.base_step)
        line.nodeset = end_values(drop, fallen, drop.phases[-1].label, bench.state_waves)
        waves = bench.simulate(line, folder, hold.step(hold.time), note, hold.base_step)
        try:
            check_same_state(line, waves, drop, fallen, rail)
        except SettleError as error:
            if count + 1 == len(falls):
                tried = ", ".join(f"{value * 1e6:g}" for value in falls)
                raise BenchError(f"{error}, after falls of {tried} us") from None
            note(f"{error}; running {drop.name} again with a fall of {falls[count + 1] * 1e6:g} us")
            continue
        break
    moves = check_still(line, waves, bench.settle_waves + ["x"], hold.tolerance)
    current, move = still_current(line, waves, f"i({SENSES[on]})", hold.share, hold.floor)
    state = OffState(name, on, high, current, rest, float(waves["x"][-1]), rail, before, moves,
                     move)
    return state, (drop, line), (fallen, waves)


def off_worst(states):
    """The states of the largest current ratio and of X farthest from the rail it held."""
    if not states:
        raise BenchError("no supply-off state to measure")
    for state in states:
        for name in ("current", "rest", "x", "rail", "before"):
            if not math.isfinite(getattr(state, name)):
                raise BenchError(f"{state.name}: {name} is not a number")
    ratio = states[0]
    distance = states[0]
    for state in states[1:]:
        if state.ratio > ratio.ratio:
            ratio = state
        if state.distance > distance.distance:
            distance = state
    return ratio, distance


def settled_sequence(name, holds, simulate, check, note):
    """Runs a power sequence with each pair of holds in turn until every hold has settled."""
    for count, (hold_up, hold_state) in enumerate(holds):
        line, waves = simulate(hold_up, hold_state)
        try:
            check(line, waves)
        except SettleError as error:
            if count + 1 == len(holds):
                tried = ", ".join(f"{up * 1e6:g} and {state * 1e6:g}" for up, state in holds)
                raise BenchError(f"{error}, with holds of {tried} us; lengthen the holds") from None
            note(f"{error}; running {name} again with holds of {holds[count + 1][0] * 1e6:g} us"
                 f" and {holds[count + 1][1] * 1e6:g} us")
            continue
        return line, waves, count
    raise BenchError(f"{name} has no holds to run")


def phase_at(line, time, window):
    """Where a time falls, counted from the edge or ramp that it follows closely."""
    for index, phase in enumerate(line.phases):
        if phase.start <= time <= phase.stop:
            if phase.label.startswith("hold") and index and time - phase.start < window:
                phase = line.phases[index - 1]
            offset = time - phase.start
            where = f"'{phase.label}'"
            if phase.period:
                edge = int(offset // (phase.period / 2))
                offset -= edge * phase.period / 2
                where = f"edge {edge + 1} of {where}"
            if offset < 1e-9:
                return f"{offset * 1e12:.0f} ps into {where}"
            if offset < 1e-6:
                return f"{offset * 1e9:.2f} ns into {where}"
            return f"{offset * 1e6:.2f} us into {where}"
    return "after the last phase"


def title(path):
    try:
        first = Path(path).read_text(errors="replace").splitlines()[:1]
    except OSError:
        return "(unreadable)"
    return f"({first[0].strip()})" if first and first[0].startswith("*") else ""


def figure_line(value, name="lv_max_v"):
    # six decimals, so that rounding never carries a figure across the 1.65 V limit
    return f"{name} = {value:.6f}"


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def signoff_corner():
    """Run folder, VDD, VDDQ and name of the corner that signoff runs a command bench at."""
    folder = Path(environment("SIGNOFF_DIR"))
    folder.mkdir(parents=True, exist_ok=True)
    vdd = spice_number(environment("SIGNOFF_VDD"))
    vddq = spice_number(environment("SIGNOFF_VDDQ"))
    return folder, vdd, vddq, os.environ.get("SIGNOFF_CORNER", "unnamed")


def log_writer(path):
    """A note function that adds a line to the log at path and writes it out at once."""
    log = []

    def note(text=""):
        log.append(text)
        Path(path).write_text("\n".join(log) + "\n")
    return note


def arguments(argv):
    parser = argparse.ArgumentParser(description="1.2 V device stress of a level shifter")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--circuit", choices=sorted(CIRCUITS), default="lsup")
    parser.add_argument("--schematic", type=Path, required=True)
    parser.add_argument("--bias", type=Path)
    parser.add_argument("--bias-cell", default="LSBIAS_X1")
    parser.add_argument("--load", default="10f")
    parser.add_argument("--settle-nets")
    parser.add_argument("--rest-nets")
    parser.add_argument("--min-hold", default="10u")
    parser.add_argument("--settle-hold", default="200u")
    parser.add_argument("--settle-growth", type=int, default=4)
    parser.add_argument("--settle-tries", type=int, default=3)
    parser.add_argument("--settle-tolerance", default="5m")
    # an operating point short of rest relaxes from the first step; at the fast corner INT1 does
    # so in about 4 us, so 5 us shows most of the offset where 2 us would show 40 percent of it
    parser.add_argument("--still-time", default="5u")
    parser.add_argument("--still-tolerance", default="1m")
    parser.add_argument("--off-hold", default="1m")
    parser.add_argument("--off-tolerance", default="1m")
    # a fraction of the current at the start of the hold
    parser.add_argument("--off-current-tolerance", default="0.05")
    parser.add_argument("--off-current-floor", default="1p")
    parser.add_argument("--edge-step", default="10p")
    parser.add_argument("--fine-step", default="2p")
    parser.add_argument("--edge-window", default="2n")
    parser.add_argument("--max-step", default="150n")
    parser.add_argument("--hold-steps", type=int, default=1000)
    parser.add_argument("--stall-step", default="20n")
    parser.add_argument("--spiceinit", type=Path, default=ROOT / ".spiceinit")
    parser.add_argument("--spice-options", default="method=gear")
    return parser.parse_args(argv)


def run(argv):
    options = arguments(argv)
    circuit = CIRCUITS[options.circuit]
    folder, vdd, vddq, corner = signoff_corner()
    rail = {"vdd": vdd, "vddq": vddq}[other(circuit.input)]
    tolerance = spice_number(options.settle_tolerance)
    min_hold = spice_number(options.min_hold)
    steps = [spice_number(value) for value in (options.edge_step, options.fine_step,
                                               options.edge_window)]
    max_step = spice_number(options.max_step)
    settle_hold = spice_number(options.settle_hold)
    still = spice_number(options.still_time)
    still_tolerance = spice_number(options.still_tolerance)
    off_hold = spice_number(options.off_hold)
    off_tolerance = spice_number(options.off_tolerance)
    current_share = spice_number(options.off_current_tolerance)
    current_floor = spice_number(options.off_current_floor)
    if min(off_hold, off_tolerance, current_floor) <= 0 or current_share < 0:
        raise BenchError("--off-hold, --off-tolerance and --off-current-floor must be positive,"
                         " --off-current-tolerance at least 0")
    settle_nets = circuit.settle_nets if options.settle_nets is None else options.settle_nets
    rest_text = circuit.rest_nets if options.rest_nets is None else options.rest_nets
    rest_nets = [] if rest_text == "none" else [net for net in rest_text.split(",") if net]
    if len(rest_nets) not in (0, 2) or (not rest_nets and rest_text != "none"):
        raise BenchError(f"--rest-nets needs two nets, one for A low and one for A high, or none,"
                         f" not {rest_text!r}")
    if options.settle_growth < 2 or options.settle_tries < 1 or options.hold_steps < 1:
        raise BenchError("--settle-growth must be at least 2, --settle-tries and --hold-steps"
                         " at least 1")

    bench = Bench(Path(environment("SIGNOFF_HEADER")), Path(environment("SIGNOFF_NETLIST")),
                  options.schematic, options.cell, options.bias, options.bias_cell,
                  spice_number(options.load),
                  [net for net in settle_nets.split(",") if net], options.spiceinit,
                  options.spice_options, rest_nets, spice_number(options.stall_step))
    note = log_writer(folder / "stress.log")
    note(f"stress bench of {options.cell} at {corner}, VDD {vdd:g} V, VDDQ {vddq:g} V")
    note(f"circuit {options.circuit}, A at {circuit.input.upper()},"
         f" X at {other(circuit.input).upper()}")
    note(f"cell netlist {bench.netlist} {title(bench.netlist)}")
    note(f"cell schematic {bench.schematic} {title(bench.schematic)}")
    note(f"bias netlist {bench.bias} {title(bench.bias)}" if bench.bias else
         "bias netlist none")
    bench.prepare()
    bias_cell = options.bias_cell if bench.bias_line else "no bias cell"
    note(f"1.2 V devices: {len(bench.devices)} in {options.cell},"
         f" {len(bench.bias_devices)} in {bias_cell}")
    if bench.unwatched:
        note(f"not watched for settling, absent from the schematic and the netlist of"
             f" {options.cell}: {', '.join(bench.unwatched)}")

    def plan(hold_up=min_hold, hold_state=min_hold, settle=settle_hold):
        made = circuit.scenarios(vdd, vddq, hold_up, hold_state, steps, settle, still)
        return {line.name: line for line in made}

    started = clock.monotonic()
    runs = {}
    lines = {}

    def settle_run(name, hold):
        line = plan(settle=hold)[name]
        waves = bench.simulate(line, folder, hold / 400, note, max_step)
        check_holds(line, waves, [], rail, tolerance)
        runs[name], lines[name] = waves, line

    def rest_run(name):
        source, state = REST[name]
        label = f"settle A {state} after power-up"
        line = plan()[name]
        line.nodeset = end_values(lines[source], runs[source], label, bench.settle_waves)
        values = ", ".join(f"{net} {value:.6f} V" for net, value in line.nodeset.items())
        note(f"{name}: nodeset from the end of '{label}' in {source}: {values}")
        waves = bench.simulate(line, folder, max_step, note)
        moves = check_still(line, waves, bench.settle_waves, still_tolerance)
        check_holds(line, waves, bench.settle_waves, rail, tolerance)
        runs[name], lines[name] = waves, line
        largest = max(moves, key=moves.get)
        values = ", ".join(f"{net} {waves[net][0]:.6f} V" for net in bench.settle_waves)
        note(f"{name}: operating point {values}; largest move in the first {still * 1e6:g} us"
             f" {moves[largest] * 1e3:.4f} mV ({largest}), under {still_tolerance * 1e3:g} mV")
        return state, {net: rest_value(waves, net, name) for net in bench.settle_waves}

    # settle runs, rest from their end values, then settling to rest
    # a longer hold gives a new nodeset and can move the rest values of its A level. Each round
    # therefore runs only what changed and judges both settle runs again, and every round but the
    # last lengthens a hold, which bounds the loop by the settle tries.
    holds = [settle_hold * options.settle_growth ** count for count in range(options.settle_tries)]
    attempt = dict.fromkeys(SETTLE, 0)
    rests = {}
    while True:
        for name in SETTLE:
            if name not in runs:
                settle_run(name, holds[attempt[name]])
                note(f"{name}: settle holds of {holds[attempt[name]] * 1e6:g} us, run"
                     f" {attempt[name] + 1} of at most {len(holds)}")
        for name in REST:
            if name not in runs:
                state, values = rest_run(name)
                rests[state] = values
        settled = {}
        late = {}
        for name in SETTLE:
            try:
                settled[name] = settling(lines[name], runs[name], bench.settle_waves, rests,
                                         tolerance)
            except SettleError as error:
                late[name] = error
        if not late:
            break
        for name, error in late.items():
            if attempt[name] + 1 == len(holds):
                tried = ", ".join(f"{value * 1e6:g}" for value in holds)
                raise BenchError(f"{error}, with settle holds of {tried} us") from None
            attempt[name] += 1
            note(f"{error}; running {name} again with holds of {holds[attempt[name]] * 1e6:g} us")
            rest = next(item for item, (source, _) in REST.items() if source == name)
            for item in (name, rest):
                del runs[item], lines[item]

    for name in SETTLE:
        note(f"{name}: kept with settle holds of {holds[attempt[name]] * 1e6:g} us")
        line, waves = lines[name], runs[name]
        for label, time in settled[name].items():
            phase = next(phase for phase in line.phases if phase.label == label)
            rest = rests["high" if phase.levels["frac"] > 0.5 else "low"]
            ends = end_values(line, waves, label, bench.settle_waves)
            values = ", ".join(f"{net} {value:.4f} V ({(value - rest[net]) * 1e3:+.2f} mV)"
                               for net, value in ends.items())
            note(f"'{label}' settles to rest in {time * 1e6:.2f} us, ending at {values}")
    hold_up, hold_state = hold_times(settled["settle_low"] | settled["settle_high"], min_hold)
    figures = [(f"{net.lower()}_rest_v", rest_value(runs[name], wave, name))
               for name, net, wave in zip(REST, rest_nets, bench.rest_waves)]
    # holds near 1 ms at ss -40 C take too many steps at the default maximum, so the maximum grows
    # to a thousandth of the shorter hold while edges and ramps keep their guard steps; there it
    # matched the figures of 150 ns steps to 0.1 mV, where a two-hundredth was 5 mV off
    sequence_step = max(max_step, min(hold_up, hold_state) / options.hold_steps)
    note(f"settling to {tolerance * 1e3:g} mV of {', '.join(bench.settle_nets)},"
         f" holds of {hold_up * 1e6:g} us after a supply comes up and {hold_state * 1e6:g} us"
         f" otherwise, maximum step {sequence_step * 1e9:g} ns")

    # power sequences, with longer holds where a net still moves
    factors = [options.settle_growth ** count for count in range(options.settle_tries)]

    def check(line, waves):
        check_holds(line, waves, bench.settle_waves, rail, tolerance)

    for name in circuit.sequences:
        def simulate(up, state, name=name):
            line = plan(up, state)[name]
            step = max(max_step, min(up, state) / options.hold_steps)
            return line, bench.simulate(line, folder, step, note, max_step)

        line, waves, count = settled_sequence(
            name, [(hold_up * factor, hold_state * factor) for factor in factors], simulate,
            check, note)
        runs[name], lines[name] = waves, line
        factor = factors[count]
        note(f"{name}: holds of {hold_up * factor * 1e6:g} us and {hold_state * factor * 1e6:g} us,"
             f" run {count + 1} of at most {len(factors)}")

    # supply-off states, each from an operating point seeded by the end of its supply's fall
    rest_of = {False: "rest_low", True: "rest_high"}
    leakage = {}
    for high, name in rest_of.items():
        leakage[high] = {supply: rest_value(runs[name], current, name)
                         for supply, current in zip(SENSES, bench.currents)}
        note(f"leakage at rest with A {'high' if high else 'low'}:"
             f" VDD pin {leakage[high]['vdd'] * 1e9:.4f} nA,"
             f" VDDQ pin {leakage[high]['vddq'] * 1e9:.4f} nA")
    output = other(circuit.input)
    hold = OffHold(off_hold, options.hold_steps, max_step, off_tolerance, current_share,
                   current_floor, options.settle_growth, options.settle_tries)

    def pairs(fall):
        made = off_states(vdd, vddq, steps, circuit.input, off_hold, fall)
        return {line.name: (drop, line) for drop, line in made}

    off = []
    for name, (supply, high) in OFF.items():
        state, (drop, line), (fallen, waves) = supply_off(
            bench, name, pairs, folder, hold, leakage[high][other(supply)],
            0.0 if supply == output else rail, rest_value(runs[rest_of[high]], "x", rest_of[high]),
            note, lines[rest_of[high]].nodeset)
        runs[drop.name], runs[line.name] = fallen, waves
        lines[drop.name], lines[line.name] = drop, line
        off.append(state)
        fall = drop.phases[-1].stop - drop.phases[-1].start
        note(f"{drop.name}: {supply.upper()} held off for {fall * 1e6:g} us after its fall")
        note(f"{line.name}: {supply.upper()} off, A {'high' if high else 'low'} before,"
             f" {state.supply.upper()} pin {state.current * 1e9:.4f} nA against"
             f" {state.limit * 1e9:.4f} nA (ratio {state.ratio:.4f}), X {state.x:.4f} V,"
             f" {state.distance:.4f} V from the rail it held ({state.held:g} V); over {off_hold * 1e6:g} us {state.moved}"
             f" moves {state.moves[state.moved] * 1e3:.4f} mV and the current"
             f" {state.current_move * 1e9:.4g} nA")
    worst_ratio, worst_rail = off_worst(off)

    order = SETTLE + tuple(REST) + circuit.sequences
    order += tuple(name for pair in FALLS.items() for name in pair[::-1])
    runs = {name: runs[name] for name in order}
    lines = {name: lines[name] for name in order}
    for name, line in lines.items():
        note(f"scenario {name}: {line.time * 1e6:.3f} us, {len(runs[name]['time'])} points")
        for phase in line.phases:
            note(f"  {phase.start * 1e6:12.6f} to {phase.stop * 1e6:12.6f} us  {phase.label}")
    note(f"simulation time {clock.monotonic() - started:.1f} s")

    # figures
    devices = bench.devices + bench.bias_devices
    top, peaks = lv_max(devices, runs)
    note()
    for name, waves in runs.items():
        worst, _ = lv_max(devices, {name: waves})
        note(f"worst in {name:<12} {worst.value:.4f} V, {worst.device} v{worst.pair}"
             f" at {worst.time * 1e6:.6f} us")
    note()
    note(f"{'device':<20} {'d g s b':<28} {'pair':<5} {'volts':>7}  {'scenario':<12}"
         f" {'time (us)':>11}  phase")
    for item, peak in zip(devices, peaks):
        terminals = " ".join(net.rpartition(".")[2] for net in item.nodes.values())
        note(f"{peak.device:<20} {terminals:<28} v{peak.pair:<4} {peak.value:7.4f}"
             f"  {peak.scenario:<12} {peak.time * 1e6:11.6f}"
             f"  {phase_at(lines[peak.scenario], peak.time, steps[2])}")
    summary = (f"worst: {top.device} |v{top.pair}| = {top.value:.4f} V in {top.scenario} at"
               f" {top.time * 1e6:.6f} us ({phase_at(lines[top.scenario], top.time, steps[2])})")
    junction, _ = junction_max(devices, runs)
    joined = (f"worst junction: {junction.device} |v{junction.pair}| = {junction.value:.4f} V in"
              f" {junction.scenario} at {junction.time * 1e6:.6f} us"
              f" ({phase_at(lines[junction.scenario], junction.time, steps[2])})")
    off_summary = (f"supply off: largest current ratio {worst_ratio.ratio:.4f} in"
                   f" {worst_ratio.name}, X farthest from the rail it held by {worst_rail.distance:.4f} V"
                   f" in {worst_rail.name}")
    figures = [("lv_max_v", top.value), ("junction_max_v", junction.value), *figures,
               ("off_current_ratio", worst_ratio.ratio), ("x_off_rail_v", worst_rail.distance)]
    note()
    note(summary)
    note(joined)
    note(off_summary)
    for name, value in figures:
        note(figure_line(value, name))
    print(f"stress {options.cell} at {corner}, bias netlist {bench.bias or 'none'},"
          f" log {folder / 'stress.log'}", file=sys.stderr)
    for line in (summary, joined, off_summary):
        print(line, file=sys.stderr)
    return figures


def main(argv=None):
    try:
        figures = run(sys.argv[1:] if argv is None else argv)
    except BenchError as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(figure_line(value, name))
    return 0


if __name__ == "__main__":
    sys.exit(main())
