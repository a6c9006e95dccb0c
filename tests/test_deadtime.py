import numpy as np
import pytest

from amapump.deadtime import (PairResult, WaveformError, check, conducting, dead_times, forbidden_pairs,
                              read_waveforms, report_lines, trace)

from conftest import CASES

NS = 1e-9
HIGH = 1.8
VT = 0.9          # half the swing, so the crossing sits in the middle of each ramp
RAMP = 1 * NS
STOP = 100 * NS


def gate(times, rises, falls, start_high=False):
    """Gate voltage with a 1 ns ramp centred on every listed crossing."""
    corners = [(0.0, HIGH if start_high else 0.0)]
    edges = sorted([(t, HIGH) for t in rises] + [(t, 0.0) for t in falls])
    level = corners[0][1]
    for time, target in edges:
        corners += [(time - RAMP / 2, level), (time + RAMP / 2, target)]
        level = target
    corners.append((STOP, level))
    return np.interp(times, *zip(*corners))


def grid(*crossings):
    # every ramp corner is a sample, so the interpolated crossing is exact; whole picoseconds keep
    # near-equal points from printing as equal times in the file
    points = np.linspace(0, STOP, 201)
    corners = [t + side * RAMP / 2 for t in crossings for side in (-1, 1)]
    return np.unique(np.rint(np.concatenate([points, corners]) / 1e-12)) * 1e-12


def write_waves(path, times, traces):
    names = ["time", *traces]
    lines = [" " + " ".join(f"{name:<16}" for name in names)]
    for index, time in enumerate(times):
        values = [time, *(traces[name][index] for name in traces)]
        lines.append(" " + " ".join(f"{value: .8e}" for value in values) + " ")
    path.write_text("\n".join(lines) + "\n")
    return path


def intervals_from_file(path, gates):
    names, data = read_waveforms(path)
    times = trace(names, data, "time")
    vss = trace(names, data, "v(vss)")
    return times, {switch: conducting(times, trace(names, data, net), vss, vss, "nfet_01v8_lvt", VT)
                   for switch, net in gates.items()}


# HAND-OVER AGAINST THE LIMIT

def hand_over(tmp_path, b_rise_ns):
    a_fall, b_rise, b_fall, a_rise = 20 * NS, b_rise_ns * NS, 60 * NS, 64 * NS
    times = grid(a_fall, b_rise, b_fall, a_rise)
    path = write_waves(tmp_path / "strip.txt", times, {
        "v(ga)": gate(times, [a_rise], [a_fall], start_high=True),
        "v(gb)": gate(times, [b_rise], [b_fall]),
        "v(vss)": np.zeros_like(times),
    })
    times, intervals = intervals_from_file(path, {"S_a": "v(ga)", "S_b": "v(gb)"})
    return dead_times(times, intervals, [("S_a", "S_b")])


@pytest.mark.parametrize("gap_ns, passed", [(2.05, True), (1.95, False)])
def test_dead_time_against_limit(tmp_path, gap_ns, passed):
    results = hand_over(tmp_path, 20 + gap_ns)
    (result,) = results
    assert result.exercised
    assert result.least_ns == pytest.approx(gap_ns, abs=1e-6)
    assert result.at_s == pytest.approx(20 * NS, abs=1e-15)
    assert result.overlap_ns == 0
    assert check(results, 2.0).passed is passed


def test_overlap_fails_and_is_reported(tmp_path):
    results = hand_over(tmp_path, 19)
    (result,) = results
    assert result.exercised
    assert result.overlap_ns == pytest.approx(1.0, abs=1e-6)
    assert result.least_ns == pytest.approx(-1.0, abs=1e-6)
    assert result.at_s == pytest.approx(19 * NS, abs=1e-15)
    verdict = check(results, 0.0)
    assert not verdict.passed and verdict.worst == result


# WORST PAIR

def three_switches():
    times = np.linspace(0, STOP, 1001)
    intervals = {"S_p": [(0.0, 20 * NS), (50 * NS, STOP)],
                 "S_q": [(23 * NS, 40 * NS)],             # 3 ns after S_p, 10 ns before it
                 "S_r": [(22.5 * NS, 47.5 * NS)]}         # 2.5 ns either side
    return times, intervals


@pytest.mark.parametrize("reverse_pairs", [False, True])
@pytest.mark.parametrize("reverse_switches", [False, True])
def test_worst_pair_does_not_depend_on_order(reverse_pairs, reverse_switches):
    times, intervals = three_switches()
    pairs = [("S_p", "S_q"), ("S_p", "S_r")]
    if reverse_pairs:
        pairs = [(t, s) for s, t in reversed(pairs)]
    if reverse_switches:
        intervals = dict(reversed(list(intervals.items())))
    verdict = check(dead_times(times, intervals, pairs), 2.0)
    assert verdict.passed
    assert {verdict.worst.s, verdict.worst.t} == {"S_p", "S_r"}
    assert verdict.worst.least_ns == pytest.approx(2.5)


def test_equal_dead_times_are_broken_by_name():
    times = np.linspace(0, STOP, 11)
    intervals = {"S_p": [(0.0, 20 * NS)], "S_q": [(22 * NS, 40 * NS)], "S_r": [(22 * NS, 40 * NS)]}
    forward = check(dead_times(times, intervals, [("S_p", "S_q"), ("S_p", "S_r")]), 1.0)
    backward = check(dead_times(times, intervals, [("S_p", "S_r"), ("S_p", "S_q")]), 1.0)
    assert forward.worst == backward.worst
    assert (forward.worst.s, forward.worst.t) == ("S_p", "S_q")


def test_own_off_time_is_not_a_hand_over():
    times = np.linspace(0, STOP, 11)
    intervals = {"S_p": [(10 * NS, 20 * NS), (21 * NS, 30 * NS)], "S_q": [(40 * NS, 50 * NS)]}
    (result,) = dead_times(times, intervals, [("S_p", "S_q")])
    assert result.least_ns == pytest.approx(10.0)
    assert result.at_s == pytest.approx(30 * NS)


# DEVICE SENSE

def test_pfet_conducts_with_gate_low():
    times = grid(30 * NS, 70 * NS)
    rail = np.full_like(times, HIGH)
    low_pulse = HIGH - gate(times, [30 * NS], [70 * NS])
    pfet = conducting(times, low_pulse, rail, rail, "pfet_01v8_lvt", VT)
    assert pfet == [pytest.approx((30 * NS, 70 * NS), abs=1e-15)]
    assert conducting(times, low_pulse, rail, rail, "nfet_01v8_lvt", VT) == []


def test_nfet_conducts_with_gate_high():
    times = grid(30 * NS, 70 * NS)
    ground = np.zeros_like(times)
    high_pulse = gate(times, [30 * NS], [70 * NS])
    nfet = conducting(times, high_pulse, ground, ground, "nfet_01v8_lvt", VT)
    assert nfet == [pytest.approx((30 * NS, 70 * NS), abs=1e-15)]
    assert conducting(times, high_pulse, ground, ground, "pfet_01v8_lvt", VT) == []


def test_unknown_kind_is_refused():
    with pytest.raises(ValueError, match="neither"):
        conducting([0, NS], [0, 1], 0, 0, "res_generic", VT)


# INTERPOLATION

def test_crossings_on_linear_ramps():
    times = [0.0, 10 * NS, 20 * NS]

    # nfet, gate 0 to 1.8 V over 10 ns, ends at 0 V and 1 V, vt 0.45 V: the lower end counts,
    # so 0.45 / 1.8 * 10 ns = 2.5 ns
    rising = conducting(times, [0.0, 1.8, 1.8], 0.0, 1.0, "nfet", 0.45)
    assert rising == [pytest.approx((2.5 * NS, 20 * NS), rel=1e-12)]

    # pfet, ends at 1.2 V and 1.8 V, gate 1.8 V to 0 V then back: 1.8 - g > 0.6 while g < 1.2 V,
    # so from 10 / 3 ns to 10 + 20 / 3 ns
    dip = conducting(times, [1.8, 0.0, 1.8], 1.2, 1.8, "pfet", 0.6)
    assert dip == [pytest.approx((10 / 3 * NS, (10 + 20 / 3) * NS), rel=1e-12)]

    # nfet, gate held at 1.8 V while both ends rise 0 to 1.8 V: on while the end is below 1.3 V,
    # 1.3 / 1.8 * 10 ns = 7.2222 ns
    ends = [0.0, 1.8, 1.8]
    assert conducting(times, 1.8, ends, ends, "nfet", 0.5) == [pytest.approx((0.0, 13 / 1.8 * NS), rel=1e-12)]


# FORBIDDEN PAIRS

# phase A only at ratio 3: S_bot1, S_bot2, S_top1, S_top2; phase B only: S_in, S_ser1, S_out2
RATIO_3 = [
    ("S_bot1", "S_in"), ("S_bot1", "S_out2"), ("S_bot1", "S_ser1"),
    ("S_bot2", "S_in"), ("S_bot2", "S_out2"), ("S_bot2", "S_ser1"),
    ("S_in", "S_top1"), ("S_out2", "S_top1"), ("S_ser1", "S_top1"),
    ("S_in", "S_top2"), ("S_out2", "S_top2"), ("S_ser1", "S_top2"),
]


def test_forbidden_pairs_at_ratio_3():
    assert forbidden_pairs("series_parallel", [3]) == sorted(RATIO_3)


def test_forbidden_pairs_union_of_ratios():
    union = forbidden_pairs("series_parallel", [3, 4])
    assert union == forbidden_pairs("series_parallel", [4, 3])
    assert set(RATIO_3) <= set(union)
    assert ("S_bot1", "S_out2") in union                # ratio 3 only, S_out2 is open at 4
    assert ("S_bot3", "S_ser2") in union                # ratio 4 only
    assert len(union) == 6 * 4 + 4                      # ratio 4 pairs, and S_out2 against the four A


# GARBLED WAVEFORMS

@pytest.mark.parametrize("name, line", [
    ("deadtime_header_only.txt", "line 1"),
    ("deadtime_not_time.txt", "line 1"),
    ("deadtime_one_row.txt", "line 2"),
    ("deadtime_not_number.txt", "line 4"),
    ("deadtime_nan.txt", "line 4"),
    ("deadtime_truncated.txt", "line 5"),
    ("deadtime_cut_number.txt", "line 5"),
    ("deadtime_time_backwards.txt", "line 4"),
])
def test_garbled_waveforms_are_refused(name, line):
    with pytest.raises(WaveformError, match=f"{name} {line}:"):
        read_waveforms(CASES / name)


def test_missing_and_empty_files_are_refused(tmp_path):
    with pytest.raises(WaveformError, match="absent.txt"):
        read_waveforms(tmp_path / "absent.txt")
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(WaveformError, match="empty.txt line 1"):
        read_waveforms(empty)


def test_missing_vector_is_refused(tmp_path):
    times = np.linspace(0, STOP, 5)
    path = write_waves(tmp_path / "strip.txt", times, {"v(ga)": np.zeros_like(times)})
    names, data = read_waveforms(path)
    assert names == ["time", "v(ga)"]
    with pytest.raises(WaveformError, match="v\\(gb\\)"):
        trace(names, data, "v(gb)")


# UNEXERCISED PAIRS

def test_switch_that_never_conducts_is_unexercised():
    times, intervals = three_switches()
    intervals["S_idle"] = []
    results = dead_times(times, intervals, [("S_p", "S_q"), ("S_idle", "S_p")])
    idle = results[1]
    assert not idle.exercised and idle.least_ns is None and idle.at_s is None
    verdict = check(results, 2.0)
    assert verdict.passed and verdict.unexercised == [("S_idle", "S_p")]
    assert "| S_idle / S_p | not exercised | | |" in report_lines(results, verdict, 2.0)


def test_nothing_exercised_fails():
    idle = PairResult("S_p", "S_q", None, None, 0.0, False)
    verdict = check([idle], 2.0)
    assert not verdict.passed and verdict.worst is None
    assert report_lines([idle], verdict, 2.0)[-2].startswith("FAIL")
    assert not check([], 2.0).passed


def test_switch_without_intervals_is_an_error():
    times, intervals = three_switches()
    with pytest.raises(ValueError, match="S_missing"):
        dead_times(times, intervals, [("S_p", "S_missing")])
    intervals["S_q"] = [(90 * NS, 120 * NS)]
    with pytest.raises(ValueError, match="S_q"):
        dead_times(times, intervals, [("S_p", "S_q")])


# REPORT

def test_report_table_and_verdict(tmp_path):
    results = hand_over(tmp_path, 22.05)
    lines = report_lines(results, check(results, 2.0), 2.0)
    assert lines[0].startswith("| Pair |")
    assert lines[2] == "| S_a / S_b | 2.050 | 0.0200 | 0.000 |"
    assert lines[-1].startswith("PASS")
