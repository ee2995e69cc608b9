# Sizing predictions against ngspice and the Monte Carlo
import argparse
import csv
import json
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from drover import couplings

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "design" / "sar10.json"
CONFIG = "signoff/sar10.toml"
PENDING = ROOT / "signoff" / "pending"
SETTLING_CHECK = "check-prediction:settling"
BENCH_WEIGHTS_CHECK = "check-prediction:bench-weights"
BENCH = "linearity"
CORNER = "tt"
CORNERS = ("tt", "ss", "ss_cold", "ff")
SIM_LOGS = Path("build/signoff/sar10.sim.linearity/spec/linearity")
RUN_SPEC = Path("build/signoff/sar10/spec")
VALUES = RUN_SPEC / "values.csv"
SETTLING_BENCH = "settling"
YIELD_ROWS = ("dnl", "inl")

# The estimate matches Magic's extraction within 1 % on every node and pair, which moves no weight by more than
# about 0.003 LSB. The smallest fault shift aimed here is cc_quarter's 0.13 LSB on bit 0, so 0.02 LSB lies between.
WEIGHT_TOLERANCE_LSB = 0.02
GAIN_TOLERANCE = 1e-3

# The settling model takes each switch at its small-signal resistance at the level it ends on, after a delay that an
# ngspice transient of the plate's drivers gives, with the wiring estimated per net, while the bench's switches pass
# the whole step through their large-signal resistance on the extracted wiring. A time constant may differ by
# TAU_TOLERANCE of the predicted one. A residual may differ by a factor of RESIDUAL_FACTOR, which an error of
# TAU_TOLERANCE in a time constant gives about two time constants into the step, and residuals both under
# RESIDUAL_FLOOR_LSB agree, as neither can move a decision.
TAU_TOLERANCE = 0.35
RESIDUAL_FACTOR = 3.0
RESIDUAL_FLOOR_LSB = 0.02

# Steps that the bench times, by its figure's prefix
SETTLING_STEPS = ("hold", "msb", "ladder")

# The linearity bench takes each weight from a small-signal charge ratio at the operating point of each bit state,
# and the settling bench from the settled top-plate steps of its transient. The two must agree within
# BENCH_WEIGHT_TOLERANCE_LSB at tt, which is below a tenth of every shift that a planted fault aims at the weights.
BENCH_WEIGHT_TOLERANCE_LSB = 0.005

# The tracking model takes each switch at its on-resistance for its channel voltage and leaves out the charge that
# the switches inject and the junctions' change with the level. Its THD with VDDD at vdd, as the bench drives it, is
# held against the sign-off run's at ss_cold, where the switches distort most. On the cell of commit e7a7e30 the
# model gave -51.7 dBc there against the bench's -53.6 dBc, and -70.7 against -67.2 dBc at tt, and on the cell of
# 10.5 kohm switches -58.7 against -60.6 dBc at ss_cold. Input switches of half or twice the width move the model's THD
# there by 5.7 and 5.6 dB, so 3 dB lies between.
TRACKING_ROW = "tracking"
TRACKING_CORNER = "ss_cold"
TRACKING_TOLERANCE_DB = 3.0

# A Monte Carlo count of failures this unlikely under the predicted yield fails the check
FAILURE_PROBABILITY = 1e-3

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class PredictionError(RuntimeError):
    pass


@dataclass
class Finding:
    what: str
    predicted: float
    measured: float
    limit: float

    @property
    def passed(self):
        return abs(self.measured - self.predicted) <= self.limit

    def allowed(self):
        return f"{self.limit:.5f}"


@dataclass
class Ratio(Finding):
    """A finding that holds while the measured value lies within a factor (limit) of the predicted one."""

    @property
    def passed(self):
        return self.predicted / self.limit <= self.measured <= self.predicted * self.limit

    def allowed(self):
        return f"a factor of {self.limit:g}"


# Reading

def read_prediction(path=DESIGN):
    path = Path(path)
    if not path.is_file():
        raise PredictionError(f"{path} not found: run make size")
    try:
        design = json.loads(path.read_text())
        prediction = design["prediction"]
        weights = [float(value) for value in prediction["weights_lsb"]]
        gain = float(prediction["gain"])
        yields = {row: float(prediction["yield"][row]) for row in YIELD_ROWS}
        draws = int(prediction["yield"]["draws"])
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise PredictionError(f"{path}: no readable prediction ({error})") from None
    if not weights or not all(math.isfinite(value) for value in weights + [gain, *yields.values()]) or draws < 1:
        raise PredictionError(f"{path}: a predicted value is missing or not finite")
    return weights, gain, {row: (share, draws) for row, share in yields.items()}


def read_settling_prediction(path=DESIGN, corners=CORNERS):
    """Predicted time constant and residual of the hold step, the MSB step and the first ladder bit's step."""
    path = Path(path)
    try:
        design = json.loads(path.read_text())
        ladder_bits = int(design["array"]["ladder_bits"])
        bits = int(design["converter"]["bits"]) - 1
        names = {"hold": "hold", "msb": f"bit{bits - 1}", "ladder": f"bit{ladder_bits - 1}"}
        found = {}
        for corner in corners:
            table = design["prediction"]["settling"][corner]
            found[corner] = {step: (table[name]["tau_ns"], float(table[name]["residual_lsb"]))
                             for step, name in names.items()}
    except (OSError, json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise PredictionError(f"{path}: no readable settling prediction ({error})") from None
    return found


def run_log(bench, corner, root=ROOT):
    """The log of a bench's nominal run at a corner in the last sign-off run."""
    return Path(root) / RUN_SPEC / bench / corner / "command.log"


def read_printed(path, pattern):
    """Every figure of a bench's log whose name matches pattern, each printed exactly once as a number."""
    path = Path(path)
    if not path.is_file():
        raise PredictionError(f"{path} not found: the bench wrote no log")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match or not re.fullmatch(pattern, match.group(1)):
            continue
        name, text = match.groups()
        if not re.fullmatch(NUMBER, text) or not math.isfinite(float(text)):
            raise PredictionError(f"{path}: {name} = {text} is not a number")
        if name in found:
            raise PredictionError(f"{path}: {name} is printed twice")
        found[name] = float(text)
    return found


def read_settling(path):
    """The settling figures that one settling run printed."""
    wanted = {f"{step}_{kind}" for step in SETTLING_STEPS for kind in ("tau_ns", "residual_lsb")}
    found = read_printed(path, "|".join(sorted(wanted)))
    missing = sorted(wanted - set(found))
    if missing:
        raise PredictionError(f"{path}: {', '.join(missing)} not printed")
    return {step: (found[f"{step}_tau_ns"], found[f"{step}_residual_lsb"]) for step in SETTLING_STEPS}


def check_settling(corner, predicted, measured):
    """Findings of one corner: each step's residual, and its time constant where the residual is above the floor."""
    findings = []
    for step in SETTLING_STEPS:
        want_tau, want_residual = predicted[step]
        tau, residual = measured[step]
        if max(want_residual, residual) <= RESIDUAL_FLOOR_LSB:
            findings.append(Finding(f"{corner} {step} residual (LSB)", want_residual, residual, RESIDUAL_FLOOR_LSB))
            continue
        findings.append(Ratio(f"{corner} {step} residual (LSB)", want_residual, residual, RESIDUAL_FACTOR))
        if want_tau is None:
            raise PredictionError(f"{corner} {step}: no predicted time constant for a residual of "
                                  f"{want_residual:.3g} LSB")
        findings.append(Finding(f"{corner} {step} time constant (ns)", want_tau, tau, TAU_TOLERANCE * want_tau))
    return findings


def read_figures(path, bits):
    """Weights and gain that one run of the linearity or settling bench printed, every one of them exactly once."""
    found = read_printed(path, r"weight_\d+|gain")
    missing = [name for name in [f"weight_{k}" for k in range(bits)] + ["gain"] if name not in found]
    if missing:
        raise PredictionError(f"{path}: {', '.join(missing)} not printed")
    extra = sorted(set(found) - {f"weight_{k}" for k in range(bits)} - {"gain"})
    if extra:
        raise PredictionError(f"{path}: {', '.join(extra)} has no predicted value")
    return [found[f"weight_{k}"] for k in range(bits)], found["gain"]


def read_yields(path=VALUES):
    """Share of passing samples and the sample count of each yield row of the last sign-off run."""
    path = Path(path)
    if not path.is_file():
        raise PredictionError(f"{path} not found: run signoff run {CONFIG} first")
    found = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            if record.get("row") not in YIELD_ROWS:
                continue
            match = re.fullmatch(r"(\w+), mean of (\d+) samples", record.get("where") or "")
            if not match:
                raise PredictionError(f"{path}: row {record['row']} has no sample count in {record.get('where')!r}")
            if match.group(1) != CORNER:
                raise PredictionError(f"{path}: row {record['row']} is at {match.group(1)}, and the yield is "
                                      f"predicted at {CORNER}")
            if record["row"] in found:
                raise PredictionError(f"{path}: row {record['row']} is given twice")
            try:
                share = float(record["value"])
            except (TypeError, ValueError):
                raise PredictionError(f"{path}: row {record['row']} has the value {record['value']!r}") from None
            if not 0 <= share <= 1:
                raise PredictionError(f"{path}: row {record['row']} has the share {share}")
            samples = int(match.group(2))
            if samples < 1 or abs(share * samples - round(share * samples)) > 1e-6:
                raise PredictionError(f"{path}: row {record['row']} has the share {share}, which is no whole number "
                                      f"of {samples} samples")
            found[record["row"]] = (share, samples)
    missing = [row for row in YIELD_ROWS if row not in found]
    if missing:
        raise PredictionError(f"{path}: no value of row {', '.join(missing)}")
    return found


def read_tracking_prediction(path=DESIGN, corner=TRACKING_CORNER):
    """The THD that the sizing predicts at a corner for the input switch as drawn."""
    path = Path(path)
    try:
        value = float(json.loads(path.read_text())["tracking"]["drawn"]["thd_db_vddd_at_vdd"][corner])
    except (OSError, json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise PredictionError(f"{path}: no readable tracking prediction at {corner} ({error})") from None
    if not math.isfinite(value):
        raise PredictionError(f"{path}: the tracking prediction at {corner} is not finite")
    return value


def read_row(path=VALUES, row=TRACKING_ROW, corner=TRACKING_CORNER):
    """The value of a row at a corner in the last sign-off run, given exactly once."""
    path = Path(path)
    if not path.is_file():
        raise PredictionError(f"{path} not found: run signoff run {CONFIG} first")
    found = None
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            if record.get("row") != row or record.get("where") != corner:
                continue
            if found is not None:
                raise PredictionError(f"{path}: row {row} at {corner} is given twice")
            text = record.get("value")
            if text is None or not re.fullmatch(NUMBER, text.strip()) or not math.isfinite(float(text)):
                raise PredictionError(f"{path}: row {row} at {corner} has the value {text!r}")
            found = float(text)
    if found is None:
        raise PredictionError(f"{path}: no value of row {row} at {corner}")
    return found


# Checks

def check_weights(predicted, gain, measured, measured_gain):
    if len(predicted) != len(measured):
        raise PredictionError(f"{len(predicted)} weights predicted and {len(measured)} measured")
    findings = [Finding(f"weight of bit {bit} (LSB)", want, got, WEIGHT_TOLERANCE_LSB)
                for bit, (want, got) in enumerate(zip(predicted, measured))]
    findings.append(Finding("input gain", gain, measured_gain, GAIN_TOLERANCE * gain))
    return findings


def check_bench_weights(weights, gain, transient, transient_gain):
    """The linearity bench's weights against the settling bench's transient weights at the same corner."""
    if len(weights) != len(transient):
        raise PredictionError(f"{len(weights)} weights from the operating points and {len(transient)} from the "
                              "transient")
    findings = [Finding(f"bit {bit} operating point against transient (LSB)", want, got, BENCH_WEIGHT_TOLERANCE_LSB)
                for bit, (want, got) in enumerate(zip(transient, weights))]
    findings.append(Finding("input gain, operating point against transient", transient_gain, gain,
                            GAIN_TOLERANCE * transient_gain))
    return findings


def tail_probability(failures, samples, yield_share, draws):
    """Chance of at least this many failing samples when each fails with probability 1 - yield_share.

    A prediction with no failing draw is taken to fail at 3 / draws, the upper 95 % bound of a rate that left no
    event in so many draws.
    """
    rate = max(1 - yield_share, 3 / draws)
    return sum(math.comb(samples, k) * rate ** k * (1 - rate) ** (samples - k) for k in range(failures, samples + 1))


def check_yield(row, predicted, draws, share, samples):
    failures = round((1 - share) * samples)
    chance = tail_probability(failures, samples, predicted, draws)
    passed = chance >= FAILURE_PROBABILITY
    text = (f"{row}: {failures} of {samples} samples failed, predicted yield {100 * predicted:.2f} %, chance of so "
            f"many {chance:.2g}")
    return passed, text


# Runs

def simulate(root=ROOT, echo=print, corners=(CORNER,)):
    """Run the linearity bench on the extracted cell at the corners, without mismatch, through signoff; returns the
    log of each corner."""
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", ",".join(corners), "--samples", "0"]
    logs = {corner: Path(root) / SIM_LOGS / corner / "command.log" for corner in corners}
    for log in logs.values():
        log.unlink(missing_ok=True)
    echo(f"check-prediction: {' '.join(command)}")
    done = couplings.run_signoff(command, root, PredictionError, allowed=(0, 1))
    if done.returncode == 1:
        only_rows_missed(done.stdout, corners)
    return logs


def only_rows_missed(output, corners):
    """signoff sim exits with 1 when a row is missed as well as when a run fails. Accept the first only: every
    corner printed its figures, and every other line is a row's verdict."""
    printed = set()
    missed = False
    for line in output.splitlines():
        run = re.fullmatch(rf"{BENCH} (\w+): (\w+=\S+)(, \w+=\S+)*", line.strip())
        row = re.fullmatch(r"row \w+, (met|missed): .*", line.strip())
        if run:
            printed.add(run.group(1))
        elif row:
            missed = missed or row.group(1) == "missed"
        elif line.strip() and not line.startswith("Not a sign-off"):
            raise PredictionError(f"signoff sim failed: {line.strip()}")
    absent = [corner for corner in corners if corner not in printed]
    if absent:
        raise PredictionError(f"signoff sim printed no figures at {', '.join(absent)}")
    if not missed:
        raise PredictionError("signoff sim returned 1 with every row met")


def report(findings, echo):
    for finding in findings:
        verdict = "ok" if finding.passed else "OFF"
        echo(f"check-prediction: {verdict} {finding.what}: predicted {finding.predicted:.5f}, ngspice "
             f"{finding.measured:.5f}, allowed {finding.allowed()}")
    return all(finding.passed for finding in findings)


def listed_miss(name, pending=PENDING):
    """The reason of a drover:miss:NAME row of signoff/pending, or None."""
    path = Path(pending)
    if not path.is_file():
        raise PredictionError(f"{path} not found")
    for line in path.read_text().splitlines():
        words = line.split(maxsplit=1)
        if words and words[0] == f"drover:miss:{name}":
            return words[1] if len(words) > 1 else ""
    return None


def judge_listed(name, passed, echo=print, pending=PENDING):
    """A part that fails while signoff/pending lists it as a miss is printed and passes; a listed part that passes
    fails, so that its row is removed."""
    reason = listed_miss(name, pending)
    if reason is None:
        return passed
    if passed:
        echo(f"check-prediction: {name} passes but is listed as a miss; remove its row from signoff/pending")
        return False
    echo(f"check-prediction: {name} is OFF, a listed miss: {reason}")
    return True


def run_settling(root=ROOT, design=DESIGN, echo=print, pending=PENDING, corners=CORNERS):
    predicted = read_settling_prediction(design, corners)
    findings = []
    for corner in corners:
        findings += check_settling(corner, predicted[corner], read_settling(run_log(SETTLING_BENCH, corner, root)))
    return judge_listed(SETTLING_CHECK, report(findings, echo), echo, pending)


def run_weights(root=ROOT, design=DESIGN, echo=print, simulated=False):
    """The weights of the linearity bench at tt against the sizing: from the last sign-off run, or from a fresh
    signoff sim run when simulated."""
    predicted, gain, _ = read_prediction(design)
    log = simulate(root, echo)[CORNER] if simulated else run_log(BENCH, CORNER, root)
    echo(f"check-prediction: weights from {log}")
    measured, measured_gain = read_figures(log, len(predicted))
    return report(check_weights(predicted, gain, measured, measured_gain), echo)


def run_bench_weights(root=ROOT, design=DESIGN, echo=print, pending=PENDING):
    """The linearity bench's weights against the settling bench's transient weights at tt, both from the last
    sign-off run."""
    bits = len(read_prediction(design)[0])
    weights, gain = read_figures(run_log(BENCH, CORNER, root), bits)
    transient_weights, transient_gain = read_figures(run_log(SETTLING_BENCH, CORNER, root), bits)
    passed = report(check_bench_weights(weights, gain, transient_weights, transient_gain), echo)
    return judge_listed(BENCH_WEIGHTS_CHECK, passed, echo, pending)


def run_yield(root=ROOT, design=DESIGN, echo=print):
    _, _, predicted = read_prediction(design)
    measured = read_yields(Path(root) / VALUES)
    passed = True
    for row in YIELD_ROWS:
        share, samples = measured[row]
        ok, text = check_yield(row, *predicted[row], share, samples)
        echo(f"check-prediction: {'ok' if ok else 'OFF'} {text}")
        passed = passed and ok
    return passed


def run_tracking(root=ROOT, design=DESIGN, echo=print):
    predicted = read_tracking_prediction(design)
    measured = read_row(Path(root) / VALUES)
    return report([Finding(f"{TRACKING_CORNER} tracking THD (dBc)", predicted, measured, TRACKING_TOLERANCE_DB)],
                  echo)


def study(values, echo=print):
    """Summary of a longer Monte Carlo of the linearity bench."""
    values = Path(values)
    if not values.is_file():
        raise PredictionError(f"{values} not found")
    rows = {"dnl_worst": [], "inl_worst": []}
    with open(values, newline="") as handle:
        for record in csv.DictReader(handle):
            if record.get("row") in rows and "sample" in (record.get("where") or ""):
                rows[record["row"]].append(float(record["value"]))
    if not rows["dnl_worst"] or len(rows["dnl_worst"]) != len(rows["inl_worst"]):
        raise PredictionError(f"{values}: no per-sample DNL and INL values")
    count = len(rows["dnl_worst"])
    for row, limit in (("dnl_worst", 0.5), ("inl_worst", 1.0)):
        samples = sorted(rows[row])
        failures = sum(value > limit for value in samples)
        echo(f"mc: {row}: {count} samples, {failures} past {limit} LSB, worst {samples[-1]:.4f} LSB, median "
             f"{samples[count // 2]:.4f} LSB")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m drover.prediction")
    parser.add_argument("--weights", action="store_true",
                        help="run the linearity bench at tt through signoff sim and check its weights only")
    parser.add_argument("--study", help="summarise the per-sample values of a longer Monte Carlo")
    args = parser.parse_args(argv)
    try:
        if args.study:
            study(args.study)
            return 0
        if args.weights:
            passed = run_weights(simulated=True)
        else:
            passed = run_weights()
            passed = run_bench_weights() and passed
            passed = run_settling() and passed
            passed = run_yield() and passed
            passed = run_tracking() and passed
    except PredictionError as error:
        print(f"check-prediction: cannot run: {error}", file=sys.stderr)
        return 1
    print(f"check-prediction: {'passed' if passed else 'FAILED'}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
