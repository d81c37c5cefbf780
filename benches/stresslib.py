import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

LV_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
PAIRS = ("gs", "gd", "gb", "ds")
JUNCTIONS = ("db", "sb")
GROUND = ("0", "gnd")

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6, "u": 1e-6,
            "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


class BenchError(Exception):
    pass


class ConvergenceError(BenchError):
    pass


def spice_number(text):
    # ngspice reads 1e as 1, which is more likely a cut exponent, so a unit may not start with e
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)"
                         r"(?:(meg|mil|[tgkmunpfa])[a-z]*|(?!e)[a-z]*)", text.strip().lower())
    if not match:
        raise BenchError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


# netlist reading

@dataclass
class Element:
    name: str
    nodes: list
    model: str
    line: int


@dataclass
class Subckt:
    name: str
    ports: list
    path: Path
    line: int
    elements: list = field(default_factory=list)


def _tokens(text, path, number):
    text = re.sub(r"\s*=\s*", "=", text)
    tokens = []
    current = ""
    depth = 0
    quote = False
    for char in text:
        if char == "'":
            quote = not quote
        elif not quote and char == "{":
            depth += 1
        elif not quote and char == "}":
            depth -= 1
            if depth < 0:
                break
        if char.isspace() and not quote and depth == 0:
            if current:
                tokens.append(current)
            current = ""
        else:
            current += char
    if quote or depth != 0:
        raise BenchError(f"{path}:{number}: unbalanced quote or brace")
    if current:
        tokens.append(current)
    return tokens


def _logical_lines(path):
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"cannot read netlist {path}: {error}") from None
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        body = re.split(r"\s\$|;|//", raw, maxsplit=1)[0].strip()
        if not body or body.startswith("*"):
            continue
        if body.startswith("+"):
            if not lines:
                raise BenchError(f"{path}:{number}: continuation line with nothing to continue")
            lines[-1][1] += " " + body[1:]
            continue
        lines.append([number, body])
    return lines


def _plain(token):
    return "=" not in token


def _check_name(token, path, number):
    if not re.fullmatch(r"[^\s=(){}'\"]+", token):
        raise BenchError(f"{path}:{number}: cannot parse {token!r}")


def read_netlist(path):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"netlist {path} does not exist")
    subckts = {}
    current = None
    for number, body in _logical_lines(path):
        tokens = _tokens(body, path, number)
        head = tokens[0].lower()
        if head == ".subckt":
            if current is not None:
                raise BenchError(f"{path}:{number}: .subckt inside .subckt {current.name}")
            names = [token for token in tokens[1:] if _plain(token) and token.lower() != "params:"]
            if not names:
                raise BenchError(f"{path}:{number}: .subckt without a name")
            for token in names:
                _check_name(token, path, number)
            current = Subckt(names[0], names[1:], path, number)
        elif head == ".ends":
            if current is None:
                raise BenchError(f"{path}:{number}: .ends without .subckt")
            if current.name.lower() in subckts:
                raise BenchError(f"{path}:{number}: .subckt {current.name} is defined twice")
            subckts[current.name.lower()] = current
            current = None
        elif head in (".param", ".end"):
            continue
        elif head in (".option", ".options", ".global") and current is None:
            continue
        elif head.startswith("."):
            raise BenchError(f"{path}:{number}: {tokens[0]} is not handled by the stress bench")
        elif current is None:
            raise BenchError(f"{path}:{number}: element outside any .subckt")
        elif not head[0].isalpha():
            raise BenchError(f"{path}:{number}: cannot parse {body!r}")
        else:
            current.elements.append(_element(tokens, path, number))
    if current is not None:
        raise BenchError(f"{path}: .subckt {current.name} has no .ends")
    if not subckts:
        raise BenchError(f"{path}: no .subckt found")
    return subckts


def netlist_cell(path, name):
    """Every subcircuit of a netlist, and the one named, which must be there."""
    subckts = read_netlist(path)
    if name.lower() not in subckts:
        raise BenchError(f"{path} holds no .subckt {name}")
    return subckts, subckts[name.lower()]


def _element(tokens, path, number):
    _check_name(tokens[0], path, number)
    if tokens[0][0].lower() != "x":
        if len(tokens) < 3:
            raise BenchError(f"{path}:{number}: element {tokens[0]} has too few fields")
        # a 1.2 V device written as anything but a subcircuit call would escape the measurement
        if any(re.match(r"sg13(g2)?_lv_", token.lower()) for token in tokens):
            raise BenchError(f"{path}:{number}: {tokens[0]} is a 1.2 V device that is not an"
                             " X instance, which the stress bench does not read")
        return Element(tokens[0], tokens[1:3], "", number)
    plain = [token for token in tokens if _plain(token)]
    count = len(plain)
    if tokens[:count] != plain:
        raise BenchError(f"{path}:{number}: a value follows the parameters in {' '.join(tokens)!r}")
    for token in plain:
        _check_name(token, path, number)
    if count < 3:
        raise BenchError(f"{path}:{number}: instance {tokens[0]} has no model or no nodes")
    return Element(tokens[0], plain[1:-1], plain[-1], number)


def kit_subckts(header):
    """Names of every .subckt in the model folders that the header loads."""
    folders = set()
    try:
        text = Path(header).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"cannot read header {header}: {error}") from None
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() in (".lib", ".include", ".inc"):
            folders.add(Path(os.path.expandvars(words[1].strip("'\""))).parent)
    names = set()
    for folder in folders:
        for model in sorted(folder.glob("*.lib")):
            for match in re.finditer(r"^\s*\.subckt\s+(\S+)", model.read_text(errors="replace"),
                                     re.MULTILINE | re.IGNORECASE):
                names.add(match.group(1).lower())
    if not names:
        raise BenchError(f"no model subcircuits found through {header}")
    return names


@dataclass
class Device:
    path: str
    cell: str
    model: str
    nodes: dict


def lv_devices(subckts, top, instance, port_nets, kit_names, label=None):
    """Every 1.2 V device below top, with the simulator's name for each terminal."""
    cell = subckts[top.lower()]
    label = label or cell.name
    devices = []
    for element in cell.elements:
        if not element.name.lower().startswith("x"):
            continue
        nets = [_net(node, instance, port_nets) for node in element.nodes]
        model = element.model.lower()
        if model in LV_MODELS:
            if len(nets) != 4:
                raise BenchError(f"{cell.path}:{element.line}: {element.name} has {len(nets)}"
                                 f" nodes, {model} needs drain, gate, source and bulk")
            devices.append(Device(f"{label}:{element.name}", label, model,
                                  dict(zip("dgsb", nets))))
        elif model in subckts:
            child = subckts[model]
            if len(nets) != len(child.ports):
                raise BenchError(f"{cell.path}:{element.line}: {element.name} has {len(nets)}"
                                 f" nodes, {child.name} has {len(child.ports)} ports")
            child_nets = {port.lower(): net for port, net in zip(child.ports, nets)}
            devices += lv_devices(subckts, model, f"{instance}.{element.name.lower()}", child_nets,
                                  kit_names, f"{label}:{element.name}")
        elif model not in kit_names:
            raise BenchError(f"{cell.path}:{element.line}: {element.name} uses {element.model},"
                             " which is neither in the netlist nor in the kit")
    return devices


def _net(node, instance, port_nets):
    node = node.lower()
    if node in GROUND:
        return "0"
    if node in port_nets:
        return port_nets[node]
    return f"{instance}.{node}"


def instance_line(name, cell, nets):
    """An X line that wires the ports of cell by name."""
    missing = [port for port in cell.ports if port.lower() not in nets]
    if missing:
        raise BenchError(f"{cell.path}: {cell.name} port {', '.join(missing)}"
                         " has no net in the bench")
    unused = sorted(set(nets) - {port.lower() for port in cell.ports})
    if unused:
        raise BenchError(f"{cell.path}: {cell.name} has no port {', '.join(unused).upper()}")
    return " ".join([name] + [nets[port.lower()] for port in cell.ports] + [cell.name])


# simulation

ERROR_PATTERNS = re.compile(
    r"^\s*(error|fatal)|simulation interrupted|simulation\(s\) aborted|timestep too small"
    r"|circuit not parsed|no such vector|could not find", re.IGNORECASE | re.MULTILINE)


def run_batch(deck, workdir, spiceinit, raw=None):
    """Run one deck in workdir, writing waveforms to raw if named, and return its log text; any
    sign of trouble raises."""
    workdir = Path(workdir)
    deck = Path(deck)
    if not Path(spiceinit).is_file():
        raise BenchError(f"{spiceinit} does not exist")
    if Path(spiceinit).resolve() != (workdir / ".spiceinit").resolve():
        shutil.copyfile(spiceinit, workdir / ".spiceinit")
    log = workdir / (deck.stem + ".log")
    if shutil.which("ngspice") is None:
        raise BenchError("ngspice is not on PATH")
    command = ["ngspice", "-b"] + (["-r", Path(raw).name] if raw else []) + [deck.name]
    with open(log, "w") as out:
        result = subprocess.run(command, cwd=workdir, stdout=out, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        _fail(text, f"ngspice exited with {result.returncode} on {deck.name}, see {log}")
    if ERROR_PATTERNS.search(text):
        _fail(text, f"ngspice reported an error on {deck.name}, see {log}")
    return text


def run_ngspice(deck, workdir, spiceinit, stop_time=None):
    """Run one deck in workdir and return its waveforms; any sign of trouble raises."""
    raw = Path(workdir) / (Path(deck).stem + ".raw")
    log = Path(workdir) / (Path(deck).stem + ".log")
    raw.unlink(missing_ok=True)
    run_batch(deck, workdir, spiceinit, raw)
    if not raw.is_file():
        raise BenchError(f"ngspice wrote no {raw.name}, see {log}")
    waves = read_raw(raw)
    if stop_time is not None and waves["time"][-1] < stop_time * (1 - 1e-9):
        raise BenchError(f"{raw.name} stops at {waves['time'][-1]:.6g} s before {stop_time:.6g} s")
    return waves


def run_from_operating_point(deck, workdir, spiceinit, stop_time, what=""):
    """run_ngspice for a transient that must start from the DC operating point: where ngspice
    finds no DC solution it starts from a transient of its own, whose end need not be the rest."""
    waves = run_ngspice(deck, workdir, spiceinit, stop_time)
    log = Path(workdir) / (Path(deck).stem + ".log")
    if re.search(r"transient op started", log.read_text(errors="replace"), re.IGNORECASE):
        raise BenchError(f"ngspice found no DC operating point {what or 'for ' + Path(deck).name}"
                         f" and fell back to a transient, see {log}")
    return waves


def _fail(text, message):
    kind = ConvergenceError if "timestep too small" in text.lower() else BenchError
    for line in text.splitlines():
        if ERROR_PATTERNS.search(line):
            raise kind(f"{message}: {line.strip()}")
    raise kind(message)


def read_raw(path):
    """Vectors of an ngspice raw file by lower-case net name, v( ) removed."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}") from None

    # header, up to the line that opens the data
    start = 0
    while True:
        end = data.find(b"\n", start)
        if end < 0:
            raise BenchError(f"{path} holds no data section")
        kind = data[start:end]
        if kind in (b"Binary:", b"Values:"):
            break
        start = end + 1
    header = data[:start].decode(errors="replace").splitlines()
    body = data[end + 1:]
    fields = {}
    names = None
    for index, line in enumerate(header):
        key, _, value = line.partition(":")
        if key.strip().lower() == "variables":
            names = _variables(path, header[index + 1:])
            break
        fields[key.strip().lower()] = value.strip()
    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except (KeyError, ValueError):
        raise BenchError(f"{path} has no variable or point count") from None
    if names is None:
        raise BenchError(f"{path} has no variable list")
    if "complex" in fields.get("flags", "") or count < 1 or len(names) != count:
        raise BenchError(f"{path} is not a real-valued raw file of {count} vectors")
    if points < 1:
        raise BenchError(f"{path} holds no time points")

    # values
    if kind == b"Binary:":
        size = 8 * count * points
        if len(body) < size:
            raise BenchError(f"{path} is truncated, {len(body)} bytes for {points} points")
        if len(body) > size:
            raise BenchError(f"{path} holds {len(body) - size} bytes past its {points} points")
        table = np.frombuffer(body, dtype="<f8").reshape(points, count)
    else:
        table = _ascii_values(path, body, count, points)
    if not np.all(np.isfinite(table)):
        raise BenchError(f"{path} holds values that are not finite")

    waves = {}
    for index, name in enumerate(names):
        key = name.lower()
        if key.startswith("v(") and key.endswith(")"):
            key = key[2:-1]
        waves[key] = table[:, index]
    if "time" not in waves:
        raise BenchError(f"{path} is not a transient result")
    return waves


def _variables(path, lines):
    """Names from the lines of index, name and type that follow Variables:."""
    rows = [line.split() for line in lines if line.strip()]
    for number, row in enumerate(rows):
        if len(row) < 3 or row[0] != str(number):
            raise BenchError(f"{path}: cannot read variable {number}, {' '.join(row)!r}")
    return [row[1] for row in rows]


def _ascii_values(path, body, count, points):
    """The table of a Values: section, a line for each vector and the point's index first."""
    lines = [line.split() for line in body.decode(errors="replace").splitlines() if line.strip()]
    if not body.endswith(b"\n"):
        raise BenchError(f"{path} is truncated inside its last line")
    if len(lines) < count * points:
        raise BenchError(f"{path} is truncated, {len(lines)} value lines for {points} points"
                         f" of {count} vectors")
    if len(lines) > count * points:
        raise BenchError(f"{path} holds {len(lines)} value lines, more than {points} points"
                         f" of {count} vectors")
    numbers = []
    for number, words in enumerate(lines):
        point, column = divmod(number, count)
        if column == 0 and (len(words) != 2 or words[0] != str(point)):
            raise BenchError(f"{path}: point {point} does not start with its index")
        if column and len(words) != 1:
            raise BenchError(f"{path}: point {point} has {len(words)} words for vector {column}")
        try:
            numbers.append(float(words[-1]))
        except ValueError:
            raise BenchError(f"{path}: point {point} holds {words[-1]!r}") from None
    return np.array(numbers).reshape(points, count)


# measurement

@dataclass
class Peak:
    device: str
    pair: str
    value: float
    scenario: str
    time: float


def node_wave(waves, net, device, scenario):
    if net == "0":
        return np.zeros_like(waves["time"])
    if net not in waves:
        raise BenchError(f"node {net} of {device} is missing from the {scenario} results")
    return waves[net]


def device_peaks(device, waves, scenario, pairs=PAIRS):
    """Largest magnitude of each terminal pair of one device over one run."""
    volts = {terminal: node_wave(waves, net, device.path, scenario)
             for terminal, net in device.nodes.items()}
    if len(waves["time"]) == 0:
        raise BenchError(f"the {scenario} results hold no time points")
    peaks = []
    for pair in pairs:
        difference = np.abs(volts[pair[0]] - volts[pair[1]])
        index = int(np.argmax(difference))
        peaks.append(Peak(device.path, pair, float(difference[index]), scenario,
                          float(waves["time"][index])))
    return peaks


def worst_per_device(devices, runs, pairs=PAIRS):
    """runs maps scenario to waveforms; returns the worst Peak of every device, in device order."""
    if not devices:
        raise BenchError("no sg13_lv_nmos or sg13_lv_pmos device to measure")
    if not runs:
        raise BenchError("no simulation results to measure")
    worst = {}
    for scenario, waves in runs.items():
        for device in devices:
            for peak in device_peaks(device, waves, scenario, pairs):
                if device.path not in worst or peak.value > worst[device.path].value:
                    worst[device.path] = peak
    return [worst[device.path] for device in devices]


def lv_max(devices, runs, pairs=PAIRS):
    peaks = worst_per_device(devices, runs, pairs)
    top = peaks[0]
    for peak in peaks[1:]:
        if peak.value > top.value:
            top = peak
    return top, peaks


def junction_max(devices, runs):
    """The largest drain-bulk or source-bulk magnitude, which lv_max leaves out."""
    return lv_max(devices, runs, JUNCTIONS)
