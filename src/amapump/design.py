"""Reading and checking a sizing file (designs/NAME.json)."""

import json
import os
from dataclasses import dataclass
from importlib import resources
from pathlib import Path

import yaml

from .grid import DEVICE_GRID, on_grid


class DesignError(Exception):
    """A design file that can't be used; the message says why."""


KITS_DRAWN = ("sky130A",)

TOP_KEYS = {"name", "kit", "topology", "clock_hz", "unit_capacitor", "array_rows",
            "capacitors", "switches"}
OPTIONAL_KEYS = {"generator", "boost_capacitors", "driver_unit", "drivers", "load_clocks", "logic"}
LOGIC_KEYS = {"delay_res_um", "delay_cap_l_um", "phase_bus_pitch_um"}
SWITCH_KEYS = {"kind", "w_um", "l_um", "fingers"}


@dataclass(frozen=True)
class Switch:
    name: str
    kind: str
    w_um: float
    l_um: float
    fingers: int
    a: str
    b: str
    body: str

    @property
    def gate(self):
        return "G_" + self.name.split("_", 1)[1].upper()


@dataclass(frozen=True)
class Design:
    name: str
    kit: str
    topology: dict
    clock_hz: float
    unit_w_um: float
    unit_l_um: float
    array_rows: int
    capacitors: tuple          # (name, units), in topology order
    switches: tuple            # Switch, in topology order
    boost: tuple = ()          # (switch name, w_um, l_um) of each boost capacitor
    driver_unit: dict = None   # {"nfet": {kind, w_um, l_um}, "pfet": {...}}
    drivers: tuple = ()        # (switch name, (stage sizes in unit inverters, first to last))
    load_clocks: tuple = ()    # (load current in A, clock in Hz)
    logic: dict = None         # {delay_res_um, delay_cap_l_um, phase_bus_pitch_um} of the logic strip

    def cell(self, part):
        return f"{self.name}_{part}"


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise DesignError("PDK_ROOT is not set, so no process kit can be found")
    return Path(root)


def installed_kits():
    root = pdk_root()
    if not root.is_dir():
        return []
    return sorted(entry.name for entry in root.iterdir()
                  if (entry / "libs.tech").is_dir() or (entry / "libs.ref").is_dir())


def check_kit(kit):
    kits = installed_kits()
    if kit not in kits:
        listed = ", ".join(kits) or "none"
        raise DesignError(f"kit '{kit}' is not installed under {pdk_root()} (installed: {listed})")
    if kit not in KITS_DRAWN:
        raise DesignError(f"kit '{kit}' is installed, but the tiler draws for {', '.join(KITS_DRAWN)} only")


def load_topology(name):
    if not isinstance(name, str) or not name.isidentifier():
        raise DesignError(f"topology {name!r} is not a topology name")
    source = resources.files("amapump") / "topologies" / f"{name}.yaml"
    if not source.is_file():
        raise DesignError(f"no topology named '{name}'")
    return yaml.safe_load(source.read_text())


def _number(where, value, positive=True):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise DesignError(f"{where} must be a number, not {value!r}")
    if positive and not value > 0:
        raise DesignError(f"{where} must be above zero, not {value!r}")
    return value


def _count(where, value):
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise DesignError(f"{where} must be a whole number of 1 or more, not {value!r}")
    return value


def _keys(where, data, wanted, optional=frozenset()):
    if not isinstance(data, dict):
        raise DesignError(f"{where} must be a table")
    missing = wanted - data.keys()
    unknown = data.keys() - wanted - optional
    if missing:
        raise DesignError(f"{where} lacks {', '.join(sorted(missing))}")
    if unknown:
        raise DesignError(f"{where} has unknown keys {', '.join(sorted(unknown))}")


def parse(data, origin="design"):
    _keys(origin, data, TOP_KEYS, OPTIONAL_KEYS)
    name = data["name"]
    if not isinstance(name, str) or not name.isidentifier():
        raise DesignError(f"{origin}: name {name!r} is not a cell name")
    kit = data["kit"]
    if not isinstance(kit, str):
        raise DesignError(f"{origin}: kit must be a name")
    check_kit(kit)
    topology = load_topology(data["topology"])
    clock = _number(f"{origin}: clock_hz", data["clock_hz"])

    unit = data["unit_capacitor"]
    _keys(f"{origin}: unit_capacitor", unit, {"w_um", "l_um"})
    unit_w = _number(f"{origin}: unit_capacitor.w_um", unit["w_um"])
    unit_l = _number(f"{origin}: unit_capacitor.l_um", unit["l_um"])
    for where, value in (("w_um", unit_w), ("l_um", unit_l)):
        if not on_grid(value) or value < 1.0:
            raise DesignError(f"{origin}: unit_capacitor.{where} {value} is under 1 um (capm.1) or off the 5 nm grid")
    rows = _count(f"{origin}: array_rows", data["array_rows"])

    wanted_caps = [cap["name"] for cap in topology["capacitors"]]
    _keys(f"{origin}: capacitors", data["capacitors"], set(wanted_caps))
    capacitors = []
    for cap in wanted_caps:
        units = _count(f"{origin}: capacitors.{cap}", data["capacitors"][cap])
        if units % rows or units // rows < 2:
            raise DesignError(f"{origin}: {cap} has {units} units, which is not two or more whole columns of {rows} rows")
        capacitors.append((cap, units))

    wanted = {switch["name"]: switch for switch in topology["switches"]}
    _keys(f"{origin}: switches", data["switches"], set(wanted))
    switches = []
    for switch_name, spec in wanted.items():
        size = data["switches"][switch_name]
        where = f"{origin}: switches.{switch_name}"
        _keys(where, size, SWITCH_KEYS)
        kind = size["kind"]
        if kind not in DEVICE_GRID:
            raise DesignError(f"{where}: kind {kind!r} is not one of {', '.join(DEVICE_GRID)}")
        if kind[0] != spec["kind"][0]:
            raise DesignError(f"{where}: a {kind} can't replace the topology's {spec['kind']} in its ring")
        w = _number(f"{where}.w_um", size["w_um"])
        l = _number(f"{where}.l_um", size["l_um"])
        grid = DEVICE_GRID[kind]
        if w not in grid["w_um"] or l not in grid["l_um"]:
            raise DesignError(f"{where}: {w} x {l} um is not on the {kind} grid "
                              f"(w {grid['w_um']}, l {grid['l_um']})")
        fingers = _count(f"{where}.fingers", size["fingers"])
        switches.append(Switch(switch_name, kind, w, l, fingers, spec["a"], spec["b"], spec["body"]))

    boost = _boost(origin, data, topology)
    driver_unit, drivers = _drivers(origin, data, topology)
    load_clocks = _load_clocks(origin, data)
    logic = _logic(origin, data)
    return Design(name, kit, topology, clock, unit_w, unit_l, rows, tuple(capacitors), tuple(switches),
                  boost, driver_unit, drivers, load_clocks, logic)


def _logic(origin, data):
    if "logic" not in data:
        return None
    _keys(f"{origin}: logic", data["logic"], LOGIC_KEYS)
    result = {}
    for key in sorted(LOGIC_KEYS):
        value = _number(f"{origin}: logic.{key}", data["logic"][key])
        if not on_grid(value):
            raise DesignError(f"{origin}: logic.{key} {value} um is off the 5 nm grid")
        result[key] = value
    return result


def _boost(origin, data, topology):
    if "boost_capacitors" not in data:
        return ()
    wanted = {s["name"] for s in topology["switches"] if s.get("drive") == "boost"}
    table = data["boost_capacitors"]
    _keys(f"{origin}: boost_capacitors", table, wanted)
    result = []
    for switch in (s["name"] for s in topology["switches"] if s["name"] in wanted):
        size = table[switch]
        where = f"{origin}: boost_capacitors.{switch}"
        _keys(where, size, {"w_um", "l_um"})
        w, l = _number(f"{where}.w_um", size["w_um"]), _number(f"{where}.l_um", size["l_um"])
        if not (on_grid(w) and on_grid(l)) or min(w, l) < 1.0:
            raise DesignError(f"{where}: {w} x {l} um is under 1 um (capm.1) or off the 5 nm grid")
        result.append((switch, w, l))
    return tuple(result)


def _drivers(origin, data, topology):
    if ("drivers" in data) != ("driver_unit" in data):
        raise DesignError(f"{origin}: drivers and driver_unit come together")
    if "drivers" not in data:
        return None, ()
    unit = data["driver_unit"]
    _keys(f"{origin}: driver_unit", unit, {"nfet", "pfet"})
    for side in ("nfet", "pfet"):
        where = f"{origin}: driver_unit.{side}"
        _keys(where, unit[side], {"kind", "w_um", "l_um"})
        if not isinstance(unit[side]["kind"], str) or not unit[side]["kind"].startswith(side):
            raise DesignError(f"{where}.kind must name a {side}")
        _number(f"{where}.w_um", unit[side]["w_um"])
        _number(f"{where}.l_um", unit[side]["l_um"])
    names = [s["name"] for s in topology["switches"]]
    _keys(f"{origin}: drivers", data["drivers"], set(names))
    drivers = []
    for switch in names:
        stages = data["drivers"][switch]
        if not isinstance(stages, list) or not stages:
            raise DesignError(f"{origin}: drivers.{switch} must list one stage or more")
        drivers.append((switch, tuple(_count(f"{origin}: drivers.{switch}", size) for size in stages)))
    return unit, tuple(drivers)


def _load_clocks(origin, data):
    if "load_clocks" not in data:
        return ()
    entries = data["load_clocks"]
    if not isinstance(entries, list) or not entries:
        raise DesignError(f"{origin}: load_clocks must list one load or more")
    result = []
    for index, entry in enumerate(entries):
        where = f"{origin}: load_clocks[{index}]"
        _keys(where, entry, {"iload_a", "clock_hz"})
        result.append((_number(f"{where}.iload_a", entry["iload_a"]), _number(f"{where}.clock_hz", entry["clock_hz"])))
    return tuple(result)


def load(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise DesignError(f"design file {path} not found") from None
    except OSError as error:
        raise DesignError(f"design file {path} can't be read: {error.strerror}") from None
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise DesignError(f"design file {path} is not valid JSON: {error.msg} at line {error.lineno}, "
                          f"column {error.colno}") from None
    return parse(data, origin=str(path))
