# Charge-conservation solver against hand calculations
from pathlib import Path

import pytest
import sympy as sp

from drover import solver, structure

PLAIN = Path(__file__).resolve().parent / "cases" / "design_plain.toml"

VDD = 1.8
VCM = VDD / 2


def converter(msb_bits, ladder_bits, sampling="all", **options):
    halves = [solver.merged_half(side, msb_bits, ladder_bits, unit=1, **options) for side in ("P", "N")]
    return solver.Converter(*halves, sampling=sampling)


def test_two_bit_dac_by_hand():
    print("converting 1.25 V against 0.55 V on a 2-bit array of 2C and C")
    dac = converter(2, 0)
    decisions, trace = dac.convert(1.25, 0.55, VDD, 0.0, VCM)

    # Hold: each top plate moves by the input's distance from VCM, with the sign reversed
    # Decision 1 sends 2C of the P half up (+2/3 of 0.9 V), decision 0 sends C down (-1/3 of 0.9 V)
    hand = [0.55 - 1.25, (0.55 + 0.6) - (1.25 - 0.6), (1.15 - 0.3) - (0.65 + 0.3)]
    print(f"  solver {trace}, hand {hand}")
    assert decisions == [1, 0, 1]
    assert trace == pytest.approx(hand, abs=1e-12)


def test_top_parasitic_by_hand():
    print("holding 1.25 V on a 2-bit array of 2C and C with 1C of top-plate parasitic")
    dac = converter(2, 0, top_parasitic=1)
    charges = dac.initial_charge(1.25, 0.55, VCM)
    hold = dac.node_voltages(charges, {}, VDD, 0.0, VCM)
    step = dac.node_voltages(charges, {1: 1}, VDD, 0.0, VCM)

    # 3C of signal against 4C in all: 0.9 - 3/4 * 0.35, then the 2C step is 2/4 of 0.9 V
    assert hold["TP"] == pytest.approx(0.9 - 0.75 * 0.35, abs=1e-12)
    assert step["TP"] - hold["TP"] == pytest.approx(0.45, abs=1e-12)
    assert step["TN"] - hold["TN"] == pytest.approx(-0.45, abs=1e-12)


@pytest.mark.parametrize("msb_bits", range(1, 9))
def test_merged_dac_with_cc_of_two_units_is_binary(msb_bits):
    ladder_bits = 9 - msb_bits
    print(f"weights of the {msb_bits}/{ladder_bits} split with Cc = 2Cu and no parasitics")
    found = solver.weights(solver.merged_half("P", msb_bits, ladder_bits, unit=sp.Integer(1)))
    for bit, weight in found.items():
        assert weight == found[0] * 2 ** bit


def test_built_array_is_binary():
    print("weights of the built sar10 description")
    array = structure.build_array(structure.load_design(PLAIN))
    half = solver.array_half(array, "P", unit=solver.CU)
    found = solver.weights(half)
    assert all(sp.simplify(found[bit] - found[0] * 2 ** bit) == 0 for bit in found)
    assert solver.total_top_capacitance(half) == 33 * solver.CU


def test_node_parasitic_by_hand():
    print("one MSB unit, Cc = 2C and a one-stage ladder with 0.1C at the ladder node")
    found = solver.weights(solver.merged_half("P", 1, 1, unit=1, node_parasitics=[0.1]))

    # Node 1 carries C + C + Cc + Cp = 4.1C; the determinant of the two nodes is 4.1 * 3 - 2 * 2 = 8.3
    assert found[1] == pytest.approx(4.1 / 8.3, rel=1e-12)
    assert found[0] == pytest.approx(2 / 8.3, rel=1e-12)
    assert found[0] / found[1] == pytest.approx(2 / 4.1, rel=1e-12)
    assert found[0] / found[1] < 0.5


@pytest.mark.parametrize("node", [1, 2, 3, 4])
def test_ladder_node_parasitic_scales_the_ladder(node):
    print(f"5/4 split with 0.2C at ladder node {node}")
    parasitics = [0.0] * 4
    parasitics[node - 1] = 0.2
    clean = solver.weights(solver.merged_half("P", 5, 4, unit=1))
    loaded = solver.weights(solver.merged_half("P", 5, 4, unit=1, node_parasitics=parasitics))
    relative = {bit: (loaded[bit] / loaded[8]) / (clean[bit] / clean[8]) for bit in clean}
    if node == 1:
        # Every ladder bit reaches the top plate through node 1, whose 4C grows to 4.2C
        for bit in range(4):
            assert relative[bit] == pytest.approx(4 / 4.2, rel=1e-12)
    for bit in range(4, 9):
        assert relative[bit] == pytest.approx(1.0, rel=1e-12)
    for bit in range(4 - node + 1):
        assert relative[bit] < 1.0


def test_initial_charge_of_the_ladder():
    print("initial charge of the ladder nodes in both sampling schemes")
    parasitic = sp.Symbol("C_p", positive=True)
    options = dict(unit=solver.CU, node_parasitics=[parasitic, parasitic])
    halves = [solver.merged_half(side, 2, 2, **options) for side in ("P", "N")]
    every = solver.Converter(*halves, sampling="all").initial_charge()
    upper = solver.Converter(*halves, sampling="msb").initial_charge()
    vin, vcm, cu = solver.VIN_P, solver.VCM, solver.CU
    assert sp.simplify(every["LP1"] - (cu * (vcm - vin) + parasitic * vcm)) == 0
    assert sp.simplify(every["LP2"] - (2 * cu * (vcm - vin) + parasitic * vcm)) == 0
    assert sp.simplify(upper["LP1"] - parasitic * vcm) == 0
    assert sp.simplify(upper["TP"] - 3 * cu * (vcm - vin)) == 0


def test_symbolic_and_numeric_solves_agree():
    print("node voltages of the 5/4 split, exact and in floating point")
    exact = converter(5, 4, sampling="msb", sample_units=1)
    halves = [solver.merged_half(side, 5, 4, unit=sp.Integer(1), sample_units=1) for side in ("P", "N")]
    symbolic = solver.Converter(*halves, sampling="msb")
    decisions = {8: 1, 7: -1, 3: 1}
    numbers = exact.node_voltages(exact.initial_charge(1.3, 0.5, VCM), decisions, VDD, 0.0, VCM)
    values = {solver.VIN_P: sp.Rational(13, 10), solver.VIN_N: sp.Rational(1, 2), solver.VCM: sp.Rational(9, 10),
              solver.VREFP: sp.Rational(9, 5), solver.VREFN: 0}
    formulas = symbolic.node_voltages(symbolic.initial_charge(), decisions)
    for node, value in numbers.items():
        assert float(formulas[node].subs(values)) == pytest.approx(value, abs=1e-12)


@pytest.mark.parametrize("code", [0, 1, 255, 511, 512, 768, 1022, 1023])
def test_ideal_converter_returns_the_code_at_its_centre(code):
    array = structure.build_array(structure.load_design(PLAIN))
    dac = solver.Converter(*[solver.array_half(array, side) for side in ("P", "N")], sampling="msb")
    lsb = 2 * VDD / 1024
    difference = -VDD + (code + 0.5) * lsb
    print(f"converting the centre of code {code}, {difference * 1000:.2f} mV")
    decisions, _ = dac.convert(VCM + difference / 2, VCM - difference / 2, VDD, 0.0, VCM)
    assert int("".join(str(bit) for bit in decisions), 2) == code


def test_decision_follows_the_input_in_both_orders():
    print("first decision with the inputs one way round and then the other")
    dac = converter(5, 4, sampling="msb", sample_units=1)
    assert dac.convert(0.95, 0.85, VDD, 0.0, VCM, count=1)[0] == [1]
    assert dac.convert(0.85, 0.95, VDD, 0.0, VCM, count=1)[0] == [0]


def test_bad_descriptions_fail():
    print("a wrong parasitic count, an unknown sampling scheme and a missing level")
    with pytest.raises(ValueError):
        solver.merged_half("P", 5, 4, node_parasitics=[0.1])
    with pytest.raises(ValueError):
        converter(2, 2, sampling="ladder")
    half = solver.merged_half("P", 2, 2, unit=1)
    with pytest.raises(KeyError):
        half.voltages([0.0, 0.0, 0.0], {"BP3": 1.0})
