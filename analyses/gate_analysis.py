#!/usr/bin/env python3
"""Gate resistance and Cgd of extracted lomprim_mos instances, measured in ngspice against hand values."""

import argparse
import json
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from lomprim.ngspice import kit_folder, run_ngspice
from lomprim.spice_netlist import NetlistError, Nets, elements, parameters, read_single_subckt, read_text, spice_value

ROOT = Path(__file__).resolve().parent.parent

TOLERANCE = 0.25
FLATNESS = 0.02
VGS = 0.56
VDS = 0.56
FREQUENCY = 1e9
SWEEP = (0.5e9, 2e9, 4)
MAX_SECTIONS = 6
MODEL = "sg13_lv_nmos"
PORTS = ("D", "G", "S", "VSS")

# Drawing values from gate_params.tcl, in um
DRAWING = ("pad_start", "pad_half_min", "contact_start", "bus_width")
CELL_GEOMETRY = ("w", "l", "fingers", "dummies", "rows", "pitch", "bus_lead")

# Each run is a ladder mode and whether the capacitors on the gate net stay in.
RUNS = (("extracted", True), ("full", False), ("wiring", False), ("shorted", False),
        ("full", True), ("shorted", True))

ROWS = (
    ("wiring", "Rg, extracted contacts and wiring (ohm)", 1.0),
    ("poly", "Rg, added poly (ohm)", 1.0),
    ("total", "Rg, total (ohm)", 1.0),
    ("cgd", "Cgd (fF)", 1e15),
)

class AnalysisError(NetlistError):
    pass


def judge(measured, hand, tolerance=TOLERANCE):
    """Ratio of measured to hand value, and whether it lies within the tolerance of 1."""
    if not (math.isfinite(measured) and math.isfinite(hand)) or hand <= 0:
        raise AnalysisError(f"cannot compare {measured} with a hand value of {hand}")
    ratio = measured / hand
    return ratio, abs(ratio - 1.0) <= tolerance


def largest_deviation(values, reference):
    """Greatest relative deviation of VALUES from REFERENCE."""
    if not values or not reference:
        raise AnalysisError("no values to judge the flatness by")
    return max(abs(value / reference - 1.0) for value in values)


# Kit data

def kit_paths():
    kit = kit_folder()
    tech = kit / "libs.tech"
    return {
        "kit": kit,
        "itf": tech / "parasitics/itf/sg13g2_typ.itf",
        "magic": tech / "magic/ihp-sg13g2-extract.tech",
        "models": tech / "ngspice/models/sg13g2_moslv_mod.lib",
    }


def kit_data(paths):
    """GatPoly and Metal1 sheet resistance, poly contact resistance and the model's least width."""
    itf = read_text(paths["itf"], "the kit's ITF")
    poly = re.search(r"^CONDUCTOR\s+GatPoly\s*\{[^}]*\bRPSQ=([\d.eE+-]+)", itf, re.M)
    if not poly:
        raise AnalysisError(f"no GatPoly RPSQ in {paths['itf']}")

    # The first values in Magic's extraction rules belong to its default style.
    magic = read_text(paths["magic"], "Magic's extraction rules")
    metal1 = re.search(r"^\s*resist\s+\(allm1\)/metal1\s+([\d.]+)", magic, re.M)
    contact = re.search(r"^\s*contact\s+pc\s+([\d.]+)", magic, re.M)
    if not metal1 or not contact:
        raise AnalysisError(f"no metal1 or pc resistance in {paths['magic']}")

    models = read_text(paths["models"], "the kit's MOS models")
    subckt = re.search(rf"^\.subckt\s+{MODEL}\b.*?\n((?:\+.*\n)+)", models, re.M | re.I)
    wmin = subckt and re.search(r"\bwmin\s*=\s*(\S+)", subckt.group(1), re.I)
    if not wmin:
        raise AnalysisError(f"no wmin on .subckt {MODEL} in {paths['models']}")
    return {
        "poly_sheet": float(poly.group(1)),
        "metal1_sheet": float(metal1.group(1)) / 1000.0,
        "poly_contact": float(contact.group(1)) / 1000.0,
        "wmin": spice_value(wmin.group(1)),
    }


# Drawn geometry

def read_params(path):
    """The drawing values and the MOS reference instances from analyses/gate_params.tcl's JSON."""
    try:
        params = json.loads(read_text(path, "gate parameter file"))
    except json.JSONDecodeError as error:
        raise AnalysisError(f"{path} is not JSON: {error}") from None
    if not isinstance(params, dict) or not isinstance(params.get("drawing"), dict) \
            or not isinstance(params.get("cells"), dict):
        raise AnalysisError(f"{path} has no drawing and cells objects")
    for name in DRAWING:
        positive_number(params["drawing"], name, f"{path} drawing")
    for cell, values in params["cells"].items():
        if not isinstance(values, dict):
            raise AnalysisError(f"{path}: {cell} is not an object")
        for name in CELL_GEOMETRY:
            positive_number(values, name, f"{path} {cell}")
    return params


def positive_number(values, name, where):
    value = values.get(name)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise AnalysisError(f"{where}: {name} = {value!r} is not a positive number")
    return value


def with_geometry(cell, params):
    """CELL with its drawn geometry, once the netlist is found to be the drawn instance."""
    drawn = params["cells"].get(cell["name"])
    if drawn is None:
        raise AnalysisError(f"the gate parameter file has no {cell['name']}")
    found = {"w": cell["w"] * 1e6, "l": cell["l"] * 1e6, "fingers": len(cell["active"]),
             "dummies": cell["dummies"]}
    expected = {"w": drawn["w"], "l": drawn["l"], "fingers": drawn["fingers"],
                "dummies": drawn["dummies"] * drawn["rows"]}
    for name, value in expected.items():
        if not math.isclose(found[name], value, rel_tol=1e-6):
            raise AnalysisError(f"{cell['name']} has {name} = {found[name]:g} in its netlist and "
                                f"{value:g} in the gate parameter file")
    return {**cell, "geometry": {**params["drawing"], "pitch": drawn["pitch"], "bus_lead": drawn["bus_lead"]}}


# Extracted netlist

def read_device(words):
    positional = [word for word in words[1:] if "=" not in word]
    if len(positional) != 5 or positional[-1].lower() != MODEL:
        raise AnalysisError(f"device {words[0]} is not a four-terminal {MODEL}: {' '.join(words)}")
    values = parameters(words[1:])
    for key in ("w", "l"):
        if values.get(key, 0) <= 0:
            raise AnalysisError(f"device {words[0]} has no positive {key}")
    return {"name": words[0], "nodes": positional[:4], "values": values}


def read_cell(path):
    """The single .subckt of an extracted netlist, its nets and its fingers."""
    name, ports, body = read_single_subckt(path)
    devices, resistors, capacitors = elements(body, name, read_device)
    missing = [port for port in PORTS if port not in ports]
    if missing:
        raise AnalysisError(f".subckt {name} has no port {' '.join(missing)}")

    nets = Nets()
    for _, a, b, _ in resistors:
        nets.join(a, b)
    net = nets.port_namer(PORTS, name, AnalysisError)

    active = [device for device in devices if net(device["nodes"][1]) == "G"]
    if not active:
        raise AnalysisError(f"no {MODEL} of {name} has its gate on G")
    for device in active:
        drain, source = net(device["nodes"][0]), net(device["nodes"][2])
        if {drain, source} != {"D", "S"}:
            raise AnalysisError(f"{device['name']} joins {drain or '?'} and {source or '?'}, not D and S")
    sizes = {(round(d["values"]["w"] * 1e9), round(d["values"]["l"] * 1e9)) for d in active}
    if len(sizes) != 1:
        raise AnalysisError(f"the fingers of {name} differ in size: {sorted(sizes)} nm")
    dummies = len(devices) - len(active)
    if dummies % 2:
        raise AnalysisError(f"{name} has {dummies} dummies, not the same number at both ends")
    return {
        "name": name,
        "ports": ports,
        "devices": devices,
        "active": active,
        "dummies": dummies // 2,
        "resistors": resistors,
        "capacitors": capacitors,
        "net": net,
        "w": active[0]["values"]["w"],
        "l": active[0]["values"]["l"],
    }


# Hand values

def stub_squares(l_um, geometry):
    """Poly squares from the diffusion edge to the contact: the finger's own poly, then the pad."""
    pad_start = geometry["pad_start"]
    return pad_start / l_um + (geometry["contact_start"] - pad_start) / (2 * max(geometry["pad_half_min"], l_um / 2))


def hand_values(cell, ends, kit, cgd_devices):
    """Rg parts in ohm from the drawn geometry and the kit's values, and Cgd in F."""
    fingers = len(cell["active"])
    w_um, l_um = cell["w"] * 1e6, cell["l"] * 1e6
    sheet = kit["poly_sheet"]
    channel = sheet * w_um / ((3 if ends == 1 else 12) * fingers * l_um)
    geometry = cell["geometry"]
    stub = sheet * stub_squares(l_um, geometry) / (fingers * ends)
    contacts = kit["poly_contact"] / (fingers * ends)

    # Every finger draws the same current, so each bus segment carries the fingers beyond it.
    bus_width = geometry["bus_width"]
    segment = kit["metal1_sheet"] * geometry["pitch"] / bus_width
    beyond = (fingers - 1) * (2 * fingers - 1) / (6 * fingers)
    bus = (kit["metal1_sheet"] * geometry["bus_lead"] / bus_width + segment * beyond) / ends

    net = cell["net"]
    gate_drain = sum(c for _, a, b, c in cell["capacitors"] if {net(a), net(b)} == {"G", "D"})
    return {
        "fingers": fingers,
        "channel": channel,
        "stub": stub,
        "contacts": contacts,
        "bus": bus,
        "wiring": contacts + bus,
        "poly": channel + stub,
        "total": contacts + bus + channel + stub,
        "cgd_devices": cgd_devices,
        "cgd_wiring": gate_drain,
        "cgd": cgd_devices + gate_drain,
    }


# Decks

def sections_for(cell, kit):
    """Most sections up to MAX_SECTIONS that keep each sub-device at or above the model's least width."""
    sections = min(MAX_SECTIONS, int(math.floor(cell["w"] / kit["wmin"] + 1e-9)))
    if sections < 1:
        raise AnalysisError(f"w = {cell['w'] * 1e6:g} um is under the model's least width")
    return sections


def subcircuit(cell, ends, kit, mode, sections, gate_caps):
    """The cell as a subcircuit, and the names of the devices whose operating point is printed.

    Mode extracted keeps the netlist's own devices. The other modes split every finger into
    SECTIONS sub-devices of W/SECTIONS: full puts them behind the finger's poly ladder, wiring
    ties them to the finger's gate node, and shorted also joins every node of the gate net into G.
    Without GATE_CAPS the capacitors on the gate net are left out, so that the whole gate current
    reaches the devices."""
    net = cell["net"]
    w_um, l_um = cell["w"] * 1e6, cell["l"] * 1e6
    section = kit["poly_sheet"] * (w_um / sections) / l_um
    stub = kit["poly_sheet"] * stub_squares(l_um, cell["geometry"])

    def node(name):
        return "G" if mode == "shorted" and net(name) == "G" else name

    lines = [f".subckt gate_dut {' '.join(cell['ports'])}"]
    probes = []
    for index, device in enumerate(cell["devices"]):
        drain, gate, source, body = device["nodes"]
        values = device["values"]
        if mode == "extracted" or device not in cell["active"]:
            if device in cell["active"]:
                probes.append(device["name"].lower())
            given = " ".join(f"{key}={value:.6g}" for key, value in values.items())
            lines.append(f"{device['name']} {drain} {gate} {source} {body} {MODEL} {given}")
            continue

        tap = node(gate)
        split = {key: values.get(key, 0.0) / sections for key in ("ad", "as", "pd", "ps")}
        ladder = [tap] + [f"{gate}_f{index}_{part}" for part in range(1, sections + 1)]
        for part in range(1, sections + 1):
            feed = ladder[part] if mode == "full" else tap
            lines.append(
                f"XG{index}S{part} {drain} {feed} {source} {body} {MODEL} w={cell['w'] / sections:.6g} l={cell['l']:.6g} "
                f"ad={split['ad']:.6g} as={split['as']:.6g} pd={split['pd']:.6g} ps={split['ps']:.6g} pre_layout=0")
        if mode != "full":
            continue

        # Each sub-device sits at the middle of its section; the far end of a one-ended finger is open.
        resistances = [stub + section / 2] + [section] * (sections - 1)
        if ends == 2:
            ladder.append(tap)
            resistances.append(section / 2 + stub)
        for part, value in enumerate(resistances):
            lines.append(f"RP{index}_{part} {ladder[part]} {ladder[part + 1]} {value:.9g}")

    for name, a, b, value in cell["resistors"]:
        if node(a) != node(b):
            lines.append(f"{name} {node(a)} {node(b)} {value:.9g}")
    for name, a, b, value in cell["capacitors"]:
        if (gate_caps or "G" not in (net(a), net(b))) and node(a) != node(b):
            lines.append(f"{name} {node(a)} {node(b)} {value:.9g}")
    lines.append(".ends gate_dut")
    return lines, probes


def deck(cell, ends, kit, mode, sections, gate_caps):
    """Y11 with the drain AC-shorted and Y12 with the gate AC-grounded, at VGS and VDS."""
    body, probes = subcircuit(cell, ends, kit, mode, sections, gate_caps)
    top = {"D": "d", "G": "g", "S": "0", "VSS": "0"}
    start, stop, points = SWEEP
    control = [".control", "set num_threads=1", "set wr_vecnames", "option numdgt=15"]
    if probes:
        control.append("op")
        for probe in probes:
            control.append(f"print @n.xdut.{probe}.nsg13_lv_nmos[cgd] @n.xdut.{probe}.nsg13_lv_nmos[cgdol]")
    control += [
        f"ac lin {points} {start:g} {stop:g}",
        "let y = -i(vg)",
        "wrdata y11.txt y",
        "alter @vg[acmag]=0",
        "alter @vd[acmag]=1",
        f"ac lin {points} {start:g} {stop:g}",
        "let y = -i(vg)",
        "wrdata y12.txt y",
        "echo gate_analysis done",
        ".endc",
    ]
    lines = [f"* gate analysis of {cell['name']}, {ends} gate end(s), mode {mode}, gate net capacitors {gate_caps}",
             ".lib cornerMOSlv.lib mos_tt", ".temp 27"]
    lines += body
    lines += [f"Xdut {' '.join(top.get(port, port) for port in cell['ports'])} gate_dut",
              f"vg g 0 dc {VGS} ac 1", f"vd d 0 dc {VDS} ac 0"]
    return "\n".join(lines + control + [".end", ""]), probes


def read_columns(path):
    """Frequency and complex value from ngspice's wrdata file."""
    text = read_text(path, "ngspice output")
    rows = []
    for line in text.splitlines()[1:]:
        words = line.split()
        try:
            frequency, real, imaginary = map(float, words)
        except ValueError:
            raise AnalysisError(f"{path}: garbled line '{line}'") from None
        rows.append((frequency, complex(real, imaginary)))
    if not rows:
        raise AnalysisError(f"{path} holds no data")
    return rows


def simulate(folder, text, kit_root):
    """One ngspice run in a folder of its own, with the kit's .spiceinit."""
    log = run_ngspice(folder, text, kit_root, outputs=("y11.txt", "y12.txt"))
    if "gate_analysis done" not in log:
        raise AnalysisError(f"ngspice stopped before the end of the deck in {folder}")
    return log, read_columns(folder / "y11.txt"), read_columns(folder / "y12.txt")


def operating_capacitance(log, probes):
    """Sum of cgd and cgdol over the devices whose operating point the run printed."""
    printed = re.findall(r"(?m)^@n\.xdut\.(\w+)\.nsg13_lv_nmos\[(cgd|cgdol)\]\s*=\s*(\S+)", log)
    if sorted(name for name, _, _ in printed) != sorted(probes * 2):
        raise AnalysisError(f"ngspice printed {len(printed)} of {2 * len(probes)} operating-point values")
    return sum(float(value) for _, _, value in printed)


def analyse(path, ends, kit, params, kit_root, runs):
    """Every run of one netlist, the measured figures at FREQUENCY, their flatness and the hand values."""
    cell = with_geometry(read_cell(path), params)
    sections = sections_for(cell, kit)
    folder = runs / f"{cell['name']}-{ends}end"

    def run(key):
        mode, gate_caps = key
        text, probes = deck(cell, ends, kit, mode, sections, gate_caps)
        name = mode + ("_with_gate_caps" if gate_caps else "")
        return key, (probes, *simulate(folder / name, text, kit_root))

    with ThreadPoolExecutor(max_workers=len(RUNS)) as pool:
        results = dict(pool.map(run, RUNS))

    def rin(key):
        return {frequency: (1.0 / y11).real for frequency, y11 in results[key][2]}

    full, wiring, shorted = rin(("full", False)), rin(("wiring", False)), rin(("shorted", False))
    loaded_full, loaded_shorted = rin(("full", True)), rin(("shorted", True))
    if not (set(full) == set(wiring) == set(shorted) == set(loaded_full) == set(loaded_shorted)):
        raise AnalysisError(f"the runs of {cell['name']} do not share one sweep")
    at = [frequency for frequency in full if math.isclose(frequency, FREQUENCY)]
    if not at:
        raise AnalysisError(f"the sweep of {cell['name']} misses {FREQUENCY:g} Hz")
    at = at[0]
    total = {frequency: full[frequency] - shorted[frequency] for frequency in full}

    probes, log, _, y12 = results[("extracted", True)]
    cgd = {frequency: -y.imag / (2 * math.pi * frequency) for frequency, y in y12}
    return {
        "cell": cell,
        "ends": ends,
        "sections": sections,
        "folder": folder,
        "measured": {
            "wiring": wiring[at] - shorted[at],
            "poly": full[at] - wiring[at],
            "total": total[at],
            "cgd": cgd[at],
            "shorted": shorted[at],
            "loaded": loaded_full[at] - loaded_shorted[at],
        },
        "flatness": {
            "total": largest_deviation(list(total.values()), total[at]),
            "cgd": largest_deviation(list(cgd.values()), cgd[at]),
        },
        "hand": hand_values(cell, ends, kit, operating_capacitance(log, probes)),
    }


def report(results, kit, tolerance, judged=True):
    """The printed comparison, and whether every row holds."""
    lines = [
        f"gate analysis: {MODEL} mos_tt, 27 C, VGS = {VGS} V, VDS = {VDS} V, at {FREQUENCY / 1e9:g} GHz",
        f"GatPoly {kit['poly_sheet']:g} ohm/sq (kit ITF), poly contact {kit['poly_contact']:g} ohm and "
        f"Metal1 {kit['metal1_sheet']:g} ohm/sq (Magic's extraction rules)",
    ]
    passed = True
    table = [("cell", "ends", "figure", "measured", "hand", "ratio", "verdict")]
    for result in results:
        cell, hand, measured = result["cell"], result["hand"], result["measured"]
        w_um = cell["w"] * 1e6
        lines.append(
            f"{cell['name']}, {result['ends']} gate end(s): {hand['fingers']} fingers of {w_um:g} um x "
            f"{cell['l'] * 1e6:g} um, {result['sections']} sections of {w_um / result['sections']:.4g} um per "
            f"finger, runs in {result['folder']}")
        if judged:
            lines += [
                f"  hand Rg: channel poly {hand['channel']:.4f}, pad stubs {hand['stub']:.4f}, contacts "
                f"{hand['contacts']:.4f}, Metal1 gate bus {hand['bus']:.4f} ohm",
                f"  hand Cgd: model {hand['cgd_devices'] * 1e15:.3f} fF (cgd + cgdol at the operating point) "
                f"+ extracted gate-drain wiring {hand['cgd_wiring'] * 1e15:.3f} fF",
            ]
        lines += [
            f"  Re(Zin) with the gate net shorted: {measured['shorted']:.4f} ohm from the source and drain "
            f"resistance, taken off every Rg figure",
            f"  with the gate net's wiring capacitance in place, the gate network adds {measured['loaded']:.4f} "
            f"ohm to Re(Zin)",
        ]
        for key, label, scale in ROWS:
            if judged:
                ratio, ok = judge(measured[key], hand[key], tolerance)
                passed &= ok
                row = (f"{hand[key] * scale:.4g}", f"{ratio:.3f}", "pass" if ok else "MISS")
            else:
                row = ("-", "-", "not judged")
            table.append((cell["name"], str(result["ends"]), label, f"{measured[key] * scale:.4g}", *row))
        for key, label in (("total", "Rg"), ("cgd", "Cgd")):
            flat = result["flatness"][key] <= FLATNESS
            passed &= flat
            table.append((cell["name"], str(result["ends"]), f"{label} flat from 0.5 to 2 GHz",
                          f"{100 * result['flatness'][key]:.3f}%", f"{100 * FLATNESS:g}%", "-",
                          "pass" if flat else "MISS"))
    widths = [max(len(row[i]) for row in table) for i in range(len(table[0]))]
    for row in table:
        lines.append("  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip())
    if judged:
        lines.append(f"within {100 * tolerance:g}% of the hand values: {'pass' if passed else 'MISS'}")
    else:
        lines.append(f"measured only: flatness {'pass' if passed else 'MISS'}")
    return "\n".join(lines), passed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--two-ended", type=Path, action="append", default=[], metavar="NETLIST",
                        help="extracted netlist of a device with gate contacts at both ends")
    parser.add_argument("--one-ended", type=Path, action="append", default=[], metavar="NETLIST",
                        help="extracted netlist of a device with gate contacts at one end")
    parser.add_argument("--params", type=Path, required=True,
                        help="drawn geometry from tclsh analyses/gate_params.tcl")
    parser.add_argument("--runs", type=Path, default=ROOT / "build/sim/gate_analysis",
                        help="folder for the ngspice runs")
    parser.add_argument("--tolerance", type=float, default=TOLERANCE)
    parser.add_argument("--measure-only", action="store_true",
                        help="print the figures without judging them, for a device folded into rows, "
                             "whose gate bus the hand value does not describe")
    args = parser.parse_args(argv)
    jobs = [(path, 2) for path in args.two_ended] + [(path, 1) for path in args.one_ended]
    if not jobs:
        parser.error("give at least one --two-ended or --one-ended netlist")
    try:
        paths = kit_paths()
        kit = kit_data(paths)
        params = read_params(args.params)
        results = [analyse(path, ends, kit, params, paths["kit"], args.runs) for path, ends in jobs]
        text, passed = report(results, kit, args.tolerance, judged=not args.measure_only)
    except NetlistError as error:
        print(f"gate_analysis: {error}", file=sys.stderr)
        return 2
    print(text)
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
