import subprocess

import pytest

from analyses import device_netlist
from analyses.device_netlist import CELLS, EXTRACTED, DeviceNetlistError, cell_schematics, parse_sizes, resolve, \
    substitute
from generator_runs import ROOT, magic

CASES = ROOT / "tests/cases"
SIZES = {"mn_fingers": 2, "mp_fingers": 2, "mr_fingers": 2, "cn": 50.0}
DEVICE_LINES = ("MMP1[", "MP1[", "MMN1[", "MN1[", "MMP2[", "MP2[", "MMN2[", "MN2[", "MMRA", "MMRB", "CCN1", "CCN2")


def extracted(name="device_netlist_extracted.spice", swapped=()):
    cells = {}
    for cell in CELLS:
        path = CASES / ("device_netlist_extracted_swapped.spice" if cell in swapped else name)
        cells[cell] = (path.read_text(), path)
    return cells


def run(case="device_netlist_lna.spice", sizes=SIZES, cells=None):
    path = CASES / case
    return substitute(path.read_text(), sizes, cells or extracted(), path)


def lna_body(text):
    lines = text.splitlines()
    return lines[:lines.index(".ends") + 1]


def test_every_other_line_kept_in_order():
    original = (CASES / "device_netlist_lna.spice").read_text().splitlines()
    kept, skipping = [], False
    for line in original:
        if line.startswith("+") and skipping:
            continue
        skipping = line.startswith(DEVICE_LINES)
        if not skipping:
            kept.append(line)
    body = [line for line in lna_body(run()) if not line.startswith(("XMN ", "XMP ", "XMR ", "XCN "))]
    assert body == kept


def test_one_instance_per_cell_on_the_schematic_nets():
    body = lna_body(run())
    instances = [line for line in body if line.startswith("X")]
    assert instances == ["XMP DP DN PGATE1 PGATE2 VDD VDD lna_mp",
                         "XMN DP DN INP INN VSS VSS lna_mn",
                         "XCN INP INN DP DN lna_cn",
                         "XMR VDD IBIAS IBIAS MRMID VDD lna_mr"]


def test_extracted_cells_follow_unchanged():
    text = run()
    cells = (CASES / "device_netlist_extracted.spice").read_text().splitlines()[1:]
    appended = [line for line in text.splitlines()[len(lna_body(text)):] if not line.startswith("* lna_")]
    assert appended == cells


def test_missing_device_line_fails():
    with pytest.raises(DeviceNetlistError, match="no MN2 line"):
        run("device_netlist_no_mn2.spice")


def test_garbled_device_line_fails():
    with pytest.raises(DeviceNetlistError, match="MP1\\[1\\]: 4 nodes and a model expected"):
        run("device_netlist_garbled.spice")


def test_device_of_another_length_fails():
    with pytest.raises(DeviceNetlistError, match="MMRB has fingers of w = 1 um and l = 0.2 um"):
        run("device_netlist_long_mrb.spice")


@pytest.mark.parametrize("fingers", [1, 3])
def test_finger_count_one_off_fails(fingers):
    with pytest.raises(DeviceNetlistError, match=f"MN1 has 2 fingers .* where mn_fingers = {fingers}"):
        run(sizes=dict(SIZES, mn_fingers=fingers))


def test_fingers_of_one_device_on_different_nets_fail():
    text = (CASES / "device_netlist_lna.spice").read_text().replace("MMN2[2] DN INN VSS", "MMN2[2] DN INN VSS2")
    with pytest.raises(DeviceNetlistError, match="MN2\\[1\\] joins DN INN VSS VSS, where the other MN2 lines join "
                                                 "DN INN VSS2 VSS"):
        substitute(text, SIZES, extracted())


def test_pair_sources_apart_fail():
    text = (CASES / "device_netlist_lna.spice").read_text().replace(" INN VSS VSS", " INN VSS2 VSS")
    with pytest.raises(DeviceNetlistError, match="MN1 and MN2 sources: VSS and VSS2 differ"):
        substitute(text, SIZES, extracted())


def test_wrong_port_order_fails():
    with pytest.raises(DeviceNetlistError, match="gives lna_mn the ports DA DB GB GA S VSS"):
        run(cells=extracted(swapped=("lna_mn",)))


def test_missing_extracted_cell_fails():
    cells = extracted()
    cells["lna_mr"] = ("* nothing extracted\n", CASES / "empty.spice")
    with pytest.raises(DeviceNetlistError, match="no .subckt lna_mr"):
        run(cells=cells)


def test_netlist_already_substituted_fails():
    once = run()
    with pytest.raises(DeviceNetlistError, match="already holds a .subckt lna_mn"):
        substitute(once, SIZES, extracted())


RESOLVED = {"mn_fingers": 180, "mn_rows": 5, "mp_fingers": 120, "mp_rows": 3, "mr_fingers": 11, "cn": 50.0,
            "cn_units": 4, "cn_w": 2.83, "cn_l": 2.83}


def fake_extract(monkeypatch, status, printed, writes):
    """Drawing skipped, and signoff extract replaced by a run that exits STATUS and writes the cells WRITES."""
    monkeypatch.setattr(device_netlist, "magic_build", lambda cell, sizes, root: None)

    def run(command, cwd, **settings):
        (cwd / EXTRACTED).mkdir(parents=True, exist_ok=True)
        for cell in writes:
            (cwd / EXTRACTED / f"{cell}.spice").write_text(f".subckt {cell}\n.ends\n")
        return subprocess.CompletedProcess(command, status, stdout=printed, stderr="")
    monkeypatch.setattr(device_netlist.subprocess, "run", run)


def test_extraction_that_fails_stops_the_run(tmp_path, monkeypatch):
    fake_extract(monkeypatch, 1, "FAIL  lna_mr: the layout does not match the schematic", ("lna_mn", "lna_mp"))
    with pytest.raises(DeviceNetlistError, match="signoff extract exited 1 without lna_mr lna_cn:\nFAIL  lna_mr"):
        device_netlist.build_and_extract(RESOLVED, tmp_path)


def test_netlist_left_from_an_earlier_run_is_not_taken(tmp_path, monkeypatch):
    (tmp_path / EXTRACTED).mkdir(parents=True)
    (tmp_path / EXTRACTED / "lna_cn.spice").write_text(".subckt lna_cn INP INN OUTP OUTN\n.ends\n")
    fake_extract(monkeypatch, 0, "", ("lna_mn", "lna_mp", "lna_mr"))
    with pytest.raises(DeviceNetlistError, match="exited 0 without lna_cn"):
        device_netlist.build_and_extract(RESOLVED, tmp_path)


def test_missing_line_exits_2_before_any_build(tmp_path, capsys, monkeypatch):
    def build(*arguments):
        raise AssertionError("the cells were built")
    monkeypatch.setattr(device_netlist, "build_and_extract", build)
    out = tmp_path / "dut.spice"
    out.write_text("* left from an earlier run\n")
    status = device_netlist.main(["--schematic", str(CASES / "device_netlist_no_mn2.spice"), "--out", str(out)])
    assert status == 2
    assert "no MN2 line" in capsys.readouterr().err
    assert not out.exists()


def test_sizes_that_cannot_be_folded_exit_2(tmp_path, capsys):
    status = device_netlist.main(["mn_fingers=181", "--out", str(tmp_path / "dut.spice")])
    assert status == 2
    assert "cannot be folded" in capsys.readouterr().err


def test_mirror_schematic_keeps_the_dummies_of_odd_groups():
    sizes = dict(RESOLVED, mr_fingers=11)
    odd = cell_schematics(sizes)["lna_mr"].splitlines()
    even = cell_schematics(dict(sizes, mr_fingers=10))["lna_mr"].splitlines()
    assert "MDB D MID D VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1" in odd
    assert not any(line.startswith("MD") for line in even)


def test_neutralisation_schematic_puts_the_top_plate_first():
    lines = cell_schematics(RESOLVED)["lna_cn"].splitlines()
    assert lines.count("C1 INP OUTN cap_cmim w=2.83u l=2.83u m=1") == 1
    assert sum(line.startswith("C") and " INN OUTP cap_cmim " in line for line in lines) == 4


@pytest.mark.parametrize("fingers, rows", [(150, 3), (140, 4), (180, 5), (118, 2)])
def test_pair_rows_nearest_forty_fingers(fingers, rows):
    assert resolve(parse_sizes([f"mn_fingers={fingers}"]))["mn_rows"] == rows


def test_pair_row_of_61_fingers_fails():
    with pytest.raises(DeviceNetlistError, match="mn_fingers = 122 cannot be folded .* leaves 61 fingers in a row"):
        resolve(parse_sizes(["mn_fingers=122"]))


def test_pair_rows_that_do_not_divide_fail():
    with pytest.raises(DeviceNetlistError, match="mp_rows = 7 does not divide mp_fingers = 120"):
        resolve(parse_sizes(["mp_rows=7"]))


def test_pair_schematic_has_two_devices_and_no_dummy_for_even_rows():
    lines = cell_schematics(RESOLVED)["lna_mn"].splitlines()
    assert lines[2:] == ["MA DA GA S VSS sg13_lv_nmos w=180u l=0.13u ng=180 m=1",
                         "MB DB GB S VSS sg13_lv_nmos w=180u l=0.13u ng=180 m=1", ".ends"]


def test_pair_schematic_keeps_each_row_end_dummy_of_odd_rows():
    lines = cell_schematics(dict(RESOLVED, mp_rows=8))["lna_mp"].splitlines()
    assert sum(line.startswith("MDA") for line in lines) == 8
    assert "MDB8 DB S DB VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1" in lines


def drawn_pair(folder, cell, sizes):
    import klayout.db as db
    gds = folder / f"{cell}.gds"
    run = magic(folder, ROOT / "layout/build.tcl", LOMPRIM_CELL=cell, LOMPRIM_GDS=str(gds), LOMPRIM_SIZES=sizes)
    assert run.returncode == 0 and gds.is_file(), run.stdout + run.stderr
    layout = db.Layout()
    layout.read(str(gds))
    return layout


@pytest.mark.parametrize("cell", ["lna_mn", "lna_mp"])
def test_pair_is_drawn_mirror_symmetric_with_drains_outward(tmp_path, cell):
    import klayout.db as db
    layout = drawn_pair(tmp_path, cell, "mn_fingers 8 mp_fingers 6")
    top = layout.top_cell()
    for index in layout.layer_indexes():
        drawn = top.begin_shapes_rec(index)
        drawn.shape_flags = db.Shapes.SAll & ~db.Shapes.STexts
        shapes = db.Region(drawn)
        assert (shapes ^ shapes.transformed(db.Trans.M90)).is_empty(), layout.get_info(index)

    labels = {shape.text.string: shape.text.position() for shape in top.shapes(layout.layer(30, 25)).each()
              if shape.is_text()}
    assert labels["S"].x == 0
    assert labels["DA"].x < 0 < labels["DB"].x
    spine_x = [shape.bbox().center().x for shape in top.shapes(layout.layer(30, 0)).each()]
    assert labels["DB"].x == max(spine_x)


def test_mirror_dummies_go_into_the_mirror_cell(tmp_path):
    # An odd mirror group leaves two shorted dummies in the schematic, which lna_mr holds.
    original = (CASES / "device_netlist_lna.spice").read_text()
    dummies = ("MMRDA[1] MRMID VDD MRMID VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1\n"
               "MMRDB[1] IBIAS MRMID IBIAS VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1\n")
    text = original.replace("MMRB ", dummies + "MMRB ", 1)
    body = lna_body(substitute(text, SIZES, extracted(), tmp_path / "lna.spice"))
    assert not [line for line in body if "MRD" in line]
    assert body == lna_body(run())


def test_mirror_dummy_of_another_model_fails(tmp_path):
    original = (CASES / "device_netlist_lna.spice").read_text()
    text = original.replace("MMRB ", "MMRDA[1] MRMID VDD MRMID VDD sg13_lv_nmos w=1u l=0.13u ng=1 m=1\nMMRB ", 1)
    with pytest.raises(DeviceNetlistError, match="MMRDA"):
        substitute(text, SIZES, extracted(), tmp_path / "lna.spice")
