# Settling bench of sar10_cdac
import argparse
import math
import os
import sys
import time
from dataclasses import dataclass

import numpy as np

from drover import settling, timing
from drover.bench import (BITS, CELL, READ_BEFORE_EDGE, BenchError, deck_head, gate_vectors, lsb,
                          plate_switches, print_figures, pwl, pwl_levels, read_measures, read_points, read_waves,
                          ripple_mv, run_ngspice, solver, start, switch_figures, trough)

STEP_NAMES = ["hold"] + [f"bit{bit}" for bit in range(BITS - 1, -1, -1)]

# Sampled differential input of the stepped conversion, as a share of vdd
INPUT_SHARE = 0.3

# Stretch every decision cycle of the stepped conversion so that a step with a time constant of up to 2.7 ns settles
# to 0.005 LSB
STRETCHED_CYCLE = 15e-9

# Hold a full-scale sample of each sign for the first two decision cycles. Full scale is taken at the last code
# transition, 1 LSB inside plus and minus vdd.
DROOP_SIGNS = {"positive": 1, "negative": -1}
DROOP_CYCLES = 2
FULL_SCALE_INSIDE_LSB = 1.0

# Fit the drift over the last of those cycles only, which starts 18.75 ns after the hold step at 5 MS/s, so that the
# hold step's own tail has died out. The slope times both cycles is the droop.
FIT_CYCLES = 1
FIT_POINTS = 10

# The held full-scale sample must lie this close to minus the gain times its input
HELD_TOLERANCE = 0.05

# Use Gear integration: the trapezoidal rule leaves a ringing of about 25 uV on the floating top plates. At ss and
# ss_cold a largest step of 0.15 ns with trtol 7 reads every step's residual within 12 % of a 0.1 ns step with
# trtol 1 (the worst step 7 % high), every weight within 0.0001 LSB and the droop within 0.1 %. A 0.25 ns step reads
# the MSB residual at ss 3.6 times too low with trtol 1 and 8 times too low with trtol 7.
TRAN_STEP = 0.15e-9
TRTOL = 7
OPTIONS = f"method=gear trtol={TRTOL:g}"

# Solve with KLU, which factors the extracted cell's matrix about six times faster than Sparse 1.3
SOLVER_OPTIONS = "klu"

DECK = "settling.sp"
LOG = "settling.log"
WAVES = "waveforms.txt"


def progress(text):
    print(f"settling: {text}", flush=True)


# Timeline

def decisions(input_lsb, bits=BITS):
    """UP (True) or DN of each weighted bit, as a SAR loop on ideal binary weights decides.

    The held top plates sit at -input. A bit goes UP when the differential top-plate voltage is below zero before its
    step, which brings it back toward zero.
    """
    top = -input_lsb
    chosen = {}
    for bit in range(bits - 1, -1, -1):
        chosen[bit] = bool(top < 0)
        top += 2 ** bit if chosen[bit] else -2 ** bit
    return chosen


def full_scale(vdd):
    """Differential input of the full-scale samples, in volts."""
    return vdd - FULL_SCALE_INSIDE_LSB * lsb(vdd)


@dataclass(frozen=True)
class Timeline:
    """The stepped conversion with the table's edges and each decision cycle stretched, then one conversion of each
    droop sign held for DROOP_CYCLES decision cycles of the table.

    In the stepped conversion the hold and every bit step keep their place in their cycle, so the steps lie one
    stretched cycle apart, and UP and DN are cleared one stretched cycle after bit 0. Each later conversion starts
    half a cycle after the edge before it, as the table starts the next conversion after the clear.
    """
    table: timing.Table
    cycle: float = STRETCHED_CYCLE

    @property
    def sample_top_fall(self):
        return self.table.sample_top_fall

    @property
    def hold(self):
        return self.table.sample_fall

    def step(self, bit):
        return self.hold + (BITS - bit) * self.cycle

    @property
    def clear(self):
        return self.step(0) + self.cycle

    @property
    def restart(self):
        return self.clear + self.table.period - self.table.clear

    def steps(self):
        """(name, edge, next edge) of the hold step and of each bit step, bit 8 first."""
        edges = [self.hold] + [self.step(bit) for bit in range(BITS - 1, -1, -1)]
        return list(zip(STEP_NAMES, edges, edges[1:] + [self.clear]))

    @property
    def droop_period(self):
        return self.table.decision(DROOP_CYCLES) + self.table.settle

    def droop_start(self, index):
        return self.restart + index * self.droop_period

    def droop_sample_top_fall(self, index):
        return self.droop_start(index) + self.table.sample_top_fall

    def droop_hold(self, index):
        return self.droop_start(index) + self.table.sample_fall

    def droop_decision(self, index, decision):
        return self.droop_start(index) + self.table.decision(decision)

    def droop_window(self, index):
        """First decision instant and the one DROOP_CYCLES later."""
        return self.droop_decision(index, 0), self.droop_decision(index, DROOP_CYCLES)

    def fit_window(self, index):
        return self.droop_decision(index, DROOP_CYCLES - FIT_CYCLES), self.droop_decision(index, DROOP_CYCLES)

    @property
    def stop(self):
        return self.droop_start(len(DROOP_SIGNS))


def read_times(timeline):
    """Name and time of every read of the differential top-plate voltage, in time order."""
    reads = {"sampled_settled": timeline.hold - READ_BEFORE_EDGE}
    for name, edge, end in timeline.steps():
        reads[f"{name}_early"] = edge + timeline.table.settle
        reads[f"{name}_settled"] = end - READ_BEFORE_EDGE
    for index, name in enumerate(DROOP_SIGNS):
        for decision in range(DROOP_CYCLES + 1):
            reads[f"droop_{name}_decision{decision}"] = timeline.droop_decision(index, decision)
    return reads


def measure_names():
    names = ["sampled_settled"] + [f"{name}_{when}" for name in STEP_NAMES for when in ("early", "settled")]
    names += [f"droop_{name}_decision{decision}" for name in DROOP_SIGNS for decision in range(DROOP_CYCLES + 1)]
    return names + ["vcm_integral"]


def input_levels(timeline, vdd):
    """(time, differential input) changes: the stepped conversion's input, then full scale of each droop sign, each
    set half a settling time before the SAMPLE rise that takes it."""
    changes = [(0.0, INPUT_SHARE * vdd)]
    for index, sign in enumerate(DROOP_SIGNS.values()):
        changes.append((timeline.droop_start(index) - timeline.table.settle / 2, sign * full_scale(vdd)))
    return changes


def controls(timeline, chosen):
    """(time, high) changes of SAMPLE, SAMPLE_TOP and every UP and DN."""
    sample = [(0.0, True), (timeline.hold, False)]
    sample_top = [(0.0, True), (timeline.sample_top_fall, False)]
    for index in range(len(DROOP_SIGNS)):
        sample += [(timeline.droop_start(index), True), (timeline.droop_hold(index), False)]
        sample_top += [(timeline.droop_start(index), True), (timeline.droop_sample_top_fall(index), False)]
    waves = {"sample": sample, "sample_top": sample_top}
    for bit in range(BITS - 1, -1, -1):
        for name, up in ((f"up{bit}", True), (f"dn{bit}", False)):
            if chosen[bit] == up:
                waves[name] = [(0.0, False), (timeline.step(bit), True), (timeline.clear, False)]
            else:
                waves[name] = [(0.0, False)]
    return waves


def deck(ports, ladder, header, netlist, vdd, ripple_mv, table, step=TRAN_STEP, options=OPTIONS):
    """The ngspice deck of the bench, one transient over the stepped conversion and the two droop conversions."""
    timeline = Timeline(table)
    chosen = decisions(INPUT_SHARE * vdd / lsb(vdd))
    vcm = vdd / 2
    vddd = trough(vdd, ripple_mv)
    levels = input_levels(timeline, vdd)
    lines = deck_head("settling bench, written by benches/settling.py", header, netlist, ports,
                      (options, SOLVER_OPTIONS))
    lines += [
        "* Supplies and references, VDDD at its ripple trough",
        f"Vvddd vddd 0 {vddd:.9g}",
        f"Vvrefp vrefp 0 {vdd:.9g}",
        "Vvrefn vrefn 0 0",
        f"Vvcm vcm 0 {vcm:.9g}",
        "",
        "* Input: the stepped conversion's, then full scale of each sign",
        f"Vvinp vinp 0 {pwl_levels([(moment, vcm + level / 2) for moment, level in levels])}",
        f"Vvinn vinn 0 {pwl_levels([(moment, vcm - level / 2) for moment, level in levels])}",
        "",
        "* Controls from the controller on VDDD",
    ]
    for name, changes in controls(timeline, chosen).items():
        lines.append(f"V{name} {name} 0 {pwl(changes, vddd)}")

    reads = read_times(timeline)
    lines += ["", *read_points(reads.values())]

    # Save the top plates, the VCM current and every switch gate
    gates = gate_vectors(plate_switches(ladder))
    lines += ["", ".save v(tp) v(tn) i(vvcm)", *(f".save {vector}" for vector in gates), "",
              f".tran {step:.6g} {timeline.stop:.6g}", "", ".control", "run", "let difference = v(tp) - v(tn)"]
    for name, moment in reads.items():
        lines.append(f"meas tran {name} find difference at={moment:.6g}")
    msb = timeline.step(BITS - 1)
    lines.append(f"meas tran vcm_integral integ i(vvcm) from={msb:.6g} to={msb + table.settle:.6g}")
    lines += ["set wr_vecnames", "set wr_singlescale", f"wrdata {WAVES} difference {' '.join(gates)}",
              "rusage traniter tranpoints trantime loadtime", ".endc", ".end", ""]
    return "\n".join(lines)


# Weights

def weights_and_gain(values, input_volts, chosen):
    """Differential step of each bit (bit 0 first) and the input gain.

    The hold step takes the differential top-plate voltage to -gain * input, so the gain is positive. A bit sent UP
    moves that voltage up and one sent DN moves it down. A step the other way is a fault of the cell.
    """
    hold = values["hold_settled"] - values["sampled_settled"]
    gain = hold / -input_volts
    if not gain > 0:
        raise BenchError(f"the hold step moved the top plates by {hold:.6g} V for an input of {input_volts:.6g} V, so "
                         f"the gain is not positive")
    steps = {}
    before = values["hold_settled"]
    for bit in range(BITS - 1, -1, -1):
        after = values[f"bit{bit}_settled"]
        if (after > before) != chosen[bit]:
            raise BenchError(f"bit {bit} went {'UP' if chosen[bit] else 'DN'} and moved the top plates by "
                             f"{after - before:.6g} V, the wrong way")
        steps[bit] = abs(after - before)
        before = after
    return [steps[bit] for bit in range(BITS)], gain


def weight_figures(weights, gain, vdd):
    """The gain and each weight in LSB at the input."""
    return [("gain", gain)] + [(f"weight_{bit}", weight / (gain * lsb(vdd))) for bit, weight in enumerate(weights)]


# Settling

def residuals(values, gain, vdd):
    """|early minus settled| of the hold step and each bit step, in LSB at the input."""
    return {name: abs(values[f"{name}_early"] - values[f"{name}_settled"]) / (gain * lsb(vdd)) for name in STEP_NAMES}


def settling_tau(times, values, edge, end, before, settled, name="step"):
    """Time constant of a step between edge and end, from the time its residual takes to fall from 0.2 to 0.02 of
    the step (drover.settling, as the sizing predicts it)."""
    size = abs(settled - before)
    if size == 0:
        raise BenchError(f"{name}: the step is zero")
    inside = (times > edge) & (times < end)
    try:
        return settling.decay_time_constant(times[inside], (values[inside] - settled) / size)
    except settling.SettlingError as error:
        raise BenchError(f"{name}: {error}") from None


def settling_figures(values, times, difference, gain, vdd, timeline, ladder):
    """Residual at the table's settling time and time constant of the hold, MSB and first ladder steps, and the
    worst residual of all steps."""
    residual = residuals(values, gain, vdd)
    befores = dict(zip(STEP_NAMES, ["sampled_settled"] + [f"{name}_settled" for name in STEP_NAMES[:-1]]))
    spans = {name: (edge, end) for name, edge, end in timeline.steps()}
    rows = []
    for label, name in (("hold", "hold"), ("msb", f"bit{BITS - 1}"), ("ladder", f"bit{ladder - 1}")):
        edge, end = spans[name]
        tau = settling_tau(times, difference, edge, end, values[befores[name]], values[f"{name}_settled"], name)
        rows += [(f"{label}_tau_ns", tau * 1e9), (f"{label}_residual_lsb", residual[name])]
    rows.append(("settling_lsb", max(residual.values())))
    return rows


# Droop

def drift(times, values, start, end, span):
    """Slope of a least-squares line through the points from start to end, times span."""
    times, values = np.asarray(times, float), np.asarray(values, float)
    inside = (times >= start) & (times <= end)
    if np.count_nonzero(inside) < FIT_POINTS:
        raise BenchError(f"{np.count_nonzero(inside)} time points from {start * 1e9:.6g} to {end * 1e9:.6g} ns, "
                         f"fewer than the {FIT_POINTS} that a drift is fitted to")
    if not np.all(np.isfinite(values[inside])):
        raise BenchError(f"a value from {start * 1e9:.6g} to {end * 1e9:.6g} ns is not finite")
    slope = np.polyfit((times[inside] - start) / (end - start), values[inside], 1)[0]
    return slope * span / (end - start)


def droop_figures(times, difference, gain, vdd, timeline):
    """Droop of each full-scale sample in LSB at the input, positive when the held magnitude shrinks, and the larger
    magnitude of the two as droop_lsb.

    The drift is fitted over the last FIT_CYCLES decision cycles of the window and scaled to the whole window, so the
    hold step's settling tail, which the settling row holds, does not count as droop.
    """
    rows, worst = [], 0.0
    for index, (name, sign) in enumerate(DROOP_SIGNS.items()):
        first, last = timeline.droop_window(index)
        expected = -gain * sign * full_scale(vdd)
        held = float(np.interp(first, times, difference))
        if abs(held / expected - 1) > HELD_TOLERANCE:
            raise BenchError(f"the {name} full-scale sample held {held:.6g} V at its first decision, not within "
                             f"{HELD_TOLERANCE:.0%} of {expected:.6g} V")
        change = drift(times, difference, *timeline.fit_window(index), last - first)
        droop = sign * change / (gain * lsb(vdd))
        rows.append((f"droop_{name}_lsb", droop))
        worst = max(worst, abs(droop))
    return rows + [("droop_lsb", worst)]


def options(arguments):
    """Options of studies, which the sign-off never gives: --step NS sets the largest time step, and --trtol N the
    truncation error tolerance."""
    parser = argparse.ArgumentParser(description="Settling bench of sar10_cdac on the netlist that SIGNOFF_NETLIST "
                                                 "names, at the corner of the SIGNOFF_ variables")
    parser.add_argument("--step", type=float, default=TRAN_STEP * 1e9, metavar="NS",
                        help=f"largest time step (default {TRAN_STEP * 1e9:g} ns)")
    parser.add_argument("--trtol", type=float, default=TRTOL, metavar="N",
                        help=f"truncation error tolerance (default {TRTOL:g})")
    chosen = parser.parse_args(arguments)
    if not math.isfinite(chosen.step) or chosen.step <= 0:
        parser.error("--step must be a positive number of ns")
    if not math.isfinite(chosen.trtol) or chosen.trtol <= 0:
        parser.error("--trtol must be a positive number")
    return chosen


def run(chosen=None, environment=os.environ):
    started = time.monotonic()
    step = TRAN_STEP if chosen is None else chosen.step * 1e-9
    options = OPTIONS if chosen is None else f"method=gear trtol={chosen.trtol:g}"
    run_data = start(environment)
    netlist, header, folder, vdd = run_data.netlist, run_data.header, run_data.folder, run_data.vdd
    ripple = ripple_mv(vdd, environment)
    ports, ladder = list(run_data.ports), run_data.ladder
    table = timing.table(run_data.fs_msps)
    timeline = Timeline(table)
    input_volts = INPUT_SHARE * vdd
    chosen_bits = decisions(input_volts / lsb(vdd))
    progress(f"{CELL} has {BITS - ladder} MSBs and {ladder} ladder bits a half, vdd {vdd:g} V, VDDD "
             f"{trough(vdd, ripple):g} V, {run_data.fs_msps:g} MS/s, corner {run_data.corner}, seed {run_data.seed}")
    progress(f"stepped input {input_volts:g} V; bits 8 to 0 go "
             + " ".join("UP" if chosen_bits[bit] else "DN" for bit in range(BITS - 1, -1, -1)))
    progress(f"full-scale samples of +-{full_scale(vdd):.6g} V held from {timeline.droop_window(0)[0] * 1e9:g} and "
             f"{timeline.droop_window(1)[0] * 1e9:g} ns for {DROOP_CYCLES} decision cycles; largest step "
             f"{step * 1e9:g} ns, {options}, stop at {timeline.stop * 1e9:g} ns")

    # Simulate the stepped conversion and both droop conversions in one transient
    progress(f"running ngspice on {folder / DECK}")
    simulated = time.monotonic()
    text = deck(ports, ladder, header, netlist, vdd, ripple, table, step, options)
    log = run_ngspice(folder, text, DECK, LOG, WAVES)
    switches = plate_switches(ladder)
    try:
        values = read_measures(log, measure_names())
        times, waves = read_waves(folder / WAVES, ["difference", *gate_vectors(switches)])
    except BenchError as error:
        raise BenchError(f"{error}; see {folder / LOG}") from None
    progress(f"ngspice took {time.monotonic() - simulated:.1f} s with {solver(log)}; {len(values)} measures and "
             f"{len(times)} time points read")

    # Weigh the bits and the input
    weights, gain = weights_and_gain(values, input_volts, chosen_bits)
    rows = weight_figures(weights, gain, vdd)

    # Time the settling, hold the full-scale samples, and look at the switches and the VCM charge of the MSB step
    progress("residual at the settling time, LSB: " + ", ".join(
        f"{name} {value:.4g}" for name, value in residuals(values, gain, vdd).items()))
    rows += settling_figures(values, times, waves["difference"], gain, vdd, timeline, ladder)
    rows += droop_figures(times, waves["difference"], gain, vdd, timeline)
    rows += switch_figures(times, waves, switches, trough(vdd, ripple))
    rows.append(("vcm_charge_pc", -values["vcm_integral"] * 1e12))
    print_figures(rows)
    progress(f"{time.monotonic() - started:.1f} s in all")


def main(arguments=None):
    chosen = options(sys.argv[1:] if arguments is None else arguments)
    try:
        run(chosen)
    except (BenchError, ValueError, OSError) as error:
        print(f"settling bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
