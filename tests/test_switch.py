from collections import Counter

import klayout.db as kdb
import pytest

from conftest import ROOT, run_plugrid
from layout_probe import Probe
from plugrid.prims.base import PrimitiveError
from plugrid.prims.switch import Switch
from plugrid.sizing import bridge


def built(tmp_path, dev, wtotal, fingers, straps="M3,M4"):
    path = tmp_path / "switch.gds"
    switch = Switch(dev, wtotal, fingers, straps)
    switch.write(path)
    return switch, Probe(path)


def check_fingers(probe, fingers, wtotal_um):
    gates = probe.gate_boxes()
    assert len(gates) == fingers
    assert sum(box.height() for box in gates) == pytest.approx(wtotal_um * 1000)
    assert {box.width() for box in gates} == {130}


def check_straps(probe, straps):
    for box in probe.gate_boxes():
        y = box.center().y
        sides = [probe.net(probe.sd, kdb.Point(x, y)) for x in (box.left - 100, box.right + 100)]
        assert sorted(net.expanded_name() for net in sides) == ["D", "S"]
        for net in sides:
            for layer in straps:
                assert probe.reaches(net, layer), (net.expanded_name(), layer)
        assert probe.net_name(probe.poly, box.center()) == "G"


@pytest.mark.parametrize("dev", ["sg13_lv_nmos", "sg13_lv_pmos"])
def test_small_switch_fingers_width_and_straps(tmp_path, dev):
    switch, probe = built(tmp_path, dev, 80, 8)
    check_fingers(probe, 8, 80)
    check_straps(probe, ["Metal3", "Metal4"])


def test_each_port_labelled_once(tmp_path):
    switch, probe = built(tmp_path, "sg13_lv_nmos", 160, 8)
    labels = Counter(text for text, layer in probe.labels())
    assert labels == Counter({"D": 1, "G": 1, "S": 1, "B": 1})
    assert dict(probe.labels())["S"] == "Metal4"


def test_strap_layers_follow_the_request(tmp_path):
    switch, probe = built(tmp_path, "sg13_lv_nmos", 80, 8, straps="M3")
    check_straps(probe, ["Metal3"])
    assert dict(probe.labels())["D"] == "Metal3"
    assert probe.metal_regions["Metal4"].is_empty()


def test_example_switch_of_the_issue(tmp_path):
    gds = tmp_path / "sw.gds"
    result = run_plugrid("prim", "switch", "--dev", "sg13_lv_nmos", "--wtotal", "4000", "--fingers", "200",
                         "--straps", "M3,M4", "-o", str(gds))
    assert result.returncode == 0, result.stderr
    assert gds.exists() and gds.with_suffix(".spice").exists()
    probe = Probe(gds)
    check_fingers(probe, 200, 4000)
    netlist = gds.with_suffix(".spice").read_text()
    assert "sg13_lv_nmos w=4000u l=0.13u ng=200 m=1" in netlist


# The sizing's drawn widths in 20 um fingers; the xschem schematics must say the same.
@pytest.mark.parametrize("cell, fingers, wtotal", [("hs_switch", 342, 6840), ("ls_switch", 104, 2080)])
def test_cells_of_buck_phase(cell, fingers, wtotal):
    assert wtotal == bridge.DRAWN_WIDTHS[0 if cell == "hs_switch" else 1]
    gds = ROOT / "build" / "gds" / ("%s.gds" % cell)
    netlist = ROOT / "build" / "netlists" / ("%s.spice" % cell)
    assert gds.exists() and netlist.exists(), "run make build first"
    probe = Probe(gds)
    check_fingers(probe, fingers, wtotal)
    check_straps(probe, ["Metal3", "Metal4"])
    assert "w=%du l=0.13u ng=%d m=1" % (wtotal, fingers) in netlist.read_text()


BAD_REQUESTS = [
    (["--wtotal", "4000", "--fingers", "300"], "do not divide"),
    (["--wtotal", "80.005", "--fingers", "8"], "do not divide"),
    (["--wtotal", "0", "--fingers", "200"], "positive"),
    (["--wtotal", "-4000", "--fingers", "200"], "positive"),
    (["--wtotal", "4000", "--fingers", "0"], "positive"),
    (["--wtotal", "4000", "--fingers", "-200"], "positive"),
    (["--wtotal", "4000", "--fingers", "200", "--straps", "M9"], "unknown strap layer"),
    (["--wtotal", "4000", "--fingers", "200", "--straps", "M4"], "must start at M3"),
    (["--wtotal", "4000", "--fingers", "200", "--dev", "nokit"], "nokit"),
    (["--wtotal", "4000", "--fingers", "four"], "numbers"),
    (["--wtotal", "4000", "--fingers", "200", "--rows", "0"], "rows"),
    (["--wtotal", "4000", "--fingers", "200", "--rows", "3"], "do not split"),
]


@pytest.mark.parametrize("extra, words", BAD_REQUESTS)
def test_bad_request_fails_with_one_line_and_no_file(tmp_path, extra, words):
    gds = tmp_path / "sw.gds"
    args = ["prim", "switch"] + (["--dev", "sg13_lv_nmos"] if "--dev" not in extra else []) + extra
    result = run_plugrid(*args, "-o", str(gds))
    assert result.returncode != 0
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1 and words in lines[0], result.stderr
    assert not gds.exists() and not gds.with_suffix(".spice").exists()


def test_finger_limits(tech):
    Switch("sg13_lv_nmos", 4, 2, tech=tech)
    with pytest.raises(PrimitiveError, match="too narrow"):
        Switch("sg13_lv_nmos", 2, 2, tech=tech).place()
    with pytest.raises(PrimitiveError, match="no template"):
        Switch("sg13_lv_nmos", 30, 2, tech=tech)
    with pytest.raises(PrimitiveError, match="even"):
        Switch("sg13_lv_nmos", 60, 3, tech=tech)


def test_row_pick_takes_the_squarest(tech):
    # The squarest candidate comes first for 4 fingers and later for 100 and 450.
    assert Switch("sg13_lv_nmos", 2000, 100, tech=tech).rows == 2
    assert Switch("sg13_lv_nmos", 9000, 450, tech=tech).rows == 3
    assert Switch("sg13_lv_nmos", 40, 4, tech=tech).rows == 1
