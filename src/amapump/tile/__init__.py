"""The tiler: one GDS file per cell of the pump, drawn with klayout.db."""

from .capacitor import draw_array, draw_unit, plan_array
from .draw import new_layout
from .switches import draw_strip

# met3 buses of the switch strip, bottom up; the array's ports face the top one
BUS_ORDER = ("VSS", "VIN", "VOUT", "C1B", "C1T", "C2B", "C2T", "C3B", "C3T")


def _switch_rows(design):
    return [dict(name=s.name, kind=s.kind, w_um=s.w_um, l_um=s.l_um, fingers=s.fingers,
                 a=s.a, b=s.b, gate=s.gate, body=s.body) for s in design.switches]


def array_plan(design):
    return plan_array(design.unit_w_um, design.unit_l_um, design.array_rows, list(design.capacitors))


def layouts(design):
    """Every cell's layout as {cell: klayout.db.Layout}; nothing is written."""
    plan = array_plan(design)
    result = {}

    layout = new_layout()
    draw_unit(layout, design.cell("unit_cap"), plan.unit_w, plan.unit_l)
    result[design.cell("unit_cap")] = layout

    layout = new_layout()
    unit = draw_unit(layout, design.cell("unit_cap"), plan.unit_w, plan.unit_l)
    draw_array(layout, design.cell("cap_array"), plan, unit)
    result[design.cell("cap_array")] = layout

    layout = new_layout()
    nets = [net for net in BUS_ORDER if net in design.topology["nodes"]]
    draw_strip(layout, design.cell("switch_strip"), _switch_rows(design), nets, design.cell(""))
    result[design.cell("switch_strip")] = layout
    return result


def floorplan(design):
    """Width and height in um of every cell the tiler draws, from the same code that draws them."""
    sizes = {}
    for cell, layout in layouts(design).items():
        box = layout.cell(cell).bbox()
        sizes[cell] = (box.width() * layout.dbu, box.height() * layout.dbu)
    return sizes
