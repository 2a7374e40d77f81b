"""Hand checks of the PWM modulator's gain, duty and comparator delay against its bench runs."""
import sys

from plugrid.sim import extracted, report

PROG = "python -m plugrid.sim.pwm_check"
# cmim_core at cap_typ: CJ = cap_carea in F/um2, CJSW in F/um
CAP_AREA = 1.5e-15
CAP_PERIMETER = 40e-18
# Instance, model and top node
CAPACITORS = {"switched": ("XCS", "cap_cmim", "csn"), "ramp": ("XCRAMP", "cap_cmim", "ramp"),
              "filter": ("XCF", "cap_cmim", "x")}
DIVIDER = ("XRD1", "XRD2", "XRD3")
REFERENCE = "vr"


CheckError = report.CheckError


# NETLIST
def instances(netlist_text):
    """Each instance of the netlist by upper-case name: its nodes, model and parameters."""
    try:
        lines = extracted.logical_lines(netlist_text, "the netlist")
    except extracted.NetlistError as error:
        raise CheckError(str(error)) from None
    found = {}
    for number, line in lines:
        words = line.split()
        if words[0].startswith("."):
            continue
        name = words[0].upper()
        if name in found:
            raise CheckError("the netlist:%d: %s appears twice" % (number, name))
        positional = [word for word in words[1:] if "=" not in word]
        parameters = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        found[name] = ([node.lower() for node in positional[:-1]], positional[-1:], parameters)
    return found


def device(found, name, model):
    """Nodes and w, l in um and m of one drawn instance of the model."""
    if name not in found:
        raise CheckError("the netlist has no %s" % name)
    nodes, models, parameters = found[name]
    if models != [model] or len(nodes) < 2:
        raise CheckError("%s is not a %s between two nodes" % (name, model))
    try:
        w, l, m = (extracted.number(parameters[key]) for key in ("w", "l", "m"))
    except (KeyError, extracted.NetlistError) as error:
        raise CheckError("%s has a missing or garbled w, l or m: %s" % (name, error)) from None
    if min(w, l, m) <= 0:
        raise CheckError("%s has a w, l or m that is not positive" % name)
    return nodes, 1e6 * w, 1e6 * l, m


def capacitance(found, role):
    """Capacitance in F of a cmim instance, area and perimeter terms times m."""
    name, model, top = CAPACITORS[role]
    nodes, w, l, m = device(found, name, model)
    if nodes[0] != top:
        raise CheckError("%s has its top plate on %s, not %s" % (name, nodes[0], top))
    return m * (CAP_AREA * w * l + CAP_PERIMETER * 2 * (w + l))


def divider_ratio(found):
    """The reference over VDDA: divider units below the reference over all units."""
    units = [device(found, name, "rppd") for name in DIVIDER]
    if len({tuple("%.9g" % value for value in unit[1:]) for unit in units}) != 1:
        raise CheckError("divider units %s are not equal in w, l and m" % ", ".join(DIVIDER))
    node, below = "vdda", None
    for count, (name, unit) in enumerate(zip(DIVIDER, units)):
        if unit[0][0] != node:
            raise CheckError("%s does not continue the divider from %s" % (name, node))
        node = unit[0][1]
        if node == REFERENCE:
            below = len(DIVIDER) - count - 1
    if not below:
        raise CheckError("the divider from vdda has no unit below %s" % REFERENCE)
    return below / len(DIVIDER)


def hand_gain(netlist_text):
    """Modulator gain VDDA/Vramp from the drawn Cs, Cramp, Cf and divider."""
    found = instances(netlist_text)
    farads = {role: capacitance(found, role) for role in CAPACITORS}
    ripple = farads["switched"] / (farads["switched"] + farads["filter"])
    return (1 - ripple / 2) / (divider_ratio(found) * farads["switched"] / farads["ramp"])


# RUNS
run_figure = report.run_figure


def compare_gain(run_text, netlist_text, tolerance=0.05):
    """Measured and hand gain and their relative error, refused past the tolerance."""
    measured = run_figure(run_text, "gain", "the pwm_transfer run")
    hand = hand_gain(netlist_text)
    error = (measured - hand) / hand
    if abs(error) > tolerance:
        raise CheckError("gain %.4g against %.4g by hand, %+.2f %% past %.2f %%"
                         % (measured, hand, 100 * error, 100 * tolerance))
    return measured, hand, error


def duty_from_ramp(run_text):
    """Duty at VC = 0.25 of the rail, from the ramp's valley and peak."""
    where = "the pwm_transfer run"
    valley, peak, rail = (run_figure(run_text, name, where) for name in ("valley_v", "peak_v", "rail_v"))
    if peak <= valley:
        raise CheckError("ramp peak %.4g V is not above its valley %.4g V" % (peak, valley))
    control = 0.25 * rail
    if not valley < control < peak:
        raise CheckError("VC %.4g V lies outside the ramp from %.4g to %.4g V" % (control, valley, peak))
    return (control - valley) / (peak - valley)


def compare_duty(run_text, tolerance=0.05):
    """Measured and predicted duty at half the span and their relative error, refused past the tolerance."""
    predicted = duty_from_ramp(run_text)
    measured = run_figure(run_text, "duty_half", "the pwm_transfer run")
    error = (measured - predicted) / predicted
    if abs(error) > tolerance:
        raise CheckError("duty_half %.4g against %.4g from the ramp, %+.2f %% past %.2f %%"
                         % (measured, predicted, 100 * error, 100 * tolerance))
    return measured, predicted, error


def compare_delay(coarse_text, fine_text, tolerance_ns=0.05):
    """Comparator delay in ns at 100 ps and at 10 ps steps and their difference, refused past the tolerance."""
    coarse = run_figure(coarse_text, "comparator_delay_ns", "the 100 ps pwm_delay run")
    fine = run_figure(fine_text, "comparator_delay_ns", "the 10 ps pwm_delay run")
    difference = coarse - fine
    if abs(difference) > tolerance_ns:
        raise CheckError("comparator delay %.4g ns at 100 ps against %.4g ns at 10 ps, %+.3f ns past %.3f ns"
                         % (coarse, fine, difference, tolerance_ns))
    return coarse, fine, difference


# COMMAND
def comparison_lines(texts):
    """One line per comparison, and whether all passed."""
    # Name, comparison, line and error scale
    checks = [("gain", lambda: compare_gain(texts["transfer"], texts["netlist"]),
               "gain %.4g, by hand %.4g, error %+.2f %%", 100),
              ("duty", lambda: compare_duty(texts["transfer"]),
               "duty_half %.4g, from the ramp %.4g, error %+.2f %%", 100),
              ("delay", lambda: compare_delay(texts["delay"], texts["fine_delay"]),
               "comparator delay %.4g ns at 100 ps, %.4g ns at 10 ps, difference %+.3f ns", 1)]
    return report.comparisons([(name, compare, lambda first, second, error, text=text, scale=scale:
                                text % (first, second, scale * error)) for name, compare, text, scale in checks])


def main(argv=None):
    parser = report.Parser(prog=PROG, description=__doc__.splitlines()[0], allow_abbrev=False)
    parser.add_argument("--netlist", required=True, help="the pwm schematic netlist")
    parser.add_argument("--transfer", required=True, help="output of a pwm_transfer run")
    parser.add_argument("--delay", required=True, help="output of a pwm_delay run at 100 ps steps")
    parser.add_argument("--fine-delay", required=True, help="output of a pwm_delay run at 10 ps steps")
    parser.add_argument("--report", required=True, help="report file to write")
    args = parser.parse_args(argv)
    texts = report.read_inputs(PROG, [(key, getattr(args, key)) for key in ("netlist", "transfer", "delay",
                                                                           "fine_delay")])
    if texts is None:
        return 2
    lines, passed = comparison_lines(texts)
    return report.conclude(PROG, lines, passed, args.report)

if __name__ == "__main__":
    sys.exit(main())
