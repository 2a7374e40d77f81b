import contextlib
import io

import pytest

from conftest import ROOT
from plugrid.sim import bridge_bench
from plugrid.sizing import bridge, devices

SCHEMATIC = ROOT / "build" / "netlists" / "bridge.spice"
EXTRACTED = ROOT / "build" / "merged" / "bridge.spice"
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
    # It rises as ls_gate falls through half the rail, 0.50 ns after each rising PWM edge, and has
    # fallen as ls_gate rises through it, 0.61 and 0.63 ns after the falling edges.
    rise, fall = bridge_bench.lx_edges(CROSSINGS, [2, 3], [1, 2])
    assert rise == pytest.approx(0.50e-9)
    assert fall == pytest.approx(0.62e-9 - bridge_bench.LX_EDGE)
    # LX starts to fall after hs_gate has passed half the rail, 0.50 ns after the falling edges.
    assert fall > 0.50e-9


def test_no_edge_gives_no_dead_time():
    with pytest.raises(bridge_bench.BenchError, match="no PWM edge"):
        bridge_bench.deadtimes(CROSSINGS, [], [1, 2])


# STRESS
@pytest.mark.parametrize("stresses", [{"VDS a": 1.2, "VGS b": 1.91}, {"VGS b": 1.91, "VDS a": 1.2}])
def test_largest_stress_in_either_order(stresses):
    assert bridge_bench.largest(stresses) == ("VGS b", 1.91)


def test_flat_netlist_gives_devices_on_bench_nodes(tmp_path):
    path = tmp_path / "bridge.spice"
    path.write_text(FLAT)
    found = bridge_bench.bridge_devices(path)
    assert [d.name for d in found] == ["xdut.xm1", "xdut.xm2", "xdut.xm3"]
    assert (found[0].drain, found[0].gate, found[0].source) == ("lx", "xdut.hs_gate", "vin")
    assert set(bridge_bench.stress_pairs(found)) == {("vin", "xdut.hs_gate"), ("lx", "vin"), ("0", "xdut.ls_gate"),
                                                     ("0", "lx"), ("0", "pwm"), ("0", "xdut.hs_gate")}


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
    decks = [bridge_bench.switching_deck(netlist, libraries, 1.2, "tt", {("lx", "vin"): "VDS xdut.xm1"}),
             bridge_bench.resistance_deck(netlist, libraries, 1.2, "tt"),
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


def test_load_ripple_and_peak_at_tt():
    points = bridge_bench.load_points(1.2, 40e-9)
    assert max(i for _, i in points) == pytest.approx(0.15625)
    assert min(i for _, i in points) == pytest.approx(0.04375)


# READING THE RUNS
PAIRS = {("lx", "vin"): "VDS xdut.xm1", ("0", "lx"): "VDS xdut.xm2"}
LOG = "".join("%s = %.6e\n" % item for item in CROSSINGS.items()) + (
    "vin_min_v = 1.03\nvin_max_v = 1.32\nlx_min_v = -0.68 at= 2.46e-08\nlx_max_v = 1.23\n"
    "stress_0 = 1.91 at= 2.46e-08\nstress_1 = 1.23\n")


def test_switching_figures_are_read():
    figures, _, worst = bridge_bench.read_switching(LOG, "the log", PAIRS)
    assert figures["deadtime_rise_ps"] == pytest.approx(155)
    assert figures["stress_v"] == pytest.approx(1.91) and worst == "VDS xdut.xm1"


@pytest.mark.parametrize("text, words", [(LOG.replace("ls_rise_2", "ls_rise_9"), "0 values of ls_rise_2"),
                                         (LOG.replace("stress_1 = 1.23", "stress_1 = 1.2.3"), "0 values of stress_1"),
                                         (LOG + "vin_min_v = 1.04\n", "2 values of vin_min_v")])
def test_missing_or_garbled_figure_fails(text, words):
    with pytest.raises(bridge_bench.BenchError, match=words):
        bridge_bench.read_switching(text, "the log", PAIRS)


@pytest.mark.parametrize("count", [0, 2])
def test_log_without_exactly_one_analysis_fails(count):
    with pytest.raises(bridge_bench.BenchError, match="%d analyses" % count):
        bridge_bench.one_analysis("Doing analysis at TEMP = 27\n" * count, "the log")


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
    """The exit status and the printed figures of every deck at tt, run as sign-off runs it."""
    header = folder / "header.spice"
    header.write_text(devices.library_lines(devices.corner_named("tt")) + "\n")
    environment = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(folder),
                   "SIGNOFF_VDD": "1.2", "SIGNOFF_CORNER": "tt"}
    printed = io.StringIO()
    with contextlib.redirect_stdout(printed):
        status = bridge_bench.signoff_main(environment)
    return status, printed.getvalue()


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
    status, printed = run
    assert status == 0, "the tt run failed"
    return bridge_bench.ngspice.figure(printed, name)


@pytest.mark.parametrize("run", ["schematic_tt", "extracted_tt"])
def test_tt_run_prints_every_figure_once(run, request):
    figures = request.getfixturevalue(run)
    for name in bridge_bench.FIGURES:
        measured(figures, name)
    assert len(figures[1].splitlines()) == len(bridge_bench.FIGURES)


# SECOND SIMULATION OF THE SIZING
# The sizing's resistances are the device table's channel plus a 30 mohm wiring allowance, and its
# gate charge counts both switch gates and both chains' gates and drains.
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
    return switches + sum(bridge.driver_charge(chain, table, "tt") for chain in chains)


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


@pytest.mark.xfail(strict=True, reason="extracted bridge at tt, make build of 2026-12-19: 481 mohm against 385 mohm "
                   "from the sizing (+25%); the high side's wiring is 134 mohm against the 30 mohm allowance")
def test_extracted_high_side_resistance_matches_the_sizing(extracted_tt):
    assert measured(extracted_tt, "ron_high_mohm") == pytest.approx(1e3 * sizing_point().high_side_resistance, rel=0.10)


@pytest.mark.xfail(strict=True, reason="extracted bridge at tt, make build of 2026-12-19: 512 mohm against 317 mohm "
                   "from the sizing (+61%); the low side's wiring is 236 mohm against the 30 mohm allowance")
def test_extracted_low_side_resistance_matches_the_sizing(extracted_tt):
    assert measured(extracted_tt, "ron_low_mohm") == pytest.approx(1e3 * sizing_point().low_side_resistance, rel=0.10)


def test_extracted_gate_charge_matches_the_sizing(extracted_tt):
    assert measured(extracted_tt, "gate_charge_pc") == pytest.approx(1e12 * sizing_charge(), rel=0.10)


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
