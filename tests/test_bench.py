# ------------------------------------------------------------------
# test_bench.py
# Cases for the program, access and trip benches
# ------------------------------------------------------------------

import math
import re
import sys
import tomllib
from pathlib import Path

import pytest

from wakes import bench, kit, lut, netlist, size, sizes
from wakes.bench import BenchError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
RC_CASE = CASES / "otp16_rc.spice"
CELL_FILES = ["efuse_bit", "wl_driver", "sl_driver", "bl_sense", "otp16"]
CONTROL = ROOT / "build" / "rtl" / "otp_ctrl.so"
SIGNOFF_NAMES = ["SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR"]
SOURCE_FINGERS = sizes.load(ROOT / "design" / "otp16_sizes.toml")["sl_driver"]["mp"]["fingers"]


# ------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------

def schematic(tmp_path, edits=()):
    """The cells in one file, with each (old, new) edit applied."""
    text = "\n".join((ROOT / "cells" / f"{name}.spice").read_text() for name in CELL_FILES)
    for old, new in edits:
        assert old in text, f"{old!r} is not in the cells"
        text = text.replace(old, new)
    path = tmp_path / "cells.spice"
    path.write_text(text)
    return path


def setting_for(tmp_path, source, res=None, temp=None):
    header = tmp_path / "header.spice"
    header.write_text("* dummy header\n.param vdd=5.0\n")
    folder = tmp_path / "run"
    folder.mkdir()
    return bench.Setting(Path(source), header, folder, res, temp)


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


def transient_values(selected=SELECTED, early=None):
    """Measures of the program transient, early and final current of each access."""
    values = {}
    for index, _ in enumerate(bench.PROGRAM_ACCESSES):
        values[f"m_early_{index}"] = (early or selected)[index]
        values[f"m_final_{index}"] = selected[index]
    return values


def static_values(selected=SELECTED, unselected=None):
    """Measures of the operating point, every unselected fuse at LEAK unless given."""
    values = {}
    for index, (bit, _) in enumerate(bench.PROGRAM_ACCESSES):
        for other in range(bench.BITS):
            values[f"m_static_{index}_{other}"] = LEAK
        values[f"m_static_{index}_{bit}"] = selected[index]
        values.update((f"m_static_{index}_{other}", current)
                      for other, current in ((unselected or {}).get(index) or {}).items())
    return values


def figures_of(transient=None, static=None):
    currents = bench.program_currents(transient or transient_values())
    return bench.program_figures(currents, static or static_values())


def test_program_figures_scaling():
    figures = figures_of()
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
    figures = figures_of(static=static_values(unselected=unselected))
    largest = [value for name, value in figures if name == "i_unselected_ua"]
    assert largest[index] == pytest.approx(4.5)
    assert largest[1 - index] == pytest.approx(0.308)


@pytest.mark.parametrize("offset", [bench.SETTLE_TOLERANCE - 1e-4, -(bench.SETTLE_TOLERANCE - 1e-4)])
def test_settled_just_inside_passes(offset):
    early = [SELECTED[0], SELECTED[1] * (1 + offset)]
    figures = figures_of(transient_values(early=early))
    assert figures[2][1] == pytest.approx(19.2368)


@pytest.mark.parametrize("offset", [bench.SETTLE_TOLERANCE + 1e-4, -(bench.SETTLE_TOLERANCE + 1e-4)])
@pytest.mark.parametrize("index", [0, 1])
def test_not_settled_fails(index, offset):
    early = list(SELECTED)
    early[index] *= 1 + offset
    bit = bench.PROGRAM_ACCESSES[index][0]
    with pytest.raises(BenchError, match=f"bit {bit}: current not settled"):
        bench.program_currents(transient_values(early=early))


@pytest.mark.parametrize("current", [0.0, -1e-3])
@pytest.mark.parametrize("index", [0, 1])
def test_no_program_current_fails(index, current):
    selected = list(SELECTED)
    selected[index] = current
    bit = bench.PROGRAM_ACCESSES[index][0]
    with pytest.raises(BenchError, match=f"bit {bit}: no program current"):
        bench.program_currents(transient_values(selected=selected))


@pytest.mark.parametrize("offset", [bench.SETTLE_TOLERANCE - 1e-4, -(bench.SETTLE_TOLERANCE - 1e-4)])
def test_operating_point_just_inside_the_transient_passes(offset):
    static = [SELECTED[0] * (1 + offset), SELECTED[1]]
    figures = figures_of(static=static_values(selected=static))
    assert figures[0][1] == pytest.approx(19.2366)


@pytest.mark.parametrize("offset", [bench.SETTLE_TOLERANCE + 1e-4, -(bench.SETTLE_TOLERANCE + 1e-4)])
@pytest.mark.parametrize("index", [0, 1])
def test_operating_point_off_the_transient_fails(index, offset):
    static = list(SELECTED)
    static[index] *= 1 + offset
    bit = bench.PROGRAM_ACCESSES[index][0]
    with pytest.raises(BenchError, match=f"bit {bit}: operating point gives"):
        figures_of(static=static_values(selected=static))


# ------------------------------------------------------------------
# Access figures
# ------------------------------------------------------------------

def test_access_figures_scaling():
    # ngspice reads the current delivered by Vsupply as negative
    figures = bench.access_figures({"m_supply_peak": -7.554e-4, "m_source_peak": 5.86e-7})
    assert [name for name, _ in figures] == ["i_vdd_peak_ma", "i_source_peak_ua"]
    assert [value for _, value in figures] == pytest.approx([0.7554, 0.586])


def test_access_negative_source_current_fails():
    with pytest.raises(BenchError, match="source-line PMOS current of -2.000e-09 A"):
        bench.access_figures({"m_supply_peak": -7.554e-4, "m_source_peak": -2.0e-9})


@pytest.mark.parametrize("peak", [1.0e-6, 0.0])
def test_access_supply_current_of_wrong_sign_fails(peak):
    with pytest.raises(BenchError, match="supply delivers no current"):
        bench.access_figures({"m_supply_peak": peak, "m_source_peak": 5.86e-7})


def test_access_both_signs_wrong_fails():
    with pytest.raises(BenchError):
        bench.access_figures({"m_supply_peak": 2e-3, "m_source_peak": -5e-3})


def test_access_zero_source_current_passes():
    figures = dict(bench.access_figures({"m_supply_peak": -7.554e-4, "m_source_peak": 0.0}))
    assert figures["i_source_peak_ua"] == 0.0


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
    setting = setting_for(tmp_path, netlist_source(tmp_path, form), "high", 125.0)
    deck, expected = bench.program_deck(setting, "otp16")
    blown = assert_deck(deck, expected, setting, dummy_control)
    assert sorted(expected) == ["m_early_0", "m_early_1", "m_final_0", "m_final_1"]
    assert sorted(fields[0] for fields in blown) == ["rfuse0", "rfuse15"]
    assert all(float(fields[3]) == 200.0 and len(fields) == 4 for fields in blown)
    assert "Vsupply vpp 0 {vdd}\nRroute  vpp vdd 10\n" in deck
    assert re.search(r"^Xdut vdd 0 werp0 ", deck, re.MULTILINE)


@pytest.mark.parametrize("form", ["schematic", "rc"])
def test_static_deck(tmp_path, dummy_control, form):
    setting = setting_for(tmp_path, netlist_source(tmp_path, form), "high", 125.0)
    bench.program_deck(setting, "otp16")
    deck, expected = bench.static_deck(setting, "otp16")
    assert not bench.PLACEHOLDER.search(deck)
    assert f".include {(setting.folder / 'dut.spice').resolve()}" in deck
    assert sorted(expected) == sorted(f"m_static_{index}_{other}" for index in range(2)
                                      for other in range(bench.BITS))
    for name in expected:
        assert re.search(rf"^let {name} = i\(v\.xdut{name[9]}\.vfuse{name[11:]}\)$", deck,
                         re.MULTILINE), name
        assert f" {name}" in deck.splitlines()[deck.splitlines().index("op") + 1 + len(expected)]

    for index, bit in enumerate((0, 15)):
        assert f"Vsupply{index} vpp{index} 0 {{vdd}}\nRroute{index}  vpp{index} vdd{index} 10\n" in deck
        assert re.search(rf"^Xdut{index} vdd{index} 0 werp0_{index} .* output{index} otp16$", deck,
                         re.MULTILINE)
        words = dict(re.findall(rf"^Vwerp(\d+)_{index} werp\d+_{index} 0 (\S+)$", deck, re.MULTILINE))
        assert words == {str(other): "{vdd}" if other == bit else "0" for other in range(bench.BITS)}
        assert f"v(xdut{index}.xsense_ln)=0" in deck
    levels = dict(re.findall(r"^V(\w+)\s+\w+\s+0 (\S+)$", deck, re.MULTILINE))
    assert {port: levels[port] for port in bench.PROGRAM_LEVELS} == \
        {port: str(level) for port, level in bench.PROGRAM_LEVELS.items()}
    assert bench.PROGRAM_LEVELS == {"pgm_en": "{vdd}", "wlen_rd": 0, "load_n": 0, "load_t": 0,
                                    "bl_pcg": "{vdd}", "saenb": "{vdd}"}


def test_static_deck_without_latch_net_fails(tmp_path, dummy_control):
    source = schematic(tmp_path, [(" LN ", " LQ ")])
    setting = setting_for(tmp_path, source)
    bench.program_deck(setting, "otp16")
    with pytest.raises(BenchError, match="no latch net xsense_ln"):
        bench.static_deck(setting, "otp16")


def test_static_deck_without_transient_fails(tmp_path):
    setting = setting_for(tmp_path, schematic(tmp_path))
    with pytest.raises(BenchError, match="dut.spice is missing"):
        bench.static_deck(setting, "otp16")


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
    assert "Vsupply vpp 0 {vdd}\nRroute  vpp vdd 10\n" in deck
    assert re.search(r"^Xdut vdd 0 werp0 ", deck, re.MULTILINE)


def test_deck_without_control_model_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "CONTROL_MODEL", tmp_path / "otp_ctrl.so")
    setting = setting_for(tmp_path, schematic(tmp_path))
    with pytest.raises(BenchError, match="otp_ctrl.so is missing"):
        bench.program_deck(setting, "otp16")


FUSE_LINE = re.search(r"^XR1 .*\n", (ROOT / "cells" / "efuse_bit.spice").read_text(),
                      re.MULTILINE).group(0)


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

def tool_program(temp):
    """Tool figures (i_fuse_ma, i_unselected_ua) of the schematic at tt, 5.0 V."""
    table = lut.load(ROOT / "build" / "lut", "tt", temp)
    condition = size.Condition("tt", "tt", "typical", 5.0, temp)
    row = size.predictions(sizes.load(ROOT / "design" / "otp16_sizes.toml"), [condition],
                           {("tt", temp): table})[0]
    return row["schematic"] * 1e3, row["unselected"] * 1e6


# At 125 C the unselected leakage is large enough to compare with the
# tool's tables. Both tool figures are independent of the bench.
def test_program_bench_runs(tmp_path, monkeypatch, capsys):
    if not CONTROL.is_file():
        pytest.fail(f"{CONTROL} is missing; build it with make rtl")
    monkeypatch.setattr(bench, "CONTROL_MODEL", CONTROL)
    header = tmp_path / "header.spice"
    header.write_text(kit.header("tt") + ".temp 125\n.param vdd=5.0\n")
    folder = tmp_path / "run"
    folder.mkdir()
    signoff_environment(monkeypatch, bench.Setting(schematic(tmp_path), header, folder))

    code = bench.main(["program"])
    captured = capsys.readouterr()
    assert code == 0, captured.err
    figures = [re.fullmatch(r"(\w+) = (\S+)", line).groups() for line in captured.out.splitlines()]
    assert [name for name, _ in figures] == ["i_fuse_ma", "i_unselected_ua"] * 2
    selected, unselected = tool_program(125.0)
    for name, value in figures:
        if name == "i_fuse_ma":
            assert float(value) == pytest.approx(selected, rel=0.01), captured.out
        else:
            assert float(value) == pytest.approx(unselected, rel=0.1), captured.out
    assert "m_final_1" in (folder / "program" / "ngspice.out").read_text()
    static = (folder / "program_op" / "ngspice.out").read_text()
    leak = max(abs(float(value)) for name, value in
               re.findall(r"^(m_static_1_\d+) = (\S+)$", static, re.MULTILINE) if name != "m_static_1_15")
    assert figures[3][1] == f"{leak * 1e6:.6g}"


# ------------------------------------------------------------------
# Trip bench
# ------------------------------------------------------------------

# 100 ohm to 1 Mohm needs ten halvings on log R to come within 1 %
TRIP_HALVINGS = 10
TRIP_NAMES = ["r_trip_normal_kohm", "r_trip_test_kohm", "trip_ratio", "i_read_ua", "v_m_v"]


def counted(reads_high):
    """reads_high that also keeps every resistance it was asked about."""
    reads = []

    def wrapper(ohms):
        reads.append(ohms)
        return reads_high(ohms)
    return wrapper, reads


def assert_bracket(bracket, crossing, rising):
    below, above, direction = bracket
    assert below <= crossing <= above
    assert above / below <= 1 + bench.TRIP_TOLERANCE
    assert direction is rising


@pytest.mark.parametrize("crossing", [100.1, 6e3, 999e3], ids=["low_end", "middle", "high_end"])
def test_bisect_log_brackets_crossing(crossing):
    bracket = bench.bisect_log(lambda ohms: ohms > crossing, bench.TRIP_LOW, bench.TRIP_HIGH)
    assert_bracket(bracket, crossing, True)


def test_bisect_log_falling_curve():
    bracket = bench.bisect_log(lambda ohms: ohms < 6e3, bench.TRIP_LOW, bench.TRIP_HIGH)
    assert_bracket(bracket, 6e3, False)


@pytest.mark.parametrize("level", [False, True], ids=["low", "high"])
def test_bisect_log_without_crossing(level):
    state = "high" if level else "low"
    with pytest.raises(BenchError, match=f"no crossing .* output is {state} at both"):
        bench.bisect_log(lambda ohms: level, bench.TRIP_LOW, bench.TRIP_HIGH)


def test_bisect_log_range_within_tolerance():
    reads_high, reads = counted(lambda ohms: ohms > 1005.0)
    assert bench.bisect_log(reads_high, 1000.0, 1010.0) == (1000.0, 1010.0, True)
    assert reads == [1000.0, 1010.0]


def test_bisect_log_range_just_outside_tolerance():
    reads_high, reads = counted(lambda ohms: ohms > 1005.0)
    assert_bracket(bench.bisect_log(reads_high, 1000.0, 1011.0), 1005.0, True)
    assert len(reads) == 3


def test_bisect_log_step_limit_hit():
    with pytest.raises(BenchError, match=f"after {TRIP_HALVINGS - 1} steps"):
        bench.bisect_log(lambda ohms: ohms > 6e3, bench.TRIP_LOW, bench.TRIP_HIGH,
                         steps=TRIP_HALVINGS - 1)


def test_bisect_log_step_limit_just_enough():
    bracket = bench.bisect_log(lambda ohms: ohms > 6e3, bench.TRIP_LOW, bench.TRIP_HIGH,
                               steps=TRIP_HALVINGS)
    assert_bracket(bracket, 6e3, True)


@pytest.mark.parametrize("low, high", [(1e3, 1e3), (1e4, 1e3), (0.0, 1e3), (-100.0, 1e3),
                                       (100.0, float("nan"))],
                         ids=["equal", "falling", "zero", "negative", "nan"])
def test_bisect_log_bad_range(low, high):
    with pytest.raises(BenchError, match="not increasing and positive"):
        bench.bisect_log(lambda ohms: ohms > 500.0, low, high)


@pytest.mark.parametrize("crossing, reads", [(6e3, 2), (5.9e3, 4), (6.3e3, 4), (150.0, 8), (9e5, 9)],
                         ids=["inside", "just_below", "just_above", "low_end", "high_end"])
def test_bracket_log_widens_until_it_holds_the_crossing(crossing, reads):
    reads_high, asked = counted(lambda ohms: ohms > crossing)
    below, above = bench.bracket_log(reads_high, 5.95e3, 6.2e3)
    assert below < crossing <= above
    assert len(asked) == len(set(asked)) == reads
    assert above / below <= bench.WIDEN or (below, above) == (5.95e3, 6.2e3)


def test_bracket_log_widening_reaches_both_ends_of_the_range():
    reads_high, asked = counted(lambda ohms: ohms >= bench.TRIP_HIGH)
    assert bench.bracket_log(reads_high, 5e3, 6e3)[1] == bench.TRIP_HIGH
    assert min(asked) == bench.TRIP_LOW and max(asked) == bench.TRIP_HIGH


@pytest.mark.parametrize("level", [False, True], ids=["low", "high"])
def test_bracket_log_without_crossing(level):
    reads_high, asked = counted(lambda ohms: level)
    state = "high" if level else "low"
    with pytest.raises(BenchError, match=f"no crossing between 100 and 1e\\+06 ohm, the output is {state}"):
        bench.bracket_log(reads_high, 5e3, 6e3)
    assert min(asked) == bench.TRIP_LOW and max(asked) == bench.TRIP_HIGH
    # two reads a widening, six widenings from 5 to 6 kohm to the whole range
    assert len(asked) <= 2 + 2 * 6


def test_bracket_log_two_changes_fail():
    with pytest.raises(BenchError, match="changes more than once"):
        bench.bracket_log(lambda ohms: 3e3 < ohms < 1.5e4, 5e3, 6e3)


def test_bracket_log_falling_output_is_bracketed():
    assert bench.bracket_log(lambda ohms: ohms < 2e3, 5e3, 6e3) == (1250.0, 5e3)


@pytest.mark.parametrize("low, high, widen", [(6e3, 5e3, 4.0), (50.0, 6e3, 4.0), (5e3, 2e6, 4.0),
                                              (5e3, 6e3, 1.0), (5e3, float("nan"), 4.0)],
                         ids=["falling", "below_range", "above_range", "no_widening", "nan"])
def test_bracket_log_bad_start(low, high, widen):
    with pytest.raises(BenchError, match="not increasing|not above 1"):
        bench.bracket_log(lambda ohms: ohms > 5.5e3, low, high, widen=widen)


@pytest.mark.parametrize("ohms, factors, bracket",
                         [(6e3, (0.5, 2.0), (3e3, 12e3)), (150.0, (0.5, 2.0), (100.0, 300.0)),
                          (8e5, (0.5, 2.0), (4e5, 1e6)), (1e6, (1.5, 2.7), (100.0, 1e6))],
                         ids=["inside", "clipped_low", "clipped_high", "empty"])
def test_around(ohms, factors, bracket):
    assert bench.around(ohms, factors) == pytest.approx(bracket)


@pytest.mark.parametrize("mode, load", [("normal", "load_n"), ("test", "load_t")])
@pytest.mark.parametrize("bit", [0, 15])
def test_select_drives_word_enable_and_load(bit, mode, load):
    pairs = [re.fullmatch(r"alter v(\w+) dc = (\S+)", line).groups()
             for line in bench.select(bit, mode, 1.8)]
    controls = [f"werp{other}" for other in range(bench.BITS)] + ["wlen_rd", "load_n", "load_t"]
    assert sorted(name for name, _ in pairs) == sorted(controls)
    on = {f"werp{bit}", "wlen_rd", load}
    levels = {name: float(value) for name, value in pairs}
    assert {name for name, level in levels.items() if level == 1.8} == on
    assert {name for name, level in levels.items() if level == 0.0} == set(controls) - on


def test_select_unknown_mode_fails():
    with pytest.raises(BenchError, match="no read mode 'program'"):
        bench.select(0, "program", 1.8)


class CurveSession:
    """Stands in for ngspice in trip_search, OUTPUT and BL following curves of the fuse."""

    def __init__(self, bit, reads_high, vdd=1.8):
        self.bit, self.reads_high, self.vdd = bit, reads_high, vdd
        self.batches = []

    def measure(self, commands, expected):
        self.batches.append(commands)
        if not expected:
            return {}
        ohms = float(re.fullmatch(rf"alter r\.xdut\.rfuse{self.bit} = (\S+)", commands[0]).group(1))
        return {"m_output": self.vdd if self.reads_high(ohms) else 0.0, "m_bl": ohms * 1e-4}


@pytest.mark.parametrize("bit", [0, 15])
def test_trip_search_finds_crossing(bit):
    session = CurveSession(bit, lambda ohms: ohms > 6e3)
    trip, level = bench.trip_search(session, bit, "test", 1.8)
    assert trip == pytest.approx(6e3, rel=bench.TRIP_TOLERANCE)
    assert level == pytest.approx(0.6, rel=bench.TRIP_TOLERANCE)
    assert session.batches[0] == bench.select(bit, "test", 1.8)


def test_trip_search_from_a_bracket_reads_less():
    session = CurveSession(0, lambda ohms: ohms > 6.1e3)
    trip, _ = bench.trip_search(session, 0, "normal", 1.8, bench.around(6e3, bench.NEIGHBOUR_BRACKET))
    assert trip == pytest.approx(6.1e3, rel=bench.TRIP_TOLERANCE)
    # two ends and three halvings of a 6 % bracket, against twelve reads over the range
    assert len(session.batches) == 1 + 2 + 3


def test_trip_search_widens_a_bracket_that_misses():
    session = CurveSession(0, lambda ohms: ohms > 9e3)
    trip, _ = bench.trip_search(session, 0, "normal", 1.8, (5e3, 6e3))
    assert trip == pytest.approx(9e3, rel=bench.TRIP_TOLERANCE)


def test_trip_search_falling_output_fails():
    session = CurveSession(15, lambda ohms: ohms < 6e3)
    with pytest.raises(BenchError, match="bit 15, normal read: OUTPUT is high below the trip"):
        bench.trip_search(session, 15, "normal", 1.8)


@pytest.mark.parametrize("form", ["schematic", "rc"])
def test_trip_deck(tmp_path, form):
    setting = setting_for(tmp_path, netlist_source(tmp_path, form))
    deck = bench.trip_deck(setting, "otp16")
    assert not bench.PLACEHOLDER.search(deck)
    for name in ("header.spice", "run/swept.spice"):
        assert f".include {(tmp_path / name).resolve()}\n" in deck
    assert deck.count(".include") == 2

    instances = {line.split()[0]: line.split()[1:] for line in deck.splitlines()
                 if line.startswith("X")}
    assert sorted(instances) == ["Xdut"]
    *dut, dut_cell = instances["Xdut"]
    assert dut_cell == "otp16"
    for port in dut:
        if port not in ("vdd", "0", "output"):
            assert re.search(rf"^V{port}\s+{port}\s+0\s+0$", deck, re.MULTILINE), port

    assert "Vsupply vpp 0 {vdd}\nRroute  vpp vdd 10\n" in deck
    assert ".nodeset v(vdd)={vdd}\n" in deck
    swept = (setting.folder / "swept.spice").read_text().splitlines()
    blown = sorted(line.split()[0] for line in swept if line.startswith("rfuse"))
    assert blown == ["rfuse0", "rfuse15"]
    assert sum(line.startswith("vfuse") for line in swept) == bench.BITS
    # The read bits keep the kit device.
    for bit in bench.READ_BITS.values():
        anode = [line for line in swept if f" fuse{bit}_anode " in f" {line} "]
        assert len(anode) == 2 and any(bench.netlist.FUSE_LINK in line for line in anode), bit


@pytest.mark.parametrize("bits", [(3,), (0, 7)], ids=["alone", "beside_a_known_bit"])
def test_trip_run_of_a_bit_without_a_read_bit_fails(tmp_path, bits):
    setting = setting_for(tmp_path, schematic(tmp_path))
    with pytest.raises(BenchError, match=f"no drawn bit to read beside bit {bits[-1]}"):
        bench.trip_run(setting, "otp16", fake_ngspice(tmp_path, "m_vdd = 1.8"), bits=bits)


def test_read_bits_are_neighbours_and_kept_drawn():
    assert set(bench.READ_BITS) == set(bench.TRIP_BITS)
    for bit, neighbour in bench.READ_BITS.items():
        assert abs(bit - neighbour) == 1 and neighbour not in bench.TRIP_BITS


def fake_ngspice(tmp_path, reply="", ends=False):
    """Executable that answers every print with reply and every echo with its text, or
    ends at the first echo."""
    answer = "break" if ends else "print(line[5:].strip(), flush=True)"
    path = tmp_path / "ngspice"
    path.write_text(f"#!{sys.executable}\n"
                    "import sys\n"
                    "for line in sys.stdin:\n"
                    "    if line.startswith('print'):\n"
                    f"        print({reply!r})\n"
                    "    if line.startswith('echo'):\n"
                    f"        {answer}\n")
    path.chmod(0o755)
    return path


SESSION_FAULTS = {
    "garbled": ("m_x = 1.2.3", "not understood: m_x = 1.2.3"),
    "stray": ("Circuit: test", "not understood: Circuit: test"),
    "error": ("Error: no such device", "ngspice: Error: no such device"),
    "twice": ("m_x = 1.0\nm_x = 1.0", "measure m_x printed twice"),
    "absent": ("", "ngspice printed no value for m_x"),
    "extra": ("m_x = 1.0\nm_y = 2.0", "unexpected measures m_y"),
}


@pytest.mark.parametrize("name", SESSION_FAULTS)
def test_session_faults(tmp_path, name):
    reply, says = SESSION_FAULTS[name]
    with bench.Session("* deck\n", tmp_path / "trip", fake_ngspice(tmp_path, reply)) as session:
        with pytest.raises(BenchError, match=re.escape(says)):
            session.measure(["print m_x"], ["m_x"])


class FixedSession:
    """Stands in for ngspice, every print answered with the same values."""

    def __init__(self, values):
        self.values = values

    def measure(self, commands, expected):
        return {name: self.values[name] for name in expected}


@pytest.mark.parametrize("current", [0.0, -5.6e-5], ids=["zero", "reversed"])
def test_read_current_of_wrong_sign_fails(current):
    with pytest.raises(BenchError, match="bit 15: read current of .* does not flow"):
        bench.read_current(FixedSession({"m_fuse": current}), 15, 1.8)


def test_read_current_passes():
    assert bench.read_current(FixedSession({"m_fuse": 5.6e-5}), 0, 1.8) == 5.6e-5


@pytest.mark.parametrize("vdd", ["0", "-1.8"])
def test_trip_run_without_supply_fails(tmp_path, vdd):
    setting = setting_for(tmp_path, schematic(tmp_path))
    with pytest.raises(BenchError, match=f"supply of {float(vdd)!r} V"):
        bench.trip_run(setting, "otp16", fake_ngspice(tmp_path, f"m_vdd = {vdd}"))


def test_session_reply_passes(tmp_path):
    reply = "\n".join(["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", "",
                       "ngspice 12 -> print m_x", "m_x = 1.250000e-03", "No. of Data Rows : 1"])
    with bench.Session("* deck\n", tmp_path / "trip", fake_ngspice(tmp_path, reply)) as session:
        assert session.measure(["print m_x"], ["m_x"]) == {"m_x": pytest.approx(1.25e-3)}
    assert (tmp_path / "trip" / "deck.sp").read_text() == "* deck\n"
    assert "m_x = 1.250000e-03" in (tmp_path / "trip" / "ngspice.out").read_text()


def test_session_silent_ngspice(tmp_path):
    with pytest.raises(BenchError, match="ngspice ended before @@done"):
        bench.Session("* deck\n", tmp_path / "trip", fake_ngspice(tmp_path, ends=True))


def test_session_program_missing(tmp_path):
    with pytest.raises(BenchError, match="absent is not on the path"):
        bench.Session("* deck\n", tmp_path / "trip", str(tmp_path / "absent"))


def test_kit_settings_outside_signoff(tmp_path, monkeypatch):
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    bench.spice_init(tmp_path)
    assert (tmp_path / ".spiceinit").read_text().splitlines()[0] == "set ngbehavior=hsa"


def test_kit_settings_left_to_signoff(tmp_path, monkeypatch):
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path / "signoff"))
    bench.spice_init(tmp_path)
    assert not (tmp_path / ".spiceinit").exists()


def test_session_program_not_executable(tmp_path):
    path = fake_ngspice(tmp_path)
    path.chmod(0o644)
    with pytest.raises(BenchError, match="does not start: Permission denied"):
        bench.Session("* deck\n", tmp_path / "trip", str(path))


# Mismatch sample 4 of the sign-off at tt, -40 C failed the dynamic gmin
# stepping of its first operating point once VDD was fed through the
# routing.
def test_trip_search_converges_at_a_mismatch_sample(tmp_path, monkeypatch):
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    header = tmp_path / "header.spice"
    text = kit.header("tt").replace(".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1")
    header.write_text(text + ".option seed=4\n.temp -40\n.param vdd=1.8\n")
    folder = tmp_path / "run"
    folder.mkdir()
    setting = bench.Setting(schematic(tmp_path), header, folder)
    with bench.Session(bench.trip_deck(setting, "otp16"), folder / "trip") as session:
        trip, _ = bench.trip_search(session, 0, "normal", 1.8)
    assert trip > 0


# The bench reads the current of the next bit inward, because the fuses
# of bits 0 and 15 are swept. With every fuse as drawn it must equal the
# current of bits 0 and 15 themselves.
@pytest.mark.parametrize("form", ["schematic", pytest.param("rc", marks=pytest.mark.xfail(
    strict=True, reason="listed miss: the rc case draws its wires up to 900 ohm, and generated "
                        "for MN1 of 15 fingers it reads bit 0 0.34 % below bit 1"))])
def test_read_bits_carry_the_current_of_the_trip_bits(tmp_path, monkeypatch, form):
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    setting = setting_for(tmp_path, netlist_source(tmp_path, form))
    setting.header.write_text(kit.header("tt") + ".temp 27\n.param vdd=1.8\n")
    with bench.Session(bench.trip_deck(setting, "otp16", bits=()), setting.folder / "trip") as session:
        for bit, neighbour in bench.READ_BITS.items():
            selected = bench.read_current(session, bit, 1.8)
            assert bench.read_current(session, neighbour, 1.8) == pytest.approx(selected, rel=1e-3)


def test_trip_bench_runs(tmp_path, monkeypatch, capsys):
    header = tmp_path / "header.spice"
    header.write_text(kit.header("tt") + ".temp 27\n.param vdd=1.8\n")
    folder = tmp_path / "run"
    folder.mkdir()
    signoff_environment(monkeypatch, bench.Setting(schematic(tmp_path), header, folder))

    code = bench.main(["trip"])
    captured = capsys.readouterr()
    assert code == 0, captured.err
    figures = [re.fullmatch(r"(\w+) = (\S+)", line).groups() for line in captured.out.splitlines()]
    assert [name for name, _ in figures] == TRIP_NAMES * 2
    # The test-read trip is the normal-read trip times the load ratio.
    loads = sizes.load(ROOT / "design" / "otp16_sizes.toml")["bl_sense"]
    load_ratio = loads["mp0"]["w"] / loads["mp1"]["w"]
    bits = [dict((name, float(value)) for name, value in figures[start:start + len(TRIP_NAMES)])
            for start in (0, len(TRIP_NAMES))]
    for bit in bits:
        assert bit["r_trip_test_kohm"] > bit["r_trip_normal_kohm"] > 0, captured.out
        assert bit["trip_ratio"] == pytest.approx(bit["r_trip_test_kohm"] / bit["r_trip_normal_kohm"],
                                                  rel=1e-4)
        assert bit["trip_ratio"] == pytest.approx(load_ratio, rel=0.25), captured.out
        assert 0 < bit["v_m_v"] < 1.8 and bit["i_read_ua"] > 0, captured.out
    assert bits[1]["r_trip_normal_kohm"] == pytest.approx(bits[0]["r_trip_normal_kohm"], rel=0.01)
    assert bits[1]["i_read_ua"] == pytest.approx(bits[0]["i_read_ua"], rel=1e-3)
    assert (folder / "trip" / "deck.sp").is_file()


# ------------------------------------------------------------------
# Fuse heads of an extraction
# ------------------------------------------------------------------

INPUTS = ROOT / "design" / "otp16_inputs.toml"
BLOWN = {bit: bench.PROGRAM_FUSE_OHMS for bit, _ in bench.PROGRAM_ACCESSES}

# Cathode of bit 0 in the rc case: Rw791 and Rw792 from the fuse terminal
# to xbit0_fn__label72xt0, where the FN wiring branches.
CATHODE_WIRES = ("rw791", "rw792")
CATHODE_OHMS = (13.1946, 7.30775)
CATHODE_LINE = "Rw791 xbit0_fn__label173xh0 xbit0_fn__label173xh1 13.1946"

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


# The chain is given as a ratio to the sum of the shares, so it lies above
# or below the mesh at every corner by that ratio.
@pytest.mark.parametrize("ratio", [1.5, 0.5, 1.001, 0.999],
                         ids=["far_above", "far_below", "just_above", "just_below"])
def test_larger_of_chain_and_mesh(tmp_path, dummy_control, ratio):
    total = ratio * sum(shares("cathode").values())
    first = total - CATHODE_OHMS[1]
    setting = rc_setting(tmp_path, [(CATHODE_LINE, CATHODE_LINE.replace("13.1946", repr(first)))])
    bench.program_deck(setting, "otp16")
    written = resistors(setting.folder / "dut.spice")
    figure = sum(written[name] for name in CATHODE_WIRES)
    mesh = hand_figure("cathode", 0.0)
    assert figure == pytest.approx(hand_figure("cathode", total), rel=1e-9)
    if ratio < 1:
        assert figure == pytest.approx(mesh, rel=1e-12)
    else:
        assert figure == pytest.approx(mesh * ratio, rel=1e-9) and figure > mesh * (1 + 5e-4)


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


BROKEN_CHAINS = {
    "branch_at_terminal": ([(CATHODE_LINE, CATHODE_LINE + "\nRwx xbit0_fn__label173xh0 xbit0_fn__label72xt2 5.0")],
                           "2 wires from xbit0_fn__label173xh0"),
    "dead_end": ([("Rw792 xbit0_fn__label173xh1 xbit0_fn__label72xt0 7.30775\n", "")],
                 "0 wires from xbit0_fn__label173xh1"),
    "garbled_wire": ([(CATHODE_LINE, CATHODE_LINE.replace("13.1946", "13.1946x"))],
                     "rw791 of 13.1946x ohm"),
    "negative_wire": ([(CATHODE_LINE, CATHODE_LINE.replace("13.1946", "-13.1946"))],
                      "rw791 of -13.1946 ohm"),
    "zero_wire": ([(CATHODE_LINE, CATHODE_LINE.replace("13.1946", "0"))], "rw791 of 0 ohm"),
    "nan_wire": ([(CATHODE_LINE, CATHODE_LINE.replace("13.1946", "nan"))], "rw791 of nan ohm"),
    "terminal_on_net": ([("X321 SL__label172xh0 xbit0_fn__label173xh0 ", "X321 SL__label172xh0 xbit0_fn ")],
                        "terminal xbit0_fn of bit 0 is on no wire piece"),
    "shared_head": ([("X274 SL__label168xh0 xbit15_fn__label169xh0 ", "X274 SL__label172xh0 xbit15_fn__label169xh0 ")],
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
    signoff_environment(monkeypatch, rc_setting(tmp_path, edits))
    monkeypatch.setenv("SIGNOFF_RES", "high")
    monkeypatch.setenv("SIGNOFF_TEMP", "125")
    assert bench.main(["program"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("BENCH FAIL program: ") and "0 wires from" in captured.err


def corner_environment(monkeypatch, tmp_path, res, temp):
    signoff_environment(monkeypatch, setting_for(tmp_path, schematic(tmp_path)))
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
    corner_environment(monkeypatch, tmp_path, res, temp)
    setting = bench.setting_from_environment()
    assert (setting.res, setting.temp) == expected


@pytest.mark.parametrize("res, temp", [("medium", "27"), ("typical", "27"), ("high", "hot"),
                                       ("high", "nan"), ("high", "inf")])
def test_garbled_corner_in_environment_fails(tmp_path, monkeypatch, res, temp):
    corner_environment(monkeypatch, tmp_path, res, temp)
    with pytest.raises(BenchError, match="SIGNOFF_(RES|TEMP)"):
        bench.setting_from_environment()
