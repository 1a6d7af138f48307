"""The CACE datasheet source, corner library and templates of cace/generate.py, and the checks of cace/datasheet.py"""

import importlib.util
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
VENV_PYTHON = ROOT / "build/venv-cace/bin/python"
KIT = "ihp-sg13g2"

# Loaded from its path: a package named cace would be the installed CACE.
_spec = importlib.util.spec_from_file_location("cace_generate", ROOT / "cace/generate.py")
generate = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(generate)


@pytest.fixture(scope="module")
def setup():
    return generate.configuration()


@pytest.fixture(scope="module")
def files(setup):
    return generate.outputs(setup)


def test_generated_files_are_fresh(files):
    assert generate.stale(files) == []


def test_every_row_is_a_parameter_with_the_lock_limit(setup, files):
    found = generate.blocks(files[generate.DATASHEET])
    for row in setup["rows"]:
        lines = found[row["name"]]
        for key, entry in (("min", "minimum"), ("max", "maximum")):
            limits = [line for line in lines if f".{entry}.value: " in line]
            if key in row:
                assert limits == [f"spec.{limits[0].split('.')[1]}.{entry}.value: {generate.value(row[key])}"]
            else:
                assert limits == []
        assert any(line.endswith(".fail: false") for line in lines) == bool(row.get("stretch"))
    assert set(found) - {""} == {row["name"] for row in setup["rows"]} | set(generate.CURVE_PARAMETERS.values())


@pytest.mark.parametrize("old, new, message", [
    ("          value: 15\n", "          value: 14\n",
     "parameter gain has spec.gain_db.minimum.value: 14, the lock and the benches give spec.gain_db.minimum.value: 15"),
    ('        unit: "mA"\n', '        unit: "A"\n', 'parameter supply_current has spec.idd_ma.unit: "A"'),
    ("        minimum:\n          value: 2\n", "        maximum:\n          value: 2\n",
     "parameter bandwidth has spec.bw_ghz.maximum.value: 2, the lock and the benches give spec.bw_ghz.minimum.value: 2"),
])
def test_changed_limit_is_named(files, old, new, message):
    fresh = files[generate.DATASHEET]
    assert old in fresh
    messages = generate.differences(fresh.replace(old, new, 1), fresh)
    assert len(messages) == 1 and message in messages[0]


def test_missing_and_extra_parameters_are_named(files):
    fresh = files[generate.DATASHEET]
    start = fresh.index("  iip3:\n")
    end = fresh.index("\n\n", start) + 2
    messages = generate.differences(fresh[:start] + fresh[end:], fresh)
    assert messages == [f"{generate.DATASHEET}: parameter iip3 is missing"]
    extra = fresh + "\n  spare:\n    display: \"spare\"\n"
    assert generate.differences(extra, fresh) == [f"{generate.DATASHEET}: parameter spare is no row of signoff/lna.toml"]


def test_stale_template_is_named(files, tmp_path, monkeypatch):
    path = generate.TEMPLATES / "tb_dc.sch"
    monkeypatch.setattr(generate, "ROOT", tmp_path)
    for name, text in files.items():
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / name).write_text(text)
    (tmp_path / path).write_text(files[path].replace("print idd_ma", "print idd_ma*2"))
    assert generate.stale(files) == [f"{path} differs from what signoff/lna.toml and the benches give now"]
    (tmp_path / path).unlink()
    assert generate.stale(files) == [f"{path} is missing"]


def corner_sections(text):
    sections, name = {}, None
    for line in text.splitlines():
        if line.startswith(".lib ") and len(line.split()) == 2:
            name = line.split()[1]
            sections[name] = []
        elif line.startswith(".endl"):
            name = None
        elif name:
            sections[name].append(line)
    return sections


def test_corner_sections_follow_the_configuration(setup, files):
    sections = corner_sections(files[generate.CORNERS])
    assert set(sections) == {f"{corner['name']}_{variation}" for corner in setup["corners"]
                             for variation in ("nominal", "mismatch")}
    assert sections["slow_hot_fast_passives_nominal"] == [
        ".lib cornerMOSlv.lib mos_ss", ".lib cornerMOShv.lib mos_ss", ".lib cornerRES.lib res_bcs",
        ".lib cornerCAP.lib cap_bcs", ".lib cornerHBT.lib hbt_typ", ".lib cornerDIO.lib dio_ss",
        ".include sg13g2_bondpad.lib", ".temp 85", ".param vdd=1.14", ".param ibias=0.00011"]
    assert sections["tt_mismatch"][:6] == [
        ".lib cornerMOSlv.lib mos_tt_mismatch", ".lib cornerMOShv.lib mos_tt_mismatch",
        ".lib cornerRES.lib res_typ_mismatch", ".lib cornerCAP.lib cap_typ_mismatch",
        ".lib cornerHBT.lib hbt_typ_mismatch", ".lib cornerDIO.lib dio_tt"]


@pytest.mark.parametrize("config, message", [
    ("tests/cases/cace_nokit.toml", "is for the kit nokit, not ihp-sg13g2"),
    ("tests/cases/cace_unit_volts.toml", "row output_level: unit 'V' has no CACE unit here"),
    ("tests/cases/cace_no_figure.toml", "xschem/tb_ac.sch: no meas or let defines gain_xx"),
    ("tests/cases/cace_no_bench.toml", "figure nobench.gain_db names no bench"),
    ("tests/cases/cace_two_at.toml", "rows of bench dc differ in their at"),
    ("tests/cases/cace_no_typical.toml", "has no corner tt"),
    ("tests/cases/none.toml", "not readable"),
])
def test_generator_refuses(config, message):
    with pytest.raises(generate.SourceError, match=re.escape(message)):
        generate.outputs(generate.configuration(config))


def control_lines(bench):
    """The bench's control code, unescaped as xschem writes it."""
    lines, first, end = generate.control_block((ROOT / "xschem" / bench).read_text(), bench)
    return [line.replace("\\{", "{").replace("\\}", "}").replace('\\"', '"') for line in lines[first:end] if line.strip()]


def netlisted(template, folder, values):
    """The deck that xschem writes from TEMPLATE after CACE's substitution, with CACE's arguments."""
    text = (ROOT / generate.TEMPLATES / template).read_text()
    text = re.sub(r"CACE\\\{([^\\\}]+)\\\}", lambda match: values[match.group(1)], text.replace("\n+", " "))
    (folder / template).write_text(text)
    symbol = (ROOT / "xschem" / f"{generate.NAME}.sym").read_text()
    primitive = folder / f"{generate.NAME}.sym"
    primitive.write_text(symbol.replace("type=subcircuit", "type=primitive"))
    (folder / "home/.xschem").mkdir(parents=True)
    env = {key: value for key, value in os.environ.items() if key != "XSCHEM_USER_LIBRARY_PATH"}
    env.update(HOME=str(folder / "home"), PDK=KIT)
    rcfile = Path(os.environ["PDK_ROOT"]) / KIT / "libs.tech/xschem/xschemrc"
    tcl = f"append XSCHEM_LIBRARY_PATH :{primitive} ; append XSCHEM_LIBRARY_PATH :{ROOT / generate.TEMPLATES}"
    deck = folder / f"{Path(template).stem}.spice"
    subprocess.run(["xschem", "-n", "-s", "-r", "-x", "-q", "--tcl", tcl, "--rcfile", str(rcfile), "-o", str(folder),
                    "-N", deck.name, str(folder / template)], cwd=folder, env=env, capture_output=True, timeout=120)
    assert deck.is_file(), f"xschem wrote no netlist of {template}"
    return deck.read_text()


@pytest.mark.parametrize("template", sorted(path.name for path in (ROOT / "cace/templates").glob("*.sch")))
def test_template_netlists_as_cace_does_it(template, tmp_path, setup):
    assert shutil.which("xschem") and os.environ.get("PDK_ROOT"), "xschem and PDK_ROOT are needed"
    dut = tmp_path / "lna.spice"
    values = {"root": str(ROOT), "corner": "tt", "variation": "nominal", "seed": "1", "vdd": "1.2",
              "DUT_path": str(dut), "simpath": str(tmp_path), "filename": Path(template).stem, "N": "0"}
    deck = netlisted(template, tmp_path, values)
    lines = [line.strip() for line in deck.splitlines()]

    assert f".lib {ROOT}/cace/corners.lib tt_nominal" in lines
    assert f".include {dut}" in lines
    assert "xdut inp inn outp outn ibias vdd GND lna" in lines
    assert not any(line.lower().startswith(".subckt lna ") for line in lines)
    assert not any("IS MISSING" in line or "CACE{" in line or "CACE\\{" in line for line in lines)
    assert lines[-1] == ".end"
    for part in re.findall(r"/xschem/(bench_\w+)\.sym", (ROOT / generate.TEMPLATES / template).read_text()):
        assert any(line.startswith(f".subckt {part} ") for line in lines), f"no subcircuit {part}"

    # The bench's own measurement, line by line and in its order
    position = 0
    for line in control_lines(template):
        assert line.strip() in lines[position:], f"{template}: '{line}' is not in the deck after line {position}"
        position = lines.index(line.strip(), position) + 1
    assert any(line.startswith("echo ") and line.endswith(f"> {tmp_path}/{Path(template).stem}_0.data")
               for line in lines)


def venv(code):
    """Runs CODE in CACE's environment with cace/datasheet.py imported as datasheet."""
    assert VENV_PYTHON.is_file(), "CACE's environment is missing: run sh cace/setup.sh"
    script = "import sys; sys.path.insert(0, 'cace'); import datasheet\n" + code
    return subprocess.run([str(VENV_PYTHON), "-c", script], cwd=ROOT, capture_output=True, text=True, timeout=120)


def run_folder(tmp_path, include):
    folder = tmp_path / "parameters/gain/run_0"
    folder.mkdir(parents=True)
    (folder / "conditions.yaml").write_text("N: '0'\ncorner: tt\n")
    (folder / "tb_ac.spice").write_text(f"* deck\n.include {include}\nxdut inp inn outp outn ibias vdd GND lna\n.end\n")
    return folder


@pytest.mark.parametrize("include, message", [
    ("DUT", None),
    ("OTHER", "does not include"),
])
def test_deck_check_wants_the_dut(tmp_path, include, message):
    dut = tmp_path / "lna.spice"
    run_folder(tmp_path, tmp_path / "other.spice" if include == "OTHER" else dut)
    result = venv(f"datasheet.check_decks(datasheet.Path({str(tmp_path)!r}), 'gain', 'tb_ac.sch', {str(dut)!r})")
    if message:
        assert result.returncode != 0 and message in result.stderr
    else:
        assert result.returncode == 0, result.stderr


def test_deck_check_names_a_missing_symbol(tmp_path):
    folder = run_folder(tmp_path, tmp_path / "lna.spice")
    deck = folder / "tb_ac.spice"
    deck.write_text("*  xload -  bench_lost  IS MISSING !!!!\n" + deck.read_text())
    result = venv(f"datasheet.check_decks(datasheet.Path({str(tmp_path)!r}), 'gain', 'tb_ac.sch', "
                  f"{str(tmp_path / 'lna.spice')!r})")
    assert result.returncode != 0 and "xschem found no symbol for xload (bench_lost)" in result.stderr


def test_deck_check_wants_a_netlist(tmp_path):
    folder = run_folder(tmp_path, tmp_path / "lna.spice")
    (folder / "tb_ac.spice").unlink()
    result = venv(f"datasheet.check_decks(datasheet.Path({str(tmp_path)!r}), 'gain', 'tb_ac.sch', 'lna.spice')")
    assert result.returncode != 0 and "xschem wrote no netlist of template tb_ac.sch" in result.stderr


def test_extraction_check_wants_signoff_netlist(tmp_path):
    copy = tmp_path / "lna.spice"
    copy.write_text("* lna, extracted by Magic\n")
    digest = __import__("hashlib").sha256(copy.read_bytes()).hexdigest()
    assert venv(f"datasheet.check_copies([datasheet.Path({str(copy)!r})], {digest!r})").returncode == 0
    copy.write_text("* NGSPICE file created from lna.ext\n")
    result = venv(f"datasheet.check_copies([datasheet.Path({str(copy)!r})], {digest!r})")
    assert result.returncode != 0 and "CACE extracted the layout itself" in result.stderr
