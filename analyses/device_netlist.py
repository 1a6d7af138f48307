#!/usr/bin/env python3
"""The LNA schematic netlist with its MN, MP, MR and CN devices replaced by their extracted layout cells"""

import argparse
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from lomprim.sizes import SIZES as DRAWN
from lomprim.spice_netlist import NetlistError, parameters, statements, subckt_span, words_of

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/study.toml"
DEVICES = Path("build/study/devices")
EXTRACTED = DEVICES / "extracted"
SCHEMATIC = Path("build/netlist/lna.spice")
MAGICRC = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
JOBS = 3
MAGIC_SECONDS = 600
EXTRACT_SECONDS = 1800

SIZES = {"mn_fingers": DRAWN["mn_fingers"], "mn_rows": 0, "mp_fingers": DRAWN["mp_fingers"], "mp_rows": 0,
         "mr_fingers": DRAWN["mr_fingers"], "cn": float(DRAWN["cn"])}
WHOLE = ("mn_fingers", "mn_rows", "mp_fingers", "mp_rows", "mr_fingers")

# MOS finger, in m
FINGER_W = 1e-6
FINGER_L = 0.13e-6

CELLS = ("lna_mn", "lna_mp", "lna_mr", "lna_cn")
PORTS = {
    "lna_mn": ("DA", "DB", "GA", "GB", "S", "VSS"),
    "lna_mp": ("DA", "DB", "GA", "GB", "S", "VDD"),
    "lna_mr": ("S", "D", "G", "MID", "VDD"),
    "lna_cn": ("INP", "INN", "OUTP", "OUTN"),
}
INSTANCES = {"lna_mn": "XMN", "lna_mp": "XMP", "lna_mr": "XMR", "lna_cn": "XCN"}

# Dummy lines count towards no size
DUMMY = "dummy"

# Schematic device groups: cell, model, and the size that counts their fingers
GROUPS = {
    "MN1": ("lna_mn", "sg13_lv_nmos", "mn_fingers"), "MN2": ("lna_mn", "sg13_lv_nmos", "mn_fingers"),
    "MP1": ("lna_mp", "sg13_lv_pmos", "mp_fingers"), "MP2": ("lna_mp", "sg13_lv_pmos", "mp_fingers"),
    "MRA": ("lna_mr", "sg13_lv_pmos", "mr_fingers"), "MRB": ("lna_mr", "sg13_lv_pmos", "mr_fingers"),
    "CN1": ("lna_cn", "cap_cmim", None), "CN2": ("lna_cn", "cap_cmim", None),
    "MRDA": ("lna_mr", "sg13_lv_pmos", DUMMY), "MRDB": ("lna_mr", "sg13_lv_pmos", DUMMY),
}

# Mirror dummies, drawn only where lna_mr keeps them
OPTIONAL = ("MRDA", "MRDB")

# xschem's LVS netlist names the first finger MMN1[180] and the rest MN1[179], so one prefix letter may lead.
MOS_NAME = re.compile(r"[MX]?(MN[12]|MP[12]|MR[AB]|MRD[AB])(?:\[\d+\])?", re.I)
CAP_NAME = re.compile(r"[CX]?(CN[12])(?:\[\d+\])?", re.I)


class DeviceNetlistError(NetlistError):
    pass


def parse_sizes(arguments):
    sizes = dict(SIZES)
    for argument in arguments:
        name, equals, value = argument.partition("=")
        if not equals or not value:
            raise DeviceNetlistError(f"'{argument}' is not name=value")
        if name not in SIZES:
            raise DeviceNetlistError(f"no size named {name}; the sizes are {' '.join(SIZES)}")
        if name in WHOLE:
            if not value.isdigit():
                raise DeviceNetlistError(f"{name} = {value} is not a whole number")
            sizes[name] = int(value)
        else:
            try:
                sizes[name] = float(value)
            except ValueError:
                raise DeviceNetlistError(f"{name} = {value} is not a number of fF") from None
    for name in ("mn_fingers", "mp_fingers", "mr_fingers"):
        if sizes[name] < 1:
            raise DeviceNetlistError(f"{name} = {sizes[name]} is under one finger")
    return sizes


def resolve(sizes):
    """Sizes as layout/lna_devices.tcl resolves them: rows filled in, and CN's unit plates."""
    given = " ".join(f"{name} {value:g}" for name, value in sizes.items())
    script = (f"source {ROOT / 'layout/lna_devices.tcl'}\n"
              f"if {{[catch {{lomprim::lna_devices::resolved {given}}} message]}} {{puts stderr $message; exit 1}}\n"
              "puts $message\n")
    try:
        run = subprocess.run(["tclsh"], input=script, capture_output=True, text=True, timeout=60)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise DeviceNetlistError(f"tclsh did not run: {error}") from None
    if run.returncode != 0:
        raise DeviceNetlistError(f"sizes refused by layout/lna_devices.tcl: {run.stderr.strip()}")
    words = run.stdout.split()
    if len(words) % 2:
        raise DeviceNetlistError(f"unreadable sizes from layout/lna_devices.tcl: {run.stdout.strip()}")
    resolved = {}
    for name, value in zip(words[::2], words[1::2]):
        resolved[name] = int(value) if name in WHOLE or name == "cn_units" else float(value)
    return resolved


def um(value):
    return f"{value:g}u"


def cell_schematics(resolved):
    """The LVS schematic of each cell, from the resolved sizes."""
    header = "* {cell}, schematic of the drawn cell, written by analyses.device_netlist\n"
    texts = {}
    for cell, kind, device in (("lna_mn", "nmos", "mn"), ("lna_mp", "pmos", "mp")):
        body = PORTS[cell][-1]
        fingers, rows = resolved[f"{device}_fingers"], resolved[f"{device}_rows"]
        lines = [f"M{side} D{side} G{side} S {body} sg13_lv_{kind} w={um(fingers)} l=0.13u ng={fingers} m=1"
                 for side in "AB"]

        # Rows of an odd count end on a drain column, and each such row's far dummy stays, as in the mirror.
        if (fingers // rows) % 2:
            lines += [f"MD{side}{row + 1} D{side} S D{side} {body} sg13_lv_{kind} w=1u l=0.13u ng=1 m=1"
                      for side in "AB" for row in range(rows)]
        texts[cell] = (header.format(cell=cell) + f".subckt {cell} {' '.join(PORTS[cell])}\n"
                       + "".join(line + "\n" for line in lines) + ".ends\n")

    fingers = resolved["mr_fingers"]
    lines = [f"MA MID G S VDD sg13_lv_pmos w={um(fingers)} l=0.13u ng={fingers} m=1",
             f"MB D G MID VDD sg13_lv_pmos w={um(fingers)} l=0.13u ng={fingers} m=1"]

    # An odd group ends on a drain column, so its far dummy sits between two drain columns with its
    # gate on the source bus; LVS keeps that one, while a dummy between source columns is dropped.
    if fingers % 2:
        lines += ["MDA MID S MID VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1",
                  "MDB D MID D VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1"]
    texts["lna_mr"] = (header.format(cell="lna_mr") + f".subckt lna_mr {' '.join(PORTS['lna_mr'])}\n"
                       + "".join(line + "\n" for line in lines) + ".ends\n")

    # MIM top plate first
    units = resolved["cn_units"]
    plate = f"w={um(resolved['cn_w'])} l={um(resolved['cn_l'])} m=1"
    lines = [f"C{index + 1} INP OUTN cap_cmim {plate}" for index in range(units)]
    lines += [f"C{units + index + 1} INN OUTP cap_cmim {plate}" for index in range(units)]
    texts["lna_cn"] = (header.format(cell="lna_cn") + f".subckt lna_cn {' '.join(PORTS['lna_cn'])}\n"
                       + "".join(line + "\n" for line in lines) + ".ends\n")
    return texts


def group_of(words):
    """The schematic group that an element belongs to, or None."""
    name = words[0]
    for pattern in (MOS_NAME, CAP_NAME):
        match = pattern.fullmatch(name)
        if match:
            return match.group(1).upper()
    return None


def device_nodes(name, group, words):
    """Nodes of one device line of GROUP, with its fingers; refuses a line of another model or size."""
    cell, model, count = GROUPS[group]
    positional = [word for word in words[1:] if "=" not in word]
    terminals = 2 if count is None else 4
    if len(positional) != terminals + 1:
        raise DeviceNetlistError(f"{name}: {terminals} nodes and a model expected: {' '.join(words)}")
    if positional[-1].lower() != model:
        raise DeviceNetlistError(f"{name} is a {positional[-1]}, not a {model}")
    if count is None or count == DUMMY:
        return tuple(positional[:-1]), 0
    try:
        values = parameters(words[1:])
    except NetlistError as error:
        raise DeviceNetlistError(f"{name}: {error}") from None
    if "w" not in values or "l" not in values:
        raise DeviceNetlistError(f"{name} has no w or l")
    fingers = values.get("ng", 1.0) * values.get("m", 1.0)
    if fingers < 1 or abs(fingers - round(fingers)) > 1e-9:
        raise DeviceNetlistError(f"{name} has {fingers:g} fingers")
    finger_w = values["w"] / values.get("ng", 1.0)
    if abs(finger_w / FINGER_W - 1) > 1e-6 or abs(values["l"] / FINGER_L - 1) > 1e-6:
        raise DeviceNetlistError(f"{name} has fingers of w = {finger_w * 1e6:g} um and l = {values['l'] * 1e6:g} um,"
                                 f" where the cells draw {FINGER_W * 1e6:g} um and {FINGER_L * 1e6:g} um")
    return tuple(positional[:-1]), int(round(fingers))


def find_devices(text, sizes, path="the schematic"):
    """Statement groups of the schematic, the lna .subckt's span, and each device group's lines and nodes."""
    groups = statements(text)
    start, end = subckt_span([words_of(statement) for statement in groups], "lna", path, DeviceNetlistError)
    for statement in groups:
        words = words_of(statement)
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() in CELLS:
            raise DeviceNetlistError(f"{path} already holds a .subckt {words[1]}")

    found = {group: {"lines": [], "nodes": None, "fingers": 0} for group in GROUPS}
    names = set()
    for index in range(start + 1, end):
        words = words_of(groups[index])
        if not words or words[0].startswith("*"):
            continue
        if words[0].upper() in INSTANCES.values():
            raise DeviceNetlistError(f"{path} already has an element named {words[0]}")
        group = group_of(words)
        if group is None:
            continue
        if words[0].upper() in names:
            raise DeviceNetlistError(f"{words[0]} appears twice in {path}")
        names.add(words[0].upper())
        nodes, fingers = device_nodes(words[0], group, words)
        entry = found[group]
        if entry["nodes"] is not None and nodes != entry["nodes"]:
            raise DeviceNetlistError(f"{words[0]} joins {' '.join(nodes)}, where the other {group} lines join "
                                     f"{' '.join(entry['nodes'])}")
        entry["nodes"] = nodes
        entry["lines"].append(index)
        entry["fingers"] += fingers

    missing = [group for group, entry in found.items() if not entry["lines"] and group not in OPTIONAL]
    if missing:
        raise DeviceNetlistError(f"no {' or '.join(missing)} line in .subckt lna of {path}")
    for group, (cell, model, count) in GROUPS.items():
        entry = found[group]
        if count and count != DUMMY and entry["fingers"] != sizes[count]:
            raise DeviceNetlistError(f"{group} has {entry['fingers']} fingers in {path}, "
                                     f"where {count} = {sizes[count]}")
    return groups, (start, end), found


def connections(found):
    """Each cell's nets in its port order, from the schematic groups' nodes."""
    nodes = {group: entry["nodes"] for group, entry in found.items()}

    def same(what, a, b):
        if a != b:
            raise DeviceNetlistError(f"{what}: {a} and {b} differ, where the cell joins them")
        return a

    mn1, mn2, mp1, mp2, mra, mrb = (nodes[group] for group in ("MN1", "MN2", "MP1", "MP2", "MRA", "MRB"))
    cn1, cn2 = nodes["CN1"], nodes["CN2"]
    return {
        "lna_mn": (mn1[0], mn2[0], mn1[1], mn2[1], same("MN1 and MN2 sources", mn1[2], mn2[2]),
                   same("MN1 and MN2 bodies", mn1[3], mn2[3])),
        "lna_mp": (mp1[0], mp2[0], mp1[1], mp2[1], same("MP1 and MP2 sources", mp1[2], mp2[2]),
                   same("MP1 and MP2 bodies", mp1[3], mp2[3])),
        "lna_mr": (mra[2], mrb[0], same("MRA and MRB gates", mra[1], mrb[1]),
                   same("MRA drain and MRB source", mra[0], mrb[2]), same("MRA and MRB bodies", mra[3], mrb[3])),
        "lna_cn": (cn1[0], cn2[0], cn2[1], cn1[1]),
    }


def extracted_cell(text, cell, path):
    """The extracted .subckt CELL's statements, with its port order checked."""
    groups = statements(text)
    start, end = subckt_span([words_of(statement) for statement in groups], cell, path, DeviceNetlistError)
    ports = tuple(words_of(groups[start])[2:])
    if ports != PORTS[cell]:
        raise DeviceNetlistError(f"{path} gives {cell} the ports {' '.join(ports) or '(none)'}, where the instance "
                                 f"needs {' '.join(PORTS[cell])}")
    body = groups[start + 1:end]
    if not any(words_of(statement)[:1] and not words_of(statement)[0].startswith("*") for statement in body):
        raise DeviceNetlistError(f".subckt {cell} in {path} is empty")
    return groups[start:end + 1]


def substitute(text, sizes, extracted, path="the schematic"):
    """The schematic text with the device groups replaced by instances of the extracted cells, which follow it.
    EXTRACTED maps each cell to (text, path) of its extracted netlist."""
    groups, (start, end), found = find_devices(text, sizes, path)
    nets = connections(found)

    cells = {}
    for cell in CELLS:
        cell_text, cell_path = extracted[cell]
        cells[cell] = extracted_cell(cell_text, cell, cell_path)

    # Each cell's instance stands where the first line of its groups stood.
    first_line = {}
    removed = set()
    for group, (cell, model, count) in GROUPS.items():
        lines = found[group]["lines"]
        if not lines:
            continue
        removed.update(lines)
        first_line[cell] = min(lines + [first_line.get(cell, lines[0])])
    instance_at = {line: cell for cell, line in first_line.items()}

    out = []
    for index, statement in enumerate(groups):
        if index in instance_at:
            cell = instance_at[index]
            out.append(f"{INSTANCES[cell]} {' '.join(nets[cell])} {cell}\n")
        if index not in removed:
            out.extend(statement)
    if out and not out[-1].endswith("\n"):
        out[-1] += "\n"

    for cell in CELLS:
        out.append(f"* {cell}, extracted by signoff, appended by analyses.device_netlist\n")
        for statement in cells[cell]:
            out.extend(statement)
        if not out[-1].endswith("\n"):
            out[-1] += "\n"
    return "".join(out)


def magic_build(cell, sizes, root):
    """Draws one cell into build/study/devices/CELL.gds under ROOT; returns what went wrong, or None."""
    gds = DEVICES / f"{cell}.gds"
    log = root / DEVICES / f"{cell}.magic.log"
    (root / gds).unlink(missing_ok=True)
    settings = dict(os.environ, LOMPRIM_CELL=cell, LOMPRIM_GDS=str(gds),
                    LOMPRIM_SIZES=" ".join(f"{name} {value:g}" for name, value in sizes.items()))
    try:
        run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), "layout/build.tcl"],
                             cwd=root, env=settings, capture_output=True, text=True, timeout=MAGIC_SECONDS)
    except (OSError, subprocess.TimeoutExpired) as error:
        return f"{cell}: Magic did not finish: {error}"
    log.write_text(run.stdout + run.stderr)
    if run.returncode != 0 or not (root / gds).is_file() or (root / gds).stat().st_size == 0:
        messages = [line for line in (run.stdout + run.stderr).splitlines() if "lomprim:" in line]
        return f"{cell}: no GDS ({'; '.join(messages) or f'see {log}'})"
    return None


def bounding_box(cell, root=ROOT):
    """Width and height of the drawn cell in um."""
    import klayout.db as db
    layout = db.Layout()
    try:
        layout.read(str(root / DEVICES / f"{cell}.gds"))
    except RuntimeError as error:
        raise DeviceNetlistError(f"{cell}.gds not readable: {error}") from None
    box = layout.top_cell().dbbox()
    return box.width(), box.height()


def build_and_extract(resolved, root=ROOT):
    """Schematics, GDS and extracted netlists of the four cells; returns the extraction's seconds."""
    (root / DEVICES).mkdir(parents=True, exist_ok=True)
    for cell, text in cell_schematics(resolved).items():
        (root / DEVICES / f"{cell}.spice").write_text(text)

    sizes = {name: resolved[name] for name in SIZES}
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        failures = [message for message in pool.map(lambda cell: magic_build(cell, sizes, root), CELLS) if message]
    if failures:
        raise DeviceNetlistError("layout not built: " + "; ".join(failures))

    # Old netlists go first, so that a cell signoff leaves out cannot pass as extracted.
    for cell in CELLS:
        (root / EXTRACTED / f"{cell}.spice").unlink(missing_ok=True)
    command = ["signoff", "extract", CONFIG, *CELLS, "-j", str(JOBS), "--out", str(DEVICES / "signoff"),
               "--to", str(EXTRACTED)]
    began = time.monotonic()
    try:
        run = subprocess.run(command, cwd=root, capture_output=True, text=True, timeout=EXTRACT_SECONDS)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise DeviceNetlistError(f"signoff extract did not finish: {error}") from None
    seconds = time.monotonic() - began
    printed = (run.stdout + run.stderr).strip()
    missing = [cell for cell in CELLS if not (root / EXTRACTED / f"{cell}.spice").is_file()]
    if run.returncode != 0 or missing:
        raise DeviceNetlistError(f"signoff extract exited {run.returncode}"
                                 + (f" without {' '.join(missing)}" if missing else "") + f":\n{printed}")
    return seconds


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sizes", nargs="*", help=f"name=value, of {' '.join(SIZES)} (cn per branch in fF)")
    parser.add_argument("--out", required=True, type=Path, help="DUT netlist to write")
    parser.add_argument("--schematic", type=Path, default=ROOT / SCHEMATIC, help="LNA schematic netlist")
    args = parser.parse_args(argv)

    # A netlist from an earlier run must not outlive a failed one.
    args.out.unlink(missing_ok=True)
    try:
        resolved = resolve(parse_sizes(args.sizes))
        try:
            text = args.schematic.read_text()
        except (OSError, UnicodeDecodeError) as error:
            raise DeviceNetlistError(f"schematic not readable: {error}") from None

        # The schematic is read before the slow steps, so that a missing line fails at once.
        find_devices(text, resolved, args.schematic)
        seconds = build_and_extract(resolved)
        extracted = {}
        for cell in CELLS:
            path = ROOT / EXTRACTED / f"{cell}.spice"
            extracted[cell] = (path.read_text(), path)
        netlist = substitute(text, resolved, extracted, args.schematic)
        boxes = {cell: bounding_box(cell) for cell in CELLS}
        args.out.parent.mkdir(parents=True, exist_ok=True)
        args.out.write_text(netlist)
    except NetlistError as error:
        print(f"device_netlist: {error}", file=sys.stderr)
        return 2

    print("sizes: " + " ".join(f"{name}={resolved[name]:g}" for name in resolved))
    for cell, (width, height) in boxes.items():
        print(f"{cell}: {width:.3f} x {height:.3f} um drawn, extracted netlist {EXTRACTED / (cell + '.spice')}")
    print(f"signoff extract: {seconds:.1f} s for the four cells")
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
