"""amapump settle: the load bench started above and below the predicted steady state, against the predicted start."""

import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import benchrun
from .benchrun import BenchRunError

STARTS = (("below", -1), ("predicted", 0), ("above", 1))    # name and sign of the offset


@dataclass(frozen=True)
class Start:
    name: str
    offset: float          # V, added to the predicted VOUT
    vout: float = None     # V, the bench's figure
    problem: str = ""      # why there is no figure


def row_conditions(limits_path, row_name):
    """The conditions of a load.vout row of the limits file, each one number."""
    row = benchrun.limits_row(limits_path, row_name)
    if row.get("figure") != "load.vout":
        raise BenchRunError(f"row {row_name} judges {row.get('figure')}, not load.vout")
    conditions = row.get("at", {})
    for name, value in conditions.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise BenchRunError(f"row {row_name} gives {name} as {value!r}, not one number")
    if not conditions:
        raise BenchRunError(f"row {row_name} has no conditions")
    return {name: float(value) for name, value in conditions.items()}


def read_start(name, offset, out):
    """The start's one run under out and its vout, or the reason there is none."""
    logs = benchrun.run_logs(out, "load")
    if len(logs) != 1:
        return Start(name, offset, problem=f"{out}/spec/load holds {len(logs)} runs, not one")
    try:
        return Start(name, offset, benchrun.printed(logs[0][1], "vout"))
    except BenchRunError as error:
        return Start(name, offset, problem=str(error))


def run_starts(config, corner, conditions, offset, work, jobs=3, progress=print, base=0.0):
    """Run the three starts through signoff sim, each in its own folder under work, one ngspice thread each.

    base moves every start from the bench parameter file's steady state, which is
    the typical corner's, to the corner's own predicted one.
    """
    def one(start):
        name, sign = start
        out = Path(work) / name
        at = conditions | {"start_offset": base + sign * offset}
        try:
            benchrun.simulate(config, ["load"], out, corner=corner, at=at, cores=1, misses_ok=True,
                              progress=lambda line: progress(f"{name}: {line}"))
        except BenchRunError as error:
            return Start(name, sign * offset, problem=str(error))
        return read_start(name, sign * offset, out)

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        return list(pool.map(one, STARTS))


def judge(starts, tolerance):
    """[(start, difference from the predicted start or None, passed)] and whether all passed."""
    by_name = {start.name: start for start in starts}
    if sorted(by_name) != sorted(name for name, _ in STARTS):
        raise BenchRunError(f"the starts are {', '.join(sorted(by_name))}, not {', '.join(name for name, _ in STARTS)}")
    reference = by_name["predicted"].vout
    verdicts = []
    for name, _ in STARTS:
        start = by_name[name]
        if name == "predicted":
            verdicts.append((start, None, start.vout is not None and math.isfinite(start.vout)))
        elif start.vout is None or reference is None or not math.isfinite(start.vout):
            verdicts.append((start, None, False))
        else:
            difference = start.vout - reference
            verdicts.append((start, difference, abs(difference) <= tolerance))
    return verdicts, all(passed for *_, passed in verdicts)


def report(verdicts, passed, corner, row, conditions, offset, tolerance, generator):
    """The result as markdown."""
    where = ", ".join(f"{name} {value:g}" for name, value in conditions.items())
    lines = ["# Settling of the load bench", "",
             f"The load bench at {corner} under the conditions of row {row} ({where}) was started from the "
             f"predicted steady state and {1e3 * offset:g} mV above and below it. The output of each start must lie "
             f"within {1e3 * tolerance:g} mV of that from the predicted start.", "",
             "| Start | Offset (mV) | vout (V) | Difference (mV) | Verdict |",
             "|---|---:|---:|---:|---|"]
    for start, difference, ok in verdicts:
        figure = f"{start.vout:.6f}" if start.vout is not None else "none"
        shift = f"{1e3 * difference:+.3f}" if difference is not None else ""
        verdict = "pass" if ok else "FAIL"
        if start.problem:
            verdict += " (" + start.problem.replace("|", "\\|") + ")"
        elif start.name != "predicted" and difference is None:
            verdict += " (no figure from the predicted start)"
        moved = f"{1e3 * start.offset:+g}" if start.offset else "0"
        lines.append(f"| {start.name} | {moved} | {figure} | {shift} | {verdict} |")
    lines += ["", f"Result: {'PASS' if passed else 'FAIL'}", "", f"Generated by `{generator}`."]
    return "\n".join(lines) + "\n"
