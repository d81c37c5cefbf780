import argparse
import sys
import time as clock
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from kit import (KIT_NETLIST, crossing, edges, input_time, kit_cell, kit_source,  # noqa: E402
                 lsup_cell, run_transient, transient_deck, value_at)
from stress import environment, log_writer, signoff_corner, title  # noqa: E402
from stresslib import BenchError, kit_subckts, spice_number  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]


@dataclass
class Verdict:
    switches: bool
    text: str


def judge(waves, plan, vddq, window, band):
    """Whether X, low at rest with A low, comes within band of VDDQ within window of A rising
    and within band of 0 V within window of A falling."""
    time, output = waves["time"], waves["x"]
    rest = value_at(time, output, plan.rise)
    if rest > band * vddq:
        return Verdict(False, f"X rests at {rest:.3f} V with A low")
    times = []
    for rising, start, stop in ((True, plan.rise, plan.fall), (False, plan.fall, plan.stop)):
        edge = "rising" if rising else "falling"
        trigger = input_time(waves, plan.vdd, start, stop, rising)
        if trigger + window > stop:
            raise BenchError(f"the results end {(stop - trigger) * 1e9:.3f} ns after A at half"
                             f" VDD, short of the {window * 1e9:g} ns window")
        level = (1 - band) * vddq if rising else band * vddq
        reached = crossing(time, output, level, rising, trigger, trigger + window)
        if reached is None:
            # rounded first, so that a level a hair under 0 V reads 0.000 and not -0.000
            end = round(value_at(time, output, trigger + window), 3) + 0.0
            return Verdict(False, f"X is {end:.3f} V {window * 1e9:g} ns after A {edge}")
        times.append(f"{(reached - trigger) * 1e9:.3f} ns after A {edge}")
    return Verdict(True, f"X within {band * 100:g} percent of its rail " + " and ".join(times))


def lowest(switches, low, high, steps):
    """Lowest VDD that switches, by bisection in a fixed number of steps, the last VDD that did
    not switch, and whether the lower bound itself switched."""
    if not low < high or steps < 1:
        raise BenchError(f"the search needs a lower bound under the upper one and at least one"
                         f" step, not {low:g} V, {high:g} V and {steps} steps")
    if not switches(high):
        raise BenchError(f"the cell does not switch at the upper bound, {high:g} V")
    if switches(low):
        return low, None, True
    for _ in range(steps):
        middle = (low + high) / 2
        if switches(middle):
            high = middle
        else:
            low = middle
    return high, low, False


def figure_line(name, value):
    return f"{name} = {value:.6f}"


def arguments(argv):
    parser = argparse.ArgumentParser(description="lowest VDD at which each level-up shifter"
                                                 " switches")
    parser.add_argument("--bias", type=Path)
    parser.add_argument("--bias-cell", default="LSBIAS_X1")
    parser.add_argument("--cell", default="LSUP_X1")
    parser.add_argument("--kit-netlist", default=KIT_NETLIST)
    parser.add_argument("--kit-cell", default="sg13g2_LevelUp")
    parser.add_argument("--load", default="10f")
    parser.add_argument("--low", default="0.3")
    parser.add_argument("--high", help="upper bound, the corner's VDD if not given")
    parser.add_argument("--steps", type=int, default=8)
    parser.add_argument("--slew", default="50p")
    parser.add_argument("--window", default="10n")
    parser.add_argument("--band", type=float, default=0.1)
    parser.add_argument("--max-step", default="20p")
    parser.add_argument("--spiceinit", type=Path, default=ROOT / ".spiceinit")
    parser.add_argument("--spice-options", default="method=gear")
    return parser.parse_args(argv)


def run(argv):
    options = arguments(argv)
    folder, vdd, vddq, corner = signoff_corner()
    header = Path(environment("SIGNOFF_HEADER"))
    netlist = Path(environment("SIGNOFF_NETLIST"))
    load = spice_number(options.load)
    low = spice_number(options.low)
    high = spice_number(options.high) if options.high else vdd
    window = spice_number(options.window)
    slew = spice_number(options.slew)
    max_step = spice_number(options.max_step)
    if not 0 < options.band < 0.5:
        raise BenchError(f"--band must lie between 0 and 0.5, not {options.band:g}")

    note = log_writer(folder / "lowvdd.log")
    process = environment("SIGNOFF_PROCESS")
    temperature = environment("SIGNOFF_TEMP")
    note(f"lowvdd bench at {corner}: process {process}, {temperature} C, VDDQ {vddq:g} V,"
         f" the corner's VDD {vdd:g} V")
    note(f"cell netlist {netlist} {title(netlist)}")
    note(f"bias netlist {options.bias} {title(options.bias) if options.bias else ''}")
    source = kit_source(options.kit_netlist)
    kit = kit_subckts(header)
    cells = [lsup_cell(header, netlist, options.cell, options.bias, options.bias_cell, kit),
             kit_cell(header, source, options.kit_cell, folder, kit)]
    note(f"kit netlist {source}, .subckt {options.kit_cell} copied to {cells[1].netlist}")
    resolution = (high - low) / 2 ** options.steps
    note(f"bisection from {low:g} V to {high:g} V in {options.steps} steps, resolution"
         f" {resolution * 1e3:.4g} mV; {options.bias_cell} on the same VDD as {options.cell}")
    note(f"switching: X within {options.band * 100:g} percent of its rail within"
         f" {window * 1e9:g} ns of A at half VDD, both edges, into {load * 1e15:g} fF, from the"
         f" DC operating point with A low; A in {options.slew} from 20 to 80 percent")

    half = window + 1e-9
    for name, value in (("vddq_v", vddq), ("band", options.band), ("window_ns", window * 1e9),
                        ("slew_ps", slew * 1e12), ("load_ff", load * 1e15),
                        ("rise_ns", edges(high, slew, half).rise * 1e9), ("half_ns", half * 1e9)):
        note(figure_line(name, value))

    started = clock.monotonic()
    figures = []
    for cell in cells:
        runs = []

        def switches(level, cell=cell, runs=runs):
            plan = edges(level, slew, half)
            path = folder / f"lowvdd_{cell.label}_{len(runs) + 1}.sp"
            waves = run_transient(path, transient_deck(
                cell, f"lowvdd {cell.name} at VDD {level:.6f} V at {corner}", header, vddq, plan,
                load, options.spice_options, max_step), folder, options.spiceinit, plan.stop)
            verdict = judge(waves, plan, vddq, window, options.band)
            runs.append(level)
            note(f"{cell.name} at VDD {level:.6f} V ({path.name}):"
                 f" {'switches' if verdict.switches else 'fails'}, {verdict.text}")
            return verdict.switches

        try:
            value, failed, at_bound = lowest(switches, low, high, options.steps)
        except BenchError as error:
            raise BenchError(f"{cell.name}: {error}") from None
        if at_bound:
            note(f"{cell.name} still switches at the lower bound, {low:g} V, so its figure is"
                 " the bound and not its lowest VDD")
        else:
            note(figure_line(f"{cell.label}_fail_v", failed))
        figures.append((f"{cell.label}_v", value))
    note(f"simulation time {clock.monotonic() - started:.1f} s")

    figures.append(("margin_v", figures[1][1] - figures[0][1]))
    note()
    for name, value in figures:
        note(figure_line(name, value))
    print(f"lowvdd {options.cell} and {options.kit_cell} at {corner}, log"
          f" {folder / 'lowvdd.log'}", file=sys.stderr)
    return figures


def main(argv=None):
    try:
        figures = run(sys.argv[1:] if argv is None else argv)
    except BenchError as error:
        print(f"lowvdd: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(figure_line(name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
