import os
import shutil
import stat
import sys

import pytest

from amapump import benchrun, settle
from amapump.benchrun import BenchRunError
from amapump.settle import Start

from conftest import CASES, ROOT

LIMITS = ROOT / "signoff" / "indoor_pump.limits.toml"
RUNS = CASES / "settle_runs"
PREDICTED = 1.244133


def starts(below, above, predicted=PREDICTED):
    return [Start("below", -0.1, below), Start("predicted", 0.0, predicted), Start("above", 0.1, above)]


# THE CONDITIONS

def test_the_runs_take_the_rows_conditions():
    assert settle.row_conditions(LIMITS, "vout_ratio3") == {"vin": 0.45, "iload": 100e-9, "ratio": 3.0}


@pytest.mark.parametrize("row, message", [("efficiency_ratio3", "not load.vout"), ("vout_ratio9", "no row")])
def test_a_row_that_is_not_a_load_vout_row_fails(row, message):
    with pytest.raises(BenchRunError, match=message):
        settle.row_conditions(LIMITS, row)


# THE VERDICT

@pytest.mark.parametrize("below, above, passed", [
    (PREDICTED - 2.9e-3, PREDICTED + 2.9e-3, True),
    (PREDICTED + 2.9e-3, PREDICTED - 2.9e-3, True),
    (PREDICTED - 3.1e-3, PREDICTED + 2.9e-3, False),
    (PREDICTED + 3.1e-3, PREDICTED - 2.9e-3, False),
    (PREDICTED - 2.9e-3, PREDICTED + 3.1e-3, False),
    (PREDICTED + 2.9e-3, PREDICTED - 3.1e-3, False),
])
def test_each_start_must_end_within_3_mV_in_either_sign(below, above, passed):
    verdicts, ok = settle.judge(starts(below, above), 3e-3)
    assert ok is passed
    assert [round(1e3 * difference, 3) for _, difference, _ in verdicts if difference is not None] == [
        round(1e3 * (below - PREDICTED), 3), round(1e3 * (above - PREDICTED), 3)]


def test_a_start_without_vout_fails():
    verdicts, ok = settle.judge(starts(None, PREDICTED), 3e-3)
    assert not ok
    assert [passed for *_, passed in verdicts] == [False, True, True]


def test_no_vout_from_the_predicted_start_fails_every_start():
    verdicts, ok = settle.judge(starts(PREDICTED, PREDICTED, predicted=None), 3e-3)
    assert not ok
    assert not any(passed for *_, passed in verdicts)


def test_a_missing_start_fails():
    with pytest.raises(BenchRunError, match="not below, predicted, above"):
        settle.judge(starts(PREDICTED, PREDICTED)[:2], 3e-3)


# READING THE RUNS

def start_folder(tmp_path, name, logs):
    for index, log in enumerate(logs):
        folder = tmp_path / name / "spec" / "load" / f"ss_0_run_{index}"
        folder.mkdir(parents=True)
        shutil.copy(RUNS / log, folder / "run.log")
    return tmp_path / name


def test_a_start_reads_its_one_run(tmp_path):
    start = settle.read_start("above", 0.1, start_folder(tmp_path, "above", ["load_log.txt"]))
    assert start.vout == pytest.approx(PREDICTED) and not start.problem


@pytest.mark.parametrize("logs, message", [(["load_unsettled_log.txt"], "printed no vout"),
                                           ([], "holds 0 runs, not one"),
                                           (["load_log.txt", "load_log.txt"], "holds 2 runs, not one")])
def test_a_start_without_one_vout_has_no_figure(tmp_path, logs, message):
    start = settle.read_start("below", -0.1, start_folder(tmp_path, "below", logs))
    assert start.vout is None and message in start.problem
    verdicts, ok = settle.judge([start, Start("predicted", 0.0, PREDICTED), Start("above", 0.1, PREDICTED)], 3e-3)
    assert not ok


def test_the_report_gives_the_figures_and_the_verdict():
    verdicts, ok = settle.judge(starts(PREDICTED - 0.4e-3, PREDICTED + 3.2e-3), 3e-3)
    text = settle.report(verdicts, ok, "ss_0", "vout_ratio3", {"vin": 0.45}, 0.1, 3e-3, "amapump settle")
    assert "| below | -100 | 1.243733 | -0.400 | pass |" in text
    assert "| predicted | 0 | 1.244133 |  | pass |" in text
    assert "| above | +100 | 1.247333 | +3.200 | FAIL |" in text
    assert "Result: FAIL" in text


# THROUGH SIGNOFF SIM

FAKE = """#!{python}
import sys
from pathlib import Path

args = sys.argv[1:]
out = Path(args[args.index("--out") + 1])
assert args[args.index("-j") + 1] == "1" and args[args.index("--corner") + 1] == "ss_0"
at = dict(args[k + 1].split("=") for k, word in enumerate(args) if word == "--at")
assert at["vin"] == "0.45" and at["iload"] == "1e-07" and at["ratio"] == "3"
offset = float(at["start_offset"])
if offset < -0.05 and {fail_below}:
    print("row vout_ratio3, not measured: the run printed no vout")
    sys.exit(1)
folder = out / "spec" / "load" / "run"
folder.mkdir(parents=True)
(folder / "run.log").write_text("vout = %.10e\\n" % ({predicted} + {gain}*offset))
print("row vout_ratio3, met: at ss_0")
print("Not a sign-off. Extracted netlists")
"""


def fake_signoff(tmp_path, monkeypatch, gain, fail_below=False):
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "signoff"
    script.write_text(FAKE.format(python=sys.executable, predicted=PREDICTED, gain=gain, fail_below=fail_below))
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}/usr/bin{os.pathsep}/bin")
    monkeypatch.setattr(benchrun, "POLL_S", 0.05)


@pytest.mark.parametrize("gain, passed", [(0.029, True), (0.031, False), (-0.031, False)])
def test_the_three_starts_run_through_signoff_sim(tmp_path, monkeypatch, gain, passed):
    fake_signoff(tmp_path, monkeypatch, gain)
    conditions = settle.row_conditions(LIMITS, "vout_ratio3")
    found = settle.run_starts("config.toml", "ss_0", conditions, 0.1, tmp_path / "work", progress=lambda line: None)
    assert [(start.name, start.offset) for start in found] == [("below", -0.1), ("predicted", 0.0), ("above", 0.1)]
    assert found[2].vout == pytest.approx(PREDICTED + gain * 0.1)
    assert settle.judge(found, 3e-3)[1] is passed


def test_a_start_that_signoff_could_not_measure_fails(tmp_path, monkeypatch):
    fake_signoff(tmp_path, monkeypatch, 0.0, fail_below=True)
    conditions = settle.row_conditions(LIMITS, "vout_ratio3")
    found = settle.run_starts("config.toml", "ss_0", conditions, 0.1, tmp_path / "work", progress=lambda line: None)
    assert "not measured" in found[0].problem
    assert settle.judge(found, 3e-3)[1] is False
