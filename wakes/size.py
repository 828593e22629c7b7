# ------------------------------------------------------------------
# size.py
# Program-path sizing of otp16 from the lookup tables
# ------------------------------------------------------------------
"""The program current solves

    VDD = VPP - I R_route
    VDD = V_SD(SL PMOS, I) + I (R_fuse + 2 R_head + R_wire) + V_DS(MN1, I)

with both gates at VDD (MN1 on WWL, the SL PMOS gate at VSS) and every
device from the tables at its own operating point. R_wire is the SL and
VSS rails from the source-line driver to the far bit and the cut arrays
of the far cell. The finger counts of MN1 and the SL PMOS are chosen for
the least gate area of 16 MN1 and one SL PMOS that holds the target
current at the far bit at every program condition.
"""

import argparse
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from scipy.optimize import brentq

from wakes import bench, fuse, kit, lut, passives, read, sizes
from wakes.values import CheckError, numbers, read_limits, read_text

ROW = "program_current"
UNSELECTED_ROW = "unselected_fuse_current"
ROWS = 16
MN2_DEVICE = "mn2"
SUFFIX = {"typical": "nom", "high": "high", "low": "low"}
HEAD_NAMES = ("cathode", "anode")
HEAD_ELEMENTS = ("poly", "li1", "licon", "mcon", "via", "via2")
RAILS = ("sl", "vss")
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


def element_factors(res, temp, kit_name=kit.KIT):
    """Each head element at a resistor corner and temperature over its nominal figure."""
    try:
        return {element: passives.factor(element, res, temp, kit_name) for element in HEAD_ELEMENTS}
    except passives.PassiveError as error:
        raise SizeError(str(error)) from error


def head_figures(heads, res, temp, kit_name=kit.KIT, extracted=None):
    """Each fuse head in ohm at one resistor corner and temperature.

    The mesh figure is split over its elements by the power each one
    takes, so every share is scaled by its own element. The extracted
    figure can't be split and is scaled by the mix of the mesh. Each head
    is the larger of the two. extracted (head name to ohm) stands in for
    the extracted figure of the inputs, for a head read from a netlist.
    """
    factors = element_factors(res, temp, kit_name)
    chains = {**heads["extracted"], **(extracted or {})}
    figures = {}
    for name in HEAD_NAMES:
        shares = heads[name]
        mesh = sum(shares[element] * factors[element] for element in HEAD_ELEMENTS)
        figures[name] = max(mesh, chains[name] * mesh / sum(shares.values()))
    return figures


def head_ohms(heads, res, temp, kit_name=kit.KIT):
    """Both fuse heads at one resistor corner and temperature."""
    return sum(head_figures(heads, res, temp, kit_name).values())


def wiring_ohms(wiring, res, temp, mn1_fingers, kit_name=kit.KIT):
    """SL and VSS rails from the source-line driver to the far bit, and the
    cut arrays of the far cell between its heads, MN1 and the rails."""
    length = wiring["rows"] * wiring["pitch"]
    try:
        figures = {}
        for rail in RAILS:
            branches = []
            for index, metal in enumerate(wiring[rail]["layers"]):
                ohms = passives.rail_ohms(metal, length, wiring[rail]["width"], res, temp, kit_name)
                # every upper layer is joined to met3 at the driver and at the far cell
                if index:
                    ohms += 2 * passives.figure("via3", res, temp, kit_name) / wiring[rail]["via3"]
                branches.append(ohms)
            figures[rail] = 1 / sum(1 / ohms for ohms in branches)
        stacks = sum(passives.figure(stack["layer"], res, temp, kit_name) / stack["cuts"]
                     for stack in wiring["stacks"].values())
        # FN and VSS strips share the MN1 fingers, one strip beside each finger
        strips = passives.figure("via", res, temp, kit_name) / (wiring["strip_via"] * mn1_fingers / 2)
        figures["stacks"] = stacks + 2 * strips
    except passives.PassiveError as error:
        raise SizeError(str(error)) from error
    return figures


# ------------------------------------------------------------------
# Path equations
# ------------------------------------------------------------------

@dataclass(frozen=True)
class Path_:
    """Widths and finger widths in um at L, and the series resistance of the fuse branch."""
    mn1_width: float
    sl_width: float
    length: float
    series_ohms: float
    route_ohms: float
    mn1_finger: float
    sl_finger: float


def drop(table, device, width, length, vgs, current, finger):
    """V_DS at which `width` um of the device, in fingers `finger` um wide, carries
    `current` with the given V_GS."""
    def excess(vds):
        return width * table(device, "id", length, vgs, vds, width=finger) - current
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
            return (vdd - drop(table, "pfet", path.sl_width, path.length, vdd, current, path.sl_finger)
                    - current * path.series_ohms
                    - drop(table, "nfet", path.mn1_width, path.length, vdd, current,
                           path.mn1_finger))
        except SizeError:
            return -vpp

    # No current exceeds the ohmic ceiling of the path.
    ceiling = vpp / (path.route_ohms + path.series_ohms)
    return brentq(left_over, 1e-9, ceiling, xtol=1e-9)


def unselected_current(table, vsl, mn1, mn2):
    """Leakage of an unselected cell: MN1 and MN2 off with FN at SL. Each device
    is (total width, finger width, length)."""
    return sum(width * table("nfet", "id", length, 0.0, vsl, width=finger)
               for width, finger, length in (mn1, mn2))


def least_sl_width(table, vpp, current, mn1_width, length, series_ohms, route_ohms, finger):
    """SL PMOS width that carries `current` with MN1 of `mn1_width`, or None."""
    vdd = vpp - current * route_ohms
    try:
        left = vdd - current * series_ohms - drop(table, "nfet", mn1_width, length, vdd, current,
                                                  finger)
    except SizeError:
        return None
    if left <= 0:
        return None
    return current / table("pfet", "id", length, vdd, left, width=finger)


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


def halved_fingers(fingers):
    """MN1 fingers left by the fault program_nmos_halved, the larger half of an odd count."""
    return (fingers + 1) // 2


def far_series(program, condition, mn1_fingers, kit_name=kit.KIT):
    """Ohms in series with the far bit's fuse: both heads, both rails and the cut arrays."""
    wiring = wiring_ohms(program["wiring"], condition.res, condition.temp, mn1_fingers, kit_name)
    return head_ohms(program["heads"], condition.res, condition.temp, kit_name) + sum(wiring.values())


def size_program(inputs, conditions, limit, tables, kit_name=kit.KIT):
    """Finger counts of MN1 and the SL PMOS, with the figures behind them.

    Every count must carry the target at the far bit. The least area is
    taken among the counts whose MN1 halved falls below the limit at the
    far bit, so that the fault program_nmos_halved fails the row, and
    among all counts only when none does. The margin is never given up.
    """
    program = inputs["program"]
    finger, length = program["finger_width"], program["length"]
    target = limit * (1 + program["margin"])
    fuse, route = bench.PROGRAM_FUSE_OHMS, bench.ROUTE_OHMS
    heads = {(condition.res, condition.temp):
             head_ohms(program["heads"], condition.res, condition.temp, kit_name)
             for condition in conditions}
    choices = []
    for mn1_fingers in range(program["mn1_fingers"][0], program["mn1_fingers"][1] + 1):
        series = {condition: fuse + far_series(program, condition, mn1_fingers, kit_name)
                  for condition in conditions}
        widths = [least_sl_width(tables[condition.process, condition.temp], condition.vpp, target,
                                 mn1_fingers * finger, length, series[condition], route, finger)
                  for condition in conditions]
        if any(width is None for width in widths):
            continue
        sl_fingers = max(math.ceil(max(widths) / finger - 1e-9), program["sl_fingers"][0])
        if sl_fingers > program["sl_fingers"][1]:
            continue
        halved = min(path_current(tables[condition.process, condition.temp], condition.vpp,
                                  Path_(halved_fingers(mn1_fingers) * finger, sl_fingers * finger,
                                        length, series[condition], route, finger, finger))
                     for condition in conditions)
        area = (ROWS * mn1_fingers + sl_fingers) * finger * length
        choices.append((halved >= limit, area, halved, mn1_fingers, sl_fingers))
    if not choices:
        raise SizeError(f"no finger counts in range reach {target * 1e3:.2f} mA at the far bit")
    missed, area, halved, mn1_fingers, sl_fingers = min(choices)
    return {"target": target, "mn1_fingers": mn1_fingers, "sl_fingers": sl_fingers,
            "area": area, "heads": heads, "far_halved": halved, "fault_caught": not missed,
            "choices": sorted(choices)}


def predictions(cells, conditions, tables, program=None, kit_name=kit.KIT):
    """Rows of program and unselected currents per condition for the sizes of `cells`.

    program holds the heads and the column wiring; None leaves the far-bit
    figures out, as in the schematic.
    """
    mn1, sl, mn2 = cells["efuse_bit"]["mn1"], cells["sl_driver"]["mp"], cells["efuse_bit"][MN2_DEVICE]
    if mn1["l"] != sl["l"]:
        raise SizeError("MN1 and the SL PMOS must share one length")
    widths = {"mn1": mn1["w"] * mn1.get("fingers", 1), "sl": sl["w"] * sl.get("fingers", 1),
              "mn2": mn2["w"] * mn2.get("fingers", 1)}
    halved_width = mn1["w"] * halved_fingers(mn1.get("fingers", 1))
    fuse, route = bench.PROGRAM_FUSE_OHMS, bench.ROUTE_OHMS
    rows = []
    for condition in conditions:
        table = tables[condition.process, condition.temp]
        far = math.nan if program is None else \
            far_series(program, condition, mn1.get("fingers", 1), kit_name)

        def current(mn1_width, series):
            if math.isnan(series):
                return math.nan
            return path_current(table, condition.vpp,
                                Path_(mn1_width, widths["sl"], mn1["l"], series, route,
                                      mn1["w"], sl["w"]))

        schematic = current(widths["mn1"], fuse)
        vsl = condition.vpp - schematic * route - drop(table, "pfet", widths["sl"], sl["l"],
                                                     condition.vpp - schematic * route, schematic,
                                                     sl["w"])
        leak = unselected_current(table, vsl, (widths["mn1"], mn1["w"], mn1["l"]),
                                  (widths["mn2"], mn2["w"], mn2["l"]))
        rows.append({"condition": condition, "schematic": schematic,
                     "drawn": current(widths["mn1"], fuse + far),
                     "halved": current(halved_width, fuse),
                     "drawn_halved": current(halved_width, fuse + far),
                     "far_ohms": far, "unselected": leak})
    return rows


# ------------------------------------------------------------------
# Read path
# ------------------------------------------------------------------

TRIP_ROW = "trip_normal"
RATIO_ROW = "trip_ratio"
READ_ROW = "read_current"
MISMATCH_ROWS = ("trip_normal_mismatch", "trip_ratio_mismatch")
SIGMAS = 3.0
LOAD_ATTEMPTS = 6
STAGE_DEVICES = ("mp0", "mp1", "mpr", "mpi")


@dataclass(frozen=True)
class ReadCondition:
    corner: str
    process: str
    res: str
    vdd: float
    temp: float


@dataclass(frozen=True)
class ReadLimits:
    trip_low: float
    trip_high: float
    ratio_low: float
    read_high: float


def spec_rows(limits):
    spec = read_limits(limits)
    return spec, {entry.get("name"): entry for entry in spec.get("spec", [])}


def read_conditions(limits):
    """Limits of the read rows, and every corner at each supply and temperature that
    trip_normal runs at, with each corner's own supply at the mismatch temperatures."""
    spec, rows = spec_rows(limits)
    missing = [name for name in (TRIP_ROW, RATIO_ROW, READ_ROW, *MISMATCH_ROWS) if name not in rows]
    if missing:
        raise SizeError(f"{limits}: no row {missing[0]}")
    try:
        bounds = ReadLimits(float(rows[TRIP_ROW]["min"]) * 1e3, float(rows[TRIP_ROW]["max"]) * 1e3,
                            float(rows[RATIO_ROW]["min"]), float(rows[READ_ROW]["max"]) / 1e6)
    except (KeyError, TypeError, ValueError) as error:
        raise SizeError(f"{limits}: read rows need trip, ratio and read-current bounds") from error
    try:
        at = rows[TRIP_ROW]["at"]
        supplies, temps = numbers(at["vdd"], "trip_normal vdd"), numbers(at["temp"], "trip_normal temp")
        mismatch_temps = numbers(rows[MISMATCH_ROWS[0]]["at"]["temp"], "mismatch temp")
    except (KeyError, TypeError, CheckError) as error:
        raise SizeError(f"{limits}: read rows need supplies and temperatures ({error})") from error
    conditions = []
    for corner in spec.get("corner", []):
        res = corner.get("res", "typical")
        if corner.get("process") not in kit.PROCESSES or res not in SUFFIX \
                or not isinstance(corner.get("vdd"), (int, float)):
            raise SizeError(f"{limits}: corner {corner.get('name')} has an unknown process, res "
                            f"or supply")
        points = [(vdd, temp) for vdd in supplies for temp in temps]
        points += [(float(corner["vdd"]), temp) for temp in mismatch_temps]
        for vdd, temp in dict.fromkeys(points):
            conditions.append(ReadCondition(corner["name"], corner["process"], res, vdd, temp))
    if not conditions:
        raise SizeError(f"{limits}: no corners")
    return bounds, conditions


def fuse_ohms(cells, condition, kit_name=kit.KIT):
    """The drawn fuse link at the corner's sheet and the temperature."""
    link = cells["efuse_bit"]["fuse"]
    try:
        params = fuse.kit_parameters(condition.process, condition.res,
                                     kit.combined_dir(kit_name) / "continuous")
        return fuse.resistance(link["w"], link["l"], condition.temp, params)
    except CheckError as error:
        raise SizeError(str(error)) from error


def read_figures(path, conditions, tables, fuses, slopes=None):
    """Nominal trips of both modes, ratio, spread and read currents at every condition.

    slopes, if given, keeps the stage sensitivities of each condition
    between calls with the same threshold stage.
    """
    slopes = {} if slopes is None else slopes
    rows = []
    for condition in conditions:
        table = tables[condition.process, condition.temp]
        if condition not in slopes:
            slopes[condition] = read.stage_slopes(table, path, condition.vdd)
        found = read.trips(table, path, condition.vdd)
        reading = read.read_current(table, path, condition.vdd, fuses[condition])
        rows.append({"condition": condition, "normal": found["normal"].ohms,
                     "test": found["test"].ohms, "ratio": found["test"].ohms / found["normal"].ohms,
                     "vm": found["normal"].vm, "read": reading.fuse, "supply": reading.supply,
                     "spread": read.spread(table, path, condition.vdd, slopes[condition])})
    return rows


def edges(rows, bounds, margin):
    """Margin left at each edge, with the condition that sets it.

    Each margin is the factor by which the three-sigma figure clears its
    limit with the sizing margin taken off, so a value below 1 misses. A
    figure that is not a number counts as the worst.
    """
    scale = 1 + margin
    found = {
        "high": [(bounds.trip_high / (scale * row["normal"] * (1 + SIGMAS * row["spread"]["normal"])),
                  row) for row in rows],
        "low": [(row["normal"] * (1 - SIGMAS * row["spread"]["normal"]) / (scale * bounds.trip_low),
                 row) for row in rows],
        "ratio": [(row["ratio"] * (1 - SIGMAS * row["spread"]["ratio"]) / (scale * bounds.ratio_low),
                   row) for row in rows],
        "read": [(bounds.read_high / (scale * row["read"]), row) for row in rows],
    }
    return {name: min(values, key=lambda entry: -math.inf if math.isnan(entry[0]) else entry[0])
            for name, values in found.items()}


def with_sense(path, sizes_of):
    """The read path with new (width, length) of some bl_sense devices."""
    devices = dict(path.devices)
    for name, (width, length) in sizes_of.items():
        devices[name] = read.Device(devices[name].kind, width, width, length)
    return read.Path(devices)


def grid_round(value, step):
    return round(round(value / step) * step, 6)


def size_read(cells, settings, conditions, bounds, tables, kit_name=kit.KIT):
    """Sizes of the loads, the replica and the input PMOS with the least VDD current
    in a read, whose trips at three sigma keep the margin inside every limit.

    For each length and input PMOS the load width is set by the upper edge
    of the trip window. The trip falls as 1/W of the load, so the width is
    scaled by the edge's margin and rounded up to the grid, a few times.
    """
    margin, step = settings["margin"], settings["load_step"]
    fuses = {condition: fuse_ohms(cells, condition, kit_name) for condition in conditions}
    base = read.read_path(cells)
    start = cells["bl_sense"]["mp0"]["w"] / cells["bl_sense"]["mp0"]["l"]
    least_load = 2 * max(table.widths[0] for table in tables.values())
    choices, refused = [], []
    for length in settings["lengths"]:
        for input_ratio in settings["input_ratios"]:
            stage = {"mpr": (settings["replica_ratio"] * length, length),
                     "mpi": (input_ratio * length, length)}
            width = max(grid_round(start * length, step), least_load)
            tried, slopes = {}, {}
            try:
                for _ in range(LOAD_ATTEMPTS):
                    if width in tried:
                        break
                    path = with_sense(base, {**stage, "mp0": (width, length),
                                             "mp1": (width / 2, length)})
                    rows = read_figures(path, conditions, tables, fuses, slopes)
                    tried[width] = (path, rows, edges(rows, bounds, margin))
                    needed = width / tried[width][2]["high"][0]
                    width = max(grid_round(math.ceil(needed / step - 1e-9) * step, step), least_load)
            except (read.ReadError, lut.LutError) as error:
                refused.append((length, input_ratio, str(error)))
                continue
            met = [(width, *found) for width, found in tried.items()
                   if all(value >= 1 for value, _ in found[2].values())]
            if not met:
                refused.append((length, input_ratio, "no load width meets every edge"))
                continue
            width, path, rows, found = min(met, key=lambda entry: entry[0])
            supply = max(row["supply"] for row in rows)
            area = sum(path[name].width * path[name].length for name in STAGE_DEVICES)
            choices.append((supply, area, length, input_ratio, width, path, rows, found))
    if not choices:
        reason = refused[0][2] if refused else "no candidates"
        raise SizeError(f"no sense-path sizes meet the trip window at three sigma ({reason})")
    supply, area, length, input_ratio, width, path, rows, found = min(choices,
                                                                      key=lambda entry: entry[:5])
    sized = {name: (path[name].width, path[name].length) for name in STAGE_DEVICES}
    return {"sizes": sized, "rows": rows, "edges": found, "supply": supply, "area": area,
            "length": length, "input_ratio": input_ratio, "choices": len(choices),
            "refused": refused, "path": path}


# ------------------------------------------------------------------
# Files
# ------------------------------------------------------------------

READ_KEYS = {"margin": float, "lengths": list, "input_ratios": list, "replica_ratio": float,
             "load_step": float}


def read_settings(path, settings):
    """The [read] inputs of the sizing, checked."""
    if not isinstance(settings, dict):
        raise SizeError(f"{path}: no [read] table")
    unknown = sorted(set(settings) - set(READ_KEYS))
    if unknown:
        raise SizeError(f"{path}: unknown key read.{unknown[0]}")
    for key, kind in READ_KEYS.items():
        value = settings.get(key)
        values = value if kind is list else [value]
        if not isinstance(value, kind if kind is list else (int, float)) or not values \
                or any(isinstance(item, bool) or not isinstance(item, (int, float))
                       or not math.isfinite(item) or item <= 0 for item in values):
            raise SizeError(f"{path}: read.{key} must be "
                            + ("a list of positive numbers" if kind is list else "a positive number"))
    if not settings["margin"] < 1:
        raise SizeError(f"{path}: read.margin out of range")
    return {key: ([float(item) for item in value] if isinstance(value, list) else float(value))
            for key, value in settings.items()}


def positive(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value) \
        and value > 0


def check_heads(path, heads):
    """Both heads split over their elements, and the extracted figure of each."""
    if set(heads) != {"extracted", *HEAD_NAMES}:
        raise SizeError(f"{path}: program.heads needs extracted, {' and '.join(HEAD_NAMES)}")
    extracted = heads["extracted"]
    if not isinstance(extracted, dict) or set(extracted) != set(HEAD_NAMES) \
            or not all(positive(value) for value in extracted.values()):
        raise SizeError(f"{path}: program.heads.extracted needs a positive figure for each head")
    for name in HEAD_NAMES:
        shares = heads[name]
        if not isinstance(shares, dict) or set(shares) != set(HEAD_ELEMENTS):
            raise SizeError(f"{path}: program.heads.{name} needs {', '.join(HEAD_ELEMENTS)}")
        if not all(positive(value) or value == 0 for value in shares.values()) \
                or not positive(sum(shares.values())):
            raise SizeError(f"{path}: program.heads.{name} needs shares of zero or more ohm")


def check_wiring(path, wiring):
    """Rows, pitch, both rails, the cut arrays and the vias of one MN1 strip."""
    if set(wiring) != {"rows", "pitch", "strip_via", "stacks", *RAILS}:
        raise SizeError(f"{path}: program.wiring needs rows, pitch, strip_via, stacks, "
                        f"{' and '.join(RAILS)}")
    if not all(positive(wiring[key]) for key in ("rows", "pitch", "strip_via")):
        raise SizeError(f"{path}: program.wiring rows, pitch and strip_via must be positive")
    for rail in RAILS:
        entry = wiring[rail]
        layers = entry.get("layers") if isinstance(entry, dict) else None
        if not isinstance(layers, list) or not layers or layers[0] != "met3" \
                or not set(layers) <= set(passives.BIAS) or len(set(layers)) != len(layers):
            raise SizeError(f"{path}: program.wiring.{rail} needs layers from met3 up")
        keys = {"layers", "width"} | ({"via3"} if len(layers) > 1 else set())
        if set(entry) != keys or not all(positive(entry[key]) for key in keys - {"layers"}):
            raise SizeError(f"{path}: program.wiring.{rail} needs a positive {' and '.join(sorted(keys - {'layers'}))}")
    stacks = wiring["stacks"]
    if not isinstance(stacks, dict) or not all(
            isinstance(stack, dict) and set(stack) == {"layer", "cuts"}
            and stack["layer"] in passives.ELEMENTS and positive(stack["cuts"])
            for stack in stacks.values()):
        raise SizeError(f"{path}: program.wiring.stacks needs a layer and a cut count in each")


def read_inputs(path):
    """Hand sizes of every cell and the [program] and [read] inputs of the sizing."""
    try:
        cells = sizes.load(path)
    except sizes.SizesError as error:
        raise SizeError(str(error)) from error
    try:
        data = tomllib.loads(read_text(path))
    except (tomllib.TOMLDecodeError, CheckError) as error:
        raise SizeError(f"{path}: {error}") from error
    program = data.get("program")
    settings = read_settings(path, data.get("read"))
    required = {"margin": float, "finger_width": float, "length": float,
                "mn1_fingers": list, "sl_fingers": list, "heads": dict, "wiring": dict}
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
    check_heads(path, program["heads"])
    check_wiring(path, program["wiring"])
    if not 0 <= program["margin"] < 1 or program["finger_width"] <= 0 or program["length"] <= 0:
        raise SizeError(f"{path}: program margin, finger width or length out of range")
    return cells, program, settings


def sized_cells(cells, program, result, sense=None):
    """The cells with the chosen finger counts of MN1 and the SL PMOS, and the
    chosen loads, replica and input PMOS of bl_sense."""
    sized = {name: {device: dict(values) for device, values in devices.items()}
             for name, devices in cells.items() if name in sizes.CELLS}
    for cell, device, fingers in (("efuse_bit", "mn1", result["mn1_fingers"]),
                                  ("sl_driver", "mp", result["sl_fingers"])):
        sized[cell][device] = {"w": program["finger_width"], "l": program["length"],
                               "fingers": fingers}
    for device, (width, length) in (sense or {}).items():
        sized["bl_sense"][device] = {"w": width, "l": length, "fingers": 1}
    return sized


def sizes_text(sized, program, result, inputs_path, settings=None, sense=None):
    summary = {"program": {
        "target_ma": round(result["target"] * 1e3, 3),
        "margin": program["margin"],
        "mn1_fingers": result["mn1_fingers"],
        "sl_fingers": result["sl_fingers"],
        "gate_area_um2": round(result["area"], 3)}}
    if sense is not None:
        summary["read"] = {
            "margin": settings["margin"],
            "read_supply_ua": round(float(sense["supply"]) * 1e6, 2),
            "least_edge": round(float(min(value for value, _ in sense["edges"].values())), 4)}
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
             "The far bit counts the fuse heads and the column wiring. MN1 halved keeps "
             f"{halved_fingers(mn1['fingers'])} of its {mn1['fingers']} fingers, as the fault does.",
             "",
             f"{'corner':8}{'temp':>6}{'far':>9}{'schem':>9}{'halved':>9}{'halved':>9}{'wiring':>9}"
             f"{'unsel':>9}",
             f"{'':8}{'':>6}{'bit':>9}{'':>9}{'schem':>9}{'far':>9}{'':>9}{'':>9}",
             f"{'':8}{'C':>6}{'mA':>9}{'mA':>9}{'mA':>9}{'mA':>9}{'ohm':>9}{'uA':>9}"]
    for row in rows:
        condition = row["condition"]
        wiring = row["far_ohms"] - result["heads"][condition.res, condition.temp]
        lines.append(f"{condition.corner:8}{condition.temp:6.0f}{row['drawn'] * 1e3:9.2f}"
                     f"{row['schematic'] * 1e3:9.2f}{row['halved'] * 1e3:9.2f}"
                     f"{row['drawn_halved'] * 1e3:9.2f}{wiring:9.2f}"
                     f"{row['unselected'] * 1e6:9.4f}")
    least = min(rows, key=lambda row: row["drawn"])
    halved = min(rows, key=lambda row: row["drawn_halved"])
    lines += ["",
              f"least far-bit current {least['drawn'] * 1e3:.2f} mA at {least['condition'].corner} "
              f"{least['condition'].temp:.0f} C, {(least['drawn'] / limit - 1) * 100:.1f} % above the limit",
              f"MN1 halved at the far bit: least {halved['drawn_halved'] * 1e3:.2f} mA at "
              f"{halved['condition'].corner} {halved['condition'].temp:.0f} C, "
              + ("below the limit, so program_nmos_halved fails the row once the far bit carries "
                 "its heads and wiring" if halved["drawn_halved"] < limit
                 else "still above the limit, so program_nmos_halved would pass")]
    return "\n".join(lines) + "\n"


def read_report(sense, settings, sized):
    names = {"mp0": "MP0 (normal load)", "mp1": "MP1 (test load)", "mpr": "MPR (replica)",
             "mpi": "MPI (input PMOS)"}
    lines = ["otp16 read path"]
    for device, label in names.items():
        entry = sized["bl_sense"][device]
        lines.append(f"{label:20}{entry['w']:g}/{entry['l']:g} um")
    lines += [f"{sense['choices']} of {sense['choices'] + len(sense['refused'])} length and input "
              f"PMOS choices meet every edge; the least read VDD current is "
              f"{sense['supply'] * 1e6:.1f} uA",
              f"margin {settings['margin'] * 100:g} % inside every limit at {SIGMAS:g} sigma",
              "",
              f"{'corner':8}{'vdd':>6}{'temp':>6}{'normal':>9}{'sigma':>8}{'test':>9}{'ratio':>8}"
              f"{'sigma':>8}{'V_M':>8}{'read':>8}{'VDD':>8}",
              f"{'':8}{'V':>6}{'C':>6}{'kohm':>9}{'%':>8}{'kohm':>9}{'':>8}{'%':>8}{'V':>8}"
              f"{'uA':>8}{'uA':>8}"]
    for row in sense["rows"]:
        condition = row["condition"]
        lines.append(f"{condition.corner:8}{condition.vdd:6.2f}{condition.temp:6.0f}"
                     f"{row['normal'] / 1e3:9.3f}{row['spread']['normal'] * 100:8.2f}"
                     f"{row['test'] / 1e3:9.3f}{row['ratio']:8.3f}{row['spread']['ratio'] * 100:8.2f}"
                     f"{row['vm']:8.3f}{row['read'] * 1e6:8.1f}{row['supply'] * 1e6:8.1f}")
    lines.append("")
    for name, (value, row) in sense["edges"].items():
        condition = row["condition"]
        lines.append(f"{name} edge cleared by {(value - 1) * 100:.1f} % beyond the margin at "
                     f"{condition.corner} {condition.vdd:g} V {condition.temp:.0f} C")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="wakes size",
                                     description="Size the program and read paths and write the "
                                                 "sizes file.")
    parser.add_argument("--inputs", default="design/otp16_inputs.toml")
    parser.add_argument("--out", default="design/otp16_sizes.toml")
    parser.add_argument("--lut", default="build/lut")
    parser.add_argument("--limits", default="signoff/otp16.limits.toml")
    parser.add_argument("--report", default="build/size/report.txt")
    parser.add_argument("--kit", default=kit.KIT)
    parser.add_argument("--check", action="store_true",
                        help="fail if the sizes file differs from what the sizing gives, write nothing")
    args = parser.parse_args(argv)

    try:
        cells, program, settings = read_inputs(args.inputs)
        limit, conditions = program_conditions(args.limits)
        bounds, read_points = read_conditions(args.limits)
        tables = tables_for(args.lut, conditions + read_points)
        result = size_program({**cells, "program": program}, conditions, limit, tables, args.kit)
        sense = size_read(cells, settings, read_points, bounds, tables, args.kit)
        sized = sized_cells(cells, program, result, sense["sizes"])
        rows = predictions(sized, conditions, tables, program, args.kit)
        text = sizes_text(sized, program, result, args.inputs, settings, sense)
        if args.check:
            try:
                committed = sizes.load(args.out)
            except sizes.SizesError as error:
                raise SizeError(str(error)) from error
            if {name: committed[name] for name in sizes.CELLS} != sized:
                raise SizeError(f"{args.out} differs from the sizing; run `wakes size`")
        else:
            Path(args.out).write_text(text)
    except (SizeError, lut.LutError, kit.KitError, CheckError, read.ReadError) as error:
        print(f"SIZE FAIL {error}")
        return 1
    summary = report(result, rows, limit, sized) + "\n" + read_report(sense, settings, sized)
    Path(args.report).parent.mkdir(parents=True, exist_ok=True)
    Path(args.report).write_text(summary)
    print(summary, end="")
    print(f"SIZE PASS {'sizes file is current' if args.check else 'wrote ' + args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
