"""The wide-line space check on drawn rectangles just inside and just past each bar, and on bad inputs."""

import json
import os
import subprocess
import sys

import klayout.db as db
import pytest

from checks import wide_space
from generator_runs import ROOT
from lomprim.layout_nets import CONDUCTORS

PYTHON = os.environ.get("PYTHON_EXE") or sys.executable


def run_check(*arguments, env=None):
    run = subprocess.run([PYTHON, "-m", "checks.wide_space", *map(str, arguments)], capture_output=True, text=True,
                         timeout=120, cwd=ROOT, env=env)
    return run.returncode, run.stdout.strip().splitlines()


def draw(folder, name, boxes):
    """A cell NAME of BOXES, each a layer and its corners in um, written to NAME.gds."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, box in boxes:
        shape = db.DPolygon(box) if isinstance(box, list) else db.DBox(*box)
        cell.shapes(layout.layer(*CONDUCTORS[layer])).insert(shape)
    gds = folder / f"{name}.gds"
    layout.write(str(gds))
    return gds


def pair(layer, space, wide=1.14, narrow=0.2, run=1.4, wide_first=True):
    """A line WIDE um wide and one NARROW um wide SPACE um apart, side by side over RUN um."""
    wide_x, narrow_x = (0, wide + space) if wide_first else (narrow + space, 0)
    return [(layer, (wide_x, 0, wide_x + wide, run + 1.6)), (layer, (narrow_x, 0.8, narrow_x + narrow, 0.8 + run))]


def findings(folder, name, boxes):
    gds = draw(folder, name, boxes)
    cell, results = wide_space.check(gds, wide_space.rule_values())
    assert cell == name
    return {rule: found for rule, found in results.items() if found}


# The VDD strap and the PMOS gate lane as lna.tcl drew them 0.21 um apart, with the two places the kit's
# rule names there.
def test_strap_beside_lane(tmp_path):
    boxes = [("metal3", (-0.57, 31.14, 0.57, 33.60)), ("metal3", (-15.2, 31.4, -0.78, 32.8)),
             ("metal3", (0.78, 31.4, 15.2, 32.8))]
    gds = draw(tmp_path, "strap_beside_lane", boxes)
    status, lines = run_check(gds)
    assert status == 1, lines
    assert lines == [
        "wide_space: strap_beside_lane FAIL M3.e: 2 spaces under 0.24 um beside a line wider than 0.39 um over "
        "more than 1 um, the closest 0.210 um, at (-0.675, 32.1), (0.675, 32.1)",
        "wide_space: FAIL 1 of 1 cells"]


@pytest.mark.parametrize("layer,rule,space,bar", [
    ("metal1", "M1.e", 0.215, 0.22), ("metal2", "M2.e", 0.235, 0.24), ("metal3", "M3.e", 0.235, 0.24),
    ("metal4", "M4.e", 0.235, 0.24), ("metal5", "M5.e", 0.235, 0.24),
])
@pytest.mark.parametrize("neighbour", [0.2, 1.4])
def test_space_past_and_at_bar(tmp_path, layer, rule, space, bar, neighbour):
    found = findings(tmp_path, "close", pair(layer, space, narrow=neighbour))
    assert list(found) == [rule]
    assert [round(item[0], 6) for item in found[rule]] == [space]
    assert findings(tmp_path, "at_bar", pair(layer, bar, narrow=neighbour)) == {}


# Wider than the rule's width by one grid step fails, and as wide as it passes.
@pytest.mark.parametrize("layer,width,past", [("metal1", 0.30, 0.305), ("metal3", 0.39, 0.395)])
def test_width_past_and_at_bar(tmp_path, layer, width, past):
    assert findings(tmp_path, "wide", pair(layer, 0.21, wide=past))
    assert findings(tmp_path, "as_wide", pair(layer, 0.21, wide=width)) == {}


@pytest.mark.parametrize("run,failed", [(1.005, True), (1.0, False)])
def test_run_past_and_at_bar(tmp_path, run, failed):
    assert bool(findings(tmp_path, "run", pair("metal2", 0.21, run=run))) is failed


@pytest.mark.parametrize("space,failed", [(0.55, True), (0.6, False)])
def test_very_wide_line(tmp_path, space, failed):
    found = findings(tmp_path, "very_wide", pair("metal4", space, wide=10.005, run=10.5))
    assert (found.get("M4.f") is not None) is failed
    assert "M4.e" not in found


# The wide line on either side, and the closer of two pairs found whichever is drawn first
@pytest.mark.parametrize("wide_first", [True, False])
def test_wide_line_on_either_side(tmp_path, wide_first):
    found = findings(tmp_path, "side", pair("metal3", 0.22, wide_first=wide_first))
    assert [round(item[0], 6) for item in found["M3.e"]] == [0.22]


@pytest.mark.parametrize("spaces", [(0.21, 0.23), (0.23, 0.21)])
def test_closest_of_two(tmp_path, spaces):
    boxes = [("metal3", (-0.2 - spaces[1], 0.8, -spaces[1], 2.2))] + pair("metal3", spaces[0])
    gds = draw(tmp_path, "two", boxes)
    lines, passed = wide_space.judge(*wide_space.check(gds, wide_space.rule_values()), wide_space.rule_values())
    assert not passed
    assert lines == [f"two FAIL M3.e: 2 spaces under 0.24 um beside a line wider than 0.39 um over more than 1 um, "
                     f"the closest 0.210 um, at ({-spaces[1] / 2:g}, 1.5), ({1.14 + spaces[0] / 2:g}, 1.5)"]


# A notch: the wide and the narrow arm of one polygon
def test_notch(tmp_path):
    shape = [db.DPoint(*point) for point in ((0, 0), (0, 3), (1.14, 3), (1.14, 0.5), (1.36, 0.5), (1.36, 3),
                                             (1.56, 3), (1.56, 0))]
    found = findings(tmp_path, "notch", [("metal2", shape)])
    assert [round(item[0], 6) for item in found["M2.e"]] == [0.22]


# Lines too close but both narrow, and a narrow line beside only the narrow neck of a wide one
def test_narrow_beside_narrow(tmp_path):
    assert findings(tmp_path, "narrow", pair("metal3", 0.21, wide=0.2)) == {}
    neck = [("metal3", (0, 0, 1.14, 1)), ("metal3", (0.94, 1, 1.14, 4)), ("metal3", (1.35, 1.5, 1.55, 3.5))]
    assert findings(tmp_path, "neck", neck) == {}


def test_clean_cell_passes(tmp_path):
    gds = draw(tmp_path, "clean", pair("metal3", 0.3))
    assert run_check(gds) == (0, ["wide_space: clean PASS 10 rules", "wide_space: PASS 1 cells"])


def test_missing_and_garbled_layouts(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02not a stream")
    other = draw(tmp_path, "other", pair("metal3", 0.3))
    renamed = tmp_path / "renamed.gds"
    other.rename(renamed)
    status, lines = run_check(tmp_path / "nokit.gds", garbled, renamed)
    assert status == 2, lines
    assert lines[0] == f"wide_space: ERROR no GDS {tmp_path / 'nokit.gds'}"
    assert lines[1].startswith(f"wide_space: ERROR GDS {garbled} is unreadable")
    assert lines[2] == f"wide_space: ERROR GDS {renamed} has no cell renamed; its top cells are other"
    assert lines[3:] == ["wide_space: ERROR 3 of 3 cells could not be checked, 0 failed"]


def test_off_axis_edge_cannot_be_checked(tmp_path):
    shape = [db.DPoint(*point) for point in ((0, 0), (0, 2), (1, 3), (2, 3), (2, 0))]
    gds = draw(tmp_path, "slanted", [("metal4", shape)])
    status, lines = run_check(gds)
    assert status == 2, lines
    assert lines[0] == "wide_space: ERROR slanted M4.e: the layer has edges off the axes, which this check does not measure"


def test_rule_values_missing_or_garbled(tmp_path):
    gds = draw(tmp_path, "cell", pair("metal3", 0.3))
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"drc_rules": {"Mn_e": 0.24')
    short = tmp_path / "short.json"
    short.write_text(json.dumps({"drc_rules": {"M1_e": 0.22, "M1_e_w": 0.3, "M1_e_cr": 1.0}}))
    for path, words in ((tmp_path / "nokit.json", "no rule values"), (garbled, "are unreadable"),
                        (short, "give no space, width and run for M1.f")):
        status, lines = run_check("--rule-values", path, gds)
        assert status == 2, lines
        assert words in lines[0]
        assert lines[1] == "wide_space: ERROR 1 of 1 cells could not be checked, 0 failed"

    environment = {name: value for name, value in os.environ.items() if name != "PDK_ROOT"}
    assert run_check(gds, env=environment) == (2, ["wide_space: ERROR PDK_ROOT is not set",
                                                   "wide_space: ERROR 1 of 1 cells could not be checked, 0 failed"])
