# ------------------------------------------------------------------
# test_efuse_bit_layout.py
# Cases for the bit-cell layout script
# ------------------------------------------------------------------

import re

import pytest

from layout_tools import Drawn, draw, drawn_or_stopped, edited_script, stacked_drc

CELL = "efuse_bit"
HEIGHT_UM = 12.5
COLUMNS = re.compile(r"^efuse_bit columns met4 SL ([\d.]+) VSS ([\d.]+) um, via3 SL (\d+) VSS (\d+)$", re.M)


def printed_columns(output):
    match = COLUMNS.search(output)
    assert match, output
    sl_width, vss_width, sl_cuts, vss_cuts = match.groups()
    return {"SL": (float(sl_width), int(sl_cuts)), "VSS": (float(vss_width), int(vss_cuts))}


# ------------------------------------------------------------------
# Columns
# ------------------------------------------------------------------

@pytest.mark.parametrize("fingers", [5, 11, 16])
def test_met4_covers_each_column(tmp_path, fingers):
    gds, output = draw(tmp_path, CELL, {"efuse_bit.mn1.fingers": fingers})
    assert gds, output
    printed = printed_columns(output)
    cell = Drawn(gds)
    height = round(HEIGHT_UM * cell.um)

    for net, (width, count) in printed.items():
        pin = cell.pin(net, "met3")
        column = cell.rail(pin, 0, height)
        assert (column.bottom, column.top) == (0, height)
        assert (pin.left, pin.right) == (column.left, column.right)
        assert column.width() == round(width * cell.um)

        met4 = cell.met4_over(column)
        assert len(met4) == 1 and met4[0].is_box()
        assert met4[0].bbox() == column

        cuts = cell.cuts("via3", column)
        assert len(cuts) == count
        assert min(cut.bottom for cut in cuts) >= 0.1 * cell.um
        assert max(cut.top for cut in cuts) <= height - 0.1 * cell.um

    assert len(cell.region("via3")) == sum(count for _, count in printed.values())


# Three cells at the pitch of the column, and 0.05 um closer, where the
# rails overlap and DRC must find errors.
@pytest.mark.parametrize("fingers", [5, 11, 16])
@pytest.mark.parametrize("pitch, clean", [(HEIGHT_UM, True), (HEIGHT_UM - 0.05, False)])
def test_cells_abut_in_a_column(tmp_path, fingers, pitch, clean):
    gds, output = draw(tmp_path, CELL, {"efuse_bit.mn1.fingers": fingers})
    assert gds, output
    errors = stacked_drc(tmp_path, gds, CELL, pitch)
    assert (errors == 0) == clean, errors


# ------------------------------------------------------------------
# Via3 limit
# ------------------------------------------------------------------

# 248 SL cuts at 11 fingers and 217 VSS cuts at 5 fingers, where the
# VSS column is the narrower one, against 25 mA.
@pytest.mark.parametrize("fingers, via3_ma, says", [
    (11, "0.1008", "the SL column carries 25.0 mA, above the 24.998 mA of its 248 via3 cuts"),
    (11, "0.1009", None),
    (5, "0.1152", "the VSS column carries 25.0 mA, above the 24.998 mA of its 217 via3 cuts"),
    (5, "0.1153", None),
])
def test_via3_limit(tmp_path, fingers, via3_ma, says):
    script = edited_script(tmp_path, CELL, "via3_ma", via3_ma)
    drawn_or_stopped(tmp_path, CELL, says, {"efuse_bit.mn1.fingers": fingers}, script=script)


# ------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------

@pytest.mark.parametrize("fingers", [4, 17])
def test_fingers_past_the_limits_stop(tmp_path, fingers):
    edits = {"efuse_bit.mn1.fingers": fingers}
    _, output = drawn_or_stopped(tmp_path, CELL, "but the floorplan takes 5 to 16", edits)
    assert f"mn1 has {fingers} fingers in " in output


@pytest.mark.parametrize("key, value, says", [
    ("efuse_bit.mn1.fingers", "11.0", "mn1 has '11.0' fingers in "),
    ("efuse_bit.mn1.fingers", "eleven", "mn1 has 'eleven' fingers in "),
    ("efuse_bit.mn1.w", "12.0", "mn1_w is 12.0 in "),
    ("efuse_bit.fuse.l", None, "can't read \"sizes(efuse_bit.fuse.l)\""),
])
def test_garbled_sizes_stop(tmp_path, key, value, says):
    drawn_or_stopped(tmp_path, CELL, says, {key: value})


def test_missing_sizes_file_stops(tmp_path):
    drawn_or_stopped(tmp_path, CELL, "no sizes file", sizes=False)
