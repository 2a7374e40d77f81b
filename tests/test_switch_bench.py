import pytest

from conftest import CASES, ROOT
from plugrid.sim import extracted, switch_bench

BUILD = ROOT / "build"


def built(*parts):
    path = BUILD.joinpath(*parts)
    assert path.exists(), "%s is missing; make build writes it" % path
    return path


# DECKS AND PARSING
def test_nmos_on_resistance_deck_biases_the_gate_high():
    deck = switch_bench.deck("ls.spice", "ls_switch", "nmos", "ron")
    assert "vg g 0 1.2" in deck and "vs s 0 0.0" in deck and "vd d 0 0.05" in deck
    assert "xdut d g s s ls_switch" in deck and deck.rstrip().endswith(".end")
    assert "quit" in deck


def test_pmos_on_resistance_deck_biases_the_gate_low_under_its_source():
    deck = switch_bench.deck("hs.spice", "hs_switch", "pmos", "ron")
    assert "vg g 0 0.0" in deck and "vs s 0 1.2" in deck and "vd d 0 1.15" in deck


def test_drain_capacitance_deck_holds_the_switch_off():
    nmos = switch_bench.deck("ls.spice", "ls_switch", "nmos", "cd")
    pmos = switch_bench.deck("hs.spice", "hs_switch", "pmos", "cd")
    assert "vg g 0 0.0" in nmos and "vg g 0 1.2" in pmos
    assert "vd d 0 dc 0.6 ac 1" in nmos and "vd d 0 dc 0.6 ac 1" in pmos


def test_polarity_from_the_model():
    assert switch_bench.polarity(CASES / "merge_same.spice") == "pmos"
    with pytest.raises(switch_bench.BenchError, match="one polarity"):
        switch_bench.polarity(CASES / "merge_mixed.spice")


@pytest.mark.parametrize("text, words", [("", "0 values"), ("ron = 0.5\nron = 0.6\n", "2 values"),
                                         ("ron = -0.5\n", "not a positive"), ("ron = 0\n", "not a positive"),
                                         ("ron = nan\n", "0 values")])
def test_a_missing_double_or_wrong_figure_fails(text, words):
    with pytest.raises(switch_bench.BenchError, match=words):
        switch_bench.parse(text, "ron")


def test_figure_is_read():
    assert switch_bench.parse("Circuit: x\nron = 8.47e-01\n", "ron") == pytest.approx(0.847)


@pytest.mark.parametrize("value, reference, inside", [(1.0299, 1.0, True), (1.0301, 1.0, False),
                                                      (0.9701, 1.0, True), (0.9699, 1.0, False),
                                                      (1.0, 1.0301, True), (1.0, 1.0311, False)])
def test_on_resistance_limit_both_ways(value, reference, inside):
    assert switch_bench.within_limit(value, reference) is inside


# THE BUILT SWITCHES
def test_merged_ls_switch_keeps_the_drain_capacitance(tmp_path):
    project = switch_bench.run(built("merged", "ls_switch.spice"), "ls_switch", "cd", tmp_path / "merged")
    magic = switch_bench.run(built("extracted", "ls_switch.spice"), "ls_switch", "cd", tmp_path / "magic")
    assert project == pytest.approx(magic, rel=1e-3)


@pytest.mark.parametrize("cell", ["hs_switch", "ls_switch"])
def test_lumped_wiring_reproduces_magic_rc_on_resistance(cell, tmp_path):
    project = switch_bench.run(built("merged", cell + ".spice"), cell, "ron", tmp_path / "merged")
    magic = switch_bench.run(built("extracted_rc", cell + ".spice"), cell, "ron", tmp_path / "rc")
    assert switch_bench.within_limit(project, magic), (project, magic)


def test_merged_netlists_hold_one_instance_per_switch():
    for cell, fingers in (("hs_switch", 342), ("ls_switch", 104)):
        netlist = extracted.read(built("merged", cell + ".spice"))
        assert len(netlist.devices) == 1
        assert netlist.devices[0].value("m") == fingers
        assert len(extracted.read(built("extracted", cell + ".spice")).devices) == fingers
