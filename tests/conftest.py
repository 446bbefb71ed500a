# ============================================================================
# conftest.py   Shared fixtures of the measurement tests
# ============================================================================

import shutil
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"


def run_case(tmp_path_factory, name):
    """Folder of a deck from tests/cases, run by ngspice for this test run."""
    if shutil.which("ngspice") is None:
        pytest.fail(f"ngspice is not on the PATH, so the tests on {name}.sp can't run")
    folder = tmp_path_factory.mktemp(name)
    shutil.copy(CASES / f"{name}.sp", folder)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder


@pytest.fixture(scope="session")
def rc_raw(tmp_path_factory):
    """Raw files of a 1 MHz RC low-pass."""
    return run_case(tmp_path_factory, "rc")


@pytest.fixture(scope="session")
def isolation_raw(tmp_path_factory):
    """Raw file of synthetic comparator votes, two of them wrong."""
    return run_case(tmp_path_factory, "isolation")
