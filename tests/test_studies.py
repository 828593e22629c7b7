# ------------------------------------------------------------------
# test_studies.py
# Verdict of the crossings study on the access bench
# ------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
ACCESS = (Path(__file__).parent / "cases" / "crossings" / "access_ss_res_low.txt").read_text()
PEAK = "row peak_current, met on the schematic: 0.212451 mA (at most 1)"
ACCESS_TIME = "row access_time, not measured: 4 of 4 runs gave no value"


def study(tmp_path, output, code):
    """make study-crossings at one crossing, with a signoff that runs nothing and
    prints output for the access bench."""
    folder = tmp_path / "bin"
    folder.mkdir()
    fake = folder / "signoff"
    fake.write_text(f"#!{sys.executable}\nimport sys\n"
                    f"if sys.argv[3] == 'access':\n"
                    f"    sys.stdout.write({output!r})\n"
                    f"    sys.exit({code})\n")
    fake.chmod(0o755)
    environment = dict(os.environ, PATH=f"{folder}{os.pathsep}{os.environ['PATH']}")
    prerequisites = [flag for target in ("netlists", "layout", "rtl", ".venv/installed")
                     for flag in ("-o", target)]
    return subprocess.run(["make", "-s", *prerequisites, "study-crossings", "CROSSINGS=ss_res_low",
                           f"ACCESS_STUDY={tmp_path / 'access.txt'}"],
                          cwd=ROOT, env=environment, capture_output=True, text=True)


def test_recorded_access_run_passes(tmp_path):
    assert PEAK in ACCESS and ACCESS_TIME in ACCESS
    result = study(tmp_path, ACCESS, 1)
    assert result.returncode == 0, result.stdout + result.stderr


def test_access_run_that_exits_0_passes(tmp_path):
    assert study(tmp_path, ACCESS, 0).returncode == 0


CASES = {
    "crashed": (ACCESS.replace(PEAK, "row peak_current, not measured: 4 of 4 runs gave no value"), 1,
                "access bench missed a row"),
    "missed": (ACCESS.replace(PEAK, "row peak_current, missed on the schematic: 1.2 mA (at most 1)"), 1,
               "access bench missed a row"),
    "no_access_time": (ACCESS.replace(ACCESS_TIME, "row access_time, missed"), 1,
                       "access bench failed"),
    "short": (ACCESS.replace("4 values from", "3 values from"), 0, "no peak current at every condition"),
    "empty": ("", 1, "access bench failed"),
}


@pytest.mark.parametrize("name", CASES)
def test_access_run_faults(tmp_path, name):
    output, code, says = CASES[name]
    result = study(tmp_path, output, code)
    assert result.returncode != 0
    assert says in result.stdout
