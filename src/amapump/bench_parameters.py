"""The bench parameter file: clock per load and the sizing tool's predicted steady state."""

import math

import numpy as np

from . import chargeflow
from .design import DesignError, load_topology
from .devices import load_table
from .losses import Devices, Model
from .optimise import Space
from .spec import load as load_spec

LOAD_MATCH = 1e-3              # relative tolerance on a bench's iload against a sized load point
RATIO_MATCH = 0.5
FIGURES = ("vout", "rout", "plate_drop", "leak_drop", "control", "pin", "pout", "efficiency", "clock_power")


class BenchParameterError(DesignError):
    pass


# THE SIZING MODEL AT ONE CORNER

def sized_model(design, spec, corner, plates=True):
    """The loss model at one corner and the design as its one candidate.

    Without plates the model has no plate or wiring capacitance, which is
    what a schematic netlist holds, because the kit's MIM is a bare capacitor.
    """
    if spec.name != design.name or spec.topology != design.topology["name"]:
        raise BenchParameterError(f"specification {spec.name} ({spec.topology}) does not describe "
                                  f"design {design.name} ({design.topology['name']})")
    topology = load_topology(spec.topology)
    devices = Devices(load_table(spec.devices_path), [corner])
    if not plates:
        devices.bottom_ratio = devices.top_ratio = devices.parallel_ratio = 0.0
    model = Model(spec, topology, devices, plates=plates)
    x = Space(spec, topology, model).encode(design)
    if x is None:
        raise BenchParameterError(f"{design.name} lies off the search space of specification {spec.name}")
    candidates = Space(spec, topology, model).decode(np.atleast_2d(x))[0]
    return model, candidates


def load_clock(design, iload):
    for load, clock in design.load_clocks:
        if abs(iload / load - 1) < LOAD_MATCH:
            return float(clock)
    raise BenchParameterError(f"{design.name} has no clock sized for a {iload:g} A load "
                              f"(load_clocks: {', '.join(f'{load:g} A' for load, _ in design.load_clocks) or 'none'})")


def load_point(model, candidates, design, ratio, vin, iload):
    """The model's figures at one load point, as floats."""
    point = model.load_point(candidates, ratio, vin, iload, np.array([load_clock(design, iload)]))
    figures = {key: float(np.atleast_2d(point[key])[0, 0]) for key in FIGURES}
    if not all(math.isfinite(value) for value in figures.values()):
        raise BenchParameterError(f"the model gives no finite steady state at ratio {ratio}, VIN {vin:g} V, "
                                  f"{iload:g} A")
    return figures


def start_voltages(design, figures, capacitance, ratio, vin, iload):
    """VOUT and each flying capacitor at the start of phase A, as the bench file computes them.

    Each capacitor ends phase B below VIN by the charge that its share of the
    output current takes from it in one period.
    """
    flow = chargeflow.analyse(design.topology, ratio)
    clock = load_clock(design, iload)
    drop = figures["plate_drop"] + figures["leak_drop"]
    vout = ratio * vin - (iload + figures["control"]) * figures["rout"] - drop
    caps = {name: vin - flow.capacitor[name] * (iload + figures["control"]) / (clock * capacitance[name])
            for name, _ in design.capacitors}
    return vout, caps


def predictions(design, spec):
    """The first locked corner, {(ratio, iload): figures there} and {capacitor: farads} there.

    Every load point is taken at the binding row's VIN. Its drop beyond the
    output impedance (plates and leakage) is also given per volt of VIN, so
    a bench can scale it to its own VIN.
    """
    if not design.load_clocks:
        raise BenchParameterError(f"{design.name} has no load_clocks, so no bench clock is known")
    binding = [row for row in spec.rows if row.predict == "efficiency" and not row.stretch]
    if not binding:
        raise BenchParameterError(f"specification {spec.name} has no binding efficiency row")
    vin = float(binding[0].at["vin"])
    corner = spec.corners[0]
    model, candidates = sized_model(design, spec, corner)

    result = {}
    for ratio in design.topology["ratios"]:
        for load, _ in design.load_clocks:
            figures = load_point(model, candidates, design, ratio, vin, load)
            figures["vin"] = vin
            figures["drop_per_volt"] = (figures["plate_drop"] + figures["leak_drop"]) / vin
            result[(ratio, load)] = figures
    unit_c = dict(zip(model.capacitors, model.unit_c[0]))
    capacitance = {name: units * float(unit_c[name]) for name, units in design.capacitors}
    return corner, result, capacitance


# THE FILE

def _number(value):
    return f"{value:.6g}"


def _select(variable, match, choices, tolerance):
    """A nested ternary that picks a choice by a parameter's value, and 0 when none matches."""
    expression = "0"
    for key, value in reversed(choices):
        expression = f"abs({match(variable, key)}) < {tolerance:g} ? {value} : {expression}"
    return f"({expression})"


def _by_load(choices):
    return _select("iload", lambda name, load: f"{name}/{_number(load)} - 1", choices, LOAD_MATCH)


def _by_ratio(choices):
    return _select("ratio", lambda name, ratio: f"{name} - {ratio}", choices, RATIO_MATCH)


def bench_parameters(design, spec_path, source):
    """Text of the bench parameter file.

    A bench's iload or ratio that the sizing has no point for selects 0,
    which leaves the clock period infinite, so ngspice refuses the deck.
    """
    spec = load_spec(spec_path)
    corner, points, capacitance = predictions(design, spec)
    ratios = list(design.topology["ratios"])
    loads = [load for load, _ in design.load_clocks]

    def per_point(key):
        return "{" + _by_ratio([(ratio, _by_load([(load, _number(points[(ratio, load)][key])) for load in loads]))
                                for ratio in ratios]) + "}"

    vin = points[(ratios[0], loads[0])]["vin"]
    lines = [f"* {design.name} bench parameters: written by amapump netlist from {source} and {spec_path}; "
             "do not edit",
             f"* the sizing model's steady state at {corner.name}, each load point taken at VIN {vin:g} V",
             f".param pump_clock = {{{_by_load([(load, _number(clock)) for load, clock in design.load_clocks])}}}",
             f".param pump_rout = {per_point('rout')}",
             f".param pump_ictrl = {per_point('control')}",
             f".param pump_drop = {per_point('drop_per_volt')}",
             ".param pump_vout = {ratio*vin - (iload + pump_ictrl)*pump_rout - pump_drop*vin}"]

    # FLYING CAPACITORS AT THE START OF PHASE A
    flows = {ratio: chargeflow.analyse(design.topology, ratio) for ratio in ratios}
    for name, _ in design.capacitors:
        cap = f"pump_{name.lower()}"
        share = _by_ratio([(ratio, _number(flows[ratio].capacitor[name])) for ratio in ratios])
        lines.append(f".param {cap} = {_number(capacitance[name])}")
        lines.append(f".param {cap}_start = {{vin - {share}*(iload + pump_ictrl)/(pump_clock*{cap})}}")
    return "\n".join(lines) + "\n"
