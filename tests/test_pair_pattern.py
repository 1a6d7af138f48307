"""The pair pattern check on pairs built by Magic, on relabelled copies, and on bad inputs."""

import json
import os
import subprocess
import sys

import klayout.db as db
import pytest

from checks.pair_pattern import centroid_gap
from generator_runs import ROOT, magic

PYTHON = os.environ.get("PYTHON_EXE") or sys.executable

ABBA_ROW = "dAABBBBAAAABBBBAAd"
ABAB_ROW = "dAABBAABBAABBAABBd"


def run_check(gds, params):
    run = subprocess.run([PYTHON, "-m", "checks.pair_pattern", str(gds), str(params)],
                         capture_output=True, text=True, timeout=120, cwd=ROOT)
    return run.returncode, run.stdout.strip().splitlines()


def params_file(folder, source, **changes):
    fields = json.loads(source.read_text()) | changes
    path = folder / f"{fields['cell']}_{fields['pattern']}.json"
    path.write_text(json.dumps(fields))
    return path


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """The reference instance with its parameter file, and the same pair drawn ABAB and in two rows."""
    folder = tmp_path_factory.mktemp("pair")
    gds, record = folder / "lomprim_diffpair.gds", folder / "lomprim_diffpair.params.json"
    run = magic(folder, ROOT / "layout/build.tcl", LOMPRIM_CELL="lomprim_diffpair", LOMPRIM_GDS=str(gds))
    assert run.returncode == 0, run.stderr
    run = subprocess.run(["tclsh", str(ROOT / "checks/reference_params.tcl"), "lomprim_diffpair", str(record)],
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stderr
    pairs = {"reference": (gds, record)}
    for name, text in (("pair_abab", "fingers 8 pattern ABAB"), ("pair_rows2", "fingers 8 rows 2")):
        run = magic(folder, ROOT / "tests/cases/diffpair_ring.tcl", LOMPRIM_ROOT=str(ROOT), LOMPRIM_CELL=name,
                    LOMPRIM_GDS=str(folder / f"{name}.gds"), LOMPRIM_PARAMS=text)
        assert run.returncode == 0, run.stderr
        pairs[name] = folder / f"{name}.gds"
    return pairs


def relabelled(built, tmp_path, names):
    """A copy of the reference instance with its port labels renamed by NAMES (to None: removed)."""
    layout = db.Layout()
    layout.read(str(built["reference"][0]))
    cell = layout.top_cell()
    for index in layout.layer_indexes():
        for shape in list(cell.shapes(index).each(db.Shapes.STexts)):
            if shape.text.string in names:
                if names[shape.text.string] is None:
                    cell.shapes(index).erase(shape)
                else:
                    shape.text = db.Text(names[shape.text.string], shape.text.trans)
    copy = tmp_path / "lomprim_diffpair.gds"
    layout.write(str(copy))
    return copy


def test_reference_passes(built):
    status, lines = run_check(*built["reference"])
    assert status == 0, lines
    assert lines == [
        f"pair_pattern: row 1 of 1 drawn {ABBA_ROW}, as ABBA calls for",
        "pair_pattern: centroids of A at (4.7400, 1.9000) um and B at (4.7400, 1.9000) um are 0.0000 um apart, "
        "within 0.0948 um (1% of the pair's 9.48 um width)",
        "pair_pattern: PASS lomprim_diffpair against pattern ABBA, centroids 0.0000 um apart",
    ]


def test_two_rows_pass(built, tmp_path):
    status, lines = run_check(built["pair_rows2"], params_file(tmp_path, built["reference"][1], cell="pair_rows2",
                                                               rows=2))
    assert status == 0, lines
    assert lines[:2] == [f"pair_pattern: row {row} of 2 drawn dAABBBBAAd, as ABBA calls for" for row in (1, 2)]


def test_abab_drawing_against_abab_passes(built, tmp_path):
    status, lines = run_check(built["pair_abab"], params_file(tmp_path, built["reference"][1], cell="pair_abab",
                                                              pattern="ABAB"))
    assert status == 0, lines
    assert lines[1].endswith("are 1.0200 um apart, not judged for ABAB")


def test_abab_drawing_against_abba(built, tmp_path):
    status, lines = run_check(built["pair_abab"], params_file(tmp_path, built["reference"][1], cell="pair_abab"))
    assert status == 1
    assert lines[0] == f"pair_pattern: row 1 of 1 drawn {ABAB_ROW} where ABBA calls for {ABBA_ROW}"
    assert lines[1].endswith("are 1.0200 um apart, past 0.0948 um (1% of the pair's 9.48 um width)")
    assert lines[2] == "pair_pattern: FAIL pair_abab against pattern ABBA, centroids 1.0200 um apart: 2 faults"


def test_abba_drawing_against_abab(built, tmp_path):
    status, lines = run_check(built["reference"][0], params_file(tmp_path, built["reference"][1], pattern="ABAB"))
    assert status == 1
    assert lines[0] == f"pair_pattern: row 1 of 1 drawn {ABBA_ROW} where ABAB calls for {ABAB_ROW}"
    assert lines[-1].startswith("pair_pattern: FAIL")


def test_devices_swapped_end_to_end(built, tmp_path):
    gds = relabelled(built, tmp_path, {"GA": "GB", "GB": "GA", "DA": "DB", "DB": "DA"})
    status, lines = run_check(gds, built["reference"][1])
    assert status == 1
    assert lines[0] == f"pair_pattern: row 1 of 1 drawn dBBAAAABBBBAAAABBd where ABBA calls for {ABBA_ROW}"
    assert lines[-1] == "pair_pattern: FAIL lomprim_diffpair against pattern ABBA, centroids 0.0000 um apart: 1 fault"


def test_drains_swapped(built, tmp_path):
    status, lines = run_check(relabelled(built, tmp_path, {"DA": "DB", "DB": "DA"}), built["reference"][1])
    assert status == 1
    assert lines[0] == ("pair_pattern: finger 2 of row 1 at x = 0.915 um has its gate on GA, "
                        "so its sides must be S and DA; they are S and DB")
    assert lines[-1].endswith(": 16 faults")


# Centroids of A and B in a 10 um wide pair, whose tolerance is 0.1 um

def channel(x):
    return db.DPolygon(db.DBox(x, 0, x + 0.13, 1))


@pytest.mark.parametrize("shift,holds", [(0.0998, True), (0.1002, False), (-0.0998, True), (-0.1002, False)])
def test_centroid_limit(shift, holds):
    a, b = [channel(0), channel(2)], [channel(1 + shift)]
    assert centroid_gap(a, b, 10)[4] is holds
    assert centroid_gap(b, a, 10)[4] is holds
    assert centroid_gap(a, b, 10)[2] == pytest.approx(abs(shift))


# Inputs the check can't judge: each must end in an ERROR line and exit 2.

def test_missing_gds(built, tmp_path):
    status, lines = run_check(tmp_path / "nokit.gds", built["reference"][1])
    assert status == 2
    assert lines[-1].startswith("pair_pattern: ERROR no GDS")


@pytest.mark.parametrize("content", [b"", b"not a GDS file\n", b"\x00\x06\x00\x02\x00\x03\x00"])
def test_garbled_gds(built, tmp_path, content):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(content)
    status, lines = run_check(gds, built["reference"][1])
    assert status == 2
    assert lines[-1].startswith("pair_pattern: ERROR")


def test_unlabelled_gate(built, tmp_path):
    status, lines = run_check(relabelled(built, tmp_path, {"GA": None}), built["reference"][1])
    assert status == 2
    assert lines == ["pair_pattern: ERROR the gate of finger 2 of row 1 at x = 0.915 um is on a net with no label"]


def test_no_finger(built, tmp_path):
    layout = db.Layout()
    layout.create_cell("lomprim_diffpair").shapes(layout.layer(1, 0)).insert(db.DBox(0, 0, 5, 1))
    gds = tmp_path / "lomprim_diffpair.gds"
    layout.write(str(gds))
    status, lines = run_check(gds, built["reference"][1])
    assert status == 2
    assert lines == ["pair_pattern: ERROR lomprim_diffpair has no finger: no GatPoly crosses Activ"]


def test_missing_params(built, tmp_path):
    status, lines = run_check(built["reference"][0], tmp_path / "nokit.params.json")
    assert status == 2
    assert lines[-1].startswith("pair_pattern: ERROR no parameter file")


@pytest.mark.parametrize("text,words", [
    ('{"cell": "lomprim_diffpair",', "unreadable"),
    ("[1, 2]", "not a JSON object"),
    ('{"cell": "lomprim_diffpair", "fingers": 8, "dummies": 1, "rows": 1}', "lacks pattern"),
    ('{"cell": "lomprim_diffpair", "pattern": "AABB", "fingers": 8, "dummies": 1, "rows": 1}',
     "pattern must be one of ABBA, ABAB, got 'AABB'"),
    ('{"cell": "lomprim_diffpair", "pattern": "ABBA", "fingers": "eight", "dummies": 1, "rows": 1}',
     "fingers must be a whole number"),
    ('{"cell": "lomprim_diffpair", "pattern": "ABBA", "fingers": 8, "dummies": -1, "rows": 1}',
     "dummies must be a whole number of at least 0"),
    ('{"cell": "lomprim_diffpair", "pattern": "ABBA", "fingers": 8, "dummies": 1, "rows": 3}',
     "rows = 3 does not divide fingers = 8"),
])
def test_garbled_params(built, tmp_path, text, words):
    garbled = tmp_path / "garbled.params.json"
    garbled.write_text(text)
    status, lines = run_check(built["reference"][0], garbled)
    assert status == 2
    assert lines[-1].startswith("pair_pattern: ERROR") and words in lines[-1]
