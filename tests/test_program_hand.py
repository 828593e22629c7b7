# ------------------------------------------------------------------
# test_program_hand.py
# Cases for the program current hand calculation
# ------------------------------------------------------------------

import csv
import re
import shutil
from pathlib import Path

import pytest

from wakes import kit, program_hand
from wakes.program_hand import TOLERANCE, CheckError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
VALUES = CASES / "program_values.csv"
LIMITS = ROOT / "signoff" / "otp16.limits.toml"
CELLS = ROOT / "cells"
FINGER = "XMP7    SL   GATE   VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5"

# recorded rows at the typical corner
TT_COLD = [0, 1]
TT_HOT = 2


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
    """Recorded rows with the bench value of each given row set to an error
    against the hand figure at its temperature."""
    rows = recorded_rows()
    values = {}
    for index, error in errors.items():
        temp = float(rows[index]["where"].split()[1].removeprefix("temp="))
        values[index] = hand[temp] * (1 + error)
    return with_values(tmp_path, values)


def cells_copy(tmp_path, edits=None):
    """The cells folder with each (old, new) edit of a cell file applied."""
    folder = tmp_path / "cells"
    shutil.copytree(CELLS, folder)
    for name, changes in (edits or {}).items():
        path = folder / f"{name}.spice"
        text = path.read_text()
        for old, new in changes:
            assert old in text, f"{old!r} is not in {name}.spice"
            text = text.replace(old, new)
        path.write_text(text)
    return folder


def run(capsys, tmp_path, values, limits=LIMITS, cells=CELLS):
    code = program_hand.main([str(values), "--limits", str(limits), "--cells", str(cells),
                              "--folder", str(tmp_path / "hand")])
    out = capsys.readouterr().out
    assert "Traceback" not in out
    return code, out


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
# Recorded run and tolerance
# ------------------------------------------------------------------

def test_recorded_run_agrees(tmp_path, capsys):
    code, out = run(capsys, tmp_path, VALUES)
    assert code == 0, out
    assert "PROGRAM-HAND PASS" in out
    assert sorted(path.name for path in (tmp_path / "hand").iterdir()) == \
        ["devices_tt_0", "devices_tt_125"]
    assert (tmp_path / "hand" / "devices_tt_125" / "deck.sp").is_file()


def test_hand_figures_are_plausible(hand):
    assert set(hand) == {0.0, 125.0}
    assert 15 < hand[125.0] < hand[0.0] < 25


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


def test_factor_of_two_fails(tmp_path, capsys, drops):
    value = float(recorded_rows()[TT_HOT]["value"])
    code, out = run(capsys, tmp_path, with_values(tmp_path, {TT_HOT: value * 2}))
    assert code == 1, out
    assert "PROGRAM-HAND FAIL" in out


# (first, second, printed largest error, exit code)
PAIRS = [(0.01, -0.07, "-7.00", 1), (-0.01, 0.07, "7.00", 1), (0.03, -0.04, "-4.00", 0)]


@pytest.mark.parametrize("reverse", [False, True], ids=["in_order", "reversed"])
@pytest.mark.parametrize("pair", PAIRS, ids=["low_bad", "high_bad", "both_inside"])
def test_largest_error_in_both_orders(tmp_path, capsys, hand, pair, reverse):
    first, second, printed, expected = pair
    errors = [first, second][::-1] if reverse else [first, second]
    code, out = run(capsys, tmp_path, with_errors(tmp_path, hand, dict(zip(TT_COLD, errors))))
    assert code == expected, out
    assert f"largest error {printed} % at tt 0 C" in out


def test_swapped_temperatures_fail(tmp_path, capsys, drops):
    # the 0 C and 125 C figures differ by about 8 %, more than the limit
    rows = recorded_rows()
    cold, hot = rows[TT_COLD[0]]["value"], rows[TT_HOT]["value"]
    values = {index: hot for index in TT_COLD} | {TT_HOT: cold}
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
    devices = program_hand.path_devices(CELLS)
    assert devices["program"] == [(10.0, 0.5)] * 6
    assert devices["source"] == [(10.0, 0.5)] * 30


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
    cells = cells_copy(tmp_path, {"sl_driver": [(FINGER, "x" + FINGER[1:])]})
    assert len(program_hand.path_devices(cells)["source"]) == 30


def test_missing_cell_file_fails(tmp_path, capsys):
    cells = cells_copy(tmp_path)
    (cells / "sl_driver.spice").unlink()
    code, out = run(capsys, tmp_path, VALUES, cells=cells)
    assert_fails(code, out, "sl_driver.spice: No such file")


def test_halved_source_pmos_lowers_hand_figure(tmp_path, hand):
    text = (CELLS / "sl_driver.spice").read_text()
    removed = [line for line in text.splitlines()
               if re.match(r"XMP(\d+)\s", line) and int(line.split()[0][3:]) > 15]
    assert len(removed) == 15
    cells = cells_copy(tmp_path, {"sl_driver": [(line + "\n", "") for line in removed]})
    assert len(program_hand.path_devices(cells)["source"]) == 15

    rows = program_hand.compare(VALUES, LIMITS, cells, tmp_path / "halved")
    halved = {temp: figure for temp, _, figure, _ in rows}
    assert set(halved) == set(hand)
    for temp in hand:
        assert halved[temp] < hand[temp]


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
