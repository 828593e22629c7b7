# ------------------------------------------------------------------
# sizing_report.py
# Generated sizing report of otp16
# ------------------------------------------------------------------

import argparse
import math
import sys
import textwrap
from pathlib import Path

from wakes import agree, bench, kit, lut, read, size, sizes
from wakes.values import NUMBER, CheckError, numbers, read_limits, row_values

PLACE = rf"(\w+) temp=({NUMBER}) vdd=({NUMBER})"
SAMPLE = rf"(\w+) temp=({NUMBER}) sample (\d+)"
RULE = ".. " + "-" * 66
PROGRAM_BITS = [str(bit) for bit, _ in bench.PROGRAM_ACCESSES]
READ_BITS = [str(bit) for bit in bench.TRIP_BITS]


# ------------------------------------------------------------------
# Sign-off figures
# ------------------------------------------------------------------

def by_place(values_csv, limits, row):
    """{(corner, temp, vdd): [values]} of one schematic row, every condition of the limits present."""
    if not row_values(values_csv, row, PLACE):
        raise CheckError(f"{values_csv}: no {row} values")
    return agree.signoff_values(values_csv, limits, row)


def draws_of(limits, row):
    """Sample count, corners and temperatures of one Monte Carlo row."""
    entries = [entry for entry in read_limits(limits).get("spec", []) if entry.get("name") == row]
    if len(entries) != 1:
        raise CheckError(f"{limits}: no single row {row}")
    entry = entries[0]
    count = entry.get("samples")
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise CheckError(f"{limits}: {row} has no sample count")
    names = entry.get("corners", [corner[0] for corner in agree.corners(limits)])
    return count, names, numbers(entry.get("at", {}).get("temp", []), f"{limits}: temp of {row}")


def by_sample(values_csv, limits, row):
    """{(corner, temp): [values]} of one Monte Carlo row in the order of the limits,
    every draw of the limits present."""
    found = {}
    for (corner, temp, sample), value in row_values(values_csv, row, SAMPLE, netlist="schematic"):
        found.setdefault((corner, float(temp), int(sample)), []).append(value)
    if not found:
        raise CheckError(f"{values_csv}: no {row} values")
    count, names, temps = draws_of(limits, row)
    expected = [(corner, temp, sample) for corner in names for temp in temps
                for sample in range(1, count + 1)]
    extra = sorted(set(found) - set(expected))
    if extra:
        corner, temp, sample = extra[0]
        raise CheckError(f"{values_csv}: {row} at {corner} {temp:g} C sample {sample}, "
                         f"which the limits do not name")
    missing = [key for key in expected if key not in found]
    if missing:
        corner, temp, sample = missing[0]
        raise CheckError(f"{values_csv}: no {row} value at {corner} {temp:g} C sample {sample}")
    grouped = {}
    for corner, temp, sample in expected:
        grouped.setdefault((corner, temp), []).extend(found[corner, temp, sample])
    return grouped


def spread_of(values):
    return min(values), max(values)


def nearest_edge(low, high):
    """Pick of the trip nearest either edge of its window, by ratio to that edge."""
    def room(value):
        return min(value / low, high / value) if value > 0 else -math.inf
    return lambda values: min(values, key=room)


def simulated(found, key, what, pick):
    """The worse of the bits measured at one condition, as pick chooses it."""
    if key not in found:
        raise CheckError(f"no {what} value at {key[0]} {key[1]:g} C {key[2]:g} V")
    if not all(math.isfinite(value) for value in found[key]):
        raise CheckError(f"{what} at {key[0]} {key[1]:g} C {key[2]:g} V is not a number")
    return pick(found[key])


def least_current(rows):
    """Program row with the least far-bit current with MN1 halved, a NaN counting as least."""
    return min(rows, key=lambda row: -math.inf if math.isnan(row["drawn_halved"])
               else row["drawn_halved"])


def place_name(key):
    corner, temp, vdd = key
    return f"{corner} {vdd:g} V {temp:g} C"


def listed(names):
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


# ------------------------------------------------------------------
# Text
# ------------------------------------------------------------------

def table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = " ".join("=" * width for width in widths)
    lines = [rule, " ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += [" ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip()
              for row in rows]
    return lines + [rule, ""]


def error(tool, bench):
    return f"{(tool / bench - 1) * 100:+.1f}"


def paragraph(text):
    return textwrap.fill(text, 72)


def section(title, level="="):
    return [title, level * len(title), ""]


def report_text(run, sized, settings, program, read_part, values_csv):
    origin = textwrap.wrap(f"Generated by `make sizing-report` (wakes.sizing_report) from "
                           f"design/otp16_sizes.toml, the lookup tables and the values of {run}.",
                           69)
    lines = [RULE, ".. otp16_sizing.rst", ".. Sizing report of otp16, generated", RULE, ""]
    lines += [f".. {line}" for line in origin] + [".. Edit the generator, not this file.", ""]
    lines += ["=" * 22, "otp16 sizing report", "=" * 22, ""]

    # Sizes
    lines += section("1 Sizes")
    lines += [paragraph(f"`wakes size` gives the sizes below. The figures beside the simulated ones come "
              f"from {run}, whose values were read from {values_csv}."), ""]
    rows = []
    for cell, device, label in (("efuse_bit", "mn1", "MN1, program NMOS"),
                                ("sl_driver", "mp", "SL PMOS"),
                                ("bl_sense", "mp0", "MP0, normal load"),
                                ("bl_sense", "mp1", "MP1, test load"),
                                ("bl_sense", "mpr", "MPR, replica"),
                                ("bl_sense", "mpi", "MPI, input PMOS"),
                                ("bl_sense", "mnd", "MND, diode"),
                                ("bl_sense", "mns", "MNS, sink"),
                                ("efuse_bit", "mn2", "MN2, read NMOS")):
        entry = sized[cell][device]
        rows.append((label, cell, f"{entry['fingers']} x {entry['w']:g}/{entry['l']:g}",
                     "tool" if (cell, device) in SIZED else "hand"))
    lines += table(("Device", "Cell", "Fingers x W/L (um)", "Set by"), rows)

    # Program path
    lines += section("2 Program current")
    lines += [paragraph(f"The table gives the predicted program current of the schematic beside the "
              f"program bench, and the predictions at the far bit, with the fuse heads and the "
              f"column wiring of the sizing, and with MN1 halved as the fault program_nmos_halved "
              f"halves it, at 5.0 V. The bench programs bits {listed(PROGRAM_BITS)}, and its column "
              f"gives the lower of their two currents, because the limit is a minimum."), ""]
    rows = []
    for row in program["rows"]:
        condition = row["condition"]
        rows.append((condition.corner, f"{condition.temp:g}", f"{row['bench']:.2f}",
                     f"{row['schematic'] * 1e3:.2f}", error(row["schematic"] * 1e3, row["bench"]),
                     f"{row['drawn'] * 1e3:.2f}", f"{row['halved'] * 1e3:.2f}",
                     f"{row['drawn_halved'] * 1e3:.2f}"))
    lines += table(("Corner", "Temp (C)", "Bench (mA)", "Tool (mA)", "Error (%)",
                    "Far bit (mA)", "MN1 halved (mA)", "Far, halved (mA)"), rows)
    least = least_current(program["rows"])
    lines += [paragraph(f"With MN1 halved the least predicted current at the far bit is "
              f"{least['drawn_halved'] * 1e3:.2f} mA at {least['condition'].corner}, "
              f"{least['condition'].temp:g} C, against the limit of {program['limit'] * 1e3:g} mA."), ""]

    # Read path
    lines += section("3 Read path")
    lines += [paragraph(f"The table gives the predicted trips, their sigma from the kit's threshold "
              f"mismatch, V_M, the read current of an unblown fuse and the VDD current of that "
              f"read, beside the trip bench. Trips are in kohm and currents in uA."), ""]
    lines += [paragraph(f"The trip bench reads bits {listed(READ_BITS)}, and each bench column gives "
              f"the worse of the two for its own figure, so one row can mix bits. The worse trip "
              f"is the one nearer either edge of its window, by ratio to that edge. The worse ratio "
              f"is the lower and the worse read current the larger, because the ratio has a "
              f"minimum and the read current a maximum. The error columns compare the tool with "
              f"the worse bit."), ""]
    rows = []
    for row in read_part["rows"]:
        condition = row["condition"]
        bench = row.get("bench")
        rows.append((condition.corner, f"{condition.vdd:g}", f"{condition.temp:g}",
                     f"{row['normal'] / 1e3:.3f}",
                     f"{bench['normal']:.3f}" if bench else "",
                     error(row["normal"] / 1e3, bench["normal"]) if bench else "",
                     f"{row['spread']['normal'] * 100:.2f}",
                     f"{row['ratio']:.3f}", f"{bench['ratio']:.3f}" if bench else "",
                     f"{row['spread']['ratio'] * 100:.2f}", f"{row['vm']:.3f}",
                     f"{row['read'] * 1e6:.1f}", f"{bench['read']:.1f}" if bench else "",
                     f"{row['supply'] * 1e6:.1f}"))
    lines += table(("Corner", "VDD (V)", "Temp (C)", "Trip", "Bench", "Error (%)", "Sigma (%)",
                    "Ratio", "Bench", "Sigma (%)", "V_M (V)", "Read", "Bench", "VDD"), rows)
    if read_part["unmeasured"]:
        names = listed([place_name(key) for key in read_part["unmeasured"]])
        lines += [paragraph(f"The sign-off runs only the Monte Carlo rows at {names}, so those rows "
                  f"have no bench figure."), ""]

    # Margin
    lines += section("4 Mismatch margin")
    lines += [paragraph(f"The sizing requires every trip at three sigma inside 3 to 12 kohm, and the ratio "
              f"at minus three sigma at least 1.5, each with a margin of "
              f"{settings['margin'] * 100:g} %. The table gives the condition that sets each "
              f"edge and the room left beyond that margin."), ""]
    rows = []
    for name, label, figure in (("high", "upper trip edge", "normal"),
                                ("low", "lower trip edge", "normal"),
                                ("ratio", "trip ratio", "ratio"),
                                ("read", "read current", "read")):
        value, row = read_part["edges"][name]
        condition = row["condition"]
        if figure == "normal":
            sign = 1 if name == "high" else -1
            shown = f"{row['normal'] / 1e3 * (1 + sign * 3 * row['spread']['normal']):.2f} kohm"
        elif figure == "ratio":
            shown = f"{row['ratio'] * (1 - 3 * row['spread']['ratio']):.3f}"
        else:
            shown = f"{row['read'] * 1e6:.1f} uA"
        offset = ""
        if figure == "normal":
            scale = 1 + sign * 3 * row["spread"]["normal"]
            limit = read_part["bounds"].trip_high if name == "high" else read_part["bounds"].trip_low
            offset = f"{math.log(limit / (row['normal'] * scale)) / row['slope'] * 1e3:+.1f}"
        rows.append((label, f"{condition.corner} {condition.vdd:g} V {condition.temp:g} C",
                     shown, f"{(value - 1) * 100:.1f}", offset))
    lines += table(("Edge", "Condition", "Figure at 3 sigma", "Room (%)", "Offset (mV)"), rows)
    lines += [paragraph("The offset is the shift of V_M, beyond the threshold mismatch of the kit, that "
              "would move the three-sigma trip onto its limit, from the slope of ln R_trip "
              "against V_M at that condition. The ratio and the read current hardly move with V_M."), ""]

    lines += [paragraph(f"The Monte Carlo rows of the sign-off draw {read_part['draws']} samples at "
              f"each corner's own supply. The table gives the range that the samples of both bits "
              f"reach beside the tool's nominal trip and ratio at three sigma."), ""]
    rows = []
    for key, normal, ratio in read_part["samples"]:
        row = read_part["at"][key]
        rows.append((key[0], f"{key[2]:g}", f"{key[1]:g}",
                     f"{normal[0]:.2f} to {normal[1]:.2f}",
                     f"{row['normal'] / 1e3 * (1 - 3 * row['spread']['normal']):.2f} to "
                     f"{row['normal'] / 1e3 * (1 + 3 * row['spread']['normal']):.2f}",
                     f"{ratio[0]:.3f}", f"{row['ratio'] * (1 - 3 * row['spread']['ratio']):.3f}"))
    lines += table(("Corner", "VDD (V)", "Temp (C)", "Samples (kohm)", "Tool, 3 sigma (kohm)",
                    "Least ratio", "Tool, -3 sigma"), rows)
    return "\n".join(lines).rstrip() + "\n"


SIZED = {("efuse_bit", "mn1"), ("sl_driver", "mp"), ("bl_sense", "mp0"), ("bl_sense", "mp1"),
         ("bl_sense", "mpr"), ("bl_sense", "mpi")}


# ------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------

def figures(sizes_path, inputs_path, lut_folder, limits, values_csv, kit_name=kit.KIT):
    try:
        cells = sizes.load(sizes_path)
    except sizes.SizesError as error:
        raise CheckError(str(error)) from error
    program_bench = by_place(values_csv, limits, size.ROW)
    trips = by_place(values_csv, limits, size.TRIP_ROW)
    ratios = by_place(values_csv, limits, size.RATIO_ROW)
    currents = by_place(values_csv, limits, size.READ_ROW)
    normal_samples = by_sample(values_csv, limits, size.MISMATCH_ROWS[0])
    ratio_samples = by_sample(values_csv, limits, size.MISMATCH_ROWS[1])
    _, program_inputs, settings = size.read_inputs(inputs_path)
    limit, conditions = size.program_conditions(limits)
    bounds, points = size.read_conditions(limits)
    tables = size.tables_for(lut_folder, conditions + points)
    corner_supply = {corner[0]: corner[4] for corner in agree.corners(limits)}

    # Program path
    rows = size.predictions(cells, conditions, tables, program_inputs, kit_name)
    for row in rows:
        condition = row["condition"]
        row["bench"] = simulated(program_bench, (condition.corner, condition.temp, condition.vpp),
                                 size.ROW, min)

    # Read path
    path = read.read_path(cells)
    fuses = {point: size.fuse_ohms(cells, point, kit_name) for point in points}
    read_rows = size.read_figures(path, points, tables, fuses)
    edges = size.edges(read_rows, bounds, settings["margin"])
    for name in ("high", "low"):
        row = edges[name][1]
        condition = row["condition"]
        row["slope"] = read.level_slope(tables[condition.process, condition.temp], path, condition.vdd)
    trip_pick = nearest_edge(bounds.trip_low / 1e3, bounds.trip_high / 1e3)
    at = {}
    for row in read_rows:
        condition = row["condition"]
        key = (condition.corner, condition.temp, condition.vdd)
        at[key] = row
        if key in trips or key in ratios or key in currents:
            row["bench"] = {"normal": simulated(trips, key, size.TRIP_ROW, trip_pick),
                            "ratio": simulated(ratios, key, size.RATIO_ROW, min),
                            "read": simulated(currents, key, size.READ_ROW, max)}
    unpredicted = sorted((set(trips) | set(ratios) | set(currents)) - set(at))
    if unpredicted:
        raise CheckError(f"no prediction at {place_name(unpredicted[0])}, where the sign-off reads")

    # Monte Carlo draws
    samples = []
    unpaired = sorted(set(ratio_samples) - set(normal_samples))
    if unpaired:
        raise CheckError(f"no {size.MISMATCH_ROWS[0]} values at {unpaired[0][0]} {unpaired[0][1]:g} C")
    for (corner, temp), values in normal_samples.items():
        key = (corner, temp, corner_supply.get(corner))
        if key not in at or (corner, temp) not in ratio_samples:
            raise CheckError(f"no prediction or ratio samples at {corner} {temp:g} C")
        samples.append((key, spread_of(values), spread_of(ratio_samples[corner, temp])))
    unmeasured = [key for key, row in at.items() if "bench" not in row]
    stray = [key for key in unmeasured if key not in (entry[0] for entry in samples)]
    if stray:
        raise CheckError(f"no sign-off row at {place_name(stray[0])}, which the tool predicts")
    draws, _, _ = draws_of(limits, size.MISMATCH_ROWS[0])
    return cells, settings, {"rows": rows, "limit": limit}, \
        {"rows": read_rows, "edges": edges, "samples": samples, "at": at, "bounds": bounds,
         "unmeasured": unmeasured, "draws": draws}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="wakes.sizing_report",
                                     description="Write the sizing report of otp16.")
    parser.add_argument("values", help="spec/values.csv of a sign-off run")
    parser.add_argument("--run", required=True, help="the sign-off run, as the report names it")
    parser.add_argument("--out", default="doc/otp16_sizing.rst")
    parser.add_argument("--sizes", default="design/otp16_sizes.toml")
    parser.add_argument("--inputs", default="design/otp16_inputs.toml")
    parser.add_argument("--lut", default="build/lut")
    parser.add_argument("--limits", default="signoff/otp16.limits.toml")
    args = parser.parse_args(argv)
    try:
        cells, settings, program, read_part = figures(args.sizes, args.inputs, args.lut, args.limits,
                                                      args.values)
        text = report_text(args.run, cells, settings, program, read_part, args.values)
    except (CheckError, size.SizeError, lut.LutError, kit.KitError, read.ReadError) as error:
        print(f"SIZING-REPORT FAIL {error}")
        return 1
    Path(args.out).write_text(text)
    print(f"SIZING-REPORT PASS wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
