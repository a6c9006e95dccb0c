import klayout.db as kdb
import pytest

from amapump import logic_subckts as spice
from amapump.tile import logic_cells as cells
from amapump.tile.draw import new_layout
from amapump.tile.layers import DRAWING
from layout_facts import check_row_cell_pins

CASES = [
    ("inv", (0.42, 0.84, 0.15, 1)),
    ("inv", (1, 2, 0.15, 3)),
    ("inv", (1, 2, 0.15, 6)),
    ("inv", (0.42, 0.42, 1.0, 1)),
    ("nand", (2, 0.84, 0.84, 0.15)),
    ("nand", (3, 1, 1, 0.5)),
    ("nor", (2, 0.42, 1.5, 0.15)),
    ("nor", (3, 0.5, 2, 0.15)),
    ("nfet", (1, 0.15, 2, False)),
    ("nfet", (0.42, 0.5, 3, True)),
    ("nfet", (0.42, 0.15, 1, False, True)),
    ("nfet", (1, 0.15, 2, False, True)),
    ("pfet", (2, 0.15, 2, False, False)),
    ("pfet", (1, 0.15, 1, True, False)),
    ("pfet", (1.5, 0.15, 3, True, True)),
    ("pfet", (1, 1.0, 2, False, True)),
    ("mim", (2, 2)),
    ("mim", (4, 4)),
    ("boost", (True,)),
    ("boost", (False,)),
    ("delay", (55.0, 1.15)),
    ("delay", (30.0, 2.0, 0.42, 0.84, 0.15)),
]

KINDS = {
    "inv": (cells.plan_inv, spice.inv_subckt),
    "nand": (cells.plan_nand, spice.nand_subckt),
    "nor": (cells.plan_nor, spice.nor_subckt),
    "nfet": (cells.plan_nfet, spice.nfet_subckt),
    "pfet": (cells.plan_pfet, spice.pfet_subckt),
    "mim": (cells.plan_mim, spice.mim_subckt),
    "boost": (cells.plan_boost, spice.boost_subckt),
    "delay": (cells.plan_delay, spice.delay_subckt),
}

STRIPES = {"tap", "psdm", "nsdm", "hvtp", "nwell"}


def plan_of(kind, args):
    return KINDS[kind][0](*args)


def drawn(plan):
    layout = new_layout()
    cells.draw_cell(layout, plan.name, plan)
    return layout, layout.cell(plan.name)


def region(layout, cell, name):
    index = layout.find_layer(*DRAWING[name])
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index)).merged()


@pytest.mark.parametrize("kind, args", CASES)
def test_pins_keep_their_spacing_and_leave_on_met3_stubs(kind, args):
    plan = plan_of(kind, args)
    check_row_cell_pins(plan)


@pytest.mark.parametrize("kind, args", CASES)
def test_every_cell_has_the_row_height_and_full_width_rails(kind, args):
    plan = plan_of(kind, args)
    layout, cell = drawn(plan)
    box = cell.bbox()
    assert (box.left, box.bottom, box.right, box.top) == (0, 0, plan.width, cells.ROW_HEIGHT)
    met1 = region(layout, cell, "met1")
    for y0, y1 in ((0, cells.RAIL), (cells.ROW_HEIGHT - cells.RAIL, cells.ROW_HEIGHT)):
        rail = kdb.Region(kdb.Box(0, y0, plan.width, y1))
        assert (rail - met1).is_empty()

    # only the row stripes reach a side edge
    for layer, x0, _, x1, _ in plan.shapes:
        if layer in STRIPES or (layer in ("met1", "li") and (x0, x1) == (0, plan.width)):
            continue
        assert x0 > 0 and x1 < plan.width, f"{layer} {x0} {x1}"


@pytest.mark.parametrize("kind, args", CASES)
def test_schematic_devices_match_the_drawn_gates(kind, args):
    plan = plan_of(kind, args)
    lines = KINDS[kind][1](*args)
    assert lines[0] == f".subckt {plan.name} {' '.join(list(plan.pins) + ['VOUT', 'VSS'])}"
    devices = [line for line in lines if line.startswith("X")]
    layout, cell = drawn(plan)
    if kind == "mim":
        assert len(devices) == 1 and region(layout, cell, "capm").count() == 1
        return
    resistors = [line for line in devices if spice.RESISTOR in line]
    assert region(layout, cell, "polyres").count() == len(resistors)
    gates = region(layout, cell, "poly") & region(layout, cell, "diff")
    assert gates.count() == len(devices) - len(resistors)
    assert all(" m=" not in line and " nf=" not in line for line in devices)


def test_bad_arguments_are_refused():
    with pytest.raises(ValueError):
        cells.plan_inv(0.42, 0.84, 0.15, 0)
    with pytest.raises(ValueError):
        cells.plan_nand(4, 0.42, 0.84)
    with pytest.raises(ValueError):
        cells.plan_nor(4, 0.42, 0.84)
    with pytest.raises(ValueError):
        cells.plan_inv(0.4, 0.84)
    with pytest.raises(ValueError):
        cells.plan_nfet(0.41)
    with pytest.raises(ValueError):
        cells.plan_pfet(0.415, own_well=True)
    with pytest.raises(ValueError):
        cells.plan_nfet(1, 0.15, 0)
    with pytest.raises(ValueError):
        cells.plan_mim(0.9, 2)
    with pytest.raises(ValueError):
        cells.plan_nfet(0.42, 0.15, 1, True, True)
    with pytest.raises(ValueError):
        cells.plan_delay(55.001, 1.15)
    with pytest.raises(ValueError):
        cells.plan_delay(55.0, 0.1)


def test_delay_resistor_splits_into_lanes_of_the_kit_length():
    # 55 um of poly.res in five lanes of 11 um, joined head to head; a lane's poly.res reaches
    # 0.08 um into each head, and Magic extracts l as its body between the heads plus 0.16 um
    lines = spice.delay_subckt(55.0, 1.15)
    lanes = [line for line in lines if spice.RESISTOR in line]
    assert len(lanes) == cells.RES_LANES == 5
    assert all(line.endswith("l=11") for line in lanes)
    nodes = [line.split()[1:3] for line in lanes]
    assert nodes[0][0] == "M" and nodes[-1][1] == "D"
    assert all(left[1] == right[0] for left, right in zip(nodes, nodes[1:]))
    # the delayed node is read inside the cell: only the output inverter's channels reach Y
    readers = [line.split() for line in lines if " D " in line and spice.RESISTOR not in line]
    assert sorted(words[0] for words in readers) == ["XMC", "XMON", "XMOP"]
    assert all(words[1] == "Y" for words in readers if words[0] != "XMC")
    plan = cells.plan_delay(55.0, 1.15)
    layout, cell = drawn(plan)
    bodies = region(layout, cell, "polyres")
    assert sorted({polygon.bbox().width() for polygon in bodies.each()}) == [11000]


# BOOST CELL

@pytest.mark.parametrize("parkable", [True, False])
def test_boost_cell_pins_and_ports(parkable):
    plan = cells.plan_boost(parkable)
    expected = ["G", "ON", "OFF", "BT", "BB", "LIFTB"] if parkable else ["G", "FAR", "ON", "OFF", "BT", "BB"]
    assert list(plan.pins) == expected
    lines = spice.boost_subckt(parkable)
    assert lines[0].split()[2:] == list(plan.pins) + ["VOUT", "VSS"]
    # the router needs complementary pins far apart
    assert abs(plan.pins["ON"] - plan.pins["OFF"]) >= 2400


@pytest.mark.parametrize("parkable, nfets", [(True, 4), (False, 5)])
def test_boost_cell_device_count(parkable, nfets):
    lines = spice.boost_subckt(parkable)
    devices = [line for line in lines if line.startswith("X")]
    assert sum(spice.NFET + " " in line for line in devices) == nfets
    assert sum(spice.PFET + " " in line for line in devices) == 3
    assert all(line.endswith("w=0.42 l=0.15") for line in devices)
    internal = {"X", "PD"}
    nets = {net for line in devices for net in line.split()[1:5]}
    assert internal <= nets and not internal & set(cells.plan_boost(parkable).pins)

    layout, cell = drawn(cells.plan_boost(parkable))
    gates = region(layout, cell, "poly") & region(layout, cell, "diff")
    assert gates.count() == len(devices)
    pfets = gates & region(layout, cell, "nwell")
    assert pfets.count() == 3


@pytest.mark.parametrize("parkable", [True, False])
def test_boost_cell_wells_keep_their_spacing(parkable):
    plan = cells.plan_boost(parkable)
    layout, cell = drawn(plan)
    wells = sorted(region(layout, cell, "nwell").each(), key=lambda polygon: polygon.bbox().left)
    assert len(wells) == 2
    row, own = (polygon.bbox() for polygon in wells)
    assert row.left == 0 and row.top == cells.ROW_HEIGHT
    assert own.left - row.right >= cells.WELL_SPACE
    assert own.left >= cells.WELL_SPACE and plan.width - own.right >= cells.WELL_SPACE
    taps = region(layout, cell, "tap") & kdb.Region(own)
    assert taps.count() == 1
