# Settling bench on the cell with its switches
import importlib.util
import math
import re
import time
from pathlib import Path

import numpy as np
import pytest

from drover import bench as runner
from drover import kit as kitdata
from drover import linearity, structure, timing

REPO = Path(__file__).resolve().parent.parent
CASES = REPO / "tests" / "cases"
SCRIPT = "benches/settling.py"
VDD = 1.8
LSB = 2 * VDD / 1024
NS = 1e-9
FIGURES = (["gain"] + [f"weight_{bit}" for bit in range(9)]
           + ["hold_tau_ns", "hold_residual_lsb", "msb_tau_ns", "msb_residual_lsb", "ladder_tau_ns",
              "ladder_residual_lsb", "settling_lsb", "droop_positive_lsb", "droop_negative_lsb", "droop_lsb",
              "overlap_count", "overlap_ps", "break_ps", "vcm_charge_pc"])


def load_bench():
    spec = importlib.util.spec_from_file_location("settling_bench", REPO / SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = load_bench()


def environment(folder, netlist_path, header, **changes):
    values = {
        "SIGNOFF_NETLIST": str(netlist_path),
        "SIGNOFF_HEADER": str(header),
        "SIGNOFF_DIR": str(folder),
        "SIGNOFF_VDD": str(VDD),
        "SIGNOFF_CORNER": "tt",
        "SIGNOFF_FS_MSPS": "5",
        "SIGNOFF_RIPPLE_MV": "50",
    }
    values.update(changes)
    return {name: value for name, value in values.items() if value is not None}


def edited(schematic, folder, *changes):
    """A copy of the schematic netlist with whole-word replacements."""
    text = schematic.read_text()
    for old, new in changes:
        text = re.sub(rf"(?<![\w\[\]]){re.escape(old)}(?![\w\[\]])", new, text)
    path = folder / "edited.spice"
    path.write_text(text)
    return path


# Decisions

@pytest.mark.parametrize("input_lsb, expected", [
    (153.6, "1 0 1 0 0 1 1 0 0"),   # -153.6 +256 102.4 -128 -25.6 +64 38.4 -32 6.4 -16 -9.6 +8 -1.6 +4 2.4 -2 0.4 -1
    (-300.0, "0 0 1 1 0 1 0 0 1"),  # 300 -256 44 -128 -84 +64 -20 +32 12 -16 -4 +8 4 -4 0 -2 -2 +1
    (0.0, "0 1 1 1 1 1 1 1 1"),     # 0 is not below zero, so bit 8 goes DN and every later bit UP
])
def test_decisions_against_a_hand_sar(input_lsb, expected):
    chosen = bench.decisions(input_lsb)
    found = " ".join("1" if chosen[bit] else "0" for bit in range(8, -1, -1))
    print(f"input {input_lsb} LSB: {found}")
    assert found == expected


def test_decisions_agree_with_the_behavioural_loop():
    print("the code bits 9 to 1 of the loop on ideal weights are the decisions of weighted bits 8 to 0")
    inputs = np.random.default_rng(3).uniform(-511, 511, 200)
    codes = linearity.convert(inputs * LSB, linearity.ideal_weights(9, 1.0, LSB), 1.0)
    for value, code in zip(inputs, codes):
        chosen = bench.decisions(value)
        assert [chosen[bit] for bit in range(9)] == [bool(code >> (bit + 1) & 1) for bit in range(9)]


# Timeline and deck

@pytest.mark.parametrize("fs_msps", [5, 10])
def test_timeline_keeps_the_table_and_stretches_each_cycle(fs_msps):
    table = timing.table(fs_msps)
    timeline = bench.Timeline(table)
    cycle = bench.STRETCHED_CYCLE
    print(f"{fs_msps} MS/s: hold at {timeline.hold / NS:.3f} ns, bit 0 at {timeline.step(0) / NS:.3f} ns, "
          f"stop at {timeline.stop / NS:.3f} ns")
    assert timeline.sample_top_fall == table.sample_top_fall
    assert timeline.hold == table.sample_fall
    assert timeline.step(8) - timeline.hold == pytest.approx(cycle)
    assert [timeline.step(bit) - timeline.step(bit + 1) for bit in range(8)] == pytest.approx([cycle] * 8)
    assert timeline.clear - timeline.step(0) == pytest.approx(cycle)
    assert timeline.restart - timeline.clear == pytest.approx(table.period - table.clear)
    assert timeline.restart - timeline.clear == pytest.approx(table.settle)

    # Every step is read at the table's settling time, and once more just before the next edge
    reads = bench.read_times(timeline)
    for name, edge, end in timeline.steps():
        assert reads[f"{name}_early"] == pytest.approx(edge + table.settle)
        assert end - runner.READ_BEFORE_EDGE > edge + table.settle
    assert list(reads.values()) == sorted(reads.values())
    assert sorted(reads) == sorted(bench.measure_names()[:-1])


@pytest.mark.parametrize("fs_msps", [5, 10])
def test_droop_conversions_follow_the_table(fs_msps):
    table = timing.table(fs_msps)
    timeline = bench.Timeline(table)
    clock = 1 / (16 * fs_msps * 1e6)
    for index in range(2):
        start = timeline.droop_start(index)
        first, last = timeline.droop_window(index)
        fit_start, fit_end = timeline.fit_window(index)
        print(f"{fs_msps} MS/s, droop {index}: start {start / NS:.3f} ns, window {first / NS:.3f} to "
              f"{last / NS:.3f} ns, fit from {fit_start / NS:.3f} ns")

        # Sampling, hold and the first decision keep the table's place in their conversion
        assert timeline.droop_sample_top_fall(index) - start == pytest.approx(3 * clock)
        assert timeline.droop_hold(index) - start == pytest.approx(3.5 * clock)
        assert first - start == pytest.approx(4 * clock)

        # The window is two decision cycles, 25 ns at 5 MS/s, and the fit takes its second cycle
        assert last - first == pytest.approx(2 * clock)
        assert (fit_start, fit_end) == (pytest.approx(first + clock), last)
        assert fit_start - timeline.droop_hold(index) == pytest.approx(1.5 * clock)
    assert timeline.droop_start(0) == timeline.restart
    assert timeline.droop_start(1) == pytest.approx(timeline.droop_window(0)[1] + clock / 2)
    assert timeline.stop == pytest.approx(timeline.droop_window(1)[1] + clock / 2)
    if fs_msps == 5:
        assert timeline.droop_window(0)[1] - timeline.droop_window(0)[0] == pytest.approx(25 * NS)


def pwl_points(text):
    numbers = [float(value) for value in re.search(r"PWL\((.*)\)", text).group(1).split()]
    return list(zip(numbers[::2], numbers[1::2]))


def pwl_edges(text):
    """Times at which a PWL source changes level, and its levels."""
    points = pwl_points(text)
    return [t for (t, v), (_, w) in zip(points, points[1:]) if v != w], [v for _, v in points]


def level_at(text, moment):
    times, values = zip(*pwl_points(text))
    return float(np.interp(moment, times, values))


def write_deck(folder, schematic, ripple_mv=50.0, vdd=VDD, fs_msps=5):
    ports = runner.read_ports(schematic)
    table = timing.table(fs_msps)
    return bench.Timeline(table), bench.deck(ports, 2, folder / "header.spice", schematic, vdd, ripple_mv, table)


def source_lines(text):
    return {name: line for name, line in re.findall(r"^V(\w+) (\w+ 0 .*)$", text, re.MULTILINE)}


def test_deck_drives_the_ports_from_sources_and_follows_the_table(tmp_path, schematic):
    timeline, text = write_deck(tmp_path, schematic)
    sources = dict(re.findall(r"^V(\w+) (\w+) 0 ", text, re.MULTILINE))

    # Every port but the top plates and VSS is on a bench source, VSS on ground, and nothing else touches the cell
    ports = runner.read_ports(schematic)
    instance = re.search(r"^Xdut (.*) sar10_cdac$", text, re.MULTILINE).group(1).split()
    assert instance == [runner.bench_net(port) for port in ports]
    assert sorted(set(instance) - {"0", "tp", "tn"}) == sorted(set(sources.values()) - {"read"})
    assert len(sources) == len(set(sources.values()))
    netlist_part = text.split(".control")[0].splitlines()
    elements = [line for line in netlist_part if line[:1].isalpha() and not line.startswith(("V", "Xdut"))]
    assert elements == ["Rread read 0 1"]
    assert "rshunt" not in text.lower()

    # Edges of SAMPLE, SAMPLE_TOP and the bits, every control on VDDD's trough
    line = {name: next(l for l in text.splitlines() if l.startswith(f"V{name} ")) for name in sources}
    trough = VDD - 0.05
    edges, levels = pwl_edges(line["sample_top"])
    assert edges == pytest.approx([timeline.sample_top_fall, timeline.droop_start(0),
                                   timeline.droop_sample_top_fall(0), timeline.droop_start(1),
                                   timeline.droop_sample_top_fall(1)])
    assert levels[0] == pytest.approx(trough)
    edges, levels = pwl_edges(line["sample"])
    assert edges == pytest.approx([timeline.hold, timeline.droop_start(0), timeline.droop_hold(0),
                                   timeline.droop_start(1), timeline.droop_hold(1)])
    assert sorted(set(levels)) == [0.0, pytest.approx(trough)]
    chosen = bench.decisions(0.3 * 512)
    for bit in range(9):
        raised, held = (f"up{bit}", f"dn{bit}") if chosen[bit] else (f"dn{bit}", f"up{bit}")
        edges, levels = pwl_edges(line[raised])
        assert edges == pytest.approx([timeline.step(bit), timeline.clear])
        assert max(levels) == pytest.approx(trough)
        assert pwl_edges(line[held])[0] == []

    # The accuracy options come first, then the solver
    assert re.findall(r"^\.options (.*)$", text, re.MULTILINE) == ["method=gear trtol=7", "klu"]
    assert re.search(r"^\.tran (\S+) (\S+)$", text, re.MULTILINE).groups() == ("1.5e-10", f"{timeline.stop:.6g}")

    # Every gate is saved and written, and every read time is a breakpoint
    gates = runner.gate_vectors(runner.plate_switches(2))
    assert len(gates) == 2 * (7 * 6 + 2 * 4 + 4)
    for vector in gates:
        assert f".save {vector}\n" in text
        assert vector in re.search(r"^wrdata .*$", text, re.MULTILINE).group(0)
    read_edges = [float(value) for value in re.search(r"^Vread read 0 PWL\((.*)\)$", text, re.MULTILINE)
                  .group(1).split()[::2]]
    assert read_edges[1:] == pytest.approx(list(bench.read_times(timeline).values()), rel=1e-5)


@pytest.mark.parametrize("vdd, ripple_mv, vddd", [(1.8, 50, 1.75), (1.62, 50, 1.57), (1.98, 50, 1.93),
                                                   (1.8, 0, 1.8)])
def test_vddd_sits_at_its_trough_and_the_references_at_vdd(tmp_path, schematic, vdd, ripple_mv, vddd):
    _, text = write_deck(tmp_path, schematic, ripple_mv, vdd)
    lines = source_lines(text)
    print(f"vdd {vdd} V, ripple {ripple_mv} mV: {lines['vddd']}")
    assert float(re.fullmatch(r"vddd 0 (\S+)", lines["vddd"]).group(1)) == pytest.approx(vddd, abs=1e-12)
    assert float(re.fullmatch(r"vrefp 0 (\S+)", lines["vrefp"]).group(1)) == pytest.approx(vdd, abs=1e-12)
    assert lines["vrefn"] == "vrefn 0 0"
    assert float(re.fullmatch(r"vcm 0 (\S+)", lines["vcm"]).group(1)) == pytest.approx(vdd / 2, abs=1e-12)


def test_inputs_of_the_stepped_and_droop_conversions(tmp_path, schematic):
    timeline, text = write_deck(tmp_path, schematic)
    lines = source_lines(text)
    full = VDD - LSB
    print(f"full scale {full:.6f} V differential, 1 LSB inside vdd")
    assert full == pytest.approx(1.796484375)

    # Each conversion's input is in place from before its SAMPLE rise to its SAMPLE fall
    conversions = [(0.0, timeline.hold, 0.54), (timeline.droop_start(0), timeline.droop_hold(0), full),
                   (timeline.droop_start(1), timeline.droop_hold(1), -full)]
    for start, hold, differential in conversions:
        for moment in (start - timeline.table.settle / 2 + runner.EDGE, start, hold, hold + timeline.table.clock):
            vinp, vinn = level_at(lines["vinp"], moment), level_at(lines["vinn"], moment)
            assert vinp - vinn == pytest.approx(differential, abs=1e-9)
            assert (vinp + vinn) / 2 == pytest.approx(VDD / 2, abs=1e-9)

    # The input changes only while SAMPLE is low, after the last read of the conversion before
    edges, _ = pwl_edges(lines["vinp"])
    assert edges == pytest.approx([timeline.droop_start(0) - timeline.table.settle / 2,
                                   timeline.droop_start(1) - timeline.table.settle / 2])
    assert edges[0] > timeline.clear and edges[1] > timeline.droop_window(0)[1]
    assert pwl_edges(lines["vinn"])[0] == pytest.approx(edges)


def test_ports_in_another_order_are_driven_by_name(tmp_path, schematic):
    text = schematic.read_text().replace("TP TN VINP VINN", "VINN TN VINP TP", 1)
    path = tmp_path / "reordered.spice"
    path.write_text(text)
    ports = runner.read_ports(path)
    runner.check_ports(ports)
    deck = bench.deck(ports, 2, tmp_path / "header.spice", path, VDD, 50, timing.table(5))
    assert re.search(r"^Xdut vinn tn vinp tp ", deck, re.MULTILINE)


def test_levels_source_by_hand():
    text = runner.pwl_levels([(0.0, 1.2), (2e-9, 1.2), (5e-9, 0.3)])
    print(text)
    assert text == "PWL(0 1.2 5e-09 1.2 5.05e-09 0.3)"


# Measures and weights

def test_log_of_a_run_reads():
    values = runner.read_measures((CASES / "settling_log_good.txt").read_text(), bench.measure_names())
    chosen = bench.decisions(0.3 * 512)
    weights, gain = bench.weights_and_gain(values, 0.486, chosen)
    lsb_volts = 2 * 1.62 / 1024
    print(f"gain {gain:.6f}, weights in LSB {np.round(np.array(weights) / (gain * lsb_volts), 4)}")
    assert len(values) == 28
    assert values["bit3_settled"] == -4.589812e-03
    assert values["droop_negative_decision2"] == 1.463763e+00
    assert gain == pytest.approx((-4.400889e-01 + 3.047090e-05) / -0.486, rel=1e-12)
    assert weights[8] == pytest.approx(2.934300e-01 + 4.400889e-01, rel=1e-12)
    assert weights[3] == pytest.approx(-4.589812e-03 + 2.748922e-02, rel=1e-12)
    assert values["vcm_integral"] == -1.50948e-13
    rows = dict(bench.weight_figures(weights, gain, 1.62))
    assert rows["weight_3"] == pytest.approx((-4.589812e-03 + 2.748922e-02) / (gain * lsb_volts), rel=1e-12)
    assert rows["weight_8"] == pytest.approx(256.03, abs=0.005)
    assert rows["gain"] == gain


@pytest.mark.parametrize("case, says", [
    ("missing_measure", "droop_negative_decision1 missing"),
    ("garbled_number", "bit3_settled is not a number"),
    ("measure_failed", "out of interval"),
])
def test_bad_log_fails(case, says):
    print(f"reading settling_log_{case}.txt")
    with pytest.raises(runner.BenchError, match=says):
        runner.read_measures((CASES / f"settling_log_{case}.txt").read_text(), bench.measure_names())


def test_a_step_the_wrong_way_fails():
    values = runner.read_measures((CASES / "settling_log_good.txt").read_text(), bench.measure_names())
    chosen = bench.decisions(0.3 * 512)
    chosen[5] = not chosen[5]
    with pytest.raises(runner.BenchError, match="bit 5 went UP .* the wrong way"):
        bench.weights_and_gain(values, 0.486, chosen)


def test_a_hold_step_the_wrong_way_fails():
    values = runner.read_measures((CASES / "settling_log_good.txt").read_text(), bench.measure_names())
    with pytest.raises(runner.BenchError, match="gain is not positive"):
        bench.weights_and_gain(values, -0.486, bench.decisions(0.3 * 512))


# Settling

def exponential(times, edge, before, after, tau):
    return np.where(times < edge, before, after + (before - after) * np.exp(-np.clip(times - edge, 0, None) / tau))


def test_tau_of_a_synthetic_exponential():
    times = np.arange(0, 40, 0.05) * NS
    values = exponential(times, 10 * NS, -0.5, 0.35, 0.7 * NS)
    tau = bench.settling_tau(times, values, 10 * NS, 40 * NS, -0.5, 0.35)
    print(f"tau {tau / NS:.5f} ns for 0.7 ns")
    assert tau == pytest.approx(0.7 * NS, rel=0.01)


def test_tau_from_two_sparse_points_by_hand():
    """Points at 1 and 4 time constants: the crossings of 0.2 and 0.02 fall between them, log-linear."""
    tau = 1 * NS
    times = np.array([0.0, 2 * NS, 5 * NS, 6 * NS])
    values = exponential(times, 1 * NS, 1.0, 0.0, tau)
    assert bench.settling_tau(times, values, 1 * NS, 10 * NS, 1.0, 0.0) == pytest.approx(tau, rel=1e-9)


def test_tau_of_a_step_that_crosses_zero_is_timed_by_its_slow_tail():
    # Halves of 0.3 ns and 0.6 ns: the difference 2 e^(-t/0.3) - e^(-t/0.6) falls through zero to -0.125 of the
    # step, and its slow part then decays through 0.02 at 0.6 ln(1 / 0.02) ns, near enough
    times = np.arange(0, 20, 0.001) * NS
    after = np.clip(times - 1 * NS, 0, None)
    values = np.where(times < 1 * NS, 1.0, 2.0 * np.exp(-after / (0.3 * NS)) - np.exp(-after / (0.6 * NS)))
    print(f"least residual {values.min():.4f} of the step")
    assert values.min() < -0.1
    tail = times > 2 * NS
    last = times[tail][np.nonzero(np.abs(values[tail]) >= 0.02)[0][-1]]
    first = times[np.nonzero(values > 0.2)[0][-1]]
    expected = (last - first) / math.log(10)
    print(f"0.2 crossed at {first / NS:.3f} ns, 0.02 last crossed at {last / NS:.3f} ns")
    assert bench.settling_tau(times, values, 0.5 * NS, 10 * NS, 1.0, 0.0) == pytest.approx(expected, rel=1e-3)
    assert last - 1 * NS == pytest.approx(0.6 * NS * math.log(1 / 0.02), rel=0.02)


def test_tau_fails_when_the_tail_stays_above_its_floor():
    times = np.arange(0, 10, 0.1) * NS
    values = np.where(times < 1 * NS, 1.0, 0.021)
    with pytest.raises(runner.BenchError, match="never falls below 0.02"):
        bench.settling_tau(times, values, 0.5 * NS, 10 * NS, 1.0, 0.0)
    values = np.where(times < 1 * NS, 1.0, 0.019)
    assert bench.settling_tau(times, values, 0.5 * NS, 10 * NS, 1.0, 0.0) > 0


def test_tau_fit_fails_without_a_step_or_a_tail():
    times = np.arange(0, 10, 0.1) * NS
    with pytest.raises(runner.BenchError, match="the step is zero"):
        bench.settling_tau(times, np.zeros_like(times), 1 * NS, 10 * NS, 0.0, 0.0)
    with pytest.raises(runner.BenchError, match="never exceeds"):
        bench.settling_tau(times, np.full_like(times, 0.99), 1 * NS, 10 * NS, 0.0, 1.0)


def synthetic_run(tau, table, gain=0.99, input_volts=0.54, droops=(0.0, 0.0), vdd=VDD):
    """Waveform and measures of an ideal run whose every step settles with one time constant, and whose full-scale
    samples drift by the given droops (LSB at the input, positive toward zero) over their two decision cycles."""
    timeline = bench.Timeline(table)
    chosen = bench.decisions(input_volts / (2 * vdd / 1024))
    times = np.unique(np.concatenate([np.arange(0, timeline.stop, 0.02 * NS),
                                      list(bench.read_times(timeline).values())]))
    values = exponential(times, timeline.hold, 0.0, -gain * input_volts, tau)
    for bit in range(8, -1, -1):
        step = gain * (2 * vdd / 1024) * 2 ** bit * (1 if chosen[bit] else -1)
        values = values + exponential(times, timeline.step(bit), 0.0, step, tau)

    # Return to zero at the clear edge, then hold each full-scale sample with its ramp
    values = np.where(times < timeline.clear, values, 0.0)
    lsb_volts = gain * 2 * vdd / 1024
    for index, (sign, droop) in enumerate(zip((1, -1), droops)):
        start, hold = timeline.droop_start(index), timeline.droop_hold(index)
        first, last = timeline.droop_window(index)
        held = -gain * sign * (vdd - 2 * vdd / 1024)
        wave = exponential(times, hold, 0.0, held, tau) + sign * droop * lsb_volts * (times - first) / (last - first)
        values = np.where((times >= start) & (times < start + timeline.droop_period), wave, values)
    measures = {name: float(np.interp(moment, times, values)) for name, moment in bench.read_times(timeline).items()}
    return times, values, measures, timeline


@pytest.mark.parametrize("fs_msps", [5, 10])
def test_residual_of_a_synthetic_run_at_the_settling_time(fs_msps):
    table = timing.table(fs_msps)
    tau, gain = 1.1 * NS, 0.99
    times, values, measures, timeline = synthetic_run(tau, table, gain)
    rows = dict(bench.settling_figures(measures, times, values, gain, VDD, timeline, 2))
    print(f"{fs_msps} MS/s: {rows}")

    # The MSB step of 256 LSB leaves 256 e^(-settle / tau), the worst of all, and the hold step of 153.6 LSB less
    msb = 256 * math.exp(-table.settle / tau)
    hold = 0.54 / LSB * math.exp(-table.settle / tau)
    assert rows["msb_residual_lsb"] == pytest.approx(msb, rel=1e-3)
    assert rows["hold_residual_lsb"] == pytest.approx(hold, rel=1e-3)
    assert rows["ladder_residual_lsb"] == pytest.approx(2 * math.exp(-table.settle / tau), rel=1e-2)
    assert rows["settling_lsb"] == pytest.approx(msb, rel=1e-3)
    for label in ("hold", "msb", "ladder"):
        assert rows[f"{label}_tau_ns"] == pytest.approx(1.1, rel=0.01)


def test_worst_residual_in_either_order():
    values = {"sampled_settled": 0.0}
    for name in bench.STEP_NAMES:
        values[f"{name}_settled"], values[f"{name}_early"] = 0.0, 0.0
    for first, second in (("bit8", "bit3"), ("bit3", "bit8")):
        values[f"{first}_early"], values[f"{second}_early"] = 2 * LSB, 5 * LSB
        worst = max(bench.residuals(values, 1.0, VDD).items(), key=lambda item: item[1])
        print(f"{first} at 2 LSB, {second} at 5 LSB: worst {worst}")
        assert worst == (second, pytest.approx(5.0))
        values[f"{first}_early"], values[f"{second}_early"] = 0.0, 0.0


def test_settling_row_just_past_its_limit():
    # The residual figure itself is judged by signoff, so show that a 0.2501 LSB residual reads as such
    values = {"sampled_settled": 0.0}
    for name in bench.STEP_NAMES:
        values[f"{name}_settled"], values[f"{name}_early"] = 0.0, 0.0
    values["bit5_early"] = 0.2501 * 0.9 * LSB
    worst = max(bench.residuals(values, 0.9, VDD).values())
    print(f"worst residual {worst:.6f} LSB")
    assert worst == pytest.approx(0.2501, rel=1e-9) and worst > 0.25


# Droop

def droop_rows(droops=(0.0, 0.0), tau=1.1 * NS, gain=0.95, fs_msps=5, vdd=VDD):
    times, values, _, timeline = synthetic_run(tau, timing.table(fs_msps), gain, droops=droops, vdd=vdd)
    rows = dict(bench.droop_figures(times, values, gain, vdd, timeline))
    print(f"droops {droops}, tau {tau / NS:g} ns at {fs_msps} MS/s: {rows}")
    return rows


@pytest.mark.parametrize("slow_ns", [0.5, 1.65, 2.0])
def test_a_settling_tail_alone_is_no_droop(slow_ns):
    # The hold step settles with 0.3 ns, and a slow part of the given time constant still leaves 1 LSB at the first
    # decision, more than the settling row allows; 1.65 ns is the slowest tail that the cell showed (the first
    # ladder step at ss_cold). Read from the first decision to the last, the tail would pass for a droop of 1 LSB.
    times, values, _, timeline = synthetic_run(0.3 * NS, timing.table(5), 0.95)
    lsb_volts = 0.95 * LSB
    for index, sign in enumerate((1, -1)):
        first = timeline.droop_window(index)[0]
        after = times >= timeline.droop_hold(index)
        inside = after & (times < timeline.droop_start(index) + timeline.droop_period)
        slow = -sign * lsb_volts * np.exp(-np.clip(times - first, -20 * NS, None) / (slow_ns * NS))
        values = np.where(inside, values + slow, values)
    rows = dict(bench.droop_figures(times, values, 0.95, VDD, timeline))
    first, last = timeline.droop_window(0)
    raw = (np.interp(last, times, values) - np.interp(first, times, values)) / lsb_volts
    print(f"slow part of {slow_ns} ns: {rows}; read from the first decision on, {raw:.4f} LSB")
    assert raw == pytest.approx(1.0, abs=0.01)
    assert abs(rows["droop_positive_lsb"]) < 0.005 and abs(rows["droop_negative_lsb"]) < 0.005
    assert rows["droop_lsb"] < 0.005


@pytest.mark.parametrize("fs_msps", [5, 10])
def test_a_ramp_gives_its_slope_times_two_decision_cycles(fs_msps):
    # A ramp of 0.0004 V/ns on the differential top plate is 0.01 V in 25 ns, 2.9942 LSB at a gain of 0.95
    gain = 0.95
    times = np.arange(0, 400, 0.05) * NS
    timeline = bench.Timeline(timing.table(fs_msps))
    window = timeline.droop_window(0)[1] - timeline.droop_window(0)[0]
    slope = 0.0004 / NS
    change = bench.drift(times, 0.3 + slope * times, *timeline.fit_window(0), window)
    print(f"{fs_msps} MS/s: drift {change * 1e3:.6f} mV over {window / NS:g} ns")
    assert change == pytest.approx(slope * window, rel=1e-9)
    if fs_msps == 5:
        assert change / (gain * LSB) == pytest.approx(0.01 / (0.95 * 3.6 / 1024), rel=1e-9)
        assert change / (gain * LSB) == pytest.approx(2.9942, abs=1e-4)


@pytest.mark.parametrize("droops", [(0.3, 0.0), (0.0, 0.3), (-0.2, 0.0), (0.0, -0.2)])
def test_droop_of_either_sign_toward_or_away_from_zero(droops):
    rows = droop_rows(droops)
    assert rows["droop_positive_lsb"] == pytest.approx(droops[0], abs=2e-3)
    assert rows["droop_negative_lsb"] == pytest.approx(droops[1], abs=2e-3)
    assert rows["droop_lsb"] == pytest.approx(max(abs(d) for d in droops), abs=2e-3)


@pytest.mark.parametrize("droops", [(0.04, 0.09), (0.09, 0.04), (-0.09, 0.04), (0.04, -0.09)])
def test_worse_droop_of_two_in_both_orders(droops):
    rows = droop_rows(droops)
    assert rows["droop_lsb"] == pytest.approx(0.09, abs=2e-3)


@pytest.mark.parametrize("droop, over", [(0.0501, True), (0.0499, False)])
def test_droop_just_past_the_row(droop, over):
    rows = droop_rows((0.0, droop), tau=0.5 * NS)
    assert rows["droop_lsb"] == pytest.approx(droop, rel=1e-3)
    assert (rows["droop_lsb"] > 0.05) == over


def test_droop_of_a_hand_leak():
    # 214 nA leaving a 5.5 pF plate at 1.62 V is 0.9727 mV in 25 ns, 0.3236 LSB at a gain of 0.95 (LSB 3.1641 mV)
    vdd, gain = 1.62, 0.95
    change = 214e-9 * 25e-9 / 5.5e-12
    rows = droop_rows((change / (gain * 2 * vdd / 1024), 0.0), gain=gain, vdd=vdd)
    assert rows["droop_positive_lsb"] == pytest.approx(0.3236, abs=1e-3)


def test_a_sample_that_is_not_full_scale_fails():
    times, values, _, timeline = synthetic_run(0.5 * NS, timing.table(5), 0.95)
    first = timeline.droop_window(1)[0]
    start = timeline.droop_start(1)
    inside = (times >= start) & (times < start + timeline.droop_period)
    for scale, fails in ((0.949, True), (0.951, False), (1.051, True), (-1.0, True)):
        print(f"negative sample held at {scale} of full scale")
        changed = np.where(inside, values * scale, values)
        if fails:
            with pytest.raises(runner.BenchError, match="negative full-scale sample held .* not within 5%"):
                bench.droop_figures(times, changed, 0.95, VDD, timeline)
        else:
            bench.droop_figures(times, changed, 0.95, VDD, timeline)
    assert np.interp(first, times, values) == pytest.approx(-0.95 * -(VDD - LSB), rel=1e-5)


def test_drift_needs_enough_points_and_finite_values():
    start, end = 10 * NS, 20 * NS
    times = np.linspace(start, end, 10)
    assert bench.drift(times, 2 * times / NS, start, end, 20 * NS) == pytest.approx(40.0)
    with pytest.raises(runner.BenchError, match="9 time points .* fewer than the 10"):
        bench.drift(times[:9], 2 * times[:9] / NS, start, end, 20 * NS)
    with pytest.raises(runner.BenchError, match="0 time points"):
        bench.drift(times, times, 30 * NS, 40 * NS, 20 * NS)
    garbled = 2 * times / NS
    garbled[4] = np.nan
    with pytest.raises(runner.BenchError, match="not finite"):
        bench.drift(times, garbled, start, end, 20 * NS)


def test_a_waveform_that_stops_early_fails():
    times, values, _, timeline = synthetic_run(1.1 * NS, timing.table(5), 0.95)
    keep = times < timeline.droop_decision(1, 1) + 0.1 * NS
    with pytest.raises(runner.BenchError, match="fewer than the 10"):
        bench.droop_figures(times[keep], values[keep], 0.95, VDD, timeline)


# Switch overlap

def gate(times, changes, start, vdd=VDD, ramp=0.1 * NS):
    """A gate from level start (True high) that ramps to the other level at each time in changes."""
    level = np.full_like(times, vdd if start else 0.0)
    for index, moment in enumerate(changes):
        rising = (start and index % 2) or (not start and not index % 2)
        share = np.clip((times - moment) / ramp, 0, 1)
        level = np.where(times >= moment, vdd * (share if rising else 1 - share), level)
    return level


TIMES = np.arange(0, 10, 0.01) * NS


def tg(off=(), on=(), start=True):
    """NMOS and PMOS gates of a transmission gate whose NMOS gate changes at the given times."""
    changes = sorted(list(off) + list(on))
    return gate(TIMES, changes, start), gate(TIMES, changes, not start)


def figures_of(plates):
    switches, waves = [], {}
    for plate, states in plates.items():
        for state, (nmos, pmos) in states.items():
            nmos_net = f"{plate}_G_{state}" if nmos is not None else None
            pmos_net = f"{plate}_D1_{state}" if pmos is not None else None
            switches.append(runner.Switch(plate, state, nmos_net, pmos_net))
            for net, wave in ((nmos_net, nmos), (pmos_net, pmos)):
                if net:
                    waves[runner.gate_vector(net)] = wave
    rows = dict(runner.switch_figures(TIMES, waves, switches, VDD))
    print(rows)
    return rows


def test_plate_switches_follow_the_switch_bank():
    from drover import switchbank
    switches = {(switch.plate, switch.state): switch for switch in runner.plate_switches(2)}
    print(f"{len(switches)} switches")
    assert switches["P8", "RP"] == runner.Switch("P8", "RP", None, "P8_D1_RP")
    assert switches["N8", "RN"] == runner.Switch("N8", "RN", "N8_G_RN", None)
    assert switches["P1", "CM"] == runner.Switch("P1", "CM", "P1_G_CM", "P1_D1_CM")
    assert ("P1", "IN") not in switches
    assert sorted(state for plate, state in switches if plate == "NS") == ["CM", "IN"]
    assert len(switches) == 2 * (7 * 4 + 2 * 3 + 2)

    # The names are the drivers' outputs in the schematic
    outputs = {gate.output for plate in switchbank.build_bank(structure.build_array()).plates for gate in plate.gates}
    for switch in switches.values():
        assert {net for net in (switch.nmos_gate, switch.pmos_gate) if net} <= outputs


def test_no_overlap_and_the_break():
    # CM opens at 2 ns (crossing at 2.05 ns), RP (a PMOS alone) closes at 2.2 ns (crossing at 2.25 ns)
    rows = figures_of({"P8": {"CM": tg(off=[2 * NS]), "RP": (None, gate(TIMES, [2.2 * NS], True))}})
    assert rows["overlap_count"] == 0 and rows["overlap_ps"] == 0
    assert rows["break_ps"] == pytest.approx(200, abs=1)


def test_one_overlap():
    # RN (an NMOS alone) closes at 1.9 ns while CM opens at 2 ns: 100 ps together
    rows = figures_of({"N3": {"CM": tg(off=[2 * NS]), "RN": (gate(TIMES, [1.9 * NS], False), None)}})
    assert rows["overlap_count"] == 1
    assert rows["overlap_ps"] == pytest.approx(100, abs=1)


@pytest.mark.parametrize("first", ["IN", "CM"])
def test_overlap_with_the_switches_in_both_orders(first):
    # The second closes at 2.75 ns, 300 ps before the first opens, so the break is -300 ps
    second = "CM" if first == "IN" else "IN"
    rows = figures_of({"PS": {first: tg(off=[3 * NS]), second: tg(on=[2.7 * NS], start=False)}})
    assert rows["overlap_count"] == 1
    assert rows["overlap_ps"] == pytest.approx(300, abs=1)
    assert rows["break_ps"] == pytest.approx(-300, abs=1)


def switch_at(picoseconds, closes_first):
    """CM opening at 4 ns and RP closing the given time before or after it."""
    shift = -picoseconds if closes_first else picoseconds
    return {"CM": tg(off=[4 * NS]), "RP": (None, gate(TIMES, [4 * NS + shift * 1e-12], True))}


@pytest.mark.parametrize("order", [(100, 300), (300, 100)])
def test_longest_overlap_in_both_orders(order):
    print(f"overlaps of {order} ps on two plates")
    rows = figures_of({f"P{index}": switch_at(picoseconds, True) for index, picoseconds in enumerate(order)})
    assert rows["overlap_count"] == 2
    assert rows["overlap_ps"] == pytest.approx(300, abs=1)


@pytest.mark.parametrize("order", [(100, 300), (300, 100)])
def test_least_break_in_both_orders(order):
    print(f"breaks of {order} ps on two plates")
    rows = figures_of({f"N{index}": switch_at(picoseconds, False) for index, picoseconds in enumerate(order)})
    assert rows["overlap_count"] == 0
    assert rows["break_ps"] == pytest.approx(100, abs=1)


def test_a_transmission_gate_conducts_on_either_device():
    # Each device alone keeps the gate on: the NMOS gate falls at 2 ns and the PMOS gate rises at 5 ns
    nmos, pmos = gate(TIMES, [2 * NS], True), gate(TIMES, [5 * NS], False)
    assert runner.conduction(TIMES, nmos, pmos, VDD) == [(-math.inf, pytest.approx(5.05 * NS, rel=1e-6))]
    assert runner.conduction(TIMES, nmos, None, VDD) == [(-math.inf, pytest.approx(2.05 * NS, rel=1e-6))]
    assert runner.conduction(TIMES, None, pmos, VDD) == [(-math.inf, pytest.approx(5.05 * NS, rel=1e-6))]


def test_gates_on_vddd_at_its_trough_are_judged_at_half_of_it():
    # A gate that ramps from 0 to 1.57 V over 1 ns crosses 0.785 V halfway, 25 ps before it reaches 0.81 V
    times = np.linspace(0, 3 * NS, 3001)
    nmos = np.clip((times - 1 * NS) / NS, 0, 1) * 1.57
    assert runner.conduction(times, nmos, None, 1.57)[0][0] == pytest.approx(1.5 * NS, rel=1e-6)
    assert runner.conduction(times, nmos, None, 1.62)[0][0] == pytest.approx((1 + 0.81 / 1.57) * NS, rel=1e-6)


def test_a_missing_gate_net_fails():
    switches = [runner.Switch("P8", "CM", "P8_G_CM", "P8_D1_CM"), runner.Switch("P8", "RP", None, "P8_D1_RP")]
    waves = {runner.gate_vector("P8_G_CM"): tg(off=[2 * NS])[0], runner.gate_vector("P8_D1_CM"): tg(off=[2 * NS])[1]}
    with pytest.raises(runner.BenchError, match="no waveform of P8_D1_RP"):
        runner.switch_figures(TIMES, waves, switches, VDD)


def test_no_switching_fails():
    with pytest.raises(runner.BenchError, match="no break was seen"):
        figures_of({"P8": {"CM": tg(start=True), "RP": (None, np.full_like(TIMES, VDD))}})


# Environment and script

@pytest.mark.parametrize("value, says", [(None, "SIGNOFF_RIPPLE_MV is not set"),
                                         ("fifty", "SIGNOFF_RIPPLE_MV is not a number"),
                                         ("-1", "is negative"), ("nan", "is not finite"),
                                         ("900", "below half of vdd")])
def test_missing_or_garbled_ripple_fails(value, says):
    env = {} if value is None else {"SIGNOFF_RIPPLE_MV": value}
    with pytest.raises(runner.BenchError, match=says):
        bench.ripple_mv(VDD, env)


def test_ripple_just_inside_its_bounds():
    assert bench.ripple_mv(VDD, {"SIGNOFF_RIPPLE_MV": "0"}) == 0
    assert bench.ripple_mv(VDD, {"SIGNOFF_RIPPLE_MV": "899.9"}) == pytest.approx(899.9)


@pytest.mark.parametrize("name", ["SIGNOFF_RIPPLE_MV", "SIGNOFF_FS_MSPS", "SIGNOFF_VDD"])
def test_script_fails_without_figures_on_a_missing_parameter(tmp_path, plain_header, schematic, run_script, name):
    code, printed, stderr = run_script(tmp_path, schematic, plain_header, **{name: None})
    assert code != 0
    assert f"{name} is not set" in stderr
    assert printed == {}


def test_script_fails_without_figures_on_a_bad_netlist(tmp_path, plain_header, schematic, run_script):
    print("the bench on a netlist without DN[0]")
    code, printed, stderr = run_script(tmp_path, edited(schematic, tmp_path, ("DN[0]", "")), plain_header)
    assert code != 0
    assert "no port DN[0]" in stderr
    assert printed == {}


def test_script_fails_without_figures_on_an_ngspice_error(tmp_path, plain_header, cell_without_switches,
                                                          run_script):
    print("the bench on a cell with a device that ngspice does not know")
    path = cell_without_switches(tmp_path, "Xa TP LP1 LP2 nosuchcell\nXb TN LN1 LN2 nosuchcell")
    code, printed, stderr = run_script(tmp_path, path, plain_header)
    assert code != 0
    assert "nosuchcell" in stderr.lower()
    assert printed == {}


def test_script_fails_without_figures_when_the_gate_nets_are_missing(tmp_path, plain_header,
                                                                     cell_without_switches, run_script):
    print("the bench on resistors and capacitors with the cell's ports and ladder nodes, and no switch gates")
    body = "\n".join([f"R{net} {net} VCM 1k" for net in ("TP", "TN", "LP1", "LP2", "LN1", "LN2")]
                     + ["CP TP VINP 1p", "CN TN VINN 1p"])
    code, printed, stderr = run_script(tmp_path, cell_without_switches(tmp_path, body), plain_header)
    assert code != 0
    assert "xdut.p8_g_in" in stderr
    assert printed == {}


@pytest.mark.parametrize("arguments", [["--step", "0"], ["--step", "nan"], ["--trtol", "0"], ["--trtol", "x"]])
def test_study_options_must_be_positive_numbers(arguments):
    with pytest.raises(SystemExit):
        bench.options(arguments)


def test_study_options_and_their_defaults():
    assert bench.options(["--step", "0.1", "--trtol", "1"]).step == 0.1
    assert bench.options(["--trtol", "1"]).trtol == 1
    assert (bench.options([]).step, bench.options([]).trtol) == (pytest.approx(0.15), 7)


@pytest.fixture(scope="module")
def schematic_run(tmp_path_factory, schematic, run_script):
    """About 90 s: one transient of the schematic cell at tt."""
    folder = tmp_path_factory.mktemp("schematic_run")
    library = kitdata.kit_root() / "libs.tech" / "combined" / "sky130.lib.spice"
    header = folder / "header.spice"
    header.write_text(f"* tt header\n.lib {library} tt\n.option seed=1\n.temp 27\n.param vdd=1.8\n"
                      ".param fs_msps=5\n.param ripple_mv=50\n")
    print("the bench on the schematic netlist at tt")
    started = time.monotonic()
    code, printed, _ = run_script(folder, schematic, header)
    print(f"  {time.monotonic() - started:.1f} s")
    return code, printed


def test_settling_script_on_the_schematic_at_tt(schematic_run):
    code, printed = schematic_run
    assert code == 0
    assert sorted(printed) == sorted(FIGURES)
    assert printed["overlap_count"] == 0 and printed["overlap_ps"] == 0
    assert printed["break_ps"] > 0


def test_schematic_settles_within_the_row_at_tt(schematic_run):
    code, printed = schematic_run
    assert code == 0
    print(f"worst residual {printed['settling_lsb']:.5f} LSB, MSB time constant {printed['msb_tau_ns']:.3f} ns")
    assert printed["settling_lsb"] < 0.25


def test_schematic_droop_is_small_at_tt(schematic_run):
    # At 27 C the off reset gates leak orders of magnitude less than at 125 C, so the droop read here is mostly the
    # floor of the simulation and the fit
    code, printed = schematic_run
    assert code == 0
    print(f"droop {printed['droop_positive_lsb']:.5f} and {printed['droop_negative_lsb']:.5f} LSB")
    assert printed["droop_lsb"] < 0.01


def test_schematic_weights_against_the_charge_model(schematic_run):
    # The schematic has no layout parasitics, so compare it with the charge model of the same capacitors
    from drover import sizing
    code, printed = schematic_run
    assert code == 0
    array = structure.build_array()
    halves = [sizing.half_network(array, side, kitdata.load(), {}) for side in ("P", "N")]
    weights, gain = sizing.differential(array, *halves, VDD)
    model = [weight / gain / LSB for weight in weights]
    for bit in range(9):
        print(f"bit {bit}: bench {printed[f'weight_{bit}']:.4f} LSB, charge model {model[bit]:.4f} LSB")
        assert printed[f"weight_{bit}"] == pytest.approx(model[bit], abs=0.01)
    print(f"gain: bench {printed['gain']:.5f}, charge model {gain:.5f}")
    assert printed["gain"] == pytest.approx(gain, rel=1e-3)
