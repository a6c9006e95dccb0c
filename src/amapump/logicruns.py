"""Transistor-level runs of the extracted logic strip driving the extracted switch strip and array."""

import math
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import deadtime
from .chargeflow import conduction
from .corners import locked_corners, model_lines
from .logic import RATIO_CODES

CELLS = ("logic_strip", "switch_strip", "cap_array")
RUN_CORNERS = ("tt_27", "ss_0", "ff_60")
RAILS = (0.9, 1.2, 1.8)
EDGE_S = 1e-9                  # CLK edges
MAX_STEP_S = 1e-9              # time step ceiling, so every switching edge is resolved to 1 ns or better
CONDUCTS_V = 0.3               # gate overdrive past which a switch counts as conducting
CONTROL_BAND = 0.10            # the sizing model against the extracted strip and top wiring
# VIN of each ratio in the dead-time runs at each rail: N x VIN at or above the rail
# sources whose currents the leakage run reads: the strip's supply, its return and its inputs
LEAK_SOURCES = ("vlog", "vss", "ven", "vclk", "vr1", "vr0")
DEAD_TIME_VIN = {0.9: {2: 0.45, 3: 0.3, 4: 0.3}, 1.2: {2: 0.6, 3: 0.45, 4: 0.35}, 1.8: {3: 0.6, 4: 0.45}}


class RunError(RuntimeError):
    pass


@dataclass
class Run:
    name: str
    corner: str
    vout: float
    vin: float
    periods: int
    ratios: list               # (time, ratio) steps of the RATIO pins, the first at 0
    enable_s: float            # EN rises here
    start: str = "charged"     # flying capacitors charged to VIN, or "empty" at 0 V
    ideal: bool = False        # ideal switches driven by ideal phases instead of the strips
    kind: str = "tran"         # tran or op
    vins: dict = None          # VIN of each ratio, stepped with RATIO, where VIN follows the ratio
    dead_s: float = 0.0        # dead time of the ideal phases


# DECKS

def _ports(path, cell):
    text = Path(path).read_text()
    found = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", text, re.M)
    if not found:
        raise RunError(f"{path} holds no subcircuit {cell}")
    return found.group(1).split()


def _steps(run, level, edge=EDGE_S):
    """PWL source that holds level(ratio) and steps with each RATIO change."""
    points = [f"0 {level(run.ratios[0][1]):g}"]
    for (time, ratio), (_, before) in zip(run.ratios[1:], run.ratios):
        points += [f"{time:.9g} {level(before):g}", f"{time + edge:.9g} {level(ratio):g}"]
    return "PWL(" + " ".join(points) + ")"


def _bit(run, index):
    return _steps(run, lambda ratio: run.vout * int(RATIO_CODES[ratio][-1][index]))


def probes(design):
    nets = ["clk", "vin", "vout"] + [s.gate.lower() for s in design.switches]
    nets += [n.lower() for n in design.topology["nodes"] if n not in ("VIN", "VOUT", "VSS")]
    return [f"v({net})" for net in nets] + ["i(vout)", "i(vlog)", "i(vin)"]


def deck(design, run, corner, extracted, folder):
    """The ngspice deck of one run."""
    period = 1.0 / design.clock_hz
    tstop = run.enable_s + run.periods * period
    # an operating point at pA needs tighter tolerances than ngspice's defaults; a gmin
    # of 1e-14 S lets it converge at every corner and adds pA at most
    options = (".option gmin=1e-14 abstol=1e-15 reltol=1e-4 vntol=1e-9" if run.kind == "op"
               else ".option gmin=1e-15")
    lines = [f"* logic strip run {run.name}", *model_lines(corner.process, corner.res, corner.cap),
             f".temp {corner.temp:g}", options]
    nets = {"VOUT": "vout", "VIN": "vin", "VSS": "vss"}
    for cell in CELLS:
        path = Path(extracted) / f"{design.cell(cell)}.spice"
        if not path.is_file():
            raise RunError(f"{path} is missing; run signoff extract first")
        if run.ideal and cell == "logic_strip":
            continue
        # the strip's own leakage is taken alone, its far-terminal pins on VSS, because
        # the floating flying capacitors leave the whole stage's operating point ill-conditioned
        if run.kind == "op" and cell != "logic_strip":
            continue
        lines.append(f".include {path.resolve()}")
        ports = _ports(path, design.cell(cell))
        if cell == "logic_strip":
            far = {s.b for s in design.switches} if run.kind == "op" else set()
            mapped = ["vlog" if port == "VOUT" else "vss" if port in far else port.lower() for port in ports]
        elif cell == "switch_strip" and run.ideal:
            continue
        else:
            mapped = [nets.get(port, port.lower()) for port in ports]
        lines.append(f"X{cell.upper()} {' '.join(mapped)} {design.cell(cell)}")
    if run.ideal:
        lines += _ideal_switches(design, run, period)

    lines += ["VSS vss 0 0", f"VOUT vout 0 {run.vout:g}", f"VLOG vlog 0 {run.vout:g}", f"VIN vin 0 {_steps(run, lambda ratio: run.vins[ratio]) if run.vins else f'{run.vin:g}'}",
              f"VCLK clk 0 PULSE(0 {run.vout:g} {period / 4:.9g} {EDGE_S:g} {EDGE_S:g} "
              f"{period / 2 - EDGE_S:.9g} {period:.9g})",
              "VEN en 0 0" if run.kind == "op" else
              f"VEN en 0 PWL(0 0 {run.enable_s:.9g} 0 {run.enable_s + EDGE_S:.9g} {run.vout:g})",
              f"VR1 ratio1 0 {_bit(run, 0)}",
              f"VR0 ratio0 0 {_bit(run, 1)}"]
    top = run.vin if run.start == "charged" else 0.0
    caps = [name for name, _ in design.capacitors]
    if run.kind != "op":
        lines.append(".ic " + " ".join(f"v({c.lower()}t)={top:g} v({c.lower()}b)=0" for c in caps))

    wave = folder / f"{run.name}.txt"
    control = [".control", "set num_threads=1", "set numdgt=15"]
    if run.kind == "op":
        control += ["op", "print " + " ".join(f"i({source})" for source in LEAK_SOURCES)]
    else:
        control += [f"tran {MAX_STEP_S / 10:g} {tstop:.9g} 0 {MAX_STEP_S:g} uic",
                    "set wr_singlescale", "set wr_vecnames",
                    f"wrdata {wave.name} " + " ".join(probes(design) if not run.ideal else _ideal_probes(design))]
    control += ["quit", ".endc"]
    return "\n".join(lines + control + [".end", ""])


def _ideal_switches(design, run, period):
    """Every switch an ideal one, closed by its phase, with the run's dead time."""
    table = conduction(design.topology)
    dead = run.dead_s
    lines = [".model ideal sw(ron=1 roff=1e13 vt=0.5 vh=0.1)",
             f"VPA pa 0 PULSE(0 1 {period / 4 + dead:.9g} {EDGE_S:g} {EDGE_S:g} {period / 2 - 2 * dead:.9g} {period:.9g})",
             f"VPB pb 0 PULSE(0 1 {3 * period / 4 + dead:.9g} {EDGE_S:g} {EDGE_S:g} {period / 2 - 2 * dead:.9g} "
             f"{period:.9g})"]
    ratio = run.ratios[0][1]
    for switch in design.switches:
        phases = table[switch.name].get(ratio, set())
        control = {frozenset(): "0", frozenset("A"): "v(pa)", frozenset("B"): "v(pb)",
                   frozenset("AB"): "1"}[frozenset(phases)]
        lines.append(f"B{switch.name} c_{switch.name.lower()} 0 V = {control}")
        lines.append(f"S{switch.name} {switch.a.lower()} {switch.b.lower()} c_{switch.name.lower()} 0 ideal")
    return lines


def _ideal_probes(design):
    return ["v(vin)", "v(vout)"] + [f"v({n.lower()})" for n in design.topology["nodes"]
                                    if n not in ("VIN", "VOUT", "VSS")] + ["i(vout)", "i(vin)"]


def simulate(design, run, corner, extracted, folder):
    """Write and run one deck in its own folder; returns the waveform path or the op output."""
    folder = Path(folder) / run.name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck(design, run, corner, extracted, folder))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode or re.search(r"^(Error|.*simulation\(s\) aborted)", result.stdout + result.stderr, re.M):
        raise RunError(f"{run.name}: ngspice failed, see {folder / 'run.log'}")
    if run.kind == "op":
        # ngspice prints the last iterate even when every stepping method failed
        if "source stepping failed" in result.stdout + result.stderr:
            raise RunError(f"{run.name}: the operating point did not converge, see {folder / 'run.log'}")
        found = dict(re.findall(r"^(i\(\w+\))\s*=\s*([-+0-9.eE]+)", result.stdout, re.M))
        if any(f"i({source})" not in found for source in LEAK_SOURCES):
            raise RunError(f"{run.name}: no operating point in {folder / 'run.log'}")
        return {key: float(value) for key, value in found.items()}
    return folder / f"{run.name}.txt"


# MEASUREMENTS

def ratio_windows(design, run):
    """(start, end, ratio) of each stretch with one latched ratio; RATIO is taken at phase A's start.

    The old ratio's stretch runs on to the middle of the first phase A of the
    new one, so the hand-over out of the old phase B is judged by the old
    ratio's pairs and the next one by the new ratio's.
    """
    period = 1.0 / design.clock_hz
    tstop = run.enable_s + run.periods * period
    edges = [period / 4 + k * period for k in range(int(tstop / period) + 2)]
    windows = []
    current = run.ratios[0][1]
    start = 0.0
    for edge in edges:
        latched = [ratio for time, ratio in run.ratios if time <= edge][-1]
        if latched != current:
            windows.append((start, edge + period / 4, current))
            start, current = edge + period / 4, latched
    windows.append((start, tstop, current))
    return windows


def dead_time_results(design, path, run):
    """Dead-time results of a waveform file, each window checked with its latched ratio's pairs."""
    names, data = deadtime.read_waveforms(path)
    times = data[:, 0]
    period = 1.0 / design.clock_hz
    if times[-1] < run.enable_s + run.periods * period * 0.999:
        raise deadtime.WaveformError(f"{path}: ends at {times[-1]:.3g} s, before the run's stop")
    results = []
    for start, end, ratio in ratio_windows(design, run):
        window = (times >= max(start, run.enable_s)) & (times <= end)
        if window.sum() < 2:
            continue
        t = times[window]
        intervals = {}
        for switch in design.switches:
            def trace(net):
                if net == "VSS":
                    return np.zeros(len(t))
                return deadtime.trace(names, data, f"v({net.lower()})")[window]
            intervals[switch.name] = deadtime.conducting(t, trace(switch.gate), trace(switch.a), trace(switch.b),
                                                         switch.kind, CONDUCTS_V)
        results += deadtime.dead_times(t, intervals, deadtime.forbidden_pairs(design.topology, [ratio]))
    return results


def boost_figures(design, path, run):
    """Least gate-source voltage of each boosted switch at the middle of its on phases, and peaks."""
    names, data = deadtime.read_waveforms(path)
    t = data[:, 0]
    period = 1.0 / design.clock_hz
    table = conduction(design.topology)
    spec = {s["name"]: s for s in design.topology["switches"]}
    vin = deadtime.trace(names, data, "v(vin)")
    result = {}
    first_a = run.enable_s + ((period / 4 - run.enable_s) % period)
    for switch in design.switches:
        if spec[switch.name].get("drive") != "boost":
            continue
        gate = deadtime.trace(names, data, f"v({switch.gate.lower()})")
        far = deadtime.trace(names, data, f"v({switch.b.lower()})")
        ratio = [r for time, r in run.ratios if time <= run.enable_s][-1]
        phases = table[switch.name].get(ratio, set())
        middles = []
        for k in range(run.periods + 1):
            for phase, offset in (("A", period / 2), ("B", period)):
                if phase in phases:
                    middle = first_a + k * period + offset - period / 4
                    if run.enable_s < middle < t[-1]:
                        middles.append(middle)
        vgs = [float(np.interp(m, t, gate - np.minimum(vin, far))) for m in middles]
        first = (t >= first_a) & (t < first_a + period)
        later = (t >= first_a + period)
        result[switch.name] = {
            "parked": phases == {"A", "B"},
            "vgs_on_min": min(vgs) if vgs else None,
            "vgs_peak_first": float(np.max((gate - np.minimum(vin, far))[first])) if first.any() else None,
            "vgd_peak_first": float(np.max((gate - np.maximum(vin, far))[first])) if first.any() else None,
            "vgs_peak_later": float(np.max((gate - np.minimum(vin, far))[later])) if later.any() else None,
            "vgd_peak_later": float(np.max((gate - np.maximum(vin, far))[later])) if later.any() else None,
        }
    return result


def average_current(path, vector, start, end):
    """Mean current into a source over [start, end], in A, positive out of its + terminal."""
    names, data = deadtime.read_waveforms(path)
    t = data[:, 0]
    if t[-1] < end * 0.999 or t[0] > start:
        raise deadtime.WaveformError(f"{path}: does not span {start:.3g} to {end:.3g} s")
    current = -deadtime.trace(names, data, vector)
    inside = (t >= start) & (t <= end)
    grid = np.concatenate(([start], t[inside], [end]))
    values = np.interp(grid, t, current)
    return float(np.trapezoid(values, grid) / (end - start))


# THE RUN SET

def run_set(design, which, corners, spec):
    """The runs of each kind asked for; the design points and dead time are the specification's."""
    period = 1.0 / design.clock_hz
    start = period / 4 - 0.5e-6 if period / 4 > 1e-6 else period / 4
    runs = []
    if "deadtime" in which:
        t = lambda k, phase: start + 0.5e-6 + k * period + (period / 4 if phase == "A" else 3 * period / 4)
        for corner in corners:
            for vout in RAILS:
                # each ratio runs from a VIN at which it charges the rail, so no node is
                # pumped below VSS; ratio 2 never reaches a 1.8 V rail and is left out there
                vins = DEAD_TIME_VIN[vout]
                ratios = [r for r in (2, 3, 4) if r in vins]
                order = [ratios[k % len(ratios)] for k in range(7)]
                times = [0.0, t(1, "A"), t(2, "B"), t(4, "A"), t(5, "B"), t(6, "A"), t(7, "B")]
                steps = list(zip(times, order))
                runs.append(Run(f"deadtime_{corner}_{vout:g}", corner, vout, vins[order[0]], 9, steps, start,
                                vins=vins))
    if "boost" in which:
        for corner in corners:
            for vin, ratio in ((0.30, 4), (0.45, 4), (0.45, 3), (0.60, 3)):
                runs.append(Run(f"boost_{corner}_{vin:g}_r{ratio}", corner, 1.2, vin, 3, [(0.0, ratio)], start))
    if "stress" in which:
        for corner in corners:
            runs.append(Run(f"stress_{corner}", corner, 1.8, 0.6, 3, [(0.0, 3)], start, start="empty"))
    if "leak" in which:
        for corner in corners:
            runs.append(Run(f"leak_{corner}", corner, 1.2, 0.0, 0, [(0.0, 3)], 1.0, kind="op"))
    if "points" in which:
        for corner in [c for c in corners if c == "ss_0"] or corners[:1]:
            for point in spec.design_points:
                for ideal in (False, True):
                    tag = "ideal" if ideal else "drivers"
                    runs.append(Run(f"point_{point.name}_{tag}_{corner}", corner, point.vout, point.vin, 8,
                                    [(0.0, point.ratio)], start, ideal=ideal, dead_s=spec.dead_time_s))
    return runs


def corner_table(limits):
    found = {corner.name: corner for corner in locked_corners(limits)}
    return found


def execute(design, runs, limits, extracted, folder, jobs=1, progress=print):
    """Run every deck, jobs at a time, one ngspice thread each; returns {run name: output}."""
    corners = corner_table(limits)
    missing = sorted({run.corner for run in runs} - set(corners))
    if missing:
        raise RunError(f"corners {', '.join(missing)} are not in {limits}")

    def one(run):
        output = simulate(design, run, corners[run.corner], extracted, folder)
        progress(f"done {run.name}")
        return run.name, output

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        return dict(pool.map(one, runs))


# WIRING OF THE EXTRACTED STRIP

def wiring(extracted_netlist):
    """{net: farads} of wiring capacitance on each net of an extracted netlist (Magic's Cw cards)."""
    from .control import ControlError, read_wiring
    try:
        return read_wiring(extracted_netlist)
    except ControlError as error:
        raise RunError(str(error)) from None


def wiring_summary(design, extracted, ratio=3):
    """The extracted strip's wiring in the sizing tool's terms, at one ratio.

    Returns the count of gate outputs that switch every period outside the
    phase bus (drivers and delay stages among them, and two for each flop),
    the mean wiring of those nets, the phase bus's wiring and the mean wiring
    on each boosted switch's gate and boost capacitor top.
    """
    from .logic import build, toggling
    netlist = build(design)
    caps = wiring(Path(extracted) / f"{design.cell('logic_strip')}.spice")
    busy = toggling(netlist, ratio)
    outputs = {g.net[pin]: g for g in netlist.gates for pin in ("Y", "D") if pin in g.net and g.cell != "dffr"}
    logic = sorted(net for net in busy if net in outputs and net not in netlist.bus)
    # each flop's master and slave nodes switch with its clock
    flops = sum(1 for g in netlist.gates if g.cell == "dffr")
    boosted = [s for s in design.switches
               if any(t["name"] == s.name and t.get("drive") == "boost" for t in design.topology["switches"])]
    boost_nodes = [caps.get(s.gate, 0.0) + caps.get(f"bt_{s.name.lower()}", 0.0) for s in boosted]
    return {
        "logic_gates": len(logic) + 2 * flops,
        "wiring_per_gate_f": sum(caps.get(net, 0.0) for net in logic) / max(len(logic), 1),
        "phase_bus_f": sum(caps.get(net, 0.0) for net in netlist.bus),
        "boost_wiring_f": sum(boost_nodes) / max(len(boost_nodes), 1),
        "total_f": sum(value for net, value in caps.items() if net not in ("VOUT", "VSS")) / 2,
    }


def leakage(currents):
    """Current that the strip leaks from VOUT, in A: its return into VSS less what its inputs deliver."""
    return currents["i(vss)"] + sum(currents[f"i({source})"] for source in ("ven", "vclk", "vr1", "vr0"))


# CONTROL CURRENT, PREDICTED

def predicted_control(spec_path, design, corner, ratio, vin, vout):
    """The sizing model's control current from VOUT, in A, with the rail held at vout, at one corner."""
    from .size import prepare
    _, model, space = prepare(spec_path, ["tt", "ss", "ff"], [0, 27, 60])
    names = [(c.process, c.temp) for c in model.devices.corners]
    if (corner.process, corner.temp) not in names:
        raise RunError(f"the sizing model has no corner {corner.name}")
    index = names.index((corner.process, corner.temp))
    x = space.encode(design)
    if x is None:
        raise RunError("the committed sizing lies off the sizing tool's search space")
    candidates = space.decode(np.atleast_2d(x))[0]
    point = model.held_point(candidates, ratio, vin, vout, np.array([design.clock_hz], dtype=float))
    return float(np.atleast_2d(point["control"])[0, index])


def control_verdict(extracted, predicted):
    """Extracted over predicted control current, and whether it lies within the band."""
    if not (math.isfinite(extracted) and math.isfinite(predicted)) or extracted <= 0 or predicted <= 0:
        return float("nan"), False
    ratio = extracted / predicted
    return ratio, abs(ratio - 1) <= CONTROL_BAND


def top_wiring_current(design, extracted_dir, ratio, vin, vout):
    """A of the top cell's own wiring on the gates that switch at a ratio, at C x V x f.

    A gate's wiring in the extracted pump less what the two strips' own extractions
    hold on it; a boosted gate swings to VIN + VOUT.
    """
    from .control import ControlError, gate_wires, read_wiring
    folder = Path(extracted_dir)
    try:
        split = gate_wires(design, read_wiring(folder / f"{design.name}.spice"),
                           read_wiring(folder / f"{design.cell('logic_strip')}.spice"),
                           read_wiring(folder / f"{design.cell('switch_strip')}.spice"))
    except ControlError as error:
        raise RunError(str(error)) from None
    phases = conduction(design.topology)
    drives = {s["name"]: s.get("drive") for s in design.topology["switches"]}
    total = 0.0
    for switch in design.switches:
        if phases[switch.name].get(ratio, set()) in ({"A"}, {"B"}):
            swing = vout + vin if drives[switch.name] == "boost" else vout
            total += split[switch.name]["top_f"] * swing * design.clock_hz
    return total


# REPORT

def _ns(value):
    return "n/a" if value is None else f"{value:.2f}"


def report(design, runs, outputs, spec, spec_path, generator, extracted_dir=None):
    """Markdown report and the list of misses."""
    period = 1.0 / design.clock_hz
    by_name = {run.name: run for run in runs}
    lines = [f"# Logic strip runs of {design.name}", "",
             f"Generated by `{generator}`; the extracted logic strip, switch strip and capacitor array "
             f"at {design.clock_hz / 1e3:g} kHz, one ngspice thread a run.", ""]
    misses = []
    limits, logic_limits = spec.limits_path, spec.logic
    shares = {point.name: point.share_of_ideal for point in spec.design_points}
    dead_limit = logic_limits["dead_time_min_ns"]

    dead = [r for r in runs if r.name.startswith("deadtime")]
    if dead:
        lines += ["## Dead time", "",
                  f"Every pair that must never conduct together, at ratios 2, 3 and 4 and through a RATIO "
                  f"change in each phase. A switch conducts once its gate is {CONDUCTS_V:g} V past its "
                  f"source. Limit {dead_limit:g} ns.", "",
                  "| Corner | VOUT (V) | VIN (V) | Least dead time (ns) | Pair | At (us) | Unexercised pairs |",
                  "|---|---:|---:|---:|---|---:|---:|"]
        for run in dead:
            results = dead_time_results(design, outputs[run.name], run)
            verdict = deadtime.check(results, dead_limit)
            worst = verdict.worst
            pair = f"{worst.s} / {worst.t}" if worst else "none"
            lines.append(f"| {run.corner} | {run.vout:g} | {run.vin:g} | {_ns(worst.least_ns if worst else None)} | "
                         f"{pair} | {worst.at_s * 1e6:.3f} | {len(verdict.unexercised)} |" if worst else
                         f"| {run.corner} | {run.vout:g} | {run.vin:g} | n/a | none | n/a | {len(verdict.unexercised)} |")
            if not verdict.passed:
                misses.append(f"dead time {_ns(worst.least_ns if worst else None)} ns ({pair}) at {run.corner}, "
                              f"VOUT {run.vout:g} V, under the {dead_limit:g} ns limit")
        lines.append("")

    boost = [r for r in runs if r.name.startswith("boost")]
    if boost:
        names = [s.name for s in design.switches if s.gate and any(
            sw["name"] == s.name and sw.get("drive") == "boost" for sw in design.topology["switches"])]
        lines += ["## Bootstrapped gates", "",
                  "Least gate-source voltage at the middle of each on phase, VOUT held at 1.2 V. A parked "
                  "switch (P) is held near VOUT without boost.", "",
                  "| Corner | VIN (V) | Ratio | " + " | ".join(f"{n} (V)" for n in names) + " |",
                  "|---|---:|---:|" + "---:|" * len(names)]
        for run in boost:
            figures = boost_figures(design, outputs[run.name], run)
            cells = []
            for name in names:
                entry = figures[name]
                value = entry["vgs_on_min"]
                cells.append(("n/a" if value is None else f"{value:.3f}") + (" P" if entry["parked"] else ""))
            lines.append(f"| {run.corner} | {run.vin:g} | {run.ratios[0][1]} | " + " | ".join(cells) + " |")
        lines.append("")

    stress = [r for r in runs if r.name.startswith("stress")]
    if stress:
        lines += ["## Gate stress of the bootstrapped switches", "",
                  "VOUT 1.8 V, VIN 0.6 V, ratio 3, every flying capacitor at 0 V when EN rises (first "
                  "period) and the periods after it. Time step 1 ns or less. Oxide limit 1.95 V.", "",
                  "| Corner | Switch | Vgs first (V) | Vgd first (V) | Vgs later (V) | Vgd later (V) |",
                  "|---|---|---:|---:|---:|---:|"]
        for run in stress:
            figures = boost_figures(design, outputs[run.name], run)
            for name, entry in figures.items():
                peaks = [entry[k] for k in ("vgs_peak_first", "vgd_peak_first", "vgs_peak_later", "vgd_peak_later")]
                lines.append(f"| {run.corner} | {name} | " + " | ".join(_ns(v).replace("n/a", "n/a") for v in peaks)
                             + " |")
                worst = max(v for v in peaks if v is not None)
                if worst > 1.95:
                    misses.append(f"{name} gate oxide {worst:.3f} V at {run.corner}, VOUT 1.8 V, over 1.95 V")
        lines.append("")

    control = [r for r in boost if r.corner == "tt_27" and r.vin == 0.45 and r.ratios[0][1] == 3]
    if control:
        run = control[0]
        end = run.enable_s + run.periods * period
        measured = average_current(outputs[run.name], "i(vlog)", end - period, end)
        corners = corner_table(limits)
        predicted = predicted_control(spec_path, design, corners["tt_27"], 3, 0.45, run.vout)
        if extracted_dir is None:
            raise RunError("the control current needs the extracted pump for the top cell's gate wiring")
        top = top_wiring_current(design, extracted_dir, 3, 0.45, run.vout)
        ratio, holds = control_verdict(measured + top, predicted)
        lines += ["## Control current", "",
                  f"Mean current from VOUT into the logic strip over the last period at tt, 27 C, VIN 0.45 V, "
                  f"ratio 3, VOUT held at {run.vout:g} V, and the top cell's gate wiring at C x V x f (a boosted "
                  "gate swung to VIN + VOUT), against the sizing tool's control current at the same point.", "",
                  "| Strip supply (nA) | Top-cell gate wiring (nA) | Sum (nA) | Predicted (nA) | Sum / predicted |",
                  "|---:|---:|---:|---:|---:|",
                  f"| {measured * 1e9:.1f} | {top * 1e9:.1f} | {(measured + top) * 1e9:.1f} | {predicted * 1e9:.1f} | "
                  f"{ratio:.3f} |", ""]
        if not holds:
            misses.append(f"control current {(measured + top) * 1e9:.1f} nA against {predicted * 1e9:.1f} nA "
                          f"predicted, outside {100 * CONTROL_BAND:g} %")

    leak = [r for r in runs if r.name.startswith("leak")]
    if leak:
        budget = logic_limits["leakage_budget_na"]
        lines += ["## Leakage with EN low", "",
                  f"Operating point of the strip alone with EN and CLK low, VOUT 1.2 V and the far-terminal "
                  f"pins on VSS. Budget {budget:g} nA at ff, 60 C. The leakage is taken where it returns to "
                  f"VSS, less what the input pins deliver: the supply's own reading, in the last column, "
                  f"missed the sum of the currents by up to 11 nA in trial runs, while the VSS return moved "
                  f"by a few pA between the tolerances tried, with gmin up to 1e-14 S.", "",
                  "| Corner | Logic strip from VOUT (nA) | Supply as read (nA) |", "|---|---:|---:|"]
        for run in leak:
            logic_na = leakage(outputs[run.name]) * 1e9
            lines.append(f"| {run.corner} | {logic_na:.3f} | {-outputs[run.name]['i(vlog)'] * 1e9:.3f} |")
            if run.corner == "ff_60" and logic_na > budget:
                misses.append(f"logic strip leakage {logic_na:.3f} nA at ff_60, over {budget:g} nA")
        lines.append("")

    points = [r for r in runs if r.name.startswith("point_") and not r.ideal]
    if points:
        lines += ["## Design points", "",
                  "Mean charging current into the held rail over the last two periods, the stage with these "
                  "drivers against the same stage with ideal switches and ideal phases.", "",
                  "| Point | Corner | Ratio | VIN (V) | VOUT (V) | Drivers (nA) | Ideal (nA) | Share |",
                  "|---|---|---:|---:|---:|---:|---:|---:|"]
        for run in points:
            ideal_run = by_name[run.name.replace("_drivers_", "_ideal_")]
            end = run.enable_s + run.periods * period
            real = average_current(outputs[run.name], "i(vout)", end - 2 * period, end)
            ideal = average_current(outputs[ideal_run.name], "i(vout)", end - 2 * period, end)
            # current into the rail is current out of the source's + terminal reversed
            real, ideal = -real, -ideal
            share = real / ideal if ideal > 0 else float("nan")
            label = run.name.split("_drivers_")[0].removeprefix("point_")
            lines.append(f"| {label} | {run.corner} | {run.ratios[0][1]} | {run.vin:g} | {run.vout:g} | "
                         f"{real * 1e9:.1f} | {ideal * 1e9:.1f} | {share:.2f} |")
            if not share >= shares[label]:
                misses.append(f"{label} at {run.corner}: {real * 1e9:.1f} nA against {ideal * 1e9:.1f} nA ideal "
                              f"({share:.2f} of it)")
        lines.append("")

    summary = wiring_summary(design, extracted_dir) if extracted_dir else None
    if summary:
        lines += ["## Wiring of the extracted strip", "",
                  "In the sizing tool's terms, from the extracted netlist at ratio 3.", "",
                  "| Figure | Value |", "|---|---:|",
                  f"| Gate outputs switching every period, outside the bus | {summary['logic_gates']} |",
                  f"| Their mean wiring | {summary['wiring_per_gate_f'] * 1e15:.1f} fF |",
                  f"| Phase bus wiring | {summary['phase_bus_f'] * 1e15:.1f} fF |",
                  f"| Wiring on a boosted gate and its capacitor top, mean | {summary['boost_wiring_f'] * 1e15:.1f} fF |",
                  f"| All signal wiring | {summary['total_f'] * 1e15:.0f} fF |", ""]

    lines += ["## Misses", ""] + ([f"- {miss}" for miss in misses] or ["None."]) + [""]
    return "\n".join(lines), misses
