import subprocess
import sys
from dataclasses import replace

import numpy as np
import pytest
import yaml

from amapump import optimise
from amapump.design import load, load_topology
from amapump.losses import Devices, Model
from amapump.size import fault_predictions, prepare
from amapump.spec import load as load_spec

from synthetic_devices import CORNER, table
from test_spec import variant


def amapump(root, *args):
    return subprocess.run([sys.executable, "-m", "amapump", *args], cwd=root, capture_output=True, text=True,
                          env={"PYTHONPATH": str(root / "src"), "PDK_ROOT": "/opt/pdk", "PATH": "/usr/bin:/bin"})


def test_size_refuses_a_missing_spec(root, tmp_path):
    result = amapump(root, "size", str(tmp_path / "none.yaml"), "-o", str(tmp_path / "out"))
    assert result.returncode == 1
    assert "not found" in result.stderr
    assert not (tmp_path / "out").exists()


def test_size_refuses_a_kit_that_is_not_installed(root, tmp_path):
    spec = variant(root, tmp_path, lambda d: d.update(kit="nokit"))
    result = amapump(root, "size", str(spec), "-o", str(tmp_path / "out"))
    assert result.returncode == 1
    assert "kit 'nokit' is not installed" in result.stderr


def test_size_refuses_corners_that_leave_a_locked_one_out(root, tmp_path):
    result = amapump(root, "size", "specs/indoor_pump.yaml", "--temps", "0,27", "-o", str(tmp_path / "out"))
    assert result.returncode == 1
    assert "ss_60 is left out" in result.stderr
    result = amapump(root, "size", "specs/indoor_pump.yaml", "--temps", "zero", "-o", str(tmp_path / "out"))
    assert result.returncode == 1
    assert "not a list of temperatures" in result.stderr


def test_size_refuses_a_missing_device_table(root, tmp_path):
    spec = variant(root, tmp_path, lambda d: d.update(devices=str(tmp_path / "none.json")))
    result = amapump(root, "size", str(spec), "-o", str(tmp_path / "out"))
    assert result.returncode == 1
    assert "none.json" in result.stderr


def test_search_repeats_exactly(root):
    spec = load_spec(root / "specs" / "indoor_pump.yaml")
    spec = replace(spec, search={"seed": 3, "population_per_variable": 1, "generations": 3, "polish_passes": 2})
    topology = load_topology("series_parallel")
    model = Model(spec, topology, Devices(table(leak=1e-12, gate_f=1e-15), [CORNER]))
    space = optimise.Space(spec, topology, model)
    first, second = optimise.search(space), optimise.search(space)
    assert np.array_equal(first.x, second.x)
    assert first.fitness == second.fitness
    assert first.evaluations == second.evaluations


# THE COMMITTED SIZING

@pytest.fixture(scope="module")
def committed(root):
    spec, model, space = prepare(root / "specs" / "indoor_pump.yaml", ["tt", "ss", "ff"], [0, 27, 60])
    design = load(root / "designs" / "indoor_pump.json")
    x = space.encode(design)
    assert x is not None, "the committed sizing lies off the search space"
    return space, design, x


def test_committed_sizing_meets_every_constraint(committed):
    space, _, x = committed
    total, objective = optimise.shortfalls(space, optimise.figures(space, x[None, :]))
    assert total[0] == 0
    assert objective[0] > 0.35


def test_design_points_bind_the_ratio4_parts(committed):
    # The plan's finding R14: nothing but the design points sizes C3, which no binding row uses.
    space, _, x = committed
    shrunk = x.copy()
    shrunk[space.position["C3.columns"]] = space.variables[space.position["C3.columns"]].low
    found = optimise.figures(space, np.stack([x, shrunk]))
    held = found[("held", "ratio4_dim")]
    least = next(point.min_net_a for point in space.spec.design_points if point.name == "ratio4_dim")
    assert np.all(held["net"][0] >= least)
    assert np.any(held["net"][1] < least)
    binding = found[("load", 3, 0.45, 1e-7)]
    assert binding["vout"][1] == pytest.approx(binding["vout"][0], abs=1e-3)
    assert optimise.shortfalls(space, found)[0][1] > 0


def test_predicted_faults(committed):
    space, design, x = committed
    clocks = [(load, clock) for load, clock in design.load_clocks]
    faults = fault_predictions(space, x, clocks)
    base = optimise.figures(space, x[None, :])
    # halving C1 costs Vout at the mismatch row's condition
    drop = base[("load", 3, 0.40, 1e-7)]["vout"][0] - faults["half_c1"][(3, 0.40, 1e-7)]["vout"][0]
    assert np.all(drop > 0.010)
    # the narrowed main series switch barely moves efficiency (the plan's finding R8)
    change = faults["tenth_s_out"][(3, 0.45, 1e-7)]["efficiency"][0] - base[("load", 3, 0.45, 1e-7)]["efficiency"][0]
    assert np.all(np.abs(change) < 0.02)


def test_predicted_faults_cut_as_their_patches_do(committed, root):
    import re
    space, design, x = committed
    faults = fault_predictions(space, x, [(load, clock) for load, clock in design.load_clocks])
    halved = re.search(r'^\+\s*"C1": (\d+),', (root / "tests" / "faults" / "half_c1.patch").read_text(), re.M)
    assert faults["half_c1_units"] == (dict(design.capacitors)["C1"], int(halved.group(1)))
    text = (root / "tests" / "faults" / "tenth_s_out.patch").read_text()
    name, w, l, fingers, new_w, new_l, new_fingers, *_ = faults["tenth_s_out_size"]
    patched = {key: float(value) for key, value in re.findall(r'^\+\s*"(w_um|l_um|fingers)": ([0-9.]+),?$', text, re.M)}
    assert patched, "the patch changes no size of S_out2"
    assert name == "S_out2"
    assert (patched.get("w_um", w), patched.get("l_um", l), patched.get("fingers", fingers)) == (new_w, new_l, new_fingers)
