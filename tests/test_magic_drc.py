import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from amapump import magic_drc

ROOT = Path(__file__).resolve().parents[1]


def two_wires(path, gap_nm):
    """Two met2 wires 0.3 um wide and gap_nm apart; met2.2 asks for 0.14 um."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("wires")
    met2 = layout.layer(69, 20)
    cell.shapes(met2).insert(kdb.Box(0, 0, 2000, 300))
    cell.shapes(met2).insert(kdb.Box(0, 300 + gap_nm, 2000, 600 + gap_nm))
    layout.write(str(path))
    return path


def test_spacing_just_under_the_rule_fails(tmp_path):
    result = magic_drc.check(two_wires(tmp_path / "w.gds", 135), "wires", tmp_path / "run")
    assert not result.passed
    assert any("met2.2" in why for _, why in result.rules)


def test_spacing_at_the_rule_passes(tmp_path):
    result = magic_drc.check(two_wires(tmp_path / "w.gds", 140), "wires", tmp_path / "run")
    assert result.passed and result.rules == []


def test_missing_file_and_missing_cell_fail(tmp_path):
    with pytest.raises(magic_drc.DrcError, match="missing"):
        magic_drc.check(tmp_path / "none.gds", "wires", tmp_path / "run")
    with pytest.raises(magic_drc.DrcError, match="no cell"):
        magic_drc.check(two_wires(tmp_path / "w.gds", 140), "nokit_cell", tmp_path / "run")
    (tmp_path / "bad.gds").write_text("not a layout")
    with pytest.raises(magic_drc.DrcError):
        magic_drc.check(tmp_path / "bad.gds", "wires", tmp_path / "run")


def test_garbled_output_fails():
    with pytest.raises(magic_drc.DrcError, match="0 error counts"):
        magic_drc.parse("Loading DRC CIF style.\n")
    with pytest.raises(magic_drc.DrcError, match="2 error counts"):
        magic_drc.parse("OWN_DRC_COUNT 0\nOWN_DRC_COUNT 0\n")
    with pytest.raises(magic_drc.DrcError, match="listed 0 rules"):
        magic_drc.parse("OWN_DRC_COUNT 3\n")
    with pytest.raises(magic_drc.DrcError, match="did not find"):
        magic_drc.parse("OWN_DRC_MISSING\n")
    assert magic_drc.parse("OWN_DRC_COUNT 2\nOWN_DRC_WHY 2 Metal2 spacing < 0.14um (met2.2)\n") == (
        2, [(2, "Metal2 spacing < 0.14um (met2.2)")])


def fake_magic(tmp_path, crashes):
    """A magic that ends itself with SIGSEGV in its first `crashes` runs, then prints a clean count."""
    counter = tmp_path / "count"
    counter.write_text("0")
    tool = tmp_path / "fake_magic"
    tool.write_text(f"""#!/bin/sh
n=$(cat {counter}); n=$((n + 1)); echo $n > {counter}
if [ $n -le {crashes} ]; then kill -SEGV $$; fi
echo "OWN_DRC_COUNT 0"
""")
    tool.chmod(0o755)
    return str(tool)


def test_a_crash_is_run_again_and_never_passes_alone(tmp_path):
    gds = two_wires(tmp_path / "w.gds", 140)
    result = magic_drc.check(gds, "wires", tmp_path / "a", attempts=3, magic=fake_magic(tmp_path, 2))
    assert result.passed and result.runs == 3 and len(result.crashes) == 2
    with pytest.raises(magic_drc.DrcError, match="crashed in all 2 runs"):
        magic_drc.check(gds, "wires", tmp_path / "b", attempts=2, magic=fake_magic(tmp_path, 2))


def test_missing_magic_fails(tmp_path):
    with pytest.raises(magic_drc.DrcError, match="not on PATH"):
        magic_drc.check(two_wires(tmp_path / "w.gds", 140), "wires", tmp_path / "run", magic="nokit_magic")


def test_phase_bus_spacing_fault_is_found_in_a_patched_copy(tmp_path):
    """Stands in for signoff's fault check of phase_bus_spacing where Magic crashes there."""
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "src", copy / "src")
    for name in ("designs", "specs", "tests"):
        shutil.copytree(ROOT / name, copy / name)
    subprocess.run(["patch", "-p1", "-s", "-i", str(ROOT / "tests/faults/phase_bus_spacing.patch")], cwd=copy,
                   check=True)
    env = dict(os.environ, PYTHONPATH=str(copy / "src"))
    subprocess.run([sys.executable, "-m", "amapump", "tile", "designs/indoor_pump.json", "-o", "gds"], cwd=copy,
                   env=env, check=True, capture_output=True)
    result = magic_drc.check(copy / "gds/indoor_pump_logic_strip.gds", "indoor_pump_logic_strip", tmp_path / "run")
    assert not result.passed
    assert any("met2.2" in why for _, why in result.rules)
