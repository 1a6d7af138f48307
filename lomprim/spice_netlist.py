"""Reading the extracted SPICE netlists that signoff writes"""

import re
from pathlib import Path

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
            "a": 1e-18}


class NetlistError(Exception):
    """A netlist or run that gives no verdict; the checks' and analyses' errors derive from it."""


def spice_value(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", text.strip().lower())
    if not match:
        raise NetlistError(f"'{text}' is not a number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def read_text(path, what="netlist"):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"{what} not readable: {error}") from error


def statements(text):
    """Raw lines grouped into statements: a line with its '+' continuations, which may follow comments;
    comment and blank lines stand alone."""
    groups, last = [], None
    for raw in text.splitlines(keepends=True):
        line = raw.strip()
        if line.startswith("+"):
            if last is None:
                raise NetlistError("continuation line with nothing to continue")
            last.append(raw)
            continue
        groups.append([raw])
        if line and not line.startswith("*"):
            last = groups[-1]
    return groups


def words_of(statement):
    return " ".join(line.strip().lstrip("+") for line in statement).split()


def logical_lines(text):
    """Lines with continuations joined, comments and blank lines left out."""
    lines = []
    for statement in statements(text):
        first = statement[0].strip()
        if first and not first.startswith("*"):
            lines.append(" ".join([first] + [line.strip()[1:] for line in statement[1:]]))
    return lines


def subckt_span(lines, cell, path, error=NetlistError):
    """Indices of the .subckt CELL line and of its .ends in LINES, each a list of words."""
    start = end = None
    for index, words in enumerate(lines):
        head = words[0].lower() if words else ""
        if head == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            if start is not None:
                raise error(f"two subcircuits named {cell} in {path}")
            start = index
        elif head == ".ends" and start is not None and end is None:
            end = index
    if start is None:
        raise error(f"no .subckt {cell} in {path}")
    if end is None:
        raise error(f".subckt {cell} in {path} has no .ends")
    return start, end


def read_subckt(path, cell):
    """Ports and element lines, split into words, of the .subckt CELL."""
    lines = [line.split() for line in logical_lines(read_text(path))]
    start, end = subckt_span(lines, cell, path)
    return lines[start][2:], lines[start + 1:end]


def read_single_subckt(path):
    """Name, ports and element lines of the one .subckt of an extracted netlist."""
    lines = [line.split() for line in logical_lines(read_text(path))]
    names = [words[1] for words in lines if words[0].lower() == ".subckt" and len(words) > 1]
    if not names:
        raise NetlistError(f"no .subckt in {path}")
    if len(names) > 1:
        raise NetlistError(f"{path} holds {len(names)} .subckt lines, not one")
    start, end = subckt_span(lines, names[0], path)
    outside = [words for words in lines[:start] + lines[end + 1:] if not words[0].startswith(".")]
    if outside:
        raise NetlistError(f"element outside the .subckt: {' '.join(outside[0])}")
    return names[0], lines[start][2:], lines[start + 1:end]


def elements(body, cell, device):
    """DEVICE(words) of every X line, and every resistor and capacitor as (name, node, node, value)."""
    devices, resistors, capacitors = [], [], []
    for words in body:
        kind = words[0][0].upper()
        if kind == "X":
            devices.append(device(words))
        elif kind in "RC":
            if len(words) != 4:
                raise NetlistError(f"garbled element: {' '.join(words)}")
            value = spice_value(words[3])
            if value <= 0:
                raise NetlistError(f"{words[0]} has a value of {words[3]}")
            (resistors if kind == "R" else capacitors).append((words[0], words[1], words[2], value))
        else:
            raise NetlistError(f"unexpected element {words[0]} in .subckt {cell}")
    return devices, resistors, capacitors


def parameters(words):
    found = {}
    for word in words:
        if "=" in word:
            key, value = word.split("=", 1)
            found[key.lower()] = spice_value(value)
    return found


class Nets:
    """Nodes joined through wiring resistors are one net."""

    def __init__(self):
        self.parent = {}

    def find(self, node):
        self.parent.setdefault(node, node)
        while self.parent[node] != node:
            self.parent[node] = self.parent[self.parent[node]]
            node = self.parent[node]
        return node

    def join(self, a, b):
        self.parent[self.find(a)] = self.find(b)

    def port_namer(self, ports, cell, error=NetlistError):
        """A function that names the port a node's net reaches, or ''; two ports on one net are an ERROR."""
        port_of = {}
        for port in ports:
            root = self.find(port)
            if root in port_of:
                raise error(f"{port_of[root]} and {port} are one net in .subckt {cell}")
            port_of[root] = port
        return lambda node: port_of.get(self.find(node), "")

