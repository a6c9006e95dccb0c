"""The pump's top cell: the capacitor array over the switch strip and the logic strip, wired in metal."""

from dataclasses import dataclass

import klayout.db as kdb

from . import logic_cells as cells
from .capacitor import draw_array, draw_unit
from .draw import Canvas, centred_cuts
from .floorplan import DBU_UM, array_plan, logic_plan, plan_pump, strip_plan
from .logic_strip import RING as LOGIC_RING, STRAP as LOGIC_STRAP, draw_strip as draw_logic_strip
from .rules import rule_nm
from .switches import draw_strip

TRACK = 500                    # met3 node tracks, as wide as the switch strip's buses, and via pads
PITCH = 1000
GATE_TRACK = rule_nm("m2.1")   # met2 gate tracks between their via pads
GATE_PITCH = 1500
WIRE = 400                     # met4 wires, as wide as the logic strip's port straps
CLEAR = 700                    # a strip's edge to the nearest track
ARRAY_CLEAR = 1500             # last track to the array's met3, past capm.2b_a
MARGIN = 5000                  # all round, for the pins
GAP = 10000                    # switch strip to logic strip
PIN = 500
VIA2 = rule_nm("via2.1a_a")
VIA3 = rule_nm("via3.1_a")
M3_VIA = rule_nm("via3.4")
M4_VIA = rule_nm("m4.3")
M2_VIA2 = rule_nm("via2.5")
PAD = 500                      # met3 pad of a via stack onto a gate riser
RISER_LANDING = 150            # via2 of that stack, above the riser's bottom end
BUS_TAPS = 1000                # pitch of the met4 taps from the switch strip's buses
VOUT_JOG_Y = 20000             # where VOUT enters the logic strip, on its VOUT strap
VSS_PAD = 3000                 # met3 along the logic strip's ring where VSS joins it

# the pump's pin names of the logic strip's ports
PIN_NAMES = {"RATIO1": "RATIO[1]", "RATIO0": "RATIO[0]"}
CONTROL_PINS = ("CLK", "EN", "RATIO1", "RATIO0")
LEFT_PINS = ("VSS", "VIN", "VOUT")


@dataclass(frozen=True)
class TopPlan:
    """Everything the top cell holds, in nm from its lower left."""
    width: int                 # of what is drawn; the pins sit on the left and bottom edges
    height: int
    placed_um2: float          # plan_pump's outline, with its margin on every side
    array: tuple               # origin of each part's cell
    switch_strip: tuple
    logic_strip: tuple
    shapes: tuple              # (layer, x0, y0, x1, y1)
    ports: tuple               # (name, metal, x0, y0, x1, y1)
    tracks: tuple              # (net, y) of the channel's tracks, then the lower channel's
    gate_wires: tuple = ()     # (gate, um) of each gate's wire from the logic strip's exit to its riser

    @property
    def area_um2(self):
        return self.width * self.height / 1e6


class _Wiring:
    def __init__(self):
        self.shapes = []
        self.ports = []

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        self.shapes.append((layer, x0, y0, x1, y1))

    def via3(self, x, y):
        """via3 centred on (x, y) between a met3 track and a met4 wire."""
        self.rect("via3", x - VIA3 // 2, y - VIA3 // 2, x + VIA3 // 2, y + VIA3 // 2)

    def via2_row(self, x0, x1, y):
        """via2 cuts centred on y across [x0, x1], between met2 and a met3 track."""
        for x in centred_cuts(x0 + M2_VIA2, x1 - M2_VIA2, VIA2, rule_nm("via2.2")):
            self.rect("via2", x, y - VIA2 // 2, x + VIA2, y + VIA2 // 2)

    def met4(self, x, y0, y1):
        """A met4 wire between two via3 centres, ending past each by the enclosure."""
        low, high = sorted((y0, y1))
        reach = VIA3 // 2 + M4_VIA
        self.rect("met4", x - WIRE // 2, low - reach, x + WIRE // 2, high + reach)

    def track(self, y, x0, x1, width=TRACK):
        """A met3 track centred on y between two via centres, with a pad at each end."""
        low, high = sorted((x0, x1))
        reach = VIA3 // 2 + M3_VIA + 100
        self.rect("met3", low - reach, y - width // 2, high + reach, y + width // 2)
        if width < TRACK:
            for x in (low, high):
                self.rect("met3", x - TRACK // 2, y - TRACK // 2, x + TRACK // 2, y + TRACK // 2)

    def gate(self, y, x, gate_x, riser_y):
        """A met2 gate track from an exit at x to the gate's riser, and met4 on to the riser's via stack.

        met2 is less than half as thick as met3, so a gate beside others that swing takes
        less than half the kick, and its driver is a single unit inverter.
        """
        low, high = sorted((x, gate_x))
        pad = VIA2 // 2 + M2_VIA2
        self.rect("met2", low, y - GATE_TRACK // 2, high, y + GATE_TRACK // 2)
        for end in (low, high):
            self.rect("met2", end - pad, y - pad, end + pad, y + pad)
            self.riser_stack(end, y)
        self.met4(gate_x, y, riser_y)
        self.riser_stack(gate_x, riser_y)

    def riser_stack(self, x, y):
        """via2, a met3 pad and via3 stacked on a gate riser at (x, y)."""
        self.rect("via2", x - VIA2 // 2, y - VIA2 // 2, x + VIA2 // 2, y + VIA2 // 2)
        self.rect("met3", x - PAD // 2, y - PAD // 2, x + PAD // 2, y + PAD // 2)
        self.via3(x, y)


def plan_top(design):
    """The top cell as it will be drawn; see plan_pump for the parts' places."""
    strip = strip_plan(design)
    logic = logic_plan(design)
    array = array_plan(design)

    # EXITS of the logic strip: pins, and wires to the switch strip's gates and the capacitor nodes
    nodes = [name + side for name, _ in design.capacitors for side in ("T", "B")]
    gates = {port for port, _, _ in strip.gates}
    lower = [e for e in logic.exits if e[2] == 0 and e[0] not in CONTROL_PINS]
    upper = [e for e in logic.exits if e[2] > 0]
    stray = [e[0] for e in logic.exits if e[0] not in gates and e[0] not in nodes and e[0] not in CONTROL_PINS]
    if stray:
        raise ValueError(f"logic strip ports {', '.join(stray)} have nothing to reach in the top cell")
    high = sorted(e[0] for e in upper if e[0] in gates or e[0] in CONTROL_PINS)
    if high:
        raise ValueError(f"logic strip ports {', '.join(high)} leave at its top edge, away from the switch strip's "
                         "gates and the control pins")

    # CHANNELS: node tracks above the strips, and below them one track per gate and per far
    # terminal that leaves downwards. A gate track is met2 at its least width, GATE_PITCH from the
    # next one, because the coupling to its neighbours took most of a gate's wiring, and that
    # charge is drawn from VOUT every period. The gates run in four groups a pitch apart: the
    # boosted ones, which swing to VIN + VOUT; the nfets' that a ratio gates; the nfets' that
    # every ratio clocks, which rise one gate ahead of the gated ones and so would be kicked
    # past VOUT by a late riser on each side; and the pfets', which rest at VOUT in phase A,
    # when the nfets' gates rise beside them, held there by one unit inverter.
    drives = {s["name"]: s.get("drive") for s in design.topology["switches"]}
    in_step = {s["name"] for s in design.topology["switches"] if len(set(s["conducts"].values())) == 1}

    def group_of(switch):
        if drives[switch.name] == "boost":
            return 0
        if switch.kind.startswith("nfet"):
            return 2 if switch.name in in_step else 1
        return 3

    group = {s.gate: group_of(s) for s in design.switches}
    channel_tracks = nodes
    lower_tracks = [e[0] for e in sorted(lower, key=lambda e: (group.get(e[0], 4), -e[1]))]

    def offsets(nets):
        """Centre of each track above the first one's."""
        found, y, last = {}, 0, None
        for net in nets:
            if last is not None:
                y += GATE_PITCH if net in gates or last in gates else PITCH
                if group.get(net, 4) != group.get(last, 4):
                    y += GATE_PITCH
            found[net] = y
            last = net
        return found

    channel_offsets = offsets(channel_tracks)
    lower_offsets = offsets(lower_tracks)
    channel = CLEAR + max(channel_offsets.values()) + TRACK + ARRAY_CLEAR
    lower_height = max(lower_offsets.values()) + TRACK + CLEAR if lower_tracks else 0
    pump = plan_pump(design, (logic.width * DBU_UM, logic.height * DBU_UM), channel * DBU_UM,
                     GAP * DBU_UM, MARGIN * DBU_UM, lower_height * DBU_UM)

    def nm_xy(point):
        return round(point[0] / DBU_UM), round(point[1] / DBU_UM)

    array_x, array_y = nm_xy(pump.cap_array)
    strip_x, strip_y = nm_xy(pump.switch_strip)
    logic_x, logic_y = nm_xy(pump.logic_strip)
    logic_x -= logic.box[0]
    logic_y -= logic.box[1]
    row_top = round(pump.channel[1] / DBU_UM)

    track_y = {net: row_top + CLEAR + TRACK // 2 + offset for net, offset in channel_offsets.items()}
    low_y = {net: MARGIN + TRACK // 2 + offset for net, offset in lower_offsets.items()}

    wiring = _Wiring()
    riser_y = strip_y + RISER_LANDING + VIA2 // 2 + rule_nm("m2.5")
    gate_x = {port: strip_x + x for port, x, _ in strip.gates}
    bus_y = {net: strip_y + y + TRACK // 2 for net, y in strip.buses}
    strip_right = strip_x + strip.bus_width
    gap_left = strip_x + strip.box[2]

    # UPPER EXITS: gates over the switch strip to their risers, nodes up to their tracks
    gate_wires = {}
    for net, x, _, top in upper:
        x += logic_x
        top += logic_y
        wiring.met4(x, top, track_y[net])
        wiring.via3(x, track_y[net])
        if net in gates:
            wiring.gate(track_y[net], x, gate_x[net], riser_y)
            gate_wires[net] = abs(x - gate_x[net]) + abs(top - track_y[net]) + abs(track_y[net] - riser_y)

    # LOWER EXITS: down to the lower channel, then to the gate risers or up the gap to a node
    node_climb = gap_left + 1500
    for net, x, bottom, _ in lower:
        x += logic_x
        wiring.met4(x, logic_y + bottom, low_y[net])
        wiring.via3(x, low_y[net])
        if net in gates:
            wiring.gate(low_y[net], x, gate_x[net], riser_y)
            gate_wires[net] = abs(x - gate_x[net]) + abs(logic_y + bottom - low_y[net]) + abs(low_y[net] - riser_y)
        else:
            wiring.track(low_y[net], x, node_climb)
            wiring.via3(node_climb, low_y[net])
            wiring.met4(node_climb, low_y[net], track_y[net])
            wiring.via3(node_climb, track_y[net])
            node_climb += PITCH

    # ARRAY PORTS down to the node tracks
    straps = array.straps()
    for net in nodes:
        x0, x1 = straps[net]
        x0 += array_x
        x1 += array_x
        centre = (x0 + x1) // 2
        if net.endswith("T"):
            wiring.met4(centre, track_y[net], array_y)
            wiring.via3(centre, track_y[net])
        else:
            wiring.rect("met2", x0, track_y[net] - TRACK // 2, x1, array_y + 1000)
            wiring.via2_row(x0, x1, track_y[net])

    # SWITCH STRIP BUSES up to the node tracks
    tap_x = strip_x + 3000
    for net in nodes:
        wiring.via3(tap_x, bus_y[net])
        wiring.met4(tap_x, bus_y[net], track_y[net])
        wiring.via3(tap_x, track_y[net])
        tap_x += BUS_TAPS

    # a node track runs from its leftmost to its rightmost via
    for net in nodes:
        xs = [s[1] + (s[3] - s[1]) // 2 for s in wiring.shapes
              if s[0] in ("via3", "via2") and s[2] <= track_y[net] <= s[4]]
        wiring.track(track_y[net], min(xs), max(xs))

    # VSS: the array's ring down to the switch strip's VSS bus, through the first dummy gap
    gap = (array.column_x[0] + array.unit_w + array.column_x[1]) // 2
    gap -= gap % 10
    ring_y = array_y + array.row_y[0] + array.unit_l // 2
    wiring.via3(array_x + gap, ring_y)
    wiring.met4(array_x + gap, ring_y, bus_y["VSS"])
    wiring.via3(array_x + gap, bus_y["VSS"])

    # VSS onto the met2 over the logic strip's ring, and VOUT down the gap to its VOUT strap
    ring_left = logic_x + logic.ring[0]
    wiring.rect("met3", strip_right - TRACK, bus_y["VSS"] - TRACK // 2, ring_left + LOGIC_RING, bus_y["VSS"] + TRACK // 2)
    wiring.rect("met3", ring_left, bus_y["VSS"] - VSS_PAD // 2, ring_left + LOGIC_RING, bus_y["VSS"] + VSS_PAD // 2)
    centre = ring_left + LOGIC_RING // 2
    for y in centred_cuts(bus_y["VSS"] - VSS_PAD // 2 + M2_VIA2, bus_y["VSS"] + VSS_PAD // 2 - M2_VIA2,
                          VIA2, rule_nm("via2.2")):
        wiring.rect("via2", centre - VIA2 // 2, y, centre + VIA2 // 2, y + VIA2)
    # VOUT comes down the gap right of the far terminals' climbs
    vout_x = max(gap_left + GAP // 2, node_climb)
    if vout_x + WIRE // 2 + rule_nm("m4.2") > logic_x + logic.ring[0]:
        raise ValueError("the gap between the strips holds too many far-terminal climbs for VOUT to pass")
    jog_y = logic_y + VOUT_JOG_Y
    wiring.track(bus_y["VOUT"], strip_right - TRACK, vout_x)
    wiring.via3(vout_x, bus_y["VOUT"])
    wiring.met4(vout_x, bus_y["VOUT"], jog_y)
    wiring.via3(vout_x, jog_y)
    wiring.track(jog_y, vout_x, logic_x + logic.strap_x + LOGIC_STRAP // 2)
    if not logic.rows_y[0] + cells.ROW_HEIGHT - cells.RAIL < VOUT_JOG_Y < logic.rows_y[1] + cells.RAIL:
        raise ValueError("VOUT would enter the logic strip off its VOUT strap")

    # PINS: supplies at the left edge, control inputs at the bottom edge
    for net in LEFT_PINS:
        y = bus_y[net]
        wiring.rect("met3", 0, y - TRACK // 2, strip_x + 1000, y + TRACK // 2)
        wiring.ports.append((net, "met3", 0, y - TRACK // 2, PIN, y + TRACK // 2))
    for net, x, bottom, _ in logic.exits:
        if net in CONTROL_PINS:
            x += logic_x
            wiring.rect("met4", x - WIRE // 2, 0, x + WIRE // 2, logic_y + bottom + 500)
            wiring.ports.append((PIN_NAMES.get(net, net), "met4", x - WIRE // 2, 0, x + WIRE // 2, PIN))

    # the array is topmost; the logic strip can reach further right than a narrow array
    width = max(array_x + array.width, logic_x + logic.box[2], strip_x + strip.box[2],
                max(x1 for _, _, _, x1, _ in wiring.shapes))
    height = array_y + array.height
    if max(y1 for *_, y1 in wiring.shapes) > height:
        raise ValueError("the top cell's wiring reaches above the capacitor array")
    tracks = tuple(track_y.items()) + tuple(low_y.items())
    return TopPlan(width, height, pump.area_um2, (array_x, array_y), (strip_x, strip_y), (logic_x, logic_y),
                   tuple(wiring.shapes), tuple(wiring.ports), tracks,
                   tuple((net, length * DBU_UM) for net, length in sorted(gate_wires.items())))


def trace_gates(design, plan):
    """{switch: um} of each gate's wire in the top cell."""
    lengths = dict(plan.gate_wires)
    missing = [s.gate for s in design.switches if s.gate not in lengths]
    if missing:
        raise ValueError(f"the top cell wires no gate {', '.join(missing)}")
    return {s.name: lengths[s.gate] for s in design.switches}


def floorplan(design, logic=True):
    """Width and height in um of every cell the tiler draws, as its bounding box will measure.

    The logic strip takes its placement search, about a third of a second, so
    logic=False leaves it out where only the power stage's cells are wanted.
    """
    array = array_plan(design)
    strip = strip_plan(design)

    # the unit's met3 plate overhangs its capm on every side, and holds every other shape
    overhang = rule_nm("capm.3")
    sizes = {
        design.cell("unit_cap"): ((array.unit_w + 2 * overhang) * DBU_UM,
                                  (array.unit_l + 2 * overhang) * DBU_UM),
        design.cell("cap_array"): (array.width * DBU_UM, array.height * DBU_UM),
        design.cell("switch_strip"): (strip.width * DBU_UM, strip.height * DBU_UM),
    }
    if logic and design.drivers and design.logic:
        plan = logic_plan(design)
        sizes[design.cell("logic_strip")] = (plan.width * DBU_UM, plan.height * DBU_UM)
        top = plan_top(design)
        sizes[design.name] = (top.width * DBU_UM, top.height * DBU_UM)
    return sizes


def draw_top(layout, design):
    """The top cell and every cell under it, into one layout; returns the top cell's canvas."""
    plan = plan_top(design)
    parts = array_plan(design)
    unit = draw_unit(layout, design.cell("unit_cap"), parts.unit_w, parts.unit_l)
    array = draw_array(layout, design.cell("cap_array"), parts, unit)
    strip = draw_strip(layout, design.cell("switch_strip"), [dict(name=s.name, kind=s.kind, w_um=s.w_um,
                       l_um=s.l_um, fingers=s.fingers, a=s.a, b=s.b, gate=s.gate, body=s.body)
                       for s in design.switches], [net for net, _ in strip_plan(design).buses], design.cell(""))
    logic = draw_logic_strip(layout, design.cell("logic_strip"), logic_plan(design), design.cell(""))

    canvas = Canvas(layout, design.name)
    canvas.place(array, *plan.array)
    canvas.place(strip, *plan.switch_strip)
    canvas.place(logic, *plan.logic_strip)
    for layer, x0, y0, x1, y1 in plan.shapes:
        canvas.rect(layer, x0, y0, x1, y1)
    for name, metal, x0, y0, x1, y1 in plan.ports:
        canvas.port(name, metal, x0, y0, x1, y1)
    return canvas
