import klayout.db as kdb
import pytest

from amapump.tile import array_plan
from layout_facts import island_at, labels, region


def facts(design, drawn):
    cell = design.cell("cap_array")
    layout = drawn[cell]
    return cell, layout, region(layout, cell, "capm"), region(layout, cell, "met3"), \
        region(layout, cell, "met4"), region(layout, cell, "via2"), region(layout, cell, "via3"), \
        region(layout, cell, "met2")


@pytest.mark.parametrize("which", ["design", "small_design"])
def test_units_of_each_capacitor_through_its_ports(which, request):
    design = request.getfixturevalue(which)
    drawn = request.getfixturevalue("drawn" if which == "design" else "small_drawn")
    cell, layout, capm, met3, met4, via2, via3, met2 = facts(design, drawn)
    met2_labels = labels(layout, cell, "met2")
    met4_labels = labels(layout, cell, "met4")
    seen = kdb.Region()
    for name, units in design.capacitors:
        # bottom plate: label, met2 strap, via2, one met3 island
        strap = island_at(met2, met2_labels[f"{name}B"][0])
        plate = met3.interacting(via2.interacting(strap))
        assert plate.count() == 1, f"{name}B reaches {plate.count()} met3 islands"
        bottom_units = capm.inside(plate)
        assert bottom_units.count() == units

        # top plate: label, met4 island, via3 into each capm
        top = island_at(met4, met4_labels[f"{name}T"][0])
        top_units = capm.interacting(via3.interacting(top))
        assert top_units.count() == units
        assert (top_units ^ bottom_units).is_empty(), f"{name}: top and bottom plates join other units"
        seen += bottom_units
    assert (capm - seen).count() == array_plan(design).dummies


@pytest.mark.parametrize("which", ["design", "small_design"])
def test_dummy_ring_is_whole_and_tied_to_vss(which, request):
    design = request.getfixturevalue(which)
    drawn = request.getfixturevalue("drawn" if which == "design" else "small_drawn")
    cell, layout, capm, met3, met4, via2, via3, met2 = facts(design, drawn)
    plan = array_plan(design)
    ring = island_at(met3, labels(layout, cell, "met3")["VSS"][0])
    dummies = capm.inside(ring)
    assert dummies.count() == plan.dummies == 2 * (plan.columns + 2) + 2 * plan.rows

    # every dummy's top plate is on the ring through two via3
    for dummy in dummies.each():
        plate = met4.interacting(via3.interacting(kdb.Region(dummy)))
        assert plate.count() == 1
        assert via3.interacting(plate).inside(ring).not_interacting(capm).count() == 2

    # the ring surrounds every band: its hull contains every other capm
    hull = kdb.Region(ring.bbox())
    assert (capm - dummies).inside(hull).count() == capm.count() - dummies.count()
    band_box = (capm - dummies).bbox()
    assert dummies.bbox().left < band_box.left and dummies.bbox().right > band_box.right
    assert dummies.bbox().bottom < band_box.bottom and dummies.bbox().top > band_box.top


def test_one_top_strap_per_capacitor(design, drawn):
    cell, layout, capm, met3, met4, via2, via3, met2 = facts(design, drawn)
    met4_labels = labels(layout, cell, "met4")
    band_bottom = array_plan(design).row_y[1]
    below = kdb.Region(kdb.Box(0, 0, array_plan(design).width, band_bottom))
    for name, _ in design.capacitors:
        top = island_at(met4, met4_labels[f"{name}T"][0])
        straps = (top & below).merged()
        assert straps.count() == 1, f"{name} leaves its band through {straps.count()} straps"
        assert straps.bbox().bottom == 0


def test_floorplan_needs_whole_columns():
    from amapump.tile.capacitor import plan_array
    plan_array(10, 10, 3, [("C1", 6), ("C2", 6), ("C3", 6)])
    with pytest.raises(ValueError, match="whole columns"):
        plan_array(10, 10, 3, [("C1", 7), ("C2", 6), ("C3", 6)])
    with pytest.raises(ValueError, match="two columns"):
        plan_array(10, 10, 3, [("C1", 3), ("C2", 6), ("C3", 6)])


def test_floorplan_area_is_the_drawn_area(design, drawn):
    from amapump.tile import floorplan
    plan = array_plan(design)
    layout = drawn[design.cell("cap_array")]
    box = layout.cell(design.cell("cap_array")).bbox()
    assert (box.width(), box.height()) == (plan.width, plan.height)
    width, height = floorplan(design)[design.cell("cap_array")]
    assert width * height == pytest.approx(plan.area_um2)


def test_floorplan_against_a_hand_calculation(hand_design):
    # 10 um units, 0.84 um apart in a band; 1.2 um between plates of other
    # nets plus 0.14 um of met3 each side; 0.5 um of met3 below each band for
    # its via2 row and outside the ring for the dummies' shorts
    band = 10 * 10 + 9 * 0.84
    across = 1.2 + 2 * 0.14
    width = 0.5 + 10 + across + 3 * band + 2 * across + across + 10 + 0.5
    height = 0.5 + 10 + (0.5 + 1.2 + 0.14) + 18 * 10 + 17 * 0.84 + across + 10 + 0.5
    plan = array_plan(hand_design)
    assert plan.width / 1000 == pytest.approx(width, abs=0.001)
    assert plan.height / 1000 == pytest.approx(height, abs=0.001)
    assert plan.area_um2 == pytest.approx(76423, abs=1)
