# ------------------------------------------------------------------
# test_sl_driver_layout.py
# Cases for the source-line driver layout script
# ------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from pathlib import Path

import klayout.db as kdb
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "sl_driver.tcl"
SIZES = ROOT / "build" / "layout" / "otp16_sizes.tcl"
MAGICRC = Path(os.environ.get("PDK_ROOT", "/missing")) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"

CUTS = re.compile(r"cuts per strip VDD mcon (\d+) via (\d+) via2 (\d+) SL mcon (\d+) via (\d+) via2 (\d+),")
ROWS = re.compile(r"^sl_driver size [\d.]+ x [\d.]+ um, MP (\d+) fingers in rows of ([\d, ]+)$", re.M)


def draw(folder, edits=None, script=SCRIPT, sizes=True):
    """Runs the script on the built sizes with edits (None deletes a key)."""
    if sizes:
        text = SIZES.read_text()
        for key, value in (edits or {}).items():
            line = rf"^set sizes\({re.escape(key)}\)\s+\S+\n"
            new = "" if value is None else f"set sizes({key}) {value}\n"
            text, count = re.subn(line, new, text, flags=re.M)
            assert count == 1, key
        (folder / "otp16_sizes.tcl").write_text(text)
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(script)],
                            cwd=folder, env={**os.environ, "LAYOUT_OUT": str(folder)},
                            stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=300)
    gds = folder / "sl_driver.gds"
    return (gds if gds.exists() else None), result.stdout + result.stderr


def strip_cuts(gds):
    """Cut counts over every 10 um MP strip, grouped by net (even strips VDD)."""
    layout = kdb.Layout()
    layout.read(str(gds))
    top = layout.top_cell()

    def region(layer, datatype):
        return kdb.Region(top.begin_shapes_rec(layout.layer(layer, datatype)))

    well = region(64, 20)
    cuts = [region(67, 44), region(68, 44), region(69, 44)]
    strips = [shape.bbox() for shape in region(68, 20).merged().each()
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
    gds, output = draw(tmp_path, {"sl_driver.mp.fingers": fingers})
    assert gds, output
    match = ROWS.search(output)
    assert match, output
    rows = [int(value) for value in match.group(2).split(",")]
    assert int(match.group(1)) == fingers and sum(rows) == fingers
    assert max(rows) <= 30 and max(rows) - min(rows) <= 1
    assert strip_cuts(gds)[1] == fingers + len(rows)


@pytest.mark.parametrize("fingers", [17, 241])
def test_fingers_past_the_limits_stop(tmp_path, fingers):
    gds, output = draw(tmp_path, {"sl_driver.mp.fingers": fingers})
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
    gds, output = draw(tmp_path, {key: value})
    assert gds is None
    assert says in output


@pytest.mark.parametrize("key, value", [("sl_driver.mn.fingers", "8"), ("sl_driver.mpb3.w", "20.0")])
def test_size_at_the_limit_is_drawn(tmp_path, key, value):
    gds, output = draw(tmp_path, {key: value})
    assert gds, output


@pytest.mark.parametrize("key, value, says", [
    ("sl_driver.mp.fingers", "5x9", "sl_driver.mp.fingers is '5x9' in "),
    ("sl_driver.mp.fingers", "59.0", "not a whole number"),
    ("sl_driver.mn.w", "ten", "sl_driver.mn.w is 'ten' in "),
    ("sl_driver.mpb2.l", None, "sl_driver.mpb2.l is missing from "),
])
def test_garbled_sizes_stop(tmp_path, key, value, says):
    gds, output = draw(tmp_path, {key: value})
    assert gds is None
    assert says in output


def test_missing_sizes_file_stops(tmp_path):
    gds, output = draw(tmp_path, sizes=False)
    assert gds is None
    assert "no sizes file" in output


# ------------------------------------------------------------------
# Cut counts
# ------------------------------------------------------------------

def test_printed_cuts_hold_on_every_strip(tmp_path):
    gds, output = draw(tmp_path)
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
    script_folder = tmp_path / "layout"
    script_folder.mkdir()
    shutil.copy(SCRIPT.parent / "common.tcl", script_folder)
    text, count = re.subn(r"^set via_ma\s+\S+$", f"set via_ma {via_ma}", SCRIPT.read_text(), flags=re.M)
    assert count == 1
    script = script_folder / SCRIPT.name
    script.write_text(text)

    gds, output = draw(tmp_path, {"sl_driver.mp.fingers": 59}, script=script)
    assert bool(gds) == drawn, output
    if not drawn:
        assert "an inner VDD strip carries 0.746 mA, above the 0.744 mA of its 31 via cuts" in output
