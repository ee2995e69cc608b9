# Bootstrapped input switch study
import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from drover import devicedata, kit, tracking, voltages

SWITCH = Path(__file__).resolve().parent / "bootstrap" / "boot_switch.spice"
SUBCIRCUIT = "boot_switch"

# Sampling of the study: SAMPLE high 43.75 ns of every 200 ns on VDDD at its trough
PERIOD = 200e-9
WINDOW = 43.75e-9
DELAY = 10e-9
# SAMPLE edges as a logic driver on its line gives them, not the feedthrough of an ideal step
EDGE = 200e-12
FS = 1 / PERIOD
INPUT_DBFS = -0.5

# Load of one half: the sampled plates to VCM through a stand-in for the top-plate switch
LOAD = 5.5e-12
TOP_SWITCH = 300.0

# Input staircase for the voltages and the on-resistance: 9 levels from 0 to vdd, each held for 2 periods and
# moved 50 ns after SAMPLE falls
LEVELS = 9
CYCLES_PER_LEVEL = 2
STEP_AFTER_FALL = 50e-9
STEP_EDGE = 1e-9

# The on-resistance instance holds its drain this far above the input through a sense resistor, which keeps the
# ideal source off the switch's own node; a capacitor on that node keeps the time step from collapsing
OFFSET = 1e-3
SENSE = 10.0
SENSE_CAP = 1e-12

# The main switch counts as off once its gate is this far above its source
OFF_VGS = 0.3

# Gate figures are read from this long after the SAMPLE rise to the fall, and the on-resistance this long before it
SETTLE_ALLOWANCE = 10e-9
READ_BEFORE_FALL = 2e-9
SETTLED_SHARE = 0.9

TRAN_STEP = 0.1e-9

# Tighten reltol, abstol and chgtol: at the defaults the time step collapses on some SAMPLE rises
OPTIONS = "gmin=1e-15 method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-16"
DECK = "bootstrap.sp"
LOG = "bootstrap.log"
NODES = "nodes.txt"
CURRENTS = "currents.txt"
ERROR_WORDS = re.compile(r"error|fatal|abort|failed|too small|singular|no such vector", re.IGNORECASE)

# A failed stepping method that a later one recovers is no error; the operating point of the floating boost
# capacitor is often found only by the transient ramp, the last method ngspice tries
RECOVERED = re.compile(r"^\s*Warning: (Dynamic gmin|True gmin|source) stepping failed\s*$", re.IGNORECASE)
RECOVERY = re.compile(r"^\s*Note: ((True gmin|Source) stepping completed|Transient op finished successfully)\s*$",
                      re.IGNORECASE | re.MULTILINE)

# Parameters of the switch and its devices as written in the subcircuit
PARAMETER = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)")


class BenchError(RuntimeError):
    pass


def progress(text):
    print(f"bootstrap: {text}", flush=True)


def corner_by_name(name):
    for corner in devicedata.corners():
        if corner.name == name:
            return corner
    raise BenchError(f"unknown corner {name!r}")


def levels(vdd):
    return np.linspace(0.0, vdd, LEVELS)


def stop_time():
    return DELAY + LEVELS * CYCLES_PER_LEVEL * PERIOD


def staircase(vdd):
    """PWL of the input staircase, each step taken in the hold phase."""
    points = [(0.0, 0.0)]
    for index, level in enumerate(levels(vdd)[1:], start=1):
        start = DELAY + (index * CYCLES_PER_LEVEL - 1) * PERIOD + WINDOW + STEP_AFTER_FALL
        points += [(start, points[-1][1]), (start + STEP_EDGE, level)]
    return " ".join(f"{time:.6g} {value:.6g}" for time, value in points)


# Deck

def circuit(corner, width, side=None, environment=os.environ):
    vdd = corner.vdd
    trough = devicedata.trough(corner)
    amplitude = tracking.amplitude(vdd, INPUT_DBFS)
    frequency = tracking.input_frequency(FS)
    parameters = f"wmain={width:g}" + (f" wcap={side:g} lcap={side:g}" if side else "")
    lines = [
        f"* Bootstrapped input switch at {corner.name}",
        f".lib {devicedata.library(environment)} {corner.process}",
        f".include {SWITCH}",
        f".temp {corner.temp:g}",
        f".options {OPTIONS}",
        "",
        "* Supplies and SAMPLE",
        f"Vdda vdda 0 {vdd:.6g}",
        f"Vddd vddd 0 {trough:.6g}",
        f"Vcm vcm 0 {vdd / 2:.6g}",
        f"Vsample sample 0 PULSE(0 {trough:.6g} {DELAY - EDGE / 2:.6g} {EDGE:.6g} {EDGE:.6g} "
        f"{WINDOW - EDGE:.6g} {PERIOD:.6g})",
        "",
        "* Sine onto the load",
        f"Vsine insine 0 SIN({vdd / 2:.6g} {amplitude:.6g} {frequency:.8g})",
        f"Xsine insine platesine sample vdda vddd 0 {SUBCIRCUIT} {parameters}",
        f"Csine platesine topsine {LOAD:.6g}",
        f"Rsine topsine vcm {TOP_SWITCH:g}",
        "",
        "* Staircase onto the load",
        f"Vstair instair 0 PWL({staircase(vdd)})",
        f"Xstair instair platestair sample vdda vddd 0 {SUBCIRCUIT} {parameters}",
        f"Cstair platestair topstair {LOAD:.6g}",
        f"Rstair topstair vcm {TOP_SWITCH:g}",
        "",
        "* Staircase with the drain held just above the input",
        f"Xron instair plateron sample vdda vddd 0 {SUBCIRCUIT} {parameters}",
        f"Vron sense instair {OFFSET:g}",
        f"Rron sense plateron {SENSE:g}",
        f"Cron plateron 0 {SENSE_CAP:g}",
        "",
    ]
    return "\n".join(lines)


def deck(corner, width, side=None, environment=os.environ):
    text = circuit(corner, width, side, environment)
    found = voltages.devices(text, SWITCH.parent)
    saved = " ".join(f"v({node})" for node in voltages.nodes(found))
    control = [
        ".control",
        f"tran {TRAN_STEP:g} {stop_time():.6g} 0 {TRAN_STEP:g}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {NODES} {saved}",
        f"wrdata {CURRENTS} i(Vron)",
        ".endc",
        ".end",
        "",
    ]
    return text + "\n".join(control)


def run(corner, width, folder, side=None, environment=os.environ):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / DECK).write_text(deck(corner, width, side, environment))
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    for name in (NODES, CURRENTS):
        (folder / name).unlink(missing_ok=True)
    env = {name: value for name, value in environment.items() if name != "SPICE_USERINIT_DIR"}
    env["OMP_NUM_THREADS"] = "1"
    try:
        result = subprocess.run(["ngspice", "-b", DECK], cwd=folder, env=env, capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError("ngspice not found on the PATH") from None
    log = result.stdout + "\n" + result.stderr
    (folder / LOG).write_text(log)
    recovered = bool(RECOVERY.search(log))
    flagged = [line.strip() for line in log.splitlines()
               if ERROR_WORDS.search(line) and not (recovered and RECOVERED.match(line))]
    if result.returncode != 0 or flagged:
        first = flagged[0] if flagged else "no error line"
        raise BenchError(f"{corner.name}: ngspice exited with {result.returncode} ({first}); see {folder / LOG}")
    for name in (NODES, CURRENTS):
        if not (folder / name).is_file():
            raise BenchError(f"{corner.name}: ngspice wrote no {name}; see {folder / LOG}")


# Figures

def sample_edges(time, sample, high):
    """Times of SAMPLE's rises and falls through half its swing, interpolated."""
    above = sample > high / 2
    crossings = np.nonzero(above[1:] != above[:-1])[0]
    rises, falls = [], []
    for index in crossings:
        t0, t1, v0, v1 = time[index], time[index + 1], sample[index], sample[index + 1]
        instant = t0 + (high / 2 - v0) * (t1 - t0) / (v1 - v0)
        (rises if v1 > v0 else falls).append(instant)
    if not rises or len(rises) != len(falls) or any(fall <= rise for rise, fall in zip(rises, falls)):
        raise BenchError("SAMPLE does not rise and fall in turn")
    return list(zip(rises, falls))


def at(time, values, instant):
    return float(np.interp(instant, time, values))


def gate_figures(time, gate, source, windows):
    """Gate-source voltage over the settled part of each tracking window, and the gate's settling time."""
    held = np.zeros_like(time, dtype=bool)
    settling = []
    finals = []
    for rise, fall in windows:
        held |= (time >= rise + SETTLE_ALLOWANCE) & (time <= fall)
        final = at(time, gate, fall - READ_BEFORE_FALL)
        finals.append(final - at(time, source, fall - READ_BEFORE_FALL))
        inside = np.nonzero((time >= rise) & (time <= fall) & (gate >= SETTLED_SHARE * final))[0]
        if len(inside) == 0:
            raise BenchError(f"the gate never reaches {SETTLED_SHARE:.0%} of its final value after {rise * 1e9:.2f} ns")
        index = inside[0]
        if index > 0 and time[index - 1] >= rise:
            t0, t1, v0, v1 = time[index - 1], time[index], gate[index - 1], gate[index]
            crossing = t0 + (SETTLED_SHARE * final - v0) * (t1 - t0) / (v1 - v0)
        else:
            crossing = time[index]
        settling.append(crossing - rise)
    vgs = (gate - source)[held]
    if len(vgs) == 0:
        raise BenchError("no tracking window is long enough to read the gate")

    # Time each turn-off to the gate's last fall below OFF_VGS over the source before the next rise
    turnoff = []
    overdrive = gate - source
    for index, (rise, fall) in enumerate(windows):
        end = windows[index + 1][0] if index + 1 < len(windows) else time[-1]
        after = np.nonzero((time >= fall) & (time < end))[0]
        above = after[overdrive[after] >= OFF_VGS]
        if len(above) == len(after):
            raise BenchError(f"the main switch does not turn off after {fall * 1e9:.2f} ns")
        turnoff.append((time[above[-1] + 1] if len(above) else time[after[0]]) - fall)
    return {"vgs_min": float(vgs.min()), "vgs_max": float(vgs.max()), "settle_max": max(settling),
            "finals": finals, "turnoff_max": max(turnoff)}


def resistances(columns, currents, windows, vdd):
    """On-resistance at each staircase level, read at the end of the level's last tracking window."""
    result = []
    for index, level in enumerate(levels(vdd)):
        rise, fall = windows[index * CYCLES_PER_LEVEL + CYCLES_PER_LEVEL - 1]
        instant = fall - READ_BEFORE_FALL
        flowing = -at(currents["time"], currents["i(vron)"], instant)
        across = at(columns["time"], columns["plateron"] - columns["instair"], instant)
        if not flowing > 0 or not across > 0:
            raise BenchError(f"no current flows through the closed switch at {level:.3f} V")
        result.append((float(level), across / flowing))
    return result


def sizes(width, side=None):
    """Capacitor value and drawn area and the total device width of the subcircuit at a main-switch width."""
    text = SWITCH.read_text()
    header = next(line for line in text.splitlines() if line.lower().startswith(".subckt"))
    defaults = {name.lower(): float(value) for name, value in PARAMETER.findall(header)}
    defaults["wmain"] = width
    if side:
        defaults["wcap"] = defaults["lcap"] = side
    found = voltages.devices(f"X1 a b c d e 0 {SUBCIRCUIT} wmain={width:g}\n.include {SWITCH}\n", SWITCH.parent)
    total = 0.0
    for line in voltages.expand(text, SWITCH.parent):
        words = line.split()
        if words[0].startswith("x") and voltages.FET.match(voltages.positional(words)[-1]):
            value = dict(PARAMETER.findall(line))["w"].strip("{}")
            total += defaults[value] if value in defaults else float(value)
    kitdata = kit.load()
    wc = defaults["wcap"] + kitdata.mim_dw_um
    lc = defaults["lcap"] + kitdata.mim_dw_um
    return {"cap_f": kitdata.mim_cap_per_um2 * wc * lc, "cap_area_um2": defaults["wcap"] * defaults["lcap"],
            "device_width_um": total, "devices": len(found)}


def figures(corner, width, folder):
    folder = Path(folder)
    columns = voltages.read_data((folder / NODES).read_text())
    currents = voltages.read_data((folder / CURRENTS).read_text())
    time = columns["time"]
    windows = sample_edges(time, columns["sample"], devicedata.trough(corner))
    complete = [(rise, fall) for rise, fall in windows if fall < time[-1]]
    if len(complete) < LEVELS * CYCLES_PER_LEVEL:
        raise BenchError(f"{len(complete)} tracking windows, {LEVELS * CYCLES_PER_LEVEL} expected")
    sine = gate_figures(time, columns["xsine.g"], columns["insine"], complete)
    stair = gate_figures(time, columns["xstair.g"], columns["instair"], complete)
    ron = resistances(columns, currents, complete, corner.vdd)
    pairs = voltages.worst_pairs(voltages.devices((folder / DECK).read_text(), SWITCH.parent), columns, corner.vdd)
    return {"sine": sine, "stair": stair, "ron": ron, "pairs": pairs}


def print_figures(corner, width, found, size):
    vdd = corner.vdd
    lines = [f"corner = {corner.name}", f"vdd = {vdd:g}", f"wmain_um = {width:g}"]
    for part in ("sine", "stair"):
        lines += [f"{part}_vgs_min = {found[part]['vgs_min']:.4f}", f"{part}_vgs_max = {found[part]['vgs_max']:.4f}",
                  f"{part}_vgs_min_share = {found[part]['vgs_min'] / vdd:.4f}",
                  f"{part}_turnoff_ns = {found[part]['turnoff_max'] * 1e9:.3f}"]

    # Time the gate on the staircase only, whose final value does not move with the input
    lines.append(f"stair_gate_settle_ns = {found['stair']['settle_max'] * 1e9:.3f}")
    finals = found["stair"]["finals"][CYCLES_PER_LEVEL - 1::CYCLES_PER_LEVEL]
    for (level, resistance), final in zip(found["ron"], finals):
        lines.append(f"level_{level:.4f} = ron {resistance:.3f} ohm, vgs {final:.4f} V")
    worst = max(found["pairs"], key=lambda pair: pair.volts / pair.limit)
    lines += [f"cap_pf = {size['cap_f'] * 1e12:.4f}", f"cap_area_um2 = {size['cap_area_um2']:.1f}",
              f"device_width_um = {size['device_width_um']:.2f}", f"devices = {size['devices']}",
              f"worst_pair = {worst.device} {'-'.join(worst.terminals)} {worst.volts:.4f} V of {worst.limit:.4f} V",
              f"voltages_pass = {int(all(pair.passed for pair in found['pairs']))}"]
    return "\n".join(lines)


def one(name, width, folder, side=None):
    corner = corner_by_name(name)
    own = Path(folder) / name
    progress(f"{name}: running in {own}")
    run(corner, width, own, side)
    found = figures(corner, width, own)
    text = print_figures(corner, width, found, sizes(width, side))
    table = voltages.report(found["pairs"])
    (own / "figures.txt").write_text(text + "\n\n" + table + "\n")
    progress(f"{name}: done")
    return text, table, all(pair.passed for pair in found["pairs"])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="bootstrap", description="Bootstrapped input switch at every corner.")
    parser.add_argument("--corner", action="append", help="corner name, repeatable; every corner by default")
    parser.add_argument("--wmain", type=float, default=64.0, help="main switch width in um")
    parser.add_argument("--folder", default="runs/bootstrap", help="run folder, one subfolder a corner")
    parser.add_argument("--cap-side", type=float, help="side of the square boost capacitor in um; the "
                        "subcircuit's own by default")
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2), help="ngspice runs at once")
    args = parser.parse_args(argv)
    names = args.corner or [corner.name for corner in devicedata.corners()]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = [pool.submit(one, name, args.wmain, args.folder, args.cap_side) for name in names]
        failed = False
        for name, future in zip(names, futures):
            try:
                text, table, passed = future.result()
            except (BenchError, voltages.VoltageError, devicedata.DeviceDataError) as error:
                print(f"bootstrap: {name}: {error}", file=sys.stderr)
                failed = True
                continue
            print(text)
            print(table)
            print()
            failed |= not passed
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
