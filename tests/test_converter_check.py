import re

import pytest

from conftest import CASES
from plugrid.sim import converter_check as check
from plugrid.sizing import loop

STEADY = (CASES / "converter_steady.txt").read_text()
FINE_STEADY = (CASES / "converter_steady_fine.txt").read_text()
STEP = (CASES / "converter_load_step.txt").read_text()
FINE_STEP = (CASES / "converter_load_step_fine.txt").read_text()
COMPNET = (CASES / "converter_compnet.spice").read_text()
PROBE = (CASES / "converter_network_probe.txt").read_text()
AMPLIFIER = (CASES / "converter_erramp_ac.txt").read_text()
UNREADABLE = {kind: (CASES / ("converter_steady_%s.txt" % kind)).read_text()
              for kind in ("missing", "repeated", "garbled")}
RUNS = {"steady": (STEADY, FINE_STEADY), "load_step": (STEP, FINE_STEP)}
# The loop model and the loss table as the run of the recorded logs reported them.
MODEL = check.Model(droop_mv=16.64, recovery_ns=105.2, efficiency_pct=85.22)


def with_figure(text, name, value):
    """The log with the one line of name printing value instead, its window kept."""
    pattern = re.compile(r"^(%s\s*=\s*)\S+(.*)$" % name, re.MULTILINE)
    assert len(pattern.findall(text)) == 1
    return pattern.sub(lambda match: "%s%r%s" % (match.group(1), value, match.group(2)), text)


# FINE STEP
FINE = [("steady", "vout_min_v", 0.899477, check.OUTPUT_LIMIT_V),
        ("steady", "vout_max_v", 0.901074, check.OUTPUT_LIMIT_V),
        ("steady", "il_average", 0.06, check.INDUCTOR_LIMIT_A),
        ("steady", "il_peak", 0.10709, check.INDUCTOR_LIMIT_A),
        ("load_step", "settled_v", 0.900037, check.OUTPUT_LIMIT_V),
        ("load_step", "droop_mv", 18.86, check.DROOP_LIMIT_MV),
        ("load_step", "il_average", 0.07997, check.INDUCTOR_LIMIT_A),
        ("load_step", "il_peak", 0.13581, check.INDUCTOR_LIMIT_A)]


@pytest.mark.parametrize("bench, name, value, limit", FINE)
@pytest.mark.parametrize("sign", [1, -1], ids=["coarse above", "coarse below"])
def test_fine_step_just_inside_passes(bench, name, value, limit, sign):
    coarse = with_figure(RUNS[bench][0], name, value + sign * 0.99 * limit)
    fine = with_figure(RUNS[bench][1], name, value)
    _, _, difference = check.compare_fine(coarse, fine, bench, name, limit)
    assert difference == pytest.approx(sign * 0.99 * limit)


@pytest.mark.parametrize("bench, name, value, limit", FINE)
@pytest.mark.parametrize("sign", [1, -1], ids=["coarse above", "coarse below"])
def test_fine_step_just_past_fails(bench, name, value, limit, sign):
    coarse = with_figure(RUNS[bench][0], name, value)
    fine = with_figure(RUNS[bench][1], name, value - sign * 1.01 * limit)
    with pytest.raises(check.CheckError, match="%s %s .* at 100 ps against .* at 10 ps, [-+].* past" % (bench, name)):
        check.compare_fine(coarse, fine, bench, name, limit)


POWER = [("steady", 62.6566), ("load_step", 82.6202)]


@pytest.mark.parametrize("bench, value", POWER)
@pytest.mark.parametrize("factor", [1.0049, 1 / 1.0049], ids=["coarse above", "coarse below"])
def test_input_power_just_inside_passes(bench, value, factor):
    coarse = with_figure(RUNS[bench][0], "input_power_mw", value * factor)
    fine = with_figure(RUNS[bench][1], "input_power_mw", value)
    _, _, difference = check.compare_input_power(coarse, fine, bench)
    assert difference == pytest.approx(0.0049)


@pytest.mark.parametrize("bench, value", POWER)
@pytest.mark.parametrize("factor", [1.0051, 1 / 1.0051], ids=["coarse above", "coarse below"])
def test_input_power_just_past_fails(bench, value, factor):
    coarse = with_figure(RUNS[bench][0], "input_power_mw", value * factor)
    fine = with_figure(RUNS[bench][1], "input_power_mw", value)
    with pytest.raises(check.CheckError, match=r"%s input_power_mw \d+\.\d+ mW at 100 ps against %.4f mW at 10 ps, "
                                               r"0\.510 %% apart, past 0\.5 %%" % (bench, value)):
        check.compare_input_power(coarse, fine, bench)


@pytest.mark.parametrize("run", ["coarse", "fine"])
def test_zero_input_power_fails(run):
    coarse, fine = STEADY, FINE_STEADY
    if run == "coarse":
        coarse = with_figure(coarse, "input_power_mw", 0.0)
    else:
        fine = with_figure(fine, "input_power_mw", 0.0)
    with pytest.raises(check.CheckError, match="has no relative difference"):
        check.compare_input_power(coarse, fine, "steady")


# LOOP AND LOSSES
@pytest.mark.parametrize("name, model", [("droop_mv", 16.7), ("recovery_ns", 105.0)])
@pytest.mark.parametrize("factor", [1.29, 1 / 1.29], ids=["bench above", "bench below"])
def test_loop_just_inside_passes(name, model, factor):
    bench, second, difference = check.compare_loop(with_figure(STEP, name, model * factor), name, model, "u")
    assert second == model and difference == pytest.approx(0.29)


@pytest.mark.parametrize("name, model", [("droop_mv", 16.7), ("recovery_ns", 105.0)])
@pytest.mark.parametrize("factor", [1.31, 1 / 1.31], ids=["bench above", "bench below"])
def test_loop_just_past_fails(name, model, factor):
    with pytest.raises(check.CheckError, match=r"%s .* from the loop model, 31.0 %% apart, past 30 %%" % name):
        check.compare_loop(with_figure(STEP, name, model * factor), name, model, "u")


@pytest.mark.parametrize("difference", [4.99, -4.99])
def test_efficiency_just_inside_passes(difference):
    bench, sizing, found = check.compare_efficiency(with_figure(STEADY, "efficiency_pct", 85.2 + difference), 85.2)
    assert found == pytest.approx(difference)


@pytest.mark.parametrize("difference", [5.01, -5.01])
def test_efficiency_just_past_fails(difference):
    text = with_figure(STEADY, "efficiency_pct", 85.2 + difference)
    with pytest.raises(check.CheckError, match=r"against 85.20 % from the loss table, [-+]5.01 points"):
        check.compare_efficiency(text, 85.2)


def test_model_step_of_the_sized_network_matches_the_loop_module():
    plant = loop.Plant(inductance=20e-9, capacitance=100e-9, esr=0.01, series_resistance=0.52, vin=1.2, ramp=0.6,
                       delay=1e-9)
    network = check.drawn_network(PROBE)
    amplifier = check.measured_amplifier(AMPLIFIER)
    droop, recovery = check.model_step(plant, network, amplifier, 0.9)
    expected = loop.step(plant, network, amplifier, current_step=0.06, band=0.009)
    assert droop == pytest.approx(1e3 * expected[0]) and recovery == pytest.approx(1e9 * expected[1])
    assert 10 < droop < 30 and 50 < recovery < 300


# UNREADABLE FIGURES
def unreadable(text, name, kind):
    """The log with the line of name left out, printed twice, or with its value garbled."""
    line = re.search(r"^%s\s*=.*$" % name, text, re.MULTILINE).group(0)
    garbled = re.sub(r"(=\s*[-+]?\d+)\.", r"\1.1.", line, count=1)
    assert garbled != line
    return {"missing": text.replace(line + "\n", ""), "repeated": text.replace(line, line + "\n" + line),
            "garbled": text.replace(line, garbled)}[kind]


@pytest.mark.parametrize("kind", ["missing", "repeated", "garbled"])
@pytest.mark.parametrize("run", ["coarse", "fine"])
def test_unreadable_output_fails(kind, run):
    texts = (UNREADABLE[kind], FINE_STEADY) if run == "coarse" else (STEADY, UNREADABLE[kind])
    with pytest.raises(check.CheckError, match="the %s steady run printed [02] values of vout_min_v"
                       % ("100 ps" if run == "coarse" else "10 ps")):
        check.compare_fine(*texts, "steady", "vout_min_v", 1e-3)


def compare_with_copy(bench, name, coarse, fine):
    if name == "input_power_mw":
        return check.compare_input_power(coarse, fine, bench)
    return check.compare_fine(coarse, fine, bench, name, 1.0)


FINE_NAMES = [("steady", name) for name in ("vout_max_v", "il_average", "il_peak", "input_power_mw")]
FINE_NAMES += [("load_step", name) for name in ("settled_v", "droop_mv", "il_average", "il_peak", "input_power_mw")]


@pytest.mark.parametrize("kind", ["missing", "repeated", "garbled"])
@pytest.mark.parametrize("run", ["coarse", "fine"])
@pytest.mark.parametrize("bench, name", FINE_NAMES)
def test_unreadable_fine_step_figure_fails(bench, name, run, kind):
    coarse, fine = RUNS[bench]
    if run == "coarse":
        coarse = unreadable(coarse, name, kind)
    else:
        fine = unreadable(fine, name, kind)
    with pytest.raises(check.CheckError, match="the %s %s run printed [02] values of %s"
                       % ("100 ps" if run == "coarse" else "10 ps", bench, name)):
        compare_with_copy(bench, name, coarse, fine)


COMPARISONS = {
    "efficiency_pct": lambda text: check.compare_efficiency(text, 85.2),
    "droop_mv": lambda text: check.compare_loop(text, "droop_mv", 17.0, "mV"),
    "recovery_ns": lambda text: check.compare_loop(text, "recovery_ns", 110.0, "ns"),
}
LOGS = {"efficiency_pct": STEADY, "droop_mv": STEP, "recovery_ns": STEP}


@pytest.mark.parametrize("kind", ["missing", "repeated", "garbled"])
@pytest.mark.parametrize("name", sorted(COMPARISONS))
def test_unreadable_figure_fails(kind, name):
    with pytest.raises(check.CheckError, match="printed [02] values of %s" % name):
        COMPARISONS[name](unreadable(LOGS[name], name, kind))


# DRAWN NETWORK
def test_drawn_network_sums_each_part():
    network = check.drawn_network(PROBE)
    assert network.r1 == pytest.approx(2 * 1.000177e4) and network.rpu == pytest.approx(4 * 1.000177e4)
    assert network.r2 == pytest.approx(9.108018e3) and network.c1 == pytest.approx(6.998684e-12)


def test_probe_deck_holds_each_drawn_device():
    deck = check.drawn_network_deck(COMPNET)
    assert "XC1 p_xc1 0 cap_cmim l=34.1e-6 m=4 w=34.1e-6" in deck
    assert "XR1A p_xr1a 0 0 rppd b=0 l=19.42e-6 m=1 w=0.5e-6" in deck
    for _, _, path in check.PATHS:
        for name, model, _ in path:
            unit = "ohm" if model == "rppd" else "farad"
            assert "print %s_%s" % (unit, name.lower()) in deck


@pytest.mark.parametrize("edit, match", [(("XC3 r3c INN", "XC3 r3c VC"), "path from fb ends on vc"),
                                         (("XR2 INN r2c", "XR9 INN r2c"), "no XR2"),
                                         (("XC2 INN VC cap_cmim", "XC2 INN VC rppd"), "XC2 is not a cap_cmim")])
def test_probe_deck_refuses_another_network(edit, match):
    with pytest.raises(check.CheckError, match=match):
        check.drawn_network_deck(COMPNET.replace(*edit))


@pytest.mark.parametrize("kind", ["missing", "repeated", "garbled"])
def test_unreadable_probe_or_amplifier_fails(kind):
    line = "ohm_xr3 = 1.030940e+03"
    text = {"missing": PROBE.replace(line + "\n", ""), "repeated": PROBE.replace(line, line + "\n" + line),
            "garbled": PROBE.replace(line, "ohm_xr3 = 1.03.0940e+03")}[kind]
    with pytest.raises(check.CheckError, match="values of ohm_xr3"):
        check.drawn_network(text)
    line = "gbw_mhz = 115.112"
    text = {"missing": AMPLIFIER.replace(line + "\n", ""), "repeated": AMPLIFIER.replace(line, line + "\n" + line),
            "garbled": AMPLIFIER.replace(line, "gbw_mhz = 115.1.12")}[kind]
    with pytest.raises(check.CheckError, match="values of gbw_mhz"):
        check.measured_amplifier(text)


# ALL COMPARISONS
TEXTS = {"steady": STEADY, "fine_steady": FINE_STEADY, "load_step": STEP, "fine_load_step": FINE_STEP}
# A loop model and loss table that agree with the recorded runs, so that one edited figure is the only miss.
AGREEING = check.Model(droop_mv=18.86, recovery_ns=185.7, efficiency_pct=86.19)


def test_cases_pass_every_fine_step_comparison():
    lines, _ = check.comparison_lines(TEXTS, MODEL)
    fine = [line for line in lines if line.startswith("fine")]
    assert len(fine) == 10 and all(line.startswith("fine   pass") for line in fine), "\n".join(lines)
    for bench in ("steady", "load_step"):
        for name in ("il_average", "il_peak", "input_power_mw"):
            assert sum(line.startswith("fine   pass  %s %s " % (bench, name)) for line in lines) == 1
    assert len(lines) == 13 and not any(line.startswith("note") for line in lines)


@pytest.mark.xfail(strict=True, reason="the recorded load_step run recovers in 185.7 ns, 76.5 % from the loop "
                                       "model's 105.2 ns, past the 30 % limit")
def test_cases_pass_every_comparison():
    lines, passed = check.comparison_lines(TEXTS, MODEL)
    assert passed, "\n".join(lines)


@pytest.mark.parametrize("run, name, value, expected", [
    ("steady", "efficiency_pct", 79.0, "efficiency_pct 79.00 % against 86.19 % from the loss table, -7.19 points"),
    ("load_step", "il_peak", 0.1362, "load_step il_peak 0.1362 at 100 ps against 0.1357307 at 10 ps, +0.0004693 past"),
    ("fine_steady", "input_power_mw", 62.0, "steady input_power_mw 62.6566 mW at 100 ps against 62.0000 mW at 10 ps")])
def test_one_miss_fails_the_check_with_both_numbers(run, name, value, expected):
    lines, passed = check.comparison_lines(TEXTS, AGREEING)
    assert passed, "\n".join(lines)
    lines, passed = check.comparison_lines(dict(TEXTS, **{run: with_figure(TEXTS[run], name, value)}), AGREEING)
    assert not passed
    failed, = [line for line in lines if "FAIL" in line]
    assert expected in failed


def test_a_failed_model_fails_its_comparisons():
    lines, passed = check.comparison_lines(TEXTS, check.CheckError("the compnet probe fails: no ngspice"))
    assert not passed
    assert sum("FAIL  the compnet probe fails" in line for line in lines) == 3


def test_unreadable_file_exits_two(tmp_path):
    missing = str(tmp_path / "absent.log")
    arguments = ["--steady", missing, "--fine-steady", missing, "--load-step", missing, "--fine-load-step", missing,
                 "--erramp-ac", missing, "--compnet", missing, "--probe", str(tmp_path / "probe"),
                 "--report", str(tmp_path / "report.txt")]
    assert check.main(arguments) == 2
    assert not (tmp_path / "report.txt").exists()


def test_a_failed_loop_model_leaves_the_efficiency_compared():
    failure = check.CheckError("the compnet probe fails: no ngspice")
    lines, passed = check.comparison_lines(TEXTS, check.Model(droop_mv=failure, recovery_ns=failure,
                                                              efficiency_pct=85.2))
    assert not passed
    assert sum("FAIL  the compnet probe fails" in line for line in lines) == 2
    assert any(line.startswith("losses pass") for line in lines)


def test_drift_notes_name_an_unreadable_run():
    notes = check.drift_notes(dict(TEXTS, fine_load_step=FINE_STEP.replace("drift_mv", "other_mv")))
    assert notes[0] == "steady at 100 ps: drift_mv 0.0032"
    assert "printed 0 values of drift_mv" in notes[3]
