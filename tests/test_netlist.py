# ------------------------------------------------------------------
# test_netlist.py
# Cases for the netlist reader and the fuse map
# ------------------------------------------------------------------

import os
import random
import re
import shutil
import subprocess
import sys
from collections import Counter
from pathlib import Path

import pytest

from wakes import netlist, sizes
from wakes.netlist import NetlistError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
RC_CASE = CASES / "otp16_rc.spice"
GENERATOR = CASES / "make_otp16_rc.py"
CELL_FILES = ["efuse_bit", "wl_driver", "sl_driver", "bl_sense", "otp16"]
KIT_FILES = [f"continuous/{name}.spice" for name in
             ("parameters_fet_tt", "parameters_res_nom", "parameters_cap_nom", "models_global",
              "models_fet", "models_bjt", "models_diodes", "models_resistors",
              "models_capacitors")] + \
            ["corners/tt.spice", "corners/tt/specialized_cells.spice",
             "rescap/res_typical__cap_typical.spice", "rescap/res_typical__cap_typical__lin.spice"]


# ------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------

def cell_text(name):
    return (ROOT / "cells" / f"{name}.spice").read_text()


def schematic(order=CELL_FILES, edits=None):
    """The cells one after another, each with its (old, new) edits."""
    texts = []
    for name in order:
        text = cell_text(name)
        for old, new in (edits or {}).get(name, []):
            assert old in text, f"{old!r} is not in {name}.spice"
            text = text.replace(old, new)
        texts.append(text)
    return "* cells of otp16\n" + "\n".join(texts)


def rc_lines():
    return RC_CASE.read_text().splitlines()


def rc_text(lines):
    return "\n".join(lines) + "\n"


def shuffled_body(lines, seed):
    """Element lines in another order, header and footer kept."""
    first = next(index for index, line in enumerate(lines) if line.startswith(".subckt"))
    last = max(index for index, line in enumerate(lines) if line.startswith(".ends"))
    body = lines[first + 1:last]
    random.Random(seed).shuffle(body)
    return lines[:first + 1] + body + lines[last:]


def saved(tmp_path, text, name="case.spice"):
    path = tmp_path / name
    path.write_text(text)
    return path


def fuse_map(fuses):
    return [(fuse.bit, fuse.device, netlist.net_of(fuse.sl_node), fuse.cell_net) for fuse in fuses]


def rc_fuse_line(lines, bit):
    pattern = re.compile(rf"\bxbit{bit}_fn__\S+")
    return next(index for index, line in enumerate(lines)
                if "res_generic_po" in line and pattern.search(line))


# ------------------------------------------------------------------
# Schematic form
# ------------------------------------------------------------------

ORDERS = [CELL_FILES, CELL_FILES[::-1], ["sl_driver", "otp16", "bl_sense", "efuse_bit", "wl_driver"]]


@pytest.mark.parametrize("order", ORDERS)
def test_schematic_fuses_in_bit_order(tmp_path, order):
    fuses = netlist.find_fuses(netlist.read(saved(tmp_path, schematic(order)), "otp16"))
    assert fuse_map(fuses) == [(bit, f"xbit{bit}_xr1", "sl", f"xbit{bit}_fn") for bit in range(16)]
    assert [fuse.sl_node for fuse in fuses] == ["sl"] * 16


def test_schematic_flat_counts(tmp_path):
    macro = netlist.read(saved(tmp_path, schematic()), "otp16")
    assert macro.ports[:3] == ("vdd", "vss", "werp0")
    assert len(macro.ports) == 25
    # 17 rows of 12, 17 bits of 18, the SL driver with 117 and the sense path with 32
    assert len(macro.elements) == 17 * 12 + 17 * 18 + 117 + 32
    assert Counter(netlist.kind(element) for element in macro.elements) == {"device": 659}
    names = {element.name for element in macro.elements}
    assert {"xbit3_xmn1_6", "xrow15_xmnr3", "xsl_xmp_30", "xsense_xmn0", "xbitrep_xr1"} <= names
    bit3 = next(element for element in macro.elements if element.name == "xbit3_xmn2_1")
    assert bit3.nodes == ("bl", "rwl3", "xbit3_fn", "vss")


def test_instance_names_do_not_decide(tmp_path):
    # bit k in the column is named xcol<15-k>, and the lines run backwards
    lines = cell_text("otp16").splitlines()
    for index, line in enumerate(lines):
        match = re.match(r"Xbit(\d+)(\s.*)", line)
        if match:
            lines[index] = f"Xcol{15 - int(match.group(1))}{match.group(2)}"
    bits = [index for index, line in enumerate(lines) if line.startswith("Xcol")]
    for index, line in zip(bits, [lines[index] for index in bits][::-1]):
        lines[index] = line
    text = "\n".join([cell_text("efuse_bit"), cell_text("wl_driver"), cell_text("sl_driver"),
                      cell_text("bl_sense"), "\n".join(lines)])
    fuses = netlist.find_fuses(netlist.read(saved(tmp_path, text), "otp16"))
    assert fuse_map(fuses) == [(bit, f"xcol{15 - bit}_xr1", "sl", f"xcol{15 - bit}_fn")
                               for bit in range(16)]


# ------------------------------------------------------------------
# Extracted form
# ------------------------------------------------------------------

def test_rc_case_is_current(tmp_path):
    out = tmp_path / "otp16_rc.spice"
    subprocess.run([sys.executable, str(GENERATOR), str(out)], check=True)
    assert out.read_text() == RC_CASE.read_text(), \
        f"{RC_CASE.name} is stale: run python3 {GENERATOR.relative_to(ROOT)}"


def test_rc_generator_is_independent():
    assert "wakes" not in re.sub(r"#.*", "", GENERATOR.read_text())


def test_rc_fuses():
    macro = netlist.read(RC_CASE, "otp16")
    fuses = netlist.find_fuses(macro)
    assert [(bit, sl, cell) for bit, _, sl, cell in fuse_map(fuses)] == \
        [(bit, "sl", f"xbit{bit}_fn") for bit in range(16)]
    assert all(re.fullmatch(r"x\d+", fuse.device) for fuse in fuses)
    assert all(fuse.sl_node.startswith("sl__") for fuse in fuses)
    assert all(fuse.cell_node.startswith(f"xbit{fuse.bit}_fn__") for fuse in fuses)
    assert len({fuse.device for fuse in fuses}) == 16


def test_rc_nets():
    macro = netlist.read(RC_CASE, "otp16")
    grouped = netlist.nets(macro)
    kinds = Counter(netlist.kind(element) for element in macro.elements)
    assert kinds["device"] == 659
    assert kinds["tie"] == 17
    assert kinds["resistor"] == 0
    assert kinds["wire"] > 400 and kinds["capacitor"] > 100
    assert len(grouped["vss"]) > 3 and "vss" in grouped["vss"]
    wells = [net for net in grouped if net.startswith("well_")]
    assert len(wells) == 17
    assert grouped["0"] == {"0"}
    assert all(grouped[well] == {well} for well in wells)


def test_rc_pieces_and_wires_agree():
    # every piece of a net is reached over its wires from the net's own node
    macro = netlist.read(RC_CASE, "otp16")
    links = {}
    for element in macro.elements:
        if netlist.kind(element) == "wire":
            first, second = element.nodes
            links.setdefault(first, set()).add(second)
            links.setdefault(second, set()).add(first)
    for net, pieces in netlist.nets(macro).items():
        if net == "0" or net.startswith("well_") or pieces == {net}:
            continue
        seen, todo = {net}, [net]
        while todo:
            for other in links.get(todo.pop(), ()):
                if other not in seen:
                    seen.add(other)
                    todo.append(other)
        assert seen == pieces, net


@pytest.mark.parametrize("seed", [1, 2, 3, 4])
def test_rc_order_does_not_matter(tmp_path, seed):
    expected = fuse_map(netlist.find_fuses(netlist.read(RC_CASE, "otp16")))
    path = saved(tmp_path, rc_text(shuffled_body(rc_lines(), seed)))
    assert fuse_map(netlist.find_fuses(netlist.read(path, "otp16"))) == expected


def test_swapped_fuse_terminals(tmp_path):
    lines = rc_lines()
    index = rc_fuse_line(lines, 4)
    name, first, second, *rest = lines[index].split()
    lines[index] = " ".join([name, second, first, *rest])
    fuses = netlist.find_fuses(netlist.read(saved(tmp_path, rc_text(lines)), "otp16"))
    assert fuses[4].cell_net == "xbit4_fn"
    sl_side = second if second.startswith("SL__") else first
    assert fuses[4].sl_node == sl_side.lower()
    assert fuses[4].sl_pin == (0 if sl_side == second else 1)


def test_cli_prints_bits(capsys):
    assert netlist.main([str(RC_CASE), "--top", "otp16"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 16
    assert lines[7].split()[:2] == ["bit", "7"]
    assert lines[7].split()[-2:] == ["sl", "xbit7_fn"]


def test_cli_as_module(tmp_path):
    result = subprocess.run([sys.executable, "-m", "wakes.netlist", str(tmp_path / "none.spice")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stdout.startswith("NETLIST FAIL ")
    assert "Traceback" not in result.stdout + result.stderr


# ------------------------------------------------------------------
# Faults
# ------------------------------------------------------------------

HOLD = "XMN0  BL    BL_PCG VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=2   l=0.5"
SOURCE_DRIVER = "Xsl PGM_EN SL VDD VSS sl_driver"
BIT4 = "Xbit4   SL WWL4   RWL4   BL VSS efuse_bit"
BIT_ENDS = ".ends efuse_bit"
TOP_ENDS = ".ends otp16"


def rc_edited(edit):
    lines = rc_lines()
    edit(lines)
    return rc_text(lines)


def drop_fuse(bit):
    def edit(lines):
        del lines[rc_fuse_line(lines, bit)]
    return edit


def double_fuse(bit):
    def edit(lines):
        index = rc_fuse_line(lines, bit)
        lines.insert(index + 1, " ".join(["X9999", *lines[index].split()[1:]]))
    return edit


def move_finger(bit, node):
    # one program finger of the bit onto another node
    def edit(lines):
        index = next(index for index, line in enumerate(lines)
                     if "nfet" in line and line.split()[2].startswith(f"WWL{bit}__"))
        lines[index] = re.sub(rf"\bxbit{bit}_fn__\S+", node, lines[index], count=1)
    return edit


def share_fuse(lines):
    # bits 2 and 3 on one cell node, with one fuse left between them
    del lines[rc_fuse_line(lines, 2)]
    lines[:] = [line.replace("xbit2_fn", "xbit3_fn") for line in lines]


def insert_after_header(text):
    def edit(lines):
        lines.insert(4, text)
    return edit


def replace_line(start, text):
    def edit(lines):
        index = next(index for index, line in enumerate(lines) if line.startswith(start))
        lines[index] = text
    return edit


def drop_last_ends(lines):
    del lines[max(index for index, line in enumerate(lines) if line.startswith(".ends"))]


SCHEMATIC_FAULTS = {
    "wwl_missing": ({"otp16": [("WWL7 ", "WWLQ7 ")]}, r"bit 7: no net wwl7$"),
    "no_program_nmos": ({"efuse_bit": [("FN  WWL  VSS", "FN  RWL  VSS")]},
                        r"bit 0: no sky130_fd_pr__nfet_g5v0d10v5 gated by wwl0"),
    "own_cell_m": ({"otp16": [(BIT4, BIT4 + " m=2")]},
                   r":\d+: xbit4 sets m=2 on own cell efuse_bit, which ngspice can drop"),
    "truncated_kit_line": ({"bl_sense": [(HOLD, "XMN0 BL BL_PCG")]},
                           r":\d+: xmn0 uses bl_pcg, which is neither defined"),
    "truncated_parameter": ({"bl_sense": [(HOLD, HOLD[:-3])]}, r":\d+: xmn0 has a broken parameter l="),
    "parameter_first": ({"bl_sense": [(HOLD, "XMN0 BL BL_PCG w=2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5")]},
                        r":\d+: xmn0 has a parameter before its model"),
    "ports_short": ({"otp16": [(BIT4, "Xbit4   SL WWL4   RWL4   BL efuse_bit")]},
                    r":\d+: xbit4 has 4 nodes, efuse_bit has 5 ports"),
    "net_clash": ({"otp16": [(SOURCE_DRIVER, SOURCE_DRIVER + "\nXMN9 xbit3_fn BL_PCG VSS VSS "
                              "sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5")]},
                  r"net xbit3_fn clashes"),
    "device_clash": ({"otp16": [(SOURCE_DRIVER, SOURCE_DRIVER + "\nXbit3_XR1 SL VSS sky130_fd_pr__res_generic_po "
                                 "w=0.8 l=1.65")]},
                     r"device xbit3_xr1 clashes"),
    "self_instance": ({"efuse_bit": [(BIT_ENDS, "Xself SL WWL RWL BL VSS efuse_bit\n" + BIT_ENDS)]},
                      r"efuse_bit contains itself"),
    "unknown_card": ({"otp16": [(SOURCE_DRIVER, ".option scale=1e-6\n" + SOURCE_DRIVER)]}, r":\d+: unknown card .option"),
    "unknown_element": ({"otp16": [(SOURCE_DRIVER, "M1 BL BL_PCG VSS VSS nmos\n" + SOURCE_DRIVER)]},
                        r":\d+: unknown element m1"),
    "unclosed_subckt": ({"otp16": [(TOP_ENDS, "")]}, r":\d+: .subckt otp16 is never closed"),
    "nested_subckt": ({"efuse_bit": [(BIT_ENDS, "")]}, r":\d+: .subckt inside .subckt efuse_bit"),
    "ends_mismatch": ({"efuse_bit": [(BIT_ENDS, ".ends efuse")]},
                      r":\d+: '.ends efuse' closes .subckt efuse_bit"),
    "subckt_parameters": ({"efuse_bit": [("BL VSS\n", "BL VSS mult=1\n")]},
                          r"parameters of .subckt efuse_bit are not supported"),
    "source": ({"otp16": [(SOURCE_DRIVER, "Vbad SL 0 1\n" + SOURCE_DRIVER)]}, r":\d+: vbad is a source other than"),
    "resistor_fields": ({"otp16": [(SOURCE_DRIVER, "R1 BL VSS 1k 2k\n" + SOURCE_DRIVER)]},
                        r":\d+: r1 is not of the form NAME NODE NODE VALUE"),
    "fuse_three_terminals": ({"otp16": [(SOURCE_DRIVER, "X9 SL BL VSS sky130_fd_pr__res_generic_po w=1 l=1\n"
                                         + SOURCE_DRIVER)]},
                             r":\d+: x9 has 3 terminals, not 2"),
    "nmos_three_terminals": ({"bl_sense": [(HOLD, "XMN0 BL BL_PCG VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5")]},
                             r":\d+: xsense_xmn0 has 3 terminals, not 4"),
}

RC_FAULTS = {
    "fuse_missing": (drop_fuse(5), r"bit 5: no fuse between sl and xbit5_fn"),
    "fuse_doubled": (double_fuse(5), r"bit 5: 2 fuses between sl and xbit5_fn \(x\d+, x9999\)"),
    "fingers_split": (move_finger(9, "xbit9_fm__label99xt0"),
                      r"bit 9: program NMOS reach 2 cell nodes \(xbit9_fm, xbit9_fn\)"),
    "finger_on_vss": (move_finger(11, "VSS__label99xt0"), r"bit 11: x\d+ has both diffusions on vss"),
    "fuse_shared": (share_fuse, r"bits 2 and 3 share fuse x\d+"),
    "truncated_wire": (replace_line("Rw12 ", "Rw12 xbit3_fn"), r":\d+: rw12 has too few fields"),
    "unknown_card": (insert_after_header(".include other.spice"), r":5: unknown card .include"),
    "unclosed_subckt": (drop_last_ends, r":4: .subckt otp16 is never closed"),
    "extra_ends": (lambda lines: lines.append(".ends"), r":\d+: .ends without .subckt"),
    "continuation_first": (lambda lines: lines.insert(0, "+ VDD"), r":1: continuation with no line"),
    "outside_subckt": (lambda lines: lines.insert(0, "R1 a b 1"), r":1: r1 is outside any .subckt"),
}


def assert_fails(path, top, pattern, capsys):
    with pytest.raises(NetlistError, match=pattern):
        netlist.find_fuses(netlist.read(path, top))
    assert netlist.main([str(path), "--top", top]) == 1
    out = capsys.readouterr().out
    assert out.startswith("NETLIST FAIL ") and len(out.splitlines()) == 1


@pytest.mark.parametrize("name", SCHEMATIC_FAULTS)
def test_schematic_faults(tmp_path, capsys, name):
    edits, pattern = SCHEMATIC_FAULTS[name]
    assert_fails(saved(tmp_path, schematic(edits=edits)), "otp16", pattern, capsys)


@pytest.mark.parametrize("name", RC_FAULTS)
def test_rc_faults(tmp_path, capsys, name):
    edit, pattern = RC_FAULTS[name]
    assert_fails(saved(tmp_path, rc_edited(edit)), "otp16", pattern, capsys)


def test_fault_line_number(tmp_path):
    path = saved(tmp_path, rc_edited(replace_line("Rw12 ", "Rw12 xbit3_fn")))
    line = next(number for number, text in enumerate(path.read_text().splitlines(), 1)
                if text.startswith("Rw12 "))
    with pytest.raises(NetlistError, match=rf"^{re.escape(str(path))}:{line}: rw12 has too few"):
        netlist.read(path, "otp16")


@pytest.mark.parametrize("text", ["", "* nothing but a comment\n\n"])
def test_empty_file(tmp_path, capsys, text):
    assert_fails(saved(tmp_path, text), "otp16", r"no .subckt in the file", capsys)


def test_missing_top(tmp_path, capsys):
    assert_fails(saved(tmp_path, schematic()), "otp17", r"no .subckt otp17$", capsys)


def test_missing_file(tmp_path, capsys):
    assert_fails(tmp_path / "none.spice", "otp16", r"none.spice: No such file", capsys)


def test_directory(tmp_path, capsys):
    assert_fails(tmp_path, "otp16", r"Is a directory", capsys)


def test_binary_file(tmp_path, capsys):
    path = tmp_path / "binary.spice"
    path.write_bytes(b"\xff\xfe\x00.subckt")
    assert_fails(path, "otp16", r"not a text file", capsys)


# ------------------------------------------------------------------
# Written netlist
# ------------------------------------------------------------------

BLOWN = {0: 200.0, 7: 1e6}


def element_lines(path):
    return [line for line in path.read_text().splitlines()
            if line and line[0] not in "*.+"]


SOURCE_FINGERS = sizes.load(ROOT / "design" / "otp16_sizes.toml")["sl_driver"]["mp"]["fingers"]


@pytest.mark.parametrize("form", ["schematic", "rc"])
def test_written_netlist(tmp_path, form):
    source = saved(tmp_path, schematic()) if form == "schematic" else RC_CASE
    macro = netlist.read(source, "otp16")
    out = tmp_path / "flat.spice"
    fuses = netlist.write(macro, out, BLOWN)
    assert fuse_map(fuses) == fuse_map(netlist.find_fuses(macro))
    assert out.read_text().splitlines()[0] == \
        f"* otp16, flat, written by wakes.netlist from {source}"

    again = netlist.read(out, "otp16")
    assert again.ports == macro.ports
    written = {element.name: element for element in again.elements}
    original = {element.name: element for element in macro.elements}
    for fuse in fuses:
        anode = f"fuse{fuse.bit}_anode"
        meter = written[f"vfuse{fuse.bit}"]
        assert meter.nodes == (fuse.sl_node, anode) and meter.tail == ("0",)
        assert netlist.net_of(meter.nodes[0]) == "sl"
        if fuse.bit in BLOWN:
            assert fuse.device not in written
            link = written[f"rfuse{fuse.bit}"]
            assert link.nodes == (anode, fuse.cell_node)
            assert float(link.model) == BLOWN[fuse.bit] and len(link.tail) == 1
        else:
            link = written[fuse.device]
            assert f"rfuse{fuse.bit}" not in written
            assert sorted(link.nodes) == sorted((anode, fuse.cell_node))
            assert link.tail == original[fuse.device].tail

    # source-line PMOS ammeters
    sources = netlist.source_fingers(macro)
    assert len(sources) == SOURCE_FINGERS
    for index, (finger, pin) in enumerate(sources):
        meter = written[f"vsource{index}"]
        assert meter.nodes == (finger.nodes[pin], f"source{index}_supply")
        assert netlist.net_of(meter.nodes[0]) == "vdd"
        assert netlist.net_of(finger.nodes[2 - pin]) == "sl"
        assert written[finger.name].nodes[pin] == f"source{index}_supply"

    # nothing else changed or lost
    fuse_names = {fuse.device for fuse in fuses}
    moved = fuse_names | {finger.name for finger, _ in sources}
    kept = {name: element.line() for name, element in original.items() if name not in moved}
    assert {name: written[name].line() for name in kept} == kept
    added = 16 + SOURCE_FINGERS
    assert len(again.elements) == len(macro.elements) + added
    assert len(element_lines(out)) == len(macro.elements) + added
    before = Counter(netlist.kind(element) for element in macro.elements)
    after = Counter(netlist.kind(element) for element in again.elements)
    assert after == before + Counter({"ammeter": added, "resistor": 2}) - Counter({"device": 2})


def test_no_source_pmos_fails(tmp_path):
    text = schematic().replace("sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5",
                               "sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5")
    macro = netlist.read(saved(tmp_path, text), "otp16")
    with pytest.raises(NetlistError, match="no sky130_fd_pr__pfet_g5v0d10v5 on sl"):
        netlist.write(macro, tmp_path / "flat.spice")


def test_written_without_replacement(tmp_path):
    macro = netlist.read(RC_CASE, "otp16")
    out = tmp_path / "flat.spice"
    netlist.write(macro, out)
    names = [element.name for element in netlist.read(out, "otp16").elements]
    assert sum(name.startswith("vfuse") for name in names) == 16
    assert not any(name.startswith("rfuse") for name in names)


@pytest.mark.parametrize("ohms", [{16: 200.0}, {-1: 200.0}, {"3": 200.0}, {3: 0}, {3: -5.0},
                                  {3: float("nan")}, {3: float("inf")}, {3: "200"}, {3: True}])
def test_write_bad_ohms(tmp_path, ohms):
    macro = netlist.read(RC_CASE, "otp16")
    with pytest.raises(NetlistError):
        netlist.write(macro, tmp_path / "flat.spice", ohms)
    assert not (tmp_path / "flat.spice").exists()


def test_write_name_taken(tmp_path):
    text = schematic(edits={"otp16": [(SOURCE_DRIVER, SOURCE_DRIVER + "\nXMN9 fuse3_anode BL_PCG VSS VSS "
                                       "sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5")]})
    macro = netlist.read(saved(tmp_path, text), "otp16")
    with pytest.raises(NetlistError, match="node fuse3_anode already exists"):
        netlist.write(macro, tmp_path / "flat.spice")


def test_write_own_subckt_name(tmp_path):
    macro = netlist.read(RC_CASE, "otp16")
    netlist.write(macro, tmp_path / "flat.spice", subckt="otp16_drawn")
    lines = (tmp_path / "flat.spice").read_text().splitlines()
    assert lines[1].startswith(".subckt otp16_drawn ")
    assert lines[-1] == ".ends otp16_drawn"


@pytest.mark.parametrize("name", ["otp16 drawn", "9otp16", "otp16.drawn"])
def test_write_bad_subckt_name(tmp_path, name):
    macro = netlist.read(RC_CASE, "otp16")
    with pytest.raises(NetlistError, match="is not a subcircuit name"):
        netlist.write(macro, tmp_path / "flat.spice", subckt=name)


def test_write_unwritable(tmp_path):
    macro = netlist.read(RC_CASE, "otp16")
    with pytest.raises(NetlistError, match="No such file"):
        netlist.write(macro, tmp_path / "no" / "flat.spice")


# ------------------------------------------------------------------
# ngspice load
# ------------------------------------------------------------------

PROGRAM_VDD = 5.0
SELECTED = 5
QUIET = 0


def kit_header():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set, so the sky130A models for the ngspice load can't be found")
    base = Path(root) / "sky130A" / "libs.tech" / "combined"
    missing = [name for name in KIT_FILES if not (base / name).is_file()]
    if missing:
        pytest.fail(f"kit files missing under {base}: {', '.join(missing)}")
    switches = ["MC_MM_SWITCH=0", "MC_PR_SWITCH=0", "corner_factor=1", "process_mc_factor=1",
                "mismatch_factor=1"]
    return "\n".join([f".param {switch}" for switch in switches] +
                     [f".include {base / name}" for name in KIT_FILES])


def dut_line(ports):
    # bit SELECTED is programmed: PGM_EN and its WERP high, every other input low
    high = {"vdd", "pgm_en", f"werp{SELECTED}"}
    nodes = ["vdd" if port in high else "output" if port == "output" else "0" for port in ports]
    return f"Xdut {' '.join(nodes)} otp16"


@pytest.mark.parametrize("form", ["schematic", "rc"])
def test_ngspice_loads_written_netlist(tmp_path, form):
    ngspice = shutil.which("ngspice")
    if not ngspice:
        pytest.fail("ngspice is not on PATH")
    header = kit_header()
    source = saved(tmp_path, schematic()) if form == "schematic" else RC_CASE
    macro = netlist.read(source, "otp16")
    flat = tmp_path / "dut.spice"
    netlist.write(macro, flat, {SELECTED: 200.0})

    deck = tmp_path / "load.sp"
    deck.write_text("\n".join([
        "Load check of the flat otp16 netlist",
        header,
        f".include {flat}",
        dut_line(macro.ports),
        f"Vdd    vdd    0 {PROGRAM_VDD}",
        "Rout   output 0 1g",
        ".control",
        "set num_threads=1",
        "op",
        f"print i(v.xdut.vfuse{SELECTED}) i(v.xdut.vfuse{QUIET})",
        ".endc",
        ".end",
    ]) + "\n")
    result = subprocess.run([ngspice, "-b", str(deck)], cwd=tmp_path, capture_output=True,
                            text=True, env={**os.environ, "OMP_NUM_THREADS": "1"})
    log = result.stdout + result.stderr
    assert result.returncode == 0, log[-3000:]
    values = {int(bit): float(value) for bit, value in
              re.findall(r"i\(v\.xdut\.vfuse(\d+)\)\s*=\s*(\S+)", log)}
    assert set(values) == {SELECTED, QUIET}, log[-3000:]
    # current runs from SL into the selected fuse, and the unselected one carries leakage only
    assert values[SELECTED] > 1e-3
    assert abs(values[QUIET]) < 1e-6
