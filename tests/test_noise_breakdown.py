"""The noise breakdown on a hand-written run with known shares, and on resistor networks run in ngspice."""

import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from analyses.noise_breakdown import (BOLTZMANN, SOURCE_KELVIN, SOURCE_OHM, breakdown, device_totals, group_of,
                                      read_raw, source_squared)
from bench_calibration import BENCHES, prepare
from lomprim.ngspice import run_ngspice

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
CELLS = CASES / "noise_breakdown_cells.spice"
RAW = CASES / "noise_breakdown_parts.raw"
LOG = CASES / "noise_breakdown_run.log"
NETWORK = CASES / "noise_breakdown_network.spice"
HAND = CASES / "noise_breakdown_hand.spice"

# The case's device totals squared, in 1e-18 V^2/Hz; they sum to onoise_spectrum = 2.5 nV/rtHz squared.
DEVICES = 6.25
# The case's inoise_spectrum makes F = 2.5, so the total is 6.25 / 0.6 and the source's share 40%.
TOTAL = DEVICES / 0.6
SHARES = {
    "source": 0.4,
    "MN": 2.0 / TOTAL,
    "MP": 2.2 / TOTAL,
    "mirror": 0.04 / TOTAL,
    "RF": 1.3 / TOTAL,
    "RS": 0.2 / TOTAL,
    "RB": 0.05 / TOTAL,
    "CC": 0.02 / TOTAL,
    "CN": 0.04 / TOTAL,
    "wiring resistance": 0.39 / TOTAL,
    "signoff's float ties": 0.01 / TOTAL,
}
COUNTS = {"MN": 2, "MP": 2, "mirror": 2, "RF": 1, "RS": 1, "RB": 1, "CC": 1, "CN": 1, "wiring resistance": 1,
          "signoff's float ties": 1}
NF_DB = 10 * math.log10(2.5)


# Case files

def raw_rows(path=RAW):
    """[name, type, value text] of each variable, read apart from the analysis' own reader."""
    lines = path.read_text().splitlines()
    start, values = lines.index("Variables:"), lines.index("Values:")
    names = [line.split("\t")[2:4] for line in lines[start + 1:values]]
    texts = " ".join(lines[values + 1:]).split()[1:]
    assert len(names) == len(texts)
    return [[name, kind, text] for (name, kind), text in zip(names, texts)]


def raw_text(rows, header=None):
    fields = {"Flags": "real", "No. Variables": str(len(rows)), "No. Points": "1", **(header or {})}
    lines = ["Title: * noise_breakdown case", "Plotname: Noise Spectral Density Curves"]
    lines += [f"{key}: {value}" for key, value in fields.items()]
    lines.append("Variables:")
    lines += [f"\t{index}\t{name}\t{kind}" for index, (name, kind, _) in enumerate(rows)]
    lines.append("Values:")
    lines += [(" 0" if index == 0 else "") + f"\t{text}" for index, (_, _, text) in enumerate(rows)]
    return "\n".join(lines) + "\n"


def density(square):
    return f"{math.sqrt(square * 1e-18):.15e}"


def with_values(changes, rows=None):
    rows = rows if rows is not None else raw_rows()
    for name, text in changes.items():
        found = [row for row in rows if row[0] == name]
        assert len(found) == 1, name
        found[0][2] = text
    return rows


def without(names, rows=None):
    rows = rows if rows is not None else raw_rows()
    kept = [row for row in rows if row[0] not in names]
    assert len(kept) < len(rows)
    return kept


def cells_variant(changes):
    lines = CELLS.read_text().splitlines()
    for old, new in changes.items():
        assert lines.count(old) == 1, old
        lines[lines.index(old)] = new
    return "\n".join(lines) + "\n"


def case(tmp_path, rows=None, cells=None, log=None, corner="slow_hot", raw=None):
    """A run folder of the case, with the changes given; returns the runs folder and the netlist."""
    runs = tmp_path / "runs"
    folder = runs / corner
    folder.mkdir(parents=True)
    (folder / "noise_parts.raw").write_text(raw if raw is not None else raw_text(rows) if rows is not None
                                            else RAW.read_text())
    text = cells if cells is not None else CELLS.read_text()
    (folder / "cells.spice").write_text(text)
    netlist = tmp_path / "lna.spice"
    if not netlist.exists():
        netlist.write_text(text)
    (folder / "run.log").write_text(log if log is not None else LOG.read_text())
    return runs, netlist


def run(runs, netlist, corners=("slow_hot",), *extra):
    command = [sys.executable, "-m", "analyses.noise_breakdown", "--netlist", str(netlist), "--runs", str(runs),
               "--corners", *corners, *extra]
    return subprocess.run(command, capture_output=True, text=True, timeout=60, cwd=ROOT)


def row(stdout, group):
    lines = [line for line in stdout.splitlines() if line.startswith(group + "  ")]
    assert len(lines) == 1, group
    return lines[0].split()[-2:]


# The hand-written case

def test_case_shares_by_hand(tmp_path):
    runs, netlist = case(tmp_path)
    result = breakdown(runs / "slow_hot", netlist)
    for group, share in SHARES.items():
        assert result["shares"][group] == pytest.approx(share, rel=1e-9), group
    assert result["counts"] == COUNTS
    assert result["ratio"] == pytest.approx(1.0, rel=1e-9)
    assert result["nf_db"] == pytest.approx(NF_DB, abs=1e-9)

    check = run(runs, netlist)
    assert check.returncode == 0, check.stdout + check.stderr
    assert row(check.stdout, "source") == ["40.00", "2.0412"]
    assert row(check.stdout, "MN") == ["19.20", "1.4142"]
    assert row(check.stdout, "MP") == ["21.12", "1.4832"]
    assert row(check.stdout, "RF") == ["12.48", "1.1402"]
    assert row(check.stdout, "signoff's float ties") == ["0.10", "0.1000"]
    assert "sum of the shares                  100.00" in check.stdout
    assert check.stdout.rstrip().endswith("verdict: pass")


def test_report_file_names_its_netlist(tmp_path):
    runs, netlist = case(tmp_path)
    report = tmp_path / "reports/noise_breakdown.txt"
    check = run(runs, netlist, ("slow_hot",), "--report", str(report))
    assert check.returncode == 0, check.stderr
    text = report.read_text()
    assert text == check.stdout
    assert text.splitlines()[0] == (f"Generated by analyses/noise_breakdown.py through make noise-breakdown, "
                                    f"on {netlist}.")


# X0 holds 2.0 and X2 2.2 of the 6.25; 0.063125 is 1.01% of the sum and 0.061875 0.99%.
@pytest.mark.parametrize("name,square,ratio", [
    ("onoise_n.xdut.x0.nsg13_lv_nmos", 2.063125, "1.01010"),
    ("onoise_n.xdut.x2.nsg13_lv_pmos", 2.136875, "0.98990"),
])
def test_sum_just_past_the_limit_misses(tmp_path, name, square, ratio):
    runs, netlist = case(tmp_path, with_values({name: density(square)}))
    check = run(runs, netlist)
    assert check.returncode == 1, check.stdout + check.stderr
    assert f" {ratio} " in check.stdout
    assert check.stdout.rstrip().endswith("verdict: MISS at slow_hot sum")


@pytest.mark.parametrize("name,square,ratio", [
    ("onoise_n.xdut.x0.nsg13_lv_nmos", 2.061875, "1.00990"),
    ("onoise_n.xdut.x2.nsg13_lv_pmos", 2.138125, "0.99010"),
])
def test_sum_just_inside_the_limit_passes(tmp_path, name, square, ratio):
    runs, netlist = case(tmp_path, with_values({name: density(square)}))
    check = run(runs, netlist)
    assert check.returncode == 0, check.stdout + check.stderr
    assert f" {ratio} " in check.stdout
    assert check.stdout.rstrip().endswith("verdict: pass")


@pytest.mark.parametrize("offset,code", [(0.0101, 1), (-0.0101, 1), (0.0099, 0), (-0.0099, 0)])
def test_noise_figure_against_the_bench(tmp_path, offset, code):
    log = LOG.read_text().replace("nf_db = 3.9794000867e+00", f"nf_db = {NF_DB + offset:.10e}")
    runs, netlist = case(tmp_path, log=log)
    check = run(runs, netlist)
    assert check.returncode == code, check.stdout + check.stderr
    verdict = "verdict: MISS at slow_hot NF" if code else "verdict: pass"
    assert check.stdout.rstrip().endswith(verdict)


@pytest.mark.parametrize("missing", ["first", "second"])
def test_miss_at_either_corner_is_named(tmp_path, missing):
    past = with_values({"onoise_n.xdut.x0.nsg13_lv_nmos": density(2.063125)})
    runs, netlist = case(tmp_path, past if missing == "first" else None, corner="slow_hot")
    case(tmp_path, None if missing == "first" else past, corner="slow_hot_fast_passives")
    check = run(runs, netlist, ("slow_hot", "slow_hot_fast_passives"))
    assert check.returncode == 1, check.stdout + check.stderr
    corner = "slow_hot" if missing == "first" else "slow_hot_fast_passives"
    assert check.stdout.rstrip().endswith(f"verdict: MISS at {corner} sum")


# Contributions

RW1 = ["onoise_r.xdut.rw1", "onoise_r.xdut.rw1_1overf", "onoise_r.xdut.rw1_thermal"]


@pytest.mark.parametrize("rows,words", [
    (lambda: without(RW1), "no noise contribution of Rw1 of"),
    # The components left without their total each look like a total of their own.
    (lambda: without(["onoise_n.xdut.x7.nr1"]), "onoise_n.xdut.x7.nr1_body thermal noise has no components"),
    (lambda: with_values({"onoise_r.xdut.rw1": "6.2450e-10x"}), "onoise_r.xdut.rw1 = '6.2450e-10x' is not a number"),
    (lambda: with_values({"onoise_n.xdut.x6.nr1": "nan"}), "onoise_n.xdut.x6.nr1 = nan is not a finite number"),
    (lambda: raw_rows() + [["onoise_r.xdut.rw1", "voltage-density", "0"]], "onoise_r.xdut.rw1 is listed twice"),
    (lambda: raw_rows() + [["onoise_r.rload", "voltage-density", "0"], ["onoise_r.rload_thermal", "voltage-density",
                                                                          "0"]],
     "onoise_r.rload lies outside xdut"),
    (lambda: raw_rows() + [["onoise_r.xdut.rw99", "voltage-density", "0"],
                           ["onoise_r.xdut.rw99_thermal", "voltage-density", "0"]],
     "onoise_r.xdut.rw99 names no element of .subckt lna"),
    (lambda: without(["onoise_spectrum"]), "onoise_spectrum is listed 0 times, not once"),
    (lambda: with_values({"inoise_spectrum": "0"}), "where both must be positive"),
    (lambda: with_values({"frequency": "2e9"}), "the point lies at 2e+09 Hz, not 1e+09 Hz"),
])
def test_missing_or_unparsed_contribution_fails(tmp_path, rows, words):
    runs, netlist = case(tmp_path, rows())
    check = run(runs, netlist)
    assert check.returncode == 2, check.stdout + check.stderr
    assert words in check.stderr
    assert "verdict" not in check.stdout


def test_value_left_out_fails(tmp_path):
    lines = RAW.read_text().rstrip("\n").splitlines()
    runs, netlist = case(tmp_path, raw="\n".join(lines[:-1]) + "\n")
    check = run(runs, netlist)
    assert check.returncode == 2
    assert "59 values for 60 variables" in check.stderr


# Groups

@pytest.mark.parametrize("changes,words", [
    ({"X6 INP__label0xt1 dp__a_n4605_1460t3 VSS__label4xt1 rppd l=3.15u w=2u postsim=1":
      "X6 INP__label0xt1 VSS__label4xt9 VSS__label4xt1 rppd l=3.15u w=2u postsim=1"},
     "X6 (INP__label0xt1 VSS__label4xt9 VSS__label4xt1 rppd) fits no group"),
    ({"X10 INP__label0xt2 dn__a_383_960t13 cap_cmim l=2.18u w=2.18u":
      "X10 OUTP__label5xt0 VSS__label4xt9 cap_cmim l=2.18u w=2.18u"},
     "X10 (OUTP__label5xt0 VSS__label4xt9 cap_cmim) fits no group"),
    ({"X0 dp__a_n4605_1460t1 INP__label0xt0 VSS__label4xt0 VSS sg13_lv_nmos l=0.13u w=1u pre_layout=0":
      "X0 dp__a_n4605_1460t1 INP__label0xt0 VSS__label4xt0 VSS sg13_hv_nmos l=0.45u w=1u"},
     "X0 (dp__a_n4605_1460t1 INP__label0xt0 VSS__label4xt0 VSS sg13_hv_nmos) fits no group"),
    ({"X8 IBIAS__label2xt1 pgate1__a_n4378_4490t1 VSS__label4xt3 rhigh l=14u w=1u postsim=1":
      "X8 IBIAS__label2xt1 pgate1__a_n4378_4490t1 VSS__label4xt3 rsil l=14u w=1u"},
     "X8 (IBIAS__label2xt1 pgate1__a_n4378_4490t1 VSS__label4xt3 rsil) fits no group"),
])
def test_device_that_fits_no_group_fails(tmp_path, changes, words):
    runs, netlist = case(tmp_path, cells=cells_variant(changes))
    check = run(runs, netlist)
    assert check.returncode == 2, check.stdout + check.stderr
    assert words in check.stderr


def test_resistor_of_no_known_name_fails(tmp_path):
    rows = raw_rows()
    for entry in rows:
        entry[0] = entry[0].replace("xdut.rw1", "xdut.rx1")
    cells = cells_variant({"Rw1 dp__a_n4605_1460t1 dp__a_n4605_1460t2 0.5": "Rx1 dp__a_n4605_1460t1 dp__a_n4605_1460t2 0.5"})
    runs, netlist = case(tmp_path, rows, cells)
    check = run(runs, netlist)
    assert check.returncode == 2, check.stdout + check.stderr
    assert "Rx1 (dp__a_n4605_1460t1 dp__a_n4605_1460t2 0.5) fits no group" in check.stderr


@pytest.mark.parametrize("line,group", [
    # A terminal on IBIAS or mrmid makes a PMOS the mirror's, dummies included.
    ("X4 mrmid__a_5_6t0 IBIAS__label2xt0 VDD VDD sg13_lv_pmos l=0.13u w=1u pre_layout=0", "mirror"),
    ("X5 mrmid__a_5_6t1 VDD mrmid__a_5_6t1 VDD sg13_lv_pmos l=0.13u w=1u pre_layout=0", "mirror"),
    ("X3 VDD VDD VDD VDD sg13_lv_pmos l=0.13u w=1u pre_layout=0", "MP"),
    ("X7 dn__a_383_960t12 OUTN__label6xt0 VSS__label4xt2 rppd l=0.55u w=7u postsim=1", "RS"),
    ("X9 INN__label1xt0 pgate2__a_300_11452t0 cap_cmim l=25u w=25u", "CC"),
    ("X10 INP__label0xt2 dn__a_383_960t13 cap_cmim l=2.18u w=2.18u", "CN"),
    ("Rfloat0 net_1_5_57_69 0 1e15", "signoff's float ties"),
])
def test_group_of_each_kind(line, group):
    assert group_of(line.split()) == group


# Inputs

def cells_without_lna():
    return "* no LNA here\n.subckt other A B\nRw1 A B 1\n.ends other\n"


@pytest.mark.parametrize("build,words", [
    (lambda tmp_path: case(tmp_path, raw="Title: x\nFlags: real\nNo. Variables: 1\nNo. Points: 1\nVariables:\n"
                                        "\t0\tfrequency\tfrequency\n"),
     "0 lines 'Values:', not one"),
    (lambda tmp_path: case(tmp_path, raw=raw_text(raw_rows(), {"No. Variables": "61"})),
     "60 variables listed, the header says 61"),
    (lambda tmp_path: case(tmp_path, raw=raw_text(raw_rows(), {"Flags": "complex"})), "flags 'complex', not real"),
    (lambda tmp_path: case(tmp_path, raw=raw_text(raw_rows(), {"No. Points": "2"})), "2 points, not one"),
    (lambda tmp_path: case(tmp_path, raw=RAW.read_text().replace("\t7\t", "\t8\t", 1)), "garbled variable line"),
    (lambda tmp_path: case(tmp_path, raw=""), "0 lines 'Variables:', not one"),
    (lambda tmp_path: case(tmp_path, log="Circuit: * noise_breakdown case\n"), "nf_db printed 0 times, not once"),
    (lambda tmp_path: case(tmp_path, log=LOG.read_text() * 2), "nf_db printed 2 times, not once"),
    (lambda tmp_path: case(tmp_path, log="nf_db = 3.9x\n"), "nf_db = '3.9x' is not a number"),
    (lambda tmp_path: case(tmp_path, log=LOG.read_text() + "Error: no such vector onoise_spectrum\n"),
     "ngspice reported Error: no such vector"),
    (lambda tmp_path: case(tmp_path, cells=cells_without_lna()), "no .subckt lna in"),
    (lambda tmp_path: case(tmp_path, cells="* garbled\n+ X0 a b c d sg13_lv_nmos\n"),
     "continuation line with nothing to continue"),
])
def test_garbled_input_fails(tmp_path, build, words):
    runs, netlist = build(tmp_path)
    check = run(runs, netlist)
    assert check.returncode == 2, check.stdout + check.stderr
    assert words in check.stderr
    assert "verdict" not in check.stdout


@pytest.mark.parametrize("name,words", [
    ("noise_parts.raw", "raw file not readable"),
    ("cells.spice", "netlist not readable"),
    ("run.log", "run log not readable"),
])
def test_missing_input_fails(tmp_path, name, words):
    runs, netlist = case(tmp_path)
    (runs / "slow_hot" / name).unlink()
    report = tmp_path / "report.txt"
    check = run(runs, netlist, ("slow_hot",), "--report", str(report))
    assert check.returncode == 2, check.stdout + check.stderr
    assert words in check.stderr
    assert not report.exists()


def test_missing_corner_fails(tmp_path):
    runs, netlist = case(tmp_path)
    check = run(runs, netlist, ("slow_hot", "slow_hot_fast_passives"))
    assert check.returncode == 2
    assert "run log not readable" in check.stderr


def test_missing_netlist_fails(tmp_path):
    runs, netlist = case(tmp_path)
    netlist.unlink()
    check = run(runs, netlist)
    assert check.returncode == 2
    assert "netlist not readable" in check.stderr


def test_netlist_other_than_the_simulated_one_fails(tmp_path):
    runs, netlist = case(tmp_path)
    netlist.write_text(CELLS.read_text().replace("Rw1 dp__a_n4605_1460t1 dp__a_n4605_1460t2 0.5",
                                                 "Rw1 dp__a_n4605_1460t1 dp__a_n4605_1460t2 0.7"))
    check = run(runs, netlist)
    assert check.returncode == 2
    assert "holds another .subckt lna than" in check.stderr


# Resistor networks in ngspice

KELVIN = 300.15


def thermal(ohm):
    return 4 * BOLTZMANN * KELVIN * ohm


# Each side is one loop of its 50 ohm source resistor, the series and the shunt resistor. A resistor's
# noise voltage reaches the output through the divider of the loop's other two resistors.
HAND_SQUARES = {
    "rw1": thermal(200) * (100 / 350) ** 2,
    "rw3": thermal(100) * (250 / 350) ** 2,
    "rw2": thermal(300) * (400 / 750) ** 2,
    "rw4": thermal(400) * (350 / 750) ** 2,
    "rw0": 0.0,
    "rfloat0": 0.0,
}
HAND_GAIN = 0.5 * 100 / 350 + 0.5 * 400 / 750


def network_run(folder, deck, files=None):
    """A run folder as signoff sim leaves it: the raw file, the log as run.log and the network as cells.spice."""
    log = run_ngspice(folder, deck, files=files, outputs=("noise_parts.raw",))
    (folder / "run.log").write_text(log)
    shutil.copy(NETWORK, folder / "cells.spice")
    return log


def test_hand_network(tmp_path):
    runs = tmp_path / "runs"
    network_run(runs / "hand", HAND.read_text(), {NETWORK.name: NETWORK.read_text()})

    rows = read_raw(runs / "hand/noise_parts.raw")
    totals = {name.split(".")[2]: value for name, value in device_totals(rows, "hand").items()}
    assert sorted(totals) == sorted(HAND_SQUARES)
    for name, square in HAND_SQUARES.items():
        if square:
            assert totals[name] ** 2 == pytest.approx(square, rel=0.01), name
        else:
            assert totals[name] < 1e-15, name

    onoise = dict(rows)["onoise_spectrum"]
    devices = sum(HAND_SQUARES.values())
    source = 4 * BOLTZMANN * SOURCE_KELVIN * SOURCE_OHM * HAND_GAIN ** 2
    assert onoise ** 2 == pytest.approx(devices, rel=0.01)
    assert dict(rows)["inoise_spectrum"] == pytest.approx(onoise / HAND_GAIN, rel=0.01)

    result = breakdown(runs / "hand", NETWORK)
    assert result["shares"]["source"] == pytest.approx(source / (devices + source), rel=0.01)
    assert result["shares"]["wiring resistance"] == pytest.approx(devices / (devices + source), rel=0.01)
    assert result["shares"]["signoff's float ties"] < 1e-12
    assert result["nf_db"] == pytest.approx(10 * math.log10(1 + devices / source), abs=0.01)

    check = run(runs, NETWORK, ("hand",))
    assert check.returncode == 0, check.stdout + check.stderr
    assert check.stdout.rstrip().endswith("verdict: pass")


def test_noise_figure_against_the_bench_at_one_point(tmp_path):
    """The bench tb_noise_parts on the network: the breakdown's NF lands on the nf_db that the bench prints,
    and a factor of 2 or a swapped term in the source's noise would not."""
    runs = tmp_path / "runs"
    network_run(runs / "bench", prepare(BENCHES / "tb_noise_parts.spice", NETWORK))
    result = breakdown(runs / "bench", NETWORK)
    bench = result["nf_bench"]
    assert abs(result["nf_db"] - bench) <= 0.01

    values = dict(read_raw(runs / "bench/noise_parts.raw"))
    onoise, inoise = values["onoise_spectrum"], values["inoise_spectrum"]
    source = source_squared(onoise, inoise)
    swapped = 4 * BOLTZMANN * SOURCE_KELVIN * SOURCE_OHM * (inoise / onoise) ** 2
    twins = {
        "source doubled": 10 * math.log10((onoise ** 2 + 2 * source) / (2 * source)),
        "source halved": 10 * math.log10((onoise ** 2 + source / 2) / (source / 2)),
        "onoise and inoise swapped": 10 * math.log10((onoise ** 2 + swapped) / swapped),
        "output noise doubled": 10 * math.log10((2 * onoise ** 2 + source) / source),
    }
    for name, twin in twins.items():
        assert abs(twin - bench) > 0.01, name

    check = run(runs, NETWORK, ("bench",))
    assert check.returncode == 0, check.stdout + check.stderr
