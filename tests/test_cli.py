# ------------------------------------------------------------------
# test_cli.py
# The wakes command line
# ------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

from wakes import cli

ROOT = Path(__file__).resolve().parent.parent


def wakes(*args):
    return subprocess.run([sys.executable, "-m", "wakes.cli", *args], capture_output=True,
                          text=True, cwd=ROOT)


def test_help_lists_every_command():
    result = wakes("--help")
    assert result.returncode == 0
    for name in cli.COMMANDS:
        assert f"  {name}" in result.stdout


@pytest.mark.parametrize("name", list(cli.COMMANDS))
def test_each_command_has_help(name):
    result = wakes(name, "--help")
    assert result.returncode == 0, result.stderr
    assert f"wakes {name}" in result.stdout


def test_no_command_and_unknown_command_fail():
    assert wakes().returncode == 2
    result = wakes("bogus")
    assert result.returncode == 2 and "invalid choice" in result.stderr


def test_failure_of_a_command_is_the_exit_status(tmp_path):
    result = wakes("lut", "--out", str(tmp_path / "lut"), "--kit", "nokit", "--corners", "tt")
    assert result.returncode == 1 and "LUT FAIL" in result.stdout
