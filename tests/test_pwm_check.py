import subprocess
import sys

import pytest

from conftest import CASES, ROOT
from plugrid.sim import pwm_check

NETLIST = CASES / "pwm_netlist.spice"
TRANSFER = CASES / "pwm_transfer.txt"
COARSE = CASES / "pwm_delay_coarse.txt"
FINE = CASES / "pwm_delay_fine.txt"
ABSENT = CASES / "pwm_absent.txt"


def unit(w, l):
    """cmim unit in F of w by l um: 1.5 fF/um2 and 40 aF/um of perimeter."""
    return 1.5e-15 * w * l + 40e-18 * 2 * (w + l)


# Cs 2 and Cramp 5 units of 10 um, Cf 3 of 20 um, vr = VDDA/3
SWITCHED, RAMP, FILTER = 2 * unit(10, 10), 5 * unit(10, 10), 3 * unit(20, 20)
HAND = (1 - SWITCHED / (SWITCHED + FILTER) / 2) / (SWITCHED / RAMP / 3)


def transfer_run(gain=HAND, duty_half=0.2, valley=0.1, peak=1.1, rail=1.2):
    return ("valley_v            =  %r at=  1.395010e-06\n"
            "peak_v              =  %r at=  1.394990e-06\n"
            "rail_v              =  %r from=  1.350000e-06 to=  1.400000e-06\n"
            "duty_half = %r\ngain = %r\n" % (valley, peak, rail, duty_half, gain))


def delay_run(delay):
    return "comparator_delay_ns = %r\nclock_delay_ns = 0.23\n" % delay


# GAIN
def test_hand_gain_of_known_capacitors():
    assert pwm_check.hand_gain(NETLIST.read_text()) == pytest.approx(HAND, rel=1e-12)


@pytest.mark.parametrize("factor", [1.049, 0.951])
def test_gain_just_inside_passes(factor):
    measured, hand, error = pwm_check.compare_gain(transfer_run(gain=HAND * factor), NETLIST.read_text())
    assert hand == pytest.approx(HAND) and error == pytest.approx(factor - 1)


@pytest.mark.parametrize("factor", [1.051, 0.949])
def test_gain_just_past_fails(factor):
    with pytest.raises(pwm_check.CheckError, match="past 5.00 %"):
        pwm_check.compare_gain(transfer_run(gain=HAND * factor), NETLIST.read_text())


@pytest.mark.parametrize("run", ["duty_half = 0.2\n",
                                 transfer_run() + "gain = 7.0\n",
                                 transfer_run().replace("gain = %r" % HAND, "gain = 1.1.9")],
                         ids=["missing", "repeated", "garbled"])
def test_unreadable_gain_fails(run):
    with pytest.raises(pwm_check.CheckError, match="values of gain"):
        pwm_check.compare_gain(run, NETLIST.read_text())


def test_unequal_divider_units_fail():
    text = NETLIST.read_text().replace("XRD2 vm vr VSS rppd w=0.5e-6 l=10e-6", "XRD2 vm vr VSS rppd w=0.5e-6 l=11e-6")
    with pytest.raises(pwm_check.CheckError, match="not equal"):
        pwm_check.hand_gain(text)


def test_missing_switched_capacitor_fails():
    text = "\n".join(line for line in NETLIST.read_text().splitlines() if not line.startswith("XCS "))
    with pytest.raises(pwm_check.CheckError, match="no XCS"):
        pwm_check.hand_gain(text)


def test_garbled_capacitor_fails():
    text = NETLIST.read_text().replace("m=5", "m=5.5.1")
    with pytest.raises(pwm_check.CheckError, match="XCRAMP has a missing or garbled"):
        pwm_check.hand_gain(text)


# DUTY
def test_duty_from_the_ramp():
    assert pwm_check.duty_from_ramp(transfer_run()) == pytest.approx(0.2)


@pytest.mark.parametrize("factor", [1.049, 0.951])
def test_duty_just_inside_passes(factor):
    assert pwm_check.compare_duty(transfer_run(duty_half=0.2 * factor))[2] == pytest.approx(factor - 1)


@pytest.mark.parametrize("factor", [1.051, 0.949])
def test_duty_just_past_fails(factor):
    with pytest.raises(pwm_check.CheckError, match="past 5.00 %"):
        pwm_check.compare_duty(transfer_run(duty_half=0.2 * factor))


def test_swapped_peak_and_valley_fail():
    with pytest.raises(pwm_check.CheckError, match="not above its valley"):
        pwm_check.compare_duty(transfer_run(valley=1.1, peak=0.1))


def test_repeated_valley_fails():
    with pytest.raises(pwm_check.CheckError, match="2 values of valley_v"):
        pwm_check.compare_duty(transfer_run() + "valley_v = 0.1 at= 1.3e-06\n")


# DELAY
def test_delay_just_inside_passes():
    assert pwm_check.compare_delay(delay_run(0.449), delay_run(0.4))[2] == pytest.approx(0.049)


def test_delay_just_past_fails():
    with pytest.raises(pwm_check.CheckError, match="past 0.050 ns"):
        pwm_check.compare_delay(delay_run(0.349), delay_run(0.4))


def test_garbled_delay_fails():
    with pytest.raises(pwm_check.CheckError, match="values of comparator_delay_ns"):
        pwm_check.compare_delay("comparator_delay_ns = 0.4.1\n", delay_run(0.4))


# COMMAND
def command(*arguments):
    return subprocess.run([sys.executable, "-m", "plugrid.sim.pwm_check", *map(str, arguments)],
                          capture_output=True, text=True, cwd=ROOT, timeout=60)


def inputs(report, transfer=TRANSFER):
    return ["--netlist", NETLIST, "--transfer", transfer, "--delay", COARSE, "--fine-delay", FINE, "--report", report]


def test_command_passes_and_writes_the_report(tmp_path):
    report = tmp_path / "pwm_check.txt"
    result = command(*inputs(report))
    assert result.returncode == 0 and result.stderr == ""
    assert [line.split()[:2] for line in report.read_text().splitlines()] == [["gain", "pass"], ["duty", "pass"],
                                                                              ["delay", "pass"]]
    assert result.stdout == report.read_text()


def test_failed_comparison_exits_one_after_the_report(tmp_path):
    transfer, report = tmp_path / "transfer.txt", tmp_path / "pwm_check.txt"
    transfer.write_text(TRANSFER.read_text().replace("gain = 6.9", "gain = 7.5"))
    assert command(*inputs(report, transfer)).returncode == 1
    assert report.read_text().splitlines()[0].startswith("gain   FAIL")


@pytest.mark.parametrize("change", [["--tolerance", "0.1"], ["--net", NETLIST], ["--transfer", ABSENT]],
                         ids=["unknown", "abbreviated", "missing-file"])
def test_bad_command_line_exits_two_in_one_line(tmp_path, change):
    report = tmp_path / "pwm_check.txt"
    result = command(*inputs(report), *change)
    assert result.returncode == 2 and len(result.stderr.splitlines()) == 1
    assert not report.exists()
