# ------------------------------------------------------------------
# test_trip_hand.py
# Cases for the hand calculation of the read trip
# ------------------------------------------------------------------

import csv
import math
import sys
from pathlib import Path

import pytest

from cell_tools import cells_copy
from wakes import bench, read, sizes, trip_hand
from wakes.trip_hand import FIGURES, FIT_GATES, SUPPLY, CheckError, Fit

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells"
SIZES = ROOT / "design" / "otp16_sizes.toml"
LUT = ROOT / "build" / "lut"
BITS = list(bench.TRIP_BITS)
PLACE = "tt 1.8 V 27 C"
SINK = "XMNS  SO    ND     VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=1   l=2"

# Trip rows of a recorded sign-off run. The trip falls as the supply
# rises, so the hand figures at 1.8 V are held to the rows at 1.62 and
# 1.98 V, widened by a spread that a factor of 2 or a swap of the read
# modes still falls far outside.
RECORDED    = ROOT / "tests" / "cases" / "trip_values.csv"
HAND_SPREAD = 0.20

# plain devices of the kind the kit gives at 1.8 V
NMOS = Fit(0.6, 100e-6)
PMOS = Fit(0.8, 50e-6)


# ------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------

def run(capsys, tmp_path, cells=CELLS, sizes_path=SIZES, lut=LUT):
    code = trip_hand.main(["--cells", str(cells), "--sizes", str(sizes_path), "--lut", str(lut),
                           "--folder", str(tmp_path / "hand")])
    out = capsys.readouterr().out
    assert "Traceback" not in out
    return code, out


def verdict(out):
    lines = [line for line in out.splitlines() if line.startswith("TRIP-HAND ")]
    assert len(lines) == 1 and out.rstrip().endswith(lines[0]), out
    return lines[0]


def assert_fails(code, out, says):
    assert code == 1, out
    assert verdict(out).startswith("TRIP-HAND FAIL "), out
    assert says in out, out


# The operating points are simulated once per session and reused, so the
# cases of the comparison do not rerun ngspice for the same sizes.
FITS = {}
ORIGINAL_FITS = trip_hand.device_fits
ORIGINAL_TOOL = trip_hand.tool_figures
ORIGINAL_BENCH = trip_hand.bench_figures


def cached_fits(process, temp, supply, devices, folder):
    key = (process, temp, supply, tuple((name, tuple(drawn)) for name, drawn in devices.items()))
    if key not in FITS:
        FITS[key] = ORIGINAL_FITS(process, temp, supply, devices, folder)
    return FITS[key]


def drawn_fits(folder):
    return cached_fits(trip_hand.PROCESS, trip_hand.TEMP, SUPPLY, trip_hand.drawn_devices(CELLS),
                       folder)


@pytest.fixture(scope="session")
def fit_folder(tmp_path_factory):
    return tmp_path_factory.mktemp("fits")


@pytest.fixture
def hand_figures(fit_folder):
    return lambda: trip_hand.hand_trip(drawn_fits(fit_folder))[2]


@pytest.fixture(autouse=True)
def stand_ins(monkeypatch, hand_figures):
    """Cached operating points, and the hand figures as tool and bench figures.
    The trip bench takes about 20 s, so it runs only in make check-trip-hand."""
    monkeypatch.setattr(trip_hand, "device_fits", cached_fits)
    monkeypatch.setattr(trip_hand, "tool_figures", lambda *args: dict(hand_figures()))
    monkeypatch.setattr(trip_hand, "bench_figures",
                        lambda *args: {bit: dict(hand_figures()) for bit in BITS})


@pytest.fixture
def hand(hand_figures):
    return hand_figures()


@pytest.fixture
def spot(monkeypatch):
    """Sets the tool figures and the bench figures of each bit."""
    def figures(tool, benches):
        monkeypatch.setattr(trip_hand, "tool_figures", lambda *args: dict(tool))
        monkeypatch.setattr(trip_hand, "bench_figures",
                            lambda *args: {bit: dict(figure) for bit, figure in zip(BITS, benches)})
    return figures


def moved(figures, name, error):
    """figures with one figure set so that the given one reads `error` against it."""
    return dict(figures, **{name: figures[name] / (1 + error)})


# ------------------------------------------------------------------
# Square law
# ------------------------------------------------------------------

def test_fit_recovers_the_square_law():
    device = Fit(0.72, 150e-6)
    currents = [device.factor / 2 * (gate - device.threshold) ** 2 for gate in FIT_GATES]
    result = trip_hand.fit("mp0", currents)
    assert result.threshold == pytest.approx(device.threshold, rel=1e-12)
    assert result.factor == pytest.approx(device.factor, rel=1e-12)


@pytest.mark.parametrize("currents", [(2e-5, 1e-5), (0.0, 1e-5), (1e-5, 1e-5), (-1e-6, 1e-5),
                                      (math.nan, 1e-5)],
                         ids=["falling", "zero", "flat", "negative", "nan"])
def test_fit_refuses_currents_that_do_not_rise(currents):
    with pytest.raises(CheckError, match="mn2: drain currents .* do not rise from zero"):
        trip_hand.fit("mn2", currents)


def test_drain_current_regions():
    assert trip_hand.drain_current(NMOS, 0.5, 1.0) == 0.0
    edge = 1.8 - NMOS.threshold
    assert trip_hand.drain_current(NMOS, 1.8, edge) == pytest.approx(NMOS.factor / 2 * edge ** 2)
    assert trip_hand.drain_current(NMOS, 1.8, edge - 1e-9) == pytest.approx(
        trip_hand.drain_current(NMOS, 1.8, edge), rel=1e-6)
    assert trip_hand.drain_current(NMOS, 1.8, 0.1) == pytest.approx(NMOS.factor * (edge - 0.05) * 0.1)


# ------------------------------------------------------------------
# Closed forms against the balance of currents
# ------------------------------------------------------------------

@pytest.mark.parametrize("replica, diode, triode", [
    (Fit(0.75, 73e-6), Fit(0.75, 39e-6), True),
    (Fit(1.0, 2e-6), Fit(0.5, 400e-6), False),
], ids=["replica_triode", "replica_saturated"])
def test_diode_voltage_balances(replica, diode, triode):
    vnd = trip_hand.diode_voltage(replica, diode, SUPPLY)
    up = trip_hand.drain_current(replica, SUPPLY, SUPPLY - vnd)
    assert up > 0
    assert up == pytest.approx(trip_hand.drain_current(diode, vnd, vnd), rel=1e-9)
    assert (SUPPLY - vnd < SUPPLY - replica.threshold) == triode


@pytest.mark.parametrize("up, down", [(PMOS, NMOS), (NMOS, PMOS), (PMOS, PMOS)])
def test_inverter_threshold_balances(up, down):
    vinv = trip_hand.inverter_threshold(up, down, SUPPLY)
    assert trip_hand.drain_current(up, SUPPLY - vinv, SUPPLY - vinv) == pytest.approx(
        trip_hand.drain_current(down, vinv, vinv), rel=1e-9)


def test_inverter_without_switching_point_fails():
    with pytest.raises(CheckError, match="no switching point"):
        trip_hand.inverter_threshold(Fit(1.0, 50e-6), Fit(0.9, 100e-6), SUPPLY)


@pytest.mark.parametrize("sink, vinv, triode", [(14e-6, 0.8, False), (2e-6, 1.6, True)],
                         ids=["saturated", "triode"])
def test_switching_voltage_balances(sink, vinv, triode):
    vm = trip_hand.switching_voltage(sink, SUPPLY, vinv, PMOS)
    assert (SUPPLY - vinv < SUPPLY - vm - PMOS.threshold) == triode
    assert trip_hand.drain_current(PMOS, SUPPLY - vm, SUPPLY - vinv) == pytest.approx(sink, rel=1e-9)


@pytest.mark.parametrize("sink, says", [(0.0, "sink carries no current"),
                                        (5e-3, "outside the supply")])
def test_switching_voltage_refuses(sink, says):
    with pytest.raises(CheckError, match=says):
        trip_hand.switching_voltage(sink, SUPPLY, 0.8, PMOS)


def test_source_line_balances():
    device = Fit(0.55, 5.3e-3)
    vsl = trip_hand.source_line(device, SUPPLY, 80e-6)
    assert 0 < vsl < 0.1
    assert trip_hand.drain_current(device, SUPPLY, vsl) == pytest.approx(80e-6, rel=1e-9)


def test_source_line_too_weak_fails():
    with pytest.raises(CheckError, match="SL NMOS cannot hold SL"):
        trip_hand.source_line(Fit(0.55, 1e-6), SUPPLY, 80e-6)


@pytest.mark.parametrize("vm", [0.55, 1.5], ids=["triode", "saturated"])
def test_cell_drop_balances(vm):
    device = Fit(0.55, 2e-3)
    drop = trip_hand.cell_drop(device, SUPPLY, vm, 80e-6)
    vfn = vm - drop
    assert 0 < drop < vm
    assert trip_hand.drain_current(device, SUPPLY - vfn, drop) == pytest.approx(80e-6, rel=1e-9)


def test_branch_with_everything_across_the_cell_fails():
    fits = {"mp0": Fit(0.8, 1e-3), "mn": Fit(0.55, 5e-3), "mn2": Fit(0.55, 2e-5)}
    with pytest.raises(CheckError, match="normal read: MN2 and the SL NMOS take all of V_M"):
        trip_hand.branch(fits, SUPPLY, 0.55, "normal")


def test_trip_by_arithmetic():
    fits = {"mpr": Fit(0.75, 73e-6), "mnd": Fit(0.75, 39e-6), "mns": Fit(0.75, 39e-6),
            "mpi": Fit(0.79, 150e-6), "mpv": Fit(0.73, 59e-6), "mnv": Fit(0.57, 136e-6),
            "mp0": Fit(0.79, 163e-6), "mp1": Fit(0.75, 79e-6), "mn2": Fit(0.54, 2e-3),
            "mn": Fit(0.55, 5.3e-3)}
    stage, branches, figures = trip_hand.hand_trip(fits)
    assert figures["v_m_v"] == stage.vm
    for mode, name in [("normal", "r_trip_normal_kohm"), ("test", "r_trip_test_kohm")]:
        result = branches[mode]
        load = fits[trip_hand.MODES[mode]]
        assert result.load == pytest.approx(load.factor / 2 * (SUPPLY - load.threshold) ** 2)
        assert figures[name] == pytest.approx((result.vfn - result.vsl) / result.load / 1e3)
    assert branches["test"].load < branches["normal"].load
    assert figures["r_trip_test_kohm"] > figures["r_trip_normal_kohm"]


# ------------------------------------------------------------------
# Drawn sizes
# ------------------------------------------------------------------

def test_drawn_sizes_are_those_of_the_sizes_file():
    devices = trip_hand.drawn_devices(CELLS)
    cells = sizes.load(SIZES)
    for name, drawn in devices.items():
        entry = cells[trip_hand.DRAWN[name][0]][name]
        assert drawn == [(entry["w"], entry["l"])] * entry["fingers"]
    assert len(devices["mn2"]) == 2 and len(devices["mn"]) == 4


def test_sink_on_another_gate_fails(tmp_path, capsys):
    cells = cells_copy(tmp_path, {"bl_sense": [(SINK, SINK.replace(" ND ", " GR "))]})
    code, out = run(capsys, tmp_path, cells=cells)
    assert_fails(code, out, "no sky130_fd_pr__nfet_g5v0d10v5 from SO to VSS with gate ND (mns)")


@pytest.mark.parametrize("extra", ["m=2", "nf=2", "M=2"])
def test_multiplied_finger_fails(tmp_path, capsys, extra):
    cells = cells_copy(tmp_path, {"bl_sense": [(SINK, f"{SINK} {extra}")]})
    code, out = run(capsys, tmp_path, cells=cells)
    assert_fails(code, out, "finger of mns without plain w and l")


def test_missing_cell_file_fails(tmp_path, capsys):
    cells = cells_copy(tmp_path)
    (cells / "efuse_bit.spice").unlink()
    code, out = run(capsys, tmp_path, cells=cells)
    assert_fails(code, out, "efuse_bit.spice: No such file")


def test_missing_sizes_file_fails(tmp_path, capsys):
    code, out = run(capsys, tmp_path, sizes_path=tmp_path / "absent.toml")
    assert_fails(code, out, "absent.toml: No such file")


def test_garbled_sizes_file_fails(tmp_path, capsys):
    path = tmp_path / "sizes.toml"
    path.write_text(SIZES.read_text().replace("[bl_sense]", "[bl_sense", 1))
    code, out = run(capsys, tmp_path, sizes_path=path)
    assert_fails(code, out, "unreadable TOML")


@pytest.mark.parametrize("old, new, says", [
    ("mpi  = { w = ", "mpi  = { w = 1", "does not draw bl_sense mpi as"),
    ("mn2  = { w = 7.5, l = 0.5,  fingers = 2 }", "mn2  = { w = 7.5, l = 0.5,  fingers = 3 }",
     "does not draw efuse_bit mn2 as"),
    ("mn   = { w = 10, l = 0.5, fingers = 4 }\n", "", "no sl_driver mn"),
])
def test_sizes_other_than_drawn_fail(tmp_path, capsys, old, new, says):
    text = SIZES.read_text()
    assert old in text
    path = tmp_path / "sizes.toml"
    path.write_text(text.replace(old, new, 1))
    code, out = run(capsys, tmp_path, sizes_path=path)
    assert_fails(code, out, says)


# ------------------------------------------------------------------
# Device operating points
# ------------------------------------------------------------------

def test_fits_are_plausible(fit_folder):
    fits = drawn_fits(fit_folder)
    for name, device in fits.items():
        assert 0.3 < device.threshold < 1.2, name
        assert device.factor > 0, name
    assert 0.4 < fits["mp1"].factor / fits["mp0"].factor < 0.6
    assert fits["mnv"].factor > fits["mpv"].factor


def recorded_span(row):
    """Least and greatest value of a row at tt, 27 C over both supplies of the recorded run."""
    with RECORDED.open(newline="") as handle:
        values = [float(line["value"]) for line in csv.DictReader(handle)
                  if line["row"] == row and line["where"].startswith("tt temp=27 ")]
    assert len(values) == 2, f"{RECORDED.name} holds {len(values)} {row} values at tt 27 C"
    return min(values) * (1 - HAND_SPREAD), max(values) * (1 + HAND_SPREAD)


def test_hand_figures_beside_the_recorded_run(hand):
    assert 0 < hand["v_m_v"] < SUPPLY / 2
    low, high = recorded_span("trip_normal")
    assert low < hand["r_trip_normal_kohm"] < high
    low, high = recorded_span("trip_ratio")
    assert low < hand["r_trip_test_kohm"] / hand["r_trip_normal_kohm"] < high


def fake_ngspice(tmp_path, monkeypatch, script):
    """Puts an ngspice that runs the given Python lines first on the path."""
    folder = tmp_path / "bin"
    folder.mkdir(exist_ok=True)
    path = folder / "ngspice"
    path.write_text(f"#!{sys.executable}\nimport sys\n{script}\n")
    path.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:{Path(sys.executable).parent}")


def devices_fail(tmp_path, says):
    with pytest.raises(CheckError, match=says):
        ORIGINAL_FITS("tt", 27.0, SUPPLY, trip_hand.drawn_devices(CELLS), tmp_path)


def test_ngspice_missing_fails(tmp_path, monkeypatch):
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    devices_fail(tmp_path, "device operating points failed at tt 27 C: ngspice is not on the path")


@pytest.mark.parametrize("script, says", [
    ("print('m_mp0_0 = 2.0x3e-5')", "not understood: m_mp0_0 = 2.0x3e-5"),
    ("sys.exit(1)", "ngspice exited with 1"),
    ("print('m_mp0_0 = 2.0e-5')", "ngspice printed no value for m_mp0_1"),
], ids=["garbled", "crashed", "silent"])
def test_ngspice_output_faults(tmp_path, monkeypatch, script, says):
    fake_ngspice(tmp_path, monkeypatch, script)
    devices_fail(tmp_path, says)


def test_ngspice_not_executable_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(trip_hand, "device_fits", ORIGINAL_FITS)
    fake_ngspice(tmp_path, monkeypatch, "")
    (tmp_path / "bin" / "ngspice").chmod(0o644)
    code, out = run(capsys, tmp_path)
    assert_fails(code, out, "TRIP-HAND FAIL PermissionError: ")


def test_deck_holds_every_finger(tmp_path):
    devices = trip_hand.drawn_devices(CELLS)
    deck = trip_hand.fit_deck("tt", 27.0, SUPPLY, devices)
    assert ".temp 27\n" in deck
    assert deck.count("sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5") == 2 * 4
    assert deck.count("sky130_fd_pr__nfet_g5v0d10v5 w=7.5 l=0.5") == 2 * 2
    assert "Vgp0 gp0 0 0.6\n" in deck and "Vgn1 gn1 0 1.8\n" in deck


def test_pdk_root_unset_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(trip_hand, "device_fits", ORIGINAL_FITS)
    monkeypatch.delenv("PDK_ROOT", raising=False)
    code, out = run(capsys, tmp_path)
    assert_fails(code, out, "PDK_ROOT is not set")


# ------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------

def test_agreeing_figures_pass(tmp_path, capsys):
    code, out = run(capsys, tmp_path)
    assert code == 0, out
    assert verdict(out) == f"TRIP-HAND PASS at {PLACE}, every figure within its limit"
    assert "largest hand error of normal trip 0.00 % at bit 0, limit 15 %" in out
    for name in FIGURES:
        assert sum(line.startswith(FIGURES[name][0]) for line in out.splitlines()) == len(BITS)


@pytest.mark.parametrize("name", FIGURES)
@pytest.mark.parametrize("sign", [1, -1], ids=["high", "low"])
@pytest.mark.parametrize("step, code", [(-0.001, 0), (0.001, 1)], ids=["inside", "past"])
def test_hand_limit(tmp_path, capsys, spot, hand, name, sign, step, code):
    error = sign * (FIGURES[name][2] + step)
    figures = moved(hand, name, error)
    spot(figures, [figures, figures])
    result, out = run(capsys, tmp_path)
    assert result == code, out
    assert f"largest hand error of {FIGURES[name][0]} {error * 100:.2f} % at bit 0" in out
    if code:
        assert verdict(out) == f"TRIP-HAND FAIL at {PLACE}, past the limit: hand {FIGURES[name][0]}"


@pytest.mark.parametrize("name", FIGURES)
@pytest.mark.parametrize("sign", [1, -1], ids=["high", "low"])
@pytest.mark.parametrize("step, code", [(-0.001, 0), (0.001, 1)], ids=["inside", "past"])
def test_tool_limit(tmp_path, capsys, spot, hand, name, sign, step, code):
    error = sign * (FIGURES[name][3] + step)
    spot(dict(hand, **{name: hand[name] * (1 + error)}), [hand, hand])
    result, out = run(capsys, tmp_path)
    assert result == code, out
    assert f"largest tool error of {FIGURES[name][0]} {error * 100:.2f} % at bit 0" in out
    assert "largest hand error of V_M 0.00 %" in out
    if code:
        assert verdict(out) == f"TRIP-HAND FAIL at {PLACE}, past the limit: tool {FIGURES[name][0]}"


# (bit 0, bit 15, printed largest error, exit code), the largest being
# the second error in the normal trip
PAIRS = [(0.01, -0.20, "-20.00", 1), (-0.01, 0.20, "20.00", 1), (0.01, -0.03, "-3.00", 0)]


@pytest.mark.parametrize("reverse", [False, True], ids=["in_order", "reversed"])
@pytest.mark.parametrize("pair", PAIRS, ids=["low_bad", "high_bad", "both_inside"])
def test_largest_hand_error_in_both_orders(tmp_path, capsys, spot, hand, pair, reverse):
    first, second, printed, expected = pair
    errors = [second, first] if reverse else [first, second]
    benches = [moved(hand, "r_trip_normal_kohm", error) for error in errors]
    spot(hand, benches)
    code, out = run(capsys, tmp_path)
    assert code == expected, out
    bit = BITS[errors.index(second)]
    assert f"largest hand error of normal trip {printed} % at bit {bit}, limit 15 %" in out


@pytest.mark.parametrize("reverse", [False, True], ids=["in_order", "reversed"])
@pytest.mark.parametrize("pair", PAIRS, ids=["low_bad", "high_bad", "both_inside"])
def test_largest_tool_error_in_both_orders(tmp_path, capsys, spot, hand, pair, reverse):
    first, second, printed, expected = pair
    errors = [second, first] if reverse else [first, second]

    # The tool figure sits at the hand figure, and each bench figure is set
    # against it, so hand and tool read the same error on V_M.
    benches = [moved(hand, "v_m_v", error) for error in errors]
    spot(hand, benches)
    code, out = run(capsys, tmp_path)
    assert code == expected, out
    bit = BITS[errors.index(second)]
    assert f"largest tool error of V_M {printed} % at bit {bit}, limit 5 %" in out


@pytest.mark.parametrize("bad", [0, 1], ids=["bit_0", "bit_15"])
def test_bench_value_not_a_number_fails(tmp_path, capsys, spot, hand, bad):
    benches = [dict(hand), dict(hand)]
    benches[bad]["v_m_v"] = math.nan
    benches[1 - bad]["v_m_v"] = hand["v_m_v"] / 1.09
    spot(hand, benches)
    code, out = run(capsys, tmp_path)
    assert_fails(code, out, f"largest hand error of V_M nan % at bit {BITS[bad]}")
    assert verdict(out) == f"TRIP-HAND FAIL at {PLACE}, past the limit: hand V_M, tool V_M"


@pytest.mark.parametrize("factor", [2.0, 0.5], ids=["doubled", "halved"])
@pytest.mark.parametrize("name", FIGURES)
def test_factor_of_two_fails(tmp_path, capsys, spot, hand, name, factor):
    figures = dict(hand, **{name: hand[name] * factor})
    spot(hand, [figures, figures])
    code, out = run(capsys, tmp_path)
    assert_fails(code, out, f"past the limit: hand {FIGURES[name][0]}, tool {FIGURES[name][0]}")


def swapped(figures):
    return dict(figures, r_trip_normal_kohm=figures["r_trip_test_kohm"],
                r_trip_test_kohm=figures["r_trip_normal_kohm"])


def test_modes_swapped_in_the_bench_fail(tmp_path, capsys, spot, hand):
    spot(hand, [swapped(hand), swapped(hand)])
    code, out = run(capsys, tmp_path)
    assert_fails(code, out, "past the limit: hand normal trip, hand test trip, "
                            "tool normal trip, tool test trip")


def test_modes_swapped_in_the_tool_fail(tmp_path, capsys, spot, hand):
    spot(swapped(hand), [hand, hand])
    code, out = run(capsys, tmp_path)
    assert_fails(code, out, "past the limit: tool normal trip, tool test trip")


def test_modes_swapped_in_the_hand_fail(tmp_path, capsys, spot, hand, monkeypatch):
    spot(hand, [hand, hand])
    monkeypatch.setattr(trip_hand, "MODES", {"normal": "mp1", "test": "mp0"})
    code, out = run(capsys, tmp_path)
    assert_fails(code, out, "past the limit: hand normal trip, hand test trip")


# ------------------------------------------------------------------
# Tool
# ------------------------------------------------------------------

def test_tool_figures_are_plausible(hand):
    if not (LUT / "tt_27C.npz").is_file():
        pytest.fail("build/lut has no tables; run `wakes lut` first")
    tool = ORIGINAL_TOOL(sizes.load(SIZES), LUT)
    for name in FIGURES:
        assert abs(tool[name] / hand[name] - 1) < 0.25, name


def test_missing_archive_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(trip_hand, "tool_figures", ORIGINAL_TOOL)
    code, out = run(capsys, tmp_path, lut=tmp_path / "none")
    assert_fails(code, out, f"tool trip at {PLACE} failed: ")
    assert "tt_27C.npz: no such archive" in out


def test_garbled_archive_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(trip_hand, "tool_figures", ORIGINAL_TOOL)
    folder = tmp_path / "lut"
    folder.mkdir()
    (folder / "tt_27C.npz").write_bytes(b"PK\x03\x04 not an archive")
    code, out = run(capsys, tmp_path, lut=folder)
    assert_fails(code, out, "tt_27C.npz: truncated or not a table archive")


@pytest.mark.parametrize("error, says", [
    (read.ReadError("normal read: MN2 and the SL NMOS take all of V_M"),
     f"TRIP-HAND FAIL tool trip at {PLACE} failed: normal read: MN2"),
    (TypeError("__call__() missing 1 required keyword-only argument: 'width'"),
     "TRIP-HAND FAIL TypeError: __call__() missing"),
], ids=["unsolved", "crashed"])
def test_tool_fault_fails(tmp_path, capsys, monkeypatch, error, says):
    def trip(*args):
        raise error
    monkeypatch.setattr(trip_hand, "tool_figures", ORIGINAL_TOOL)
    monkeypatch.setattr(read, "trip", trip)
    monkeypatch.setattr(trip_hand.lut, "load", lambda *args: None)
    code, out = run(capsys, tmp_path)
    assert_fails(code, out, says)


# ------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------

def bench_list(bits=2, skip=None):
    figures = []
    for bit in range(bits):
        for name in ["r_trip_normal_kohm", "r_trip_test_kohm", "trip_ratio", "i_read_ua", "v_m_v"]:
            if name != skip:
                figures.append((name, 6.0 + bit))
    return figures


def test_bench_figures_by_bit():
    grouped = trip_hand.by_bit(bench_list())
    assert list(grouped) == BITS
    assert grouped[15]["v_m_v"] == 7.0 and grouped[0]["r_trip_test_kohm"] == 6.0


@pytest.mark.parametrize("figures, says", [
    (bench_list(1), "figures of 1 bits, not of bits [0, 15]"),
    (bench_list(3), "figures of 3 bits"),
    ([], "figures of 1 bits"),
    (bench_list(2, skip="v_m_v"), "no v_m_v for bit 0"),
], ids=["one_bit", "three_bits", "empty", "no_level"])
def test_bench_figures_incomplete_fail(tmp_path, capsys, monkeypatch, figures, says):
    monkeypatch.setattr(trip_hand, "bench_figures", ORIGINAL_BENCH)
    monkeypatch.setattr(bench, "trip_run", lambda *args: figures)
    code, out = run(capsys, tmp_path)
    assert_fails(code, out, says)


def test_bench_without_ngspice_fails(tmp_path, capsys, monkeypatch, hand):
    monkeypatch.setattr(trip_hand, "bench_figures", ORIGINAL_BENCH)
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    code, out = run(capsys, tmp_path)
    assert_fails(code, out, f"trip bench at {PLACE} failed: ngspice is not on the path")


# An ngspice in pipe mode that ends each batch on its marker and prints
# a garbled supply for the first measure.
PIPE = """for line in sys.stdin:
    line = line.strip()
    if line.startswith("echo "):
        print(line[5:], flush=True)
    elif line.startswith("print "):
        print("m_vdd = 1.8x0", flush=True)
    elif line == "quit":
        break"""


def test_bench_unreadable_measure_fails(tmp_path, capsys, monkeypatch, hand):
    monkeypatch.setattr(trip_hand, "bench_figures", ORIGINAL_BENCH)
    fake_ngspice(tmp_path, monkeypatch, PIPE)
    code, out = run(capsys, tmp_path)
    assert_fails(code, out, f"trip bench at {PLACE} failed: "
                            "ngspice line not understood: m_vdd = 1.8x0")


def test_bench_without_top_cell_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(trip_hand, "bench_figures", ORIGINAL_BENCH)
    cells = cells_copy(tmp_path)
    (cells / "otp16.spice").unlink()
    code, out = run(capsys, tmp_path, cells=cells)
    assert_fails(code, out, "otp16.spice: No such file")
