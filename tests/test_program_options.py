# ------------------------------------------------------------------
# test_program_options.py
# Area of the ways to the far-bit margin
# ------------------------------------------------------------------

import pytest

from wakes import program_options
from wakes.program_options import OptionError

DRAWN = (23.03, 12.5, 37.76, 67.07, 74)


def test_layout_area_by_hand():
    # five more fingers of 0.79 um in 16 cells, and a fourth MP row of 14 um
    column = 16 * (23.03 + 5 * 0.79) * 12.5
    driver = 37.76 * (67.07 + 14.0)
    assert program_options.layout_area(DRAWN, 11, 16, 95, 0.0) == pytest.approx(column + driver)


def test_wider_column_and_fewer_rows():
    column = 16 * (23.03 + 2.12) * 12.5
    driver = 37.76 * (67.07 - 14.0)
    assert program_options.layout_area(DRAWN, 11, 11, 60, 2.12) == pytest.approx(column + driver)


@pytest.mark.parametrize("fingers, rows", [(30, 1), (31, 2), (90, 3), (91, 4)])
def test_rows_of_thirty(fingers, rows):
    assert program_options.rows_of(fingers) == rows


def logs(tmp_path, cell="efuse_bit cell 23.030 x 12.500 um",
         driver="sl_driver size 37.76 x 67.07 um, MP 74 fingers in rows of 25, 25, 24"):
    (tmp_path / "efuse_bit.log").write_text(f"Loading\n{cell}\n")
    (tmp_path / "sl_driver.log").write_text(f"Loading\n{driver}\n")
    return tmp_path


def test_drawn_sizes_from_the_logs(tmp_path):
    assert program_options.drawn_sizes(logs(tmp_path)) == DRAWN


@pytest.mark.parametrize("cell, driver", [
    ("efuse_bit cell 23.030 x um", "sl_driver size 37.76 x 67.07 um, MP 74 fingers"),
    ("efuse_bit cell 23.030 x 12.500 um\nefuse_bit cell 23.030 x 12.500 um",
     "sl_driver size 37.76 x 67.07 um, MP 74 fingers"),
    ("efuse_bit cell 23.030 x 12.500 um", "")])
def test_garbled_logs_fail(tmp_path, cell, driver):
    with pytest.raises(OptionError, match="no single size line"):
        program_options.drawn_sizes(logs(tmp_path, cell, driver))


def test_missing_logs_fail(tmp_path, capsys):
    with pytest.raises(OptionError, match="efuse_bit.log"):
        program_options.drawn_sizes(tmp_path)
    assert program_options.main(["--layout", str(tmp_path)]) == 1
    assert "PROGRAM-OPTIONS FAIL" in capsys.readouterr().out
