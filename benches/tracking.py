# Tracking bench of sar10_cdac
import argparse
import csv
import math
import os
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from drover import bench, timing, tracking
from drover.bench import BITS, CODES, READ_BEFORE_EDGE, BenchError

# One sample ahead of the record, so that the first counted sample starts from a held conversion like the others
LEAD_IN = 1

# Integrate with Gear, as the linearity bench does. The held charge is set while the top-plate switch opens, so
# trtol is 0.25 from 0.5 ns before each SAMPLE_TOP fall to 2 ns after it. Elsewhere it is 20, because the SAMPLE rise
# and fall hold most of the time points and have settled long before the next SAMPLE_TOP fall.
TRAN_STEP = 5e-9
TRTOL = 20
TOP_TRTOL = 0.25
TOP_WINDOW = (0.5e-9, 2e-9)
EDGE = bench.EDGE
SOLVER_OPTIONS = "klu"


@dataclass(frozen=True)
class Accuracy:
    """Largest time step, trtol outside and inside the window around each SAMPLE_TOP fall, and the edge of SAMPLE
    and SAMPLE_TOP, all in seconds."""
    step: float = TRAN_STEP
    trtol: float = TRTOL
    top_trtol: float = TOP_TRTOL
    edge: float = EDGE


DECK = "tracking.sp"
LOG = "tracking.log"
WAVES = "waveforms.txt"
HELD = "held.csv"


def progress(text):
    print(f"tracking: {text}", flush=True)


# Record

@dataclass(frozen=True)
class Record:
    """Edges of the stretched record. Sample 0 is the lead-in, and samples LEAD_IN on are counted. Every sample
    keeps the table's sampling window from the start of its stretched period."""
    table: timing.Table
    samples: int = tracking.RECORD
    sample_delay: float = 0.0

    @property
    def period(self):
        return tracking.stretched_period(self.table.fs_hz)

    @property
    def frequency(self):
        return tracking.input_frequency(self.table.fs_hz)

    @property
    def count(self):
        return LEAD_IN + self.samples

    def start(self, index):
        return index * self.period

    def sample_top_fall(self, index):
        return self.start(index) + self.table.sample_top_fall

    def sample_fall(self, index):
        return self.start(index) + self.table.sample_fall + self.sample_delay

    def read(self, index):
        return self.start(index + 1) - READ_BEFORE_EDGE

    @property
    def counted(self):
        return range(LEAD_IN, self.count)

    @property
    def stop(self):
        return self.start(self.count)

    def phases(self):
        """Input phase of each counted sample at its SAMPLE_TOP fall, from the first counted one, in cycles."""
        first = self.sample_top_fall(LEAD_IN)
        return [(self.frequency * (self.sample_top_fall(index) - first)) % 1.0 for index in self.counted]


def measure_names(record):
    return [f"held_{index - LEAD_IN}" for index in record.counted]


def controls(record):
    """(time, high) changes of SAMPLE and SAMPLE_TOP: both rise at the start of every period."""
    sample, sample_top = [(0.0, True)], [(0.0, True)]
    for index in range(record.count):
        sample.append((record.sample_fall(index), False))
        sample_top.append((record.sample_top_fall(index), False))
        if index + 1 < record.count:
            sample.append((record.start(index + 1), True))
            sample_top.append((record.start(index + 1), True))
    return {"sample": sample, "sample_top": sample_top}


def top_windows(record):
    """(start, end) of the window around the SAMPLE_TOP fall of every sample, the lead-in with them."""
    before, after = TOP_WINDOW
    return [(record.sample_top_fall(index) - before, record.sample_top_fall(index) + after)
            for index in range(record.count)]


def transient(record, accuracy):
    """Control lines that run the transient, pausing at each window's edges to change trtol when the window asks
    for another one."""
    if accuracy.top_trtol == accuracy.trtol:
        return ["run"]
    windows = top_windows(record)
    lines = [f"stop when time = {moment:.12g}" for window in windows for moment in window]
    lines.append("run")
    for _ in windows:
        lines += [f"option trtol={accuracy.top_trtol:g}", "resume", f"option trtol={accuracy.trtol:g}", "resume"]
    return lines


def deck(ports, ladder, header, netlist, vdd, record, peak, accuracy=Accuracy()):
    """The ngspice deck of the bench, one transient over the lead-in and every counted sample."""
    vcm = vdd / 2
    lines = bench.deck_head("tracking bench, written by benches/tracking.py", header, netlist, ports,
                            (f"method=gear trtol={accuracy.trtol:g}", SOLVER_OPTIONS))
    lines += [
        "* Supplies, references and input",
        f"Vvddd vddd 0 {vdd:.9g}",
        f"Vvrefp vrefp 0 {vdd:.9g}",
        "Vvrefn vrefn 0 0",
        f"Vvcm vcm 0 {vcm:.9g}",
        f"Vvinp vinp 0 SIN({vcm:.9g} {peak:.12g} {record.frequency:.15g} 0 0 0)",
        f"Vvinn vinn 0 SIN({vcm:.9g} {-peak:.12g} {record.frequency:.15g} 0 0 0)",
        "",
        "* Controls",
    ]
    for name, changes in controls(record).items():
        lines.append(f"V{name} {name} 0 {bench.pwl(changes, vdd, digits=12, edge=accuracy.edge)}")
    lines += [f"V{name}{bit} {name}{bit} 0 0" for name in ("up", "dn") for bit in range(BITS - 1, -1, -1)]

    # Put a time point at every read, so that no measure is interpolated across a long step
    reads = [record.read(index) for index in record.counted]
    lines += ["", *bench.read_points(reads, digits=12)]

    # Save the top plates and every switch gate
    gates = bench.gate_vectors(bench.plate_switches(ladder))
    lines += ["", ".save v(tp) v(tn)", *(f".save {vector}" for vector in gates), "",
              f".tran {accuracy.step:.6g} {record.stop:.12g}", "", ".control", *transient(record, accuracy),
              "let difference = v(tp) - v(tn)"]
    for name, moment in zip(measure_names(record), reads):
        lines.append(f"meas tran {name} find difference at={moment:.12g}")
    lines += ["set wr_vecnames", "set wr_singlescale", f"wrdata {WAVES} difference {' '.join(gates)}",
              "rusage all", ".endc", ".end", ""]
    return "\n".join(lines)


# Simulation

def run_ngspice(folder, text):
    return bench.run_ngspice(folder, text, DECK, LOG, WAVES)


def read_held(log, record):
    """Held differential top-plate voltage of every counted sample, in record order."""
    values = bench.read_measures(log, measure_names(record))
    return np.array([values[name] for name in measure_names(record)])


def check_pauses(log, record, accuracy):
    """Fail unless ngspice paused at the edge of every window, in order, so that no window ran at the wrong trtol."""
    if accuracy.top_trtol == accuracy.trtol:
        return
    wanted = [moment for window in top_windows(record) for moment in window]
    found = [float(value) for value in re.findall(r"condition met: stop\s+when time = (\S+)", log)]
    if len(found) != len(wanted):
        raise BenchError(f"ngspice paused {len(found)} times, not at the {len(wanted)} edges of the SAMPLE_TOP "
                         "windows")
    for moment, paused in zip(wanted, found):
        if abs(paused - moment) > 1e-5 * moment:
            raise BenchError(f"ngspice paused at {paused:g} s where a window's edge lies at {moment:g} s")


# Figures

def spectrum_figures(phases, held, peak):
    """THD, each harmonic in dBc, the fundamental and the gain to the top plates.

    The held top-plate difference is minus the gain times the sampled input, so the record is negated.
    """
    try:
        result = tracking.spectrum(phases, -np.asarray(held))
    except tracking.TrackingError as error:
        raise BenchError(str(error)) from None
    rows = [("thd_db", result.thd_db)]
    rows += [(f"hd{k}_db", 20 * math.log10(max(level, 1e-150) / result.fundamental))
             for k, level in sorted(result.harmonics.items())]
    rows += [("fundamental_v", result.fundamental), ("gain", result.fundamental / (2 * peak))]
    return rows


def write_held(path, record, held):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["sample", "sample_top_fall_s", "phase", "held_v"])
        for sample, (index, phase, value) in enumerate(zip(record.counted, record.phases(), held)):
            writer.writerow([sample, f"{record.sample_top_fall(index):.12g}", f"{phase:.9f}", f"{value:.9g}"])


def read_held_file(path):
    """(SAMPLE_TOP fall times, held values) of a held.csv."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no held values")
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or rows[0] != ["sample", "sample_top_fall_s", "phase", "held_v"]:
        raise BenchError(f"{path}: not a held-value file")
    times, values = [], []
    for line_number, row in enumerate(rows[1:], 2):
        try:
            if len(row) != 4 or int(row[0]) != line_number - 2:
                raise ValueError
            times.append(float(row[1]))
            values.append(float(row[3]))
        except ValueError:
            raise BenchError(f"{path}: line {line_number} is not a sample") from None
    if not values or not np.all(np.isfinite(values)):
        raise BenchError(f"{path}: no samples, or a value that is not finite")
    return np.array(times), np.array(values)


def held_change(record, held, other_path, gain, vdd):
    """Largest change of a held value against another run of the same record, in LSB at the input, and its
    sample."""
    times, values = read_held_file(other_path)
    own = np.array([record.sample_top_fall(index) for index in record.counted])
    if len(times) != len(own) or not np.allclose(times, own, rtol=0, atol=1e-12):
        raise BenchError(f"{other_path}: its {len(times)} samples do not fall at the times of this record")
    change = np.abs(np.asarray(held) - values) / (gain * 2 * vdd / CODES)
    worst = int(np.argmax(change))
    return float(change[worst]), worst


# Environment

def input_dbfs(environment=os.environ):
    value = bench.signed_number("SIGNOFF_INPUT_DBFS", environment)
    if value > 0:
        raise BenchError(f"SIGNOFF_INPUT_DBFS of {value:g} dBFS is above full scale")
    return value


def options(arguments):
    """Options of studies, which the sign-off never gives: --sample-delay NS lets SAMPLE fall NS later while
    SAMPLE_TOP falls at its normal time, --samples N runs a record of N samples, which gives no spectrum unless N is
    the record's own count, --step, --trtol, --top-trtol and --edge set the accuracy, and --compare FOLDER prints the
    largest change of a held value against the held.csv of another run of the same record, in LSB at the input."""
    parser = argparse.ArgumentParser(description="Tracking bench of sar10_cdac on the netlist that SIGNOFF_NETLIST "
                                                 "names, at the corner of the SIGNOFF_ variables")
    parser.add_argument("--sample-delay", type=float, default=0.0, metavar="NS",
                        help="let SAMPLE fall NS later, and SAMPLE_TOP at its normal time (a study)")
    parser.add_argument("--samples", type=int, default=tracking.RECORD, metavar="N",
                        help=f"counted samples; any other count than {tracking.RECORD} prints no spectrum (a study)")
    parser.add_argument("--step", type=float, default=TRAN_STEP * 1e9, metavar="NS",
                        help=f"largest time step (default {TRAN_STEP * 1e9:g} ns)")
    parser.add_argument("--trtol", type=float, default=TRTOL, metavar="N",
                        help=f"trtol of ngspice outside the windows around SAMPLE_TOP falls (default {TRTOL:g})")
    parser.add_argument("--top-trtol", type=float, default=TOP_TRTOL, metavar="N",
                        help=f"trtol inside the windows around SAMPLE_TOP falls (default {TOP_TRTOL:g})")
    parser.add_argument("--edge", type=float, default=EDGE * 1e12, metavar="PS",
                        help=f"rise and fall time of SAMPLE and SAMPLE_TOP (default {EDGE * 1e12:g} ps)")
    parser.add_argument("--compare", type=Path, metavar="FOLDER",
                        help=f"print the largest change of a held value against the {HELD} of another run")
    chosen = parser.parse_args(arguments)
    if not math.isfinite(chosen.sample_delay) or chosen.sample_delay < 0:
        parser.error("--sample-delay must be a number of ns, zero or more")
    if chosen.samples < 1:
        parser.error("--samples must be at least 1")
    for name in ("step", "trtol", "top_trtol", "edge"):
        value = getattr(chosen, name)
        if not math.isfinite(value) or value <= 0:
            parser.error(f"--{name.replace('_', '-')} must be a positive number")
    chosen.accuracy = Accuracy(chosen.step * 1e-9, chosen.trtol, chosen.top_trtol, chosen.edge * 1e-12)
    return chosen


def run(chosen, environment=os.environ):
    started = time.monotonic()
    run_data = bench.start(environment)
    dbfs = input_dbfs(environment)
    netlist, header, folder, vdd = run_data.netlist, run_data.header, run_data.folder, run_data.vdd
    ports, ladder, fs_msps = list(run_data.ports), run_data.ladder, run_data.fs_msps
    record = Record(timing.table(fs_msps), chosen.samples, chosen.sample_delay * 1e-9)
    peak = tracking.amplitude(vdd, dbfs)
    corner = run_data.corner
    progress(f"vdd {vdd:g} V, {fs_msps:g} MS/s, corner {corner}; input {record.frequency / 1e6:.9g} MHz at "
             f"{dbfs:g} dBFS ({peak:.6g} V a side)")
    progress(f"{record.samples} samples after {LEAD_IN} lead-in, {record.period * 1e9:.4f} ns apart; SAMPLE_TOP "
             f"falls at {record.table.sample_top_fall * 1e9:g} ns and SAMPLE at "
             f"{(record.table.sample_fall + record.sample_delay) * 1e9:g} ns")
    before, after = TOP_WINDOW
    progress(f"largest step {chosen.step:g} ns, trtol {chosen.trtol:g}, and {chosen.top_trtol:g} from "
             f"{before * 1e9:g} ns before each SAMPLE_TOP fall to {after * 1e9:g} ns after it; SAMPLE and SAMPLE_TOP "
             f"edges {chosen.edge:g} ps")

    # Simulate the whole record in one transient
    progress(f"running ngspice on {folder / DECK}")
    simulated = time.monotonic()
    log = run_ngspice(folder, deck(ports, ladder, header, netlist, vdd, record, peak, chosen.accuracy))
    switches = bench.plate_switches(ladder)
    try:
        check_pauses(log, record, chosen.accuracy)
        held = read_held(log, record)
        times, waves = bench.read_waves(folder / WAVES, ["difference", *bench.gate_vectors(switches)])
    except BenchError as error:
        raise BenchError(f"{error}; see {folder / LOG}") from None
    progress(f"ngspice took {time.monotonic() - simulated:.1f} s with {bench.solver(log)}, "
             f"{bench.statistics(log)}; {len(held)} held values and {len(times)} time points read")
    write_held(folder / HELD, record, held)

    # Take the spectrum of a whole record only
    rows = []
    if record.samples == tracking.RECORD:
        rows += spectrum_figures(record.phases(), held, peak)
    else:
        progress(f"a record of {record.samples} samples gives no spectrum")
        rows += [(name, value) for name, value in zip(measure_names(record), held)]

    # Look for two switches of one bottom plate closed together
    rows += bench.switch_figures(times, waves, switches, vdd)

    # Compare the held values with another run
    if chosen.compare is not None:
        gain = dict(rows).get("gain")
        if gain is None:
            raise BenchError("--compare needs the gain, which only a whole record gives")
        change, worst = held_change(record, held, chosen.compare / HELD, gain, vdd)
        progress(f"the largest change against {chosen.compare / HELD} is at sample {worst}")
        rows.append(("held_change_lsb", change))
    bench.print_figures(rows)
    progress(f"{time.monotonic() - started:.1f} s in all")


def main(arguments=None):
    chosen = options(sys.argv[1:] if arguments is None else arguments)
    try:
        run(chosen)
    except (BenchError, tracking.TrackingError, ValueError, OSError) as error:
        print(f"tracking bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
