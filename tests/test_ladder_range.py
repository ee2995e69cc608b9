# Floating-node range of the array near full scale
from pathlib import Path

import numpy as np
import pytest

from drover import solver, structure

PLAIN = Path(__file__).resolve().parent / "cases" / "design_plain.toml"
COMMITTED = Path(__file__).resolve().parent.parent / "design" / "sar10.json"

# Keep the gate of a ladder reset's PMOS, at VDDD's trough, this far above the node. At ff and 125 °C a
# low-threshold PMOS of L 0.35 um passes about 0.6 uA a um with its gate at its source, and about 1.5e-8 A a um with
# it 0.25 V above.
PMOS_OFF_MARGIN = 0.25
RIPPLE = 0.05

VDD = 1.8
VCM = VDD / 2


def conversion_range(array, vin, ladder_samples, vdd=VDD, nodes=None):
    """Lowest and highest voltage of the P half's floating nodes (or of the named ones) over one ideal conversion."""
    vcm = vdd / 2
    half = array.halves[0]
    network = solver.array_half(array, "P")
    bits = [half.net("bit", b) for b in range(array.weighted_bits)]
    sampling = {net: vcm for net in bits + [half.net("sample"), half.net("term")]}
    for bit in range(array.weighted_bits):
        if bit >= array.ladder_bits or ladder_samples:
            sampling[half.net("bit", bit)] = vin
    if not ladder_samples:
        sampling[half.net("sample")] = vin
    charge = network.charge([vcm] * len(network.floating), sampling)
    picked = [k for k, net in enumerate(network.floating) if nodes is None or net in nodes]

    # Hold, then decide each bit so as to bring the top plate back to VCM
    driven = {net: vcm for net in sampling}
    voltages = network.voltages(charge, driven)
    low, high = min(voltages[k] for k in picked), max(voltages[k] for k in picked)
    for bit in range(array.weighted_bits - 1, -1, -1):
        driven[half.net("bit", bit)] = vdd if voltages[0] < vcm else 0.0
        voltages = network.voltages(charge, driven)
        low, high = min(low, *(voltages[k] for k in picked)), max(high, *(voltages[k] for k in picked))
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


@pytest.mark.parametrize("vdd", [1.62, 1.98])
def test_ladder_nodes_keep_their_reset_pmos_off(vdd):
    array = structure.build_array(structure.load_design(COMMITTED))
    ladder = [array.halves[0].net("ladder", node) for node in range(1, array.ladder_bits + 1)]
    print(f"converting 181 inputs at {vdd} V and following {', '.join(ladder)}")
    ranges = [conversion_range(array, vin, False, vdd, ladder) for vin in np.linspace(0, vdd, 181)]
    high = max(r[1] for r in ranges)
    print(f"  ladder nodes reach {high:.3f} V, {vdd - RIPPLE - high:.3f} V under VDDD at its trough")
    assert vdd - RIPPLE - high >= PMOS_OFF_MARGIN
