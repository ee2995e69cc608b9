# Tracking bench of sar10_cdac
import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

from drover import bench as runner
from drover import switchbank, timing, tracking

REPO = Path(__file__).resolve().parent.parent
CASES = REPO / "tests" / "cases"
SCRIPT = "benches/tracking.py"
VDD = 1.8
NS = 1e-9


def load_bench():
    spec = importlib.util.spec_from_file_location("tracking_bench", REPO / SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = load_bench()


def environment(folder, netlist_path, header, **changes):
    values = {
        "SIGNOFF_NETLIST": str(netlist_path),
        "SIGNOFF_HEADER": str(header),
        "SIGNOFF_DIR": str(folder),
        "SIGNOFF_VDD": str(VDD),
        "SIGNOFF_CORNER": "tt",
        "SIGNOFF_FS_MSPS": "5",
        "SIGNOFF_INPUT_DBFS": "-0.5",
    }
    values.update(changes)
    return {name: value for name, value in values.items() if value is not None}


def write_deck(folder, schematic, fs_msps=5, delay=0.0, samples=tracking.RECORD, accuracy=bench.Accuracy()):
    record = bench.Record(timing.table(fs_msps), samples, delay)
    peak = tracking.amplitude(VDD, -0.5)
    text = bench.deck(runner.read_ports(schematic), 2, folder / "header.spice", schematic, VDD,
                      record, peak, accuracy)
    return record, text


def pwl_edges(text):
    """(time, level after) of every change of a PWL source, each at the start of its ramp."""
    numbers = [float(value) for value in re.search(r"PWL\((.*)\)", text).group(1).split()]
    points = list(zip(numbers[::2], numbers[1::2]))
    return [(t, w) for (t, v), (_, w) in zip(points, points[1:]) if v != w], points[0][1]


def source(text, name):
    return re.search(rf"^V{name} {name} 0 (.*)$", text, re.MULTILINE).group(1)


# Stimulus and record

@pytest.mark.parametrize("fs_msps", [5, 10])
def test_the_input_is_exactly_at_bin_2047_of_4096(tmp_path, schematic, fs_msps):
    _, text = write_deck(tmp_path, schematic, fs_msps)
    wanted = 2047 / 4096 * fs_msps * 1e6
    peak = tracking.amplitude(VDD, -0.5)
    for name, sign in (("vinp", 1), ("vinn", -1)):
        offset, amplitude, frequency, delay, damping, phase = (
            float(value) for value in re.fullmatch(r"SIN\((.*)\)", source(text, name)).group(1).split())
        print(f"{name}: {offset} V + {amplitude} V at {frequency!r} Hz")
        assert frequency == wanted
        assert offset == VDD / 2 and amplitude == pytest.approx(sign * peak, rel=1e-11)
        assert (delay, damping, phase) == (0, 0, 0)
    assert peak == pytest.approx(0.9 * 10 ** (-0.5 / 20))


@pytest.mark.parametrize("fs_msps, period_ns", [(5, 220.1074744), (10, 110.0537372)])
def test_sampling_edges_lie_one_stretched_period_apart_with_the_normal_window(tmp_path, schematic, fs_msps,
                                                                               period_ns):
    record, text = write_deck(tmp_path, schematic, fs_msps)
    table = timing.table(fs_msps)
    period = tracking.stretched_period(fs_msps * 1e6)
    print(f"{fs_msps} MS/s: period {period / NS:.7f} ns, SAMPLE_TOP falls at {table.sample_top_fall / NS} ns, "
          f"SAMPLE at {table.sample_fall / NS} ns")
    assert period == pytest.approx(period_ns * NS, abs=1e-16)
    assert period == pytest.approx(11 / 20 / (2047 / 4096 * fs_msps * 1e6), rel=1e-15)
    assert record.period == period and period >= table.period
    if fs_msps == 5:
        assert (table.sample_top_fall, table.sample_fall) == pytest.approx((37.5 * NS, 43.75 * NS))
    count = tracking.RECORD + bench.LEAD_IN
    for name, fall in (("sample_top", table.sample_top_fall), ("sample", table.sample_fall)):
        edges, first = pwl_edges(source(text, name))
        falls = [t for t, level in edges if level == 0]
        rises = [t for t, level in edges if level == VDD]
        assert first == VDD and len(edges) == 2 * count - 1
        assert falls == pytest.approx([k * period + fall for k in range(count)], abs=1e-16)
        assert rises == pytest.approx([k * period for k in range(1, count)], abs=1e-16)
    assert np.diff([t for t, level in pwl_edges(source(text, "sample_top"))[0] if level == 0]) == pytest.approx(
        [period] * (count - 1), rel=1e-9)

    # UP and DN stay low, and the run ends at the last sample's next period
    for bit in range(switchbank.WEIGHTED_BITS):
        assert source(text, f"up{bit}") == "0" and source(text, f"dn{bit}") == "0"
    assert float(re.search(r"^\.tran \S+ (\S+)$", text, re.MULTILINE).group(1)) == pytest.approx(count * period)


def test_phases_of_the_deck_cover_the_grid(tmp_path, schematic):
    record, text = write_deck(tmp_path, schematic)
    frequency = float(re.fullmatch(r"SIN\((.*)\)", source(text, "vinp")).group(1).split()[2])
    falls = [t for t, level in pwl_edges(source(text, "sample_top"))[0] if level == 0][bench.LEAD_IN:]
    phases = [(frequency * (t - falls[0])) % 1.0 for t in falls]
    order = tracking.grid_order(phases)
    print(f"{len(phases)} samples, grid order {order.tolist()}")
    assert len(phases) == tracking.RECORD == 20
    assert sorted(order.tolist()) == list(range(20))
    assert [round(phase * 20) for phase in phases] == [k * 11 % 20 for k in range(20)]
    assert phases == pytest.approx(record.phases(), abs=1e-9)
    assert phases == pytest.approx(tracking.record_phases(), abs=1e-9)

    # Successive samples, the lead-in with them, lie 0.55 of an input cycle apart
    every = [t for t, level in pwl_edges(source(text, "sample_top"))[0] if level == 0]
    steps = [(frequency * (later - earlier)) % 1.0 for earlier, later in zip(every, every[1:])]
    assert steps == pytest.approx([0.55] * (len(every) - 1), abs=1e-9)


def test_each_sample_is_read_just_before_the_next_sample_rise(tmp_path, schematic):
    record, text = write_deck(tmp_path, schematic)
    reads = [float(value) for value in re.search(r"^Vread read 0 PWL\((.*)\)$", text, re.MULTILINE)
             .group(1).split()[2::2]]
    measured = re.findall(r"^meas tran (held_\d+) find difference at=(\S+)$", text, re.MULTILINE)
    rises = [t for t, level in pwl_edges(source(text, "sample"))[0] if level == VDD]
    wanted = [t - runner.READ_BEFORE_EDGE for t in rises[bench.LEAD_IN:]] + [record.stop - runner.READ_BEFORE_EDGE]
    assert [name for name, _ in measured] == [f"held_{k}" for k in range(tracking.RECORD)]
    assert [float(moment) for _, moment in measured] == pytest.approx(wanted, abs=1e-16)
    assert reads == pytest.approx(wanted, abs=1e-16)


# Accuracy

def control_lines(text):
    return text[text.index(".control\n") + 9:text.index("let difference")].splitlines()


def test_trtol_is_tight_from_before_each_sample_top_fall_to_after_it(tmp_path, schematic):
    record, text = write_deck(tmp_path, schematic)
    lines = control_lines(text)
    stops = [float(line.split("=")[1]) for line in lines if line.startswith("stop when time = ")]
    falls = [t for t, level in pwl_edges(source(text, "sample_top"))[0] if level == 0]
    print(f"{len(stops)} stops, the first at {stops[:2]} s; SAMPLE_TOP falls at {falls[:1]} s")
    assert len(falls) == tracking.RECORD + bench.LEAD_IN
    assert stops[0::2] == pytest.approx([fall - 0.5 * NS for fall in falls], abs=1e-16)
    assert stops[1::2] == pytest.approx([fall + 2 * NS for fall in falls], abs=1e-16)
    assert all(later - earlier > 200 * NS for earlier, later in zip(stops[1::2], stops[2::2]))

    # The run starts at trtol 20 and pauses at every stop, going to 0.25 inside each window and back to 20 after it
    assert re.search(r"^\.options method=gear trtol=20$", text, re.MULTILINE)
    after = lines[len(stops):]
    assert after[0] == "run"
    assert after[1:] == ["option trtol=0.25", "resume", "option trtol=20", "resume"] * len(falls)


def test_one_trtol_runs_without_pausing(tmp_path, schematic):
    _, text = write_deck(tmp_path, schematic, accuracy=bench.Accuracy(trtol=1, top_trtol=1))
    assert control_lines(text) == ["run"]
    assert re.search(r"^\.options method=gear trtol=1$", text, re.MULTILINE)
    assert "resume" not in text and "stop when" not in text


def test_step_and_edge_reach_the_deck(tmp_path, schematic):
    record, text = write_deck(tmp_path, schematic, accuracy=bench.Accuracy(step=2.5e-9, edge=200e-12))
    assert re.search(r"^\.tran 2\.5e-09 (\S+)$", text, re.MULTILINE)
    numbers = [float(value) for value in re.search(r"PWL\((.*)\)", source(text, "sample_top")).group(1).split()]
    times = numbers[::2]
    ramps = [later - earlier for earlier, later in zip(times[1:], times[2:])][::2]
    assert ramps == pytest.approx([200e-12] * len(ramps), abs=1e-18)


def test_sample_delay_moves_the_sample_fall_alone(tmp_path, schematic):
    _, normal = write_deck(tmp_path, schematic)
    _, delayed = write_deck(tmp_path, schematic, delay=5 * NS)
    assert source(delayed, "sample_top") == source(normal, "sample_top")
    before, after = pwl_edges(source(normal, "sample"))[0], pwl_edges(source(delayed, "sample"))[0]
    for (t0, level0), (t1, level1) in zip(before, after):
        assert level0 == level1
        assert t1 - t0 == pytest.approx(5 * NS if level0 == 0 else 0, abs=1e-16)


def test_a_record_off_the_grid_fails():
    held = -np.sin(2 * np.pi * np.array(tracking.record_phases()))
    phases = tracking.record_phases()
    phases[5] = phases[6]
    with pytest.raises(runner.BenchError, match="same phase"):
        bench.spectrum_figures(phases, held, 1.0)
    phases = tracking.record_phases()
    phases[7] += 0.002 / 20
    with pytest.raises(runner.BenchError, match="off the 20-point phase grid"):
        bench.spectrum_figures(phases, held, 1.0)
    phases[7] -= 0.0011 / 20
    assert dict(bench.spectrum_figures(phases, held, 1.0))["thd_db"] < -100


def test_fewer_than_20_samples_fail():
    phases = [k / 19 for k in range(19)]
    held = -np.sin(2 * np.pi * np.array(phases))
    with pytest.raises(runner.BenchError, match="19 samples cannot resolve"):
        bench.spectrum_figures(phases, held, 1.0)
    phases = [k / 20 for k in range(20)]
    held = -np.sin(2 * np.pi * np.array(phases))
    assert dict(bench.spectrum_figures(phases, held, 1.0))["thd_db"] < -250


def test_figures_of_a_record_with_a_third_harmonic():
    phases = np.array(tracking.record_phases())
    angle = 2 * np.pi * phases
    held = -0.8 * (np.sin(angle) + 1e-3 * np.sin(3 * angle + 0.4))
    rows = dict(bench.spectrum_figures(phases, held, 0.9))
    print({name: round(value, 4) for name, value in rows.items()})
    assert rows["thd_db"] == pytest.approx(-60, abs=1e-9)
    assert rows["hd3_db"] == pytest.approx(-60, abs=1e-9)
    assert rows["hd2_db"] < -250 and rows["hd9_db"] < -250
    assert rows["fundamental_v"] == pytest.approx(0.8) and rows["gain"] == pytest.approx(0.8 / 1.8)
    assert list(rows) == ["thd_db"] + [f"hd{k}_db" for k in range(2, 10)] + ["fundamental_v", "gain"]


# Measures

def record_of_logs():
    return bench.Record(timing.table(5))


def test_log_of_a_run_reads():
    log = (CASES / "tracking_log_good.txt").read_text()
    held = bench.read_held(log, record_of_logs())
    print(f"held values {held[:4]} ...")
    assert len(held) == tracking.RECORD
    assert held[0] == 1.190462
    assert held[7] == -6.484096e-02
    assert held[19] == -8.401451e-01
    assert runner.statistics(log) == "4265 time points accepted and 919 rejected, 19671 Newton iterations"

    # The run printed these figures from the same values
    rows = dict(bench.spectrum_figures(tracking.record_phases(), held, tracking.amplitude(VDD, -0.5)))
    assert rows["thd_db"] == pytest.approx(-72.41529957, abs=1e-6)
    assert rows["hd3_db"] == pytest.approx(-75.19790624, abs=1e-6)
    assert rows["gain"] == pytest.approx(0.8944286249, rel=1e-9)


def test_pauses_of_a_run_read():
    log = (CASES / "tracking_log_good.txt").read_text()
    print(f"{log.count('condition met')} pauses in the log")
    bench.check_pauses(log, record_of_logs(), bench.Accuracy())


def test_a_missed_or_misplaced_pause_fails():
    log = (CASES / "tracking_log_good.txt").read_text()
    lines = log.splitlines()
    pauses = [index for index, line in enumerate(lines) if "condition met" in line]
    missed = "\n".join(line for index, line in enumerate(lines) if index != pauses[7])
    with pytest.raises(runner.BenchError, match="paused 41 times, not at the 42 edges"):
        bench.check_pauses(missed, record_of_logs(), bench.Accuracy())
    moved = log.replace("stop  when time = 3.95e-08", "stop  when time = 3.95004e-08")
    with pytest.raises(runner.BenchError, match="paused at 3.95004e-08 s where a window's edge lies at 3.95e-08 s"):
        bench.check_pauses(moved, record_of_logs(), bench.Accuracy())
    bench.check_pauses(log.replace("stop  when time = 3.95e-08", "stop  when time = 3.95003e-08"), record_of_logs(),
                       bench.Accuracy())

    # A run at one trtol does not pause
    bench.check_pauses("", record_of_logs(), bench.Accuracy(trtol=1, top_trtol=1))
    with pytest.raises(runner.BenchError, match="paused 0 times"):
        bench.check_pauses("", record_of_logs(), bench.Accuracy())


def test_time_points_and_iterations_of_a_run_read():
    log = ("Transient iterations = 1174\nTransient timepoints = 588\nAccepted timepoints = 586\n"
           "Rejected timepoints = 2\n")
    assert runner.statistics(log) == "586 time points accepted and 2 rejected, 1174 Newton iterations"
    assert runner.statistics("Accepted timepoints = 586\nRejected timepoints = two\n") == (
        "586 time points accepted and ? rejected, ? Newton iterations")


@pytest.mark.parametrize("case, says", [
    ("missing_measure", "held_17 missing"),
    ("garbled_number", "held_17 is not a number"),
    ("measure_failed", "out of interval"),
])
def test_bad_log_fails(case, says):
    print(f"reading tracking_log_{case}.txt")
    with pytest.raises(runner.BenchError, match=says):
        bench.read_held((CASES / f"tracking_log_{case}.txt").read_text(), record_of_logs())


# Held values of two runs

def test_held_values_compare_by_hand(tmp_path):
    record = record_of_logs()
    held = np.linspace(-0.7, 0.7, tracking.RECORD)
    bench.write_held(tmp_path / "held.csv", record, held)
    lsb = 2 * VDD / 1024
    moved = held.copy()
    moved[7] += 0.5 * 0.9 * lsb
    moved[15] -= 0.25 * 0.9 * lsb
    change, worst = bench.held_change(record, moved, tmp_path / "held.csv", 0.9, VDD)
    assert (change, worst) == (pytest.approx(0.5, rel=1e-6), 7)
    moved[15] -= 0.5 * 0.9 * lsb
    assert bench.held_change(record, moved, tmp_path / "held.csv", 0.9, VDD) == (pytest.approx(0.75, rel=1e-6), 15)


def test_held_values_of_another_record_fail(tmp_path):
    bench.write_held(tmp_path / "held.csv", bench.Record(timing.table(5), 16), np.zeros(16))
    with pytest.raises(runner.BenchError, match="do not fall at the times"):
        bench.held_change(record_of_logs(), np.zeros(20), tmp_path / "held.csv", 0.9, VDD)
    bench.write_held(tmp_path / "held.csv", bench.Record(timing.table(10)), np.zeros(20))
    with pytest.raises(runner.BenchError, match="do not fall at the times"):
        bench.held_change(record_of_logs(), np.zeros(20), tmp_path / "held.csv", 0.9, VDD)


@pytest.mark.parametrize("text, says", [
    (None, "no held values"),
    ("", "not a held-value file"),
    ("sample,sample_top_fall_s,phase,held_v\n0,1e-9,0,x\n", "line 2 is not a sample"),
    ("sample,sample_top_fall_s,phase,held_v\n1,1e-9,0,0.1\n", "line 2 is not a sample"),
    ("sample,sample_top_fall_s,phase,held_v\n0,1e-9,0,nan\n", "not finite"),
])
def test_garbled_held_file_fails(tmp_path, text, says):
    if text is not None:
        (tmp_path / "held.csv").write_text(text)
    with pytest.raises(runner.BenchError, match=says):
        bench.read_held_file(tmp_path / "held.csv")


# Environment and script

@pytest.mark.parametrize("value, says", [(None, "is not set"), ("minus half", "is not a number"),
                                         ("nan", "is not finite"), ("0.01", "above full scale")])
def test_missing_or_garbled_input_level_fails(tmp_path, plain_header, schematic, value, says):
    env = environment(tmp_path, schematic, plain_header, SIGNOFF_INPUT_DBFS=value)
    with pytest.raises(runner.BenchError, match=f"SIGNOFF_INPUT_DBFS {says}|SIGNOFF_INPUT_DBFS of .* {says}"):
        bench.run(bench.options([]), env)


@pytest.mark.parametrize("value, level", [("-0.5", -0.5), ("0", 0.0), ("-6.02", -6.02)])
def test_input_level_at_or_below_full_scale_reads(value, level):
    assert bench.input_dbfs({"SIGNOFF_INPUT_DBFS": value}) == level


@pytest.mark.parametrize("name", ["SIGNOFF_FS_MSPS", "SIGNOFF_VDD"])
@pytest.mark.parametrize("value, says", [(None, "is not set"), ("fast", "is not a number"), ("-5", "positive")])
def test_missing_or_garbled_parameter_fails(tmp_path, plain_header, schematic, name, value, says):
    env = environment(tmp_path, schematic, plain_header, **{name: value})
    with pytest.raises(runner.BenchError, match=f"{name} {says}|{name} must be a {says}"):
        bench.run(bench.options([]), env)


@pytest.mark.parametrize("arguments", [["--sample-delay", "-1"], ["--samples", "0"], ["--step", "0"],
                                       ["--step", "nan"], ["--trtol", "0"], ["--top-trtol", "-1"],
                                       ["--top-trtol", "inf"], ["--edge", "0"]])
def test_bad_study_option_fails(arguments):
    with pytest.raises(SystemExit):
        bench.options(arguments)


def test_study_options_set_the_accuracy():
    assert bench.options([]).accuracy == bench.Accuracy(5e-9, 20, 0.25, 50e-12)
    chosen = bench.options(["--step", "2.5", "--trtol", "1", "--top-trtol", "0.25", "--edge", "200"])
    assert chosen.accuracy == bench.Accuracy(pytest.approx(2.5e-9), 1, 0.25, pytest.approx(200e-12))


def test_script_fails_without_figures_on_an_ngspice_error(tmp_path, plain_header, cell_without_switches,
                                                          run_script):
    print("the bench on a cell with a device that ngspice does not know")
    path = cell_without_switches(tmp_path, "Xa TP LP1 LP2 nosuchcell\nXb TN LN1 LN2 nosuchcell")
    code, printed, stderr = run_script(tmp_path, path, plain_header)
    assert code != 0
    assert "nosuchcell" in stderr.lower()
    assert printed == {}


def test_script_fails_without_figures_on_a_missing_input_level(tmp_path, plain_header, schematic, run_script):
    code, printed, stderr = run_script(tmp_path, schematic, plain_header, SIGNOFF_INPUT_DBFS=None)
    assert code != 0
    assert "SIGNOFF_INPUT_DBFS is not set" in stderr
    assert printed == {}
