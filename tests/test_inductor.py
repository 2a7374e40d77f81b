import csv
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT
from plugrid.sim import ngspice, switch_bench
from plugrid.sizing import inductor

MODEL = ROOT / "models" / "inductor_20n.spice"
SUMMARY = ROOT / "tests" / "fixtures" / "tsv_inductor_summary.csv"
NOMINAL = dict(inductance=20e-9, rdc=0.15, q=10.0, frequency=100e6)
# The slides' converters run at 200 MHz (Circuit Design Settings); the table's Q is 2 pi f L / Rac there.
SUMMARY_FREQUENCY = 200e6


def cli(output, rdc="0.15"):
    command = [sys.executable, "-m", "plugrid.sizing.inductor", "--inductance", "20n", "--rdc", rdc, "--q", "10",
               "--frequency", "100meg", "--name", "inductor_20n", "-o", str(output)]
    return subprocess.run(command, capture_output=True, text=True, cwd=ROOT, timeout=60)


# THE DEFINITION OF Q, ON ANOTHER NODE'S FIGURES
def test_quality_reproduces_the_single_inductor_summary():
    lines = SUMMARY.read_text().splitlines()
    assert lines[0].startswith("#") and "Comparison Summary" in lines[0] and "Marriage of the Princess" in lines[0]
    rows = list(csv.DictReader(lines[1:]))
    assert [row["type"] for row in rows] == ["spiral", "toroidal", "vertical_spiral"]
    assert [float(row["q"]) for row in rows] == [5.4, 8.5, 6.1]
    for row in rows:
        q = inductor.quality(float(row["l_nh"]) * 1e-9, float(row["rac_mohm"]) * 1e-3, SUMMARY_FREQUENCY)
        assert round(q, 1) == float(row["q"]), row


# THE FIT IN PYTHON
def test_fitted_ladder_meets_its_figures_and_loses_more_with_frequency():
    ladder = inductor.fit(**NOMINAL)
    omega = 2 * np.pi * NOMINAL["frequency"]
    z = inductor.impedance(ladder, NOMINAL["frequency"])
    assert z.imag / omega == pytest.approx(20e-9, rel=1e-9, abs=0)
    assert z.real == pytest.approx(omega * 20e-9 / 10, rel=1e-9, abs=0)
    assert inductor.ac_resistance(ladder, 0.0) == pytest.approx(0.15, rel=1e-12, abs=0)
    resistance = inductor.ac_resistance(ladder, np.linspace(50e6, 500e6, 46))
    assert np.all(np.diff(resistance) > 0)
    assert inductor.fit_arguments(ladder) == pytest.approx((20e-9, 0.15, 10.0, 100e6), rel=1e-12, abs=0)


@pytest.mark.parametrize("arguments, words", [(dict(NOMINAL, q=101.0), "not above Rdc"),
                                              (dict(NOMINAL, inductance=-20e-9), "inductance must be")])
def test_fit_refuses_what_no_ladder_gives(arguments, words):
    with pytest.raises(ValueError, match=words):
        inductor.fit(**arguments)


@pytest.mark.parametrize("text, value", [("20n", 20e-9), ("100MEG", 1e8), ("0.15", 0.15), ("1.5e-1", 0.15),
                                         ("3m", 3e-3), ("2G", 2e9)])
def test_spice_numbers(text, value):
    assert inductor.spice_number(text) == value
    assert inductor.spice_number(inductor.spice_format(value)) == pytest.approx(value, rel=1e-12)


def test_cli_refuses_a_garbled_number(tmp_path):
    result = cli(tmp_path / "x.spice", rdc="0.1.5")
    assert result.returncode == 2
    assert len(result.stderr.splitlines()) == 1 and "garbled number '0.1.5'" in result.stderr
    assert not (tmp_path / "x.spice").exists()


# THE COMMITTED MODEL
def test_committed_model_is_what_the_helper_writes_now(tmp_path):
    committed = MODEL.read_text()
    assert committed == inductor.subcircuit(inductor.fit(**NOMINAL), "inductor_20n")
    result = cli(tmp_path / "inductor_20n.spice")
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "inductor_20n.spice").read_text() == committed
    assert "dc inductance l1 + l2 = 21.7613 nH" in result.stdout


def test_committed_model_simulates_to_its_figures(tmp_path):
    deck = """* inductor_20n: Z from the source current at 1 kHz and 100 MHz
.include {model}
vin a 0 dc 0 ac 1
xl a 0 inductor_20n
.control
ac lin 1 1k 1k
let re_z_1k = real(-1 / i(vin))
print re_z_1k
ac lin 1 100meg 100meg
let re_z_100meg = real(-1 / i(vin))
let im_z_100meg = imag(-1 / i(vin))
print re_z_100meg
print im_z_100meg
quit
.endc
.end
""".format(model=MODEL)
    output, _ = ngspice.run(deck, tmp_path / "ac", timeout=120)
    figures = {name: switch_bench.parse(output, name) for name in ("re_z_1k", "re_z_100meg", "im_z_100meg")}
    omega = 2 * np.pi * 100e6
    assert figures["im_z_100meg"] / omega == pytest.approx(20e-9, rel=0.02)
    assert figures["re_z_1k"] == pytest.approx(0.15, rel=0.02)
    assert omega * 20e-9 / figures["re_z_100meg"] == pytest.approx(10.0, rel=0.03)
