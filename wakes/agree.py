# ------------------------------------------------------------------
# agree.py
# Tool predictions against the sign-off figures
# ------------------------------------------------------------------

import argparse
import csv
import sys

from wakes import kit, lut, size, sizes
from wakes.values import NUMBER, CheckError, largest, row_values

PROGRAM_TOLERANCE = 0.10


def program_rows(values_csv, sizes_path, lut_folder, limits):
    """(corner, temp, bench mA, tool mA, error) for every program_current value.

    The schematic has no fuse heads, so the tool is evaluated without them.
    """
    _, conditions = size.program_conditions(limits)
    try:
        cells = sizes.load(sizes_path)
    except sizes.SizesError as error:
        raise CheckError(str(error)) from error
    tables = size.tables_for(lut_folder, conditions)
    predicted = {(row["condition"].corner, row["condition"].temp, row["condition"].vpp):
                 row["schematic"] * 1e3
                 for row in size.predictions(cells, conditions, tables)}

    # After extraction the bench sees the fuse heads, which the schematic
    # prediction leaves out, so such figures are refused rather than compared.
    schematic_only(values_csv)

    found = {}
    place = rf"(\w+) temp=({NUMBER}) vdd=({NUMBER})"
    for (corner, temp, vdd), value in row_values(values_csv, size.ROW, place):
        key = (corner, float(temp), float(vdd))
        if key not in predicted:
            raise CheckError(f"{values_csv}: {size.ROW} at {corner} {temp} C {vdd} V, "
                             f"which the limits do not name")
        found.setdefault(key, []).append(value)
    missing = [key for key in predicted if key not in found]
    if missing:
        corner, temp, vdd = missing[0]
        raise CheckError(f"{values_csv}: no {size.ROW} value at {corner} {temp:g} C {vdd:g} V")

    rows = []
    for key, tool in predicted.items():
        for bench in found[key]:
            rows.append((key[0], key[1], bench, tool, tool / bench - 1))
    return rows


def schematic_only(values_csv):
    try:
        with open(values_csv, newline="") as handle:
            kinds = {line.get("netlist") for line in csv.DictReader(handle)
                     if line.get("row") == size.ROW}
    except OSError as error:
        raise CheckError(f"{values_csv}: {error.strerror}") from error
    except (UnicodeDecodeError, csv.Error) as error:
        raise CheckError(f"{values_csv}: not a readable table ({error})") from error
    if kinds - {"schematic"}:
        raise CheckError(f"{values_csv}: {size.ROW} measured on {sorted(kinds - {'schematic'}, key=str)[0]}, "
                         f"and the tool predicts the schematic only")
    return kinds


def main(argv=None):
    parser = argparse.ArgumentParser(prog="wakes agree",
                                     description="Compare the tool's predictions with the sign-off figures.")
    parser.add_argument("values", help="spec/values.csv of a sign-off run")
    parser.add_argument("--sizes", default="design/otp16_sizes.toml")
    parser.add_argument("--lut", default="build/lut")
    parser.add_argument("--limits", default="signoff/otp16.limits.toml")
    args = parser.parse_args(argv)

    try:
        rows = program_rows(args.values, args.sizes, args.lut, args.limits)
    except (CheckError, size.SizeError, lut.LutError, kit.KitError) as error:
        print(f"AGREE FAIL {error}")
        return 1
    print(f"{'figure':18}{'corner':8}{'temp':>6}{'bench':>10}{'tool':>10}{'error':>9}")
    for corner, temp, bench, tool, error in rows:
        print(f"{'program current':18}{corner:8}{temp:6.0f}{bench:10.3f}{tool:10.3f}{error * 100:8.2f}%")
    worst = largest(rows, 4)
    verdict = "PASS" if abs(worst[4]) <= PROGRAM_TOLERANCE else "FAIL"
    print(f"AGREE {verdict} program current, largest error {worst[4] * 100:.2f} % at {worst[0]} "
          f"{worst[1]:.0f} C, limit {PROGRAM_TOLERANCE * 100:.0f} %")
    return 0 if verdict == "PASS" else 1


if __name__ == "__main__":
    sys.exit(main())
