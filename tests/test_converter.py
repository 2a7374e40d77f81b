import os
import subprocess
import sys
from pathlib import Path

import pytest

from plugrid.sim import converter

ROOT = Path(__file__).resolve().parents[1]
MERGED_BRIDGE = ROOT / "build" / "merged" / "bridge.spice"


# STRESS PAIRS
def test_decks_carry_the_stress_pairs_of_the_built_bridge():
    pairs = converter.stress_pairs(MERGED_BRIDGE)
    assert len(pairs) > 50
    for deck in converter.DECKS:
        text = (ROOT / deck).read_text()
        assert converter.with_stress(text, pairs, deck) == text, "%s: run make converter_stress" % deck


def test_stress_pairs_name_the_bridge_instance():
    pairs = converter.stress_pairs(MERGED_BRIDGE)
    nodes = {node for pair in pairs for node in pair}
    assert any(node.startswith("xbridge.") for node in nodes)
    assert all(node in ("vin", "lx", "pwm", "en", "0") or node.startswith("xbridge.") for node in nodes)


def test_stress_block_takes_the_largest_pair():
    lines = converter.stress_block([("a", "b"), ("0", "c")])
    assert lines[0] == "let stress_each = vector(2)"
    assert 'let stress_pair = abs(v("a") - v("b"))' in lines
    assert 'let stress_pair = abs(v("c"))' in lines
    assert lines[-1] == "let stress_max_v = vecmax(stress_each)"


@pytest.mark.parametrize("text", [
    "title\n* END GENERATED STRESS PAIRS\n",
    "title\n* BEGIN GENERATED STRESS PAIRS\n",
    "title\n* END GENERATED STRESS PAIRS\n* BEGIN GENERATED STRESS PAIRS\n",
    "title\n* BEGIN GENERATED STRESS PAIRS\n* BEGIN GENERATED STRESS PAIRS\n* END GENERATED STRESS PAIRS\n",
])
def test_a_deck_without_one_ordered_block_is_refused(text):
    with pytest.raises(converter.ConverterError):
        converter.with_stress(text, [("a", "b")], "deck")


def test_a_netlist_without_the_bridge_is_refused(tmp_path):
    netlist = tmp_path / "other.spice"
    netlist.write_text(".subckt other a b\nr1 a b 1\n.ends\n")
    with pytest.raises(converter.ConverterError):
        converter.stress_pairs(netlist)


# INDUCTOR
def test_rdc_is_the_ladder_series_resistance():
    assert converter.rdc(ROOT / converter.INDUCTOR) == pytest.approx(0.15)


@pytest.mark.parametrize("text", ["rx a n1 0.15\n", "rdc a n1 0.15\nrdc a n1 0.2\n", "rdc a n1 low\n", "rdc a n1\n"])
def test_a_garbled_inductor_model_is_refused(tmp_path, text):
    model = tmp_path / "inductor.spice"
    model.write_text(".subckt inductor a b\n" + text + ".ends\n")
    with pytest.raises(converter.ConverterError):
        converter.rdc(model)


def test_a_missing_inductor_model_is_refused(tmp_path):
    with pytest.raises(converter.ConverterError):
        converter.rdc(tmp_path / "none.spice")


# SETTLED STATE
def settled_output(moved=None):
    lines = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]
    for k in (converter.SETTLE_PERIODS - converter.CHECK_PERIODS, converter.SETTLE_PERIODS):
        for index, (name, _) in enumerate(converter.NODES):
            value = 0.5 + 0.01 * index
            if moved and name == moved[0] and k == converter.SETTLE_PERIODS:
                value += moved[1]
            lines.append("%s_%d = %.9e" % (name, k, value))
    return "\n".join(lines) + "\n"


def test_a_settled_run_gives_its_last_edge_and_lx_from_the_current():
    state = converter.settled_state(settled_output(), "run", 0.15)
    assert state["out"] == pytest.approx(0.5)
    assert state["lx"] == pytest.approx(state["out"] + 0.15 * state["il"])


@pytest.mark.parametrize("name", sorted(converter.TOLERANCE))
@pytest.mark.parametrize("sign", [1, -1])
def test_a_state_that_moved_past_its_limit_is_not_settled(name, sign):
    limit = converter.TOLERANCE[name]
    converter.settled_state(settled_output((name, sign * 0.95 * limit)), "run", 0.15)
    with pytest.raises(converter.ConverterError):
        converter.settled_state(settled_output((name, sign * 1.05 * limit)), "run", 0.15)


def test_a_missing_repeated_or_garbled_state_is_refused():
    text = settled_output()
    name = "vc_%d" % converter.SETTLE_PERIODS
    missing = "\n".join(line for line in text.splitlines() if not line.startswith(name + " "))
    repeated = text + "%s = 0.4\n" % name
    garbled = text.replace("%s = " % name, "%s = 0.4.1 #" % name)
    for case in (missing, repeated, garbled):
        with pytest.raises(converter.ngspice.SimulationError):
            converter.settled_state(case, "run", 0.15)


def test_two_analyses_are_refused():
    with pytest.raises(converter.ConverterError):
        converter.settled_state(settled_output() + "Doing analysis at TEMP = 27\n", "run", 0.15)


# START TABLE
def table_states():
    return {(corner, load): {name: 10 * index + k + 0.5 for name in converter.FUNCTIONS}
            for index, corner in enumerate(converter.CORNERS) for k, load in enumerate(converter.LOADS)}


def test_a_table_lacking_a_point_is_refused():
    states = table_states()
    del states[("ss_hot", 0.06)]
    with pytest.raises(converter.ConverterError):
        converter.table_text(states, "test")


def test_the_table_picks_the_corner_and_the_nearest_load_in_ngspice(tmp_path):
    (tmp_path / "table.inc").write_text(converter.table_text(table_states(), "test"))
    points = [(0, 0.02), (0, 0.06), (0, 0.1), (2, 0.05), (4, 0.079), (4, 0.081), (3, 0.2)]
    lines = ["start table", ".include table.inc"]
    for index, (corner, load) in enumerate(points):
        lines.append("v%d n%d 0 {start_vc(%d, %g)}" % (index, index, corner, load))
        lines.append("r%d n%d 0 1" % (index, index))
    lines += [".control", "op"] + ['echo "point_%d = $&v(n%d)"' % (k, k) for k in range(len(points))]
    lines += ["quit", ".endc", ".end", ""]
    (tmp_path / "deck.cir").write_text("\n".join(lines))
    result = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=tmp_path, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"), timeout=60)
    expected = [0.5, 1.5, 2.5, 21.5, 41.5, 42.5, 32.5]
    for k, value in enumerate(expected):
        assert converter.ngspice.figure(result.stdout, "point_%d" % k) == pytest.approx(value)


# COMMAND LINE
@pytest.mark.parametrize("arguments", [["start", "--jobs", "0"], ["start", "--job", "2"], ["bogus"], []])
def test_a_bad_command_line_is_one_line_and_exit_two(tmp_path, arguments):
    table = tmp_path / "table.inc"
    result = subprocess.run([sys.executable, "-m", "plugrid.sim.converter"] + arguments + (
        ["--table", str(table)] if arguments[:1] == ["start"] else []), cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 2
    assert len(result.stderr.strip().splitlines()) == 1
    assert not table.exists()


# COST
def test_device_count_takes_each_kind_of_the_cell_only():
    text = "\n".join([".subckt other a b", "xm1 a b a a sg13_lv_nmos w=1u l=0.13u", ".ends",
                      ".subckt cell a b c", "xq1 a b c c npn13G2 Nx=1", "xq2 a b c c npn13G2 Nx=1",
                      "xr1 a b c rppd w=0.5e-6 l=1e-6 m=1 b=0", "r1 a b 10", "c1 a 0 1f", ".ends", ""])
    assert converter.device_count(text, "cell") == {"npn13G2": 2, "rppd": 1, "resistor": 1, "capacitor": 1}


@pytest.mark.parametrize("body", ["", "v1 a 0 1", "x1 w=1 l=2"])
def test_device_count_refuses_an_empty_cell_or_a_strange_element(body):
    with pytest.raises(converter.ConverterError):
        converter.device_count(".subckt cell a b\n%s\n.ends\n" % body, "cell")
