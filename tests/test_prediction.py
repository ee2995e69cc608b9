# Sizing predictions against ngspice and the Monte Carlo
import copy
import time
from pathlib import Path

import pytest

from drover import kit as kitdata
from drover import couplings, parasitics, prediction, sizing, structure, switchbank, tiler
from drover.prediction import PredictionError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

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

# Each weight check with its tolerance: the sizing's prediction, and the transient's weights
WEIGHT_CHECKS = {"prediction": (prediction.check_weights, prediction.WEIGHT_TOLERANCE_LSB),
                 "transient": (prediction.check_bench_weights, prediction.BENCH_WEIGHT_TOLERANCE_LSB)}


@pytest.mark.parametrize("against", sorted(WEIGHT_CHECKS))
@pytest.mark.parametrize("bit", [0, 8])
@pytest.mark.parametrize("sign", [+1, -1])
@pytest.mark.parametrize("factor, passed", [(1.001, False), (0.999, True)])
def test_weight_just_past_the_tolerance(against, bit, sign, factor, passed):
    check, tolerance = WEIGHT_CHECKS[against]
    weights = list(WEIGHTS)
    weights[bit] += sign * factor * tolerance
    findings = check(weights, GAIN, WEIGHTS, GAIN) if against == "transient" else check(WEIGHTS, GAIN, weights, GAIN)
    print(f"{against}: bit {bit} off by {sign * factor} x {tolerance} LSB: {[finding.passed for finding in findings]}")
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


# Operating-point weights against the transient

def test_bench_weights_of_another_count_fail():
    with pytest.raises(PredictionError, match="9 weights from the operating points and 8"):
        prediction.check_bench_weights(WEIGHTS, GAIN, WEIGHTS[:8], GAIN)


def sign_off_run(root, logs):
    """A sign-off run folder with the given command logs, {(bench, corner): case file}."""
    for (bench, corner), case in logs.items():
        path = prediction.run_log(bench, corner, root)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text((CASES / case).read_text())
    return root


def test_bench_weights_read_from_the_sign_off_run(tmp_path):
    root = sign_off_run(tmp_path, {("linearity", "tt"): "prediction_log_good.txt",
                                   ("settling", "tt"): "prediction_log_good.txt"})
    pending = tmp_path / "pending"
    pending.write_text("# nothing listed\n")
    said = []
    assert prediction.run_bench_weights(root, echo=said.append, pending=pending)
    print("\n".join(said))
    assert len(said) == 10


@pytest.mark.parametrize("listed", [True, False])
def test_bench_weights_apart_pass_only_while_listed(tmp_path, listed):
    root = sign_off_run(tmp_path, {("linearity", "tt"): "prediction_log_good.txt",
                                   ("settling", "tt"): "prediction_log_settling_apart.txt"})
    pending = tmp_path / "pending"
    pending.write_text("drover:miss:check-prediction:bench-weights  a reason\n" if listed else "\n")
    said = []
    assert prediction.run_bench_weights(root, echo=said.append, pending=pending) is listed
    print("\n".join(said))
    assert any(line.startswith("check-prediction: OFF bit 8") for line in said)


@pytest.mark.parametrize("absent", ["linearity", "settling"])
def test_bench_weights_without_a_log_fail(tmp_path, absent):
    logs = {(bench, "tt"): "prediction_log_good.txt" for bench in ("linearity", "settling") if bench != absent}
    root = sign_off_run(tmp_path, logs)
    with pytest.raises(PredictionError, match=f"{absent}/tt/command.log not found"):
        prediction.run_bench_weights(root, echo=print)


def test_bench_weights_with_a_garbled_log_fail(tmp_path):
    root = sign_off_run(tmp_path, {("linearity", "tt"): "prediction_log_good.txt",
                                   ("settling", "tt"): "prediction_log_garbled_number.txt"})
    with pytest.raises(PredictionError, match="is not a number"):
        prediction.run_bench_weights(root, echo=print)


def test_weights_read_from_the_sign_off_run(tmp_path):
    root = sign_off_run(tmp_path, {("linearity", "tt"): "prediction_log_good.txt"})
    said = []
    prediction.run_weights(root, echo=said.append)
    print("\n".join(said))
    assert said[0].endswith("build/signoff/sar10/spec/linearity/tt/command.log")


def test_weights_without_a_sign_off_run_fail(tmp_path):
    with pytest.raises(PredictionError, match="not found"):
        prediction.run_weights(tmp_path, echo=print)


def test_settling_read_from_every_corner_of_the_sign_off_run(tmp_path):
    corners = ("tt", "ss")
    root = sign_off_run(tmp_path, {("settling", corner): "prediction_log_settling_good.txt" for corner in corners})
    said = []
    prediction.run_settling(root, echo=said.append, corners=corners)
    print("\n".join(said))
    assert any(line.startswith("check-prediction:") and " ss msb residual" in line for line in said)
    assert any(" tt msb residual" in line for line in said)


def test_settling_without_a_corner_fails(tmp_path):
    root = sign_off_run(tmp_path, {("settling", "tt"): "prediction_log_settling_good.txt"})
    with pytest.raises(PredictionError, match="settling/ss/command.log not found"):
        prediction.run_settling(root, echo=print, corners=("tt", "ss"))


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

def test_built_cell_meets_the_predicted_weights(built_cell):
    started = time.perf_counter()
    passed = prediction.run_weights(simulated=True)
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
    layout, top = tiler.draw_floating(built, kit, switchbank.bank_for(faulty, built))
    pairs = parasitics.estimate(layout, top, kit).pairs
    switches = design["switches"]
    extra = sizing.floating_extra(sizing.characterise(), switches["reset_top_um"], switches["reset_ladder_um"],
                                  design["converter"]["vdd"])
    weights, gain = sizing.differential(built, *(sizing.half_network(built, side, kit, pairs, extra=extra)
                                                 for side in "PN"), design["converter"]["vdd"])
    lsb = 2 * design["converter"]["vdd"] / 1024
    shifts = [weight / gain / lsb - want for weight, want in zip(weights, predicted)]
    print("cc_quarter shifts (LSB): " + " ".join(f"{shift:+.4f}" for shift in shifts))
    assert max(abs(shift) for shift in shifts) > 2 * prediction.WEIGHT_TOLERANCE_LSB
    assert abs(shifts[0]) > 2 * prediction.WEIGHT_TOLERANCE_LSB


def test_simulation_without_signoff_fails(monkeypatch, tmp_path):
    # Run in a folder of its own, since a simulation first removes the logs of the last one
    monkeypatch.setattr(couplings.shutil, "which", lambda name: None)
    with pytest.raises(PredictionError, match="signoff is not on PATH"):
        prediction.simulate(root=tmp_path, echo=print)


def test_failed_simulation_fails(monkeypatch, tmp_path):
    print("signoff sim on a configuration that does not exist")
    monkeypatch.setattr(prediction, "CONFIG", "signoff/absent.toml")
    with pytest.raises(PredictionError, match="signoff sim returned"):
        prediction.simulate(root=tmp_path, echo=print)


# Settling

def test_settling_log_is_read():
    found = prediction.read_settling(CASES / "prediction_log_settling_good.txt")
    assert found["msb"] == (0.61, 0.044)
    assert found["hold"] == (0.38, 0.0002)


@pytest.mark.parametrize("case", ["prediction_log_settling_garbled.txt", "prediction_log_settling_missing.txt",
                                  "prediction_log_absent.txt"])
def test_broken_settling_log_fails(case):
    with pytest.raises(PredictionError):
        prediction.read_settling(CASES / case)


def settling_findings(measured_residual, measured_tau=1.0, predicted_residual=0.09, predicted_tau=1.0):
    small = (0.1, 0.001)
    predicted = {"hold": small, "ladder": small, "msb": (predicted_tau, predicted_residual)}
    measured = {"hold": small, "ladder": small, "msb": (measured_tau, measured_residual)}
    return prediction.check_settling("ss_cold", predicted, measured)


def test_settling_residual_within_its_factor_in_both_directions():
    factor = prediction.RESIDUAL_FACTOR
    for measured, passed in ((0.09 * factor * 0.999, True), (0.09 * factor * 1.001, False),
                             (0.09 / factor * 1.001, True), (0.09 / factor * 0.999, False)):
        findings = settling_findings(measured)
        residual = next(f for f in findings if f.what == "ss_cold msb residual (LSB)")
        assert residual.passed is passed, measured


def test_settling_time_constant_just_past_its_tolerance():
    for tau, passed in ((1 + prediction.TAU_TOLERANCE * 0.99, True), (1 + prediction.TAU_TOLERANCE * 1.01, False),
                        (1 - prediction.TAU_TOLERANCE * 0.99, True), (1 - prediction.TAU_TOLERANCE * 1.01, False)):
        findings = settling_findings(0.09, measured_tau=tau)
        found = next(f for f in findings if f.what == "ss_cold msb time constant (ns)")
        assert found.passed is passed, tau


def test_small_residuals_agree_under_the_floor():
    floor = prediction.RESIDUAL_FLOOR_LSB
    findings = settling_findings(floor * 0.9, measured_tau=5.0, predicted_residual=floor * 0.01)
    assert all(f.passed for f in findings)
    assert not any("time constant" in f.what for f in findings)
    findings = settling_findings(floor * 1.1, predicted_residual=floor * 0.01)
    assert not all(f.passed for f in findings)


def test_settling_without_a_predicted_time_constant_fails():
    with pytest.raises(PredictionError):
        settling_findings(0.09, predicted_tau=None)


def test_settling_prediction_is_read_from_the_design():
    found = prediction.read_settling_prediction(prediction.DESIGN)
    assert set(found) == set(prediction.CORNERS)
    for corner in found.values():
        assert set(corner) == set(prediction.SETTLING_STEPS)
    with pytest.raises(PredictionError):
        prediction.read_settling_prediction(CASES / "prediction_design_no_prediction.json")


# Listed misses

def pending_file(folder, rows):
    path = folder / "pending"
    path.write_text("# open items\n" + "".join(f"{row}\n" for row in rows))
    return path


def test_listed_failing_part_passes_and_says_so(tmp_path):
    pending = pending_file(tmp_path, ["drover:miss:check-prediction:settling  the model misses the ramp"])
    said = []
    assert prediction.judge_listed("check-prediction:settling", False, said.append, pending)
    print(said)
    assert "a listed miss: the model misses the ramp" in said[0]


def test_listed_part_that_passes_fails(tmp_path):
    pending = pending_file(tmp_path, ["drover:miss:check-prediction:settling  the model misses the ramp"])
    said = []
    assert not prediction.judge_listed("check-prediction:settling", True, said.append, pending)
    assert "remove its row" in said[0]


def test_unlisted_part_keeps_its_verdict(tmp_path):
    pending = pending_file(tmp_path, ["drover:miss:check-prediction:settlingx  another row"])
    assert not prediction.judge_listed("check-prediction:settling", False, print, pending)
    assert prediction.judge_listed("check-prediction:settling", True, print, pending)


def test_missing_pending_file_fails(tmp_path):
    with pytest.raises(PredictionError, match="not found"):
        prediction.judge_listed("check-prediction:settling", True, print, tmp_path / "absent")


# Exit code of signoff sim

def test_sim_exit_with_a_missed_row_is_accepted():
    output = (CASES / "prediction_sim_rows_missed.txt").read_text()
    print("signoff sim output with the settling row missed at ss and ss_cold")
    prediction.only_rows_missed(output, ["tt", "ss", "ss_cold", "ff"])


def test_sim_exit_with_a_failed_run_fails():
    output = (CASES / "prediction_sim_run_failed.txt").read_text()
    with pytest.raises(PredictionError, match="linearity ss: the command of bench linearity exited with 1"):
        prediction.only_rows_missed(output, ["tt", "ss", "ss_cold", "ff"])


def test_sim_exit_without_a_corner_fails():
    output = (CASES / "prediction_sim_rows_missed.txt").read_text()
    with pytest.raises(PredictionError, match="no figures at tn"):
        prediction.only_rows_missed(output, ["tt", "tn"])


def test_sim_exit_with_every_row_met_fails():
    output = (CASES / "prediction_sim_rows_missed.txt").read_text().replace(", missed:", ", met:")
    with pytest.raises(PredictionError, match="every row met"):
        prediction.only_rows_missed(output, ["tt"])


# Tracking

def test_tracking_row_read_at_its_corner():
    assert prediction.read_row(CASES / "prediction_values_tracking.csv") == -48.7
    assert prediction.read_row(CASES / "prediction_values_tracking.csv", corner="tt") == -69.1


@pytest.mark.parametrize("case, says", [
    ("prediction_values_tracking_twice.csv", "given twice"),
    ("prediction_values_tracking_garbled.csv", "has the value '-48.7dB'"),
    ("prediction_values_tracking_other_corner.csv", "no value of row tracking at ss_cold"),
    ("prediction_values_good.csv", "no value of row tracking"),
    ("prediction_values_absent.csv", "not found"),
])
def test_bad_tracking_rows_fail(case, says):
    with pytest.raises(prediction.PredictionError, match=says):
        prediction.read_row(CASES / case)


def test_tracking_prediction_read_from_the_design():
    predicted = prediction.read_tracking_prediction()
    print(f"predicted THD at {prediction.TRACKING_CORNER}: {predicted:.2f} dBc")
    assert -120 < predicted < 0
    with pytest.raises(prediction.PredictionError, match="no readable tracking prediction"):
        prediction.read_tracking_prediction(CASES / "prediction_design_no_prediction.json")


@pytest.mark.parametrize("offset, passed", [(0.0, True), (-2.99, True), (3.01, False), (-3.01, False)])
def test_tracking_just_past_the_tolerance(offset, passed):
    limit = prediction.TRACKING_TOLERANCE_DB
    finding = prediction.Finding("ss_cold tracking THD (dBc)", -50.0, -50.0 + offset * limit / 3.0, limit)
    assert finding.passed is passed
