#!/usr/bin/env python3
"""Placed blocks and bounding box of a floorplan: python3 -m analyses.floorplan_boxes CELL.gds [CELL]"""

import sys

from lomprim.layout_nets import CannotCheck, read_cell

# The outline Magic writes from the cell's FIXED_BBOX
BOUNDARY = (189, 4)


def side(box):
    if box.right <= 1e-6:
        return "left"
    if box.left >= -1e-6:
        return "right"
    return "centre"


def boxes(layout, cell):
    """Each placed block as (name, side, box), the drawn shapes' box and the outline, in um."""
    blocks = [(inst.cell.name, side(inst.dbbox()), inst.dbbox()) for inst in cell.each_inst()]
    if not blocks:
        raise CannotCheck(f"cell {cell.name} places no block")
    blocks.sort(key=lambda block: (-block[2].top, block[2].left))

    boundary = layout.find_layer(*BOUNDARY)
    outline = None
    if boundary is not None and not cell.shapes(boundary).is_empty():
        outline = cell.dbbox_per_layer(boundary)
    if outline is None:
        raise CannotCheck(f"cell {cell.name} has no outline on {BOUNDARY[0]}/{BOUNDARY[1]}")

    drawn = None
    for index in layout.layer_indexes():
        if index == boundary:
            continue
        box = cell.dbbox_per_layer(index)
        if not box.empty():
            drawn = box if drawn is None else drawn + box
    for _, _, box in blocks:
        drawn = box if drawn is None else drawn + box
    return blocks, drawn, outline


def row(name, where, box):
    area = box.width() * box.height()
    return (f"{name:<18} {where:<7} {box.left:9.3f} {box.bottom:9.3f} {box.right:9.3f} {box.top:9.3f} "
            f"{box.width():8.3f} {box.height():8.3f} {area:9.1f}")


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    if len(arguments) not in (1, 2):
        print("floorplan_boxes: ERROR usage: python3 -m analyses.floorplan_boxes CELL.gds [CELL]")
        return 2
    try:
        layout, cell = read_cell(*arguments)
        blocks, drawn, outline = boxes(layout, cell)
    except CannotCheck as error:
        print(f"floorplan_boxes: ERROR {error}")
        return 2

    print(f"{'block':<18} {'side':<7} {'x0 um':>9} {'y0 um':>9} {'x1 um':>9} {'y1 um':>9} "
          f"{'w um':>8} {'h um':>8} {'area um2':>9}")
    for name, where, box in blocks:
        print(row(name, where, box))
    print(row("drawn shapes", "", drawn))
    print(row("outline", "", outline))
    return 0


if __name__ == "__main__":
    sys.exit(main())
