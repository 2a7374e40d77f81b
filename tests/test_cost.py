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
    text = ("vout_avg            =  9.00125e-01\nil_avg = 6.1e-02\nlx_max = 1.19\nlx_min = -0.05\n"
            "iin_avg = -5.0e-02\n")
    figures = cost.parse_measures(text)
    assert figures["vout_avg"] == pytest.approx(0.900125)
    # The rail source's current flows into its positive node, so the input power is positive.
    assert figures["pin"] == pytest.approx(0.06)
    with pytest.raises(cost.CostError, match="lx_min"):
        cost.parse_measures(text.replace("lx_min", "lx_low"))


LOG = ("Circuit: * switch pair\nDoing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
       "No. of Data Rows : 6500\nTransient timepoints = 6500\nAccepted timepoints = 6500\n")


def test_log_of_one_analysis_gives_its_time_points():
    assert cost.parse_log(LOG) == 6500


def test_log_of_two_analyses_is_refused():
    twice = LOG + LOG.split("\n", 1)[1]
    with pytest.raises(cost.CostError, match="2 analyses"):
        cost.parse_log(twice)


@pytest.mark.parametrize("text, words", [("", "0 analyses"),
                                         (LOG.replace("Transient timepoints = 6500", ""), "time points"),
                                         (LOG.replace("= 6500\nAccepted", "= lots\nAccepted"), "time points")])
def test_log_without_an_analysis_or_a_count_is_refused(text, words):
    with pytest.raises(cost.CostError, match=words):
        cost.parse_log(text)


def test_step_errors_keep_their_sign():
    fine = {"vout_avg": 0.9, "il_avg": 0.06, "lx_min": -0.5, "pin": 0.06}
    coarse = {"vout_avg": 0.90001, "il_avg": 0.05999, "lx_min": -0.498, "pin": 0.0601}
    errors = cost.step_errors(coarse, fine)
    assert errors["vout_mv"] == pytest.approx(0.01)
    assert errors["il_ma"] == pytest.approx(-0.01)
    assert errors["lx_min_mv"] == pytest.approx(2.0)
    assert errors["pin_mw"] == pytest.approx(0.1)
    assert cost.step_errors(fine, coarse)["vout_mv"] == pytest.approx(-0.01)


def test_deck_drives_both_switches_with_dead_time():
    deck = cost.deck(["a.spice", "b.spice"], 200)
    assert "xhs lx gp vin vin hs_switch" in deck and "xls lx gn 0 0 ls_switch" in deck
    # High side turns off from 7.6 ns, low side turns on from 7.75 ns and off from 9.85 ns,
    # high side on again from 10 ns: 150 ps at both edges.
    assert "pulse(1.2 0 0 50p 50p 7.55n 10n)" in deck
    assert "pulse(0 1.2 7.75n 50p 50p 2.05n 10n)" in deck


def test_deck_runs_one_transient_with_its_step():
    budget = cost.deck(["a.spice"], 200, "budget")
    assert ".tran 10p 200n 0 100p uic" in budget and ".options trtol=1" in budget
    # ngspice -b runs the netlist's analyses after a control block, so a deck has none.
    assert ".control" not in budget
    default = cost.deck(["a.spice"], 200, "default")
    assert ".tran 10p 200n uic" in default and "trtol" not in default
    fine = cost.deck(["a.spice"], 200, "fine")
    assert ".tran 10p 200n uic" in fine and ".options reltol=1e-4" in fine
    with pytest.raises(cost.CostError, match="unknown step"):
        cost.deck(["a.spice"], 200, "coarse")
