"""The converter benches' start table, from settled runs of the closed loop, and their stress pairs."""
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from plugrid.sim import bridge_bench, ngspice, report
from plugrid.sizing import bridge, devices

PROG = "python -m plugrid.sim.converter"
DECKS = ("benches/steady.sp", "benches/load_step.sp")
STEADY = "benches/steady.sp"
TABLE = "benches/converter_start.inc"
INDUCTOR = "models/inductor_20n.spice"
BRIDGE = "build/merged/bridge.spice"
SCHEMATICS = ("build/netlists/pwm.spice", "build/netlists/erramp.spice", "build/netlists/compnet.spice",
              "build/netlists/levelup.spice")
INSTANCE = "xbridge"
STRESS_BEGIN = "* BEGIN GENERATED STRESS PAIRS"
STRESS_END = "* END GENERATED STRESS PAIRS"
CIRCUIT_END = "* START"

# The decks number the corners in this order; their control blocks find the number from the rail and
# the temperature.
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
LOADS = (0.02, 0.06, 0.1)
PERIOD = 10e-9
CLOCK_EDGE = 0.1e-9
SETTLE_PERIODS = 200
RUN_BEYOND = 1e-9
# The last two recorded edges lie this many periods apart; their states must agree within TOLERANCE.
CHECK_PERIODS = 10
TOLERANCE = {"out": 0.1e-3, "il": 1e-3, "vc": 0.3e-3, "g": 0.3e-3}

# STATE
# Each start value is read at a clock edge; lx is written from il as the operating point's LX.
NODES = (("out", "v(out)"), ("il", "i(vil)"), ("vin", "v(vin)"), ("vdda", "v(vdda)"), ("vc", "v(vc)"),
         ("inn", "v(inn)"), ("inp", "v(inp)"), ("o1", "v(xea.o1)"), ("g", "v(xpwm.g)"), ("x", "v(xpwm.x)"),
         ("ramp", "v(xpwm.ramp)"))
FUNCTIONS = ("out", "lx", "vin", "vdda", "vc", "inn", "inp", "o1", "g", "x", "ramp")


class ConverterError(ngspice.SimulationError):
    """A deck, a netlist or a run that the start table or the stress pairs cannot use."""


# STRESS PAIRS
def stress_pairs(netlist):
    """The bridge's VGS and VDS node pairs, named as the converter decks name the bridge's nets."""
    try:
        pairs = bridge_bench.stress_pairs(bridge_bench.bridge_devices(netlist))
    except bridge_bench.BenchError as error:
        raise ConverterError(str(error)) from None

    def renamed(node):
        return INSTANCE + node[len("xdut"):] if node.startswith("xdut.") else node

    return sorted(tuple(renamed(node) for node in pair) for pair in pairs)


def stress_block(pairs):
    """Control lines that give stress_max_v, the largest VGS or VDS over the window of the deck."""
    lines = ["let stress_each = vector(%d)" % len(pairs)]
    for index, (first, second) in enumerate(pairs):
        lines += ["let stress_pair = abs(%s)" % bridge_bench.voltage(first, second),
                  "meas tran stress_%d max stress_pair from=$&window_start to=$&window_stop" % index,
                  "let stress_each[%d] = stress_%d" % (index, index)]
    return lines + ["let stress_max_v = vecmax(stress_each)"]


def with_stress(text, pairs, where):
    """The deck text with its generated block replaced by the pairs' lines."""
    lines = text.splitlines()
    if lines.count(STRESS_BEGIN) != 1 or lines.count(STRESS_END) != 1:
        raise ConverterError("%s needs one %r and one %r line" % (where, STRESS_BEGIN, STRESS_END))
    begin, end = lines.index(STRESS_BEGIN), lines.index(STRESS_END)
    if end < begin:
        raise ConverterError("%s: the stress block ends before it begins" % where)
    return "\n".join(lines[:begin + 1] + stress_block(pairs) + lines[end:]) + "\n"


# START TABLE
def rdc(inductor):
    """The ladder's series resistance, from the rdc line of the inductor model."""
    path = Path(inductor)
    if not path.exists():
        raise ConverterError("inductor model %s is missing" % path)
    values = [line.split() for line in path.read_text().splitlines() if line.lower().startswith("rdc ")]
    if len(values) != 1 or len(values[0]) != 4:
        raise ConverterError("%s has no single 'rdc a n1 value' line" % path)
    try:
        return float(values[0][3])
    except ValueError:
        raise ConverterError("%s: rdc %r is not a number" % (path, values[0][3])) from None


def circuit(deck_text, where):
    """The steady deck's circuit: its lines after the title and before the start conditions."""
    lines = deck_text.splitlines()
    if CIRCUIT_END not in lines:
        raise ConverterError("%s has no %r line" % (where, CIRCUIT_END))
    return lines[1:lines.index(CIRCUIT_END)]


def rough_start(corner, load, resistance):
    """A start near the settled state, from the sizing's latch duty on a ramp of half the rail."""
    vdd = corner.vdd
    duty = latch_duty(corner.name, load)
    lifted = (0.9 + 0.5 * vdd) / 1.5
    return {"out": 0.9, "lx": 0.9 + resistance * load, "vin": vdd, "vdda": vdd, "vc": duty * vdd / 2,
            "inn": lifted, "inp": lifted, "o1": vdd - 0.47, "g": 0.55, "x": vdd / 3, "ramp": vdd / 2}


def latch_duty(corner, load):
    return bridge.operating_point(*bridge.DRAWN_WIDTHS, devices.load(), corner, load).latch_duty


def edge(k):
    return k * PERIOD + CLOCK_EDGE


def settle_deck(corner, load, paths, start, periods=SETTLE_PERIODS):
    """A long run of the steady deck's circuit from a rough start, reading the state at two late clock edges."""
    libraries = "\n".join([devices.library_lines(corner),
                           ".lib cornerMOShv.lib mos_%s" % corner.process,
                           ".lib cornerDIO.lib dio_%s" % corner.process])
    includes = [".include %s" % Path(path).resolve() for path in (paths.bridge,) + paths.schematics + (paths.inductor,)]
    body = circuit(Path(paths.steady).read_text(), paths.steady)
    # The deck's own load and corner parameters come first in its body, so these follow it.
    lines = ["* settled start of %s at %s and %g mA" % (paths.steady, corner.name, 1e3 * load), libraries,
             ".param vdd=%g" % corner.vdd] + includes + body + [".param iload=%g corner=0" % load]
    nodes = {"out": "out", "lx": "lx", "vin": "vin", "vdda": "vdda", "vc": "vc", "inn": "inn", "inp": "inp",
             "o1": "xea.o1", "g": "xpwm.g", "x": "xpwm.x", "ramp": "xpwm.ramp"}
    lines.append(".ic " + " ".join("v(%s)=%.6g" % (nodes[name], start[name]) for name in FUNCTIONS))
    # The run ends a little after the last edge, where a measure at the final time point could miss it.
    lines += [".options trtol=1", ".control", "tran 10p %g 0 100p" % (edge(periods) + RUN_BEYOND)]
    for k in (periods - CHECK_PERIODS, periods):
        for name, vector in NODES:
            lines.append("meas tran %s_%d find %s at=%g" % (name, k, vector, edge(k)))
        lines.append("meas tran average_%d avg v(out) from=%g to=%g" % (k, edge(k - 1), edge(k)))
    return "\n".join(lines + ["quit", ".endc", ".end", ""])


@dataclass(frozen=True)
class Paths:
    steady: str = STEADY
    bridge: str = BRIDGE
    schematics: tuple = SCHEMATICS
    inductor: str = INDUCTOR


def settle(corner_name, load, paths, folder, periods=SETTLE_PERIODS):
    """The settled state at one corner and load, from a long run of the closed loop in its own folder."""
    corner = devices.corner_named(corner_name)
    resistance = rdc(paths.inductor)
    deck = settle_deck(corner, load, paths, rough_start(corner, load, resistance), periods)
    where = "the settling run at %s and %g mA" % (corner_name, 1e3 * load)
    output, seconds = ngspice.run(deck, folder, timeout=7200)
    state = settled_state(output, where, resistance, periods)
    state["seconds"] = seconds
    return state


def settled_state(output, where, resistance, periods=SETTLE_PERIODS):
    """The state at the last recorded edge, refused unless the edge CHECK_PERIODS before it agrees."""
    if output.count("Doing analysis") != 1:
        raise ConverterError("%s ran %d analyses where one was expected" % (where, output.count("Doing analysis")))
    early, late = periods - CHECK_PERIODS, periods
    state = {name: ngspice.figure(output, "%s_%d" % (name, late), where) for name, _ in NODES}
    for name, limit in TOLERANCE.items():
        moved = state[name] - ngspice.figure(output, "%s_%d" % (name, early), where)
        if abs(moved) > limit:
            raise ConverterError("%s is not settled: %s moved %.4g over the last %d periods (limit %.4g)"
                                 % (where, name, moved, CHECK_PERIODS, limit))
    state["lx"] = state["out"] + resistance * state["il"]
    return state


def function_line(name, states):
    """A .func of (corner, load) that gives the state of the nearest load at the deck's corner."""
    def by_load(corner):
        values = [states[(corner, load)][name] for load in LOADS]
        cuts = [(LOADS[k] + LOADS[k + 1]) / 2 for k in range(len(LOADS) - 1)]
        expression = "%.6g" % values[-1]
        for cut, value in reversed(list(zip(cuts, values))):
            expression = "load < %g ? %.6g : %s" % (cut, value, expression)
        return "(%s)" % expression

    expression = "0"
    for index in reversed(range(len(CORNERS))):
        expression = "corner == %d ? %s : %s" % (index, by_load(CORNERS[index]), expression)
    return ".func start_%s(corner, load) {%s}" % (name, expression)


def table_text(states, command):
    missing = [(corner, load) for corner in CORNERS for load in LOADS if (corner, load) not in states]
    if missing:
        raise ConverterError("the start table lacks %s" % ", ".join("%s at %g mA" % (c, 1e3 * l) for c, l in missing))
    lines = ["* Start table of the converter benches, generated by `%s`; regenerate rather than edit." % command,
             "* Each value is the state at the clock edge after %d periods of the steady deck's closed loop" % SETTLE_PERIODS,
             "* at that corner and load, from a start on the sizing's latch duty.",
             "* Corners: %s. Loads: %s mA, the nearest taken." % (
                 ", ".join("%d %s" % (k, name) for k, name in enumerate(CORNERS)),
                 ", ".join("%g" % (1e3 * load) for load in LOADS))]
    return "\n".join(lines + [function_line(name, states) for name in FUNCTIONS]) + "\n"


def build_table(paths, folder, jobs):
    points = [(corner, load) for corner in CORNERS for load in LOADS]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        found = list(pool.map(lambda point: settle(point[0], point[1], paths, Path(folder) / (
            "%s_%dma" % (point[0], round(1e3 * point[1])))), points))
    return dict(zip(points, found))


# COST
COST_LOAD = 0.06
COST_STOP = 300.1e-9


def device_count(netlist_text, cell):
    """Element lines of the cell's subcircuit by kind: the model of each X instance, and R and C."""
    inside, counts = False, {}
    for line in netlist_text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if not inside or words[0].startswith("."):
            continue
        letter = words[0][0].lower()
        if letter == "x":
            plain = [word for word in words[1:] if "=" not in word]
            if not plain:
                raise ConverterError("%s: instance %s names no model" % (cell, words[0]))
            kind = plain[-1]
        elif letter in "rc":
            kind = {"r": "resistor", "c": "capacitor"}[letter]
        else:
            raise ConverterError("%s: element %s is neither an instance nor R or C" % (cell, words[0]))
        counts[kind] = counts.get(kind, 0) + 1
    if not counts:
        raise ConverterError("no element of %s found" % cell)
    return counts


def cost_deck(paths, table):
    """The steady deck's circuit and start at tt and 60 mA for its own 300 ns, with nothing measured."""
    corner = devices.corner_named("tt")
    text = Path(paths.steady).read_text()
    lines = text.splitlines()
    if ".control" not in lines:
        raise ConverterError("%s has no .control line" % paths.steady)
    libraries = "\n".join([devices.library_lines(corner), ".lib cornerMOShv.lib mos_%s" % corner.process,
                           ".lib cornerDIO.lib dio_%s" % corner.process])
    includes = [".include %s" % Path(path).resolve()
                for path in (paths.bridge,) + paths.schematics + (paths.inductor, table)]
    body = lines[1:lines.index(".control")]
    return "\n".join(["* cost of %s at tt and %g mA" % (paths.steady, 1e3 * COST_LOAD), libraries,
                      ".param vdd=%g" % corner.vdd] + includes + body +
                     [".param iload=%g corner=0" % COST_LOAD, ".control", "tran 10p %g 0 100p" % COST_STOP,
                      "quit", ".endc", ".end", ""])


def cost(paths, table, folder):
    """Device counts of the closed loop's cells and its wall seconds per simulated us on one thread."""
    cells = [("bridge", paths.bridge)] + [(Path(path).stem, path) for path in paths.schematics]
    counts = {name: device_count(Path(path).read_text(), name) for name, path in cells}
    output, seconds = ngspice.run(cost_deck(paths, table), Path(folder) / "cost", timeout=7200)
    if output.count("Doing analysis") != 1:
        raise ConverterError("the cost run ran %d analyses where one was expected" % output.count("Doing analysis"))
    return counts, seconds / (COST_STOP * 1e6)


def cost_lines(counts, per_us):
    lines = []
    for name, found in counts.items():
        lines.append("%-8s %4d elements: %s" % (name, sum(found.values()),
                                               ", ".join("%d %s" % (n, kind) for kind, n in sorted(found.items()))))
    total = sum(sum(found.values()) for found in counts.values())
    lines += ["closed loop %d elements" % total,
              "steady deck at tt and %g mA: %.1f s/us, 100 ps maximum step, trtol=1, one thread"
              % (1e3 * COST_LOAD, per_us)]
    return lines


# COMMAND
def parse(argv):
    parser = report.Parser(prog=PROG, allow_abbrev=False, description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    start = commands.add_parser("start", allow_abbrev=False, help="write the start table from settled runs")
    start.add_argument("--table", default=TABLE)
    start.add_argument("--folder", default="build/converter_start")
    start.add_argument("--jobs", type=int, default=4)
    price = commands.add_parser("cost", allow_abbrev=False, help="count the devices and time the steady deck")
    price.add_argument("--table", default=TABLE)
    price.add_argument("--folder", default="build/converter_cost")
    price.add_argument("--report", default="build/converter_cost/report.txt")
    stress = commands.add_parser("stress", allow_abbrev=False, help="write the stress pairs into the decks")
    stress.add_argument("--bridge", default=BRIDGE)
    stress.add_argument("decks", nargs="*", default=list(DECKS))
    return parser.parse_args(argv)


def main(argv=None):
    args = parse(sys.argv[1:] if argv is None else argv)
    try:
        if args.command == "start":
            if args.jobs < 1:
                sys.stderr.write("%s: --jobs must be at least 1\n" % PROG)
                return 2
            states = build_table(Paths(), args.folder, args.jobs)
            Path(args.table).write_text(table_text(states, "make converter_start"))
            for (corner, load), state in states.items():
                print("%-8s %5.0f mA  out %.5f V  il %.2f mA  vc %.4f V  %.0f s" % (
                    corner, 1e3 * load, state["out"], 1e3 * state["il"], state["vc"], state["seconds"]))
        elif args.command == "cost":
            counts, per_us = cost(Paths(), args.table, args.folder)
            report.write(cost_lines(counts, per_us), args.report)
        else:
            pairs = stress_pairs(args.bridge)
            texts = {deck: with_stress(Path(deck).read_text(), pairs, deck) for deck in args.decks}
            for deck, text in texts.items():
                if Path(deck).read_text() != text:
                    Path(deck).write_text(text)
            print("%d stress pairs in %s" % (len(pairs), ", ".join(args.decks)))
    except (ngspice.SimulationError, OSError, devices.DeviceTableError) as error:
        sys.stderr.write("%s: %s\n" % (PROG, error))
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
