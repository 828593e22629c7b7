# ------------------------------------------------------------------
# fuse.py
# Hand calculation of the unblown fuse resistance
# ------------------------------------------------------------------
"""Fuse link resistance from the kit's sheet resistance.

R = Rsh * L / (W - dW) * (1 + tc1 * (T - 27) + tc2 * (T - 27)^2), with
dW = 4 * polycd - poly_dw, read from the continuous models that the
sign-off loads. The check compares it with the fuse bench figures.
"""

import argparse
import re
import sys
from pathlib import Path

from wakes import kit
from wakes.values import NUMBER, CheckError, largest, numbers, read_limits, read_text, row_values

TOLERANCE = 0.01
TNOM_C = 27.0
ROW = "fuse_unblown"
RES_FILES = {"typical": "nom", "high": "high", "low": "low"}


def kit_dir():
    try:
        return kit.combined_dir() / "continuous"
    except kit.KitError as error:
        raise CheckError(str(error)) from error


def plain_param(text, name, source):
    match = re.search(rf"^[.+]\s*(?:param\s+)?{name}\s*=\s*([-+0-9.eE]+)(u?)\s*$",
                      text, re.MULTILINE)
    if not match:
        raise CheckError(f"{source}: no value for {name}")
    value = float(match.group(1))
    return value * 1e-6 if match.group(2) else value


def corner_param(text, name, source):
    """Value of '.param NAME = {A+corner_factor*B}' at corner_factor 1."""
    match = re.search(rf"^\.param\s+{name}\s*=\s*\{{\s*([-+0-9.eE]+)\s*\+\s*"
                      rf"corner_factor\s*\*\s*([-+0-9.eE]+)\s*\}}", text, re.MULTILINE)
    if not match:
        raise CheckError(f"{source}: no value for {name}")
    return float(match.group(1)) + float(match.group(2))


def kit_parameters(process, res, directory=None):
    directory = Path(directory) if directory else kit_dir()
    models = directory / "models_resistors.spice"
    res_file = directory / f"parameters_res_{RES_FILES[res]}.spice"
    fet_file = directory / f"parameters_fet_{process}.spice"
    text = read_text(models)
    return {
        "rsh": corner_param(read_text(res_file), "sw_rp1", res_file),
        "polycd": corner_param(read_text(fet_file), "sw_polycd", fet_file),
        "poly_dw": plain_param(text, "poly_dw", models),
        "tc1": plain_param(text, "tc1rsgpu", models),
        "tc2": plain_param(text, "tc2rsgpu", models),
    }


def resistance(w_um, l_um, temp_c, params):
    loss_um = (4 * params["polycd"] - params["poly_dw"]) * 1e6
    width = w_um - loss_um
    if width <= 0:
        raise CheckError(f"fuse width {w_um} um leaves no electrical width")
    delta = temp_c - TNOM_C
    return params["rsh"] * l_um / width * (1 + params["tc1"] * delta + params["tc2"] * delta ** 2)


def drawn_size(schematic):
    text = read_text(schematic)
    found = re.findall(r"^X\S+\s+\S+\s+\S+\s+sky130_fd_pr__res_generic_po\s+(.*)$",
                       text, re.MULTILINE)
    if len(found) != 1:
        raise CheckError(f"{schematic}: expected one res_generic_po, found {len(found)}")
    values = dict(re.findall(r"(\w+)\s*=\s*([0-9.eE+-]+)", found[0]))
    if "w" not in values or "l" not in values:
        raise CheckError(f"{schematic}: fuse has no w or l")
    return float(values["w"]), float(values["l"])


def spec_points(limits):
    spec = read_limits(limits)
    corners = {corner["name"]: corner for corner in spec.get("corner", [])}
    rows = [row for row in spec.get("spec", []) if row.get("name") == ROW]
    if not corners or len(rows) != 1:
        raise CheckError(f"{limits}: no corners or no row {ROW}")
    temps = numbers(rows[0].get("at", {}).get("temp", []), f"{limits}: temp of {ROW}")
    return {(name, temp): corner for name, corner in corners.items() for temp in temps}


def bench_values(values_csv):
    return {(corner, float(temp)): value
            for (corner, temp), value in row_values(values_csv, ROW, rf"(\w+) temp=({NUMBER})")}


def compare(values_csv, limits, schematic, directory=None):
    """Rows of (corner, temp, bench, hand, error); raises when one is missing."""
    w_um, l_um = drawn_size(schematic)
    points = spec_points(limits)
    figures = bench_values(values_csv)
    missing = sorted(set(points) - set(figures))
    if missing:
        raise CheckError(f"{values_csv}: no {ROW} value at {missing}")
    rows = []
    for (name, temp), corner in sorted(points.items()):
        params = kit_parameters(corner["process"], corner.get("res", "typical"), directory)
        hand = resistance(w_um, l_um, temp, params)
        bench = figures[(name, temp)]
        rows.append((name, temp, bench, hand, bench / hand - 1))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="wakes.fuse")
    parser.add_argument("values", help="spec/values.csv of a sign-off run")
    parser.add_argument("--limits", default="signoff/otp16.limits.toml")
    parser.add_argument("--schematic", default="build/cells/efuse_bit.spice")
    args = parser.parse_args(argv)

    try:
        rows = compare(args.values, args.limits, args.schematic)
    except CheckError as error:
        print(f"FUSE-HAND FAIL {error}")
        return 1
    print(f"{'corner':8}{'temp':>8}{'bench':>10}{'hand':>10}{'error':>9}")
    for name, temp, bench, hand, error in rows:
        print(f"{name:8}{temp:8.0f}{bench:10.2f}{hand:10.2f}{error * 100:8.2f}%")
    worst = largest(rows, 4)
    verdict = "PASS" if abs(worst[4]) <= TOLERANCE else "FAIL"
    print(f"FUSE-HAND {verdict} largest error {worst[4] * 100:.2f} % at {worst[0]} "
          f"{worst[1]:.0f} C, limit {TOLERANCE * 100:.1f} %")
    return 0 if verdict == "PASS" else 1


if __name__ == "__main__":
    sys.exit(main())
