# ------------------------------------------------------------------
# test_program_heads.py
# Cases of the far-bit program study with heads
# ------------------------------------------------------------------

import math
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from wakes import bench, netlist, program_heads, size
from wakes.netlist import NetlistError
from wakes.program_heads import Point, StudyError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
RC_CASE = CASES / "otp16_rc.spice"
LIMITS = ROOT / "signoff" / "otp16.limits.toml"
INPUTS = ROOT / "design" / "otp16_inputs.toml"
CELL_FILES = ["efuse_bit", "wl_driver", "sl_driver", "bl_sense", "otp16"]
FAR = program_heads.FAR_BIT
HEADS, SL, VSS = 69.25, 4.5, 4.4



# ------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------

def schematic_path(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text("\n".join((ROOT / "cells" / f"{name}.spice").read_text() for name in CELL_FILES))
    return path


def saved(tmp_path, text, name="case.spice"):
    path = tmp_path / name
    path.write_text(text)
    return path


def by_name(macro):
    return {element.name: element for element in macro.elements}


def far_fingers(macro, bit=FAR):
    return [element for element in macro.elements
            if element.name[0] == "x" and element.model == netlist.PROGRAM_NMOS
            and netlist.net_of(element.nodes[1]) == f"wwl{bit}"]


@pytest.fixture(params=["schematic", "rc"])
def macro(request, tmp_path):
    path = schematic_path(tmp_path) if request.param == "schematic" else RC_CASE
    return netlist.read(path, "otp16")


# ------------------------------------------------------------------
# Netlist edit
# ------------------------------------------------------------------

def test_edit_puts_heads_and_wiring_in_series(tmp_path, macro):
    fuse = netlist.find_fuses(macro)[FAR]
    edited = program_heads.series_edit(macro, FAR, HEADS, SL, VSS)
    path = tmp_path / "edited.spice"
    program_heads.dump(edited, path)
    again = netlist.read(path, "otp16")
    elements = by_name(again)

    assert len(again.elements) == len(macro.elements) + 3
    assert elements["rfar_sl_wiring"].nodes == (fuse.sl_node, "sl__far_wiring")
    assert elements["rfar_heads"].nodes == ("sl__far_wiring", "sl__far_heads")
    assert elements["rfar_vss_wiring"].nodes == ("vss__far_return", "vss")
    assert [float(elements[name].tail[0]) for name in program_heads.RESISTORS] == [SL, HEADS, VSS]

    fuses = netlist.find_fuses(again)
    assert fuses[FAR].device == fuse.device and fuses[FAR].sl_node == "sl__far_heads"
    assert fuses[FAR].cell_node == fuse.cell_node
    assert [item.sl_node for item in fuses[:FAR]] == [item.sl_node for item in netlist.find_fuses(macro)[:FAR]]

    fingers = far_fingers(again)
    assert len(fingers) == len(far_fingers(macro)) > 1
    for finger in fingers:
        assert "vss__far_return" in (finger.nodes[0], finger.nodes[2])
        assert netlist.net_of(finger.nodes[3]) == "vss"
    assert sum("vss__far_return" in element.nodes for element in again.elements) == len(fingers) + 1
    assert all("vss__far_return" not in finger.nodes for finger in far_fingers(again, 14))


def test_edit_leaves_the_rest_unchanged(macro):
    edited = program_heads.series_edit(macro, FAR, HEADS, SL, VSS)
    touched = {netlist.find_fuses(macro)[FAR].device, *(finger.name for finger in far_fingers(macro))}
    before, after = by_name(macro), by_name(edited)
    assert all(after[name] == element for name, element in before.items() if name not in touched)


def test_halved_keeps_half_the_far_fingers(tmp_path, macro):
    drawn = len(far_fingers(macro))
    kept = (drawn + 1) // 2
    edited = program_heads.series_edit(macro, FAR, HEADS, SL, VSS, halved=True)
    assert len(far_fingers(edited)) == kept
    assert [finger.name for finger in far_fingers(edited)] == \
        [finger.name for finger in far_fingers(macro)][:kept]
    assert all(len(far_fingers(edited, bit)) == drawn for bit in range(15))
    assert len(edited.elements) == len(macro.elements) + 3 - (drawn - kept)


def test_edited_netlist_takes_the_bench_ammeters(tmp_path, macro):
    edited = program_heads.series_edit(macro, FAR, HEADS, SL, VSS)
    path = tmp_path / "edited.spice"
    program_heads.dump(edited, path)
    dut = tmp_path / "dut.spice"
    netlist.write(netlist.read(path, "otp16"), dut, {0: 200.0, FAR: 200.0})
    text = dut.read_text()
    assert re.search(rf"^vfuse{FAR} sl__far_heads fuse{FAR}_anode 0$", text, re.MULTILINE)
    assert re.search(rf"^rfuse{FAR} fuse{FAR}_anode \S+ 200\.0$", text, re.MULTILINE)


def test_far_bit_without_fuse_fails(tmp_path):
    lines = RC_CASE.read_text().splitlines()
    fuse = next(index for index, line in enumerate(lines)
                if "res_generic_po" in line and re.search(rf"\bxbit{FAR}_fn__", line))
    del lines[fuse]
    macro = netlist.read(saved(tmp_path, "\n".join(lines) + "\n"), "otp16")
    with pytest.raises(NetlistError, match=f"bit {FAR}: no fuse"):
        program_heads.series_edit(macro, FAR, HEADS, SL, VSS)


def test_far_word_line_missing_fails(tmp_path):
    text = schematic_path(tmp_path).read_text().replace(f"WWL{FAR} ", f"WWLX{FAR} ")
    macro = netlist.read(saved(tmp_path, text), "otp16")
    with pytest.raises(NetlistError, match=f"bit {FAR}: no net wwl{FAR}"):
        program_heads.series_edit(macro, FAR, HEADS, SL, VSS)


def test_bit_past_the_column_fails(macro):
    with pytest.raises(StudyError, match="no fuse of bit 16"):
        program_heads.series_edit(macro, 16, HEADS, SL, VSS)


@pytest.mark.parametrize("which", range(3))
@pytest.mark.parametrize("ohms", [0, -1.0, math.nan, math.inf, True, "4.5", None])
def test_ohms_that_are_not_positive_numbers_fail(macro, which, ohms):
    values = [HEADS, SL, VSS]
    values[which] = ohms
    with pytest.raises(StudyError, match="is not a positive number"):
        program_heads.series_edit(macro, FAR, *values)


@pytest.mark.parametrize("removed", [1, 2])
def test_odd_and_even_finger_counts_keep_the_larger_half(tmp_path, removed):
    lines = RC_CASE.read_text().splitlines()
    for _ in range(removed):
        finger = next(index for index, line in enumerate(lines)
                      if re.search(rf"\bWWL{FAR}__\S+", line) and "nfet" in line)
        del lines[finger]
    macro = netlist.read(saved(tmp_path, "\n".join(lines) + "\n"), "otp16")
    drawn = len(far_fingers(macro))
    edited = program_heads.series_edit(macro, FAR, HEADS, SL, VSS, halved=True)
    assert len(far_fingers(edited)) == (drawn + 1) // 2 == drawn - drawn // 2


@pytest.mark.parametrize("node", ["sl__far_wiring", "vss__far_return"])
def test_taken_node_fails(tmp_path, node):
    text = schematic_path(tmp_path).read_text().replace(".ends otp16", f"Rextra bl {node} 1\n.ends otp16")
    macro = netlist.read(saved(tmp_path, text), "otp16")
    with pytest.raises(StudyError, match=f"node {node} already exists"):
        program_heads.series_edit(macro, FAR, HEADS, SL, VSS)


def test_taken_device_name_fails(tmp_path):
    text = schematic_path(tmp_path).read_text().replace(".ends otp16", "rfar_heads bl vss 1\n.ends otp16")
    macro = netlist.read(saved(tmp_path, text), "otp16")
    with pytest.raises(StudyError, match="device rfar_heads already exists"):
        program_heads.series_edit(macro, FAR, HEADS, SL, VSS)


# ------------------------------------------------------------------
# Column wiring
# ------------------------------------------------------------------

def test_wiring_is_the_sizing_figure():
    program = program_heads.wiring_inputs(INPUTS, 12.5)
    figures = program_heads.wiring_figures(program, "high", 125.0, 16)
    assert figures == size.wiring_ohms(program["wiring"], "high", 125.0, 16)
    assert set(figures) == {"sl", "vss", "stacks"}


@pytest.mark.parametrize("height, passes", [(12.5 * 1.0049, True), (12.5 * 0.9951, True),
                                            (12.5 * 1.0051, False), (12.5 * 0.9949, False)])
def test_pitch_of_the_inputs_against_the_drawn_cell(height, passes):
    if passes:
        program_heads.wiring_inputs(INPUTS, height)
    else:
        with pytest.raises(StudyError, match="pitch is 12.5 um, but the bit cell is drawn"):
            program_heads.wiring_inputs(INPUTS, height)


@pytest.mark.parametrize("height", [0, -12.5, math.nan, None, "12.5"])
def test_wiring_height_that_is_not_positive_fails(height):
    with pytest.raises(StudyError, match="not a positive number"):
        program_heads.wiring_inputs(INPUTS, height)


def test_wiring_of_garbled_inputs_fails(tmp_path):
    text = INPUTS.read_text().replace("pitch     = 12.5", "pitch     = \"wide\"")
    with pytest.raises(StudyError, match="must be positive"):
        program_heads.wiring_inputs(saved(tmp_path, text, "inputs.toml"), 12.5)


# ------------------------------------------------------------------
# Cell height
# ------------------------------------------------------------------

def gds(tmp_path, cells, name="cell.gds"):
    """A layout with, in each named cell, an implant box of (width, height)
    um reaching 0.185 um past the cell and a met3 SL column of the height."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    implant = layout.layer(94, 20)
    metal = layout.layer(70, 20)
    pin = layout.layer(70, 16)
    for cell, (width, height) in cells.items():
        made = layout.create_cell(cell)
        if width and height:
            made.shapes(implant).insert(kdb.DBox(-0.185, -0.185, width, height + 0.185))
            made.shapes(metal).insert(kdb.DBox(width - 3.2, 0, width, height))
            made.shapes(pin).insert(kdb.DText("SL", width - 1.0, height - 0.5))
    path = tmp_path / name
    layout.write(str(path))
    return path


def test_cell_height_is_the_sl_column(tmp_path):
    assert program_heads.cell_height(gds(tmp_path, {"efuse_bit": (23.03, 12.5)})) == \
        pytest.approx(12.5)


LAYOUT_FAULTS = {
    "two_tops": ({"efuse_bit": (10, 12.5), "other": (1, 1)}, "expected efuse_bit alone"),
    "other_name": ({"efuse_cell": (10, 12.5)}, "expected efuse_bit alone"),
    "empty": ({"efuse_bit": (0, 0)}, "no met3 SL column"),
}


@pytest.mark.parametrize("name", LAYOUT_FAULTS)
def test_layout_faults(tmp_path, name):
    cells, says = LAYOUT_FAULTS[name]
    with pytest.raises(StudyError, match=says):
        program_heads.cell_height(gds(tmp_path, cells))


def test_missing_layout_fails(tmp_path):
    with pytest.raises(StudyError, match="no such layout"):
        program_heads.cell_height(tmp_path / "efuse_bit.gds")


def test_garbled_layout_fails(tmp_path):
    path = saved(tmp_path, "not a layout\n", "efuse_bit.gds")
    with pytest.raises(StudyError, match="unreadable layout"):
        program_heads.cell_height(path)


# ------------------------------------------------------------------
# Conditions and heads
# ------------------------------------------------------------------

def test_points_of_the_limits():
    limit, points = program_heads.study_points(LIMITS)
    assert limit == 15
    assert points == [Point("ss", "ss", "high", "high", 5.0, 125.0),
                      Point("fs", "fs", "high", "low", 5.0, 125.0)]


LIMIT_FAULTS = {
    "no_row": ('name   = "program_current"', 'name   = "program_current_x"', "no single row"),
    "no_min": ("min    = 15\n", "", "no numeric minimum"),
    "text_min": ("min    = 15\n", 'min    = "15"\n', "no numeric minimum"),
    "two_supplies": ("at     = {vdd = 5.0, temp = [0, 125]}",
                     "at     = {vdd = [4.5, 5.0], temp = [0, 125]}", "one numeric supply"),
    "no_125": ("at     = {vdd = 5.0, temp = [0, 125]}", "at     = {vdd = 5.0, temp = [0, 120]}",
               "not run at 125 C"),
    "text_temp": ("at     = {vdd = 5.0, temp = [0, 125]}",
                  'at     = {vdd = 5.0, temp = [0, "125"]}', "numeric temperatures"),
    "no_fs": ('name    = "fs"', 'name    = "fs2"', "no corner fs"),
    "unknown_res": ('res     = "high"\ncap     = "low"', 'res     = "hot"\ncap     = "low"',
                    "corner fs has an unknown process, res or cap"),
    "garbled": ("[[corner]]", "[[corner]", "unreadable limits"),
}


@pytest.mark.parametrize("name", LIMIT_FAULTS)
def test_limit_faults(tmp_path, name):
    old, new, says = LIMIT_FAULTS[name]
    text = LIMITS.read_text()
    assert old in text, f"{old!r} is not in the limits"
    path = saved(tmp_path, text.replace(old, new, 1), "limits.toml")
    with pytest.raises(StudyError, match=says):
        program_heads.study_points(path)


def test_missing_limits_fail(tmp_path):
    with pytest.raises(StudyError, match="limits.toml"):
        program_heads.study_points(tmp_path / "limits.toml")


def test_head_figure_is_the_sizing_figure():
    cells, program, _ = size.read_inputs(INPUTS)
    expected = size.head_ohms(program["heads"], "high", 125.0)
    assert program_heads.head_figure(INPUTS, "high", 125.0) == expected
    assert 40 < expected < 100


def test_head_figure_follows_the_corner():
    assert program_heads.head_figure(INPUTS, "low", 125.0) < \
        program_heads.head_figure(INPUTS, "high", 125.0)


def test_missing_inputs_fail(tmp_path):
    with pytest.raises(StudyError, match="fuse heads"):
        program_heads.head_figure(tmp_path / "inputs.toml", "high", 125.0)


def test_garbled_inputs_fail(tmp_path):
    text = INPUTS.read_text()
    assert "[program.heads]" in text
    text = text.replace("[program.heads]", "[program.heads")
    with pytest.raises(StudyError, match="fuse heads"):
        program_heads.head_figure(saved(tmp_path, text, "inputs.toml"), "high", 125.0)


@pytest.mark.parametrize("figure", [math.nan, -3.0, 0.0, (55.0, 68.0), None])
def test_head_figure_not_a_positive_number_fails(monkeypatch, figure):
    monkeypatch.setattr(size, "head_ohms", lambda *args, **kwargs: figure)
    with pytest.raises(StudyError, match="is not a positive number"):
        program_heads.head_figure(INPUTS, "high", 125.0)


# ------------------------------------------------------------------
# Bench result
# ------------------------------------------------------------------

def fake_run(figures):
    def run(setting, cell):
        return figures
    return run


def test_far_current_is_the_far_bit(monkeypatch):
    monkeypatch.setattr(bench, "program_run", fake_run(
        [("i_fuse_ma", 20.1), ("i_unselected_ua", 0.1), ("i_fuse_ma", 15.3), ("i_unselected_ua", 0.1)]))
    assert program_heads.far_current(None) == 15.3


def test_far_current_with_a_figure_missing_fails(monkeypatch):
    monkeypatch.setattr(bench, "program_run", fake_run([("i_fuse_ma", 20.1), ("i_unselected_ua", 0.1)]))
    with pytest.raises(StudyError, match="1 fuse currents"):
        program_heads.far_current(None)


def test_failed_bench_fails(monkeypatch, tmp_path):
    def run(setting, cell):
        raise bench.BenchError("ngspice exited with 1")
    monkeypatch.setattr(bench, "program_run", run)
    with pytest.raises(StudyError, match="ngspice exited with 1"):
        program_heads.far_current(bench.Setting(tmp_path, tmp_path, tmp_path))


def test_bit_the_bench_does_not_program_fails():
    with pytest.raises(StudyError, match="not bit 7"):
        program_heads.far_current(None, 7)


# ------------------------------------------------------------------
# Verdicts
# ------------------------------------------------------------------

SS = Point("ss", "ss", "high", "high", 5.0, 125.0)
FS = Point("fs", "fs", "high", "low", 5.0, 125.0)


def row(point, current, halved):
    return {"point": point, "heads": HEADS, "sl": SL, "vss": VSS, "current": current, "halved": halved}


def test_just_below_the_limit_is_a_miss_and_caught():
    marked, least, halved = program_heads.verdicts([row(SS, 14.999, 14.999)], 15.0)
    assert not marked[0]["met"] and marked[0]["caught"]
    text = "\n".join(program_heads.table_lines([row(SS, 14.999, 14.999)], 15.0))
    assert "14.999  miss" in text and "a miss, 0.0 % below the limit" in text
    assert "would be caught" in text


def test_at_the_limit_is_met_and_not_caught():
    marked, _, _ = program_heads.verdicts([row(SS, 15.0, 15.0)], 15.0)
    assert marked[0]["met"] and not marked[0]["caught"]
    text = "\n".join(program_heads.table_lines([row(SS, 15.0, 15.0)], 15.0))
    assert "miss" not in text and "would not be caught" in text


@pytest.mark.parametrize("reverse", [False, True])
def test_least_in_both_orders(reverse):
    rows = [row(SS, 15.30, 13.95), row(FS, 15.35, 13.90)]
    rows = rows[::-1] if reverse else rows
    _, least, halved = program_heads.verdicts(rows, 15.0)
    assert least["point"] == SS and halved["point"] == FS


@pytest.mark.parametrize("key", ["current", "halved"])
@pytest.mark.parametrize("value", [math.nan, None, "15.3"])
def test_current_that_is_not_a_number_fails(key, value):
    rows = [row(SS, 15.3, 13.9), row(FS, 15.35, 13.95)]
    rows[1][key] = value
    with pytest.raises(StudyError, match="is not a number"):
        program_heads.verdicts(rows, 15.0)


def test_no_rows_fail():
    with pytest.raises(StudyError, match="no study points"):
        program_heads.verdicts([], 15.0)


# ------------------------------------------------------------------
# Second simulation
# ------------------------------------------------------------------

LIMIT = program_heads.TOLERANCE


@pytest.mark.parametrize("sign", [1, -1])
def test_agreement_just_inside_passes(sign):
    assert program_heads.agreement(15.0 * (1 + sign * LIMIT * 0.99), 15.0)[1]


@pytest.mark.parametrize("sign", [1, -1])
def test_agreement_just_past_fails(sign):
    assert not program_heads.agreement(15.0 * (1 + sign * LIMIT * 1.01), 15.0)[1]


@pytest.mark.parametrize("study, second", [(math.nan, 15.0), (15.0, math.nan), (15.0, 0.0),
                                           (None, 15.0), (15.0, -15.0)])
def test_agreement_with_bad_figures_fails(study, second):
    with pytest.raises(StudyError, match="can't compare"):
        program_heads.agreement(study, second)


def test_second_deck_holds_the_path(tmp_path):
    devices = {"program": [(10.0, 0.5)] * 10, "source": [(10.0, 0.5)] * 59}
    wiring = {"rows": 16, "pitch": 12.87, "sl": {"layers": ["met3", "met4"], "width": 3.3, "via3": 40},
              "vss": {"layers": ["met3"], "width": 5.42}}
    deck = program_heads.path_deck(tmp_path / "header.spice", devices, HEADS, wiring, 0.25, 6.0)
    assert deck.count("sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5") == 10
    assert deck.count("sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5") == 59
    assert "Rslmet3 sl far sky130_fd_pr__res_generic_m3 w=3.3 l=205.92" in deck
    assert "Rslmet4 sl slmet4a sky130_fd_pr__res_generic_m4 w=3.3 l=205.92" in deck
    assert "Rslmet4via slmet4a far 0.3" in deck
    assert "Rvssmet3 return 0 sky130_fd_pr__res_generic_m3 w=5.42 l=205.92" in deck
    assert "vssmet4" not in deck
    assert "Rstacks far heads 0.25" in deck and f"Rheads  heads anode {HEADS!r}" in deck
    assert "Rroute  vpp vdd 10" in deck and "Rfuse   anode fn 200" in deck


def test_second_deck_of_an_unknown_metal_fails(tmp_path):
    devices = {"program": [(10.0, 0.5)], "source": [(10.0, 0.5)]}
    wiring = {"rows": 16, "pitch": 12.5, "sl": {"layers": ["met5"], "width": 3.3},
              "vss": {"layers": ["met3"], "width": 5.42}}
    with pytest.raises(StudyError, match="no kit resistor for met5"):
        program_heads.path_deck(tmp_path / "header.spice", devices, HEADS, wiring, 0.25, 6.0)


# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------

def run_study(*arguments):
    return subprocess.run([sys.executable, "-m", "wakes.program_heads", *arguments], cwd=ROOT,
                          capture_output=True, text=True)


def test_command_without_layout_fails(tmp_path):
    result = run_study("--gds", str(tmp_path / "efuse_bit.gds"), "--out", str(tmp_path / "out"))
    assert result.returncode == 1
    assert "PROGRAM-HEADS FAIL" in result.stdout and "no such layout" in result.stdout


def test_command_without_cells_fails(tmp_path):
    layout = gds(tmp_path, {"efuse_bit": (23.03, 12.5)})
    result = run_study("--gds", str(layout), "--cells", str(tmp_path / "cells"),
                       "--out", str(tmp_path / "out"))
    assert result.returncode == 1
    assert "PROGRAM-HEADS FAIL" in result.stdout and "efuse_bit.spice" in result.stdout
