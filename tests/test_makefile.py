import os
import subprocess

from conftest import ROOT


def dry_run(target):
    # Under make test the outer make's flags would make this one print its directory.
    env = {k: v for k, v in os.environ.items() if k not in ("MAKEFLAGS", "MAKELEVEL", "MFLAGS")}
    result = subprocess.run(["make", "--no-print-directory", "-n", "-B", target], cwd=ROOT, env=env,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    return result.stdout


def test_build_never_starts_signoff_run():
    recipe = dry_run("build")
    assert "cells/hs_switch/layout.py" in recipe and "xschem" in recipe
    # build may extract, which runs Magic and netgen, but never a whole sign-off.
    signoff = [line for line in recipe.splitlines() if line.startswith("signoff")]
    assert signoff and all(line.startswith("signoff extract signoff/extract_magic.toml") for line in signoff)
    assert "plugrid.sim.extracted" in recipe


def test_build_extracts_the_switches_and_the_bridge_c_and_rc():
    recipe = dry_run("build")
    for cell in ("hs_switch", "ls_switch", "bridge"):
        assert "--out build/extract/%s/c %s" % (cell, cell) in recipe
        assert "-D parasitics=rc --to build/extracted_rc --out build/extract/%s/rc %s" % (cell, cell) in recipe


def test_buck_phase_is_build_then_signoff():
    recipe = dry_run("buck_phase").strip().splitlines()
    assert recipe[-1] == "signoff run signoff/buck_phase.toml"
    assert any("cells/ls_switch/layout.py" in line for line in recipe[:-1])


def prerequisites(target):
    """The prerequisites that make's database lists for a target, read without running anything."""
    env = {k: v for k, v in os.environ.items() if k not in ("MAKEFLAGS", "MAKELEVEL", "MFLAGS")}
    result = subprocess.run(["make", "--no-print-directory", "-p", "-q", "-n", target], cwd=ROOT, env=env,
                            capture_output=True, text=True, timeout=60)
    found = [line.split(":", 1)[1].split() for line in result.stdout.splitlines()
             if line.startswith(target + ":") and not line.startswith(target + "::")]
    assert found, "make lists no rule for %s" % target
    return {word for words in found for word in words}


def test_bridge_is_remade_from_the_cells_it_draws():
    needed = prerequisites("build/gds/bridge.gds")
    for source in ("cells/bridge/layout.py", "cells/deadtime/layout.py", "plugrid/prims/switch.py",
                   "plugrid/prims/driver.py", "plugrid/prims/row.py", "plugrid/sizing/device_table.csv"):
        assert source in needed, source
    # A bench is no part of a layout, so editing one remakes no GDS.
    assert "plugrid/sim/bridge_bench.py" not in needed
    assert "build/gds/bridge.gds" in prerequisites("build/extracted/bridge.spice")
    assert "build/extracted_rc/bridge.spice" in prerequisites("build/merged/bridge.spice")
