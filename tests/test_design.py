import json
import subprocess
import sys

import pytest

from amapump.design import DesignError, load, parse

from conftest import ROOT


def committed():
    return json.loads((ROOT / "designs" / "indoor_pump.json").read_text())


def run(*args, cwd):
    env = {"PYTHONPATH": str(ROOT / "src"), "PDK_ROOT": "/opt/pdk", "PATH": "/usr/bin:/bin"}
    return subprocess.run([sys.executable, "-m", "amapump", *args], cwd=cwd, env=env,
                          capture_output=True, text=True)


def test_committed_design_loads(design):
    assert [name for name, _ in design.capacitors] == ["C1", "C2", "C3"]
    assert len(design.switches) == 12


def test_kit_not_on_this_machine():
    data = committed()
    data["kit"] = "nokit"
    with pytest.raises(DesignError, match="kit 'nokit' is not installed under /opt/pdk"):
        parse(data)


@pytest.mark.parametrize("command", ["tile", "netlist"])
def test_kit_not_on_this_machine_writes_nothing(command, tmp_path):
    data = committed()
    data["kit"] = "nokit"
    (tmp_path / "nokit.json").write_text(json.dumps(data))
    result = run(command, "nokit.json", "-o", "out", cwd=tmp_path)
    assert result.returncode == 1
    assert "kit 'nokit' is not installed" in result.stderr
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("command", ["tile", "netlist"])
def test_missing_design_file(command, tmp_path):
    result = run(command, "absent.json", "-o", "out", cwd=tmp_path)
    assert result.returncode == 1
    assert "design file absent.json not found" in result.stderr
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("command", ["tile", "netlist"])
def test_garbled_design_file(command, tmp_path):
    text = (ROOT / "designs" / "indoor_pump.json").read_text()
    (tmp_path / "garbled.json").write_text(text[: len(text) // 2])
    result = run(command, "garbled.json", "-o", "out", cwd=tmp_path)
    assert result.returncode == 1
    assert "is not valid JSON" in result.stderr and "line" in result.stderr
    assert not (tmp_path / "out").exists()


def test_garbled_design_keeps_earlier_output(tmp_path):
    out = tmp_path / "out"
    out.mkdir()
    (out / "indoor_pump_cap_array.spice").write_text("earlier\n")
    (tmp_path / "garbled.json").write_text("{\"name\": ")
    result = run("netlist", "garbled.json", "-o", "out", cwd=tmp_path)
    assert result.returncode == 1
    assert [path.name for path in out.iterdir()] == ["indoor_pump_cap_array.spice"]
    assert (out / "indoor_pump_cap_array.spice").read_text() == "earlier\n"


@pytest.mark.parametrize("change, message", [
    (lambda d: d.pop("clock_hz"), "lacks clock_hz"),
    (lambda d: d.update(extra=1), "unknown keys extra"),
    (lambda d: d["capacitors"].update(C1="many"), "capacitors.C1 must be a whole number"),
    (lambda d: d["capacitors"].update(C1=170), "not two or more whole columns"),
    (lambda d: d["capacitors"].update(C1=18), "not two or more whole columns"),
    (lambda d: d["switches"].pop("S_in"), "lacks S_in"),
    (lambda d: d["switches"]["S_in"].update(kind="nfet_01v8"), "is not one of"),
    (lambda d: d["switches"]["S_out2"].update(kind="nfet_01v8_lvt", l_um=0.15), "can't replace"),
    (lambda d: d["switches"]["S_top1"].update(fingers=0), "fingers must be a whole number"),
    (lambda d: d.update(topology="dickson_9"), "no topology named"),
    (lambda d: d["unit_capacitor"].update(w_um=0.995), "under 1 um"),
    (lambda d: d["unit_capacitor"].update(w_um=10.002), "off the 5 nm grid"),
])
def test_bad_designs(change, message):
    data = committed()
    change(data)
    with pytest.raises(DesignError, match=message):
        parse(data)


@pytest.mark.parametrize("switch, key, inside, past, grid", [
    ("S_top1", "w_um", 1.0, 1.5, "nfet_01v8_lvt"),   # nfet fingers stop at 1 um
    ("S_out1", "l_um", 0.35, 0.3, "pfet_01v8_lvt"),  # pfets are 0.35 um long or more
])
def test_device_grid_edges(switch, key, inside, past, grid):
    data = committed()
    data["switches"][switch][key] = inside
    parse(data)
    data["switches"][switch][key] = past
    with pytest.raises(DesignError, match=f"not on the {grid} grid"):
        parse(data)


def test_unset_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(DesignError, match="PDK_ROOT is not set"):
        parse(committed())


def test_installed_kit_the_tiler_cannot_draw(monkeypatch, tmp_path):
    (tmp_path / "otherkit" / "libs.tech").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    data = committed()
    data["kit"] = "otherkit"
    with pytest.raises(DesignError, match="draws for sky130A only"):
        parse(data)


def test_committed_design_holds_boost_drivers_and_clocks(design):
    assert [name for name, _, _ in design.boost] == ["S_top1", "S_top2", "S_top3", "S_in"]
    assert [name for name, _ in design.drivers] == [s.name for s in design.switches]
    assert all(stages and min(stages) >= 1 for _, stages in design.drivers)
    assert [load for load, _ in design.load_clocks] == [100e-9, 10e-9]


@pytest.mark.parametrize("change, message", [
    (lambda d: d["boost_capacitors"]["S_in"].update(w_um=0.995), "under 1 um"),
    (lambda d: d["boost_capacitors"].pop("S_top2"), "boost_capacitors lacks S_top2"),
    (lambda d: d["boost_capacitors"].update(S_bot1={"w_um": 2, "l_um": 2}), "unknown keys S_bot1"),
    (lambda d: d.pop("driver_unit"), "drivers and driver_unit come together"),
    (lambda d: d["drivers"].update(S_out2=[]), "one stage or more"),
    (lambda d: d["drivers"].update(S_out2=[1, 0]), "whole number of 1 or more"),
    (lambda d: d["driver_unit"]["pfet"].update(kind="nfet_01v8"), "must name a pfet"),
    (lambda d: d.update(load_clocks=[{"iload_a": 1e-7}]), "lacks clock_hz"),
    (lambda d: d.update(load_clocks=[{"iload_a": "1e-7", "clock_hz": 95000}]), "must be a number"),
    (lambda d: d.update(load_clocks=[]), "one load or more"),
    (lambda d: d.update(extra=1), "unknown keys extra"),
])
def test_garbled_sizing_sections_are_refused(change, message):
    data = committed()
    change(data)
    with pytest.raises(DesignError, match=message):
        parse(data)
