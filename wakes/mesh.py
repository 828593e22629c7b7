# ------------------------------------------------------------------
# mesh.py
# Fuse head resistance from a 2-D mesh of the layout
# ------------------------------------------------------------------
"""Resistance of each fuse head, read from the GDS of the bit cell.

The fuse body is poly under the poly resistor marker (66/20 and 66/13),
and each head is the poly beyond one end of it. The terminal of a head
is an edge across the link, LINK_END_UM inside the mouth where the link
meets the head, held at one potential across the link width. The stretch
of link behind it is meshed with the head, and its plain sheet figure
(rsh d / w) is taken off again, so the head keeps the crowding at the
mouth. Head poly and the li1 above its contacts are meshed as two sheets
on one square grid, aligned to the terminal. Each licon cut on the head
joins the poly and li1 cells under it, and each mcon cut joins li1 to
metal1, with the kit's resistance per cut shared by area over the cells
it covers. Metal1 is one node, because its sheet (0.124 ohm/sq) adds at
most 0.2 ohm across the island over a head, less than the convergence
limit. The via cuts to met2 and the via2 cuts to met3 are in parallel
after it. The head whose stack reaches met3 is the anode (SL), the other
the cathode (FN).

Each head is split into the power of each element at 1 A (poly and li1
sheets, licon and mcon cuts, via and via2 stacks), which adds up to the
head. Scaled element by element to a resistor corner and temperature,
the split is an upper bound of the head there, because the nominal
current distribution is a trial flow of the corner's network.
"""

import argparse
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb
import numpy as np
from scipy.sparse import coo_matrix
from scipy.sparse.csgraph import connected_components
from scipy.sparse.linalg import splu

from wakes import fuse_well, heads, kit
from wakes.size import SizeError, kit_parameters, kit_resistances

STEP_UM          = 0.01
CHECK_STEP_UM    = 0.02
CONVERGENCE      = 0.02
FULL_CELL        = 0.5
SOLVER_TOLERANCE = 1e-9

# The correction for the link end must come out the same at twice the
# depth, within 0.1 % of the head (about 4 % of the 0.8 ohm at otp16).
LINK_END_UM    = 0.4
LINK_END_LIMIT = 0.001

# In `make study-heads` on commit 0bff630 the weighted shares run 0.4 %
# over the solve at res high, 125 C and 2.2 % at res low, 0 C, where
# licon falls to 42 % and the current moves to the cuts nearer the link.
# Scaling by the poly sheet alone falls 4.4 % under at res high, 125 C,
# so the limit lies between the two.
CORNER_LIMIT = 0.03

# 2 % of both heads moves the program current by about 0.4 %. The offset
# takes the figure at CHECK_STEP_UM to STEP_UM, and is the 0.010 over the
# 0.020 um figure, less one, of both heads (-0.177 and -0.176 %) in
# `make study-heads` on commit 0bff630.
HEADS_LIMIT = 0.02
STEP_OFFSET = -0.00177

# Every element is scaled from 27 C as the sizing scales it, although
# the kit's li1 and cut models name tref = 30.
TNOM = 27.0

CORNERS = (("high", 125.0), ("low", 0.0))

# the elements of a head, and the kit figure of each sheet and cut
FIGURES = {
    "poly":  "sw_rp1",
    "li1":   "sw_rl1",
    "licon": "sw_rcp1",
    "mcon":  "sw_rcl1",
    "via":   "sw_rcvia",
    "via2":  "sw_rcvia2",
}

# temperature coefficients of each element
COEFFICIENTS = {
    "poly":  ("tc1rsgpu", "tc2rsgpu"),
    "li1":   ("tc1rl1",   "tc2rl1"),
    "licon": ("tc1rcgp",  "tc2rcgp"),
    "mcon":  ("tc1rcl1",  "tc2rcl1"),
    "via":   ("tc1rvia",  "tc2rvia"),
    "via2":  ("tc1rvia2", "tc2rvia2"),
}
KIT_COEFFICIENT = re.compile(r"^\.param\s+(tc[12]\w+)\s*=\s*(\S+)\s*$", re.MULTILINE)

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
    licon: kdb.Region
    li1: kdb.Region
    mcon: kdb.Region
    via: kdb.Region
    via2: kdb.Region
    mouth: kdb.Edge = None
    inward: tuple = (0, 0)
    link_length: int = 0
    link_width: int = 0

    def cuts(self):
        return {layer: getattr(self, layer).count() for layer in CUT_UM}

    def end(self, depth, dbu):
        """Terminal edge, depth (dbu) inside the mouth, and the stretch of link behind it."""
        if 2 * depth > self.link_length:
            raise MeshError(f"{self.name}: link of {self.link_length * dbu:.3f} um is shorter than twice "
                            f"the terminal depth of {depth * dbu:.3f} um, so the heads would overlap in it")
        terminal = self.mouth.moved(kdb.Vector(self.inward[0] * depth, self.inward[1] * depth))
        stretch = kdb.Region(kdb.Box(self.mouth.p1, terminal.p2)) if depth else kdb.Region()
        return kdb.Edges(terminal), stretch


# ------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------

def where(shapes, dbu):
    box = shapes.bbox()
    return f"({box.center().x * dbu:.3f}, {box.center().y * dbu:.3f}) um"


def to_dbu(length_um, dbu, what):
    units = round(length_um / dbu)
    if units < 0 or abs(units * dbu - length_um) > dbu / 100:
        raise MeshError(f"{what} {length_um} um is not a multiple of the layout unit {dbu} um")
    return units


def check_cuts(head, dbu):
    """Every cut must be one square of the size that its kit figure is for."""
    for layer, size in CUT_UM.items():
        for cut in getattr(head, layer).each():
            box = cut.bbox()
            drawn = (box.width() * dbu, box.height() * dbu)
            if not cut.is_box() or any(abs(side - size) > dbu / 2 for side in drawn):
                raise MeshError(f"{head.name}: {layer} cut of {drawn[0]:.3f} by {drawn[1]:.3f} um "
                                f"at {where(kdb.Region(cut), dbu)}, {size:.2f} um squares expected")


def trace(name, poly, regions, dbu):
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
    head = Head(name, poly, licon, li1, mcon, via, via2)
    check_cuts(head, dbu)
    return head, (li1, met1, met2)


def place_mouth(head, mouth, link, dbu):
    """Mouth of the head, which must be one whole end of the rectangular link."""
    edges = list(mouth.each())
    sides = {
        (link.left, link.bottom, link.left, link.top):     (1, 0),
        (link.right, link.bottom, link.right, link.top):   (-1, 0),
        (link.left, link.bottom, link.right, link.bottom): (0, 1),
        (link.left, link.top, link.right, link.top):       (0, -1),
    }
    span = edges[0].bbox() if len(edges) == 1 else None
    inward = sides.get((span.left, span.bottom, span.right, span.top)) if span else None
    if inward is None:
        raise MeshError(f"{head.name}: its mouth is not one whole end of the link, "
                        f"so the terminal can't be placed inside the link")
    head.mouth, head.inward = edges[0], inward
    head.link_length = link.width() if inward[0] else link.height()
    head.link_width = link.height() if inward[0] else link.width()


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
    link = next(body.each())
    if not link.is_box():
        raise MeshError(f"{path}: fuse body at {where(body, dbu)} is not a rectangle, "
                        f"so the terminals can't be placed inside the link")

    # heads beside the body
    pieces = (regions["poly"].interacting(body) - body).merged()
    found = []
    for piece in pieces.each():
        poly = kdb.Region(piece)
        mouth = (body.edges() & poly.edges()).merged()
        if not mouth.is_empty():
            found.append((poly, mouth))
    if len(found) != 2:
        raise MeshError(f"{path}: {len(found)} heads at the fuse body, two expected")

    traced = []
    for poly, mouth in found:
        head, levels = trace(f"head at {where(mouth, dbu)}", poly, regions, dbu)
        place_mouth(head, mouth, link.bbox(), dbu)
        traced.append((head, levels))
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
    """Square cells of side step (dbu) over frame, with a cell corner at corner."""

    def __init__(self, frame, corner, step):
        self.step = step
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
    """Conductances between numbered nodes, each link of one kind."""

    def __init__(self, count):
        self.count = count
        self.links = []

    def join(self, kind, first, second, conductance):
        first, second = np.atleast_1d(first), np.atleast_1d(second)
        self.links.append((kind, first, second,
                           np.broadcast_to(np.asarray(conductance, dtype=float), first.shape)))

    def solve(self, source, ground):
        """Volts at source and the power in each kind of link, with 1 A from source to ground."""
        first = np.concatenate([link[1] for link in self.links])
        second = np.concatenate([link[2] for link in self.links])
        conductance = np.concatenate([link[3] for link in self.links])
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

        # The minimum degree order of the symmetric pattern solves the
        # two-sheet grid about twice as fast as the default order.
        try:
            solved = splu(matrix, permc_spec="MMD_AT_PLUS_A", options={"SymmetricMode": True}).solve(current)
        except RuntimeError as error:
            raise MeshError(f"mesh matrix can't be factored ({error})") from error
        residual = float(np.max(np.abs(matrix @ solved - current)))
        if not residual <= SOLVER_TOLERANCE:
            raise MeshError(f"mesh solution leaves {residual:.1e} A of the 1 A unbalanced, "
                            f"more than {SOLVER_TOLERANCE:.0e} A")

        # power of each kind
        volts = np.zeros(self.count)
        volts[keep] = solved
        power = {}
        for kind, one, other, siemens in self.links:
            power[kind] = power.get(kind, 0.0) + float(np.sum(siemens * (volts[one] - volts[other]) ** 2))
        total = sum(power.values())
        if not abs(total - volts[source]) <= SOLVER_TOLERANCE * abs(volts[source]):
            raise MeshError(f"mesh power {total} W at 1 A does not match the {volts[source]} V "
                            f"at the terminal")
        return float(volts[source]), power


def terminal_links(grid, terminal, poly, poly_node, sheet, name):
    """(row, column, conductance) of the poly cells beside the terminal."""
    links = []
    for edge in terminal.each():
        if edge.dx() != 0 and edge.dy() != 0:
            raise MeshError(f"{name}: terminal edge {edge} is not along x or y")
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
            if not (poly & kdb.Region(box)).is_empty():
                sides.append(side)
        if len(sides) != 1:
            raise MeshError(f"{name}: the head does not lie on one side of its terminal")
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
        raise MeshError(f"{name}: no poly of the mesh at its terminal")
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


def sheet_shares(head, figures, step_um, dbu, depth_um=LINK_END_UM):
    """Power at 1 A in the poly and li1 sheets and the licon and mcon cuts, in ohm."""
    step = to_dbu(step_um, dbu, "grid step")
    if step < 1:
        raise MeshError(f"grid step {step_um} um is not a multiple of the layout unit {dbu} um")
    depth = to_dbu(depth_um, dbu, "terminal depth")
    terminal, stretch = head.end(depth, dbu)
    poly = (head.poly + stretch).merged()
    grid = Grid((poly + head.li1).bbox(), terminal.bbox().p1, step)
    poly_cover = grid.cover(poly)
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
    source = poly_node.sum() + li1_node.sum()
    metal1 = source + 1
    network = Network(metal1 + 1)

    # sheets
    for kind, node, number in (("poly", poly_node, poly_number), ("li1", li1_node, li1_number)):
        across = node[:, :-1] & node[:, 1:]
        network.join(kind, number[:, :-1][across], number[:, 1:][across], 1 / figures[kind])
        upward = node[:-1, :] & node[1:, :]
        network.join(kind, number[:-1, :][upward], number[1:, :][upward], 1 / figures[kind])

    for row, column, conductance in terminal_links(grid, terminal, poly, poly_node, figures["poly"], head.name):
        network.join("poly", source, poly_number[row, column], conductance)

    # contacts
    for cut in head.licon.each():
        rows, columns, share = cut_cells(grid, cut, poly_node & li1_node, head.name, "licon", dbu)
        network.join("licon", poly_number[rows, columns], li1_number[rows, columns], share / figures["licon"])
    for cut in head.mcon.each():
        rows, columns, share = cut_cells(grid, cut, li1_node, head.name, "mcon", dbu)
        network.join("mcon", li1_number[rows, columns], np.full(rows.size, metal1), share / figures["mcon"])

    _, power = network.solve(source, metal1)
    power["poly"] -= figures["poly"] * depth / head.link_width
    return {kind: power.get(kind, 0.0) for kind in ("poly", "li1", "licon", "mcon")}


def stack_shares(head, figures):
    """Via and via2 cuts of the head, each kind in parallel."""
    return {"via": figures["via"] / head.via.count(),
            "via2": figures["via2"] / head.via2.count() if head.via2.count() else 0.0}


def head_shares(head, figures, step_um, dbu, depth_um=LINK_END_UM):
    """Share of each element in the head at 1 A, in ohm, which add up to the head."""
    shares = {**sheet_shares(head, figures, step_um, dbu, depth_um), **stack_shares(head, figures)}
    ohms = sum(shares.values())
    if not math.isfinite(ohms) or ohms <= 0:
        raise MeshError(f"{head.name}: mesh solution {ohms} ohm is not a resistance")
    return shares


def change(fine, coarse):
    """Relative change of a head from the grid step to twice the step."""
    return abs(coarse - fine) / fine


@dataclass
class HeadResult:
    name: str
    cuts: dict
    shares: dict
    coarse: float
    head: Head = field(default=None, repr=False)

    @property
    def fine(self):
        return sum(self.shares.values())

    @property
    def change(self):
        return change(self.fine, self.coarse)


def measure(head, figures, step_um, dbu):
    """Shares of the head at the step, and its figure at twice the step."""
    shares = head_shares(head, figures, step_um, dbu)
    coarse = sum(head_shares(head, figures, 2 * step_um, dbu).values())
    return HeadResult(head.name, head.cuts(), shares, coarse, head)


def head_results(path, figures, step_um=STEP_UM):
    dbu, *found = find_heads(path)
    return [measure(head, figures, step_um, dbu) for head in found]


# ------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------

def kit_figures(res="typical"):
    try:
        figures = kit_resistances(res)
    except (SizeError, kit.KitError) as error:
        raise MeshError(f"kit figures: {error}") from error
    missing = [name for name in FIGURES.values() if name not in figures]
    if missing:
        raise MeshError(f"kit has no figure {missing[0]} at res {res}")
    return {element: figures[name] for element, name in FIGURES.items()}


def temperature_factors(temp, kit_name=kit.KIT):
    """Resistance of each element at temp over that at TNOM."""
    try:
        path = kit.combined_dir(kit_name) / "continuous" / "models_resistors.spice"
        found = dict(kit_parameters(path, KIT_COEFFICIENT))
    except (SizeError, kit.KitError) as error:
        raise MeshError(f"kit coefficients: {error}") from error
    delta = temp - TNOM
    factors = {}
    for element, names in COEFFICIENTS.items():
        missing = [name for name in names if name not in found]
        if missing:
            raise MeshError(f"{path}: no temperature coefficient {missing[0]}")
        try:
            first, second = (float(found[name]) for name in names)
        except ValueError as error:
            raise MeshError(f"{path}: unreadable temperature coefficient of {element} ({error})") from error
        factors[element] = 1 + first * delta + second * delta ** 2
    return factors


def corner_figures(res, temp):
    """Each sheet and cut of the kit at a resistor corner and temperature."""
    figures = kit_figures(res)
    factors = temperature_factors(temp)
    return {element: figures[element] * factors[element] for element in FIGURES}


def corner_ohms(shares, res, temp):
    """One head at a resistor corner and temperature, each share scaled by its own element."""
    nominal = kit_figures()
    corner = corner_figures(res, temp)
    return sum(share * corner[element] / nominal[element] for element, share in shares.items())


def poly_only_ohms(ohms, res, temp):
    """A head scaled by the poly sheet and its temperature alone."""
    return ohms * corner_figures(res, temp)["poly"] / kit_figures()["poly"]


@dataclass
class CornerRow:
    name: str
    res: str
    temp: float
    weighted: float
    solved: float
    poly_only: float

    @property
    def over(self):
        return (self.weighted - self.solved) / self.solved


def corner_rows(results, step_um, dbu):
    rows = []
    for res, temp in CORNERS:
        figures = corner_figures(res, temp)
        for result in results:
            solved = sum(head_shares(result.head, figures, step_um, dbu).values())
            rows.append(CornerRow(result.name, res, temp, corner_ohms(result.shares, res, temp), solved,
                                  poly_only_ohms(result.fine, res, temp)))
    return rows


def corner_failures(rows):
    failed = []
    for row in rows:
        at = f"{row.name} at res {row.res}, {row.temp:.0f} C"
        if row.weighted < row.solved * (1 - SOLVER_TOLERANCE):
            failed.append(f"{at}: weighted shares {row.weighted:.4f} ohm below the solve "
                          f"{row.solved:.4f} ohm, which they must bound")
        elif abs(row.over) > CORNER_LIMIT:
            failed.append(f"{at}: weighted shares {row.weighted:.2f} ohm {100 * row.over:+.2f} % off "
                          f"the solve {row.solved:.2f} ohm, more than {100 * CORNER_LIMIT:.0f} %")
    return failed


# ------------------------------------------------------------------
# Link end
# ------------------------------------------------------------------

@dataclass
class LinkEnd:
    name: str
    mouth: float
    correction: float
    deeper: float

    @property
    def spread(self):
        return abs(self.deeper - self.correction) / (self.mouth + self.correction)


def link_ends(results, figures, step_um, dbu):
    """Each head with the terminal at the mouth, and the correction at LINK_END_UM and twice it."""
    ends = []
    for result in results:
        mouth = sum(head_shares(result.head, figures, step_um, dbu, 0.0).values())
        deeper = sum(head_shares(result.head, figures, step_um, dbu, 2 * LINK_END_UM).values())
        ends.append(LinkEnd(result.name, mouth, result.fine - mouth, deeper - mouth))
    return ends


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


def print_heads(results, step_um):
    print(f"{'head':10} {'licon':>5} {'mcon':>5} {'via':>5} {'via2':>5} "
          f"{step_um:>8.3f} um {2 * step_um:>8.3f} um {'change':>7}")
    for result in results:
        counts = " ".join(f"{result.cuts[layer]:5d}" for layer in CUT_UM)
        print(f"{result.name:10} {counts} {result.fine:8.2f} ohm {result.coarse:8.2f} ohm "
              f"{100 * result.change:6.2f} %")


def convergence_failures(results, step_um):
    return [f"{result.name}: {100 * result.change:.2f} % from {step_um:.3f} to {2 * step_um:.3f} um, "
            f"more than {100 * CONVERGENCE:.0f} %" for result in results if result.change > CONVERGENCE]


def report(args):
    figures = kit_figures()
    extracted = extracted_heads(args.extracted) if args.extracted else None
    dbu, *found = find_heads(args.layout)
    for head in found:
        head.end(to_dbu(2 * LINK_END_UM, dbu, "terminal depth"), dbu)
    results = [measure(head, figures, args.step, dbu) for head in found]

    print(f"mesh of {args.layout}, nominal sheets poly {figures['poly']} and li1 {figures['li1']} ohm/sq, "
          f"terminal {LINK_END_UM:.2f} um inside the link")
    print_heads(results, args.step)
    fine = sum(result.fine for result in results)
    coarse = sum(result.coarse for result in results)
    print(f"{'both heads':10} {'':23} {fine:8.2f} ohm {coarse:8.2f} ohm {100 * change(fine, coarse):6.2f} %")
    top = max(results, key=lambda result: result.fine)
    if results[0].fine == results[1].fine:
        print(f"larger head    neither, both {top.fine:.2f} ohm")
    else:
        print(f"larger head    {top.name}, {top.fine:.2f} ohm")
    print(f"{args.step:.3f} um over {2 * args.step:.3f} um, less one: "
          + ", ".join(f"{result.name} {100 * (result.fine / result.coarse - 1):+.3f} %" for result in results))

    # link end
    ends = link_ends(results, figures, args.step, dbu)
    print()
    print(f"link end at {args.step:.3f} um, less the plain link behind the terminal")
    print(f"{'head':10} {'at mouth':>12} {f'{LINK_END_UM:.2f} um':>12} {f'{2 * LINK_END_UM:.2f} um':>12} "
          f"{'apart':>9}")
    for end in ends:
        print(f"{end.name:10} {end.mouth:8.2f} ohm {end.correction:+8.3f} ohm {end.deeper:+8.3f} ohm "
              f"{100 * end.spread:7.3f} %")

    # split
    print()
    print(f"shares at {args.step:.3f} um, ohm at 1 A")
    print(f"{'head':10} " + " ".join(f"{element:>7}" for element in FIGURES) + f" {'sum':>7}")
    for result in results:
        print(f"{result.name:10} " + " ".join(f"{share:7.3f}" for share in result.shares.values())
              + f" {result.fine:7.3f}")
    print()
    print("[program.heads]")
    if extracted:
        print(f"extracted = {{ cathode = {extracted['cathode']:.2f}, anode = {extracted['anode']:.2f} }}")
    for result in results:
        shares = ", ".join(f"{element} = {share:.3f}" for element, share in result.shares.items())
        print(f"{result.name:9} = {{ {shares} }}")

    # corners
    rows = corner_rows(results, args.step, dbu)
    print()
    print(f"corners at {args.step:.3f} um, shares scaled by element against a solve at the corner's figures")
    print(f"{'corner':16} {'head':10} {'weighted':>12} {'solved':>12} {'poly only':>12} {'weighted':>9}")
    for row in rows:
        print(f"res {row.res:5} {row.temp:3.0f} C  {row.name:10} {row.weighted:8.2f} ohm {row.solved:8.2f} ohm "
              f"{row.poly_only:8.2f} ohm {100 * row.over:+7.3f} %")

    if extracted:
        print()
        print(f"{'head':10} {'mesh':>12} {'extracted':>12}  larger")
        lines = [(result.name, result.fine, extracted[result.name]) for result in results]
        lines.append(("both heads", fine, sum(extracted.values())))
        for name, mesh, extraction in lines:
            print(f"{name:10} {mesh:8.2f} ohm {extraction:8.2f} ohm  {larger(mesh, extraction)}")

    failed = convergence_failures(results, args.step)
    failed += [f"{end.name}: link end corrections {end.correction:.3f} and {end.deeper:.3f} ohm at "
               f"{LINK_END_UM:.2f} and {2 * LINK_END_UM:.2f} um differ by {100 * end.spread:.2f} % of the head, "
               f"more than {100 * LINK_END_LIMIT:.1f} %" for end in ends if end.spread > LINK_END_LIMIT]
    failed += corner_failures(rows)
    for line in failed:
        print(f"MESH FAIL {line}")
    return not failed



# ------------------------------------------------------------------
# Check of the sizing inputs
# ------------------------------------------------------------------

def share_value(value):
    return (isinstance(value, (int, float)) and not isinstance(value, bool)
            and math.isfinite(value) and value >= 0)


def inputs_heads(path):
    """Each head of [program.heads] in the sizing inputs, as the sum of its shares."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeshError(f"{path}: {error.strerror}") from error
    try:
        program = tomllib.loads(text).get("program")
    except tomllib.TOMLDecodeError as error:
        raise MeshError(f"{path}: unreadable TOML ({error})") from error
    table = program.get("heads") if isinstance(program, dict) else None
    if not isinstance(table, dict):
        raise MeshError(f"{path}: no table [program.heads]")
    unknown = sorted(set(table) - {"extracted", *NETS})
    if unknown:
        raise MeshError(f"{path}: program.heads has an unknown entry {unknown[0]}")
    figures = {}
    for name in NETS:
        shares = table.get(name)
        if not isinstance(shares, dict) or sorted(shares) != sorted(FIGURES):
            raise MeshError(f"{path}: program.heads.{name} needs exactly the shares {', '.join(FIGURES)}")
        bad = [element for element, value in shares.items() if not share_value(value)]
        if bad:
            raise MeshError(f"{path}: program.heads.{name}.{bad[0]} = {shares[bad[0]]!r} "
                            f"is not a finite share of at least 0 ohm")
        figures[name] = sum(shares.values())
        if not figures[name] > 0:
            raise MeshError(f"{path}: program.heads.{name} adds up to no resistance")
    return figures


def check(args):
    figures = kit_figures()
    expected = inputs_heads(args.check)
    dbu, *found = find_heads(args.layout)
    results = [measure(head, figures, CHECK_STEP_UM, dbu) for head in found]

    print(f"mesh of {args.layout} against [program.heads] of {args.check}, "
          f"terminal {LINK_END_UM:.2f} um inside the link")
    print_heads(results, CHECK_STEP_UM)
    print(f"{'head':10} {f'{STEP_UM:.3f} um':>12} {'inputs':>12} {'differ':>8}")
    failed = convergence_failures(results, CHECK_STEP_UM)
    for result in results:
        estimate = result.fine * (1 + STEP_OFFSET)
        inputs = expected[result.name]
        differ = (estimate - inputs) / inputs
        print(f"{result.name:10} {estimate:8.2f} ohm {inputs:8.2f} ohm {100 * differ:+7.2f} %")
        if not abs(differ) <= HEADS_LIMIT:
            failed.append(f"{result.name}: mesh {estimate:.2f} ohm is {100 * differ:+.2f} % off the inputs "
                          f"{inputs:.2f} ohm, more than {100 * HEADS_LIMIT:.0f} %")
    for line in failed:
        print(f"MESH FAIL {line}")
    return not failed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="wakes.mesh",
                                     description="Fuse head resistance from a 2-D mesh of the bit cell layout.")
    parser.add_argument("layout", help="GDS of efuse_bit")
    parser.add_argument("--step", type=float, help=f"grid step in um, {STEP_UM} unless given")
    parser.add_argument("--extracted", help="efuse_bit extracted with parasitics rc, for its head figures")
    parser.add_argument("--check", metavar="INPUTS",
                        help=f"compare the heads at {CHECK_STEP_UM} um with [program.heads] of the sizing inputs")
    args = parser.parse_args(argv)
    if args.check and (args.step is not None or args.extracted):
        parser.error("--check takes neither --step nor --extracted")
    if args.step is None:
        args.step = STEP_UM
    try:
        passed = check(args) if args.check else report(args)
    except MeshError as error:
        print(f"MESH FAIL {error}")
        return 1
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
