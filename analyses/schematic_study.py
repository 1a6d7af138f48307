# Schematic-level runs of the LNA through signoff sim, written to doc/reports/schematic_study.txt
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
REPORT = ROOT / "doc/reports/schematic_study.txt"
WORK = ROOT / "build/study"

LOCKED = "tt,slow_hot,fast_cold"
RF_BENCHES = ["ac", "noise", "sparam", "ip3"]
ALLOWANCE = ["cwire_in=50f", "cwire_out=40f"]

# Crossings of the specification's ranges: (name, config, corner, settings)
CROSSINGS = [
    ("ss, -40 C, 1.14 V, 90 uA, wcs", "lna", "slow_hot", ["temp=-40"]),
    ("ff, 85 C, 1.2 V, 110 uA, bcs", "lna", "fast_cold", ["temp=85", "vdd=1.2"]),
    ("ff, 85 C, 1.14 V, 90 uA, bcs", "lna", "fast_cold", ["temp=85", "vdd=1.14", "ibias=90e-6"]),
    ("ss, 85 C, 1.14 V, 110 uA, bcs", "study", "slow_fast_passives", []),
    ("ff, -40 C, 1.26 V, 90 uA, wcs", "study", "fast_slow_passives", []),
]

CN_FACTORS = [0.3, 0.4, 0.5, 0.55, 0.6, 0.7, 0.9, 1.1]

# Attempts at the stability row, each a variant of the drawn sizes
ATTEMPTS = [
    ("RF 2.8 um long (about 395 ohm)", ["rf_l=2.8e-6"]),
    ("RF 3.5 um long (about 490 ohm)", ["rf_l=3.5e-6"]),
    ("CC of two 20 um plates (about 1.2 pF)", ["cc_w=20u", "cc_l=20u"]),
]

# cap_cmim per um2 and per um of edge, from the kit's typical model
CMIM_AREA_FF = 1.5
CMIM_EDGE_FF = 0.04

LINE = re.compile(r"^(\w+) (\w+)((?: [\w.]+=[^\s:,]+)*): (.+)$")
FIGURE = re.compile(r"^(\w+)=(\S+)$")


def parse(text):
    """Reads 'BENCH CORNER [settings]: name=value, ...' lines into {(bench, corner, settings): {name: value}}."""
    results = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match:
            continue
        bench, corner, settings, figures = match.groups()
        values = {}
        for item in figures.split(", "):
            figure = FIGURE.match(item.strip())
            if not figure:
                raise ValueError(f"unreadable figure '{item}' in: {line}")
            values[figure.group(1)] = float(figure.group(2))
        results[(bench, corner, settings.strip())] = values
    return results


def simulate(config, benches, corners, settings=(), netlist=None, out="run"):
    command = ["signoff", "sim", f"signoff/{config}.toml", *benches, "--schematic", "--corner", corners,
               "--samples", "0", "-j", "8", "--out", str(WORK / out)]
    for setting in settings:
        command += ["--at", setting]
    if netlist:
        command += ["-D", f"dut_netlist={netlist}"]
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=3600)
    text = run.stdout + run.stderr
    # signoff sim exits 1 where a row is missed, which a sweep expects.
    if run.returncode not in (0, 1) or "SIGNOFF ERROR" in text or "ngspice:" in text or "Traceback" in text:
        raise RuntimeError(f"{' '.join(command)} failed:\n{text}")
    results = parse(text)
    for bench in benches:
        for corner in corners.split(","):
            if not any(key[0] == bench and key[1] == corner for key in results):
                raise RuntimeError(f"no figures from {bench} at {corner}:\n{text}")
    return results


def cmim_side(femtofarads):
    """Square cap_cmim side in um for a capacitance, on a 0.05 um step."""
    side = (-4 * CMIM_EDGE_FF + (16 * CMIM_EDGE_FF ** 2 + 4 * CMIM_AREA_FF * femtofarads) ** 0.5) / (2 * CMIM_AREA_FF)
    return round(side * 20) / 20


def variant(name, sizes):
    """Writes and netlists a variant schematic; returns its LVS netlist."""
    folder = WORK / "variants" / name
    folder.mkdir(parents=True, exist_ok=True)
    schematic = folder / "lna.sch"
    subprocess.run([sys.executable, str(ROOT / "scripts/lna_schematic.py"), f"out={schematic}", *sizes], check=True)
    netlist = folder / "lna.spice"
    netlist.unlink(missing_ok=True)
    subprocess.run(["xschem", "--rcfile", str(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/xschem/xschemrc"), "-n", "-s", "-q", "-x",
                    "--tcl", "set undo_type memory; set lvs_netlist 1", "-o", str(folder), "-N", "lna.spice",
                    str(schematic)], cwd=ROOT, capture_output=True, timeout=300, check=True)
    if ".subckt lna " not in netlist.read_text():
        raise RuntimeError(f"no .subckt lna in {netlist}")
    return netlist.relative_to(ROOT)


def row(cells, widths):
    return "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()


def table(title, header, rows):
    widths = [max(len(str(line[i])) for line in [header, *rows]) for i in range(len(header))]
    lines = [title, "", row(header, widths), row(["-" * width for width in widths], widths)]
    lines += [row(line, widths) for line in rows]
    return "\n".join(lines) + "\n"


def figure(results, bench, corner, name, settings=""):
    for (got_bench, got_corner, got_settings), values in results.items():
        if got_bench == bench and got_corner == corner and settings in got_settings:
            return values[name]
    raise KeyError(f"{bench}.{name} at {corner} {settings}")


def main():
    sections = []
    columns = [("dc", "idd_ma"), ("ac", "gain_db"), ("ac", "bw_ghz"), ("ac", "s11_db"), ("ac", "s11_term_db"),
               ("noise", "nf_db"), ("ac", "s12_db"), ("sparam", "k_min"), ("ip3", "iip3_dbm")]
    header = ["corner", "IDD mA", "gain dB", "bw GHz", "S11 dB", "S11 term dB", "NF dB", "S12 dB", "K min",
              "IIP3 dBm"]

    # Locked corners, bare and with the wiring allowance, which dc does not use
    results = simulate("lna", ["dc", *RF_BENCHES], LOCKED, out="corners")
    rows = [[corner] + [f"{figure(results, bench, corner, name):.3g}" for bench, name in columns]
            for corner in LOCKED.split(",")]
    sections.append(table("Locked corners, schematic as drawn", header, rows))
    results = simulate("lna", RF_BENCHES, LOCKED, ALLOWANCE, out="allowance")
    rows = [[corner] + [f"{figure(results, bench, corner, name):.3g}" for bench, name in columns[1:]]
            for corner in LOCKED.split(",")]
    sections.append(table("Locked corners with 50 fF on each input and 40 fF on each output",
                          [header[0], *header[2:]], rows))

    # Operating point
    results = simulate("study", ["op"], LOCKED, out="op")
    names = ["vin_v", "vpgate_v", "cgd_mn_ff", "cgd_mp_ff", "cgd_sum_ff"]
    rows = [[corner] + [f"{figure(results, 'op', corner, name):.4g}" for name in names] for corner in LOCKED.split(",")]
    sections.append(table("Operating point", ["corner", "V(INP) V", "V(MP gate) V", "Cgd MN fF", "Cgd MP fF",
                                              "Cgd sum fF"], rows))
    cgd_sum = figure(results, "op", "tt", "cgd_sum_ff")

    # Crossings on the shortest benches, the RF ones with the allowance
    rows = []
    for index, (name, config, corner, settings) in enumerate(CROSSINGS):
        supply = simulate(config, ["dc"], corner, settings, out=f"crossing{index}dc")
        results = simulate(config, ["ac", "noise"], corner, [*settings, *ALLOWANCE], out=f"crossing{index}")
        rows.append([name, f"{figure(supply, 'dc', corner, 'idd_ma'):.3g}"]
                    + [f"{figure(results, bench, corner, key):.3g}" for bench, key in columns[1:6]])
    sections.append(table("Crossings, with the wiring allowance on the RF benches", ["crossing", *header[1:7]], rows))

    # CN sweep against the simulated Cgd sum at tt
    rows = []
    for factor in CN_FACTORS:
        side = cmim_side(factor * cgd_sum)
        netlist = variant(f"cn{factor}", [f"cn_w={side}u", f"cn_l={side}u"])
        results = simulate("lna", ["ac", "sparam"], "slow_hot,fast_cold", ALLOWANCE, netlist, out=f"cn{factor}")
        line = [f"{factor}", f"{side}"]
        for corner in ("slow_hot", "fast_cold"):
            line += [f"{figure(results, 'ac', corner, 'bw_ghz'):.3g}", f"{figure(results, 'ac', corner, 's11_db'):.3g}",
                     f"{figure(results, 'ac', corner, 's12_db'):.3g}", f"{figure(results, 'sparam', corner, 'k_min'):.3g}"]
        rows.append(line)
    sections.append(table(f"CN sweep against Cgd sum {cgd_sum:.1f} fF (tt), with the wiring allowance",
                          ["CN/Cgd", "side um", "bw SH", "S11 SH", "S12 SH", "K SH", "bw FC", "S11 FC", "S12 FC",
                           "K FC"], rows))

    # Attempts at the stability row
    rows = []
    for index, (name, sizes) in enumerate(ATTEMPTS):
        netlist = variant(f"attempt{index}", sizes)
        results = simulate("lna", ["ac", "sparam", "noise"], LOCKED, ALLOWANCE, netlist, out=f"attempt{index}")
        for corner in LOCKED.split(","):
            rows.append([name, corner] + [f"{figure(results, bench, corner, key):.3g}"
                                          for bench, key in (("sparam", "k_min"), ("ac", "bw_ghz"), ("ac", "s11_db"),
                                                             ("noise", "nf_db"), ("ac", "s12_db"))])
    sections.append(table("Stability attempts, with the wiring allowance",
                          ["variant", "corner", "K min", "bw GHz", "S11 dB", "NF dB", "S12 dB"], rows))

    REPORT.parent.mkdir(parents=True, exist_ok=True)
    REPORT.write_text("Generated by analyses/schematic_study.py (make study); schematic of lna through signoff sim.\n\n"
                      + "\n".join(sections))
    print(REPORT.read_text())


if __name__ == "__main__":
    main()
