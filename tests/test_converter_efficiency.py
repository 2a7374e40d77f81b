import math
import os
import subprocess

import pytest

from conftest import CASES, ROOT
from plugrid.sim import ngspice

STEADY = ROOT / "benches" / "steady.sp"
INDUCTOR = ROOT / "models" / "inductor_20n.spice"
CIRCUIT = CASES / "efficiency_step.sp"
BEGIN, END = "* EFFICIENCY", "* LATCH DUTY"
MARKER = "* EFFICIENCY SECTION OF benches/steady.sp"

# The circuit of tests/cases/efficiency_step.sp
RAIL = 1.2
LOAD = 0.06
RAMP_STOP = 150e-9
START_LEVEL = 0.9
CAPACITANCE = 100e-9
ESR = 0.01
WINDOW = (50e-9, 150e-9)


def section():
    """The lines of the steady deck from its EFFICIENCY comment to the line before LATCH DUTY."""
    lines = STEADY.read_text().splitlines()
    assert lines.count(BEGIN) == 1 and lines.count(END) == 1, "steady.sp needs one %r and one %r" % (BEGIN, END)
    begin, end = lines.index(BEGIN), lines.index(END)
    assert begin < end
    return lines[begin:end]


def ladder():
    """L1, L2 and R2 of the inductor model's 'name a b value' lines."""
    values = {}
    for line in INDUCTOR.read_text().splitlines():
        words = line.split()
        if len(words) == 4 and words[0] in ("l1", "l2", "r2"):
            values[words[0]] = float(words[3])
    assert set(values) == {"l1", "l2", "r2"}, "the inductor model has no single l1, l2 and r2"
    return values["l1"], values["l2"], values["r2"]


def hand(ramp_to, inductor=True):
    """Efficiency in % with and without the correction, and the stored energy in nJ, worked out by hand.

    The rail current ramps as i(t) = LOAD + k t, so cout takes k t through resr:
      v(out_c) = START_LEVEL + k t^2 / (2 C),   v(out) = v(out_c) + ESR k t.
    L1 carries i(t); L2, in parallel with R2, lags the ramp with tau = L2/R2:
      i2(t) = i(t) - k tau (1 - exp(-t/tau)).
    Over the window from t1 to t2 (T = t2 - t1):
      input energy  = RAIL (LOAD T + k (t2^2 - t1^2) / 2)
      output energy = LOAD (START_LEVEL T + k (t2^3 - t1^3) / (6 C) + ESR k (t2^2 - t1^2) / 2)
      stored energy = L1 (i(t2)^2 - i(t1)^2) / 2 + L2 (i2(t2)^2 - i2(t1)^2) / 2 + C (v(t2)^2 - v(t1)^2) / 2
      efficiency    = output energy / (input energy - stored energy)
    """
    l1, l2, r2 = ladder()
    k = (ramp_to - LOAD) / RAMP_STOP
    tau = l2 / r2
    t1, t2 = WINDOW

    def current(t):
        return LOAD + k * t

    def lagging(t):
        return current(t) - k * tau * (1 - math.exp(-t / tau))

    def capacitor(t):
        return START_LEVEL + k * t ** 2 / (2 * CAPACITANCE)

    energy_in = RAIL * (LOAD * (t2 - t1) + k * (t2 ** 2 - t1 ** 2) / 2)
    energy_out = LOAD * (START_LEVEL * (t2 - t1) + k * (t2 ** 3 - t1 ** 3) / (6 * CAPACITANCE)
                         + ESR * k * (t2 ** 2 - t1 ** 2) / 2)
    stored = 0.5 * CAPACITANCE * (capacitor(t2) ** 2 - capacitor(t1) ** 2)
    if inductor:
        stored += 0.5 * l1 * (current(t2) ** 2 - current(t1) ** 2) + 0.5 * l2 * (lagging(t2) ** 2 - lagging(t1) ** 2)
    return 100 * energy_out / (energy_in - stored), 100 * energy_out / energy_in, 1e9 * stored


def run(tmp_path, ramp_to):
    """Efficiency, uncorrected efficiency and stored energy of the case with the deck's section inserted."""
    text = CIRCUIT.read_text()
    assert text.count(MARKER) == 1 and text.count(".param ramp_to = 100m") == 1
    text = text.replace(MARKER, "\n".join(section())).replace(".param ramp_to = 100m",
                                                               ".param ramp_to = %g" % ramp_to)
    (tmp_path / "inductor_20n.spice").write_text(INDUCTOR.read_text())
    (tmp_path / "run.sp").write_text(text)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, env=env, capture_output=True, text=True,
                            timeout=120)
    output = result.stdout + result.stderr
    assert result.returncode == 0 and "error" not in result.stderr.lower(), output[-2000:]
    assert output.count("Doing analysis") == 1, output[-2000:]
    where = "the efficiency_step run"
    figures = {name: ngspice.figure(result.stdout, name, where)
               for name in ("efficiency_pct", "stored_energy_nj", "input_energy", "output_energy")}
    uncorrected = 100 * figures["output_energy"] / figures["input_energy"]
    return figures["efficiency_pct"], uncorrected, figures["stored_energy_nj"]


def test_section_is_read_from_the_deck():
    lines = section()
    assert any(line.startswith("let efficiency_pct") for line in lines)
    assert any(line.startswith("let stored_energy_nj") for line in lines)


@pytest.mark.parametrize("ramp_to, sign", [(0.1, 1), (0.02, -1)], ids=["output rises", "output falls"])
def test_stored_energy_correction_matches_the_hand_calculation(tmp_path, ramp_to, sign):
    efficiency, uncorrected, stored = run(tmp_path, ramp_to)
    hand_efficiency, hand_uncorrected, hand_stored = hand(ramp_to)
    # The case is built so that the correction is large: several points either way.
    assert sign * (hand_efficiency - hand_uncorrected) > 5
    assert sign * hand_stored > 1
    assert stored == pytest.approx(hand_stored, rel=2e-4)
    assert uncorrected == pytest.approx(hand_uncorrected, abs=0.01)
    assert efficiency == pytest.approx(hand_efficiency, abs=0.01)
    # The correction swaps with the step: stored energy and efficiency on the same side of the uncorrected figure.
    assert sign * stored > 0
    assert sign * (efficiency - uncorrected) > 0


def test_inductor_terms_are_larger_than_the_tolerance():
    # Without the inductor's share of the stored energy the hand efficiency moves by more than the 0.01 points
    # that the runs are held to, so the test above also holds the section's inductor terms.
    for ramp_to in (0.1, 0.02):
        efficiency, _, stored = hand(ramp_to)
        without = hand(ramp_to, inductor=False)[0]
        assert abs(efficiency - without) > 0.05
