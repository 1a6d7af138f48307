"""Parameter checks and builds of the differential pair generator."""

import subprocess

import klayout.db as db
import pytest

from generator_runs import ROOT, assert_limit, assert_refused, magic, magic_cell, tcl


# Each limit: the last value accepted and the first refused, with words the message must hold
LIMITS = [
    ("w 0.47", "w 0.46", ["w = 0.46", "0.47"]),
    ("w 10.0", "w 10.01", ["w = 10.01", "10.0"]),
    ("w 0.48", "w 0.475", ["w = 0.475", "0.01"]),
    ("l 0.13", "l 0.12", ["l = 0.12", "0.13"]),
    ("l 10.0", "l 10.01", ["l = 10.01", "10.0"]),
    ("fingers 4", "fingers 3", ["fingers = 3", "ABBA", "multiple of 4"]),
    ("fingers 4", "fingers 6", ["fingers = 6", "multiple of 4"]),
    ("pattern ABAB fingers 2", "pattern ABAB fingers 1", ["fingers = 1", "ABAB", "multiple of 2"]),
    ("fingers 8 rows 2", "fingers 8 rows 4", ["rows = 4", "2 per device", "multiple of 4"]),
    ("fingers 8 rows 1", "fingers 8 rows 3", ["rows = 3 does not divide fingers = 8"]),
    ("rows 1", "rows 0", ["rows", "at least 1"]),
    ("dummies 0", "dummies -1", ["dummies", "at least 0"]),
    ("x 0.005", "x 0.0025", ["x", "grid"]),
    ("y -0.005", "y 0.0001", ["y", "grid"]),
]


@pytest.mark.parametrize("accepted,refused,words", LIMITS)
def test_limit(accepted, refused, words):
    assert_limit("diffpair", accepted, refused, words)


@pytest.mark.parametrize("text,words", [
    ("pattern AABB", ["pattern must be one of ABBA, ABAB", "'AABB'"]),
    ("pattern ABCD", ["pattern must be one of", "'ABCD'"]),
    ("pattern abba", ["pattern must be one of", "'abba'"]),
    ("pattern {}", ["pattern must be one of", "''"]),
])
def test_unknown_pattern(text, words):
    assert_refused("diffpair", text, *words)


@pytest.mark.parametrize("text,word", [
    ("type nokit", "type must be n or p"),
    ("w abc", "w must be a length"),
    ("w 1um", "w must be a length"),
    ("l {}", "l must be a length"),
    ("fingers eight", "fingers must be a whole number"),
    ("fingers 4.0", "fingers must be a whole number"),
    ("dummies {}", "dummies must be a whole number"),
    ("rows 1.5", "rows must be a whole number"),
    ("x left", "x must be a length"),
    ("gate_ends 2", "unknown parameter 'gate_ends'"),
    ("w", "name value pairs"),
    ("fingers 8 pattern", "name value pairs"),
])
def test_garbled_or_missing(text, word):
    assert_refused("diffpair", text, word)


@pytest.mark.parametrize("text,devices", [
    ("ABBA 8", "A A B B B B A A A A B B B B A A"),
    ("ABAB 4", "A A B B A A B B"),
])
def test_finger_order(text, devices):
    pattern, units = text.split()
    ok, message = tcl("diffpair", f"puts [lomprim::diffpair::finger_devices {pattern} {units}]\n")
    assert ok, message
    assert message == devices


@pytest.mark.parametrize("text", [
    "",
    "fingers 8 rows 2",
    "type p pattern ABAB fingers 6 rows 3 dummies 2",
    "w 0.47 l 0.5 fingers 4 dummies 0",
])
def test_magic_writes_gds(tmp_path, text):
    run, gds = magic_cell(tmp_path, "diffpair", text)
    assert run.returncode == 0, run.stderr
    assert gds.stat().st_size > 0


@pytest.mark.parametrize("text,word", [
    ("w 0.46", "w = 0.46"),
    ("pattern AABB", "pattern must be one of"),
    ("fingers 6", "fingers = 6"),
    ("type nokit", "type must be n or p"),
])
def test_magic_refuses_without_gds(tmp_path, text, word):
    run, gds = magic_cell(tmp_path, "diffpair", text)
    assert run.returncode != 0
    assert word in run.stderr
    assert not gds.exists()


def test_reference_ports_on_metal(tmp_path):
    gds = tmp_path / "lomprim_diffpair.gds"
    run = magic(tmp_path, ROOT / "layout/build.tcl", LOMPRIM_CELL="lomprim_diffpair", LOMPRIM_GDS=str(gds))
    assert run.returncode == 0, run.stderr
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    assert top.name == "lomprim_diffpair"

    # Label layers in the kit's GDS map: Metal1 8/25, Metal2 10/25, Metal3 30/25
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in top.shapes(index).each(db.Shapes.STexts):
            found[shape.text.string] = (info.layer, info.datatype)
    assert found == {
        "DA": (30, 25), "DB": (30, 25), "GA": (8, 25), "GB": (8, 25), "S": (10, 25), "VSS": (8, 25),
    }


# Parameter corners in their rings: name, parameters, model, total width and length in um, fingers, body
VARIANTS = [
    ("dp_rows2", "fingers 8 rows 2", "sg13_lv_nmos", 8, 0.13, 8, "VSS"),
    ("dp_rows3_abab", "fingers 6 rows 3 pattern ABAB dummies 2", "sg13_lv_nmos", 6, 0.13, 6, "VSS"),
    ("dp_narrow", "w 0.47 fingers 4 dummies 0", "sg13_lv_nmos", 1.88, 0.13, 4, "VSS"),
    ("dp_wide", "w 10 l 1.3 fingers 4", "sg13_lv_nmos", 40, 1.3, 4, "VSS"),
    ("dp_p_rows2", "type p l 0.2 fingers 8 rows 2 dummies 2", "sg13_lv_pmos", 8, 0.2, 8, "VDD"),
]


def test_variants_pass_drc_and_lvs(tmp_path):
    for name, text, model, width, length, fingers, body in VARIANTS:
        gds = tmp_path / f"{name}.gds"
        run = magic(tmp_path, ROOT / "tests/cases/diffpair_ring.tcl", LOMPRIM_ROOT=str(ROOT), LOMPRIM_CELL=name,
                    LOMPRIM_GDS=str(gds), LOMPRIM_PARAMS=text)
        assert run.returncode == 0, run.stderr
        devices = "".join(
            f"M{device} D{device} G{device} S {body} {model} w={width}u l={length}u ng={fingers} m=1\n"
            for device in "AB"
        )
        (tmp_path / f"{name}.spice").write_text(f".subckt {name} DA DB GA GB S {body}\n{devices}.ends\n")

    names = ", ".join(f'"{variant[0]}"' for variant in VARIANTS)
    config = tmp_path / "diffpair_variants_test.toml"
    config.write_text(
        'include = "signoff/lna.limits.toml"\n\n[library]\n'
        f"cells = [{names}]\n"
        f'layout = "{tmp_path}/{{cell}}.gds"\nschematic = "{tmp_path}/{{cell}}.spice"\nparasitics = "c"\n'
    )
    run = subprocess.run(
        ["signoff", "run", str(config), "--only", "drc,lvs", "-v"],
        cwd=ROOT, capture_output=True, text=True, timeout=900,
    )
    assert run.returncode == 0, run.stdout + run.stderr
    for name, *_ in VARIANTS:
        assert f"pass {name}: no violation" in run.stdout, run.stdout
        assert f"pass {name}: 2 devices and 6 ports match" in run.stdout, run.stdout
