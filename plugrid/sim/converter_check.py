"""Second computations of the converter benches at tt: fine-step runs, the sizing's loop and its losses."""
import math
import sys
from dataclasses import dataclass

from plugrid.sim import ngspice, pwm_check, report
from plugrid.sizing import buck_phase, devices, loop

PROG = "python -m plugrid.sim.converter_check"
CORNER = "tt"
LOAD = 0.06

# LIMITS
# A 100 ps run against its 10 ps copy. The output in V (vout_min_v, vout_max_v, settled_v) and in mV
# (droop_mv). The inductor current (il_average, il_peak) has no limit set elsewhere, so the output's 0.2 mV
# is read as 0.2 mA. The input power (input_power_mw) as a difference over the smaller figure, where 0.5 %
# is 0.4 points of efficiency at 85 %.
OUTPUT_LIMIT_V = 0.2e-3
DROOP_LIMIT_MV = 0.2
INDUCTOR_LIMIT_A = 0.2e-3
INPUT_POWER_LIMIT = 0.005
# Droop and recovery against the loop model, as a difference over the smaller figure; efficiency against
# the sizing's loss table, in points.
LOOP_LIMIT = 0.30
EFFICIENCY_LIMIT = 5.0

# THE BENCHES
# The load_step deck's step, 20 to 80 mA, and its recovery band, 1 % of the settled level.
STEP = 0.06
BAND = 0.01
# What both decks print of the inductor current i(vil), over the steady window and from the load step to
# the end of the run.
INDUCTOR_FIGURES = ("il_average", "il_peak")

# DRAWN TYPE III NETWORK
# Paths of the compnet schematic from node to node: each instance in order, its model and its part.
PATHS = (("fb", "inn", (("XR1A", "rppd", "r1"), ("XR1B", "rppd", "r1"))),
         ("fb", "inn", (("XR3", "rppd", "r3"), ("XC3", "cap_cmim", "c3"))),
         ("inn", "vc", (("XR2", "rppd", "r2"), ("XC1", "cap_cmim", "c1"))),
         ("inn", "vc", (("XC2", "cap_cmim", "c2"),)),
         ("pu", "inn", (("XRPA", "rppd", "rpu"), ("XRPB", "rppd", "rpu"), ("XRPC", "rppd", "rpu"),
                        ("XRPD", "rppd", "rpu"))))
PARTS = ("r1", "r2", "r3", "c1", "c2", "c3", "rpu")
# The probe reads each capacitor at this frequency.
PROBE_FREQUENCY = 1e6


CheckError = report.CheckError


run_figure = report.run_figure
relative_difference = report.relative_difference


# FINE STEP
def compare_fine(coarse_text, fine_text, bench, name, limit):
    """A figure of the 100 ps run and of its 10 ps copy and their difference, refused past the limit."""
    coarse = run_figure(coarse_text, name, "the 100 ps %s run" % bench)
    fine = run_figure(fine_text, name, "the 10 ps %s run" % bench)
    difference = coarse - fine
    if abs(difference) > limit:
        raise CheckError("%s %s %.7g at 100 ps against %.7g at 10 ps, %+.4g past %.4g"
                         % (bench, name, coarse, fine, difference, limit))
    return coarse, fine, difference


def compare_input_power(coarse_text, fine_text, bench, limit=INPUT_POWER_LIMIT):
    """Input power of a 100 ps run and of its 10 ps copy and their relative difference, refused past the limit."""
    coarse = run_figure(coarse_text, "input_power_mw", "the 100 ps %s run" % bench)
    fine = run_figure(fine_text, "input_power_mw", "the 10 ps %s run" % bench)
    difference = relative_difference(coarse, fine)
    if difference > limit:
        raise CheckError("%s input_power_mw %.4f mW at 100 ps against %.4f mW at 10 ps, %.3f %% apart, past %.1f %%"
                         % (bench, coarse, fine, 100 * difference, 100 * limit))
    return coarse, fine, difference


# LOOP
def drawn_network_deck(netlist_text):
    """A probe of each drawn resistor and capacitor of the compnet alone, at tt."""
    try:
        found = pwm_check.instances(netlist_text)
    except pwm_check.CheckError as error:
        raise CheckError(str(error)) from None
    lines = ["* drawn Type III network of the compnet schematic at %s" % CORNER,
             devices.library_lines(devices.corner_named(CORNER))]
    resistors, capacitors = [], []
    for start, end, path in PATHS:
        node = start
        for name, model, _ in path:
            if name not in found:
                raise CheckError("the compnet has no %s" % name)
            nodes, models, parameters = found[name]
            if models != [model] or len(nodes) < 2 or nodes[0] != node:
                raise CheckError("%s is not a %s from %s" % (name, model, node))
            node = nodes[1]
            words = " ".join("%s=%s" % item for item in sorted(parameters.items()))
            probe = name.lower()
            if model == "rppd":
                lines += ["v_%s p_%s 0 1" % (probe, probe), "%s p_%s 0 0 rppd %s" % (name, probe, words)]
                resistors.append(probe)
            else:
                lines += ["v_%s p_%s 0 dc 0 ac 1" % (probe, probe), "%s p_%s 0 cap_cmim %s" % (name, probe, words)]
                capacitors.append(probe)
        if node != end:
            raise CheckError("the compnet's path from %s ends on %s, not %s" % (start, node, end))
    lines += [".control", "op"]
    lines += ["let ohm_%s = 1/abs(i(v_%s))" % (probe, probe) for probe in resistors]
    lines += ["print ohm_%s" % probe for probe in resistors]
    lines += ["ac lin 1 %g %g" % (PROBE_FREQUENCY, PROBE_FREQUENCY)]
    lines += ["let farad_%s = abs(imag(i(v_%s)))/(2*pi*%g)" % (probe, probe, PROBE_FREQUENCY) for probe in capacitors]
    lines += ["print farad_%s" % probe for probe in capacitors]
    return "\n".join(lines + ["quit", ".endc", ".end", ""])


def drawn_network(probe_text):
    """The drawn Compensation from the probe's output, each part the sum of its instances in series."""
    values = {part: 0.0 for part in PARTS}
    for _, _, path in PATHS:
        for name, model, part in path:
            unit = "ohm" if model == "rppd" else "farad"
            values[part] += run_figure(probe_text, "%s_%s" % (unit, name.lower()), "the compnet probe")
    try:
        return loop.Compensation(**values)
    except loop.LoopError as error:
        raise CheckError(str(error)) from None


def measured_amplifier(ac_text):
    """The error amp of the erramp_ac run at tt, its DC gain and gain-bandwidth."""
    gain_db = run_figure(ac_text, "gain_db", "the erramp_ac run")
    gbw_mhz = run_figure(ac_text, "gbw_mhz", "the erramp_ac run")
    try:
        return loop.Amplifier(dc_gain=10 ** (gain_db / 20), gbw=1e6 * gbw_mhz)
    except loop.LoopError as error:
        raise CheckError(str(error)) from None


@dataclass(frozen=True)
class Model:
    """The second figures: droop and recovery of the loop model, and the sizing's efficiency."""

    droop_mv: float
    recovery_ns: float
    efficiency_pct: float


def model_step(plant, compensation, amplifier, settled_v):
    """Droop in mV and recovery in ns of the loop model, in the load_step deck's band around its settled level."""
    try:
        droop, recovery = loop.step(plant, compensation, amplifier, current_step=STEP, band=BAND * settled_v)
    except loop.LoopError as error:
        raise CheckError(str(error)) from None
    return 1e3 * droop, 1e9 * recovery


def compare_loop(step_text, name, model_value, unit, limit=LOOP_LIMIT):
    """A load_step figure against the loop model and their relative difference, refused past the limit."""
    bench = run_figure(step_text, name, "the load_step run")
    difference = relative_difference(bench, model_value)
    if difference > limit:
        raise CheckError("%s %.4g %s against %.4g %s from the loop model, %.1f %% apart, past %.0f %%"
                         % (name, bench, unit, model_value, unit, 100 * difference, 100 * limit))
    return bench, model_value, difference


def compare_efficiency(steady_text, sizing_pct, limit=EFFICIENCY_LIMIT):
    """Efficiency of the steady run against the sizing's loss table, in points, refused past the limit."""
    bench = run_figure(steady_text, "efficiency_pct", "the steady run")
    difference = bench - sizing_pct
    if abs(difference) > limit:
        raise CheckError("efficiency_pct %.2f %% against %.2f %% from the loss table, %+.2f points, past %.1f"
                         % (bench, sizing_pct, difference, limit))
    return bench, sizing_pct, difference


# COMMAND
def comparison_lines(texts, model):
    """One line per comparison, and whether all passed.

    model is a Model, whose fields may each be the CheckError that failed them, or one CheckError for all.
    """
    checks = []
    for name in ("vout_min_v", "vout_max_v"):
        checks.append(("fine", lambda name=name: compare_fine(texts["steady"], texts["fine_steady"], "steady", name,
                                                               OUTPUT_LIMIT_V),
                       lambda coarse, fine, difference, name=name:
                       "steady %s %.6f V at 100 ps, %.6f V at 10 ps, difference %+.4f mV, limit %.1f mV"
                       % (name, coarse, fine, 1e3 * difference, 1e3 * OUTPUT_LIMIT_V)))
    checks.append(("fine", lambda: compare_fine(texts["load_step"], texts["fine_load_step"], "load_step", "settled_v",
                                                OUTPUT_LIMIT_V),
                   lambda coarse, fine, difference:
                   "load_step settled_v %.6f V at 100 ps, %.6f V at 10 ps, difference %+.4f mV, limit %.1f mV"
                   % (coarse, fine, 1e3 * difference, 1e3 * OUTPUT_LIMIT_V)))
    checks.append(("fine", lambda: compare_fine(texts["load_step"], texts["fine_load_step"], "load_step", "droop_mv",
                                                DROOP_LIMIT_MV),
                   lambda coarse, fine, difference:
                   "load_step droop_mv %.4f mV at 100 ps, %.4f mV at 10 ps, difference %+.4f mV, limit %.1f mV"
                   % (coarse, fine, difference, DROOP_LIMIT_MV)))
    for bench in ("steady", "load_step"):
        for name in INDUCTOR_FIGURES:
            checks.append(("fine", lambda bench=bench, name=name:
                           compare_fine(texts[bench], texts["fine_" + bench], bench, name, INDUCTOR_LIMIT_A),
                           lambda coarse, fine, difference, bench=bench, name=name:
                           "%s %s %.4f mA at 100 ps, %.4f mA at 10 ps, difference %+.4f mA, limit %.1f mA"
                           % (bench, name, 1e3 * coarse, 1e3 * fine, 1e3 * difference, 1e3 * INDUCTOR_LIMIT_A)))
        checks.append(("fine", lambda bench=bench: compare_input_power(texts[bench], texts["fine_" + bench], bench),
                       lambda coarse, fine, difference, bench=bench:
                       "%s input_power_mw %.4f mW at 100 ps, %.4f mW at 10 ps, %.3f %% apart, limit %.1f %%"
                       % (bench, coarse, fine, 100 * difference, 100 * INPUT_POWER_LIMIT)))

    def modelled(field):
        value = model if isinstance(model, CheckError) else getattr(model, field)
        if isinstance(value, CheckError):
            raise value
        return value

    for name, field, unit in (("droop_mv", "droop_mv", "mV"), ("recovery_ns", "recovery_ns", "ns")):
        checks.append(("loop", lambda name=name, field=field, unit=unit:
                       compare_loop(texts["load_step"], name, modelled(field), unit),
                       lambda bench, second, difference, name=name, unit=unit:
                       "load_step %s %.2f %s, loop model %.2f %s, %.1f %% apart, limit %.0f %%"
                       % (name, bench, unit, second, unit, 100 * difference, 100 * LOOP_LIMIT)))
    checks.append(("losses", lambda: compare_efficiency(texts["steady"], modelled("efficiency_pct")),
                   lambda bench, second, difference:
                   "steady efficiency_pct %.2f %% at %g mA, loss table %.2f %%, difference %+.2f points, limit %.1f"
                   % (bench, 1e3 * LOAD, second, difference, EFFICIENCY_LIMIT)))
    return report.comparisons(checks)


def second_figures(texts, probe_folder):
    """The Model from the sizing at tt with the drawn network and the measured amplifier, and note lines.

    A part that cannot be had stands in the Model as the CheckError that says why.
    """
    try:
        result = buck_phase.size(devices.load())
    except (devices.DeviceTableError, ValueError) as error:
        failure = CheckError("the sizing fails: %s" % error)
        return Model(droop_mv=failure, recovery_ns=failure, efficiency_pct=failure), []
    row, = [row for row in result.loop_rows if row["corner"] == CORNER]
    efficiency = 100 * result.bridge.at(CORNER, LOAD).efficiency
    sized = _sized_amplifier(result)
    notes = ["sizing's %s row: droop %.2f mV, recovery %.1f ns, with the placed network (%s) and the sized "
             "amplifier (%.2f dB, %.1f MHz)" % (CORNER, 1e3 * row["droop_v"], 1e9 * row["recovery_s"],
                                                 _network_text(result.compensation), 20 * math.log10(sized.dc_gain),
                                                 1e-6 * sized.gbw)]
    try:
        try:
            output, _ = ngspice.run(drawn_network_deck(texts["compnet"]), probe_folder, timeout=600)
        except ngspice.SimulationError as error:
            raise CheckError("the compnet probe fails: %s" % error) from None
        network = drawn_network(output)
        amplifier = measured_amplifier(texts["erramp_ac"])
        settled = run_figure(texts["load_step"], "settled_v", "the load_step run")
        droop_mv, recovery_ns = model_step(result.plants[CORNER], network, amplifier, settled)
    except CheckError as failure:
        return Model(droop_mv=failure, recovery_ns=failure, efficiency_pct=efficiency), notes
    notes += ["loop model: drawn network at %s (%s), measured amplifier (%.2f dB, %.1f MHz), band %.2f mV "
              "around %.5f V" % (CORNER, _network_text(network), 20 * math.log10(amplifier.dc_gain),
                                 1e-6 * amplifier.gbw, 1e3 * BAND * settled, settled)]
    return Model(droop_mv=droop_mv, recovery_ns=recovery_ns, efficiency_pct=efficiency), notes


def drift_notes(texts):
    """The drift of each run's output before its window, which tells how well its start was settled."""
    notes = []
    for key, where in (("steady", "steady at 100 ps"), ("fine_steady", "steady at 10 ps"),
                       ("load_step", "load_step at 100 ps"), ("fine_load_step", "load_step at 10 ps")):
        try:
            notes.append("%s: drift_mv %.4f" % (where, ngspice.figure(texts[key], "drift_mv", where)))
        except ngspice.SimulationError as error:
            notes.append("%s: %s" % (where, error))
    return notes


def _sized_amplifier(result):
    node, = [node for node in result.erramp.nodes if node.corner == CORNER]
    return loop.Amplifier(dc_gain=10 ** (node.gain_db / 20), gbw=node.gbw)


def _network_text(network):
    return "R1 %.3f, R2 %.3f, R3 %.3f, Rpu %.3f kohm, C1 %.3f, C2 %.4f, C3 %.3f pF" % (
        1e-3 * network.r1, 1e-3 * network.r2, 1e-3 * network.r3, 1e-3 * network.rpu,
        1e12 * network.c1, 1e12 * network.c2, 1e12 * network.c3)


def main(argv=None):
    parser = report.Parser(prog=PROG, description=__doc__.splitlines()[0], allow_abbrev=False)
    parser.add_argument("--steady", required=True, help="run.log of the steady run at tt and 60 mA")
    parser.add_argument("--fine-steady", required=True, help="run.log of its copy at a 10 ps maximum step")
    parser.add_argument("--load-step", required=True, help="run.log of the load_step run at tt")
    parser.add_argument("--fine-load-step", required=True, help="run.log of its copy at a 10 ps maximum step")
    parser.add_argument("--erramp-ac", required=True, help="run.log of the erramp_ac run at tt")
    parser.add_argument("--compnet", required=True, help="the compnet schematic netlist")
    parser.add_argument("--probe", required=True, help="folder for the probe of the drawn network")
    parser.add_argument("--report", required=True, help="report file to write")
    args = parser.parse_args(argv)
    keys = ("steady", "fine_steady", "load_step", "fine_load_step", "erramp_ac", "compnet")
    texts = report.read_inputs(PROG, [(key, getattr(args, key)) for key in keys])
    if texts is None:
        return 2
    model, notes = second_figures(texts, args.probe)
    lines, passed = comparison_lines(texts, model)
    notes += drift_notes(texts)
    return report.conclude(PROG, lines + ["note        %s" % line for line in notes], passed, args.report)


if __name__ == "__main__":
    sys.exit(main())
