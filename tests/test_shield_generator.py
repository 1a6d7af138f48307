"""Parameter checks of the strip shield generator, in tclsh and in Magic."""

import json
import subprocess

import pytest

from generator_runs import ROOT, assert_limit, assert_refused, magic_cell, tcl


# Each limit: the last value accepted and the first refused, with words the message must hold
LIMITS = [
    ("strip_w 0.16 pitch 0.34", "strip_w 0.155", ["strip_w = 0.155", "0.16"]),
    ("strip_w 10.0 pitch 10.22 width 20.22", "strip_w 10.005 pitch 10.3 width 20.4", ["strip_w = 10.005", "10.0"]),
    ("strip_w 0.3 pitch 0.48", "strip_w 0.3 pitch 0.475", ["pitch = 0.475", "0.48"]),
    ("strip_w 0.305 pitch 0.525", "strip_w 0.305 pitch 0.52", ["pitch = 0.52", "0.525"]),
    ("rail_w 0.16", "rail_w 0.155", ["rail_w = 0.155", "0.16"]),
    ("orientation h length 1.0", "orientation h length 0.995", ["length = 0.995", "1.0"]),
    ("orientation h width 0.9", "orientation h width 0.895", ["width = 0.895", "0.9"]),
    ("orientation v width 1.0", "orientation v width 0.995", ["width = 0.995", "1.0"]),
    ("orientation v length 0.9", "orientation v length 0.895", ["length = 0.895", "0.9"]),
    ("x 0.005", "x 0.0025", ["x", "grid"]),
]


@pytest.mark.parametrize("accepted,refused,words", LIMITS)
def test_limit(accepted, refused, words):
    assert_limit("shield", accepted, refused, words)


@pytest.mark.parametrize("given,word", [
    ("mode nokit", "mode must be floating or vss"),
    ("orientation d", "orientation must be h"),
    ("strip_w thin", "strip_w must be a length"),
    ("pitch 0.603", "off the 0.005 um grid"),
    ("colour red", "unknown parameter 'colour'"),
    ("width", "name value pairs"),
])
def test_garbled(given, word):
    assert_refused("shield", given, word)


@pytest.mark.parametrize("given,count,first,last", [
    ("orientation h width 6", 10, "0 0 12 0.3", "0 5.4 12 5.7"),
    ("orientation v length 12", 20, "0 0 0.3 6", "11.4 0 11.7 6"),
    ("orientation h width 6.2 x 1 y -2", 10, "1 -2 13 -1.7", "1 3.4 13 3.7"),
])
def test_strips(given, count, first, last):
    ok, message = tcl(
        "shield",
        f"set strips [lomprim::shield::strips [lomprim::shield::params {given}]]\n"
        "puts [llength $strips]\n"
        "foreach end [list [lindex $strips 0] [lindex $strips end]] {"
        " puts [lmap value $end {format %g $value}] }\n"
    )
    assert ok, message
    assert message.splitlines() == [str(count), first, last]


def test_record(tmp_path):
    path = tmp_path / "shield.json"
    ok, message = tcl("shield", f"lomprim::shield::record {path} nokit_cell mode vss pitch 0.7\n")
    assert ok, message
    record = json.loads(path.read_text())
    assert record["cell"] == "nokit_cell"
    assert record["mode"] == "vss" and record["pitch"] == 0.7 and record["length"] == 12


def test_record_refuses_bad_params(tmp_path):
    path = tmp_path / "shield.json"
    ok, message = tcl("shield", f"if {{[catch {{lomprim::shield::record {path} c pitch 0.2}} m]}} {{puts $m; exit 1}}\n")
    assert not ok
    assert "pitch = 0.2" in message
    assert not path.exists()


def magic_shield(tmp_path, given):
    run, gds = magic_cell(tmp_path, "shield", given)
    return run, gds, gds.with_suffix(".shield.json")


def test_magic_writes_gds_and_params(tmp_path):
    run, gds, record = magic_shield(tmp_path, "mode vss orientation h length 4 width 3")
    assert run.returncode == 0, run.stderr
    assert gds.stat().st_size > 0
    assert json.loads(record.read_text())["mode"] == "vss"


@pytest.mark.parametrize("given,word", [
    ("strip_w 0.155", "strip_w = 0.155"),
    ("mode nokit", "mode must be floating or vss"),
    ("pitch 0.45", "pitch = 0.45"),
])
def test_magic_refuses_without_gds(tmp_path, given, word):
    run, gds, record = magic_shield(tmp_path, given)
    assert run.returncode != 0
    assert word in run.stderr
    assert not gds.exists()
    assert not record.exists()


def test_params_script_refuses_cells_without_export(tmp_path):
    path = tmp_path / "slotcap.json"
    run = subprocess.run(["tclsh", str(ROOT / "checks/reference_params.tcl"), "lomprim_slotcap", str(path)],
                         capture_output=True, text=True, timeout=60)
    assert run.returncode != 0
    assert "no parameter export" in run.stderr
    assert not path.exists()
