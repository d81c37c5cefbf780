"""Delays and energy of bench kit at 10 fF against a second deck that measures with .meas."""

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

CELLS = {"lsup": ("LSUP_X1", "xl"), "kit": ("sg13g2_LevelUp", "xk")}
EDGES = {"rise": "X rising", "fall": "X falling"}
LOAD = 10e-15
LOG_NAMES = ("vdd_v", "vddq_v", "slew_ps", "rise_ns", "half_ns",
             *(f"{cell}_{edge}_10f_ps" for cell in CELLS for edge in EDGES),
             *(f"{cell}_energy_10f_fj" for cell in CELLS),
             *(f"{cell}_leakage_pw" for cell in CELLS))
DECK_NAMES = (*(f"{cell}_{edge}_ps" for cell in CELLS for edge in EDGES),
              *(f"{cell}_{supply}_fc" for cell in CELLS for supply in ("vdd", "vddq")))

# bench over second deck, lowest and highest
BAND = (0.98, 1.02)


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


def deck_lines(run, bench, bias, kit_copy):
    vdd, vddq = bench["vdd_v"], bench["vddq_v"]
    rise = bench["rise_ns"] * 1e-9
    fall = rise + bench["half_ns"] * 1e-9
    stop = fall + bench["half_ns"] * 1e-9
    ramp = bench["slew_ps"] * 1e-12 / SLEW_SPAN
    control = [f"tran 1p {stop:.12g} 0 1p"]
    for cell, (_, output) in CELLS.items():
        for edge in EDGES:
            control.append(f"meas tran {cell}_{edge} trig v(a) val={vdd / 2:.9g} {edge}=1"
                           f" targ v({output}) val={vddq / 2:.9g} {edge}=1")
            control.append(f"let {cell}_{edge}_ps = {cell}_{edge}*1e12")
        for supply, meter in (("vdd", "dd"), ("vddq", "q")):
            control.append(f"meas tran {cell}_q{meter} integ i(v{cell}{meter}) from=0"
                           f" to={stop:.12g}")
            control.append(f"let {cell}_{supply}_fc = {cell}_q{meter}*1e15")
    control.append("print " + " ".join(DECK_NAMES))
    return [f"* bench kit, second deck at {run.name}",
            f".include {(run / 'header.spice').resolve()}",
            f".include {(run / 'cells.spice').resolve()}",
            f".include {bias.resolve()}",
            f".include {kit_copy.resolve()}",
            f".param vdd={vdd:.9g} vddq={vddq:.9g} load={LOAD:.6g}",
            f".param rise={rise:.12g} fall={fall:.12g} ramp={ramp:.12g}",
            f".include {HERE / 'delay.cir'}",
            ".control", *control, ".endc", ".end"]


def energy(record, cell):
    """Supply energy of the cycle less the bench's leakage over it, halved."""
    bench, deck = record["bench"], record["deck"]
    stop = (bench["rise_ns"] + 2 * bench["half_ns"]) * 1e-9
    total = (bench["vdd_v"] * deck[f"{cell}_vdd_fc"]
             + bench["vddq_v"] * deck[f"{cell}_vddq_fc"]) * 1e-15
    return (total - bench[f"{cell}_leakage_pw"] * 1e-12 * stop) / 2 * 1e15


def comparisons(record):
    """Rows of (name, bench, second deck, unit); each ratio must lie within BAND."""
    bench, deck = record["bench"], record["deck"]
    rows = []
    for cell, (name, _) in CELLS.items():
        for edge, words in EDGES.items():
            rows.append((f"{name} delay, {words}", bench[f"{cell}_{edge}_10f_ps"],
                         deck[f"{cell}_{edge}_ps"], "ps"))
        rows.append((f"{name} energy", bench[f"{cell}_energy_10f_fj"], energy(record, cell),
                     "fJ"))
    low, high = BAND
    for name, simulated, second, _ in rows:
        if not second > 0 or not low <= simulated / second <= high:
            raise BenchError(f"{record['corner']}: {name} is {simulated:.6g} against"
                             f" {second:.6g} in the second deck, a ratio outside {low:g} to"
                             f" {high:g}")
    return rows


def table(records):
    lines = ["| Corner | Figure | Bench | Second deck | Bench over second deck |",
             "|---|---|---|---|---|"]
    for record in records:
        for name, simulated, second, unit in comparisons(record):
            lines.append(f"| {record['corner']} | {name} | {simulated:.2f} {unit} |"
                         f" {second:.2f} {unit} | {simulated / second:.4f} |")
    return "\n".join(lines)


def make_record(run, folder, spiceinit, kit_netlist):
    bench, bias = bench_values(run / "kit.log")
    bias = Path(bias) if Path(bias).is_absolute() else ROOT / bias
    kit_copy = copy_subckt(kit_source(kit_netlist), CELLS["kit"][0],
                           folder / f"{CELLS['kit'][0]}.spice")
    deck = folder / "delay.sp"
    deck.write_text("\n".join(deck_lines(run, bench, bias, kit_copy)) + "\n")
    values = printed(run_batch(deck, folder, spiceinit), DECK_NAMES)
    return {"made_by": "studies/kit/meas_kit.py", "corner": run.name, "bench": bench,
            "deck": values}


def load_record(path):
    try:
        record = json.loads(Path(path).read_text())
        numbers = [record["bench"][name] for name in LOG_NAMES]
        numbers += [record["deck"][name] for name in DECK_NAMES]
        corner = record["corner"]
    except (OSError, UnicodeDecodeError, json.JSONDecodeError, KeyError, TypeError) as error:
        raise BenchError(f"cannot read the record {path}: {error!r}") from None
    if not isinstance(corner, str) or not all(
            isinstance(value, (int, float)) and math.isfinite(value) for value in numbers):
        raise BenchError(f"the record {path} holds a value that is not a finite number")
    return record


def arguments(argv):
    parser = argparse.ArgumentParser(description="second deck for bench kit")
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--run", type=Path, action="append",
                        help="a corner's run folder of bench kit, with kit.log")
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
            folder = options.out / "kit" / run.name
            folder.mkdir(parents=True, exist_ok=True)
            record = make_record(run, folder, options.spiceinit, options.kit_netlist)
            path = options.out / f"kit_{run.name}.json"
            path.write_text(json.dumps(record, indent=1) + "\n")
            records.append(load_record(path))
        print(table(records))
    except BenchError as error:
        print(f"meas_kit: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
