# ------------------------------------------------------------------
# size.py
# Program-path sizing of otp16 from the lookup tables
# ------------------------------------------------------------------
"""The program current solves

    VDD = VPP - I R_route
    VDD = V_SD(SL PMOS, I) + I (R_fuse + 2 R_head) + V_DS(MN1, I)

with both gates at VDD (MN1 on WWL, the SL PMOS gate at VSS) and every
device from the tables at its own operating point. The finger counts of
MN1 and the SL PMOS are chosen for the least gate area of 16 MN1 and one
SL PMOS that holds the target current at every program condition.
"""

import argparse
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from scipy.optimize import brentq

from wakes import bench, kit, lut, sizes
from wakes.values import CheckError, read_limits, read_text

ROW = "program_current"
UNSELECTED_ROW = "unselected_fuse_current"
ROWS = 16
MN2_DEVICE = "mn2"
SUFFIX = {"typical": "nom", "high": "high", "low": "low"}
KIT_POLY_TC = re.compile(r"^\.param\s+(tc[12]rsgpu)\s*=\s*([-+\d.eE]+)\s*$", re.MULTILINE)
TNOM = 27.0
KIT_RESISTANCE = re.compile(r"^\.param\s+(sw_\w+)\s*=\s*\{\s*([-+\d.eE]+)\s*\+\s*corner_factor\s*\*\s*"
                            r"([-+\d.eE]+)\s*\}", re.MULTILINE)


class SizeError(Exception):
    pass


# ------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------

@dataclass(frozen=True)
class Condition:
    corner: str
    process: str
    res: str
    vpp: float
    temp: float


def program_conditions(limits):
    """Every corner of the limits file at each supply and temperature of program_current."""
    spec = read_limits(limits)
    rows = [entry for entry in spec.get("spec", []) if entry.get("name") == ROW]
    if len(rows) != 1:
        raise SizeError(f"{limits}: no single row {ROW}")
    row = rows[0]
    if "min" not in row:
        raise SizeError(f"{limits}: row {ROW} has no minimum")
    at = row.get("at", {})
    supplies = at.get("vdd")
    temps = at.get("temp")
    supplies = supplies if isinstance(supplies, list) else [supplies]
    temps = temps if isinstance(temps, list) else [temps]
    if any(not isinstance(value, (int, float)) or isinstance(value, bool)
           for value in supplies + temps):
        raise SizeError(f"{limits}: row {ROW} needs numeric supplies and temperatures")
    conditions = []
    for corner in spec.get("corner", []):
        res = corner.get("res", "typical")
        if corner.get("process") not in kit.PROCESSES or res not in SUFFIX:
            raise SizeError(f"{limits}: corner {corner.get('name')} has an unknown process or res")
        for vpp in supplies:
            for temp in temps:
                conditions.append(Condition(corner["name"], corner["process"], res,
                                            float(vpp), float(temp)))
    if not conditions:
        raise SizeError(f"{limits}: no corners")
    return float(row["min"]) * 1e-3, conditions


def kit_parameters(path, pattern):
    try:
        text = path.read_text()
    except OSError as error:
        raise SizeError(f"{path}: {error.strerror}") from error
    return pattern.findall(text)


def kit_resistances(res, kit_name=kit.KIT):
    """Sheet and contact resistances of the kit at one resistor corner, in ohm."""
    path = kit.combined_dir(kit_name) / "continuous" / f"parameters_res_{SUFFIX[res]}.spice"
    return {name: float(base) + float(step)
            for name, base, step in kit_parameters(path, KIT_RESISTANCE)}


def poly_temperature_factor(temp, kit_name=kit.KIT):
    """Resistance of res_generic_po poly at temp over that at 27 C."""
    path = kit.combined_dir(kit_name) / "continuous" / "models_resistors.spice"
    found = dict(kit_parameters(path, KIT_POLY_TC))
    if set(found) != {"tc1rsgpu", "tc2rsgpu"}:
        raise SizeError(f"{path}: no temperature coefficients tc1rsgpu and tc2rsgpu")
    delta = temp - TNOM
    return 1 + float(found["tc1rsgpu"]) * delta + float(found["tc2rsgpu"]) * delta ** 2


def contact_estimate(heads, link_width, res, kit_name=kit.KIT):
    """Both fuse heads from their contact counts and the poly gap to the link."""
    figures = kit_resistances(res, kit_name)
    total = 0.0
    for head in ("cathode", "anode"):
        for layer, count in heads[head].items():
            name = f"sw_{layer}"
            if name not in figures:
                raise SizeError(f"kit has no figure {name} at res {res}")
            if isinstance(count, bool) or not isinstance(count, int) or count < 1:
                raise SizeError(f"{head} contacts {layer} must be a positive count")
            total += figures[name] / count

    # The current spreads from the link into the head across the gap, so
    # the gap is counted at the mean of the two widths.
    squares = heads["gap"] / ((link_width + heads["head_width"]) / 2)
    return total + 2 * figures["sw_rp1"] * squares


def head_ohms(heads, link_width, res, temp, kit_name=kit.KIT):
    """Both fuse heads at one resistor corner and temperature.

    The larger of the contact estimate and the extracted figure is taken.
    The extraction holds the nominal poly sheet at every corner, so it is
    scaled to the corner's sheet, and both follow the poly's temperature.
    """
    sheet = kit_resistances(res, kit_name)["sw_rp1"] / kit_resistances("typical", kit_name)["sw_rp1"]
    larger = max(contact_estimate(heads, link_width, res, kit_name), heads["extracted"] * sheet)
    return larger * poly_temperature_factor(temp, kit_name)


# ------------------------------------------------------------------
# Path equations
# ------------------------------------------------------------------

@dataclass(frozen=True)
class Path_:
    """Widths in um at L, and the series resistance of the fuse branch."""
    mn1_width: float
    sl_width: float
    length: float
    series_ohms: float
    route_ohms: float


def drop(table, device, width, length, vgs, current):
    """V_DS at which `width` um of the device carries `current` with the given V_GS."""
    def excess(vds):
        return width * table(device, "id", length, vgs, vds) - current
    top = table.axes[1][-1]
    if excess(top) < 0:
        raise SizeError(f"{device} of {width:g} um can't carry {current * 1e3:.2f} mA "
                        f"at V_GS {vgs:.3f} V in {table.path.name}")
    return brentq(excess, 0.0, top, xtol=1e-7)


def path_current(table, vpp, path):
    """Program current of the path at one table, in A."""
    def left_over(current):
        vdd = vpp - current * path.route_ohms
        try:
            return (vdd - drop(table, "pfet", path.sl_width, path.length, vdd, current)
                    - current * path.series_ohms
                    - drop(table, "nfet", path.mn1_width, path.length, vdd, current))
        except SizeError:
            return -vpp

    # No current exceeds the ohmic ceiling of the path.
    ceiling = vpp / (path.route_ohms + path.series_ohms)
    return brentq(left_over, 1e-9, ceiling, xtol=1e-9)


def unselected_current(table, vsl, mn1_width, mn2_width, length):
    """Leakage of an unselected cell: MN1 and MN2 off with FN at SL."""
    return (mn1_width + mn2_width) * table("nfet", "id", length, 0.0, vsl)


def least_sl_width(table, vpp, current, mn1_width, length, series_ohms, route_ohms):
    """SL PMOS width that carries `current` with MN1 of `mn1_width`, or None."""
    vdd = vpp - current * route_ohms
    try:
        left = vdd - current * series_ohms - drop(table, "nfet", mn1_width, length, vdd, current)
    except SizeError:
        return None
    if left <= 0:
        return None
    return current / table("pfet", "id", length, vdd, left)


# ------------------------------------------------------------------
# Sizing
# ------------------------------------------------------------------

def tables_for(folder, conditions):
    found = {}
    for condition in conditions:
        key = (condition.process, condition.temp)
        if key not in found:
            found[key] = lut.load(folder, condition.process, condition.temp)
    return found


def size_program(inputs, conditions, limit, tables, kit_name=kit.KIT):
    """Finger counts of MN1 and the SL PMOS, with the figures behind them."""
    program = inputs["program"]
    finger, length = program["finger_width"], program["length"]
    target = limit * (1 + program["margin"])
    link = inputs["efuse_bit"]["fuse"]["w"]
    heads = {(condition.res, condition.temp):
             head_ohms(program["heads"], link, condition.res, condition.temp, kit_name)
             for condition in conditions}
    fuse, route = bench.PROGRAM_FUSE_OHMS, bench.ROUTE_OHMS
    choices = []
    for mn1_fingers in range(program["mn1_fingers"][0], program["mn1_fingers"][1] + 1):
        widths = []
        for condition in conditions:
            table = tables[condition.process, condition.temp]
            width = least_sl_width(table, condition.vpp, target, mn1_fingers * finger, length,
                                   fuse + heads[condition.res, condition.temp], route)
            widths.append(width)
        if any(width is None for width in widths):
            continue
        sl_fingers = math.ceil(max(widths) / finger - 1e-9)
        if sl_fingers > program["sl_fingers"][1]:
            continue
        sl_fingers = max(sl_fingers, program["sl_fingers"][0])
        area = (ROWS * mn1_fingers + sl_fingers) * finger * length
        choices.append((area, mn1_fingers, sl_fingers))
    if not choices:
        raise SizeError(f"no finger counts in range reach {target * 1e3:.2f} mA")
    area, mn1_fingers, sl_fingers = min(choices)
    return {"target": target, "mn1_fingers": mn1_fingers, "sl_fingers": sl_fingers,
            "area": area, "heads": heads, "choices": sorted(choices)}


def predictions(cells, conditions, tables, heads=None):
    """Rows of program and unselected currents per condition for the sizes of `cells`.

    heads maps (res, temp) to the ohms of both fuse heads; None leaves them
    out, as in the schematic.
    """
    mn1, sl, mn2 = cells["efuse_bit"]["mn1"], cells["sl_driver"]["mp"], cells["efuse_bit"][MN2_DEVICE]
    if mn1["l"] != sl["l"]:
        raise SizeError("MN1 and the SL PMOS must share one length")
    widths = {"mn1": mn1["w"] * mn1.get("fingers", 1), "sl": sl["w"] * sl.get("fingers", 1),
              "mn2": mn2["w"] * mn2.get("fingers", 1)}
    fuse, route = bench.PROGRAM_FUSE_OHMS, bench.ROUTE_OHMS
    rows = []
    for condition in conditions:
        table = tables[condition.process, condition.temp]
        head = 0.0 if heads is None else heads[condition.res, condition.temp]

        def current(mn1_width, series):
            return path_current(table, condition.vpp,
                                Path_(mn1_width, widths["sl"], mn1["l"], series, route))

        schematic = current(widths["mn1"], fuse)
        drawn = current(widths["mn1"], fuse + head)
        halved = current(widths["mn1"] / 2, fuse)
        drawn_halved = current(widths["mn1"] / 2, fuse + head)
        vsl = condition.vpp - schematic * route - drop(table, "pfet", widths["sl"], sl["l"],
                                                     condition.vpp - schematic * route, schematic)
        leak = unselected_current(table, vsl, widths["mn1"], widths["mn2"], mn1["l"])
        rows.append({"condition": condition, "schematic": schematic, "drawn": drawn,
                     "halved": halved, "drawn_halved": drawn_halved, "unselected": leak})
    return rows


# ------------------------------------------------------------------
# Files
# ------------------------------------------------------------------

def read_inputs(path):
    """Hand sizes of every cell and the [program] inputs of the sizing."""
    try:
        cells = sizes.load(path)
    except sizes.SizesError as error:
        raise SizeError(str(error)) from error
    try:
        program = tomllib.loads(read_text(path)).get("program")
    except (tomllib.TOMLDecodeError, CheckError) as error:
        raise SizeError(f"{path}: {error}") from error
    required = {"margin": float, "finger_width": float, "length": float,
                "mn1_fingers": list, "sl_fingers": list, "heads": dict}
    if not isinstance(program, dict):
        raise SizeError(f"{path}: no [program] table")
    for key, kind in required.items():
        value = program.get(key)
        if kind is float and (isinstance(value, bool) or not isinstance(value, (int, float))):
            raise SizeError(f"{path}: program.{key} must be a number")
        if kind is not float and not isinstance(value, kind):
            raise SizeError(f"{path}: program.{key} is missing or not a {kind.__name__}")
    unknown = sorted(set(program) - set(required))
    if unknown:
        raise SizeError(f"{path}: unknown key program.{unknown[0]}")
    for key in ("mn1_fingers", "sl_fingers"):
        bounds = program[key]
        if len(bounds) != 2 or not all(isinstance(value, int) and value > 0 for value in bounds) \
                or bounds[0] > bounds[1]:
            raise SizeError(f"{path}: program.{key} must be [least, most] finger counts")
    heads = program["heads"]
    if set(heads) != {"cathode", "anode", "gap", "head_width", "extracted"} \
            or not all(isinstance(heads[head], dict) for head in ("cathode", "anode")) \
            or not all(isinstance(heads[key], (int, float)) and not isinstance(heads[key], bool)
                       and heads[key] > 0 for key in ("gap", "head_width", "extracted")):
        raise SizeError(f"{path}: program.heads needs cathode and anode contacts and a positive "
                        f"gap, head_width and extracted")
    if not 0 <= program["margin"] < 1 or program["finger_width"] <= 0 or program["length"] <= 0:
        raise SizeError(f"{path}: program margin, finger width or length out of range")
    return cells, program


def sized_cells(cells, program, result):
    """The cells with the chosen finger counts of MN1 and the SL PMOS."""
    sized = {name: {device: dict(values) for device, values in devices.items()}
             for name, devices in cells.items() if name in sizes.CELLS}
    for cell, device, fingers in (("efuse_bit", "mn1", result["mn1_fingers"]),
                                  ("sl_driver", "mp", result["sl_fingers"])):
        sized[cell][device] = {"w": program["finger_width"], "l": program["length"],
                               "fingers": fingers}
    return sized


def sizes_text(sized, program, result, inputs_path):
    summary = {"program": {
        "target_ma": round(result["target"] * 1e3, 3),
        "margin": program["margin"],
        "mn1_fingers": result["mn1_fingers"],
        "sl_fingers": result["sl_fingers"],
        "gate_area_um2": round(result["area"], 3)}}
    header = [f"Generated by `wakes size` from {inputs_path} and the lookup tables.",
              "Edit the inputs, not this file."]
    return sizes.dump({**summary, **sized}, header)


def report(result, rows, limit, sized):
    mn1, sl = sized["efuse_bit"]["mn1"], sized["sl_driver"]["mp"]
    lines = ["otp16 program path",
             f"MN1      {mn1['fingers']} x {mn1['w']:g}/{mn1['l']:g} um in each of {ROWS} cells",
             f"SL PMOS  {sl['fingers']} x {sl['w']:g}/{sl['l']:g} um",
             f"gate area {result['area']:.1f} um2, target {result['target'] * 1e3:.2f} mA "
             f"({limit * 1e3:g} mA limit)",
             "fuse heads " + ", ".join(f"{res} {temp:.0f} C {ohms:.1f}"
                                       for (res, temp), ohms in sorted(result["heads"].items()))
             + " ohm",
             "",
             "Currents with MN1 halved are given for the schematic and the drawn heads.",
             "",
             f"{'corner':8}{'temp':>6}{'drawn':>9}{'schem':>9}{'halved':>9}{'drawn':>9}{'unsel':>9}",
             f"{'':8}{'':>6}{'':>9}{'':>9}{'schem':>9}{'halved':>9}{'':>9}",
             f"{'':8}{'C':>6}{'mA':>9}{'mA':>9}{'mA':>9}{'mA':>9}{'uA':>9}"]
    for row in rows:
        condition = row["condition"]
        lines.append(f"{condition.corner:8}{condition.temp:6.0f}{row['drawn'] * 1e3:9.2f}"
                     f"{row['schematic'] * 1e3:9.2f}{row['halved'] * 1e3:9.2f}"
                     f"{row['drawn_halved'] * 1e3:9.2f}"
                     f"{row['unselected'] * 1e6:9.4f}")
    least = min(rows, key=lambda row: row["drawn"])
    halved = min(rows, key=lambda row: row["halved"])
    drawn_halved = min(rows, key=lambda row: row["drawn_halved"])
    lines += ["",
              f"least drawn current {least['drawn'] * 1e3:.2f} mA at {least['condition'].corner} "
              f"{least['condition'].temp:.0f} C, {(least['drawn'] / limit - 1) * 100:.1f} % above the limit",
              f"MN1 halved: least {halved['halved'] * 1e3:.2f} mA at {halved['condition'].corner} "
              f"{halved['condition'].temp:.0f} C, "
              + ("below the limit, so program_nmos_halved must fail" if halved["halved"] < limit
                 else "still above the limit, so program_nmos_halved would pass"),
              f"MN1 halved with the drawn heads: least {drawn_halved['drawn_halved'] * 1e3:.2f} mA at "
              f"{drawn_halved['condition'].corner} {drawn_halved['condition'].temp:.0f} C"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="wakes size",
                                     description="Size the program path and write the sizes file.")
    parser.add_argument("--inputs", default="design/otp16_inputs.toml")
    parser.add_argument("--out", default="design/otp16_sizes.toml")
    parser.add_argument("--lut", default="build/lut")
    parser.add_argument("--limits", default="signoff/otp16.limits.toml")
    parser.add_argument("--report", default="build/size/program.txt")
    parser.add_argument("--kit", default=kit.KIT)
    parser.add_argument("--check", action="store_true",
                        help="fail if the sizes file differs from what the sizing gives, write nothing")
    args = parser.parse_args(argv)

    try:
        cells, program = read_inputs(args.inputs)
        limit, conditions = program_conditions(args.limits)
        tables = tables_for(args.lut, conditions)
        result = size_program({**cells, "program": program}, conditions, limit, tables, args.kit)
        sized = sized_cells(cells, program, result)
        rows = predictions(sized, conditions, tables, result["heads"])
        text = sizes_text(sized, program, result, args.inputs)
        if args.check:
            try:
                committed = sizes.load(args.out)
            except sizes.SizesError as error:
                raise SizeError(str(error)) from error
            if {name: committed[name] for name in sizes.CELLS} != sized:
                raise SizeError(f"{args.out} differs from the sizing; run `wakes size`")
        else:
            Path(args.out).write_text(text)
    except (SizeError, lut.LutError, kit.KitError, CheckError) as error:
        print(f"SIZE FAIL {error}")
        return 1
    summary = report(result, rows, limit, sized)
    Path(args.report).parent.mkdir(parents=True, exist_ok=True)
    Path(args.report).write_text(summary)
    print(summary, end="")
    print(f"SIZE PASS {'sizes file is current' if args.check else 'wrote ' + args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
