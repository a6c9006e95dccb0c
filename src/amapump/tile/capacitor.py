"""Unit MIM capacitor and the flying-capacitor array."""

from dataclasses import dataclass

from .draw import Canvas, centred_cuts
from .rules import nm, rule_nm

VIA3 = rule_nm("via3.1_a")
VIA3_PITCH = 800               # sparse field; the plate resistance is of no account at the clock rate
VIA3_INSET = 320               # keeps a dummy's plate 0.4 um from a strap in the next gap
BOTTOM_EXIT = 500              # met3 below a band's last row for the via2 row of its bottom strap
RING_REACH = 500               # ring met3 beyond its outer capm edge for each dummy's short
TOP_STRAP = 500
BOTTOM_STRAP = 2000


@dataclass(frozen=True)
class ArrayPlan:
    """Where every unit of the array sits; lengths in nm from the cell's lower left."""
    unit_w: int
    unit_l: int
    rows: int
    bands: tuple               # (capacitor name, first column, column count)
    column_x: tuple            # capm left edge of every column, ring columns included
    row_y: tuple               # capm bottom edge of every row, ring rows included
    width: int
    height: int

    @property
    def columns(self):
        return len(self.column_x) - 2

    def dummy_sites(self):
        last_col = len(self.column_x) - 1
        last_row = len(self.row_y) - 1
        for column in range(last_col + 1):
            yield column, 0
            yield column, last_row
        for row in range(1, last_row):
            yield 0, row
            yield last_col, row

    def band_sites(self, first, count):
        for column in range(first + 1, first + 1 + count):
            for row in range(1, self.rows + 1):
                yield column, row

    def straps(self):
        """{port: (x0, x1)} of each capacitor's bottom strap (met2) and top strap (met4) at the bottom edge."""
        found = {}
        for name, first, count in self.bands:
            left = self.column_x[first + 1]
            right = self.column_x[first + count] + self.unit_w
            centre = (left + right) // 2
            centre -= centre % 10
            found[f"{name}B"] = (centre - BOTTOM_STRAP // 2, centre + BOTTOM_STRAP // 2)

            gap_column = first + count // 2
            gap_left = self.column_x[gap_column] + self.unit_w
            gap_right = self.column_x[gap_column + 1]
            gx = (gap_left + gap_right) // 2
            gx -= gx % 10
            found[f"{name}T"] = (gx - TOP_STRAP // 2, gx + TOP_STRAP // 2)
        return found

    @property
    def dummies(self):
        return 2 * (self.columns + 2) + 2 * self.rows

    @property
    def area_um2(self):
        return self.width * self.height / 1e6


def plan_array(unit_w_um, unit_l_um, rows, capacitors):
    """Floorplan of the array: one band of columns per capacitor, a dummy ring outside.

    capacitors is a list of (name, units); every count must fill whole columns.
    """
    unit_w = nm(unit_w_um)
    unit_l = nm(unit_l_um)
    inner_gap = rule_nm("capm.2a")
    plate_gap = rule_nm("capm.3") + rule_nm("capm.2b") + rule_nm("capm.3")

    bands = []
    first = 0
    for name, units in capacitors:
        if units <= 0 or units % rows:
            raise ValueError(f"{name}: {units} units do not fill whole columns of {rows} rows")
        if units // rows < 2:
            raise ValueError(f"{name}: a band needs two columns or more, for its strap runs down a gap inside it")
        bands.append((name, first, units // rows))
        first += units // rows

    origin = RING_REACH
    column_x = [origin]
    x = origin + unit_w + plate_gap
    for band_index, (_, _, count) in enumerate(bands):
        if band_index:
            x += plate_gap - inner_gap
        for _ in range(count):
            column_x.append(x)
            x += unit_w + inner_gap
    x += plate_gap - inner_gap
    column_x.append(x)
    width = x + unit_w + RING_REACH

    bottom_gap = BOTTOM_EXIT + rule_nm("capm.2b") + rule_nm("capm.3")
    row_y = [origin]
    y = origin + unit_l + bottom_gap
    for _ in range(rows):
        row_y.append(y)
        y += unit_l + inner_gap
    y += plate_gap - inner_gap
    row_y.append(y)
    height = y + unit_l + RING_REACH

    return ArrayPlan(unit_w, unit_l, rows, tuple(bands), tuple(column_x), tuple(row_y), width, height)


def draw_unit(layout, name, unit_w, unit_l):
    canvas = Canvas(layout, name)
    enclosure = rule_nm("capm.3")
    canvas.rect("capm", 0, 0, unit_w, unit_l)
    canvas.rect("met3", -enclosure, -enclosure, unit_w + enclosure, unit_l + enclosure)

    space = VIA3_PITCH - VIA3
    xs = centred_cuts(VIA3_INSET, unit_w - VIA3_INSET, VIA3, space)
    ys = centred_cuts(VIA3_INSET, unit_l - VIA3_INSET, VIA3, space)
    if not xs or not ys:
        raise ValueError(f"unit {unit_w} x {unit_l} nm holds no via3")
    for x in xs:
        for y in ys:
            canvas.rect("via3", x, y, x + VIA3, y + VIA3)
    m4 = rule_nm("m4.3")
    plate = (xs[0] - m4, ys[0] - m4, xs[-1] + VIA3 + m4, ys[-1] + VIA3 + m4)
    canvas.rect("met4", *plate)

    canvas.port("TOP", "met4", *plate)
    canvas.port("BOT", "met3", -enclosure, -enclosure, 0, unit_l + enclosure)
    canvas.plate = plate
    return canvas


def draw_array(layout, name, plan, unit):
    canvas = Canvas(layout, name)
    w, l = plan.unit_w, plan.unit_l
    enclosure = rule_nm("capm.3")
    last_col = len(plan.column_x) - 1
    last_row = len(plan.row_y) - 1

    for column, row in plan.dummy_sites():
        canvas.place(unit, plan.column_x[column], plan.row_y[row])
    for _, first, count in plan.bands:
        for column, row in plan.band_sites(first, count):
            canvas.place(unit, plan.column_x[column], plan.row_y[row])

    # RING MET3 (VSS)
    left_inner = plan.column_x[0] + w + enclosure
    right_inner = plan.column_x[last_col] - enclosure
    bottom_inner = plan.row_y[0] + l + enclosure
    top_inner = plan.row_y[last_row] - enclosure
    canvas.rect("met3", 0, 0, plan.width, bottom_inner)
    canvas.rect("met3", 0, top_inner, plan.width, plan.height)
    canvas.rect("met3", 0, 0, left_inner, plan.height)
    canvas.rect("met3", right_inner, 0, plan.width, plan.height)

    # DUMMY SHORTS: each dummy's plate to the ring met3 outside its capm, on two via3
    via_gap = rule_nm("capm.5")
    m4 = rule_nm("m4.3")
    tab = 1000
    half_pair = VIA3 + rule_nm("via3.2") // 2
    for column, row in plan.dummy_sites():
        x0, y0 = plan.column_x[column], plan.row_y[row]
        px0, py0, px1, py1 = unit.plate
        if row == 0 or row == last_row:
            xc = x0 + w // 2
            xc -= xc % 10
            if row == 0:
                vy = y0 - via_gap - VIA3
                canvas.rect("met4", xc - tab // 2, vy - m4, xc + tab // 2, y0 + py0 + 500)
            else:
                vy = y0 + l + via_gap
                canvas.rect("met4", xc - tab // 2, y0 + py1 - 500, xc + tab // 2, vy + VIA3 + m4)
            for x in (xc - half_pair, xc + half_pair - VIA3):
                canvas.rect("via3", x, vy, x + VIA3, vy + VIA3)
        else:
            yc = y0 + l // 2
            yc -= yc % 10
            if column == 0:
                vx = x0 - via_gap - VIA3
                canvas.rect("met4", vx - m4, yc - tab // 2, x0 + px0 + 500, yc + tab // 2)
            else:
                vx = x0 + w + via_gap
                canvas.rect("met4", x0 + px1 - 500, yc - tab // 2, vx + VIA3 + m4, yc + tab // 2)
            for y in (yc - half_pair, yc + half_pair - VIA3):
                canvas.rect("via3", vx, y, vx + VIA3, y + VIA3)

    # BANDS: joined plates, one strap each way
    via2 = rule_nm("via2.1a_a")
    via2_space = rule_nm("via2.2")
    m3_via2 = rule_nm("via2.5")
    straps = plan.straps()
    for cap_name, first, count in plan.bands:
        left = plan.column_x[first + 1]
        right = plan.column_x[first + count] + w
        bottom = plan.row_y[1]
        top = plan.row_y[plan.rows] + l
        canvas.rect("met3", left - enclosure, bottom - BOTTOM_EXIT, right + enclosure, top + enclosure)
        canvas.rect("met4", left, bottom, right, top)

        # bottom plate: via2 row below the last row, met2 down to the cell edge
        sx0, sx1 = straps[f"{cap_name}B"]
        vy0 = bottom - BOTTOM_EXIT + m3_via2
        for x in centred_cuts(sx0 + m3_via2, sx1 - m3_via2, via2, via2_space):
            canvas.rect("via2", x, vy0, x + via2, vy0 + via2)
        canvas.rect("met2", sx0, 0, sx1, vy0 + via2 + m3_via2)
        canvas.port(f"{cap_name}B", "met2", sx0, 0, sx1, 1000)

        # top plate: one met4 strap down a column gap and through the ring
        tx0, tx1 = straps[f"{cap_name}T"]
        canvas.rect("met4", tx0, 0, tx1, bottom + 500)
        canvas.port(f"{cap_name}T", "met4", tx0, 0, tx1, 1000)

    canvas.port("VSS", "met3", 0, 0, 2000, 400)
    return canvas
