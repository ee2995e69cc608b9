# Linearity bench on the cell with its switches
import importlib.util
import re
import time
from pathlib import Path

import pytest

from drover import bench as runner
from drover import linearity, structure, switchbank
from drover import kit as kitdata

REPO = Path(__file__).resolve().parent.parent
CASES = REPO / "tests" / "cases"
SCRIPT = "benches/linearity.py"
VDD = 1.8
VCM = VDD / 2
LSB = 2 * VDD / 1024
LADDER = 2
FIGURES = (["dnl_lsb", "inl_lsb", "dnl_pass", "inl_pass", "dnl_code", "inl_code", "gain"]
           + [f"weight_{bit}" for bit in range(9)])
RUN_LOG = CASES / "linearity_op_log_tt.txt"
TRANSIENT_FIGURES = CASES / "linearity_transient_figures_tt.txt"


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


# Analyses and decoding

def test_analyses_are_the_hold_state_and_one_state_a_bit():
    names = [analysis.name for analysis in bench.analyses()]
    print(names)
    assert names == ["hold_reference", "hold_injection"] + [f"bit{bit}_reference" for bit in range(8, -1, -1)]
    assert [analysis.bit for analysis in bench.analyses()] == [None, None] + list(range(8, -1, -1))


def test_plate_states_follow_the_decoding():
    # UP takes the P half's plate to VREFP and the N half's to VREFN; every other plate stays on VCM
    bit5 = bench.Analysis("bit5", "reference", 5)
    hold = bench.Analysis("hold", "reference")
    for side, bit, net in bench.plates():
        want = {"P": "RP", "N": "RN"}[side] if bit == 5 else "CM"
        assert bench.plate_state(bit5, side, bit) == want, net
        assert bench.plate_state(hold, side, bit) == "CM", net
    assert switchbank.state_source("P", "RP") == "VREFP" and switchbank.state_source("N", "RN") == "VREFN"
    assert len(bench.plates()) == 20
    assert ("P", None, "BPS") in bench.plates() and ("N", 0, "BN0") in bench.plates()


def test_stimulus_of_each_analysis():
    reference = bench.stimulus(bench.Analysis("bit3", "reference", 3), VDD)
    injection = bench.stimulus(bench.Analysis("hold", "injection"), VDD)
    assert reference == {"VREFP": 0.9, "VREFN": -0.9, "VCM": 0.0, "INJECTP": 0.0, "INJECTN": 0.0}
    assert injection == {"VREFP": 0.0, "VREFN": 0.0, "VCM": 0.0, "INJECTP": 1.0, "INJECTN": -1.0}


# Deck

def control_walk(text):
    """Levels of the controls and small-signal amplitudes in force at each ac line of the control section, with the
    op plot each analysis reads."""
    dc = {name: float(value) for name, value in re.findall(r"^V(up\d|dn\d|sample|sample_top) \S+ 0 (\S+)$", text,
                                                             re.MULTILINE)}
    ac = {}
    found = []
    control = text.split(".control\n")[1]
    for line in control.splitlines():
        altered = re.fullmatch(r"alter @v(\w+)\[(dc|acmag|acphase)\] = (\S+)", line)
        if altered:
            name, what, value = altered.groups()
            if what == "dc":
                dc[name] = float(value)
            else:
                ac.setdefault(name, {})[what] = float(value)
        elif line.startswith("ac "):
            signed = {name: parts.get("acmag", 0) * (-1 if parts.get("acphase") == 180 else 1)
                      for name, parts in ac.items()}
            found.append({"line": line, "raised": sorted(name for name, level in dc.items() if level > 0),
                          "amplitudes": {name: value for name, value in signed.items() if value}, "reads": set()})
        elif line.startswith("let ") and found:
            found[-1]["reads"].update(re.findall(r"\b(op\d+)\.", line))
    return found


def test_deck_sources_states_and_analyses(tmp_path, schematic):
    ports = runner.read_ports(schematic)
    text = bench.deck(ports, LADDER, tmp_path / "header.spice", schematic, VDD)
    netlist_part = text.split(".control")[0]

    # Every port is on a bench source or ground, and only bench holders and injectors touch inner nets
    instance = re.search(r"^Xdut (.*) sar10_cdac$", netlist_part, re.MULTILINE).group(1).split()
    assert instance == [runner.bench_net(port) for port in ports]
    sources = dict(re.findall(r"^V(\w+) (\w+) 0 ", netlist_part, re.MULTILINE))
    assert sorted(set(instance) - {"0", "tp", "tn"}) == sorted(set(sources.values()) - {"hold", "injectp",
                                                                                         "injectn"})
    elements = [line for line in netlist_part.splitlines() if line[:1].isalpha() and not line.startswith(("V", "Xdut"))]
    holders = sorted(line.split()[1] for line in elements if line.startswith("L"))
    assert holders == sorted(["tp", "tn", "xdut.lp1", "xdut.lp2", "xdut.ln1", "xdut.ln2"])
    assert all(line.split()[2:] == ["hold", "1e+09"] for line in elements if line.startswith("L"))
    assert sorted(line for line in elements if line.startswith("C")) == ["Cinjectn injectn xdut.bns 1e-12",
                                                                          "Cinjectp injectp xdut.bps 1e-12"]
    assert len(elements) == 8
    assert "rshunt" not in text.lower()
    assert re.search(r"^Vhold hold 0 0\.9$", netlist_part, re.MULTILINE)
    assert re.findall(r"^\.options (.*)$", text, re.MULTILINE) == ["noopiter keepopinfo", "klu"]

    # One small-signal analysis a state, each with its own controls, stimulus and operating point
    walked = control_walk(text)
    assert len(walked) == 11
    for number, (analysis, step) in enumerate(zip(bench.analyses(), walked), 1):
        print(f"{analysis.name}: {step['raised']} {step['amplitudes']}")
        assert step["line"] == "ac lin 1 100000 100000"
        assert step["raised"] == ([f"up{analysis.bit}"] if analysis.bit is not None else [])
        if analysis.stimulus == "reference":
            assert step["amplitudes"] == {"vrefp": 0.9, "vrefn": -0.9}
        else:
            assert step["amplitudes"] == {"injectp": 1.0, "injectn": -1.0}
        assert step["reads"] == {f"op{number}"}

    # Every printed value is read by name, and only the read vectors are saved
    printed = re.findall(r"^print (.*)$", text, re.MULTILINE)
    assert [line.split() for line in printed] == [bench.vector_names(analysis, LADDER)
                                                  for analysis in bench.analyses()]
    saved = re.search(r"^\.save (.*)$", text, re.MULTILINE).group(1).split()
    assert len(saved) == 2 + 20 + 4 and "v(xdut.bps)" in saved and "v(xdut.ln2)" in saved


# Log of a run

def run_values():
    return runner.read_measures(RUN_LOG.read_text(), bench.measure_names(LADDER))


def test_log_of_a_run_reads():
    values = run_values()
    bench.check_nodes(values, LADDER, VDD)
    weights, gain = bench.weights_and_gain(values, LADDER)
    print(f"gain {gain:.8f}, weights in LSB {[round(weight / (gain * LSB), 5) for weight in weights]}")
    assert len(values) == 11 * (4 + 20 * 3 + 6)
    assert values["bit8_reference_bp8_dc"] == 1.799964248963

    # Bit 8 of the P half by hand: the top plate's change over the plate's change, times the plate's DC step
    top = complex(values["bit8_reference_tp_re"] - values["hold_reference_tp_re"],
                  values["bit8_reference_tp_im"] - values["hold_reference_tp_im"])
    plate = complex(values["bit8_reference_bp8_re"] - values["hold_reference_bp8_re"],
                    values["bit8_reference_bp8_im"] - values["hold_reference_bp8_im"])
    ratio = (top / plate).real
    print(f"P half of bit 8: charge ratio {ratio:.8f}, plate step {1.799964248963 - 0.9000000026005:.9f} V")
    assert ratio == pytest.approx(0.4471373, abs=1e-7)
    assert bench.charge_ratio(values, "bit8_reference", "P", "BP8", "hold_reference") == pytest.approx(ratio,
                                                                                                       rel=1e-12)


def edit_line(text, name, new):
    """The log with the line of one printed value replaced, or removed when new is None."""
    pattern = re.compile(rf"^{re.escape(name)} = \S+$", re.MULTILINE)
    assert len(pattern.findall(text)) == 1
    return pattern.sub("" if new is None else new, text)


@pytest.mark.parametrize("change, says", [
    (lambda text: edit_line(text, "bit3_reference_bn3_dc", None), "bit3_reference_bn3_dc missing"),
    (lambda text: text + "bit3_reference_tp_re = 1.0\n", "bit3_reference_tp_re appears 2 times"),
    (lambda text: edit_line(text, "bit3_reference_tp_re", "bit3_reference_tp_re = 1.0e-0x3"), "is not a number"),
    (lambda text: edit_line(text, "hold_injection_bps_re", "hold_injection_bps_re = nan"), "not finite"),
    (lambda text: text + "Error: no such vector op12.v(xdut.bp8)\n", "no such vector"),
    (lambda text: text + "Warning: Dynamic gmin stepping failed\n", "gmin stepping failed"),
])
def test_bad_log_fails(change, says):
    text = change(RUN_LOG.read_text())
    with pytest.raises(runner.BenchError, match=says):
        runner.read_measures(text, bench.measure_names(LADDER))


def test_an_empty_log_fails():
    with pytest.raises(runner.BenchError, match="hold_reference_tp_re missing"):
        runner.read_measures("", bench.measure_names(LADDER))


# Charge ratios and weights

def model_values(ratios, injected=0.01, well=0.0, deficit=0.0, drop=0.0, vdd=VDD):
    """Printed values of an ideal cell whose half-plates hold the given charge ratios, in every analysis.

    well is the top plates' response to the references that bypasses every plate. A plate on VREFP follows only
    1 - deficit of the stimulus and sits drop volts below VREFP.
    """
    values = {}
    for analysis in bench.analyses():
        amplitudes = bench.stimulus(analysis, vdd)
        tops = {"P": well if analysis.stimulus == "reference" else 0.0}
        tops["N"] = tops["P"]
        for side, bit, net in bench.plates():
            state = bench.plate_state(analysis, side, bit)
            source = switchbank.state_source(side, state)
            level = bench.source_levels(vdd)[source] - (drop if source == "VREFP" else 0.0)
            follows = amplitudes[source] * (1 - deficit if source == "VREFP" else 1.0)
            if analysis.stimulus == "injection" and bit is None:
                follows = injected if side == "P" else -injected
            label = f"{analysis.name}_{net.lower()}"
            values.update({f"{label}_re": follows, f"{label}_im": 0.0, f"{label}_dc": level})
            tops[side] += ratios[side, bit] * follows
        for side, top in (("P", "tp"), ("N", "tn")):
            values.update({f"{analysis.name}_{top}_re": tops[side], f"{analysis.name}_{top}_im": 0.0})
        for node in bench.floating_nodes(LADDER):
            values[f"{analysis.name}_{bench.node_label(node)}_dc"] = vdd / 2
    return values


UNIT = 1 / 300


def binary_ratios(unit=UNIT):
    """Charge ratios of an ideal array: 2^(bit-2) units on the MSBs, a half and a quarter unit through the ladder,
    and one unit on the input unit, in each half."""
    ratios = {}
    for side in ("P", "N"):
        ratios.update({(side, bit): unit * 2.0 ** (bit - LADDER) for bit in range(9)})
        ratios[side, None] = unit
    return ratios


def test_weights_and_gain_by_hand():
    # 128 units sample the input, so the gain is 128 units' share; a bit's plates both step by vdd/2
    values = model_values(binary_ratios())
    bench.check_nodes(values, LADDER, VDD)
    weights, gain = bench.weights_and_gain(values, LADDER)
    print(f"gain {gain:.6f}, weights {weights}")
    assert gain == pytest.approx(128 * UNIT, rel=1e-12)
    assert weights == pytest.approx([2 * 0.9 * UNIT * 2.0 ** (bit - 2) for bit in range(9)], rel=1e-12)
    rows = dict(bench.figures(weights, gain, VDD, 0.5, 1.0))
    assert [rows[f"weight_{bit}"] for bit in range(9)] == pytest.approx([2.0 ** bit for bit in range(9)], rel=1e-12)
    assert rows["dnl_lsb"] == pytest.approx(0, abs=1e-9) and rows["inl_lsb"] == pytest.approx(0, abs=1e-9)


def test_paths_that_bypass_the_plates_cancel():
    # The references also move the top plates through the switches' n-wells, in every state alike
    plain = bench.weights_and_gain(model_values(binary_ratios()), LADDER)
    walled = bench.weights_and_gain(model_values(binary_ratios(), well=2.7e-3 * 0.9), LADDER)
    assert walled[0] == pytest.approx(plain[0], rel=1e-12) and walled[1] == pytest.approx(plain[1], rel=1e-12)


def test_a_plate_short_of_its_stimulus_weighs_by_its_own_step():
    # Leaking switches, as at ss and 125 °C: the plate follows 0.98 of VREFP's stimulus and sits 1.2 mV below VREFP
    values = model_values(binary_ratios(), deficit=0.02, drop=1.2e-3)
    bench.check_nodes(values, LADDER, VDD)
    weights, gain = bench.weights_and_gain(values, LADDER)
    want = UNIT * 64 * ((0.9 - 1.2e-3) + 0.9)
    print(f"bit 8: {weights[8]:.9f} V, by hand {want:.9f} V")
    assert weights[8] == pytest.approx(want, rel=1e-12)
    assert gain == pytest.approx(128 * UNIT, rel=1e-12)


def test_a_weight_of_the_wrong_sign_fails():
    ratios = binary_ratios()
    ratios["P", 5] = ratios["N", 5] = -ratios["P", 5]
    with pytest.raises(runner.BenchError, match="bit 5 went UP and moved the top plates by -.* the wrong way"):
        bench.weights_and_gain(model_values(ratios), LADDER)


def test_a_gain_that_is_not_positive_fails():
    # An input unit that takes back more than the MSBs hold
    ratios = binary_ratios()
    ratios["P", None] = ratios["N", None] = -200 * UNIT
    with pytest.raises(runner.BenchError, match="not a positive one"):
        bench.weights_and_gain(model_values(ratios), LADDER)


def test_a_plate_that_does_not_move_fails():
    values = model_values(binary_ratios(), injected=0.0)
    with pytest.raises(runner.BenchError, match="hold_injection: plate BPS did not move"):
        bench.weights_and_gain(values, LADDER)


@pytest.mark.parametrize("factor, passes", [(0.99, True), (1.01, False)])
@pytest.mark.parametrize("where", ["plate level", "plate stimulus", "floating node"])
def test_node_checks_just_past_each_tolerance(where, factor, passes):
    values = model_values(binary_ratios())
    if where == "plate level":
        values["bit4_reference_bn4_dc"] += factor * bench.LEVEL_TOLERANCE
        says = "bit4_reference: plate BN4 sits at .* not at VREFN"
    elif where == "plate stimulus":
        values["bit4_reference_bp4_re"] -= factor * bench.PLATE_TOLERANCE * VDD / 2
        says = "bit4_reference: plate BP4 follows .* on VREFP, so its RP switch does not hold it"
    else:
        values["hold_injection_ln2_dc"] -= factor * bench.LEVEL_TOLERANCE
        says = "hold_injection: ln2 sits at .* not at VCM"
    print(f"{where} off by {factor} of its tolerance")
    if passes:
        bench.check_nodes(values, LADDER, VDD)
    else:
        with pytest.raises(runner.BenchError, match=says):
            bench.check_nodes(values, LADDER, VDD)


def test_a_plate_on_the_wrong_source_fails():
    values = model_values(binary_ratios())
    values["hold_reference_bp7_dc"] = VDD
    with pytest.raises(runner.BenchError, match="hold_reference: plate BP7 sits at 1.8 V, not at VCM"):
        bench.check_nodes(values, LADDER, VDD)


# Second simulation

def transient_figures():
    printed = {}
    for line in TRANSIENT_FIGURES.read_text().splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        if match:
            printed[match.group(1)] = float(match.group(2))
    return printed


def test_weights_agree_with_the_transient_at_tt():
    """The transient bench stepped every bit of the same extracted cell at tt and read the settled top plates."""
    values = run_values()
    weights, gain = bench.weights_and_gain(values, LADDER)
    rows = dict(bench.figures(weights, gain, VDD, 0.5, 1.0))
    transient = transient_figures()
    for bit in range(9):
        difference = rows[f"weight_{bit}"] - transient[f"weight_{bit}"]
        print(f"bit {bit}: operating points {rows[f'weight_{bit}']:.6f} LSB, transient "
              f"{transient[f'weight_{bit}']:.6f} LSB, {difference:+.6f} LSB")
        assert abs(difference) <= 0.005
    print(f"gain: operating points {gain:.7f}, transient {transient['gain']:.7f}")
    assert gain == pytest.approx(transient["gain"], rel=1e-4)


# Netlist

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


def test_plate_nets_of_the_schematic(tmp_path, schematic):
    bench.check_plate_nets(schematic)
    with pytest.raises(runner.BenchError, match="has no bottom plate net BNS$"):
        bench.check_plate_nets(edited(schematic, tmp_path, ("BNS", "BNX")))


def test_ports_in_another_order_are_driven_by_name(tmp_path, schematic):
    text = schematic.read_text().replace("TP TN VINP VINN", "VINN TN VINP TP", 1)
    path = tmp_path / "reordered.spice"
    path.write_text(text)
    ports = runner.read_ports(path)
    runner.check_ports(ports)
    deck = bench.deck(ports, LADDER, tmp_path / "header.spice", path, VDD)
    assert re.search(r"^Xdut vinn tn vinp tp ", deck, re.MULTILINE)


# Waveforms of the shared runner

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
    print("the bench on a cell with its plate nets and a device that ngspice does not know")
    plates = [f"C{net} {net} {'TP' if side == 'P' else 'TN'} 1p" for side, _, net in bench.plates()]
    path = cell_without_switches(tmp_path, "\n".join(["Xa TP LP1 LP2 nosuchcell", "Xb TN LN1 LN2 nosuchcell"] + plates))
    code, printed, stderr = run_script(tmp_path, path, plain_header)
    assert code != 0
    assert "nosuchcell" in stderr.lower()
    assert printed == {}


def test_script_fails_without_figures_when_the_plate_nets_are_missing(tmp_path, plain_header,
                                                                      cell_without_switches, run_script):
    print("the bench on resistors and capacitors with the cell's ports and ladder nodes, and no bottom plates")
    body = "\n".join([f"R{net} {net} VCM 1k" for net in ("TP", "TN", "LP1", "LP2", "LN1", "LN2")]
                     + ["CP TP VINP 1p", "CN TN VINN 1p"])
    code, printed, stderr = run_script(tmp_path, cell_without_switches(tmp_path, body), plain_header)
    assert code != 0
    assert "has no bottom plate net BP8 BP7" in stderr
    assert printed == {}


@pytest.fixture(scope="module")
def schematic_run(tmp_path_factory, schematic, run_script):
    """About 30 s on one core: the operating points and small-signal analyses of the schematic cell at tt."""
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


def test_newton_iterations_of_the_last_rusage():
    log = "Total iterations = 95\nhold_reference_tp_re = 1.0\n Total iterations = 1069 \n"
    assert runner.newton_iterations(log) == 1069
    assert runner.newton_iterations("Total analysis time (seconds) = 1.5\n") is None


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


def test_true_gmin_step_recovered_by_source_stepping_is_no_error():
    log = ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
           "Note: Starting true gmin stepping\nWarning: True gmin stepping failed\n"
           "Note: Starting source stepping\nNote: Source stepping completed\n")
    print(runner.error_lines(log))
    assert runner.error_lines(log) == []


def test_true_gmin_step_without_recovery_is_an_error():
    log = "Note: Starting true gmin stepping\nWarning: True gmin stepping failed\n"
    assert runner.error_lines(log) == ["Warning: True gmin stepping failed"]
