"""The gate contact check on MOS devices built by Magic, on damaged copies of them, and on bad inputs."""

import json
import os
import subprocess
import sys

import klayout.db as db
import pytest

from generator_runs import ROOT, magic_cell

PYTHON = os.environ.get("PYTHON_EXE") or sys.executable

CONT, GATPOLY = (6, 0), (5, 0)

# Both devices have 4 fingers of 1 um after one dummy, with finger k (from 1) centred at
# x = 0.405 + 0.51 k um. Row 1 spans y = 1.3 to 2.3 um, and its contacts are centred 0.24 um
# outside it. The one-ended device has two rows; the second is mirrored, so its contacts sit below it.
DEVICES = {"two_ended": "type n fingers 4 gate_ends 2", "one_ended": "type n fingers 4 gate_ends 1 rows 2"}
FIELDS = {"two_ended": {"gate_ends": 2, "rows": 1}, "one_ended": {"gate_ends": 1, "rows": 2}}


def write_params(path, name, **changes):
    fields = {"cell": "test_mos", "maker": "mos_in_ring", "fingers": 4, "dummies": 1, **FIELDS[name], **changes}
    path.write_text(json.dumps(fields))
    return path


def run_check(*paths):
    run = subprocess.run([PYTHON, "-m", "checks.gate_contacts", *map(str, paths)],
                         capture_output=True, text=True, timeout=120, cwd=ROOT)
    return run.returncode, run.stdout.strip().splitlines()


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    devices = {}
    for name, params in DEVICES.items():
        run, gds = magic_cell(tmp_path_factory.mktemp(name), "mos", params)
        assert run.returncode == 0, run.stderr
        devices[name] = gds
    return devices


def damaged(built, tmp_path, layer, *points, poly=None):
    """A copy of the two-ended device with LAYER cleared in a 0.2 um square around each point, and POLY added."""
    layout = db.Layout()
    layout.read(str(built["two_ended"]))
    if poly:
        layout.cell("test_mos").shapes(layout.layer(*GATPOLY)).insert(db.DBox(*poly))
    shapes = layout.cell("test_mos").shapes(layout.layer(*layer))
    left = db.Region(shapes)
    for x, y in points:
        left -= db.Region(db.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1).to_itype(layout.dbu))
    shapes.clear()
    shapes.insert(left)
    copy = tmp_path / "damaged.gds"
    layout.write(str(copy))
    return copy


@pytest.mark.parametrize("name,dummies,contacted", [
    ("two_ended", 2, "top 4, bottom 4"),
    ("one_ended", 4, "top 2, bottom 2"),
])
def test_clean_device_passes(built, tmp_path, name, dummies, contacted):
    status, lines = run_check(built[name], write_params(tmp_path / "p.json", name))
    assert status == 0, lines
    assert lines == [
        f"gate_contacts: test_mos: 4 G fingers of 4, {dummies} dummies of {dummies}, "
        f"gate_ends {FIELDS[name]['gate_ends']}, ends contacted {contacted}",
        "gate_contacts: PASS 1 cells",
    ]


@pytest.mark.parametrize("x,y,finger", [
    (1.425, 2.54, "finger 2 of 4 at x = 1.425 um in row 1 has no poly contact at its top end"),
    (1.935, 1.06, "finger 3 of 4 at x = 1.935 um in row 1 has no poly contact at its bottom end"),
])
def test_missing_contact(built, tmp_path, x, y, finger):
    status, lines = run_check(damaged(built, tmp_path, CONT, (x, y)), write_params(tmp_path / "p.json", "two_ended"))
    assert status == 1
    assert lines[1:] == [f"gate_contacts: test_mos G {finger}", "gate_contacts: FAIL 1 of 1 cells: test_mos"]


def test_finger_without_contacts(built, tmp_path):
    status, lines = run_check(damaged(built, tmp_path, CONT, (1.425, 2.54), (1.425, 1.06)),
                              write_params(tmp_path / "p.json", "two_ended"))
    assert status == 1
    assert "gate_contacts: test_mos: poly across Activ at x = 1.425 um in row 1 reaches neither G nor S" in lines
    assert "gate_contacts: test_mos has 3 G fingers where its parameters say 4" in lines


@pytest.mark.parametrize("name,changes,finding", [
    ("two_ended", {"fingers": 5}, "test_mos has 4 G fingers where its parameters say 5"),
    ("two_ended", {"fingers": 3}, "test_mos has 4 G fingers where its parameters say 3"),
    ("two_ended", {"dummies": 2}, "test_mos has 2 dummies tied to S where its parameters say 4"),
    ("one_ended", {"gate_ends": 2},
     "test_mos G finger 1 of 4 at x = 0.915 um in row 1 has no poly contact at its bottom end"),
    ("two_ended", {"gate_ends": 1}, "test_mos G finger 1 of 4 at x = 0.915 um in row 1 has a poly contact "
                                    "at its bottom end, where gate_ends 1 puts none"),
])
def test_layout_against_other_parameters(built, tmp_path, name, changes, finding):
    status, lines = run_check(built[name], write_params(tmp_path / "p.json", name, **changes))
    assert status == 1
    assert f"gate_contacts: {finding}" in lines
    assert lines[-1] == "gate_contacts: FAIL 1 of 1 cells: test_mos"


def test_contact_on_joined_poly_counts_for_the_nearest_finger(built, tmp_path):
    copy = damaged(built, tmp_path, CONT, (1.425, 2.54), poly=(1.425, 2.45, 1.935, 2.63))
    status, lines = run_check(copy, write_params(tmp_path / "p.json", "two_ended"))
    assert status == 1
    assert "gate_contacts: test_mos G finger 2 of 4 at x = 1.425 um in row 1 has no poly contact at its top end" in lines


@pytest.mark.parametrize("order", [1, -1])
def test_verdict_over_cells(built, tmp_path, order):
    good = (built["two_ended"], write_params(tmp_path / "good.json", "two_ended"))
    bad = (built["two_ended"], write_params(tmp_path / "bad.json", "two_ended", fingers=5))
    status, lines = run_check(*good, *bad) if order > 0 else run_check(*bad, *good)
    assert status == 1
    assert lines[-1] == "gate_contacts: FAIL 1 of 2 cells: test_mos"
    missing = (tmp_path / "nokit.gds", good[1])
    status, lines = run_check(*missing, *bad) if order > 0 else run_check(*bad, *missing)
    assert status == 2
    assert lines[-1].startswith("gate_contacts: ERROR 1 of 2 cells could not be checked")


# Inputs the check can't judge: each must end in an ERROR line and exit 2.

@pytest.mark.parametrize("content", [b"", b"not a GDS file\n", b"\x00\x06\x00\x02\x00\x03\x00"])
def test_garbled_gds(tmp_path, content):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(content)
    status, lines = run_check(gds, write_params(tmp_path / "p.json", "two_ended"))
    assert status == 2
    assert lines[-1].startswith("gate_contacts: ERROR 1 of 1 cells could not be checked")


def test_missing_gds(tmp_path):
    status, lines = run_check(tmp_path / "nokit.gds", write_params(tmp_path / "p.json", "two_ended"))
    assert status == 2
    assert lines[0] == f"gate_contacts: ERROR no GDS {tmp_path / 'nokit.gds'}"


def test_no_finger(tmp_path):
    layout = db.Layout()
    layout.create_cell("test_mos").shapes(layout.layer(1, 0)).insert(db.DBox(0, 0, 1, 1))
    gds = tmp_path / "activ_only.gds"
    layout.write(str(gds))
    status, lines = run_check(gds, write_params(tmp_path / "p.json", "two_ended"))
    assert status == 2
    assert lines[0] == "gate_contacts: ERROR test_mos has no GatPoly across Activ, so no finger to judge"


def test_missing_params(built, tmp_path):
    status, lines = run_check(built["two_ended"], tmp_path / "nokit.json")
    assert status == 2
    assert lines[0] == f"gate_contacts: ERROR no parameter file {tmp_path / 'nokit.json'}"


@pytest.mark.parametrize("text,words", [
    ('{"cell": "test_mos",', "unreadable"),
    ("[4]", "not a JSON object"),
    ('{"cell": "test_mos", "maker": "mos_in_ring", "fingers": 4, "dummies": 1, "rows": 1}', "lacks gate_ends"),
    ('{"cell": "test_mos", "maker": "nokit", "fingers": 4}', "maker must be one of"),
    ('{"maker": "mos_in_ring", "fingers": 4, "gate_ends": 2, "dummies": 1, "rows": 1}', "names no cell"),
    ('{"cell": "test_mos", "maker": "mos_in_ring", "fingers": "4", "gate_ends": 2, "dummies": 1, "rows": 1}',
     "fingers must be a whole number"),
    ('{"cell": "test_mos", "maker": "mos_in_ring", "fingers": 4, "gate_ends": 3, "dummies": 1, "rows": 1}',
     "gate_ends must be 1 or 2"),
    ('{"cell": "nokit_cell", "maker": "mos_in_ring", "fingers": 4, "gate_ends": 2, "dummies": 1, "rows": 1}',
     "has no cell nokit_cell"),
])
def test_garbled_params(built, tmp_path, text, words):
    params = tmp_path / "garbled.json"
    params.write_text(text)
    status, lines = run_check(built["two_ended"], params)
    assert status == 2
    assert lines[0].startswith("gate_contacts: ERROR") and words in lines[0]
    assert lines[-1].startswith("gate_contacts: ERROR 1 of 1 cells could not be checked")


def test_usage():
    status, lines = run_check(ROOT / "nokit.gds")
    assert status == 2 and lines == []
