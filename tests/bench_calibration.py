"""Runs a bench deck on a calibration network in place of the LNA."""

import math
import re
import tempfile
from pathlib import Path

from lomprim.ngspice import run_ngspice
from lomprim.spice_netlist import NetlistError

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "build" / "benches"
CASES = Path(__file__).resolve().parent / "cases"

DUT = "lna"
PORTS = "INP INN OUTP OUTN IBIAS VDD VSS"
FIGURES = {
    "dc": ["idd_ma"],
    "ac": ["gain_db", "bw_ghz", "s11_db", "s11_term_db", "s12_db"],
    "noise": ["nf_db"],
    "sparam": ["k_min", "s11_term_db"],
    "cm": ["k_min", "k_min_ghz", "gain_db"],
    "ip3": ["iip3_dbm"],
}

DB_TOLERANCE = 0.2
RELATIVE_TOLERANCE = 0.02

VALUE = re.compile(r"(?m)^[ \t]*([A-Za-z_]\w*)[ \t]*=[ \t]*(\S*)")


class BenchError(NetlistError):
    pass


def close_enough(name, measured, hand):
    """0.2 dB on a figure in dB, 2% on any other."""
    if re.search(r"_db[a-z]*$", name):
        return abs(measured - hand) <= DB_TOLERANCE
    return abs(measured - hand) <= RELATIVE_TOLERANCE * abs(hand)


def _blocks(lines):
    """(name, first, last) of each .subckt ... .ends in the deck's lines."""
    found, opened = [], []
    for number, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        first = words[0].lower()
        if first == ".subckt" and len(words) > 1:
            opened.append((words[1].lower(), number))
        elif first == ".ends":
            if not opened:
                raise BenchError(f"line {number + 1}: .ends without .subckt")
            name, start = opened.pop()
            found.append((name, start, number))
    if opened:
        raise BenchError(f".subckt {opened[-1][0]} has no .ends")
    return found


def _instances(lines):
    """Names of the subcircuits that X lines in LINES call."""
    called, control = [], False
    for line in lines:
        words = line.split()
        if not words:
            continue
        first = words[0].lower()
        control = first == ".control" or (control and first != ".endc")
        if control or first[0] != "x":
            continue
        plain = [word for word in words[1:] if "=" not in word]
        if plain:
            called.append(plain[-1].lower())
    return called


def without_dut(text, dut=DUT):
    """The deck with the DUT's own subcircuit, and every subcircuit that only it called, taken out."""
    lines = text.split("\n")
    blocks = _blocks(lines)
    nested = {(start, end) for _, start, end in blocks
              if any(outer_start < start and end < outer_end for _, outer_start, outer_end in blocks)}
    blocks = [block for block in blocks if (block[1], block[2]) not in nested]
    inside = {number for _, start, end in blocks for number in range(start, end + 1)}
    top = [line for number, line in enumerate(lines) if number not in inside]
    if dut not in _instances(top):
        raise BenchError(f"the deck instantiates no {dut}")

    bodies = {name: lines[start:end + 1] for name, start, end in blocks}
    reached, todo = set(), [name for name in _instances(top) if name != dut]
    while todo:
        name = todo.pop()
        if name in reached or name not in bodies:
            continue
        reached.add(name)
        todo += [called for called in _instances(bodies[name][1:-1]) if called != dut]

    kept = set(range(len(lines))) - inside
    for name, start, end in blocks:
        if name in reached:
            kept |= set(range(start, end + 1))
    return "\n".join(lines[number] for number in sorted(kept))


def prepare(deck, network, temp=27, patches=()):
    """The text that ngspice runs: the deck with the network as its DUT, at vdd 1.2 V and ibias 100 uA."""
    deck, network = Path(deck), Path(network)
    if not deck.is_file():
        raise BenchError(f"{deck} is missing: run make benches")
    if not network.is_file():
        raise BenchError(f"{network} is missing")
    cell = network.read_text()
    if not re.search(rf"(?im)^\.subckt\s+{DUT}\s+{PORTS}\s*$", cell):
        raise BenchError(f"{network.name} has no .subckt {DUT} {PORTS}")

    body = without_dut(deck.read_text())
    for old, new in patches:
        if body.count(old) != 1:
            raise BenchError(f"'{old}' is in the deck {body.count(old)} times, not once")
        body = body.replace(old, new)

    # The deck's first line is its title, and its .end moves below the network.
    lines = [line for line in body.split("\n")[1:] if line.strip().lower() != ".end"]
    head = [f"* {deck.stem} on {network.stem}", f".temp {temp}", ".param vdd=1.2 ibias=100u", cell.strip()]
    return "\n".join(head + lines + [".end", ""])


def figures(log, names):
    """{name: value} of the NAME = VALUE lines that the deck printed. Each name must be printed once, as a number."""
    printed = {}
    for name, value in VALUE.findall(log):
        printed.setdefault(name.lower(), []).append(value)
    found = {}
    for name in names:
        values = printed.get(name, [])
        if len(values) != 1:
            raise BenchError(f"{name} printed {len(values)} times, not once")
        try:
            number = float(values[0].rstrip(","))
        except ValueError:
            raise BenchError(f"{name} = {values[0]!r} is not a number") from None
        if not math.isfinite(number):
            raise BenchError(f"{name} = {values[0]} is not a finite number")
        found[name] = number
    return found


def measure(bench, network, temp=27, patches=(), deck=None):
    """The figures of BENCH (dc, ac, noise, sparam, cm, ip3) on the network in tests/cases/NETWORK."""
    deck = Path(deck or BENCHES / f"tb_{bench}.spice")
    text = prepare(deck, CASES / network, temp, patches)

    # Plain ngspice without the kit, since the networks hold no kit devices
    with tempfile.TemporaryDirectory(prefix="calibration-") as folder:
        try:
            log = run_ngspice(Path(folder) / "run", text)
        except NetlistError as error:
            raise BenchError(f"{deck.name} on {network}: {error}") from None
    return figures(log, FIGURES[bench])
