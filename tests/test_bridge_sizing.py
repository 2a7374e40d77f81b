import copy
import math
from dataclasses import replace

import pytest

from plugrid.sizing import bridge, devices

TABLE = devices.load()
CORNERS = [c.name for c in devices.corners()]
DESIGN = bridge.Design()


def table_with(changes):
    values = copy.deepcopy(TABLE.values)
    for (corner, quantity), value in changes.items():
        values[corner][quantity] = value
    return devices.DeviceTable(values, TABLE.path)


# THE PLAN'S FIRST CUT
def test_first_cut_losses_against_the_plan_table():
    # Losses and bridge size, first-cut table: 9000 um and 2000 um at tt and 60 mA lose 9.6 mW, 85%.
    point = bridge.operating_point(9000, 2000, TABLE, "tt", 0.06)
    assert point.total_loss == pytest.approx(9.6e-3, rel=0.10)
    assert 100 * point.efficiency == pytest.approx(85, abs=1.5)
    assert point.losses["conduction"] == pytest.approx(1.3e-3, rel=0.10)
    assert point.losses["inductor_dc"] == pytest.approx(0.5e-3, rel=0.10)
    assert point.losses["controller"] == pytest.approx(1.2e-3, rel=1e-9)


def test_first_cut_duty_at_ss_hot_and_100_ma_against_the_plan():
    # Normal operation gives a latch duty of 0.88 at ss_hot and 100 mA for the first cut.
    point = bridge.operating_point(9000, 2000, TABLE, "ss_hot", 0.1)
    assert point.latch_duty == pytest.approx(0.88, abs=0.01)


# HAND CALCULATION
def test_terms_against_a_hand_calculation_with_a_weak_high_side():
    # The high side is made four times weaker so that a swapped duty shows in the conduction term.
    table = table_with({("tt", "pmos.ron_width"): 4 * TABLE.value("tt", "pmos.ron_width")})
    point = bridge.operating_point(9000, 2000, table, "tt", 0.06)
    vin, vout, load, f, td = 1.2, 0.9, 0.06, 100e6, 150e-12
    rp = 4 * 2428.25 / 9000 + 0.03
    rn = 597.856 / 2000 + 0.03
    drop = 0.55
    duty = (vout + load * (0.15 + rn) + 2 * td * f * drop) / (vin - load * rp + load * rn)
    assert point.effective_duty == pytest.approx(duty, abs=0.005)
    assert point.latch_duty == pytest.approx(duty + (td + 50e-12) * f, abs=0.005)
    ripple = (vin - vout - load * (rp + 0.15)) * duty / (20e-9 * f)
    assert point.ripple == pytest.approx(ripple, rel=0.02)
    conduction = (load ** 2 + ripple ** 2 / 12) * (duty * rp + (1 - duty - 2 * td * f) * rn)
    assert point.losses["conduction"] == pytest.approx(conduction, rel=0.02)
    # Each chain adds its load over (t - 1) for the taper t of its fixed stage count, and its own
    # drains add 0.52 of that: (1.075 + 2.015 * 0.881) / (2.034 + 2.015 * 1.708) fC/um at tt.
    high, low = bridge.drivers(9000, 2000, table, bridge.Design())
    gate = sum(load * (1 + 1.52 / (t - 1)) for load, t in ((9000 * 1.708e-15, high.taper), (2000 * 2.034e-15, low.taper)))
    assert point.losses["gate_drive"] == pytest.approx(gate * vin * f, rel=0.08)
    peak = load + ripple / 2
    valley = load - ripple / 2
    deadtime = (table.reverse_drop("tt", "nmos", peak / 2000) * peak
                + table.reverse_drop("tt", "nmos", max(valley / 2000, 1e-6)) * valley) * td * f
    assert point.losses["deadtime"] == pytest.approx(deadtime, rel=0.02)
    node = 0.5 * (9000 * 0.8805e-15 + 2000 * 1.0754e-15) * vin * f
    assert point.losses["switch_node"] == pytest.approx(node, rel=0.25)
    # Fundamental-only estimate, ripple rms squared times Rac at 100 MHz; harmonics add to it.
    ac = ripple ** 2 / 12 * 2 * math.pi * 100e6 * 20e-9 / 10
    assert point.losses["inductor_ac"] == pytest.approx(ac, rel=0.2)


def test_negative_valley_charges_the_switch_node():
    point = bridge.operating_point(9000, 2000, TABLE, "tt", 0.02)
    assert point.valley < 0
    full = bridge.switch_node_power(TABLE, "tt", 1.2, 0.0, 1.0, 2000, 9000, 150e-12, 100e6)
    assert 0 < point.losses["switch_node"] < full


# PICKERS
def make_point(corner, efficiency_loss, latch):
    return bridge.Point(corner=corner, load=0.06, vin=1.2, high_side_resistance=0.3, low_side_resistance=0.3,
                        ripple=0.1, peak=0.11, valley=0.01, effective_duty=latch - 0.02, latch_duty=latch,
                        margin=0.95 - latch, losses={"all": efficiency_loss}, output_power=0.054)


def test_worst_efficiency_is_the_lowest_in_either_order():
    good = make_point("a", 8e-3, 0.80)
    poor = make_point("b", 12e-3, 0.85)
    assert bridge.worst([good, poor], "efficiency").corner == "b"
    assert bridge.worst([poor, good], "efficiency").corner == "b"


def test_worst_duty_is_the_highest_in_either_order():
    low = make_point("a", 8e-3, 0.80)
    high = make_point("b", 8e-3, 0.89)
    assert bridge.worst([low, high], "latch_duty", lowest=False).corner == "b"
    assert bridge.worst([high, low], "latch_duty", lowest=False).corner == "b"


def test_worst_of_nothing_fails():
    with pytest.raises(bridge.SizingError, match="no point"):
        bridge.worst([], "efficiency")


# LIMITS
def test_duty_margin_just_under_its_limit_is_refused():
    sizing = bridge.evaluate(9000, 2000, TABLE, CORNERS)
    highest = bridge.worst(sizing.points, "latch_duty", lowest=False).latch_duty
    loose = replace(DESIGN, leakage_budget_drivers=1.0)
    short = replace(loose, max_duty=highest + 0.059)
    with pytest.raises(bridge.SizingError, match="duty margin 0.059"):
        bridge.check(bridge.evaluate(9000, 2000, TABLE, CORNERS, short), short)
    enough = replace(loose, max_duty=highest + 0.061)
    assert bridge.check(bridge.evaluate(9000, 2000, TABLE, CORNERS, enough), enough)


def test_leakage_one_microampere_over_its_budget_is_refused():
    sizing = bridge.evaluate(9000, 2000, TABLE, CORNERS)
    loose = replace(DESIGN, leakage_budget_drivers=1.0)
    over = replace(loose, leakage_budget_high_side=sizing.leakage_high_side - 1e-6)
    with pytest.raises(bridge.SizingError, match="high-side leakage"):
        bridge.check(bridge.evaluate(9000, 2000, TABLE, CORNERS, over), over)
    under = replace(loose, leakage_budget_high_side=sizing.leakage_high_side + 1e-6)
    assert bridge.check(bridge.evaluate(9000, 2000, TABLE, CORNERS, under), under)
    drivers = replace(DESIGN, leakage_budget_drivers=sizing.leakage_drivers - 1e-6, leakage_budget_high_side=1.0)
    with pytest.raises(bridge.SizingError, match="driver leakage"):
        bridge.check(bridge.evaluate(9000, 2000, TABLE, CORNERS, drivers), drivers)


def test_high_side_leakage_against_a_hand_calculation():
    high, _ = bridge.leakage(9000, 2000, TABLE)
    assert high == pytest.approx(9000 * TABLE.value("ff_hot", "pmos.leakage"), rel=1e-9)
    # The plan measured 7.7 uA for 8000 um at ff, 85 C, 1.26 V.
    assert high * 8000 / 9000 == pytest.approx(7.7e-6, rel=0.05)


def test_widths_must_be_positive():
    with pytest.raises(bridge.SizingError, match="above zero"):
        bridge.operating_point(-9000, 2000, TABLE, "tt", 0.06)


def test_a_current_beyond_the_table_is_refused():
    with pytest.raises(devices.DeviceTableError, match="outside"):
        bridge.operating_point(9000, 200, TABLE, "tt", 0.1)


# DRIVER MODEL
def test_driver_stages_follow_the_taper():
    load = 9000 * TABLE.value("tt", "pmos.gate_charge")
    chain = bridge.driver(load, 4.0, 1.0, TABLE, "tt")
    assert chain.taper <= 4.0
    for first, second in zip(chain.nmos, chain.nmos[1:]):
        assert second / first == pytest.approx(chain.taper)
    last = chain.nmos[-1] * TABLE.value("tt", "nmos.gate_charge") + chain.pmos[-1] * TABLE.value("tt", "pmos.gate_charge")
    assert load / last == pytest.approx(chain.taper)
    assert chain.stages == math.ceil(math.log(load / (chain.nmos[0] * (last / chain.nmos[-1]))) / math.log(4))


@pytest.mark.parametrize("taper", [1.0, 0.5])
def test_driver_taper_of_one_or_less_is_refused(taper):
    with pytest.raises(bridge.SizingError, match="not above 1"):
        bridge.driver(1e-12, taper, 1.0, TABLE, "tt")


@pytest.mark.parametrize("stages", [1, 2.5])
def test_driver_with_too_few_or_broken_stages_is_refused(stages):
    load = 6840 * TABLE.value("tt", "pmos.gate_charge")
    with pytest.raises(bridge.SizingError, match="cannot drive"):
        bridge.driver(load, 4.0, 2.0, TABLE, "tt", stages)


def test_driver_with_more_stages_lowers_its_taper():
    load = 6840 * TABLE.value("tt", "pmos.gate_charge")
    least = bridge.driver(load, 4.0, 2.0, TABLE, "tt")
    longer = bridge.driver(load, 4.0, 2.0, TABLE, "tt", least.stages + 1)
    assert longer.stages == least.stages + 1 and longer.taper < least.taper
    assert longer.nmos[-1] * longer.taper == pytest.approx(least.nmos[-1] * least.taper)


def test_driver_negative_width_is_refused():
    with pytest.raises(bridge.SizingError, match="above zero"):
        bridge.driver(1e-12, 4.0, -1.0, TABLE, "tt")


# OPTIMUM
def test_optimum_passes_and_beats_its_neighbours():
    sizing = bridge.optimise(TABLE, CORNERS)
    assert not bridge.refusals(sizing)
    best = bridge.worst_efficiency(sizing).efficiency
    step = 2 * DESIGN.finger_width
    for high, low in ((sizing.high_width + step, sizing.low_width), (sizing.high_width, sizing.low_width + step),
                      (sizing.high_width, sizing.low_width - step)):
        neighbour = bridge.evaluate(high, low, TABLE, CORNERS)
        assert bridge.refusals(neighbour) or bridge.worst_efficiency(neighbour).efficiency <= best
    assert (sizing.high_width, sizing.low_width) == bridge.DRAWN_WIDTHS


def test_no_passing_width_fails():
    with pytest.raises(bridge.SizingError, match="no pair of widths"):
        bridge.optimise(TABLE, CORNERS, high_range=(2000, 2400), low_range=(800, 1000))


# DUTY SOLUTION
def test_duty_has_no_step_where_the_valley_crosses_zero():
    points = [bridge.operating_point(9000, 2000, TABLE, "ff_cold", load / 1000) for load in range(50, 71)]
    assert points[0].valley < 0 < points[-1].valley
    for first, second in zip(points, points[1:]):
        assert 0 < second.latch_duty - first.latch_duty < 0.005


def test_swing_mean_meets_itself_where_the_swing_fills_the_dead_time():
    assert bridge.swing_mean(1.2, 0.01, 1.5e-12, 150e-12) == pytest.approx(0.6)
    assert bridge.swing_mean(1.2, 0.01 * (1 + 1e-9), 1.5e-12, 150e-12) == pytest.approx(0.6)


def test_a_duty_beyond_one_is_refused():
    with pytest.raises(bridge.SizingError, match="does not settle"):
        bridge.operating_point(9000, 2000, TABLE, "ss_hot", 0.1, replace(DESIGN, wiring_resistance=5.0))


# PEAK CURRENT OF THE POWER PATH
@pytest.mark.parametrize("order", [1, -1])
def test_peak_current_is_the_highest_at_full_load_in_either_order(order):
    corners = CORNERS[::order]
    peaks = [bridge.operating_point(*bridge.DRAWN_WIDTHS, TABLE, corner, 0.1).peak for corner in corners]
    assert len(set(peaks)) == len(peaks)
    assert bridge.peak_current(TABLE, corners) == max(peaks)
    assert max(DESIGN.loads) == 0.1


def test_peak_current_of_an_unknown_corner_fails():
    with pytest.raises(devices.DeviceTableError, match="nokit"):
        bridge.peak_current(TABLE, ["nokit"])
