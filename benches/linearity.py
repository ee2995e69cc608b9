# Linearity bench of sar10_cdac
import math
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from drover import linearity, settling, switchbank, timing
from drover.structure import net_name

CELL = "sar10_cdac"
BITS = switchbank.WEIGHTED_BITS
CODES = 2 ** (BITS + 1)
SIDES = ("P", "N")
STEP_NAMES = ["hold"] + [f"bit{bit}" for bit in range(BITS - 1, -1, -1)]

# Sampled differential input, as a share of vdd
INPUT_SHARE = 0.3

# Stretch every decision cycle so that a step with a time constant of up to 2.7 ns settles to 0.005 LSB
STRETCHED_CYCLE = 15e-9
EDGE = 50e-12
READ_BEFORE_EDGE = 0.1e-9

# Run on past the next SAMPLE edge until the largest plates' input switches have closed, 6.5 ns at ss_cold
END_WAIT = 10e-9

# Use Gear integration: the trapezoidal rule leaves a ringing of about 25 uV on the floating top plates. A step of
# 0.25 ns holds the weights within 0.001 LSB of a 0.1 ns step and reads a residual of 9 time constants about 20 % low.
TRAN_STEP = 0.25e-9
OPTIONS = "method=gear trtol=1"

# Solve with KLU, which factors the extracted cell's matrix about six times faster than Sparse 1.3 and moves no
# figure by more than 0.03 %
SOLVER_OPTIONS = "klu"

DECK = "linearity.sp"
LOG = "linearity.log"
WAVES = "waveforms.txt"
ERROR_WORDS = re.compile(r"error|fatal|abort|failed|too small|singular|no such vector", re.IGNORECASE)

# A failed gmin step that a later stepping method recovers is no error
RECOVERED = re.compile(r"^\s*Warning: Dynamic gmin stepping failed\s*$", re.IGNORECASE)
RECOVERY = re.compile(r"^\s*Note: (True gmin|Source) stepping completed\s*$", re.IGNORECASE | re.MULTILINE)


class BenchError(RuntimeError):
    pass


def progress(text):
    print(f"linearity: {text}", flush=True)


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
                nmos = f"{plate}_G_{state}" if kind in ("tg", "nfet") else None
                pmos = f"{plate}_D1_{state}" if kind in ("tg", "pfet") else None
                switches.append(Switch(plate, state, nmos, pmos))
    return switches


def gate_vector(net):
    return f"v(xdut.{net.lower()})"


def gate_vectors(switches):
    return [gate_vector(net) for switch in switches for net in (switch.nmos_gate, switch.pmos_gate) if net]


# Timeline

def decisions(input_lsb, bits=BITS):
    """UP (True) or DN of each weighted bit, as a SAR loop on ideal binary weights decides.

    The held top plates sit at -input. A bit goes UP when the differential top-plate voltage is below zero before its
    step, which brings it back toward zero.
    """
    top = -input_lsb
    chosen = {}
    for bit in range(bits - 1, -1, -1):
        chosen[bit] = bool(top < 0)
        top += 2 ** bit if chosen[bit] else -2 ** bit
    return chosen


@dataclass(frozen=True)
class Timeline:
    """The table's edges with each decision cycle stretched. The hold and every bit step keep their place in their
    cycle, so the steps lie one stretched cycle apart."""
    table: timing.Table
    cycle: float = STRETCHED_CYCLE

    @property
    def sample_top_fall(self):
        return self.table.sample_top_fall

    @property
    def hold(self):
        return self.table.sample_fall

    def step(self, bit):
        return self.hold + (BITS - bit) * self.cycle

    @property
    def clear(self):
        return self.step(0) + self.table.clear - self.table.bit_step(0)

    @property
    def restart(self):
        return self.clear + self.table.period - self.table.clear

    @property
    def stop(self):
        return self.restart + END_WAIT

    def steps(self):
        """(name, edge, next edge) of the hold step and of each bit step, bit 8 first."""
        edges = [self.hold] + [self.step(bit) for bit in range(BITS - 1, -1, -1)]
        return list(zip(STEP_NAMES, edges, edges[1:] + [self.clear]))


def read_times(timeline):
    """Name and time of every read of the differential top-plate voltage, in time order."""
    reads = {"sampled_settled": timeline.hold - READ_BEFORE_EDGE}
    for name, edge, end in timeline.steps():
        reads[f"{name}_early"] = edge + timeline.table.settle
        reads[f"{name}_settled"] = end - READ_BEFORE_EDGE
    return reads


def measure_names():
    names = ["sampled_settled"] + [f"{name}_{when}" for name in STEP_NAMES for when in ("early", "settled")]
    return names + ["vcm_integral"]


def pwl(changes, vdd, digits=6):
    """A control on VDDD levels from its (time, high) changes, with ramps EDGE long and times to the given
    significant digits."""
    level = changes[0][1]
    points = [(0.0, level)]
    for moment, high in changes[1:]:
        if high != level:
            points += [(moment, level), (moment + EDGE, high)]
            level = high
    return "PWL(" + " ".join(f"{t:.{digits}g} {vdd if high else 0}" for t, high in points) + ")"


def controls(timeline, chosen):
    """(time, high) changes of SAMPLE, SAMPLE_TOP and every UP and DN."""
    waves = {
        "sample": [(0.0, True), (timeline.hold, False), (timeline.restart, True)],
        "sample_top": [(0.0, True), (timeline.sample_top_fall, False), (timeline.restart, True)],
    }
    for bit in range(BITS - 1, -1, -1):
        for name, up in ((f"up{bit}", True), (f"dn{bit}", False)):
            if chosen[bit] == up:
                waves[name] = [(0.0, False), (timeline.step(bit), True), (timeline.clear, False)]
            else:
                waves[name] = [(0.0, False)]
    return waves


def deck(ports, ladder, header, netlist, vdd, table, input_volts):
    """The ngspice deck of the bench, one transient over the hold step and every bit step."""
    timeline = Timeline(table)
    chosen = decisions(input_volts / (2 * vdd / CODES))
    vcm = vdd / 2
    lines = [
        f"* {CELL} linearity bench, written by benches/linearity.py",
        f".include {header}",
        f".include {netlist}",
        f".options {OPTIONS}",
        f".options {SOLVER_OPTIONS}",
        "",
        f"Xdut {' '.join(bench_net(port) for port in ports)} {CELL}",
        "",
        "* Supplies, references and input",
        f"Vvddd vddd 0 {vdd:.9g}",
        f"Vvrefp vrefp 0 {vdd:.9g}",
        "Vvrefn vrefn 0 0",
        f"Vvcm vcm 0 {vcm:.9g}",
        f"Vvinp vinp 0 {vcm + input_volts / 2:.9g}",
        f"Vvinn vinn 0 {vcm - input_volts / 2:.9g}",
        "",
        "* Controls",
    ]
    for name, changes in controls(timeline, chosen).items():
        lines.append(f"V{name} {name} 0 {pwl(changes, vdd)}")

    # Put a time point at every read, so that no measure is interpolated across a long step
    reads = read_times(timeline)
    lines += ["", "* Read times, apart from the cell",
              "Vread read 0 PWL(0 0 " + " ".join(f"{moment:.6g} 0" for moment in reads.values()) + ")",
              "Rread read 0 1"]

    # Save the top plates, the VCM current and every switch gate
    gates = gate_vectors(plate_switches(ladder))
    lines += ["", ".save v(tp) v(tn) i(vvcm)", *(f".save {vector}" for vector in gates), "",
              f".tran {TRAN_STEP:.6g} {timeline.stop:.6g}", "", ".control", "run", "let difference = v(tp) - v(tn)"]
    for name, moment in reads.items():
        lines.append(f"meas tran {name} find difference at={moment:.6g}")
    msb = timeline.step(BITS - 1)
    lines.append(f"meas tran vcm_integral integ i(vvcm) from={msb:.6g} to={msb + table.settle:.6g}")
    lines += ["set wr_vecnames", "set wr_singlescale", f"wrdata {WAVES} difference {' '.join(gates)}", ".endc",
              ".end", ""]
    return "\n".join(lines)


# Simulation

def run_ngspice(folder, text, deck_name=DECK, log_name=LOG, waves_name=WAVES):
    """Write the deck into folder and run ngspice on it at one thread; returns the log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / deck_name).write_text(text)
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


# Figures

def weights_and_gain(values, input_volts, chosen):
    """Differential step of each bit (bit 0 first) and the input gain.

    The hold step takes the differential top-plate voltage to -gain * input, so the gain is positive. A bit sent UP
    moves that voltage up and one sent DN moves it down. A step the other way is a fault of the cell.
    """
    gain = (values["hold_settled"] - values["sampled_settled"]) / -input_volts
    steps = {}
    before = values["hold_settled"]
    for bit in range(BITS - 1, -1, -1):
        after = values[f"bit{bit}_settled"]
        if (after > before) != chosen[bit]:
            raise BenchError(f"bit {bit} went {'UP' if chosen[bit] else 'DN'} and moved the top plates by "
                             f"{after - before:.6g} V, the wrong way")
        steps[bit] = abs(after - before)
        before = after
    return [steps[bit] for bit in range(BITS)], gain


def figures(weights, gain, vdd, dnl_limit, inl_limit):
    """Printed figures as (name, value): worst DNL and INL, their verdicts and codes, the gain and each weight."""
    result = linearity.linearity(weights, gain)
    lsb = 2 * vdd / CODES
    rows = [
        ("dnl_lsb", result.dnl_lsb),
        ("inl_lsb", result.inl_lsb),
        ("dnl_pass", int(result.dnl_lsb <= dnl_limit)),
        ("inl_pass", int(result.inl_lsb <= inl_limit)),
        ("dnl_code", result.dnl_code),
        ("inl_code", result.inl_code),
        ("gain", gain),
    ]
    rows += [(f"weight_{bit}", weight / (gain * lsb)) for bit, weight in enumerate(weights)]
    return rows


def residuals(values, gain, vdd):
    """|early minus settled| of the hold step and each bit step, in LSB at the input."""
    lsb = 2 * vdd / CODES
    return {name: abs(values[f"{name}_early"] - values[f"{name}_settled"]) / (gain * lsb) for name in STEP_NAMES}


def settling_tau(times, values, edge, end, before, settled, name="step"):
    """Time constant of a step between edge and end, from the time its residual takes to fall from 0.2 to 0.02 of
    the step (drover.settling, as the sizing predicts it)."""
    size = abs(settled - before)
    if size == 0:
        raise BenchError(f"{name}: the step is zero")
    inside = (times > edge) & (times < end)
    try:
        return settling.decay_time_constant(times[inside], (values[inside] - settled) / size)
    except settling.SettlingError as error:
        raise BenchError(f"{name}: {error}") from None


def settling_figures(values, times, difference, gain, vdd, timeline, ladder):
    """Residual at the table's settling time and time constant of the hold, MSB and first ladder steps, and the
    worst residual of all steps."""
    residual = residuals(values, gain, vdd)
    befores = dict(zip(STEP_NAMES, ["sampled_settled"] + [f"{name}_settled" for name in STEP_NAMES[:-1]]))
    spans = {name: (edge, end) for name, edge, end in timeline.steps()}
    rows = []
    for label, name in (("hold", "hold"), ("msb", f"bit{BITS - 1}"), ("ladder", f"bit{ladder - 1}")):
        edge, end = spans[name]
        tau = settling_tau(times, difference, edge, end, values[befores[name]], values[f"{name}_settled"], name)
        rows += [(f"{label}_tau_ns", tau * 1e9), (f"{label}_residual_lsb", residual[name])]
    rows.append(("settling_lsb", max(residual.values())))
    return rows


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


def number(name, environment=os.environ):
    text = environment.get(name)
    if text is None:
        raise BenchError(f"{name} is not set")
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"{name} is not a number: {text!r}") from None
    if not math.isfinite(value) or value <= 0:
        raise BenchError(f"{name} must be a positive number, not {text!r}")
    return value


def path(name, environment=os.environ):
    text = environment.get(name)
    if not text:
        raise BenchError(f"{name} is not set")
    return Path(text).resolve()


def run(environment=os.environ):
    started = time.monotonic()
    netlist = path("SIGNOFF_NETLIST", environment)
    header = path("SIGNOFF_HEADER", environment)
    folder = path("SIGNOFF_DIR", environment)
    vdd = number("SIGNOFF_VDD", environment)
    fs_msps = number("SIGNOFF_FS_MSPS", environment)
    dnl_limit = number("SIGNOFF_DNL_LIMIT_LSB", environment)
    inl_limit = number("SIGNOFF_INL_LIMIT_LSB", environment)
    if not header.is_file():
        raise BenchError(f"{header}: header not found")

    # Check the ports and count the ladder nodes
    ports = read_ports(netlist)
    check_ports(ports, f"{netlist.name}: {CELL}")
    ladder = ladder_bits(netlist)
    table = timing.table(fs_msps)
    input_volts = INPUT_SHARE * vdd
    chosen = decisions(input_volts / (2 * vdd / CODES))
    corner = environment.get("SIGNOFF_CORNER", "not given")
    seed = environment.get("SIGNOFF_SEED") or "none"
    progress(f"{CELL} has {BITS - ladder} MSBs and {ladder} ladder bits a half, vdd {vdd:g} V, {fs_msps:g} MS/s, "
             f"corner {corner}, seed {seed}")
    progress(f"input {input_volts:g} V; bits 8 to 0 go "
             + " ".join("UP" if chosen[bit] else "DN" for bit in range(BITS - 1, -1, -1)))

    # Simulate the hold and every bit step in one transient
    progress(f"running ngspice on {folder / DECK}")
    simulated = time.monotonic()
    log = run_ngspice(folder, deck(ports, ladder, header, netlist, vdd, table, input_volts))
    switches = plate_switches(ladder)
    try:
        values = read_measures(log, measure_names())
        times, waves = read_waves(folder / WAVES, ["difference", *gate_vectors(switches)])
    except BenchError as error:
        raise BenchError(f"{error}; see {folder / LOG}") from None
    progress(f"ngspice took {time.monotonic() - simulated:.1f} s with {solver(log)}; {len(values)} measures and "
             f"{len(times)} time points read")

    # Weigh the bits and the input
    weights, gain = weights_and_gain(values, input_volts, chosen)
    try:
        rows = figures(weights, gain, vdd, dnl_limit, inl_limit)
    except linearity.LinearityError as error:
        listed = ", ".join(f"{weight:.6g}" for weight in weights)
        raise BenchError(f"{error} (gain {gain:.6g}, bit steps {listed} V)") from None

    # Time the settling, the switches and the charge that the VCM source delivers into the cell
    rows += settling_figures(values, times, waves["difference"], gain, vdd, Timeline(table), ladder)
    rows += switch_figures(times, waves, switches, vdd)
    rows.append(("vcm_charge_pc", -values["vcm_integral"] * 1e12))
    for name, value in rows:
        print(f"{name} = {value if isinstance(value, int) else format(value, '.10g')}")
    progress(f"{time.monotonic() - started:.1f} s in all")


def main():
    try:
        run()
    except (BenchError, linearity.LinearityError, OSError) as error:
        print(f"linearity bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
