# Behavioural SAR loop and the linearity bench
import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from drover import couplings, linearity, solver, structure
from drover import kit as kitdata

REPO = Path(__file__).resolve().parent.parent
CASES = REPO / "tests" / "cases"
SCHEMATIC = REPO / "build" / "spice" / "sar10_cdac.spice"
PYTHON = sys.executable
VDD = 1.8
LSB = 2 * VDD / 1024
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def load_bench():
    spec = importlib.util.spec_from_file_location("linearity_bench", REPO / "benches" / "linearity.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = load_bench()


def environment(folder, netlist, header, **changes):
    values = {
        "SIGNOFF_NETLIST": str(netlist),
        "SIGNOFF_HEADER": str(header),
        "SIGNOFF_DIR": str(folder),
        "SIGNOFF_VDD": str(VDD),
        "SIGNOFF_CORNER": "tt",
        "SIGNOFF_DNL_LIMIT_LSB": "0.5",
        "SIGNOFF_INL_LIMIT_LSB": "1.0",
    }
    values.update(changes)
    return {name: value for name, value in values.items() if value is not None}


def run_script(folder, netlist, header, **changes):
    """The bench as signoff starts it; returns the exit code, the printed figures and stderr."""
    env = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    env.update(environment(folder, netlist, header, **changes))
    result = subprocess.run([PYTHON, "benches/linearity.py"], cwd=REPO, env=env, capture_output=True, text=True)
    print(result.stdout + result.stderr)
    printed = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            printed[match.group(1)] = float(match.group(2))
    return result.returncode, printed, result.stderr


@pytest.fixture
def plain_header(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text("* header without models\n.temp 27\n.param vdd=1.8\n")
    return path


# Behavioural loop

def test_three_bit_converter_by_hand():
    print("two weighted bits of 10 mV and 23 mV (0.3 of bit 0 too many on bit 1), gain 0.5")
    weights, gain = [0.010, 0.023], 0.5

    # In units of bit 0 the transitions are -3-e, -2-e, -1-e, 0, 1+e, 2+e, 3+e with e = 0.3, over a gain of 0.5
    levels = linearity.transitions(weights, gain)
    assert levels == pytest.approx([-0.066, -0.046, -0.026, 0.0, 0.026, 0.046, 0.066], abs=1e-15)

    # The end points give an LSB of (6 + 2e) / 6 units, so a unit-wide code has DNL -e / (3 + e) = -1/11 and the two
    # codes beside the centre, 1 + e wide, have 2e / (3 + e) = 2/11
    dnl, inl, lsb = linearity.endpoint_fit(levels)
    assert lsb == pytest.approx(0.022, rel=1e-12)
    assert dnl == pytest.approx(np.array([-1, -1, 2, 2, -1, -1]) / 11, abs=1e-12)
    assert inl == pytest.approx(np.array([0, -1, -2, 0, 2, 1, 0]) / 11, abs=1e-12)

    # The first of equal worst values wins: code 3 for both
    result = linearity.linearity(weights, gain)
    print(f"  DNL {result.dnl:+.6f} at code {result.dnl_code}, INL {result.inl:+.6f} at code {result.inl_code}")
    assert (result.dnl, result.dnl_code) == (pytest.approx(2 / 11, rel=1e-12), 3)
    assert (result.inl, result.inl_code) == (pytest.approx(-2 / 11, rel=1e-12), 3)
    assert result.dnl_lsb == pytest.approx(2 / 11, rel=1e-12)
    assert result.inl_lsb == pytest.approx(2 / 11, rel=1e-12)
    assert result.lsb == pytest.approx(0.022, rel=1e-12)


def test_three_bit_converter_with_a_short_bit():
    print("bit 1 0.3 of bit 0 too few: the centre codes narrow, so the worst DNL turns negative")
    result = linearity.linearity([0.010, 0.017], 0.5)

    # With e = -0.3 the centre codes have DNL 2e / (3 + e) = -2/9 and the INL peaks at +2/9
    assert (result.dnl, result.dnl_code) == (pytest.approx(-2 / 9, rel=1e-12), 3)
    assert (result.inl, result.inl_code) == (pytest.approx(2 / 9, rel=1e-12), 3)


@pytest.mark.parametrize("levels, dnl_worst, inl_worst", [
    ([0, 1, 2.6, 3.2, 4, 5, 6], (1, 0.6), (2, 0.6)),
    ([0, 1, 2, 2.8, 3.4, 5, 6], (4, 0.6), (4, -0.6)),
    ([0, 1, 1.3, 2.8, 4, 5, 6], (1, -0.7), (2, -0.7)),
    ([0, 1, 2, 3.2, 4.7, 5, 6], (4, -0.7), (4, 0.7)),
], ids=["low-positive", "high-positive", "low-negative", "high-negative"])
def test_worst_is_the_largest_magnitude_in_either_order(levels, dnl_worst, inl_worst):
    print(f"transitions {levels}")
    dnl, inl, lsb = linearity.endpoint_fit(levels)
    assert lsb == pytest.approx(1.0)
    for values, (index, value) in ((dnl, dnl_worst), (inl, inl_worst)):
        found_index, found_value = linearity.worst(values)
        print(f"  worst {found_value:+.3f} at entry {found_index} of {np.round(values, 3)}")
        assert (int(found_index), float(found_value)) == (index, pytest.approx(value, abs=1e-12))


def test_brute_force_loop_agrees_with_transitions():
    rng = np.random.default_rng(7)
    for trial in range(4):
        gain = rng.uniform(0.5, 1.0)
        weights = linearity.ideal_weights(9, gain, LSB) * (1 + 2e-3 * rng.standard_normal(9))
        levels = linearity.transitions(weights, gain)
        print(f"trial {trial}: gain {gain:.4f}, weights in LSB {np.round(weights / (gain * LSB), 3)}")
        assert np.all(np.diff(levels) > 0), "the trial needs a monotonic converter"

        # Below each transition the loop gives the code under it, above it the code over it
        gap = np.min(np.diff(levels)) / 10
        codes = np.arange(1, 1024)
        assert np.array_equal(linearity.convert(levels - gap, weights, gain), codes - 1)
        assert np.array_equal(linearity.convert(levels + gap, weights, gain), codes)

        # A random sweep counts the transitions below each input
        inputs = rng.uniform(-1.1 * VDD, 1.1 * VDD, 20000)
        assert np.array_equal(linearity.convert(inputs, weights, gain), np.searchsorted(levels, inputs))


@pytest.mark.parametrize("weights, gain, says", [
    ([1.0, -2.0, 4.0], 1.0, "positive"),
    ([1.0, 0.0, 4.0], 1.0, "positive"),
    ([1.0, 2.0, 4.0], 0.0, "positive"),
    ([1.0, 2.0, 4.0], -0.5, "positive"),
    ([1.0, float("nan"), 4.0], 1.0, "finite"),
    ([1.0, 2.0, 4.0], float("inf"), "finite"),
    ([], 1.0, "no bit weights"),
    (1.0, 1.0, "no bit weights"),
    ([1.0, 2.0, 4.0], [1.0, 1.0], "does not match"),
    ([[1.0, 2.0, 4.0]], 1.0, "does not match"),
    ([[1.0, 2.0, 4.0], [1.0, 2.0, 4.0]], [1.0, 1.0], "one converter"),
])
def test_garbled_inputs_fail(weights, gain, says):
    print(f"weights {weights}, gain {gain}")
    with pytest.raises(linearity.LinearityError, match=says):
        linearity.linearity(weights, gain)


def test_too_few_transitions_and_a_batch_in_convert_fail():
    with pytest.raises(linearity.LinearityError, match="three transitions"):
        linearity.endpoint_fit([0.0, 1.0])
    with pytest.raises(linearity.LinearityError, match="one converter"):
        linearity.convert(0.0, [[1.0, 2.0]], [1.0])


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


# Log and netlist

def test_log_of_a_run_reads():
    values = bench.read_measures((CASES / "linearity_log_good.txt").read_text(), bench.measure_names())
    weights, gain = bench.weights_and_gain(values, VDD)
    print(f"gain {gain:.6f}, bit 8 {weights[8]:.6f} V, bit 0 {weights[0]:.6e} V")
    assert len(values) == 20
    assert values["bit3_after"] == 2.094983e-02
    assert gain == pytest.approx((1.546053 + 1.844926e-09) / VDD, rel=1e-12)
    assert weights[3] == pytest.approx(2.094983e-02 + 1.358410e-09, rel=1e-12)


@pytest.mark.parametrize("case, says", [
    ("missing_measure", "bit3_after missing"),
    ("garbled_number", "bit3_after is not a number"),
    ("not_finite", "bit3_after is not finite"),
    ("ngspice_error", "out of interval"),
])
def test_bad_log_fails(case, says):
    print(f"reading linearity_log_{case}.txt")
    with pytest.raises(bench.BenchError, match=says):
        bench.read_measures((CASES / f"linearity_log_{case}.txt").read_text(), bench.measure_names())


def test_netlist_without_the_subckt_fails():
    with pytest.raises(bench.BenchError, match="no .subckt sar10_cdac"):
        bench.read_ports(CASES / "linearity_no_subckt.spice")


def test_netlist_without_a_bit_port_fails():
    ports = bench.read_ports(CASES / "linearity_no_bit_port.spice")
    with pytest.raises(bench.BenchError, match="no port BN3 .the bit 3 of half N."):
        bench.find_nets(ports)


@pytest.mark.parametrize("dropped, says", [
    ("TN", "no port TN"),
    ("BPS", "no port BPS"),
    ("LP1", "no ladder node ports"),
    ("LN4", "4 and 3 ladder nodes"),
])
def test_ports_missing_a_net_fail(dropped, says):
    ports = [port for port in bench.read_ports(CASES / "linearity_ideal.spice") if port != dropped]
    with pytest.raises(bench.BenchError, match=says):
        bench.find_nets(ports)


def test_deck_holds_every_floating_node_and_drives_every_bottom_plate(tmp_path):
    ports = bench.read_ports(CASES / "linearity_ideal.spice")
    text = bench.deck(ports, bench.find_nets(ports), tmp_path / "header.spice", CASES / "linearity_ideal.spice", VDD)
    switched = re.findall(r"^S\S+ (\S+) vcm reset 0 bench_switch$", text, re.MULTILINE)
    driven = re.findall(r"^V(\S+) \1 0 PWL\(", text, re.MULTILINE)
    assert sorted(switched) == sorted(["TP", "TN", "LP1", "LP2", "LP3", "LP4", "LN1", "LN2", "LN3", "LN4"])
    assert sorted(set(driven) & set(ports)) == sorted(port for port in ports if port[0] == "B")
    assert "rshunt" not in text.lower()
    assert len(re.findall(r"^\.meas tran ", text, re.MULTILINE)) == 20


@pytest.mark.parametrize("name", ["SIGNOFF_DNL_LIMIT_LSB", "SIGNOFF_INL_LIMIT_LSB"])
@pytest.mark.parametrize("value, says", [(None, "is not set"), ("half", "is not a number")])
def test_missing_or_garbled_limit_fails(tmp_path, plain_header, name, value, says):
    env = environment(tmp_path, CASES / "linearity_ideal.spice", plain_header, **{name: value})
    with pytest.raises(bench.BenchError, match=f"{name} {says}"):
        bench.run(env)


# End to end

def test_script_fails_without_figures_on_a_bad_netlist(tmp_path, plain_header):
    print("the bench on a netlist without BN3")
    code, printed, stderr = run_script(tmp_path, CASES / "linearity_no_bit_port.spice", plain_header)
    assert code != 0
    assert "no port BN3" in stderr
    assert printed == {}


def test_script_fails_without_figures_on_an_ngspice_error(tmp_path, plain_header):
    print("the bench on a netlist with a device that ngspice does not know")
    code, printed, stderr = run_script(tmp_path, CASES / "linearity_unknown_device.spice", plain_header)
    assert code != 0
    assert "unknown subckt" in stderr
    assert printed == {}


def test_script_on_an_ideal_array_by_hand(tmp_path, plain_header):
    print("the bench on ideal C elements, Cu = 10 fF, 3 Cu from each top plate to VSS")
    code, printed, _ = run_script(tmp_path, CASES / "linearity_ideal.spice", plain_header)
    assert code == 0

    # 32 Cu sampled against 31 + 1 + 1 (the ladder through Cc) + 3 Cu on the top plate
    assert printed["gain"] == pytest.approx(32 / 36, rel=1e-6)
    for bit in range(9):
        assert printed[f"weight_{bit}"] == pytest.approx(2 ** bit, rel=1e-5)
    assert printed["dnl_lsb"] < 1e-3 and printed["inl_lsb"] < 1e-3
    assert (printed["dnl_pass"], printed["inl_pass"]) == (1, 1)


def schematic_model():
    """Weight of each bit in LSB and the input gain of the built description, from the charge model."""
    array = structure.build_array(structure.load_design())
    kit = kitdata.load()
    units = {unit.name: unit for half in array.halves for unit in half.units}
    halves = {}
    for side in ("P", "N"):
        half = solver.array_half(array, side)
        half.capacitors = [
            solver.Capacitor(cap.name, cap.plate_a, cap.plate_b,
                             couplings.mim_value([f"w={units[cap.name].w_um}", f"l={units[cap.name].l_um}"],
                                                 cap.name, kit))
            for cap in half.capacitors]
        halves[side] = half
    converter = solver.Converter(halves["P"], halves["N"], sampling="msb")

    # P bit k goes up by vdd/2 and N bit k down by vdd/2; the sampled nets move the same way
    steps = {side: solver.weights(half) for side, half in halves.items()}
    sampled = {side: sum(solver.weights(half, sorted(converter.sampled_nets(half))).values())
               for side, half in halves.items()}
    gain = (sampled["P"] + sampled["N"]) / 2
    weights = [(steps["P"][bit] + steps["N"][bit]) * VDD / 2 / (gain * LSB) for bit in range(array.weighted_bits)]
    return weights, gain


def test_script_on_the_schematic_against_the_charge_model(tmp_path):
    if not SCHEMATIC.is_file():
        print("building the schematic netlist")
        subprocess.run([PYTHON, "-m", "drover.cli", "build"], cwd=REPO, check=True)
    library = kitdata.kit_root() / "libs.tech" / "combined" / "sky130.lib.spice"
    header = tmp_path / "header.spice"
    header.write_text(f"* tt header\n.lib {library} tt\n.temp 27\n.param vdd=1.8\n")

    print("the bench on the schematic netlist at tt")
    code, printed, _ = run_script(tmp_path, SCHEMATIC, header)
    assert code == 0
    weights, gain = schematic_model()
    print(f"  charge model: gain {gain:.8f}, weights {np.round(weights, 6)}")
    assert printed["gain"] == pytest.approx(gain, rel=1e-4)
    for bit, weight in enumerate(weights):
        assert printed[f"weight_{bit}"] == pytest.approx(weight, rel=1e-4)


def test_start_up_lines_of_the_sign_off_are_kept(tmp_path, monkeypatch):
    """ngspice reads .spiceinit from its own folder first, so the bench's must carry the sign-off's lines over."""
    given = tmp_path / "init"
    given.mkdir()
    (given / ".spiceinit").write_text("set ngbehavior=hsa\nset numdgt=10\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(given))
    folder = tmp_path / "run"
    bench.run_ngspice(folder, "* one resistor\nR1 a 0 1k\nV1 a 0 1\n.op\n.end\n")
    written = (folder / ".spiceinit").read_text().splitlines()
    print(f"the bench's .spiceinit: {written}")
    assert written == ["set ngbehavior=hsa", "set numdgt=10", "set num_threads=1"]
