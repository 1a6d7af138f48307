"""Netlist edits of the noise-margin attempts, and the corner lists of signoff's configurations"""

import re
from pathlib import Path

import pytest

from analyses.crossings import crossings
from analyses.lna_study import StudyError
from analyses.noise_margin import edit
from lomprim.config import corners
from lomprim.spice_netlist import NetlistError

CASES = Path(__file__).resolve().parent / "cases"
SOURCE = (CASES / "margin_lna.spice").read_text()


def widths(text, model, length):
    return sorted(re.search(r"\bw=(\S+)", line).group(1) for line in text.splitlines()
                  if f" {model} " in line and f"l={length}" in line)


def units(text):
    return [line.split()[1].split("__")[0] for line in text.splitlines() if " cap_cmim " in line]


def test_unchanged_without_edits():
    assert edit(SOURCE).splitlines() == [line for line in SOURCE.splitlines() if not line.startswith("*")]


def test_rf_width_set_on_both_sides_only():
    text = edit(SOURCE, rf_w="1.74u")
    assert widths(text, "rppd", "3.15u") == ["1.74u", "1.74u"]
    assert widths(text, "rppd", "0.55u") == ["7u", "7u"]


@pytest.mark.parametrize("kept", [0, 1, 2])
def test_cn_units_kept_per_side(kept):
    assert sorted(units(edit(SOURCE, cn_units=kept))) == sorted(["INP"] * kept + ["INN"] * kept)


def test_more_cn_units_than_drawn_fail():
    with pytest.raises(StudyError, match="2 units per side, so 3 cannot be kept"):
        edit(SOURCE, cn_units=3)


def test_one_rf_fails():
    with pytest.raises(StudyError, match="1 RF resistors"):
        edit("\n".join(line for line in SOURCE.splitlines() if not line.startswith("X3 ")))


@pytest.mark.parametrize("dropped", ["X6 ", "X8 "])
def test_unequal_cn_sides_fail(dropped):
    text = "\n".join(line for line in SOURCE.splitlines() if not line.startswith(dropped))
    with pytest.raises(StudyError, match=r"CN units per side \[1, 2\]"):
        edit(text)


def test_device_of_no_group_fails():
    with pytest.raises(NetlistError, match="fits no group"):
        edit(SOURCE.replace("sg13_lv_nmos w=1u l=0.13u\nX1", "sg13_hv_nmos w=1u l=0.13u\nX1"))


def test_corners_includes_first(tmp_path):
    (tmp_path / "limits.toml").write_text('[[corner]]\nname = "tt"\n[[corner]]\nname = "slow"\n')
    (tmp_path / "block.toml").write_text(f'include = "{tmp_path / "limits.toml"}"\n[[corner]]\nname = "own"\n')
    assert corners(tmp_path / "block.toml") == ["tt", "slow", "own"]


def test_corner_named_twice_fails(tmp_path):
    (tmp_path / "limits.toml").write_text('[[corner]]\nname = "tt"\n')
    (tmp_path / "block.toml").write_text(f'include = "{tmp_path / "limits.toml"}"\n[[corner]]\nname = "tt"\n')
    with pytest.raises(NetlistError, match="names a corner twice"):
        corners(tmp_path / "block.toml")


def test_missing_configuration_fails(tmp_path):
    with pytest.raises(NetlistError, match="not readable"):
        corners(tmp_path / "none.toml")


def test_garbled_configuration_fails(tmp_path):
    (tmp_path / "block.toml").write_text("[[corner]\nname = \n")
    with pytest.raises(NetlistError, match="not readable"):
        corners(tmp_path / "block.toml")


def test_study_crossings_are_no_corners():
    found = crossings()
    assert found and not set(found) & set(corners("signoff/lna.toml"))
