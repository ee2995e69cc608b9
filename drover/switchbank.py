# Switch bank of sar10_cdac
import math
from dataclasses import dataclass, field

from drover.structure import net_name

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
NFET_LVT = "sky130_fd_pr__nfet_01v8_lvt"
PFET_LVT = "sky130_fd_pr__pfet_01v8_lvt"

# Drawn lengths in um; the kit's low-threshold PMOS has no model below 0.35 um
LENGTH = {NFET: 0.15, PFET: 0.15, NFET_LVT: 0.15, PFET_LVT: 0.35}
LEAST_WIDTH = 0.42

# Widest finger of a switch device in um, and the grid of a finger's width
FINGER_MAX = 5.0
FINGER_GRID = 0.005

SUPPLY = "VDDD"
GROUND = "VSS"

# The cell's ports, fixed whatever the split
PORTS = (["TP", "TN", "VINP", "VINN", "VREFP", "VREFN", "VCM", "VDDD", "VSS", "SAMPLE", "SAMPLE_TOP"]
         + [f"UP[{bit}]" for bit in range(8, -1, -1)] + [f"DN[{bit}]" for bit in range(8, -1, -1)])
WEIGHTED_BITS = 9

# Switch kinds by their NMOS and PMOS models. The top-plate reset gate is a low-threshold NMOS alone, because at ff
# and 125 °C an off low-threshold PMOS whose gate sits at VDDD leaks microamperes out of a top plate that a
# full-scale sample leaves near the rail. A ladder node stays far enough from the rails to keep the PMOS of its reset
# gate off.
SWITCH_MODELS = {"tg": (NFET_LVT, PFET_LVT), "nlvt": (NFET_LVT, None), "pfet": (None, PFET), "nfet": (NFET, None)}
SWITCH_KINDS = tuple(SWITCH_MODELS)
RESET_KINDS = {"top": "nlvt", "ladder": "tg"}
STATES = ("IN", "CM", "RP", "RN")

# Body of the switches' PMOS: the quiet positive reference, so that no source junction of a VREFP switch is forward
# biased when VDDD dips below VREFP
SWITCH_WELL = "VREFP"

# Names of the buffers ahead of a first driver, from the enable on
BUFFER_PARTS = ("a", "b", "c", "d")

# Logic widths (wn, wp) in um, by gate kind; the PMOS of a NOR stack and the NMOS of a NAND stack are widened
LOGIC = {"inv": (0.42, 0.84), "nand2": (0.84, 0.84), "nand3": (0.84, 0.84), "nor2": (0.42, 1.26),
         "nor3": (0.42, 1.68), "nor4": (0.42, 2.1)}


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    body: str
    w_um: float
    l_um: float
    fingers: int = 1


@dataclass(frozen=True)
class Gate:
    """A static CMOS gate on VDDD: inputs in stack order, the first input nearest the output."""
    name: str
    kind: str
    inputs: tuple
    output: str
    wn_um: float
    wp_um: float

    def devices(self):
        stack = len(self.inputs)
        if self.kind == "inv":
            (net,) = self.inputs
            return [Device(f"{self.name}_n", NFET, self.output, net, GROUND, GROUND, self.wn_um, LENGTH[NFET]),
                    Device(f"{self.name}_p", PFET, self.output, net, SUPPLY, SUPPLY, self.wp_um, LENGTH[PFET])]
        series_model, series_rail, series_body, shunt_model, shunt_rail, shunt_body = (
            (NFET, GROUND, GROUND, PFET, SUPPLY, SUPPLY) if self.kind.startswith("nand")
            else (PFET, SUPPLY, SUPPLY, NFET, GROUND, GROUND))
        series_w, shunt_w = ((self.wn_um, self.wp_um) if self.kind.startswith("nand") else (self.wp_um, self.wn_um))
        series_letter, shunt_letter = ("n", "p") if self.kind.startswith("nand") else ("p", "n")
        devices = []

        # Series stack from the output down to its rail
        upper = self.output
        for index, net in enumerate(self.inputs):
            lower = series_rail if index == stack - 1 else f"{self.name}_{index + 1}"
            devices.append(Device(f"{self.name}_{series_letter}{index + 1}", series_model, upper, net, lower,
                                  series_body, series_w, LENGTH[series_model]))
            upper = lower

        # Parallel devices from the output to the other rail
        for index, net in enumerate(self.inputs):
            devices.append(Device(f"{self.name}_{shunt_letter}{index + 1}", shunt_model, self.output, net, shunt_rail,
                                  shunt_body, shunt_w, LENGTH[shunt_model]))
        return devices


@dataclass(frozen=True)
class Switch:
    """One state of a bottom plate, ladder node or top plate: a transmission gate or a single device to a source."""
    name: str
    kind: str
    node: str
    source: str
    on: str
    on_bar: str
    wn_um: float = 0.0
    wp_um: float = 0.0
    fingers_n: int = 1
    fingers_p: int = 1

    def devices(self):
        devices = []
        model_n, model_p = SWITCH_MODELS[self.kind]
        if model_n:
            devices.append(Device(f"{self.name}_n", model_n, self.node, self.on, self.source, GROUND, self.wn_um,
                                  LENGTH[model_n], self.fingers_n))
        if model_p:
            devices.append(Device(f"{self.name}_p", model_p, self.node, self.on_bar, self.source, SWITCH_WELL,
                                  self.wp_um, LENGTH[model_p], self.fingers_p))
        return devices


@dataclass
class Plate:
    """The switches of one bottom plate, with their decoding and break-before-make drivers."""
    name: str
    side: str
    bit: int | None
    node: str
    switches: list = field(default_factory=list)
    gates: list = field(default_factory=list)

    def devices(self):
        found = []
        for gate in self.gates:
            found += gate.devices()
        for switch in self.switches:
            found += switch.devices()
        return found


@dataclass
class Bank:
    ladder_bits: int
    plates: list
    resets: list
    reset_gates: list
    sample_gates: list

    def devices(self):
        found = []
        for gate in self.sample_gates + self.reset_gates:
            found += gate.devices()
        for plate in self.plates:
            found += plate.devices()
        for switch in self.resets:
            found += switch.devices()
        return found


def fingers(w_um):
    """Fingers of a switch device of total width w_um: each at most FINGER_MAX wide."""
    if w_um < LEAST_WIDTH - 1e-9:
        raise ValueError(f"switch width {w_um} um is under {LEAST_WIDTH} um")
    return max(1, math.ceil(round(w_um / FINGER_MAX, 6)))


def drawable(w_um):
    """The least width from w_um up whose fingers each lie on the grid."""
    count = fingers(max(w_um, LEAST_WIDTH))
    finger = math.ceil(round(max(w_um, LEAST_WIDTH) / count / FINGER_GRID, 6)) * FINGER_GRID
    return round(count * finger, 3)


def reference_inputs(side, bit):
    """The control that sends a bit of this half to VREFP, and the one that sends it to VREFN."""
    up, down = f"UP[{bit}]", f"DN[{bit}]"
    return (up, down) if side == "P" else (down, up)


def plate_states(bit, ladder_bits):
    """States of a bottom plate: bit None is the input unit."""
    if bit is None:
        return ("IN", "CM")
    if bit < ladder_bits:
        return ("CM", "RP", "RN")
    return STATES


def state_source(side, state):
    return {"IN": "VINP" if side == "P" else "VINN", "CM": "VCM", "RP": "VREFP", "RN": "VREFN"}[state]


def state_kind(state):
    return {"IN": "tg", "CM": "tg", "RP": "pfet", "RN": "nfet"}[state]


def has_nmos(kind):
    return SWITCH_MODELS[kind][0] is not None


def has_pmos(kind):
    return SWITCH_MODELS[kind][1] is not None


def taper(load_um, fanout=4.0):
    """Widths (wn, wp) of the inverters that drive load_um of gate from a gate of the logic's size, last first: each
    drives about fanout times its own input, and an even count keeps the polarity."""
    inv_n, inv_p = LOGIC["inv"]
    stages, load = [], load_um
    while load > fanout * (inv_n + inv_p) or len(stages) % 2:
        wn = max(inv_n, load / fanout / (1 + inv_p / inv_n))
        stages.append((round(wn, 2), round(wn * inv_p / inv_n, 2)))
        load = sum(stages[-1])
    return stages


def driver_widths(load_wn, load_wp, fanout=4.0):
    """Widths of the two inverters that drive a switch: the second drives the NMOS gates, the first the PMOS gates
    and the second inverter. Each stage drives about fanout times its own input."""
    inv_n, inv_p = LOGIC["inv"]
    ratio = inv_p / inv_n
    second = max(inv_n, load_wn / fanout / (1 + ratio))
    first = max(inv_n, (load_wp + second * (1 + ratio)) / fanout / (1 + ratio))
    return (round(first, 2), round(first * ratio, 2)), (round(second, 2), round(second * ratio, 2))


def build_plate(side, bit, ladder_bits, widths, sample_bar):
    """Decoding and drivers of one plate. widths maps a state to the (wn, wp) of its switch."""
    plate_name = f"{side}{'S' if bit is None else bit}"
    node = net_name(side, "sample" if bit is None else "bit", bit)
    plate = Plate(plate_name, side, bit, node)
    states = plate_states(bit, ladder_bits)

    # Active-low want of each state
    wants = {}
    if bit is None:
        wants = {"IN": sample_bar, "CM": "SAMPLE"}
    else:
        to_refp, to_refn = reference_inputs(side, bit)
        up_bar, down_bar = f"{plate_name}_UB", f"{plate_name}_DB"
        want_p, want_n, want_c = f"{plate_name}_WP", f"{plate_name}_WN", f"{plate_name}_WC"
        inv_n, inv_p = LOGIC["inv"]
        nand_n, nand_p = LOGIC["nand3"]
        plate.gates += [
            Gate(f"{plate_name}_ub", "inv", (to_refp,), up_bar, inv_n, inv_p),
            Gate(f"{plate_name}_db", "inv", (to_refn,), down_bar, inv_n, inv_p),
            Gate(f"{plate_name}_wp", "nand3", (sample_bar, to_refp, down_bar), want_p, nand_n, nand_p),
            Gate(f"{plate_name}_wn", "nand3", (sample_bar, to_refn, up_bar), want_n, nand_n, nand_p),
        ]

        # A ladder bit rests at VCM while sampling, a sampled bit follows the input
        if bit < ladder_bits:
            plate.gates.append(Gate(f"{plate_name}_wc", "nand2", (want_p, want_n), want_c, *LOGIC["nand2"]))
        else:
            plate.gates.append(Gate(f"{plate_name}_wc", "nand3", (sample_bar, want_p, want_n), want_c, nand_n,
                                    nand_p))
        wants = {"CM": want_c, "RP": want_p, "RN": want_n}
        if "IN" in states:
            wants["IN"] = sample_bar

    # Enable each state only once the others' NMOS gates have fallen, which breaks before it makes. The NOR
    # begins to switch while an input is still well above half the supply, so it sees each NMOS gate through two
    # small inverters, whose output falls only after that gate has crossed their threshold.
    for state in states:
        others = [f"{plate_name}_FB_{other}" for other in states if other != state]
        enable, first, second = (f"{plate_name}_{part}_{state}" for part in ("EN", "D1", "G"))
        plate.gates += [Gate(f"{plate_name}_f1_{state.lower()}", "inv", (second,), f"{plate_name}_F1_{state}",
                             *LOGIC["inv"]),
                        Gate(f"{plate_name}_fb_{state.lower()}", "inv", (f"{plate_name}_F1_{state}",),
                             f"{plate_name}_FB_{state}", *LOGIC["inv"])]
        kind = f"nor{1 + len(others)}"
        plate.gates.append(Gate(f"{plate_name}_en_{state.lower()}", kind, (wants[state], *others), enable,
                                *LOGIC[kind]))
        wn, wp = widths[state]
        kind_of_switch = state_kind(state)
        load_n = wn if has_nmos(kind_of_switch) else 0.0
        load_p = wp if has_pmos(kind_of_switch) else 0.0
        (first_n, first_p), (second_n, second_p) = driver_widths(load_n, load_p)

        # Buffer a large first driver, which the enable's narrow stack cannot drive quickly
        buffers = taper(first_n + first_p)[::-1]
        source = enable
        if len(buffers) > len(BUFFER_PARTS):
            raise ValueError(f"plate {plate_name}: the driver of {state} needs {len(buffers)} buffers, more than "
                             f"{len(BUFFER_PARTS)}")
        for index, (buffer_n, buffer_p) in enumerate(buffers):
            part = BUFFER_PARTS[index]
            buffered = f"{plate_name}_{part.upper()}_{state}"
            plate.gates.append(Gate(f"{plate_name}_{part}_{state.lower()}", "inv", (source,), buffered, buffer_n,
                                    buffer_p))
            source = buffered
        plate.gates += [Gate(f"{plate_name}_d1_{state.lower()}", "inv", (source,), first, first_n, first_p),
                        Gate(f"{plate_name}_g_{state.lower()}", "inv", (first,), second, second_n, second_p)]
        plate.switches.append(Switch(f"{plate_name}_sw_{state.lower()}", kind_of_switch, node,
                                     state_source(side, state), second, first,
                                     wn if load_n else 0.0, wp if load_p else 0.0,
                                     fingers(wn) if load_n else 1, fingers(wp) if load_p else 1))
    return plate


def default_widths(array):
    """Switch widths before the sizing has chosen them: in proportion to each plate's units."""
    widths = {}
    for bit in list(range(array.weighted_bits)) + [None]:
        if bit is None or bit < array.ladder_bits:
            units = 1
        else:
            units = 2 ** (bit - array.ladder_bits)
        scale = max(1.0, units / 8)
        tg = drawable(LEAST_WIDTH * scale * 4)
        widths[bit] = {"IN": (tg, tg), "CM": (tg, tg), "RP": (0.0, drawable(LEAST_WIDTH * scale * 2)),
                       "RN": (drawable(LEAST_WIDTH * scale), 0.0)}
    return widths


def build_bank(array, widths=None, reset_widths=None):
    """widths maps a bit (None for the input unit) to {state: (wn, wp)}; reset_widths maps 'top' and 'ladder' to the
    width of the top-plate reset NMOS and of each device of the ladder-node reset gates."""
    widths = widths or default_widths(array)
    reset_widths = reset_widths or {"top": 8.0, "ladder": LEAST_WIDTH}
    plates, resets, reset_gates, sample_gates = [], [], [], []
    for side in ("P", "N"):
        sample_bar = f"{side}_SB"
        half_plates = [build_plate(side, bit, array.ladder_bits, widths[bit], sample_bar)
                       for bit in list(range(array.weighted_bits - 1, -1, -1)) + [None]]
        plates += half_plates

        # SAMPLE inverted for every plate of the half, through a taper sized by the inputs it drives
        load = sum(gate.wn_um + gate.wp_um for plate in half_plates for gate in plate.gates
                   if sample_bar in gate.inputs)
        stages = taper(load)
        stages = stages + [LOGIC["inv"]] if len(stages) % 2 == 0 else stages
        source = "SAMPLE"
        for index, (stage_n, stage_p) in enumerate(stages[::-1]):
            last = index == len(stages) - 1
            output = sample_bar if last else f"{side}_SB{index + 1}"
            name = f"{side}_sb" if last else f"{side}_sb{index + 1}"
            sample_gates.append(Gate(name, "inv", (source,), output, stage_n, stage_p))
            source = output

        # Top plate and ladder nodes reset to VCM on SAMPLE_TOP, through two inverters so that RG follows it
        reset_bar, reset = f"{side}_RB", f"{side}_RG"
        top, ladder = reset_widths["top"], reset_widths["ladder"]
        (first_n, first_p), (second_n, second_p) = driver_widths(top + array.ladder_bits * ladder,
                                                                 array.ladder_bits * ladder)
        reset_gates += [Gate(f"{side}_rb", "inv", ("SAMPLE_TOP",), reset_bar, first_n, first_p),
                        Gate(f"{side}_rg", "inv", (reset_bar,), reset, second_n, second_p)]
        resets.append(Switch(f"{side}_reset_top", RESET_KINDS["top"], net_name(side, "top"), "VCM", reset, reset_bar,
                             top, 0.0, fingers(top)))
        for node in range(1, array.ladder_bits + 1):
            resets.append(Switch(f"{side}_reset_l{node}", RESET_KINDS["ladder"], net_name(side, "ladder", node), "VCM",
                                 reset, reset_bar, ladder, ladder, fingers(ladder), fingers(ladder)))
    return Bank(array.ladder_bits, plates, resets, reset_gates, sample_gates)


def widths_from_design(design, array):
    """Switch widths from the design's switches table, or the proportional ones where the sizing wrote none."""
    table = design.get("switches")
    if table is None:
        return default_widths(array), None
    widths = {}
    plates = table.get("plates", {})
    for bit in list(range(array.weighted_bits)) + [None]:
        key = "S" if bit is None else str(bit)
        if key not in plates:
            raise ValueError(f"the design's switches table has no plate {key}")
        states = {}
        for state in plate_states(bit, array.ladder_bits):
            pair = plates[key].get(state)
            if (not isinstance(pair, (list, tuple)) or len(pair) != 2
                    or any(isinstance(v, bool) or not isinstance(v, (int, float)) or v < 0 for v in pair)):
                raise ValueError(f"switch {state} of plate {key} = {pair!r} is not a pair of widths")
            states[state] = (float(pair[0]), float(pair[1]))
        widths[bit] = states
    resets = {}
    for name in ("top", "ladder"):
        value = table.get(f"reset_{name}_um")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value < LEAST_WIDTH:
            raise ValueError(f"reset_{name}_um = {value!r} is no width of at least {LEAST_WIDTH} um")
        resets[name] = float(value)
    return widths, resets


def bank_for(design, array):
    return build_bank(array, *widths_from_design(design, array))
