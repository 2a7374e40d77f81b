import contextlib
import io
import re

import pytest

from conftest import CASES, ROOT
from plugrid.sim import bridge_bench
from plugrid.sizing import bridge, devices

SCHEMATIC = ROOT / "build" / "netlists" / "bridge.spice"
EXTRACTED = ROOT / "build" / "merged" / "bridge.spice"
STANDIN = CASES / "bridge_standin.spice"
# The stand-in's lines delay PWM by these, rising dead time first.
STANDIN_DELAYS = ("120p", "170p")
HIGH_WIDTH, LOW_WIDTH = bridge.DRAWN_WIDTHS
# The drawn chains, NMOS fingers times finger width, each PMOS twice its NMOS.
DRAWN_HIGH = (2.0, 6.0, 20.0, 60.0, 200.0, 660.0)
DRAWN_LOW = (2.0, 6.0, 20.0, 70.0, 240.0)

FLAT = """* flat bridge
.subckt bridge VIN VSS LX PWM EN
XM1 LX hs_gate VIN VIN sg13_lv_pmos w=20u l=0.13u m=342
XM2 LX ls_gate VSS VSS sg13_lv_nmos w=20u l=0.13u m=104
XM3 hs_gate PWM VSS VSS sg13_lv_nmos w=2u l=0.13u
C1 hs_gate VSS 1.5f
.ends
"""


# DEAD TIME
CROSSINGS = {"ls_fall_2": 26.50e-9, "hs_fall_2": 26.65e-9, "ls_fall_3": 36.50e-9, "hs_fall_3": 36.66e-9,
             "hs_rise_1": 24.50e-9, "ls_rise_1": 24.61e-9, "hs_rise_2": 34.50e-9, "ls_rise_2": 34.63e-9}


def test_dead_times_from_crossings_in_both_directions():
    rise, fall = bridge_bench.deadtimes(CROSSINGS, [2, 3], [1, 2])
    assert rise == pytest.approx(155e-12)
    assert fall == pytest.approx(120e-12)


def test_overlap_comes_out_negative():
    overlap = dict(CROSSINGS, hs_fall_2=26.45e-9, hs_fall_3=36.45e-9, ls_rise_1=24.47e-9, ls_rise_2=34.47e-9)
    rise, fall = bridge_bench.deadtimes(overlap, [2, 3], [1, 2])
    assert rise == pytest.approx(-50e-12)
    assert fall == pytest.approx(-30e-12)


def test_forced_lx_moves_only_while_the_high_side_is_off():
    # It has risen as ls_gate falls through half the rail, 0.50 ns after each rising PWM edge, and has
    # fallen as ls_gate rises through it, 0.61 and 0.63 ns after the falling edges.
    rise, fall = bridge_bench.lx_edges(CROSSINGS, [2, 3], [1, 2])
    assert rise == pytest.approx(0.50e-9 - bridge_bench.LX_EDGE)
    assert fall == pytest.approx(0.62e-9 - bridge_bench.LX_EDGE)
    # LX starts to fall after hs_gate has passed half the rail, 0.50 ns after the falling edges.
    assert fall > 0.50e-9


def test_no_edge_gives_no_dead_time():
    with pytest.raises(bridge_bench.BenchError, match="no PWM edge"):
        bridge_bench.deadtimes(CROSSINGS, [], [1, 2])


def standin(tmp_path, rise, fall):
    """The stand-in bridge with its rising and falling delays set, written to tmp_path."""
    text = STANDIN.read_text()
    for delay in STANDIN_DELAYS:
        assert text.count("td=%s" % delay) == 1
    text = text.replace("td=%s" % STANDIN_DELAYS[0], "td=RISE").replace("td=%s" % STANDIN_DELAYS[1], "td=FALL")
    path = tmp_path / "bridge_standin.spice"
    path.write_text(text.replace("td=RISE", "td=%gp" % rise).replace("td=FALL", "td=%gp" % fall))
    return path


@pytest.mark.parametrize("rise, fall", [(120, 170), (170, 120)])
def test_dead_times_of_the_standin_are_its_delays(tmp_path, rise, fall):
    netlist = standin(tmp_path, rise, fall)
    result = bridge_bench.simulate_corner(netlist, devices.corner_named("tt"), tmp_path / "runs", dead_time_only=True)
    assert result.figures["deadtime_rise_ps"] == pytest.approx(rise, abs=3)
    assert result.figures["deadtime_fall_ps"] == pytest.approx(fall, abs=3)


def test_standin_holds_kit_switches_and_ideal_elements_only():
    found = bridge_bench.bridge_devices(STANDIN)
    assert [(d.name, d.model) for d in found] == [("xdut.xhigh", "sg13_lv_pmos"), ("xdut.xlow", "sg13_lv_nmos")]
    assert (found[0].gate, found[1].gate) == ("xdut.hs_gate", "xdut.ls_gate")


@pytest.mark.parametrize("old, new", [("z0=50 td=120p", "z0=50"), ("vss z0=50 td=170p", "z0=50 td=170p"),
                                      ("v=v(en)>0.5?", "v = v(en)>0.5?"), ("bls ls_gate vss", "bls ls_gate")])
def test_garbled_ideal_elements_fail(tmp_path, old, new):
    text = STANDIN.read_text()
    assert old in text
    path = tmp_path / "bridge.spice"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(bridge_bench.BenchError, match="is not .* nodes followed by"):
        bridge_bench.bridge_devices(path)


# STRESS
@pytest.mark.parametrize("stresses", [{"VDS a": 1.2, "VGS b": 1.91}, {"VGS b": 1.91, "VDS a": 1.2}])
def test_largest_stress_in_either_order(stresses):
    assert bridge_bench.largest(stresses) == ("VGS b", 1.91)


def test_halves_of_both_edges_cover_the_window_once():
    start, stop = bridge_bench.window()
    rise, fall = bridge_bench.halves("rise"), bridge_bench.halves("fall")
    assert [(round(1e9 * a, 6), round(1e9 * b, 6)) for a, b in rise] == [(20, 24), (26, 34), (36, 40)]
    assert [(round(1e9 * a, 6), round(1e9 * b, 6)) for a, b in fall] == [(24, 26), (34, 36)]
    spans = sorted(rise + fall)
    assert spans[0][0] == start and spans[-1][1] == stop
    assert all(a[1] == b[0] for a, b in zip(spans, spans[1:]))


@pytest.mark.parametrize("time, words", [(26.21e-9, "210 ps after the rising PWM edge"),
                                         (22.5e-9, "6500 ps after the rising PWM edge")])
def test_instant_counts_from_the_last_edge_of_its_kind(time, words):
    assert words in bridge_bench.instant(time, "rise")


def test_instant_before_every_edge_fails():
    with pytest.raises(bridge_bench.BenchError, match="before every falling"):
        bridge_bench.instant(1e-9, "fall")


def edge_figures(**changed):
    figures = {name: 1.0 for run in bridge_bench.STRESS_RUNS for name in run.figures() if name.startswith("stress_")}
    figures.update(changed)
    return figures, {name: "VDS of %s" % name for name in figures}


@pytest.mark.parametrize("first, second", [("stress_rise_v", "stress_fall_20ma_v"),
                                           ("stress_fall_20ma_v", "stress_rise_v"),
                                           ("stress_fall_v", "stress_rise_20ma_v"),
                                           ("stress_rise_20ma_v", "stress_fall_v")])
def test_stress_v_is_the_largest_edge_of_either_load(first, second):
    figures, setters = edge_figures(**{first: 1.71, second: 1.64})
    assert bridge_bench.worst_stress(figures, setters) == (1.71, "%s, VDS of %s" % (first, first))


def test_stress_v_leaves_out_the_stiff_rail_and_the_wake_peak():
    figures, setters = edge_figures(stress_rise_v=1.6)
    figures.update(stress_rise_stiff_v=1.9, stress_fall_225ma_v=2.0)
    assert bridge_bench.worst_stress(figures, setters)[0] == 1.6


def test_stress_v_without_an_edge_fails():
    figures, setters = edge_figures()
    del figures["stress_fall_20ma_v"]
    with pytest.raises(bridge_bench.BenchError, match="no stress_fall_20ma_v"):
        bridge_bench.worst_stress(figures, setters)


def test_flat_netlist_gives_devices_on_bench_nodes(tmp_path):
    path = tmp_path / "bridge.spice"
    path.write_text(FLAT)
    found = bridge_bench.bridge_devices(path)
    assert [d.name for d in found] == ["xdut.xm1", "xdut.xm2", "xdut.xm3"]
    assert (found[0].drain, found[0].gate, found[0].source) == ("lx", "xdut.hs_gate", "vin")
    pairs = bridge_bench.stress_pairs(found)
    assert set(pairs) == {("vin", "xdut.hs_gate"), ("lx", "vin"), ("0", "xdut.ls_gate"),
                          ("0", "lx"), ("0", "pwm"), ("0", "xdut.hs_gate")}
    assert pairs[("lx", "vin")] == "VDS xdut.xm1 (sg13_lv_pmos, lx to vin)"
    assert pairs[("0", "pwm")] == "VGS xdut.xm3 (sg13_lv_nmos, pwm to 0)"


@pytest.mark.parametrize("text, words", [
    (FLAT.replace("XM1", "*XM1").replace("XM2", "*XM2").replace("XM3", "*XM3"), "no MOS device"),
    (FLAT.replace("C1 hs_gate VSS 1.5f", "L1 hs_gate VSS 1n"), "unknown line"),
    (FLAT.replace("sg13_lv_nmos w=2u", "nokit_nmos w=2u"), "neither a subcircuit"),
    (FLAT.replace("VIN VSS LX PWM EN", "VSS VIN LX PWM EN"), "ports"),
    (FLAT.replace(".ends", ""), "no .ends"),
])
def test_unreadable_netlists_fail(tmp_path, text, words):
    path = tmp_path / "bridge.spice"
    path.write_text(text)
    with pytest.raises(bridge_bench.BenchError, match=words):
        bridge_bench.bridge_devices(path)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(bridge_bench.BenchError, match="missing"):
        bridge_bench.bridge_devices(tmp_path / "bridge.spice")


# DECKS
def test_decks_run_one_analysis_with_a_maximum_step_and_quit(tmp_path):
    libraries = devices.library_lines(devices.corner_named("tt"))
    netlist = tmp_path / "bridge.spice"
    pairs = {("lx", "vin"): "VDS xdut.xm1"}
    decks = [bridge_bench.switching_deck(netlist, libraries, 1.2, "tt", pairs, run) for run in bridge_bench.RUNS]
    decks += [bridge_bench.resistance_deck(netlist, libraries, 1.2, "tt"),
              bridge_bench.charge_deck(netlist, libraries, 1.2, "tt", 0.6e-9, 0.6e-9),
              bridge_bench.powerdown_deck(netlist, libraries, 1.2, "tt")]
    for deck in decks:
        lines = deck.splitlines()
        assert lines[0].startswith("* bridge ")
        assert lines[lines.index(".endc") - 1] == "quit"
        assert not any(line.startswith((".tran", ".op")) for line in lines)
        analyses = [line for line in lines if line.split()[:1] in (["tran"], ["op"])]
        assert len(analyses) == 1
        assert analyses[0] == "op" or analyses[0].endswith(" 0 1e-11")


def switching_lines(run):
    pairs = {("lx", "vin"): "VDS xdut.xm1"}
    return bridge_bench.switching_deck("bridge.spice", "", 1.2, "tt", pairs, run).splitlines()


def load_of(lines):
    (line,) = [line for line in lines if line.startswith("iload lx_load 0 pwl(")]
    numbers = [float(word) for word in line[len("iload lx_load 0 pwl("):-1].split()]
    return numbers[1::2]


@pytest.mark.parametrize("suffix, valley, peak, rail", [("", 0.04375, 0.15625, True),
                                                        ("_stiff", 0.04375, 0.15625, False),
                                                        ("_20ma", -0.03625, 0.07625, True),
                                                        ("_225ma", 0.1125, 0.225, True)])
def test_switching_runs_load_and_rail(suffix, valley, peak, rail):
    (run,) = [run for run in bridge_bench.RUNS if run.suffix == suffix]
    lines = switching_lines(run)
    assert min(load_of(lines)) == pytest.approx(valley) and max(load_of(lines)) == pytest.approx(peak)
    assert ("lrail rail rail_l 2e-10" in lines) is rail
    assert ("vsupply vin 0 1.2" in lines) is not rail


def test_wake_peak_run_reads_the_falling_edge_alone():
    lines = switching_lines(bridge_bench.RUNS[-1])
    measures = [line.split()[2] for line in lines if line.startswith("meas ")]
    assert measures == ["stress_fall_0", "lx_min_fall"]
    assert bridge_bench.RUNS[-1].figures() == ["stress_fall_225ma_v", "lx_min_fall_225ma_v"]


def test_only_the_nominal_run_measures_the_dead_times():
    for run in bridge_bench.RUNS:
        crossings = [line for line in switching_lines(run) if " when v(xdut." in line]
        assert len(crossings) == (8 if run == bridge_bench.NOMINAL else 0)


def test_per_edge_figure_names():
    names = [name for run in bridge_bench.RUNS for name in run.figures()]
    assert names == ["stress_rise_v", "lx_min_rise_v", "stress_fall_v", "lx_min_fall_v",
                     "stress_rise_stiff_v", "lx_min_rise_stiff_v", "stress_fall_stiff_v", "lx_min_fall_stiff_v",
                     "stress_rise_20ma_v", "lx_min_rise_20ma_v", "lx_max_rise_20ma_v",
                     "stress_fall_20ma_v", "lx_min_fall_20ma_v", "lx_max_fall_20ma_v",
                     "stress_fall_225ma_v", "lx_min_fall_225ma_v"]
    assert len(set(bridge_bench.FIGURES)) == len(bridge_bench.FIGURES)


def test_load_ripple_and_peak_at_tt():
    points = bridge_bench.load_points(1.2, 40e-9)
    assert max(i for _, i in points) == pytest.approx(0.15625)
    assert min(i for _, i in points) == pytest.approx(0.04375)


# READING THE RUNS
PAIRS = {("lx", "vin"): "VDS xdut.xm1", ("0", "lx"): "VDS xdut.xm2"}
EDGES = ("stress_rise_0 = 1.71 at= 2.66e-08\nstress_rise_1 = 0.58 at= 2.66e-08\n"
         "stress_fall_0 = 1.64 at= 2.46e-08\nstress_fall_1 = 0.61 at= 2.46e-08\n"
         "lx_min_rise = -0.55 at= 2.661e-08\nlx_min_fall = -0.60 at= 2.4615e-08\n")
LOG = "".join("%s = %.6e\n" % item for item in CROSSINGS.items()) + (
    "vin_min_v = 1.03\nvin_max_v = 1.32\nlx_min_v = -0.68 at= 2.46e-08\nlx_max_v = 1.23\n"
    "rail_power_w = 9.53e-02\nload_power_w = 8.49e-02\n") + EDGES


def test_switching_figures_are_read():
    figures, _, setters = bridge_bench.read_switching(LOG, "the log", PAIRS)
    assert figures["deadtime_rise_ps"] == pytest.approx(155)
    assert figures["stress_rise_v"] == pytest.approx(1.71) and figures["stress_fall_v"] == pytest.approx(1.64)
    assert figures["lx_min_fall_v"] == pytest.approx(-0.60)
    assert figures["loss_mw"] == pytest.approx(10.4)
    assert setters["stress_rise_v"] == "VDS xdut.xm1 at 26.600 ns, 600 ps after the rising PWM edge"
    assert setters["lx_min_fall_v"] == "LX at 24.615 ns, 615 ps after the falling PWM edge"


@pytest.mark.parametrize("rise, device", [((1.2, 1.91), "VDS xdut.xm2"), ((1.91, 1.2), "VDS xdut.xm1")])
def test_each_edge_names_its_largest_pair_in_either_order(rise, device):
    text = EDGES.replace("stress_rise_0 = 1.71", "stress_rise_0 = %g" % rise[0]).replace(
        "stress_rise_1 = 0.58", "stress_rise_1 = %g" % rise[1])
    figures, setters = bridge_bench.read_edges(text, "the log", PAIRS, bridge_bench.NOMINAL)
    assert figures["stress_rise_v"] == 1.91 and setters["stress_rise_v"].startswith(device + " at")
    assert figures["stress_fall_v"] == 1.64 and setters["stress_fall_v"].startswith("VDS xdut.xm1 at")


@pytest.mark.parametrize("text, words", [(LOG.replace("ls_rise_2", "ls_rise_9"), "0 values of ls_rise_2"),
                                         (LOG.replace("stress_fall_1 = 0.61", "stress_fall_1 = 0.6.1"),
                                          "0 values of stress_fall_1"),
                                         (LOG.replace("lx_min_rise =", "lx_min_rize ="), "0 values of lx_min_rise"),
                                         (LOG.replace("lx_min_fall = -0.60 at= 2.4615e-08", "lx_min_fall = -0.60"),
                                          "lx_min_fall without the instant"),
                                         (LOG.replace("at= 2.46e-08\nstress_fall_1", "at= 2.4x6e-08\nstress_fall_1"),
                                          "stress_fall_0 without the instant"),
                                         (LOG + "vin_min_v = 1.04\n", "2 values of vin_min_v"),
                                         (LOG.replace("load_power_w =", "load_power ="), "0 values of load_power_w"),
                                         (LOG.replace("9.53e-02", "9.5.3e-02"), "0 values of rail_power_w"),
                                         (LOG + "stress_rise_1 = 0.5 at= 2.7e-08\n", "2 values of stress_rise_1")])
def test_missing_or_garbled_figure_fails(text, words):
    with pytest.raises(bridge_bench.BenchError, match=words):
        bridge_bench.read_switching(text, "the log", PAIRS)


@pytest.mark.parametrize("run", bridge_bench.RUNS[1:], ids=lambda run: run.suffix)
def test_each_run_without_one_of_its_edge_figures_fails(run):
    text = EDGES + "lx_max_rise = 1.27 at= 2.70e-08\nlx_max_fall = 1.24 at= 2.45e-08\n"
    figures, _ = bridge_bench.read_edges(text, "the log", PAIRS, run)
    assert sorted(figures) == sorted(run.figures())
    measures = ["%s_%s" % (stem, edge) for edge in run.edges for stem in ("stress", "lx_min")]
    measures += ["lx_max_%s" % edge for edge in run.edges if run.lx_max]
    for measure in [name + "_1" if name.startswith("stress") else name for name in measures]:
        with pytest.raises(bridge_bench.BenchError, match="0 values of %s" % measure):
            bridge_bench.read_edges(text.replace(measure + " =", "gone ="), "the log", PAIRS, run)


@pytest.mark.parametrize("count", [0, 2])
def test_log_without_exactly_one_analysis_fails(count):
    with pytest.raises(bridge_bench.BenchError, match="%d analyses" % count):
        bridge_bench.one_analysis("Doing analysis at TEMP = 27\n" * count, "the log")


def test_setter_lines_are_no_figures():
    setters = {"stress_v": "stress_fall_v, VDS xdut.xm1 at 24.641 ns", "lx_min_rise_v": "LX at 26.615 ns"}
    lines = bridge_bench.setter_lines(setters)
    assert lines == ["stress_v set by stress_fall_v, VDS xdut.xm1 at 24.641 ns", "lx_min_rise_v set by LX at 26.615 ns"]
    assert not any(re.match(r"\s*\w+\s*=", line) for line in lines)


def test_command_bench_without_its_environment_fails(tmp_path, capsys):
    assert bridge_bench.signoff_main({}) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err
    environment = {"SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(SCHEMATIC),
                   "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.2"}
    assert bridge_bench.signoff_main(environment) == 1
    assert "missing" in capsys.readouterr().err


# THE SCHEMATIC AT TT
def switch_widths(path):
    subcircuits = bridge_bench.read_subcircuits(path)
    widths = []
    for cell in ("hs_switch", "ls_switch"):
        (_, words), = subcircuits[cell].instances
        widths.append(float(next(w for w in words if w.lower().startswith("w=")).split("=")[1].rstrip("u")))
    return widths


def tt_run(netlist, folder):
    """The exit status, the printed lines and the folder of every deck at tt, run as sign-off runs it."""
    header = folder / "header.spice"
    header.write_text(devices.library_lines(devices.corner_named("tt")) + "\n")
    environment = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(folder),
                   "SIGNOFF_VDD": "1.2", "SIGNOFF_CORNER": "tt"}
    printed = io.StringIO()
    with contextlib.redirect_stdout(printed):
        status = bridge_bench.signoff_main(environment)
    return status, printed.getvalue(), folder


@pytest.fixture(scope="module")
def schematic_tt(tmp_path_factory):
    assert SCHEMATIC.exists(), "%s is missing; xschem writes it from cells/bridge/bridge.sch" % SCHEMATIC
    assert switch_widths(SCHEMATIC) == [HIGH_WIDTH, LOW_WIDTH], "%s is older than the switch schematics" % SCHEMATIC
    return tt_run(SCHEMATIC, tmp_path_factory.mktemp("schematic_tt"))


@pytest.fixture(scope="module")
def extracted_tt(tmp_path_factory):
    assert EXTRACTED.exists(), "%s is missing; run make build first" % EXTRACTED
    return tt_run(EXTRACTED, tmp_path_factory.mktemp("extracted_tt"))


def measured(run, name):
    status, printed, _ = run
    assert status == 0, "the tt run failed"
    return bridge_bench.ngspice.figure(printed, name)


@pytest.mark.parametrize("run", ["schematic_tt", "extracted_tt"])
def test_tt_run_prints_every_figure_once_and_what_set_them(run, request):
    figures = request.getfixturevalue(run)
    for name in bridge_bench.FIGURES:
        measured(figures, name)
    lines = figures[1].splitlines()
    assert len([line for line in lines if " = " in line]) == len(bridge_bench.FIGURES)
    plain = [line for line in lines if " = " not in line]
    assert [line.split()[0] for line in plain] == list(bridge_bench.SET_FIGURES)
    assert all(re.match(r"\w+ set by (VGS \S+ \(sg13_|VDS \S+ \(sg13_|LX at |stress_\w+_v, V[GD]S )", line)
               for line in plain)


@pytest.mark.parametrize("run", ["schematic_tt", "extracted_tt"])
def test_rising_stress_is_vin_less_the_lx_minimum(run, request):
    # VIN at the rising half's LX minimum, less that minimum, read from the same run's log. Where
    # another device sets the rising half's stress, the high side's VDS is still a lower bound of it.
    figures = request.getfixturevalue(run)
    log = (figures[2] / "switching" / "ngspice.log").read_text()
    vin = bridge_bench.ngspice.figure(log, "vin_at_lx_min_rise")
    hand = vin - measured(figures, "lx_min_rise_v")
    (setter,) = [line for line in figures[1].splitlines() if line.startswith("stress_rise_v set by")]
    if re.search(r"VDS \S+ \(sg13_lv_pmos, \S*vin\S* to \S*lx\S*\)", setter):
        assert measured(figures, "stress_rise_v") == pytest.approx(hand, abs=0.010)
    else:
        assert measured(figures, "stress_rise_v") >= hand - 0.010


def test_extracted_loss_is_near_the_sizing_of_the_bridge(extracted_tt):
    # The sizing's bridge losses at 100 mA: conduction, gate drive, dead-time diodes and the switch node.
    losses = sizing_point().losses
    bridge_part = sum(losses[name] for name in ("conduction", "gate_drive", "deadtime", "switch_node"))
    assert measured(extracted_tt, "loss_mw") == pytest.approx(1e3 * bridge_part, rel=0.25)


@pytest.mark.parametrize("run", ["schematic_tt", "extracted_tt"])
def test_power_down_holds_the_high_side_off(run, request):
    assert measured(request.getfixturevalue(run), "powerdown_hs_vgs_min_v") >= -0.05


# SECOND SIMULATION OF THE SIZING
# The sizing's resistances are the device table's channel plus a 30 mohm wiring allowance, and its
# gate charge counts both switch gates, both chains' gates and drains, and the high side's foot.
def sizing_point():
    return bridge.operating_point(HIGH_WIDTH, LOW_WIDTH, devices.load(), "tt", 0.1)


def channel(kind, width):
    return devices.load().value("tt", "%s.ron_width" % kind) / width


def sizing_charge():
    table = devices.load()
    chains = [bridge.Driver(nmos=drawn, pmos=tuple(2 * w for w in drawn), taper=0.0)
              for drawn in (DRAWN_HIGH, DRAWN_LOW)]
    switches = (HIGH_WIDTH * table.value("tt", "pmos.gate_charge")
                + LOW_WIDTH * table.value("tt", "nmos.gate_charge"))
    # The foot under the high side's last pull-down is as wide as that stage's NMOS, its gate on PRE.
    foot = DRAWN_HIGH[-1] * table.value("tt", "nmos.gate_charge")
    return switches + foot + sum(bridge.driver_charge(chain, table, "tt") for chain in chains)


def lumped_wiring(model, width):
    """Drain and source wiring in ohm of the merged switch instance of that model and width in the extracted bridge."""
    lines = EXTRACTED.read_text().splitlines()
    fingers = " m=%d" % round(width / bridge.Design().finger_width)
    (name,) = [line.split()[0] for line in lines if line.startswith("XM") and " %s " % model in line
               and line.endswith(fingers)]
    ohms = [float(line.split()[3]) for line in lines if line.split()[:1] in (["R%s_d" % name], ["R%s_s" % name])]
    assert len(ohms) == 2
    return sum(ohms)


@pytest.mark.parametrize("figure, kind, width", [("ron_high_mohm", "pmos", HIGH_WIDTH), ("ron_low_mohm", "nmos", LOW_WIDTH)])
def test_schematic_resistance_is_the_sizing_channel(schematic_tt, figure, kind, width):
    assert measured(schematic_tt, figure) == pytest.approx(1e3 * channel(kind, width), rel=0.10)


def test_schematic_high_side_resistance_matches_the_sizing(schematic_tt):
    assert measured(schematic_tt, "ron_high_mohm") == pytest.approx(1e3 * sizing_point().high_side_resistance, rel=0.10)


@pytest.mark.xfail(strict=True, reason="schematic at tt: 282.1 mohm against 317.4 mohm from the sizing (-11.1%); "
                   "the schematic has no wiring while the sizing adds its 30 mohm allowance")
def test_schematic_low_side_resistance_matches_the_sizing(schematic_tt):
    assert measured(schematic_tt, "ron_low_mohm") == pytest.approx(1e3 * sizing_point().low_side_resistance, rel=0.10)


def test_schematic_gate_charge_matches_the_sizing(schematic_tt):
    assert measured(schematic_tt, "gate_charge_pc") == pytest.approx(1e12 * sizing_charge(), rel=0.10)


@pytest.mark.parametrize("figure, model, kind, width", [("ron_high_mohm", "sg13_lv_pmos", "pmos", HIGH_WIDTH),
                                                        ("ron_low_mohm", "sg13_lv_nmos", "nmos", LOW_WIDTH)])
def test_extracted_resistance_less_its_wiring_is_the_sizing_channel(extracted_tt, figure, model, kind, width):
    wiring = lumped_wiring(model, width)
    assert measured(extracted_tt, figure) - 1e3 * wiring == pytest.approx(1e3 * channel(kind, width), rel=0.10)


@pytest.mark.xfail(strict=True, reason="extracted bridge at tt, make build of 2026-12-20: 491 mohm against 385 mohm "
                   "from the sizing (+28%); the high side's wiring is 144 mohm against the 30 mohm allowance")
def test_extracted_high_side_resistance_matches_the_sizing(extracted_tt):
    assert measured(extracted_tt, "ron_high_mohm") == pytest.approx(1e3 * sizing_point().high_side_resistance, rel=0.10)


@pytest.mark.xfail(strict=True, reason="extracted bridge at tt, make build of 2026-12-20: 543 mohm against 317 mohm "
                   "from the sizing (+71%); the low side's wiring is 267 mohm against the 30 mohm allowance")
def test_extracted_low_side_resistance_matches_the_sizing(extracted_tt):
    assert measured(extracted_tt, "ron_low_mohm") == pytest.approx(1e3 * sizing_point().low_side_resistance, rel=0.10)


def test_extracted_gate_charge_matches_the_sizing(extracted_tt):
    assert measured(extracted_tt, "gate_charge_pc") == pytest.approx(1e12 * sizing_charge(), rel=0.10)


# The sizing's power-down current is the high side's leakage at its drawn width and both drivers
# held, each stage leaking through its off device, at the leakage corner ff_hot.
@pytest.fixture(scope="module")
def extracted_powerdown_ff_hot(tmp_path_factory):
    assert EXTRACTED.exists(), "%s is missing; run make build first" % EXTRACTED
    corner = devices.corner_named(bridge.Design().leakage_corner)
    return bridge_bench.powerdown(EXTRACTED, devices.library_lines(corner), corner.vdd, corner.name,
                                  tmp_path_factory.mktemp("powerdown_ff_hot"))


@pytest.mark.xfail(strict=True, reason="the common-launch bridge leaks 8.44 uA at ff_hot (bridge bench of "
                   "2026-12-20 05:01 UTC) against the sizing's 11.42 uA, -26%; the earlier bridge read 10.69 uA; "
                   "the cause is not traced")
def test_extracted_power_down_current_matches_the_sizing_leakage(extracted_powerdown_ff_hot):
    high, held = bridge.leakage(HIGH_WIDTH, LOW_WIDTH, devices.load())
    assert extracted_powerdown_ff_hot["powerdown_ua"] == pytest.approx(1e6 * (high + held), rel=0.20)
    assert extracted_powerdown_ff_hot["powerdown_hs_vgs_min_v"] >= -0.05


# COST DECKS
@pytest.mark.parametrize("setting, step, options", [("bench", "1e-11", False), ("budget", "1e-10", True)])
def test_cost_deck_runs_400_ns_once_without_measures(tmp_path, setting, step, options):
    netlist = tmp_path / "flat.spice"
    netlist.write_text(FLAT)
    pairs = bridge_bench.stress_pairs(bridge_bench.bridge_devices(netlist))
    deck = bridge_bench.switching_deck(netlist, ".lib cornerMOSlv.lib mos_tt", 1.2, "tt", pairs, cost=setting)
    lines = deck.splitlines()
    assert [line for line in lines if line.startswith("tran ")] == ["tran 5e-12 4e-07 0 %s" % step]
    assert not [line for line in lines if line.startswith("meas ")]
    assert (".options trtol=1" in lines) is options
    assert lines[-3:] == ["quit", ".endc", ".end"]
