# Delay of the bit steps, from ngspice
import math
import re
import shutil
import tempfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from drover import devicedata, netlist, switchbank, switchsizing

# Each plate is timed where its step has the residual limit left, in LSB at the input, but no later than at a tenth
# of its step, where a small bit's tail has begun
MOST_LEFT = 0.1

# Control edge, as the benches drive UP and DN, and the time it starts
EDGE_S = 50e-12
START_S = 0.5e-9

# Longest time step; the delays move by under 1 ps from 10 ps to 2.5 ps
MAX_STEP_S = 10e-12

# Most that a plate's end may be uncertain by, as a share of its timed residual, and most that its tail may keep
# of itself over half a window to be taken as settling. Moves under FLAT_V lie within ngspice's tolerances.
SETTLED = 0.1
MOST_RATIO = 0.5
FLAT_V = 1e-5

WAVES = "plates.txt"

# Wiring on each driver net as the bank routes it, in F: the median over the nets of each part of a plate's logic
# in Magic's extraction of the cell of commit 3e6bbc3, and for the two drivers of a switch a line in the width of
# the gates they drive, fitted to the same extraction within 4.6 fF. That cell had no third or fourth buffer, so
# those take the second buffer's wiring.
WIRE_F = {"UB": 4.26e-15, "DB": 3.34e-15, "WP": 7.54e-15, "WN": 6.81e-15, "WC": 5.24e-15, "EN": 7.05e-15,
          "F1": 3.83e-15, "FB": 9.13e-15, "A": 3.83e-15, "B": 8.60e-15, "C": 8.60e-15, "D": 8.60e-15}
DRIVER_WIRE_F = {"D1": (7.09e-15, 0.247e-15), "G": (7.33e-15, 0.178e-15)}

# Simulated span in settling windows, so that a plate that misses its limit is still timed
SPAN_WINDOWS = 3


class StepDelayError(RuntimeError):
    pass


@dataclass(frozen=True)
class PlateStep:
    """One plate in the deck: its half, bit, state it steps to, net, lumped load and the share of its step left
    where it is timed."""
    side: str
    bit: int
    state: str
    net: str
    farads: float
    left: float

    @property
    def name(self):
        return f"t_{self.side.lower()}{self.bit}"


def driving_capacitance(network, nets):
    """Capacitance that each driven net sees with every other driven net held and the floating nodes free."""
    matrix, coupling = network.nodal()
    matrix = np.array(matrix, float)
    loads = {}
    for net in nets:
        total = sum(cap.value for cap in network.capacitors if net in (cap.plate_a, cap.plate_b)
                    and cap.plate_a != cap.plate_b)
        to_floating = np.array([row.get(net, 0.0) for row in coupling])
        loads[net] = float(total - to_floating @ np.linalg.solve(matrix, to_floating))
    return loads


def share_left(bit, limit_lsb=switchsizing.RESIDUAL_LIMIT_LSB):
    """Share of a bit's step that leaves the residual limit: the step from VCM to a reference is half the bit's
    weight of 2^bit LSB."""
    return min(MOST_LEFT, limit_lsb / 2 ** (bit - 1))


def plate_steps(array, networks, widths, up=True):
    """Every weighted bit of both halves stepping as a decision of 1 (up) or 0 sends it, with its load: what it
    drives in the array and the bank's wiring on it."""
    steps = []
    for half in array.halves:
        nets = {bit: switchsizing.plate_net(half, bit) for bit in range(array.weighted_bits)}
        loads = driving_capacitance(networks[half.side], nets.values())
        for bit, net in nets.items():
            state = switchsizing.reference_state(half.side, up)
            farads = loads[net] + switchsizing.plate_wiring(widths, bit)
            steps.append(PlateStep(half.side, bit, state, net, farads, share_left(bit)))
    return steps


def spice_net(net):
    return re.sub(r"\[(\d+)\]", r"_\1", net)


def device_line(device):
    """A device with the diffusion that the extraction gives its drain and source."""
    area = devicedata.default_area(device.w_um / device.fingers)
    perimeter = devicedata.default_perimeter(device.w_um / device.fingers)
    line = " ".join(spice_net(word) for word in netlist.device_line(device).split())
    return line + f" ad={area:.6g} as={area:.6g} pd={perimeter:.6g} ps={perimeter:.6g}"


def wire_loads(plate):
    """Wiring capacitance on each output of a plate's gates (net -> F)."""
    loads = {}
    switches = {switch.on: switch.wn_um for switch in plate.switches}
    switches.update({switch.on_bar: switch.wp_um for switch in plate.switches})
    for gate in plate.gates:
        part = gate.output[len(plate.name) + 1:].split("_")[0]
        if part in DRIVER_WIRE_F:
            fixed, per_um = DRIVER_WIRE_F[part]
            loads[gate.output] = fixed + per_um * switches[gate.output]
        elif part in WIRE_F:
            loads[gate.output] = WIRE_F[part]
        else:
            raise StepDelayError(f"no wire load for {gate.output}")
    return loads


def logic_levels(plate, inputs):
    """Settled logic level of every gate output of a plate for fixed inputs (net -> bool), from all outputs low."""
    levels = dict(inputs)
    levels.update({gate.output: False for gate in plate.gates})
    for _ in range(4 * len(plate.gates)):
        changed = False
        for gate in plate.gates:
            values = [levels[net] for net in gate.inputs]
            if gate.kind == "inv":
                value = not values[0]
            elif gate.kind.startswith("nand"):
                value = not all(values)
            elif gate.kind.startswith("nor"):
                value = not any(values)
            else:
                raise StepDelayError(f"no logic level for a {gate.kind} gate")
            if levels[gate.output] != value:
                levels[gate.output], changed = value, True
        if not changed:
            return levels
    raise StepDelayError(f"plate {plate.name}: its logic does not settle")


def deck(corner, array, widths, steps, gate_high, window):
    """The plates of the steps with their decoding and drivers, holding at VCM until UP rises."""
    vdd = corner.vdd
    lines = [f"* bit step delays at {corner.name}", f".lib {devicedata.library()} {corner.process}",
             f".temp {corner.temp:g}"]
    lines += [f"Vvddd {switchbank.SUPPLY} 0 {gate_high:.6g}", f"Vvss {switchbank.GROUND} 0 0",
              f"Vvrefp VREFP 0 {vdd:.6g}", "Vvrefn VREFN 0 0", f"Vvcm VCM 0 {vdd / 2:.6g}",
              f"Vvinp VINP 0 {vdd / 2:.6g}", f"Vvinn VINN 0 {vdd / 2:.6g}", "Vsample SAMPLE 0 0"]
    sides = sorted({step.side for step in steps})
    for side in sides:
        lines.append(f"Vsb_{side.lower()} {side}_SB 0 {gate_high:.6g}")
    for bit in range(array.weighted_bits):
        lines.append(f"Vup{bit} {spice_net(f'UP[{bit}]')} 0 PWL(0 0 {START_S:.6g} 0 {START_S + EDGE_S:.6g} "
                     f"{gate_high:.6g})")
        lines.append(f"Vdn{bit} {spice_net(f'DN[{bit}]')} 0 0")

    # Plates with the drawn widths, each with its load
    for step in steps:
        plate = switchbank.build_plate(step.side, step.bit, array.ladder_bits, widths.plates[step.bit],
                                       f"{step.side}_SB")
        for device in plate.devices():
            lines.append(device_line(device))
        for net, farads in wire_loads(plate).items():
            lines.append(f"Cw_{net} {net} 0 {farads:.6g}")

        # Start the operating point from the held state, which the chains of gates do not find alone
        inputs = {net: False for gate in plate.gates for net in gate.inputs}
        inputs[f"{step.side}_SB"] = True
        levels = logic_levels(plate, inputs)
        held = {gate.output: gate_high if levels[gate.output] else 0.0 for gate in plate.gates}
        lines.append(".nodeset " + " ".join(f"v({spice_net(net)})={volts:.6g}" for net, volts in held.items()))
        lines.append(f"C{step.name} {step.net} 0 {step.farads:.6g}")

    # Every plate's waveform, for the crossing of its share left
    stop = START_S + SPAN_WINDOWS * window
    lines += [".control", f"tran {MAX_STEP_S / 2:.3g} {stop:.6g} 0 {MAX_STEP_S:.3g}",
              "set wr_singlescale", f"wrdata {WAVES} " + " ".join(f"v({step.net})" for step in steps)]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def effective_delay(crossing, ohms, farads, left):
    """Delay of an ideal switch of ohms that leaves the same share of the step at the crossing: the switch closes
    ohms * farads * ln(1 / left) before it."""
    if not (math.isfinite(crossing) and ohms > 0 and farads > 0 and 0 < left < 1):
        raise StepDelayError(f"no delay from a crossing at {crossing!r} s with {ohms!r} ohm and {farads!r} F")
    return crossing - START_S - EDGE_S / 2 - ohms * farads * math.log(1 / left)


def read_waves(path, count):
    """Time and voltage of each of count plates from wrdata's columns, the time first."""
    path = Path(path)
    if not path.is_file():
        raise StepDelayError(f"{path} not found: ngspice wrote no waveforms")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise StepDelayError(f"{path}: no waveforms")
    try:
        table = np.loadtxt(text.splitlines(), ndmin=2)
    except ValueError as error:
        raise StepDelayError(f"{path}: unreadable waveforms ({error})") from None
    if table.shape[1] != count + 1 or table.shape[0] < 3 or not np.all(np.isfinite(table)):
        raise StepDelayError(f"{path}: {table.shape[1]} columns and {table.shape[0]} rows, not {count + 1} columns "
                             "of finite values")
    times = table[:, 0]
    if np.any(np.diff(times) <= 0):
        raise StepDelayError(f"{path}: the times do not rise")
    return times, [table[:, index + 1] for index in range(count)]


def final_value(times, wave, stop, spacing):
    """Where a plate ends, from its last three points spacing apart taken as a decaying exponential, with the
    shortfall of its last point."""
    first, middle, last = np.interp([stop - 2 * spacing, stop - spacing, stop], times, wave)
    earlier, later = middle - first, last - middle
    if abs(earlier) <= FLAT_V or abs(later) <= FLAT_V:
        return last, max(abs(earlier), abs(later))
    ratio = later / earlier
    if not 0 <= ratio <= MOST_RATIO:
        raise StepDelayError(f"the plate does not settle by the end of its span (its last moves are "
                             f"{earlier * 1e3:.3g} mV and {later * 1e3:.3g} mV)")
    tail = later * ratio / (1 - ratio)
    return last + tail, abs(tail)


def last_crossing(times, wave, end, level):
    """Last time at which a wave is level or more from its end, interpolated in the logarithm of the distance."""
    distance = np.abs(wave - end)
    outside = np.nonzero(distance >= level)[0]
    if not len(outside) or outside[-1] == len(times) - 1:
        raise StepDelayError("the plate never comes within its share of the step")
    index = outside[-1]
    first, second = distance[index], distance[index + 1]
    share = 1.0 if second <= 0 else math.log(first / level) / math.log(first / second)
    return times[index] + share * (times[index + 1] - times[index])


def half_delays(job):
    """Effective delay of every plate of one half at one corner. The simulated devices carry their own junctions,
    which the sizing's model adds to each plate's load (bit -> F in junctions). A cache, if the job has one, keeps
    the ngspice run."""
    corner, array, widths, steps, table, window, folder, junctions, cache = job
    text = deck(corner, array, widths, steps, devicedata.trough(corner), window)
    own = folder is None
    folder = Path(tempfile.mkdtemp(prefix=f"stepdelay_{corner.name}_")) if own else Path(folder)
    devicedata.run_deck(corner, text, [], folder, cache=cache)
    times, waves = read_waves(folder / WAVES, len(steps))
    stop = START_S + SPAN_WINDOWS * window
    delays = {}
    for step, wave in zip(steps, waves):
        start = float(np.interp(START_S, times, wave))
        try:
            end, shortfall = final_value(times, wave, stop, window / 2)
            size = abs(start - end)
            if shortfall > SETTLED * step.left * size:
                raise StepDelayError(f"its end is uncertain by {shortfall * 1e3:.3g} mV")
            crossing = last_crossing(times, wave, end, step.left * size)
        except StepDelayError as error:
            raise StepDelayError(f"{corner.name}: plate {step.net}: {error}; see {folder}") from None
        ohms = table.ohm_um[step.state] / switchsizing.plate_width(widths, step.bit, step.state)
        delays[step.bit] = effective_delay(crossing, ohms, step.farads + junctions[step.bit], step.left)
    if own:
        shutil.rmtree(folder, ignore_errors=True)
    return corner.name, delays


def delays(array, widths, steps, corners, tables, window, junctions, mapper=map, cache=None):
    """Effective delay of every weighted bit at every corner (name -> bit -> seconds): the later of its two
    halves' plates, each half in a deck of its own. junctions gives each plate's switch junctions at each corner
    (name -> bit -> F)."""
    sides = sorted({step.side for step in steps})
    jobs = [(corner, array, widths, [step for step in steps if step.side == side], tables[corner.name], window,
             None, junctions[corner.name], cache) for corner in corners for side in sides]
    found = {corner.name: {} for corner in corners}
    for name, half in mapper(half_delays, jobs):
        for bit, delay in half.items():
            found[name][bit] = max(found[name].get(bit, -math.inf), delay)
    return found
