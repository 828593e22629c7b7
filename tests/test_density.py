# ------------------------------------------------------------------
# test_density.py
# Cases for the current-density check of the program path
# ------------------------------------------------------------------

import shutil
from pathlib import Path

import klayout.db as kdb
import pytest

from gds_tools import Drawing
from wakes import density, fuse_well, mesh, size, sizes

ROOT   = Path(__file__).resolve().parent.parent
BUILT  = ROOT / "build" / "layout"
LUT    = ROOT / "build" / "lut"
SIZES  = ROOT / "design" / "otp16_sizes.toml"
LIMITS = ROOT / "signoff" / "otp16.limits.toml"

# LEF figures in mA/um and mA per cut, written out again so that a change
# of the module's own table shows
MET1 = 2.8
MET2 = 2.8
MET3 = 6.8
MET4 = 6.8
MCON = 0.36
VIA  = 0.29
VIA2 = 0.48
VIA3 = 0.48

# lower edge of each via group on the FN strip, in um
FN_VIAS = {"top": (1.2,), "bottom": (9.0,), "middle": (1.2, 9.0)}

# longest run of the FN strip to a via, in um of its 10 um
FN_RUN = {
    "top":    11.0 - (1.2 + 5 * 0.32 + 0.15),
    "bottom": 9.0 - 1.0,
    "middle": (9.0 - (1.2 + 5 * 0.32 + 0.15)) / 2,
}


def pin(cell, text, layer, x0, y0, x1, y1):
    index = cell.layout.layer(fuse_well.LAYERS[layer][0], density.PIN_DATATYPE)
    cell.top.shapes(index).insert(kdb.DBox(x0, y0, x1, y1))
    cell.label(text, layer, (x0 + x1) / 2, (y0 + y1) / 2)


def needs_built(name):
    path = BUILT / f"{name}.gds"
    if not path.is_file():
        pytest.fail(f"no {path}; run `make` first")
    return path


def needs_tables():
    if not (LUT / "ss_125C.npz").exists():
        pytest.fail("build/lut has no tables; run `make` first")


# ------------------------------------------------------------------
# Bit cell
# ------------------------------------------------------------------

def bit(plates=((3.7, 9.5),), sl_width=3.3, anode_via2=True, fn_vias=FN_VIAS["top"]):
    """A bit cell of three MN1 strips (VSS, FN, VSS) and two heads."""
    cell = Drawing(dbu=0.005)
    cell.top.name = "efuse_bit"

    # fuse and heads
    cell.rect("poly", 10.0, 5.6, 11.65, 6.4)
    cell.rect("polyres", 10.0, 5.6, 11.65, 6.4)
    cell.rect("poly", 7.0, 4.0, 10.0, 8.0)
    cell.rect("poly", 11.65, 4.0, 14.65, 8.0)
    for x0 in (7.2, 12.2):
        cell.cuts("licon", x0, 4.2, 5, 6, 0.17, 0.36)
        cell.rect("li1", x0 - 0.1, 4.0, x0 + 1.9, 6.4)
        cell.cuts("mcon", x0, 4.2, 5, 6, 0.17, 0.36)
        cell.rect("met1", x0 - 0.1, 4.0, x0 + 1.9, 6.4)
        cell.cuts("via", x0, 4.2, 5, 6, 0.15, 0.32)
    cell.rect("met2", 12.0, 4.0, 14.0, 6.4)
    if anode_via2:
        cell.cuts("via2", 12.2, 4.2, 4, 5, 0.2, 0.4)

    # columns and FN
    cell.rect("met3", 12.0, 0.0, 12.0 + sl_width, 12.0)
    cell.label("SL", "met3", 13.0, 11.5)
    cell.rect("met3", 0.0, 0.0, 3.3, 12.0)
    cell.label("VSS", "met3", 1.0, 11.5)
    cell.rect("met2", 0.0, 0.2, 9.5, 3.4)
    cell.rect("met2", 5.0, 0.2, 9.5, 11.8)
    cell.label("FN", "met2", 8.0, 1.0)
    for x0, x1 in plates:
        cell.rect("met3", x0, 0.2, x1, 11.8)
    cell.cuts("via2", 5.2, 0.4, 4, 20, 0.2, 0.4)

    # FN band over the upper vias of the FN strip
    if max(fn_vias) > 3.4:
        cell.rect("met2", 1.4, 8.8, 5.2, 11.0)

    # VSS band under the column
    cell.rect("met2", 0.0, 3.7, 4.5, 6.0)
    cell.cuts("via2", 0.2, 4.0, 2, 4, 0.2, 0.4)

    # strips
    for index, x in enumerate((0.6, 1.6, 2.6)):
        cell.rect("met1", x, 1.0, x + 0.58, 11.0)
        for y0 in (fn_vias if index % 2 else (4.0,)):
            cell.cuts("via", x + 0.05, y0, 2, 6, 0.15, 0.32)
    return cell


def found(tmp_path, cell, current=20.0, cells=None):
    path = cell.write(tmp_path / f"{cell.top.name}.gds")
    return {segment.name: segment for segment in density.layout_segments(path, current, cells)[1]}


def test_segments_by_hand(tmp_path):
    segments = found(tmp_path, bit())
    assert segments["SL column"].capacity_ma == pytest.approx(3.3 * MET3)
    assert segments["anode head via2"].measure == 20
    assert segments["anode head via"].capacity_ma == pytest.approx(30 * VIA)
    assert segments["cathode head mcon"].capacity_ma == pytest.approx(30 * MCON)
    assert segments["FN bands at the plate edge"].measure == pytest.approx(3.2)
    assert segments["FN bands at the plate edge"].current_ma == pytest.approx(20.0)
    assert segments["VSS bands at the column edge"].measure == pytest.approx(2.3)
    assert segments["VSS bands at the column edge"].current_ma == pytest.approx(0.0)

    # The FN strip takes two fingers, and its longest run to a via is from
    # the far end, 11.0 - (1.2 + 5 * 0.32 + 0.15) = 8.05 um of 10 um.
    strip = segments["MN1 strip 1 (FN) met1"]
    assert strip.current_ma == pytest.approx(20.0 * 8.05 / 10.0)
    assert segments["MN1 strip 1 (FN) via"].measure == 12
    assert segments["MN1 strip 0 (VSS) via"].current_ma == pytest.approx(10.0)
    assert "SL column via3" not in segments


@pytest.mark.parametrize("place", ["top", "bottom", "middle"])
def test_longest_run_wherever_it_lies(tmp_path, place):
    segments = found(tmp_path, bit(fn_vias=FN_VIAS[place]))
    strip = segments["MN1 strip 1 (FN) met1"]
    assert strip.current_ma == pytest.approx(20.0 * FN_RUN[place] / 10.0)


def test_cut_off_the_head_stack_is_not_counted(tmp_path):
    # via2 from a met2 island of its own to SL, inside the anode's outline
    cell = bit()
    cell.rect("met2", 13.7, 6.8, 14.4, 7.6)
    cell.rect("via2", 13.9, 7.0, 14.1, 7.2)
    assert found(tmp_path, cell)["anode head via2"].measure == 20


# segment, layer, allowed current from the LEF figures above, share of the program current
FIGURES = [
    ("MN1 strip 1 (FN) met1",      "met1", 0.58 * MET1, FN_RUN["top"] / 10.0),
    ("FN bands at the plate edge", "met2", 3.2 * MET2,  1.0),
    ("SL column",                  "met3", 3.3 * MET3,  1.0),
    ("cathode head mcon",          "mcon", 30 * MCON,   1.0),
    ("MN1 strip 1 (FN) via",       "via",  12 * VIA,    1.0),
    ("VSS via2 to the column",     "via2", 8 * VIA2,    1.0),
]


@pytest.mark.parametrize("name, layer, allowed, share", FIGURES, ids=[figure[1] for figure in FIGURES])
@pytest.mark.parametrize("offset", [-0.01, 0.01], ids=["inside", "past"])
def test_just_past_and_inside_each_figure(tmp_path, name, layer, allowed, share, offset):
    segment = found(tmp_path, bit(), (allowed + offset) / share)[name]
    assert segment.layer == layer
    assert segment.capacity_ma == pytest.approx(allowed)
    assert segment.current_ma == pytest.approx(allowed + offset)
    assert segment.short == (offset > 0)


def test_plate_is_the_larger_shape_in_either_order(tmp_path):
    for plates in (((3.7, 9.5), (9.8, 10.0)), ((9.8, 10.0), (3.7, 9.5))):
        segments = found(tmp_path, bit(plates=plates))
        assert segments["FN plate"].measure == pytest.approx(11.6)


def test_main_reports_a_shortfall(tmp_path, capsys):
    path = bit(sl_width=2.4).write(tmp_path / "bit.gds")
    assert density.main([path, "--current-ma", "20"]) == 1
    out = capsys.readouterr().out
    assert "SL column" in out and "short" in out
    fails = [line for line in out.splitlines() if "FAIL" in line]
    assert len(fails) == 1 and fails[0].startswith("DENSITY FAIL efuse_bit: ")
    assert "(SL column, " in fails[0]


@pytest.mark.parametrize("change, message", [
    ("no_via2", "neither head reaches met3"),
    ("no_label", "no SL label on met3"),
    ("no_body", "0 fuse bodies"),
])
def test_broken_cells_fail(tmp_path, change, message):
    cell = bit(anode_via2=change != "no_via2")
    if change == "no_label":
        cell.clear_labels("met3")
    if change == "no_body":
        cell.clear("polyres")
    with pytest.raises(density.DensityError, match=message):
        found(tmp_path, cell)


def test_missing_and_garbled_layout_fail(tmp_path, capsys):
    assert density.main([str(tmp_path / "none.gds"), "--current-ma", "20"]) == 1
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02garbage")
    assert density.main([str(garbled), "--current-ma", "20"]) == 1
    assert capsys.readouterr().out.count("DENSITY FAIL") == 2
    with pytest.raises(density.DensityError, match="must be positive"):
        found(tmp_path, bit(), 0.0)


def test_unknown_top_cell_fails(tmp_path):
    cell = bit()
    cell.top.name = "probe"
    with pytest.raises(density.DensityError, match="top cell probe, not efuse_bit or sl_driver"):
        found(tmp_path, cell)


@pytest.mark.parametrize("cells", [{"efuse_bit": {}}, {"wl_driver": {}}], ids=["no_device", "no_cell"])
def test_sizes_without_the_device_fail(tmp_path, cells):
    with pytest.raises(density.DensityError, match="no mn1 of efuse_bit in the sizes"):
        found(tmp_path, bit(), cells=cells)


def test_given_current_with_garbled_sizes_fails(tmp_path, capsys):
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[efuse_bit\n")
    path = bit().write(tmp_path / "bit.gds")
    assert density.main([path, "--current-ma", "20", "--sizes", str(garbled)]) == 1
    assert capsys.readouterr().out.startswith("DENSITY FAIL ")


# ------------------------------------------------------------------
# met4 over a met3 rail
# ------------------------------------------------------------------

def with_met4(cell, x0=12.0, x1=15.3, y0=0.0, y1=12.0, via3=True):
    """met4 over the SL column of the bit, with 30 via3 in the column when asked."""
    cell.rect("met4", x0, y0, x1, y1)
    if via3:
        cell.cuts("via3", 12.3, 8.4, 6, 5, 0.2, 0.4)
    return cell


def test_met4_joined_by_via3_adds_to_the_rail(tmp_path):
    segments = found(tmp_path, with_met4(bit()))
    column = segments["SL column"]
    assert column.parts == (("met3", pytest.approx(3.3)), ("met4", pytest.approx(3.3)))
    assert column.layer == "met3+met4"
    assert column.capacity_ma == pytest.approx(3.3 * MET3 + 3.3 * MET4)
    via3 = segments["SL column via3"]
    assert via3.measure == 30
    assert via3.current_ma == pytest.approx(10.0)
    assert "VSS column via3" not in segments


def test_met4_without_via3_leaves_the_rail_unchanged(tmp_path):
    plain = found(tmp_path, bit())
    unjoined = found(tmp_path, with_met4(bit(), via3=False))
    assert unjoined["SL column"].parts == plain["SL column"].parts
    assert "SL column via3" not in unjoined


# met4 over part of the column leaves a stretch on met3 alone, at either end
@pytest.mark.parametrize("y0, y1", [(0.0, 9.0), (6.0, 12.0)], ids=["lower", "upper"])
def test_rail_is_least_where_met4_stops(tmp_path, y0, y1):
    cell = bit()
    cell.rect("met4", 12.0, y0, 15.3, y1)
    cell.cuts("via3", 12.3, 6.4, 6, 5, 0.2, 0.4)
    column = found(tmp_path, cell)["SL column"]
    assert column.capacity_ma == pytest.approx(3.3 * MET3)


# met4 narrower at one end than the other, in both orders
@pytest.mark.parametrize("narrow", ["lower", "upper"])
def test_rail_is_least_where_met4_narrows(tmp_path, narrow):
    cell = with_met4(bit())
    cell.rect("met3", 15.3, 0.0, 16.3, 12.0)
    if narrow == "lower":
        cell.rect("met4", 15.3, 6.0, 16.3, 12.0)
    else:
        cell.rect("met4", 15.3, 0.0, 16.3, 6.0)
    column = found(tmp_path, cell)["SL column"]
    assert column.parts == (("met3", pytest.approx(4.3)), ("met4", pytest.approx(3.3)))


VIA3_FIGURES = [
    ("SL column",      (3.3 * MET3 + 3.3 * MET4), 1.0),
    ("SL column via3", 30 * VIA3,                  0.5),
]


@pytest.mark.parametrize("name, allowed, share", VIA3_FIGURES, ids=["met3+met4", "via3"])
@pytest.mark.parametrize("offset", [-0.01, 0.01], ids=["inside", "past"])
def test_just_past_and_inside_the_met4_figures(tmp_path, name, allowed, share, offset):
    segment = found(tmp_path, with_met4(bit()), (allowed + offset) / share)[name]
    assert segment.capacity_ma == pytest.approx(allowed)
    assert segment.short == (offset > 0)


# ------------------------------------------------------------------
# Source-line driver
# ------------------------------------------------------------------

PITCH    = 0.8
STRIP_W  = 0.3
STRIP_X  = 4.0
ROW_Y    = (6.0, 17.0)
ROW_H    = 6.0
CELL_TOP = 28.0

# cuts down each strip: first offset, count, size and pitch, in um
MCON_CUTS = (0.2, 10, 0.17, 0.55)
VIA_CUTS  = (0.1, 12, 0.15, 0.48)
VIA2_CUTS = {"down": (0.2, 8, 0.2, 0.6), "up": (0.7, 8, 0.2, 0.6)}

# longest run of a strip to its nearest via and via2, in um of its 6 um
MET1_RUN = ROW_H - (0.1 + 11 * 0.48 + 0.15)
MET2_RUN = ROW_H - (0.2 + 7 * 0.6 + 0.2)


class Driver(Drawing):
    """Two rows of MP strips, with the buses, straps and pins of sl_driver."""

    def __init__(self, rows=(4, 3), bus=3.6, tooth=0.38, vdd_strap=3.0, skip=()):
        super().__init__(dbu=0.005)
        self.top.name = "sl_driver"
        self.rows, self.bus, self.tooth, self.skip = rows, bus, tooth, skip
        self.right = STRIP_X + max(rows) * PITCH + STRIP_W
        self.sl_x = (self.right + 1.0, self.right + 4.6)
        self.vss_x = (self.right + 5.6, self.right + 9.2)
        self.rect("nwell", STRIP_X - 0.5, ROW_Y[0] - 1.0, self.right + 0.5, ROW_Y[1] + ROW_H + 1.0)

        # straps and pins
        self.rect("met3", 0.0, 0.0, vdd_strap, CELL_TOP - 1.0)
        pin(self, "VDD", "met3", 0.0, 0.0, vdd_strap, 1.0)
        self.rect("met3", self.sl_x[0], 12.4, self.sl_x[1], CELL_TOP)
        pin(self, "SL", "met3", self.sl_x[0], CELL_TOP - 1.0, self.sl_x[1], CELL_TOP)
        self.rect("met3", self.vss_x[0], 0.0, self.vss_x[1], CELL_TOP)
        pin(self, "VSS", "met3", self.vss_x[0], 0.0, self.vss_x[1], CELL_TOP)

        # buses, VDD below the first row and above the second
        self.rect("met3", 0.0, 5.6 - bus, self.right + 0.2, 5.6)
        self.rect("met3", STRIP_X - 0.2, 12.4, self.sl_x[1], 12.4 + bus)
        self.rect("met3", 0.0, 23.4, self.right + 0.2, 23.4 + bus)

        for row, fingers in enumerate(rows):
            for index in range(fingers + 1):
                if (row, index) not in skip:
                    self.strip(row, index)

    def strip(self, row, index):
        x = STRIP_X + index * PITCH
        centre = x + STRIP_W / 2
        y0 = ROW_Y[row]
        y1 = y0 + ROW_H
        for layer in ("li1", "met1", "met2"):
            self.rect(layer, x, y0, x + STRIP_W, y1)
        for layer, (first, count, side, step) in (("mcon", MCON_CUTS), ("via", VIA_CUTS)):
            self.cuts(layer, centre - side / 2, y0 + first, 1, count, side, step)

        # Odd strips are SL, which lies between the rows.
        rises = (index % 2 == 1) == (row == 0)
        first, count, side, step = VIA2_CUTS["up" if rises else "down"]
        self.cuts("via2", centre - side / 2, y0 + first, 1, count, side, step)
        if rises:
            end = 12.4 if row == 0 else 23.4
            self.rect("met3", centre - self.tooth / 2, y0 + 0.5, centre + self.tooth / 2, end)
        else:
            end = 5.6 if row == 0 else 12.4 + self.bus
            self.rect("met3", centre - self.tooth / 2, end, centre + self.tooth / 2, y1 - 0.5)


def driven(tmp_path, cell, current=7.0, cells=None):
    return found(tmp_path, cell, current, cells)


def test_driver_by_hand(tmp_path):
    segments = driven(tmp_path, Driver())
    assert segments["VDD strap and pin"].parts == (("met3", pytest.approx(3.0)),)
    assert segments["SL strap and pin"].parts == (("met3", pytest.approx(3.6)),)
    assert segments["VSS strap"].current_ma == pytest.approx(7.0)

    # 7 fingers at 1 mA: row 1 holds strips of 1, 2, 2, 2 and 1 fingers,
    # row 2 strips of 1, 2, 2 and 1.
    assert segments["VDD bus, row 1"].current_ma == pytest.approx(4.0)
    assert segments["SL bus, rows 1 and 2"].current_ma == pytest.approx(7.0)
    assert segments["VDD bus, row 2"].current_ma == pytest.approx(3.0)
    assert segments["SL bus, rows 1 and 2"].parts == (("met3", pytest.approx(3.6)),)
    assert segments["MP row 1 strip 0 (VDD) tooth"].current_ma == pytest.approx(1.0)
    assert segments["MP row 2 strip 1 (SL) tooth"].parts == (("met3", pytest.approx(0.38)),)
    assert segments["MP row 2 strip 1 (SL) tooth"].current_ma == pytest.approx(2.0)
    assert segments["MP row 1 strip 2 (VDD) mcon"].measure == 10
    assert segments["MP row 1 strip 2 (VDD) via"].measure == 12
    assert segments["MP row 1 strip 2 (VDD) via2"].measure == 8
    assert segments["MP row 1 strip 2 (VDD) met1"].current_ma == pytest.approx(2.0 * MET1_RUN / ROW_H)
    assert segments["MP row 1 strip 2 (VDD) met2"].current_ma == pytest.approx(2.0 * MET2_RUN / ROW_H)
    assert len([name for name in segments if name.startswith("MP row")]) == 9 * 6


def test_driver_fingers_are_read_from_the_layout(tmp_path):
    segments = driven(tmp_path, Driver(rows=(5, 5)), current=10.0)
    assert segments["SL bus, rows 1 and 2"].current_ma == pytest.approx(10.0)
    assert segments["MP row 1 strip 1 (SL) via"].current_ma == pytest.approx(2.0)


# drawn fingers: 2 of MN1 in the bit, 7 of MP in the driver
@pytest.mark.parametrize("cell, device, drawn", [("efuse_bit", "mn1", 2), ("sl_driver", "mp", 7)])
@pytest.mark.parametrize("offset", [-1, 0, 1], ids=["fewer", "equal", "more"])
def test_fingers_must_be_those_of_the_sizes(tmp_path, cell, device, drawn, offset):
    cells = {cell: {device: {"fingers": drawn + offset}}}
    layout = bit() if cell == "efuse_bit" else Driver()
    if offset:
        message = f"{drawn} {device.upper()} fingers drawn, {drawn + offset} in the sizes"
        with pytest.raises(density.DensityError, match=message):
            found(tmp_path, layout, cells=cells)
    else:
        assert found(tmp_path, layout, cells=cells)


# segment, allowed current from the LEF figures above, share of 7 mA in 7 fingers
DRIVER_FIGURES = [
    ("VDD strap and pin",             3.0 * MET3,  1.0),
    ("VDD bus, row 1",                3.6 * MET3,  4 / 7),
    ("MP row 1 strip 2 (VDD) tooth",  0.38 * MET3, 2 / 7),
    ("MP row 1 strip 2 (VDD) mcon",   10 * MCON,   2 / 7),
    ("MP row 1 strip 2 (VDD) via",    12 * VIA,    2 / 7),
    ("MP row 1 strip 2 (VDD) via2",   8 * VIA2,    2 / 7),
    ("MP row 1 strip 2 (VDD) met1",   STRIP_W * MET1, 2 / 7 * MET1_RUN / ROW_H),
    ("MP row 1 strip 2 (VDD) met2",   STRIP_W * MET2, 2 / 7 * MET2_RUN / ROW_H),
]


@pytest.mark.parametrize("name, allowed, share", DRIVER_FIGURES,
                         ids=["strap", "bus", "tooth", "mcon", "via", "via2", "met1", "met2"])
@pytest.mark.parametrize("offset", [-0.01, 0.01], ids=["inside", "past"])
def test_just_past_and_inside_each_driver_figure(tmp_path, name, allowed, share, offset):
    segment = driven(tmp_path, Driver(), (allowed + offset) / share)[name]
    assert segment.capacity_ma == pytest.approx(allowed)
    assert segment.current_ma == pytest.approx(allowed + offset)
    assert segment.short == (offset > 0)


def notch(cell, layer, box):
    """Takes box, in um, out of the drawn layer."""
    dbu = cell.layout.dbu
    left = kdb.Region(cell.shapes(layer)) - kdb.Region(kdb.DBox(*box).to_itype(dbu))
    cell.clear(layer)
    cell.shapes(layer).insert(left)


# a narrower stretch of each wire, at either end of its run
@pytest.mark.parametrize("name, box, least", [
    ("VDD strap and pin",            (2.0, 1.0, 3.0, 2.0),     2.0),
    ("VDD strap and pin",            (2.0, 25.0, 3.0, 26.0),   2.0),
    ("VDD bus, row 1",               (3.2, 2.0, 3.5, 3.0),     2.6),
    ("VDD bus, row 1",               (6.9, 2.0, 7.1, 3.0),     2.6),
    ("MP row 1 strip 2 (VDD) tooth", (5.74, 6.1, 5.84, 6.5),   0.28),
    ("MP row 1 strip 2 (VDD) tooth", (5.74, 10.0, 5.84, 10.4), 0.28),
], ids=["strap low", "strap high", "bus at strap", "bus far", "tooth at bus", "tooth far"])
def test_least_width_at_either_end(tmp_path, name, box, least):
    cell = Driver()
    notch(cell, "met3", box)
    assert driven(tmp_path, cell)[name].measure == pytest.approx(least)


@pytest.mark.parametrize("skip", [(0, 1), (0, 3)])
def test_worst_strip_is_printed_in_either_order(tmp_path, capsys, skip):
    cell = Driver()
    x = STRIP_X + skip[1] * PITCH + STRIP_W / 2
    notch(cell, "via2", (x - 0.2, ROW_Y[0] + 3.0, x + 0.2, ROW_Y[0] + ROW_H))
    path = cell.write(tmp_path / "sl_driver.gds")
    assert density.main([path, "--current-ma", "3.5"]) == 0
    out = capsys.readouterr().out
    assert f"MP row 1 strip {skip[1]} (SL) via2, worst of 9" in out


def test_strip_without_via2_fails(tmp_path, capsys):
    cell = Driver()
    x = STRIP_X + 2 * PITCH + STRIP_W / 2
    notch(cell, "via2", (x - 0.2, ROW_Y[0], x + 0.2, ROW_Y[0] + ROW_H))
    path = cell.write(tmp_path / "sl_driver.gds")
    assert density.main([path, "--current-ma", "7"]) == 1
    fails = [line for line in capsys.readouterr().out.splitlines() if "FAIL" in line]
    assert fails == ["DENSITY FAIL sl_driver: 2 segments above the LEF figures "
                     "(MP row 1 strip 2 (VDD) met2, MP row 1 strip 2 (VDD) via2)"]


def test_met4_over_the_sl_strap(tmp_path):
    cell = Driver()
    cell.rect("met4", cell.sl_x[0], 12.4, cell.sl_x[1], CELL_TOP)
    cell.cuts("via3", cell.sl_x[0] + 0.3, 20.0, 8, 4, 0.2, 0.4)
    segments = driven(tmp_path, cell)
    assert segments["SL strap and pin"].capacity_ma == pytest.approx(3.6 * MET3 + 3.6 * MET4)
    assert segments["SL strap and pin via3"].measure == 32
    assert segments["SL strap and pin via3"].current_ma == pytest.approx(3.5)
    assert "VDD strap and pin via3" not in segments


def broken_driver(change):
    cell = Driver(skip=((1, 3),) if change == "no_strip" else ())
    if change == "no_vdd_label":
        cell.clear_labels("met3")
        cell.label("SL", "met3", cell.sl_x[0] + 1.0, CELL_TOP - 0.5)
        cell.label("VSS", "met3", cell.vss_x[0] + 1.0, 10.0)
    if change == "no_pin":
        cell.top.shapes(cell.layout.layer(70, density.PIN_DATATYPE)).clear()
    if change == "no_tooth":
        x = STRIP_X + PITCH + STRIP_W / 2
        notch(cell, "met3", (x - 0.2, ROW_Y[0], x + 0.2, 12.4))
    if change == "both_nets":
        x = STRIP_X + PITCH + STRIP_W / 2
        cell.rect("met3", x - 0.19, 5.6, x + 0.19, 6.4)
    if change == "floating_bus":
        notch(cell, "met3", (cell.sl_x[0] - 0.4, 12.4, cell.sl_x[0], 16.0))
    if change == "tooth_both_edges":
        x = STRIP_X + 2 * PITCH + STRIP_W / 2
        cell.rect("met3", x - 0.19, 11.0, x + 0.19, 12.0)
    if change == "no_via2":
        cell.clear("via2")
    if change == "tooth_off_bus":
        # The end tooth of row 1 stops at the row edge and reaches the bus
        # through a jog to the right instead.
        x = STRIP_X + 4 * PITCH + STRIP_W / 2
        notch(cell, "met3", (x - 0.2, 5.6, x + 0.2, 6.0))
        cell.rect("met3", x, 8.5, 8.0, 9.0)
        cell.rect("met3", 7.8, 5.0, 8.0, 9.0)
        cell.rect("met3", 7.7, 5.0, 8.0, 5.6)
    if change == "bus_off_strap":
        # The first VDD bus meets the strap only inside the first row.
        notch(cell, "met3", (3.0, 2.0, 3.5, 5.6))
        cell.rect("met3", 3.5, 5.6, 3.7, 7.0)
        cell.rect("met3", 3.0, 6.5, 3.7, 7.0)
    if change == "same_nets":
        x = STRIP_X + PITCH + STRIP_W / 2
        notch(cell, "met3", (x - 0.2, ROW_Y[0], x + 0.2, 12.4))
        cell.rect("met3", x - 0.19, 5.6, x + 0.19, 11.5)
    return cell


@pytest.mark.parametrize("change, message", [
    ("no_vdd_label", "no VDD label on met3"),
    ("no_pin", "no VDD pin on met3"),
    ("no_tooth", "MP row 1 strip 1 has met3 of neither VDD nor SL over it"),
    ("both_nets", "MP row 1 strip 1 has met3 of both VDD and SL over it"),
    ("floating_bus", "has met3 of neither VDD nor SL over it"),
    ("tooth_both_edges", "MP row 1 strip 2 has a tooth that reaches both row edges"),
    ("tooth_off_bus", r"MP row 1 strip 4 \(VDD\) has a tooth that ends on no VDD bus"),
    ("bus_off_strap", "VDD bus, row 1 does not reach the VDD strap"),
    ("no_via2", "no MP strips with via2 to VDD or SL"),
    ("same_nets", "MP row 1 strips 0 and 1 are both VDD"),
])
def test_broken_drivers_fail(tmp_path, change, message):
    with pytest.raises(density.DensityError, match=message):
        driven(tmp_path, broken_driver(change))


def test_missing_strip_changes_the_fingers_and_the_sizes_catch_it(tmp_path):
    cells = {"sl_driver": {"mp": {"fingers": 7}}}
    with pytest.raises(density.DensityError, match="6 MP fingers drawn, 7 in the sizes"):
        driven(tmp_path, broken_driver("no_strip"), cells=cells)


# ------------------------------------------------------------------
# Program current
# ------------------------------------------------------------------

@pytest.mark.parametrize("predicted, checked", [(21.0, 21.0), (21.01, 22.0), (21.52, 22.0)])
def test_current_is_rounded_up_to_a_whole_ma(predicted, checked):
    assert density.rounded_up(predicted) == checked


@pytest.mark.parametrize("order", [(0.0215, 0.0206), (0.0206, 0.0215)], ids=["first", "second"])
def test_largest_schematic_current_in_either_order(monkeypatch, order):
    conditions = [size.Condition("ff", "ff", "low", 5.0, temp) for temp in (0.0, 125.0)]
    rows = [{"condition": condition, "schematic": current, "drawn": 0.03}
            for condition, current in zip(conditions, order)]
    monkeypatch.setattr(sizes, "load", lambda path: {})
    monkeypatch.setattr(size, "program_conditions", lambda limits: (0.015, conditions))
    monkeypatch.setattr(size, "tables_for", lambda folder, conditions: {})
    monkeypatch.setattr(size, "predictions", lambda cells, conditions, tables: rows)
    condition, current, _ = density.program_current("sizes", "lut", "limits")
    assert current == pytest.approx(21.5)
    assert condition.temp == (0.0 if order[0] > order[1] else 125.0)


def test_current_of_the_committed_sizes_is_printed(tmp_path, capsys):
    needs_tables()
    cells = sizes.load(SIZES)
    _, conditions = size.program_conditions(LIMITS)
    rows = size.predictions(cells, conditions, size.tables_for(LUT, conditions))
    largest = max(row["schematic"] for row in rows) * 1e3
    path = bit().write(tmp_path / "bit.gds")
    density.main([path, "--sizes", str(SIZES), "--lut", str(LUT), "--limits", str(LIMITS)])
    out = capsys.readouterr().out
    assert f"program current {largest:.2f} mA on the schematic" in out
    assert f"checked at {density.rounded_up(largest):.2f} mA" in out


@pytest.mark.parametrize("broken", ["sizes", "limits", "lut", "none"])
def test_missing_or_garbled_sizing_fails(tmp_path, capsys, broken):
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[program\nmn1 = ")
    args = {"sizes": str(SIZES), "lut": str(LUT), "limits": str(LIMITS)}
    if broken == "lut":
        args["lut"] = str(tmp_path / "no_tables")
    elif broken != "none":
        args[broken] = str(garbled)
    path = bit().write(tmp_path / "bit.gds")
    options = [item for key, value in args.items() for item in (f"--{key}", value)]
    if broken == "none":
        options = []
    assert density.main([path] + options) == 1
    fails = [line for line in capsys.readouterr().out.splitlines() if "FAIL" in line]
    assert len(fails) == 1 and fails[0].startswith("DENSITY FAIL")


# ------------------------------------------------------------------
# Built layouts
# ------------------------------------------------------------------

def without_anode_via2(source, target):
    """Copy of a GDS with every via2 of the anode head but one taken out."""
    layout, top = fuse_well.read_layout(source)
    _, anode = mesh.layout_heads(source, fuse_well.flat_regions(layout, top), layout.dbu)
    assert anode.via2.count() > 1
    index = layout.find_layer(*fuse_well.LAYERS["via2"])
    drawn = kdb.Region(top.shapes(index))
    anode_cuts = drawn.inside(anode.via2)
    assert anode_cuts.count() == anode.via2.count()
    kept = drawn - anode_cuts + kdb.Region(next(iter(anode_cuts.each())))
    top.shapes(index).clear()
    top.shapes(index).insert(kept)
    layout.write(str(target))


def test_bit_with_one_anode_via2_fails(tmp_path, capsys):
    needs_tables()
    without_anode_via2(needs_built("efuse_bit"), tmp_path / "efuse_bit.gds")
    segments = density.layout_segments(tmp_path / "efuse_bit.gds", 20.0)[1]
    assert {segment.name: segment.measure for segment in segments}["anode head via2"] == 1
    shutil.copy(needs_built("sl_driver"), tmp_path / "sl_driver.gds")
    assert density.main([str(tmp_path / "efuse_bit.gds"), str(tmp_path / "sl_driver.gds"),
                         "--sizes", str(SIZES), "--lut", str(LUT), "--limits", str(LIMITS)]) == 1
    fails = [line for line in capsys.readouterr().out.splitlines() if "FAIL" in line]
    assert len(fails) == 1 and "anode head via2" in fails[0]
    assert "sl_driver" not in fails[0]


def test_every_mp_finger_reaches_a_bus_of_each_net():
    path = needs_built("sl_driver")
    cells = sizes.load(SIZES)
    cell, segments = density.layout_segments(path, 20.0, cells)
    assert cell == "sl_driver"
    buses = [segment for segment in segments if " bus, " in segment.name]
    for net in ("VDD", "SL"):
        assert sum(bus.current_ma for bus in buses if bus.name.startswith(net)) == pytest.approx(20.0)
    teeth = [segment.current_ma for segment in segments if segment.name.endswith("tooth")]
    assert max(teeth) == pytest.approx(2 * 20.0 / cells["sl_driver"]["mp"]["fingers"])
