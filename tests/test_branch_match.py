"""The neutralisation pair's branch check on hand-written netlists with known answers."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
MODELS = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.tech/ngspice/models"

from checks.branch_match import NetlistError, branch_capacitance, mismatch_pct


def run(*args):
    command = [sys.executable, "-m", "checks.branch_match", *map(str, args)]
    return subprocess.run(command, capture_output=True, text=True, timeout=60, cwd=ROOT)


def test_kit_formula_and_wiring():
    results, others = branch_capacitance(CASES / "neutcap_equal.spice", "lomprim_neutcap", MODELS)
    # 1.5 fF/um2 x 25 um2 + 0.04 fF/um x 20 um
    for result in results:
        assert result["device_f"] == pytest.approx(38.3e-15, rel=1e-9)
        assert result["wiring_f"] == pytest.approx(0.3e-15, rel=1e-9)
    assert others[("INN", "INP")] == pytest.approx(1.5e-15)
    assert mismatch_pct(results) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("case", ["neutcap_branch1_past.spice", "neutcap_branch2_past.spice"])
def test_just_past_one_percent_fails(case):
    check = run(CASES / case)
    assert check.returncode == 1, check.stdout + check.stderr
    assert "1.005%" in check.stdout
    assert "FAIL" in check.stdout


def test_just_under_one_percent_passes():
    check = run(CASES / "neutcap_branch2_under.spice")
    assert check.returncode == 0, check.stdout + check.stderr
    assert "0.980%" in check.stdout


@pytest.mark.parametrize("case,words", [
    ("neutcap_garbled.spice", "'five' is not a number"),
    ("neutcap_truncated.spice", "has no .ends"),
    ("neutcap_stray.spice", "X2 joins INP and OUTP"),
    ("no_such_netlist.spice", "not readable"),
    ("broken.spice", "no .subckt lomprim_neutcap"),
])
def test_unusable_netlist_fails(case, words):
    check = run(CASES / case)
    assert check.returncode == 2
    assert words in check.stderr
    assert "pass" not in check.stdout


def test_missing_kit_models_fail(tmp_path):
    check = run(CASES / "neutcap_equal.spice", "--models", tmp_path)
    assert check.returncode == 2
    assert "kit models not readable" in check.stderr


def test_missing_branch_fails(tmp_path):
    text = (CASES / "neutcap_equal.spice").read_text()
    netlist = tmp_path / "neutcap_one_branch.spice"
    netlist.write_text(text.replace("X1 INN__t0 OUTP__t0", "X1 INN__t0 INN"))
    with pytest.raises(NetlistError, match="no cap_cmim joins INN and OUTP"):
        branch_capacitance(netlist, "lomprim_neutcap", MODELS)
