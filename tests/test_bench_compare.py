import shutil
import subprocess

import pytest

from amapump import bench_compare
from amapump.bench_compare import TOLERANCE, CompareError, Comparison, bench_figures, netlist_kind, run_folder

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
