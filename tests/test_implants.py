# Implant check tests
import importlib.util
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from drover import devices, kit

REPO = Path(__file__).resolve().parent.parent
SCRIPT = REPO / "rules" / "implants.py"

spec = importlib.util.spec_from_file_location("implants", SCRIPT)
implants = importlib.util.module_from_spec(spec)
spec.loader.exec_module(implants)

E = implants.ENCLOSURE_UM
STEP = 0.005                        # one step of the kit's manufacturing grid


@pytest.fixture(scope="module")
def layers():
    return devices.read_layers(kit.load())


def write(path, layers, shapes, cell_name="cell"):
    """A one-cell GDS of (layer key, x1, y1, x2, y2) boxes in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(cell_name)
    for key, x1, y1, x2, y2 in shapes:
        cell.shapes(layout.layer(*layers[key])).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path


def around(key, x1, y1, x2, y2, left=E, bottom=E, right=E, top=E):
    return (key, round(x1 - left, 3), round(y1 - bottom, 3), round(x2 + right, 3), round(y2 + top, 3))


def ptap(**margins):
    """A p tap of 3 x 0.28 um in its psdm, enclosed by E or by the given margins."""
    return [("tap", 0, 0, 3, 0.28), around("psdm", 0, 0, 3, 0.28, **margins)]


def ndiff(**margins):
    """An n diffusion of 2 x 1 um, 1 um above the tap, in its nsdm."""
    return [("diff", 0, 1.28, 2, 2.28), around("nsdm", 0, 1.28, 2, 2.28, **margins)]


def findings(tmp_path, layers, shapes):
    found, errors = implants.check_file(write(tmp_path / "cell.gds", layers, shapes), layers)
    print("\n".join(found + errors))
    assert not errors
    return found


def test_enclosure_of_the_rule_passes(tmp_path, layers):
    assert findings(tmp_path, layers, ptap() + ndiff()) == []


@pytest.mark.parametrize("side", ["left", "bottom", "right", "top"])
def test_psdm_one_grid_step_short_fails(tmp_path, layers, side):
    found = findings(tmp_path, layers, ptap(**{side: round(E - STEP, 3)}) + ndiff())
    assert len(found) == 1 and "psd.5a: psdm encloses diffusion or tap by under 0.125 um in 1 place," in found[0]


@pytest.mark.parametrize("side", ["left", "top"])
def test_nsdm_one_grid_step_short_fails(tmp_path, layers, side):
    found = findings(tmp_path, layers, ptap() + ndiff(**{side: round(E - STEP, 3)}))
    assert len(found) == 1 and "nsd.5a: nsdm encloses diffusion or tap by under 0.125 um in 1 place," in found[0]


def test_psdm_flush_with_the_tap_ends_fails_at_both(tmp_path, layers):
    found = findings(tmp_path, layers, ptap(left=0, right=0) + ndiff())
    assert len(found) == 1 and "in 2 places" in found[0]
    assert "(-0.06" in found[0] and "(3.062, 0.140)" in found[0]


def test_butting_edge_needs_no_enclosure(tmp_path, layers):
    # A p tap butting on the right end of an n diffusion, each implant stopping at the shared edge
    shapes = [("diff", 0, 0, 2, 0.5), around("nsdm", 0, 0, 2, 0.5, right=0),
              ("tap", 2, 0, 3, 0.5), around("psdm", 2, 0, 3, 0.5, left=0)]
    assert findings(tmp_path, layers, shapes) == []


def test_diffusion_past_its_implant_fails(tmp_path, layers):
    # The same diffusion with no tap beside it: its end past the nsdm butts on nothing
    shapes = [("diff", 0, 0, 3, 0.5), around("nsdm", 0, 0, 2, 0.5, right=0)]
    found = findings(tmp_path, layers, shapes)
    assert any("under neither psdm nor nsdm" in line for line in found)
    assert any("nsd.5a: nsdm encloses diffusion or tap by under 0.125 um in 1 place," in line for line in found)


def test_diffusion_under_both_implants_fails(tmp_path, layers):
    found = findings(tmp_path, layers, ptap() + ndiff() + [around("psdm", 0, 1.28, 2, 2.28)])
    assert any("under both psdm and nsdm" in line for line in found)


def run(*arguments):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True,
                            timeout=60)
    print(result.stdout, result.stderr)
    return result


def test_script_clean_and_failing_exit_codes(tmp_path, layers):
    clean = write(tmp_path / "clean.gds", layers, ptap() + ndiff())
    bad = write(tmp_path / "bad.gds", layers, ptap(right=0) + ndiff())
    assert run(clean).returncode == 0
    result = run(clean, bad)
    assert result.returncode == 1
    assert f"{bad}: fail, 1 findings, 0 errors" in result.stdout


@pytest.mark.parametrize("case", ["missing", "garbled", "truncated", "no cells", "no diffusion"])
def test_unusable_input_exits_2(tmp_path, layers, case):
    gds = write(tmp_path / "cell.gds", layers, [("met1", 0, 0, 1, 1)] if case == "no diffusion" else ptap())
    if case == "missing":
        gds = tmp_path / "absent.gds"
    if case == "garbled":
        gds.write_bytes(b"not a stream file\n" * 20)
    if case == "truncated":
        gds.write_bytes(gds.read_bytes()[:len(gds.read_bytes()) // 2])
    if case == "no cells":
        db.Layout().write(str(gds))
    assert implants.main([str(gds)]) == 2


def test_built_cell_is_clean(built_cell, layers):
    found, errors = implants.check_file(built_cell, layers)
    assert (found, errors) == ([], [])
