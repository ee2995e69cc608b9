# Terminal voltages of every device
import argparse
import math
import re
import sys
from dataclasses import dataclass
from itertools import combinations
from pathlib import Path

import numpy as np

# A device's terminal pair may exceed the corner's vdd by this share at no time
MARGIN = 1.05

GROUND = {"0", "gnd"}

# An .include or .lib line, its file name quoted or a single word
FILE_LINE = re.compile(r"""^(\.include|\.inc|\.lib)\s+("[^"]*"|'[^']*'|\S+)(.*)$""", re.IGNORECASE)

# Kit devices by model name, with their terminals in netlist order
FET = re.compile(r"^sky130_fd_pr__[np]fet_\w+$")
CAPACITOR = re.compile(r"^sky130_fd_pr__cap_mim_m[34]_[12]$")
FET_TERMINALS = ("d", "g", "s", "b")
CAPACITOR_TERMINALS = ("c0", "c1")


class VoltageError(RuntimeError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    nodes: dict


@dataclass(frozen=True)
class Pair:
    device: str
    terminals: tuple
    volts: float
    time: float
    limit: float

    @property
    def passed(self):
        return self.volts <= self.limit


# Netlist

def logical_lines(text):
    """Lines with their continuations joined, comments, blank lines and .control blocks dropped, in lower case
    but for the file name of an .include or .lib."""
    lines = []
    control = False
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].strip()
        lowered = line.lower()
        if lowered.startswith(".control"):
            control = True
            continue
        if lowered.startswith(".endc"):
            control = False
            continue
        if control or not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise VoltageError(f"continuation line with nothing to continue: {raw.strip()!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return [lower_case(line) for line in lines]


def lower_case(line):
    """A line in lower case, the file name of an .include or .lib kept as written: SPICE ignores the case of
    keywords and node names, but the file system does not ignore it in paths."""
    match = FILE_LINE.match(line)
    if not match or (match.group(1).lower() == ".lib" and not match.group(3).strip()):
        return line.lower()
    keyword, name, rest = match.groups()
    return f"{keyword.lower()} {name}{rest.lower()}"


def expand(text, folder, seen=()):
    """The netlist's lines with every .include read in place."""
    lines = []
    for line in logical_lines(text):
        words = line.split()
        if words[0] in (".include", ".inc"):
            match = FILE_LINE.match(line)
            if not match:
                raise VoltageError(f"{words[0]} without a file")
            path = Path(match.group(2).strip("\"'"))
            path = path if path.is_absolute() else Path(folder) / path
            if path in seen:
                raise VoltageError(f"{path} includes itself")
            if not path.is_file():
                raise VoltageError(f"{path}: included file not found")
            lines += expand(path.read_text(), path.parent, seen + (path,))
        else:
            lines.append(line)
    return lines


def positional(words):
    """The words of an element line up to its first parameter."""
    found = []
    for word in words:
        if "=" in word:
            break
        found.append(word)
    return found


def split_subcircuits(lines):
    subcircuits = {}
    top = []
    current = None
    for line in lines:
        words = line.split()
        if words[0] == ".subckt":
            if current is not None:
                raise VoltageError(f"nested .subckt {words[1] if len(words) > 1 else ''}")
            if len(words) < 2:
                raise VoltageError(".subckt without a name")
            current = words[1]
            subcircuits[current] = (positional(words[2:]), [])
        elif words[0] == ".ends":
            if current is None:
                raise VoltageError(".ends without .subckt")
            current = None
        elif current is not None:
            subcircuits[current][1].append(line)
        else:
            top.append(line)
    if current is not None:
        raise VoltageError(f".subckt {current} has no .ends")
    return subcircuits, top


def flatten(lines, subcircuits, prefix="", ports=None, depth=0):
    if depth > 20:
        raise VoltageError("subcircuits nest deeper than 20 levels")
    ports = ports or {}

    # Name an internal node as ngspice does
    def node(name):
        if name in GROUND:
            return "0"
        if name in ports:
            return ports[name]
        return prefix + name

    found = []
    for line in lines:
        words = line.split()
        kind = words[0][0]
        if kind == ".":
            continue
        if kind == "x":
            fields = positional(words)
            if len(fields) < 3:
                raise VoltageError(f"instance without nodes: {line!r}")
            name, nodes, model = fields[0], fields[1:-1], fields[-1]
            if model in subcircuits:
                formal, body = subcircuits[model]
                if len(formal) != len(nodes):
                    raise VoltageError(f"{prefix}{name} gives {len(nodes)} nodes to {model}, which has "
                                       f"{len(formal)}")
                mapping = {port: node(actual) for port, actual in zip(formal, nodes)}
                found += flatten(body, subcircuits, f"{prefix}{name}.", mapping, depth + 1)
            elif FET.match(model):
                found.append(kit_device(prefix + name, model, nodes, FET_TERMINALS, node))
            elif CAPACITOR.match(model):
                found.append(kit_device(prefix + name, model, nodes, CAPACITOR_TERMINALS, node))
            else:
                raise VoltageError(f"{prefix}{name}: model {model} is neither a subcircuit of the netlist nor a "
                                   "kit device that the check knows")
        elif kind == "m":
            fields = positional(words)
            if len(fields) < 6:
                raise VoltageError(f"MOSFET without four nodes and a model: {line!r}")
            found.append(kit_device(prefix + fields[0], fields[5], fields[1:5], FET_TERMINALS, node))
    return found


def kit_device(name, model, nodes, terminals, node):
    if len(nodes) != len(terminals):
        raise VoltageError(f"{name}: {model} takes {len(terminals)} nodes, the netlist gives {len(nodes)}")
    return Device(name, model, {terminal: node(actual) for terminal, actual in zip(terminals, nodes)})


def devices(text, folder="."):
    """Every kit device that the netlist's top level instantiates, flattened, with ngspice's node names."""
    subcircuits, top = split_subcircuits(expand(text, folder))
    found = flatten(top, subcircuits)
    names = [device.name for device in found]
    if len(set(names)) != len(names):
        raise VoltageError("two devices share a name")
    if not found:
        raise VoltageError("the netlist instantiates no kit device")
    return found


def nodes(found):
    """Every node that a device touches, ground left out."""
    return sorted({node for device in found for node in device.nodes.values()} - {"0"})


# Transient

def read_data(text):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, by vector name."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise VoltageError("the transient data is empty")
    header = [word.lower() for word in lines[0]]
    if header[0] != "time":
        raise VoltageError(f"the transient data does not begin with a header of vector names ({lines[0][:3]})")
    if len(set(header)) != len(header):
        raise VoltageError("a vector appears twice in the header")
    rows = lines[1:]
    if len(rows) < 2:
        raise VoltageError(f"the transient data holds {len(rows)} time points")
    for number, row in enumerate(rows, start=2):
        if len(row) != len(header):
            raise VoltageError(f"line {number} has {len(row)} values for {len(header)} vectors")
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        bad = next(number for number, row in enumerate(rows, start=2) if not all(is_number(word) for word in row))
        raise VoltageError(f"line {bad} holds a word that is not a number") from None
    if not np.all(np.isfinite(table)):
        raise VoltageError("the transient data holds a value that is not finite")
    if np.any(np.diff(table[:, 0]) < 0):
        raise VoltageError("time runs backwards in the transient data")
    columns = {}
    for index, name in enumerate(header):
        match = re.fullmatch(r"v\((.+)\)", name)
        columns[match.group(1) if match else name] = table[:, index]
    return columns


def is_number(word):
    try:
        return math.isfinite(float(word))
    except ValueError:
        return False


# Check

def worst_pairs(found, columns, vdd):
    """The worst terminal pair of every device over the whole transient, against MARGIN times vdd."""
    if not vdd > 0:
        raise VoltageError(f"vdd {vdd!r} is not positive")
    time = columns["time"]
    zero = np.zeros_like(time)
    missing = [node for node in nodes(found) if node not in columns]
    if missing:
        raise VoltageError(f"{len(missing)} nodes missing from the transient data: {', '.join(missing[:5])}")
    limit = MARGIN * vdd
    result = []
    for device in found:
        best = None
        for first, second in combinations(device.nodes, 2):
            a = zero if device.nodes[first] == "0" else columns[device.nodes[first]]
            b = zero if device.nodes[second] == "0" else columns[device.nodes[second]]
            difference = np.abs(a - b)
            index = int(np.argmax(difference))
            if best is None or difference[index] > best.volts:
                best = Pair(device.name, (first, second), float(difference[index]), float(time[index]), limit)
        result.append(best)
    return result


def check(netlist, data, vdd):
    """Worst pairs of the devices of a netlist file in a wrdata file."""
    netlist, data = Path(netlist), Path(data)
    for path in (netlist, data):
        if not path.is_file():
            raise VoltageError(f"{path}: file not found")
    found = devices(netlist.read_text(), netlist.parent)
    return worst_pairs(found, read_data(data.read_text()), vdd)


def report(pairs):
    lines = [f"{'device':<24} {'pair':<6} {'volts':>7} {'limit':>7} {'time_ns':>9}  result"]
    for pair in pairs:
        lines.append(f"{pair.device:<24} {'-'.join(pair.terminals):<6} {pair.volts:7.4f} {pair.limit:7.4f} "
                     f"{pair.time * 1e9:9.3f}  {'pass' if pair.passed else 'FAIL'}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="drover.voltages",
                                     description="Worst terminal pair of every kit device in a transient.")
    parser.add_argument("netlist", help="deck whose top level instantiates the devices")
    parser.add_argument("data", help="wrdata file (wr_singlescale, wr_vecnames) of every node a device touches")
    parser.add_argument("--vdd", type=float, required=True, help="the corner's vdd in V")
    args = parser.parse_args(argv)
    try:
        pairs = check(args.netlist, args.data, args.vdd)
    except VoltageError as error:
        print(f"voltages: {error}", file=sys.stderr)
        return 2
    print(report(pairs))
    failed = [pair for pair in pairs if not pair.passed]
    print(f"voltages: {len(pairs) - len(failed)} of {len(pairs)} devices within {MARGIN:g} x {args.vdd:g} V")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
