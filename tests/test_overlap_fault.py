import os
import shutil
import subprocess

import pytest

from conftest import ROOT
from plugrid.sim import bridge_bench
from plugrid.sizing import devices

PATCH = ROOT / "tests" / "faults" / "deadtime_overlap.patch"


def test_patch_says_it_is_a_deliberate_test_bug():
    head = PATCH.read_text().splitlines()[:3]
    assert any("deliberate test bug" in line for line in head)


def schematic(copy):
    """The bridge's schematic netlist of a copy of cells/, as make build writes it."""
    rc = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "xschem", "xschemrc")
    os.makedirs(os.path.join(os.environ.get("HOME", str(copy)), ".xschem"), exist_ok=True)
    folder = copy / "netlists"
    folder.mkdir()
    result = subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", rc, "--tcl",
                             "set top_is_subckt 1; set undo_type memory; "
                             "append XSCHEM_LIBRARY_PATH :[file normalize cells]",
                             "-o", str(folder), "-N", "bridge.spice", "cells/bridge/bridge.sch"],
                            cwd=copy, capture_output=True, text=True, timeout=300)
    netlist = folder / "bridge.spice"
    assert result.returncode == 0 and netlist.exists(), result.stderr
    return netlist


@pytest.mark.parametrize("patched", [False, True])
def test_overlap_patch_turns_both_dead_times_negative(tmp_path, patched):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "cells", copy / "cells")
    if patched:
        result = subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=copy, capture_output=True, text=True,
                                timeout=60)
        assert result.returncode == 0, result.stdout + result.stderr
    corner = devices.corner_named("tt")
    found = bridge_bench.simulate(schematic(copy), devices.library_lines(corner), corner.vdd, "tt",
                                  tmp_path / "run", dead_time_only=True).figures
    rise, fall = found["deadtime_rise_ps"], found["deadtime_fall_ps"]
    if patched:
        # Each edge overlaps by about the falling dead time of the clean cell.
        assert rise < -50 and fall < -50, found
    else:
        assert rise > 0 and fall > 50, found
