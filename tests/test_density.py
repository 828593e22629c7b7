# ------------------------------------------------------------------
# test_density.py
# Cases for the current-density study of the bit cell
# ------------------------------------------------------------------

import pytest

from gds_tools import Drawing
from wakes import density

# LEF figures in mA/um and mA per cut, written out again so that a change
# of the module's own table shows
MET1 = 2.8
MET2 = 2.8
MET3 = 6.8
MCON = 0.36
VIA  = 0.29
VIA2 = 0.48

# lower edge of each via group on the FN strip, in um
FN_VIAS = {"top": (1.2,), "bottom": (9.0,), "middle": (1.2, 9.0)}

# longest run of the FN strip to a via, in um of its 10 um
FN_RUN = {
    "top":    11.0 - (1.2 + 5 * 0.32 + 0.15),
    "bottom": 9.0 - 1.0,
    "middle": (9.0 - (1.2 + 5 * 0.32 + 0.15)) / 2,
}


def bit(plates=((3.7, 9.5),), sl_width=3.3, anode_via2=True, fn_vias=FN_VIAS["top"]):
    """A bit cell of three MN1 strips (VSS, FN, VSS) and two heads."""
    cell = Drawing(dbu=0.005)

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


def found(tmp_path, cell, current=20.0):
    return {segment.name: segment for segment in density.segments(cell.write(tmp_path / "bit.gds"), current)}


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
    assert "SL column" in out and "short" in out and "DENSITY SHORT" in out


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
        density.segments(cell.write(tmp_path / "bit.gds"), 20.0)


def test_missing_and_garbled_layout_fail(tmp_path, capsys):
    assert density.main([str(tmp_path / "none.gds"), "--current-ma", "20"]) == 1
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02garbage")
    assert density.main([str(garbled), "--current-ma", "20"]) == 1
    assert capsys.readouterr().out.count("DENSITY FAIL") == 2
    with pytest.raises(density.DensityError, match="must be positive"):
        density.segments(bit().write(tmp_path / "bit.gds"), 0.0)
