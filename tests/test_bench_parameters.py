import re
import subprocess

import pytest

from amapump.bench_parameters import BenchParameterError, bench_parameters, load_point, predictions, \
    sized_model, start_voltages
from amapump.cli import main
from amapump.design import DesignError, load
from amapump.spec import load as load_spec

from conftest import CASES


@pytest.fixture(scope="module")
def spec_path(root):
    return root / "specs" / "indoor_pump.yaml"


@pytest.fixture(scope="module")
def text(design, spec_path):
    return bench_parameters(design, spec_path, "designs/indoor_pump.json")


def test_every_line_is_a_parameter(text):
    lines = text.splitlines()
    assert lines[0].startswith("* indoor_pump bench parameters")
    assert all(line.startswith((".param ", "* ")) for line in lines)
    names = [line.split()[1] for line in lines if line.startswith(".param")]
    assert len(names) == len(set(names))
    for name in ("pump_clock", "pump_vout", "pump_c1_start", "pump_c2_start", "pump_c3_start"):
        assert name in names


def test_clock_per_load(text, design):
    clock = re.search(r"^\.param pump_clock = (.*)$", text, re.M).group(1)
    for load_a, hz in design.load_clocks:
        assert f"abs(iload/{load_a:.6g} - 1) < 0.001 ? {hz:.6g}" in clock


@pytest.mark.parametrize("ratio, iload", [(3, 100e-9), (3, 10e-9), (4, 100e-9)])
def test_ngspice_reads_the_start_state_the_model_gives(text, design, spec_path, tmp_path, ratio, iload):
    vin = 0.40
    (tmp_path / "bench.spice").write_text(text)
    names = ["pump_clock", "pump_vout", "pump_c1_start", "pump_c2_start", "pump_c3_start"]
    deck = ["* bench parameters", f".param vin={vin} iload={iload} ratio={ratio}", ".include bench.spice",
            *[f".csparam {name} = {{{name}}}" for name in names], "V1 a 0 1", "R1 a 0 1k", ".control", "op",
            *[f"print {name}" for name in names], ".endc", ".end", ""]
    (tmp_path / "check.sp").write_text("\n".join(deck))
    result = subprocess.run(["ngspice", "-b", "check.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    found = {name: float(value) for name, value in
             re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", result.stdout, re.M)}
    assert set(names) <= set(found), result.stdout + result.stderr

    spec = load_spec(spec_path)
    corner, points, capacitance = predictions(design, spec)
    model, candidates = sized_model(design, spec, corner)
    figures = load_point(model, candidates, design, ratio, points[(ratio, iload)]["vin"], iload)
    vout, caps = start_voltages(design, figures, capacitance, ratio, vin, iload)
    # the file scales the plate drop to its own VIN, where the model gives it at the binding VIN
    point = points[(ratio, iload)]
    scaled = vout + point["drop_per_volt"] * (point["vin"] - vin)
    assert found["pump_vout"] == pytest.approx(scaled, abs=1e-4)
    for name, volts in caps.items():
        assert found[f"pump_{name.lower()}_start"] == pytest.approx(volts, abs=1e-4)
    assert found["pump_clock"] == dict(design.load_clocks)[iload]


def test_missing_spec_fails(design, tmp_path):
    with pytest.raises(DesignError):
        bench_parameters(design, tmp_path / "nothing.yaml", "test")


def test_garbled_spec_fails(design):
    with pytest.raises(DesignError):
        bench_parameters(design, CASES / "bench_runs" / "spec_garbled.yaml", "test")


def test_design_without_load_clocks_fails(spec_path):
    with pytest.raises(BenchParameterError, match="no load_clocks"):
        bench_parameters(load(CASES / "pump_no_load_clocks.json"), spec_path, "test")


def test_design_off_the_search_space_fails(spec_path):
    with pytest.raises(BenchParameterError, match="off the search space"):
        bench_parameters(load(CASES / "pump_off_grid_clock.json"), spec_path, "test")


def test_netlist_writes_nothing_when_the_bench_file_fails(root, tmp_path, capsys):
    status = main(["netlist", str(root / "designs" / "indoor_pump.json"), "--spec", str(tmp_path / "nothing.yaml"),
                   "-o", str(tmp_path / "out")])
    assert status == 1
    assert "error" in capsys.readouterr().err
    assert not (tmp_path / "out").exists() or not any((tmp_path / "out").iterdir())


def test_netlist_refuses_a_spec_for_a_design_without_logic(root, tmp_path, capsys):
    status = main(["netlist", str(CASES / "hand_pump.json"), "--spec", str(root / "specs" / "indoor_pump.yaml"),
                   "-o", str(tmp_path / "out")])
    assert status == 1
    assert "no logic strip" in capsys.readouterr().err
