import importlib.util
import sys
from pathlib import Path

import klayout.db as kdb

from plugrid.prims.assembly import Assembly
from plugrid.prims.base import GATE_BAR_FAR, PrimitiveError
from plugrid.prims.driver import Driver
from plugrid.prims.row import drop
from plugrid.prims.switch import SPINE_GAP as SWITCH_SPINE_GAP, SPINE_WIDTH as SWITCH_SPINE_WIDTH, Switch
from plugrid.sizing import bridge, devices

# FLOORPLAN (nm)
# The low side sits at the origin and the high side above it, left aligned, each with its driver
# to its left. Further left run the supply spines on TopMetal1, then the dead-time cell.
# Metal5 and TopMetal1 repeat every Metal4 band of the switches, and three TopMetal2 straps cross
# them: VIN over the high side and VSS over the low side in one column, and LX beside them over both.
HIGH_SIDE_Y = 49000
DRIVER_GAP = 2500
DRIVER_RISE = 5000
# TopMetal1 keeps 1.64 um from its neighbours where the bands below keep 0.48 um.
TOP_BAND_INSET = 580
STRAP_WIDTH = 11000
STRAP_SPACE = 5000
STRAP_GAP = 2000
SPINE_WIDTH = 4000
SPINE_SPACE = 2000
SPINE_GAP = 6000
DEADTIME_GAP = 6000
DEADTIME_Y = 10000
# The high-side input climbs on Metal3 this far left of its driver; the low-side one runs on Metal2.
INPUT_CLIMB = 3000
WIRE = 400
# The high-side driver's OUT joins the gate spine on Metal2 above its foot, this far over the foot's
# gate bar; the low side's last-stage input climbs to that bar on a Metal4 strap this wide.
FOOT_CLEARANCE = 1000
ARM_WIDTH = 6000
# The wide Metal2 from a driver's OUT to its gate spine keeps M2.f from the Metal2 over the rails.
RAIL_CLEARANCE = 200
# The power-path windows start this far left of the switches, past their gate spines.
WINDOW_MARGIN = 2000


class Deadtime:
    """The dead-time cell, drawn by its own layout script, as a part of the bridge."""
    name = "deadtime"

    def write(self, gds):
        path = Path(__file__).resolve().parent.parent / "deadtime" / "layout.py"
        spec = importlib.util.spec_from_file_location("deadtime_layout", path)
        module = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(module)
        return module.build(gds).write(gds)


def bands(switch, x, y):
    """The Metal4 bands of a placed switch, merged from its tracks, as (net, box)."""
    half = switch.strap_pitch // 2
    left = switch.stripe_xs[0] - half + x
    right = switch.stripe_xs[-1] + half + x
    found = []
    start = 0
    for index in range(1, len(switch.tracks) + 1):
        if (index == len(switch.tracks) or switch.track_net[index] != switch.track_net[start]
                or switch.tracks[index] - switch.tracks[index - 1] != switch.strap_pitch):
            box = (left, switch.tracks[start] - half + y, right, switch.tracks[index - 1] + half + y)
            found.append((switch.track_net[start], box))
            start = index
    return found


def overlap(a, b):
    return (max(a[0], b[0]), max(a[1], b[1]), min(a[2], b[2]), min(a[3], b[3]))


def top_band(box):
    return (box[0], box[1] + TOP_BAND_INSET, box[2], box[3] - TOP_BAND_INSET)


def groups(found):
    """Neighbouring bands of one net, bottom up, as (net, bands, TopMetal1 box over all of them)."""
    found = sorted(found, key=lambda item: item[1][1])
    merged = []
    for net, box in found:
        if merged and merged[-1][0] == net:
            merged[-1][1].append(box)
        else:
            merged.append((net, [box]))
    return [(net, boxes, top_band((min(b[0] for b in boxes), boxes[0][1], max(b[2] for b in boxes), boxes[-1][3])))
            for net, boxes in merged]


class Bridge:
    def __init__(self, folder):
        self.cell = Assembly("bridge", Path(folder) / "bridge_parts")
        table = devices.load()
        high_width, low_width = bridge.DRAWN_WIDTHS
        fingers = bridge.Design().finger_width
        self.switches = {
            "high": Switch("sg13_lv_pmos", high_width, round(high_width / fingers), "M3,M4", name="hs_switch",
                           paired=True),
            "low": Switch("sg13_lv_nmos", low_width, round(low_width / fingers), "M3,M4", name="ls_switch",
                          paired=True),
        }
        chains = bridge.drivers(high_width, low_width, table, bridge.Design())
        self.drivers = {"high": Driver.from_chain(chains[0], name="driver_hs", foot=chains[0].nmos[-1]),
                        "low": Driver.from_chain(chains[1], name="driver_ls", pre=True)}
        self.supply = {"high": "VIN", "low": "VSS"}
        self.origin = {"high": HIGH_SIDE_Y, "low": 0}

    def build(self):
        cell = self.cell
        for side, switch in self.switches.items():
            switch.place()
            cell.add(switch, 0, self.origin[side])
        self.bands = {side: bands(switch, 0, self.origin[side]) for side, switch in self.switches.items()}
        self.power()
        self.bulk_ties()
        self.gate_drivers()
        self.place_deadtime()
        self.spines()
        self.rails()
        self.inputs()
        return cell

    # POWER PATH
    def power(self):
        cell = self.cell
        low_top = max(box[3] for _, box in self.bands["low"])
        high_bottom = min(box[1] for _, box in self.bands["high"])
        middle = (low_top + high_bottom) // 2
        supply_x = (0, STRAP_WIDTH)
        lx_x = (supply_x[1] + STRAP_SPACE, supply_x[1] + STRAP_SPACE + STRAP_WIDTH)
        bottom = min(box[1] for _, box in self.bands["low"])
        top = max(box[3] for _, box in self.bands["high"])
        self.straps = {
            "VIN": (supply_x[0], middle + STRAP_GAP // 2, supply_x[1], top),
            "VSS": (supply_x[0], bottom, supply_x[1], middle - STRAP_GAP // 2),
            "LX": (lx_x[0], bottom, lx_x[1], top),
        }
        for net, box in self.straps.items():
            cell.label(net, "TopMetal2", *box)
        # Only one switch conducts at a time, so LX is checked on each side of this line alone.
        self.middle = middle
        for side, found in self.bands.items():
            for band_net, boxes, band in groups(found):
                cell.box("TopMetal1", *band)
                for box in boxes:
                    cell.vias("Via4", *box)
                    cell.vias("TopVia1", box[0], max(box[1], band[1]), box[2], min(box[3], band[3]))
                net = "LX" if band_net == "D" else self.supply[side]
                cell.vias("TopVia2", *overlap(band, self.straps[net]))

    def bulk_ties(self):
        """The high side's NWell ties on VIN and the low side's substrate ties on VSS, from their source rails."""
        for side, switch in self.switches.items():
            spine = (switch.row_width + SWITCH_SPINE_GAP, switch.row_width + SWITCH_SPINE_GAP + SWITCH_SPINE_WIDTH)
            right = switch.stripe_xs[-1] + switch.strap_pitch // 2
            half = switch.strap_pitch // 2
            for rail, rail_net in zip(switch.rails, switch.rail_net):
                if rail_net != "S":
                    continue
                y0, y1 = self.origin[side] + rail - half, self.origin[side] + rail + half
                self.cell.box("Metal2", right, y0, spine[1], y1)
                self.cell.vias("Via1", spine[0], y0, spine[1], y1)

    # GATE DRIVERS
    def gate_drivers(self):
        """Each driver left of its switch, its output strap joined to the switch's gate spine on Metal2."""
        cell = self.cell
        self.driver_parts = {}
        for side, driver in self.drivers.items():
            driver.place()
            loaded = cell.load(driver)
            box = loaded.bbox()
            spine_left, spine_right = -SWITCH_SPINE_GAP - SWITCH_SPINE_WIDTH, -SWITCH_SPINE_GAP
            part = cell.place(driver, spine_left - DRIVER_GAP - box.right, self.origin[side] + DRIVER_RISE)
            self.driver_parts[side] = part
            out = part.port("OUT")
            switch = self.switches[side]
            spine = (spine_left, self.origin[side] + switch.row_y[0] - GATE_BAR_FAR,
                     spine_right, self.origin[side] + switch.row_y[-1] + switch.finger + GATE_BAR_FAR)
            bottom = out[1] + RAIL_CLEARANCE
            if driver.foot is not None:
                bottom = part.port("ARM")[3] + FOOT_CLEARANCE
            cell.box("Metal2", out[0], bottom, spine_right, out[3] - RAIL_CLEARANCE)
            cell.vias("Via1", *spine)
        self.arm()

    def arm(self):
        """The low side's last-stage input PRE up to the high side's foot gate ARM, on a Metal4 strap."""
        cell = self.cell
        pre = self.driver_parts["low"].port("PRE")
        arm = self.driver_parts["high"].port("ARM")
        left, right = max(pre[0], arm[0]) + WIRE, min(pre[2], arm[2]) - WIRE
        if right - left < ARM_WIDTH:
            raise PrimitiveError("the PRE bar of the low-side driver and the ARM bar of the high-side one overlap "
                                 "by less than %d nm" % ARM_WIDTH)
        x0 = (left + right - ARM_WIDTH) // 2
        x1 = x0 + ARM_WIDTH
        cell.stack("Metal2", "Metal4", x0, pre[1], x1, pre[3])
        cell.stack("Metal3", "Metal4", x0, arm[1], x1, arm[3])
        cell.box("Metal4", x0, pre[1], x1, arm[3])

    def rails(self):
        """Metal2 and Metal3 over both Metal1 rails of each driver, and Metal2 over their way from the spines.

        Metal3 stays within the drivers, clear of the high-side input that climbs beside them.
        """
        cell = self.cell
        for part in self.driver_parts.values():
            for net in ("VDD", "VSS"):
                rail = part.port(net)
                spine = self.spine_x["VIN" if net == "VDD" else "VSS"]
                cell.stack("Metal1", "Metal2", spine[1], rail[1], rail[2], rail[3])
                cell.stack("Metal2", "Metal3", *rail)

    # SUPPLY SPINES
    def spines(self):
        """VIN and VSS spines on TopMetal1 left of the drivers, fed by a source band of each switch."""
        cell = self.cell
        left = min(part.box.left for part in self.driver_parts.values()) - SPINE_GAP
        self.spine_x = {"VIN": (left - SPINE_WIDTH, left),
                        "VSS": (left - 2 * SPINE_WIDTH - SPINE_SPACE, left - SPINE_WIDTH - SPINE_SPACE)}
        # The high side's topmost source band and the low side's lowest one reach out to their spine.
        feeds = {"VIN": max((box for net, box in self.bands["high"] if net == "S"), key=lambda b: b[3]),
                 "VSS": min((box for net, box in self.bands["low"] if net == "S"), key=lambda b: b[1])}
        parts = list(self.driver_parts.values()) + [self.deadtime]
        rails = {"VIN": [part.port("VDD") for part in parts], "VSS": [part.port("VSS") for part in parts]}
        for net, (x0, x1) in self.spine_x.items():
            feed = top_band(feeds[net])
            cell.box("TopMetal1", x0, feed[1], feed[0], feed[3])
            low = min([feed[1]] + [rail[1] for rail in rails[net]])
            high = max([feed[3]] + [rail[3] for rail in rails[net]])
            cell.box("TopMetal1", x0, low, x1, high)
            for rail in rails[net]:
                if rail[0] >= x1:
                    cell.box("Metal1", x0, rail[1], rail[0], rail[3])
                else:
                    cell.box("Metal1", rail[2], rail[1], x1, rail[3])
                cell.stack("Metal1", "TopMetal1", x0, rail[1], x1, rail[3])

    # DEAD-TIME CELL
    def place_deadtime(self):
        """The dead-time cell left of the supply spines, its inputs on the bridge's PWM and EN ports."""
        cell = self.cell
        self.deadtime_part = Deadtime()
        loaded = cell.load(self.deadtime_part)
        left = min(part.box.left for part in self.driver_parts.values()) - SPINE_GAP
        spines_left = left - 2 * SPINE_WIDTH - SPINE_SPACE
        self.deadtime = cell.place(self.deadtime_part, spines_left - DEADTIME_GAP - loaded.bbox().right, DEADTIME_Y)
        for name in ("PWM", "EN"):
            port = self.deadtime.port(name)
            cell.label(name, "Metal2", *port)

    def inputs(self):
        """The dead-time outputs to the driver inputs: HS on Metal3 up to the high side, LS on Metal2."""
        cell = self.cell
        half = WIRE // 2
        for side, name, layer in (("high", "HS", "Metal3"), ("low", "LS", "Metal2")):
            start = self.deadtime.port(name)
            target = self.driver_parts[side].port("IN")
            y0 = (start[1] + start[3]) // 2
            x_end = (target[0] + target[2]) // 2
            y_end = (target[1] + target[3]) // 2
            climb = self.driver_parts[side].box.left - INPUT_CLIMB if side == "high" else x_end
            if layer == "Metal2":
                cell.stack("Metal2", "Metal3", start[0], y0 - half, start[2], y0 + half)
            cell.box(layer, start[0], y0 - half, climb + half, y0 + half)
            cell.box(layer, climb - half, min(y0, y_end) - half, climb + half, max(y0, y_end) + half)
            cell.box(layer, climb - half, y_end - half, x_end + half, y_end + half)
            cell.stack("Metal1", layer, x_end - half, y_end - half, x_end + half, y_end + half)


def windows(bridge_cell):
    """The power-path windows in um of each net: the switch that carries it, with its straps.

    The drivers and the dead-time cell stay outside, since their supply branches carry microamperes
    on average and would take a share of the vias that only the switches' current passes.
    """
    extent = bridge_cell.cell.top.bbox()
    left = -WINDOW_MARGIN
    high = (left, bridge_cell.middle, extent.right, extent.top)
    low = (left, extent.bottom, extent.right, bridge_cell.middle)

    def um(box):
        return ",".join("%g" % (v / 1000) for v in box)

    return {"VIN": [um(high)], "LX": [um(high), um(low)], "VSS": [um(low)]}


def build(path):
    return Bridge(Path(path).parent).build()


if __name__ == "__main__":
    build(sys.argv[1]).write(sys.argv[1])
