"""Power switch: rows of two-finger units with taps, a gate bus and a strap mesh."""
import math

from laygo2.object.database import Design

from plugrid.prims.base import (CONTACT_FAR, CONTACT_NEAR, GATE_BAR_FAR, GATE_BAR_NEAR, POLY_FAR, POLY_NEAR,
                                Drawn, PrimitiveError, technology, track_grid)
from plugrid.tech import kit

STRAP_ORDER = ["Metal3", "Metal4", "Metal5"]
LAYER_ALIASES = {"M1": "Metal1", "M2": "Metal2", "M3": "Metal3", "M4": "Metal4", "M5": "Metal5",
                 "TM1": "TopMetal1", "TM2": "TopMetal2"}
VIA_OF = {"Metal2": "routing_12", "Metal3": "routing_23", "Metal4": "routing_34", "Metal5": "routing_45"}

# VERTICAL STACK (nm)
TAP_GAP = 400
TAP_HEIGHT = 1000
TAP_METAL_INSET = 80
SPINE_GAP = 400
SPINE_WIDTH = 1000
PSD_MARGIN = 620
PSD_SIDE = 180
# The deck grows nBuLay into NWell 1 um inside its edge. An ntap1 nearer the edge than that leaves
# slivers of its own nBuLay that break NBL.a.
NWELL_MARGIN = 1300
STRIPE_TRACKS = 3


def parse_straps(straps):
    if isinstance(straps, str):
        straps = [s for s in straps.replace(" ", "").split(",") if s]
    names = []
    for item in straps:
        name = LAYER_ALIASES.get(item, item)
        if name not in LAYER_ALIASES.values():
            raise PrimitiveError("unknown strap layer %s (use M3, M4 or M5)" % item)
        names.append(name)
    if not names or names != STRAP_ORDER[:len(names)]:
        raise PrimitiveError("straps %s must start at M3 and climb one layer at a time, such as M3,M4"
                             % ",".join(straps))
    return names


class Switch(Drawn):
    """A power MOS of wtotal um in equal fingers, with taps and straps joining every source and drain."""

    def __init__(self, dev, wtotal, fingers, straps="M3,M4", name=None, rows=None, tech=None, paired=False):
        self.tech = tech or technology()
        self.paired = bool(paired)
        self.dev = dev
        self.family = kit.device_check(dev)
        try:
            wtotal = float(wtotal)
            fingers_value = float(fingers)
        except (TypeError, ValueError):
            raise PrimitiveError("wtotal and fingers must be numbers") from None
        if not math.isfinite(wtotal) or wtotal <= 0:
            raise PrimitiveError("wtotal must be positive, got %g um" % wtotal)
        if fingers_value <= 0 or fingers_value != int(fingers_value):
            raise PrimitiveError("fingers must be a positive whole number, got %g" % fingers_value)
        self.fingers = int(fingers_value)
        self.wtotal = wtotal
        finger_nm = wtotal * 1000.0 / self.fingers
        if abs(finger_nm - round(finger_nm / self.tech.grid) * self.tech.grid) > 1e-6:
            raise PrimitiveError("%d fingers do not divide %g um on the %d nm grid"
                                 % (self.fingers, wtotal, self.tech.grid))
        self.finger = int(round(finger_nm))
        self.template = "%s_%gu" % (self.family, self.finger / 1000.0)
        if self.template not in self.tech.tech_templates:
            widths = sorted(int(k.split("_")[1][:-1]) for k in self.tech.tech_templates.keys()
                            if k.startswith(self.family + "_"))
            raise PrimitiveError("no template for a %g um finger; the templates have %s um"
                                 % (self.finger / 1000.0, ", ".join(str(w) for w in widths)))
        if self.fingers % 2:
            raise PrimitiveError("fingers must be even, so that every row starts and ends on a source")
        self.straps = parse_straps(straps)
        self.name = name or "switch_%s_%gu_%d" % (self.family, wtotal, self.fingers)
        if rows is not None and (rows != int(rows) or rows < 1):
            raise PrimitiveError("rows must be a positive whole number, got %s" % rows)
        self.rows = int(rows) if rows is not None else self.pick_rows()
        if self.fingers % self.rows or (self.fingers // self.rows) % 2:
            raise PrimitiveError("%d rows do not split %d fingers into even rows" % (self.rows, self.fingers))
        self.design = None

    # ROW COUNT
    def pick_rows(self):
        """The row count that gives the squarest array of even rows."""
        pitch = self.tech.finger_pitch
        height = self.finger + 2 * (POLY_FAR + TAP_GAP) + TAP_HEIGHT
        best = None
        for rows in range(1, self.fingers // 2 + 1):
            if self.fingers % rows or (self.fingers // rows) % 2:
                continue
            aspect = abs(math.log((self.fingers // rows) * pitch / (rows * height)))
            if best is None or aspect < best[0]:
                best = (aspect, rows)
        return best[1]

    # PLACEMENT AND ROUTING
    def place(self, grid=None):
        tech = self.tech
        rules = kit.rule_table()
        pitch = tech.finger_pitch
        unit = 2 * pitch
        placement = grid or tech.tech_grids["placement"]
        units = self.fingers // self.rows // 2
        template = tech.tech_templates[self.template]
        source_pin = template.pins()["S0"]
        column_offset = int((source_pin.bbox[0][0] + source_pin.bbox[1][0]) // 2)
        row_width = units * unit + 2 * column_offset
        strap = kit.nm(kit.rule(rules, "Vn_a") + kit.rule(rules, "Vn_b1"))
        strap = max(strap, kit.nm(kit.rule(rules, "V1_a") + kit.rule(rules, "V1_b1")))
        strap = int(math.ceil(strap / tech.grid)) * tech.grid
        self.strap_pitch = strap

        design = Design(name=self.name, libname="plugrid")
        row_pitch = self.finger + 2 * (POLY_FAR + TAP_GAP) + TAP_HEIGHT
        first_row = TAP_HEIGHT + TAP_GAP + POLY_FAR
        row_y = [first_row + k * row_pitch for k in range(self.rows)]
        tap_y = [0] + [y + self.finger + POLY_FAR + TAP_GAP for y in row_y]
        for k, y in enumerate(row_y):
            inst = template.generate(name="row%d" % k, shape=[units, 1])
            design.place(inst=inst, grid=placement, mn=[0, y // tech.grid])

        # TAPS
        tap_name = "ptap" if self.family == "nmos" else "ntap"
        tap = tech.tech_templates[tap_name]
        tap_width = tap.bbox()[1][0] - tap.bbox()[0][0]
        tap_step = 2 * unit
        if self.family == "pmos":
            # The ntap1 PCell draws nBuLay 0.24 um around its tap, and NBL.b spaces those by 1.5 um.
            buried = tap_width + 2 * kit.nm(kit.rule(rules, "NW_e")) + kit.nm(kit.rule(rules, "NBL_b"))
            tap_step = unit * int(math.ceil(buried / unit))
        tap_count = max(1, (row_width - tap_width) // tap_step + 1)
        tap_start = (row_width - tap_width - (tap_count - 1) * tap_step) // 2
        tap_start -= tap_start % pitch
        for k, y in enumerate(tap_y):
            inst = tap.generate(name="tap%d" % k, shape=[tap_count, 1], pitch=[tap_step, TAP_HEIGHT])
            design.place(inst=inst, grid=placement, mn=[tap_start // pitch, y // tech.grid])

        extra = []
        gates = [column_offset + pitch // 2 + j * pitch for j in range(2 * units)]
        contact = kit.nm(kit.rule(rules, "Cnt_a"))
        left_spine = (-SPINE_GAP - SPINE_WIDTH, -SPINE_GAP)
        right_spine = (row_width + SPINE_GAP, row_width + SPINE_GAP + SPINE_WIDTH)
        poly_over = contact // 2 + kit.nm(kit.rule(rules, "Cnt_d"))
        poly_left = gates[0] - poly_over
        poly_right = gates[-1] + poly_over

        # GATE BUS
        for y in row_y:
            top = y + self.finger
            for sign, edge in ((-1, y), (1, top)):
                extra.append(("GatPoly", "drawing", self.span(poly_left, poly_right, edge, sign, POLY_NEAR, POLY_FAR)))
                for x in gates:
                    extra.append(("Cont", "drawing",
                                  self.span(x - contact // 2, x + contact // 2, edge, sign, CONTACT_NEAR, CONTACT_FAR)))
                extra.append(("Metal1", "drawing",
                              self.span(left_spine[0], poly_right, edge, sign, GATE_BAR_NEAR, GATE_BAR_FAR)))
        bottom_bar = row_y[0] - GATE_BAR_FAR
        top_bar = row_y[-1] + self.finger + GATE_BAR_FAR
        extra.append(("Metal1", "drawing", (left_spine[0], bottom_bar, left_spine[1], top_bar)))

        # BULK BUS
        tap_left = tap_start + TAP_METAL_INSET
        for y in tap_y:
            extra.append(("Metal1", "drawing", (tap_left, y + TAP_METAL_INSET, right_spine[1], y + TAP_HEIGHT - TAP_METAL_INSET)))
        extra.append(("Metal1", "drawing", (right_spine[0], tap_y[0] + TAP_METAL_INSET,
                                            right_spine[1], tap_y[-1] + TAP_HEIGHT - TAP_METAL_INSET)))

        # WELLS AND IMPLANTS
        if self.family == "pmos":
            for y in row_y:
                extra.append(("pSD", "drawing", (-PSD_SIDE, y - PSD_MARGIN, row_width + PSD_SIDE,
                                                 y + self.finger + PSD_MARGIN)))
            extra.append(("NWell", "drawing", (min(0, tap_start) - NWELL_MARGIN, -NWELL_MARGIN,
                                               max(row_width, tap_start + (tap_count - 1) * tap_step + tap_width) + NWELL_MARGIN,
                                               tap_y[-1] + TAP_HEIGHT + NWELL_MARGIN)))

        # STRAP MESH
        columns = [column_offset + j * pitch for j in range(2 * units + 1)]
        column_net = ["S" if j % 2 == 0 else "D" for j in range(len(columns))]
        tracks, track_net = self.band_tracks(row_y)
        rails, rail_net = self.rail_tracks(row_y)
        grid12 = track_grid(self.tech, "routing_12", "rails12", columns, rails, 160, strap, 0, strap // 2)
        for index, y in enumerate(rails):
            design.route(grid=grid12, mn=[[0, index], [len(columns) - 1, index]])
            vias = [[j, index] for j in range(len(columns)) if column_net[j] == rail_net[index]]
            design.via(grid=grid12, mn=vias)
        stripe_xs, stripe_net = self.stripe_tracks(row_width, strap)
        layers = {"Metal2": (rails, rail_net)}
        for layer_name in self.straps:
            below = {"Metal3": "Metal2", "Metal4": "Metal3", "Metal5": "Metal4"}[layer_name]
            if layer_name in ("Metal3", "Metal5"):
                xs, xnet = stripe_xs, stripe_net
                ys, ynet = layers[below]
                grid = track_grid(self.tech, VIA_OF[layer_name], "mesh" + layer_name, xs, ys, strap, strap, strap // 2, 0)
                for index in range(len(xs)):
                    design.route(grid=grid, mn=[[index, 0], [index, len(ys) - 1]])
                vias = [[i, j] for i in range(len(xs)) for j in range(len(ys)) if xnet[i] == ynet[j]]
                design.via(grid=grid, mn=vias)
                layers[layer_name] = (xs, xnet)
            else:
                xs, xnet = layers[below]
                ys, ynet = tracks, track_net
                grid = track_grid(self.tech, VIA_OF[layer_name], "mesh" + layer_name, xs, ys, strap, strap, 0, strap // 2)
                for index in range(len(ys)):
                    design.route(grid=grid, mn=[[0, index], [len(xs) - 1, index]])
                vias = [[i, j] for i in range(len(xs)) for j in range(len(ys)) if xnet[i] == ynet[j]]
                design.via(grid=grid, mn=vias)
                layers[layer_name] = (ys, ynet)

        # PORTS
        top_layer = self.straps[-1]
        positions, nets = layers[top_layer]
        labels = []
        for net in ("S", "D"):
            index = nets.index(net)
            position = positions[index]
            if top_layer in ("Metal3", "Metal5"):
                box = (position - strap // 2, tracks[0], position + strap // 2, tracks[0] + strap)
            else:
                box = (stripe_xs[0], position - strap // 2, stripe_xs[0] + strap, position + strap // 2)
            labels.append((net, top_layer, box))
        labels.append(("G", "Metal1", (left_spine[0], bottom_bar, left_spine[1], bottom_bar + SPINE_WIDTH)))
        labels.append(("B", "Metal1", (right_spine[0], tap_y[0] + TAP_METAL_INSET,
                                       right_spine[1], tap_y[0] + TAP_HEIGHT - TAP_METAL_INSET)))
        self.design, self.extra, self.labels = design, extra, labels
        self.row_y, self.tap_y, self.row_width = row_y, tap_y, row_width
        self.columns, self.column_net = columns, column_net
        self.tracks, self.track_net = tracks, track_net
        self.rails, self.rail_net = rails, rail_net
        self.stripe_xs, self.stripe_net = stripe_xs, stripe_net
        return design

    @staticmethod
    def span(x0, x1, edge, sign, near, far):
        if sign < 0:
            return (x0, edge - far, x1, edge - near)
        return (x0, edge + near, x1, edge + far)

    def rail_tracks(self, row_y):
        """Metal2 rails of every row, one track each, source and drain in turn with a free track between.

        A Metal1 column then takes Via1 every fourth track along its length, so that the current of
        its contacts runs at most two tracks along the 0.16 um column. The band tracks refuse a
        finger too narrow for three tracks first.
        """
        strap = self.strap_pitch
        count = self.finger // strap
        used = count if count % 2 else count - 1
        offset = (self.finger - used * strap) // 2
        offset -= offset % self.tech.grid
        rails, nets = [], []
        for y in row_y:
            for index in range(0, used, 2):
                rails.append(y + offset + strap // 2 + index * strap)
                nets.append("S" if index % 4 == 0 else "D")
        return rails, nets

    def band_tracks(self, row_y):
        """Horizontal Metal4 tracks of every row, grouped in bands of source and drain.

        The bands alternate one by one, or with paired set as S D D S, where the two drain bands
        join across their gap and each source band faces the next row's, so that the metals above
        can cover two bands at once.
        """
        strap = self.strap_pitch
        count = self.finger // strap
        bands = 2 * max(1, int(round(self.finger / 10000.0)))
        per_band = (count - (bands - 1)) // bands
        if per_band < 1:
            raise PrimitiveError("a %g um finger is too narrow for two strap bands" % (self.finger / 1000.0))
        used = bands * per_band + bands - 1
        offset = (self.finger - used * strap) // 2
        offset -= offset % self.tech.grid

        def net(band):
            if self.paired:
                return "S" if band % 4 in (0, 3) else "D"
            return "S" if band % 2 == 0 else "D"

        tracks, nets = [], []
        for y in row_y:
            for band in range(bands):
                joined = band + 1 < bands and net(band + 1) == net(band)
                for k in range(per_band + (1 if joined else 0)):
                    index = band * (per_band + 1) + k
                    tracks.append(y + offset + strap // 2 + index * strap)
                    nets.append(net(band))
        return tracks, nets

    def stripe_tracks(self, row_width, strap):
        """Vertical strap tracks across the row, in stripes of alternating source and drain."""
        count = row_width // strap
        period = STRIPE_TRACKS + 1
        stripes = (count + 1) // period
        if stripes < 2:
            raise PrimitiveError("a row of %g um is too short for a source and a drain stripe" % (row_width / 1000.0))
        used = stripes * period - 1
        offset = (row_width - used * strap) // 2
        offset -= offset % self.tech.grid
        xs, nets = [], []
        for stripe in range(stripes):
            for k in range(STRIPE_TRACKS):
                xs.append(offset + strap // 2 + (stripe * period + k) * strap)
                nets.append("S" if stripe % 2 == 0 else "D")
        return xs, nets

    # OUTPUT
    def spice(self):
        model = self.dev
        return ("* %s: %s of %g um in %d fingers, written by plugrid\n"
                ".subckt %s D G S B\n"
                "XM1 D G S B %s w=%gu l=0.13u ng=%d m=1\n"
                ".ends %s\n" % (self.name, model, self.wtotal, self.fingers, self.name, model,
                                self.wtotal, self.fingers, self.name))

