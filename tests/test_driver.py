import re
from collections import Counter

import klayout.db as kdb
import pytest

from conftest import run_plugrid
from layout_probe import Probe
from plugrid.prims.base import PrimitiveError
from plugrid.prims.driver import Driver, Inverter, Nand2, Nor2, Stage, drawn_stage, frame_of
from plugrid.sizing import bridge, devices

HIGH_SIDE = [(2, 1), (6, 1), (2, 10), (6, 10), (20, 10), (66, 10)]
LOW_SIDE = [(2, 1), (6, 1), (2, 10), (14, 5), (24, 10)]


def built(tmp_path, cell):
    path = tmp_path / ("%s.gds" % cell.name)
    cell.write(path, path.with_suffix(".spice"))
    return Probe(path), path.with_suffix(".spice").read_text()


def refusal(call):
    with pytest.raises(PrimitiveError) as caught:
        call()
    message = str(caught.value)
    assert message and "\n" not in message
    return message


# DRAWN-WIDTH RULE
def test_bridge_chains_draw_as_planned():
    high, low = bridge.drivers(6840, 2080, devices.load(), bridge.Design())
    for chain, planned in ((high, HIGH_SIDE), (low, LOW_SIDE)):
        driver = Driver.from_chain(chain, "chain")
        assert driver.stages == chain.stages and driver.taper == chain.taper
        assert driver.targets == pytest.approx(list(chain.nmos), rel=1e-12)
        assert [(s.fingers, s.nmos_finger) for s in driver.drawn] == planned
        assert driver.drawn_pmos == [2 * w for w in driver.drawn_nmos]


@pytest.mark.parametrize("stages, taper, planned", [(6, 3.196, HIGH_SIDE), (5, 3.29, LOW_SIDE)])
def test_targets_follow_the_taper_and_drawn_widths_stay_within_ten_percent(stages, taper, planned):
    driver = Driver(stages, taper, 2.0)
    assert driver.targets == [2.0 * taper ** k for k in range(stages)]
    for target, stage in zip(driver.targets, driver.drawn):
        assert abs(stage.nmos - target) <= 0.1 * target
    assert [(s.fingers, s.nmos_finger) for s in driver.drawn] == planned


@pytest.mark.parametrize("width, stage", [
    (1.82, Stage(2, 1, 2)),     # 9.9% under two 1 um fingers
    (66.6, Stage(6, 10, 20)),   # 9.9% over six 10 um fingers, so the first pair wins
    (66.7, Stage(14, 5, 10)),   # 10.0% past six 10 um fingers, fourteen 5 um fingers instead
    (10, Stage(2, 5, 10)),
    (130, Stage(14, 10, 20)),   # 6.5 pairs of fingers round up
])
def test_rule_takes_the_first_pair_within_ten_percent(width, stage):
    assert drawn_stage(width) == stage


@pytest.mark.parametrize("width", [1.81, 3.5, 0, -2, "two", None])
def test_rule_refuses_what_no_pair_draws(width):
    refusal(lambda: drawn_stage(width))


@pytest.mark.parametrize("stages", [[Stage(2, 10, 20), Stage(14, 5, 10)], [Stage(2, 1, 2), Stage(2, 5, 10)]])
def test_frame_holds_the_widest_fingers_in_either_order(stages):
    for order in (stages, stages[::-1]):
        frame = frame_of(order)
        assert frame.nmos_top - frame.nmos_bottom == 1000 * max(s.nmos_finger for s in stages)
        assert frame.pmos_top - frame.pmos_bottom == 1000 * max(s.pmos_finger for s in stages)


# REFUSALS
@pytest.mark.parametrize("args, words", [
    ((6, 1.0), "taper"), ((6, 0.5), "taper"), ((0, 3.0), "stages"), ((2.5, 3.0), "stages"),
    ((2, 3.0, -2.0), "above zero"), ((2, 3.0, 0), "above zero"), ((2, 3.0, 3.5), "stage 1"),
    (("six", 3.0), "numbers"), ((1, 2.0, 720), "LU.a"),
])
def test_driver_refusals(args, words):
    assert words in refusal(lambda: Driver(*args))


@pytest.mark.parametrize("args, words", [
    ((3, 3.0, 2.0, None, 0.0), "foot"),
    ((3, 3.0, 2.0, None, 200.0), "wider than the last stage"),
    ((1, 3.0, 2.0, True, None), "single stage"),
])
def test_driver_refuses_a_foot_or_pre_it_cannot_draw(args, words):
    stages, taper, first, pre, foot = args
    assert words in refusal(lambda: Driver(stages, taper, first, foot=foot, pre=bool(pre)))


def test_driver_limits_just_inside():
    assert Driver(2, 1.0001).drawn == [Stage(2, 1, 2), Stage(2, 1, 2)]
    assert Driver(1, 3.0).stages == 1
    assert Driver(1, 2.0, 700).drawn == [Stage(70, 10, 20)]


def test_gate_and_inverter_refusals():
    assert "PMOS" in refusal(lambda: Inverter(2, 4.5))
    assert Inverter(2, 4.4).drawn == [Stage(2, 1, 2)]
    assert "template" in refusal(lambda: Nand2(3, 2))
    assert "above zero" in refusal(lambda: Nor2(2, 0))
    assert "number" in refusal(lambda: Nand2("x", 2))


def test_pmos_ties_follow_the_latchup_reach():
    assert not Inverter(10, 20).tied
    assert Inverter(20, 40).tied
    assert not Nor2(2, 10).tied
    assert Nor2(2, 20).tied


# COMMAND LINE
def test_driver_command(tmp_path):
    gds = tmp_path / "x.gds"
    result = run_plugrid("prim", "driver", "--stages", "6", "--taper", "3.196", "--first", "2", "-o", str(gds))
    assert result.returncode == 0, result.stderr
    netlist = gds.with_suffix(".spice").read_text()
    assert "XMN6 OUT OUT5 VSS VSS sg13_lv_nmos w=660u l=0.13u ng=66 m=1" in netlist
    assert gds.exists()


@pytest.mark.parametrize("extra, words", [
    (["--stages", "6", "--taper", "1"], "taper"),
    (["--stages", "0", "--taper", "3"], "stages"),
    (["--stages", "2.5", "--taper", "3"], "stages"),
    (["--stages", "2", "--taper", "3", "--first", "-2"], "above zero"),
    (["--stages", "2", "--taper", "x"], "numbers"),
])
def test_driver_command_refuses_with_one_line_and_no_file(tmp_path, extra, words):
    gds = tmp_path / "x.gds"
    result = run_plugrid("prim", "driver", *extra, "-o", str(gds))
    assert result.returncode != 0
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1 and words in lines[0], result.stderr
    assert not gds.exists() and not gds.with_suffix(".spice").exists()


# BUILT LAYOUT AGAINST THE NETLIST
def netlist_fingers(netlist):
    """Fingers per family and finger width in nm, from the instance lines."""
    found = Counter()
    for family, width, count in re.findall(r"sg13_lv_(nmos|pmos) w=([\d.]+)u l=0.13u ng=(\d+)", netlist):
        found[(family, round(1000 * float(width) / int(count)))] += int(count)
    return found


def layout_fingers(probe, frame):
    found = Counter()
    for box in probe.gate_boxes():
        assert box.width() == 130
        family = "pmos" if box.bottom >= frame.pmos_bottom else "nmos"
        found[(family, box.height())] += 1
    return found


@pytest.mark.parametrize("cell", [lambda: Driver(6, 3.196, 2.0, name="driver_hs"),
                                  lambda: Driver(5, 3.29, 2.0, name="driver_ls"),
                                  lambda: Driver(4, 3.0, 2.0, foot=50.0, pre=True),
                                  lambda: Inverter(2, 4), lambda: Nand2(5, 5), lambda: Nor2(2, 10)])
def test_fingers_in_the_layout_match_the_netlist(tmp_path, cell):
    cell = cell()
    probe, netlist = built(tmp_path, cell)
    assert layout_fingers(probe, cell.frame) == netlist_fingers(netlist)


@pytest.mark.parametrize("cell, ports", [(lambda: Driver(5, 3.29), ["IN", "OUT", "VDD", "VSS"]),
                                         (lambda: Driver(4, 3.0, foot=50.0), ["IN", "ARM", "OUT", "VDD", "VSS"]),
                                         (lambda: Driver(4, 3.0, pre=True), ["IN", "PRE", "OUT", "VDD", "VSS"]),
                                         (lambda: Inverter(2, 4), ["IN", "OUT", "VDD", "VSS"]),
                                         (lambda: Nand2(2, 2), ["A", "B", "Y", "VDD", "VSS"]),
                                         (lambda: Nor2(2, 20), ["A", "B", "Y", "VDD", "VSS"])])
def test_every_port_labelled_once_and_on_the_subcircuit(tmp_path, cell, ports):
    cell = cell()
    probe, netlist = built(tmp_path, cell)
    assert Counter(text for text, layer in probe.labels()) == Counter(ports)
    assert ".subckt %s %s\n" % (cell.name, " ".join(ports)) in netlist


def net_shapes(probe, name, layer):
    nets = [net for net in probe.l2n.netlist().top_circuits()[0].each_net() if net.expanded_name() == name]
    assert len(nets) == 1, name
    return probe.l2n.shapes_of_net(nets[0], probe.metal_regions[layer], True).merged()


def test_driver_rails_strap_and_stage_wiring(tmp_path):
    driver = Driver(5, 3.29, 2.0)
    probe, netlist = built(tmp_path, driver)
    frame = driver.frame
    for rail in ("VDD", "VSS"):
        assert not net_shapes(probe, rail, "Metal1").sized(-999).is_empty(), rail
    strap = [p.bbox() for p in net_shapes(probe, "OUT", "Metal2").each() if p.bbox().width() >= 2000]
    assert strap and strap[0].bottom <= frame.nmos_bottom and strap[0].top >= frame.pmos_top
    # Each stage's gates are one net, and the drains of a stage are the gates of the next.
    gates, drains = [], []
    for x, stage in zip(driver.origins(), driver.drawn):
        boxes = sorted((b for b in probe.gate_boxes() if x <= b.left < x + stage.fingers * driver.pitch),
                       key=lambda b: (b.left, b.bottom))
        assert len(boxes) == 2 * stage.fingers
        gates.append({probe.net_name(probe.poly, box.center()) for box in boxes})
        drains.append({probe.net_name(probe.sd, kdb.Point(box.right + 100, box.center().y)) for box in boxes[0::4]})
    assert gates[0] == {"IN"} and drains[-1] == {"OUT"}
    for k in range(driver.stages - 1):
        assert len(gates[k + 1]) == 1 and drains[k] == gates[k + 1], k


@pytest.mark.parametrize("cell", [lambda: Nand2(2, 2), lambda: Nor2(2, 10)])
def test_gate_connections_follow_the_netlist(tmp_path, cell):
    cell = cell()
    probe, netlist = built(tmp_path, cell)
    instances = re.findall(r"^XM([NP])\d (\S+) (\S+) (\S+) \S+ sg13_lv_", netlist, re.M)
    expected = {(family.lower() + "mos", gate): {drain, source} for family, drain, gate, source in instances}
    found = {}
    inner = set()
    for box in probe.gate_boxes():
        family = "pmos" if box.bottom >= cell.frame.pmos_bottom else "nmos"
        gate = probe.net_name(probe.poly, box.center())
        sides = set()
        for x in (box.left - 100, box.right + 100):
            name = probe.net_name(probe.sd, kdb.Point(x, box.center().y))
            if name.startswith("$"):
                inner.add(name)
                name = "MID"
            sides.add(name)
        found[(family, gate)] = sides
    assert found == expected
    assert len(inner) == 1


def test_foot_sits_under_the_last_pull_down(tmp_path):
    # The last stage's NMOS sources and the foot's drains are one unlabelled net, the foot's gates
    # are ARM and its sources VSS, and the last stage's gates are PRE.
    driver = Driver(4, 3.0, 2.0, foot=50.0, pre=True)
    probe, netlist = built(tmp_path, driver)
    assert "XMN4 OUT PRE FOOT VSS" in netlist and "XMF FOOT ARM VSS VSS" in netlist
    last_x, last = driver.origins()[-1], driver.drawn[-1]
    nmos = [b for b in probe.gate_boxes() if b.top <= driver.frame.nmos_top]
    sides = {}
    for box in nmos:
        if box.left < last_x:
            continue
        gate = probe.net_name(probe.poly, box.center())
        names = {probe.net_name(probe.sd, kdb.Point(x, box.center().y)) for x in (box.left - 100, box.right + 100)}
        sides.setdefault(gate, set()).update(names)
    inner = [name for name in sides["PRE"] if name.startswith("$")]
    assert len(inner) == 1 and sides["PRE"] == {"OUT", inner[0]}
    assert sides["ARM"] == {inner[0], "VSS"}
