"""The slotted capacitor analysis on hand-written netlists with known answers."""

import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from generator_runs import magic

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
PARAMS = CASES / "slotcap_params.json"
KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2"

from analyses import slotcap_analysis as analysis

EPS = 4.1 * 8.8541878e-18


def run(tmp_path, *args, params=PARAMS):
    command = [sys.executable, "-m", "analyses.slotcap_analysis", "--params", str(params),
               "--run", str(tmp_path / "run"), *map(str, args)]
    return subprocess.run(command, capture_output=True, text=True, timeout=300, cwd=ROOT)


def verdict_line(output, row):
    lines = [line for line in output.splitlines() if line.startswith(f"{row}: ")]
    assert len(lines) == 1, output
    return lines[0]


def test_ideal_rc_against_hand_values(tmp_path):
    body = analysis.read_cell(CASES / "slotcap_ideal_rc.spice", "lomprim_slotcap")
    text = analysis.plain_cell("lomprim_slotcap", body)
    found = analysis.figures(analysis.simulate("lomprim_slotcap", text, tmp_path, KIT))
    at_1ghz = found[1e9]
    # 2 ohm in series with 100 fF, Q = 1 / (2 pi 1 GHz x 2 ohm x 100 fF)
    assert at_1ghz["c"] == pytest.approx(100e-15, rel=1e-3)
    assert at_1ghz["r"] == pytest.approx(2.0, rel=1e-3)
    assert at_1ghz["q"] == pytest.approx(795.77, rel=1e-3)
    assert found[5e9]["q"] == pytest.approx(795.77 / 5, rel=1e-3)


def test_capacitance_estimate_by_hand():
    g = analysis.read_params(PARAMS)["lomprim_slotcap"]
    total, parts = analysis.slotcap_c_estimate(g)
    # Two gaps of 33 x 33.5 - 16 x 1 x 31.5 = 601.5 um2 at 0.54 um, 2 x 16 x 31.5 um of slot edges
    assert parts["overlap"] == pytest.approx(2 * EPS * 601.5 / 0.54, rel=1e-9)
    assert parts["fringe along the slots"] == pytest.approx(2 * EPS / math.pi * math.log(0.5 / 0.27) * 1008, rel=1e-9)
    assert total == pytest.approx(99.78e-15, rel=1e-3)


def test_resistance_estimate_by_hand():
    g = analysis.read_params(PARAMS)["lomprim_slotcap"]
    total, parts = analysis.slotcap_r_estimate(g)
    # 88 mohm/sq over 1 um frames of 33 um and 31.5 um of strips 17 um wide, 80 vias of 9 ohm per column
    plate = 0.088 * (2 / 33 + 31.5 / 17)
    tabs = 0.088 * (2 * 0.6 + 1.5 * 0.9) / 33
    assert analysis.via_count(32.9, 0.35) == 80
    assert total == pytest.approx(plate / 3 + (2 * plate / 3 + 2 * 9 / 80 + tabs) / 4, rel=1e-9)
    assert total == pytest.approx(0.14215, rel=1e-3)


@pytest.mark.parametrize("ratio,passed", [(1.2501, False), (0.7499, False), (1.2499, True), (0.7501, True)])
def test_tolerance_edges(ratio, passed):
    row = analysis.compare("cmim_ref C", {1e9: ratio * 151.6, 5e9: 151.6}, 151.6)
    assert row["passed"] is passed
    assert row["worst"][0] == 1e9


# The ideal capacitor beside the cap_cmim also takes current past its 55 mohm, so the high
# cases miss the R row as well and exit 1 either way.
@pytest.mark.parametrize("case,passed,ratio,code", [
    ("cmim_past_high.spice", False, "1.2501", 1),
    ("cmim_inside_high.spice", True, "1.2499", 1),
    ("cmim_past_low.spice", False, "0.7499", 1),
    ("cmim_inside_low.spice", True, "0.7501", 0),
])
def test_netlists_at_the_tolerance(tmp_path, case, passed, ratio, code):
    check = run(tmp_path, "--cmim", CASES / case)
    assert check.returncode == code, check.stdout + check.stderr
    line = verdict_line(check.stdout, "cmim_ref C")
    assert f"worst ratio {ratio}" in line
    assert line.startswith("cmim_ref C: pass" if passed else "cmim_ref C: MISS")


@pytest.mark.parametrize("case,worst,ratio", [
    ("cmim_rises.spice", "5 GHz", "1.289"),
    ("cmim_falls.spice", "1 GHz", "1.293"),
])
def test_worst_frequency_decides(tmp_path, case, worst, ratio):
    check = run(tmp_path, "--cmim", CASES / case)
    assert check.returncode == 1, check.stderr
    line = verdict_line(check.stdout, "cmim_ref C")
    assert line.startswith("cmim_ref C: MISS")
    assert f"worst ratio {ratio}" in line and line.endswith(f"at {worst}")


def test_worst_point_in_both_orders():
    rising = analysis.compare("x", {1e9: 1.1, 5e9: 1.3}, 1.0)
    falling = analysis.compare("x", {1e9: 1.3, 5e9: 1.1}, 1.0)
    assert rising["worst"][:1] == (5e9,) and not rising["passed"]
    assert falling["worst"][:1] == (1e9,) and not falling["passed"]


def test_extracted_r_for_information(tmp_path, slotcap_gds):
    check = run(tmp_path, "--slotcap", CASES / "slotcap_plates.spice", "--gds", slotcap_gds)
    assert check.returncode == 0, check.stdout + check.stderr
    assert verdict_line(check.stdout, "slotcap R as extracted").startswith(
        "slotcap R as extracted: for information only, not judged (Magic writes no resistor")
    assert verdict_line(check.stdout, "slotcap C").startswith("slotcap C: pass")
    assert verdict_line(check.stdout, "slotcap R with plate resistance").startswith(
        "slotcap R with plate resistance: pass")
    assert verdict_line(check.stdout, "slotcap R of the plate mesh").startswith("slotcap R of the plate mesh: pass")
    assert "3 of 3 judged rows pass or are listed misses, 1 printed for information" in check.stdout


def test_information_row_is_not_judged():
    row = analysis.compare("slotcap R as extracted", {1e9: 0.0, 5e9: 0.0}, 0.142)
    assert not row["passed"] and not analysis.judged(row)
    assert analysis.verdict(row).startswith("for information only")


@pytest.mark.parametrize("args,words", [
    (["--slotcap", CASES / "no_such_netlist.spice"], "is missing"),
    (["--slotcap", CASES / "slotcap_garbled.spice"], "'five' is not a number"),
    (["--slotcap", CASES / "slotcap_no_minus.spice"], "port MINUS not on .subckt"),
    (["--slotcap", CASES / "slotcap_no_plates.spice"], "no capacitor between PLUS and MINUS"),
    (["--slotcap", CASES / "broken.spice"], "no .subckt lomprim_slotcap"),
    (["--slotcap", CASES / "slotcap_nokit.spice"], "ngspice on lomprim_slotcap"),
    (["--cmim", CASES / "cmim_no_device.spice"], "no cap_cmim in lomprim_cmim_ref"),
    ([], "no netlist to analyse"),
])
def test_unusable_input_fails(tmp_path, slotcap_gds, args, words):
    given = ["--gds", slotcap_gds] if "--slotcap" in args else []
    check = run(tmp_path, *args, *given)
    assert check.returncode == 2
    assert words in check.stderr
    assert "pass" not in check.stdout


@pytest.mark.parametrize("gds,words", [
    (None, "needs its GDS for the plate mesh"),
    (CASES / "no_such.gds", "no GDS"),
    (CASES / "slotcap_garbled.spice", "unreadable"),
])
def test_unusable_gds_fails(tmp_path, gds, words):
    given = ["--gds", gds] if gds else []
    check = run(tmp_path, "--slotcap", CASES / "slotcap_plates.spice", *given)
    assert check.returncode == 2
    assert words in check.stderr
    assert "pass" not in check.stdout


@pytest.mark.parametrize("params,words", [
    (CASES / "slotcap_params_garbled.json", "slot_w = 'wide'"),
    (CASES / "slotcap_garbled.spice", "is not JSON"),
    (CASES / "no_such_params.json", "not readable"),
])
def test_unusable_params_fail(tmp_path, params, words):
    check = run(tmp_path, "--cmim", CASES / "cmim_inside_low.spice", params=params)
    assert check.returncode == 2
    assert words in check.stderr


def test_missing_kit_fails(tmp_path):
    check = run(tmp_path, "--cmim", CASES / "cmim_inside_low.spice", "--kit", tmp_path)
    assert check.returncode == 2
    assert "not readable" in check.stderr
