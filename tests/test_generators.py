"""Parameter checks of the layout generators, run in tclsh and in Magic."""

import pytest

from generator_runs import ROOT, assert_limit, assert_refused, magic, magic_cell, tcl

# Each limit: the last value accepted and the first refused, with words the message must hold
MOS_LIMITS = [
    ("w 0.47", "w 0.46", ["w = 0.46", "0.47"]),
    ("l 0.13", "l 0.12", ["l = 0.12", "0.13"]),
    ("w 10.0", "w 10.01", ["w = 10.01", "10.0"]),
    ("fingers 1 rows 1", "fingers 0", ["fingers", "at least 1"]),
    ("fingers 16 rows 4", "fingers 16 rows 3", ["rows = 3", "fingers = 16"]),
    ("gate_ends 1", "gate_ends 3", ["gate_ends", "'3'"]),
    ("dummies 0", "dummies -1", ["dummies", "at least 0"]),
    ("w 0.48", "w 0.475", ["w = 0.475", "0.01"]),
    ("x 0.005", "x 0.0025", ["x", "grid"]),
]


@pytest.mark.parametrize("accepted,refused,words", MOS_LIMITS)
def test_mos_limit(accepted, refused, words):
    assert_limit("mos", accepted, refused, words)


@pytest.mark.parametrize("params,word", [
    ("type nokit", "type"),
    ("w abc", "w must be a length"),
    ("fingers 4.5", "fingers must be a whole number"),
    ("colour red", "unknown parameter 'colour'"),
    ("w", "name value pairs"),
])
def test_mos_garbled(params, word):
    assert_refused("mos", params, word)


RING_LIMITS = [
    ("ring_w 0.30", "ring_w 0.29", ["ring_w = 0.29", "0.3"]),
    ("inner_w 0.50", "inner_w 0.49", ["inner_w = 0.49", "0.5"]),
    ("inner_h 0.50", "inner_h 0.49", ["inner_h = 0.49", "0.5"]),
]


@pytest.mark.parametrize("accepted,refused,words", RING_LIMITS)
def test_ring_limit(accepted, refused, words):
    assert_limit("guard_ring", accepted, refused, words)


@pytest.mark.parametrize("params,word", [
    ("type nokit", "type must be p"),
    ("inner_w wide", "inner_w must be a length"),
    ("depth 2", "unknown parameter 'depth'"),
])
def test_ring_garbled(params, word):
    assert_refused("guard_ring", params, word)


def test_magic_writes_gds(tmp_path):
    run, gds = magic_cell(tmp_path, "mos", "type p fingers 6 rows 2")
    assert run.returncode == 0, run.stderr
    assert gds.stat().st_size > 0


@pytest.mark.parametrize("params,word", [
    ("w 0.46", "w = 0.46"),
    ("type nokit", "type must be n or p"),
    ("fingers 10 rows 4", "rows = 4"),
])
def test_magic_refuses_without_gds(tmp_path, params, word):
    run, gds = magic_cell(tmp_path, "mos", params)
    assert run.returncode != 0
    assert word in run.stderr
    assert not gds.exists()


def test_reference_build_refuses_unknown_cell(tmp_path):
    gds = tmp_path / "nokit.gds"
    run = magic(tmp_path, ROOT / "layout/build.tcl", LOMPRIM_CELL="nokit_cell", LOMPRIM_GDS=str(gds))
    assert run.returncode != 0
    assert "no reference instance named 'nokit_cell'" in run.stderr
    assert not gds.exists()


def test_unknown_rule_is_refused():
    succeeded, output = tcl("mos", "if {[catch {lomprim::rule metal9_width} message]} {puts $message; exit 1}")
    assert not succeeded
    assert "metal9_width" in output


def test_known_rule_reads_its_value():
    succeeded, output = tcl("mos", "puts [lomprim::rule metal1_space]")
    assert succeeded and output == "0.18"
