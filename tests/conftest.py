# ==============================================================================
# conftest.py  shared fixtures of the komet-lna tests
# ==============================================================================

import os
import shutil
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"
NGSPICE_TIMEOUT_S = 120


@pytest.fixture
def cases():
    return CASES


@pytest.fixture
def run_ngspice(tmp_path):
    """Run a deck in batch mode in its own folder and return the log."""
    # A missing simulator fails the test, because a check that cannot run
    # must never read as a pass.
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH")

    def run(deck, spiceinit=()):
        (tmp_path / ".spiceinit").write_text("".join(f"{line}\n" for line in spiceinit))
        (tmp_path / "deck.sp").write_text(deck)
        done = subprocess.run([ngspice, "-b", "deck.sp"], cwd=tmp_path, capture_output=True,
                              text=True, timeout=NGSPICE_TIMEOUT_S)
        log = done.stdout + done.stderr
        if done.returncode != 0:
            pytest.fail(f"ngspice exited {done.returncode}\n{log}")

        # ngspice exits 0 after an error in the control section, such as a
        # wrdata of a vector that the current plot does not hold.
        errors = [line for line in log.splitlines() if line.lstrip().lower().startswith("error")]
        if errors:
            pytest.fail("ngspice reported errors\n" + "\n".join(errors))
        return log

    return run


@pytest.fixture
def pdk_library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set")
    library = Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.is_file():
        pytest.fail(f"{library} is missing")
    return library
