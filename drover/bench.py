# Bench runner shared by the benches of sar10_cdac
import math
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from drover import switchbank
from drover.structure import net_name

CELL = "sar10_cdac"
BITS = switchbank.WEIGHTED_BITS
CODES = 2 ** (BITS + 1)
SIDES = ("P", "N")
EDGE = 50e-12
READ_BEFORE_EDGE = 0.1e-9

ERROR_WORDS = re.compile(r"error|fatal|abort|failed|too small|singular|no such vector", re.IGNORECASE)

# A failed gmin step that a later stepping method recovers is no error: ngspice falls back from dynamic to true gmin
# stepping and then to source stepping
RECOVERED = re.compile(r"^\s*Warning: (Dynamic|True) gmin stepping failed\s*$", re.IGNORECASE)
RECOVERY = re.compile(r"^\s*Note: (True gmin|Source) stepping completed\s*$", re.IGNORECASE | re.MULTILINE)


class BenchError(RuntimeError):
    pass


def lsb(vdd):
    """One LSB at the converter input: full scale is plus and minus vdd."""
    return 2 * vdd / CODES


def print_figures(rows):
    for name, value in rows:
        print(f"{name} = {value if isinstance(value, int) else format(value, '.10g')}", flush=True)


# Environment

def signed_number(name, environment=os.environ):
    text = environment.get(name)
    if text is None:
        raise BenchError(f"{name} is not set")
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"{name} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise BenchError(f"{name} is not finite: {text!r}")
    return value


def number(name, environment=os.environ):
    try:
        value = signed_number(name, environment)
    except BenchError as error:
        if "is not finite" not in str(error):
            raise
        value = math.nan
    if not value > 0:
        raise BenchError(f"{name} must be a positive number, not {environment.get(name)!r}")
    return value


def ripple_mv(vdd, environment=os.environ):
    """Peak ripple of VDDD below vdd, from SIGNOFF_RIPPLE_MV."""
    value = signed_number("SIGNOFF_RIPPLE_MV", environment)
    if value < 0:
        raise BenchError(f"SIGNOFF_RIPPLE_MV of {value:g} mV is negative")
    if value * 1e-3 >= vdd / 2:
        raise BenchError(f"SIGNOFF_RIPPLE_MV of {value:g} mV leaves VDDD below half of vdd")
    return value


def trough(vdd, ripple_mv):
    """VDDD at its ripple trough."""
    return vdd - ripple_mv * 1e-3


def path(name, environment=os.environ):
    text = environment.get(name)
    if not text:
        raise BenchError(f"{name} is not set")
    return Path(text).resolve()


@dataclass(frozen=True)
class Run:
    """What signoff gives one run of a bench command."""
    netlist: Path
    header: Path
    folder: Path
    vdd: float
    fs_msps: float
    corner: str
    seed: str
    ports: tuple
    ladder: int


def start(environment=os.environ):
    """The run's files, corner and cell, with the cell's ports checked and its ladder counted."""
    netlist = path("SIGNOFF_NETLIST", environment)
    header = path("SIGNOFF_HEADER", environment)
    folder = path("SIGNOFF_DIR", environment)
    vdd = number("SIGNOFF_VDD", environment)
    fs_msps = number("SIGNOFF_FS_MSPS", environment)
    if not header.is_file():
        raise BenchError(f"{header}: header not found")
    ports = read_ports(netlist)
    check_ports(ports, f"{netlist.name}: {CELL}")
    return Run(netlist, header, folder, vdd, fs_msps, environment.get("SIGNOFF_CORNER", "not given"),
               environment.get("SIGNOFF_SEED") or "none", tuple(ports), ladder_bits(netlist))


# Netlist

def subckt_lines(path, cell=CELL):
    """The cell's .subckt line with its continuation lines joined, and the lines of its body."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: netlist not found")
    lines = path.read_text(errors="replace").splitlines()
    for index, line in enumerate(lines):
        tokens = line.split()
        if len(tokens) < 2 or tokens[0].lower() != ".subckt" or tokens[1].lower() != cell.lower():
            continue
        head, body = line, []
        for more in lines[index + 1:]:
            words = more.split()
            if more.startswith("+") and not body:
                head += " " + more[1:]
            elif words and words[0].lower() == ".ends":
                return head, body
            else:
                body.append(more)
        raise BenchError(f"{path}: .subckt {cell} has no .ends")
    raise BenchError(f"{path}: no .subckt {cell}")


def read_ports(path, cell=CELL):
    """Ports of the cell's .subckt line, without parameters."""
    head, _ = subckt_lines(path, cell)
    return [token for token in head.split()[2:] if "=" not in token]


def check_ports(ports, where=CELL):
    """The cell's ports must be the fixed list, each once, in any order."""
    missing = [port for port in switchbank.PORTS if port not in ports]
    if missing:
        raise BenchError(f"{where}: no port {' '.join(missing)}")
    extra = [port for port in ports if port not in switchbank.PORTS]
    if extra:
        raise BenchError(f"{where}: ports the bench does not drive: {' '.join(extra)}")
    repeated = sorted({port for port in ports if ports.count(port) > 1})
    if repeated:
        raise BenchError(f"{where}: port {' '.join(repeated)} appears more than once")


def ladder_bits(path, cell=CELL):
    """Number of ladder nodes a half, from the nets L<side><n> in the cell's body."""
    _, body = subckt_lines(path, cell)
    found = {side: set() for side in SIDES}
    for line in body:
        for token in line.split():
            match = re.fullmatch(r"L([PN])(\d+)", token, re.IGNORECASE)
            if match:
                found[match.group(1).upper()].add(int(match.group(2)))
    counts = {}
    for side, nodes in found.items():
        if not nodes:
            raise BenchError(f"{path}: no ladder node nets ({net_name(side, 'ladder', 1)} ...) in half {side}")
        if sorted(nodes) != list(range(1, len(nodes) + 1)):
            raise BenchError(f"{path}: the ladder nodes of half {side} are {sorted(nodes)}, not 1 to {len(nodes)}")
        counts[side] = len(nodes)
    if counts["P"] != counts["N"]:
        raise BenchError(f"{path}: the halves have {counts['P']} and {counts['N']} ladder nodes")
    if counts["P"] >= BITS:
        raise BenchError(f"{path}: {counts['P']} ladder nodes a half leave no MSB above them")
    return counts["P"]


def bench_net(port):
    """Net of the bench on a port: UP[8] on up8, VSS on ground."""
    if port == "VSS":
        return "0"
    return re.sub(r"[\[\]]", "", port).lower()


# Deck

def pwl(changes, vdd, digits=6, edge=EDGE):
    """A control on VDDD levels from its (time, high) changes, with ramps edge long and times to the given
    significant digits."""
    level = changes[0][1]
    points = [(0.0, level)]
    for moment, high in changes[1:]:
        if high != level:
            points += [(moment, level), (moment + edge, high)]
            level = high
    return "PWL(" + " ".join(f"{t:.{digits}g} {vdd if high else 0}" for t, high in points) + ")"


def pwl_levels(changes, digits=6):
    """A source from its (time, volts) changes, with ramps EDGE long and times to the given significant digits."""
    level = changes[0][1]
    points = [(0.0, level)]
    for moment, volts in changes[1:]:
        if volts != level:
            points += [(moment, level), (moment + EDGE, volts)]
            level = volts
    return "PWL(" + " ".join(f"{t:.{digits}g} {v:.12g}" for t, v in points) + ")"


def deck_head(title, header, netlist, ports, options=()):
    """Title, models, cell and options of a bench deck, and the instance of the cell on the bench's nets."""
    lines = [f"* {CELL} {title}", f".include {header}", f".include {netlist}"]
    lines += [f".options {option}" for option in options]
    return lines + ["", f"Xdut {' '.join(bench_net(port) for port in ports)} {CELL}", ""]


def read_points(times, digits=6):
    """A source apart from the cell that puts a time point at every read, so that no measure is interpolated across
    a long step."""
    return ["* Read times, apart from the cell",
            "Vread read 0 PWL(0 0 " + " ".join(f"{moment:.{digits}g} 0" for moment in times) + ")",
            "Rread read 0 1"]


# Switches

@dataclass(frozen=True)
class Switch:
    """One switch of a bottom plate and the nets of its gates in the cell."""
    plate: str
    state: str
    nmos_gate: str | None
    pmos_gate: str | None


def plate_switches(ladder):
    """Every switch of every bottom plate, from the switch bank's plates, states and kinds."""
    switches = []
    for side in SIDES:
        for bit in list(range(BITS - 1, -1, -1)) + [None]:
            plate = f"{side}{'S' if bit is None else bit}"
            for state in switchbank.plate_states(bit, ladder):
                kind = switchbank.state_kind(state)
                nmos = f"{plate}_G_{state}" if switchbank.has_nmos(kind) else None
                pmos = f"{plate}_D1_{state}" if switchbank.has_pmos(kind) else None
                switches.append(Switch(plate, state, nmos, pmos))
    return switches


def gate_vector(net):
    return f"v(xdut.{net.lower()})"


def gate_vectors(switches):
    return [gate_vector(net) for switch in switches for net in (switch.nmos_gate, switch.pmos_gate) if net]


def conduction(times, nmos, pmos, vdd):
    """Intervals (on, off) in which a switch conducts: its NMOS gate above vdd/2 or its PMOS gate below it.

    Crossings are interpolated between time points. An interval open at the start begins at -inf, and one open at
    the end ends at +inf.
    """
    margins = [gate - vdd / 2 for gate in (nmos,) if gate is not None]
    margins += [vdd / 2 - gate for gate in (pmos,) if gate is not None]
    if not margins:
        raise BenchError("a switch has no gate")
    margin = np.max(margins, axis=0)
    on = margin > 0
    intervals, start = [], -math.inf if on[0] else None
    for index in np.nonzero(on[1:] != on[:-1])[0]:
        a, b = margin[index], margin[index + 1]
        moment = times[index] + (times[index + 1] - times[index]) * a / (a - b)
        if on[index + 1]:
            start = moment
        else:
            intervals.append((start, moment))
            start = None
    if start is not None:
        intervals.append((start, math.inf))
    return intervals


def overlaps(plates):
    """Overlap count, longest overlap and least break over the switches of every plate.

    plates maps a plate to {state: conduction intervals}. A break is the time from one switch of a plate opening to
    another of the same plate closing, and it is negative when the other closes first.
    """
    count, longest, least = 0, 0.0, math.inf
    for intervals in plates.values():
        states = list(intervals)

        # Count every stretch in which two switches conduct together
        for index, first in enumerate(states):
            for second in states[index + 1:]:
                for start_a, end_a in intervals[first]:
                    for start_b, end_b in intervals[second]:
                        length = min(end_a, end_b) - max(start_a, start_b)
                        if length > 0:
                            count += 1
                            longest = max(longest, length)

        # Time each closing from the nearest opening of another switch; a closing before it gives a negative gap
        for state in states:
            openings = [off for other in states if other != state for _, off in intervals[other] if off < math.inf]
            for start, _ in intervals[state]:
                if start > -math.inf and openings:
                    least = min(least, start - min(openings, key=lambda off: abs(start - off)))
    if least == math.inf:
        raise BenchError("no plate had one switch open and another close, so no break was seen")
    return count, longest, least


def switch_figures(times, waves, switches, vdd):
    plates = {}
    for switch in switches:
        gates = []
        for net in (switch.nmos_gate, switch.pmos_gate):
            if net and gate_vector(net) not in waves:
                raise BenchError(f"no waveform of {net}, the gate of switch {switch.state} of plate {switch.plate}")
            gates.append(waves[gate_vector(net)] if net else None)
        plates.setdefault(switch.plate, {})[switch.state] = conduction(times, *gates, vdd)
    count, longest, least = overlaps(plates)
    return [("overlap_count", count), ("overlap_ps", longest * 1e12), ("break_ps", least * 1e12)]


# Simulation

def run_ngspice(folder, text, deck_name, log_name, waves_name=None):
    """Write the deck into folder and run ngspice on it at one thread; returns the log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / deck_name).write_text(text)
    if waves_name:
        (folder / waves_name).unlink(missing_ok=True)

    # Hold ngspice to one thread and the kit's compatibility mode. It reads .spiceinit from the folder it starts in
    # before the one that SPICE_USERINIT_DIR names, so carry the sign-off's own start-up lines over.
    lines = []
    given = os.environ.get("SPICE_USERINIT_DIR")
    if given and (Path(given) / ".spiceinit").is_file():
        lines = (Path(given) / ".spiceinit").read_text().splitlines()
    lines += [line for line in ("set ngbehavior=hsa", "set num_threads=1") if line not in lines]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, env=environment, capture_output=True,
                                text=True)
    except FileNotFoundError:
        raise BenchError("ngspice not found on the PATH") from None
    log = result.stdout + result.stderr
    (folder / log_name).write_text(log)
    if result.returncode != 0:
        first = next((line.strip() for line in log.splitlines() if ERROR_WORDS.search(line)), "no error line")
        raise BenchError(f"ngspice exited with {result.returncode} ({first}); see {folder / log_name}")
    return log


def solver(log):
    """The direct linear solver that ngspice names in its log."""
    found = re.search(r"^\s*Using (.+?) as Direct Linear Solver\s*$", log, re.IGNORECASE | re.MULTILINE)
    return found.group(1) if found else "not named"


def newton_iterations(log):
    """The last count of Newton iterations that rusage printed in an ngspice log, or None."""
    found = re.findall(r"^\s*Total iterations = (\d+)\s*$", log, re.MULTILINE)
    return int(found[-1]) if found else None


def statistics(log):
    """The time points and Newton iterations of a transient, from the lines of rusage in an ngspice log, as text. A
    count that the log lacks reads as a question mark."""
    def count(name):
        found = re.findall(rf"^\s*{name}\s*=\s*(\d+)\s*$", log, re.IGNORECASE | re.MULTILINE)
        return found[-1] if found else "?"
    return (f"{count('Accepted timepoints')} time points accepted and {count('Rejected timepoints')} rejected, "
            f"{count('Transient iterations')} Newton iterations")


def error_lines(log):
    """Lines of an ngspice log that void the run; a failed dynamic gmin step counts only if no later stepping
    completed."""
    lines = log.splitlines()
    found = []
    for index, line in enumerate(lines):
        if not ERROR_WORDS.search(line):
            continue
        if RECOVERED.match(line) and RECOVERY.search("\n".join(lines[index + 1:])):
            continue
        found.append(line.strip())
    return found


def read_measures(log, names):
    """Every named measure from an ngspice log; an error line, a missing, repeated or unreadable value fails."""
    for line in error_lines(log):
        raise BenchError(f"ngspice: {line}")
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", log, re.IGNORECASE | re.MULTILINE)
        if not found:
            raise BenchError(f"measure {name} missing from the ngspice log")
        if len(found) > 1:
            raise BenchError(f"measure {name} appears {len(found)} times in the ngspice log")
        try:
            value = float(found[0])
        except ValueError:
            raise BenchError(f"measure {name} is not a number: {found[0]!r}") from None
        if not math.isfinite(value):
            raise BenchError(f"measure {name} is not finite: {found[0]}")
        values[name] = value
    return values


def read_waves(path, vectors):
    """Time and each named vector from a wrdata file with one time column and a header of vector names."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: ngspice wrote no waveforms")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    header = [name.lower() for name in lines[0].split()] if lines else []
    if not header or header[0] != "time":
        raise BenchError(f"{path}: no header that begins with time")
    missing = [vector for vector in vectors if vector.lower() not in header]
    if missing:
        raise BenchError(f"{path}: no column {', '.join(missing)}")
    rows = []
    for line_number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(header):
            raise BenchError(f"{path}: line {line_number} has {len(words)} values for {len(header)} columns")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise BenchError(f"{path}: line {line_number} holds a value that is not a number") from None
    data = np.array(rows)
    if len(rows) < 2:
        raise BenchError(f"{path}: fewer than two time points")
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise BenchError(f"{path}: time does not rise")
    return data[:, 0], {vector: data[:, header.index(vector.lower())] for vector in vectors}
