# ------------------------------------------------------------------
# test_trip_mismatch.py
# Cases for the Monte Carlo of the read trip
# ------------------------------------------------------------------

import math
import re
import shutil
import sys
from pathlib import Path

import pytest

from wakes import bench, kit, trip_mismatch
from wakes.bench import BenchError
from wakes.trip_mismatch import BAND, FIGURES, CheckError

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "build" / "cells"
TOOL = {"r_trip_normal": 0.030, "r_trip_test": 0.036, "trip_ratio": 0.038}
NOMINAL = {"normal": 9.3e3, "test": 19.3e3}


# ------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------

def measured_with(ratios):
    """MC spread whose sigma is the tool's times the given ratio of each figure."""
    return {name: (0.0, TOOL[name] * ratios.get(name, 1.0)) for name in FIGURES}


def rows_with(ratios):
    return trip_mismatch.compare(measured_with(ratios), TOOL)


def fake_ngspice(tmp_path, replies):
    """Executable that prints replies[word] for every command starting with word,
    or ends there if that reply is None, and echoes the text of every echo.
    Every command it reads is kept in tmp_path/commands."""
    path = tmp_path / "ngspice"
    path.write_text(f"#!{sys.executable}\n"
                    "import sys\n"
                    f"replies = {replies!r}\n"
                    f"kept = open({str(tmp_path / 'commands')!r}, 'a')\n"
                    "for line in sys.stdin:\n"
                    "    kept.write(line)\n"
                    "    kept.flush()\n"
                    "    words = line.split()\n"
                    "    if not words:\n"
                    "        continue\n"
                    "    if words[0] == 'echo':\n"
                    "        print(line[5:].strip(), flush=True)\n"
                    "    elif replies.get(words[0], '') is None:\n"
                    "        break\n"
                    "    elif words[0] in replies:\n"
                    "        print(replies[words[0]], flush=True)\n")
    path.chmod(0o755)
    return path


def received(tmp_path):
    return (tmp_path / "commands").read_text().splitlines()


RELOAD = "\n".join(["ngspice 12 -> reset", "Reset re-loads circuit static read trip",
                    "Circuit: static read trip", "",
                    "option SCALE: Scale is set to 1e-06 for instance and model parameters"])


# ------------------------------------------------------------------
# Band
# ------------------------------------------------------------------

def test_band_from_the_seed_count():
    # mean of sample sigma over sigma, exact from the chi distribution
    count = len(trip_mismatch.SEEDS)
    c4 = math.sqrt(2 / (count - 1)) * math.exp(math.lgamma(count / 2) - math.lgamma((count - 1) / 2))
    assert BAND == pytest.approx(3 * math.sqrt(1 - c4 ** 2) / c4, rel=0.01)
    assert trip_mismatch.band_text() == "0.71 to 1.40"


@pytest.mark.parametrize("name", FIGURES)
@pytest.mark.parametrize("sign", [1, -1], ids=["high", "low"])
def test_ratio_just_inside_passes(name, sign):
    assert trip_mismatch.worst(rows_with({name: math.exp(sign * BAND * 0.999)})) is None


@pytest.mark.parametrize("name", FIGURES)
@pytest.mark.parametrize("sign", [1, -1], ids=["high", "low"])
def test_ratio_just_past_fails(name, sign):
    row = trip_mismatch.worst(rows_with({name: math.exp(sign * BAND * 1.001)}))
    assert row[0] == name


@pytest.mark.parametrize("factor", [2.0, 0.5])
@pytest.mark.parametrize("name", FIGURES)
def test_tool_off_by_two_fails(name, factor):
    assert trip_mismatch.worst(rows_with({name: factor}))[0] == name


@pytest.mark.parametrize("first, second", [(0.6, 1.5), (1.5, 0.6)])
def test_worst_of_two_failing_ratios(first, second):
    row = trip_mismatch.worst(rows_with({"r_trip_normal": first, "trip_ratio": second}))
    assert row[0] == ("r_trip_normal" if first == 0.6 else "trip_ratio")
    assert math.exp(row[3]) == pytest.approx(0.6)


@pytest.mark.parametrize("first, second", [(0.8, 1.3), (1.3, 0.8)])
def test_unequal_ratios_inside_pass(first, second):
    assert trip_mismatch.worst(rows_with({"r_trip_test": first, "trip_ratio": second})) is None


@pytest.mark.parametrize("first, second", [(math.nan, 1.2), (1.2, math.nan)])
def test_ratio_not_a_number_is_worst(first, second):
    row = trip_mismatch.worst(rows_with({"r_trip_normal": first, "r_trip_test": second}))
    assert row[0] == ("r_trip_normal" if math.isnan(first) else "r_trip_test")


@pytest.mark.parametrize("measured, tool", [(0.03, 0.0), (0.03, -0.03), (0.0, 0.03),
                                            (0.03, math.inf), (0.03, math.nan)])
def test_sigma_that_is_not_positive_fails(measured, tool):
    assert math.isnan(trip_mismatch.deviation(measured, tool))
    rows = trip_mismatch.compare({name: (0.0, measured) for name in FIGURES},
                                 {name: tool for name in FIGURES})
    assert trip_mismatch.worst(rows) is not None


# ------------------------------------------------------------------
# Statistics
# ------------------------------------------------------------------

def test_spread_of_the_samples():
    steps = [-0.04, -0.01, 0.0, 0.02, 0.05]
    samples = [{"normal": NOMINAL["normal"] * math.exp(step),
                "test": NOMINAL["test"] * math.exp(2 * step)} for step in steps]
    result = trip_mismatch.spread(NOMINAL, samples)
    sigma = math.sqrt(sum((step - 0.004) ** 2 for step in steps) / (len(steps) - 1))
    assert result["r_trip_normal"] == pytest.approx((0.004, sigma))
    assert result["r_trip_test"] == pytest.approx((0.008, 2 * sigma))
    assert result["trip_ratio"] == pytest.approx((0.004, sigma))


@pytest.mark.parametrize("count", [0, 1])
def test_spread_of_too_few_samples_fails(count):
    with pytest.raises(CheckError, match=f"{count} samples give no spread"):
        trip_mismatch.spread(NOMINAL, [dict(NOMINAL)] * count)


def test_tool_spread_without_a_figure_fails(monkeypatch):
    monkeypatch.setattr(trip_mismatch.read, "spread",
                        lambda table, path, vdd: {"normal": 0.03, "test": 0.036})
    monkeypatch.setattr(trip_mismatch.lut, "load", lambda folder, corner, temp: None)
    monkeypatch.setattr(trip_mismatch.sizes, "load", lambda path: None)
    monkeypatch.setattr(trip_mismatch.read, "read_path", lambda cells: None)
    with pytest.raises(CheckError, match="read.spread gives no ratio"):
        trip_mismatch.tool_spread(ROOT / "build" / "lut", ROOT / "design" / "otp16_sizes.toml")


# ------------------------------------------------------------------
# Search
# ------------------------------------------------------------------

class Curve:
    """OUTPUT against the fuse, high above trip, with every call counted."""

    def __init__(self, trip, rising=True):
        self.trip, self.rising, self.calls = trip, rising, []

    def __call__(self, ohms):
        self.calls.append(ohms)
        return (ohms > self.trip) == self.rising


@pytest.mark.parametrize("trip", [7.1e3, 9.3e3, 9.31e3, 12.9e3])
def test_search_finds_the_trip(trip):
    curve = Curve(trip)
    found = trip_mismatch.search(curve, 9.3e3)
    assert abs(math.log(found / trip)) <= trip_mismatch.SEARCH_TOLERANCE
    assert len(curve.calls) == len(set(curve.calls))


def test_search_without_a_change_fails():
    with pytest.raises(BenchError, match="OUTPUT does not change within a factor of 1.6"):
        trip_mismatch.search(Curve(20e3), 9.3e3)


@pytest.mark.parametrize("trip", [8e3, 11e3])
def test_search_of_a_falling_output_fails(trip):
    with pytest.raises(BenchError, match="OUTPUT does not change"):
        trip_mismatch.search(Curve(trip, rising=False), 9.3e3)


# ------------------------------------------------------------------
# Setting and deck
# ------------------------------------------------------------------

def test_setting_keeps_both_switches_off(tmp_path):
    local = trip_mismatch.setting(CELLS, tmp_path / "run")
    lines = local.header.read_text().splitlines()
    assert ".param MC_MM_SWITCH=0" in lines and ".param MC_PR_SWITCH=0" in lines
    assert lines[-2:] == [".temp 125", ".param vdd=1.62"]


@pytest.mark.parametrize("switch", trip_mismatch.SWITCHES)
def test_setting_with_a_switch_on_fails(tmp_path, monkeypatch, switch):
    header = kit.header
    switched = switch[:-1] + "1"
    monkeypatch.setattr(kit, "header",
                        lambda *args, **kwargs: header(*args, **kwargs).replace(switch, switched))
    with pytest.raises(CheckError, match=f"no single line '{re.escape(switch)}'"):
        trip_mismatch.setting(CELLS, tmp_path / "run")


def test_setting_without_netlists_fails(tmp_path):
    with pytest.raises(CheckError, match="No such file"):
        trip_mismatch.setting(tmp_path / "cells", tmp_path / "run")


def test_deck_reads_one_macro(tmp_path):
    local = trip_mismatch.setting(CELLS, tmp_path / "run")
    deck = trip_mismatch.trip_deck(local)
    assert not bench.PLACEHOLDER.search(deck)
    instances = [line.split() for line in deck.splitlines() if line.startswith("X")]
    assert len(instances) == 1 and instances[0][0] == "Xdut" and instances[0][-1] == "otp16"
    assert "vss" not in instances[0] and "0" in instances[0]
    assert "Vsupply vpp 0 {vdd}\nRroute  vpp vdd 10\n" in deck
    assert ".nodeset v(vdd)={vdd}\n" in deck
    swept = (local.folder / "swept.spice").read_text().splitlines()
    assert [line.split()[0] for line in swept if line.startswith("rfuse")] == ["rfuse0"]


# ------------------------------------------------------------------
# ngspice replies
# ------------------------------------------------------------------

def test_draw_sets_each_seed_and_reloads(tmp_path):
    ngspice = fake_ngspice(tmp_path, {"reset": RELOAD})
    with bench.Session("* deck\n", tmp_path / "mc", ngspice) as session:
        assert trip_mismatch.draw(session, 1001) is None
        assert trip_mismatch.draw(session, 1002) is None
    batch = ["destroy all", "setseed {}", "reset", f"echo {bench.DONE}"]
    draws = [line.format(seed) for seed in (1001, 1002) for line in batch]
    assert received(tmp_path) == ["set num_threads=1", f"echo {bench.DONE}", *draws, "quit"]


@pytest.mark.parametrize("reply, says", [
    (RELOAD + "\nWarning: unknown parameter", "not understood: Warning: unknown parameter"),
    (RELOAD + "\nError: no circuit loaded", "ngspice: Error: no circuit loaded"),
    ("Circuit: static read trip", "reset did not re-load the circuit"),
    (RELOAD + "\n" + RELOAD, "reset did not re-load the circuit"),
], ids=["stray", "error", "not_reloaded", "twice"])
def test_draw_faults(tmp_path, reply, says):
    ngspice = fake_ngspice(tmp_path, {"reset": reply})
    with bench.Session("* deck\n", tmp_path / "mc", ngspice) as session:
        with pytest.raises(BenchError, match=f"seed 1001: .*{re.escape(says)}"):
            trip_mismatch.draw(session, 1001)


def test_draw_when_ngspice_ends_fails(tmp_path):
    ngspice = fake_ngspice(tmp_path, {"reset": None})
    with bench.Session("* deck\n", tmp_path / "mc", ngspice) as session:
        with pytest.raises(BenchError, match="ngspice ended before @@done"):
            trip_mismatch.draw(session, 1001)


def test_switch_with_a_reply_fails(tmp_path):
    ngspice = fake_ngspice(tmp_path, {"alterparam": "Error: no parameter mc_mm_switch"})
    with bench.Session("* deck\n", tmp_path / "mc", ngspice) as session:
        with pytest.raises(BenchError, match="alterparam mc_mm_switch=1: .*no parameter"):
            trip_mismatch.switch_on(session)


def test_simulate_fails_at_a_failing_sample(tmp_path, monkeypatch):
    """Every seed is drawn in order, and one failed sample fails the run."""
    drawn = []
    monkeypatch.setattr(trip_mismatch, "trip_deck", lambda local: "* deck\n")
    monkeypatch.setattr(trip_mismatch, "switch_on", lambda session: None)
    monkeypatch.setattr(trip_mismatch, "draw", lambda session, seed: drawn.append(seed))
    monkeypatch.setattr(bench, "trip_search", lambda session, bit, mode, vdd: (NOMINAL[mode], 0.5))

    def trip(session, mode, guess):
        if drawn and drawn[-1] == 3 and mode == "test":
            raise BenchError("test read: OUTPUT does not change")
        return guess
    monkeypatch.setattr(trip_mismatch, "trip", trip)

    local = bench.Setting(None, None, tmp_path)
    ngspice = fake_ngspice(tmp_path, {})
    nominal, samples = trip_mismatch.simulate(local, (1, 2), ngspice)
    assert nominal == NOMINAL and samples == [NOMINAL, NOMINAL] and drawn == [1, 2]
    with pytest.raises(BenchError, match="seed 3, test read: OUTPUT does not change"):
        trip_mismatch.simulate(local, (1, 3, 4), ngspice)
    assert drawn == [1, 2, 1, 3]


# ------------------------------------------------------------------
# Whole check
# ------------------------------------------------------------------

def run(tmp_path, capsys, *options):
    code = trip_mismatch.main(["--cells", str(CELLS), "--lut", str(ROOT / "build" / "lut"),
                               "--sizes", str(ROOT / "design" / "otp16_sizes.toml"),
                               "--folder", str(tmp_path / "run"), *options])
    return code, capsys.readouterr().out.splitlines()


@pytest.fixture
def tool(monkeypatch):
    monkeypatch.setattr(trip_mismatch, "tool_spread", lambda lut_dir, sizes_file: dict(TOOL))


@pytest.mark.parametrize("ratios, verdict", [
    ({}, "TRIP-MISMATCH PASS every MC/tool within 0.71 to 1.40 at ss 1.62 V 125 C"),
    ({"r_trip_test": 1.45}, "TRIP-MISMATCH FAIL r_trip_test MC/tool 1.45 outside 0.71 to 1.40 "
                            "at ss 1.62 V 125 C"),
], ids=["pass", "fail"])
def test_check_prints_each_pair(tmp_path, capsys, monkeypatch, tool, ratios, verdict):
    monkeypatch.setattr(trip_mismatch, "simulate", lambda local, program: (NOMINAL, [NOMINAL] * 2))
    monkeypatch.setattr(trip_mismatch, "spread", lambda nominal, samples: measured_with(ratios))
    code, lines = run(tmp_path, capsys)
    assert code == (0 if verdict.startswith("TRIP-MISMATCH PASS") else 1)
    assert lines[-1] == verdict
    assert [line.split()[0] for line in lines[2:-1]] == list(FIGURES)
    ratio = float(lines[2 + list(FIGURES).index("r_trip_test")].split()[-1])
    assert ratio == pytest.approx(ratios.get("r_trip_test", 1.0))
    trips = (tmp_path / "run" / "trips.csv").read_text().splitlines()
    assert trips == ["seed,r_trip_normal,r_trip_test", "nominal,9300,19300",
                     "1001,9300,19300", "1002,9300,19300"]


def test_check_without_netlists_fails(tmp_path, capsys, tool):
    code, lines = run(tmp_path, capsys, "--cells", str(tmp_path / "none"))
    assert code == 1
    assert re.match(r"TRIP-MISMATCH FAIL .*none/efuse_bit.spice: No such file", lines[-1])


def test_check_without_tables_fails(tmp_path, capsys):
    code, lines = run(tmp_path, capsys, "--lut", str(tmp_path / "lut"))
    assert code == 1 and re.match(r"TRIP-MISMATCH FAIL .*ss_125C.npz: no such archive", lines[-1])


def test_check_with_garbled_sizes_fails(tmp_path, capsys):
    garbled = tmp_path / "sizes.toml"
    garbled.write_text("[bl_sense\nmp0 = {w = 2.6, l = 0.5}\n")
    code, lines = run(tmp_path, capsys, "--sizes", str(garbled))
    assert code == 1
    assert lines[-1].startswith(f"TRIP-MISMATCH FAIL {garbled}: unreadable TOML")


def test_check_without_ngspice_fails(tmp_path, capsys, tool):
    code, lines = run(tmp_path, capsys, "--ngspice", str(tmp_path / "absent"))
    assert code == 1 and lines[-1].endswith("absent is not on the path")


def test_check_with_an_unparsed_line_fails(tmp_path, capsys, tool):
    ngspice = fake_ngspice(tmp_path, {"print": "m_output = 1.6.2"})
    code, lines = run(tmp_path, capsys, "--ngspice", str(ngspice))
    assert code == 1
    assert lines[-1] == "TRIP-MISMATCH FAIL nominal, ngspice line not understood: m_output = 1.6.2"


# ------------------------------------------------------------------
# Redraw
# ------------------------------------------------------------------

@pytest.mark.xfail(strict=True, reason="listed miss: with MN1 of 15 fingers the first two seeds "
                   "give normal trips only 0.74 % apart, inside twice the 0.5 % search step")
def test_seed_sets_the_draw(tmp_path, monkeypatch):
    """Two seeds give different trips, a seed drawn again gives its trip again,
    and a seed without a reset changes nothing."""
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the path")
    local = trip_mismatch.setting(CELLS, tmp_path / "run")
    first, second = trip_mismatch.SEEDS[:2]
    with bench.Session(trip_mismatch.trip_deck(local), local.folder / "mc") as session:
        guess, _ = bench.trip_search(session, trip_mismatch.BIT, "normal", trip_mismatch.VDD)
        trip_mismatch.switch_on(session)
        trips = []
        for seed in (first, second, first):
            trip_mismatch.draw(session, seed)
            trips.append(trip_mismatch.trip(session, "normal", guess))
        session.reply([f"setseed {second}"])
        trips.append(trip_mismatch.trip(session, "normal", guess))
    assert trips[3] == trips[2] == trips[0]
    assert abs(math.log(trips[1] / trips[0])) > 2 * trip_mismatch.SEARCH_TOLERANCE
    assert abs(math.log(trips[0] / guess)) > 2 * trip_mismatch.SEARCH_TOLERANCE
