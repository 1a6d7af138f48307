"""The shield check on shields built by Magic, on damaged copies of them, and on bad inputs."""

import json
import os
import shutil
import subprocess
import sys

import klayout.db as db
import pytest

from generator_runs import ROOT, magic, magic_cell

PYTHON = os.environ.get("PYTHON_EXE") or sys.executable

METAL1, VIA1, METAL2, VIA2, METAL3, CONT, GATPOLY = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (6, 0), (5, 0)
METAL1_TEXT, METAL3_TEXT = (8, 25), (30, 25)

FLOATING = "mode floating orientation h length 12 width 6"
TIED = "mode vss orientation v length 12 width 6"


def run_check(gds, params):
    run = subprocess.run([PYTHON, "-m", "checks.shield_check", str(gds), str(params)],
                         capture_output=True, text=True, timeout=120, cwd=ROOT)
    return run.returncode, run.stdout.strip().splitlines()


def magic_shield(folder, params):
    run, gds = magic_cell(folder, "shield", params)
    return run, gds, gds.with_suffix(".shield.json")


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    shields = {}
    for name, params in (("floating", FLOATING), ("tied", TIED)):
        folder = tmp_path_factory.mktemp(name)
        run, gds, record = magic_shield(folder, params)
        assert run.returncode == 0, run.stderr
        shields[name] = (gds, record)
    return shields


def damaged(built, name, tmp_path, change):
    """A copy of a built shield, changed by change(layout, cell), with its parameter file."""
    gds, record = built[name]
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell("test_shield")
    change(layout, cell)
    copy = tmp_path / "test_shield.gds"
    layout.write(str(copy))
    shutil.copy(record, tmp_path / "test_shield.shield.json")
    return copy, tmp_path / "test_shield.shield.json"


def add(layout, cell, layer, *box):
    cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))


def cut(layout, cell, layer, *box):
    index = layout.layer(*layer)
    left = db.Region(cell.shapes(index)) - db.Region(db.DBox(*box).to_itype(layout.dbu))
    cell.shapes(index).clear()
    cell.shapes(index).insert(left)


def route(layout, cell):
    """A Metal3 route SIG across the floating strips, as in the reference instance."""
    add(layout, cell, METAL3, 5, -1, 7, 7)
    cell.shapes(layout.layer(*METAL3_TEXT)).insert(db.DText("SIG", db.DTrans(db.DVector(6, 3))))


def via_stack(layout, cell, x, y):
    add(layout, cell, METAL2, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    add(layout, cell, VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    add(layout, cell, VIA2, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


# Floating strip k runs from (0, 0.6 (k - 1)) to (12, 0.6 (k - 1) + 0.3); tied strip k from
# (0.6 (k - 1), 0) to (0.6 (k - 1) + 0.3, 6), above the VSS rail from (0, -1) to (12, 0).


@pytest.mark.parametrize("name,summary", [
    ("floating", "PASS test_shield, 10 strips floating"),
    ("tied", "PASS test_shield, 20 strips tied to VSS"),
])
def test_clean_shield_passes(built, name, summary):
    status, lines = run_check(*built[name])
    assert status == 0, lines
    assert lines == [f"shield_check: {summary}"]


def test_route_over_floating_shield_passes(built, tmp_path):
    status, lines = run_check(*damaged(built, "floating", tmp_path, route))
    assert status == 0, lines


def test_missing_strip(built, tmp_path):
    status, lines = run_check(*damaged(built, "floating", tmp_path,
                                       lambda layout, cell: cut(layout, cell, METAL1, 0, 1.8, 12, 2.1)))
    assert status == 1
    assert lines == [
        "shield_check: strip 4 of 10 at (0, 1.8; 12, 2.1) um is missing",
        "shield_check: FAIL test_shield, 10 strips floating: 1 fault",
    ]


def test_strip_shorted_to_signal(built, tmp_path):
    def change(layout, cell):
        route(layout, cell)
        via_stack(layout, cell, 6, 2.55)
    status, lines = run_check(*damaged(built, "floating", tmp_path, change))
    assert status == 1
    assert len(lines) == 2
    assert lines[0].startswith("shield_check: strip 5 of 10 at (0, 2.4; 12, 2.7) um is connected where it must float")
    assert "its net is SIG" in lines[0]
    assert lines[1].startswith("shield_check: FAIL")


def test_strips_merged(built, tmp_path):
    status, lines = run_check(*damaged(built, "floating", tmp_path,
                                       lambda layout, cell: add(layout, cell, METAL1, 11, 1.2, 11.3, 2.1)))
    assert status == 1
    assert "strip 3 of 10" in lines[0] and "merged with strip 4" in lines[0]
    assert "strip 4 of 10" in lines[1] and "merged with strip 3" in lines[1]


def test_floating_strip_touched_by_metal1(built, tmp_path):
    status, lines = run_check(*damaged(built, "floating", tmp_path,
                                       lambda layout, cell: add(layout, cell, METAL1, -1, 0, 0, 0.3)))
    assert status == 1
    assert "strip 1 of 10" in lines[0] and "other metal1 touches it" in lines[0]


def test_floating_strip_contacted_to_poly(built, tmp_path):
    def change(layout, cell):
        add(layout, cell, GATPOLY, 2.8, 0.6, 3.3, 0.9)
        add(layout, cell, CONT, 2.97, 0.67, 3.13, 0.83)
    status, lines = run_check(*damaged(built, "floating", tmp_path, change))
    assert status == 1
    assert "strip 2 of 10" in lines[0] and "its net reaches gatpoly, cont" in lines[0]


def test_tied_strip_cut_off(built, tmp_path):
    status, lines = run_check(*damaged(built, "tied", tmp_path,
                                       lambda layout, cell: cut(layout, cell, METAL1, 4.8, 0, 5.1, 0.5)))
    assert status == 1
    assert lines == [
        "shield_check: strip 9 of 20 at (4.8, 0; 5.1, 6) um is cut: 0.15 of 1.8 um2 lack metal1",
        "shield_check: strip 9 of 20 at (4.8, 0; 5.1, 6) um is not tied to VSS: it is unconnected",
        "shield_check: FAIL test_shield, 20 strips tied to VSS: 2 faults",
    ]


def test_tied_strip_on_signal(built, tmp_path):
    def change(layout, cell):
        add(layout, cell, METAL3, -1, 2, 13, 4)
        cell.shapes(layout.layer(*METAL3_TEXT)).insert(db.DText("SIG", db.DTrans(db.DVector(6, 3))))
        via_stack(layout, cell, 3.15, 3)
    status, lines = run_check(*damaged(built, "tied", tmp_path, change))
    assert status == 1
    assert lines == [
        "shield_check: test_shield: VSS, which the strips are tied to, is joined to SIG",
        "shield_check: FAIL test_shield, 20 strips tied to VSS: 1 fault",
    ]


def test_tied_shield_without_vss_label(built, tmp_path):
    status, lines = run_check(*damaged(built, "tied", tmp_path,
                                       lambda layout, cell: cell.shapes(layout.layer(*METAL1_TEXT)).clear()))
    assert status == 1
    assert lines[0] == "shield_check: test_shield has no VSS label on any metal, so no strip can be tied to VSS"
    assert len(lines) == 22


def test_reference_instances_pass(tmp_path):
    for cell in ("lomprim_shield", "lomprim_shield_vss"):
        gds, record = tmp_path / f"{cell}.gds", tmp_path / f"{cell}.shield.json"
        run = magic(tmp_path, ROOT / "layout/build.tcl", LOMPRIM_CELL=cell, LOMPRIM_GDS=str(gds))
        assert run.returncode == 0, run.stderr
        run = subprocess.run(["tclsh", str(ROOT / "checks/reference_params.tcl"), cell, str(record)],
                             capture_output=True, text=True, timeout=60)
        assert run.returncode == 0, run.stderr
        status, lines = run_check(gds, record)
        assert status == 0, lines
        assert lines[-1].startswith(f"shield_check: PASS {cell}")


# Inputs the check can't judge: each must end in an ERROR line and exit 2.

def test_missing_gds(built, tmp_path):
    status, lines = run_check(tmp_path / "nokit.gds", built["floating"][1])
    assert status == 2
    assert lines[-1].startswith("shield_check: ERROR no GDS")


@pytest.mark.parametrize("content", [b"", b"not a GDS file\n", b"\x00\x06\x00\x02\x00\x03\x00"])
def test_garbled_gds(built, tmp_path, content):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(content)
    status, lines = run_check(gds, built["floating"][1])
    assert status == 2
    assert lines[-1].startswith("shield_check: ERROR")


def test_gds_without_the_cell(built, tmp_path):
    layout = db.Layout()
    layout.create_cell("nokit_cell").shapes(layout.layer(*METAL1)).insert(db.DBox(0, 0, 1, 1))
    gds = tmp_path / "other.gds"
    layout.write(str(gds))
    status, lines = run_check(gds, built["floating"][1])
    assert status == 2
    assert lines[-1] == f"shield_check: ERROR GDS {gds} has no cell test_shield; its top cells are nokit_cell"


def test_missing_params(built, tmp_path):
    status, lines = run_check(built["floating"][0], tmp_path / "nokit.shield.json")
    assert status == 2
    assert lines[-1].startswith("shield_check: ERROR no parameter file")


@pytest.mark.parametrize("change,words", [
    (lambda text, fields: "{\"mode\": \"floating\",", "unreadable"),
    (lambda text, fields: "[1, 2]", "not a JSON object"),
    (lambda text, fields: json.dumps({k: v for k, v in fields.items() if k != "pitch"}), "lacks pitch"),
    (lambda text, fields: json.dumps(fields | {"pitch": "wide"}), "pitch must be a number"),
    (lambda text, fields: json.dumps(fields | {"pitch": 0}), "pitch must be above zero"),
    (lambda text, fields: json.dumps(fields | {"mode": "nokit"}), "mode must be floating or vss"),
    (lambda text, fields: json.dumps(fields | {"orientation": "d"}), "orientation must be h or v"),
    (lambda text, fields: json.dumps(fields | {"layer": "metal2"}), "layer must be one of metal1"),
    (lambda text, fields: json.dumps(fields | {"colour": "red"}), "unknown fields colour"),
    (lambda text, fields: json.dumps(fields | {"width": 0.2}), "narrower than one strip"),
    (lambda text, fields: text.encode("utf-16").decode("latin-1"), "unreadable"),
])
def test_garbled_params(built, tmp_path, change, words):
    gds, record = built["floating"]
    text = record.read_text()
    garbled = tmp_path / "garbled.shield.json"
    garbled.write_text(change(text, json.loads(text)), encoding="latin-1")
    status, lines = run_check(gds, garbled)
    assert status == 2
    assert lines[-1].startswith("shield_check: ERROR") and words in lines[-1]


def test_usage():
    run = subprocess.run([PYTHON, "-m", "checks.shield_check"], capture_output=True, text=True, timeout=60, cwd=ROOT)
    assert run.returncode == 2
    assert "usage" in run.stderr
