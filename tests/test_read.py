# ------------------------------------------------------------------
# test_read.py
# Read-path equations on the lookup tables
# ------------------------------------------------------------------

import math
from pathlib import Path

import pytest

from wakes import lut, read, sizes

ROOT = Path(__file__).resolve().parent.parent
SIZES = ROOT / "design" / "otp16_sizes.toml"


@pytest.fixture(scope="module")
def table():
    path = ROOT / "build" / "lut" / lut.archive_name("ss", 125)
    if not path.exists():
        pytest.fail("build/lut has no tables; run `make` first")
    return lut.Table(path)


@pytest.fixture(scope="module")
def path():
    return read.read_path(sizes.load(SIZES))


def test_missing_device_fails():
    cells = sizes.load(SIZES)
    del cells["bl_sense"]["mpi"]
    with pytest.raises(read.ReadError, match="no bl_sense mpi"):
        read.read_path(cells)


def test_unknown_mode_fails(table, path):
    with pytest.raises(read.ReadError, match="no read mode 'fast'"):
        read.trips(table, path, 1.62, ("normal", "fast"))


def test_cell_branch_holds_its_own_equations(table, path):
    found = read.trip(table, path, 1.62, "normal")
    mn2, load = path["mn2"], path["mp0"]
    vdd = found.vdd
    assert read.current(table, load, vdd, vdd - found.vm) == pytest.approx(found.load, rel=1e-9)
    carried = read.current(table, mn2, vdd - found.vfn, found.vm - found.vfn, found.vfn)
    assert carried == pytest.approx(found.load, rel=1e-6)
    assert found.ohms == pytest.approx((found.vfn - found.vsl) / found.load, rel=1e-12)
    assert 0 < found.vsl < found.vfn < found.vm < vdd < 1.62


def test_routing_drop_is_the_macro_current(table, path):
    found = read.trip(table, path, 1.62, "normal")
    stage = read.switching_point(table, path, found.vdd)
    drop = (1.62 - found.vdd) / 10.0
    assert drop == pytest.approx(found.load + stage.replica + stage.sink, rel=0.01)
    assert read.trip(table, path, 1.62, "normal", route=0.0).vdd == 1.62


def test_test_read_trips_higher_by_about_the_load_ratio(table, path):
    found = read.trips(table, path, 1.62)
    ratio = found["test"].ohms / found["normal"].ohms
    drawn = path["mp0"].width / path["mp1"].width
    assert abs(ratio / drawn - 1) < 0.25
    assert found["test"].vm == pytest.approx(found["normal"].vm, abs=0.005)


def test_stage_outside_its_range_fails(table, path):
    weak = read.Path({**path.devices, "mpi": read.Device("pfet", 0.001, 0.001, 1.0)})
    with pytest.raises(read.ReadError):
        read.trip(table, weak, 1.62, "normal")


def test_read_current_falls_with_the_fuse(table, path):
    low = read.read_current(table, path, 1.62, 50.0)
    high = read.read_current(table, path, 1.62, 2000.0)
    assert 0 < high.fuse < low.fuse
    assert low.supply > low.fuse


# ------------------------------------------------------------------
# Mismatch
# ------------------------------------------------------------------

def test_sigma_of_one_device_follows_its_area():
    small = read.Device("pfet", 1.0, 1.0, 0.5)
    large = read.Device("pfet", 4.0, 4.0, 0.5)
    assert read.sigma_vth(small) == pytest.approx(12e-3 / math.sqrt(0.5))
    assert read.sigma_vth(small) / read.sigma_vth(large) == pytest.approx(2.0)
    assert read.sigma_vth(read.Device("nfet", 1.0, 1.0, 0.5)) == pytest.approx(8.2e-3 / math.sqrt(0.5))


def test_spread_equals_full_resolution_of_each_shift(table, path):
    """The split into stage slopes and branch shifts against a re-solve of every shifted path."""
    found = read.spread(table, path, 1.62)
    nominal = {mode: math.log(value.ohms) for mode, value in read.trips(table, path, 1.62).items()}
    terms = {"normal": 0.0, "test": 0.0, "ratio": 0.0}
    for name, device in path.devices.items():
        moved = read.trips(table, path.shifted(name, read.OFFSET_STEP), 1.62)
        slope = {mode: (math.log(moved[mode].ohms) - nominal[mode]) / read.OFFSET_STEP
                 for mode in read.MODES}
        sigma = read.sigma_vth(device)
        terms["normal"] += (slope["normal"] * sigma) ** 2
        terms["test"] += (slope["test"] * sigma) ** 2
        terms["ratio"] += ((slope["test"] - slope["normal"]) * sigma) ** 2
    for key, value in terms.items():
        assert found[key] == pytest.approx(math.sqrt(value), rel=0.02)


def test_load_of_the_other_mode_does_not_move_a_trip(table, path):
    base = read.trips(table, path, 1.62)
    moved = read.trips(table, path.shifted("mp1", 0.01), 1.62)
    assert moved["normal"].ohms == base["normal"].ohms
    assert moved["test"].ohms > base["test"].ohms


def test_stage_slopes_must_cover_the_stage(table, path):
    slopes = read.stage_slopes(table, path, 1.62)
    del slopes["mpi"]
    with pytest.raises(read.ReadError, match="stage slopes"):
        read.spread(table, path, 1.62, slopes)


@pytest.mark.parametrize("corner, temp, supply", [("ss", 125, 1.62), ("sf", -40, 1.62)])
def test_level_slope_by_hand(corner, temp, supply):
    """With the load as a current source and MN2 dropping little, the trip
    grows as the cell node does, so dln(R)/dV_M is about 1 / (V_FN - V_SL)."""
    table = lut.load(ROOT / "build" / "lut", corner, temp)
    path = read.read_path(sizes.load(SIZES))
    found = read.trip(table, path, supply, "normal")
    assert read.level_slope(table, path, supply) == pytest.approx(1 / (found.vfn - found.vsl), rel=0.15)
