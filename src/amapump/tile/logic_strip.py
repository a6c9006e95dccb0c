"""The logic strip: two rows of row cells facing a routing channel, inside a p+ guard ring."""

import functools
from dataclasses import dataclass

import numpy as np

from ..logic import CONTROL_PORTS
from . import logic_cells as cells
from .draw import Canvas
from .rules import rule_nm

STUB = 400                     # met3 stub from a pin to its track
TRACK = 280                    # met2 track at a via2, enclosed 0.04 um across it
WIRE = rule_nm("m2.1")         # met2 track between vias
VIA2 = rule_nm("via2.1a_a")
VIA1 = rule_nm("via.1a_a")
M3_VIA2 = rule_nm("m3.4")      # met3 past a via2 at a stub's end
CHANNEL_CLEAR = 600            # row edge to the first or last track
STUB_PITCH = STUB + rule_nm("m3.2")
# a lower and an upper stub may end on neighbouring tracks, so the pitch must
# leave m3.2 between the end of one and the start of the other
MIN_PITCH = rule_nm("m3.2") + 2 * rule_nm("m3.4") + VIA2
STRAP = 800                    # met3 supply straps at the row ends
STRAP_GAP = 700
RING = 410
RING_CLEAR = 1500              # rows and straps to the guard ring
SUPPLIES = ("VOUT", "VSS")
PLACEMENT_SEED = 11
PLACEMENT_MOVES = 100000
PLACEMENT_START = 1.0                  # temperature over the mean cost of a cell, first and last move
PLACEMENT_END = 0.0005
BUSY_WEIGHT = 10.0
PORT_STRAP = 400               # met4 from a port's pin across its row to the strip's edge


class RoutingError(ValueError):
    pass


@dataclass(frozen=True)
class Placed:
    gate: object               # logic.Gate
    cell: str                  # layout cell name
    plan: object               # logic_cells.CellPlan
    row: int                   # 0 at the bottom, pins up; 1 on top, mirrored, pins down
    x: int


@dataclass(frozen=True)
class Track:
    net: str
    y: int
    x0: int
    x1: int


@dataclass(frozen=True)
class StripPlan:
    placed: tuple
    fillers: tuple             # (row, x, plan) of each filler
    tracks: tuple
    stubs: tuple               # (net, x, y0, y1, via y) of each met3 stub
    rows_y: tuple              # bottom of row 0, bottom of row 1
    row_x: tuple               # left and right end of the rows
    ring: tuple                # outer box of the guard ring
    strap_x: int               # left edge of the VOUT strap (met3) that joins both rows' VOUT rails
    exits: tuple               # (port, x, y0, y1) of each port's met4 strap to the strip's edge
    bus: tuple                 # nets of the phase bus
    pitch: int                 # track pitch of the channel
    box: tuple

    @property
    def width(self):
        return self.box[2] - self.box[0]

    @property
    def height(self):
        return self.box[3] - self.box[1]


def cell_plan(gate):
    """The row cell of one gate of the logic netlist; its parameters are the plan's arguments."""
    from .flop_cell import plan_dffr
    plans = {"inv": cells.plan_inv, "nand": cells.plan_nand, "nor": cells.plan_nor, "nfet": cells.plan_nfet,
             "pfet": cells.plan_pfet, "mim": cells.plan_mim, "boost": cells.plan_boost, "dffr": plan_dffr,
             "delay": cells.plan_delay}
    if gate.cell not in plans:
        raise RoutingError(f"{gate.name}: no row cell for {gate.cell}")
    return plans[gate.cell](**gate.param)


def _middles(order, widths):
    """Centre of each cell along the unfolded order, indexed by cell."""
    ordered = widths[order]
    middle = np.empty(len(order))
    middle[order] = np.cumsum(ordered) - ordered / 2
    return middle


@functools.lru_cache(maxsize=8)
def _order(gates, widths, busy=frozenset(), anchored=frozenset(), lower=frozenset()):
    """A cell order that keeps connected cells close once folded into two rows.

    The cost is the summed span of every net, a net that switches every period
    weighing BUSY_WEIGHT times more. A net in anchored also spans from the
    strip's left end, where it leaves for the switch strip, and a cell in lower
    (by index) must fall in the lower row, whose ports leave at the bottom
    edge. The cost is brought down by annealing over swaps of two cells, a
    fixed count of them from a seeded draw, so the order is the same on every
    run.
    """
    members, weights, anchors = [], [], []
    for net in sorted({net for gate in gates for _, net in gate.pins} - set(SUPPLIES)):
        cells = sorted(index for index, gate in enumerate(gates) if any(n == net for _, n in gate.pins))
        if len(cells) > 1 or net in anchored:
            members.append(cells)
            weights.append(BUSY_WEIGHT if net in busy else 1.0)
            anchors.append(net in anchored)
    widths = np.array(widths, float)
    total = widths.sum()
    flat = np.array([index for cells in members for index in cells], int)
    starts = np.cumsum([0] + [len(cells) for cells in members[:-1]])
    weights = np.array(weights)
    anchors = np.array(anchors)
    lower = np.array(sorted(lower), int)

    def cost(order):
        middle = _middles(order, widths)
        folded = np.where(middle < total / 2, middle, total - middle)
        where = folded[flat]
        high = np.maximum.reduceat(where, starts)
        low = np.where(anchors, 0.0, np.minimum.reduceat(where, starts))
        stray = np.count_nonzero(middle[lower] >= total / 2) if len(lower) else 0
        return float(np.dot(weights, high - low)) + stray * total * BUSY_WEIGHT

    order = np.arange(len(gates))
    if not members:
        return list(order)
    chooser = np.random.default_rng(PLACEMENT_SEED)
    current = best = cost(order)
    best_order = order.copy()
    temperature = PLACEMENT_START * current / len(gates)
    cooling = (PLACEMENT_END / PLACEMENT_START) ** (1 / PLACEMENT_MOVES)
    pairs = chooser.integers(0, len(gates), size=(PLACEMENT_MOVES, 2))
    draws = chooser.random(PLACEMENT_MOVES)
    for (i, j), draw in zip(pairs, draws):
        temperature *= cooling
        if i == j:
            continue
        order[i], order[j] = order[j], order[i]
        trial = cost(order)
        if trial <= current or draw < np.exp((current - trial) / temperature):
            current = trial
            if trial < best - 1e-6:
                best, best_order = trial, order.copy()
        else:
            order[i], order[j] = order[j], order[i]
    return [int(index) for index in best_order]


def _split(plans):
    """Index at which the gates go on to the upper row, so the rows are about as long."""
    total = sum(plan.width for plan in plans)
    run = 0
    for index, plan in enumerate(plans):
        if run + plan.width / 2 > total / 2:
            return index
        run += plan.width
    return len(plans)


def _opposites(netlist):
    """net -> nets that switch the other way at the same moment: each inverting gate's output and inputs."""
    found = {}
    for gate in netlist.gates:
        if gate.cell not in ("inv", "nand", "nor"):
            continue
        for pin, net in gate.pins:
            if pin != "Y":
                found.setdefault(gate.net["Y"], set()).add(net)
                found.setdefault(net, set()).add(gate.net["Y"])
    return found


def _assign_tracks(spans, below, bus=(), stage=None, opposite=None):
    """Constrained left-edge track assignment, bottom track first.

    spans: net -> (x0, x1); below: net -> nets whose tracks must lie under it.
    The bus nets take neighbouring tracks of their own, in an order that keeps
    the constraints among them. opposite: net -> nets that switch the other way
    at the same moment, which never run beside it on the track below; where
    every net ready for a track would, the track is left empty. Returns the
    nets of each track, bottom up.
    """
    opposite = opposite or {}
    whole = dict(spans)
    bus = [net for net in bus if net in spans]
    members = set(bus)
    block = "__bus__"
    if bus:
        inner = {net: below.get(net, set()) & members for net in bus}
        order = []
        while len(order) < len(bus):
            ready = [net for net in bus if net not in order and not (inner[net] - set(order))]
            if not ready:
                raise RoutingError("the phase bus's vertical constraints form a cycle",
                                   members - set(order))
            order.append(ready[0])
        spans = dict(spans)
        below = {net: {block if n in members else n for n in nets} for net, nets in below.items()}
        spans[block] = (min(spans[n][0] for n in bus), max(spans[n][1] for n in bus))
        below[block] = set().union(*(below.get(n, set()) for n in bus)) - {block}
        for net in bus:
            spans.pop(net)
            below.pop(net, None)

    # nets with lower-row pins only fill the bottom tracks and those with upper-row
    # pins only the top ones, which keeps the stubs short
    stage = stage or {}
    if block in spans:
        stage = dict(stage, **{block: 1})
    left = set(spans)
    gap = rule_nm("m2.2")
    groups = []
    for current in (0, 1, 2):
        here = {n for n in left if stage.get(n, 1) == current}
        while here:
            ready = sorted((n for n in here if not (below.get(n, set()) & left)), key=lambda n: (spans[n][0], n))
            if not ready:
                cycle = set().union(*(members if n == block else {n} for n in left))
                raise RoutingError("the channel's vertical constraints form a cycle", cycle)
            if block in ready:
                groups += [(net,) for net in order]
                left.discard(block)
                here.discard(block)
                continue
            under = groups[-1] if groups else ()
            group, end = [], None
            for net in ready:
                beside = any(other in opposite.get(net, ()) and whole[other][0] < spans[net][1]
                             and spans[net][0] < whole[other][1] for other in under)
                if not beside and (end is None or spans[net][0] >= end + gap):
                    group.append(net)
                    end = spans[net][1]
            groups.append(tuple(group))
            left -= set(group)
            here -= set(group)
    return groups


class _Cycle(RoutingError):
    def __init__(self, nets):
        super().__init__("the channel's vertical constraints form a cycle among " + ", ".join(sorted(nets)[:8]))
        self.nets = nets


def plan_strip(netlist, prefix, pitch, attempts=400):
    """Placement and routing of the logic strip; nothing is drawn.

    Where the channel's vertical constraints form a cycle, a gap is opened in
    the upper row at the first upper pin of the cycle and the routing is tried
    again.
    """
    gates = list(netlist.gates)
    plans = [cell_plan(gate) for gate in gates]
    from ..logic import toggling
    busy = set().union(*(toggling(netlist, ratio) for ratio in (2, 3, 4)))
    # the boost capacitors' plates move with every boost
    busy |= {net for gate in gates if gate.cell == "mim" for _, net in gate.pins}
    # gate and control ports leave at the bottom edge, the gates towards the switch strip on the left;
    # every gate and far terminal moves once a period
    gate_ports = {net for net in netlist.ports if net.startswith("G_")}
    busy |= {net for net in netlist.ports if net not in SUPPLIES and net not in CONTROL_PORTS}
    bottom = set(gate_ports) | {net for net in netlist.ports if net in CONTROL_PORTS}
    lower = {index for index, gate in enumerate(gates) if any(net in bottom for _, net in gate.pins)}
    order = _order(tuple(gates), tuple(plan.width for plan in plans), frozenset(busy), frozenset(gate_ports),
                   frozenset(lower))
    gates = [gates[i] for i in order]
    plans = [plans[i] for i in order]
    split = _split(plans)
    gaps = {}
    for _ in range(attempts):
        try:
            return _plan(netlist, prefix, pitch, gates, plans, split, gaps)
        except _Cycle as cycle:
            index, shift = cycle.nudge
            gaps[index] = gaps.get(index, 0) + shift
    raise RoutingError(f"no placement of the logic strip routes after {attempts} gaps")


def _plan(netlist, prefix, pitch, gates, plans, split, gaps):
    if pitch < MIN_PITCH or pitch % 10:
        raise RoutingError(f"a track pitch of {pitch} nm is off the 10 nm grid or leaves a lower and an "
                           f"upper stub on neighbouring tracks closer than m3.2 (at least {MIN_PITCH} nm)")
    ports = set(netlist.ports)
    height = cells.ROW_HEIGHT

    # PLACEMENT: the lower row runs left to right and the upper one back, so the
    # gates on either side of the turn stay neighbours
    strap_x = RING + RING_CLEAR
    x_start = strap_x + STRAP + STRAP_GAP
    widths = {0: sum(plans[i].width + gaps.get(i, 0) for i in range(split)),
              1: sum(plans[i].width + gaps.get(i, 0) for i in range(split, len(gates)))}
    row_end = x_start + max(widths.values())
    placed = []
    fillers = []
    x = x_start
    for index in range(split):
        if gaps.get(index):
            fillers.append((0, x, cells.plan_fill(gaps[index])))
            x += gaps[index]
        placed.append(Placed(gates[index], prefix + plans[index].name, plans[index], 0, x))
        x += plans[index].width
    if x < row_end:
        fillers.append((0, x, cells.plan_fill(row_end - x)))
    x = row_end
    for index in range(split, len(gates)):
        if gaps.get(index):
            x -= gaps[index]
            fillers.append((1, x, cells.plan_fill(gaps[index])))
        x -= plans[index].width
        placed.append(Placed(gates[index], prefix + plans[index].name, plans[index], 1, x))
    if x > x_start:
        fillers.append((1, x_start, cells.plan_fill(x - x_start)))

    # PINS
    pins = {}                  # net -> [(x, row, gate index)]
    for index, p in enumerate(placed):
        for pin, net in p.gate.pins:
            if net in SUPPLIES:
                continue
            if pin not in p.plan.pins:
                raise RoutingError(f"{p.gate.name}: cell {p.cell} has no pin {pin}")
            pins.setdefault(net, []).append((p.x + p.plan.pins[pin], p.row, index))
    # an output that nothing reads (a flop's unused QB) keeps its stub and gets no track
    pins = {net: where for net, where in pins.items() if len(where) > 1 or net in ports}
    spans = {}
    for net, where in pins.items():
        xs = [x for x, _, _ in where]
        spans[net] = (min(xs) - STUB // 2, max(xs) + STUB // 2)

    # VERTICAL CONSTRAINTS: a lower-row stub must end below an upper-row stub it passes
    below = {}
    column = {}
    lower = [(x, net) for net, where in pins.items() for x, row, _ in where if row == 0]
    upper = [(x, net, index) for net, where in pins.items() for x, row, index in where if row == 1]
    for xl, net_low in lower:
        for xu, net_up, index in upper:
            if net_low != net_up and abs(xl - xu) < STUB_PITCH:
                below.setdefault(net_up, set()).add(net_low)
                column.setdefault((net_up, net_low), []).append((xu, xl, index))

    try:
        rows = {net: {row for _, row, _ in where} for net, where in pins.items()}
        stage = {net: 0 if used == {0} else 2 if used == {1} else 1 for net, used in rows.items()}
        groups = _assign_tracks(spans, below, netlist.bus, stage, _opposites(netlist))
    except RoutingError as error:
        left = set(error.args[1]) if len(error.args) > 1 else set(spans)
        edges = sorted((xu, xl, index) for (up, low), where in column.items()
                       if up in left and low in left for xu, xl, index in where)
        xu, xl, index = edges[0]
        # the upper row runs leftwards, so a gap before a cell moves it left
        shift = xu - xl + STUB_PITCH
        shift += (-shift) % 50
        cycle = _Cycle(left)
        cycle.nudge = (split + index - sum(1 for p in placed if p.row == 0), shift)
        raise cycle from None
    row0_y = RING + RING_CLEAR
    channel_y = row0_y + height + CHANNEL_CLEAR
    tracks = []
    for index, group in enumerate(groups):
        y = channel_y + index * pitch
        for net in group:
            tracks.append(Track(net, y, *spans[net]))
    row1_y = channel_y + (len(groups) - 1) * pitch + TRACK + CHANNEL_CLEAR
    track_y = {t.net: t.y for t in tracks}

    stubs = []
    for net, where in pins.items():
        via_y = track_y[net] + (TRACK - VIA2) // 2
        for x, row, _ in where:
            if row == 0:
                stubs.append((net, x, row0_y + height, via_y + VIA2 + M3_VIA2, via_y))
            else:
                stubs.append((net, x, via_y - M3_VIA2, row1_y, via_y))
    top = row1_y + height

    ring_top = top + RING_CLEAR + RING
    ring_right = row_end + RING_CLEAR + RING
    ring = (0, 0, ring_right, ring_top)
    grow = rule_nm("nsd.5a")               # the ring's implant reaches past its tap
    box = (-grow, -grow, ring_right + grow, ring_top + grow)

    # PORTS leave across a row in met4, from an upper-row pin to the top edge or
    # else from a lower-row pin to the bottom edge
    exits = []
    for net in netlist.ports:
        if net in SUPPLIES or net not in pins:
            continue
        upper = sorted(x for x, row, _ in pins[net] if row == 1)
        if upper:
            exits.append((net, upper[0], row1_y - 400, ring_top))
        else:
            lower = sorted(x for x, row, _ in pins[net] if row == 0)
            exits.append((net, lower[0], 0, row0_y + height + 400))
    missing = sorted(set(netlist.ports) - set(SUPPLIES) - {net for net, *_ in exits})
    if missing:
        raise RoutingError(f"ports {', '.join(missing)} reach no cell")
    return StripPlan(tuple(placed), tuple(fillers), tuple(tracks), tuple(stubs), (row0_y, row1_y), (x_start, row_end),
                     ring, strap_x, tuple(exits), tuple(netlist.bus), pitch, box)


def _via_stack(canvas, x0, x1, y0, y1):
    """via1, a met2 pad and via2 rows between a met1 rail and a met3 strap over it."""
    canvas.rect("met2", x0, y0, x1, y1)
    canvas.cut_array("via", x0 + 60, y0 + 60, x1 - 60, y1 - 60, VIA1, rule_nm("via.2"))
    canvas.cut_array("via2", x0 + 60, y0 + 60, x1 - 60, y1 - 60, VIA2, rule_nm("via2.2"))


def draw_strip(layout, name, plan, prefix):
    """The logic strip, drawn from its plan_strip."""
    import klayout.db as kdb
    from .switches import _ring, ring_cuts

    canvas = Canvas(layout, name)
    height = cells.ROW_HEIGHT
    rail = cells.RAIL

    # ROW CELLS; the upper row is mirrored so its pins face the channel
    drawn = {}
    members = [(p.cell, p.plan, p.row, p.x) for p in plan.placed]
    members += [(prefix + filler.name, filler, row, x) for row, x, filler in plan.fillers]
    for cell, cell_plan_, row, x in members:
        if cell not in drawn:
            drawn[cell] = cells.draw_cell(layout, cell, cell_plan_)
        index = drawn[cell].cell.cell_index()
        if row == 0:
            trans = kdb.Trans(x, plan.rows_y[0])
        else:
            trans = kdb.Trans(kdb.Trans.M0, x, plan.rows_y[1] + height)
        canvas.cell.insert(kdb.CellInstArray(index, trans))

    # ROW TAP IMPLANT
    # A cell's p-tap runs to its side edges and 50 nm from its outer edge, so the
    # psdm round each row's tap is grown to psd.5a here, where the row ends.
    grow = rule_nm("psd.5a")
    row_left, row_right = plan.row_x[0] - grow, plan.row_x[1] + grow
    lower, upper = plan.rows_y[0], plan.rows_y[1] + height
    canvas.rect("psdm", row_left, lower + cells.P_TAP[0] - grow, row_right, lower + rail)
    canvas.rect("psdm", row_left, upper - rail, row_right, upper - cells.P_TAP[0] + grow)

    # CHANNEL
    # tracks are drawn at met2's least width and widened only round each via2,
    # which keeps their capacitance to the neighbouring tracks down
    narrow = (TRACK - WIRE) // 2
    for track in plan.tracks:
        canvas.rect("met2", track.x0, track.y + narrow, track.x1, track.y + TRACK - narrow)
    # pads closer than met2.2 along one track are drawn as one, which leaves no notch
    pads = {}
    for net, x, y0, y1, via_y in plan.stubs:
        track = next(t for t in plan.tracks if t.net == net)
        pads.setdefault(net, (track, []))[1].append((max(track.x0, x - STUB // 2), min(track.x1, x + STUB // 2)))
    for track, spans in pads.values():
        spans.sort()
        merged = [list(spans[0])]
        for left, right in spans[1:]:
            if left - merged[-1][1] < rule_nm("m2.2"):
                merged[-1][1] = max(merged[-1][1], right)
            else:
                merged.append([left, right])
        for left, right in merged:
            canvas.rect("met2", left, track.y, right, track.y + TRACK)
    vias = {}
    for net, x, y0, y1, via_y in plan.stubs:
        canvas.rect("met3", x - STUB // 2, y0, x + STUB // 2, y1)
        # stubs of one net that overlap share the first one's via
        if any(abs(x - other) < VIA2 + rule_nm("via2.2") for other in vias.get((net, via_y), [])):
            continue
        vias.setdefault((net, via_y), []).append(x)
        canvas.rect("via2", x - VIA2 // 2, via_y, x + VIA2 // 2, via_y + VIA2)
    # a lower and an upper stub of one net that nearly meet are bridged at their via
    ends = {}
    for net, x, y0, y1, via_y in plan.stubs:
        ends.setdefault((net, via_y), []).append(x)
    for (net, via_y), xs in ends.items():
        xs.sort()
        for left, right in zip(xs, xs[1:]):
            if 0 < right - left < STUB_PITCH:
                canvas.rect("met3", left, via_y - M3_VIA2, right, via_y + VIA2 + M3_VIA2)

    # PORTS
    via3 = rule_nm("via3.1_a")
    for net, x, y0, y1 in plan.exits:
        canvas.rect("met4", x - PORT_STRAP // 2, y0, x + PORT_STRAP // 2, y1)
        via_y = y0 + 100 if y1 > y0 + 1000 and y0 > 0 else y1 - 100 - via3
        canvas.rect("via3", x - via3 // 2, via_y, x + via3 // 2, via_y + via3)
        edge = (y1 - 500, y1) if y0 > 0 else (0, 500)
        canvas.port(net, "met4", x - PORT_STRAP // 2, edge[0], x + PORT_STRAP // 2, edge[1])

    # SUPPLIES: VSS rails run out to the guard ring, VOUT rails to one strap
    x0, y0, x1, y1 = plan.ring
    row0, row1 = plan.rows_y
    left, right = plan.row_x
    for bottom in (row0, row1 + height - rail):
        canvas.rect("met1", x0, bottom, x1, bottom + rail)
    strap_left, strap_right = plan.strap_x, plan.strap_x + STRAP
    for bottom in (row0 + height - rail, row1):
        canvas.rect("met1", strap_left, bottom, left, bottom + rail)
        _via_stack(canvas, strap_left, strap_right, bottom, bottom + rail)
    canvas.rect("met3", strap_left, row0 + height - rail, strap_right, row1 + rail)
    canvas.port("VOUT", "met3", strap_left, row0 + height - rail, strap_right, row1 + rail)
    _ring(canvas, x0, y0, x1, y1, "psdm")

    # GUARD RING STRAP: met2 over the ring's met1 all round, since the strip's
    # own met2 stays inside the ring and its ports leave in met4
    for cut in ring_cuts(x0, y0, x1, y1, ("left", "right", "bottom", "top")):
        canvas.rect("via", *cut)
    canvas.rect("met2", x0, y0, x1, y0 + RING)
    canvas.rect("met2", x0, y1 - RING, x1, y1)
    canvas.rect("met2", x0, y0, x0 + RING, y1)
    canvas.rect("met2", x1 - RING, y0, x1, y1)
    canvas.port("VSS", "met2", x0, y0, x0 + RING, y1)
    return canvas
