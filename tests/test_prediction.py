# Sizing predictions against ngspice and the Monte Carlo
import copy
import subprocess
import time
from pathlib import Path

import pytest

from drover import kit as kitdata
from drover import couplings, parasitics, prediction, sizing, structure, tiler
from drover.prediction import PredictionError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
BUILT = ROOT / "build" / "gds" / "sar10_cdac.gds"

WEIGHTS = [1.000180551, 2.000364753, 3.999203806, 8.001453548, 15.99756366, 31.99640273, 63.9961687, 127.9954151,
           255.9880695]
GAIN = 0.8964572225


# Log of the linearity bench

def test_good_log_reads():
    weights, gain = prediction.read_figures(CASES / "prediction_log_good.txt", 9)
    print(f"gain {gain}, weights {weights}")
    assert weights == WEIGHTS
    assert gain == GAIN


@pytest.mark.parametrize("case, says", [
    ("prediction_log_missing_weight.txt", "weight_4 not printed"),
    ("prediction_log_garbled_number.txt", "weight_3 = 8.00l453548 is not a number"),
    ("prediction_log_weight_twice.txt", "weight_6 is printed twice"),
    ("prediction_log_unknown_weight.txt", "weight_9 has no predicted value"),
    ("prediction_log_absent.txt", "not found"),
])
def test_bad_log_fails(case, says):
    with pytest.raises(PredictionError) as error:
        prediction.read_figures(CASES / case, 9)
    print(f"{case}: {error.value}")
    assert says in str(error.value)


def test_log_with_fewer_weights_than_predicted_fails():
    with pytest.raises(PredictionError, match="weight_9 not printed"):
        prediction.read_figures(CASES / "prediction_log_good.txt", 10)


# Prediction of the sizing

def test_committed_prediction_reads():
    weights, gain, yields = prediction.read_prediction()
    print(f"{len(weights)} weights, gain {gain:.6f}, yields {yields}")
    assert len(weights) == 9
    assert 0 < gain < 1
    assert set(yields) == {"dnl", "inl"}


@pytest.mark.parametrize("case, says", [
    ("prediction_design_absent.json", "not found"),
    ("prediction_design_no_prediction.json", "no readable prediction"),
])
def test_bad_prediction_fails(case, says):
    with pytest.raises(PredictionError) as error:
        prediction.read_prediction(CASES / case)
    print(f"{case}: {error.value}")
    assert says in str(error.value)


# Yield rows of the sign-off

def test_good_values_read():
    found = prediction.read_yields(CASES / "prediction_values_good.csv")
    print(found)
    assert found == {"dnl": (0.975, 40), "inl": (1.0, 40)}


@pytest.mark.parametrize("case, says", [
    ("prediction_values_missing_row.csv", "no value of row inl"),
    ("prediction_values_garbled_value.csv", "row dnl has the value '0.97S'"),
    ("prediction_values_share_above_one.csv", "row inl has the share 1.025"),
    ("prediction_values_no_sample_count.csv", "row dnl has no sample count"),
    ("prediction_values_absent.csv", "not found"),
])
def test_bad_values_fail(case, says):
    with pytest.raises(PredictionError) as error:
        prediction.read_yields(CASES / case)
    print(f"{case}: {error.value}")
    assert says in str(error.value)


@pytest.mark.parametrize("case", ["prediction_values_other_corner.csv", "prediction_values_row_twice.csv"])
def test_yield_rows_not_at_tt_fail(case):
    # The prediction holds at tt, so a row of another corner must not stand in for it or replace it
    print(case)
    with pytest.raises(PredictionError) as error:
        print(f"  read {prediction.read_yields(CASES / case)}")
    print(f"  {error.value}")


# Weight and gain limits

@pytest.mark.parametrize("bit", [0, 8])
@pytest.mark.parametrize("sign", [+1, -1])
@pytest.mark.parametrize("factor, passed", [(1.001, False), (0.999, True)])
def test_weight_just_past_the_tolerance(bit, sign, factor, passed):
    measured = list(WEIGHTS)
    measured[bit] += sign * factor * prediction.WEIGHT_TOLERANCE_LSB
    findings = prediction.check_weights(WEIGHTS, GAIN, measured, GAIN)
    print(f"bit {bit} off by {sign * factor} x {prediction.WEIGHT_TOLERANCE_LSB} LSB: "
          f"{[finding.passed for finding in findings]}")
    assert len(findings) == 10
    assert findings[bit].passed is passed
    assert all(finding.passed for number, finding in enumerate(findings) if number != bit)


@pytest.mark.parametrize("sign", [+1, -1])
@pytest.mark.parametrize("factor, passed", [(1.001, False), (0.999, True)])
def test_gain_just_past_the_tolerance(sign, factor, passed):
    measured_gain = GAIN * (1 + sign * factor * prediction.GAIN_TOLERANCE)
    findings = prediction.check_weights(WEIGHTS, GAIN, WEIGHTS, measured_gain)
    print(f"gain {measured_gain:.7f} against {GAIN}: {findings[-1].passed}")
    assert findings[-1].what == "input gain"
    assert findings[-1].passed is passed
    assert all(finding.passed for finding in findings[:-1])


# Yield against the Monte Carlo

def test_tail_probability_by_hand():
    """Two or more of 40 samples failing at a 1 % rate: 1 - 0.99^40 - 40 x 0.01 x 0.99^39 = 1 - 0.668971 - 0.270292."""
    chance = prediction.tail_probability(2, 40, 0.99, 10000)
    print(f"2 of 40 at 1 %: {chance:.6f}")
    assert chance == pytest.approx(0.060737, rel=1e-4)
    assert prediction.tail_probability(0, 40, 0.99, 10000) == pytest.approx(1.0, rel=1e-12)


def test_tail_probability_floor_for_a_clean_prediction():
    """No failing draw in 10,000 is taken as a 3e-4 rate, so one failure or more in 40 has 1 - 0.9997^40 = 0.011930."""
    chance = prediction.tail_probability(1, 40, 1.0, 10000)
    print(f"1 of 40 against a yield of 1 from 10,000 draws: {chance:.6f}")
    assert chance == pytest.approx(0.011930, rel=1e-4)
    assert prediction.tail_probability(1, 40, 1.0, 1000) == pytest.approx(1 - 0.997 ** 40, rel=1e-12)


@pytest.mark.parametrize("failures, passed", [(0, True), (1, True), (2, False), (5, False)])
def test_more_failures_fail(failures, passed):
    ok, text = prediction.check_yield("dnl", 1.0, 10000, 1 - failures / 40, 40)
    print(text)
    assert ok is passed
    assert f"{failures} of 40 samples failed" in text


@pytest.mark.parametrize("offset, passed", [(+1e-6, False), (-1e-6, True)])
def test_yield_just_past_the_limit(offset, passed):
    # Find the predicted yield at which three failures of 40 have exactly the limiting chance
    low, high = 0.9, 1.0
    for _ in range(200):
        middle = (low + high) / 2
        if prediction.tail_probability(3, 40, middle, 10 ** 9) > prediction.FAILURE_PROBABILITY:
            low = middle
        else:
            high = middle
    predicted = low + offset
    ok, text = prediction.check_yield("inl", predicted, 10 ** 9, 37 / 40, 40)
    print(f"limit at a predicted yield of {low:.8f}: {text}")
    assert ok is passed


# Weights of the built cell

def test_built_cell_meets_the_predicted_weights():
    if not BUILT.is_file():
        print("building the cell")
        subprocess.run(["make", "cells"], cwd=ROOT, check=True)
    started = time.perf_counter()
    passed = prediction.run_weights()
    print(f"check-weights took {time.perf_counter() - started:.1f} s")
    assert passed


def test_tolerance_lies_below_half_of_the_cc_quarter_shift():
    """cc_quarter draws Cc at 0.75 of its value; the charge model gives the weights that ngspice would then see."""
    kit = kitdata.load()
    design = structure.load_design(prediction.DESIGN)
    predicted = design["prediction"]["weights_lsb"]
    faulty = copy.deepcopy(design)
    array = faulty["array"]
    piece = sizing.mim(kit, array["coupling_w_um"], array["coupling_l_um"])
    array["coupling_w_um"], array["coupling_l_um"] = sizing.drawn_size(kit, 0.75 * piece, array["unit_w_um"])
    built = structure.build_array(faulty)
    layout, top = tiler.draw_cdac(built, kit)
    pairs = parasitics.estimate(layout, top, kit).pairs
    weights, gain = sizing.differential(built, *(sizing.half_network(built, side, kit, pairs) for side in "PN"),
                                        design["converter"]["vdd"])
    lsb = 2 * design["converter"]["vdd"] / 1024
    shifts = [weight / gain / lsb - want for weight, want in zip(weights, predicted)]
    print("cc_quarter shifts (LSB): " + " ".join(f"{shift:+.4f}" for shift in shifts))
    assert max(abs(shift) for shift in shifts) > 2 * prediction.WEIGHT_TOLERANCE_LSB
    assert abs(shifts[0]) > 2 * prediction.WEIGHT_TOLERANCE_LSB


def test_simulation_without_signoff_fails(monkeypatch):
    monkeypatch.setattr(couplings.shutil, "which", lambda name: None)
    with pytest.raises(PredictionError, match="signoff is not on PATH"):
        prediction.simulate(echo=print)


def test_failed_simulation_fails(monkeypatch):
    print("signoff sim on a configuration that does not exist")
    monkeypatch.setattr(prediction, "CONFIG", "signoff/absent.toml")
    with pytest.raises(PredictionError, match="signoff sim returned"):
        prediction.simulate(echo=print)
