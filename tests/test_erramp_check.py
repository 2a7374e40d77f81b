import math
import statistics
import subprocess
import sys

import pytest

from conftest import CASES, ROOT
from plugrid.sim import erramp_check
from plugrid.sizing import devices

AC_RUN = CASES / "erramp_ac.txt"
DC_RUN = CASES / "erramp_dc.txt"
HAND_DB, HAND_MHZ = 75.0, 150.0
PAIR = erramp_check.PAIR_SIGMA_MV


def ac_run(gain_db=HAND_DB, gbw_mhz=HAND_MHZ):
    return "gain_db             =  %r\ngbw_hz              =  %r\ngbw_mhz = %r\npole2_mhz = 199.3\n" % (
        gain_db, 1e6 * gbw_mhz, gbw_mhz)


def offset_runs(sigma, samples=erramp_check.SAMPLES):
    """Runs whose offsets have exactly this sample sigma about a mean of -0.1 mV."""
    signs = [(-1) ** number for number in range(samples)]
    scale = sigma / statistics.stdev(signs)
    return [DC_RUN.read_text().replace("offset_mv = -0.157718", "offset_mv = %r" % (sign * scale - 0.1))
            for sign in signs]


# HAND FIGURES
def test_hand_gbw_is_gm1_over_the_drawn_miller_capacitor():
    _, gbw = erramp_check.hand_figures(devices.load())
    gm1 = 20e-6 / (8.617333262e-5 * 300.15)
    assert gbw == pytest.approx(1e-6 * gm1 / (2 * math.pi * 0.80e-12), rel=1e-9)


# GAIN
@pytest.mark.parametrize("offset", [2.99, -2.99])
def test_gain_just_inside_passes(offset):
    assert erramp_check.compare_gain(ac_run(gain_db=HAND_DB + offset), HAND_DB)[2] == pytest.approx(offset)


@pytest.mark.parametrize("offset", [3.01, -3.01])
def test_gain_just_past_fails(offset):
    with pytest.raises(erramp_check.CheckError, match="past 3.00 dB"):
        erramp_check.compare_gain(ac_run(gain_db=HAND_DB + offset), HAND_DB)


# GBW
@pytest.mark.parametrize("factor", [1.199, 1 / 1.199])
def test_gbw_just_inside_passes(factor):
    assert erramp_check.compare_gbw(ac_run(gbw_mhz=HAND_MHZ * factor), HAND_MHZ)[2] == pytest.approx(0.199)


@pytest.mark.parametrize("factor", [1.201, 1 / 1.201])
def test_gbw_just_past_fails(factor):
    with pytest.raises(erramp_check.CheckError, match="past 20.0 %"):
        erramp_check.compare_gbw(ac_run(gbw_mhz=HAND_MHZ * factor), HAND_MHZ)


# OFFSET SPREAD
def test_sigma_and_largest_of_the_samples():
    sigma, largest = erramp_check.offset_spread(offset_runs(1.0))
    assert sigma == pytest.approx(1.0) and largest == pytest.approx(math.sqrt(39 / 40) + 0.1)


@pytest.mark.parametrize("factor", [1.299, 1 / 1.299])
def test_sigma_just_inside_passes(factor):
    assert erramp_check.compare_sigma(offset_runs(PAIR * factor))[2] == pytest.approx(0.299)


@pytest.mark.parametrize("factor", [1.301, 1 / 1.301])
def test_sigma_just_past_fails(factor):
    with pytest.raises(erramp_check.CheckError, match="past 30.0 %"):
        erramp_check.compare_sigma(offset_runs(PAIR * factor))


def test_one_sample_short_fails():
    with pytest.raises(erramp_check.CheckError, match="39 offset runs where 40"):
        erramp_check.compare_sigma(offset_runs(PAIR)[1:])


# UNREADABLE FIGURES
@pytest.mark.parametrize("run", ["gbw_mhz = 150.0\n",
                                 ac_run() + "gain_db = 71.0\n",
                                 ac_run().replace("gain_db             =  75.0", "gain_db = 7.5.0")],
                         ids=["missing", "repeated", "garbled"])
def test_unreadable_gain_fails(run):
    with pytest.raises(erramp_check.CheckError, match="values of gain_db"):
        erramp_check.compare_gain(run, HAND_DB)


@pytest.mark.parametrize("run", ["gain_db = 75.0\n",
                                 ac_run() + "gbw_mhz = 115.1\n",
                                 ac_run().replace("gbw_mhz = 150.0", "gbw_mhz = 1e.5")],
                         ids=["missing", "repeated", "garbled"])
def test_unreadable_gbw_fails(run):
    with pytest.raises(erramp_check.CheckError, match="values of gbw_mhz"):
        erramp_check.compare_gbw(run, HAND_MHZ)


@pytest.mark.parametrize("change", [lambda text: text.replace("offset_mv", "offset_uv"),
                                    lambda text: text + "offset_mv = 0.2\n",
                                    lambda text: text.replace("offset_mv = ", "offset_mv = --")],
                         ids=["missing", "repeated", "garbled"])
def test_unreadable_offset_fails(change):
    runs = offset_runs(PAIR)
    runs[7] = change(runs[7])
    with pytest.raises(erramp_check.CheckError, match="offset run 8 printed .* values of offset_mv"):
        erramp_check.compare_sigma(runs)


# SYMMETRY
@pytest.mark.parametrize("first, second", [(100.0, 120.1), (100.0, 119.9)])
def test_relative_difference_is_the_same_in_either_order(first, second):
    assert erramp_check.relative_difference(first, second) == erramp_check.relative_difference(second, first)
    verdicts = []
    for measured, hand in ((first, second), (second, first)):
        try:
            erramp_check.compare_gbw(ac_run(gbw_mhz=measured), hand)
            verdicts.append(True)
        except erramp_check.CheckError:
            verdicts.append(False)
    assert verdicts[0] == verdicts[1]


def test_gain_difference_changes_sign_with_the_order():
    forward = erramp_check.compare_gain(ac_run(gain_db=72.0), 74.0)[2]
    backward = erramp_check.compare_gain(ac_run(gain_db=74.0), 72.0)[2]
    assert forward == pytest.approx(-backward) == pytest.approx(-2.0)


# RECORDED RUN AT TT
def test_recorded_gain_meets_the_hand_figure():
    hand_db, _ = erramp_check.hand_figures(devices.load())
    erramp_check.compare_gain(AC_RUN.read_text(), hand_db)


@pytest.mark.xfail(strict=True, reason="the tt run reads 120.2 MHz against 153.8 MHz by hand: the second stage's "
                   "gain into the compnet is small near the crossover, which gm1/Cc takes as large")
def test_recorded_gbw_meets_the_hand_figure():
    _, hand_mhz = erramp_check.hand_figures(devices.load())
    erramp_check.compare_gbw(AC_RUN.read_text(), hand_mhz)


# COMMAND
def command(*arguments):
    return subprocess.run([sys.executable, "-m", "plugrid.sim.erramp_check", *map(str, arguments)],
                          capture_output=True, text=True, cwd=ROOT, timeout=60)


def sample_files(folder, sigma=PAIR):
    paths = []
    for number, text in enumerate(offset_runs(sigma), 1):
        path = folder / ("sample_%d.txt" % number)
        path.write_text(text)
        paths.append(path)
    return paths


def test_command_passes_and_writes_the_report(tmp_path):
    hand_db, hand_mhz = erramp_check.hand_figures(devices.load())
    ac, report = tmp_path / "ac.txt", tmp_path / "erramp_check.txt"
    ac.write_text(ac_run(gain_db=hand_db + 1, gbw_mhz=hand_mhz * 0.9))
    result = command("--ac", ac, "--offset", *sample_files(tmp_path), "--report", report)
    assert result.returncode == 0 and result.stderr == ""
    assert [line.split()[:2] for line in report.read_text().splitlines()] == [["gain", "pass"], ["gbw", "pass"],
                                                                              ["sigma", "pass"]]
    assert result.stdout == report.read_text()


def test_recorded_run_exits_one_after_the_report(tmp_path):
    report = tmp_path / "erramp_check.txt"
    result = command("--ac", AC_RUN, "--offset", *sample_files(tmp_path), "--report", report)
    assert result.returncode == 1
    assert [line.split()[:2] for line in report.read_text().splitlines()] == [["gain", "pass"], ["gbw", "FAIL"],
                                                                              ["sigma", "pass"]]


@pytest.mark.parametrize("change", ["unknown", "abbreviated", "missing-file", "repeated-sample"])
def test_bad_command_line_exits_two_in_one_line(tmp_path, change):
    report = tmp_path / "erramp_check.txt"
    samples = sample_files(tmp_path)
    arguments = ["--ac", AC_RUN, "--offset", *samples, "--report", report]
    if change == "unknown":
        arguments += ["--tolerance", "0.1"]
    elif change == "abbreviated":
        arguments[0] = "--a"
    elif change == "missing-file":
        arguments[1] = CASES / "erramp_absent.txt"
    else:
        arguments[3] = samples[1]
    result = command(*arguments)
    assert result.returncode == 2 and len(result.stderr.splitlines()) == 1
    assert not report.exists()
