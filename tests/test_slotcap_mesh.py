"""The plate mesh on drawn rectangles with hand answers, on the drawn slotted capacitor and on broken inputs."""

import os
from pathlib import Path

import klayout.db as db
import pytest

from generator_runs import ROOT, magic, magic_cell

from analyses import slotcap_analysis as analysis
from lomprim.plate_mesh import Mesh, MeshError, read_body
from lomprim.spice_netlist import NetlistError

CASES = ROOT / "tests/cases"
KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2"
PARAMS = CASES / "slotcap_params.json"

RS = analysis.RSMET
METAL3, PIN3, LABEL3 = (30, 0), (30, 2), (30, 25)
METAL4, PIN4, LABEL4 = (50, 0), (50, 2), (50, 25)
METAL5, VIA3, VIA4 = (67, 0), (49, 0), (66, 0)
PLATES = ("metal3", "metal4")
SHEETS = {"metal3": RS, "metal4": RS, "metal5": RS}

# Plate of L x W um on Metal3, fed through a lead of LEAD um under the PLUS pin along its left edge
L, W, LEAD = 20.0, 10.0, 0.05
PLUS_PIN = [(METAL3, (-LEAD, 0, 0, W)), (PIN3, (-LEAD, 0, 0, W))]
PLUS_LABEL = [(LABEL3, "PLUS", -LEAD / 2, W / 2)]

# A cut across 80% of the plate's width, 1 um wide, half way along
CUT = (L / 2 - 0.5, L / 2 + 0.5, 0.8 * W)


def draw(path, boxes, labels=(), name="test_plate"):
    path.parent.mkdir(parents=True, exist_ok=True)
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, box in boxes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    for layer, text, x, y in labels:
        cell.shapes(layout.layer(*layer)).insert(db.DText(text, x, y))
    layout.write(str(path))
    return path


def plate(cut=False):
    """Metal3 boxes of the plate, with or without the cut."""
    if not cut:
        return [(METAL3, (0, 0, L, W))]
    x0, x1, depth = CUT
    return [(METAL3, (0, 0, x0, W)), (METAL3, (x1, 0, L, W)), (METAL3, (x0, depth, x1, W))]


def over_ground(path, cut=False):
    """The plate over a Metal4 ground plane that lies wholly under the MINUS pin."""
    ground = [(METAL4, (0, 0, L, W)), (PIN4, (0, 0, L, W))]
    return draw(path, plate(cut) + PLUS_PIN + ground, PLUS_LABEL + [(LABEL4, "MINUS", L / 2, W / 2)])


def shorted_far_edge(path, cut=False):
    """The plate with the MINUS pin on a lead along its right edge, on the same Metal3."""
    far = [(METAL3, (L, 0, L + LEAD, W)), (PIN3, (L, 0, L + LEAD, W))]
    return draw(path, plate(cut) + PLUS_PIN + far, PLUS_LABEL + [(LABEL3, "MINUS", L + LEAD / 2, W / 2)])


def series_r(folder, text, cell="test_plate"):
    """Re(Z) at 1 GHz with PLUS driven and MINUS at ground."""
    return analysis.figures(analysis.simulate(cell, text, folder, KIT))[1e9]["r"]


def rc_r(tmp_path, cut=False):
    mesh = Mesh(over_ground(tmp_path / "rc.gds", cut), "test_plate", PLATES, (), SHEETS, {})
    return series_r(tmp_path / "rc", mesh.subcircuit("test_plate", read_body(CASES / "slotcap_mesh_rc.spice",
                                                                                "test_plate")))


def dc_r(tmp_path, cut=False):
    mesh = Mesh(shorted_far_edge(tmp_path / "dc.gds", cut), "test_plate", ("metal3",), (), SHEETS, {})
    return series_r(tmp_path / "dc", mesh.subcircuit("test_plate"))


# Plates on drawn rectangles

def test_plate_over_ground_is_a_third(tmp_path):
    # 1 pF on 0.176 ohm puts the RC corner near 900 GHz, so at 1 GHz Re(Z) is the distributed
    # RC line's low-frequency value.
    assert rc_r(tmp_path) == pytest.approx(RS * L / (3 * W), rel=0.01)


def test_plate_shorted_at_the_far_edge(tmp_path):
    assert dc_r(tmp_path) == pytest.approx(RS * L / W, rel=1e-4)


@pytest.mark.parametrize("measure", [rc_r, dc_r])
def test_cut_raises_r(tmp_path, measure):
    plain = measure(tmp_path / "plain")
    cut = measure(tmp_path / "cut", cut=True)
    assert cut > 1.1 * plain, (plain, cut)


def test_vias_in_parallel(tmp_path):
    # Four Via3 cuts between a Metal3 plate under PLUS and a Metal4 plate under MINUS, two in one grid cell
    cuts = [(0.05, 0.05), (0.30, 0.05), (1.2, 1.2), (1.6, 0.6)]
    boxes = [(METAL3, (0, 0, 2, 2)), (PIN3, (0, 0, 2, 2)), (METAL4, (0, 0, 2, 2)), (PIN4, (0, 0, 2, 2))]
    boxes += [(VIA3, (x, y, x + 0.19, y + 0.19)) for x, y in cuts]
    gds = draw(tmp_path / "vias.gds", boxes, [(LABEL3, "PLUS", 1, 1), (LABEL4, "MINUS", 1, 1)])
    mesh = Mesh(gds, "test_plate", PLATES, ("via3",), SHEETS, {"via3": analysis.RVIA})
    assert mesh.summary()["via3 cuts"] == 4
    assert series_r(tmp_path / "run", mesh.subcircuit("test_plate")) == pytest.approx(analysis.RVIA / 4, rel=1e-4)


# The 25% limit on the mesh row

@pytest.fixture(scope="module")
def plate_r(tmp_path_factory):
    return rc_r(tmp_path_factory.mktemp("plate_r"))


@pytest.mark.parametrize("ratio,passed", [(1.2501, False), (1.2499, True), (0.7499, False), (0.7501, True)])
def test_mesh_row_at_the_tolerance(plate_r, ratio, passed):
    row = analysis.compare("slotcap R of the plate mesh", {1e9: plate_r}, plate_r / ratio)
    assert row["worst"][2] == pytest.approx(ratio, rel=1e-9)
    assert row["passed"] is passed
    assert analysis.judged(row)


# The drawn slotted capacitor

def slotcap_r(folder, gds, g, cell="lomprim_slotcap", via_r=analysis.RVIA):
    metals, vias = analysis.MESH_METALS[g["plates"]], analysis.MESH_VIAS[g["plates"]]
    mesh = Mesh(gds, cell, metals, vias, SHEETS, {via: via_r for via in vias})
    body = read_body(CASES / "slotcap_plates.spice", "lomprim_slotcap")
    return series_r(folder, mesh.subcircuit(cell, body), cell), mesh.summary()


def test_drawn_slotcap_against_the_estimate(slotcap_gds, tmp_path):
    g = analysis.read_params(PARAMS)["lomprim_slotcap"]
    r, summary = slotcap_r(tmp_path, slotcap_gds, g)
    estimate, _ = analysis.slotcap_r_estimate(g)
    assert summary["via3 cuts"] == summary["via4 cuts"] == 80
    # Two gaps of 33 x 33.5 - 16 x 1 x 31.5 = 601.5 um2
    assert summary["facing area (um2)"] == pytest.approx(2 * 601.5, rel=1e-9)
    assert abs(r / estimate - 1) <= analysis.TOLERANCE, (r, estimate)


def test_drawn_slotcap_via_part(slotcap_gds, tmp_path):
    # Each via column carries half the current, so doubling RVIA adds the estimate's via part, 2 x 9/80 / 4.
    g = analysis.read_params(PARAMS)["lomprim_slotcap"]
    single, _ = slotcap_r(tmp_path / "single", slotcap_gds, g)
    double, _ = slotcap_r(tmp_path / "double", slotcap_gds, g, via_r=2 * analysis.RVIA)
    assert double - single == pytest.approx(2 * analysis.RVIA / 80 / 4, rel=0.05)


def test_two_plates_against_the_estimate(tmp_path):
    run, gds = magic_cell(tmp_path, "slotcap", "plates 2")
    assert run.returncode == 0, run.stderr
    g = dict(analysis.read_params(PARAMS)["lomprim_slotcap"], plates=2)
    r, summary = slotcap_r(tmp_path / "run", gds, g, cell="test_slotcap")
    estimate, _ = analysis.slotcap_r_estimate(g)
    assert "via3 cuts" not in summary
    assert abs(r / estimate - 1) <= analysis.TOLERANCE, (r, estimate)


# Broken inputs

def edited(slotcap_gds, tmp_path, change):
    layout = db.Layout()
    layout.read(str(slotcap_gds))
    change(layout, layout.top_cell())
    path = tmp_path / "edited.gds"
    layout.write(str(path))
    return path


def clear(*layers):
    def change(layout, cell):
        for layer in layers:
            cell.shapes(layout.layer(*layer)).clear()
    return change


@pytest.mark.parametrize("change,words", [
    (clear(VIA4), "metal5 at"),
    (clear(METAL5), "no metal5 in lomprim_slotcap"),
    (clear(LABEL4), "no MINUS pin on metal3, metal4, metal5"),
    (clear(PIN3), "the PLUS label at (-0.3, 16.5) um lies on no metal3 pin shape"),
])
def test_damaged_slotcap_fails(slotcap_gds, tmp_path, change, words):
    g = analysis.read_params(PARAMS)["lomprim_slotcap"]
    with pytest.raises(MeshError) as raised:
        slotcap_r(tmp_path, edited(slotcap_gds, tmp_path, change), g)
    assert words in str(raised.value)


def test_via_off_metal_fails(slotcap_gds, tmp_path):
    def stray(layout, cell):
        cell.shapes(layout.layer(*VIA3)).insert(db.DBox(10.0, 1.2, 10.19, 1.39))
    g = analysis.read_params(PARAMS)["lomprim_slotcap"]
    with pytest.raises(MeshError, match=r"via3 at \(10.095, 1.295\) um lands on no metal3"):
        slotcap_r(tmp_path, edited(slotcap_gds, tmp_path, stray), g)


@pytest.mark.parametrize("name,words", [
    ("none.gds", "no GDS"),
    ("garbled.gds", "unreadable"),
    ("plate.gds", "has no cell lomprim_slotcap"),
])
def test_unusable_gds_fails(tmp_path, name, words):
    over_ground(tmp_path / "plate.gds")
    (tmp_path / "garbled.gds").write_bytes(b"not a stream file\n" * 8)
    with pytest.raises(MeshError, match=words):
        Mesh(tmp_path / name, "lomprim_slotcap", PLATES, (), SHEETS, {})


def test_missing_layer_fails(tmp_path):
    gds = over_ground(tmp_path / "plate.gds")
    with pytest.raises(MeshError, match="no metal5 in test_plate"):
        Mesh(gds, "test_plate", ("metal3", "metal4", "metal5"), ("via3", "via4"), SHEETS, {})


@pytest.mark.parametrize("case,cell,error,words", [
    ("slotcap_mesh_rc.spice", "lomprim_slotcap", NetlistError, "no .subckt lomprim_slotcap"),
    ("no_such_netlist.spice", "test_plate", NetlistError, "netlist not readable"),
    ("slotcap_mesh_garbled.spice", "test_plate", NetlistError, "'five' is not a number"),
    ("slotcap_mesh_cut_line.spice", "test_plate", MeshError, "garbled element in test_plate: C2 PLUS"),
    ("slotcap_mesh_no_plates.spice", "test_plate", MeshError, "no capacitor between PLUS and MINUS"),
    ("slotcap_mesh_port_resistor.spice", "test_plate", MeshError, "already holds the resistor R1"),
])
def test_unusable_netlist_fails(tmp_path, case, cell, error, words):
    mesh = Mesh(over_ground(tmp_path / "plate.gds"), "test_plate", PLATES, (), SHEETS, {})
    with pytest.raises(error) as raised:
        mesh.subcircuit("test_plate", read_body(CASES / case, cell))
    assert words in str(raised.value)


def test_ports_on_one_conductor_fail_with_capacitance(tmp_path):
    mesh = Mesh(shorted_far_edge(tmp_path / "dc.gds"), "test_plate", ("metal3",), (), SHEETS, {})
    with pytest.raises(MeshError, match="one conductor"):
        mesh.subcircuit("test_plate", read_body(CASES / "slotcap_mesh_rc.spice", "test_plate"))
