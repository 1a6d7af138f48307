"""The shared ngspice runner on decks that run, decks that fail and a missing kit."""

import pytest

from lomprim.ngspice import errors, kit_folder, run_ngspice
from lomprim.spice_netlist import NetlistError

DIVIDER = "\n".join([
    "* divider", "v1 a 0 dc 2", "r1 a b 1k", "r2 b 0 1k",
    ".control", "op", "print v(b)", "wrdata out.txt v(b)", ".endc", ".end", ""])
KIT_DEVICE = "\n".join([
    "* kit device", ".lib cornerMOSlv.lib mos_tt", "vg g 0 dc 0.6", "vd d 0 dc 0.6",
    "xm d g 0 0 sg13_lv_nmos w=1u l=0.13u",
    ".control", "op", "print i(vd)", ".endc", ".end", ""])


def test_deck_that_runs(tmp_path):
    log = run_ngspice(tmp_path / "run", DIVIDER, outputs=["out.txt"])
    assert "v(b) = 1.000000e+00" in log
    settings = (tmp_path / "run/.spiceinit").read_text().splitlines()
    assert "set num_threads=1" in settings and "set rndseed=1" in settings
    assert (tmp_path / "run/ngspice.log").read_text() == log


def test_run_folder_is_emptied(tmp_path):
    (tmp_path / "run").mkdir()
    (tmp_path / "run/out.txt").write_text("left from an earlier run\n")
    with pytest.raises(NetlistError, match="wrote no out.txt"):
        run_ngspice(tmp_path / "run", DIVIDER.replace("wrdata out.txt v(b)\n", ""), outputs=["out.txt"])


def test_kit_device_runs_with_the_kit_spiceinit(tmp_path):
    kit = kit_folder()
    log = run_ngspice(tmp_path / "run", KIT_DEVICE, kit)
    assert "i(vd) = -" in log
    spiceinit = (tmp_path / "run/.spiceinit").read_text()
    assert spiceinit.startswith((kit / "libs.tech/ngspice/.spiceinit").read_text().rstrip("\n"))
    assert spiceinit.endswith("set num_threads=1\nset rndseed=1\n")


def test_kit_device_without_the_kit_fails(tmp_path):
    with pytest.raises(NetlistError, match="ngspice failed"):
        run_ngspice(tmp_path / "run", KIT_DEVICE)


@pytest.mark.parametrize("deck,words", [
    (DIVIDER.replace("print v(b)", "frobnicate"), "frobnicate: no such command"),
    (DIVIDER.replace("r2 b 0 1k", "r2 b 0"), "is not a valid resistor instance line"),
    (DIVIDER.replace("r2 b 0 1k", "m2 b b 0 0 nokit w=1u l=1u"), "exit code 1"),
    (DIVIDER.replace("print v(b)", "print v(nowhere)"), "vector nowhere is not available"),
    (DIVIDER.replace("print v(b)", "tran 0.1n 2n\nmeas tran t1 when v(b)=5 rise=1"), "failed!"),
])
def test_deck_with_an_ngspice_error_fails(tmp_path, deck, words):
    with pytest.raises(NetlistError, match="ngspice failed") as raised:
        run_ngspice(tmp_path / "run", deck)
    assert words in str(raised.value)


def test_missing_output_fails(tmp_path):
    with pytest.raises(NetlistError, match="ngspice wrote no y11.txt"):
        run_ngspice(tmp_path / "run", DIVIDER, outputs=["out.txt", "y11.txt"])


def test_empty_output_fails(tmp_path):
    deck = DIVIDER.replace("wrdata out.txt v(b)\n", "")
    with pytest.raises(NetlistError, match="ngspice wrote an empty out.txt"):
        run_ngspice(tmp_path / "run", deck, files={"out.txt": ""}, outputs=["out.txt"])


def test_run_past_its_processor_time_fails(tmp_path):
    deck = DIVIDER.replace("op", "tran 0.01p 1u")
    with pytest.raises(NetlistError, match="used up its 1 s of processor time"):
        run_ngspice(tmp_path / "run", deck, seconds=1)


@pytest.mark.parametrize("line,error", [
    ("Error: argument out of range for db", True),
    ("  error: no such file", True),
    ("vector v: error: not found", True),
    (" meas tran t1 when v(a)=5 rise=1 failed!", True),
    ("Warning from checkvalid: vector g is not available or has zero length.", True),
    ("doAnalyses: TRAN:  Timestep too small; time = 1e-09", True),
    ("Note: Simulation executed from .control section", False),
    ("Warning: errors_total is a parameter name", False),
    ("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", False),
])
def test_error_patterns(line, error):
    assert bool(errors(f"first line\n{line}\nlast line\n")) is error


def test_unset_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(NetlistError, match="PDK_ROOT is not set"):
        kit_folder()


def test_given_kit_folder_wins_over_pdk_root(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "elsewhere"))
    assert kit_folder(tmp_path / "nokit") == tmp_path / "nokit"
    assert kit_folder() == tmp_path / "elsewhere/ihp-sg13g2"


def test_kit_without_spiceinit_fails(tmp_path):
    (tmp_path / "nokit").mkdir()
    with pytest.raises(NetlistError, match="the kit's .spiceinit not readable"):
        run_ngspice(tmp_path / "run", DIVIDER, tmp_path / "nokit")
    assert not (tmp_path / "run").exists()


def test_ngspice_not_on_the_path_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(NetlistError, match="ngspice did not start"):
        run_ngspice(tmp_path / "run", DIVIDER)
