"""The wiring budget check on a hand-written LNA and device cells with known sums."""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from analyses import device_netlist
from checks.wiring_budget import CELL_NETS, budget, read_all

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
LNA = CASES / "wiring_budget_lna.spice"
CELLS = CASES / "wiring_budget_cells"


def variant(tmp_path, changes):
    """The small LNA with whole lines replaced, or left out where the new line is None."""
    lines = LNA.read_text().splitlines()
    for old, new in changes.items():
        assert lines.count(old) == 1, old
        index = lines.index(old)
        if new is None:
            del lines[index]
        else:
            lines[index] = new
    path = tmp_path / "lna.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def run(lna=LNA, cells=CELLS, *extra):
    command = [sys.executable, "-m", "checks.wiring_budget", "--lna", str(lna), "--cells", str(cells), *extra]
    return subprocess.run(command, capture_output=True, text=True, timeout=60, cwd=ROOT)


def routing(lna=LNA):
    rows = budget(*read_all(lna, CELLS), 30.0, 25.0, 2.0, 0.01)
    return {row[1]: row[2:5] for row in rows}


def test_hand_sums():
    rows = routing()

    # INP to ground in the LNA: Cw0 3 + Cw1 4 + Cw17 0.4 + Cr0 11 + Cr1 2.5 + Cr2 0.5 = 21.4 fF.
    # The cells hold lna_mn GA 3 + 4 and lna_cn INP 0.4 = 7.4 fF. Cr13 goes to a floating net,
    # Cw8 and Cr14 to INN: neither is ground.
    assert rows["INP"] == pytest.approx((21.4, 7.4, 14.0))

    # INN: Cr3 11 + Cr4 1.5 = 12.5 fF of routing
    assert rows["INN"] == pytest.approx((19.9, 7.4, 12.5))

    # OUTP: Cr5 7 + Cr6 1, no cell port; Cr15 to OUTN is not ground
    assert rows["OUTP"] == pytest.approx((8.0, 0.0, 8.0))
    assert rows["OUTN"] == pytest.approx((6.0, 0.0, 6.0))

    # DP in the cells: lna_mn DA 5 + lna_mp DA 6 + 0.5 + lna_cn OUTP 0.3 = 11.8 fF; Cr8 4 fF of routing.
    # Cw11 to PGATE1 is not ground.
    assert rows["DP"] == pytest.approx((15.8, 11.8, 4.0))
    assert rows["DN"] == pytest.approx((15.3, 11.8, 3.5))
    assert rows["DP+OUTP"] == pytest.approx((23.8, 11.8, 12.0))
    assert rows["DN+OUTN"] == pytest.approx((21.3, 11.8, 9.5))

    # INP to DP and OUTP: Cw4 2 + Cw21 0.1 from the cells, Cr10 0.6 + Cr11 0.2 of routing;
    # Cw23 to DN is the other side's.
    assert rows["INP-DP+OUTP"] == pytest.approx((2.9, 2.1, 0.8))
    assert rows["INN-DN+OUTN"] == pytest.approx((2.6, 2.1, 0.5))


def test_pass_prints_table_and_choice():
    check = run()
    assert check.returncode == 0, check.stdout + check.stderr
    assert "input        INP               21.400     7.400      14.000        30.000  pass" in check.stdout
    assert "on the drain net before it, and on both" in check.stdout
    assert "The coupling allowance is this check's choice" in check.stdout
    assert check.stdout.rstrip().endswith("verdict: pass")


@pytest.mark.parametrize("changes,line", [
    ({}, "worst input: INP at 14.000 fF"),
    ({"Cr3 INN__p1 VSS 11f": "Cr3 INN__p1 VSS 13.5f"}, "worst input: INN at 15.000 fF"),
    ({}, "worst output pin: OUTP at 8.000 fF"),
    ({"Cr7 OUTN__s1 VSS 6f": "Cr7 OUTN__s1 VSS 9f"}, "worst output pin: OUTN at 9.000 fF"),
    ({}, "worst drain: DP at 4.000 fF"),
    ({"Cr9 DN__s1 VSS 3.5f": "Cr9 DN__s1 VSS 4.5f"}, "worst drain: DN at 4.500 fF"),
    ({}, "worst output side: DP+OUTP at 12.000 fF"),
    ({"Cr7 OUTN__s1 VSS 6f": "Cr7 OUTN__s1 VSS 9f"}, "worst output side: DN+OUTN at 12.500 fF"),
    ({}, "worst coupling: INP-DP+OUTP at 0.800 fF"),
    ({"Cr12 INN__p1 OUTN 0.5f": "Cr12 INN__p1 OUTN 1f"}, "worst coupling: INN-DN+OUTN at 1.000 fF"),
    ({"Cr3 INN__p1 VSS 11f": "Cr3 INN__p1 VSS 12.5f"}, "worst input: INP and INN equal at 14.000 fF"),
])
def test_worst_of_each_pair(tmp_path, changes, line):
    check = run(variant(tmp_path, changes))
    assert check.returncode == 0, check.stdout + check.stderr
    assert line in check.stdout


@pytest.mark.parametrize("changes,over", [
    # INP routing 27.01 + 2.5 + 0.5 = 30.01 fF
    ({"Cr0 INP__p1 VSS 11f": "Cr0 INP__p1 VSS 27.01f"}, "INP"),
    # INN 28.51 + 1.5 = 30.01 fF
    ({"Cr3 INN__p1 VSS 11f": "Cr3 INN__p1 VSS 28.51f"}, "INN"),
    # OUTN alone at 25.01 fF, and so its side at 28.51 fF
    ({"Cr7 OUTN__s1 VSS 6f": "Cr7 OUTN__s1 VSS 25.01f"}, "OUTN, DN+OUTN"),
    # DP alone at 25.01 fF, and so its side at 33.01 fF
    ({"Cr8 DP__s1 VSS 4f": "Cr8 DP__s1 VSS 25.01f"}, "DP, DP+OUTP"),
    # OUTP 21.01 and DP 4 fF are each inside, together 25.01 fF
    ({"Cr5 OUTP__s1 VSS 7f": "Cr5 OUTP__s1 VSS 20.01f"}, "DP+OUTP"),
    # INP to DP and OUTP: 1.81 + 0.2 = 2.01 fF
    ({"Cr10 INP__p1 OUTP__s1 0.6f": "Cr10 INP__p1 OUTP__s1 1.81f"}, "INP-DP+OUTP"),
])
def test_just_past_an_allowance_fails(tmp_path, changes, over):
    check = run(variant(tmp_path, changes))
    assert check.returncode == 1, check.stdout + check.stderr
    assert check.stdout.rstrip().endswith(f"verdict: FAIL, over the allowance on {over}")


@pytest.mark.parametrize("changes,value", [
    ({"Cr0 INP__p1 VSS 11f": "Cr0 INP__p1 VSS 26.99f"}, "29.990"),
    ({"Cr3 INN__p1 VSS 11f": "Cr3 INN__p1 VSS 28.49f"}, "29.990"),
    ({"Cr7 OUTN__s1 VSS 6f": "Cr7 OUTN__s1 VSS 14.99f", "Cr9 DN__s1 VSS 3.5f": "Cr9 DN__s1 VSS 10f"}, "24.990"),
    ({"Cr5 OUTP__s1 VSS 7f": "Cr5 OUTP__s1 VSS 19.99f"}, "24.990"),
    ({"Cr10 INP__p1 OUTP__s1 0.6f": "Cr10 INP__p1 OUTP__s1 1.79f"}, "1.990"),
])
def test_just_inside_an_allowance_passes(tmp_path, changes, value):
    check = run(variant(tmp_path, changes))
    assert check.returncode == 0, check.stdout + check.stderr
    assert f" {value} " in check.stdout
    assert check.stdout.rstrip().endswith("verdict: pass")


def test_allowances_are_arguments():
    check = run(LNA, CELLS, "--input-allowance", "13.99")
    assert check.returncode == 1
    assert check.stdout.rstrip().endswith("verdict: FAIL, over the allowance on INP")


# INP without its routes and with Cw1 lowered: 3 + 3.989 + 0.4 = 7.389 fF against the cells' 7.4 fF
NO_INP_ROUTES = {"Cr0 INP__p1 VSS 11f": None, "Cr1 INP__p1 untied_substrate 2.5f": None,
                 "Cr2 INP IBIAS 0.5f": None}


def test_negative_routing_fails(tmp_path):
    check = run(variant(tmp_path, {**NO_INP_ROUTES, "Cw1 INP VSS 4f": "Cw1 INP VSS 3.989f"}))
    assert check.returncode == 2, check.stdout + check.stderr
    assert "INP: 7.389 fF in the LNA but 7.400 fF in the cells alone" in check.stderr


def test_rounding_inside_tolerance_passes(tmp_path):
    check = run(variant(tmp_path, {**NO_INP_ROUTES, "Cw1 INP VSS 4f": "Cw1 INP VSS 3.991f"}))
    assert check.returncode == 0, check.stdout + check.stderr
    assert "input        INP                7.391     7.400      -0.009" in check.stdout


@pytest.mark.parametrize("changes,words", [
    ({".subckt lna INP INN OUTP OUTN IBIAS VDD VSS": ".subckt lna INP INN OUTP IBIAS VDD VSS"},
     "where INP INN OUTP OUTN IBIAS VDD VSS are expected"),
    ({"Cr5 OUTP__s1 VSS 7f": None, "Cr6 OUTP VDD 1f": None, "Cr10 INP__p1 OUTP__s1 0.6f": None,
      "Cr15 OUTP OUTN 0.4f": None}, "no extracted capacitor on OUTP"),
    # RF written as a wire joins the input to the drain
    ({"XRF1 DP INP rppd w=2u l=3.15u": "RRF1 DP INP 443.27"}, "INP and DP are one net"),
    ({"Cr2 INP IBIAS 0.5f": "Lr2 INP IBIAS 1n"}, "unexpected element Lr2"),
    # A ground of another name must not pass as a floating net.
    ({"Cr2 INP IBIAS 0.5f": "Cr2 INP sub! 0.5f"}, "Cr2 joins INP to sub!, which is no named net"),
])
def test_unusable_lna_netlist_fails(tmp_path, changes, words):
    check = run(variant(tmp_path, changes))
    assert check.returncode == 2, check.stdout + check.stderr
    assert words in check.stderr
    assert "verdict" not in check.stdout


def test_missing_drain_net_fails(tmp_path):
    path = tmp_path / "lna.spice"
    path.write_text(re.sub(r"\bDN", "DX", LNA.read_text()))
    check = run(path)
    assert check.returncode == 2
    assert "no net DN in .subckt lna" in check.stderr


@pytest.mark.parametrize("path,words", [
    (CASES / "wiring_budget_garbled.spice", "garbled line: Cr0 INP__p1 VSS"),
    (CASES / "no_such_netlist.spice", "not readable"),
    (CELLS / "lna_cn.spice", "no .subckt lna in"),
])
def test_missing_or_garbled_lna_fails(path, words):
    check = run(path)
    assert check.returncode == 2
    assert words in check.stderr
    assert "verdict" not in check.stdout


@pytest.mark.parametrize("cell", list(CELL_NETS))
def test_missing_cell_netlist_fails(tmp_path, cell):
    for other in CELL_NETS:
        if other != cell:
            shutil.copy(CELLS / f"{other}.spice", tmp_path)
    check = run(LNA, tmp_path)
    assert check.returncode == 2
    assert f"{cell}.spice" in check.stderr and "not readable" in check.stderr


def test_cell_with_other_ports_fails(tmp_path):
    for cell in CELL_NETS:
        shutil.copy(CELLS / f"{cell}.spice", tmp_path)
    path = tmp_path / "lna_cn.spice"
    path.write_text(path.read_text().replace(".subckt lna_cn INP INN OUTP OUTN", ".subckt lna_cn INP INN OUTN OUTP"))
    check = run(LNA, tmp_path)
    assert check.returncode == 2
    assert "where INP INN OUTP OUTN are expected" in check.stderr


def test_cell_nets_follow_the_device_netlist():
    sizes = {"mn_fingers": 2, "mp_fingers": 2, "mr_fingers": 2}
    text = (CASES / "device_netlist_lna.spice").read_text()
    nets = device_netlist.connections(device_netlist.find_devices(text, sizes)[2])
    assert tuple(CELL_NETS) == device_netlist.CELLS
    for cell, mapping in CELL_NETS.items():
        assert tuple(mapping) == device_netlist.PORTS[cell]
        assert mapping == dict(zip(device_netlist.PORTS[cell], nets[cell]))


def test_inner_nets_in_lower_case_count(tmp_path):
    # Magic writes an inner net's pieces as dp__...; they must read as DP.
    path = tmp_path / "lna.spice"
    path.write_text(re.sub(r"\bDP__", "dp__", LNA.read_text()))
    lowered = run(path)
    assert lowered.returncode == 0, lowered.stdout + lowered.stderr
    assert lowered.stdout == run(LNA).stdout.replace(str(LNA), str(path))
