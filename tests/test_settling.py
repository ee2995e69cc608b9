# Settling model, switch sizing and the charge of a conversion
import math

import numpy as np
import pytest

from drover import devicedata, settling, solver, structure, switchbank, switchsizing, timing
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent

# On-resistance of the reset gates at VCM, which the steps below never use
RESETS = {"top": 4e4, "ladder": 4e4}


def series_network(plate=1e-12, top=1e-12):
    """A bottom plate B coupled by plate to a floating top plate T, which has top to ground."""
    return solver.Network("P", [solver.Capacitor("c1", "T", "B", plate), solver.Capacitor("c2", "T", "VSS", top)],
                          ["T"], {0: "B"}, "BS", "BT")


def test_one_switch_time_constant_by_hand():
    # R = 1 kohm into 1 pF in series with 1 pF: tau = R C / 2 = 0.5 ns, and the top plate moves by half the step
    rc = settling.rc_network(series_network(), {"B": 1000.0})
    start = settling.step_start(rc, {"B": 1.0})
    assert start == pytest.approx([-0.5, -1.0])
    times = np.linspace(0.0, 5e-9, 2001)
    residual = settling.response(rc, start, times)[:, 0]
    assert residual[800] == pytest.approx(-0.5 * math.exp(-2e-9 / 0.5e-9), rel=1e-6)
    assert settling.time_constant(times, residual) == pytest.approx(0.5e-9, rel=1e-6)


def test_time_constant_refuses_a_residual_without_a_tail():
    times = np.linspace(0.0, 1e-9, 3)
    with pytest.raises(settling.SettlingError):
        settling.time_constant(times, np.zeros(3))
    with pytest.raises(settling.SettlingError):
        settling.time_constant(times, [1.0, 0.5])
    with pytest.raises(settling.SettlingError, match="never falls below"):
        settling.time_constant(times, [1.0, 0.1, 0.021])
    assert settling.time_constant(times, [1.0, 0.1, 0.019]) > 0


def test_growing_residual_fails():
    # A tail that never falls to the floor of the window gives no time constant
    times = np.linspace(0.0, 1e-9, 400)
    residual = np.where(times < 0.1e-9, 1.0, 0.1 * np.exp((times - 0.1e-9) / 1e-9))
    with pytest.raises(settling.SettlingError):
        settling.time_constant(times, residual)


def test_refused_inputs():
    with pytest.raises(settling.SettlingError):
        settling.rc_network(series_network(), {"B": 0.0})
    rc = settling.rc_network(series_network(), {"B": 1000.0})
    with pytest.raises(settling.SettlingError):
        settling.step_start(rc, {"X": 1.0})
    with pytest.raises(settling.SettlingError):
        settling.step_start(rc, {"T": 1.0})


def test_residual_read_after_the_driver_delay():
    # The same step read one time constant later, counted from the switch closing, is e times smaller
    halves = {side: settling.rc_network(series_network(), {"B": 1000.0}) for side in ("P", "N")}
    moves = {"P": {"B": 0.5}, "N": {"B": -0.5}}
    early = settling.differential_step("b", halves, moves, 1e-3, 1.0, 0.0, 2e-9)
    late = settling.differential_step("b", halves, moves, 1e-3, 1.0, 0.5e-9, 2.5e-9)
    assert late.residual_lsb == pytest.approx(early.residual_lsb, rel=1e-3)
    assert early.residual_lsb == pytest.approx(0.5 * math.exp(-4) / 1e-3, rel=1e-3)


def plain_networks():
    from drover import kit as kitdata
    from drover import sizing
    array = structure.build_array(structure.load_design(REPO / "tests" / "cases" / "design_plain.toml"))
    kit = kitdata.load()
    return array, {half.side: sizing.half_network(array, half.side, kit, {}) for half in array.halves}


def test_slower_reference_holds_the_higher_bits_in_both_orders():
    array, networks = plain_networks()
    widths = switchsizing.Widths(switchsizing.widths_for(array, {state: 2e4 for state in switchsizing.STATE_KINDS},
                                                         {state: 4e4 for state in switchsizing.STATE_KINDS}),
                                 1.0, 0.42)

    def second_bit(ohm_um):
        table = switchsizing.Resistances("test", {"IN": 4e4, "CM": 4e4, **ohm_um}, 4e4, RESETS)
        delays = {bit: 0.0 for bit in range(array.weighted_bits)}
        return switchsizing.bit_steps(array, networks, widths, table, {}, 1.8, 0.9, 1.8 / 512, delays, 6.25e-9)[1]

    slow_p = second_bit({"RP": 4e5, "RN": 4e3})
    slow_n = second_bit({"RP": 4e3, "RN": 4e5})
    fast = second_bit({"RP": 4e3, "RN": 4e3})
    assert slow_p.residual_lsb == pytest.approx(slow_n.residual_lsb, rel=1e-6)
    assert slow_p.residual_lsb > 10 * fast.residual_lsb


def test_ladder_reset_just_past_its_limit():
    vdd, lsb, window = 1.8, 3.6 / 1024, 36e-9
    limit = window / math.log(vdd / 2 / (switchsizing.RESIDUAL_LIMIT_LSB * lsb))
    assert switchsizing.reset_settles(limit * 0.999, window, vdd, lsb)
    assert not switchsizing.reset_settles(limit * 1.001, window, vdd, lsb)


def test_bit_step_energy_against_c_v_squared():
    # One plate of 1 pF to ground steps from VCM to VREFP and back to VCM at the clear: VREFP gives C V/2 of charge
    network = solver.Network("P", [solver.Capacitor("c", "B", "VSS", 1e-12)], [], {0: "B"}, "BS", "BT")
    vdd = 1.8
    states = [({"B": vdd / 2, "VSS": 0.0}, {"B": "VCM"}, True),
              ({"B": vdd, "VSS": 0.0}, {"B": "VREFP"}, False),
              ({"B": vdd / 2, "VSS": 0.0}, {"B": "VCM"}, False)]
    charges = switchsizing.conversion_charges(network, states, vdd / 2)
    assert charges["VREFP"] == pytest.approx(1e-12 * vdd / 2)
    assert charges["VREFP"] * vdd == pytest.approx(1e-12 * vdd ** 2 / 2)
    assert charges["VCM"] == pytest.approx(-1e-12 * vdd / 2)


def test_conversion_must_start_sampling():
    network = series_network()
    with pytest.raises(switchsizing.SwitchSizingError):
        switchsizing.conversion_charges(network, [({"B": 0.0, "VSS": 0.0}, {"B": "VCM"}, False)], 0.9)


def test_timing_table_spacing():
    table = timing.table(5)
    assert table.clock == pytest.approx(12.5e-9)
    assert table.sample_fall - table.sample_top_fall == pytest.approx(6.25e-9)
    assert table.decision(0) - table.sample_fall == pytest.approx(table.settle)
    assert table.bit_step(8) == pytest.approx(table.decision(0) + table.settle)
    assert table.decision(1) - table.bit_step(8) == pytest.approx(6.25e-9)
    assert table.bit_step(0) == pytest.approx(table.decision(8) + table.settle)
    assert timing.table(10).settle == pytest.approx(3.125e-9)
    with pytest.raises(ValueError):
        table.bit_step(9)
    with pytest.raises(ValueError):
        timing.table(0)


def test_design_widths_refused_when_garbled():
    array = structure.build_array(structure.load_design(REPO / "tests" / "cases" / "design_plain.toml"))
    good = {"plates": {("S" if bit is None else str(bit)): {state: [1.0, 1.0] for state in
                                                            switchbank.plate_states(bit, array.ladder_bits)}
                       for bit in list(range(array.weighted_bits)) + [None]},
            "reset_top_um": 4.0, "reset_ladder_um": 0.42}
    widths, resets = switchbank.widths_from_design({"switches": good}, array)
    assert resets == {"top": 4.0, "ladder": 0.42}
    for change in ({"reset_ladder_um": 0.3}, {"reset_top_um": "wide"}):
        with pytest.raises(ValueError):
            switchbank.widths_from_design({"switches": {**good, **change}}, array)
    broken = {**good, "plates": {key: value for key, value in good["plates"].items() if key != "S"}}
    with pytest.raises(ValueError):
        switchbank.widths_from_design({"switches": broken}, array)
    bad_pair = {**good, "plates": {**good["plates"], "8": {**good["plates"]["8"], "CM": [1.0]}}}
    with pytest.raises(ValueError):
        switchbank.widths_from_design({"switches": bad_pair}, array)


def test_drawable_widths_have_fingers_on_the_grid():
    for width in (0.1, 0.42, 4.99, 5.0, 5.01, 12.34, 83.05):
        drawn = switchbank.drawable(width)
        count = switchbank.fingers(drawn)
        assert drawn >= max(width, switchbank.LEAST_WIDTH) - 1e-9
        assert drawn / count <= switchbank.FINGER_MAX + 1e-9
        assert abs(round(drawn / count / 0.005) * 0.005 - drawn / count) < 1e-9


def test_committed_ladder_reset_settles_at_ss_cold():
    # Reset each ladder node of the committed design from half the supply at ss_cold, VDDD at its trough
    from drover import devicedata, parasitics, sizing, tiler
    from drover import kit as kitdata
    design = structure.load_design(REPO / "design" / "sar10.json")
    array = structure.build_array(design)
    kit = kitdata.load()
    vdd = design["converter"]["vdd"]
    layout, top = tiler.draw_floating(array, kit, switchbank.bank_for(design, array))
    pairs = parasitics.estimate(layout, top, kit).pairs
    data = sizing.characterise()
    switches = design["switches"]
    extra = sizing.floating_extra(data, switches["reset_top_um"], switches["reset_ladder_um"], vdd)

    # Sampling phase of the timing table, less the slowest corner's delay from SAMPLE_TOP to the reset gates
    corners = devicedata.corners()
    inverter = max(sum(data.inverter_delay(c.name, *sizing.LOGIC_INVERTER, sizing.FO4_LOAD, devicedata.trough(c))) / 2
                   for c in corners)
    window = timing.table(5).sample_top_fall - switchsizing.path_delay(switchsizing.SAMPLE_PATH, inverter)
    cold = next(c for c in corners if c.name == "ss_cold")
    ohms = switchsizing.corner_resistances(data, cold).resets["ladder"] / switches["reset_ladder_um"]
    lsb = 2 * cold.vdd / 1024
    for half in array.halves:
        network = sizing.half_network(array, half.side, kit, pairs, extra=extra)
        for node in range(1, array.ladder_bits + 1):
            net = half.net("ladder", node)
            tau = ohms * settling.floating_ground(network, net)
            needed = tau * math.log(cold.vdd / 2 / (switchsizing.RESIDUAL_LIMIT_LSB * lsb))
            print(f"{net}: {ohms / 1e3:.1f} kohm, tau {tau * 1e9:.2f} ns, reset to 0.25 LSB in {needed * 1e9:.1f} ns "
                  f"of {window * 1e9:.1f} ns")
            assert needed <= window


class FlatJunctions:
    """Device data whose every open switch has 1 fF per um at any level."""
    def terminal_capacitance(self, corner, kind, voltage, width, ad=None, pd=None):
        return 1e-15 * width * (2 if kind == "tg_lvt" else 1)


def test_plate_loads_by_hand():
    array, _ = plain_networks()
    widths = switchsizing.Widths(switchsizing.widths_for(array, {state: 2e4 for state in switchsizing.STATE_KINDS},
                                                         {state: 4e4 for state in switchsizing.STATE_KINDS}),
                                 1.0, 0.42)
    bit = array.weighted_bits - 1
    states = widths.plates[bit]
    total = sum(wn + wp for wn, wp in states.values())
    assert switchsizing.plate_wiring(widths, bit) == pytest.approx(switchsizing.PLATE_WIRE_F[0]
                                                                     + switchsizing.PLATE_WIRE_F[1] * total)
    corner = devicedata.corners()[0]
    junctions = switchsizing.plate_junctions(widths, bit, FlatJunctions(), corner)
    # Both devices of the input and VCM gates, the one device of each reference switch
    expected = 1e-15 * (2 * states["IN"][0] + 2 * states["CM"][0] + states["RP"][1] + states["RN"][0])
    assert junctions == pytest.approx(expected)
    before = {"P": {"TP": 1e-15}}
    loads = switchsizing.with_plates(array, widths, FlatJunctions(), corner, before)
    assert before == {"P": {"TP": 1e-15}}
    net = switchsizing.plate_net(array.halves[0], bit)
    assert loads["P"]["TP"] == 1e-15
    assert loads["P"][net] == pytest.approx(switchsizing.plate_wiring(widths, bit) + expected)
    assert set(loads) == {"P", "N"}


def test_bit_step_takes_the_worse_of_slow_and_stiff_other_plates():
    array, networks = plain_networks()
    widths = switchsizing.Widths(switchsizing.widths_for(array, {state: 2e4 for state in switchsizing.STATE_KINDS},
                                                         {state: 4e4 for state in switchsizing.STATE_KINDS}),
                                 1.0, 0.42)
    delays = {bit: 0.0 for bit in range(array.weighted_bits)}
    bit = array.weighted_bits - 3
    for cm_ohm_um in (4e3, 4e5):
        table = switchsizing.Resistances("test", {"IN": 4e4, "CM": cm_ohm_um, "RP": 4e4, "RN": 4e4}, 4e4, RESETS)
        found = switchsizing.bit_steps(array, networks, widths, table, {}, 1.8, 0.9, 1.8 / 512, delays, 6.25e-9)
        step = next(step for step in found if step.name == f"bit{bit}")
        each = []
        for up in (True, False):
            held, moves = {}, {}
            for half in array.halves:
                states = {other: "CM" if other is None or other < bit else ("RP" if other > bit else
                          switchsizing.reference_state(half.side, up)) for other in switchsizing.plate_bits(array)}
                held[half.side] = states
                moves[half.side] = {switchsizing.plate_net(half, bit):
                                    switchsizing.state_level(states[bit], 1.8) - 0.9}
            for stiff in (None, bit):
                halves = switchsizing.step_networks(array, networks, widths, table, held, {}, stiff)
                each.append(settling.differential_step("b", halves, moves, 1.8 / 512, 0.9, 0.0, 6.25e-9).residual_lsb)
        assert step.residual_lsb == pytest.approx(max(each), rel=1e-9)
    # With slow VCM switches on the other plates, the two ways of holding them give different residuals
    slow = switchsizing.Resistances("test", {"IN": 4e4, "CM": 4e5, "RP": 4e4, "RN": 4e4}, 4e4, RESETS)
    held = {half.side: {other: "CM" if other is None or other != bit else switchsizing.reference_state(half.side, True)
                        for other in switchsizing.plate_bits(array)} for half in array.halves}
    moves = {half.side: {switchsizing.plate_net(half, bit): 0.9 if half.side == "P" else -0.9}
             for half in array.halves}
    plain = settling.differential_step("b", switchsizing.step_networks(array, networks, widths, slow, held, {}),
                                       moves, 1.8 / 512, 0.9, 0.0, 3e-9)
    stiff = settling.differential_step("b", switchsizing.step_networks(array, networks, widths, slow, held, {}, bit),
                                       moves, 1.8 / 512, 0.9, 0.0, 3e-9)
    print(f"plain {plain.residual_lsb:.4g} LSB, stiff {stiff.residual_lsb:.4g} LSB")
    assert stiff.residual_lsb != pytest.approx(plain.residual_lsb, rel=0.01)


def test_stiff_network_scales_only_the_other_plates():
    array, networks = plain_networks()
    widths = switchsizing.Widths(switchsizing.widths_for(array, {state: 2e4 for state in switchsizing.STATE_KINDS},
                                                         {state: 4e4 for state in switchsizing.STATE_KINDS}),
                                 1.0, 0.42)
    table = switchsizing.Resistances("test", {"IN": 4e4, "CM": 4e4, "RP": 4e4, "RN": 4e4}, 4e4, RESETS)
    held = {half.side: {other: "CM" for other in switchsizing.plate_bits(array)} for half in array.halves}
    plain = switchsizing.step_networks(array, networks, widths, table, held, {})["P"]
    stiff = switchsizing.step_networks(array, networks, widths, table, held, {}, 5)["P"]
    for net in plain.nodes:
        ratio = stiff.conductance[plain.index(net)] / plain.conductance[plain.index(net)] \
            if plain.conductance[plain.index(net)] else 1.0
        expected = 1.0 if net == switchsizing.plate_net(array.halves[0], 5) or not plain.conductance[
            plain.index(net)] else 1 / switchsizing.STIFF_SHARE
        assert ratio == pytest.approx(expected)


class FlatSwitches(FlatJunctions):
    """Device data whose every switch has 2 kohm um at any level, with the gates at 1.75 V."""
    class Found:
        gate_high = 1.75

    def corner(self, name):
        return self.Found()

    def on_resistance(self, corner, kind, voltages, gate_high):
        return np.full(len(voltages), 2e3)


def sized(array, networks, step_delays=None, start_ohms=None):
    corner = devicedata.corners()[0]
    ladder = {side: {1: 50e-15, 2: 50e-15} for side in networks}
    return switchsizing.size(array, networks, FlatSwitches(), [corner], lambda c: 0.9, lambda c: 2 * c.vdd / 1024,
                             lambda c: 30e-12, {}, 5.0, ladder, echo=print, step_delays=step_delays,
                             start_ohms=start_ohms)


def test_slower_simulated_drivers_choose_stronger_switches():
    array, networks = plain_networks()
    estimated = sized(array, networks)
    assert estimated.delays is None
    calls = []

    def slow(widths, tables):
        calls.append(widths.plates[array.weighted_bits - 1]["RP"][1])
        return {"tt": {bit: 3.5e-9 for bit in range(array.weighted_bits)}}
    simulated = sized(array, networks, slow)
    assert simulated.unit_ohms["RP"] < estimated.unit_ohms["RP"]
    assert simulated.delays == {"tt": {bit: 3.5e-9 for bit in range(array.weighted_bits)}}
    assert all(step.residual_lsb <= switchsizing.RESIDUAL_LIMIT_LSB for step in simulated.corners["tt"])

    # One step weaker misses with the same delays
    weaker = simulated.unit_ohms["RP"] * 2 ** 0.25
    widths = switchsizing.Widths(switchsizing.widths_for(array, {state: weaker for state in switchsizing.STATE_KINDS},
                                                         {state: 2e3 for state in switchsizing.STATE_KINDS}),
                                 0.0, 0.42)
    corner = devicedata.corners()[0]
    table = switchsizing.corner_resistances(FlatSwitches(), corner)
    loads = switchsizing.with_plates(array, widths, FlatSwitches(), corner, {})
    steps = switchsizing.corner_figures(array, networks, widths, table, loads, corner, 0.9, 2 * corner.vdd / 1024,
                                        30e-12, 5.0, simulated.delays["tt"])
    assert max(step.residual_lsb for step in steps) > switchsizing.RESIDUAL_LIMIT_LSB


def test_drivers_that_never_settle_fail():
    array, networks = plain_networks()
    with pytest.raises(switchsizing.SwitchSizingError):
        sized(array, networks, lambda widths, tables: {"tt": {bit: 7e-9 for bit in range(array.weighted_bits)}})


def test_search_from_an_earlier_pass_lands_on_the_same_switches():
    array, networks = plain_networks()

    def slow(widths, tables):
        return {"tt": {bit: 3.5e-9 for bit in range(array.weighted_bits)}}
    reference = sized(array, networks, slow).unit_ohms["RP"]
    for start in (reference * 4, reference / 4):
        assert sized(array, networks, slow, start).unit_ohms["RP"] == pytest.approx(reference)
        estimated = sized(array, networks).unit_ohms["RP"]
        assert sized(array, networks, None, start).unit_ohms["RP"] == pytest.approx(estimated)
