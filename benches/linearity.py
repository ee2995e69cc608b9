# Linearity bench of sar10_cdac
import os
import sys
import time
from dataclasses import dataclass

from drover import linearity, settling, timing
from drover.bench import (BITS, CELL, CODES, READ_BEFORE_EDGE, BenchError, deck_head, gate_vectors, number,
                          plate_switches, print_figures, pwl, read_measures, read_points, read_waves, run_ngspice,
                          solver, start, switch_figures)

STEP_NAMES = ["hold"] + [f"bit{bit}" for bit in range(BITS - 1, -1, -1)]

# Sampled differential input, as a share of vdd
INPUT_SHARE = 0.3

# Stretch every decision cycle so that a step with a time constant of up to 2.7 ns settles to 0.005 LSB
STRETCHED_CYCLE = 15e-9

# Run on past the next SAMPLE edge until the largest plates' input switches have closed, 6.5 ns at ss_cold
END_WAIT = 10e-9

# Use Gear integration: the trapezoidal rule leaves a ringing of about 25 uV on the floating top plates. A step of
# 0.25 ns holds the weights within 0.001 LSB of a 0.1 ns step and reads a residual of 9 time constants about 20 % low.
TRAN_STEP = 0.25e-9
OPTIONS = "method=gear trtol=1"

# Solve with KLU, which factors the extracted cell's matrix about six times faster than Sparse 1.3 and moves no
# figure by more than 0.03 %
SOLVER_OPTIONS = "klu"

DECK = "linearity.sp"
LOG = "linearity.log"
WAVES = "waveforms.txt"


def progress(text):
    print(f"linearity: {text}", flush=True)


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


@dataclass(frozen=True)
class Timeline:
    """The table's edges with each decision cycle stretched. The hold and every bit step keep their place in their
    cycle, so the steps lie one stretched cycle apart."""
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
        return self.step(0) + self.table.clear - self.table.bit_step(0)

    @property
    def restart(self):
        return self.clear + self.table.period - self.table.clear

    @property
    def stop(self):
        return self.restart + END_WAIT

    def steps(self):
        """(name, edge, next edge) of the hold step and of each bit step, bit 8 first."""
        edges = [self.hold] + [self.step(bit) for bit in range(BITS - 1, -1, -1)]
        return list(zip(STEP_NAMES, edges, edges[1:] + [self.clear]))


def read_times(timeline):
    """Name and time of every read of the differential top-plate voltage, in time order."""
    reads = {"sampled_settled": timeline.hold - READ_BEFORE_EDGE}
    for name, edge, end in timeline.steps():
        reads[f"{name}_early"] = edge + timeline.table.settle
        reads[f"{name}_settled"] = end - READ_BEFORE_EDGE
    return reads


def measure_names():
    names = ["sampled_settled"] + [f"{name}_{when}" for name in STEP_NAMES for when in ("early", "settled")]
    return names + ["vcm_integral"]


def controls(timeline, chosen):
    """(time, high) changes of SAMPLE, SAMPLE_TOP and every UP and DN."""
    waves = {
        "sample": [(0.0, True), (timeline.hold, False), (timeline.restart, True)],
        "sample_top": [(0.0, True), (timeline.sample_top_fall, False), (timeline.restart, True)],
    }
    for bit in range(BITS - 1, -1, -1):
        for name, up in ((f"up{bit}", True), (f"dn{bit}", False)):
            if chosen[bit] == up:
                waves[name] = [(0.0, False), (timeline.step(bit), True), (timeline.clear, False)]
            else:
                waves[name] = [(0.0, False)]
    return waves


def deck(ports, ladder, header, netlist, vdd, table, input_volts):
    """The ngspice deck of the bench, one transient over the hold step and every bit step."""
    timeline = Timeline(table)
    chosen = decisions(input_volts / (2 * vdd / CODES))
    vcm = vdd / 2
    lines = deck_head("linearity bench, written by benches/linearity.py", header, netlist, ports,
                      (OPTIONS, SOLVER_OPTIONS))
    lines += [
        "* Supplies, references and input",
        f"Vvddd vddd 0 {vdd:.9g}",
        f"Vvrefp vrefp 0 {vdd:.9g}",
        "Vvrefn vrefn 0 0",
        f"Vvcm vcm 0 {vcm:.9g}",
        f"Vvinp vinp 0 {vcm + input_volts / 2:.9g}",
        f"Vvinn vinn 0 {vcm - input_volts / 2:.9g}",
        "",
        "* Controls",
    ]
    for name, changes in controls(timeline, chosen).items():
        lines.append(f"V{name} {name} 0 {pwl(changes, vdd)}")

    reads = read_times(timeline)
    lines += ["", *read_points(reads.values())]

    # Save the top plates, the VCM current and every switch gate
    gates = gate_vectors(plate_switches(ladder))
    lines += ["", ".save v(tp) v(tn) i(vvcm)", *(f".save {vector}" for vector in gates), "",
              f".tran {TRAN_STEP:.6g} {timeline.stop:.6g}", "", ".control", "run", "let difference = v(tp) - v(tn)"]
    for name, moment in reads.items():
        lines.append(f"meas tran {name} find difference at={moment:.6g}")
    msb = timeline.step(BITS - 1)
    lines.append(f"meas tran vcm_integral integ i(vvcm) from={msb:.6g} to={msb + table.settle:.6g}")
    lines += ["set wr_vecnames", "set wr_singlescale", f"wrdata {WAVES} difference {' '.join(gates)}", ".endc",
              ".end", ""]
    return "\n".join(lines)


# Figures

def weights_and_gain(values, input_volts, chosen):
    """Differential step of each bit (bit 0 first) and the input gain.

    The hold step takes the differential top-plate voltage to -gain * input, so the gain is positive. A bit sent UP
    moves that voltage up and one sent DN moves it down. A step the other way is a fault of the cell.
    """
    gain = (values["hold_settled"] - values["sampled_settled"]) / -input_volts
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


def figures(weights, gain, vdd, dnl_limit, inl_limit):
    """Printed figures as (name, value): worst DNL and INL, their verdicts and codes, the gain and each weight."""
    result = linearity.linearity(weights, gain)
    lsb = 2 * vdd / CODES
    rows = [
        ("dnl_lsb", result.dnl_lsb),
        ("inl_lsb", result.inl_lsb),
        ("dnl_pass", int(result.dnl_lsb <= dnl_limit)),
        ("inl_pass", int(result.inl_lsb <= inl_limit)),
        ("dnl_code", result.dnl_code),
        ("inl_code", result.inl_code),
        ("gain", gain),
    ]
    rows += [(f"weight_{bit}", weight / (gain * lsb)) for bit, weight in enumerate(weights)]
    return rows


def residuals(values, gain, vdd):
    """|early minus settled| of the hold step and each bit step, in LSB at the input."""
    lsb = 2 * vdd / CODES
    return {name: abs(values[f"{name}_early"] - values[f"{name}_settled"]) / (gain * lsb) for name in STEP_NAMES}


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


def run(environment=os.environ):
    started = time.monotonic()
    run_data = start(environment)
    dnl_limit = number("SIGNOFF_DNL_LIMIT_LSB", environment)
    inl_limit = number("SIGNOFF_INL_LIMIT_LSB", environment)
    netlist, header, folder, vdd = run_data.netlist, run_data.header, run_data.folder, run_data.vdd
    ports, ladder = list(run_data.ports), run_data.ladder
    table = timing.table(run_data.fs_msps)
    input_volts = INPUT_SHARE * vdd
    chosen = decisions(input_volts / (2 * vdd / CODES))
    progress(f"{CELL} has {BITS - ladder} MSBs and {ladder} ladder bits a half, vdd {vdd:g} V, "
             f"{run_data.fs_msps:g} MS/s, corner {run_data.corner}, seed {run_data.seed}")
    progress(f"input {input_volts:g} V; bits 8 to 0 go "
             + " ".join("UP" if chosen[bit] else "DN" for bit in range(BITS - 1, -1, -1)))

    # Simulate the hold and every bit step in one transient
    progress(f"running ngspice on {folder / DECK}")
    simulated = time.monotonic()
    text = deck(ports, ladder, header, netlist, vdd, table, input_volts)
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
    weights, gain = weights_and_gain(values, input_volts, chosen)
    try:
        rows = figures(weights, gain, vdd, dnl_limit, inl_limit)
    except linearity.LinearityError as error:
        listed = ", ".join(f"{weight:.6g}" for weight in weights)
        raise BenchError(f"{error} (gain {gain:.6g}, bit steps {listed} V)") from None

    # Time the settling, the switches and the charge that the VCM source delivers into the cell
    rows += settling_figures(values, times, waves["difference"], gain, vdd, Timeline(table), ladder)
    rows += switch_figures(times, waves, switches, vdd)
    rows.append(("vcm_charge_pc", -values["vcm_integral"] * 1e12))
    print_figures(rows)
    progress(f"{time.monotonic() - started:.1f} s in all")


def main():
    try:
        run()
    except (BenchError, linearity.LinearityError, OSError) as error:
        print(f"linearity bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
