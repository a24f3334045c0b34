import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "python"))
CASES = ROOT / "tests" / "cases"


@pytest.fixture(scope="session")
def rc_raw_files(tmp_path_factory):
    """Raw files that ngspice writes for the RC lowpass case."""
    folder = tmp_path_factory.mktemp("rc")
    deck = folder / "rc_lowpass.sp"
    deck.write_text((CASES / "rc_lowpass.sp").read_text())
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder
