import math
from dataclasses import replace

import pytest

from plugrid.sizing import devices, erramp
from plugrid.sizing.bridge import SizingError

TABLE = devices.load()
CORNERS = [c.name for c in devices.corners()]
LOAD = 1.0e-12
SIZING = erramp.size(TABLE, CORNERS, LOAD)
NODES = {n.corner: n for n in SIZING.nodes}


# HAND CALCULATION
def test_gbw_at_tt_and_ss_hot_by_hand():
    vt = 8.617333e-5 * 300.15
    gm1 = 20e-6 / vt
    cc = gm1 / (2 * math.pi * 110e6)
    assert SIZING.miller_capacitance == pytest.approx(cc, rel=1e-4)
    assert NODES["tt"].gbw == pytest.approx(110e6, rel=1e-4)
    # PTAT gm follows 1 / R, and Cc follows the cap_cmim corner.
    r_ratio = TABLE.value("ss_hot", "rppd.sheet") / TABLE.value("tt", "rppd.sheet")
    c_ratio = TABLE.value("ss_hot", "cmim.area_capacitance") / TABLE.value("tt", "cmim.area_capacitance")
    assert NODES["ss_hot"].gbw == pytest.approx(110e6 / r_ratio / c_ratio, rel=1e-3)
    assert NODES["ss_hot"].gbw >= 80e6


def test_common_mode_and_emitter_by_hand():
    assert NODES["ss_hot"].common_mode == pytest.approx((0.9 + 0.5 * 1.14) / 1.5, abs=1e-9)
    assert NODES["ff_cold"].common_mode == pytest.approx((0.9 + 0.5 * 1.26) / 1.5, abs=1e-9)
    # Architecture, Error amp and its headroom: VBE near 0.62 V at hbt_wcs, 85 C and 2.5 uA a unit.
    assert NODES["ss_hot"].vbe == pytest.approx(0.62, abs=0.01)
    assert NODES["ss_hot"].emitter == pytest.approx(0.98 - NODES["ss_hot"].vbe, abs=1e-9)


def test_second_pole_clears_twice_the_gbw_at_every_corner():
    for node in SIZING.nodes:
        assert node.second_pole >= 2 * node.gbw


def test_fault_shift_by_hand():
    # VT ln 4 at -40 C, times 1 + k, from the plan's 28 mV at the input.
    assert NODES["ss_cold"].fault_shift == pytest.approx(8.617333e-5 * 233.15 * math.log(4) * 1.5, rel=1e-6)
    assert 1e3 * NODES["ss_cold"].fault_shift > 22.5


# LIMITS
def test_tail_one_millivolt_under_its_floor_is_refused():
    lowest = min(n.emitter for n in SIZING.nodes)
    with pytest.raises(SizingError, match="tail drain"):
        erramp.size(TABLE, CORNERS, LOAD, replace(erramp.Design(), tail_floor=lowest + 0.001))
    assert erramp.size(TABLE, CORNERS, LOAD, replace(erramp.Design(), tail_floor=lowest - 0.001))


def test_collector_one_millivolt_under_its_floor_is_refused():
    lowest = min(n.vce for n in SIZING.nodes)
    design = replace(erramp.Design(), collector_floor=lowest + 0.001)
    sized = erramp.second_stage(TABLE, CORNERS, LOAD, design, SIZING.load_units)
    assert any("collector-emitter" in reason for reason in erramp.refusals(sized, design))
    design = replace(erramp.Design(), collector_floor=lowest - 0.001)
    sized = erramp.second_stage(TABLE, CORNERS, LOAD, design, SIZING.load_units)
    assert not erramp.refusals(sized, design)


def test_gbw_under_its_minimum_is_refused():
    slowest = min(n.gbw for n in SIZING.nodes)
    with pytest.raises(SizingError, match="GBW"):
        erramp.size(TABLE, CORNERS, LOAD, replace(erramp.Design(), gbw_minimum=slowest * 1.001))


def test_negative_load_is_refused():
    with pytest.raises(SizingError, match="negative"):
        erramp.size(TABLE, CORNERS, -1e-12)


# PICKER
def test_worst_headroom_is_the_lowest_in_either_order():
    low = replace(NODES["tt"], corner="a", tail_headroom=0.05)
    high = replace(NODES["tt"], corner="b", tail_headroom=0.20)
    assert erramp.worst([low, high], "tail_headroom").corner == "a"
    assert erramp.worst([high, low], "tail_headroom").corner == "a"
    assert erramp.worst([low, high], "tail_headroom", lowest=False).corner == "b"
