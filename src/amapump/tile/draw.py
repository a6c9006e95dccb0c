"""Thin drawing layer over klayout.db, in integer nm."""

import klayout.db as kdb

from .layers import DRAWING, LABEL, PIN
from .rules import GRID_UM

GRID_NM = round(GRID_UM * 1000)


class OffGrid(ValueError):
    pass


def check_grid(*values):
    for value in values:
        if value % GRID_NM:
            raise OffGrid(f"coordinate {value} nm is off the {GRID_NM} nm grid")


def via_count(span, size, space):
    """How many cuts of this size and spacing fit in a span (all nm)."""
    if span < size:
        return 0
    return (span - size) // (size + space) + 1


def centred_cuts(low, high, size, space):
    """Start positions of the largest row of cuts centred in [low, high], on grid."""
    count = via_count(high - low, size, space)
    if count == 0:
        return []
    used = count * size + (count - 1) * space
    start = low + (high - low - used) // 2
    start -= start % GRID_NM
    return [start + index * (size + space) for index in range(count)]


class Canvas:
    """One cell of a layout, drawn in nm."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.name = name
        self.ports = {}

    def layer(self, name):
        number, datatype = DRAWING[name]
        return self.layout.layer(number, datatype)

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        check_grid(x0, y0, x1, y1)
        if x1 <= x0 or y1 <= y0:
            raise ValueError(f"empty rectangle on {layer}: {x0},{y0} {x1},{y1}")
        self.cell.shapes(self.layer(layer)).insert(kdb.Box(x0, y0, x1, y1))

    def cut_array(self, layer, x0, y0, x1, y1, size, space):
        """Fill a box with square cuts centred in it; returns the count."""
        xs = centred_cuts(x0, x1, size, space)
        ys = centred_cuts(y0, y1, size, space)
        for x in xs:
            for y in ys:
                self.rect(layer, x, y, x + size, y + size)
        return len(xs) * len(ys)

    def place(self, child, x, y):
        check_grid(x, y)
        self.cell.insert(kdb.CellInstArray(child.cell.cell_index(), kdb.Trans(x, y)))

    def port(self, name, metal, x0, y0, x1, y1):
        """Pin shape and label of a port on a metal that is already drawn there."""
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        check_grid(x0, y0, x1, y1)
        pin = self.layout.layer(*PIN[metal])
        text = self.layout.layer(*LABEL[metal])
        box = kdb.Box(x0, y0, x1, y1)
        self.cell.shapes(pin).insert(box)
        centre = box.center()
        self.cell.shapes(pin).insert(kdb.Text(name, kdb.Trans(centre.x, centre.y)))
        self.cell.shapes(text).insert(kdb.Text(name, kdb.Trans(centre.x, centre.y)))
        self.ports.setdefault(name, []).append((metal, (x0, y0, x1, y1)))

    def bbox(self):
        box = self.cell.bbox()
        return box.left, box.bottom, box.right, box.top


def new_layout():
    layout = kdb.Layout()
    layout.dbu = 0.001
    return layout
