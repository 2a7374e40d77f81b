"""Error-amp currents, Miller capacitor and node headroom of the two-stage npn13G2 amplifier at every corner."""
import math
from dataclasses import dataclass

from plugrid.sizing import devices
from plugrid.sizing.bridge import SizingError

BOLTZMANN_OVER_CHARGE = 8.617333262e-5
ROOM = 27.0
# The planted fault gives every unit of one side four times its emitters.
FAULT_EMITTER_RATIO = 4


@dataclass(frozen=True)
class Design:
    vref: float = 0.9
    k: float = 0.5
    units_per_side: int = 8
    unit_current: float = 2.5e-6
    gbw_nominal: float = 110e6
    gbw_minimum: float = 80e6
    pole_ratio: float = 2.0
    load_length: float = 0.5
    second_length: float = 0.13
    sink_length: float = 1.0
    unit_limit: float = 10e-6
    # Below 0.25 V a unit's output conductance rises steeply at ss_hot (the device table's npn.go).
    collector_floor: float = 0.25
    # A weak-inversion tail needs about 4 VT, 0.1 V at 85 C; the rest covers its mirror's spread.
    tail_floor: float = 0.15
    # Comparator input and wiring on VC, beside the compnet's C2.
    other_load: float = 0.5e-12


def thermal_voltage(temp):
    return BOLTZMANN_OVER_CHARGE * (temp + 273.15)


@dataclass(frozen=True)
class Node:
    corner: str
    vdda: float
    side_current: float
    common_mode: float
    vbe: float
    emitter: float
    tail_headroom: float
    collector: float
    second_collector: float
    vce: float
    collector_headroom: float
    gm1: float
    gbw: float
    second_pole: float
    second_current: float
    systematic_offset: float
    output_high: float
    output_low: float
    gain_db: float
    fault_shift: float


@dataclass(frozen=True)
class Sizing:
    side_current: float
    tail_current: float
    miller_capacitance: float
    load_units: int
    second_units: int
    second_current: float
    sink_units: int
    tail_units: int
    nodes: tuple


def scales(table, corner):
    """Resistance and capacitance of the corner against tt, from the rppd and cap_cmim figures."""
    return (table.value(corner, "rppd.sheet") / table.value("tt", "rppd.sheet"),
            table.value(corner, "cmim.area_capacitance") / table.value("tt", "cmim.area_capacitance"))


def node_table(table, corners, design, load_capacitance, load_units, second_units, second_current, miller):
    nodes = []
    for corner in corners:
        fact = devices.corner_named(corner)
        _, capacitance_scale = scales(table, corner)
        vt = thermal_voltage(fact.temp)
        scale = bias_scale(table, corner)
        unit = design.unit_current * scale
        side = design.units_per_side * unit
        gm1 = side / vt
        cc = miller * capacitance_scale
        gbw = gm1 / (2 * math.pi * cc)
        common_mode = lifted_common_mode(fact.vdd, design)
        vbe = table.npn_vbe(corner, unit)
        emitter = common_mode - vbe
        load_current = side / load_units
        vsg = table.unit(corner, "pmos", design.load_length, "vgs", load_current)
        # SECOND STAGE
        # The NMOS sink sets the second stage's current, so its PMOS takes the VSG that current needs
        # and the output-side collector sits there, not at the diode side's level.
        second = second_current * scale
        second_unit = second / second_units
        vsg_second = table.unit(corner, "pmos", design.second_length, "vgs", second_unit)
        collector = fact.vdd - vsg
        second_collector = fact.vdd - vsg_second
        vce = min(collector, second_collector) - emitter
        gm2 = second_units * table.unit(corner, "pmos", design.second_length, "gm", second_unit)
        gate_capacitance = (second_units * devices.UNIT_WIDTH * design.second_length
                            * gate_capacitance_per_area(table, corner, "pmos"))
        output_capacitance = load_capacitance * capacitance_scale + design.other_load
        pole = gm2 * cc / (2 * math.pi * (gate_capacitance * output_capacitance
                                           + cc * (gate_capacitance + output_capacitance)))
        sink_units = math.ceil(second_current / design.unit_limit)
        sink_current = second / sink_units
        sink_gm = table.unit(corner, "nmos", design.sink_length, "gm", sink_current)
        # GAIN
        go_npn = (design.units_per_side * unit / devices.NPN_GO_CURRENT
                  * table.npn_go(corner, min(max(vce, devices.NPN_GO_VCE[0]), devices.NPN_GO_VCE[-1])))
        gds_load = load_units * table.unit(corner, "pmos", design.load_length, "gds", load_current)
        first_gain = gm1 / (go_npn + gds_load)
        gds_second = (second_units * table.unit(corner, "pmos", design.second_length, "gds", second_unit)
                      + sink_units * table.unit(corner, "nmos", design.sink_length, "gds", sink_current))
        gain = first_gain * gm2 / gds_second
        pmos_saturation = 2 * second_unit / table.unit(corner, "pmos", design.second_length, "gm", second_unit)
        nodes.append(Node(
            corner=corner, vdda=fact.vdd, side_current=side, common_mode=common_mode, vbe=vbe, emitter=emitter,
            tail_headroom=emitter - design.tail_floor, collector=collector, second_collector=second_collector,
            vce=vce, collector_headroom=vce - design.collector_floor, gm1=gm1, gbw=gbw, second_pole=pole,
            second_current=second, systematic_offset=(vsg_second - vsg) / first_gain,
            output_high=fact.vdd - pmos_saturation, output_low=2 * sink_current / sink_gm,
            gain_db=20 * math.log10(gain),
            fault_shift=vt * math.log(FAULT_EMITTER_RATIO) * (1 + design.k)))
    return tuple(nodes)


def gate_capacitance_per_area(table, corner, kind):
    """Mean gate capacitance per um2 from 0 V to the rail, from the switch finger's gate charge."""
    return (table.value(corner, "%s.gate_charge" % kind) / devices.corner_named(corner).vdd
            / devices.SWITCH_LENGTH)


def size(table, corners, load_capacitance, design=Design()):
    """Currents, Cc and unit counts; refuses a point whose headroom or GBW misses its limit at any corner.

    The load takes the fewest units that pass, since more units lower the first stage's gain and
    add capacitance at its output.
    """
    if not load_capacitance >= 0:
        raise SizingError("compnet load %g F is negative" % load_capacitance)
    low = min(corners, key=lambda c: emitter(table, c, design))
    if emitter(table, low, design) < design.tail_floor:
        raise SizingError("error amp refused: tail drain %.3f V at %s is under its floor of %.3f V"
                          % (emitter(table, low, design), low, design.tail_floor))
    side = design.units_per_side * design.unit_current
    reasons = ["no load count tried"]
    for load_units in range(math.ceil(side / design.unit_limit), 33):
        sizing = second_stage(table, corners, load_capacitance, design, load_units)
        reasons = refusals(sizing, design)
        if not reasons:
            return sizing
    raise SizingError("error amp refused with up to 32 load units: %s" % "; ".join(reasons))


def second_stage(table, corners, load_capacitance, design, load_units):
    """The smallest second stage whose pole clears the ratio at every corner.

    Its unit carries the current a short unit draws at the load's VSG at tt, which keeps the
    systematic offset small. The pole rises with the unit count, so a bisection finds the count.
    """
    miller = design.units_per_side * design.unit_current / thermal_voltage(ROOM) / (2 * math.pi * design.gbw_nominal)
    side = design.units_per_side * design.unit_current
    vsg = table.unit("tt", "pmos", design.load_length, "vgs", side / load_units)
    second_unit = table.unit_current_at("tt", "pmos", design.second_length, vsg)

    def nodes_of(count):
        return node_table(table, corners, design, load_capacitance, load_units, count, count * second_unit, miller)

    def clears(nodes):
        return all(n.second_pole >= design.pole_ratio * n.gbw for n in nodes)

    low, high = 0, 256
    if not clears(nodes_of(high)):
        raise SizingError("no second stage of up to %d units puts its pole at %g times the GBW"
                          % (high, design.pole_ratio))
    while high - low > 1:
        middle = (low + high) // 2
        if clears(nodes_of(middle)):
            high = middle
        else:
            low = middle
    second = high * second_unit
    return Sizing(side_current=side, tail_current=2 * side, miller_capacitance=miller, load_units=load_units,
                  second_units=high, second_current=second, sink_units=math.ceil(second / design.unit_limit),
                  tail_units=math.ceil(2 * side / design.unit_limit), nodes=nodes_of(high))


def bias_scale(table, corner):
    """Bias current of the corner against tt.

    The PTAT reference sets VT ln N / R, so every current follows T / R and gm1 follows 1 / R.
    """
    resistance_scale, _ = scales(table, corner)
    return (devices.corner_named(corner).temp + 273.15) / (ROOM + 273.15) / resistance_scale


def lifted_common_mode(vdda, design):
    return (design.vref + design.k * vdda) / (1 + design.k)


def emitter(table, corner, design):
    """Tail drain voltage: the lifted common mode less one unit's VBE at the corner's bias."""
    vbe = table.npn_vbe(corner, design.unit_current * bias_scale(table, corner))
    return lifted_common_mode(devices.corner_named(corner).vdd, design) - vbe


def refusals(sizing, design=Design()):
    reasons = []
    tail = worst(sizing.nodes, "tail_headroom")
    if tail.tail_headroom < 0:
        reasons.append("tail drain %.3f V at %s is under its floor of %.3f V"
                       % (tail.emitter, tail.corner, design.tail_floor))
    collector = worst(sizing.nodes, "collector_headroom")
    if collector.collector_headroom < 0:
        reasons.append("collector-emitter %.3f V at %s is under its floor of %.3f V"
                       % (collector.vce, collector.corner, design.collector_floor))
    slow = worst(sizing.nodes, "gbw")
    if slow.gbw < design.gbw_minimum:
        reasons.append("GBW %.1f MHz at %s is under %.0f MHz" % (1e-6 * slow.gbw, slow.corner, 1e-6 * design.gbw_minimum))
    return reasons


def check(sizing, design=Design()):
    reasons = refusals(sizing, design)
    if reasons:
        raise SizingError("error amp refused: %s" % "; ".join(reasons))
    return sizing


def worst(nodes, figure, lowest=True):
    if not nodes:
        raise SizingError("no corner to pick the worst %s from" % figure)
    ordered = sorted(nodes, key=lambda n: getattr(n, figure), reverse=not lowest)
    return ordered[0]
