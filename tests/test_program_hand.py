# ------------------------------------------------------------------
# test_program_hand.py
# Cases for the program current hand calculation
# ------------------------------------------------------------------

import csv
import math
import re
import sys
from pathlib import Path

import pytest

from cell_tools import cells_copy
from wakes import bench, kit, program_hand, sizes
from wakes.program_hand import TOLERANCE, TOOL_TOLERANCE, CheckError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
VALUES = CASES / "program_values.csv"
LIMITS = ROOT / "signoff" / "otp16.limits.toml"
CELLS = ROOT / "cells"
SIZES = ROOT / "design" / "otp16_sizes.toml"
LUT = ROOT / "build" / "lut"
FINGER = "XMP_7   SL   GATE   VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5"
BITS = [bit for bit, _ in bench.PROGRAM_ACCESSES]

# recorded rows at the typical corner
TT_COLD = [0, 1]
TT_HOT = 2
TT_ROWS = [*TT_COLD, TT_HOT]


# ------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------

def recorded_rows():
    with open(VALUES, newline="") as handle:
        return list(csv.DictReader(handle))


def written(tmp_path, rows, name="values.csv"):
    path = tmp_path / name
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0].keys()))
        writer.writeheader()
        writer.writerows(rows)
    return path


def with_values(tmp_path, values):
    """Recorded rows with the value of each given row index replaced."""
    rows = recorded_rows()
    for index, value in values.items():
        rows[index]["value"] = repr(value) if isinstance(value, float) else value
    return written(tmp_path, rows)


def with_errors(tmp_path, hand, errors):
    """Recorded rows with the bench value of every typical-corner row set to its
    given error, or none, against the hand figure at its temperature. The
    recorded figures belong to earlier sizes and are all replaced."""
    rows = recorded_rows()
    values = {}
    for index in TT_ROWS:
        temp = float(rows[index]["where"].split()[1].removeprefix("temp="))
        values[index] = hand[temp] * (1 + errors.get(index, 0.0))
    return with_values(tmp_path, values)


def run(capsys, tmp_path, values, limits=LIMITS, cells=CELLS, sizes_path=SIZES, lut=LUT):
    code = program_hand.main([str(values), "--limits", str(limits), "--cells", str(cells),
                              "--sizes", str(sizes_path), "--lut", str(lut),
                              "--folder", str(tmp_path / "hand")])
    out = capsys.readouterr().out
    assert "Traceback" not in out
    return code, out


def spot_line(out):
    """The verdict line of the comparison at 27 C."""
    lines = [line for line in out.splitlines()
             if line.startswith("PROGRAM-HAND ") and " at tt 5 V 27 C, " in line]
    assert len(lines) == 1, out
    return lines[0]


def assert_fails(code, out, says):
    assert code == 1, out
    assert out.startswith("PROGRAM-HAND FAIL ") or "\nPROGRAM-HAND FAIL " in out, out
    assert says in out, out


# Every operating point is simulated once per session and reused, so the
# checks of the comparison do not rerun ngspice for the same sizes.
DROPS = {}
ORIGINAL_DROPS = program_hand.device_drops


def cached_drops(process, temp, vgs, devices, folder):
    key = (process, temp, vgs, tuple((name, tuple(sizes)) for name, sizes in sorted(devices.items())))
    if key not in DROPS:
        DROPS[key] = ORIGINAL_DROPS(process, temp, vgs, devices, folder)
    return DROPS[key]


@pytest.fixture
def drops(monkeypatch):
    monkeypatch.setattr(program_hand, "device_drops", cached_drops)


@pytest.fixture
def hand(tmp_path, drops):
    """Hand figure in mA by temperature for the drawn cells."""
    rows = program_hand.compare(VALUES, LIMITS, CELLS, tmp_path / "hand")
    return {temp: figure for temp, _, figure, _ in rows}


@pytest.fixture
def hand_spot(tmp_path, drops):
    """Hand figure in mA at 27 C for the drawn cells."""
    process, vpp, _ = program_hand.spec_points(LIMITS)
    devices = program_hand.path_devices(CELLS)
    drop_program, drop_source = program_hand.device_drops(
        process, program_hand.SPOT_TEMP, vpp - program_hand.R_ROUTE * program_hand.I_BIAS,
        devices, tmp_path / "hand")
    return program_hand.hand_current(vpp, drop_program, drop_source) * 1e3


# The program bench takes about 10 s, so every case but the end-to-end run
# is given the tool's own prediction as the bench figure of both bits.
ORIGINAL_BENCH = program_hand.bench_currents
ORIGINAL_TOOL = program_hand.tool_current
TOOL = {}


def tool_figure():
    if not (LUT / "tt_27C.npz").is_file():
        pytest.fail("build/lut has no tables; run `wakes lut` first")
    if not TOOL:
        process, vpp, _ = program_hand.spec_points(LIMITS)
        TOOL["mA"] = ORIGINAL_TOOL(sizes.load(SIZES), process, vpp, LUT) * 1e3
    return TOOL["mA"]


@pytest.fixture(autouse=True)
def bench_stand_in(monkeypatch):
    monkeypatch.setattr(program_hand, "bench_currents",
                        lambda *args: [(bit, tool_figure()) for bit in BITS])


@pytest.fixture
def spot(monkeypatch):
    """Sets the tool figure and the bench figure of each bit, in mA."""
    def figures(tool, benches):
        monkeypatch.setattr(program_hand, "tool_current", lambda *args: tool / 1e3)
        monkeypatch.setattr(program_hand, "bench_currents", lambda *args: list(zip(BITS, benches)))
    return figures


# ------------------------------------------------------------------
# Series budget
# ------------------------------------------------------------------

def test_hand_current_by_arithmetic():
    # 0.3 V and 0.45 V at 15 mA are 20 ohm and 30 ohm
    assert program_hand.hand_current(5.0, 0.3, 0.45) == pytest.approx(5.0 / 260.0, rel=1e-12)


def test_larger_drop_gives_less_current():
    base = program_hand.hand_current(5.0, 0.3, 0.45)
    assert program_hand.hand_current(5.0, 0.4, 0.45) < base
    assert program_hand.hand_current(5.0, 0.3, 0.55) < base
    assert program_hand.hand_current(5.5, 0.3, 0.45) > base


# ------------------------------------------------------------------
# Agreement and tolerance
# ------------------------------------------------------------------

def test_agreeing_run_passes(tmp_path, capsys):
    hand = {temp: figure for temp, _, figure, _ in
            program_hand.compare(VALUES, LIMITS, CELLS, tmp_path / "first")}
    code, out = run(capsys, tmp_path, with_errors(tmp_path, hand, {}))
    assert code == 0, out
    assert "PROGRAM-HAND PASS largest error 0.00 % at tt" in out
    assert spot_line(out).startswith("PROGRAM-HAND PASS")
    assert sorted(path.name for path in (tmp_path / "hand").iterdir()) == \
        ["devices_tt_0", "devices_tt_125", "devices_tt_27"]
    assert (tmp_path / "hand" / "devices_tt_125" / "deck.sp").is_file()


# The transistors only add to the routing and the fuse, and both lose
# drive when hot.
BOUND_MA = 5.0 / (program_hand.R_ROUTE + program_hand.R_FUSE) * 1e3


def test_hand_figures_are_plausible(hand):
    assert set(hand) == {0.0, 125.0}
    assert 0 < hand[125.0] < hand[0.0] < BOUND_MA


@pytest.mark.parametrize("error", [TOLERANCE - 0.001, -TOLERANCE + 0.001])
def test_just_inside_tolerance_passes(tmp_path, capsys, hand, error):
    code, out = run(capsys, tmp_path, with_errors(tmp_path, hand, {TT_HOT: error}))
    assert code == 0, out
    assert f"largest error {error * 100:.2f} % at tt 125 C" in out


@pytest.mark.parametrize("error", [TOLERANCE + 0.001, -TOLERANCE - 0.001])
def test_just_past_tolerance_fails(tmp_path, capsys, hand, error):
    code, out = run(capsys, tmp_path, with_errors(tmp_path, hand, {TT_HOT: error}))
    assert code == 1, out
    assert f"PROGRAM-HAND FAIL largest error {error * 100:.2f} % at tt 125 C" in out


@pytest.mark.parametrize("error", [1.0, -0.5])
def test_factor_of_two_fails(tmp_path, capsys, hand, error):
    code, out = run(capsys, tmp_path, with_errors(tmp_path, hand, {TT_HOT: error}))
    assert code == 1, out
    assert f"PROGRAM-HAND FAIL largest error {error * 100:.2f} % at tt 125 C" in out


def test_value_not_a_number_fails(tmp_path, capsys, hand):
    code, out = run(capsys, tmp_path, with_errors(tmp_path, hand, {TT_HOT: math.nan}))
    assert code == 1, out
    assert "PROGRAM-HAND FAIL largest error nan % at tt 125 C" in out


# (first, second, printed largest error, exit code)
PAIRS = [(0.01, -0.07, "-7.00", 1), (-0.01, 0.07, "7.00", 1), (0.015, -0.02, "-2.00", 0)]


@pytest.mark.parametrize("reverse", [False, True], ids=["in_order", "reversed"])
@pytest.mark.parametrize("pair", PAIRS, ids=["low_bad", "high_bad", "both_inside"])
def test_largest_error_in_both_orders(tmp_path, capsys, hand, pair, reverse):
    first, second, printed, expected = pair
    errors = [first, second][::-1] if reverse else [first, second]
    code, out = run(capsys, tmp_path, with_errors(tmp_path, hand, dict(zip(TT_COLD, errors))))
    assert code == expected, out
    assert f"largest error {printed} % at tt 0 C" in out


def test_swapped_temperatures_fail(tmp_path, capsys, hand):
    assert hand[0.0] / hand[125.0] - 1 > TOLERANCE
    values = {index: hand[125.0] for index in TT_COLD} | {TT_HOT: hand[0.0]}
    code, out = run(capsys, tmp_path, with_values(tmp_path, values))
    assert code == 1, out
    assert "PROGRAM-HAND FAIL" in out


# ------------------------------------------------------------------
# Values file
# ------------------------------------------------------------------

def test_missing_row_fails(tmp_path, capsys, drops):
    rows = [row for index, row in enumerate(recorded_rows()) if index != TT_HOT]
    code, out = run(capsys, tmp_path, written(tmp_path, rows))
    assert_fails(code, out, "no program_current value at tt [125.0] C")


def test_garbled_value_fails(tmp_path, capsys, drops):
    code, out = run(capsys, tmp_path, with_values(tmp_path, {TT_HOT: "17.7x49"}))
    assert_fails(code, out, "unreadable value '17.7x49'")


@pytest.mark.parametrize("where", [
    "tt temp=zero vdd=5.0",
    "tt 125 C",
    "tt temp=1-25 vdd=5.0",
])
def test_garbled_place_fails(tmp_path, capsys, drops, where):
    rows = recorded_rows()
    rows[TT_HOT]["where"] = where
    code, out = run(capsys, tmp_path, written(tmp_path, rows))
    assert_fails(code, out, f"unreadable place '{where}'")


def test_value_at_another_supply_fails(tmp_path, capsys, drops):
    rows = recorded_rows()
    rows[TT_HOT]["where"] = "tt temp=125 vdd=1.8"
    code, out = run(capsys, tmp_path, written(tmp_path, rows))
    assert_fails(code, out, "at 1.8 V, not at the program supply 5 V")


def test_value_at_an_unnamed_temperature_fails(tmp_path, capsys, drops):
    rows = recorded_rows()
    rows.append(dict(rows[TT_HOT], where="tt temp=27 vdd=5.0"))
    code, out = run(capsys, tmp_path, written(tmp_path, rows))
    assert_fails(code, out, "[27.0] C, which the limits do not name")


def test_missing_values_file_fails(tmp_path, capsys):
    code, out = run(capsys, tmp_path, tmp_path / "absent.csv")
    assert_fails(code, out, "No such file")


def test_values_without_value_column_fail(tmp_path, capsys):
    path = tmp_path / "values.csv"
    path.write_text("row,where\nprogram_current,tt temp=0 vdd=5.0\n")
    code, out = run(capsys, tmp_path, path)
    assert_fails(code, out, "unreadable value 'None'")


def test_values_not_text_fail(tmp_path, capsys):
    path = tmp_path / "values.csv"
    path.write_bytes(b"\xff\xfe\x00row,where,value\n")
    code, out = run(capsys, tmp_path, path)
    assert_fails(code, out, "values.csv")


# ------------------------------------------------------------------
# Limits file
# ------------------------------------------------------------------

def limits_with(tmp_path, old, new):
    text = LIMITS.read_text()
    assert old in text, f"{old!r} is not in {LIMITS.name}"
    path = tmp_path / "limits.toml"
    path.write_text(text.replace(old, new, 1))
    return path


TT_CORNER = '[[corner]]\nname    = "tt"\nprocess = "tt"\n'
PROGRAM_ROW = '[[spec]]\nname   = "program_current"\n'
PROGRAM_AT = "at     = {vdd = 5.0, temp = [0, 125]}\nabout  = \"DC current through"

LIMITS_FAULTS = {
    "syntax": ('kind = "analog"', 'kind = "analog', "unreadable limits"),
    "no_row": (PROGRAM_ROW, '[[spec]]\nname   = "program_currents"\n', "no row program_current"),
    "no_tt": (TT_CORNER, '[[corner]]\nname    = "typ"\nprocess = "tt"\n', "no corner tt"),
    "no_temps": (PROGRAM_AT, PROGRAM_AT.replace("temp = [0, 125]", "temp = []"),
                 "temp of program_current is not a number"),
    "no_supply": (PROGRAM_AT, PROGRAM_AT.replace("vdd = 5.0, ", ""),
                  "vdd of program_current is not a number"),
}


@pytest.mark.parametrize("name", LIMITS_FAULTS)
def test_limits_faults(tmp_path, capsys, name):
    old, new, says = LIMITS_FAULTS[name]
    code, out = run(capsys, tmp_path, VALUES, limits_with(tmp_path, old, new))
    assert_fails(code, out, says)


@pytest.mark.parametrize("old, new", [
    pytest.param(PROGRAM_AT, PROGRAM_AT.replace("temp = [0, 125]", 'temp = ["hot"]'),
                 id="temperature_text"),
    pytest.param(TT_CORNER, '[[corner]]\nname    = "tt"\n', id="tt_without_process"),
])
def test_garbled_limits_content_fails(tmp_path, capsys, old, new):
    code, out = run(capsys, tmp_path, VALUES, limits_with(tmp_path, old, new))
    assert_fails(code, out, str(tmp_path / "limits.toml"))


def test_missing_limits_fail(tmp_path, capsys):
    code, out = run(capsys, tmp_path, VALUES, tmp_path / "absent.toml")
    assert_fails(code, out, "No such file")


# ------------------------------------------------------------------
# Drawn sizes
# ------------------------------------------------------------------

def test_drawn_sizes():
    sized = sizes.load(SIZES)
    mn1, source = sized["efuse_bit"]["mn1"], sized["sl_driver"]["mp"]
    devices = program_hand.path_devices(CELLS)
    assert devices["program"] == [(mn1["w"], mn1["l"])] * mn1["fingers"]
    assert devices["source"] == [(source["w"], source["l"])] * source["fingers"]


def test_no_program_nmos_on_fn_fails(tmp_path, capsys):
    cells = cells_copy(tmp_path, {"efuse_bit": [("FN  WWL  VSS", "FX  WWL  VSS")]})
    code, out = run(capsys, tmp_path, VALUES, cells=cells)
    assert_fails(code, out, "no sky130_fd_pr__nfet_g5v0d10v5 with gate WWL on FN")


def test_program_nmos_on_read_word_fails(tmp_path):
    cells = cells_copy(tmp_path, {"efuse_bit": [("FN  WWL  VSS", "FN  RWL  VSS")]})
    with pytest.raises(CheckError, match="no sky130_fd_pr__nfet_g5v0d10v5 with gate WWL on FN"):
        program_hand.path_devices(cells)


@pytest.mark.parametrize("extra", ["m=2", "nf=2", "M=2"])
def test_multiplied_source_finger_fails(tmp_path, capsys, extra):
    cells = cells_copy(tmp_path, {"sl_driver": [(FINGER, f"{FINGER} {extra}")]})
    code, out = run(capsys, tmp_path, VALUES, cells=cells)
    assert_fails(code, out, "finger of sky130_fd_pr__pfet_g5v0d10v5 without plain w and l")


def test_lower_case_finger_is_counted(tmp_path):
    drawn = len(program_hand.path_devices(CELLS)["source"])
    cells = cells_copy(tmp_path, {"sl_driver": [(FINGER, "x" + FINGER[1:])]})
    assert len(program_hand.path_devices(cells)["source"]) == drawn


def test_missing_cell_file_fails(tmp_path, capsys):
    cells = cells_copy(tmp_path)
    (cells / "sl_driver.spice").unlink()
    code, out = run(capsys, tmp_path, VALUES, cells=cells)
    assert_fails(code, out, "sl_driver.spice: No such file")


def test_halved_source_pmos_lowers_hand_figure(tmp_path, hand):
    drawn = len(program_hand.path_devices(CELLS)["source"])
    text = (CELLS / "sl_driver.spice").read_text()
    removed = [line for line in text.splitlines()
               if re.match(r"XMP_(\d+)\s", line) and int(line.split()[0][4:]) > drawn // 2]
    assert len(removed) == drawn - drawn // 2
    cells = cells_copy(tmp_path, {"sl_driver": [(line + "\n", "") for line in removed]})
    assert len(program_hand.path_devices(cells)["source"]) == drawn // 2

    rows = program_hand.compare(VALUES, LIMITS, cells, tmp_path / "halved")
    halved = {temp: figure for temp, _, figure, _ in rows}
    assert set(halved) == set(hand)
    for temp in hand:
        assert halved[temp] < hand[temp]


# ------------------------------------------------------------------
# Bench, hand and tool at 27 C
# ------------------------------------------------------------------

@pytest.fixture
def agreeing(tmp_path, hand):
    """Values that agree with the hand figures at 0 C and 125 C."""
    return with_errors(tmp_path, hand, {})


def test_tool_figure_is_plausible():
    assert 0 < tool_figure() < BOUND_MA


def test_hand_and_tool_agree(hand_spot):
    assert abs(tool_figure() / hand_spot - 1) < TOLERANCE


@pytest.mark.parametrize("error, code", [
    (TOLERANCE - 0.001, 0), (-TOLERANCE + 0.001, 0), (TOLERANCE + 0.001, 1), (-TOLERANCE - 0.001, 1),
])
def test_hand_limit(tmp_path, capsys, agreeing, hand_spot, spot, error, code):
    figure = hand_spot / (1 + error)
    spot(figure, [figure, figure])
    result, out = run(capsys, tmp_path, agreeing)
    assert result == code, out
    assert spot_line(out).startswith(f"PROGRAM-HAND {['PASS', 'FAIL'][code]} at tt 5 V 27 C, "
                                     f"largest hand error {error * 100:.2f} % at bit 0 "
                                     f"(limit {TOLERANCE * 100:.1f} %), largest tool error 0.00 %")


@pytest.mark.parametrize("error, code", [
    (TOOL_TOLERANCE - 0.001, 0), (-TOOL_TOLERANCE + 0.001, 0),
    (TOOL_TOLERANCE + 0.001, 1), (-TOOL_TOLERANCE - 0.001, 1),
])
def test_tool_limit(tmp_path, capsys, agreeing, hand_spot, spot, error, code):
    spot(hand_spot * (1 + error), [hand_spot, hand_spot])
    result, out = run(capsys, tmp_path, agreeing)
    assert result == code, out
    assert spot_line(out).startswith(f"PROGRAM-HAND {['PASS', 'FAIL'][code]} at tt 5 V 27 C, "
                                     f"largest hand error 0.00 %")
    assert spot_line(out).endswith(f"largest tool error {error * 100:.2f} % at bit 0 "
                                   f"(limit {TOOL_TOLERANCE * 100:.1f} %)")


# (first, second, printed largest error, exit code), the largest error
# being that of the second hand figure and of the first tool figure
HAND_PAIRS = [(0.01, -0.07, "-7.00", 1), (-0.01, 0.07, "7.00", 1), (0.015, -0.02, "-2.00", 0)]
# The tool figure is set at the mean of the two, which keeps the hand
# errors within their limit.
TOOL_PAIRS = [(0.11, 0.08, "11.00", 1), (-0.11, -0.08, "-11.00", 1), (0.06, 0.03, "6.00", 0)]


@pytest.mark.parametrize("reverse", [False, True], ids=["in_order", "reversed"])
@pytest.mark.parametrize("pair", HAND_PAIRS, ids=["low_bad", "high_bad", "both_inside"])
def test_largest_hand_error_in_both_orders(tmp_path, capsys, agreeing, hand_spot, spot, pair,
                                           reverse):
    first, second, printed, expected = pair
    errors = [second, first] if reverse else [first, second]
    spot(hand_spot, [hand_spot / (1 + error) for error in errors])
    code, out = run(capsys, tmp_path, agreeing)
    assert code == expected, out
    assert f"largest hand error {printed} % at bit {BITS[errors.index(second)]} " in spot_line(out)


@pytest.mark.parametrize("reverse", [False, True], ids=["in_order", "reversed"])
@pytest.mark.parametrize("pair", TOOL_PAIRS, ids=["high_bad", "low_bad", "both_inside"])
def test_largest_tool_error_in_both_orders(tmp_path, capsys, agreeing, hand_spot, spot, pair,
                                           reverse):
    first, second, printed, expected = pair
    errors = [second, first] if reverse else [first, second]
    tool = hand_spot * (1 + (first + second) / 2)
    spot(tool, [tool / (1 + error) for error in errors])
    code, out = run(capsys, tmp_path, agreeing)
    assert code == expected, out
    hand_error = float(spot_line(out).split("largest hand error ")[1].split()[0])
    assert abs(hand_error) <= TOLERANCE * 100
    assert f"largest tool error {printed} % at bit {BITS[errors.index(first)]} " in spot_line(out)


@pytest.mark.parametrize("tool, figure", [(1, 2), (1, 0.5), (2, 1), (0.5, 1), (1, -1), (-1, 1)],
                         ids=["bench_doubled", "bench_halved", "tool_doubled", "tool_halved",
                              "bench_reversed", "tool_reversed"])
def test_factor_of_two_or_reversed_sense_at_27_fails(tmp_path, capsys, agreeing, hand_spot, spot,
                                                     tool, figure):
    spot(hand_spot * tool, [hand_spot * figure] * 2)
    code, out = run(capsys, tmp_path, agreeing)
    assert code == 1, out
    assert spot_line(out).startswith("PROGRAM-HAND FAIL at tt 5 V 27 C")


def test_largest_takes_a_missing_error_first():
    rows = [(0, 1.0, 1.0, 0.3), (15, 1.0, 1.0, math.nan), (3, 1.0, 1.0, -0.4)]
    assert program_hand.largest(rows, 3)[0] == 15
    assert program_hand.largest(rows[::-1], 3)[0] == 15
    assert program_hand.largest([rows[0], rows[2]], 3)[0] == 3
    assert program_hand.largest([rows[2], rows[0]], 3)[0] == 3


# ------------------------------------------------------------------
# Tool inputs
# ------------------------------------------------------------------

def test_missing_archive_fails(tmp_path, capsys, agreeing):
    code, out = run(capsys, tmp_path, agreeing, lut=tmp_path / "none")
    assert_fails(code, out, "tool prediction at tt 27 C failed: ")
    assert "tt_27C.npz: no such archive" in out
    assert "PROGRAM-HAND PASS largest error 0.00 % at tt" in out


def test_garbled_archive_fails(tmp_path, capsys, agreeing):
    folder = tmp_path / "lut"
    folder.mkdir()
    (folder / "tt_27C.npz").write_bytes(b"PK\x03\x04 not an archive")
    code, out = run(capsys, tmp_path, agreeing, lut=folder)
    assert_fails(code, out, "tt_27C.npz: truncated or not a table archive")


def test_missing_sizes_file_fails(tmp_path, capsys, agreeing):
    code, out = run(capsys, tmp_path, agreeing, sizes_path=tmp_path / "absent.toml")
    assert_fails(code, out, "absent.toml: No such file")


def test_garbled_sizes_file_fails(tmp_path, capsys, agreeing):
    path = tmp_path / "sizes.toml"
    path.write_text(SIZES.read_text().replace("[efuse_bit]", "[efuse_bit", 1))
    code, out = run(capsys, tmp_path, agreeing, sizes_path=path)
    assert_fails(code, out, "unreadable TOML")


@pytest.mark.parametrize("cell, device", [("efuse_bit", "mn1"), ("sl_driver", "mp")])
def test_sizes_other_than_drawn_fail(tmp_path, capsys, agreeing, cell, device):
    sized = sizes.load(SIZES)[cell][device]
    text = SIZES.read_text()
    old = re.search(rf"^{device}\s*=\s*\{{[^}}]*fingers = {sized['fingers']}\s*\}}",
                    text.split(f"[{cell}]")[1], re.MULTILINE).group(0)
    path = tmp_path / "sizes.toml"
    path.write_text(text.replace(old, old.replace(f"fingers = {sized['fingers']}",
                                                  f"fingers = {sized['fingers'] + 1}")))
    code, out = run(capsys, tmp_path, agreeing, sizes_path=path)
    assert_fails(code, out, f"does not draw {cell} {device} as {path} gives it")
    assert "run make netlists" in out


# ------------------------------------------------------------------
# Bench output
# ------------------------------------------------------------------

def bench_reply(bit0, bit15, early=None):
    """ngspice output of the program transient with the given selected currents in A."""
    lines = []
    for index, current in enumerate([bit0, bit15]):
        lines.append(f"m_early_{index} = {current if early is None else early!r}")
        lines.append(f"m_final_{index} = {current!r}")
    return "\n".join(lines) + "\n"


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch, hand, hand_spot):
    """Puts an ngspice that prints reply and exits with code first on the path.
    The operating points are simulated before it, so only the bench sees it."""
    tool_figure()
    monkeypatch.setattr(program_hand, "bench_currents", ORIGINAL_BENCH)

    def install(reply, code=0):
        folder = tmp_path / "bin"
        folder.mkdir(exist_ok=True)
        path = folder / "ngspice"
        path.write_text(f"#!{sys.executable}\nimport sys\nsys.stdout.write({reply!r})\n"
                        f"sys.exit({code})\n")
        path.chmod(0o755)
        monkeypatch.setenv("PATH", f"{folder}:{Path(sys.executable).parent}")
    return install


def test_bench_output_is_read_by_bit(tmp_path, capsys, agreeing, fake_ngspice):
    low, high = tool_figure() * 0.985e-3, tool_figure() * 1.005e-3
    fake_ngspice(bench_reply(low, high))
    code, out = run(capsys, tmp_path, agreeing)
    assert code == 0, out
    rows = [line.split() for line in out.splitlines()
            if line.startswith("tt") and len(line.split()) == 8]
    assert [(row[2], row[3]) for row in rows] == \
        [("0", f"{low * 1e3:.3f}"), ("15", f"{high * 1e3:.3f}")]
    assert "largest tool error 1.52 % at bit 0" in spot_line(out)
    folder = tmp_path / "hand" / "bench_tt_27"
    assert ".temp 27\n.param vdd=5.0\n" in (folder / "header.spice").read_text()
    assert (folder / "deck.sp").is_file()


BENCH_FAULTS = {
    "silent": ("", 0, "ngspice printed no value for m_early_0"),
    "garbled": ("m_early_0 = 2.0x3e-2\n", 0, "not understood: m_early_0 = 2.0x3e-2"),
    "crashed": ("", 1, "ngspice exited with 1"),
    "error": ("Error: no such vector i(v.xdut.vfuse0)\n", 0, "Error: no such vector"),
    "reversed": (bench_reply(-0.02, -0.02), 0, "bit 0: no program current"),
    "unsettled": (bench_reply(0.02, 0.02, early=0.019), 0, "bit 0: current not settled"),
}


@pytest.mark.parametrize("name", BENCH_FAULTS)
def test_bench_output_faults(tmp_path, capsys, agreeing, fake_ngspice, name):
    reply, exit_code, says = BENCH_FAULTS[name]
    fake_ngspice(reply, exit_code)
    code, out = run(capsys, tmp_path, agreeing)
    assert_fails(code, out, "program bench at tt 5 V 27 C failed: ")
    assert says in out, out


def test_bench_without_ngspice_fails(tmp_path, capsys, agreeing, hand_spot, monkeypatch):
    tool_figure()
    monkeypatch.setattr(program_hand, "bench_currents", ORIGINAL_BENCH)
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    code, out = run(capsys, tmp_path, agreeing)
    assert_fails(code, out, "program bench at tt 5 V 27 C failed: ngspice is not on the path")


def test_bench_without_control_model_fails(tmp_path, capsys, agreeing, hand_spot, monkeypatch):
    monkeypatch.setattr(program_hand, "bench_currents", ORIGINAL_BENCH)
    monkeypatch.setattr(bench, "CONTROL_MODEL", tmp_path / "absent.so")
    code, out = run(capsys, tmp_path, agreeing)
    assert_fails(code, out, "absent.so is missing")


def test_bench_without_top_cell_fails(tmp_path, capsys, agreeing, hand_spot, monkeypatch):
    monkeypatch.setattr(program_hand, "bench_currents", ORIGINAL_BENCH)
    cells = cells_copy(tmp_path)
    (cells / "otp16.spice").unlink()
    code, out = run(capsys, tmp_path, agreeing, cells=cells)
    assert_fails(code, out, "otp16.spice: No such file")


# ------------------------------------------------------------------
# End to end
# ------------------------------------------------------------------

def test_bench_at_27_agrees(tmp_path, capsys, agreeing, monkeypatch):
    monkeypatch.setattr(program_hand, "bench_currents", ORIGINAL_BENCH)
    monkeypatch.setattr(program_hand, "device_drops", ORIGINAL_DROPS)
    code, out = run(capsys, tmp_path, agreeing)
    assert code == 0, out
    assert spot_line(out).startswith("PROGRAM-HAND PASS at tt 5 V 27 C")
    folder = tmp_path / "hand" / "bench_tt_27"
    assert "m_final_1" in (folder / "ngspice.out").read_text()
    assert sorted(path.name for path in (tmp_path / "hand").iterdir()) == \
        ["bench_tt_27", "devices_tt_0", "devices_tt_125", "devices_tt_27"]


# ------------------------------------------------------------------
# Kit
# ------------------------------------------------------------------

def test_kit_header_loads_the_corner():
    text = kit.header("tt")
    includes = [line.split()[1] for line in text.splitlines() if line.startswith(".include")]
    assert len(includes) == 13
    assert all(Path(path).is_file() for path in includes)
    assert any(path.endswith("parameters_fet_tt.spice") for path in includes)


def test_pdk_root_unset(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT is not set"):
        kit.header("tt")


def test_pdk_root_unset_in_check(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    code, out = run(capsys, tmp_path, VALUES)
    assert_fails(code, out, "PDK_ROOT is not set")


def test_pdk_root_without_kit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match=f"no kit sky130A under {tmp_path}"):
        kit.header("tt")


def test_wrong_kit_name():
    with pytest.raises(kit.KitError, match="no kit nokit under"):
        kit.header("tt", kit="nokit")


def test_kit_without_model_files(tmp_path, monkeypatch):
    (tmp_path / "sky130A" / "libs.tech" / "combined").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="kit file missing: .*parameters_fet_tt.spice"):
        kit.header("tt")


@pytest.mark.parametrize("arguments, says", [
    ({"process": "nocorner"}, "unknown process corner nocorner"),
    ({"process": "tt", "res": "nocorner"}, "unknown passive corner res=nocorner"),
    ({"process": "tt", "cap": "nocorner"}, "unknown passive corner res=typical cap=nocorner"),
])
def test_unknown_corner_names(arguments, says):
    with pytest.raises(kit.KitError, match=says):
        kit.header(**arguments)


# ------------------------------------------------------------------
# Device operating points
# ------------------------------------------------------------------

def test_ngspice_missing(tmp_path, monkeypatch):
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(CheckError, match="ngspice is not on the path"):
        program_hand.device_drops("tt", 27, 4.85, program_hand.path_devices(CELLS), tmp_path)


def test_deck_error_fails(tmp_path, monkeypatch):
    devices = program_hand.path_devices(CELLS)
    monkeypatch.setattr(program_hand, "NFET", "sky130_fd_pr__nfet_nodevice")
    with pytest.raises(CheckError, match="device operating point failed at tt 27 C"):
        program_hand.device_drops("tt", 27, 4.85, devices, tmp_path)
    assert "sky130_fd_pr__nfet_nodevice" in (tmp_path / "devices_tt_27" / "deck.sp").read_text()
