# ------------------------------------------------------------------
# test_fuse_well.py
# Cases for the fuse-well check
# ------------------------------------------------------------------

import pytest

from gds_tools import Drawing
from wakes import fuse_well
from wakes.fuse_well import MARGIN_UM

BODY_W = 0.8
BODY_L = 1.65


class Well(Drawing):
    def fuse(self, x, y, margins=(2.0, 2.0, 2.0, 2.0), well=True, tap=True):
        """Fuse body at (x, y) with its well; margins left, bottom, right, top."""
        left, bottom, right, top = margins
        x1, y1 = x + BODY_L, y + BODY_W
        self.rect("poly", x - 0.6, y - 0.3, x1 + 0.6, y1 + 0.3)
        self.rect("polyres", x, y, x1, y1)
        if well:
            self.rect("nwell", x - left, y - bottom, x1 + right, y1 + top)
        if tap:
            self.tap_island(x + 0.4, y1 + 0.6 if top >= 1.5 else y - 1.1)

    def tap_island(self, x, y):
        self.rect("tap", x, y, x + 0.5, y + 0.5)
        self.rect("nsdm", x - 0.1, y - 0.1, x + 0.6, y + 0.6)
        self.rect("licon", x + 0.165, y + 0.165, x + 0.335, y + 0.335)
        self.rect("li1", x, y, x + 0.5, y + 0.5)
        self.rect("mcon", x + 0.165, y + 0.165, x + 0.335, y + 0.335)
        self.rect("met1", x, y, x + 0.5, y + 0.5)


def run(capsys, *paths):
    code = fuse_well.main([str(path) for path in paths])
    return code, capsys.readouterr().out


def test_floating_tap_passes(tmp_path, capsys):
    drawing = Well()
    drawing.fuse(0, 0)
    code, out = run(capsys, drawing.write(tmp_path / "ok.gds"))
    assert code == 0, out
    assert "FUSE-WELL PASS" in out


def test_well_removed_fails(tmp_path, capsys):
    drawing = Well()
    drawing.fuse(0, 0, well=False, tap=False)
    code, out = run(capsys, drawing.write(tmp_path / "nowell.gds"))
    assert code == 1
    assert "is not enclosed by an n-well" in out


def one_side(tmp_path, capsys, side, margin):
    margins = [2.0] * 4
    margins[side] = margin
    drawing = Well()
    drawing.fuse(0, 0, margins=tuple(margins))
    return run(capsys, drawing.write(tmp_path / "side.gds"))


@pytest.mark.parametrize("side", range(4))
def test_margin_just_below_fails(tmp_path, capsys, side):
    code, out = one_side(tmp_path, capsys, side, MARGIN_UM - 0.01)
    assert code == 1
    assert "well margin 0.990 um is below" in out


@pytest.mark.parametrize("side", range(4))
def test_margin_just_above_passes(tmp_path, capsys, side):
    code, out = one_side(tmp_path, capsys, side, MARGIN_UM + 0.01)
    assert code == 0, out
    assert "least well margin 1.010 um" in out


def test_well_tied_to_supply_fails(tmp_path, capsys):
    drawing = Well()
    drawing.fuse(0, 0)
    # island strapped in metal1 to a substrate tap labelled VSS
    drawing.rect("met1", 0.4, 1.4, 8.0, 1.9)
    drawing.rect("tap", 7.5, 1.4, 8.0, 1.9)
    drawing.rect("psdm", 7.4, 1.3, 8.1, 2.0)
    drawing.rect("licon", 7.665, 1.565, 7.835, 1.735)
    drawing.rect("li1", 7.5, 1.4, 8.0, 1.9)
    drawing.rect("mcon", 7.665, 1.565, 7.835, 1.735)
    drawing.label("VSS", "met1", 7.75, 1.65)
    code, out = run(capsys, drawing.write(tmp_path / "tied.gds"))
    assert code == 1
    assert "well is tied to the substrate" in out
    assert "well is tied to net VSS" in out


def test_well_tied_through_upper_metal_fails(tmp_path, capsys):
    drawing = Well()
    drawing.fuse(0, 0)
    drawing.rect("via", 0.575, 1.575, 0.725, 1.725)
    drawing.rect("met2", 0.4, 1.4, 6.0, 1.9)
    drawing.label("VDD", "met2", 5.5, 1.65)
    code, out = run(capsys, drawing.write(tmp_path / "strap.gds"))
    assert code == 1
    assert "well is tied to net VDD" in out


def test_other_diffusion_inside_fails(tmp_path, capsys):
    drawing = Well()
    drawing.fuse(0, 0)
    drawing.rect("diff", -1.5, -1.5, -1.0, -1.0)
    code, out = run(capsys, drawing.write(tmp_path / "diff.gds"))
    assert code == 1
    assert "well holds diffusion" in out


def test_p_tap_inside_fails(tmp_path, capsys):
    drawing = Well()
    drawing.fuse(0, 0)
    drawing.rect("tap", -1.5, -1.5, -1.0, -1.0)
    drawing.rect("psdm", -1.6, -1.6, -0.9, -0.9)
    code, out = run(capsys, drawing.write(tmp_path / "ptap.gds"))
    assert code == 1
    assert "well holds a P+ tap" in out


def two_fuses(tmp_path, capsys, order):
    drawing = Well()
    for index, margin in enumerate(order):
        drawing.fuse(index * 20.0, 0, margins=(margin, 2.0, 2.0, 2.0))
    return run(capsys, drawing.write(tmp_path / "pair.gds"))


@pytest.mark.parametrize("order", [(1.5, MARGIN_UM - 0.1), (MARGIN_UM - 0.1, 1.5)])
def test_least_margin_in_both_orders(tmp_path, capsys, order):
    code, out = two_fuses(tmp_path, capsys, order)
    assert code == 1
    assert out.count("FUSE-WELL FAIL") == 2
    assert "least well margin 0.900 um" in out


@pytest.mark.parametrize("order", [(1.5, 1.2), (1.2, 1.5)])
def test_least_of_two_passing(tmp_path, capsys, order):
    code, out = two_fuses(tmp_path, capsys, order)
    assert code == 0, out
    assert "2 fuses, least well margin 1.200 um" in out


def test_no_fuse_fails(tmp_path, capsys):
    drawing = Well()
    drawing.rect("met1", 0, 0, 1, 1)
    code, out = run(capsys, drawing.write(tmp_path / "empty.gds"))
    assert code == 1
    assert "no fuse body" in out


def test_missing_file_fails(tmp_path, capsys):
    code, out = run(capsys, tmp_path / "absent.gds")
    assert code == 1
    assert "no such layout" in out


def test_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"\xff\x13garbage" * 40)
    code, out = run(capsys, path)
    assert code == 1
    assert "FUSE-WELL FAIL" in out
