# ------------------------------------------------------------------
# test_heads.py
# Fuse head resistance of an extracted bit cell
# ------------------------------------------------------------------

import re

import pytest

from wakes import heads

EXTRACTED = """* efuse_bit, extracted by Magic
.subckt efuse_bit SL WWL RWL BL VSS
X0 VSS__label3xt1 WWL__label4xt2 fn__label0xt5 VSS__label3xt0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5
X10 fn__label0xt9 SL__label1xt0 sky130_fd_pr__res_generic_po w=0.8 l=1.65
Rw0 SL SL__label1xt0 27.5173
Rw1 fn__label0xn4 fn__label0xt9 20.0
Rw2 fn fn__label0xn4
+ 7.25
Rw3 fn fn__label0xt5 3.0
.ends efuse_bit
"""


def saved(tmp_path, text):
    path = tmp_path / "efuse_bit.spice"
    path.write_text(text)
    return path


def test_heads_follow_the_wire_chain(tmp_path):
    found = heads.heads(saved(tmp_path, EXTRACTED))
    assert found[0] == ("fn", pytest.approx(27.25))
    assert found[1] == ("SL", pytest.approx(27.5173))


def test_printed_sum(tmp_path, capsys):
    assert heads.main([str(saved(tmp_path, EXTRACTED))]) == 0
    assert "both heads    54.77 ohm" in capsys.readouterr().out


def test_chain_ends_at_the_first_branch(tmp_path):
    text = EXTRACTED.replace("Rw3 fn fn__label0xt5 3.0", "Rw3 fn__label0xn4 fn__label0xt5 3.0")
    found = heads.heads(saved(tmp_path, text))
    assert found[0] == ("fn__label0xn4", pytest.approx(20.0))


def test_branch_at_the_terminal_and_dead_end_fail(tmp_path):
    text = EXTRACTED.replace("Rw3 fn fn__label0xt5 3.0", "Rw3 fn__label0xt9 fn__label0xt5 3.0")
    with pytest.raises(heads.HeadsError, match="2 wires from fn__label0xt9"):
        heads.heads(saved(tmp_path, text))
    dead = EXTRACTED.replace("Rw2 fn fn__label0xn4", "Rw2 fn__label0xn5 fn__label0xn6")
    with pytest.raises(heads.HeadsError, match="0 wires from fn__label0xn4"):
        heads.heads(saved(tmp_path, dead))


def test_no_fuse_and_two_fuses_fail(tmp_path):
    no_fuse = EXTRACTED.replace("sky130_fd_pr__res_generic_po", "sky130_fd_pr__res_high_po")
    with pytest.raises(heads.HeadsError, match="0 fuses"):
        heads.heads(saved(tmp_path, no_fuse))
    two = EXTRACTED.replace("Rw0", "X11 fn SL sky130_fd_pr__res_generic_po w=0.8 l=1.65\nRw0")
    with pytest.raises(heads.HeadsError, match="2 fuses"):
        heads.heads(saved(tmp_path, two))


def test_garbled_wire_and_missing_file_fail(tmp_path, capsys):
    with pytest.raises(heads.HeadsError, match="unreadable wire"):
        heads.heads(saved(tmp_path, EXTRACTED.replace("27.5173", "27.5x")))
    assert heads.main([str(tmp_path / "none.spice")]) == 1
    assert "HEADS FAIL" in capsys.readouterr().out


@pytest.mark.parametrize("value", ["nan", "NaN", "inf", "-inf", "-27.5173", "-1e-300", "0", "-0.0"])
def test_wire_not_finite_and_positive_fails(tmp_path, capsys, value):
    path = saved(tmp_path, EXTRACTED.replace("27.5173", value))
    with pytest.raises(heads.HeadsError, match=f"wire Rw0 of {re.escape(value)} ohm"):
        heads.heads(path)
    assert heads.main([str(path)]) == 1
    out = capsys.readouterr().out
    assert out.startswith("HEADS FAIL") and "both heads" not in out


def test_tiny_wire_passes(tmp_path):
    found = heads.heads(saved(tmp_path, EXTRACTED.replace("27.5173", "1e-300")))
    assert found[1] == ("SL", 1e-300)


BROKEN = {
    "letter":      ([("27.5173", "27.5x")], "unreadable wire Rw0"),
    "exponent":    ([("27.5173", "27.5173e")], "unreadable wire Rw0"),
    "comma":       ([("27.5173", "27,5173")], "unreadable wire Rw0"),
    "word":        ([("27.5173", "ohm")], "unreadable wire Rw0"),
    "no value":    ([(" 27.5173", "")], "unreadable wire Rw0"),
    "sum too big": ([("fn__label0xt9 20.0", "fn__label0xt9 1e308"), ("+ 7.25", "+ 1e308")],
                    "head from fn__label0xt9 to fn of inf ohm"),
    "no wire":     ([("X10 fn__label0xt9 SL__label1xt0", "X10 fn__label0xt9 SL")],
                    "head from SL to SL of 0 ohm"),
}


@pytest.mark.parametrize("case", BROKEN)
def test_broken_extraction_fails(tmp_path, case):
    edits, message = BROKEN[case]
    text = EXTRACTED
    for old, new in edits:
        assert old in text
        text = text.replace(old, new)
    with pytest.raises(heads.HeadsError, match=message):
        heads.heads(saved(tmp_path, text))
