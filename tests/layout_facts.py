import klayout.db as kdb

from amapump.tile.layers import DRAWING, PIN


def region(layout, cell, name):
    number, datatype = DRAWING[name]
    index = layout.find_layer(number, datatype)
    if index is None:
        return kdb.Region()
    return kdb.Region(layout.cell(cell).begin_shapes_rec(index)).merged()


def labels(layout, cell, metal):
    """{text: [point, ...]} of the port labels on a metal's pin layer."""
    index = layout.find_layer(*PIN[metal])
    found = {}
    if index is None:
        return found
    for shape in layout.cell(cell).shapes(index).each():
        if shape.is_text():
            found.setdefault(shape.text_string, []).append(shape.text_pos)
    return found


def island_at(islands, point):
    probe = kdb.Region(kdb.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
    hits = islands.interacting(probe)
    return hits


def pieces(region):
    return list(region.each_merged())
