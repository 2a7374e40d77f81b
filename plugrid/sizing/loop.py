"""Voltage-mode loop of buck_phase: LC plant, Type III placement, margins, load step and corners."""
import math
import numbers
from dataclasses import dataclass, fields, replace

import numpy as np
from numpy.polynomial import Polynomial

SWITCHING_FREQUENCY = 100e6

# The default input resistor keeps C1 + C2 + C3 near 12 pF (about 8,200 um2 of cap_cmim, half
# the compnet budget) with C2, the smallest, near 1.2 pF, far above wiring parasitics.
DEFAULT_R1 = 20e3


class LoopError(ValueError):
    """A loop request that cannot be placed or measured."""


def _check(owner, name, value, allow_zero=False):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise LoopError("%s %s must be a number, got %r" % (owner, name, value))
    if not math.isfinite(value) or value < 0 or (value == 0 and not allow_zero):
        limit = "non-negative" if allow_zero else "positive"
        raise LoopError("%s %s must be finite and %s, got %r" % (owner, name, limit, value))


def _expect(value, kind, name, optional=False):
    if value is None and optional:
        return
    if not isinstance(value, kind):
        raise LoopError("%s must be a %s, got %r" % (name, kind.__name__, value))


# PARTS
@dataclass(frozen=True)
class Plant:
    """LC filter and modulator, with the power path resistance and the comparator delay."""

    inductance: float
    capacitance: float
    esr: float
    series_resistance: float
    vin: float
    ramp: float
    delay: float

    def __post_init__(self):
        for field in fields(self):
            allow_zero = field.name in ("esr", "series_resistance", "delay")
            _check("plant", field.name, getattr(self, field.name), allow_zero)

    @property
    def resonance(self):
        return 1 / (2 * math.pi * math.sqrt(self.inductance * self.capacitance))

    @property
    def modulator_gain(self):
        return self.vin / self.ramp


@dataclass(frozen=True)
class Compensation:
    """Type III network around the error amp, with the level-up resistor Rpu."""

    r1: float
    r2: float
    r3: float
    c1: float
    c2: float
    c3: float
    rpu: float

    def __post_init__(self):
        for field in fields(self):
            _check("compensation", field.name, getattr(self, field.name))


@dataclass(frozen=True)
class Amplifier:
    """Error amp as one pole, DC gain as a ratio and gain-bandwidth in Hz."""

    dc_gain: float
    gbw: float

    def __post_init__(self):
        for field in fields(self):
            _check("amplifier", field.name, getattr(self, field.name))


def scaled(compensation, resistance_scale, capacitance_scale):
    """The network at a corner of the rppd resistors and cap_cmim capacitors."""
    _expect(compensation, Compensation, "compensation")
    _check("corner", "resistance_scale", resistance_scale)
    _check("corner", "capacitance_scale", capacitance_scale)
    resistors = {name: getattr(compensation, name) * resistance_scale for name in ("r1", "r2", "r3", "rpu")}
    capacitors = {name: getattr(compensation, name) * capacitance_scale for name in ("c1", "c2", "c3")}
    return replace(compensation, **resistors, **capacitors)


# TRANSFER FUNCTIONS
# Polynomials are in x = s / w, w = 1/sqrt(LC), which keeps their coefficients near unity.
def _unit(plant):
    return 1 / math.sqrt(plant.inductance * plant.capacitance)


def _compensator(compensation, amplifier, unit):
    """Numerator and denominator of -Gc, the inverting sign taken out."""
    r1, r2, r3 = compensation.r1, compensation.r2, compensation.r3
    c1, c2, c3 = compensation.c1, compensation.c2, compensation.c3
    x = Polynomial([0, unit])
    feedback_numerator = 1 + r2 * c1 * x
    feedback_denominator = (c1 + c2) * x * (1 + r2 * c1 * c2 / (c1 + c2) * x)
    input_numerator = 1 + (r1 + r3) * c3 * x
    input_denominator = r1 * (1 + r3 * c3 * x)
    numerator = feedback_numerator * input_numerator
    denominator = feedback_denominator * input_denominator
    if amplifier is not None:
        # Rpu sits on the inverting input, so it joins Zi in the noise gain 1 + Zf/Zi'.
        inverse_gain = (1 + x * amplifier.dc_gain / (2 * math.pi * amplifier.gbw)) / amplifier.dc_gain
        noise = denominator + feedback_numerator * (input_numerator + input_denominator / compensation.rpu)
        denominator = denominator + noise * inverse_gain
    scale = np.max(np.abs(denominator.coef))
    return numerator / scale, denominator / scale


def _plant_parts(plant, unit):
    x = Polynomial([0, unit])
    damping = (plant.series_resistance + plant.esr) * plant.capacitance
    denominator = plant.inductance * plant.capacitance * x**2 + damping * x + 1
    esr_zero = 1 + plant.esr * plant.capacitance * x
    return denominator, esr_zero, plant.series_resistance + plant.inductance * x


def loop_gain(plant, compensation, frequencies, amplifier=None):
    """T = -Gc Gvd at the given frequencies, positive at low frequency, with the exact delay."""
    _expect(plant, Plant, "plant")
    _expect(compensation, Compensation, "compensation")
    _expect(amplifier, Amplifier, "amplifier", optional=True)
    try:
        frequencies = np.asarray(frequencies, dtype=float)
    except (TypeError, ValueError):
        raise LoopError("frequencies must be numbers, got %r" % (frequencies,)) from None
    if frequencies.size == 0 or not np.all(np.isfinite(frequencies)) or np.any(frequencies <= 0):
        raise LoopError("frequencies must be finite and positive")
    unit = _unit(plant)
    s = 2j * math.pi * frequencies
    x = s / unit
    numerator, denominator = _compensator(compensation, amplifier, unit)
    plant_denominator, esr_zero, _ = _plant_parts(plant, unit)
    control = plant.modulator_gain * esr_zero(x) / plant_denominator(x) * np.exp(-s * plant.delay)
    return numerator(x) / denominator(x) * control


# PLACEMENT
def place(plant, crossover=5e6, zero_ratio=0.7, poles=(20e6, 50e6), r1=DEFAULT_R1, k=0.5, amplifier=None):
    """Type III network with both zeros at zero_ratio f0, the given poles and |T| = 1 at crossover."""
    _expect(plant, Plant, "plant")
    _expect(amplifier, Amplifier, "amplifier", optional=True)
    _check("placement", "crossover", crossover)
    _check("placement", "zero_ratio", zero_ratio)
    _check("placement", "r1", r1)
    _check("placement", "k", k)
    if not isinstance(poles, (tuple, list)) or len(poles) != 2:
        raise LoopError("placement needs two poles, got %r" % (poles,))
    for pole in poles:
        _check("placement", "pole", pole)
    if crossover >= SWITCHING_FREQUENCY / 2:
        raise LoopError("crossover %.4g Hz is not below half the switching frequency" % crossover)
    zero = zero_ratio * plant.resonance
    if min(poles) <= zero:
        raise LoopError("pole %.4g Hz is not above the zeros at %.4g Hz" % (min(poles), zero))
    zero_time = 1 / (2 * math.pi * zero)
    first_pole_time = 1 / (2 * math.pi * poles[0])
    second_pole_time = 1 / (2 * math.pi * poles[1])

    # R3 AND C3
    r3 = r1 * second_pole_time / (zero_time - second_pole_time)
    c3 = second_pole_time / r3

    # R2, C1 AND C2
    def network(r2):
        c1 = zero_time / r2
        c2 = c1 * first_pole_time / (zero_time - first_pole_time)
        return Compensation(r1, r2, r3, c1, c2, c3, r1 / k)

    def magnitude(r2):
        return abs(loop_gain(plant, network(r2), [crossover], amplifier)[0])

    # With an ideal amplifier -Gc is proportional to R2, so one evaluation gives it exactly.
    r2 = float(r1 / magnitude(r1))
    if amplifier is not None:
        low, high = r2 / 10, r2 * 10
        if not magnitude(low) < 1 < magnitude(high):
            raise LoopError("amplifier %s cannot bring |T| to 1 at %.4g Hz" % (amplifier, crossover))
        for _ in range(100):
            middle = math.sqrt(low * high)
            if magnitude(middle) < 1:
                low = middle
            else:
                high = middle
        r2 = math.sqrt(low * high)
    return network(r2)


# MARGINS
def margins(plant, compensation, amplifier=None):
    """Highest frequency where |T| falls through 1, and the phase margin there, in Hz and degrees."""
    grid = np.logspace(1, 10, 901)
    gain = np.abs(loop_gain(plant, compensation, grid, amplifier))
    falls = np.nonzero((gain[:-1] >= 1) & (gain[1:] < 1))[0]
    if falls.size == 0:
        raise LoopError("loop gain never falls through 1 between %.0e and %.0e Hz" % (grid[0], grid[-1]))
    index = falls[-1]
    low, high = grid[index], grid[index + 1]
    for _ in range(60):
        middle = math.sqrt(low * high)
        if abs(loop_gain(plant, compensation, [middle], amplifier)[0]) >= 1:
            low = middle
        else:
            high = middle
    crossover = math.sqrt(low * high)

    # PHASE
    # Unwrapped from the lowest grid point, where T sits near 0 or -90 degrees.
    path = np.append(grid[: index + 1], crossover)
    phase = np.unwrap(np.angle(loop_gain(plant, compensation, path, amplifier)))
    return crossover, 180 + math.degrees(phase[-1])


# LOAD STEP
def _closed_loop_impedance(plant, compensation, amplifier, unit):
    """Zol / (1 + T) as a ratio of polynomials in x, the delay as a first-order Pade approximant."""
    compensator_numerator, compensator_denominator = _compensator(compensation, amplifier, unit)
    plant_denominator, esr_zero, path = _plant_parts(plant, unit)
    half_delay = Polynomial([0, unit * plant.delay / 2])
    open_loop = plant_denominator * compensator_denominator * (1 + half_delay)
    feedback = plant.modulator_gain * esr_zero * compensator_numerator * (1 - half_delay)
    return path * esr_zero * compensator_denominator * (1 + half_delay), open_loop + feedback


def step(plant, compensation, amplifier=None, current_step=0.06, band=0.009, duration=2e-6):
    """Droop after an ideal load-current step, and the time after which the output stays within band."""
    _expect(plant, Plant, "plant")
    _expect(compensation, Compensation, "compensation")
    _expect(amplifier, Amplifier, "amplifier", optional=True)
    _check("step", "current_step", current_step)
    _check("step", "band", band)
    _check("step", "duration", duration)
    unit = _unit(plant)
    numerator, denominator = _closed_loop_impedance(plant, compensation, amplifier, unit)
    roots = denominator.roots()
    if np.any(roots.real >= 0):
        pole = abs(roots[np.argmax(roots.real)]) * unit / (2 * math.pi)
        raise LoopError("closed loop is unstable, pole at %.4g Hz" % pole)

    # RESIDUES
    # Zcl(s)/s has its poles at s = 0 and the closed-loop roots. Each residue is N/(x D'(x)),
    # the same in x as in s. The closed-loop roots here are simple; a double root would need
    # the derivative of the residue instead, so near-coincident roots are refused.
    separation = np.abs(roots[:, None] - roots[None, :])
    np.fill_diagonal(separation, np.inf)
    if np.min(separation) < 1e-6 * np.max(np.abs(roots)):
        raise LoopError("closed-loop poles nearly coincide, residues would be unreliable")
    residues = numerator(roots) / (roots * denominator.deriv()(roots))
    settled = numerator(0.0) / denominator(0.0)
    times = np.linspace(0, duration, 40001)
    impedance = settled + (residues[None, :] * np.exp(np.outer(times * unit, roots))).sum(axis=1).real
    output = -current_step * impedance

    # DROOP AND RECOVERY
    droop = max(0.0, -float(np.min(output)))
    error = np.abs(output + current_step * settled) - band
    outside = np.nonzero(error > 0)[0]
    if outside.size == 0:
        return droop, 0.0
    last = outside[-1]
    if last == times.size - 1:
        raise LoopError("output is not within %.4g V of its settled value after %.4g s" % (band, duration))
    fraction = error[last] / (error[last] - error[last + 1])
    return droop, float(times[last] + fraction * (times[last + 1] - times[last]))


# CORNERS
FIGURES = ("crossover_hz", "phase_margin_deg", "droop_v", "recovery_s")


def corner_table(plant_by_corner, compensation, scales_by_corner, amplifier_by_corner):
    """One row of crossover, phase margin, droop and recovery for each corner."""
    if not plant_by_corner:
        raise LoopError("no corners given")
    rows = []
    for corner, plant in plant_by_corner.items():
        for name, table in (("scales", scales_by_corner), ("amplifier", amplifier_by_corner)):
            if corner not in table:
                raise LoopError("corner %s has no %s entry" % (corner, name))
        scales = scales_by_corner[corner]
        if not isinstance(scales, (tuple, list)) or len(scales) != 2:
            raise LoopError("corner %s scales must be (resistance, capacitance), got %r" % (corner, scales))
        resistance_scale, capacitance_scale = scales
        network = scaled(compensation, resistance_scale, capacitance_scale)
        amplifier = amplifier_by_corner[corner]
        crossover, phase_margin = margins(plant, network, amplifier)
        droop, recovery = step(plant, network, amplifier)
        rows.append(
            {
                "corner": corner,
                "crossover_hz": crossover,
                "phase_margin_deg": phase_margin,
                "droop_v": droop,
                "recovery_s": recovery,
            }
        )
    return rows


def worst(rows, key, lowest=True):
    """Row with the lowest (or highest) value of one figure, the first one on a tie."""
    if key not in FIGURES:
        raise LoopError("unknown figure %r (known: %s)" % (key, ", ".join(FIGURES)))
    if not rows:
        raise LoopError("no rows to pick the worst %s from" % key)
    for row in rows:
        value = row.get(key)
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
            raise LoopError("row %s has no finite %s" % (row.get("corner", "?"), key))
    pick = min if lowest else max
    return pick(rows, key=lambda row: row[key])
