"""Switch finger arrays and the switch strip with its guard ring."""

from dataclasses import dataclass

from .draw import Canvas, centred_cuts
from .rules import nm, rule_nm

LICON = rule_nm("licon.3")
MCON = rule_nm("ct.1_a")
VIA1 = rule_nm("via.1a_a")
VIA2 = rule_nm("via2.1a_a")
CONTACT_SPACE = rule_nm("ct.2")
POLY_MARGIN = rule_nm("licon.8")
POLY_CONTACT_END = rule_nm("licon.8a")
NPC_ENCLOSURE = rule_nm("licon.15")
DIFF_ENCLOSURE = rule_nm("licon.5c")
LI_END = rule_nm("li.5")
M1_END = rule_nm("m1.5")
M1_VIA = rule_nm("via.5a")
M2_VIA = rule_nm("m2.5")
VIA1_SPACE = rule_nm("via.2")
VIA2_SPACE = rule_nm("via2.2")
M2_VIA2 = rule_nm("via2.5")
M2_SPACE = rule_nm("m2.2")
IMPLANT = rule_nm("nsd.5a")
LVTN = rule_nm("lvtn.4b")

SD = 340                       # source or drain region between gates
STRAP = 260                    # met1 over each region, wide enough for via1
POLY_END = 150                 # poly past the diffusion, over poly.8
BAR_GAP = 200                  # diffusion to gate bar; keeps the poly licon past licon.14
BAR = 330
SOURCE_BAR_GAP = 300
SOURCE_BAR = 340
DRAIN_BAR_GAP = 200
DRAIN_BAR = 300
RISER_OFFSET = 600
RISER = 380                    # via2 centred with 0.09 um of met2 on every side
DEVICE_GAP = 1200              # between finger arrays in a group
RING = 410                     # tap ring width
RING_CLEAR = 700               # ring to any device shape
WELL_GAP = 1200                # p ring to n-well
BUS = 500
BUS_PITCH = 1000
BUS_CLEAR = 1500               # top of the rings to the first bus
PORT_DEPTH = 500
STRAP_PITCH = 600              # via1 along a ring's side under its strap
BUS_PAD = 1200                 # met2 across a bus where a strap lands, room for three via2
WELL = rule_nm("difftap.10") + 200   # n-well past the n+ ring


@dataclass(frozen=True)
class FingerPlan:
    """Every shape of one finger array, in nm from the array's origin."""
    source_x: int              # centre of the source riser
    drain_x: int               # centre of the drain riser
    gate_x: int                # centre of the gate riser
    riser_y: int               # where both terminal risers start
    gate_y: int                # where the gate riser starts
    box: tuple                 # left, bottom, right, top that the strip places by
    extent: tuple              # bounding box of the shapes
    shapes: tuple              # (layer, x0, y0, x1, y1) in drawing order


@dataclass
class FingerArray:
    canvas: Canvas
    source_x: int
    drain_x: int
    gate_x: int
    riser_y: int
    gate_y: int
    box: tuple


def plan_finger_array(kind, w_um, l_um, fingers):
    """Fingers with shared diffusion: sources on even regions, drains on odd ones.

    The gate bar runs below the diffusion; the source bar (met1) and drain bar
    (met2) lie above it, and the risers leave upward.
    """
    if fingers < 1:
        raise ValueError("needs one finger or more")
    shapes = []
    add = shapes.append
    w, l = nm(w_um), nm(l_um)
    pitch = l + SD
    length = fingers * l + (fingers + 1) * SD
    columns = [SD // 2 + index * pitch for index in range(fingers + 1)]

    # DIFFUSION AND GATES
    add(("diff", 0, 0, length, w))
    bar_top = -BAR_GAP
    bar_bottom = bar_top - BAR
    gates = [SD + index * pitch for index in range(fingers)]
    for x in gates:
        add(("poly", x, bar_top, x + l, w + POLY_END))
    bar_left = min(gates[0], gates[0] + l // 2 - LICON // 2 - POLY_MARGIN)
    bar_right = max(gates[-1] + l, gates[-1] + l // 2 + LICON // 2 + POLY_MARGIN)
    add(("poly", bar_left, bar_bottom, bar_right, bar_top))

    # GATE CONTACTS: licon, li, mcon, met1 bar
    licon_y0 = bar_bottom + POLY_CONTACT_END
    licon_y1 = licon_y0 + LICON
    for x in gates:
        xc = x + l // 2
        add(("licon", xc - LICON // 2, licon_y0, xc + LICON // 2, licon_y1))
        add(("mcon", xc - MCON // 2, licon_y0, xc + MCON // 2, licon_y1))
    first_c = gates[0] + l // 2 - LICON // 2
    last_c = gates[-1] + l // 2 + LICON // 2
    npc = NPC_ENCLOSURE
    add(("npc", first_c - npc, licon_y0 - npc, last_c + npc, licon_y1 + npc))
    add(("li", first_c - LI_END, licon_y0, last_c + LI_END, licon_y1))
    gate_bar = (first_c - M1_END, licon_y0 - M1_END, last_c + M1_END, licon_y1 + M1_END)
    gate_x = (gate_bar[0] + gate_bar[2]) // 2
    gate_x -= gate_x % 5
    if gate_bar[2] - gate_bar[0] < VIA1 + 2 * M1_VIA:
        gate_bar = (gate_x - 160, gate_bar[1], gate_x + 160, gate_bar[3])
    add(("met1",) + gate_bar)
    gate_y = gate_bar[1]
    via_y = (gate_bar[1] + gate_bar[3]) // 2 - VIA1 // 2
    via_y -= via_y % 5
    add(("via", gate_x - VIA1 // 2, via_y, gate_x + VIA1 // 2, via_y + VIA1))
    add(("met2", gate_x - RISER // 2, via_y - M2_VIA, gate_x + RISER // 2, via_y + VIA1 + M2_VIA))

    # SOURCE AND DRAIN REGIONS
    source_bar_y0 = w + SOURCE_BAR_GAP
    source_bar_y1 = source_bar_y0 + SOURCE_BAR
    drain_bar_y0 = source_bar_y1 + DRAIN_BAR_GAP
    drain_bar_y1 = drain_bar_y0 + DRAIN_BAR
    # mcon sits on every licon, so the column takes mcon's larger spacing
    ys = centred_cuts(DIFF_ENCLOSURE, w - DIFF_ENCLOSURE, LICON, CONTACT_SPACE)
    if not ys:
        raise ValueError(f"finger width {w_um} um holds no contact")
    low, high = ys[0], ys[-1] + LICON
    strap_low = low - M1_END
    # a narrow finger's strap runs on past the diffusion to hold its via1
    strap_high = max(high + M1_END, strap_low + VIA1 + 2 * M1_VIA)
    via_ys = centred_cuts(strap_low + M1_VIA, strap_high - M1_VIA, VIA1, VIA1_SPACE)
    for index, xc in enumerate(columns):
        for y in ys:
            add(("licon", xc - LICON // 2, y, xc + LICON // 2, y + LICON))
        for y in ys:
            add(("mcon", xc - MCON // 2, y, xc + MCON // 2, y + MCON))
        add(("li", xc - LICON // 2, low - LI_END, xc + LICON // 2, high + LI_END))
        if index % 2 == 0:
            add(("met1", xc - STRAP // 2, strap_low, xc + STRAP // 2, source_bar_y1))
        else:
            add(("met1", xc - STRAP // 2, strap_low, xc + STRAP // 2, strap_high))
            for y in via_ys:
                add(("via", xc - VIA1 // 2, y, xc + VIA1 // 2, y + VIA1))
            add(("met2", xc - STRAP // 2, via_ys[0] - M2_VIA, xc + STRAP // 2, drain_bar_y1))

    # the risers stand off the ends of the diffusion, clear of every region's strap
    sources = columns[0::2]
    drains = columns[1::2]
    source_x = columns[0] - RISER_OFFSET
    drain_x = columns[-1] + RISER_OFFSET
    add(("met1", source_x - RISER // 2, source_bar_y0, sources[-1] + STRAP // 2, source_bar_y1))
    add(("met2", drains[0] - STRAP // 2, drain_bar_y0, drain_x + RISER // 2, drain_bar_y1))

    via_y = (source_bar_y0 + source_bar_y1) // 2 - VIA1 // 2
    via_y -= via_y % 5
    add(("via", source_x - VIA1 // 2, via_y, source_x + VIA1 // 2, via_y + VIA1))
    add(("met2", source_x - RISER // 2, via_y - M2_VIA, source_x + RISER // 2, drain_bar_y1))

    # IMPLANTS
    add(("nsdm" if kind.startswith("nfet") else "psdm",
         -IMPLANT, -IMPLANT, length + IMPLANT, w + IMPLANT))
    if "lvt" in kind:
        add(("lvtn", -LVTN, -LVTN, length + LVTN, w + LVTN))

    left = min(bar_left, -LVTN, gate_bar[0], source_x - RISER // 2)
    right = max(bar_right, length + LVTN, gate_bar[2], drain_x + RISER // 2)
    bottom = min(bar_bottom, gate_bar[1])
    # every shape above is written lower left first
    _, lefts, bottoms, rights, tops = zip(*shapes)
    extent = (min(lefts), min(bottoms), max(rights), max(tops))
    return FingerPlan(source_x, drain_x, gate_x, drain_bar_y1, gate_y,
                      (left, bottom, right, drain_bar_y1), extent, tuple(shapes))


def _draw_planned(layout, name, plan):
    canvas = Canvas(layout, name)
    for layer, x0, y0, x1, y1 in plan.shapes:
        canvas.rect(layer, x0, y0, x1, y1)
    return FingerArray(canvas, plan.source_x, plan.drain_x, plan.gate_x, plan.riser_y,
                       plan.gate_y, plan.box)


def draw_finger_array(layout, name, kind, w_um, l_um, fingers):
    try:
        plan = plan_finger_array(kind, w_um, l_um, fingers)
    except ValueError as error:
        raise ValueError(f"{name}: {error}") from None
    return _draw_planned(layout, name, plan)


def _ring(canvas, x0, y0, x1, y1, implant, contact_step=680):
    """A tap ring with licon, li, mcon and met1 all round."""
    canvas.rect("tap", x0, y0, x1, y0 + RING)
    canvas.rect("tap", x0, y1 - RING, x1, y1)
    canvas.rect("tap", x0, y0, x0 + RING, y1)
    canvas.rect("tap", x1 - RING, y0, x1, y1)
    grow = rule_nm("nsd.5a")
    canvas.rect(implant, x0 - grow, y0 - grow, x1 + grow, y0 + RING + grow)
    canvas.rect(implant, x0 - grow, y1 - RING - grow, x1 + grow, y1 + grow)
    canvas.rect(implant, x0 - grow, y0 - grow, x0 + RING + grow, y1 + grow)
    canvas.rect(implant, x1 - RING - grow, y0 - grow, x1 + grow, y1 + grow)

    half = RING // 2
    for metal in ("li", "met1"):
        inset = 0 if metal == "met1" else 30
        canvas.rect(metal, x0 + inset, y0 + inset, x1 - inset, y0 + RING - inset)
        canvas.rect(metal, x0 + inset, y1 - RING + inset, x1 - inset, y1 - inset)
        canvas.rect(metal, x0 + inset, y0 + inset, x0 + RING - inset, y1 - inset)
        canvas.rect(metal, x1 - RING + inset, y0 + inset, x1 - inset, y1 - inset)

    end = 300
    for yc in (y0 + half, y1 - half):
        for x in centred_cuts(x0 + end, x1 - end, LICON, contact_step - LICON):
            canvas.rect("licon", x, yc - LICON // 2, x + LICON, yc + LICON // 2)
            canvas.rect("mcon", x, yc - MCON // 2, x + MCON, yc + MCON // 2)
    for xc in (x0 + half, x1 - half):
        for y in centred_cuts(y0 + end + RING, y1 - end - RING, LICON, contact_step - LICON):
            canvas.rect("licon", xc - LICON // 2, y, xc + LICON // 2, y + LICON)
            canvas.rect("mcon", xc - MCON // 2, y, xc + MCON // 2, y + MCON)


def ring_cuts(x0, y0, x1, y1, sides):
    """via1 boxes along the named sides of a ring's met1, at the strap pitch.

    The left and right columns run the whole height; the top and bottom rows
    stop short of the columns, so no two cuts meet at a corner.
    """
    half = RING // 2
    columns = [xc for side, xc in (("left", x0 + half), ("right", x1 - half)) if side in sides]
    rows = [yc for side, yc in (("bottom", y0 + half), ("top", y1 - half)) if side in sides]
    cuts = []
    for xc in columns:
        for y in centred_cuts(y0 + M1_VIA, y1 - M1_VIA, VIA1, STRAP_PITCH - VIA1):
            cuts.append((xc - VIA1 // 2, y, xc + VIA1 // 2, y + VIA1))
    left = x0 + RING + VIA1_SPACE if "left" in sides else x0 + M1_VIA
    right = x1 - RING - VIA1_SPACE if "right" in sides else x1 - M1_VIA
    for yc in rows:
        for x in centred_cuts(left, right, VIA1, STRAP_PITCH - VIA1):
            cuts.append((x, yc - VIA1 // 2, x + VIA1, yc + VIA1 // 2))
    return cuts


@dataclass(frozen=True)
class Strap:
    """met2 over one side of a tap ring, on via1 along the side, up to its bus."""
    net: str
    side: str                  # left or right side of the ring
    box: tuple                 # met2 over the side and on up to the bus
    cuts: tuple                # via1 boxes along the side
    pad: tuple                 # met2 across the bus
    lands: tuple               # via2 boxes onto the bus


@dataclass(frozen=True)
class PlacedArray:
    switch: str
    a: str                     # net of the drain riser
    b: str                     # net of the source riser
    gate: str                  # gate port
    plan: FingerPlan
    x: int
    y: int


@dataclass(frozen=True)
class StripPlan:
    """Where everything in the switch strip sits, in nm from the cell's origin."""
    arrays: tuple              # PlacedArray, VOUT ring first
    rings: tuple               # (body, implant, (x0, y0, x1, y1)) of each tap ring
    wells: tuple               # n-well boxes
    buses: tuple               # (net, y) of each met3 bus, bottom up
    bus_width: int
    risers: tuple              # (x, y0, y1, via2 y) of each met2 riser to a bus
    gates: tuple               # (port, x, top) of each gate riser from the bottom edge
    straps: tuple              # Strap over each side of each ring
    box: tuple                 # left, bottom, right, top of the drawn cell

    @property
    def width(self):
        return self.box[2] - self.box[0]

    @property
    def height(self):
        return self.box[3] - self.box[1]


def _riser(x, y_from, bus_y):
    via_y = bus_y + (BUS - VIA2) // 2
    return x, y_from, via_y + VIA2 + 90, via_y


def _near(a, b, space):
    """True when two boxes overlap or lie closer than space."""
    return a[0] < b[2] + space and b[0] < a[2] + space and a[1] < b[3] + space and b[1] < a[3] + space


def _strap(net, side, left, y0, y1, bus_y, bus_right, others):
    """The strap over one side of a ring, landing on its bus with a row of via2.

    The pad across the bus grows outward from the ring where the bus reaches,
    then inward, and stops m2.2 short of any riser.
    """
    right = left + RING
    via_y = bus_y + (BUS - VIA2) // 2
    pad_y0, pad_y1 = via_y - M2_VIA2, via_y + VIA2 + M2_VIA2
    grow = BUS_PAD - RING
    low, high = (left - grow, right) if side == "left" else (left, right + grow)
    if low < 0:
        low, high = 0, high - low
    if high > bus_right:
        low, high = low - (high - bus_right), bus_right
    for _, (ox0, oy0, ox1, oy1) in others:
        if oy0 >= pad_y1 + M2_SPACE or oy1 <= pad_y0 - M2_SPACE:
            continue
        if ox0 >= right:
            high = min(high, ox0 - M2_SPACE)
        elif ox1 <= left:
            low = max(low, ox1 + M2_SPACE)
    lands = centred_cuts(low + M2_VIA2, high - M2_VIA2, VIA2, VIA2_SPACE)
    if len(lands) < 2:
        raise ValueError(f"the {side} strap of the {net} ring has room for {len(lands)} via2 on its bus")
    cuts = ring_cuts(left, y0, right, y1, ("left",))
    return Strap(net, side, (left, y0, right, pad_y1), tuple(cuts), (low, pad_y0, high, pad_y1),
                 tuple((x, via_y, x + VIA2, via_y + VIA2) for x in lands))


def plan_strip(switches, nets):
    """Floorplan of the switch strip.

    switches: list of dicts with name, kind, w_um, l_um, fingers, a, b (nets),
    gate (port name) and body (VSS or VOUT). pfets go in the n-well ring on the
    left, nfets in the p ring on the right. nets are the met3 buses, bottom up.
    """
    if not switches:
        raise ValueError("the switch strip needs one switch or more")
    groups = {"VSS": [], "VOUT": []}
    for switch in switches:
        body = switch["body"]
        if body not in groups:
            raise ValueError(f"{switch['name']}: body {body} has no ring in the switch strip")
        wants = "nfet" if body == "VSS" else "pfet"
        if not switch["kind"].startswith(wants):
            raise ValueError(f"{switch['name']}: a {switch['kind']} cannot sit in the {body} ring")
        try:
            plan = plan_finger_array(switch["kind"], switch["w_um"], switch["l_um"], switch["fingers"])
        except ValueError as error:
            raise ValueError(f"{switch['name']}: {error}") from None
        groups[body].append((switch, plan))

    plans = [plan for members in groups.values() for _, plan in members]
    device_bottom = min(plan.box[1] for plan in plans)
    device_top = max(plan.box[3] for plan in plans)
    ring_bottom = PORT_DEPTH + 1000
    ring_inner_bottom = ring_bottom + RING
    base_y = ring_inner_bottom + RING_CLEAR - device_bottom
    ring_top = base_y + device_top + RING_CLEAR + RING

    # RINGS, left to right: the pfets first, so the nfets, whose drivers and boost
    # cells are most of the logic strip's outputs, face the logic strip on the right
    x = 0
    rings = []
    wells = []
    arrays = []
    for body in ("VOUT", "VSS"):
        members = groups[body]
        if not members:
            continue
        well = WELL if body == "VOUT" else 0
        if rings:
            x += WELL_GAP
        x += well
        ring_left = x
        cursor = ring_left + RING + RING_CLEAR
        for switch, plan in members:
            origin_x = cursor - plan.box[0]
            origin_x -= origin_x % 10
            arrays.append(PlacedArray(switch["name"], switch["a"], switch["b"], switch["gate"],
                                      plan, origin_x, base_y))
            cursor = origin_x + plan.box[2] + DEVICE_GAP
        ring_right = cursor - DEVICE_GAP + RING_CLEAR + RING
        ring_right += (-ring_right) % 10
        implant = "psdm" if body == "VSS" else "nsdm"
        rings.append((body, implant, (ring_left, ring_bottom, ring_right, ring_top)))
        if body == "VOUT":
            wells.append((ring_left - well, ring_bottom - well, ring_right + well, ring_top + well))
        x = ring_right + well
    bus_width = x

    # BUSES (met3), bottom up in the order given
    buses = []
    y = ring_top + WELL + BUS_CLEAR
    for net in nets:
        buses.append((net, y))
        y += BUS_PITCH
    bus_y = dict(buses)

    def bus(owner, net):
        if net not in bus_y:
            raise ValueError(f"{owner}: net {net} has no bus in the switch strip")
        return bus_y[net]

    risers = []
    gates = []
    for placed in arrays:
        plan = placed.plan
        risers.append((placed.b, _riser(placed.x + plan.source_x, base_y + plan.riser_y - 100,
                                        bus(placed.switch, placed.b))))
        risers.append((placed.a, _riser(placed.x + plan.drain_x, base_y + plan.riser_y - 100,
                                        bus(placed.switch, placed.a))))
        gates.append((placed.gate, placed.x + plan.gate_x, base_y + plan.gate_y + 100))

    # RING STRAPS: the risers cross each ring's top side and the gate risers its
    # bottom side, so the straps run over the left and right sides
    others = [(net, (x - RISER // 2, y0, x + RISER // 2, y1)) for net, (x, y0, y1, _) in risers]
    others += [(port, (x - RISER // 2, 0, x + RISER // 2, top)) for port, x, top in gates]
    straps = []
    for body, _, (x0, y0, x1, y1) in rings:
        for side, left in (("left", x0), ("right", x1 - RING)):
            straps.append(_strap(body, side, left, y0, y1, bus(f"{body} ring", body), bus_width, others))
    metal = others + [(strap.net, shape) for strap in straps for shape in (strap.box, strap.pad)]
    for strap in straps:
        for shape in (strap.box, strap.pad):
            for net, other in metal:
                if net != strap.net and _near(shape, other, M2_SPACE):
                    raise ValueError(f"the {strap.side} strap of the {strap.net} ring comes within m2.2 of {net}")

    # EXTENT: every top-level shape and every placed array
    boxes = [(x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y1 + IMPLANT) for _, _, (x0, y0, x1, y1) in rings]
    boxes += wells
    boxes += [(0, y, bus_width, y + BUS) for _, y in buses]
    boxes += [(xc - RISER // 2, y0, xc + RISER // 2, y1) for _, (xc, y0, y1, _) in risers]
    boxes += [shape for strap in straps for shape in (strap.box, strap.pad)]
    boxes += [(xc - RISER // 2, 0, xc + RISER // 2, top) for _, xc, top in gates]
    for placed in arrays:
        left, bottom, right, top = placed.plan.extent
        boxes.append((placed.x + left, placed.y + bottom, placed.x + right, placed.y + top))
    box = (min(b[0] for b in boxes), min(b[1] for b in boxes),
           max(b[2] for b in boxes), max(b[3] for b in boxes))

    return StripPlan(tuple(arrays), tuple(rings), tuple(wells), tuple(buses), bus_width,
                     tuple(riser for _, riser in risers), tuple(gates), tuple(straps), box)


def _draw_riser(canvas, riser):
    x, y0, y1, via_y = riser
    canvas.rect("met2", x - RISER // 2, y0, x + RISER // 2, y1)
    canvas.rect("via2", x - VIA2 // 2, via_y, x + VIA2 // 2, via_y + VIA2)


def draw_strip(layout, name, switches, nets, cell_prefix):
    """The switch strip, drawn from plan_strip; see there for the arguments."""
    plan = plan_strip(switches, nets)
    canvas = Canvas(layout, name)

    # ARRAYS, RINGS AND WELL
    for placed in plan.arrays:
        array = _draw_planned(layout, f"{cell_prefix}{placed.switch}", placed.plan)
        canvas.place(array.canvas, placed.x, placed.y)
    for _, implant, box in plan.rings:
        _ring(canvas, *box, implant)
    for box in plan.wells:
        canvas.rect("nwell", *box)

    # BUSES AND RISERS
    for net, y in plan.buses:
        canvas.rect("met3", 0, y, plan.bus_width, y + BUS)
        canvas.port(net, "met3", 0, y, 1000, y + BUS)
    for riser in plan.risers:
        _draw_riser(canvas, riser)
    for port, x, top in plan.gates:
        canvas.rect("met2", x - RISER // 2, 0, x + RISER // 2, top)
        canvas.port(port, "met2", x - RISER // 2, 0, x + RISER // 2, PORT_DEPTH)

    # RING STRAPS
    for strap in plan.straps:
        canvas.rect("met2", *strap.box)
        canvas.rect("met2", *strap.pad)
        for cut in strap.cuts:
            canvas.rect("via", *cut)
        for cut in strap.lands:
            canvas.rect("via2", *cut)

    return canvas
