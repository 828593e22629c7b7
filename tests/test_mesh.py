# ------------------------------------------------------------------
# test_mesh.py
# Cases for the 2-D mesh of the fuse heads
# ------------------------------------------------------------------

from pathlib import Path

import klayout.db as kdb
import pytest

from gds_tools import Drawing
from wakes import mesh

ROOT    = Path(__file__).resolve().parents[1]
FIGURES = {"poly": 48.2, "li1": 12.3, "licon": 145.0, "mcon": 9.3, "via": 4.5, "via2": 3.41}
BODY_L  = 1.65
WIDTH   = 1.2
PITCH   = 0.34
CUTS    = 3
EDGE    = 0.165
STEP    = 0.02

# kit figures and temperature coefficients, written out again so that a
# change of the module's reading shows
HIGH = {"poly": 48.2 + 7.4, "li1": 12.3 + 2.5, "licon": 145.0 + 84.0, "mcon": 9.3 + 9.31,
        "via": 4.5 + 7.35, "via2": 3.41 + 3.213}
LOW = {"poly": 48.2 - 6.1, "li1": 12.3 - 2.7, "licon": 145.0 - 84.0, "mcon": 9.3 - 7.7,
       "via": 4.5 - 2.5, "via2": 3.41 - 2.037}
TC = {"poly": (8.916e-4, 8.443e-7), "li1": (6.045e-4, -3.693e-7), "licon": (1.249e-3, -6.647e-6),
      "mcon": (1.067e-3, -5.324e-6), "via": (1.081e-3, -1.903e-7), "via2": (2.366e-3, -1.025e-5)}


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
             left_top=None, right_top=None, shift=0.0, body=BODY_L):
        """Straight bar, body at x to x + body, each head with its contacts at the far end."""
        self.rect("poly", x - left, 0, x + body + right, WIDTH)
        self.rect("polyres", x, 0, x + body, WIDTH)
        left_top = left_top or ("met3" if anode == "left" else "met2")
        right_top = right_top or ("met3" if anode == "right" else "met2")
        self.stack(x - left + EDGE, left_top, omit_left, shift=-shift)
        self.stack(x + body + right - EDGE, right_top, omit_right, shift=shift)


def tee(drawing, link=0.4):
    """Bar whose heads are 1.2 um wide at the ends of a narrower link."""
    drawing.rect("poly", 0, 0.6 - link / 2, BODY_L, 0.6 + link / 2)
    drawing.rect("polyres", 0, 0.6 - link / 2, BODY_L, 0.6 + link / 2)
    drawing.rect("poly", -2.4, 0, 0, WIDTH)
    drawing.rect("poly", BODY_L, 0, BODY_L + 2.4, WIDTH)
    drawing.stack(-2.4 + EDGE, "met2")
    drawing.stack(BODY_L + 2.4 - EDGE, "met3")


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


def factor(element, temp):
    first, second = TC[element]
    return 1 + first * (temp - 27) + second * (temp - 27) ** 2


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
    printed = {words[0]: words[1:6] for words in map(str.split, out.splitlines()[:4])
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
    assert f"extracted = {{ cathode = {fn_ohms:.2f}, anode = {sl_ohms:.2f} }}" in out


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
# Split
# ------------------------------------------------------------------

def test_network_split_by_hand():
    # two branches of 4 ohm from the terminal (0) to metal1 (5), each a
    # poly link and a licon cut: 1 + 3 and 3 + 1 ohm
    network = mesh.Network(6)
    network.join("poly", [0, 0], [1, 2], [1 / 1.0, 1 / 3.0])
    network.join("licon", [1, 2], [5, 5], [1 / 3.0, 1 / 1.0])
    network.join("li1", 3, 4, 1.0)
    volts, power = network.solve(0, 5)
    assert volts == pytest.approx(2.0, rel=1e-12)
    assert power["poly"] == pytest.approx(0.25 * 1 + 0.25 * 3, rel=1e-12)
    assert power["licon"] == pytest.approx(0.25 * 3 + 0.25 * 1, rel=1e-12)
    assert power["li1"] == 0.0


def test_network_corner_bound_by_hand():
    # licon doubled: the shares give 1 + 2 x 1 = 3 ohm, the network
    # 1 + 6 beside 3 + 2, that is 35/12 ohm
    network = mesh.Network(4)
    network.join("poly", [0, 0], [1, 2], [1 / 1.0, 1 / 3.0])
    network.join("licon", [1, 2], [3, 3], [1 / 6.0, 1 / 2.0])
    volts, power = network.solve(0, 3)
    assert volts == pytest.approx(35 / 12, rel=1e-12)
    assert sum(power.values()) == pytest.approx(35 / 12, rel=1e-12)
    assert volts < 1 * 1 + 2 * 1


def test_network_without_a_path_fails():
    network = mesh.Network(4)
    network.join("poly", 0, 1, 1.0)
    network.join("licon", 2, 3, 1.0)
    with pytest.raises(mesh.MeshError, match="no path through the mesh"):
        network.solve(0, 3)


def test_shares_of_a_straight_head_by_hand(tmp_path):
    drawing = Bar()
    drawing.fuse(left=2.4, right=3.0, shift=1.5)
    found = results(drawing.write(tmp_path / "bar.gds"), 0.01)
    for name, length in (("cathode", 2.4), ("anode", 3.0)):
        shares = found[name].shares
        assert list(shares) == list(mesh.FIGURES)
        assert shares["poly"] == pytest.approx(FIGURES["poly"] * (length - EDGE) / WIDTH, rel=0.004)
        assert shares["li1"] == pytest.approx(FIGURES["li1"] * 1.5 / ((CUTS - 1) * PITCH + 0.4), rel=0.03)
        assert shares["licon"] == pytest.approx(FIGURES["licon"] / CUTS, rel=0.001)
        assert shares["mcon"] == pytest.approx(FIGURES["mcon"] / CUTS, rel=0.01)
        assert shares["via"] == pytest.approx(FIGURES["via"] / CUTS, rel=1e-12)
    assert found["cathode"].shares["via2"] == 0.0
    assert found["anode"].shares["via2"] == pytest.approx(FIGURES["via2"] / CUTS, rel=1e-12)


def test_shares_add_up_to_the_solve(tmp_path, monkeypatch):
    drawing = Bar()
    drawing.fuse()
    dbu, cathode, _ = mesh.find_heads(drawing.write(tmp_path / "bar.gds"))
    solved = []
    solve = mesh.Network.solve
    monkeypatch.setattr(mesh.Network, "solve", lambda self, source, ground:
                        solved.append(solve(self, source, ground)) or solved[-1])
    shares = mesh.head_shares(cathode, FIGURES, STEP, dbu)
    volts, _ = solved[0]
    plain = FIGURES["poly"] * mesh.LINK_END_UM / WIDTH
    assert sum(shares.values()) == pytest.approx(volts - plain + (4.5 + 0.0) / CUTS, rel=1e-9)


def test_split_is_printed_as_the_inputs_table(tmp_path, capsys):
    drawing = Bar()
    drawing.fuse()
    path = drawing.write(tmp_path / "bar.gds")
    found = results(path)
    code, out = run(capsys, path, "--step", STEP)
    assert code == 0, out
    for name in ("cathode", "anode"):
        shares = ", ".join(f"{element} = {share:.3f}" for element, share in found[name].shares.items())
        assert f"{name:9} = {{ {shares} }}" in out
        row = [line.split() for line in out.splitlines() if line.split()[:1] == [name]][2]
        assert row[1:] == [f"{share:.3f}" for share in found[name].shares.values()] + [f"{found[name].fine:.3f}"]


# ------------------------------------------------------------------
# Link end
# ------------------------------------------------------------------

def test_straight_link_end_adds_nothing(tmp_path):
    drawing = Bar()
    drawing.fuse()
    dbu, cathode, anode = mesh.find_heads(drawing.write(tmp_path / "bar.gds"))
    for head in (cathode, anode):
        mouth = sum(mesh.head_shares(head, FIGURES, STEP, dbu, 0.0).values())
        inside = sum(mesh.head_shares(head, FIGURES, STEP, dbu).values())
        assert inside == pytest.approx(mouth, rel=1e-4)


def test_narrow_link_end_adds_its_spreading(tmp_path, capsys):
    drawing = Bar()
    tee(drawing)
    path = drawing.write(tmp_path / "tee.gds")
    dbu, cathode, anode = mesh.find_heads(path)
    assert (cathode.link_length, cathode.link_width) == (1650, 400)
    ends = mesh.link_ends(mesh.head_results(path, FIGURES, STEP), FIGURES, STEP, dbu)
    for end in ends:
        assert end.correction > 0.1
        assert end.deeper == pytest.approx(end.correction, rel=0.03)
    code, out = run(capsys, path, "--step", STEP)
    assert code == 0, out
    assert f"cathode    {ends[0].mouth:8.2f} ohm {ends[0].correction:+8.3f} ohm" in out


@pytest.mark.parametrize("spread", [mesh.LINK_END_LIMIT + 0.0001, -mesh.LINK_END_LIMIT - 0.0001,
                                    mesh.LINK_END_LIMIT - 0.0001, -mesh.LINK_END_LIMIT + 0.0001])
def test_link_end_spread_around_the_limit(tmp_path, capsys, monkeypatch, spread):
    drawing = Bar()
    tee(drawing)
    path = drawing.write(tmp_path / "tee.gds")
    fine = results(path)
    shares = mesh.head_shares

    def deeper_off(head, figures, step_um, dbu, depth_um=mesh.LINK_END_UM):
        found = shares(head, figures, step_um, dbu, depth_um)
        if depth_um == 2 * mesh.LINK_END_UM:
            found["poly"] += spread * fine[head.name].fine
        return found

    monkeypatch.setattr(mesh, "head_shares", deeper_off)
    code, out = run(capsys, path, "--step", STEP)
    if abs(spread) > mesh.LINK_END_LIMIT:
        assert code == 1
        assert out.count("MESH FAIL") == 2 and out.count("link end corrections") == 2
    else:
        assert code == 0, out


@pytest.mark.parametrize("body, passed", [(2 * mesh.LINK_END_UM - 0.001, False), (2 * mesh.LINK_END_UM, True)])
def test_link_shorter_than_twice_the_depth_fails_the_check(tmp_path, capsys, body, passed):
    drawing = Bar()
    drawing.fuse(body=body)
    path = drawing.write(tmp_path / "short.gds")
    if passed:
        code, out = run(capsys, path, "--check", inputs(tmp_path, estimates(path)))
        assert code == 0, out
    else:
        code, out = run(capsys, path, "--check", inputs(tmp_path, {"cathode": 200.0, "anode": 200.0}))
        assert code == 1
        assert f"link of {body:.3f} um is shorter than twice the terminal depth of 0.400 um" in out


@pytest.mark.parametrize("body, passed", [(4 * mesh.LINK_END_UM - 0.001, False), (4 * mesh.LINK_END_UM, True)])
def test_link_shorter_than_four_depths_fails_the_study(tmp_path, capsys, body, passed):
    drawing = Bar()
    drawing.fuse(body=body)
    code, out = run(capsys, drawing.write(tmp_path / "short.gds"), "--step", STEP)
    if passed:
        assert code == 0, out
    else:
        assert code == 1
        assert f"link of {body:.3f} um is shorter than twice the terminal depth of 0.800 um" in out


def test_link_not_a_rectangle_fails(tmp_path, capsys):
    drawing = Bar()
    drawing.fuse()
    drawing.rect("poly", 0.5, WIDTH, 1.0, WIDTH + 0.5)
    drawing.rect("polyres", 0.5, WIDTH, 1.0, WIDTH + 0.5)
    line = failing(tmp_path, capsys, drawing)
    assert "fuse body at" in line and "is not a rectangle" in line


def test_mouth_narrower_than_the_link_fails(tmp_path, capsys):
    drawing = Bar()
    drawing.rect("poly", 0, 0, BODY_L, WIDTH)
    drawing.rect("polyres", 0, 0, BODY_L, WIDTH)
    drawing.rect("poly", -2.4, 0, 0, 0.9)
    drawing.rect("poly", BODY_L, 0, BODY_L + 2.4, WIDTH)
    drawing.stack(-2.4 + EDGE, "met2")
    drawing.stack(BODY_L + 2.4 - EDGE, "met3")
    assert "its mouth is not one whole end of the link" in failing(tmp_path, capsys, drawing)


# ------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------

@pytest.mark.parametrize("temp", [0.0, 27.0, 125.0])
def test_temperature_factors_by_hand(temp):
    factors = mesh.temperature_factors(temp)
    assert set(factors) == set(mesh.FIGURES)
    for element in TC:
        assert factors[element] == pytest.approx(factor(element, temp), rel=1e-12)


@pytest.mark.parametrize("res, kit, temp", [("high", HIGH, 125.0), ("low", LOW, 0.0),
                                            ("typical", FIGURES, 27.0)])
def test_corner_figures_and_weighted_head_by_hand(res, kit, temp):
    figures = mesh.corner_figures(res, temp)
    for element in FIGURES:
        assert figures[element] == pytest.approx(kit[element] * factor(element, temp), rel=1e-12)
    shares = {"poly": 20.0, "li1": 0.5, "licon": 4.0, "mcon": 0.25, "via": 0.05, "via2": 0.06}
    hand_ohms = sum(share * kit[element] * factor(element, temp) / FIGURES[element]
                    for element, share in shares.items())
    assert mesh.corner_ohms(shares, res, temp) == pytest.approx(hand_ohms, rel=1e-12)
    assert mesh.poly_only_ohms(24.86, res, temp) == pytest.approx(
        24.86 * kit["poly"] * factor("poly", temp) / 48.2, rel=1e-12)


def test_weighted_head_bounds_the_corner_solve(tmp_path, capsys):
    drawing = Bar()
    tee(drawing)
    path = drawing.write(tmp_path / "tee.gds")
    dbu, *_ = mesh.find_heads(path)
    rows = mesh.corner_rows(mesh.head_results(path, mesh.kit_figures(), STEP), STEP, dbu)
    assert [(row.res, row.temp) for row in rows] == [("high", 125.0)] * 2 + [("low", 0.0)] * 2
    for row in rows:
        assert row.solved * (1 - mesh.SOLVER_TOLERANCE) <= row.weighted <= row.solved * (1 + mesh.CORNER_LIMIT)
    code, out = run(capsys, path, "--step", STEP)
    assert code == 0, out
    row = rows[0]
    assert (f"res high  125 C  cathode    {row.weighted:8.2f} ohm {row.solved:8.2f} ohm "
            f"{row.poly_only:8.2f} ohm {100 * row.over:+7.3f} %") in out


def test_poly_only_scaling_fails_the_corners(tmp_path, capsys, monkeypatch):
    drawing = Bar()
    tee(drawing)
    monkeypatch.setattr(mesh, "corner_ohms", lambda shares, res, temp:
                        mesh.poly_only_ohms(sum(shares.values()), res, temp))
    code, out = run(capsys, drawing.write(tmp_path / "tee.gds"), "--step", STEP)
    assert code == 1
    assert out.count("MESH FAIL") == 4
    assert out.count("below the solve") == 2 and out.count("more than 3 %") == 2


def corner_row(weighted, solved=30.0):
    return mesh.CornerRow("cathode", "high", 125.0, weighted, solved, 0.0)


@pytest.mark.parametrize("over, says", [
    (mesh.CORNER_LIMIT + 1e-4, "more than 3 %"),
    (-mesh.CORNER_LIMIT - 1e-4, "below the solve"),
    (-2 * mesh.SOLVER_TOLERANCE, "below the solve"),
])
def test_corner_just_past_a_limit_fails(over, says):
    failed = mesh.corner_failures([corner_row(30.0 * (1 + over)), corner_row(30.0)])
    assert len(failed) == 1 and says in failed[0]
    assert failed[0].startswith("cathode at res high, 125 C")


@pytest.mark.parametrize("over", [mesh.CORNER_LIMIT - 1e-4, -0.5 * mesh.SOLVER_TOLERANCE, 0.0])
def test_corner_just_inside_the_limits_passes(over):
    assert mesh.corner_failures([corner_row(30.0 * (1 + over))]) == []


def test_missing_temperature_coefficient_fails(tmp_path, capsys, monkeypatch):
    drawing = Bar()
    drawing.fuse()
    monkeypatch.setattr(mesh, "kit_parameters", lambda path, pattern:
                        [(name, "1e-3") for names in TC for name in mesh.COEFFICIENTS[names]
                         if name != "tc2rcgp"])
    assert "no temperature coefficient tc2rcgp" in failing(tmp_path, capsys, drawing)


def test_garbled_temperature_coefficient_fails(tmp_path, capsys, monkeypatch):
    drawing = Bar()
    drawing.fuse()
    monkeypatch.setattr(mesh, "kit_parameters", lambda path, pattern:
                        [(name, "1e-3" if name != "tc1rvia" else "1.0e-3e") for names in TC
                         for name in mesh.COEFFICIENTS[names]])
    assert "unreadable temperature coefficient of via" in failing(tmp_path, capsys, drawing)


def test_kit_without_pdk_root_fails(tmp_path, capsys, monkeypatch):
    drawing = Bar()
    drawing.fuse()
    monkeypatch.delenv("PDK_ROOT")
    assert "PDK_ROOT is not set" in failing(tmp_path, capsys, drawing)


# ------------------------------------------------------------------
# Convergence
# ------------------------------------------------------------------

def fixed_shares(coarse, step=STEP, fine=30.0):
    """head_shares that give fine ohm of poly at step and coarse ohm at any other step."""
    def shares(head, figures, step_um, dbu, depth_um=mesh.LINK_END_UM):
        ohms = (fine if step_um == step else coarse) * figures["poly"] / FIGURES["poly"]
        return {element: (ohms if element == "poly" else 0.0) for element in mesh.FIGURES}
    return shares


@pytest.mark.parametrize("coarse", [30.0 * (1 + mesh.CONVERGENCE) + 0.01,
                                    30.0 * (1 - mesh.CONVERGENCE) - 0.01])
def test_change_just_past_the_limit_fails(tmp_path, capsys, monkeypatch, coarse):
    drawing = Bar()
    drawing.fuse()
    path = drawing.write(tmp_path / "bar.gds")
    monkeypatch.setattr(mesh, "head_shares", fixed_shares(coarse))
    code, out = run(capsys, path, "--step", STEP)
    assert code == 1
    assert out.count("MESH FAIL") == 2
    assert out.count("more than 2 %") == 2


@pytest.mark.parametrize("coarse", [30.0 * (1 + mesh.CONVERGENCE) - 0.01,
                                    30.0 * (1 - mesh.CONVERGENCE) + 0.01])
def test_change_just_inside_the_limit_passes(tmp_path, capsys, monkeypatch, coarse):
    drawing = Bar()
    drawing.fuse()
    path = drawing.write(tmp_path / "bar.gds")
    monkeypatch.setattr(mesh, "head_shares", fixed_shares(coarse))
    code, out = run(capsys, path, "--step", STEP)
    assert code == 0, out
    assert "MESH FAIL" not in out


def test_equal_heads_name_neither(tmp_path, capsys, monkeypatch):
    drawing = Bar()
    drawing.fuse()
    monkeypatch.setattr(mesh, "head_shares", fixed_shares(30.0))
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
# Check of the sizing inputs
# ------------------------------------------------------------------

def inputs(tmp_path, totals=None, text=None, name="inputs.toml"):
    """Sizing inputs whose heads add up to totals, all in poly, or the given text."""
    if text is None:
        lines = ["[program]", "margin = 0.05", "", "[program.heads]",
                 "extracted = { cathode = 22.70, anode = 22.85 }"]
        for head, total in totals.items():
            lines.append(f"{head} = {{ poly = {total!r}, li1 = 0.0, licon = 0.0, mcon = 0.0, "
                         f"via = 0.0, via2 = 0.0 }}")
        text = "\n".join(lines) + "\n"
    path = tmp_path / name
    path.write_text(text)
    return path


def estimates(path):
    return {name: result.fine * (1 + mesh.STEP_OFFSET)
            for name, result in results(path, mesh.CHECK_STEP_UM).items()}


@pytest.fixture(scope="module")
def bar_heads(tmp_path_factory):
    drawing = Bar()
    drawing.fuse()
    path = drawing.write(tmp_path_factory.mktemp("bar") / "bar.gds")
    return path, estimates(path)


@pytest.mark.parametrize("head", ["cathode", "anode"])
@pytest.mark.parametrize("differ", [mesh.HEADS_LIMIT + 1e-4, -mesh.HEADS_LIMIT - 1e-4])
def test_check_just_past_the_limit_fails(tmp_path, capsys, bar_heads, head, differ):
    path, found = bar_heads
    totals = dict(found)
    totals[head] = found[head] / (1 + differ)
    code, out = run(capsys, path, "--check", inputs(tmp_path, totals))
    assert code == 1
    lines = [line for line in out.splitlines() if line.startswith("MESH FAIL")]
    assert len(lines) == 1 and lines[0].startswith(f"MESH FAIL {head}: mesh")
    assert f"{100 * differ:+.2f} % off the inputs" in lines[0] and "more than 2 %" in lines[0]


@pytest.mark.parametrize("differ", [mesh.HEADS_LIMIT - 1e-4, -mesh.HEADS_LIMIT + 1e-4, 0.0])
def test_check_just_inside_the_limit_passes(tmp_path, capsys, bar_heads, differ):
    path, found = bar_heads
    totals = {name: ohms / (1 + differ) for name, ohms in found.items()}
    code, out = run(capsys, path, "--check", inputs(tmp_path, totals))
    assert code == 0, out
    assert f"cathode    {found['cathode']:8.2f} ohm {totals['cathode']:8.2f} ohm {100 * differ:+7.2f} %" in out


def test_check_sums_the_shares(tmp_path, capsys, bar_heads):
    path, found = bar_heads
    text = ("[program.heads]\n"
            f"cathode = {{ poly = {found['cathode'] - 3.0!r}, li1 = 0.5, licon = 1.0, mcon = 0.5, "
            "via = 1.0, via2 = 0.0 }\n"
            f"anode = {{ poly = {found['anode'] - 0.6!r}, li1 = 0.1, licon = 0.1, mcon = 0.1, "
            "via = 0.1, via2 = 0.2 }\n")
    code, out = run(capsys, path, "--check", inputs(tmp_path, text=text))
    assert code == 0, out


def test_check_convergence_past_the_limit_fails(tmp_path, capsys, bar_heads, monkeypatch):
    path, _ = bar_heads
    monkeypatch.setattr(mesh, "head_shares", fixed_shares(30.0 * (1 + mesh.CONVERGENCE) + 0.01,
                                                          mesh.CHECK_STEP_UM))
    totals = {"cathode": 30.0 * (1 + mesh.STEP_OFFSET), "anode": 30.0 * (1 + mesh.STEP_OFFSET)}
    code, out = run(capsys, path, "--check", inputs(tmp_path, totals))
    assert code == 1
    assert out.count("MESH FAIL") == 2 and out.count("from 0.020 to 0.040 um, more than 2 %") == 2


GOOD   = "{ poly = 25.0, li1 = 0.1, licon = 4.0, mcon = 0.2, via = 0.05, via2 = 0.0 }"
QUOTED = GOOD.replace("4.0", '"4.0"')


@pytest.mark.parametrize("text, says", [
    ("[program]\nmargin = 0.05\n", "no table [program.heads]"),
    ("[read]\nmargin = 0.1\n", "no table [program.heads]"),
    ("program = 3\n", "no table [program.heads]"),
    ("[program.heads]\nextracted = 45.55\nmesh = 58.81\n", "unknown entry mesh"),
    (f"[program.heads]\ncathode = {GOOD}\n", "program.heads.anode needs exactly the shares"),
    (f"[program.heads]\ncathode = {GOOD}\nanode = 30.2\n", "program.heads.anode needs exactly the shares"),
    (f"[program.heads]\ncathode = {GOOD}\nanode = {GOOD.replace(', via2 = 0.0', '')}\n",
     "program.heads.anode needs exactly the shares"),
    (f"[program.heads]\ncathode = {GOOD}\nanode = {GOOD.replace('via2', 'metal1')}\n",
     "program.heads.anode needs exactly the shares"),
    (f"[program.heads]\ncathode = {GOOD.replace('4.0', '-4.0')}\nanode = {GOOD}\n",
     "program.heads.cathode.licon = -4.0 is not a finite share"),
    (f"[program.heads]\ncathode = {GOOD.replace('4.0', 'nan')}\nanode = {GOOD}\n",
     "program.heads.cathode.licon = nan is not a finite share"),
    (f"[program.heads]\ncathode = {GOOD.replace('4.0', 'inf')}\nanode = {GOOD}\n",
     "program.heads.cathode.licon = inf is not a finite share"),
    (f"[program.heads]\ncathode = {GOOD.replace('4.0', 'true')}\nanode = {GOOD}\n",
     "program.heads.cathode.licon = True is not a finite share"),
    (f"[program.heads]\ncathode = {QUOTED}\nanode = {GOOD}\n",
     "program.heads.cathode.licon = '4.0' is not a finite share"),
    ("[program.heads]\ncathode = { poly = 0.0, li1 = 0.0, licon = 0.0, mcon = 0.0, via = 0.0, via2 = 0.0 }\n"
     f"anode = {GOOD}\n", "program.heads.cathode adds up to no resistance"),
    (f"[program.heads]\ncathode = {GOOD}\nanode = {GOOD}\ncathod = {GOOD}\n", "unknown entry cathod"),
    (f"[program.heads]\ncathode = {GOOD[:-2]}\nanode = {GOOD}\n", "unreadable TOML"),
    ("", "no table [program.heads]"),
])
def test_garbled_inputs_fail(tmp_path, capsys, bar_heads, text, says):
    path, _ = bar_heads
    code, out = run(capsys, path, "--check", inputs(tmp_path, text=text))
    assert code == 1
    assert out.startswith("MESH FAIL") and says in out, out


def test_missing_inputs_fail(tmp_path, capsys, bar_heads):
    path, _ = bar_heads
    code, out = run(capsys, path, "--check", tmp_path / "absent.toml")
    assert code == 1
    assert out.startswith("MESH FAIL") and "absent.toml: No such file" in out


def test_check_of_a_missing_layout_fails(tmp_path, capsys):
    code, out = run(capsys, tmp_path / "absent.gds", "--check", inputs(tmp_path, {"cathode": 30.0, "anode": 30.0}))
    assert code == 1
    assert out.startswith("MESH FAIL") and "no such layout" in out


def test_check_of_a_garbled_layout_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"\xff\x13garbage" * 40)
    code, out = run(capsys, path, "--check", inputs(tmp_path, {"cathode": 30.0, "anode": 30.0}))
    assert code == 1
    assert out.startswith("MESH FAIL") and "unreadable layout" in out


@pytest.mark.parametrize("extra", [["--step", "0.01"], ["--extracted", "x.spice"]])
def test_check_takes_no_step_or_extraction(extra):
    with pytest.raises(SystemExit) as stop:
        mesh.main(["bar.gds", "--check", "inputs.toml", *extra])
    assert stop.value.code == 2


# ------------------------------------------------------------------
# Built bit cell
# ------------------------------------------------------------------

BUILT  = ROOT / "build" / "layout" / "efuse_bit.gds"
INPUTS = ROOT / "design" / "otp16_inputs.toml"


def without_licon(tmp_path, choose):
    """Copy of the built bit cell without the cathode licon cuts that choose picks."""
    assert BUILT.is_file(), f"{BUILT} is missing, make layout builds it"
    layout = kdb.Layout()
    layout.read(str(BUILT))
    top = layout.top_cells()[0]
    _, cathode, _ = mesh.find_heads(BUILT)
    shapes = top.shapes(layout.find_layer(66, 44))
    cuts = [shape for shape in shapes.each()
            if shape.is_box() and not (cathode.licon & kdb.Region(shape.box)).is_empty()]
    assert len(cuts) == 108
    columns = sorted({shape.box.left for shape in cuts})
    rows = sorted({shape.box.bottom for shape in cuts})
    assert (len(columns), len(rows)) == (9, 12) and cathode.inward == (1, 0)
    dropped = [shape for shape in cuts if choose(columns.index(shape.box.left), rows.index(shape.box.bottom))]
    for shape in dropped:
        shapes.erase(shape)
    path = tmp_path / "efuse_bit.gds"
    layout.write(str(path))
    return path, len(dropped)


# The cathode lies left of the link, so its last column is the nearest.
CUT_OUT = {
    "alternate rows":              lambda column, row: row % 2 == 1,
    "checkerboard":                lambda column, row: (column + row) % 2 == 1,
    "half nearest the link":       lambda column, row: (8 - column) * 12 + row < 54,
    "half farthest from the link": lambda column, row: column * 12 + row < 54,
}


def test_built_bit_cell_passes_its_inputs(tmp_path, capsys):
    path, dropped = without_licon(tmp_path, lambda column, row: False)
    assert dropped == 0
    code, out = run(capsys, path, "--check", INPUTS)
    assert code == 0, out


@pytest.mark.parametrize("name", [
    "alternate rows", "checkerboard", "half nearest the link",
    pytest.param("half farthest from the link", marks=pytest.mark.xfail(
        strict=True, reason="miss: the 54 licon cuts farthest from the link carry little current, so the "
                            "cathode rises 0.4 %, inside the 2 % limit")),
])
def test_half_the_cathode_licon_cuts_fail(tmp_path, capsys, name):
    path, dropped = without_licon(tmp_path, CUT_OUT[name])
    assert dropped == 54
    code, out = run(capsys, path, "--check", INPUTS)
    assert code == 1
    lines = [line for line in out.splitlines() if line.startswith("MESH FAIL")]
    assert len(lines) == 1 and lines[0].startswith("MESH FAIL cathode: mesh"), out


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
    assert figures == pytest.approx(FIGURES)
