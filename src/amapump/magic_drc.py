"""Magic's full DRC rules on one cell, flattened: the project's own check that stands in
for signoff's drc while Magic crashes at random there (`indoor_pump:drc:run` in
signoff/pending, README.md).

The cell is flattened with KLayout, as signoff does before Magic reads it, and Magic
counts the errors of drc(full). A run that Magic ends by a signal is run again, up to
a fixed number of runs; a run that ends without its count, any other exit and every
run crashing all fail. Only a completed run with no error passes.
"""

import os
import re
import shutil
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

ATTEMPTS = 4
TIMEOUT_S = 600
FLAT = "own_drc_flat"
COUNT = re.compile(r"^OWN_DRC_COUNT (\d+)$", re.M)
WHY = re.compile(r"^OWN_DRC_WHY (\d+) (.+)$", re.M)


class DrcError(Exception):
    pass


@dataclass
class Result:
    errors: int                # Magic's count of errors of drc(full)
    rules: list                # (count of boxes, rule text), as Magic lists them
    runs: int                  # runs made, the crashed ones included
    crashes: list              # exit codes of the runs that Magic ended by a signal

    @property
    def passed(self):
        return self.errors == 0


def script(gds, cell):
    """The Tcl that Magic runs on the flattened cell."""
    return "\n".join([
        "crashbackups stop",
        "drc off",
        f'gds read "{gds}"',
        f'if {{[cellname list exists "{cell}"] eq 0}} {{ puts "OWN_DRC_MISSING"; quit -noprompt }}',
        f'load "{cell}"',
        "select top cell",
        "drc euclidean on",
        "drc style drc(full)",
        # a marker lies beside its shape, so those of the outermost shapes lie outside the cell
        "box grow center 10um",
        "drc check",
        "drc catchup",
        'puts "OWN_DRC_COUNT [drc list count total]"',
        'foreach {why boxes} [drc listall why] { puts "OWN_DRC_WHY [llength $boxes] $why" }',
        "quit -noprompt",
        ""])


def flatten(gds, cell, out):
    """Write cell of gds, flattened, as FLAT into out."""
    if not Path(gds).is_file():
        raise DrcError(f"{gds} is missing")
    layout = kdb.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise DrcError(f"{gds} can't be read: {error}") from None
    if not layout.has_cell(cell):
        raise DrcError(f"{gds} holds no cell {cell}")
    top = layout.cell(cell)
    top.flatten(True)
    top.name = FLAT
    layout.write(str(out))
    return out


def parse(text):
    """(errors, rules) from one completed Magic run; anything else raises DrcError."""
    if "OWN_DRC_MISSING" in text:
        raise DrcError("Magic did not find the flattened cell")
    counts = COUNT.findall(text)
    if len(counts) != 1:
        raise DrcError(f"Magic printed {len(counts)} error counts, not one")
    rules = [(int(boxes), why.strip()) for boxes, why in WHY.findall(text)]
    errors = int(counts[0])
    if bool(errors) != bool(rules):
        raise DrcError(f"Magic counted {errors} errors but listed {len(rules)} rules")
    return errors, rules


def check(gds, cell, work, attempts=ATTEMPTS, magic="magic"):
    """Magic's full rules on cell of gds, run again after each crash, up to attempts runs."""
    if shutil.which(magic) is None:
        raise DrcError(f"{magic} is not on PATH")
    rcfile = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"
    if not rcfile.is_file():
        raise DrcError(f"{rcfile} is missing")
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    flat = flatten(gds, cell, work / f"{FLAT}.gds")
    tcl = work / "own_drc.tcl"
    tcl.write_text(script(flat.resolve(), FLAT))
    crashes = []
    for run in range(1, attempts + 1):
        try:
            done = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(rcfile), str(tcl.resolve())],
                                  cwd=work, capture_output=True, text=True, timeout=TIMEOUT_S)
        except subprocess.TimeoutExpired:
            raise DrcError(f"Magic ran past {TIMEOUT_S} s") from None
        (work / f"run{run}.log").write_text(done.stdout + done.stderr)
        if done.returncode < 0 or done.returncode > 128:
            crashes.append(done.returncode)
            continue
        if done.returncode != 0:
            raise DrcError(f"Magic exited with {done.returncode} (run{run}.log)")
        errors, rules = parse(done.stdout)
        return Result(errors, rules, run, crashes)
    raise DrcError(f"Magic crashed in all {attempts} runs (exit codes {crashes})")


def main(gds, cell, work, attempts=ATTEMPTS):
    """Print the verdict; 0 on a completed run with no error."""
    with tempfile.TemporaryDirectory() as scratch:
        try:
            result = check(gds, cell, work or scratch, attempts)
        except DrcError as error:
            print(f"own drc of {cell}: FAIL, {error}")
            return 1
    for boxes, why in result.rules:
        print(f"  {boxes} x {why}")
    crashed = f", after {len(result.crashes)} crashed runs of Magic" if result.crashes else ""
    print(f"own drc of {cell}: {'PASS' if result.passed else 'FAIL'}, {result.errors} errors of Magic's "
          f"drc(full){crashed}")
    return 0 if result.passed else 1
