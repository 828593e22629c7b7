# ------------------------------------------------------------------
# test_bench.py
# Cases for the program and access command benches
# ------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from wakes import bench, kit
from wakes.bench import BenchError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
RC_CASE = CASES / "otp16_rc.spice"
CELL_FILES = ["efuse_bit", "wl_driver", "sl_driver", "otp16"]
CONTROL = ROOT / "build" / "rtl" / "otp_ctrl.so"
SIGNOFF_NAMES = ["SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR"]
SOURCE_FINGERS = 30


# ------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------

def schematic(tmp_path, edits=()):
    """The four cells in one file, with each (old, new) edit applied."""
    text = "\n".join((ROOT / "cells" / f"{name}.spice").read_text() for name in CELL_FILES)
    for old, new in edits:
        assert old in text, f"{old!r} is not in the cells"
        text = text.replace(old, new)
    path = tmp_path / "cells.spice"
    path.write_text(text)
    return path


def setting_for(tmp_path, source):
    header = tmp_path / "header.spice"
    header.write_text("* dummy header\n.param vdd=5.0\n")
    folder = tmp_path / "run"
    folder.mkdir()
    return bench.Setting(Path(source), header, folder)


def signoff_environment(monkeypatch, setting):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(setting.netlist))
    monkeypatch.setenv("SIGNOFF_HEADER", str(setting.header))
    monkeypatch.setenv("SIGNOFF_DIR", str(setting.folder))


@pytest.fixture
def dummy_control(tmp_path, monkeypatch):
    path = tmp_path / "otp_ctrl.so"
    path.write_text("")
    monkeypatch.setattr(bench, "CONTROL_MODEL", path)
    return path


def dut_lines(setting):
    return (setting.folder / "dut.spice").read_text().splitlines()


def ngspice_output(lines):
    return "\n".join(["Circuit: test", "", *lines, "Note: Simulation executed from .control section"])


# ------------------------------------------------------------------
# Template
# ------------------------------------------------------------------

def test_render_replaces_every_placeholder():
    text = bench.render("@title@\nR1 a b @ohms@\n* @title@ again\n", {"title": "Deck", "ohms": 200.0})
    assert text == "Deck\nR1 a b 200.0\n* Deck again\n"


def test_render_reads_a_template_file(tmp_path):
    template = tmp_path / "deck.sp"
    template.write_text("@title@\n.end\n")
    assert bench.render(template, {"title": "Deck"}) == "Deck\n.end\n"


def test_render_placeholder_without_value():
    with pytest.raises(BenchError, match="template has no value for ohms"):
        bench.render("@title@\nR1 a b @ohms@\n", {"title": "Deck"})


def test_render_value_not_used():
    with pytest.raises(BenchError, match="template does not use ohms"):
        bench.render("@title@\n", {"title": "Deck", "ohms": 200.0})


# ------------------------------------------------------------------
# Measures
# ------------------------------------------------------------------

GOOD = ["m_x                 =  1.2e-03", "m_y                 =  5.0e-01 at=  1.0e-07"]


def test_measures_parse():
    values = bench.parse_measures(ngspice_output(GOOD), ["m_x", "m_y"])
    assert values == {"m_x": pytest.approx(1.2e-3), "m_y": pytest.approx(0.5)}


def test_measures_compact_form():
    values = bench.parse_measures("m_x = 1.2e-03\nm_y = 5.0e-01 at= 1.0e-07\n", ["m_x", "m_y"])
    assert values == {"m_x": pytest.approx(1.2e-3), "m_y": pytest.approx(0.5)}


MEASURE_FAULTS = {
    "absent": (GOOD[:1], "ngspice printed no value for m_y"),
    "twice": (GOOD + ["m_x                 =  1.3e-03"], "measure m_x printed twice"),
    "extra": (GOOD + ["m_z                 =  2.0e-03"], "unexpected measures m_z"),
    "unparsed": (GOOD[:1] + ["m_y                 =  5.0e-01 near 1.0e-07"], "not understood"),
    "text_value": (GOOD[:1] + ["m_y = unknown"], "not understood"),
    "out_of_interval": (GOOD + ["Error: measure  m_x  when(WHEN) : out of interval"],
                        "Error: measure"),
    "meas_failed": (GOOD + [" meas tran m_x when v(y)=0.9 rise=1 failed!"], "failed!"),
    "singular": (GOOD + ["Warning: singular matrix:  check node xdut.fn"], "singular matrix"),
    "timestep": (GOOD + ["doAnalyses: TRAN:  Timestep too small; time = 1.2e-08, "
                         "timestep = 1.25e-21: trouble with node xdut.sl"], "Timestep too small"),
    "empty": ([], "ngspice printed no value for m_x, m_y"),
}


@pytest.mark.parametrize("name", MEASURE_FAULTS)
def test_measure_faults(name):
    lines, says = MEASURE_FAULTS[name]
    with pytest.raises(BenchError, match=re.escape(says)):
        bench.parse_measures(ngspice_output(lines), ["m_x", "m_y"])


def test_empty_output_fails():
    with pytest.raises(BenchError, match="no value for m_x"):
        bench.parse_measures("", ["m_x"])


# ------------------------------------------------------------------
# Program figures
# ------------------------------------------------------------------

SELECTED = [19.2366e-3, 19.2368e-3]
LEAK = -3.08e-7


def program_values(selected=SELECTED, early=None, unselected=None):
    """Measures of both accesses, every unselected fuse at LEAK unless given."""
    values = {}
    for index, (bit, _) in enumerate(bench.PROGRAM_ACCESSES):
        values[f"m_early_{index}"] = (early or selected)[index]
        for other in range(bench.BITS):
            values[f"m_final_{index}_{other}"] = LEAK
        values[f"m_final_{index}_{bit}"] = selected[index]
        values.update((f"m_final_{index}_{other}", current)
                      for other, current in ((unselected or {}).get(index) or {}).items())
    return values


def test_program_figures_scaling():
    figures = bench.program_figures(program_values())
    assert [name for name, _ in figures] == ["i_fuse_ma", "i_unselected_ua"] * 2
    assert [value for _, value in figures] == pytest.approx([19.2366, 0.308, 19.2368, 0.308])


def test_program_accesses_are_bits_0_and_15():
    assert [bit for bit, _ in bench.PROGRAM_ACCESSES] == [0, 15]


# bits other than the selected one, first and last in the column
OTHERS = {0: (1, 15), 1: (0, 14)}


@pytest.mark.parametrize("current", [4.5e-6, -4.5e-6], ids=["positive", "negative"])
@pytest.mark.parametrize("place", [0, 1], ids=["first", "last"])
@pytest.mark.parametrize("index", [0, 1], ids=["bit0", "bit15"])
def test_largest_unselected_current(index, place, current):
    first, last = OTHERS[index]
    loud, quiet = (first, last) if place == 0 else (last, first)
    unselected = {index: {loud: current, quiet: 2.5e-6}}
    figures = bench.program_figures(program_values(unselected=unselected))
    largest = [value for name, value in figures if name == "i_unselected_ua"]
    assert largest[index] == pytest.approx(4.5)
    assert largest[1 - index] == pytest.approx(0.308)


@pytest.mark.parametrize("offset", [bench.SETTLE_TOLERANCE - 1e-4, -(bench.SETTLE_TOLERANCE - 1e-4)])
def test_settled_just_inside_passes(offset):
    early = [SELECTED[0], SELECTED[1] * (1 + offset)]
    figures = bench.program_figures(program_values(early=early))
    assert figures[2][1] == pytest.approx(19.2368)


@pytest.mark.parametrize("offset", [bench.SETTLE_TOLERANCE + 1e-4, -(bench.SETTLE_TOLERANCE + 1e-4)])
@pytest.mark.parametrize("index", [0, 1])
def test_not_settled_fails(index, offset):
    early = list(SELECTED)
    early[index] *= 1 + offset
    bit = bench.PROGRAM_ACCESSES[index][0]
    with pytest.raises(BenchError, match=f"bit {bit}: current not settled"):
        bench.program_figures(program_values(early=early))


@pytest.mark.parametrize("current", [0.0, -1e-3])
@pytest.mark.parametrize("index", [0, 1])
def test_no_program_current_fails(index, current):
    selected = list(SELECTED)
    selected[index] = current
    bit = bench.PROGRAM_ACCESSES[index][0]
    with pytest.raises(BenchError, match=f"bit {bit}: no program current"):
        bench.program_figures(program_values(selected=selected))


# ------------------------------------------------------------------
# Access figures
# ------------------------------------------------------------------

def test_access_figures_scaling():
    # ngspice reads the current delivered by Vsupply as negative
    figures = bench.access_figures({"m_supply_peak": -7.554e-4, "m_source_peak": 5.86e-7})
    assert [name for name, _ in figures] == ["i_vdd_peak_ma", "i_source_peak_ua"]
    assert [value for _, value in figures] == pytest.approx([0.7554, 0.586])


def test_access_negative_source_current_clipped():
    figures = dict(bench.access_figures({"m_supply_peak": -7.554e-4, "m_source_peak": -2.0e-9}))
    assert figures["i_source_peak_ua"] == 0.0


def test_access_positive_supply_current_clipped():
    figures = dict(bench.access_figures({"m_supply_peak": 1.0e-6, "m_source_peak": 5.86e-7}))
    assert figures["i_vdd_peak_ma"] == 0.0


# ------------------------------------------------------------------
# Sign-off environment
# ------------------------------------------------------------------

def test_setting_from_environment(tmp_path, monkeypatch):
    setting = setting_for(tmp_path, schematic(tmp_path))
    signoff_environment(monkeypatch, setting)
    assert bench.setting_from_environment() == setting


@pytest.mark.parametrize("name", SIGNOFF_NAMES)
@pytest.mark.parametrize("empty", [False, True], ids=["unset", "empty"])
def test_setting_variable_missing(tmp_path, monkeypatch, name, empty):
    signoff_environment(monkeypatch, setting_for(tmp_path, schematic(tmp_path)))
    if empty:
        monkeypatch.setenv(name, "")
    else:
        monkeypatch.delenv(name)
    with pytest.raises(BenchError, match=f"{name} not set"):
        bench.setting_from_environment()


@pytest.mark.parametrize("name", ["SIGNOFF_NETLIST", "SIGNOFF_HEADER"])
def test_setting_file_missing(tmp_path, monkeypatch, name):
    signoff_environment(monkeypatch, setting_for(tmp_path, schematic(tmp_path)))
    monkeypatch.setenv(name, str(tmp_path / "absent.spice"))
    with pytest.raises(BenchError, match="absent.spice does not exist"):
        bench.setting_from_environment()


def test_control_model_missing(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "CONTROL_MODEL", tmp_path / "build" / "rtl" / "otp_ctrl.so")
    with pytest.raises(BenchError, match="otp_ctrl.so is missing"):
        bench.control_model()


def test_control_model_present(dummy_control):
    assert bench.control_model() == dummy_control


# ------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------

def netlist_source(tmp_path, form):
    return schematic(tmp_path) if form == "schematic" else RC_CASE


def assert_deck(deck, expected, setting, control):
    assert not bench.PLACEHOLDER.search(deck)
    assert f".include {setting.header.resolve()}" in deck
    assert f".include {(setting.folder / 'dut.spice').resolve()}" in deck
    assert f'simulation="{control.resolve()}"' in deck
    assert len(set(expected)) == len(expected)
    for name in expected:
        assert re.search(rf"^meas tran {name} ", deck, re.MULTILINE), name

    lines = dut_lines(setting)
    assert sum(line.startswith("vfuse") for line in lines) == bench.BITS
    assert sum(line.startswith("vsource") for line in lines) == SOURCE_FINGERS
    return [line.split() for line in lines if line.startswith("rfuse")]


@pytest.mark.parametrize("form", ["schematic", "rc"])
def test_program_deck(tmp_path, dummy_control, form):
    setting = setting_for(tmp_path, netlist_source(tmp_path, form))
    deck, expected = bench.program_deck(setting, "otp16")
    blown = assert_deck(deck, expected, setting, dummy_control)
    assert sorted(expected) == sorted([f"m_early_{index}" for index in range(2)] +
                                      [f"m_final_{index}_{bit}" for index in range(2)
                                       for bit in range(bench.BITS)])
    assert sorted(fields[0] for fields in blown) == ["rfuse0", "rfuse15"]
    assert all(float(fields[3]) == 200.0 and len(fields) == 4 for fields in blown)
    assert "Rroute  vpp vdd 10" in deck
    assert re.search(r"^Xdut vdd 0 werp0 ", deck, re.MULTILINE)


@pytest.mark.parametrize("form", ["schematic", "rc"])
def test_access_deck(tmp_path, dummy_control, form):
    setting = setting_for(tmp_path, netlist_source(tmp_path, form))
    deck, expected = bench.access_deck(setting, "otp16")
    blown = assert_deck(deck, expected, setting, dummy_control)
    assert expected == ["m_supply_peak", "m_source_peak"]
    assert blown == []
    total = " + ".join(f"i(v.xdut.vsource{index})" for index in range(SOURCE_FINGERS))
    assert f"let source_current = {total}\n" in deck
    assert "tran 20p 140n 0 20p" in deck


def test_deck_without_control_model_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "CONTROL_MODEL", tmp_path / "otp_ctrl.so")
    setting = setting_for(tmp_path, schematic(tmp_path))
    with pytest.raises(BenchError, match="otp_ctrl.so is missing"):
        bench.program_deck(setting, "otp16")


FUSE_LINE = "XR1   SL  FN   sky130_fd_pr__res_generic_po w=0.8 l=1.65\n"


@pytest.mark.parametrize("name", ["program", "access"])
def test_netlist_without_fuse_fails(tmp_path, monkeypatch, capsys, dummy_control, name):
    setting = setting_for(tmp_path, schematic(tmp_path, [(FUSE_LINE, "")]))
    signoff_environment(monkeypatch, setting)
    assert bench.main([name]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith(f"BENCH FAIL {name}: ")
    assert "bit 0: no fuse between sl and xbit0_fn" in captured.err


def test_main_without_signoff_environment(monkeypatch, capsys):
    for name in SIGNOFF_NAMES:
        monkeypatch.delenv(name, raising=False)
    assert bench.main(["program"]) == 1
    assert "BENCH FAIL program: SIGNOFF_NETLIST, SIGNOFF_HEADER" in capsys.readouterr().err


def test_main_wrong_cell(tmp_path, monkeypatch, capsys, dummy_control):
    signoff_environment(monkeypatch, setting_for(tmp_path, schematic(tmp_path)))
    assert bench.main(["program", "--cell", "otp17"]) == 1
    assert "BENCH FAIL program: " in capsys.readouterr().err


# ------------------------------------------------------------------
# ngspice run
# ------------------------------------------------------------------

def test_program_bench_runs(tmp_path, monkeypatch, capsys):
    if not CONTROL.is_file():
        pytest.fail(f"{CONTROL} is missing; build it with make rtl")
    monkeypatch.setattr(bench, "CONTROL_MODEL", CONTROL)
    header = tmp_path / "header.spice"
    header.write_text(kit.header("tt") + ".temp 27\n.param vdd=5.0\n")
    folder = tmp_path / "run"
    folder.mkdir()
    signoff_environment(monkeypatch, bench.Setting(schematic(tmp_path), header, folder))

    code = bench.main(["program"])
    captured = capsys.readouterr()
    assert code == 0, captured.err
    figures = [re.fullmatch(r"(\w+) = (\S+)", line).groups() for line in captured.out.splitlines()]
    assert [name for name, _ in figures] == ["i_fuse_ma", "i_unselected_ua"] * 2
    for name, value in figures:
        if name == "i_fuse_ma":
            assert 15 < float(value) < 25, captured.out
        else:
            assert 0 <= float(value) < 10, captured.out
    assert (folder / "program" / "deck.sp").is_file()
    assert "m_final_1_15" in (folder / "program" / "ngspice.out").read_text()
