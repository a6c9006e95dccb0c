"""The sizing specification (specs/NAME.yaml) joined with its locked limits file."""

import math
from dataclasses import dataclass
from pathlib import Path

import yaml

from .corners import Corner, KitError, locked_corners, read_limits
from .design import LOGIC_KEYS, DesignError

TOP_KEYS = {"name", "kit", "topology", "limits", "devices", "rows", "design_points", "operating",
            "ratings", "unit_capacitor", "dead_time_ns", "boost_capacitor_sides_um",
            "driver", "control_table", "bench", "layout", "logic", "load_points_a", "clock_hz", "bounds", "search"}
PREDICTIONS = {"vout", "efficiency", "disabled_leakage", "reach", "area", "none"}


class SpecError(DesignError):
    """A specification that can't be used; the message says why."""


@dataclass(frozen=True)
class Row:
    """One row of the limits file and how the tool predicts it."""
    name: str
    predict: str
    figure: str
    minimum: float | None
    maximum: float | None
    unit: str
    at: dict
    stretch: bool
    margin_v: float = 0.0
    share_of_limit: float = 1.0
    reason: str = ""
    corners: tuple = ()        # names of the sizing corners the row binds at; every corner where empty

    @property
    def limit(self):
        return self.minimum if self.minimum is not None else self.maximum


@dataclass(frozen=True)
class DesignPoint:
    name: str
    ratio: int
    vin: float
    vout: float
    share_of_ideal: float
    min_net_a: float


@dataclass(frozen=True)
class Spec:
    path: Path
    name: str
    kit: str
    topology: str
    limits_path: Path
    devices_path: Path
    control_table_path: Path
    corners: tuple             # Corner, as locked
    rows: tuple                # Row
    design_points: tuple       # DesignPoint
    vin_min: float
    vin_max: dict              # ratio -> volts
    vout_max: float
    pump_back_margin_v: float  # below the oxide rating, on a capacitor's bottom when a ratio pumps back
    oxide_v: float
    junction_v: float
    nfet_min_drive_v: float
    unit_w_um: float
    unit_l_um: float
    dead_time_s: float
    boost_sides_um: tuple
    driver: dict
    storage_f: float           # the load bench's storage capacitor on VOUT
    layout: dict
    logic: dict
    load_points_a: tuple
    clock_min_hz: int
    clock_max_hz: int
    clock_step_hz: int
    bounds: dict
    search: dict

    def row(self, name):
        for row in self.rows:
            if row.name == name:
                return row
        raise SpecError(f"{self.path}: the limits file has no row {name}")

    def rows_predicted(self, kind):
        return [row for row in self.rows if row.predict == kind]


def _need(where, data, keys):
    if not isinstance(data, dict):
        raise SpecError(f"{where} must be a table")
    missing = set(keys) - data.keys()
    if missing:
        raise SpecError(f"{where} lacks {', '.join(sorted(missing))}")


def _number(where, value, low=None, high=None):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SpecError(f"{where} must be a number, not {value!r}")
    if low is not None and value < low:
        raise SpecError(f"{where} is {value}, below {low}")
    if high is not None and value > high:
        raise SpecError(f"{where} is {value}, above {high}")
    return float(value)


def _integer(where, value, low=None):
    if isinstance(value, bool) or not isinstance(value, int):
        raise SpecError(f"{where} must be a whole number, not {value!r}")
    if low is not None and value < low:
        raise SpecError(f"{where} is {value}, below {low}")
    return value


def _pair(where, value, kind=_number):
    if not isinstance(value, list) or len(value) != 2:
        raise SpecError(f"{where} must be a pair [low, high]")
    low, high = kind(f"{where}[0]", value[0]), kind(f"{where}[1]", value[1])
    if low > high:
        raise SpecError(f"{where} runs from {low} down to {high}")
    return low, high


def _corner_names(where, value):
    if not isinstance(value, list) or not all(isinstance(name, str) and name for name in value):
        raise SpecError(f"{where} must be a list of corner names, not {value!r}")
    return tuple(value)


def _limit_rows(path, limits, wanted):
    rows = {}
    for entry in limits.get("spec", []):
        if not isinstance(entry, dict) or "name" not in entry or "figure" not in entry:
            raise SpecError(f"limits file {path} has a [[spec]] row without a name or figure")
        if "min" not in entry and "max" not in entry:
            raise SpecError(f"limits file {path}: row {entry['name']} has neither min nor max")
        rows[entry["name"]] = entry
    unknown = set(wanted) - rows.keys()
    if unknown:
        raise SpecError(f"{path} has no row named {', '.join(sorted(unknown))}")
    unpredicted = rows.keys() - set(wanted)
    if unpredicted:
        raise SpecError(f"the specification says nothing of the limit rows {', '.join(sorted(unpredicted))}")
    return rows


def load(path):
    path = Path(path)
    try:
        data = yaml.safe_load(path.read_text())
    except FileNotFoundError:
        raise SpecError(f"specification {path} not found") from None
    except yaml.YAMLError as error:
        raise SpecError(f"specification {path} is not valid YAML: {error}") from None
    _need(str(path), data, TOP_KEYS)
    unknown = data.keys() - TOP_KEYS
    if unknown:
        raise SpecError(f"{path} has unknown keys {', '.join(sorted(unknown))}")
    base = path.parent

    limits_path = (base / data["limits"]).resolve()
    try:
        limits = read_limits(limits_path)
        corners = tuple(locked_corners(limits_path, limits))
    except KitError as error:
        raise SpecError(f"{path}: {error}") from None
    if not corners:
        raise SpecError(f"limits file {limits_path} locks no corner")

    # limit rows
    how = data["rows"]
    if not isinstance(how, dict):
        raise SpecError(f"{path}: rows must be a table")
    entries = _limit_rows(limits_path, limits, how)
    rows = []
    for name, entry in entries.items():
        plan = how[name]
        _need(f"{path}: rows.{name}", plan, {"predict"})
        if plan["predict"] not in PREDICTIONS:
            raise SpecError(f"{path}: rows.{name} predicts {plan['predict']!r}, not one of {', '.join(sorted(PREDICTIONS))}")
        rows.append(Row(
            name=name, predict=plan["predict"], figure=entry["figure"],
            minimum=entry.get("min"), maximum=entry.get("max"), unit=entry.get("unit", ""),
            at=dict(entry.get("at", {})), stretch=bool(entry.get("stretch", False)),
            margin_v=_number(f"{path}: rows.{name}.margin_v", plan.get("margin_v", 0.0), 0.0),
            share_of_limit=_number(f"{path}: rows.{name}.share_of_limit", plan.get("share_of_limit", 1.0), 0.0, 1.0),
            reason=str(plan.get("reason", "")), corners=_corner_names(f"{path}: rows.{name}.corners",
                                                                      plan.get("corners", []))))
        if plan["predict"] == "none" and not rows[-1].reason:
            raise SpecError(f"{path}: rows.{name} is not predicted and gives no reason")

    # design points
    points = []
    for index, point in enumerate(data["design_points"]):
        where = f"{path}: design_points[{index}]"
        _need(where, point, {"name", "ratio", "vin", "vout", "share_of_ideal", "min_net_a"})
        points.append(DesignPoint(str(point["name"]), _integer(f"{where}.ratio", point["ratio"], 1),
                                  _number(f"{where}.vin", point["vin"], 0.0), _number(f"{where}.vout", point["vout"], 0.0),
                                  _number(f"{where}.share_of_ideal", point["share_of_ideal"], 0.0, 1.0),
                                  _number(f"{where}.min_net_a", point["min_net_a"])))

    operating = data["operating"]
    _need(f"{path}: operating", operating, {"vin_min", "vin_max", "vout_max", "pump_back_margin_v"})
    vin_max = {_integer(f"{path}: operating.vin_max key", int(k) if str(k).isdigit() else k): _number(
        f"{path}: operating.vin_max.{k}", v, 0.0) for k, v in operating["vin_max"].items()}
    ratings = data["ratings"]
    _need(f"{path}: ratings", ratings, {"oxide_v", "junction_v", "nfet_min_drive_v"})
    unit = data["unit_capacitor"]
    _need(f"{path}: unit_capacitor", unit, {"w_um", "l_um"})
    driver = data["driver"]
    _need(f"{path}: driver", driver, {"nfet", "pfet", "fanout"})
    for side in ("nfet", "pfet"):
        _need(f"{path}: driver.{side}", driver[side], {"kind", "w_um", "l_um"})
    logic = data["logic"]
    # the strip's own keys go into the sizing file; the check limits stay here
    logic_keys = LOGIC_KEYS | {"dead_time_min_ns", "leakage_budget_na"}
    _need(f"{path}: logic", logic, logic_keys)
    for key in sorted(logic_keys):
        _number(f"{path}: logic.{key}", logic[key], 0.0)
    bench = data["bench"]
    _need(f"{path}: bench", bench, {"storage_f"})
    layout = data["layout"]
    _need(f"{path}: layout", layout, {"logic_fixed_um", "boost_spacing_um", "channel_um", "gap_um", "margin_um"})
    clock = data["clock_hz"]
    _need(f"{path}: clock_hz", clock, {"min", "max", "step"})
    bounds = data["bounds"]
    _need(f"{path}: bounds", bounds, {"array_rows", "columns", "fingers"})
    search = data["search"]
    _need(f"{path}: search", search, {"seed", "population_per_variable", "generations", "polish_passes"})
    sides = tuple(_number(f"{path}: boost_capacitor_sides_um", side, 1.0) for side in data["boost_capacitor_sides_um"])
    if not sides or list(sides) != sorted(set(sides)):
        raise SpecError(f"{path}: boost_capacitor_sides_um must rise and hold no repeat")
    loads = tuple(_number(f"{path}: load_points_a", value) for value in data["load_points_a"])
    if not loads or any(value <= 0 for value in loads):
        raise SpecError(f"{path}: load_points_a must hold positive currents")

    clock_min = _integer(f"{path}: clock_hz.min", clock["min"], 1)
    clock_max = _integer(f"{path}: clock_hz.max", clock["max"], clock_min)
    clock_step = _integer(f"{path}: clock_hz.step", clock["step"], 1)
    if (clock_max - clock_min) % clock_step:
        raise SpecError(f"{path}: clock_hz.max is not a whole number of steps above min")

    return Spec(
        path=path, name=str(data["name"]), kit=str(data["kit"]), topology=str(data["topology"]),
        limits_path=limits_path, devices_path=(base / data["devices"]).resolve(),
        control_table_path=(base / str(data["control_table"])).resolve(),
        corners=corners, rows=tuple(rows), design_points=tuple(points),
        vin_min=_number(f"{path}: operating.vin_min", operating["vin_min"], 0.0), vin_max=vin_max,
        vout_max=_number(f"{path}: operating.vout_max", operating["vout_max"], 0.0),
        pump_back_margin_v=_number(f"{path}: operating.pump_back_margin_v", operating["pump_back_margin_v"], 0.0),
        oxide_v=_number(f"{path}: ratings.oxide_v", ratings["oxide_v"], 0.0),
        junction_v=_number(f"{path}: ratings.junction_v", ratings["junction_v"], 0.0),
        nfet_min_drive_v=_number(f"{path}: ratings.nfet_min_drive_v", ratings["nfet_min_drive_v"], 0.0),
        unit_w_um=_number(f"{path}: unit_capacitor.w_um", unit["w_um"], 1.0),
        unit_l_um=_number(f"{path}: unit_capacitor.l_um", unit["l_um"], 1.0),
        dead_time_s=_number(f"{path}: dead_time_ns", data["dead_time_ns"], 0.0) * 1e-9,
        boost_sides_um=sides,
        driver=driver, storage_f=_number(f"{path}: bench.storage_f", bench["storage_f"], 0.0, 1e-6),
        layout=layout, logic=logic, load_points_a=loads,
        clock_min_hz=clock_min, clock_max_hz=clock_max, clock_step_hz=clock_step,
        bounds={"array_rows": _pair(f"{path}: bounds.array_rows", bounds["array_rows"], _integer),
                "columns": _pair(f"{path}: bounds.columns", bounds["columns"], _integer),
                "fingers": _pair(f"{path}: bounds.fingers", bounds["fingers"], _integer)},
        search={"seed": _integer(f"{path}: search.seed", search["seed"], 0),
                "population_per_variable": _integer(f"{path}: search.population_per_variable", search["population_per_variable"], 1),
                "generations": _integer(f"{path}: search.generations", search["generations"], 1),
                "polish_passes": _integer(f"{path}: search.polish_passes", search["polish_passes"], 0)})


def sizing_corners(spec, processes, temps):
    """The corners the tool sizes at: every process at every temperature asked for.

    Each takes the res and cap settings that the locked corners give its
    process. Every locked corner must be among them.
    """
    settings = {}
    for corner in spec.corners:
        settings.setdefault(corner.process, set()).add((corner.res, corner.cap, corner.vdd))
    chosen = []
    for process in processes:
        if process not in settings:
            raise SpecError(f"process corner {process} is not among the locked corners "
                            f"({', '.join(sorted(settings))})")
        for temp in temps:
            for res, cap, vdd in sorted(settings[process]):
                name = f"{process}_{temp:g}" if len(settings[process]) == 1 else f"{process}_{temp:g}_{cap}"
                chosen.append(Corner(name, process, temp, vdd, res, cap))
    have = {(c.process, c.temp, c.res, c.cap) for c in chosen}
    for corner in spec.corners:
        if (corner.process, corner.temp, corner.res, corner.cap) not in have:
            raise SpecError(f"the locked corner {corner.name} is left out by --corners and --temps")
    return tuple(chosen)
