"""amapump bench and amapump mc: the configured benches through signoff sim, with progress and a table."""

import math
import re
import shutil
import subprocess
import time
from pathlib import Path

from .corners import locked_corners, read_limits
from .design import DesignError, check_kit

FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
POLL_S = 2.0
FINISHED = re.compile(r"^No\. of Data Rows|^\s*\w+\s*=\s*\S+\s*$", re.M)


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


def simulate(config, benches, out, corner=None, samples=None, seed=None, at=None, progress=print, total=None):
    """Run signoff sim and report each finished run as it appears; returns signoff's output."""
    if shutil.which("signoff") is None:
        raise BenchRunError("signoff is not on PATH")
    command = ["signoff", "sim", str(config), *benches, "--out", str(out)]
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
    if process.returncode:
        last = text.strip().splitlines()[-1] if text.strip() else "no output"
        raise BenchRunError(f"signoff sim failed (exit {process.returncode}): {last}")
    return text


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
