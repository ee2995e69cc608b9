# Switch characterisation from the kit's models
import math
import os
import re
import shutil
import subprocess
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from drover import simcache

RIPPLE = 0.05
MAX_THREADS = 4
DECK = "devicedata.spice"
LOG = "devicedata.log"
SPICEINIT = ".spiceinit"
SETUP = "set ngbehavior=hsa\nset num_threads=1\n"

# Sweeps
DELTA = 1e-3
RESISTANCE_STEP = 0.005
CAPACITANCE_STEP = 0.05
AC_FREQUENCY = 1e6

# Default drawn diffusion of the kit's xschem symbols for nf = 1, 0.29 um long beside the gate
DIFFUSION_UM = 0.29

# Transients
GATE_RAMP = (20e-12, 120e-12)
GATE_STEP = 1e-12
EDGE = 20e-12
INPUT_START = 200e-12
TIME_STEP = 2e-12
STEPS = 4000

# Size each inverter's window for 30 kohm um, above the switching resistance of either device at any corner, so
# that the output settles before the next edge; the settling is checked as well
WINDOW_OHM_UM = 30e3
WINDOW_TAUS = 6
SETTLED = 0.01

# Read a channel current below 1 fA at the 1 mV offset (over 1e12 ohm) as a switch that does not conduct
CURRENT_FLOOR = 1e-15

ERROR_WORDS = re.compile(r"error|fatal|abort|failed|too small|singular|not found|unknown", re.IGNORECASE)
LINE = re.compile(r"^\s*([a-z]\w*)\s*=\s*(.*?)\s*$", re.IGNORECASE)


class DeviceDataError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def corners():
    return [
        Corner("tt", "tt", 1.8, 27.0),
        Corner("ss", "ss", 1.62, 125.0),
        Corner("ss_cold", "ss", 1.62, -40.0),
        Corner("ff", "ff", 1.98, -40.0),
    ]


def trough(corner):
    """Driver high level with VDDD at its ripple trough."""
    return corner.vdd - RIPPLE


@dataclass(frozen=True)
class Device:
    model: str
    length: float
    polarity: str


DEVICES = {
    "nfet": Device("sky130_fd_pr__nfet_01v8", 0.15, "n"),
    "pfet": Device("sky130_fd_pr__pfet_01v8", 0.15, "p"),
    "nfet_lvt": Device("sky130_fd_pr__nfet_01v8_lvt", 0.15, "n"),
    "pfet_lvt": Device("sky130_fd_pr__pfet_01v8_lvt", 0.35, "p"),
}

KINDS = {
    "nfet": ("nfet",),
    "pfet": ("pfet",),
    "nfet_lvt": ("nfet_lvt",),
    "pfet_lvt": ("pfet_lvt",),
    "tg": ("nfet", "pfet"),
    "tg_lvt": ("nfet_lvt", "pfet_lvt"),
    "boost": ("nfet_lvt",),
}

# Width, extra drain area and extra drain perimeter of the four off devices that separate the parts of a drain's
# capacitance
TERMINAL_VARIANTS = {"base": (1.0, 0.0, 0.0), "width": (2.0, 0.0, 0.0), "area": (1.0, 1.0, 0.0),
                     "perimeter": (1.0, 0.0, 1.0)}


def default_area(width):
    return DIFFUSION_UM * width


def default_perimeter(width):
    return 2 * (width + DIFFUSION_UM)


def library(environment=os.environ):
    if not environment.get("PDK_ROOT"):
        raise DeviceDataError("PDK_ROOT is not set")
    path = Path(environment["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise DeviceDataError(f"{path}: model library not found")
    return path


def check_kind(kind):
    if kind not in KINDS:
        raise DeviceDataError(f"unknown switch kind {kind!r}; known: {', '.join(KINDS)}")
    return KINDS[kind]


def instance(name, drain, gate, source, body, device, width=1.0, area=None, perimeter=None):
    """One kit device; nrd and nrs keep the model's default, as in an extracted netlist."""
    area = default_area(width) if area is None else area
    perimeter = default_perimeter(width) if perimeter is None else perimeter
    return (f"X{name} {drain} {gate} {source} {body} {device.model} w={width:.6g} l={device.length:.6g} "
            f"ad={area:.6g} as={area:.6g} pd={perimeter:.6g} ps={perimeter:.6g}")


def header(corner, environment=os.environ):
    """Title, models and temperature of a deck at a corner.

    gmin drops to 1e-15 S because the default 1e-12 S across each junction biases the channel current of a far-off
    switch by about 5e-16 A at the 1 mV offset.
    """
    return [f"* devicedata at {corner.name}", f".lib {library(environment)} {corner.process}",
            f".temp {corner.temp:g}", ".options gmin=1e-15"]


# Deck

def on_gate(device, kind):
    if device.polarity == "p":
        return "0"
    return "gboost" if kind == "boost" else "gh"


def body(device):
    return "0" if device.polarity == "n" else "vdd"


def resistance_section(gate_high):
    """Every kind between two nodes DELTA apart, centred on the swept node."""
    lines = ["* On-resistance", "Vnode node 0 0", f"Vboost gboost node {gate_high:.6g}"]
    for kind in KINDS:
        lines += [f"Va_{kind} ra_{kind} node {DELTA / 2:g}", f"Vb_{kind} node rb_{kind} {DELTA / 2:g}"]
        for name in KINDS[kind]:
            device = DEVICES[name]
            lines.append(instance(f"r_{kind}_{name}", f"ra_{kind}", on_gate(device, kind), f"rb_{kind}",
                                  body(device), device))
    return lines


def gate_swing(kind, device, corner):
    """Channel level, off and on gate level of one device of a kind."""
    if kind == "nfet":
        channel = 0.0
    elif kind == "pfet":
        channel = corner.vdd
    else:
        channel = corner.vdd / 2
    if device.polarity == "p":
        return channel, corner.vdd, 0.0
    if kind == "boost":
        return channel, 0.0, channel + corner.vdd
    return channel, 0.0, corner.vdd


def gate_section(corner):
    """Every kind's gates ramped from off to on with the channel held at its level."""
    start, stop = GATE_RAMP
    lines = ["* Gate charge"]
    for kind, devices in KINDS.items():
        for name in devices:
            device = DEVICES[name]
            channel, off, on = gate_swing(kind, device, corner)
            label = f"{kind}_{name}"
            lines += [
                f"Vch_{label} ch_{label} 0 {channel:.6g}",
                f"Vg_{label} g_{label} 0 PWL(0 {off:.6g} {start:.6g} {off:.6g} {stop:.6g} {on:.6g})",
                instance(f"g_{label}", f"ch_{label}", f"g_{label}", f"ch_{label}", body(device), device),
            ]
    return lines


def terminal_section():
    """Off devices whose drains follow the swept node and whose sources sit at vdd / 2."""
    lines = ["* Terminal capacitance", "Vcap cnode 0 0"]
    for name, device in DEVICES.items():
        gate = "0" if device.polarity == "n" else "gh"
        for variant, (width, more_area, more_perimeter) in TERMINAL_VARIANTS.items():
            label = f"{name}_{variant}"
            area = default_area(1.0) + more_area
            perimeter = default_perimeter(1.0) + more_perimeter
            lines += [f"Vc_{label} c_{label} cnode 0 AC 1",
                      instance(f"c_{label}", f"c_{label}", gate, "mid", body(device), device, width, area,
                               perimeter)]
    return lines


def inverter_window(inverter):
    wn, wp, load = inverter
    return WINDOW_TAUS * WINDOW_OHM_UM * load / min(wn, wp) + 100e-12


def inverter_section(inverters, gate_high):
    """Each inverter on the driver's supply, its input rising at INPUT_START and falling one window later."""
    lines = ["* Inverters"]
    for index, inverter in enumerate(inverters):
        wn, wp, load = inverter
        rise = INPUT_START
        fall = rise + inverter_window(inverter)
        lines += [
            f"Vin_{index} in_{index} 0 PWL(0 0 {rise:.6g} 0 {rise + EDGE:.6g} {gate_high:.6g} {fall:.6g} "
            f"{gate_high:.6g} {fall + EDGE:.6g} 0)",
            instance(f"n_{index}", f"out_{index}", f"in_{index}", "0", "0", DEVICES["nfet"], wn),
            instance(f"p_{index}", f"out_{index}", f"in_{index}", "gh", "gh", DEVICES["pfet"], wp),
            f"Cload_{index} out_{index} 0 {load:.6g}",
        ]
    return lines


def stop_time(inverters):
    return INPUT_START + 2 * max(inverter_window(inverter) for inverter in inverters) + EDGE


def resistance_grid(corner):
    count = int(round(corner.vdd / RESISTANCE_STEP))
    return np.linspace(0.0, count * RESISTANCE_STEP, count + 1)


def capacitance_grid(corner):
    count = int(round(corner.vdd / CAPACITANCE_STEP))
    return np.linspace(0.0, count * CAPACITANCE_STEP, count + 1)


def deck(corner, gate_high, inverters=(), environment=os.environ):
    """One deck for every figure of a corner: a DC sweep, an AC point at each drain level and one transient."""
    lines = header(corner, environment) + [
        "",
        "* Levels",
        f"Vvdd vdd 0 {corner.vdd:.6g}",
        f"Vgh gh 0 {gate_high:.6g}",
        f"Vmid mid 0 {corner.vdd / 2:.6g}",
        "",
    ]
    lines += resistance_section(gate_high) + [""] + gate_section(corner) + [""] + terminal_section() + [""]
    lines += inverter_section(inverters, gate_high) + [""]

    # Sweep the node and print each kind's channel current, the mean of both ends so that junction currents cancel
    lines += [".control", f"dc Vnode 0 {resistance_grid(corner)[-1]:.6g} {RESISTANCE_STEP:g}",
              "echo node_v = $&v(node)"]
    for kind in KINDS:
        lines += [f"let current = -(i(Va_{kind}) + i(Vb_{kind})) / 2", f"echo current_{kind} = $&current"]

    # Take one AC point at each drain level
    for index, level in enumerate(capacitance_grid(corner)):
        lines += [f"alter Vcap dc = {level:.6g}", f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}"]
        for name in DEVICES:
            for variant in TERMINAL_VARIANTS:
                label = f"{name}_{variant}"
                lines += [f"let cap = -imag(i(Vc_{label})) / (2 * pi * {AC_FREQUENCY:g})",
                          f"echo cap_{label}_{index} = $&cap"]

    # Integrate the gate currents in a short transient of its own, on steps fine against the ramp
    start, stop = GATE_RAMP
    lines.append(f"tran {GATE_STEP:g} {stop + start:.6g} 0 {GATE_STEP:g}")
    for kind, devices in KINDS.items():
        for name in devices:
            lines.append(f"meas tran charge_{kind}_{name} integ i(Vg_{kind}_{name}) from=0 to={stop + start:.6g}")

    # Time the inverters
    if inverters:
        end = stop_time(inverters)
        lines.append(f"tran {TIME_STEP:g} {end:.6g} 0 {max(TIME_STEP, end / STEPS):.6g}")
    half = gate_high / 2
    for index, inverter in enumerate(inverters):
        fall = INPUT_START + inverter_window(inverter)
        lines += [
            f"meas tran rise_{index} trig v(in_{index}) val={half:.6g} rise=1 targ v(out_{index}) val={half:.6g} "
            "fall=1",
            f"meas tran fall_{index} trig v(in_{index}) val={half:.6g} fall=1 targ v(out_{index}) val={half:.6g} "
            "rise=1",
            f"meas tran low_{index} find v(out_{index}) at={fall:.6g}",
            f"meas tran high_{index} find v(out_{index}) at={end - TIME_STEP:.6g}",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def names(corner, inverters=()):
    """Every value that the deck of a corner prints."""
    found = ["node_v"] + [f"current_{kind}" for kind in KINDS]
    found += [f"cap_{name}_{variant}_{index}" for index in range(len(capacitance_grid(corner)))
              for name in DEVICES for variant in TERMINAL_VARIANTS]
    found += [f"charge_{kind}_{name}" for kind, devices in KINDS.items() for name in devices]
    for index in range(len(inverters)):
        found += [f"rise_{index}", f"fall_{index}", f"low_{index}", f"high_{index}"]
    return found


# Simulation

def run_deck(corner, text, wanted, folder=None, environment=os.environ, cache=None):
    """Run one deck in its own folder and read the wanted values; a temporary folder is kept when the run fails.

    With a cache (simcache.DeckCache), a deck that ran before with the same model files is not run again: every
    file of that run is copied into the folder instead. Only a run that succeeded is kept.
    """
    own = folder is None
    folder = Path(tempfile.mkdtemp(prefix=f"devicedata_{corner.name}_")) if own else Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / DECK).write_text(text)
    (folder / SPICEINIT).write_text(SETUP)

    key = None if cache is None else simcache.deck_key(text, folder, SETUP)
    hit = key is not None and cache.restore(key, text, DECK, folder)
    if hit:
        log = (folder / LOG).read_text()
    else:
        before = simcache.snapshot(folder)
        log = run_ngspice(corner, folder, environment, own)
    try:
        values = read_log(log, wanted)
    except DeviceDataError as error:
        raise DeviceDataError(f"{corner.name}: {error}; see {folder / LOG}") from None

    # Keep the deck, its start-up file and every file the run wrote or changed
    if key is not None and not hit:
        after = simcache.snapshot(folder)
        written = {name for name, status in after.items() if before.get(name) != status}
        cache.store(key, text, DECK, folder, written | {DECK, SPICEINIT})
    if own:
        shutil.rmtree(folder, ignore_errors=True)
    return values


def run_ngspice(corner, folder, environment, own):
    """The log of ngspice run on the deck in folder; a run that exits with an error fails."""
    # Drop SPICE_USERINIT_DIR, which would point ngspice at another start-up file
    env = {name: value for name, value in environment.items() if name != "SPICE_USERINIT_DIR"}
    env["OMP_NUM_THREADS"] = "1"
    try:
        result = subprocess.run(["ngspice", "-b", DECK], cwd=folder, env=env, capture_output=True, text=True)
    except FileNotFoundError:
        if own:
            shutil.rmtree(folder, ignore_errors=True)
        raise DeviceDataError(f"{corner.name}: ngspice not found on the PATH") from None

    # Keep stderr apart, since its lines would land inside the long echo lines of a merged stream
    log = result.stdout + "\n" + result.stderr
    (folder / LOG).write_text(log)
    if result.returncode != 0:
        first = next((line.strip() for line in log.splitlines() if ERROR_WORDS.search(line)), "no error line")
        raise DeviceDataError(f"{corner.name}: ngspice exited with {result.returncode} ({first}); "
                              f"see {folder / LOG}")
    return log


def read_log(log, wanted):
    """The numbers of every wanted 'name = value ...' line of an ngspice log.

    An error line (the first that begins with Error is named), a missing, repeated or unreadable value fails. The
    words that meas prints after its value (from=, at=, targ=) are dropped.
    """
    flagged = [line.strip() for line in log.splitlines() if ERROR_WORDS.search(line)]
    if flagged:
        first = next((line for line in flagged if line.lower().startswith("error")), flagged[0])
        raise DeviceDataError(f"ngspice: {first}")
    wanted = {name.lower() for name in wanted}
    values = {}
    for line in log.splitlines():
        match = LINE.match(line)
        if not match or match.group(1).lower() not in wanted:
            continue
        name, text = match.group(1).lower(), match.group(2)
        words = []
        for word in text.split():
            if "=" in word:
                break
            words.append(word)
        if not words:
            raise DeviceDataError(f"{name} has no value")
        try:
            numbers = np.array([float(word) for word in words])
        except ValueError:
            raise DeviceDataError(f"{name} is not a number: {text!r}") from None
        if not np.all(np.isfinite(numbers)):
            raise DeviceDataError(f"{name} is not finite: {text!r}")
        if name in values:
            raise DeviceDataError(f"{name} appears twice in the ngspice log")
        values[name] = numbers
    missing = sorted(wanted - set(values))
    if missing:
        raise DeviceDataError(f"{', '.join(missing[:5])}{' and more' if len(missing) > 5 else ''} missing from "
                              "the ngspice log")
    return values


def pick(values, name, count):
    found = values[name]
    if len(found) != count:
        raise DeviceDataError(f"{name} has {len(found)} values, not {count}")
    return found


def scalar(values, name):
    return float(pick(values, name, 1)[0])


# Figures

def resistances(values, corner):
    """On-resistance of a 1 um switch of each kind on the sweep grid; math.inf where it does not conduct."""
    grid = resistance_grid(corner)
    node = pick(values, "node_v", len(grid))
    if np.max(np.abs(node - grid)) > 1e-6:
        raise DeviceDataError("the swept node does not follow the grid")
    result = {}
    for kind in KINDS:
        current = pick(values, f"current_{kind}", len(grid))
        result[kind] = np.where(current > CURRENT_FLOOR, DELTA / np.maximum(current, CURRENT_FLOOR), math.inf)
    return result


def gate_capacitances(values, corner):
    """Charge that each kind's gates take over their swing, over the swing, per um of each device."""
    result = {}
    for kind, devices in KINDS.items():
        total = 0.0
        for name in devices:
            _, off, on = gate_swing(kind, DEVICES[name], corner)
            total += -scalar(values, f"charge_{kind}_{name}") / (on - off)
        if total <= 0:
            raise DeviceDataError(f"gate capacitance of {kind} is not positive: {total:.4g} F")
        result[kind] = total
    return result


def terminal_parts(values, corner):
    """Constant, per-width, per-area and per-perimeter parts of each device's drain capacitance at each level."""
    count = len(capacitance_grid(corner))
    result = {}
    for name in DEVICES:
        found = {variant: np.array([scalar(values, f"cap_{name}_{variant}_{index}") for index in range(count)])
                 for variant in TERMINAL_VARIANTS}
        if np.any(found["base"] <= 0):
            raise DeviceDataError(f"drain capacitance of {name} is not positive")
        width = found["width"] - found["base"]
        area = found["area"] - found["base"]
        perimeter = found["perimeter"] - found["base"]
        constant = found["base"] - width - default_area(1.0) * area - default_perimeter(1.0) * perimeter
        result[name] = {"constant": constant, "width": width, "area": area, "perimeter": perimeter}
    return result


def delays(values, inverters, gate_high):
    result = []
    for index, (wn, wp, load) in enumerate(inverters):
        rise = scalar(values, f"rise_{index}")
        fall = scalar(values, f"fall_{index}")
        low = scalar(values, f"low_{index}")
        high = scalar(values, f"high_{index}")
        if rise <= 0 or fall <= 0:
            raise DeviceDataError(f"inverter {index} has a delay that is not positive: {rise:.4g} s, {fall:.4g} s")
        if abs(low) > SETTLED * gate_high or abs(high - gate_high) > SETTLED * gate_high:
            raise DeviceDataError(f"inverter {index} did not settle within its window ({low:.4g} V low, "
                                  f"{high:.4g} V high)")
        result.append({"wn": wn, "wp": wp, "load": load, "rise": rise, "fall": fall})
    return result


def plain(array):
    return [None if math.isinf(value) else float(value) for value in array]


def unplain(values):
    return np.array([math.inf if value is None else value for value in values], float)


@dataclass
class CornerData:
    corner: Corner
    gate_high: float
    voltages: np.ndarray
    resistance: dict
    gate_capacitance: dict
    levels: np.ndarray
    terminal: dict
    inverters: list
    seconds: float

    def to_dict(self):
        """Plain figures for JSON; a switch that does not conduct has None as its resistance."""
        return {
            "process": self.corner.process,
            "vdd": self.corner.vdd,
            "temp": self.corner.temp,
            "gate_high": self.gate_high,
            "voltages": plain(self.voltages),
            "on_resistance_ohm_um": {kind: plain(values) for kind, values in self.resistance.items()},
            "gate_capacitance_f_per_um": dict(self.gate_capacitance),
            "terminal_levels": plain(self.levels),
            "terminal_capacitance_f": {name: {part: plain(values) for part, values in parts.items()}
                                       for name, parts in self.terminal.items()},
            "inverters": [dict(entry) for entry in self.inverters],
            "seconds": self.seconds,
        }

    @classmethod
    def from_dict(cls, name, data):
        corner = Corner(name, data["process"], data["vdd"], data["temp"])
        return cls(corner, data["gate_high"], unplain(data["voltages"]),
                   {kind: unplain(values) for kind, values in data["on_resistance_ohm_um"].items()},
                   dict(data["gate_capacitance_f_per_um"]), unplain(data["terminal_levels"]),
                   {device: {part: unplain(values) for part, values in parts.items()}
                    for device, parts in data["terminal_capacitance_f"].items()},
                   [dict(entry) for entry in data["inverters"]], data["seconds"])


def characterise_corner(corner, gate_high, inverters=(), folder=None, environment=os.environ, cache=None):
    started = time.monotonic()
    values = run_deck(corner, deck(corner, gate_high, inverters, environment), names(corner, inverters), folder,
                      environment, cache)
    try:
        return CornerData(corner, gate_high, resistance_grid(corner), resistances(values, corner),
                          gate_capacitances(values, corner), capacitance_grid(corner),
                          terminal_parts(values, corner), delays(values, inverters, gate_high),
                          time.monotonic() - started)
    except DeviceDataError as error:
        raise DeviceDataError(f"{corner.name}: {error}") from None


@dataclass
class Characterisation:
    data: dict = field(default_factory=dict)

    def corner(self, corner):
        name = corner if isinstance(corner, str) else corner.name
        if name not in self.data:
            raise DeviceDataError(f"corner {name} was not characterised; have {', '.join(self.data) or 'none'}")
        return self.data[name]

    @staticmethod
    def check_gate_high(found, gate_high):
        if abs(gate_high - found.gate_high) > 1e-9:
            raise DeviceDataError(f"{found.corner.name} was characterised with gate_high {found.gate_high:g} V, "
                                  f"not {gate_high:g} V")

    def on_resistance(self, corner, kind, voltages, gate_high):
        """On-resistance in ohm of a 1 um switch of a kind passing each voltage, interpolated in log(R).

        The n gates sit at gate_high (the boosted one at the voltage plus gate_high), the p gates at 0 and the
        n-wells at vdd. math.inf marks a switch that does not conduct.
        """
        found = self.corner(corner)
        check_kind(kind)
        self.check_gate_high(found, gate_high)
        voltages = np.atleast_1d(np.asarray(voltages, float))
        grid = found.voltages
        if np.any(voltages < -1e-9) or np.any(voltages > grid[-1] + 1e-9):
            raise DeviceDataError(f"a voltage lies outside 0 to {grid[-1]:g} V at {found.corner.name}")
        position = np.clip(voltages / RESISTANCE_STEP, 0, len(grid) - 1)
        lower = np.clip(np.floor(position + 1e-9), 0, len(grid) - 2).astype(int)
        share = position - lower
        left, right = found.resistance[kind][lower], found.resistance[kind][lower + 1]
        with np.errstate(invalid="ignore"):
            result = np.exp((1 - share) * np.log(left) + share * np.log(right))
        on_left, on_right = share < 1e-9, share > 1 - 1e-9
        result[on_left] = left[on_left]
        result[on_right] = right[on_right]
        return result

    def gate_capacitance(self, corner, kind):
        """Gate capacitance in F per um of each device, the charge over a full gate swing divided by the swing.

        The drivers swing the full rail, so the large-signal charge is used, not a small-signal .ac. The gates swing
        vdd (the boosted one 0 to vdd / 2 + vdd), with the channel at 0 for nfet, at vdd for pfet and at vdd / 2
        for the other kinds.
        """
        check_kind(kind)
        return self.corner(corner).gate_capacitance[kind]

    def terminal_capacitance(self, corner, kind, voltage, width, ad=None, pd=None):
        """Drain capacitance in F, junction and overlap, of an off switch of a kind and width with its drain at
        voltage, its source at vdd / 2 and every other terminal at AC ground (an .ac point at 1 MHz).

        ad (um2) and pd (um, the gate edge included as the kit's models count it) apply to each device of a gate.
        They default to the kit's xschem symbol default for nf = 1, a diffusion 0.29 um long.
        """
        found = self.corner(corner)
        devices = check_kind(kind)
        if width <= 0:
            raise DeviceDataError(f"width must be positive, not {width}")
        area = default_area(width) if ad is None else ad
        perimeter = default_perimeter(width) if pd is None else pd
        if area < 0 or perimeter < width:
            raise DeviceDataError(f"ad {area:g} um2 and pd {perimeter:g} um do not fit a {width:g} um device")
        levels = found.levels
        if voltage < -1e-9 or voltage > levels[-1] + 1e-9:
            raise DeviceDataError(f"voltage {voltage:g} V lies outside 0 to {levels[-1]:g} V")
        total = 0.0
        for name in devices:
            part = {key: float(np.interp(voltage, levels, values)) for key, values in found.terminal[name].items()}
            total += part["constant"] + width * part["width"] + area * part["area"] + perimeter * part["perimeter"]
        return total

    def inverter_delay(self, corner, wn, wp, load_farads, gate_high):
        """Delays (rise, fall) in s of a characterised inverter after its rising and its falling input edge."""
        found = self.corner(corner)
        self.check_gate_high(found, gate_high)
        for entry in found.inverters:
            if (math.isclose(entry["wn"], wn, rel_tol=1e-9) and math.isclose(entry["wp"], wp, rel_tol=1e-9)
                    and math.isclose(entry["load"], load_farads, rel_tol=1e-9)):
                return entry["rise"], entry["fall"]
        raise DeviceDataError(f"inverter wn {wn:g} um, wp {wp:g} um into {load_farads:g} F was not characterised "
                              f"at {found.corner.name}")

    def to_dict(self):
        return {name: found.to_dict() for name, found in self.data.items()}

    @classmethod
    def from_dict(cls, data):
        return cls({name: CornerData.from_dict(name, entry) for name, entry in data.items()})


def characterise(corner_list=None, gate_high_of=trough, inverters=(), folder=None, echo=print,
                 environment=os.environ, cache=None):
    """Characterise every corner in one ngspice run each, at most MAX_THREADS at once.

    inverters lists the (wn, wp, load_farads) to time at every corner. With folder given, each corner's deck and
    log stay in folder/<corner>. With a cache, a corner whose deck ran before is read from it.
    """
    corner_list = corners() if corner_list is None else list(corner_list)
    if not corner_list:
        raise DeviceDataError("no corner to characterise")
    inverters = [tuple(float(value) for value in inverter) for inverter in inverters]
    for wn, wp, load in inverters:
        if wn <= 0 or wp <= 0 or load <= 0:
            raise DeviceDataError(f"inverter wn {wn:g}, wp {wp:g}, load {load:g} must be positive")
    library(environment)

    def one(corner):
        gate_high = gate_high_of(corner)
        echo(f"devicedata: {corner.name} ({corner.process}, {corner.vdd:g} V, {corner.temp:g} C), "
             f"gate high {gate_high:g} V")
        place = None if folder is None else Path(folder) / corner.name
        found = characterise_corner(corner, gate_high, inverters, place, environment, cache)
        echo(f"devicedata: {corner.name} took {found.seconds:.1f} s")
        return found

    with ThreadPoolExecutor(max_workers=min(MAX_THREADS, len(corner_list))) as pool:
        results = list(pool.map(one, corner_list))
    return Characterisation({found.corner.name: found for found in results})
