import math
import subprocess
import sys
from fractions import Fraction

import klayout.db as kdb
import pytest

from conftest import ROOT
from plugrid.checks import power_path

LAYERS = power_path.layer_table()
# Least via counts for 165 mA, and the via pitches in um.
NEED = {"Cont": 550, "Via1": 413, "Via2": 413, "Via3": 413, "Via4": 413, "TopVia1": 118, "TopVia2": 17}
PITCH = {"Cont": 0.34, "Via1": 0.5, "Via2": 0.5, "Via3": 0.5, "Via4": 0.5, "TopVia1": 1.0, "TopVia2": 2.0}
CENTRE = 50.0


# LAYOUT BUILDERS
def array(cut, x, y, count, rows=4):
    """count square vias half a pitch wide, column by column of rows, centred on x, y."""
    pitch, size = PITCH[cut], PITCH[cut] / 2
    columns = math.ceil(count / rows)
    x0, y0 = x - (columns - 1) * pitch / 2, y - (rows - 1) * pitch / 2
    places = [(x0 + (k // rows) * pitch, y0 + (k % rows) * pitch) for k in range(count)]
    return [(cut, (px - size / 2, py - size / 2, px + size / 2, py + size / 2)) for px, py in places]


def device(left, bottom, right, top):
    """A device's active area with a gate across its left end, under the contacts of a test stack."""
    return [("Activ", (left, bottom, right, top)), ("GatPoly", (left + 0.2, bottom - 0.2, left + 0.33, top + 0.2))]


def tower(strap=None, width=100.0, counts=NEED, x=0.0, omit=()):
    """The stack TopMetal2 to the contacts at x with the label VIN on TopMetal2.

    The layers above the strap layer sit over its left end and those below under its right end, so
    the strap, 400 um long and width wide from 5 um below the vias' centre line, carries the whole
    current.
    """
    split = power_path.METALS.index(strap) if strap else 0
    shapes = []
    for index, metal in enumerate(power_path.METALS):
        left = x if index >= split else x + 300
        box = (left, CENTRE - 5, left + 400, CENTRE - 5 + width) if metal == strap else (left, 0, left + 100, 100)
        shapes.append((metal, box))
    for index, cut in enumerate(power_path.BELOW):
        if cut not in omit:
            shapes += array(cut, x + (50 if index > split or split == 0 else 350), CENTRE, counts[cut])
    below = x + (0 if split == 0 else 300)
    return shapes + device(below, 0, below + 100, 100)


def draw(path, shapes, labels=(("TopMetal2", "VIN", 50.0, CENTRE),), purpose="text"):
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("bridge")
    for layer, box in shapes:
        top.shapes(layout.layer(*LAYERS[layer]["drawing"])).insert(kdb.DBox(*box))
    for layer, text, x, y in labels:
        top.shapes(layout.layer(*LAYERS[layer][purpose])).insert(kdb.DText(text, x, y))
    layout.write(str(path))
    return path


def run(path, **currents):
    return power_path.check(path, "bridge", currents or {"VIN": "0.165"})


def line(report, layer):
    (found,) = [text for text in report.lines if text.split()[1:2] == [layer]]
    return found


# LIMITS
def test_full_stack_of_three_nets_passes(tmp_path):
    shapes = tower() + tower(x=200.0) + tower(x=400.0)
    labels = [("TopMetal2", net, x + 50.0, CENTRE) for net, x in (("VIN", 0), ("LX", 200), ("VSS", 400))]
    path = draw(tmp_path / "bridge.gds", shapes, labels)
    command = [sys.executable, "-m", "plugrid.checks.power_path", str(path), "--cell", "bridge",
               "--net", "VIN=0.165", "--net", "LX=0.165", "--net", "VSS=0.165"]
    result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT, timeout=300)
    lines = result.stdout.splitlines()
    assert result.returncode == 0 and lines[-1] == "POWER PATH PASS"
    assert len([text for text in lines if text.endswith("pass")]) == 3 * 14
    assert "VIN   TopVia2    17 vias carry 170.000 mA, need 165.000 mA  pass" in lines
    assert "VIN   Cont       550 vias carry 165.000 mA, need 165.000 mA  pass" in lines
    assert lines[-2] == power_path.NOTE


@pytest.mark.parametrize("strap, width", [("Metal2", 82.5), ("Metal3", 82.5), ("Metal4", 82.5), ("Metal5", 82.5),
                                          ("TopMetal1", 11.0), ("TopMetal2", 10.315)])
@pytest.mark.parametrize("narrower", [0, 1])
def test_strap_one_grid_step_narrow_fails(tmp_path, strap, width, narrower):
    drawn = width - 0.005 * narrower
    report = run(draw(tmp_path / "strap.gds", tower(strap, drawn)))
    assert report.passed is not narrower
    assert " %.3f um carries" % drawn in line(report, strap)
    assert line(report, strap).endswith("FAIL" if narrower else "pass")


@pytest.mark.parametrize("cut", sorted(NEED))
@pytest.mark.parametrize("short", [0, 1])
def test_via_array_one_via_short_fails(tmp_path, cut, short):
    report = run(draw(tmp_path / "vias.gds", tower(counts={**NEED, cut: NEED[cut] - short})))
    assert report.passed is not short
    assert line(report, cut).startswith("VIN   %-10s %d vias" % (cut, NEED[cut] - short))
    assert line(report, cut).endswith("FAIL" if short else "pass")


def test_vias_exactly_at_their_limit_pass(tmp_path):
    # 413 vias of 0.4 mA and 118 of 1.4 mA carry 165.2 mA each, and 551 contacts 165.3 mA.
    report = run(draw(tmp_path / "exact.gds", tower(counts={**NEED, "Cont": 551})), VIN="0.1652")
    assert report.passed
    assert line(report, "TopVia1").startswith("VIN   TopVia1    118 vias carry 165.200 mA, need 165.200")


def test_via_on_one_metal_only_is_not_counted(tmp_path):
    shapes = tower("Metal4", 100.0, counts={**NEED, "Via3": 412}) + array("Via3", 200, CENTRE, 1)
    report = run(draw(tmp_path / "dangling.gds", shapes))
    assert line(report, "Via3").startswith("VIN   Via3       412 vias") and not report.passed


def test_missing_cut_layer_fails(tmp_path):
    report = run(draw(tmp_path / "missing.gds", tower(omit=("Via2",))))
    assert not report.passed and report.lines[-1] == "POWER PATH FAIL"
    assert "no via of the net, missing layer" in line(report, "Via2")


@pytest.mark.parametrize("heights, narrow_at", [((40.0, 60.0), "(200.000, 20.000)"),
                                               ((60.0, 40.0), "(200.000, 100.000)")])
def test_narrow_of_two_straps_fails_in_either_order(tmp_path, heights, narrow_at):
    shapes = [("Metal5", (0, 0, 100, 120)), ("Metal3", (300, 0, 400, 120)), ("Metal2", (300, 0, 400, 120)),
              ("Metal1", (300, 0, 400, 120))]
    for bottom, height in ((0.0, heights[0]), (120.0 - heights[1], heights[1])):
        middle = bottom + height / 2
        shapes += [("Metal4", (0, bottom, 400, bottom + height))] + array("Via4", 50, middle, 413)
        shapes += array("Via3", 350, middle, 413) + array("Via2", 350, middle, 413) + array("Via1", 350, middle, 413)
    report = run(draw(tmp_path / "two.gds", shapes, [("Metal5", "VIN", 50.0, 60.0)]))
    assert not report.passed
    assert line(report, "Metal4") == ("VIN   Metal4     worst polygon at %s um, short side 40.000 um carries "
                                      "80.000 mA, needs 82.500 mA  FAIL" % narrow_at)


@pytest.mark.parametrize("narrow", [0.2, 0.195])
def test_strap_below_the_least_width_fails(tmp_path, narrow):
    # One via at each end of the narrow strap brings 165 mA / 414, 0.399 mA, within the 0.6 mA of a
    # 0.2 um line, while a 0.195 um line is below the table.
    shapes = tower("Metal4", 100.0) + [("Metal4", (0, 150, 400, 150 + narrow))]
    shapes += array("Via4", 50, 150 + narrow / 2, 1, rows=1) + array("Via3", 350, 150 + narrow / 2, 1, rows=1)
    shapes += [("Metal5", (0, 100, 100, 160)), ("Metal3", (300, 100, 400, 160))]
    report = run(draw(tmp_path / "thin.gds", shapes))
    assert report.passed is (narrow == 0.2)
    if narrow < 0.2:
        assert "short side 0.195 um carries 0.000 mA, needs 0.399 mA  FAIL" in line(report, "Metal4")


@pytest.mark.parametrize("wide_at, narrow_at", [(0, 190), (110, 0)])
def test_narrow_of_two_port_pads_fails_in_either_order(tmp_path, wide_at, narrow_at):
    shapes = [shape for shape in tower() if shape[0] not in ("TopMetal2", "TopVia2")]
    shapes += [("TopMetal1", (0, 0, 100, 200)), ("TopMetal2", (0, wide_at, 100, wide_at + 80)),
               ("TopMetal2", (0, narrow_at, 100, narrow_at + 10))]
    shapes += array("TopVia2", 50, wide_at + 40, 17) + array("TopVia2", 50, narrow_at + 5, 17)
    labels = [("TopMetal2", "VIN", 50.0, wide_at + 40.0), ("TopMetal2", "VIN", 50.0, narrow_at + 5.0)]
    report = run(draw(tmp_path / "pads.gds", shapes, labels))
    assert line(report, "TopMetal2") == ("VIN   TopMetal2  port polygon at (50.000, %.3f) um, narrowest 10.000 um "
                                         "carries 160.000 mA, needs 165.000 mA  FAIL" % (narrow_at + 5))


@pytest.mark.parametrize("arm", [82.5, 82.495])
def test_bent_strap_needs_its_narrowest_width(tmp_path, arm):
    shapes = tower("Metal4", arm) + [("Metal4", (400 - arm, CENTRE, 400, CENTRE + 200))]
    report = run(draw(tmp_path / "bent.gds", shapes))
    assert "narrowest %.3f um" % arm in line(report, "Metal4")
    assert report.passed is (arm == 82.5)


def test_strap_fed_at_both_ends_carries_half_each_side(tmp_path):
    shapes = [("Metal5", (0, 0, 400, 100)), ("Metal4", (0, 25, 400, 75))]
    shapes += array("Via4", 50, CENTRE, 208) + array("Via4", 350, CENTRE, 208)
    for cut, metal in (("Via3", "Metal3"), ("Via2", "Metal2"), ("Via1", "Metal1")):
        shapes += array(cut, 200, CENTRE, 416) + [(metal, (150, 0, 250, 100))]
    report = run(draw(tmp_path / "both.gds", shapes, [("Metal5", "VIN", 50.0, CENTRE)], purpose="pin"))
    # 208 of 416 vias at 165 mA bring 82.5 mA in at each end, and the 50 um strap carries 100 mA.
    assert line(report, "Metal4") == ("VIN   Metal4     worst polygon at (200.000, 50.000) um, short side 50.000 um "
                                      "carries 100.000 mA, needs 82.500 mA  pass")
    assert power_path.lateral_peak([(0, Fraction(165, 2)), (100, Fraction(165, 2)), (50, Fraction(-165))]) == 82.5
    # 1 mA out at 0 and 2 mA in at 10 leave 1 mA over. Swept from 10, 2 mA flow between the two.
    assert power_path.lateral_peak([(0, Fraction(-1)), (10, Fraction(2))]) == 2


def test_labels_on_two_separate_nets_fail(tmp_path):
    labels = [("TopMetal2", "VIN", 50.0, CENTRE), ("TopMetal2", "VIN", 250.0, CENTRE)]
    report = run(draw(tmp_path / "split.gds", tower() + tower(x=200.0), labels))
    assert not report.passed and "labels sit on 2 separate nets" in line(report, "TopMetal2")


# METAL1 AND CONTACTS
def strip(vias, width=0.16, length=20.0, pads=False, contacts=None):
    """A Metal1 strip over a device's active under a 2 um Metal2 port, with Via1 at the heights vias.

    The contacts sit every 0.34 um along the strip unless given as heights, and pads draws the
    0.29 by 0.21 um Metal1 landings of the switches' Via1.
    """
    middle = width / 2
    shapes = [("Metal1", (0, 0, width, length)), ("Metal2", (middle - 1, 0, middle + 1, length))]
    shapes += device(-0.5, -0.3, width + 0.5, length + 0.3)
    for y in contacts if contacts is not None else [0.17 + 0.34 * k for k in range(int(length / 0.34))]:
        shapes.append(("Cont", (middle - 0.08, y - 0.08, middle + 0.08, y + 0.08)))
    for y in vias:
        shapes.append(("Via1", (middle - 0.095, y - 0.095, middle + 0.095, y + 0.095)))
        if pads:
            shapes.append(("Metal1", (middle - 0.145, y - 0.105, middle + 0.145, y + 0.105)))
    return shapes


def strip_report(tmp_path, shapes, amperes="0.00311"):
    path = draw(tmp_path / "strip.gds", shapes, [("Metal2", "LX", 0.08, 10.0)])
    return power_path.check(path, "bridge", {"LX": amperes})


def test_strip_with_via1_in_its_middle_third_fails(tmp_path):
    # The 3.11 mA of a drain strip of ls_switch, with Via1 every 0.48 um from 6.9 to 13.14 um.
    report = strip_report(tmp_path, strip([6.9 + 0.48 * k for k in range(14)]))
    assert not report.passed
    assert line(report, "Metal1") == ("LX    Metal1     worst polygon at (0.080, 10.000) um, short side 0.160 um "
                                      "carries 0.360 mA, needs 1.072 mA  FAIL")
    assert line(report, "Via1").endswith("pass") and line(report, "Cont").endswith("pass")


@pytest.mark.parametrize("pads", [False, True])
def test_strip_with_via1_along_its_length_passes(tmp_path, pads):
    report = strip_report(tmp_path, strip([0.3 + 0.48 * k for k in range(41)], pads=pads))
    assert report.passed, "\n".join(report.lines)
    assert "short side 0.160 um carries 0.360 mA" in line(report, "Metal1")


@pytest.mark.parametrize("width", [0.16, 0.155])
def test_strip_below_the_least_width_fails(tmp_path, width):
    report = strip_report(tmp_path, strip([0.3 + 0.48 * k for k in range(41)], width=width))
    assert report.passed is (width == 0.16)
    assert ("short side %.3f um carries %.3f mA" % (width, 0.36 if width == 0.16 else 0)) in line(report, "Metal1")


@pytest.mark.parametrize("width", [0.5, 0.495])
def test_wide_strip_carries_one_milliampere_per_micrometre(tmp_path, width):
    # Two vias at the top and two contacts at the bottom pass the whole 0.5 mA along the strip.
    shapes = strip([19.5, 19.0], width=width, contacts=[0.5, 1.0])
    report = strip_report(tmp_path, shapes, "0.0005")
    assert report.passed is (width == 0.5)
    assert line(report, "Metal1").endswith("short side %.3f um carries %.3f mA, needs 0.500 mA  %s"
                                           % (width, width, "pass" if width == 0.5 else "FAIL"))


@pytest.mark.parametrize("gate", [True, False])
def test_contacts_count_on_a_device_and_not_on_a_tap(tmp_path, gate):
    shapes = [shape for shape in tower() if gate or shape[0] != "GatPoly"]
    report = run(draw(tmp_path / "tap.gds", shapes))
    assert report.passed is gate
    if not gate:
        assert "no via of the net, missing layer" in line(report, "Cont")
        assert "no polygon of the net" in line(report, "Metal1")


def test_comb_of_strips_keeps_the_conservative_rule(tmp_path):
    # Two strips joined at the top by a bar are no strip with landing pads, so the bar's 0.16 um
    # must carry all that comes in.
    shapes = strip([0.3 + 0.48 * k for k in range(41)]) + [("Metal1", (0, 19.84, 2.0, 20.0)), ("Metal1", (1.84, 0, 2.0, 20.0))]
    report = strip_report(tmp_path, shapes)
    assert "narrowest 0.160 um carries 0.360 mA, needs 3.110 mA  FAIL" in line(report, "Metal1")


# UNREADABLE INPUTS
def cli(*args):
    return power_path.main([str(arg) for arg in args])


@pytest.mark.parametrize("case", ["text", "truncated", "absent", "cell", "label", "off_metal", "current", "zero",
                                  "twice"])
def test_unreadable_input_exits_2(tmp_path, capsys, case):
    path = draw(tmp_path / "bridge.gds", tower())
    nets = ["--net", "VIN=0.165"]
    if case == "text":
        path.write_text("not a GDS\n")
    elif case == "truncated":
        path.write_bytes(path.read_bytes()[:2000])
    elif case == "absent":
        path = tmp_path / "none.gds"
    elif case == "label":
        nets = ["--net", "LX=0.165"]
    elif case == "off_metal":
        draw(path, tower(), [("TopMetal2", "VIN", 500.0, CENTRE)])
    elif case == "current":
        nets = ["--net", "VIN=lots"]
    elif case == "zero":
        nets = ["--net", "VIN=0"]
    elif case == "twice":
        nets += nets
    cell = "nocell" if case == "cell" else "bridge"
    assert cli(path, "--cell", cell, *nets) == 2
    assert capsys.readouterr().out.splitlines()[-1] == "POWER PATH FAIL"


@pytest.mark.parametrize("text", ["layers: [1, 2]\n", "layers:\n  Metal1:\n    drawing: [8, 0]\n", ": : :\n"])
def test_unreadable_layer_table_exits_2(tmp_path, text):
    grid = tmp_path / "grids.yaml"
    grid.write_text(text)
    path = draw(tmp_path / "bridge.gds", tower())
    assert cli(path, "--cell", "bridge", "--net", "VIN=0.165", "--grid-file", grid) == 2
    with pytest.raises(power_path.PowerPathError, match="layer table"):
        power_path.check(path, "bridge", {"VIN": "0.165"}, grid)


# WINDOWS
def two_branches(tmp_path, via3):
    """LX with two stacks under one TopMetal2 strap, like the drains of two switches that take turns."""
    counts = {**NEED, "Via3": via3}
    shapes = tower(counts=counts) + tower(counts=counts, x=200.0) + [("TopMetal2", (0, 0, 300, 100))]
    return draw(tmp_path / "branches.gds", shapes, (("TopMetal2", "LX", 50.0, CENTRE),))


@pytest.mark.parametrize("via3, passed", [(413, True), (412, False)])
def test_window_checks_each_branch_with_the_whole_current(tmp_path, via3, passed):
    path = two_branches(tmp_path, via3)
    assert power_path.check(path, "bridge", {"LX": "0.165"}).passed
    windows = {"LX": ["-1,-1,110,110", "190,-1,310,110"]}
    report = power_path.check(path, "bridge", {"LX": "0.165"}, windows=windows)
    assert report.passed is passed
    vias = [text for text in report.lines if text.split()[4:5] == ["Via3"]]
    assert len(vias) == 2 and all(" %d vias" % via3 in text for text in vias)


@pytest.mark.parametrize("text", ["1,2,3", "5,0,1,1", "a,b,c,d"])
def test_garbled_window_exits_two(tmp_path, text):
    path = two_branches(tmp_path, 413)
    command = [sys.executable, "-m", "plugrid.checks.power_path", str(path), "--cell", "bridge",
               "--net", "LX=0.165", "--window", "LX=" + text]
    result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT, timeout=300)
    assert result.returncode == 2 and result.stdout.splitlines()[-1] == "POWER PATH FAIL"


def test_window_of_an_unchecked_net_is_refused(tmp_path):
    with pytest.raises(power_path.PowerPathError, match="not a checked net"):
        power_path.check(two_branches(tmp_path, 413), "bridge", {"LX": "0.165"}, windows={"VIN": ["0,0,1,1"]})
