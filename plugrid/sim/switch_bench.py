"""Benches of one extracted switch at tt: on-resistance between its ports and off-state drain capacitance."""
import argparse
import sys
from pathlib import Path

from plugrid.sim import extracted, ngspice, report
from plugrid.tech import kit

VGS = 1.2
VDS = 0.05
VDRAIN_OFF = 0.6
FREQUENCY = 1e6
RON_LIMIT_PCT = 3.0


class BenchError(ngspice.SimulationError):
    """A bench that cannot give its figure."""


def polarity(netlist_path):
    """nmos or pmos, from the model of the netlist's MOS instances."""
    models = {device.model for device in extracted.read(netlist_path).devices}
    kinds = {model.rsplit("_", 1)[-1] for model in models}
    if len(kinds) != 1 or not kinds <= {"nmos", "pmos"}:
        raise BenchError("%s is not one switch of one polarity (models: %s)"
                         % (netlist_path, ", ".join(sorted(models)) or "none"))
    return kinds.pop()


def deck(netlist_path, cell, kind, bench):
    """A deck that prints ron in ohm (bench "ron") or cd in farad (bench "cd")."""
    rail = VGS if kind == "pmos" else 0.0
    if bench == "ron":
        gate = 0.0 if kind == "pmos" else VGS
        drain = rail - VDS if kind == "pmos" else VDS
        analysis = "op\nlet ron = %g / abs(i(vd))" % VDS
        source = "vd d 0 %g" % drain
    elif bench == "cd":
        gate = rail
        analysis = "ac lin 1 %g %g\nlet cd = -imag(i(vd)) / (2 * pi * %g)" % (FREQUENCY, FREQUENCY, FREQUENCY)
        source = "vd d 0 dc %g ac 1" % VDRAIN_OFF
    else:
        raise BenchError("unknown bench %s" % bench)
    return """* {cell}: {bench} at tt, 27 C
.include {netlist}
.lib cornerMOSlv.lib mos_tt
.temp 27
{source}
vg g 0 {gate}
vs s 0 {rail}
xdut d g s s {cell}
.control
{analysis}
print {figure}
quit
.endc
.end
""".format(cell=cell, bench=bench, netlist=Path(netlist_path).resolve(), source=source, gate=gate,
           rail=rail, analysis=analysis, figure=bench)


def run(netlist_path, cell, bench, folder, kind=None):
    """One operating point or AC run in its own folder on one thread; the figure it prints."""
    kind = kind or polarity(netlist_path)
    output, _ = ngspice.run(deck(netlist_path, cell, kind, bench), folder, timeout=600)
    return parse(output, bench)


def parse(text, name):
    try:
        value = ngspice.figure(text, name)
    except ngspice.SimulationError as error:
        raise BenchError(str(error)) from None
    if not value > 0:
        raise BenchError("%s = %g is not a positive figure" % (name, value))
    return value


def deviation_pct(value, reference):
    return 100.0 * (value / reference - 1.0)


def within_limit(value, reference, limit=RON_LIMIT_PCT):
    return abs(deviation_pct(value, reference)) <= limit


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m plugrid.sim.switch_bench", description=__doc__)
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--c", default="build/extracted", help="folder of Magic's \"c\" netlists")
    parser.add_argument("--rc", default="build/extracted_rc", help="folder of Magic's \"rc\" netlists")
    parser.add_argument("--merged", default="build/merged", help="folder of the project's netlists")
    parser.add_argument("--folder", default="build/switch_bench")
    parser.add_argument("--report", default=None)
    args = parser.parse_args(argv)
    lines = []
    status = 0
    try:
        for cell in args.cells:
            folder = Path(args.folder) / cell
            folder.mkdir(parents=True, exist_ok=True)
            # The channel alone: the fingers merged and no wiring resistance.
            text, _, _ = extracted.merged_netlist(Path(args.c) / ("%s.spice" % cell))
            channel_netlist = folder / "channel.spice"
            channel_netlist.write_text(text)
            project = Path(args.merged) / ("%s.spice" % cell)
            magic_rc = Path(args.rc) / ("%s.spice" % cell)
            magic_c = Path(args.c) / ("%s.spice" % cell)
            ron = {label: run(path, cell, "ron", folder / ("ron_" + label))
                   for label, path in (("project", project), ("magic_rc", magic_rc), ("channel", channel_netlist))}
            cd = {label: run(path, cell, "cd", folder / ("cd_" + label))
                  for label, path in (("project", project), ("magic_c", magic_c))}
            deviation = deviation_pct(ron["project"], ron["magic_rc"])
            verdict = "pass" if within_limit(ron["project"], ron["magic_rc"]) else "FAIL"
            if verdict == "FAIL":
                status = 1
            lines.append("%s: on-resistance %.4f ohm on the project's netlist, %.4f ohm on Magic's rc netlist "
                         "(%+.2f%%, limit %g%%, %s); channel alone %.4f ohm, so the wiring is %.1f%% of the total"
                         % (cell, ron["project"], ron["magic_rc"], deviation, RON_LIMIT_PCT, verdict,
                            ron["channel"], 100.0 * (1.0 - ron["channel"] / ron["magic_rc"])))
            lines.append("%s: off-state drain capacitance at %g V, %.4f pF on the project's netlist, "
                         "%.4f pF on Magic's c netlist (%+.4f%%)"
                         % (cell, VDRAIN_OFF, 1e12 * cd["project"], 1e12 * cd["magic_c"],
                            deviation_pct(cd["project"], cd["magic_c"])))
    except (ngspice.SimulationError, extracted.NetlistError, kit.KitError) as error:
        sys.stderr.write("switch_bench: %s\n" % error)
        return 1
    report.write(lines, args.report)
    return status


if __name__ == "__main__":
    sys.exit(main())
