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


def logical_lines(text):
    """Lines with continuations joined, comments and blank lines left out."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation line with nothing to continue")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def read_subckt(path, cell):
    """Ports and element lines, split into words, of the .subckt CELL."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"netlist not readable: {error}") from error
    body, ports, inside = [], None, False
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1] == cell:
            if ports is not None:
                raise NetlistError(f"two subcircuits named {cell}")
            ports, inside = words[2:], True
        elif head == ".ends" and inside:
            inside = False
        elif inside:
            body.append(words)
    if ports is None:
        raise NetlistError(f"no .subckt {cell} in {path}")
    if inside:
        raise NetlistError(f".subckt {cell} has no .ends")
    return ports, body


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

