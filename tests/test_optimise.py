from types import SimpleNamespace

import numpy as np
import pytest

from amapump.corners import Corner
from amapump.optimise import shortfalls
from amapump.spec import load

CORNERS = [Corner("tt_27", "tt", 27, 1.2), Corner("ss_0", "ss", 0, 1.2, "low", "low")]


@pytest.fixture(scope="module")
def space(root):
    spec = load(root / "specs" / "indoor_pump.yaml")
    return SimpleNamespace(spec=spec, model=SimpleNamespace(devices=SimpleNamespace(corners=CORNERS)))


def passing(spec):
    """Figures of one sizing at two corners (tt, ss), each clear of every constraint."""
    def pair(value):
        return np.array([[value, value]], float)

    def load_point(vout, efficiency):
        return {"vout": pair(vout), "efficiency": pair(efficiency), "converged": np.array([[True, True]]),
                "min_drive": pair(1.0)}

    found = {"valid": np.array([True]), "area": np.array([90000.0]),
             ("load", 3, 0.45, 1e-7): load_point(1.30, 0.45),
             ("load", 3, 0.40, 1e-7): load_point(1.15, 0.45)}
    for point in spec.design_points:
        found[("held", point.name)] = {"gross": pair(200e-9), "ideal": pair(300e-9), "net": pair(150e-9),
                                      "min_drive": pair(1.0)}
    for vin in (0.0, 0.3, 0.6):
        found[("disabled", vin)] = pair(1e-9)
        found[("settled", vin)] = np.array([[True, True]])
    return found


def total(space, found):
    return float(shortfalls(space, found)[0][0])


def test_clear_sizing_has_no_shortfall(space):
    value, objective = shortfalls(space, passing(space.spec))
    assert value[0] == 0.0
    assert objective[0] == pytest.approx(0.45)


@pytest.mark.parametrize("key, field, corner, just_in, just_out", [
    (("load", 3, 0.45, 1e-7), "vout", 1, 1.2201, 1.2199),          # vout_ratio3: 1.20 V + 20 mV
    (("load", 3, 0.45, 1e-7), "efficiency", 1, 0.3501, 0.3499),    # efficiency_ratio3: 35 %
    (("load", 3, 0.40, 1e-7), "vout", 0, 1.1181, 1.1179),          # mismatch_yield at tt_27: 1.10 V + 18 mV
    (("disabled", 0.3), None, 1, 2.499e-9, 2.501e-9),               # reverse_leakage: half of 5 nA
])
def test_each_limit_is_sharp_at_one_corner(space, key, field, corner, just_in, just_out):
    for value, short in ((just_in, False), (just_out, True)):
        found = passing(space.spec)
        target = found[key] if field is None else found[key][field]
        target[0, corner] = value
        assert (total(space, found) > 0) is short, (key, field, value)


def test_a_row_binds_only_at_its_own_corners(space):
    # the mismatch row names tt_27, so a low reach at ss_0 costs nothing
    assert space.spec.row("mismatch_yield").corners == ("tt_27",)
    found = passing(space.spec)
    found[("load", 3, 0.40, 1e-7)]["vout"][0, 1] = 1.0
    assert total(space, found) == 0.0


def test_a_row_naming_a_corner_the_sizing_does_not_run_fails(space):
    from dataclasses import replace
    rows = tuple(replace(row, corners=("nokit_27",)) if row.name == "mismatch_yield" else row
                 for row in space.spec.rows)
    odd = SimpleNamespace(spec=replace(space.spec, rows=rows), model=space.model)
    with pytest.raises(ValueError, match="nokit_27"):
        shortfalls(odd, passing(odd.spec))


# sized against 95 % of the limit, because the search takes the logic strip's outline as an estimate
@pytest.mark.parametrize("area, short", [(94999.0, False), (95001.0, True)])
def test_area_limit_is_sharp(space, area, short):
    found = passing(space.spec)
    found["area"][0] = area
    assert (total(space, found) > 0) is short


@pytest.mark.parametrize("gross, short", [(150.1e-9, False), (149.9e-9, True)])
def test_design_point_needs_half_the_ideal_current(space, gross, short):
    found = passing(space.spec)
    found[("held", "ratio4_dim")]["gross"][0, 1] = gross
    assert (total(space, found) > 0) is short


@pytest.mark.parametrize("net, short", [(100.1e-9, False), (99.9e-9, True)])
def test_design_point_needs_its_net_current(space, net, short):
    found = passing(space.spec)
    found[("held", "ratio2_low_rail")]["net"][0, 0] = net
    assert (total(space, found) > 0) is short


def test_nfet_drive_counts_at_the_slow_corner_only(space):
    found = passing(space.spec)
    found[("load", 3, 0.45, 1e-7)]["min_drive"][0] = [0.40, 0.51]     # tt weak, ss clear
    assert total(space, found) == 0
    found[("load", 3, 0.45, 1e-7)]["min_drive"][0] = [0.51, 0.49]
    assert total(space, found) > 0


@pytest.mark.parametrize("tt, ss", [(0.40, 0.45), (0.45, 0.40)])
def test_objective_is_the_worst_corner_in_either_order(space, tt, ss):
    found = passing(space.spec)
    found[("load", 3, 0.45, 1e-7)]["efficiency"][0] = [tt, ss]
    assert shortfalls(space, found)[1][0] == pytest.approx(0.40)


def test_unsettled_leakage_or_vout_counts_as_a_shortfall(space):
    found = passing(space.spec)
    found[("settled", 0.6)][0, 0] = False
    assert total(space, found) > 0
    found = passing(space.spec)
    found[("load", 3, 0.40, 1e-7)]["converged"][0, 1] = False
    assert total(space, found) > 0


def test_a_size_off_the_table_counts_as_a_shortfall(space):
    found = passing(space.spec)
    found["valid"][0] = False
    assert total(space, found) > 0


def light_load_space(spec, efficiency, vout):
    """A stand-in space whose model gives the efficiency and Vout listed for each clock."""
    clocks = np.array([5000.0, 6000.0, 7000.0])

    def decode(trials):
        chosen = clocks[trials[:, 0]]
        return SimpleNamespace(clock_hz=chosen), None, None, None

    def load_point(candidates, ratio, vin, iload, clock):
        index = [int(np.nonzero(clocks == c)[0][0]) for c in clock]
        return {"efficiency": np.array([[efficiency[i]] * 2 for i in index]),
                "vout": np.array([[vout[i]] * 2 for i in index]), "converged": np.ones((len(index), 2), bool)}

    model = SimpleNamespace(load_point=load_point, devices=SimpleNamespace(corners=CORNERS))
    return SimpleNamespace(spec=spec, model=model, clocks=clocks, position={"clock": 0}, decode=decode)


@pytest.mark.parametrize("efficiency, best", [([0.50, 0.60, 0.55], 6000.0), ([0.60, 0.50, 0.55], 5000.0)])
def test_light_load_clock_takes_the_best_efficiency(space, efficiency, best):
    from amapump.optimise import light_load_clock

    stand_in = light_load_space(space.spec, efficiency, [1.25, 1.25, 1.25])
    assert light_load_clock(stand_in, np.array([0]), 10e-9) == best


def test_light_load_clock_keeps_vout(space):
    from amapump.optimise import light_load_clock

    # the best efficiency comes with a Vout just under 1.20 V + 20 mV, so the next one is taken
    stand_in = light_load_space(space.spec, [0.50, 0.60, 0.55], [1.25, 1.2199, 1.2201])
    assert light_load_clock(stand_in, np.array([0]), 10e-9) == 7000.0
