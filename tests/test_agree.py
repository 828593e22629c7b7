# ------------------------------------------------------------------
# test_agree.py
# Agreement of the tool with simulation and the sign-off figures
# ------------------------------------------------------------------

import csv
import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from wakes import agree, size, sizes
from wakes.values import CheckError

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "otp16.limits.toml"
PATCH = ROOT / "tests" / "faults" / "trip_sign_inverted.patch"
CORNERS = ("tt", "ss", "ff", "sf", "fs")
PROGRAM_TEMPS = (0.0, 125.0)
READ_TEMPS = (-40.0, 27.0, 125.0)
SUPPLIES = (1.62, 1.98)
NOMINAL = {"normal": 6.0, "test": 12.0, "ratio": 2.0, "read": 100.0, "vm": 0.5}
ROWS = {"trip_normal": "normal", "trip_ratio": "ratio", "read_current": "read"}

# Trip and read rows of a recorded sign-off run, and the spread allowed
# on the tool against them. A factor of 2 or a swap of the read modes
# moves a figure by 50 % or more.
RECORDED        = ROOT / "tests" / "cases" / "trip_values.csv"
RECORDED_SPREAD = 0.10


class FakeTool:
    """Tool figures of NOMINAL and 18 mA, or special[(key, corner, temp)] where given."""

    def __init__(self, special=None):
        self.special = special or {}

    def program(self, corner, process, res, temp):
        return self.special.get(("program", corner, temp), 18.0)

    def read(self, corner, process, res, vdd, temp):
        return {key: self.special.get((key, corner, temp), value) for key, value in NOMINAL.items()}


@pytest.fixture
def tool(monkeypatch):
    """Installs a fake tool; call it with the special figures."""
    def install(special=None):
        fake = FakeTool(special)
        monkeypatch.setattr(agree, "Tool", lambda *args, **kwargs: fake)
        return fake
    install()
    return install


# ------------------------------------------------------------------
# Sign-off files
# ------------------------------------------------------------------

def values_csv(tmp_path, special=None, skip=(), extra=(), netlist="schematic"):
    """Every program, trip, ratio and read value at the tool's own figure, or special[...]."""
    special = special or {}
    lines = ["row,where,value,unit,netlist"]
    for corner in CORNERS:
        for temp in PROGRAM_TEMPS:
            if ("program", corner, temp) not in skip:
                value = special.get(("program", corner, temp), 18.0)
                lines += [f"program_current,{corner} temp={temp:g} vdd=5.0,{value},mA,{netlist}"] * 2
        for row, key in ROWS.items():
            for temp in READ_TEMPS:
                for vdd in SUPPLIES:
                    if (key, corner, temp) in skip:
                        continue
                    value = special.get((key, corner, temp), NOMINAL[key])
                    lines.append(f"{row},{corner} temp={temp:g} vdd={vdd},{value},x,{netlist}")
    lines += list(extra)
    path = tmp_path / "values.csv"
    path.write_text("\n".join(lines) + "\n")
    return path


def report_json(tmp_path, figures=None, places=None, drop=None):
    figures = {"program_current": 18.0, "trip_normal": 6.0, "trip_ratio": 2.0,
               "read_current": 100.0, **(figures or {})}
    places = {"program_current": "ss temp=125 vdd=5.0", "trip_normal": "ss temp=125 vdd=1.62",
              "trip_ratio": "sf temp=-40 vdd=1.62", "read_current": "fs temp=-40 vdd=1.98",
              **(places or {})}
    items = [{"name": f"{row}/schematic", "status": "pass",
              "text": f"{value} x at {places[row]}; 30 values from 1 to 2"}
             for row, value in figures.items() if row != drop]
    report = {"figures": {f"spec.{row}.schematic": value for row, value in figures.items()
                          if row != drop},
              "checks": {"spec": {"items": items}}}
    path = tmp_path / "report.json"
    path.write_text(json.dumps(report))
    return path


def run(capsys, values, report):
    status = agree.main(["--values", str(values), "--report", str(report), "--limits", str(LIMITS)])
    return status, capsys.readouterr().out


def verdict(out, kind):
    return [line for line in out.splitlines() if line.startswith(f"AGREE ") and f" {kind}," in line][0]


# ------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------

@pytest.mark.parametrize("key, kind, nominal, limit", [
    ("normal", "trip", 6.0, agree.TRIP_TOLERANCE),
    ("ratio", "trip", 2.0, agree.TRIP_TOLERANCE),
    ("read", "read", 100.0, agree.READ_TOLERANCE),
    ("program", "program", 18.0, agree.PROGRAM_TOLERANCE)])
@pytest.mark.parametrize("step, status", [(-0.0001, 0), (0.0001, 1)], ids=["inside", "past"])
@pytest.mark.parametrize("sign", [1, -1], ids=["high", "low"])
def test_limit_in_both_senses(tool, tmp_path, capsys, key, kind, nominal, limit, step, status, sign):
    temp = 125.0
    tool({(key, "sf", temp): nominal * (1 + sign * (limit + step))})
    code, out = run(capsys, values_csv(tmp_path), report_json(tmp_path))
    assert code == status
    assert "at sf" in verdict(out, kind)


@pytest.mark.parametrize("order", [("ss", "fs"), ("fs", "ss")])
def test_largest_error_in_either_order(tool, tmp_path, capsys, order):
    tool({("normal", order[0], 27.0): 6.0 * 1.02, ("normal", order[1], 27.0): 6.0 * 0.97})
    code, out = run(capsys, values_csv(tmp_path), report_json(tmp_path))
    assert code == 0
    assert f"largest error -3.00 % (normal trip at {order[1]} " in verdict(out, "trip")


@pytest.mark.parametrize("place", [("tt", -40.0), ("sf", 27.0), ("fs", 125.0)],
                         ids=["first", "middle", "last"])
def test_value_not_a_number_fails(tool, tmp_path, capsys, place):
    special = {("normal", *place): "nan"}
    code, out = run(capsys, values_csv(tmp_path, special), report_json(tmp_path))
    assert code == 1
    assert verdict(out, "trip").startswith(f"AGREE FAIL trip, largest error nan % (normal trip at "
                                           f"{place[0]} ")


def test_report_figure_is_compared(tool, tmp_path, capsys):
    code, out = run(capsys, values_csv(tmp_path), report_json(tmp_path, {"trip_normal": 8.0}))
    assert code == 1
    assert "normal trip (report) at ss 1.62 V 125 C" in verdict(out, "trip")


# ------------------------------------------------------------------
# Missing and garbled inputs
# ------------------------------------------------------------------

def test_missing_condition_fails(tool, tmp_path, capsys):
    code, out = run(capsys, values_csv(tmp_path, skip=[("read", "ff", 125.0)]), report_json(tmp_path))
    assert code == 1 and "no read_current value at ff 125 C" in out


def test_extra_condition_fails(tool, tmp_path, capsys):
    extra = ["trip_normal,tt temp=0 vdd=1.8,6.0,kohm,schematic"]
    code, out = run(capsys, values_csv(tmp_path, extra=extra), report_json(tmp_path))
    assert code == 1 and "which the limits do not name" in out


def test_garbled_and_missing_values_fail(tool, tmp_path, capsys):
    extra = ["trip_ratio,tt temp=27 vdd=1.62,lots,x,schematic"]
    code, out = run(capsys, values_csv(tmp_path, extra=extra), report_json(tmp_path))
    assert code == 1 and "unreadable value" in out
    code, out = run(capsys, tmp_path / "none.csv", report_json(tmp_path))
    assert code == 1 and "No such file" in out


def test_extracted_figures_are_refused(tool, tmp_path, capsys):
    code, out = run(capsys, values_csv(tmp_path, netlist="extracted"), report_json(tmp_path))
    assert code == 1 and "measured on extracted" in out


@pytest.mark.parametrize("damage, message", [
    (lambda path: path.unlink(), "No such file"),
    (lambda path: path.write_text("{\"figures\": "), "not a sign-off report"),
    (lambda path: path.write_text("{\"figures\": {}}"), "not a sign-off report")],
    ids=["missing", "truncated", "no_checks"])
def test_missing_or_garbled_report_fails(tool, tmp_path, capsys, damage, message):
    report = report_json(tmp_path)
    damage(report)
    code, out = run(capsys, values_csv(tmp_path), report)
    assert code == 1 and message in out


def test_report_without_a_row_fails(tool, tmp_path, capsys):
    code, out = run(capsys, values_csv(tmp_path), report_json(tmp_path, drop="trip_ratio"))
    assert code == 1 and "no trip_ratio/schematic item" in out


@pytest.mark.parametrize("place, message", [("somewhere", "names no place"),
                                            ("xx temp=27 vdd=1.8", "which the limits do not name")])
def test_report_place_must_be_read(tool, tmp_path, capsys, place, message):
    code, out = run(capsys, values_csv(tmp_path), report_json(tmp_path, places={"trip_normal": place}))
    assert code == 1 and message in out


def test_values_need_their_report(tool, tmp_path):
    with pytest.raises(SystemExit):
        agree.main(["--values", str(values_csv(tmp_path))])
    with pytest.raises(SystemExit):
        agree.main([])


def test_missing_tables_fail(tmp_path, capsys):
    args = ["--values", str(values_csv(tmp_path)), "--report", str(report_json(tmp_path)),
            "--limits", str(LIMITS), "--lut", str(tmp_path / "none")]
    assert agree.main(args) == 1
    out = capsys.readouterr().out
    assert "AGREE FAIL" in out and "no such archive" in out


def test_garbled_tables_fail(tmp_path, capsys):
    folder = tmp_path / "lut"
    folder.mkdir()
    for corner in CORNERS:
        for temp in (-40, 0, 27, 125):
            (folder / f"{corner}_{temp}C.npz").write_bytes(b"PK\x03\x04 not an archive")
    args = ["--values", str(values_csv(tmp_path)), "--report", str(report_json(tmp_path)),
            "--limits", str(LIMITS), "--lut", str(folder)]
    assert agree.main(args) == 1
    out = capsys.readouterr().out
    assert "AGREE FAIL" in out and "not a table archive" in out


def test_command_line_entry():
    result = subprocess.run([sys.executable, "-m", "wakes.cli", "agree", "--help"],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0 and "--simulate" in result.stdout


# ------------------------------------------------------------------
# Second simulation
# ------------------------------------------------------------------

def fake_corner(figures=None, program=None):
    figures = {"r_trip_normal_kohm": [6.0], "r_trip_test_kohm": [12.0], "trip_ratio": [2.0],
               "i_read_ua": [100.0], "v_m_v": [0.5], **(figures or {})}
    return lambda corner, cell_dir, folder: (figures, {"i_fuse_ma": program or [18.0, 18.0]})


def simulate(capsys, tmp_path):
    status = agree.main(["--simulate", str(tmp_path / "runs"), "--limits", str(LIMITS), "--jobs", "1"])
    return status, capsys.readouterr().out


def test_simulation_pairs_every_corner_and_bit(tool, monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(agree, "simulate_corner", fake_corner())
    code, out = simulate(capsys, tmp_path)
    assert code == 0
    for corner in CORNERS:
        assert f"normal trip               {corner} 1.8 V 0 C bit 0 " in out
        assert f"program current           {corner} 5 V 27 C bit 15 " in out
    assert out.count(" bit 0 ") == len(CORNERS) * (len(agree.SIMULATED) + 1)
    assert out.count(" bit 15 ") == len(CORNERS)


TRIP = agree.TRIP_TOLERANCE


@pytest.mark.parametrize("figures, program, status", [
    ({"r_trip_test_kohm": [12.0 / (1 + TRIP - 0.0001)]}, None, 0),
    ({"r_trip_test_kohm": [12.0 / (1 + TRIP + 0.0001)]}, None, 1),
    ({"trip_ratio": [2.0 / (1 - TRIP + 0.0001)]}, None, 0),
    ({"trip_ratio": [2.0 / (1 - TRIP - 0.0001)]}, None, 1),
    ({"v_m_v": [0.5 - 0.00499]}, None, 0),
    ({"v_m_v": [0.5 - 0.00501]}, None, 1),
    ({"v_m_v": [0.5 + 0.00501]}, None, 1),
    (None, [18.0, 18.0 / 1.0999], 0),
    (None, [18.0, 18.0 / 1.1001], 1)])
def test_simulated_limits(tool, monkeypatch, tmp_path, capsys, figures, program, status):
    monkeypatch.setattr(agree, "simulate_corner", fake_corner(figures, program))
    code, _ = simulate(capsys, tmp_path)
    assert code == status


def test_level_error_is_shown_in_millivolts(tool, monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(agree, "simulate_corner", fake_corner({"v_m_v": [0.494]}))
    code, out = simulate(capsys, tmp_path)
    assert code == 1
    assert "AGREE FAIL level, largest error 6.00 mV (V_M at tt 1.8 V 0 C bit 0), limit 5 mV" in out


def test_first_failing_corner_ends_the_simulation(tool, monkeypatch, tmp_path, capsys):
    started = []

    def corner_run(corner, cell_dir, folder):
        started.append(corner[0])
        return fake_corner({"r_trip_normal_kohm": [9.0]})(corner, cell_dir, folder)
    monkeypatch.setattr(agree, "simulate_corner", corner_run)
    code, out = simulate(capsys, tmp_path)
    assert code == 1 and started == ["tt"]
    assert "AGREE FAIL trip, largest error -33.33 % (normal trip at tt" in out


def test_second_simulation_repeats_no_signoff_condition():
    signoff = set()
    for row in (size.TRIP_ROW, size.ROW):
        signoff |= {(temp, vdd) for _, temp, vdd in agree.expected_places(LIMITS, row)}
    for corner in agree.corners(LIMITS):
        signoff |= {(temp, corner[4]) for temp in (-40.0, 125.0)}
    assert (agree.READ_TEMP, agree.READ_SUPPLY) not in signoff
    assert (agree.PROGRAM_TEMP, agree.PROGRAM_VDD) not in signoff


def test_simulation_with_a_bit_missing_fails(tool, monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(agree, "simulate_corner", fake_corner({"trip_ratio": [2.0, 2.0]}))
    code, out = simulate(capsys, tmp_path)
    assert code == 1 and "2 values for bits" in out


def test_bench_printing_no_figure_fails():
    with pytest.raises(CheckError, match="printed no v_m_v"):
        agree.figures_of([("r_trip_normal_kohm", 6.0)], ["r_trip_normal_kohm", "v_m_v"], "trip bench")


def test_failed_bench_fails(tool, monkeypatch, tmp_path, capsys):
    def crash(corner, cell_dir, folder):
        raise CheckError(f"bench at {corner[0]} failed: ngspice is not on the path")
    monkeypatch.setattr(agree, "simulate_corner", crash)
    code, out = simulate(capsys, tmp_path)
    assert code == 1 and "AGREE FAIL bench at tt failed" in out


# ------------------------------------------------------------------
# Tool and the planted sign error
# ------------------------------------------------------------------

def real_tool():
    if not (ROOT / "build" / "lut" / "tt_27C.npz").exists():
        pytest.fail("build/lut has no tables; run `make` first")
    return agree.Tool(ROOT / "design" / "otp16_sizes.toml", ROOT / "build" / "lut")


def recorded(row, where):
    """One schematic value of the recorded sign-off run."""
    with RECORDED.open(newline="") as handle:
        found = [float(line["value"]) for line in csv.DictReader(handle)
                 if line["row"] == row and line["where"] == where]
    assert len(found) == 1, f"{RECORDED.name} holds {len(found)} {row} values at {where}"
    return found[0]


@pytest.mark.parametrize("vdd", SUPPLIES)
def test_tool_figures_beside_the_recorded_run(vdd):
    figures = real_tool().read("tt", "tt", "typical", vdd, 27.0)
    for row, key in ROWS.items():
        assert figures[key] == pytest.approx(recorded(row, f"tt temp=27 vdd={vdd:g}"),
                                             rel=RECORDED_SPREAD), row


def test_tool_figures_between_the_supplies():
    low, middle, high = (real_tool().read("tt", "tt", "typical", vdd, 27.0) for vdd in (1.62, 1.8, 1.98))
    assert low["normal"] > middle["normal"] > high["normal"]
    assert low["read"] < middle["read"] < high["read"]
    assert low["vm"] < middle["vm"] < high["vm"] < 1.8
    assert middle["test"] == pytest.approx(middle["normal"] * middle["ratio"])


def patched_trip(tmp_path, patch):
    """Normal trip at tt, 1.8 V, 27 C from a copy of the tool with `patch` applied."""
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "wakes", copy / "wakes")
    result = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert patch.read_text().splitlines()[0].startswith("Deliberate test bug")
    probe = ("import sys; sys.path.insert(0, sys.argv[1]); "
             "from wakes import agree; "
             "print(agree.Tool(sys.argv[2], sys.argv[3]).read('tt', 'tt', 'typical', 1.8, 27.0)['normal'])")
    result = subprocess.run([sys.executable, "-c", probe, str(copy), str(ROOT / "design" / "otp16_sizes.toml"),
                             str(ROOT / "build" / "lut")], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return float(result.stdout)


def test_trip_sign_inverted_patch_makes_the_trip_negative(tmp_path):
    real = real_tool().read("tt", "tt", "typical", 1.8, 27.0)["normal"]
    assert patched_trip(tmp_path, PATCH) == pytest.approx(-real, rel=1e-9)


def test_mn2_drop_ignored_patch_moves_the_trip_past_the_limit(tmp_path):
    real = real_tool().read("tt", "tt", "typical", 1.8, 27.0)["normal"]
    patched = patched_trip(tmp_path, PATCH.with_name("mn2_drop_ignored.patch"))
    assert agree.TRIP_TOLERANCE < patched / real - 1 < 0.15
