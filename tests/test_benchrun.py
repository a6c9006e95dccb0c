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
