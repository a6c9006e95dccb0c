import copy

import numpy as np
import pytest
import yaml

from amapump.chargeflow import CONDUCTS, PHASES, TopologyError, analyse
from amapump.design import DesignError, load_topology

from conftest import CASES

# used parts per ratio, counted by hand from the phase drawings
USED = {
    2: {"caps": {"C1"},
        "switches": {"S_bot1", "S_top1", "S_in", "S_out1"}},
    3: {"caps": {"C1", "C2"},
        "switches": {"S_bot1", "S_bot2", "S_top1", "S_top2", "S_in", "S_ser1", "S_out2"}},
    4: {"caps": {"C1", "C2", "C3"},
        "switches": {"S_bot1", "S_bot2", "S_bot3", "S_top1", "S_top2", "S_top3", "S_in", "S_ser1",
                     "S_ser2", "S_out3"}},
}


@pytest.fixture(scope="module")
def series_parallel():
    return load_topology("series_parallel")


@pytest.fixture(scope="module")
def dickson():
    return load_topology("dickson3")


def equal(names, value=1.0):
    return {name: value for name in names}


# SERIES-PARALLEL

@pytest.mark.parametrize("ratio", [2, 3, 4])
def test_series_parallel_flow(series_parallel, ratio):
    flow = analyse(series_parallel, ratio)
    used = USED[ratio]

    assert flow.ratio == ratio
    assert flow.conversion == pytest.approx(ratio)
    assert flow.input_charge == pytest.approx(ratio)
    for cap, charge in flow.capacitor.items():
        assert charge == pytest.approx(1.0 if cap in used["caps"] else 0.0, abs=1e-9), cap
    for name, charge in flow.switch.items():
        assert charge == pytest.approx(1.0 if name in used["switches"] else 0.0, abs=1e-9), name

    # ratio N uses N - 1 capacitors, and 2(N - 1) switches in phase A plus S_in,
    # N - 2 series switches and one output switch in phase B: 3N - 2 in all
    assert len(used["switches"]) == 3 * ratio - 2
    capacitance, frequency = 37.2e-12, 150e3
    assert flow.rssl(equal(flow.capacitor, capacitance), frequency) == pytest.approx(
        (ratio - 1) / (capacitance * frequency))
    assert flow.rfsl(equal(flow.switch, 12e3)) == pytest.approx(2 * 12e3 * (3 * ratio - 2))


def test_series_parallel_signs(series_parallel):
    flow = analyse(series_parallel, 3)

    # stacked capacitors charge in phase A and give the charge up in phase B
    assert flow.capacitor_phase["C1"] == pytest.approx({"A": 1.0, "B": -1.0})
    assert flow.switch_phase["S_ser1"] == pytest.approx({"A": 0.0, "B": 1.0})
    assert flow.switch_phase["S_bot2"] == pytest.approx({"A": 1.0, "B": 0.0})
    assert flow.conducting["S_top3"] == {"A", "B"}
    assert flow.conducting["S_out1"] == set()


def test_series_parallel_voltages(series_parallel):
    levels = analyse(series_parallel, 3).node_voltages(0.45)

    assert set(levels["A"]) == set(series_parallel["nodes"]) == set(levels["B"])
    assert levels["B"]["C1T"] == pytest.approx(0.9)
    assert levels["B"]["C2T"] == pytest.approx(1.35)
    assert levels["B"]["C2B"] == pytest.approx(0.9)
    assert levels["B"]["C3T"] == pytest.approx(0.45)
    assert levels["A"]["C2T"] == pytest.approx(0.45)
    for phase in PHASES:
        assert levels[phase]["VOUT"] == pytest.approx(1.35)


def test_off_stress(series_parallel):
    vin = 0.45
    assert analyse(series_parallel, 4).off_stress(vin)["S_bot3"] == pytest.approx(3 * vin)
    assert analyse(series_parallel, 3).off_stress(vin)["S_out2"] == pytest.approx(3 * vin - vin)

    # worst phase in both orders: S_out2 at ratio 4 blocks 3 VIN in A and VIN in B,
    # S_ser1 at ratio 2 blocks VIN in A and 2 VIN in B
    assert analyse(series_parallel, 4).off_stress(vin)["S_out2"] == pytest.approx(3 * vin)
    assert analyse(series_parallel, 2).off_stress(vin)["S_ser1"] == pytest.approx(2 * vin)
    assert analyse(series_parallel, 2).off_stress(vin)["S_top3"] == 0.0


def test_startup_energy(series_parallel, dickson):
    capacitance, vin = 37.2e-12, 0.45
    flow = analyse(series_parallel, 3)
    assert flow.startup_energy(equal(flow.capacitor, capacitance), vin) == pytest.approx(
        3 * capacitance * vin ** 2 / 2)

    # Dickson: C1 holds VIN and C2 holds 2 VIN, so (1 + 4) C VIN^2 / 2
    flow = analyse(dickson, 3)
    assert flow.startup_energy(equal(flow.capacitor, capacitance), vin) == pytest.approx(
        5 * capacitance * vin ** 2 / 2)


# DICKSON

def test_dickson(dickson):
    flow = analyse(dickson, 3)

    assert flow.conversion == pytest.approx(3.0)
    assert flow.input_charge == pytest.approx(3.0)
    assert flow.capacitor == pytest.approx({"C1": 1.0, "C2": 1.0})
    assert len(flow.switch) == 7
    assert flow.switch == pytest.approx(equal(flow.switch))
    assert flow.rssl(equal(flow.capacitor, 2e-12), 1e6) == pytest.approx(2 / (2e-12 * 1e6))

    # C2 is fed from the chain in phase B, unlike a stacked capacitor
    assert flow.capacitor_phase["C2"] == pytest.approx({"A": -1.0, "B": 1.0})
    assert flow.off_stress(0.4)["S_2"] == pytest.approx(0.8)


# INJECTION

def test_injection_bottom_plate(series_parallel):
    flow = analyse(series_parallel, 3)
    injected = flow.injection("B", "C2B")

    # The unit leaves C1T through S_ser1 and C1B refills from VIN through S_in.
    # C1 is recharged from VIN in phase A and gives a unit to VSS through S_bot1,
    # so VIN supplies 2 units: the unit left C2B at 2 VIN.
    assert injected.capacitor == pytest.approx({"C1": 1.0, "C2": 0.0, "C3": 0.0}, abs=1e-9)
    assert injected.input_charge == pytest.approx(2.0)
    assert injected.vss_charge == pytest.approx(1.0)
    assert injected.switch_phase["S_in"] == pytest.approx({"A": 0.0, "B": 1.0})


def test_injection_top_plate(series_parallel):
    flow = analyse(series_parallel, 3)
    injected = flow.injection("B", "C2T")

    # VOUT is held to no net charge and is cut off in phase A, so the unit comes up the stack
    assert injected.capacitor == pytest.approx({"C1": 1.0, "C2": 1.0, "C3": 0.0}, abs=1e-9)
    assert injected.input_charge == pytest.approx(3.0)
    assert injected.switch_phase["S_out2"] == pytest.approx({"A": 0.0, "B": 0.0}, abs=1e-9)


@pytest.mark.parametrize("phase", PHASES)
def test_injection_parked(series_parallel, phase):
    injected = analyse(series_parallel, 3).injection(phase, "C3T")

    assert injected.capacitor == pytest.approx(equal(["C1", "C2", "C3"], 0.0), abs=1e-9)
    assert injected.input_charge == pytest.approx(1.0)
    assert injected.switch_phase["S_top3"][phase] == pytest.approx(1.0)
    assert injected.switch_phase["S_bot3"] == pytest.approx({"A": 0.0, "B": 0.0}, abs=1e-9)


def plate_drop(topology, flow, capacitance, vin, bottom_ratio, top_ratio):
    """Vout drop from plate parasitics to VSS, sum a_k b_k / C_k over every plate and phase."""
    levels = flow.node_voltages(vin)
    drop = 0.0
    for cap in topology["capacitors"]:
        for node, ratio in ((cap["bottom"], bottom_ratio), (cap["top"], top_ratio)):
            for phase, before in (("A", "B"), ("B", "A")):
                drawn = ratio * capacitance[cap["name"]] * (levels[phase][node] - levels[before][node])
                shares = flow.injection(phase, node).capacitor
                drop += sum(flow.capacitor[k] * shares[k] * drawn / capacitance[k] for k in shares)
    return drop


def test_plate_drop(series_parallel):
    flow = analyse(series_parallel, 3)
    capacitance = equal(flow.capacitor, 37.2e-12)
    vin, bottom, top = 0.40, 0.012, 0.0036

    # C2B swings 2 VIN through C1, C1T swings VIN through C1 and C2T swings
    # 2 VIN through C1 and C2: 2 ab VIN + at VIN + 4 at VIN = 16.8 mV
    expected = 2 * bottom * vin + top * vin + 4 * top * vin
    assert expected == pytest.approx(16.8e-3)
    assert plate_drop(series_parallel, flow, capacitance, vin, bottom, top) == pytest.approx(expected)
    assert plate_drop(series_parallel, flow, capacitance, vin, bottom, 0.0) == pytest.approx(2 * bottom * vin)


# TIME-STEPPING CHECK

def phase_maps(topology, ratio, parts, vin, load, period):
    """Per phase, the affine map of part voltages across one ideal charge-sharing step."""
    farads = np.array([part[2] for part in parts])
    maps = {}
    for phase in PHASES:
        parent = {node: node for node in topology["nodes"]}

        def find(node):
            while parent[node] != node:
                node = parent[node]
            return node

        for switch in topology["switches"]:
            if phase in CONDUCTS[switch["conducts"][ratio]]:
                parent[find(switch["a"])] = find(switch["b"])
        fixed = {find("VIN"): vin, find("VSS"): 0.0}
        assert len(fixed) == 2
        free = sorted({find(node) for node in topology["nodes"]} - fixed.keys())

        incidence = np.zeros((len(parts), len(free)))
        offset = np.zeros(len(parts))
        for k, (top, bottom, _) in enumerate(parts):
            for node, sign in ((top, 1.0), (bottom, -1.0)):
                if find(node) in fixed:
                    offset[k] += sign * fixed[find(node)]
                else:
                    incidence[k, free.index(find(node))] += sign
        charge = incidence.T * farads
        draw = np.zeros(len(free))
        draw[free.index(find("VOUT"))] = load * period / 2

        sharing = incidence @ np.linalg.inv(charge @ incidence)
        maps[phase] = (sharing @ charge, sharing @ (-draw - charge @ offset) + offset)
    return maps


def settle(topology, ratio, parts, vin, load, period, limit=50000):
    maps = phase_maps(topology, ratio, parts, vin, load, period)
    output = [k for k, part in enumerate(parts) if part[0] == "VOUT"]
    volts = np.zeros(len(parts))
    for _ in range(limit):
        after_a = maps["A"][0] @ volts + maps["A"][1]
        after_b = maps["B"][0] @ after_a + maps["B"][1]
        if np.max(np.abs(after_b - volts)) < 1e-12:
            return (after_a[output[0]] + after_b[output[0]]) / 2
        volts = after_b
    pytest.fail(f"no steady state within {limit} periods")


def test_injection_against_time_steps(series_parallel):
    flow = analyse(series_parallel, 3)
    farads, vin, period, load = 37.2e-12, 0.40, 1 / 150e3, 20e-9
    capacitance = equal(flow.capacitor, farads)
    bottom = 0.012

    flying = [(cap["top"], cap["bottom"], farads) for cap in series_parallel["capacitors"]]
    output = [("VOUT", "VSS", 200 * farads)]
    plain = settle(series_parallel, 3, flying + output, vin, load, period)
    loaded = settle(series_parallel, 3, flying + [("C2B", "VSS", bottom * farads)] + output,
                    vin, load, period)

    # 20 nA through 358 kOhm of slow-switching impedance is 7.2 mV
    assert 3 * vin - plain == pytest.approx(load * flow.rssl(capacitance, 1 / period), rel=0.03)
    assert plain - loaded == pytest.approx(plate_drop(series_parallel, flow, capacitance, vin, bottom, 0.0),
                                           rel=0.03)


# CAPACITANCE WEIGHTING

@pytest.mark.parametrize("values", [(1.0, 5.0), (5.0, 1.0)])
def test_parked_capacitance(series_parallel, values):
    reference = analyse(series_parallel, 2)
    flow = analyse(series_parallel, 2, {"C1": 2.0, "C2": values[0], "C3": values[1]})

    assert flow.capacitor == pytest.approx(reference.capacitor, abs=1e-9)
    assert flow.switch == pytest.approx(reference.switch, abs=1e-9)
    injected = flow.injection("B", "C2T")
    assert injected.capacitor == pytest.approx(equal(["C1", "C2", "C3"], 0.0), abs=1e-9)


@pytest.mark.parametrize("values", [(1.0, 3.0), (3.0, 1.0)])
def test_parallel_split(values):
    topology = yaml.safe_load((CASES / "flow_split_doubler.yaml").read_text())
    flow = analyse(topology, 2, {"C1": values[0], "C2": values[1]})

    assert flow.conversion == pytest.approx(2.0)
    assert flow.capacitor == pytest.approx({"C1": values[0] / 4, "C2": values[1] / 4})
    # two 1 C halves in parallel: 1/16 + 9/48 = 1/4, the 4 C of the pair
    assert flow.rssl({"C1": values[0], "C2": values[1]}, 1.0) == pytest.approx(0.25)


# REFUSALS

def broken(topology, change):
    topology = copy.deepcopy(topology)
    change(topology)
    return topology


def switch(topology, name):
    return next(item for item in topology["switches"] if item["name"] == name)


def test_refuses_unknown_node(series_parallel):
    def change(topology):
        topology["capacitors"][1]["bottom"] = "C9B"
    with pytest.raises(TopologyError, match="C2 bottom is on unknown node 'C9B'"):
        analyse(broken(series_parallel, change), 3)

    def change(topology):
        switch(topology, "S_ser1")["b"] = "C9B"
    with pytest.raises(TopologyError, match="S_ser1 b is on unknown node"):
        analyse(broken(series_parallel, change), 3)


def test_refuses_conducts(series_parallel):
    def change(topology):
        switch(topology, "S_in")["conducts"][3] = "C"
    with pytest.raises(TopologyError, match="S_in conducts 'C' at ratio 3"):
        analyse(broken(series_parallel, change), 3)

    def change(topology):
        del switch(topology, "S_in")["conducts"][4]
    with pytest.raises(TopologyError, match="S_in has no conducts entry for ratio 4"):
        analyse(broken(series_parallel, change), 4)


@pytest.mark.parametrize("ratio", [1, 5, "3", True])
def test_refuses_ratio(series_parallel, ratio):
    with pytest.raises(TopologyError, match="has no ratio"):
        analyse(series_parallel, ratio)


def test_refuses_ratio_of_other_topology(dickson):
    with pytest.raises(TopologyError, match=r"dickson3 has no ratio 2 \(it lists \[3\]\)"):
        analyse(dickson, 2)


def test_refuses_cut_output(series_parallel):
    def change(topology):
        for name in ("S_out1", "S_out2", "S_out3"):
            switch(topology, name)["conducts"][3] = ""
    with pytest.raises(TopologyError, match="ratio 3: no charge flow reaches VOUT"):
        analyse(broken(series_parallel, change), 3)


def test_refuses_floating_node(series_parallel):
    def change(topology):
        switch(topology, "S_bot3")["conducts"][3] = ""
        switch(topology, "S_top3")["conducts"][3] = ""
    with pytest.raises(TopologyError, match="ratio 3: no voltage fixes .*C3T in phase A"):
        analyse(broken(series_parallel, change), 3)


def test_refuses_short(series_parallel):
    def change(topology):
        switch(topology, "S_bot1")["conducts"][3] = "AB"
    with pytest.raises(TopologyError, match="ratio 3: .*conflicting node voltages"):
        analyse(broken(series_parallel, change), 3)


@pytest.mark.parametrize("drive, message", [
    (None, "S_top2 has drive None"),
    ("vdd", "S_top2 has drive 'vdd'"),
    ("vss", "drive vss needs a pfet"),
])
def test_refuses_drive(series_parallel, drive, message):
    def change(topology):
        if drive is None:
            del switch(topology, "S_top2")["drive"]
        else:
            switch(topology, "S_top2")["drive"] = drive
    with pytest.raises(TopologyError, match=message):
        analyse(broken(series_parallel, change), 3)


def test_refusal_is_a_design_error(series_parallel):
    with pytest.raises(DesignError):
        analyse(series_parallel, 5)


def test_refuses_garbled_inputs(series_parallel):
    flow = analyse(series_parallel, 3)
    capacitance = equal(flow.capacitor, 1e-12)
    resistance = equal(flow.switch, 1e3)

    with pytest.raises(TopologyError, match="capacitance lacks C3"):
        flow.rssl({"C1": 1e-12, "C2": 1e-12}, 1e6)
    with pytest.raises(TopologyError, match="unknown parts C4"):
        flow.rssl(dict(capacitance, C4=1e-12), 1e6)
    with pytest.raises(TopologyError, match="must be a positive number"):
        flow.rssl(dict(capacitance, C2=-1e-12), 1e6)
    with pytest.raises(TopologyError, match="frequency must be a positive number"):
        flow.rssl(capacitance, 0)
    with pytest.raises(TopologyError, match="resistance.S_in. must be a positive number"):
        flow.rfsl(dict(resistance, S_in="1k"))
    with pytest.raises(TopologyError, match="must be a positive number"):
        flow.node_voltages(float("nan"))
    with pytest.raises(TopologyError, match="phase 'C'"):
        flow.injection("C", "C2B")
    with pytest.raises(TopologyError, match="node 'C9B'"):
        flow.injection("B", "C9B")
    with pytest.raises(TopologyError, match="capacitance lacks"):
        analyse(series_parallel, 3, {"C1": 1.0})


def test_duty_limit(series_parallel):
    flow = analyse(series_parallel, 3)
    resistance = equal(flow.switch, 1e3)

    assert flow.rfsl(resistance, 0.5) == pytest.approx(14e3)
    assert flow.rfsl(resistance, 0.45) == pytest.approx(7 * 1e3 / 0.45)
    with pytest.raises(TopologyError, match="more than the half period"):
        flow.rfsl(resistance, 0.5001)
