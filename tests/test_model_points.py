"""The sizing model's two main figures against ngspice on the stage's schematic.

The stage is the committed sizing's array and switch strip with ideal phase
sources, so plates, wiring and control charge are set to zero in the model.
"""

import re
import subprocess
import tempfile
from pathlib import Path

import numpy as np
import pytest

from amapump.corners import Corner, model_lines
from amapump.design import load, load_topology
from amapump.devices import load_table
from amapump.losses import Candidates, Devices, Model
from amapump.netlist import netlists
from amapump.spec import load as load_spec

from synthetic_devices import control_table


DEAD = 20e-9
EDGE = 2e-9


def gate_sources(design, ratio):
    """One B-source per gate: nfets on at VOUT (boosted ones at VIN + VOUT), pfets on at VSS."""
    topology = design.topology
    lines = []
    for switch, spec in zip(design.switches, topology["switches"]):
        on = spec["conducts"][ratio]
        phase = {"A": "v(pa)", "B": "v(pb)", "AB": "1", "": "0"}[on]
        if spec["drive"] == "vss":
            expression = f"vo * (1 - {phase})"
        elif spec["drive"] == "boost" and on in ("A", "B"):
            expression = f"(vo + vin) * {phase}"
        else:
            expression = f"vo * {phase}"
        lines.append(f"B{switch.name} {switch.gate.lower()} 0 V = {expression}")
    return lines


def stage_deck(design, folder, corner, body):
    cells = netlists(design, "designs/indoor_pump.json")
    for cell, text in cells.items():
        (folder / f"{cell}.spice").write_text(text)
    ports = " ".join(["vin", "vout", "vss"] + [n.lower() for n in design.topology["nodes"] if n not in ("VIN", "VOUT", "VSS")]
                     + [s.gate.lower() for s in design.switches])
    caps = " ".join(f"{name.lower()}t {name.lower()}b" for name, _ in design.capacitors)
    lines = [f"* sizing model check at {corner.name}", *model_lines(corner.process, corner.res, corner.cap),
             f".temp {corner.temp}", ".option gmin=1e-18"]
    lines += [f".include {folder / (cell + '.spice')}" for cell in cells]
    lines += [f"XARRAY {caps} vss {design.cell('cap_array')}", f"XSTRIP {ports} {design.cell('switch_strip')}",
              "VSS vss 0 0"]
    return "\n".join(lines + body + [".end", ""])


def run(folder, deck):
    (folder / "check.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "check.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    found = dict(re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", result.stdout, re.M))
    assert "value" in found, result.stdout[-2000:] + result.stderr[-2000:]
    return float(found["value"])


@pytest.fixture(scope="module")
def committed(root):
    spec = load_spec(root / "specs" / "indoor_pump.yaml")
    design = load(root / "designs" / "indoor_pump.json")
    return spec, design, load_table(root / "data" / "devices" / "sky130.json")


def bare_model(spec, design, table, corner):
    """The loss model without plates, wiring or control, and with every boost at its full share."""
    from dataclasses import replace

    topology = load_topology(design.topology["name"])
    quiet = control_table(Path(tempfile.mkdtemp()) / "quiet.json", topology)
    spec = replace(spec, control_table_path=quiet, dead_time_s=DEAD + EDGE, storage_f=1.0)
    devices = Devices(table, [corner])
    devices.bottom_ratio = devices.top_ratio = devices.parallel_ratio = 0.0
    model = Model(spec, topology, devices, plates=False)
    sizes = [model.tables[i].index[(s.w_um, s.l_um)] for i, s in enumerate(design.switches)]
    count = len(design.switches)
    candidates = Candidates(np.array([[units for _, units in design.capacitors]]), np.array([design.clock_hz]),
                            np.array([sizes]), np.array([[s.fingers for s in design.switches]]),
                            np.full((1, count), 1000.0), np.zeros((1, count)))
    model.gate_capacitance = lambda cand, index, volts: np.zeros((cand.count, 1))
    return model, candidates


def test_charging_current_against_ngspice(committed, tmp_path):
    spec, design, table = committed
    corner = Corner("tt_27", "tt", 27, 1.2)
    vin, rail, ratio = 0.45, 1.2, 3
    period = 1 / design.clock_hz
    body = [f".param vin={vin} vo={rail}", f"VIN vin 0 {vin}", f"VOUT vout 0 {rail}",
            f"VPA pa 0 pulse(0 1 {DEAD} {EDGE} {EDGE} {period / 2 - 2 * DEAD - 2 * EDGE} {period})",
            f"VPB pb 0 pulse(0 1 {period / 2 + DEAD} {EDGE} {EDGE} {period / 2 - 2 * DEAD - 2 * EDGE} {period})",
            *gate_sources(design, ratio),
            ".control", "set num_threads=1", f"tran 20n {40 * period} uic",
            f"meas tran value avg i(VOUT) from={30 * period} to={40 * period}", ".endc"]
    simulated = run(tmp_path, stage_deck(design, tmp_path, corner, body))      # into the held rail
    model, candidates = bare_model(spec, design, table, corner)
    predicted = model.held_point(candidates, ratio, vin, rail, candidates.clock_hz)["gross"][0, 0]
    print(f"charging current: {simulated * 1e9:.1f} nA simulated, {predicted * 1e9:.1f} nA predicted")
    assert simulated == pytest.approx(predicted, rel=0.15), (simulated, predicted)


def test_disabled_leakage_against_ngspice(committed, tmp_path):
    spec, design, table = committed
    corner = Corner("ff_60", "ff", 60, 1.2, "low", "low")
    body = [".param vin=0 vo=1.2", "VIN vin 0 0", "VOUT vout 0 1.2"]
    for switch, entry in zip(design.switches, design.topology["switches"]):
        level = "1.2" if entry["drive"] == "vss" else "0"
        body.append(f"V{switch.name} {switch.gate.lower()} 0 {level}")
    body += [".control", "set num_threads=1", "op", "let value = -i(VOUT)", "print value", ".endc"]
    simulated = run(tmp_path, stage_deck(design, tmp_path, corner, body))
    model, candidates = bare_model(spec, design, table, corner)
    drawn, _, settled = model.disabled(candidates, [0.0], 1.2)
    assert settled.all()
    print(f"disabled leakage: {simulated * 1e9:.3f} nA simulated, {drawn[0, 0, 0] * 1e9:.3f} nA predicted")
    assert simulated == pytest.approx(drawn[0, 0, 0], rel=0.25), (simulated, drawn[0, 0, 0])
