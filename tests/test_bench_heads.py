# ------------------------------------------------------------------
# test_bench_heads.py
# Fuse heads of the program bench on an extraction
# ------------------------------------------------------------------

import math
import re
import tomllib
from pathlib import Path

import pytest

from wakes import bench, netlist, size
from wakes.bench import BenchError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
RC_CASE = CASES / "otp16_rc.spice"
INPUTS = ROOT / "design" / "otp16_inputs.toml"
CELL_FILES = ["efuse_bit", "wl_driver", "sl_driver", "bl_sense", "otp16"]
BLOWN = {bit: bench.PROGRAM_FUSE_OHMS for bit, _ in bench.PROGRAM_ACCESSES}

# Cathode of bit 0 in the rc case: Rw793 and Rw794 from the fuse terminal
# to xbit0_fn__label11xt0, where the FN wiring branches.
CATHODE_WIRES = ("rw793", "rw794")
CATHODE_OHMS = (12.2216, 7.97472)
CATHODE_LINE = "Rw793 xbit0_fn__label174xh0 xbit0_fn__label174xh1 12.2216"

# sky130A at the nominal and high resistor corners (ohm/sq or ohm per cut)
# and the temperature coefficients of models_resistors.spice, which
# ngspice refers to 27 C.
KIT_FIGURES = {
    #          nominal  high     tc1        tc2
    "poly":  (48.2,    55.6,    8.916e-4,  8.443e-7),
    "li1":   (12.3,    14.8,    6.045e-4, -3.693e-7),
    "licon": (145.0,   229.0,   1.249e-3, -6.647e-6),
    "mcon":  (9.3,     18.61,   1.067e-3, -5.324e-6),
    "via":   (4.5,     11.85,   1.081e-3, -1.903e-7),
    "via2":  (3.41,    6.623,   2.366e-3, -1.025e-5),
}


# ------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------

def shares(head):
    return tomllib.loads(INPUTS.read_text())["program"]["heads"][head]


def hand_figure(head, chain):
    """A head at res high, 125 C: the larger of the mesh, each element at its
    own corner, and the chain times the mesh at the corner over its sum."""
    split = shares(head)
    delta = 125.0 - 27.0
    mesh = 0.0
    for element, ohms in split.items():
        nominal, high, first, second = KIT_FIGURES[element]
        mesh += ohms * high / nominal * (1 + first * delta + second * delta ** 2)
    return max(mesh, chain * mesh / sum(split.values()))


def rc_setting(tmp_path, edits=(), res="high", temp=125.0):
    """The rc case with each (old, new) edit, at a resistor corner and temperature."""
    text = RC_CASE.read_text()
    for old, new in edits:
        assert old in text, f"{old!r} is not in the rc case"
        text = text.replace(old, new)
    path = tmp_path / "otp16_rc.spice"
    path.write_text(text)
    return setting_for(tmp_path, path, res, temp)


def setting_for(tmp_path, path, res="high", temp=125.0):
    header = tmp_path / "header.spice"
    header.write_text("* dummy header\n.param vdd=5.0\n")
    folder = tmp_path / "run"
    folder.mkdir(exist_ok=True)
    return bench.Setting(Path(path), header, folder, res, temp)


def schematic(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text("\n".join((ROOT / "cells" / f"{name}.spice").read_text() for name in CELL_FILES))
    return path


def resistors(path):
    """Value of every r element of a written netlist, by name."""
    found = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("r"):
            found[words[0]] = float(words[3])
    return found


def plain_copy(setting, tmp_path):
    """The copy that netlist.write gives without heads at any corner."""
    path = tmp_path / "plain.spice"
    netlist.write(netlist.read(setting.netlist, "otp16"), path, BLOWN)
    return path


@pytest.fixture
def dummy_control(tmp_path, monkeypatch):
    path = tmp_path / "otp_ctrl.so"
    path.write_text("")
    monkeypatch.setattr(bench, "CONTROL_MODEL", path)
    return path


# ------------------------------------------------------------------
# Head figures
# ------------------------------------------------------------------

def test_one_head_against_hand_figure(tmp_path, dummy_control):
    setting = rc_setting(tmp_path)
    bench.program_deck(setting, "otp16")
    written = resistors(setting.folder / "dut.spice")
    expected = hand_figure("cathode", sum(CATHODE_OHMS))
    assert sum(written[name] for name in CATHODE_WIRES) == pytest.approx(expected, rel=1e-9)
    for name, ohms in zip(CATHODE_WIRES, CATHODE_OHMS):
        assert written[name] / ohms == pytest.approx(expected / sum(CATHODE_OHMS), rel=1e-9)


def test_only_the_head_chains_change(tmp_path, dummy_control):
    setting = rc_setting(tmp_path)
    bench.program_deck(setting, "otp16")
    macro, heads = bench.fuse_heads(netlist.read(setting.netlist, "otp16"), setting)
    chained = {name for head in heads for name in head.wires}
    assert len(heads) == 2 * bench.BITS
    assert set(CATHODE_WIRES) <= chained

    written = (setting.folder / "dut.spice").read_text().splitlines()
    plain = plain_copy(setting, tmp_path).read_text().splitlines()
    assert len(written) == len(plain)
    changed = {mine.split()[0] for mine, other in zip(written, plain) if mine != other}
    assert changed == chained


@pytest.mark.parametrize("chain, taken", [
    (45.0, "extracted"),
    (15.0, "mesh"),
    (1.001, "extracted"),
    (0.999, "mesh"),
], ids=["far_above", "far_below", "just_above", "just_below"])
def test_larger_of_chain_and_mesh(tmp_path, dummy_control, chain, taken):
    # A chain under 2 ohm stands for that fraction of the sum of the shares,
    # so the scaled chain lies just past the mesh figure on either side.
    total = chain * sum(shares("cathode").values()) if chain < 2 else chain
    first = total - CATHODE_OHMS[1]
    setting = rc_setting(tmp_path, [(CATHODE_LINE, CATHODE_LINE.replace("12.2216", repr(first)))])
    bench.program_deck(setting, "otp16")
    written = resistors(setting.folder / "dut.spice")
    figure = sum(written[name] for name in CATHODE_WIRES)
    mesh = hand_figure("cathode", 0.0)
    assert figure == pytest.approx(hand_figure("cathode", total), rel=1e-9)
    if taken == "mesh":
        assert figure == pytest.approx(mesh, rel=1e-12)
    else:
        assert figure > mesh * (1 + 5e-4)


def test_head_figures_take_an_extracted_figure():
    heads = tomllib.loads(INPUTS.read_text())["program"]["heads"]
    figures = size.head_figures(heads, "typical", 27.0, extracted={"cathode": 40.0})
    assert figures["cathode"] == pytest.approx(40.0, rel=1e-12)
    assert figures["anode"] == size.head_figures(heads, "typical", 27.0)["anode"]


def test_schematic_is_unchanged(tmp_path, dummy_control, capsys):
    setting = setting_for(tmp_path, schematic(tmp_path), "high", 125.0)
    deck, _ = bench.program_deck(setting, "otp16")
    written = (setting.folder / "dut.spice").read_text()
    assert written == plain_copy(setting, tmp_path).read_text()

    bare = bench.Setting(setting.netlist, setting.header, setting.folder)
    assert bench.program_deck(bare, "otp16")[0] == deck
    assert (setting.folder / "dut.spice").read_text() == written
    assert capsys.readouterr().err == ""


def test_heads_printed_for_the_programmed_bits(tmp_path, dummy_control, capsys):
    setting = rc_setting(tmp_path)
    bench.program_deck(setting, "otp16")
    captured = capsys.readouterr()
    assert captured.out == ""
    lines = captured.err.splitlines()
    assert "res high, 125 C" in lines[0]
    rows = [line.split() for line in lines if re.match(r"\s*\d+\s+(cathode|anode)\s", line)]
    assert [(int(row[0]), row[1]) for row in rows] == \
        [(bit, head) for bit, _ in bench.PROGRAM_ACCESSES for head in ("cathode", "anode")]
    cathode = rows[0]
    assert float(cathode[2]) == pytest.approx(sum(CATHODE_OHMS), abs=0.005)
    assert float(cathode[-1]) == pytest.approx(hand_figure("cathode", sum(CATHODE_OHMS)), abs=0.005)
    # The sign-off reads every "name = number" line of a command as a figure.
    assert not any(re.match(r"\s*[A-Za-z_]\w*\s*=", line) for line in lines)


# ------------------------------------------------------------------
# Faults
# ------------------------------------------------------------------

BROKEN_CHAINS = {
    "branch_at_terminal": ([(CATHODE_LINE, CATHODE_LINE + "\nRwx xbit0_fn__label174xh0 xbit0_fn__label11xt2 5.0")],
                           "2 wires from xbit0_fn__label174xh0"),
    "dead_end": ([("Rw794 xbit0_fn__label174xh1 xbit0_fn__label11xt0 7.97472\n", "")],
                 "0 wires from xbit0_fn__label174xh1"),
    "garbled_wire": ([(CATHODE_LINE, CATHODE_LINE.replace("12.2216", "12.2216x"))],
                     "rw793 of 12.2216x ohm"),
    "negative_wire": ([(CATHODE_LINE, CATHODE_LINE.replace("12.2216", "-12.2216"))],
                      "rw793 of -12.2216 ohm"),
    "zero_wire": ([(CATHODE_LINE, CATHODE_LINE.replace("12.2216", "0"))], "rw793 of 0 ohm"),
    "nan_wire": ([(CATHODE_LINE, CATHODE_LINE.replace("12.2216", "nan"))], "rw793 of nan ohm"),
    "terminal_on_net": ([("X182 xbit0_fn__label174xh0 ", "X182 xbit0_fn ")],
                        "terminal xbit0_fn of bit 0 is on no wire piece"),
    "shared_head": ([("X0 xbit15_fn__label162xh0 SL__label163xh0 ", "X0 xbit15_fn__label162xh0 SL__label175xh0 ")],
                    "in the heads of bits 0 and 15"),
}


@pytest.mark.parametrize("name", BROKEN_CHAINS)
def test_broken_chain_fails(tmp_path, dummy_control, name):
    edits, says = BROKEN_CHAINS[name]
    setting = rc_setting(tmp_path, edits)
    with pytest.raises(BenchError, match=re.escape(says)):
        bench.program_deck(setting, "otp16")


@pytest.mark.parametrize("res, temp", [(None, 125.0), ("high", None), ("medium", 125.0),
                                       ("high", math.nan), ("high", "125")])
def test_corner_the_bench_cannot_name_fails(tmp_path, dummy_control, res, temp):
    setting = rc_setting(tmp_path, res=res, temp=temp)
    with pytest.raises(BenchError, match="resistor corner and temperature"):
        bench.program_deck(setting, "otp16")


@pytest.mark.parametrize("figure", [math.nan, 0.0, -30.0, math.inf, None, "40"])
def test_head_figure_not_a_positive_number_fails(tmp_path, dummy_control, monkeypatch, figure):
    monkeypatch.setattr(size, "head_figures",
                        lambda *args, **kwargs: {"cathode": figure, "anode": 30.0})
    with pytest.raises(BenchError, match="is not a positive number"):
        bench.program_deck(rc_setting(tmp_path), "otp16")


def test_missing_inputs_fail(tmp_path, dummy_control, monkeypatch):
    monkeypatch.setattr(bench, "INPUTS", tmp_path / "otp16_inputs.toml")
    with pytest.raises(BenchError, match="otp16_inputs.toml"):
        bench.program_deck(rc_setting(tmp_path), "otp16")


def test_main_fails_on_a_broken_chain(tmp_path, dummy_control, monkeypatch, capsys):
    edits, _ = BROKEN_CHAINS["dead_end"]
    setting = rc_setting(tmp_path, edits)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(setting.netlist))
    monkeypatch.setenv("SIGNOFF_HEADER", str(setting.header))
    monkeypatch.setenv("SIGNOFF_DIR", str(setting.folder))
    monkeypatch.setenv("SIGNOFF_RES", "high")
    monkeypatch.setenv("SIGNOFF_TEMP", "125")
    assert bench.main(["program"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("BENCH FAIL program: ") and "0 wires from" in captured.err


# ------------------------------------------------------------------
# Corner of the run
# ------------------------------------------------------------------

def environment(monkeypatch, tmp_path, res, temp):
    setting = setting_for(tmp_path, schematic(tmp_path))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(setting.netlist))
    monkeypatch.setenv("SIGNOFF_HEADER", str(setting.header))
    monkeypatch.setenv("SIGNOFF_DIR", str(setting.folder))
    for name, value in (("SIGNOFF_RES", res), ("SIGNOFF_TEMP", temp)):
        if value is None:
            monkeypatch.delenv(name, raising=False)
        else:
            monkeypatch.setenv(name, value)


@pytest.mark.parametrize("res, temp, expected", [("typ", "27", ("typical", 27.0)),
                                                 ("high", "125", ("high", 125.0)),
                                                 ("low", "-40", ("low", -40.0)),
                                                 (None, None, (None, None))])
def test_corner_from_environment(tmp_path, monkeypatch, res, temp, expected):
    environment(monkeypatch, tmp_path, res, temp)
    setting = bench.setting_from_environment()
    assert (setting.res, setting.temp) == expected


@pytest.mark.parametrize("res, temp", [("medium", "27"), ("typical", "27"), ("high", "hot"),
                                       ("high", "nan"), ("high", "inf")])
def test_garbled_corner_in_environment_fails(tmp_path, monkeypatch, res, temp):
    environment(monkeypatch, tmp_path, res, temp)
    with pytest.raises(BenchError, match="SIGNOFF_(RES|TEMP)"):
        bench.setting_from_environment()
