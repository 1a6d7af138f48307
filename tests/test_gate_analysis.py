"""The gate analysis on the extracted 16-finger netlists, on netlists pushed past its tolerance and on broken inputs."""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"

from analyses.gate_analysis import AnalysisError, judge, largest_deviation, report

FIXTURES = ROOT / "tests/fixtures"
TWO_ENDED = FIXTURES / "gate_nmos16.spice"
ONE_ENDED = FIXTURES / "gate_nmos16_1end.spice"
KIT = {"poly_sheet": 7.0, "metal1_sheet": 0.11, "poly_contact": 15.0, "wmin": 0.15e-6}


@pytest.fixture(scope="module")
def params(tmp_path_factory):
    """The gate parameter file as analyses/gate_params.tcl writes it from the generators."""
    path = tmp_path_factory.mktemp("gate_params") / "params.json"
    made = subprocess.run(["tclsh", str(ROOT / "analyses/gate_params.tcl"), str(path)],
                          capture_output=True, text=True, timeout=60, cwd=ROOT)
    assert made.returncode == 0, made.stderr
    return path


def run(*args, params=None, environment=None):
    given = ["--params", params] if params is not None else []
    command = [sys.executable, "-m", "analyses.gate_analysis", *map(str, [*given, *args])]
    return subprocess.run(command, capture_output=True, text=True, timeout=300, env=environment, cwd=ROOT)


def rows(stdout):
    """{(cell, ends, figure): (measured, hand, ratio, verdict)} from the printed table."""
    found = {}
    for line in stdout.splitlines():
        words = re.split(r"\s{2,}", line.strip())
        if len(words) == 7 and words[0].startswith("lomprim_"):
            found[(words[0], words[1], words[2])] = tuple(words[3:])
    return found


def variant(tmp_path, source, name, *extra, scale_gate=1.0, series_gate=None):
    """A copy of SOURCE with extra elements, the gate network's resistors scaled or a resistor in series with G."""
    lines = []
    for line in source.read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("Rw") and all(n == "G" or n.startswith("G__") for n in words[1:3]):
            words[3] = f"{float(words[3]) * scale_gate:.9g}"
        if series_gate is not None and words and words[0][0] in "XRC":
            words = [words[0]] + ["G_core" if word == "G" else word for word in words[1:]]
        if words and words[0] == ".ends":
            if series_gate is not None:
                lines.append(f"Rpast G G_core {series_gate}")
            lines += extra
        lines.append(" ".join(words) if words else line)
    path = tmp_path / name
    path.write_text("\n".join(lines) + "\n")
    return path


def fake_result(name, measured, hand, flatness=(0.0, 0.0)):
    """A result as analyse() returns it, for the report alone."""
    figures = ("wiring", "poly", "total", "cgd")
    return {
        "cell": {"name": name, "w": 1e-6, "l": 0.13e-6},
        "ends": 2,
        "sections": 6,
        "folder": Path("runs"),
        "measured": dict(zip(figures, measured), shorted=9.0, loaded=2.0),
        "hand": dict(zip(figures, hand), fingers=16, channel=0.28, stub=0.2, contacts=0.47, bus=1.2,
                     cgd_devices=7.7e-15, cgd_wiring=1.2e-15),
        "flatness": dict(zip(("total", "cgd"), flatness)),
    }


# Comparison

@pytest.mark.parametrize("measured,ok", [(1.2501, False), (1.2499, True), (0.7499, False), (0.7501, True)])
def test_tolerance_on_both_sides(measured, ok):
    ratio, passed = judge(measured, 1.0)
    assert ratio == pytest.approx(measured)
    assert passed is ok


@pytest.mark.parametrize("hand", [0.0, -1.0, float("nan")])
def test_no_hand_value_cannot_pass(hand):
    with pytest.raises(AnalysisError):
        judge(1.0, hand)


@pytest.mark.parametrize("index,label", [(2, "Rg, total (ohm)"), (3, "Cgd (fF)")])
@pytest.mark.parametrize("factor", [1.26, 0.74])
def test_report_misses_one_row_past_tolerance(index, label, factor):
    hand = [1.7, 0.5, 2.2, 9e-15]
    measured = list(hand)
    measured[index] *= factor
    text, passed = report([fake_result("lomprim_nmos16", measured, hand)], KIT, 0.25)
    assert not passed
    table = rows(text)
    assert table[("lomprim_nmos16", "2", label)][2:] == (f"{factor:.3f}", "MISS")
    assert all(row[3] == "pass" for key, row in table.items() if key[2] != label)


@pytest.mark.parametrize("order", [("good", "bad"), ("bad", "good")])
def test_one_missing_variant_fails_the_whole(order):
    hand = [1.7, 0.5, 2.2, 9e-15]
    results = {"good": fake_result("lomprim_nmos16", hand, hand),
               "bad": fake_result("lomprim_nmos16_1end", [1.7, 0.5, 3.0, 9e-15], hand)}
    text, passed = report([results[name] for name in order], KIT, 0.25)
    assert not passed
    assert text.splitlines()[-1].endswith("MISS")


@pytest.mark.parametrize("values", [[1.01, 0.97, 1.0], [0.97, 1.01, 1.0]])
def test_flatness_takes_the_greatest_deviation(values):
    assert largest_deviation(values, 1.0) == pytest.approx(0.03)


@pytest.mark.parametrize("flatness", [(0.021, 0.0), (0.0, 0.021)])
def test_result_that_is_not_flat_fails(flatness):
    hand = [1.7, 0.5, 2.2, 9e-15]
    text, passed = report([fake_result("lomprim_nmos16", hand, hand, flatness)], KIT, 0.25)
    assert not passed
    assert "2.100%" in text


# Extracted netlists

def test_both_variants_within_tolerance(tmp_path, params):
    check = run("--two-ended", TWO_ENDED, "--one-ended", ONE_ENDED, "--runs", tmp_path, params=params)
    assert check.returncode == 0, check.stdout + check.stderr
    table = rows(check.stdout)
    assert len(table) == 12
    assert all(row[3] == "pass" for row in table.values())
    two = float(table[("lomprim_nmos16", "2", "Rg, total (ohm)")][0])
    one = float(table[("lomprim_nmos16_1end", "1", "Rg, total (ohm)")][0])
    assert 1.8 < one / two < 2.6
    for name in ("extracted_with_gate_caps", "full", "wiring", "shorted", "full_with_gate_caps",
                 "shorted_with_gate_caps"):
        assert (tmp_path / "lomprim_nmos16-2end" / name / ".spiceinit").is_file()


@pytest.mark.parametrize("given,ends,ratio", [
    ("--two-ended", "2", (1.6, 2.1)),
    ("--one-ended", "1", (0.55, 0.74)),
])
def test_swapped_variants_are_caught(tmp_path, params, given, ends, ratio):
    netlist = ONE_ENDED if ends == "2" else TWO_ENDED
    check = run(given, netlist, "--runs", tmp_path, params=params)
    assert check.returncode == 1, check.stdout + check.stderr
    name = "lomprim_nmos16_1end" if ends == "2" else "lomprim_nmos16"
    row = rows(check.stdout)[(name, ends, "Rg, total (ohm)")]
    assert ratio[0] < float(row[2]) < ratio[1]
    assert row[3] == "MISS"


# One-ended hand Rg is 4.8845 ohm against 5.0055 measured: a series resistor or a scaled gate network
# moves the measured total to a known ratio.
@pytest.mark.parametrize("change,ratio,verdict", [
    ({"series_gate": 1.149}, "1.260", "MISS"),
    ({"series_gate": 1.051}, "1.240", "pass"),
    ({"scale_gate": 0.598}, "0.740", "MISS"),
    ({"scale_gate": 0.627}, "0.760", "pass"),
])
def test_rg_near_the_tolerance(tmp_path, params, change, ratio, verdict):
    netlist = variant(tmp_path, ONE_ENDED, "gate_rg.spice", **change)
    check = run("--one-ended", netlist, "--runs", tmp_path / "runs", params=params)
    row = rows(check.stdout)[("lomprim_nmos16_1end", "1", "Rg, total (ohm)")]
    assert row[2:] == (ratio, verdict), check.stdout + check.stderr
    assert check.returncode == 1


# Cgd is 8.5775 fF against a hand value of 8.5753 fF. Coupling through a node that the hand sum
# puts on VSS raises the measured value; a capacitor to a node that hangs on D through 1 Tohm
# raises only the hand value.
@pytest.mark.parametrize("extra,ratio,verdict", [
    (["Cpast G Y 2.2273f", "Cbridge Y D 1n", "Rbleed Y VSS 1e12"], "1.260", "MISS"),
    (["Cpast G Y 2.0558f", "Cbridge Y D 1n", "Rbleed Y VSS 1e12"], "1.240", "pass"),
    (["Cpast G Z 3.016f", "Rhang Z D 1e12"], "0.740", "MISS"),
    (["Cpast G Z 2.7109f", "Rhang Z D 1e12"], "0.760", "pass"),
])
def test_cgd_near_the_tolerance(tmp_path, params, extra, ratio, verdict):
    netlist = variant(tmp_path, ONE_ENDED, "gate_cgd.spice", *extra)
    check = run("--one-ended", netlist, "--runs", tmp_path / "runs", params=params)
    table = rows(check.stdout)
    assert table[("lomprim_nmos16_1end", "1", "Cgd (fF)")][2:] == (ratio, verdict), check.stdout + check.stderr
    assert table[("lomprim_nmos16_1end", "1", "Rg, total (ohm)")][3] == "pass"
    assert check.returncode == (1 if verdict == "MISS" else 0)


# Inputs that must not pass

@pytest.mark.parametrize("case,words", [
    ("gate_garbled.spice", "'fifteen' is not a number"),
    ("gate_truncated.spice", "has no .ends"),
    ("gate_no_finger.spice", "has its gate on G"),
    ("no_such_netlist.spice", "not readable"),
    ("broken.spice", "garbled element"),
])
def test_unusable_netlist_fails(tmp_path, params, case, words):
    check = run("--two-ended", CASES / case, "--runs", tmp_path, params=params)
    assert check.returncode == 2
    assert words in check.stderr
    assert "pass" not in check.stdout


def test_empty_netlist_fails(tmp_path, params):
    empty = tmp_path / "empty.spice"
    empty.write_text("")
    check = run("--one-ended", empty, "--runs", tmp_path, params=params)
    assert check.returncode == 2
    assert "no .subckt" in check.stderr


@pytest.mark.parametrize("root", ["missing", "nokit"])
def test_missing_kit_fails(tmp_path, params, root):
    environment = dict(os.environ)
    if root == "missing":
        environment.pop("PDK_ROOT", None)
        words = "PDK_ROOT is not set"
    else:
        (tmp_path / "nokit").mkdir()
        environment["PDK_ROOT"] = str(tmp_path / "nokit")
        words = "not readable"
    check = run("--two-ended", TWO_ENDED, "--runs", tmp_path, params=params, environment=environment)
    assert check.returncode == 2
    assert words in check.stderr


def test_no_netlist_given_fails(params):
    check = run(params=params)
    assert check.returncode != 0
    assert "give at least one" in check.stderr


# Drawn geometry

def test_parameter_file_holds_the_gate_cells(params):
    written = json.loads(params.read_text())
    assert set(written["drawing"]) == {"pad_start", "pad_half_min", "contact_start", "bus_width"}
    for name, ends in (("lomprim_nmos16", 2), ("lomprim_nmos16_1end", 1), ("lomprim_nmos200", 2)):
        assert written["cells"][name]["gate_ends"] == ends
        assert written["cells"][name]["bus_lead"] > written["cells"][name]["pitch"] > 0


def test_parameter_export_needs_a_path():
    made = subprocess.run(["tclsh", str(ROOT / "analyses/gate_params.tcl")], capture_output=True, text=True,
                          timeout=60, cwd=ROOT)
    assert made.returncode == 2
    assert "usage" in made.stderr


def test_no_parameter_file_given_fails(tmp_path):
    check = run("--two-ended", TWO_ENDED, "--runs", tmp_path)
    assert check.returncode == 2
    assert "--params" in check.stderr


@pytest.mark.parametrize("case,words", [
    ("no_such_params.json", "not readable"),
    ("gate_garbled.spice", "is not JSON"),
    ("gate_params_garbled.json", "pitch = 'wide' is not a positive number"),
    ("gate_params_no_cell.json", "has no lomprim_nmos16"),
])
def test_unusable_parameter_file_fails(tmp_path, case, words):
    check = run("--two-ended", TWO_ENDED, "--runs", tmp_path, params=CASES / case)
    assert check.returncode == 2
    assert words in check.stderr
    assert "pass" not in check.stdout


# A parameter file of another drawing: the netlist's L must agree with it to one part in a million.
@pytest.mark.parametrize("name,factor,code", [
    ("l", 1 + 2e-6, 2),
    ("l", 1 + 0.5e-6, 0),
    ("l", 1 - 2e-6, 2),
    ("fingers", 17 / 16, 2),
    ("dummies", 2, 2),
])
def test_parameter_file_of_another_drawing(tmp_path, params, name, factor, code):
    written = json.loads(params.read_text())
    written["cells"]["lomprim_nmos16"][name] *= factor
    other = tmp_path / "params.json"
    other.write_text(json.dumps(written))
    check = run("--two-ended", TWO_ENDED, "--runs", tmp_path / "runs", params=other)
    assert check.returncode == code, check.stdout + check.stderr
    if code == 2:
        assert f"has {name} = " in check.stderr
