"""Resistor mesh of a cell's plates from its GDS, with the capacitance between its ports spread over it"""

import bisect
import math

import klayout.db as db

from lomprim.layout_nets import CONDUCTORS, VIAS, CannotCheck, read_cell
from lomprim.spice_netlist import NetlistError, Nets, read_subckt, spice_value

PORTS = ("PLUS", "MINUS")
STEP = 0.5  # um, the longest side of a grid cell
PIN_PURPOSE = 2

# Magic writes labels on a metal's text purpose (25); KLayout's PCells use the pin purpose (2).
LABEL_PURPOSES = (25, 2)


class MeshError(NetlistError):
    pass


def grid_lines(edges, step):
    """Sorted coordinates that hold every edge, no two of them further apart than STEP."""
    lines = []
    for low, high in zip(edges, edges[1:]):
        parts = max(1, math.ceil((high - low) / step - 1e-9))
        lines += [low + (high - low) * k / parts for k in range(parts)]
    return lines + [edges[-1]]


def shapes(layout, cell, spec, purpose=None):
    """Region of the cell's shapes on a layer, empty where the layout has no such layer."""
    number, datatype = spec
    index = layout.find_layer(number, datatype if purpose is None else purpose)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def read_plates(layout, cell, metals, where):
    """Merged region of each plate metal, none of them empty."""
    plates = {}
    for metal in metals:
        if metal not in CONDUCTORS:
            raise MeshError(f"{metal} is no conducting layer of the kit")
        region = shapes(layout, cell, CONDUCTORS[metal]).merged()
        if region.is_empty():
            raise MeshError(f"no {metal} in {where}")
        plates[metal] = region
    return plates


def read_pins(layout, cell, metals, where):
    """{port: [(metal, pin polygon)]} of the pin shapes that hold each port's label."""
    dbu = layout.dbu
    pins = {port: [] for port in PORTS}
    for metal in metals:
        number = CONDUCTORS[metal][0]
        boxes = list(shapes(layout, cell, CONDUCTORS[metal], PIN_PURPOSE).each())
        for purpose in LABEL_PURPOSES:
            index = layout.find_layer(number, purpose)
            if index is None:
                continue
            for found in cell.begin_shapes_rec(index):
                if not found.shape().is_text():
                    continue
                text = found.shape().text.transformed(found.trans())
                if text.string not in pins:
                    continue
                held = [box for box in boxes if box.inside(db.Point(text.x, text.y))]
                if not held:
                    raise MeshError(f"the {text.string} label at ({text.x * dbu:g}, {text.y * dbu:g}) um "
                                    f"lies on no {metal} pin shape")
                pins[text.string] += [(metal, box) for box in held]
    for port, found in pins.items():
        if not found:
            raise MeshError(f"no {port} pin on {', '.join(metals)} in {where}")
    return pins


class Mesh:
    """A node for every grid cell on a plate, sheet resistance between neighbours and vias between plates."""

    def __init__(self, gds, name, metals, vias, sheet, via_r, step=STEP):
        try:
            layout, cell = read_cell(gds, name)
        except CannotCheck as error:
            raise MeshError(str(error)) from None
        self.metals = list(metals)
        self.step = step
        self.capacitors = self.area = None
        self.dbu = layout.dbu
        for via in vias:
            _, below, above = VIAS[via]
            if below[0] not in self.metals or above not in self.metals:
                raise MeshError(f"{via} joins {below[0]} and {above}, which are not both meshed")

        where = f"{name} of {gds}"
        plates = read_plates(layout, cell, self.metals, where)
        pins = read_pins(layout, cell, self.metals, where)
        self.grid(plates, pins)
        self.place_cells(plates, pins)
        self.resistors = []
        self.add_sheets(sheet)
        self.vias = {}
        for via in vias:
            self.add_vias(layout, cell, via, via_r[via])
        self.find_nets()

    def grid(self, plates, pins):
        """Grid lines at every edge of the plates and pins."""
        xs, ys = set(), set()
        regions = list(plates.values()) + [db.Region(box) for found in pins.values() for _, box in found]
        for region in regions:
            for edge in region.edges().each():
                xs |= {edge.x1 * self.dbu, edge.x2 * self.dbu}
                ys |= {edge.y1 * self.dbu, edge.y2 * self.dbu}
        self.xs = grid_lines(sorted(xs), self.step)
        self.ys = grid_lines(sorted(ys), self.step)

    def place_cells(self, plates, pins):
        """A node for each cell on metal; the cells under a pin are its port's node."""
        self.node = {}
        self.cells = {}
        for metal in self.metals:
            polygons = [polygon.to_dtype(self.dbu) for polygon in plates[metal].each()]
            own = [(port, box.to_dtype(self.dbu)) for port, found in pins.items() for layer, box in found
                   if layer == metal]
            covered = {port: False for port, _ in own}
            for i in range(len(self.xs) - 1):
                for j in range(len(self.ys) - 1):
                    centre = db.DPoint(*self.centre(i, j))
                    if not any(polygon.inside(centre) for polygon in polygons):
                        continue
                    ports = {port for port, box in own if box.inside(centre)}
                    if len(ports) > 1:
                        raise MeshError(f"PLUS and MINUS pins overlap on {metal} at {self.at(i, j)}")
                    for port in ports:
                        covered[port] = True
                    self.node[metal, i, j] = ports.pop() if ports else f"mesh_{metal}_{i}_{j}"
            for port, done in covered.items():
                if not done:
                    raise MeshError(f"the {port} pin on {metal} covers no {metal}")
            self.cells[metal] = sum(1 for key in self.node if key[0] == metal)

    def add_sheets(self, sheet):
        """Two half cells in series between neighbours; a pin's half counts nothing, since the pin is one node."""
        for (metal, i, j), node in self.node.items():
            for di, dj in ((1, 0), (0, 1)):
                other = self.node.get((metal, i + di, j + dj))
                if other is None or other == node:
                    continue
                if di:
                    length = self.half(node, self.width(i)) + self.half(other, self.width(i + 1))
                    across = self.height(j)
                else:
                    length = self.half(node, self.height(j)) + self.half(other, self.height(j + 1))
                    across = self.width(i)
                if length == 0:
                    raise MeshError(f"PLUS and MINUS pins touch on {metal} at {self.at(i, j)}")
                self.resistors.append((node, other, sheet[metal] * length / across))

    def add_vias(self, layout, cell, via, resistance):
        """Each cut between the cells that its middle lies in; cuts in one pair of cells in parallel."""
        spec, below, above = VIAS[via]
        counts = {}
        for box in shapes(layout, cell, spec).each():
            middle = box.bbox().center()
            x, y = middle.x * self.dbu, middle.y * self.dbu
            i = bisect.bisect_right(self.xs, x) - 1
            j = bisect.bisect_right(self.ys, y) - 1
            for metal in (below[0], above):
                if (metal, i, j) not in self.node:
                    raise MeshError(f"{via} at ({x:g}, {y:g}) um lands on no {metal}")
            ends = (self.node[below[0], i, j], self.node[above, i, j])
            counts[ends] = counts.get(ends, 0) + 1
        self.vias[via] = sum(counts.values())
        for (low, high), count in counts.items():
            if low != high:
                self.resistors.append((low, high, resistance / count))

    def find_nets(self):
        """The port that each node reaches; every cell must reach one."""
        nets = Nets()
        for low, high, _ in self.resistors:
            nets.join(low, high)
        self.joined = nets.find("PLUS") == nets.find("MINUS")
        self.net = {}
        for (metal, i, j), node in self.node.items():
            reached = [port for port in PORTS if nets.find(node) == nets.find(port)]
            if not reached:
                raise MeshError(f"{metal} at {self.at(i, j)} reaches neither PLUS nor MINUS")
            self.net[node] = reached[0] if len(reached) == 1 else None

    def centre(self, i, j):
        return (self.xs[i] + self.xs[i + 1]) / 2, (self.ys[j] + self.ys[j + 1]) / 2

    def at(self, i, j):
        x, y = self.centre(i, j)
        return f"({x:g}, {y:g}) um"

    def width(self, i):
        return self.xs[i + 1] - self.xs[i]

    def height(self, j):
        return self.ys[j + 1] - self.ys[j]

    @staticmethod
    def half(node, length):
        return 0.0 if node in PORTS else length / 2

    def facing(self):
        """(PLUS node, MINUS node, area in um2) where the ports' cells overlap on neighbouring metals."""
        pairs = []
        for lower, upper in zip(self.metals, self.metals[1:]):
            for (metal, i, j), node in self.node.items():
                if metal != lower:
                    continue
                other = self.node.get((upper, i, j))
                if other is None:
                    continue
                nets = (self.net[node], self.net[other])
                if set(nets) == set(PORTS):
                    plus, minus = (node, other) if nets[0] == "PLUS" else (other, node)
                    pairs.append((plus, minus, self.width(i) * self.height(j)))
        return pairs

    def subcircuit(self, cell, body=None):
        """The .subckt CELL with the PLUS-MINUS capacitors of BODY spread over the mesh's facing cells.

        Without BODY it holds the mesh's resistors alone, for PLUS and MINUS on one conductor."""
        lines = [f".subckt {cell} PLUS MINUS"]
        lines += [f"Rmesh{k} {low} {high} {r:.6e}" for k, (low, high, r) in enumerate(self.resistors)]
        if body is None:
            return "\n".join(lines + [f".ends {cell}"]) + "\n"

        # Capacitance straight between the ports, and the lines that stay as they are
        between = 0.0
        for words in body:
            kind = words[0][0].upper()
            if kind in "RCL":
                if len(words) < 4:
                    raise MeshError(f"garbled element in {cell}: {' '.join(words)}")
                value = spice_value(words[3])
                if kind == "R" and set(words[1:3]) & set(PORTS):
                    raise MeshError(f"{cell} already holds the resistor {words[0]} on a port, "
                                    "which the mesh would count twice")
                if kind == "C" and set(words[1:3]) == set(PORTS):
                    between += value
                    continue
            lines.append(" ".join(words))
        if between == 0:
            raise MeshError(f"no capacitor between PLUS and MINUS in {cell}")
        if self.joined:
            raise MeshError(f"PLUS and MINUS are one conductor in the mesh of {cell}")

        # Spread by the area of each facing pair
        pairs = self.facing()
        self.area = sum(pair[2] for pair in pairs)
        if self.area == 0:
            raise MeshError(f"PLUS and MINUS face each other nowhere in the mesh of {cell}")
        lines += [f"Cmesh{k} {plus} {minus} {between * area / self.area:.6e}"
                  for k, (plus, minus, area) in enumerate(pairs)]
        self.capacitors = len(pairs)
        return "\n".join(lines + [f".ends {cell}"]) + "\n"

    def summary(self):
        parts = {"grid step (um)": self.step, "grid columns": len(self.xs) - 1, "grid rows": len(self.ys) - 1}
        parts.update({f"cells on {metal}": count for metal, count in self.cells.items()})
        parts.update({f"{via} cuts": count for via, count in self.vias.items()})
        parts["resistors"] = len(self.resistors)
        if self.capacitors is not None:
            parts["capacitors between facing cells"] = self.capacitors
            parts["facing area (um2)"] = self.area
        return parts


def read_body(path, cell):
    """Element lines of the .subckt CELL, which must have the ports PLUS and MINUS."""
    ports, body = read_subckt(path, cell)
    if sorted(ports) != sorted(PORTS):
        raise MeshError(f".subckt {cell} in {path} has the ports {' '.join(ports)}, not PLUS and MINUS")
    return body
