# Monte Carlo yield of the capacitor DAC
import math
import operator
from collections.abc import Mapping
from dataclasses import dataclass

import numpy as np

from drover import linearity
from drover.solver import GROUND

SEED = 1
BATCH = 2000

# Largest condition number of the nominal nodal matrix that still counts as solvable
CONDITION_LIMIT = 1e12


class MonteCarloError(ValueError):
    pass


@dataclass(frozen=True)
class Spread:
    """Independent MiM instances that make up one capacitor, and the relative sigma of one instance."""
    instances: int
    sigma: float

    @property
    def relative(self):
        return self.sigma / math.sqrt(self.instances)


@dataclass
class Result:
    """Shares of the draws within the limits, and the worst |DNL| and |INL| of every draw in LSB."""
    draws: int
    seed: int
    dnl_limit: float
    inl_limit: float
    dnl_yield: float
    inl_yield: float
    both_yield: float
    worst_dnl: np.ndarray
    worst_inl: np.ndarray
    dnl_995: float
    inl_995: float
    weights: np.ndarray
    gain: np.ndarray


def _positive(value, what):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise MonteCarloError(f"{what} is not a number: {value!r}") from None
    if not math.isfinite(value) or value <= 0:
        raise MonteCarloError(f"{what} must be a positive finite number, not {value}")
    return value


def unit_sigma(kit, w_um, l_um):
    """Relative sigma of one MiM instance of w x l um, as the kit's model draws it."""
    w_um = _positive(w_um, "unit width")
    l_um = _positive(l_um, "unit length")
    mismatch = float(kit.mim_mismatch)
    if not math.isfinite(mismatch) or mismatch < 0:
        raise MonteCarloError(f"the kit's MiM mismatch is not a non-negative number: {mismatch}")
    area = (w_um + kit.mim_dw_um) * (l_um + kit.mim_dw_um)
    if not math.isfinite(area) or area <= 0:
        raise MonteCarloError(f"the MiM area with the kit's dw is not positive: {area} um2")
    return mismatch / math.sqrt(area)


def unit_spread(network, sigma, unit=1.0):
    """Spread of a network built from whole units; capacitors to ground are parasitics and stay fixed."""
    unit = _positive(unit, "unit capacitance")
    spread = {}
    for cap in network.capacitors:
        if GROUND in (cap.plate_a, cap.plate_b):
            continue
        count = _value(cap, network.side) / unit
        instances = round(count)
        if instances < 1 or abs(count - instances) > 1e-6 * count:
            raise MonteCarloError(f"capacitor {cap.name} of half {network.side} is {count:g} units, not a whole count")
        if cap.name in spread:
            raise MonteCarloError(f"half {network.side} has two capacitors named {cap.name}")
        spread[cap.name] = Spread(instances, sigma)
    return spread


def _value(cap, side):
    try:
        value = float(cap.value)
    except (TypeError, ValueError):
        raise MonteCarloError(f"capacitor {cap.name} of half {side} has no numeric value: {cap.value}") from None
    if not math.isfinite(value):
        raise MonteCarloError(f"capacitor {cap.name} of half {side} is {value} F")
    return value


def _spread_entry(name, entry):
    if isinstance(entry, (int, float, np.number)) and not isinstance(entry, bool):
        entry = Spread(1, entry)
    if not isinstance(entry, Spread):
        try:
            entry = Spread(*entry)
        except TypeError:
            raise MonteCarloError(f"spread of {name} is neither a sigma nor instances and sigma: {entry!r}") from None
    instances, sigma = entry.instances, entry.sigma
    if isinstance(instances, bool) or not isinstance(instances, (int, np.integer)) or instances < 1:
        raise MonteCarloError(f"spread of {name} needs a whole number of instances, not {instances!r}")
    try:
        sigma = float(sigma)
    except (TypeError, ValueError):
        raise MonteCarloError(f"sigma of {name} is not a number: {sigma!r}") from None
    if not math.isfinite(sigma) or sigma < 0:
        raise MonteCarloError(f"sigma of {name} must be a non-negative finite number, not {sigma}")
    return Spread(int(instances), sigma)


@dataclass
class _Half:
    """Nominal values, relative sigmas and unit stamps of the capacitors of one half."""
    nominal: np.ndarray
    relative: np.ndarray
    nodal: np.ndarray
    drive: np.ndarray


def _prepare(half, spread, sampled, bits, shared):
    side = half.side
    values = np.array([_value(cap, side) for cap in half.capacitors])

    # Match the spread by name
    relative = np.zeros(len(values))
    names = [cap.name for cap in half.capacitors]
    for name, entry in spread.items():
        places = [k for k, other in enumerate(names) if other == name]
        if len(places) > 1:
            raise MonteCarloError(f"half {side} has more than one capacitor named {name}")
        if not places and not shared:
            raise MonteCarloError(f"half {side} has no capacitor named {name}")
        if places:
            relative[places[0]] = entry.relative

    # Let a fixed element of the model be negative, as long as the network stays passive; a drawn one must be positive
    for k, cap in enumerate(half.capacitors):
        if values[k] < 0 and relative[k] > 0:
            raise MonteCarloError(f"capacitor {cap.name} of half {side} is {values[k]} F and varies")

    # Check the nodes and nets
    if not half.floating or len(set(half.floating)) != len(half.floating):
        raise MonteCarloError(f"half {side} needs distinct floating nodes, top plate first")
    driven = half.driven_nets()
    if sorted(half.bit_nets) != bits:
        raise MonteCarloError(f"half {side} has bits {sorted(half.bit_nets)}, not 0 to {len(bits) - 1}")
    for bit in bits:
        if half.bit_nets[bit] not in driven:
            raise MonteCarloError(f"bit {bit} net {half.bit_nets[bit]} drives no capacitor of half {side}")
    sampled = set(sampled)
    if not sampled:
        raise MonteCarloError(f"half {side} samples on no net")
    for net in sorted(sampled):
        if net not in driven or net == GROUND:
            raise MonteCarloError(f"sampled net {net} is not a driven net of half {side}")

    # Stamp each capacitor
    index = {node: k for k, node in enumerate(half.floating)}
    columns = [half.bit_nets[bit] for bit in bits]
    size = len(index)
    nodal = np.zeros((len(values), size, size))
    drive = np.zeros((len(values), size, len(bits) + 1))
    for k, cap in enumerate(half.capacitors):
        for here, there in ((cap.plate_a, cap.plate_b), (cap.plate_b, cap.plate_a)):
            if here not in index:
                continue
            row = index[here]
            nodal[k, row, row] += 1
            if there in index:
                nodal[k, row, index[there]] -= 1
                continue
            if there in columns:
                drive[k, row, columns.index(there)] += 1
            if there in sampled:
                drive[k, row, -1] += 1

    # Check the nominal matrix
    matrix = np.tensordot(values, nodal, axes=1)
    condition = np.linalg.cond(matrix)
    if not np.isfinite(condition) or condition > CONDITION_LIMIT:
        raise MonteCarloError(f"the nodal matrix of half {side} is singular (condition number {condition:.3g})")
    if np.min(np.linalg.eigvalsh((matrix + matrix.T) / 2)) <= 0:
        raise MonteCarloError(f"the nodal matrix of half {side} is not positive definite, so the network is not passive")
    return _Half(values, relative, nodal, drive)


def _top_steps(prepared, normal, side):
    """Top-plate step per volt on each bit net and on the sampled nets together, one row per draw."""
    drawn = prepared.nominal * (1 + prepared.relative * normal)
    if np.any(drawn[:, prepared.relative > 0] <= 0):
        raise MonteCarloError(f"a drawn capacitance of half {side} is not positive; the sigma is too large")
    matrices = np.tensordot(drawn, prepared.nodal, axes=1)
    drives = np.tensordot(drawn, prepared.drive, axes=1)
    try:
        solution = np.linalg.solve(matrices, drives)
    except np.linalg.LinAlgError:
        raise MonteCarloError(f"a drawn nodal matrix of half {side} is singular") from None
    steps = solution[:, 0, :]
    if not np.all(np.isfinite(steps)):
        raise MonteCarloError(f"a drawn nodal matrix of half {side} is singular")
    return steps


def run(positive, negative, spread, sampled, vdd, draws=10000, seed=SEED, dnl_limit=0.5, inl_limit=1.0):
    """Draw every capacitor of both halves and return the shares of converters within the DNL and INL limits.

    spread maps a capacitor name to its Spread, or to the sigma of a capacitor of one instance. One mapping can
    serve both halves, matched by name in each, or each half can have its own. Capacitors left out stay fixed.
    sampled holds the sampled nets of the positive and of the negative half.
    """
    # Check the arguments
    try:
        draws = operator.index(draws)
    except TypeError:
        raise MonteCarloError(f"the number of draws must be a whole number, not {draws!r}") from None
    if isinstance(draws, bool) or draws < 1:
        raise MonteCarloError(f"at least one draw is needed, not {draws}")
    vdd = _positive(vdd, "vdd")
    dnl_limit = _positive(dnl_limit, "DNL limit")
    inl_limit = _positive(inl_limit, "INL limit")
    shared = isinstance(spread, Mapping)
    if shared:
        spread = (spread, spread)
    try:
        spread_positive, spread_negative = spread
    except (TypeError, ValueError):
        raise MonteCarloError("spread needs one mapping for both halves or one for each half") from None
    spreads = []
    for entries in (spread_positive, spread_negative):
        if not isinstance(entries, Mapping):
            raise MonteCarloError(f"spread of a half is not a mapping of capacitor names: {entries!r}")
        spreads.append({name: _spread_entry(name, entry) for name, entry in entries.items()})
    try:
        sampled_positive, sampled_negative = sampled
    except (TypeError, ValueError):
        raise MonteCarloError("sampled needs the sampled nets of the positive and of the negative half") from None

    # Stamp both halves
    bits = list(range(len(positive.bit_nets)))
    if not bits:
        raise MonteCarloError("the networks have no bits")
    halves = [_prepare(half, entries, nets, bits, shared)
              for half, entries, nets in zip((positive, negative), spreads, (sampled_positive, sampled_negative))]
    if shared:
        names = {cap.name for half in (positive, negative) for cap in half.capacitors}
        for name in spreads[0]:
            if name not in names:
                raise MonteCarloError(f"neither half has a capacitor named {name}")

    # Draw the positive half first
    generator = np.random.default_rng(seed)
    normals = [generator.standard_normal((draws, len(half.nominal))) for half in halves]

    # Solve and weigh by batch
    weights = np.empty((draws, len(bits)))
    gain = np.empty(draws)
    worst_dnl = np.empty(draws)
    worst_inl = np.empty(draws)
    for start in range(0, draws, BATCH):
        stop = min(start + BATCH, draws)
        step_p, step_n = (_top_steps(half, normal[start:stop], net.side)
                          for half, normal, net in zip(halves, normals, (positive, negative)))
        weights[start:stop] = (step_p[:, :-1] + step_n[:, :-1]) * vdd / 2
        gain[start:stop] = (step_p[:, -1] + step_n[:, -1]) / 2
        try:
            worst_dnl[start:stop], worst_inl[start:stop] = linearity.worst_magnitudes(
                weights[start:stop], gain[start:stop])
        except linearity.LinearityError as error:
            raise MonteCarloError(f"draws {start} to {stop - 1}: {error}") from error

    # Count the passing draws
    dnl_pass = worst_dnl <= dnl_limit
    inl_pass = worst_inl <= inl_limit
    return Result(
        draws=draws,
        seed=seed,
        dnl_limit=dnl_limit,
        inl_limit=inl_limit,
        dnl_yield=float(np.mean(dnl_pass)),
        inl_yield=float(np.mean(inl_pass)),
        both_yield=float(np.mean(dnl_pass & inl_pass)),
        worst_dnl=worst_dnl,
        worst_inl=worst_inl,
        dnl_995=float(np.percentile(worst_dnl, 99.5)),
        inl_995=float(np.percentile(worst_inl, 99.5)),
        weights=weights,
        gain=gain,
    )
