"""The committed LNA schematic is what scripts/lna_schematic.py writes."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "scripts.lna_schematic", *arguments], capture_output=True, text=True,
                          timeout=60, cwd=ROOT)


def test_default_sizes_write_the_committed_schematic(tmp_path):
    out = tmp_path / "lna.sch"
    done = run(f"out={out}")
    assert done.returncode == 0, done.stderr
    assert out.read_bytes() == (ROOT / "xschem/lna.sch").read_bytes()


def test_a_size_reaches_both_sides(tmp_path):
    out = tmp_path / "lna.sch"
    done = run(f"out={out}", "cn_w=3.35u")
    assert done.returncode == 0, done.stderr
    assert out.read_text().count("name=CN") == 2
    assert out.read_text().count("w=3.35u l=2.18u") == 2


def test_fingers_reach_both_sides(tmp_path):
    out = tmp_path / "lna.sch"
    done = run(f"out={out}", "mn_fingers=160", "mr_fingers=12")
    assert done.returncode == 0, done.stderr
    text = out.read_text()
    assert text.count("name=MN1[160:1]") == 1 and text.count("name=MN2[160:1]") == 1
    assert text.count("name=MRA[12:1]") == 1 and text.count("name=MRB[12:1]") == 1


@pytest.mark.parametrize("argument,words", [
    ("rf_wide=3u", "no size named rf_wide"),
    ("rf_w", "'rf_w' is not name=value"),
    ("rf_w=", "'rf_w=' is not name=value"),
    ("rf_w=wide", "rf_w = wide is not a size"),
    ("mn_fingers=180.5", "mn_fingers = 180.5 is not a whole number of fingers"),
    ("mr_fingers=0", "mr_fingers = 0 is not a whole number of fingers"),
])
def test_bad_argument_fails(tmp_path, argument, words):
    out = tmp_path / "lna.sch"
    done = run(f"out={out}", argument)
    assert done.returncode == 2
    assert words in done.stderr
    assert not out.exists()
