"""The off-die inductor as a two-branch ladder: series Rdc and L1, then L2 in parallel with R2.

Z(s) = Rdc + s L1 + s L2 R2 / (R2 + s L2). fit() matches the nominal inductance and the Rac of a
given Q at one frequency, and keeps Rdc at DC; subcircuit() writes the ladder as a SPICE subcircuit.
"""
import argparse
import math
import numbers
import re
import sys
from dataclasses import dataclass, fields
from decimal import Decimal
from pathlib import Path

import numpy as np

PROG = "python -m plugrid.sizing.inductor"
SUFFIXES = {"f": -15, "p": -12, "n": -9, "u": -6, "m": -3, "k": 3, "meg": 6, "g": 9}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkg])?$", re.IGNORECASE)
NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")


def _positive(name, value):
    """The value as a float, or a one-line ValueError unless it is a finite number above zero."""
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value) or not value > 0:
        raise ValueError("%s must be a finite number above zero, not %r" % (name, value))
    return float(value)


@dataclass(frozen=True)
class Ladder:
    """Series rdc (ohm) and l1 (H), then l2 (H) in parallel with r2 (ohm)."""
    rdc: float
    l1: float
    l2: float
    r2: float

    def __post_init__(self):
        for field in fields(self):
            object.__setattr__(self, field.name, _positive("ladder " + field.name, getattr(self, field.name)))

    @property
    def dc_inductance(self):
        return self.l1 + self.l2


def fit(inductance, rdc, q, frequency):
    """The ladder whose Im Z / omega is inductance and Re Z is 2 pi f L / q at frequency, and Re Z is rdc at DC."""
    inductance = _positive("inductance", inductance)
    rdc = _positive("rdc", rdc)
    q = _positive("q", q)
    frequency = _positive("frequency", frequency)
    omega = 2.0 * math.pi * frequency
    rac = omega * inductance / q
    if not rac > rdc:
        raise ValueError("Q %g asks for Rac %.4g ohm at %g Hz, not above Rdc %g ohm; no ladder gives that"
                         % (q, rac, frequency, rdc))
    # The corner R2 / (2 pi L2) sits at the frequency because there the branch gives its most loss
    # for its inductance, so the ladder reaches Rac with the smallest L2, the least change of
    # inductance between DC and the frequency.
    l2 = 2.0 * (rac - rdc) / omega
    r2 = omega * l2
    l1 = inductance - l2 / 2.0
    if not l1 > 0:
        raise ValueError("Q %g is so low that L1 = %.4g H would not be positive; no ladder gives that" % (q, l1))
    return Ladder(rdc=rdc, l1=l1, l2=l2, r2=r2)


def fit_arguments(ladder):
    """The inductance, rdc, q and frequency that fit() turns into this ladder (each ladder has one set)."""
    frequency = ladder.r2 / (2.0 * math.pi * ladder.l2)
    inductance = ladder.l1 + ladder.l2 / 2.0
    rac = ladder.rdc + ladder.r2 / 2.0
    return inductance, ladder.rdc, 2.0 * math.pi * frequency * inductance / rac, frequency


def impedance(ladder, frequency):
    """Complex Z at frequency in Hz (a number or a numpy array of numbers not below zero)."""
    f = np.asarray(frequency, dtype=float)
    if not np.all(np.isfinite(f)) or np.any(f < 0):
        raise ValueError("frequencies must be finite and not below zero")
    s = 2j * np.pi * f
    z = ladder.rdc + s * ladder.l1 + s * ladder.l2 * ladder.r2 / (ladder.r2 + s * ladder.l2)
    return complex(z) if z.ndim == 0 else z


def ac_resistance(ladder, frequency):
    """Re Z at frequency in Hz."""
    return np.real(impedance(ladder, frequency))


def quality(inductance, rac, frequency):
    """Q = 2 pi f L / Rac with the nominal inductance, the definition the project uses."""
    return (2.0 * math.pi * _positive("frequency", frequency) * _positive("inductance", inductance)
            / _positive("rac", rac))


def spice_number(text):
    """A float from a plain number or one with a SPICE suffix f p n u m k meg g (any case)."""
    match = NUMBER.match(text.strip())
    if not match:
        raise ValueError("garbled number %r" % text)
    mantissa, suffix = match.groups()
    value = float(Decimal(mantissa).scaleb(SUFFIXES[suffix.lower()] if suffix else 0))
    if not math.isfinite(value):
        raise ValueError("number %r is out of range" % text)
    return value


def spice_format(value):
    """Twelve significant digits, plain from 0.001 to 999.999..., with a SPICE suffix outside."""
    number = Decimal("%.12g" % value)
    exponent = number.adjusted()
    if -3 <= exponent < 3 or number == 0:
        return format(number.normalize(), "f")
    group = min(max(3 * (exponent // 3), -15), 9)
    suffix = {v: k for k, v in SUFFIXES.items()}[group]
    return format(number.scaleb(-group).normalize(), "f") + suffix


def subcircuit(ladder, name):
    """SPICE text of the ladder as `.subckt name a b`, headed by the command that writes it."""
    if not NAME.match(name):
        raise ValueError("subcircuit name %r is not one SPICE word" % name)
    inductance, rdc, q, frequency = fit_arguments(ladder)
    command = "%s --inductance %s --rdc %s --q %s --frequency %s --name %s" % (
        PROG, spice_format(inductance), spice_format(rdc), spice_format(q), spice_format(frequency), name)
    return """\
* {name}: L {inductance} H, Rdc {rdc} ohm, Q {q} at {frequency} Hz, as a two-branch ladder
* generated by `{prog}` with the arguments (and -o naming this file):
*   {arguments}
* Z = Rdc + s L1 + s L2 R2 / (R2 + s L2); the corner R2 / (2 pi L2) sits at {frequency} Hz
.subckt {name} a b
rdc a n1 {ladder.rdc:.12g}
l1 n1 n2 {ladder.l1:.12g}
l2 n2 b {ladder.l2:.12g}
r2 n2 b {ladder.r2:.12g}
.ends {name}
""".format(name=name, inductance=spice_format(inductance), rdc=spice_format(rdc), q=spice_format(q),
           frequency=spice_format(frequency), prog=PROG, arguments=command[len(PROG) + 1:], ladder=ladder)


class _Parser(argparse.ArgumentParser):
    def error(self, message):
        self.exit(2, "%s: %s\n" % (self.prog, message))


def _number(text):
    try:
        return spice_number(text)
    except ValueError as error:
        raise argparse.ArgumentTypeError(str(error)) from error


def main(argv=None):
    parser = _Parser(prog=PROG, description=__doc__.splitlines()[0])
    parser.add_argument("--inductance", type=_number, required=True, help="nominal inductance in H, e.g. 20n")
    parser.add_argument("--rdc", type=_number, required=True, help="resistance at DC in ohm")
    parser.add_argument("--q", type=_number, required=True, help="2 pi f L / Rac at the frequency")
    parser.add_argument("--frequency", type=_number, required=True, help="in Hz, e.g. 100meg")
    parser.add_argument("--name", required=True, help="name of the subcircuit")
    parser.add_argument("-o", "--output", required=True, help="SPICE file to write")
    args = parser.parse_args(argv)
    try:
        ladder = fit(args.inductance, args.rdc, args.q, args.frequency)
        text = subcircuit(ladder, args.name)
    except ValueError as error:
        parser.error(str(error))
    try:
        output = Path(args.output)
        output.parent.mkdir(parents=True, exist_ok=True)
        output.write_text(text)
    except OSError as error:
        sys.stderr.write("%s: cannot write %s: %s\n" % (PROG, args.output, error))
        return 1
    rac = ac_resistance(ladder, args.frequency)
    sys.stdout.write("rdc = %.6g ohm\nl1 = %.6g nH\nl2 = %.6g nH\nr2 = %.6g ohm\n"
                     "rac = %.6g ohm at %g Hz\ndc inductance l1 + l2 = %.6g nH\nwrote %s\n"
                     % (ladder.rdc, 1e9 * ladder.l1, 1e9 * ladder.l2, ladder.r2, rac, args.frequency,
                        1e9 * ladder.dc_inductance, output))
    return 0


if __name__ == "__main__":
    sys.exit(main())
