import klayout.db as kdb
import pytest

from amapump.logic import build
from amapump.tile.logic_strip import (MIN_PITCH, STUB, STUB_PITCH, TRACK, RoutingError, _assign_tracks,
                                      plan_strip)
from amapump.tile.rules import nm, rule_nm
from amapump.tile.switches import RING
from layout_facts import labels, pieces, region


@pytest.fixture(scope="module")
def strip(design):
    netlist = build(design)
    return netlist, plan_strip(netlist, design.cell(""), nm(design.logic["phase_bus_pitch_um"]))


def test_tracks_keep_their_spacing(strip):
    _, plan = strip
    by_y = {}
    for track in plan.tracks:
        by_y.setdefault(track.y, []).append(track)
    for tracks in by_y.values():
        tracks.sort(key=lambda t: t.x0)
        for left, right in zip(tracks, tracks[1:]):
            assert right.x0 - left.x1 >= 140
    ys = sorted(by_y)
    assert min(b - a for a, b in zip(ys, ys[1:])) >= MIN_PITCH


def test_stubs_of_different_nets_never_touch(strip):
    _, plan = strip
    stubs = sorted(plan.stubs, key=lambda s: s[1])
    for i, (net, x, y0, y1, _) in enumerate(stubs):
        for other, x2, v0, v1, _ in stubs[i + 1:]:
            if x2 - x >= STUB_PITCH:
                break
            if other != net:
                assert y1 + 300 <= v0 or v1 + 300 <= y0, (net, other, x, x2)


def test_every_pin_reaches_its_own_track(strip):
    netlist, plan = strip
    track = {t.net: t for t in plan.tracks}
    for net, x, _, _, via_y in plan.stubs:
        assert track[net].x0 <= x - STUB // 2 and x + STUB // 2 <= track[net].x1
        assert track[net].y <= via_y and via_y + 200 <= track[net].y + TRACK
    counts = {}
    for p in plan.placed:
        for _, net in p.gate.pins:
            if net not in ("VOUT", "VSS"):
                counts[net] = counts.get(net, 0) + 1
    routed = sum(n for net, n in counts.items() if n > 1 or net in netlist.ports)
    assert len(plan.stubs) == routed


def test_phase_bus_runs_on_neighbouring_tracks(strip, design):
    netlist, plan = strip
    ys = sorted({t.y for t in plan.tracks})
    index = {t.net: ys.index(t.y) for t in plan.tracks}
    rows = sorted(index[net] for net in netlist.bus)
    assert rows == list(range(rows[0], rows[0] + len(rows)))
    assert ys[1] - ys[0] == nm(design.logic["phase_bus_pitch_um"])


def test_constraint_cycle_and_short_pitch_are_refused(design):
    spans = {"a": (0, 1000), "b": (0, 1000)}
    with pytest.raises(RoutingError, match="cycle"):
        _assign_tracks(spans, {"a": {"b"}, "b": {"a"}})
    assert _assign_tracks(spans, {"a": {"b"}}) == [("b",), ("a",)]
    assert _assign_tracks(spans, {"b": {"a"}}) == [("a",), ("b",)]
    with pytest.raises(RoutingError, match="pitch"):
        plan_strip(build(design), design.cell(""), MIN_PITCH - 10)


def test_guard_ring_is_strapped_in_met2_all_round(design, drawn):
    cell = design.cell("logic_strip")
    layout = drawn[cell]
    tap = region(layout, cell, "tap")
    met1 = region(layout, cell, "met1")
    via = region(layout, cell, "via")
    met2 = region(layout, cell, "met2")
    outer = max(pieces(tap), key=lambda piece: piece.bbox().area())
    assert outer.holes() == 1
    ring = kdb.Region(outer)

    # the strap lies exactly over the ring, so no met2 of the strip crosses it
    strap = met2.interacting(ring)
    assert (strap ^ ring).is_empty()
    others = met2.not_interacting(strap)
    assert strap.sized(rule_nm("m2.2") - 1).interacting(others).is_empty()

    box = ring.bbox()
    sides = [kdb.Box(box.left, box.bottom, box.left + RING, box.top),
             kdb.Box(box.right - RING, box.bottom, box.right, box.top),
             kdb.Box(box.left, box.bottom, box.right, box.bottom + RING),
             kdb.Box(box.left, box.top - RING, box.right, box.top)]
    ring_metal = met1.interacting(ring)
    for side in sides:
        cuts = via.inside(kdb.Region(side))
        assert cuts.count() > 1
        assert cuts.inside(ring_metal).count() == cuts.count()

    vss = labels(layout, cell, "met2")["VSS"]
    assert len(vss) == 1 and vss[0].x < box.left + RING
    assert not strap.interacting(kdb.Region(kdb.Box(vss[0].x - 1, vss[0].y - 1, vss[0].x + 1, vss[0].y + 1))).is_empty()


@pytest.mark.parametrize("below, order", [({"b": {"a"}}, ["a", "b"]), ({"a": {"b"}}, ["b", "a"])])
def test_a_gate_output_never_runs_beside_its_own_input(below, order):
    # a NAND's output falls as its input rises, so their coupling would kick the output past the rail
    spans = {"a": (0, 1000), "b": (0, 1000)}
    opposite = {"a": {"b"}, "b": {"a"}}
    assert _assign_tracks(spans, below, opposite=opposite) == [(order[0],), (), (order[1],)]
    apart = {"a": (0, 1000), "b": (2000, 3000)}
    assert _assign_tracks(apart, below, opposite=opposite) == [(order[0],), (order[1],)]


def test_no_inverting_gate_of_the_strip_runs_beside_its_input(strip):
    netlist, plan = strip
    inputs = {}
    for gate in netlist.gates:
        if gate.cell in ("inv", "nand", "nor"):
            for pin, net in gate.pins:
                if pin != "Y":
                    inputs.setdefault(gate.net["Y"], set()).add(net)
    clashes = [(a.net, b.net) for a in plan.tracks for b in plan.tracks
               if abs(a.y - b.y) == plan.pitch and b.net in inputs.get(a.net, ())
               and min(a.x1, b.x1) > max(a.x0, b.x0)]
    assert not clashes
