# ------------------------------------------------------------------
# program_heads.py
# Far-bit program current with fuse heads and column wiring
# ------------------------------------------------------------------

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from wakes import bench, fuse_well, kit, netlist, passives, program_hand, size
from wakes.values import CheckError, local_setting, read_limits

ROW         = "program_current"
CORNERS     = ("ss", "fs")
TEMP        = 125.0
CELL        = "otp16"
BIT_CELL    = "efuse_bit"
FAR_BIT     = 15
PITCH_ERROR = 0.005
METALS      = {"met3": "sky130_fd_pr__res_generic_m3", "met4": "sky130_fd_pr__res_generic_m4"}
SPOT_CORNER = "ss"
TOLERANCE   = 0.005

# New pieces of the SL and VSS nets. The double underscore makes each a
# piece of its net, as in an extraction, so the fuse map still finds the
# far bit through them.
SL_WIRING  = "sl__far_wiring"
SL_HEADS   = "sl__far_heads"
VSS_RETURN = "vss__far_return"
RESISTORS  = ("rfar_sl_wiring", "rfar_heads", "rfar_vss_wiring")

class StudyError(Exception):
    pass


# ------------------------------------------------------------------
# Conditions
# ------------------------------------------------------------------

@dataclass(frozen=True)
class Point:
    corner: str
    process: str
    res: str
    cap: str
    vpp: float
    temp: float


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def study_points(limits, corners=CORNERS, temp=TEMP):
    """Limit in mA and the points of the study, each corner with its own
    resistor and capacitor corner at the program supply of the row."""
    try:
        spec = read_limits(limits)
    except CheckError as error:
        raise StudyError(str(error)) from error
    rows = [entry for entry in spec.get("spec", []) if entry.get("name") == ROW]
    if len(rows) != 1:
        raise StudyError(f"{limits}: no single row {ROW}")
    row = rows[0]
    if not is_number(row.get("min")):
        raise StudyError(f"{limits}: row {ROW} has no numeric minimum")
    at = row.get("at", {})
    supplies = at.get("vdd") if isinstance(at.get("vdd"), list) else [at.get("vdd")]
    temps = at.get("temp") if isinstance(at.get("temp"), list) else [at.get("temp")]
    if len(supplies) != 1 or not all(is_number(value) for value in supplies + temps):
        raise StudyError(f"{limits}: row {ROW} needs one numeric supply and numeric temperatures")
    if temp not in temps:
        raise StudyError(f"{limits}: row {ROW} is not run at {temp:g} C")

    known = {entry.get("name"): entry for entry in spec.get("corner", [])}
    points = []
    for name in corners:
        corner = known.get(name)
        if corner is None:
            raise StudyError(f"{limits}: no corner {name}")
        res, cap = corner.get("res", "typical"), corner.get("cap", "typical")
        if corner.get("process") not in kit.PROCESSES or res not in kit.PASSIVES \
                or cap not in kit.PASSIVES:
            raise StudyError(f"{limits}: corner {name} has an unknown process, res or cap")
        points.append(Point(name, corner["process"], res, cap, float(supplies[0]), float(temp)))
    return float(row["min"]), points


# ------------------------------------------------------------------
# Fuse heads
# ------------------------------------------------------------------

def head_figure(inputs, res, temp, kit_name=kit.KIT):
    """Both fuse heads in ohm, from the sizing inputs as wakes size takes them."""
    try:
        cells, program, _ = size.read_inputs(inputs)
        ohms = size.head_ohms(program["heads"], res, temp, kit_name)
    except (size.SizeError, kit.KitError) as error:
        raise StudyError(f"fuse heads at res {res} {temp:g} C: {error}") from error
    if not is_number(ohms) or ohms <= 0:
        raise StudyError(f"fuse heads at res {res} {temp:g} C: {ohms!r} is not a positive number")
    return float(ohms)


# ------------------------------------------------------------------
# Column wiring
# ------------------------------------------------------------------

def cell_height(gds, cell=BIT_CELL):
    """Abutment pitch of the bit cell in um, the height of its SL column.

    The bounding box is taller than the pitch, because the substrate tap
    implant reaches past the cell edge.
    """
    path = Path(gds)
    try:
        layout, top = fuse_well.read_layout(path)
    except fuse_well.CheckError as error:
        names = str(error)
        raise StudyError(f"{names}, expected {cell} alone" if "top cell" in names else names) from error
    if top.name != cell:
        raise StudyError(f"{path}: top cell {top.name}, expected {cell} alone")
    index = layout.find_layer(70, 20)
    metal = kdb.Region() if index is None else kdb.Region(top.begin_shapes_rec(index)).merged()
    heights = []
    for datatype in (5, 16):
        index = layout.find_layer(70, datatype)
        if index is None:
            continue
        shapes = top.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_text() and shape.text.string == "SL":
                text = shape.text.transformed(shapes.trans())
                point = kdb.Region(kdb.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1))
                column = metal.interacting(point)
                if not column.is_empty():
                    heights.append(column.bbox().height() * layout.dbu)
            shapes.next()
    if not heights:
        raise StudyError(f"{path}: no met3 SL column in {cell}")
    return max(heights)


def wiring_inputs(inputs, height):
    """The sizing inputs, whose wiring pitch must be the drawn height of the bit cell."""
    try:
        _, program, _ = size.read_inputs(inputs)
    except size.SizeError as error:
        raise StudyError(str(error)) from error
    if not is_number(height) or height <= 0:
        raise StudyError(f"cell height {height!r} is not a positive number")
    pitch = program["wiring"]["pitch"]
    if abs(pitch / height - 1) > PITCH_ERROR:
        raise StudyError(f"{inputs}: program.wiring.pitch is {pitch:g} um, but the bit cell is "
                         f"drawn {height:.3f} um high")
    return program


def wiring_figures(program, res, temp, mn1_fingers, kit_name=kit.KIT):
    """SL rail, VSS rail and the far cell's cut arrays in ohm, as the sizing counts them."""
    try:
        figures = size.wiring_ohms(program["wiring"], res, temp, mn1_fingers, kit_name)
    except size.SizeError as error:
        raise StudyError(f"column wiring at res {res} {temp:g} C: {error}") from error
    for name, ohms in figures.items():
        positive(name, ohms)
    return figures


# ------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------

def positive(name, ohms):
    if not is_number(ohms) or ohms <= 0:
        raise StudyError(f"{name} of {ohms!r} ohm is not a positive number")
    return float(ohms)


def series_edit(macro, bit, heads, sl_ohms, vss_ohms, halved=False):
    """Flat macro with the heads and the SL wiring in series with the fuse of
    `bit`, and the VSS wiring between its MN1 sources and the VSS port.

    halved keeps the first half of the MN1 fingers of that bit, rounded up
    as the fault program_nmos_halved rounds an odd count.
    """
    heads, sl_ohms, vss_ohms = (positive(name, ohms) for name, ohms in
                                (("heads", heads), ("SL wiring", sl_ohms),
                                 ("VSS wiring", vss_ohms)))
    fuses = netlist.find_fuses(macro)
    found = [fuse for fuse in fuses if fuse.bit == bit]
    if len(found) != 1:
        raise StudyError(f"{macro.path}: no fuse of bit {bit}")
    fuse = found[0]
    if netlist.GROUND_NET not in macro.ports:
        raise StudyError(f"{macro.path}: {netlist.GROUND_NET} is not a port of {macro.top}")

    taken = set(netlist.nets(macro)) | {node for element in macro.elements for node in element.nodes}
    names = {element.name for element in macro.elements}
    for node in (SL_WIRING, SL_HEADS, VSS_RETURN):
        if node in taken:
            raise StudyError(f"{macro.path}: node {node} already exists")
    for name in RESISTORS:
        if name in names:
            raise StudyError(f"{macro.path}: device {name} already exists")

    word = netlist.WORD_LINE.format(bit=bit)
    fingers = [element.name for element in macro.elements
               if element.name[0] == "x" and element.model == netlist.PROGRAM_NMOS
               and netlist.net_of(element.nodes[1]) == word]
    if halved and len(fingers) < 2:
        raise StudyError(f"{macro.path}: bit {bit} has {len(fingers)} MN1 fingers, which can't "
                         f"be halved")
    dropped = set(fingers[(len(fingers) + 1) // 2:]) if halved else set()

    elements = []
    for element in macro.elements:
        if element.name in dropped:
            continue
        nodes = list(element.nodes)
        if element.name == fuse.device:
            nodes[fuse.sl_pin] = SL_HEADS
        elif element.name in fingers:
            sources = [pin for pin in (0, 2) if netlist.net_of(nodes[pin]) == netlist.GROUND_NET]
            if not sources:
                raise StudyError(f"{element.where}: {element.name} has no diffusion on "
                                 f"{netlist.GROUND_NET}")
            for pin in sources:
                nodes[pin] = VSS_RETURN
        elements.append(netlist.Element(element.name, tuple(nodes), element.tail, element.where))

    added = [(RESISTORS[0], fuse.sl_node, SL_WIRING, sl_ohms),
             (RESISTORS[1], SL_WIRING, SL_HEADS, heads),
             (RESISTORS[2], VSS_RETURN, netlist.GROUND_NET, vss_ohms)]
    elements += [netlist.Element(name, (first, second), (repr(ohms),), "program_heads")
                 for name, first, second, ohms in added]
    return netlist.Netlist(macro.path, macro.top, macro.ports, elements)


def dump(macro, path):
    """The flat macro as one .subckt that wakes.netlist reads back."""
    ports = list(macro.ports)
    lines = [f"* {macro.top}, flat, far bit with heads and column wiring, from {macro.path}",
             " ".join([".subckt", macro.top, *ports[:netlist.PORTS_A_LINE]])]
    lines += ["+ " + " ".join(ports[start:start + netlist.PORTS_A_LINE])
              for start in range(netlist.PORTS_A_LINE, len(ports), netlist.PORTS_A_LINE)]
    lines += [element.line() for element in macro.elements]
    lines.append(f".ends {macro.top}")
    Path(path).write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------
# Program bench
# ------------------------------------------------------------------

def far_current(setting, bit=FAR_BIT):
    """i_fuse_ma of `bit` from the program bench."""
    bits = [programmed for programmed, _ in bench.PROGRAM_ACCESSES]
    if bit not in bits:
        raise StudyError(f"the program bench programs bits {bits}, not bit {bit}")
    try:
        figures = bench.program_run(setting, CELL)
    except (bench.BenchError, netlist.NetlistError) as error:
        raise StudyError(f"program bench in {setting.folder}: {error}") from error
    currents = [value for name, value in figures if name == "i_fuse_ma"]
    if len(currents) != len(bits):
        raise StudyError(f"program bench gave {len(currents)} fuse currents for bits {bits}")
    return currents[bits.index(bit)]


def run_point(point, heads, wiring, cell_dir, folder):
    """Far-bit current with MN1 as drawn and halved, in mA."""
    folder = Path(folder) / f"{point.corner}_{point.temp:g}"
    try:
        base = local_setting(point.process, point.temp, point.vpp, cell_dir, folder,
                             point.res, point.cap)
        macro = netlist.read(base.netlist, CELL)
    except (CheckError, kit.KitError, netlist.NetlistError) as error:
        raise StudyError(str(error)) from error
    currents = {}
    for variant, halved in (("drawn", False), ("halved", True)):
        run_folder = folder / variant
        run_folder.mkdir(parents=True, exist_ok=True)
        try:
            edited = series_edit(macro, FAR_BIT, heads, wiring["sl"] + wiring["stacks"],
                                 wiring["vss"], halved)
        except netlist.NetlistError as error:
            raise StudyError(str(error)) from error
        path = run_folder / f"{CELL}_study.spice"
        dump(edited, path)
        currents[variant] = far_current(bench.Setting(path, base.header, run_folder))
    return currents


# ------------------------------------------------------------------
# Second simulation
# ------------------------------------------------------------------

# Each rail here is the kit device of each of its layers, so the corner's
# sheet, the width bias and the temperature coefficients come from ngspice
# and not from the arithmetic under test. The via3 arrays, the cut arrays
# and the heads are plain resistors of the sizing's figures.
def rail_lines(name, start, end, rail, length, via3_ohms):
    lines = []
    for index, layer in enumerate(rail["layers"]):
        if layer not in METALS:
            raise StudyError(f"no kit resistor for {layer}")
        if index == 0:
            lines.append(f"R{name}{layer} {start} {end} {METALS[layer]} w={rail['width']:g} "
                         f"l={length:g}")
            continue
        cuts = 2 * via3_ohms / rail["via3"]
        lines += [f"R{name}{layer} {start} {name}{layer}a {METALS[layer]} w={rail['width']:g} "
                  f"l={length:g}",
                  f"R{name}{layer}via {name}{layer}a {end} {cuts!r}"]
    return lines


def path_deck(header, devices, heads, wiring, stacks, via3_ohms):
    length = wiring["rows"] * wiring["pitch"]
    lines = ["Program path of the far bit with heads and column wiring",
             f".include {Path(header).resolve()}",
             "Vsupply vpp 0 {vdd}",
             f"Rroute  vpp vdd {bench.ROUTE_OHMS:g}"]
    lines += [f"XMP{index} sl 0 vdd vdd {program_hand.PFET} w={w:g} l={l:g}"
              for index, (w, l) in enumerate(devices["source"])]
    lines += rail_lines("sl", "sl", "far", wiring["sl"], length, via3_ohms)
    lines += [f"Rstacks far heads {stacks!r}",
              f"Rheads  heads anode {heads!r}",
              f"Rfuse   anode fn {bench.PROGRAM_FUSE_OHMS:g}"]
    lines += [f"XMN{index} fn vdd return 0 {program_hand.NFET} w={w:g} l={l:g}"
              for index, (w, l) in enumerate(devices["program"])]
    lines += rail_lines("vss", "return", "0", wiring["vss"], length, via3_ohms)
    lines += [".control", "set num_threads=1", "op",
              f"let m_fuse = (v(anode) - v(fn)) / {bench.PROGRAM_FUSE_OHMS:g}",
              "print m_fuse", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def second_current(point, heads, program, stacks, cell_dir, folder, kit_name=kit.KIT):
    """Far-bit current of the plain path in mA."""
    folder = Path(folder) / f"{point.corner}_{point.temp:g}" / "second"
    try:
        devices = program_hand.path_devices(cell_dir)
        base = local_setting(point.process, point.temp, point.vpp, cell_dir, folder,
                             point.res, point.cap)
        via3 = passives.figure("via3", point.res, point.temp, kit_name)
        deck = path_deck(base.header, devices, heads, program["wiring"], stacks, via3)
        values = bench.run_ngspice(deck, folder, ["m_fuse"])
    except (CheckError, kit.KitError, bench.BenchError, passives.PassiveError) as error:
        raise StudyError(f"second simulation at {point.corner} {point.temp:g} C: {error}") from error
    if not values["m_fuse"] > 0:
        raise StudyError(f"second simulation gives {values['m_fuse']!r} A")
    return values["m_fuse"] * 1e3


def agreement(study, second, tolerance=TOLERANCE):
    """Error of the study against the second simulation and whether it is inside tolerance."""
    if not (is_number(study) and is_number(second) and second > 0):
        raise StudyError(f"can't compare {study!r} mA with {second!r} mA")
    error = study / second - 1
    return error, abs(error) <= tolerance


# ------------------------------------------------------------------
# Report
# ------------------------------------------------------------------

def verdicts(rows, limit):
    """Verdict of each row, the least current as drawn and the least with MN1 halved.

    The fault program_nmos_halved is caught when any point falls below the limit.
    """
    if not rows:
        raise StudyError("no study points")
    for row in rows:
        for key in ("current", "halved"):
            if not is_number(row[key]):
                raise StudyError(f"{row['point'].corner}: {key} current {row[key]!r} is not a number")
    marked = [dict(row, met=row["current"] >= limit, caught=row["halved"] < limit) for row in rows]
    least = min(marked, key=lambda row: row["current"])
    halved = min(marked, key=lambda row: row["halved"])
    return marked, least, halved


def wiring_lines(program, wirings, height, gds):
    wiring = program["wiring"]
    rails = ", ".join(f"{rail.upper()} on {' and '.join(wiring[rail]['layers'])} "
                      f"{wiring[rail]['width']:g} um wide" for rail in size.RAILS)
    lines = [f"Column wiring: {rails}, over {wiring['rows']:g} cells of {height:.3f} um "
             f"({gds}), and the cut arrays of the far cell",
             f"{'corner':8}{'temp':>6}{'SL':>8}{'VSS':>8}{'cuts':>8}",
             f"{'':8}{'C':>6}{'ohm':>8}{'ohm':>8}{'ohm':>8}"]
    for point, figures in wirings:
        lines.append(f"{point.corner:8}{point.temp:6.0f}{figures['sl']:8.3f}{figures['vss']:8.3f}"
                     f"{figures['stacks']:8.3f}")
    return lines


def table_lines(rows, limit):
    marked, least, halved = verdicts(rows, limit)
    lines = [f"Far bit {FAR_BIT} of {CELL}, fuse 200 ohm, 10 ohm routing, limit {limit:g} mA",
             f"{'corner':8}{'temp':>6}{'vpp':>6}{'heads':>8}{'SL':>8}{'VSS':>8}{'current':>10}"
             f"{'':6}{'halved':>9}",
             f"{'':8}{'C':>6}{'V':>6}{'ohm':>8}{'ohm':>8}{'ohm':>8}{'mA':>10}{'':6}{'mA':>9}"]
    for row in marked:
        point = row["point"]
        lines.append(f"{point.corner:8}{point.temp:6.0f}{point.vpp:6.2f}{row['heads']:8.2f}"
                     f"{row['sl']:8.3f}{row['vss']:8.3f}{row['current']:10.3f}"
                     f"{'' if row['met'] else '  miss':6}{row['halved']:9.3f}"
                     f"{'  caught' if row['caught'] else '  not caught'}")
    margin = (least["current"] / limit - 1) * 100
    lines += ["",
              f"least current {least['current']:.3f} mA at {least['point'].corner} "
              f"{least['point'].temp:.0f} C, "
              + (f"{margin:.1f} % above the limit" if least["met"]
                 else f"a miss, {-margin:.1f} % below the limit"),
              f"MN1 halved: least {halved['halved']:.3f} mA at {halved['point'].corner} "
              f"{halved['point'].temp:.0f} C, "
              + ("below the limit, so program_nmos_halved would be caught" if halved["caught"]
                 else "above the limit, so program_nmos_halved would not be caught")]
    return lines


# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------

def study(args):
    limit, points = study_points(args.limits)
    height = cell_height(args.gds)
    program = wiring_inputs(args.inputs, height)
    try:
        mn1_fingers = len(program_hand.path_devices(args.cells)["program"])
    except CheckError as error:
        raise StudyError(str(error)) from error
    rows, wirings = [], []
    for point in points:
        figures = wiring_figures(program, point.res, point.temp, mn1_fingers, args.kit)
        heads = head_figure(args.inputs, point.res, point.temp, args.kit)
        wirings.append((point, figures))
        currents = run_point(point, heads, figures, args.cells, args.out)
        rows.append({"point": point, "heads": heads, "sl": figures["sl"] + figures["stacks"],
                     "vss": figures["vss"], "current": currents["drawn"],
                     "halved": currents["halved"]})
    lines = wiring_lines(program, wirings, height, args.gds) + [""] + table_lines(rows, limit)

    spot = [row for row in rows if row["point"].corner == SPOT_CORNER]
    if len(spot) != 1:
        raise StudyError(f"no study point at {SPOT_CORNER} for the second simulation")
    spot = spot[0]
    stacks = dict(wirings)[spot["point"]]["stacks"]
    second = second_current(spot["point"], spot["heads"], program, stacks, args.cells, args.out,
                            args.kit)
    error, passed = agreement(spot["current"], second)
    lines += ["",
              f"second simulation at {SPOT_CORNER} {spot['point'].temp:.0f} C, plain path with "
              f"the kit's metal resistors for the rails: {second:.3f} mA, study {error * 100:+.3f} %, "
              f"limit {TOLERANCE * 100:g} %"]
    return lines, passed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="wakes.program_heads")
    parser.add_argument("--limits", default="signoff/otp16.limits.toml")
    parser.add_argument("--inputs", default="design/otp16_inputs.toml")
    parser.add_argument("--gds", default="build/layout/efuse_bit.gds")
    parser.add_argument("--cells", default="build/cells")
    parser.add_argument("--out", default="build/study/program_heads")
    parser.add_argument("--kit", default=kit.KIT)
    args = parser.parse_args(argv)

    try:
        lines, passed = study(args)
    except StudyError as error:
        print(f"PROGRAM-HEADS FAIL {error}")
        return 1
    print("\n".join(lines))
    if not passed:
        print("PROGRAM-HEADS FAIL the study and the second simulation disagree")
        return 1
    print("PROGRAM-HEADS DONE")
    return 0


if __name__ == "__main__":
    sys.exit(main())
