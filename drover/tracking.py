# Tracking distortion of the sampling front end: the input switches and the top-plate switch into the sampled array
import math
from dataclasses import dataclass

import numpy as np

from drover import devicedata, settling, switchsizing

# The tracking bench drives its input at bin 2047 of 4096, the frequency of the dynamic bench, and stretches the
# sampling period to 11/20 of an input period, so that 20 samples land on 20 evenly spaced phases. A stride of 11,
# prime to 20 and near half of it, keeps successive samples nearly opposite, as they are in the converter near fs/2,
# and keeps the stretched period (220.1 ns at 5 MS/s) at or above the conversion period.
RECORD = 20
STRIDE = 11
INPUT_BIN = 2047 / 4096
STRETCH = STRIDE / RECORD

# Harmonics counted in the THD, and the fewest samples on whose grid the ninth does not fold onto a lower one
HIGHEST_HARMONIC = 9
LEAST_SAMPLES = 2 * HIGHEST_HARMONIC + 2

# A sample's phase may lie this share of a grid step off its grid point
PHASE_TOLERANCE = 1e-3

# Time step of the model's integration over the sampling window
STEP_S = 10e-12


class TrackingError(RuntimeError):
    pass


def input_frequency(fs_hz):
    """The input frequency of the tracking and dynamic benches, just below half the sample rate."""
    if not fs_hz > 0:
        raise TrackingError(f"sample rate {fs_hz!r} Hz is not positive")
    return INPUT_BIN * fs_hz


def stretched_period(fs_hz):
    """The sampling period of the tracking bench: STRIDE/RECORD of an input period."""
    return STRETCH / input_frequency(fs_hz)


def record_phases(count=RECORD):
    """Phase of each sample of the record, in input cycles from the first sample, within one cycle."""
    return [(k * STRIDE % RECORD) / RECORD for k in range(count)]


def amplitude(vdd, dbfs):
    """Peak of each input about VCM: the differential full scale is vdd on either side of zero."""
    return vdd / 2 * 10 ** (dbfs / 20)


def grid_order(phases):
    """The index of each grid point's sample, for phases that cover an evenly spaced grid of their own count once each.

    A record with fewer than LEAST_SAMPLES samples, a phase off the grid, or a grid point met twice or never fails.
    """
    phases = np.asarray(phases, float)
    count = len(phases)
    if count < LEAST_SAMPLES:
        raise TrackingError(f"{count} samples cannot resolve the harmonics up to the {HIGHEST_HARMONIC}th; "
                            f"at least {LEAST_SAMPLES} are needed")
    if not np.all(np.isfinite(phases)):
        raise TrackingError("a phase is not finite")
    position = (phases % 1.0) * count
    points = np.rint(position).astype(int) % count
    off = np.abs(((position - np.rint(position)) + 0.5) % 1.0 - 0.5)
    if np.any(off > PHASE_TOLERANCE):
        worst = int(np.argmax(off))
        raise TrackingError(f"sample {worst} lies {off[worst]:.3g} of a step off the {count}-point phase grid")
    order = np.full(count, -1)
    for sample, point in enumerate(points):
        if order[point] >= 0:
            raise TrackingError(f"samples {order[point]} and {sample} fall on the same phase {point}/{count}, so "
                                "the record leaves a phase of the grid empty")
        order[point] = sample
    return order


@dataclass
class Spectrum:
    """Harmonics of a record: the peak amplitude of the fundamental and of harmonics 2 to 9, and the THD."""
    fundamental: float
    harmonics: dict
    thd_db: float


def spectrum(phases, values):
    """THD of a record sampled at the given input phases (in cycles), from its harmonics 2 to 9."""
    values = np.asarray(values, float)
    if len(values) != len(phases):
        raise TrackingError(f"{len(values)} values for {len(phases)} phases")
    if not np.all(np.isfinite(values)):
        raise TrackingError("a sampled value is not finite")
    order = grid_order(phases)
    count = len(values)
    bins = np.fft.rfft(values[order]) / count
    peaks = 2 * np.abs(bins)
    fundamental = float(peaks[1])
    if not fundamental > 0 or fundamental < 1e3 * np.finfo(float).eps * np.max(np.abs(values)):
        raise TrackingError("the record holds no fundamental")
    harmonics = {k: float(peaks[k]) for k in range(2, HIGHEST_HARMONIC + 1)}
    power = sum(level ** 2 for level in harmonics.values())
    thd = 10 * math.log10(max(power, 1e-300) / fundamental ** 2)
    return Spectrum(fundamental, harmonics, thd)


# The model

@dataclass(frozen=True)
class Switch:
    """A closed switch during sampling: the node it drives, the kind of devicedata it is, the width of each device in
    um, and whether it passes the input or VCM."""
    net: str
    kind: str
    width: float
    passes_input: bool


@dataclass
class Half:
    side: str
    rc: settling.RC
    switches: list
    floating: list

    @property
    def sign(self):
        return 1.0 if self.side == "P" else -1.0


def half_front(array, half, network, input_kind, input_widths, cm, top, ladder, extra=None):
    """One half during sampling: every sampled plate on its input switch, the ladder plates on their VCM switches,
    and the top plate and the ladder nodes on their reset gates.

    input_widths gives each sampled plate's input-switch width (bit -> um, None for the input unit), cm is
    (kind, bit -> width) of the ladder plates' VCM switches, and top and ladder are (kind, width) of the reset gates.
    extra adds capacitance to ground at any node.
    """
    switches = []
    for bit in switchsizing.plate_bits(array):
        net = switchsizing.plate_net(half, bit)
        if bit is None or bit >= array.ladder_bits:
            switches.append(Switch(net, input_kind, input_widths[bit], True))
        else:
            switches.append(Switch(net, cm[0], cm[1][bit], False))
    switches.append(Switch(half.net("top"), top[0], top[1], False))
    for node in range(1, array.ladder_bits + 1):
        switches.append(Switch(half.net("ladder", node), ladder[0], ladder[1], False))
    resistances = {switch.net: 1.0 for switch in switches}
    rc = settling.rc_network(network, resistances, extra)
    return Half(half.side, rc, switches, list(network.floating))


def resistance_of(data, corner, gate_high):
    """On-resistance in ohm of a switch of a kind and width at each channel voltage."""
    def ohms(kind, width, channel):
        return data.on_resistance(corner.name, kind, channel, gate_high) / width
    return ohms


def channel_level(kind, node, source):
    """The level at which a switch's on-resistance is read. A lone NMOS conducts as its lower terminal sets it, so
    that a top plate kicked far above VCM as the plates leave VCM is still pulled down. A gate of two devices takes
    the mean of its terminals."""
    if kind in SINGLE_NMOS:
        return np.minimum(node, source)
    return (node + source) / 2


def held_values(front, ohms, vdd, peak, frequency, phases, window, step=STEP_S):
    """Held top-plate deviation from VCM of one half for a sample whose top-plate switch opens at each phase.

    The plates start at VCM and the floating nodes at VCM when the switches close, window before the top-plate switch
    opens. The charge of the floating nodes is frozen when it opens, and the held value is the top plate's deviation
    once every plate is back at VCM.
    """
    rc = front.rc
    nodes = rc.nodes
    count = len(phases)
    size = len(nodes)
    index = {net: k for k, net in enumerate(nodes)}
    order = [index[switch.net] for switch in front.switches]
    inputs = np.array([switch.passes_input for switch in front.switches])
    kinds = sorted({switch.kind for switch in front.switches})
    by_kind = {kind: [k for k, switch in enumerate(front.switches) if switch.kind == kind] for kind in kinds}
    widths = np.array([switch.width for switch in front.switches])
    vcm = vdd / 2
    steps = max(int(math.ceil(window / step)), 2)
    h = window / steps
    phases = np.asarray(phases, float)

    def sources(t):
        # Input deviation from VCM at time t after the switches close, for every phase
        angle = 2 * math.pi * (phases + frequency * (t - window))
        value = front.sign * peak * np.sin(angle)
        return np.where(inputs[None, :], value[:, None], 0.0)

    def conductance(x, src):
        node, source = vcm + x[:, order], vcm + src
        g = np.empty((count, len(order)))
        for kind, members in by_kind.items():
            values = np.clip(channel_level(kind, node[:, members], source[:, members]), 0.0, vdd)
            resist = ohms(kind, 1.0, values.ravel()).reshape(values.shape)
            g[:, members] = widths[members] / resist
        if not np.all(np.isfinite(g)) or np.any(g <= 0):
            raise TrackingError(f"a switch of the {front.side} half does not conduct")
        return g

    def step_to(x_now, x_before, t_next, first):
        src = sources(t_next)
        guess = x_now if first else 2 * x_now - x_before
        g = conductance(guess, src)
        full = np.zeros((count, size))
        drive = np.zeros((count, size))
        full[:, order] = g
        drive[:, order] = g * src
        if first:
            left = rc.capacitance[None, :, :] / h
            right = (rc.capacitance @ x_now.T).T / h
        else:
            left = 1.5 * rc.capacitance[None, :, :] / h
            right = (rc.capacitance @ (2 * x_now - 0.5 * x_before).T).T / h
        left = left + np.einsum("pk,kj->pkj", full, np.eye(size))
        return np.linalg.solve(left, (right + drive)[:, :, None])[:, :, 0]

    x_before = np.zeros((count, size))
    x_now = step_to(x_before, x_before, h, True)
    for n in range(2, steps + 1):
        x_now, x_before = step_to(x_now, x_before, n * h, False), x_now

    # Freeze the floating nodes' charge and return the plates to VCM
    floating = [index[net] for net in front.floating]
    charge = (rc.capacitance @ x_now.T).T[:, floating]
    held = np.linalg.solve(rc.capacitance[np.ix_(floating, floating)], charge.T).T
    return held[:, 0]


def predicted(fronts, ohms, vdd, dbfs, fs_hz, window, phases=None, step=STEP_S):
    """THD of the differential held top-plate value over the record's phases, with the held values."""
    phases = record_phases() if phases is None else phases
    frequency = input_frequency(fs_hz)
    peak = amplitude(vdd, dbfs)
    held = {front.side: held_values(front, ohms, vdd, peak, frequency, phases, window, step) for front in fronts}
    difference = held["P"] - held["N"]
    return spectrum(phases, -difference), difference


# Choice of the input switch

# Kinds of input switch tried, and the kinds of the top-plate and ladder reset gates
CANDIDATES = ("tg", "tg_lvt", "boost")
TOP_KIND = switchsizing.RESET_KINDS["top"]
LADDER_KIND = switchsizing.RESET_KINDS["ladder"]

# Kinds that are one NMOS with its gate at VDDD
SINGLE_NMOS = ("nfet", "nfet_lvt")

# Width of a one-unit plate's input switch tried, by a factor of 2^(1/4) a step
UNIT_WIDTHS = tuple(0.125 * 2 ** (step / 4) for step in range(33))

# The top-plate switch's own distortion is reported with a wide bootstrapped input switch
REFERENCE_INPUT = ("boost", 2.0)

# Model's integration step for the sizing; 5 ps to 40 ps move no THD by more than 0.01 dB
SIZING_STEP_S = 40e-12


@dataclass
class Setup:
    """What the model needs of the array and its switches, apart from the input switch and the top-plate width."""
    array: object
    networks: dict
    data: object
    cm_kind: str
    cm_widths: dict
    ladder_width: float
    vdd: float
    dbfs: float
    fs_hz: float
    window: float
    drive: str = "trough"

    def gate_high(self, corner):
        """The drivers' high level: VDDD at its ripple trough for the design, or at the corner's vdd as the
        benches drive it."""
        if self.drive == "trough":
            return devicedata.trough(corner)
        if self.drive == "vdd":
            return corner.vdd
        raise TrackingError(f"unknown gate drive {self.drive!r}")

    def plate_widths(self, unit_width):
        """Drawn width of each sampled plate's input switch for a one-unit width."""
        return {bit: switchsizing.grid(switchsizing.plate_units(self.array, bit) * unit_width)
                for bit in switchsizing.plate_bits(self.array) if bit is None or bit >= self.array.ladder_bits}

    def fronts(self, input_kind, plate_widths, top_width):
        """Both halves with input switches of a kind and width (bit -> um) and a top-plate switch of top_width. The
        input switches' own junction and overlap capacitance loads their plates."""
        fronts = []
        for half in self.array.halves:
            extra = {switchsizing.plate_net(half, bit): self.data.terminal_capacitance("tt", input_kind,
                                                                                      self.vdd / 2, width)
                     for bit, width in plate_widths.items()}
            fronts.append(half_front(self.array, half, self.networks[half.side], input_kind,
                                     plate_widths, (self.cm_kind, self.cm_widths), (TOP_KIND, top_width),
                                     (LADDER_KIND, self.ladder_width), extra))
        return fronts


def corner_thd(job):
    """THD at one corner of input switches of a kind and width (bit -> um) with a top-plate switch of top_width."""
    setup, corner, input_kind, plate_widths, top_width = job
    ohms = resistance_of(setup.data, corner, setup.gate_high(corner))
    found, _ = predicted(setup.fronts(input_kind, plate_widths, top_width), ohms, corner.vdd, setup.dbfs,
                         setup.fs_hz, setup.window, step=SIZING_STEP_S)
    return found.thd_db


@dataclass
class Candidate:
    kind: str
    unit_width: float | None
    thd_db: dict
    gate_area_um2: float | None
    meets: bool


def gate_area(kind, plate_widths):
    """Gate area of one half's input switches, every device of the kind counted."""
    length = sum(devicedata.DEVICES[name].length for name in devicedata.KINDS[kind])
    return sum(plate_widths.values()) * length


def choose(setup, corners, top_width, target_db, mapper=map, echo=print):
    """Size every candidate input switch to the target at every corner, with the top-plate switch as drawn, and
    choose the one of least gate area.

    Returns the top-plate switch's own THD at each corner (with a wide bootstrapped input switch), the candidates,
    the chosen one (None when none meets the target) and the nearest, whose worst corner is the best at its widest.
    """
    def thd(kind, unit_width):
        jobs = [(setup, corner, kind, setup.plate_widths(unit_width), top_width) for corner in corners]
        return dict(zip((corner.name for corner in corners), mapper(corner_thd, jobs)))

    top_alone = thd(*REFERENCE_INPUT)
    echo(f"drover size: the top-plate switch of {top_width:.2f} um alone gives {max(top_alone.values()):.1f} dBc at "
         "its worst corner")

    # Size each candidate by bisection over the widths, whose distortion falls as they widen
    candidates = []
    widest = {}
    for kind in CANDIDATES:
        widest[kind] = thd(kind, UNIT_WIDTHS[-1])
        if max(widest[kind].values()) > target_db:
            candidates.append(Candidate(kind, None, widest[kind], None, False))
            echo(f"drover size: {kind} input switch misses {target_db:g} dBc even at {UNIT_WIDTHS[-1]:.1f} um a "
                 f"unit (worst {max(widest[kind].values()):.1f} dBc)")
            continue
        low, high, best = -1, len(UNIT_WIDTHS) - 1, widest[kind]
        while high - low > 1:
            middle = (low + high) // 2
            figures = thd(kind, UNIT_WIDTHS[middle])
            if max(figures.values()) <= target_db:
                high, best = middle, figures
            else:
                low = middle
        width = UNIT_WIDTHS[high]
        candidates.append(Candidate(kind, width, best, gate_area(kind, setup.plate_widths(width)), True))
        echo(f"drover size: {kind} input switch of {width:.3f} um a unit meets {target_db:g} dBc (worst "
             f"{max(best.values()):.1f} dBc)")
    met = [candidate for candidate in candidates if candidate.meets]
    chosen = min(met, key=lambda candidate: candidate.gate_area_um2) if met else None
    nearest = min(CANDIDATES, key=lambda kind: max(widest[kind].values()))
    return top_alone, candidates, chosen, nearest


def drawn_thd(setup, corners, kind, plate_widths, top_width, mapper=map):
    """THD at every corner of the input switches as drawn."""
    jobs = [(setup, corner, kind, plate_widths, top_width) for corner in corners]
    return dict(zip((corner.name for corner in corners), mapper(corner_thd, jobs)))
