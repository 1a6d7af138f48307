"""The floorplan box report on small GDS files written here, and on bad inputs."""

import os
import subprocess
import sys

import klayout.db as db
import pytest

from analyses import floorplan_boxes
from generator_runs import ROOT

PYTHON = os.environ.get("PYTHON_EXE") or sys.executable
METAL1 = (8, 0)


def write_floorplan(path, blocks, outline=(-10.0, 0.0, 10.0, 12.0)):
    """A top cell fp placing one cell per (name, x0, y0, x1, y1) block, with the outline on 189/4."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("fp")
    metal1 = layout.layer(*METAL1)
    for name, x0, y0, x1, y1 in blocks:
        cell = layout.cell(name) or layout.create_cell(name)
        if cell.shapes(metal1).is_empty():
            cell.shapes(metal1).insert(db.DBox(0, 0, x1 - x0, y1 - y0))
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x0, y0)))
    if outline is not None:
        top.shapes(layout.layer(*floorplan_boxes.BOUNDARY)).insert(db.DBox(*outline))
    layout.write(str(path))
    return path


def run_boxes(*arguments):
    run = subprocess.run([PYTHON, "-m", "analyses.floorplan_boxes", *map(str, arguments)],
                         capture_output=True, text=True, timeout=60, cwd=ROOT)
    return run.returncode, run.stdout.splitlines()


def rows(lines):
    """Each report row as name and side, to its seven numbers."""
    return {" ".join(line[:26].split()): [float(value) for value in line[26:].split()] for line in lines[1:]}


def test_blocks_and_outline_read_back(tmp_path):
    gds = write_floorplan(tmp_path / "fp.gds", [
        ("pair", -4.0, 1.0, 4.0, 5.0),
        ("side", -9.0, 6.0, -5.0, 8.0),
        ("side", 5.0, 6.0, 9.0, 8.0),
    ])
    code, lines = run_boxes(gds, "fp")
    assert code == 0, lines
    found = rows(lines)
    assert found["pair centre"] == [-4.0, 1.0, 4.0, 5.0, 8.0, 4.0, 32.0]
    assert found["side left"] == [-9.0, 6.0, -5.0, 8.0, 4.0, 2.0, 8.0]
    assert found["side right"] == [5.0, 6.0, 9.0, 8.0, 4.0, 2.0, 8.0]
    assert found["drawn shapes"] == [-9.0, 1.0, 9.0, 8.0, 18.0, 7.0, 126.0]
    assert found["outline"] == [-10.0, 0.0, 10.0, 12.0, 20.0, 12.0, 240.0]


def test_top_cell_found_without_a_name(tmp_path):
    gds = write_floorplan(tmp_path / "fp.gds", [("pair", -4.0, 1.0, 4.0, 5.0)])
    code, lines = run_boxes(gds)
    assert code == 0, lines
    assert rows(lines)["pair centre"][:4] == [-4.0, 1.0, 4.0, 5.0]


@pytest.mark.parametrize("right, where", [(0.0, "left"), (0.001, "centre")])
def test_block_just_past_the_axis_is_centre(tmp_path, right, where):
    gds = write_floorplan(tmp_path / "fp.gds", [("block", right - 3.0, 1.0, right, 2.0)])
    code, lines = run_boxes(gds, "fp")
    assert code == 0, lines
    assert f"block {where}" in rows(lines)


@pytest.mark.parametrize("first, second", [((1.0, 2.0), (3.0, 4.0)), ((3.0, 4.0), (1.0, 2.0))])
def test_blocks_listed_top_down_in_either_order(tmp_path, first, second):
    gds = write_floorplan(tmp_path / "fp.gds", [
        ("one", -2.0, first[0], 2.0, first[1]),
        ("two", -2.0, second[0], 2.0, second[1]),
    ])
    code, lines = run_boxes(gds, "fp")
    assert code == 0, lines
    tops = [float(line.split()[5]) for line in lines[1:3]]
    assert tops == [4.0, 2.0]


@pytest.mark.parametrize("left, order", [(-3.0, ["one", "two"]), (-1.0, ["two", "one"])])
def test_blocks_of_one_height_listed_left_to_right(tmp_path, left, order):
    gds = write_floorplan(tmp_path / "fp.gds", [
        ("one", left, 1.0, left + 1.0, 2.0),
        ("two", -2.0, 1.0, -1.5, 2.0),
    ])
    code, lines = run_boxes(gds, "fp")
    assert code == 0, lines
    assert [line.split()[0] for line in lines[1:3]] == order


def test_missing_gds_cannot_run(tmp_path):
    code, lines = run_boxes(tmp_path / "none.gds", "fp")
    assert code == 2
    assert lines == [f"floorplan_boxes: ERROR no GDS {tmp_path / 'none.gds'}"]


def test_garbled_gds_cannot_run(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(b"\x00\x06\x00\x02\x02\x58not a stream file at all")
    code, lines = run_boxes(gds, "fp")
    assert code == 2
    assert lines[-1].startswith(f"floorplan_boxes: ERROR GDS {gds} is unreadable")


def test_gds_without_outline_cannot_run(tmp_path):
    gds = write_floorplan(tmp_path / "fp.gds", [("pair", -4.0, 1.0, 4.0, 5.0)], outline=None)
    code, lines = run_boxes(gds, "fp")
    assert code == 2
    assert lines == ["floorplan_boxes: ERROR cell fp has no outline on 189/4"]


def test_cell_without_blocks_cannot_run(tmp_path):
    gds = write_floorplan(tmp_path / "fp.gds", [])
    code, lines = run_boxes(gds, "fp")
    assert code == 2
    assert lines == ["floorplan_boxes: ERROR cell fp places no block"]


def test_missing_cell_cannot_run(tmp_path):
    gds = write_floorplan(tmp_path / "fp.gds", [("pair", -4.0, 1.0, 4.0, 5.0)])
    code, lines = run_boxes(gds, "lna_floorplan")
    assert code == 2
    assert lines == [f"floorplan_boxes: ERROR GDS {gds} has no cell lna_floorplan; its top cells are fp"]


def test_usage_cannot_run():
    code, lines = run_boxes()
    assert code == 2
    assert "usage" in lines[0]
