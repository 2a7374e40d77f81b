"""Cost of simulating the two power switches: device counts and seconds per simulated microsecond."""
import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from plugrid.tech import kit

DEVICE = re.compile(r"^[XxMm]\S*\s.*\b(sg13_lv_nmos|sg13_lv_pmos)\b")
CAPACITOR = re.compile(r"^[Cc]\S*\s")
RESISTOR = re.compile(r"^[Rr]\S*\s")
MEASURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)")
CELLS = ("hs_switch", "ls_switch")


class CostError(RuntimeError):
    """A netlist or a run that cannot give a figure."""


def count_devices(path):
    """Count the MOS devices and the capacitors and resistors of a netlist, refusing lines it cannot read."""
    path = Path(path)
    if not path.exists():
        raise CostError("netlist %s is missing" % path)
    devices = passives = 0
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith(("*", ".")):
            continue
        if DEVICE.match(text):
            devices += 1
        elif (CAPACITOR.match(text) or RESISTOR.match(text)) and len(text.split()) >= 4:
            passives += 1
        elif text.startswith("+"):
            raise CostError("%s:%d: continuation lines are not read here" % (path, number))
        else:
            raise CostError("%s:%d: unknown line %r" % (path, number, text[:60]))
    if devices == 0:
        raise CostError("%s holds no sg13_lv MOS device" % path)
    return devices, passives


def deck(netlists, stop_ns):
    includes = "\n".join(".include %s" % Path(p).resolve() for p in netlists)
    return """* switch pair at 100 MHz into the off-die filter, 60 mA
{includes}
.lib cornerMOSlv.lib mos_tt
.temp 27
vin vin 0 1.2
* high side on from 0.05 to 7.6 ns and low side on from 7.8 to 9.85 ns, 150 ps between edges
vgp gp 0 pulse(1.2 0 0 50p 50p 7.55n 10n)
vgn gn 0 pulse(0 1.2 7.75n 50p 50p 2.05n 10n)
xhs lx gp vin vin hs_switch
xls lx gn 0 0 ls_switch
l1 lx n1 20n ic=60m
r1 n1 vout 0.15
c1 vout n2 100n ic=0.9
r2 n2 0 10m
iload vout 0 60m
.tran 10p {stop}n uic
.meas tran vout_avg avg v(vout) from={half}n to={stop}n
.meas tran il_avg avg i(l1) from={half}n to={stop}n
.meas tran lx_max max v(lx) from={half}n to={stop}n
.meas tran lx_min min v(lx) from={half}n to={stop}n
.control
run
.endc
.end
""".format(includes=includes, stop=stop_ns, half=stop_ns / 2)


def run(name, netlists, stop_ns, folder):
    folder = Path(folder) / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    spiceinit = kit.kit_path("libs.tech", "ngspice", ".spiceinit").read_text()
    (folder / ".spiceinit").write_text(spiceinit + "\nset num_threads=1\n")
    (folder / "deck.cir").write_text(deck(netlists, stop_ns))
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    start = time.perf_counter()
    result = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=folder, env=env,
                            capture_output=True, text=True, timeout=7200)
    seconds = time.perf_counter() - start
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "error" in result.stderr.lower():
        raise CostError("ngspice failed in %s: %s" % (folder, result.stderr.strip()[-400:]))
    return seconds, parse_measures(result.stdout)


def parse_measures(text):
    figures = {}
    for line in text.splitlines():
        match = MEASURE.match(line)
        if match and match.group(1) in ("vout_avg", "il_avg", "lx_max", "lx_min"):
            figures[match.group(1)] = float(match.group(2))
    missing = [k for k in ("vout_avg", "il_avg", "lx_max", "lx_min") if k not in figures]
    if missing:
        raise CostError("ngspice printed no %s" % ", ".join(missing))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m plugrid.sim.cost", description=__doc__)
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--schematic", default="build/netlists")
    parser.add_argument("--stop-ns", type=float, default=200.0)
    parser.add_argument("--folder", default="build/budget")
    parser.add_argument("--report", default=None)
    args = parser.parse_args(argv)
    lines = []
    try:
        for label, folder in (("extracted", args.extracted), ("schematic", args.schematic)):
            netlists = [Path(folder) / ("%s.spice" % cell) for cell in CELLS]
            counts = [count_devices(p) for p in netlists]
            seconds, figures = run(label, netlists, args.stop_ns, args.folder)
            per_us = seconds / (args.stop_ns / 1000.0)
            for cell, (devices, passives) in zip(CELLS, counts):
                lines.append("%s %s: %d MOS devices, %d capacitors and resistors" % (label, cell, devices, passives))
            lines.append("%s: %.1f s for %g ns on one core, %.0f s per simulated us; "
                         "vout %.4f V, inductor %.1f mA, LX %.3f to %.3f V"
                         % (label, seconds, args.stop_ns, per_us, figures["vout_avg"],
                            1000 * figures["il_avg"], figures["lx_min"], figures["lx_max"]))
    except (CostError, kit.KitError, subprocess.TimeoutExpired) as error:
        sys.stderr.write("cost: %s\n" % error)
        return 1
    text = "\n".join(lines) + "\n"
    sys.stdout.write(text)
    if args.report:
        Path(args.report).parent.mkdir(parents=True, exist_ok=True)
        Path(args.report).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
