"""The antenna check on generated gates run through the kit's deck, on written reports, and on bad inputs."""

import os
import re
import shutil
import subprocess
import sys

import klayout.db as db
import pytest

from checks import antenna
from generator_runs import ROOT
from lomprim.layout_nets import CannotCheck

PYTHON = os.environ.get("PYTHON_EXE") or sys.executable
CASES = ROOT / "tests/cases"

ACTIV, GATPOLY, CONT, METAL1 = (1, 0), (5, 0), (6, 0), (8, 0)
CUMULATIVE = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")

# Ant_b in the kit's rule values is 200, and the deck fails a gate at a ratio of 200 or more. The gate
# below is 1 um by 1 um and its Metal1 route 1 um wide, so the route's length in um is the ratio.
ANT_B = 200


def run_check(*arguments, env=None):
    run = subprocess.run([PYTHON, "-m", "checks.antenna", *map(str, arguments)], capture_output=True, text=True,
                         timeout=600, cwd=ROOT, env=env)
    return run.returncode, run.stdout.strip().splitlines()


def gate(folder, name, route, count=1):
    """COUNT MOS gates without a diode, each with a Metal1 route ROUTE um long on its poly."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for index in range(count):
        x, y = 3 * (index % 100), 4 * (index // 100)
        for layer, box in ((ACTIV, (0, 0, 2, 1)), (GATPOLY, (0.5, -0.5, 1.5, 2.2)), (CONT, (0.92, 1.82, 1.08, 1.98)),
                           (METAL1, (0.5, 1.5, 0.5 + route, 2.5))):
            cell.shapes(layout.layer(*layer)).insert(db.DBox(*box).moved(x, y))
    gds = folder / f"{name}.gds"
    layout.write(str(gds))
    return gds


def test_long_route_fails(tmp_path):
    gds = gate(tmp_path, "gate_long_route", ANT_B + 0.2)
    status, lines = run_check("--runs", tmp_path / "runs", gds)
    assert status == 1, lines
    counts = "; ".join(f"Ant.b_{metal} 1" for metal in CUMULATIVE)
    assert re.fullmatch(rf"antenna: gate_long_route FAIL on 1 gate: {counts} \(\d+\.\d s\)", lines[0]), lines
    assert lines[1] == "antenna: gate_long_route at (0.5, 0; 1.5, 1) um: " + ", ".join(
        f"Ant.b_{metal}" for metal in CUMULATIVE)
    assert lines[2:] == ["antenna: FAIL 1 of 1 cells"]
    assert (tmp_path / "runs/gate_long_route/gate_long_route_gate_long_route_antenna.lyrdb").is_file()


def test_short_route_passes(tmp_path):
    gds = gate(tmp_path, "gate_short_route", ANT_B - 0.2)
    status, lines = run_check("--runs", tmp_path / "runs", gds)
    assert status == 0, lines
    assert re.fullmatch(r"antenna: gate_short_route PASS on 1 gate: 0 violations in each of 31 rules "
                        r"\(\d+\.\d s\)", lines[0]), lines
    assert lines[1:] == ["antenna: PASS 1 cells"]


# A listed violation passes up to its listed number.
@pytest.mark.parametrize("listed,passed", [(2, True), (1, False)])
def test_listed(listed, passed):
    counts = dict.fromkeys(antenna.RULES, 0) | {"Ant.b_Metal1": 2}
    listing = {("gate", "Ant.b_Metal1"): (listed, "route under review")}
    line, failing, verdict = antenna.judge("gate", 4, counts, listing)
    assert verdict is passed
    if passed:
        assert line == "gate PASS on 4 gates: Ant.b_Metal1 2 listed, route under review"
    else:
        assert (line, failing) == ("gate FAIL on 4 gates: Ant.b_Metal1 2", ["Ant.b_Metal1"])


# Reports written by hand; each must give its counts whatever the order of its markers. They end in .xml
# because .gitignore leaves out *.lyrdb.

@pytest.mark.parametrize("case", ["antenna_two_rules.xml", "antenna_two_rules_swapped.xml"])
def test_two_rules(case):
    counts, places = antenna.read_report(CASES / case, "antenna_gate")
    assert {rule: count for rule, count in counts.items() if count} == {"Ant.b_Metal1": 2, "Ant.d_Via1": 1}
    assert len(counts) == 31
    assert sorted(places["Ant.b_Metal1"]) == [(0.5, 0, 1.5, 1), (4.5, 0, 5.5, 1)]
    line, _, passed = antenna.judge("antenna_gate", 1, counts, {})
    assert (line, passed) == ("antenna_gate FAIL on 1 gate: Ant.b_Metal1 2; Ant.d_Via1 1", False)


def test_clean_report():
    counts, places = antenna.read_report(CASES / "antenna_clean.xml", "antenna_gate")
    assert sorted(counts) == sorted(antenna.RULES)
    assert not any(counts.values()) and not places


@pytest.mark.parametrize("case,words", [
    ("antenna_nokit.xml", "no report"),
    ("antenna_empty.xml", "is unreadable"),
    ("antenna_garbled.xml", "is unreadable"),
    ("antenna_truncated.xml", "is unreadable"),
    ("antenna_no_rules.xml", "lists 0 rules and misses 31 antenna rules"),
    ("antenna_missing_rule.xml", "lists 30 rules and misses 1 antenna rules: Ant.i"),
    ("antenna_other_cell.xml", "is on cell 'lomprim_nmos4', not antenna_gate"),
    ("antenna_main_deck.xml", "does not come from the antenna deck"),
])
def test_unreadable_report(case, words):
    with pytest.raises(CannotCheck, match=re.escape(words)):
        antenna.read_report(CASES / case, "antenna_gate")


# run_drc.py exits with 1 both on violations and on a failed run, so its exit code must agree with the report.
@pytest.mark.parametrize("case,status,output,markers", [
    ("antenna_two_rules.xml", 1, antenna.COMPLETED, 3),
    ("antenna_clean.xml", 0, antenna.COMPLETED, 0),
    ("antenna_clean.xml", 1, antenna.COMPLETED, None),
    ("antenna_clean.xml", 0, "", None),
    ("antenna_two_rules.xml", 1, "Traceback", None),
    ("antenna_two_rules.xml", 0, antenna.COMPLETED, None),
])
def test_exit_code_and_report(tmp_path, monkeypatch, case, status, output, markers):
    def run_deck(gds, cell, folder, seconds, python, run_drc):
        folder.mkdir(parents=True)
        shutil.copy(CASES / case, folder / f"{cell}_{cell}_antenna.lyrdb")
        return status, output

    monkeypatch.setattr(antenna, "run_deck", run_deck)
    gds = gate(tmp_path, "antenna_gate", 10)
    if markers is None:
        with pytest.raises(CannotCheck, match=f"exited with {status} and its report .* holds"):
            antenna.check(gds, tmp_path / "runs", 60, PYTHON, "run_drc.py")
    else:
        _, _, counts, _, _ = antenna.check(gds, tmp_path / "runs", 60, PYTHON, "run_drc.py")
        assert sum(counts.values()) == markers


# Runs that can't be judged: each gives an ERROR line and exit 2, whatever else passes.

def test_run_exits_non_zero(tmp_path):
    gds = gate(tmp_path, "gate_short_route", 10)
    renamed = gds.rename(tmp_path / "gate_short_route.bin")
    status, lines = run_check("--runs", tmp_path / "runs", renamed, gate(tmp_path, "gate_passing", 10))
    assert status == 2, lines
    assert lines[0].startswith("antenna: ERROR the run on gate_short_route exited with 1 and wrote no report in ")
    assert "is not in GDSII" in lines[0]
    assert lines[-1] == "antenna: ERROR 1 of 2 cells could not be checked, 0 failed"


# 5000 gates take about 7 s of processor time in the deck.
def test_time_out(tmp_path):
    gds = gate(tmp_path, "gate_array", 1, count=5000)
    status, lines = run_check("--runs", tmp_path / "runs", "--processor-seconds", 1, gds)
    assert status == 2, lines
    assert lines[0] == ("antenna: ERROR the run on gate_array used up its 1 s of processor time in "
                        f"{tmp_path / 'runs/gate_array'}")


@pytest.mark.parametrize("change,words", [
    ({"PDK_ROOT": "nokit"}, "no run_drc.py at $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py"),
    ({"PDK_ROOT": ""}, "PDK_ROOT is not set"),
    ({"PATH": "nokit"}, "no klayout on PATH"),
])
def test_missing_tool(tmp_path, change, words):
    env = dict(os.environ, **{key: str(tmp_path / value) if value else value for key, value in change.items()})
    status, lines = run_check("--runs", tmp_path / "runs", gate(tmp_path, "gate_short_route", 10), env=env)
    assert status == 2
    assert lines == [f"antenna: ERROR {words}", "antenna: ERROR 1 of 1 cells could not be checked, 0 failed"]


def test_missing_gds(tmp_path):
    status, lines = run_check("--runs", tmp_path / "runs", tmp_path / "nokit.gds")
    assert status == 2
    assert lines == [f"antenna: ERROR no GDS {tmp_path / 'nokit.gds'}",
                     "antenna: ERROR 1 of 1 cells could not be checked, 0 failed"]


def test_garbled_gds(tmp_path):
    gds = tmp_path / "garbled.gds"
    shutil.copy(CASES / "antenna_garbled.xml", gds)
    status, lines = run_check("--runs", tmp_path / "runs", gds)
    assert status == 2
    assert lines[0].startswith(f"antenna: ERROR GDS {gds} is unreadable")


def test_gds_without_its_cell(tmp_path):
    gds = gate(tmp_path, "gate_short_route", 10).rename(tmp_path / "nokit_cell.gds")
    status, lines = run_check("--runs", tmp_path / "runs", gds)
    assert status == 2
    assert lines[0] == f"antenna: ERROR GDS {gds} has no cell nokit_cell; its top cells are gate_short_route"


@pytest.mark.parametrize("arguments", [(), ("first/cell.gds", "second/cell.gds")])
def test_usage(arguments):
    status, _ = run_check(*arguments)
    assert status == 2
