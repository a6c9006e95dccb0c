"""One point of each load and leak figure against the sizing model and a second simulation."""

import math
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import deadtime
from .bench_parameters import BenchParameterError, load_clock, load_point, sized_model, start_voltages
from .chargeflow import conduction
from .corners import model_lines
from .design import DesignError

# The ideal-phase run carries the model's control current as a plain load and drives the gates from
# ideal sources, so its Pin leaves out the boost charge drawn from VIN; 35 % still catches a factor of 2.
# Pout moves only with Vout, which the plate drop and the control current shift by a few percent.
# Ileak is the disabled stage's leakage plus the logic strip's, each run alone, and they share no
# path but the boost cells' far terminals.
TOLERANCE = {"pin": 0.35, "pout": 0.10, "ileak": 0.25}
BAND = {"vout": 0.010, "efficiency": 2.0}      # V, and percentage points
UNITS = {"pin": "nW", "pout": "nW", "ileak": "nA", "vout": "V", "efficiency": "%"}
SHOWN = {"vout": (1e3, "mV"), "efficiency": (1.0, "points")}     # scale and unit of a difference
PLACES = {"vout": 4, "efficiency": 2}          # decimals of a load point in the report
LEAK_CORNER = "ff_60"
LEAK_VIN = 0.0
SETTLE_PERIODS = 10
WINDOW_PERIODS = 10
STEPS_PER_PERIOD = 200
EDGE_S = 2e-9
TIMEOUT_S = 900
FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
FAILED_RUN = re.compile(r"^(Error|.*simulation\(s\) aborted|.*Transient op)", re.M | re.I)


class CompareError(DesignError):
    """A comparison that can't be made; the message says why."""


@dataclass(frozen=True)
class Comparison:
    figure: str
    where: str
    bench: float
    reference: float
    against: str
    tolerance: float

    @property
    def ratio(self):
        return self.bench / self.reference if self.reference else math.inf

    @property
    def holds(self):
        # a reference or bench value of the wrong sign fails however close it lies
        return (self.bench > 0 and self.reference > 0
                and abs(self.bench - self.reference) <= self.tolerance * self.reference)


@dataclass(frozen=True)
class Band:
    """A bench figure against its prediction, within an absolute band in the figure's own unit."""
    figure: str
    where: str
    bench: float
    reference: float
    against: str
    band: float
    point: str                 # corner and load, the end of its key

    @property
    def difference(self):
        return self.bench - self.reference

    @property
    def holds(self):
        return abs(self.bench - self.reference) <= self.band


# THE BENCH'S OWN FIGURES

def run_folder(runs, corner, conditions):
    """The folder of one run, named as signoff names it: the corner, then each condition in name order."""
    name = "_".join([corner] + [f"{key}_{value}" for key, value in sorted(conditions.items())])
    return Path(runs) / name


def bench_figures(folder, wanted):
    """{name: value} of the figures a run printed, each as 'name = number' on a line of its own."""
    log = Path(folder) / "run.log"
    try:
        text = log.read_text()
    except FileNotFoundError:
        raise CompareError(f"{log} is missing; run the bench first") from None
    except (OSError, UnicodeDecodeError) as error:
        raise CompareError(f"{log} can't be read: {error}") from None
    failed = FAILED_RUN.search(text)
    if failed:
        raise CompareError(f"{log}: the run failed ({failed.group(0).strip()})")
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) not in wanted:
            continue
        name, word = match.groups()
        try:
            value = float(word)
        except ValueError:
            raise CompareError(f"{log}: {name} is printed as {word!r}, not a number") from None
        if not math.isfinite(value):
            raise CompareError(f"{log}: {name} is {word}")
        if name in found and found[name] != value:
            raise CompareError(f"{log}: {name} is printed twice, as {found[name]:g} and {value:g}")
        found[name] = value
    missing = [name for name in wanted if name not in found]
    if missing:
        raise CompareError(f"{log}: no {', '.join(missing)} printed")
    return found


def netlist_kind(folder, design):
    """schematic where the run's top cell is made of instances of the cells, extracted where it is flat."""
    cells = Path(folder) / "cells.spice"
    try:
        text = cells.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CompareError(f"{cells} can't be read: {error}") from None
    top = re.search(rf"^\.subckt\s+{re.escape(design.name)}\s.*?^\.ends", text, re.M | re.S | re.I)
    if not top:
        raise CompareError(f"{cells} holds no subcircuit {design.name}")
    array = design.cell("cap_array")
    instanced = re.search(rf"^X\S*\s.*\s{re.escape(array)}\s*$", top.group(0), re.M | re.I)
    return "schematic" if instanced else "extracted"


# SECOND SIMULATIONS

# the kit's models are read as sign-off reads them, in ngspice's HSPICE-compatible mode
SPICE_INIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"


def _ngspice(folder, name, deck):
    if shutil.which("ngspice") is None:
        raise CompareError("ngspice is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICE_INIT)
    (folder / f"{name}.sp").write_text(deck)
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                                timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise CompareError(f"{folder / name}.sp: ngspice ran past {TIMEOUT_S} s") from None
    text = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(text)
    failed = FAILED_RUN.search(text)
    if result.returncode or failed:
        reason = failed.group(0).strip() if failed else f"exit status {result.returncode}"
        raise CompareError(f"{folder / name}.log: ngspice failed ({reason})")
    return text


def _cell_files(design, cells, folder):
    paths = []
    for cell in cells:
        path = folder / f"{design.cell(cell)}.spice"
        if not path.is_file():
            raise CompareError(f"{path} is missing")
        paths.append(path.resolve())
    return paths


def _stage_lines(design, folder):
    """The capacitor array and the switch strip, their internal nets named as in the pump."""
    cells = ["unit_cap", "cap_array", "switch_strip"] if (folder / f"{design.cell('unit_cap')}.spice").is_file() \
        else ["cap_array", "switch_strip"]
    lines = [f".include {path}" for path in _cell_files(design, cells, folder)]
    nodes = [n.lower() for n in design.topology["nodes"]]
    gates = [s.gate.lower() for s in design.switches]
    caps = " ".join(f"{name.lower()}t {name.lower()}b" for name, _ in design.capacitors)
    lines += [f"XARRAY {caps} vss {design.cell('cap_array')}",
              f"XSTRIP {' '.join(nodes + gates)} {design.cell('switch_strip')}",
              "VSS vss 0 0"]
    return lines


def ideal_load_run(design, corner, netlists, work, ratio, vin, iload, control, start, dead, storage_f):
    """Pin and Pout of the stage driven by ideal phases, loaded by iload plus the model's control current."""
    clock = load_clock(design, iload)
    period = 1.0 / clock
    high = period / 2 - 2 * dead - EDGE_S
    table = conduction(design.topology)
    drives = {s["name"]: s.get("drive") for s in design.topology["switches"]}
    vout, caps = start
    lines = [f"* ideal-phase load run at {corner.name}", *model_lines(corner.process, corner.res, corner.cap),
             f".temp {corner.temp:g}", ".option gmin=1e-15 method=gear"]
    lines += _stage_lines(design, Path(netlists))
    # input charge integrated inside the simulation, 1 V for 1 nC, as in the load bench
    lines += [f"VIN vin 0 {vin:g}", "FQIN 0 qin VIN -1", "CQIN qin 0 1n", "RQIN qin 0 1e15",
              f"CSTORE vout 0 {storage_f:g}", f"ILOAD vout 0 {iload + control:.6g}",
              f"VPA pa 0 PULSE(0 1 {period / 2 + dead:.9g} {EDGE_S:g} {EDGE_S:g} {high:.9g} {period:.9g})",
              f"VPB pb 0 PULSE(0 1 {period + dead:.9g} {EDGE_S:g} {EDGE_S:g} {high:.9g} {period:.9g})"]
    for switch in design.switches:
        phases = table[switch.name].get(ratio, set())
        level = {frozenset(): "0", frozenset("A"): "v(pa)", frozenset("B"): "v(pb)",
                 frozenset("AB"): "1"}[frozenset(phases)]
        if drives[switch.name] == "vss":
            expression = f"v(vout)*(1 - {level})"
        elif drives[switch.name] == "boost" and len(phases) == 1:
            expression = f"(v(vout) + v(vin))*{level}"
        else:
            expression = f"v(vout)*{level}"
        lines.append(f"B{switch.name} {switch.gate.lower()} 0 V = {expression}")
    lines.append(".ic " + " ".join(["v(qin)=0", f"v(vout)={vout:.6g}"] + [f"v({name.lower()}t)={caps[name]:.6g} v({name.lower()}b)=0"
                                                              for name, _ in design.capacitors]))
    stop = period / 2 + (SETTLE_PERIODS + WINDOW_PERIODS + 0.25) * period
    step = period / STEPS_PER_PERIOD
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"tran {step:.6g} {stop:.9g} 0 {step:.6g}", "wrdata ideal_load.txt v(vout) v(qin)", "quit", ".endc",
              ".end", ""]
    folder = Path(work)
    _ngspice(folder, "ideal_load", "\n".join(lines))

    names, data = deadtime.read_waveforms(folder / "ideal_load.txt")
    t = data[:, 0]
    first = period / 2 + SETTLE_PERIODS * period
    last = first + WINDOW_PERIODS * period
    if t[-1] < last:
        raise CompareError(f"{folder / 'ideal_load.txt'} ends at {t[-1]:.4g} s, before {last:.4g} s")
    grid = np.concatenate(([first], t[(t > first) & (t < last)], [last]))

    def mean(values):
        return float(np.trapezoid(np.interp(grid, t, values), grid) / (last - first))

    charge = deadtime.trace(names, data, "v(qin)") * 1e-9
    pin = vin * float(np.interp(last, t, charge) - np.interp(first, t, charge)) / (last - first)
    pout = iload * mean(deadtime.trace(names, data, "v(vout)"))
    return pin, pout


def _op_currents(folder, name, deck, sources):
    text = _ngspice(folder, name, deck)
    found = dict(re.findall(r"^(i\(\w+\))\s*=\s*(\S+)\s*$", text, re.M))
    values = {}
    for source in sources:
        key = f"i({source})"
        if key not in found:
            raise CompareError(f"{folder / name}.log: no operating point value of {key}")
        try:
            values[source] = float(found[key])
        except ValueError:
            raise CompareError(f"{folder / name}.log: {key} is {found[key]!r}") from None
    return values


def disabled_leakage(design, corner, netlists, work, vin):
    """Current from the rail of the disabled stage and of the logic strip, each in a DC run of its own.

    The operating point is refused where ngspice fell back on its transient
    start, because that leaves the floating flying nodes off equilibrium.
    """
    rail = corner.vdd
    head = [*model_lines(corner.process, corner.res, corner.cap), f".temp {corner.temp:g}",
            ".option gmin=1e-18 abstol=1e-15"]
    tail = [".control", "set num_threads=1", "set numdgt=12", "op", "print {sources}", "quit", ".endc", ".end", ""]

    # STAGE
    lines = [f"* disabled stage at {corner.name}", *head, *_stage_lines(design, Path(netlists)),
             f"VIN vin 0 {vin:g}", f"VOUT vout 0 {rail:g}"]
    drives = {s["name"]: s.get("drive") for s in design.topology["switches"]}
    for switch in design.switches:
        lines.append(f"V{switch.name} {switch.gate.lower()} 0 {rail if drives[switch.name] == 'vss' else 0:g}")
    sources = ["vout", "vin", "vss"]
    stage_deck = "\n".join(lines + tail).replace("{sources}", " ".join(f"i({s})" for s in sources))
    stage = _op_currents(Path(work), "stage_leak", stage_deck, sources)

    # LOGIC STRIP, ITS FAR TERMINALS ON VSS
    path = _cell_files(design, ["logic_strip"], Path(netlists))[0]
    ports = re.search(rf"^\.subckt\s+{re.escape(design.cell('logic_strip'))}\s+(.*)$", path.read_text(), re.M | re.I)
    if not ports:
        raise CompareError(f"{path} holds no subcircuit {design.cell('logic_strip')}")
    far = {s.b for s in design.switches} | {s.a for s in design.switches}
    far -= {"VIN", "VOUT", "VSS"}
    mapped = ["vout" if p == "VOUT" else "vss" if p in far or p == "VSS" else p.lower() for p in ports.group(1).split()]
    inputs = ["clk", "en", "ratio1", "ratio0"]
    missing = [net for net in inputs if net not in mapped]
    if missing:
        raise CompareError(f"{path}: the strip has no port {', '.join(missing)}")
    lines = [f"* disabled logic strip at {corner.name}", *head, f".include {path}",
             f"XLOGIC {' '.join(mapped)} {design.cell('logic_strip')}", "VSS vss 0 0", f"VOUT vout 0 {rail:g}"]
    lines += [f"V{net.upper()} {net} 0 0" for net in inputs]
    sources = ["vout", "vss"] + [f"v{net}" for net in inputs]
    strip_deck = "\n".join(lines + tail).replace("{sources}", " ".join(f"i({s})" for s in sources))
    strip = _op_currents(Path(work), "strip_leak", strip_deck, sources)

    # the rail's source reads current into its + terminal, so the pump draws its negative
    return -stage["vout"], -strip["vout"]


# PREDICTED LOAD POINTS

def efficiency_rows(spec):
    """The rows predicted as efficiency, the binding one first, each with its ratio, VIN and load."""
    rows = [row for row in spec.rows if row.predict == "efficiency"]
    binding = [row for row in rows if not row.stretch]
    light = [row for row in rows if row.stretch]
    if not binding or not light:
        raise CompareError(f"specification {spec.name} lacks a binding or a stretch efficiency row")
    points = []
    for row in binding + light:
        try:
            points.append((row, int(row.at["ratio"]), float(row.at["vin"]), float(row.at["iload"])))
        except (KeyError, TypeError, ValueError):
            raise CompareError(f"row {row.name} is not at one ratio, VIN and iload ({row.at})") from None
    return points


def predicted_points(design, spec, load_runs, kind):
    """Vout and efficiency of the load bench at every locked corner and efficiency row, against the model."""
    points = efficiency_rows(spec)

    # BENCH RUNS
    benches = {}
    for corner in spec.corners:
        for row, *_ in points:
            folder = run_folder(load_runs, corner.name, row.at)
            benches[corner.name, row.name] = bench_figures(folder, ["vout", "efficiency"])
            found = netlist_kind(folder, design)
            if found != kind:
                raise CompareError(f"{folder} was run on the {found} netlist, the other runs on the {kind} one")

    # PREDICTIONS
    results = []
    for corner in spec.corners:
        try:
            model, candidates = sized_model(design, spec, corner, plates=kind == "extracted")
        except BenchParameterError as error:
            raise CompareError(str(error)) from None
        for row, ratio, vin, iload in points:
            try:
                figures = load_point(model, candidates, design, ratio, vin, iload)
            except BenchParameterError as error:
                raise CompareError(f"{corner.name}: {error}") from None
            bench = benches[corner.name, row.name]
            where = f"{corner.name}, VIN {vin:g} V, {iload * 1e9:g} nA, ratio {ratio}"
            point = f"{corner.name}:{iload * 1e9:g}n"
            results += [Band("vout", where, bench["vout"], figures["vout"], "sizing model", BAND["vout"], point),
                        Band("efficiency", where, bench["efficiency"], 100 * figures["efficiency"], "sizing model",
                             BAND["efficiency"], point)]
    keys = [key(item) for item in results]
    repeated = sorted({name for name in keys if keys.count(name) > 1})
    if repeated:
        raise CompareError(f"two efficiency rows share the load point of {', '.join(repeated)}")
    return results


# THE COMPARISON

def compare(design, spec, load_runs, leak_runs, netlists, work):
    """Every comparison, and the notes that say where each reference came from."""
    binding = [row for row in spec.rows if row.predict == "efficiency" and not row.stretch]
    leak_rows = spec.rows_predicted("disabled_leakage")
    if not binding or not leak_rows:
        raise CompareError(f"specification {spec.name} lacks a binding efficiency row or a leakage row")
    conditions = dict(binding[0].at)
    ratio, vin, iload = int(conditions["ratio"]), float(conditions["vin"]), float(conditions["iload"])
    corners = {corner.name: corner for corner in spec.corners}
    typical = spec.corners[0]
    if LEAK_CORNER not in corners:
        raise CompareError(f"the locked corners have no {LEAK_CORNER}")
    hot = corners[LEAK_CORNER]
    vins = leak_rows[0].at["vin"] if isinstance(leak_rows[0].at["vin"], list) else [leak_rows[0].at["vin"]]
    leak_vin = [value for value in vins if float(value) == LEAK_VIN]
    if not leak_vin:
        raise CompareError(f"row {leak_rows[0].name} is not run at VIN {LEAK_VIN:g} V")

    load_folder = run_folder(load_runs, typical.name, conditions)
    leak_folder = run_folder(leak_runs, hot.name, {"vin": leak_vin[0]})
    load = bench_figures(load_folder, ["pin", "pout"])
    leak = bench_figures(leak_folder, ["ileak"])
    kinds = {netlist_kind(load_folder, design), netlist_kind(leak_folder, design)}
    if len(kinds) != 1:
        raise CompareError("the load and leak runs were made on different netlists")
    kind = kinds.pop()
    folder = Path(netlists[kind])
    bands = predicted_points(design, spec, load_runs, kind)

    try:
        model, candidates = sized_model(design, spec, typical, plates=kind == "extracted")
        figures = load_point(model, candidates, design, ratio, vin, iload)
        unit_c = dict(zip(model.capacitors, model.unit_c[0]))
        capacitance = {name: units * float(unit_c[name]) for name, units in design.capacitors}
        start = start_voltages(design, figures, capacitance, ratio, vin, iload)
    except BenchParameterError as error:
        raise CompareError(str(error)) from None

    where = f"{typical.name}, VIN {vin:g} V, {iload * 1e9:g} nA, ratio {ratio}"
    pin, pout = ideal_load_run(design, typical, folder, Path(work), ratio, vin, iload, figures["control"], start,
                               spec.dead_time_s, spec.storage_f)
    stage, strip = disabled_leakage(design, hot, folder, Path(work), float(leak_vin[0]))
    results = [
        Comparison("pin", where, load["pin"], figures["pin"] * 1e9, "sizing model", TOLERANCE["pin"]),
        Comparison("pin", where, load["pin"], pin * 1e9, "ideal phases", TOLERANCE["pin"]),
        Comparison("pout", where, load["pout"], figures["pout"] * 1e9, "sizing model", TOLERANCE["pout"]),
        Comparison("pout", where, load["pout"], pout * 1e9, "ideal phases", TOLERANCE["pout"]),
        Comparison("ileak", f"{hot.name}, VIN {float(leak_vin[0]):g} V", leak["ileak"], (stage + strip) * 1e9,
                   "disabled stage and logic strip", TOLERANCE["ileak"]),
        *bands,
    ]
    notes = [f"netlist: {kind}", f"model control current: {figures['control'] * 1e9:.1f} nA",
             f"disabled stage: {stage * 1e9:.4g} nA, logic strip alone: {strip * 1e9:.4g} nA"]
    return results, notes


# LISTED MISSES
# A comparison that fails for a reason the project lists stands in signoff/pending as
# compare:FIGURE:AGAINST, and is printed but fails nothing; once it holds, the row must go.
# A predicted load point adds its corner and load (compare:vout:sizing_model:ss_0:10n), so
# each can be listed alone.

def key(item):
    words = ["compare", item.figure, item.against.replace(" ", "_")]
    if isinstance(item, Band):
        words.append(item.point)
    return ":".join(words)


def listed_misses(path):
    """Keys of the comparisons that the pending list names as misses."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CompareError(f"{path} can't be read: {error}") from None
    return {line.split()[0] for line in text.splitlines() if line.startswith("compare:")}


def verdicts(results, listed):
    """[(comparison, verdict, fails)] with each listed miss judged as listed."""
    stale = sorted(listed - {key(item) for item in results})
    if stale:
        raise CompareError(f"pending rows {', '.join(stale)} name no comparison that was made")
    judged = []
    for item in results:
        if key(item) in listed:
            if item.holds:
                judged.append((item, f"holds, but {key(item)} is listed as a miss: remove the row", True))
            else:
                judged.append((item, f"FAILS, listed as {key(item)}", False))
        else:
            judged.append((item, "holds" if item.holds else "FAILS", not item.holds))
    return judged


def _shown(item, value, form="g"):
    scale, unit = SHOWN[item.figure]
    return f"{scale * value:{form}} {unit}"


def summary(item, verdict):
    """One line of the command's output."""
    if isinstance(item, Band):
        unit = UNITS[item.figure]
        return (f"{item.figure} at {item.where}: bench {item.bench:.4g} {unit}, {item.against} "
                f"{item.reference:.4g} {unit}, off by {_shown(item, item.difference, '+.3g')} "
                f"within {_shown(item, item.band)}: {verdict}")
    return (f"{item.figure} at {item.where}: bench {item.bench:.4g}, {item.against} {item.reference:.4g}, "
            f"ratio {item.ratio:.3f} within {100 * item.tolerance:g} %: {verdict}")


def report(results, notes, generator, listed=frozenset()):
    judged = verdicts(results, listed)
    lines = ["# Bench figures against second references", "", f"Generated by `{generator}`.", "",
             "| Figure | Where | Unit | Bench | Reference | Against | Bench / reference | Tolerance | Verdict |",
             "|---|---|---|---:|---:|---|---:|---:|---|"]
    for item, verdict, _ in judged:
        if not isinstance(item, Band):
            lines.append(f"| {item.figure} | {item.where} | {UNITS[item.figure]} | {item.bench:.4g} | "
                         f"{item.reference:.4g} | {item.against} | {item.ratio:.3f} | {100 * item.tolerance:g} % | "
                         f"{verdict} |")
    bands = [(item, verdict) for item, verdict, _ in judged if isinstance(item, Band)]
    if bands:
        lines += ["", "## Predicted load points", "",
                  "The bands are absolute, and those of the efficiency are in percentage points.", "",
                  "| Figure | Where | Unit | Bench | Prediction | Against | Bench - prediction | Band | Verdict |",
                  "|---|---|---|---:|---:|---|---:|---:|---|"]
        for item, verdict in bands:
            places = PLACES[item.figure]
            lines.append(f"| {item.figure} | {item.where} | {UNITS[item.figure]} | {item.bench:.{places}f} | "
                         f"{item.reference:.{places}f} | {item.against} | {_shown(item, item.difference, '+.2f')} | "
                         f"{_shown(item, item.band)} | {verdict} |")
    lines += ["", *[f"- {note}" for note in notes], ""]
    return "\n".join(lines)
