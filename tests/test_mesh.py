# ------------------------------------------------------------------
# test_mesh.py
# Cases for the 2-D mesh of the fuse heads
# ------------------------------------------------------------------

import klayout.db as kdb
import pytest

from gds_tools import Drawing
from wakes import mesh

FIGURES = {"poly": 48.2, "li1": 12.3, "licon": 145.0, "mcon": 9.3, "via": 4.5, "via2": 3.41}
BODY_L  = 1.65
WIDTH   = 1.2
PITCH   = 0.34
CUTS    = 3
EDGE    = 0.165
STEP    = 0.02


class Bar(Drawing):
    def stack(self, x, top, omit=(), licon=0.17, shift=0.0):
        """Column of CUTS contacts centred on the bar at x, up to top, with mcon and above shift along."""
        cuts = {"licon": licon, "mcon": 0.17, "via": 0.15}
        if top == "met3":
            cuts["via2"] = 0.2
        half = (CUTS - 1) / 2 * PITCH
        for index in range(CUTS):
            y = WIDTH / 2 + (index - (CUTS - 1) / 2) * PITCH
            for layer, side in cuts.items():
                if layer not in omit:
                    self.square(layer, x if layer == "licon" else x + shift, y, side)
        y0, y1 = WIDTH / 2 - half - 0.2, WIDTH / 2 + half + 0.2
        if "li1" not in omit:
            self.rect("li1", min(x, x + shift) - 0.2, y0, max(x, x + shift) + 0.2, y1)
        for layer in ["met1", "met2"] + (["met3"] if top == "met3" else []):
            if layer not in omit:
                self.rect(layer, x + shift - 0.2, y0, x + shift + 0.2, y1)

    def fuse(self, left=2.4, right=2.4, anode="right", x=0.0, omit_left=(), omit_right=(),
             left_top=None, right_top=None, shift=0.0):
        """Straight bar, body at x to x + BODY_L, each head with its contacts at the far end."""
        self.rect("poly", x - left, 0, x + BODY_L + right, WIDTH)
        self.rect("polyres", x, 0, x + BODY_L, WIDTH)
        left_top = left_top or ("met3" if anode == "left" else "met2")
        right_top = right_top or ("met3" if anode == "right" else "met2")
        self.stack(x - left + EDGE, left_top, omit_left, shift=-shift)
        self.stack(x + BODY_L + right - EDGE, right_top, omit_right, shift=shift)


def hand(length, top, shift=0.0):
    """Head bar as sheet times squares to the contact column, and each cut kind in parallel."""
    ohms = FIGURES["poly"] * (length - EDGE) / WIDTH
    ohms += FIGURES["li1"] * shift / ((CUTS - 1) * PITCH + 0.4)
    ohms += (FIGURES["licon"] + FIGURES["mcon"] + FIGURES["via"]) / CUTS
    if top == "met3":
        ohms += FIGURES["via2"] / CUTS
    return ohms


def run(capsys, *args):
    code = mesh.main([str(arg) for arg in args])
    return code, capsys.readouterr().out


def results(path, step=STEP):
    return {result.name: result for result in mesh.head_results(path, FIGURES, step)}


# ------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------

def test_straight_heads_match_the_hand_calculation(tmp_path):
    drawing = Bar()
    drawing.fuse(left=2.4, right=3.0)
    found = mesh.head_results(drawing.write(tmp_path / "bar.gds"), FIGURES, 0.01)
    cathode, anode = found
    assert (cathode.name, anode.name) == ("cathode", "anode")
    assert cathode.fine == pytest.approx(hand(2.4, "met2"), rel=0.004)
    assert anode.fine == pytest.approx(hand(3.0, "met3"), rel=0.004)
    assert cathode.cuts == {"licon": 3, "mcon": 3, "via": 3, "via2": 0}
    assert anode.cuts == {"licon": 3, "mcon": 3, "via": 3, "via2": 3}
    assert cathode.change < mesh.CONVERGENCE


def test_cathode_net_rising_to_met3_away_from_the_head(tmp_path):
    # FN runs on met2 to a met3 plate over MN1, as in the bit cell
    drawing = Bar()
    drawing.fuse()
    x = -2.4 + EDGE
    drawing.rect("met2", x - 6.0, 0.2, x + 0.2, 1.0)
    drawing.square("via2", x - 5.5, 0.6, 0.2)
    drawing.rect("met3", x - 6.0, 0.2, x - 5.0, 1.0)
    found = results(drawing.write(tmp_path / "plate.gds"), 0.01)
    assert found["cathode"].cuts["via2"] == 0
    assert found["cathode"].fine == pytest.approx(hand(2.4, "met2"), rel=0.004)


def test_li1_run_matches_the_hand_calculation(tmp_path):
    drawing = Bar()
    drawing.fuse(shift=1.5)
    cathode, anode = mesh.head_results(drawing.write(tmp_path / "run.gds"), FIGURES, 0.01)
    assert cathode.fine == pytest.approx(hand(2.4, "met2", 1.5), rel=0.01)
    assert anode.fine == pytest.approx(hand(2.4, "met3", 1.5), rel=0.01)


def test_shaped_head_with_two_contact_groups(tmp_path):
    plain = Bar()
    plain.fuse()
    straight = results(plain.write(tmp_path / "plain.gds"), 0.01)["cathode"]

    # chamfered lobe under the cathode and a second column halfway along it
    drawing = Bar()
    drawing.fuse()
    lobe = kdb.DPolygon([kdb.DPoint(-2.4, 0), kdb.DPoint(-0.3, 0), kdb.DPoint(-0.8, -0.5),
                         kdb.DPoint(-2.4, -0.5)])
    drawing.shapes("poly").insert(lobe)
    drawing.stack(-1.2, "met2")
    shaped = results(drawing.write(tmp_path / "shaped.gds"), 0.01)["cathode"]
    assert shaped.cuts == {"licon": 6, "mcon": 6, "via": 6, "via2": 0}
    assert shaped.change < mesh.CONVERGENCE
    assert shaped.fine < straight.fine - 20


@pytest.mark.parametrize("anode", ["left", "right"])
@pytest.mark.parametrize("longer", ["cathode", "anode"])
def test_larger_head_in_both_orders(tmp_path, capsys, anode, longer):
    lengths = {"cathode": 2.0, "anode": 2.0}
    lengths[longer] = 3.5
    left, right = ((lengths["anode"], lengths["cathode"]) if anode == "left"
                   else (lengths["cathode"], lengths["anode"]))
    drawing = Bar()
    drawing.fuse(left=left, right=right, anode=anode)
    path = drawing.write(tmp_path / "unequal.gds")

    found = results(path)
    assert found["cathode"].fine == pytest.approx(hand(lengths["cathode"], "met2"), rel=0.004)
    assert found["anode"].fine == pytest.approx(hand(lengths["anode"], "met3"), rel=0.004)

    code, out = run(capsys, path, "--step", STEP)
    assert code == 0, out
    assert f"larger head    {longer}, {found[longer].fine:.2f} ohm" in out
    printed = {words[0]: words[1:6] for words in map(str.split, out.splitlines())
               if words and words[0] in ("cathode", "anode")}
    assert printed["cathode"] == ["3", "3", "3", "0", f"{found['cathode'].fine:.2f}"]
    assert printed["anode"] == ["3", "3", "3", "3", f"{found['anode'].fine:.2f}"]


def extraction(tmp_path, fn_ohms, sl_ohms, fn="fn", sl="SL"):
    path = tmp_path / "efuse_bit.spice"
    path.write_text(f"""* efuse_bit, extracted by Magic
.subckt efuse_bit SL WWL RWL BL VSS
X10 {fn}__label0xt9 {sl}__label1xt0 sky130_fd_pr__res_generic_po w=0.8 l=1.65
Rw0 {sl} {sl}__label1xt0 {sl_ohms}
Rw1 {fn} {fn}__label0xt9 {fn_ohms}
.ends efuse_bit
""")
    return path


@pytest.mark.parametrize("offset", [-5.0, 5.0])
def test_larger_of_mesh_and_extraction_in_both_orders(tmp_path, capsys, offset):
    drawing = Bar()
    drawing.fuse()
    path = drawing.write(tmp_path / "bar.gds")
    found = results(path)
    fn_ohms = found["cathode"].fine + offset
    sl_ohms = found["anode"].fine - offset
    netlist = extraction(tmp_path, fn_ohms, sl_ohms)
    code, out = run(capsys, path, "--step", STEP, "--extracted", netlist)
    assert code == 0, out
    cathode = "extraction" if offset > 0 else "mesh"
    anode = "mesh" if offset > 0 else "extraction"
    assert f"cathode    {found['cathode'].fine:8.2f} ohm {fn_ohms:8.2f} ohm  {cathode}" in out
    assert f"anode      {found['anode'].fine:8.2f} ohm {sl_ohms:8.2f} ohm  {anode}" in out


@pytest.mark.parametrize("value", ["nan", "inf", "-27.0", "-1e-300", "0", "27.0x"])
def test_extracted_head_not_finite_and_positive_fails(tmp_path, capsys, value):
    drawing = Bar()
    drawing.fuse()
    netlist = extraction(tmp_path, value, 27.0)
    line = failing(tmp_path, capsys, drawing, "--extracted", netlist)
    assert line.startswith("MESH FAIL extraction") and "wire Rw1" in line


def test_tiny_extracted_head_passes(tmp_path, capsys):
    drawing = Bar()
    drawing.fuse()
    path = drawing.write(tmp_path / "bar.gds")
    netlist = extraction(tmp_path, 1e-300, 27.0)
    code, out = run(capsys, path, "--step", STEP, "--extracted", netlist)
    assert code == 0, out
    assert f"cathode    {results(path)['cathode'].fine:8.2f} ohm     0.00 ohm  mesh" in out


def test_larger_picks_the_greater_figure():
    assert mesh.larger(30.0, 27.0) == "mesh"
    assert mesh.larger(27.0, 30.0) == "extraction"
    assert mesh.larger(27.0, 27.0) == "equal"


# ------------------------------------------------------------------
# Convergence
# ------------------------------------------------------------------

@pytest.mark.parametrize("coarse", [30.0 * (1 + mesh.CONVERGENCE) + 0.01,
                                    30.0 * (1 - mesh.CONVERGENCE) - 0.01])
def test_change_just_past_the_limit_fails(tmp_path, capsys, monkeypatch, coarse):
    drawing = Bar()
    drawing.fuse()
    path = drawing.write(tmp_path / "bar.gds")
    monkeypatch.setattr(mesh, "mesh_ohms", lambda head, figures, step, dbu:
                        (30.0 if step == STEP else coarse) - mesh.stack_ohms(head, figures))
    code, out = run(capsys, path, "--step", STEP)
    assert code == 1
    assert out.count("MESH FAIL") == 2
    assert "more than 2 %" in out


@pytest.mark.parametrize("coarse", [30.0 * (1 + mesh.CONVERGENCE) - 0.01,
                                    30.0 * (1 - mesh.CONVERGENCE) + 0.01])
def test_change_just_inside_the_limit_passes(tmp_path, capsys, monkeypatch, coarse):
    drawing = Bar()
    drawing.fuse()
    path = drawing.write(tmp_path / "bar.gds")
    monkeypatch.setattr(mesh, "mesh_ohms", lambda head, figures, step, dbu:
                        (30.0 if step == STEP else coarse) - mesh.stack_ohms(head, figures))
    code, out = run(capsys, path, "--step", STEP)
    assert code == 0, out
    assert "MESH FAIL" not in out


def test_equal_heads_name_neither(tmp_path, capsys, monkeypatch):
    drawing = Bar()
    drawing.fuse()
    monkeypatch.setattr(mesh, "mesh_ohms", lambda head, figures, step, dbu:
                        30.0 - mesh.stack_ohms(head, figures))
    code, out = run(capsys, drawing.write(tmp_path / "bar.gds"), "--step", STEP)
    assert code == 0, out
    assert "larger head    neither, both 30.00 ohm" in out


def test_step_off_the_layout_unit_fails(tmp_path, capsys):
    drawing = Bar()
    drawing.fuse()
    code, out = run(capsys, drawing.write(tmp_path / "bar.gds"), "--step", 0.0125)
    assert code == 1
    assert "MESH FAIL grid step 0.0125 um is not a multiple" in out


# ------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------

def failing(tmp_path, capsys, drawing, *args):
    code, out = run(capsys, drawing.write(tmp_path / "case.gds"), "--step", STEP, *args)
    assert code == 1
    lines = [line for line in out.splitlines() if line.startswith("MESH FAIL")]
    assert len(lines) == 1, out
    return lines[0]


def test_missing_layout_fails(tmp_path, capsys):
    code, out = run(capsys, tmp_path / "absent.gds")
    assert code == 1
    assert out.startswith("MESH FAIL") and "no such layout" in out


def test_garbled_layout_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"\xff\x13garbage" * 40)
    code, out = run(capsys, path)
    assert code == 1
    assert out.startswith("MESH FAIL") and "unreadable layout" in out


def test_no_fuse_body_fails(tmp_path, capsys):
    drawing = Bar()
    drawing.fuse()
    drawing.clear("polyres")
    assert "0 fuse bodies" in failing(tmp_path, capsys, drawing)


def test_two_fuse_bodies_fail(tmp_path, capsys):
    drawing = Bar()
    drawing.fuse()
    drawing.fuse(x=20.0)
    assert "2 fuse bodies" in failing(tmp_path, capsys, drawing)


def test_one_head_fails(tmp_path, capsys):
    drawing = Bar()
    drawing.rect("poly", 0, 0, BODY_L + 2.4, WIDTH)
    drawing.rect("polyres", 0, 0, BODY_L, WIDTH)
    drawing.stack(BODY_L + 2.4 - EDGE, "met3")
    assert "1 heads at the fuse body, two expected" in failing(tmp_path, capsys, drawing)


@pytest.mark.parametrize("side", ["left", "right"])
def test_head_without_licon_fails(tmp_path, capsys, side):
    drawing = Bar()
    drawing.fuse(**{f"omit_{side}": ("licon",)})
    assert "no licon cut" in failing(tmp_path, capsys, drawing)


@pytest.mark.parametrize("layer, message", [
    ("li1",  "licon cuts reach no li1"),
    ("mcon", "no mcon cut from its li1 to metal1"),
    ("met1", "no mcon cut from its li1 to metal1"),
    ("via",  "no via cut from its metal1 to met2"),
    ("met2", "no via cut from its metal1 to met2"),
])
def test_untraced_stack_fails(tmp_path, capsys, layer, message):
    drawing = Bar()
    drawing.fuse(omit_left=(layer,))
    line = failing(tmp_path, capsys, drawing)
    assert message in line and "stack can't be traced" in line


def test_anode_untold_fails(tmp_path, capsys):
    both = Bar()
    both.fuse(left_top="met3", right_top="met3")
    assert "both heads reach met3, so the anode can't be told" in failing(tmp_path, capsys, both)
    neither = Bar()
    neither.fuse(left_top="met2", right_top="met2")
    assert "neither head reaches met3" in failing(tmp_path, capsys, neither)


def test_via2_without_met3_is_not_an_anode(tmp_path, capsys):
    drawing = Bar()
    drawing.fuse(omit_right=("met3",))
    assert "neither head reaches met3" in failing(tmp_path, capsys, drawing)


def test_shorted_heads_fail(tmp_path, capsys):
    drawing = Bar()
    drawing.fuse()
    drawing.rect("met1", -2.4, 0, BODY_L + 2.4, 0.1)
    assert "both heads reach the same metal1" in failing(tmp_path, capsys, drawing)


def test_cut_of_other_size_fails(tmp_path, capsys):
    drawing = Bar()
    drawing.fuse()
    drawing.rect("licon", -1.0, 0.2, -0.83, 0.54)
    line = failing(tmp_path, capsys, drawing)
    assert "licon cut of 0.170 by 0.340 um" in line


def test_wrong_extracted_nets_fail(tmp_path, capsys):
    drawing = Bar()
    drawing.fuse()
    netlist = extraction(tmp_path, 27.0, 27.0, fn="net7")
    line = failing(tmp_path, capsys, drawing, "--extracted", netlist)
    assert "fuse terminals on nets net7 and SL, FN and SL expected" in line


def test_missing_extraction_fails(tmp_path, capsys):
    drawing = Bar()
    drawing.fuse()
    line = failing(tmp_path, capsys, drawing, "--extracted", tmp_path / "absent.spice")
    assert "extraction" in line


def test_missing_kit_figure_fails(tmp_path, capsys, monkeypatch):
    drawing = Bar()
    drawing.fuse()
    figures = {name: 1.0 for name in mesh.FIGURES.values() if name != "sw_rcp1"}
    monkeypatch.setattr(mesh, "kit_resistances", lambda res: figures)
    assert "kit has no figure sw_rcp1" in failing(tmp_path, capsys, drawing)


def test_kit_figures_are_the_nominal_sheets():
    figures = mesh.kit_figures()
    assert figures["poly"] == pytest.approx(48.2)
    assert figures["licon"] == pytest.approx(145.0)
