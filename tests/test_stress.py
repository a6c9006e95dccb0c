import dataclasses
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


def test_netlist_counts_resistors_apart():
    netlist = stress.read_netlist(STRESS / "resistor.spice", "pump")
    assert [device.name for device in netlist.devices] == ["X0", "X1"]
    assert (netlist.capacitors, netlist.resistors, netlist.parasitics) == (0, 1, 1)


@pytest.mark.parametrize("case, words", [
    ("resistor_two_nets.spice", "2 nets, not 3"),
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
    assert load.period_s == pytest.approx(1 / dict(design.load_clocks)[100e-9])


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


# LIGHT-LOAD RUNS

def light_run(design, spec, corner="tt_27"):
    return next(run for run in stress.run_set(design, spec, ["light"]) if run.corner == corner)


def recorded_light_run(design, spec):
    # the waveform excerpts were written by a light-load run at 9 kHz, so their windows are those of that clock
    at_9k = dataclasses.replace(design, load_clocks=tuple((load, 9000 if load == 10e-9 else clock)
                                                          for load, clock in design.load_clocks))
    return light_run(at_9k, spec)


def test_light_runs_at_the_sized_clock(design, spec):
    runs = stress.run_set(design, spec, ["light"])
    assert [run.name for run in runs] == [f"light_{corner.name}" for corner in spec.corners]
    run = runs[0]
    assert (run.vin, run.iload, run.ratio, run.vout) == (0.45, 10e-9, 3, None)
    assert run.period_s == pytest.approx(1 / dict(design.load_clocks)[10e-9])
    assert run.gating
    assert run.long_step_s == pytest.approx(run.period_s / 100)


def test_light_run_windows_cover_every_clock_and_enable_edge(design, spec):
    run = light_run(design, spec)
    half = run.period_s / 2
    assert run.edges() == pytest.approx([half / 2] + [half * (1 + index) for index in range(2 * stress.LIGHT_PERIODS)])
    for (start, end, limit), edge in zip(run.windows(), run.edges()):
        assert start == pytest.approx(edge - stress.WINDOW_LEAD * NS)
        assert end == pytest.approx(edge + stress.WINDOW_POINTS * NS)
        assert limit == NS


def deck_lines(run, design, spec):
    netlist = stress.read_netlist(STRESS / "ports.spice", "indoor_pump")
    corner = next(corner for corner in spec.corners if corner.name == run.corner)
    return stress.deck(run, corner, design, netlist, STRESS / "ports.spice", STRESS / "missing",
                       stress.vector_names(netlist)).splitlines()


def pwl_times(lines, name):
    start = next(index for index, line in enumerate(lines) if line.startswith(name + " "))
    text = lines[start].split("PWL(", 1)[1]
    for line in lines[start + 1:]:
        if not line.startswith("+"):
            break
        text += " " + line[1:]
    words = text.replace(")", " ").split()
    return words[0::2]


def test_light_deck_holds_1_ns_breakpoints_over_each_window(design, spec):
    run = light_run(design, spec)
    lines = deck_lines(run, design, spec)
    tran = next(line for line in lines if line.startswith("tran "))
    assert float(tran.split()[4]) == pytest.approx(run.period_s / 100)
    assert tran.split()[-1] == "uic"
    grid = np.array([float(word) for word in pwl_times(lines, "VGRID")])
    assert np.all(np.diff(grid) > 0)
    for start, end, _ in run.windows():
        inside = grid[(grid >= start - 1e-15) & (grid <= end + 1e-15)]
        assert inside[0] == pytest.approx(start, abs=1e-15) and inside[-1] == pytest.approx(end, abs=1e-15)
        assert np.diff(inside).max() <= NS * (1 + 1e-6)
        assert len(inside) == stress.WINDOW_LEAD + stress.WINDOW_POINTS + 1
    # every corner of the CLK and EN references is the same text as a grid point
    words = set(pwl_times(lines, "VGRID"))
    for name in ("VCLKREF", "VENREF"):
        corners = [word for word in pwl_times(lines, name) if word != "0"]
        assert corners and set(corners) <= words


def test_load_deck_keeps_the_pulse_clock_and_1_ns_steps(design, spec):
    run = next(run for run in stress.run_set(design, spec, ["load"]))
    lines = deck_lines(run, design, spec)
    assert any(line.startswith("VCLKREF clkref 0 PULSE(") for line in lines)
    assert not any(line.startswith("VGRID") for line in lines)
    assert next(line for line in lines if line.startswith("tran ")).split()[4] == "1e-09"
    assert run.windows() == [(0.0, run.stop_s, NS)]


@pytest.mark.parametrize("kind, option, what", [("light", "light_corners", "the light-load corners"),
                                                ("load", "load_corners", "the load corners")])
def test_corners_of_a_kind_must_be_locked_corners(design, spec, kind, option, what):
    runs = stress.run_set(design, spec, [kind], **{option: ["ff_60", "tt_27"]})
    assert [run.name for run in runs] == [f"{kind}_ff_60", f"{kind}_tt_27"]
    for corners in (["nokit_27"], []):
        with pytest.raises(stress.StressError, match=what):
            stress.run_set(design, spec, [kind], **{option: corners})


def test_light_runs_need_a_stretch_load_row_and_its_clock(design, spec):
    from dataclasses import replace
    from amapump.design import load
    rows = [row for row in spec.rows if not (row.stretch and row.figure.startswith("load."))]
    with pytest.raises(stress.StressError, match="0 stretch load points"):
        stress.run_set(design, replace(spec, rows=rows), ["light"])
    with pytest.raises(stress.StressError, match="no clock sized"):
        stress.run_set(load(CASES / "pump_no_load_clocks.json"), spec, ["light"])


# TIME STEPS IN THE EDGE WINDOWS
# light_window_start.txt is an excerpt of light_tt_27 where its steps lengthen after the EN
# edge's window and shorten again into the first CLK edge's window; light_window_gap.txt is
# the same with one row inside that window taken out.

def test_steps_of_a_real_run_hold_inside_its_windows(design, spec):
    run = recorded_light_run(design, spec)
    names, data = stress.waveforms(STRESS / "light_window_start.txt", 0.0)
    times = data[:, 0]
    clipped = [(max(start, times[0]), min(end, times[-1]), limit) for start, end, limit in run.windows()
               if start <= times[-1] and end >= times[0]]
    found = stress.longest_steps(run.name, times, clipped, run.resolution)
    assert len(found) == len(clipped) >= 1
    assert all(step <= NS * (1 + 1e-6) for _, _, step, _ in found)
    # the excerpt also holds steps far longer than 1 ns outside the windows
    assert np.diff(times).max() > 100 * NS


def test_a_step_taken_out_of_a_window_fails(design, spec):
    run = recorded_light_run(design, spec)
    names, data = stress.waveforms(STRESS / "light_window_gap.txt", 0.0)
    times = data[:, 0]
    windows = [(max(start, times[0]), min(end, times[-1]), limit) for start, end, limit in run.windows()
               if start <= times[-1] and end >= times[0]]
    with pytest.raises(stress.StressError, match="over 1 ns"):
        stress.longest_steps(run.name, times, windows, run.resolution)


@pytest.mark.parametrize("corner", ["tt_27", "ss_60"])
def test_the_deck_grid_passes_its_own_check(design, spec, corner):
    # steps that end and start exactly on the written grid, with long steps between windows
    run = light_run(design, spec, corner)
    grid = [float(word) for word in pwl_times(deck_lines(run, design, spec), "VGRID")]
    times = [0.0, *grid, run.stop_s]
    found = stress.longest_steps(run.name, times, run.windows(), run.resolution)
    assert len(found) == len(run.edges())
    assert max(step for _, _, step, _ in found) == pytest.approx(NS, rel=1e-6)
    assert max(np.diff(times)) > 1e3 * NS


@pytest.mark.parametrize("step, passes", [(1.0, True), (1.01, False)])
def test_step_limit_inside_a_window(step, passes):
    times = [0.0, 1.0, 2.0, 2.0 + step, 4.0, 10.0]
    times = [at * NS for at in times]
    if passes:
        found = stress.longest_steps("case", times, [(1 * NS, 4 * NS, NS)])
        assert found[0][2] == pytest.approx(NS)
    else:
        with pytest.raises(stress.StressError, match="over 1 ns"):
            stress.longest_steps("case", times, [(1 * NS, 4 * NS, NS)])


@pytest.mark.parametrize("times, at", [([0.0, 0.5, 1.4, 2.0, 9.0], 0.5), ([0.0, 0.9, 1.4, 2.0, 9.0], 0.0)])
def test_longest_step_either_way(times, at):
    found = stress.longest_steps("case", [value * NS for value in times], [(0.0, 2.0 * NS, NS)])
    assert found[0][2] == pytest.approx(0.9 * NS)
    assert found[0][3] == pytest.approx(at * NS)


@pytest.mark.parametrize("times, window", [
    ([0.0, 0.5, 3.0, 3.5], (1.0, 2.0)),       # a step across the whole window
    ([0.0, 0.5, 1.6, 2.0, 3.0, 4.0], (1.0, 3.0)),       # the step into the window
])
def test_a_long_step_reaching_into_a_window_fails(times, window):
    with pytest.raises(stress.StressError, match="over 1 ns"):
        stress.longest_steps("case", [value * NS for value in times], [(window[0] * NS, window[1] * NS, NS)])


def test_a_long_step_outside_every_window_passes():
    times = [at * NS for at in (0.0, 1.0, 2.0, 50.0, 51.0)]
    assert stress.longest_steps("case", times, [(0.0, 2.0 * NS, NS)])[0][2] == pytest.approx(NS)


@pytest.mark.parametrize("times", [[0.0, 1.0, 2.0], [2.5, 3.0, 5.0]])
def test_waveforms_that_miss_part_of_a_window_fail(times):
    with pytest.raises(stress.StressError, match="do not cover"):
        stress.longest_steps("case", [at * NS for at in times], [(1 * NS, 5 * NS, NS)])


def test_the_first_point_of_a_uic_run_starts_the_window():
    times = [1e-12] + [at * NS for at in (1.0, 2.0, 3.0)]
    assert stress.longest_steps("case", times, [(0.0, 3 * NS, NS)])[0][2] == pytest.approx(NS)


def test_the_check_of_a_light_run_fails_on_a_long_step(tmp_path, design, spec, monkeypatch):
    run = light_run(design, spec)
    netlist = stress.read_netlist(STRESS / "two_nfets.spice", "pump")
    times = np.arange(0.0, run.stop_s + run.long_step_s / 2, run.long_step_s)
    waves = write_waves(tmp_path / "waves.txt", {"v(vss)": 0.0, "v(xdut.d1)": 0.2, "v(xdut.g1)": 0.0,
                                                 "v(xdut.d2)": 0.0, "v(xdut.g2)": 0.0}, samples=len(times))
    text = waves.read_text().splitlines()
    text = [text[0]] + [f" {at: .8e}" + line.split(None, 1)[1].join("  ") for at, line in zip(times, text[1:])]
    waves.write_text("\n".join(text) + "\n")
    monkeypatch.setattr(stress, "simulate", lambda *args, **kwargs: (waves, 1.0, False))
    corner = next(corner for corner in spec.corners if corner.name == run.corner)
    outcome = stress.check_run(run, corner, design, netlist, {"netlist": None, "bench": None}, (1.95, 3.3),
                               tmp_path)
    assert "over 1 ns" in outcome.error
    assert not outcome.passed


# LEAK RUNS

def test_leak_runs_hold_the_leak_bench_state(design, spec):
    runs = stress.run_set(design, spec, ["leak"])
    assert [run.name for run in runs] == [f"leak_{corner}" for corner in stress.HELD_CORNERS]
    run = runs[0]
    assert (run.vin, run.vout, run.gating) == (max(spec.vin_max.values()), spec.vout_max, True)
    assert run.judged_from_s == stress.LEAK_SETTLE_S == 100.0
    assert run.stop_s - run.judged_from_s == pytest.approx(1 / design.clock_hz)
    assert run.edges() == []
    assert run.windows() == [(run.judged_from_s, run.stop_s, pytest.approx(run.period_s / 100))]
    assert run.phase(run.stop_s) == "disabled"


def test_leak_deck_starts_from_the_operating_point(design, spec):
    run = next(run for run in stress.run_set(design, spec, ["leak"]))
    lines = deck_lines(run, design, spec)
    tran = next(line for line in lines if line.startswith("tran "))
    assert "uic" not in tran
    assert not any(line.startswith(".ic") for line in lines)
    for name, node in (("VCLK", "clk"), ("VEN", "en"), ("VR1", "ratio1"), ("VR0", "ratio0")):
        assert f"{name} {node} 0 0" in lines
    assert f"VOUT vout 0 {spec.vout_max:g}" in lines
    assert any("gmin=1e-18" in line for line in lines if line.startswith(".option"))


@pytest.mark.parametrize("log, fallback", [
    ("Note: Starting true gmin stepping\nNote: True gmin stepping completed\n", False),
    ("Warning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully\n", True),
])
def test_leak_run_notes_the_transient_fallback(tmp_path, design, spec, monkeypatch, log, fallback):
    run = next(run for run in stress.run_set(design, spec, ["leak"]))
    netlist = stress.read_netlist(STRESS / "ports.spice", "indoor_pump")
    corner = next(corner for corner in spec.corners if corner.name == run.corner)
    monkeypatch.setattr(stress.subprocess, "run",
                        lambda *args, **kwargs: subprocess.CompletedProcess(args, 0, log, ""))
    wave, _, found = stress.simulate(run, corner, design, netlist, STRESS / "ports.spice", None, tmp_path)
    assert found is fallback
    assert wave == tmp_path / run.name / "waves.txt"


@pytest.mark.parametrize("swing, still", [(stress.HELD_V - 1e-4, True), (stress.HELD_V + 1e-4, False)])
def test_a_leak_run_must_hold_still(tmp_path, swing, still):
    netlist = stress.read_netlist(STRESS / "two_nfets.spice", "pump")
    waves = nfets(tmp_path, d1=[0.5, 0.5 + swing, 0.5, 0.5, 0.5])
    names, data = stress.waveforms(waves, 0.0)
    if still:
        assert stress.held_still(netlist, names, data) == ("d1", pytest.approx(swing))
    else:
        with pytest.raises(stress.StressError, match="d1 moves"):
            stress.held_still(netlist, names, data)


@pytest.mark.parametrize("d1, d2, net", [(0.003, 0.001, "d1"), (0.001, 0.003, "d2")])
def test_most_moved_net_either_way(tmp_path, d1, d2, net):
    netlist = stress.read_netlist(STRESS / "two_nfets.spice", "pump")
    waves = nfets(tmp_path, d1=[0.0, d1, 0.0, 0.0, 0.0], d2=[0.0, 0.0, d2, 0.0, 0.0])
    names, data = stress.waveforms(waves, 0.0)
    assert stress.held_still(netlist, names, data)[0] == net


def test_a_leak_run_is_judged_after_the_leak_bench_settling(design, spec, tmp_path):
    from dataclasses import replace
    run = replace(next(run for run in stress.run_set(design, spec, ["leak"])), judged_from_s=2 * NS)
    netlist = stress.read_netlist(STRESS / "two_nfets.spice", "pump")
    names, data = stress.waveforms(nfets(tmp_path, d1=[2.2, 0.5, 1.96, 0.5, 0.5]), 0.0)
    outcome = stress.Outcome(run)
    stress.judge_run(outcome, netlist, names, data, (1.95, 3.3))
    assert not outcome.within
    assert outcome.verdict["oxide"].at_s == pytest.approx(2 * NS)
    assert outcome.start.volts == pytest.approx(2.2)


def test_leak_deck_settles_as_the_leak_bench_then_holds_its_steps(design, spec):
    run = next(run for run in stress.run_set(design, spec, ["leak"]))
    lines = deck_lines(run, design, spec)
    assert next(line for line in lines if line.startswith("tran ")).split()[1:] == [
        "1", f"{run.stop_s:.15g}", "0", "1"]
    grid = np.array([float(word) for word in pwl_times(lines, "VGRID")])
    assert grid[0] == run.judged_from_s and grid[-1] == pytest.approx(run.stop_s, abs=1e-12)
    assert np.diff(grid) == pytest.approx(np.full(100, run.period_s / 100), abs=1e-12)
    assert "set numdgt=15" in lines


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


def test_gating_only_leaves_out_the_printed_runs_and_no_gating_one(design, spec):
    every = stress.run_set(design, spec)
    gating = stress.run_set(design, spec, printed=False)
    assert [run.name for run in gating] == [run.name for run in every if run.gating]
    assert len(gating) == len(every) - 2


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

def excess_outcome(run, figures):
    """An outcome whose devices have the given {name: (pair, volts)} as their only peaks."""
    found = []
    for line, (name, (pair, volts)) in enumerate(figures.items(), start=1):
        device = stress.Device(name, "nfet_01v8", ("a", "g", "VSS", "VSS"), line)
        found.append(stress.Peak(device, pair, stress.PAIRS[pair], volts, 5e-6))
    spare = stress.Device("X0", "nfet_01v8", ("a", "g", "VSS", "VSS"), 99)
    found += [stress.Peak(spare, "drain-body", "junction", 1.0, 5e-6), stress.Peak(spare, "gate-source", "oxide", 1.0, 5e-6)]
    return stress.Outcome(run, 10.0, found, stress.judge(found, 1.95, 3.3))


LIMITS = {"oxide": 1.95, "junction": 3.3}


class FakeNetlist:
    devices = [stress.Device(name, "nfet_01v8", ("a", "g", "VSS", "VSS"), 1) for name in ("X0", "X7", "X8", "X9")]


def listed_rows(run, rows):
    return {(run.name, device): stress.Listed(run.name, device, volts, pair, 1) for device, (pair, volts) in rows.items()}


def verdicts_of(design, spec, figures, rows, skipped=()):
    run = next(run for run in stress.run_set(design, spec, ["enable"]))
    outcome = excess_outcome(run, figures)
    listed = listed_rows(run, rows) if isinstance(rows, dict) else rows
    verdicts = stress.listed_verdicts([outcome], listed, FakeNetlist, LIMITS, skipped)
    return {verdict.subject.split(":")[-1]: verdict for verdict in verdicts}


def test_listed_excesses_within_their_figures_fail_nothing(design, spec):
    verdicts = verdicts_of(design, spec, {"X7": ("drain-source", 2.300), "X8": ("gate-drain", 2.100)},
                           {"X7": ("drain-source", 2.300), "X8": ("gate-drain", 2.100)})
    assert sorted(verdicts) == ["X7", "X8"]
    assert not any(verdict.fails for verdict in verdicts.values())
    assert "listed" in verdicts["X7"].text


@pytest.mark.parametrize("step, fails", [(0.001, True), (-0.001, False)])
def test_a_listed_device_fails_just_past_its_slack(design, spec, step, fails):
    volts = 2.300 + stress.LISTED_SLACK_V + step
    verdicts = verdicts_of(design, spec, {"X7": ("drain-source", volts)}, {"X7": ("drain-source", 2.300)})
    assert verdicts["X7"].fails is fails
    assert ("worse than the listed" in verdicts["X7"].text) is fails


def test_an_excess_on_another_device_of_a_listed_run_fails(design, spec):
    # X8 is below X7's listed figure, which a row per run would have let through
    verdicts = verdicts_of(design, spec, {"X7": ("drain-source", 2.300), "X8": ("gate-source", 2.000)},
                           {"X7": ("drain-source", 2.300)})
    assert not verdicts["X7"].fails
    assert verdicts["X8"].fails and "not listed" in verdicts["X8"].text


def test_an_excess_in_a_run_without_rows_fails(design, spec):
    verdicts = verdicts_of(design, spec, {"X7": ("drain-source", 1.96)}, {})
    assert verdicts["X7"].fails and "not listed" in verdicts["X7"].text


def test_a_run_without_excess_or_rows_passes(design, spec):
    verdicts = verdicts_of(design, spec, {"X7": ("drain-source", 1.95)}, {})
    assert [(key, verdict.text, verdict.fails) for key, verdict in verdicts.items()] == [
        ("enable_r3_0.6_tt_27", "passes", False)]


def test_a_listed_device_now_within_its_limit_fails_until_its_row_goes(design, spec):
    verdicts = verdicts_of(design, spec, {"X7": ("drain-source", 2.300), "X8": ("gate-drain", 1.94)},
                           {"X7": ("drain-source", 2.300), "X8": ("gate-drain", 2.100)})
    assert verdicts["X8"].fails
    assert "remove the row" in verdicts["X8"].text and "1.940 V" in verdicts["X8"].text


def test_a_junction_excess_is_not_covered_by_an_oxide_row(design, spec):
    run = next(run for run in stress.run_set(design, spec, ["enable"]))
    outcome = excess_outcome(run, {"X7": ("drain-body", 3.31)})
    verdicts = stress.listed_verdicts([outcome], listed_rows(run, {"X7": ("drain-source", 3.40)}), FakeNetlist, LIMITS)
    assert all(verdict.fails for verdict in verdicts)
    messages = [verdict.text for verdict in verdicts]
    assert any("junction limit and not listed" in text for text in messages)
    assert any("remove the row" in text for text in messages)


def test_a_row_naming_no_device_of_the_netlist_fails(design, spec):
    verdicts = verdicts_of(design, spec, {"X7": ("drain-source", 2.3)},
                           {"X7": ("drain-source", 2.3), "X4242": ("drain-source", 2.3)})
    assert verdicts["X4242"].fails and "no device" in verdicts["X4242"].text


def test_a_row_naming_no_run_fails_unless_the_run_was_left_out(design, spec):
    run = next(run for run in stress.run_set(design, spec, ["enable"]))
    outcome = excess_outcome(run, {"X7": ("drain-source", 2.3)})
    rows = {**listed_rows(run, {"X7": ("drain-source", 2.3)}),
            ("nosuchrun", "X7"): stress.Listed("nosuchrun", "X7", 2.3, "drain-source", 2)}
    verdicts = {verdict.subject: verdict for verdict in stress.listed_verdicts([outcome], rows, FakeNetlist, LIMITS)}
    assert not verdicts[f"stress:{run.name}:X7"].fails
    assert verdicts["stress:nosuchrun:X7"].fails
    assert "no run that was judged" in verdicts["stress:nosuchrun:X7"].text
    skipped = stress.listed_verdicts([outcome], rows, FakeNetlist, LIMITS, skipped={"nosuchrun"})
    assert not any(verdict.fails for verdict in skipped)


def test_a_listed_run_that_cannot_be_judged_fails(design, spec):
    run = next(run for run in stress.run_set(design, spec, ["enable"]))
    verdicts = stress.listed_verdicts([stress.Outcome(run, error="ngspice failed")],
                                      listed_rows(run, {"X7": ("drain-source", 2.3)}), FakeNetlist, LIMITS)
    assert [(verdict.subject, verdict.fails) for verdict in verdicts] == [(run.name, True)]


def test_a_row_naming_a_printed_run_fails(design, spec):
    run = next(run for run in stress.run_set(design, spec, ["enable"]) if not run.gating)
    outcome = excess_outcome(run, {"X7": ("drain-source", 2.3)})
    verdicts = stress.listed_verdicts([outcome], listed_rows(run, {"X7": ("drain-source", 2.3)}), FakeNetlist, LIMITS)
    assert [verdict.fails for verdict in verdicts] == [False, True]


@pytest.mark.parametrize("first, second, name", [(2.10, 2.05, "gate-source"), (2.05, 2.10, "drain-source")])
def test_the_excess_of_a_device_is_its_highest_pair(design, spec, first, second, name):
    run = next(run for run in stress.run_set(design, spec, ["enable"]))
    device = stress.Device("X7", "nfet_01v8", ("a", "g", "VSS", "VSS"), 1)
    found = [stress.Peak(device, "gate-source", "oxide", first, 1e-6),
             stress.Peak(device, "drain-source", "oxide", second, 2e-6)]
    outcome = stress.Outcome(run, 1.0, found, stress.judge(found + [stress.Peak(device, "drain-body", "junction",
                                                                                  1.0, 1e-6)], 1.95, 3.3))
    excess = stress.device_excesses(outcome, LIMITS)
    assert list(excess) == [("X7", "oxide")]
    assert excess[("X7", "oxide")].pair == name


def test_pending_rows_give_their_device_and_figure():
    listed = stress.listed_misses(STRESS / "pending_rows")
    assert sorted(listed) == [("enable_r3_0.6_tt_27", "X46"), ("enable_r3_0.6_tt_27", "X699"),
                              ("ratio_tt_27", "X34")]
    row = listed[("enable_r3_0.6_tt_27", "X699")]
    assert (row.volts, row.pair, row.rating, row.key) == (2.330, "drain-source", "oxide",
                                                          "stress:enable_r3_0.6_tt_27:X699")
    assert listed[("ratio_tt_27", "X34")].pair == "gate-body off"


@pytest.mark.parametrize("case, words", [
    ("pending_run_row", "does not read"),          # the form of one row per run
    ("pending_bad_pair", "does not read"),
    ("pending_no_figure", "does not read"),
    ("pending_twice", "listed twice"),
    ("pending_missing", "can't be read"),
])
def test_pending_rows_that_cant_be_read_fail(case, words):
    with pytest.raises(stress.StressError, match=words):
        stress.listed_misses(STRESS / case)


def test_a_stale_device_row_fails_against_a_run(design, spec):
    # the fixture lists X46, which this run holds within the limit
    run = next(run for run in stress.run_set(design, spec, ["enable"]))
    outcome = excess_outcome(run, {"X699": ("drain-source", 2.330), "X46": ("drain-source", 1.90)})

    class Netlist:
        devices = [stress.Device(name, "nfet_01v8", ("a", "g", "VSS", "VSS"), 1) for name in ("X0", "X46", "X699")]

    listed = {key: row for key, row in stress.listed_misses(STRESS / "pending_rows").items() if key[0] == run.name}
    verdicts = {verdict.subject: verdict for verdict in stress.listed_verdicts([outcome], listed, Netlist, LIMITS)}
    assert not verdicts["stress:enable_r3_0.6_tt_27:X699"].fails
    assert verdicts["stress:enable_r3_0.6_tt_27:X46"].fails
    assert "remove the row" in verdicts["stress:enable_r3_0.6_tt_27:X46"].text


def test_the_committed_pending_rows_read():
    # the redrawn logic strip left no stress row; any row that comes back must read
    listed = stress.listed_misses(ROOT / "signoff" / "pending")
    assert all(row.volts > LIMITS[row.rating] for row in listed.values())


@pytest.mark.parametrize("option, words", [(["--only", "light,nokind"], "no run kind nokind"),
                                           (["--light-corners", "nokit_27"], "light-load corners nokit_27")])
def test_cli_refuses_unknown_kinds_and_corners(tmp_path, capsys, option, words):
    status = main(["stress", str(ROOT / "designs" / "indoor_pump.json"), "--spec", str(ROOT / "specs" / "indoor_pump.yaml"),
                   "--extracted", str(STRESS / "ports.spice"), "--bench", str(STRESS / "ports.spice"),
                   "--pending", str(STRESS / "pending_rows"), "-o", str(tmp_path), "--work", str(tmp_path), *option])
    assert status == 1
    assert words in capsys.readouterr().err
