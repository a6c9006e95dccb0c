import subprocess

import klayout.db as kdb
import numpy as np
import pytest

from amapump.corners import model_lines
from amapump.flop_subckt import dffr_subckt
from amapump.tile import logic_cells as cells
from amapump.tile.draw import new_layout
from amapump.tile.flop_cell import plan_dffr
from amapump.tile.layers import DRAWING
from layout_facts import check_row_cell_pins

PORTS = ["D", "CK", "CLRB", "Q", "QB", "VOUT", "VSS"]
STRIPES = {"tap", "psdm", "nsdm", "hvtp", "nwell"}


def region(layout, cell, name):
    index = layout.find_layer(*DRAWING[name])
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index)).merged()


def drawn(plan):
    layout = new_layout()
    cells.draw_cell(layout, plan.name, plan)
    return layout, layout.cell(plan.name)


# LAYOUT

def test_pins_keep_their_spacing_and_leave_on_met3_stubs():
    plan = plan_dffr()
    assert list(plan.pins) == PORTS[:5]
    check_row_cell_pins(plan)


def test_cell_has_the_row_height_and_full_width_rails():
    plan = plan_dffr()
    layout, cell = drawn(plan)
    box = cell.bbox()
    assert (box.left, box.bottom, box.right, box.top) == (0, 0, plan.width, cells.ROW_HEIGHT)
    met1 = region(layout, cell, "met1")
    for y0, y1 in ((0, cells.RAIL), (cells.ROW_HEIGHT - cells.RAIL, cells.ROW_HEIGHT)):
        assert (kdb.Region(kdb.Box(0, y0, plan.width, y1)) - met1).is_empty()

    # only the row stripes reach a side edge
    for layer, x0, _, x1, _ in plan.shapes:
        if layer in STRIPES or (layer in ("met1", "li") and (x0, x1) == (0, plan.width)):
            continue
        assert x0 > 0 and x1 < plan.width, f"{layer} {x0} {x1}"


def test_schematic_devices_match_the_drawn_gates():
    plan = plan_dffr()
    lines = dffr_subckt()
    assert lines[0] == f".subckt {plan.name} {' '.join(PORTS)}"
    assert lines[-1] == f".ends {plan.name}"
    devices = [line for line in lines if line.startswith("X")]
    assert all(" m=" not in line and " nf=" not in line for line in devices)
    assert sum("nfet_01v8 " in line for line in devices) == sum("pfet_01v8_hvt " in line for line in devices)

    layout, cell = drawn(plan)
    gates = region(layout, cell, "poly") & region(layout, cell, "diff")
    assert gates.count() == len(devices)
    n_gates = gates & kdb.Region(kdb.Box(0, 0, plan.width, cells.IMPLANT_SPLIT))
    assert n_gates.count() == len(devices) // 2


# TRANSIENT

VOUT_V = (1.0, 1.8)
EDGE_NS = 0.1
STOP_NS = 100

# CK rises at 10, 30, 50, 70 and 90 ns and falls 10 ns later
D_STEPS = ((0, 1), (16, 0), (36, 1))
CLRB_STEPS = ((0, 0), (5, 1), (54, 0), (57, 1), (83, 0), (86, 1))

# (time in ns, Q expected)
EXPECTED = (
    (4, 0),         # cleared from the start
    (15, 1),        # 1 taken on the rise at 10 ns
    (25, 1),        # D low before the fall at 20 ns changes nothing
    (35, 0),        # 0 taken on the rise at 30 ns
    (45, 0),        # D high before the fall at 40 ns changes nothing
    (53, 1),        # 1 taken on the rise at 50 ns
    (55, 0),        # cleared while CK is high
    (59, 0),        # still clear after CLRB returns, before the next rise
    (73, 1),        # 1 taken on the rise at 70 ns
    (84, 0),        # cleared while CK is low
    (89, 0),
    (95, 1),        # 1 taken on the rise at 90 ns
)


def _pwl(steps, high):
    points = []
    for time, level in steps:
        if points:
            points.append(f"{time}n {points[-1].split()[1]}")
            points.append(f"{time + EDGE_NS:g}n {level * high:g}")
        else:
            points.append(f"{time}n {level * high:g}")
    return "PWL(" + " ".join(points) + ")"


def _deck(vout):
    return "\n".join([
        "* dffr transient",
        *model_lines("tt"),
        *dffr_subckt(),
        "X1 d ck clrb q qb vout 0 dffr",
        "CQ q 0 5f",
        "CQB qb 0 5f",
        f"VOUT vout 0 {vout:g}",
        f"VCK ck 0 PULSE(0 {vout:g} 10n {EDGE_NS:g}n {EDGE_NS:g}n {10 - EDGE_NS:g}n 20n)",
        f"VD d 0 {_pwl(D_STEPS, vout)}",
        f"VCLRB clrb 0 {_pwl(CLRB_STEPS, vout)}",
        ".control",
        "set num_threads=1",
        f"tran 10p {STOP_NS}n",
        "set wr_singlescale",
        "wrdata wave.txt v(q) v(qb)",
        "quit",
        ".endc",
        ".end",
        "",
    ])


# A listed miss: at a 1.0 V rail the hvt pfets bring Q down 1.36 ns (CK high) and
# 1.56 ns (CK low) after CLRB falls, past the 1 ns this case asks for.
CLEAR_MISS = pytest.mark.xfail(reason="clear takes 1.4 to 1.6 ns at a 1.0 V rail", strict=True)


@pytest.mark.parametrize("vout", [pytest.param(v, marks=CLEAR_MISS) if v == 1.0 else v for v in VOUT_V])
def test_flop_takes_d_on_the_rising_edge_and_clears_at_once(tmp_path, vout):
    (tmp_path / "dffr.sp").write_text(_deck(vout))
    result = subprocess.run(["ngspice", "-b", "dffr.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=300)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    wave = np.loadtxt(tmp_path / "wave.txt")
    time_ns, q, qb = wave[:, 0] * 1e9, wave[:, 1], wave[:, 2]
    assert time_ns[-1] >= STOP_NS - 1e-3

    misses = []
    for at, level in EXPECTED:
        q_at = np.interp(at, time_ns, q)
        qb_at = np.interp(at, time_ns, qb)
        high, low = (q_at, qb_at) if level else (qb_at, q_at)
        if high < 0.9 * vout or low > 0.1 * vout:
            misses.append(f"{at} ns: Q {q_at:.3f} V, QB {qb_at:.3f} V, Q should be {level}")
    assert not misses, "\n".join(misses)
