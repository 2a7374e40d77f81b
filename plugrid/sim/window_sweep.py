"""Dead-time windows of the bridge, swept with the two driver inputs fed apart.

The dead-time cell's output stages are cut from a flat bridge netlist, and the bench drives hs_in
and ls_in itself. On the rising edge ls_in rises at the PWM edge and hs_in falls a skew later; on
the falling edge hs_in rises at the PWM edge and ls_in falls a skew later. Each sweep point is one
run of the bridge bench's switching deck, with only the swept edge moved.

The overlap edge of an edge type is the dead time at which the peak input current from the rail
source, taken over the 1 ns after the first of the two driver inputs moves, first exceeds its value
at the longest swept dead time by 50 mA, going from long dead times to short ones. The stress edge
is the dead time at which the largest VGS or VDS of any bridge device on that half period first
reaches the stress limit of the limits file, going to longer dead times from the least stressed
sweep point. Both are interpolated linearly between sweep points, and an edge that the sweep does
not reach has no number.
"""
import argparse
import datetime
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from plugrid.sim import bridge_bench, extracted, ngspice, report
from plugrid.sizing import devices
from plugrid.tech import kit

DRIVER_INPUTS = ("hs_in", "ls_in")
EDGE_TYPES = ("rising", "falling")
OVERLAP_CURRENT = 0.05
CURRENT_WINDOW = 1e-9
# Skews in ps: of hs_in's fall behind ls_in's rise on the rising edge, of ls_in's fall behind hs_in's
# rise on the falling edge. On the merged bridge of 2026-12-20 the rising dead time at the gates was
# the skew plus 42 to 69 ps, held at 11 to 18 ps by the interlock from a skew of about -100 ps down,
# and the falling one the skew less 41 to 54 ps. The edge not swept keeps its rest skew, clear of
# shoot-through.
SKEWS = {"rising": (-150.0, -100.0, -50.0, -25.0, 0.0, 25.0, 50.0, 75.0, 100.0, 150.0),
         "falling": (-90.0, -40.0, 0.0, 40.0, 80.0, 120.0, 160.0, 200.0, 240.0, 300.0)}
REST_SKEWS = {"rising": 0.0, "falling": 240.0}
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot", "sf", "fs")
VARIANT = "bridge_inputs_fed.spice"


class WindowError(bridge_bench.BenchError):
    """A netlist, sweep or run the window sweep cannot use."""


# NETLIST VARIANT
def driver_input(node):
    """The driver input a node of the bridge belongs to, such as hs_in for hs_in__XM14, or None."""
    net = extracted.root(node.lower())
    return net if net in DRIVER_INPUTS else None


def element_nodes(words, where):
    head = words[0][0].lower()
    if head in "rc":
        return words[1:3]
    if head == "x":
        model_at = next((k for k, word in enumerate(words) if "=" in word), len(words)) - 1
        return words[1:model_at]
    raise WindowError("%s: unknown line %r" % (where, " ".join(words)[:60]))


def open_inputs(text, where="the netlist"):
    """The flat bridge netlist with the dead-time cell's output stages cut, and the instances cut.

    Every MOS of the bridge whose drain or source is hs_in or ls_in, or a lumped node of them such
    as hs_in__XM14, goes, and with them the lump resistors left alone on their terminal nodes.
    """
    try:
        lines = extracted.logical_lines(text, where)
    except extracted.NetlistError as error:
        raise WindowError(str(error)) from None
    inside = False
    kept, removed, seen = [], [], set()
    cut = {name: [] for name in DRIVER_INPUTS}
    for number, line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1].lower() == bridge_bench.CELL
        elif head == ".ends":
            inside = False
        elif inside:
            nodes = element_nodes(words, "%s:%d" % (where, number))
            seen.update(filter(None, map(driver_input, nodes)))
            model = words[len(nodes) + 1].lower() if head[0] == "x" else ""
            if model in extracted.MOS_MODELS and len(nodes) != 4:
                raise WindowError("%s:%d: MOS %s has %d nodes where 4 were expected"
                                  % (where, number, words[0], len(nodes)))
            driven = [driver_input(node) for node in (nodes[0], nodes[2])] if model in extracted.MOS_MODELS else []
            if any(driven):
                removed.append(words[0])
                for name in set(filter(None, driven)):
                    cut[name].append(words[0])
                continue
        kept.append((inside and not head.startswith("."), words))
    missing = [name for name in DRIVER_INPUTS if name not in seen]
    if missing:
        raise WindowError("%s: %s holds no net %s" % (where, bridge_bench.CELL, " or ".join(missing)))
    for name in DRIVER_INPUTS:
        if not cut[name]:
            raise WindowError("%s: no MOS of %s drives %s, so nothing was cut; the sweep needs a flat netlist"
                              % (where, bridge_bench.CELL, name))
    kept = drop_lumps(kept, removed)
    body = "\n".join(" ".join(words) for _, words in kept)
    return ("* %s with the dead-time cell's outputs cut for the window sweep\n%s\n" % (bridge_bench.CELL, body),
            removed)


def drop_lumps(kept, cut):
    """The bridge's lines, each flagged, less the lump resistors of the cut devices that nothing else touches."""
    owners = {instance.lower() for instance in cut}
    used = {}
    for inside, words in kept:
        if inside:
            for node in element_nodes(words, words[0]):
                used[node.lower()] = used.get(node.lower(), 0) + 1
    return [(inside, words) for inside, words in kept
            if not (inside and words[0][0].lower() == "r"
                    and any(lump_of(node, owners) and used[node.lower()] == 1 for node in words[1:3]))]


def lump_of(node, owners):
    """Whether node is a lumped terminal node, such as VSS__XM14, of one of the owners."""
    parts = node.lower().split("__")
    return len(parts) == 2 and parts[1] in owners


def write_variant(netlist, path):
    """Check the bridge netlist as the bench reads it, then write its variant with the inputs fed apart."""
    bridge_bench.bridge_devices(netlist)
    text, cut = open_inputs(Path(netlist).read_text(), str(netlist))
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(text)
    return cut


# LOADS
@dataclass(frozen=True)
class Load:
    """The bench's triangular LX load moved so that its average, valley or peak is current."""
    name: str
    kind: str
    current: float
    edges: tuple

    def average(self, vdd):
        half = bridge_bench.ripple(vdd) / 2
        return self.current + {"average": 0.0, "valley": half, "peak": -half}[self.kind]

    def points(self, vdd, stop):
        shift = self.average(vdd) - bridge_bench.LOAD
        return [(time, current + shift) for time, current in bridge_bench.load_points(vdd, stop)]


LOADS = (Load("100 mA average", "average", 0.1, EDGE_TYPES),
         Load("117 mA valley", "valley", 0.117, ("rising",)),
         Load("225 mA peak", "peak", 0.225, ("falling",)))


# DECK
def input_points(vdd, stop, rising_skew, falling_skew):
    """hs_in and ls_in as PWL points: each period ls_in rises at the rising PWM edge and hs_in falls
    rising_skew later, then hs_in rises at the falling PWM edge and ls_in falls falling_skew later."""
    edge = bridge_bench.EDGE
    hs, ls = [(0.0, vdd)], [(0.0, 0.0)]
    k = 0
    while bridge_bench.rising_edge(k) < stop:
        rise, fall = bridge_bench.rising_edge(k), bridge_bench.falling_edge(k)
        hs += [(rise + rising_skew, vdd), (rise + rising_skew + edge, 0.0), (fall, 0.0), (fall + edge, vdd)]
        ls += [(rise, 0.0), (rise + edge, vdd), (fall + falling_skew, vdd), (fall + falling_skew + edge, 0.0)]
        k += 1
    for points in (hs, ls):
        if any(later[0] <= earlier[0] for earlier, later in zip(points, points[1:])):
            raise WindowError("skews of %g and %g ps overlap the PWM edges" % (1e12 * rising_skew, 1e12 * falling_skew))
    return hs, ls


def halves(edge_type, rising_skew, falling_skew):
    """The swept half periods inside the bench's window, each as (k, start, end): from the first input move
    of the swept edge to that of the next edge."""
    _, stop = bridge_bench.window()
    rises, falls = bridge_bench.window_edges()
    early_rise, early_fall = min(0.0, rising_skew), min(0.0, falling_skew)
    if edge_type == "rising":
        return [(k, bridge_bench.rising_edge(k) + early_rise, min(bridge_bench.falling_edge(k) + early_fall, stop))
                for k in rises]
    return [(k, bridge_bench.falling_edge(k) + early_fall, min(bridge_bench.rising_edge(k + 1) + early_rise, stop))
            for k in falls]


def bench_lines(netlist, libraries, vdd):
    """The bridge bench's parts without its load: models, the bridge, the rail model and decaps, PWM and EN."""
    return (bridge_bench.header("", libraries, netlist).splitlines()[1:] + bridge_bench.rail_lines(vdd, False)
            + [bridge_bench.pwm_source(vdd), "ven en 0 %g" % vdd, "xdut vin 0 lx pwm en %s" % bridge_bench.CELL])


def sweep_deck(netlist, libraries, vdd, label, pairs, load, edge_type, rising_skew, falling_skew):
    """One sweep point: the switching deck with the driver inputs fed and the swept edge's figures measured."""
    _, stop = bridge_bench.window()
    half = vdd / 2
    hs, ls = input_points(vdd, stop, rising_skew, falling_skew)
    lines = ["* bridge window sweep at %s: %g V, %s, rising skew %g ps, falling skew %g ps"
             % (label, vdd, load.name, 1e12 * rising_skew, 1e12 * falling_skew)]
    lines += bench_lines(netlist, libraries, vdd)
    lines += ["iload lx 0 %s" % bridge_bench.pwl(load.points(vdd, stop)),
              "vhs_in xdut.hs_in 0 %s" % bridge_bench.pwl(hs),
              "vls_in xdut.ls_in 0 %s" % bridge_bench.pwl(ls),
              ".control",
              "tran %g %g 0 %g" % (bridge_bench.TIME_STEP, stop, bridge_bench.MAX_STEP)]
    rises, falls = bridge_bench.window_edges()
    early_rise, early_fall = min(0.0, rising_skew), min(0.0, falling_skew)
    searches = [(name, node, "fall", k, bridge_bench.rising_edge(k) + early_rise, bridge_bench.falling_edge(k))
                for name, node in (("ls_fall", "ls_gate"), ("hs_fall", "hs_gate")) for k in rises]
    searches += [(name, node, "rise", k, bridge_bench.falling_edge(k) + early_fall, bridge_bench.rising_edge(k + 1))
                 for name, node in (("hs_rise", "hs_gate"), ("ls_rise", "ls_gate")) for k in falls]
    for name, node, sense, k, begin, end in searches:
        lines.append("meas tran %s_%d when v(xdut.%s)=%g %s=1 from=%g to=%g"
                     % (name, k, node, half, sense, begin, min(end, stop)))
    lines.append("let input_current = -i(vsupply)")
    for index, (first, second) in enumerate(pairs):
        lines.append("let pair_%d = abs(%s)" % (index, bridge_bench.voltage(first, second)))
    for k, begin, end in halves(edge_type, rising_skew, falling_skew):
        lines += ["meas tran current_peak_%d max input_current from=%g to=%g" % (k, begin, begin + CURRENT_WINDOW),
                  "meas tran lx_min_%d min v(lx) from=%g to=%g" % (k, begin, end)]
        lines += ["meas tran stress_%d_%d max pair_%d from=%g to=%g" % (k, index, index, begin, end)
                  for index in range(len(pairs))]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


# READING THE RUNS
@dataclass(frozen=True)
class Point:
    """One sweep point of one edge type, times in ps, currents in mA."""
    skew_ps: float
    deadtime_ps: float
    stress_v: float
    worst_stress: str
    lx_min_v: float
    current_peak_ma: float


def read_point(text, where, pairs, edge_type, skew):
    """The figures of one sweep point from its ngspice output; a missing or garbled figure fails."""
    rises, falls = bridge_bench.window_edges()
    names = ["%s_%d" % (name, k) for k in rises for name in ("ls_fall", "hs_fall")]
    names += ["%s_%d" % (name, k) for k in falls for name in ("hs_rise", "ls_rise")]
    crossings = {name: bridge_bench.value(text, name, where) for name in names}
    rise, fall = bridge_bench.deadtimes(crossings, rises, falls)
    swept = rises if edge_type == "rising" else falls
    stresses = {}
    for k in swept:
        for index, description in enumerate(pairs.values()):
            stress = bridge_bench.value(text, "stress_%d_%d" % (k, index), where)
            stresses[description] = max(stress, stresses.get(description, stress))
    worst, stress = bridge_bench.largest(stresses)
    return Point(skew_ps=skew,
                 deadtime_ps=1e12 * (rise if edge_type == "rising" else fall),
                 stress_v=stress,
                 worst_stress=worst,
                 lx_min_v=min(bridge_bench.value(text, "lx_min_%d" % k, where) for k in swept),
                 current_peak_ma=1e3 * max(bridge_bench.value(text, "current_peak_%d" % k, where) for k in swept))


# WINDOW EDGES
@dataclass(frozen=True)
class Edge:
    """A window edge in ps of dead time, or none with the reason."""
    deadtime_ps: float = None
    reason: str = ""

    def __str__(self):
        return "%.0f" % self.deadtime_ps if self.deadtime_ps is not None else self.reason


NOT_REACHED = "not reached within the sweep"


def crossing(first, second, level):
    """The dead time where the line through two (dead time, value) points meets level."""
    (x0, y0), (x1, y1) = first, second
    return x0 + (level - y0) * (x1 - x0) / (y1 - y0)


def ordered(points):
    points = sorted(points)
    if len(points) < 2:
        raise WindowError("a window edge needs at least two sweep points, not %d" % len(points))
    return points


def overlap_edge(points, rise=1e3 * OVERLAP_CURRENT):
    """From (dead time, input current peak) points: where the peak first exceeds its value at the
    longest dead time by rise, going to shorter dead times."""
    points = ordered(points)[::-1]
    base = points[0][1]
    excess = [(deadtime, current - base) for deadtime, current in points]
    for longer, shorter in zip(excess, excess[1:]):
        if shorter[1] > rise:
            return Edge(crossing(longer, shorter, rise))
    return Edge(reason=NOT_REACHED)


def stress_edge(points, limit):
    """From (dead time, stress) points: where the stress first reaches limit, going to longer dead
    times from the least stressed point.

    Starting there keeps out the stress of deep overlap, where the rail rings after shoot-through.
    """
    points = ordered(points)
    start = min(range(len(points)), key=lambda k: points[k][1])
    if points[start][1] >= limit:
        return Edge(reason="reached at every dead time swept")
    for shorter, longer in zip(points[start:], points[start + 1:]):
        if longer[1] >= limit:
            return Edge(crossing(shorter, longer, limit))
    return Edge(reason=NOT_REACHED)


def stress_limit(path=devices.LIMITS):
    """The device stress limit of the limits file, in volts."""
    try:
        specs = tomllib.loads(Path(path).read_text())["spec"]
        found = [spec["max"] for spec in specs if spec.get("name") == "device_stress"]
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise WindowError("cannot read the stress limit of %s: %s" % (path, error)) from None
    if len(found) != 1 or not isinstance(found[0], (int, float)):
        raise WindowError("%s holds no single numeric device_stress maximum" % path)
    return float(found[0])


# SWEEPS
@dataclass
class Sweep:
    corner: str
    load: Load
    edge_type: str
    points: list

    def edges(self, limit):
        return (overlap_edge([(p.deadtime_ps, p.current_peak_ma) for p in self.points]),
                stress_edge([(p.deadtime_ps, p.stress_v) for p in self.points], limit))


def run_sweep(variant, corner, load, edge_type, skews, folder):
    """Every point of one edge type at one corner and load, each run in its own folder."""
    pairs = bridge_bench.stress_pairs(bridge_bench.bridge_devices(variant))
    libraries = devices.library_lines(corner)
    points = []
    for skew in skews:
        rising_skew = 1e-12 * (skew if edge_type == "rising" else REST_SKEWS["rising"])
        falling_skew = 1e-12 * (skew if edge_type == "falling" else REST_SKEWS["falling"])
        deck = sweep_deck(variant, libraries, corner.vdd, corner.name, pairs, load, edge_type,
                          rising_skew, falling_skew)
        where = "the %s sweep at %s, %s, skew %g ps" % (edge_type, corner.name, load.name, skew)
        name = "%s_%s_%s_%+g" % (corner.name, load.kind, edge_type, skew)
        output, _ = bridge_bench.run_deck(deck, Path(folder) / corner.name / name.replace("+", "p").replace("-", "m"),
                                          where)
        points.append(read_point(output, where, pairs, edge_type, skew))
    return Sweep(corner.name, load, edge_type, points)


def bench_deadtimes(netlist, corner, folder):
    """The dead times the bridge's own dead-time cell gives in the bridge bench."""
    result = bridge_bench.simulate_corner(netlist, corner, folder, dead_time_only=True)
    return result.figures["deadtime_rise_ps"], result.figures["deadtime_fall_ps"]


def corner_by_name(name):
    for corner in bridge_bench.SKEWED:
        if corner.name == name:
            return corner
    return devices.corner_named(name)


# REPORT
def table(sweeps, own, limit, netlist, date, command):
    lines = ["Dead-time windows of %s, run %s with" % (netlist, date), "  " + command, "",
             "Edges in ps of dead time at the switch gates. overlap: the input current peak exceeds its value at "
             "the longest dead time by %.0f mA; stress: the largest VGS or VDS of the half period reaches %.2f V."
             % (1e3 * OVERLAP_CURRENT, limit),
             "bench: the dead time of the bridge's own dead-time cell in the bridge bench (rising/falling).", ""]
    header = "%-8s %-15s %-28s %-28s %-28s %-28s %s" % ("corner", "load", "rising overlap", "rising stress",
                                                         "falling overlap", "falling stress", "bench")
    lines += [header, "-" * len(header)]
    corners = list(dict.fromkeys(sweep.corner for sweep in sweeps))
    for corner in corners:
        for load in LOADS:
            found = {sweep.edge_type: sweep.edges(limit) for sweep in sweeps
                     if sweep.corner == corner and sweep.load == load}
            if not found:
                continue
            cells = []
            for edge_type in EDGE_TYPES:
                cells += [str(edge) for edge in found.get(edge_type, ("-", "-"))]
            bench = "%.0f/%.0f" % own[corner] if corner in own else "-"
            lines.append("%-8s %-15s %-28s %-28s %-28s %-28s %s" % ((corner, load.name) + tuple(cells) + (bench,)))
    lines += ["", "Sweep points: skew of the second driver input in ps, dead time in ps, largest stress in V, "
              "LX minimum in V, input current peak in mA, and the device of the largest stress."]
    for sweep in sweeps:
        lines += ["", "%s, %s, %s edge" % (sweep.corner, sweep.load.name, sweep.edge_type)]
        lines += ["  %7.1f %7.1f %7.3f %7.3f %7.1f  %s" % (p.skew_ps, p.deadtime_ps, p.stress_v, p.lx_min_v,
                                                          p.current_peak_ma, p.worst_stress)
                  for p in sorted(sweep.points, key=lambda p: p.deadtime_ps)]
    return lines


# COMMAND
class Parser(argparse.ArgumentParser):
    def error(self, message):
        self.exit(2, "%s: %s\n" % (self.prog, message))


def skew_list(text):
    try:
        skews = [float(word) for word in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError("%r is not a comma-separated list of skews in ps" % text) from None
    if len(skews) < 2 or len(set(skews)) != len(skews):
        raise argparse.ArgumentTypeError("%r needs at least two distinct skews" % text)
    return sorted(skews)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = Parser(prog="python -m plugrid.sim.window_sweep", description=__doc__.splitlines()[0])
    parser.add_argument("--netlist", required=True, help="the flat merged bridge netlist")
    parser.add_argument("--corners", default=",".join(CORNERS),
                        help="comma-separated corners of the limits file or the bridge bench's skewed ones")
    parser.add_argument("--jobs", type=int, default=4, help="sweeps run at once")
    parser.add_argument("--folder", default="build/window_sweep")
    parser.add_argument("--report", default=None)
    parser.add_argument("--rising-skews", type=skew_list, default=list(SKEWS["rising"]), help="in ps")
    parser.add_argument("--falling-skews", type=skew_list, default=list(SKEWS["falling"]), help="in ps")
    parser.add_argument("--no-bench", action="store_true", help="skip the bridge bench's own dead times")
    args = parser.parse_args(argv)
    try:
        if args.jobs < 1:
            raise WindowError("--jobs must be at least 1")
        corners = [corner_by_name(name) for name in args.corners.split(",")]
        limit = stress_limit()
        bridge_bench.bridge_devices(args.netlist)
        open_inputs(Path(args.netlist).read_text(), args.netlist)
        input_points(1.0, bridge_bench.window()[1], 1e-12 * max(args.rising_skews), 1e-12 * max(args.falling_skews))
        input_points(1.0, bridge_bench.window()[1], 1e-12 * min(args.rising_skews), 1e-12 * min(args.falling_skews))
    except (ngspice.SimulationError, devices.DeviceTableError, OSError) as error:
        sys.stderr.write("window_sweep: %s\n" % error)
        return 2
    skews = {"rising": args.rising_skews, "falling": args.falling_skews}
    try:
        variant = Path(args.folder) / VARIANT
        write_variant(args.netlist, variant)
        tasks = [(corner, load, edge_type) for corner in corners for load in LOADS for edge_type in load.edges]
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            running = [pool.submit(run_sweep, variant, corner, load, edge_type, skews[edge_type], args.folder)
                       for corner, load, edge_type in tasks]
            own = {} if args.no_bench else {
                corner.name: pool.submit(bench_deadtimes, args.netlist, corner, Path(args.folder) / "bench")
                for corner in corners}
            sweeps = [task.result() for task in running]
            own = {name: task.result() for name, task in own.items()}
    except (ngspice.SimulationError, devices.DeviceTableError, kit.KitError, OSError) as error:
        sys.stderr.write("window_sweep: %s\n" % error)
        return 1
    date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    command = "python -m plugrid.sim.window_sweep " + " ".join(argv)
    report.write(table(sweeps, own, limit, args.netlist, date, command), args.report)
    return 0


if __name__ == "__main__":
    sys.exit(main())
