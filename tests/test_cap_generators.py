"""Parameter checks of the capacitor generators, run in tclsh and in Magic."""

import subprocess

import pytest

from generator_runs import ROOT, assert_limit, assert_refused, magic_cell

def resolved(generator, params):
    """The plate's w and l, and C in fF, that GENERATOR::params gives for PARAMS."""
    script = (
        f"source {ROOT}/layout/lomprim_{generator}.tcl\n"
        f"set p [lomprim::{generator}::params {params}]\n"
        "puts \"[dict get $p w] [dict get $p l] [dict get $p c]\"\n"
    )
    run = subprocess.run(["tclsh"], input=script, capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stderr
    return dict(zip(("w", "l", "c"), run.stdout.split()))


def test_cmim_plate_from_c():
    # 8.11 um square: 1.5 x 65.7721 + 0.04 x 32.44 = 99.955 fF
    params = resolved("cmim_ref", "c 100")
    assert (params["w"], params["l"]) == ("8.11", "8.11")
    assert float(params["c"]) == pytest.approx(99.955, abs=1e-3)


def test_neutcap_units_from_c():
    # 70.4 fF over 4 units: 3.37 um squares, 4 x 17.5745 = 70.298 fF
    params = resolved("neutcap", "c 70.4")
    assert (params["w"], params["l"]) == ("3.37", "3.37")
    assert float(params["c"]) == pytest.approx(70.298, abs=1e-3)


# Each limit: the last value accepted and the first refused, with words the message must hold
CMIM_LIMITS = [
    ("c 6.32", "c 6.31", ["c = 6.31 fF", "minimum of 6.320 fF"]),
    ("c 1354.8", "c 1354.9", ["c = 1354.9 fF", "maximum of 1354.8 fF"]),
    ("w 2.0 l 2.0", "w 1.99 l 2.0", ["w = 1.99", "minimum of 2.0"]),
    ("w 30 l 30", "w 30 l 30.01", ["l = 30.01", "maximum of 30.0"]),
    ("w 8.12 l 8.11", "w 8.115 l 8.11", ["w = 8.115", "0.01"]),
    ("x 0.005", "x 0.0025", ["x", "grid"]),
]

NEUTCAP_LIMITS = [
    ("c 27.81", "c 27.80", ["c = 27.80 fF", "minimum of 27.804 fF"]),
    ("c 5419.2", "c 5419.3", ["c = 5419.3 fF", "maximum of 5419.2 fF"]),
    ("w 2.1 l 2.1", "w 2.09 l 2.1", ["w = 2.09", "minimum of 2.1"]),
    ("w 2.1 l 30", "w 2.1 l 30.01", ["l = 30.01", "maximum of 30.0"]),
    ("units 4", "units 3", ["units", "at least 4"]),
    ("units 16 c 120", "units 20 c 120", ["units = 20", "multiple of 4 from 4 to 16"]),
    ("units 8", "units 6", ["units = 6", "multiple of 4"]),
    ("arrangement {BAAB ABBA}", "arrangement {ABAB BABA}", ["half turn"]),
    ("arrangement {ABBA BAAB}", "arrangement {AABB AABB}", ["not common-centroid"]),
    ("units 8 arrangement {ABBAABBA BAABBAAB}", "units 8 arrangement {ABBA BAAB}", ["does not hold 8 units"]),
    ("y 0.005", "y 0.0025", ["y", "grid"]),
]


@pytest.mark.parametrize("generator,accepted,refused,words",
                         [("cmim_ref", *limit) for limit in CMIM_LIMITS]
                         + [("neutcap", *limit) for limit in NEUTCAP_LIMITS])
def test_limit(generator, accepted, refused, words):
    assert_limit(generator, accepted, refused, words)


@pytest.mark.parametrize("generator,params,word", [
    ("cmim_ref", "c abc", "c must be a capacitance in fF"),
    ("cmim_ref", "c {}", "c must be a capacitance in fF"),
    ("cmim_ref", "w 5", "a plate needs both w and l"),
    ("cmim_ref", "c 100 w 5 l 5", "give c or the plate's w and l, not both"),
    ("cmim_ref", "w wide l 5", "w must be a length"),
    ("cmim_ref", "colour red", "unknown parameter 'colour'"),
    ("cmim_ref", "w", "name value pairs"),
    ("neutcap", "units four", "units must be a whole number"),
    ("neutcap", "arrangement ABBA", "two rows"),
    ("neutcap", "arrangement {ABXA BAAB}", "equal strings of A and B"),
    ("neutcap", "arrangement {ABBA BAA}", "equal strings of A and B"),
    ("neutcap", "c {}", "c must be a capacitance in fF"),
    ("neutcap", "l 3", "a plate needs both w and l"),
    ("neutcap", "pitch 2", "unknown parameter 'pitch'"),
])
def test_garbled(generator, params, word):
    assert_refused(generator, params, word)


@pytest.mark.parametrize("generator,params", [
    ("cmim_ref", "w 2.0 l 30 x 1.005 y -3.5"),
    ("neutcap", "units 8 c 140 x 0.5 y 0.5"),
])
def test_magic_writes_gds(tmp_path, generator, params):
    run, gds = magic_cell(tmp_path, generator, params)
    assert run.returncode == 0, run.stderr
    assert gds.stat().st_size > 0


@pytest.mark.parametrize("generator,params,word", [
    ("cmim_ref", "c 6.31", "c = 6.31 fF"),
    ("neutcap", "w 2.09 l 3", "w = 2.09"),
    ("neutcap", "arrangement {AABB AABB}", "not common-centroid"),
])
def test_magic_refuses_without_gds(tmp_path, generator, params, word):
    run, gds = magic_cell(tmp_path, generator, params)
    assert run.returncode != 0
    assert word in run.stderr
    assert not gds.exists()
