# Planted fault patches
import subprocess
import tomllib
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parent.parent
with open(REPO / "signoff" / "sar10.toml", "rb") as handle:
    FAULTS = tomllib.load(handle).get("fault", [])


def test_every_patch_in_the_folder_has_a_fault_entry():
    listed = {Path(fault["patch"]).name for fault in FAULTS}
    assert listed == {path.name for path in (REPO / "tests" / "faults").glob("*.patch")}


@pytest.mark.parametrize("fault", FAULTS, ids=[fault["name"] for fault in FAULTS])
def test_patch_says_it_is_a_deliberate_bug_and_applies(fault):
    patch = REPO / fault["patch"]
    print(f"dry-running {patch.name}")
    assert patch.read_text().splitlines()[0].startswith("Deliberate test bug")
    result = subprocess.run(["patch", "-p1", "--dry-run", "-F0", "-i", str(patch)], cwd=REPO,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
