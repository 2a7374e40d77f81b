"""Rows of primitives on shared rails in an Assembly, point-to-point wiring, and the RC load of a delay line."""
import math
from typing import NamedTuple

import klayout.db as kdb
from laygo2.object.database import Design

from plugrid.prims.assembly import CUT_ABOVE, CUTS, STACK
from plugrid.prims.base import (CONTACT_FAR, CONTACT_NEAR, GATE_BAR_FAR, GATE_BAR_NEAR, POLY_FAR, POLY_NEAR,
                                PrimitiveError, technology, write_gds)
from plugrid.prims.driver import OVERLAP, RAIL_HEIGHT, ROW_GAP, TAP_HEIGHT, TAP_STEP
from plugrid.tech import kit


# PLACED PARTS
class Placed(NamedTuple):
    """A part in the top cell: its transformation and its labels moved with it."""
    key: str
    part: object
    trans: kdb.Trans
    boxes: dict

    def box(self, name):
        if name not in self.boxes:
            raise PrimitiveError("part %s has no port %s" % (self.key, name))
        return self.boxes[name]

    def centre(self, name):
        x0, y0, x1, y1 = self.box(name)
        return (x0 + x1) // 2, (y0 + y1) // 2

    def inward(self, name, reach):
        """A point on a port bar, reach in from the end of the bar where the part's rail ends."""
        x0, y0, x1, y1 = self.box(name)
        rail = self.box("VSS")
        if x0 + x1 < rail[0] + rail[2]:
            return x0 + reach, (y0 + y1) // 2
        return x1 - reach, (y0 + y1) // 2


class Row:
    """Parts left to right on one VSS rail edge, upright above it or flipped below it.

    A part is a primitive whose labels name a VSS rail at 0 to RAIL_HEIGHT in its own frame, and
    where it has one, a VDD rail above. It is placed by the left end of its rail; turned mirrors it
    left to right. The row's VDD rail lies at the depth of its deepest part.
    """

    def __init__(self, cell, edge, flipped=False):
        self.cell = cell
        self.edge = edge
        self.flipped = flipped
        self.placed = {}

    def __getitem__(self, key):
        return self.placed[key]

    def where(self, key, part, x, turned=False):
        """The part as it would stand with the left end of its rail at x, not yet placed."""
        if part.design is None:
            part.place()
        labels = {text: kdb.Box(*(int(v) for v in box)) for text, _, box in part.labels}
        if "VSS" not in labels:
            raise PrimitiveError("part %s has no VSS rail" % part.name)
        left, right = labels["VSS"].left, labels["VSS"].right
        # (rotation, mirror, x shift) for upright or flipped, plain or turned
        rotation, mirror, shift = {
            (False, False): (0, False, x - left), (False, True): (2, True, x + right),
            (True, False): (0, True, x - left), (True, True): (2, False, x + right)}[(self.flipped, turned)]
        trans = kdb.Trans(rotation, mirror, shift, self.edge)
        boxes = {}
        for text, box in labels.items():
            moved = box.transformed(trans)
            boxes[text] = (moved.left, moved.bottom, moved.right, moved.top)
        return Placed(key, part, trans, boxes)

    def add(self, key, part, x, turned=False):
        if key in self.placed:
            raise PrimitiveError("part %s is placed twice in one row" % key)
        placed = self.where(key, part, x, turned)
        self.cell.top.insert(kdb.CellInstArray(self.cell.load(part).cell_index(), placed.trans))
        self.placed[key] = placed
        return placed

    def under(self, key, part, x, point, turned=False):
        """Place a part so that point(placed), an (x, y) access of it, lands at x."""
        probe = self.where(key, part, 0, turned)
        return self.add(key, part, x - point(probe)[0], turned)

    def local(self, y0, y1):
        """Top-cell y span of a span in a part's own frame."""
        if self.flipped:
            return self.edge - y1, self.edge - y0
        return self.edge + y0, self.edge + y1

    def rails(self, left, right):
        """Both rails from left to right on Metal1 and Metal2 with Via1 arrays, the shallower parts' VDD
        rails joined to the row's on Metal1, and NWell across the narrow gaps between neighbours."""
        cell = self.cell
        bottom, top = self.local(0, RAIL_HEIGHT)
        vss = (left, bottom, right, top)
        spans = [box for p in self.placed.values() for text, _, box in p.part.labels if text == "VDD"]
        if not spans:
            raise PrimitiveError("a row needs at least one part with a VDD rail")
        deepest = max(spans, key=lambda box: box[3])
        low, high = self.local(deepest[1], deepest[3])
        vdd = (left, low, right, high)
        for rail in (vss, vdd):
            cell.vias("Via1", *rail)
        for placed in self.placed.values():
            labels = dict((t, b) for t, _, b in placed.part.labels)
            if "VDD" not in labels or labels["VDD"][3] == deepest[3]:
                continue
            x0, _, x1, _ = placed.box("VDD")
            y0, y1 = self.local(labels["VDD"][1], deepest[3])
            cell.box("Metal1", x0, y0, x1, y1)
        self.bridge_wells()
        return {"VSS": vss, "VDD": vdd}

    def bridge_wells(self):
        """NWell between neighbouring parts whose wells stand closer than NW.b, over their common height."""
        cell = self.cell
        space = cell.nm("NW_b")
        index = cell.layer("NWell")
        wells = []
        for placed in self.placed.values():
            child = cell.layout.cell(placed.part.name)
            region = kdb.Region(child.begin_shapes_rec(index)).transformed(placed.trans)
            if not region.is_empty():
                wells.append(region.bbox())
        wells.sort(key=lambda box: box.left)
        for first, second in zip(wells, wells[1:]):
            gap = second.left - first.right
            bottom, top = max(first.bottom, second.bottom), min(first.top, second.top)
            if 0 < gap < space and top - bottom >= cell.nm("NW_a"):
                cell.box("NWell", first.right, bottom, second.left, top)


# WIRING
def landing(cell, cut):
    """The side of a square metal landing around one cut: the cut and the larger end-cap enclosure on both sides."""
    _, _, size_rule, _, lower_rule, upper_rule = CUTS[cut]
    return cell.nm(size_rule) + 2 * max(cell.nm(lower_rule), cell.nm(upper_rule))


def drop(cell, x, y, bottom, top):
    """One cut on each layer from bottom metal up to top metal at (x, y), between Metal1 and Metal5.

    Every metal lands on a square of the largest landing among the cuts; a metal that only passes
    the stack on grows along y to the minimum area of Mn.d.
    """
    thin = STACK[:STACK.index("Metal5") + 1]
    if bottom not in thin or top not in thin or thin.index(top) <= thin.index(bottom):
        raise PrimitiveError("a drop climbs within Metal1 to Metal5, not from %s to %s" % (bottom, top))
    metals = thin[thin.index(bottom):thin.index(top) + 1]
    cuts = [CUT_ABOVE[metal] for metal in metals[:-1]]
    half = max(landing(cell, cut) for cut in cuts) // 2
    for cut in cuts:
        cell.vias(cut, x - half, y - half, x + half, y + half, metals=False)
    area = kit.rule(cell.rules, "Mn_d") * 1e6
    passing = max(half, int(math.ceil(area / (2 * half) / 2 / cell.grid)) * cell.grid)
    for metal in metals:
        reach = passing if metal not in (bottom, top) else half
        cell.box(metal, x - half, y - reach, x + half, y + reach)


def wire(cell, layer, points, width):
    """A path of boxes through points on one metal, each segment along x or y, squared off at the ends."""
    half = width // 2
    if len(points) < 2:
        raise PrimitiveError("a wire needs two points at least")
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if x0 != x1 and y0 != y1:
            raise PrimitiveError("wire segment from (%d, %d) to (%d, %d) is not along x or y" % (x0, y0, x1, y1))
        cell.box(layer, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)


# RC LOAD
class RcLoad:
    """An rppd bar into the gate of a moscap, over a tapped VSS rail.

    Bottom up in its own frame: the VSS rail on a row of ptaps, the moscap with its sources and
    drain on the rail, the poly bar and Metal1 gate bar over the moscap's far gate ends, and the rppd
    upside down, its B head on the gate bar. Ports IN (the A head) and OUT (the gate bar), both Metal1.
    """

    def __init__(self, resistor, capacitor="moscap", name=None, tech=None):
        self.tech = tech or technology()
        for template in (resistor, capacitor):
            if template not in self.tech.tech_templates:
                raise PrimitiveError("template %s is not in the template file" % template)
        self.resistor, self.capacitor = resistor, capacitor
        self.name = name or "rc_%s" % resistor
        self.design = None

    def place(self):
        tech = self.tech
        rules = kit.rule_table()
        pitch, grid = tech.finger_pitch, tech.grid
        placement = tech.tech_grids["placement"]
        self.design = design = Design(name=self.name, libname="plugrid")
        self.extra, self.labels = [], []
        cap = tech.tech_templates[self.capacitor]
        res = tech.tech_templates[self.resistor]
        cap_pins, res_pins = cap.pins(), res.pins()
        sources = [cap_pins[name].bbox for name in ("S0", "D", "S1")]
        span = (sources[0][0][0] - sources[0][0][0] % pitch, sources[2][1][0] + pitch - sources[2][1][0] % pitch)
        width = span[1] - span[0] + 2 * pitch

        # MOSCAP
        cap_x, cap_y = pitch - span[0], RAIL_HEIGHT + ROW_GAP
        design.place(inst=cap.generate(name="mc"), grid=placement, mn=[cap_x // pitch, cap_y // grid])
        active_top = cap_y + (sources[0][1][1] - sources[0][0][1])
        for (x0, _), (x1, _) in sources:
            self.extra.append(("Metal1", "drawing", (cap_x + x0, RAIL_HEIGHT - OVERLAP, cap_x + x1, cap_y + OVERLAP)))

        # GATE BAR
        contact, space, enclosure = (kit.nm(kit.rule(rules, r)) for r in ("Cnt_a", "Cnt_b", "Cnt_d"))
        fingers = [cap_pins[name].bbox for name in ("G0", "G1")]
        self.extra.append(("GatPoly", "drawing", (cap_x + fingers[0][0][0], active_top + POLY_NEAR,
                                                  cap_x + fingers[-1][1][0], active_top + POLY_FAR)))
        low, high = active_top + CONTACT_NEAR, active_top + CONTACT_FAR
        for (x0, _), (x1, _) in fingers:
            count = (x1 - x0 - 2 * enclosure - contact) // (contact + space) + 1
            first = (x0 + x1 - (count - 1) * (contact + space) - contact) // 2
            first -= first % grid
            for k in range(count):
                left = cap_x + first + k * (contact + space)
                self.extra.append(("Cont", "drawing", (left, low, left + contact, high)))
        bar = (pitch // 2, active_top + GATE_BAR_NEAR, width - pitch // 2, active_top + GATE_BAR_FAR)
        self.extra.append(("Metal1", "drawing", bar))

        # RESISTOR
        # Mirrored in y, so that the B head faces the gate bar two poly spaces above the poly bar.
        head_b, head_a = res_pins["B"].bbox, res_pins["A"].bbox
        poly_space = kit.nm(kit.rule(rules, "Gat_b"))
        centre = cap_x + (sources[0][0][0] + sources[2][1][0]) // 2
        res_x = (centre - (head_b[0][0] + head_b[1][0]) // 2) // pitch * pitch
        res_y = active_top + POLY_FAR + 2 * poly_space + head_b[1][1]
        design.place(inst=res.generate(name="r", transform="MX"), grid=placement, mn=[res_x // pitch, res_y // grid])
        near = (res_x + head_b[0][0], res_y - head_b[1][1], res_x + head_b[1][0], res_y - head_b[0][1])
        self.extra.append(("Metal1", "drawing", (near[0], (bar[1] + bar[3]) // 2, near[2], (near[1] + near[3]) // 2)))
        far = (res_x + head_a[0][0], res_y - head_a[1][1], res_x + head_a[1][0], res_y - head_a[0][1])

        # VSS RAIL
        count = max(1, (width - TAP_HEIGHT) // TAP_STEP + 1)
        start = (width - (count - 1) * TAP_STEP - TAP_HEIGHT) // 2
        start -= start % pitch
        taps = tech.tech_templates["ptap"].generate(name="ptap", shape=[count, 1], pitch=[TAP_STEP, TAP_HEIGHT])
        design.place(inst=taps, grid=placement, mn=[start // pitch, ((RAIL_HEIGHT - TAP_HEIGHT) // 2) // grid])
        self.extra.append(("Metal1", "drawing", (0, 0, width, RAIL_HEIGHT)))

        self.labels = [("IN", "Metal1", far), ("OUT", "Metal1", bar), ("VSS", "Metal1", (0, 0, width, RAIL_HEIGHT))]
        return design

    def write(self, gds_path):
        if self.design is None:
            self.place()
        return write_gds(self.design, gds_path, self.tech, self.extra, self.labels)
