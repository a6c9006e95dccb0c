import copy
import json

import numpy as np
import pytest

from amapump.control import GENERATOR, ControlError, Units, build_table, junction_params, load_table, read_extracted
from amapump.design import DesignError, load_topology
from amapump.losses import Devices, Model
from amapump.spec import load

from conftest import CASES, ROOT
from synthetic_devices import CORNER, table

NETLISTS = CASES / "control"
TABLE = ROOT / "data" / "control" / "indoor_pump.json"
EXTRACTED = ROOT / "build" / "extracted"


@pytest.fixture(scope="module")
def devices():
    return json.loads((ROOT / "data" / "devices" / "sky130.json").read_text())


@pytest.fixture(scope="module")
def units(design, devices):
    unit = {"n": (design.driver_unit["nfet"]["w_um"], design.driver_unit["nfet"]["l_um"]),
            "p": (design.driver_unit["pfet"]["w_um"], design.driver_unit["pfet"]["l_um"])}
    return Units(design.kit, unit, devices)


@pytest.fixture(scope="module")
def built(design, devices):
    if not EXTRACTED.is_dir():
        pytest.fail(f"{EXTRACTED} is missing; run make extract extract-pump")
    return build_table(design, EXTRACTED, devices, f"{GENERATOR} designs/indoor_pump.json")


# EXTRACTED NETLIST

def test_small_netlist():
    found = read_extracted(NETLISTS / "small.spice")
    assert found.wiring == pytest.approx({"Y": 3.5e-15, "A": 1.75e-15, "VSS": 2e-15, "VOUT": 0.25e-15})
    assert [pair[:2] for pair in found.couplings] == [("A", "Y"), ("VSS", "Y"), ("A", "VOUT")]
    assert found.resistors == [("Y", "mid")]
    assert len(found.mos) == 2
    nfet, pfet = found.mos
    assert (nfet.kind, nfet.drain, nfet.gate, nfet.source) == ("nfet_01v8", "Y", "A", "VSS")
    assert (nfet.w_um, nfet.l_um, nfet.ad, nfet.as_, nfet.pd, nfet.ps) == (0.42, 0.15, 0.1428, 0.0714, 1.52, 0.76)
    assert (pfet.kind, pfet.source, pfet.w_um, pfet.l_um) == ("pfet_01v8_hvt", "VOUT", 0.84, 0.3)


@pytest.mark.parametrize("case, message", [
    ("garbled_capacitor.spice", "garbled capacitor card"),
    ("garbled_number.spice", "is not a number"),
    ("mos_three_nets.spice", "four nets"),
    ("no_wiring.spice", "no wiring capacitance"),
    ("none.spice", "is missing"),
])
def test_bad_netlist_fails(case, message):
    with pytest.raises(ControlError, match=message):
        read_extracted(NETLISTS / case)


# UNIT LOADS

@pytest.mark.parametrize("polarity", ["n", "p"])
def test_gate_units(units, polarity):
    w, l = units.unit[polarity]
    assert units.gate(polarity, w, l) == pytest.approx(1.0, rel=1e-12)
    assert units.gate(polarity, 2 * w, l) == pytest.approx(2.0, rel=1e-12)
    # the overlap term does not grow with length
    assert 1.0 < units.gate(polarity, w, 2 * l) < 2.0


@pytest.mark.parametrize("polarity", ["n", "p"])
def test_junction_units(units, polarity):
    w, _ = units.unit[polarity]
    assert units.diffusion(polarity, w, 0.34 * w, 2 * (0.34 + w)) == pytest.approx(1.0, rel=1e-12)
    assert units.diffusion(polarity, w, 0.68 * w, 2 * (0.68 + w)) > 1.0


@pytest.mark.parametrize("kind", ["nfet_01v8", "pfet_01v8_hvt"])
def test_junction_params_from_the_kit(kind):
    assert all(value > 0 for value in junction_params("sky130A", kind))


def test_a_kit_not_installed_fails(units, devices):
    with pytest.raises(DesignError, match="not installed"):
        junction_params("nokit", "nfet_01v8")
    with pytest.raises(DesignError, match="not installed"):
        Units("nokit", units.unit, devices)


# READING THE TABLE BACK

def write_copy(tmp_path, change):
    data = json.loads(TABLE.read_text())
    change(data)
    path = tmp_path / "table.json"
    path.write_text(json.dumps(data))
    return path


def test_committed_table_loads():
    loaded = load_table(TABLE, load_topology("series_parallel"))
    assert loaded["generator"].startswith(f"{GENERATOR} designs/indoor_pump.json")


@pytest.mark.parametrize("change, message", [
    (lambda data: data["ratios"]["3"]["logic"].pop("n_gate"), "lacks n_gate"),
    (lambda data: data.pop("gate_wire_per_um_f"), "lacks gate_wire_per_um_f"),
    (lambda data: data["plates"]["C2"].update(top_ratio="0.001"), "must be a number"),
    (lambda data: data["clock_input"].update(wire_f=float("nan")), "must be a number"),
    (lambda data: data.update(generator="hand edit"), "generator"),
    (lambda data: data.update(node_couplings="none"), "must be a list"),
    (lambda data: data["node_couplings"].append(["c1t", 1e-15]), "two net names and farads"),
    (lambda data: data["node_couplings"].append(["c1t", "c2t", "1f"]), "must be a number"),
])
def test_bad_table_fails(tmp_path, change, message):
    with pytest.raises(ControlError, match=message):
        load_table(write_copy(tmp_path, change), load_topology("series_parallel"))


def test_missing_table_fails(tmp_path):
    with pytest.raises(ControlError, match="is missing"):
        load_table(tmp_path / "none.json", load_topology("series_parallel"))


# THE TABLE FROM THE EXTRACTED PUMP

@pytest.mark.extracted
def test_higher_ratios_switch_more_logic(built):
    nets = {ratio: built["ratios"][str(ratio)]["logic"]["nets"] for ratio in (2, 3, 4)}
    wire = {ratio: built["ratios"][str(ratio)]["logic"]["wire_f"] for ratio in (2, 3, 4)}
    assert nets[2] < nets[3] < nets[4]
    assert wire[2] < wire[3] < wire[4]


@pytest.mark.extracted
def test_gate_wiring_fits_and_plates(built):
    assert built["gate_wire_per_finger_f"] > 0
    assert built["gate_wire_per_um_f"] > 0
    ratios = [value for plate in built["plates"].values()
              for key, value in plate.items() if key.endswith("_ratio")]
    assert len(ratios) == 9
    assert all(0 < value < 0.05 for value in ratios)


@pytest.mark.extracted
@pytest.mark.xfail(strict=True, reason="listed miss: the committed table comes from the drawing of the sizing "
                   "before the resize, and one made from this drawing leaves no sizing within the area that "
                   "meets the specification (doc/sizing.md)")
def test_committed_table_is_current(built):
    # the wiring sums run over sets of nets, so their last bits change with the string hash seed
    made, committed = _flatten(json.loads(json.dumps(built))), _flatten(json.loads(TABLE.read_text()))
    assert made.keys() == committed.keys()
    for key, value in committed.items():
        if isinstance(value, str):
            assert made[key] == value, key
        else:
            assert made[key] == pytest.approx(value, rel=1e-12), key


def _flatten(data, prefix=""):
    if isinstance(data, (dict, list)):
        items = data.items() if isinstance(data, dict) else enumerate(data)
        return {key: value for name, item in items for key, value in _flatten(item, f"{prefix}/{name}").items()}
    return {prefix: data}


# STORAGE RIPPLE

PERIOD = 10e-6
CURRENT = 1e-6


@pytest.fixture(scope="module")
def model():
    return Model(load(ROOT / "specs" / "indoor_pump.yaml"), load_topology("series_parallel"),
                 Devices(table(), [CORNER]))


def ripple(model, stack, resistance, duty):
    point = {"rssl": np.array([[PERIOD / stack]]), "duty": np.array([[duty]]),
             "rfsl_phase": {"A": np.zeros((1, 1)), "B": np.array([[resistance / duty]])}}
    return float(model.storage_ripple(3, point, np.array([[CURRENT]]), np.array([[1 / PERIOD]]))[0, 0])


def integrate(stack, storage, resistance, duty, periods=30, steps=8000):
    """End-of-phase and mean output of the last period, the stack back at its own level at each phase start."""
    step = PERIOD / steps
    on_steps = round(duty * steps)
    output = 0.0
    trace = np.empty(steps + 1)
    for _ in range(periods):
        level = 0.0
        trace[0] = output
        for index in range(steps):
            if index < on_steps:
                flow = (level - output) / resistance
                level_next = level - flow * step / stack
                output_next = output + (flow - CURRENT) * step / storage
                flow_next = (level_next - output_next) / resistance
                level -= (flow + flow_next) / 2 * step / stack
                output += ((flow + flow_next) / 2 - CURRENT) * step / storage
            else:
                output -= CURRENT * step / storage
            trace[index + 1] = output
    mean = np.sum((trace[1:] + trace[:-1]) / 2) / steps
    return trace[on_steps], mean


@pytest.mark.parametrize("stack", [50e-12, 8e-12])
def test_ripple_with_a_stiff_path_against_the_closed_form(model, stack):
    # Co alone falls q/2Co over the off half, and the stack and Co share at once on its return
    storage = model.spec.storage_f
    charge = CURRENT * PERIOD
    expected = charge / 8 * stack / (storage * (stack + storage))
    assert ripple(model, stack, 0.0, 0.5) == pytest.approx(expected, rel=1e-4)


@pytest.mark.parametrize("duty", [0.5, 0.4])
@pytest.mark.parametrize("stack", [50e-12, 8e-12])
def test_ripple_through_a_resistance_against_an_integration(model, stack, duty):
    storage = model.spec.storage_f
    resistance = PERIOD / 8 * (stack + storage) / (stack * storage)
    end, mean = integrate(stack, storage, resistance, duty)
    assert ripple(model, stack, resistance, duty) == pytest.approx(end - mean, rel=0.02)


def test_no_ripple_when_both_phases_deliver(model):
    both = copy.copy(model)
    both.output_share = {3: {"A": 0.5, "B": 0.5}}
    assert ripple(both, 50e-12, 100e3, 0.5) == 0.0
    both.output_share = {3: {"A": 1e-8, "B": 1.0}}
    assert ripple(both, 50e-12, 100e3, 0.5) == 0.0
    both.output_share = {3: {"A": 1e-10, "B": 1.0}}
    assert ripple(both, 50e-12, 100e3, 0.5) > 0.0
