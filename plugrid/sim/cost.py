"""Cost of simulating the two power switches: device counts, time points and seconds per simulated microsecond."""
import argparse
import re
import sys
from pathlib import Path

from plugrid.sim import ngspice, report
from plugrid.tech import kit

DEVICE = re.compile(r"^[XxMm]\S*\s.*\b(sg13_lv_nmos|sg13_lv_pmos)\b")
CAPACITOR = re.compile(r"^[Cc]\S*\s")
RESISTOR = re.compile(r"^[Rr]\S*\s")
MEASURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)")
TIMEPOINTS = re.compile(r"^\s*Transient timepoints\s*=\s*(\d+)\s*$", re.MULTILINE)
ANALYSIS = "Doing analysis"
CELLS = ("hs_switch", "ls_switch")
FIGURES = ("vout_avg", "il_avg", "lx_max", "lx_min", "iin_avg")
VIN = 1.2

# TRANSIENT SETTINGS
# default is ngspice's own maximum step, which for .tran 10p is 10 ps. budget is the plan's
# setting for every converter bench, and fine is the reltol 1e-4 reference it is checked against.
STEPS = {
    "default": ("", ""),
    "budget": (" 0 100p", ".options trtol=1"),
    "fine": ("", ".options reltol=1e-4"),
}


class CostError(ngspice.SimulationError):
    """A netlist or a run that cannot give a figure."""


def count_devices(path):
    """Count the MOS instances and the capacitors and resistors of a netlist, refusing lines it cannot read."""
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


def deck(netlists, stop_ns, step="budget"):
    if step not in STEPS:
        raise CostError("unknown step setting %s (known: %s)" % (step, ", ".join(STEPS)))
    maximum, options = STEPS[step]
    includes = "\n".join(".include %s" % Path(p).resolve() for p in netlists)
    return """* switch pair at 100 MHz into the off-die filter, 60 mA, {step} step
{includes}
.lib cornerMOSlv.lib mos_tt
.temp 27
vin vin 0 {vin}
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
.options acct
{options}
.tran 10p {stop}n{maximum} uic
.meas tran vout_avg avg v(vout) from={half}n to={stop}n
.meas tran il_avg avg i(l1) from={half}n to={stop}n
.meas tran lx_max max v(lx) from={half}n to={stop}n
.meas tran lx_min min v(lx) from={half}n to={stop}n
.meas tran iin_avg avg i(vin) from={half}n to={stop}n
.end
""".format(includes=includes, stop=stop_ns, half=stop_ns / 2, step=step, vin=VIN,
           maximum=maximum, options=options)


def run(name, netlists, stop_ns, folder, step="budget"):
    """One transient in its own folder on one thread: wall seconds, time points and the figures."""
    folder = Path(folder) / name
    output, seconds = ngspice.run(deck(netlists, stop_ns, step), folder)
    points = parse_log(output, folder / "ngspice.log")
    return seconds, points, parse_measures(output)


def parse_log(text, where="the log"):
    """The accepted transient time points of a log that ran exactly one analysis."""
    analyses = text.count(ANALYSIS)
    if analyses != 1:
        raise CostError("%s holds %d analyses where one was run for" % (where, analyses))
    points = TIMEPOINTS.findall(text)
    if len(points) != 1:
        raise CostError("%s gives no single count of transient time points" % where)
    return int(points[0])


def parse_measures(text):
    figures = {}
    for line in text.splitlines():
        match = MEASURE.match(line)
        if match and match.group(1) in FIGURES:
            figures[match.group(1)] = float(match.group(2))
    missing = [k for k in FIGURES if k not in figures]
    if missing:
        raise CostError("ngspice printed no %s" % ", ".join(missing))
    figures["pin"] = -VIN * figures["iin_avg"]
    return figures


def step_errors(coarse, fine):
    """Differences of a run from its fine-step reference, in mV, mA and mW."""
    return {"vout_mv": 1000 * (coarse["vout_avg"] - fine["vout_avg"]),
            "il_ma": 1000 * (coarse["il_avg"] - fine["il_avg"]),
            "lx_min_mv": 1000 * (coarse["lx_min"] - fine["lx_min"]),
            "pin_mw": 1000 * (coarse["pin"] - fine["pin"])}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m plugrid.sim.cost", description=__doc__)
    parser.add_argument("--netlists", nargs="+", metavar="LABEL=FOLDER",
                        default=["unmerged=build/extracted", "merged=build/merged", "schematic=build/netlists"],
                        help="folders that hold hs_switch.spice and ls_switch.spice")
    parser.add_argument("--steps", nargs="+", default=["default", "budget"], choices=sorted(STEPS))
    parser.add_argument("--fine", default="merged", help="the netlist that also runs with the fine step")
    parser.add_argument("--stop-ns", type=float, default=200.0)
    parser.add_argument("--folder", default="build/budget")
    parser.add_argument("--report", default=None)
    args = parser.parse_args(argv)
    lines = []
    try:
        sets = []
        for item in args.netlists:
            label, sep, folder = item.partition("=")
            if not sep or not label or not folder:
                raise CostError("%r is not LABEL=FOLDER" % item)
            sets.append((label, [Path(folder) / ("%s.spice" % cell) for cell in CELLS]))
        if args.fine and args.fine not in [label for label, _ in sets]:
            raise CostError("the fine-step netlist %s is not among the runs" % args.fine)
        results = {}
        for label, netlists in sets:
            counts = [count_devices(p) for p in netlists]
            lines.append("%s: hs_switch %d MOS instances and %d capacitors and resistors, ls_switch %d and %d"
                         % (label, counts[0][0], counts[0][1], counts[1][0], counts[1][1]))
            steps = list(args.steps) + (["fine"] if label == args.fine and "fine" not in args.steps else [])
            for step in steps:
                seconds, points, figures = run("%s_%s" % (label, step), netlists, args.stop_ns, args.folder, step)
                results[label, step] = figures
                lines.append("%s, %s step: %.1f s for %g ns on one core, %.1f s per simulated us, %d time points; "
                             "vout %.5f V, inductor %.3f mA, LX %.4f to %.4f V, input %.3f mW"
                             % (label, step, seconds, args.stop_ns, seconds / (args.stop_ns / 1000.0), points,
                                figures["vout_avg"], 1000 * figures["il_avg"], figures["lx_min"],
                                figures["lx_max"], 1000 * figures["pin"]))
        if args.fine:
            for step in args.steps:
                if step == "fine":
                    continue
                errors = step_errors(results[args.fine, step], results[args.fine, "fine"])
                lines.append("%s, %s step against the fine step: vout %+.4f mV, inductor %+.4f mA, "
                             "LX minimum %+.2f mV, input power %+.4f mW"
                             % (args.fine, step, errors["vout_mv"], errors["il_ma"], errors["lx_min_mv"],
                                errors["pin_mw"]))
    except (ngspice.SimulationError, kit.KitError) as error:
        sys.stderr.write("cost: %s\n" % error)
        return 1
    report.write(lines, args.report)
    return 0


if __name__ == "__main__":
    sys.exit(main())
