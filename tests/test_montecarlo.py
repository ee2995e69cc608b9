# Monte Carlo yield against hand calculations
import dataclasses
import math
import time
from pathlib import Path
from statistics import NormalDist

import numpy as np
import pytest

from drover import kit as kitdata
from drover import linearity, montecarlo, solver, structure
from drover.montecarlo import MonteCarloError, Spread

VDD = 1.8
PLAIN = Path(__file__).resolve().parent / "cases" / "design_plain.toml"

# A 4 x 4 um unit at 2 fF/um2 with dw = 0.15 um
UNIT = 2e-15 * 4.15 ** 2

# Parasitics that make the nominal array nonlinear, in units
TOP_PARASITIC = 2.0
NODE_PARASITICS = [0.3, 0.1, 0.0, 0.2]


def halves(msb_bits=5, ladder_bits=4, **options):
    return [solver.merged_half(side, msb_bits, ladder_bits, unit=UNIT, sample_units=1, **options) for side in "PN"]


def sampled(positive, negative):
    converter = solver.Converter(positive, negative)
    return converter.sampled_nets(positive), converter.sampled_nets(negative)


def parasitic_halves():
    return halves(top_parasitic=TOP_PARASITIC * UNIT, node_parasitics=[value * UNIT for value in NODE_PARASITICS])


def nominal(positive, negative):
    """Differential weights and input gain from the solver's own weights."""
    steps = [solver.weights(half) for half in (positive, negative)]
    weights = np.array([(steps[0][bit] + steps[1][bit]) * VDD / 2 for bit in range(len(steps[0]))])
    nets = sampled(positive, negative)
    gain = sum(sum(solver.weights(half, net).values()) for half, net in zip((positive, negative), nets)) / 2
    return weights, gain


def run(positive, negative, spread, **options):
    return montecarlo.run(positive, negative, spread, sampled(positive, negative), VDD, **options)


def test_zero_spread_gives_the_solver_weights():
    print("50 draws of the 5/4 split with parasitics and no mismatch")
    positive, negative = parasitic_halves()
    result = run(positive, negative, montecarlo.unit_spread(positive, 0.0, UNIT), draws=50)
    weights, gain = nominal(positive, negative)
    expected = linearity.linearity(weights, gain)
    print(f"  worst DNL {expected.dnl:+.4f} LSB at code {expected.dnl_code}, INL {expected.inl:+.4f} LSB")

    assert result.weights.shape == (50, 9)
    np.testing.assert_allclose(result.weights, np.broadcast_to(weights, (50, 9)), rtol=1e-12)
    np.testing.assert_allclose(result.gain, gain, rtol=1e-12)
    np.testing.assert_allclose(result.worst_dnl, abs(expected.dnl), rtol=1e-9)
    np.testing.assert_allclose(result.worst_inl, abs(expected.inl), rtol=1e-9)
    assert result.dnl_995 == pytest.approx(abs(expected.dnl), rel=1e-9)
    assert result.inl_995 == pytest.approx(abs(expected.inl), rel=1e-9)


def test_gain_and_msb_weight_by_hand():
    print("5/4 split with 2 units of top-plate parasitic and no mismatch")
    positive, negative = halves(top_parasitic=2 * UNIT)
    result = run(positive, negative, montecarlo.unit_spread(positive, 0.0, UNIT), draws=5)

    # Divide 32 sampled units and the MSB by 33 units and the parasitic
    assert result.gain == pytest.approx(np.full(5, 32 / 35), rel=1e-12)
    assert result.weights[:, 8] == pytest.approx(np.full(5, 2 * 16 / 35 * VDD / 2), rel=1e-12)
    assert result.weights[:, 0] == pytest.approx(np.full(5, 2 * 16 / 35 / 256 * VDD / 2), rel=1e-12)


@pytest.mark.parametrize("dnl_side, inl_side, shares", [
    (+1, +1, (1, 1, 1)),
    (-1, +1, (0, 1, 0)),
    (+1, -1, (1, 0, 0)),
    (-1, -1, (0, 0, 0)),
])
def test_limits_just_past_the_worst(dnl_side, inl_side, shares):
    positive, negative = parasitic_halves()
    weights, gain = nominal(positive, negative)
    expected = linearity.linearity(weights, gain)
    dnl_limit = abs(expected.dnl) * (1 + dnl_side * 1e-6)
    inl_limit = abs(expected.inl) * (1 + inl_side * 1e-6)
    print(f"limits {dnl_limit:.6f} LSB of DNL and {inl_limit:.6f} LSB of INL")
    result = run(positive, negative, montecarlo.unit_spread(positive, 0.0, UNIT), draws=20,
                 dnl_limit=dnl_limit, inl_limit=inl_limit)
    assert (result.dnl_yield, result.inl_yield, result.both_yield) == shares


def midscale_sigma(sigma):
    """Sigma of the midscale DNL, in LSB, when only C8 of the 5/4 split varies, with a relative sigma in each half.

    Each top plate carries 33 units: 31 of MSBs, the input unit, and Cc of 2 units in series with the 2 units the
    ladder shows to ground. C8 is 16 units and the bits below it reach the top plate as X = 15 + 15/16 units, so a
    change d of C8 in one half moves that half's steps to a8 = (16 + d) / (33 + d) and a_low = X / (33 + d).
    The code on either side of midscale is W8 - (W7 + ... + W0) wide and the endpoint LSB is (W8 + sum) / 511, so
    DNL = 511 (W8 - S) / (W8 + S) - 1. Per half, d(a8 - a_low)/dd = (33 - 16 + X) / 33^2 and
    d(a8 + a_low)/dd = (33 - 16 - X) / 33^2, about nominal sums of 2 / (16 * 33) and 2 * 511 / (16 * 33).
    Together these give dDNL/dd = 4080 / 511 per unit, so 16 * 4080 / 511 = 255 * 256 / 511 LSB per unit of
    relative change of C8. The two halves draw independently, which adds a factor of sqrt(2).
    """
    low = 15 + 15 / 16
    difference, total = 2 * (16 - low) / 33, 2 * (16 + low) / 33
    difference_slope, total_slope = (33 - 16 + low) / 33 ** 2, (33 - 16 - low) / 33 ** 2
    slope = 511 * (difference_slope * total - difference * total_slope) / total ** 2
    assert slope == pytest.approx(4080 / 511, rel=1e-12)
    return slope * 16 * sigma * math.sqrt(2)


@pytest.mark.parametrize("target", [0.5, 0.99])
def test_midscale_dnl_by_hand(target):
    normal = NormalDist()
    sigma_dnl = 0.5 / normal.inv_cdf((1 + target) / 2)
    sigma = sigma_dnl / (255 * 256 / 511 * math.sqrt(2))
    assert midscale_sigma(sigma) == pytest.approx(sigma_dnl, rel=1e-12)
    print(f"C8 alone varies by {sigma:.6f}, midscale DNL sigma {sigma_dnl:.4f} LSB")

    positive, negative = halves()
    result = run(positive, negative, {"C8": Spread(1, sigma)})
    draws = result.draws

    # Compare the shares with the hand yields
    dnl_hand = 2 * normal.cdf(0.5 / sigma_dnl) - 1
    inl_hand = 2 * normal.cdf(1.0 / sigma_dnl) - 1
    for name, found, hand in (("DNL", result.dnl_yield, dnl_hand), ("INL", result.inl_yield, inl_hand),
                              ("both", result.both_yield, dnl_hand)):
        error = math.sqrt(hand * (1 - hand) / draws)
        print(f"  {name} yield {found:.4f}, hand {hand:.4f}, 4 standard errors {4 * error:.4f}")
        assert abs(found - hand) <= 4 * max(error, 1 / draws)

    # Check that the worst INL equals the midscale DNL
    np.testing.assert_allclose(result.worst_inl, result.worst_dnl, rtol=1e-6)

    # Compare the 99.5th percentile with that of |N(0, sigma)|
    quantile = sigma_dnl * normal.inv_cdf(0.9975)
    density = 2 * normal.pdf(quantile / sigma_dnl) / sigma_dnl
    error = math.sqrt(0.995 * 0.005 / draws) / density
    print(f"  99.5th percentile {result.dnl_995:.4f} LSB, hand {quantile:.4f} +- {4 * error:.4f}")
    assert abs(result.dnl_995 - quantile) <= 4 * error
    assert abs(result.inl_995 - quantile) <= 4 * error


def test_unit_sigma_from_the_kit():
    kit = kitdata.load()
    print(f"kit MiM mismatch {kit.mim_mismatch}, dw {kit.mim_dw_um} um")
    assert kit.mim_mismatch == pytest.approx(0.0047, rel=1e-12)
    assert kit.mim_dw_um == pytest.approx(0.15, rel=1e-12)
    assert montecarlo.unit_sigma(kit, 4, 4) == pytest.approx(0.0047 / math.sqrt(4.15 ** 2), rel=1e-12)
    assert montecarlo.unit_sigma(kit, 4, 2) == pytest.approx(0.0047 / math.sqrt(4.15 * 2.15), rel=1e-12)


def test_unit_sigma_rejects_garbled_input():
    kit = kitdata.load()
    for width, length in ((-4, 4), (4, 0), (float("nan"), 4), ("four", 4)):
        with pytest.raises(MonteCarloError):
            montecarlo.unit_sigma(kit, width, length)
    with pytest.raises(MonteCarloError):
        montecarlo.unit_sigma(dataclasses.replace(kit, mim_mismatch=-0.0047), 4, 4)
    with pytest.raises(MonteCarloError):
        montecarlo.unit_sigma(dataclasses.replace(kit, mim_mismatch=float("nan")), 4, 4)


def test_unit_spread_counts_units():
    positive, _ = halves(top_parasitic=UNIT, node_parasitics=[0.1 * UNIT] * 4)
    spread = montecarlo.unit_spread(positive, 0.001, UNIT)
    assert spread["C8"] == Spread(16, 0.001)
    assert spread["Cc"] == Spread(2, 0.001)
    assert spread["Cs1"] == Spread(2, 0.001)
    assert spread["Ct"] == Spread(1, 0.001)
    assert "Cpt" not in spread and "Cp1" not in spread
    assert Spread(16, 0.001).relative == pytest.approx(0.001 / 4, rel=1e-12)

    # Reject a Cc of 2.5 units
    with pytest.raises(MonteCarloError):
        montecarlo.unit_spread(solver.merged_half("P", 5, 4, unit=UNIT, coupling=2.5), 0.001, UNIT)


def test_spread_of_each_half():
    print("built sar10 array, units named by half, one spread for each half")
    array = structure.build_array(structure.load_design(PLAIN))
    positive, negative = (solver.array_half(array, side, unit=UNIT) for side in "PN")
    spreads = [montecarlo.unit_spread(half, 0.001, UNIT) for half in (positive, negative)]
    assert set(spreads[0]).isdisjoint(spreads[1])
    result = run(positive, negative, spreads, draws=200)
    print(f"  99.5th percentile DNL {result.dnl_995:.4f} LSB")
    assert np.all(result.worst_dnl > 0)

    # Match one mapping of the units of both halves, each one instance with a bare sigma
    shared = {name: entry.sigma for entries in spreads for name, entry in entries.items()}
    assert np.array_equal(run(positive, negative, shared, draws=200).worst_dnl, result.worst_dnl)

    # Fail on a per-half spread with the other half's names
    with pytest.raises(MonteCarloError):
        run(positive, negative, (spreads[1], spreads[0]), draws=10)

    # Match a shared spread by drawing the same numbers
    first, second = halves()
    shared = montecarlo.unit_spread(first, 0.001, UNIT)
    assert np.array_equal(run(first, second, shared, draws=50).weights,
                          run(first, second, (shared, dict(shared)), draws=50).weights)


def test_seed_fixes_the_draws():
    positive, negative = halves()
    spread = montecarlo.unit_spread(positive, 0.01, UNIT)
    first = run(positive, negative, spread, draws=500)
    again = run(positive, negative, spread, draws=500, seed=montecarlo.SEED)
    other = run(positive, negative, spread, draws=500, seed=montecarlo.SEED + 1)
    print(f"99.5th percentile DNL {first.dnl_995:.4f} LSB, {again.dnl_995:.4f} again, {other.dnl_995:.4f} reseeded")
    assert np.array_equal(first.worst_dnl, again.worst_dnl)
    assert np.array_equal(first.weights, again.weights)
    assert first.dnl_995 == again.dnl_995
    assert not np.array_equal(first.worst_dnl, other.worst_dnl)


def garbled(change):
    """Arguments of a short run of the 5/4 split, after one change."""
    positive, negative = halves()
    arguments = {
        "positive": positive,
        "negative": negative,
        "spread": montecarlo.unit_spread(positive, 0.001, UNIT),
        "sampled": sampled(positive, negative),
        "vdd": VDD,
        "draws": 10,
    }
    change(arguments)
    return arguments


def with_value(half, name, value):
    capacitors = [dataclasses.replace(cap, value=value) if cap.name == name else cap for cap in half.capacitors]
    return dataclasses.replace(half, capacitors=capacitors)


def grounded(half, node, value):
    """A fixed capacitor from a node to ground."""
    capacitors = half.capacitors + [solver.Capacitor("Cfixed", node, solver.GROUND, value)]
    return dataclasses.replace(half, capacitors=capacitors)


def island(half):
    """Two extra floating nodes tied only to each other."""
    capacitors = half.capacitors + [solver.Capacitor("Cx", "X1", "X2", UNIT)]
    return dataclasses.replace(half, capacitors=capacitors, floating=half.floating + ["X1", "X2"])


GARBLED = {
    "negative sigma": lambda a: a["spread"].update(C8=Spread(16, -0.001)),
    "sigma not finite": lambda a: a["spread"].update(Cc=Spread(2, float("nan"))),
    "no instances": lambda a: a["spread"].update(Cc=Spread(0, 0.001)),
    "fractional instances": lambda a: a["spread"].update(Cc=Spread(2.5, 0.001)),
    "unknown capacitor": lambda a: a["spread"].update(C9=Spread(1, 0.001)),
    "three spreads": lambda a: a.update(spread=(a["spread"], a["spread"], a["spread"])),
    "spread entry garbled": lambda a: a["spread"].update(C8="wide"),
    "spread entry of one value": lambda a: a["spread"].update(C8=(16,)),
    "unknown capacitor of one half": lambda a: a.update(spread=({"C8": 0.001}, {"C9": 0.001})),
    "negative capacitance": lambda a: a.update(positive=with_value(a["positive"], "C5", -2 * UNIT)),
    "network not passive": lambda a: a.update(positive=grounded(a["positive"], "TP", -100 * UNIT)),
    "capacitance not finite": lambda a: a.update(negative=with_value(a["negative"], "Cs2", float("inf"))),
    "symbolic capacitance": lambda a: a.update(positive=with_value(a["positive"], "C4", solver.CU)),
    "sampled net not driven": lambda a: a.update(sampled=(a["sampled"][0] | {"BPX"}, a["sampled"][1])),
    "sampled net of the other half": lambda a: a.update(sampled=(a["sampled"][0], a["sampled"][0])),
    "nothing sampled": lambda a: a.update(sampled=(set(), a["sampled"][1])),
    "one sampled set": lambda a: a.update(sampled=a["sampled"][0]),
    "no draws": lambda a: a.update(draws=0),
    "negative draws": lambda a: a.update(draws=-5),
    "fractional draws": lambda a: a.update(draws=2.5),
    "singular nodal matrix": lambda a: a.update(positive=island(a["positive"])),
    "unequal bits": lambda a: a.update(negative=solver.merged_half("N", 6, 4, unit=UNIT, sample_units=1)),
    "vdd not positive": lambda a: a.update(vdd=0.0),
    "DNL limit not positive": lambda a: a.update(dnl_limit=-0.5),
    "INL limit not finite": lambda a: a.update(inl_limit=float("nan")),
    "sigma too large": lambda a: a.update(spread={"C8": Spread(1, 10.0)}),
}


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_garbled_input_fails(case):
    print(f"run with {case}")
    arguments = garbled(GARBLED[case])
    with pytest.raises(MonteCarloError) as error:
        montecarlo.run(**arguments)
    print(f"  {error.value}")


def test_negative_fixed_element_of_a_passive_network_runs():
    print("a fixed -0.5 unit to ground on LP1 keeps the network passive")
    arguments = garbled(lambda a: a.update(positive=grounded(a["positive"], "LP1", -0.5 * UNIT)))
    assert montecarlo.run(**arguments).draws == 10


def test_garbled_run_baseline_passes():
    result = montecarlo.run(**garbled(lambda arguments: None))
    assert result.draws == 10


@pytest.mark.parametrize("msb_bits, ladder_bits", [(7, 2), (5, 4), (3, 6)])
def test_run_time_of_a_split(msb_bits, ladder_bits):
    kit = kitdata.load()
    unit = kit.mim_cap_per_um2 * (4 + kit.mim_dw_um) ** 2
    positive, negative = (solver.merged_half(side, msb_bits, ladder_bits, unit=unit, sample_units=1) for side in "PN")
    spread = montecarlo.unit_spread(positive, montecarlo.unit_sigma(kit, 4, 4), unit)
    start = time.perf_counter()
    result = montecarlo.run(positive, negative, spread, sampled(positive, negative), VDD)
    elapsed = time.perf_counter() - start
    print(f"{msb_bits}/{ladder_bits} split, 4 x 4 um units, {result.draws} draws in {elapsed:.2f} s: "
          f"yield DNL {result.dnl_yield:.4f}, INL {result.inl_yield:.4f}, both {result.both_yield:.4f}, "
          f"99.5th percentile DNL {result.dnl_995:.3f} LSB, INL {result.inl_995:.3f} LSB")
    assert result.worst_dnl.shape == result.worst_inl.shape == (10000,)
