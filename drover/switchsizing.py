# Sizing of the switches and the settling prediction
import math
from dataclasses import dataclass, field

import numpy as np

from drover import settling, switchbank, timing

# Residual allowed at the end of every step, in LSB at the input
RESIDUAL_LIMIT_LSB = 0.25

# Kind of device that the characterisation holds for each state and for each reset gate
STATE_KINDS = {"IN": "tg_lvt", "CM": "tg_lvt", "RP": "pfet", "RN": "nfet"}
RESET_KINDS = {"top": "nfet_lvt", "ladder": "tg_lvt"}

# Devices of each kind, NMOS first, as the characterisation names them
KIND_DEVICES = {"tg_lvt": ("nfet_lvt", "pfet_lvt"), "nfet_lvt": ("nfet_lvt",), "pfet": ("pfet",), "nfet": ("nfet",)}

# Resistance of a unit's switch tried, from the largest down, by a factor of 2^(1/4) a step
LADDER_START_OHM = 200e3
LADDER_STEPS = 60

# Wiring that the switch bank's routing puts on a bottom plate, fixed and per um of the plate's switches: a line
# fitted within 6.5 fF to Magic's extraction of every plate of a cell with 14.9 kohm switches a unit (a signoff sim
# of the linearity bench), less the array's own parasitics
PLATE_WIRE_F = (29.65e-15, 0.156e-15)

# Share of their resistance that the other plates' switches keep when a step is solved with them held stiffly
STIFF_SHARE = 1e-3

# Rounds of simulated driver delays and the switches sized to them, before the sizing gives up
STEP_DELAY_ROUNDS = 6

# Rough delay of each gate kind in delays of a fanout-of-four inverter, after its logical effort and parasitic
# delay; the bench measures the real driver delay
GATE_DELAY = {"inv": 1.0, "nand2": 1.3, "nand3": 1.6, "nor2": 1.5, "nor3": 2.0, "nor4": 2.5}

# Gates between an input edge and a switch closing. Opening a switch passes its enable, two buffers, its two
# drivers and the two feedback inverters, and only then may the next switch's enable rise. UP to a reference
# passes the decoding first, and SAMPLE the three inverters of its taper.
OPENING = ("nor4", "inv", "inv", "inv", "inv", "inv", "inv")
CLOSING = ("nor4", "inv", "inv", "inv", "inv")
SAMPLE_TAPER = ("inv", "inv", "inv")
REFERENCE_PATH = ("nand3", "nand3") + OPENING + CLOSING
HOLD_PATH = SAMPLE_TAPER + OPENING + CLOSING
SAMPLE_PATH = SAMPLE_TAPER + ("nand3",) + OPENING + CLOSING
RESET_PATH = ("inv", "inv")

# Input of a fanout-of-four inverter of the logic's size, whose delay sets the scale
FANOUT = 4.0

# Full gate cycles of each switch of a sampled plate in one conversion: the VCM switch closes at the hold step and
# at the clear, and one of the two reference switches closes at the plate's bit step
GATE_CYCLES = {"IN": 1.0, "CM": 2.0, "RP": 0.5, "RN": 0.5}


class SwitchSizingError(RuntimeError):
    pass


def plate_units(array, bit):
    """Units of a plate's capacitor: an MSB of 2^(bit - K) units, a ladder shunt or the input unit of one."""
    if bit is None or bit < array.ladder_bits:
        return 1
    return 2 ** (bit - array.ladder_bits)


def plate_net(half, bit):
    return half.net("sample" if bit is None else "bit", bit)


def plate_bits(array):
    return list(range(array.weighted_bits - 1, -1, -1)) + [None]


def state_level(state, vdd):
    """The level that a closed switch passes at the end of a step."""
    return {"CM": vdd / 2, "RP": vdd, "RN": 0.0, "IN": vdd / 2}[state]


@dataclass
class Resistances:
    """On-resistance of a 1 um switch of each state, and of each reset gate at VCM, at one corner, with VDDD at its
    trough."""
    corner: str
    ohm_um: dict
    input_worst: float
    resets: dict


def corner_resistances(data, corner):
    found = data.corner(corner.name)
    high = found.gate_high
    ohm_um = {state: float(data.on_resistance(corner.name, STATE_KINDS[state], [state_level(state, corner.vdd)],
                                              high)[0]) for state in STATE_KINDS}

    # The input switch passes anything from 0 to vdd, so take its worst point
    levels = np.linspace(0.0, corner.vdd, 37)
    input_worst = float(np.max(data.on_resistance(corner.name, STATE_KINDS["IN"], levels, high)))
    resets = {name: float(data.on_resistance(corner.name, kind, [corner.vdd / 2], high)[0])
              for name, kind in RESET_KINDS.items()}
    for state, value in list(ohm_um.items()) + [("IN worst", input_worst)] + [(f"{name} reset", value) for name, value
                                                                             in resets.items()]:
        if not math.isfinite(value) or value <= 0:
            raise SwitchSizingError(f"{corner.name}: the {state} switch does not conduct ({value} ohm um)")
    return Resistances(corner.name, ohm_um, input_worst, resets)


@dataclass
class Widths:
    """Width of each device of every plate's switches, and of the reset gates."""
    plates: dict
    reset_top: float
    reset_ladder: float

    def bank_widths(self):
        return {bit: {state: pair for state, pair in states.items()} for bit, states in self.plates.items()}

    def reset_widths(self):
        return {"top": self.reset_top, "ladder": self.reset_ladder}


def grid(width):
    """A drawn width, at least the least the kit allows, with every finger on the grid."""
    return switchbank.drawable(width)


def widths_for(array, unit_ohms, worst):
    """Widths that give each state's switch of a one-unit plate unit_ohms[state] at the worst corner, scaled up by
    each plate's units."""
    plates = {}
    for bit in plate_bits(array):
        units = plate_units(array, bit)
        states = {}
        for state in switchbank.plate_states(bit, array.ladder_bits):
            width = grid(units * worst[state] / unit_ohms[state])
            devices = KIND_DEVICES[STATE_KINDS[state]]
            states[state] = (width if devices[0].startswith("n") else 0.0,
                             width if devices[-1].startswith("p") else 0.0)
        plates[bit] = states
    return plates


def switch_ohms(table, state, width):
    return table.ohm_um[state] / width


def plate_width(widths, bit, state):
    wn, wp = widths.plates[bit][state]
    return wp if state == "RP" else wn


def plate_wiring(widths, bit):
    """Wiring that the switch bank's routing puts on a bottom plate."""
    total = sum(wn + wp for wn, wp in widths.plates[bit].values())
    return PLATE_WIRE_F[0] + PLATE_WIRE_F[1] * total


def plate_junctions(widths, bit, data, corner):
    """Junction and overlap capacitance of a bottom plate's open switches, with the plate at VCM."""
    total = 0.0
    for state, (wn, wp) in widths.plates[bit].items():
        width = wp if state == "RP" else wn
        total += data.terminal_capacitance(corner.name, STATE_KINDS[state], corner.vdd / 2, width)
    return total


def with_plates(array, widths, data, corner, extra):
    """extra (side -> net -> F) with every bottom plate's switches and bank wiring added."""
    found = {side: dict(nets) for side, nets in extra.items()}
    for half in array.halves:
        nets = found.setdefault(half.side, {})
        for bit in plate_bits(array):
            net = plate_net(half, bit)
            nets[net] = nets.get(net, 0.0) + plate_wiring(widths, bit) + plate_junctions(widths, bit, data, corner)
    return found


def step_networks(array, networks, widths, table, held, extra, stiff=None):
    """The RC network of each half, with each plate's switch as held gives it (side -> bit -> state)."""
    halves = {}
    for half in array.halves:
        resistances = {}
        for bit in plate_bits(array):
            state = held[half.side][bit]
            ohms = switch_ohms(table, state, plate_width(widths, bit, state))
            if stiff is not None and bit != stiff:
                ohms *= STIFF_SHARE
            resistances[plate_net(half, bit)] = ohms
        halves[half.side] = settling.rc_network(networks[half.side], resistances, extra.get(half.side))
    return halves


def reference_state(side, up):
    """The state that a decision of 1 (up) or 0 gives a plate of this half."""
    return "RP" if (side == "P") == up else "RN"


def path_delay(path, inverter_delay):
    return inverter_delay * sum(GATE_DELAY[kind] for kind in path)


def bit_steps(array, networks, widths, table, extra, vdd, gain, lsb, delays, window):
    """Every bit step, for a decision of 1 and of 0, with the higher bits held at the slower reference. delays gives
    each bit's driver delay.

    The other plates' switches, slow at VCM, take part of the stepping plate's tail off the top plate, and how much
    depends on their resistance, which moves several times with VDDD. So each step is also solved with the other
    plates held stiffly, and the worse is taken.
    """
    slower = "RP" if plate_width(widths, array.weighted_bits - 1, "RP") * table.ohm_um["RN"] <= \
        plate_width(widths, array.weighted_bits - 1, "RN") * table.ohm_um["RP"] else "RN"
    steps = []
    for bit in range(array.weighted_bits - 1, -1, -1):
        worst = None
        for up in (True, False):
            held, moves = {}, {}
            for half in array.halves:
                states = {}
                for other in plate_bits(array):
                    if other is None or other < bit:
                        states[other] = "CM"
                    elif other > bit:
                        states[other] = slower
                    else:
                        states[other] = reference_state(half.side, up)
                held[half.side] = states
                level = state_level(states[bit], vdd) - vdd / 2
                moves[half.side] = {plate_net(half, bit): level}
            for stiff in (None, bit):
                halves = step_networks(array, networks, widths, table, held, extra, stiff)
                step = settling.differential_step(f"bit{bit}", halves, moves, lsb, gain, delays[bit], window)
                if worst is None or step.residual_lsb > worst.residual_lsb:
                    worst = step
        steps.append(worst)
    return steps


def hold_step(array, networks, widths, table, extra, vdd, gain, lsb, delay, window):
    """The sampled plates of a full-scale input (VINP at vdd, VINN at 0) go to VCM."""
    held, moves = {}, {}
    for half in array.halves:
        held[half.side] = {bit: "CM" for bit in plate_bits(array)}
        level = -vdd / 2 if half.side == "P" else vdd / 2
        moves[half.side] = {plate_net(half, bit): level for bit in plate_bits(array)
                            if bit is None or bit >= array.ladder_bits}
    halves = step_networks(array, networks, widths, table, held, extra)
    return settling.differential_step("hold", halves, moves, lsb, gain, delay, window)


def sampling_residual(array, networks, widths, table, extra, vdd, gain, lsb, top_ohm, ladder_ohm, window):
    """Error of the sampled charge when SAMPLE_TOP opens, in LSB at the input, for a full-scale input after a
    conversion of the opposite full scale. The top plate and ladder nodes are held at VCM through their reset
    gates."""
    worst = 0.0
    for half in array.halves:
        network = networks[half.side]
        resistances = {}
        for bit in plate_bits(array):
            state = "IN" if bit is None or bit >= array.ladder_bits else "CM"
            ohm_um = table.input_worst if state == "IN" else table.ohm_um["CM"]
            resistances[plate_net(half, bit)] = ohm_um / plate_width(widths, bit, state)
        resistances[half.net("top")] = top_ohm
        for node in range(1, array.ladder_bits + 1):
            resistances[half.net("ladder", node)] = ladder_ohm
        rc = settling.rc_network(network, resistances, extra.get(half.side))

        # The plates leave VCM for the input, while the top plate and the ladder nodes start from where the last
        # conversion's hold step of the opposite input left them
        sampled = [plate_net(half, bit) for bit in plate_bits(array) if bit is None or bit >= array.ladder_bits]
        floating_rc = settling.rc_network(network, {net: resistances[net] for net in resistances
                                                    if net not in network.floating}, extra.get(half.side))
        before = settling.step_start(floating_rc, {net: vdd / 2 for net in sampled})
        start = np.zeros(len(rc.nodes))
        for net in network.floating:
            start[rc.index(net)] = -before[floating_rc.index(net)]
        for net in sampled:
            start[rc.index(net)] = -vdd / 2
        deviation = settling.response(rc, start, [max(window, 0.0)])[0]

        # The charge left on the floating nodes moves the held top plate
        floating = [rc.index(net) for net in network.floating]
        charge = (rc.capacitance @ deviation)[floating]
        held = np.linalg.solve(rc.capacitance[np.ix_(floating, floating)], charge)
        worst = max(worst, abs(held[0]) / (gain * lsb))
    return worst


def reset_settles(tau, window, vdd, lsb):
    """Whether a ladder node, left anywhere within half the supply by the last conversion, is reset to within the
    residual limit before its reset gate opens."""
    return tau * math.log(vdd / 2 / (RESIDUAL_LIMIT_LSB * lsb)) <= window


@dataclass
class Prediction:
    widths: Widths
    unit_ohms: dict
    corners: dict = field(default_factory=dict)
    fast: dict = field(default_factory=dict)
    reset: dict = field(default_factory=dict)


def corner_figures(array, networks, widths, table, extra, corner, gain, lsb, inverter, fs_msps, delays=None):
    """Residual and time constant of the hold step and every bit step at one corner and sample rate. delays gives
    each bit's simulated driver delay; without it, every bit takes the delay of the gates on its path."""
    table_of_times = timing.table(fs_msps)
    window = table_of_times.settle
    if delays is None:
        delays = {bit: path_delay(REFERENCE_PATH, inverter) for bit in range(array.weighted_bits)}
    hold_delay = path_delay(HOLD_PATH, inverter)
    steps = [hold_step(array, networks, widths, table, extra, corner.vdd, gain, lsb, hold_delay, window)]
    steps += bit_steps(array, networks, widths, table, extra, corner.vdd, gain, lsb, delays, window)
    return steps


def meets(steps):
    return all(step.residual_lsb <= RESIDUAL_LIMIT_LSB for step in steps)


def size(array, networks, data, corners, gain_of, lsb_of, inverter_of, extra, fs_msps, ladder_capacitance,
         echo=print, step_delays=None, start_ohms=None, reset_floor=None):
    """Smallest switches that settle every step at every corner.

    networks maps a side to its capacitor network, gain_of and lsb_of give the input gain and LSB of a corner,
    inverter_of the delay of a fanout-of-four inverter there, and ladder_capacitance the total capacitance of each
    ladder node (side -> node -> farads). step_delays, given the widths and the tables of on-resistance, returns
    each bit's simulated driver delay at every corner (name -> bit -> seconds); without it, the bit steps take the
    delay of the gates on their path. start_ohms, the switches of an earlier pass, starts the search there.
    reset_floor ('top' and 'ladder' -> um) keeps the reset gates at least as wide as the array was sized with.
    """
    tables = {corner.name: corner_resistances(data, corner) for corner in corners}
    worst = {state: max(tables[c.name].ohm_um[state] for c in corners) for state in STATE_KINDS}
    worst_input = max(tables[c.name].input_worst for c in corners)

    def evaluate(unit_ohms, delays=None):
        widths = Widths(widths_for(array, unit_ohms, {**worst, "IN": worst_input}), 0.0, switchbank.LEAST_WIDTH)
        figures = {}
        for corner in corners:
            loads = with_plates(array, widths, data, corner, extra)
            figures[corner.name] = corner_figures(array, networks, widths, tables[corner.name], loads, corner,
                                                  gain_of(corner), lsb_of(corner), inverter_of(corner), fs_msps,
                                                  None if delays is None else delays[corner.name])
        return widths, figures

    # Size the VCM switches by the hold step, then the references by the bit steps. The current of a bit step
    # also flows through the VCM switches of the lower bits, so those are never weaker than the references.
    ladder = [LADDER_START_OHM * 2 ** (-step / 4) for step in range(LADDER_STEPS)]
    for hold_ohms in ladder:
        widths, figures = evaluate({state: hold_ohms for state in STATE_KINDS})
        if meets([found[0] for found in figures.values()]):
            break
    else:
        raise SwitchSizingError("no VCM switch width settles the hold step")

    def step_units(ohms):
        return {"RP": ohms, "RN": ohms, "CM": min(hold_ohms, ohms), "IN": min(hold_ohms, ohms)}

    def settles(at, delays):
        widths, figures = evaluate(step_units(ladder[at]), delays)
        return meets([step for found in figures.values() for step in found])

    def weakest_settling(around, delays):
        at = around
        if settles(at, delays):
            while at > 0 and settles(at - 1, delays):
                at -= 1
            return at
        for at in range(around + 1, len(ladder)):
            if settles(at, delays):
                return at
        raise SwitchSizingError("no reference switch width settles every bit step")

    # The gates' delay, or the switches of an earlier pass, give a first choice. The simulated delays of its
    # drivers, which grow with their wiring, then choose again near it, until the choice no longer moves. The
    # drivers of weaker switches are slower than those the delays were simulated with, so the choice must finally
    # settle with its own drivers.
    if start_ohms is None:
        index = weakest_settling(0, None)
    else:
        index = min(range(len(ladder)), key=lambda at: abs(math.log(ladder[at] / start_ohms)))
        if step_delays is None:
            index = weakest_settling(index, None)
    delays = None
    if step_delays is not None:
        simulated = {}

        def own_delays(at):
            if at not in simulated:
                widths, _ = evaluate(step_units(ladder[at]))
                simulated[at] = step_delays(widths, tables)
            return simulated[at]

        for _ in range(STEP_DELAY_ROUNDS):
            found = weakest_settling(index, own_delays(index))
            if found == index:
                break
            if found in simulated:
                index = max(index, found)
                break
            index = found
        else:
            raise SwitchSizingError(f"the switches and their simulated delays do not settle in {STEP_DELAY_ROUNDS} "
                                    "rounds")
        while True:
            widths, figures = evaluate(step_units(ladder[index]), own_delays(index))
            if meets([step for found in figures.values() for step in found]):
                break
            if index + 1 >= len(ladder):
                raise SwitchSizingError("no reference switch width settles every bit step with its own drivers")
            index += 1
        delays = own_delays(index)
    ohms = ladder[index]
    unit_ohms = step_units(ohms)
    echo(f"drover size: switches of {unit_ohms['CM']:,.0f} ohm (VCM and input) and {ohms:,.0f} ohm (references) "
         "a unit at the worst corner")
    widths, figures = evaluate(unit_ohms, delays)

    # Size the ladder reset gates by their time constant, then the top-plate reset gate by the sampled charge
    sampling = timing.table(fs_msps).sample_top_fall - path_delay(SAMPLE_PATH, max(map(inverter_of, corners)))
    node_farads = max(farads for nodes in ladder_capacitance.values() for farads in nodes.values())
    floor = reset_floor or {"top": 0.0, "ladder": 0.0}
    ladder_width = switchbank.LEAST_WIDTH
    while True:
        taus = {corner.name: tables[corner.name].resets["ladder"] / ladder_width * node_farads for corner in corners}
        if all(reset_settles(taus[corner.name], sampling, corner.vdd, lsb_of(corner)) for corner in corners):
            break
        ladder_width = grid(ladder_width * 1.05)
    smallest_ladder = ladder_width
    ladder_width = max(ladder_width, floor["ladder"])
    taus = {corner.name: tables[corner.name].resets["ladder"] / ladder_width * node_farads for corner in corners}
    widths.reset_ladder = ladder_width

    def top_residuals(top_width):
        found = {}
        for corner in corners:
            table = tables[corner.name]
            found[corner.name] = sampling_residual(array, networks, widths, table,
                                                   with_plates(array, widths, data, corner, extra), corner.vdd,
                                                   gain_of(corner), lsb_of(corner), table.resets["top"] / top_width,
                                                   table.resets["ladder"] / ladder_width, sampling)
        return found

    for top_width in [grid(0.5 * 2 ** (step / 4)) for step in range(48)]:
        residuals = top_residuals(top_width)
        if max(residuals.values()) <= RESIDUAL_LIMIT_LSB:
            break
    else:
        raise SwitchSizingError("no top-plate reset gate settles the sampling phase")
    smallest_top = top_width
    if floor["top"] > top_width:
        top_width = floor["top"]
        residuals = top_residuals(top_width)
    widths.reset_top = top_width
    echo(f"drover size: reset gates of {ladder_width:.2f} um (ladder nodes) and {top_width:.2f} um (top plates)")
    reset = {"sampling_s": sampling, "top_width_um": top_width, "ladder_width_um": ladder_width,
             "smallest_top_um": smallest_top, "smallest_ladder_um": smallest_ladder,
             "sampling_residual_lsb": residuals, "ladder_tau_s": taus, "ladder_farads": node_farads}

    # The same switches at the stretch rows' 10 MS/s
    prediction = Prediction(widths, unit_ohms, figures, reset=reset)
    for corner in corners:
        prediction.fast[corner.name] = corner_figures(array, networks, widths, tables[corner.name],
                                                      with_plates(array, widths, data, corner, extra), corner,
                                                      gain_of(corner), lsb_of(corner), inverter_of(corner),
                                                      2 * fs_msps, None if delays is None else delays[corner.name])
    prediction.tables = tables
    prediction.delays = delays
    return prediction


# Charge drawn over a conversion

def net_charges(network, levels):
    """Charge on the plate of every net that touches a capacitor, for every net's voltage."""
    charges = {}
    for cap in network.capacitors:
        across = levels[cap.plate_a] - levels[cap.plate_b]
        charges[cap.plate_a] = charges.get(cap.plate_a, 0.0) + cap.value * across
        charges[cap.plate_b] = charges.get(cap.plate_b, 0.0) - cap.value * across
    return charges


def floating_levels(network, driven, charges):
    """Voltages of every net: the driven ones as given, the floating ones holding their charges."""
    levels = dict(driven)
    if not network.floating:
        return levels
    matrix, coupling = network.nodal()
    matrix = np.array(matrix, float)
    right = np.array([charges[row] + sum(value * driven[net] for net, value in coupling[row].items())
                      for row in range(len(network.floating))])
    levels.update(zip(network.floating, np.linalg.solve(matrix, right)))
    return levels


def conversion_charges(network, states, vcm):
    """Charge that each source delivers over a cycle of states.

    states lists (driven, sources, reset): the level of every driven net, the source that drives each net, and
    whether the floating nodes are held at vcm (the sampling phase, which must come first). The cycle wraps around,
    so the sum is that of a steady run of identical conversions.
    """
    if not states or not states[0][2]:
        raise SwitchSizingError("a conversion's states must begin with the sampling phase")
    delivered = {}
    levels, before, charges = None, None, None
    for driven, sources, reset in list(states) + [states[0]]:
        if reset:
            levels = dict(driven)
            levels.update({node: vcm for node in network.floating})
            sources = dict(sources)
            sources.update({node: "VCM" for node in network.floating})
        else:
            levels = floating_levels(network, driven, charges)
        after = net_charges(network, levels)
        if before is not None:
            for net, source in sources.items():
                delivered[source] = delivered.get(source, 0.0) + after.get(net, 0.0) - before.get(net, 0.0)
        before = after
        if reset:
            matrix, coupling = network.nodal()
            charges = [sum(value * levels[node] for value, node in zip(matrix[row], network.floating))
                       - sum(value * levels[net] for net, value in coupling[row].items())
                       for row in range(len(network.floating))]
    return delivered


def code_states(array, half, network, vdd, code):
    """The states of one half converting an input at the centre of a code: sample, hold, the nine bit steps as the
    code's own decisions set them, and the clear."""
    vcm, lsb = vdd / 2, 2 * vdd / 1024
    difference = (code + 0.5) * lsb - vdd
    vin = vcm + difference / 2 if half.side == "P" else vcm - difference / 2
    input_source = "VINP" if half.side == "P" else "VINN"
    plates = {bit: plate_net(half, bit) for bit in plate_bits(array)}
    sampled = {bit for bit in plates if bit is None or bit >= array.ladder_bits}
    fixed = {net: 0.0 for cap in network.capacitors for net in (cap.plate_a, cap.plate_b)
             if net not in network.floating and net not in plates.values()}
    fixed[half.net("term")] = vcm

    def state(levels, sources, reset=False):
        driven = dict(fixed)
        driven.update({plates[bit]: level for bit, level in levels.items()})
        return driven, {plates[bit]: source for bit, source in sources.items()} | {half.net("term"): "VCM"}, reset

    at_vcm = ({bit: vcm for bit in plates}, {bit: "VCM" for bit in plates})
    states = [state({bit: vin if bit in sampled else vcm for bit in plates},
                    {bit: input_source if bit in sampled else "VCM" for bit in plates}, reset=True),
              state(*at_vcm)]
    levels, sources = dict(at_vcm[0]), dict(at_vcm[1])
    for bit in range(array.weighted_bits - 1, -1, -1):
        target = reference_state(half.side, bool((code >> (bit + 1)) & 1))
        levels[bit] = state_level(target, vdd)
        sources[bit] = "VREFP" if target == "RP" else "VREFN"
        states.append(state(levels, sources))
    states.append(state(*at_vcm))
    return states


def conversion_energy(array, networks, vdd, codes=range(1024)):
    """Mean charge from each source over a conversion and the energy from the references and VCM, by the charge
    model, over the given codes. VREFN sits at 0 V and the input's charge comes from the driver ahead of the cell."""
    total = {}
    codes = list(codes)
    for code in codes:
        for half in array.halves:
            network = networks[half.side]
            for source, charge in conversion_charges(network, code_states(array, half, network, vdd, code),
                                                     vdd / 2).items():
                total[source] = total.get(source, 0.0) + charge / len(codes)
    energy = total.get("VREFP", 0.0) * vdd + total.get("VCM", 0.0) * vdd / 2
    return total, energy


def driver_energy(array, widths, data, corner, vdd_driver):
    """Energy that the gates of the switches, their drivers and the drivers' buffers draw from VDDD in one
    conversion."""
    energy = 0.0
    for bit in plate_bits(array):
        for state in switchbank.plate_states(bit, array.ladder_bits):
            wn, wp = widths.plates[bit][state]
            gate = sum(data.gate_capacitance(corner, device) * (wp if device.startswith("p") else wn)
                       for device in KIND_DEVICES[STATE_KINDS[state]])
            (first_n, first_p), (second_n, second_p) = switchbank.driver_widths(wn, wp)
            buffers = switchbank.taper(first_n + first_p)
            gate += data.gate_capacitance(corner, "nfet") * (first_n + second_n + sum(n for n, _ in buffers))
            gate += data.gate_capacitance(corner, "pfet") * (first_p + second_p + sum(p for _, p in buffers))
            cycles = GATE_CYCLES[state]
            if bit is not None and bit < array.ladder_bits and state == "CM":
                cycles = 1.0
            if bit is None:
                cycles = 1.0
            energy += 2 * cycles * gate * vdd_driver ** 2
    resets = 2 * (widths.reset_top * data.gate_capacitance(corner, RESET_KINDS["top"])
                  + array.ladder_bits * widths.reset_ladder * data.gate_capacitance(corner, RESET_KINDS["ladder"]))
    energy += 2 * resets * vdd_driver ** 2 / 2
    return energy


# Ways to hold a bottom plate at VCM

@dataclass
class Option:
    name: str
    ohm_um: dict
    gate_f_per_um: float
    width_um: float
    energy_j: float
    verdict: str


def vcm_options(array, data, corners, unit_ohm, vdd_driver):
    """The four ways to pass VCM to the bottom plates, each sized for the chosen switches' unit resistance at its
    worst corner: the width of one unit's switch and the gate energy that the VCM state of every plate of both
    halves draws in one conversion."""
    units = 2 * sum(plate_units(array, bit) for bit in plate_bits(array))
    cycles = GATE_CYCLES["CM"]
    options = []

    # Low-threshold transmission gate, low-threshold NMOS alone and a boosted low-threshold NMOS, all passing vdd / 2
    for name, kind, devices, verdict in (
            ("low-threshold transmission gate", "tg_lvt", ("nfet_lvt", "pfet_lvt"),
             "chosen, though at ff and 125 °C its off PMOS, gate at VDDD, leaks from a plate at VREFP"),
            ("low-threshold NMOS", "nfet_lvt", ("nfet_lvt",),
             "refused: it pulls a plate that a bit step kicks above VCM back only with its saturation current, and "
             "the bit steps missed the settling row at ss and ss_cold with it"),
            ("boosted gate drive", "boost", ("nfet_lvt",),
             "refused: its gate sits at vdd / 2 + VDDD, about 2.7 V above the substrate, past the rating of the "
             "kit's 1.8 V devices")):
        ohm_um = {c.name: float(data.on_resistance(c.name, kind, [c.vdd / 2], data.corner(c.name).gate_high)[0])
                  for c in corners}
        gate = sum(data.gate_capacitance("tt", device) for device in devices)
        width = max(ohm_um.values()) / unit_ohm
        options.append(Option(name, ohm_um, gate, width, units * width * gate * cycles * vdd_driver ** 2, verdict))

    # Capacitor halves at the references: each half unit swings between rails through a standard device
    ohm_um = {}
    for c in corners:
        high = data.corner(c.name).gate_high
        ohm_um[c.name] = max(float(data.on_resistance(c.name, "pfet", [c.vdd], high)[0]),
                             float(data.on_resistance(c.name, "nfet", [0.0], high)[0]))
    gate = data.gate_capacitance("tt", "pfet") + data.gate_capacitance("tt", "nfet")
    width = max(ohm_um.values()) / unit_ohm
    options.append(Option("capacitor halves at VREFP and VREFN", ohm_um, gate, width,
                          units * width * gate * cycles * vdd_driver ** 2,
                          "refused: every unit needs two bottom plates and twice the bottom-plate tracks, which the "
                          "array's channels (seven tracks each) cannot hold"))
    return options
