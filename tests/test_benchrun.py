import json
import os
import shutil
import stat

import pytest

from amapump import benchrun
from amapump.benchrun import BenchRunError
from amapump.cli import main
from amapump.design import DesignError

from conftest import CASES, ROOT

LIMITS = ROOT / "signoff" / "indoor_pump.limits.toml"
RUNS = CASES / "bench_runs"


# CORNERS

@pytest.mark.parametrize("process, temp, name", [("ss", 0, "ss_0"), ("ss", 60, "ss_60"), ("ff", 0, "ff_0"),
                                                 ("tt", 27, "tt_27")])
def test_a_process_and_temperature_name_one_locked_corner(process, temp, name):
    assert benchrun.corner_name(LIMITS, process, temp) == name


def test_a_locked_corner_may_be_named_whole():
    assert benchrun.corner_name(LIMITS, "ff_60") == "ff_60"
    assert benchrun.corner_name(LIMITS, "tt") == "tt_27"


@pytest.mark.parametrize("process, temp", [("xx", 0), ("ss", 27), ("ss", None), ("sf", 0)])
def test_a_bad_corner_fails_before_any_run(process, temp):
    with pytest.raises(BenchRunError, match="locked corner"):
        benchrun.corner_name(LIMITS, process, temp)


# BUILD AND KIT

def test_a_missing_build_names_the_file(tmp_path, design):
    with pytest.raises(BenchRunError, match="indoor_pump.gds is missing; run make layout netlist"):
        benchrun.check_build(tmp_path, design)
    (tmp_path / "build" / "gds").mkdir(parents=True)
    (tmp_path / "build" / "gds" / "indoor_pump.gds").write_bytes(b"")
    with pytest.raises(BenchRunError, match="indoor_pump.spice is missing"):
        benchrun.check_build(tmp_path, design)


def test_a_kit_that_is_not_installed_fails(tmp_path, capsys):
    data = json.loads((ROOT / "designs" / "indoor_pump.json").read_text())
    data["kit"] = "nokit"
    path = tmp_path / "pump.json"
    path.write_text(json.dumps(data))
    assert main(["mc", "--runs", "40", "--design", str(path)]) == 1
    assert "nokit" in capsys.readouterr().err


def test_too_few_samples_fail(capsys):
    assert main(["mc", "--runs", "1"]) == 1
    assert "2 samples or more" in capsys.readouterr().err


# SIGNOFF SIM

def fake_signoff(tmp_path, monkeypatch, body):
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "signoff"
    script.write_text("#!/bin/sh\n" + body)
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}/usr/bin{os.pathsep}/bin")
    monkeypatch.setattr(benchrun, "POLL_S", 0.05)


def test_a_missing_signoff_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(BenchRunError, match="signoff is not on PATH"):
        benchrun.simulate("config.toml", ["mc"], tmp_path / "out")


def test_a_failed_signoff_sim_fails_with_its_last_line(tmp_path, monkeypatch):
    fake_signoff(tmp_path, monkeypatch, "echo 'SIGNOFF ERROR: there is no corner xx'\nexit 2\n")
    with pytest.raises(BenchRunError, match="exit 2.*there is no corner xx"):
        benchrun.simulate("config.toml", ["mc"], tmp_path / "out")


def test_progress_counts_each_finished_run(tmp_path, monkeypatch):
    out = tmp_path / "out"
    log = RUNS / "load_good_log.txt"
    fake_signoff(tmp_path, monkeypatch, "".join(
        f"mkdir -p {out}/spec/mc/run_{k}; sleep 0.2; cp {log} {out}/spec/mc/run_{k}/run.log\n" for k in (1, 2))
        + "echo done\n")
    said = []
    text = benchrun.simulate("config.toml", ["mc"], out, samples=2, seed=11, at={"vin": 0.4}, progress=said.append,
                             total=2)
    assert said[0].startswith("signoff sim config.toml mc --out")
    assert "--samples 2 --seed 11 --at vin=0.4" in said[0]
    assert said[-1] == "2 of 2 runs done"
    assert text.strip() == "done"


# THE TABLE

def runs_folder(tmp_path, logs):
    for index, log in enumerate(logs):
        folder = tmp_path / "spec" / "load" / f"run_{index}"
        folder.mkdir(parents=True)
        shutil.copy(RUNS / log, folder / "run.log")
    return tmp_path


def test_the_table_holds_every_run_and_marks_what_it_did_not_print(tmp_path):
    out = runs_folder(tmp_path, ["load_good_log.txt", "load_no_pin_log.txt"])
    runs = benchrun.figures(out)
    text = benchrun.table(runs, ["vout", "pin"])
    assert text.splitlines()[2] == "| load run_0 | 1.2922 | 165.66 |"
    assert text.splitlines()[3].endswith("| - |")


def test_a_garbled_figure_fails(tmp_path):
    out = runs_folder(tmp_path, ["load_garbled_log.txt"])
    with pytest.raises(BenchRunError, match="printed as"):
        benchrun.figures(out)


def test_no_runs_fail(tmp_path):
    with pytest.raises(BenchRunError, match="no run"):
        benchrun.figures(tmp_path)


def test_errors_are_design_errors():
    assert issubclass(BenchRunError, DesignError)


# SIGNOFF SIM WITH MISSED ROWS

MISSED = ("echo 'mc tt_27 vin=0.4 mismatch: vout=1.09..1.11'\n"
          "echo 'row mismatch_yield, missed: 0.5 (at least 0.95) at tt_27 vin=0.4, mean of 2 samples'\n"
          "echo 'Not a sign-off. Extracted netlists; runs in out/spec'\nexit 1\n")


def test_a_missed_row_is_read_when_asked_for(tmp_path, monkeypatch):
    fake_signoff(tmp_path, monkeypatch, MISSED)
    text = benchrun.simulate("config.toml", ["mc"], tmp_path / "out", progress=lambda line: None, misses_ok=True)
    assert benchrun.missed_rows(text) == [text.splitlines()[1]]


def test_a_missed_row_fails_unless_asked_for(tmp_path, monkeypatch):
    fake_signoff(tmp_path, monkeypatch, MISSED)
    with pytest.raises(BenchRunError, match="exit 1"):
        benchrun.simulate("config.toml", ["mc"], tmp_path / "out", progress=lambda line: None)


@pytest.mark.parametrize("unvalued_ok", [False, True])
def test_a_row_not_measured_fails_even_with_misses_allowed(tmp_path, monkeypatch, unvalued_ok):
    fake_signoff(tmp_path, monkeypatch, MISSED.replace(
        "exit 1", "echo 'row vout_ratio3, not measured: the run printed no vout'\nexit 1"))
    with pytest.raises(BenchRunError, match="row vout_ratio3, not measured"):
        benchrun.simulate("config.toml", ["mc"], tmp_path / "out", progress=lambda line: None, misses_ok=True,
                          unvalued_ok=unvalued_ok)


UNVALUED = MISSED.replace("row mismatch_yield, missed: 0.5 (at least 0.95) at tt_27 vin=0.4, mean of 2 samples",
                          "row mismatch_yield, not measured: 1 of 2 runs gave no value: at tt_27 vin=0.4 sample 2, "
                          "no line 'reach = number' was printed")


def test_a_row_that_some_runs_gave_no_value_is_read_only_when_asked_for(tmp_path, monkeypatch):
    fake_signoff(tmp_path, monkeypatch, UNVALUED)
    with pytest.raises(BenchRunError, match="1 of 2 runs gave no value"):
        benchrun.simulate("config.toml", ["mc"], tmp_path / "out", progress=lambda line: None, misses_ok=True)
    text = benchrun.simulate("config.toml", ["mc"], tmp_path / "out", progress=lambda line: None, misses_ok=True,
                             unvalued_ok=True)
    assert benchrun.ROW_UNVALUED.match(text.splitlines()[1])


def test_an_unfinished_run_fails_even_with_misses_allowed(tmp_path, monkeypatch):
    fake_signoff(tmp_path, monkeypatch, MISSED.replace("echo 'Not a sign-off", "echo 'Traceback"))
    with pytest.raises(BenchRunError, match="exit 1"):
        benchrun.simulate("config.toml", ["mc"], tmp_path / "out", progress=lambda line: None, misses_ok=True)


def test_one_core_is_asked_for(tmp_path, monkeypatch):
    fake_signoff(tmp_path, monkeypatch, "echo done\n")
    said = []
    benchrun.simulate("config.toml", ["load"], tmp_path / "out", corner="ss_0", at={"start_offset": -0.1},
                      cores=1, progress=said.append)
    assert said[0].endswith("-j 1 --corner ss_0 --at start_offset=-0.1")


# MISMATCH SUMMARY

MC_RUNS = CASES / "mc_runs"


def samples_folder(tmp_path, logs):
    for index, log in enumerate(logs, start=1):
        folder = tmp_path / "spec" / "mc" / f"tt_27_vin_0.4_sample_{index}"
        folder.mkdir(parents=True)
        shutil.copy(MC_RUNS / log, folder / "run.log")
    return tmp_path


def test_the_reach_voltage_is_read_from_the_limits_file():
    assert benchrun.reach_row(LIMITS) == ("mismatch_yield", 1.10)


def test_a_limits_file_without_a_reach_voltage_fails():
    with pytest.raises(BenchRunError, match="vreach"):
        benchrun.reach_row(MC_RUNS / "limits_no_vreach.toml")


def test_the_samples_are_drawn_at_the_typical_corner_by_default():
    assert benchrun.sample_corner(LIMITS, "mismatch_yield") == "tt_27"


@pytest.mark.parametrize("logs, least", [
    (["sample_short_log.txt", "sample_reaching_log.txt", "sample_high_log.txt"], "sample_1"),
    (["sample_high_log.txt", "sample_reaching_log.txt", "sample_short_log.txt"], "sample_3"),
])
def test_the_least_sample_is_found_in_either_order(tmp_path, logs, least):
    summary = benchrun.mc_summary(benchrun.sample_figures(samples_folder(tmp_path, logs), 3), 1.10)
    assert summary["least_run"].endswith(least)
    assert summary["least"] == pytest.approx(1.09268)
    assert summary["margin"] == pytest.approx(-7.32e-3)
    assert summary["reaching"] == 2 and summary["count"] == 3
    assert summary["mean"] == pytest.approx((1.09268 + 1.1084 + 1.1221) / 3)
    assert summary["sigma"] == pytest.approx(0.014722, rel=1e-3)


@pytest.mark.parametrize("logs, least, margin", [
    (["sample_reaching_log.txt", "sample_high_log.txt"], "sample_1", 8.4e-3),
    (["sample_high_log.txt", "sample_reaching_log.txt"], "sample_2", 8.4e-3),
])
def test_a_margin_over_the_reach_voltage_is_positive(tmp_path, logs, least, margin):
    summary = benchrun.mc_summary(benchrun.sample_figures(samples_folder(tmp_path, logs), 2), 1.10)
    assert summary["least_run"].endswith(least)
    assert summary["margin"] == pytest.approx(margin)
    assert summary["reaching"] == 2


def test_the_report_gives_every_figure(tmp_path):
    logs = ["sample_reaching_log.txt", "sample_short_log.txt"]
    summary = benchrun.mc_summary(benchrun.sample_figures(samples_folder(tmp_path, logs), 2), 1.10)
    text = benchrun.mc_report(summary, "mismatch_yield", "ss_0", 0.40, None)
    assert "| Least sample | 1.09268 V |" in text
    assert "| Least sample's run | tt_27_vin_0.4_sample_2 |" in text
    assert "| Samples reaching 1.1 V | 1 of 2 |" in text
    assert "| Least sample's margin over 1.1 V | -7.32 mV |" in text
    assert "at ss_0, VIN 0.4 V" in text


@pytest.mark.parametrize("log, message", [("sample_garbled_log.txt", "printed as '1.10.84e"),
                                          ("sample_vout_alone_log.txt", "printed vout alone")])
def test_a_sample_with_a_garbled_or_half_printed_figure_fails(tmp_path, log, message):
    out = samples_folder(tmp_path, ["sample_reaching_log.txt", log])
    with pytest.raises(BenchRunError, match=message):
        benchrun.sample_figures(out, 2)


@pytest.mark.parametrize("logs, least, unprinted", [
    (["sample_unsettled_log.txt", "sample_reaching_log.txt", "sample_high_log.txt"], "sample_2", "sample_1"),
    (["sample_high_log.txt", "sample_reaching_log.txt", "sample_unsettled_log.txt"], "sample_2", "sample_3"),
])
def test_a_sample_without_a_figure_is_named_and_does_not_reach(tmp_path, logs, least, unprinted):
    summary = benchrun.mc_summary(benchrun.sample_figures(samples_folder(tmp_path, logs), 3), 1.10)
    assert summary["least_run"].endswith(least)
    assert summary["least"] == pytest.approx(1.1084)
    assert summary["unprinted"] == [f"tt_27_vin_0.4_{unprinted}"]
    assert summary["count"] == 3 and summary["figured"] == 2 and summary["reaching"] == 2
    text = benchrun.mc_report(summary, "mismatch_yield", "ss_0", 0.40, None)
    assert "| Samples with a figure | 2 of 3 |" in text
    assert "| Samples reaching 1.1 V | 2 of 3 |" in text
    assert f"count as not reaching: tt_27_vin_0.4_{unprinted}." in text


def test_a_summary_of_fewer_than_two_figures_fails(tmp_path):
    out = samples_folder(tmp_path, ["sample_unsettled_log.txt", "sample_reaching_log.txt"])
    with pytest.raises(BenchRunError, match="1 samples with a figure"):
        benchrun.mc_summary(benchrun.sample_figures(out, 2), 1.10)


def test_a_missing_sample_fails(tmp_path):
    out = samples_folder(tmp_path, ["sample_reaching_log.txt", "sample_high_log.txt"])
    with pytest.raises(BenchRunError, match="2 runs, not the 3 samples"):
        benchrun.sample_figures(out, 3)


def test_a_reach_that_disagrees_with_the_limits_file_fails(tmp_path):
    out = samples_folder(tmp_path, ["sample_reaching_log.txt", "sample_wrong_reach_log.txt"])
    with pytest.raises(BenchRunError, match="disagrees with vreach 1.1 V"):
        benchrun.mc_summary(benchrun.sample_figures(out, 2), 1.10)


@pytest.mark.parametrize("log, message", [("load_nan_log.txt", "pin is printed as 'nan'"),
                                          ("load_twice_log.txt", "pin is printed 2 times")])
def test_a_figure_printed_as_nan_or_twice_fails(log, message):
    with pytest.raises(BenchRunError, match=message):
        benchrun.printed(RUNS / log, "pin")


def test_mc_takes_a_locked_corner_only(capsys):
    assert main(["mc", "--runs", "2", "--corner", "ss", "--temp", "27"]) == 1
    assert "no locked corner has process 'ss' at 27 C" in capsys.readouterr().err
    assert main(["mc", "--runs", "2", "--temp", "0"]) == 1
    assert "--temp needs --corner" in capsys.readouterr().err
