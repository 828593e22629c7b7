# ------------------------------------------------------------------
# test_rtl_model.py
# Agreement of the d_cosim sequencer model with the RTL
# ------------------------------------------------------------------

from pathlib import Path

import pytest

import rtl_tools
from rtl_tools import OUTPUTS, RtlError

VECTORS       = Path(__file__).parent / "cases" / "ctrl_vectors.csv"
SETTLE        = 20.0
OFFSET        = rtl_tools.OUTPUT_EDGE_NS / 2
TOLERANCE     = 0.6
PROGRAM_EDGES = 8

STANDBY = {"pgm_en": 0, "wlen_rd": 0, "load_n": 0, "load_t": 0, "bl_pcg": 1, "saenb": 1}
READ    = [(110.0, "bl_pcg", 0), (110.0, "wlen_rd", 1), (115.0, "load_n", 1), (135.0, "saenb", 0),
           (180.0, "saenb", 1), (185.0, "wlen_rd", 0), (185.0, "load_n", 0), (190.0, "bl_pcg", 1)]
HEADER  = "time v(pgm_en) v(wlen_rd) v(load_n) v(load_t) v(bl_pcg) v(saenb)"


@pytest.fixture(scope="module")
def model(tmp_path_factory):
    return rtl_tools.build_model(tmp_path_factory.mktemp("model"))


def late(edges, delay):
    return [(time + delay, name, value) for time, name, value in edges]


def moved(edges, index, delay):
    edges = list(edges)
    time, name, value = edges[index]
    edges[index] = (time + delay, name, value)
    return edges


def compared(edges, levels=STANDBY):
    return rtl_tools.compare((STANDBY, READ), (levels, late(edges, OFFSET)), OFFSET, TOLERANCE)


# ------------------------------------------------------------------
# Model against RTL
# ------------------------------------------------------------------

def test_vectors_are_readable():
    vectors = rtl_tools.read_vectors(VECTORS)
    assert vectors[1][0] > SETTLE
    assert vectors[-1][1] == {"access": 0, "pe": 1, "t1": 1, "t2": 0}


def test_model_matches_rtl(tmp_path, model):
    vectors = rtl_tools.read_vectors(VECTORS)
    reference = rtl_tools.rtl_edges(vectors, SETTLE, tmp_path / "icarus")
    measured = rtl_tools.model_edges(vectors, SETTLE, model, tmp_path / "ngspice")
    assert reference[0] == STANDBY
    assert {name for _, name, _ in reference[1]} == set(OUTPUTS)
    # Four program accesses, and no PGM_EN pulse from the late PE
    assert sum(name == "pgm_en" for _, name, _ in reference[1]) == PROGRAM_EDGES
    mismatches = rtl_tools.compare(reference, measured, OFFSET, TOLERANCE)
    assert not mismatches, "\n".join(mismatches)


def test_model_differs_from_changed_rtl(tmp_path, model):
    text = rtl_tools.RTL.read_text()
    assert text.count("T_SENSE      = 20.0") == 1
    rtl = tmp_path / "otp_ctrl.v"
    rtl.write_text("// Deliberate test bug: t_sense 1 ns longer than in the model\n"
                   + text.replace("T_SENSE      = 20.0", "T_SENSE      = 21.0"))
    vectors = rtl_tools.read_vectors(VECTORS)
    reference = rtl_tools.rtl_edges(vectors, SETTLE, tmp_path / "icarus", rtl)
    measured = rtl_tools.model_edges(vectors, SETTLE, model, tmp_path / "ngspice")
    mismatches = rtl_tools.compare(reference, measured, OFFSET, TOLERANCE)
    assert mismatches
    assert all(message.startswith("saenb edge") for message in mismatches)


def test_missing_model_library_fails(tmp_path):
    vectors = rtl_tools.read_vectors(VECTORS)
    with pytest.raises(RtlError, match="ngspice reports"):
        rtl_tools.model_edges(vectors, SETTLE, tmp_path / "absent.so", tmp_path / "ngspice")


def test_garbled_rtl_build_fails(tmp_path):
    rtl = tmp_path / "otp_ctrl.v"
    rtl.write_text(rtl_tools.RTL.read_text().replace("endmodule", "endmodul"))
    with pytest.raises(RtlError, match="vlnggen: %Error"):
        rtl_tools.build_model(tmp_path / "model", rtl)


def test_build_refuses_used_folder(tmp_path):
    (tmp_path / "inputs.h").write_text("")
    with pytest.raises(RtlError, match="not empty"):
        rtl_tools.build_model(tmp_path)


@pytest.mark.parametrize("tool", ["verilator", "ngspice", "iverilog"])
def test_missing_tool_fails(tmp_path, monkeypatch, tool):
    vectors = rtl_tools.read_vectors(VECTORS)
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(RtlError, match=f"{tool} is not on PATH"):
        if tool == "verilator":
            rtl_tools.build_model(tmp_path / "model")
        elif tool == "ngspice":
            rtl_tools.model_edges(vectors, SETTLE, tmp_path / "otp_ctrl.so", tmp_path / "ngspice")
        else:
            rtl_tools.rtl_edges(vectors, SETTLE, tmp_path / "icarus")


# ------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------

def test_compare_accepts_equal_edges():
    assert compared(late(READ, 0.027)) == []


def test_compare_takes_near_edges_as_one_step():
    edges = [READ[1], moved(READ, 0, 0.001)[0]] + READ[2:]
    assert compared(edges) == []


def test_compare_reports_swapped_order():
    edges = list(READ)
    edges[2], edges[3] = (135.0, "load_n", 1), (115.0, "saenb", 0)
    mismatches = compared(edges)
    assert any(message.startswith("edge 3 of all") for message in mismatches)


@pytest.mark.parametrize("names", [("pgm_en", "saenb"), ("saenb", "pgm_en")])
def test_compare_reports_order_swapped_within_tolerance(names):
    first, second = names
    reference = [(100.0, first, 1), (100.3, second, 1)]
    measured = [(100.4, first, 1), (100.0, second, 1)]
    levels = dict(STANDBY, saenb=0)
    mismatches = rtl_tools.compare((levels, reference), (levels, late(measured, OFFSET)),
                                   OFFSET, TOLERANCE)
    assert mismatches == [f"edge 1 of all is {second} to 1, expected {first} to 1"]


@pytest.mark.parametrize("delay", [1.0, -1.0, TOLERANCE + 0.01, -TOLERANCE - 0.01])
def test_compare_reports_shifted_edge(delay):
    mismatches = compared(moved(READ, 3, delay))
    assert mismatches == [f"saenb edge 1 to 0 at {135.0 + delay:.3f} ns, expected to 0 at 135.000 ns"]


@pytest.mark.parametrize("delay", [TOLERANCE - 0.01, -TOLERANCE + 0.01])
def test_compare_accepts_edge_inside_tolerance(delay):
    assert compared(moved(READ, 3, delay)) == []


def test_compare_reports_missing_model_edge():
    mismatches = compared(READ[:-1])
    assert "bl_pcg has 1 edges, expected 2" in mismatches


def test_compare_reports_extra_model_edge():
    mismatches = compared(READ + [(200.0, "pgm_en", 1)])
    assert "pgm_en has 1 edges, expected 0" in mismatches


def test_compare_reports_wrong_direction():
    edges = list(READ)
    edges[2] = (115.0, "load_n", 0)
    assert compared(edges)


def test_compare_reports_start_level():
    assert compared(READ, dict(STANDBY, saenb=0)) == ["saenb starts at 0, expected 1"]


def test_compare_reports_no_model_edges():
    mismatches = compared([])
    assert "saenb has 0 edges, expected 2" in mismatches
    assert "edge order differs in length" in mismatches


# ------------------------------------------------------------------
# ngspice output
# ------------------------------------------------------------------

def waveform(tmp_path, text):
    path = tmp_path / "waves.txt"
    path.write_text(text)
    return path


def ramp_rows():
    rows = [HEADER]
    for time, level in [(0.0, 0.0), (100.0, 0.0), (101.0, 1.8), (200.0, 1.8), (201.0, 0.0), (250.0, 0.0)]:
        rows.append(f"{time * 1e-9:.8e} {level:.8e} 0 0 0 1.8 1.8")
    return "\n".join(rows) + "\n"


def test_crossings_of_a_ramp(tmp_path):
    rows = rtl_tools.read_waveforms(waveform(tmp_path, ramp_rows()), 250.0)
    levels, edges = rtl_tools.crossings(rows, SETTLE)
    assert levels == STANDBY
    assert edges == [(pytest.approx(100.5), "pgm_en", 1), (pytest.approx(200.5), "pgm_en", 0)]


@pytest.mark.parametrize("text", [
    "",
    HEADER + "\n",
    "time v(pgm_en)\n0 0\n1e-9 0\n",
    ramp_rows().replace("1.80000000e+00 0 0 0", "1.8O000000e+00 0 0 0", 1),
    ramp_rows().replace(" 0 0 0 1.8 1.8\n", " 0 0 1.8 1.8\n", 1),
    ramp_rows().rsplit("\n", 2)[0] + "\n",
], ids=["empty", "header_only", "wrong_header", "garbled_number", "short_row", "stops_early"])
def test_unreadable_waveform_fails(tmp_path, text):
    with pytest.raises(RtlError):
        rtl_tools.read_waveforms(waveform(tmp_path, text), 250.0)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(RtlError):
        rtl_tools.read_waveforms(tmp_path / "waves.txt", 250.0)


# ------------------------------------------------------------------
# Icarus output and vectors
# ------------------------------------------------------------------

ICARUS = "EDGE 0.000 saenb 1\nLEVELS 20.000 000011\nEDGE 110.000 bl_pcg 0\nEND\n"


def test_icarus_edges_are_read():
    levels, edges = rtl_tools.parse_icarus_edges(ICARUS, SETTLE)
    assert levels == STANDBY
    assert edges == [(110.0, "bl_pcg", 0)]


@pytest.mark.parametrize("text", [
    "",
    ICARUS.replace("END\n", ""),
    ICARUS.replace("LEVELS 20.000 000011\n", ""),
    ICARUS.replace("000011", "0000x1"),
    ICARUS.replace("110.000", "11O.000"),
    ICARUS.replace("bl_pcg 0", "bl_pcg x"),
    ICARUS + "VCD info: dumpfile\n",
], ids=["empty", "no_end", "no_levels", "unknown_level", "garbled_time", "unknown_edge", "stray_line"])
def test_unreadable_icarus_output_fails(text):
    with pytest.raises(RtlError):
        rtl_tools.parse_icarus_edges(text, SETTLE)


def vector_file(tmp_path, text):
    path = tmp_path / "vectors.csv"
    path.write_text(text)
    return path


GOOD_VECTORS = "time_ns,access,pe,t1,t2,case\n0,0,1,1,0,rest\n100,1,1,1,0,read\n180,0,1,1,0,read\n"


def test_own_vector_file_is_read(tmp_path):
    vectors = rtl_tools.read_vectors(vector_file(tmp_path, GOOD_VECTORS))
    assert [time for time, _, _ in vectors] == [0.0, 100.0, 180.0]


@pytest.mark.parametrize("text", [
    "",
    "time_ns,access,pe,t1,t2,case\n",
    GOOD_VECTORS.replace("100,1,1,1,0", "100,2,1,1,0"),
    GOOD_VECTORS.replace("100,1", "1OO,1"),
    GOOD_VECTORS.replace(",t2,case", ",case"),
    GOOD_VECTORS.replace("180,", "100.05,"),
    GOOD_VECTORS.replace("0,0,1,1,0,rest", "5,0,1,1,0,rest"),
    GOOD_VECTORS.replace("180,0,1,1,0,read", "180,0,1"),
], ids=["empty", "header_only", "level_two", "garbled_time", "missing_column", "too_close",
        "late_start", "short_row"])
def test_unreadable_vectors_fail(tmp_path, text):
    with pytest.raises(RtlError):
        rtl_tools.read_vectors(vector_file(tmp_path, text))


def test_missing_vectors_fail(tmp_path):
    with pytest.raises(RtlError):
        rtl_tools.read_vectors(tmp_path / "vectors.csv")
