# Linearity bench of sar10_cdac
import os
import sys
import time
from dataclasses import dataclass

from drover import linearity, switchbank
from drover.bench import (BITS, CELL, CODES, SIDES, BenchError, deck_head, newton_iterations, number, print_figures,
                          read_measures, run_ngspice, solver, start, subckt_lines)
from drover.structure import net_name

# Run every small-signal analysis at one frequency. At 100 kHz the leakage and resistance of the switches give a
# charge ratio a phase of at most 4.2e-4 rad at the four corners, and its real part, which the weights take, then
# moves by under 2e-7 of itself.
FREQUENCY = 100e3

# Hold the top plates and ladder nodes at VCM in every operating point through bench inductors. At FREQUENCY an
# inductor of 1e9 H adds 1.6e-15 S, 4e-10 of a top plate's admittance and under 3e-8 of a ladder node's.
HOLD_INDUCTANCE = 1e9

# Inject a small-signal charge into the input unit's plates through bench capacitors, which carry no DC
INJECTION_CAPACITANCE = 1e-12

# Keep the operating point of every analysis in plot op<n>, solve with KLU, and skip the plain Newton attempt, which
# fails from zero on every state of this cell and costs as many iterations as the gmin stepping that follows it
OPTIONS = "noopiter keepopinfo"
SOLVER_OPTIONS = "klu"

# A plate must sit within LEVEL_TOLERANCE of its source and follow its stimulus within PLATE_TOLERANCE. At ss and
# 125 °C the off low-threshold switches of a plate on VREFP leak enough that it follows only 0.980 of the stimulus,
# though it sits within 1.3 mV of VREFP.
LEVEL_TOLERANCE = 0.01
PLATE_TOLERANCE = 0.05

DECK = "linearity.sp"
LOG = "linearity.log"


def progress(text):
    print(f"linearity: {text}", flush=True)


# States and analyses

@dataclass(frozen=True)
class Analysis:
    """One operating point and the small-signal response to one stimulus.

    state is hold (every plate on VCM) or the bit whose UP is asserted. stimulus is reference (VREFP up and VREFN
    down by half of vdd) or injection (a charge into the input unit's plates).
    """
    state: str
    stimulus: str
    bit: int | None = None

    @property
    def name(self):
        return f"{self.state}_{self.stimulus}"


def analyses(bits=BITS):
    found = [Analysis("hold", "reference"), Analysis("hold", "injection")]
    return found + [Analysis(f"bit{bit}", "reference", bit) for bit in range(bits - 1, -1, -1)]


def plates(bits=BITS):
    """(side, bit, net) of every bottom plate; bit None is the input unit."""
    return [(side, bit, net_name(side, "bit", bit) if bit is not None else net_name(side, "sample"))
            for side in SIDES for bit in list(range(bits - 1, -1, -1)) + [None]]


def plate_state(analysis, side, bit):
    """State of a bottom plate in an analysis, from the decoding: the N half goes to VREFN on UP."""
    if bit is not None and bit == analysis.bit:
        return "RP" if side == "P" else "RN"
    return "CM"


def stimulus(analysis, vdd):
    """Small-signal amplitude of every source port and injection source in an analysis."""
    amplitudes = {"VREFP": 0.0, "VREFN": 0.0, "VCM": 0.0, "INJECTP": 0.0, "INJECTN": 0.0}
    if analysis.stimulus == "reference":
        amplitudes.update(VREFP=vdd / 2, VREFN=-vdd / 2)
    else:
        amplitudes.update(INJECTP=1.0, INJECTN=-1.0)
    return amplitudes


def check_plate_nets(netlist):
    """Every bottom plate that the bench reads and injects into must be a net of the cell."""
    _, body = subckt_lines(netlist)
    nets = {token.lower() for line in body for token in line.split()}
    missing = [net for _, _, net in plates() if net.lower() not in nets]
    if missing:
        raise BenchError(f"{netlist.name}: {CELL} has no bottom plate net {' '.join(missing)}")


def floating_nodes(ladder):
    """Vectors of the top plates and ladder nodes, which float in every analysis."""
    return ["tp", "tn"] + [f"xdut.{net_name(side, 'ladder', node).lower()}" for side in SIDES
                           for node in range(1, ladder + 1)]


def node_label(node):
    return node.removeprefix("xdut.")


def vector_names(analysis, ladder):
    """Printed values of one analysis: the small-signal top plates and bottom plates, and the operating point of the
    bottom plates and floating nodes."""
    name = analysis.name
    names = [f"{name}_{node}_{part}" for node in ("tp", "tn") for part in ("re", "im")]
    for _, _, net in plates():
        names += [f"{name}_{net.lower()}_{part}" for part in ("re", "im", "dc")]
    return names + [f"{name}_{node_label(node)}_dc" for node in floating_nodes(ladder)]


def measure_names(ladder, bits=BITS):
    return [name for analysis in analyses(bits) for name in vector_names(analysis, ladder)]


# Deck

def deck(ports, ladder, header, netlist, vdd):
    """The ngspice deck of the bench: one operating point and one small-signal analysis per state and stimulus."""
    vcm = vdd / 2
    lines = deck_head("linearity bench, written by benches/linearity.py", header, netlist, ports,
                      (OPTIONS, SOLVER_OPTIONS))
    lines += [
        "* Supplies and references",
        f"Vvddd vddd 0 {vdd:.9g}",
        f"Vvrefp vrefp 0 dc {vdd:.9g} ac 0",
        "Vvrefn vrefn 0 dc 0 ac 0",
        f"Vvcm vcm 0 {vcm:.9g}",
        f"Vvinp vinp 0 {vcm:.9g}",
        f"Vvinn vinn 0 {vcm:.9g}",
        "",
        "* Controls, raised by alter",
        "Vsample sample 0 0",
        "Vsample_top sample_top 0 0",
    ]
    lines += [f"V{kind}{bit} {kind}{bit} 0 0" for bit in range(BITS - 1, -1, -1) for kind in ("up", "dn")]

    # Hold the floating nodes and inject into the input unit from bench elements, by the cell's inner net names
    lines += ["", "* Top plates and ladder nodes held at VCM for the operating points, apart from the cell",
              f"Vhold hold 0 {vcm:.9g}"]
    lines += [f"Lhold{index} {node} hold {HOLD_INDUCTANCE:.6g}" for index, node in enumerate(floating_nodes(ladder))]
    lines += ["", "* Charge injected into the input unit's plates, apart from the cell"]
    for side in SIDES:
        plate = net_name(side, "sample").lower()
        lines += [f"Vinject{side.lower()} inject{side.lower()} 0 dc 0 ac 0",
                  f"Cinject{side.lower()} inject{side.lower()} xdut.{plate} {INJECTION_CAPACITANCE:.6g}"]

    # Save only the vectors that are read, which keeps every vector lookup short
    saved = ["v(tp)", "v(tn)"] + [f"v(xdut.{net.lower()})" for _, _, net in plates()]
    saved += [f"v({node})" for node in floating_nodes(ladder)[2:]]
    lines += ["", ".save " + " ".join(saved), "", ".control", "set numdgt=12"]

    raised = []
    for number, analysis in enumerate(analyses(), 1):
        lines.append(f"* {analysis.name}")
        wanted = [f"up{analysis.bit}"] if analysis.bit is not None else []
        lines += [f"alter @v{control}[dc] = 0" for control in raised if control not in wanted]
        lines += [f"alter @v{control}[dc] = {vdd:.9g}" for control in wanted if control not in raised]
        raised = wanted
        for source, amplitude in stimulus(analysis, vdd).items():
            if source != "VCM":
                lines += [f"alter @v{source.lower()}[acmag] = {abs(amplitude):.9g}",
                          f"alter @v{source.lower()}[acphase] = {180 if amplitude < 0 else 0}"]
        lines.append(f"ac lin 1 {FREQUENCY:.6g} {FREQUENCY:.6g}")

        # Read the small-signal vectors, and the operating point that keepopinfo leaves in plot op<n>
        name, point = analysis.name, f"op{number}"
        for node in ("tp", "tn"):
            lines += [f"let {name}_{node}_re = real(v({node}))", f"let {name}_{node}_im = imag(v({node}))"]
        for _, _, net in plates():
            vector, label = f"v(xdut.{net.lower()})", f"{name}_{net.lower()}"
            lines += [f"let {label}_re = real({vector})", f"let {label}_im = imag({vector})",
                      f"let {label}_dc = {point}.{vector}"]
        lines += [f"let {name}_{node_label(node)}_dc = {point}.v({node})" for node in floating_nodes(ladder)]
        lines.append("print " + " ".join(vector_names(analysis, ladder)))
    return "\n".join(lines + ["rusage totiter", ".endc", ".end", ""])


# Figures

def complex_value(values, label):
    return complex(values[f"{label}_re"], values[f"{label}_im"])


def source_levels(vdd):
    """Operating-point voltage of every source port."""
    return {"VREFP": vdd, "VREFN": 0.0, "VCM": vdd / 2}


def check_nodes(values, ladder, vdd):
    """Every bottom plate must sit at its source's level, and follow its source's stimulus where the references are
    stepped, and every floating node must sit at VCM, in every analysis."""
    levels = source_levels(vdd)
    for analysis in analyses():
        amplitudes = stimulus(analysis, vdd)
        for side, bit, net in plates():
            state = plate_state(analysis, side, bit)
            source = switchbank.state_source(side, state)
            label = f"{analysis.name}_{net.lower()}"
            level, followed = values[f"{label}_dc"], values[f"{label}_re"]
            if abs(level - levels[source]) > LEVEL_TOLERANCE:
                raise BenchError(f"{analysis.name}: plate {net} sits at {level:.6g} V, not at {source} "
                                 f"({levels[source]:.6g} V), so its {state} switch does not hold it")
            if analysis.stimulus == "reference" and abs(followed - amplitudes[source]) > PLATE_TOLERANCE * vdd / 2:
                raise BenchError(f"{analysis.name}: plate {net} follows {followed:.6g} V of a stimulus of "
                                 f"{amplitudes[source]:.6g} V on {source}, so its {state} switch does not hold it")
        for node in floating_nodes(ladder):
            level = values[f"{analysis.name}_{node_label(node)}_dc"]
            if abs(level - vdd / 2) > LEVEL_TOLERANCE:
                raise BenchError(f"{analysis.name}: {node_label(node)} sits at {level:.6g} V, not at VCM")


def charge_ratio(values, name, side, net, hold=None):
    """Change of a half's top plate over the change of one of its bottom plates, from the hold analysis to another.

    This is the plate's share of the top plate's charge, so paths from the stimulus that bypass the plate cancel in
    the difference, and a plate that follows its source short of the full stimulus is taken as it moved.
    """
    top = "tp" if side == "P" else "tn"
    moved = complex_value(values, f"{name}_{top}")
    plate = complex_value(values, f"{name}_{net.lower()}")
    if hold:
        moved -= complex_value(values, f"{hold}_{top}")
        plate -= complex_value(values, f"{hold}_{net.lower()}")
    if plate == 0:
        raise BenchError(f"{name}: plate {net} did not move")
    return (moved / plate).real


def weights_and_gain(values, ladder):
    """Differential weight of each bit in volts (bit 0 first) and the input gain.

    A half's step is the charge ratio of its plate times the plate's step between the two operating points, and the N
    half's step counts with its sign turned, since its plate goes to VREFN. The gain is the mean over both halves of
    the charge ratios of the plates that sample the input: the MSBs from their bit states and the input unit from the
    injection.
    """
    nets = {(side, bit): net for side, bit, net in plates()}
    weights, sampled = [], 0.0
    for bit in range(BITS):
        name, steps = f"bit{bit}_reference", {}
        for side in SIDES:
            net = nets[side, bit].lower()
            ratio = charge_ratio(values, name, side, net, "hold_reference")
            steps[side] = ratio * (values[f"{name}_{net}_dc"] - values[f"hold_reference_{net}_dc"])
            sampled += ratio if bit >= ladder else 0.0
        weight = steps["P"] - steps["N"]
        if not weight > 0:
            raise BenchError(f"bit {bit} went UP and moved the top plates by {weight:.6g} V, the wrong way")
        weights.append(weight)
    sampled += sum(charge_ratio(values, "hold_injection", side, nets[side, None]) for side in SIDES)
    gain = sampled / 2
    if not gain > 0:
        raise BenchError(f"the sampled plates hold a share of {gain:.6g} of the top plates' charge, not a positive one")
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
    return rows + [(f"weight_{bit}", weight / (gain * lsb)) for bit, weight in enumerate(weights)]


def run(environment=os.environ):
    started = time.monotonic()
    run_data = start(environment)
    dnl_limit = number("SIGNOFF_DNL_LIMIT_LSB", environment)
    inl_limit = number("SIGNOFF_INL_LIMIT_LSB", environment)
    folder, vdd, ladder = run_data.folder, run_data.vdd, run_data.ladder
    check_plate_nets(run_data.netlist)
    progress(f"{CELL} has {BITS - ladder} MSBs and {ladder} ladder bits a half, vdd {vdd:g} V, corner "
             f"{run_data.corner}, seed {run_data.seed}")

    # Solve every state and its small-signal response in one ngspice session
    progress(f"running ngspice on {folder / DECK}: {len(analyses())} operating points, each with a small-signal "
             f"analysis at {FREQUENCY:g} Hz")
    simulated = time.monotonic()
    text = deck(list(run_data.ports), ladder, run_data.header, run_data.netlist, vdd)
    log = run_ngspice(folder, text, DECK, LOG)
    try:
        values = read_measures(log, measure_names(ladder))
    except BenchError as error:
        raise BenchError(f"{error}; see {folder / LOG}") from None
    progress(f"ngspice took {time.monotonic() - simulated:.1f} s with {solver(log)} and "
             f"{newton_iterations(log) or 'an unknown number of'} Newton iterations; {len(values)} values read")

    # Check the plates and floating nodes, then weigh the bits and the input
    check_nodes(values, ladder, vdd)
    weights, gain = weights_and_gain(values, ladder)
    try:
        rows = figures(weights, gain, vdd, dnl_limit, inl_limit)
    except linearity.LinearityError as error:
        listed = ", ".join(f"{weight:.6g}" for weight in weights)
        raise BenchError(f"{error} (gain {gain:.6g}, bit weights {listed} V)") from None
    print_figures(rows)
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
