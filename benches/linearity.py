# Linearity bench of sar10_cdac
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

from drover import linearity
from drover.structure import net_name

CELL = "sar10_cdac"
BITS = 9
CODES = 2 ** (BITS + 1)
SIDES = ("P", "N")

# Timeline: one slot for sampling, one for hold, then a step slot and a rest slot for each step
SLOT = 1e-9
EDGE = 10e-12
SWITCH_OPEN = 0.5 * SLOT
BEFORE = -0.2 * SLOT
AFTER = 0.5 * SLOT

# Sample a zero differential input, so TP - TN sits near 0 V before every step and no digits are lost in the
# differences. The weights and the gain of a capacitor array do not depend on the input.
INPUT = 0.0

DECK = "linearity.sp"
LOG = "linearity.log"
ERROR_WORDS = re.compile(r"error|fatal|abort|failed|too small|singular", re.IGNORECASE)


class BenchError(RuntimeError):
    pass


def progress(text):
    print(f"linearity: {text}", flush=True)


# Netlist

def read_ports(path, cell=CELL):
    """Ports of the cell's .subckt line, continuation lines joined."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: netlist not found")
    lines = path.read_text(errors="replace").splitlines()
    for index, line in enumerate(lines):
        tokens = line.split()
        if len(tokens) < 2 or tokens[0].lower() != ".subckt" or tokens[1].lower() != cell.lower():
            continue
        ports = tokens[2:]
        for more in lines[index + 1:]:
            if not more.startswith("+"):
                break
            ports += more[1:].split()
        return ports
    raise BenchError(f"{path}: no .subckt {cell}")


def find_nets(ports, where=CELL):
    """Top plate, bit nets, input unit, termination and ladder nodes of each half, by port name."""
    known = set(ports)
    halves = {}
    for side in SIDES:
        ladder = []
        while net_name(side, "ladder", len(ladder) + 1) in known:
            ladder.append(net_name(side, "ladder", len(ladder) + 1))
        half = {
            "top": net_name(side, "top"),
            "bits": [net_name(side, "bit", bit) for bit in range(BITS)],
            "sample": net_name(side, "sample"),
            "term": net_name(side, "term"),
            "ladder": ladder,
        }
        wanted = [("top plate", half["top"]), ("input unit", half["sample"]), ("termination", half["term"])]
        wanted += [(f"bit {bit}", net) for bit, net in enumerate(half["bits"])]
        for role, net in wanted:
            if net not in known:
                raise BenchError(f"{where}: no port {net} (the {role} of half {side})")
        if not ladder:
            raise BenchError(f"{where}: no ladder node ports ({net_name(side, 'ladder', 1)} ...) in half {side}")
        if len(ladder) >= BITS:
            raise BenchError(f"{where}: half {side} has {len(ladder)} ladder nodes and no MSB above them")
        halves[side] = half
    if len(halves["P"]["ladder"]) != len(halves["N"]["ladder"]):
        raise BenchError(f"{where}: the halves have {len(halves['P']['ladder'])} and {len(halves['N']['ladder'])} "
                         "ladder nodes")
    if "VSS" not in known:
        raise BenchError(f"{where}: no port VSS")

    # Refuse a port that the bench would leave floating
    used = {"VSS"}
    for half in halves.values():
        used.update([half["top"], half["sample"], half["term"], *half["bits"], *half["ladder"]])
    extra = [port for port in ports if port not in used]
    if extra:
        raise BenchError(f"{where}: ports the bench does not drive: {' '.join(extra)}")
    return halves


def sampled_nets(half):
    """Bottom plates on the top plate: the MSB bits, above the ladder's bits, and the input unit."""
    return half["bits"][len(half["ladder"]):] + [half["sample"]]


# Deck

def steps():
    """Name of each step and the bits it moves; None moves the sampled nets."""
    return [(f"bit{bit}", bit) for bit in range(BITS - 1, -1, -1)] + [("input", None)]


def measure_names():
    return [f"{name}_{when}" for name, _ in steps() for when in ("before", "after")]


def levels(halves, vdd):
    """Level of every bottom-plate net in each slot: sampling, hold, then a step and a rest for each step."""
    vcm = vdd / 2
    table = {}
    for side, half in halves.items():
        # A decision of 1 takes a P bit to VREFP and an N bit to VREFN
        switched = vdd if side == "P" else 0.0
        sampled = set(sampled_nets(half))
        sample_level = vcm + INPUT / 2 if side == "P" else vcm - INPUT / 2
        for net in [*half["bits"], half["sample"], half["term"]]:
            slots = [sample_level if net in sampled else vcm, vcm]
            for _, bit in steps():
                moved = net in sampled if bit is None else net == half["bits"][bit]
                slots += [switched if moved else vcm, vcm]
            table[net] = slots
    return table


def pwl(slots):
    points = [(0.0, slots[0])]
    for index in range(1, len(slots)):
        if slots[index] != slots[index - 1]:
            points += [(index * SLOT, slots[index - 1]), (index * SLOT + EDGE, slots[index])]
    return "PWL(" + " ".join(f"{t:.6g} {v:.9g}" for t, v in points) + ")"


def step_time(index):
    """Start of the step slot of step index."""
    return (2 + 2 * index) * SLOT


def deck(ports, halves, header, netlist, vdd):
    """The ngspice deck of the bench, one transient over every step."""
    table = levels(halves, vdd)
    stop = (2 + 2 * len(steps())) * SLOT
    lines = [
        f"* {CELL} linearity bench, written by benches/linearity.py",
        f".include {header}",
        f".include {netlist}",
        "",
        f"Xdut {' '.join('0' if port == 'VSS' else port for port in ports)} {CELL}",
        "",
        "* Bottom plates",
    ]
    for port in ports:
        if port in table:
            lines.append(f"V{port} {port} 0 {pwl(table[port])}")

    # Hold the top plates and ladder nodes at VCM until the end of sampling
    lines += [
        "",
        "* Reset switches",
        f"Vcm vcm 0 {vdd / 2:.9g}",
        f"Vreset reset 0 PWL(0 1 {SWITCH_OPEN:.6g} 1 {SWITCH_OPEN + EDGE:.6g} 0)",
        ".model bench_switch sw vt=0.5 vh=0 ron=1 roff=1e12",
    ]
    for half in halves.values():
        for net in [half["top"], *half["ladder"]]:
            lines.append(f"S{net} {net} vcm reset 0 bench_switch")

    # Measure TP - TN around each step
    top_p, top_n = halves["P"]["top"], halves["N"]["top"]
    lines += ["", "* Differential top-plate voltage", f"Edifference difference 0 {top_p} {top_n} 1", "",
              f".tran {EDGE:.6g} {stop:.6g}"]
    for index, (name, _) in enumerate(steps()):
        start = step_time(index)
        lines.append(f".meas tran {name}_before FIND v(difference) AT={start + BEFORE:.6g}")
        lines.append(f".meas tran {name}_after FIND v(difference) AT={start + AFTER:.6g}")
    lines += [".end", ""]
    return "\n".join(lines)


# Simulation

def run_ngspice(folder, text):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / DECK).write_text(text)

    # Hold ngspice to one thread. It reads .spiceinit from the folder it starts in before the one that
    # SPICE_USERINIT_DIR names, so carry the sign-off's own start-up lines over.
    lines = []
    given = os.environ.get("SPICE_USERINIT_DIR")
    if given and (Path(given) / ".spiceinit").is_file():
        lines = (Path(given) / ".spiceinit").read_text().splitlines()
    (folder / ".spiceinit").write_text("\n".join(lines + ["set num_threads=1"]) + "\n")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", DECK], cwd=folder, env=environment, capture_output=True,
                                text=True)
    except FileNotFoundError:
        raise BenchError("ngspice not found on the PATH") from None
    log = result.stdout + result.stderr
    (folder / LOG).write_text(log)
    if result.returncode != 0:
        first = next((line.strip() for line in log.splitlines() if ERROR_WORDS.search(line)), "no error line")
        raise BenchError(f"ngspice exited with {result.returncode} ({first}); see {folder / LOG}")
    return log


def read_measures(log, names):
    """Every named measure from an ngspice log; an error line, a missing, repeated or unreadable value fails."""
    for line in log.splitlines():
        if ERROR_WORDS.search(line):
            raise BenchError(f"ngspice: {line.strip()}")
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


# Figures

def weights_and_gain(values, vdd):
    """Differential step W[k] of each bit (bit 0 first) and the input gain G."""
    weights = [values[f"bit{bit}_after"] - values[f"bit{bit}_before"] for bit in range(BITS)]
    gain = (values["input_after"] - values["input_before"]) / vdd
    return weights, gain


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
    dnl_limit = number("SIGNOFF_DNL_LIMIT_LSB", environment)
    inl_limit = number("SIGNOFF_INL_LIMIT_LSB", environment)
    if not header.is_file():
        raise BenchError(f"{header}: header not found")

    # Find both halves in the cell's ports
    ports = read_ports(netlist)
    halves = find_nets(ports, f"{netlist.name}: {CELL}")
    ladder_bits = len(halves["P"]["ladder"])
    corner = environment.get("SIGNOFF_CORNER", "not given")
    seed = environment.get("SIGNOFF_SEED") or "none"
    progress(f"{CELL} has {BITS - ladder_bits} MSBs and {ladder_bits} ladder bits a half, vdd {vdd:g} V, "
             f"corner {corner}, seed {seed}")

    # Simulate every step in one transient
    progress(f"running ngspice on {folder / DECK}")
    simulated = time.monotonic()
    log = run_ngspice(folder, deck(ports, halves, header, netlist, vdd))
    try:
        values = read_measures(log, measure_names())
    except BenchError as error:
        raise BenchError(f"{error}; see {folder / LOG}") from None
    progress(f"ngspice took {time.monotonic() - simulated:.1f} s, {len(values)} measures read")

    # Weigh the bits and the input
    weights, gain = weights_and_gain(values, vdd)
    try:
        rows = figures(weights, gain, vdd, dnl_limit, inl_limit)
    except linearity.LinearityError as error:
        listed = ", ".join(f"{weight:.6g}" for weight in weights)
        raise BenchError(f"{error} (gain {gain:.6g}, bit steps {listed} V)") from None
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
