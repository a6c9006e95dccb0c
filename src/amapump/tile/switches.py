"""Switch finger arrays and the switch strip with its guard ring."""

from dataclasses import dataclass

from .draw import Canvas, centred_cuts
from .rules import nm, rule_nm

LICON = rule_nm("licon.3")
MCON = rule_nm("ct.1_a")
VIA1 = rule_nm("via.1a_a")
VIA2 = rule_nm("via2.1a_a")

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


@dataclass
class FingerArray:
    canvas: Canvas
    source_x: int              # centre of the source riser
    drain_x: int               # centre of the drain riser
    gate_x: int                # centre of the gate riser
    riser_y: int               # where both terminal risers start
    gate_y: int                # where the gate riser starts
    box: tuple                 # left, bottom, right, top of every shape


def _contact_column(canvas, xc, y0, y1, size, enclosure_end):
    """Cuts of one size in a column between y0 and y1; returns their y range."""
    # mcon sits on every licon, so the column takes mcon's larger spacing
    ys = centred_cuts(y0 + enclosure_end, y1 - enclosure_end, size, rule_nm("ct.2"))
    for y in ys:
        canvas.rect("licon", xc - size // 2, y, xc + size // 2, y + size)
    return ys


def draw_finger_array(layout, name, kind, w_um, l_um, fingers):
    """Fingers with shared diffusion: sources on even regions, drains on odd ones.

    The gate bar runs below the diffusion; the source bar (met1) and drain bar
    (met2) lie above it, and the risers leave upward.
    """
    if fingers < 1:
        raise ValueError(f"{name}: needs one finger or more")
    canvas = Canvas(layout, name)
    w, l = nm(w_um), nm(l_um)
    pitch = l + SD
    length = fingers * l + (fingers + 1) * SD
    columns = [SD // 2 + index * pitch for index in range(fingers + 1)]

    # DIFFUSION AND GATES
    canvas.rect("diff", 0, 0, length, w)
    bar_top = -BAR_GAP
    bar_bottom = bar_top - BAR
    gates = [SD + index * pitch for index in range(fingers)]
    for x in gates:
        canvas.rect("poly", x, bar_top, x + l, w + POLY_END)
    poly_margin = rule_nm("licon.8")
    bar_left = min(gates[0], gates[0] + l // 2 - LICON // 2 - poly_margin)
    bar_right = max(gates[-1] + l, gates[-1] + l // 2 + LICON // 2 + poly_margin)
    canvas.rect("poly", bar_left, bar_bottom, bar_right, bar_top)

    # GATE CONTACTS: licon, li, mcon, met1 bar
    licon_y0 = bar_bottom + rule_nm("licon.8a")
    licon_y1 = licon_y0 + LICON
    for x in gates:
        xc = x + l // 2
        canvas.rect("licon", xc - LICON // 2, licon_y0, xc + LICON // 2, licon_y1)
        canvas.rect("mcon", xc - MCON // 2, licon_y0, xc + MCON // 2, licon_y1)
    first_c = gates[0] + l // 2 - LICON // 2
    last_c = gates[-1] + l // 2 + LICON // 2
    npc = rule_nm("licon.15")
    canvas.rect("npc", first_c - npc, licon_y0 - npc, last_c + npc, licon_y1 + npc)
    li_end = rule_nm("li.5")
    canvas.rect("li", first_c - li_end, licon_y0, last_c + li_end, licon_y1)
    m1_end = rule_nm("m1.5")
    gate_bar = (first_c - m1_end, licon_y0 - m1_end, last_c + m1_end, licon_y1 + m1_end)
    gate_x = (gate_bar[0] + gate_bar[2]) // 2
    gate_x -= gate_x % 5
    if gate_bar[2] - gate_bar[0] < VIA1 + 2 * rule_nm("via.5a"):
        gate_bar = (gate_x - 160, gate_bar[1], gate_x + 160, gate_bar[3])
    canvas.rect("met1", *gate_bar)
    gate_y = gate_bar[1]
    via_y = (gate_bar[1] + gate_bar[3]) // 2 - VIA1 // 2
    via_y -= via_y % 5
    canvas.rect("via", gate_x - VIA1 // 2, via_y, gate_x + VIA1 // 2, via_y + VIA1)
    canvas.rect("met2", gate_x - RISER // 2, via_y - rule_nm("m2.5"), gate_x + RISER // 2, via_y + VIA1 + rule_nm("m2.5"))

    # SOURCE AND DRAIN REGIONS
    source_bar_y0 = w + SOURCE_BAR_GAP
    source_bar_y1 = source_bar_y0 + SOURCE_BAR
    drain_bar_y0 = source_bar_y1 + DRAIN_BAR_GAP
    drain_bar_y1 = drain_bar_y0 + DRAIN_BAR
    enclosure = rule_nm("licon.5c")
    for index, xc in enumerate(columns):
        ys = _contact_column(canvas, xc, 0, w, LICON, enclosure)
        if not ys:
            raise ValueError(f"{name}: finger width {w_um} um holds no contact")
        for y in ys:
            canvas.rect("mcon", xc - MCON // 2, y, xc + MCON // 2, y + MCON)
        low, high = ys[0], ys[-1] + LICON
        canvas.rect("li", xc - LICON // 2, low - li_end, xc + LICON // 2, high + li_end)
        strap_low = low - m1_end
        if index % 2 == 0:
            canvas.rect("met1", xc - STRAP // 2, strap_low, xc + STRAP // 2, source_bar_y1)
        else:
            # a narrow finger's strap runs on past the diffusion to hold its via1
            strap_high = max(high + m1_end, strap_low + VIA1 + 2 * rule_nm("via.5a"))
            canvas.rect("met1", xc - STRAP // 2, strap_low, xc + STRAP // 2, strap_high)
            via_ys = centred_cuts(strap_low + rule_nm("via.5a"), strap_high - rule_nm("via.5a"),
                                  VIA1, rule_nm("via.2"))
            for y in via_ys:
                canvas.rect("via", xc - VIA1 // 2, y, xc + VIA1 // 2, y + VIA1)
            canvas.rect("met2", xc - STRAP // 2, via_ys[0] - rule_nm("m2.5"), xc + STRAP // 2, drain_bar_y1)

    # the risers stand off the ends of the diffusion, clear of every region's strap
    sources = columns[0::2]
    drains = columns[1::2]
    source_x = columns[0] - RISER_OFFSET
    drain_x = columns[-1] + RISER_OFFSET
    canvas.rect("met1", source_x - RISER // 2, source_bar_y0, sources[-1] + STRAP // 2, source_bar_y1)
    canvas.rect("met2", drains[0] - STRAP // 2, drain_bar_y0, drain_x + RISER // 2, drain_bar_y1)

    via_y = (source_bar_y0 + source_bar_y1) // 2 - VIA1 // 2
    via_y -= via_y % 5
    canvas.rect("via", source_x - VIA1 // 2, via_y, source_x + VIA1 // 2, via_y + VIA1)
    canvas.rect("met2", source_x - RISER // 2, via_y - rule_nm("m2.5"), source_x + RISER // 2, drain_bar_y1)

    # IMPLANTS
    implant = rule_nm("nsd.5a")
    canvas.rect("nsdm" if kind.startswith("nfet") else "psdm",
                -implant, -implant, length + implant, w + implant)
    lvtn = rule_nm("lvtn.4b")
    if "lvt" in kind:
        canvas.rect("lvtn", -lvtn, -lvtn, length + lvtn, w + lvtn)

    left = min(bar_left, -lvtn, gate_bar[0], source_x - RISER // 2)
    right = max(bar_right, length + lvtn, gate_bar[2], drain_x + RISER // 2)
    bottom = min(bar_bottom, gate_bar[1])
    return FingerArray(canvas, source_x, drain_x, gate_x, drain_bar_y1, gate_y,
                       (left, bottom, right, drain_bar_y1))


def _ring(canvas, x0, y0, x1, y1, implant, contact_step=680):
    """A tap ring with licon, li, mcon and met1 all round; returns its outer box."""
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
    return x0, y0, x1, y1


def draw_strip(layout, name, switches, nets, cell_prefix):
    """The switch strip.

    switches: list of dicts with name, kind, w_um, l_um, fingers, a, b (nets),
    gate (port name) and body (VSS or VOUT). nfets go in the p ring on the
    left, pfets in the n-well ring on the right.
    """
    canvas = Canvas(layout, name)
    arrays = []
    for switch in switches:
        array = draw_finger_array(layout, f"{cell_prefix}{switch['name']}", switch["kind"],
                                  switch["w_um"], switch["l_um"], switch["fingers"])
        arrays.append((switch, array))
    groups = {
        "VSS": [(s, a) for s, a in arrays if s["body"] == "VSS"],
        "VOUT": [(s, a) for s, a in arrays if s["body"] == "VOUT"],
    }
    for body, members in groups.items():
        for switch, _ in members:
            wants = "nfet" if body == "VSS" else "pfet"
            if not switch["kind"].startswith(wants):
                raise ValueError(f"{switch['name']}: a {switch['kind']} cannot sit in the {body} ring")

    device_bottom = min(a.box[1] for _, a in arrays)
    device_top = max(a.box[3] for _, a in arrays)
    ring_bottom = PORT_DEPTH + 1000
    ring_inner_bottom = ring_bottom + RING
    base_y = ring_inner_bottom + RING_CLEAR - device_bottom
    ring_top = base_y + device_top + RING_CLEAR + RING

    x = 0
    rings = {}
    placed = []
    for body in ("VSS", "VOUT"):
        members = groups[body]
        if not members:
            continue
        well = rule_nm("difftap.10") + 200 if body == "VOUT" else 0
        if body == "VOUT":
            x += WELL_GAP + well
        ring_left = x
        cursor = ring_left + RING + RING_CLEAR
        for switch, array in members:
            left = array.box[0]
            origin_x = cursor - left
            origin_x -= origin_x % 10
            canvas.place(array.canvas, origin_x, base_y)
            placed.append((switch, array, origin_x))
            cursor = origin_x + array.box[2] + DEVICE_GAP
        ring_right = cursor - DEVICE_GAP + RING_CLEAR + RING
        ring_right += (-ring_right) % 10
        implant = "psdm" if body == "VSS" else "nsdm"
        rings[body] = _ring(canvas, ring_left, ring_bottom, ring_right, ring_top, implant)
        if body == "VOUT":
            canvas.rect("nwell", ring_left - well, ring_bottom - well, ring_right + well, ring_top + well)
        x = ring_right + well

    # BUSES (met3), bottom up in the order given
    bus_y = {}
    y = ring_top + (rule_nm("difftap.10") + 200) + BUS_CLEAR
    width = x
    for net in nets:
        bus_y[net] = y
        canvas.rect("met3", 0, y, width, y + BUS)
        canvas.port(net, "met3", 0, y, 1000, y + BUS)
        y += BUS_PITCH

    def riser(xc, y_from, net):
        top = bus_y[net]
        vy = top + (BUS - VIA2) // 2
        canvas.rect("met2", xc - RISER // 2, y_from, xc + RISER // 2, vy + VIA2 + 90)
        canvas.rect("via2", xc - VIA2 // 2, vy, xc + VIA2 // 2, vy + VIA2)

    for switch, array, origin_x in placed:
        riser(origin_x + array.source_x, base_y + array.riser_y - 100, switch["b"])
        riser(origin_x + array.drain_x, base_y + array.riser_y - 100, switch["a"])
        gx = origin_x + array.gate_x
        canvas.rect("met2", gx - RISER // 2, 0, gx + RISER // 2, base_y + array.gate_y + 100)
        canvas.port(switch["gate"], "met2", gx - RISER // 2, 0, gx + RISER // 2, PORT_DEPTH)

    # ring ties: via1 on the top side of each ring, met2 to its bus
    for body, (x0, y0, x1, y1) in rings.items():
        xc = x0 + RING // 2 + 500
        xc -= xc % 10
        vy = y1 - RING // 2 - VIA1 // 2
        vy -= vy % 5
        canvas.rect("via", xc - VIA1 // 2, vy, xc + VIA1 // 2, vy + VIA1)
        riser(xc, vy - rule_nm("m2.5"), body)

    return canvas
