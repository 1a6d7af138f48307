"""The shared SPICE readers on small netlists"""

from pathlib import Path

import pytest

from lomprim.spice_netlist import NetlistError, elements, logical_lines, read_single_subckt, statements, words_of

CASES = Path(__file__).resolve().parent / "cases"
CONTINUED = CASES / "spice_continued_past_comment.spice"


def test_continuation_joins_its_line_across_a_comment():
    lines = logical_lines(CONTINUED.read_text())
    assert lines[1] == "X0 D G S B sg13_lv_nmos  w=1u l=0.13u"
    groups = statements(CONTINUED.read_text())
    assert words_of(groups[2]) == ["X0", "D", "G", "S", "B", "sg13_lv_nmos", "w=1u", "l=0.13u"]
    assert groups[3] == ["* the sizes follow\n"]


def test_single_subckt_and_its_elements():
    name, ports, body = read_single_subckt(CONTINUED)
    assert (name, ports) == ("cell", ["D", "G", "S", "B"])
    devices, resistors, capacitors = elements(body, name, lambda words: words[0])
    assert devices == ["X0"]
    assert resistors == [("R0", "G", "G__t0", 15.5)]
    assert capacitors == [("C0", "G", "D", pytest.approx(2e-15))]


@pytest.mark.parametrize("case,words", [
    ("spice_two_subckts.spice", "holds 2 .subckt lines, not one"),
    ("spice_element_outside.spice", "element outside the .subckt: R1 A B 10"),
])
def test_single_subckt_refused(case, words):
    with pytest.raises(NetlistError, match=words):
        read_single_subckt(CASES / case)


def test_leading_continuation_refused():
    with pytest.raises(NetlistError, match="continuation line with nothing to continue"):
        statements("* only a comment\n+ w=1u\n")
