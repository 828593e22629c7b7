# ------------------------------------------------------------------
# test_werp_level.py
# WERP level study of the program word line
# ------------------------------------------------------------------

import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "studies" / "werp_level.sp"
DRIVER = "Xrow     werp pgm_en 0 wwl rwl vdd 0 wl_driver"


def study(tmp_path, deck):
    config = tmp_path / "werp_level.toml"
    config.write_text(f'include = "signoff/otp16.toml"\nname = "werp_level"\n\n'
                      f'[[bench]]\nname = "werp_level"\ndeck = "{deck}"\n')
    return subprocess.run(["signoff", "sim", str(config), "werp_level", "--corner", "tt", "--schematic",
                           "--at", "vdd=5.0", "--at", "temp=27", "--out", str(tmp_path / "out"), "-j", "1"],
                          cwd=ROOT, capture_output=True, text=True, timeout=300)


def figures(output):
    lines = [line for line in output.splitlines() if line.startswith("werp_level tt temp=27.0 vdd=5.0: ")]
    assert len(lines) == 1, output
    pairs = [item.split("=") for item in lines[0].split(": ", 1)[1].split(", ")]
    return {name: float(value) for name, value in pairs}


def test_switching_level_holds_at_its_operating_point(tmp_path):
    result = study(tmp_path, DECK)
    assert result.returncode == 0, result.stdout + result.stderr
    values = figures(result.stdout)

    # The operating point at the level found by the sweep is a second
    # simulation of the same crossing, so a measure on the wrong node or
    # sweep shows there.
    assert values["wwl_at_switch_v"] == pytest.approx(2.5, abs=0.05)
    assert 1.98 < values["werp_switch_v"] < 2.5
    assert values["wwl_at_1p62_v"] < values["wwl_at_1p80_v"] < values["wwl_at_1p98_v"] < 2.5
    assert values["fuse_at_1p98_ma"] < 0.1


def test_word_line_left_open_fails(tmp_path):
    text = DECK.read_text()
    assert DRIVER in text
    broken = tmp_path / "broken.sp"
    broken.write_text(text.replace(DRIVER, DRIVER.replace(" wwl ", " wwl_open ")))
    result = study(tmp_path, broken)
    assert result.returncode != 0
    assert "werp_switch_v" not in result.stdout


def test_missing_deck_fails(tmp_path):
    result = study(tmp_path, tmp_path / "no_such_deck.sp")
    assert result.returncode != 0


@pytest.mark.parametrize("line", ["", "werp_level tt temp=27.0 vdd=5.0: werp_switch_v=x"])
def test_garbled_output_fails(line):
    with pytest.raises((AssertionError, ValueError)):
        figures(line)
