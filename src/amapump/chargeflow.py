"""Charge-flow analysis of a two-phase switched-capacitor topology."""

import math
import numbers
from dataclasses import dataclass, field

import numpy as np

from .design import DesignError


class TopologyError(DesignError):
    """A topology that can't be analysed; the message says why."""


PHASES = ("A", "B")
SOURCES = ("VIN", "VOUT", "VSS")
CONDUCTS = {"": set(), "A": {"A"}, "B": {"B"}, "AB": {"A", "B"}}
DRIVES = {"vout": "n", "boost": "n", "vss": "p"}     # drive name -> device polarity

RANK_TOLERANCE = 1e-9
RESIDUAL_TOLERANCE = 1e-9
ZERO = 1e-12


# VALIDATION

def _name_list(where, items):
    if not isinstance(items, list) or not items:
        raise TopologyError(f"{where} must be a non-empty list")
    names = []
    for item in items:
        if not isinstance(item, dict) or not isinstance(item.get("name"), str):
            raise TopologyError(f"{where}: every entry needs a name, not {item!r}")
        if item["name"] in names:
            raise TopologyError(f"{where}: {item['name']} appears twice")
        names.append(item["name"])
    return names


def _node(where, nodes, value):
    if value not in nodes:
        raise TopologyError(f"{where} is on unknown node {value!r}")
    return value


def _phases(where, conducts, ratio):
    if not isinstance(conducts, dict) or ratio not in conducts:
        raise TopologyError(f"{where} has no conducts entry for ratio {ratio}")
    value = conducts[ratio]
    if not isinstance(value, str) or value not in CONDUCTS:
        raise TopologyError(f"{where} conducts {value!r} at ratio {ratio}, which is not A, B, AB or \"\"")
    return set(CONDUCTS[value])


def _check(topology, ratio):
    if not isinstance(topology, dict):
        raise TopologyError("a topology must be a table")
    title = topology.get("name", "topology")
    for key in ("ratios", "nodes", "capacitors", "switches"):
        if key not in topology:
            raise TopologyError(f"{title} lacks {key}")

    ratios = topology["ratios"]
    if not isinstance(ratios, list) or any(isinstance(r, bool) or not isinstance(r, int) for r in ratios):
        raise TopologyError(f"{title}: ratios must be a list of whole numbers")
    if isinstance(ratio, bool) or not isinstance(ratio, int) or ratio not in ratios:
        raise TopologyError(f"{title} has no ratio {ratio!r} (it lists {ratios})")

    nodes = topology["nodes"]
    if not isinstance(nodes, list) or any(not isinstance(n, str) for n in nodes):
        raise TopologyError(f"{title}: nodes must be a list of names")
    if len(set(nodes)) != len(nodes):
        raise TopologyError(f"{title}: a node is listed twice")
    missing = [source for source in SOURCES if source not in nodes]
    if missing:
        raise TopologyError(f"{title} lacks the source nodes {', '.join(missing)}")

    _name_list(f"{title}: capacitors", topology["capacitors"])
    for cap in topology["capacitors"]:
        where = f"{title}: capacitor {cap['name']}"
        top = _node(f"{where} top", nodes, cap.get("top"))
        bottom = _node(f"{where} bottom", nodes, cap.get("bottom"))
        if top == bottom:
            raise TopologyError(f"{where} has both plates on {top}")

    _name_list(f"{title}: switches", topology["switches"])
    conducting = {}
    for switch in topology["switches"]:
        where = f"{title}: switch {switch['name']}"
        a = _node(f"{where} a", nodes, switch.get("a"))
        b = _node(f"{where} b", nodes, switch.get("b"))
        if a == b:
            raise TopologyError(f"{where} has both ends on {a}")
        _node(f"{where} body", nodes, switch.get("body"))
        drive = switch.get("drive")
        if drive not in DRIVES:
            raise TopologyError(f"{where} has drive {drive!r}, which is not one of {', '.join(DRIVES)}")
        kind = switch.get("kind")
        if not isinstance(kind, str) or kind[:1] != DRIVES[drive]:
            raise TopologyError(f"{where}: drive {drive} needs a {DRIVES[drive]}fet, not {kind!r}")
        conducting[switch["name"]] = _phases(where, switch.get("conducts"), ratio)
    return conducting


def conduction(topology):
    """{switch: {ratio: set of phases}} of a checked topology, over all its ratios."""
    if not isinstance(topology, dict) or not isinstance(topology.get("ratios"), list):
        raise TopologyError("a topology must be a table with a list of ratios")
    table = {}
    for ratio in topology["ratios"]:
        for switch, phases in _check(topology, ratio).items():
            table.setdefault(switch, {})[ratio] = phases
    return table


def _values(where, names, given, default=None):
    if given is None:
        if default is None:
            raise TopologyError(f"{where} must be given")
        return dict(default)
    if not isinstance(given, dict):
        raise TopologyError(f"{where} must map names to values")
    missing = [name for name in names if name not in given]
    unknown = [name for name in given if name not in names]
    if missing:
        raise TopologyError(f"{where} lacks {', '.join(missing)}")
    if unknown:
        raise TopologyError(f"{where} names unknown parts {', '.join(map(str, unknown))}")
    return {name: _positive(f"{where}[{name}]", given[name]) for name in names}


def _positive(where, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value) or value <= 0:
        raise TopologyError(f"{where} must be a positive number, not {value!r}")
    return float(value)


# LINEAR ALGEBRA

def _null_space(matrix):
    if matrix.shape[0] == 0:
        return np.eye(matrix.shape[1])
    _, singular, vt = np.linalg.svd(matrix)
    scale = singular[0] if singular.size else 0.0
    rank = int(np.sum(singular > RANK_TOLERANCE * max(scale, 1.0)))
    return vt[rank:].T


def _least(matrix, target):
    return np.linalg.lstsq(matrix, target, rcond=None)[0]


def _clean(value):
    return 0.0 if abs(value) < ZERO else float(value)


# CHARGE NETWORK

class _Network:
    """Unknowns and Kirchhoff equations of one topology at one ratio."""

    def __init__(self, topology, ratio, conducting):
        self.ratio = ratio
        self.nodes = list(topology["nodes"])
        self.capacitors = [cap["name"] for cap in topology["capacitors"]]
        self.switches = [switch["name"] for switch in topology["switches"]]

        self.branches = []          # (part, name, phase, from node, to node)
        for cap in topology["capacitors"]:
            for phase in PHASES:
                self.branches.append(("cap", cap["name"], phase, cap["top"], cap["bottom"]))
        for switch in topology["switches"]:
            for phase in PHASES:
                if phase in conducting[switch["name"]]:
                    self.branches.append(("switch", switch["name"], phase, switch["a"], switch["b"]))
        self.index = {(part, name, phase): i for i, (part, name, phase, _, _) in enumerate(self.branches)}
        for source in SOURCES:
            for phase in PHASES:
                self.index[("source", source, phase)] = len(self.index)
        self.size = len(self.index)

        rows = []
        for phase in PHASES:
            for node in self.nodes:
                row = np.zeros(self.size)
                for part, name, branch_phase, start, end in self.branches:
                    if branch_phase != phase:
                        continue
                    if start == node:
                        row[self.index[(part, name, phase)]] += 1.0
                    if end == node:
                        row[self.index[(part, name, phase)]] -= 1.0
                if node in SOURCES:
                    row[self.index[("source", node, phase)]] = -1.0
                rows.append(row)
        for cap in self.capacitors:
            row = np.zeros(self.size)
            row[self.index[("cap", cap, "A")]] = 1.0
            row[self.index[("cap", cap, "B")]] = 1.0
            rows.append(row)
        row = np.zeros(self.size)
        row[self.index[("source", "VOUT", "A")]] = 1.0
        row[self.index[("source", "VOUT", "B")]] = 1.0
        rows.append(row)
        self.matrix = np.array(rows)
        self.output_row = len(rows) - 1

        self.cap_columns = [self.index[("cap", cap, phase)] for cap in self.capacitors for phase in PHASES]
        self.switch_columns = [i for i, branch in enumerate(self.branches) if branch[0] == "switch"]

    def solve(self, delivered, draw, capacitance, failure):
        target = np.zeros(self.matrix.shape[0])
        target[self.output_row] = -delivered
        for (phase, node), amount in draw.items():
            target[PHASES.index(phase) * len(self.nodes) + self.nodes.index(node)] = -amount

        particular = _least(self.matrix, target)
        residual = np.linalg.norm(self.matrix @ particular - target)
        if residual > RESIDUAL_TOLERANCE * (1.0 + np.linalg.norm(target)):
            raise TopologyError(f"ratio {self.ratio}: {failure}")
        free = _null_space(self.matrix)

        # capacitor charge first, weighted by 1/C
        largest = max(capacitance.values())
        weight = np.array([math.sqrt(largest / capacitance[cap]) for cap in self.capacitors for _ in PHASES])
        cap_rows = weight[:, None] * free[self.cap_columns]
        step = _least(cap_rows, -weight * particular[self.cap_columns]) if free.shape[1] else np.zeros(0)
        solution = particular + free @ step
        free = free @ _null_space(cap_rows) if free.shape[1] else free

        # then switch charge
        if free.shape[1] and self.switch_columns:
            switch_rows = free[self.switch_columns]
            solution = solution + free @ _least(switch_rows, -solution[self.switch_columns])
        return solution

    def charge(self, solution, part, name, phase):
        column = self.index.get((part, name, phase))
        return 0.0 if column is None else _clean(solution[column])


# NODE VOLTAGES

def _unit_voltages(topology, ratio, conducting):
    """Ideal voltages at VIN = 1: node -> volts per phase, capacitor -> volts."""
    floating = [node for node in topology["nodes"] if node not in SOURCES]
    capacitors = [cap["name"] for cap in topology["capacitors"]]
    index = {("cap", cap): i for i, cap in enumerate(capacitors)}
    index[("node", "VOUT")] = len(index)
    for phase in PHASES:
        for node in floating:
            index[(phase, node)] = len(index)

    def column(phase, node):
        return index[("node", "VOUT")] if node == "VOUT" else index.get((phase, node))

    rows, target = [], []

    def equation(terms, value):
        row = np.zeros(len(index))
        constant = value
        for node_phase, node, sign in terms:
            if node == "VIN":
                constant -= sign * 1.0
            elif node != "VSS":
                row[column(node_phase, node)] += sign
        rows.append(row)
        target.append(constant)
        return row

    for phase in PHASES:
        for switch in topology["switches"]:
            if phase in conducting[switch["name"]]:
                equation([(phase, switch["a"], 1.0), (phase, switch["b"], -1.0)], 0.0)
        for cap in topology["capacitors"]:
            row = equation([(phase, cap["top"], 1.0), (phase, cap["bottom"], -1.0)], 0.0)
            row[index[("cap", cap["name"])]] -= 1.0

    matrix, target = np.array(rows), np.array(target)
    solution = _least(matrix, target)
    if np.linalg.norm(matrix @ solution - target) > RESIDUAL_TOLERANCE * (1.0 + np.linalg.norm(target)):
        raise TopologyError(f"ratio {ratio}: the switches and capacitors force conflicting node voltages "
                            f"(a loop or a short between sources)")
    free = _null_space(matrix)
    if free.shape[1]:
        loose = [key for key, i in index.items() if np.any(np.abs(free[i]) > 1e-6)]
        names = [f"{key[1]} in phase {key[0]}" if key[0] in PHASES else
                 (key[1] if key[0] == "node" else f"capacitor {key[1]}") for key in loose]
        raise TopologyError(f"ratio {ratio}: no voltage fixes {', '.join(names)} (it floats)")

    voltages = {}
    for phase in PHASES:
        levels = {"VIN": 1.0, "VSS": 0.0, "VOUT": float(solution[index[("node", "VOUT")]])}
        for node in floating:
            levels[node] = float(solution[index[(phase, node)]])
        voltages[phase] = {node: levels[node] for node in topology["nodes"]}
    return voltages, {cap: float(solution[index[("cap", cap)]]) for cap in capacitors}


# RESULTS

@dataclass
class Injection:
    capacitor: dict
    input_charge: float
    vss_charge: float
    switch_phase: dict
    capacitor_phase: dict = field(default_factory=dict)     # signed charge into the top plate per phase


@dataclass
class ChargeFlow:
    ratio: int
    conversion: float
    capacitor: dict
    switch: dict
    switch_phase: dict
    input_charge: float
    conducting: dict
    capacitor_phase: dict                    # signed charge into the top plate per phase
    capacitor_voltage: dict                  # ideal volts per volt of VIN
    capacitance: dict                        # weights of the least-norm choice
    _network: _Network = field(repr=False)
    _unit: dict = field(repr=False)
    _orientation: dict = field(repr=False)
    _ends: dict = field(repr=False)

    def node_voltages(self, vin):
        vin = _positive("vin", vin)
        return {phase: {node: volts * vin for node, volts in levels.items()}
                for phase, levels in self._unit.items()}

    def off_stress(self, vin):
        levels = self.node_voltages(vin)
        stress = {}
        for name, (a, b) in self._ends.items():
            off = [phase for phase in PHASES if phase not in self.conducting[name]]
            stress[name] = max((abs(levels[phase][a] - levels[phase][b]) for phase in off), default=0.0)
        return stress

    def rssl(self, capacitance, frequency):
        capacitance = _values("capacitance", self._network.capacitors, capacitance)
        frequency = _positive("frequency", frequency)
        return sum(self.capacitor[cap] ** 2 / (capacitance[cap] * frequency) for cap in capacitance)

    def rfsl(self, resistance, duty=0.5):
        resistance = _values("resistance", self._network.switches, resistance)
        duty = _positive("duty", duty)
        if duty > 0.5:
            raise TopologyError(f"duty {duty} is more than the half period a phase lasts")
        return sum(resistance[name] * charge ** 2 / duty
                   for name, phases in self.switch_phase.items() for charge in phases.values())

    def injection(self, phase, node, capacitance=None):
        if phase not in PHASES:
            raise TopologyError(f"phase {phase!r} is not A or B")
        if node not in self._network.nodes:
            raise TopologyError(f"node {node!r} is not in the topology")
        capacitance = _values("capacitance", self._network.capacitors, capacitance, self.capacitance)
        network = self._network
        solution = network.solve(0.0, {(phase, node): 1.0}, capacitance,
                                 f"no charge flow can supply a unit drawn from {node} in phase {phase}")
        capacitor_phase = {cap: {p: network.charge(solution, "cap", cap, p) for p in PHASES}
                           for cap in network.capacitors}
        return Injection(
            capacitor={cap: _clean(self._orientation[cap] * capacitor_phase[cap]["B"]) for cap in network.capacitors},
            input_charge=_clean(sum(network.charge(solution, "source", "VIN", p) for p in PHASES)),
            vss_charge=_clean(-sum(network.charge(solution, "source", "VSS", p) for p in PHASES)),
            switch_phase={name: {p: network.charge(solution, "switch", name, p) for p in PHASES}
                          for name in network.switches},
            capacitor_phase=capacitor_phase)

    def startup_energy(self, capacitance, vin):
        capacitance = _values("capacitance", self._network.capacitors, capacitance)
        vin = _positive("vin", vin)
        return sum(capacitance[cap] * (self.capacitor_voltage[cap] * vin) ** 2 / 2 for cap in capacitance)


def analyse(topology, ratio, capacitance=None):
    conducting = _check(topology, ratio)
    network = _Network(topology, ratio, conducting)
    equal = {cap: 1.0 for cap in network.capacitors}
    capacitance = _values("capacitance", network.capacitors, capacitance, equal)

    solution = network.solve(1.0, {}, capacitance,
                             "no charge flow reaches VOUT (it or a node on the way is cut off in every phase)")
    capacitor_phase = {cap: {phase: network.charge(solution, "cap", cap, phase) for phase in PHASES}
                       for cap in network.capacitors}
    switch_phase = {name: {phase: network.charge(solution, "switch", name, phase) for phase in PHASES}
                    for name in network.switches}

    # Each capacitor is counted along its own flow, so a_k is never negative.
    # Phase B charge into the top plate is positive for a Dickson capacitor
    # fed from the chain and negative for a stacked one.
    orientation = {cap: -1.0 if capacitor_phase[cap]["B"] < 0 else 1.0 for cap in network.capacitors}

    unit, capacitor_voltage = _unit_voltages(topology, ratio, conducting)
    flow = ChargeFlow(
        ratio=ratio,
        conversion=unit["A"]["VOUT"],
        capacitor={cap: _clean(orientation[cap] * capacitor_phase[cap]["B"]) for cap in network.capacitors},
        switch={name: _clean(sum(abs(q) for q in phases.values())) for name, phases in switch_phase.items()},
        switch_phase=switch_phase,
        input_charge=_clean(sum(network.charge(solution, "source", "VIN", phase) for phase in PHASES)),
        conducting=conducting,
        capacitor_phase=capacitor_phase,
        capacitor_voltage=capacitor_voltage,
        capacitance=capacitance,
        _network=network,
        _unit=unit,
        _orientation=orientation,
        _ends={switch["name"]: (switch["a"], switch["b"]) for switch in topology["switches"]})
    return flow
