"""The sizes file as Tcl and Python read it, against the kit and extraction, and the LNA build held to its routes"""

import shutil
import subprocess
from collections import Counter

import pytest

from checks.branch_match import kit_cmim
from generator_runs import ROOT, magic
from lomprim.ngspice import kit_folder
from lomprim.sizes import PATH, SIZES, SizesError, read
from lomprim.spice_netlist import parameters, read_subckt

CASES = ROOT / "tests/cases"
REFUSED = [
    ("sizes_twice.txt", "cn is given twice"),
    ("sizes_three_words.txt", "'rf_w 1.82 um' is not a name and a number"),
    ("sizes_not_a_number.txt", "'rf_w 1.82u' is not a name and a number"),
]


def tcl(script):
    return subprocess.run(["tclsh"], input=f"source {ROOT / 'layout/lomprim_lib.tcl'}\n{script}",
                          capture_output=True, text=True, timeout=60)


def test_tcl_reads_what_python_reads():
    run = tcl("puts $lomprim::sizes")
    assert run.returncode == 0, run.stderr
    words = run.stdout.split()
    assert dict(zip(words[::2], map(float, words[1::2]))) == {name: float(value) for name, value in SIZES.items()}


@pytest.mark.parametrize("case,words", REFUSED)
def test_python_refuses(case, words):
    with pytest.raises(SizesError, match=words):
        read(CASES / case)


@pytest.mark.parametrize("case,words", REFUSED)
def test_tcl_refuses(case, words):
    run = tcl(f"if {{[catch {{lomprim::read_sizes {CASES / case}}} message]}} {{puts $message; exit 1}}")
    assert run.returncode == 1
    assert words in run.stdout


def test_mim_coefficients_are_the_kits():
    carea, cperi = kit_cmim(kit_folder() / "libs.tech/ngspice/models")
    assert SIZES["mim_carea"] / 1e15 == pytest.approx(carea, rel=1e-12)
    assert SIZES["mim_cperi"] / 1e15 == pytest.approx(cperi, rel=1e-12)


def test_finger_diffusion_is_what_extraction_gives_most_fingers():
    _, body = read_subckt(ROOT / "tests/fixtures/gate_nmos16.spice", "lomprim_nmos16")
    counted = Counter()
    for words in body:
        if words[0].startswith("X"):
            found = parameters(words)
            counted[(found["ad"], found["pd"])] += 1
    (area, perimeter), _ = counted.most_common(1)[0]
    assert area == pytest.approx(SIZES["finger_ad"] / 1e12)
    assert perimeter == pytest.approx(SIZES["finger_pd"] / 1e6)


def test_device_split_target_takes_the_fingers_from_the_file():
    run = subprocess.run(["make", "-n", "device-split"], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stderr
    assert f"--mn-fingers {SIZES['mn_fingers']} --mp-fingers {SIZES['mp_fingers']}" in run.stdout


def test_lna_stops_where_its_routes_do_not_fit(tmp_path):
    layout = tmp_path / "layout"
    shutil.copytree(ROOT / "layout", layout)
    text = PATH.read_text()
    assert f"\nmn_fingers {SIZES['mn_fingers']}\n" in text
    (layout / "sizes.txt").write_text(text.replace(f"\nmn_fingers {SIZES['mn_fingers']}\n", "\nmn_fingers 180\n"))
    gds = tmp_path / "lna.gds"
    run = magic(tmp_path, layout / "build.tcl", LOMPRIM_CELL="lna", LOMPRIM_GDS=str(gds))
    assert "the routes are drawn for lna_mn of" in run.stdout + run.stderr
    assert not gds.exists()
