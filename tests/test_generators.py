"""Parameter checks of the layout generators, run in tclsh and in Magic."""

import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
MAGICRC = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"


def tcl_params(generator, params):
    """Runs GENERATOR::params on PARAMS in tclsh; returns (accepted, message)."""
    script = (
        f"source {ROOT}/layout/lomprim_{generator}.tcl\n"
        f"if {{[catch {{lomprim::{generator}::params {params}}} message]}} "
        "{puts $message; exit 1}\nputs ok\n"
    )
    run = subprocess.run(["tclsh"], input=script, capture_output=True, text=True, timeout=60)
    return run.returncode == 0, (run.stdout + run.stderr).strip()


# Each limit: the last value accepted and the first refused, with words the message must hold
MOS_LIMITS = [
    ("w 0.35", "w 0.34", ["w = 0.34", "0.35"]),
    ("l 0.13", "l 0.12", ["l = 0.12", "0.13"]),
    ("w 10.0", "w 10.01", ["w = 10.01", "10.0"]),
    ("fingers 1 rows 1", "fingers 0", ["fingers", "at least 1"]),
    ("fingers 16 rows 4", "fingers 16 rows 3", ["rows = 3", "fingers = 16"]),
    ("gate_ends 1", "gate_ends 3", ["gate_ends", "'3'"]),
    ("dummies 0", "dummies -1", ["dummies", "at least 0"]),
    ("w 0.36", "w 0.355", ["w = 0.355", "0.01"]),
    ("x 0.005", "x 0.0025", ["x", "grid"]),
]


@pytest.mark.parametrize("accepted,refused,words", MOS_LIMITS)
def test_mos_limit(accepted, refused, words):
    ok, message = tcl_params("mos", accepted)
    assert ok, message
    ok, message = tcl_params("mos", refused)
    assert not ok
    for word in words:
        assert word in message


@pytest.mark.parametrize("params,word", [
    ("type nokit", "type"),
    ("w abc", "w must be a length"),
    ("fingers 4.5", "fingers must be a whole number"),
    ("colour red", "unknown parameter 'colour'"),
    ("w", "name value pairs"),
])
def test_mos_garbled(params, word):
    ok, message = tcl_params("mos", params)
    assert not ok
    assert word in message


RING_LIMITS = [
    ("ring_w 0.30", "ring_w 0.29", ["ring_w = 0.29", "0.3"]),
    ("inner_w 0.50", "inner_w 0.49", ["inner_w = 0.49", "0.5"]),
    ("inner_h 0.50", "inner_h 0.49", ["inner_h = 0.49", "0.5"]),
]


@pytest.mark.parametrize("accepted,refused,words", RING_LIMITS)
def test_ring_limit(accepted, refused, words):
    ok, message = tcl_params("guard_ring", accepted)
    assert ok, message
    ok, message = tcl_params("guard_ring", refused)
    assert not ok
    for word in words:
        assert word in message


@pytest.mark.parametrize("params,word", [
    ("type nokit", "type must be p"),
    ("inner_w wide", "inner_w must be a length"),
    ("depth 2", "unknown parameter 'depth'"),
])
def test_ring_garbled(params, word):
    ok, message = tcl_params("guard_ring", params)
    assert not ok
    assert word in message


def magic_mos(tmp_path, params):
    gds = tmp_path / "test_mos.gds"
    env = dict(os.environ, LOMPRIM_ROOT=str(ROOT), LOMPRIM_GDS=str(gds), LOMPRIM_PARAMS=params)
    run = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(ROOT / "tests/cases/mos_cell.tcl")],
        env=env, capture_output=True, text=True, timeout=120, cwd=tmp_path,
    )
    return run, gds


def test_magic_writes_gds(tmp_path):
    run, gds = magic_mos(tmp_path, "type p fingers 6 rows 2")
    assert run.returncode == 0, run.stderr
    assert gds.stat().st_size > 0


@pytest.mark.parametrize("params,word", [
    ("w 0.34", "w = 0.34"),
    ("type nokit", "type must be n or p"),
    ("fingers 10 rows 4", "rows = 4"),
])
def test_magic_refuses_without_gds(tmp_path, params, word):
    run, gds = magic_mos(tmp_path, params)
    assert run.returncode != 0
    assert word in run.stderr
    assert not gds.exists()


def test_reference_build_refuses_unknown_cell(tmp_path):
    gds = tmp_path / "nokit.gds"
    env = dict(os.environ, LOMPRIM_CELL="nokit_cell", LOMPRIM_GDS=str(gds))
    run = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(ROOT / "layout/build.tcl")],
        env=env, capture_output=True, text=True, timeout=120, cwd=tmp_path,
    )
    assert run.returncode != 0
    assert "no reference instance named 'nokit_cell'" in run.stderr
    assert not gds.exists()
