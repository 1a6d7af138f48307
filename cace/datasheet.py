"""Runs the LNA's CACE datasheet and writes doc/datasheets/lna.md; runs under build/venv-cace/bin/python"""

import argparse
import csv
import hashlib
import logging
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import yaml
from PIL import Image, ImageDraw

from cace.__version__ import __version__ as CACE_VERSION
from cace.common.spiceunits import spice_unit_convert
from cace.logging import console, deregister_additional_handler, register_additional_handler
from cace.parameter import ParameterManager
from cace.parameter.parameter import ResultType

# The repository root goes last on the path: its folder cace/ must not hide the installed package.
ROOT = Path(__file__).resolve().parent.parent
sys.path.append(str(ROOT))

import generate  # noqa: E402
from analyses import datasheet_compare  # noqa: E402

NAME = generate.NAME
VERSION = "2.13.0"
JOBS = 3
BUILD = Path("build/cace")
EXTRACTED = Path("build/extracted/lna.spice")
GDS = Path("build/gds/lna.gds")
DOC = Path("doc/datasheets")
INPUTS = ["cace", "signoff", "xschem", "analyses/datasheet_compare.py"]

# view: (CACE's netlist source, signoff's name for that netlist)
VIEWS = {"schematic": ("schematic", "schematic"), "extracted": ("rcx", "layout")}


class DatasheetError(Exception):
    pass


def sha256(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def command(argv):
    """What made this run, for the page and its plots."""
    if "MAKELEVEL" in os.environ:
        return "make datasheet"
    return " ".join(["build/venv-cace/bin/python", "cace/datasheet.py"] + argv)


def commit():
    """The commit, marked where the datasheet's own inputs differ from it."""
    described = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=all", "--", *INPUTS], cwd=ROOT,
                             capture_output=True, text=True)
    if described.returncode != 0 or changed.returncode != 0:
        raise DatasheetError(f"git failed: {described.stderr.strip()} {changed.stderr.strip()}")
    return described.stdout.strip() + (" with uncommitted inputs" if changed.stdout.strip() else "")


# Inputs

def check_sources(setup):
    """The datasheet source, its limits first, and every other generated file against the lock and the benches."""
    messages = generate.stale(generate.outputs(setup))
    if messages:
        raise DatasheetError("the datasheet source does not follow the lock and the benches:\n  " + "\n  ".join(messages)
                             + "\n  run python3 cace/generate.py and commit what it writes")


def check_units(setup):
    """CACE must scale each limit by the factor that the templates apply."""
    for row in setup["rows"]:
        unit, factor = generate.limit_unit(row)
        scaled = float(spice_unit_convert((unit, "1")))
        if not abs(scaled - factor) <= 1e-9 * factor:
            raise DatasheetError(f"row {row['name']}: CACE scales {unit} by {scaled:g}, the templates by {factor:g}")


def environment(work):
    if CACE_VERSION != VERSION:
        raise DatasheetError(f"cace {CACE_VERSION} is installed, the datasheet needs {VERSION}: run sh cace/setup.sh")
    kit = os.environ.get("PDK_ROOT", "")
    if not kit or not (Path(kit) / generate.KIT).is_dir():
        raise DatasheetError(f"PDK_ROOT does not hold {generate.KIT}")
    # A fresh HOME, with the folder that xschem needs to write a netlist
    home = work / "home"
    shutil.rmtree(home, ignore_errors=True)
    (home / ".xschem").mkdir(parents=True)
    os.environ.update(HOME=str(ROOT / home), PDK=generate.KIT, OMP_NUM_THREADS="1")
    # The Makefile's symbol path would give xschem the LNA's own symbol in place of CACE's primitive copy.
    os.environ.pop("XSCHEM_USER_LIBRARY_PATH", None)


def copy_extraction():
    """signoff's extraction as CACE's rcx and layout netlists, newer than the layout that CACE checks them by."""
    for path in (EXTRACTED, GDS):
        if not (ROOT / path).is_file():
            raise DatasheetError(f"{path} is missing: run signoff extract signoff/lna.toml lna")
    source = yaml.safe_load((ROOT / generate.DATASHEET).read_text())["paths"]
    layout = ROOT / source["layout"] / f"{NAME}.gds"
    layout.parent.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(ROOT / GDS, layout)
    stamp = layout.stat().st_mtime + 1
    copies = [ROOT / source["netlist"] / folder / f"{NAME}.spice" for folder in ("rcx", "layout")]
    for copy in copies:
        copy.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(ROOT / EXTRACTED if copy == copies[0] else copies[0], copy)
        os.utime(copy, (stamp, stamp))
    return sha256(copies[0]), copies


def check_copies(copies, digest):
    for copy in copies:
        if sha256(copy) != digest:
            raise DatasheetError(f"{copy} is no longer signoff's extraction: CACE extracted the layout itself")


# CACE

def stop_on_failure(manager):
    """An end callback that cancels the queued parameters once one has not passed."""
    def ended(param):
        thread = next((thread for thread in manager.running_threads if thread.param is param), None)
        if thread is not None and thread.result_type not in (ResultType.SUCCESS, ResultType.SKIPPED):
            manager.cancel_queued_parameters(True)
    return ended


def run_cace(view, parameters, work, narrow):
    """(run folder, results, result types) of one CACE run."""
    source, _ = VIEWS[view]
    manager = ParameterManager(run_path=str(ROOT / work / view / "runs"), max_jobs=JOBS)
    if manager.load_datasheet(str(ROOT / generate.DATASHEET)):
        raise DatasheetError(f"CACE could not read {generate.DATASHEET}")
    if narrow:
        manager.datasheet["default_conditions"]["corner"]["enumerate"] = [narrow]
    for option, value in (("force", False), ("noplot", False), ("sequential", False), ("netlist_source", source),
                          ("parallel_parameters", 1)):
        manager.set_runtime_options(option, value)

    log = Path(manager.run_dir) / "flow.log"
    handler = logging.FileHandler(log, mode="a")
    handler.setLevel("VERBOSE")
    register_additional_handler(handler)
    try:
        for name in parameters:
            manager.queue_parameter(name, end_cb=stop_on_failure(manager))
        if manager.run_parameters_async():
            raise DatasheetError(f"CACE could not start the {view} run; see {os.path.relpath(log, ROOT)}")
        manager.join_parameters()
        with open(Path(manager.run_dir) / "summary.md", "w") as summary:
            summary.write(manager.summarize_datasheet())
    finally:
        deregister_additional_handler(handler)
    return Path(manager.run_dir), manager.get_results(), manager.get_result_types()


def check_results(view, parameters, kinds, run, setup):
    failed = []
    for name in parameters:
        kind = kinds.get(name)
        skipped = kind == ResultType.SKIPPED and view == "schematic" and name in layout_rows(setup)
        if kind is None or kind == ResultType.CANCELED:
            failed.append(f"{name}: not run, cancelled after the first failure")
        elif kind != ResultType.SUCCESS and not skipped:
            failed.append(f"{name}: {kind}")
    if failed:
        raise DatasheetError(f"the {view} CACE run failed; see {os.path.relpath(run, ROOT)}/flow.log and summary.md:\n  "
                             + "\n  ".join(failed))


def layout_rows(setup):
    return {row["name"] for row in setup["rows"] if generate.figure_of(row, setup["benches"])[0] is None}


def template_of(name, setup):
    """The template of a row's or a plot's parameter."""
    bench = next((bench for bench, parameter in generate.CURVE_PARAMETERS.items() if parameter == name), None)
    if bench is None:
        bench = next(row for row in setup["rows"] if row["name"] == name)["figure"].split(".")[0]
    return generate.bench_source(setup["benches"][bench]).name


def run_folders(run, name):
    return sorted(path.parent for path in (run / "parameters" / name).rglob("conditions.yaml"))


def check_decks(run, name, template, dut):
    """Each simulated deck was netlisted from its template and includes the DUT netlist expected."""
    folders = run_folders(run, name)
    if not folders:
        raise DatasheetError(f"{name}: CACE left no run folder")
    for folder in folders:
        deck = folder / f"{Path(template).stem}.spice"
        where = os.path.relpath(folder, ROOT)
        if not deck.is_file():
            raise DatasheetError(f"{name}: xschem wrote no netlist of template {template} in {where} "
                                 f"(see xschem_stderr.out there)")
        text = deck.read_text()
        missing = re.findall(r"^\*\s*(\S+) - +(\S+) +IS MISSING", text, re.M)
        if missing:
            parts = ", ".join(f"{instance} ({symbol})" for instance, symbol in missing)
            raise DatasheetError(f"{name}: xschem found no symbol for {parts} of template {template} in {where}")
        if re.search(r"^\.end\s*$", text, re.M) is None:
            raise DatasheetError(f"{name}: the netlist of template {template} in {where} has no .end")
        if "CACE{" in text or "CACE\\{" in text:
            raise DatasheetError(f"{name}: a CACE token is left in the netlist of {template} in {where}")
        included = re.findall(r"^\.include (\S+)$", text, re.M)
        if Path(dut).resolve() not in [Path(path).resolve() for path in included]:
            raise DatasheetError(f"{name}: the deck in {where} does not include {dut}")


def check_schematic(netlist):
    text = Path(netlist).read_text()
    ports = " ".join(name for name, _ in generate.pins())
    if not re.search(rf"^\.subckt {NAME} {ports}\s*$", text, re.M):
        raise DatasheetError(f"{netlist} has no .subckt {NAME} {ports}")


# Figures

def place(row, conditions):
    where = conditions["corner"]
    for key, number in row.get("at", {}).items():
        where += f" {key}={generate.value(number)}"
    if row.get("samples"):
        where += f" sample {conditions['seed']}"
    return where


def signoff_figure(row, where, netlist):
    """A figure of signoff's last run, for a row whose figure CACE measures otherwise."""
    figures = datasheet_compare.read_figures(ROOT / datasheet_compare.VALUES)
    if (row, where, netlist) not in figures:
        raise DatasheetError(f"{datasheet_compare.VALUES} has no {row} at '{where}': run signoff run {generate.CONFIG}")
    return figures[(row, where, netlist)]


def collect(view, run, results, setup, parameters, drawn):
    """[(row, where, value, unit, netlist, source)] in the lock's units. CACE's magic_area leaves out the
    prBoundary layer that bounds the LNA, so the area rows take signoff's figure; DRAWN keeps Magic's."""
    figures = generate.bench_figures(setup)
    _, netlist = VIEWS[view]
    lines = []
    for row in setup["rows"]:
        if row["name"] not in parameters:
            continue
        bench, figure = generate.figure_of(row, setup["benches"])
        _, factor = generate.limit_unit(row)
        if bench is None:
            if view == "schematic":
                continue
            area = results[row["name"]]["area"].values
            if len(area) != 1:
                raise DatasheetError(f"{row['name']}: CACE gave {len(area)} areas")
            drawn[row["name"]] = area[0] / factor
            where = f"the bounding box of {NAME}"
            value, unit = signoff_figure(row["name"], where, netlist)
            lines.append((row["name"], where, value, unit, netlist, "signoff run"))
            continue
        template = generate.bench_source(setup["benches"][bench]).name
        column = figures[bench].index(figure)
        for folder in run_folders(run, row["name"]):
            conditions = yaml.safe_load((folder / "conditions.yaml").read_text())
            data = folder / f"{Path(template).stem}_{conditions['N']}.data"
            try:
                words = data.read_text().split()
                value = float(words[column]) / factor
            except (OSError, IndexError, ValueError) as error:
                raise DatasheetError(f"{row['name']}: no figure in {os.path.relpath(data, ROOT)}: {error}") from None
            lines.append((row["name"], place(row, conditions), value, row.get("unit", ""), netlist, f"CACE {template}"))
    return lines


def check_noise_curve(run, lines, setup):
    """The plot's noise figure at 1 GHz against the row's, which the bench measures by itself."""
    name = generate.CURVE_PARAMETERS["noise"]
    row = next(row["name"] for row in setup["rows"] if row["figure"].startswith("noise.") and not row.get("samples"))
    rows = {where: value for found, where, value, *_ in lines if found == row}
    stem = Path(template_of(name, setup)).stem
    for folder in run_folders(run, name):
        conditions = yaml.safe_load((folder / "conditions.yaml").read_text())
        points = [line.split() for line in (folder / f"{stem}_{conditions['N']}.curves").read_text().splitlines()]
        at = [float(value) for frequency, value in points if abs(float(frequency) / 1e9 - 1) < 1e-6]
        expected = rows.get(conditions["corner"])
        if len(at) != 1 or expected is None or abs(at[0] - expected) > 0.01:
            raise DatasheetError(f"{name}: the curve at 1 GHz at {conditions['corner']} reads {at}, the row {expected}")


def write_figures(path, lines):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(["row", "where", "value", "unit", "netlist", "source"])
        for row, where, value, unit, netlist, source in lines:
            writer.writerow([row, where, f"{value:.6g}", unit, netlist, source])


# Plots

def plots(view, run, target, stamp):
    """Copies CACE's plots of a run, each stamped with the commit and command."""
    copied = []
    for png in sorted((run / "parameters").glob("*/*.png")):
        destination = target / f"{view}_{png.name}"
        image = Image.open(png).convert("RGB")
        band = Image.new("RGB", (image.width, image.height + 24), "white")
        band.paste(image, (0, 0))
        ImageDraw.Draw(band).text((6, image.height + 6), stamp, fill="black")
        band.save(destination)
        copied.append(destination)
    return copied


# Document

def table(head, rows):
    lines = ["| " + " | ".join(head) + " |", "|" + "|".join("---" for _ in head) + "|"]
    return "\n".join(lines + ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows])


def limit_text(row):
    if "min" in row:
        return f"at least {generate.value(row['min'])}"
    return f"at most {generate.value(row['max'])}"


def met(row, value):
    return value >= row["min"] if "min" in row else value <= row["max"]


def worst_of(row, figures):
    pick = min if "min" in row else max
    return pick(figures, key=lambda figure: figure[1])


def document(setup, figures, compared, stamp, images, digest, drawn):
    by_view = {view: [line for line in figures if line[4] == VIEWS[view][1]] for view in VIEWS}
    text = [f"# {NAME.upper()} datasheet", "",
            f"Generated by `{stamp['command']}` with CACE {VERSION} from `{generate.DATASHEET}` on commit "
            f"{stamp['commit']}. Edit {' and '.join(f'`{path}`' for path in setup['files'])} or the benches, not this file. CACE simulates "
            f"every row on two views of the LNA at the corners of `{generate.CONFIG}`. DRC and LVS are signoff's "
            "and are not rows of this datasheet.", "", "## Pins", ""]
    text.append(table(["Pin", "Direction", "Description"],
                      [(name, direction, generate.PINS[name][1]) for name, direction in generate.pins()]))
    text += ["", "## Conditions", "",
             "Each corner is one section of `cace/corners.lib`, which loads the kit's model sections as signoff's "
             "runs do. The rows with samples use the kit's mismatch sections with ngspice seeds 1 to N, the seeds "
             "of signoff's samples; every other run uses seed 1.", ""]
    text.append(table(["Corner", "Process", "VDD (V)", "Temp (C)", "Resistors", "Capacitors", "IBIAS (uA)"],
                      [(corner["name"], corner["process"], generate.value(corner["vdd"]), generate.value(corner["temp"]),
                        corner.get("res", "typ"), corner.get("cap", "typ"),
                        f"{corner.get('params', {}).get('ibias', 0) * 1e6:g}") for corner in setup["corners"]]))
    text += ["", "## Views", ""]
    text.append(table(["View", "Netlist simulated", "Made by"], [
        ("schematic", f"CACE's xschem netlist of `xschem/{NAME}.sch`", "CACE, at the start of its run"),
        ("extracted", f"`{EXTRACTED}`, sha256 {digest[:12]}", f"`signoff extract {generate.CONFIG} {NAME}`, copied in "
                      "unchanged; every run checks that CACE simulated this file and extracted nothing")]))

    areas = ", ".join(f"{name} {value:.1f} um2" for name, value in drawn.items())
    text += ["", "## Specification", "",
             "Worst is the worst figure over every corner and sample of the row, with its place. The source of a "
             "figure is CACE with the template named, or signoff's last run. CACE's magic_area measures the drawn "
             f"layers of the extracted view ({areas}), but Magic does not read the prBoundary layer (189/4) that "
             "bounds the LNA, so the area row takes signoff's bounding box.", ""]
    rows = []
    for row in setup["rows"]:
        cells = [row["name"], limit_text(row), row.get("unit", "")]
        sources = sorted({line[5] for line in figures if line[0] == row["name"]})
        cells.append(", ".join(sources) or "none")
        for view in VIEWS:
            found = [(line[1], line[2]) for line in by_view[view] if line[0] == row["name"]]
            if found:
                where, value = worst_of(row, found)
                verdict = "met" if met(row, value) else "NOT MET"
                cells.append(f"{value:.4g} at {where}, {verdict}{' (stretch)' if row.get('stretch') else ''}")
            else:
                cells.append("not a figure of this view" if view == "schematic" else "none")
        rows.append(cells)
    text.append(table(["Row", "Limit", "Unit", "Source", "Schematic, worst", "Extracted, worst"], rows))

    for view in VIEWS:
        rows = []
        for corner in setup["corners"]:
            cells = [corner["name"]]
            for row in setup["rows"]:
                if row.get("samples") or generate.figure_of(row, setup["benches"])[0] is None:
                    continue
                value = [line[2] for line in by_view[view] if line[0] == row["name"]
                         and line[1].split()[0] == corner["name"]]
                cells.append(f"{value[0]:.4g}" if value else "")
            rows.append(cells)
        head = ["Corner"] + [f"{row['name']} ({row.get('unit') or '1'})" for row in setup["rows"]
                             if not row.get("samples") and generate.figure_of(row, setup["benches"])[0] is not None]
        text += ["", f"## Figures by corner, {view}", "", table(head, rows)]

    rows = []
    for row in setup["rows"]:
        if not row.get("samples"):
            continue
        for view in VIEWS:
            values = [line[2] for line in by_view[view] if line[0] == row["name"]]
            corner = ", ".join(sorted({line[1].split()[0] for line in by_view[view] if line[0] == row["name"]}))
            rows.append((row["name"], view, corner, len(values), f"{min(values):.4g}", f"{max(values):.4g}",
                         row.get("unit", "")))
    text += ["", "## Mismatch rows", "", table(["Row", "View", "Corner", "Samples", "Least", "Greatest", "Unit"], rows)]

    lines, misses = compared
    text += ["", "## Held to signoff at tt", "",
             f"`analyses/datasheet_compare.py` holds every extracted figure at tt to signoff's figure for the same "
             f"row in `{datasheet_compare.VALUES}`: rows in dB or dBm within "
             f"{datasheet_compare.DECIBEL_TOLERANCE:g} dB, all others within "
             f"{datasheet_compare.RELATIVE_TOLERANCE:.0%} of signoff's figure. A mismatch row compares the worst "
             f"sample of each side. {len(lines) - misses} of {len(lines)} figures lie within their tolerance.", ""]
    sources = {line[0]: line[5] for line in by_view["extracted"]}
    text.append(table(["Row", "Where", "Unit", "Datasheet", "Source", "signoff", "Difference", "Tolerance", "Verdict"],
                      [(name, where, unit, f"{ours:.6g}", sources.get(name, ""), f"{theirs:.6g}", f"{difference:+.3g}",
                        rule, verdict) for name, where, unit, ours, theirs, difference, rule, verdict in lines]))

    text += ["", "## Plots", "",
             "CACE drew every plot; each names the commit and command that made it in its lowest line. Curves carry "
             "one line per corner. The histograms are CACE's raw values, in A for the supply current."]
    for image in images:
        text += ["", f"![{image.stem}]({NAME}/{image.name})", "",
                 f"`{image.stem}`, commit {stamp['commit']}, `{stamp['command']}`."]
    return "\n".join(text) + "\n"


def publish(staged, images):
    """Moves the staged datasheet and its plots into doc/, the page last."""
    target = ROOT / DOC / NAME
    fresh = ROOT / DOC / f"{NAME}.new"
    old = ROOT / DOC / f"{NAME}.old"
    shutil.rmtree(fresh, ignore_errors=True)
    shutil.rmtree(old, ignore_errors=True)
    shutil.copytree(images, fresh)
    if target.exists():
        target.rename(old)
    fresh.rename(target)
    shutil.rmtree(old, ignore_errors=True)
    os.replace(staged, ROOT / DOC / f"{NAME}.md")


# Modes

def run_mode(setup, work, views, narrow, cheap):
    rows = datasheet_compare.expected_rows(generate.CONFIG, narrow, cheap) if narrow else setup["rows"]
    parameters = [row["name"] for row in rows if row["figure"].split(".")[0] not in datasheet_compare.TWO_TONE]
    if not cheap:
        parameters += list(generate.CURVE_PARAMETERS.values())
    # The two-tone runs take minutes each, so they go last.
    parameters += [row["name"] for row in rows if row["figure"].split(".")[0] in datasheet_compare.TWO_TONE]
    digest, copies = copy_extraction()
    figures, runs, drawn = [], {}, {}
    for view in views:
        began = time.monotonic()
        print(f"cace     {view}: {len(parameters)} parameters, -j {JOBS}", flush=True)
        run, results, kinds = run_cace(view, parameters, work, narrow)
        source, _ = VIEWS[view]
        dut = ROOT / yaml.safe_load((ROOT / generate.DATASHEET).read_text())["paths"]["netlist"] / source / f"{NAME}.spice"
        if view == "extracted":
            check_copies(copies, digest)
        # The decks first: a template that xschem could not netlist fails its parameter too.
        for name in parameters:
            if name not in layout_rows(setup) and (kinds.get(name) == ResultType.SUCCESS or run_folders(run, name)):
                check_decks(run, name, template_of(name, setup), dut)
        check_results(view, parameters, kinds, run, setup)
        if view == "schematic":
            check_schematic(dut)
        lines = collect(view, run, results, setup, parameters, drawn)
        if not cheap:
            check_noise_curve(run, lines, setup)
        figures += lines
        runs[view] = run
        print(f"cace     {view}: done in {time.monotonic() - began:.0f} s, {os.path.relpath(run, ROOT)}", flush=True)
    write_figures(ROOT / work / "figures.csv", figures)
    return figures, runs, digest, drawn


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--check", action="store_true",
                        help="CI: the extracted view at tt without the mismatch and two-tone rows, figures only")
    args = parser.parse_args(argv)
    work = BUILD / ("check" if args.check else "datasheet")
    log = ROOT / work / "cace.log"
    try:
        os.chdir(ROOT)
        shutil.rmtree(ROOT / work, ignore_errors=True)
        (ROOT / work).mkdir(parents=True)
        setup = generate.configuration()
        check_sources(setup)
        check_units(setup)
        environment(work)
        console.file = open(log, "w")
        if args.check:
            figures, *_ = run_mode(setup, work, ["extracted"], datasheet_compare.TYPICAL, True)
            print(f"cace     wrote {work}/figures.csv ({len(figures)} figures)")
            return 0

        figures, runs, digest, drawn = run_mode(setup, work, list(VIEWS), None, False)
        rows = datasheet_compare.expected_rows(generate.CONFIG, datasheet_compare.TYPICAL)
        compared = datasheet_compare.compare(
            datasheet_compare.read_figures(ROOT / work / "figures.csv"),
            datasheet_compare.read_figures(ROOT / datasheet_compare.VALUES), rows)
        print(datasheet_compare.table(compared[0]))
        if compared[1]:
            raise DatasheetError(f"{compared[1]} figures at tt differ from signoff's beyond their tolerance")
        stamp = {"commit": commit(), "command": command(sys.argv[1:] if argv is None else argv)}
        images = ROOT / work / "page" / NAME
        images.mkdir(parents=True)
        copied = []
        for view, run in runs.items():
            copied += plots(view, run, images, f"{NAME}, {view} view, commit {stamp['commit']}, {stamp['command']}")
        staged = ROOT / work / "page" / f"{NAME}.md"
        staged.write_text(document(setup, figures, compared, stamp, copied, digest, drawn))
        (ROOT / DOC).mkdir(parents=True, exist_ok=True)
        publish(staged, images)
        print(f"cace     wrote {DOC}/{NAME}.md and {len(copied)} plots")
        return 0
    except (DatasheetError, generate.SourceError, datasheet_compare.CompareError) as error:
        print(f"cace/datasheet.py: {error}", file=sys.stderr)
        where = f"; CACE's output is in {os.path.relpath(log, ROOT)}" if log.exists() else ""
        print(f"cace/datasheet.py: nothing written to {DOC}{where}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
