"""The device split on the extracted reference cells, on pairs built to be unequal and on broken inputs."""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from analyses.device_split import FREQUENCY, MODELS, SplitError, VDS, VGS, VSD, VSG, finger_circuit, model_circuit, \
    positive, read_cell, side_capacitances, simulate, split
from lomprim.ngspice import kit_folder

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
NMOS16 = ROOT / "tests/fixtures/gate_nmos16.spice"
NMOS200 = ROOT / "tests/fixtures/gate_nmos200.spice"
CARD = "libs.tech/ngspice/models/sg13g2_moslv_parm.lib"
WIDTH, LENGTH = 1e-6, 0.13e-6
TOLERANCE = 0.02
BIAS = {"nmos": (VGS, VDS), "pmos": (VSG, VSD)}


def run(*args, environment=None):
    command = [sys.executable, "-m", "analyses.device_split", *map(str, args)]
    return subprocess.run(command, capture_output=True, text=True, timeout=600, env=environment, cwd=ROOT)


def measure(folder, circuit, kind):
    admittances = simulate(folder, circuit, kind, *BIAS[kind], FREQUENCY, kit_folder())
    return side_capacitances(admittances, "G", "D", FREQUENCY)


def split_of(path, fingers, folder, kind="nmos"):
    with ThreadPoolExecutor(max_workers=3) as pool:
        return split(read_cell(path, kind), fingers, *BIAS[kind], FREQUENCY, kit_folder(), folder, pool)


def outer_fringe(kind):
    """The card's cfrw of ng = 1, which it divides by ng for a device of ng fingers."""
    text = (kit_folder() / CARD).read_text()
    card = re.search(rf"^\.model\s+sg13g2_lv_{kind}_psp\s(.*?)(?=^\.model)", text, re.M | re.S)
    assert card, f"no sg13g2_lv_{kind}_psp in {CARD}"
    fringe = re.search(r"\bcfrw\s*=\s*'([\d.eE+-]+)\s*/\s*ng'", card.group(1))
    assert fringe, f"no cfrw = '.../ng' on sg13g2_lv_{kind}_psp"
    return float(fringe.group(1))


def close(measured, hand, tolerance=TOLERANCE):
    return abs(measured / hand - 1.0) <= tolerance


def extracted_reference():
    if not NMOS200.is_file():
        pytest.fail(f"{NMOS200.relative_to(ROOT)} is missing")
    return NMOS200


# The model's own scaling. Its card divides the outer fringe cfrw by ng, so one device of ng
# fingers holds the fringe once where ng devices of one finger hold it ng times; the hand value
# is fingers times one finger less the fringe of the other fingers.

@pytest.mark.parametrize("kind,fingers", [("nmos", 180), ("pmos", 120), ("nmos", 16)])
def test_model_part_is_fingers_times_one_finger_less_the_shared_fringe(tmp_path, kind, fingers):
    model = MODELS[kind]
    one = measure(tmp_path / "one", model_circuit(model, 1, WIDTH, LENGTH), kind)
    many = measure(tmp_path / "many", model_circuit(model, fingers, WIDTH, LENGTH), kind)
    fringe = outer_fringe(kind)
    for key in ("cgd", "cgs"):
        hand = fingers * one[key] - (fingers - 1) * fringe
        assert close(many[key], hand), (key, many[key], hand)
        assert not close(many[key], fingers * one[key]), "the card no longer shares the fringe; recheck the hand"


def test_parts_of_the_extracted_reference_against_single_fingers(tmp_path):
    fingers = 200
    result = split_of(extracted_reference(), fingers, tmp_path)
    parts = result["parts"]
    one = measure(tmp_path / "one", model_circuit(MODELS["nmos"], 1, WIDTH, LENGTH), "nmos")
    extracted_finger = measure(tmp_path / "finger", finger_circuit(MODELS["nmos"], 1, WIDTH, LENGTH), "nmos")
    fringe = outer_fringe("nmos")
    for key in ("cgd", "cgs"):
        assert close(parts["model"][key], fingers * one[key] - (fingers - 1) * fringe), key
        assert close(parts["model"][key] + parts["per-finger"][key], fingers * extracted_finger[key]), key
        assert close(parts["model"][key] + parts["per-finger"][key] + parts["wiring"][key], parts["total"][key])


def test_added_gate_drain_capacitor_is_wiring(tmp_path):
    text = NMOS16.read_text()
    added = tmp_path / "added.spice"
    added.write_text(text.replace(".ends lomprim_nmos16", "Cadded G D 10f\n.ends lomprim_nmos16"))
    assert added.read_text() != text
    plain = split_of(NMOS16, 16, tmp_path / "plain")["parts"]
    more = split_of(added, 16, tmp_path / "added")["parts"]
    assert close(more["wiring"]["cgd"] - plain["wiring"]["cgd"], 10e-15)
    assert abs(more["wiring"]["cgs"] - plain["wiring"]["cgs"]) < 0.02 * 10e-15
    for part in ("model", "per-finger"):
        assert more[part] == pytest.approx(plain[part], rel=1e-9)


@pytest.mark.parametrize("case,larger", [("device_split_pair.spice", 0), ("device_split_pair_swapped.spice", 1)])
def test_the_side_with_the_added_capacitor_in_both_orders(tmp_path, case, larger):
    result = split_of(CASES / case, 2, tmp_path)
    sides = [side["cgd"] for side in result["sides"]]
    assert close(sides[larger] - sides[1 - larger], 10e-15)
    assert result["parts"]["total"] == result["sides"][0]
    assert close(result["couplings"]["gates"], 5e-15)
    assert close(result["couplings"]["drains"], 3e-15)


def test_printed_table(tmp_path):
    done = run("--nmos", CASES / "device_split_pair.spice", "--mn-fingers", 2, "--runs", tmp_path)
    assert done.returncode == 0, done.stderr
    rows = re.findall(r"(?m)^\s+(model|per-finger|wiring|total)\s+(-?[\d.]+)\s+(-?[\d.]+)%\s+(-?[\d.]+)\s+(-?[\d.]+)%$",
                      done.stdout)
    assert [row[0] for row in rows] == ["model", "per-finger", "wiring", "total"]
    assert float(rows[-1][2]) == 100.0
    assert sum(float(row[1]) for row in rows[:3]) == pytest.approx(float(rows[-1][1]), abs=0.02)


@pytest.mark.parametrize("args,message", [
    (["--nmos", CASES / "no_such_netlist.spice", "--mn-fingers", 2], "not readable"),
    (["--nmos", CASES / "device_split_garbled.spice", "--mn-fingers", 1], "not a number"),
    (["--nmos", CASES / "device_split_no_db.spice", "--mn-fingers", 1], "no port DB"),
    (["--nmos", CASES / "device_split_pair.spice", "--mn-fingers", 3], "not the 3"),
    (["--pmos", CASES / "device_split_pair.spice", "--mp-fingers", 2], "no port VDD"),
])
def test_inputs_that_cannot_run(tmp_path, args, message):
    done = run(*args, "--runs", tmp_path)
    assert done.returncode == 2, done.stdout
    assert message in done.stderr


def test_missing_kit_cannot_run(tmp_path):
    environment = dict(os.environ, PDK_ROOT=str(tmp_path / "nokit"))
    done = run("--nmos", CASES / "device_split_pair.spice", "--mn-fingers", 2, "--runs", tmp_path,
               environment=environment)
    assert done.returncode == 2
    assert "spiceinit" in done.stderr


def test_non_positive_capacitance_cannot_run():
    with pytest.raises(SplitError, match="not a positive"):
        positive({"cgd": 1e-15, "cgs": -1e-18}, "a run")
    with pytest.raises(SplitError, match="not a positive"):
        positive({"cgd": 0.0, "cgs": 1e-15}, "a run")
