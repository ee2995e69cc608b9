# Sizing of the capacitor array
import copy
import functools
import json
import math
import time
import tomllib
from pathlib import Path

import numpy as np
import pytest

from drover import kit as kitdata
from drover import sizing, solver, structure
from drover.sizing import Candidate, SizingError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
PLAIN = CASES / "design_plain.toml"
COMMITTED = ROOT / "design" / "sar10.json"
TARGETS = ROOT / "design" / "sar10.toml"
GUARD_SHIELD = ROOT / "rules" / "guard_shield.toml"
VDD = 1.8
LSB = 2 * VDD / 1024


@pytest.fixture(scope="module")
def kit():
    return kitdata.load()


def femto(value):
    return value * 1e15


def two_stage_array():
    """The plain array changed to M = 7 and K = 2, every MiM a full 4 um x 4 um unit."""
    design = copy.deepcopy(structure.load_design(PLAIN))
    design["array"]["msb_bits"] = 7
    design["array"]["ladder_bits"] = 2
    return structure.build_array(design)


def start_values(unit, trim_start):
    trims = {bit: trim_start * unit for bit in sizing.trimmed_bits(7, 2)}
    return {"coupling": 2.4 * unit, "term": 0.8 * unit, "fixed": {}, "trims": trims}


def binary_errors(network):
    """Each bit's weight over its binary share of bit 8, less one."""
    steps = solver.weights(network)
    return [steps[bit] / steps[8] * 2 ** (8 - bit) - 1 for bit in range(8)]


# Drawn sizes

@pytest.mark.parametrize("slot", [2.0, 4.0, 7.0])
def test_drawn_size_on_grid_inside_the_slot(kit, slot):
    full = sizing.mim(kit, slot, slot)
    smallest = sizing.mim(kit, 1.0, 1.0)
    print(f"slot {slot} um ({femto(full):.2f} fF): 500 values from {femto(smallest):.2f} fF up to the full slot")
    worst = 0.0
    for farads in np.linspace(smallest, full, 500):
        width, length = sizing.drawn_size(kit, farads, slot)

        # Hold the grid and the slot
        for value in (width, length):
            assert abs(value / structure.GRID_UM - round(value / structure.GRID_UM)) < 1e-6, (farads, value)
            assert 0 < value <= slot, (farads, value)

        # Half a grid step on the longer side moves the MiM by at most this much
        step = kit.mim_cap_per_um2 * (max(width, length) + kit.mim_dw_um) * structure.GRID_UM / 2
        error = abs(sizing.mim(kit, width, length) - farads)
        worst = max(worst, error / step)
        assert error <= step * (1 + 1e-9), (farads, width, length)
    print(f"  largest error {worst:.3f} of half a grid step")


@pytest.mark.parametrize("share", [1.0, 1.0001, 1.2, 3.0])
def test_drawn_size_past_a_slot_gives_the_slot(kit, share):
    slot = 4.0
    farads = share * sizing.mim(kit, slot, slot)
    print(f"{femto(farads):.3f} fF in a {slot} um slot")
    assert sizing.drawn_size(kit, farads, slot) == (slot, slot)


# Noise

def test_noise_of_one_top_plate_by_hand():
    """Two halves each hold kT/C on C = 1 pF at 125 °C, so the differential top plate carries 2kT/C.

    kT = 1.380649e-23 J/K x 398.15 K = 5.4971e-21 J, and sqrt(2kT / 1 pF) = 104.85 uV. Over G = 0.9 that is
    116.50 uV at the input, and one LSB of the 3.6 V differential span is 3.5156 mV, so 0.033139 LSB.
    """
    caps = [solver.Capacitor("C8", "TP", "BP8", 600e-15), solver.Capacitor("CS", "TP", "BPS", 300e-15),
            solver.Capacitor("Cpt", "TP", "VSS", 100e-15)]
    network = solver.Network("P", caps, ["TP"], {8: "BP8"}, "BPS")
    hand = math.sqrt(2 * 1.380649e-23 * 398.15 / 1e-12) / 0.9 / (3.6 / 1024)
    noise = sizing.noise_lsb(network, 0.9, VDD)
    print(f"1 pF top plate, gain 0.9: {noise:.6f} LSB, by hand {hand:.6f} LSB")
    assert hand == pytest.approx(0.033139, rel=1e-4)
    assert noise == pytest.approx(hand, rel=1e-9)


def test_a_floating_ladder_node_adds_noise():
    """A top plate of 800 fF to driven nets, Cc = 200 fF to a ladder node that has 200 fF to its bit.

    With the node floating, the top plate's entry of C^-1 is (Cc + Cl) / (Ca Cc + Ca Cl + Cc Cl) = 400 / 360000 per
    fF, the same as 900 fF on one node. Driven, the node leaves Ca + Cc = 1000 fF on the top plate.
    """
    def network(floating):
        caps = [solver.Capacitor("C8", "TP", "BP8", 800e-15), solver.Capacitor("Cc", "TP", "LP1", 200e-15),
                solver.Capacitor("C1", "LP1", "BP1", 200e-15)]
        return solver.Network("P", caps, floating, {8: "BP8", 1: "BP1"})

    kt = 1.380649e-23 * 398.15
    floating = sizing.noise_lsb(network(["TP", "LP1"]), 0.9, VDD)
    driven = sizing.noise_lsb(network(["TP"]), 0.9, VDD)
    print(f"ladder node floating {floating:.6f} LSB, driven {driven:.6f} LSB")
    assert floating == pytest.approx(math.sqrt(2 * kt / 900e-15) / 0.9 / LSB, rel=1e-9)
    assert driven == pytest.approx(math.sqrt(2 * kt / 1000e-15) / 0.9 / LSB, rel=1e-9)
    assert floating / driven == pytest.approx(math.sqrt(10 / 9), rel=1e-9)


# Weights and gain of the plain network

def test_plain_two_stage_network_by_hand(kit):
    """With no parasitics the top plate carries 127 MSB units, the input unit and Cc of 2 units in series with the
    2 units the ladder shows, 129 units in all. The 128 sampled units give G = 128/129, and bit 8 steps by
    2 x 64/129 x vdd/2, which is 256 LSB over G.
    """
    array = two_stage_array()
    halves = [sizing.half_network(array, side, kit, {}) for side in ("P", "N")]
    weights, gain = sizing.differential(array, *halves, VDD)
    span = sizing.ladder_span(array, halves[0])
    print(f"gain {gain:.9f}, bit 8 {weights[8] / gain / LSB:.6f} LSB, ladder span {span:.12f}")
    assert gain == pytest.approx(128 / 129, rel=1e-12)
    assert weights[8] == pytest.approx(64 / 129 * VDD, rel=1e-12)
    np.testing.assert_allclose(weights / gain / LSB, [2.0 ** bit for bit in range(9)], rtol=1e-12)
    assert span == pytest.approx(1.0, rel=1e-12)


# Solve of Cc, the termination and the trims

def test_solve_makes_every_weight_binary_with_ladder_parasitics(kit):
    array = two_stage_array()
    unit = sizing.mim(kit, 4.0, 4.0)
    pairs = {}
    for side in "PN":
        pairs[(f"L{side}1", "VSS")] = 1.5e-15
        pairs[(f"L{side}2", "VSS")] = 0.8e-15
        pairs[(f"L{side}1", f"L{side}2")] = 0.3e-15
    print("M = 7, K = 2 with 1.5 fF on node 1, 0.8 fF on node 2 and 0.3 fF between them")

    # Check that the parasitics put the plain array off binary
    before = binary_errors(sizing.half_network(array, "P", kit, pairs))
    print(f"  before the solve, largest error {max(map(abs, before)):.2e}")
    assert max(map(abs, before)) > 1e-3

    solved = sizing.solve_array(array, kit, pairs, start_values(unit, sizing.TOP_TRIM))
    after = binary_errors(sizing.half_network(array, "P", kit, pairs, solved))
    print(f"  Cc {solved['coupling'] / unit:.6f} units, termination {solved['term'] / unit:.6f} units, "
          f"largest error {max(map(abs, after)):.2e}")
    assert sorted(solved["trims"]) == [2, 3, 4, 5, 6, 7]
    assert max(map(abs, after)) < 1e-9


def test_solve_without_parasitics_gives_the_ideal_ladder(kit):
    array = two_stage_array()
    unit = sizing.mim(kit, 4.0, 4.0)
    solved = sizing.solve_array(array, kit, {}, start_values(unit, 1.0))
    print(f"no parasitics: Cc {solved['coupling'] / unit:.9f} units, termination {solved['term'] / unit:.9f} units")
    assert solved["coupling"] == pytest.approx(2 * unit, rel=1e-9)
    assert solved["term"] == pytest.approx(unit, rel=1e-9)
    for bit, value in solved["trims"].items():
        assert value == pytest.approx(unit, rel=1e-9), bit


def test_termination_with_a_parasitic_on_the_last_node(kit):
    """Node 2 carries its shunt Cu, the termination Ct and Cp, and reaches node 1 through the series 2Cu.

    A step on bit 1 puts the charge Cu dV on node 1. A step on bit 0 drives node 2 through Cu, which node 2's other
    capacitance X = Cu + Ct + Cp divides to Cu/X dV behind a source of X, and the series 2Cu then hands node 1 the
    charge 2Cu X/(2Cu + X) x Cu/X dV = 2Cu^2/(2Cu + X) dV. Bit 0 weighs half of bit 1 when 2Cu/(2Cu + X) = 1/2,
    so X = 2Cu and Ct = Cu - Cp. Node 2 then still shows node 1 the series of 2Cu and 2Cu, so Cc stays 2Cu.
    """
    array = two_stage_array()
    unit = sizing.mim(kit, 4.0, 4.0)
    parasitic = 1.2e-15
    pairs = {("LP2", "VSS"): parasitic, ("LN2", "VSS"): parasitic}
    solved = sizing.solve_array(array, kit, pairs, start_values(unit, 1.0))
    print(f"Cp {femto(parasitic):.2f} fF on node 2: termination {femto(solved['term']):.6f} fF, "
          f"by hand {femto(unit - parasitic):.6f} fF")
    assert solved["term"] == pytest.approx(unit - parasitic, rel=1e-9)
    assert solved["coupling"] == pytest.approx(2 * unit, rel=1e-9)


# Parasitics in the network

def test_ladder_parasitic_is_the_identity():
    for farads in (0.0, 0.37e-15, 12.5e-15):
        print(f"{femto(farads):.3f} fF on a ladder node")
        assert sizing.ladder_parasitic(farads) == farads


def test_half_network_grounds_a_parasitic_to_the_other_half(kit):
    array = structure.build_array(structure.load_design(PLAIN))
    pairs = {("LP1", "TN"): 0.7e-15, ("LP2", "LP3"): 0.2e-15, ("BP0", "BP1"): 5e-15}

    # Keep each half's own parasitics, with the other half's end grounded
    added = {}
    for side in ("P", "N"):
        network = sizing.half_network(array, side, kit, pairs)
        added[side] = sorted((*sorted((cap.plate_a, cap.plate_b)), cap.value) for cap in network.capacitors
                             if cap.name.startswith("par_"))
        print(f"half {side}: {added[side]}")
    assert added["P"] == [("LP1", "VSS", 0.7e-15), ("LP2", "LP3", 0.2e-15)]
    assert added["N"] == [("TN", "VSS", 0.7e-15)]

    # Load the node with exactly the parasitic
    plain = sizing.half_network(array, "N", kit, {})
    loaded = sizing.half_network(array, "N", kit, pairs)
    assert loaded.nodal()[0][0][0] - plain.nodal()[0][0][0] == pytest.approx(0.7e-15, rel=1e-9)


# Limits of the drawn capacitances

def fitting_values(unit):
    return {"coupling": 2.5 * unit, "term": 0.9 * unit, "trims": {2: 0.95 * unit, 3: 0.97 * unit}}


@pytest.mark.parametrize("part, says", [("coupling", "a Cc piece"), ("term", "a termination piece"),
                                        ("trim", "the trim of bit 3")])
@pytest.mark.parametrize("limit, factor, reason", [
    ("smallest", 1 - 1e-6, "under the kit's smallest MiM"),
    ("smallest", 1 + 1e-6, None),
    ("slot", 1 + 1e-6, "more than one unit"),
    ("slot", 1 - 1e-6, None),
])
def test_fits_just_past_each_limit(kit, part, says, limit, factor, reason):
    array = two_stage_array()
    unit = sizing.mim(kit, 4.0, 4.0)
    smallest = sizing.mim(kit, kit.rules_um["capm_width"], kit.rules_um["capm_width"])
    piece = factor * (smallest if limit == "smallest" else unit)
    values, slots = fitting_values(unit), (3, 2)
    if part == "coupling":
        values["coupling"] = piece * slots[0]
    elif part == "term":
        values["term"] = piece * slots[1]
    else:
        values["trims"][3] = piece
    found = sizing.fits(kit, array, values, slots)
    print(f"{says} at {factor} x the {limit} ({femto(piece):.4f} fF): {found}")
    if reason is None:
        assert found is None
    else:
        assert found.startswith(says) and reason in found


# Scaling of the ladder shunts

def test_shrink_ladder_none_when_every_shunt_fits():
    slot = 10e-15
    for largest in (0.98 * slot, slot):
        values = {"coupling": 25e-15, "term": 9e-15, "fixed": {},
                  "trims": {1: largest, 2: 0.9 * slot, 4: 1.3 * slot}}
        print(f"shunts up to {largest / slot} of a slot, an MSB trim at 1.3: {sizing.shrink_ladder(values, 4, slot)}")
        assert sizing.shrink_ladder(values, 4, slot) is None


@pytest.mark.parametrize("first, second", [(1.1, 1.05), (1.05, 1.1), (1.0 + 1e-9, 0.9)])
def test_shrink_ladder_brings_the_largest_shunt_to_98_percent(first, second):
    slot = 10e-15
    values = {"coupling": 25e-15, "term": 9e-15, "fixed": {},
              "trims": {1: first * slot, 2: second * slot, 4: 0.97 * slot}}
    scaled = sizing.shrink_ladder(values, 4, slot)
    scale = 0.98 / max(first, second)
    print(f"shunts {first} and {second} of a slot: scale {scale:.6f}, "
          f"shunts now {scaled['trims'][1] / slot:.6f} and {scaled['trims'][2] / slot:.6f}")
    assert max(scaled["trims"][1], scaled["trims"][2]) == pytest.approx(0.98 * slot, rel=1e-12)
    assert scaled["trims"][1] == pytest.approx(first * slot * scale, rel=1e-12)
    assert scaled["trims"][2] == pytest.approx(second * slot * scale, rel=1e-12)

    # Hold the top ladder bit at the scaled unit and leave the MSB trim alone
    assert scaled["fixed"] == {3: pytest.approx(slot * scale, rel=1e-12)}
    assert scaled["trims"][3] == scaled["fixed"][3]
    assert scaled["trims"][4] == 0.97 * slot
    assert values["trims"][1] == first * slot


# Targets

def test_committed_targets_load():
    targets = structure.load_targets(TARGETS)
    print(f"targets: {targets['converter']}")
    assert targets["converter"] == {"bits": 10, "vdd": 1.8, "fs_msps": 5}


@pytest.mark.parametrize("case, says", [
    ("sizing_targets_no_converter.toml", "no converter table"),
    ("sizing_targets_zero_bits.toml", "converter.bits = 0"),
    ("sizing_targets_text_vdd.toml", "converter.vdd = '1.8 V'"),
    ("sizing_targets_with_array.toml", "hold an array table"),
])
def test_bad_targets_fail(case, says):
    with pytest.raises(ValueError) as error:
        structure.load_targets(CASES / case)
    print(f"{case}: {error.value}")
    assert says in str(error.value)


def test_missing_targets_fail():
    with pytest.raises(FileNotFoundError):
        structure.load_targets(CASES / "sizing_targets_absent.toml")


# Committed design

def test_committed_design_matches_the_shield_rule():
    design = structure.load_design(COMMITTED)
    array = structure.build_array(design)
    with open(GUARD_SHIELD, "rb") as handle:
        floating = tomllib.load(handle)["sar10_cdac"]["floating_routes"]
    nodes = [half.net("ladder", node) for half in array.halves for node in range(1, array.ladder_bits + 1)]
    print(f"M = {array.msb_bits}, K = {array.ladder_bits}: ports {' '.join(array.ports())}")
    print(f"  ladder nodes {nodes}, shield rule {floating}")
    assert nodes == floating


def test_committed_prediction_is_binary_against_bit_8():
    """The solve makes every bit binary against bit 8; the input gain is not trimmed and only scales them all."""
    weights = json.loads(COMMITTED.read_text())["prediction"]["weights_lsb"]
    errors = [weight / weights[8] * 256 - 2 ** bit for bit, weight in enumerate(weights)]
    print("errors against a binary share of bit 8 (LSB): " + " ".join(f"{error:+.4f}" for error in errors))
    assert len(weights) == 9
    assert max(map(abs, errors)) < 0.01


# Choice of the unit and the split

def fake_evaluate(meets_from, calls):
    def evaluate(targets, kit, msb_bits, unit_um, draws=sizing.DRAWS, extra=None, resets=None):
        calls.append(unit_um)
        candidate = Candidate(msb_bits, 9 - msb_bits, unit_um, area_um2=unit_um ** 2)
        candidate.meets = unit_um >= meets_from
        candidate.reason = "meets every bound" if candidate.meets else f"noise at {unit_um}"
        return candidate
    return evaluate


def test_split_candidate_keeps_the_smallest_unit_that_meets(monkeypatch):
    calls = []
    monkeypatch.setattr(sizing, "evaluate", fake_evaluate(3.0, calls))
    candidate = sizing.split_candidate({"converter": {"bits": 10}}, None, 5, sides=(2.0, 2.5, 3.0, 3.5))
    assert candidate.unit_um == 3.0 and candidate.meets
    assert calls == [2.0, 2.5, 3.0]

    # Return the largest unit tried when none meets
    calls.clear()
    monkeypatch.setattr(sizing, "evaluate", fake_evaluate(9.0, calls))
    candidate = sizing.split_candidate({"converter": {"bits": 10}}, None, 5, sides=(2.0, 2.5))
    assert candidate.unit_um == 2.5 and not candidate.meets and candidate.reason == "noise at 2.5"


def fake_split(results):
    def split_candidate(targets, kit, msb_bits, echo=print, sides=sizing.UNIT_SIDES_UM, extra=None, resets=None):
        meets, area = results[msb_bits]
        return Candidate(msb_bits, 9 - msb_bits, 4.0, area_um2=area, meets=meets, reason=str(meets))
    return split_candidate


@pytest.mark.parametrize("splits", [[3, 5, 6], [6, 5, 3]])
def test_size_picks_the_smallest_meeting_area(monkeypatch, splits):
    targets = structure.load_targets(TARGETS)
    monkeypatch.setattr(sizing, "split_candidate", fake_split({3: (True, 100.0), 5: (False, 80.0), 6: (True, 90.0)}))
    chosen, candidates = sizing.size(targets, None, splits=splits)
    print(f"splits {splits}: chose M = {chosen.msb_bits}")
    assert chosen.msb_bits == 6
    assert [c.msb_bits for c in candidates] == splits

    # Break a tie in area by the fewer MSBs
    monkeypatch.setattr(sizing, "split_candidate", fake_split({3: (True, 90.0), 5: (False, 80.0), 6: (True, 90.0)}))
    assert sizing.size(targets, None, splits=splits)[0].msb_bits == 3


def test_size_marks_splits_the_tiler_cannot_draw(monkeypatch):
    targets = structure.load_targets(TARGETS)
    monkeypatch.setattr(sizing, "split_candidate", fake_split({7: (True, 90.0)}))
    chosen, candidates = sizing.size(targets, None, splits=[0, 7, 8])
    reasons = {c.msb_bits: c.reason for c in candidates}
    print(reasons)
    assert chosen.msb_bits == 7
    assert reasons[0].startswith("not drawn") and reasons[8].startswith("not drawn")


def test_size_returns_the_committed_design(kit, monkeypatch):
    # Try the committed unit only, because the default sides are bound when split_candidate is defined
    design = json.loads(COMMITTED.read_text())
    committed, switches = design["array"], design["switches"]
    side = committed["unit_w_um"]
    monkeypatch.setattr(sizing, "split_candidate", functools.partial(sizing.split_candidate, sides=(side,)))

    # Load the floating nodes with the committed reset gates, as the sizing's last pass does
    top, ladder = switches["reset_top_um"], switches["reset_ladder_um"]
    extra = sizing.floating_extra(sizing.characterise(), top, ladder, design["converter"]["vdd"])
    resets = {"top": top, "ladder": ladder}
    started = time.perf_counter()
    chosen, _ = sizing.size(structure.load_targets(TARGETS), kit, splits=[committed["msb_bits"]], extra=extra,
                            resets=resets)
    print(f"M = {chosen.msb_bits}, unit {side} um sized in {time.perf_counter() - started:.1f} s: {chosen.reason}")
    for key in sorted(set(chosen.design) | set(committed)):
        if chosen.design.get(key) != committed.get(key):
            print(f"  {key}: sized {chosen.design.get(key)!r}, committed {committed.get(key)!r}")
    assert chosen.design == committed


def test_size_fails_when_no_split_meets(kit, monkeypatch):
    monkeypatch.setattr(sizing, "split_candidate", functools.partial(sizing.split_candidate, sides=(2.0,)))
    lines = []
    with pytest.raises(SizingError, match="no split meets every bound"):
        sizing.size(structure.load_targets(TARGETS), kit, echo=lines.append, splits=[5])
    print("\n".join(lines))
    assert len(lines) == 1 and "M = 5, unit 2.0 um" in lines[0]


# Limits of the solve and of the layout loop

def test_termination_that_would_be_negative_fails(kit):
    """A node-2 parasitic of twice a unit asks for Ct = Cu - Cp < 0, which no MiM gives."""
    array = two_stage_array()
    unit = sizing.mim(kit, 4.0, 4.0)
    pairs = {("LP2", "VSS"): 2 * unit, ("LN2", "VSS"): 2 * unit}
    with pytest.raises(SizingError) as error:
        sizing.solve_array(array, kit, pairs, start_values(unit, 1.0))
    print(f"Cp of two units on node 2: {error.value}")
    assert "no positive capacitances" in str(error.value)


def test_slot_counts_settle_where_a_slot_less_asks_for_it_back(kit, monkeypatch):
    """A termination of 1.04 units in one slot and of 0.9 units in two would swap the count back and forth."""
    unit = sizing.mim(kit, 4.0, 4.0)
    targets = structure.load_targets()

    def solve(array, kit, pairs, start, extra=None):
        terms = len(array.halves[0].by_role("term"))
        trims = {bit: unit for bit in sizing.trimmed_bits(array.msb_bits, array.ladder_bits)}
        trims[array.weighted_bits - 1] = sizing.TOP_TRIM * unit
        return {"coupling": 2.5 * unit, "term": (1.04 if terms == 1 else 0.9) * unit, "trims": trims,
                "fixed": {array.weighted_bits - 1: sizing.TOP_TRIM * unit}}

    monkeypatch.setattr(sizing, "solve_array", solve)
    candidate = sizing.evaluate(targets, kit, 7, 4.0, draws=100)
    print(f"slots of Cc and of the termination: {candidate.coupling_units}, {candidate.term_units}; "
          f"{candidate.reason}")
    assert (candidate.coupling_units, candidate.term_units) == (3, 2)
    assert candidate.reason != "the solve did not settle with the layout"


def test_top_bit_keeps_its_held_trim():
    design = json.loads(COMMITTED.read_text())
    kit = kitdata.load()
    array = design["array"]
    slot = sizing.mim(kit, array["unit_w_um"], array["unit_l_um"])
    width, length = array["trims"]["8"]
    share = sizing.mim(kit, width, length) / slot
    print(f"bit 8's trimmed unit is {width} um x {length} um, {share:.5f} of a unit against {sizing.TOP_TRIM}")
    assert share == pytest.approx(sizing.TOP_TRIM, abs=0.002)
