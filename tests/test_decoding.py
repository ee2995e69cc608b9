# Decoding and drivers of the switch bank, simulated at the netlist level
import itertools
import os
import re
import subprocess
from pathlib import Path

import pytest

from drover import kit as kitdata
from drover import netlist, structure, switchbank

REPO = Path(__file__).resolve().parent.parent
LIBRARY = kitdata.kit_root() / "libs.tech" / "combined" / "sky130.lib.spice"
VDD = 1.8
HOLD = 20e-9
EDGE = 50e-12


def expected(side, bit, ladder_bits, sample, up, down):
    """The state that the port table gives a plate for one input combination."""
    if bit is None:
        return "IN" if sample else "CM"
    if bit >= ladder_bits and sample:
        return "IN"
    if sample:
        return "CM"
    to_refp, to_refn = (up, down) if side == "P" else (down, up)
    if to_refp and not to_refn:
        return "RP"
    if to_refn and not to_refp:
        return "RN"
    return "CM"


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    """One transient through every combination of SAMPLE, UP[k] and DN[k], for a sampled bit, a ladder bit and the
    input unit of both halves; returns the gate levels at the end of each combination."""
    array = structure.build_array(structure.load_design(REPO / "tests" / "cases" / "design_plain.toml"))
    bank = switchbank.build_bank(array)
    sampled_bit, ladder_bit = array.weighted_bits - 1, array.ladder_bits - 1
    plates = [plate for plate in bank.plates if plate.bit in (sampled_bit, ladder_bit, None)]
    folder = tmp_path_factory.mktemp("decoding")

    # Walk the combinations in an order that also crosses every edge of SAMPLE
    combinations = list(itertools.product((1, 0), (0, 1), (0, 1)))
    sources = {"SAMPLE": [], "UP": [], "DN": []}
    for sample, up, down in combinations:
        sources["SAMPLE"].append(sample)
        sources["UP"].append(up)
        sources["DN"].append(down)

    def pwl(levels):
        points = [(0.0, levels[0] * VDD)]
        for index in range(1, len(levels)):
            if levels[index] != levels[index - 1]:
                points += [(index * HOLD, levels[index - 1] * VDD), (index * HOLD + EDGE, levels[index] * VDD)]
        return "PWL(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"

    lines = ["* decoding test", f".lib {LIBRARY} tt", ".temp 27"]
    for gate in bank.sample_gates:
        lines += [netlist.device_line(device) for device in gate.devices()]
    for plate in plates:
        lines += [netlist.device_line(device) for device in plate.devices()]
    lines += [f"Vdd VDDD 0 {VDD}", "Vss VSS 0 0", f"Vrefp VREFP 0 {VDD}", "Vrefn VREFN 0 0", f"Vcm VCM 0 {VDD / 2}",
              f"Vinp VINP 0 {VDD / 2}", f"Vinn VINN 0 {VDD / 2}", f"Vsample SAMPLE 0 {pwl(sources['SAMPLE'])}"]
    for bit in (sampled_bit, ladder_bit):
        lines += [f"Vup{bit} UP[{bit}] 0 {pwl(sources['UP'])}", f"Vdn{bit} DN[{bit}] 0 {pwl(sources['DN'])}"]
    probes = []
    for plate in plates:
        for state in switchbank.plate_states(plate.bit, array.ladder_bits):
            probes.append(f"{plate.name}_G_{state}")
    lines += [f".tran 0.1n {len(combinations) * HOLD:.6g}", ".control", "run"]
    for index in range(len(combinations)):
        for probe in probes:
            lines.append(f'meas tran {probe.lower()}_{index} find v("{probe}") at={(index + 0.9) * HOLD:.6g}')
    lines += [".endc", ".end", ""]
    (folder / "decoding.sp").write_text("\n".join(lines))
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    print(f"decoding: simulating {len(combinations)} combinations of {len(plates)} plates")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "decoding.sp"], cwd=folder, env=environment, capture_output=True,
                            text=True)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log[-2000:]
    levels = {}
    for probe in probes:
        for index in range(len(combinations)):
            found = re.search(rf"^{probe.lower()}_{index}\s*=\s*(\S+)", log, re.MULTILINE | re.IGNORECASE)
            assert found, f"{probe} at combination {index} missing from the log"
            levels[(probe, index)] = float(found.group(1))
    return array, plates, combinations, levels


def test_every_combination_closes_one_switch(simulated):
    array, plates, combinations, levels = simulated
    for index, (sample, up, down) in enumerate(combinations):
        for plate in plates:
            states = switchbank.plate_states(plate.bit, array.ladder_bits)
            closed = [state for state in states if levels[(f"{plate.name}_G_{state}", index)] > VDD / 2]
            for state in states:
                level = levels[(f"{plate.name}_G_{state}", index)]
                assert level < 0.1 * VDD or level > 0.9 * VDD, f"{plate.name} {state} sits at {level:.3f} V"
            want = expected(plate.side, plate.bit, array.ladder_bits, sample, up, down)
            assert closed == [want], (f"{plate.name} with SAMPLE={sample} UP={up} DN={down}: closed {closed}, "
                                      f"want {want}")


def test_expected_states_by_hand():
    assert expected("P", 8, 2, 1, 1, 0) == "IN"
    assert expected("P", 1, 2, 1, 1, 0) == "CM"
    assert expected("P", 8, 2, 0, 1, 0) == "RP"
    assert expected("N", 8, 2, 0, 1, 0) == "RN"
    assert expected("P", 8, 2, 0, 0, 1) == "RN"
    assert expected("N", 8, 2, 0, 0, 1) == "RP"
    assert expected("P", 8, 2, 0, 1, 1) == "CM"
    assert expected("P", None, 2, 0, 1, 0) == "CM"
