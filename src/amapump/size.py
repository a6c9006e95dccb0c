"""amapump size: the specification in, a sizing file and its report out."""

import json

import numpy as np

from . import optimise
from .design import LOGIC_KEYS, check_kit, load_topology, parse
from .devices import load_table
from .losses import Devices, Model, ideal_stress
from .spec import SpecError, load as load_spec, sizing_corners

GENERATOR = "amapump size {spec}; generated, do not edit"


def prepare(spec_path, processes, temps):
    spec = load_spec(spec_path)
    check_kit(spec.kit)
    corners = sizing_corners(spec, processes, temps)
    table = load_table(spec.devices_path)
    topology = load_topology(spec.topology)
    model = Model(spec, topology, Devices(table, corners))
    return spec, model, optimise.Space(spec, topology, model)


def run(spec_path, spec_name, processes, temps, progress=None):
    spec, model, space = prepare(spec_path, processes, temps)
    stress = ideal_stress(model)
    over = [s for s in stress if not s.holds]
    if over:
        listed = "; ".join(f"{s.switch} {s.figure} {s.volts:.2f} V at ratio {s.ratio}" for s in over)
        raise SpecError(f"the topology overstresses devices at ideal node voltages: {listed}")

    result = optimise.search(space, progress=progress)
    light = spec.load_points_a[1:]
    clocks = [(spec.load_points_a[0], None)]
    for load in light:
        clocks.append((load, optimise.light_load_clock(space, result.x, load)))
    found_full = _figures(space, result.x, clocks)
    stages = found_full["stages"]
    main_clock = int(found_full["candidates"].clock_hz[0])
    clocks = [(load, main_clock if clock is None else int(clock)) for load, clock in clocks]
    content = space.design(result.x, stages, clocks)
    content = {"generator": GENERATOR.format(spec=spec_name), **content,
               "logic": {key: spec.logic[key] for key in sorted(LOGIC_KEYS)}}
    parse(json.loads(json.dumps(content)), origin="amapump size result")

    faults = fault_predictions(space, result.x, clocks)
    report = write_report(spec, spec_name, space, result, found_full, content, stress, faults)
    return content, report, found_full, result


def _figures(space, x, clocks):
    candidates, _, _, _ = space.decode(np.atleast_2d(x))
    table = {load: (candidates.clock_hz if clock is None else np.array([float(clock)]))
             for load, clock in clocks}
    return optimise.figures(space, np.atleast_2d(x), table)


# PLANTED FAULTS, PREDICTED

def main_series_switch(space, ratio):
    """The switch that joins the stack to VOUT at a ratio."""
    for index, switch in enumerate(space.switches):
        if "VOUT" in (switch["a"], switch["b"]) and space.model.flows[ratio].switch[switch["name"]] > 0.5:
            return index
    raise SpecError(f"no switch joins the stack to VOUT at ratio {ratio}")


def fault_predictions(space, x, clocks):
    """The sizing with C1 halved and with the main series switch of the binding ratio at a tenth of its width.

    Each is cut as its planted patch cuts it: C1 to the fewest whole columns that
    hold half its units, and the switch, where no narrower finger exists, to the
    grid's weakest size.
    """
    spec = space.spec
    binding = [row for row in spec.rows if row.predict == "efficiency" and not row.stretch][0]
    ratio = int(binding.at["ratio"])
    base, rows, _, _ = space.decode(np.atleast_2d(x))
    table = {load: np.array([float(clock)]) for load, clock in clocks}

    halved = base.take(np.array([0]))
    halved.units = halved.units.copy()
    row_count = int(np.atleast_1d(rows)[0])
    half = -(-int(halved.units[0, 0]) // 2)
    halved.units[0, 0] = -(-half // row_count) * row_count

    index = main_series_switch(space, ratio)
    tenth = base.take(np.array([0]))
    tenth.size, tenth.fingers = tenth.size.copy(), tenth.fingers.copy()
    kind = space.model.tables[index]
    w, l = kind.sizes[tenth.size[0, index]]
    target = w * tenth.fingers[0, index] / 10
    if tenth.fingers[0, index] >= 10:
        tenth.fingers[0, index] = int(round(tenth.fingers[0, index] / 10))
    else:
        same_length = [size for size in kind.sizes if size[1] == l] or kind.sizes
        chosen = min(same_length, key=lambda size: (abs(size[0] - target), size))
        if chosen[0] >= w * tenth.fingers[0, index]:
            # no narrower finger: the weakest size on the grid, the least W/L
            chosen = min(kind.sizes, key=lambda size: (size[0] / size[1], size))
        tenth.size[0, index] = kind.index[chosen]
        tenth.fingers[0, index] = 1
    new_w, new_l = kind.sizes[tenth.size[0, index]]
    smallest = min(size[0] for size in kind.sizes)

    result = {}
    for name, candidates in (("half_c1", halved), ("tenth_s_out", tenth)):
        figures = {}
        for (row_ratio, vin, iload), rows_here in optimise._load_rows(spec).items():
            if iload not in table:
                continue
            figures[(row_ratio, vin, iload)] = space.model.load_point(candidates, row_ratio, vin, iload, table[iload])
        result[name] = figures
    result["tenth_s_out_size"] = (space.switches[index]["name"], w, l, int(base.fingers[0, index]),
                                  new_w, new_l, int(tenth.fingers[0, index]), target, smallest)
    result["half_c1_units"] = (int(base.units[0, 0]), int(halved.units[0, 0]))
    return result


# REPORT

def _corner_names(space):
    locked = {c.name for c in space.spec.corners}
    return [c.name + ("" if c.name in locked else " (extra)") for c in space.model.devices.corners]


def write_report(spec, spec_name, space, result, found, content, stress, faults):
    corners = _corner_names(space)
    model = space.model
    lines = [f"# Sizing report: {spec.name}", "",
             f"Generated by `amapump size {spec_name}` from the device table `{spec.devices_path.name}`; do not edit.",
             "Every figure below is the tool's prediction, not a simulation.", ""]

    # sizing
    lines += ["## Sizing", "", "| Part | Size |", "|---|---|"]
    unit_c = dict(zip(model.capacitors, model.unit_c[0]))
    for cap, units in content["capacitors"].items():
        lines.append(f"| {cap} | {units} units of {spec.unit_w_um:g} x {spec.unit_l_um:g} um, "
                     f"{units * unit_c[cap] * 1e12:.1f} pF at {model.devices.corners[0].name} |")
    lines.append(f"| Array | {content['array_rows']} rows |")
    for name, size in content["switches"].items():
        lines.append(f"| {name} | {size['fingers']} x {size['kind']} {size['w_um']:g} x {size['l_um']:g} um |")
    for name, size in content["boost_capacitors"].items():
        lines.append(f"| boost capacitor of {name} | {size['w_um']:g} x {size['l_um']:g} um MIM |")
    for load in content["load_clocks"]:
        lines.append(f"| clock at {load['iload_a'] * 1e9:g} nA | {load['clock_hz'] / 1e3:g} kHz |")
    lines.append(f"| area from the tiler's floorplan | {found['area'][0]:,.0f} um2 |")
    lines.append("")

    # rows
    header = "| Row | Limit | " + " | ".join(corners) + " |"
    lines += ["## Predicted limit rows", "",
              "Vout rows hold a design margin on top of the limit, the leakage row half its limit, and the area "
              "a share of its limit, because the search takes the logic strip's outline and the lower channel as estimates.", "",
              header, "|" + "---|" * (2 + len(corners))]
    for (ratio, vin, iload), rows_here in optimise._load_rows(spec).items():
        point = found.get(("load", ratio, vin, iload))
        for row in rows_here:
            if point is None:
                continue
            if row.predict == "efficiency":
                values = [f"{100 * v:.1f} %" for v in point["efficiency"][0]]
                limit = f">= {row.minimum:g} %"
            elif row.predict == "vout":
                values = [f"{v:.3f} V" for v in point["vout"][0]]
                limit = f">= {row.minimum:g} V + {1000 * row.margin_v:g} mV"
            else:
                values = [f"{v:.3f} V" for v in point["vout"][0]]
                limit = f"Vout >= {float(row.at['vreach']):g} V + {1000 * row.margin_v:g} mV"
            stretch = " (stretch)" if row.stretch else ""
            lines.append(f"| {row.name}{stretch} | {limit} | " + " | ".join(values) + " |")
    for row in spec.rows_predicted("disabled_leakage"):
        for key, drawn in found.items():
            if isinstance(key, tuple) and key[0] == "disabled":
                values = [f"{v * 1e9:.3f} nA" for v in drawn[0]]
                lines.append(f"| {row.name} at VIN {key[1]:g} V | <= {row.maximum * row.share_of_limit:g} nA | "
                             + " | ".join(values) + " |")
    for row in spec.rows_predicted("area"):
        lines.append(f"| {row.name} | <= {row.maximum * row.share_of_limit:,.0f} um2 ({row.share_of_limit:g} of the limit) "
                     f"| {found['area'][0]:,.0f} um2 (every corner) |"
                     + " |" * (len(corners) - 1))
    for row in spec.rows_predicted("none"):
        lines.append(f"| {row.name} | not predicted: {row.reason} |" + " |" * len(corners))
    lines.append("")

    # design points
    lines += ["## Design points", "",
              "Charging current into a rail held at the point's voltage, with the control current taken off.", "",
              "| Point | Figure | " + " | ".join(corners) + " |", "|" + "---|" * (2 + len(corners))]
    for point in spec.design_points:
        held = found[("held", point.name)]
        where = f"{point.name} (ratio {point.ratio}, {point.vin:g} V into {point.vout:g} V)"
        lines.append(f"| {where} | net, nA | " + " | ".join(f"{v * 1e9:.0f}" for v in held["net"][0]) + " |")
        lines.append(f"| | with switches / ideal switches | "
                     + " | ".join(f"{g / i:.2f}" for g, i in zip(held["gross"][0], held["ideal"][0])) + " |")
        lines.append(f"| | least nfet drive, V | " + " | ".join(f"{v:.2f}" for v in held["min_drive"][0]) + " |")
    lines.append("")

    # pumping back
    points = [key for key in found if isinstance(key, tuple) and key[0] == "pump_back"]
    if points:
        bound = spec.oxide_v - spec.vout_max - spec.pump_back_margin_v
        lines += ["## Pumping back from the top rail", "",
                  f"A ratio below a {spec.vout_max:g} V rail at the VIN that charged it last pumps back, and in "
                  "phase A each capacitor's excess flows through its bottom switch: the worst bottom plate's fall "
                  f"below VSS, against {bound:.3f} V ({spec.oxide_v:g} V less the rail and "
                  f"{1000 * spec.pump_back_margin_v:g} mV).", "",
                  "| Ratio, VIN | " + " | ".join(corners) + " |", "|" + "---|" * (1 + len(corners))]
        for ratio, vin in optimise.pump_back_points(spec, model.ratios):
            dips = found[("pump_back", ratio)][0]
            lines.append(f"| {ratio}, {vin:g} V | " + " | ".join(f"{v * 1000:.0f} mV" for v in dips) + " |")
        lines.append("")

    # losses at the binding point
    binding = [row for row in spec.rows if row.predict == "efficiency" and not row.stretch][0]
    key = ("load", int(binding.at["ratio"]), float(binding.at["vin"]), float(binding.at["iload"]))
    point = found[key]
    lines += [f"## Losses at the binding point (VIN {key[2]:g} V, ratio {key[1]}, {key[3] * 1e9:g} nA)", "",
              "| Figure | " + " | ".join(corners) + " |", "|" + "---|" * (1 + len(corners))]
    entries = [("Pout, nW", point["pout"], 1e9), ("Pin, nW", point["pin"], 1e9),
               ("conduction, nW", point["conduction_w"], 1e9), ("plates and junctions, nW", point["plate_w"], 1e9),
               ("switch leakage, nW", point["leakage_w"], 1e9), ("control and boost, nW", point["control_w"], 1e9),
               ("CLK input, nW", point["clock_power"], 1e9), ("R_SSL, kOhm", point["rssl"], 1e-3),
               ("R_FSL, kOhm", point["rfsl"], 1e-3), ("R_out, kOhm", point["rout"], 1e-3),
               ("plate drop, mV", point["plate_drop"], 1e3), ("leakage drop, mV", point["leak_drop"], 1e3),
               ("control current, nA", point["control"], 1e9),
               ("  gates, drivers and boost, nA", point["control_gates"], 1e9),
               ("  logic and phase bus, nA", point["control_logic"], 1e9),
               ("  logic leakage, nA", point["control_leak"], 1e9)]
    for label, values, scale in entries:
        lines.append(f"| {label} | " + " | ".join(f"{v * scale:.2f}" for v in values[0]) + " |")
    lines.append("")

    # stress
    lines += ["## Device stress at ideal node voltages", "",
              "Each ratio at the least and greatest VIN it allows, the rail at the stage's ideal output and at "
              f"{spec.vout_max:g} V. Edges, enable and ratio changes are left to the stress check on extracted runs.", "",
              "| Switch | Figure | Worst | Limit | Where |", "|---|---|---|---|---|"]
    for s in stress:
        lines.append(f"| {s.switch} | {s.figure} | {s.volts:.2f} V | {s.limit:g} V | "
                     f"ratio {s.ratio}, VIN {s.vin:g} V, rail {s.rail:.2f} V, phase {s.phase} |")
    lines.append("")

    # faults
    halved, tenth = faults["half_c1"], faults["tenth_s_out"]
    name, w, l, fingers, new_w, new_l, new_fingers, target, smallest = faults["tenth_s_out_size"]
    before, after = faults["half_c1_units"]
    share = new_fingers * new_w / (fingers * w)
    if share >= 1:
        strength = (new_fingers * new_w / new_l) / (fingers * w / l)
        cut = (f"- tenth_s_out: {name} is already one finger of the grid's smallest width ({fingers} x {w:g} x {l:g} um), "
               f"so no tenth of its width exists. It is cut to the grid's weakest size instead, {new_fingers} x "
               f"{new_w:g} x {new_l:g} um, {strength:.2f} of its W/L, as the planted patch cuts it.")
    else:
        cut = (f"- tenth_s_out: {name} cut from {fingers} x {w:g} x {l:g} um to {new_fingers} x {new_w:g} x {new_l:g} um, "
               f"{share:.2f} of its width.")
        if target < smallest:
            cut += (f" A tenth ({target:.3f} um) is under the smallest finger on the grid ({smallest:g} um), "
                    "so this is the deepest cut that the grid holds.")
    lines += ["## Planted faults, predicted", "",
              f"- half_c1: C1 cut from {before} to {after} units, the fewest whole columns that hold half of them, "
              "as the planted patch cuts it.", cut,
              "", "| Fault | Figure | " + " | ".join(corners) + " |", "|" + "---|" * (2 + len(corners))]
    for fault, figures in (("half_c1", halved), ("tenth_s_out", tenth)):
        for (ratio, vin, iload), point in figures.items():
            lines.append(f"| {fault} | Vout at VIN {vin:g} V, {iload * 1e9:g} nA | "
                         + " | ".join(f"{v:.3f} V" for v in point["vout"][0]) + " |")
            lines.append(f"| {fault} | efficiency at VIN {vin:g} V, {iload * 1e9:g} nA | "
                         + " | ".join(f"{100 * v:.1f} %" for v in point["efficiency"][0]) + " |")
    lines.append("")

    # start-up energy
    lines += ["## Start-up energy of the flying capacitors", "", "| Ratio | VIN | Energy |", "|---|---|---|"]
    caps = {cap: units * unit_c[cap] for cap, units in content["capacitors"].items()}
    for ratio, flow in model.flows.items():
        vin = spec.vin_max.get(ratio, spec.vin_min)
        lines.append(f"| {ratio} | {vin:g} V | {flow.startup_energy(caps, vin) * 1e12:.2f} pJ |")
    lines.append("")

    lines += ["## Search", "",
              f"Differential evolution, seed {spec.search['seed']}, {result.generations} generations of "
              f"{spec.search['population_per_variable'] * len(space.variables)} over {len(space.variables)} variables, "
              f"then {result.polish_steps} polish steps; {result.evaluations} sizings evaluated. "
              f"Fitness {result.fitness:.6f} (the negative of the worst-corner efficiency when every constraint holds).", ""]
    return "\n".join(lines)
