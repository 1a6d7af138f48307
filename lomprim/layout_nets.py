"""Nets of a GDS cell across the SG13G2 conducting layers, with the labels on each"""

import json
from pathlib import Path

import klayout.db as db

# Conducting layers from Activ and GatPoly up to TopMetal2, and the vias between them
CONDUCTORS = {
    "activ": (1, 0), "gatpoly": (5, 0), "metal1": (8, 0), "metal2": (10, 0), "metal3": (30, 0),
    "metal4": (50, 0), "metal5": (67, 0), "topmetal1": (126, 0), "topmetal2": (134, 0),
}
METALS = ("metal1", "metal2", "metal3", "metal4", "metal5", "topmetal1", "topmetal2")
VIAS = {
    "cont": ((6, 0), ["activ", "gatpoly"], "metal1"),
    "via1": ((19, 0), ["metal1"], "metal2"),
    "via2": ((29, 0), ["metal2"], "metal3"),
    "via3": ((49, 0), ["metal3"], "metal4"),
    "via4": ((66, 0), ["metal4"], "metal5"),
    "topvia1": ((125, 0), ["metal5"], "topmetal1"),
    "topvia2": ((133, 0), ["topmetal1"], "topmetal2"),
}

# Bottom to top, for messages
STACK = ["activ", "gatpoly", "cont", "metal1", "via1", "metal2", "via2", "metal3", "via3", "metal4",
         "via4", "metal5", "topvia1", "topmetal1", "topvia2", "topmetal2"]

# Magic writes labels on a metal's text purpose (25); KLayout's PCells use the pin purpose (2).
LABEL_PURPOSES = (25, 2, 0)


class CannotCheck(Exception):
    pass


def read_json(path):
    """The JSON object in PATH, such as a reference instance's parameter file."""
    try:
        values = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise CannotCheck(f"no parameter file {path}") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise CannotCheck(f"parameter file {path} is unreadable: {error}") from None
    if not isinstance(values, dict):
        raise CannotCheck(f"parameter file {path} is not a JSON object")
    return values


def guarded(tool, check, *args):
    """CHECK(*ARGS), or None with an ERROR line where it cannot judge its input or crashes."""
    try:
        return check(*args)
    except CannotCheck as error:
        print(f"{tool}: ERROR {error}")
    except Exception as error:
        print(f"{tool}: ERROR the check crashed on {args[0]}: {type(error).__name__}: {error}")
    return None


def cells_verdict(tool, total, failed, broken):
    """The verdict line over TOTAL cells and the exit code: 2 where any could not be checked, 1 on a fail."""
    if broken:
        print(f"{tool}: ERROR {broken} of {total} cells could not be checked, {failed} failed")
        return 2
    if failed:
        print(f"{tool}: FAIL {failed} of {total} cells")
        return 1
    print(f"{tool}: PASS {total} cells")
    return 0


def read_cell(path, name=None):
    """The layout and its cell NAME, or its only top cell."""
    if not Path(path).is_file():
        raise CannotCheck(f"no GDS {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CannotCheck(f"GDS {path} is unreadable: {str(error).splitlines()[0]}") from None
    if name is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise CannotCheck(f"GDS {path} has {len(tops)} top cells; name the cell")
        return layout, tops[0]
    cell = layout.cell(name)
    if cell is None:
        tops = ", ".join(top.name for top in layout.top_cells()) or "none"
        raise CannotCheck(f"GDS {path} has no cell {name}; its top cells are {tops}")
    return layout, cell


class Nets:
    """The cell's nets across every conducting layer, with the labels on each net."""

    def __init__(self, layout, cell):
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
        self.layers = {}
        for name, (number, datatype) in {**CONDUCTORS, **{via: spec[0] for via, spec in VIAS.items()}}.items():
            self.layers[name] = self.l2n.make_layer(layout.layer(number, datatype), name)
            self.l2n.connect(self.layers[name])
        for via, (_, below, above) in VIAS.items():
            for metal in [*below, above]:
                self.l2n.connect(self.layers[via], self.layers[metal])

        texts = []
        for name, (number, _) in CONDUCTORS.items():
            for purpose in LABEL_PURPOSES:
                index = layout.find_layer(number, purpose)
                if index is None:
                    continue
                for shape in cell.begin_shapes_rec(index):
                    if shape.shape().is_text():
                        text = shape.shape().text.transformed(shape.trans())
                        texts.append((name, text.string, db.DPoint(text.x, text.y) * layout.dbu))
        self.l2n.extract_netlist()

        self.labels = {}
        for layer, string, point in texts:
            net = self.net_at(layer, point)
            if net is not None:
                self.labels.setdefault(net.cluster_id, set()).add(string)

    def circuit(self):
        return self.l2n.netlist().top_circuit()

    def net_at(self, layer, point):
        return self.l2n.probe_net(self.layers[layer], point)

    def net_of(self, layer, point):
        net = self.net_at(layer, point)
        if net is None:
            raise CannotCheck(f"no net on {layer} at {point} um, inside drawn {layer}")
        return net

    def shapes(self, net, layer):
        return self.l2n.shapes_of_net(net, self.layers[layer], True)
