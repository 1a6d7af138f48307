import subprocess
import sys

import klayout.db as db

from generator_runs import ROOT

PSD, POLY_RESISTOR, EXTBLOCK, NSD = (14, 0), (128, 0), (111, 0), (7, 0)


def resistor_gds(path, names, marker=True):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for index, name in enumerate(names):
        cell = layout.create_cell(name)
        cell.shapes(layout.layer(*PSD)).insert(db.DBox(0, 0, 2, 4))
        if marker:
            cell.shapes(layout.layer(*POLY_RESISTOR)).insert(db.DBox(0.5, 1, 1.5, 3))
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(10.0 * index, 0)))
    layout.write(str(path))


def run(*args):
    return subprocess.run([sys.executable, "-m", "scripts.resistor_layers", *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def areas(path, name):
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(name)
    found = {}
    for key, layer in (("extblock", EXTBLOCK), ("nsd", NSD)):
        index = layout.find_layer(*layer)
        found[key] = 0 if index is None else db.Region(cell.shapes(index)).area() * layout.dbu ** 2
    return found


def test_extblock_on_rppd_and_nsd_on_rhigh_only(tmp_path):
    gds = tmp_path / "lna.gds"
    resistor_gds(gds, ["feedback", "bias"])
    done = run(gds, "--rppd", "feedback", "--rhigh", "bias")
    assert done.returncode == 0, done.stderr
    assert areas(gds, "feedback") == {"extblock": 8.0, "nsd": 0}
    assert areas(gds, "bias") == {"extblock": 8.0, "nsd": 8.0}


def test_missing_cell_fails_and_names_it(tmp_path):
    gds = tmp_path / "lna.gds"
    resistor_gds(gds, ["feedback"])
    done = run(gds, "--rppd", "feedback", "nokit_resistor")
    assert done.returncode == 2
    assert "nokit_resistor" in done.stderr


def test_cell_without_resistor_body_fails(tmp_path):
    gds = tmp_path / "lna.gds"
    resistor_gds(gds, ["feedback"], marker=False)
    done = run(gds, "--rppd", "feedback")
    assert done.returncode == 2


def test_missing_and_garbled_gds_fail(tmp_path):
    assert run(tmp_path / "none.gds", "--rppd", "feedback").returncode == 2
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a GDS file\n")
    assert run(garbled, "--rppd", "feedback").returncode == 2
