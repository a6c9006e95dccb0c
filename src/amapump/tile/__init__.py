"""The tiler: one GDS file per cell of the pump, drawn with klayout.db."""

from .capacitor import draw_array, draw_unit, plan_array
from .draw import new_layout
from .floorplan import (BUS_ORDER, PumpPlan, array_plan, bus_nets, logic_plan, plan_pump, strip_plan,
                        switch_rows)
from .logic_strip import draw_strip as draw_logic_strip
from .switches import draw_strip, plan_finger_array, plan_strip
from .top import TopPlan, draw_top, floorplan, plan_top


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
    draw_strip(layout, design.cell("switch_strip"), switch_rows(design), bus_nets(design), design.cell(""))
    result[design.cell("switch_strip")] = layout

    # a hand-written sizing without drivers has no logic strip
    if not (design.drivers and design.logic):
        return result
    layout = new_layout()
    draw_logic_strip(layout, design.cell("logic_strip"), logic_plan(design), design.cell(""))
    result[design.cell("logic_strip")] = layout

    layout = new_layout()
    draw_top(layout, design)
    result[design.name] = layout
    return result
