"""The guard ring check on the ring reference cells built by Magic, on damaged copies of them, and on bad inputs."""

import os
import subprocess
import sys

import klayout.db as db
import pytest

from generator_runs import ROOT, magic

PYTHON = os.environ.get("PYTHON_EXE") or sys.executable

ACTIV, GATPOLY, CONT, METAL1 = (1, 0), (5, 0), (6, 0), (8, 0)
RING_CELLS = ("lomprim_nmos16", "lomprim_nmos16_1end", "lomprim_pmos16", "lomprim_nmos4", "lomprim_nmos200",
              "lomprim_diffpair")

# The 0.5 um ring of lomprim_nmos16 runs from (-1.435, -1) to (10.48, 4.6) um, and of lomprim_pmos16 to
# (10.79, 4.6) um; their right sides lie between the bottom and top sides.
NMOS16_RIGHT = (9.98, -0.5, 10.48, 4.1)
PMOS16_RIGHT = (10.29, -0.5, 10.79, 4.1)


def run_check(*gds):
    run = subprocess.run([PYTHON, "-m", "checks.ring_check", *map(str, gds)],
                         capture_output=True, text=True, timeout=120, cwd=ROOT)
    return run.returncode, run.stdout.strip().splitlines()


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rings")
    cells = {}
    for cell in RING_CELLS:
        gds = folder / f"{cell}.gds"
        run = magic(folder, ROOT / "layout/build.tcl", LOMPRIM_CELL=cell, LOMPRIM_GDS=str(gds))
        assert run.returncode == 0, run.stderr
        cells[cell] = gds
    return cells


def damaged(built, name, tmp_path, *changes):
    """A copy of a built cell, changed by each change(layout, cell)."""
    layout = db.Layout()
    layout.read(str(built[name]))
    cell = layout.cell(name)
    for change in changes:
        change(layout, cell)
    copy = tmp_path / f"{name}.gds"
    layout.write(str(copy))
    return copy


def cut(layer, *box):
    def change(layout, cell):
        index = layout.layer(*layer)
        left = db.Region(cell.shapes(index)) - db.Region(db.DBox(*box).to_itype(layout.dbu))
        cell.shapes(index).clear()
        cell.shapes(index).insert(left)
    return change


def add(layer, *box):
    return lambda layout, cell: cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))


def test_reference_rings_pass(built):
    status, lines = run_check(*built.values())
    assert status == 0, lines
    assert lines[0] == "ring_check: lomprim_nmos16 PASS: p ring closed in tap, contact stripe and metal1 around 18 gates"
    assert lines[2] == "ring_check: lomprim_pmos16 PASS: n ring closed in tap, contact stripe and metal1 around 18 gates"
    assert lines[-1] == "ring_check: PASS 6 cells"
    assert len(lines) == 7


# Contacts lying off the remaining tap count for no stripe, so a missing tap side opens both.
@pytest.mark.parametrize("layers,open_in", [
    ((ACTIV,), "tap and contact stripe"),
    ((CONT,), "contact stripe"),
    ((METAL1,), "metal1"),
    ((ACTIV, CONT, METAL1), "tap, contact stripe and metal1"),
])
def test_side_removed(built, tmp_path, layers, open_in):
    gds = damaged(built, "lomprim_nmos16", tmp_path, *(cut(layer, *NMOS16_RIGHT) for layer in layers))
    status, lines = run_check(gds)
    assert status == 1
    assert lines == [f"ring_check: lomprim_nmos16 MISS: p ring not closed in {open_in}",
                     "ring_check: FAIL 1 of 1 cells missed"]


def test_well_ring_side_removed(built, tmp_path):
    gds = damaged(built, "lomprim_pmos16", tmp_path, *(cut(layer, *PMOS16_RIGHT) for layer in (ACTIV, CONT, METAL1)))
    status, lines = run_check(gds)
    assert status == 1
    assert lines[0] == "ring_check: lomprim_pmos16 MISS: n ring not closed in tap, contact stripe and metal1"


# The bottom stripe of lomprim_nmos16 has contacts at x = 3.93, 4.27 and 4.61 um, 0.16 um wide, at y = -0.83 um.
# Without the middle one, moving the left one right by 0.02 um leaves a gap of 0.50 um, by 0.015 um 0.505 um.
@pytest.mark.parametrize("shift,status", [(0.02, 0), (0.015, 1)])
def test_contact_gap_limit(built, tmp_path, shift, status):
    gds = damaged(built, "lomprim_nmos16", tmp_path, cut(CONT, 3.9, -0.85, 4.45, -0.65),
                  add(CONT, 3.93 + shift, -0.83, 4.09 + shift, -0.67))
    found, lines = run_check(gds)
    assert found == status, lines
    if status:
        assert lines[0] == "ring_check: lomprim_nmos16 MISS: p ring not closed in contact stripe"


def test_gate_outside_ring(built, tmp_path):
    gds = damaged(built, "lomprim_nmos16", tmp_path, add(ACTIV, 12, 0, 13, 1), add(GATPOLY, 12.4, -0.2, 12.55, 1.2))
    status, lines = run_check(gds, built["lomprim_nmos4"])
    assert status == 1
    assert lines == [
        "ring_check: lomprim_nmos16 MISS: p ring closed in tap, contact stripe and metal1 with 1 of 19 gates outside",
        "ring_check: lomprim_nmos4 PASS: p ring closed in tap, contact stripe and metal1 around 6 gates",
        "ring_check: FAIL 1 of 2 cells missed",
    ]


# Inputs the check can't judge: each gives an ERROR line and exit 2, whatever else passes.

def test_missing_gds(built, tmp_path):
    status, lines = run_check(built["lomprim_nmos4"], tmp_path / "nokit.gds")
    assert status == 2
    assert lines[1] == f"ring_check: ERROR no GDS {tmp_path / 'nokit.gds'}"
    assert lines[-1] == "ring_check: ERROR 1 of 2 cells could not be checked, 0 missed"


@pytest.mark.parametrize("content", [b"", b"not a GDS file\n", b"\x00\x06\x00\x02\x00\x03\x00"])
def test_garbled_gds(tmp_path, content):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(content)
    status, lines = run_check(gds)
    assert status == 2
    assert lines[0].startswith("ring_check: ERROR")


def test_no_ring(tmp_path):
    layout = db.Layout()
    cell = layout.create_cell("nokit_mos")
    add(ACTIV, 0, 0, 1, 1)(layout, cell)
    add(GATPOLY, 0.4, -0.2, 0.55, 1.2)(layout, cell)
    gds = tmp_path / "nokit_mos.gds"
    layout.write(str(gds))
    status, lines = run_check(gds)
    assert status == 2
    assert lines[0] == "ring_check: ERROR nokit_mos has no tap diffusion, so no guard ring"


def test_no_gate(built, tmp_path):
    gds = damaged(built, "lomprim_nmos16", tmp_path, lambda layout, cell: cell.shapes(layout.layer(*GATPOLY)).clear())
    status, lines = run_check(gds)
    assert status == 2
    assert lines[0] == "ring_check: ERROR lomprim_nmos16 has no gate (GatPoly over Activ), so no device to enclose"


def test_usage():
    status, lines = run_check()
    assert status == 2
