"""Bridge sizing: losses, latch duty and power-down leakage of the switch widths at every corner."""
import math
from dataclasses import dataclass, field

import numpy as np

from plugrid.sizing import devices, inductor


class SizingError(ValueError):
    """A request the sizing refuses, with the limit it breaks."""


# The switch widths in um that the cells draw, high side first; a test holds them to the optimum.
DRAWN_WIDTHS = (6840.0, 2080.0)


# DESIGN
@dataclass(frozen=True)
class Design:
    """The converter facts the bridge is sized against, in SI units."""
    vout: float = 0.9
    frequency: float = 100e6
    loads: tuple = (0.02, 0.06, 0.1)
    efficiency_load: float = 0.06
    inductance: float = 20e-9
    inductor_rdc: float = 0.15
    inductor_q: float = 10.0
    max_duty: float = 0.95
    duty_margin: float = 0.06
    # Dead time of the deadtime cell: 150 ps at tt, the 50 ps growth its issue allows at ss, and
    # the tt figure at ff, where the faster gates can only shorten it.
    deadtime: dict = field(default_factory=lambda: {"tt": 150e-12, "ss": 200e-12, "ff": 150e-12})
    # First-cut allowance for the gate passing through threshold, until the bridge benches measure it.
    turn_on_delay: float = 50e-12
    taper: float = 4.0
    # The smallest drawn stage, one template unit of two 1 um fingers.
    first_stage_nmos: float = 2.0
    # Stage counts of the high-side and low-side chains. The deadtime cell's logic fixes their
    # parity: the high-side chain does not invert and the low-side chain does.
    driver_stages: tuple = (6, 5)
    # Strap and via resistance of each switch's path, a budget the bridge layout has to meet.
    wiring_resistance: float = 0.03
    controller_current: float = 1e-3
    leakage_budget_high_side: float = 9e-6
    leakage_budget_drivers: float = 5e-6
    leakage_corner: str = "ff_hot"
    finger_width: float = 20.0
    harmonics: int = 40

    def ladder(self):
        return inductor.fit(self.inductance, self.inductor_rdc, self.inductor_q, self.frequency)


# DRIVER MODEL
@dataclass(frozen=True)
class Driver:
    """A tapered inverter chain: NMOS and PMOS widths in um per stage, the first stage first."""
    nmos: tuple
    pmos: tuple
    taper: float

    @property
    def stages(self):
        return len(self.nmos)


def driver(load_charge, taper, first_nmos, table, corner, stages=None):
    """The chain that drives load_charge (C at the corner's rail) with a taper no larger than asked.

    The PMOS of every stage is sqrt(Rp/Rn) times its NMOS, the ratio that gives the least
    average delay of an inverter chain, from the on-resistances of the corner. A stage count,
    where given, replaces the least count that the taper allows, and must not be smaller.
    """
    if not taper > 1:
        raise SizingError("driver taper %g is not above 1" % taper)
    if not first_nmos > 0 or not load_charge > 0:
        raise SizingError("driver widths and load charge must be above zero (first stage %g um, load %g C)"
                          % (first_nmos, load_charge))
    ratio = math.sqrt(table.value(corner, "pmos.ron_width") / table.value(corner, "nmos.ron_width"))
    charge_per_nmos = table.value(corner, "nmos.gate_charge") + ratio * table.value(corner, "pmos.gate_charge")
    first_charge = first_nmos * charge_per_nmos
    least = max(1, math.ceil(math.log(load_charge / first_charge) / math.log(taper) - 1e-9))
    if stages is None:
        stages = least
    elif stages != int(stages) or stages < least:
        raise SizingError("a chain of %s stages cannot drive %g C with a taper of %g or less"
                          % (stages, load_charge, taper))
    stages = int(stages)
    actual = (load_charge / first_charge) ** (1.0 / stages)
    nmos = tuple(first_nmos * actual ** k for k in range(stages))
    return Driver(nmos=nmos, pmos=tuple(ratio * w for w in nmos), taper=actual)


def driver_charge(chain, table, corner):
    """Charge of the chain's own gates and of its stage outputs' drains, which swing with them."""
    per_nmos = table.value(corner, "nmos.gate_charge") + table.value(corner, "nmos.drain_charge")
    per_pmos = table.value(corner, "pmos.gate_charge") + table.value(corner, "pmos.drain_charge")
    return sum(n * per_nmos + p * per_pmos for n, p in zip(chain.nmos, chain.pmos))


def driver_leakage(chain, table, corner, output_high):
    """Leakage of a held chain: each stage leaks through its off device, alternating along the chain."""
    total = 0.0
    high = output_high
    for n, p in zip(reversed(chain.nmos), reversed(chain.pmos)):
        total += (n * table.value(corner, "nmos.leakage") if high else p * table.value(corner, "pmos.leakage"))
        high = not high
    return total


# OPERATING POINT
@dataclass(frozen=True)
class Point:
    corner: str
    load: float
    vin: float
    high_side_resistance: float
    low_side_resistance: float
    ripple: float
    peak: float
    valley: float
    effective_duty: float
    latch_duty: float
    margin: float
    losses: dict
    output_power: float

    @property
    def total_loss(self):
        return sum(self.losses.values())

    @property
    def efficiency(self):
        return self.output_power / (self.output_power + self.total_loss)


def process(corner_name):
    return devices.corner_named(corner_name).process


def operating_point(high_width, low_width, table, corner, load, design=Design()):
    """Duty and losses of the bridge at one corner and load."""
    if not high_width > 0 or not low_width > 0:
        raise SizingError("switch widths must be above zero (high side %g um, low side %g um)"
                          % (high_width, low_width))
    vin = devices.corner_named(corner).vdd
    f = design.frequency
    deadtime = design.deadtime[process(corner)]
    ladder = design.ladder()
    rp = table.value(corner, "pmos.ron_width") / high_width + design.wiring_resistance
    rn = table.value(corner, "nmos.ron_width") / low_width + design.wiring_resistance
    lx_charge = (table.value(corner, "nmos.drain_charge") * low_width
                 + table.value(corner, "pmos.drain_charge") * high_width)
    duty = design.vout / vin
    # DUTY
    # Average of LX over a period, with the dead-time drops at the peak and valley currents.
    # The ripple depends on the duty, so a few fixed-point passes settle both.
    change = 1.0
    for _ in range(100):
        previous = duty
        ripple = (vin - load * rp - design.vout - load * ladder.rdc) * duty / (design.inductance * f)
        peak, valley = load + ripple / 2, load - ripple / 2
        after_high = -reverse_drop(table, corner, "nmos", peak, low_width)
        if valley >= 0:
            before_high = -reverse_drop(table, corner, "nmos", valley, low_width)
        else:
            before_high = swing_mean(vin, -valley, lx_charge, deadtime)
        dead = 2 * deadtime * f
        target = design.vout + load * ladder.rdc
        settled = ((target + (1 - dead) * load * rn - deadtime * f * (after_high + before_high))
                   / (vin - load * rp + load * rn))
        # Half steps: near a zero valley the dead-time level turns over and full steps oscillate.
        duty = (duty + settled) / 2
        change = abs(duty - previous)
        if change < 1e-9:
            break
    if change >= 1e-9 or not 0 < duty < 1:
        raise SizingError("duty at %s and %g mA does not settle (last %.4g, moved %.2g)"
                          % (corner, 1e3 * load, duty, change))
    latch = duty + (deadtime + design.turn_on_delay) * f
    # LOSSES
    mean_square = load ** 2 + ripple ** 2 / 12
    losses = {
        "conduction": mean_square * (duty * rp + (1 - duty - 2 * deadtime * f) * rn),
        "gate_drive": gate_drive_power(high_width, low_width, table, corner, vin, design),
        "deadtime": deadtime_power(table, corner, peak, valley, low_width, high_width, lx_charge, deadtime, f),
        "switch_node": switch_node_power(table, corner, vin, valley, lx_charge, low_width, high_width, deadtime, f),
        "inductor_dc": load ** 2 * ladder.rdc,
        "inductor_ac": ripple_power(ladder, ripple, duty, f, design.harmonics),
        "controller": design.controller_current * vin,
    }
    return Point(corner=corner, load=load, vin=vin, high_side_resistance=rp, low_side_resistance=rn,
                 ripple=ripple, peak=peak, valley=valley, effective_duty=duty, latch_duty=latch,
                 margin=design.max_duty - latch, losses=losses, output_power=design.vout * load)


def reverse_drop(table, corner, kind, current, width):
    """Drop of a switch conducting in reverse with its gate off.

    Below the table's lowest density the drop falls in proportion to the current, so that it
    reaches zero with the current and the duty has no step where the valley crosses zero.
    """
    density = abs(current) / width
    lowest = devices.REVERSE_DENSITIES[0]
    if density < lowest:
        return table.reverse_drop(corner, kind, lowest) * density / lowest
    return table.reverse_drop(corner, kind, density)


def swing_mean(vin, current, lx_charge, deadtime):
    """Mean of LX over the dead time while a negative valley current charges it towards VIN."""
    swing_time = lx_charge / current
    if swing_time >= deadtime:
        return vin * deadtime / swing_time / 2
    return vin * (1 - swing_time / deadtime / 2)


def drivers(high_width, low_width, table, design):
    """Both chains as drawn, sized at tt with the design's stage counts: the high side's first, then the low side's."""
    return [driver(width * table.value("tt", "%s.gate_charge" % kind), design.taper, design.first_stage_nmos,
                   table, "tt", stages)
            for (kind, width), stages in zip((("pmos", high_width), ("nmos", low_width)), design.driver_stages)]


def gate_drive_power(high_width, low_width, table, corner, vin, design):
    switches = high_width * table.value(corner, "pmos.gate_charge") + low_width * table.value(corner, "nmos.gate_charge")
    chains = sum(driver_charge(chain, table, corner) for chain in drivers(high_width, low_width, table, design))
    return (switches + chains) * vin * design.frequency


def deadtime_power(table, corner, peak, valley, low_width, high_width, lx_charge, deadtime, f):
    """Reverse conduction in both dead times.

    A negative valley first swings LX to VIN and then flows through the high side for what is left
    of the dead time.
    """
    power = reverse_drop(table, corner, "nmos", peak, low_width) * peak * deadtime * f
    if valley >= 0:
        power += reverse_drop(table, corner, "nmos", valley, low_width) * valley * deadtime * f
    else:
        remaining = max(0.0, deadtime - lx_charge / -valley)
        power += reverse_drop(table, corner, "pmos", valley, high_width) * -valley * remaining * f
    return power


def switch_node_power(table, corner, vin, valley, lx_charge, low_width, high_width, deadtime, f):
    """Hard turn-on of the high side: the energy lost charging the low side and emptying the high side.

    A negative valley current charges LX during the dead time first; the loss falls with the square
    of the swing it leaves, as for a linear capacitance.
    """
    energy = (vin * table.value(corner, "nmos.drain_charge") * low_width
              - table.value(corner, "nmos.drain_energy") * low_width
              + table.value(corner, "pmos.drain_energy") * high_width)
    swing_left = 1.0
    if valley < 0:
        swing_left = max(0.0, 1.0 - -valley * deadtime / lx_charge)
    return energy * swing_left ** 2 * f


def ripple_power(ladder, ripple, duty, f, harmonics):
    """The triangular ripple's harmonics in the ladder's resistance at each harmonic."""
    n = np.arange(1, harmonics + 1)
    amplitude = ripple * np.abs(np.sin(math.pi * n * duty)) / (math.pi ** 2 * n ** 2 * duty * (1 - duty))
    return float(np.sum(amplitude ** 2 / 2 * inductor.ac_resistance(ladder, n * f)))


def peak_current(table=None, corners=None, design=Design()):
    """The highest peak inductor current in A of the drawn widths over the corners at the highest load.

    The power-path check of the bridge's straps and vias takes this current.
    """
    table = table or devices.load()
    corners = corners or [corner.name for corner in devices.corners()]
    load = max(design.loads)
    points = [operating_point(*DRAWN_WIDTHS, table, corner, load, design) for corner in corners]
    return worst(points, "peak", lowest=False).peak


# LEAKAGE
def leakage(high_width, low_width, table, design=Design()):
    """Power-down current from VIN at the leakage corner: the high side and both held drivers."""
    corner = design.leakage_corner
    high = high_width * table.value(corner, "pmos.leakage")
    high_side, low_side = drivers(high_width, low_width, table, design)
    # The high-side driver holds its output at VIN, the low-side driver holds its output at ground.
    held = (driver_leakage(high_side, table, corner, output_high=True)
            + driver_leakage(low_side, table, corner, output_high=False))
    return high, held


# PICKERS
def worst(points, figure, lowest=True):
    """The point with the lowest (or highest) figure; ties keep the first."""
    if not points:
        raise SizingError("no point to pick the worst %s from" % figure)
    values = [getattr(p, figure) for p in points]
    index = int(np.argmin(values) if lowest else np.argmax(values))
    return points[index]


@dataclass(frozen=True)
class Sizing:
    high_width: float
    low_width: float
    points: tuple
    leakage_high_side: float
    leakage_drivers: float

    def at(self, corner, load):
        for point in self.points:
            if point.corner == corner and math.isclose(point.load, load):
                return point
        raise SizingError("no point at %s and %g A" % (corner, load))


def evaluate(high_width, low_width, table, corners, design=Design()):
    """Every corner and load of one pair of widths, checked against the duty margin and leakage budget."""
    points = tuple(operating_point(high_width, low_width, table, c, load, design)
                   for c in corners for load in design.loads)
    high, drivers = leakage(high_width, low_width, table, design)
    return Sizing(high_width, low_width, points, high, drivers)


def refusals(sizing, design=Design()):
    """The limits a sizing breaks, one line each."""
    reasons = []
    highest = worst(sizing.points, "latch_duty", lowest=False)
    if highest.margin < design.duty_margin - 1e-12:
        reasons.append("duty margin %.3f at %s and %g mA is below %.3f"
                       % (highest.margin, highest.corner, 1e3 * highest.load, design.duty_margin))
    if sizing.leakage_high_side > design.leakage_budget_high_side:
        reasons.append("high-side leakage %.2f uA at %s is over its budget of %.2f uA"
                       % (1e6 * sizing.leakage_high_side, design.leakage_corner, 1e6 * design.leakage_budget_high_side))
    if sizing.leakage_drivers > design.leakage_budget_drivers:
        reasons.append("driver leakage %.2f uA at %s is over its budget of %.2f uA"
                       % (1e6 * sizing.leakage_drivers, design.leakage_corner, 1e6 * design.leakage_budget_drivers))
    return reasons


def check(sizing, design=Design()):
    reasons = refusals(sizing, design)
    if reasons:
        raise SizingError("bridge %g/%g um refused: %s" % (sizing.high_width, sizing.low_width, "; ".join(reasons)))
    return sizing


def worst_efficiency(sizing, design=Design()):
    points = [p for p in sizing.points if math.isclose(p.load, design.efficiency_load)]
    return worst(points, "efficiency")


def optimise(table, corners, design=Design(), high_range=(4000, 14000), low_range=(800, 4000)):
    """The widths that give the highest worst-corner efficiency at the efficiency load and pass every check.

    A grid of 400 um by 200 um finds the region, and a grid of two fingers around its best point
    gives the widths.
    """
    coarse = search(table, corners, design, np.arange(high_range[0], high_range[1] + 1, 400),
                    np.arange(low_range[0], low_range[1] + 1, 200))
    if coarse is None:
        raise SizingError("no pair of widths from %g to %g um and %g to %g um passes the duty margin and "
                          "the leakage budget" % (*high_range, *low_range))
    step = 2 * design.finger_width
    fine = search(table, corners, design,
                  np.arange(coarse.high_width - 400, coarse.high_width + 400 + 1, step),
                  np.arange(max(step, coarse.low_width - 200), coarse.low_width + 200 + 1, step))
    return fine


def search(table, corners, design, high_widths, low_widths):
    best = None
    for high in high_widths:
        for low in low_widths:
            sizing = evaluate(float(high), float(low), table, corners, design)
            if refusals(sizing, design):
                continue
            score = worst_efficiency(sizing, design).efficiency
            if best is None or score > best[0]:
                best = (score, sizing)
    return best[1] if best else None
