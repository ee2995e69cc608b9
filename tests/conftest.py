# Shared test setup
import fcntl
import os
import re
import subprocess
import sys
import uuid
from pathlib import Path

import pytest

from drover import netlist, structure, switchbank

REPO = Path(__file__).resolve().parent.parent
PENDING = REPO / "signoff" / "pending"
PREFIX = "drover:miss:"
FIGURE = re.compile(r"^(\w+) = (\S+)$")
BUILD = REPO / "build"
BUILT_CELL = BUILD / "gds" / "sar10_cdac.gds"

# Hold every ngspice run of the tests to one thread, those that signoff starts included
os.environ["OMP_NUM_THREADS"] = "1"

# Name the run, which pytest-xdist shares with every worker it starts
RUN = os.environ.get("PYTEST_XDIST_TESTRUNUID") or uuid.uuid4().hex


def listed_misses(path=PENDING):
    """Test names listed as drover:miss:NAME in signoff/pending, with their reasons."""
    found = {}
    for line in Path(path).read_text().splitlines():
        words = line.split(maxsplit=1)
        if words and words[0].startswith(PREFIX):
            found[words[0][len(PREFIX):]] = words[1] if len(words) > 1 else ""
    return found


def pytest_collection_modifyitems(config, items):
    # Mark every listed miss as an expected failure, which fails the run again once it passes
    misses = listed_misses()
    for item in items:
        name = getattr(item, "originalname", None) or item.name
        if name in misses:
            item.add_marker(pytest.mark.xfail(reason=f"listed miss: {misses[name]}", strict=True))

    # Start the tests of the built cell first, the weights test ahead of them, because it alone takes most of a
    # parallel run
    items.sort(key=lambda item: ("built_cell" not in getattr(item, "fixturenames", ()),
                                 item.name != "test_built_cell_meets_the_predicted_weights"))


# Built cell

@pytest.fixture(scope="session")
def built_cell():
    """The cell as drover build writes it into build/, built once a test run.

    Every worker takes the same lock, so that none reads the cell while another writes it. A stamp with the
    run's name tells the later workers that the cell is current.
    """
    BUILD.mkdir(exist_ok=True)
    stamp = BUILD / "pytest-cell.run"
    with open(BUILD / "pytest-cell.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if not BUILT_CELL.is_file() or not stamp.is_file() or stamp.read_text() != RUN:
            print("building the cell")
            subprocess.run([sys.executable, "-m", "drover.cli", "build"], cwd=REPO, check=True)
            stamp.write_text(RUN)
    return BUILT_CELL


# Bench inputs

@pytest.fixture
def plain_header(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text("* header without models\n.temp 27\n.param vdd=1.8\n")
    return path


@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    path = tmp_path_factory.mktemp("schematic") / "sar10_cdac.spice"
    netlist.write_cdac(structure.build_array(), path)
    return path


@pytest.fixture
def cell_without_switches():
    """Writes a sar10_cdac with the cell's ports around the given body."""
    def write(folder, body):
        ports = " ".join(switchbank.PORTS)
        path = folder / "cell.spice"
        path.write_text(f".subckt sar10_cdac {ports}\n{body}\n.ends sar10_cdac\n")
        return path
    return write


# Bench script

@pytest.fixture(scope="module")
def run_script(request):
    """Runs the test module's SCRIPT as signoff starts it, with the SIGNOFF_ variables of the module's
    environment(folder, netlist, header, **changes). Gives the exit code, the printed figures and stderr."""
    script = request.module.SCRIPT
    environment = request.module.environment

    def run(folder, netlist_path, header, *arguments, **changes):
        env = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
        env.update(environment(folder, netlist_path, header, **changes))
        result = subprocess.run([sys.executable, script, *arguments], cwd=REPO, env=env, capture_output=True,
                                text=True)
        print(result.stdout + result.stderr)
        printed = {}
        for line in result.stdout.splitlines():
            match = FIGURE.match(line)
            if match:
                printed[match.group(1)] = float(match.group(2))
        return result.returncode, printed, result.stderr
    return run
