"""Runs the layout generators in tclsh and in Magic for the tests"""

import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MAGICRC = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"


def tcl(generator, script):
    """Runs SCRIPT in tclsh after sourcing the generator; returns (succeeded, output)."""
    run = subprocess.run(["tclsh"], input=f"source {ROOT}/layout/lomprim_{generator}.tcl\n{script}",
                         capture_output=True, text=True, timeout=60)
    return run.returncode == 0, (run.stdout + run.stderr).strip()


def tcl_params(generator, params):
    """Runs GENERATOR::params on PARAMS; returns (accepted, message)."""
    return tcl(generator, f"if {{[catch {{lomprim::{generator}::params {params}}} message]}} "
                          "{puts $message; exit 1}\nputs ok\n")


def magic(folder, script, **settings):
    return subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(script)],
                          env=dict(os.environ, **settings), capture_output=True, text=True, timeout=180,
                          cwd=folder)


def magic_cell(folder, generator, params):
    """Draws one GENERATOR cell in Magic; returns the run and the GDS path (test_GENERATOR.gds)."""
    gds = Path(folder) / f"test_{generator}.gds"
    run = magic(folder, ROOT / "tests/cases/generator_cell.tcl", LOMPRIM_ROOT=str(ROOT), LOMPRIM_GDS=str(gds),
                LOMPRIM_GENERATOR=generator, LOMPRIM_PARAMS=params)
    return run, gds


def assert_limit(generator, accepted, refused, words):
    """The last value accepted and the first refused, whose message holds WORDS."""
    ok, message = tcl_params(generator, accepted)
    assert ok, message
    assert_refused(generator, refused, *words)


def assert_refused(generator, params, *words):
    ok, message = tcl_params(generator, params)
    assert not ok
    for word in words:
        assert word in message
