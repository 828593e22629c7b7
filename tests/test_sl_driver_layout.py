# ------------------------------------------------------------------
# test_sl_driver_layout.py
# Cases for the source-line driver layout script
# ------------------------------------------------------------------

import re

import klayout.db as kdb
import pytest

from layout_tools import Drawn, draw, drawn_or_stopped, edited_script

CELL = "sl_driver"
CUTS = re.compile(r"cuts per strip VDD mcon (\d+) via (\d+) via2 (\d+) SL mcon (\d+) via (\d+) via2 (\d+),")
ROWS = re.compile(r"^sl_driver size [\d.]+ x ([\d.]+) um, MP (\d+) fingers in rows of ([\d, ]+)$", re.M)
STRAPS = re.compile(r"^sl_driver straps met4 SL ([\d.]+) VSS ([\d.]+) um, via3 SL (\d+) VSS (\d+)$", re.M)


def strip_cuts(gds):
    """Cut counts over every 10 um MP strip, grouped by net (even strips VDD)."""
    cell = Drawn(gds)
    well = cell.region("nwell")
    cuts = [cell.region(layer) for layer in ("mcon", "via", "via2")]
    strips = [shape.bbox() for shape in cell.region("met1").merged().each()
              if abs(shape.bbox().height() - 10000) < 50 and shape.bbox().width() < 400]
    strips = [box for box in strips if not well.interacting(kdb.Region(box)).is_empty()]

    counts = {"VDD": set(), "SL": set()}
    for row in sorted({box.bottom for box in strips}):
        in_row = sorted((box for box in strips if box.bottom == row), key=lambda box: box.left)
        for index, box in enumerate(in_row):
            area = kdb.Region(box.enlarged(150, 100))
            counts["SL" if index % 2 else "VDD"].add(tuple((layer & area).count() for layer in cuts))
    return counts, len(strips)


# ------------------------------------------------------------------
# Finger counts of MP
# ------------------------------------------------------------------

@pytest.mark.parametrize("fingers", [18, 240])
def test_fingers_at_the_limits_are_drawn(tmp_path, fingers):
    gds, output = draw(tmp_path, CELL, {"sl_driver.mp.fingers": fingers})
    assert gds, output
    match = ROWS.search(output)
    assert match, output
    rows = [int(value) for value in match.group(3).split(",")]
    assert int(match.group(2)) == fingers and sum(rows) == fingers
    assert max(rows) <= 30 and max(rows) - min(rows) <= 1
    assert strip_cuts(gds)[1] == fingers + len(rows)


@pytest.mark.parametrize("fingers", [17, 241])
def test_fingers_past_the_limits_stop(tmp_path, fingers):
    gds, output = draw(tmp_path, CELL, {"sl_driver.mp.fingers": fingers})
    assert gds is None
    assert f"mp_fingers is {fingers} in " in output
    assert "drawn for 18 to 240 only" in output


# ------------------------------------------------------------------
# Other sizes
# ------------------------------------------------------------------

@pytest.mark.parametrize("key, value, says", [
    ("sl_driver.mp.w", "8.0", "mp_w is 8.0 in "),
    ("sl_driver.mn.l", "0.6", "mn_l is 0.6 in "),
    ("sl_driver.mn.fingers", "9", "mn_fingers is 9 in "),
    ("sl_driver.mpb3.fingers", "3", "mpb3_fingers is 3 in "),
    ("sl_driver.mnb1.w", "0.99", "mnb1_w is 0.99 in "),
    ("sl_driver.mpb3.w", "20.5", "mpb3_w is 20.5 in "),
])
def test_undrawn_size_stops(tmp_path, key, value, says):
    gds, output = draw(tmp_path, CELL, {key: value})
    assert gds is None
    assert says in output


@pytest.mark.parametrize("key, value", [("sl_driver.mn.fingers", "8"), ("sl_driver.mpb3.w", "20.0")])
def test_size_at_the_limit_is_drawn(tmp_path, key, value):
    gds, output = draw(tmp_path, CELL, {key: value})
    assert gds, output


@pytest.mark.parametrize("key, value, says", [
    ("sl_driver.mp.fingers", "5x9", "sl_driver.mp.fingers is '5x9' in "),
    ("sl_driver.mp.fingers", "59.0", "not a whole number"),
    ("sl_driver.mn.w", "ten", "sl_driver.mn.w is 'ten' in "),
    ("sl_driver.mpb2.l", None, "sl_driver.mpb2.l is missing from "),
])
def test_garbled_sizes_stop(tmp_path, key, value, says):
    drawn_or_stopped(tmp_path, CELL, says, {key: value})


def test_missing_sizes_file_stops(tmp_path):
    drawn_or_stopped(tmp_path, CELL, "no sizes file", sizes=False)


# ------------------------------------------------------------------
# Cut counts
# ------------------------------------------------------------------

def test_printed_cuts_hold_on_every_strip(tmp_path):
    gds, output = draw(tmp_path, CELL)
    assert gds, output
    match = CUTS.search(output)
    assert match, output
    printed = [int(value) for value in match.groups()]
    counts, strips = strip_cuts(gds)
    assert strips > 0
    assert counts == {"VDD": {tuple(printed[:3])}, "SL": {tuple(printed[3:])}}


# With 31 vias on a strip of 0.746 mA (59 fingers at 22 mA), 0.024 mA a
# via is just too little and 0.025 mA just enough.
@pytest.mark.parametrize("via_ma, drawn", [("0.024", False), ("0.025", True)])
def test_cut_limit(tmp_path, via_ma, drawn):
    script = edited_script(tmp_path, CELL, "via_ma", via_ma)
    gds, output = draw(tmp_path, CELL, {"sl_driver.mp.fingers": 59}, script=script)
    assert bool(gds) == drawn, output
    if not drawn:
        assert "an inner VDD strip carries 0.746 mA, above the 0.744 mA of its 31 via cuts" in output


# ------------------------------------------------------------------
# met4 straps
# ------------------------------------------------------------------

@pytest.mark.parametrize("fingers", [18, 74, 240])
def test_met4_covers_the_straps(tmp_path, fingers):
    gds, output = draw(tmp_path, CELL, {"sl_driver.mp.fingers": fingers})
    assert gds, output
    height, straps = ROWS.search(output), STRAPS.search(output)
    assert height and straps, output
    cell = Drawn(gds)
    top = round(float(height.group(1)) * cell.um)
    sl_width, vss_width, sl_cuts, vss_cuts = straps.groups()

    total = 0
    for net, width, count, bottom in [("SL", sl_width, sl_cuts, None), ("VSS", vss_width, vss_cuts, 0)]:
        pin = cell.pin(net, "met3")
        strap = cell.rail(pin, 0, top)
        assert strap.top == top and pin.top == top
        assert (pin.left, pin.right) == (strap.left, strap.right)
        assert strap.width() == round(float(width) * cell.um)
        if bottom is not None:
            assert strap.bottom == bottom and pin.bottom == bottom

        met4 = cell.met4_over(strap)
        assert len(met4) == 1 and met4[0].is_box()
        assert met4[0].bbox() == strap

        cuts = cell.cuts("via3", strap)
        assert len(cuts) == int(count)
        assert max(cut.top for cut in cuts) <= top - 0.1 * cell.um
        total += len(cuts)

    assert len(cell.region("via3")) == total


# 1659 SL and 1336 VSS cuts at 74 fingers, 455 SL and 776 VSS cuts at
# 18 fingers, against 25 mA.
@pytest.mark.parametrize("fingers, via3_ma, says", [
    (74, "0.0187", "the VSS strap carries 25.0 mA, above the 24.983 mA of its 1336 via3 cuts"),
    (74, "0.0188", None),
    (18, "0.0549", "the SL strap carries 25.0 mA, above the 24.979 mA of its 455 via3 cuts"),
    (18, "0.0550", None),
])
def test_via3_limit(tmp_path, fingers, via3_ma, says):
    script = edited_script(tmp_path, CELL, "via3_ma", via3_ma)
    drawn_or_stopped(tmp_path, CELL, says, {"sl_driver.mp.fingers": fingers}, script=script)
