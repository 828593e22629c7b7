# ------------------------------------------------------------------
# test_rtl.py
# Icarus cases for the otp16 access sequencer
# ------------------------------------------------------------------

import re
import shutil
import subprocess

import pytest

import rtl_tools
from rtl_tools import ROOT, RTL, TESTBENCH, RtlError

FAULT_PATCH = ROOT / "tests" / "faults" / "pgm_en_unregistered.patch"

CASES  = 56
FINISH = "tb_otp_ctrl.v:900: $finish called at 9628012 (1ps)"

# The DR-5 fault: PGM_EN follows ACCESS and PE at once, without the mode
# window.
COMBINATIONAL_PGM_EN = [
    ("        PGM_EN    = 1'b0;\n", ""),
    ("                    PGM_EN = 1'b1;\n", ""),
    ("    integer access_id = 0;\n",
     "    always @(ACCESS or PE) PGM_EN = ACCESS & ~PE;\n\n    integer access_id = 0;\n"),
]


def patched(tmp_path, changes, note):
    text = RTL.read_text()
    for old, new in changes:
        assert text.count(old) == 1, f"patch text not found once in {RTL.name}: {old!r}"
        text = text.replace(old, new)
    path = tmp_path / "otp_ctrl.v"
    path.write_text(f"// Deliberate test bug: {note}\n" + text)
    return path


def test_testbench_passes(tmp_path):
    output = rtl_tools.icarus([TESTBENCH, RTL], tmp_path)
    assert rtl_tools.testbench_verdict(output) == CASES, output


def test_unknown_access_returns_to_standby(tmp_path):
    output = rtl_tools.icarus([TESTBENCH, RTL], tmp_path, ["+case=access_unknown"])
    assert rtl_tools.testbench_verdict(output) == 1, output


def test_combinational_pgm_en_is_caught(tmp_path):
    rtl = patched(tmp_path, COMBINATIONAL_PGM_EN, "PGM_EN is decoded from ACCESS and PE without the mode window")
    output = rtl_tools.icarus([TESTBENCH, rtl], tmp_path / "run")
    with pytest.raises(RtlError):
        rtl_tools.testbench_verdict(output)
    assert "ERROR pe_late_normal_read: PGM_EN has 2 edges, expected 0" in output
    assert "ERROR pe_setup_to_read:" in output
    assert "PASS" not in output


def test_fault_patch_leaves_the_decode_as_only_driver(tmp_path):
    copy = tmp_path / "copy"
    (copy / "rtl").mkdir(parents=True)
    shutil.copy(RTL, copy / "rtl" / RTL.name)
    subprocess.run(["patch", "-p1", "-s", "-i", str(FAULT_PATCH)], cwd=copy, check=True)
    code = [line.split("//")[0] for line in (copy / "rtl" / RTL.name).read_text().splitlines()]
    drivers = [line.strip() for line in code if re.search(r"\bPGM_EN\s*=", line)]
    assert drivers == ["always @(ACCESS or PE) PGM_EN = ACCESS & ~PE;"]
    output = rtl_tools.icarus([TESTBENCH, copy / "rtl" / RTL.name], tmp_path / "run")
    assert "ERROR pe_late_normal_read: PGM_EN has 2 edges, expected 0" in output


# The testbench sets every delay itself, while the benches load the
# model with the defaults of the RTL, so those are checked against the
# parameter table of the macro description.
def documented_delays(text):
    rows = re.findall(r"^(T_[A-Z_]+)\s+(\d+(?:\.\d+)?) ns\s", text, re.MULTILINE)
    return {name: float(value) for name, value in rows}


def rtl_delays(text):
    rows = re.findall(r"parameter real (T_[A-Z_]+)\s*=\s*(\d+(?:\.\d+)?)", text)
    return {name: float(value) for name, value in rows}


def test_model_delays_are_the_documented_ones():
    documented = documented_delays((ROOT / "doc" / "otp16.rst").read_text())
    assert len(documented) == 6
    assert rtl_delays(RTL.read_text()) == documented


def test_changed_model_delay_is_seen():
    text = RTL.read_text().replace("T_SENSE      = 20.0", "T_SENSE      = 0.0")
    assert rtl_delays(text) != documented_delays((ROOT / "doc" / "otp16.rst").read_text())


def test_unknown_case_fails(tmp_path):
    output = rtl_tools.icarus([TESTBENCH, RTL], tmp_path, ["+case=no_such_case"])
    with pytest.raises(RtlError, match="no such case"):
        rtl_tools.testbench_verdict(output)


def test_garbled_rtl_fails(tmp_path):
    rtl = tmp_path / "otp_ctrl.v"
    rtl.write_text(RTL.read_text().replace("endmodule", "endmodul"))
    with pytest.raises(RtlError, match="iverilog exited"):
        rtl_tools.icarus([TESTBENCH, rtl], tmp_path / "run")


def test_missing_rtl_fails(tmp_path):
    with pytest.raises(RtlError, match="no such file"):
        rtl_tools.icarus([TESTBENCH, tmp_path / "otp_ctrl.v"], tmp_path / "run")


def test_missing_icarus_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(RtlError, match="iverilog is not on PATH"):
        rtl_tools.icarus([TESTBENCH, RTL], tmp_path / "run")


# ------------------------------------------------------------------
# Verdict on testbench output
# ------------------------------------------------------------------

def test_verdict_reads_pass_line():
    assert rtl_tools.testbench_verdict(f"PASS tb_otp_ctrl: {CASES} cases\n{FINISH}\n") == CASES


@pytest.mark.parametrize("text", [
    "",
    f"{FINISH}\n",
    "ERROR program: PGM_EN has 0 edges, expected 2\nFAIL tb_otp_ctrl: 1 errors in 56 cases\n",
    "PASS tb_otp_ctrl: 56 cases\nERROR program: PGM_EN has 0 edges, expected 2\n",
    "ERROR program: PGM_EN has 0 edges, expected 2\nPASS tb_otp_ctrl: 56 cases\n",
    "PASS tb_otp_ctrl: 56 cases\ncase program\n",
    "PASS tb_otp_ctrl: many cases\n",
    "FAIL tb_otp_ctrl: 1 errors in 56 cases\n",
], ids=["empty", "finish_only", "fail_line", "error_after_pass", "error_before_pass",
        "pass_not_last", "garbled_pass", "fail_without_error"])
def test_verdict_rejects(text):
    with pytest.raises(RtlError):
        rtl_tools.testbench_verdict(text)
