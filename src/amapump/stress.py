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
from .bench_compare import SPICE_INIT, STORAGE_F
from .bench_parameters import BenchParameterError, load_clock
from .chargeflow import analyse
from .corners import KitError, locked_corners, model_lines
from .design import DesignError
from .logic import RATIO_CODES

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
ENABLE_PERIODS = 2
RATIO_PERIODS = 3
HELD_CORNERS = ("tt_27", "ss_0", "ff_60")
PRINTED_CORNERS = ("tt_27",)
HAND_TOLERANCE = 0.05
TIMEOUT_S = 900
FAILED_RUN = re.compile(r"^(Error|.*simulation\(s\) aborted|.*timestep too small)", re.M | re.I)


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
    devices, mims, parasitics = [], 0, 0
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
            if device is None:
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
    return Netlist(cell, ports, tuple(devices), mims, parasitics)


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
    kind: str                  # load, enable or ratio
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

    @property
    def ratio(self):
        return self.ratios[0][1]

    def phase(self, at_s):
        """Phase at a time, with the time since that phase's CLK edge."""
        if at_s < self.first_edge_s:
            return "disabled" if at_s < self.enable_s else "EN high, before phase A"
        offset = (at_s - self.first_edge_s) % self.period_s
        name = "A" if offset < self.period_s / 2 else "B"
        since = offset if name == "A" else offset - self.period_s / 2
        return f"{name} +{since * 1e9:.1f} ns" if since < 1e-6 else f"{name} +{since * 1e6:.3f} us"


def load_point(spec):
    """(vin, iload, ratio) of the load bench's binding rows."""
    points = {(float(row.at["vin"]), float(row.at["iload"]), int(row.at["ratio"]))
              for row in spec.rows if row.figure.startswith("load.") and not row.stretch}
    if len(points) != 1:
        raise StressError(f"the limits file gives {len(points)} binding load points, not one")
    return points.pop()


def run_set(design, spec, kinds=("load", "enable", "ratio")):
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
        vin, iload, ratio = load_point(spec)
        try:
            period = 1.0 / load_clock(design, iload)
        except BenchParameterError as error:
            raise StressError(str(error)) from None
        for corner in corners:
            runs.append(Run(f"load_{corner}", "load", corner, vin, ((0.0, ratio),), period,
                            period / 2 + LOAD_PERIODS * period, period / 2, period / 4, iload=iload))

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


def deck(run, corner, design, netlist, netlist_path, bench_path, vectors):
    nodes = {port: port_node(port) for port in netlist.ports}
    missing = [port for port in PORTS if port not in nodes]
    if missing:
        raise StressError(f"subcircuit {netlist.cell} lacks ports {', '.join(missing)}")
    node = lambda port: nodes[port]
    caps = [name.lower() for name, _ in design.capacitors]
    title = {"load": "the load bench's operating point", "enable": "EN rising on empty flying capacitors",
             "ratio": "RATIO changed in phase A and in phase B"}[run.kind]
    lines = [f"* stress run {run.name}: {title} at {corner.name}",
             *model_lines(corner.process, corner.res, corner.cap), f".temp {corner.temp:g}",
             # gear and a reltol of 1e-4, as in the load bench, so no latch loses its state at a clock edge
             ".option gmin=1e-15 method=gear reltol=1e-4"]
    if run.kind == "load":
        lines += [f".param vin={run.vin:g} iload={run.iload:g} ratio={run.ratio}",
                  f".include {Path(bench_path).resolve()}"]
    lines += [f".include {Path(netlist_path).resolve()}",
              f"{INSTANCE.upper()} {' '.join(nodes[port] for port in netlist.ports)} {netlist.cell}",
              f"VSS {node('VSS')} 0 0", f"VIN {node('VIN')} 0 {run.vin:g}"]

    period = run.period_s
    if run.kind == "load":
        bit1, bit0 = _bits(run.ratio)
        edge = BENCH_EDGE_S
        rail = f"v({node('VOUT')})"
        lines += [f"CSTORE {node('VOUT')} 0 {STORAGE_F:g}", f"ILOAD {node('VOUT')} 0 {run.iload:g}",
                  f"VCLKREF clkref 0 PULSE(0 1 {run.first_edge_s:.9g} {edge:g} {edge:g} {period / 2 - edge:.9g} "
                  f"{period:.9g})",
                  f"BCLK {node('CLK')} 0 V = {rail}*v(clkref)",
                  f"VENREF enref 0 PWL(0 0 {run.enable_s:.9g} 0 {run.enable_s + edge:.9g} 1)",
                  f"BEN {node('EN')} 0 V = {rail}*v(enref)",
                  f"BR1 {node('RATIO[1]')} 0 V = {bit1}*{rail}",
                  f"BR0 {node('RATIO[0]')} 0 V = {bit0}*{rail}",
                  ".ic " + " ".join([f"v({node('VOUT')})={{pump_vout}}"] +
                                    [f"v({INSTANCE}.{c}t)={{pump_{c}_start}} v({INSTANCE}.{c}b)=0" for c in caps])]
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

    lines += [".control", "set num_threads=1",
              f"tran {MAX_STEP_S / 10:g} {run.stop_s:.9g} 0 {MAX_STEP_S:g} uic",
              "set wr_singlescale", "set wr_vecnames",
              "wrdata waves.txt " + " ".join(sorted(set(vectors.values()))),
              "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def simulate(run, corner, design, netlist, netlist_path, bench_path, work):
    """Write and run one deck in its own folder; returns the waveform path and the wall time."""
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
    return folder / "waves.txt", wall


# THE CHECK

@dataclass
class Outcome:
    run: Run
    wall_s: float = None
    found: list = None
    verdict: dict = None
    hand: list = None
    error: str = None
    start: Peak = None         # worst oxide figure before SETTLE_S, printed only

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
# A gating run that exceeds the oxide limit for a cause the project lists stands in
# signoff/pending as stress:RUN, its reason starting "worst N.NNN V". It is printed and fails
# nothing while its worst oxide figure stays within LISTED_SLACK_V of that. A worse figure, a
# listed run that now passes, a run that can't be judged and a row naming no run all fail.
LISTED = re.compile(r"^stress:(\S+)\s+worst (\d+(?:\.\d+)?) V\b")
LISTED_SLACK_V = 0.005


def listed_misses(path):
    """{run name: worst oxide volts listed} from the pending list's stress: rows."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise StressError(f"{path} can't be read: {error}") from None
    found = {}
    for line in text.splitlines():
        if not line.startswith("stress:"):
            continue
        match = LISTED.match(line)
        if not match:
            raise StressError(f"{path}: the row {line.split()[0]} does not begin its reason with 'worst N.NNN V'")
        found[match.group(1)] = float(match.group(2))
    return found


def listed_verdicts(outcomes, listed):
    """[(outcome, verdict, fails)] with each listed run judged against its listed figure."""
    names = {outcome.run.name for outcome in outcomes}
    stale = sorted(set(listed) - names)
    if stale:
        raise StressError(f"pending rows {', '.join('stress:' + name for name in stale)} name no run that was made")
    judged = []
    for outcome in outcomes:
        name = outcome.run.name
        if name not in listed:
            judged.append((outcome, "passes" if outcome.passed else "FAILS", not outcome.passed))
        elif outcome.passed:
            judged.append((outcome, f"passes, but stress:{name} is listed as a miss: remove the row", True))
        elif outcome.error or not outcome.hand_holds() or not outcome.verdict["junction_ok"]:
            judged.append((outcome, "FAILS, and not for the listed oxide excess", True))
        else:
            volts = outcome.verdict["oxide"].volts
            if volts > listed[name] + LISTED_SLACK_V:
                judged.append((outcome, f"FAILS: {volts:.3f} V, worse than the listed {listed[name]:.3f} V", True))
            else:
                judged.append((outcome, f"exceeds, listed as stress:{name} ({volts:.3f} V)", False))
    return judged


def hand_applies(run):
    """A held run whose rail is exactly the ratio times VIN, so no charge moves in phase B."""
    return (run.hand_at_s is not None and run.vout is not None
            and math.isclose(run.vout, run.ratio * run.vin, rel_tol=1e-6))


def judge_run(outcome, netlist, names, data, ratings):
    settled = data[:, 0] >= SETTLE_S
    if settled.sum() < 2 or settled.all():
        raise StressError(f"{outcome.run.name}: the waveforms do not start at 0 and run past {SETTLE_S:g} s")
    outcome.found = peaks(netlist, names, data[settled])
    outcome.verdict = judge(outcome.found, *ratings)
    outcome.start = worst(peaks(netlist, names, data[~settled]), "oxide")


def check_run(run, corner, design, netlist, paths, ratings, work):
    outcome = Outcome(run)
    try:
        wave, outcome.wall_s = simulate(run, corner, design, netlist, paths["netlist"], paths["bench"], work)
        names, data = waveforms(wave, run.stop_s)
        judge_run(outcome, netlist, names, data, ratings)
        if hand_applies(run):
            outcome.hand = hand_check(netlist, names, data, design, run.ratio, run.vin, run.hand_at_s)
    except (StressError, KitError) as error:
        outcome.error = str(error)
    except Exception as error:
        outcome.error = f"{run.name}: the check crashed ({type(error).__name__}: {error})"
    return outcome


def check(design, spec, netlist_path, bench_path, work, jobs=2, kinds=("load", "enable", "ratio"),
          progress=print):
    netlist = read_netlist(netlist_path, design.name)
    if "load" in kinds and not Path(bench_path).is_file():
        raise StressError(f"{bench_path} is missing; run make netlist first")
    corners = {corner.name: corner for corner in locked_corners(spec.limits_path)}
    runs = run_set(design, spec, kinds)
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
             f"have no body terminal and are not judged, and its {netlist.parasitics} parasitic capacitors "
             f"are not devices. Time step 1 ns or less throughout, {jobs} runs at a time, one ngspice "
             f"thread each. Every figure is taken from {SETTLE_S * 1e6:g} us on, with EN still low there.", "",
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
        steps = " > ".join(str(ratio) for _, ratio in run.ratios)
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
                  f"The first {SETTLE_S * 1e6:g} us of each run, with EN low, is the start from uic and is not "
                  f"judged. Its worst oxide figure over all runs is {peak.volts:.3f} V ({peak.device.label()}, "
                  f"{peak.pair}, {_us(peak.at_s)} us, {worst_start.run.name})."]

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

    lines += ["", "## Runs", "", "| Run | Gating | Stop (us) | Wall time (s) |", "|---|---|---:|---:|"]
    for outcome in outcomes:
        wall = f"{outcome.wall_s:.0f}" if outcome.wall_s is not None else "none"
        lines.append(f"| {outcome.run.name} | {'yes' if outcome.run.gating else 'no, printed only'} | "
                     f"{outcome.run.stop_s * 1e6:.1f} | {wall} |")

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
