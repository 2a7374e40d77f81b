import pytest

from conftest import CASES
from plugrid.sim import cost


def test_counts_devices_and_passives():
    assert cost.count_devices(CASES / "switch_pair_extracted.spice") == (3, 3)


@pytest.mark.parametrize("case, words", [("switch_garbled.spice", "unknown line"),
                                         ("switch_continued.spice", "continuation"),
                                         ("switch_empty.spice", "no sg13_lv MOS"),
                                         ("no_such_netlist.spice", "missing")])
def test_unreadable_netlists_fail(case, words):
    with pytest.raises(cost.CostError, match=words):
        cost.count_devices(CASES / case)


def test_measures_are_read_and_a_missing_one_fails():
    text = "vout_avg            =  9.00125e-01\nil_avg = 6.1e-02\nlx_max = 1.19\nlx_min = -0.05\n"
    assert cost.parse_measures(text)["vout_avg"] == pytest.approx(0.900125)
    with pytest.raises(cost.CostError, match="lx_min"):
        cost.parse_measures(text.replace("lx_min", "lx_low"))


def test_deck_drives_both_switches_with_dead_time():
    deck = cost.deck(["a.spice", "b.spice"], 200)
    assert "xhs lx gp vin vin hs_switch" in deck and "xls lx gn 0 0 ls_switch" in deck
    # High side turns off from 7.6 ns, low side turns on from 7.75 ns and off from 9.85 ns,
    # high side on again from 10 ns: 150 ps at both edges.
    assert "pulse(1.2 0 0 50p 50p 7.55n 10n)" in deck
    assert "pulse(0 1.2 7.75n 50p 50p 2.05n 10n)" in deck
    assert ".tran 10p 200n uic" in deck
