# Behavioural SAR loop and the linearity figures
import numpy as np
import pytest

from drover import linearity

VDD = 1.8
LSB = 2 * VDD / 1024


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
