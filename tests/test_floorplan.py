import json
import math
import time
from pathlib import Path

import pytest

from amapump.design import parse
from amapump.grid import DEVICE_GRID
from amapump.tile import floorplan, layouts, plan_pump, strip_plan
from amapump.tile.draw import new_layout
from amapump.tile.switches import draw_finger_array, plan_finger_array, plan_strip

HAND = Path(__file__).resolve().parent / "cases" / "hand_pump.json"
NFET = "nfet_01v8_lvt"


def grid_size(kind, which):
    pick = min if which == "small" else max
    return pick(DEVICE_GRID[kind]["w_um"]), pick(DEVICE_GRID[kind]["l_um"])


def variant(sizes, unit=None):
    """The hand sizing with its switches resized; sizes maps a switch to (which, fingers)."""
    data = json.loads(HAND.read_text())
    for name, (which, fingers) in sizes.items():
        kind = data["switches"][name]["kind"]
        w, l = grid_size(kind, which)
        data["switches"][name].update(w_um=w, l_um=l, fingers=fingers)
    if unit:
        data.update(unit)
    return parse(data, origin="variant")


SWITCHES = ["S_bot1", "S_bot2", "S_bot3", "S_top1", "S_top2", "S_top3", "S_in",
            "S_ser1", "S_ser2", "S_out1", "S_out2", "S_out3"]
NFETS, PFETS = SWITCHES[:7], SWITCHES[7:]

VARIANTS = {
    "all_smallest": {name: ("small", 1) for name in SWITCHES},
    "all_largest": {name: ("large", 7) for name in SWITCHES},
    "growing_along_the_strip": {name: ("small" if i < 6 else "large", 1 + i % 7) for i, name in enumerate(SWITCHES)},
    "shrinking_along_the_strip": {name: ("large" if i < 6 else "small", 7 - i % 7) for i, name in enumerate(SWITCHES)},
    "large_nfets_small_pfets": {**{n: ("large", 7) for n in NFETS}, **{n: ("small", 1) for n in PFETS}},
    "small_nfets_large_pfets": {**{n: ("small", 1) for n in NFETS}, **{n: ("large", 7) for n in PFETS}},
}

ODD_UNIT = {"unit_capacitor": {"w_um": 5.005, "l_um": 12.5}, "array_rows": 2,
            "capacitors": {"C1": 4, "C2": 6, "C3": 8}}


def drawn_boxes(cells):
    boxes = {}
    for cell, layout in cells.items():
        box = layout.cell(cell).bbox()
        boxes[cell] = (box.width() * layout.dbu, box.height() * layout.dbu)
    return boxes


def assert_floorplan_is_drawn(design, cells):
    assert floorplan(design) == drawn_boxes(cells)

    # plan_pump places each cell by its box's lower left
    strip = cells[design.cell("switch_strip")].cell(design.cell("switch_strip")).bbox()
    assert (strip.left, strip.bottom) == strip_plan(design).box[:2]
    array = cells[design.cell("cap_array")].cell(design.cell("cap_array")).bbox()
    assert (array.left, array.bottom) == (0, 0)


def test_floorplan_of_the_indoor_design(design, drawn):
    assert_floorplan_is_drawn(design, drawn)


def test_floorplan_of_the_small_design(small_design, small_drawn):
    assert_floorplan_is_drawn(small_design, small_drawn)


@pytest.mark.parametrize("name", sorted(VARIANTS))
def test_floorplan_of_grid_sizes(name):
    design = variant(VARIANTS[name])
    assert_floorplan_is_drawn(design, layouts(design))


def test_floorplan_of_an_odd_unit():
    design = variant({}, unit=ODD_UNIT)
    assert_floorplan_is_drawn(design, layouts(design))


@pytest.mark.parametrize("kind", sorted(DEVICE_GRID))
def test_finger_plan_is_the_drawn_array(kind):
    layout = new_layout()
    for w in DEVICE_GRID[kind]["w_um"]:
        for l in DEVICE_GRID[kind]["l_um"]:
            for fingers in (1, 7):
                plan = plan_finger_array(kind, w, l, fingers)
                array = draw_finger_array(layout, f"{kind}_{w}_{l}_{fingers}", kind, w, l, fingers)
                box = array.canvas.cell.bbox()
                assert (box.left, box.bottom, box.right, box.top) == plan.extent
                assert all(x0 < x1 and y0 < y1 for _, x0, y0, x1, y1 in plan.shapes)
                assert (array.source_x, array.drain_x, array.gate_x, array.riser_y, array.gate_y, array.box) == \
                    (plan.source_x, plan.drain_x, plan.gate_x, plan.riser_y, plan.gate_y, plan.box)


def test_floorplan_is_quick(design):
    floorplan(design, logic=False)
    calls = 100
    start = time.perf_counter()
    for _ in range(calls):
        floorplan(design, logic=False)
    mean = (time.perf_counter() - start) / calls
    # aimed at 2 ms; the bound leaves room for a slow CI machine
    assert mean < 5e-3, f"floorplan() took {mean * 1e3:.2f} ms a call"


# STRIP PLAN ERRORS

def rows(design):
    return [dict(name=s.name, kind=s.kind, w_um=s.w_um, l_um=s.l_um, fingers=s.fingers,
                 a=s.a, b=s.b, gate=s.gate, body=s.body) for s in design.switches]


NETS = ["VSS", "VIN", "VOUT", "C1B", "C1T", "C2B", "C2T", "C3B", "C3T"]


def test_strip_plan_refuses_a_switch_in_the_wrong_ring(design):
    switches = rows(design)
    switches[0]["body"] = "VOUT"
    with pytest.raises(ValueError, match="cannot sit in the VOUT ring"):
        plan_strip(switches, NETS)


def test_strip_plan_refuses_an_unknown_body(design):
    switches = rows(design)
    switches[-1]["body"] = "VIN"
    with pytest.raises(ValueError, match="S_out3: body VIN"):
        plan_strip(switches, NETS)


def test_strip_plan_refuses_a_net_without_a_bus(design):
    with pytest.raises(ValueError, match="net C3T has no bus"):
        plan_strip(rows(design), NETS[:-1])


def test_strip_plan_refuses_no_switches():
    with pytest.raises(ValueError, match="one switch or more"):
        plan_strip([], NETS)


def test_finger_plan_limits():
    plan_finger_array(NFET, 0.42, 0.15, 1)
    with pytest.raises(ValueError, match="one finger or more"):
        plan_finger_array(NFET, 0.42, 0.15, 0)
    # 0.29 um holds one licon between its 0.06 um end enclosures; 0.285 um does not
    plan_finger_array(NFET, 0.29, 0.15, 1)
    with pytest.raises(ValueError, match="holds no contact"):
        plan_finger_array(NFET, 0.285, 0.15, 1)


def test_drawn_array_error_names_the_cell():
    with pytest.raises(ValueError, match="^S_x: needs one finger or more"):
        draw_finger_array(new_layout(), "S_x", NFET, 1.0, 0.15, 0)


# PUMP OUTLINE
# hand sizing, from its floorplan: switch strip 78.955 x 16.77 um, the p
# ring's implant 0.125 um left of the strip's origin; array 349.6 x 218.6 um

def test_pump_outline_with_a_tall_logic_strip(hand_design):
    plan = plan_pump(hand_design, (40, 20), channel_um=10, gap_um=5, margin_um=3)
    assert plan.width == pytest.approx(3 + 349.6 + 3)
    assert plan.height == pytest.approx(3 + 20 + 10 + 218.6 + 3)
    assert plan.area_um2 == pytest.approx(355.6 * 254.6)
    assert plan.cap_array == pytest.approx((3, 3 + 20 + 10))
    assert plan.channel == pytest.approx((3, 3 + 20))
    assert plan.channel_size == pytest.approx((349.6, 10))
    assert plan.switch_strip == pytest.approx((3, 3))
    assert plan.logic_strip == pytest.approx((3 + 78.955 + 5, 3))


def test_pump_outline_with_a_wide_logic_strip(hand_design):
    plan = plan_pump(hand_design, (300, 10), channel_um=10, gap_um=5, margin_um=3)
    assert plan.width == pytest.approx(3 + 78.955 + 5 + 300 + 3)
    assert plan.height == pytest.approx(3 + 16.77 + 10 + 218.6 + 3)
    assert plan.area_um2 == pytest.approx(389.955 * 251.37)
    assert plan.cap_array == pytest.approx((3, 3 + 16.77 + 10))
    assert plan.channel_size == pytest.approx((383.955, 10))
    assert plan.switch_strip == pytest.approx((3, 3))
    assert plan.logic_strip == pytest.approx((86.955, 3 + 16.77 - 10))


def test_pump_outline_edges(hand_design):
    plan = plan_pump(hand_design, (0.005, 0.005), channel_um=0, gap_um=0, margin_um=0)
    assert plan.width == pytest.approx(349.6)
    assert plan.height == pytest.approx(16.77 + 218.6)
    for where, arguments in [
        ("logic strip width", ((0, 20), 10, 5, 3)),
        ("logic strip height", ((40, 0), 10, 5, 3)),
        ("channel_um", ((40, 20), -0.005, 5, 3)),
        ("gap_um", ((40, 20), 10, -0.005, 3)),
        ("margin_um", ((40, 20), 10, 5, -0.005)),
        ("gap_um", ((40, 20), 10, 0.001, 3)),
    ]:
        with pytest.raises(ValueError, match=where):
            plan_pump(hand_design, *arguments)


@pytest.mark.parametrize("logic", ["40x20", (40,), (40, 20, 1), ("40", 20), (math.nan, 20), (True, 20), None])
def test_pump_outline_refuses_a_garbled_logic_size(design, logic):
    with pytest.raises(ValueError, match="logic"):
        plan_pump(design, logic, 10, 5, 3)


@pytest.mark.parametrize("value", [None, "5", math.inf, False])
def test_pump_outline_refuses_a_garbled_gap(design, value):
    with pytest.raises(ValueError, match="gap_um"):
        plan_pump(design, (40, 20), 10, value, 3)
