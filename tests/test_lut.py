# ------------------------------------------------------------------
# test_lut.py
# Lookup tables: build, archive, interpolation and checks
# ------------------------------------------------------------------

import os
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

from wakes import kit, lut

SMALL = lut.Grid(vgs=((0.0, 2.0, 0.5), (3.0, 5.0, 1.0)),
                 vds=((0.0, 0.2, 0.1), (1.0, 5.0, 2.0)),
                 vsb=(0.0, 0.5),
                 lengths=(0.5, 2.0),
                 temps=(-40, 125))


def needs_kit():
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set, so the sky130A models can't be found")
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH")


# ------------------------------------------------------------------
# Synthetic archives
# ------------------------------------------------------------------

def narrow(width):
    return 1 + 1 / width


def synthetic(folder, corner="tt", temp=27, scale=1.0, grid=SMALL):
    """Archive whose current is scale * (VGS + 2 VDS + 3 VSB) * L * (1 + 1/W) per um,
    gm its VGS slope."""
    vgs, vds, vsb = grid.axis("vgs"), grid.axis("vds"), grid.axis("vsb")
    widths, lengths = grid.axis("widths"), grid.axis("lengths")
    width, length, bulk, drain, gate = np.meshgrid(widths, lengths, vsb, vds, vgs, indexing="ij")
    arrays = {}
    for device in lut.DEVICES:
        for param in lut.PARAMS:
            arrays[device, param] = np.full(length.shape, 1e-15)
        arrays[device, "id"] = scale * 1e-6 * (gate + 2 * drain + 3 * bulk) * length * narrow(width)
        arrays[device, "gm"] = scale * 1e-6 * length * narrow(width)
    path = Path(folder) / lut.archive_name(corner, temp)
    lut.save_archive(path, arrays, grid, kit.KIT, corner, temp)
    return path


def test_archive_round_trip_and_interpolation(tmp_path):
    synthetic(tmp_path)
    table = lut.load(tmp_path, "tt", 27)
    assert table.corner == "tt" and table.temp == 27 and list(table.widths) == list(SMALL.widths)
    value = table("nfet", "id", 2.0, 1.7, 0.13, 0.2, width=10.0)
    assert value == pytest.approx(1e-6 * (1.7 + 0.26 + 0.6) * 2.0 * narrow(10), rel=1e-6)
    array = table("pfet", "id", 0.5, [1.0, 4.5], [0.1, 3.0], 0.0, width=10.0)
    assert array == pytest.approx([1e-6 * 1.2 * 0.5 * narrow(10), 1e-6 * 10.5 * 0.5 * narrow(10)],
                                  rel=1e-6)


@pytest.mark.parametrize("width", [1.0, 1.6, 2.5, 4.0, 7.5, 10.0])
def test_width_is_blended_in_reciprocal_width(tmp_path, width):
    synthetic(tmp_path)
    table = lut.load(tmp_path, "tt", 27)
    value = table("nfet", "id", 0.5, 1.0, 0.1, 0.0, width=width)
    assert value == pytest.approx(1e-6 * 1.2 * 0.5 * narrow(width), rel=1e-6)


def test_single_point_equals_the_interpolator(tmp_path):
    synthetic(tmp_path)
    table = lut.load(tmp_path, "tt", 27)
    points = [(1.7, 0.13, 0.2), (0.0, 0.0, 0.0), (5.0, 5.0, 0.5), (2.99, 0.21, 0.49)]
    for vgs, vds, vsb in points:
        for width in (1.0, 4.0, 10.0):
            single = table("nfet", "gm", 2.0, vgs, vds, vsb, width=width)
            array = table("nfet", "gm", 2.0, [vgs], [vds], [vsb], width=width)
            assert single == pytest.approx(float(array[0]), rel=1e-12)


@pytest.mark.parametrize("width", [0.99, 10.01, 0.0, -2.5, float("nan")])
def test_width_outside_the_table_is_refused(tmp_path, width):
    synthetic(tmp_path)
    table = lut.load(tmp_path, "tt", 27)
    with pytest.raises(lut.LutError, match="W = .* is outside the table widths|is not a number"):
        table("nfet", "id", 0.5, 1.0, 0.1, 0.0, width=width)


def test_width_must_be_given(tmp_path):
    synthetic(tmp_path)
    table = lut.load(tmp_path, "tt", 27)
    with pytest.raises(TypeError, match="width"):
        table("nfet", "id", 0.5, 1.0, 0.1, 0.0)


@pytest.mark.parametrize("point, axis", [((5.01, 1.0, 0.0), "VGS"), ((-0.01, 1.0, 0.0), "VGS"),
                                         ((1.0, 5.2, 0.0), "VDS"), ((1.0, 1.0, 0.6), "VSB"),
                                         ((1.0, 1.0, -0.1), "VSB")])
def test_point_outside_grid_is_refused(tmp_path, point, axis):
    synthetic(tmp_path)
    table = lut.load(tmp_path, "tt", 27)
    with pytest.raises(lut.LutError, match=rf"{axis} = .* is outside the table"):
        table("nfet", "id", 0.5, *point, width=10.0)


def test_length_off_table_is_refused(tmp_path):
    synthetic(tmp_path)
    table = lut.load(tmp_path, "tt", 27)
    with pytest.raises(lut.LutError, match="L = 1 um is not a table length"):
        table("nfet", "id", 1.0, 1.0, 1.0, width=10.0)


def test_unknown_device_and_parameter(tmp_path):
    synthetic(tmp_path)
    table = lut.load(tmp_path, "tt", 27)
    with pytest.raises(lut.LutError, match="no device"):
        table("bjt", "id", 0.5, 1.0, 1.0, width=10.0)
    with pytest.raises(lut.LutError, match="no parameter"):
        table("nfet", "vth", 0.5, 1.0, 1.0, width=10.0)


def test_missing_archive(tmp_path):
    with pytest.raises(lut.LutError, match="no such archive"):
        lut.load(tmp_path, "tt", 27)


def test_truncated_archive(tmp_path):
    path = synthetic(tmp_path)
    data = path.read_bytes()
    path.write_bytes(data[:len(data) // 2])
    with pytest.raises(lut.LutError, match="truncated"):
        lut.load(tmp_path, "tt", 27)


def test_archive_without_a_table(tmp_path):
    path = synthetic(tmp_path)
    with np.load(path) as archive:
        content = {key: archive[key] for key in archive.files if key != "pfet.cdd"}
    np.savez(path, **content)
    with pytest.raises(lut.LutError, match="no pfet.cdd"):
        lut.load(tmp_path, "tt", 27)


def test_archive_with_a_hole(tmp_path):
    path = synthetic(tmp_path)
    with np.load(path) as archive:
        content = {key: archive[key] for key in archive.files}
    content["nfet.gm"][0, 0, 0, 0, 0] = np.nan
    np.savez(path, **content)
    with pytest.raises(lut.LutError, match="nfet gm does not fill the grid"):
        lut.load(tmp_path, "tt", 27)


# ------------------------------------------------------------------
# Raw files and sweeps
# ------------------------------------------------------------------

def raw_plot(names, rows):
    header = ["Title: test", "Plotname: DC transfer characteristic", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    body = np.array(rows, dtype="<f8").tobytes()
    return ("\n".join(header) + "\nBinary:\n").encode() + body


def test_raw_reader(tmp_path):
    path = tmp_path / "sweeps.raw"
    path.write_bytes(raw_plot(["v(g)", "v(d)"], [[0, 1], [2, 3]]) + raw_plot(["v(g)"], [[5]]))
    plots = lut.read_raw(path)
    assert len(plots) == 2
    assert list(plots[0]["v(d)"]) == [1, 3] and list(plots[1]["v(g)"]) == [5]


def test_raw_reader_refuses_truncated_and_garbled(tmp_path):
    path = tmp_path / "sweeps.raw"
    path.write_bytes(raw_plot(["v(g)", "v(d)"], [[0, 1], [2, 3]])[:-4])
    with pytest.raises(lut.LutError, match="truncated"):
        lut.read_raw(path)
    path.write_bytes(raw_plot(["v(g)"], [[0]]).replace(b"No. Points: 1", b"No. Points: x"))
    with pytest.raises(lut.LutError, match="garbled header"):
        lut.read_raw(path)
    path.write_bytes(b"Title: nothing\n")
    with pytest.raises(lut.LutError, match="no binary section"):
        lut.read_raw(path)
    with pytest.raises(lut.LutError, match="No such file"):
        lut.read_raw(tmp_path / "none.raw")


def test_sweep_count_must_match_grid():
    with pytest.raises(lut.LutError, match="sweeps in the raw file"):
        lut.tables([{}], SMALL)


def test_grid_point_placement_refuses_off_grid_values():
    axis = np.array([0.0, 0.1, 0.2])
    assert list(lut.place(axis, np.array([0.2, 0.0]), "VDS")) == [2, 0]
    with pytest.raises(lut.LutError, match="off the grid"):
        lut.place(axis, np.array([0.15]), "VDS")


def test_deck_sweeps_every_segment_at_every_bias(monkeypatch, tmp_path):
    needs_kit()
    deck = lut.sweep_deck("tt", SMALL, "out.raw")
    sweeps = [line for line in deck.splitlines() if line.startswith("dc ")]
    assert len(sweeps) == len(SMALL.temps) * len(SMALL.vsb) * len(SMALL.vds) * len(SMALL.vgs)
    assert "alter vsb dc=-0.5" in deck and "option temp=-40" in deck
    assert deck.count("sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2") == 1


# ------------------------------------------------------------------
# Bad kit
# ------------------------------------------------------------------

def test_unset_pdk_root_writes_nothing(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    out = tmp_path / "lut"
    with pytest.raises(kit.KitError, match="PDK_ROOT is not set"):
        lut.build(out, ("tt",), SMALL)
    assert not out.exists()


def test_unknown_kit_writes_nothing(tmp_path, capsys):
    needs_kit()
    out = tmp_path / "lut"
    assert lut.main(["--out", str(out), "--kit", "nokit", "--corners", "tt"]) == 1
    assert "no kit nokit" in capsys.readouterr().out
    assert not out.exists()


def test_unknown_corner_writes_nothing(tmp_path):
    needs_kit()
    out = tmp_path / "lut"
    with pytest.raises(lut.LutError, match="unknown process corner xx"):
        lut.build(out, ("tt", "xx"), SMALL)
    assert not out.exists()


# ------------------------------------------------------------------
# Build and checks on the kit
# ------------------------------------------------------------------

def test_small_build_matches_direct_points(tmp_path):
    needs_kit()
    paths = lut.build(tmp_path, ("tt",), SMALL, jobs=1, progress=lambda line: None)
    assert sorted(path.name for path in paths) == ["tt_-40C.npz", "tt_125C.npz"]
    assert not (tmp_path / "runs" / "tt" / "sweeps.raw").exists()

    # A grid point is exact, so it must equal a direct operating point.
    table = lut.load(tmp_path, "tt", 125)
    point = lut.CHECK_POINTS["nfet"]
    grid_point = {"length": 0.5, "vgs": 2.0, "vds": 0.1, "vsb": 0.5, "width": 2.5}
    saved = dict(point)
    try:
        point.update(grid_point)
        direct = lut.direct_points("tt", [125], tmp_path / "direct")
    finally:
        point.clear()
        point.update(saved)
    current, gm = direct[125]["nfet"]
    assert table("nfet", "id", 0.5, 2.0, 0.1, 0.5, width=2.5) == pytest.approx(current, rel=0.01)
    assert table("nfet", "gm", 0.5, 2.0, 0.1, 0.5, width=2.5) == pytest.approx(gm, rel=0.01)


def rows_with(error, limit=lut.CHECK_TOLERANCE):
    return ("point", 1 + error, 1.0, error, limit)


@pytest.mark.parametrize("error, passes", [(0.0199, True), (-0.0199, True),
                                           (0.0201, False), (-0.0201, False)])
def test_check_limit_in_both_senses(error, passes):
    assert lut.verdict(rows_with(error)) is passes


@pytest.mark.parametrize("slow, fast, passes", [(1.0, 2.0, True), (2.0, 1.0, False), (1.0, 1.0, False)])
def test_corner_sense(slow, fast, passes):
    assert lut.verdict(("ss below ff", slow, fast, slow / fast - 1, None)) is passes


def test_slope_check_catches_gm_twice_the_slope(tmp_path):
    synthetic(tmp_path)
    table = lut.load(tmp_path, "tt", 27)
    point = {"length": 0.5, "vgs": 1.25, "vds": 0.1, "vsb": 0.0, "width": 10.0}
    gm, slope = lut.slope_check(table, "nfet", point)
    assert gm == pytest.approx(slope, rel=1e-6)
    table.values["nfet", "gm"] = table.values["nfet", "gm"] * 2
    table.interpolators.clear()
    gm, slope = lut.slope_check(table, "nfet", point)
    assert gm / slope - 1 == pytest.approx(1.0, rel=1e-6)


def test_main_reports_failed_checks(monkeypatch, tmp_path, capsys):
    rows = [("a", 1.0, 1.0, 0.0, 0.02), ("b", 1.03, 1.0, 0.03, 0.02), ("c", 2.0, 1.0, 1.0, None)]
    monkeypatch.setattr(lut, "check", lambda *args, **kwargs: rows)
    assert lut.main(["--out", str(tmp_path), "--check-only"]) == 1
    out = capsys.readouterr().out
    assert "LUT FAIL b" in out and "LUT FAIL c" in out and out.rstrip().endswith("limit 2 %)")


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("past, passes", [(0.001, False), (-0.001, True)], ids=["past", "inside"])
def test_slope_limit_in_both_senses(tmp_path, sign, past, passes):
    synthetic(tmp_path)
    table = lut.load(tmp_path, "tt", 27)
    table.values["nfet", "gm"] = table.values["nfet", "gm"] * (1 + sign * (lut.SLOPE_TOLERANCE + past))
    table.interpolators.clear()
    point = {"length": 0.5, "vgs": 1.25, "vds": 0.1, "vsb": 0.0, "width": 10.0}
    gm, slope = lut.slope_check(table, "nfet", point)
    row = ("gm/slope", gm, slope, gm / slope - 1, lut.SLOPE_TOLERANCE)
    assert bool(lut.verdict(row)) is passes


# ------------------------------------------------------------------
# ngspice that fails
# ------------------------------------------------------------------

def stand_in_ngspice(tmp_path, monkeypatch, output, code=0):
    """An ngspice on the path that prints output and exits with code."""
    folder = tmp_path / "bin"
    folder.mkdir(exist_ok=True)
    path = folder / "ngspice"
    path.write_text(f"#!{sys.executable}\nimport sys\nsys.stdout.write({output!r})\nsys.exit({code})\n")
    path.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


def analyses(temps):
    return "".join(f"Doing analysis at TEMP = {temp:f} and TNOM = 27.000000\n" for temp in temps
                   for _ in range(len(SMALL.vsb) * len(SMALL.vds) * len(SMALL.vgs)))


@pytest.mark.parametrize("output, code", [(analyses(SMALL.temps) + lut.MARKER + "\n", 1),
                                          (analyses(SMALL.temps), 0)], ids=["exit", "no_marker"])
def test_sweep_failure_fails(tmp_path, monkeypatch, output, code):
    needs_kit()
    stand_in_ngspice(tmp_path, monkeypatch, output, code)
    with pytest.raises(lut.LutError, match="ngspice sweep at tt failed"):
        lut.run_corner("tt", SMALL, tmp_path / "run", kit.KIT)


def test_sweep_at_other_temperature_fails(tmp_path, monkeypatch):
    needs_kit()
    stand_in_ngspice(tmp_path, monkeypatch, analyses((-40, 27)) + lut.MARKER + "\n")
    with pytest.raises(lut.LutError, match="ran at other temperatures than"):
        lut.run_corner("tt", SMALL, tmp_path / "run", kit.KIT)


def direct_output(values):
    lines = [f"-i(vdn) = {value:e}" for value in values]
    return "\n".join(lines) + f"\n{lut.MARKER}\n"


def test_short_direct_point_fails(tmp_path, monkeypatch):
    needs_kit()
    stand_in_ngspice(tmp_path, monkeypatch, direct_output([1e-4, 2e-4, 3e-4]))
    with pytest.raises(lut.LutError, match="printed 3 values, 4 expected"):
        lut.direct_points("tt", [27], tmp_path / "direct")


def test_direct_point_failure_fails(tmp_path, monkeypatch):
    needs_kit()
    stand_in_ngspice(tmp_path, monkeypatch, direct_output([1e-4] * 4), code=1)
    with pytest.raises(lut.LutError, match="direct operating point at tt failed"):
        lut.direct_points("tt", [27], tmp_path / "direct")
