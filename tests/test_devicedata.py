# Switch characterisation from the kit's models
import json
import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from drover import devicedata
from drover import kit as kitdata
from drover.devicedata import Characterisation, Corner, CornerData, DeviceDataError

REPO = Path(__file__).resolve().parent.parent
CASES = REPO / "tests" / "cases"
SMALL_LOAD = 20e-15
LARGE_LOAD = 60e-15

# List the larger load first so that a delay read from the wrong entry shows
INVERTERS = [(0.42, 0.84, LARGE_LOAD), (0.42, 0.84, SMALL_LOAD)]

# A corner whose grids hold just the three sweep points and the one AC level of the cut logs
CUT = Corner("cut", "tt", 0.01, 27.0)
CUT_INVERTERS = [(0.42, 0.84, 20e-15)]


def corner(name):
    return next(found for found in devicedata.corners() if found.name == name)


@pytest.fixture(scope="module")
def characterised():
    print("characterising tt and ss_cold, one ngspice run each")
    return devicedata.characterise([corner("tt"), corner("ss_cold")], inverters=INVERTERS)


def models_text():
    return (kitdata.kit_root() / "libs.tech" / "combined" / "continuous" / "models_fet.spice").read_text()


def diffusion_ohm(width):
    """Series diffusion resistance rsh * (nrd + nrs) of the kit's nfet_01v8 subcircuit at nf = 1."""
    text = models_text()
    start = re.search(r"^\.subckt\s+sky130_fd_pr__nfet_01v8\s", text, re.MULTILINE).start()
    block = text[start:start + 2000]
    squares = float(re.search(r"nrd\s*=\s*\{([\d.]+)/w\}", block).group(1)) / width
    per_square, fixed = re.search(r"swx_nrds\s*=\s*\{([\d.]+)\*nf/w\+([\d.]+)\}", block).groups()
    sheet = float(per_square) / width + float(fixed)
    print(f"nrd = nrs = {squares:.4g} squares of {sheet:.4g} ohm")
    return 2 * squares * sheet


# Corners

def test_corners_of_the_specification():
    print("checking the four corners")
    found = {entry.name: entry for entry in devicedata.corners()}
    assert found == {
        "tt": Corner("tt", "tt", 1.8, 27.0),
        "ss": Corner("ss", "ss", 1.62, 125.0),
        "ss_cold": Corner("ss_cold", "ss", 1.62, -40.0),
        "ff": Corner("ff", "ff", 1.98, -40.0),
    }
    assert devicedata.trough(found["ss_cold"]) == pytest.approx(1.57)


# Real runs

def test_nfet_resistance_against_op_gds(characterised, tmp_path):
    tt = corner("tt")
    gate_high = devicedata.trough(tt)
    resistance = characterised.on_resistance(tt, "nfet", [0.1], gate_high)[0]

    # Run the same device at 0.1 V in a second simulation and read its gds from the operating point
    print("running an operating point of a 1 um nfet_01v8 at 0.1 V")
    device = devicedata.DEVICES["nfet"]
    lines = devicedata.header(tt) + [
        "Vch ch 0 0.1",
        f"Vg g 0 {gate_high}",
        devicedata.instance("check", "ch", "g", "ch", "0", device),
        ".control", "op", f"let conductance = @m.xcheck.m{device.model}[gds]", "echo gds = $&conductance",
        ".endc", ".end", "",
    ]
    values = devicedata.run_deck(tt, "\n".join(lines), ["gds"], tmp_path / "op")
    intrinsic = 1 / values["gds"][0]

    # gds leaves out the diffusion resistance that the subcircuit puts in series with the channel
    series = diffusion_ohm(1.0)
    print(f"dV/dI {resistance:.2f} ohm, 1/gds {intrinsic:.2f} ohm, diffusion {series:.2f} ohm")
    assert resistance == pytest.approx(intrinsic + series, rel=0.02)
    assert resistance > intrinsic


def test_standard_gate_far_above_low_threshold_at_ss_cold(characterised):
    cold = corner("ss_cold")
    gate_high = devicedata.trough(cold)
    middle = cold.vdd / 2
    standard = characterised.on_resistance(cold, "tg", [middle], gate_high)[0]
    low = characterised.on_resistance(cold, "tg_lvt", [middle], gate_high)[0]
    print(f"ss_cold at {middle:g} V, gates at {gate_high:g} V: tg {standard / 1e3:.1f} kohm, "
          f"tg_lvt {low / 1e3:.1f} kohm")
    assert standard > 10 * low


def test_nfet_drain_capacitance_against_hand_estimate(characterised):
    # Junction of nshort_model at tt, 0.29 um2 and 2.58 um of drain, reverse biased 0.9 V: bottom
    # 1.35 fF/um2 * 0.29 / (1 + 0.9 / 0.729)^0.44 = 0.275 fF, STI sidewall 0.0367 fF/um * (2.58 - 1) = 0.058 fF,
    # gate-edge sidewall 0.238 fF/um * 1 / (1 + 0.9 / 0.956)^0.8 = 0.140 fF, and overlap cgdo 0.245 fF/um * 1
    bottom = 1.35e-15 * 0.29 / (1 + 0.9 / 0.729) ** 0.44
    sidewall = 0.0367e-15 * (2.58 - 1.0) / (1 + 0.9 / 0.2) ** 9e-4
    edge = 0.238e-15 * 1.0 / (1 + 0.9 / 0.956) ** 0.8
    overlap = 0.245e-15 * 1.0
    estimate = bottom + sidewall + edge + overlap
    found = characterised.terminal_capacitance("tt", "nfet", 0.9, 1.0)
    print(f"1 um nfet drain at 0.9 V: {found * 1e15:.3f} fF, by hand {estimate * 1e15:.3f} fF")
    assert found == pytest.approx(estimate, rel=0.3)


def test_gate_sums_both_devices_and_diffusion_adds(characterised):
    both = characterised.terminal_capacitance("tt", "tg", 0.9, 2.0)
    parts = [characterised.terminal_capacitance("tt", kind, 0.9, 2.0) for kind in ("nfet", "pfet")]
    assert both == pytest.approx(sum(parts), rel=1e-12)
    drawn = characterised.terminal_capacitance("tt", "nfet", 0.9, 2.0, ad=2.0, pd=6.0)
    print(f"2 um nfet at 0.9 V: {parts[0] * 1e15:.3f} fF with the default diffusion, {drawn * 1e15:.3f} fF with "
          "2 um2 and 6 um")
    assert drawn > parts[0]


def test_nfet_gate_capacitance_within_oxide_bounds(characterised):
    # Oxide 3.9 * 8.854e-12 / 4.148 nm = 8.32 fF/um2 over 1 x 0.15 um, plus two overlaps of 0.245 fF/um
    overlaps = 2 * 0.245e-15
    full = 8.32e-15 * 0.15 + overlaps
    found = characterised.gate_capacitance("tt", "nfet")
    print(f"nfet gate at tt: {found * 1e15:.3f} fF/um, between {overlaps * 1e15:.3f} and {full * 1e15:.3f}")
    assert overlaps < found < full


def test_inverter_delay_grows_with_load(characterised):
    for name in ("tt", "ss_cold"):
        gate_high = devicedata.trough(corner(name))
        small = characterised.inverter_delay(name, 0.42, 0.84, SMALL_LOAD, gate_high)
        large = characterised.inverter_delay(name, 0.42, 0.84, LARGE_LOAD, gate_high)
        print(f"{name}: rise, fall {small[0] * 1e12:.1f}, {small[1] * 1e12:.1f} ps into 20 fF, "
              f"{large[0] * 1e12:.1f}, {large[1] * 1e12:.1f} ps into 60 fF")
        assert large[0] > small[0] and large[1] > small[1]


def test_inverter_slower_at_ss_cold(characterised):
    typical = characterised.inverter_delay("tt", 0.42, 0.84, SMALL_LOAD, devicedata.trough(corner("tt")))
    cold = characterised.inverter_delay("ss_cold", 0.42, 0.84, SMALL_LOAD, devicedata.trough(corner("ss_cold")))
    assert cold[0] > typical[0] and cold[1] > typical[1]


def test_figures_survive_json(characterised):
    text = json.dumps(characterised.to_dict(), allow_nan=False)
    back = Characterisation.from_dict(json.loads(text))
    gate_high = devicedata.trough(corner("tt"))
    voltages = np.linspace(0, 1.8, 37)
    for kind in devicedata.KINDS:
        assert np.array_equal(back.on_resistance("tt", kind, voltages, gate_high),
                              characterised.on_resistance("tt", kind, voltages, gate_high))
    assert back.terminal_capacitance("ss_cold", "tg_lvt", 0.81, 1.0) == \
        characterised.terminal_capacitance("ss_cold", "tg_lvt", 0.81, 1.0)


# Look-ups

def synthetic(inverters=()):
    voltages = np.array([0.0, 0.005, 0.01])
    resistance = {kind: np.array([100.0, 400.0, math.inf]) for kind in devicedata.KINDS}
    levels = np.array([0.0])
    terminal = {name: {"constant": np.array([1e-16]), "width": np.array([2e-16]), "area": np.array([1e-15]),
                       "perimeter": np.array([1e-16])} for name in devicedata.DEVICES}
    gates = {kind: 1e-15 for kind in devicedata.KINDS}
    return Characterisation({"cut": CornerData(CUT, 0.0, voltages, resistance, gates, levels, terminal,
                                               list(inverters), 0.0)})


def test_resistance_interpolates_in_log():
    found = synthetic().on_resistance("cut", "nfet", [0.0, 0.0025, 0.005, 0.0075, 0.01], 0.0)
    print(f"resistances {found}")
    assert found[:3] == pytest.approx([100.0, 200.0, 400.0])
    assert math.isinf(found[3]) and math.isinf(found[4])


def test_resistance_outside_the_sweep_fails():
    table = synthetic()
    table.on_resistance("cut", "nfet", [0.01], 0.0)
    with pytest.raises(DeviceDataError, match="outside"):
        table.on_resistance("cut", "nfet", [0.0101], 0.0)
    with pytest.raises(DeviceDataError, match="outside"):
        table.on_resistance("cut", "nfet", [-0.0001], 0.0)


def test_other_gate_high_or_kind_or_corner_fails():
    table = synthetic()
    with pytest.raises(DeviceDataError, match="gate_high"):
        table.on_resistance("cut", "nfet", [0.0], 0.01)
    with pytest.raises(DeviceDataError, match="unknown switch kind"):
        table.on_resistance("cut", "nmos", [0.0], 0.0)
    with pytest.raises(DeviceDataError, match="not characterised"):
        table.gate_capacitance("tt", "nfet")


def test_terminal_parts_add_up():
    table = synthetic()
    found = table.terminal_capacitance("cut", "tg", 0.0, 2.0, ad=1.0, pd=3.0)
    assert found == pytest.approx(2 * (1e-16 + 2 * 2e-16 + 1e-15 + 3 * 1e-16))


def test_terminal_perimeter_shorter_than_width_fails():
    table = synthetic()
    table.terminal_capacitance("cut", "nfet", 0.0, 2.0, ad=0.5, pd=2.0)
    with pytest.raises(DeviceDataError, match="do not fit"):
        table.terminal_capacitance("cut", "nfet", 0.0, 2.0, ad=0.5, pd=1.99)


def test_inverter_lookup_in_both_orders():
    first = {"wn": 0.42, "wp": 0.84, "load": 20e-15, "rise": 1e-10, "fall": 2e-10}
    second = {"wn": 0.42, "wp": 0.84, "load": 60e-15, "rise": 3e-10, "fall": 4e-10}
    for order in ([first, second], [second, first]):
        table = synthetic(order)
        assert table.inverter_delay("cut", 0.42, 0.84, 20e-15, 0.0) == (1e-10, 2e-10)
        assert table.inverter_delay("cut", 0.42, 0.84, 60e-15, 0.0) == (3e-10, 4e-10)
        with pytest.raises(DeviceDataError, match="not characterised"):
            table.inverter_delay("cut", 0.42, 0.84, 40e-15, 0.0)


# Logs

def read_case(name):
    log = (CASES / name).read_text()
    return devicedata.read_log(log, devicedata.names(CUT, CUT_INVERTERS))


def test_good_log():
    print("reading the cut log of a tt run")
    values = read_case("devicedata_log_good.txt")
    resistance = devicedata.resistances(values, CUT)
    assert resistance["nfet"] == pytest.approx(1e-3 / np.array([1.19344e-6, 1.18904e-6, 1.18461e-6]))
    assert np.all(np.isinf(resistance["pfet"]))
    assert np.all(np.isinf(resistance["pfet_lvt"]))
    parts = devicedata.terminal_parts(values, CUT)
    assert parts["nfet"]["area"][0] == pytest.approx(2.28444e-15 - 9.37644e-16)
    gates = devicedata.gate_capacitances(values, CUT)
    assert gates["tg"] == pytest.approx((1.53145e-15 + 1.19714e-15) / CUT.vdd)
    delays = devicedata.delays(values, CUT_INVERTERS, 1.75)
    assert delays[0]["rise"] == pytest.approx(1.205133e-10)
    assert delays[0]["fall"] == pytest.approx(1.492547e-10)


def test_log_with_missing_value_fails():
    with pytest.raises(DeviceDataError, match="fall_0 missing"):
        read_case("devicedata_log_missing_value.txt")


def test_log_with_error_line_fails():
    with pytest.raises(DeviceDataError, match="Error: measure  fall_0"):
        read_case("devicedata_log_ngspice_error.txt")


def test_log_with_garbled_number_fails():
    with pytest.raises(DeviceDataError, match="current_tg is not a number"):
        read_case("devicedata_log_garbled_number.txt")


def test_value_twice_or_empty_fails():
    with pytest.raises(DeviceDataError, match="twice"):
        devicedata.read_log("gds = 1e-3\ngds = 2e-3\n", ["gds"])
    with pytest.raises(DeviceDataError, match="no value"):
        devicedata.read_log("gds =\n", ["gds"])
    with pytest.raises(DeviceDataError, match="not finite"):
        devicedata.read_log("gds = nan\n", ["gds"])


def test_sweep_of_wrong_length_fails():
    values = read_case("devicedata_log_good.txt")
    values["current_tg"] = values["current_tg"][:2]
    with pytest.raises(DeviceDataError, match="current_tg has 2 values, not 3"):
        devicedata.resistances(values, CUT)


def test_current_floor():
    values = read_case("devicedata_log_good.txt")
    floor = devicedata.CURRENT_FLOOR
    values["current_nfet"] = np.array([floor * 1.01, floor, floor * 0.99])
    found = devicedata.resistances(values, CUT)["nfet"]
    assert found[0] == pytest.approx(1e-3 / (floor * 1.01))
    assert math.isinf(found[1]) and math.isinf(found[2])


def test_unsettled_inverter_fails():
    values = read_case("devicedata_log_good.txt")
    gate_high = 1.75
    values["low_0"] = np.array([0.0099 * gate_high])
    devicedata.delays(values, CUT_INVERTERS, gate_high)
    values["low_0"] = np.array([0.0101 * gate_high])
    with pytest.raises(DeviceDataError, match="did not settle"):
        devicedata.delays(values, CUT_INVERTERS, gate_high)


def test_negative_gate_charge_fails():
    values = read_case("devicedata_log_good.txt")
    values["charge_nfet_nfet"] = np.array([2.26602e-15])
    with pytest.raises(DeviceDataError, match="gate capacitance of nfet"):
        devicedata.gate_capacitances(values, CUT)


# Failures of the run

def test_missing_ngspice_fails(monkeypatch):
    monkeypatch.setenv("PATH", "")
    with pytest.raises(DeviceDataError, match="tt: ngspice not found"):
        devicedata.characterise([corner("tt")])


def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(DeviceDataError, match="nokit.*model library not found"):
        devicedata.characterise([corner("tt")])


def test_failed_run_names_corner_and_log():
    print("running a deck whose measure falls outside its transient")
    text = "\n".join(["* failing deck", "V1 a 0 PWL(0 0 1n 1)", "R1 a b 1k", "C1 b 0 1p", ".control",
                      "tran 1p 2n", "meas tran late find v(b) at=5n", ".endc", ".end", ""])
    with pytest.raises(DeviceDataError) as caught:
        devicedata.run_deck(corner("ss_cold"), text, ["late"])
    message = str(caught.value)
    print(message)
    assert message.startswith("ss_cold: ngspice: Error")
    log = Path(message.split("see ")[-1])
    assert log.name == devicedata.LOG and log.is_file()
    shutil.rmtree(log.parent)


def test_unset_kit_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(DeviceDataError, match="PDK_ROOT is not set"):
        devicedata.characterise([corner("tt")])
