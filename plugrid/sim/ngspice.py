"""One ngspice run in a folder of its own, on one thread, with the kit's .spiceinit beside the deck."""
import os
import re
import shutil
import subprocess
import time
from pathlib import Path

from plugrid.tech import kit


# A "print" line, "name = value", or a "meas" line, "name = value from= ... to= ...".
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s+\w+=.*)?\s*$")


class SimulationError(RuntimeError):
    """A run that failed or cannot give its figure."""


def figure(text, name, where="the run"):
    """The one value that the run printed or measured under name."""
    values = [float(m.group(2)) for m in map(FIGURE.match, text.splitlines()) if m and m.group(1) == name]
    if len(values) != 1:
        raise SimulationError("%s printed %d values of %s where one was expected" % (where, len(values), name))
    return values[0]


def run(deck, folder, timeout=7200):
    """Run the deck text in an emptied folder; the standard output and the wall seconds."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    spiceinit = kit.kit_path("libs.tech", "ngspice", ".spiceinit").read_text()
    (folder / ".spiceinit").write_text(spiceinit + "\nset num_threads=1\n")
    (folder / "deck.cir").write_text(deck)
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    start = time.perf_counter()
    try:
        result = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=folder, env=env,
                                capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise SimulationError("ngspice ran past %d s in %s" % (timeout, folder)) from error
    except OSError as error:
        raise SimulationError("ngspice cannot start: %s" % error) from error
    seconds = time.perf_counter() - start
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "error" in result.stderr.lower():
        raise SimulationError("ngspice failed in %s: %s" % (folder, result.stderr.strip()[-400:]))
    return result.stdout, seconds
