"""Inverter, two-input gates and the tapered driver: NMOS and PMOS rows on one gate gap, between tapped rails."""
import math
from typing import NamedTuple

from laygo2.object.database import Design

from plugrid.prims.base import (CONTACT_FAR, CONTACT_NEAR, GATE_BAR_FAR, GATE_BAR_NEAR, POLY_FAR, POLY_NEAR,
                                Drawn, PrimitiveError, technology, track_grid)
from plugrid.tech import kit

TEMPLATE_WIDTHS = (1, 2, 5, 10, 20)
# NMOS and PMOS finger widths in um, in the order the drawn-width rule tries them.
FINGER_PAIRS = ((10, 20), (5, 10), (1, 2))
TOLERANCE = 0.10
NMOS_MODEL, PMOS_MODEL = "sg13_lv_nmos", "sg13_lv_pmos"

# VERTICAL STACK (nm)
RAIL_HEIGHT = 2000
TAP_HEIGHT = 1000
ROW_GAP = 400
GATE_GAP = 1000
# The Metal2 output bar above the NMOS active edge, inside the gate gap, over the gate stack of base.
OUTPUT_NEAR, OUTPUT_FAR = 100, 900
NWELL_ENCLOSURE = 310
# The deck grows nBuLay into NWell 1 um inside its edge. An ntap1 nearer the edge than that leaves
# slivers of its own nBuLay that break NBL.a and NBL.b.
NWELL_MARGIN = 1300

# HORIZONTAL (nm)
ORIGIN = 3060
PORT_REACH = 1020
POLY_PAD = 150
METAL_PAD = 130
VIA_PITCH = 480
TAP_STEP = 2040
STRAP_WIDTH = 2000
OVERLAP = 100
# The foot of the last stage: its Metal2 pads stop this far below the NMOS top, clear of the output
# bar in the gate gap, each pad a Via1 and a Via2 one step apart.
FOOT_CLEARANCE = 400
FOOT_GAP = 1000
FOOT_PAD = 700
FOOT_PAD_PITCH = 1200
FOOT_VIA_STEP = 250
VIA_HALF = 95

# LATCH-UP TIES
# The ntap row under VDD keeps P+ active within LU.a only up to a 10 um PMOS finger. A taller PMOS
# row also gets an ntap column before the first stage and after each stage, in TIE_PITCHES more
# finger pitches between stages, with its taps TIE_STEP apart so that their Activ keeps Act.b.
# Magic reads a P+ active under the narrow nBuLay of an ntap1 as a pnpMPA, so the column's nBuLay
# stays clear of the rows on both sides.
TIE_PITCHES = 4
TIE_BACK = 3
TIE_STEP = 1210


# DRAWN-WIDTH RULE
class Stage(NamedTuple):
    """One inverter as drawn: its finger count and the NMOS and PMOS finger widths in um."""
    fingers: int
    nmos_finger: int
    pmos_finger: int

    @property
    def nmos(self):
        return self.fingers * self.nmos_finger

    @property
    def pmos(self):
        return self.fingers * self.pmos_finger


def positive(value, what):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise PrimitiveError("%s must be a number, got %r" % (what, value)) from None
    if not math.isfinite(number) or number <= 0:
        raise PrimitiveError("%s must be above zero, got %g um" % (what, number))
    return number


def drawn_stage(width):
    """The fingers and finger pair that draw an NMOS of width um within 10%, with a PMOS twice as wide.

    Each pair is tried in turn with the even finger count nearest the width (halves round up,
    two at least), and the first within tolerance is taken.
    """
    width = positive(width, "NMOS width")
    for nmos_finger, pmos_finger in FINGER_PAIRS:
        fingers = max(2, 2 * math.floor(width / (2 * nmos_finger) + 0.5))
        if abs(fingers * nmos_finger - width) <= TOLERANCE * width * (1 + 1e-12):
            return Stage(fingers, nmos_finger, pmos_finger)
    raise PrimitiveError("no even count of 1, 5 or 10 um fingers draws an NMOS of %g um within 10%%" % width)


def label_number(value):
    return ("%g" % value).replace(".", "p")


# FRAME
class Frame:
    """Heights of one row of cells, bottom up: VSS rail, NMOS row, gate gap, PMOS row, VDD rail."""

    def __init__(self, nmos_height, pmos_height):
        self.vss = (0, RAIL_HEIGHT)
        self.nmos_bottom = RAIL_HEIGHT + ROW_GAP
        self.nmos_top = self.nmos_bottom + nmos_height
        self.pmos_bottom = self.nmos_top + GATE_GAP
        self.pmos_top = self.pmos_bottom + pmos_height
        self.vdd = (self.pmos_top + ROW_GAP, self.pmos_top + ROW_GAP + RAIL_HEIGHT)

    def gap(self, near, far):
        return self.nmos_top + near, self.nmos_top + far

    @staticmethod
    def tap_y(rail):
        return (rail[0] + rail[1] - TAP_HEIGHT) // 2


def frame_of(stages):
    """The frame that holds the widest NMOS finger and the widest PMOS finger of any stage."""
    return Frame(1000 * max(s.nmos_finger for s in stages), 1000 * max(s.pmos_finger for s in stages))


# SHARED DRAWING
class Cell(Drawn):
    """Drawing steps that the inverter chain and the gates share, and the writer."""

    def __init__(self, name, frame, tech=None):
        self.tech = tech or technology()
        self.name = name
        self.frame = frame
        self.design = None
        rules = kit.rule_table()
        self.contact = kit.nm(kit.rule(rules, "Cnt_a"))
        self.reach = kit.nm(kit.rule(rules, "LU_a"))
        via = self.tech.tech_templates["via1"].pins()
        (left, bottom), (right, top) = via["bottom"].bbox
        self.landing, self.landing_height = (right - left) // 2, (top - bottom) // 2
        (left, bottom), (right, top) = via["top"].bbox
        self.top_landing = (top - bottom) // 2
        template = self.tech.tech_templates["nmos_1u"]
        pins = template.pins()
        self.pitch = self.tech.finger_pitch
        self.column_offset = int((pins["S0"].bbox[0][0] + pins["S0"].bbox[1][0]) // 2)
        self.column_half = int((pins["S0"].bbox[1][0] - pins["S0"].bbox[0][0]) // 2)
        self.gate_offset = int((pins["G0"].bbox[0][0] + pins["G0"].bbox[1][0]) // 2)
        self.gate_half = int((pins["G0"].bbox[1][0] - pins["G0"].bbox[0][0]) // 2)

    def begin(self):
        self.design = Design(name=self.name, libname="plugrid")
        self.extra, self.labels = [], []

    # LATCH-UP TIES
    @property
    def tied(self):
        """True where the ntap row under VDD leaves the foot of the PMOS row farther than LU.a."""
        return self.frame.tap_y(self.frame.vdd) - self.frame.pmos_bottom > self.reach

    def tie_bottom(self):
        """The lowest ntap of a column, whose nBuLay must stay 1 um inside the NWell."""
        return self.frame.pmos_bottom - NWELL_ENCLOSURE + NWELL_MARGIN

    def tie_columns(self, origins, fingers):
        """ntap columns before the first row and after each row, with Metal1 up to the VDD rail."""
        if not self.tied:
            return []
        xs = [origins[0] - TIE_BACK * self.pitch]
        xs += [x + (width + TIE_PITCHES + 1 - TIE_BACK) * self.pitch for x, width in zip(origins, fingers)]
        frame = self.frame
        bottom = self.tie_bottom()
        count = (frame.pmos_top - bottom - TAP_HEIGHT) // TIE_STEP + 1
        tap = self.tech.tech_templates["ntap"]
        metal = tap.pins()["B"].bbox
        for index, x in enumerate(xs):
            inst = tap.generate(name="tie%d" % index, shape=[1, count], pitch=[TAP_STEP, TIE_STEP])
            self.design.place(inst=inst, grid=self.tech.tech_grids["placement"],
                              mn=[x // self.pitch, bottom // self.tech.grid])
            self.extra.append(("Metal1", "drawing", (x + metal[0][0], bottom + metal[0][1],
                                                     x + metal[1][0], frame.vdd[0] + OVERLAP)))
        return xs

    def columns(self, x, fingers):
        return [x + self.column_offset + k * self.pitch for k in range(fingers + 1)]

    def gates(self, x, fingers):
        return [x + self.gate_offset + k * self.pitch for k in range(fingers)]

    def row(self, family, finger, fingers, x, bottom, name):
        template = self.tech.tech_templates["%s_%gu" % (family, finger)]
        inst = template.generate(name=name, shape=[fingers // 2, 1])
        self.design.place(inst=inst, grid=self.tech.tech_grids["placement"],
                          mn=[x // self.pitch, bottom // self.tech.grid])

    def to_rail(self, column, activ, rail):
        """A Metal1 column from a row's source to its rail, overlapping both."""
        if rail[0] < activ[0]:
            low, high = rail[1] - OVERLAP, activ[0] + OVERLAP
        else:
            low, high = activ[1] - OVERLAP, rail[0] + OVERLAP
        self.extra.append(("Metal1", "drawing", (column - self.column_half, low, column + self.column_half, high)))

    def gate_poly(self, gates, top=None):
        """Each gate carried through the gap from the NMOS to the PMOS above it, or up to top."""
        frame = self.frame
        top = frame.pmos_bottom if top is None else top
        for x in gates:
            self.extra.append(("GatPoly", "drawing", (x - self.gate_half, frame.nmos_top,
                                                      x + self.gate_half, top)))

    def gate_contacts(self, gates, metal_left, metal_right):
        """A poly bar over the gates with one contact each, under a Metal1 bar from metal_left to metal_right."""
        half = self.contact // 2
        self.extra.append(("GatPoly", "drawing", (gates[0] - POLY_PAD, self.frame.gap(POLY_NEAR, POLY_FAR)[0],
                                                  gates[-1] + POLY_PAD, self.frame.gap(POLY_NEAR, POLY_FAR)[1])))
        low, high = self.frame.gap(CONTACT_NEAR, CONTACT_FAR)
        for x in gates:
            self.extra.append(("Cont", "drawing", (x - half, low, x + half, high)))
        low, high = self.frame.gap(GATE_BAR_NEAR, GATE_BAR_FAR)
        box = (metal_left, low, metal_right, high)
        self.extra.append(("Metal1", "drawing", box))
        return box

    def via_rows(self, bottom, top):
        """Via1 centres along a source or drain column of an active from bottom to top."""
        count = max(1, (top - bottom - 2 * self.landing_height) // VIA_PITCH + 1)
        first = bottom + (top - bottom - (count - 1) * VIA_PITCH) // 2
        first -= first % self.tech.grid
        return [first + k * VIA_PITCH for k in range(count)]

    def strip(self, name, x, spans, reach=None):
        """A Metal2 strip over a column, with vias into each active span and reaching the output bar."""
        vias = [y for low, high in spans for y in self.via_rows(low, high)]
        ys = sorted(set(vias + ([reach] if reach is not None else [])))
        grid = track_grid(self.tech, "routing_12", name, [x], ys, 2 * self.landing, 2 * self.landing,
                          self.top_landing, 0, vlayer="Metal2")
        if len(ys) > 1:
            self.design.route(grid=grid, mn=[[0, 0], [0, len(ys) - 1]])
        self.design.via(grid=grid, mn=[[0, ys.index(y)] for y in vias])

    def output_bar(self, name, x0, x1, via_x=None):
        """The Metal2 bar in the gap from x0 to x1, with a Via1 down to the next gate bar at via_x."""
        low, high = self.frame.gap(OUTPUT_NEAR, OUTPUT_FAR)
        gate_y = sum(self.frame.gap(GATE_BAR_NEAR, GATE_BAR_FAR)) // 2
        ends = sorted({x0, x1} | ({via_x} if via_x is not None else set()))
        grid = track_grid(self.tech, "routing_12", name, ends, [gate_y, (low + high) // 2],
                          2 * self.landing, high - low, 0, self.landing)
        self.design.route(grid=grid, mn=[[ends.index(x0), 1], [ends.index(x1), 1]])
        if via_x is not None:
            self.design.via(grid=grid, mn=[[ends.index(via_x), 0]])
        return (x0 - self.landing, low, x1 + self.landing, high)

    def rails(self, left, right, pmos_span, ties=()):
        """Tap rows under both Metal1 rails, and the NWell over the PMOS row, the ntap row and the ntap columns."""
        frame = self.frame
        left = min([left] + list(ties))
        right = max([right] + [x + TAP_HEIGHT for x in ties])
        placement = self.tech.tech_grids["placement"]
        # The ntaps keep their NWell margin inside the rail's ends where the rail is long enough.
        taps = []
        for name, rail, inset in (("ptap", frame.vss, 0), ("ntap", frame.vdd, NWELL_MARGIN)):
            count = max(1, (right - left - 2 * inset - TAP_HEIGHT) // TAP_STEP + 1)
            start = (left + right - (count - 1) * TAP_STEP - TAP_HEIGHT) // 2
            start -= start % self.pitch
            inst = self.tech.tech_templates[name].generate(name=name, shape=[count, 1], pitch=[TAP_STEP, TAP_HEIGHT])
            self.design.place(inst=inst, grid=placement, mn=[start // self.pitch, frame.tap_y(rail) // self.tech.grid])
            self.extra.append(("Metal1", "drawing", (left, rail[0], right, rail[1])))
            taps = [start, start + (count - 1) * TAP_STEP + TAP_HEIGHT]
        taps += list(ties) + [x + TAP_HEIGHT for x in ties]
        self.extra.append(("NWell", "drawing", (
            min(min(taps) - NWELL_MARGIN, pmos_span[0] - NWELL_ENCLOSURE), frame.pmos_bottom - NWELL_ENCLOSURE,
            max(max(taps) + NWELL_MARGIN, pmos_span[1] + NWELL_ENCLOSURE),
            frame.tap_y(frame.vdd) + TAP_HEIGHT + NWELL_MARGIN)))
        self.labels.append(("VSS", "Metal1", (left, frame.vss[0], right, frame.vss[1])))
        self.labels.append(("VDD", "Metal1", (left, frame.vdd[0], right, frame.vdd[1])))

    def activ_right(self, x, fingers):
        return x + fingers * self.pitch + 2 * self.column_offset


# INVERTER CHAIN
class Chain(Cell):
    """Inverters left to right on one frame, each output wired to the next input.

    A foot, where drawn, is an NMOS in series under the last stage's pull-down, gated by ARM, and
    the last stage's NMOS sources join its drains instead of VSS. pre labels the last stage's input PRE.
    """
    foot = None
    pre = False

    def __init__(self, drawn, name, tech=None):
        self.drawn = list(drawn)
        super().__init__(name, frame_of(self.drawn), tech)
        if self.tied:
            # A column covers half a row, less its climb from the PMOS foot and its distance from the row.
            climb = self.tie_bottom() - self.frame.pmos_bottom
            beside = max((TIE_PITCHES + 1 - TIE_BACK) * self.pitch - 2 * self.column_offset,
                         TIE_BACK * self.pitch - TAP_HEIGHT)
            widest = 2 * (self.reach - climb - beside)
            for k, stage in enumerate(self.drawn):
                row = self.activ_right(0, stage.fingers)
                if row > widest:
                    raise PrimitiveError("stage %d: %d fingers make a PMOS row of %g um, wider than the %g um "
                                         "that ntap columns on both sides keep within LU.a"
                                         % (k + 1, stage.fingers, row / 1000.0, widest / 1000.0))

    @property
    def drawn_nmos(self):
        return [s.nmos for s in self.drawn]

    @property
    def drawn_pmos(self):
        return [s.pmos for s in self.drawn]

    def origins(self):
        step = TIE_PITCHES + 1 if self.tied else 1
        xs = [ORIGIN]
        for stage in self.drawn[:-1]:
            xs.append(xs[-1] + (stage.fingers + step) * self.pitch)
        return xs

    def place(self):
        frame = self.frame
        self.begin()
        origins = self.origins()
        ties = self.tie_columns(origins, [stage.fingers for stage in self.drawn])
        left = min([ORIGIN - PORT_REACH] + ties)
        for k, (x, stage) in enumerate(zip(origins, self.drawn)):
            nmos = (frame.nmos_top - 1000 * stage.nmos_finger, frame.nmos_top)
            pmos = (frame.pmos_bottom, frame.pmos_bottom + 1000 * stage.pmos_finger)
            self.row("nmos", stage.nmos_finger, stage.fingers, x, nmos[0], "mn%d" % (k + 1))
            self.row("pmos", stage.pmos_finger, stage.fingers, x, pmos[0], "mp%d" % (k + 1))
            columns = self.columns(x, stage.fingers)
            footed = self.foot is not None and k + 1 == len(self.drawn)
            for column in columns[0::2]:
                if not footed:
                    self.to_rail(column, nmos, frame.vss)
                self.to_rail(column, pmos, frame.vdd)
            drains = columns[1::2]
            for index, column in enumerate(drains):
                self.strip("drain%d_%d" % (k + 1, index), column, [nmos, pmos])
            gates = self.gates(x, stage.fingers)
            self.gate_poly(gates)
            bar = self.gate_contacts(gates, left if k == 0 else x - self.landing, gates[-1] + METAL_PAD)
            if k == 0:
                self.labels.append(("IN", "Metal1", (left, bar[1], left + self.pitch, bar[3])))
            if k + 1 < len(self.drawn):
                following = origins[k + 1]
                box = self.output_bar("output%d" % (k + 1), drains[0], following, via_x=following)
                if self.pre and k + 2 == len(self.drawn):
                    self.labels.append(("PRE", "Metal2", box))
        last_x, last = origins[-1], self.drawn[-1]
        right = self.finish(last_x, last)
        self.rails(left, right, (ORIGIN, self.activ_right(last_x, last.fingers)), ties)
        return self.design

    def finish(self, x, stage):
        """The last output bar and its port; returns the right edge of the cell."""
        right = x + (stage.fingers + 2) * self.pitch
        box = self.output_bar("output%d" % len(self.drawn), self.columns(x, stage.fingers)[1], right - self.landing)
        self.labels.append(("OUT", "Metal2", (right - self.pitch, box[1], right, box[3])))
        return right

    def ports(self):
        return ["IN"] + (["ARM"] if self.foot else []) + (["PRE"] if self.pre else []) + ["OUT", "VDD", "VSS"]

    def spice(self):
        count = len(self.drawn)
        lines = ["* %s: %s, written by plugrid" % (self.name, self.summary()),
                 ".subckt %s %s" % (self.name, " ".join(self.ports()))]
        for k, stage in enumerate(self.drawn):
            source = "IN" if k == 0 else "OUT%d" % k
            if self.pre and k + 1 == count and k > 0:
                source = "PRE"
            drain = "OUT" if k == count - 1 else "OUT%d" % (k + 1)
            if self.pre and k + 2 == count:
                drain = "PRE"
            footed = self.foot is not None and k + 1 == count
            lines.append("XMN%d %s %s %s VSS %s w=%gu l=0.13u ng=%d m=1"
                         % (k + 1, drain, source, "FOOT" if footed else "VSS", NMOS_MODEL, stage.nmos, stage.fingers))
            lines.append("XMP%d %s %s VDD VDD %s w=%gu l=0.13u ng=%d m=1"
                         % (k + 1, drain, source, PMOS_MODEL, stage.pmos, stage.fingers))
        if self.foot is not None:
            lines.append("XMF FOOT ARM VSS VSS %s w=%gu l=0.13u ng=%d m=1"
                         % (NMOS_MODEL, self.foot.nmos, self.foot.fingers))
        lines.append(".ends %s" % self.name)
        return "\n".join(lines) + "\n"

    def summary(self):
        fingers = ", ".join("%d x %g" % (s.fingers, s.nmos_finger) for s in self.drawn)
        text = "%d inverters of NMOS fingers %s um, each PMOS finger twice as wide" % (len(self.drawn), fingers)
        if self.foot is not None:
            text += ", the last on a foot of %d x %g um" % (self.foot.fingers, self.foot.nmos_finger)
        return text


class Inverter(Chain):
    """One CMOS inverter of nmos and pmos um in total, drawn by the drawn-width rule."""

    def __init__(self, nmos, pmos, name=None, tech=None):
        stage = drawn_stage(nmos)
        pmos = positive(pmos, "PMOS width")
        if abs(stage.pmos - pmos) > TOLERANCE * pmos * (1 + 1e-12):
            raise PrimitiveError("a PMOS of %g um is not drawable beside an NMOS of %g um; the rule draws "
                                 "%d x %g um = %g um" % (pmos, float(nmos), stage.fingers, stage.pmos_finger, stage.pmos))
        self.nmos, self.pmos = float(nmos), pmos
        super().__init__([stage], name or "inverter_%s" % label_number(self.nmos), tech)


class Driver(Chain):
    """A tapered chain of inverters whose NMOS targets are first_nmos * taper**k um."""

    def __init__(self, stages, taper, first_nmos=2.0, name=None, tech=None, foot=None, pre=False):
        try:
            count = float(stages)
            taper = float(taper)
        except (TypeError, ValueError):
            raise PrimitiveError("stages and taper must be numbers, got %r and %r" % (stages, taper)) from None
        if not math.isfinite(count) or count < 1 or count != int(count):
            raise PrimitiveError("stages must be a whole number of at least 1, got %g" % count)
        if not math.isfinite(taper) or taper <= 1:
            raise PrimitiveError("taper must be above 1, got %g" % taper)
        first_nmos = positive(first_nmos, "first stage NMOS width")
        self.stages, self.taper, self.first_nmos = int(count), taper, first_nmos
        self.targets = [first_nmos * taper ** k for k in range(self.stages)]
        drawn = []
        for k, target in enumerate(self.targets):
            try:
                drawn.append(drawn_stage(target))
            except PrimitiveError as error:
                raise PrimitiveError("stage %d: %s" % (k + 1, error)) from None
        if foot is not None:
            try:
                self.foot = drawn_stage(foot)
            except PrimitiveError as error:
                raise PrimitiveError("foot: %s" % error) from None
            if self.foot.nmos_finger > drawn[-1].nmos_finger:
                raise PrimitiveError("foot fingers of %g um are wider than the last stage's %g um"
                                     % (self.foot.nmos_finger, drawn[-1].nmos_finger))
        if pre and self.stages < 2:
            raise PrimitiveError("a single stage has no last-stage input apart from IN")
        self.pre = bool(pre)
        name = name or "driver_%d_%s" % (self.stages, label_number(taper))
        super().__init__(drawn, name, tech)

    @classmethod
    def from_chain(cls, chain, name=None, tech=None, foot=None, pre=False):
        """The drawn form of a plugrid.sizing.bridge.Driver."""
        return cls(chain.stages, chain.taper, chain.nmos[0], name=name, tech=tech, foot=foot, pre=pre)

    def finish(self, x, stage):
        """A vertical Metal2 strap right of the last stage, OUT, that the bridge joins to a gate bus."""
        frame = self.frame
        strap_left = x + (stage.fingers + 1) * self.pitch
        centre = strap_left + STRAP_WIDTH // 2
        self.output_bar("output%d" % len(self.drawn), self.columns(x, stage.fingers)[1], centre)
        grid = track_grid(self.tech, "routing_12", "strap", [centre], [frame.nmos_bottom, frame.pmos_top],
                          STRAP_WIDTH, STRAP_WIDTH, 0, 0, vlayer="Metal2")
        self.design.route(grid=grid, mn=[[0, 0], [0, 1]])
        self.labels.append(("OUT", "Metal2", (strap_left, frame.nmos_bottom, strap_left + STRAP_WIDTH, frame.pmos_top)))
        right = strap_left + STRAP_WIDTH + self.pitch
        if self.foot is not None:
            right = self.draw_foot(x, stage, right + FOOT_GAP)
        return right

    def draw_foot(self, last_x, last, start):
        """The foot right of the OUT strap, its Metal1 gate bar ARM, and the Metal3 bus FOOT to the last stage."""
        frame, foot = self.frame, self.foot
        x = -(-start // self.pitch) * self.pitch
        nmos = (frame.nmos_top - 1000 * foot.nmos_finger, frame.nmos_top)
        self.row("nmos", foot.nmos_finger, foot.fingers, x, nmos[0], "mfoot")
        columns = self.columns(x, foot.fingers)
        self.foot_sources = columns[0::2]
        for column in self.foot_sources:
            self.to_rail(column, nmos, frame.vss)
        gates = self.gates(x, foot.fingers)
        self.gate_poly(gates, top=frame.gap(POLY_NEAR, POLY_FAR)[1])
        bar = self.gate_contacts(gates, gates[0] - METAL_PAD, gates[-1] + METAL_PAD)
        # ARM rides on Metal2 and Metal3 bars over the gate bar, with a Via1 and a Via2 on every
        # source column, so that a 660 um gate is not fed through single cuts.
        middle = (bar[1] + bar[3]) // 2
        arm = (bar[0], middle - self.landing, bar[2], middle + self.landing)
        # The end columns lie past the gate bar's ends, so only the inner ones carry cuts.
        for column in self.foot_sources[1:-1]:
            for cut in ("Via1", "Via2"):
                self.extra.append((cut, "drawing", (column - VIA_HALF, middle - VIA_HALF,
                                                    column + VIA_HALF, middle + VIA_HALF)))
        self.extra.append(("Metal2", "drawing", arm))
        self.extra.append(("Metal3", "drawing", arm))
        self.labels.append(("ARM", "Metal3", arm))

        # FOOT BUS
        # Short Metal2 pads carry Via1 and Via2 on each column, since a Metal2 strip between the
        # drain strips would stand closer than M2.e allows over a long run.
        low = frame.nmos_top - 1000 * min(foot.nmos_finger, last.nmos_finger)
        high = frame.nmos_top - FOOT_CLEARANCE
        taps = self.columns(last_x, last.fingers)[0::2] + columns[1::2]
        count = (high - low - FOOT_PAD) // FOOT_PAD_PITCH + 1
        first = low + (high - low - (count - 1) * FOOT_PAD_PITCH - FOOT_PAD) // 2
        first -= first % self.tech.grid
        for column in taps:
            for k in range(count):
                bottom = first + k * FOOT_PAD_PITCH
                lower, upper = bottom + FOOT_PAD // 2 - FOOT_VIA_STEP // 2, bottom + FOOT_PAD // 2 + FOOT_VIA_STEP // 2
                self.extra.append(("Metal1", "drawing", (column - self.landing, lower - self.landing_height,
                                                         column + self.landing, lower + self.landing_height)))
                self.extra.append(("Via1", "drawing", (column - VIA_HALF, lower - VIA_HALF, column + VIA_HALF, lower + VIA_HALF)))
                self.extra.append(("Metal2", "drawing", (column - self.landing, bottom, column + self.landing, bottom + FOOT_PAD)))
                self.extra.append(("Via2", "drawing", (column - VIA_HALF, upper - VIA_HALF, column + VIA_HALF, upper + VIA_HALF)))
        self.extra.append(("Metal3", "drawing", (taps[0] - self.landing, first, taps[-1] + self.landing,
                                                 first + (count - 1) * FOOT_PAD_PITCH + FOOT_PAD)))
        return x + (foot.fingers + 2) * self.pitch


# TWO-INPUT GATES
class Gate2(Cell):
    """One two-finger NMOS unit under one two-finger PMOS unit, gate A on finger 0 and B on finger 1.

    series names the family whose unit is the series stack: nmos for a NAND2, pmos for a NOR2.
    """
    series = None
    kind = None

    def __init__(self, nmos, pmos, name=None, tech=None):
        self.nmos, self.pmos = (self.finger(nmos, "NMOS"), self.finger(pmos, "PMOS"))
        default = "%s_%s" % (self.kind, label_number(self.nmos))
        if self.pmos != self.nmos:
            default += "_%s" % label_number(self.pmos)
        super().__init__(name or default, Frame(int(1000 * self.nmos), int(1000 * self.pmos)), tech)

    @staticmethod
    def finger(value, what):
        width = positive(value, "%s finger width" % what)
        if width not in TEMPLATE_WIDTHS:
            raise PrimitiveError("a %s finger of %g um has no template; the templates have %s um"
                                 % (what, width, ", ".join(str(w) for w in TEMPLATE_WIDTHS)))
        return width

    def place(self):
        frame = self.frame
        self.begin()
        x = ORIGIN
        ties = self.tie_columns([x], [2])
        nmos = (frame.nmos_bottom, frame.nmos_top)
        pmos = (frame.pmos_bottom, frame.pmos_top)
        self.row("nmos", self.nmos, 2, x, nmos[0], "mn")
        self.row("pmos", self.pmos, 2, x, pmos[0], "mp")
        columns = self.columns(x, 2)
        gates = self.gates(x, 2)
        left, right = x - PORT_REACH, self.activ_right(x, 2) + PORT_REACH
        # The series unit has S0 on its rail, D inner and S1 on Y. The parallel unit has both
        # sources on its rail and D on Y.
        output = {}
        for family, activ, rail in (("nmos", nmos, frame.vss), ("pmos", pmos, frame.vdd)):
            self.to_rail(columns[0], activ, rail)
            if family == self.series:
                output[family] = columns[2]
            else:
                self.to_rail(columns[2], activ, rail)
                output[family] = columns[1]
        bar_y = sum(frame.gap(OUTPUT_NEAR, OUTPUT_FAR)) // 2
        self.strip("y_nmos", output["nmos"], [nmos], reach=bar_y)
        self.strip("y_pmos", output["pmos"], [pmos], reach=bar_y)
        box = self.output_bar("y", min(output.values()), max(output.values()))
        self.labels.append(("Y", "Metal2", box))
        self.gate_poly(gates)
        a = self.gate_contacts(gates[:1], left, gates[0] + METAL_PAD)
        b = self.gate_contacts(gates[1:], gates[1] - METAL_PAD, right)
        self.labels.append(("A", "Metal1", (left, a[1], left + self.pitch, a[3])))
        self.labels.append(("B", "Metal1", (right - self.pitch, b[1], right, b[3])))
        self.rails(left, right, (x, self.activ_right(x, 2)), ties)
        return self.design

    def spice(self):
        nets = self.nets()
        lines = ["* %s: %s of one %g um NMOS and one %g um PMOS finger per input, written by plugrid"
                 % (self.name, self.kind.upper(), self.nmos, self.pmos),
                 ".subckt %s A B Y VDD VSS" % self.name]
        for index, (family, drain, gate, source) in enumerate(nets):
            model, width, bulk = (NMOS_MODEL, self.nmos, "VSS") if family == "nmos" else (PMOS_MODEL, self.pmos, "VDD")
            lines.append("XM%s%d %s %s %s %s %s w=%gu l=0.13u ng=1 m=1"
                         % (family[0].upper(), index % 2 + 1, drain, gate, source, bulk, model, width))
        lines.append(".ends %s" % self.name)
        return "\n".join(lines) + "\n"


class Nand2(Gate2):
    """Two-input NAND: series NMOS from VSS through the inner node MID to Y, parallel PMOS from VDD to Y."""
    series = "nmos"
    kind = "nand2"

    @staticmethod
    def nets():
        return [("nmos", "MID", "A", "VSS"), ("nmos", "Y", "B", "MID"),
                ("pmos", "Y", "A", "VDD"), ("pmos", "Y", "B", "VDD")]


class Nor2(Gate2):
    """Two-input NOR: parallel NMOS from VSS to Y, series PMOS from VDD through the inner node MID to Y."""
    series = "pmos"
    kind = "nor2"

    @staticmethod
    def nets():
        return [("nmos", "Y", "A", "VSS"), ("nmos", "Y", "B", "VSS"),
                ("pmos", "MID", "A", "VDD"), ("pmos", "Y", "B", "MID")]
