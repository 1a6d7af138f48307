#!/usr/bin/env python3
"""The kit's antenna rules on each layout: python3 -m checks.antenna CELL.gds [CELL.gds ...]"""

import argparse
import os
import re
import shutil
import signal
import subprocess
import sys
import time
import xml.etree.ElementTree as ET
from pathlib import Path

import klayout.db as db

from lomprim.layout_nets import CONDUCTORS, CannotCheck, cells_verdict, guarded, read_cell

RUN_DRC = "ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py"

# Violations accepted for now, by cell and rule: the number accepted and the reason
LISTED = {}

# The categories that the kit's rule_decks/antenna.drc writes, whether or not they hold a marker
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
VIAS = ("Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2")
RULES = ("Ant.a", "Ant.c", *(f"Ant.{rule}_{metal}" for metal in METALS for rule in "be"),
         *(f"Ant.{rule}_{via}" for via in VIAS for rule in "df"), "Ant.g", "Ant.h", "Ant.i")

# run_drc.py logs this once KLayout has run the deck and exited with 0.
COMPLETED = "Completed running Antenna checks."

# KLayout's DRC has no step count to bound, so a run is limited by its processor time, which
# other jobs on the machine do not eat into. The LNA takes about 4 s. The wall clock only
# catches a run that waits instead of computing.
PROCESSOR_SECONDS = 300
WALL_MARGIN = 10

# run_drc.py starts KLayout through a shell, which reports a kill as 128 plus the signal.
KILLED = re.compile(rf"exit status ({128 + signal.SIGKILL}|{128 + signal.SIGXCPU})\b")

PLACES = 10


def tools():
    """The Python and run_drc.py to run the kit's deck with; CannotCheck where one is missing."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CannotCheck("PDK_ROOT is not set")
    run_drc = Path(root) / RUN_DRC
    if not run_drc.is_file():
        raise CannotCheck(f"no run_drc.py at $PDK_ROOT/{RUN_DRC}")
    for tool in ("klayout", "prlimit"):
        if shutil.which(tool) is None:
            raise CannotCheck(f"no {tool} on PATH")
    python = os.environ.get("PYTHON_EXE") or sys.executable
    if shutil.which(python) is None:
        raise CannotCheck(f"no Python at {python}")
    return python, run_drc


def run_deck(gds, cell, folder, seconds, python, run_drc):
    """One run of the antenna deck on the cell in an emptied FOLDER; its exit code and output."""
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    command = ["prlimit", f"--cpu={seconds}", python, str(run_drc), f"--path={Path(gds).resolve()}",
               f"--topcell={cell}", f"--run_dir={folder.resolve()}", "--antenna_only", "--run_mode=flat",
               "--mp=1", "--density_thr=1"]

    # The shell and KLayout below run_drc.py must end with it, so the run gets its own group.
    run = subprocess.Popen(command, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                           text=True, start_new_session=True)
    try:
        output, _ = run.communicate(timeout=WALL_MARGIN * seconds)
    except subprocess.TimeoutExpired:
        os.killpg(run.pid, signal.SIGKILL)
        run.communicate()
        raise CannotCheck(f"the run on {cell} waited over {WALL_MARGIN * seconds} s in {folder}") from None
    (folder / "run.log").write_text(output)

    if run.returncode in (-signal.SIGXCPU, -signal.SIGKILL) or KILLED.search(output):
        raise CannotCheck(f"the run on {cell} used up its {seconds} s of processor time in {folder}")
    return run.returncode, output


def place(item):
    """The box around the marker's first shape, in um, or None where it gives none."""
    for value in item.iterfind("values/value"):
        shape = re.match(r"\s*(polygon|box|path|edge-pair|edge)\s*:\s*\((.*)\)", value.text or "")
        if shape:
            numbers = [float(number) for number in re.findall(r"-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?", shape.group(2))]
            xs, ys = numbers[0::2], numbers[1::2]
            if xs and len(xs) == len(ys):
                return min(xs), min(ys), max(xs), max(ys)
    return None


def read_report(path, cell):
    """Markers by rule in the report of a run on CELL, with every rule at 0, and their places."""
    path = Path(path)
    if not path.is_file():
        raise CannotCheck(f"no report {path}")
    try:
        root = ET.parse(path).getroot()
    except (ET.ParseError, OSError, UnicodeDecodeError) as error:
        raise CannotCheck(f"report {path} is unreadable: {error}") from None
    if root.tag != "report-database":
        raise CannotCheck(f"report {path} is no KLayout report database")

    # Whose report it is
    generator = root.findtext("generator") or ""
    if "antenna.drc" not in generator:
        raise CannotCheck(f"report {path} does not come from the antenna deck: generator '{generator}'")
    top = (root.findtext("top-cell") or "").strip()
    if top != cell:
        raise CannotCheck(f"report {path} is on cell '{top}', not {cell}")

    # The rules it ran, which must be the antenna rules and all of them
    rules = [(name.text or "").strip() for name in root.findall("categories/category/name")]
    other = [rule for rule in rules if not rule.startswith("Ant.")]
    if other:
        raise CannotCheck(f"report {path} lists rules that are no antenna rules: {', '.join(other)}")
    missing = [rule for rule in RULES if rule not in rules]
    if missing:
        raise CannotCheck(f"report {path} lists {len(rules)} rules and misses {len(missing)} antenna rules: "
                          f"{', '.join(missing[:4])}{' ...' if len(missing) > 4 else ''}")

    # Markers
    counts = dict.fromkeys(rules, 0)
    places = {}
    for index, item in enumerate(root.findall("items/item"), 1):
        rule = (item.findtext("category") or "").strip().strip("'")
        if rule not in counts:
            raise CannotCheck(f"report {path} has marker {index} in rule '{rule}', which it does not list")
        where = (item.findtext("cell") or "").strip()
        if where != cell:
            raise CannotCheck(f"report {path} has marker {index} in cell '{where}', not {cell}")
        multiplicity = (item.findtext("multiplicity") or "").strip()
        if not multiplicity.isdigit() or int(multiplicity) < 1:
            raise CannotCheck(f"report {path} has marker {index} with multiplicity '{multiplicity}'")
        counts[rule] += int(multiplicity)
        places.setdefault(rule, []).append(place(item))
    return counts, places


def gates(gds, cell):
    """The number of gates, GatPoly over Activ, in the cell and below it."""
    layout, top = read_cell(gds, cell)
    layers = [db.Region(top.begin_shapes_rec(layout.layer(*CONDUCTORS[name]))) for name in ("gatpoly", "activ")]
    return (layers[0] & layers[1]).merged().count()


def check(gds, runs, seconds, python, run_drc):
    """The cell, its gates, its markers by rule and their places, and the run's seconds."""
    cell = Path(gds).stem
    gate_count = gates(gds, cell)
    folder = Path(runs) / cell

    began = time.monotonic()
    status, output = run_deck(gds, cell, folder, seconds, python, run_drc)
    took = time.monotonic() - began

    # The one report the run must write
    reports = sorted(folder.glob("*.lyrdb"))
    if not reports:
        lines = output.strip().splitlines() or ["no output"]
        errors = [line for line in lines if re.search(r"error", line, re.I)]
        raise CannotCheck(f"the run on {cell} exited with {status} and wrote no report in {folder}: "
                          f"{(errors or lines)[-1].strip()}")
    if len(reports) > 1:
        raise CannotCheck(f"the run on {cell} wrote {len(reports)} reports in {folder}")
    counts, places = read_report(reports[0], cell)

    # run_drc.py exits with 1 on violations as on a failed run, so the report and the log must agree.
    found = sum(counts.values())
    if COMPLETED not in output or (status, bool(found)) not in ((0, False), (1, True)):
        raise CannotCheck(f"the run on {cell} exited with {status} and its report {reports[0]} holds {found} markers")
    return cell, gate_count, counts, places, took


def judge(cell, gate_count, counts, listed=LISTED):
    """The cell's line of counts by rule, the rules that fail it, and whether it passed."""
    failing, accepted = [], []
    for rule, count in counts.items():
        if not count:
            continue
        allowed, reason = listed.get((cell, rule), (0, ""))
        if count <= allowed:
            accepted.append(f"{rule} {count} listed, {reason}")
        else:
            failing.append(rule)
    words = [f"{rule} {counts[rule]}" for rule in failing] + accepted
    if not words:
        words = [f"0 violations in each of {len(counts)} rules"]
    on = f"{gate_count or 'no'} gate{'' if gate_count == 1 else 's'}"
    return f"{cell} {'FAIL' if failing else 'PASS'} on {on}: {'; '.join(words)}", failing, not failing


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("layouts", nargs="+", type=Path, help="GDS files named after their top cell, CELL.gds")
    parser.add_argument("--runs", type=Path, default=Path("build/antenna"), help="folder of the run folders")
    parser.add_argument("--processor-seconds", type=int, default=PROCESSOR_SECONDS,
                        help="processor time of each run")
    args = parser.parse_args(argv)
    names = [gds.stem for gds in args.layouts]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        parser.error(f"two layouts share a run folder: {', '.join(twice)}")

    total = len(args.layouts)
    found = guarded("antenna", tools)
    if found is None:
        return cells_verdict("antenna", total, 0, total)

    failed, broken = 0, 0
    for gds in args.layouts:
        result = guarded("antenna", check, gds, args.runs, args.processor_seconds, *found)
        if result is None:
            broken += 1
            continue
        cell, gate_count, counts, places, took = result
        line, failing, passed = judge(cell, gate_count, counts)
        print(f"antenna: {line} ({took:.1f} s)")
        at = {}
        for rule in failing:
            for where in places[rule]:
                at.setdefault(where, []).append(rule)
        for where, rules in list(at.items())[:PLACES]:
            box = "no place given" if where is None else "({:g}, {:g}; {:g}, {:g}) um".format(*where)
            print(f"antenna: {cell} at {box}: {', '.join(rules)}")
        if len(at) > PLACES:
            print(f"antenna: {cell} and {len(at) - PLACES} more places in {args.runs / cell}")
        failed += not passed

    return cells_verdict("antenna", total, failed, broken)


if __name__ == "__main__":
    sys.exit(main())
