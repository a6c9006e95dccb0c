"""Switched capacitance of the drawn control logic, read from the extracted pump."""

import json
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .chargeflow import conduction
from .design import DesignError, check_kit, pdk_root
from .devices import spice_number

GENERATOR = "amapump control-table"
LOGIC_KINDS = {"nfet_01v8": "n", "pfet_01v8_hvt": "p"}
KIT_PREFIX = "sky130_fd_pr__"
STRIP_PREFIX = "xlogic_"           # the logic strip's instance in the top cell
DRAIN_UM = 0.34                    # diffusion length of the characterised devices (devices.DRAIN_UM)
JUNCTION_PARAMS = ("cjs", "cjsws", "cjswgs")
REFERENCE_CORNER = "tt_27"
REFERENCE_V = 1.2
FLOP_CLOCK_NODES = ("ckb",)        # a flop's nodes that follow its clock while its data holds
BOOST_INNER_NODES = ("x", "pd")


class ControlError(DesignError):
    """An extraction or a control table that can't be used; the message says why."""


# EXTRACTED NETLIST

@dataclass(frozen=True)
class Mos:
    kind: str
    drain: str
    gate: str
    source: str
    w_um: float
    l_um: float
    ad: float
    as_: float
    pd: float = 0.0
    ps: float = 0.0


@dataclass
class Extracted:
    wiring: dict = field(default_factory=dict)        # net -> farads, each coupling counted on both nets
    mos: list = field(default_factory=list)
    resistors: list = field(default_factory=list)     # (net, net) of each resistor body
    couplings: list = field(default_factory=list)     # (net, net, farads) of each card, the nets in name order


def _number(word, where):
    try:
        value = spice_number(word)
    except ValueError:
        raise ControlError(f"{where}: {word!r} is not a number") from None
    if not math.isfinite(value):
        raise ControlError(f"{where}: {word!r} is not finite")
    return value


def _text(path):
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise ControlError(f"{path} is missing; run signoff extract first") from None
    except (OSError, UnicodeDecodeError) as error:
        raise ControlError(f"{path} can't be read: {error}") from None


def _card(fields, line, where):
    """(net, net, farads) of one Cw card."""
    if len(fields) != 4:
        raise ControlError(f"{where}: garbled capacitor card {line!r}")
    return fields[1], fields[2], _number(fields[3], where)


def read_wiring(path):
    """{net: farads} of the Cw cards of an extracted netlist, each coupling counted on both its nets."""
    found = {}
    for number, line in enumerate(_text(path).splitlines(), 1):
        fields = line.split()
        if fields and fields[0].startswith("Cw"):
            first, second, value = _card(fields, line, f"{path}:{number}")
            for net in (first, second):
                found[net] = found.get(net, 0.0) + value
    if not found:
        raise ControlError(f"{path} holds no wiring capacitance")
    return found


def read_extracted(path):
    """Wiring, MOS devices and resistors of a flat netlist that Magic extracted."""
    path = Path(path)
    found = Extracted()
    for number, line in enumerate(_text(path).splitlines(), 1):
        where = f"{path}:{number}"
        fields = line.split()
        if not fields or fields[0].startswith("*") or fields[0].startswith("."):
            continue
        if fields[0].startswith("Cw"):
            first, second, value = _card(fields, line, where)
            for net in (first, second):
                found.wiring[net] = found.wiring.get(net, 0.0) + value
            found.couplings.append((*sorted((first, second)), value))
            continue
        if not fields[0].startswith("X"):
            continue
        model = next((word for word in fields[1:] if word.startswith(KIT_PREFIX)), None)
        if model is None:
            raise ControlError(f"{where}: no kit device in {line!r}")
        position = fields.index(model)
        nets = fields[1:position]
        params = {}
        for word in fields[position + 1:]:
            key, _, value = word.partition("=")
            if not value:
                raise ControlError(f"{where}: garbled parameter {word!r}")
            params[key.lower()] = _number(value, where)
        kind = model[len(KIT_PREFIX):]
        if "fet" in kind:
            if len(nets) != 4 or not {"w", "l"} <= params.keys():
                raise ControlError(f"{where}: a MOS device needs four nets, w and l: {line!r}")
            found.mos.append(Mos(kind, nets[0], nets[1], nets[2], params["w"], params["l"],
                                 params.get("ad", 0.0), params.get("as", 0.0), params.get("pd", 0.0),
                                 params.get("ps", 0.0)))
        elif kind.startswith("res_"):
            if len(nets) < 2:
                raise ControlError(f"{where}: a resistor needs two nets: {line!r}")
            found.resistors.append((nets[0], nets[1]))
    if not found.wiring:
        raise ControlError(f"{path} holds no wiring capacitance")
    if not found.mos:
        raise ControlError(f"{path} holds no MOS device")
    return found


# ACTIVITY OF THE STRIP'S NETS

def _flat(net, ports):
    """The top cell's name of one of the strip's nets: a port keeps its name (a gate's in lower case)."""
    if net not in ports:
        return STRIP_PREFIX + net
    return net.lower() if net.startswith("G_") else net


def _classes(design, netlist, extracted, ratio):
    """{class: set of flat nets} of what switches every period at one ratio.

    logic holds the clock, latch, flops, decoder and delay nets; stage the driver
    chains' inner nets; boost_inner and boost_bottom the boost cells' own nets.
    The gate nets and CLK, which its own source drives, are left out.
    """
    from .logic import toggling
    ports = set(netlist.ports)
    busy = toggling(netlist, ratio)
    table = conduction(design.topology)
    drives = {s["name"]: s.get("drive") for s in design.topology["switches"]}
    switching = {s.name for s in design.switches if table[s.name].get(ratio, set()) in ({"A"}, {"B"})}
    gates = {s.gate for s in design.switches}
    stage_nets = {g.net["Y"] for g in netlist.gates if g.group == "drivers" and g.cell == "inv"} - gates

    logic, stage = set(), set()
    for net in busy - {"CLK"} - gates:
        (stage if net in stage_nets else logic).add(_flat(net, ports))
    boost_inner, boost_bottom = set(), set()
    for gate in netlist.gates:
        prefix = f"{STRIP_PREFIX}x{gate.name}_"
        inner = {net for net in extracted.wiring if net.startswith(prefix)}
        if gate.cell == "delay" and gate.net["A"] in busy:
            logic |= inner
        elif gate.cell == "dffr" and gate.net["CK"] in busy:
            logic |= {net for net in inner if net[len(prefix):] in FLOP_CLOCK_NODES}
        elif gate.cell in ("nand", "nor") and gate.net["Y"] in busy:
            logic |= inner
        elif gate.cell == "boost":
            switch = next(s for s in design.switches if s.gate == gate.net["G"])
            if switch.name in switching and drives[switch.name] == "boost":
                boost_inner |= {net for net in inner if net[len(prefix):] in BOOST_INNER_NODES}
                boost_bottom.add(_flat(gate.net["BB"], ports))

    # the delay cells' resistor lanes between their named ends
    grown = True
    while grown:
        grown = False
        for a, b in extracted.resistors:
            for here, there in ((a, b), (b, a)):
                if here in logic and there not in logic and there not in ("VSS", "VOUT"):
                    logic.add(there)
                    grown = True
    return {"logic": logic, "stage": stage, "boost_inner": boost_inner, "boost_bottom": boost_bottom}


# DEVICE LOADS IN UNITS OF THE DRIVER'S UNIT DEVICES

def junction_params(kit, kind):
    """(area F/m2, side F/m, gate-edge side F/m) of a device's source and drain junctions, from the kit's tt model."""
    check_kit(kit)
    path = pdk_root() / kit / "libs.ref" / "sky130_fd_pr" / "spice" / f"{KIT_PREFIX}{kind}__tt.pm3.spice"
    try:
        text = path.read_text()
    except OSError as error:
        raise ControlError(f"{path} can't be read: {error}") from None
    values = []
    for name in JUNCTION_PARAMS:
        match = re.search(rf"\b{name}\s*=\s*(\S+)", text)
        if not match:
            raise ControlError(f"{path} gives no {name}")
        values.append(_number(match.group(1), f"{path}: {name}"))
    return tuple(values)


class Units:
    """Gate and junction loads of the strip's devices as counts of the driver's unit nfet and pfet.

    A gate's charge is taken as W (a L + b), fitted to the device table's sizes of
    the kind at the reference corner and swing; a junction's as the kit's area,
    side and gate-edge terms, against the characterised unit's diffusion.
    """

    def __init__(self, kit, unit, device_table):
        self.unit = unit
        self.gate_fit = {}
        self.junction = {}
        for kind, polarity in LOGIC_KINDS.items():
            entry = device_table["devices"].get(kind)
            if entry is None:
                raise ControlError(f"the device table has no {kind}")
            volts = device_table["bias"]["gate_v"]
            if REFERENCE_V not in volts:
                raise ControlError(f"the device table's gate charge has no point at {REFERENCE_V} V")
            points = [(size["w_um"], size["l_um"], size["corners"][REFERENCE_CORNER]["gate_charge_c"][volts.index(REFERENCE_V)])
                      for size in entry["sizes"]]
            lengths = np.array([l for _, l, _ in points])
            if np.ptp(lengths) == 0:
                raise ControlError(f"the device table holds {kind} at one gate length only")
            slope, intercept = np.polyfit(lengths, [q / w for w, _, q in points], 1)
            self.gate_fit[polarity] = (float(slope), float(intercept))
            self.junction[polarity] = junction_params(kit, kind)

    def gate(self, polarity, w_um, l_um):
        slope, intercept = self.gate_fit[polarity]
        w0, l0 = self.unit[polarity]
        return w_um * (slope * l_um + intercept) / (w0 * (slope * l0 + intercept))

    def diffusion(self, polarity, w_um, area_um2, perimeter_um):
        area, side, edge = self.junction[polarity]
        w0, _ = self.unit[polarity]
        unit = area * DRAIN_UM * w0 * 1e-12 + side * (2 * DRAIN_UM + w0) * 1e-6 + edge * w0 * 1e-6
        return (area * area_um2 * 1e-12 + side * max(perimeter_um - w_um, 0.0) * 1e-6 + edge * w_um * 1e-6) / unit


def _loads(extracted, nets, units):
    """Gate and junction loads on these nets as counts of the unit nfet's and pfet's."""
    total = {"n_gate": 0.0, "p_gate": 0.0, "n_junction": 0.0, "p_junction": 0.0}
    for device in extracted.mos:
        polarity = LOGIC_KINDS.get(device.kind)
        if polarity is None:
            continue
        if device.gate in nets:
            total[f"{polarity}_gate"] += units.gate(polarity, device.w_um, device.l_um)
        for net, area, perimeter in ((device.drain, device.ad, device.pd), (device.source, device.as_, device.ps)):
            if net in nets:
                total[f"{polarity}_junction"] += units.diffusion(polarity, device.w_um, area, perimeter)
    return total


def _wire(extracted, nets):
    # summed in name order, so a rerun writes the same last digits
    return sum(extracted.wiring.get(net, 0.0) for net in sorted(nets))


def _fit(x, y):
    """Slope and intercept of a least-squares line, and the largest residual."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    if len(x) < 3 or np.ptp(x) == 0:
        raise ControlError("a wiring fit needs three points or more over a spread of its variable")
    slope, intercept = np.polyfit(x, y, 1)
    return float(slope), float(intercept), float(np.max(np.abs(y - (slope * x + intercept))))


# THE TABLE

def gate_reach_um(design):
    """{switch: um} from each gate's riser to the switch strip's right edge, which faces the logic strip."""
    from .tile.floorplan import strip_plan
    plan = strip_plan(design)
    riser = {port: x for port, x, _ in plan.gates}
    return {s.name: (plan.box[2] - riser[s.gate]) / 1000 for s in design.switches}


def gate_track_um(design):
    """{switch: um} of each gate's wire in the top cell: met2 along the lower channel and met4 at its ends."""
    from .tile.top import plan_top, trace_gates
    return trace_gates(design, plan_top(design))


def gate_wires(design, flat, strip, switches):
    """{switch: wire_f, switch_strip_f, top_f} of each gate's wire in the pump, the switch strip and the top cell alone."""
    missing = [s.gate for s in design.switches if s.gate.lower() not in flat]
    if missing:
        raise ControlError(f"the extracted pump has no wiring on {', '.join(missing)}")
    found = {}
    for s in design.switches:
        whole, own = flat[s.gate.lower()], switches.get(s.gate, 0.0)
        found[s.name] = {"wire_f": whole, "switch_strip_f": own, "top_f": whole - own - strip.get(s.gate, 0.0)}
    return found


def build_table(design, extracted_dir, device_table, command):
    """The control table of a sized design, from signoff extract's netlists of the pump and its two strips."""
    from .logic import build
    folder = Path(extracted_dir)
    flat = read_extracted(folder / f"{design.name}.spice")
    strip = read_extracted(folder / f"{design.cell('logic_strip')}.spice")
    switches = read_extracted(folder / f"{design.cell('switch_strip')}.spice")
    netlist = build(design)
    ports = set(netlist.ports)
    if design.driver_unit is None:
        raise ControlError("the sizing file has no driver unit")
    unit = {"n": (design.driver_unit["nfet"]["w_um"], design.driver_unit["nfet"]["l_um"]),
            "p": (design.driver_unit["pfet"]["w_um"], design.driver_unit["pfet"]["l_um"])}
    units = Units(design.kit, unit, device_table)
    drives = {s["name"]: s.get("drive") for s in design.topology["switches"]}
    split = gate_wires(design, flat.wiring, strip.wiring, switches.wiring)

    ratios = {}
    stage_nets = set()            # every ratio's, for the wiring of one stage
    for ratio in sorted(design.topology["ratios"]):
        classes = _classes(design, netlist, flat, ratio)
        entry = {}
        for name in ("logic", "boost_inner"):
            entry[name] = {"wire_f": _wire(flat, classes[name]), **_loads(flat, classes[name], units),
                           "nets": len(classes[name])}
        entry["boost_bottom_wire_f"] = _wire(flat, classes["boost_bottom"])
        ratios[str(ratio)] = entry
        stage_nets |= classes["stage"]
    if not stage_nets:
        raise ControlError("the extracted strip has no driver stage between its decoder and a gate")

    # gate nets: the whole net in the pump, split into the switch strip's part and the top cell's
    reach = gate_reach_um(design)
    tracks = gate_track_um(design)
    gates = {}
    for s in design.switches:
        gates[s.name] = dict(split[s.name], fingers=s.fingers, reach_um=reach[s.name], track_um=tracks[s.name])
    per_finger, _, finger_residual = _fit([g["fingers"] for g in gates.values()],
                                          [g["switch_strip_f"] for g in gates.values()])
    per_um, _, track_residual = _fit([g["track_um"] for g in gates.values()], [g["top_f"] for g in gates.values()])

    # boost cells: the capacitor's top and the gate's devices in the cell
    boost = {}
    for gate in netlist.gates:
        if gate.cell != "boost":
            continue
        switch = next(s for s in design.switches if s.gate == gate.net["G"])
        top_net = _flat(gate.net["BT"], ports)
        boost[switch.name] = {"top_wire_f": flat.wiring.get(top_net, 0.0),
                              **_loads(flat, {gate.net["G"].lower()}, units)}
    unboosted = [name for name, drive in drives.items() if drive == "boost" and name not in boost]
    if unboosted:
        raise ControlError(f"no boost cell drives {', '.join(unboosted)}")

    plates, node_couplings = _plates(design, flat, device_table)
    clock = {"wire_f": flat.wiring.get("CLK", 0.0), **_loads(flat, {"CLK"}, units)}
    if clock["n_gate"] <= 0:
        raise ControlError("CLK drives no gate in the extracted pump")
    cells = sum(1 for gate in netlist.gates if gate.cell in ("inv", "nand", "nor", "delay", "dffr", "boost"))

    return {
        "generator": f"{command}; generated from signoff extract of the pump and its strips, do not edit",
        "design": design.name,
        "clock_hz": design.clock_hz,
        "unit": {"nfet_um": list(unit["n"]), "pfet_um": list(unit["p"])},
        "cells": cells,
        "ratios": ratios,
        "stage_wire_f": _wire(flat, stage_nets) / len(stage_nets),
        "gates": gates,
        "gate_wire_per_finger_f": per_finger,
        "gate_wire_per_finger_residual_f": finger_residual,
        "gate_wire_per_um_f": per_um,
        "gate_wire_per_um_residual_f": track_residual,
        "boost": boost,
        "clock_input": clock,
        "plates": plates,
        "node_couplings": node_couplings,
    }


def _plates(design, extracted, device_table):
    """{capacitor: ratios} of each flying capacitor's node wiring as drawn, against its MIM at the typical cap.

    Each plate node takes everything it couples to but the flying nodes (the
    substrate under the bottom plate, the rails, the gate and logic wires); the
    coupling between the two plates of one capacitor is the parallel ratio, and
    that between nodes of different capacitors is listed apart, because it sees
    only the difference of their swings.
    """
    try:
        fit = device_table["mim"]["cap_mim_m3_1"]["typ"]
    except KeyError:
        raise ControlError("the device table has no typical MIM fit") from None
    unit = fit["area_f_per_um2"] * (design.unit_w_um + fit["dw_um"]) * (design.unit_l_um + fit["dw_um"])
    pairs = {}
    for line_a, line_b, value in extracted.couplings:
        pairs[(line_a, line_b)] = pairs.get((line_a, line_b), 0.0) + value
    flying = {node.lower() for cap in design.topology["capacitors"] for node in (cap["top"], cap["bottom"])}
    found = {}
    for cap in design.topology["capacitors"]:
        top, bottom = cap["top"].lower(), cap["bottom"].lower()
        units = dict(design.capacitors)[cap["name"]]
        nominal = units * unit
        between = pairs.get(tuple(sorted((top, bottom))), 0.0)
        if top not in extracted.wiring or bottom not in extracted.wiring or between <= 0:
            raise ControlError(f"the extracted pump has no plates of {cap['name']} ({top}, {bottom})")

        def fixed(node):
            return extracted.wiring[node] - sum(value for (a, b), value in pairs.items()
                                                if node in (a, b) and ({a, b} - {node}) & flying)

        found[cap["name"]] = {"bottom_ratio": fixed(bottom) / nominal, "top_ratio": fixed(top) / nominal,
                              "parallel_ratio": between / nominal, "units": units}
    partners = {tuple(sorted((cap["top"].lower(), cap["bottom"].lower()))) for cap in design.topology["capacitors"]}
    couplings = [[a, b, value] for (a, b), value in sorted(pairs.items())
                 if a in flying and b in flying and a != b and (a, b) not in partners]
    return found, couplings


# READING IT BACK

RATIO_KEYS = ("logic", "boost_inner", "boost_bottom_wire_f")
LOAD_KEYS = ("wire_f", "n_gate", "p_gate", "n_junction", "p_junction")


def _need(path, where, data, keys):
    if not isinstance(data, dict):
        raise ControlError(f"{path}: {where} must be a table")
    missing = [key for key in keys if key not in data]
    if missing:
        raise ControlError(f"{path}: {where} lacks {', '.join(missing)}")


def _finite(path, where, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ControlError(f"{path}: {where} must be a number, not {value!r}")
    return float(value)


def load_table(path, topology):
    """The control table, checked against the topology that the model sizes."""
    path = Path(path)
    try:
        table = json.loads(path.read_text())
    except FileNotFoundError:
        raise ControlError(f"{path} is missing; run make control-table") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise ControlError(f"{path} can't be read: {error}") from None
    _need(path, "the table", table, ["generator", "ratios", "stage_wire_f", "gates", "gate_wire_per_finger_f",
                                     "gate_wire_per_um_f", "boost", "clock_input", "cells"])
    if not str(table["generator"]).startswith(GENERATOR):
        raise ControlError(f"{path}: generator is {table['generator']!r}, not {GENERATOR}")
    for ratio in topology["ratios"]:
        _need(path, "ratios", table["ratios"], [str(ratio)])
        entry = table["ratios"][str(ratio)]
        _need(path, f"ratio {ratio}", entry, RATIO_KEYS)
        for name in ("logic", "boost_inner"):
            _need(path, f"ratio {ratio} {name}", entry[name], LOAD_KEYS)
            for key in LOAD_KEYS:
                _finite(path, f"ratio {ratio} {name} {key}", entry[name][key])
        _finite(path, f"ratio {ratio} boost_bottom_wire_f", entry["boost_bottom_wire_f"])
    for switch in topology["switches"]:
        _need(path, "gates", table["gates"], [switch["name"]])
        for key in ("wire_f", "top_f", "fingers", "reach_um"):
            _need(path, f"gate {switch['name']}", table["gates"][switch["name"]], [key])
            _finite(path, f"gate {switch['name']} {key}", table["gates"][switch["name"]][key])
        if switch.get("drive") == "boost":
            _need(path, "boost", table["boost"], [switch["name"]])
            for key in ("top_wire_f", "n_gate", "p_gate", "n_junction", "p_junction"):
                _need(path, f"boost {switch['name']}", table["boost"][switch["name"]], [key])
                _finite(path, f"boost {switch['name']} {key}", table["boost"][switch["name"]][key])
    for cap in topology["capacitors"]:
        _need(path, "plates", table.get("plates"), [cap["name"]])
        for key in ("bottom_ratio", "top_ratio", "parallel_ratio"):
            _need(path, f"plates of {cap['name']}", table["plates"][cap["name"]], [key])
            _finite(path, f"plates of {cap['name']} {key}", table["plates"][cap["name"]][key])
    couplings = table.get("node_couplings")
    if not isinstance(couplings, list):
        raise ControlError(f"{path}: node_couplings must be a list")
    for number, entry in enumerate(couplings):
        if not (isinstance(entry, list) and len(entry) == 3 and all(isinstance(net, str) for net in entry[:2])):
            raise ControlError(f"{path}: node coupling {number} must be two net names and farads")
        _finite(path, f"node coupling {number}", entry[2])
    for key in ("stage_wire_f", "gate_wire_per_finger_f", "gate_wire_per_um_f", "cells"):
        _finite(path, key, table[key])
    _need(path, "clock_input", table["clock_input"], LOAD_KEYS)
    for key in LOAD_KEYS:
        _finite(path, f"clock_input {key}", table["clock_input"][key])
    return table


def write_table(table, output):
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(json.dumps(table, indent=1, sort_keys=True) + "\n")
    return output
