# ------------------------------------------------------------------
# test_fuse.py
# Cases for the fuse resistance hand calculation
# ------------------------------------------------------------------

import csv
import shutil
from pathlib import Path

import pytest

from wakes import fuse
from wakes.fuse import TOLERANCE

CASES = Path(__file__).parent / "cases"
VALUES = CASES / "fuse_values.csv"
LIMITS = "signoff/otp16.limits.toml"
SCHEMATIC = "cells/efuse_bit.spice"
KIT_FILES = ["models_resistors.spice", "parameters_res_nom.spice",
             "parameters_res_high.spice", "parameters_res_low.spice"] + \
            [f"parameters_fet_{corner}.spice" for corner in ("tt", "ss", "ff", "sf", "fs")]


def rewritten(tmp_path, values):
    """values.csv with the fuse values at given places replaced."""
    with open(VALUES, newline="") as handle:
        rows = list(csv.DictReader(handle))
    for row in rows:
        if row["where"] in values:
            row["value"] = values[row["where"]](row["value"])
    path = tmp_path / "values.csv"
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=rows[0].keys())
        writer.writeheader()
        writer.writerows(rows)
    return path


def scaled(tmp_path, factors):
    return rewritten(tmp_path, {where: lambda value, factor=factor: str(float(value) * factor)
                                for where, factor in factors.items()})


def run(capsys, values, *extra):
    code = fuse.main([str(values), "--limits", LIMITS, "--schematic", SCHEMATIC, *extra])
    return code, capsys.readouterr().out


def test_typical_point_by_arithmetic():
    params = fuse.kit_parameters("tt", "typical")
    # 48.2 ohm/sq over 1.65 um and 0.8 um less the 0.056 um poly loss
    assert fuse.resistance(0.8, 1.65, 27, params) == pytest.approx(48.2 * 1.65 / 0.744, rel=1e-9)


def test_temperature_sense():
    params = fuse.kit_parameters("tt", "typical")
    cold = fuse.resistance(0.8, 1.65, -40, params)
    hot = fuse.resistance(0.8, 1.65, 125, params)
    assert cold < fuse.resistance(0.8, 1.65, 27, params) < hot


def test_recorded_run_agrees(capsys):
    code, out = run(capsys, VALUES)
    assert code == 0, out
    assert "FUSE-HAND PASS" in out


def test_just_inside_tolerance_passes(tmp_path, capsys):
    code, out = run(capsys, scaled(tmp_path, {"tt temp=-40": 1 + TOLERANCE - 0.001}))
    assert code == 0, out


def test_just_past_tolerance_fails(tmp_path, capsys):
    code, out = run(capsys, scaled(tmp_path, {"tt temp=-40": 1 + TOLERANCE + 0.001}))
    assert code == 1
    assert "at tt -40 C" in out


def test_just_past_tolerance_low_fails(tmp_path, capsys):
    code, out = run(capsys, scaled(tmp_path, {"ss temp=125": 1 - TOLERANCE - 0.001}))
    assert code == 1
    assert "at ss 125 C" in out


def test_factor_of_two_fails(tmp_path, capsys):
    code, out = run(capsys, scaled(tmp_path, {"tt temp=125": 2.0}))
    assert code == 1


def test_swapped_temperatures_fail(tmp_path, capsys):
    factors = {"tt temp=-40": 117.1 / 100.9, "tt temp=125": 100.9 / 117.1}
    code, out = run(capsys, scaled(tmp_path, factors))
    assert code == 1


@pytest.mark.parametrize("order", [("ff temp=-40", "fs temp=125"), ("fs temp=125", "ff temp=-40")])
def test_largest_error_in_both_orders(tmp_path, capsys, order):
    factors = {order[0]: 1.005, order[1]: 0.992}
    code, out = run(capsys, scaled(tmp_path, factors))
    assert code == 0, out
    place = order[1].replace(" temp=", " ")
    assert f"largest error -0.80 % at {place} C" in out


# Rows are compared in the order ff, fs, sf, ss, tt, each at -40 and then 125 C.
@pytest.mark.parametrize("where", ["ff temp=-40", "sf temp=125", "tt temp=125"],
                         ids=["first", "middle", "last"])
def test_value_not_a_number_fails(tmp_path, capsys, where):
    code, out = run(capsys, rewritten(tmp_path, {where: lambda value: "nan"}))
    assert code == 1
    place = where.replace(" temp=", " ")
    assert out.splitlines()[-1].startswith(f"FUSE-HAND FAIL largest error nan % at {place} C")


def test_missing_row_fails(tmp_path, capsys):
    lines = VALUES.read_text().splitlines()
    path = tmp_path / "values.csv"
    path.write_text("\n".join(line for line in lines if not line.startswith("fuse_unblown,sf temp=125")))
    code, out = run(capsys, path)
    assert code == 1
    assert "no fuse_unblown value" in out


def test_garbled_value_fails(tmp_path, capsys):
    code, out = run(capsys, rewritten(tmp_path, {"tt temp=-40": lambda value: "1OO.9"}))
    assert code == 1
    assert "unreadable value" in out


def test_missing_values_file_fails(tmp_path, capsys):
    code, out = run(capsys, tmp_path / "absent.csv")
    assert code == 1
    assert "FUSE-HAND FAIL" in out


def kit_copy(tmp_path):
    directory = tmp_path / "kit"
    directory.mkdir()
    for name in KIT_FILES:
        shutil.copy(fuse.kit_dir() / name, directory / name)
    return directory


def test_kit_copy_agrees(tmp_path):
    rows = fuse.compare(VALUES, LIMITS, SCHEMATIC, kit_copy(tmp_path))
    assert max(abs(row[4]) for row in rows) < TOLERANCE


def test_missing_kit_file_fails(tmp_path):
    directory = kit_copy(tmp_path)
    (directory / "parameters_res_high.spice").unlink()
    with pytest.raises(fuse.CheckError, match="parameters_res_high"):
        fuse.compare(VALUES, LIMITS, SCHEMATIC, directory)


def test_garbled_kit_parameter_fails(tmp_path):
    directory = kit_copy(tmp_path)
    models = directory / "models_resistors.spice"
    models.write_text(models.read_text().replace("tc1rsgpu= 8.916e-4", "tc1rsgpu= {tc}"))
    with pytest.raises(fuse.CheckError, match="tc1rsgpu"):
        fuse.compare(VALUES, LIMITS, SCHEMATIC, directory)


def test_schematic_without_fuse_fails(tmp_path):
    schematic = tmp_path / "cell.spice"
    schematic.write_text(Path(SCHEMATIC).read_text().replace("sky130_fd_pr__res_generic_po", "sky130_fd_pr__res_high_po"))
    with pytest.raises(fuse.CheckError, match="expected one res_generic_po"):
        fuse.compare(VALUES, LIMITS, schematic)


def test_garbled_limits_fail(tmp_path, capsys):
    limits = tmp_path / "limits.toml"
    limits.write_text('kind = "analog\n')
    code = fuse.main([str(VALUES), "--limits", str(limits), "--schematic", SCHEMATIC])
    out = capsys.readouterr().out
    assert code == 1
    assert "unreadable limits" in out


def test_values_without_value_column_fail(tmp_path, capsys):
    path = tmp_path / "values.csv"
    path.write_text("row,where\nfuse_unblown,tt temp=-40\n")
    code, out = run(capsys, path)
    assert code == 1
    assert "unreadable value" in out
