import sys
from pathlib import Path

import klayout.db as kdb

from plugrid.prims.assembly import Assembly
from plugrid.prims.driver import Inverter, Nand2, Nor2
from plugrid.prims.row import RcLoad, Row, drop, wire

# DELAY ELEMENT
# R2 into the moscap sets the falling dead time; extraction retunes the rppd length here.
RESISTOR = "rppd_0u5"
CAPACITOR = "moscap"

# FLOORPLAN (nm)
# Five inverters stand upright on the VSS rail, the gates and the RC load hang below it,
# flipped. Each bottom part sits under the top-row pin that feeds it or that it feeds, so that most
# nets cross the rails on one straight Metal3 line. The cell is built with the edge between the two
# VSS rails at y = 0 and moved at the end, so that its lower left corner is the origin.
INVERTER_GAP = 510
GATE_GAP = 510
# An input bar is entered this far in from its rail end, clear of the part's own Metal2.
INPUT_REACH = 400
OUTPUT_REACH = 260

# METAL3 TRACKS (y, nm)
FANOUT = 5400
FAST_CROSSING = 800
DELAY2_CROSSING = -1000
ENABLE_ENTRY = -6000
LS_TRACK = -9500
LOW_B_TRACK = -13500
HS_TRACK = -14500

# LEFT AND RIGHT ENDS (nm)
ENABLE_SHIFT = 600
STRAP_WIDTH = 600
STRAP_SPACE = 300
EDGE_MARGIN = 200
WIRE = 200
PORT_LENGTH = 400


def build(path):
    cell = Assembly("deadtime", Path(path).parent / "deadtime_parts")
    top = Row(cell, 0)
    bottom = Row(cell, 0, flipped=True)
    inverter = Inverter(2, 4)
    rail = top.where("EN1", inverter, 0).box("VSS")
    pitch = rail[2] - rail[0] + INVERTER_GAP

    def route(path, start, end):
        """A Metal3 path, dropped at each end that names the metal of the bar below it."""
        for point, metal in ((path[0], start), (path[-1], end)):
            if metal:
                drop(cell, *point, metal, "Metal3")
        wire(cell, "Metal3", path, WIRE)

    # TOP ROW
    for k, (key, turned) in enumerate((("EN1", False), ("FA", False), ("FB", False), ("D2B", True),
                                       ("D2A", True))):
        top.add(key, inverter, k * pitch, turned)
    top_in = {key: top[key].inward("IN", INPUT_REACH) for key in top.placed}
    top_out = {key: top[key].inward("OUT", OUTPUT_REACH) for key in top.placed}

    # BOTTOM ROW
    entry = bottom.under("IN", Nand2(2, 2), top_in["EN1"][0], lambda p: p.centre("Y"), turned=True)
    hs = bottom.add("HS", Inverter(4, 8), entry.box("VSS")[2] + GATE_GAP, turned=True)
    bottom.add("LO", Nor2(2, 10), hs.box("VSS")[2] + GATE_GAP)
    p2 = bottom.under("P2", RcLoad(RESISTOR, CAPACITOR), top_out["D2A"][0], lambda p: p.centre("IN"))
    bottom.add("LS", Nand2(5, 5), p2.box("VSS")[2] + GATE_GAP, turned=True)
    gate_in = {(key, name): bottom[key].inward(name, INPUT_REACH) for key in ("IN", "LO", "LS") for name in "AB"}
    gate_in["HS", "IN"] = hs.inward("IN", INPUT_REACH)
    gate_out = {key: bottom[key].centre("Y") for key in ("IN", "LO", "LS")}
    gate_out["HS"] = hs.centre("OUT")

    # RAILS
    # A Metal3 strap at the left end joins the two VDD rails across the VSS rails.
    enable_x = top_in["EN1"][0] - ENABLE_SHIFT
    strap = (enable_x - WIRE // 2 - STRAP_SPACE - STRAP_WIDTH, enable_x - WIRE // 2 - STRAP_SPACE)
    left = strap[0] - EDGE_MARGIN
    right = max(bottom["LS"].box("VSS")[2], top["D2A"].box("VSS")[2]) + GATE_GAP
    upper = top.rails(left, right)
    lower = bottom.rails(left, right)
    for rail in (upper["VDD"], lower["VDD"]):
        cell.stack("Metal2", "Metal3", strap[0], rail[1], strap[1], rail[3])
    cell.box("Metal3", strap[0], lower["VDD"][1], strap[1], upper["VDD"][3])

    # INPUTS
    # Wires that end at the cell's edge stop half a width short, so that their square ends meet it.
    half = WIRE // 2
    pwm = gate_in["IN", "B"]
    drop(cell, *pwm, "Metal1", "Metal2")
    wire(cell, "Metal2", [(left + half, pwm[1]), pwm], WIRE)
    enable = (enable_x, ENABLE_ENTRY)
    drop(cell, *enable, "Metal2", "Metal3")
    wire(cell, "Metal2", [(left + half, ENABLE_ENTRY), enable], WIRE)
    route([enable, (gate_in["IN", "A"][0], ENABLE_ENTRY), gate_in["IN", "A"]], None, "Metal1")
    over = (upper["VDD"][1] + upper["VDD"][3]) // 2
    route([enable, (enable_x, over), (gate_in["LS", "A"][0], over), gate_in["LS", "A"]], None, "Metal1")
    route([gate_out["IN"], top_in["EN1"]], "Metal2", "Metal1")

    # FAN-OUT OF PWM_E
    fed = [top_in[key] for key in ("FA", "D2A")]
    route([top_out["EN1"], (top_out["EN1"][0], FANOUT), (fed[-1][0], FANOUT), fed[-1]], "Metal2", "Metal1")
    for target in fed[:-1]:
        route([(target[0], FANOUT), target], None, "Metal1")

    # FAST PATH
    # FA drives FB on Metal2, and fast reaches the HS inverter from LO.A on Metal2 in the gap between them.
    drop(cell, *top_in["FB"], "Metal1", "Metal2")
    wire(cell, "Metal2", [(top_out["FA"][0], top_in["FB"][1]), top_in["FB"]], WIRE)
    fast, lo_a, hs_in = top_out["FB"], gate_in["LO", "A"], gate_in["HS", "IN"]
    route([fast, (fast[0], FAST_CROSSING), (lo_a[0], FAST_CROSSING), lo_a], "Metal2", "Metal1")
    drop(cell, *hs_in, "Metal1", "Metal2")
    wire(cell, "Metal2", [lo_a, (hs_in[0], lo_a[1]), hs_in], WIRE)

    # DELAY PATH
    route([top_out["D2A"], p2.centre("IN")], "Metal2", "Metal1")
    route([top_in["D2B"], (top_in["D2B"][0], p2.centre("OUT")[1])], "Metal1", "Metal1")
    delay2, lo_b = top_out["D2B"], gate_in["LO", "B"]
    route([delay2, (delay2[0], DELAY2_CROSSING), (lo_b[0], DELAY2_CROSSING), lo_b], "Metal2", "Metal1")

    # OUTPUTS
    low_b, ls_b = gate_out["LO"], gate_in["LS", "B"]
    route([low_b, (low_b[0], LOW_B_TRACK), (ls_b[0], LOW_B_TRACK), ls_b], "Metal2", "Metal1")
    for key, track in (("HS", HS_TRACK), ("LS", LS_TRACK)):
        route([gate_out[key], (gate_out[key][0], track), (right - half, track)], "Metal2", None)

    # PORTS
    cell.label("PWM", "Metal2", left, pwm[1] - half, left + PORT_LENGTH, pwm[1] + half)
    cell.label("EN", "Metal2", left, ENABLE_ENTRY - half, left + PORT_LENGTH, ENABLE_ENTRY + half)
    cell.label("HS", "Metal3", right - PORT_LENGTH, HS_TRACK - half, right, HS_TRACK + half)
    cell.label("LS", "Metal3", right - PORT_LENGTH, LS_TRACK - half, right, LS_TRACK + half)
    cell.label("VDD", "Metal1", *upper["VDD"])
    cell.label("VSS", "Metal1", left, lower["VSS"][1], right, upper["VSS"][3])

    # ORIGIN
    corner = cell.top.bbox().p1
    cell.top.transform(kdb.Trans(-corner.x, -corner.y))
    return cell


if __name__ == "__main__":
    build(sys.argv[1]).write(sys.argv[1])
