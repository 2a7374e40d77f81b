"""The power-path current-density check of the straps, via arrays and contacts of a cell's power nets in GDS.

A net is found by its port label, a text whose string is the net name on the text or pin purpose
of a metal layer in the cell itself, so labels in subcells are not read. The topmost metal that
carries such a label is the port layer, and labels of one name on separate nets fail.
KLayout's LayoutToNetlist joins Cont, Metal1, Via1, Metal2 and so on up to TopVia2 and TopMetal2 on
the drawing purpose of the flattened cell. The current I of each net is given by the caller, and the
limits are those of the SG13G2 Process Specification, section 2.15 (Maximum Current Densities,
11 years at 105 C).

The path runs from the port layer down to the contacts, where the current enters the devices.
Metal above the port layer is not checked. Every cut layer on the path must hold vias of the net,
and the count times the per-via limit must reach I, since the vias share the current equally. A via
counts when it overlaps the net's metal on both sides, and a contact when it overlaps the net's
Metal1 and a device's active area, which is active that a gate crosses. Tap contacts carry no
current of the path, so they do not count, and Metal1 without a device contact is a dead end that
drops out with the Via1 onto it. Each port-layer polygon that carries the label must carry I across
its narrowest width.

Each polygon of the net on a metal layer below the port layer takes I/N from every via of the cut
above it and gives I/N to every via of the cut below it, where N counts that cut's vias over the
whole net. Vias belong to the polygons they overlap. A rectangle is swept along both axes, and the
running sum of the via currents gives the lateral current that the side across the sweep must
carry. When a polygon's in and out do not balance, the sweep runs from both ends and keeps the
larger. A strip whose only other parts are the landing pads of its cuts, such as a device's Metal1
strip under Via1, is swept as the rectangle it runs in. Any other polygon must carry the larger of
its total in and total out across its narrowest width, found with KLayout's width check.

A net that conducts through one part of the cell at a time, such as the switch node between a
high-side and a low-side switch, is checked once per window. Within a window the net keeps the
metal polygons that touch the window, whole, and the vias inside it, so N counts only the vias of
the part that conducts.

An unreadable input raises PowerPathError, which the command turns into exit status 2. A failed
limit gives exit status 1, and only a report without failures gives 0.
"""
import argparse
import sys
from dataclasses import dataclass, field
from fractions import Fraction
from pathlib import Path

import klayout.db as kdb
import yaml

from plugrid.tech import kit

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
CUTS = ("Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2")
CONTACT = "Cont"
# The cut under each metal, Metal1 first.
BELOW = (CONTACT,) + CUTS
DEVICE_LAYERS = ("Activ", "GatPoly")
LABEL_PURPOSES = ("text", "pin")
GDS_HEADER = b"\x00\x06\x00\x02"
NOTE = "note: metal above the port layer, unlabelled port-layer polygons and tap contacts are not checked"


class PowerPathError(ValueError):
    """An input the check cannot read, such as the GDS, the cell, a label, a current or the layer table."""


@dataclass(frozen=True)
class WireLimit:
    """Current in mA of a wire w um wide, per_um times w above wide and narrow from least up to wide."""
    per_um: Fraction
    wide: Fraction = Fraction(0)
    narrow: Fraction = Fraction(0)
    least: Fraction = Fraction(0)

    def capacity(self, width):
        if width > self.wide:
            return self.per_um * width
        if width >= self.least:
            return self.narrow
        return Fraction(0)


# LIMITS, SG13G2 PROCESS SPECIFICATION SECTION 2.15
THIN = WireLimit(Fraction("2"), Fraction("0.3"), Fraction("0.6"), Fraction("0.2"))
WIRES = {"Metal1": WireLimit(Fraction("1"), Fraction("0.36"), Fraction("0.36"), Fraction("0.16")),
         "Metal2": THIN, "Metal3": THIN, "Metal4": THIN, "Metal5": THIN,
         "TopMetal1": WireLimit(Fraction("15")), "TopMetal2": WireLimit(Fraction("16"))}
VIAS = {"Cont": Fraction("0.3"), "Via1": Fraction("0.4"), "Via2": Fraction("0.4"), "Via3": Fraction("0.4"), "Via4": Fraction("0.4"),
        "TopVia1": Fraction("1.4"), "TopVia2": Fraction("10")}


@dataclass
class Report:
    lines: list = field(default_factory=list)
    passed: bool = True

    def add(self, net, layer, text, ok):
        self.lines.append("%-5s %-10s %s  %s" % (net, layer, text, "pass" if ok else "FAIL"))
        self.passed = self.passed and ok


@dataclass
class Load:
    """What a polygon must carry and what it can, with where it is."""
    need: Fraction
    width: Fraction
    capacity: Fraction
    centre: tuple
    side: str

    def severity(self):
        """Ordering key, worst last. A polygon that must carry current and can carry none is worst."""
        if self.capacity == 0:
            return (self.need > 0, Fraction(0))
        return (False, self.need / self.capacity)

    def text(self, what):
        return "%s at (%.3f, %.3f) um, %s %.3f um carries %.3f mA, needs %.3f mA" % (
            what, self.centre[0], self.centre[1], self.side, self.width, self.capacity, self.need)


# INPUTS
def layer_table(path=None):
    """The drawing, text and pin layers of the stack, from the grid file's layers table."""
    path = Path(path or kit.GRID_FILE)
    try:
        layers = yaml.safe_load(path.read_text())["layers"]
        table = {}
        for name in METALS + BELOW + DEVICE_LAYERS:
            purposes = {purpose: tuple(int(v) for v in pair) for purpose, pair in layers[name].items()}
            if "drawing" not in purposes or any(len(pair) != 2 for pair in purposes.values()):
                raise ValueError("%s needs a drawing purpose and (layer, datatype) pairs" % name)
            table[name] = purposes
    except (OSError, yaml.YAMLError, KeyError, TypeError, ValueError, AttributeError) as error:
        raise PowerPathError("layer table %s is unreadable: %s" % (path, error)) from error
    for name in METALS:
        if not any(purpose in table[name] for purpose in LABEL_PURPOSES):
            raise PowerPathError("layer table %s gives %s no text or pin purpose" % (path, name))
    return table


def read_cell(gds, name):
    path = Path(gds)
    try:
        with path.open("rb") as stream:
            header = stream.read(4)
    except OSError as error:
        raise PowerPathError("%s cannot be read: %s" % (path, error)) from error
    if header != GDS_HEADER:
        raise PowerPathError("%s is not a GDS file" % path)
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise PowerPathError("%s is not a readable GDS: %s" % (path, error)) from error
    cell = layout.cell(name)
    if cell is None:
        raise PowerPathError("%s has no cell %s" % (path, name))
    return layout, cell


def current(text):
    """A net current in A, exact, from text such as 0.165."""
    try:
        value = Fraction(str(text))
    except (ValueError, ZeroDivisionError) as error:
        raise PowerPathError("current %r is not a number" % text) from error
    if value <= 0:
        raise PowerPathError("current %r is not positive" % text)
    return value


def labels(layout, cell, table, net):
    """Label points of the net in the cell's own shapes, by metal layer."""
    found = {}
    for metal in METALS:
        for purpose in LABEL_PURPOSES:
            index = layout.find_layer(*table[metal][purpose]) if purpose in table[metal] else None
            if index is None:
                continue
            for shape in cell.shapes(index).each(kdb.Shapes.STexts):
                if shape.text_string == net:
                    found.setdefault(metal, []).append(shape.text.position())
    return found


# CONNECTIVITY
def extract(layout, cell, table):
    """The connectivity of the metal stack and its contacts, and the active area of the devices."""
    # The flat cell keeps every net in one circuit, so labels and shapes share one frame.
    layout.flatten(cell.cell_index(), -1, True)
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))
    regions = {name: l2n.make_layer(layout.layer(*table[name]["drawing"]), name) for name in METALS + BELOW}
    for index, cut in enumerate(CUTS):
        l2n.connect(regions[METALS[index]])
        l2n.connect(regions[METALS[index]], regions[cut])
        l2n.connect(regions[cut], regions[METALS[index + 1]])
    l2n.connect(regions[METALS[-1]])
    l2n.connect(regions[CONTACT])
    l2n.connect(regions["Metal1"], regions[CONTACT])
    l2n.extract_netlist()
    # Active and gate are left out of the connectivity, since one active area joins a device's
    # source and drain. Active that a gate crosses is a device's, and active without one a tap's.
    active, gate = (kdb.Region(cell.begin_shapes_rec(layout.layer(*table[name]["drawing"]))).merged()
                    for name in DEVICE_LAYERS)
    return l2n, regions, active.overlapping(gate)


# GEOMETRY
def narrowest(polygon):
    """Narrowest width of a polygon in database units, by a width check wider than the polygon."""
    box = polygon.bbox()
    pairs = kdb.Region(polygon).width_check(max(box.width(), box.height()) + 1)
    return min(pair.distance() for pair in pairs.each())


def lateral_peak(events):
    """Largest lateral current from (position, current) via events, with current in positive.

    Unbalanced events are swept from both ends and the larger current is kept.
    """
    total = sum((amount for _, amount in events), Fraction(0))
    at = {}
    for position, amount in events:
        at[position] = at.get(position, Fraction(0)) + amount
    running = Fraction(0)
    peak = abs(total)
    for position in sorted(at):
        running += at[position]
        peak = max(peak, abs(running), abs(total - running))
    return peak


def centre_of(box, dbu):
    return float((box.left + box.right) * dbu / 2), float((box.bottom + box.top) * dbu / 2)


def strip_core(polygon, cuts):
    """The full-length box of a strip whose other parts are landing pads of its cuts, or None.

    A pad may reach the strip's width past its cut, which covers the kit's enclosures of a cut.
    """
    region = kdb.Region(polygon)
    box = polygon.bbox()
    along_y = box.height() > box.width()
    # Eroded along its length to a sliver, a strip keeps only the part that runs its whole length.
    reach = max(box.height(), box.width()) // 2 - 1
    sliver = region.sized(0, -reach, 2) if along_y else region.sized(-reach, 0, 2)
    if sliver.is_empty():
        return None
    across = sliver.bbox()
    if along_y:
        core = kdb.Box(across.left, box.bottom, across.right, box.top)
    else:
        core = kdb.Box(box.left, across.bottom, box.right, across.top)
    if not (kdb.Region(core) - region).is_empty():
        return None
    pads = cuts.sized(min(core.width(), core.height()))
    if not (region - kdb.Region(core) - pads).is_empty():
        return None
    return core


def polygon_load(polygon, into, out_of, wire, dbu):
    """Load of one metal polygon from (vias, current per via) pairs of the cuts above and below."""
    region = kdb.Region(polygon)
    events = []
    cuts = kdb.Region()
    for vias, share in into + out_of:
        landed = vias.overlapping(region)
        cuts += landed
        for via in landed.each():
            box = via.bbox()
            events.append(((box.left + box.right, box.bottom + box.top), share))
    where = centre_of(polygon.bbox(), dbu)
    box = polygon.bbox() if polygon.is_box() else strip_core(polygon, cuts)
    if box is not None:
        loads = []
        # The short side comes first, so that it is the one reported when both sweeps tie.
        for side, (axis, across) in zip(("short side", "long side"),
                                        sorted(((0, box.height()), (1, box.width())), key=lambda pair: pair[1])):
            peak = lateral_peak([(centre[axis], share) for centre, share in events])
            width = across * dbu
            loads.append(Load(peak, width, wire.capacity(width), where, side))
        return max(loads, key=Load.severity)
    width = narrowest(polygon) * dbu
    total_in = sum((share for _, share in events if share > 0), Fraction(0))
    total_out = -sum((share for _, share in events if share < 0), Fraction(0))
    return Load(max(total_in, total_out), width, wire.capacity(width), where, "narrowest")


# CHECK
def window(text):
    """A window (x0, y0, x1, y1) in um from text such as 0,0,30,50."""
    try:
        values = [Fraction(part) for part in str(text).split(",")]
    except (ValueError, ZeroDivisionError) as error:
        raise PowerPathError("window %r is not four numbers" % text) from error
    if len(values) != 4 or values[2] <= values[0] or values[3] <= values[1]:
        raise PowerPathError("window %r is not x0,y0,x1,y1 with x1 > x0 and y1 > y0" % text)
    return tuple(values)


def check(gds, cell, currents, grid_file=None, windows=None):
    """Check the power nets of a cell, with currents mapping each net name to its current in A.

    windows maps a net to the windows (x0, y0, x1, y1) in um that it is checked in, one at a time;
    a net without one is checked whole.
    """
    table = layer_table(grid_file)
    if not currents:
        raise PowerPathError("no net to check")
    amps = {net: current(value) for net, value in currents.items()}
    windows = {net: [window(text) for text in boxes] for net, boxes in (windows or {}).items()}
    for net, boxes in windows.items():
        if net not in amps or not boxes:
            raise PowerPathError("window given for %s, which is not a checked net" % net)
    layout, top = read_cell(gds, cell)
    points = {net: labels(layout, top, table, net) for net in amps}
    for net, found in points.items():
        if not found:
            raise PowerPathError("net %s has no label in cell %s" % (net, cell))
    dbu = Fraction(repr(layout.dbu))
    l2n, regions, active = extract(layout, top, table)
    report = Report()
    for net, amp in amps.items():
        for box in windows.get(net, [None]):
            check_net(report, l2n, regions, active, net, amp * 1000, points[net], dbu, box)
    report.lines.append(NOTE)
    report.lines.append("POWER PATH PASS" if report.passed else "POWER PATH FAIL")
    return report


def check_net(report, l2n, regions, active, net, need, found, dbu, box=None):
    """Add the lines of one net, which carries need mA and has the label points found, in one window.

    active is the devices' active area, on which the net's contacts count.
    """
    name = net
    inside = None
    if box is not None:
        name = "%s in %s um" % (net, ",".join("%g" % float(v) for v in box))
        inside = kdb.Region(kdb.Box(*(int(round(v / dbu)) for v in box)))
    port = max(found, key=METALS.index)
    level = METALS.index(port)
    nets = {}
    for point in found[port]:
        probed = l2n.probe_net(regions[port], point)
        if probed is None:
            raise PowerPathError("label %s at (%.3f, %.3f) um sits on no %s"
                                 % (net, point.x * dbu, point.y * dbu, port))
        nets.setdefault(probed.cluster_id, (probed, []))[1].append(point)
    if len(nets) > 1:
        report.add(name, port, "labels sit on %d separate nets" % len(nets), False)
        return
    ((handle, label_points),) = nets.values()

    def shapes(layer):
        merged = l2n.shapes_of_net(handle, regions[layer], True).merged()
        if inside is None:
            return merged
        return merged.overlapping(inside) if layer in CUTS else merged.interacting(inside)

    metal = {name: shapes(name) for name in METALS[:level + 1]}
    port_polygons = metal[port]
    landed = {CONTACT: shapes(CONTACT).overlapping(metal["Metal1"]).overlapping(active)}
    # Metal1 without a device contact, such as a tap's, is a dead end, and so are the vias onto it.
    metal["Metal1"] = metal["Metal1"].interacting(landed[CONTACT])
    for index, cut in enumerate(CUTS[:level]):
        landed[cut] = shapes(cut).overlapping(metal[METALS[index]]).overlapping(metal[METALS[index + 1]])

    # PORT LAYER
    carrying = [polygon for polygon in port_polygons.each() if any(polygon.inside(p) for p in label_points)]
    loads = []
    for polygon in carrying:
        width = narrowest(polygon) * dbu
        loads.append(Load(need, width, WIRES[port].capacity(width), centre_of(polygon.bbox(), dbu), "narrowest"))
    worst = max(loads, key=Load.severity)
    report.add(name, port, worst.text("port polygon"), worst.capacity >= need)

    # CUTS AND METALS DOWN TO THE CONTACTS
    for index in range(level, -1, -1):
        cut = BELOW[index]
        count = landed[cut].count()
        if count == 0:
            report.add(name, cut, "no via of the net, missing layer, needs %.3f mA" % need, False)
        else:
            carried = count * VIAS[cut]
            report.add(name, cut, "%d vias carry %.3f mA, need %.3f mA" % (count, carried, need), carried >= need)
        if index == 0:
            break
        below = METALS[index - 1]
        polygons = list(metal[below].each())
        if not polygons:
            report.add(name, below, "no polygon of the net", False)
            continue
        into = [(landed[cut], need / count)] if count else []
        under = landed[BELOW[index - 1]].count()
        out_of = [(landed[BELOW[index - 1]], -need / under)] if under else []
        worst = max((polygon_load(p, into, out_of, WIRES[below], dbu) for p in polygons), key=Load.severity)
        report.add(name, below, worst.text("worst polygon"), worst.capacity >= worst.need)


# COMMAND
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m plugrid.checks.power_path", description=__doc__.split("\n")[0])
    parser.add_argument("gds")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--net", action="append", required=True, metavar="NAME=AMPERES",
                        help="a power net and its peak current in A, once per net")
    parser.add_argument("--window", action="append", default=[], metavar="NAME=X0,Y0,X1,Y1",
                        help="check the net in this window in um, once per window")
    parser.add_argument("--grid-file", default=None, help="layer table (default: the committed grid file)")
    args = parser.parse_args(argv)
    try:
        currents = {}
        for text in args.net:
            name, equals, value = text.partition("=")
            if not equals or not name or name in currents:
                raise PowerPathError("--net %r is not a new NAME=AMPERES" % text)
            currents[name] = value
        windows = {}
        for text in args.window:
            name, equals, value = text.partition("=")
            if not equals or not name:
                raise PowerPathError("--window %r is not NAME=X0,Y0,X1,Y1" % text)
            windows.setdefault(name, []).append(value)
        report = check(args.gds, args.cell, currents, args.grid_file, windows)
    except PowerPathError as error:
        sys.stderr.write("power_path: %s\n" % error)
        print("POWER PATH FAIL")
        return 2
    print("\n".join(report.lines))
    return 0 if report.passed else 1


if __name__ == "__main__":
    sys.exit(main())
