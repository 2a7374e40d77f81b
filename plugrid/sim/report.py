"""The second computations' common parts: strict figures, relative differences, inputs, the report and the command line."""
import argparse
import sys
from pathlib import Path

from plugrid.sim import ngspice


class CheckError(ValueError):
    """An input that a check cannot read, or a comparison past its limit."""


def run_figure(text, name, where):
    """The one value printed under name, else CheckError."""
    try:
        return ngspice.figure(text, name, where)
    except ngspice.SimulationError as error:
        raise CheckError(str(error)) from None


def relative_difference(first, second):
    """The difference over the smaller magnitude, so that either order gives the same figure."""
    smaller = min(abs(first), abs(second))
    if smaller == 0:
        raise CheckError("%.4g against %.4g has no relative difference" % (first, second))
    return abs(first - second) / smaller


def comparisons(checks):
    """One line per (name, compare, text) check, "pass" with text(*figures) or "FAIL" with the reason, and
    whether all passed."""
    lines, passed = [], True
    for name, compare, text in checks:
        try:
            figures = compare()
        except CheckError as failure:
            lines.append("%-6s FAIL  %s" % (name, failure))
            passed = False
            continue
        lines.append("%-6s pass  %s" % (name, text(*figures)))
    return lines, passed


def read_inputs(prog, named_paths):
    """The text of each (key, path), or None after one line on standard error."""
    texts = {}
    for key, path in named_paths:
        try:
            texts[key] = Path(path).read_text()
        except (OSError, UnicodeDecodeError) as error:
            sys.stderr.write("%s: cannot read %s: %s\n" % (prog, path, error))
            return None
    return texts


def conclude(prog, lines, passed, path):
    """Print and keep the comparison lines; the exit status of the check."""
    try:
        write(lines, path)
    except OSError as error:
        sys.stderr.write("%s: cannot write %s: %s\n" % (prog, path, error))
        return 2
    return 0 if passed else 1


def write(lines, path=None):
    """Print the lines and, where a path is given, write them there too."""
    text = "\n".join(lines) + "\n"
    sys.stdout.write(text)
    if path:
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        Path(path).write_text(text)


class Parser(argparse.ArgumentParser):
    """A parser whose refusal is one line on standard error with exit status 2."""

    def error(self, message):
        self.exit(2, "%s: %s\n" % (self.prog, message))
