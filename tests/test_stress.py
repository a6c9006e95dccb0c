import subprocess

import numpy as np
import pytest

from amapump import stress
from amapump.cli import main
from amapump.spec import load as load_spec

from conftest import CASES, ROOT

STRESS = CASES / "stress"
NS = 1e-9


@pytest.fixture(scope="module")
def spec():
    return load_spec(ROOT / "specs" / "indoor_pump.yaml")


def write_waves(path, traces, samples=5):
    """A wrdata file holding each trace as a constant, or as a list of values per sample."""
    names = ["time", *traces]
    lines = [" " + " ".join(f"{name:<16}" for name in names)]
    for index in range(samples):
        values = [index * NS] + [value[index] if isinstance(value, (list, tuple)) else value
                                 for value in traces.values()]
        lines.append(" " + " ".join(f"{value: .8e}" for value in values) + " ")
    path.write_text("\n".join(lines) + "\n")
    return path


def judged(netlist_name, waves, spec):
    netlist = stress.read_netlist(STRESS / netlist_name, "pump")
    names, data = stress.waveforms(waves, 0.0)
    return stress.judge(stress.peaks(netlist, names, data), spec.oxide_v, spec.junction_v)


def nfets(tmp_path, d1=0.0, g1=0.0, d2=0.0, g2=0.0):
    return write_waves(tmp_path / "waves.txt", {"v(vss)": 0.0, "v(xdut.d1)": d1, "v(xdut.g1)": g1,
                                                "v(xdut.d2)": d2, "v(xdut.g2)": g2})


# NETLIST

def test_netlist_devices_and_skipped_cards():
    netlist = stress.read_netlist(STRESS / "two_nfets.spice", "pump")
    assert [device.name for device in netlist.devices] == ["X0", "X1"]
    assert netlist.devices[0].nets == ("d1", "g1", "VSS", "VSS")
    assert netlist.devices[0].kind == "nfet_01v8_lvt"
    assert (netlist.capacitors, netlist.parasitics) == (1, 2)
    assert netlist.devices[0].label() == "X0 (d d1, g g1, s VSS, b VSS)"


@pytest.mark.parametrize("case, words", [
    ("garbled.spice", "can't read"),
    ("nokit.spice", "not a kit device"),
    ("unrated.spice", "no rating"),
    ("cut.spice", "no .ends"),
    ("three_nets.spice", "3 nets"),
    ("missing.spice", "missing"),
])
def test_netlist_that_cant_be_read_fails(case, words):
    with pytest.raises(stress.StressError, match=words):
        stress.read_netlist(STRESS / case, "pump")


def test_netlist_of_another_cell_fails():
    with pytest.raises(stress.StressError, match="not indoor_pump"):
        stress.read_netlist(STRESS / "two_nfets.spice", "indoor_pump")


def test_extracted_ports_map_to_deck_nodes():
    netlist = stress.read_netlist(STRESS / "ports.spice", "indoor_pump")
    vectors = stress.vector_names(netlist)
    assert vectors["VSS"] == "v(vss)"
    assert vectors["VOUT"] == "v(vout)"
    assert vectors["c3b"] == "v(xdut.c3b)"
    assert stress.port_node("RATIO[1]") == "ratio1"


# LIMITS

@pytest.mark.parametrize("step, within", [(0.01, False), (-0.01, True)])
def test_oxide_limit(tmp_path, spec, step, within):
    drain = spec.oxide_v + step
    verdict = judged("two_nfets.spice", nfets(tmp_path, d1=drain, g1=drain / 2), spec)
    assert verdict["oxide_ok"] is within
    assert verdict["oxide"].device.name == "X0"
    assert verdict["oxide"].pair == "drain-source"
    assert verdict["oxide"].volts == pytest.approx(spec.oxide_v + step)


@pytest.mark.parametrize("step, within", [(0.01, False), (-0.01, True)])
def test_well_junction_limit(tmp_path, spec, step, within):
    well = spec.junction_v + step
    waves = write_waves(tmp_path / "waves.txt", {"v(vss)": 0.0, "v(vout)": well, "v(xdut.g)": well,
                                                 "v(xdut.well)": well})
    verdict = judged("well.spice", waves, spec)
    assert verdict["junction_ok"] is within
    assert verdict["junction"].pair == "well-substrate"
    assert verdict["junction"].volts == pytest.approx(well)
    assert verdict["oxide_ok"]


@pytest.mark.parametrize("step, within", [(0.01, False), (-0.01, True)])
def test_diode_limit(tmp_path, spec, step, within):
    waves = write_waves(tmp_path / "waves.txt", {"v(vss)": 0.0, "v(xdut.n)": spec.junction_v + step})
    netlist = stress.read_netlist(STRESS / "diode.spice", "pump")
    names, data = stress.waveforms(waves, 0.0)
    found = stress.peaks(netlist, names, data)
    junction = stress.worst(found, "junction")
    assert junction.pair == "cathode-anode"
    assert (junction.volts <= spec.junction_v) is within


def test_forward_bias_is_no_reverse_stress(tmp_path, spec):
    verdict = judged("two_nfets.spice", nfets(tmp_path, d1=-0.6), spec)
    assert verdict["forward"].volts == pytest.approx(0.6)
    assert verdict["forward"].pair == "drain-body"
    assert verdict["junction"].volts == pytest.approx(0.0)


# THE WORST OF TWO

@pytest.mark.parametrize("netlist", ["two_nfets.spice", "two_nfets_swapped.spice"])
@pytest.mark.parametrize("d1, d2, name", [(1.7, 1.5, "X0"), (1.5, 1.7, "X1")])
def test_worst_device_either_way(tmp_path, spec, netlist, d1, d2, name):
    verdict = judged(netlist, nfets(tmp_path, d1=d1, d2=d2), spec)
    assert verdict["oxide"].device.name == name
    assert verdict["oxide"].volts == pytest.approx(max(d1, d2))


def test_worst_time_is_the_peak_sample(tmp_path, spec):
    waves = nfets(tmp_path, d1=[0.2, 0.4, 1.8, 0.4, 0.2])
    verdict = judged("two_nfets.spice", waves, spec)
    assert verdict["oxide"].at_s == pytest.approx(2 * NS)


# GATE-BODY WHILE OFF

def channels(tmp_path, spec, n=(0.0, 0.0, 0.0), p=(0.0, 0.0, 0.0), vout=0.0):
    """Judged figures of free_channels.spice with the nfet's and the pfet's drain, gate and source."""
    traces = {"v(vss)": 0.0, "v(vout)": vout}
    for prefix, levels in (("n", n), ("p", p)):
        traces.update({f"v(xdut.{prefix}{terminal})": level for terminal, level in zip("dgs", levels)})
    return judged("free_channels.spice", write_waves(tmp_path / "waves.txt", traces), spec)


def test_gate_body_counts_on_an_off_nfet(tmp_path, spec):
    # a boosted gate over a channel that has not formed: 0.5 V of overdrive
    verdict = channels(tmp_path, spec, n=(1.5, 2.0, 1.5))
    assert verdict["oxide"].device.name == "X0"
    assert verdict["oxide"].pair == "gate-body off"
    assert verdict["oxide"].volts == pytest.approx(2.0)
    assert not verdict["oxide_ok"]


def test_gate_body_does_not_count_on_an_on_nfet(tmp_path, spec):
    # the same gate over a formed channel: the oxide sees the gate-source voltage
    verdict = channels(tmp_path, spec, n=(0.5, 2.0, 0.5))
    assert verdict["oxide"].pair in ("gate-source", "gate-drain")
    assert verdict["oxide"].volts == pytest.approx(1.5)
    assert verdict["oxide_ok"]


def test_gate_body_counts_on_an_off_pfet(tmp_path, spec):
    # gate and channel at VSS under a 2.0 V well: no channel, the whole well voltage on the oxide
    verdict = channels(tmp_path, spec, vout=2.0)
    assert verdict["oxide"].device.name == "X1"
    assert verdict["oxide"].pair == "gate-body off"
    assert not verdict["oxide_ok"]


def test_gate_body_does_not_count_on_an_on_pfet(tmp_path, spec):
    verdict = channels(tmp_path, spec, p=(1.5, 0.0, 1.5), vout=2.0)
    assert verdict["oxide"].device.name == "X1"
    assert verdict["oxide"].pair in ("gate-source", "gate-drain")
    assert verdict["oxide"].volts == pytest.approx(1.5)
    assert verdict["oxide_ok"]


@pytest.mark.parametrize("overdrive, counted", [(stress.CHANNEL_V - 0.01, True), (stress.CHANNEL_V + 0.01, False)])
def test_off_ends_where_the_channel_forms(tmp_path, spec, overdrive, counted):
    verdict = channels(tmp_path, spec, n=(0.0, overdrive, 0.0), p=(0.0, 0.0, 0.0), vout=0.0)
    netlist = stress.read_netlist(STRESS / "free_channels.spice", "pump")
    waves = tmp_path / "waves.txt"
    names, data = stress.waveforms(waves, 0.0)
    off = [peak for peak in stress.peaks(netlist, names, data) if peak.pair == "gate-body off"
           and peak.device.name == "X0"]
    assert bool(off) is counted
    assert verdict["oxide_ok"]


# WAVEFORMS THAT CAN'T BE USED

@pytest.mark.parametrize("case, words", [
    ("waves_missing.txt", "not found"),
    ("waves_truncated.txt", "line 7"),
    ("waves_no_newline.txt", "ends inside"),
    ("waves_garbled.txt", "not a number"),
])
def test_waveform_that_cant_be_read_fails(case, words):
    with pytest.raises(stress.StressError, match=words):
        stress.waveforms(STRESS / case, 0.0)


def test_waveform_that_stops_early_fails():
    with pytest.raises(stress.StressError, match="before the run's stop"):
        stress.waveforms(STRESS / "waves_short.txt", 5 * NS)
    names, data = stress.waveforms(STRESS / "waves_good.txt", 5 * NS)
    assert data.shape == (6, 6)


def test_device_net_missing_from_the_waveforms_fails():
    netlist = stress.read_netlist(STRESS / "two_nfets.spice", "pump")
    names, data = stress.waveforms(STRESS / "waves_no_g2.txt", 0.0)
    with pytest.raises(stress.StressError, match="g2"):
        stress.peaks(netlist, names, data)


# HAND CHECK ON A REAL RUN
# An excerpt of enable_r4_0.45_tt_27 around the middle of its last phase B, with the
# bottom-switch fingers of the extracted pump. C3's bottom sits on C1 and C2, each
# charged to VIN, so S_bot3 holds 3 x VIN.

def test_bottom_switches_hold_k_times_vin(design):
    netlist = stress.read_netlist(STRESS / "bottom_switches.spice", "indoor_pump")
    names, data = stress.waveforms(STRESS / "enable_r4_phase_b.txt", 0.0)
    vin = float(np.mean(data[:, [name.lower() for name in names].index("v(vin)")]))
    assert vin == pytest.approx(0.45)
    rows = stress.hand_check(netlist, names, data, design, 4, vin, 16e-6)
    measured = {}
    for switch, _, volts, expected in rows:
        measured.setdefault(switch, []).append((volts, expected))
    assert sorted(measured) == ["S_bot1", "S_bot2", "S_bot3"]
    for k, switch in enumerate(["S_bot1", "S_bot2", "S_bot3"], start=1):
        for volts, expected in measured[switch]:
            assert expected == pytest.approx(k * 0.45)
            assert volts == pytest.approx(k * 0.45, rel=stress.HAND_TOLERANCE)
    # and the whole excerpt is within the oxide rating
    verdict = stress.judge(stress.peaks(netlist, names, data), 1.95, 3.3)
    assert verdict["oxide"].volts == pytest.approx(3 * 0.45, rel=stress.HAND_TOLERANCE)


def test_hand_check_outside_the_waveforms_fails(design):
    netlist = stress.read_netlist(STRESS / "bottom_switches.spice", "indoor_pump")
    names, data = stress.waveforms(STRESS / "enable_r4_phase_b.txt", 0.0)
    with pytest.raises(stress.StressError, match="do not reach"):
        stress.hand_check(netlist, names, data, design, 4, 0.45, 1e-6)


# RUNS AND DECKS

def test_run_set(design, spec):
    runs = {run.name: run for run in stress.run_set(design, spec)}
    assert sorted(name for name in runs if name.startswith("load_")) == sorted(
        f"load_{corner.name}" for corner in spec.corners)
    gating = [run for run in runs.values() if run.kind == "enable" and run.gating]
    assert {(run.ratio, run.vin) for run in gating} == {(3, spec.vin_max[3]), (4, spec.vin_max[4])}
    assert {run.corner for run in gating} == set(stress.HELD_CORNERS)
    printed = [run for run in runs.values() if not run.gating]
    assert sorted((run.kind, run.ratio, run.vin) for run in printed) == [
        ("enable", 4, max(spec.vin_max.values())), ("ratio", 3, spec.vin_max[4])]
    assert [run.drifted for run in printed if run.kind == "ratio"] == [True]
    ratio = runs["ratio_tt_27"]
    assert [r for _, r in ratio.ratios] == [3, 4, 3]
    assert ratio.vout == spec.vout_max
    load = runs["load_tt_27"]
    assert (load.vin, load.iload, load.ratio) == (0.45, 100e-9, 3)
    assert load.period_s == pytest.approx(1 / 125e3)


def test_the_drifted_ratio_run_starts_with_the_parked_capacitor_charged(design, spec):
    netlist = stress.read_netlist(STRESS / "ports.spice", "indoor_pump")
    run = next(run for run in stress.run_set(design, spec, ["ratio"]) if run.drifted)
    corner = next(corner for corner in spec.corners if corner.name == run.corner)
    text = stress.deck(run, corner, design, netlist, STRESS / "ports.spice", STRESS / "missing", stress.vector_names(netlist))
    assert f"v(xdut.c3t)={spec.vout_max:g} v(xdut.c3b)=0" in text
    assert not run.gating


def test_ratio_changes_fall_in_phase_a_then_phase_b(design, spec):
    run = next(run for run in stress.run_set(design, spec, ["ratio"]))
    (_, first), (into_four, _), (back, _) = run.ratios
    assert run.phase(into_four).startswith("A ")
    assert run.phase(back).startswith("B ")
    assert run.phase(run.enable_s) == "EN high, before phase A"
    assert run.phase(run.first_edge_s + 1e-9) == "A +1.0 ns"


def test_ratio_deck(design, spec):
    netlist = stress.read_netlist(STRESS / "ports.spice", "indoor_pump")
    run = next(run for run in stress.run_set(design, spec, ["ratio"]) if run.corner == "tt_27")
    corner = next(corner for corner in spec.corners if corner.name == "tt_27")
    text = stress.deck(run, corner, design, netlist, STRESS / "ports.spice", STRESS / "missing", stress.vector_names(netlist))
    assert text.startswith("* stress run ratio_tt_27")
    # C3 is parked at ratio 3 and starts with both plates at the rail
    assert f"v(xdut.c3t)={spec.vout_max:g} v(xdut.c3b)={spec.vout_max:g}" in text
    assert f"v(xdut.c1t)={run.vin:g} v(xdut.c1b)=0" in text
    assert "XDUT vin vout vss clk en ratio1 ratio0 indoor_pump" in text
    tran = next(line for line in text.splitlines() if line.startswith("tran "))
    assert tran.split()[4] == "1e-09"
    wrdata = next(line for line in text.splitlines() if line.startswith("wrdata "))
    assert set(wrdata.split()[2:]) == {"v(xdut.c3b)", "v(xdut.g_bot3)", "v(vss)", "v(vout)", "v(xdut.g_out3)",
                                       "v(xdut.c3t)"}
    # RATIO[0] steps up with ratio 4 and down again
    source = next(line for line in text.splitlines() if line.startswith("VR0 "))
    levels = [float(word) for word in source.split("(")[1].rstrip(")").split()[1::2]]
    assert levels == [0, 0, spec.vout_max, spec.vout_max, 0]


# RUNS THAT CAN'T BE MADE

def test_specification_without_a_ratio_limit_fails(design, spec):
    from dataclasses import replace
    with pytest.raises(stress.StressError, match="ratio 4"):
        stress.run_set(design, replace(spec, vin_max={2: 0.6, 3: 0.6}))


def test_missing_bench_parameters_fail(design, spec, tmp_path):
    with pytest.raises(stress.StressError, match="make netlist"):
        stress.check(design, spec, STRESS / "ports.spice", tmp_path / "none.spice", tmp_path)


def run_once(tmp_path, design, spec):
    netlist = stress.read_netlist(STRESS / "ports.spice", "indoor_pump")
    run = next(run for run in stress.run_set(design, spec, ["enable"]) if run.corner == "tt_27")
    corner = next(corner for corner in spec.corners if corner.name == "tt_27")
    paths = {"netlist": STRESS / "ports.spice", "bench": STRESS / "missing"}
    return stress.check_run(run, corner, design, netlist, paths, (spec.oxide_v, spec.junction_v), tmp_path)


def test_missing_simulator_fails(tmp_path, design, spec, monkeypatch):
    monkeypatch.setattr(stress.shutil, "which", lambda name: None)
    outcome = run_once(tmp_path, design, spec)
    assert "not on PATH" in outcome.error
    assert not outcome.passed


@pytest.mark.parametrize("log", ["doAnalyses: TRAN:  Timestep too small; time = 1e-06",
                                 "Error: no such vector v(xdut.c3b)"])
def test_failed_simulation_fails(tmp_path, design, spec, monkeypatch, log):
    monkeypatch.setattr(stress.subprocess, "run",
                        lambda *args, **kwargs: subprocess.CompletedProcess(args, 0, log + "\n", ""))
    outcome = run_once(tmp_path, design, spec)
    assert "ngspice failed" in outcome.error
    assert not outcome.passed


def test_silent_simulation_without_waveforms_fails(tmp_path, design, spec, monkeypatch):
    monkeypatch.setattr(stress.subprocess, "run",
                        lambda *args, **kwargs: subprocess.CompletedProcess(args, 0, "ngspice-45 done\n", ""))
    outcome = run_once(tmp_path, design, spec)
    assert "not found" in outcome.error
    assert not outcome.passed


def test_time_out_fails(tmp_path, design, spec, monkeypatch):
    def late(*args, **kwargs):
        raise subprocess.TimeoutExpired(args[0], stress.TIMEOUT_S)
    monkeypatch.setattr(stress.subprocess, "run", late)
    outcome = run_once(tmp_path, design, spec)
    assert "ran past" in outcome.error


def test_crash_in_the_check_fails(tmp_path, design, spec, monkeypatch):
    def broken(*args, **kwargs):
        raise RuntimeError("boom")
    monkeypatch.setattr(stress, "simulate", broken)
    outcome = run_once(tmp_path, design, spec)
    assert "crashed" in outcome.error
    assert not outcome.passed


# VERDICTS AND REPORT

def outcome_with(run, volts, gating=True):
    device = stress.Device("X7", "nfet_01v8_lvt", ("a", "g", "VSS", "VSS"), 3)
    oxide = stress.Peak(device, "drain-source", "oxide", volts, 5e-6)
    junction = stress.Peak(device, "drain-body", "junction", volts, 5e-6)
    found = [oxide, junction]
    run = stress.Run(**{**run.__dict__, "gating": gating})
    return stress.Outcome(run, 10.0, found, stress.judge(found, 1.95, 3.3))


def test_printed_run_over_a_limit_does_not_gate(design, spec):
    run = next(run for run in stress.run_set(design, spec, ["enable"]))
    assert not outcome_with(run, 2.4, gating=True).passed
    assert outcome_with(run, 2.4, gating=False).passed
    assert outcome_with(run, 1.9, gating=True).passed


def test_report_names_device_nets_and_verdict(design, spec):
    runs = stress.run_set(design, spec, ["enable"])
    outcomes = [outcome_with(runs[0], 2.0), outcome_with(runs[1], 1.5), stress.Outcome(runs[2], error="boom")]
    netlist = stress.read_netlist(STRESS / "ports.spice", "indoor_pump")
    text, passed = stress.report(design, netlist, outcomes, spec, "amapump stress", 2)
    assert not passed
    assert "X7 (d a, g g, s VSS, b VSS)" in text
    assert "## Devices over a limit in the gating runs" in text
    assert "could not be judged" in text
    assert text.rstrip().endswith("FAIL: 1 of 3 runs pass.")


def test_cli_fails_without_the_extracted_pump(tmp_path, capsys):
    status = main(["stress", str(ROOT / "designs" / "indoor_pump.json"), "--spec", str(ROOT / "specs" / "indoor_pump.yaml"),
                   "--extracted", str(tmp_path / "none.spice"), "-o", str(tmp_path), "--work", str(tmp_path)])
    assert status == 1
    assert "missing" in capsys.readouterr().err


# THE START OF A RUN

def start_outcome(design, spec, tmp_path, at_s):
    run = next(run for run in stress.run_set(design, spec, ["enable"]))
    times = [0.0, 0.5e-6, 1.5e-6, 2e-6]
    drain = [1.9 if abs(time - at_s) < 1e-9 else 0.2 for time in times]
    lines = [" time v(vss) v(xdut.d1) v(xdut.g1) v(xdut.d2) v(xdut.g2)"]
    lines += [f" {time:.8e} 0 {volts:.8e} 0 0 0 " for time, volts in zip(times, drain)]
    (tmp_path / "waves.txt").write_text("\n".join(lines) + "\n")
    names, data = stress.waveforms(tmp_path / "waves.txt", 0.0)
    outcome = stress.Outcome(run)
    netlist = stress.read_netlist(STRESS / "two_nfets.spice", "pump")
    stress.judge_run(outcome, netlist, names, data, (1.8, 3.3))
    return outcome


def test_start_from_uic_is_printed_not_judged(design, spec, tmp_path):
    outcome = start_outcome(design, spec, tmp_path, 0.5e-6)
    assert outcome.within
    assert outcome.start.volts == pytest.approx(1.9)


def test_excess_after_the_start_is_judged(design, spec, tmp_path):
    outcome = start_outcome(design, spec, tmp_path, 1.5e-6)
    assert not outcome.within
    assert outcome.verdict["oxide"].at_s == pytest.approx(1.5e-6)


def test_fingers_of_a_switch(design):
    netlist = stress.read_netlist(STRESS / "bottom_switches.spice", "indoor_pump")
    assert {device.name: stress.switch_of(design, device) for device in netlist.devices} == {
        "X148": "S_bot2", "X230": "S_bot1", "X477": "S_bot1", "X828": "S_bot3"}
    boost = stress.Device("X164", "pfet_01v8_hvt", ("VOUT", "g_top1", "xlogic_bt_s_top1", "xlogic_bt_s_top1"), 1)
    assert stress.switch_of(design, boost) is None


# LISTED MISSES

def listed_case(design, spec, volts):
    run = next(run for run in stress.run_set(design, spec, ["enable"]))
    return run, [outcome_with(run, volts)]


def test_a_listed_excess_within_its_figure_fails_nothing(design, spec):
    run, outcomes = listed_case(design, spec, 2.300)
    judged = stress.listed_verdicts(outcomes, {run.name: 2.300})
    assert not judged[0][2] and "listed" in judged[0][1]


def test_a_listed_run_that_grows_worse_fails(design, spec):
    run, outcomes = listed_case(design, spec, 2.300 + stress.LISTED_SLACK_V + 0.001)
    judged = stress.listed_verdicts(outcomes, {run.name: 2.300})
    assert judged[0][2] and "worse than the listed" in judged[0][1]


def test_a_listed_run_that_passes_fails_until_its_row_goes(design, spec):
    run, outcomes = listed_case(design, spec, 1.90)
    judged = stress.listed_verdicts(outcomes, {run.name: 2.300})
    assert judged[0][2] and "remove the row" in judged[0][1]


def test_an_unlisted_excess_fails(design, spec):
    run, outcomes = listed_case(design, spec, 1.96)
    assert stress.listed_verdicts(outcomes, {})[0][2]


def test_a_listed_run_that_cannot_be_judged_fails(design, spec):
    run = next(run for run in stress.run_set(design, spec, ["enable"]))
    judged = stress.listed_verdicts([stress.Outcome(run, error="ngspice failed")], {run.name: 2.3})
    assert judged[0][2]


def test_a_row_for_no_run_fails(design, spec):
    run, outcomes = listed_case(design, spec, 2.3)
    with pytest.raises(stress.StressError, match="stress:nosuchrun"):
        stress.listed_verdicts(outcomes, {"nosuchrun": 2.3})


def test_pending_rows_give_their_figure(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("indoor_pump:spec:area   a row of signoff's\nstress:enable_r3_0.6_tt_27   worst 2.330 V on X699\n")
    assert stress.listed_misses(pending) == {"enable_r3_0.6_tt_27": 2.330}


def test_a_pending_row_without_its_figure_fails(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("stress:enable_r3_0.6_tt_27   the delay stages overshoot\n")
    with pytest.raises(stress.StressError, match="worst N.NNN V"):
        stress.listed_misses(pending)


def test_a_missing_pending_list_fails(tmp_path):
    with pytest.raises(stress.StressError, match="can't be read"):
        stress.listed_misses(tmp_path / "pending")
