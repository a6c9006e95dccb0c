"""Voltage stress on every device of the extracted pump, from ngspice runs of its own."""

import math
import re
import shutil
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import deadtime
from .bench_compare import SPICE_INIT
from .bench_parameters import BenchParameterError, load_clock
from .chargeflow import analyse
from .corners import KitError, locked_corners, model_lines
from .design import DesignError
from .logic import RATIO_CODES

STORAGE_F = 20e-12             # the load bench's CSTORE, which a test holds to the specification's

KIT_PREFIX = "sky130_fd_pr__"
RATED_KINDS = re.compile(r"^[np]fet_01v8(_lvt|_hvt)?$")     # the 1.8 V devices that ratings.oxide_v covers
SUBSTRATE = "VSS"
INSTANCE = "xdut"
PORTS = ("VIN", "VOUT", "VSS", "CLK", "EN", "RATIO[1]", "RATIO[0]")

# A channel counts as formed once the gate is this far past the terminal that turns the
# device on. It lies above the highest threshold of the pump's kinds at the locked corners
# (1.02 V for pfet_01v8_hvt at ss and 0 C, at 100 nA x W/L), so a device in weak or moderate
# inversion is still judged on its gate-body voltage.
CHANNEL_V = 1.1

MAX_STEP_S = 1e-9
EDGE_S = 1e-9                  # CLK, EN and RATIO edges of the held-rail runs
BENCH_EDGE_S = 2e-9            # as in the load bench
FIRST_EDGE_S = 2e-6            # first rising CLK edge of the held-rail runs, the start of phase A
ENABLE_LEAD_S = 0.5e-6         # EN rises this long before it
# Stress is judged from this time on. A run starts with uic, every node at 0 V but the sources,
# so the first ns are a start that no rail makes (delay nodes at 2.1 V, boost wells forward
# biased); the worst figure before it is printed only. EN is low until later in every run.
SETTLE_S = 1e-6
LOAD_PERIODS = 2
LIGHT_PERIODS = 2
ENABLE_PERIODS = 2
RATIO_PERIODS = 3
LEAK_PERIODS = 1
HELD_CORNERS = ("tt_27", "ss_0", "ff_60")
PRINTED_CORNERS = ("tt_27",)
KINDS = ("load", "light", "enable", "ratio", "leak")

# The light-load runs hold their steps to MAX_STEP_S only near the edges, with a breakpoint
# every MAX_STEP_S from WINDOW_LEAD points before each CLK and EN edge to WINDOW_POINTS after
# it, and let ngspice take up to a hundredth of a period elsewhere. At the 10 nA point the
# switching transients slow below 1 mV/ns within about 60 ns of a CLK edge (doc/stress.md).
WINDOW_LEAD = 10
WINDOW_POINTS = 200
LONG_STEPS_PER_PERIOD = 100

# A leak run is the leak bench's own transient, 100 s from the operating point with steps of up
# to 1 s, and is judged over one period of the design clock after it, with a breakpoint every
# hundredth of that period.
LEAK_SETTLE_S = 100.0
LEAK_STEP_S = 1.0

HAND_TOLERANCE = 0.05
TIMEOUT_S = 900
FAILED_RUN = re.compile(r"^(Error|.*simulation\(s\) aborted|.*timestep too small)", re.M | re.I)
FALLBACK_OP = re.compile(r"transient op started", re.I)
HELD_V = 5e-3                  # every net of a judged leak run, the leak bench's bound on its flying nodes


class StressError(DesignError):
    """A stress check that can't be made; the message says why."""


# NETLIST

@dataclass(frozen=True)
class Device:
    name: str
    kind: str                  # without the kit's prefix
    nets: tuple                # drain, gate, source, body; or anode, cathode for a diode
    line: int

    @property
    def role(self):
        if "diode" in self.kind:
            return "diode"
        return self.kind[:4]

    def label(self):
        names = ("d", "g", "s", "b") if len(self.nets) == 4 else ("a", "c")
        return f"{self.name} ({', '.join(f'{key} {net}' for key, net in zip(names, self.nets))})"


@dataclass(frozen=True)
class Netlist:
    cell: str
    ports: tuple
    devices: tuple
    capacitors: int            # MIM capacitors, which have no body and are not judged here
    parasitics: int
    resistors: int = 0         # xhigh_po resistors, on field oxide, not judged here either


def read_netlist(path, cell):
    """The devices of one flat extracted subcircuit; any line that is not understood fails."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise StressError(f"{path} is missing; run signoff extract first") from None
    except (OSError, UnicodeDecodeError) as error:
        raise StressError(f"{path} can't be read: {error}") from None

    # join continuation lines, keeping the number of each card's first line
    cards = []
    for number, line in enumerate(text.splitlines(), start=1):
        if line.startswith("+"):
            if not cards:
                raise StressError(f"{path} line {number}: continuation with no card before it")
            cards[-1] = (cards[-1][0], cards[-1][1] + " " + line[1:])
        else:
            cards.append((number, line))

    ports = None
    inside = False
    ended = False
    devices, mims, parasitics, resistors = [], 0, 0, 0
    for number, line in cards:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        where = f"{path} line {number}"
        if head == ".subckt":
            if ports is not None:
                raise StressError(f"{where}: a second subcircuit; the stress check needs the flat netlist")
            if len(words) < 2 or words[1] != cell:
                raise StressError(f"{where}: subcircuit {words[1] if len(words) > 1 else ''!r}, not {cell}")
            ports = tuple(words[2:])
            inside = True
        elif head == ".ends":
            if not inside:
                raise StressError(f"{where}: .ends outside a subcircuit")
            inside, ended = False, True
        elif head == ".end":
            continue
        elif not inside:
            raise StressError(f"{where}: {words[0]!r} outside the subcircuit")
        elif head[0] in "cr" and len(words) >= 4 and _value(words[3]):
            parasitics += 1
        elif head[0] == "x":
            device = _device(words, number, where)
            if device == "resistor":
                resistors += 1
            elif device is None:
                mims += 1
            else:
                devices.append(device)
        elif head[0] == "d" and len(words) >= 4 and "diode" in words[3]:
            devices.append(Device(words[0], words[3].removeprefix(KIT_PREFIX), tuple(words[1:3]), number))
        else:
            raise StressError(f"{where}: can't read {line.strip()!r}")
    if ports is None:
        raise StressError(f"{path} holds no subcircuit {cell}")
    if not ended:
        raise StressError(f"{path}: subcircuit {cell} has no .ends, so the file was cut")
    if not devices:
        raise StressError(f"{path}: subcircuit {cell} holds no transistor or diode")
    return Netlist(cell, ports, tuple(devices), mims, parasitics, resistors)


def _value(word):
    try:
        return math.isfinite(float(word))
    except ValueError:
        return False


def _device(words, number, where):
    split = next((index for index, word in enumerate(words) if "=" in word), len(words))
    fields, parameters = words[1:split], words[split:]
    if len(fields) < 2 or any("=" not in word for word in parameters):
        raise StressError(f"{where}: can't read device {words[0]}")
    kind = fields[-1]
    nets = tuple(fields[:-1])
    if not kind.startswith(KIT_PREFIX):
        raise StressError(f"{where}: {words[0]} is an instance of {kind}, not a kit device; "
                          "the stress check needs the flat netlist")
    kind = kind.removeprefix(KIT_PREFIX)
    if kind.startswith("cap_mim"):
        return None
    if kind.startswith("res_xhigh_po"):
        if len(nets) != 3:
            raise StressError(f"{where}: resistor {words[0]} has {len(nets)} nets, not 3")
        return "resistor"
    if "diode" in kind:
        if len(nets) != 2:
            raise StressError(f"{where}: diode {words[0]} has {len(nets)} nets, not 2")
        return Device(words[0], kind, nets, number)
    if not RATED_KINDS.match(kind):
        raise StressError(f"{where}: {words[0]} is a {kind}, which the specification gives no rating for")
    if len(nets) != 4:
        raise StressError(f"{where}: transistor {words[0]} has {len(nets)} nets, not 4")
    return Device(words[0], kind, nets, number)


def port_node(port):
    return re.sub(r"[^a-z0-9_]", "", port.lower())


def vector_names(netlist):
    """{net: waveform vector} of every net that a device touches."""
    ports = {port: f"v({port_node(port)})" for port in netlist.ports}
    nets = sorted({net for device in netlist.devices for net in device.nets})
    vectors = {net: ports.get(net, f"v({INSTANCE}.{net.lower()})") for net in nets}
    if SUBSTRATE not in ports:
        raise StressError(f"subcircuit {netlist.cell} has no port {SUBSTRATE}, the substrate")
    vectors.setdefault(SUBSTRATE, ports[SUBSTRATE])
    seen = {}
    for net, vector in vectors.items():
        if vector in seen:
            raise StressError(f"nets {seen[vector]} and {net} both read as {vector}")
        seen[vector] = net
    return vectors


# STRESS FROM WAVEFORMS

@dataclass(frozen=True)
class Peak:
    device: Device
    pair: str
    rating: str                # oxide, junction, or forward (printed only)
    volts: float
    at_s: float


PAIRS = {"gate-source": "oxide", "gate-drain": "oxide", "drain-source": "oxide", "gate-body off": "oxide",
         "source-body": "junction", "drain-body": "junction", "body-source": "junction", "body-drain": "junction",
         "well-substrate": "junction", "cathode-anode": "junction"}


def _peak(device, pair, rating, times, values):
    index = int(np.argmax(values))
    if not np.isfinite(values[index]):
        return None
    return Peak(device, pair, rating, float(values[index]), float(times[index]))


def peaks(netlist, names, data, channel_v=CHANNEL_V):
    """Highest stress on each terminal pair of each device over the rows of data."""
    vectors = vector_names(netlist)
    lowered = {name.lower(): index for index, name in enumerate(names)}
    missing = sorted(net for net, vector in vectors.items() if vector.lower() not in lowered)
    if missing:
        raise StressError(f"the waveforms hold no voltage of {len(missing)} device nets: "
                          f"{', '.join(missing[:8])}{' and more' if len(missing) > 8 else ''}")
    times = data[:, 0]

    def volts(net):
        return data[:, lowered[vectors[net].lower()]]

    substrate = volts(SUBSTRATE)
    found = []
    for device in netlist.devices:
        if device.role == "diode":
            anode, cathode = (volts(net) for net in device.nets)
            found.append(_peak(device, "cathode-anode", "junction", times, cathode - anode))
            found.append(_peak(device, "anode-cathode", "forward", times, anode - cathode))
            continue

        drain, gate, source, body = (volts(net) for net in device.nets)
        found += [_peak(device, "gate-source", "oxide", times, np.abs(gate - source)),
                  _peak(device, "gate-drain", "oxide", times, np.abs(gate - drain)),
                  _peak(device, "drain-source", "oxide", times, np.abs(drain - source))]
        if device.role == "nfet":
            if device.nets[3] != SUBSTRATE:
                raise StressError(f"{device.label()}: an nfet outside the substrate, whose well junction "
                                  "this check can't judge")
            off = gate - np.minimum(drain, source) < channel_v
            junctions = {"source-body": source - body, "drain-body": drain - body}
        else:
            off = np.maximum(drain, source) - gate < channel_v
            junctions = {"body-source": body - source, "body-drain": body - drain,
                         "well-substrate": body - substrate}
        found.append(_peak(device, "gate-body off", "oxide", times,
                           np.where(off, np.abs(gate - body), -np.inf)))
        for pair, reverse in junctions.items():
            found.append(_peak(device, pair, "junction", times, reverse))
            found.append(_peak(device, pair, "forward", times, -reverse))
    return [peak for peak in found if peak is not None]


def worst(found, rating):
    """The highest peak of one rating; the first device in netlist order wins a tie."""
    chosen = None
    for peak in found:
        if peak.rating == rating and (chosen is None or peak.volts > chosen.volts):
            chosen = peak
    return chosen


def judge(found, oxide_v, junction_v):
    """The worst oxide and junction peaks and whether each is within its rating."""
    oxide, junction, forward = worst(found, "oxide"), worst(found, "junction"), worst(found, "forward")
    if oxide is None or junction is None:
        raise StressError("no device gave an oxide and a junction figure")
    return {"oxide": oxide, "junction": junction, "forward": forward,
            "oxide_ok": oxide.volts <= oxide_v, "junction_ok": junction.volts <= junction_v}


def waveforms(path, stop_s):
    """Names and data of a wrdata file that reaches the run's stop time."""
    try:
        names, data = deadtime.read_waveforms(path)
    except deadtime.WaveformError as error:
        raise StressError(str(error)) from None
    if data[-1, 0] < stop_s * (1 - 1e-6):
        raise StressError(f"{path}: ends at {data[-1, 0]:.6g} s, before the run's stop at {stop_s:.6g} s")
    return names, data


# TIME STEP
# wrdata prints nine significant digits unless numdgt asks for more, so a printed step is
# known to within 1e-8 of its time. With sixteen digits the breakpoints' own text sets the
# resolution, since twelve digits place a grid point up to 5e-12 of its time off the edge's.

NINE_DIGITS = 1e-8
TWELVE_DIGITS = 1e-11


def longest_steps(name, times, windows, resolution=NINE_DIGITS):
    """[(start, end, longest step, its time)] of each (start, end, limit) window.

    A step counts inside a window when any of it lies there, so the step that enters the
    window and the one that leaves it are held to the limit too.
    """
    times = np.asarray(times, dtype=float)
    if times.size < 2:
        raise StressError(f"{name}: the waveforms hold {times.size} time points")
    slack = resolution * np.abs(times[1:])
    steps = np.diff(times)
    found = []
    for start, end, limit in windows:
        # ngspice writes its first point with uic at 1 ps, not at 0
        if times[0] > start + limit or times[-1] < end - slack[-1]:
            raise StressError(f"{name}: the waveforms do not cover the window {start:.9g} to {end:.9g} s")
        inside = (times[1:] > start + slack) & (times[:-1] < end - slack)
        if not inside.any():
            raise StressError(f"{name}: no step lies in the window {start:.9g} to {end:.9g} s")
        index = int(np.flatnonzero(inside)[np.argmax(steps[inside])])
        found.append((start, end, float(steps[index]), float(times[index])))
        if steps[index] > limit + slack[index]:
            raise StressError(f"{name}: a step of {steps[index] * 1e9:.3f} ns at {times[index]:.9g} s lies "
                              f"in the window {start:.9g} to {end:.9g} s, over {limit * 1e9:g} ns")
    return found


def held_still(netlist, names, data, limit=HELD_V):
    """The net that moves most over the run, with its swing; raises if it moves by limit or more."""
    vectors = vector_names(netlist)
    try:
        swings = {net: float(np.ptp(deadtime.trace(names, data, vector))) for net, vector in vectors.items()}
    except deadtime.WaveformError as error:
        raise StressError(str(error)) from None
    net = max(swings, key=lambda name: (swings[name], name))
    if swings[net] >= limit:
        raise StressError(f"{net} moves by {swings[net] * 1e3:.1f} mV while the disabled pump is judged, "
                          f"which must hold still")
    return net, swings[net]


# HAND CHECK
# In phase B each used capacitor k is stacked on VIN, so the bottom of capacitor k sits
# on k - 1 capacitors charged to VIN, and the bottom switch of capacitor k, off, holds k x VIN.

def bottom_switches(netlist, design, ratio):
    """{capacitor index: devices of its bottom switch} for the capacitors that the ratio stacks."""
    flow = analyse(design.topology, ratio)
    by_bottom = {}
    for index, (name, _) in enumerate(design.capacitors, start=1):
        if flow.capacitor[name] == 0:
            continue
        switch = [s for s in design.switches if {s.a, s.b} == {f"{name}B", SUBSTRATE}]
        if len(switch) != 1:
            raise StressError(f"{design.name} has no single switch between {name}B and {SUBSTRATE}")
        gate = switch[0].gate.lower()
        channel = {f"{name}B".lower(), SUBSTRATE.lower()}
        devices = [d for d in netlist.devices if d.role == "nfet" and d.nets[1].lower() == gate
                   and {d.nets[0].lower(), d.nets[2].lower()} == channel]
        if not devices:
            raise StressError(f"the netlist holds no finger of {switch[0].name} (gate {gate})")
        by_bottom[index] = (switch[0].name, devices)
    return by_bottom


def hand_check(netlist, names, data, design, ratio, vin, at_s):
    """[(switch, device, measured, expected)] of the drain-source voltage of each bottom switch."""
    vectors = vector_names(netlist)
    times = data[:, 0]
    if not times[0] <= at_s <= times[-1]:
        raise StressError(f"the waveforms do not reach {at_s:.6g} s")

    def at(net):
        return float(np.interp(at_s, times, deadtime.trace(names, data, vectors[net])))

    rows = []
    for index, (switch, devices) in bottom_switches(netlist, design, ratio).items():
        for device in devices:
            drain, _, source, _ = device.nets
            rows.append((switch, device, abs(at(drain) - at(source)), index * vin))
    return rows


# RUNS

@dataclass(frozen=True)
class Run:
    name: str
    kind: str                  # load, light, enable, ratio or leak
    corner: str
    vin: float
    ratios: tuple              # (time, ratio) of the RATIO pins, the first at 0
    period_s: float
    stop_s: float
    first_edge_s: float        # first rising CLK edge, the start of phase A
    enable_s: float            # EN rises here
    vout: float = None         # rail held by a source; None where the storage capacitor carries it
    iload: float = 0.0
    gating: bool = True
    hand_at_s: float = None    # middle of the last phase B, where the hand check reads
    drifted: bool = False      # a parked capacitor starts charged to the rail, not with both plates there
    long_step_s: float = None  # largest step away from the edges; None holds every step to MAX_STEP_S
    judged_from_s: float = SETTLE_S

    @property
    def ratio(self):
        return self.ratios[0][1]

    def clock_edges(self):
        """Times of the CLK edges before the stop; an edge at the stop has no transient to judge."""
        if not math.isfinite(self.first_edge_s):
            return []
        count = math.ceil((self.stop_s - self.first_edge_s) / (self.period_s / 2)) + 1
        times = [self.first_edge_s + index * self.period_s / 2 for index in range(count)]
        return [at for at in times if at < self.stop_s - MAX_STEP_S]

    def edges(self):
        """Times of the EN, RATIO and CLK edges before the stop."""
        times = [self.enable_s] + [at for at, _ in self.ratios[1:]] + self.clock_edges()
        return sorted(at for at in times if at < self.stop_s - MAX_STEP_S)

    def windows(self):
        """[(start, end, longest step allowed)] of the spans whose steps the check reads."""
        if self.long_step_s is None:
            return [(0.0, self.stop_s, MAX_STEP_S)]
        if self.kind == "leak":
            return [(self.judged_from_s, self.stop_s, self.period_s / LONG_STEPS_PER_PERIOD)]
        spans = [(max(0.0, edge - WINDOW_LEAD * MAX_STEP_S), min(self.stop_s, edge + WINDOW_POINTS * MAX_STEP_S),
                  MAX_STEP_S) for edge in self.edges()]
        for (_, end, _), (start, _, _) in zip(spans, spans[1:]):
            if start <= end:
                raise StressError(f"{self.name}: two edges lie closer than the edge window of "
                                  f"{WINDOW_LEAD + WINDOW_POINTS} ns")
        return spans

    @property
    def resolution(self):
        """Relative resolution of the written time column."""
        return TWELVE_DIGITS

    def phase(self, at_s):
        """Phase at a time, with the time since that phase's CLK edge."""
        if at_s < self.first_edge_s:
            return "disabled" if at_s < self.enable_s else "EN high, before phase A"
        offset = (at_s - self.first_edge_s) % self.period_s
        name = "A" if offset < self.period_s / 2 else "B"
        since = offset if name == "A" else offset - self.period_s / 2
        return f"{name} +{since * 1e9:.1f} ns" if since < 1e-6 else f"{name} +{since * 1e6:.3f} us"


def load_point(spec, stretch=False):
    """(vin, iload, ratio) of the load bench's binding rows, or of its stretch rows."""
    points = {(float(row.at["vin"]), float(row.at["iload"]), int(row.at["ratio"]))
              for row in spec.rows if row.figure.startswith("load.") and row.stretch == stretch}
    if len(points) != 1:
        raise StressError(f"the limits file gives {len(points)} {'stretch' if stretch else 'binding'} "
                          "load points, not one")
    return points.pop()


def _load_runs(design, spec, prefix, stretch, periods, corners, windowed):
    vin, iload, ratio = load_point(spec, stretch)
    try:
        period = 1.0 / load_clock(design, iload)
    except BenchParameterError as error:
        raise StressError(str(error)) from None
    return [Run(f"{prefix}_{corner}", prefix, corner, vin, ((0.0, ratio),), period,
                period / 2 + periods * period, period / 2, period / 4, iload=iload,
                long_step_s=period / LONG_STEPS_PER_PERIOD if windowed else None)
            for corner in corners]


def _chosen(asked, corners, what):
    """The corners asked for a kind of run, all locked ones when none were asked."""
    chosen = corners if asked is None else asked
    unknown = [name for name in chosen if name not in corners]
    if unknown or not chosen:
        raise StressError(f"the {what} corners {', '.join(chosen) or 'none'} are not "
                          f"a choice of the locked corners {', '.join(corners)}")
    return chosen


def run_set(design, spec, kinds=KINDS, light_corners=None, printed=True, load_corners=None):
    """The runs of the kinds asked for; printed=False leaves out the printed runs, which gate nothing."""
    corners = [corner.name for corner in spec.corners]
    missing = [name for name in HELD_CORNERS if name not in corners]
    if missing:
        raise StressError(f"the locked corners lack {', '.join(missing)}")
    try:
        rail = spec.vout_max
        top = {ratio: spec.vin_max[ratio] for ratio in (3, 4)}
    except KeyError as error:
        raise StressError(f"the specification gives no highest VIN for ratio {error}") from None
    highest = max(spec.vin_max.values())
    runs = []

    if "load" in kinds:
        runs += _load_runs(design, spec, "load", False, LOAD_PERIODS, _chosen(load_corners, corners, "load"),
                           windowed=False)
    if "light" in kinds:
        runs += _load_runs(design, spec, "light", True, LIGHT_PERIODS, _chosen(light_corners, corners, "light-load"),
                           windowed=True)

    period = 1.0 / design.clock_hz
    first = FIRST_EDGE_S
    enable = FIRST_EDGE_S - ENABLE_LEAD_S
    if "enable" in kinds:
        stop = first + ENABLE_PERIODS * period
        middle_b = stop - period / 4
        cases = [(3, top[3], True), (4, top[4], True)]
        if highest > top[4]:
            cases.append((4, highest, False))
        for ratio, vin, gating in cases:
            for corner in HELD_CORNERS if gating else PRINTED_CORNERS:
                runs.append(Run(f"enable_r{ratio}_{vin:g}_{corner}", "enable", corner, vin, ((0.0, ratio),),
                                period, stop, first, enable, vout=rail, gating=gating, hand_at_s=middle_b))

    if "ratio" in kinds:
        vin = min(top.values())
        # 3 to 4 in the first phase A, back to 3 in the second phase B; each takes effect at the next phase A
        steps = ((0.0, 3), (first + period / 4, 4), (first + period + 3 * period / 4, 3))
        for corner in HELD_CORNERS:
            runs.append(Run(f"ratio_{corner}", "ratio", corner, vin, steps, period,
                            first + RATIO_PERIODS * period, first, enable, vout=rail))
        # A parked capacitor charged to the rail is the drift that holding the parked gate prevents,
        # so that start is printed only.
        for corner in PRINTED_CORNERS:
            runs.append(Run(f"ratio_drifted_{corner}", "ratio", corner, vin, steps, period,
                            first + RATIO_PERIODS * period, first, enable, vout=rail, gating=False, drifted=True))

    if "leak" in kinds:
        # the leak bench's pins, all low, decode ratio 2
        for corner in HELD_CORNERS:
            runs.append(Run(f"leak_{corner}", "leak", corner, highest, ((0.0, 2),), period,
                            LEAK_SETTLE_S + LEAK_PERIODS * period, math.inf, math.inf, vout=rail,
                            judged_from_s=LEAK_SETTLE_S, long_step_s=LEAK_STEP_S))
    if not printed:
        runs = [run for run in runs if run.gating]
    return runs


# DECKS

def _bits(ratio):
    code = RATIO_CODES[ratio][-1]
    return int(code[0]), int(code[1])


def _ratio_source(name, node, run, index, rail):
    level = lambda ratio: rail * _bits(ratio)[index]
    points = [f"0 {level(run.ratios[0][1]):g}"]
    for (at, ratio), (_, before) in zip(run.ratios[1:], run.ratios):
        points += [f"{at:.9g} {level(before):g}", f"{at + EDGE_S:.9g} {level(ratio):g}"]
    return f"{name} {node} 0 PWL({' '.join(points)})"


def grid_time(edge, points):
    """A point of an edge's breakpoint grid, as the deck writes it.

    The sources' corners are written with the same text as the grid's points, so ngspice
    reads one breakpoint where they meet and not two a few fs apart, whose rows wrdata
    would print with the same time.
    """
    return f"{edge + points * MAX_STEP_S:.12g}"


def breakpoints(run):
    """A source whose points, one step limit apart over every window, are breakpoints to ngspice."""
    times = []
    if run.kind == "leak":
        count = LEAK_PERIODS * LONG_STEPS_PER_PERIOD
        times = [f"{run.judged_from_s + index * run.period_s / LONG_STEPS_PER_PERIOD:.15g}"
                 for index in range(count + 1)]
    for edge in run.edges():
        times += [text for index in range(-WINDOW_LEAD, WINDOW_POINTS + 1)
                  if 0.0 <= float(text := grid_time(edge, index)) <= run.stop_s]
    points = [f"{text} 0" for text in times]
    rows = [" ".join(points[index:index + 8]) for index in range(0, len(points), 8)]
    return ["* breakpoints that hold the steps in each window", f"VGRID grid 0 PWL({rows[0]}",
            *(f"+ {row}" for row in rows[1:]), "+ )", "RGRID grid 0 1"]


def _gridded_references(run):
    """CLK and EN references of a windowed run, their corners on the breakpoint grid."""
    ramp = round(BENCH_EDGE_S / MAX_STEP_S)
    clock, level = ["0 0"], 0
    for edge in run.clock_edges():
        clock += [f"{grid_time(edge, 0)} {level}", f"{grid_time(edge, ramp)} {1 - level}"]
        level = 1 - level
    rows = [" ".join(clock[index:index + 8]) for index in range(0, len(clock), 8)]
    enable = f"0 0 {grid_time(run.enable_s, 0)} 0 {grid_time(run.enable_s, ramp)} 1"
    return [f"VCLKREF clkref 0 PWL({rows[0]}", *(f"+ {row}" for row in rows[1:]), "+ )",
            f"VENREF enref 0 PWL({enable})"]


def deck(run, corner, design, netlist, netlist_path, bench_path, vectors):
    nodes = {port: port_node(port) for port in netlist.ports}
    missing = [port for port in PORTS if port not in nodes]
    if missing:
        raise StressError(f"subcircuit {netlist.cell} lacks ports {', '.join(missing)}")
    node = lambda port: nodes[port]
    caps = [name.lower() for name, _ in design.capacitors]
    title = {"load": "the load bench's operating point", "light": "the load bench's light-load point",
             "enable": "EN rising on empty flying capacitors", "ratio": "RATIO changed in phase A and in phase B",
             "leak": "the leak bench's disabled state"}[run.kind]
    lines = [f"* stress run {run.name}: {title} at {corner.name}",
             *model_lines(corner.process, corner.res, corner.cap), f".temp {corner.temp:g}",
             # gear and a reltol of 1e-4, as in the load bench, so no latch loses its state at a clock edge
             ".option gmin=1e-15 method=gear reltol=1e-4" if run.kind != "leak" else
             # the leak bench's gmin and abstol, so the flying nodes start where its leakage holds them
             ".option gmin=1e-18 abstol=1e-15 method=gear reltol=1e-4"]
    if run.kind in ("load", "light"):
        lines += [f".param vin={run.vin:g} iload={run.iload:g} ratio={run.ratio}",
                  f".include {Path(bench_path).resolve()}"]
    lines += [f".include {Path(netlist_path).resolve()}",
              f"{INSTANCE.upper()} {' '.join(nodes[port] for port in netlist.ports)} {netlist.cell}",
              f"VSS {node('VSS')} 0 0", f"VIN {node('VIN')} 0 {run.vin:g}"]

    period = run.period_s
    if run.kind in ("load", "light"):
        bit1, bit0 = _bits(run.ratio)
        edge = BENCH_EDGE_S
        rail = f"v({node('VOUT')})"
        if run.long_step_s is None:
            references = [f"VCLKREF clkref 0 PULSE(0 1 {run.first_edge_s:.9g} {edge:g} {edge:g} "
                          f"{period / 2 - edge:.9g} {period:.9g})",
                          f"VENREF enref 0 PWL(0 0 {run.enable_s:.9g} 0 {run.enable_s + edge:.9g} 1)"]
        else:
            references = _gridded_references(run)
        lines += [f"CSTORE {node('VOUT')} 0 {STORAGE_F:g}", f"ILOAD {node('VOUT')} 0 {run.iload:g}",
                  *references,
                  f"BCLK {node('CLK')} 0 V = {rail}*v(clkref)",
                  f"BEN {node('EN')} 0 V = {rail}*v(enref)",
                  f"BR1 {node('RATIO[1]')} 0 V = {bit1}*{rail}",
                  f"BR0 {node('RATIO[0]')} 0 V = {bit0}*{rail}",
                  ".ic " + " ".join([f"v({node('VOUT')})={{pump_vout}}"] +
                                    [f"v({INSTANCE}.{c}t)={{pump_{c}_start}} v({INSTANCE}.{c}b)=0" for c in caps])]
    elif run.kind == "leak":
        # no .ic and no uic: the run starts from the operating point of the disabled pump
        lines += [f"VOUT {node('VOUT')} 0 {run.vout:g}", f"VCLK {node('CLK')} 0 0", f"VEN {node('EN')} 0 0",
                  f"VR1 {node('RATIO[1]')} 0 0", f"VR0 {node('RATIO[0]')} 0 0"]
    else:
        rail = run.vout
        enable = run.enable_s
        lines += [f"VOUT {node('VOUT')} 0 {rail:g}",
                  f"VCLK {node('CLK')} 0 PULSE(0 {rail:g} {run.first_edge_s:.9g} {EDGE_S:g} {EDGE_S:g} "
                  f"{period / 2 - EDGE_S:.9g} {period:.9g})",
                  f"VEN {node('EN')} 0 PWL(0 0 {enable:.9g} 0 {enable + EDGE_S:.9g} {rail:g})",
                  _ratio_source("VR1", node("RATIO[1]"), run, 0, rail),
                  _ratio_source("VR0", node("RATIO[0]"), run, 1, rail)]
        if run.kind == "enable":
            start = {c: (0.0, 0.0) for c in caps}
        else:
            # the capacitors that the first ratio parks start with both plates near the rail after
            # a long disable, or charged to it where the run takes the drifted start; the others hold VIN
            flow = analyse(design.topology, run.ratio)
            parked = (rail, 0.0) if run.drifted else (rail, rail)
            start = {name.lower(): (parked if flow.capacitor[name] == 0 else (run.vin, 0.0))
                     for name, _ in design.capacitors}
        lines.append(".ic " + " ".join(f"v({INSTANCE}.{c}t)={top:g} v({INSTANCE}.{c}b)={bottom:g}"
                                       for c, (top, bottom) in start.items()))

    if run.long_step_s is not None and run.windows():
        lines += breakpoints(run)
    if run.kind == "leak":
        tran = f"tran {LEAK_STEP_S:g} {run.stop_s:.15g} 0 {LEAK_STEP_S:g}"
    else:
        tran = f"tran {MAX_STEP_S / 10:g} {run.stop_s:.15g} 0 {run.long_step_s or MAX_STEP_S:.9g} uic"
    lines += [".control", "set num_threads=1", tran,
              "set wr_singlescale", "set wr_vecnames",
              # Nine digits resolve only 1e-12 s at the light-load runs' late times, and ngspice cut
              # its step below that 35 ns after a CLK edge, which printed rows with one time. At a
              # clock of 119 kHz two breakpoints of a held run printed alike too, so every run asks
              # for fifteen.
              "set numdgt=15",
              "wrdata waves.txt " + " ".join(sorted(set(vectors.values()))),
              "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def simulate(run, corner, design, netlist, netlist_path, bench_path, work):
    """Write and run one deck in its own folder.

    Returns the waveform path, the wall time and whether ngspice reached its operating
    point only by the transient fallback.
    """
    if shutil.which("ngspice") is None:
        raise StressError("ngspice is not on PATH")
    folder = Path(work) / run.name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(SPICE_INIT)
    (folder / "run.sp").write_text(deck(run, corner, design, netlist, netlist_path, bench_path,
                                        vector_names(netlist)))
    began = time.monotonic()
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                                stdin=subprocess.DEVNULL, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise StressError(f"{run.name}: ngspice ran past {TIMEOUT_S} s") from None
    wall = time.monotonic() - began
    text = result.stdout + result.stderr
    (folder / "run.log").write_text(text)
    failed = FAILED_RUN.search(text)
    if result.returncode or failed:
        reason = failed.group(0).strip() if failed else f"exit status {result.returncode}"
        raise StressError(f"{run.name}: ngspice failed ({reason}), see {folder / 'run.log'}")
    return folder / "waves.txt", wall, bool(FALLBACK_OP.search(text))


# THE CHECK

@dataclass
class Outcome:
    run: Run
    wall_s: float = None
    found: list = None
    verdict: dict = None
    hand: list = None
    error: str = None
    start: Peak = None         # worst oxide figure before the run is judged, printed only
    longest_step: list = None  # [(start, end, step, at)] of each edge window
    start_nodes: dict = None   # flying nodes where a leak run is first judged
    settle_drift: float = None # how far they moved from the operating point to there, summed
    still: tuple = None        # (net, swing) of the net that moves most in a leak run
    fallback: bool = False     # the run started from ngspice's transient fallback, not an operating point

    def hand_holds(self):
        return all(abs(measured - expected) <= HAND_TOLERANCE * expected for *_, measured, expected in self.hand or [])

    @property
    def within(self):
        return not self.error and self.verdict["oxide_ok"] and self.verdict["junction_ok"]

    @property
    def passed(self):
        if self.error:
            return False
        return self.hand_holds() and (self.within or not self.run.gating)


# LISTED MISSES
# An excess that the project lists stands in signoff/pending as stress:RUN:DEVICE, its reason
# starting "worst N.NNN V, PAIR". It is printed and fails nothing while the device's highest
# figure on that pair's rating stays within LISTED_SLACK_V of the listed one. An excess with no
# row, a worse figure, a listed device now within its limit, a run that can't be judged and a
# row naming no run or device that was judged all fail.
LISTED = re.compile(r"^stress:([^\s:]+):([^\s:]+)\s+worst (\d+\.\d+) V, ([a-z]+-[a-z]+(?: off)?)(?=[\s:,(]|$)")
LISTED_SLACK_V = 0.005


@dataclass(frozen=True)
class Listed:
    run: str
    device: str
    volts: float
    pair: str
    line: int

    @property
    def key(self):
        return f"stress:{self.run}:{self.device}"

    @property
    def rating(self):
        return PAIRS[self.pair]


@dataclass(frozen=True)
class Verdict:
    run: str
    subject: str               # the run, or the row's key
    text: str
    fails: bool


def listed_misses(path):
    """{(run, device): Listed} from the pending list's stress: rows."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise StressError(f"{path} can't be read: {error}") from None
    found = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.startswith("stress:"):
            continue
        match = LISTED.match(line)
        if not match or match.group(4) not in PAIRS:
            raise StressError(f"{path} line {number}: the row {line.split()[0]} does not read "
                              "'stress:RUN:DEVICE  worst N.NNN V, PAIR'")
        row = Listed(match.group(1), match.group(2), float(match.group(3)), match.group(4), number)
        if (row.run, row.device) in found:
            raise StressError(f"{path} line {number}: {row.key} is listed twice")
        found[(row.run, row.device)] = row
    return found


def device_excesses(outcome, limits):
    """{(device, rating): highest peak over its limit} of one judged run."""
    highest = {}
    for peak in outcome.found:
        if peak.rating in limits and peak.volts > limits[peak.rating]:
            key = (peak.device.name, peak.rating)
            if key not in highest or peak.volts > highest[key].volts:
                highest[key] = peak
    return highest


def _highest(outcome, device, rating):
    peaks = [peak for peak in outcome.found if peak.device.name == device and peak.rating == rating]
    return max(peaks, key=lambda peak: peak.volts) if peaks else None


def listed_verdicts(outcomes, listed, netlist, limits, skipped=()):
    """[Verdict] of every run and every listed or unlisted excess against the pending rows.

    Rows of the runs in skipped, which exist but were not made this time, are left unchecked.
    """
    devices = {device.name for device in netlist.devices}
    rows_of = {}
    for row in listed.values():
        rows_of.setdefault(row.run, {})[row.device] = row
    verdicts = []
    for outcome in outcomes:
        run = outcome.run
        rows = rows_of.pop(run.name, {})
        if outcome.error or not outcome.hand_holds():
            reason = outcome.error or "the hand check fails"
            verdicts.append(Verdict(run.name, run.name, f"FAILS: {reason}", True))
            continue
        if not run.gating:
            verdicts.append(Verdict(run.name, run.name, "printed only", False))
            verdicts += [Verdict(run.name, row.key, "FAILS: the row names a printed run, which gates nothing; "
                                 "remove the row", True) for row in rows.values()]
            continue

        over = device_excesses(outcome, limits)
        if not over and not rows:
            verdicts.append(Verdict(run.name, run.name, "passes", False))
            continue
        covered = set()
        for (device, rating), peak in over.items():
            row = rows.get(device)
            key = f"stress:{run.name}:{device}"
            figure = f"{peak.pair} {peak.volts:.3f} V"
            if row is None or row.rating != rating:
                verdicts.append(Verdict(run.name, key, f"FAILS: {figure}, over the {rating} limit and not listed", True))
                continue
            covered.add(device)
            if peak.volts > row.volts + LISTED_SLACK_V:
                verdicts.append(Verdict(run.name, key, f"FAILS: {figure}, worse than the listed {row.volts:.3f} V",
                                        True))
            else:
                verdicts.append(Verdict(run.name, key, f"exceeds, listed ({figure} against {row.volts:.3f} V)", False))
        for device, row in rows.items():
            if device in covered:
                continue
            if device not in devices:
                verdicts.append(Verdict(run.name, row.key, "FAILS: the row names no device of the netlist", True))
                continue
            peak = _highest(outcome, device, row.rating)
            figure = f", {peak.pair} {peak.volts:.3f} V" if peak else ""
            verdicts.append(Verdict(run.name, row.key, f"FAILS: within the {row.rating} limit now{figure}; "
                                    "remove the row", True))

    for name, rows in rows_of.items():
        for row in rows.values():
            if name in skipped:
                verdicts.append(Verdict(name, row.key, "not checked: the run was not made this time", False))
            else:
                verdicts.append(Verdict(name, row.key, "FAILS: the row names no run that was judged", True))
    return verdicts


def hand_applies(run):
    """A held run whose rail is exactly the ratio times VIN, so no charge moves in phase B."""
    return (run.hand_at_s is not None and run.vout is not None
            and math.isclose(run.vout, run.ratio * run.vin, rel_tol=1e-6))


def judge_run(outcome, netlist, names, data, ratings):
    run = outcome.run
    settled = data[:, 0] >= run.judged_from_s
    if settled.sum() < 2 or (run.judged_from_s > 0 and settled.all()):
        raise StressError(f"{run.name}: the waveforms do not start at 0 and run past {run.judged_from_s:g} s")
    outcome.found = peaks(netlist, names, data[settled])
    outcome.verdict = judge(outcome.found, *ratings)
    if not settled.all():
        outcome.start = worst(peaks(netlist, names, data[~settled]), "oxide")


def check_run(run, corner, design, netlist, paths, ratings, work):
    outcome = Outcome(run)
    try:
        wave, outcome.wall_s, outcome.fallback = simulate(run, corner, design, netlist, paths["netlist"],
                                                          paths["bench"], work)
        names, data = waveforms(wave, run.stop_s)
        outcome.longest_step = longest_steps(run.name, data[:, 0], run.windows(), run.resolution)
        judge_run(outcome, netlist, names, data, ratings)
        if run.kind == "leak":
            judged = data[data[:, 0] >= run.judged_from_s]
            outcome.still = held_still(netlist, names, judged)
            flying = [index for index, name in enumerate(names)
                      if re.fullmatch(rf"v\({INSTANCE}\.c\d+[tb]\)", name, re.I)]
            outcome.start_nodes = {names[index]: float(judged[0, index]) for index in flying}
            outcome.settle_drift = float(sum(abs(judged[0, index] - data[0, index]) for index in flying))
        if hand_applies(run):
            outcome.hand = hand_check(netlist, names, data, design, run.ratio, run.vin, run.hand_at_s)
    except (StressError, KitError) as error:
        outcome.error = str(error)
    except Exception as error:
        outcome.error = f"{run.name}: the check crashed ({type(error).__name__}: {error})"
    return outcome


def check(design, spec, netlist_path, bench_path, work, jobs=2, kinds=KINDS, light_corners=None,
          progress=print, printed=True, load_corners=None):
    netlist = read_netlist(netlist_path, design.name)
    if {"load", "light"} & set(kinds) and not Path(bench_path).is_file():
        raise StressError(f"{bench_path} is missing; run make netlist first")
    corners = {corner.name: corner for corner in locked_corners(spec.limits_path)}
    runs = run_set(design, spec, kinds, light_corners, printed, load_corners)
    if not runs:
        raise StressError("no run was chosen")
    ratings = (spec.oxide_v, spec.junction_v)
    paths = {"netlist": netlist_path, "bench": bench_path}

    def one(run):
        outcome = check_run(run, corners[run.corner], design, netlist, paths, ratings, work)
        if outcome.error:
            word = f"could not be judged: {outcome.error}"
        else:
            oxide, junction = outcome.verdict["oxide"], outcome.verdict["junction"]
            word = (f"oxide {oxide.volts:.3f} V ({oxide.device.name} {oxide.pair}), junction {junction.volts:.3f} V "
                    f"({junction.device.name} {junction.pair}), "
                    + ("within" if outcome.within else "EXCEEDS" if run.gating else "exceeds, printed only"))
            if not outcome.hand_holds():
                word += ", hand check FAILS"
        progress(f"{run.name}: {word}" + (f" ({outcome.wall_s:.0f} s)" if outcome.wall_s else ""))
        return outcome

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        outcomes = list(pool.map(one, runs))
    return netlist, outcomes


# REPORT

def _us(seconds):
    return f"{seconds * 1e6:.4f}"


def _verdict(ok, run):
    return ("within" if ok else "EXCEEDS") + ("" if run.gating else ", printed only")


def excesses(outcomes, oxide_v, junction_v):
    """Every device and pair over its rating in a gating run, at its highest, highest first."""
    limits = {"oxide": oxide_v, "junction": junction_v}
    highest = {}
    for outcome in outcomes:
        if outcome.error or not outcome.run.gating:
            continue
        for peak in outcome.found:
            if peak.rating in limits and peak.volts > limits[peak.rating]:
                key = (peak.device.name, peak.pair)
                if key not in highest or peak.volts > highest[key][1].volts:
                    highest[key] = (outcome.run, peak)
    return sorted(highest.values(), key=lambda item: (-item[1].volts, item[1].device.line, item[1].pair))


def switch_of(design, device):
    """The power-stage switch whose finger a device is, by its gate and channel nets, or None."""
    if len(device.nets) != 4:
        return None
    drain, gate, source, _ = (net.lower() for net in device.nets)
    for switch in design.switches:
        if gate == switch.gate.lower() and {drain, source} == {switch.a.lower(), switch.b.lower()}:
            return switch.name
    return None


def switch_figures(design, outcomes, gating=True):
    """{switch: (run, peak)} of the highest oxide stress on each power-stage switch."""
    result = {}
    for outcome in outcomes:
        if outcome.error or outcome.run.gating != gating:
            continue
        for peak in outcome.found:
            name = switch_of(design, peak.device) if peak.rating == "oxide" else None
            if name and (name not in result or peak.volts > result[name][1].volts):
                result[name] = (outcome.run, peak)
    return result


def report(design, netlist, outcomes, spec, generator, jobs):
    oxide_v, junction_v = spec.oxide_v, spec.junction_v
    transistors = sum(1 for d in netlist.devices if d.role != "diode")
    diodes = len(netlist.devices) - transistors
    lines = ["# Device voltage stress of the extracted pump", "",
             f"Generated by `{generator}` on the flat extracted netlist of {netlist.cell}: "
             f"{transistors} transistors and {diodes} diodes judged. Its {netlist.capacitors} MIM capacitors "
             f"have no body terminal and its {netlist.resistors} xhigh_po resistors lie on field oxide, so "
             f"neither is judged, and its {netlist.parasitics} parasitic capacitors are not devices. {jobs} runs at a time, one ngspice thread each. Every step is "
             f"{MAX_STEP_S * 1e9:g} ns or less, except in the light-load runs, whose steps are held to that "
             f"from {WINDOW_LEAD} ns before each CLK and EN edge to {WINDOW_POINTS} ns after it, and in the "
             "leak runs, which have no edge. Every figure is taken from "
             f"{SETTLE_S * 1e6:g} us on, with EN still low there, except in the leak runs, which are judged "
             f"over one period after {LEAK_SETTLE_S:g} s of the leak bench's transient.", "",
             f"Oxide limit {oxide_v:g} V on gate-source, gate-drain and drain-source at all times, and on "
             f"gate-body while the device is off. A device counts as off unless its gate is more than "
             f"{CHANNEL_V:g} V past the terminal that turns it on (the lower of drain and source for an "
             f"nfet, the higher for a pfet). Junction limit {junction_v:g} V of reverse bias on source and "
             f"drain to body and, for a pfet, on its n-well to the substrate ({SUBSTRATE}). Forward bias "
             "is printed only. Phase A is CLK high, and a phase is given with the time "
             "since its CLK edge.", ""]

    lines += ["## Worst oxide stress", "",
              "| Run | Corner | VIN (V) | Ratio | Rail | Device | Pair | Volts | At (us) | Phase | Verdict |",
              "|---|---|---:|---|---|---|---|---:|---:|---|---|"]
    for outcome in outcomes:
        run = outcome.run
        steps = " > ".join(str(ratio) for _, ratio in run.ratios) if run.kind != "leak" else "pins low"
        rail = f"{run.vout:g} V held" if run.vout is not None else f"{run.iload * 1e9:g} nA load"
        head = f"| {run.name} | {run.corner} | {run.vin:g} | {steps} | {rail} |"
        if outcome.error:
            lines.append(f"{head} could not be judged | | | | | FAIL |")
            continue
        peak = outcome.verdict["oxide"]
        lines.append(f"{head} {peak.device.label()} | {peak.pair} | {peak.volts:.3f} | {_us(peak.at_s)} | "
                     f"{run.phase(peak.at_s)} | {_verdict(outcome.verdict['oxide_ok'], run)} |")

    lines += ["", "## Worst junction stress", "",
              "| Run | Device | Pair | Reverse (V) | At (us) | Phase | Verdict | Largest forward bias (V) |",
              "|---|---|---|---:|---:|---|---|---|"]
    for outcome in outcomes:
        run = outcome.run
        if outcome.error:
            lines.append(f"| {run.name} | could not be judged | | | | | FAIL | |")
            continue
        peak, forward = outcome.verdict["junction"], outcome.verdict["forward"]
        bias = f"{forward.volts:.3f}, {forward.device.name} {forward.pair}" if forward else "none"
        lines.append(f"| {run.name} | {peak.device.label()} | {peak.pair} | {peak.volts:.3f} | {_us(peak.at_s)} | "
                     f"{run.phase(peak.at_s)} | {_verdict(outcome.verdict['junction_ok'], run)} | {bias} |")

    over = excesses(outcomes, oxide_v, junction_v)
    if over:
        lines += ["", "## Devices over a limit in the gating runs", "",
                  "Each device and pair at its highest over the gating runs.", "",
                  "| Device | Pair | Volts | Run | At (us) | Phase |", "|---|---|---:|---|---:|---|"]
        for run, peak in over:
            lines.append(f"| {peak.device.label()} | {peak.pair} | {peak.volts:.3f} | {run.name} | {_us(peak.at_s)} | "
                         f"{run.phase(peak.at_s)} |")

    for gating, title in ((True, "the gating runs"), (False, "the printed runs")):
        switches = switch_figures(design, outcomes, gating)
        if not switches:
            continue
        lines += ["", f"## Power-stage switches in {title}", "",
                  f"The highest oxide stress on the fingers of each switch over {title}.", "",
                  "| Switch | Device | Pair | Volts | Run | At (us) | Phase |", "|---|---|---|---:|---|---:|---|"]
        for switch in design.switches:
            if switch.name in switches:
                run, peak = switches[switch.name]
                lines.append(f"| {switch.name} | {peak.device.label()} | {peak.pair} | {peak.volts:.3f} | {run.name} | "
                             f"{_us(peak.at_s)} | {run.phase(peak.at_s)} |")

    starts = [outcome for outcome in outcomes if outcome.start]
    if starts:
        worst_start = max(starts, key=lambda outcome: outcome.start.volts)
        peak = worst_start.start
        lines += ["", "## Start of each run", "",
                  f"The first {SETTLE_S * 1e6:g} us of each run, with EN low, is the start from uic, and the first "
                  f"{LEAK_SETTLE_S:g} s of a leak run the leak bench's settling. Neither is judged. The worst oxide "
                  f"figure there over all runs is {peak.volts:.3f} V ({peak.device.label()}, {peak.pair}, "
                  f"{_us(peak.at_s)} us, {worst_start.run.name})."]

    hand = [outcome for outcome in outcomes if outcome.hand]
    if hand:
        lines += ["", "## Hand check", "",
                  "In the middle of the last phase B the bottom switch of the k-th stacked capacitor is off and "
                  "holds k x VIN from drain to source, because the capacitors below it are each charged to VIN "
                  f"and the rail is held at exactly ratio x VIN. Tolerance {100 * HAND_TOLERANCE:g} %.", "",
                  "| Run | Switch | Device | Measured (V) | k x VIN (V) | Verdict |", "|---|---|---|---:|---:|---|"]
        for outcome in hand:
            for switch, device, measured, expected in outcome.hand:
                holds = abs(measured - expected) <= HAND_TOLERANCE * expected
                lines.append(f"| {outcome.run.name} | {switch} | {device.name} | {measured:.3f} | {expected:.3f} | "
                             f"{'holds' if holds else 'FAILS'} |")

    leaks = [outcome for outcome in outcomes if outcome.start_nodes]
    if leaks:
        nodes = sorted({node for outcome in leaks for node in outcome.start_nodes})
        lines += ["", "## Leak runs", "",
                  "EN, CLK and RATIO are low and the rail is held. Each run starts from ngspice's operating point "
                  "of the disabled pump, or from its transient fallback where every stepping method fails, runs "
                  f"the leak bench's {LEAK_SETTLE_S:g} s from there, and is judged over the period after it, in "
                  f"which every net must hold within {HELD_V * 1e3:g} mV. The flying nodes are given where the "
                  "period begins, with how far they moved over the settling time, summed.", "",
                  "| Run | Start | " + " | ".join(f"{node} (V)" for node in nodes)
                  + " | Moved while settling (V) | Most moved net while judged | Swing (mV) |",
                  "|---|---|" + "---:|" * len(nodes) + "---:|---|---:|"]
        for outcome in leaks:
            net, swing = outcome.still
            start = "transient fallback" if outcome.fallback else "operating point"
            lines.append(f"| {outcome.run.name} | {start} | "
                         + " | ".join(f"{outcome.start_nodes.get(node, math.nan):.3f}" for node in nodes)
                         + f" | {outcome.settle_drift:.3f} | {net} | {swing * 1e3:.3f} |")

    lines += ["", "## Runs", "",
              "The check reads every step of the written waveforms that lies partly in a window: the whole run "
              "where its steps are held to 1 ns throughout, each edge window of a light-load run, and the judged "
              "period of a leak run.", "",
              "| Run | Gating | Stop (s) | Windows | Step limit in them (ns) | Longest step in them (ns) | "
              "Step limit elsewhere (s) | Wall time (s) |", "|---|---|---:|---|---:|---:|---:|---:|"]
    for outcome in outcomes:
        run = outcome.run
        wall = f"{outcome.wall_s:.0f}" if outcome.wall_s is not None else "none"
        windows = run.windows()
        count = "whole run" if run.long_step_s is None else str(len(windows))
        limit = f"{max(limit for *_, limit in windows) * 1e9:g}"
        longest = (f"{max(step for _, _, step, _ in outcome.longest_step) * 1e9:.3f}"
                   if outcome.longest_step else "none")
        elsewhere = f"{run.long_step_s:g}" if run.long_step_s is not None else "none"
        lines.append(f"| {run.name} | {'yes' if run.gating else 'no, printed only'} | {run.stop_s:.6g} | "
                     f"{count} | {limit} | {longest} | {elsewhere} | {wall} |")

    failures = [outcome for outcome in outcomes if not outcome.passed]
    lines += ["", "## Verdict", ""]
    for outcome in failures:
        if outcome.error:
            reason = outcome.error
        elif not outcome.hand_holds():
            reason = "the hand check fails"
        else:
            reason = "a device exceeds a limit"
        lines.append(f"- {outcome.run.name}: {reason}")
    lines += ["", f"{'FAIL' if failures else 'PASS'}: {len(outcomes) - len(failures)} of {len(outcomes)} runs pass.",
              ""]
    return "\n".join(lines), not failures
