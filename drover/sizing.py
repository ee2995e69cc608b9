# Sizing of the split, the unit, Cc, the termination and the trims
import concurrent.futures
import copy
import os
import dataclasses
import json
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from drover import kit as kitdata
from drover import (devicedata, leafcells, linearity, montecarlo, ohmsplot, parasitics, settling, simcache, solver,
                    stepdelay, structure, switchbank, switchsizing, tiler, timing, tracking)

ROOT = Path(__file__).resolve().parent.parent
DESIGN_OUT = ROOT / "design" / "sar10.json"
PAGE_OUT = ROOT / "docs" / "sizing.md"
PLOT_NAME = "input_switch_ohms.svg"
CACHE = ROOT / "build" / "cache" / "ngspice"

BOLTZMANN = 1.380649e-23
NOISE_TEMP_C = 125.0
NOISE_LIMIT_LSB = 0.1
SYSTEMATIC_LIMIT_LSB = 0.1
YIELD_LIMIT = 0.995
DNL_LIMIT_LSB = 0.5
INL_LIMIT_LSB = 1.0
DRAWS = 10000
SEED = 1224

# Square unit sides tried for every split, smallest first, on the slot's 10 nm grid
UNIT_SIDES_UM = (2.0, 2.5, 3.0, 3.5, 4.0, 4.5, 5.0, 5.5, 6.0, 7.0, 8.0, 9.0, 10.0)

# Passive corners of the kit's MiM model that the corners of the specification use
CAP_CORNERS = ("nom", "high", "low")

# Area of the top bit's trimmed unit, which the solve holds, so that the other trims have room to grow as well as
# to shrink
TOP_TRIM = 0.96


# Load of the fanout-of-four inverter whose delay scales the drivers' delay: four times the input of a 0.42 um and
# 0.84 um inverter at about 1.25 fF/um
FO4_LOAD = 6.3e-15
LOGIC_INVERTER = switchbank.LOGIC["inv"]

# Top-plate reset gate of every candidate before its own switches are sized, in um
FIRST_TOP_RESET = 200.0

# Rounds of array and reset-gate sizing. The top-plate gate loads its own plate and moves in steps of 2^(1/4), so
# it can take a round or two more than the array to settle.
RESET_ROUNDS = 5

# Points of the on-resistance table of the input switch candidates, from 0 to vdd
RESISTANCE_POINTS = 9

# Processes that size the splits at once
JOBS = min(8, os.cpu_count() or 1)

# Ladder nodes of the longest ladder, whose reset gates load every candidate
MOST_LADDER_NODES = 8


class SizingError(RuntimeError):
    pass


@dataclass
class Candidate:
    msb_bits: int
    ladder_bits: int
    unit_um: float | None = None
    unit_farads: float | None = None
    coupling_units: int | None = None
    term_units: int | None = None
    coupling_farads: float | None = None
    term_farads: float | None = None
    trims_farads: dict = field(default_factory=dict)
    area_um2: float | None = None
    noise_lsb: float | None = None
    dnl_lsb: float | None = None
    inl_lsb: float | None = None
    corners: dict = field(default_factory=dict)
    yield_dnl: float | None = None
    yield_inl: float | None = None
    yield_both: float | None = None
    meets: bool = False
    reason: str = ""
    plain_dnl_lsb: float | None = None
    plain_inl_lsb: float | None = None
    prediction: dict = field(default_factory=dict)
    parasitics: dict = field(default_factory=dict)
    design: dict = field(default_factory=dict)
    tried: list = field(default_factory=list)
    built: object = None
    halves: list = field(default_factory=list)
    switches: object = None


# MiM values and drawn sizes

def mim(kit, w_um, l_um):
    return kit.mim_cap_per_um2 * (w_um + kit.mim_dw_um) * (l_um + kit.mim_dw_um)


def drawn_size(kit, farads, slot_um):
    """Width and length on the grid, near square and within the slot, whose MiM comes nearest the capacitance."""
    grid = structure.GRID_UM
    area = farads / kit.mim_cap_per_um2
    width = min(slot_um, round((math.sqrt(area) - kit.mim_dw_um) / grid) * grid)
    length = round((area / (width + kit.mim_dw_um) - kit.mim_dw_um) / grid) * grid
    if length > slot_um:
        length = slot_um
        width = min(slot_um, round((area / (length + kit.mim_dw_um) - kit.mim_dw_um) / grid) * grid)
    return round(width, 3), round(length, 3)


# Charge model of the drawn array

def trimmed_bits(msb_bits, ladder_bits):
    """Bits whose trim unit the solve sizes: the inner ladder bits and every MSB but the top one.

    Cc sets the ladder's top bit and the termination its last bit, so neither of those shunts is trimmed. The top
    bit's trim unit is held at TOP_TRIM of a unit.
    """
    return list(range(1, ladder_bits - 1)) + list(range(ladder_bits, msb_bits + ladder_bits - 1))


def design_for(targets, msb_bits, unit_um, slots, kit=None, values=None):
    """The design of one candidate.

    slots gives the slot counts of Cc and of the termination, and values their capacitances in total and those of
    the trims.
    """
    design = copy.deepcopy(targets)
    ladder_bits = targets["converter"]["bits"] - 1 - msb_bits
    coupling_units, term_units = slots
    array = {"msb_bits": msb_bits, "ladder_bits": ladder_bits, "unit_w_um": unit_um, "unit_l_um": unit_um,
             "coupling_units": coupling_units, "term_units": term_units}
    if values is not None:
        array["coupling_w_um"], array["coupling_l_um"] = drawn_size(kit, values["coupling"] / coupling_units, unit_um)
        array["term_w_um"], array["term_l_um"] = drawn_size(kit, values["term"] / term_units, unit_um)
        array["trims"] = {str(bit): list(drawn_size(kit, value, unit_um))
                          for bit, value in sorted(values["trims"].items())}
    design["array"] = array
    return design


def half_network(array, side, kit, pairs, values=None, extra=None):
    """One half's network: every MiM by its drawn size and every estimated parasitic of its floating nodes.

    values replaces the MiM values of Cc (in total), the termination and the trim units, so that the solve can vary
    them without drawing. A parasitic to the other half is taken to ground. extra adds the capacitance of the
    switches at each floating node to ground.
    """
    half = next(h for h in array.halves if h.side == side)
    ladder = [half.net("ladder", j) for j in range(1, array.ladder_bits + 1)]
    floating = [half.net("top")] + ladder
    pieces = half.by_role("coupling")
    terms = half.by_role("term")
    trims = {}
    if values is not None:
        trims = {structure.trim_unit(half, bit).name: value for bit, value in values["trims"].items()}
    caps = []
    for unit in half.units:
        if unit.role == "dummy":
            continue
        value = mim(kit, unit.w_um, unit.l_um)
        if values is not None:
            if unit.role == "coupling":
                value = values["coupling"] / len(pieces)
            elif unit.role == "term":
                value = values["term"] / len(terms)
            elif unit.name in trims:
                value = trims[unit.name]
        caps.append(solver.Capacitor(unit.name, unit.top, unit.bottom, value))

    # Add every estimated parasitic of a floating node
    own = {unit.top for unit in half.units} | {unit.bottom for unit in half.units}
    for (first, second), farads in sorted(pairs.items()):
        if first not in floating and second not in floating:
            continue
        ends = [net if net in own else solver.GROUND for net in (first, second)]
        if ends[0] == ends[1]:
            continue
        if first in ladder or second in ladder:
            farads = ladder_parasitic(farads)
        caps.append(solver.Capacitor(f"par_{first}_{second}", ends[0], ends[1], farads))

    # Add the junction and overlap capacitance of the reset switches
    for net, farads in sorted((extra or {}).items()):
        if net in floating:
            caps.append(solver.Capacitor(f"switch_{net}", net, solver.GROUND, farads))
    bit_nets = {bit: half.net("bit", bit) for bit in range(array.weighted_bits)}
    return solver.Network(side, caps, floating, bit_nets, half.net("sample"), half.net("term"))


def ladder_parasitic(farads):
    """A parasitic that touches a ladder node, as the model counts it."""
    return farads


def sampled_nets(array, network):
    return {network.bit_nets[bit] for bit in range(array.ladder_bits, array.weighted_bits)} | {network.sample_net}


def half_weights(network):
    nets = list(network.bit_nets.values()) + [network.sample_net, network.term_net]
    return solver.weights(network, nets)


def differential(array, positive, negative, vdd):
    """Differential bit weights W (volts, bit 0 first) and input gain G of the two halves."""
    a_p, a_n = half_weights(positive), half_weights(negative)
    weights = np.array([(a_p[positive.bit_nets[k]] + a_n[negative.bit_nets[k]]) * vdd / 2
                        for k in range(array.weighted_bits)])
    gain = (sum(a_p[net] for net in sorted(sampled_nets(array, positive)))
            + sum(a_n[net] for net in sorted(sampled_nets(array, negative)))) / 2
    return weights, gain


def ladder_span(array, network):
    """The ladder's bits and one more LSB, over the lowest MSB: exactly 1 when the ladder rolls over cleanly."""
    a = half_weights(network)
    bits = network.bit_nets
    ladder = sum(a[bits[k]] for k in range(array.ladder_bits)) + a[bits[0]]
    return ladder / a[bits[array.ladder_bits]]


def noise_lsb(network, gain, vdd, temp_c=NOISE_TEMP_C):
    """Differential kT/C noise of the reset top plates and ladder nodes, referred to the input, in LSB.

    All floating nodes are reset together, so their sampled voltages have the covariance kT C^-1, where C is the
    nodal capacitance matrix with every driven net at AC ground.
    """
    matrix, _ = network.nodal()
    inverse = np.linalg.inv(np.array(matrix, float))
    variance = 2 * BOLTZMANN * (temp_c + 273.15) * inverse[0, 0]
    return math.sqrt(variance) / gain / (2 * vdd / 1024)


# Solve Cc, the termination and the trims

def solve_array(array, kit, pairs, start, extra=None):
    """Capacitances of Cc, the termination and the trim units that make every bit exactly binary against bit M+K-1.

    The trims of start["fixed"] are held; the rest are solved. The P half is solved and the N half mirrors it.
    Damped Newton steps with a numerical Jacobian, in units of the slot's MiM.
    """
    unit = mim(kit, array.unit_w_um, array.unit_l_um)
    top = array.weighted_bits - 1
    fixed = dict(start.get("fixed", {}))
    bits = [bit for bit in trimmed_bits(array.msb_bits, array.ladder_bits) if bit not in fixed]

    def unpack(vector):
        trims = {bit: vector[2 + k] * unit for k, bit in enumerate(bits)} | fixed
        return {"coupling": vector[0] * unit, "term": vector[1] * unit, "trims": trims, "fixed": fixed}

    def residual(vector):
        network = half_network(array, "P", kit, pairs, unpack(vector), extra)
        a = half_weights(network)
        reference = a[network.bit_nets[top]]
        return np.array([a[network.bit_nets[k]] / reference * 2 ** (top - k) - 1 for k in range(top)])

    vector = np.array([start["coupling"], start["term"]] + [start["trims"][bit] for bit in bits]) / unit
    here = residual(vector)
    for _ in range(60):
        jacobian = np.empty((len(here), len(vector)))
        for column in range(len(vector)):
            step = np.zeros(len(vector))
            step[column] = 1e-6
            jacobian[:, column] = (residual(vector + step) - here) / 1e-6
        try:
            move = np.linalg.solve(jacobian, -here)
        except np.linalg.LinAlgError:
            raise SizingError("the solve met a singular Jacobian") from None

        # Halve a step that would make a capacitance negative or raise the residual
        for _ in range(30):
            trial = vector + move
            if np.all(trial > 0):
                there = residual(trial)
                if np.linalg.norm(there) < np.linalg.norm(here) or np.max(np.abs(move)) < 1e-10:
                    break
            move = move / 2
        else:
            raise SizingError("the solve finds no positive capacitances that lower its residual")
        vector, here = trial, there
        if np.max(np.abs(move)) < 1e-10:
            return unpack(vector)
    raise SizingError(f"the solve of Cc, the termination and the trims did not converge for M = {array.msb_bits}, "
                      f"unit {array.unit_w_um} um")


def shrink_ladder(values, ladder_bits, slot):
    """Scale the ladder's shunts down together when an inner one needs more than a unit.

    The shunt of the ladder's top bit is then held at the scaled size, and the next solve gives Cc and the inner
    shunts against it. Returns None when no shunt is over a unit.
    """
    shunts = {bit: value for bit, value in values["trims"].items() if bit < ladder_bits}
    largest = max(list(shunts.values()) + [values["fixed"].get(ladder_bits - 1, slot)], default=slot)
    if largest <= slot:
        return None
    scale = 0.98 * slot / largest
    scaled = dict(values)
    scaled["trims"] = {bit: value * scale if bit < ladder_bits else value for bit, value in values["trims"].items()}
    scaled["fixed"] = {**values["fixed"], ladder_bits - 1: values["fixed"].get(ladder_bits - 1, slot) * scale}
    scaled["trims"][ladder_bits - 1] = scaled["fixed"][ladder_bits - 1]
    return scaled


def fits(kit, array, values, slots):
    """Why the solved capacitances cannot be drawn, or None when each fits its slot and the kit's smallest MiM."""
    slot = mim(kit, array.unit_w_um, array.unit_l_um)
    smallest = mim(kit, kit.rules_um["capm_width"], kit.rules_um["capm_width"])
    parts = [("a Cc piece", values["coupling"] / slots[0]), ("a termination piece", values["term"] / slots[1])]
    parts += [(f"the trim of bit {bit}", value) for bit, value in sorted(values["trims"].items())]
    for what, value in parts:
        if value < smallest:
            return f"{what} would be {value * 1e15:.1f} fF, under the kit's smallest MiM ({smallest * 1e15:.1f} fF)"
        if value > slot:
            return f"{what} would be {value * 1e15:.1f} fF, more than one unit ({slot * 1e15:.1f} fF)"
    return None


def change(new, old):
    """Largest change of any solved capacitance, in farads."""
    moves = [abs(new[key] - old[key]) for key in ("coupling", "term")]
    moves += [abs(new["trims"][bit] - old["trims"].get(bit, 0.0)) for bit in new["trims"]]
    return max(moves)


# One candidate

def evaluate(targets, kit, msb_bits, unit_um, draws=DRAWS, extra=None, resets=None):
    vdd = float(targets["converter"]["vdd"])
    bits = int(targets["converter"]["bits"])
    candidate = Candidate(msb_bits, bits - 1 - msb_bits, unit_um, mim(kit, unit_um, unit_um))
    slot = candidate.unit_farads
    top_bit = bits - 2
    values = {"coupling": 2.4 * slot, "term": 0.8 * slot, "fixed": {top_bit: TOP_TRIM * slot},
              "trims": {bit: TOP_TRIM * slot for bit in trimmed_bits(msb_bits, bits - 1 - msb_bits) + [top_bit]}}

    # Draw, estimate and solve until the slot counts of Cc and the termination and the solve settle
    slots, plain, drawn = (2, 1), None, None
    for _ in range(8):
        design = design_for(targets, msb_bits, unit_um, slots, kit, drawn)
        array = structure.build_array(design)
        layout, top = tiler.draw_floating(array, kit, switchbank.build_bank(array, None, resets))
        estimate = parasitics.estimate(layout, top, kit)
        if plain is None:
            plain = (array, estimate.pairs)
        solved = solve_array(array, kit, estimate.pairs, values, extra)
        shrunk = shrink_ladder(solved, array.ladder_bits, slot)
        if shrunk is not None:
            values, drawn = shrunk, None
            continue
        # Never take a slot away again, because a layout with one slot less can ask for it back
        needed = (max(slots[0], math.ceil(solved["coupling"] / slot - 1e-9)),
                  max(slots[1], math.ceil(solved["term"] / slot - 1e-9)))
        settled = drawn is not None and needed == slots and change(solved, values) < 1e-3 * slot
        values, slots = solved, needed
        problem = fits(kit, array, values, slots)
        if problem:
            candidate.reason = problem
            return candidate
        if settled:
            break
        drawn = values
    else:
        candidate.reason = "the solve did not settle with the layout"
        return candidate
    candidate.area_um2 = top.dbbox().area()
    candidate.coupling_units, candidate.term_units = slots
    candidate.parasitics = {f"{a} {b}": farads for (a, b), farads in sorted(estimate.pairs.items())}

    # Compare the plain merged DAC, Cc = 2Cu, a unit termination and no trims, in its own layout
    plain_array, plain_pairs = plain
    halves = [half_network(plain_array, side, kit, plain_pairs) for side in ("P", "N")]
    result = linearity.linearity(*differential(plain_array, *halves, vdd))
    candidate.plain_dnl_lsb, candidate.plain_inl_lsb = result.dnl_lsb, result.inl_lsb

    # Predict from the drawn sizes, which lie on the grid
    design = design_for(targets, msb_bits, unit_um, slots, kit, values)
    array = structure.build_array(design)
    candidate.design = design["array"]
    candidate.coupling_farads = sum(mim(kit, u.w_um, u.l_um) for u in array.halves[0].by_role("coupling"))
    candidate.term_farads = sum(mim(kit, u.w_um, u.l_um) for u in array.halves[0].by_role("term"))
    candidate.trims_farads = {bit: mim(kit, structure.trim_unit(array.halves[0], bit).w_um,
                                       structure.trim_unit(array.halves[0], bit).l_um)
                              for bit in sorted(values["trims"])}
    halves = [half_network(array, side, kit, estimate.pairs, extra=extra) for side in ("P", "N")]
    weights, gain = differential(array, *halves, vdd)
    result = linearity.linearity(weights, gain)
    candidate.noise_lsb = noise_lsb(halves[0], gain, vdd)
    candidate.built, candidate.halves = array, halves
    lsb = 2 * vdd / 1024
    candidate.prediction = {
        "weights_lsb": [float(w / gain / lsb) for w in weights],
        "gain": float(gain),
        "ladder_span": float(ladder_span(array, halves[0])),
        "dnl_lsb": result.dnl, "dnl_code": result.dnl_code,
        "inl_lsb": result.inl, "inl_code": result.inl_code,
        "noise_lsb": candidate.noise_lsb,
    }

    # Hold the same array at the MiM model's passive corners, whose parasitics the extraction does not change
    for cap in CAP_CORNERS:
        area, dw = kitdata.read_mim_corner(kit.root, cap)
        corner_kit = dataclasses.replace(kit, mim_cap_per_um2=area, mim_dw_um=dw)
        corner = linearity.linearity(*differential(array, *(half_network(array, side, corner_kit, estimate.pairs,
                                                                         extra=extra)
                                                            for side in ("P", "N")), vdd))
        candidate.corners[cap] = {"dnl_lsb": corner.dnl, "dnl_code": corner.dnl_code, "inl_lsb": corner.inl,
                                  "inl_code": corner.inl_code}
    candidate.prediction["corners"] = candidate.corners
    candidate.dnl_lsb = max(abs(c["dnl_lsb"]) for c in candidate.corners.values())
    candidate.inl_lsb = max(abs(c["inl_lsb"]) for c in candidate.corners.values())
    if candidate.noise_lsb > NOISE_LIMIT_LSB:
        candidate.reason = f"kT/C noise {candidate.noise_lsb:.3f} LSB"
        return candidate
    if candidate.dnl_lsb > SYSTEMATIC_LIMIT_LSB:
        worst = max(candidate.corners, key=lambda cap: abs(candidate.corners[cap]["dnl_lsb"]))
        candidate.reason = f"systematic DNL {candidate.dnl_lsb:.3f} LSB at the {worst} MiM corner"
        return candidate

    # Draw the mismatch of every MiM instance
    spread = {unit.name: montecarlo.unit_sigma(kit, unit.w_um, unit.l_um)
              for half in array.halves for unit in half.units if unit.role != "dummy"}
    sampled = tuple(sampled_nets(array, half) for half in halves)
    outcome = montecarlo.run(*halves, spread, sampled, vdd, draws=draws, seed=SEED, dnl_limit=DNL_LIMIT_LSB,
                             inl_limit=INL_LIMIT_LSB)
    candidate.yield_dnl = float(outcome.dnl_yield)
    candidate.yield_inl = float(outcome.inl_yield)
    candidate.yield_both = float(outcome.both_yield)
    candidate.prediction["yield"] = {"dnl": candidate.yield_dnl, "inl": candidate.yield_inl,
                                     "both": candidate.yield_both, "draws": draws, "seed": SEED}
    if min(candidate.yield_dnl, candidate.yield_inl) < YIELD_LIMIT:
        candidate.reason = f"yield {100 * min(candidate.yield_dnl, candidate.yield_inl):.2f} %"
        return candidate
    candidate.meets = True
    candidate.reason = "meets every bound"

    # Write the drawn design, whose weights and yield are those predicted above
    candidate.design = design["array"]
    return candidate


# Every split

def split_candidate(targets, kit, msb_bits, echo=print, sides=None, extra=None, resets=None):
    """The smallest unit that meets every bound for one split, or the largest one tried with its reason. Every unit
    tried is listed in the candidate's tried, with its reason."""
    candidate, tried = None, []
    for side in sides or UNIT_SIDES_UM:
        ladder_bits = targets["converter"]["bits"] - 1 - msb_bits
        try:
            candidate = evaluate(targets, kit, msb_bits, side, extra=extra, resets=resets)
        except (SizingError, np.linalg.LinAlgError) as error:
            candidate = Candidate(msb_bits, ladder_bits, side, mim(kit, side, side), reason=f"no solve: {error}")
        except (montecarlo.MonteCarloError, linearity.LinearityError) as error:
            candidate = Candidate(msb_bits, ladder_bits, side, mim(kit, side, side), reason=f"no model: {error}")
        except (ValueError, parasitics.ParasiticsError) as error:
            candidate = Candidate(msb_bits, ladder_bits, side, mim(kit, side, side), reason=f"not drawn: {error}")
        echo(f"drover size: M = {msb_bits}, unit {side:.1f} um: {candidate.reason}")
        tried.append((side, candidate.reason))
        if candidate.meets:
            break
    candidate.tried = tried
    return candidate


def _split_job(job):
    targets, kit, msb_bits, extra, resets = job
    lines = []
    return split_candidate(targets, kit, msb_bits, lines.append, extra=extra, resets=resets), lines


def size(targets, kit, echo=print, splits=None, extra=None, resets=None, jobs=1):
    """The chosen candidate and every split's candidate. With jobs above 1, the splits are sized in that many
    processes, and each split's lines are echoed in order once it is done."""
    bits = int(targets["converter"]["bits"])
    candidates = []
    drawable = []
    for msb_bits in splits or range(0, bits):
        ladder_bits = bits - 1 - msb_bits
        if msb_bits < 1 or ladder_bits < 2:
            candidates.append(Candidate(msb_bits, ladder_bits, reason="not drawn: the array needs at least one MSB "
                                        "and two ladder nodes"))
            continue
        drawable.append(msb_bits)
        candidates.append(None)
    if jobs > 1:
        with concurrent.futures.ProcessPoolExecutor(max_workers=jobs) as pool:
            results = list(pool.map(_split_job, [(targets, kit, msb_bits, extra, resets) for msb_bits in drawable]))
        found = []
        for candidate, lines in results:
            for line in lines:
                echo(line)
            found.append(candidate)
    else:
        found = [split_candidate(targets, kit, msb_bits, echo, extra=extra, resets=resets) for msb_bits in drawable]
    found = iter(found)
    candidates = [candidate if candidate is not None else next(found) for candidate in candidates]
    meeting = [c for c in candidates if c.meets]
    if not meeting:
        raise SizingError("no split meets every bound")
    chosen = min(meeting, key=lambda c: (c.area_um2, c.msb_bits))
    return chosen, candidates


# Outputs

def record(candidate):
    keys = ("msb_bits", "ladder_bits", "unit_um", "unit_farads", "coupling_units", "coupling_farads", "term_units",
            "term_farads", "area_um2", "noise_lsb", "dnl_lsb", "inl_lsb", "yield_dnl", "yield_inl", "yield_both",
            "plain_dnl_lsb", "plain_inl_lsb", "meets", "reason")
    return {key: getattr(candidate, key) for key in keys}


def rounded(value):
    """Floats cut to ten significant digits, so that the file does not change with the last bit of a sum."""
    if isinstance(value, float):
        return float(f"{value:.10g}")
    if isinstance(value, dict):
        return {key: rounded(item) for key, item in value.items()}
    if isinstance(value, (list, tuple)):
        return [rounded(item) for item in value]
    return value


def design_json(targets, chosen, candidates):
    return rounded({
        "generated_by": "drover size (drover/sizing.py) from design/sar10.toml; rewrite it with make size",
        "converter": targets["converter"],
        "bounds": {"noise_lsb": NOISE_LIMIT_LSB, "noise_temp_c": NOISE_TEMP_C,
                   "systematic_dnl_lsb": SYSTEMATIC_LIMIT_LSB, "sample_yield": YIELD_LIMIT,
                   "dnl_limit_lsb": DNL_LIMIT_LSB, "inl_limit_lsb": INL_LIMIT_LSB, "draws": DRAWS, "seed": SEED},
        "array": chosen.design,
        "switches": switches_json(chosen.switches),
        "prediction": {**chosen.prediction, **settling_json(chosen.switches)},
        "tracking": None if chosen.switches is None else chosen.switches.tracking,
        "parasitics_farads": chosen.parasitics,
        "candidates": [record(c) for c in candidates],
    })


def switches_json(found):
    if found is None:
        return None
    plates = {("S" if bit is None else str(bit)): {state: list(pair) for state, pair in states.items()}
              for bit, states in found.widths.plates.items()}
    return {"plates": plates, "reset_top_um": found.widths.reset_top, "reset_ladder_um": found.widths.reset_ladder,
            "unit_ohms": found.unit_ohms}


def steps_json(steps):
    return {step.name: {"residual_lsb": step.residual_lsb,
                        "tau_ns": None if math.isnan(step.tau_s) else step.tau_s * 1e9, "delay_ns": step.delay_s * 1e9,
                        "window_ns": step.window_s * 1e9} for step in steps}


def settling_json(found):
    if found is None:
        return {}
    reset = found.reset
    return {
        "settling": {corner: steps_json(steps) for corner, steps in found.corners.items()},
        "settling_10msps": {corner: steps_json(steps) for corner, steps in found.fast.items()},
        "driver_fo4_ns": {corner: delay * 1e9 for corner, delay in found.inverter.items()},
        "reset": {"sampling_ns": reset["sampling_s"] * 1e9, "sampling_residual_lsb": reset["sampling_residual_lsb"],
                  "ladder_tau_ns": {corner: tau * 1e9 for corner, tau in reset["ladder_tau_s"].items()}},
        "power": {"charge_pc": {source: charge * 1e12 for source, charge in sorted(found.power["charge_c"].items())},
                  "reference_energy_pj": found.power["reference_energy_j"] * 1e12,
                  "driver_energy_pj": found.power["driver_energy_j"] * 1e12,
                  "power_uw": found.power["power_w"] * 1e6, "fs_msps": found.power["fs_msps"]},
    }


def femto(value, digits=1):
    return "" if value is None else f"{value * 1e15:.{digits}f}"


def number(value, digits=3):
    return "" if value is None else f"{value:.{digits}f}"


def percent(value):
    return "" if value is None else f"{100 * value:.2f}"


def render(targets, chosen, candidates):
    prediction = chosen.prediction
    design = chosen.design
    out = ["<!-- Generated by `drover size` (drover/sizing.py) from design/sar10.toml; do not edit by hand. -->",
           "",
           "# Sizing of the capacitor array",
           "",
           f"The chosen split is M = {chosen.msb_bits} binary MSBs and a K = {chosen.ladder_bits} stage C-2C ladder, "
           f"on a {chosen.unit_um:.1f} um x {chosen.unit_um:.1f} um cap_mim_m3_1 unit ({femto(chosen.unit_farads)} "
           f"fF). Cc is {femto(chosen.coupling_farads)} fF, drawn as {chosen.coupling_units} MiMs of "
           f"{design['coupling_w_um']:.3f} um x {design['coupling_l_um']:.3f} um, and the termination is "
           f"{femto(chosen.term_farads)} fF, drawn as {chosen.term_units} MiM of {design['term_w_um']:.3f} um x "
           f"{design['term_l_um']:.3f} um. Of every "
           f"split that meets all bounds, it has the smallest drawn area ({chosen.area_um2:,.0f} um2).",
           "",
           "## Method",
           "",
           f"For every split with M + K = {chosen.msb_bits + chosen.ladder_bits}, `drover size` tries square units "
           f"from {UNIT_SIDES_UM[0]:.1f} um upward and keeps the smallest that meets these bounds:",
           "",
           f"- the differential kT/C noise of the reset top plates and ladder nodes, referred to the input, is at "
           f"most {NOISE_LIMIT_LSB} LSB rms at {NOISE_TEMP_C:.0f} °C;",
           f"- the systematic DNL, with the estimated parasitics and no mismatch, is at most "
           f"{SYSTEMATIC_LIMIT_LSB} LSB at the nominal, high and low corners of the kit's MiM model;",
           f"- the predicted per-sample yield is at least {100 * YIELD_LIMIT:.1f} % for every |DNL| within "
           f"{DNL_LIMIT_LSB} LSB and, apart, for every |INL| within {INL_LIMIT_LSB} LSB, from {DRAWS:,} draws of the "
           "charge model with the kit's MiM mismatch on every unit, Cc piece and ladder capacitor;",
           "- the tiler can draw the array within the kit's MiM rules.",
           "",
           "Each candidate is drawn, and the capacitance of the top plate and of every ladder node to ground, to "
           "every driven net and to each other is estimated from the drawn geometry with the coefficients of the "
           "kit's Magic technology file (drover/parasitics.py). With these parasitics in place, the sizing then "
           "solves Cc, the termination and one trimmed unit of each other bit, so that every bit weighs exactly its "
           "binary share of the top bit. Cc sets the ladder's top bit and the termination its last bit. The top "
           f"bit's trimmed unit is held at {TOP_TRIM} of a unit, which leaves the other trims room to grow. A "
           "trimmed unit keeps its slot, its plates and its routes and carries a smaller MiM. When an inner ladder "
           "bit would need a shunt larger than a unit, every ladder shunt is scaled down together, and Cc and the "
           "termination take as many slots as they need.",
           "",
           "The parasitic capacitances do not follow the MiM model's passive corners, so the trims hold exactly only "
           "at the nominal corner. The high and low corners move the MiM's area capacitance by about 11 % and its "
           "width offset by 0.095 um, and the bound on systematic DNL at those corners is what rejects the small "
           "units.",
           "",
           "## Candidates",
           "",
           "Each split is listed with the smallest unit that meets every bound, or with the largest unit tried and "
           "the reason it failed. DNL and INL are the largest over the three MiM corners. The last column gives the "
           "systematic DNL of the plain merged DAC in the same layout, with Cc = 2Cu, a unit termination and no "
           "trims, at the nominal corner.",
           "",
           "| M | K | Unit (um) | Unit (fF) | Cc (fF) | Termination (fF) | Area (um2) | Noise (LSB) | DNL (LSB) "
           "| INL (LSB) | Yield DNL (%) | Yield INL (%) | Verdict | DNL with Cc = 2Cu (LSB) |",
           "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for c in candidates:
        unit = "" if c.unit_um is None else f"{c.unit_um:.1f}"
        area = "" if c.area_um2 is None else f"{c.area_um2:,.0f}"
        verdict = "chosen" if c is chosen else c.reason
        out.append(f"| {c.msb_bits} | {c.ladder_bits} | {unit} | {femto(c.unit_farads)} | "
                   f"{femto(c.coupling_farads)} | {femto(c.term_farads)} | {area} | {number(c.noise_lsb)} | "
                   f"{number(c.dnl_lsb)} | {number(c.inl_lsb)} | {percent(c.yield_dnl)} | {percent(c.yield_inl)} | "
                   f"{verdict} | {number(c.plain_dnl_lsb)} |")

    # Drawn sizes of the chosen array
    out += ["", "## Trims", "",
            "Each bit below has one unit with a smaller MiM, on the 5 nm grid. The trimmed unit of an MSB is its "
            "first unit in the description, and that of a ladder bit its shunt.", "",
            "| Bit | Width (um) | Length (um) | MiM (fF) | Against a unit |", "|---|---|---|---|---|"]
    for bit, (width, length) in sorted(design.get("trims", {}).items(), key=lambda item: -int(item[0])):
        farads = chosen.trims_farads[int(bit)]
        out.append(f"| {bit} | {width:.3f} | {length:.3f} | {femto(farads, 2)} | "
                   f"{100 * (farads / chosen.unit_farads - 1):+.2f} % |")

    # Prediction
    out += ["", "## Prediction", "",
            f"The input gain is {prediction['gain']:.4f} V of differential top-plate voltage per volt of "
            f"differential input, and the ladder spans {prediction['ladder_span']:.6f} of one MSB unit. The weights "
            "below are in LSB of the input, each bit's differential step over the gain, at the nominal corner. "
            "`make check-prediction` holds them against ngspice on the extracted array.", "",
            "| Bit | Weight (LSB) | Error against binary (LSB) |", "|---|---|---|"]
    for bit in range(len(prediction["weights_lsb"]) - 1, -1, -1):
        weight = prediction["weights_lsb"][bit]
        out.append(f"| {bit} | {weight:.4f} | {weight - 2 ** bit:+.4f} |")
    out += ["", "| MiM corner | DNL (LSB) | At code | INL (LSB) | At code |", "|---|---|---|---|---|"]
    for cap, corner in prediction["corners"].items():
        out.append(f"| {cap} | {corner['dnl_lsb']:+.4f} | {corner['dnl_code']} | {corner['inl_lsb']:+.4f} | "
                   f"{corner['inl_code']} |")
    if "yield" in prediction:
        y = prediction["yield"]
        out += ["", f"The predicted per-sample yield is {percent(y['dnl'])} % for DNL, {percent(y['inl'])} % for "
                f"INL and {percent(y['both'])} % for both, from {y['draws']:,} draws (seed {y['seed']})."]

    if chosen.switches is not None:
        out += render_switches(chosen)
        out += render_tracking(chosen)
    if chosen.tried:
        out += ["", "## Units tried for the chosen split", "",
                f"Every unit side tried for M = {chosen.msb_bits}, smallest first, with the bound that rejected it.",
                "", "| Unit (um) | Verdict |", "|---|---|"]
        for side, reason in chosen.tried:
            out.append(f"| {side:.1f} | {reason} |")

    # Parasitics of the P half
    out += ["", "## Estimated parasitics", "",
            "Capacitance of each floating node of the P half to VSS and to every other net, where it is at least "
            "0.05 fF, in fF. Pairs beside a MiM add to it, and the rest load the node.", "",
            "| Nets | Capacitance (fF) |", "|---|---|"]
    for pair, farads in chosen.parasitics.items():
        first, second = pair.split()
        if any(net.startswith(("TP", "LP")) for net in (first, second)) and farads >= 0.05e-15:
            out.append(f"| {first}-{second} | {femto(farads, 3)} |")
    out.append("")
    return "\n".join(out)


KIND_NAMES = {"tg": "transmission gate (nfet_01v8, pfet_01v8)",
              "tg_lvt": "low-threshold transmission gate (nfet_01v8_lvt, pfet_01v8_lvt)",
              "boost": "bootstrapped nfet_01v8_lvt"}


def render_tracking(chosen):
    found = chosen.switches
    table = found.tracking
    corners = list(table["drawn"]["thd_db"])
    levels = table["levels_of_vdd"]
    out = ["", "## Input switch", "",
           f"The input switch is chosen by the distortion that it leaves on the sampled value, together with the "
           f"top-plate switch, which carries the same current. The input is a {table['input_dbfs']:g} dBFS sine at "
           f"2047/4096 of the sample rate, as the dynamic bench applies it. The model integrates each half's RC "
           "network over the sampling window, every closed switch at its on-resistance for its channel voltage, "
           "the input switches' junctions on their plates. It takes the held differential top-plate value of "
           f"{tracking.RECORD} samples on evenly spaced phases of the input and the THD from harmonics 2 to 9. The "
           f"tool chooses the candidate of least gate area that stays at or under {table['thd_target_db']:g} dBc at "
           "every corner.",
           "",
           "The bootstrapped switch is modelled with its gate at the level it passes plus VDDD at its trough and its "
           "body at VSS. The model leaves out the charge that its boost capacitor shares with the gates, and the "
           "body tie that the drawn switch needs to keep every terminal pair within the supply.", "",
           "### On-resistance", "",
           "On-resistance of 1 um of each device in kohm um, against the level it passes as a share of vdd, with "
           "the gates driven from VDDD at its trough. The plot is input_switch_ohms.svg.", "",
           "| Kind | Corner | " + " | ".join(f"{level:g}" for level in levels) + " |",
           "|---|---|" + "---|" * len(levels)]
    for kind, by_corner in table["on_resistance_ohm_um"].items():
        for corner, values in by_corner.items():
            out.append(f"| {kind} | {corner} | " + " | ".join(f"{value / 1e3:,.2f}" for value in values) + " |")
    out += ["", "![On-resistance of the input switch candidates](input_switch_ohms.svg)", "",
            "### Candidates", "",
            "Each candidate is the narrowest on a ladder of 2^(1/4) steps from "
            f"{tracking.UNIT_WIDTHS[0]:g} um to {tracking.UNIT_WIDTHS[-1]:g} um for a one-unit plate that meets the "
            "target at every corner, with each plate's switch scaled by its units. A candidate that misses at the "
            "widest is shown there. The gate area counts every device of one half's input switches.", "",
            "| Kind | Width a unit (um) | Gate area a half (um2) | " + " | ".join(f"THD at {name} (dBc)"
                                                                           for name in corners) + " | Verdict |",
            "|---|---|---|" + "---|" * len(corners) + "---|"]
    for candidate in table["candidates"]:
        width = "" if candidate["unit_width"] is None else f"{candidate['unit_width']:.3f}"
        area = "" if candidate["gate_area_um2"] is None else f"{candidate['gate_area_um2']:,.1f}"
        verdict = "meets" if candidate["meets"] else f"misses at {tracking.UNIT_WIDTHS[-1]:g} um"
        out.append(f"| {candidate['kind']} | {width} | {area} | "
                   + " | ".join(f"{candidate['thd_db'][name]:.1f}" for name in corners) + f" | {verdict} |")
    chosen_kind = table["chosen"]
    drawn = table["drawn"]
    top_alone = table["top_alone_thd_db"]
    worst_top = max(top_alone, key=top_alone.get)
    out += ["", f"The top-plate reset gates stay at the {table['top_width_um']:.2f} um that the sampled charge "
            f"asks for. With a wide bootstrapped input switch they alone give {top_alone[worst_top]:.1f} dBc at "
            f"{worst_top} in the model. Wider gates give less in the model but more in the tracking bench, whose "
            "figures are in the README.", ""]
    if chosen_kind is None:
        nearest = next(candidate for candidate in table["candidates"] if candidate["kind"] == table["nearest"])
        out.append(f"No candidate meets the target at every corner. The nearest is the {KIND_NAMES[table['nearest']]}, "
                   f"with {max(nearest['thd_db'].values()):.1f} dBc at its worst corner at the widest width tried.")
    else:
        out.append(f"The tool chooses the {KIND_NAMES[chosen_kind]}.")
    drawn_figures = ", ".join(f"{value:.1f} dBc at {name}" for name, value in drawn["thd_db"].items())
    steady = ", ".join(f"{value:.1f} dBc at {name}" for name, value in drawn["thd_db_vddd_at_vdd"].items())
    if drawn["kind"] == chosen_kind:
        out.append(f"The cell draws it, and the model gives {drawn_figures}.")
    else:
        out.append(f"The cell draws the {KIND_NAMES[drawn['kind']]} of the widths above, sized for the hold "
                   f"step, for which the model gives {drawn_figures} with VDDD at its trough, and {steady} with "
                   "VDDD at vdd as the benches drive it.")
    return out


def render_switches(chosen):
    found = chosen.switches
    widths = found.widths
    out = ["", "## Switches", "",
           "Every bottom plate has a switch to VCM and, if it samples, one to its input, both low-threshold "
           "transmission gates (nfet_01v8_lvt of 0.15 um and pfet_01v8_lvt of 0.35 um), a pfet_01v8 to VREFP and an "
           "nfet_01v8 to VREFN. The top plates are reset to VCM by an nfet_01v8_lvt alone and the ladder nodes by "
           "low-threshold transmission gates. Each switch is sized from its small-signal on-resistance at the level "
           "it passes, read from the kit's models by ngspice at every corner with the gates driven from VDDD at its "
           "trough (vdd - 50 mV). A plate's switches are scaled with its units, and no device is narrower than "
           "0.42 um.", "",
           "### VCM on the bottom plates", "",
           "Each way of holding a bottom plate at VCM is sized below for the chosen unit resistance of "
           f"{found.unit_ohms['CM'] / 1e3:,.1f} kohm at its worst corner. The energy is that of the gates of every "
           "plate's VCM state in one conversion, with VDDD at its trough, and leaves the drivers out.", "",
           "| Way | " + " | ".join(f"ohm um at {name}" for name in found.corners) + " | Gate (fF/um) | Width a unit "
           "(um) | Energy (pJ) | Verdict |",
           "|---|" + "---|" * len(found.corners) + "---|---|---|---|"]
    for option in found.options:
        out.append(f"| {option.name} | " + " | ".join(f"{option.ohm_um[name]:,.0f}" for name in found.corners)
                   + f" | {option.gate_f_per_um * 1e15:.2f} | {option.width_um:.2f} | {option.energy_j * 1e12:.2f} | "
                   f"{option.verdict} |")
    out += ["", "### Widths", "",
            f"The VCM and input switches have {found.unit_ohms['CM'] / 1e3:,.1f} kohm a unit and the reference "
            f"switches {found.unit_ohms['RP'] / 1e3:,.1f} kohm a unit at their worst corner. Widths are those of "
            "each device, in um.", "",
            "| Plate | Input (n, p) | VCM (n, p) | VREFP (p) | VREFN (n) |", "|---|---|---|---|---|"]
    for bit, states in widths.plates.items():
        name = "input unit" if bit is None else f"bit {bit}"

        def pair(state):
            return f"{states[state][0]:.2f}, {states[state][1]:.2f}" if state in states else ""
        rp = f"{states['RP'][1]:.2f}" if "RP" in states else ""
        rn = f"{states['RN'][0]:.2f}" if "RN" in states else ""
        out.append(f"| {name} | {pair('IN')} | {pair('CM')} | {rp} | {rn} |")
    reset = found.reset
    def kept(drawn, smallest):
        if drawn <= smallest:
            return "the smallest"
        return (f"as wide as the array was last sized with, which the sizing never narrows, where {smallest:.2f} um "
                "is the smallest")

    out += ["", f"The top-plate reset gates are {widths.reset_top:.2f} um, "
            f"{kept(widths.reset_top, reset['smallest_top_um'])} that settles the sampled charge of a full-scale input "
            f"step to {switchsizing.RESIDUAL_LIMIT_LSB} LSB within {reset['sampling_s'] * 1e9:.2f} ns (the sampling "
            f"phase less the drivers' delay). The ladder reset gates are {widths.reset_ladder:.2f} um, "
            f"{kept(widths.reset_ladder, reset['smallest_ladder_um'])} that brings a ladder node of "
            f"{reset['ladder_farads'] * 1e15:.1f} fF from half the supply to {switchsizing.RESIDUAL_LIMIT_LSB} LSB "
            "in the same time at every corner. They give it a time constant of "
            + ", ".join(f"{tau * 1e9:.2f} ns at {name}" for name, tau in reset['ladder_tau_s'].items()) + "."]

    # Settling
    out += ["", "### Settling", "",
            "Each step is solved as a linear RC network of the half, the switches at their on-resistance and the "
            "capacitors and parasitics of the sizing's model. Each bottom plate also carries the junctions of its "
            "own switches at VCM and the wiring that the bank's routing puts on it. The switches close a driver "
            "delay after the edge. "
            "The hold step takes it from the delay of a fanout-of-four inverter at the corner and the gates on its "
            "path. Each bit step takes it from an ngspice transient of its plates' decoding, drivers and switches, "
            "with VDDD at its trough, the diffusion of every device and the wiring that the bank's routing puts on "
            "each driver net, into the capacitance that each plate drives. The delay is that of an ideal switch of "
            "the sizing's on-resistance that leaves the same share of the step at the time the simulated plate last "
            "passes it, the share that is the residual limit or a tenth, whichever is smaller. The "
            "residual is the differential top-plate voltage against its final value at half a decision cycle after "
            "the edge, in LSB at the input, and the time constant is the time that the residual takes to fall from "
            f"{settling.FIT_HIGH:g} to {settling.FIT_LOW:g} of the step, over "
            f"ln({settling.FIT_HIGH / settling.FIT_LOW:g}). A bit step is the worse of a decision of 1 and of 0, "
            "with the higher bits held at the slower reference, and the worse of the other plates on their switches "
            "and held stiffly. Their switches' resistance at VCM moves several times with VDDD, and a slow one hides "
            "part of the stepping plate's tail from the top plate. The hold step takes a full-scale input to VCM.", ""]
    if found.delays is not None:
        names = list(found.delays)
        out += ["Simulated delay of each bit step (ns), the later of the two halves:", "",
                "| Bit | " + " | ".join(names) + " |", "|---|" + "---|" * len(names)]
        for bit in sorted(found.delays[names[0]], reverse=True):
            out.append(f"| {bit} | " + " | ".join(f"{found.delays[name][bit] * 1e9:.2f}" for name in names) + " |")
        out.append("")
    for title, table in (("5 MS/s", found.corners), ("10 MS/s, for the stretch rows", found.fast)):
        names = list(table)
        out += [f"Residual (LSB) and time constant (ns) at {title}:", "",
                "| Step | " + " | ".join(names) + " |", "|---|" + "---|" * len(names)]
        for index, step in enumerate(table[names[0]]):
            cells = []
            for name in names:
                found_step = table[name][index]
                tau = ", no fit" if math.isnan(found_step.tau_s) else f", {found_step.tau_s * 1e9:.2f}"
                cells.append(f"{found_step.residual_lsb:.3g}{tau}")
            out.append(f"| {step.name} | " + " | ".join(cells) + " |")
        out.append("")

    # Power
    power = found.power
    drawn = {source: charge for source, charge in sorted(power["charge_c"].items()) if abs(charge) >= 1e-15}
    idle = [source for source in sorted(power["charge_c"]) if source not in drawn]
    charges = ", ".join(f"{source} {charge * 1e12:+.3f} pC" for source, charge in drawn.items())
    if idle:
        names = idle[0] if len(idle) == 1 else ", ".join(idle[:-1]) + " and " + idle[-1]
        charges += f", while {names} draw less than 0.001 pC"
    out += ["### Power", "",
            f"Averaged over all 1024 codes by the charge model, one conversion draws {charges}. The references and VCM "
            f"spend {power['reference_energy_j'] * 1e12:.2f} pJ and the switches' gates and their drivers "
            f"{power['driver_energy_j'] * 1e12:.2f} pJ, so the array uses {power['power_w'] * 1e6:.1f} uW at "
            f"{power['fs_msps']:g} MS/s. VREFN sits at 0 V, and the input's charge comes from the stage ahead."]
    return out


def write(targets, chosen, candidates, design_out=DESIGN_OUT, page_out=PAGE_OUT):
    design_out, page_out = Path(design_out), Path(page_out)
    design_out.parent.mkdir(parents=True, exist_ok=True)
    design_out.write_text(json.dumps(design_json(targets, chosen, candidates), indent=1) + "\n")
    page_out.parent.mkdir(parents=True, exist_ok=True)
    page_out.write_text(render(targets, chosen, candidates))
    if chosen.switches is None:
        return design_out, page_out
    plot_out = page_out.parent / PLOT_NAME
    table = chosen.switches.tracking
    plot_out.write_text(ohmsplot.svg(table["on_resistance_ohm_um"], table["levels_of_vdd"],
                                     "Input switch candidates: on-resistance of 1 um, gates from VDDD at its trough"))
    return design_out, page_out, plot_out


# Switches

def characterise(echo=print, cache=None):
    return devicedata.characterise(inverters=[(*LOGIC_INVERTER, FO4_LOAD)], echo=echo, cache=cache)


def reset_gate_capacitance(data, name, width, vdd):
    """Node-side capacitance of an open reset gate (top or ladder) at VCM at the typical corner, junction and overlap,
    with the diffusion that its fingers share as drawn."""
    kind = switchbank.RESET_KINDS[name]
    count = switchbank.fingers(width)
    total = 0.0
    devices = switchsizing.KIND_DEVICES[switchsizing.RESET_KINDS[name]]
    for device, model in zip(devices, switchbank.SWITCH_MODELS[kind]):
        area, perimeter = leafcells.node_diffusion(kind, model, width)
        total += count * data.terminal_capacitance("tt", device, vdd / 2, width / count, area / count,
                                                   perimeter / count)
    return total


def floating_extra(data, top_width, ladder_width, vdd):
    """Capacitance of the reset gates at the top plates and ladder nodes."""
    top = reset_gate_capacitance(data, "top", top_width, vdd)
    ladder = reset_gate_capacitance(data, "ladder", ladder_width, vdd)
    extra = {"TP": top, "TN": top}
    for node in range(1, MOST_LADDER_NODES + 1):
        extra[f"LP{node}"] = extra[f"LN{node}"] = ladder
    return extra


def size_switches(candidate, targets, data, echo=print, start_ohms=None, cache=None, reset_floor=None):
    array = candidate.built
    networks = {"P": candidate.halves[0], "N": candidate.halves[1]}
    corners = devicedata.corners()
    gain = candidate.prediction["gain"]
    inverter = {c.name: sum(data.inverter_delay(c.name, *LOGIC_INVERTER, FO4_LOAD, devicedata.trough(c))) / 2
                for c in corners}
    ladder = {side: {node: settling.floating_ground(network, network.floating[node])
                     for node in range(1, len(network.floating))} for side, network in networks.items()}
    fs_msps = float(targets["converter"]["fs_msps"])
    window = timing.table(fs_msps).settle

    def step_delays(widths, tables):
        steps = stepdelay.plate_steps(array, networks, widths)
        junctions = {corner.name: {bit: switchsizing.plate_junctions(widths, bit, data, corner)
                                   for bit in range(array.weighted_bits)} for corner in corners}
        with concurrent.futures.ProcessPoolExecutor(max_workers=JOBS) as pool:
            found = stepdelay.delays(array, widths, steps, corners, tables, window, junctions, pool.map, cache)
        echo("drover size: simulated bit step delays of " + ", ".join(
            f"{min(delays.values()) * 1e9:.2f} to {max(delays.values()) * 1e9:.2f} ns at {name}"
            for name, delays in found.items()))
        return found

    found = switchsizing.size(array, networks, data, corners, lambda c: gain, lambda c: 2 * c.vdd / 1024,
                              lambda c: inverter[c.name], {}, fs_msps, ladder, echo, step_delays, start_ohms,
                              reset_floor)
    vdd = float(targets["converter"]["vdd"])
    charges, energy = switchsizing.conversion_energy(array, networks, vdd)
    drivers = switchsizing.driver_energy(array, found.widths, data, "tt", vdd)
    found.inverter = inverter
    found.options = switchsizing.vcm_options(array, data, corners, found.unit_ohms["CM"], vdd - devicedata.RIPPLE)
    found.power = {"charge_c": charges, "reference_energy_j": energy, "driver_energy_j": drivers,
                   "power_w": (energy + drivers) * fs_msps * 1e6, "fs_msps": fs_msps}
    found.tracking = size_tracking(array, networks, data, found, targets, echo, cache)
    return found


def tracking_targets(targets):
    table = targets.get("tracking")
    if not isinstance(table, dict):
        raise SizingError("the targets have no tracking table")
    values = {}
    for key in ("input_dbfs", "thd_target_db"):
        value = table.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value >= 0:
            raise SizingError(f"tracking.{key} = {value!r} is not a negative number")
        values[key] = float(value)
    return values


def size_tracking(array, networks, data, found, targets, echo=print, cache=None):
    """Choose the input switch by its tracking distortion, with the top-plate switch widened where it distorts."""
    wanted = tracking_targets(targets)
    corners = devicedata.corners()
    vdd = float(targets["converter"]["vdd"])
    fs_msps = float(targets["converter"]["fs_msps"])
    widths = found.widths
    cm_widths = {bit: widths.plates[bit]["CM"][0] for bit in range(array.ladder_bits)}
    setup = tracking.Setup(array, networks, data, switchsizing.STATE_KINDS["CM"], cm_widths, widths.reset_ladder,
                           vdd, wanted["input_dbfs"], fs_msps * 1e6, timing.table(fs_msps).sample_top_fall)
    with concurrent.futures.ProcessPoolExecutor(max_workers=min(JOBS, len(corners))) as pool:
        top = widths.reset_top
        top_alone, candidates, chosen, nearest = tracking.choose(setup, corners, top, wanted["thd_target_db"],
                                                                 pool.map, echo)
        drawn_widths = {bit: widths.plates[bit]["IN"][0] for bit in setup.plate_widths(1.0)}
        drawn = tracking.drawn_thd(setup, corners, switchsizing.STATE_KINDS["IN"], drawn_widths, top, pool.map)

        # The benches hold VDDD at vdd, so predict the drawn switches there as well, for the prediction check
        steady_data = devicedata.characterise(gate_high_of=lambda corner: corner.vdd, echo=echo, cache=cache)
        steady = dataclasses.replace(setup, data=steady_data, drive="vdd")
        at_vdd = tracking.drawn_thd(steady, corners, switchsizing.STATE_KINDS["IN"], drawn_widths, top, pool.map)
    echo("drover size: the drawn input switches give " + ", ".join(f"{value:.1f} dBc at {name}"
                                                                  for name, value in drawn.items())
         + " with VDDD at its trough, and " + ", ".join(f"{value:.1f} dBc at {name}" for name, value in at_vdd.items())
         + " with VDDD at vdd")
    levels = np.linspace(0.0, 1.0, RESISTANCE_POINTS)
    ohm_um = {kind: {corner.name: [float(value) for value in data.on_resistance(
        corner.name, kind, levels * corner.vdd, devicedata.trough(corner))] for corner in corners}
        for kind in tracking.CANDIDATES}
    return {"input_dbfs": wanted["input_dbfs"], "thd_target_db": wanted["thd_target_db"], "top_width_um": top,
            "top_alone_thd_db": top_alone, "candidates": [dataclasses.asdict(candidate) for candidate in candidates],
            "chosen": None if chosen is None else chosen.kind, "nearest": nearest,
            "drawn": {"kind": switchsizing.STATE_KINDS["IN"], "thd_db": drawn, "thd_db_vddd_at_vdd": at_vdd},
            "on_resistance_ohm_um": ohm_um, "levels_of_vdd": [float(level) for level in levels]}


def run(targets_path=structure.TARGETS, design_out=DESIGN_OUT, page_out=PAGE_OUT, echo=print):
    kit = kitdata.load()
    targets = structure.load_targets(targets_path)
    vdd = float(targets["converter"]["vdd"])
    cache = simcache.DeckCache(CACHE)
    data = characterise(echo, cache)
    least = switchbank.LEAST_WIDTH

    # Size the array with the reset gates that its switches ask for, until those gates no longer change. The gates
    # never shrink below the ones the array was sized with, because an array and its gates can otherwise alternate
    # between two units for ever.
    resets, extra = None, floating_extra(data, FIRST_TOP_RESET, least, vdd)
    start_ohms = None
    for _ in range(RESET_ROUNDS):
        chosen, candidates = size(targets, kit, echo, extra=extra, resets=resets, jobs=JOBS)
        chosen.switches = size_switches(chosen, targets, data, echo, start_ohms, cache, resets)
        start_ohms = chosen.switches.unit_ohms["RP"]
        wanted = chosen.switches.widths.reset_widths()
        if wanted == resets:
            break
        resets = wanted
        extra = floating_extra(data, chosen.switches.widths.reset_top, chosen.switches.widths.reset_ladder, vdd)
        echo("drover size: sizing the array again with its reset gates")
    else:
        raise SizingError("the reset gates and the array they load do not settle")
    echo(f"drover size: chose M = {chosen.msb_bits}, K = {chosen.ladder_bits}, unit {chosen.unit_um:.1f} um, "
         f"Cc {femto(chosen.coupling_farads)} fF, termination {femto(chosen.term_farads)} fF")
    paths = write(targets, chosen, candidates, design_out, page_out)
    for path in paths:
        echo(f"drover size: wrote {path}")
    return chosen, candidates
