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
