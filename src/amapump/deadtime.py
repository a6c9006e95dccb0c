"""Dead time and overlap between the phase A and phase B switches, from ngspice waveforms."""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import chargeflow
from .design import load_topology


class WaveformError(ValueError):
    """A waveform file that can't be used; the message names the file and the line."""


@dataclass(frozen=True)
class PairResult:
    s: str
    t: str
    least_ns: float | None       # negative for an overlap
    at_s: float | None
    overlap_ns: float
    exercised: bool


@dataclass(frozen=True)
class Verdict:
    passed: bool
    worst: PairResult | None
    unexercised: list


# WAVEFORM FILES

def read_waveforms(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise WaveformError(f"{path}: not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise WaveformError(f"{path}: can't be read: {error}") from None

    lines = text.splitlines()
    if not lines or not lines[0].split():
        raise WaveformError(f"{path} line 1: no header of vector names")
    names = lines[0].split()
    if names[0].lower() != "time":
        raise WaveformError(f"{path} line 1: the first vector is {names[0]!r}, not time "
                            "(wrdata needs wr_singlescale and wr_vecnames)")
    if len(set(names)) != len(names):
        raise WaveformError(f"{path} line 1: a vector name appears twice")

    rows = []
    numbers = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if not words:
            continue
        if len(words) != len(names):
            raise WaveformError(f"{path} line {number}: {len(words)} fields, not {len(names)}")
        row = []
        for word in words:
            try:
                value = float(word)
            except ValueError:
                raise WaveformError(f"{path} line {number}: {word!r} is not a number") from None
            if not math.isfinite(value):
                raise WaveformError(f"{path} line {number}: {word!r} is not a finite number")
            row.append(value)
        if rows and row[0] <= rows[-1][0]:
            raise WaveformError(f"{path} line {number}: time {words[0]} does not follow "
                                f"{rows[-1][0]:.9g}")
        rows.append(row)
        numbers.append(number)

    # ngspice ends every row with a newline, so a file without one was cut inside its last row
    if rows and not text.rstrip(" \t").endswith("\n"):
        raise WaveformError(f"{path} line {numbers[-1]}: the file ends inside this row")
    if len(rows) < 2:
        raise WaveformError(f"{path} line {len(lines)}: {len(rows)} rows of data, at least 2 are needed")
    return names, np.array(rows)


def trace(names, data, vector):
    lowered = [name.lower() for name in names]
    if vector.lower() not in lowered:
        raise WaveformError(f"the waveforms hold no vector {vector}")
    return data[:, lowered.index(vector.lower())]


# CONDUCTION

def _samples(times, *traces):
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or times.size < 2:
        raise ValueError("times must be a list of at least 2 points")
    if not np.all(np.isfinite(times)) or np.any(np.diff(times) <= 0):
        raise ValueError("times must be finite and strictly increasing")
    arrays = []
    for values in traces:
        values = np.broadcast_to(np.asarray(values, dtype=float), times.shape)
        if not np.all(np.isfinite(values)):
            raise ValueError("a voltage trace holds a non-finite value")
        arrays.append(values)
    return times, arrays


def conducting(times, gate, a, b, kind, vt):
    if not isinstance(vt, (int, float)) or isinstance(vt, bool) or not math.isfinite(vt):
        raise ValueError(f"vt must be a finite number, not {vt!r}")
    times, (gate, a, b) = _samples(times, gate, a, b)
    if str(kind).startswith("nfet"):
        drive = gate - np.minimum(a, b)
    elif str(kind).startswith("pfet"):
        drive = np.maximum(a, b) - gate
    else:
        raise ValueError(f"kind {kind!r} is neither an nfet nor a pfet")

    on = drive > vt
    intervals = []
    start = times[0] if on[0] else None
    for index in np.flatnonzero(on[1:] != on[:-1]):
        # crossing by linear interpolation of the overdrive between the two samples
        fraction = (vt - drive[index]) / (drive[index + 1] - drive[index])
        crossing = float(times[index] + fraction * (times[index + 1] - times[index]))
        if on[index + 1]:
            start = crossing
        else:
            intervals.append((float(start), crossing))
            start = None
    if start is not None:
        intervals.append((float(start), float(times[-1])))
    return intervals


# FORBIDDEN PAIRS

def forbidden_pairs(topology, ratios):
    if isinstance(topology, str):
        topology = load_topology(topology)
    ratios = list(ratios)
    if not ratios:
        raise ValueError("forbidden pairs need at least one ratio")

    table = chargeflow.conduction(topology)
    pairs = set()
    for ratio in ratios:
        if ratio not in topology["ratios"]:
            raise chargeflow.TopologyError(f"{topology.get('name', 'topology')} has no ratio {ratio!r}")
        only_a = [name for name, phases in table.items() if phases[ratio] == {"A"}]
        only_b = [name for name, phases in table.items() if phases[ratio] == {"B"}]
        pairs.update(tuple(sorted((first, second))) for first in only_a for second in only_b)
    return sorted(pairs)


# DEAD TIMES

def _edges(name, intervals):
    return [edge for start, end in intervals for edge in ((start, 1, name), (end, 0, name))]


def _longest_overlap(first, second):
    longest, at = 0.0, None
    for start, end in first:
        for other_start, other_end in second:
            length = min(end, other_end) - max(start, other_start)
            if length > longest:
                longest, at = length, max(start, other_start)
    return longest, at


def _pair(s, t, first, second):
    if not first or not second:
        return PairResult(s, t, None, None, 0.0, False)

    overlap, overlap_at = _longest_overlap(first, second)
    if overlap > 0:
        return PairResult(s, t, -overlap * 1e9, overlap_at, overlap * 1e9, True)

    # a hand-over is a turn-off of one switch followed directly by a turn-on of the other; the
    # edges an interval gets at the ends of the run are first or last, so they never count as one
    edges = sorted(_edges(s, first) + _edges(t, second))
    gaps = []
    for previous, following in zip(edges, edges[1:]):
        if previous[1] == 0 and following[1] == 1 and previous[2] != following[2]:
            gaps.append((following[0] - previous[0], previous[0]))
    if not gaps:
        return PairResult(s, t, None, None, 0.0, False)
    gap, at = min(gaps)
    return PairResult(s, t, gap * 1e9, at, 0.0, True)


def _intervals(name, intervals, times):
    intervals = sorted((float(start), float(end)) for start, end in intervals)
    for start, end in intervals:
        if not times[0] <= start < end <= times[-1]:
            raise ValueError(f"{name} conducts from {start:.9g} s to {end:.9g} s, "
                             f"which is not a span inside the run")
    return intervals


def dead_times(times, intervals_by_switch, pairs):
    times, _ = _samples(times)
    results = []
    for s, t in pairs:
        missing = [name for name in (s, t) if name not in intervals_by_switch]
        if missing:
            raise ValueError(f"no conduction intervals for {', '.join(missing)}")
        first = _intervals(s, intervals_by_switch[s], times)
        second = _intervals(t, intervals_by_switch[t], times)
        results.append(_pair(s, t, first, second))
    return results


# VERDICT

def check(results, min_ns):
    if isinstance(min_ns, bool) or not isinstance(min_ns, (int, float)) or not math.isfinite(min_ns) \
            or min_ns < 0:
        raise ValueError(f"the dead-time limit must be a number of ns at or above 0, not {min_ns!r}")
    exercised = [result for result in results if result.exercised]
    unexercised = sorted((result.s, result.t) for result in results if not result.exercised)
    if not exercised:
        return Verdict(False, None, unexercised)
    worst = min(exercised, key=lambda result: (result.least_ns, result.s, result.t))
    return Verdict(worst.least_ns >= min_ns, worst, unexercised)


def report_lines(results, verdict, min_ns):
    lines = ["| Pair | Least dead time (ns) | At (us) | Overlap (ns) |",
             "|------|---------------------:|--------:|-------------:|"]
    for result in sorted(results, key=lambda result: (result.s, result.t)):
        pair = f"{result.s} / {result.t}"
        if result.exercised:
            lines.append(f"| {pair} | {result.least_ns:.3f} | {result.at_s * 1e6:.4f} | "
                         f"{result.overlap_ns:.3f} |")
        else:
            lines.append(f"| {pair} | not exercised | | |")

    lines.append("")
    if verdict.worst is None:
        lines.append(f"FAIL: no pair was exercised, so the limit of {min_ns:g} ns was not checked.")
    else:
        worst = verdict.worst
        word = "PASS" if verdict.passed else "FAIL"
        lines.append(f"{word}: the least dead time is {worst.least_ns:.3f} ns ({worst.s} / {worst.t}), "
                     f"limit {min_ns:g} ns.")
    count = len(verdict.unexercised)
    if count:
        lines.append(f"{count} {'pair was' if count == 1 else 'pairs were'} not exercised.")
    return lines
