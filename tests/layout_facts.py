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


def check_row_cell_pins(plan):
    """A row cell's pins: on the 10 nm grid, clear of the edges and of each other, each on a met3 stub."""
    from amapump.tile import logic_cells as cells
    assert plan.width % 50 == 0
    xs = sorted(plan.pins.values())
    for x in xs:
        assert x % 10 == 0
        assert cells.PIN_EDGE <= x <= plan.width - cells.PIN_EDGE
    assert all(right - left >= cells.PIN_SPACE for left, right in zip(xs, xs[1:]))
    stubs = [(x0, x1) for layer, x0, _, x1, y1 in plan.shapes
             if layer == "met3" and y1 == cells.ROW_HEIGHT and x1 - x0 == cells.STUB]
    assert sorted(stubs) == [(x - cells.STUB // 2, x + cells.STUB // 2) for x in xs]


def enclosure_misses(outer, inner, distance):
    """How many edge pairs of inner lie closer than distance inside outer, plus the parts of inner outside it."""
    short = outer.enclosing_check(inner, distance)
    outside = inner - outer
    return short.count() + outside.count()
