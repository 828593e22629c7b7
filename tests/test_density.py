# ------------------------------------------------------------------
# test_density.py
# Cases for the current-density study of the bit cell
# ------------------------------------------------------------------

import klayout.db as kdb
import pytest

from wakes import density
from wakes.fuse_well import LAYERS


class Cell:
    def __init__(self):
        self.layout = kdb.Layout()
        self.layout.dbu = 0.005
        self.top = self.layout.create_cell("probe")

    def rect(self, layer, x0, y0, x1, y1):
        self.top.shapes(self.layout.layer(*LAYERS[layer])).insert(kdb.DBox(x0, y0, x1, y1))

    def label(self, text, layer, x, y):
        self.top.shapes(self.layout.layer(LAYERS[layer][0], 5)).insert(kdb.DText(text, x, y))

    def cuts(self, layer, x0, y0, columns, rows, size=0.15, pitch=0.32):
        for column in range(columns):
            for row in range(rows):
                x, y = x0 + column * pitch, y0 + row * pitch
                self.rect(layer, x, y, x + size, y + size)

    def write(self, path):
        self.layout.write(str(path))
        return str(path)


def bit(plates=((3.7, 9.5),), sl_width=3.3, anode_via2=True):
    """A bit cell of three MN1 strips (VSS, FN, VSS) and two heads."""
    cell = Cell()

    # fuse and heads
    cell.rect("poly", 10.0, 5.6, 11.65, 6.4)
    cell.rect("polyres", 10.0, 5.6, 11.65, 6.4)
    cell.rect("poly", 7.0, 4.0, 10.0, 8.0)
    cell.rect("poly", 11.65, 4.0, 14.65, 8.0)
    for x0 in (7.2, 12.2):
        cell.cuts("mcon", x0, 4.2, 5, 6, size=0.17, pitch=0.36)
        cell.cuts("via", x0, 4.2, 5, 6)
    if anode_via2:
        cell.cuts("via2", 12.2, 4.2, 4, 5, size=0.2, pitch=0.4)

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
    cell.cuts("via2", 5.2, 4.0, 8, 10, size=0.2, pitch=0.4)

    # VSS band under the column
    cell.rect("met2", 0.0, 3.7, 4.5, 6.0)
    cell.cuts("via2", 0.2, 4.0, 2, 4, size=0.2, pitch=0.4)

    # strips
    for index, x in enumerate((0.6, 1.6, 2.6)):
        cell.rect("met1", x, 1.0, x + 0.58, 11.0)
        if index % 2:
            cell.cuts("via", x + 0.05, 1.2, 2, 6)
        else:
            cell.cuts("via", x + 0.05, 4.0, 2, 6)
    return cell


def found(tmp_path, cell, current=20.0):
    return {segment.name: segment for segment in density.segments(cell.write(tmp_path / "bit.gds"), current)}


def test_segments_by_hand(tmp_path):
    segments = found(tmp_path, bit())
    assert segments["SL column"].capacity_ma == pytest.approx(3.3 * 6.8)
    assert segments["anode head via2"].measure == 20
    assert segments["anode head via"].capacity_ma == pytest.approx(30 * 0.29)
    assert segments["cathode head mcon"].capacity_ma == pytest.approx(30 * 0.36)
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


def test_just_past_and_inside_a_figure(tmp_path):
    capacity = 3.3 * 6.8
    assert not found(tmp_path, bit(), capacity - 0.01)["SL column"].short
    assert found(tmp_path, bit(), capacity + 0.01)["SL column"].short


def test_plate_is_the_larger_shape_in_either_order(tmp_path):
    for plates in (((3.7, 9.5), (9.8, 10.0)), ((9.8, 10.0), (3.7, 9.5))):
        segments = found(tmp_path, bit(plates=plates))
        assert segments["FN plate"].measure == pytest.approx(11.6)


def test_main_reports_a_shortfall(tmp_path, capsys):
    path = bit(sl_width=2.4).write(tmp_path / "bit.gds")
    assert density.main([path, "--current-ma", "20"]) == 1
    out = capsys.readouterr().out
    assert "SL column" in out and "short" in out and "DENSITY SHORT" in out


@pytest.mark.parametrize("change, message", [
    ("no_via2", "anode head has no via2"),
    ("no_label", "no SL label on met3"),
    ("no_body", "0 fuse bodies"),
])
def test_broken_cells_fail(tmp_path, change, message):
    cell = bit(anode_via2=change != "no_via2")
    if change == "no_label":
        cell.top.shapes(cell.layout.layer(70, 5)).clear()
    if change == "no_body":
        cell.top.shapes(cell.layout.layer(*LAYERS["polyres"])).clear()
    with pytest.raises(density.DensityError, match=message):
        density.segments(cell.write(tmp_path / "bit.gds"), 20.0)


def test_missing_and_garbled_layout_fail(tmp_path, capsys):
    assert density.main([str(tmp_path / "none.gds"), "--current-ma", "20"]) == 1
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02garbage")
    assert density.main([str(garbled), "--current-ma", "20"]) == 1
    assert capsys.readouterr().out.count("DENSITY FAIL") == 2
    with pytest.raises(density.DensityError, match="must be positive"):
        density.segments(bit().write(tmp_path / "bit.gds"), 0.0)
