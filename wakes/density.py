# ------------------------------------------------------------------
# density.py
# Current density in the program path of efuse_bit
# ------------------------------------------------------------------
"""Compares each wire and cut group of the bit cell's program path with
the DC figures of the kit's technology LEF for sky130_fd_sc_hd.

The segments are found from the drawn shapes: the fuse heads and the
cuts of their stacks as wakes.mesh traces them, the MN1 strips (met1
wider than 0.5 um and longer than 5 um), the SL and VSS columns by
their met3 labels, FN by its met2 label, and the FN plate as the
largest unlabelled met3 shape. A strip takes twice the finger current
(once at the ends), and the bands and the plate carry what reaches them
from the strips on the far side.
"""

import argparse
import sys
from dataclasses import dataclass

import klayout.db as kdb

from wakes import fuse_well, mesh

# Iavg_max at Tj = 90 C, sky130_fd_sc_hd technology LEF
WIRE_MA_PER_UM = {"met1": 2.8, "met2": 2.8, "met3": 6.8}
CUT_MA = {"mcon": 0.36, "via": 0.29, "via2": 0.48}
STRIP_WIDTH_UM = 0.5
STRIP_LENGTH_UM = 5.0


class DensityError(Exception):
    pass


@dataclass
class Segment:
    name: str
    layer: str
    measure: float
    current_ma: float

    @property
    def capacity_ma(self):
        if self.layer in WIRE_MA_PER_UM:
            return WIRE_MA_PER_UM[self.layer] * self.measure
        return CUT_MA[self.layer] * self.measure

    @property
    def short(self):
        return self.current_ma > self.capacity_ma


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


def cross_section(region, x, dbu):
    """Length of region along the vertical line at x, in um."""
    box = region.bbox()
    line = kdb.Region(kdb.Box(x, box.bottom - 1, x + 1, box.top + 1))
    return sum(piece.bbox().height() for piece in (region & line).merged().each()) * dbu


def strips(regions, dbu):
    found = [piece.bbox() for piece in regions["met1"].each()
             if STRIP_WIDTH_UM / dbu <= piece.bbox().width() < 1 / dbu
             and piece.bbox().height() >= STRIP_LENGTH_UM / dbu]
    if len(found) < 3:
        raise DensityError(f"{len(found)} MN1 strips, at least 3 expected")
    return sorted(found, key=lambda box: box.left)


def longest_run(strip, vias, dbu):
    """Longest stretch of a strip from any point to its nearest via, in um."""
    spans = sorted((piece.bbox().bottom, piece.bbox().top)
                   for piece in (vias & kdb.Region(strip)).each())
    if not spans:
        return strip.height() * dbu
    gaps = [spans[0][0] - strip.bottom, strip.top - spans[-1][1]]
    gaps += [(upper[0] - lower[1]) / 2 for lower, upper in zip(spans, spans[1:])]
    return max(gaps) * dbu


def segments(path, current_ma):
    if not current_ma > 0:
        raise DensityError("the program current must be positive")
    try:
        layout, top = fuse_well.read_layout(path)
    except fuse_well.CheckError as error:
        raise DensityError(str(error)) from error
    dbu = layout.dbu
    regions = fuse_well.flat_regions(layout, top)
    labels = fuse_well.flat_labels(layout, top)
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
    found.append(Segment("SL column", "met3", sl_column.bbox().width() * dbu, current_ma))
    for head, levels in ((anode, ("via2", "via", "mcon")), (cathode, ("via", "mcon"))):
        for layer in levels:
            found.append(Segment(f"{head.name} head {layer}", layer, getattr(head, layer).count(), current_ma))

    # FN from the cathode back to MN1
    drawn = strips(regions, dbu)
    fingers = len(drawn) - 1
    finger_ma = current_ma / fingers
    right = drawn[-1].right
    bar_x = (right + cathode.poly.bbox().left) // 2
    found.append(Segment("FN met2 beside MN1", "met2", cross_section(fn_met2, bar_x, dbu), current_ma))
    found.append(Segment("FN plate", "met3", cross_section(plate, bar_x, dbu), current_ma))
    plate_box = plate.bbox()
    fn_via2 = regions["via2"] & fn_met2 & plate
    found.append(Segment("FN via2 to the plate", "via2", fn_via2.count(), current_ma))

    # MN1 strips, even to VSS and odd to FN
    fn_left = sum(2 * finger_ma for index, box in enumerate(drawn)
                  if index % 2 == 1 and box.right <= plate_box.left)
    vss_right = sum((1 if index in (0, fingers) else 2) * finger_ma for index, box in enumerate(drawn)
                    if index % 2 == 0 and box.left >= vss_column.bbox().right)
    found.append(Segment("FN bands at the plate edge", "met2",
                         cross_section(fn_met2, plate_box.left - 1, dbu), fn_left))
    vss_met2 = regions["met2"].interacting(vss_column & regions["via2"]) - fn_met2
    found.append(Segment("VSS bands at the column edge", "met2",
                         cross_section(vss_met2, vss_column.bbox().right + 1, dbu), vss_right))
    found.append(Segment("VSS via2 to the column", "via2",
                         (regions["via2"] & vss_met2 & vss_column).count(), current_ma))
    found.append(Segment("VSS column", "met3", vss_column.bbox().width() * dbu, current_ma))
    for index, box in enumerate(drawn):
        share = (1 if index in (0, fingers) else 2) * finger_ma
        net = "VSS" if index % 2 == 0 else "FN"
        strip = kdb.Region(box)
        own = (fn_met2 if net == "FN" else vss_met2)
        vias = regions["via"] & strip & own
        if vias.is_empty():
            raise DensityError(f"MN1 strip {index} has no via to {net}")
        run = longest_run(box, vias, dbu)
        found.append(Segment(f"MN1 strip {index} ({net}) met1", "met1", box.width() * dbu,
                             share * run / (box.height() * dbu)))
        found.append(Segment(f"MN1 strip {index} ({net}) via", "via", vias.count(), share))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="wakes.density",
                                     description="Current density in the program path of efuse_bit.")
    parser.add_argument("layout", help="GDS of efuse_bit")
    parser.add_argument("--current-ma", type=float, required=True,
                        help="largest program current, in mA")
    args = parser.parse_args(argv)
    try:
        found = segments(args.layout, args.current_ma)
    except DensityError as error:
        print(f"DENSITY FAIL {error}")
        return 1
    print(f"{'segment':34} {'layer':5} {'width or cuts':>13} {'current':>8} {'allowed':>8}")
    print(f"{'':34} {'':5} {'um or count':>13} {'mA':>8} {'mA':>8}")
    for segment in found:
        flag = "  short" if segment.short else ""
        print(f"{segment.name:34} {segment.layer:5} {segment.measure:13.3f} "
              f"{segment.current_ma:8.2f} {segment.capacity_ma:8.2f}{flag}")
    short = [segment for segment in found if segment.short]
    if short:
        print(f"DENSITY SHORT {len(short)} segments above the LEF figures")
        return 1
    print(f"DENSITY PASS {len(found)} segments within the LEF figures at {args.current_ma:.2f} mA")
    return 0


if __name__ == "__main__":
    sys.exit(main())
