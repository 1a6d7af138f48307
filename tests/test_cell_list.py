import subprocess
import tomllib

from generator_runs import ROOT


def makefile_cells():
    run = subprocess.run(["make", "-s", "--no-print-directory", "cells"], cwd=ROOT, capture_output=True, text=True,
                         timeout=60, check=True)
    return run.stdout.split()


def reference_cells():
    script = f"source {ROOT / 'layout/reference.tcl'}; puts [dict keys $lomprim::reference::cells]"
    run = subprocess.run(["tclsh"], input=script, capture_output=True, text=True, timeout=60, check=True)
    return run.stdout.split()


def signoff_cells():
    with open(ROOT / "signoff/lna.toml", "rb") as file:
        return tomllib.load(file)["library"]["cells"]


def test_makefile_and_reference_instances_agree():
    assert sorted(makefile_cells()) == sorted(reference_cells())


def test_signoff_library_and_reference_instances_agree():
    assert sorted(signoff_cells()) == sorted(reference_cells())


def test_no_cell_listed_twice():
    for cells in (makefile_cells(), reference_cells(), signoff_cells()):
        assert len(cells) == len(set(cells))
