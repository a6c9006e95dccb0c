"""Cell sizes and the pump's outline, computed by the tiler's own placement code without drawing."""

import math
import numbers
from dataclasses import dataclass

from ..grid import on_grid
from .capacitor import plan_array
from .rules import nm
from .switches import plan_strip

DBU_UM = 0.001                 # database unit of every layout new_layout makes

# met3 buses of the switch strip, bottom up; the array's ports face the top one
BUS_ORDER = ("VSS", "VIN", "VOUT", "C1B", "C1T", "C2B", "C2T", "C3B", "C3T")


def switch_rows(design):
    return [dict(name=s.name, kind=s.kind, w_um=s.w_um, l_um=s.l_um, fingers=s.fingers,
                 a=s.a, b=s.b, gate=s.gate, body=s.body) for s in design.switches]


def bus_nets(design):
    return [net for net in BUS_ORDER if net in design.topology["nodes"]]


def array_plan(design):
    return plan_array(design.unit_w_um, design.unit_l_um, design.array_rows, list(design.capacitors))


def strip_plan(design):
    return plan_strip(switch_rows(design), bus_nets(design))


def logic_plan(design):
    from ..logic import build
    from .logic_strip import plan_strip
    return plan_strip(build(design), design.cell(""), nm(design.logic["phase_bus_pitch_um"]))


@dataclass(frozen=True)
class PumpPlan:
    """Outline of the pump's top cell in um, with the origin at which each part's cell is placed."""
    width: float
    height: float
    area_um2: float
    cap_array: tuple           # (x, y) of the cell's origin
    switch_strip: tuple
    logic_strip: tuple
    channel: tuple             # lower left of the routing channel
    channel_size: tuple        # (width, height) of the routing channel


def _length(where, value, positive):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise ValueError(f"{where} must be a length in um, not {value!r}")
    if positive and value <= 0:
        raise ValueError(f"{where} must be above zero, not {value!r}")
    if value < 0:
        raise ValueError(f"{where} must not be negative, not {value!r}")
    if not on_grid(value):
        raise ValueError(f"{where} {value} um is off the 5 nm grid")
    return nm(value)


def plan_pump(design, logic_size_um, channel_um, gap_um, margin_um, lower_um=0.0):
    """The pump's top cell as it will be placed.

    The capacitor array is on top. Below it runs a routing channel of
    channel_um, and below that the switch strip (left) and the logic strip
    stand side by side, gap_um apart, the logic strip with its top on the
    channel and the switch strip on the bottom of the row, so its gate pins
    face a second channel of lower_um that runs under both strips. Every part starts at
    the left margin, and margin_um is kept all round for the pins. The
    logic strip's (width, height) comes in as logic_size_um, because the
    sizing search can't afford to place it, and its outline is taken to
    start at its origin.
    """
    if not isinstance(logic_size_um, (tuple, list)) or len(logic_size_um) != 2:
        raise ValueError(f"logic_size_um must be (width, height) in um, not {logic_size_um!r}")
    logic_w = _length("logic strip width", logic_size_um[0], positive=True)
    logic_h = _length("logic strip height", logic_size_um[1], positive=True)
    channel = _length("channel_um", channel_um, positive=False)
    gap = _length("gap_um", gap_um, positive=False)
    margin = _length("margin_um", margin_um, positive=False)
    lower = _length("lower_um", lower_um, positive=False)

    array = array_plan(design)
    strip = strip_plan(design)

    row = max(strip.height, logic_h)
    inner = max(array.width, strip.width + gap + logic_w)
    width = margin + inner + margin
    height = margin + lower + row + channel + array.height + margin
    row_top = margin + lower + row

    def um(x, y):
        return x * DBU_UM, y * DBU_UM

    # the strip's implant reaches past its origin, so its origin is offset by the box's lower left
    return PumpPlan(
        width=width * DBU_UM,
        height=height * DBU_UM,
        area_um2=width * height / 1e6,
        cap_array=um(margin, row_top + channel),
        switch_strip=um(margin - strip.box[0], margin + lower - strip.box[1]),
        logic_strip=um(margin + strip.width + gap, row_top - logic_h),
        channel=um(margin, row_top),
        channel_size=um(inner, channel),
    )
