"""Cost of the PWM modulator in front of the extracted bridge: device count and seconds per simulated us on one core."""
import argparse
import re
import sys
from pathlib import Path

from plugrid.sim import bridge_bench, ngspice, report
from plugrid.sizing import devices

KINDS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "cap_cmim": "cap_cmim", "rppd": "rppd"}
# VC at three eighths of VDDA asks for a duty near the bridge bench's 0.8 at tt.
CONTROL_FRACTION = 0.375
SERVO_GUESS = 0.55


class CostError(ngspice.SimulationError):
    """A netlist or run that cannot give the cost."""


# DEVICE COUNT
def device_count(netlist_text, cell="pwm"):
    """Instances of each kit device in the cell's subcircuit."""
    inside, counts = False, {}
    for line in netlist_text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if inside and words[0][0] in "Xx":
            kind = next((KINDS[w] for w in words[1:] if w in KINDS), None)
            if kind is None:
                raise CostError("instance %s of %s is no kit device" % (words[0], cell))
            counts[kind] = counts.get(kind, 0) + 1
    if not counts:
        raise CostError("no instance of %s found" % cell)
    return counts


# DECK
def deck(bridge_netlist, pwm_netlist, corner):
    """The bridge's budget-step cost deck with the PWM modulator driving its PWM input."""
    text = bridge_bench.switching_deck(bridge_netlist, devices.library_lines(corner), corner.vdd, corner.name,
                                       [], cost="budget")
    source = bridge_bench.pwm_source(corner.vdd)
    if source not in text:
        raise CostError("the bridge's cost deck has no PWM source to replace")
    modulator = "\n".join([
        ".include %s" % Path(pwm_netlist).resolve(),
        "vclk clk 0 pulse(0 %g 5n 50p 50p 4.95n 10n)" % corner.vdd,
        "vvc vc 0 %g" % (CONTROL_FRACTION * corner.vdd),
        "vss ss 0 %g" % corner.vdd,
        "ibias vin ibias 10u",
        "xpwm clk en vc ss ibias vin 0 pwm pwm",
        ".ic v(xpwm.g)=%g" % SERVO_GUESS])
    return text.replace(source, modulator).replace("tran %g %g 0 %g" % (bridge_bench.TIME_STEP, bridge_bench.COST_STOP,
                                                                      100e-12),
                                                   "tran %g %g 0 %g uic" % (bridge_bench.TIME_STEP,
                                                                          bridge_bench.COST_STOP, 100e-12))


def cost(bridge_netlist, pwm_netlist, folder):
    """Seconds per simulated us of the bridge alone and with the modulator, at tt on one core."""
    corner = devices.corner_named("tt")
    alone = bridge_bench.switching_deck(bridge_netlist, devices.library_lines(corner), corner.vdd, "tt", [],
                                        cost="budget")
    together = deck(bridge_netlist, pwm_netlist, corner)
    if " uic" not in together:
        raise CostError("the cost deck's transient line was not found")
    found = {}
    for name, text in (("bridge", alone), ("bridge_and_pwm", together)):
        output, seconds = ngspice.run(text, Path(folder) / name)
        bridge_bench.one_analysis(output, "the %s cost run" % name)
        found[name] = seconds / (bridge_bench.COST_STOP * 1e6)
    return found


# COMMAND
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, allow_abbrev=False)
    parser.add_argument("--bridge", required=True, help="the bridge's merged extracted netlist")
    parser.add_argument("--pwm", required=True, help="the PWM modulator's netlist")
    parser.add_argument("--folder", default="build/pwm_cost")
    parser.add_argument("--report", required=True)
    args = parser.parse_args(argv)
    for path in (args.bridge, args.pwm):
        if not Path(path).is_file():
            parser.exit(2, "pwm_cost: no file %s\n" % path)
    try:
        counts = device_count(Path(args.pwm).read_text())
        found = cost(args.bridge, args.pwm, args.folder)
    except ngspice.SimulationError as error:
        print("pwm_cost: %s" % error, file=sys.stderr)
        return 1
    lines = ["pwm devices: %s, %d in all" % (", ".join("%d %s" % (n, k) for k, n in sorted(counts.items())),
                                             sum(counts.values()))]
    lines += ["%s: %.1f s/us at tt, 100 ps maximum step, trtol=1, one thread" % (name, value)
              for name, value in found.items()]
    report.write(lines, args.report)
    return 0


if __name__ == "__main__":
    sys.exit(main())
