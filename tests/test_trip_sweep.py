# ------------------------------------------------------------------
# test_trip_sweep.py
# Cases for the second simulation of the trip figures
# ------------------------------------------------------------------

import shutil
from pathlib import Path

import pytest

from wakes import bench, trip_sweep
from wakes.trip_sweep import FIGURES, CheckError

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "otp16.limits.toml"
CELLS = ROOT / "cells"
LOAD = "XMP0  BL    GN     VDD  VDD sky130_fd_pr__pfet_g5v0d10v5 w=2.6 l=0.5"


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
    assert trip_sweep.load_size(CELLS) == (2.6, 0.5)


@pytest.mark.parametrize("new", ["XMP0  BL    GN     VDD  VDD sky130_fd_pr__pfet_g5v0d10v5 w=2.6",
                                 "XMP0  BL    GN     VSS  VDD sky130_fd_pr__pfet_g5v0d10v5 w=2.6 l=0.5",
                                 "XMP9  BL    GN     VDD  VDD sky130_fd_pr__pfet_g5v0d10v5 w=2.6 l=0.5"])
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
    assert levels == {"vdd": "1.98", "werp0": "1.98", "werp1": "0", "wlen_rd": "1.98",
                      "load_n": "0", "load_t": "1.98", "bl_pcg": "0"}
    assert "dc r.xdut.rfuse0 2000 12500 50" in deck
    assert "Xdut vdd 0 werp0 werp1 wlen_rd load_n load_t bl_pcg output otp16" in deck


# ------------------------------------------------------------------
# Whole check
# ------------------------------------------------------------------

def test_bench_figures_off_by_two_fail(tmp_path, monkeypatch, capsys):
    real = bench.trip_run

    def doubled(setting, cell, program="ngspice"):
        return [(name, value * 2 if name == "r_trip_normal_kohm" else value)
                for name, value in real(setting, cell, program)]
    monkeypatch.setattr(bench, "trip_run", doubled)
    code = trip_sweep.main(["--cells", str(CELLS), "--folder", str(tmp_path / "run")])
    out = capsys.readouterr().out
    assert code == 1
    assert "TRIP-SWEEP FAIL" in out.splitlines()[-1]


def test_bench_figure_missing_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(bench, "trip_run", lambda setting, cell: [("r_trip_normal_kohm", 6.0)])
    code = trip_sweep.main(["--cells", str(CELLS), "--folder", str(tmp_path / "run")])
    assert code == 1
    assert "printed no r_trip_test_kohm, trip_ratio, v_m_v, i_read_ua" in capsys.readouterr().out


def test_check_passes_on_the_cells(tmp_path, capsys):
    code = trip_sweep.main(["--cells", str(CELLS), "--folder", str(tmp_path / "run")])
    out = capsys.readouterr().out
    assert code == 0, out
    assert out.splitlines()[-1].startswith("TRIP-SWEEP PASS")
    assert [line.split()[0] for line in out.splitlines()[1:5]] == list(FIGURES)
