"""Figures of a measurement, printed and kept in a report file."""
import sys
from pathlib import Path


def write(lines, path=None):
    """Print the lines and, where a path is given, write them there too."""
    text = "\n".join(lines) + "\n"
    sys.stdout.write(text)
    if path:
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        Path(path).write_text(text)
