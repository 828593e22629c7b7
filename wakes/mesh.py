# ------------------------------------------------------------------
# mesh.py
# Fuse head resistance from a 2-D mesh of the layout
# ------------------------------------------------------------------
"""Resistance of each fuse head, read from the GDS of the bit cell.

The fuse body is poly under the poly resistor marker (66/20 and 66/13),
and each head is the poly beyond one end of it. The edge that a head
shares with the body is its terminal, held at one potential across the
body width. Head poly and the li1 above its contacts are meshed as two
sheets on one square grid, aligned to the terminal. Each licon cut on the
head joins the poly and li1 cells under it, and each mcon cut joins li1
to metal1, with the kit's resistance per cut shared by area over the
cells it covers. Metal1 is one node, because its sheet (0.124 ohm/sq)
adds at most 0.2 ohm across the island over a head, less than the
convergence limit. The via cuts to met2 and the via2 cuts to met3 are in parallel after it. The
head whose stack reaches met3 is the anode (SL), the other the cathode
(FN). Sheets and cuts are the kit's nominal figures. Every head is solved
at the grid step and at twice the step, and the two must agree within
CONVERGENCE.
"""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb
import numpy as np
from scipy.sparse import coo_matrix
from scipy.sparse.csgraph import connected_components
from scipy.sparse.linalg import spsolve

from wakes import fuse_well, heads, kit
from wakes.size import SizeError, kit_resistances

STEP_UM     = 0.01
CONVERGENCE = 0.02
FULL_CELL   = 0.5

# kit figure of each sheet and cut
FIGURES = {
    "poly":  "sw_rp1",
    "li1":   "sw_rl1",
    "licon": "sw_rcp1",
    "mcon":  "sw_rcl1",
    "via":   "sw_rcvia",
    "via2":  "sw_rcvia2",
}

# drawn size of each cut, in um
CUT_UM = {
    "licon": 0.17,
    "mcon":  0.17,
    "via":   0.15,
    "via2":  0.20,
}

# net of each head in the extracted netlist
NETS = {"cathode": "FN", "anode": "SL"}


class MeshError(Exception):
    pass


@dataclass
class Head:
    name: str
    poly: kdb.Region
    terminal: kdb.Edges
    licon: kdb.Region
    li1: kdb.Region
    mcon: kdb.Region
    via: kdb.Region
    via2: kdb.Region

    def cuts(self):
        return {layer: getattr(self, layer).count() for layer in CUT_UM}


# ------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------

def where(shapes, dbu):
    box = shapes.bbox()
    return f"({box.center().x * dbu:.3f}, {box.center().y * dbu:.3f}) um"


def check_cuts(head, dbu):
    """Every cut must be one square of the size that its kit figure is for."""
    for layer, size in CUT_UM.items():
        for cut in getattr(head, layer).each():
            box = cut.bbox()
            drawn = (box.width() * dbu, box.height() * dbu)
            if not cut.is_box() or any(abs(side - size) > dbu / 2 for side in drawn):
                raise MeshError(f"{head.name}: {layer} cut of {drawn[0]:.3f} by {drawn[1]:.3f} um "
                                f"at {where(kdb.Region(cut), dbu)}, {size:.2f} um squares expected")


def trace(name, poly, terminal, regions, dbu):
    """Contacts and wiring of one head, from its poly up to met2 or met3."""
    licon = regions["licon"].overlapping(poly)
    if licon.is_empty():
        raise MeshError(f"{name}: no licon cut")
    li1 = regions["li1"].overlapping(licon)
    if li1.is_empty():
        raise MeshError(f"{name}: licon cuts reach no li1, so the stack can't be traced")
    mcon = regions["mcon"].overlapping(li1).overlapping(regions["met1"])
    if mcon.is_empty():
        raise MeshError(f"{name}: no mcon cut from its li1 to metal1, so the stack can't be traced")
    met1 = regions["met1"].overlapping(mcon)
    via = regions["via"].overlapping(met1).overlapping(regions["met2"])
    if via.is_empty():
        raise MeshError(f"{name}: no via cut from its metal1 to met2, so the stack can't be traced")
    # Only via2 cuts over the head's own poly, li1 and metal1 belong to
    # it. FN may rise to met3 elsewhere on its way to MN1, and that wiring
    # is not the head.
    met2 = regions["met2"].overlapping(via)
    over = kdb.Region((poly + li1 + met1).bbox())
    via2 = regions["via2"].overlapping(met2).overlapping(regions["met3"]).inside(over)
    head = Head(name, poly, terminal, licon, li1, mcon, via, via2)
    check_cuts(head, dbu)
    return head, (li1, met1, met2)


def find_heads(path):
    """Cathode and anode of the one fuse body in the layout."""
    try:
        layout, top = fuse_well.read_layout(path)
    except fuse_well.CheckError as error:
        raise MeshError(str(error)) from error
    return (layout.dbu, *layout_heads(path, fuse_well.flat_regions(layout, top), layout.dbu))


def layout_heads(path, regions, dbu):
    """Cathode and anode in the flat regions of the layout at path."""
    body = (regions["poly"] & regions["polyres"]).merged()
    if body.count() != 1:
        raise MeshError(f"{path}: {body.count()} fuse bodies (poly under 66/13), one expected")

    # heads beside the body
    pieces = (regions["poly"].interacting(body) - body).merged()
    found = []
    for piece in pieces.each():
        poly = kdb.Region(piece)
        terminal = (body.edges() & poly.edges()).merged()
        if not terminal.is_empty():
            found.append((poly, terminal))
    if len(found) != 2:
        raise MeshError(f"{path}: {len(found)} heads at the fuse body, two expected")

    traced = [trace(f"head at {where(terminal, dbu)}", poly, terminal, regions, dbu)
              for poly, terminal in found]
    for layer, first, second in zip(("li1", "metal1", "met2"), traced[0][1], traced[1][1]):
        if not (first & second).is_empty():
            raise MeshError(f"{path}: both heads reach the same {layer}, so the fuse is shorted")

    # anode reaches met3
    anodes = [head for head, _ in traced if not head.via2.is_empty()]
    if len(anodes) != 1:
        state = "both heads reach" if anodes else "neither head reaches"
        raise MeshError(f"{path}: {state} met3, so the anode can't be told")
    cathode = next(head for head, _ in traced if head is not anodes[0])
    cathode.name, anodes[0].name = "cathode", "anode"
    return cathode, anodes[0]


# ------------------------------------------------------------------
# Mesh
# ------------------------------------------------------------------

class Grid:
    """Square cells of side step (dbu), with a cell corner on the terminal."""

    def __init__(self, head, step):
        self.step = step
        frame = (head.poly + head.li1).bbox()
        corner = head.terminal.bbox().p1
        self.x0 = corner.x - math.ceil((corner.x - frame.left) / step) * step
        self.y0 = corner.y - math.ceil((corner.y - frame.bottom) / step) * step
        self.nx = math.ceil((frame.right - self.x0) / step)
        self.ny = math.ceil((frame.top - self.y0) / step)

    def cover(self, region):
        """Covered fraction of every cell, indexed [row, column]."""
        area = region.rasterize(kdb.Point(self.x0, self.y0), kdb.Vector(self.step, self.step),
                                kdb.Vector(self.step, self.step), self.nx, self.ny)
        return np.array(area, dtype=float).reshape(self.ny, self.nx) / self.step ** 2

    def centre(self, index, axis):
        return (self.x0, self.y0)[axis] + (index + 0.5) * self.step


class Network:
    def __init__(self, count):
        self.count = count
        self.first, self.second, self.conductance = [], [], []

    def join(self, first, second, conductance):
        self.first.append(np.atleast_1d(first))
        self.second.append(np.atleast_1d(second))
        self.conductance.append(np.broadcast_to(conductance, np.atleast_1d(first).shape))

    def solve(self, source, ground):
        """Volts at source with 1 A from source to ground."""
        first = np.concatenate(self.first)
        second = np.concatenate(self.second)
        conductance = np.concatenate(self.conductance).astype(float)
        links = coo_matrix((conductance, (first, second)), shape=(self.count, self.count)).tocsr()
        _, label = connected_components(links, directed=False)
        if label[source] != label[ground]:
            raise MeshError("no path through the mesh from the terminal to metal1")
        keep = np.flatnonzero((label == label[source]) & (np.arange(self.count) != ground))
        number = np.full(self.count, -1)
        number[keep] = np.arange(keep.size)

        # nodal matrix without ground
        rows, columns, values = [], [], []
        for a, b in ((first, second), (second, first)):
            live = number[a] >= 0
            rows += [number[a][live]]
            columns += [number[a][live]]
            values += [conductance[live]]
            both = live & (number[b] >= 0)
            rows += [number[a][both]]
            columns += [number[b][both]]
            values += [-conductance[both]]
        matrix = coo_matrix((np.concatenate(values), (np.concatenate(rows), np.concatenate(columns))),
                            shape=(keep.size, keep.size)).tocsc()
        current = np.zeros(keep.size)
        current[number[source]] = 1.0
        volts = spsolve(matrix, current)
        return float(volts[number[source]])


def terminal_links(grid, head, poly_node, sheet):
    """(row, column, conductance) of the poly cells beside the terminal."""
    links = []
    for edge in head.terminal.each():
        if edge.dx() != 0 and edge.dy() != 0:
            raise MeshError(f"{head.name}: terminal edge {edge} is not along x or y")
        along = 1 if edge.dx() == 0 else 0
        across = 1 - along
        at = (edge.p1.x, edge.p1.y)[across]
        low, high = sorted(((edge.p1.x, edge.p1.y)[along], (edge.p2.x, edge.p2.y)[along]))
        middle = (low + high) // 2

        # side of the head
        sides = []
        for side in (1, -1):
            probe = [0, 0]
            probe[across] = at if side > 0 else at - 1
            probe[along] = middle
            box = kdb.Box(probe[0], probe[1], probe[0] + 1, probe[1] + 1)
            if not (head.poly & kdb.Region(box)).is_empty():
                sides.append(side)
        if len(sides) != 1:
            raise MeshError(f"{head.name}: the head does not lie on one side of its terminal")
        side = sides[0]

        origin = (grid.x0, grid.y0)
        offset = (at - origin[across]) / grid.step - 0.5
        cell = math.floor(offset) + 1 if side > 0 else math.ceil(offset) - 1
        distance = abs(grid.centre(cell, across) - at)
        first = max(0, math.floor((low - origin[along]) / grid.step))
        last = min((grid.nx, grid.ny)[along], math.ceil((high - origin[along]) / grid.step))
        for index in range(first, last):
            start = origin[along] + index * grid.step
            overlap = min(high, start + grid.step) - max(low, start)
            row, column = (index, cell) if along == 1 else (cell, index)
            if overlap > 0 and 0 <= row < grid.ny and 0 <= column < grid.nx and poly_node[row, column]:
                links.append((row, column, overlap / (sheet * distance)))
    if not links:
        raise MeshError(f"{head.name}: no poly of the mesh at its terminal")
    return links


def cut_cells(grid, cut, usable, name, layer, dbu):
    """(rows, columns, share) of one cut over the cells where it can conduct."""
    box = cut.bbox()
    first_column = math.floor((box.left - grid.x0) / grid.step)
    first_row = math.floor((box.bottom - grid.y0) / grid.step)
    columns = math.ceil((box.right - grid.x0) / grid.step) - first_column
    rows = math.ceil((box.top - grid.y0) / grid.step) - first_row
    area = kdb.Region(cut).rasterize(kdb.Point(grid.x0 + first_column * grid.step,
                                               grid.y0 + first_row * grid.step),
                                     kdb.Vector(grid.step, grid.step), kdb.Vector(grid.step, grid.step),
                                     columns, rows)
    area = np.array(area, dtype=float).reshape(rows, columns)
    row, column = np.nonzero(area)
    row, column, area = row + first_row, column + first_column, area[row, column]
    inside = (row >= 0) & (row < grid.ny) & (column >= 0) & (column < grid.nx)
    inside[inside] = usable[row[inside], column[inside]]
    if area[inside].sum() < 0.999 * cut.area():
        raise MeshError(f"{name}: {layer} cut at {where(kdb.Region(cut), dbu)} "
                        f"is not over its two conductors in the mesh")
    return row[inside], column[inside], area[inside] / area[inside].sum()


def mesh_ohms(head, figures, step_um, dbu):
    """Ohms from the terminal to metal1 through head poly, licon, li1 and mcon."""
    step = round(step_um / dbu)
    if step < 1 or abs(step * dbu - step_um) > dbu / 100:
        raise MeshError(f"grid step {step_um} um is not a multiple of the layout unit {dbu} um")
    grid = Grid(head, step)
    poly_cover = grid.cover(head.poly)
    li1_cover = grid.cover(head.li1)
    licon_cover = grid.cover(head.licon)
    mcon_cover = grid.cover(head.mcon)

    # A cell under a cut joins the sheet even when the sheet covers less
    # than half of it, so that a cut at a sheet edge keeps its whole area.
    poly_node = (poly_cover >= FULL_CELL) | ((licon_cover > 0) & (poly_cover > 0))
    li1_node = (li1_cover >= FULL_CELL) | (((licon_cover > 0) | (mcon_cover > 0)) & (li1_cover > 0))
    poly_number = np.full(poly_node.shape, -1)
    poly_number[poly_node] = np.arange(poly_node.sum())
    li1_number = np.full(li1_node.shape, -1)
    li1_number[li1_node] = poly_node.sum() + np.arange(li1_node.sum())
    terminal = poly_node.sum() + li1_node.sum()
    metal1 = terminal + 1
    network = Network(metal1 + 1)

    # sheets
    for node, number, sheet in ((poly_node, poly_number, figures["poly"]),
                                (li1_node, li1_number, figures["li1"])):
        across = node[:, :-1] & node[:, 1:]
        network.join(number[:, :-1][across], number[:, 1:][across], 1 / sheet)
        upward = node[:-1, :] & node[1:, :]
        network.join(number[:-1, :][upward], number[1:, :][upward], 1 / sheet)

    for row, column, conductance in terminal_links(grid, head, poly_node, figures["poly"]):
        network.join(terminal, poly_number[row, column], conductance)

    # contacts
    for cut in head.licon.each():
        rows, columns, share = cut_cells(grid, cut, poly_node & li1_node, head.name, "licon", dbu)
        network.join(poly_number[rows, columns], li1_number[rows, columns], share / figures["licon"])
    for cut in head.mcon.each():
        rows, columns, share = cut_cells(grid, cut, li1_node, head.name, "mcon", dbu)
        network.join(li1_number[rows, columns], np.full(rows.size, metal1), share / figures["mcon"])

    ohms = network.solve(terminal, metal1)
    if not math.isfinite(ohms) or ohms <= 0:
        raise MeshError(f"{head.name}: mesh solution {ohms} ohm is not a resistance")
    return ohms


def stack_ohms(head, figures):
    """Via and via2 cuts of the head, each kind in parallel."""
    ohms = figures["via"] / head.via.count()
    if not head.via2.is_empty():
        ohms += figures["via2"] / head.via2.count()
    return ohms


def change(fine, coarse):
    """Relative change of a head from the grid step to twice the step."""
    return abs(coarse - fine) / fine


@dataclass
class HeadResult:
    name: str
    cuts: dict
    fine: float
    coarse: float
    change: float


def head_results(path, figures, step_um=STEP_UM):
    dbu, *found = find_heads(path)
    results = []
    for head in found:
        stack = stack_ohms(head, figures)
        fine = mesh_ohms(head, figures, step_um, dbu) + stack
        coarse = mesh_ohms(head, figures, 2 * step_um, dbu) + stack
        results.append(HeadResult(head.name, head.cuts(), fine, coarse, change(fine, coarse)))
    return results


def kit_figures():
    try:
        figures = kit_resistances("typical")
    except (SizeError, kit.KitError) as error:
        raise MeshError(f"kit figures: {error}") from error
    missing = [name for name in FIGURES.values() if name not in figures]
    if missing:
        raise MeshError(f"kit has no figure {missing[0]} at the nominal corner")
    return {layer: figures[name] for layer, name in FIGURES.items()}


# ------------------------------------------------------------------
# Report
# ------------------------------------------------------------------

def larger(mesh, extracted):
    if mesh == extracted:
        return "equal"
    return "mesh" if mesh > extracted else "extraction"


def extracted_heads(netlist):
    try:
        found = heads.heads(netlist)
    except heads.HeadsError as error:
        raise MeshError(f"extraction: {error}") from error
    by_net = {net.split("__")[0].upper(): ohms for net, ohms in found}
    if sorted(by_net) != sorted(NETS.values()):
        raise MeshError(f"{netlist}: fuse terminals on nets {' and '.join(net for net, _ in found)}, "
                        f"{' and '.join(NETS.values())} expected")
    return {name: by_net[net] for name, net in NETS.items()}


def report(args):
    figures = kit_figures()
    extracted = extracted_heads(args.extracted) if args.extracted else None
    results = head_results(args.layout, figures, args.step)

    print(f"mesh of {args.layout}, nominal sheets poly {figures['poly']} and li1 {figures['li1']} ohm/sq")
    print(f"{'head':10} {'licon':>5} {'mcon':>5} {'via':>5} {'via2':>5} "
          f"{args.step:>8.3f} um {2 * args.step:>8.3f} um {'change':>7}")
    for result in results:
        counts = " ".join(f"{result.cuts[layer]:5d}" for layer in CUT_UM)
        print(f"{result.name:10} {counts} {result.fine:8.2f} ohm {result.coarse:8.2f} ohm "
              f"{100 * result.change:6.2f} %")
    fine = sum(result.fine for result in results)
    coarse = sum(result.coarse for result in results)
    print(f"{'both heads':10} {'':23} {fine:8.2f} ohm {coarse:8.2f} ohm {100 * change(fine, coarse):6.2f} %")
    top = max(results, key=lambda result: result.fine)
    if results[0].fine == results[1].fine:
        print(f"larger head    neither, both {top.fine:.2f} ohm")
    else:
        print(f"larger head    {top.name}, {top.fine:.2f} ohm")

    if extracted:
        print(f"{'head':10} {'mesh':>12} {'extracted':>12}  larger")
        rows = [(result.name, result.fine, extracted[result.name]) for result in results]
        rows.append(("both heads", fine, sum(extracted.values())))
        for name, mesh, extraction in rows:
            print(f"{name:10} {mesh:8.2f} ohm {extraction:8.2f} ohm  {larger(mesh, extraction)}")

    failed = [result for result in results if result.change > CONVERGENCE]
    for result in failed:
        print(f"MESH FAIL {result.name}: {100 * result.change:.2f} % from {args.step:.3f} to "
              f"{2 * args.step:.3f} um, more than {100 * CONVERGENCE:.0f} %")
    return not failed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="wakes.mesh",
                                     description="Fuse head resistance from a 2-D mesh of the bit cell layout.")
    parser.add_argument("layout", help="GDS of efuse_bit")
    parser.add_argument("--step", type=float, default=STEP_UM, help="grid step in um")
    parser.add_argument("--extracted", help="efuse_bit extracted with parasitics rc, for its head figures")
    args = parser.parse_args(argv)
    try:
        passed = report(args)
    except MeshError as error:
        print(f"MESH FAIL {error}")
        return 1
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
