# ------------------------------------------------------------------
# test_trip_sweep.py
# Cases for the second simulation of the trip figures
# ------------------------------------------------------------------

import re
import shutil
from pathlib import Path

import pytest

from wakes import bench, trip_sweep
from wakes.trip_sweep import FIGURES, CheckError

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "otp16.limits.toml"
CELLS = ROOT / "cells"
LOAD = "XMP0  BL    GN     VDD  VDD sky130_fd_pr__pfet_g5v0d10v5 w=4.6 l=1"


# ------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------

def limits_with(tmp_path, old, new):
    text = LIMITS.read_text()
    assert old in text
    path = tmp_path / "limits.toml"
    path.write_text(text.replace(old, new))
    return path


def cells_with(tmp_path, old, new):
    folder = tmp_path / "cells"
    shutil.copytree(CELLS, folder)
    path = folder / "bl_sense.spice"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    return folder


def rows_with(errors):
    return [(name, 1.0 + error, 1.0, error) for name, error in errors.items()]


# ------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------

@pytest.mark.parametrize("name", FIGURES)
@pytest.mark.parametrize("sign", [1, -1])
def test_error_just_inside_passes(name, sign):
    assert trip_sweep.past_limit(rows_with({name: sign * FIGURES[name] * 0.999})) == []


@pytest.mark.parametrize("name", FIGURES)
@pytest.mark.parametrize("sign", [1, -1])
def test_error_just_past_fails(name, sign):
    assert trip_sweep.past_limit(rows_with({name: sign * FIGURES[name] * 1.001})) == [name]


def test_error_not_a_number_fails():
    assert trip_sweep.past_limit(rows_with({"v_m_v": float("nan")})) == ["v_m_v"]


def test_factor_of_two_fails():
    errors = {"r_trip_normal_kohm": 1.0, "trip_ratio": -0.5, "v_m_v": 0.0, "i_read_ua": -2.0}
    assert trip_sweep.past_limit(rows_with(errors)) == ["r_trip_normal_kohm", "trip_ratio",
                                                        "i_read_ua"]


# ------------------------------------------------------------------
# Point and sizes
# ------------------------------------------------------------------

def test_point_from_limits():
    assert trip_sweep.read_point(LIMITS) == ("tt", 1.98)


@pytest.mark.parametrize("order", ["[1.62, 1.98]", "[1.98, 1.62]"])
def test_point_takes_highest_supply(tmp_path, order):
    path = limits_with(tmp_path, 'at     = {vdd = [1.62, 1.98], temp = [-40, 27, 125]}\n'
                       'about  = "selected fuse resistance',
                       f'at     = {{vdd = {order}, temp = [-40, 27, 125]}}\n'
                       'about  = "selected fuse resistance')
    assert trip_sweep.read_point(path) == ("tt", 1.98)


@pytest.mark.parametrize("old, new, pattern", [
    ('name    = "tt"', 'name    = "typical"', "no corner tt"),
    ('name   = "trip_normal"\n', 'name   = "trip_low"\n', "no row trip_normal"),
    ("vdd = [1.62, 1.98], temp = [-40, 27, 125]}\nabout  = \"selected",
     "vdd = [1.62, 1.98], temp = [-40, 125]}\nabout  = \"selected", "not run at 27 C"),
    ("vdd = [1.62, 1.98], temp = [-40, 27, 125]}\nabout  = \"selected",
     "vdd = \"high\", temp = [-40, 27, 125]}\nabout  = \"selected", "vdd of trip_normal"),
    ('kind = "analog"', 'kind = "analog', "unreadable limits"),
])
def test_garbled_limits_fail(tmp_path, old, new, pattern):
    with pytest.raises(CheckError, match=pattern):
        trip_sweep.read_point(limits_with(tmp_path, old, new))


def test_missing_limits_fail(tmp_path):
    with pytest.raises(CheckError, match="No such file"):
        trip_sweep.read_point(tmp_path / "none.toml")


def test_load_size():
    assert trip_sweep.load_size(CELLS) == (4.6, 1.0)


@pytest.mark.parametrize("new", ["XMP0  BL    GN     VDD  VDD sky130_fd_pr__pfet_g5v0d10v5 w=4.6",
                                 "XMP0  BL    GN     VSS  VDD sky130_fd_pr__pfet_g5v0d10v5 w=4.6 l=1",
                                 "XMP9  BL    GN     VDD  VDD sky130_fd_pr__pfet_g5v0d10v5 w=4.6 l=1"])
def test_load_size_unreadable(tmp_path, new):
    with pytest.raises(CheckError, match="no XMP0 from VDD to BL"):
        trip_sweep.load_size(cells_with(tmp_path, LOAD, new))


def test_load_size_missing_cell(tmp_path):
    with pytest.raises(CheckError, match="No such file"):
        trip_sweep.load_size(tmp_path)


# ------------------------------------------------------------------
# Sweep
# ------------------------------------------------------------------

@pytest.mark.parametrize("start, end", [(1.8, 0.0), (0.0, 0.5), (1.5, 1.8)])
def test_sweep_not_rising_fails(tmp_path, monkeypatch, start, end):
    def answer(deck, folder, expected):
        return {"m_rise": 6e3, "m_level": 0.5, "m_start": start, "m_end": end}
    monkeypatch.setattr(bench, "run_ngspice", answer)
    with pytest.raises(CheckError, match="not from low to high"):
        trip_sweep.sweep("* header", tmp_path / "flat.spice", ["vdd", "vss", "output"], 1.8,
                         6e3, "load_n", tmp_path)


def test_sweep_run_failure_fails(tmp_path, monkeypatch):
    def answer(deck, folder, expected):
        raise bench.BenchError("ngspice printed no value for m_rise")
    monkeypatch.setattr(bench, "run_ngspice", answer)
    with pytest.raises(CheckError, match="sweep with load_t failed: ngspice printed no value"):
        trip_sweep.sweep("* header", tmp_path / "flat.spice", ["vdd", "vss", "output"], 1.8,
                         6e3, "load_t", tmp_path)


def test_sweep_deck_drives_the_read():
    ports = ["vdd", "vss", "werp0", "werp1", "wlen_rd", "load_n", "load_t", "bl_pcg", "output"]
    deck = trip_sweep.sweep_deck("* header", "flat.spice", ports, 1.98, 5e3, "load_t")
    levels = {line.split()[1]: line.split()[3] for line in deck.splitlines() if line.startswith("V")}
    assert "Rroute vpp vdd 10\n" in deck
    assert levels == {"vpp": "1.98", "werp0": "1.98", "werp1": "0", "wlen_rd": "1.98",
                      "load_n": "0", "load_t": "1.98", "bl_pcg": "0"}
    assert "dc r.xdut.rfuse0 2000 12500 50" in deck
    assert "Xdut vdd 0 werp0 werp1 wlen_rd load_n load_t bl_pcg output otp16" in deck


# ------------------------------------------------------------------
# Recorded figures
# ------------------------------------------------------------------

CASES = ROOT / "tests" / "cases"
VALUES = CASES / "trip_values.csv"
RUNS = CASES / "trip_runs"
POINT = "tt temp=27 vdd=1.98"
LOG = RUNS / "tt_temp_27_vdd_1.98" / "command.log"


def values_with(tmp_path, row, change):
    """The recorded values with change applied to the value of row at the point."""
    lines = VALUES.read_text().splitlines()
    changed = []
    for line in lines:
        fields = line.split(",")
        if fields[0] == row and fields[1] == POINT:
            line = change(fields)
        if line is not None:
            changed.append(line)
    path = tmp_path / "values.csv"
    path.write_text("\n".join(changed) + "\n")
    return path


def scaled(factor):
    return lambda fields: ",".join([*fields[:2], repr(float(fields[2]) * factor), *fields[3:]])


def runs_with(tmp_path, text):
    folder = tmp_path / "runs" / LOG.parent.name
    folder.mkdir(parents=True)
    (folder / LOG.name).write_text(text)
    return folder.parent


def test_recorded_figures():
    figures = trip_sweep.recorded(VALUES, RUNS, 1.98)
    assert sorted(figures) == sorted(FIGURES)
    log = dict(re.findall(r"^(\w+) = (\S+)$", LOG.read_text(), re.MULTILINE))
    assert figures["r_trip_normal_kohm"][0] == float(log["r_trip_normal_kohm"])
    assert figures["trip_ratio"][0] == float(log["trip_ratio"])
    assert figures["i_read_ua"][0] == float(log["i_read_ua"])
    assert figures["v_m_v"] == [float(log["v_m_v"])] * 2


@pytest.mark.parametrize("row", ["trip_normal", "trip_ratio", "read_current"])
def test_recorded_row_missing_fails(tmp_path, row):
    with pytest.raises(CheckError, match=f"no {row} value at tt 27 C 1.98 V"):
        trip_sweep.recorded(values_with(tmp_path, row, lambda fields: None), RUNS, 1.98)


def test_recorded_value_garbled_fails(tmp_path):
    path = values_with(tmp_path, "trip_ratio", lambda fields: ",".join([*fields[:2], "two", *fields[3:]]))
    with pytest.raises(CheckError, match="unreadable value 'two'"):
        trip_sweep.recorded(path, RUNS, 1.98)


def test_recorded_after_extraction_fails(tmp_path):
    path = values_with(tmp_path, "trip_normal", lambda fields: ",".join([*fields[:4], "extracted"]))
    with pytest.raises(CheckError, match="measured on extracted, not on the schematic"):
        trip_sweep.recorded(path, RUNS, 1.98)


def test_recorded_values_missing_fails(tmp_path):
    with pytest.raises(CheckError, match="No such file"):
        trip_sweep.recorded(tmp_path / "values.csv", RUNS, 1.98)


def test_run_log_missing_fails(tmp_path):
    with pytest.raises(CheckError, match="command.log: No such file"):
        trip_sweep.recorded(VALUES, tmp_path, 1.98)


@pytest.mark.parametrize("text", ["", "v_m_v = high\n", "r_trip_normal_kohm = 5.8\n",
                                  "v_m_v = 0.669\nv_m_v = 0.66x\n"],
                         ids=["empty", "garbled", "absent", "one_garbled"])
def test_run_log_without_level_fails(tmp_path, text):
    with pytest.raises(CheckError, match="printed no readable v_m_v"):
        trip_sweep.recorded(VALUES, runs_with(tmp_path, text), 1.98)


# ------------------------------------------------------------------
# Whole check
# ------------------------------------------------------------------

def run(tmp_path, capsys, values=VALUES, runs=RUNS):
    code = trip_sweep.main([str(values), "--runs", str(runs), "--cells", str(CELLS),
                            "--folder", str(tmp_path / "run")])
    return code, capsys.readouterr().out


def test_check_passes_on_the_recorded_run(tmp_path, capsys):
    code, out = run(tmp_path, capsys)
    assert code == 0, out
    assert out.splitlines()[-1].startswith("TRIP-SWEEP PASS")
    assert [line.split()[0] for line in out.splitlines()[1:-1]] == \
        ["r_trip_normal_kohm", "trip_ratio", "v_m_v", "v_m_v", "i_read_ua"]


def test_recorded_trip_off_by_two_fails(tmp_path, capsys):
    code, out = run(tmp_path, capsys, values_with(tmp_path, "trip_normal", scaled(2.0)))
    assert code == 1
    assert out.splitlines()[-1].startswith("TRIP-SWEEP FAIL r_trip_normal_kohm past the limit")


def test_recorded_modes_swapped_fail(tmp_path, capsys):
    ratio = trip_sweep.recorded(VALUES, RUNS, 1.98)["trip_ratio"][0]
    code, out = run(tmp_path, capsys, values_with(tmp_path, "trip_ratio", scaled(1 / ratio ** 2)))
    assert code == 1
    assert out.splitlines()[-1].startswith("TRIP-SWEEP FAIL trip_ratio past the limit")


def test_recorded_level_off_fails(tmp_path, capsys):
    text = re.sub(r"^v_m_v = (\S+)$", lambda match: f"v_m_v = {float(match.group(1)) * 1.05:.6g}",
                  LOG.read_text(), flags=re.MULTILINE)
    code, out = run(tmp_path, capsys, runs=runs_with(tmp_path, text))
    assert code == 1
    assert out.splitlines()[-1].startswith("TRIP-SWEEP FAIL v_m_v past the limit")


def test_recorded_read_current_halved_fails(tmp_path, capsys):
    code, out = run(tmp_path, capsys, values_with(tmp_path, "read_current", scaled(0.5)))
    assert code == 1
    assert out.splitlines()[-1].startswith("TRIP-SWEEP FAIL i_read_ua past the limit")
