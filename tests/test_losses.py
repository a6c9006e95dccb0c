import math
from dataclasses import replace

import numpy as np
import pytest

from amapump.corners import Corner
from amapump.design import load_topology
from amapump.losses import Candidates, Devices, Model, ModelError, ideal_stress
from amapump.spec import load

from synthetic_devices import CORNER, control_table, table

SWITCHES = 12


@pytest.fixture(scope="module")
def spec(root, tmp_path_factory):
    # a storage capacitor this large leaves no ripple on the bench's output
    quiet = control_table(tmp_path_factory.mktemp("control") / "quiet.json", load_topology("series_parallel"))
    return replace(load(root / "specs" / "indoor_pump.yaml"), control_table_path=quiet, dead_time_s=0.0,
                   storage_f=1.0)


def model_of(spec, bottom=0.0, top=0.0, parallel=0.0, clock_gates=0.0, **physics):
    path = spec.control_table_path.with_name(f"plates_{bottom}_{top}_{parallel}_{clock_gates}.json")
    plates = control_table(path, load_topology("series_parallel"), bottom, top, parallel, clock_gates)
    return Model(replace(spec, control_table_path=plates), load_topology("series_parallel"),
                 Devices(table(**physics), [CORNER]))


def one_sizing(units=180, clock=100e3, fingers=1):
    return Candidates(units=np.array([[units] * 3]), clock_hz=np.array([clock]),
                      size=np.zeros((1, SWITCHES), int), fingers=np.full((1, SWITCHES), fingers),
                      boost_side_um=np.full((1, SWITCHES), 5.0), driver_stages=np.zeros((1, SWITCHES)))


def test_load_point_against_a_hand_calculation(spec):
    # 180 units of 200 fF: 36 pF each. R_SSL = 2 / (C f) = 555.6 kOhm.
    # Ratio 3 uses 3N - 2 = 7 switches, each carrying one unit of charge:
    # R_FSL = 7 x 10 kOhm / 0.5 = 140 kOhm. R_out = sqrt(555.6^2 + 140^2) = 572.9 kOhm.
    model = model_of(spec)
    point = model.load_point(one_sizing(), 3, 0.45, 100e-9, np.array([100e3]))
    rssl, rfsl = 2 / (36e-12 * 100e3), 7 * 10e3 / 0.5
    vout = 1.35 - 100e-9 * math.hypot(rssl, rfsl)
    assert point["rssl"][0, 0] == pytest.approx(rssl, rel=1e-9)
    assert point["rfsl"][0, 0] == pytest.approx(rfsl, rel=1e-9)
    assert point["vout"][0, 0] == pytest.approx(vout, abs=1e-6)
    assert point["efficiency"][0, 0] == pytest.approx(vout / 1.35, rel=1e-6)


def test_dead_time_shortens_each_phase(spec):
    model = model_of(replace(spec, dead_time_s=500e-9))
    point = model.operate(one_sizing(), 3, 0.45, 1.3, np.array([100e3]))
    assert point["rfsl"][0, 0] == pytest.approx(7 * 10e3 / (0.5 - 500e-9 * 100e3), rel=1e-9)


def test_plate_drop_and_loss_against_a_hand_calculation(spec):
    # The plan's design review (finding R2): bottom ratio 1.2 %, top 0.36 %, VIN 0.40 V.
    # C2B swings 2 VIN through C1, C1T swings VIN through C1, C2T swings 2 VIN through
    # C1 and C2: the drop is 2 ab VIN + at VIN + 4 at VIN = 16.8 mV.
    model = model_of(spec, bottom=0.012, top=0.0036)
    point = model.operate(one_sizing(), 3, 0.40, 1.1, np.array([100e3]))
    assert point["plate_drop"][0, 0] == pytest.approx((2 * 0.012 + 5 * 0.0036) * 0.40, rel=1e-6)
    # each node is charged from VIN at the level it swings to: power f sum(C_p dV^2)
    c = 36e-12
    energy = 0.012 * c * (0.40 ** 2 + 0.80 ** 2) + 0.0036 * c * (0.40 ** 2 + 0.80 ** 2)
    assert point["plate_in"][0, 0] * 0.40 == pytest.approx(energy * 100e3, rel=1e-6)


def test_gate_charge_is_drawn_once_a_period_for_each_toggling_switch(spec):
    # at ratio 3: S_bot1, S_bot2, S_top1, S_top2, S_in, S_ser1 and S_out2 toggle (7), the rest are parked or off
    model = model_of(spec, gate_f=1e-15)
    point = model.operate(one_sizing(), 3, 0.45, 1.2, np.array([100e3]))
    boosted = 3            # S_top1, S_top2, S_in: each lifts its gate by k VIN from the boost capacitor
    share = model.devices.mim_capacitance([5.0])[0, 0] / (model.devices.mim_capacitance([5.0])[0, 0] + 1e-15)
    per_period = 7 * 1e-15 * 1.2 + boosted * share * 1e-15 * 0.45
    assert point["control_gates"][0, 0] == pytest.approx(per_period * 100e3, rel=1e-6)


def test_clock_input_power_against_a_hand_calculation(spec):
    # one unit inverter on CLK: nfet and pfet gates of 1 fF/V each, swung to the rail every period
    model = model_of(spec, clock_gates=1.0, gate_f=1e-15)
    point = model.operate(one_sizing(), 3, 0.45, 1.2, np.array([100e3]))
    assert point["clock_power"][0, 0] == pytest.approx(2e-15 * 1.2 ** 2 * 100e3, rel=1e-6)


def test_disabled_leakage_against_a_hand_calculation(spec):
    # Every off finger leaks 1 nA once its drain-source voltage passes a few tens of mV.
    # Each S_out feeds one flying top plate; its other paths settle so that exactly one
    # path to VIN or VSS carries the same 1 nA, so the rail gives 3 nA.
    model = model_of(spec, leak=1e-9)
    drawn, nodes, settled = model.disabled(one_sizing(), [0.3], 1.2)
    assert settled.all()
    assert drawn[0, 0, 0] == pytest.approx(3e-9, rel=1e-3)
    # C3T balances anywhere that both its switches carry their full leakage
    assert 0.3 + 0.1 < nodes["C3T"][0, 0, 0] < 1.2 - 0.1


def test_disabled_leakage_scales_with_fingers(spec):
    model = model_of(spec, leak=1e-9)
    drawn, _, _ = model.disabled(one_sizing(fingers=2), [0.3], 1.2)
    assert drawn[0, 0, 0] == pytest.approx(6e-9, rel=1e-3)


def test_ideal_stress_against_hand_figures(root):
    spec = load(root / "specs" / "indoor_pump.yaml")
    model = Model(spec, load_topology("series_parallel"), Devices(table(), [CORNER]))
    worst = {(s.switch, s.figure): s for s in ideal_stress(model)}
    # S_bot3 holds three stacked capacitors when off at ratio 4, at most 0.45 V each
    assert worst[("S_bot3", "drain-source")].volts == pytest.approx(3 * 0.45)
    assert worst[("S_bot3", "drain-source")].ratio == 4
    # S_out2 on at ratio 3 into a 1.8 V rail: gate at VSS, drain at the rail
    assert worst[("S_out2", "gate-drain")].volts == pytest.approx(1.8)
    # S_out2 off in phase A at ratio 2: the 1.8 V rail against C2T at VIN 0.30 V
    assert worst[("S_out2", "drain-source")].volts == pytest.approx(1.8 - 0.30)
    # S_ser1 off at ratio 4 in phase A: gate at the rail, C2B at VSS
    assert worst[("S_ser1", "gate-drain")].volts == pytest.approx(1.8)
    # the boost pfet's well rides at VIN + VOUT
    assert worst[("S_in", "boost well")].volts == pytest.approx(0.60 + 1.8)
    assert all(s.holds for s in worst.values())


@pytest.mark.parametrize("limit, holds", [(1.34, False), (1.36, True)])
def test_ideal_stress_limit_is_sharp(root, limit, holds):
    spec = replace(load(root / "specs" / "indoor_pump.yaml"), oxide_v=limit)
    model = Model(spec, load_topology("series_parallel"), Devices(table(), [CORNER]))
    worst = {(s.switch, s.figure): s for s in ideal_stress(model)}
    assert worst[("S_bot3", "drain-source")].holds is holds


def test_model_refuses_data_it_lacks(spec):
    with pytest.raises(ModelError, match="no data for corner ss_0"):
        Devices(table(), [Corner("ss_0", "ss", 0, 1.2, "low", "low")])
    with pytest.raises(ModelError, match="no MIM data for cap low"):
        Devices(table(), [Corner("tt_27", "tt", 27, 1.2, "low", "low")])
    with pytest.raises(ModelError, match="extracted from a 10.0 x 10.0 um unit"):
        model_of(replace(spec, unit_w_um=8.0))
    missing = table()
    del missing["devices"]["pfet_01v8_lvt"]
    with pytest.raises(ModelError, match="no pfet_01v8_lvt"):
        Model(spec, load_topology("series_parallel"), Devices(missing, [CORNER]))


# PUMPING BACK

def test_pump_back_dip_against_a_hand_calculation(spec):
    # Ratio 3 from a 1.8 V rail at VIN 0.45 V: the stack takes 1.8 - 3 x 0.45 = 0.45 V too much,
    # shared by C1 and C2 as 1 / C. With equal capacitors each holds 0.225 V over VIN, and every
    # finger is 10 kOhm, so one bottom finger against one top finger takes half of it: 0.1125 V.
    # Two bottom fingers take a third: 0.075 V.
    model = model_of(spec)
    one = one_sizing(units=180)
    assert model.pump_back(one, 3, 0.45, 1.8)[0, 0] == pytest.approx(0.1125, rel=1e-9)
    two = replace(one, fingers=one.fingers.copy())
    two.fingers[0, 0:3] = 2
    assert model.pump_back(two, 3, 0.45, 1.8)[0, 0] == pytest.approx(0.075, rel=1e-9)
    # at or above the rail nothing pumps back
    assert model.pump_back(one, 3, 0.60, 1.8)[0, 0] == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("units, worst", [((270, 90, 90), 0.3375), ((90, 270, 90), 0.3375)])
def test_pump_back_takes_the_smaller_capacitor_in_either_order(spec, units, worst):
    # 1 / 270 against 1 / 90 gives the smaller capacitor three quarters of the 0.45 V excess
    model = model_of(spec)
    sizing = replace(one_sizing(), units=np.array([units]))
    assert model.pump_back(sizing, 3, 0.45, 1.8)[0, 0] == pytest.approx(worst / 2, rel=1e-9)


def test_pump_back_points_of_the_specification(spec):
    from amapump.optimise import pump_back_points
    # ratios 3 and 4 reach the 1.8 V rail at VIN 0.60 and 0.45 V; at 0.45 V only ratio 3 pumps back
    assert pump_back_points(spec, [2, 3, 4]) == [(3, 0.45)]
    assert pump_back_points(replace(spec, vout_max=2.5), [2, 3, 4]) == []


def test_model_refuses_a_coupling_to_no_plate(spec, tmp_path):
    import json

    path = control_table(tmp_path / "odd.json", load_topology("series_parallel"))
    data = json.loads(path.read_text())
    data["node_couplings"] = [["c1t", "c9t", 1e-15]]
    path.write_text(json.dumps(data))
    with pytest.raises(ModelError, match="no capacitor's plates"):
        Model(replace(spec, control_table_path=path), load_topology("series_parallel"), Devices(table(), [CORNER]))
