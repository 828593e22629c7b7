# ------------------------------------------------------------------
# test_passives.py
# Kit sheets, cuts and metal width bias
# ------------------------------------------------------------------

import os
import re
import subprocess

import pytest

from wakes import kit, passives
from wakes.passives import PassiveError


def needs_kit():
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set, so the sky130A figures can't be found")


# ------------------------------------------------------------------
# Kit figures
# ------------------------------------------------------------------

@pytest.mark.parametrize("element, res, value", [
    ("poly", "high", 55.6), ("licon", "high", 229.0), ("mcon", "low", 1.6),
    ("via", "high", 11.85), ("via2", "typical", 3.41), ("met3", "high", 0.053)])
def test_corner_figures_at_27_c(element, res, value):
    needs_kit()
    assert passives.figure(element, res, 27.0) == pytest.approx(value, rel=1e-9)


def test_via_at_125_c_by_hand():
    needs_kit()
    # tc1rvia 1.081e-3 and tc2rvia -1.903e-7 over 98 K
    warm = 1 + 1.081e-3 * 98 - 1.903e-7 * 98 ** 2
    assert passives.factor("via", "high", 125.0) == pytest.approx(11.85 / 4.5 * warm, rel=1e-9)
    assert passives.factor("via", "typical", 27.0) == 1.0


def test_width_bias_by_corner():
    needs_kit()
    # -sw_m3_dw/2 - m3_dw/2 with m3_dw = -0.025 um
    assert passives.width_bias("met3", "high") == pytest.approx(0.045)
    assert passives.width_bias("met3", "typical") == pytest.approx(0.0125)
    assert passives.width_bias("met4", "low") == pytest.approx(-0.02)


def test_rail_against_ngspice(tmp_path):
    needs_kit()
    deck = "\n".join(["rail", kit.header("tt", "high", "high"), "V1 a 0 1",
                      "R1 a b sky130_fd_pr__res_generic_m3 w=3.2 l=200", "V2 b 0 0",
                      ".temp 125", ".control", "set num_threads=1", "op",
                      "print 1/abs(i(v2))", ".endc", ".end"]) + "\n"
    (tmp_path / "rail.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "rail.sp"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=120)
    found = re.findall(r"1/abs\(i\(v2\)\) = ([-+\d.eE]+)", result.stdout)
    assert result.returncode == 0 and len(found) == 1, result.stdout + result.stderr
    assert passives.rail_ohms("met3", 200, 3.2, "high", 125.0) == pytest.approx(float(found[0]),
                                                                               rel=1e-6)


@pytest.mark.parametrize("length, width", [(0, 3.2), (200, 0.09), (200, -1)])
def test_rail_without_resistance_fails(length, width):
    needs_kit()
    with pytest.raises(PassiveError, match="has no resistance"):
        passives.rail_ohms("met3", length, width, "high", 27.0)


@pytest.mark.parametrize("call, says", [
    (lambda: passives.figure("met9", "high", 27.0), "unknown element met9"),
    (lambda: passives.figure("via", "hot", 27.0), "unknown resistor corner hot"),
    (lambda: passives.width_bias("met2", "high"), "no width bias for met2")])
def test_unknown_names_fail(call, says):
    with pytest.raises(PassiveError, match=says):
        call()


# ------------------------------------------------------------------
# A broken kit
# ------------------------------------------------------------------

CORNER = (".param sw_rcvia = {4.5+corner_factor*7.35}\n"
          ".param sw_m3_dw = {0.0+corner_factor*-6.5e-08}\n")
MODELS = (".param   tc1rvia=  1.081e-3\n.param   tc2rvia= -1.903e-7\n"
          ".param\n+ m3_dw = -0.025u\n")


def fake_kit(tmp_path, monkeypatch, corner=CORNER, models=MODELS):
    continuous = tmp_path / "pdk" / "nokit" / "libs.tech" / "combined" / "continuous"
    continuous.mkdir(parents=True)
    for name in ("high", "nom"):
        (continuous / f"parameters_res_{name}.spice").write_text(corner)
    if models is not None:
        (continuous / "models_resistors.spice").write_text(models)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    return "nokit"


def test_fake_kit_reads_like_the_kit(tmp_path, monkeypatch):
    name = fake_kit(tmp_path, monkeypatch)
    assert passives.figure("via", "high", 27.0, name) == pytest.approx(11.85)
    assert passives.width_bias("met3", "high", name) == pytest.approx(0.045)


@pytest.mark.parametrize("corner, models, call, says", [
    (CORNER, MODELS.replace(".param   tc2rvia= -1.903e-7\n", ""), "figure",
     "no temperature coefficients tc1rvia and tc2rvia"),
    (CORNER, MODELS + ".param   tc1rvia=  1.0e-3\n", "figure", "sets tc1rvia twice"),
    (CORNER.replace("sw_rcvia", "sw_rcvia9"), MODELS, "figure", "no sw_rcvia at res high"),
    (CORNER.replace("{4.5+corner_factor*7.35}", "{-20+corner_factor*7.35}"), MODELS, "figure",
     "is -12.65 ohm"),
    (CORNER, MODELS.replace("m3_dw = -0.025u", "m3_dw = -0.025"), "bias", "no m3_dw"),
    (CORNER.replace("sw_m3_dw", "sw_m3_dwx"), MODELS, "bias", "no sw_m3_dw at res high"),
    (CORNER, None, "figure", "models_resistors.spice")])
def test_broken_kit_fails(tmp_path, monkeypatch, corner, models, call, says):
    name = fake_kit(tmp_path, monkeypatch, corner, models)
    with pytest.raises(PassiveError, match=re.escape(says)):
        if call == "figure":
            passives.figure("via", "high", 27.0, name)
        else:
            passives.width_bias("met3", "high", name)


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(PassiveError, match="no kit nokit"):
        passives.figure("via", "high", 27.0, "nokit")
