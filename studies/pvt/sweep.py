"""Runs the stress bench of one cell at the points of its PVT configuration, each as its own signoff sim run."""

import argparse
import json
import shlex
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import stress_cells

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
OPTIONS = "--spice-options"


class BadConfig(Exception):
    pass


def read_config(config, cell):
    """The point names and the bench's command of a sweep configuration of cell."""
    try:
        data = tomllib.loads(Path(config).read_text())
        names = [corner["name"] for corner in data["corner"]]
        library = data["library"]["cells"]
    except (OSError, KeyError, TypeError, tomllib.TOMLDecodeError) as error:
        raise BadConfig(f"cannot read the points of {relative(config)}: {error}") from None
    if library != [cell.name]:
        raise BadConfig(f"{relative(config)} is a configuration of {library}, not of {cell.name}")
    benches = [bench for bench in data.get("bench", []) if bench.get("name") == cell.bench]
    if len(benches) != 1 or not isinstance(benches[0].get("command"), str):
        raise BadConfig(f"{relative(config)} has no single [[bench]] {cell.bench} with a command")
    return names, benches[0]["command"]


def spice_options(command):
    """The text given to the bench's --spice-options, or None where the bench keeps its default."""
    try:
        words = shlex.split(command)
    except ValueError as error:
        raise BadConfig(f"cannot split the bench command: {error}") from None
    found = []
    for index, word in enumerate(words):
        if word == OPTIONS:
            if index + 1 == len(words):
                raise BadConfig(f"{OPTIONS} without a value in the bench command")
            found.append(words[index + 1])
        elif word.startswith(OPTIONS + "="):
            found.append(word.split("=", 1)[1])
    if len(found) > 1:
        raise BadConfig(f"{OPTIONS} given {len(found)} times in the bench command")
    return found[0] if found else None


def output(*command):
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except OSError:
        return None
    return done.stdout.strip() if done.returncode == 0 else None


def changed_paths(root=ROOT, git="git"):
    """Every path of the work tree that differs from HEAD, untracked ones included, or None where git fails."""
    try:
        done = subprocess.run([git, "status", "--porcelain", "-z", "--untracked-files=all"], cwd=root,
                              capture_output=True)
    except OSError:
        return None
    if done.returncode != 0:
        return None
    paths = []
    entries = iter(done.stdout.decode(errors="replace").split("\0"))
    for entry in entries:
        if not entry:
            continue
        if len(entry) < 4 or entry[2] != " ":
            return None
        paths.append(entry[3:])
        # a rename or copy is followed by the path it came from
        if "R" in entry[:2] or "C" in entry[:2]:
            next(entries, None)
    return paths


def relative(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def run_point(name, folder, config, bench, signoff="signoff"):
    folder.mkdir(parents=True)
    command = [signoff, "sim", relative(config), bench, "--corner", name, "-j", "1",
               "--out", relative(folder / "sim")]
    record = {"point": name, "command": " ".join(command), "exit": None, "error": ""}
    started = time.monotonic()
    try:
        with open(folder / "stdout.txt", "w") as stdout, open(folder / "stderr.txt", "w") as stderr:
            record["exit"] = subprocess.run(command, cwd=ROOT, stdout=stdout, stderr=stderr,
                                            stdin=subprocess.DEVNULL).returncode
    except OSError as error:
        record["error"] = str(error)
    record["seconds"] = round(time.monotonic() - started, 1)

    # the bench's own output, kept beside signoff's
    run_folder = folder / "sim" / "spec" / bench / name
    for source, target in (("command.log", "bench.log"), ("stress.log", "stress.log")):
        if (run_folder / source).is_file():
            shutil.copyfile(run_folder / source, folder / target)
    (folder / "run.json").write_text(json.dumps(record, indent=1) + "\n")
    return record


def summary_line(folder, name, bench):
    path = folder / "stdout.txt"
    lines = path.read_text(errors="replace").splitlines() if path.is_file() else []
    return next((line.split(": ", 1)[1] for line in lines if line.startswith(f"{bench} {name}")), "no result line")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("points", nargs="*", help="point names; every point of the configuration when none")
    parser.add_argument("--cell", default=stress_cells.DEFAULT, help=f"one of {', '.join(stress_cells.CELLS)}")
    parser.add_argument("--config", type=Path, help="by default CELL/pvt.toml")
    parser.add_argument("--out", type=Path, help="by default build/pvt/CELL")
    parser.add_argument("--jobs", type=int, default=1, help="runs at once, each one ngspice thread")
    parser.add_argument("--signoff", default="signoff", help="the signoff command")
    options = parser.parse_args(argv)

    try:
        cell = stress_cells.cell(options.cell)
    except ValueError as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 2
    options.config = options.config or cell.study / "pvt.toml"
    options.out = options.out or ROOT / "build" / "pvt" / cell.folder
    try:
        known, command = read_config(options.config, cell)
        spice = spice_options(command)
    except BadConfig as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 2
    chosen = options.points or known
    if unknown := [name for name in chosen if name not in known]:
        print(f"sweep: no point {', '.join(unknown)} in {relative(options.config)}", file=sys.stderr)
        return 2
    if len(set(chosen)) != len(chosen):
        print("sweep: a point is named twice", file=sys.stderr)
        return 2

    # start from an empty folder, so that no earlier result is read as this sweep's
    if options.out.exists():
        shutil.rmtree(options.out)
    options.out.mkdir(parents=True)
    sweep = {
        "cell": cell.name,
        "config": relative(options.config),
        "bench_command": command,
        "spice_options": spice,
        "points": chosen,
        "all_points": len(chosen) == len(known),
        "jobs": options.jobs,
        "commit": output("git", "rev-parse", "HEAD"),
        "changed": changed_paths(),
        "date": output("date"),
    }
    (options.out / "sweep.json").write_text(json.dumps(sweep, indent=1) + "\n")
    print(f"sweep: {len(chosen)} points, {options.jobs} at once, results in {relative(options.out)}")

    def one(name):
        # a point that can't be run is left without run.json, so that it reads as not measured
        try:
            record = run_point(name, options.out / name, options.config, cell.bench, options.signoff)
        except Exception as error:
            print(f"{name}: not run, {error}", flush=True)
            return None
        outcome = f"exit {record['exit']}" if record["exit"] is not None else record["error"]
        line = summary_line(options.out / name, name, cell.bench)
        print(f"{name}: {line} ({outcome}, {record['seconds']:.0f} s)", flush=True)
        return record

    started = time.monotonic()
    with ThreadPoolExecutor(max_workers=max(1, options.jobs)) as pool:
        list(pool.map(one, chosen))
    sweep["seconds"] = round(time.monotonic() - started, 1)
    (options.out / "sweep.json").write_text(json.dumps(sweep, indent=1) + "\n")
    print(f"sweep: done in {sweep['seconds']:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
