import klayout.db as kdb
import pytest

from amapump.tile import strip_plan
from amapump.tile.switches import M2_SPACE, RING
from layout_facts import island_at, labels, region


def strip(which, request):
    design = request.getfixturevalue(which)
    drawn = request.getfixturevalue("drawn" if which == "design" else "small_drawn")
    cell = design.cell("switch_strip")
    return design, cell, drawn[cell]


@pytest.mark.parametrize("which", ["design", "small_design"])
def test_guard_rings_are_closed_and_hold_every_device(which, request):
    design, cell, layout = strip(which, request)
    tap = region(layout, cell, "tap")
    diff = region(layout, cell, "diff")
    nwell = region(layout, cell, "nwell")
    psdm = region(layout, cell, "psdm")
    nsdm = region(layout, cell, "nsdm")
    rings = list(tap.each_merged())
    assert len(rings) == 2
    for ring in rings:
        assert ring.holes() == 1, "a guard ring is not closed"

    holes = [kdb.Region(kdb.Polygon(list(ring.each_point_hole(0)))) for ring in rings]
    p_ring = [h for r, h in zip(rings, holes) if not kdb.Region(r).inside(psdm).is_empty()]
    n_ring = [h for r, h in zip(rings, holes) if not kdb.Region(r).inside(nsdm).is_empty()]
    assert len(p_ring) == 1 and len(n_ring) == 1

    nfets = diff.inside(nsdm)
    pfets = diff.inside(psdm)
    assert nfets.count() == sum(1 for s in design.switches if s.kind.startswith("nfet"))
    assert pfets.count() == sum(1 for s in design.switches if s.kind.startswith("pfet"))
    assert nfets.inside(p_ring[0]).count() == nfets.count()
    assert pfets.inside(n_ring[0]).count() == pfets.count()
    assert pfets.inside(nwell).count() == pfets.count()
    assert nfets.interacting(nwell).is_empty()


def ring_layers(layout, cell):
    return [region(layout, cell, name) for name in ("tap", "licon", "met1", "via", "met2", "via2", "met3", "nsdm")]


@pytest.mark.parametrize("which", ["design", "small_design"])
def test_rings_are_tied_to_their_buses(which, request):
    design, cell, layout = strip(which, request)
    tap, licon, met1, via, met2, via2, met3, nsdm = ring_layers(layout, cell)
    bus_labels = labels(layout, cell, "met3")
    assert tap.count() == 2
    for ring in tap.each_merged():
        ring = kdb.Region(ring)
        body = "VOUT" if not ring.inside(nsdm).is_empty() else "VSS"
        assert licon.inside(ring).count() > 8
        ring_metal = met1.interacting(licon.inside(ring))
        risers = met2.interacting(via.interacting(ring_metal))
        bus = met3.interacting(via2.interacting(risers))
        assert bus.count() == 1
        assert not island_at(bus, bus_labels[body][0]).is_empty(), f"ring reaches a bus other than {body}"


@pytest.mark.parametrize("which", ["design", "small_design"])
def test_both_sides_of_every_ring_are_strapped_to_its_bus(which, request):
    design, cell, layout = strip(which, request)
    tap, licon, met1, via, met2, via2, met3, nsdm = ring_layers(layout, cell)
    bus_labels = labels(layout, cell, "met3")
    for ring in tap.each_merged():
        ring = kdb.Region(ring)
        body = "VOUT" if not ring.inside(nsdm).is_empty() else "VSS"
        ring_metal = met1.interacting(licon.inside(ring))
        straps = met2.interacting(via.interacting(ring_metal))
        box = ring.bbox()
        sides = [kdb.Box(box.left, box.bottom, box.left + RING, box.top),
                 kdb.Box(box.right - RING, box.bottom, box.right, box.top)]
        assert straps.count() == 2
        for side in sides:
            strap = straps.interacting(kdb.Region(side))
            assert strap.count() == 1
            assert (kdb.Region(side) - strap).is_empty(), "a strap leaves part of its side bare"
            cuts = via.interacting(strap)
            assert cuts.inside(ring_metal).count() == cuts.count() > 1
            lands = via2.interacting(strap)
            assert lands.count() > 1
            bus = met3.interacting(lands)
            assert bus.count() == 1
            assert not island_at(bus, bus_labels[body][0]).is_empty(), f"a strap of the {body} ring misses its bus"
        others = met2.not_interacting(straps)
        assert straps.sized(M2_SPACE - 1).interacting(others).is_empty(), "a strap comes within m2.2 of a riser"


@pytest.mark.parametrize("which", ["design", "small_design"])
def test_straps_keep_to_the_outline(which, request):
    design = request.getfixturevalue(which)
    plan = strip_plan(design)
    left, bottom, right, top = plan.box
    assert len(plan.straps) == 2 * len(plan.rings)
    for strap in plan.straps:
        for x0, y0, x1, y1 in (strap.box, strap.pad):
            assert left <= x0 and x1 <= right and bottom <= y0 and y1 <= top


def test_every_fet_has_lvtn(design, drawn):
    cell = design.cell("switch_strip")
    layout = drawn[cell]
    diff = region(layout, cell, "diff")
    lvtn = region(layout, cell, "lvtn")
    assert diff.inside(lvtn).count() == diff.count()


def test_fingers_per_switch(small_design, small_drawn):
    cell = small_design.cell("switch_strip")
    layout = small_drawn[cell]
    poly = region(layout, cell, "poly")
    diff = region(layout, cell, "diff")
    gates = (poly & diff).merged()
    assert gates.count() == sum(s.fingers for s in small_design.switches)


def test_every_grid_size_can_be_drawn():
    from amapump.grid import DEVICE_GRID
    from amapump.tile.draw import new_layout
    from amapump.tile.switches import draw_finger_array
    layout = new_layout()
    for kind, grid in DEVICE_GRID.items():
        for w in grid["w_um"]:
            for l in grid["l_um"]:
                for fingers in (1, 2, 5):
                    array = draw_finger_array(layout, f"{kind}_{w}_{l}_{fingers}", kind, w, l, fingers)
                    left, bottom, right, top = array.box
                    assert left < array.source_x < array.drain_x < right
