# Floating-node range of the array near full scale
from pathlib import Path

import numpy as np
import pytest

from drover import solver, structure

PLAIN = Path(__file__).resolve().parent / "cases" / "design_plain.toml"

VDD = 1.8
VCM = VDD / 2


def conversion_range(array, vin, ladder_samples):
    """Lowest and highest floating-node voltage of the P half over one ideal conversion."""
    half = array.halves[0]
    network = solver.array_half(array, "P")
    bits = [half.net("bit", b) for b in range(array.weighted_bits)]
    sampling = {net: VCM for net in bits + [half.net("sample"), half.net("term")]}
    for bit in range(array.weighted_bits):
        if bit >= array.ladder_bits or ladder_samples:
            sampling[half.net("bit", bit)] = vin
    if not ladder_samples:
        sampling[half.net("sample")] = vin
    charge = network.charge([VCM] * len(network.floating), sampling)

    # Hold, then decide each bit so as to bring the top plate back to VCM
    driven = {net: VCM for net in sampling}
    voltages = network.voltages(charge, driven)
    low, high = min(voltages), max(voltages)
    for bit in range(array.weighted_bits - 1, -1, -1):
        driven[half.net("bit", bit)] = VDD if voltages[0] < VCM else 0.0
        voltages = network.voltages(charge, driven)
        low, high = min(low, min(voltages)), max(high, max(voltages))
    return low, high


@pytest.fixture(scope="module")
def array():
    return structure.build_array(structure.load_design(PLAIN))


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
