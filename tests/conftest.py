import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, ROOT)


@pytest.fixture
def ngspice(tmp_path):
    """Run a deck from tests/cases in a fresh folder and return its log."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")

    def run(name):
        # Point the deck's includes at this checkout
        text = open(os.path.join(CASES, name)).read().replace("@ROOT@", ROOT)
        (tmp_path / name).write_text(text)
        result = subprocess.run(["ngspice", "-b", name], cwd=tmp_path, capture_output=True,
                                text=True, timeout=300)
        assert result.returncode == 0, result.stdout + result.stderr
        return result.stdout, tmp_path

    return run
