"""amapump bench and amapump mc: the configured benches through signoff sim, with progress and a table."""

import math
import re
import shutil
import statistics
import subprocess
import time
from pathlib import Path

from .corners import locked_corners, read_limits
from .design import DesignError, check_kit

FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
POLL_S = 2.0
FINISHED = re.compile(r"^No\. of Data Rows|^\s*\w+\s*=\s*\S+\s*$", re.M)
ROW_LINE = re.compile(r"^row \S+, ")
ROW_MEASURED = re.compile(r"^row \S+, (met|missed)( on the schematic)?: ")
ROW_UNVALUED = re.compile(r"^row \S+, not measured: \d+ of \d+ runs gave no value: ")


class BenchRunError(DesignError):
    """A bench run that can't be made; the message says why."""


def corner_name(limits, corner, temp=None):
    """The locked corner that a process and temperature name, or a locked corner's own name."""
    corners = locked_corners(limits)
    names = [c.name for c in corners]
    if temp is None:
        if corner in names:
            return corner
        matches = [c.name for c in corners if c.process == corner]
        if len(matches) == 1:
            return matches[0]
        raise BenchRunError(f"corner {corner!r} names no single locked corner; give --temp or one of "
                            f"{', '.join(names)}")
    matches = [c.name for c in corners if c.process == corner and math.isclose(c.temp, float(temp))]
    if not matches:
        raise BenchRunError(f"no locked corner has process {corner!r} at {temp:g} C; the locked corners are "
                            f"{', '.join(names)}")
    return matches[0]


def check_build(root, design):
    """Every file that signoff sim reads for the pump's benches, or an error naming the first missing one."""
    check_kit(design.kit)
    wanted = [Path(root) / "build" / "gds" / f"{design.name}.gds",
              Path(root) / "build" / "spice" / f"{design.name}.spice",
              Path(root) / "build" / "spice" / f"{design.name}_bench.spice"]
    for path in wanted:
        if not path.is_file():
            raise BenchRunError(f"{path} is missing; run make layout netlist first")


def finished_runs(folder):
    """Run folders under folder whose ngspice log has ended."""
    done = []
    for log in sorted(Path(folder).glob("spec/*/*/run.log")):
        try:
            text = log.read_text(errors="replace")
        except OSError:
            continue
        if FINISHED.search(text):
            done.append(log.parent)
    return done


def simulate(config, benches, out, corner=None, samples=None, seed=None, at=None, progress=print, total=None,
             cores=None, misses_ok=False, unvalued_ok=False):
    """Run signoff sim and report each finished run as it appears; returns signoff's output.

    With misses_ok, a run that ended with every row measured and some missed
    is returned as well, so that its figures can still be read. With
    unvalued_ok as well, so is one whose only unmeasured rows are those where
    some runs gave no value; the caller must then count those runs itself.
    """
    if shutil.which("signoff") is None:
        raise BenchRunError("signoff is not on PATH")
    command = ["signoff", "sim", str(config), *benches, "--out", str(out)]
    if cores:
        command += ["-j", str(cores)]
    if corner:
        command += ["--corner", corner]
    if samples is not None:
        command += ["--samples", str(samples)]
    if seed is not None:
        command += ["--seed", str(seed)]
    for name, value in (at or {}).items():
        command += ["--at", f"{name}={value:g}"]
    progress(" ".join(command))

    # signoff empties its output folder first, so a finished run seen here is this call's;
    # its own output goes to a file beside that folder, so a full pipe can't stall it
    log = Path(f"{out}.log")
    log.parent.mkdir(parents=True, exist_ok=True)
    with log.open("w") as sink:
        process = subprocess.Popen(command, stdout=sink, stderr=subprocess.STDOUT, text=True)
        seen = 0
        while process.poll() is None:
            time.sleep(POLL_S)
            done = len(finished_runs(out))
            if done > seen:
                seen = done
                progress(f"{seen} of {total} runs done" if total else f"{seen} runs done")
    text = log.read_text(errors="replace")
    if process.returncode and not (misses_ok and process.returncode == 1 and only_misses(text, unvalued_ok)):
        last = text.strip().splitlines()[-1] if text.strip() else "no output"
        unmeasured = [line for line in text.splitlines() if ROW_LINE.match(line) and not ROW_MEASURED.match(line)]
        raise BenchRunError(f"signoff sim failed (exit {process.returncode}): {(unmeasured or [last])[0]}")
    return text


def only_misses(text, unvalued_ok=False):
    """Whether signoff sim ended after measuring every row, so that its exit status is only a missed row.

    With unvalued_ok, a row that some runs gave no value for counts as measured.
    """
    lines = text.splitlines()
    rows = [line for line in lines if ROW_LINE.match(line)]
    ended = any(line.startswith("Not a sign-off.") for line in lines)
    return ended and bool(rows) and all(ROW_MEASURED.match(line) or (unvalued_ok and ROW_UNVALUED.match(line))
                                        for line in rows)


def missed_rows(text):
    """The lines of signoff sim's output that report a missed row."""
    matches = (ROW_MEASURED.match(line) for line in text.splitlines())
    return [match.string for match in matches if match and match.group(1) == "missed"]


def figures(out):
    """[(run name, {figure: value})] of every run under out, in name order."""
    runs = []
    for log in sorted(Path(out).glob("spec/*/*/run.log")):
        found = {}
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE_LINE.match(line)
            if not match:
                continue
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BenchRunError(f"{log}: {match.group(1)} is printed as {match.group(2)!r}") from None
        runs.append((f"{log.parent.parent.name} {log.parent.name}", found))
    if not runs:
        raise BenchRunError(f"signoff sim left no run under {out}/spec")
    return runs


def table(runs, names):
    """A markdown table with a row per run and a column per figure; a figure a run did not print shows as -."""
    lines = ["| Run | " + " | ".join(names) + " |", "|---|" + "---:|" * len(names)]
    for run, found in runs:
        cells = [f"{found[name]:.5g}" if name in found else "-" for name in names]
        lines.append(f"| {run} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


# ONE FIGURE OF A RUN

def run_logs(out, bench):
    """[(run folder's name, its ngspice log)] of one bench under out, in name order."""
    return [(log.parent.name, log) for log in sorted(Path(out).glob(f"spec/{bench}/*/run.log"))]


def printed(log, name, missing_ok=False):
    """The value that a run's log prints once under name; a missing, repeated or unreadable one is an error.

    With missing_ok, a figure that the run did not print at all gives None.
    """
    try:
        text = Path(log).read_text(errors="replace")
    except OSError as error:
        raise BenchRunError(f"{log} can't be read: {error.strerror}") from None
    words = [match.group(2) for match in map(FIGURE_LINE.match, text.splitlines()) if match and match.group(1) == name]
    if not words and missing_ok:
        return None
    if not words:
        raise BenchRunError(f"{log}: the run printed no {name}")
    if len(words) > 1:
        raise BenchRunError(f"{log}: {name} is printed {len(words)} times")
    try:
        value = float(words[0])
    except ValueError:
        raise BenchRunError(f"{log}: {name} is printed as {words[0]!r}") from None
    if not math.isfinite(value):
        raise BenchRunError(f"{log}: {name} is printed as {words[0]!r}")
    return value


# MISMATCH SUMMARY

def reach_row(limits_path, bench="mc"):
    """(row name, reach voltage) of the one row of the limits file that judges BENCH.reach."""
    rows = [row for row in read_limits(limits_path).get("spec", []) if row.get("figure") == f"{bench}.reach"]
    if len(rows) != 1:
        raise BenchRunError(f"{limits_path} has {len(rows)} rows with figure {bench}.reach, not one")
    vreach = rows[0].get("at", {}).get("vreach")
    if isinstance(vreach, bool) or not isinstance(vreach, (int, float)):
        raise BenchRunError(f"{limits_path}: row {rows[0].get('name')} gives vreach as {vreach!r}, not one number")
    return rows[0].get("name", f"{bench}.reach"), float(vreach)


def limits_row(limits_path, row_name):
    """The [[spec]] table of the limits file that names a row; a missing one is an error."""
    rows = [row for row in read_limits(limits_path).get("spec", []) if row.get("name") == row_name]
    if not rows:
        raise BenchRunError(f"{limits_path} has no row {row_name}")
    return rows[0]


def sample_corner(limits_path, row_name):
    """The corner that signoff draws a row's samples at: the row's own corners, or else the typical one."""
    row = limits_row(limits_path, row_name)
    if row.get("corners"):
        return ",".join(row["corners"])
    typical = [corner.name for corner in locked_corners(limits_path) if corner.process == "tt"]
    if not typical:
        raise BenchRunError(f"{limits_path} has no typical corner")
    return typical[0]


def sample_figures(out, expected):
    """[(run, vout, reach)] of the mc bench's runs under out, one for each of the expected samples.

    A sample that printed neither figure, as the bench does for one still moving over its
    window or above the stack's ideal output, gives None for both; a sample that printed
    one of the two, or either of them garbled, is an error.
    """
    logs = run_logs(out, "mc")
    if len(logs) != expected:
        raise BenchRunError(f"{out}/spec/mc holds {len(logs)} runs, not the {expected} samples asked for")
    samples = []
    for run, log in logs:
        vout, reach = printed(log, "vout", missing_ok=True), printed(log, "reach", missing_ok=True)
        if (vout is None) != (reach is None):
            raise BenchRunError(f"{log}: the run printed {'reach' if vout is None else 'vout'} alone")
        if reach is not None and reach not in (0.0, 1.0):
            raise BenchRunError(f"{run}: reach is printed as {reach:g}, not 0 or 1")
        samples.append((run, vout, reach))
    return samples


def mc_summary(samples, vreach):
    """Least sample, mean, sigma, the count reaching vreach and the least sample's margin over it.

    The figures are those of the samples that printed one; a sample without one is
    named in `unprinted` and counts as not reaching vreach.
    """
    figured = [sample for sample in samples if sample[1] is not None]
    if len(figured) < 2:
        raise BenchRunError(f"{len(figured)} samples with a figure: a summary needs 2 or more")

    # the bench and the limits file must agree on the reach voltage
    for run, vout, reach in figured:
        if (vout >= vreach) != (reach == 1.0):
            raise BenchRunError(f"{run}: reach {reach:g} at vout {vout:.6g} V disagrees with vreach {vreach:g} V "
                                f"of the limits file")

    least_run, least, _ = min(figured, key=lambda sample: sample[1])
    outputs = [vout for _, vout, _ in figured]
    return {"count": len(samples), "figured": len(figured), "least_run": least_run, "least": least,
            "mean": statistics.fmean(outputs), "sigma": statistics.stdev(outputs),
            "reaching": sum(reach == 1.0 for *_, reach in figured), "vreach": vreach, "margin": least - vreach,
            "unprinted": [run for run, vout, _ in samples if vout is None]}


def mc_report(summary, row, corner, vin, seed):
    """The summary as markdown."""
    draw = f"seed {seed}" if seed is not None else "signoff's own seeds"
    lines = [
        "# Mismatch samples",
        "",
        f"{summary['count']} samples of the mc bench at {corner}, VIN {vin:g} V, {draw}, judged against "
        f"vreach {summary['vreach']:g} V of row {row}.",
        "",
        "| Figure | Value |",
        "|---|---|",
        f"| Samples with a figure | {summary['figured']} of {summary['count']} |",
        f"| Least sample | {summary['least']:.5f} V |",
        f"| Least sample's run | {summary['least_run']} |",
        f"| Mean | {summary['mean']:.5f} V |",
        f"| Sigma | {1e3 * summary['sigma']:.3f} mV |",
        f"| Samples reaching {summary['vreach']:g} V | {summary['reaching']} of {summary['count']} |",
        f"| Least sample's margin over {summary['vreach']:g} V | {1e3 * summary['margin']:+.2f} mV |",
    ]
    if summary["unprinted"]:
        lines += ["", "The least, mean and sigma are of the samples with a figure. These printed none and count as "
                  "not reaching: " + ", ".join(summary["unprinted"]) + "."]
    return "\n".join(lines) + "\n"
