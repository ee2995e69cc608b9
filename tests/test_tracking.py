# Tracking record, its spectrum and the tracking distortion model
import math
from dataclasses import dataclass

import numpy as np
import pytest

from drover import settling, solver, tracking

VDD = 1.8
FS = 5e6
PLATE = 1e-12
TOP = 0.01e-12


# Record and spectrum

def test_frequency_and_stretched_period_of_the_record():
    assert tracking.input_frequency(FS) == 2047 / 4096 * FS
    assert tracking.stretched_period(FS) == pytest.approx(11 / 20 / (2047 / 4096 * FS), rel=1e-15)
    assert tracking.stretched_period(FS) * 1e9 == pytest.approx(220.1075, abs=1e-4)
    assert tracking.stretched_period(FS) >= 1 / FS
    with pytest.raises(tracking.TrackingError):
        tracking.input_frequency(0.0)


def test_record_phases_cover_the_grid_once():
    phases = tracking.record_phases()
    print(f"{len(phases)} phases in twentieths: {[round(phase * 20) for phase in phases]}")
    assert len(phases) == 20
    assert sorted(round(phase * 20) for phase in phases) == list(range(20))
    assert all(abs(phase * 20 - round(phase * 20)) < 1e-12 for phase in phases)
    assert phases[:3] == pytest.approx([0.0, 11 / 20, 2 / 20], abs=1e-15)


def test_successive_samples_are_nearly_opposite():
    phases = np.array(tracking.record_phases())
    steps = np.diff(phases) % 1.0
    print(f"phase step {steps[0]} cycles")
    assert steps == pytest.approx(np.full(19, 0.55), abs=1e-12)
    assert np.all(2 * np.abs(np.sin(np.pi * steps)) > 1.97)


def test_a_stride_that_shares_a_factor_with_the_record_leaves_phases_empty():
    for stride in (10, 12, 15):
        phases = [(k * stride % 20) / 20 for k in range(20)]
        with pytest.raises(tracking.TrackingError, match="same phase"):
            tracking.grid_order(phases)
    for stride in (9, 11, 13):
        phases = [(k * stride % 20) / 20 for k in range(20)]
        assert sorted(tracking.grid_order(phases).tolist()) == list(range(20))


def tone(phases, third=0.0, shift=0.3):
    angle = 2 * math.pi * np.asarray(phases)
    return 0.8 * np.sin(angle) + third * 0.8 * np.sin(3 * angle + shift)


def test_a_pure_tone_has_no_harmonic():
    phases = tracking.record_phases()
    found = tracking.spectrum(phases, tone(phases))
    assert found.fundamental == pytest.approx(0.8, rel=1e-12)
    assert found.thd_db < -250
    assert max(found.harmonics.values()) < 1e-12


def test_a_third_harmonic_is_found_at_its_level():
    phases = tracking.record_phases()
    found = tracking.spectrum(phases, tone(phases, third=10 ** (-70 / 20)))
    assert 20 * math.log10(found.harmonics[3] / found.fundamental) == pytest.approx(-70.0, abs=1e-9)
    assert found.thd_db == pytest.approx(-70.0, abs=1e-9)
    assert found.harmonics[2] < 1e-12 and found.harmonics[9] < 1e-12


def test_a_ninth_harmonic_is_counted_and_a_tenth_is_not():
    phases = tracking.record_phases()
    angle = 2 * math.pi * np.asarray(phases)
    found = tracking.spectrum(phases, np.sin(angle) + 1e-3 * np.sin(9 * angle))
    assert found.thd_db == pytest.approx(-60.0, abs=1e-9)
    found = tracking.spectrum(phases, np.sin(angle) + 1e-3 * np.sin(10 * angle))
    assert found.thd_db < -250


def test_each_harmonic_up_to_the_ninth_is_read_at_its_own_level():
    phases = tracking.record_phases()
    angle = 2 * math.pi * np.asarray(phases)
    levels = {k: 10 ** (-(60 + 2 * k) / 20) for k in range(2, 10)}
    values = np.sin(angle) + sum(level * np.cos(k * angle + 0.1 * k) for k, level in levels.items())
    found = tracking.spectrum(phases, values)
    for k, level in levels.items():
        print(f"hd{k}: {20 * math.log10(found.harmonics[k]):.6f} dBc, {20 * math.log10(level):.6f} dBc put in")
        assert found.harmonics[k] == pytest.approx(level, rel=1e-9)
    assert found.thd_db == pytest.approx(10 * math.log10(sum(level ** 2 for level in levels.values())), abs=1e-9)


def test_a_record_that_leaves_a_phase_empty_fails():
    phases = tracking.record_phases()
    phases[5] = phases[6]
    with pytest.raises(tracking.TrackingError, match="same phase"):
        tracking.spectrum(phases, tone(phases))


def test_a_phase_off_the_grid_fails():
    phases = tracking.record_phases()
    phases[3] += 0.01 / 20
    with pytest.raises(tracking.TrackingError, match="off the 20-point phase grid"):
        tracking.spectrum(phases, tone(phases))
    phases[3] -= 0.0099 / 20
    assert tracking.spectrum(phases, tone(phases)).thd_db < -100


def test_too_few_samples_fail():
    phases = [k / 19 for k in range(19)]
    with pytest.raises(tracking.TrackingError, match="at least 20"):
        tracking.spectrum(phases, tone(phases))
    phases = [k / 20 for k in range(20)]
    assert tracking.spectrum(phases, tone(phases)).thd_db < -250


def test_garbled_records_fail():
    phases = tracking.record_phases()
    values = tone(phases)
    values[4] = math.nan
    with pytest.raises(tracking.TrackingError, match="not finite"):
        tracking.spectrum(phases, values)
    with pytest.raises(tracking.TrackingError, match="19 values for 20 phases"):
        tracking.spectrum(phases, tone(phases)[:19])
    with pytest.raises(tracking.TrackingError, match="no fundamental"):
        tracking.spectrum(phases, np.zeros(20))


# Model

def one_plate_front(side):
    """A plate of PLATE on its input switch, coupled to a top plate with TOP to ground on a top-plate switch."""
    network = solver.Network(side, [solver.Capacitor("c", "TP", "B", PLATE),
                                    solver.Capacitor("p", "TP", "VSS", TOP)], ["TP"], {0: "B"}, "B")
    rc = settling.rc_network(network, {"B": 1.0, "TP": 1.0})
    switches = [tracking.Switch("B", "input", 1.0, True), tracking.Switch("TP", "top", 1.0, False)]
    return tracking.Half(side, rc, switches, ["TP"])


def ohms_of(input_ohms, top_ohms=1.0):
    def ohms(kind, width, channel):
        channel = np.asarray(channel, float)
        return (input_ohms(channel) if kind == "input" else np.full(channel.shape, top_ohms)) / width
    return ohms


def held(side, input_ohms, peak=0.8, window=400e-9):
    phases = tracking.record_phases()
    front = one_plate_front(side)
    values = tracking.held_values(front, ohms_of(input_ohms), VDD, peak, tracking.input_frequency(FS), phases,
                                  window, step=20e-12)
    return np.asarray(phases), values


def test_a_linear_switch_gives_the_first_order_rc_by_hand():
    # 5 kohm and the 1 ohm top-plate switch into 1 pF: the held charge lags the input by atan(w R C) and falls to
    # 1 / sqrt(1 + (w R C)^2)
    phases, values = held("P", lambda channel: np.full(channel.shape, 5000.0))
    omega_rc = 2 * math.pi * tracking.input_frequency(FS) * 5001.0 * PLATE
    order = tracking.grid_order(phases)
    bins = np.fft.rfft(-values[order]) / len(phases)
    scale = 0.8 * PLATE / (PLATE + TOP)
    assert 2 * abs(bins[1]) / scale == pytest.approx(1 / math.sqrt(1 + omega_rc ** 2), rel=2e-3)
    lag = -(np.angle(bins[1]) + math.pi / 2)
    assert lag == pytest.approx(math.atan(omega_rc), rel=2e-2)


def test_a_switch_unequal_at_its_ends_gives_a_second_harmonic_by_hand():
    # R = R0 + R1 (v - vcm) in one half: the error R i carries R1 C A^2 w / 2 at twice the frequency
    r0, r1, peak = 2000.0, 1000.0, 0.8
    phases, values = held("P", lambda channel: r0 + r1 * (channel - VDD / 2), peak)
    found = tracking.spectrum(phases, -values)
    omega = 2 * math.pi * tracking.input_frequency(FS)
    hand = r1 * PLATE * peak * omega / 2
    assert found.harmonics[2] / found.fundamental == pytest.approx(hand, rel=0.02)


def test_the_second_harmonic_cancels_between_the_halves():
    law = lambda channel: 2000.0 + 1000.0 * (channel - VDD / 2)
    _, positive = held("P", law)
    phases, negative = held("N", law)
    found = tracking.spectrum(phases, negative - positive)
    assert found.harmonics[2] / found.fundamental < 1e-9


def test_a_switch_highest_at_mid_rail_gives_a_third_harmonic_by_hand():
    # R = R0 (1 + b (v - vcm)^2) in both halves: the differential error carries w C R0 b A^2 / 4 at three times
    # the frequency
    r0, b, peak = 1000.0, 1.5, 0.8
    law = lambda channel: r0 * (1 + b * (channel - VDD / 2) ** 2)
    _, positive = held("P", law, peak)
    phases, negative = held("N", law, peak)
    found = tracking.spectrum(phases, negative - positive)
    omega = 2 * math.pi * tracking.input_frequency(FS)
    hand = omega * PLATE * r0 * b * peak ** 2 / 4
    assert found.harmonics[3] / found.fundamental == pytest.approx(hand, rel=0.02)


def test_a_switch_that_does_not_conduct_fails():
    with pytest.raises(tracking.TrackingError, match="does not conduct"):
        held("P", lambda channel: np.full(channel.shape, math.inf))


# Choice

@dataclass
class FakeSetup:
    def plate_widths(self, unit_width):
        return {None: unit_width, 2: unit_width, 3: 2 * unit_width}


def fake_mapper(law):
    """A mapper that gives each job the THD that law(kind, unit width, corner) says, in place of the model."""
    def mapper(function, jobs):
        return [law(kind, widths[None], corner.name, top) for _, corner, kind, widths, top in jobs]
    return mapper


@dataclass(frozen=True)
class Corner:
    name: str


CORNERS = [Corner("tt"), Corner("ss_cold")]


def law_with(needs):
    """THD -80 dBc where a kind's width reaches needs[kind][corner], -60 dBc below it, and -90 dBc for the top-plate
    switch alone."""
    def law(kind, width, corner, top):
        if kind == tracking.REFERENCE_INPUT[0] and width == tracking.REFERENCE_INPUT[1]:
            return -90.0
        return -80.0 if width >= needs[kind][corner] - 1e-12 else -60.0
    return law


def choose(needs, target=-70.0):
    return tracking.choose(FakeSetup(), CORNERS, 10.0, target, fake_mapper(law_with(needs)), echo=lambda text: None)


def test_the_candidate_of_least_gate_area_is_chosen_in_either_order():
    lengths = {"tg": 0.3, "tg_lvt": 0.5, "boost": 0.15}
    widths = {kind: tracking.UNIT_WIDTHS[step] for kind, step in (("tg", 30), ("tg_lvt", 10), ("boost", 20))}
    needs = {kind: {"tt": width, "ss_cold": width} for kind, width in widths.items()}
    _, candidates, chosen, _ = choose(needs)
    areas = {candidate.kind: candidate.gate_area_um2 for candidate in candidates}
    assert areas["tg_lvt"] == pytest.approx(4 * widths["tg_lvt"] * lengths["tg_lvt"])
    assert chosen.kind == "tg_lvt"
    widths = {kind: tracking.UNIT_WIDTHS[step] for kind, step in (("tg", 30), ("tg_lvt", 20), ("boost", 10))}
    needs = {kind: {"tt": width, "ss_cold": width} for kind, width in widths.items()}
    assert choose(needs)[2].kind == "boost"


def test_the_nearest_candidate_is_the_best_at_its_widest_in_either_order():
    for better, worse in (("tg_lvt", "boost"), ("boost", "tg_lvt")):
        def law(kind, width, corner, top):
            if kind == tracking.REFERENCE_INPUT[0] and width == tracking.REFERENCE_INPUT[1]:
                return -90.0
            return {better: -68.0, worse: -66.0}.get(kind, -40.0) + (1.0 if corner == "ss_cold" else 0.0)
        top_alone, candidates, chosen, nearest = tracking.choose(FakeSetup(), CORNERS, 10.0, -70.0,
                                                                 fake_mapper(law), echo=lambda text: None)
        assert chosen is None and nearest == better
        assert top_alone == {"tt": -90.0, "ss_cold": -90.0}


def test_every_corner_must_meet_in_either_order():
    wide, narrow = tracking.UNIT_WIDTHS[20], tracking.UNIT_WIDTHS[5]
    for first, second in ((wide, narrow), (narrow, wide)):
        needs = {kind: {"tt": first, "ss_cold": second} for kind in tracking.CANDIDATES}
        _, candidates, chosen, _ = choose(needs)
        assert all(candidate.unit_width == wide for candidate in candidates)


def test_a_candidate_just_past_the_target_misses():
    needs = {kind: {"tt": 1e9, "ss_cold": 1e9} for kind in tracking.CANDIDATES}
    _, candidates, chosen, _ = choose(needs, target=-60.01)
    assert chosen is None and not any(candidate.meets for candidate in candidates)
    _, candidates, chosen, _ = choose(needs, target=-60.0)
    assert all(candidate.unit_width == tracking.UNIT_WIDTHS[0] for candidate in candidates)
