# Settling of the array through its switches
import math
from dataclasses import dataclass

import numpy as np

# Shares of the step between which a time constant is timed
FIT_HIGH = 0.2
FIT_LOW = 0.02


class SettlingError(RuntimeError):
    pass


@dataclass
class RC:
    """One half as a linear RC network: the capacitance matrix of its nodes (floating nodes first, the top plate
    the first of them) and the conductance from each node to its driving source."""
    nodes: list
    capacitance: np.ndarray
    conductance: np.ndarray

    def index(self, net):
        return self.nodes.index(net)


def rc_network(network, resistances, extra=None):
    """The RC network of a half from its capacitor network.

    resistances maps every driven bottom-plate net, and any floating node held by a reset switch, to the
    on-resistance of its closed switch; every other net (VSS, VCM on the termination, the other half) is an ideal
    source. extra maps a floating node to capacitance to ground that the switches add there.
    """
    nodes = list(network.floating) + sorted(net for net in resistances if net not in network.floating)
    index = {net: k for k, net in enumerate(nodes)}
    size = len(nodes)
    capacitance = np.zeros((size, size))
    for cap in network.capacitors:
        ends = [index.get(cap.plate_a), index.get(cap.plate_b)]
        for here, there in (ends, ends[::-1]):
            if here is None:
                continue
            capacitance[here, here] += cap.value
            if there is not None:
                capacitance[here, there] -= cap.value
    for net, farads in (extra or {}).items():
        capacitance[index[net], index[net]] += farads
    conductance = np.zeros(size)
    for net, ohms in resistances.items():
        if not ohms > 0:
            raise SettlingError(f"switch of {net}: on-resistance {ohms!r} is not positive")
        conductance[index[net]] = 1.0 / ohms

    # Refuse a driven node with no capacitance, whose voltage would jump
    for k in range(size):
        if capacitance[k, k] <= 0:
            raise SettlingError(f"bottom plate {nodes[k]} has no capacitance")
    return RC(nodes, capacitance, conductance)


def step_start(rc, moves):
    """Deviation of every node from its final value just after the driven nets in moves (net -> volts) step.

    The floating nodes keep their charge, so their final values follow from the nodal equations.
    """
    floating = [k for k, g in enumerate(rc.conductance) if g == 0]
    driven = [k for k, g in enumerate(rc.conductance) if g > 0]
    delta = np.zeros(len(rc.nodes))
    for net, volts in moves.items():
        if net not in rc.nodes:
            raise SettlingError(f"step of {net}: no such driven node")
        delta[rc.index(net)] = volts
    if np.any(delta[floating]):
        raise SettlingError("a floating node cannot be stepped")
    c_ff = rc.capacitance[np.ix_(floating, floating)]
    c_fd = rc.capacitance[np.ix_(floating, driven)]
    start = -delta
    start[floating] = np.linalg.solve(c_ff, c_fd @ delta[driven])
    return start


def response(rc, start, times):
    """Deviation of every node from its final value at each time, for a start deviation."""
    lower = np.linalg.cholesky(rc.capacitance)
    inverse = np.linalg.inv(lower)
    symmetric = inverse @ np.diag(rc.conductance) @ inverse.T
    rates, vectors = np.linalg.eigh(symmetric)
    rates = np.clip(rates, 0.0, None)
    weights = vectors.T @ (lower.T @ start)
    decay = np.exp(-np.outer(np.asarray(times, float), rates))
    return (decay * weights) @ vectors.T @ inverse


def decay_time_constant(times, relative, high=FIT_HIGH, low=FIT_LOW):
    """Time constant from the time that a residual, as a share of its step, takes to fall from high to low for good:
    its last crossing of high and its last crossing of low, each interpolated in the logarithm between time points.
    A single exponential gives its own time constant exactly. A tail that crosses zero and comes back, as the
    difference of the two halves' exponentials can, is timed by its slower part."""
    times = np.asarray(times, float)
    relative = np.abs(np.asarray(relative, float))
    if len(times) != len(relative) or len(times) < 2:
        raise SettlingError("the residual needs at least two points, with one time each")
    if not np.all(np.isfinite(relative)):
        raise SettlingError("the residual is not finite")
    above = np.nonzero(relative > high)[0]
    if not len(above):
        raise SettlingError(f"the residual never exceeds {high:g} of the step")
    start = above[-1]
    end = np.nonzero(relative >= low)[0][-1] + 1
    if end >= len(relative):
        raise SettlingError(f"the residual never falls below {low:g} of the step for good")

    def crossing(index, level):
        # Between index and index + 1, where the residual passes level on its way down
        first, second = relative[index], relative[index + 1]
        if second <= 0:
            share = (first - level) / first
        else:
            share = math.log(first / level) / math.log(first / second)
        return times[index] + share * (times[index + 1] - times[index])

    upper = crossing(start, high)
    lower = crossing(end - 1, low)
    if not lower > upper:
        raise SettlingError("the residual does not decay between its crossings")
    return (lower - upper) / math.log(high / low)


def time_constant(times, residual, high=FIT_HIGH, low=FIT_LOW):
    """Time constant of a residual's tail, as shares of its first value."""
    residual = np.asarray(residual, float)
    if len(residual) < 2:
        raise SettlingError("the residual needs at least two points, with one time each")
    first = abs(residual[0])
    if not first > 0:
        raise SettlingError("the residual starts at zero")
    return decay_time_constant(times, residual / first, high, low)


@dataclass
class Step:
    """Predicted settling of one step of both halves: differential residual in LSB at the settling time, and the
    time constant of its tail."""
    name: str
    residual_lsb: float
    tau_s: float
    delay_s: float
    window_s: float


def differential_step(name, halves, moves, lsb_volts, gain, delay, window, points=4000):
    """halves and moves hold the RC network and the steps of the P and N halves. The switches close delay after the
    edge, and the residual is read window after it, in LSB at the input (a top-plate volt over gain times the LSB)."""
    horizon = max(window - delay, 0.0)
    span = max(horizon, 1e-12) * 4
    times = np.linspace(0.0, span, points)
    curves = []
    for side in ("P", "N"):
        rc = halves[side]
        start = step_start(rc, moves[side])
        curves.append(response(rc, start, times)[:, 0])
    difference = curves[0] - curves[1]
    at_window = np.interp(horizon, times, difference) if horizon > 0 else difference[0]
    residual = abs(at_window) / (gain * lsb_volts)
    try:
        tau = time_constant(times, difference)
    except SettlingError:
        tau = math.nan
    return Step(name, residual, tau, delay, window)


def state_network(network, resistance_of, states):
    """The RC network with each driven net's switch as states gives it (net -> state name)."""
    return rc_network(network, {net: resistance_of(net, state) for net, state in states.items()})


def floating_ground(network, net):
    """Total capacitance of a floating node, for its reset time constant."""
    matrix, coupling = network.nodal()
    row = network.floating.index(net)
    return matrix[row][row]

