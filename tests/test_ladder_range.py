# Floating-node range of the array near full scale
import numpy as np
import pytest

from drover import structure

VDD = 1.8
VCM = VDD / 2


def half_caps(half):
    """(plate a, plate b, units) of every capacitor of one half, dummies left out."""
    return [(u.top, u.bottom, u.w_um * u.l_um) for u in half.units if u.role != "dummy"]


def node_voltages(caps, floating, driven, charge):
    index = {name: k for k, name in enumerate(floating)}
    matrix = np.zeros((len(floating), len(floating)))
    rhs = np.array(charge, float)
    for a, b, c in caps:
        for x, y in ((a, b), (b, a)):
            if x in index:
                matrix[index[x], index[x]] += c
                if y in index:
                    matrix[index[x], index[y]] -= c
                else:
                    rhs[index[x]] += c * driven[y]
    return np.linalg.solve(matrix, rhs)


def stored_charge(caps, floating, voltages, driven):
    index = {name: k for k, name in enumerate(floating)}
    level = lambda n: voltages[index[n]] if n in index else driven[n]
    charge = np.zeros(len(floating))
    for a, b, c in caps:
        if a in index:
            charge[index[a]] += c * (level(a) - level(b))
        if b in index:
            charge[index[b]] += c * (level(b) - level(a))
    return charge


def conversion_range(array, vin, ladder_samples):
    """Lowest and highest floating-node voltage of the P half over one ideal conversion."""
    half = array.halves[0]
    caps = half_caps(half)
    floating = [half.net("top")] + [half.net("ladder", n) for n in range(1, array.ladder_bits + 1)]
    bits = [half.net("bit", b) for b in range(array.weighted_bits)]
    sampling = {net: VCM for net in bits + [half.net("sample"), half.net("term")]}
    for bit in range(array.weighted_bits):
        if bit >= array.ladder_bits or ladder_samples:
            sampling[half.net("bit", bit)] = vin
    if not ladder_samples:
        sampling[half.net("sample")] = vin
    charge = stored_charge(caps, floating, np.full(len(floating), VCM), sampling)

    # Hold, then decide each bit so as to bring the top plate back to VCM
    driven = {net: VCM for net in sampling}
    voltages = node_voltages(caps, floating, driven, charge)
    low, high = voltages.min(), voltages.max()
    for bit in range(array.weighted_bits - 1, -1, -1):
        driven[half.net("bit", bit)] = VDD if voltages[0] < VCM else 0.0
        voltages = node_voltages(caps, floating, driven, charge)
        low, high = min(low, voltages.min()), max(high, voltages.max())
    return low, high


@pytest.fixture(scope="module")
def array():
    return structure.build_array()


def extremes(array, ladder_samples):
    ranges = [conversion_range(array, vin, ladder_samples) for vin in np.linspace(0, VDD, 181)]
    low, high = min(r[0] for r in ranges), max(r[1] for r in ranges)
    print(f"  floating nodes from {low:.3f} V to {high:.3f} V")
    return low, high


def test_input_unit_keeps_every_floating_node_inside_the_rails(array):
    print("converting 181 inputs with the MSBs and the input unit sampling")
    low, high = extremes(array, ladder_samples=False)
    assert low > 0.0 and high < VDD


def test_sampling_on_every_bottom_plate_drives_nodes_past_the_rails(array):
    print("converting 181 inputs with every bottom plate sampling")
    low, high = extremes(array, ladder_samples=True)
    assert low < -0.2 and high > VDD + 0.2
