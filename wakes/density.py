# ------------------------------------------------------------------
# density.py
# Current density in the program path of efuse_bit and sl_driver
# ------------------------------------------------------------------
"""Compares each wire and cut group of the program path with the DC
figures of the kit's technology LEF for sky130_fd_sc_hd.

In efuse_bit the segments are found from the drawn shapes: the fuse
heads and the cuts of their stacks as wakes.mesh traces them, the MN1
strips (met1 wider than 0.5 um and longer than 5 um), the SL and VSS
columns by their met3 labels, FN by its met2 label, and the FN plate as
the largest unlabelled met3 shape. A strip takes twice the finger
current (once at the ends), and the bands and the plate carry what
reaches them from the strips on the far side.

In sl_driver the MP strips are the narrow met1 strips in the n-well
whose rows hold via2 to VDD or SL, each strip taking the net of the
met3 tooth over it. A bus carries the teeth that end on it, and the
straps are the met3 of each net inside the outline of its pin.

A met3 rail with met4 over it, joined by via3, counts both layers, and
its via3 carry the met4 share of the current.
"""

import argparse
import math
import sys
from dataclasses import dataclass

import klayout.db as kdb

from wakes import fuse_well, kit, lut, mesh, size, sizes
from wakes.values import CheckError

# Iavg_max at Tj = 90 C, sky130_fd_sc_hd technology LEF
WIRE_MA_PER_UM = {"met1": 2.8, "met2": 2.8, "met3": 6.8, "met4": 6.8}
CUT_MA         = {"mcon": 0.36, "via": 0.29, "via2": 0.48, "via3": 0.48}
FIGURES        = {**WIRE_MA_PER_UM, **CUT_MA}

# strips, MN1 at least and MP below this width
MN1_WIDTH_UM      = 0.5
MP_WIDTH_UM       = 0.5
STRIP_LENGTH_UM   = 5.0

PIN_DATATYPE      = 16
ROUND_MA          = 1.0
SUPPLY_NETS       = ("VDD", "SL")
RAIL_NETS         = ("VDD", "SL", "VSS")


class DensityError(Exception):
    pass


@dataclass
class Segment:
    name: str
    parts: tuple
    current_ma: float
    kind: str = ""

    @property
    def layer(self):
        return "+".join(layer for layer, _ in self.parts)

    @property
    def measure(self):
        return sum(measure for _, measure in self.parts)

    @property
    def capacity_ma(self):
        return sum(FIGURES[layer] * measure for layer, measure in self.parts)

    @property
    def load(self):
        if self.capacity_ma > 0:
            return self.current_ma / self.capacity_ma
        return math.inf if self.current_ma > 0 else 0.0

    @property
    def short(self):
        return self.current_ma > self.capacity_ma


@dataclass
class Drawn:
    layout: kdb.Layout
    top: kdb.Cell
    dbu: float
    regions: dict
    labels: dict


def single(name, layer, measure, current_ma, kind=""):
    return Segment(name, ((layer, measure),), current_ma, kind or name)


# ------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------

def read_layout(path):
    try:
        return fuse_well.read_layout(path)
    except fuse_well.CheckError as error:
        raise DensityError(str(error)) from error


def shapes_at(region, x, y):
    point = kdb.Region(kdb.Box(x - 1, y - 1, x + 1, y + 1))
    return region.interacting(point)


def labelled(regions, labels, conductor, name):
    found = [(x, y) for text, x, y in labels[conductor] if text == name]
    if not found:
        raise DensityError(f"no {name} label on {conductor}")
    shapes = shapes_at(regions[conductor], *found[0])
    if shapes.is_empty():
        raise DensityError(f"label {name} lies on no {conductor}")
    return shapes


def pin_box(layout, top, labels, conductor, name):
    """Pin shape of the conductor that holds the label of name."""
    layer = fuse_well.LAYERS[conductor][0]
    index = layout.find_layer(layer, PIN_DATATYPE)
    boxes = []
    if index is not None:
        shapes = top.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_box() or shape.is_polygon():
                boxes.append(shape.bbox().transformed(shapes.trans()))
            shapes.next()
    for text, x, y in labels[conductor]:
        if text == name:
            for box in boxes:
                if box.contains(kdb.Point(x, y)):
                    return box
    raise DensityError(f"no {name} pin on {conductor}")


def cross_section(region, x, dbu):
    """Length of region along the vertical line at x, in um."""
    box = region.bbox()
    line = kdb.Region(kdb.Box(x, box.bottom - 1, x + 1, box.top + 1))
    return sum(piece.bbox().height() for piece in (region & line).merged().each()) * dbu


def least_across(layers, window, along, dbu):
    """Widths in um of each layer where a run along x or y holds least current.

    Every layer is cut inside window by one line between each pair of
    neighbouring vertex coordinates, so each stretch of a Manhattan
    shape is seen once.
    """
    low, high = (window.bottom, window.top) if along == "y" else (window.left, window.right)
    if high <= low:
        raise DensityError("a wire run of no length")
    clip = kdb.Region(window)
    stops = {low, high}
    for region in layers.values():
        for edge in (region & clip).edges().each():
            for point in (edge.p1, edge.p2):
                value = point.y if along == "y" else point.x
                if low < value < high:
                    stops.add(value)
    stops = sorted(stops)
    least = None
    for lower, upper in zip(stops, stops[1:]):
        at = (lower + upper) // 2
        if along == "y":
            line = kdb.Region(kdb.Box(window.left, at, window.right, at + 1))
        else:
            line = kdb.Region(kdb.Box(at, window.bottom, at + 1, window.top))
        widths = {}
        for layer, region in layers.items():
            pieces = (region & line).merged().each()
            widths[layer] = sum(piece.bbox().width() if along == "y" else piece.bbox().height()
                                for piece in pieces) * dbu
        capacity = sum(WIRE_MA_PER_UM[layer] * width for layer, width in widths.items())
        if least is None or capacity < least[0]:
            least = (capacity, widths)
    return least[1]


def rail(name, met3, window, along, regions, current_ma, dbu, kind=""):
    """A met3 wire inside window, with any met4 joined over it by via3."""
    clip = kdb.Region(window)
    met3 = met3 & clip
    via3 = regions["via3"] & met3 & regions["met4"]
    layers = {"met3": met3}
    if not via3.is_empty():
        layers["met4"] = regions["met4"].interacting(via3) & clip
    widths = least_across(layers, window, along, dbu)
    parts = tuple(widths.items())
    found = [Segment(name, parts, current_ma, kind or name)]
    if "met4" in widths:
        share = widths["met4"] / (widths["met3"] + widths["met4"]) if any(widths.values()) else 1.0
        found.append(single(f"{name} via3", "via3", via3.count(), current_ma * share,
                            f"{kind} via3" if kind else ""))
    return found


def longest_run(strip, vias, dbu):
    """Longest stretch of a strip from any point to its nearest via, in um."""
    spans = sorted((piece.bbox().bottom, piece.bbox().top)
                   for piece in (vias & kdb.Region(strip)).each())
    if not spans:
        return strip.height() * dbu
    gaps = [spans[0][0] - strip.bottom, strip.top - spans[-1][1]]
    gaps += [(upper[0] - lower[1]) / 2 for lower, upper in zip(spans, spans[1:])]
    return max(gaps) * dbu


def drawn_fingers(cell, device, count, cells):
    """The finger count of the GDS must be that of the sizes, when given."""
    if cells is None:
        return
    if device not in cells.get(cell, {}):
        raise DensityError(f"no {device} of {cell} in the sizes")
    sized = cells[cell][device]["fingers"]
    if sized != count:
        raise DensityError(f"{count} {device.upper()} fingers drawn, {sized} in the sizes")


# ------------------------------------------------------------------
# Bit cell
# ------------------------------------------------------------------

def strips(regions, dbu):
    found = [piece.bbox() for piece in regions["met1"].each()
             if MN1_WIDTH_UM / dbu <= piece.bbox().width() < 1 / dbu
             and piece.bbox().height() >= STRIP_LENGTH_UM / dbu]
    if len(found) < 3:
        raise DensityError(f"{len(found)} MN1 strips, at least 3 expected")
    return sorted(found, key=lambda box: box.left)


def bit_segments(path, current_ma, cells, drawn):
    dbu, regions, labels = drawn.dbu, drawn.regions, drawn.labels
    try:
        cathode, anode = mesh.layout_heads(path, regions, dbu)
    except mesh.MeshError as error:
        raise DensityError(str(error)) from error
    sl_column = labelled(regions, labels, "met3", "SL")
    vss_column = labelled(regions, labels, "met3", "VSS")
    fn_met2 = labelled(regions, labels, "met2", "FN")
    others = regions["met3"] - sl_column - vss_column
    plates = sorted(others.each(), key=lambda piece: piece.area())
    if not plates:
        raise DensityError("no FN plate on met3")
    plate = kdb.Region(plates[-1])
    found = []

    # column lines and heads
    found += rail("SL column", sl_column, sl_column.bbox(), "y", regions, current_ma, dbu)
    for head, levels in ((anode, ("via2", "via", "mcon")), (cathode, ("via", "mcon"))):
        for layer in levels:
            found.append(single(f"{head.name} head {layer}", layer, getattr(head, layer).count(), current_ma))

    # FN from the cathode back to MN1
    drawn = strips(regions, dbu)
    fingers = len(drawn) - 1
    drawn_fingers("efuse_bit", "mn1", fingers, cells)
    finger_ma = current_ma / fingers
    right = drawn[-1].right
    bar_x = (right + cathode.poly.bbox().left) // 2
    found.append(single("FN met2 beside MN1", "met2", cross_section(fn_met2, bar_x, dbu), current_ma))
    found.append(single("FN plate", "met3", cross_section(plate, bar_x, dbu), current_ma))
    plate_box = plate.bbox()
    fn_via2 = regions["via2"] & fn_met2 & plate
    found.append(single("FN via2 to the plate", "via2", fn_via2.count(), current_ma))

    # MN1 strips, even to VSS and odd to FN
    fn_left = sum(2 * finger_ma for index, box in enumerate(drawn)
                  if index % 2 == 1 and box.right <= plate_box.left)
    vss_right = sum((1 if index in (0, fingers) else 2) * finger_ma for index, box in enumerate(drawn)
                    if index % 2 == 0 and box.left >= vss_column.bbox().right)
    found.append(single("FN bands at the plate edge", "met2",
                        cross_section(fn_met2, plate_box.left - 1, dbu), fn_left))
    vss_met2 = regions["met2"].interacting(vss_column & regions["via2"]) - fn_met2
    found.append(single("VSS bands at the column edge", "met2",
                        cross_section(vss_met2, vss_column.bbox().right + 1, dbu), vss_right))
    found.append(single("VSS via2 to the column", "via2",
                        (regions["via2"] & vss_met2 & vss_column).count(), current_ma))
    found += rail("VSS column", vss_column, vss_column.bbox(), "y", regions, current_ma, dbu)
    for index, box in enumerate(drawn):
        share = (1 if index in (0, fingers) else 2) * finger_ma
        net = "VSS" if index % 2 == 0 else "FN"
        strip = kdb.Region(box)
        own = (fn_met2 if net == "FN" else vss_met2)
        vias = regions["via"] & strip & own
        if vias.is_empty():
            raise DensityError(f"MN1 strip {index} has no via to {net}")
        run = longest_run(box, vias, dbu)
        found.append(single(f"MN1 strip {index} ({net}) met1", "met1", box.width() * dbu,
                            share * run / (box.height() * dbu), "MN1 strip met1"))
        found.append(single(f"MN1 strip {index} ({net}) via", "via", vias.count(), share,
                            "MN1 strip via"))
    return found


# ------------------------------------------------------------------
# Source-line driver
# ------------------------------------------------------------------

def mp_rows(regions, nets, dbu):
    """Rows of MP strips, bottom first, each sorted from the left."""
    tall = [piece.bbox() for piece in regions["met1"].each()
            if piece.bbox().width() < MP_WIDTH_UM / dbu
            and piece.bbox().height() >= STRIP_LENGTH_UM / dbu]
    tall = [box for box in tall if not kdb.Region(box).inside(regions["nwell"]).is_empty()]
    groups = {}
    for box in tall:
        groups.setdefault((box.bottom, box.top), []).append(box)
    feeds = regions["via2"] & (nets["VDD"] + nets["SL"])
    rows = [sorted(boxes, key=lambda box: box.left) for _, boxes in sorted(groups.items())
            if any(not (feeds & kdb.Region(box)).is_empty() for box in boxes)]
    if not rows:
        raise DensityError("no MP strips with via2 to VDD or SL")
    for number, row in enumerate(rows, 1):
        if len(row) < 2:
            raise DensityError(f"MP row {number} has {len(row)} strip, at least 2 expected")
    return rows


def strip_windows(row):
    """Box of each strip widened halfway to its neighbours, over the row's height."""
    centres = [box.center().x for box in row]
    edges = [(left + right) // 2 for left, right in zip(centres, centres[1:])]
    edges = [2 * centres[0] - edges[0]] + edges + [2 * centres[-1] - edges[-1]]
    return [kdb.Box(edges[index], box.bottom, edges[index + 1], box.top) for index, box in enumerate(row)]


def tooth_of(name, window, nets):
    """Net of the met3 tooth inside window, its region and whether it rises to the bus above."""
    found = [(net, nets[net] & kdb.Region(window)) for net in SUPPLY_NETS]
    found = [(net, tooth) for net, tooth in found if not tooth.is_empty()]
    if len(found) != 1:
        state = "both VDD and SL" if found else "neither VDD nor SL"
        raise DensityError(f"{name} has met3 of {state} over it")
    net, tooth = found[0]
    top = not (tooth & kdb.Region(kdb.Box(window.left, window.top - 1, window.right, window.top))).is_empty()
    bottom = not (tooth & kdb.Region(kdb.Box(window.left, window.bottom, window.right,
                                             window.bottom + 1))).is_empty()
    if top == bottom:
        state = "both row edges" if top else "neither row edge"
        raise DensityError(f"{name} has a tooth that reaches {state}")
    return net, tooth, top


def strap_of(layout, top, labels, nets, net):
    """Met3 of net inside the outline of its pin, the piece that holds the pin."""
    pin = pin_box(layout, top, labels, "met3", net)
    frame = nets[net].bbox() + pin
    window = kdb.Box(pin.left, frame.bottom, pin.right, frame.top)
    strap = (nets[net] & kdb.Region(window)).merged().interacting(kdb.Region(pin))
    if strap.is_empty():
        raise DensityError(f"the {net} pin lies on no {net} met3")
    return strap, kdb.Box(pin.left, strap.bbox().bottom, pin.right, strap.bbox().top)


def bus_name(net, rows):
    numbers = sorted(rows)
    if len(numbers) == 1:
        return f"{net} bus, row {numbers[0]}"
    return f"{net} bus, rows {', '.join(str(number) for number in numbers[:-1])} and {numbers[-1]}"


def driver_segments(path, current_ma, cells, drawn):
    layout, top = drawn.layout, drawn.top
    dbu, regions, labels = drawn.dbu, drawn.regions, drawn.labels
    nets = {net: labelled(regions, labels, "met3", net) for net in RAIL_NETS}
    for index, first in enumerate(RAIL_NETS):
        for second in RAIL_NETS[index + 1:]:
            if not (nets[first] & nets[second]).is_empty():
                raise DensityError(f"{first} and {second} share one met3 shape")
    straps = {net: strap_of(layout, top, labels, nets, net) for net in RAIL_NETS}
    rows = mp_rows(regions, nets, dbu)
    fingers = sum(len(row) - 1 for row in rows)
    drawn_fingers("sl_driver", "mp", fingers, cells)
    finger_ma = current_ma / fingers
    found = []

    # straps and pins
    for net in RAIL_NETS:
        strap, window = straps[net]
        label = f"{net} strap" if net == "VSS" else f"{net} strap and pin"
        found += rail(label, strap, window, "y", regions, current_ma, dbu)

    # buses, met3 of each supply net off its strap and between the rows
    outline = top.bbox()
    bands = kdb.Region()
    for row in rows:
        bands.insert(kdb.Box(outline.left, row[0].bottom, outline.right, row[0].top))
    bus_pieces = {net: [kdb.Region(piece) for piece in (nets[net] - straps[net][0] - bands).merged().each()]
                  for net in SUPPLY_NETS}
    buses = {}

    # strips and teeth
    for number, row in enumerate(rows, 1):
        last = len(row) - 1
        previous = None
        for index, (box, window) in enumerate(zip(row, strip_windows(row))):
            name = f"MP row {number} strip {index}"
            net, tooth, rises = tooth_of(name, window, nets)
            if net == previous:
                raise DensityError(f"MP row {number} strips {index - 1} and {index} are both {net}")
            previous = net
            name = f"{name} ({net})"
            share = (1 if index in (0, last) else 2) * finger_ma
            strip = kdb.Region(box)
            met2 = (regions["met2"] & kdb.Region(window)).merged().interacting(strip)
            if met2.is_empty():
                raise DensityError(f"{name} has no met2 over it")
            mcon = regions["mcon"] & strip & regions["li1"]
            via = regions["via"] & strip & met2
            via2 = regions["via2"] & met2 & tooth
            met2_box = met2.bbox()
            found.append(single(f"{name} met1", "met1", box.width() * dbu,
                                share * longest_run(box, via, dbu) / (box.height() * dbu), "MP strip met1"))
            found.append(single(f"{name} met2", "met2", met2_box.width() * dbu,
                                share * longest_run(met2_box, via2, dbu) / (met2_box.height() * dbu),
                                "MP strip met2"))
            for layer, cuts in (("mcon", mcon), ("via", via), ("via2", via2)):
                found.append(single(f"{name} {layer}", layer, cuts.count(), share, f"MP strip {layer}"))

            # The tooth takes the whole strip from its via2 nearest the far
            # edge, so its width is taken from there to the bus.
            reach = via2.bbox() if not via2.is_empty() else tooth.bbox()
            if rises:
                run = kdb.Box(window.left, reach.bottom, window.right, window.top)
            else:
                run = kdb.Box(window.left, window.bottom, window.right, reach.top)
            found += rail(f"{name} tooth", tooth, run, "y", regions, share, dbu, "MP strip tooth")

            # bus that the tooth ends on
            edge = window.top if rises else window.bottom
            tooth_box = tooth.bbox()
            probe = kdb.Region(kdb.Box(tooth_box.left, edge, tooth_box.right, edge + (1 if rises else -1)))
            joined = [place for place, piece in enumerate(bus_pieces[net])
                      if not piece.interacting(probe).is_empty()]
            if len(joined) != 1:
                raise DensityError(f"{name} has a tooth that ends on no {net} bus")
            bus = buses.setdefault((net, joined[0]), {"rows": set(), "current": 0.0, "teeth": []})
            bus["rows"].add(number)
            bus["current"] += share
            bus["teeth"].append(box.center().x)

    def height(item):
        (net, place), _ = item
        return bus_pieces[net][place].bbox().bottom

    for (net, place), bus in sorted(buses.items(), key=height):
        piece, strap = bus_pieces[net][place], straps[net][0]
        name = bus_name(net, bus["rows"])
        if piece.interacting(strap).is_empty():
            raise DensityError(f"{name} does not reach the {net} strap")
        outline = piece.bbox()
        if strap.bbox().center().x < outline.center().x:
            run = kdb.Box(outline.left, outline.bottom, max(bus["teeth"]), outline.top)
        else:
            run = kdb.Box(min(bus["teeth"]), outline.bottom, outline.right, outline.top)
        found += rail(name, piece, run, "x", regions, bus["current"], dbu)
    return found


# ------------------------------------------------------------------
# Program current
# ------------------------------------------------------------------

def program_current(sizes_path, lut_folder, limits):
    """Condition and current in mA of the largest schematic program current."""
    try:
        cells = sizes.load(sizes_path)
        _, conditions = size.program_conditions(limits)
        tables = size.tables_for(lut_folder, conditions)
        rows = size.predictions(cells, conditions, tables)
    except (sizes.SizesError, size.SizeError, lut.LutError, kit.KitError, CheckError, ValueError) as error:
        raise DensityError(f"no program current from the sizing ({error})") from error
    row = max(rows, key=lambda row: row["schematic"])
    current = row["schematic"] * 1e3
    if not math.isfinite(current) or current <= 0:
        raise DensityError(f"the sizing predicts {current} mA")
    return row["condition"], current, cells


def rounded_up(current_ma):
    return math.ceil(current_ma / ROUND_MA - 1e-9) * ROUND_MA


# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------

CHECKS = {"efuse_bit": bit_segments, "sl_driver": driver_segments}


def layout_segments(path, current_ma, cells=None):
    """Top cell name and segments of the layout at path."""
    if not current_ma > 0:
        raise DensityError("the program current must be positive")
    layout, top = read_layout(path)
    if top.name not in CHECKS:
        raise DensityError(f"{path}: top cell {top.name}, not {' or '.join(CHECKS)}")
    drawn = Drawn(layout, top, layout.dbu, fuse_well.flat_regions(layout, top),
                  fuse_well.flat_labels(layout, top))
    return top.name, CHECKS[top.name](path, current_ma, cells, drawn)


def table(found):
    """Every segment of a kind drawn once, else the most loaded of its kind."""
    kinds = {}
    for segment in found:
        kinds.setdefault(segment.kind or segment.name, []).append(segment)
    lines = [f"{'segment':44} {'layer':9} {'width or cuts':>13} {'current':>8} {'allowed':>8}",
             f"{'':44} {'':9} {'um or count':>13} {'mA':>8} {'mA':>8}"]
    for members in kinds.values():
        worst = max(members, key=lambda segment: segment.load)
        name = worst.name if len(members) == 1 else f"{worst.name}, worst of {len(members)}"
        flag = "  short" if worst.short else ""
        lines.append(f"{name:44} {worst.layer:9} {worst.measure:13.3f} "
                     f"{worst.current_ma:8.2f} {worst.capacity_ma:8.2f}{flag}")
        lines += [f"{segment.name:44} {segment.layer:9} {segment.measure:13.3f} "
                  f"{segment.current_ma:8.2f} {segment.capacity_ma:8.2f}  short"
                  for segment in members if segment.short and segment is not worst]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="wakes.density",
                                     description="Current density in the program path of efuse_bit "
                                                 "and sl_driver.")
    parser.add_argument("layouts", nargs="+", help="GDS of efuse_bit or sl_driver")
    parser.add_argument("--current-ma", type=float,
                        help="program current in mA, in place of the one of the sizing")
    parser.add_argument("--sizes", help="sizes file, whose finger counts the layouts must hold")
    parser.add_argument("--lut", help="lookup tables of the sizing")
    parser.add_argument("--limits", help="limits file with the program conditions")
    args = parser.parse_args(argv)

    cells = None
    try:
        if args.current_ma is not None:
            current = args.current_ma
            if args.sizes:
                try:
                    cells = sizes.load(args.sizes)
                except sizes.SizesError as error:
                    raise DensityError(str(error)) from error
            print(f"program current {current:.2f} mA as given")
        elif args.sizes and args.lut and args.limits:
            condition, predicted, cells = program_current(args.sizes, args.lut, args.limits)
            current = rounded_up(predicted)
            print(f"program current {predicted:.2f} mA on the schematic at {condition.corner}, "
                  f"{condition.vpp:g} V, {condition.temp:g} C by the sizing, checked at {current:.2f} mA")
        else:
            raise DensityError("give --current-ma, or --sizes, --lut and --limits")
    except DensityError as error:
        print(f"DENSITY FAIL {error}")
        return 1

    failures = []
    total = 0
    for path in args.layouts:
        try:
            cell, found = layout_segments(path, current, cells)
        except DensityError as error:
            failures.append(f"{path}: {error}")
            continue
        total += len(found)
        print(f"\n{cell} ({path}), {len(found)} segments")
        print("\n".join(table(found)))
        short = [segment.name for segment in found if segment.short]
        if short:
            plural = "segment" if len(short) == 1 else "segments"
            failures.append(f"{cell}: {len(short)} {plural} above the LEF figures ({', '.join(short)})")
    print()
    if failures:
        print(f"DENSITY FAIL {', '.join(failures)}")
        return 1
    print(f"DENSITY PASS {total} segments in {len(args.layouts)} layouts within the LEF figures "
          f"at {current:.2f} mA")
    return 0


if __name__ == "__main__":
    sys.exit(main())
