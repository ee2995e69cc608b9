# Linearity bench on the cell with its switches
import importlib.util
import math
import re
import time
from pathlib import Path

import numpy as np
import pytest

from drover import bench as runner
from drover import linearity, structure, switchbank, timing
from drover import kit as kitdata

REPO = Path(__file__).resolve().parent.parent
CASES = REPO / "tests" / "cases"
SCRIPT = "benches/linearity.py"
VDD = 1.8
LSB = 2 * VDD / 1024
NS = 1e-9
FIGURES = (["dnl_lsb", "inl_lsb", "dnl_pass", "inl_pass", "dnl_code", "inl_code", "gain"]
           + [f"weight_{bit}" for bit in range(9)]
           + ["hold_tau_ns", "hold_residual_lsb", "msb_tau_ns", "msb_residual_lsb", "ladder_tau_ns",
              "ladder_residual_lsb", "settling_lsb", "overlap_count", "overlap_ps", "break_ps", "vcm_charge_pc"])


def load_bench():
    spec = importlib.util.spec_from_file_location("linearity_bench", REPO / SCRIPT)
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
        "SIGNOFF_DNL_LIMIT_LSB": "0.5",
        "SIGNOFF_INL_LIMIT_LSB": "1.0",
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

def hand_sar(input_lsb):
    """Decisions of bits 8 to 0 worked by hand, as UP (1) or DN (0)."""
    return {
        153.6: "1 0 1 0 0 1 1 0 0",   # -153.6 +256 102.4 -128 -25.6 +64 38.4 -32 6.4 -16 -9.6 +8 -1.6 +4 2.4 -2 0.4 -1
        -300.0: "0 0 1 1 0 1 0 0 1",  # 300 -256 44 -128 -84 +64 -20 +32 12 -16 -4 +8 4 -4 0 -2 -2 +1
        0.0: "0 1 1 1 1 1 1 1 1",     # 0 is not below zero, so bit 8 goes DN and every later bit UP
        0.3: "1 0 0 0 0 0 0 0 0",     # -0.3 +256 255.7, then DN down to 0.7
    }[input_lsb]


@pytest.mark.parametrize("input_lsb", [153.6, -300.0, 0.0, 0.3])
def test_decisions_against_a_hand_sar(input_lsb):
    chosen = bench.decisions(input_lsb)
    found = " ".join("1" if chosen[bit] else "0" for bit in range(8, -1, -1))
    print(f"input {input_lsb} LSB: {found}")
    assert found == hand_sar(input_lsb)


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
    assert timeline.clear - timeline.step(0) == pytest.approx(table.clear - table.bit_step(0))
    assert timeline.restart - timeline.clear == pytest.approx(table.period - table.clear)

    # Every step is read at the table's settling time, and once more just before the next edge
    reads = bench.read_times(timeline)
    for name, edge, end in timeline.steps():
        assert reads[f"{name}_early"] == pytest.approx(edge + table.settle)
        assert end - runner.READ_BEFORE_EDGE > edge + table.settle
    assert list(reads.values()) == sorted(reads.values())
    assert sorted(reads) == sorted(bench.measure_names()[:-1])


def pwl_edges(text):
    """Times at which a PWL source changes level, and its levels."""
    numbers = [float(value) for value in re.search(r"PWL\((.*)\)", text).group(1).split()]
    points = list(zip(numbers[::2], numbers[1::2]))
    return [t for (t, v), (_, w) in zip(points, points[1:]) if v != w], [v for _, v in points]


def test_deck_drives_the_ports_from_sources_and_follows_the_table(tmp_path, schematic):
    ports = runner.read_ports(schematic)
    table = timing.table(5)
    timeline = bench.Timeline(table)
    input_volts = bench.INPUT_SHARE * VDD
    text = bench.deck(ports, 2, tmp_path / "header.spice", schematic, VDD, table, input_volts)
    sources = dict(re.findall(r"^V(\w+) (\w+) 0 ", text, re.MULTILINE))

    # Every port but the top plates and VSS is on a bench source, VSS on ground, and nothing else touches the cell
    instance = re.search(r"^Xdut (.*) sar10_cdac$", text, re.MULTILINE).group(1).split()
    assert instance == [runner.bench_net(port) for port in ports]
    assert sorted(set(instance) - {"0", "tp", "tn"}) == sorted(set(sources.values()) - {"read"})
    assert len(sources) == len(set(sources.values()))
    netlist_part = text.split(".control")[0].splitlines()
    elements = [line for line in netlist_part if line[:1].isalpha() and not line.startswith(("V", "Xdut"))]
    assert elements == ["Rread read 0 1"]
    assert "rshunt" not in text.lower()

    # Edges of SAMPLE, SAMPLE_TOP and the bits
    line = {name: next(l for l in text.splitlines() if l.startswith(f"V{name} ")) for name in sources}
    edges, levels = pwl_edges(line["sample_top"])
    assert edges == pytest.approx([timeline.sample_top_fall, timeline.restart]) and levels[0] == VDD
    edges, levels = pwl_edges(line["sample"])
    assert edges == pytest.approx([timeline.hold, timeline.restart]) and set(levels) == {0.0, VDD}
    chosen = bench.decisions(input_volts / LSB)
    for bit in range(9):
        raised, held = (f"up{bit}", f"dn{bit}") if chosen[bit] else (f"dn{bit}", f"up{bit}")
        assert pwl_edges(line[raised])[0] == pytest.approx([timeline.step(bit), timeline.clear])
        assert pwl_edges(line[held])[0] == []
    assert float(re.search(r"^Vvinp vinp 0 (\S+)$", text, re.MULTILINE).group(1)) == pytest.approx(0.9 + 0.27)
    assert float(re.search(r"^Vvinn vinn 0 (\S+)$", text, re.MULTILINE).group(1)) == pytest.approx(0.9 - 0.27)

    # The accuracy options come first, then the solver
    assert re.findall(r"^\.options (.*)$", text, re.MULTILINE) == ["method=gear trtol=1", "klu"]

    # Every gate is saved and written, and every read time is a breakpoint
    gates = runner.gate_vectors(runner.plate_switches(2))
    assert len(gates) == 2 * (7 * 6 + 2 * 4 + 4)
    for vector in gates:
        assert f".save {vector}\n" in text
        assert vector in re.search(r"^wrdata .*$", text, re.MULTILINE).group(0)
    read_edges = [float(value) for value in re.search(r"^Vread read 0 PWL\((.*)\)$", text, re.MULTILINE)
                  .group(1).split()[::2]]
    assert read_edges[1:] == pytest.approx(list(bench.read_times(timeline).values()), rel=1e-5)


def test_plate_switches_follow_the_switch_bank():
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


# Netlist

def test_schematic_ports_and_ladder(schematic):
    ports = runner.read_ports(schematic)
    runner.check_ports(ports)
    assert runner.ladder_bits(schematic) == 2
    assert runner.bench_net("UP[8]") == "up8" and runner.bench_net("VSS") == "0"


@pytest.mark.parametrize("changes, says", [
    ((("DN[0]", ""),), r"no port DN\[0\]"),
    ((("SAMPLE_TOP", "SAMPLE_TOP LP9"),), "ports the bench does not drive: LP9"),
    ((("VINN", "VINP"),), "no port VINN"),
    ((("LN2", "LN3"),), r"ladder nodes of half N are \[1, 3\]"),
    ((("LN2", "LN1"),), "the halves have 2 and 1 ladder nodes"),
    ((("LP1", "XA"), ("LP2", "XB")), r"no ladder node nets \(LP1 ...\) in half P"),
    (((".ends sar10_cdac", ""),), "has no .ends"),
    (((".subckt sar10_cdac", ".subckt other"),), "no .subckt sar10_cdac"),
])
def test_netlist_faults_fail(tmp_path, schematic, changes, says):
    path = edited(schematic, tmp_path, *changes)
    print(f"netlist with {changes}")
    with pytest.raises(runner.BenchError, match=says):
        runner.check_ports(runner.read_ports(path))
        runner.ladder_bits(path)


def test_ports_in_another_order_are_driven_by_name(tmp_path, schematic):
    text = schematic.read_text().replace("TP TN VINP VINN", "VINN TN VINP TP", 1)
    path = tmp_path / "reordered.spice"
    path.write_text(text)
    ports = runner.read_ports(path)
    runner.check_ports(ports)
    deck = bench.deck(ports, 2, tmp_path / "header.spice", path, VDD, timing.table(5), 0.54)
    assert re.search(r"^Xdut vinn tn vinp tp ", deck, re.MULTILINE)


# Measures and waveforms

def test_log_of_a_run_reads():
    values = runner.read_measures((CASES / "linearity_switched_log_good.txt").read_text(), bench.measure_names())
    chosen = bench.decisions(0.3 * 512)
    weights, gain = bench.weights_and_gain(values, 0.54, chosen)
    print(f"gain {gain:.6f}, weights in LSB {np.round(np.array(weights) / (gain * LSB), 4)}")
    assert len(values) == 22
    assert values["bit3_settled"] == -5.107941e-03
    assert gain == pytest.approx((-5.350792e-01 + 1.906715e-04) / -0.54, rel=1e-12)
    assert weights[8] == pytest.approx(3.579359e-01 + 5.350792e-01, rel=1e-12)
    assert weights[3] == pytest.approx(-5.107941e-03 + 3.273090e-02, rel=1e-12)
    assert values["vcm_integral"] == 1.59527e-15


@pytest.mark.parametrize("case, says", [
    ("missing_measure", "bit3_settled missing"),
    ("garbled_number", "bit3_settled is not a number"),
    ("measure_failed", "out of interval"),
])
def test_bad_log_fails(case, says):
    print(f"reading linearity_switched_log_{case}.txt")
    with pytest.raises(runner.BenchError, match=says):
        runner.read_measures((CASES / f"linearity_switched_log_{case}.txt").read_text(), bench.measure_names())


def test_a_step_the_wrong_way_fails():
    values = runner.read_measures((CASES / "linearity_switched_log_good.txt").read_text(), bench.measure_names())
    chosen = bench.decisions(0.3 * 512)
    chosen[5] = not chosen[5]
    with pytest.raises(runner.BenchError, match="bit 5 went UP .* the wrong way"):
        bench.weights_and_gain(values, 0.54, chosen)


def write_waves(path, names, rows):
    path.write_text(" ".join(["time", *names]) + "\n" + "".join(" ".join(f"{v:.10e}" for v in row) + "\n"
                                                               for row in rows))
    return path


@pytest.mark.parametrize("rows, says", [
    ([[0, 1, 2], [1e-9, 1, 2]], None),
    ([[0, 1, 2], [1e-9, 1]], "line 3 has 2 values"),
    ([[0, 1, 2], [1e-9, "x", 2]], "not a number"),
    ([[0, 1, 2], [1e-9, float("nan"), 2]], "not finite"),
    ([[0, 1, 2], [0, 1, 2]], "time does not rise"),
    ([[0, 1, 2]], "fewer than two"),
])
def test_waveform_file(tmp_path, rows, says):
    path = tmp_path / "waves.txt"
    path.write_text("time difference v(xdut.p8_g_cm)\n" + "".join(" ".join(str(v) for v in row) + "\n"
                                                                  for row in rows))
    if says is None:
        times, waves = runner.read_waves(path, ["difference", "v(xdut.p8_g_cm)"])
        assert list(times) == [0, 1e-9] and list(waves["v(xdut.p8_g_cm)"]) == [2, 2]
    else:
        with pytest.raises(runner.BenchError, match=says):
            runner.read_waves(path, ["difference", "v(xdut.p8_g_cm)"])


def test_waveform_file_missing_a_gate_net_fails(tmp_path):
    path = write_waves(tmp_path / "waves.txt", ["difference", "v(xdut.p8_g_cm)"], [[0, 0, 0], [1e-9, 0, 0]])
    with pytest.raises(runner.BenchError, match=r"no column v\(xdut.p8_d1_cm\)"):
        runner.read_waves(path, ["difference", "v(xdut.p8_g_cm)", "v(xdut.p8_d1_cm)"])
    with pytest.raises(runner.BenchError, match="ngspice wrote no waveforms"):
        runner.read_waves(tmp_path / "none.txt", ["difference"])


# Settling

def exponential(times, edge, before, after, tau):
    return np.where(times < edge, before, after + (before - after) * np.exp(-(times - edge) / tau))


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


def synthetic_run(tau, table, gain=0.99, input_volts=0.54):
    """Waveform and measures of an ideal conversion whose every step settles with one time constant."""
    timeline = bench.Timeline(table)
    chosen = bench.decisions(input_volts / LSB)
    times = np.unique(np.concatenate([np.arange(0, timeline.stop, 0.02 * NS),
                                      list(bench.read_times(timeline).values())]))
    level = -gain * input_volts
    values = exponential(times, timeline.hold, 0.0, level, tau)
    for bit in range(8, -1, -1):
        step = gain * LSB * 2 ** bit * (1 if chosen[bit] else -1)
        values = values + exponential(times, timeline.step(bit), 0.0, step, tau)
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


def test_a_missing_gate_net_fails():
    switches = [runner.Switch("P8", "CM", "P8_G_CM", "P8_D1_CM"), runner.Switch("P8", "RP", None, "P8_D1_RP")]
    waves = {runner.gate_vector("P8_G_CM"): tg(off=[2 * NS])[0], runner.gate_vector("P8_D1_CM"): tg(off=[2 * NS])[1]}
    with pytest.raises(runner.BenchError, match="no waveform of P8_D1_RP"):
        runner.switch_figures(TIMES, waves, switches, VDD)


def test_no_switching_fails():
    with pytest.raises(runner.BenchError, match="no break was seen"):
        figures_of({"P8": {"CM": tg(start=True), "RP": (None, np.full_like(TIMES, VDD))}})


# Environment and script

@pytest.mark.parametrize("name", ["SIGNOFF_DNL_LIMIT_LSB", "SIGNOFF_INL_LIMIT_LSB", "SIGNOFF_FS_MSPS"])
@pytest.mark.parametrize("value, says", [(None, "is not set"), ("half", "is not a number"), ("0", "positive")])
def test_missing_or_garbled_parameter_fails(tmp_path, plain_header, schematic, name, value, says):
    env = environment(tmp_path, schematic, plain_header, **{name: value})
    with pytest.raises(runner.BenchError, match=f"{name} {says}|{name} must be a {says}"):
        bench.run(env)


def test_start_up_lines_of_the_sign_off_are_kept(tmp_path, monkeypatch):
    """ngspice reads .spiceinit from its own folder first, so the bench's must carry the sign-off's lines over."""
    given = tmp_path / "init"
    given.mkdir()
    (given / ".spiceinit").write_text("set ngbehavior=hsa\nset numdgt=10\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(given))
    folder = tmp_path / "run"
    runner.run_ngspice(folder, "* one resistor\nR1 a 0 1k\nV1 a 0 1\n.op\n.end\n", "deck.sp", "deck.log")
    written = (folder / ".spiceinit").read_text().splitlines()
    print(f"the bench's .spiceinit: {written}")
    assert written == ["set ngbehavior=hsa", "set numdgt=10", "set num_threads=1"]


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


@pytest.fixture(scope="module")
def schematic_run(tmp_path_factory, schematic, run_script):
    """About 60 s on an idle core: one transient of the schematic cell at tt."""
    folder = tmp_path_factory.mktemp("schematic_run")
    library = kitdata.kit_root() / "libs.tech" / "combined" / "sky130.lib.spice"
    header = folder / "header.spice"
    header.write_text(f"* tt header\n.lib {library} tt\n.option seed=1\n.temp 27\n.param vdd=1.8\n"
                      ".param fs_msps=5\n.param dnl_limit_lsb=0.5\n.param inl_limit_lsb=1.0\n")
    print("the bench on the schematic netlist at tt")
    started = time.monotonic()
    code, printed, _ = run_script(folder, schematic, header)
    print(f"  {time.monotonic() - started:.1f} s")
    return code, printed


def test_script_on_the_schematic_at_tt(schematic_run):
    code, printed = schematic_run
    assert code == 0
    assert sorted(printed) == sorted(FIGURES)
    assert printed["overlap_count"] == 0 and printed["overlap_ps"] == 0
    assert printed["break_ps"] > 0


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


def test_schematic_weights_are_binary(schematic_run):
    code, printed = schematic_run
    assert code == 0
    off = {bit: printed[f"weight_{bit}"] for bit in range(9) if abs(printed[f"weight_{bit}"] - 2 ** bit) > 0.05}
    assert not off, f"weights more than 0.05 LSB from binary: {off}"


def test_solver_named_in_the_log():
    print("the solver lines of ngspice 45, and a log without one")
    assert runner.solver("Doing analysis at TEMP = 27.000000\n\nUsing KLU as Direct Linear Solver\n") == "KLU"
    assert runner.solver("Using SPARSE 1.3 as Direct Linear Solver\n") == "SPARSE 1.3"
    assert runner.solver("Initial Transient Solution\n") == "not named"


def test_recovered_gmin_step_is_no_error():
    recovered = "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n" \
                "Note: Starting true gmin stepping\nNote: True gmin stepping completed\n"
    assert runner.error_lines(recovered) == []
    unrecovered = "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n" \
                  "Error: Transient op failed\n"
    assert len(runner.error_lines(unrecovered)) == 2
    assert runner.error_lines("Warning: Dynamic gmin stepping failed\n") == ["Warning: Dynamic gmin stepping failed"]


# Figures of the bench

def off_top_bit(error_lsb, gain=0.8):
    """Ten-bit weights in volts with bit 8 off by error_lsb."""
    weights = list(linearity.ideal_weights(9, gain, LSB))
    weights[8] = gain * LSB * (256 + error_lsb)
    return weights, gain


def hand_top_bit(error_lsb):
    """Worst DNL and INL of bit 8 off by e, by hand.

    Every transition below the centre moves down by e and every one above it up by e, so the end-point LSB is
    1 + e/511 and the two codes beside the centre are 1 + e wide: DNL 510e / (511 + e). The INL reaches
    -510e / (511 + e) at the last transition below the centre (code 511) and the same, positive, at code 513.
    """
    return 510 * error_lsb / (511 + error_lsb)


def test_figures_by_hand():
    print("bit 8 off by +0.5 LSB at a gain of 0.8")
    weights, gain = off_top_bit(0.5)
    rows = dict(bench.figures(weights, gain, VDD, 0.5, 1.0))
    print(f"  {rows}")
    assert rows["dnl_lsb"] == pytest.approx(hand_top_bit(0.5), rel=1e-9)
    assert rows["inl_lsb"] == pytest.approx(hand_top_bit(0.5), rel=1e-9)
    assert (rows["dnl_code"], rows["inl_code"]) == (511, 511)
    assert rows["gain"] == 0.8
    assert [rows[f"weight_{bit}"] for bit in range(9)] == pytest.approx([2 ** k for k in range(8)] + [256.5],
                                                                      rel=1e-12)
    assert (rows["dnl_pass"], rows["inl_pass"]) == (1, 1)

    # Too few on bit 8 narrows the centre codes, and the worst magnitude differs from the +0.5 case
    rows = dict(bench.figures(*off_top_bit(-0.5), VDD, 0.5, 1.0))
    assert rows["dnl_lsb"] == pytest.approx(255 / 510.5, rel=1e-9)


@pytest.mark.parametrize("figure", ["dnl", "inl"])
@pytest.mark.parametrize("factor, passed", [(1.001, 0), (0.999, 1)])
def test_pass_just_past_each_limit(figure, factor, passed):
    worst = hand_top_bit(0.5)
    limits = {"dnl": 0.5, "inl": 1.0}
    limits[figure] = worst / factor
    print(f"worst |{figure.upper()}| {worst:.6f} LSB against a limit of {limits[figure]:.6f} LSB")
    rows = dict(bench.figures(*off_top_bit(0.5), VDD, limits["dnl"], limits["inl"]))
    assert rows[f"{figure}_pass"] == passed
