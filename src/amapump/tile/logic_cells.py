"""Row cells of the logic strip: gates, single devices and a MIM capacitor."""

from dataclasses import dataclass

from .capacitor import VIA3_INSET, VIA3_PITCH
from .draw import Canvas, centred_cuts
from .rules import nm, rule, rule_nm

LICON = rule_nm("licon.3")
MCON = rule_nm("ct.1_a")
VIA1 = rule_nm("via.1a_a")
VIA2 = rule_nm("via2.1a_a")
VIA3 = rule_nm("via3.1_a")
CONTACT_SPACE = rule_nm("ct.2")
DIFF_ENCLOSURE = rule_nm("licon.5c")
LI_END = rule_nm("li.5")
M1_END = rule_nm("m1.5")
M1_VIA = rule_nm("via.5a")
M2_VIA = rule_nm("m2.5")
M3_VIA2 = rule_nm("m3.4")
M3_VIA3 = rule_nm("via3.5")
M4_VIA3 = rule_nm("m4.3")
NPC_ENCLOSURE = rule_nm("licon.15")
POLY_CONTACT_END = rule_nm("licon.8a")
POLY_MARGIN = rule_nm("licon.8")
POLY_END = rule_nm("poly.8")
CONTACT_TO_DIFF = rule_nm("licon.14")
CONTACT_TO_PDIFF = rule_nm("licon.9")
WELL_SPACE = rule_nm("nwell.2a")
WELL_OVER_DIFF = rule_nm("difftap.8")
WELL_OVER_TAP = rule_nm("difftap.10")
CAPM_ENCLOSURE = rule_nm("capm.3")
PLATE_SPACE = rule_nm("capm.2b_a")
RES_HEAD = rule_nm("licon.1c")              # contact head at each end of a resistor body
RES_SLOT = (190, 2000)                      # the licon slot Magic writes in a 0.35 um head
RES_WIDTH = 350                             # sky130_fd_pr__res_xhigh_po_0p35
RES_CLEAR = rule_nm("poly.9") + 45          # Magic asks 0.525 um from a precision resistor to N+ diffusion

# ROW
ROW_HEIGHT = 5500
RAIL = 480
P_TAP = (50, 340)
N_TAP = (ROW_HEIGHT - 470, ROW_HEIGHT - 180)
LOW_STRIPE = (30, 360)                      # li over the p-tap
HIGH_STRIPE = (ROW_HEIGHT - 490, ROW_HEIGHT - 160)
TAP_CONTACT_INSET = 300                     # 0.12 um inside the shortened n-tap
TAP_CONTACT_PITCH = 510
N_BASE = 620                                # ndiff bottom
P_BASE = ROW_HEIGHT - 740                   # pdiff top
WN_MAX = 1400
N_EDGE = N_BASE + WN_MAX
P_EDGE = N_EDGE + CONTACT_TO_DIFF + LICON + CONTACT_TO_PDIFF
WP_MAX = P_BASE - P_EDGE
IMPLANT_SPLIT = 2290                        # nsdm below, psdm and hvtp above
HIGH_SPLIT = ROW_HEIGHT - 610               # psdm below, nsdm above
HVTP_TOP = P_BASE + rule_nm("hvtp.3")       # past HIGH_SPLIT, short of the n-tap
WELL_BOTTOM = N_EDGE + rule_nm("difftap.9")

# offsets of the wiring rows from the largest diffusion's inner edge
BAR_LICON = CONTACT_TO_DIFF                 # gate contacts of a gate cell, source bar of a device
TRACK = (590, 850)                          # met1 output or drain track
FAR_GATE_LICON = 1075                       # gate bar of a device, beyond the track

# COLUMNS AND PINS
SD = 340
STRAP = 260
PAD_HALF = 170
STUB = 400
PIN_EDGE = 400
PIN_SPACE = 800
GATE_PITCH = 820
STACK_NODE = 1600                           # diffusion between the gates of a series stack
MIN_W = 420
MIN_L = 150
MAX_FINGERS = 16

# own well of a pfet
OWN_TOP = 4030                              # pdiff top, under the track
OWN_TAP = (1500, 1790)
OWN_WELL_BOTTOM = OWN_TAP[0] - WELL_OVER_TAP
OWN_DIFF_LOW = IMPLANT_SPLIT + 180          # psdm and hvtp past the pdiff
OWN_WP_MAX = OWN_TOP - OWN_DIFF_LOW

# MIM
MIM_BOTTOM = 500
MIM_LEFT = 1190                             # keeps the bottom plate capm.2b_a from a neighbour's stub
MIM_ARM = 400
MIM_MARGIN = 50                             # T stub past capm.2b_a
# A stub from the other row can end on the channel's track next to this row, 0.6 um past the
# row's edge, so the bottom plate stops 0.6 um short of the edge to keep capm.2b_a.
MIM_MAX_L = 4000

# Half of each layer's spacing, kept from the side edges. The capm value is the
# bottom plate's reach to other met3 less a neighbour's stub margin.
HALF = {
    "diff": WELL_OVER_DIFF, "tap": 135, "poly": 105, "licon": 85, "npc": 135, "li": 85, "mcon": 95,
    "met1": 70, "via": 85, "met2": 70, "via2": 100, "met3": 150, "via3": 100, "met4": 150,
    "capm": MIM_LEFT, "nwell": WELL_SPACE,
}


@dataclass(frozen=True)
class CellPlan:
    """Every shape of one row cell, in nm from its lower left corner."""
    name: str
    width: int
    pins: dict                 # {pin: x} in port order
    shapes: tuple              # (layer, x0, y0, x1, y1)


def _tag(value_um):
    return f"{value_um:g}".replace(".", "p")


def _length(value_um, what, low=None, high=None):
    value = round(value_um * 1000)
    if value != nm(value_um) or abs(value - value_um * 1000) > 1e-6:
        raise ValueError(f"{what} {value_um} um is off the 5 nm grid")
    if low is not None and value < low:
        raise ValueError(f"{what} {value_um} um is below {low / 1000:g} um")
    if high is not None and value > high:
        raise ValueError(f"{what} {value_um} um is above {high / 1000:g} um")
    return value


def _fingers(fingers):
    if not isinstance(fingers, int) or not 1 <= fingers <= MAX_FINGERS:
        raise ValueError(f"fingers must be 1 to {MAX_FINGERS}, not {fingers}")
    return fingers


def _round_up(value, step):
    return value + (-value) % step


# DRAWING HELPERS

def _column(add, x, low, high, metal):
    """Licon column over one source or drain region; returns the first and last cut edges."""
    ys = centred_cuts(low + DIFF_ENCLOSURE, high - DIFF_ENCLOSURE, LICON, CONTACT_SPACE)
    for y in ys:
        add(("licon", x - LICON // 2, y, x + LICON // 2, y + LICON))
        if metal:
            add(("mcon", x - MCON // 2, y, x + MCON // 2, y + MCON))
    first, last = ys[0], ys[-1] + LICON
    add(("li", x - LICON // 2, first - LI_END, x + LICON // 2, last + LI_END))
    return first, last


def _li_pad(add, x, centre):
    """mcon and met1 pad on li; returns the pad's centre for a pin."""
    add(("mcon", x - MCON // 2, centre - MCON // 2, x + MCON // 2, centre + MCON // 2))
    add(("met1", x - STRAP // 2, centre - PAD_HALF, x + STRAP // 2, centre + PAD_HALF))
    return centre


def _gate_contact(add, x, licon_y, span):
    """Poly licon at x with npc, li, mcon and met1 pad; span is the poly it lands on."""
    poly_half = LICON // 2 + POLY_MARGIN
    add(("poly", min(x - poly_half, span[0]), licon_y - POLY_CONTACT_END,
         max(x + poly_half, span[1]), licon_y + LICON + POLY_CONTACT_END))
    add(("licon", x - LICON // 2, licon_y, x + LICON // 2, licon_y + LICON))
    npc_half = LICON // 2 + NPC_ENCLOSURE
    add(("npc", x - npc_half, licon_y - NPC_ENCLOSURE, x + npc_half, licon_y + LICON + NPC_ENCLOSURE))
    # li reaches past the licon sideways only, to keep clear of the columns above and below
    add(("li", x - LICON // 2 - LI_END - 5, licon_y, x + LICON // 2 + LI_END + 5, licon_y + LICON))
    return _li_pad(add, x, licon_y + LICON // 2)


def _pin(add, x, centre):
    """via1, met2 pad and via2 above a met1 pad, and the met3 stub to the top edge."""
    via_y = centre - VIA1 // 2
    add(("via", x - VIA1 // 2, via_y, x + VIA1 // 2, via_y + VIA1))
    via2_y = via_y + VIA1
    add(("via2", x - VIA2 // 2, via2_y, x + VIA2 // 2, via2_y + VIA2))
    add(("met2", x - 190, via_y - M2_VIA, x + 190, via2_y + VIA2 + M2_VIA))
    add(("met3", x - STUB // 2, via2_y - M3_VIA2, x + STUB // 2, ROW_HEIGHT))


def _rows(width, well):
    """Rails, taps, implants and the n-well stripe across the whole cell."""
    shapes = [
        ("met1", 0, 0, width, RAIL),
        ("met1", 0, ROW_HEIGHT - RAIL, width, ROW_HEIGHT),
        ("tap", 0, P_TAP[0], width, P_TAP[1]),
        ("psdm", 0, 0, width, RAIL),
        ("nsdm", 0, RAIL, width, IMPLANT_SPLIT),
        ("psdm", 0, IMPLANT_SPLIT, width, HIGH_SPLIT),
        ("hvtp", 0, IMPLANT_SPLIT, width, HVTP_TOP),
        ("nsdm", 0, HIGH_SPLIT, width, ROW_HEIGHT),
        ("li", 0, LOW_STRIPE[0], width, LOW_STRIPE[1]),
        ("li", 0, HIGH_STRIPE[0], width, HIGH_STRIPE[1]),
    ]
    low_y = (P_TAP[0] + P_TAP[1]) // 2 - LICON // 2
    high_y = (N_TAP[0] + N_TAP[1]) // 2 - LICON // 2
    for x in centred_cuts(TAP_CONTACT_INSET, width - TAP_CONTACT_INSET, LICON, TAP_CONTACT_PITCH - LICON):
        shapes.append(("licon", x, low_y, x + LICON, low_y + LICON))
        shapes.append(("mcon", x, low_y, x + MCON, low_y + MCON))
        shapes.append(("mcon", x, high_y, x + MCON, high_y + MCON))
        if well:
            shapes.append(("licon", x, high_y, x + LICON, high_y + LICON))
    if well:
        shapes.append(("nwell", 0, WELL_BOTTOM, width, ROW_HEIGHT))
        # Magic wants 0.18 um of n-well round an n-tap, so the tap stops short of
        # both side edges; the rail joins the taps of neighbouring cells.
        shapes.append(("tap", WELL_OVER_TAP, N_TAP[0], width - WELL_OVER_TAP, N_TAP[1]))
    return shapes


def _finish(name, shapes, pins, well=True):
    """Move the drawn shapes clear of the left edge, size the cell and add the rows."""
    shift = max([HALF[layer] - x0 for layer, x0, _, _, _ in shapes]
                + [PIN_EDGE - x for x in pins.values()])
    shift = _round_up(shift, 10)
    moved = tuple((layer, x0 + shift, y0, x1 + shift, y1) for layer, x0, y0, x1, y1 in shapes)
    pins = {pin: x + shift for pin, x in pins.items()}
    width = max([x1 + HALF[layer] for layer, _, _, x1, _ in moved]
                + [x + PIN_EDGE for x in pins.values()])
    width = _round_up(width, 50)
    return CellPlan(name, width, pins, tuple(_rows(width, well)) + moved)


# GATES

def _gate_cell(name, n_nets, p_nets, inputs, wn, wp, l, pitch, joined):
    """Shared poly gates over an n and a p diffusion; Y joins on a met1 track."""
    shapes = []
    add = shapes.append
    # A node inside a series stack floats once both of its gates are off, and the
    # charge of the last channel to close kicks it past the rail. Its diffusion is
    # drawn long, because its junction is what holds that kick down.
    internal = [n is None or p is None for n, p in zip(n_nets, p_nets)]
    columns = [0]
    for index in range(1, len(n_nets)):
        step = l + STACK_NODE if internal[index] or internal[index - 1] else pitch
        columns.append(columns[-1] + step)
    gates = [(left + right - l) // 2 for left, right in zip(columns, columns[1:])]
    n_low, n_high = N_BASE, N_BASE + wn
    p_low, p_high = P_BASE - wp, P_BASE
    track = (N_EDGE + TRACK[0], N_EDGE + TRACK[1])
    licon_y = N_EDGE + BAR_LICON

    # DIFFUSION AND GATES
    left, right = columns[0] - SD // 2, columns[-1] + SD // 2
    add(("diff", left, n_low, right, n_high))
    add(("diff", left, p_low, right, p_high))
    for x in gates:
        add(("poly", x, n_low - POLY_END, x + l, p_high + POLY_END))

    # SOURCE AND DRAIN COLUMNS
    outputs = []
    for x, net in zip(columns, n_nets):
        if net is None:
            continue
        first, last = _column(add, x, n_low, n_high, net == "Y")
        if net == "VSS":
            add(("li", x - LICON // 2, LOW_STRIPE[0], x + LICON // 2, last + LI_END))
        else:
            add(("met1", x - STRAP // 2, first - M1_END, x + STRAP // 2, track[1]))
            outputs.append(x)
    for x, net in zip(columns, p_nets):
        if net is None:
            continue
        first, last = _column(add, x, p_low, p_high, net == "Y")
        if net == "VOUT":
            add(("li", x - LICON // 2, first - LI_END, x + LICON // 2, HIGH_STRIPE[1]))
        else:
            add(("met1", x - STRAP // 2, track[0], x + STRAP // 2, last + M1_END))
            outputs.append(x)

    # GATE CONTACTS
    pins = {}
    if joined:
        pins["A"] = columns[0]
        centre = _gate_contact(add, columns[0], licon_y, (columns[0], gates[-1] + l))
        _pin(add, columns[0], centre)
        y_x = max(columns[0] + PIN_SPACE, columns[1])
    else:
        for pin, x in zip(inputs, gates):
            pin_x = (x + l // 2) // 10 * 10
            pins[pin] = pin_x
            centre = _gate_contact(add, pin_x, licon_y, (x, x + l))
            _pin(add, pin_x, centre)
        y_x = max(pins.values()) + PIN_SPACE

    # OUTPUT TRACK
    pins["Y"] = y_x
    reach = VIA1 // 2 + M1_VIA
    add(("met1", min(min(outputs) - STRAP // 2, y_x - reach), track[0],
         max(max(outputs) + STRAP // 2, y_x + reach), track[1]))
    _pin(add, y_x, (track[0] + track[1]) // 2)
    return _finish(name, shapes, pins)


def _gate_sizes(wn_um, wp_um, l_um):
    wn = _length(wn_um, "nfet width", MIN_W, WN_MAX)
    wp = _length(wp_um, "pfet width", MIN_W, WP_MAX)
    l = _length(l_um, "length", MIN_L)
    return wn, wp, l


def plan_inv(wn_um, wp_um, l_um=0.15, fingers=1):
    """Inverter with fingers in parallel; pins A, Y."""
    wn, wp, l = _gate_sizes(wn_um, wp_um, l_um)
    fingers = _fingers(fingers)
    n_nets = ["VSS" if index % 2 == 0 else "Y" for index in range(fingers + 1)]
    p_nets = ["VOUT" if net == "VSS" else "Y" for net in n_nets]
    name = f"inv_n{_tag(wn_um)}_p{_tag(wp_um)}_l{_tag(l_um)}_x{fingers}"
    return _gate_cell(name, n_nets, p_nets, ["A"], wn, wp, l, l + SD, True)


def _inputs(inputs):
    if inputs not in (2, 3):
        raise ValueError(f"gates take 2 or 3 inputs, not {inputs}")
    return "ABC"[:inputs]


def _multi_pitch(l):
    pitch = max(GATE_PITCH, l + SD)
    return pitch + (pitch - l) % 10


def plan_nand(inputs, wn_um, wp_um, l_um=0.15):
    """NAND with the nfet stack from Y (input A) down to VSS; pins A, B, (C), Y."""
    names = _inputs(inputs)
    wn, wp, l = _gate_sizes(wn_um, wp_um, l_um)
    n_nets = ["Y"] + [None] * (inputs - 1) + ["VSS"]
    p_nets = ["Y" if index % 2 == 0 else "VOUT" for index in range(inputs + 1)]
    name = f"nand{inputs}_n{_tag(wn_um)}_p{_tag(wp_um)}_l{_tag(l_um)}"
    return _gate_cell(name, n_nets, p_nets, names, wn, wp, l, _multi_pitch(l), False)


def plan_nor(inputs, wn_um, wp_um, l_um=0.15):
    """NOR with the pfet stack from Y (input A) up to VOUT; pins A, B, (C), Y."""
    names = _inputs(inputs)
    wn, wp, l = _gate_sizes(wn_um, wp_um, l_um)
    n_nets = ["Y" if index % 2 == 0 else "VSS" for index in range(inputs + 1)]
    p_nets = ["Y"] + [None] * (inputs - 1) + ["VOUT"]
    name = f"nor{inputs}_n{_tag(wn_um)}_p{_tag(wp_um)}_l{_tag(l_um)}"
    return _gate_cell(name, n_nets, p_nets, names, wn, wp, l, _multi_pitch(l), False)


# DELAY STAGE
# An inverter drives a chain of xhigh_po lanes into a MOS load, and a second
# inverter reads the delayed node inside the cell. The first inverter's output
# is only ever loaded through the resistor, so the load's swing can't kick it
# past the rails; the second one holds Y as every gate output is held.
# The resistor needs psdm without hvtp and no n-well, so its stretch of the row
# carries the rails and the p-tap alone.

RES_LANES = 5                               # odd, so the chain ends at the right
RES_LANE0 = 1000                            # bottom of the first lane
RES_LANE_PITCH = 700
RES_POLYRES_INTO_HEAD = 80                  # poly.res reaches this far into each head
RES_URPM = 200                              # urpm past the poly
RES_NPC = 95
RES_PSDM = 300
# The MOS load's width sets the stage's delay and with it the dead time. At 0.84 um the
# least dead time at ff_60 on a 1.8 V rail was 2.92 ns, under the 3 ns that the logic
# strip keeps (1 ns above the specification's 2 ns); at 1.4 um it is 3.96 ns (logic-runs
# of 2026-12-22). The cell keeps its width, as the load grows upwards.
CAP_W = 1400                                # MOS load's width
CAP_CONTACT_Y = N_BASE + CAP_W + CONTACT_TO_DIFF


def _rails(width):
    """Rails, the p-tap and the implant under each rail, with no n-well."""
    shapes = [
        ("met1", 0, 0, width, RAIL),
        ("met1", 0, ROW_HEIGHT - RAIL, width, ROW_HEIGHT),
        ("tap", 0, P_TAP[0], width, P_TAP[1]),
        ("psdm", 0, 0, width, RAIL),
        ("nsdm", 0, HIGH_SPLIT, width, ROW_HEIGHT),
        ("li", 0, LOW_STRIPE[0], width, LOW_STRIPE[1]),
        ("li", 0, HIGH_STRIPE[0], width, HIGH_STRIPE[1]),
    ]
    low_y = (P_TAP[0] + P_TAP[1]) // 2 - LICON // 2
    high_y = (N_TAP[0] + N_TAP[1]) // 2 - LICON // 2
    for x in centred_cuts(TAP_CONTACT_INSET, width - TAP_CONTACT_INSET, LICON, TAP_CONTACT_PITCH - LICON):
        shapes.append(("licon", x, low_y, x + LICON, low_y + LICON))
        shapes.append(("mcon", x, low_y, x + MCON, low_y + MCON))
        shapes.append(("mcon", x, high_y, x + MCON, high_y + MCON))
    return shapes


def _well_span(x0, x1):
    """Device implants, n-well and n-tap of the row between x0 and x1."""
    shapes = [
        ("nsdm", x0, RAIL, x1, IMPLANT_SPLIT),
        ("psdm", x0, IMPLANT_SPLIT, x1, HIGH_SPLIT),
        ("hvtp", x0, IMPLANT_SPLIT, x1, HVTP_TOP),
        ("nwell", x0, WELL_BOTTOM, x1, ROW_HEIGHT),
        ("tap", x0 + WELL_OVER_TAP, N_TAP[0], x1 - WELL_OVER_TAP, N_TAP[1]),
    ]
    high_y = (N_TAP[0] + N_TAP[1]) // 2 - LICON // 2
    for x in centred_cuts(x0 + TAP_CONTACT_INSET, x1 - TAP_CONTACT_INSET, LICON, TAP_CONTACT_PITCH - LICON):
        shapes.append(("licon", x, high_y, x + LICON, high_y + LICON))
    return shapes


def _delay_inverter(add, left, right, l, n_span, p_span, track):
    """One of the delay cell's two inverters: VSS and VOUT on the left column, the output
    on the right one, up to the output track; returns the gate contact's centre."""
    (n_low, n_high), (p_low, p_high) = n_span, p_span
    gate = left + SD // 2
    add(("diff", left - SD // 2, n_low, right + SD // 2, n_high))
    add(("diff", left - SD // 2, p_low, right + SD // 2, p_high))
    add(("poly", gate, n_low - POLY_END, gate + l, p_high + POLY_END))
    _, last = _column(add, left, n_low, n_high, False)
    add(("li", left - LICON // 2, LOW_STRIPE[0], left + LICON // 2, last + LI_END))
    first, _ = _column(add, left, p_low, p_high, False)
    add(("li", left - LICON // 2, first - LI_END, left + LICON // 2, HIGH_STRIPE[1]))
    first, _ = _column(add, right, n_low, n_high, True)
    add(("met1", right - STRAP // 2, first - M1_END, right + STRAP // 2, track[1]))
    _, last = _column(add, right, p_low, p_high, True)
    add(("met1", right - STRAP // 2, track[0], right + STRAP // 2, last + M1_END))
    return _gate_contact(add, left, N_EDGE + BAR_LICON, (left, gate + l))


def plan_delay(res_um, cap_l_um, wn_um=0.42, wp_um=0.84, l_um=0.15):
    """Inverter, xhigh_po chain, MOS load and output inverter; pins A and Y, Y the delayed copy of A.

    res_um is the summed poly.res length of the lanes, as the kit's l counts it.
    """
    wn, wp, l = _gate_sizes(wn_um, wp_um, l_um)
    cap_l = _length(cap_l_um, "load length", MIN_L)
    lane = _length(res_um / RES_LANES, "resistor lane", 2 * RES_POLYRES_INTO_HEAD + 500)
    if lane * RES_LANES != round(res_um * 1000):
        raise ValueError(f"a resistor of {res_um} um does not split into {RES_LANES} lanes on the 5 nm grid")
    shapes = []
    add = shapes.append

    # INVERTER: VSS and VOUT on the left column, the output on the right
    pitch = l + SD
    c0 = PIN_EDGE
    c1 = c0 + pitch
    n_low, n_high = N_BASE, N_BASE + wn
    p_low, p_high = P_BASE - wp, P_BASE
    track = (N_EDGE + TRACK[0], N_EDGE + TRACK[1])
    centre = _delay_inverter(add, c0, c1, l, (n_low, n_high), (p_low, p_high), track)
    _pin(add, c0, centre)

    # RESISTOR LANES, joined head to head in li
    left = c1 + SD // 2 + RES_CLEAR + RES_PSDM
    x0, x1 = left, left + lane - 2 * RES_POLYRES_INTO_HEAD + 2 * RES_HEAD
    ys = [RES_LANE0 + k * RES_LANE_PITCH for k in range(RES_LANES)]
    for y in ys:
        add(("poly", x0, y, x1, y + RES_WIDTH))
        add(("polyres", x0 + RES_HEAD - RES_POLYRES_INTO_HEAD, y, x1 - RES_HEAD + RES_POLYRES_INTO_HEAD, y + RES_WIDTH))
        for head in (x0, x1 - RES_HEAD):
            slot_x = head + (RES_HEAD - RES_SLOT[1]) // 2
            slot_y = y + (RES_WIDTH - RES_SLOT[0]) // 2
            add(("licon", slot_x, slot_y, slot_x + RES_SLOT[1], slot_y + RES_SLOT[0]))
    top = ys[-1] + RES_WIDTH
    ends = {0: (x0, [0]), RES_LANES - 1: (x1 - RES_HEAD, [RES_LANES - 1])}
    for k in range(RES_LANES - 1):
        head = x1 - RES_HEAD if k % 2 == 0 else x0
        ends[("pair", k)] = (head, [k, k + 1])
    for head, lanes in ends.values():
        add(("li", head, ys[lanes[0]], head + RES_HEAD, ys[lanes[-1]] + RES_WIDTH))
    add(("npc", x0 - RES_NPC, ys[0] - RES_NPC, x1 + RES_NPC, top + RES_NPC))
    add(("urpm", x0 - RES_URPM, ys[0] - RES_URPM, x1 + RES_URPM, top + RES_URPM))
    block = (x0 - RES_PSDM, x1 + RES_PSDM)
    add(("psdm", block[0], RAIL, block[1], top + RES_PSDM))

    # m: the inverter's output track on to the first lane's left head
    m_x = x0 + RES_HEAD // 2
    m_y = ys[0] + RES_WIDTH // 2
    add(("met1", c1 - STRAP // 2, track[0], m_x + STRAP // 2, track[1]))
    add(("mcon", m_x - MCON // 2, m_y - MCON // 2, m_x + MCON // 2, m_y + MCON // 2))
    add(("met1", m_x - STRAP // 2, m_y - MCON // 2 - M1_END, m_x + STRAP // 2, track[1]))

    # MOS LOAD: an nfet whose gate is Y and whose source and drain are on VSS
    d0 = block[1] + RES_CLEAR - RES_PSDM + SD // 2
    d1 = d0 + SD + cap_l
    load_gate = d0 + SD // 2
    add(("diff", d0 - SD // 2, N_BASE, d1 + SD // 2, N_BASE + CAP_W))
    add(("poly", load_gate, N_BASE - POLY_END, load_gate + cap_l, CAP_CONTACT_Y))
    for x in (d0, d1):
        _, last = _column(add, x, N_BASE, N_BASE + CAP_W, False)
        add(("li", x - LICON // 2, LOW_STRIPE[0], x + LICON // 2, last + LI_END))
    y_x = _round_up(load_gate + cap_l // 2 - 5, 10)
    _gate_contact(add, y_x, CAP_CONTACT_Y, (load_gate, load_gate + cap_l))

    # D: the last lane's right head and the load's gate on one met1 riser
    head_x = x1 - RES_HEAD // 2
    head_y = ys[-1] + RES_WIDTH // 2
    add(("mcon", head_x - MCON // 2, head_y - MCON // 2, head_x + MCON // 2, head_y + MCON // 2))
    add(("met1", head_x - STRAP // 2, head_y - PAD_HALF, y_x + STRAP // 2, head_y + PAD_HALF))
    add(("met1", y_x - STRAP // 2, CAP_CONTACT_Y, y_x + STRAP // 2, head_y + PAD_HALF))

    # OUTPUT INVERTER: D drives it from inside the cell, so the slow node never
    # runs along the channel beside the phase nets, and Y is held by a channel
    # like every other output
    c2 = d1 + SD + rule_nm("difftap.3")
    c3 = c2 + pitch
    centre = _delay_inverter(add, c2, c3, l, (n_low, n_high), (p_low, p_high), track)
    add(("met1", y_x - STRAP // 2, centre - PAD_HALF, c2, centre + PAD_HALF))
    out_x = c2 + PIN_SPACE
    add(("met1", c3 - STRAP // 2, track[0], out_x + VIA1 // 2 + M1_VIA, track[1]))
    _pin(add, out_x, (track[0] + track[1]) // 2)

    width = _round_up(out_x + PIN_EDGE, 50)
    rows = _rails(width) + _well_span(0, block[0]) + _well_span(block[1], width)
    name = f"delay_r{_tag(res_um)}_c{_tag(cap_l_um)}"
    return CellPlan(name, width, {"A": c0, "Y": out_x}, tuple(rows) + tuple(shapes))


# SINGLE DEVICES

def _device(add, w, l, fingers, low, high, edge, step, rail_y, gate_side, drain_slot=1,
            contact_gap=CONTACT_TO_DIFF, gate_column=0):
    """One fet with sources on even columns and drains on odd ones.

    The source bar and the drain track lie beyond edge in the direction step
    (+1 up, -1 down). rail_y is where a source strap to the rail ends, or None
    when the source is a pin. The gate bar sits beyond the track ("far") or on
    the other side of the diffusion ("near"). Returns the pin positions and pad
    centres as {pin: (x, y)}, and the diffusion's left and right edges. The
    drain pin takes pin slot drain_slot counted from the gate pin. The gate
    contact sits over column gate_column, a drain one where the sources climb
    past the gate bar to the far rail.
    """
    def rows(a, b):
        return tuple(sorted((edge + step * a, edge + step * b)))

    pitch = l + SD
    columns = [index * pitch for index in range(fingers + 1)]
    gates = [x + SD // 2 for x in columns[:-1]]
    sources, drains = columns[0::2], columns[1::2]
    source_bar = rows(BAR_LICON, BAR_LICON + LICON)
    track = rows(*TRACK)

    # DIFFUSION AND COLUMNS
    add(("diff", columns[0] - SD // 2, low, columns[-1] + SD // 2, high))
    for x in columns:
        first, last = _column(add, x, low, high, x in drains)
        if x in drains:
            end = track[1] if step > 0 else track[0]
            add(("met1", x - STRAP // 2, min(first - M1_END, end), x + STRAP // 2, max(last + M1_END, end)))
        elif rail_y is not None:
            add(("li", x - LICON // 2, min(first - LI_END, rail_y), x + LICON // 2, max(last + LI_END, rail_y)))
        else:
            add(("li", x - LICON // 2, min(first - LI_END, source_bar[0]),
                 x + LICON // 2, max(last + LI_END, source_bar[1])))

    # GATE BAR
    if gate_side == "far":
        licon_y = rows(FAR_GATE_LICON, FAR_GATE_LICON + LICON)[0]
    else:
        near = low if step > 0 else high
        licon_y = near - step * contact_gap - (LICON if step > 0 else 0)
    bar_low = licon_y - POLY_CONTACT_END
    bar_high = licon_y + LICON + POLY_CONTACT_END
    for x in gates:
        add(("poly", x, min(low - POLY_END, bar_low), x + l, max(high + POLY_END, bar_high)))
    gate_x = columns[gate_column]
    pads = {"G": (gate_x, _gate_contact(add, gate_x, licon_y, (min(gate_x, gates[0]), gates[-1] + l)))}

    # DRAIN TRACK
    drain_x = gate_x + drain_slot * PIN_SPACE
    reach = VIA1 // 2 + M1_VIA
    add(("met1", min(drains[0] - STRAP // 2, drain_x - reach), track[0],
         max(drains[-1] + STRAP // 2, drain_x + reach), track[1]))
    pads["D"] = (drain_x, (track[0] + track[1]) // 2)

    # SOURCE BAR
    if rail_y is None:
        source_x = max(drain_x + PIN_SPACE, drains[-1] + STRAP + 140)
        source_x = _round_up(source_x, 10)
        add(("li", sources[0] - LICON // 2, source_bar[0], max(source_x + 170, sources[-1] + LICON // 2),
             source_bar[1]))
        pads["S"] = (source_x, _li_pad(add, source_x, (source_bar[0] + source_bar[1]) // 2))
    return pads, (columns[0] - SD // 2, columns[-1] + SD // 2)


def plan_nfet(w_um, l_um=0.15, fingers=1, source_to_vss=False, source_to_vout=False):
    """One nfet_01v8 under the row's n-well; pins D, G and S unless the source is on VSS or VOUT."""
    w = _length(w_um, "nfet width", MIN_W, WN_MAX)
    l = _length(l_um, "length", MIN_L)
    fingers = _fingers(fingers)
    if source_to_vss and source_to_vout:
        raise ValueError("an nfet's source is on VSS or on VOUT, not both")
    shapes = []
    rail_y = LOW_STRIPE[0] if source_to_vss else HIGH_STRIPE[1] if source_to_vout else None
    pads, _ = _device(shapes.append, w, l, fingers, N_BASE, N_BASE + w, N_EDGE, 1, rail_y, "far",
                      gate_column=1 if source_to_vout else 0)
    for x, centre in pads.values():
        _pin(shapes.append, x, centre)
    order = ["D", "G"] + ([] if source_to_vss or source_to_vout else ["S"])
    tail = "_vss" if source_to_vss else "_vout" if source_to_vout else ""
    name = f"nfet_w{_tag(w_um)}_l{_tag(l_um)}_x{fingers}{tail}"
    return _finish(name, shapes, {pin: pads[pin][0] for pin in order})


def plan_pfet(w_um, l_um=0.15, fingers=1, source_to_vout=False, own_well=False):
    """One pfet_01v8_hvt; pins D, G, S unless the source is on VOUT, and W for its own well."""
    limit = OWN_WP_MAX if own_well else WP_MAX
    w = _length(w_um, "pfet width", MIN_W, limit)
    l = _length(l_um, "length", MIN_L)
    fingers = _fingers(fingers)
    shapes = []
    add = shapes.append
    rail_y = HIGH_STRIPE[1] if source_to_vout else None
    if not own_well:
        pads, _ = _device(add, w, l, fingers, P_BASE - w, P_BASE, P_EDGE, -1, rail_y, "far")
    else:
        # the gate bar goes under the diffusion, so the track clears the VOUT rail
        pads, (left, right) = _device(add, w, l, fingers, OWN_TOP - w, OWN_TOP, OWN_TOP, 1,
                                      rail_y, "near", drain_slot=2, contact_gap=CONTACT_TO_PDIFF)
        well_x = pads["G"][0] + PIN_SPACE
        tap_left = min(left, well_x - 300)
        tap_right = max(right, well_x + 300)
        add(("tap", tap_left, OWN_TAP[0], tap_right, OWN_TAP[1]))
        add(("li", tap_left, OWN_TAP[0] - 20, tap_right, OWN_TAP[1] + 20))
        licon_y = (OWN_TAP[0] + OWN_TAP[1]) // 2 - LICON // 2
        for x in centred_cuts(tap_left + 120, tap_right - 120, LICON, TAP_CONTACT_PITCH - LICON):
            add(("licon", x, licon_y, x + LICON, licon_y + LICON))
        pads["W"] = (well_x, _li_pad(add, well_x, licon_y + LICON // 2))
        add(("nwell", min(left, tap_left) - WELL_OVER_TAP, OWN_WELL_BOTTOM,
             max(right, tap_right) + WELL_OVER_TAP, OWN_TOP + WELL_OVER_DIFF))
    for x, centre in pads.values():
        _pin(add, x, centre)
    order = ["D", "G"] + ([] if source_to_vout else ["S"]) + (["W"] if own_well else [])
    tail = ("_vout" if source_to_vout else "") + ("_well" if own_well else "")
    name = f"pfet_w{_tag(w_um)}_l{_tag(l_um)}_x{fingers}{tail}"
    return _finish(name, shapes, {pin: pads[pin][0] for pin in order}, well=not own_well)


# BOOST CIRCUIT
# One cell per bootstrapped switch. The row's n-well covers only the left end,
# where MXP sits over MXN on a shared poly gate, and MX and MC sit in an own
# well on BT further right. The other nfets run along the bottom as one chain.

BOOST_W = 420
BOOST_L = 150
HALF_PITCH = SD // 2 + BOOST_L // 2         # column to gate centre
BOOST_GATE = 595                            # shared poly of MXN and MXP
BOOST_CHAIN = 1450                          # G column, first of the chain
STRAP_GAP = 410                             # G column to MGC, room for the column's met1 strap

# rows of the cell, bottom up
N_CUT = 745                                 # diffusion licons of the nfets
N_GATE = 1310                               # poly licons above the nfets
LEVEL = {0: (690, 970), 1: (1255, 1535), 2: (1675, 1955), 3: (2095, 2375)}   # met2 tracks
BT_TAP = (1875, 2165)
OWN_PDIFF = (2470, 2890)
OWN_CUT = 2595
OWN_GATE = 3125
OWN_LEFT = 2640                             # left end of the own well's pdiff
P_CUT = 4465

# Pin places. Complementary pins (ON and OFF, LIFT and LIFTB) are kept 2.4 um
# apart, so that no inverter between them can close a cycle in the channel.
BOOST_PINS = {
    True: {"ON": 400, "LIFTB": 1200, "BB": 2000, "OFF": 2800, "G": 3600, "BT": 4400},
    False: {"ON": 400, "BB": 1200, "G": 2000, "OFF": 2800, "FAR": 3800, "BT": 4600},
}


def plan_boost(parkable):
    """Bootstrapped gate driver of one switch; pins G, FAR, ON, OFF, BT, BB, or G, ON, OFF, BT, BB, LIFTB when parkable."""
    if not isinstance(parkable, bool):
        raise ValueError(f"parkable must be True or False, not {parkable!r}")
    shapes = []
    add = shapes.append
    pins = BOOST_PINS[parkable]

    def box(layer, x, y, half_x, half_y):
        add((layer, x - half_x, y - half_y, x + half_x, y + half_y))

    def via1(x, y):
        box("via", x, y, VIA1 // 2, VIA1 // 2)

    def stub(x, y):
        box("via2", x, y, VIA2 // 2, VIA2 // 2)
        add(("met3", x - STUB // 2, y - VIA2 // 2 - M3_VIA2, x + STUB // 2, ROW_HEIGHT))

    def track(level, x0, x1):
        low, high = LEVEL[level]
        add(("met2", x0, low, x1, high))
        return (low + high) // 2

    def column(x, y, metal):
        """Diffusion licon and li; metal adds an mcon and a met1 pad wide enough for a via1."""
        add(("licon", x - LICON // 2, y, x + LICON // 2, y + LICON))
        add(("li", x - LICON // 2, y - LI_END, x + LICON // 2, y + LICON + LI_END))
        if metal:
            add(("mcon", x - MCON // 2, y, x + MCON // 2, y + MCON))
            add(("met1", x - 130, y - 75, x + 130, y + LICON + 75))

    def gate_contact(x, y, metal=True, right=130):
        """Poly licon, li above and below it, and a met1 pad reaching right to x + right."""
        add(("poly", x - LICON // 2 - POLY_MARGIN, y - POLY_CONTACT_END,
             x + LICON // 2 + POLY_MARGIN, y + LICON + POLY_CONTACT_END))
        add(("licon", x - LICON // 2, y, x + LICON // 2, y + LICON))
        add(("li", x - LICON // 2, y - LI_END, x + LICON // 2, y + LICON + LI_END))
        if metal:
            add(("mcon", x - MCON // 2, y, x + MCON // 2, y + MCON))
            add(("met1", x - 130, y - 75, x + right, y + LICON + 75))

    def gate(x, low, high):
        add(("poly", x - BOOST_L // 2, low, x + BOOST_L // 2, high))

    n_low, n_high = N_BASE, N_BASE + BOOST_W
    p_low, p_high = P_BASE - BOOST_W, P_BASE
    pad_y = N_GATE + LICON // 2
    stack_y = N_CUT + LICON // 2
    poly_top = N_GATE + LICON + POLY_CONTACT_END

    # MXN AND MXP
    on_x, x_col, left_col = BOOST_GATE, BOOST_GATE + HALF_PITCH, BOOST_GATE - HALF_PITCH
    add(("diff", left_col - SD // 2, n_low, x_col + SD // 2, n_high))
    add(("diff", left_col - SD // 2, p_low, x_col + SD // 2, p_high))
    gate(on_x, n_low - POLY_END, p_high + POLY_END)
    column(left_col, N_CUT, True)                       # MXN source, BB
    via1(left_col, stack_y)
    column(x_col, N_CUT, True)                          # MXN drain, X
    column(left_col, P_CUT, False)                      # MXP source, VOUT
    add(("li", left_col - LICON // 2, P_CUT, left_col + LICON // 2, HIGH_STRIPE[1]))
    column(x_col, P_CUT, True)                          # MXP drain, X
    add(("met1", x_col - 130, N_CUT - 75, x_col + 130, P_CUT + LICON + 75))

    # ON contact left of the gate, clear of the X strap. The ON, BT and plain OFF
    # pins put their via2 straight on the via1; both decks accept the stack.
    contact = pins["ON"]
    gate_contact(contact, N_GATE)
    add(("poly", contact - LICON // 2 - POLY_MARGIN, N_GATE - POLY_CONTACT_END, on_x + BOOST_L // 2, poly_top))
    add(("npc", contact - LICON // 2 - NPC_ENCLOSURE, N_GATE - NPC_ENCLOSURE,
         contact + LICON // 2 + NPC_ENCLOSURE, N_GATE + LICON + NPC_ENCLOSURE))
    via1(contact, pad_y)
    add(("met2", contact - 185, LEVEL[1][0], contact + 185, LEVEL[1][1]))
    stub(contact, pad_y)

    # NFET CHAIN
    # [G] MGC [PD] MGD [VSS] MBD [BB] MBB [FAR]; a parkable cell ends at BB, and its
    # lift is a separate nfet gated by LIFT, so no node of the chain can float
    g_col = BOOST_CHAIN
    mgc = g_col + STRAP_GAP
    mgd = mgc + 2 * HALF_PITCH
    vss_col = mgd + HALF_PITCH
    mbd = vss_col + HALF_PITCH
    bb_col = mbd + HALF_PITCH
    mbb = bb_col + HALF_PITCH
    far_col = mbb + HALF_PITCH
    chain_gates = [mgc, mgd, mbd] + ([] if parkable else [mbb])
    add(("diff", g_col - SD // 2, n_low, (bb_col if parkable else far_col) + SD // 2, n_high))
    for x in chain_gates:
        gate(x, n_low - POLY_END, poly_top)
    add(("npc", mgc - LICON // 2 - NPC_ENCLOSURE, N_GATE - NPC_ENCLOSURE,
         chain_gates[-1] + LICON // 2 + NPC_ENCLOSURE, N_GATE + LICON + NPC_ENCLOSURE))

    # G column: met1 strap up to the G track
    column(g_col, N_CUT, True)
    g_y = track(2, g_col - 160, max(pins["G"] + 185, mbb + 160))
    add(("met1", g_col - 130, N_CUT - 75, g_col + 130, g_y + VIA1 // 2 + M1_VIA))
    via1(g_col, g_y)
    stub(pins["G"], g_y)

    # VSS column down to the rail's li
    add(("licon", vss_col - LICON // 2, N_CUT, vss_col + LICON // 2, N_CUT + LICON))
    add(("li", vss_col - LICON // 2, LOW_STRIPE[0], vss_col + LICON // 2, N_CUT + LICON + LI_END))

    # BB: MXN's source and the chain's BB column on one track
    column(bb_col, N_CUT, True)
    via1(bb_col, stack_y)
    track(0, left_col - VIA1 // 2 - M2_VIA, bb_col + VIA1 // 2 + M2_VIA)
    stub(pins["BB"], stack_y)

    # FAR column on its own track to the pin
    if not parkable:
        column(far_col, N_CUT, True)
        via1(far_col, stack_y)
        track(0, far_col - VIA1 // 2 - M2_VIA, pins["FAR"] + 185)
        stub(pins["FAR"], stack_y)

    # MGC: gate on a met1 strap up to the VOUT rail
    gate_contact(mgc, N_GATE)
    add(("met1", mgc - 70, N_GATE - 75, mgc + 70, ROW_HEIGHT - RAIL))

    # OFF, and LIFTB when parkable
    if parkable:
        gate_contact(mgd, N_GATE)
        via1(mgd, pad_y)
        track(1, mgd - VIA1 // 2 - M2_VIA, pins["OFF"] + 185)
        stub(pins["OFF"], pad_y)
        # LIFTB climbs on met1 past the G track to the level above it
        gate_contact(mbd, N_GATE)
        lift_y = track(3, pins["LIFTB"] - 185, mbd + VIA1 // 2 + M2_VIA)
        add(("met1", mbd - 70, N_GATE, mbd + 70, lift_y))
        add(("met1", mbd - VIA1 // 2 - M1_VIA, lift_y - 130, mbd + VIA1 // 2 + M1_VIA, lift_y + 130))
        via1(mbd, lift_y)
        stub(pins["LIFTB"], lift_y)
    else:
        gate_contact(mgd, N_GATE, right=mbd - mgd + 130)
        gate_contact(mbd, N_GATE, metal=False)
        add(("poly", mgd, N_GATE - POLY_CONTACT_END, mbd, poly_top))
        add(("mcon", mbd - MCON // 2, N_GATE, mbd + MCON // 2, N_GATE + MCON))
        via1(pins["OFF"], pad_y)
        add(("met2", pins["OFF"] - 185, LEVEL[1][0], pins["OFF"] + 185, LEVEL[1][1]))
        stub(pins["OFF"], pad_y)

    # G RISER from the G track up to the own well's G; MBB's gate sits on it
    riser_top = OWN_GATE + LICON + 60
    if parkable:
        add(("met1", mbb - 130, g_y - VIA1 // 2 - M1_VIA, mbb + 130, riser_top))
    else:
        gate_contact(mbb, N_GATE)
        add(("met1", mbb - 130, N_GATE - 75, mbb + 130, riser_top))
    via1(mbb, g_y)

    # OWN WELL: [G] MX [BT] MC [VOUT], gates contacted above the pdiff
    own_g = OWN_LEFT + SD // 2
    mx, own_bt, mc, own_vout = (own_g + step * HALF_PITCH for step in (1, 2, 3, 4))
    own_right = own_vout + SD // 2
    add(("diff", OWN_LEFT, OWN_PDIFF[0], own_right, OWN_PDIFF[1]))
    add(("tap", OWN_LEFT, BT_TAP[0], own_right, BT_TAP[1]))
    add(("nwell", OWN_LEFT - WELL_OVER_DIFF, BT_TAP[0] - WELL_OVER_TAP, own_right + WELL_OVER_DIFF,
         OWN_PDIFF[1] + WELL_OVER_DIFF))
    for x in (mx, mc):
        gate(x, OWN_PDIFF[0] - POLY_END, OWN_GATE + LICON + POLY_CONTACT_END)
    add(("npc", mx - LICON // 2 - NPC_ENCLOSURE, OWN_GATE - NPC_ENCLOSURE,
         mc + LICON // 2 + NPC_ENCLOSURE, OWN_GATE + LICON + NPC_ENCLOSURE))

    # BT: the shared column on li down to the tap, and the tap's li out to the pin
    column(own_bt, OWN_CUT, False)
    add(("li", own_bt - LICON // 2, BT_TAP[0] + 60, own_bt + LICON // 2, OWN_CUT))
    tap_cut = BT_TAP[0] + 60
    for x in centred_cuts(OWN_LEFT + 120, own_right - 120, LICON, TAP_CONTACT_PITCH - LICON):
        add(("licon", x, tap_cut, x + LICON, tap_cut + LICON))
    bt_x = pins["BT"]
    add(("li", OWN_LEFT, tap_cut, bt_x + LICON // 2 + LI_END, tap_cut + LICON))
    bt_y = tap_cut + LICON // 2
    add(("mcon", bt_x - MCON // 2, tap_cut, bt_x + MCON // 2, tap_cut + MCON))
    add(("met1", bt_x - 130, bt_y - VIA1 // 2 - M1_VIA, bt_x + 130, bt_y + VIA1 // 2 + M1_VIA))
    via1(bt_x, bt_y)
    add(("met2", bt_x - 185, bt_y - 140, bt_x + 185, bt_y + 140))
    stub(bt_x, bt_y)

    # G: MX drain, MC gate and the riser on one met1 bar over the X contact
    column(own_g, OWN_CUT, True)
    gate_contact(mc, OWN_GATE)
    add(("met1", own_g - 130, OWN_GATE - 60, mc + 130, OWN_GATE + LICON + 60))
    add(("met1", own_g - 130, OWN_CUT - 75, own_g + 130, OWN_GATE))

    # X: MX gate on li to the X strap
    gate_contact(mx, OWN_GATE, metal=False)
    add(("li", x_col - LICON // 2, OWN_GATE, mx, OWN_GATE + LICON))
    add(("mcon", x_col - MCON // 2, OWN_GATE, x_col + MCON // 2, OWN_GATE + MCON))

    # VOUT: MC source on li round the right of the MC contact to the rail's li
    column(own_vout, OWN_CUT, False)
    riser = own_vout + LICON // 2
    add(("li", own_vout - LICON // 2, OWN_CUT - LI_END, riser + LICON, OWN_CUT + LICON + LI_END))
    add(("li", riser, OWN_CUT - LI_END, riser + LICON, HIGH_STRIPE[1]))

    # ROW N-WELL AND ITS TAP at the left end only
    row_right = x_col + SD // 2 + WELL_OVER_DIFF
    tap_left, tap_right = left_col - SD // 2, x_col + SD // 2
    add(("tap", tap_left, N_TAP[0], tap_right, N_TAP[1]))
    high_y = (N_TAP[0] + N_TAP[1]) // 2 - LICON // 2
    for x in centred_cuts(tap_left + 120, tap_right - 120, LICON, LICON):
        add(("licon", x, high_y, x + LICON, high_y + LICON))
    row_well = ("nwell", 0, WELL_BOTTOM, row_right, ROW_HEIGHT)

    width = _round_up(max(own_right + WELL_OVER_DIFF + WELL_SPACE, max(pins.values()) + PIN_EDGE), 50)
    order = ["G", "ON", "OFF", "BT", "BB", "LIFTB"] if parkable else ["G", "FAR", "ON", "OFF", "BT", "BB"]
    name = "boost_parkable" if parkable else "boost"
    rows = tuple(_rows(width, False)) + (row_well,)
    return CellPlan(name, width, {pin: pins[pin] for pin in order}, rows + tuple(shapes))


# MIM CAPACITOR

def plan_mim(w_um, l_um):
    """One cap_mim_m3_1; pins T (top plate, through via3 to a met3 stub) and B."""
    w = _length(w_um, "capacitor width", nm(rule("capm.1")))
    l = _length(l_um, "capacitor length", nm(rule("capm.1")), MIM_MAX_L)
    shapes = []
    add = shapes.append
    x0, y0 = MIM_LEFT, MIM_BOTTOM
    x1, y1 = x0 + w, y0 + l
    add(("capm", x0, y0, x1, y1))
    add(("met3", x0 - CAPM_ENCLOSURE, y0 - CAPM_ENCLOSURE, x1 + CAPM_ENCLOSURE, y1 + CAPM_ENCLOSURE))

    # TOP PLATE
    xs = centred_cuts(x0 + VIA3_INSET, x1 - VIA3_INSET, VIA3, VIA3_PITCH - VIA3)
    ys = centred_cuts(y0 + VIA3_INSET, y1 - VIA3_INSET, VIA3, VIA3_PITCH - VIA3)
    for x in xs:
        for y in ys:
            add(("via3", x, y, x + VIA3, y + VIA3))
    plate = (xs[0] - M4_VIA3, ys[0] - M4_VIA3, xs[-1] + VIA3 + M4_VIA3, ys[-1] + VIA3 + M4_VIA3)
    add(("met4",) + plate)

    # T: met4 arm out to a via3 beyond the plate's reach
    top_x = _round_up(x1 + CAPM_ENCLOSURE + PLATE_SPACE + MIM_MARGIN + STUB // 2, 10)
    arm_y = (y0 + y1) // 2 - MIM_ARM // 2
    arm_y -= arm_y % 10
    add(("met4", plate[2] - 500, arm_y, top_x + STUB // 2, arm_y + MIM_ARM))
    via_y = arm_y + (MIM_ARM - VIA3) // 2
    add(("via3", top_x - VIA3 // 2, via_y, top_x + VIA3 // 2, via_y + VIA3))
    add(("met3", top_x - STUB // 2, via_y - M3_VIA3, top_x + STUB // 2, ROW_HEIGHT))

    # B: the bottom plate runs on up as its own stub
    bottom_x = (x0 + x1) // 2 // 10 * 10
    add(("met3", bottom_x - STUB // 2, y1, bottom_x + STUB // 2, ROW_HEIGHT))

    name = f"mim_w{_tag(w_um)}_l{_tag(l_um)}"
    return _finish(name, shapes, {"T": top_x, "B": bottom_x})


# CELLS AND ROWS

def draw_cell(layout, name, plan, labels=False):
    """Draw a plan into a new cell; labels puts the ports on it for a standalone check."""
    canvas = Canvas(layout, name)
    for layer, x0, y0, x1, y1 in plan.shapes:
        canvas.rect(layer, x0, y0, x1, y1)
    if labels:
        _label(canvas, plan, 0, "")
        rail_port(canvas, plan.width)
    canvas.plan = plan
    return canvas


def _label(canvas, plan, x, prefix):
    for pin, pin_x in plan.pins.items():
        canvas.port(f"{prefix}{pin}", "met3", x + pin_x - STUB // 2, ROW_HEIGHT - STUB,
                    x + pin_x + STUB // 2, ROW_HEIGHT)


def draw_row(layout, name, plans, labels=False, prefix="U"):
    """Plans abutted left to right in one cell; labels names each pin prefix, index, pin."""
    canvas = Canvas(layout, name)
    drawn = {}
    x = 0
    for index, plan in enumerate(plans, start=1):
        if plan.name not in drawn:
            drawn[plan.name] = draw_cell(layout, plan.name, plan)
        canvas.place(drawn[plan.name], x, 0)
        if labels:
            _label(canvas, plan, x, f"{prefix}{index}_")
        x += plan.width
    if labels:
        rail_port(canvas, x)
    canvas.width = x
    return canvas


def rail_port(canvas, width):
    """VSS and VOUT ports on the rails at the cell's left end."""
    end = min(width, 1000)
    canvas.port("VSS", "met1", 0, 0, end, RAIL)
    canvas.port("VOUT", "met1", 0, ROW_HEIGHT - RAIL, end, ROW_HEIGHT)


def plan_fill(width):
    """Rails, taps and n-well only, to close a gap in a row."""
    if width <= 0 or width % 50:
        raise ValueError(f"filler width {width} nm is not a positive multiple of 50 nm")
    shapes = _rows(width, True)
    # a filler too narrow for an inset tap carries only the stripes that merge with its neighbours'
    if width < 2 * WELL_OVER_TAP + TAP_CONTACT_PITCH:
        shapes = [shape for shape in shapes if shape[0] not in ("licon", "mcon")
                  and not (shape[0] == "tap" and shape[2] == N_TAP[0])]
    return CellPlan(f"fill_{width}", width, {}, tuple(shapes))
