import numpy as np
import pytest

from amapump import logicruns
from amapump.deadtime import WaveformError
from amapump.chargeflow import conduction


def write(path, names, columns):
    rows = np.column_stack(columns)
    lines = [" ".join(names)] + [" ".join(f"{v:.12e}" for v in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_ratio_windows_switch_at_phase_a_of_the_next_period(design):
    period = 1 / design.clock_hz
    run = logicruns.Run("w", "tt_27", 1.2, 0.45, 3, [(0.0, 2), (period * 0.5, 3)], 0.0)
    windows = logicruns.ratio_windows(design, run)
    first_edge = period / 4
    # RATIO changes after the first phase A begins, so it is taken at the second
    assert windows[0][2] == 2 and windows[1][2] == 3
    assert windows[0][1] == pytest.approx(first_edge + period + period / 4)
    assert windows[1][0] == windows[0][1]


def test_average_current_against_a_hand_figure(tmp_path):
    t = np.linspace(0, 10e-6, 1001)
    current = np.where((t >= 2e-6) & (t < 4e-6), -30e-9, -10e-9)   # drawn from the source
    path = write(tmp_path / "w.txt", ["time", "i(vlog)"], [t, current])
    # 10 nA for 6 us and 30 nA for 2 us of the 8 us from 1 to 9 us: 15 nA
    assert logicruns.average_current(path, "i(vlog)", 1e-6, 9e-6) == pytest.approx(15e-9, rel=0.01)


def test_average_current_refuses_a_short_or_missing_file(tmp_path):
    t = np.linspace(0, 5e-6, 11)
    path = write(tmp_path / "w.txt", ["time", "i(vlog)"], [t, np.zeros_like(t)])
    with pytest.raises(WaveformError, match="span"):
        logicruns.average_current(path, "i(vlog)", 1e-6, 9e-6)
    with pytest.raises(WaveformError):
        logicruns.average_current(tmp_path / "none.txt", "i(vlog)", 1e-6, 2e-6)
    with pytest.raises(WaveformError):
        logicruns.average_current(path, "i(vout)", 1e-6, 2e-6)


def ideal_waves(design, ratio, dead_ns, periods=2, vout=1.2, vin=0.45):
    """Gate and node waveforms of ideal phases with a given dead time."""
    period = 1 / design.clock_hz
    t = np.arange(0, periods * period, 0.1e-9 * 50)
    extra = np.concatenate([np.arange(k * period / 2 + period / 4 - 20e-9, k * period / 2 + period / 4 + 20e-9, 0.05e-9)
                            for k in range(2 * periods)])
    t = np.unique(np.round(np.concatenate([t, extra]), 12))
    dead = dead_ns * 1e-9
    phase = ((t - period / 4) % period)
    in_a = (phase >= dead / 2) & (phase < period / 2 - dead / 2)
    in_b = (phase >= period / 2 + dead / 2) & (phase < period - dead / 2)
    table = conduction(design.topology)
    columns = {"time": t, "v(vin)": np.full_like(t, vin), "v(vout)": np.full_like(t, vout)}
    for node in design.topology["nodes"]:
        if node not in ("VIN", "VOUT", "VSS"):
            columns[f"v({node.lower()})"] = np.full_like(t, vin)
    for switch in design.switches:
        phases = table[switch.name].get(ratio, set())
        on = np.zeros_like(t, dtype=bool)
        if "A" in phases:
            on |= in_a
        if "B" in phases:
            on |= in_b
        if phases == {"A", "B"}:
            on[:] = True
        if switch.kind.startswith("nfet"):
            columns[f"v({switch.gate.lower()})"] = np.where(on, vout + vin, 0.0)
        else:
            columns[f"v({switch.gate.lower()})"] = np.where(on, 0.0, vout)
    return list(columns), list(columns.values())


@pytest.mark.parametrize("dead_ns, passes", [(2.5, True), (1.5, False)])
def test_dead_time_of_ideal_phases(design, tmp_path, dead_ns, passes):
    names, columns = ideal_waves(design, 3, dead_ns)
    path = write(tmp_path / "w.txt", names, columns)
    run = logicruns.Run("d", "ff_60", 1.2, 0.45, 1, [(0.0, 3)], 1e-12)
    results = logicruns.dead_time_results(design, path, run)
    verdict = logicruns.deadtime.check(results, 2.0)
    assert verdict.passed is passes
    assert verdict.worst.least_ns == pytest.approx(dead_ns, abs=0.1)


def test_dead_time_refuses_a_run_cut_short(design, tmp_path):
    names, columns = ideal_waves(design, 3, 2.5, periods=1)
    path = write(tmp_path / "w.txt", names, columns)
    run = logicruns.Run("d", "ff_60", 1.2, 0.45, 2, [(0.0, 3)], 1e-12)
    with pytest.raises(WaveformError, match="before the run's stop"):
        logicruns.dead_time_results(design, path, run)


def test_boosted_gate_source_voltage_by_hand(design, tmp_path):
    names, columns = ideal_waves(design, 3, 5.0)
    path = write(tmp_path / "w.txt", names, columns)
    run = logicruns.Run("b", "tt_27", 1.2, 0.45, 1, [(0.0, 3)], 1e-12)
    figures = logicruns.boost_figures(design, path, run)
    # the ideal gate sits at VIN + VOUT with both terminals at VIN: 1.2 V
    assert figures["S_top1"]["vgs_on_min"] == pytest.approx(1.2, abs=1e-6)
    assert figures["S_top3"]["parked"] is True
    assert figures["S_in"]["vgd_peak_later"] == pytest.approx(1.2, abs=1e-6)


def test_deck_needs_the_extracted_cells(design, tmp_path):
    run = logicruns.Run("x", "tt_27", 1.2, 0.45, 1, [(0.0, 3)], 1e-6)
    corner = logicruns.corner_table(logicruns.Path(__file__).parent.parent / "signoff" / "indoor_pump.limits.toml")
    with pytest.raises(logicruns.RunError, match="signoff extract"):
        logicruns.deck(design, run, corner["tt_27"], tmp_path, tmp_path)
    with pytest.raises(logicruns.RunError, match="nokit_corner"):
        logicruns.execute(design, [logicruns.Run("y", "nokit_corner", 1.2, 0.45, 1, [(0.0, 3)], 1e-6)],
                          logicruns.Path(__file__).parent.parent / "signoff" / "indoor_pump.limits.toml",
                          tmp_path, tmp_path)


def test_run_set_covers_every_rail_and_corner(design, root):
    from amapump.spec import load as load_spec
    spec = load_spec(root / "specs" / "indoor_pump.yaml")
    runs = logicruns.run_set(design, ["deadtime", "boost", "stress", "leak", "points"], ["tt_27", "ss_0", "ff_60"],
                             spec)
    dead = [r for r in runs if r.name.startswith("deadtime")]
    assert {(r.corner, r.vout) for r in dead} == {(c, v) for c in ("tt_27", "ss_0", "ff_60") for v in (0.9, 1.2, 1.8)}
    for run in dead:
        ratios = [ratio for _, ratio in run.ratios]
        # ratio 2 never reaches a 1.8 V rail
        assert set(ratios) == ({3, 4} if run.vout == 1.8 else {2, 3, 4})
        changes = [(a, b) for (_, a), (_, b) in zip(run.ratios, run.ratios[1:])]
        assert all(a != b for a, b in changes) and len(changes) >= 4
        # every ratio charges the rail from its VIN
        assert all(ratio * run.vins[ratio] >= run.vout - 1e-9 for ratio in ratios)
    points = [r for r in runs if r.name.startswith("point")]
    assert len(points) == 2 * len(spec.design_points) and {r.corner for r in points} == {"ss_0"}
    assert {(r.ratios[0][1], r.vin, r.vout) for r in points} == {(p.ratio, p.vin, p.vout) for p in spec.design_points}
    assert all(r.dead_s == spec.dead_time_s for r in points if r.ideal)


def test_wiring_sums_each_card_on_both_nets(tmp_path):
    path = tmp_path / "strip.spice"
    path.write_text(".subckt strip A B VSS\nCw0 A B 2e-15\nCw1 A VSS 3e-15\nX0 A B VSS VSS fet\n.ends\n")
    caps = logicruns.wiring(path)
    assert caps["A"] == pytest.approx(5e-15) and caps["B"] == pytest.approx(2e-15)
    path.write_text(".subckt strip A B\nCw0 A\n.ends\n")
    with pytest.raises(logicruns.RunError, match="garbled"):
        logicruns.wiring(path)
    path.write_text(".subckt strip A B\n.ends\n")
    with pytest.raises(logicruns.RunError, match="no wiring"):
        logicruns.wiring(path)


def test_toggling_nets_follow_the_phases_not_the_latches(design):
    from amapump.logic import build, toggling
    busy = toggling(build(design), 3)
    assert {"phase_a", "phase_b", "pa", "pb"} <= busy
    assert not {"r1", "r0", "en_s", "en_t"} & busy
    # ratio 4 switches S_top3, which ratio 3 parks
    assert toggling(build(design), 4) - busy


class Finished:
    def __init__(self, stdout, returncode=0):
        self.stdout, self.stderr, self.returncode = stdout, "", returncode


@pytest.mark.parametrize("stdout, returncode, message", [
    ("Warning: source stepping failed\ni(vlog) = -2.0e-06\n", 0, "did not converge"),
    ("Error: unknown subckt\n", 0, "ngspice failed"),
    ("", 1, "ngspice failed"),
    ("no figure here\n", 0, "no operating point"),
    ("i(vlog) = -1e-10\n", 0, "no operating point"),
])
def test_a_run_that_fails_is_never_a_figure(design, tmp_path, monkeypatch, stdout, returncode, message):
    root = logicruns.Path(__file__).parent.parent
    for cell in logicruns.CELLS:
        (tmp_path / f"{design.cell(cell)}.spice").write_text(f".subckt {design.cell(cell)} VOUT VSS\n.ends\n")
    corner = logicruns.corner_table(root / "signoff" / "indoor_pump.limits.toml")["ff_60"]
    run = logicruns.Run("leak", "ff_60", 1.2, 0.0, 0, [(0.0, 3)], 1.0, kind="op")
    monkeypatch.setattr(logicruns.subprocess, "run", lambda *a, **k: Finished(stdout, returncode))
    with pytest.raises(logicruns.RunError, match=message):
        logicruns.simulate(design, run, corner, tmp_path, tmp_path / "work")


def test_ratio_pins_and_vin_step_together(design):
    run = logicruns.Run("s", "tt_27", 1.2, 0.6, 1, [(0.0, 2), (1e-6, 4)], 0.0, vins={2: 0.6, 4: 0.35})
    # ratio 2 is code 01 and ratio 4 code 11; each step holds the old level up to its time
    assert logicruns._bit(run, 0) == "PWL(0 0 1e-06 0 1.001e-06 1.2)"
    assert logicruns._bit(run, 1) == "PWL(0 1.2 1e-06 1.2 1.001e-06 1.2)"
    assert logicruns._steps(run, lambda ratio: run.vins[ratio]) == "PWL(0 0.6 1e-06 0.6 1.001e-06 0.35)"


def test_leakage_is_the_return_to_vss_less_the_inputs():
    # 150 pA into VSS, of which the RATIO1 source delivers 5 pA (its reading is -5 pA)
    currents = {"i(vlog)": 2.6e-9, "i(vss)": 150e-12, "i(ven)": 0.0, "i(vclk)": 0.0, "i(vr1)": -5e-12, "i(vr0)": 0.0}
    assert logicruns.leakage(currents) == pytest.approx(145e-12)
    with pytest.raises(KeyError):
        logicruns.leakage({"i(vlog)": -1e-10})


# CONTROL CURRENT AGAINST THE MODEL

@pytest.mark.parametrize("extracted, holds", [(109.9, True), (110.1, False), (90.1, True), (89.9, False)])
def test_control_band_is_sharp_both_ways(extracted, holds):
    from amapump.logicruns import control_verdict
    ratio, verdict = control_verdict(extracted * 1e-9, 100e-9)
    assert ratio == pytest.approx(extracted / 100)
    assert verdict is holds


@pytest.mark.parametrize("extracted, predicted", [(float("nan"), 1e-7), (1e-7, 0.0), (-1e-7, 1e-7), (1e-7, float("inf"))])
def test_control_band_refuses_a_figure_it_cannot_read(extracted, predicted):
    from amapump.logicruns import control_verdict
    assert control_verdict(extracted, predicted)[1] is False


def test_committed_control_current_is_within_the_band(root):
    # doc/logic_runs.md is the report of make logic-runs on the committed sizing
    import re

    from amapump.design import load
    from amapump.logicruns import control_verdict, corner_table, predicted_control
    from amapump.spec import load as load_spec

    text = (root / "doc" / "logic_runs.md").read_text()
    found = re.search(r"^\| Strip supply \(nA\) \| Top-cell gate wiring \(nA\) \| Sum \(nA\) \| Predicted \(nA\) .*\n"
                      r"^\|[-:|]+\|\n^\| ([0-9.]+) \| ([0-9.]+) \| ([0-9.]+) \| ([0-9.]+) \|", text, re.M)
    assert found, "doc/logic_runs.md has no control-current table"
    strip, top, total, predicted = (float(value) * 1e-9 for value in found.groups())
    assert total == pytest.approx(strip + top, abs=0.11e-9)
    spec_path = root / "specs" / "indoor_pump.yaml"
    spec = load_spec(spec_path)
    design = load(root / "designs" / "indoor_pump.json")
    model = predicted_control(spec_path, design, corner_table(spec.limits_path)["tt_27"], 3, 0.45, 1.2)
    assert predicted == pytest.approx(model, abs=0.06e-9), "the report was made on another sizing or model"
    assert control_verdict(total, model)[1]
