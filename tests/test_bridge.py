import importlib.util
import re
import shutil
import subprocess
import sys

import klayout.db as kdb
import pytest

from conftest import ROOT
from layout_probe import Probe
from plugrid.checks import power_path
from plugrid.prims import base
from plugrid.prims import driver as driver_module
from plugrid.sizing import bridge, devices

BRIDGE_GDS = ROOT / "build" / "gds" / "bridge.gds"
FOOT = re.compile(r"^XMF foot ARM VSS VSS sg13_lv_nmos w=([\d.]+)u l=0.13u ng=(\d+) m=1$", re.M)
INSTANCE = re.compile(r"^XM(P|N)(\d+) (\S+) (\S+) \S+ \S+ sg13_lv_(pmos|nmos) w=([\d.]+)u l=0.13u ng=(\d+) m=1$")


def bridge_layout():
    spec = importlib.util.spec_from_file_location("bridge_layout", ROOT / "cells" / "bridge" / "layout.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """The bridge drawn afresh, with its power-path windows."""
    layout = bridge_layout()
    folder = tmp_path_factory.mktemp("bridge")
    cell = layout.Bridge(folder)
    cell.build().write(folder / "bridge.gds")
    return folder / "bridge.gds", layout.windows(cell), cell


# POWER PATH
@pytest.fixture(scope="module")
def power_report(built):
    gds, windows, _ = built
    peak = repr(bridge.peak_current())
    return power_path.check(gds, "bridge", {"VIN": peak, "LX": peak, "VSS": peak}, windows=windows)


def test_power_path_reaches_the_contacts_of_both_switches(power_report):
    # LX is checked once on each switch, and every net reaches the devices through every cut layer.
    assert len([text for text in power_report.lines if text.startswith("LX") and " TopVia2 " in text]) == 2
    assert len([text for text in power_report.lines if " Via1 " in text]) == 4
    assert len([text for text in power_report.lines if " Cont " in text and text.endswith("pass")]) == 4
    assert all(text.endswith("pass") for text in power_report.lines if " Metal1 " in text)


@pytest.mark.xfail(strict=True, reason="the low side's Metal3 drain stripes carry LX from the Metal2 rails to the "
                                       "coarser Metal4 bands and need 3.434 mA where 1.44 um carries 2.88 mA")
def test_drawn_bridge_meets_the_current_densities(power_report):
    assert power_report.passed, "\n".join(power_report.lines)


def test_built_bridge_is_the_drawn_one(built):
    assert BRIDGE_GDS.exists(), "run make build first"
    gds, _, _ = built
    fresh, committed = kdb.Layout(), kdb.Layout()
    fresh.read(str(gds))
    committed.read(str(BRIDGE_GDS))
    assert fresh.top_cell().bbox() == committed.top_cell().bbox()


# DRIVER SCHEMATICS
@pytest.mark.parametrize("side, cell", [(0, "driver_hs"), (1, "driver_ls")])
def test_driver_schematic_draws_the_sized_chain(side, cell):
    netlist = ROOT / "build" / "netlists" / ("%s.spice" % cell)
    assert netlist.exists(), "run make build first"
    chain = bridge.drivers(*bridge.DRAWN_WIDTHS, devices.load(), bridge.Design())[side]
    # The high side's last pull-down stands on a foot as wide as itself, gated by the low side's last-stage input.
    foot = chain.nmos[-1] if side == 0 else None
    drawn = driver_module.Driver.from_chain(chain, name=cell, foot=foot, pre=side == 1)
    assert chain.stages == bridge.Design().driver_stages[side]
    found = {}
    for line in netlist.read_text().splitlines():
        match = INSTANCE.match(line)
        if match:
            found[(match.group(5), int(match.group(2)))] = (float(match.group(6)), int(match.group(7)))
    expected = {}
    for k, stage in enumerate(drawn.drawn, 1):
        expected[("nmos", k)] = (stage.fingers * stage.nmos_finger, stage.fingers)
        expected[("pmos", k)] = (stage.fingers * stage.pmos_finger, stage.fingers)
    assert found == expected
    feet = FOOT.findall(netlist.read_text())
    if drawn.foot is None:
        assert feet == []
    else:
        assert feet == [("%g" % drawn.foot.nmos, "%d" % drawn.foot.fingers)]


def test_chains_keep_their_parity():
    # The dead-time cell feeds a non-inverting high-side chain and an inverting low-side chain.
    high, low = bridge.Design().driver_stages
    assert high % 2 == 0 and low % 2 == 1


# PLANTED FAULT
def test_driver_short_joins_the_last_gate_to_the_output(tmp_path):
    assert BRIDGE_GDS.exists(), "run make build first"
    faulted = tmp_path / "bridge.gds"
    shutil.copy(BRIDGE_GDS, faulted)
    result = subprocess.run([sys.executable, str(ROOT / "tests" / "faults" / "driver_short.py"), str(faulted)],
                            capture_output=True, text=True, cwd=ROOT, timeout=600)
    assert result.returncode == 0, result.stderr
    clean, broken = Probe(BRIDGE_GDS), Probe(faulted)
    cell = bridge_layout().Bridge(tmp_path / "probe")
    cell.build()
    part = cell.driver_parts["high"]
    chain = part.prim
    x = chain.origins()[-1]
    drain = chain.columns(x, chain.drawn[-1].fingers)[1]
    gate_y = sum(chain.frame.gap(base.GATE_BAR_NEAR, base.GATE_BAR_FAR)) // 2
    points = [part.trans * kdb.Point(drain, chain.frame.nmos_top - 1000),
              part.trans * kdb.Point(drain, gate_y)]
    metal1 = clean.metal_regions["Metal1"]
    before = [clean.net(metal1, point) for point in points]
    after = [broken.net(broken.metal_regions["Metal1"], point) for point in points]
    assert None not in before and before[0].cluster_id != before[1].cluster_id
    assert after[0].cluster_id == after[1].cluster_id


def test_driver_short_refuses_a_file_without_the_bridge(tmp_path):
    other = tmp_path / "other.gds"
    layout = kdb.Layout()
    layout.create_cell("other")
    layout.write(str(other))
    result = subprocess.run([sys.executable, str(ROOT / "tests" / "faults" / "driver_short.py"), str(other)],
                            capture_output=True, text=True, cwd=ROOT, timeout=600)
    assert result.returncode != 0 and "no cell bridge" in result.stderr
