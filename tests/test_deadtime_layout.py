import importlib.util
import subprocess
import sys
from collections import Counter

import klayout.db as kdb
import pytest

from conftest import ROOT
from plugrid.prims.assembly import Assembly
from plugrid.prims.base import PrimitiveError
from plugrid.prims.driver import Inverter, Nand2, Nor2
from plugrid.prims.row import RcLoad, Row, drop, landing, wire
from plugrid.tech import templates

SCRIPT = ROOT / "cells" / "deadtime" / "layout.py"
PORTS = {"PWM": "Metal2", "EN": "Metal2", "HS": "Metal3", "LS": "Metal3", "VDD": "Metal1", "VSS": "Metal1"}
METALS = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67}
ACTIV, GATPOLY, POLYRES = (1, 0), (5, 0), (128, 0)


def script():
    spec = importlib.util.spec_from_file_location("deadtime_layout", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def region(layout, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return kdb.Region()
    return kdb.Region(layout.top_cell().begin_shapes_rec(index)).merged()


@pytest.fixture(scope="module")
def layout(tmp_path_factory):
    path = tmp_path_factory.mktemp("deadtime") / "deadtime.gds"
    result = subprocess.run([sys.executable, str(SCRIPT), str(path)], cwd=ROOT, capture_output=True, text=True,
                            timeout=120)
    assert result.returncode == 0, result.stderr
    found = kdb.Layout()
    found.read(str(path))
    return found


# THE CELL
def test_every_port_is_labelled_once_on_its_metal_at_its_edge(layout):
    texts = []
    for name, number in METALS.items():
        for cell in layout.each_cell():
            index = layout.find_layer(number, 25)
            if index is None:
                continue
            for shape in cell.shapes(index).each(kdb.Shapes.STexts):
                texts.append((shape.text_string, name, cell.name, shape.text.x, shape.text.y))
    assert Counter(text for text, *_ in texts) == Counter(list(PORTS))
    box = layout.top_cell().bbox()
    for text, metal, cell, x, y in texts:
        assert (metal, cell) == (PORTS[text], "deadtime")
        assert region(layout, (METALS[metal], 0)).interacting(kdb.Region(kdb.Box(x - 1, y - 1, x + 1, y + 1)))
        pin = region(layout, (METALS[metal], 2))
        spot = [p.bbox() for p in pin.each() if p.bbox().contains(kdb.Point(x, y))]
        assert spot, text
        if text in ("PWM", "EN"):
            assert spot[0].left == box.left
        if text in ("HS", "LS"):
            assert spot[0].right == box.right
        if text in ("VDD", "VSS"):
            assert (spot[0].left, spot[0].right) == (box.left, box.right) and spot[0].height() >= 2000


def test_the_rppd_bar_is_drawn_at_its_template_length(layout):
    bars = [(p.bbox().width(), p.bbox().height()) for p in region(layout, POLYRES).each()]
    drawn = kdb.Layout()
    drawn.read(str(templates.ensure_template_gds()))
    template = script().RESISTOR
    shapes = kdb.Region(drawn.cell(template).begin_shapes_rec(drawn.find_layer(*POLYRES))).merged()
    assert bars == [(p.bbox().width(), p.bbox().height()) for p in shapes.each()]
    assert all(width == 500 for width, _ in bars)


def test_the_moscap_has_two_fingers_of_one_by_two_um(layout):
    gates = region(layout, GATPOLY) & region(layout, ACTIV)
    long = [p.bbox() for p in gates.each() if p.bbox().width() == 1000]
    assert len(long) == 2 and all(box.height() == 2000 for box in long)
    assert all(p.bbox().width() == 130 for p in gates.each() if p.bbox().width() != 1000)


# ROWS
@pytest.mark.parametrize("order", [("NAND", "NOR"), ("NOR", "NAND")])
def test_row_rail_takes_the_deepest_vdd_and_joins_the_shallower(tmp_path, order):
    cell = Assembly("row", tmp_path)
    row = Row(cell, 0)
    parts = {"NAND": Nand2(2, 2), "NOR": Nor2(2, 10)}
    x = 0
    for key in order:
        row.add(key, parts[key], x)
        x += 6000
    rails = row.rails(-1000, x)
    assert rails["VDD"][1:4:2] == (15800, 17800)
    metal = kdb.Region(cell.top.begin_shapes_rec(cell.layer("Metal1"))).merged()
    nand = row["NAND"].box("VDD")
    assert (kdb.Region(kdb.Box(nand[0], nand[1], nand[2], 17800)) - metal).is_empty()


def well(tmp_path, part):
    """The NWell box of a part standing upright with its rail from x = 0."""
    cell = Assembly("probe_%s" % part.name, tmp_path)
    Row(cell, 0).add("probe", part, 0)
    return kdb.Region(cell.top.begin_shapes_rec(cell.layer("NWell"))).bbox()


@pytest.mark.parametrize("short", [5, 0])
@pytest.mark.parametrize("order", [("INV", "NAND"), ("NAND", "INV")])
def test_row_bridges_wells_only_closer_than_nw_b_over_their_common_height(tmp_path, short, order):
    parts = {"INV": Inverter(2, 4), "NAND": Nand2(2, 2)}
    first, second = (well(tmp_path, parts[key]) for key in order)
    cell = Assembly("row", tmp_path)
    row = Row(cell, 0)
    shift = first.right + cell.nm("NW_b") - short - second.left
    row.add(order[0], parts[order[0]], 0)
    row.add(order[1], parts[order[1]], shift)
    row.rails(-2000, shift + 6000)
    nwell = kdb.Region(cell.top.begin_shapes_rec(cell.layer("NWell"))).merged()
    bridge = kdb.Box(first.right, max(first.bottom, second.bottom), second.left + shift, min(first.top, second.top))
    assert first.bottom != second.bottom and first.top != second.top
    if short:
        assert nwell.count() == 1
        assert nwell.area() == first.area() + second.area() + bridge.area()
        assert (kdb.Region(bridge) - nwell).is_empty()
    else:
        assert nwell.count() == 2


def test_row_refuses_a_second_part_of_one_key_a_part_without_rail_and_a_row_without_vdd(tmp_path):
    cell = Assembly("row", tmp_path)
    row = Row(cell, 0)
    load = RcLoad(script().RESISTOR)
    row.add("P", load, 0)
    with pytest.raises(PrimitiveError, match="twice"):
        row.add("P", load, 9000)
    with pytest.raises(PrimitiveError, match="at least one part with a VDD rail"):
        row.rails(0, 5000)

    class Railless:
        name, design, labels = "railless", "drawn", [("A", "Metal1", (0, 0, 10, 10))]

    with pytest.raises(PrimitiveError, match="no VSS rail"):
        row.add("Q", Railless(), 0)


def test_rc_load_refuses_a_template_that_is_not_in_the_file():
    with pytest.raises(PrimitiveError, match="rppd_9u9"):
        RcLoad("rppd_9u9")


# WIRING
def test_drop_lands_one_cut_per_layer_and_gives_passing_metal_its_area(tmp_path):
    cell = Assembly("drop", tmp_path)
    drop(cell, 0, 0, "Metal1", "Metal3")
    for cut in ("Via1", "Via2"):
        assert kdb.Region(cell.top.begin_shapes_rec(cell.layer(cut))).count() == 1
    passing = kdb.Region(cell.top.begin_shapes_rec(cell.layer("Metal2"))).merged()
    assert passing.area() >= cell.nm("Mn_d") * 1000
    ends = [kdb.Region(cell.top.begin_shapes_rec(cell.layer(m))).bbox() for m in ("Metal1", "Metal3")]
    assert all(box.width() == box.height() == landing(cell, "Via1") for box in ends)


@pytest.mark.parametrize("larger", ["V1_a", "Vn_a"])
def test_drop_lands_every_metal_on_the_largest_cut_landing(tmp_path, larger):
    cell = Assembly("drop", tmp_path)
    cell.rules = dict(cell.rules, **{larger: 0.25})
    drop(cell, 0, 0, "Metal1", "Metal3")
    assert kdb.Region(cell.top.begin_shapes_rec(cell.layer("Metal3"))).bbox().width() == 350


@pytest.mark.parametrize("lower, upper", [(0.08, 0.05), (0.05, 0.08)])
def test_landing_takes_the_larger_enclosure(tmp_path, lower, upper):
    cell = Assembly("drop", tmp_path)
    cell.rules = dict(cell.rules, V1_c1=lower, Vn_c1=upper)
    assert landing(cell, "Via1") == 190 + 2 * 80


@pytest.mark.parametrize("bottom, top", [("Metal3", "Metal3"), ("Metal3", "Metal1"), ("Metal4", "TopMetal1"),
                                         ("Metal1", "Metal9")])
def test_drop_refuses_a_stack_that_does_not_climb_within_metal1_to_metal5(tmp_path, bottom, top):
    with pytest.raises(PrimitiveError, match="climbs within"):
        drop(Assembly("drop", tmp_path), 0, 0, bottom, top)


def test_wire_refuses_a_diagonal_and_a_single_point(tmp_path):
    cell = Assembly("wire", tmp_path)
    with pytest.raises(PrimitiveError, match="not along x or y"):
        wire(cell, "Metal3", [(0, 0), (100, 100)], 200)
    with pytest.raises(PrimitiveError, match="two points"):
        wire(cell, "Metal3", [(0, 0)], 200)
