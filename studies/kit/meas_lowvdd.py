"""Single-point decks at the lowest VDD of bench lowvdd and one step below it."""

import argparse
import json
import math
import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from kit import KIT_NETLIST, SLEW_SPAN, copy_subckt, kit_source  # noqa: E402
from lsbias import printed  # noqa: E402
from stresslib import BenchError, run_batch  # noqa: E402

CELLS = {"lsup": "LSUP_X1", "kit": "sg13g2_LevelUp"}
POINTS = {"found": "lowest VDD", "below": "one step below"}
LOG_NAMES = ("vddq_v", "band", "window_ns", "slew_ps", "load_ff", "rise_ns", "half_ns",
             *(f"{cell}_{kind}" for cell in CELLS for kind in ("v", "fail_v")))
LEVELS = ("x_rest_v", "x_high_v", "x_low_v")


def bench_values(log):
    try:
        text = Path(log).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"cannot read the bench log {log}: {error}") from None
    values = printed(text, LOG_NAMES)
    bias = re.search(r"^bias netlist (\S+) ", text, re.MULTILINE)
    if not bias:
        raise BenchError(f"{log} names no bias netlist")
    return values, bias.group(1)


def times(bench):
    """Start of A's rise, the ends of both windows counted from A at half VDD, and the stop."""
    rise = bench["rise_ns"] * 1e-9
    half = bench["half_ns"] * 1e-9
    ramp = bench["slew_ps"] * 1e-12 / SLEW_SPAN
    window = bench["window_ns"] * 1e-9
    return rise, rise + ramp / 2 + window, rise + half + ramp / 2 + window, rise + 2 * half


def deck_lines(run, bench, cell, vdd, includes):
    rise, high_at, low_at, stop = times(bench)
    ramp = bench["slew_ps"] * 1e-12 / SLEW_SPAN
    control = [f"tran 1p {stop:.12g} 0 5p"]
    for name, when in zip(LEVELS, (rise, high_at, low_at)):
        measure = name.removesuffix("_v")
        control += [f"meas tran {measure} find v(x) at={when:.12g}", f"let {name} = {measure}"]
    control.append("print " + " ".join(LEVELS))
    return [f"* bench lowvdd, {CELLS[cell]} at VDD {vdd:.6f} V at {run.name}",
            f".include {(run / 'header.spice').resolve()}",
            *(f".include {path.resolve()}" for path in includes),
            f".param vdd={vdd:.9g} vddq={bench['vddq_v']:.9g}"
            f" load={bench['load_ff'] * 1e-15:.6g}",
            f".param rise={rise:.12g} fall={rise + bench['half_ns'] * 1e-9:.12g}"
            f" ramp={ramp:.12g}",
            f".include {HERE / f'switch_{cell}.cir'}",
            ".control", *control, ".endc", ".end"]


def switches(point, vddq, band):
    return (point["x_rest_v"] <= band * vddq and point["x_high_v"] >= (1 - band) * vddq
            and point["x_low_v"] <= band * vddq)


def comparisons(record):
    """Rows of (cell, point, VDD, X at rest, X after A rises, X after A falls, switches); the
    lowest VDD must switch and the step below must not."""
    bench = record["bench"]
    rows = []
    for cell, name in CELLS.items():
        for point, expected in (("found", True), ("below", False)):
            values = record["points"][f"{cell}_{point}"]
            figure = bench[f"{cell}_v" if point == "found" else f"{cell}_fail_v"]
            if not math.isclose(values["vdd_v"], figure, abs_tol=1e-6):
                raise BenchError(f"{record['corner']}: {name} {POINTS[point]} was run at"
                                 f" {values['vdd_v']:.6f} V, not at the bench's {figure:.6f} V")
            result = switches(values, bench["vddq_v"], bench["band"])
            if result != expected:
                verb = "does not switch" if expected else "switches"
                raise BenchError(f"{record['corner']}: {name} {verb} at {values['vdd_v']:.6f} V"
                                 f" ({POINTS[point]})")
            rows.append((name, POINTS[point], values["vdd_v"],
                         *(values[level] for level in LEVELS), result))
    return rows


def table(records):
    lines = ["| Corner | Cell | Point | VDD (V) | X at rest (V) | X after A rises (V) |"
             " X after A falls (V) | Switches |",
             "|---|---|---|---|---|---|---|---|"]
    for record in records:
        for name, point, vdd, rest, high, low, result in comparisons(record):
            lines.append(f"| {record['corner']} | {name} | {point} | {vdd:.6f} | {rest:.3f} |"
                         f" {high:.3f} | {low:.3f} | {'yes' if result else 'no'} |")
    return "\n".join(lines)


def make_record(run, folder, spiceinit, kit_netlist):
    bench, bias = bench_values(run / "lowvdd.log")
    bias = Path(bias) if Path(bias).is_absolute() else ROOT / bias
    kit_copy = copy_subckt(kit_source(kit_netlist), CELLS["kit"],
                           folder / f"{CELLS['kit']}.spice")
    includes = {"lsup": [run / "cells.spice", bias], "kit": [kit_copy]}
    points = {}
    for cell in CELLS:
        for point, figure in (("found", f"{cell}_v"), ("below", f"{cell}_fail_v")):
            deck = folder / f"{cell}_{point}.sp"
            deck.write_text("\n".join(deck_lines(run, bench, cell, bench[figure],
                                                 includes[cell])) + "\n")
            values = printed(run_batch(deck, folder, spiceinit), LEVELS)
            points[f"{cell}_{point}"] = {"vdd_v": bench[figure], **values}
    return {"made_by": "studies/kit/meas_lowvdd.py", "corner": run.name, "bench": bench,
            "points": points}


def load_record(path):
    try:
        record = json.loads(Path(path).read_text())
        numbers = [record["bench"][name] for name in LOG_NAMES]
        for cell in CELLS:
            for point in POINTS:
                values = record["points"][f"{cell}_{point}"]
                numbers += [values[name] for name in ("vdd_v", *LEVELS)]
        corner = record["corner"]
    except (OSError, UnicodeDecodeError, json.JSONDecodeError, KeyError, TypeError) as error:
        raise BenchError(f"cannot read the record {path}: {error!r}") from None
    if not isinstance(corner, str) or not all(
            isinstance(value, (int, float)) and math.isfinite(value) for value in numbers):
        raise BenchError(f"the record {path} holds a value that is not a finite number")
    return record


def arguments(argv):
    parser = argparse.ArgumentParser(description="single-point decks for bench lowvdd")
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--run", type=Path, action="append",
                        help="a corner's run folder of bench lowvdd, with lowvdd.log")
    source.add_argument("--record", type=Path, action="append",
                        help="a record that an earlier run of this script wrote")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "kit_study")
    parser.add_argument("--kit-netlist", default=KIT_NETLIST)
    parser.add_argument("--spiceinit", type=Path, default=ROOT / ".spiceinit")
    return parser.parse_args(argv)


def main(argv=None):
    options = arguments(sys.argv[1:] if argv is None else argv)
    records = []
    try:
        for path in options.record or []:
            records.append(load_record(path))
        for run in options.run or []:
            folder = options.out / "lowvdd" / run.name
            folder.mkdir(parents=True, exist_ok=True)
            record = make_record(run, folder, options.spiceinit, options.kit_netlist)
            path = options.out / f"lowvdd_{run.name}.json"
            path.write_text(json.dumps(record, indent=1) + "\n")
            records.append(load_record(path))
        print(table(records))
    except BenchError as error:
        print(f"meas_lowvdd: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
