"""Predicted figures of the pump for many candidate sizings at once.

Every figure is an array over (candidate, corner). The conduction loss comes
from the charge multipliers, the plate and leakage charges from the injection
responses of the same analysis, and the control charge from the device tables
and the extracted control logic's wiring (the control table).
"""

import math
from dataclasses import dataclass

import numpy as np

from . import chargeflow
from .control import load_table
from .design import DesignError

PHASES = ("A", "B")
SOURCES = ("VIN", "VOUT", "VSS")
VOUT_ITERATIONS = 8
VOUT_TOLERANCE = 1e-5          # volts between the last two iterations
DISABLED_STEPS = 12            # regula falsi steps for each node
DISABLED_RESIDUAL = 0.02       # net current left on a node, as a share of the leakage through it
DISABLED_FLOOR_A = 1e-15
OTHER_PHASE = {"A": "B", "B": "A"}


class ModelError(DesignError):
    """Device data or a topology that the loss model can't use."""


# DEVICE TABLE LOOKUP

def _bracket(grid, x):
    index = np.clip(np.searchsorted(grid, x, side="right") - 1, 0, len(grid) - 2)
    fraction = np.clip((x - grid[index]) / (grid[index + 1] - grid[index]), 0.0, 1.0)
    return index, fraction


class KindTable:
    """One device kind's tables as arrays over (size, corner, ...)."""

    def __init__(self, kind, entry, keys, bias):
        self.kind = kind
        self.polarity = entry["polarity"]
        self.sizes = [(size["w_um"], size["l_um"]) for size in entry["sizes"]]
        self.index = {size: number for number, size in enumerate(self.sizes)}
        self.dropped = {(d["w_um"], d["l_um"]) for d in entry["dropped"]}

        def stack(field):
            try:
                return np.array([[size["corners"][key][field] for key in keys] for size in entry["sizes"]], float)
            except KeyError as error:
                raise ModelError(f"device table: {kind} has no data for {error.args[0]}") from None

        self.log_ron = np.log10(np.clip(stack("ron_ohm"), 1e-3, 1e15))
        high, low = stack("off_high_a"), stack("off_low_a")
        self.corner_count = high.shape[1]
        # channel and body current side by side, flat over (size, corner, vsb, vds), for fast gathers
        self.off_pair = np.stack([(high + low) / 2, high - low], axis=-1).reshape(-1, 2)
        self.gate_q = stack("gate_charge_c")
        self.junction_q = stack("junction_charge_c")
        self.ron_vgs = np.array(bias["ron_vgs"], float)
        self.ron_vsb = np.array(bias["ron_vsb"], float)
        self.off_vsb = np.array(bias["off_vsb"], float)
        self.off_vds = np.array(bias["off_vds"], float)
        self.gate_v = np.array([0.0] + list(bias["gate_v"]), float)
        self.junction_v = np.array([0.0] + list(bias["junction_v"]), float)
        self.gate_q = np.concatenate([np.zeros(self.gate_q.shape[:2] + (1,)), self.gate_q], axis=2)
        self.junction_q = np.concatenate([np.zeros(self.junction_q.shape[:2] + (1,)), self.junction_q], axis=2)

    def ron(self, size, corner, vgs, vsb):
        """Ohms of one finger; size is (S,), corner (C,), voltages broadcast to (S, C)."""
        s, c = size[:, None], corner[None, :]
        vgs, vsb = np.broadcast_arrays(vgs, vsb, np.empty((len(size), len(corner))))[:2]
        i, fi = _bracket(self.ron_vsb, vsb)
        j, fj = _bracket(self.ron_vgs, vgs)
        t = self.log_ron
        value = (t[s, c, i, j] * (1 - fi) * (1 - fj) + t[s, c, i + 1, j] * fi * (1 - fj)
                 + t[s, c, i, j + 1] * (1 - fi) * fj + t[s, c, i + 1, j + 1] * fi * fj)
        return 10.0 ** value

    def off(self, size, corner, vsb, vds):
        """Currents into the high terminal and out of the low one of one off finger (gate at the body).

        The channel current (their mean) falls exponentially with vsb, so rows
        are joined geometrically; the body current (their difference) is
        joined linearly. Interpolating the two terminals apart would let a
        small error in the channel current show up as a false body current.
        """
        vsb, vds = np.broadcast_arrays(vsb, vds, np.empty((len(size), len(corner))))[:2]
        i, fi = _bracket(self.off_vsb, vsb)
        j, fj = _bracket(self.off_vds, np.maximum(vds, 0.0))
        rows, columns = len(self.off_vsb), len(self.off_vds)
        base = (size[:, None] * self.corner_count + corner[None, :]) * rows
        flat = self.off_pair

        def along_vds(row):
            first = (base + row) * columns + j
            return flat[first] * (1 - fj)[..., None] + flat[first + 1] * fj[..., None]

        lower, upper = along_vds(i), along_vds(i + 1)
        positive = (lower[..., 0] > 0) & (upper[..., 0] > 0)
        geometric = np.exp(np.log(np.where(positive, lower[..., 0], 1.0)) * (1 - fi)
                           + np.log(np.where(positive, upper[..., 0], 1.0)) * fi)
        channel = np.where(positive, geometric, lower[..., 0] * (1 - fi) + upper[..., 0] * fi)
        body = lower[..., 1] * (1 - fi) + upper[..., 1] * fi
        return channel + body / 2, channel - body / 2

    def gate_charge(self, size, corner, volts):
        return self._charge(self.gate_q, self.gate_v, size, corner, volts)

    def junction_charge(self, size, corner, volts):
        return self._charge(self.junction_q, self.junction_v, size, corner, volts)

    def _charge(self, table, grid, size, corner, volts):
        s, c = size[:, None], corner[None, :]
        volts = np.broadcast_arrays(volts, np.empty((len(size), len(corner))))[0]
        # beyond the last bias point the charge grows at the last slope
        i = np.clip(np.searchsorted(grid, volts, side="right") - 1, 0, len(grid) - 2)
        fraction = (volts - grid[i]) / (grid[i + 1] - grid[i])
        return table[s, c, i] * (1 - fraction) + table[s, c, i + 1] * fraction


@dataclass(frozen=True)
class Mim:
    area_f_per_um2: float
    dw_um: float

    def capacitance(self, w_um, l_um):
        return self.area_f_per_um2 * (w_um + self.dw_um) * (l_um + self.dw_um)


class Devices:
    """The device table at the sizing corners."""

    def __init__(self, table, corners):
        self.corners = tuple(corners)
        keys = []
        for corner in self.corners:
            key = f"{corner.process}_{corner.temp:g}"
            if corner.process not in table["processes"] or corner.temp not in table["temps"]:
                raise ModelError(f"the device table holds no data for corner {corner.name} ({key})")
            keys.append(key)
        self.kinds = {kind: KindTable(kind, entry, keys, table["bias"]) for kind, entry in table["devices"].items()}
        mim = table["mim"]["cap_mim_m3_1"]
        try:
            self.mim = [Mim(mim[corner.cap]["area_f_per_um2"], mim[corner.cap]["dw_um"]) for corner in self.corners]
        except KeyError as error:
            raise ModelError(f"the device table has no MIM data for cap {error.args[0]}") from None
        plates = table["plates"]
        self.bottom_ratio = plates["bottom_ratio"]
        self.top_ratio = plates["top_ratio"]
        self.parallel_ratio = plates["parallel_ratio"]
        self.plate_unit = (plates["w_um"], plates["l_um"])

    def kind(self, kind):
        if kind not in self.kinds:
            raise ModelError(f"the device table has no {kind}")
        return self.kinds[kind]

    def unit_mim(self, w_um, l_um):
        """(C,) farads of one unit's MIM at each corner; the plate ratios are shares of this."""
        if (w_um, l_um) != tuple(self.plate_unit):
            raise ModelError(f"plate ratios were extracted from a {self.plate_unit[0]} x {self.plate_unit[1]} um unit, "
                             f"not {w_um} x {l_um} um")
        return np.array([m.capacitance(w_um, l_um) for m in self.mim])

    def mim_capacitance(self, side_um):
        """(S, C) farads of square boost capacitors of the given sides (S,)."""
        side = np.asarray(side_um, float)[:, None]
        return np.stack([m.area_f_per_um2 * (side[:, 0] + m.dw_um) ** 2 for m in self.mim], axis=1)


def _root(function, low, high, steps):
    """Root of a rising function inside [low, high], by the Illinois form of regula falsi.

    Where the function keeps one sign over the whole bracket, the end nearer
    its root is returned.
    """
    f_low, f_high = function(low), function(high)
    root = np.where(f_low >= 0, low, high)
    open_ = (f_low < 0) & (f_high > 0)
    a, b, fa, fb = low.copy(), high.copy(), f_low.copy(), f_high.copy()
    kept = np.zeros(low.shape, int)             # +1 where b was kept last time, -1 where a was
    for _ in range(steps):
        span = fb - fa
        trial = np.where(span != 0, (a * fb - b * fa) / np.where(span != 0, span, 1.0), 0.5 * (a + b))
        trial = np.clip(trial, np.minimum(a, b), np.maximum(a, b))
        f_trial = function(np.where(open_, trial, root))
        above = f_trial > 0
        # the end that stays twice has its value halved, so the secant can't stall on it
        fa = np.where(above & (kept == -1), fa / 2, fa)
        fb = np.where(~above & (kept == 1), fb / 2, fb)
        b, fb = np.where(above, trial, b), np.where(above, f_trial, fb)
        a, fa = np.where(above, a, trial), np.where(above, fa, f_trial)
        kept = np.where(above, -1, 1)
    secant = np.where(fb != fa, (a * fb - b * fa) / np.where(fb != fa, fb - fa, 1.0), 0.5 * (a + b))
    return np.where(open_, np.clip(secant, np.minimum(a, b), np.maximum(a, b)), root)


# CANDIDATES

@dataclass
class Candidates:
    """Sizings as arrays over S candidates; switch and capacitor order is the topology's."""
    units: np.ndarray          # (S, K) unit capacitors per flying capacitor
    clock_hz: np.ndarray       # (S,)
    size: np.ndarray           # (S, W) size index into the kind's table
    fingers: np.ndarray        # (S, W)
    boost_side_um: np.ndarray  # (S, W) side of the boost capacitor; 0 where the switch has none
    driver_stages: np.ndarray  # (S, W) sum of the driver's stage sizes in unit inverters
    stage_count: np.ndarray = None   # (S, W) stages of each driver; one each where not given
    reach_um: np.ndarray = None      # (S, W) gate riser to the switch strip's right edge; as drawn where not given

    FIELDS = ("units", "clock_hz", "size", "fingers", "boost_side_um", "driver_stages", "stage_count", "reach_um")

    @property
    def count(self):
        return len(self.clock_hz)

    def take(self, index):
        return Candidates(*(None if getattr(self, name) is None else getattr(self, name)[index]
                            for name in self.FIELDS))


# THE MODEL

class Model:
    def __init__(self, spec, topology, devices, plates=True):
        self.spec = spec
        self.devices = devices
        self.corner_index = np.arange(len(devices.corners))
        self.capacitors = [cap["name"] for cap in topology["capacitors"]]
        self.cap_nodes = [(cap["top"], cap["bottom"]) for cap in topology["capacitors"]]
        self.switches = topology["switches"]
        self.ratios = list(topology["ratios"])
        self.flows = {ratio: chargeflow.analyse(topology, ratio) for ratio in self.ratios}
        self.floating = [node for node in topology["nodes"] if node not in SOURCES]
        self.tables = [devices.kind(switch["kind"]) for switch in self.switches]
        self.unit_mim = devices.unit_mim(spec.unit_w_um, spec.unit_l_um)
        self.control = load_table(spec.control_table_path, topology)
        # the array's plate wiring as drawn, per capacitor; a schematic has none
        drawn = self.control["plates"]
        self.plate_bottom, self.plate_top, self.plate_parallel = (
            np.array([drawn[cap][key] if plates else 0.0 for cap in self.capacitors])
            for key in ("bottom_ratio", "top_ratio", "parallel_ratio"))
        self.unit_c = self.unit_mim[:, None] * (1 + self.plate_parallel[None, :])     # (C, K), the plates' coupling in parallel
        plate_nodes = {node for cap in topology["capacitors"] for node in (cap["top"], cap["bottom"])}
        self.node_couplings = []
        for first, second, farads in self.control["node_couplings"]:
            if first.upper() not in plate_nodes or second.upper() not in plate_nodes:
                raise ModelError(f"the control table couples {first} and {second}, which are no capacitor's plates")
            self.node_couplings.append((first.upper(), second.upper(), farads if plates else 0.0))
        self.driver_n = devices.kind(spec.driver["nfet"]["kind"])
        self.driver_p = devices.kind(spec.driver["pfet"]["kind"])
        self.driver_size = (self._unit_size(self.driver_n, spec.driver["nfet"]),
                            self._unit_size(self.driver_p, spec.driver["pfet"]))
        gates = self.control["gates"]
        self.drawn_fingers = np.array([gates[s["name"]]["fingers"] for s in self.switches], float)
        self.drawn_reach = np.array([gates[s["name"]]["reach_um"] for s in self.switches], float)
        self.drawn_gate_wire = np.array([gates[s["name"]]["wire_f"] for s in self.switches], float)
        self.plain = np.array([s["drive"] != "boost" for s in self.switches])
        # output charge that each phase delivers, per ratio
        self.output_share = {ratio: {phase: sum(abs(flow.switch_phase[s["name"]][phase]) for s in self.switches
                                                if "VOUT" in (s["a"], s["b"])) for phase in PHASES}
                             for ratio, flow in self.flows.items()}

        # injection responses, per ratio: (phase, node) -> (cap charges (K,), input charge)
        self.responses = {}
        for ratio, flow in self.flows.items():
            table = {}
            for phase in PHASES:
                for node in self.floating + ["VOUT"]:
                    response = flow.injection(phase, node)
                    table[(phase, node)] = (np.array([response.capacitor[c] for c in self.capacitors]),
                                            response.input_charge)
                table[(phase, "VIN")] = (np.zeros(len(self.capacitors)), 1.0)
                table[(phase, "VSS")] = (np.zeros(len(self.capacitors)), 0.0)
            self.responses[ratio] = table

    @staticmethod
    def _unit_size(table, unit):
        key = (unit["w_um"], unit["l_um"])
        if key not in table.index:
            raise ModelError(f"the driver's {table.kind} of {key[0]} x {key[1]} um is not in the device table")
        return table.index[key]

    # per-candidate capacitances

    def flying(self, cand):
        """(S, C, K) farads of each flying capacitor."""
        return cand.units[:, None, :] * self.unit_c[None, :, :]

    def _unit_inverter(self, volts):
        """(C,) input and output capacitance of the driver's unit inverter at a swing."""
        corner = self.corner_index
        n, p = self.driver_size
        one_n, one_p = np.array([n]), np.array([p])
        cin = (self.driver_n.gate_charge(one_n, corner, volts) + self.driver_p.gate_charge(one_p, corner, volts)) / volts
        cout = (self.driver_n.junction_charge(one_n, corner, volts)
                + self.driver_p.junction_charge(one_p, corner, volts)) / volts
        leak_n = self.driver_n.off(one_n, corner, 0.0, volts)[0]
        leak_p = self.driver_p.off(one_p, corner, 0.0, volts)[0]
        return cin, cout, 0.5 * (leak_n + leak_p)

    def _unit_charges(self, volts):
        """(n gate, p gate, n junction, p junction) charge of the driver's unit devices at a swing, each (C,) or (S, C)."""
        corner = self.corner_index
        n, p = np.array([self.driver_size[0]]), np.array([self.driver_size[1]])
        return (self.driver_n.gate_charge(n, corner, volts), self.driver_p.gate_charge(p, corner, volts),
                self.driver_n.junction_charge(n, corner, volts), self.driver_p.junction_charge(p, corner, volts))

    def _loads(self, entry, volts, unit=None):
        """Charge that the wiring and unit-device loads of a control table entry take at a swing."""
        n_gate, p_gate, n_junction, p_junction = unit if unit is not None else self._unit_charges(volts)
        return (entry["wire_f"] * volts + entry["n_gate"] * n_gate + entry["p_gate"] * p_gate
                + entry["n_junction"] * n_junction + entry["p_junction"] * p_junction)

    def gate_wiring(self, cand):
        """(S, W) farads of each gate's wire, as drawn and moved with the switch's fingers and riser."""
        fingers = cand.fingers - self.drawn_fingers[None, :]
        reach = 0.0 if cand.reach_um is None else cand.reach_um - self.drawn_reach[None, :]
        return (self.drawn_gate_wire[None, :] + self.control["gate_wire_per_finger_f"] * fingers
                + self.control["gate_wire_per_um_f"] * reach)

    def boost_load(self, cand, index, volts):
        """(S, C) farads that a boost capacitor shares its charge with, beyond the switch's gate."""
        entry = self.control["boost"][self.switches[index]["name"]]
        devices = self._loads(dict(entry, wire_f=entry["top_wire_f"]), volts) / volts
        return self.gate_wiring(cand)[:, index][:, None] + devices

    def gate_capacitance(self, cand, index, volts):
        """(S, C) gate charge over swing of a switch's whole array."""
        table = self.tables[index]
        charge = table.gate_charge(cand.size[:, index], self.corner_index, volts)
        return charge * cand.fingers[:, index][:, None] / volts

    def driver_stages(self, cand, volts=1.2):
        """Stage sizes of each switch's driver, tapered by the fan-out from one unit inverter.

        Sized at the first corner (the typical one in the locked list) and a
        1.2 V swing, so a sizing has one set of drivers.
        """
        fanout = self.spec.driver["fanout"]
        cin = self._unit_inverter(volts)[0][0, 0]
        wiring = self.gate_wiring(cand)
        stages = []
        for index in range(len(self.switches)):
            load = self.gate_capacitance(cand, index, volts)[:, 0] + wiring[:, index]
            count = np.maximum(1, np.ceil(np.log(np.maximum(load / cin, 1.0)) / math.log(fanout) - 1e-9)).astype(int)
            step = (load / cin) ** (1.0 / count)
            sizes = [[max(1, int(round(step[s] ** k))) for k in range(count[s])] for s in range(len(load))]
            stages.append(sizes)
        return stages

    # node voltages with the rail in place

    @staticmethod
    def _nodes(flow, vin, rail):
        ideal = flow.node_voltages(vin)
        return {phase: {node: (rail if node == "VOUT" else value) for node, value in ideal[phase].items()}
                for phase in PHASES}

    def _boost_share(self, cand, index, rail):
        """(S, C) share k of the boost: Cb / (Cb + Cgate)."""
        boost = self.devices.mim_capacitance(cand.boost_side_um[:, index])
        volts = np.maximum(rail, 0.3)
        gate = self.gate_capacitance(cand, index, volts) + self.boost_load(cand, index, volts)
        return boost / (boost + gate)

    # one operating point

    def operate(self, cand, ratio, vin, rail, clock):
        """Every charge and current of the running pump at a rail voltage.

        rail is (S, C) or a scalar; clock is (S,). Returns a dict of (S, C) arrays.
        """
        flow = self.flows[ratio]
        responses = self.responses[ratio]
        corner = self.corner_index
        shape = (cand.count, len(corner))
        rail = np.broadcast_to(np.asarray(rail, float), shape)
        clock = np.asarray(clock, float)[:, None]
        period = 1.0 / clock
        nodes = self._nodes(flow, vin, rail)
        caps = self.flying(cand)
        duty = np.maximum(0.5 - self.spec.dead_time_s * clock, 0.05)

        # slow-switching impedance
        multipliers = np.array([flow.capacitor[c] for c in self.capacitors])
        rssl = np.sum(multipliers[None, None, :] ** 2 / caps, axis=2) / clock

        rfsl = np.zeros(shape)
        rfsl_phase = {phase: np.zeros(shape) for phase in PHASES}
        min_drive = np.full(shape, np.inf)       # least nfet gate-source voltage of a switch that carries charge
        injected = {}                            # (phase, node) -> (S, C) charge drawn out per period, by source
        plate_charge = {}
        q_gate = np.zeros(shape)                 # control charge from VOUT per period
        q_boost_vin = np.zeros(shape)            # boost charge drawn from VIN per period

        def inject(store, phase, node, charge):
            key = (phase, node)
            store[key] = store.get(key, 0.0) + charge

        swing = np.maximum(rail, 0.3)
        _, _, leak_unit = self._unit_inverter(swing)
        unit = self._unit_charges(swing)
        wiring = self.gate_wiring(cand)
        stage_count = np.ones_like(cand.driver_stages) if cand.stage_count is None else cand.stage_count
        for index, switch in enumerate(self.switches):
            table = self.tables[index]
            size = cand.size[:, index]
            fingers = cand.fingers[:, index][:, None]
            on = flow.conducting[switch["name"]]
            drive = switch["drive"]
            share = self._boost_share(cand, index, rail) if drive == "boost" else None

            # conduction in each phase that carries charge
            for phase in on:
                charge = abs(flow.switch_phase[switch["name"]][phase])
                va, vb = nodes[phase][switch["a"]], nodes[phase][switch["b"]]
                if table.polarity == "n":
                    source = np.minimum(va, vb)
                    # the boost capacitor closes the gate by sharing its charge with it, so a
                    # boosted gate sits at k (rail + source) and a parked one near k rail
                    if drive == "boost" and on != {"A", "B"}:
                        vgs = share * rail - source * (1 - share)
                    elif drive == "boost":
                        vgs = share * rail - source
                    else:
                        vgs = rail - source
                    vsb = source
                else:
                    source = np.maximum(va, vb)
                    vgs = source
                    vsb = rail - source
                if charge > 1e-12:
                    resistance = table.ron(size, corner, vgs, np.maximum(vsb, 0.0)) / fingers
                    rfsl = rfsl + resistance * charge ** 2 / duty
                    rfsl_phase[phase] = rfsl_phase[phase] + resistance * charge ** 2 / duty
                    if table.polarity == "n":
                        min_drive = np.minimum(min_drive, vgs)

            # leakage in each phase that it is off
            for phase in set(PHASES) - on:
                va, vb = nodes[phase][switch["a"]], nodes[phase][switch["b"]]
                high_is_a = np.broadcast_to(np.asarray(va) >= np.asarray(vb), shape)
                high = np.where(high_is_a, va, vb)
                low = np.where(high_is_a, vb, va)
                if table.polarity == "n":
                    vsb = low
                else:
                    vsb = rail - high
                into_high, out_of_low = table.off(size, corner, np.maximum(vsb, 0.0), high - low)
                into_high = into_high * fingers * period / 2
                out_of_low = out_of_low * fingers * period / 2
                for node_high, node_low, mask in ((switch["a"], switch["b"], high_is_a),
                                                  (switch["b"], switch["a"], ~high_is_a)):
                    inject(injected, phase, node_high, np.where(mask, into_high, 0.0))
                    inject(injected, phase, node_low, -np.where(mask, out_of_low, 0.0))
                if table.polarity == "p":
                    # the well at VOUT feeds the junctions
                    inject(injected, phase, "VOUT", out_of_low - into_high)

            # gate drive, gate wiring and driver chain of a switch that toggles; the first stage's
            # input belongs to the decoder's net and is in the control table's logic entry
            if on in ({"A"}, {"B"}):
                gate = table.gate_charge(size, corner, rail) * fingers
                q_gate = q_gate + gate
                if drive == "boost":
                    boost_c = self.devices.mim_capacitance(cand.boost_side_um[:, index])
                    load = self.boost_load(cand, index, swing)
                    q_gate = q_gate + load * rail
                    lift = share * (gate / swing + load) * vin
                    q_gate = q_gate + lift + self.devices.top_ratio * boost_c * share * vin
                    q_boost_vin = q_boost_vin + lift + self.devices.bottom_ratio * boost_c * vin
                else:
                    sizes = cand.driver_stages[:, index][:, None]
                    inner = stage_count[:, index][:, None] - 1
                    q_gate = (q_gate + wiring[:, index][:, None] * rail + np.maximum(sizes - 1, 0) * (unit[0] + unit[1])
                              + sizes * (unit[2] + unit[3]) + inner * self.control["stage_wire_f"] * rail)

        # plates and switch junctions on every floating node
        for k, (top, bottom) in enumerate(self.cap_nodes):
            for node, ratio_of_c in ((top, self.plate_top[k]), (bottom, self.plate_bottom[k])):
                if node in SOURCES:
                    continue
                swing = nodes["B"][node] - nodes["A"][node]
                charge = ratio_of_c * cand.units[:, None, k] * self.unit_mim[None, :] * swing
                inject(plate_charge, "B", node, charge)
                inject(plate_charge, "A", node, -charge)
        for first, second, farads in self.node_couplings:
            swing = (nodes["B"][first] - nodes["A"][first]) - (nodes["B"][second] - nodes["A"][second])
            for node, sign in ((first, 1.0), (second, -1.0)):
                if node not in SOURCES:
                    inject(plate_charge, "B", node, sign * farads * swing)
                    inject(plate_charge, "A", node, -sign * farads * swing)
        for index, switch in enumerate(self.switches):
            table = self.tables[index]
            regions = (cand.fingers[:, index][:, None] + 1) / 2
            for node in (switch["a"], switch["b"]):
                if node in SOURCES:
                    continue
                volts = {phase: nodes[phase][node] if table.polarity == "n" else rail - nodes[phase][node]
                         for phase in PHASES}
                qa = table.junction_charge(cand.size[:, index], corner, np.maximum(volts["A"], 0.0))
                qb = table.junction_charge(cand.size[:, index], corner, np.maximum(volts["B"], 0.0))
                charge = (qb - qa) * regions * (1 if table.polarity == "n" else -1)
                inject(plate_charge, "B", node, charge)
                inject(plate_charge, "A", node, -charge)

        def respond(store):
            cap_charge = np.zeros(shape + (len(self.capacitors),))
            input_charge = np.zeros(shape)
            for key, charge in store.items():
                vector, qin = responses[key]
                cap_charge = cap_charge + np.asarray(charge)[..., None] * vector
                input_charge = input_charge + charge * qin
            drop = np.sum(multipliers * cap_charge / caps, axis=2)
            return drop, input_charge

        plate_drop, plate_in = respond(plate_charge)
        leak_drop, leak_in = respond(injected)

        # control logic and the boost cells' own nets, from VOUT; the capacitors' bottoms from the far terminals
        entry = self.control["ratios"][str(ratio)]
        q_logic = self._loads(entry["logic"], rail, unit) + self._loads(entry["boost_inner"], rail, unit)
        q_boost_vin = q_boost_vin + entry["boost_bottom_wire_f"] * vin
        stages_total = np.sum(np.where(self.plain[None, :], cand.driver_stages, 0.0), axis=1)[:, None]
        logic_leak = (self.control["cells"] + stages_total) * leak_unit
        clock_power = self._loads(self.control["clock_input"], rail, unit) * rail * clock

        control_current = (q_gate + q_logic) * clock + logic_leak
        return {
            "rssl": rssl, "rfsl": rfsl, "rout": np.sqrt(rssl ** 2 + rfsl ** 2), "rfsl_phase": rfsl_phase,
            "duty": duty,
            "plate_drop": plate_drop, "plate_in": plate_in * clock,
            "leak_drop": leak_drop, "leak_in": leak_in * clock,
            "boost_in": q_boost_vin * clock,
            "control": control_current, "control_gates": q_gate * clock, "control_logic": q_logic * clock,
            "control_leak": logic_leak, "clock_power": clock_power,
            "min_drive": min_drive, "conversion": flow.conversion,
        }

    # load point: rail found from the load

    def load_point(self, cand, ratio, vin, iload, clock):
        conversion = self.flows[ratio].conversion
        shape = (cand.count, len(self.corner_index))
        rail = np.full(shape, conversion * vin - 0.1)
        change = np.inf
        for _ in range(VOUT_ITERATIONS):
            point = self.operate(cand, ratio, vin, rail, clock)
            total = iload + point["control"]
            target = conversion * vin - point["rout"] * total - point["plate_drop"] - point["leak_drop"]
            target = np.maximum(target, 0.05)
            change = np.max(np.abs(target - rail)) if target.size else 0.0
            rail = target
            if change < VOUT_TOLERANCE:
                break
        point = self.operate(cand, ratio, vin, rail, clock)
        total = iload + point["control"]
        pin = vin * (self.flows[ratio].input_charge * total + point["plate_in"] + point["leak_in"] + point["boost_in"])
        ripple = self.storage_ripple(ratio, point, total, np.asarray(clock, float)[:, None])
        pout = (rail - ripple) * iload
        point.update({
            "vout": rail - ripple, "rail": rail, "ripple": ripple, "converged": np.abs(conversion * vin - point["rout"] * total - point["plate_drop"]
                                              - point["leak_drop"] - rail) < 1e-3,
            "pin": pin, "pout": pout, "efficiency": pout / (pin + point["clock_power"]),
            "conduction_w": point["rout"] * total ** 2,
            "plate_w": vin * point["plate_in"] + point["plate_drop"] * total,
            "leakage_w": vin * point["leak_in"] + point["leak_drop"] * total,
            "control_w": rail * point["control"] + vin * point["boost_in"],
        })
        return point

    def storage_ripple(self, ratio, point, total, clock):
        """(S, C) volts by which the output's mean lies under its level at the end of the delivering phase.

        The load bench holds VOUT on its storage capacitor alone while the stack
        is away, so the output falls through that phase and is lifted again
        through the output path's resistance when the stack returns. The mean
        comes from the periodic solution of the two capacitors (the stack's
        equivalent Cs and the storage Co) joined through that resistance.
        Where both phases deliver output charge no phase leaves Co alone, and
        no ripple is counted.
        """
        delivering = [phase for phase in PHASES if self.output_share[ratio][phase] > 1e-9]
        if len(delivering) != 1:
            return np.zeros_like(total)
        phase = delivering[0]
        storage = self.spec.storage_f
        period = 1.0 / clock
        stack = 1.0 / (point["rssl"] * clock)
        resistance = np.maximum(point["rfsl_phase"][phase] * point["duty"], 1.0)
        on = point["duty"] * period
        off = period - on
        tau = resistance * stack * storage / (stack + storage)
        decay = np.exp(-on / tau)
        settled = total * resistance * stack / (stack + storage)        # stack above output, late in the phase

        # start of the delivering phase, relative to the stack's own level
        start = -settled - (total * on + (stack + storage) * total * off / storage) / (stack * (1 - decay))
        step = -start                                                   # stack less output at that start
        end = (storage * start - total * on - stack * (settled + (step - settled) * decay)) / (stack + storage)
        mean_on = (storage * start - total * on / 2
                   - stack * (settled + (step - settled) * tau * (1 - decay) / on)) / (stack + storage)
        mean_off = end - total * off / (2 * storage)
        mean = (mean_on * on + mean_off * off) / period
        return end - mean

    # design point: rail held

    def held_point(self, cand, ratio, vin, rail, clock):
        conversion = self.flows[ratio].conversion
        point = self.operate(cand, ratio, vin, rail, clock)
        headroom = conversion * vin - point["plate_drop"] - point["leak_drop"] - rail
        point["gross"] = headroom / point["rout"]
        point["ideal"] = headroom / point["rssl"]
        point["net"] = point["gross"] - point["control"]
        return point

    # pumping back from a held rail

    def pump_back(self, cand, ratio, vin, rail):
        """(S, C) volts below VSS on the worst bottom plate in phase A while a ratio pumps back.

        With the rail above ratio x VIN, phase B charges every stacked capacitor above VIN,
        each by the excess over its capacitance in proportion to its charge. In phase A the
        excess flows back to VIN through the capacitor's top switch and up from VSS through
        its bottom switch, so the bottom plate falls by the bottom switch's share of it.
        """
        flow = self.flows[ratio]
        corner = self.corner_index
        weights = np.array([abs(flow.capacitor[cap]) for cap in self.capacitors])
        share = np.where(weights[None, None, :] > 0, weights[None, None, :] / self.flying(cand), 0.0)
        total = share.sum(axis=2, keepdims=True)
        excess = max(rail - ratio * vin, 0.0) * share / np.where(total > 0, total, 1.0)
        worst = np.zeros((cand.count, len(corner)))
        for k, (top, bottom) in enumerate(self.cap_nodes):
            if weights[k] == 0:
                continue
            resistance = {}
            for index, switch in enumerate(self.switches):
                if flow.conducting[switch["name"]] != {"A"}:
                    continue
                ends = {switch["a"], switch["b"]}
                side = "top" if ends == {top, "VIN"} else "bottom" if ends == {bottom, "VSS"} else None
                if side is None:
                    continue
                table = self.tables[index]
                if side == "bottom":
                    vgs, vsb = rail, 0.0
                elif switch["drive"] == "boost":
                    # the boost lifts the gate with the far terminal, excess and all
                    held = self._boost_share(cand, index, rail)
                    vgs, vsb = held * (rail + vin + excess[:, :, k]) - vin, vin
                else:
                    vgs, vsb = rail - vin, vin
                fingers = cand.fingers[:, index][:, None]
                resistance[side] = table.ron(cand.size[:, index], corner, vgs, vsb) / fingers
            if set(resistance) != {"top", "bottom"}:
                raise ModelError(f"capacitor {self.capacitors[k]} has no top and bottom switch in phase A "
                                 f"at ratio {ratio}")
            dip = excess[:, :, k] * resistance["bottom"] / (resistance["bottom"] + resistance["top"])
            worst = np.maximum(worst, dip)
        return worst

    # disabled state

    def disabled(self, cand, vins, rail, steps=DISABLED_STEPS):
        """(S, C, V) current drawn from the rail with every switch off and the flying nodes floating.

        Each floating node settles where the leakage into it matches the
        leakage out. A node's net outflow rises with its own voltage, so a
        lone node is found inside its bracket by regula falsi. Two nodes
        joined by a switch move together: the outer one is searched with the
        inner one settled at each trial, because node-by-node sweeps crawl
        when the joining switch leaks more than the others. Returns the
        current, the node voltages and a (S, C, V) mask of the solves whose
        residual is within bounds.
        """
        vins = np.atleast_1d(np.asarray(vins, float))
        count, corners = cand.count, len(self.corner_index)
        corner = np.tile(self.corner_index, len(vins))           # columns run corner-fastest, one block per VIN
        shape = (count, len(corner))
        potential = {"VIN": np.broadcast_to(np.repeat(vins, corners)[None, :], shape),
                     "VSS": np.zeros(shape), "VOUT": np.full(shape, float(rail))}
        nodes = self.floating
        for node in nodes:
            potential[node] = np.full(shape, float(rail) / 2)
        attached = {node: [i for i, sw in enumerate(self.switches) if node in (sw["a"], sw["b"])] for node in nodes}

        def device(index):
            """Current into the device at a, out of it at b, and into its body."""
            switch, table = self.switches[index], self.tables[index]
            va, vb = potential[switch["a"]], potential[switch["b"]]
            high_is_a = va >= vb
            high, low = np.where(high_is_a, va, vb), np.where(high_is_a, vb, va)
            vsb = low if table.polarity == "n" else rail - high
            into_high, out_of_low = table.off(cand.size[:, index], corner, np.maximum(vsb, 0.0), high - low)
            fingers = cand.fingers[:, index][:, None]
            into_high, out_of_low = into_high * fingers, out_of_low * fingers
            return (np.where(high_is_a, into_high, -out_of_low), np.where(high_is_a, out_of_low, -into_high),
                    into_high - out_of_low)

        def net_out(node):
            total, flowing = np.zeros(shape), np.zeros(shape)
            for index in attached[node]:
                into_a, out_of_b, _ = device(index)
                current = into_a if self.switches[index]["a"] == node else -out_of_b
                total, flowing = total + current, flowing + np.abs(current)
            return total, flowing

        def settle(node, inner=None):
            """Place node where its net outflow is zero, with inner settled at every trial."""
            def outflow(volts):
                potential[node] = volts
                if inner:
                    settle(inner)
                return net_out(node)[0]

            potential[node] = _root(outflow, np.zeros(shape), np.full(shape, float(rail)), steps)
            if inner:
                settle(inner)

        # groups of floating nodes joined by switches
        partners = {node: set() for node in nodes}
        for switch in self.switches:
            if switch["a"] in partners and switch["b"] in partners:
                partners[switch["a"]].add(switch["b"])
                partners[switch["b"]].add(switch["a"])
        done = set()
        for node in nodes:
            if node in done:
                continue
            group = {node} | partners[node]
            if any(partners[member] - group for member in group):
                raise ModelError(f"the disabled-state solve handles at most two joined floating nodes, "
                                 f"and {node} joins more")
            done |= group
            inner = sorted(group - {node})
            settle(node, inner[0] if inner else None)

        drawn = np.zeros(shape)
        for index, switch in enumerate(self.switches):
            into_a, out_of_b, body = device(index)
            if switch["a"] == "VOUT":
                drawn = drawn + into_a
            if switch["b"] == "VOUT":
                drawn = drawn - out_of_b
            if self.tables[index].polarity == "p":
                drawn = drawn - body
        settled = np.ones(shape, bool)
        for node in nodes:
            net, flowing = net_out(node)
            settled &= np.abs(net) <= DISABLED_RESIDUAL * flowing + DISABLED_FLOOR_A
        _, _, leak_unit = self._unit_inverter(rail)
        stages_total = np.sum(np.where(self.plain[None, :], cand.driver_stages, 0.0), axis=1)[:, None]
        logic = (self.control["cells"] + stages_total) * np.tile(leak_unit, (1, len(vins)))

        def split(values):
            return values.reshape(count, len(vins), corners).transpose(0, 2, 1)

        return split(drawn + logic), {node: split(potential[node]) for node in nodes}, split(settled)


# DEVICE STRESS AT IDEAL NODE VOLTAGES

@dataclass(frozen=True)
class Stress:
    switch: str
    figure: str                # gate-source, gate-drain, drain-source, gate-body or junction
    volts: float
    limit: float
    ratio: int
    vin: float
    rail: float
    phase: str

    @property
    def holds(self):
        return self.volts <= self.limit + 1e-9


def ideal_stress(model):
    """The worst of each stress figure of each switch, over the operating range.

    Each allowed ratio runs at the least and greatest VIN, with the rail at
    the stage's ideal output and at the greatest rail voltage. Node voltages
    are the ideal ones, so edges and enable or ratio changes are left to the
    stress check on extracted runs. A boosted gate is taken at its source
    plus the rail, the share of a boost capacitor of infinite size.
    """
    spec = model.spec
    worst = {}

    def keep(switch, figure, volts, limit, ratio, vin, rail, phase):
        key = (switch, figure)
        if key not in worst or volts > worst[key].volts:
            worst[key] = Stress(switch, figure, float(volts), limit, ratio, vin, rail, phase)

    for ratio, flow in model.flows.items():
        if ratio not in spec.vin_max:
            continue
        for vin in (spec.vin_min, spec.vin_max[ratio]):
            for rail in sorted({min(flow.conversion * vin, spec.vout_max), spec.vout_max}):
                nodes = Model._nodes(flow, vin, rail)
                for switch in model.switches:
                    name, on = switch["name"], flow.conducting[switch["name"]]
                    n_type = switch["kind"].startswith("nfet")
                    for phase in PHASES:
                        va, vb = nodes[phase][switch["a"]], nodes[phase][switch["b"]]
                        high, low = max(va, vb), min(va, vb)
                        if phase in on:
                            if n_type:
                                boosted = switch["drive"] == "boost" and on != {"A", "B"}
                                gate = low + rail if boosted else rail
                                keep(name, "gate-source", gate - low, spec.oxide_v, ratio, vin, rail, phase)
                                keep(name, "gate-drain", gate - high, spec.oxide_v, ratio, vin, rail, phase)
                            else:
                                keep(name, "gate-source", high, spec.oxide_v, ratio, vin, rail, phase)
                                keep(name, "gate-drain", low, spec.oxide_v, ratio, vin, rail, phase)
                        else:
                            gate = 0.0 if n_type else rail
                            body = 0.0 if n_type else rail
                            keep(name, "drain-source", high - low, spec.oxide_v, ratio, vin, rail, phase)
                            keep(name, "gate-drain", max(abs(gate - high), abs(gate - low)), spec.oxide_v,
                                 ratio, vin, rail, phase)
                            keep(name, "gate-body", abs(gate - body), spec.oxide_v, ratio, vin, rail, phase)
                        for node_volts in (va, vb):
                            reverse = node_volts if n_type else rail - node_volts
                            keep(name, "junction", reverse, spec.junction_v, ratio, vin, rail, phase)
                        if switch["drive"] == "boost":
                            # the boost pfet's well rides on the boost capacitor's top plate
                            keep(name, "boost well", low + rail, spec.junction_v, ratio, vin, rail, phase)
    return sorted(worst.values(), key=lambda s: (s.switch, s.figure))
