import shutil
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def ngspice(tmp_path):
    """Run a deck from tests/cases in a fresh folder and return that folder."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, so the measurement can't be checked")

    def run(name):
        deck = tmp_path / name
        deck.write_text((CASES / name).read_text())
        done = subprocess.run(["ngspice", "-b", name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
        assert done.returncode == 0, done.stdout + done.stderr
        return tmp_path

    return run
