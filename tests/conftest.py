import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))


@pytest.fixture(scope="session")
def rc_raw_files(tmp_path_factory):
    # A missing ngspice must fail the raw tests, never skip them.
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"

    folder = tmp_path_factory.mktemp("rc_step")
    result = subprocess.run([ngspice, "-b", str(CASES / "rc_step.sp")], cwd=folder,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr

    files = {"binary": folder / "rc_binary.raw", "ascii": folder / "rc_ascii.raw"}
    for path in files.values():
        assert path.is_file(), f"ngspice wrote no {path.name}"
    return files
