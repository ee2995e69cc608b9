# Leakage bench of sar10_cdac
import os
import sys
import time
from dataclasses import dataclass

import numpy as np

from drover import prediction, switchbank, timing
from drover.bench import (BITS, CELL, CODES, SIDES, BenchError, bench_net, deck_head, lsb, newton_iterations,
                          print_figures, read_measures, ripple_mv, run_ngspice, solver, start, subckt_lines, trough)
from drover.structure import net_name

# Codes whose last state is solved: both ends, the major carries and their neighbours
CODES_READ = (1, 127, 255, 256, 511, 512, 767, 768, 896, 1022)

# VDDD at vdd and at its ripple trough
SUPPLIES = ("vdd", "trough")

# Hold a full-scale sample of each sign, 1 LSB inside plus and minus vdd, for two decision cycles
HELD_SIGNS = {"positive": 1, "negative": -1}
HELD_CYCLES = 2

# Hold the ladder nodes at VCM through bench inductors, as the linearity bench does. The top plates sit on bench
# sources instead, which an operating point sees exactly as it sees the inductors, and which the held states need
# to read the leakage into each plate and its capacitance.
HOLD_INDUCTANCE = 1e9

# Drive each input port from its source through a bench resistor
INPUT_RESISTANCE = 50.0

# Read the capacitance of the top plates at 1 MHz, where an inductor of 1e9 H leaves a ladder node floating
FREQUENCY = 1e6

# Keep the operating point of every small-signal analysis, solve with KLU, and skip the plain Newton attempt, as the
# linearity bench does on the same cell
OPTIONS = "noopiter keepopinfo"
SOLVER_OPTIONS = "klu"

# A plate farther than this from its state's source is held by no switch. A top plate read back from a held state's
# operating point must sit at its source's level.
PLATE_TOLERANCE = 0.1
HELD_TOLERANCE = 1e-6

DECK = "leakage.sp"
LOG = "leakage.log"


def progress(text):
    print(f"leakage: {text}", flush=True)


# States

@dataclass(frozen=True)
class State:
    """One operating point: the state after the last decision of a code, or a held full-scale sample of one sign
    with every UP and DN low."""
    supply: str
    code: int | None = None
    sign: str | None = None

    @property
    def name(self):
        if self.code is not None:
            return f"code{self.code}_{self.supply}"
        return f"held_{self.sign}_{self.supply}"

    @property
    def held(self):
        return self.sign is not None


def states(codes=CODES_READ):
    found = []
    for supply in SUPPLIES:
        found += [State(supply, code=code) for code in codes]
        found += [State(supply, sign=sign) for sign in HELD_SIGNS]
    return found


def decisions(code, bits=BITS):
    """UP (True) or DN of each weighted bit: decision k + 1 of the code sets bit k."""
    if not 0 <= code < 2 ** (bits + 1):
        raise BenchError(f"code {code} is not a code of {bits + 1} bits")
    return {bit: bool(code >> (bit + 1) & 1) for bit in range(bits)}


def raised(state):
    """Controls held at VDDD in a state."""
    if state.code is None:
        return []
    chosen = decisions(state.code)
    return [f"{'up' if chosen[bit] else 'dn'}{bit}" for bit in range(BITS - 1, -1, -1)]


def differential_input(state, vdd):
    """The code's centre, or full scale of the held sign, in volts."""
    if state.held:
        return HELD_SIGNS[state.sign] * (vdd - lsb(vdd))
    return (state.code + 0.5 - CODES / 2) * lsb(vdd)


def input_levels(state, vdd):
    volts = differential_input(state, vdd)
    return vdd / 2 + volts / 2, vdd / 2 - volts / 2


def held_tops(state, vdd, gain):
    """TP and TN of a held state: the held differential voltage is minus the gain times the input."""
    volts = differential_input(state, vdd) if state.held else 0.0
    return vdd / 2 - gain * volts / 2, vdd / 2 + gain * volts / 2


def vddd_level(state, vdd, ripple):
    return vdd if state.supply == "vdd" else trough(vdd, ripple)


def plates(bits=BITS):
    """(side, bit, net) of every bottom plate; bit None is the input unit."""
    return [(side, bit, net_name(side, "bit", bit) if bit is not None else net_name(side, "sample"))
            for side in SIDES for bit in list(range(bits - 1, -1, -1)) + [None]]


def plate_state(state, side, bit):
    """State of a bottom plate, from the decoding: the N half swaps UP and DN, and the input unit and every bit whose
    UP and DN are both low or both high sit on VCM."""
    if bit is None:
        return "CM"
    high = set(raised(state))
    to_vrefp, to_vrefn = (bench_net(port) in high for port in switchbank.reference_inputs(side, bit))
    if to_vrefp and not to_vrefn:
        return "RP"
    if to_vrefn and not to_vrefp:
        return "RN"
    return "CM"


def source_levels(vdd):
    return {"VREFP": vdd, "VREFN": 0.0, "VCM": vdd / 2}


def check_plate_nets(netlist):
    """Every bottom plate that the bench reads must be a net of the cell."""
    _, body = subckt_lines(netlist)
    nets = {token.lower() for line in body for token in line.split()}
    missing = [net for _, _, net in plates() if net.lower() not in nets]
    if missing:
        raise BenchError(f"{netlist.name}: {CELL} has no bottom plate net {' '.join(missing)}")


def ladder_nodes(ladder):
    return [f"xdut.{net_name(side, 'ladder', node).lower()}" for side in SIDES for node in range(1, ladder + 1)]


# Printed values

SUPPLY_CURRENTS = ("vrefp", "vddd", "vcm")
TOPS = ("tp", "tn")


def printed_groups(state):
    """Printed values of one state, a list for each analysis: every bottom plate and the current of each supply, and
    for a held state the top plates' levels, the leakage into each and one column of their capacitance matrix from
    each analysis.

    ngspice keeps a vector made by let in the plot that is current, so each analysis prints its own before the next
    one begins.
    """
    name = state.name
    names = [f"{name}_{net.lower()}" for _, _, net in plates()]
    names += [f"{name}_{supply}_current" for supply in SUPPLY_CURRENTS]
    if not state.held:
        return [names]
    names += [f"{name}_{top}_level" for top in TOPS] + [f"{name}_{top}_current" for top in TOPS]
    return [names + [f"{name}_cap_{row}_tp" for row in TOPS], [f"{name}_cap_{row}_tn" for row in TOPS]]


def vector_names(state):
    return [name for group in printed_groups(state) for name in group]


def measure_names(codes=CODES_READ):
    return [name for state in states(codes) for name in vector_names(state)]


# Deck

def deck(ports, ladder, header, netlist, vdd, ripple, gain, codes=CODES_READ):
    """The ngspice deck of the bench: one operating point for each code's last state, and two small-signal analyses
    for each held sample, at each VDDD level."""
    vcm = vdd / 2
    lines = deck_head("leakage bench, written by benches/leakage.py", header, netlist, ports,
                      (OPTIONS, SOLVER_OPTIONS))
    lines += [
        "* Supplies and references",
        f"Vvddd vddd 0 {vdd:.12g}",
        f"Vvrefp vrefp 0 {vdd:.12g}",
        "Vvrefn vrefn 0 0",
        f"Vvcm vcm 0 {vcm:.12g}",
        "",
        "* Input through bench resistors, set by alter",
        f"Vvinp vinp_source 0 {vcm:.12g}",
        f"Rvinp vinp_source vinp {INPUT_RESISTANCE:g}",
        f"Vvinn vinn_source 0 {vcm:.12g}",
        f"Rvinn vinn_source vinn {INPUT_RESISTANCE:g}",
        "",
        "* Controls, raised by alter",
        "Vsample sample 0 0",
        "Vsample_top sample_top 0 0",
    ]
    lines += [f"V{kind}{bit} {kind}{bit} 0 0" for bit in range(BITS - 1, -1, -1) for kind in ("up", "dn")]

    # Hold the top plates on sources and the ladder nodes through inductors, by the cell's inner net names
    lines += ["", "* Top plates and ladder nodes held apart from the cell",
              f"Vtp tp 0 dc {vcm:.12g} ac 0",
              f"Vtn tn 0 dc {vcm:.12g} ac 0",
              f"Vhold hold 0 {vcm:.12g}"]
    lines += [f"Lhold{index} {node} hold {HOLD_INDUCTANCE:.6g}" for index, node in enumerate(ladder_nodes(ladder))]

    # Save only the vectors that are read
    saved = [f"v(xdut.{net.lower()})" for _, _, net in plates()]
    saved += [f"i(v{supply})" for supply in SUPPLY_CURRENTS] + ["v(tp)", "v(tn)", "i(vtp)", "i(vtn)"]
    lines += ["", ".save " + " ".join(saved), "", ".control", "set numdgt=12"]

    levels = {"vvddd": vdd, "vvinp": vcm, "vvinn": vcm, "vtp": vcm, "vtn": vcm}
    controls, analysis = {}, 0
    for state in states(codes):
        lines.append(f"* {state.name}")
        vddd = vddd_level(state, vdd, ripple)
        wanted = {control: vddd for control in raised(state)}
        wanted_levels = {"vvddd": vddd}
        wanted_levels.update(zip(("vvinp", "vvinn"), input_levels(state, vdd)))
        wanted_levels.update(zip(("vtp", "vtn"), held_tops(state, vdd, gain)))
        for source, level in wanted_levels.items():
            if level != levels[source]:
                lines.append(f"alter @{source}[dc] = {level:.12g}")
                levels[source] = level
        for control in controls:
            if control not in wanted:
                lines.append(f"alter @v{control}[dc] = 0")
        for control, level in wanted.items():
            if controls.get(control) != level:
                lines.append(f"alter @v{control}[dc] = {level:.12g}")
        controls = wanted
        name = state.name

        # Read the code state's own operating point
        if not state.held:
            analysis += 1
            lines.append("op")
            lines += [f"let {name}_{net.lower()} = v(xdut.{net.lower()})" for _, _, net in plates()]
            lines += [f"let {name}_{supply}_current = i(v{supply})" for supply in SUPPLY_CURRENTS]
            lines.append("print " + " ".join(vector_names(state)))
            continue

        # Excite each top plate in turn; the first analysis's operating point, which keepopinfo leaves in plot
        # op<n>, gives the levels and the leakage
        for excited, group in zip(TOPS, printed_groups(state)):
            other = "tn" if excited == "tp" else "tp"
            lines += [f"alter @v{excited}[acmag] = 1", f"alter @v{other}[acmag] = 0",
                      f"ac lin 1 {FREQUENCY:.6g} {FREQUENCY:.6g}"]
            analysis += 1
            lines += [f"let {name}_cap_{row}_{excited} = -imag(i(v{row})) / (2 * pi * {FREQUENCY:.6g})"
                      for row in TOPS]
            if excited == "tp":
                point = f"op{analysis}"
                lines += [f"let {name}_{net.lower()} = {point}.v(xdut.{net.lower()})" for _, _, net in plates()]
                lines += [f"let {name}_{supply}_current = {point}.i(v{supply})" for supply in SUPPLY_CURRENTS]
                lines += [f"let {name}_{top}_level = {point}.v({top})" for top in TOPS]
                lines += [f"let {name}_{top}_current = {point}.i(v{top})" for top in TOPS]
            lines.append("print " + " ".join(group))
        lines += ["alter @vtp[acmag] = 0", "alter @vtn[acmag] = 0"]
    return "\n".join(lines + ["rusage totiter", ".endc", ".end", ""])


# Figures

def offsets(values, state, vdd):
    """Offset of every bottom plate from its state's source in volts, by (side, bit); a plate farther than
    PLATE_TOLERANCE from it fails."""
    levels = source_levels(vdd)
    found = {}
    for side, bit, net in plates():
        plate = plate_state(state, side, bit)
        source = switchbank.state_source(side, plate)
        offset = values[f"{state.name}_{net.lower()}"] - levels[source]
        if abs(offset) > PLATE_TOLERANCE:
            raise BenchError(f"{state.name}: plate {net} sits {offset * 1e3:+.1f} mV from {source} "
                             f"({levels[source]:.6g} V), so its {plate} switch does not hold it")
        found[side, bit] = offset
    return found


def residue_error(found, ladder, vdd):
    """Error of the residue at the decision in LSB at the input, from the plate offsets.

    A step of vdd/2 on each half's plate of bit k moves the differential residue by 2^k LSB, so an offset weighs
    2^k / vdd LSB a volt, with the P half's offset counted up and the N half's down. The input unit holds one MSB
    unit and weighs as bit `ladder`.

    Binary weights are used in place of the cell's own. At ff, 125 °C and 1.98 V the charge ratios of the linearity
    bench put every weight within 0.07 LSB of binary, and weighing each plate by its own charge ratio moved this
    figure by at most 0.0011 LSB in any state, against a row of 0.5 LSB.
    """
    total = 0.0
    for bit in list(range(BITS)) + [None]:
        weight = 2.0 ** (ladder if bit is None else bit)
        total += weight * (found["P", bit] - found["N", bit]) / vdd
    return total


def capacitance(values, state):
    """Maxwell capacitance matrix of the top plates (TP first) in farads."""
    matrix = np.array([[values[f"{state.name}_cap_{row}_{column}"] for column in TOPS] for row in TOPS])
    if not np.all(np.diag(matrix) > 0) or not np.linalg.det(matrix) > 0:
        raise BenchError(f"{state.name}: the top plates' capacitance matrix {matrix.tolist()} is not positive")
    return matrix


def droop(values, state, vdd, gain, window):
    """Drift of the held differential top-plate voltage over the window in LSB at the input, positive when the
    sample's magnitude shrinks.

    Each source's current is the leakage into its plate, and the capacitance matrix turns both into the plates'
    slopes as they would float.
    """
    for top, level in zip(TOPS, held_tops(state, vdd, gain)):
        read = values[f"{state.name}_{top}_level"]
        if abs(read - level) > HELD_TOLERANCE:
            raise BenchError(f"{state.name}: {top.upper()} read {read:.12g} V from its operating point, not the held "
                             f"{level:.12g} V, so the values come from another state")
    leakage = np.array([values[f"{state.name}_{top}_current"] for top in TOPS])
    slopes = np.linalg.solve(capacitance(values, state), leakage)
    drift = (slopes[0] - slopes[1]) * window
    return HELD_SIGNS[state.sign] * drift / (gain * lsb(vdd))


def worst(rows):
    """(key, value) of the largest magnitude among (key, value) rows; the first of equals."""
    rows = list(rows)
    if not rows:
        raise BenchError("nothing to take the worst of")
    return max(rows, key=lambda row: abs(row[1]))


def figures(values, vdd, gain, window, ladder, codes=CODES_READ):
    """Printed figures as (name, value), and a line for each state."""
    residues, plate_offsets, drawn, droops, lines = [], [], [], [], []
    for state in states(codes):
        found = offsets(values, state, vdd)
        side, bit = worst(found.items())[0]
        net = net_name(side, "bit", bit) if bit is not None else net_name(side, "sample")
        plate_offsets.append((net, found[side, bit]))
        current = -values[f"{state.name}_vrefp_current"]
        drawn.append(current)
        supplies = ", ".join(f"{supply.upper()} {-values[f'{state.name}_{supply}_current'] * 1e6:.4g} uA"
                             for supply in SUPPLY_CURRENTS)
        if state.held:
            change = droop(values, state, vdd, gain, window)
            droops.append((state.name, change))
            into = ", ".join(f"{top.upper()} {values[f'{state.name}_{top}_current'] * 1e9:+.4g} nA on "
                             f"{values[f'{state.name}_cap_{top}_{top}'] * 1e12:.4g} pF" for top in TOPS)
            lines.append(f"{state.name}: droop {change:+.4g} LSB, into {into}; plate {net} "
                         f"{found[side, bit] * 1e3:+.2f} mV; {supplies}")
        else:
            residue = residue_error(found, ladder, vdd)
            residues.append((state.code, residue))
            lines.append(f"{state.name}: residue {residue:+.4f} LSB, plate {net} {found[side, bit] * 1e3:+.2f} mV; "
                         f"{supplies}")
    code, residue = worst(residues)
    rows = [
        ("residue_lsb", abs(residue)),
        ("residue_code", code),
        ("plate_offset_mv", abs(worst(plate_offsets)[1]) * 1e3),
        ("vrefp_ua", max(drawn) * 1e6),
        ("droop_lsb", abs(worst(droops)[1])),
    ]
    return rows, lines


def run(environment=os.environ):
    started = time.monotonic()
    run_data = start(environment)
    folder, vdd, ladder = run_data.folder, run_data.vdd, run_data.ladder
    ripple = ripple_mv(vdd, environment)
    gain = prediction.read_prediction()[1]
    window = HELD_CYCLES * timing.table(run_data.fs_msps).clock
    check_plate_nets(run_data.netlist)
    progress(f"{CELL} has {BITS - ladder} MSBs and {ladder} ladder bits a half, vdd {vdd:g} V, VDDD {vdd:g} and "
             f"{trough(vdd, ripple):g} V, corner {run_data.corner}, seed {run_data.seed}")
    progress(f"codes {' '.join(str(code) for code in CODES_READ)}; full-scale samples of +-{vdd - lsb(vdd):.6g} V "
             f"held at a gain of {gain:.6g} for {window * 1e9:g} ns")

    # Solve every state in one ngspice session
    held = sum(state.held for state in states())
    progress(f"running ngspice on {folder / DECK}: {len(states()) - held} operating points and {2 * held} "
             f"small-signal analyses at {FREQUENCY:g} Hz")
    simulated = time.monotonic()
    text = deck(list(run_data.ports), ladder, run_data.header, run_data.netlist, vdd, ripple, gain)
    log = run_ngspice(folder, text, DECK, LOG)
    try:
        values = read_measures(log, measure_names())
    except BenchError as error:
        raise BenchError(f"{error}; see {folder / LOG}") from None
    progress(f"ngspice took {time.monotonic() - simulated:.1f} s with {solver(log)} and "
             f"{newton_iterations(log) or 'an unknown number of'} Newton iterations; {len(values)} values read")

    # Weigh the plate offsets of every state
    rows, lines = figures(values, vdd, gain, window, ladder)
    for line in lines:
        progress(line)
    print_figures(rows)
    progress(f"{time.monotonic() - started:.1f} s in all")


def main():
    try:
        run()
    except (BenchError, prediction.PredictionError, OSError) as error:
        print(f"leakage bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
