# Bit weights and foreign couplings of an extracted array
import re
import shlex
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from drover import kit as kitdata
from drover import solver, structure
from drover.netlist import MIM

ROOT = Path(__file__).resolve().parent.parent
CELL = "sar10_cdac"
CONFIG = "signoff/sar10.toml"
EXTRACT_OUT = "build/couplings/signoff"
EXTRACT_TO = "build/couplings/extracted"
SIDES = ("P", "N")

# Largest move of a bit's weight, relative to the MSB, that foreign couplings may cause
SHARE_LIMIT_LSB = 0.05

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|mil|[tgkmunpfa])?", re.IGNORECASE)
PLAIN = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


class CouplingsError(Exception):
    pass


MOS = re.compile(r"sky130_fd_pr__[np]fet_01v8(_lvt)?", re.IGNORECASE)


@dataclass
class Extraction:
    path: Path
    cell: str
    ports: list
    mims: list
    elements: list
    subckt_line: int


@dataclass
class Nets:
    """Net names of one half, read from the cell's ports."""
    side: str
    top: str
    bits: dict
    ladder: list
    term: str | None

    @property
    def floating(self):
        return [self.top] + self.ladder

    @property
    def top_bit(self):
        return max(self.bits)


@dataclass
class BitWeight:
    bit: int
    net: str
    lsb: float
    error: float
    share: float


@dataclass
class Half:
    side: str
    top_bit: int
    bits: list
    ladder_nodes: int
    term_lsb: float | None
    ladder_full_scale: float | None


@dataclass
class Coupling:
    driven: str
    node: str
    farads: float
    lsb: float


@dataclass
class Pair:
    first: str
    second: str
    mim: float
    extracted: float


@dataclass
class Report:
    netlist: Path
    cell: str
    halves: dict
    to_ground: dict
    between: list
    across: list
    foreign: list


# Reading the netlist

def spice_number(text):
    match = NUMBER.fullmatch(text)
    if not match:
        raise ValueError(text)
    value = float(match.group(1))
    if match.group(2):
        value *= SCALE[match.group(2).lower()]
    return value


def statements(path):
    """Lines of a SPICE file with continuations joined, each with the number of its first line."""
    joined = []
    for number, raw in enumerate(path.read_text().splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise CouplingsError(f"{path}:{number}: continuation line with nothing to continue")
            joined[-1][1] += " " + line[1:].strip()
            continue
        joined.append([number, line])
    return joined


def mim_value(tokens, where, kit):
    params = {}
    for token in tokens:
        name, equals, value = token.partition("=")
        name = name.lower()
        if not equals or name not in ("w", "l", "m", "mult") or name in params:
            raise CouplingsError(f"{where}: unexpected MiM parameter {token!r}")
        if not PLAIN.fullmatch(value) or float(value) <= 0:
            raise CouplingsError(f"{where}: unreadable value {token!r}")
        params[name] = float(value)
    for name in ("w", "l"):
        if name not in params:
            raise CouplingsError(f"{where}: MiM without {name}")
    if "m" in params and "mult" in params:
        raise CouplingsError(f"{where}: MiM with both m and mult")
    count = params.get("m", params.get("mult", 1.0))
    return count * kit.mim_cap_per_um2 * (params["w"] + kit.mim_dw_um) * (params["l"] + kit.mim_dw_um)


def read_netlist(path, cell=CELL, kit=None):
    """MiM capacitors and extracted C elements of one cell, values in farads."""
    path = Path(path)
    if not path.is_file():
        raise CouplingsError(f"{path}: netlist not found")
    kit = kit or kitdata.load()
    ports, mims, elements = None, [], []
    driven = set()
    inside = ended = False
    subckt_line = 0
    for number, line in statements(path):
        where = f"{path}:{number}"
        tokens = line.split()
        head = tokens[0].lower()
        if head == ".subckt":
            if ports is not None or len(tokens) < 2 or tokens[1] != cell:
                raise CouplingsError(f"{where}: expected one .subckt {cell}, found {line[:60]!r}")
            ports, inside, subckt_line = tokens[2:], True, number
            continue
        if head == ".ends":
            if not inside or (len(tokens) > 1 and tokens[1] != cell) or len(tokens) > 2:
                raise CouplingsError(f"{where}: unexpected {line!r}")
            inside, ended = False, True
            continue
        if not inside:
            place = "after .ends" if ended else f"before .subckt {cell}"
            raise CouplingsError(f"{where}: {tokens[0]} comes {place}")
        if head.startswith("x") and len(tokens) >= 4 and tokens[3] == MIM:
            value = mim_value(tokens[4:], where, kit)
            mims.append(solver.Capacitor(tokens[0], tokens[1], tokens[2], value))
        elif head.startswith("x") and len(tokens) >= 6 and MOS.fullmatch(tokens[5]):
            # A switch or driver device: its junction and overlap capacitance lies in its model, which this
            # study of the wiring leaves out
            driven.update(tokens[1:5])
        elif head.startswith("c") and len(tokens) == 4:
            try:
                value = spice_number(tokens[3])
            except ValueError:
                raise CouplingsError(f"{where}: unreadable capacitance {tokens[3]!r}") from None
            elements.append(solver.Capacitor(tokens[0], tokens[1], tokens[2], value))
        else:
            raise CouplingsError(f"{where}: unsupported line {line[:60]!r}")
    if ports is None:
        raise CouplingsError(f"{path}: no .subckt {cell}")
    if not ended:
        raise CouplingsError(f"{path}:{subckt_line}: .subckt {cell} has no .ends")

    # Name the array's nets as the schematic does; the extraction writes inner nets in lower case
    known = canonical_names()
    rename = lambda net: known.get(net.lower(), net)
    mims = [solver.Capacitor(c.name, rename(c.plate_a), rename(c.plate_b), c.value) for c in mims]
    elements = [solver.Capacitor(c.name, rename(c.plate_a), rename(c.plate_b), c.value) for c in elements]
    extraction = Extraction(path, cell, ports, mims, elements, subckt_line)
    side_nets(extraction)

    # Check that every net is a port, an inner net of the array or a net of a switch or driver, because any other
    # inner net would float unseen
    array_nets = set(canonical_names().values())
    known = set(ports) | {solver.GROUND} | {rename(net) for net in driven} | {
        net for cap in mims for net in (cap.plate_a, cap.plate_b) if net in array_nets}
    for cap in mims + elements:
        for net in (cap.plate_a, cap.plate_b):
            if net not in known:
                raise CouplingsError(f"{path}: {cap.name} connects {net}, which is not a port of {cell}")
    return extraction


def canonical_names():
    """The array's net names by their lower-case form."""
    names = {}
    for side in SIDES:
        for kind, indices in (("top", [None]), ("bit", range(64)), ("ladder", range(1, 64)), ("sample", [None]),
                              ("term", [None])):
            for index in indices:
                name = structure.net_name(side, kind, index)
                names[name.lower()] = name
    return names


def side_nets(extraction):
    """Top plate, bit nets, ladder nodes and termination of both halves, from the ports and, in a cell with its
    switches, from the nets of its capacitors."""
    listed = set(extraction.ports)
    ports = listed | {net for cap in extraction.mims + extraction.elements for net in (cap.plate_a, cap.plate_b)}
    where = f"{extraction.path}:{extraction.subckt_line}"
    found = {}
    for side in SIDES:
        top = structure.net_name(side, "top")
        if top not in listed:
            raise CouplingsError(f"{where}: the ports of {extraction.cell} lack the top plate {top}")
        bits = {k: structure.net_name(side, "bit", k) for k in range(64)
                if structure.net_name(side, "bit", k) in ports}
        if not bits or sorted(bits) != list(range(len(bits))):
            raise CouplingsError(f"{where}: bit ports of side {side} are not 0 to n ({sorted(bits)})")
        ladder = []
        while structure.net_name(side, "ladder", len(ladder) + 1) in ports:
            ladder.append(structure.net_name(side, "ladder", len(ladder) + 1))
        term = structure.net_name(side, "term")

        # A cell with its switches ties the termination to VCM
        if term not in ports and "VCM" in listed:
            term = "VCM"
        if ladder and term not in ports:
            raise CouplingsError(f"{where}: side {side} has ladder ports but no termination {term}")
        if len(ladder) >= len(bits):
            raise CouplingsError(f"{where}: side {side} has {len(ladder)} ladder nodes and no MSB above them")
        found[side] = Nets(side, top, bits, ladder, term if term in ports else None)
    return found


# Weights by charge conservation

def networks(capacitors, halves):
    """One network per side over every floating node of both halves, that side's top plate first."""
    every = [node for side in SIDES for node in halves[side].floating]
    result = {}
    for side in SIDES:
        top = halves[side].top
        result[side] = solver.Network(side, capacitors, [top] + [node for node in every if node != top])
    return result


def solve_weights(network, nets):
    try:
        return solver.weights(network, nets)
    except np.linalg.LinAlgError:
        raise CouplingsError("the floating nodes' capacitance matrix is singular (a node without capacitance?)") \
            from None


def relative(weights, names):
    top = weights[names.bits[names.top_bit]]
    if top == 0:
        raise CouplingsError(f"bit {names.top_bit} of side {names.side} has no weight")
    return {net: value / top * 2 ** names.top_bit for net, value in weights.items()}


def foreign_couplings(extraction, floating):
    """Extracted capacitors from a driven net to a floating node that no MiM joins, and their sums by net pair."""
    joined = {frozenset((cap.plate_a, cap.plate_b)) for cap in extraction.mims}
    found, sums = [], {}
    for cap in extraction.elements:
        for here, there in ((cap.plate_a, cap.plate_b), (cap.plate_b, cap.plate_a)):
            if here in floating and there not in floating and there != solver.GROUND:
                if frozenset((here, there)) not in joined:
                    found.append(cap)
                    sums[(there, here)] = sums.get((there, here), 0.0) + cap.value
    return found, sums


def weigh(names, network, bare):
    """Bit weights of one half in LSB, with every capacitor and without the foreign couplings."""
    nets = list(names.bits.values()) + ([names.term] if names.term else [])
    lsb = relative(solve_weights(network, nets), names)
    lsb_bare = relative(solve_weights(bare, nets), names)
    rows = []
    for bit in sorted(names.bits, reverse=True):
        net = names.bits[bit]
        rows.append(BitWeight(bit, net, lsb[net], lsb[net] - 2 ** bit, lsb[net] - lsb_bare[net]))
    term_lsb = lsb[names.term] if names.term else None
    full_scale = None
    if names.ladder:
        # Count one more LSB, the step from the ladder's last code to the lowest MSB
        ladder = sum(lsb[names.bits[bit]] for bit in range(len(names.ladder))) + lsb[names.bits[0]]
        full_scale = ladder / lsb[names.bits[len(names.ladder)]]
    return Half(names.side, names.top_bit, rows, len(names.ladder), term_lsb, full_scale)


def node_tables(extraction, floating):
    """Extracted capacitance of each floating node to VSS, and the capacitance between floating nodes."""
    order = list(floating)
    extracted = {id(cap) for cap in extraction.elements}
    to_ground = {node: 0.0 for node in order}
    pairs = {}
    for cap in extraction.mims + extraction.elements:
        a, b = cap.plate_a, cap.plate_b
        if a == b:
            continue
        if solver.GROUND in (a, b) and (a in floating or b in floating):
            if id(cap) in extracted:
                to_ground[a if a in floating else b] += cap.value
        elif a in floating and b in floating:
            key = tuple(sorted((a, b), key=order.index))
            mim, parasitic = pairs.get(key, (0.0, 0.0))
            if id(cap) in extracted:
                pairs[key] = (mim, parasitic + cap.value)
            else:
                pairs[key] = (mim + cap.value, parasitic)
    between, across = [], []
    for (a, b), (mim, parasitic) in sorted(pairs.items(), key=lambda item: [order.index(n) for n in item[0]]):
        (between if floating[a] == floating[b] else across).append(Pair(a, b, mim, parasitic))
    return to_ground, between, across


def analyse(extraction):
    halves = side_nets(extraction)
    floating = {node: side for side in SIDES for node in halves[side].floating}
    capacitors = [cap for cap in extraction.mims + extraction.elements if cap.plate_a != cap.plate_b]
    foreign_caps, foreign = foreign_couplings(extraction, floating)
    dropped = {id(cap) for cap in foreign_caps}
    full = networks(capacitors, halves)
    bare = networks([cap for cap in capacitors if id(cap) not in dropped], halves)
    weighed = {side: weigh(halves[side], full[side], bare[side]) for side in SIDES}

    # Weigh each foreign coupling as C times the top plate's response to charge at its floating node
    lsb = {}
    for side in SIDES:
        top_net = halves[side].bits[halves[side].top_bit]
        lsb[side] = solve_weights(full[side], [top_net])[top_net] / 2 ** halves[side].top_bit
    listed = []
    for (driven, node), farads in foreign.items():
        network = full[floating[node]]
        matrix, _ = network.nodal()
        charge = np.zeros(len(network.floating))
        charge[network.floating.index(node)] = 1.0
        response = np.linalg.solve(np.array(matrix, float), charge)[0]
        listed.append(Coupling(driven, node, farads, farads * response / lsb[floating[node]]))
    listed.sort(key=lambda c: (-abs(c.lsb), c.driven, c.node))

    to_ground, between, across = node_tables(extraction, floating)
    return Report(extraction.path, extraction.cell, weighed, to_ground, between, across, listed)


def worst_share(report):
    """Largest |share| over both halves, as (|share| in LSB, side, bit)."""
    worst = None
    for side in SIDES:
        for row in report.halves[side].bits:
            if worst is None or abs(row.share) > worst[0]:
                worst = (abs(row.share), side, row.bit)
    return worst


# Extraction and provenance

def extract(root=ROOT, cell=CELL, echo=print, out=EXTRACT_OUT, to=EXTRACT_TO):
    """Extract the built cell with signoff, returning the netlist's path and the command that wrote it."""
    root = Path(root)
    gds = root / "build" / "gds" / f"{cell}.gds"
    if not gds.is_file():
        raise CouplingsError(f"{gds} not found: run drover build first")
    command = ["signoff", "extract", CONFIG, cell, "--out", str(out), "--to", str(to)]
    spice = root / to / f"{cell}.spice"

    # Remove the last netlist first, so that a run that writes none cannot pass with a stale one
    spice.unlink(missing_ok=True)
    echo(f"drover couplings: {shlex.join(command)}")
    run_signoff(command, root, CouplingsError)
    if not spice.is_file():
        raise CouplingsError(f"signoff extract wrote no {spice}")
    return spice, shlex.join(command)


def run_signoff(command, root, error, allowed=(0,)):
    """Run one signoff command in the project's root; a missing signoff or an exit code outside allowed raises
    error."""
    if shutil.which("signoff") is None:
        raise error("signoff is not on PATH")
    done = subprocess.run(command, cwd=root, capture_output=True, text=True)
    if done.returncode not in allowed:
        tail = (done.stderr or done.stdout).strip().splitlines()[-5:]
        raise error(f"{' '.join(command[:2])} returned {done.returncode}: " + " / ".join(tail))
    return done


def revision(root=ROOT):
    def git(*args):
        try:
            done = subprocess.run(["git", *args], cwd=root, capture_output=True, text=True)
        except FileNotFoundError:
            raise CouplingsError("git is not on PATH") from None
        if done.returncode != 0:
            raise CouplingsError(f"git {' '.join(args)} failed: {done.stderr.strip()}")
        return done.stdout.strip()

    head = git("rev-parse", "--short", "HEAD")
    return f"{head} plus uncommitted changes" if git("status", "--porcelain") else head


def shown_path(path, root=ROOT):
    try:
        return str(Path(path).resolve().relative_to(Path(root).resolve()))
    except ValueError:
        return str(path)


# Printed table and the generated page

def table_lines(report):
    lines = []
    for side in SIDES:
        half = report.halves[side]
        lines.append(f"  side {side}: bit, weight (LSB), error against binary (LSB), foreign share (LSB)")
        for row in half.bits:
            lines.append(f"    {row.bit}  {row.lsb:10.3f}  {signed(row.error):>8}  {signed(row.share):>8}")
        if half.ladder_full_scale is not None:
            lines.append(f"    ladder full scale {half.ladder_full_scale:.3f} of one MSB unit")
    return lines


def femto(value):
    return f"{value * 1e15:.3f}"


def signed(value):
    # Round first, so that a residue of -1e-15 prints as +0.000
    return f"{round(value, 3) + 0.0:+.3f}"


def pair_table(pairs):
    rows = ["| Nodes | MiM (fF) | Extracted (fF) |", "|---|---|---|"]
    return rows + [f"| {pair.first}-{pair.second} | {femto(pair.mim)} | {femto(pair.extracted)} |" for pair in pairs]


def render(report, source):
    worst, worst_side, worst_bit = worst_share(report)
    verdict = "within" if worst <= SHARE_LIMIT_LSB else "past"
    out = ["<!-- Generated by `drover couplings` (drover/couplings.py); do not edit by hand. -->",
           "",
           f"# Bit weights of the extracted {report.cell}",
           "",
           "The weight of every bit is solved by charge conservation on the floating nodes of the extracted array, "
           "the top plate and every ladder node of both halves, in one capacitance matrix. Every other net is "
           "driven, and VSS is ground. The weight of a bit is the top plate's step for a unit step on its bottom "
           "plate with the other nets held, given in LSB relative to the highest bit.",
           "",
           "A foreign coupling is an extracted capacitance between a driven net and a floating node that no MiM "
           "capacitor joins. The foreign share of a bit is its weight in LSB less its weight in LSB with every "
           "foreign coupling deleted, so a gain change common to all bits does not count.",
           "",
           "## Source",
           "",
           f"This page was written by `{source['command']}` at drover-sizer revision {source['revision']}. "
           f"It reads the netlist {source['netlist']}."]
    if source.get("extraction"):
        out[-1] += f" The netlist was extracted from the built layout by `{source['extraction']}`."
    out.append("")

    # Weights of each half
    out += ["## Weights", "",
            f"The worst foreign share is {worst:.3f} LSB, at bit {worst_bit} of side {worst_side}. This is "
            f"{verdict} the limit of {SHARE_LIMIT_LSB} LSB.", ""]
    for side in SIDES:
        half = report.halves[side]
        out += [f"### Side {side}", "",
                "| Bit | Weight (LSB) | Error against binary (LSB) | Foreign share (LSB) |",
                "|---|---|---|---|"]
        for row in half.bits:
            out.append(f"| {row.bit} | {row.lsb:.3f} | {signed(row.error)} | {signed(row.share)} |")
        out.append("")
        if half.ladder_full_scale is not None:
            bit_0 = next(row.lsb for row in half.bits if row.bit == 0)
            total = sum(row.lsb for row in half.bits if row.bit < half.ladder_nodes) + bit_0
            out += [f"The ladder bits and one more LSB together weigh {total:.3f} LSB. "
                    f"That is {half.ladder_full_scale:.4f} of the weight of bit {half.ladder_nodes}, the lowest MSB, "
                    "where the ladder rolls over cleanly at exactly 1. The termination is never switched, and its "
                    f"weight ({half.term_lsb:.3f} LSB) only loads the ladder.", ""]

    # Floating nodes
    out += ["## Floating nodes", "",
            "The capacitance to VSS is the sum of the extracted capacitances to VSS.", "",
            "| Node | To VSS (fF) |", "|---|---|"]
    for node, value in report.to_ground.items():
        out.append(f"| {node} | {femto(value)} |")
    out += ["", "Between floating nodes of one half, the MiM capacitance and the extracted coupling are:", ""]
    out += pair_table(report.between) + [""]
    if report.across:
        out += ["Between floating nodes of the two halves:", ""] + pair_table(report.across)
    else:
        out.append("No capacitance joins floating nodes of the two halves.")
    out.append("")

    # Foreign couplings
    out += ["## Foreign couplings", ""]
    top_bit = report.halves[SIDES[0]].top_bit
    if report.foreign:
        out += ["Each coupling is also given as the weight that its driven net gains through it: the capacitance "
                "times the top plate's response to charge at the floating node, in LSB of the converter (bit "
                f"{top_bit} of the node's side is {2 ** top_bit} LSB). The list is sorted by that weight.", "",
                "| Driven net | Floating node | Coupling (fF) | Weight (LSB) |", "|---|---|---|---|"]
        for c in report.foreign:
            out.append(f"| {c.driven} | {c.node} | {femto(c.farads)} | {signed(c.lsb)} |")
    else:
        out.append("The netlist has no foreign coupling.")
    out.append("")
    return "\n".join(out)


def run(netlist=None, out=ROOT / "docs" / "couplings.md", command="drover couplings", root=ROOT, echo=print):
    extraction = None
    if netlist is None:
        netlist, extraction = extract(root, echo=echo)
    echo(f"drover couplings: reading {netlist}")
    report = analyse(read_netlist(netlist))
    for line in table_lines(report):
        echo(line)
    worst, side, bit = worst_share(report)
    echo(f"drover couplings: worst foreign share {worst:.3f} LSB at bit {bit} of side {side}, "
         f"{len(report.foreign)} foreign couplings")
    write_page(report, out, command, extraction, root)
    echo(f"drover couplings: wrote {out}")
    return report


def write_page(report, out, command, extraction=None, root=ROOT):
    """Write the page of a report, with the command and extraction that made it and the revision."""
    source = {"command": command, "netlist": shown_path(report.netlist, root), "revision": revision(),
              "extraction": extraction}
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(render(report, source))
    return out
