# ============================================================================
# conftest.py   Shared fixtures of the measurement tests
# ============================================================================

import shutil
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="session")
def rc_raw(tmp_path_factory):
    """Raw files of a 1 MHz RC low-pass, written by ngspice for this run."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH, so the raw-file tests can't run")
    folder = tmp_path_factory.mktemp("rc")
    shutil.copy(CASES / "rc.sp", folder)
    done = subprocess.run(["ngspice", "-b", "rc.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder
