# Simulated delay of the bit steps
import math

import numpy as np
import pytest

from drover import devicedata, sizing, solver, stepdelay, structure, switchbank, switchsizing


def two_plate_network(plate_a=1e-12, plate_b=0.5e-12, top=2e-12):
    """Plates A and B on a floating top plate T, which has top to ground."""
    return solver.Network("P", [solver.Capacitor("ca", "T", "A", plate_a), solver.Capacitor("cb", "T", "B", plate_b),
                                solver.Capacitor("ct", "T", "VSS", top)], ["T"], {1: "A", 0: "B"}, "BS", "BT")


def test_driving_capacitance_by_hand():
    # A drives its plate in series with the rest of the top plate: 1 pF in series with 2.5 pF
    loads = stepdelay.driving_capacitance(two_plate_network(), ["A", "B"])
    assert loads["A"] == pytest.approx(1e-12 * 2.5e-12 / 3.5e-12, rel=1e-9)
    assert loads["B"] == pytest.approx(0.5e-12 * 3e-12 / 3.5e-12, rel=1e-9)


def test_share_left_is_the_residual_limit_or_a_tenth():
    assert stepdelay.share_left(8) == pytest.approx(0.25 / 128)
    assert stepdelay.share_left(3) == pytest.approx(0.25 / 4)
    assert stepdelay.share_left(2) == pytest.approx(0.1)
    assert stepdelay.share_left(0) == pytest.approx(0.1)
    # Just past a tenth on either side of the limit
    assert stepdelay.share_left(2, limit_lsb=0.199) == pytest.approx(0.0995)
    assert stepdelay.share_left(2, limit_lsb=0.201) == pytest.approx(0.1)


def test_effective_delay_by_hand():
    # An ideal 1 kohm switch into 1 pF that closes at 1 ns leaves e^-2 of its step 2 ns later
    crossing = stepdelay.START_S + stepdelay.EDGE_S / 2 + 1e-9 + 2e-9
    delay = stepdelay.effective_delay(crossing, 1e3, 1e-12, math.exp(-2))
    assert delay == pytest.approx(1e-9, rel=1e-9)
    # Twice the resistance that the sizing takes leaves a shorter delay for the same crossing
    assert stepdelay.effective_delay(crossing, 2e3, 1e-12, math.exp(-2)) == pytest.approx(-1e-9, rel=1e-9)


@pytest.mark.parametrize("crossing, ohms, farads, left", [(math.nan, 1e3, 1e-12, 0.1), (1e-9, 0.0, 1e-12, 0.1),
                                                          (1e-9, 1e3, -1e-12, 0.1), (1e-9, 1e3, 1e-12, 1.0)])
def test_effective_delay_refuses_bad_inputs(crossing, ohms, farads, left):
    with pytest.raises(stepdelay.StepDelayError):
        stepdelay.effective_delay(crossing, ohms, farads, left)


def exponential(end=1.6, start=0.8, tau=1e-9, close=0.5e-9, stop=20e-9, points=4001):
    times = np.linspace(0.0, stop, points)
    wave = np.where(times < close, start, end + (start - end) * np.exp(-(times - close) / tau))
    return times, wave


def test_final_value_of_an_unsettled_exponential():
    # Stopped 6 time constants in, the last point is 2.5 mV short; the three points give the end back
    times, wave = exponential(stop=6.5e-9)
    end, shortfall = stepdelay.final_value(times, wave, 6.5e-9, 1e-9)
    assert end == pytest.approx(1.6, abs=1e-6)
    assert shortfall == pytest.approx(0.8 * math.exp(-6), rel=1e-3)


def test_final_value_of_a_settled_wave_and_a_growing_one():
    times, wave = exponential()
    end, shortfall = stepdelay.final_value(times, wave, 20e-9, 1e-9)
    assert end == pytest.approx(1.6, abs=1e-8)
    assert shortfall < stepdelay.FLAT_V
    with pytest.raises(stepdelay.StepDelayError, match="does not settle"):
        stepdelay.final_value(times, 1.6 - 1e-3 * np.exp(times / 5e-9), 20e-9, 1e-9)
    # A tail that keeps just over half of itself a spacing later is refused, just under half is taken
    for ratio, refused in ((0.51, True), (0.49, False)):
        tau = 1e-9 / math.log(1 / ratio)
        times, wave = exponential(tau=tau, stop=4e-9)
        if refused:
            with pytest.raises(stepdelay.StepDelayError):
                stepdelay.final_value(times, wave, 4e-9, 1e-9)
        else:
            assert stepdelay.final_value(times, wave, 4e-9, 1e-9)[0] == pytest.approx(1.6, abs=1e-6)


def test_last_crossing_by_hand_in_both_directions():
    for end, start in ((1.6, 0.8), (0.0, 0.8)):
        times, wave = exponential(end=end, start=start)
        crossing = stepdelay.last_crossing(times, wave, end, 0.8 * math.exp(-3))
        assert crossing == pytest.approx(0.5e-9 + 3e-9, abs=1e-12)


def test_last_crossing_takes_the_last_of_a_ringing_wave():
    times = np.linspace(0.0, 10e-9, 1001)
    wave = 1.0 + 0.5 * np.exp(-times / 1e-9) * np.cos(2 * math.pi * times / 2e-9)
    crossing = stepdelay.last_crossing(times, wave, 1.0, 0.01)
    assert np.all(np.abs(wave[times > crossing + 1e-11] - 1.0) < 0.01)
    assert abs(np.interp(crossing, times, wave) - 1.0) == pytest.approx(0.01, rel=0.05)


def test_last_crossing_fails_when_the_wave_never_comes_within():
    times, wave = exponential(stop=2e-9)
    with pytest.raises(stepdelay.StepDelayError, match="never comes within"):
        stepdelay.last_crossing(times, wave, 1.6, 1e-4)


def test_read_waves(tmp_path):
    path = tmp_path / "plates.txt"
    path.write_text("0 0.8 0.8\n1e-9 1.0 0.6\n2e-9 1.2 0.4\n")
    times, waves = stepdelay.read_waves(path, 2)
    assert list(times) == [0.0, 1e-9, 2e-9]
    assert list(waves[1]) == [0.8, 0.6, 0.4]


@pytest.mark.parametrize("text, count", [(None, 2), ("0 0.8\n1e-9 1.0\n2e-9 1.2\n", 2), ("0 0.8 x\n1 1 1\n2 2 2\n", 2),
                                         ("0 0.8 0.8\n1e-9 nan 0.6\n2e-9 1.2 0.4\n", 2),
                                         ("0 0.8 0.8\n0 1.0 0.6\n2e-9 1.2 0.4\n", 2), ("", 2)])
def test_read_waves_fails_on_a_missing_or_garbled_file(tmp_path, text, count):
    path = tmp_path / "plates.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(stepdelay.StepDelayError):
        stepdelay.read_waves(path, count)


def plate(bit=8, side="P"):
    array = structure.build_array()
    widths = switchbank.default_widths(array)
    return switchbank.build_plate(side, bit, array.ladder_bits, widths[bit], f"{side}_SB")


def test_held_logic_closes_only_the_vcm_switch():
    found = plate()
    inputs = {net: False for gate in found.gates for net in gate.inputs}
    inputs["P_SB"] = True
    levels = stepdelay.logic_levels(found, inputs)
    assert levels["P8_G_CM"] and not levels["P8_D1_CM"]
    assert not levels["P8_G_RP"] and levels["P8_D1_RP"]
    assert not levels["P8_G_RN"] and not levels["P8_G_IN"]


def test_logic_that_never_settles_fails():
    ring = switchbank.Plate("R", "P", 0, "BR", gates=[switchbank.Gate("r_a", "inv", ("R_A",), "R_A", 0.42, 0.84)])
    with pytest.raises(stepdelay.StepDelayError, match="does not settle"):
        stepdelay.logic_levels(ring, {})


def test_wire_loads_cover_every_gate_output():
    found = plate()
    loads = stepdelay.wire_loads(found)
    assert set(loads) == {gate.output for gate in found.gates}
    fixed, per_um = stepdelay.DRIVER_WIRE_F["D1"]
    reference = next(switch for switch in found.switches if switch.source == "VREFP")
    assert loads["P8_D1_RP"] == pytest.approx(fixed + per_um * reference.wp_um)
    assert loads["P8_FB_CM"] == stepdelay.WIRE_F["FB"]


def test_wire_loads_refuse_an_unknown_net():
    found = plate()
    found.gates.append(switchbank.Gate("P8_x", "inv", ("P8_FB_CM",), "P8_XYZ_CM", 0.42, 0.84))
    with pytest.raises(stepdelay.StepDelayError, match="no wire load"):
        stepdelay.wire_loads(found)


def test_delays_take_the_later_half_in_both_orders():
    corner = devicedata.corners()[0]
    steps = [stepdelay.PlateStep(side, 8, "RP" if side == "P" else "RN", f"B{side}8", 1e-12, 0.002)
             for side in ("P", "N")]

    for first, second in ((1e-9, 2e-9), (2e-9, 1e-9)):
        def fake(job):
            side = job[3][0].side
            return job[0].name, {8: first if side == "P" else second}
        found = stepdelay.delays(None, None, steps, [corner], {corner.name: None}, 6.25e-9, {corner.name: {8: 0.0}},
                                 lambda function, jobs: map(fake, jobs))
        assert found == {corner.name: {8: 2e-9}}


def test_simulated_delay_of_one_plate_against_the_gates_estimate():
    # Without wiring, the MSB plate's simulated delay at tt lands near the estimate from the gates on its path
    array = structure.build_array()
    widths = switchsizing.Widths({bit: states for bit, states in switchbank.default_widths(array).items()}, 8.0, 0.42)
    capacitors = [solver.Capacitor("c8", "TP", "BP8", 1e-12), solver.Capacitor("ct", "TP", "VSS", 1e-12)]
    network = solver.Network("P", capacitors, ["TP"], {8: "BP8"}, "BPS", "BPT")
    load = stepdelay.driving_capacitance(network, ["BP8"])["BP8"]
    step = stepdelay.PlateStep("P", 8, "RP", "BP8", load, stepdelay.share_left(8))
    corner = devicedata.corners()[0]
    data = devicedata.characterise([corner], inverters=[(*sizing.LOGIC_INVERTER, sizing.FO4_LOAD)], echo=print)
    table = switchsizing.corner_resistances(data, corner)
    saved = dict(stepdelay.WIRE_F), dict(stepdelay.DRIVER_WIRE_F)
    try:
        stepdelay.WIRE_F.update({part: 0.0 for part in stepdelay.WIRE_F})
        stepdelay.DRIVER_WIRE_F.update({part: (0.0, 0.0) for part in stepdelay.DRIVER_WIRE_F})
        name, found = stepdelay.half_delays((corner, array, widths, [step], table, 6.25e-9, None, {8: 0.0}, None))
    finally:
        stepdelay.WIRE_F.update(saved[0])
        stepdelay.DRIVER_WIRE_F.update(saved[1])
    fo4 = sum(data.inverter_delay(corner.name, *sizing.LOGIC_INVERTER, sizing.FO4_LOAD, devicedata.trough(corner))) / 2
    estimate = switchsizing.path_delay(switchsizing.REFERENCE_PATH, fo4)
    print(f"simulated {found[8] * 1e9:.3f} ns against {estimate * 1e9:.3f} ns from the gates")
    assert 0.7 * estimate < found[8] < 1.4 * estimate
