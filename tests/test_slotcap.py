"""lomprim_slotcap: parameter limits, the Magic build and the net check."""

import subprocess
import sys

import klayout.db as db
import pytest

from generator_runs import ROOT, assert_limit, assert_refused, magic, magic_cell

NETS = ["-m", "checks.slotcap_nets"]

from checks import slotcap_nets


# Each limit: the last value accepted and the first refused, with words the message must hold
LIMITS = [
    ("plates 2", "plates 1", ["plates", "'1'"]),
    ("plates 3", "plates 4", ["plates", "'4'"]),
    ("slot_w 0.24 slot_pitch 0.44", "slot_w 0.235 slot_pitch 0.44", ["slot_w = 0.235", "0.24"]),
    ("slot_w 0.3 slot_pitch 0.5", "slot_w 0.3 slot_pitch 0.495", ["slot_pitch = 0.495", "0.5"]),
    ("w 3.4 l 200 slot_w 1.4", "w 3.395 l 200 slot_w 1.4", ["w = 3.395", "3.4"]),
    ("l 4.0 w 200 slot_w 20 slot_pitch 20.2", "l 3.995 w 200 slot_w 20 slot_pitch 20.2", ["l = 3.995", "4.0"]),
    ("w 200", "w 200.005", ["w = 200.005", "200.0"]),
    ("l 200", "l 200.005", ["l = 200.005", "200.0"]),
    ("w 200 l 200 slot_w 22 slot_pitch 52", "w 200 l 200 slot_w 22 slot_pitch 52.005", ["30.005", "Slt.c"]),
    ("slot_w 0.88", "slot_w 0.875", ["density 60.1%", "Mn.k"]),
    ("slot_w 1.52", "slot_w 1.525", ["density 34.8%", "Mn.j"]),
    ("strip_w 0.16 strip_pitch 0.34", "strip_w 0.155 strip_pitch 0.34", ["strip_w = 0.155", "0.16"]),
    ("strip_w 0.16 strip_pitch 0.34", "strip_w 0.16 strip_pitch 0.335", ["strip_pitch = 0.335", "0.34"]),
    ("strip_w 0.32 strip_pitch 0.54", "strip_w 0.32 strip_pitch 0.535", ["strip_pitch = 0.535", "0.54"]),
    ("strip_w 30 strip_pitch 60", "strip_w 30.005 strip_pitch 60", ["strip_w = 30.005", "Slt.c"]),
    ("strip_w 0.3 strip_pitch 0.5", "strip_w 0.3 strip_pitch 0.495", ["shield density 60.6%"]),
    ("strip_w 0.3 strip_pitch 0.855", "strip_w 0.3 strip_pitch 0.86", ["shield density 34.9%"]),
    ("x 0.005", "x 0.0025", ["x", "grid"]),
]


@pytest.mark.parametrize("accepted,refused,words", LIMITS)
def test_limit(accepted, refused, words):
    assert_limit("slotcap", accepted, refused, words)


@pytest.mark.parametrize("params,word", [
    ("plates nokit", "plates must be 2"),
    ("plates 2.5", "plates must be 2"),
    ("w wide", "w must be a length"),
    ("slot_pitch {}", "slot_pitch must be a length"),
    ("strip_w 0.3.1", "strip_w must be a length"),
    ("colour red", "unknown parameter 'colour'"),
    ("slot_w", "name value pairs"),
])
def test_garbled(params, word):
    assert_refused("slotcap", params, word)


@pytest.mark.parametrize("params,word", [
    ("slot_w 0.875", "density 60.1%"),
    ("plates 4", "plates must be 2"),
    ("w", "name value pairs"),
])
def test_magic_refuses_without_gds(tmp_path, params, word):
    run, gds = magic_cell(tmp_path, "slotcap", params)
    assert run.returncode != 0
    assert word in run.stderr
    assert not gds.exists()


def test_reference_nets(slotcap_gds):
    findings, text = slotcap_nets.check(slotcap_gds)
    assert findings == [], findings
    assert "PLUS on metal3 metal4 metal5, MINUS on metal4, 63 floating strips" in text


def test_two_plates_nets(tmp_path):
    run, gds = magic_cell(tmp_path, "slotcap", "plates 2")
    assert run.returncode == 0, run.stderr
    findings, text = slotcap_nets.check(gds)
    assert findings == [], findings
    assert "PLUS on metal3, MINUS on metal4" in text


def edited(slotcap_gds, tmp_path, change):
    layout = db.Layout()
    layout.read(str(slotcap_gds))
    cell = layout.top_cell()
    change(layout, cell)
    path = tmp_path / "edited.gds"
    layout.write(str(path))
    return path


def add_box(layout, cell, layer, x0, y0, x1, y1):
    cell.shapes(layout.layer(*layer)).insert(db.DBox(x0, y0, x1, y1))


def test_short_fails(slotcap_gds, tmp_path):
    # A Via3 in the lower border strip joins the Metal3 plate to the Metal4 plate.
    path = edited(slotcap_gds, tmp_path, lambda layout, cell: add_box(layout, cell, (49, 0), 10.0, 0.4, 10.19, 0.59))
    findings, _ = slotcap_nets.check(path)
    assert "PLUS and MINUS are one net" in findings


def test_open_plate_fails(slotcap_gds, tmp_path):
    def drop_via4(layout, cell):
        cell.shapes(layout.layer(66, 0)).clear()
    findings, _ = slotcap_nets.check(edited(slotcap_gds, tmp_path, drop_via4))
    assert any("metal5 at" in finding and "neither PLUS nor MINUS" in finding for finding in findings), findings


def test_tied_strip_fails(slotcap_gds, tmp_path):
    def tie(layout, cell):
        strips = db.Region(cell.begin_shapes_rec(layout.layer(8, 0)))
        strip = next(box for box in (polygon.bbox().to_dtype(layout.dbu) for polygon in strips.each())
                     if 10.0 < box.left < 12.0)
        x = strip.center().x
        for layer in ((19, 0), (10, 0), (29, 0)):
            add_box(layout, cell, layer, x - 0.095, 0.4, x + 0.095, 0.59)
    findings, _ = slotcap_nets.check(edited(slotcap_gds, tmp_path, tie))
    assert "PLUS reaches the Metal1 shield" in findings


def test_missing_label_fails(slotcap_gds, tmp_path):
    def unlabel(layout, cell):
        cell.shapes(layout.layer(50, 25)).clear()
    findings, _ = slotcap_nets.check(edited(slotcap_gds, tmp_path, unlabel))
    assert "no MINUS label on metal" in findings


def test_missing_gds_fails(tmp_path):
    with pytest.raises(slotcap_nets.CannotCheck, match="no GDS"):
        slotcap_nets.check(tmp_path / "none.gds")


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a stream file\n" * 8)
    with pytest.raises(slotcap_nets.CannotCheck, match="unreadable"):
        slotcap_nets.check(path)


def test_command_line(slotcap_gds, tmp_path):
    run = subprocess.run([sys.executable, *NETS, str(slotcap_gds)], capture_output=True, text=True, timeout=120, cwd=ROOT)
    assert run.returncode == 0, run.stdout
    assert "PASS" in run.stdout
    run = subprocess.run([sys.executable, *NETS, str(tmp_path / "none.gds")], capture_output=True, text=True, timeout=120, cwd=ROOT)
    assert run.returncode == 2
    assert "ERROR no GDS" in run.stdout
