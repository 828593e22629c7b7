# ------------------------------------------------------------------
# test_agree.py
# Agreement of the tool's program current with the sign-off figures
# ------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

from wakes import agree, size
from wakes.values import CheckError

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "otp16.limits.toml"
CORNERS = ("tt", "ss", "ff", "sf", "fs")
TEMPS = (0.0, 125.0)


def fake_predictions(value=18.0, special=None):
    """Predictions of `value` mA everywhere, or special[(corner, temp)] where given."""
    special = special or {}

    def predictions(cells, conditions, tables, heads=None):
        assert heads is None
        return [{"condition": condition,
                 "schematic": special.get((condition.corner, condition.temp), value) * 1e-3}
                for condition in conditions]
    return predictions


@pytest.fixture
def offline(monkeypatch):
    monkeypatch.setattr(agree.sizes, "load", lambda path: {})
    monkeypatch.setattr(agree.size, "tables_for", lambda folder, conditions: {})


def values_csv(tmp_path, bench=18.0, special=None, skip=(), extra=()):
    special = special or {}
    lines = ["row,where,value,unit,netlist"]
    for corner in CORNERS:
        for temp in TEMPS:
            if (corner, temp) in skip:
                continue
            value = special.get((corner, temp), bench)
            for _ in range(2):
                lines.append(f"program_current,{corner} temp={temp:g} vdd=5.0,{value},mA,schematic")
    lines += list(extra)
    lines.append("trip_normal,tt temp=27 vdd=1.8,7.2,kohm,schematic")
    path = tmp_path / "values.csv"
    path.write_text("\n".join(lines) + "\n")
    return path


def run(tmp_path, capsys, path, sizes="none"):
    status = agree.main([str(path), "--limits", str(LIMITS), "--sizes", sizes,
                         "--lut", str(tmp_path / "none")])
    return status, capsys.readouterr().out


@pytest.mark.parametrize("tool, status", [(18.0 * 1.0999, 0), (18.0 * 0.9001, 0),
                                          (18.0 * 1.1001, 1), (18.0 * 0.8999, 1)])
def test_limit_in_both_senses(monkeypatch, offline, tmp_path, capsys, tool, status):
    monkeypatch.setattr(agree.size, "predictions", fake_predictions(18.0, {("sf", 125.0): tool}))
    code, out = run(tmp_path, capsys, values_csv(tmp_path))
    assert code == status
    assert "at sf 125 C" in out.splitlines()[-1]


@pytest.mark.parametrize("order", [("ss", "fs"), ("fs", "ss")])
def test_largest_error_in_either_order(monkeypatch, offline, tmp_path, capsys, order):
    special = {(order[0], 0.0): 18.0 * 1.05, (order[1], 0.0): 18.0 * 0.93}
    monkeypatch.setattr(agree.size, "predictions", fake_predictions(18.0, special))
    code, out = run(tmp_path, capsys, values_csv(tmp_path))
    assert code == 0
    assert f"largest error -7.00 % at {order[1]} 0 C" in out


# Rows run tt, ss, ff, sf and fs, each at 0 and then 125 C.
@pytest.mark.parametrize("place", [("tt", 0.0), ("ss", 125.0), ("fs", 125.0)],
                         ids=["first", "middle", "last"])
def test_value_not_a_number_fails(monkeypatch, offline, tmp_path, capsys, place):
    monkeypatch.setattr(agree.size, "predictions", fake_predictions())
    code, out = run(tmp_path, capsys, values_csv(tmp_path, special={place: "nan"}))
    assert code == 1
    assert out.splitlines()[-1].startswith(f"AGREE FAIL program current, largest error nan % "
                                           f"at {place[0]} {place[1]:.0f} C")


def test_missing_condition_fails(monkeypatch, offline, tmp_path, capsys):
    monkeypatch.setattr(agree.size, "predictions", fake_predictions())
    code, out = run(tmp_path, capsys, values_csv(tmp_path, skip=[("ff", 125.0)]))
    assert code == 1 and "no program_current value at ff 125 C" in out


def test_extra_condition_fails(monkeypatch, offline, tmp_path, capsys):
    monkeypatch.setattr(agree.size, "predictions", fake_predictions())
    extra = ["program_current,tt temp=27 vdd=5.0,18.0,mA,schematic"]
    code, out = run(tmp_path, capsys, values_csv(tmp_path, extra=extra))
    assert code == 1 and "which the limits do not name" in out


def test_garbled_and_missing_values_fail(monkeypatch, offline, tmp_path, capsys):
    monkeypatch.setattr(agree.size, "predictions", fake_predictions())
    extra = ["program_current,tt temp=0 vdd=5.0,lots,mA,schematic"]
    code, out = run(tmp_path, capsys, values_csv(tmp_path, extra=extra))
    assert code == 1 and "unreadable value" in out
    code, out = run(tmp_path, capsys, tmp_path / "none.csv")
    assert code == 1 and "No such file" in out


def test_missing_tables_fail(tmp_path, capsys):
    sizes = str(ROOT / "design" / "otp16_sizes.toml")
    code, out = run(tmp_path, capsys, values_csv(tmp_path), sizes)
    assert code == 1 and "AGREE FAIL" in out and "no such archive" in out


def test_command_line_entry():
    result = subprocess.run([sys.executable, "-m", "wakes.cli", "agree", "--help"],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0 and "values" in result.stdout


def test_extracted_figures_are_refused(monkeypatch, offline, tmp_path, capsys):
    monkeypatch.setattr(agree.size, "predictions", fake_predictions())
    path = values_csv(tmp_path)
    path.write_text(path.read_text().replace("vdd=5.0,18.0,mA,schematic", "vdd=5.0,18.0,mA,extracted", 1))
    code, out = run(tmp_path, capsys, path)
    assert code == 1 and "measured on extracted" in out
