#!/usr/bin/env python3
"""Cgd and Cgs of the LNA's MN and MP split into model, per-finger and wiring parts."""

import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from datetime import datetime, timezone
from pathlib import Path

from analyses.gate_analysis import FREQUENCY, VDS, VGS, read_columns
from lomprim.ngspice import kit_folder, run_ngspice
from lomprim.sizes import SIZES
from lomprim.spice_netlist import NetlistError, Nets, elements, parameters, read_single_subckt

ROOT = Path(__file__).resolve().parent.parent

VSG = 0.6
VSD = 0.6
WORKERS = 3
MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
BODY = {"nmos": "VSS", "pmos": "VDD"}

# Inner finger diffusion, in m2 and m
AREA = SIZES["finger_ad"] / 1e12
PERIMETER = SIZES["finger_pd"] / 1e6
DIFFUSION = {"ad": AREA, "as": AREA, "pd": PERIMETER, "ps": PERIMETER}

# Gate and drain ports by side
LAYOUTS = {
    "pair": (("GA", "DA"), ("GB", "DB")),
    "single": (("G", "D"),),
}
NODES = {"GA": "ga", "DA": "da", "GB": "gb", "DB": "db", "G": "ga", "D": "da"}


class SplitError(NetlistError):
    pass


# Extracted netlist

def layout_of(ports, kind, name):
    body = BODY[kind]
    for layout, sides in LAYOUTS.items():
        wanted = [port for side in sides for port in side] + ["S", body]
        if all(port in ports for port in wanted):
            extra = [port for port in ports if port not in wanted]
            if extra:
                raise SplitError(f".subckt {name} has ports {' '.join(extra)} that no bias is given for")
            return layout
    wanted = [port for side in LAYOUTS["pair"] for port in side] + ["S", body]
    missing = [port for port in wanted if port not in ports]
    raise SplitError(f".subckt {name} has no port {' '.join(missing)}")


def read_device(words, model):
    if len(words) < 6 or any("=" in word for word in words[1:6]):
        raise SplitError(f"device {words[0]} is not a four-terminal MOS: {' '.join(words)}")
    if words[5].lower() != model:
        raise SplitError(f"device {words[0]} is a {words[5]}, not a {model}")
    values = parameters(words[6:])
    for key in ("w", "l"):
        if values.get(key, 0) <= 0:
            raise SplitError(f"device {words[0]} has no positive {key}")
    return {"name": words[0], "nodes": words[1:5], "values": values}


def read_cell(path, kind):
    """The extracted cell: its lines, its port layout and the fingers of each side."""
    name, ports, body = read_single_subckt(path)
    layout = layout_of(ports, kind, name)
    model = MODELS[kind]
    devices, resistors, capacitors = elements(body, name, lambda words: read_device(words, model))
    if not devices:
        raise SplitError(f".subckt {name} holds no {model}")

    # Nets
    nets = Nets()
    for _, a, b, _ in resistors:
        nets.join(a, b)
    net = nets.port_namer(ports, name, SplitError)

    # Fingers of each side
    sides = LAYOUTS[layout]
    fingers = {gate: [] for gate, _ in sides}
    drains = dict(sides)
    for device in devices:
        drain, gate, source, _ = (net(node) for node in device["nodes"])
        if gate == "S" and drain == source == "S":
            continue
        if gate not in fingers:
            raise SplitError(f"{device['name']} of {name} has its gate on {gate or 'no port'}")
        if {drain, source} != {drains[gate], "S"}:
            raise SplitError(f"{device['name']} joins {drain or '?'} and {source or '?'}, "
                             f"not {drains[gate]} and S")
        fingers[gate].append(device)
    for gate, found in fingers.items():
        if not found:
            raise SplitError(f"no {model} of {name} has its gate on {gate}")
    first = fingers[sides[0][0]]
    sizes = {(round(d["values"]["w"] * 1e9), round(d["values"]["l"] * 1e9)) for d in first}
    if len(sizes) != 1:
        raise SplitError(f"the fingers of {name} side A differ in size: {sorted(sizes)} nm")
    own_diffusion = sum(all(math.isclose(d["values"].get(key, 0.0), value, rel_tol=1e-6)
                            for key, value in DIFFUSION.items()) for d in first)
    return {
        "name": name,
        "path": Path(path),
        "kind": kind,
        "model": model,
        "ports": ports,
        "layout": layout,
        "lines": [" ".join(str(word) for word in words) for words in body],
        "fingers": {gate: len(found) for gate, found in fingers.items()},
        "w": first[0]["values"]["w"],
        "l": first[0]["values"]["l"],
        "own_diffusion": own_diffusion,
        "capacitors": capacitors,
    }


# Decks

def model_circuit(model, fingers, w, l):
    """One instance as a schematic draws it."""
    line = f"X1 D G S B {model} w={fingers * w:.6g} l={l:.6g} ng={fingers}"
    return {"name": "split_model", "ports": ["D", "G", "S", "B"], "layout": "single", "body": "B",
            "lines": [line]}


def finger_circuit(model, fingers, w, l, extracted=True):
    """FINGERS single-finger instances with the extracted diffusion and no wiring.

    Extracted device lines carry pre_layout=0, which makes the kit's card shorten the overlap
    and charge lengths (lov, dlq) for the wiring that the extraction adds. Without EXTRACTED the
    instances keep the card's default of pre_layout=1, as a schematic's do."""
    diffusion = " ".join(f"{key}={value:.6g}" for key, value in DIFFUSION.items())
    layout = " pre_layout=0" if extracted else ""
    lines = [f"X{index} D G S B {model} w={w:.6g} l={l:.6g} ng=1 {diffusion}{layout}"
             for index in range(fingers)]
    return {"name": "split_fingers", "ports": ["D", "G", "S", "B"], "layout": "single", "body": "B",
            "lines": lines}


def extracted_circuit(cell):
    return {"name": cell["name"], "ports": cell["ports"], "layout": cell["layout"], "body": BODY[cell["kind"]],
            "lines": cell["lines"]}


def bias(kind, vgs, vds):
    """DC gate and drain voltages with the source and body at 0 V; a PMOS's are negative."""
    sign = 1.0 if kind == "nmos" else -1.0
    return sign * vgs, sign * vds


def deck(circuit, kind, vgs, vds, frequency):
    """Every gate and drain held at its bias, each excited in turn while the others are AC-grounded."""
    gate_voltage, drain_voltage = bias(kind, vgs, vds)
    ports = [port for side in LAYOUTS[circuit["layout"]] for port in side]
    top = {port: NODES[port] for port in ports}
    top.update({"S": "0", circuit["body"]: "0"})
    lines = [f"* device split: {circuit['name']}, {kind} bias {gate_voltage:g} V gate, {drain_voltage:g} V drain",
             ".lib cornerMOSlv.lib mos_tt", ".temp 27", f".subckt {circuit['name']} {' '.join(circuit['ports'])}"]
    lines += circuit["lines"]
    lines += [f".ends {circuit['name']}",
              f"Xdut {' '.join(top[port] for port in circuit['ports'])} {circuit['name']}"]
    for port in ports:
        voltage = gate_voltage if port.startswith("G") else drain_voltage
        lines.append(f"v{NODES[port]} {NODES[port]} 0 dc {voltage:g} ac 0")

    control = [".control", "set num_threads=1", "set wr_vecnames", "option numdgt=15"]
    outputs = []
    for excited in ports:
        control += [f"alter @v{NODES[port]}[acmag]={1 if port == excited else 0}" for port in ports]
        control.append(f"ac lin 1 {frequency:g} {frequency:g}")
        for measured in ports:
            name = f"y_{NODES[measured]}_{NODES[excited]}.txt"
            control += [f"let y = -i(v{NODES[measured]})", f"wrdata {name} y"]
            outputs.append(name)
    control += ["echo device_split done", ".endc"]
    return "\n".join(lines + control + [".end", ""]), outputs


def simulate(folder, circuit, kind, vgs, vds, frequency, kit):
    """The admittances between the gate and drain nodes, {(measured, excited): Y}."""
    text, outputs = deck(circuit, kind, vgs, vds, frequency)
    log = run_ngspice(folder, text, kit, outputs=outputs)
    if "device_split done" not in log:
        raise SplitError(f"ngspice stopped before the end of the deck in {folder}")
    admittances = {}
    for name in outputs:
        rows = read_columns(Path(folder) / name)
        if len(rows) != 1 or not math.isclose(rows[0][0], frequency, rel_tol=1e-9):
            raise SplitError(f"{folder}/{name} does not hold the one point at {frequency:g} Hz")
        _, measured, excited = Path(name).stem.split("_")
        admittances[(measured, excited)] = rows[0][1]
    return admittances


def side_capacitances(admittances, gate, drain, frequency):
    """Cgd from Y12 with port 1 at the gate and port 2 at the drain, Cgs from Y11 + Y12."""
    omega = 2 * math.pi * frequency
    gate, drain = NODES[gate], NODES[drain]
    y11, y12 = admittances[(gate, gate)], admittances[(gate, drain)]
    return {"cgd": -y12.imag / omega, "cgs": (y11 + y12).imag / omega}


def positive(values, what):
    for key, value in values.items():
        if not (math.isfinite(value) and value > 0):
            raise SplitError(f"{what} has {key} = {value * 1e15:.4g} fF, not a positive capacitance")
    return values


# Split

def split(cell, fingers, vgs, vds, frequency, kit, runs, pool):
    """The three runs of one device and its parts; side B and the couplings when the cell is a pair."""
    counted = cell["fingers"][LAYOUTS[cell["layout"]][0][0]]
    if counted != fingers:
        raise SplitError(f"{cell['name']} side A has {counted} fingers, not the {fingers} asked for")
    circuits = {
        "model": model_circuit(cell["model"], fingers, cell["w"], cell["l"]),
        "fingers": finger_circuit(cell["model"], fingers, cell["w"], cell["l"]),
        "fingers_schematic": finger_circuit(cell["model"], fingers, cell["w"], cell["l"], extracted=False),
        "extracted": extracted_circuit(cell),
    }
    folder = Path(runs) / cell["name"]
    jobs = {key: pool.submit(simulate, folder / key, circuit, cell["kind"], vgs, vds, frequency, kit)
            for key, circuit in circuits.items()}
    admittances = {key: job.result() for key, job in jobs.items()}

    model = positive(side_capacitances(admittances["model"], "G", "D", frequency), "the model run")
    finger_total = positive(side_capacitances(admittances["fingers"], "G", "D", frequency), "the per-finger run")
    schematic_fingers = positive(side_capacitances(admittances["fingers_schematic"], "G", "D", frequency),
                                 "the per-finger run with pre_layout=1")
    sides = LAYOUTS[cell["layout"]]
    extracted = [positive(side_capacitances(admittances["extracted"], gate, drain, frequency),
                          f"{cell['name']} side {'AB'[index]}")
                 for index, (gate, drain) in enumerate(sides)]
    total = extracted[0]
    parts = {
        "model": model,
        "per-finger": {key: finger_total[key] - model[key] for key in model},
        "wiring": {key: total[key] - finger_total[key] for key in model},
        "total": total,
    }
    per_finger = {
        "count": {key: schematic_fingers[key] - model[key] for key in model},
        "pre_layout": {key: finger_total[key] - schematic_fingers[key] for key in model},
    }
    result = {"cell": cell, "fingers": fingers, "folder": folder, "parts": parts, "per_finger": per_finger,
              "sides": extracted}
    if cell["layout"] == "pair":
        omega = 2 * math.pi * frequency
        pair = admittances["extracted"]
        result["couplings"] = {"gates": -pair[("ga", "gb")].imag / omega, "drains": -pair[("da", "db")].imag / omega}
    return result


# Report

def modified(path):
    stamp = datetime.fromtimestamp(Path(path).stat().st_mtime, timezone.utc)
    return stamp.strftime("%Y-%m-%d %H:%M:%S UTC")


def definitions(arguments):
    return [
        f"device split at {arguments.frequency / 1e9:g} GHz, mos_tt, 27 C; NMOS at VGS = {arguments.vgs:g} V, "
        f"VDS = {arguments.vds:g} V, PMOS at VSG = {arguments.vsg:g} V, VSD = {arguments.vsd:g} V",
        "Cgd = -Im(Y12)/omega, port 1 at the gate and port 2 at the drain; Cgs = Im(Y11 + Y12)/omega, the gate "
        "to everything but the drain; source, body and the other side's gate and drain at AC ground",
        "model: one kit instance of w = fingers x finger width, ng = fingers, no as/ad given",
        f"per-finger: fingers instances of ng = 1 with ad = as = {SIZES['finger_ad']:g}p, pd = ps = "
        f"{SIZES['finger_pd']:g}u and pre_layout=0 as in the extracted device lines, no wiring, less the model",
        "wiring: the extracted cell, its device, R and C lines, less the per-finger instances",
    ]


def report(result, label):
    cell, parts = result["cell"], result["parts"]
    total = parts["total"]
    lines = [
        f"{label}: {cell['name']} from {cell['path']} (modified {modified(cell['path'])}), {cell['model']}, "
        f"side A {result['fingers']} fingers of {cell['w'] * 1e6:g} um x {cell['l'] * 1e6:g} um, "
        f"runs in {result['folder']}",
    ]
    if cell["own_diffusion"] != result["fingers"]:
        lines.append(f"  {result['fingers'] - cell['own_diffusion']} of the extracted fingers carry other "
                     f"diffusion values than the per-finger instances; the difference counts as wiring")
    table = [("part", "Cgd (fF)", "share", "Cgs (fF)", "share")]
    for part in ("model", "per-finger", "wiring", "total"):
        values = parts[part]
        table.append((part, f"{values['cgd'] * 1e15:.2f}", f"{100 * values['cgd'] / total['cgd']:.1f}%",
                      f"{values['cgs'] * 1e15:.2f}", f"{100 * values['cgs'] / total['cgs']:.1f}%"))
    widths = [max(len(row[index]) for row in table) for index in range(len(table[0]))]
    for row in table:
        lines.append("  " + "  ".join(text.rjust(width) if index else text.ljust(width)
                                      for index, (text, width) in enumerate(zip(row, widths))).rstrip())
    count, pre_layout = result["per_finger"]["count"], result["per_finger"]["pre_layout"]
    lines.append(f"  per-finger part: {count['cgd'] * 1e15:.2f} fF Cgd and {count['cgs'] * 1e15:.2f} fF Cgs from "
                 f"{result['fingers']} instances of ng = 1 in place of one of ng = {result['fingers']}, "
                 f"{pre_layout['cgd'] * 1e15:.2f} fF and {pre_layout['cgs'] * 1e15:.2f} fF from pre_layout=0")
    if "couplings" in result:
        side_b = result["sides"][1]
        couplings = result["couplings"]
        lines += [
            f"  side B, extracted: {cell['fingers']['GB']} fingers, Cgd {side_b['cgd'] * 1e15:.2f} fF, "
            f"Cgs {side_b['cgs'] * 1e15:.2f} fF",
            f"  between the sides: GA to GB {couplings['gates'] * 1e15:.2f} fF, DA to DB "
            f"{couplings['drains'] * 1e15:.2f} fF (inside the wiring Cgs and the drain load of side A)",
        ]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--nmos", type=Path, help="extracted netlist of MN")
    parser.add_argument("--pmos", type=Path, help="extracted netlist of MP")
    parser.add_argument("--mn-fingers", type=int)
    parser.add_argument("--mp-fingers", type=int)
    parser.add_argument("--vgs", type=float, default=VGS)
    parser.add_argument("--vds", type=float, default=VDS)
    parser.add_argument("--vsg", type=float, default=VSG)
    parser.add_argument("--vsd", type=float, default=VSD)
    parser.add_argument("--frequency", type=float, default=FREQUENCY)
    parser.add_argument("--runs", type=Path, default=ROOT / "build/sim/device_split", help="folder for the ngspice runs")
    arguments = parser.parse_args(argv)
    devices = (("MN", arguments.nmos, "nmos", arguments.mn_fingers, arguments.vgs, arguments.vds),
               ("MP", arguments.pmos, "pmos", arguments.mp_fingers, arguments.vsg, arguments.vsd))
    jobs = [device for device in devices if device[1] is not None]
    if not jobs:
        parser.error("give --nmos or --pmos")
    for label, _, _, fingers, _, _ in jobs:
        if fingers is None or fingers < 1:
            parser.error(f"give a positive --{label.lower()}-fingers")

    try:
        stamps = {path: Path(path).stat().st_mtime_ns for _, path, *_ in jobs if Path(path).is_file()}
        cells = [(label, read_cell(path, kind), fingers, vgs, vds) for label, path, kind, fingers, vgs, vds in jobs]
        kit = kit_folder()
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            results = [(label, split(cell, fingers, vgs, vds, arguments.frequency, kit, arguments.runs, pool))
                       for label, cell, fingers, vgs, vds in cells]
        for path, stamp in stamps.items():
            if Path(path).stat().st_mtime_ns != stamp:
                raise SplitError(f"{path} changed while it was measured; run again")
    except (NetlistError, OSError) as error:
        print(f"device_split: {error}", file=sys.stderr)
        return 2
    lines = definitions(arguments)
    for label, result in results:
        lines += report(result, label)
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
