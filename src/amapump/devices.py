"""Per-size device tables from ngspice, and the reader the sizing tool uses."""

import json
import math
import os
import re
import shutil
import subprocess
import tempfile
import tomllib
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .corners import locked_corners, model_lines
from .design import DesignError
from .grid import DEVICE_GRID, LOGIC_GRID

GENERATOR = "amapump characterise (src/amapump/devices.py); generated, do not edit"
KIT = "sky130A"
MODELS = "libs.tech/combined/sky130.lib.spice"
KIT_PREFIX = "sky130_fd_pr__"

TEMPS = (0, 27, 60)
RON_VDS = 0.01
RON_VGS = [round(0.2 + 0.1 * step, 2) for step in range(19)]
RON_VSB = [round(0.2 * step, 2) for step in range(7)]
OFF_VSB = [0.0, 0.15, 0.3, 0.45, 0.6, 0.9, 1.2]
OFF_VDS = [round(0.1 * step, 2) for step in range(21)]
GATE_V = [0.3, 0.6, 0.9, 1.2, 1.5, 1.8, 2.1, 2.4]
JUNCTION_V = [0.3, 0.6, 0.9, 1.2, 1.5, 1.8, 2.4]
BIAS = {"ron_vds": RON_VDS, "ron_vgs": RON_VGS, "ron_vsb": RON_VSB, "off_vsb": OFF_VSB,
        "off_vds": OFF_VDS, "gate_v": GATE_V, "junction_v": JUNCTION_V}

# off_vsb is not evenly spaced, so the sweep runs in its 0.15 V step and the
# wanted rows are picked out afterwards
OFF_SWEEP_STEP = 0.15
OFF_SWEEP = [round(OFF_SWEEP_STEP * step, 2) for step in range(9)]
OFF_ROWS = [OFF_SWEEP.index(vsb) for vsb in OFF_VSB]

RAMP_V = 2.4                   # both charge ramps, 1 V/us
RAMP_S = 2.4e-6
RAMP_STEP_S = 2e-9
RON_CLIP = 1e15
GMIN_S = 1e-18
ABSTOL_A = 1e-17
DRAIN_UM = 0.34                # source or drain diffusion of a one-finger array, as tiled
TIMEOUT_S = 300

MIM_KIND = "cap_mim_m3_1"
MIM_SIDES = [2, 3, 4, 5, 6, 8, 10, 12, 15]
MIM_SETTINGS = ("typ", "low", "high")
MIM_FREQUENCY = 1e6

ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|could not find a valid modelname|aborted", re.IGNORECASE)


class CharacteriseError(DesignError):
    """A characterisation that can't finish; nothing is written."""


class TableError(DesignError):
    """A device table that can't be used; the message names the file and the fault."""


class RunFault(Exception):
    """An ngspice output file that can't be read; the size is dropped at that corner."""


@dataclass(frozen=True)
class Run:
    kind: str
    w_um: float
    l_um: float
    process: str

    @property
    def polarity(self):
        return self.kind[0]

    @property
    def folder(self):
        return f"{self.kind}_w{self.w_um:g}_l{self.l_um:g}_{self.process}"


def device_kinds():
    kinds = {}
    for role, grid in (("switch", DEVICE_GRID), ("logic", LOGIC_GRID)):
        for kind, sizes in grid.items():
            kinds[kind] = (role, sizes)
    return kinds


# DECKS

def _instance(name, drain, gate, source, kind, w, l):
    # The kit's subcircuits default ad, as, pd and ps to zero, which leaves the
    # bottom and side junctions out of the junction charge and leakage.
    area = DRAIN_UM * w
    perimeter = 2 * (DRAIN_UM + w)
    return (f"{name} {drain} {gate} {source} 0 {KIT_PREFIX}{kind} w={w:g} l={l:g} "
            f"ad={area:.6g} as={area:.6g} pd={perimeter:.6g} ps={perimeter:.6g}")


def device_deck(run, models):
    sign = 1 if run.polarity == "n" else -1
    w, l = run.w_um, run.l_um

    def volts(value):
        return f"{sign * value:.6g}"

    lines = [f"* amapump characterise: {run.kind} w={w:g} l={l:g} at {run.process}", *models, ""]
    # ngspice's default gmin (1 pS across every junction) and abstol (1 pA) are the size of
    # an off finger's leakage, so both are set far below it
    lines += [f".option gmin={GMIN_S:g} abstol={ABSTOL_A:g}", ""]
    lines += [
        "* ON RESISTANCE",
        "Vrs rs 0 0",
        "Vrg rg rs 0",
        f"Vrd rd rs {volts(RON_VDS)}",
        _instance("XR", "rd", "rg", "rs", run.kind, w, l),
        "* OFF CURRENT, gate on body",
        "Vos os 0 0",
        "Vod od os 0",
        _instance("XO", "od", "0", "os", run.kind, w, l),
        "* GATE CHARGE",
        f"Vgg gg 0 pwl(0 0 {RAMP_S:g} {volts(RAMP_V)})",
        _instance("XG", "0", "gg", "0", run.kind, w, l),
        "* JUNCTION CHARGE",
        f"Vjd jd 0 pwl(0 0 {RAMP_S:g} {volts(RAMP_V)})",
        _instance("XJ", "jd", "0", "0", run.kind, w, l),
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    vgs = (RON_VGS[0], RON_VGS[-1], RON_VGS[1] - RON_VGS[0])
    vsb = (RON_VSB[0], RON_VSB[-1], RON_VSB[1] - RON_VSB[0])
    for temp in TEMPS:
        lines += [
            f"echo @@temp {temp}",
            f"option temp={temp}",
            f"dc Vrg {' '.join(volts(v) for v in vgs)} Vrs {' '.join(volts(v) for v in vsb)}",
            f"wrdata ron_{temp}.txt v(rs) i(Vrd)",
            f"dc Vod 0 {volts(OFF_VDS[-1])} {volts(OFF_VDS[1])} Vos 0 {volts(OFF_SWEEP[-1])} {volts(OFF_SWEEP_STEP)}",
            f"wrdata off_{temp}.txt v(os) i(Vod) i(Vos)",
            f"tran {RAMP_STEP_S:g} {RAMP_S:g} 0 {RAMP_STEP_S:g}",
        ]
        names = []
        for prefix, source, levels in (("gate", "Vgg", GATE_V), ("junction", "Vjd", JUNCTION_V)):
            for index, level in enumerate(levels):
                names.append(f"{prefix}_{index}")
                lines.append(f"meas tran {prefix}_{index} integ i({source}) from=0 to={level / RAMP_V * RAMP_S:.6g}")
        lines.append(f"print {' '.join(names)} > charge_{temp}.txt")
    lines += ["echo @@end", ".endc", ".end", ""]
    return "\n".join(lines)


def mim_deck(setting, models):
    lines = [f"* amapump characterise: {MIM_KIND} squares at cap {setting}", *models, ""]
    for side in MIM_SIDES:
        lines.append(f"V{side} n{side} 0 dc 0 ac 1")
        lines.append(f"X{side} n{side} 0 {KIT_PREFIX}{MIM_KIND} w={side} l={side}")
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"ac lin 1 {MIM_FREQUENCY:g} {MIM_FREQUENCY:g}",
              f"wrdata mim.txt {' '.join(f'i(V{side})' for side in MIM_SIDES)}",
              ".endc", ".end", ""]
    return "\n".join(lines)


def run_ngspice(folder, deck, timeout=TIMEOUT_S):
    folder = Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(deck)
    # HOME points at the run folder, so a personal .spiceinit can't change the models
    env = dict(os.environ, HOME=str(folder.absolute()), OMP_NUM_THREADS="1")
    try:
        with open(folder / "stdout.txt", "wb") as stdout:
            subprocess.run(["ngspice", "-b", "run.sp", "-o", "run.log"], cwd=folder, env=env,
                           stdin=subprocess.DEVNULL, stdout=stdout, stderr=subprocess.STDOUT,
                           timeout=timeout)
    except FileNotFoundError:
        raise CharacteriseError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise CharacteriseError(f"ngspice ran over {timeout} s in {folder}; nothing was written") from None
    return folder


# OUTPUT FILES

def read_columns(path, names, rows):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise RunFault(f"{path.name} was not written") from None
    except (OSError, UnicodeDecodeError) as error:
        raise RunFault(f"{path.name} can't be read: {error}") from None
    if not lines or [word.lower() for word in lines[0].split()] != [name.lower() for name in names]:
        raise RunFault(f"{path.name} does not start with the columns {' '.join(names)}")
    values = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if not words:
            continue
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise RunFault(f"{path.name} line {number} is not a row of numbers") from None
        if len(row) != len(names):
            raise RunFault(f"{path.name} line {number} has {len(row)} columns, not {len(names)}")
        if not all(math.isfinite(value) for value in row):
            raise RunFault(f"{path.name} line {number} holds a non-finite number")
        values.append(row)
    if len(values) != rows:
        raise RunFault(f"{path.name} has {len(values)} rows, not {rows}")
    return np.array(values)


def _check_sweep(path, column, expected):
    if not np.allclose(column, expected, rtol=0, atol=1e-6):
        raise RunFault(f"{Path(path).name} does not hold the sweep that was asked for")


def on_resistance(current):
    """Ohms at RON_VDS for a conduction current in amperes; clipped where it is zero or reversed."""
    current = np.asarray(current, dtype=float)
    floor = RON_VDS / RON_CLIP
    return np.where(current > floor, RON_VDS / np.maximum(current, floor), RON_CLIP)


def read_ron(path, polarity):
    sign = 1 if polarity == "n" else -1
    data = read_columns(path, ["v-sweep", "v(rs)", "i(Vrd)"], len(RON_VGS) * len(RON_VSB))
    shape = (len(RON_VSB), len(RON_VGS))
    _check_sweep(path, data[:, 0].reshape(shape), sign * np.tile(RON_VGS, (len(RON_VSB), 1)))
    _check_sweep(path, data[:, 1].reshape(shape), sign * np.array(RON_VSB)[:, None] * np.ones(shape))
    current = -sign * data[:, 2].reshape(shape)
    return on_resistance(current).tolist()


def read_off(path, polarity):
    """(off_high_a, off_low_a): current into the higher terminal and out of the lower one."""
    sign = 1 if polarity == "n" else -1
    data = read_columns(path, ["v-sweep", "v(os)", "i(Vod)", "i(Vos)"], len(OFF_VDS) * len(OFF_SWEEP))
    shape = (len(OFF_SWEEP), len(OFF_VDS))
    _check_sweep(path, data[:, 0].reshape(shape), sign * np.tile(OFF_VDS, (len(OFF_SWEEP), 1)))
    _check_sweep(path, data[:, 1].reshape(shape), sign * np.array(OFF_SWEEP)[:, None] * np.ones(shape))
    into_drain = -data[:, 2].reshape(shape)[OFF_ROWS]
    out_of_source = (data[:, 3] - data[:, 2]).reshape(shape)[OFF_ROWS]
    if polarity == "n":
        return into_drain.tolist(), out_of_source.tolist()
    return (-out_of_source).tolist(), (-into_drain).tolist()


def read_charges(path, polarity):
    """(gate_charge_c, junction_charge_c), as magnitudes in the ramp's direction."""
    sign = 1 if polarity == "n" else -1
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise RunFault(f"{path.name} was not written") from None
    except (OSError, UnicodeDecodeError) as error:
        raise RunFault(f"{path.name} can't be read: {error}") from None
    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise RunFault(f"{path.name} line {number} is not a measured value")
        try:
            values[match.group(1).lower()] = float(match.group(2))
        except ValueError:
            raise RunFault(f"{path.name} line {number} is not a number") from None

    charges = []
    for prefix, levels in (("gate", GATE_V), ("junction", JUNCTION_V)):
        series = []
        for index in range(len(levels)):
            name = f"{prefix}_{index}"
            if name not in values:
                raise RunFault(f"{path.name} lacks {name}")
            # ngspice's source current enters its positive terminal, so the charge
            # delivered into the device is the negated integral (for a pfet the
            # ramp runs down and the sign flips back)
            charge = -sign * values[name]
            if not math.isfinite(charge) or charge <= 0:
                raise RunFault(f"{path.name}: {name} is {values[name]!r}, not a charge in the ramp's direction")
            series.append(charge)
        charges.append(series)
    return charges[0], charges[1]


def log_sections(log_text):
    """The log's lines split at the deck's markers: None for loading, then one list per temperature."""
    sections = {None: []}
    current = None
    for line in log_text.splitlines():
        marker = re.fullmatch(r"\s*@@temp\s+(\S+)\s*", line)
        if marker:
            current = int(marker.group(1)) if marker.group(1).isdigit() else marker.group(1)
            sections.setdefault(current, [])
        elif line.strip() == "@@end":
            current = "end"
        else:
            sections.setdefault(current, []).append(line)
    return sections


def first_error(lines):
    for line in lines:
        if ERROR_LINE.search(line):
            return line.strip()
    return None


def collect_size(folder, polarity):
    """({temp: figures}, {temp: reason}) from one size's run folder."""
    folder = Path(folder)
    texts = []
    for name in ("run.log", "stdout.txt"):
        try:
            texts.append((folder / name).read_text(errors="replace"))
        except OSError:
            texts.append("")
    sections = log_sections(texts[0])
    figures, drops = {}, {}

    # ngspice checks a model once per instance and may run later analyses on a
    # model that failed, so an error at one temperature drops every later one
    error = first_error(sections[None])
    for temp in TEMPS:
        error = error or first_error(sections.get(temp, []))
        if error:
            drops[temp] = error
            continue
        try:
            ron = read_ron(folder / f"ron_{temp}.txt", polarity)
            off_high, off_low = read_off(folder / f"off_{temp}.txt", polarity)
            gate, junction = read_charges(folder / f"charge_{temp}.txt", polarity)
        except RunFault as fault:
            drops[temp] = first_error(texts[1].splitlines()) or f"no ngspice error line; {fault}"
            continue
        figures[temp] = {"ron_ohm": ron, "off_high_a": off_high, "off_low_a": off_low,
                         "gate_charge_c": gate, "junction_charge_c": junction}
    return figures, drops


def characterise_size(run, work, timeout=TIMEOUT_S):
    folder = run_ngspice(Path(work) / run.folder, device_deck(run, model_lines(run.process, kit=KIT)), timeout)
    return collect_size(folder, run.polarity)


# MIM CAPACITOR

def read_mim(path):
    names = ["frequency"] + [name for side in MIM_SIDES for name in (f"i(V{side})",) * 2]
    data = read_columns(path, names, 1)[0]
    frequency = data[0]
    if not math.isclose(frequency, MIM_FREQUENCY, rel_tol=1e-6):
        raise RunFault(f"{Path(path).name} is at {frequency} Hz, not {MIM_FREQUENCY:g} Hz")
    points = []
    for index, side in enumerate(MIM_SIDES):
        capacitance = -data[2 + 2 * index] / (2 * math.pi * frequency)
        if not capacitance > 0:
            raise RunFault(f"{Path(path).name}: the {side} um square has no capacitance")
        points.append([side, float(capacitance)])
    return points


def fit_mim(points):
    """(area_f_per_um2, dw_um, worst_fit_pct) for C = area (w + dw)(l + dw) over squares."""
    sides = np.array([side for side, _ in points], dtype=float)
    farads = np.array([value for _, value in points], dtype=float)
    slope, intercept = np.polyfit(sides, np.sqrt(farads), 1)
    area, dw = slope ** 2, intercept / slope
    worst = float(np.max(np.abs(area * (sides + dw) ** 2 / farads - 1))) * 100
    return float(area), float(dw), worst


def characterise_mim(setting, work, timeout=TIMEOUT_S):
    folder = run_ngspice(Path(work) / f"{MIM_KIND}_{setting}",
                         mim_deck(setting, model_lines("tt", res=setting, cap=setting, kit=KIT)), timeout)
    log = folder / "run.log"
    error = first_error(log.read_text(errors="replace").splitlines()) if log.is_file() else None
    try:
        if error:
            raise RunFault(error)
        points = read_mim(folder / "mim.txt")
    except RunFault as fault:
        raise CharacteriseError(f"{MIM_KIND} at cap {setting} failed in {folder}: {fault}") from None
    area, dw, worst = fit_mim(points)
    return {"area_f_per_um2": area, "dw_um": dw, "points": points, "worst_fit_pct": worst}


# PLATE CAPACITANCE

def unit_cell(config_path):
    path = Path(config_path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise CharacteriseError(f"sign-off configuration {path} not found") from None
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise CharacteriseError(f"sign-off configuration {path} can't be read: {error}") from None
    library = data.get("library", {})
    cells = [cell for cell in library.get("cells", []) if str(cell).endswith("_unit_cap")]
    if len(cells) != 1 or "layout" not in library:
        raise CharacteriseError(f"{path} must list exactly one *_unit_cap cell and a layout path under [library]")
    return cells[0], Path(library["layout"].format(cell=cells[0]))


SPICE_SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
                "f": 1e-15, "": 1.0}


def spice_number(word):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf]?)", word.lower())
    if not match:
        raise ValueError(f"{word!r} is not a SPICE number")
    return float(match.group(1)) * SPICE_SCALES[match.group(2)]


def parse_plates(text, origin="extracted netlist"):
    unit = None
    plates = {"bottom_f": 0.0, "top_f": 0.0, "parallel_f": 0.0}
    seen = set()
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        where = f"{origin} line {number}"
        if not words or words[0].startswith("*") or words[0].lower() in (".subckt", ".ends"):
            continue
        head = words[0][0].upper()
        if head == "X" and len(words) == 6 and words[3] == KIT_PREFIX + MIM_KIND:
            if unit is not None:
                raise CharacteriseError(f"{where}: a second {MIM_KIND}")
            sizes = dict(word.split("=", 1) for word in words[4:] if "=" in word)
            try:
                unit = (spice_number(sizes["w"]), spice_number(sizes["l"]))
            except (KeyError, ValueError):
                raise CharacteriseError(f"{where}: the {MIM_KIND} line has no w and l") from None
            continue
        if head in "CR" and len(words) == 4:
            try:
                value = spice_number(words[3])
            except ValueError:
                raise CharacteriseError(f"{where}: {words[3]!r} is not a value") from None
            nodes = set(words[1:3])
            if head == "R":
                # the extractor's substrate tie, not part of the unit
                if nodes <= {"untied_substrate", "0"}:
                    continue
                raise CharacteriseError(f"{where}: a resistor between {' and '.join(words[1:3])}")
            if nodes == {"BOT", "TOP"}:
                key = "parallel_f"
            elif "BOT" in nodes:
                key = "bottom_f"
            elif "TOP" in nodes:
                key = "top_f"
            else:
                raise CharacteriseError(f"{where}: a capacitor on neither plate")
            plates[key] += value
            seen.add(key)
            continue
        raise CharacteriseError(f"{where} is not understood: {line.strip()}")
    if unit is None:
        raise CharacteriseError(f"{origin} has no {MIM_KIND} line")
    missing = [key for key in plates if key not in seen]
    if missing:
        raise CharacteriseError(f"{origin} has no {', '.join(missing)} plate capacitor")
    return {"w_um": unit[0], "l_um": unit[1], **plates}


def extract_plates(config_path, timeout=TIMEOUT_S):
    cell, layout = unit_cell(config_path)
    if not layout.is_file():
        raise CharacteriseError(f"{layout} is missing; run `make layout netlist` first")
    command = ["signoff", "extract", str(config_path), cell]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError:
        raise CharacteriseError("signoff is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise CharacteriseError(f"{' '.join(command)} ran over {timeout} s") from None
    netlist = Path("build/extracted") / f"{cell}.spice"
    if result.returncode != 0 or f"wrote {netlist}" not in result.stdout:
        detail = (result.stderr or result.stdout).strip().splitlines()
        raise CharacteriseError(f"{' '.join(command)} failed: {detail[-1] if detail else 'no message'}")
    plates = parse_plates(netlist.read_text(), origin=str(netlist))
    return cell, " ".join(command), plates


# TABLE

def _round(value):
    if isinstance(value, dict):
        return {key: _round(item) for key, item in value.items()}
    if isinstance(value, (list, tuple)):
        return [_round(item) for item in value]
    if isinstance(value, float):
        if not math.isfinite(value):
            raise CharacteriseError(f"a non-finite number {value!r} reached the table")
        return float(f"{value:.5g}")
    return value


def _dumps(value, indent=0):
    """JSON with tables indented and number arrays on one line."""
    pad = " " * indent
    if isinstance(value, dict):
        if not value:
            return "{}"
        items = [f'{pad} {json.dumps(key)}: {_dumps(item, indent + 1)}' for key, item in value.items()]
        return "{\n" + ",\n".join(items) + f"\n{pad}}}"
    if isinstance(value, list) and any(isinstance(item, dict) for item in value):
        items = [f"{pad} {_dumps(item, indent + 1)}" for item in value]
        return "[\n" + ",\n".join(items) + f"\n{pad}]"
    if isinstance(value, list):
        return "[" + ",".join(_dumps(item, indent) for item in value) + "]"
    if isinstance(value, float):
        return _number(value)
    return json.dumps(value)


def _number(value):
    """Five significant digits in the shortest form JSON reads back to the same float."""
    text = f"{value:.5g}"
    mantissa, _, exponent = text.partition("e")
    if exponent:
        text = f"{mantissa}e{int(exponent)}"
    elif "." not in text:
        text += ".0"
    return text


def assemble(processes, runs, results, mim, cell, source, plates):
    devices = {}
    for kind, (role, grid) in device_kinds().items():
        sizes, dropped = [], []
        for w in sorted(grid["w_um"]):
            for l in sorted(grid["l_um"]):
                corners, failures = {}, []
                for process in processes:
                    figures, drops = results[Run(kind, w, l, process)]
                    for temp in TEMPS:
                        name = f"{process}_{temp}"
                        if temp in drops:
                            failures.append({"w_um": w, "l_um": l, "corner": name, "reason": drops[temp]})
                        else:
                            corners[name] = figures[temp]
                if failures:
                    dropped += failures
                else:
                    sizes.append({"w_um": w, "l_um": l, "corners": corners})
        devices[kind] = {"role": role, "polarity": kind[0], "sizes": sizes, "dropped": dropped}

    area, dw = mim["typ"]["area_f_per_um2"], mim["typ"]["dw_um"]
    capacitance = area * (plates["w_um"] + dw) * (plates["l_um"] + dw)
    plate_table = {"cell": cell, "w_um": plates["w_um"], "l_um": plates["l_um"], "capacitance_f": capacitance,
                   "bottom_f": plates["bottom_f"], "top_f": plates["top_f"], "parallel_f": plates["parallel_f"],
                   "bottom_ratio": plates["bottom_f"] / capacitance, "top_ratio": plates["top_f"] / capacitance,
                   "parallel_ratio": plates["parallel_f"] / capacitance, "source": source}
    return _round({"generator": GENERATOR, "kit": KIT, "models": MODELS, "processes": list(processes),
                   "temps": list(TEMPS), "bias": BIAS, "devices": devices,
                   "mim": {MIM_KIND: {setting: mim[setting] for setting in MIM_SETTINGS}},
                   "plates": plate_table})


def write_table(table, output):
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=output.parent, prefix=f".{output.name}.")
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(_dumps(table) + "\n")
        os.chmod(temporary, 0o644)
        os.replace(temporary, output)
    except BaseException:
        if os.path.exists(temporary):
            os.unlink(temporary)
        raise
    return output


def characterise(limits, config, jobs, work, output, report=print):
    processes = list(dict.fromkeys(corner.process for corner in locked_corners(limits)))
    if jobs < 1:
        raise CharacteriseError(f"--jobs must be 1 or more, not {jobs}")
    if shutil.which("ngspice") is None:
        raise CharacteriseError("ngspice is not on PATH")
    for process in processes:
        model_lines(process, kit=KIT)
    for setting in MIM_SETTINGS:
        model_lines("tt", res=setting, cap=setting, kit=KIT)
    cell, source, plates = extract_plates(config)

    runs = [Run(kind, w, l, process)
            for kind, (_, grid) in device_kinds().items()
            for w in grid["w_um"] for l in grid["l_um"] for process in processes]
    total = len(runs) + len(MIM_SETTINGS)
    work = Path(work)
    results, mim = {}, {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        pending = {pool.submit(characterise_size, run, work): run for run in runs}
        pending.update({pool.submit(characterise_mim, setting, work): setting for setting in MIM_SETTINGS})
        done = 0
        while pending:
            finished, _ = wait(pending, return_when=FIRST_COMPLETED)
            for future in finished:
                job = pending.pop(future)
                if future.exception() is not None:
                    for other in pending:
                        other.cancel()
                    raise future.exception()
                done += 1
                if isinstance(job, Run):
                    results[job] = future.result()
                    line = f"[{done}/{total}] {job.kind} {job.w_um:g} x {job.l_um:g} um at {job.process}"
                    for temp, reason in sorted(results[job][1].items()):
                        line += f", dropped at {job.process}_{temp}: {reason}"
                    report(line)
                else:
                    mim[job] = future.result()
                    report(f"[{done}/{total}] {MIM_KIND} at cap {job}, worst fit {mim[job]['worst_fit_pct']:.2g} %")

    table = assemble(processes, runs, results, mim, cell, source, plates)
    return write_table(table, output), table


# READER

def _fault(path, message):
    return TableError(f"device table {path}: {message}")


def _array(path, where, value, shape):
    array = np.asarray(value, dtype=object)
    if array.shape != shape:
        raise _fault(path, f"{where} has shape {array.shape}, not {shape}")
    for item in array.flat:
        if isinstance(item, bool) or not isinstance(item, (int, float)) or not math.isfinite(item):
            raise _fault(path, f"{where} holds {item!r}, not a finite number")


def _keys(path, where, data, wanted):
    if not isinstance(data, dict):
        raise _fault(path, f"{where} is not a table")
    missing = sorted(set(wanted) - data.keys())
    if missing:
        raise _fault(path, f"{where} lacks {', '.join(missing)}")


def load_table(path):
    path = Path(path)
    try:
        table = json.loads(path.read_text())
    except FileNotFoundError:
        raise _fault(path, "not found; run `make characterise`") from None
    except OSError as error:
        raise _fault(path, f"can't be read: {error.strerror}") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise _fault(path, f"is not valid JSON: {error}") from None

    _keys(path, "the table", table, ["generator", "kit", "models", "processes", "temps", "bias", "devices",
                                      "mim", "plates"])
    if table["generator"] != GENERATOR:
        raise _fault(path, f"generator is {table['generator']!r}, not {GENERATOR!r}")
    _keys(path, "bias", table["bias"], BIAS)
    for key, value in table["bias"].items():
        _array(path, f"bias.{key}", value, np.shape(BIAS[key]))
    bias = table["bias"]
    shapes = {"ron_ohm": (len(bias["ron_vsb"]), len(bias["ron_vgs"])),
              "off_high_a": (len(bias["off_vsb"]), len(bias["off_vds"])),
              "off_low_a": (len(bias["off_vsb"]), len(bias["off_vds"])),
              "gate_charge_c": (len(bias["gate_v"]),),
              "junction_charge_c": (len(bias["junction_v"]),)}
    if not isinstance(table["processes"], list) or not isinstance(table["temps"], list):
        raise _fault(path, "processes and temps must be lists")
    corner_names = [f"{process}_{temp}" for process in table["processes"] for temp in table["temps"]]

    if not isinstance(table["devices"], dict) or not table["devices"]:
        raise _fault(path, "devices is empty")
    for kind, device in table["devices"].items():
        _keys(path, kind, device, ["role", "polarity", "sizes", "dropped"])
        if not isinstance(device["sizes"], list) or not isinstance(device["dropped"], list):
            raise _fault(path, f"{kind}: sizes and dropped must be lists")
        for size in device["sizes"]:
            _keys(path, f"a {kind} size", size, ["w_um", "l_um", "corners"])
            where = f"{kind} {size['w_um']} x {size['l_um']}"
            _array(path, f"{where} w_um and l_um", [size["w_um"], size["l_um"]], (2,))
            _keys(path, where, size["corners"], corner_names)
            for corner in corner_names:
                _keys(path, f"{where} at {corner}", size["corners"][corner], shapes)
                for key, shape in shapes.items():
                    _array(path, f"{where} at {corner}: {key}", size["corners"][corner][key], shape)
        for entry in device["dropped"]:
            _keys(path, f"a dropped {kind} size", entry, ["w_um", "l_um", "corner", "reason"])

    mim = table["mim"]
    _keys(path, "mim", mim, [MIM_KIND])
    _keys(path, f"mim.{MIM_KIND}", mim[MIM_KIND], MIM_SETTINGS)
    for setting in MIM_SETTINGS:
        fit = mim[MIM_KIND][setting]
        _keys(path, f"mim {setting}", fit, ["area_f_per_um2", "dw_um", "points", "worst_fit_pct"])
        _array(path, f"mim {setting}", [fit["area_f_per_um2"], fit["dw_um"], fit["worst_fit_pct"]], (3,))
        _array(path, f"mim {setting} points", fit["points"], (len(MIM_SIDES), 2))
    plates = table["plates"]
    numbers = ["w_um", "l_um", "capacitance_f", "bottom_f", "top_f", "parallel_f", "bottom_ratio",
               "top_ratio", "parallel_ratio"]
    _keys(path, "plates", plates, numbers + ["cell", "source"])
    _array(path, "plates", [plates[key] for key in numbers], (len(numbers),))
    return table


def valid_sizes(table, kind):
    if kind not in table["devices"]:
        raise TableError(f"device table has no {kind} (it has {', '.join(table['devices'])})")
    return [(size["w_um"], size["l_um"]) for size in table["devices"][kind]["sizes"]]
