"""Hand comparisons of the droop, start-up and static current of bench lsbias."""

import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from lsbias import printed  # noqa: E402
from stresslib import BenchError, run_batch  # noqa: E402

LOG_NAMES = ("loads", "vdd_v", "vddq_v", "band_v", "vbias_up_v", "vbias_final_together_v",
             "startup_together_us", "droop_rise_v", "droop_fall_v", "charge_rise_fc",
             "charge_fall_fc", "charge_startup_fc", "vbias_v", "i_static_na", "decap_ff")
FREQUENCY = 10e6
SWEEP_STEP = 0.02
EDGES = ("rise", "fall")

# simulated over hand, lowest and highest
STATIC_BAND = (0.98, 1.02)
# the capacitance at rest is the largest over the dip and the decaps' 5 um channels lag a
# sub-nanosecond edge, so the simulated droop can only be the deeper one
DROOP_BAND = (1.0, 1.1)
STARTUP_BAND = (0.9, 1.1)


def bench_values(log):
    try:
        text = Path(log).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"cannot read the bench log {log}: {error}") from None
    return printed(text, LOG_NAMES)


def chain_devices(path):
    """Sizes of the source chain, the sg13_hv_pmos on a VDDQ NWell, in their order from VDDQ
    to VBIAS. A schematic and an extracted netlist name the devices and inner nets apart."""
    devices = []
    for line in Path(path).read_text().splitlines():
        tokens = line.lower().split()
        if len(tokens) < 6 or not tokens[0].startswith("x") or tokens[5] != "sg13_hv_pmos" \
                or tokens[4] != "vddq":
            continue
        sizes = dict(token.split("=", 1) for token in tokens[6:] if "=" in token)
        devices.append(((tokens[1], tokens[3]), (sizes.get("w"), sizes.get("l"))))
    if not devices:
        raise BenchError(f"{path} holds no device of the source chain (sg13_hv_pmos on VDDQ)")
    order, node, left = [], "vddq", list(devices)
    while left:
        found = [device for device in left if node in device[0]]
        if len(found) != 1:
            raise BenchError(f"the source chain of {path} does not run in series from VDDQ"
                             f" ({len(found)} devices on {node})")
        (ends, size), = found
        left.remove(found[0])
        order.append(size)
        node = ends[1] if ends[0] == node else ends[0]
    if node != "vbias":
        raise BenchError(f"the source chain of {path} ends on {node}, not on VBIAS")
    return order


def run_deck(folder, spiceinit, name, lines, names):
    """Writes a deck of lines under folder, runs it and returns the values it prints."""
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join([*lines, ".end"]) + "\n")
    return printed(run_batch(deck, folder, spiceinit), names)


def chain_current(run, folder, spiceinit, vbias):
    """Current of the source chain alone with its drain held at the rest VBIAS."""
    if chain_devices(HERE / "chain.cir") != chain_devices(run / "cells.spice"):
        raise BenchError(f"the chain of chain.cir differs from that of {run / 'cells.spice'}")
    lines = [f"* source chain alone at {run.name}",
             f".include {(run / 'header.spice').resolve()}",
             f".param vbias={vbias:.9g}",
             f".include {HERE / 'chain.cir'}"]
    return run_deck(folder, spiceinit, "chain", lines, ["i_chain_na"])["i_chain_na"]


def sweep_points(low, high):
    inner = np.arange(math.ceil(low / SWEEP_STEP) * SWEEP_STEP, high, SWEEP_STEP)
    inner = [round(float(value), 9) for value in inner
             if min(value - low, high - value) > SWEEP_STEP / 10]
    return [low, *inner, high]


def sweep(run, folder, spiceinit, points):
    """Current that the cell drives into VBIAS, and the capacitance on VBIAS, with VBIAS held at
    each point."""
    control = []
    for index, volts in enumerate(points):
        control += [f"alter vhold dc = {volts:.9g}",
                    "op",
                    f"let current_na_{index} = i(vhold)*1e9",
                    f"print current_na_{index}",
                    f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
                    f"let cap_ff_{index} = -imag(i(vhold))/(2*pi*{FREQUENCY:g})*1e15",
                    f"print cap_ff_{index}"]
    lines = [f"* LSBIAS_X1 with VBIAS held at {run.name}",
             f".include {(run / 'header.spice').resolve()}",
             f".include {(run / 'cells.spice').resolve()}",
             f".include {HERE / 'charge.cir'}",
             ".control", *control, ".endc"]
    names = [f"{kind}_{index}" for index in range(len(points)) for kind in ("current_na", "cap_ff")]
    values = run_deck(folder, spiceinit, "charge", lines, names)
    return {"vbias_v": list(points),
            "current_na": [values[f"current_na_{index}"] for index in range(len(points))],
            "cap_ff": [values[f"cap_ff_{index}"] for index in range(len(points))]}


def startup_hand(record):
    """Time for the cell to charge VBIAS from its value when both supplies are up to the edge of
    the band, as the sum of the charge of each step of the sweep over the current at that step.
    The loads' charge is spread evenly over the rise."""
    bench = record["bench"]
    volts = np.array(record["sweep"]["vbias_v"])
    current = np.array(record["sweep"]["current_na"]) * 1e-9
    cap = np.array(record["sweep"]["cap_ff"]) * 1e-15
    low = bench["vbias_up_v"]
    high = bench["vbias_final_together_v"] - bench["band_v"]
    if len(volts) < 2 or not (len(volts) == len(current) == len(cap)):
        raise BenchError("the sweep needs at least two points with a current and a capacitance")
    if np.any(np.diff(volts) <= 0) or not math.isclose(volts[0], low, abs_tol=1e-6) \
            or not math.isclose(volts[-1], high, abs_tol=1e-6):
        raise BenchError(f"the sweep runs from {volts[0]:.6f} to {volts[-1]:.6f} V, not upwards"
                         f" from {low:.6f} to {high:.6f} V")
    if np.any(current <= 0):
        index = int(np.argmin(current))
        raise BenchError(f"the cell drives {current[index] * 1e9:.3f} nA into VBIAS at"
                         f" {volts[index]:.3f} V, so VBIAS would not rise")
    loads = bench["loads"] * bench["charge_startup_fc"] * 1e-15 / (high - low)
    return float(np.trapezoid((cap + loads) / current, volts))


def comparisons(record):
    """Rows of (name, simulated, hand, unit, band); each must lie within its band."""
    bench = record["bench"]
    rows = [("static current", bench["i_static_na"], record["chain_na"], "nA", STATIC_BAND)]
    for edge in EDGES:
        hand = bench["loads"] * bench[f"charge_{edge}_fc"] / bench["decap_ff"]
        rows.append((f"droop, A {'rising' if edge == 'rise' else 'falling'}",
                     bench[f"droop_{edge}_v"], hand, "V", DROOP_BAND))
    rows.append(("start-up, supplies together", bench["startup_together_us"],
                 startup_hand(record) * 1e6, "us", STARTUP_BAND))
    for name, simulated, hand, _, (low, high) in rows:
        if not hand > 0 or not low <= simulated / hand <= high:
            raise BenchError(f"{record['corner']}: {name} is {simulated:.6g} against {hand:.6g}"
                             f" by hand, a ratio outside {low:g} to {high:g}")
    return rows


def table(records):
    lines = ["| Corner | Figure | Bench | Hand | Bench over hand | Allowed |",
             "|---|---|---|---|---|---|"]
    for record in records:
        for name, simulated, hand, unit, (low, high) in comparisons(record):
            lines.append(f"| {record['corner']} | {name} | {simulated:.4g} {unit} |"
                         f" {hand:.4g} {unit} | {simulated / hand:.3f} | {low:g} to {high:g} |")
    return "\n".join(lines)


def make_record(run, folder, spiceinit):
    bench = bench_values(run / "lsbias.log")
    low = bench["vbias_up_v"]
    high = bench["vbias_final_together_v"] - bench["band_v"]
    if not high > low:
        raise BenchError(f"VBIAS is {low:.6f} V when both supplies are up, already past"
                         f" {high:.6f} V")
    return {"made_by": "studies/lsbias_bench/compare.py", "corner": run.name, "bench": bench,
            "chain_na": chain_current(run, folder, spiceinit, bench["vbias_v"]),
            "sweep": sweep(run, folder, spiceinit, sweep_points(low, high))}


def load_record(path):
    """A record written by this script, with every number in place."""
    try:
        record = json.loads(Path(path).read_text())
        numbers = [record["chain_na"], *(record["bench"][name] for name in LOG_NAMES)]
        sweep_lists = [record["sweep"][name] for name in ("vbias_v", "current_na", "cap_ff")]
        corner = record["corner"]
    except (OSError, UnicodeDecodeError, json.JSONDecodeError, KeyError, TypeError) as error:
        raise BenchError(f"cannot read the record {path}: {error!r}") from None
    numbers += [value for values in sweep_lists for value in values]
    if not isinstance(corner, str) or not all(
            isinstance(value, (int, float)) and math.isfinite(value) for value in numbers):
        raise BenchError(f"the record {path} holds a value that is not a finite number")
    if len({len(values) for values in sweep_lists}) != 1:
        raise BenchError(f"the sweep of the record {path} has lists of unequal length")
    return record


def arguments(argv):
    parser = argparse.ArgumentParser(description="hand comparisons of bench lsbias")
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--run", type=Path, action="append",
                        help="a corner's run folder of bench lsbias, with lsbias.log")
    source.add_argument("--record", type=Path, action="append",
                        help="a record that an earlier run of this script wrote")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "lsbias_bench")
    parser.add_argument("--spiceinit", type=Path, default=ROOT / ".spiceinit")
    return parser.parse_args(argv)


def main(argv=None):
    options = arguments(sys.argv[1:] if argv is None else argv)
    records = []
    try:
        for path in options.record or []:
            records.append(load_record(path))
        for run in options.run or []:
            folder = options.out / run.name
            folder.mkdir(parents=True, exist_ok=True)
            record = make_record(run, folder, options.spiceinit)
            path = options.out / f"record_{run.name}.json"
            path.write_text(json.dumps(record, indent=1) + "\n")
            records.append(load_record(path))
        print(table(records))
    except BenchError as error:
        print(f"compare: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
