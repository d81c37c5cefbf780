import argparse
import os
import re
import sys
import time as clock
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from lsbias import printed  # noqa: E402
from stress import environment, log_writer, pwl, signoff_corner, title  # noqa: E402
from stresslib import (BenchError, instance_line, kit_subckts, lv_devices,  # noqa: E402
                       netlist_cell, run_batch, run_from_operating_point, spice_number)

ROOT = Path(__file__).resolve().parents[1]
KIT_NETLIST = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/spice/sg13g2_io.spi"
STATES = ("low", "high")
METERS = ("vdd", "vddq")
# the ramp of A runs from rail to rail, and the slew is given from 20 to 80 percent
SLEW_SPAN = 0.6
RAIL_BAND = 0.01
DIGITS = {"_ps": 3, "_fj": 4, "_pw": 3, "_v": 6}


@dataclass
class Cell:
    label: str
    name: str
    netlist: Path
    line: str
    bias_netlist: Path | None = None
    bias_line: str | None = None

    def includes(self):
        paths = [self.netlist] + ([self.bias_netlist] if self.bias_netlist else [])
        return [f".include {Path(path).resolve()}" for path in paths]


@dataclass
class Edges:
    """A static from the operating point, then a rising and a falling ramp half a period apart."""
    vdd: float
    ramp: float
    rise: float
    half: float

    @property
    def fall(self):
        return self.rise + self.half

    @property
    def stop(self):
        return self.rise + 2 * self.half

    def points(self):
        return [(0.0, 0.0), (self.rise, 0.0), (self.rise + self.ramp, self.vdd),
                (self.fall, self.vdd), (self.fall + self.ramp, 0.0)]


def edges(vdd, slew, half, rise=1e-9):
    if not slew > 0 or not half > slew / SLEW_SPAN:
        raise BenchError(f"a slew of {slew * 1e12:g} ps needs a half period longer than its ramp")
    return Edges(vdd, slew / SLEW_SPAN, rise, half)


# cells

def copy_subckt(source, name, target):
    """The text of one subcircuit of a library file, written alone to target."""
    try:
        lines = Path(source).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"cannot read {source}: {error}") from None
    starts = [index for index, line in enumerate(lines)
              if re.match(rf"\s*\.subckt\s+{re.escape(name)}(\s|$)", line, re.IGNORECASE)]
    if len(starts) != 1:
        raise BenchError(f"{source} defines .subckt {name} {len(starts)} times, not once")
    ends = [index for index in range(starts[0] + 1, len(lines))
            if re.match(r"\s*\.(ends|subckt)\b", lines[index], re.IGNORECASE)]
    if not ends or not re.match(r"\s*\.ends\b", lines[ends[0]], re.IGNORECASE):
        raise BenchError(f"{source}: .subckt {name} has no .ends")
    Path(target).write_text(f"* {name}, copied from {source}\n"
                            + "\n".join(lines[starts[0]:ends[0] + 1]) + "\n")
    return Path(target)


def lsup_cell(header, netlist, name, bias, bias_name, kit=None):
    kit = kit or kit_subckts(header)
    subckts, cell = netlist_cell(netlist, name)
    nets = {"a": "a", "vbias": "vbias", "x": "x", "vdd": "celldd", "vddq": "cellq", "vss": "0"}
    line = instance_line("xdut", cell, nets)
    lv_devices(subckts, name, "xdut", nets, kit)
    if bias is None:
        raise BenchError(f"{name} needs a bias cell, so the bench needs --bias")
    bias_subckts, bias_cell = netlist_cell(bias, bias_name)
    shared = sorted(set(bias_subckts) & set(subckts))
    if shared:
        raise BenchError(f"{netlist} and {bias} both define {', '.join(shared)}")
    bias_nets = {"vbias": "vbias", "vdd": "biasdd", "vddq": "biasq", "vss": "0"}
    bias_line = instance_line("xbias", bias_cell, bias_nets)
    lv_devices(bias_subckts, bias_name, "xbias", bias_nets, kit)
    return Cell("lsup", name, Path(netlist), line, Path(bias), bias_line)


def kit_cell(header, source, name, folder, kit=None):
    kit = kit or kit_subckts(header)
    copy = copy_subckt(source, name, Path(folder) / f"{name}.spice")
    subckts, cell = netlist_cell(copy, name)
    nets = {"vdd": "celldd", "iovdd": "cellq", "vss": "0", "i": "a", "o": "x"}
    line = instance_line("xdut", cell, nets)
    lv_devices(subckts, name, "xdut", nets, kit)
    return Cell("kit", name, copy, line)


def kit_source(text):
    path = Path(os.path.expandvars(text))
    if "$" in str(path):
        raise BenchError(f"{text} names a variable that is not set")
    if not path.is_file():
        raise BenchError(f"kit netlist {path} does not exist")
    return path


# decks

def deck(cell, heading, header, vdd, vddq, stimulus, load, options, analysis):
    text = [f"* {heading}", f".include {Path(header).resolve()}", *cell.includes(),
            "",
            "* supplies, each cell on its own 0 V meters",
            f"vvdd vdd 0 {vdd:.9g}",
            f"vvddq vddq 0 {vddq:.9g}",
            "vcelldd vdd celldd 0",
            "vcellq vddq cellq 0"]
    if cell.bias_line:
        text += ["vbiasdd vdd biasdd 0", "vbiasq vddq biasq 0", cell.bias_line]
    text += ["",
             "* input and cell",
             f"va a 0 {stimulus}",
             cell.line,
             f"cload x 0 {load:.6g}",
             ""]
    if options.strip():
        text.append(f".option {options.strip()}")
    return "\n".join(text + analysis + [".end"]) + "\n"


def meters(cell):
    return ["cell"] + (["bias"] if cell.bias_line else [])


def static_deck(cell, heading, header, vdd, vddq, load, options):
    lets = []
    for state, level in zip(STATES, (0.0, vdd)):
        names = [f"{state}_x"]
        lets += [f"alter va dc = {level:.9g}", "op", f"let {state}_x = v(x)"]
        for part in meters(cell):
            for meter, node in zip(METERS, ("dd", "q")):
                lets.append(f"let {state}_{part}_{meter} = i(v{part}{node})")
                names.append(f"{state}_{part}_{meter}")
        lets.append("print " + " ".join(names))
    return deck(cell, heading, header, vdd, vddq, "dc 0", load, options,
                [".control", "set numdgt=10", *lets, ".endc"])


def static_names(cell):
    return [f"{state}_x" for state in STATES] + [
        f"{state}_{part}_{meter}" for state in STATES for part in meters(cell)
        for meter in METERS]


def transient_deck(cell, heading, header, vddq, plan, load, options, max_step):
    saves = ["v(a)", "v(x)", "i(vcelldd)", "i(vcellq)"]
    return deck(cell, heading, header, plan.vdd, vddq, f"pwl {pwl(plan.points())}", load,
                options, [".save " + " ".join(saves),
                          f".tran 1p {plan.stop:.15g} 0 {max_step:.6g}"])


def run_static(path, text, folder, spiceinit, names):
    path.write_text(text)
    return printed(run_batch(path, folder, spiceinit), names)


def run_transient(path, text, folder, spiceinit, stop):
    path.write_text(text)
    waves = run_from_operating_point(path, folder, spiceinit, stop)
    for name in ("a", "x"):
        if name not in waves:
            raise BenchError(f"{name} is missing from the results of {path.name}")
    return waves


# measurement

def crossing(time, wave, level, rising, start, stop):
    """First time in start to stop at which wave passes level in the given direction, or None."""
    inside = np.nonzero((time >= start) & (time <= stop))[0]
    if len(inside) < 2:
        raise BenchError(f"no time points between {start * 1e9:g} and {stop * 1e9:g} ns")
    times, values = time[inside], wave[inside]
    past = values >= level if rising else values <= level
    if past[0] or not past.any():
        return None
    index = int(np.argmax(past))
    fraction = (level - values[index - 1]) / (values[index] - values[index - 1])
    return float(times[index - 1] + fraction * (times[index] - times[index - 1]))


def value_at(time, wave, when):
    if not time[0] <= when <= time[-1]:
        raise BenchError(f"the results do not reach {when * 1e9:g} ns")
    return float(np.interp(when, time, wave))


def input_time(waves, vdd, start, stop, rising):
    """A at half VDD on the edge between start and stop."""
    edge = "rises" if rising else "falls"
    time = crossing(waves["time"], waves["a"], vdd / 2, rising, start, stop)
    if time is None:
        raise BenchError(f"A never {edge} through {vdd / 2:.4g} V between {start * 1e9:g}"
                         f" and {stop * 1e9:g} ns")
    return time


def delay(waves, vdd, vddq, start, stop, rising, band=RAIL_BAND):
    """From A at half VDD to X at half VDDQ on the edge between start and stop; X must have been
    on the other side before and must end within band of its rail."""
    time, output = waves["time"], waves["x"]
    edge = "rises" if rising else "falls"
    trigger = input_time(waves, vdd, start, stop, rising)
    before = value_at(time, output, start)
    if (before >= vddq / 2) == rising:
        raise BenchError(f"X is {before:.3f} V at {start * 1e9:g} ns, already past"
                         f" {vddq / 2:.4g} V before A {edge}")
    target = crossing(time, output, vddq / 2, rising, start, stop)
    if target is None:
        raise BenchError(f"X never {edge} through {vddq / 2:.4g} V after A {edge} at"
                         f" {trigger * 1e9:.3f} ns")
    if not target > trigger:
        raise BenchError(f"X {edge} through {vddq / 2:.4g} V at {target * 1e9:.3f} ns, before A"
                         f" at {trigger * 1e9:.3f} ns")
    end = value_at(time, output, stop)
    rail = vddq if rising else 0.0
    if abs(end - rail) > band * vddq:
        raise BenchError(f"X stops at {end:.4f} V at {stop * 1e9:g} ns, short of its rail"
                         f" {rail:g} V by more than {band * 100:g} percent of VDDQ")
    return target - trigger


def supply_power(waves, vdd, vddq, part="cell"):
    names = [f"i(v{part}dd)", f"i(v{part}q)"]
    missing = [name for name in names if name not in waves]
    if missing:
        raise BenchError(f"{', '.join(missing)} missing from the results")
    return vdd * waves[names[0]] + vddq * waves[names[1]]


def transition_energy(time, power, rise, fall, leak_low, leak_high):
    """Supply energy of one rise and one fall, halved, less the leakage of each state over the
    time that A spends in it; rise and fall are A's crossings of half VDD."""
    if not time[0] <= rise < fall <= time[-1]:
        raise BenchError(f"A's edges at {rise * 1e9:g} and {fall * 1e9:g} ns do not lie in order"
                         " inside the results")
    total = float(np.trapezoid(power, time))
    low = (rise - time[0]) + (time[-1] - fall)
    leakage = leak_low * low + leak_high * (fall - rise)
    energy = (total - leakage) / 2
    if not energy > 0:
        raise BenchError(f"the supplies give {total * 1e15:.4g} fJ over both edges against"
                         f" {leakage * 1e15:.4g} fJ of leakage, so no energy is left for the"
                         " transitions")
    return energy


def static_power(values, vdd, vddq, part, state):
    return vdd * values[f"{state}_{part}_vdd"] + vddq * values[f"{state}_{part}_vddq"]


def leakage(values, vdd, vddq, part, band=RAIL_BAND):
    """Mean static power of A low and A high from one part's meters; X must sit at its rail."""
    for state, rail in zip(STATES, (0.0, vddq)):
        output = values[f"{state}_x"]
        if abs(output - rail) > band * vddq:
            raise BenchError(f"X is {output:.4f} V at rest with A {state}, so the cell does not"
                             " follow A")
    powers = {state: static_power(values, vdd, vddq, part, state) for state in STATES}
    for state, power in powers.items():
        if not power > 0:
            raise BenchError(f"the {part} draws {power * 1e12:.4g} pW at rest with A {state},"
                             " not a positive power")
    return powers


def slower(delays):
    """The edge with the larger delay of a cell, and that delay."""
    if not delays:
        raise BenchError("no delays to compare")
    edge = max(delays, key=delays.get)
    return edge, delays[edge]


def ratio(name, numerator, denominator):
    if not numerator > 0 or not denominator > 0:
        raise BenchError(f"{name} needs two positive figures, not {numerator:.6g} and"
                         f" {denominator:.6g}")
    return numerator / denominator


def figure_line(name, value):
    places = next((count for suffix, count in DIGITS.items() if name.endswith(suffix)), 6)
    return f"{name} = {value:.{places}f}"


def load_label(value):
    return f"{value * 1e15:g}f"


# bench

def arguments(argv):
    parser = argparse.ArgumentParser(description="LSUP_X1 against the kit's level-up shifter")
    parser.add_argument("--bias", type=Path)
    parser.add_argument("--bias-cell", default="LSBIAS_X1")
    parser.add_argument("--cell", default="LSUP_X1")
    parser.add_argument("--kit-netlist", default=KIT_NETLIST)
    parser.add_argument("--kit-cell", default="sg13g2_LevelUp")
    parser.add_argument("--loads", default="10f,20f")
    parser.add_argument("--slew", default="50p")
    parser.add_argument("--half", default="10n")
    parser.add_argument("--max-step", default="5p")
    parser.add_argument("--share", type=int, default=8)
    parser.add_argument("--spiceinit", type=Path, default=ROOT / ".spiceinit")
    parser.add_argument("--spice-options", default="method=gear")
    return parser.parse_args(argv)


def run(argv):
    options = arguments(argv)
    folder, vdd, vddq, corner = signoff_corner()
    header = Path(environment("SIGNOFF_HEADER"))
    netlist = Path(environment("SIGNOFF_NETLIST"))
    loads = [spice_number(value) for value in options.loads.split(",") if value]
    if not loads or min(loads) <= 0:
        raise BenchError(f"--loads needs positive capacitances, not {options.loads!r}")
    if options.share < 1:
        raise BenchError("--share must be at least 1")
    plan = edges(vdd, spice_number(options.slew), spice_number(options.half))
    max_step = spice_number(options.max_step)

    note = log_writer(folder / "kit.log")
    note(f"kit bench at {corner}, VDD {vdd:g} V, VDDQ {vddq:g} V,"
         f" loads {', '.join(load_label(load) for load in loads)}")
    note(f"cell netlist {netlist} {title(netlist)}")
    note(f"bias netlist {options.bias} {title(options.bias) if options.bias else ''}")
    source = kit_source(options.kit_netlist)
    kit = kit_subckts(header)
    cells = [lsup_cell(header, netlist, options.cell, options.bias, options.bias_cell, kit),
             kit_cell(header, source, options.kit_cell, folder, kit)]
    note(f"kit netlist {source}, .subckt {options.kit_cell} copied to {cells[1].netlist}")
    note(f"A from 0 to {vdd:g} V in {plan.ramp * 1e12:.2f} ps ({options.slew} from 20 to 80"
         f" percent), rising at {plan.rise * 1e9:g} ns and falling at {plan.fall * 1e9:g} ns,"
         f" from the DC operating point with A low")
    note("energy and leakage from each cell's VDD and VDDQ meters; the input source and the bias"
         " cell's own meters are not counted")
    for name, value in (("vdd_v", vdd), ("vddq_v", vddq),
                        ("slew_ps", plan.ramp * SLEW_SPAN * 1e12), ("rise_ns", plan.rise * 1e9),
                        ("half_ns", plan.half * 1e9)):
        note(figure_line(name, value))

    started = clock.monotonic()
    figures = {}
    powers = {}
    for cell in cells:
        path = folder / f"kit_{cell.label}_static.sp"
        values = run_static(path, static_deck(cell, f"kit {cell.name} at rest at {corner}",
                                              header, vdd, vddq, loads[0],
                                              options.spice_options),
                            folder, options.spiceinit, static_names(cell))
        powers[cell.label] = leakage(values, vdd, vddq, "cell")
        figures[f"{cell.label}_leakage_pw"] = np.mean(list(powers[cell.label].values())) * 1e12
        note(f"{cell.name} at rest: " + ", ".join(
            f"A {state} {power * 1e12:.3f} pW" for state, power in powers[cell.label].items()))
        if cell.bias_line:
            bias = leakage(values, vdd, vddq, "bias")
            share = np.mean(list(bias.values())) / options.share
            figures[f"{cell.label}_leakage_bias_pw"] = (
                figures[f"{cell.label}_leakage_pw"] + share * 1e12)
            note(f"{options.bias_cell} at rest: " + ", ".join(
                f"A {state} {power * 1e12:.3f} pW" for state, power in bias.items())
                + f", a share of one in {options.share} is {share * 1e12:.3f} pW")

        for load in loads:
            label = load_label(load)
            path = folder / f"kit_{cell.label}_{label}.sp"
            waves = run_transient(path, transient_deck(
                cell, f"kit {cell.name} into {label}F at {corner}", header, vddq, plan, load,
                options.spice_options, max_step), folder, options.spiceinit, plan.stop)
            delays = {"rise": delay(waves, vdd, vddq, plan.rise, plan.fall, True),
                      "fall": delay(waves, vdd, vddq, plan.fall, plan.stop, False)}
            rise = input_time(waves, vdd, plan.rise, plan.fall, True)
            fall = input_time(waves, vdd, plan.fall, plan.stop, False)
            energy = transition_energy(waves["time"], supply_power(waves, vdd, vddq), rise,
                                       fall, powers[cell.label]["low"],
                                       powers[cell.label]["high"])
            for edge, value in delays.items():
                figures[f"{cell.label}_{edge}_{label}_ps"] = value * 1e12
            figures[f"{cell.label}_energy_{label}_fj"] = energy * 1e15
            edge, _ = slower(delays)
            note(f"{cell.name} into {label}F: {len(waves['time'])} points, rise"
                 f" {delays['rise'] * 1e12:.3f} ps, fall {delays['fall'] * 1e12:.3f} ps"
                 f" (the {edge} is the slower), {energy * 1e15:.4f} fJ a transition")
    note(f"simulation time {clock.monotonic() - started:.1f} s")

    lsup, reference = (cell.label for cell in cells)
    for load in loads:
        label = load_label(load)
        for edge in ("rise", "fall"):
            figures[f"{edge}_ratio_{label}"] = ratio(
                f"{edge}_ratio_{label}", figures[f"{lsup}_{edge}_{label}_ps"],
                figures[f"{reference}_{edge}_{label}_ps"])
        worst = [slower({edge: figures[f"{part}_{edge}_{label}_ps"] for edge in ("rise", "fall")})
                 for part in (lsup, reference)]
        figures[f"delay_ratio_{label}"] = ratio(f"delay_ratio_{label}", worst[0][1], worst[1][1])
        figures[f"energy_ratio_{label}"] = ratio(
            f"energy_ratio_{label}", figures[f"{lsup}_energy_{label}_fj"],
            figures[f"{reference}_energy_{label}_fj"])
    figures["leakage_ratio"] = ratio("leakage_ratio", figures[f"{lsup}_leakage_bias_pw"],
                                     figures[f"{reference}_leakage_pw"])
    note()
    for name, value in figures.items():
        note(figure_line(name, value))
    print(f"kit {options.cell} against {options.kit_cell} at {corner}, log {folder / 'kit.log'}",
          file=sys.stderr)
    return list(figures.items())


def main(argv=None):
    try:
        figures = run(sys.argv[1:] if argv is None else argv)
    except BenchError as error:
        print(f"kit: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(figure_line(name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
