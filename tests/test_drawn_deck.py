import pytest

from measure.drawn_deck import patched_deck, rectifier_paths, run
from measure.rectifier_bench import BenchError

WELLS = ["XWn1_1 n1 VSS ddnwpsub w=2u l=13u", "XWVOUT_1 VOUT VSS ddnwpsub w=10u l=14u"]

DECK = """* leak-like deck
.include benches/board.spice
Xdut rf vout 0 rectifier
.control
set wr_singlescale
tran 10u 40m
echo "irev_na = 1"
tran 10u 1m
.endc
.end
"""


def test_fix_goes_before_the_first_analysis_only():
    lines = patched_deck(DECK, "/h/header.spice", "/n/cells.spice", WELLS).splitlines()
    assert lines[:3] == ["* leak-like deck", ".include /h/header.spice", ".include /n/cells.spice"]
    first = lines.index("tran 10u 40m")
    assert lines[first - 1].startswith("showmod d.xdut.xwn1_1.")
    assert "altermod xdut.xwvout_1:doutcaparea_mod fcs = 0.9" in lines[:first]
    assert sum(line.startswith("altermod") for line in lines) == 4
    assert not any(line.startswith("altermod") for line in lines[first:])


def test_project_includes_become_absolute():
    text = patched_deck(DECK, "/h/header.spice", "/n/cells.spice", WELLS)
    assert ".include benches/board.spice" not in text
    assert "/benches/board.spice" in text


def test_whole_circuit_reaches_the_rectifier_inside_the_macro():
    deck = "* whole\nXdut rf vstor vload pg test atb_div atb_ref 0 smidgen_wake\nXchain rf2 out 0 rectifier\n"
    assert rectifier_paths(deck) == ["xdut.xrectifier", "xchain"]


def test_deck_without_rectifier_fails():
    with pytest.raises(BenchError, match="no rectifier"):
        patched_deck("* monitor only\nXm vstor 0 monitor\n.control\ntran 1n 1u\n.endc\n", "h", "n", WELLS)


def test_deck_without_analysis_fails():
    with pytest.raises(BenchError, match="no analysis"):
        patched_deck("* no run\nXdut rf vout 0 rectifier\n.control\necho hello\n.endc\n", "h", "n", WELLS)


def test_deck_without_title_fails():
    with pytest.raises(BenchError, match="title"):
        patched_deck(".include x\nXdut rf vout 0 rectifier\n", "h", "n", WELLS)


def test_missing_well_list_fails(tmp_path, case):
    with pytest.raises(BenchError, match="no well list"):
        run(case("rectifier_small.spice"), tmp_path, "h", case("rectifier_small.spice"), tmp_path / "none.spice")


def test_empty_well_list_fails(tmp_path, case):
    empty = tmp_path / "wells.spice"
    empty.write_text("* no wells drawn\n")
    with pytest.raises(BenchError, match="lists no well"):
        run(case("rectifier_small.spice"), tmp_path, "h", case("rectifier_small.spice"), empty)
