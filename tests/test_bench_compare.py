import dataclasses
import re
import shutil
import subprocess
import types

import pytest

from amapump import bench_compare
from amapump.bench_compare import (BAND, TOLERANCE, Band, CompareError, Comparison, bench_figures, netlist_kind,
                                   run_folder)
from amapump.bench_parameters import FIGURES

from conftest import CASES

RUNS = CASES / "bench_runs"


def case(tmp_path, log, cells=None):
    folder = tmp_path / "run"
    folder.mkdir()
    shutil.copy(RUNS / log, folder / "run.log")
    if cells:
        shutil.copy(RUNS / cells, folder / "cells.spice")
    return folder


# TOLERANCES

@pytest.mark.parametrize("figure", sorted(TOLERANCE))
@pytest.mark.parametrize("side", [1, -1])
def test_just_inside_and_just_past_each_tolerance(figure, side):
    tolerance = TOLERANCE[figure]
    inside = Comparison(figure, "here", 100 * (1 + side * (tolerance - 1e-4)), 100.0, "reference", tolerance)
    past = Comparison(figure, "here", 100 * (1 + side * (tolerance + 1e-4)), 100.0, "reference", tolerance)
    assert inside.holds
    assert not past.holds


@pytest.mark.parametrize("figure", sorted(TOLERANCE))
def test_a_factor_of_two_fails_both_ways(figure):
    assert not Comparison(figure, "here", 200.0, 100.0, "reference", TOLERANCE[figure]).holds
    assert not Comparison(figure, "here", 50.0, 100.0, "reference", TOLERANCE[figure]).holds


@pytest.mark.parametrize("bench, reference", [(-100.0, 100.0), (100.0, -100.0), (-100.0, -100.0), (0.0, 0.0)])
def test_a_swapped_sense_fails(bench, reference):
    assert not Comparison("pin", "here", bench, reference, "reference", TOLERANCE["pin"]).holds


def test_tolerances_catch_a_factor_of_two():
    # each band must be narrower than the nearer of 1/2 and 2
    assert all(0 < tolerance < 0.5 for tolerance in TOLERANCE.values())


# THE BENCH'S FIGURES

def test_good_log(tmp_path):
    found = bench_figures(case(tmp_path, "load_good_log.txt"), ["pin", "pout"])
    assert found == {"pin": 165.66, "pout": 129.22}


@pytest.mark.parametrize("log, message", [
    ("load_no_pin_log.txt", "no pin printed"),
    ("load_garbled_log.txt", "not a number"),
    ("load_nan_log.txt", "pin is nan"),
    ("load_twice_log.txt", "printed twice"),
    ("load_error_log.txt", "the run failed"),
    ("leak_transient_op_log.txt", "the run failed"),
])
def test_bad_log_fails(tmp_path, log, message):
    wanted = ["ileak"] if log.startswith("leak") else ["pin", "pout"]
    with pytest.raises(CompareError, match=message):
        bench_figures(case(tmp_path, log), wanted)


def test_missing_log_fails(tmp_path):
    with pytest.raises(CompareError, match="is missing"):
        bench_figures(tmp_path, ["pin"])


def test_run_folder_names_follow_signoff():
    conditions = {"vin": 0.45, "ratio": 3, "iload": 100e-9}
    assert run_folder("runs", "tt_27", conditions).name == "tt_27_iload_1e-07_ratio_3_vin_0.45"
    assert run_folder("runs", "ff_60", {"vin": 0.0}).name == "ff_60_vin_0.0"


@pytest.mark.parametrize("cells, kind", [("cells_schematic.spice", "schematic"), ("cells_extracted.spice", "extracted")])
def test_netlist_kind(tmp_path, design, cells, kind):
    assert netlist_kind(case(tmp_path, "load_good_log.txt", cells), design) == kind


def test_netlist_kind_without_cells_fails(tmp_path, design):
    with pytest.raises(CompareError, match="can't be read"):
        netlist_kind(case(tmp_path, "load_good_log.txt"), design)


# SECOND SIMULATIONS THAT CAN'T RUN

def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(bench_compare.shutil, "which", lambda name: None)
    with pytest.raises(CompareError, match="ngspice is not on PATH"):
        bench_compare._ngspice(tmp_path, "deck", "* deck\n.end\n")


def test_time_out_fails(tmp_path, monkeypatch):
    def late(*args, **kwargs):
        raise subprocess.TimeoutExpired(args[0], bench_compare.TIMEOUT_S)

    monkeypatch.setattr(bench_compare.shutil, "which", lambda name: "/bin/true")
    monkeypatch.setattr(bench_compare.subprocess, "run", late)
    with pytest.raises(CompareError, match="ran past"):
        bench_compare._ngspice(tmp_path, "deck", "* deck\n.end\n")


@pytest.mark.parametrize("log", ["leak_transient_op_log.txt", "load_error_log.txt"])
def test_failed_second_run_fails(tmp_path, monkeypatch, log):
    text = (RUNS / log).read_text()
    monkeypatch.setattr(bench_compare.shutil, "which", lambda name: "/bin/true")
    monkeypatch.setattr(bench_compare.subprocess, "run",
                        lambda *args, **kwargs: subprocess.CompletedProcess(args[0], 0, text, ""))
    with pytest.raises(CompareError, match="ngspice failed"):
        bench_compare._ngspice(tmp_path, "deck", "* deck\n.end\n")


def test_operating_point_without_a_value_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(bench_compare, "_ngspice", lambda folder, name, deck: "i(vout) = 1e-10\n")
    with pytest.raises(CompareError, match="no operating point value of i\\(vin\\)"):
        bench_compare._op_currents(tmp_path, "stage_leak", "", ["vout", "vin"])


def test_compare_without_runs_fails(design, root, tmp_path):
    from amapump.spec import load as load_spec
    spec = load_spec(root / "specs" / "indoor_pump.yaml")
    netlists = {"schematic": tmp_path, "extracted": tmp_path}
    with pytest.raises(CompareError, match="is missing"):
        bench_compare.compare(design, spec, tmp_path / "load", tmp_path / "leak", netlists, tmp_path / "work")


# LISTED MISSES

def comparisons(pin_ideal=1.38):
    tolerance = TOLERANCE["pin"]
    return [Comparison("pin", "here", 100.0, 100.0, "sizing model", tolerance),
            Comparison("pin", "here", 100.0 * pin_ideal, 100.0, "ideal phases", tolerance)]


def test_a_listed_miss_is_printed_but_fails_nothing():
    judged = bench_compare.verdicts(comparisons(), {"compare:pin:ideal_phases"})
    assert [fails for *_, fails in judged] == [False, False]
    assert "listed" in judged[1][1]


def test_an_unlisted_miss_fails():
    judged = bench_compare.verdicts(comparisons(), set())
    assert [fails for *_, fails in judged] == [False, True]


def test_a_listed_miss_that_holds_fails_until_its_row_goes():
    judged = bench_compare.verdicts(comparisons(1.0), {"compare:pin:ideal_phases"})
    assert judged[1][2] and "remove the row" in judged[1][1]


def test_a_row_for_no_comparison_fails():
    with pytest.raises(CompareError, match="compare:pout:ideal_phases"):
        bench_compare.verdicts(comparisons(), {"compare:pout:ideal_phases"})


def test_pending_rows_are_read_by_their_key(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("indoor_pump:spec:area   a row of signoff's\ncompare:pin:ideal_phases   the reason\n")
    assert bench_compare.listed_misses(pending) == {"compare:pin:ideal_phases"}


def test_a_missing_pending_list_fails(tmp_path):
    with pytest.raises(CompareError, match="can't be read"):
        bench_compare.listed_misses(tmp_path / "pending")


# PREDICTED LOAD POINTS

LOAD_FIGURE = re.compile(r"^(vout|efficiency) = .*$", re.M)


@pytest.fixture(scope="module")
def spec(root):
    from amapump.spec import load as load_spec
    return load_spec(root / "specs" / "indoor_pump.yaml")


@pytest.fixture
def model(monkeypatch, spec):
    """A stand-in for the sizing model, with a different Vout (V) and efficiency (%) at every corner and load.

    It records each corner it is built at and each load point it is asked for.
    """
    points = {}
    for index, corner in enumerate(spec.corners):
        for row, ratio, vin, iload in bench_compare.efficiency_rows(spec):
            light = iload < 50e-9
            points[f"{corner.name}:{iload * 1e9:g}n"] = (1.24 + 0.003 * index + 0.02 * light, 41.0 + index + 7 * light)
    built, asked = [], []

    def build(design, spec, corner, plates=True):
        built.append((corner.name, plates))
        return types.SimpleNamespace(corner=corner.name, capacitors=[name for name, _ in design.capacitors],
                                     unit_c=[[1e-13] * len(design.capacitors)]), "candidates"

    def point(model, candidates, design, ratio, vin, iload):
        asked.append((model.corner, ratio, vin, iload))
        vout, efficiency = points[f"{model.corner}:{iload * 1e9:g}n"]
        figures = {name: 1e-9 for name in FIGURES}
        return dict(figures, vout=vout, efficiency=efficiency / 100)

    monkeypatch.setattr(bench_compare, "sized_model", build)
    monkeypatch.setattr(bench_compare, "load_point", point)
    monkeypatch.setattr(bench_compare, "start_voltages", lambda *args: (1.25, {}))
    return types.SimpleNamespace(points=points, built=built, asked=asked)


def load_runs(tmp_path, spec, model, offsets=(), logs=(), cells="cells_schematic.spice"):
    """A run folder for every corner and efficiency row, printing the prediction moved by offsets."""
    offsets, logs = dict(offsets), dict(logs)
    template = (RUNS / "load_good_log.txt").read_text()
    runs = tmp_path / "load"
    for corner in spec.corners:
        for row, ratio, vin, iload in bench_compare.efficiency_rows(spec):
            point = f"{corner.name}:{iload * 1e9:g}n"
            folder = run_folder(runs, corner.name, row.at)
            folder.mkdir(parents=True)
            shutil.copy(RUNS / logs.get(point, {}).get("cells", cells), folder / "cells.spice")
            if "log" in logs.get(point, {}):
                shutil.copy(RUNS / logs[point]["log"], folder / "run.log")
                continue
            vout, efficiency = model.points[point]
            shift_v, shift_points = offsets.get(point, (0.0, 0.0))
            values = {"vout": vout + shift_v, "efficiency": efficiency + shift_points}
            text = LOAD_FIGURE.sub(lambda match: f"{match.group(1)} = {values[match.group(1)]:.17g}", template)
            (folder / "run.log").write_text(text)
    return runs


@pytest.mark.parametrize("figure", sorted(BAND))
@pytest.mark.parametrize("side", [1, -1])
def test_just_inside_and_just_past_each_band(figure, side):
    band, reference = BAND[figure], {"vout": 1.25, "efficiency": 45.0}[figure]
    inside = Band(figure, "here", reference + side * band * 0.999, reference, "sizing model", band, "tt_27:100n")
    past = Band(figure, "here", reference + side * band * 1.001, reference, "sizing model", band, "tt_27:100n")
    assert inside.holds
    assert not past.holds


def test_bands_are_absolute():
    # 1.9 points is 4 % of 45 % but 40 % of 4.75 %; both lie within the band
    assert Band("efficiency", "here", 46.9, 45.0, "sizing model", BAND["efficiency"], "tt_27:100n").holds
    assert Band("efficiency", "here", 6.65, 4.75, "sizing model", BAND["efficiency"], "tt_27:100n").holds
    assert not Band("vout", "here", 0.111, 0.1, "sizing model", BAND["vout"], "tt_27:100n").holds


@pytest.mark.parametrize("figure, bench, reference", [
    ("vout", 2.5, 1.25), ("vout", 0.625, 1.25), ("vout", -1.25, 1.25),
    ("efficiency", 90.0, 45.0), ("efficiency", 22.5, 45.0), ("efficiency", -45.0, 45.0),
])
def test_a_factor_of_two_or_a_swapped_sign_fails_each_band(figure, bench, reference):
    assert not Band(figure, "here", bench, reference, "sizing model", BAND[figure], "tt_27:100n").holds


def test_keys_name_the_corner_and_load():
    point = Band("vout", "here", 1.25, 1.25, "sizing model", BAND["vout"], "ss_0:10n")
    assert bench_compare.key(point) == "compare:vout:sizing_model:ss_0:10n"
    assert bench_compare.key(comparisons()[1]) == "compare:pin:ideal_phases"


def test_one_load_point_can_be_listed_alone():
    points = [Band("vout", "here", 1.25 + 0.02, 1.25, "sizing model", BAND["vout"], point)
              for point in ("ss_0:10n", "ss_0:100n", "ff_60:10n")]
    judged = bench_compare.verdicts(points, {"compare:vout:sizing_model:ss_0:10n"})
    assert [fails for *_, fails in judged] == [False, True, True]
    with pytest.raises(CompareError, match="compare:vout:sizing_model:tt_27:10n"):
        bench_compare.verdicts(points, {"compare:vout:sizing_model:tt_27:10n"})


def test_every_corner_and_both_loads_are_compared(tmp_path, design, spec, model):
    results = bench_compare.predicted_points(design, spec, load_runs(tmp_path, spec, model), "schematic")
    keys = {bench_compare.key(item) for item in results}
    assert len(results) == len(keys) == 2 * len(model.points) == 4 * len(spec.corners)
    assert keys == {f"compare:{figure}:sizing_model:{point}" for figure in BAND for point in model.points}
    assert all(item.holds for item in results)
    for item in results:
        vout, efficiency = model.points[item.point]
        assert item.reference == {"vout": vout, "efficiency": efficiency}[item.figure]
    assert model.built == [(corner.name, False) for corner in spec.corners]
    assert sorted(model.asked) == sorted((corner.name, 3, 0.45, iload) for corner in spec.corners
                                         for iload in (1e-7, 1e-8))


def test_an_extracted_run_is_predicted_with_plates(tmp_path, design, spec, model):
    runs = load_runs(tmp_path, spec, model, cells="cells_extracted.spice")
    bench_compare.predicted_points(design, spec, runs, "extracted")
    assert model.built == [(corner.name, True) for corner in spec.corners]


def test_a_miss_on_either_side_fails_that_point_alone(tmp_path, design, spec, model):
    offsets = {"ss_0:10n": (0.0101, 0.0), "ff_60:100n": (-0.0101, 0.0), "tt_27:10n": (0.0, 2.01),
               "ss_60:100n": (0.0, -2.01), "ff_0:100n": (0.0099, 1.99), "ff_0:10n": (-0.0099, -1.99)}
    runs = load_runs(tmp_path, spec, model, offsets)
    results = bench_compare.predicted_points(design, spec, runs, "schematic")
    failing = {bench_compare.key(item) for item in results if not item.holds}
    assert failing == {"compare:vout:sizing_model:ss_0:10n", "compare:vout:sizing_model:ff_60:100n",
                       "compare:efficiency:sizing_model:tt_27:10n", "compare:efficiency:sizing_model:ss_60:100n"}


@pytest.mark.parametrize("corner, iload", [("ss_60", 1e-08), ("ff_0", 1e-07)])
def test_a_corner_without_its_run_folder_fails(tmp_path, design, spec, model, corner, iload):
    runs = load_runs(tmp_path, spec, model)
    folder = run_folder(runs, corner, {"iload": iload, "ratio": 3, "vin": 0.45})
    shutil.rmtree(folder)
    with pytest.raises(CompareError, match=f"{folder.name}.*is missing"):
        bench_compare.predicted_points(design, spec, runs, "schematic")


def test_a_corner_without_its_report_fails(tmp_path, design, spec, model):
    runs = load_runs(tmp_path, spec, model)
    log = run_folder(runs, "ff_60", {"iload": 1e-08, "ratio": 3, "vin": 0.45}) / "run.log"
    log.unlink()
    with pytest.raises(CompareError, match="ff_60_iload_1e-08.*is missing"):
        bench_compare.predicted_points(design, spec, runs, "schematic")


@pytest.mark.parametrize("log, message", [
    ("load_garbled_vout_log.txt", "vout is printed as '1.29.22e"),
    ("load_garbled_efficiency_log.txt", "efficiency is printed as '7.7984000000e"),
    ("load_drifted_log.txt", "no vout, efficiency printed"),
    ("load_error_log.txt", "the run failed"),
])
def test_a_bad_report_at_one_corner_fails(tmp_path, design, spec, model, log, message):
    runs = load_runs(tmp_path, spec, model, logs={"ss_0:10n": {"log": log}})
    with pytest.raises(CompareError, match=f"ss_0_iload_1e-08.*{re.escape(message)}"):
        bench_compare.predicted_points(design, spec, runs, "schematic")


def test_a_corner_run_on_another_netlist_fails(tmp_path, design, spec, model):
    runs = load_runs(tmp_path, spec, model, logs={"ff_0:10n": {"cells": "cells_extracted.spice"}})
    with pytest.raises(CompareError, match="ff_0_iload_1e-08.*extracted netlist"):
        bench_compare.predicted_points(design, spec, runs, "schematic")


def test_a_specification_without_the_light_load_row_fails(tmp_path, design, spec, model):
    runs = load_runs(tmp_path, spec, model)
    binding_only = dataclasses.replace(spec, rows=tuple(row for row in spec.rows if not row.stretch))
    with pytest.raises(CompareError, match="lacks a binding or a stretch efficiency row"):
        bench_compare.predicted_points(design, binding_only, runs, "schematic")


def leak_runs(tmp_path):
    folder = run_folder(tmp_path / "leak", bench_compare.LEAK_CORNER, {"vin": bench_compare.LEAK_VIN})
    folder.mkdir(parents=True)
    shutil.copy(RUNS / "leak_good_log.txt", folder / "run.log")
    shutil.copy(RUNS / "cells_schematic.spice", folder / "cells.spice")
    return folder.parent


def test_compare_holds_the_load_points_and_reports_them(tmp_path, monkeypatch, design, spec, model):
    monkeypatch.setattr(bench_compare, "ideal_load_run", lambda *args: (300e-9, 125e-9))
    monkeypatch.setattr(bench_compare, "disabled_leakage", lambda *args: (0.3e-9, 0.1e-9))
    netlists = {"schematic": tmp_path, "extracted": tmp_path}
    results, notes = bench_compare.compare(design, spec, load_runs(tmp_path, spec, model), leak_runs(tmp_path),
                                           netlists, tmp_path / "work")
    assert len(results) == 5 + 4 * len(spec.corners)
    text = bench_compare.report(results, notes, "test")
    assert "| vout | ss_0, VIN 0.45 V, 10 nA, ratio 3 | V |" in text
    assert "| efficiency | ff_60, VIN 0.45 V, 100 nA, ratio 3 | % |" in text
    assert "+0.00 mV | 10 mV | holds |" in text and "+0.00 points | 2 points | holds |" in text


def test_compare_stops_at_a_missing_corner_before_any_simulation(tmp_path, monkeypatch, design, spec, model):
    def never(*args):
        raise AssertionError("a simulation was started")

    monkeypatch.setattr(bench_compare, "ideal_load_run", never)
    monkeypatch.setattr(bench_compare, "disabled_leakage", never)
    runs = load_runs(tmp_path, spec, model)
    shutil.rmtree(run_folder(runs, "ss_0", {"iload": 1e-07, "ratio": 3, "vin": 0.45}))
    netlists = {"schematic": tmp_path, "extracted": tmp_path}
    with pytest.raises(CompareError, match="ss_0_iload_1e-07.*is missing"):
        bench_compare.compare(design, spec, runs, leak_runs(tmp_path), netlists, tmp_path / "work")
