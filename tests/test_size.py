# ------------------------------------------------------------------
# test_size.py
# Program-path equations, sizing and the sizes file
# ------------------------------------------------------------------

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from wakes import kit, lut, size, sizes

ROOT = Path(__file__).resolve().parent.parent
INPUTS = ROOT / "design" / "otp16_inputs.toml"
LIMITS = ROOT / "signoff" / "otp16.limits.toml"
GRID = lut.Grid(vgs=((0.0, 5.0, 0.5),), vds=((0.0, 5.0, 0.25),), vsb=(0.0, 1.0),
                lengths=(0.5, 2.0), temps=(27,), widths=(10.0,))


def needs_kit():
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set, so the sky130A figures can't be found")


# ------------------------------------------------------------------
# Ohmic tables
# ------------------------------------------------------------------

def ohmic(folder, corner="tt", temp=27, nfet_ohm_um=3000.0, pfet_ohm_um=7000.0):
    """Archive in which each device is a resistor of the given ohm times um."""
    width, length, bulk, drain, gate = np.meshgrid(GRID.axis("widths"), GRID.axis("lengths"),
                                                   GRID.axis("vsb"), GRID.axis("vds"),
                                                   GRID.axis("vgs"), indexing="ij")
    arrays = {(device, param): np.full(length.shape, 1e-15)
              for device in lut.DEVICES for param in lut.PARAMS}
    arrays["nfet", "id"] = drain / nfet_ohm_um
    arrays["pfet", "id"] = drain / pfet_ohm_um
    Path(folder).mkdir(parents=True, exist_ok=True)
    lut.save_archive(Path(folder) / lut.archive_name(corner, temp), arrays, GRID, kit.KIT, corner, temp)
    return lut.load(folder, corner, temp)


def test_drop_is_current_times_resistance(tmp_path):
    table = ohmic(tmp_path)
    assert size.drop(table, "nfet", 60, 0.5, 4.8, 0.015, 10.0) == pytest.approx(0.015 * 3000 / 60, rel=1e-5)


def test_drop_past_the_table_fails(tmp_path):
    table = ohmic(tmp_path)
    with pytest.raises(size.SizeError, match="can't carry"):
        size.drop(table, "nfet", 1, 0.5, 4.8, 0.015, 10.0)


def test_path_current_equals_series_budget(tmp_path):
    table = ohmic(tmp_path)
    path = size.Path_(mn1_width=60, sl_width=300, length=0.5, series_ohms=235.0, route_ohms=10.0,
                      mn1_finger=10.0, sl_finger=10.0)
    expected = 5.0 / (10 + 235 + 3000 / 60 + 7000 / 300)
    assert size.path_current(table, 5.0, path) == pytest.approx(expected, rel=1e-6)


def test_least_sl_width_meets_the_target_exactly(tmp_path):
    table = ohmic(tmp_path)
    width = size.least_sl_width(table, 5.0, 0.0165, 80, 0.5, 253.0, 10.0, 10.0)
    left = 5.0 - 0.0165 * (10 + 253 + 3000 / 80)
    assert width == pytest.approx(0.0165 * 7000 / left, rel=1e-5)
    path = size.Path_(80, width, 0.5, 253.0, 10.0, 10.0, 10.0)
    assert size.path_current(table, 5.0, path) == pytest.approx(0.0165, rel=1e-5)


def test_least_sl_width_without_voltage_left(tmp_path):
    table = ohmic(tmp_path)
    assert size.least_sl_width(table, 5.0, 0.0165, 10, 0.5, 253.0, 10.0, 10.0) is None


# ------------------------------------------------------------------
# Finger counts
# ------------------------------------------------------------------

SHARES = {"poly": 0.3, "li1": 0.0, "licon": 0.1, "mcon": 0.05, "via": 0.05, "via2": 0.0}
WIRING = {"rows": 16, "pitch": 12.5, "strip_via": 28,
          "sl": {"layers": ["met3"], "width": 3.3}, "vss": {"layers": ["met3"], "width": 5.42},
          "stacks": {}}
PROGRAM = {"margin": 0.1, "finger_width": 10.0, "length": 0.5, "mn1_fingers": [3, 12],
           "sl_fingers": [1, 100],
           "heads": {"extracted": {"cathode": 1.0, "anode": 1.0}, "cathode": SHARES, "anode": SHARES},
           "wiring": WIRING}
CELLS_FUSE = {"efuse_bit": {"fuse": {"w": 0.8, "l": 1.65, "fingers": 1}}}


def two_conditions(tmp_path, first, second):
    """Two corners whose nfet resistances are given, in this order."""
    tables = {("tt", 27.0): ohmic(tmp_path / "a", nfet_ohm_um=first),
              ("ss", 27.0): ohmic(tmp_path / "b", "ss", nfet_ohm_um=second)}
    conditions = [size.Condition("tt", "tt", "typical", 5.0, 27.0),
                  size.Condition("ss", "ss", "typical", 5.0, 27.0)]
    return tables, conditions


def brute_force(tables, conditions, target, program=PROGRAM):
    best = None
    for mn1 in range(3, 13):
        series = 200 + size.far_series(program, conditions[0], mn1)
        for sl in range(1, 101):
            currents = [size.path_current(tables[c.process, c.temp], c.vpp,
                                          size.Path_(mn1 * 10, sl * 10, 0.5, series, 10.0,
                                                                     10.0, 10.0))
                        for c in conditions]
            if min(currents) >= target:
                area = (16 * mn1 + sl) * 5.0
                best = min(best or (area, mn1, sl), (area, mn1, sl))
                break
    return best


@pytest.mark.parametrize("first, second", [(3000.0, 3600.0), (3600.0, 3000.0)])
def test_sizing_takes_the_worst_condition_in_either_order(tmp_path, first, second):
    needs_kit()
    tables, conditions = two_conditions(tmp_path, first, second)
    # The count of least area is caught here, so the preference leaves it.
    result = size.size_program({**CELLS_FUSE, "program": PROGRAM}, conditions, 0.015, tables)
    assert result["fault_caught"]
    assert (result["area"], result["mn1_fingers"], result["sl_fingers"]) == \
        brute_force(tables, conditions, 0.0165)

    # One SL finger fewer misses the target at the worse corner.
    worse = conditions[0] if first > second else conditions[1]
    table = tables[worse.process, worse.temp]
    series = 200 + size.far_series(PROGRAM, worse, result["mn1_fingers"])
    short = size.Path_(result["mn1_fingers"] * 10, (result["sl_fingers"] - 1) * 10, 0.5,
                       series, 10.0, 10.0, 10.0)
    assert size.path_current(table, 5.0, short) < 0.0165


def test_sizing_fails_when_no_count_reaches_the_target(tmp_path):
    needs_kit()
    tables, conditions = two_conditions(tmp_path, 3000.0, 3000.0)
    program = dict(PROGRAM, mn1_fingers=[3, 3], sl_fingers=[1, 2])
    with pytest.raises(size.SizeError, match="no finger counts in range reach 16.50 mA"):
        size.size_program({**CELLS_FUSE, "program": program}, conditions, 0.015, tables)


def test_sizing_prefers_a_count_whose_halved_design_misses(tmp_path):
    needs_kit()
    # A cheap SL PMOS makes five MN1 fingers the least area, but five keep
    # three when halved, which still carries the limit.
    tables = {("tt", 27.0): ohmic(tmp_path, nfet_ohm_um=3000.0, pfet_ohm_um=2000.0)}
    conditions = [size.Condition("tt", "tt", "typical", 5.0, 27.0)]
    program = dict(PROGRAM, margin=0.15)
    result = size.size_program({**CELLS_FUSE, "program": program}, conditions, 0.015, tables)
    least = min(result["choices"], key=lambda choice: choice[1])
    assert least[0] and least[3] == 5
    caught = [choice for choice in result["choices"] if not choice[0]]
    assert result["fault_caught"] and result["far_halved"] < 0.015
    assert (result["area"], result["mn1_fingers"]) == min((choice[1], choice[3]) for choice in caught)
    assert result["area"] > least[1]

    # With five fingers alone the least area is taken and the miss shown.
    program = dict(program, mn1_fingers=[5, 5])
    result = size.size_program({**CELLS_FUSE, "program": program}, conditions, 0.015, tables)
    assert not result["fault_caught"] and result["far_halved"] >= 0.015


def test_halved_fingers_keep_the_larger_half():
    assert [size.halved_fingers(count) for count in (11, 16, 1)] == [6, 8, 1]


# ------------------------------------------------------------------
# Fuse heads and wiring
# ------------------------------------------------------------------

def test_kit_poly_sheets():
    needs_kit()
    assert size.kit_resistances("typical")["sw_rp1"] == pytest.approx(48.2)
    assert size.kit_resistances("high")["sw_rp1"] == pytest.approx(55.6)
    assert size.kit_resistances("low")["sw_rp1"] == pytest.approx(42.1)


# kit figures at res high over typical, and the coefficients at 125 C
HIGH = {"poly": 55.6 / 48.2, "li1": 14.8 / 12.3, "licon": 229.0 / 145.0, "mcon": 18.61 / 9.3,
        "via": 11.85 / 4.5, "via2": 6.623 / 3.41}
WARM = {"poly": (8.916e-4, 8.443e-7), "li1": (6.045e-4, -3.693e-7), "licon": (1.249e-3, -6.647e-6),
        "mcon": (1.067e-3, -5.324e-6), "via": (1.081e-3, -1.903e-7), "via2": (2.366e-3, -1.025e-5)}


def hand_factor(element):
    first, second = WARM[element]
    return HIGH[element] * (1 + first * 98 + second * 98 ** 2)


@pytest.mark.parametrize("extracted, scale", [(45.6, 1.0), (20.0, 1.0)])
def test_each_head_element_at_its_own_corner(extracted, scale):
    needs_kit()
    shares = {"poly": 25.0, "li1": 0.1, "licon": 4.0, "mcon": 0.24, "via": 0.05, "via2": 0.06}
    heads = {"extracted": {"cathode": extracted, "anode": 10.0}, "cathode": shares,
             "anode": dict(shares, via2=0.0)}
    figures = size.head_figures(heads, "high", 125.0)
    mesh = sum(shares[element] * hand_factor(element) for element in shares)
    mix = mesh / sum(shares.values())
    assert figures["cathode"] == pytest.approx(max(mesh, extracted * mix), rel=1e-4)
    assert size.head_figures(heads, "typical", 27.0)["anode"] == pytest.approx(29.39, rel=1e-9)

    # poly alone would give about 4 % less
    assert figures["cathode"] > 1.03 * sum(shares.values()) * hand_factor("poly") or extracted > 40


@pytest.mark.parametrize("order", [("cathode", "anode"), ("anode", "cathode")])
def test_heads_take_the_larger_of_extracted_and_mesh_in_either_order(order):
    needs_kit()
    shares = {"poly": 25.0, "li1": 0.1, "licon": 4.0, "mcon": 0.24, "via": 0.05, "via2": 0.0}
    heads = {"extracted": {order[0]: 40.0, order[1]: 20.0}, "cathode": shares, "anode": shares}
    figures = size.head_figures(heads, "typical", 27.0)
    assert figures[order[0]] == pytest.approx(40.0) and figures[order[1]] == pytest.approx(29.39)


def test_rails_and_stacks_by_hand():
    needs_kit()
    wiring = {"rows": 16, "pitch": 12.5, "strip_via": 28,
              "sl": {"layers": ["met3", "met4"], "width": 3.3, "via3": 40},
              "vss": {"layers": ["met3"], "width": 5.42},
              "stacks": {"plate": {"layer": "via2", "cuts": 216}}}
    figures = size.wiring_ohms(wiring, "high", 27.0, 16)

    # 0.053 ohm/sq less 2 x 0.045 um of width bias at res high, 200 um long
    met3 = 0.053 * 200 / (3.3 - 0.09)
    via3 = 2 * 6.623 / 40
    assert figures["sl"] == pytest.approx(1 / (1 / met3 + 1 / (met3 + via3)), rel=1e-6)
    assert figures["vss"] == pytest.approx(0.053 * 200 / (5.42 - 0.09), rel=1e-6)
    assert figures["stacks"] == pytest.approx(6.623 / 216 + 2 * 11.85 / (28 * 8), rel=1e-6)


def test_far_series_with_a_missing_element_fails():
    needs_kit()
    heads = {"extracted": {"cathode": 1.0, "anode": 1.0}, "cathode": {"poly": 1.0},
             "anode": SHARES}
    with pytest.raises(KeyError):
        size.head_figures(heads, "high", 125.0)


# ------------------------------------------------------------------
# Inputs and limits
# ------------------------------------------------------------------

def test_program_conditions_of_the_limits():
    limit, conditions = size.program_conditions(LIMITS)
    assert limit == pytest.approx(0.015)
    assert {(c.corner, c.temp, c.vpp) for c in conditions} == \
        {(corner, temp, 5.0) for corner in ("tt", "ss", "ff", "sf", "fs") for temp in (0.0, 125.0)}
    assert {c.corner: c.res for c in conditions}["sf"] == "low"


def test_limits_without_the_row(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(LIMITS.read_text().replace('name   = "program_current"', 'name   = "other"'))
    with pytest.raises(size.SizeError, match="no single row program_current"):
        size.program_conditions(path)


def edited_inputs(tmp_path, old, new):
    path = tmp_path / "inputs.toml"
    text = INPUTS.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    return path


@pytest.mark.parametrize("old, new, message", [
    ("margin       = 0.051", "margin       = -0.1", "out of range"),
    ("margin       = 0.051", "margin       = \"ten\"", "margin must be a number"),
    ("mn1_fingers  = [3, 16]", "mn1_fingers  = [16, 3]", "least, most"),
    ("sl_fingers   = [1, 240]", "", "sl_fingers is missing"),
    ("extracted = {", "extract = {", "program.heads needs"),
    ("cathode = 22.70", "cathode = 0", "extracted needs a positive"),
    ("cathode = 22.70", "cathode = \"low\"", "extracted needs a positive"),
    ("via = 0.047, via2 = 0.000 }", "via = 0.047 }", "program.heads.cathode needs"),
    ("poly = 25.762, li1 = 0.106, licon = 4.035, mcon = 0.238, via = 0.047, via2 = 0.000 }",
     "poly = 0, li1 = 0, licon = 0, mcon = 0, via = 0, via2 = 0 }", "shares of zero or more"),
    ("li1 = 0.106", "li1 = -0.106", "shares of zero or more"),
    ("rows      = 16", "", "program.wiring needs rows"),
    ("pitch     = 12.5", "pitch     = 0", "must be positive"),
    ('sl        = { layers = ["met3", "met4"]', 'sl        = { layers = ["met4", "met3"]',
     "from met3 up"),
    ('sl        = { layers = ["met3", "met4"]', 'sl        = { layers = ["met3", "met7"]',
     "from met3 up"),
    ("width = 7.00, via3 = 527", "width = 7.00", "positive via3 and width"),
    ('{ layer = "via2", cuts = 216 }', '{ layer = "via9", cuts = 216 }', "a layer and a cut count"),
    ('{ layer = "via2", cuts = 216 }', '{ layer = "via2", cuts = 0 }', "a layer and a cut count"),
    ("length       = 0.5", "length       = 0.5\nspare        = 1", "unknown key program.spare"),
    ("[program", "[programme", "no \\[program\\] table"),
])
def test_bad_inputs(tmp_path, old, new, message):
    with pytest.raises(size.SizeError, match=message):
        size.read_inputs(edited_inputs(tmp_path, old, new))


def test_missing_and_garbled_inputs(tmp_path):
    with pytest.raises(size.SizeError, match="No such file"):
        size.read_inputs(tmp_path / "none.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[program\nmargin = ")
    with pytest.raises(size.SizeError, match="unreadable"):
        size.read_inputs(garbled)


@pytest.mark.parametrize("old, new, message", [
    ("margin        = 0.10", "margin        = 1.5", "read.margin out of range"),
    ("lengths       = [0.5, 1.0]", "lengths       = []", "read.lengths must be a list"),
    ("lengths       = [0.5, 1.0]", "lengths       = 0.5", "read.lengths must be a list"),
    ("input_ratios  = [3.0, 3.6, 4.2, 4.8, 5.4, 6.0]", "input_ratios  = [3.0, -3.6]",
     "read.input_ratios must be a list"),
    ("replica_ratio = 2.4", "replica_ratio = \"wide\"", "read.replica_ratio must be a positive"),
    ("load_step     = 0.1", "", "read.load_step must be a positive"),
    ("load_step     = 0.1", "load_step     = 0.1\nspare         = 1", "unknown key read.spare"),
    ("[read]", "[reading]", "no \\[read\\] table"),
])
def test_bad_read_inputs(tmp_path, old, new, message):
    with pytest.raises(size.SizeError, match=message):
        size.read_inputs(edited_inputs(tmp_path, old, new))


def test_read_conditions_of_the_limits():
    bounds, conditions = size.read_conditions(LIMITS)
    assert bounds == size.ReadLimits(3e3, 12e3, 1.5, 200e-6)
    points = {(c.corner, c.vdd, c.temp) for c in conditions}
    assert len(conditions) == len(points) == 5 * 2 * 3 + 2
    assert ("tt", 1.8, -40.0) in points and ("tt", 1.8, 125.0) in points
    assert ("ss", 1.62, 125.0) in points and ("ff", 1.98, -40.0) in points


def test_read_limits_without_a_row(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(LIMITS.read_text().replace('name    = "trip_ratio_mismatch"', 'name    = "other"'))
    with pytest.raises(size.SizeError, match="no row trip_ratio_mismatch"):
        size.read_conditions(path)


# ------------------------------------------------------------------
# Edges of the read sizing
# ------------------------------------------------------------------

BOUNDS = size.ReadLimits(3e3, 12e3, 1.5, 200e-6)


def edge_row(corner, normal=6e3, ratio=2.0, read_amps=1e-4, sigma=0.02, ratio_sigma=0.02):
    condition = size.ReadCondition(corner, corner, "typical", 1.62, 27.0)
    return {"condition": condition, "normal": normal, "ratio": ratio, "read": read_amps,
            "spread": {"normal": sigma, "test": sigma, "ratio": ratio_sigma}}


@pytest.mark.parametrize("edge, row, value", [
    ("high", {"normal": 12e3 / 1.1 / 1.06}, 1.0),
    ("low", {"normal": 3e3 * 1.1 / 0.94}, 1.0),
    ("ratio", {"ratio": 1.5 * 1.1 / 0.94}, 1.0),
    ("read", {"read_amps": 200e-6 / 1.1}, 1.0)])
@pytest.mark.parametrize("step", [0.999, 1.001], ids=["past", "inside"])
def test_each_edge_just_past_and_inside(edge, row, value, step):
    # Move the figure by 0.1 % towards or away from its limit.
    key = next(iter(row))
    outward = {"high": step ** -1, "low": step, "ratio": step, "read": step ** -1}[edge]
    found = size.edges([edge_row("tt", **{key: row[key] * outward})], BOUNDS, 0.10)
    assert (found[edge][0] >= 1) is (step > 1)


@pytest.mark.parametrize("order", [("ss", "fs"), ("fs", "ss")])
def test_edges_pick_the_worst_in_either_order(order):
    first = edge_row(order[0], normal=9e3, ratio=1.9, read_amps=1.2e-4, sigma=0.02, ratio_sigma=0.05)
    second = edge_row(order[1], normal=8.5e3, ratio=2.1, read_amps=1.3e-4, sigma=0.06,
                      ratio_sigma=0.01)
    found = size.edges([first, second], BOUNDS, 0.10)

    # 9 kohm at 2 % stays below 8.5 kohm at 6 % once three sigma is added
    assert found["high"][1]["condition"].corner == order[1]
    assert found["low"][1]["condition"].corner == order[1]
    assert found["ratio"][1]["condition"].corner == order[0]
    assert found["read"][1]["condition"].corner == order[1]


def test_edge_with_a_figure_not_a_number_misses():
    for rows in ([edge_row("tt"), edge_row("ss", normal=math.nan)],
                 [edge_row("ss", normal=math.nan), edge_row("tt")]):
        found = size.edges(rows, BOUNDS, 0.10)
        assert not found["high"][0] >= 1 and not found["low"][0] >= 1
        assert found["high"][1]["condition"].corner == "ss"


# ------------------------------------------------------------------
# Report and command line
# ------------------------------------------------------------------

def report_rows(halved):
    condition = size.Condition("ss", "ss", "high", 5.0, 125.0)
    other = size.Condition("tt", "tt", "typical", 5.0, 0.0)
    return [{"condition": condition, "schematic": 0.019, "drawn": 0.0166, "halved": 0.0180,
             "drawn_halved": halved, "far_ohms": 74.2, "unselected": 1e-8},
            {"condition": other, "schematic": 0.020, "drawn": 0.0170, "halved": 0.0185,
             "drawn_halved": 0.0160, "far_ohms": 60.1, "unselected": 1e-9}]


@pytest.mark.parametrize("halved, words", [(0.01499, "below the limit"), (0.01501, "still above")])
def test_report_judges_the_halved_design_at_the_limit(halved, words):
    sized = {"efuse_bit": {"mn1": {"w": 10.0, "l": 0.5, "fingers": 8}},
             "sl_driver": {"mp": {"w": 10.0, "l": 0.5, "fingers": 48}}}
    result = {"area": 880.0, "target": 0.0165, "heads": {("high", 125.0): 69.2, ("typical", 0.0): 57.1}}
    text = size.report(result, report_rows(halved), 0.015, sized)
    assert words in text and "least far-bit current 16.60 mA at ss 125 C" in text
    assert "MN1 halved keeps 4 of its 8 fingers" in text


def test_report_picks_the_least_in_either_order():
    sized = {"efuse_bit": {"mn1": {"w": 10.0, "l": 0.5, "fingers": 8}},
             "sl_driver": {"mp": {"w": 10.0, "l": 0.5, "fingers": 48}}}
    result = {"area": 880.0, "target": 0.0165, "heads": {("high", 125.0): 69.2, ("typical", 0.0): 57.1}}
    rows = report_rows(0.0155)
    for order in (rows, rows[::-1]):
        text = size.report(result, order, 0.015, sized)
        assert "least far-bit current 16.60 mA at ss 125 C" in text
        assert "MN1 halved at the far bit: least 15.50 mA at ss 125 C" in text
        assert re.search(r"ss\s+125\s+16\.60\s+19\.00\s+18\.00\s+15\.50\s+5\.00", text)


def committed_sense(cells, settings, conditions, bounds, tables, kit_name=None):
    """The read sizing as committed, which make check-sizes finds in full."""
    sense = sizes.load(ROOT / "design" / "otp16_sizes.toml")["bl_sense"]
    condition = conditions[0]
    row = {"condition": condition, "normal": 6e3, "test": 12e3, "ratio": 2.0, "vm": 0.5,
           "read": 1e-4, "supply": 1.5e-4, "spread": {"normal": 0.03, "test": 0.03, "ratio": 0.03}}
    return {"sizes": {name: (sense[name]["w"], sense[name]["l"]) for name in size.STAGE_DEVICES},
            "rows": [row], "edges": size.edges([row], bounds, settings["margin"]),
            "supply": 1.5e-4, "area": 1.0, "length": 1.0, "input_ratio": 3.6, "choices": 1,
            "refused": [], "path": None}


def test_check_of_the_sizes_file(monkeypatch, tmp_path, capsys):
    needs_kit()
    monkeypatch.setattr(size, "size_read", committed_sense)
    committed = tmp_path / "sizes.toml"
    shutil.copy(ROOT / "design" / "otp16_sizes.toml", committed)
    lut_folder = ROOT / "build" / "lut"
    if not (lut_folder / "ss_125C.npz").exists():
        pytest.fail("build/lut has no tables; run `make` first")
    args = ["--out", str(committed), "--lut", str(lut_folder), "--report", str(tmp_path / "report.txt"),
            "--inputs", str(INPUTS), "--limits", str(LIMITS)]
    assert size.main(args + ["--check"]) == 0, capsys.readouterr().out
    text = committed.read_text()
    committed.write_text(text.replace("mpi  = { w = ", "mpi  = { w = 1", 1))
    assert size.main(args + ["--check"]) == 1
    assert "differs from the sizing" in capsys.readouterr().out
    committed.write_text(text)
    text = committed.read_text()
    fingers = re.search(r"^mn1\s*=.*fingers = (\d+)", text, re.MULTILINE).group(1)
    committed.write_text(text.replace(f"fingers = {fingers}", f"fingers = {int(fingers) + 1}", 1))
    assert size.main(args + ["--check"]) == 1
    assert "differs from the sizing" in capsys.readouterr().out


def test_missing_tables_fail(tmp_path, capsys):
    needs_kit()
    args = ["--out", str(tmp_path / "sizes.toml"), "--lut", str(tmp_path / "none"),
            "--report", str(tmp_path / "report.txt")]
    assert size.main(args) == 1
    assert "no such archive" in capsys.readouterr().out
    assert not (tmp_path / "sizes.toml").exists()


# ------------------------------------------------------------------
# Unselected cell against a direct operating point
# ------------------------------------------------------------------

def test_unselected_current_against_ngspice(tmp_path):
    needs_kit()
    table_path = ROOT / "build" / "lut" / lut.archive_name("ss", 125)
    if not table_path.exists():
        pytest.fail("build/lut has no tables; run `make` first")
    table = lut.Table(table_path)
    predicted = size.unselected_current(table, 4.8, (80.0, 10.0, 0.5), (15.0, 7.5, 0.5))

    lines = ["Unselected cell", kit.header("ss").rstrip(), ".temp 125", "Vfn fn 0 4.8"]
    lines += [f"XMN1_{k} fn 0 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5" for k in range(8)]
    lines += [f"XMN2_{k} fn 0 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=7.5 l=0.5" for k in range(2)]
    lines += [".control", "set num_threads=1", "op", "print -i(vfn)", ".endc", ".end"]
    (tmp_path / "cell.sp").write_text("\n".join(lines) + "\n")
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    result = subprocess.run(["ngspice", "-b", "cell.sp"], cwd=tmp_path, capture_output=True, text=True,
                            env=dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path)))
    found = re.search(r"-i\(vfn\)\s*=\s*(\S+)", result.stdout)
    assert result.returncode == 0 and found, result.stdout[-500:]

    # Junction leakage is not part of the channel current of the tables.
    assert predicted == pytest.approx(float(found.group(1)), rel=0.10)
