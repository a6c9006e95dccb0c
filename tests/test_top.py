import klayout.db as kdb
import pytest

from amapump.netlist import TOP_PORTS
from amapump.tile import floorplan, plan_pump, plan_top, strip_plan
from amapump.tile.rules import rule_nm
from amapump.tile.top import GATE_PITCH, GATE_TRACK, TRACK

from layout_facts import enclosure_misses, labels, region


@pytest.fixture(scope="module")
def plan(design):
    return plan_top(design)


def test_every_port_is_a_pin_on_an_edge(design, drawn):
    layout = drawn[design.name]
    found = {}
    for metal in ("met3", "met4"):
        for name, points in labels(layout, design.name, metal).items():
            found[name] = (metal, points)
    assert sorted(found) == sorted(TOP_PORTS)
    for name in ("VIN", "VOUT", "VSS"):
        metal, points = found[name]
        assert metal == "met3" and all(p.x < 1000 for p in points)
    for name in ("CLK", "EN", "RATIO[1]", "RATIO[0]"):
        metal, points = found[name]
        assert metal == "met4" and all(p.y < 1000 for p in points)


def test_each_switch_gate_is_reached_once(design, plan):
    strip = strip_plan(design)
    x0, y0 = plan.switch_strip
    stacks = [(x, y) for layer, *box in plan.shapes if layer == "via2"
              for x, y in [((box[0] + box[2]) // 2, (box[1] + box[3]) // 2)] if y0 <= y < y0 + 1000]
    assert sorted(x for x, _ in stacks) == sorted(x0 + x for _, x, _ in strip.gates)


def test_gate_tracks_are_thin_and_kept_apart(design, plan):
    gates = {s.gate for s in design.switches}
    nodes = ["C1T", "C1B", "C2T", "C2B", "C3T", "C3B"]
    channels = [dict(plan.tracks[:len(nodes)]), dict(plan.tracks[len(nodes):])]
    # every gate runs below the strips, towards the switch strip's gate risers
    assert sorted(channels[0]) == sorted(nodes)
    assert gates <= set(channels[1])
    for tracks in channels:
        for net, y in tracks.items():
            if net in gates:
                nearest = min(abs(v - y) for other, v in tracks.items() if other != net)
                assert nearest >= GATE_PITCH, net
                widths = {box[3] - box[1] for layer, *box in plan.shapes
                          if layer == "met2" and box[1] < y < box[3] and box[2] - box[0] > 5 * TRACK}
                assert widths == {GATE_TRACK}, net


def test_every_track_carries_two_vias_or_more(plan):
    for net, y in plan.tracks:
        cuts = [box for layer, *box in plan.shapes
                if layer in ("via2", "via3") and box[1] < y < box[3]]
        tracks = [box for layer, *box in plan.shapes if layer == "met3" and box[1] == y - TRACK // 2]
        ends = {(box[0] + box[2]) // 2 for box in cuts
                if any(t[0] <= box[0] and box[2] <= t[2] for t in tracks)}
        assert len(ends) >= 2, net


def test_the_drawn_area_is_inside_the_placed_outline(design, plan):
    width, height = floorplan(design)[design.name]
    assert width * height <= plan.placed_um2
    assert (width, height) == (plan.width / 1000, plan.height / 1000)


def test_plan_pump_keeps_its_outline_without_a_lower_channel(design):
    without = plan_pump(design, (150, 30), 20, 10, 5)
    with_zero = plan_pump(design, (150, 30), 20, 10, 5, 0)
    below = plan_pump(design, (150, 30), 20, 10, 5, 8)
    assert without == with_zero
    assert below.height == pytest.approx(without.height + 8)
    assert below.logic_strip[1] == pytest.approx(without.logic_strip[1] + 8)


def test_a_negative_lower_channel_fails(design):
    with pytest.raises(ValueError, match="lower_um"):
        plan_pump(design, (150, 30), 20, 10, 5, -0.005)


def test_the_top_cell_is_drawn_only_with_a_logic_strip(small_design, small_drawn):
    assert small_design.name not in small_drawn


def test_enclosure_misses_finds_one_grid_step_short_on_either_side():
    outer = kdb.Region(kdb.Box(0, 0, 1000, 1000))
    assert enclosure_misses(outer, kdb.Region(kdb.Box(180, 180, 820, 820)), 180) == 0
    assert enclosure_misses(outer, kdb.Region(kdb.Box(175, 180, 820, 820)), 180) == 1
    assert enclosure_misses(outer, kdb.Region(kdb.Box(180, 180, 825, 820)), 180) == 1
    assert enclosure_misses(outer, kdb.Region(kdb.Box(-10, 180, 820, 820)), 180) > 0


# the small design draws no logic strip, so its switch strip holds no hvt pfet
@pytest.mark.parametrize("which, part, hvt", [("design", None, True), ("small_design", "switch_strip", False)])
def test_p_implants_keep_their_enclosures(which, part, hvt, request):
    design = request.getfixturevalue(which)
    cell = design.cell(part) if part else design.name
    layout = request.getfixturevalue("drawn" if which == "design" else "small_drawn")[cell]
    diff, tap, poly, psdm, hvtp = (region(layout, cell, name) for name in ("diff", "tap", "poly", "psdm", "hvtp"))
    assert enclosure_misses(psdm, (diff + tap) & psdm, rule_nm("psd.5a")) == 0
    hvt_gates = (diff & poly & psdm).interacting(hvtp)
    assert (hvt_gates.count() > 0) == hvt
    assert enclosure_misses(hvtp, hvt_gates, rule_nm("hvtp.3")) == 0
