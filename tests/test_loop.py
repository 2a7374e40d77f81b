import cmath
import math
from dataclasses import replace

import pytest

from plugrid.sizing.loop import (
    Amplifier,
    Compensation,
    LoopError,
    Plant,
    corner_table,
    loop_gain,
    margins,
    place,
    scaled,
    step,
    worst,
)

NOMINAL = Plant(
    inductance=20e-9, capacitance=100e-9, esr=0.01, series_resistance=0.43, vin=1.2, ramp=0.6, delay=1e-9
)
AMPLIFIER = Amplifier(dc_gain=10 ** (70 / 20), gbw=110e6)

# f0 = 1 / (2 pi sqrt(20 nH 100 nF)) = 3.5588 MHz, zeros at 0.7 f0
ZERO = 2.4912e6


def corner(phase_margin, droop, name):
    figures = {"crossover_hz": 5e6, "phase_margin_deg": phase_margin, "droop_v": droop, "recovery_s": 1e-7}
    return {"corner": name, **figures}


# PLACEMENT
def test_hand_calculation_of_the_nominal_placement():
    network = place(NOMINAL)
    r1, r2, r3, c1, c2, c3 = network.r1, network.r2, network.r3, network.c1, network.c2, network.c3
    assert 1 / (2 * math.pi * r2 * c1) == pytest.approx(ZERO, rel=1e-3)
    assert 1 / (2 * math.pi * (r1 + r3) * c3) == pytest.approx(ZERO, rel=1e-3)
    assert 1 / (2 * math.pi * r2 * c1 * c2 / (c1 + c2)) == pytest.approx(20e6, rel=1e-3)
    assert 1 / (2 * math.pi * r3 * c3) == pytest.approx(50e6, rel=1e-3)

    # R3 = R1 fz / (fp2 - fz) = 20k x 2.4912 / 47.509 = 1048.7 ohm, C3 = 1 / (2 pi 50 MHz R3) = 3.035 pF
    assert r3 == pytest.approx(1048.7, rel=1e-3)
    assert c3 == pytest.approx(3.035e-12, rel=1e-3)
    assert network.rpu == pytest.approx(40e3)

    # plant at 5 MHz, sL = 0.6283j, Zc = 0.01 - 0.3183j, Zc + Rs + sL = 0.44 + 0.3100j
    plant = 2 * (0.01 - 0.31831j) / (0.44 + 0.31001j)
    # -Gc = (1 + j f/fz)^2 / (j w R1 (C1 + C2) (1 + j f/20 MHz) (1 + j f/50 MHz)), f/fz = 2.0071
    ratio = 5e6 / ZERO
    compensator = (1 + 1j * ratio) ** 2 / (1j * 2 * math.pi * 5e6 * r1 * (c1 + c2) * (1 + 0.25j) * (1 + 0.1j))
    # |plant| = 1.1834, so |-Gc| must be 0.8450
    assert abs(compensator) == pytest.approx(0.8450, rel=1e-3)

    gain = loop_gain(NOMINAL, network, [5e6])[0]
    assert abs(gain) == pytest.approx(1, rel=1e-3)
    assert abs(gain) == pytest.approx(abs(plant * compensator), rel=1e-3)

    # -90 + 2 x 63.52 - 14.04 - 5.71 - 123.37 and 1.80 of delay gives -107.9, so 72.1 degrees
    crossover, phase_margin = margins(NOMINAL, network)
    expected = 180 + math.degrees(cmath.phase(plant * compensator)) - 360 * 5e6 * 1e-9
    assert crossover == pytest.approx(5e6, rel=1e-3)
    assert phase_margin == pytest.approx(expected, abs=0.2)
    assert phase_margin == pytest.approx(72.1, abs=0.2)


def test_placement_with_the_amplifier_reaches_unity_at_crossover():
    network = place(NOMINAL, amplifier=AMPLIFIER)
    assert abs(loop_gain(NOMINAL, network, [5e6], AMPLIFIER)[0]) == pytest.approx(1, rel=1e-6)
    assert margins(NOMINAL, network, AMPLIFIER)[1] < margins(NOMINAL, network)[1] - 3


@pytest.mark.xfail(
    strict=True,
    reason="the amplifier turns the noise gain by about 90 degrees, so at 5 MHz it raises |-Gc| by 0.13%",
)
def test_amplifier_placement_needs_a_larger_r2():
    network = place(NOMINAL, amplifier=AMPLIFIER)
    assert abs(loop_gain(NOMINAL, network, [5e6])[0]) > 1


def test_default_network_fits_the_capacitor_budget():
    network = place(NOMINAL, amplifier=AMPLIFIER)
    assert min(network.c1, network.c2, network.c3) >= 0.2e-12
    assert network.c1 + network.c2 + network.c3 <= 20e-12


def test_higher_zeros_give_less_phase_margin():
    # Zeros moved up towards the crossover give less of their lead there, while the plant's
    # phase at 5 MHz stays the same, so the margin must fall.
    low = margins(NOMINAL, place(NOMINAL, zero_ratio=0.7))[1]
    high = margins(NOMINAL, place(NOMINAL, zero_ratio=1.4))[1]
    assert high < low - 10


def test_corner_scaling_moves_every_time_constant():
    network = place(NOMINAL)
    corner_network = scaled(network, 1.1, 1.1)
    assert corner_network.r2 * corner_network.c1 == pytest.approx(1.21 * network.r2 * network.c1)
    assert corner_network.r3 * corner_network.c3 == pytest.approx(1.21 * network.r3 * network.c3)
    assert corner_network.rpu == pytest.approx(1.1 * network.rpu)


# MARGINS
def test_highest_of_several_crossovers_is_taken():
    # A lightly damped plant under a low-gain network crosses 1 near 300 kHz, rises over 1 at
    # the LC peak and falls through 1 again just above f0.
    plant = replace(NOMINAL, esr=0.001, series_resistance=0.005)
    network = place(NOMINAL)
    low_gain = replace(network, r2=network.r2 * 0.05, c1=network.c1 / 0.05, c2=network.c2 / 0.05)
    assert abs(loop_gain(plant, low_gain, [1e6])[0]) < 1
    crossover, _ = margins(plant, low_gain)
    assert 3.5588e6 < crossover < 4e6


# LOAD STEP
def test_droop_between_the_plan_estimate_and_no_loop_action():
    network = place(NOMINAL)
    crossover, _ = margins(NOMINAL, network)
    droop, recovery = step(NOMINAL, network)
    estimate = 0.06 / (2 * math.pi * crossover * 100e-9)
    assert estimate / 1.6 <= droop <= estimate * 1.6
    assert droop <= 1.2 * 0.06 * 0.447
    assert 0 < recovery < 1e-6


def test_step_that_has_not_settled_fails():
    with pytest.raises(LoopError, match="not within"):
        step(NOMINAL, place(NOMINAL), duration=50e-9)


def test_unstable_loop_step_fails():
    network = place(NOMINAL)
    hot = replace(network, r2=network.r2 * 20, c1=network.c1 / 20, c2=network.c2 / 20)
    with pytest.raises(LoopError, match="unstable"):
        step(NOMINAL, hot)


# CORNERS
def test_corner_table_rows_and_worst():
    slow = replace(NOMINAL, series_resistance=0.5, vin=1.14, ramp=0.57)
    rows = corner_table(
        {"tt": NOMINAL, "ss_hot": slow},
        place(NOMINAL, amplifier=AMPLIFIER),
        {"tt": (1, 1), "ss_hot": (1.1, 1.1)},
        {"tt": AMPLIFIER, "ss_hot": Amplifier(10 ** (70 / 20), 80e6)},
    )
    assert [row["corner"] for row in rows] == ["tt", "ss_hot"]
    assert rows[0]["crossover_hz"] == pytest.approx(5e6, rel=1e-3)
    assert rows[0]["phase_margin_deg"] != rows[1]["phase_margin_deg"]


def test_corner_missing_from_a_table_fails():
    with pytest.raises(LoopError, match="ss_hot has no amplifier"):
        corner_table({"ss_hot": NOMINAL}, place(NOMINAL), {"ss_hot": (1.1, 1.1)}, {"tt": None})


@pytest.mark.parametrize("order", [1, -1])
def test_worst_picks_lower_margin_and_higher_droop_in_either_order(order):
    rows = [corner(60.0, 0.015, "tt"), corner(48.0, 0.021, "ss_hot")][::order]
    assert worst(rows, "phase_margin_deg")["corner"] == "ss_hot"
    assert worst(rows, "droop_v", lowest=False)["corner"] == "ss_hot"
    assert worst(rows, "droop_v")["corner"] == "tt"


def test_worst_refuses_unknown_figure_and_empty_rows():
    with pytest.raises(LoopError, match="unknown figure"):
        worst([corner(60.0, 0.015, "tt")], "margin")
    with pytest.raises(LoopError, match="no rows"):
        worst([], "droop_v")


# REFUSALS
def test_crossover_at_half_the_switching_frequency_is_refused():
    with pytest.raises(LoopError, match="half the switching frequency"):
        place(NOMINAL, crossover=50e6)


def test_pole_just_below_the_zeros_is_refused():
    with pytest.raises(LoopError, match="not above the zeros"):
        place(NOMINAL, poles=(0.999 * ZERO, 50e6))
    place(NOMINAL, poles=(1.001 * ZERO, 50e6))


@pytest.mark.parametrize(
    "build",
    [
        lambda: replace(NOMINAL, capacitance=-100e-9),
        lambda: Compensation(20e3, 8e3, 1e3, 8e-12, -1e-15, 3e-12, 40e3),
        lambda: scaled(place(NOMINAL), 1.0, -0.1),
        lambda: place(NOMINAL, r1=0),
        lambda: Compensation("20k", 8e3, 1e3, 8e-12, 1e-12, 3e-12, 40e3),
        lambda: Amplifier(float("nan"), 110e6),
    ],
)
def test_negative_zero_or_garbled_values_are_refused(build):
    with pytest.raises(LoopError):
        build()


def test_loop_without_crossover_fails():
    with pytest.raises(LoopError, match="never falls through 1"):
        margins(NOMINAL, place(NOMINAL), Amplifier(dc_gain=0.1, gbw=1e3))
