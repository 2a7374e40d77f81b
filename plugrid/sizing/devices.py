"""Device data of the kit at the corners of buck_phase, measured with ngspice and cached in a table."""
import argparse
import csv
import math
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import numpy as np

from plugrid.sim import ngspice

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "buck_phase.limits.toml"
TABLE = Path(__file__).resolve().parent / "device_table.csv"

# BENCH CONDITIONS
SWITCH_WIDTH = 20.0
SWITCH_LENGTH = 0.13
RON_VDS = 0.05
RAMP = 1e-9
REVERSE_DENSITIES = (1e-6, 3e-6, 10e-6, 30e-6, 100e-6, 300e-6)
UNIT_WIDTH = 4.0
UNIT_LENGTHS = {"nmos": (0.5, 1.0, 2.0), "pmos": (0.13, 0.5, 1.0)}
UNIT_CURRENTS = (0.5e-6, 1e-6, 2.5e-6, 5e-6, 10e-6, 20e-6, 50e-6)
UNIT_VDS = 0.5
NPN_VCE = 0.4
NPN_CURRENTS = (0.5e-6, 1e-6, 2.5e-6, 5e-6, 10e-6, 20e-6)
NPN_GO_CURRENT = 2.5e-6
NPN_GO_VCE = (0.15, 0.2, 0.25, 0.3, 0.4, 0.5, 0.6)
RPPD_WIDTH = 1.0
RPPD_LENGTH = 10.0
CMIM_SIDE = 10.0

UNITS = {"ron_width": "ohm*um", "gate_charge": "C/um", "drain_charge": "C/um", "drain_energy": "J/um",
         "leakage": "A/um", "reverse_drop": "V", "vgs": "V", "gm": "S", "gds": "S", "vbe": "V", "go": "S",
         "sheet": "ohm/sq", "area_capacitance": "F/um2"}


class DeviceTableError(RuntimeError):
    """A device table that is missing, garbled or lacks a figure."""


# CORNERS
@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"
    hbt: str = "typ"


def corners(path=LIMITS):
    """The corners of buck_phase in the order of its limits file."""
    return list(read_corners(Path(path)))


@lru_cache(maxsize=None)
def read_corners(path):
    try:
        data = tomllib.loads(Path(path).read_text())
        found = [Corner(c["name"], c["process"], float(c["vdd"]), float(c["temp"]), c.get("res", "typ"),
                        c.get("cap", "typ"), c.get("hbt", "typ")) for c in data["corner"]]
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise DeviceTableError("cannot read the corners of %s: %s" % (path, error)) from error
    if not found:
        raise DeviceTableError("%s lists no corner" % path)
    return tuple(found)


def corner_named(name, path=LIMITS):
    for corner in corners(path):
        if corner.name == name:
            return corner
    raise DeviceTableError("no corner %s in %s" % (name, path))


def library_lines(corner):
    return "\n".join([".lib cornerMOSlv.lib mos_%s" % corner.process, ".lib cornerHBT.lib hbt_%s" % corner.hbt,
                      ".lib cornerRES.lib res_%s" % corner.res, ".lib cornerCAP.lib cap_%s" % corner.cap,
                      ".temp %g" % corner.temp])


# SWITCH DECK
def switch_deck(corner, kind):
    """One finger of a switch: on-resistance, leakage, third-quadrant drop, gate and drain charge.

    Each test has its own instance. The PMOS is mirrored to negative voltages with its source and
    n-well at ground, so both polarities share one deck.
    """
    sign = 1 if kind == "nmos" else -1
    vdd = corner.vdd
    device = "sg13_lv_%s w=%gu l=%gu ng=1" % (kind, SWITCH_WIDTH, SWITCH_LENGTH)
    return """* switch finger, {kind}, corner {name}
{libraries}
vgon gon 0 {gate_on}
vdon don 0 {ron_vds}
xon don gon 0 0 {device}
vdoff doff 0 {drain_off}
xoff doff 0 0 0 {device}
vrev drev 0 0
xrev drev 0 0 0 {device}
vgate gate 0 pwl(0 0 {ramp_start} 0 {ramp_end} {gate_on})
xgate 0 gate 0 0 {device}
vdrain drain 0 pwl(0 0 {ramp_start} 0 {ramp_end} {gate_on})
xdrain drain 0 0 0 {device}
.control
op
let ron = {ron_vds_abs} / abs(i(vdon))
let leakage = abs(i(vdoff))
print ron leakage
dc vrev 0 {reverse_end} {reverse_step}
wrdata reverse.txt abs(i(vrev))
tran 2p {stop} 0 2p
meas tran gate_charge integ i(vgate) from=0 to={stop}
let drain_current = i(vdrain)
let drain_power = v(drain) * i(vdrain)
meas tran drain_charge integ drain_current from=0 to={stop}
meas tran drain_energy integ drain_power from=0 to={stop}
quit
.endc
.end
""".format(kind=kind, name=corner.name, libraries=library_lines(corner), device=device,
           gate_on=sign * vdd, ron_vds=sign * RON_VDS, ron_vds_abs=RON_VDS, drain_off=sign * vdd,
           reverse_end=-sign * 1.0, reverse_step=-sign * 0.002, ramp_start=0.1 * RAMP, ramp_end=1.1 * RAMP,
           stop=2 * RAMP)


def switch_figures(kind, output, folder):
    reverse = read_columns(Path(folder) / "reverse.txt")
    figures = {
        "ron_width": pick(output, "ron", folder) * SWITCH_WIDTH,
        "leakage": pick(output, "leakage", folder) / SWITCH_WIDTH,
        "gate_charge": abs(pick(output, "gate_charge", folder)) / SWITCH_WIDTH,
        "drain_charge": abs(pick(output, "drain_charge", folder)) / SWITCH_WIDTH,
        "drain_energy": abs(pick(output, "drain_energy", folder)) / SWITCH_WIDTH,
    }
    drop = np.abs(reverse[:, 0])
    density = reverse[:, 1] / SWITCH_WIDTH
    for target in REVERSE_DENSITIES:
        figures["reverse_drop@%g" % target] = crossing(drop, density, target, "%s reverse current" % kind)
    return {"%s.%s" % (kind, name): value for name, value in figures.items()}


# UNIT DECK
def unit_deck(corner):
    """Analog units of 4 um width: gate voltage, gm and gds against drain current at |VDS| = 0.5 V."""
    lines = ["* analog units, corner %s" % corner.name, library_lines(corner),
             "vgn gn 0 0", "vgp gp 0 0", "vdn dn 0 %g" % UNIT_VDS, "vdp dp 0 %g" % -UNIT_VDS]
    saved = []
    for kind, lengths in UNIT_LENGTHS.items():
        gate, drain = ("gn", "dn") if kind == "nmos" else ("gp", "dp")
        for index, length in enumerate(lengths):
            name = "%s%d" % (kind, index)
            lines.append("vm%s %s d%s 0" % (name, drain, name))
            lines.append("x%s d%s %s 0 0 sg13_lv_%s w=%gu l=%gu ng=1" % (name, name, gate, kind, UNIT_WIDTH, length))
            saved.append("abs(i(vm%s))" % name)
    step = 0.001
    lines += [".control",
              "dc vgn 0 1.2 %g vdn %g %g 0.05" % (step, UNIT_VDS - 0.05, UNIT_VDS + 0.05),
              "wrdata nmos.txt %s" % " ".join(s for s in saved if "nmos" in s),
              "dc vgp 0 -1.2 %g vdp %g %g -0.05" % (-step, -UNIT_VDS + 0.05, -UNIT_VDS - 0.05),
              "wrdata pmos.txt %s" % " ".join(s for s in saved if "pmos" in s),
              "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def unit_figures(folder):
    figures = {}
    for kind, lengths in UNIT_LENGTHS.items():
        data = read_columns(Path(folder) / ("%s.txt" % kind))
        # wrdata repeats the sweep column before every vector; three drain steps follow one another.
        points = data.shape[0] // 3
        if points * 3 != data.shape[0] or points < 10:
            raise DeviceTableError("%s unit sweep has %d rows, not three equal drain steps" % (kind, data.shape[0]))
        vgs = np.abs(data[:points, 0])
        for index, length in enumerate(lengths):
            current = data[:, 2 * index + 1].reshape(3, points)
            low, middle, high = current
            gm = np.gradient(middle, vgs)
            gds = (high - low) / 0.1
            for target in UNIT_CURRENTS:
                label = "%s.unit_l%g" % (kind, length)
                gate = crossing(vgs, middle, target, "%s unit current" % label)
                figures["%s.vgs@%g" % (label, target)] = gate
                figures["%s.gm@%g" % (label, target)] = float(np.interp(gate, vgs, gm))
                figures["%s.gds@%g" % (label, target)] = float(np.interp(gate, vgs, gds))
    return figures


# BIPOLAR AND PASSIVES DECK
def npn_deck(corner):
    """One npn13G2 of Nx 1 swept in VBE and VCE, one rppd bar and one cap_cmim square.

    Self-heating is off. With it the sweep's milliampere end fails to converge at ff_hot, and at the
    microampere currents the sizing reads it heats the device by far less than a millikelvin.
    """
    return """* npn13G2, rppd and cap_cmim, corner {name}
{libraries}
vb b 0 0.6
vc c 0 {vce}
xq c b 0 0 npn13G2 Nx=1 selft=0
vr r 0 1
xr r 0 0 rppd w={rw}u l={rl}u b=0
vcap cap 0 dc 0 ac 1
xcap cap 0 cap_cmim w={side}u l={side}u
.control
op
let resistance = 1 / abs(i(vr))
print resistance
ac lin 1 1meg 1meg
let capacitance = abs(imag(i(vcap))) / (2 * pi * 1e6)
print capacitance
dc vb 0.4 0.9 0.001 vc 0.1 0.8 0.01
wrdata npn.txt abs(i(vc))
quit
.endc
.end
""".format(name=corner.name, libraries=library_lines(corner), vce=NPN_VCE, rw=RPPD_WIDTH, rl=RPPD_LENGTH,
           side=CMIM_SIDE)


def npn_figures(output, folder):
    data = read_columns(Path(folder) / "npn.txt")
    vbe_grid = np.round(np.arange(0.4, 0.9 + 1e-9, 0.001), 6)
    vce_grid = np.round(np.arange(0.1, 0.8 + 1e-9, 0.01), 6)
    if data.shape[0] != vbe_grid.size * vce_grid.size:
        raise DeviceTableError("npn sweep has %d rows where %d were expected"
                               % (data.shape[0], vbe_grid.size * vce_grid.size))
    current = data[:, 1].reshape(vce_grid.size, vbe_grid.size)
    column = int(np.argmin(np.abs(vce_grid - NPN_VCE)))
    figures = {"rppd.sheet": pick(output, "resistance", folder) * RPPD_WIDTH / RPPD_LENGTH,
               "cmim.area_capacitance": pick(output, "capacitance", folder) / CMIM_SIDE ** 2}
    for target in NPN_CURRENTS:
        figures["npn.vbe@%g" % target] = crossing(vbe_grid, current[column], target, "npn collector current")
    for vce in NPN_GO_VCE:
        row = int(np.argmin(np.abs(vce_grid - vce)))
        base = crossing(vbe_grid, current[row], NPN_GO_CURRENT, "npn collector current")
        below = np.interp(base, vbe_grid, current[row - 1])
        above = np.interp(base, vbe_grid, current[row + 1])
        figures["npn.go@%g" % vce] = float((above - below) / (vce_grid[row + 1] - vce_grid[row - 1]))
    return figures


# PARSING
def pick(output, name, folder):
    try:
        return ngspice.figure(output, name, "the run in %s" % folder)
    except ngspice.SimulationError as error:
        raise DeviceTableError(str(error)) from None


def read_columns(path):
    try:
        return np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise DeviceTableError("cannot read the sweep %s: %s" % (path, error)) from error


def crossing(x, y, target, what):
    """The x where the rising curve y first reaches target, by linear interpolation."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    above = np.nonzero(y >= target)[0]
    if above.size == 0 or above[0] == 0:
        raise DeviceTableError("%s never crosses %g inside the sweep" % (what, target))
    index = above[0]
    fraction = (target - y[index - 1]) / (y[index] - y[index - 1])
    return float(x[index - 1] + fraction * (x[index] - x[index - 1]))


# CHARACTERISATION
def characterise_corner(corner, folder):
    """Every figure of one corner, from four runs of one thread each."""
    folder = Path(folder) / corner.name
    figures = {}
    for kind in ("nmos", "pmos"):
        run_folder = folder / ("switch_" + kind)
        output, _ = ngspice.run(switch_deck(corner, kind), run_folder, timeout=600)
        figures.update(switch_figures(kind, output, run_folder))
    run_folder = folder / "units"
    ngspice.run(unit_deck(corner), run_folder, timeout=600)
    figures.update(unit_figures(run_folder))
    run_folder = folder / "npn"
    output, _ = ngspice.run(npn_deck(corner), run_folder, timeout=600)
    figures.update(npn_figures(output, run_folder))
    expected = expected_quantities()
    missing = sorted(set(expected) - set(figures))
    if missing:
        raise DeviceTableError("corner %s lacks %s" % (corner.name, ", ".join(missing)))
    return figures


def expected_quantities():
    names = []
    for kind in ("nmos", "pmos"):
        names += ["%s.%s" % (kind, n) for n in ("ron_width", "leakage", "gate_charge", "drain_charge", "drain_energy")]
        names += ["%s.reverse_drop@%g" % (kind, d) for d in REVERSE_DENSITIES]
        for length in UNIT_LENGTHS[kind]:
            names += ["%s.unit_l%g.%s@%g" % (kind, length, q, i) for q in ("vgs", "gm", "gds") for i in UNIT_CURRENTS]
    names += ["npn.vbe@%g" % i for i in NPN_CURRENTS] + ["npn.go@%g" % v for v in NPN_GO_VCE]
    names += ["rppd.sheet", "cmim.area_capacitance"]
    return names


def unit(quantity):
    base = quantity.split("@")[0].rsplit(".", 1)[-1]
    if base not in UNITS:
        raise DeviceTableError("quantity %s has no known unit" % quantity)
    return UNITS[base]


def write_table(figures_by_corner, path, command):
    lines = ["# Kit device data of buck_phase's corners, measured with ngspice on the kit's models.",
             "# Generated by `%s`; regenerate rather than edit." % command,
             "corner,quantity,value,unit"]
    for corner, figures in figures_by_corner.items():
        for quantity in expected_quantities():
            lines.append("%s,%s,%.6e,%s" % (corner, quantity, figures[quantity], unit(quantity)))
    Path(path).write_text("\n".join(lines) + "\n")


# TABLE
class DeviceTable:
    """Figures by corner and quantity, read from the cached table."""

    def __init__(self, values, path):
        self.values = values
        self.path = path

    @property
    def corners(self):
        return list(self.values)

    def value(self, corner, quantity):
        try:
            return self.values[corner][quantity]
        except KeyError:
            raise DeviceTableError("%s has no %s at corner %s" % (self.path, quantity, corner)) from None

    def curve(self, corner, quantity, points):
        """Values of quantity@point for each point."""
        return np.array([self.value(corner, "%s@%g" % (quantity, p)) for p in points])

    def reverse_drop(self, corner, kind, density):
        """Third-quadrant drop of a switch at a current density in A per um, log-linear in between."""
        drops = self.curve(corner, "%s.reverse_drop" % kind, REVERSE_DENSITIES)
        if not REVERSE_DENSITIES[0] <= density <= REVERSE_DENSITIES[-1]:
            raise DeviceTableError("%s current density %.3g A/um is outside the characterised %g to %g"
                                   % (kind, density, REVERSE_DENSITIES[0], REVERSE_DENSITIES[-1]))
        return float(np.interp(math.log(density), np.log(REVERSE_DENSITIES), drops))

    def unit(self, corner, kind, length, quantity, current):
        """vgs, gm or gds of one 4 um unit at a drain current inside the characterised range."""
        if not UNIT_CURRENTS[0] <= current <= UNIT_CURRENTS[-1]:
            raise DeviceTableError("%s unit current %.3g A is outside the characterised %g to %g"
                                   % (kind, current, UNIT_CURRENTS[0], UNIT_CURRENTS[-1]))
        values = self.curve(corner, "%s.unit_l%g.%s" % (kind, length, quantity), UNIT_CURRENTS)
        return float(np.interp(math.log(current), np.log(UNIT_CURRENTS), values))

    def unit_current_at(self, corner, kind, length, vgs):
        """Drain current of one 4 um unit at a gate voltage inside the characterised range."""
        gates = self.curve(corner, "%s.unit_l%g.vgs" % (kind, length), UNIT_CURRENTS)
        if not gates[0] <= vgs <= gates[-1]:
            raise DeviceTableError("%s unit of %g um at %.3f V is outside the characterised %.3f to %.3f V"
                                   % (kind, length, vgs, gates[0], gates[-1]))
        return float(math.exp(np.interp(vgs, gates, np.log(UNIT_CURRENTS))))

    def npn_vbe(self, corner, current):
        if not NPN_CURRENTS[0] <= current <= NPN_CURRENTS[-1]:
            raise DeviceTableError("npn current %.3g A is outside the characterised %g to %g"
                                   % (current, NPN_CURRENTS[0], NPN_CURRENTS[-1]))
        values = self.curve(corner, "npn.vbe", NPN_CURRENTS)
        return float(np.interp(math.log(current), np.log(NPN_CURRENTS), values))

    def npn_go(self, corner, vce):
        """Output conductance of one unit at 2.5 uA against its collector-emitter voltage."""
        if not NPN_GO_VCE[0] <= vce <= NPN_GO_VCE[-1]:
            raise DeviceTableError("npn VCE %.3g V is outside the characterised %g to %g"
                                   % (vce, NPN_GO_VCE[0], NPN_GO_VCE[-1]))
        values = self.curve(corner, "npn.go", NPN_GO_VCE)
        return float(math.exp(np.interp(vce, NPN_GO_VCE, np.log(values))))


def load(path=TABLE, required_corners=None):
    """Read the cached table; refuse a missing file, a garbled row or a corner without every figure."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise DeviceTableError("device table %s cannot be read: %s" % (path, error.strerror)) from error
    rows = [line for line in text.splitlines() if line.strip() and not line.startswith("#")]
    if not rows or rows[0] != "corner,quantity,value,unit":
        raise DeviceTableError("device table %s has no header line corner,quantity,value,unit" % path)
    values = {}
    for number, row in enumerate(csv.reader(rows[1:]), start=2):
        if len(row) != 4:
            raise DeviceTableError("device table %s, row %d: %d fields where 4 were expected" % (path, number, len(row)))
        corner, quantity, value, unit_text = row
        try:
            number_value = float(value)
        except ValueError:
            raise DeviceTableError("device table %s, row %d: %r is not a number" % (path, number, value)) from None
        if not math.isfinite(number_value):
            raise DeviceTableError("device table %s, row %d: %s is not finite" % (path, number, value))
        if unit_text != unit(quantity):
            raise DeviceTableError("device table %s, row %d: %s in %s, expected %s"
                                   % (path, number, quantity, unit_text, unit(quantity)))
        if quantity in values.setdefault(corner, {}):
            raise DeviceTableError("device table %s, row %d: %s at %s given twice" % (path, number, quantity, corner))
        values[corner][quantity] = number_value
    for corner in required_corners or [c.name for c in corners()]:
        missing = sorted(set(expected_quantities()) - set(values.get(corner, {})))
        if missing:
            raise DeviceTableError("device table %s lacks %d figures at corner %s, first %s"
                                   % (path, len(missing), corner, missing[0]))
    return DeviceTable(values, path)


# COMMAND
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m plugrid.sizing.devices", description=__doc__)
    parser.add_argument("--folder", default="build/devices", help="run folders, one per corner and deck")
    parser.add_argument("--jobs", type=int, default=1, help="corners run at once, one thread each")
    parser.add_argument("--corners", default=None, help="comma-separated corner names (default: all)")
    parser.add_argument("-o", "--output", default=str(TABLE.relative_to(ROOT)))
    args = parser.parse_args(argv)
    try:
        chosen = corners()
        if args.corners:
            chosen = [corner_named(name) for name in args.corners.split(",")]
        with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            results = list(pool.map(lambda corner: characterise_corner(corner, args.folder), chosen))
    except (ngspice.SimulationError, DeviceTableError, OSError) as error:
        sys.stderr.write("devices: %s\n" % error)
        return 1
    write_table({corner.name: figures for corner, figures in zip(chosen, results)}, args.output,
                "python -m plugrid.sizing.devices -o %s" % args.output)
    print("devices: %d figures at %d corners written to %s"
          % (sum(len(r) for r in results), len(chosen), args.output))
    return 0


if __name__ == "__main__":
    sys.exit(main())
