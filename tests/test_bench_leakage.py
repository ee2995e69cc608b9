# Leakage bench on the cell with its switches
import importlib.util
import re
import time
from pathlib import Path

import numpy as np
import pytest

from drover import bench as runner
from drover import kit as kitdata
from drover import switchbank, timing

REPO = Path(__file__).resolve().parent.parent
CASES = REPO / "tests" / "cases"
SCRIPT = "benches/leakage.py"
VDD = 1.8
VCM = VDD / 2
LSB = 2 * VDD / 1024
LADDER = 2
GAIN = 0.9
WINDOW = 25e-9
FIGURES = ["residue_lsb", "residue_code", "plate_offset_mv", "vrefp_ua", "droop_lsb"]

# The run of the log: ff, 125 °C, vdd 1.98 V, VDDD at 1.98 V and 1.93 V, at the gain of design/sar10.json then
RUN_LOG = CASES / "leakage_log_ff_125_1v98.txt"
RUN_VDD = 1.98
RUN_GAIN = 0.8945355771


def load_bench():
    spec = importlib.util.spec_from_file_location("leakage_bench", REPO / SCRIPT)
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


def state(name):
    found = [state for state in bench.states() if state.name == name]
    assert len(found) == 1, name
    return found[0]


# States and decoding

def test_states_are_every_code_and_both_held_samples_at_each_vddd_level():
    names = [state.name for state in bench.states()]
    print(names)
    codes = [1, 127, 255, 256, 511, 512, 767, 768, 896, 1022]
    want = []
    for supply in ("vdd", "trough"):
        want += [f"code{code}_{supply}" for code in codes] + [f"held_positive_{supply}", f"held_negative_{supply}"]
    assert names == want
    assert 255 in bench.CODES_READ and 768 in bench.CODES_READ


@pytest.mark.parametrize("code, raised", [
    (255, ["dn8", "dn7", "up6", "up5", "up4", "up3", "up2", "up1", "up0"]),
    (768, ["up8", "up7", "dn6", "dn5", "dn4", "dn3", "dn2", "dn1", "dn0"]),
    (1, ["dn8", "dn7", "dn6", "dn5", "dn4", "dn3", "dn2", "dn1", "dn0"]),
    (1022, ["up8", "up7", "up6", "up5", "up4", "up3", "up2", "up1", "up0"]),
    (512, ["up8", "dn7", "dn6", "dn5", "dn4", "dn3", "dn2", "dn1", "dn0"]),
    (511, ["dn8", "up7", "up6", "up5", "up4", "up3", "up2", "up1", "up0"]),
])
def test_decisions_of_a_code_by_hand(code, raised):
    # Decision k + 1 of the code (its bit k + 1) sets UP[k] when it is 1 and DN[k] when it is 0
    print(f"code {code} = {code:010b}: {raised}")
    assert bench.raised(bench.State("vdd", code=code)) == raised


def test_decisions_agree_with_an_ideal_sar_of_the_code_centre():
    # An ideal SAR on binary weights takes a bit UP when the held top plates, at minus the input, lie below zero
    for code in range(1024):
        top = -(code + 0.5 - 512)
        chosen = {}
        for bit in range(8, -1, -1):
            chosen[bit] = top < 0
            top += 2 ** bit if chosen[bit] else -2 ** bit
        assert bench.decisions(code) == chosen, code


@pytest.mark.parametrize("code", [-1, 1024])
def test_a_code_outside_ten_bits_fails(code):
    with pytest.raises(runner.BenchError, match=f"code {code} is not a code of 10 bits"):
        bench.decisions(code)


def test_plate_states_follow_the_decoding():
    # Code 768 sends bits 8 and 7 UP and the rest DN: the P half goes to VREFP on UP and the N half to VREFN
    code = bench.State("trough", code=768)
    held = bench.State("vdd", sign="positive")
    for side, bit, net in bench.plates():
        if bit is None:
            want = "CM"
        elif bit >= 7:
            want = "RP" if side == "P" else "RN"
        else:
            want = "RN" if side == "P" else "RP"
        assert bench.plate_state(code, side, bit) == want, net
        assert bench.plate_state(held, side, bit) == "CM", net
    assert len(bench.plates()) == 20
    assert ("P", None, "BPS") in bench.plates() and ("N", 0, "BN0") in bench.plates()


def test_a_bit_with_both_controls_or_neither_sits_on_vcm(monkeypatch):
    monkeypatch.setattr(bench, "raised", lambda state: ["up4", "dn4", "up3"])
    code = bench.State("vdd", code=1)
    assert [bench.plate_state(code, side, 4) for side in ("P", "N")] == ["CM", "CM"]
    assert [bench.plate_state(code, side, 3) for side in ("P", "N")] == ["RP", "RN"]
    assert [bench.plate_state(code, side, 2) for side in ("P", "N")] == ["CM", "CM"]


@pytest.mark.parametrize("code", [1, 255, 512, 768, 1022])
def test_inputs_sit_at_the_code_centre(code):
    vinp, vinn = bench.input_levels(bench.State("vdd", code=code), VDD)
    print(f"code {code}: VINP {vinp:.6f} V, VINN {vinn:.6f} V")
    assert vinp - vinn == pytest.approx((code + 0.5 - 512) * 2 * VDD / 1024, abs=1e-12)
    assert (vinp + vinn) / 2 == pytest.approx(VCM, abs=1e-12)
    assert int(np.floor((vinp - vinn) / LSB + 512)) == code


def test_held_samples_by_hand():
    # VINP = vdd - vdd/1024 and VINN = vdd/1024 for the positive sample; TP = VCM - g (VINP - VCM)
    positive, negative = bench.State("vdd", sign="positive"), bench.State("trough", sign="negative")
    assert bench.input_levels(positive, VDD) == pytest.approx((VDD - VDD / 1024, VDD / 1024), abs=1e-12)
    assert bench.input_levels(negative, VDD) == pytest.approx((VDD / 1024, VDD - VDD / 1024), abs=1e-12)
    offset = GAIN * (VDD / 2 - VDD / 1024)
    assert bench.held_tops(positive, VDD, GAIN) == pytest.approx((VCM - offset, VCM + offset), abs=1e-12)
    assert bench.held_tops(negative, VDD, GAIN) == pytest.approx((VCM + offset, VCM - offset), abs=1e-12)
    assert bench.held_tops(bench.State("vdd", code=255), VDD, GAIN) == (VCM, VCM)


@pytest.mark.parametrize("fs_msps, window", [(5, 25e-9), (10, 12.5e-9)])
def test_window_is_two_decision_cycles(fs_msps, window):
    assert bench.HELD_CYCLES * timing.table(fs_msps).clock == pytest.approx(window, rel=1e-12)


# Deck

def write_deck(folder, netlist_path, vdd=VDD, ripple=50.0, gain=GAIN):
    ports = runner.read_ports(netlist_path)
    return bench.deck(ports, LADDER, folder / "header.spice", netlist_path, vdd, ripple, gain)


def deck_sources(text):
    """Names of the voltage sources of the deck, in lower case."""
    netlist_part = text.split(".control")[0]
    return {name.lower() for name in re.findall(r"^V(\w+) ", netlist_part, re.MULTILINE)}


def analysis_walk(text):
    """Levels of every source in force at each analysis line of the control section, with the op plots that the
    lines after it read and the names it prints."""
    netlist_part, control = text.split(".control\n")
    dc = {}
    for name, rest in re.findall(r"^V(\w+) \S+ 0 (.*)$", netlist_part, re.MULTILINE):
        dc[name.lower()] = float(rest.split()[1] if rest.startswith("dc ") else rest.split()[0])
    acmag = {"tp": 0.0, "tn": 0.0}
    found = []
    for line in control.splitlines():
        altered = re.fullmatch(r"alter @v(\w+)\[(dc|acmag)\] = (\S+)", line)
        if altered:
            name, what, value = altered.groups()
            (dc if what == "dc" else acmag)[name] = float(value)
        elif line == "op" or line.startswith("ac "):
            found.append({"line": line, "dc": dict(dc), "acmag": dict(acmag), "reads": set(), "printed": []})
        elif line.startswith("let ") and found:
            found[-1]["reads"].update(re.findall(r"\b(op\d+)\.", line))
        elif line.startswith("print ") and found:
            found[-1]["printed"] = line.split()[1:]
    return found


def test_deck_sources_and_holders(tmp_path, schematic):
    ports = runner.read_ports(schematic)
    text = write_deck(tmp_path, schematic)
    netlist_part = text.split(".control")[0]

    # Every port is on a bench source, a bench resistor or ground, and only bench holders touch inner nets
    instance = re.search(r"^Xdut (.*) sar10_cdac$", netlist_part, re.MULTILINE).group(1).split()
    assert instance == [runner.bench_net(port) for port in ports]
    elements = [line for line in netlist_part.splitlines() if line[:1].isalpha() and not line.startswith("Xdut")]
    holders = sorted(line.split()[1:] for line in elements if line.startswith("L"))
    assert holders == [[node, "hold", "1e+09"] for node in ("xdut.ln1", "xdut.ln2", "xdut.lp1", "xdut.lp2")]
    assert sorted(line for line in elements if line.startswith("R")) == ["Rvinn vinn_source vinn 50",
                                                                        "Rvinp vinp_source vinp 50"]
    assert re.search(r"^Vtp tp 0 dc 0\.9 ac 0$", netlist_part, re.MULTILINE)
    assert re.search(r"^Vtn tn 0 dc 0\.9 ac 0$", netlist_part, re.MULTILINE)
    assert re.search(r"^Vvrefp vrefp 0 1\.8$", netlist_part, re.MULTILINE)
    assert re.search(r"^Vvrefn vrefn 0 0$", netlist_part, re.MULTILINE)
    assert re.search(r"^Vvcm vcm 0 0\.9$", netlist_part, re.MULTILINE)
    driven = {line.split()[1] for line in elements if line.startswith("V")}
    assert set(instance) - {"0"} <= driven | {"vinp", "vinn"}
    assert not [line for line in elements if line[0] not in "VLR"]
    assert re.findall(r"^\.options (.*)$", text, re.MULTILINE) == ["noopiter keepopinfo", "klu"]


@pytest.mark.parametrize("vdd, ripple, vddd", [(1.8, 50, 1.75), (1.62, 50, 1.57), (1.98, 50, 1.93), (1.8, 0, 1.8)])
def test_deck_states_in_order(tmp_path, schematic, vdd, ripple, vddd):
    text = write_deck(tmp_path, schematic, vdd, ripple)
    walked = analysis_walk(text)
    held = [state for state in bench.states() if state.held]
    assert len(walked) == len(bench.states()) + len(held)

    # One operating point a code state and two small-signal analyses a held state, in the order of the states
    steps = iter(enumerate(walked, 1))
    for state in bench.states():
        level = vdd if state.supply == "vdd" else vddd
        vinp, vinn = bench.input_levels(state, vdd)
        tops = bench.held_tops(state, vdd, GAIN)
        analyses = 2 if state.held else 1
        for part in range(analyses):
            number, step = next(steps)
            print(f"{state.name}: {step['line']}, VDDD {step['dc']['vddd']:g} V")
            assert step["dc"]["vddd"] == pytest.approx(level, abs=1e-9)
            raised = sorted(name for name in step["dc"] if re.fullmatch(r"(up|dn)\d", name) and step["dc"][name])
            assert raised == sorted(bench.raised(state))
            assert all(step["dc"][name] == pytest.approx(level, abs=1e-9) for name in raised)
            assert step["dc"]["sample"] == 0 and step["dc"]["sample_top"] == 0
            assert (step["dc"]["vinp"], step["dc"]["vinn"]) == pytest.approx((vinp, vinn), abs=1e-9)
            assert (step["dc"]["tp"], step["dc"]["tn"]) == pytest.approx(tops, abs=1e-9)
            assert (step["dc"]["vrefp"], step["dc"]["vrefn"], step["dc"]["vcm"]) == pytest.approx((vdd, 0, vdd / 2))
            assert step["printed"] == bench.printed_groups(state)[part]
            if not state.held:
                assert step["line"] == "op" and step["reads"] == set()
                continue
            assert step["line"] == "ac lin 1 1e+06 1e+06"
            assert step["acmag"] == ({"tp": 1.0, "tn": 0.0} if part == 0 else {"tp": 0.0, "tn": 1.0})
            assert step["reads"] == ({f"op{number}"} if part == 0 else set())


def test_every_alter_names_a_source_of_the_deck(tmp_path, schematic):
    text = write_deck(tmp_path, schematic)
    control = text.split(".control\n")[1]
    alters = [line for line in control.splitlines() if line.startswith("alter")]
    names = {re.fullmatch(r"alter @v(\w+)\[(dc|acmag)\] = \S+", line).group(1) for line in alters}
    print(f"{len(alters)} alter lines on {sorted(names)}")
    assert names <= deck_sources(text)
    assert {"vddd", "vinp", "vinn", "tp", "tn", "up8", "dn0"} <= names


def stub_cell(folder):
    """A sar10_cdac of resistors and capacitors whose every bottom plate shows one control or input: BPk follows
    UP[k], BNk follows DN[k], BPS VINP and BNS VINN. VREFP, VCM and VDDD each draw through a resistor, and each
    top plate leaks to VREFN through 1 Mohm and holds a capacitance matrix of its own."""
    body = [f"R{net} {net} UP[{bit}] 1k" for side, bit, net in bench.plates() if side == "P" and bit is not None]
    body += [f"R{net} {net} DN[{bit}] 1k" for side, bit, net in bench.plates() if side == "N" and bit is not None]
    body += ["RBPS BPS VINP 1k", "RBNS BNS VINN 1k", "Rrefp VREFP VSS 1k", "Rcm VCM VSS 2k", "Rddd VDDD VSS 4k",
             "Rtp TP VREFN 1meg", "Rtn TN VREFN 1meg", "Ctp TP VSS 2p", "Ctn TN VSS 3p", "Ctop TP TN 0.5p"]
    body += [f"R{net} {net} VCM 1meg" for net in ("LP1", "LP2", "LN1", "LN2")]
    ports = " ".join(switchbank.PORTS)
    path = folder / "stub.spice"
    path.write_text(f".subckt sar10_cdac {ports}\n" + "\n".join(body) + "\n.ends sar10_cdac\n")
    return path


def test_every_alter_reaches_its_source_in_ngspice(tmp_path, plain_header):
    # Each printed plate must show the level that the state puts on its control or input, so every alter of a
    # control, an input, VDDD and the top plates has reached its source
    netlist_path = stub_cell(tmp_path)
    text = bench.deck(runner.read_ports(netlist_path), LADDER, plain_header, netlist_path, VDD, 50.0, GAIN)
    log = runner.run_ngspice(tmp_path, text, "stub.sp", "stub.log")
    values = runner.read_measures(log, bench.measure_names())
    for state in bench.states():
        name, level = state.name, bench.vddd_level(state, VDD, 50.0)
        raised = bench.raised(state)
        vinp, vinn = bench.input_levels(state, VDD)
        for side, bit, net in bench.plates():
            if bit is None:
                want = vinp if side == "P" else vinn
            else:
                want = level if f"{'up' if side == 'P' else 'dn'}{bit}" in raised else 0.0
            assert values[f"{name}_{net.lower()}"] == pytest.approx(want, abs=1e-9), f"{name} {net}"
        assert values[f"{name}_vrefp_current"] == pytest.approx(-VDD / 1e3, rel=1e-9)
        assert values[f"{name}_vcm_current"] == pytest.approx(-VCM / 2e3, rel=1e-9)
        assert values[f"{name}_vddd_current"] == pytest.approx(-level / 4e3, rel=1e-6)
        if state.held:
            tops = bench.held_tops(state, VDD, GAIN)
            for top, volts in zip(bench.TOPS, tops):
                assert values[f"{name}_{top}_level"] == pytest.approx(volts, abs=1e-9)
                assert values[f"{name}_{top}_current"] == pytest.approx(-volts / 1e6, rel=1e-6)
            matrix = bench.capacitance(values, state)
            print(f"{name}: capacitance {matrix.tolist()}")
            assert matrix == pytest.approx(np.array([[2.5e-12, -0.5e-12], [-0.5e-12, 3.5e-12]]), rel=1e-6)
    print(f"{len(values)} values of {len(bench.states())} states as the states set them")


# Figures from synthetic values

def ideal_values(vdd=VDD, gain=GAIN, capacitance=5e-12):
    """Printed values of a cell whose every plate sits at its state's source, with no leakage into the top plates."""
    values = {}
    for state in bench.states():
        name = state.name
        for side, bit, net in bench.plates():
            source = switchbank.state_source(side, bench.plate_state(state, side, bit))
            values[f"{name}_{net.lower()}"] = bench.source_levels(vdd)[source]
        for supply in bench.SUPPLY_CURRENTS:
            values[f"{name}_{supply}_current"] = -1e-6
        if state.held:
            for top, level in zip(bench.TOPS, bench.held_tops(state, vdd, gain)):
                values[f"{name}_{top}_level"] = level
                values[f"{name}_{top}_current"] = 0.0
            for row in bench.TOPS:
                for column in bench.TOPS:
                    values[f"{name}_cap_{row}_{column}"] = capacitance if row == column else 0.0
    assert sorted(values) == sorted(bench.measure_names())
    return values


def figures(values, vdd=VDD, gain=GAIN):
    rows, lines = bench.figures(values, vdd, gain, WINDOW, LADDER)
    for line in lines:
        print(line)
    return dict(rows)


# One plate 1 mV low: 2^k LSB for vdd of offset, the P half counted up and the N half down
@pytest.mark.parametrize("name, net, lsb", [
    ("code255_vdd", "bp6", -64 * 0.001 / 1.8),      # P plate of bit 6 on VREFP
    ("code255_vdd", "bn8", 256 * 0.001 / 1.8),      # N plate of bit 8 on VREFP (DN[8])
    ("code255_trough", "bp8", -256 * 0.001 / 1.8),  # P plate of bit 8 on VREFN, pulled below ground
    ("code768_vdd", "bn0", 1 * 0.001 / 1.8),        # N plate of bit 0 on VREFP (DN[0])
    ("code768_vdd", "bp1", -2 * 0.001 / 1.8),       # P plate of bit 1 on VREFN (DN[1])
    ("code1_vdd", "bps", -4 * 0.001 / 1.8),         # P input unit on VCM, one MSB unit
    ("code1_vdd", "bns", 4 * 0.001 / 1.8),          # N input unit on VCM
])
def test_residue_of_one_plate_one_millivolt_low_by_hand(name, net, lsb):
    values = ideal_values()
    values[f"{name}_{net}"] -= 0.001
    found = bench.offsets(values, state(name), VDD)
    residue = bench.residue_error(found, LADDER, VDD)
    print(f"{name}: {net.upper()} 1 mV low gives {residue:+.6f} LSB, by hand {lsb:+.6f} LSB")
    assert residue == pytest.approx(lsb, rel=1e-9)
    rows = figures(values)
    assert rows["residue_lsb"] == pytest.approx(abs(lsb), rel=1e-9)
    assert rows["residue_code"] == int(re.match(r"code(\d+)_", name).group(1))
    assert rows["plate_offset_mv"] == pytest.approx(1.0, rel=1e-9)


def test_equal_offsets_on_both_halves_cancel():
    # Common mode: every plate of both halves 5 mV low leaves no differential residue
    values = ideal_values()
    for side, bit, net in bench.plates():
        values[f"code255_vdd_{net.lower()}"] -= 0.005
    assert bench.residue_error(bench.offsets(values, state("code255_vdd"), VDD), LADDER, VDD) == pytest.approx(
        0, abs=1e-12)


def test_residue_of_leaking_references_at_code_255_by_hand():
    # Every plate on VREFP 20 mV low: the P half holds bits 6 to 0 there and the N half bits 8 and 7
    values = ideal_values()
    for side, bit, net in bench.plates():
        if bench.plate_state(state("code255_vdd"), side, bit) != "CM" and switchbank.state_source(
                side, bench.plate_state(state("code255_vdd"), side, bit)) == "VREFP":
            values[f"code255_vdd_{net.lower()}"] -= 0.02
    hand = (-127 * 0.02 + 384 * 0.02) / 1.8
    residue = bench.residue_error(bench.offsets(values, state("code255_vdd"), VDD), LADDER, VDD)
    print(f"code 255: {residue:+.6f} LSB, by hand {hand:+.6f} LSB")
    assert residue == pytest.approx(hand, rel=1e-12)


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("factor, passes", [(0.99, True), (1.01, False)])
def test_plate_just_past_its_tolerance(factor, passes, sign):
    values = ideal_values()
    values["code768_trough_bn4"] += sign * factor * bench.PLATE_TOLERANCE
    print(f"BN4 of code 768 off by {sign * factor} of {bench.PLATE_TOLERANCE * 1e3:g} mV")
    if passes:
        assert figures(values)["plate_offset_mv"] == pytest.approx(factor * 100, rel=1e-9)
    else:
        with pytest.raises(runner.BenchError, match="code768_trough: plate BN4 sits .* from VREFP .* so its RP "
                                                    "switch does not hold it"):
            figures(values)


def test_a_held_plate_off_vcm_fails():
    values = ideal_values()
    values["held_negative_trough_bps"] += 0.101
    with pytest.raises(runner.BenchError, match="held_negative_trough: plate BPS sits \\+101.0 mV from VCM"):
        figures(values)


@pytest.mark.parametrize("order", [(0.3, -0.5), (-0.5, 0.3)])
def test_worst_residue_over_codes_in_both_orders(order):
    # Residues from the P plate of bit 8 (VREFP at code 768, VREFN at code 255), so one offset gives each
    values = ideal_values()
    for name, residue in zip(("code255_trough", "code768_trough"), order):
        values[f"{name}_bp8"] += residue * VDD / 256
    rows = figures(values)
    assert rows["residue_lsb"] == pytest.approx(0.5, rel=1e-9)
    assert rows["residue_code"] == (255 if order[0] == -0.5 else 768)


@pytest.mark.parametrize("order", [("code127_vdd", "code896_trough"), ("code896_trough", "code127_vdd")])
def test_worst_residue_over_vddd_levels_in_both_orders(order):
    values = ideal_values()
    values[f"{order[0]}_bn8"] -= 0.002
    values[f"{order[1]}_bn8"] -= 0.003
    rows = figures(values)
    assert rows["residue_lsb"] == pytest.approx(256 * 0.003 / 1.8, rel=1e-9)
    assert rows["residue_code"] == int(re.match(r"code(\d+)_", order[1]).group(1))


@pytest.mark.parametrize("order", [(-0.012, 0.021), (0.021, -0.012), (-0.021, 0.012)])
def test_largest_plate_offset_in_both_orders(order):
    values = ideal_values()
    values["code511_vdd_bp3"] += order[0]
    values["held_positive_trough_bn5"] += order[1]
    assert figures(values)["plate_offset_mv"] == pytest.approx(21, rel=1e-9)


@pytest.mark.parametrize("order", [(300e-6, 450e-6), (450e-6, 300e-6)])
def test_largest_vrefp_current_in_both_orders(order):
    values = ideal_values()
    values["code1_vdd_vrefp_current"] = -order[0]
    values["code1022_trough_vrefp_current"] = -order[1]
    assert figures(values)["vrefp_ua"] == pytest.approx(450, rel=1e-9)


def held_leak(values, name, tp=0.0, tn=0.0):
    values[f"{name}_tp_current"] = tp
    values[f"{name}_tn_current"] = tn


def test_droop_of_a_hand_leak():
    # 1 uA leaves TN of the positive sample onto 5 pF: TN falls 5 mV in 25 ns, so the held TP - TN < 0 shrinks
    values = ideal_values()
    held_leak(values, "held_positive_vdd", tn=-1e-6)
    droop = bench.droop(values, state("held_positive_vdd"), VDD, GAIN, WINDOW)
    hand = 5e-3 / (GAIN * LSB)
    print(f"droop {droop:.6f} LSB, by hand {hand:.6f} LSB")
    assert droop == pytest.approx(hand, rel=1e-9)
    assert figures(values)["droop_lsb"] == pytest.approx(hand, rel=1e-9)

    # The same current leaving TP of the negative sample also shrinks it, and entering TN of the positive one grows it
    values = ideal_values()
    held_leak(values, "held_negative_trough", tp=-1e-6)
    assert bench.droop(values, state("held_negative_trough"), VDD, GAIN, WINDOW) == pytest.approx(hand, rel=1e-9)
    held_leak(values, "held_positive_trough", tn=1e-6)
    assert bench.droop(values, state("held_positive_trough"), VDD, GAIN, WINDOW) == pytest.approx(-hand, rel=1e-9)


def test_droop_through_a_coupled_capacitance_matrix_by_hand():
    # C = [[5, -1], [-1, 5]] pF and 1 uA leaving TN: the inverse is [[5, 1], [1, 5]] / 24 per pF, so TP falls at
    # 1/24 and TN at 5/24 uA/pF, and TP - TN rises at 4/24 uA/pF, 4.1667 mV in 25 ns
    values = ideal_values()
    name = "held_positive_vdd"
    held_leak(values, name, tn=-1e-6)
    values[f"{name}_cap_tp_tn"] = values[f"{name}_cap_tn_tp"] = -1e-12
    droop = bench.droop(values, state(name), VDD, GAIN, WINDOW)
    hand = (4 / 24) * 1e-6 / 1e-12 * 25e-9 / (GAIN * LSB)
    print(f"droop {droop:.6f} LSB, by hand {hand:.6f} LSB")
    assert droop == pytest.approx(hand, rel=1e-9)


@pytest.mark.parametrize("worst", ["held_positive_vdd", "held_negative_vdd", "held_positive_trough",
                                   "held_negative_trough"])
def test_worst_droop_over_signs_and_vddd_levels(worst):
    # Each held state leaks 1 uA out of its far plate and the worst one 1.5 uA, toward VCM
    values = ideal_values()
    for held in [state for state in bench.states() if state.held]:
        current = -1.5e-6 if held.name == worst else -1e-6
        far = "tn" if held.sign == "positive" else "tp"
        values[f"{held.name}_{far}_current"] = current
    assert figures(values)["droop_lsb"] == pytest.approx(7.5e-3 / (GAIN * LSB), rel=1e-9)


@pytest.mark.parametrize("order", [(-0.3, 0.2), (0.2, -0.3)])
def test_a_growing_sample_counts_by_its_magnitude_in_both_orders(order):
    values = ideal_values()
    for name, droop in zip(("held_positive_vdd", "held_negative_trough"), order):
        sign = 1 if "positive" in name else -1
        held_leak(values, name, **{"tn" if sign > 0 else "tp": -droop * GAIN * LSB * 5e-12 / WINDOW})
    assert figures(values)["droop_lsb"] == pytest.approx(0.3, rel=1e-9)


@pytest.mark.parametrize("factor, passes", [(0.99, True), (1.01, False)])
def test_held_level_from_another_state_just_past_its_tolerance(factor, passes):
    values = ideal_values()
    values["held_negative_vdd_tn_level"] += factor * bench.HELD_TOLERANCE
    if passes:
        figures(values)
    else:
        with pytest.raises(runner.BenchError, match="held_negative_vdd: TN read .* so the values come from another"):
            figures(values)


@pytest.mark.parametrize("entry, value", [("cap_tp_tp", 0.0), ("cap_tn_tn", -5e-12), ("cap_tp_tn", 6e-12)])
def test_a_capacitance_matrix_that_is_not_positive_fails(entry, value):
    values = ideal_values()
    values[f"held_positive_trough_{entry}"] = value
    if entry == "cap_tp_tn":
        values["held_positive_trough_cap_tn_tp"] = value
    with pytest.raises(runner.BenchError, match="held_positive_trough: the top plates' capacitance matrix"):
        figures(values)


def test_ideal_cell_gives_zero_figures():
    rows = figures(ideal_values())
    assert rows["residue_lsb"] == 0 and rows["plate_offset_mv"] == 0 and rows["droop_lsb"] == 0
    assert rows["vrefp_ua"] == pytest.approx(1.0)


# Log of a run

def run_values():
    return runner.read_measures(RUN_LOG.read_text(), bench.measure_names())


def test_log_of_a_run_gives_its_figures():
    values = run_values()
    assert len(values) == len(bench.measure_names())
    assert values["code255_trough_bp6"] == 1.954658875936
    rows, lines = bench.figures(values, RUN_VDD, RUN_GAIN, WINDOW, LADDER)
    for line in lines:
        print(line)
    rows = dict(rows)
    print(rows)
    assert rows == pytest.approx({"residue_lsb": 3.384610381, "residue_code": 1022, "plate_offset_mv": 30.60781658,
                                  "vrefp_ua": 458.4611932, "droop_lsb": 8.82004421}, rel=1e-9)

    # Code 255 with VDDD at its trough by hand: bits 6 to 0 of the P half and 8 and 7 of the N half on VREFP
    offsets = {net: values[f"code255_trough_{net}"] - level for net, level in
               [(f"bp{bit}", RUN_VDD) for bit in range(7)] + [("bn8", RUN_VDD), ("bn7", RUN_VDD)]
               + [(f"bn{bit}", 0.0) for bit in range(7)] + [("bp8", 0.0), ("bp7", 0.0)]
               + [("bps", RUN_VDD / 2), ("bns", RUN_VDD / 2)]}
    hand = sum(2 ** bit * (offsets[f"bp{bit}"] - offsets[f"bn{bit}"]) for bit in range(9))
    hand = (hand + 4 * (offsets["bps"] - offsets["bns"])) / RUN_VDD
    print(f"code 255 at the trough: {hand:+.4f} LSB by hand")
    assert hand == pytest.approx(2.1616, abs=5e-5)


def edit_line(text, name, new):
    """The log with the line of one printed value replaced, or removed when new is None."""
    pattern = re.compile(rf"^{re.escape(name)} = \S+$", re.MULTILINE)
    assert len(pattern.findall(text)) == 1
    return pattern.sub("" if new is None else new, text)


@pytest.mark.parametrize("change, says", [
    (lambda text: edit_line(text, "code768_vdd_bn3", None), "code768_vdd_bn3 missing"),
    (lambda text: edit_line(text, "held_negative_trough_cap_tn_tn", None), "held_negative_trough_cap_tn_tn missing"),
    (lambda text: text + "code255_trough_bp6 = 1.95\n", "code255_trough_bp6 appears 2 times"),
    (lambda text: edit_line(text, "held_positive_vdd_tn_current", "held_positive_vdd_tn_current = -3.1e-0x6"),
     "is not a number"),
    (lambda text: edit_line(text, "code1_trough_vrefp_current", "code1_trough_vrefp_current = nan"), "not finite"),
    (lambda text: text + "Error: no such vector op12.v(xdut.bp8)\n", "no such vector"),
    (lambda text: text + "Warning: Dynamic gmin stepping failed\n", "gmin stepping failed"),
])
def test_bad_log_fails(change, says):
    text = change(RUN_LOG.read_text())
    with pytest.raises(runner.BenchError, match=says):
        runner.read_measures(text, bench.measure_names())


# Environment and script

@pytest.mark.parametrize("name", ["SIGNOFF_RIPPLE_MV", "SIGNOFF_FS_MSPS", "SIGNOFF_VDD"])
def test_script_fails_without_figures_on_a_missing_parameter(tmp_path, plain_header, schematic, run_script, name):
    code, printed, stderr = run_script(tmp_path, schematic, plain_header, **{name: None})
    assert code != 0
    assert f"{name} is not set" in stderr
    assert printed == {}


def test_script_fails_without_figures_on_a_garbled_ripple(tmp_path, plain_header, schematic, run_script):
    code, printed, stderr = run_script(tmp_path, schematic, plain_header, SIGNOFF_RIPPLE_MV="fifty")
    assert code != 0
    assert "SIGNOFF_RIPPLE_MV is not a number" in stderr
    assert printed == {}


def test_script_fails_without_figures_on_a_bad_netlist(tmp_path, plain_header, cell_without_switches, run_script):
    print("the bench on a netlist without DN[0]")
    path = stub_cell(tmp_path)
    path.write_text(path.read_text().replace(" DN[0]\n", "\n", 1))
    code, printed, stderr = run_script(tmp_path, path, plain_header)
    assert code != 0
    assert "no port DN[0]" in stderr
    assert printed == {}


def test_script_fails_without_figures_on_an_ngspice_error(tmp_path, plain_header, run_script):
    print("the bench on the stub cell with a device that ngspice does not know")
    path = stub_cell(tmp_path)
    path.write_text(path.read_text().replace(".ends", "Xa TP LP1 LP2 nosuchcell\n.ends"))
    code, printed, stderr = run_script(tmp_path, path, plain_header)
    assert code != 0
    assert "nosuchcell" in stderr.lower()
    assert printed == {}


def test_script_fails_without_figures_when_the_plate_nets_are_missing(tmp_path, plain_header,
                                                                      cell_without_switches, run_script):
    body = "\n".join([f"R{net} {net} VCM 1k" for net in ("TP", "TN", "LP1", "LP2", "LN1", "LN2")])
    code, printed, stderr = run_script(tmp_path, cell_without_switches(tmp_path, body), plain_header)
    assert code != 0
    assert "has no bottom plate net BP8 BP7" in stderr
    assert printed == {}


def test_script_fails_without_figures_on_a_plate_that_no_switch_holds(tmp_path, plain_header, run_script):
    # On the stub cell the input unit follows VINP, which sits at the centre of code 1 and not at VCM
    code, printed, stderr = run_script(tmp_path, stub_cell(tmp_path), plain_header)
    assert code != 0
    assert "code1_vdd: plate BPS sits -897.4 mV from VCM" in stderr and "CM switch does not hold it" in stderr
    assert printed == {}


@pytest.fixture(scope="module")
def schematic_run(tmp_path_factory, schematic, run_script):
    """About a minute on one core: every state of the schematic cell at tt."""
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


def test_script_on_the_schematic_at_tt(schematic_run):
    code, printed = schematic_run
    assert code == 0
    assert sorted(printed) == sorted(FIGURES)


def test_schematic_leaks_little_at_tt(schematic_run):
    # At tt and 27 °C the off switches drew 0.32 uA from VREFP, against 458 uA at ff and 125 °C, and left 0.009 LSB
    # of residue, 0.13 mV of plate offset and 0.002 LSB of droop, so each figure must lie a tenth of its row or less
    code, printed = schematic_run
    assert code == 0
    assert printed["residue_lsb"] < 0.05 and printed["droop_lsb"] < 0.005
    assert printed["plate_offset_mv"] < 1.0 and printed["vrefp_ua"] < 10
