import re
import shutil
import subprocess

import pytest

from conftest import ROOT

TIMEOUT_S = 60
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$", re.M)

# STAND-IN CIRCUIT
# qin reads 1 V for 1 nC and eclk 1 V for 1 pJ, as in the bench. Over the 0.6 ms window qin
# rises by 1.2 nC, so Pin is 0.45 V x 2 uA = 900 nW, and eclk moves by 180 pJ either way, so
# Pclk is +300 or -300 nW. VOUT ramps from 1.195 to 1.205 V, so its mean over the window is
# 1.2 V (Pout 120 nW at 100 nA) and it drifts by 6 mV.
STAND_IN = """* stand-in for the load bench's arithmetic
VQIN qin 0 PWL(0 0 1m 2)
VECLK eclk 0 PWL(0 0 1m {eclk_end})
VVOUT vout 0 PWL(0 {vout_start} 1m {vout_end})
.csparam start = 0.2m
.csparam stop = 0.8m
.csparam finish = {finish}
.csparam step = 1u
.csparam load_amps = 100e-9
.csparam stack_ratio = 3
.csparam input_volts = 0.45
.csparam ceiling = 1.35
{control}
.end
"""
HAND = {"vout": 1.2, "pin": 900.0, "pout": 120.0, "vout_drift": 6.0, "ictrl": 2000 / 3 - 100 - 0.2}


def control_block(bench="load.sp"):
    lines = (ROOT / "benches" / bench).read_text().splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".endc"]
    assert len(starts) == 1 and len(ends) == 1 and starts[0] < ends[0], f"{bench} needs one .control block"
    return "\n".join(lines[starts[0]:ends[0] + 1])


def run_stand_in(tmp_path, eclk_end, vout=(1.195, 1.205), bench="load.sp", finish="1m", errors_ok=False):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    deck = tmp_path / "stand_in.sp"
    extra = ".csparam target = 1.1\n" if bench == "mc.sp" else ""
    deck.write_text(STAND_IN.format(eclk_end=eclk_end, vout_start=vout[0], vout_end=vout[1], finish=finish,
                                    control=extra + control_block(bench)))
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
                                timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        pytest.fail(f"ngspice ran past {TIMEOUT_S} s")
    text = result.stdout + result.stderr
    assert result.returncode == 0, text
    assert errors_ok or not re.search(r"^Error", text, re.M | re.I), text
    return {name: float(value) for name, value in FIGURE_LINE.findall(text)}


@pytest.mark.parametrize("eclk_end, pclk, efficiency", [
    (300, 300.0, 100 * 120 / (900 + 300)),      # the clock source delivers energy
    (-300, -300.0, 100 * 120 / 900),            # it takes energy back, which counts as none
])
def test_efficiency_counts_clock_power_only_when_positive(tmp_path, eclk_end, pclk, efficiency):
    printed = run_stand_in(tmp_path, eclk_end)
    expected = dict(HAND, pclk=pclk, efficiency=efficiency)
    missing = sorted(expected.keys() - printed.keys())
    assert not missing, f"the bench printed no {', '.join(missing)}"
    for name, value in expected.items():
        assert printed[name] == pytest.approx(value, rel=1e-4), name


@pytest.mark.parametrize("bench", ["load.sp", "mc.sp"])
@pytest.mark.parametrize("level, printed", [(1.349, True), (1.351, False)])
def test_no_figure_above_the_stacks_ideal_output(tmp_path, bench, level, printed):
    # the stand-in's stack ideally gives 3 x 0.45 V; a run reading more has run away numerically
    found = run_stand_in(tmp_path, 300, vout=(level, level), bench=bench)
    assert ("vout" in found) is printed, found


@pytest.mark.parametrize("bench", ["load.sp", "mc.sp"])
@pytest.mark.parametrize("finish, printed", [("0.81m", True), ("0.79m", False)])
def test_no_figure_from_a_transient_that_ends_before_the_window(tmp_path, bench, finish, printed):
    # the window ends at 0.8 ms; a transient that ngspice stopped short of it measured only part of it
    found = run_stand_in(tmp_path, 300, vout=(1.2, 1.2), bench=bench, finish=finish, errors_ok=not printed)
    assert ("vout" in found) is printed, found


def test_the_model_takes_the_benches_storage_capacitor():
    # the model's output ripple is worked out for the storage capacitor that the benches place
    from amapump.spec import load

    text = (ROOT / "benches" / "pump_under_load.inc").read_text()
    found = re.findall(r"^CSTORE\s+vout\s+0\s+(\d+(?:\.\d+)?)p\s*$", text, re.M | re.I)
    assert len(found) == 1, "the benches' circuit must hold one CSTORE on vout, in pF"
    spec = load(ROOT / "specs" / "indoor_pump.yaml")
    assert spec.storage_f == pytest.approx(float(found[0]) * 1e-12, rel=1e-9)
    # the stress runs rebuild the bench's circuit around the extracted pump
    from amapump.stress import STORAGE_F
    assert STORAGE_F == pytest.approx(spec.storage_f, rel=1e-9)
