"""Benches of the bridge cell: dead times, device stress, on-resistance, gate charge and power-down current."""
import argparse
import datetime
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from plugrid.sim import extracted, ngspice, report
from plugrid.sizing import devices
from plugrid.tech import kit

CELL = "bridge"
PORTS = ("vin", "vss", "lx", "pwm", "en")
MOS_MODELS = extracted.MOS_MODELS
# Kit devices other than MOS that a bridge netlist may hold; they carry no stress figure.
OTHER_MODELS = ("rppd", "rsil", "rhigh", "cap_cmim", "cap_rfcmim", "ptap1", "ntap1", "dantenna", "dpantenna")
# Ideal elements that a stand-in bridge of the tests may hold besides R and C: a behavioural source
# "B n+ n- v=..." and a lossless line "T a+ a- b+ b- z0=... td=...". They carry no stress figure either.
IDEAL_NODES = {"b": 2, "t": 4}

# BENCH CONDITIONS
PERIOD = 10e-9
DUTY = 0.8
EDGE = 50e-12
# The first rising PWM edge; every window then opens and closes in the middle of a high phase.
PWM_DELAY = 6e-9
VOUT = 0.9
INDUCTANCE = 20e-9
LOAD = 0.1
RAIL_INDUCTANCE = 0.2e-9
RAIL_RESISTANCE = 0.02
DECAP_DIRECT = 50e-12
DECAP_DAMPED = 150e-12
DECAP_DAMPING = 1.0
LIGHT_LOAD = 0.02
WAKE_PEAK = 0.225
LX_EDGE = 20e-12
TIME_STEP = 5e-12
MAX_STEP = 10e-12
SWITCHING_PERIODS = 4
# The cost runs: 400 ns at the bench's maximum step, and at the plan's budget step with trtol=1.
COST_STOP = 400e-9
COST_SETTINGS = {"bench": (MAX_STEP, ""), "budget": (100e-12, ".options trtol=1\n")}
WINDOW_PERIODS = 2
CHARGE_START = 1.5 * PERIOD
POWERDOWN_PERIODS = 3

EDGES = ("rise", "fall")
ANALYSIS = "Doing analysis"

# The skewed corners characterise the dead time only, with res, cap and hbt typical.
SKEWED = tuple(devices.Corner(name, process, vdd, temp)
               for process in ("sf", "fs")
               for name, vdd, temp in ((process, 1.2, 27.0), (process + "_cold", 1.26, -40.0),
                                       (process + "_hot", 1.14, 85.0)))


class BenchError(ngspice.SimulationError):
    """A netlist, a run or a figure the bridge benches cannot use."""


# SWITCHING RUNS
@dataclass(frozen=True)
class SwitchingRun:
    """One switching deck: its load, its rail and the PWM edges whose half-periods it reads.

    The load's average is current, or current less half the ripple where peak is set, so that
    current is then the load's peak.
    """
    suffix: str
    current: float
    peak: bool = False
    stiff: bool = False
    edges: tuple = EDGES
    lx_max: bool = False

    def average(self, vdd):
        return self.current - ripple(vdd) / 2 if self.peak else self.current

    @property
    def folder(self):
        return "switching" + self.suffix

    def figures(self):
        names = []
        for edge in self.edges:
            names += ["stress_%s%s_v" % (edge, self.suffix), "lx_min_%s%s_v" % (edge, self.suffix)]
            if self.lx_max:
                names.append("lx_max_%s%s_v" % (edge, self.suffix))
        return names


NOMINAL = SwitchingRun("", LOAD)
RUNS = (NOMINAL,
        SwitchingRun("_stiff", LOAD, stiff=True),
        SwitchingRun("_20ma", LIGHT_LOAD, lx_max=True),
        SwitchingRun("_225ma", WAKE_PEAK, peak=True, edges=("fall",)))
# stress_v is the largest stress over both edges of these runs, the rail model's at 100 and 20 mA.
STRESS_RUNS = RUNS[0], RUNS[2]

SWITCHING_FIGURES = ("deadtime_rise_ps", "deadtime_fall_ps", "stress_v", "vin_min_v", "vin_max_v",
                     "lx_min_v", "lx_max_v", "loss_mw") + tuple(name for run in RUNS for name in run.figures())
DEADTIME_FIGURES = SWITCHING_FIGURES[:2]
POWERDOWN_FIGURES = ("powerdown_ua", "powerdown_hs_gate_min_v", "powerdown_hs_vgs_min_v", "powerdown_ls_gate_max_v")
FIGURES = SWITCHING_FIGURES + ("ron_high_mohm", "ron_low_mohm", "gate_charge_pc") + POWERDOWN_FIGURES
# The figures whose report names the device and terminal, or the instant, that set them.
SET_FIGURES = ("stress_v",) + tuple(name for run in RUNS for name in run.figures())


# NETLIST
@dataclass(frozen=True)
class Device:
    """A MOS device of the bridge, its terminals named as the bench's nodes."""
    name: str
    model: str
    drain: str
    gate: str
    source: str


@dataclass
class Subcircuit:
    name: str
    ports: list
    instances: list


def read_subcircuits(path):
    """Every subcircuit of a netlist by lower-case name, refusing any line the benches cannot read."""
    path = Path(path)
    if not path.exists():
        raise BenchError("netlist %s is missing" % path)
    try:
        lines = extracted.logical_lines(path.read_text(), path)
    except extracted.NetlistError as error:
        raise BenchError(str(error)) from None
    subcircuits = {}
    current = None
    for number, line in lines:
        where = "%s:%d" % (path, number)
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if current is not None or len(words) < 2:
                raise BenchError("%s: a .subckt inside another or without a name" % where)
            current = Subcircuit(words[1].lower(), [w.lower() for w in words[2:]], [])
            if current.name in subcircuits:
                raise BenchError("%s: subcircuit %s is defined twice" % (where, current.name))
        elif current is None:
            raise BenchError("%s: %r outside a .subckt" % (where, line[:60]))
        elif head == ".ends":
            subcircuits[current.name] = current
            current = None
        elif head[0] == "x":
            current.instances.append((where, words))
        elif head[0] in "rc" and len(words) == 4:
            try:
                extracted.number(words[3])
            except extracted.NetlistError as error:
                raise BenchError("%s: %s" % (where, error)) from None
        elif head[0] in IDEAL_NODES:
            ideal_element(words, where)
        else:
            raise BenchError("%s: unknown line %r" % (where, line[:60]))
    if current is not None:
        raise BenchError("%s: subcircuit %s has no .ends" % (path, current.name))
    return subcircuits


def ideal_element(words, where):
    """Refuse a B or T line other than its nodes followed by its parameters, "v=" or "z0=" and "td="."""
    nodes = IDEAL_NODES[words[0][0].lower()]
    keys = [word.split("=")[0].lower() for word in words[nodes + 1:]]
    wanted = ["v"] if nodes == 2 else ["z0", "td"]
    if any("=" in word for word in words[1:nodes + 1]) or sorted(keys) != sorted(wanted):
        raise BenchError("%s: %s is not %d nodes followed by %s" % (where, words[0], nodes, " and ".join(
            key + "=" for key in wanted)))


def bridge_devices(path):
    """The MOS devices of the bridge in a flat or hierarchical netlist, the subcircuits expanded.

    The bridge's ports become the bench's nodes (VSS is ground), and a net inside an instance
    takes ngspice's name for it, such as xdut.xdriver_hs.stage5.
    """
    subcircuits = read_subcircuits(path)
    if CELL not in subcircuits:
        raise BenchError("%s holds no subcircuit %s" % (path, CELL))
    ports = subcircuits[CELL].ports
    if tuple(ports) != PORTS:
        raise BenchError("%s: %s has ports %s where %s was expected"
                         % (path, CELL, " ".join(ports), " ".join(PORTS)))
    nodes = dict(zip(PORTS, ("vin", "0", "lx", "pwm", "en")))
    found = []
    expand(subcircuits, CELL, nodes, "xdut", found, [])
    if not found:
        raise BenchError("%s: %s holds no MOS device" % (path, CELL))
    return found


def expand(subcircuits, name, nodes, prefix, found, parents):
    if name in parents:
        raise BenchError("subcircuit %s instantiates itself through %s" % (name, " ".join(parents)))
    for where, words in subcircuits[name].instances:
        model_at = next((k for k, word in enumerate(words) if "=" in word), len(words)) - 1
        model = words[model_at].lower()
        terminals = [net(word, nodes, prefix) for word in words[1:model_at]]
        instance = "%s.%s" % (prefix, words[0].lower())
        if model in subcircuits:
            child = subcircuits[model]
            if len(terminals) != len(child.ports):
                raise BenchError("%s: %s joins %d nodes to the %d ports of %s"
                                 % (where, words[0], len(terminals), len(child.ports), model))
            expand(subcircuits, model, dict(zip(child.ports, terminals)), instance, found, parents + [name])
        elif model in MOS_MODELS:
            if len(terminals) != 4:
                raise BenchError("%s: MOS %s has %d nodes where 4 were expected" % (where, words[0], len(terminals)))
            found.append(Device(instance, model, terminals[0], terminals[1], terminals[2]))
        elif model not in OTHER_MODELS:
            raise BenchError("%s: %s is an instance of %s, neither a subcircuit of the netlist nor a known "
                             "kit device" % (where, words[0], model))


def net(word, nodes, prefix):
    name = word.lower()
    if '"' in name:
        raise BenchError("net %s cannot be named in an ngspice expression" % word)
    if name in nodes:
        return nodes[name]
    if name in ("0", "gnd"):
        return "0"
    return "%s.%s" % (prefix, name)


def stress_pairs(found):
    """The distinct node pairs across which some device sees its VGS or VDS, each with the first such device.

    The device is named with its model and nodes, since a merged netlist numbers its devices anew.
    """
    pairs = {}
    for device in found:
        for terminal, node in (("VGS", device.gate), ("VDS", device.drain)):
            if node != device.source:
                pairs.setdefault(tuple(sorted((node, device.source))), "%s %s (%s, %s to %s)" % (
                    terminal, device.name, device.model, node, device.source))
    return pairs


def voltage(first, second):
    """The voltage between two nodes; quoted, because Magic's net names may hold "/" or "#"."""
    terms = ['v("%s")' % node for node in (first, second) if node != "0"]
    return " - ".join(terms) if len(terms) == 2 else terms[0]


# DECKS
def pwm_source(vdd):
    """PWM from its first rising edge at PWM_DELAY, high for DUTY of each period between the half-rail points."""
    return "vpwm pwm 0 pulse(0 %g %g %g %g %g %g)" % (vdd, PWM_DELAY, EDGE, EDGE, DUTY * PERIOD - EDGE, PERIOD)


def rising_edge(k):
    return PWM_DELAY + k * PERIOD


def falling_edge(k):
    return rising_edge(k) + DUTY * PERIOD


def ripple(vdd):
    """Inductor ripple of the steady converter, (VIN - VOUT) D / (L f) with D = VOUT / VIN."""
    return (vdd - VOUT) * (VOUT / vdd) * PERIOD / INDUCTANCE


def load_points(vdd, stop, average=LOAD):
    """The triangular load: valley at each rising PWM edge, peak at each falling one."""
    valley, peak = average - ripple(vdd) / 2, average + ripple(vdd) / 2
    points = [(0.0, valley)]
    k = 0
    while rising_edge(k) < stop:
        points += [(rising_edge(k), valley), (falling_edge(k), peak)]
        k += 1
    return points + [(rising_edge(k), valley)]


def pwl(points):
    return "pwl(%s)" % " ".join("%.6g %.6g" % point for point in points)


def header(title, libraries, netlist):
    return "* %s\n%s\n.include %s\n" % (title, libraries, Path(netlist).resolve())


def window():
    stop = SWITCHING_PERIODS * PERIOD
    return stop - WINDOW_PERIODS * PERIOD, stop


def window_edges():
    """The periods whose rising PWM edge, and those whose falling PWM edge, lie inside the measuring window."""
    start, stop = window()
    periods = range(SWITCHING_PERIODS + 1)
    return ([k for k in periods if start <= rising_edge(k) < stop],
            [k for k in periods if start <= falling_edge(k) < stop])


def halves(edge):
    """The spans of the window from each PWM edge of that kind ("rise" or "fall") to the next edge.

    Both kinds together cover the window once, so the largest over both edges is the window's.
    """
    start, stop = window()
    spans = []
    for k in range(-1, SWITCHING_PERIODS + 1):
        begin, end = ((rising_edge(k), falling_edge(k)) if edge == "rise" else (falling_edge(k), rising_edge(k + 1)))
        if end > start and begin < stop:
            spans.append((max(begin, start), min(end, stop)))
    return spans


def mask(edge):
    """An ngspice expression, 1 inside the half-periods of that edge and 0 elsewhere."""
    return " | ".join("((time ge %g) & (time le %g))" % span for span in halves(edge))


def rail_lines(vdd, stiff):
    if stiff:
        return ["vsupply vin 0 %g" % vdd]
    return ["vsupply rail 0 %g" % vdd,
            "lrail rail rail_l %g" % RAIL_INDUCTANCE,
            "rrail rail_l vin %g" % RAIL_RESISTANCE,
            "cdirect vin 0 %g" % DECAP_DIRECT,
            "cdamped vin decap_r %g" % DECAP_DAMPED,
            "rdamped decap_r 0 %g" % DECAP_DAMPING]


def edge_measures(run, pairs):
    """Per half-period of each edge: every stress pair's largest, and LX's lowest (and highest).

    Outside its half-periods a pair is multiplied by zero and LX moved 100 V away, so that a whole-run
    measure finds the half-periods' extreme and the instant of it.
    """
    lines = ["let pair_%d = abs(%s)" % (index, voltage(first, second)) for index, (first, second) in enumerate(pairs)]
    for edge in run.edges:
        lines.append("let %s_half = %s" % (edge, mask(edge)))
        for index in range(len(pairs)):
            lines += ["let %s_pair_%d = pair_%d * %s_half" % (edge, index, index, edge),
                      "meas tran stress_%s_%d max %s_pair_%d" % (edge, index, edge, index)]
        lines += ["let lx_low_%s = v(lx) + 100 * (1 - %s_half)" % (edge, edge),
                  "meas tran lx_min_%s min lx_low_%s" % (edge, edge)]
        if run.lx_max:
            lines += ["let lx_high_%s = v(lx) - 100 * (1 - %s_half)" % (edge, edge),
                      "meas tran lx_max_%s max lx_high_%s" % (edge, edge)]
    return lines


def switching_deck(netlist, libraries, vdd, label, pairs, run=NOMINAL, cost=None):
    """The switching deck of one run with its measures.

    With cost set to "bench" or "budget" it is a 400 ns run of the nominal load without them.
    """
    start, stop = window()
    if cost:
        stop = COST_STOP
    step, options = COST_SETTINGS[cost or "bench"]
    half = vdd / 2
    average = run.average(vdd)
    load = "%g mA peak load" % (1e3 * run.current) if run.peak else "%g mA load" % (1e3 * average)
    title = "bridge switching at %s: %g V, 100 MHz, duty %g, %s, %s" % (
        label, vdd, DUTY, load, "stiff rail" if run.stiff else "rail model")
    lines = [header(title, libraries, netlist) + options] + rail_lines(vdd, run.stiff) + [
             pwm_source(vdd),
             "ven en 0 %g" % vdd,
             "vload lx lx_load 0",
             "iload lx_load 0 %s" % pwl(load_points(vdd, stop, average)),
             "xdut vin 0 lx pwm en %s" % CELL,
             ".control",
             "tran %g %g 0 %g" % (TIME_STEP, stop, step)]
    if cost:
        return "\n".join(lines + ["quit", ".endc", ".end", ""])
    if run == NOMINAL:
        rises, falls = window_edges()
        searches = [("ls_fall", "ls_gate", "fall", k, rising_edge(k), falling_edge(k)) for k in rises]
        searches += [("hs_fall", "hs_gate", "fall", k, rising_edge(k), falling_edge(k)) for k in rises]
        searches += [("hs_rise", "hs_gate", "rise", k, falling_edge(k), rising_edge(k + 1)) for k in falls]
        searches += [("ls_rise", "ls_gate", "rise", k, falling_edge(k), rising_edge(k + 1)) for k in falls]
        for name, node, sense, k, begin, end in searches:
            lines.append("meas tran %s_%d when v(xdut.%s)=%g %s=1 from=%g to=%g"
                         % (name, k, node, half, sense, begin, min(end, stop)))
        # The bridge's loss: the rail's power less the power the load takes at LX, over whole periods.
        lines += ["let rail_power = -%g * i(vsupply)" % vdd,
                  "let load_power = v(lx) * i(vload)",
                  "meas tran rail_power_w avg rail_power from=%g to=%g" % (start, stop),
                  "meas tran load_power_w avg load_power from=%g to=%g" % (start, stop)]
        lines += ["meas tran vin_min_v min v(vin) from=%g to=%g" % (start, stop),
                  "meas tran vin_max_v max v(vin) from=%g to=%g" % (start, stop),
                  "meas tran lx_min_v min v(lx) from=%g to=%g" % (start, stop),
                  "meas tran lx_max_v max v(lx) from=%g to=%g" % (start, stop)]
    lines += edge_measures(run, pairs)
    if run == NOMINAL:
        # VIN at the rising half's LX minimum, printed for the tests' hand check of the stress and not read here.
        lines += ["let at_lx_min_rise = lx_low_rise eq vecmin(lx_low_rise)",
                  "let vin_at_lx_min_rise = vecmax(v(vin) * at_lx_min_rise)",
                  "print vin_at_lx_min_rise"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def resistance_deck(netlist, libraries, vdd, label):
    """One operating point of two bridges, one with the high side on and one with the low side on."""
    return header("bridge on-resistance at %s: %g V, %g mA" % (label, vdd, 1e3 * LOAD), libraries, netlist) + """\
vsupply vin 0 {vdd}
ven en 0 {vdd}
vpwm_high pwm_high 0 {vdd}
vpwm_low pwm_low 0 0
ihigh lx_high 0 {load}
ilow 0 lx_low {load}
xhigh vin 0 lx_high pwm_high en {cell}
xlow vin 0 lx_low pwm_low en {cell}
.control
op
let ron_high_mohm = 1000 * (v(vin) - v(lx_high)) / {load}
let ron_low_mohm = 1000 * v(lx_low) / {load}
print ron_high_mohm ron_low_mohm
quit
.endc
.end
""".format(vdd=vdd, load=LOAD, cell=CELL)


def charge_deck(netlist, libraries, vdd, label, rise_start, fall_start):
    """LX forced from 0 to VIN by the start of the rising dead time and back by the end of the falling one."""
    stop = CHARGE_START + PERIOD
    points = [(0.0, 0.0)]
    k = 0
    while rising_edge(k) < stop:
        up, down = rising_edge(k) + rise_start, falling_edge(k) + fall_start
        points += [(up, 0.0), (up + LX_EDGE, vdd), (down, vdd), (down + LX_EDGE, 0.0)]
        k += 1
    return header("bridge gate charge at %s: %g V, LX forced in the dead times" % (label, vdd),
                  libraries, netlist) + """\
vsupply vin 0 {vdd}
{pwm}
ven en 0 {vdd}
vlx lx 0 {lx}
xdut vin 0 lx pwm en {cell}
.control
tran {step} {stop} 0 {maximum}
meas tran supply_charge integ i(vsupply) from={start} to={stop}
quit
.endc
.end
""".format(vdd=vdd, pwm=pwm_source(vdd), lx=pwl(points), cell=CELL, step=TIME_STEP, stop=stop,
           maximum=MAX_STEP, start=CHARGE_START)


def powerdown_deck(netlist, libraries, vdd, label):
    stop = POWERDOWN_PERIODS * PERIOD
    return header("bridge power-down at %s: %g V, EN low, PWM running, LX at 0 V" % (label, vdd),
                  libraries, netlist) + """\
vsupply vin 0 {vdd}
{pwm}
ven en 0 0
vlx lx 0 0
xdut vin 0 lx pwm en {cell}
.control
tran {step} {stop} 0 {maximum}
meas tran supply_current avg i(vsupply) from={start} to={stop}
meas tran hs_gate_min min v(xdut.hs_gate) from={start} to={stop}
let hs_vgs = v(xdut.hs_gate) - v(vin)
meas tran hs_vgs_min min hs_vgs from={start} to={stop}
meas tran ls_gate_max max v(xdut.ls_gate) from={start} to={stop}
quit
.endc
.end
""".format(vdd=vdd, pwm=pwm_source(vdd), cell=CELL, step=TIME_STEP, stop=stop,
           maximum=MAX_STEP, start=PERIOD)


# READING THE RUNS
def value(text, name, where):
    try:
        return ngspice.figure(text, name, where)
    except ngspice.SimulationError as error:
        raise BenchError(str(error)) from None


def one_analysis(text, where):
    count = text.count(ANALYSIS)
    if count != 1:
        raise BenchError("%s ran %d analyses where one was asked for" % (where, count))


def deadtimes(crossings, rises, falls):
    """Rising and falling dead time in seconds, each the mean over its edges; overlap comes out negative.

    crossings holds the half-rail crossing times ls_fall_K and hs_fall_K after the rising PWM edge
    of each period K in rises, and hs_rise_K and ls_rise_K after the falling edge of each K in falls.
    """
    if not rises or not falls:
        raise BenchError("no PWM edge to take a dead time from")
    rise = [crossings["hs_fall_%d" % k] - crossings["ls_fall_%d" % k] for k in rises]
    fall = [crossings["ls_rise_%d" % k] - crossings["hs_rise_%d" % k] for k in falls]
    return sum(rise) / len(rise), sum(fall) / len(fall)


def lx_edges(crossings, rises, falls):
    """When the forced LX of the gate charge deck starts to rise and to fall after each PWM edge, in seconds.

    It has risen when the low side's gate passes half the rail going down, and has fallen when that
    gate passes half the rail going up, so the high side, which the common launch turns on a few ps
    after the low side's gate, never conducts while LX moves. The low side's own conduction while LX
    moves is fed by the LX source, not by VIN.
    """
    rise = [crossings["ls_fall_%d" % k] - LX_EDGE - rising_edge(k) for k in rises]
    fall = [crossings["ls_rise_%d" % k] - LX_EDGE - falling_edge(k) for k in falls]
    return sum(rise) / len(rise), sum(fall) / len(fall)


def largest(values):
    """The name and value of the largest figure; ties keep the first."""
    if not values:
        raise BenchError("no stress figure to pick the largest from")
    name = max(values, key=lambda key: values[key])
    return name, values[name]


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
AT = re.compile(r"^\s*(\w+)\s*=\s*(%s)\s+at=\s*(%s)\s*$" % (NUMBER, NUMBER))


def value_at(text, name, where):
    """The one value measured under name, and the instant of it."""
    number = value(text, name, where)
    found = [m for m in map(AT.match, text.splitlines()) if m and m.group(1) == name]
    if len(found) != 1:
        raise BenchError("%s printed %s without the instant of it" % (where, name))
    return number, float(found[0].group(3))


def instant(time, edge):
    """The instant and its delay after the last PWM edge of that kind, as the report names them."""
    edge_at = rising_edge if edge == "rise" else falling_edge
    last = max([edge_at(k) for k in range(-1, SWITCHING_PERIODS + 1) if edge_at(k) <= time], default=None)
    if last is None:
        raise BenchError("%.4g s is before every %s PWM edge" % (time, "rising" if edge == "rise" else "falling"))
    return "at %.3f ns, %.0f ps after the %s PWM edge" % (1e9 * time, 1e12 * (time - last),
                                                          "rising" if edge == "rise" else "falling")


def read_edges(text, where, pairs, run):
    """The per-edge figures of a run, and for each what set it: a device and terminal, or an instant."""
    figures, setters = {}, {}
    for edge in run.edges:
        stresses, times = {}, {}
        for index, description in enumerate(pairs.values()):
            stresses[description], times[description] = value_at(text, "stress_%s_%d" % (edge, index), where)
        worst, stress = largest(stresses)
        name = "stress_%s%s_v" % (edge, run.suffix)
        figures[name], setters[name] = stress, "%s %s" % (worst, instant(times[worst], edge))
        extremes = [("lx_min", "lx_min_%s" % edge)] + [("lx_max", "lx_max_%s" % edge)] * run.lx_max
        for stem, measure in extremes:
            number, time = value_at(text, measure, where)
            name = "%s_%s%s_v" % (stem, edge, run.suffix)
            figures[name], setters[name] = number, "LX " + instant(time, edge)
    return figures, setters


def read_switching(text, where, pairs):
    """The nominal run's dead times, extremes and per-edge figures, the forced LX's edges, and what set each."""
    rises, falls = window_edges()
    names = ["%s_%d" % (name, k) for k in rises for name in ("ls_fall", "hs_fall")]
    names += ["%s_%d" % (name, k) for k in falls for name in ("hs_rise", "ls_rise")]
    crossings = {name: value(text, name, where) for name in names}
    rise, fall = deadtimes(crossings, rises, falls)
    figures = {"deadtime_rise_ps": 1e12 * rise, "deadtime_fall_ps": 1e12 * fall}
    for name in ("vin_min_v", "vin_max_v", "lx_min_v", "lx_max_v"):
        figures[name] = value(text, name, where)
    figures["loss_mw"] = 1e3 * (value(text, "rail_power_w", where) - value(text, "load_power_w", where))
    edges, setters = read_edges(text, where, pairs, NOMINAL)
    figures.update(edges)
    return figures, lx_edges(crossings, rises, falls), setters


def worst_stress(figures, setters):
    """stress_v, the largest stress over both edges of the runs in STRESS_RUNS, and what set it."""
    names = [name for run in STRESS_RUNS for name in run.figures() if name.startswith("stress_")]
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError("no %s to take stress_v from" % " ".join(missing))
    name, stress = largest({name: figures[name] for name in names})
    return stress, "%s, %s" % (name, setters[name])


def run_deck(text, folder, where):
    output, seconds = ngspice.run(text, folder, timeout=1800)
    one_analysis(output, where)
    return output, seconds


# ONE CORNER
@dataclass
class Result:
    label: str
    figures: dict
    seconds_per_us: float
    setters: dict


def powerdown(netlist, libraries, vdd, label, folder):
    """The power-down deck's figures by name."""
    where = "the power-down run at %s" % label
    output, _ = run_deck(powerdown_deck(netlist, libraries, vdd, label), Path(folder) / "powerdown", where)
    # Both switches held off: the high side's gate near VIN and the low side's near ground.
    return {"powerdown_ua": -1e6 * value(output, "supply_current", where),
            "powerdown_hs_gate_min_v": value(output, "hs_gate_min", where),
            "powerdown_hs_vgs_min_v": value(output, "hs_vgs_min", where),
            "powerdown_ls_gate_max_v": value(output, "ls_gate_max", where)}


def simulate(netlist, libraries, vdd, label, folder, dead_time_only=False):
    """Every deck of one corner, or the nominal switching deck alone for dead_time_only; the figures by name."""
    folder = Path(folder)
    pairs = stress_pairs(bridge_devices(netlist))
    where = "the switching run at %s" % label
    output, seconds = run_deck(switching_deck(netlist, libraries, vdd, label, pairs), folder / NOMINAL.folder, where)
    figures, (rise_start, fall_start), setters = read_switching(output, where, pairs)
    cost = seconds / (SWITCHING_PERIODS * PERIOD * 1e6)
    if dead_time_only:
        return Result(label, {name: figures[name] for name in DEADTIME_FIGURES}, cost, {})
    for run in RUNS[1:]:
        where = "the switching run %s at %s" % (run.suffix.lstrip("_"), label)
        output, _ = run_deck(switching_deck(netlist, libraries, vdd, label, pairs, run), folder / run.folder, where)
        edges, edge_setters = read_edges(output, where, pairs, run)
        figures.update(edges)
        setters.update(edge_setters)
    figures["stress_v"], setters["stress_v"] = worst_stress(figures, setters)
    where = "the on-resistance run at %s" % label
    output, _ = run_deck(resistance_deck(netlist, libraries, vdd, label), folder / "on_resistance", where)
    figures["ron_high_mohm"] = value(output, "ron_high_mohm", where)
    figures["ron_low_mohm"] = value(output, "ron_low_mohm", where)
    where = "the gate charge run at %s" % label
    output, _ = run_deck(charge_deck(netlist, libraries, vdd, label, rise_start, fall_start),
                         folder / "gate_charge", where)
    figures["gate_charge_pc"] = -1e12 * value(output, "supply_charge", where)
    figures.update(powerdown(netlist, libraries, vdd, label, folder))
    return Result(label, figures, cost, setters)


def simulate_corner(netlist, corner, folder, dead_time_only=False):
    return simulate(netlist, devices.library_lines(corner), corner.vdd, corner.name, Path(folder) / corner.name,
                    dead_time_only)


# REPORT
def figure_lines(figures):
    return ["%s = %.6g" % (name, figures[name]) for name in FIGURES if name in figures]


def setter_lines(setters):
    """What set each figure, as plain lines that are not "name = number"."""
    return ["%s set by %s" % (name, setters[name]) for name in SET_FIGURES if name in setters]


def table(results, netlist, date):
    names = [r.label for r in results]
    width = max([len(n) for n in names] + [10])
    lines = ["Bridge benches of %s, run %s." % (netlist, date),
             "A dash marks a figure that the corner does not run; the skewed corners run the dead times only.",
             "",
             "%-24s" % "figure" + "".join("%*s" % (width + 2, n) for n in names)]
    for name in FIGURES + ("switching_s_per_us",):
        cells = []
        for result in results:
            number = result.seconds_per_us if name == "switching_s_per_us" else result.figures.get(name)
            cells.append("%*s" % (width + 2, "-" if number is None else "%.4g" % number))
        lines.append("%-24s" % name + "".join(cells))
    lines += ["",
              "switching_s_per_us is the wall time of the nominal switching deck per simulated microsecond, ngspice's "
              "start included, on one thread a run; every log held one analysis.",
              "stress_v is the largest of the per-edge stresses of the rail model at 100 and 20 mA."]
    for result in results:
        if result.setters:
            lines += ["", "What set the stresses and LX extremes at %s:" % result.label]
            lines += ["  " + line for line in setter_lines(result.setters)]
    return lines


def cost(netlist, folder):
    """Wall seconds per simulated microsecond of 400 ns of switching at tt, by step setting."""
    corner = devices.corner_named("tt")
    pairs = stress_pairs(bridge_devices(netlist))
    found = {}
    for setting in COST_SETTINGS:
        deck = switching_deck(netlist, devices.library_lines(corner), corner.vdd, "tt", pairs, cost=setting)
        _, seconds = run_deck(deck, Path(folder) / "cost" / setting, "the %s cost run" % setting)
        found[setting] = seconds / (COST_STOP * 1e6)
    return found


# COMMAND
def signoff_main(environment):
    """One corner under sign-off: the header and netlist it gives, decks in its folder, every figure once."""
    try:
        names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
        unset = [name for name in names if not environment.get(name)]
        if unset:
            raise BenchError("%s not set; run under signoff or with --netlist" % ", ".join(unset))
        header_path = Path(environment["SIGNOFF_HEADER"])
        if not header_path.exists():
            raise BenchError("model header %s is missing" % header_path)
        try:
            vdd = float(environment["SIGNOFF_VDD"])
        except ValueError:
            raise BenchError("SIGNOFF_VDD=%r is not a number" % environment["SIGNOFF_VDD"]) from None
        label = environment.get("SIGNOFF_CORNER") or "the sign-off corner"
        result = simulate(environment["SIGNOFF_NETLIST"], ".include %s" % header_path.resolve(), vdd, label,
                          environment["SIGNOFF_DIR"])
    except (ngspice.SimulationError, kit.KitError, OSError) as error:
        sys.stderr.write("bridge_bench: %s\n" % error)
        return 1
    print("\n".join(figure_lines(result.figures) + setter_lines(result.setters)))
    return 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv:
        return signoff_main(os.environ)
    parser = argparse.ArgumentParser(prog="python -m plugrid.sim.bridge_bench", description=__doc__)
    parser.add_argument("--netlist", required=True, help="the bridge netlist, flat or hierarchical")
    parser.add_argument("--corners", default="tt", help="comma-separated corners of the limits file")
    parser.add_argument("--skewed", action="store_true", help="also the dead times at sf and fs")
    parser.add_argument("--folder", default="build/bridge_bench")
    parser.add_argument("--report", default=None)
    parser.add_argument("--jobs", type=int, default=3, choices=(1, 2, 3), help="corners run at once")
    parser.add_argument("--cost", action="store_true", help="also time 400 ns of switching at tt, alone")
    args = parser.parse_args(argv)
    try:
        chosen = [(devices.corner_named(name), False) for name in args.corners.split(",")]
        chosen += [(corner, True) for corner in (SKEWED if args.skewed else ())]
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            results = list(pool.map(lambda item: simulate_corner(args.netlist, item[0], args.folder, item[1]),
                                    chosen))
        # The cost runs follow the corners, so that no other run of this command shares the machine.
        costs = cost(args.netlist, args.folder) if args.cost else {}
    except (ngspice.SimulationError, devices.DeviceTableError, kit.KitError, OSError) as error:
        sys.stderr.write("bridge_bench: %s\n" % error)
        return 1
    date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    lines = table(results, args.netlist, date)
    for setting, seconds in costs.items():
        step, options = COST_SETTINGS[setting]
        lines.append("cost of 400 ns of switching at tt, %s step (maximum %g ps%s): %.1f s per simulated us"
                     % (setting, step * 1e12, ", " + options.strip() if options else "", seconds))
    report.write(lines, args.report)
    return 0


if __name__ == "__main__":
    sys.exit(main())
