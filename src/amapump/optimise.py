"""Search for the sizing with the best worst-corner efficiency that meets every row."""

from dataclasses import dataclass

import numpy as np
from scipy.optimize import differential_evolution

from .design import Design, Switch
from .grid import DEVICE_GRID
from .control import gate_reach_um
from .losses import Candidates, Model
from .tile import plan_pump

INFEASIBLE = 10.0              # added to the fitness of any sizing that misses a constraint
PENALTY = 100.0                # per unit of normalised shortfall
# Devices that don't move the worst-corner efficiency (a switch parked at the binding
# ratio, say) would drift to any size; this weight settles them on the smaller one.
AREA_TIE = 1e-6                # fitness per um2 of switch gate and boost capacitor
QUANTUM = 1e-9                 # fitness is rounded to this, so ties break the same way on every machine


@dataclass(frozen=True)
class Variable:
    name: str
    low: int
    high: int


class Space:
    """The discrete variables of a sizing, and their meaning."""

    def __init__(self, spec, topology, model):
        self.spec = spec
        self.topology = topology
        self.model = model
        self.capacitors = [cap["name"] for cap in topology["capacitors"]]
        self.switches = topology["switches"]
        self.boosted = [index for index, switch in enumerate(self.switches) if switch["drive"] == "boost"]
        self.clocks = np.arange(spec.clock_min_hz, spec.clock_max_hz + 1, spec.clock_step_hz)

        rows, columns, fingers = spec.bounds["array_rows"], spec.bounds["columns"], spec.bounds["fingers"]
        variables = [Variable("array_rows", *rows)]
        variables += [Variable(f"{cap}.columns", *columns) for cap in self.capacitors]
        variables.append(Variable("clock", 0, len(self.clocks) - 1))
        self.grids = []
        for switch in self.switches:
            grid = DEVICE_GRID[switch["kind"]]
            self.grids.append(grid)
            variables += [Variable(f"{switch['name']}.fingers", *fingers),
                          Variable(f"{switch['name']}.w", 0, len(grid["w_um"]) - 1),
                          Variable(f"{switch['name']}.l", 0, len(grid["l_um"]) - 1)]
        variables += [Variable(f"{self.switches[index]['name']}.boost", 0, len(spec.boost_sides_um) - 1)
                      for index in self.boosted]
        self.variables = variables
        self.position = {variable.name: number for number, variable in enumerate(variables)}
        self._reaches = {}

    @property
    def bounds(self):
        return [(v.low, v.high) for v in self.variables]

    def column(self, x, name):
        return np.asarray(x[:, self.position[name]], int)

    def decode(self, x):
        """Candidates and a (S,) mask of sizings whose every device size is in the table."""
        x = np.atleast_2d(np.asarray(np.rint(x), int))
        count = len(x)
        rows = self.column(x, "array_rows")
        units = np.stack([self.column(x, f"{cap}.columns") * rows for cap in self.capacitors], axis=1)
        clock = self.clocks[self.column(x, "clock")].astype(float)
        size = np.zeros((count, len(self.switches)), int)
        fingers = np.zeros((count, len(self.switches)), int)
        boost = np.zeros((count, len(self.switches)))
        valid = np.ones(count, bool)
        for index, switch in enumerate(self.switches):
            name, grid = switch["name"], self.grids[index]
            table = self.model.tables[index]
            widths = np.array(grid["w_um"])[self.column(x, f"{name}.w")]
            lengths = np.array(grid["l_um"])[self.column(x, f"{name}.l")]
            found = np.array([table.index.get((w, l), -1) for w, l in zip(widths, lengths)])
            valid &= found >= 0
            size[:, index] = np.maximum(found, 0)
            fingers[:, index] = self.column(x, f"{name}.fingers")
        sides = np.array(self.spec.boost_sides_um)
        for index in self.boosted:
            boost[:, index] = sides[self.column(x, f"{self.switches[index]['name']}.boost")]
        candidates = Candidates(units, clock, size, fingers, boost, np.zeros((count, len(self.switches))))
        stages = self.model.driver_stages(candidates)
        candidates.driver_stages = np.array([[sum(stages[w][s]) for w in range(len(self.switches))]
                                             for s in range(count)], float)
        candidates.stage_count = np.array([[len(stages[w][s]) for w in range(len(self.switches))]
                                           for s in range(count)], float)
        candidates.reach_um = np.array([self._reach((tuple(candidates.size[s]), tuple(candidates.fingers[s])))
                                        for s in range(count)])
        return candidates, rows, valid, stages

    def _switch_design(self, size, fingers, rows=1, units=None):
        switches = []
        for index, switch in enumerate(self.switches):
            w, l = self.model.tables[index].sizes[size[index]]
            switches.append(Switch(switch["name"], switch["kind"], w, l, int(fingers[index]),
                                   switch["a"], switch["b"], switch["body"]))
        units = units if units is not None else [1] * len(self.capacitors)
        return Design(self.spec.name, self.spec.kit, self.topology, 1.0, self.spec.unit_w_um, self.spec.unit_l_um,
                      rows, tuple((cap, int(n)) for cap, n in zip(self.capacitors, units)), tuple(switches))

    def _reach(self, key):
        """(W,) um from each gate's riser to the switch strip's right edge, which sets its wire's length."""
        if key not in self._reaches:
            reach = gate_reach_um(self._switch_design(*key))
            self._reaches[key] = [reach[switch["name"]] for switch in self.switches]
        return self._reaches[key]

    def encode(self, design):
        """The variable vector of a sizing file's design, or None where it lies off the search space."""
        values = {"array_rows": design.array_rows}
        for name, units in design.capacitors:
            values[f"{name}.columns"] = units // design.array_rows
        hits = np.nonzero(self.clocks == int(round(design.clock_hz)))[0]
        if not len(hits):
            return None
        values["clock"] = hits[0]
        for switch, grid in zip(design.switches, self.grids):
            if switch.w_um not in grid["w_um"] or switch.l_um not in grid["l_um"]:
                return None
            values[f"{switch.name}.fingers"] = switch.fingers
            values[f"{switch.name}.w"] = grid["w_um"].index(switch.w_um)
            values[f"{switch.name}.l"] = grid["l_um"].index(switch.l_um)
        boost = {name: w for name, w, _ in design.boost}
        for index in self.boosted:
            name = self.switches[index]["name"]
            side = boost.get(name, self.spec.boost_sides_um[len(self.spec.boost_sides_um) // 2])
            if side not in self.spec.boost_sides_um:
                return None
            values[f"{name}.boost"] = self.spec.boost_sides_um.index(side)
        vector = np.array([values[v.name] for v in self.variables])
        inside = all(v.low <= value <= v.high for v, value in zip(self.variables, vector))
        return vector if inside else None

    def design(self, x, stages, load_clocks=()):
        """The sizing file's content for one variable vector."""
        candidates, rows, valid, _ = self.decode(np.atleast_2d(x))
        rows = int(rows[0])
        switches = {}
        for index, switch in enumerate(self.switches):
            kind = switch["kind"]
            w, l = self.model.tables[index].sizes[candidates.size[0, index]]
            switches[switch["name"]] = {"kind": kind, "w_um": w, "l_um": l,
                                        "fingers": int(candidates.fingers[0, index])}
        driver = self.spec.driver
        return {
            "name": self.spec.name,
            "kit": self.spec.kit,
            "topology": self.spec.topology,
            "clock_hz": int(candidates.clock_hz[0]),
            "unit_capacitor": {"w_um": self.spec.unit_w_um, "l_um": self.spec.unit_l_um},
            "array_rows": rows,
            "capacitors": {cap: int(candidates.units[0, k]) for k, cap in enumerate(self.capacitors)},
            "switches": switches,
            "boost_capacitors": {self.switches[index]["name"]: {"w_um": float(candidates.boost_side_um[0, index]),
                                                                 "l_um": float(candidates.boost_side_um[0, index])}
                                 for index in self.boosted},
            "driver_unit": {side: dict(driver[side]) for side in ("nfet", "pfet")},
            "drivers": {switch["name"]: [int(size) for size in stages[index][0]]
                        for index, switch in enumerate(self.switches)},
            "load_clocks": [{"iload_a": load, "clock_hz": int(clock)} for load, clock in load_clocks],
        }

    def area(self, candidates, rows):
        """(S,) um2 of the whole pump from the tiler's floorplan."""
        result = np.zeros(candidates.count)
        cache = {}
        for s in range(candidates.count):
            key = (int(rows[s]), tuple(candidates.units[s]), tuple(candidates.size[s]), tuple(candidates.fingers[s]),
                   tuple(candidates.boost_side_um[s]))
            if key not in cache:
                cache[key] = self._area(key)
            result[s] = cache[key]
        return result

    def _area(self, key):
        rows, units, size, fingers, sides = key
        layout = self.spec.layout
        design = self._switch_design(size, fingers, rows, units)
        boosts = [side for side in sides if side > 0]
        logic_w = layout["logic_fixed_um"][0] + sum(side + layout["boost_spacing_um"] for side in boosts)
        logic_h = max([layout["logic_fixed_um"][1]] + [side + 2 * layout["boost_spacing_um"] for side in boosts])
        plan = plan_pump(design, (logic_w, logic_h), layout["channel_um"], layout["gap_um"], layout["margin_um"])
        return plan.area_um2


# FIGURES AND CONSTRAINTS

def _load_rows(spec):
    """The limit rows predicted from a load point, grouped by their conditions."""
    groups = {}
    for row in spec.rows:
        if row.predict in ("vout", "efficiency", "reach"):
            key = (int(row.at["ratio"]), float(row.at["vin"]), float(row.at["iload"]))
            groups.setdefault(key, []).append(row)
    return groups


def pump_back_points(spec, ratios):
    """(ratio, VIN) of each ratio that pumps back from the top rail at the lowest VIN that charged it.

    The rail is at vout_max once a ratio whose top VIN reaches it has run, and an input that then
    dims to the lowest such top VIN leaves every ratio below the rail pumping back.
    """
    reaching = [spec.vin_max[ratio] for ratio in ratios
                if ratio in spec.vin_max and ratio * spec.vin_max[ratio] >= spec.vout_max - 1e-9]
    if not reaching:
        return []
    vin = min(reaching)
    return [(ratio, vin) for ratio in ratios
            if ratio in spec.vin_max and ratio * spec.vin_max[ratio] >= spec.vout_max - 1e-9
            and ratio * vin < spec.vout_max - 1e-9]


def figures(space, x, clocks=None, with_leakage=True):
    """Every predicted figure of each sizing, as (S, C) arrays, keyed by name.

    clocks maps a load current to a (S,) clock; the sizing's own clock serves
    the first load point, and a load point without a clock is left out.
    """
    spec, model = space.spec, space.model
    candidates, rows, valid, stages = space.decode(x)
    clocks = dict(clocks or {})
    clocks.setdefault(spec.load_points_a[0], candidates.clock_hz)
    result = {"valid": valid, "area": space.area(candidates, rows), "candidates": candidates, "stages": stages}

    for (ratio, vin, iload), rows_here in _load_rows(spec).items():
        if iload not in clocks:
            continue
        result[("load", ratio, vin, iload)] = model.load_point(candidates, ratio, vin, iload, clocks[iload])
    for point in spec.design_points:
        result[("held", point.name)] = model.held_point(candidates, point.ratio, point.vin, point.vout,
                                                        candidates.clock_hz)
    for ratio, vin in pump_back_points(spec, model.ratios):
        result[("pump_back", ratio)] = model.pump_back(candidates, ratio, vin, spec.vout_max)
    if with_leakage:
        for row in spec.rows_predicted("disabled_leakage"):
            vins = row.at["vin"] if isinstance(row.at["vin"], list) else [row.at["vin"]]
            rails = sorted({corner.vdd for corner in spec.corners})
            if len(rails) != 1:
                raise ValueError("the locked corners hold more than one rail voltage")
            drawn, _, settled = model.disabled(candidates, [float(vin) for vin in vins], rails[0])
            for number, vin in enumerate(vins):
                result[("disabled", float(vin))] = drawn[:, :, number]
                result[("settled", float(vin))] = settled[:, :, number]
    return result


def shortfalls(space, found, include_stretch=False):
    """(S,) sum of normalised shortfalls against every constraint, and (S,) worst-corner objective."""
    spec, model = space.spec, space.model
    corners = model.devices.corners
    slow = np.array([corner.process == "ss" for corner in corners])
    count = len(found["valid"])
    total = np.where(found["valid"], 0.0, 1.0)
    objective = np.full(count, np.nan)

    for (ratio, vin, iload), rows_here in _load_rows(spec).items():
        key = ("load", ratio, vin, iload)
        if key not in found:
            continue
        point = found[key]
        total = total + np.where(np.all(point["converged"], axis=1), 0.0, 1.0)
        for row in rows_here:
            if row.stretch and not include_stretch:
                continue
            binding = _binding(row, corners)
            if row.predict == "vout":
                total += _short(np.where(binding, point["vout"], np.inf), row.minimum + row.margin_v, 0.1)
            elif row.predict == "reach":
                total += _short(np.where(binding, point["vout"], np.inf), float(row.at["vreach"]) + row.margin_v, 0.1)
            elif row.predict == "efficiency":
                percent = 100 * point["efficiency"]
                total += _short(percent, row.minimum, 10.0)
                if not row.stretch:
                    objective = np.min(point["efficiency"], axis=1)
        total += _short(np.where(slow[None, :], point["min_drive"], np.inf), spec.nfet_min_drive_v, 0.5)

    for point in spec.design_points:
        held = found[("held", point.name)]
        total += _short(held["gross"], point.share_of_ideal * held["ideal"], 1e-7)
        total += _short(held["net"], point.min_net_a, 1e-7)
        total += _short(np.where(slow[None, :], held["min_drive"], np.inf), spec.nfet_min_drive_v, 0.5)

    for key, dip in found.items():
        if isinstance(key, tuple) and key[0] == "pump_back":
            total += _excess(dip, spec.oxide_v - spec.vout_max - spec.pump_back_margin_v, 0.1)

    for row in spec.rows_predicted("disabled_leakage"):
        scale = {"nA": 1e-9, "uA": 1e-6, "pA": 1e-12, "A": 1.0}[row.unit]
        bound = row.maximum * row.share_of_limit * scale
        for key, drawn in found.items():
            if isinstance(key, tuple) and key[0] == "disabled":
                total += _excess(drawn, bound, bound)
                total += np.sum(~found[("settled", key[1])], axis=1)

    for row in spec.rows_predicted("area"):
        total += _excess(found["area"][:, None], row.maximum * row.share_of_limit, row.maximum)

    return total, objective


def _binding(row, corners):
    """(C,) mask of the sizing corners that a row binds at."""
    names = [f"{corner.process}_{corner.temp:g}" for corner in corners]
    unknown = sorted(set(row.corners) - set(names))
    if unknown:
        raise ValueError(f"row {row.name} names corners {', '.join(unknown)} that the sizing does not run")
    return np.array([not row.corners or name in row.corners for name in names])[None, :]


def _short(value, floor, scale):
    return np.sum(np.maximum(0.0, (floor - value) / scale), axis=1)


def _excess(value, ceiling, scale):
    return np.sum(np.maximum(0.0, (value - ceiling) / scale), axis=1)


def device_area(space, candidates):
    """(S,) um2 of every switch's gates and every boost capacitor."""
    area = (candidates.boost_side_um ** 2).sum(axis=1)
    for index, table in enumerate(space.model.tables):
        sizes = np.array(table.sizes)[candidates.size[:, index]]
        area = area + candidates.fingers[:, index] * sizes[:, 0] * sizes[:, 1]
    return area


def fitness(space, x):
    found = figures(space, x)
    total, objective = shortfalls(space, found)
    value = np.where(total > 0, INFEASIBLE + PENALTY * total, -np.nan_to_num(objective, nan=0.0))
    value = value + AREA_TIE * device_area(space, found["candidates"])
    return np.round(value / QUANTUM) * QUANTUM


# SEARCH

@dataclass
class Result:
    x: np.ndarray
    fitness: float
    evaluations: int
    generations: int
    polish_steps: int
    start_fitness: float | None


def _start_population(space, size, seed, start):
    """A seeded Latin hypercube over the integer bounds, with the starting sizing as its first member."""
    rng = np.random.default_rng(seed)
    population = np.empty((size, len(space.variables)))
    for index, variable in enumerate(space.variables):
        strata = (rng.permutation(size) + rng.random(size)) / size
        population[:, index] = variable.low + strata * (variable.high - variable.low + 1) - 0.5
    population = np.clip(np.rint(population), [v.low for v in space.variables], [v.high for v in space.variables])
    if start is not None:
        population[0] = start
    return population


def search(space, start=None, progress=None):
    settings = space.spec.search
    size = settings["population_per_variable"] * len(space.variables)
    population = _start_population(space, size, settings["seed"], start)
    counter = {"evaluations": 0, "generations": 0}

    def function(x):
        values = fitness(space, x.T)
        counter["evaluations"] += x.shape[1]
        return values

    def callback(intermediate_result):
        counter["generations"] += 1
        if progress:
            progress(counter["generations"], settings["generations"], counter["evaluations"],
                     float(intermediate_result.fun))

    start_fitness = float(fitness(space, start[None, :])[0]) if start is not None else None
    outcome = differential_evolution(
        function, space.bounds, integrality=[True] * len(space.variables), seed=settings["seed"],
        maxiter=settings["generations"], init=population, polish=False, tol=0.0, atol=0.0,
        vectorized=True, updating="deferred", callback=callback, mutation=(0.5, 1.0), recombination=0.7)
    best = np.rint(outcome.x).astype(int)
    best_value = float(fitness(space, best[None, :])[0])
    best, best_value, steps = polish(space, best, best_value, settings["polish_passes"], counter)
    return Result(best, best_value, counter["evaluations"], counter["generations"], steps, start_fitness)


def polish(space, x, value, passes, counter=None):
    """Coordinate search over the discrete neighbours.

    Each pass tries one step up and one step down in every variable, ranks
    the steps that help, and then tries the best one, the best two together,
    and so on, keeping whichever combination is best.
    """
    low = np.array([v.low for v in space.variables])
    high = np.array([v.high for v in space.variables])
    steps = 0

    def evaluate(trials):
        if counter is not None:
            counter["evaluations"] += len(trials)
        return fitness(space, trials)

    for _ in range(passes):
        moves = [(index, step) for index in range(len(x)) for step in (-1, 1)
                 if low[index] <= x[index] + step <= high[index]]
        trials = np.array([x + step * np.eye(len(x), dtype=int)[index] for index, step in moves])
        values = evaluate(trials)
        helping = {}
        for (index, step), trial_value in sorted(zip(moves, values), key=lambda pair: pair[1]):
            if trial_value < value and index not in helping:
                helping[index] = step
        if not helping:
            break
        combined = []
        trial = x.copy()
        for index, step in helping.items():
            trial = trial.copy()
            trial[index] += step
            combined.append(trial)
        combined = np.array(combined)
        combined_values = evaluate(combined)
        best = int(np.argmin(combined_values))
        if combined_values[best] >= value:
            break
        x, value = combined[best], float(combined_values[best])
        steps += 1
    return x, value, steps


def light_load_clock(space, x, iload):
    """The clock that gives the best worst-corner efficiency at a light load, keeping every Vout row."""
    spec = space.spec
    trials = np.repeat(np.atleast_2d(x), len(space.clocks), axis=0)
    trials[:, space.position["clock"]] = np.arange(len(space.clocks))
    candidates, _, _, _ = space.decode(trials)
    best, best_value = None, -np.inf
    for (ratio, vin, load), rows_here in _load_rows(spec).items():
        if load != iload:
            continue
        point = space.model.load_point(candidates, ratio, vin, iload, candidates.clock_hz)
        worst = np.min(point["efficiency"], axis=1)
        floor = max([row.minimum + row.margin_v for row in spec.rows_predicted("vout")], default=0.0)
        keeps = np.all(point["vout"] >= floor, axis=1) & np.all(point["converged"], axis=1)
        worst = np.where(keeps, worst, -np.inf)
        index = int(np.argmax(worst))
        if worst[index] > best_value:
            best, best_value = candidates.clock_hz[index], worst[index]
    return best
