import json
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from amapump.corners import KitError, locked_corners, model_lines
from amapump.devices import (GATE_V, JUNCTION_V, OFF_SWEEP, OFF_VDS, RON_CLIP, RON_VDS, RON_VGS, RON_VSB,
                             TEMPS, CharacteriseError, Run, RunFault, TableError, characterise_size,
                             collect_size, extract_plates, fit_mim, load_table, on_resistance, parse_plates,
                             read_charges, read_off, read_ron, run_ngspice, valid_sizes)
from amapump.grid import DEVICE_GRID, LOGIC_GRID

from conftest import CASES, ROOT

TABLE = ROOT / "data" / "devices" / "sky130.json"


@pytest.fixture(scope="module")
def table():
    return load_table(TABLE)


def size(table, kind, w, l):
    for entry in table["devices"][kind]["sizes"]:
        if entry["w_um"] == w and entry["l_um"] == l:
            return entry["corners"]
    raise AssertionError(f"{kind} {w} x {l} is not in the table")


# MODEL CARDS

def test_model_lines_ss_cap_low():
    lines = model_lines("ss", res="low", cap="low")
    text = "\n".join(lines)
    assert "parameters_fet_ss.spice" in text
    assert "parameters_cap_low.spice" in text and "parameters_res_low.spice" in text
    assert "rescap/res_low__cap_low.spice" in text and "res_low__cap_low__lin.spice" in text
    assert "_nom" not in text and "typical" not in text
    for line in lines:
        if line.startswith(".include"):
            path = Path(line.split()[1])
            assert path.is_absolute() and path.is_file()


def test_model_lines_typ_is_the_kit_section():
    lib = Path(os.environ["PDK_ROOT"]).absolute() / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    assert model_lines("tt") == [f".lib {lib} tt"]


def test_model_lines_empty_pdk_root(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match="has no model library"):
        model_lines("tt")


@pytest.mark.parametrize("arguments, message", [
    ({"process": "tt", "kit": "nokit"}, "kit 'nokit' has no model library"),
    ({"process": "ss", "res": "typ", "cap": "low"}, "both must be typ or neither"),
    ({"process": "ss", "res": "low", "cap": "typ"}, "both must be typ or neither"),
    ({"process": "noprocess"}, "no section for process 'noprocess'"),
    ({"process": "tt", "res": "mid", "cap": "mid"}, "res 'mid' is not one of"),
])
def test_model_lines_refuses(arguments, message):
    with pytest.raises(KitError, match=message):
        model_lines(**arguments)


# CORNERS

def test_locked_corners_of_the_project():
    corners = locked_corners(ROOT / "signoff" / "indoor_pump.limits.toml")
    assert [corner.name for corner in corners] == ["tt_27", "ss_0", "ss_60", "ff_0", "ff_60"]
    assert (corners[0].res, corners[0].cap) == ("typ", "typ")
    assert (corners[1].process, corners[1].temp, corners[1].cap) == ("ss", 0, "low")


@pytest.mark.parametrize("name, message", [
    ("absent.toml", "not found"),
    ("corners_garbled.toml", "is not valid TOML"),
    ("corners_no_temp.toml", "lacks temp"),
    ("corners_bad_cap.toml", "cap 'mid' is not one of"),
])
def test_locked_corners_refuses(name, message):
    with pytest.raises(KitError, match=message):
        locked_corners(CASES / name)


# NGSPICE OUTPUT

def write_ron(path, polarity="n", rows=None):
    sign = 1 if polarity == "n" else -1
    lines = [" v-sweep v(rs) i(Vrd)"]
    for vsb in RON_VSB:
        for vgs in RON_VGS:
            lines.append(f" {sign * vgs:.8e} {sign * vsb:.8e} {-sign * vgs * 1e-5:.8e}")
    path.write_text("\n".join(lines[: None if rows is None else rows + 1]) + "\n")


def write_off(path, drain, source):
    lines = [" v-sweep v(os) i(Vod) i(Vos)"]
    for vsb in OFF_SWEEP:
        for vds in OFF_VDS:
            lines.append(f" {vds:.8e} {vsb:.8e} {drain:.8e} {source:.8e}")
    path.write_text("\n".join(lines) + "\n")


def write_charges(path):
    lines = [f"gate_{index} = {-1e-15 * (index + 1):.5e}" for index in range(len(GATE_V))]
    lines += [f"junction_{index} = {-1e-16 * (index + 1):.5e}" for index in range(len(JUNCTION_V))]
    path.write_text("\n".join(lines) + "\n")


def test_read_ron_full_file(tmp_path):
    write_ron(tmp_path / "ron.txt", "p")
    ron = read_ron(tmp_path / "ron.txt", "p")
    assert np.shape(ron) == (len(RON_VSB), len(RON_VGS))
    assert ron[0][10] == pytest.approx(RON_VDS / 1.2e-5)


def test_read_ron_one_row_short(tmp_path):
    write_ron(tmp_path / "ron.txt", rows=len(RON_VSB) * len(RON_VGS) - 1)
    with pytest.raises(RunFault, match="132 rows, not 133"):
        read_ron(tmp_path / "ron.txt", "n")


@pytest.mark.parametrize("name, message", [
    ("devices_ron_short.txt", "3 rows, not 133"),
    ("devices_ron_garbled.txt", "line 3 is not a row of numbers"),
    ("absent.txt", "was not written"),
])
def test_read_ron_refuses(name, message):
    with pytest.raises(RunFault, match=message):
        read_ron(CASES / name, "n")


def test_read_ron_wrong_polarity(tmp_path):
    write_ron(tmp_path / "ron.txt", "n")
    with pytest.raises(RunFault, match="sweep that was asked for"):
        read_ron(tmp_path / "ron.txt", "p")


def test_read_charges_refuses_nan():
    with pytest.raises(RunFault, match="gate_4 is nan, not a charge"):
        read_charges(CASES / "devices_charge_nan.txt", "n")


def test_read_charges_wrong_direction(tmp_path):
    write_charges(tmp_path / "charge.txt")
    assert read_charges(tmp_path / "charge.txt", "n")[0][0] == pytest.approx(1e-15)
    with pytest.raises(RunFault, match="not a charge in the ramp's direction"):
        read_charges(tmp_path / "charge.txt", "p")


def test_off_current_directions(tmp_path):
    # i(Vod) -3 pA, i(Vos) -2 pA: 3 pA into the drain, 1 pA out of the source
    write_off(tmp_path / "off.txt", -3e-12, -2e-12)
    high, low = read_off(tmp_path / "off.txt", "n")
    assert (high[0][0], low[0][0]) == (pytest.approx(3e-12), pytest.approx(1e-12))


def test_on_resistance_clip():
    floor = RON_VDS / RON_CLIP
    ohms = on_resistance([-1e-9, 0.0, floor, floor * 1.01, 1e-5])
    assert list(ohms[:3]) == [RON_CLIP] * 3
    assert ohms[3] == pytest.approx(RON_CLIP / 1.01)
    assert ohms[4] == pytest.approx(1000)


def test_abort_drops_every_temperature(tmp_path):
    shutil.copy(CASES / "devices_abort_log.txt", tmp_path / "run.log")
    figures, drops = collect_size(tmp_path, "p")
    assert figures == {}
    assert drops == {temp: "Fatal: Pclm = -0.00701244 is not positive." for temp in TEMPS}


def test_error_drops_its_temperature_and_later_ones(tmp_path):
    for temp in TEMPS:
        write_ron(tmp_path / f"ron_{temp}.txt")
        write_off(tmp_path / f"off_{temp}.txt", -3e-12, -2e-12)
        write_charges(tmp_path / f"charge_{temp}.txt")
    (tmp_path / "run.log").write_text("@@temp 0\n@@temp 27\nError: no such vector\n@@temp 60\n@@end\n")
    figures, drops = collect_size(tmp_path, "n")
    assert list(figures) == [0]
    assert drops == {27: "Error: no such vector", 60: "Error: no such vector"}


def test_short_file_without_error_line_is_dropped(tmp_path):
    for temp in TEMPS:
        write_ron(tmp_path / f"ron_{temp}.txt", rows=None if temp else 5)
        write_off(tmp_path / f"off_{temp}.txt", -3e-12, -2e-12)
        write_charges(tmp_path / f"charge_{temp}.txt")
    figures, drops = collect_size(tmp_path, "n")
    assert list(figures) == [27, 60]
    assert drops[0] == "no ngspice error line; ron_0.txt has 5 rows, not 133"


def test_time_out_is_a_failure(tmp_path):
    with pytest.raises(CharacteriseError, match="ran over"):
        run_ngspice(tmp_path / "run", "* slow\n.end\n", timeout=0.001)


def test_one_real_run_moves_with_temperature(tmp_path):
    figures, drops = characterise_size(Run("nfet_01v8_lvt", 1.0, 0.15, "tt"), tmp_path)
    assert drops == {}
    column = RON_VGS.index(1.2)
    ron = [figures[temp]["ron_ohm"][0][column] for temp in TEMPS]
    off = [figures[temp]["off_high_a"][0][OFF_VDS.index(1.2)] for temp in TEMPS]
    assert ron[0] < ron[1] < ron[2]
    assert off[0] < off[1] < off[2]


# MIM FIT AND PLATES

def test_fit_mim_worst_point_in_either_order():
    exact = [[side, 2e-15 * (side + 0.15) ** 2] for side in (2, 5, 10, 15)]
    assert fit_mim(exact)[2] < 1e-6
    for index in (0, -1):
        skewed = [list(point) for point in exact]
        skewed[index][1] *= 1.02
        assert 0.5 < fit_mim(skewed)[2] < 2.5


PLATES = """* unit
.subckt indoor_pump_unit_cap TOP BOT
X0 TOP BOT sky130_fd_pr__cap_mim_m3_1 l=10 w=10
Cw0 BOT TOP 8.26408e-15
Cw1 BOT untied_substrate 2.99275e-15
Cw2 TOP untied_substrate 1.25724e-15
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends indoor_pump_unit_cap
"""


def test_parse_plates():
    plates = parse_plates(PLATES)
    assert plates == {"w_um": 10.0, "l_um": 10.0, "bottom_f": 2.99275e-15, "top_f": 1.25724e-15,
                      "parallel_f": 8.26408e-15}


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace(".ends", "M1 TOP BOT TOP TOP nfet\n.ends"), "line 9 is not understood"),
    (lambda text: text.replace("X0 TOP BOT sky130_fd_pr__cap_mim_m3_1 l=10 w=10\n", ""), "no cap_mim_m3_1 line"),
    (lambda text: text.replace("Cw2 TOP untied_substrate 1.25724e-15\n", ""), "no top_f plate capacitor"),
])
def test_parse_plates_refuses(change, message):
    with pytest.raises(CharacteriseError, match=message):
        parse_plates(change(PLATES))


def test_missing_layout_says_what_to_run(tmp_path):
    config = tmp_path / "pump.toml"
    config.write_text('[library]\ncells = ["pump_unit_cap"]\nlayout = "' + str(tmp_path) + '/gds/{cell}.gds"\n')
    with pytest.raises(CharacteriseError, match="run `make layout netlist` first"):
        extract_plates(config)


def test_missing_ngspice_writes_nothing(tmp_path):
    (tmp_path / "bin").mkdir()
    env = {"PYTHONPATH": str(ROOT / "src"), "PDK_ROOT": "/opt/pdk", "PATH": str(tmp_path / "bin")}
    result = subprocess.run([sys.executable, "-m", "amapump", "characterise", "-o", str(tmp_path / "out.json")],
                            cwd=ROOT, env=env, capture_output=True, text=True)
    assert result.returncode == 1
    assert "ngspice is not on PATH" in result.stderr
    assert not (tmp_path / "out.json").exists()


# THE COMMITTED TABLE

@pytest.mark.parametrize("setting, area, dw", [("low", 1.78e-15, 0.055), ("typ", 2.00e-15, 0.15),
                                              ("high", 2.23e-15, 0.245)])
def test_mim_unit_against_the_kit_formula(table, setting, area, dw):
    fit = table["mim"]["cap_mim_m3_1"][setting]
    by_hand = area * (10 + dw) ** 2
    measured = dict((side, farads) for side, farads in fit["points"])[10]
    assert measured == pytest.approx(by_hand, rel=0.005)
    assert fit["area_f_per_um2"] * (10 + fit["dw_um"]) ** 2 == pytest.approx(by_hand, rel=0.005)


def test_nfet_leakage_per_um_depends_on_width(table):
    column = table["bias"]["off_vds"].index(1.2)
    per_um = {w: size(table, "nfet_01v8_lvt", w, 0.15)["ff_60"]["off_high_a"][0][column] / w for w in (0.42, 1.0)}
    assert abs(per_um[1.0] - per_um[0.42]) > 0.01 * per_um[1.0]
    assert per_um[1.0] == pytest.approx(56e-12, rel=0.1)


def test_every_grid_size_is_kept_or_dropped(table):
    for grid in (DEVICE_GRID, LOGIC_GRID):
        for kind, sizes in grid.items():
            kept = set(valid_sizes(table, kind))
            dropped = {(entry["w_um"], entry["l_um"]) for entry in table["devices"][kind]["dropped"]}
            assert not kept & dropped
            assert kept | dropped == {(w, l) for w in sizes["w_um"] for l in sizes["l_um"]}
    corners = {entry["corner"] for entry in table["devices"]["pfet_01v8_lvt"]["dropped"]
               if (entry["w_um"], entry["l_um"]) == (0.55, 1.0)}
    assert corners and all(corner.startswith("ff_") for corner in corners)


def test_junction_leakage_is_not_the_simulators_gmin(table):
    # With ngspice's default gmin of 1 pS, a junction 0.3 V reverse biased read 0.3 pA
    # whatever the device. A 0.42 x 0.35 um pfet's source junction leaks far less at 27 C.
    off = size(table, "pfet_01v8_lvt", 0.42, 0.35)["tt_27"]["off_high_a"]
    row = table["bias"]["off_vsb"].index(0.3)
    assert abs(off[row][0]) < 1e-14


def test_off_current_rises_with_drain_voltage(table):
    for kind, w, l in (("nfet_01v8_lvt", 0.42, 0.15), ("pfet_01v8_lvt", 0.42, 0.35)):
        for corner in ("tt_27", "ff_60"):
            channel = size(table, kind, w, l)[corner]["off_high_a"][0]
            assert all(later >= earlier for earlier, later in zip(channel, channel[1:])), (kind, corner)


def test_on_resistance_by_hand(table):
    ron = size(table, "nfet_01v8_lvt", 1.0, 0.15)["ss_0"]["ron_ohm"]
    assert ron[table["bias"]["ron_vsb"].index(0.0)][table["bias"]["ron_vgs"].index(1.2)] == pytest.approx(1410, rel=0.01)


def test_gate_charge_against_oxide(table):
    charge = size(table, "nfet_01v8_lvt", 1.0, 0.15)["tt_27"]["gate_charge_c"]
    oxide = 3.9 * 8.854e-12 / 4.148e-9 * 1e-12          # F/um2 at the kit's 4.148 nm
    by_hand = 1.0 * 0.15 * oxide * 1.8
    assert 0.3 < charge[GATE_V.index(1.8)] / by_hand < 3


# READER

@pytest.mark.parametrize("name, message", [("absent.json", "not found"),
                                           ("devices_table_garbled.json", "is not valid JSON")])
def test_load_table_refuses_file(name, message):
    with pytest.raises(TableError, match=f"device table .*{name}: {message}"):
        load_table(CASES / name)


def mutate(data, change):
    change(data)
    return data


@pytest.mark.parametrize("change, message", [
    (lambda d: d.update(generator="by hand"), "generator is 'by hand'"),
    (lambda d: d["plates"].pop("top_ratio"), "plates lacks top_ratio"),
    (lambda d: d["devices"]["nfet_01v8_lvt"]["sizes"][0]["corners"]["ss_0"]["ron_ohm"].pop(),
     r"ron_ohm has shape \(6, 19\), not \(7, 19\)"),
    (lambda d: d["devices"]["nfet_01v8"]["sizes"][0]["corners"]["ff_60"]["gate_charge_c"].__setitem__(2, math.inf),
     "gate_charge_c holds inf"),
])
def test_load_table_refuses_content(tmp_path, change, message):
    data = json.loads(TABLE.read_text())
    change(data)
    path = tmp_path / "table.json"
    path.write_text(json.dumps(data))
    with pytest.raises(TableError, match=message):
        load_table(path)


def test_valid_sizes_unknown_kind(table):
    with pytest.raises(TableError, match="no nfet_03v3_nvt"):
        valid_sizes(table, "nfet_03v3_nvt")
