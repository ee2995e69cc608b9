# Tests of the device-voltage check
from pathlib import Path

import pytest

from drover import voltages

CASES = Path(__file__).resolve().parent / "cases"
DECK = CASES / "voltages_deck.spice"
VDD = 1.8


def pairs_of(data, vdd=VDD):
    return {pair.device: pair for pair in voltages.check(DECK, CASES / data, vdd)}


def test_devices_are_flattened_with_ngspice_names():
    found = {device.name: device for device in voltages.devices(DECK.read_text(), CASES)}
    print("devices:", sorted(found))
    assert sorted(found) == ["x1.xcap", "x1.xswitch", "xload"]
    assert found["x1.xswitch"].nodes == {"d": "d1", "g": "g1", "s": "s1", "b": "0"}
    assert found["x1.xcap"].nodes == {"c0": "d1", "c1": "x1.mid"}
    assert found["xload"].nodes == {"d": "s1", "g": "g1", "s": "d1", "b": "0"}


def test_just_within_the_limit_passes():
    pairs = pairs_of("voltages_within.txt")
    print("worst:", {name: (pair.terminals, pair.volts) for name, pair in pairs.items()})
    assert pairs["x1.xswitch"].volts == pytest.approx(1.889)
    assert pairs["x1.xswitch"].limit == pytest.approx(1.89)
    assert all(pair.passed for pair in pairs.values())
    assert voltages.main([str(DECK), str(CASES / "voltages_within.txt"), "--vdd", str(VDD)]) == 0


def test_just_past_the_limit_fails():
    pairs = pairs_of("voltages_past.txt")
    print("worst:", {name: (pair.terminals, pair.volts) for name, pair in pairs.items()})
    assert not pairs["x1.xswitch"].passed
    assert not pairs["xload"].passed
    assert pairs["x1.xcap"].passed
    assert voltages.main([str(DECK), str(CASES / "voltages_past.txt"), "--vdd", str(VDD)]) == 1


def test_worst_pair_is_the_gate_when_it_leads():
    pair = pairs_of("voltages_gate_worst.txt")["x1.xswitch"]
    print("worst:", pair)
    assert pair.terminals == ("g", "s")
    assert pair.volts == pytest.approx(1.2)
    assert pair.time == pytest.approx(0.0)


def test_worst_pair_is_the_drain_when_it_leads_with_the_sign_reversed():
    pair = pairs_of("voltages_drain_worst.txt")["x1.xswitch"]
    print("worst:", pair)
    assert pair.terminals == ("d", "s")
    assert pair.volts == pytest.approx(1.2)
    assert pair.time == pytest.approx(1e-9)


def test_missing_node_fails():
    with pytest.raises(voltages.VoltageError, match="x1.mid"):
        pairs_of("voltages_missing.txt")
    assert voltages.main([str(DECK), str(CASES / "voltages_missing.txt"), "--vdd", str(VDD)]) == 2


@pytest.mark.parametrize("data, message", [
    ("voltages_garbled.txt", "not a number"),
    ("voltages_ragged.txt", "values for"),
    ("voltages_empty.txt", "empty"),
    ("voltages_no_header.txt", "header"),
])
def test_garbled_or_empty_data_fails(data, message):
    with pytest.raises(voltages.VoltageError, match=message):
        pairs_of(data)
    assert voltages.main([str(DECK), str(CASES / data), "--vdd", str(VDD)]) == 2


def test_missing_data_file_fails():
    with pytest.raises(voltages.VoltageError, match="not found"):
        pairs_of("voltages_absent.txt")


def test_unknown_device_model_fails():
    with pytest.raises(voltages.VoltageError, match="res_xhigh_po"):
        voltages.devices((CASES / "voltages_unknown_model.spice").read_text(), CASES)


def test_vdd_must_be_positive():
    with pytest.raises(voltages.VoltageError, match="not positive"):
        pairs_of("voltages_within.txt", vdd=0.0)


# Paths with capitals

@pytest.fixture
def capital_folder(tmp_path):
    """The deck and its included subcircuit copied under a folder named Work/Drover."""
    folder = tmp_path / "Work" / "Drover"
    (folder / "Cell_Models").mkdir(parents=True)
    (folder / "Cell_Models" / "Cell.spice").write_text((CASES / "voltages_cell.spice").read_text())
    (folder / "Top.spice").write_text((CASES / "voltages_top.spice").read_text())
    return folder


def test_included_file_keeps_the_case_of_its_path(capital_folder):
    print(f"checking {capital_folder / 'Top.spice'}")
    pairs = {pair.device: pair for pair in voltages.check(capital_folder / "Top.spice", CASES / "voltages_within.txt",
                                                          VDD)}
    assert sorted(pairs) == ["x1.xcap", "x1.xswitch", "xload"]
    assert pairs["x1.xswitch"].volts == pytest.approx(1.889)


def test_absolute_include_under_capitals(capital_folder):
    # An absolute path, as the bootstrap bench writes it, followed by a keyword in upper case
    deck = capital_folder / "Absolute.spice"
    deck.write_text(f"* absolute include\n.Include {capital_folder / 'Cell_Models' / 'Cell.spice'}\n"
                    "X1 d1 g1 s1 0 cell\nXLOAD S1 G1 D1 0 SKY130_FD_PR__PFET_01V8 W=2 L=0.15\n.end\n")
    found = {device.name: device for device in voltages.devices(deck.read_text(), capital_folder)}
    print("devices:", sorted(found))
    assert sorted(found) == ["x1.xcap", "x1.xswitch", "xload"]
    assert found["xload"].model == "sky130_fd_pr__pfet_01v8"
    assert found["x1.xswitch"].nodes == {"d": "d1", "g": "g1", "s": "s1", "b": "0"}


def test_include_in_the_wrong_case_fails(capital_folder):
    deck = capital_folder / "Wrong.spice"
    deck.write_text("* wrong case\n.include cell_models/cell.spice\nX1 d1 g1 s1 0 cell\n.end\n")
    with pytest.raises(voltages.VoltageError, match="cell_models/cell.spice: included file not found"):
        voltages.devices(deck.read_text(), capital_folder)


@pytest.mark.parametrize("line, kept", [
    (".INCLUDE Models/Cell.spice", ".include Models/Cell.spice"),
    (".inc 'Dir With Space/A.spice'", ".inc 'Dir With Space/A.spice'"),
    (".LIB /Opt/Kit/Models.lib TT", ".lib /Opt/Kit/Models.lib tt"),
    (".LIB TT", ".lib tt"),
    ("XLOAD S1 G1 D1 0 MODEL W=2", "xload s1 g1 d1 0 model w=2"),
])
def test_lower_case_keeps_file_names(line, kept):
    assert voltages.logical_lines(line) == [kept]
