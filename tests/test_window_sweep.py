import pytest

from conftest import CASES
from plugrid.sim import bridge_bench, window_sweep
from plugrid.sizing import devices

DRIVEN = CASES / "window_inputs_driven.spice"
MISSING = CASES / "window_inputs_missing.spice"


# NETLIST VARIANT
def test_dead_time_outputs_and_their_lumps_are_cut(tmp_path):
    variant = tmp_path / "variant.spice"
    assert window_sweep.write_variant(DRIVEN, variant) == ["XM3", "XM4"]
    names = [line.split()[0] for line in variant.read_text().splitlines() if not line.startswith("*")]
    assert "XM3" not in names and "XM4" not in names
    # The lump resistors left alone on the cut devices' nodes go, that of a driver's gate stays.
    assert not {"RXM3_g", "RXM4_s", "RXM4_d"} & set(names)
    assert {"XM5", "XM6", "RXM6_g", "C1", "C2"} <= set(names)
    found = bridge_bench.bridge_devices(variant)
    assert [d.name for d in found] == ["xdut.xm1", "xdut.xm2", "xdut.xm5", "xdut.xm6"]


def test_other_subcircuits_are_kept_whole():
    other = ".subckt spare a hs_in\nXM9 hs_in a 0 0 sg13_lv_nmos w=1u l=0.13u\nR1 hs_in hs_in__XM3 5\n.ends\n"
    text, cut = window_sweep.open_inputs(other + DRIVEN.read_text(), "the case")
    assert cut == ["XM3", "XM4"]
    assert text.splitlines()[1:5] == other.splitlines()


def test_mos_with_three_nodes_fails():
    text = DRIVEN.read_text().replace("XM5 hs_gate hs_in VSS VSS", "XM5 hs_gate hs_in VSS")
    with pytest.raises(window_sweep.WindowError, match="XM5 has 3 nodes"):
        window_sweep.open_inputs(text, "the case")


def test_netlist_without_the_driver_inputs_is_refused():
    with pytest.raises(window_sweep.WindowError, match="holds no net hs_in or ls_in"):
        window_sweep.open_inputs(MISSING.read_text(), str(MISSING))


@pytest.mark.parametrize("cut, name", [("XM3", "hs_in"), ("XM4", "ls_in")])
def test_netlist_with_nothing_cut_on_one_input_is_refused(cut, name):
    text = "\n".join(line for line in DRIVEN.read_text().splitlines() if not line.startswith((cut + " ", "+")))
    with pytest.raises(window_sweep.WindowError, match="no MOS of bridge drives %s" % name):
        window_sweep.open_inputs(text, "the case")


def test_hierarchical_netlist_is_refused():
    text = DRIVEN.read_text().replace("XM3 hs_in PWM__XM3 VSS VSS sg13_lv_nmos w=1u l=0.13u m=2",
                                      "xdeadtime hs_in PWM__XM3 VSS deadtime")
    text = text.replace("XM4 VIN__XM4 PWM ls_in__XM4 VIN sg13_lv_pmos w=2u l=0.13u\n+ m=2", "")
    with pytest.raises(window_sweep.WindowError, match="nothing was cut"):
        window_sweep.open_inputs(text, "the case")


@pytest.mark.parametrize("netlist", [MISSING, CASES / "window_inputs_absent.spice"])
def test_command_refuses_the_netlist_in_one_line(tmp_path, capsys, netlist):
    folder, report = tmp_path / "runs", tmp_path / "report.txt"
    status = window_sweep.main(["--netlist", str(netlist), "--corners", "tt", "--folder", str(folder),
                                "--report", str(report)])
    assert status == 2
    error = capsys.readouterr().err
    assert error.startswith("window_sweep: ") and error.count("\n") == 1
    assert not folder.exists() and not report.exists()


@pytest.mark.parametrize("arguments", [["--corners", "nokit"], ["--rising-skews", "0,zero"],
                                       ["--falling-skews", "40"], ["--jobs", "0"],
                                       ["--rising-skews=-9000,0"]])
def test_bad_command_line_ends_in_one_line(tmp_path, capsys, arguments):
    folder = tmp_path / "runs"
    with pytest.raises(SystemExit) as stop:
        status = window_sweep.main(["--netlist", str(DRIVEN), "--folder", str(folder)] + arguments)
        raise SystemExit(status)
    assert stop.value.code == 2
    assert capsys.readouterr().err.count("\n") == 1
    assert not folder.exists()


# DECK
def deck(load=window_sweep.LOADS[0], edge_type="rising", rising=-50e-12, falling=240e-12):
    libraries = devices.library_lines(devices.corner_named("tt"))
    return window_sweep.sweep_deck("variant.spice", libraries, 1.2, "tt", {("lx", "vin"): "VDS xdut.xm1"},
                                   load, edge_type, rising, falling)


def test_deck_runs_one_analysis_with_a_maximum_step_and_quits():
    lines = deck().splitlines()
    analyses = [line for line in lines if line.split()[:1] in (["tran"], ["op"])]
    assert analyses == ["tran 5e-12 4e-08 0 1e-11"]
    assert lines[lines.index(".endc") - 1] == "quit"
    for start in ("vsupply rail 0 1.2", "lrail ", "rrail ", "cdirect ", "cdamped ", "rdamped ", "vpwm ",
                  "iload lx 0 ", "vhs_in xdut.hs_in 0 ", "vls_in xdut.ls_in 0 ", "xdut vin 0 lx pwm en bridge"):
        assert sum(line.startswith(start) for line in lines) == 1, start
    # The bench's own load and its current probe stay out; the sweep's load sits on LX itself.
    assert not any(line.split()[:1] in (["vload"], ["iload"]) and "lx_load" in line for line in lines)


def test_inputs_move_at_the_pwm_edges_and_the_skews():
    hs, ls = window_sweep.input_points(1.2, 40e-9, -50e-12, 240e-12)
    rise, fall = bridge_bench.rising_edge(2), bridge_bench.falling_edge(2)
    assert (rise, 0.0) in ls and (rise + bridge_bench.EDGE, 1.2) in ls
    assert (pytest.approx(rise - 50e-12), 1.2) in hs and (pytest.approx(rise), 0.0) in hs
    assert (fall, 0.0) in hs and (fall + bridge_bench.EDGE, 1.2) in hs
    assert (pytest.approx(fall + 240e-12), 1.2) in ls


def test_current_window_opens_at_the_first_input_move():
    text = deck(rising=-50e-12)
    begin = bridge_bench.rising_edge(2) - 50e-12
    assert "meas tran current_peak_2 max input_current from=%g to=%g" % (begin, begin + 1e-9) in text
    text = deck(edge_type="falling", falling=60e-12)
    begin = bridge_bench.falling_edge(2)
    assert "meas tran current_peak_2 max input_current from=%g to=%g" % (begin, begin + 1e-9) in text


def test_skews_across_the_next_pwm_edge_fail():
    with pytest.raises(window_sweep.WindowError, match="overlap the PWM edges"):
        window_sweep.input_points(1.2, 40e-9, 0.0, 2.5e-9)


@pytest.mark.parametrize("vdd", [1.14, 1.2, 1.26])
def test_loads_hold_their_average_valley_and_peak(vdd):
    average, valley, peak = window_sweep.LOADS
    assert sum(i for _, i in average.points(vdd, 40e-9)[1:3]) / 2 == pytest.approx(0.1)
    assert min(i for _, i in valley.points(vdd, 40e-9)) == pytest.approx(0.117)
    assert max(i for _, i in peak.points(vdd, 40e-9)) == pytest.approx(0.225)


# READING THE RUNS
PAIRS = {("lx", "vin"): "VDS xdut.xm1", ("0", "lx"): "VDS xdut.xm2"}
CROSSINGS = {"ls_fall_2": 26.30e-9, "hs_fall_2": 26.38e-9, "ls_fall_3": 36.30e-9, "hs_fall_3": 36.39e-9,
             "hs_rise_1": 24.45e-9, "ls_rise_1": 24.57e-9, "hs_rise_2": 34.45e-9, "ls_rise_2": 34.57e-9}


def log(**figures):
    values = dict(CROSSINGS, stress_2_0=1.61, stress_2_1=1.2, stress_3_0=1.58, stress_3_1=1.3,
                  lx_min_2=-0.46, lx_min_3=-0.47, current_peak_2=0.1236, current_peak_3=0.1231)
    values.update(figures)
    return "".join("%-20s=  %.6e at=  2.6e-08\n" % item for item in values.items())


def test_point_reads_the_rising_edge():
    point = window_sweep.read_point(log(), "the log", PAIRS, "rising", 0.0)
    assert point.deadtime_ps == pytest.approx(85)
    assert (point.stress_v, point.worst_stress) == (1.61, "VDS xdut.xm1")
    assert point.lx_min_v == -0.47 and point.current_peak_ma == pytest.approx(123.6)


@pytest.mark.parametrize("first, second", [(1.7, 1.5), (1.5, 1.7)])
def test_point_takes_the_worst_of_both_rising_edges_in_either_order(first, second):
    text = log(stress_2_1=first, stress_3_1=second, lx_min_2=-first / 3, lx_min_3=-second / 3,
               current_peak_2=first / 10, current_peak_3=second / 10)
    point = window_sweep.read_point(text, "the log", PAIRS, "rising", 0.0)
    assert (point.stress_v, point.worst_stress) == (1.7, "VDS xdut.xm2")
    assert point.lx_min_v == pytest.approx(-1.7 / 3) and point.current_peak_ma == pytest.approx(170)


def test_falling_point_reads_only_its_halves():
    text = log(stress_1_0=1.4, stress_1_1=1.1, lx_min_1=-0.2, current_peak_1=0.15, stress_3_0=9.9)
    point = window_sweep.read_point(text, "the log", PAIRS, "falling", 60.0)
    assert point.deadtime_ps == pytest.approx(120)
    assert point.stress_v == 1.61 and point.lx_min_v == -0.46 and point.current_peak_ma == pytest.approx(150)


@pytest.mark.parametrize("text, words", [
    (log().replace("hs_fall_3", "hs_fall_9"), "0 values of hs_fall_3"),
    (log().replace("stress_3_1          =  1.300000e+00", "stress_3_1 = 1.3.0"), "0 values of stress_3_1"),
    (log().replace("lx_min_2            =  -4.600000e-01", "lx_min_2 = nan"), "0 values of lx_min_2"),
    (log() + "current_peak_3 = 0.2\n", "2 values of current_peak_3"),
    ("", "0 values of ls_fall_2"),
])
def test_missing_or_garbled_figure_fails(text, words):
    with pytest.raises(bridge_bench.BenchError, match=words):
        window_sweep.read_point(text, "the log", PAIRS, "rising", 0.0)


# WINDOW EDGES
CURRENTS = [(200.0, 100.0), (150.0, 101.0), (100.0, 120.0), (50.0, 160.0), (0.0, 300.0)]
STRESSES = [(50.0, 1.5), (100.0, 1.6), (150.0, 1.7), (200.0, 1.9)]
DEEP_OVERLAP = [(-275.2, 1.722), (-173.3, 1.592), (-83.4, 1.504), (33.3, 1.478), (102.9, 1.496), (139.8, 1.735),
                (166.1, 1.968)]


@pytest.mark.parametrize("points", [CURRENTS, CURRENTS[::-1]])
def test_overlap_edge_in_either_order(points):
    # 50 mA over the 100 mA at 200 ps is passed between 100 ps (+20) and 50 ps (+60).
    assert window_sweep.overlap_edge(points).deadtime_ps == pytest.approx(62.5)


@pytest.mark.parametrize("points", [STRESSES, STRESSES[::-1]])
def test_stress_edge_in_either_order(points):
    assert window_sweep.stress_edge(points, 1.65).deadtime_ps == pytest.approx(125)


def test_overlap_edge_just_past_the_threshold():
    assert window_sweep.overlap_edge([(200.0, 100.0), (100.0, 150.01)]).deadtime_ps == pytest.approx(100.02, abs=1e-3)
    # Exceeding means more than 50 mA over.
    assert window_sweep.overlap_edge([(200.0, 100.0), (100.0, 150.0)]).deadtime_ps is None


def test_stress_edge_just_past_the_limit():
    assert window_sweep.stress_edge([(50.0, 1.5), (100.0, 1.6501)], 1.65).deadtime_ps == pytest.approx(99.9, abs=0.2)
    assert window_sweep.stress_edge([(50.0, 1.5), (100.0, 1.65)], 1.65).deadtime_ps == pytest.approx(100)
    assert window_sweep.stress_edge([(50.0, 1.5), (100.0, 1.6499)], 1.65).deadtime_ps is None


def test_edges_are_the_first_crossing_from_their_side():
    # The stress dips again after 100 ps, the current falls back at 0 ps.
    assert window_sweep.stress_edge([(50.0, 1.5), (100.0, 1.7), (150.0, 1.6), (200.0, 1.8)],
                                    1.65).deadtime_ps == pytest.approx(87.5)
    assert window_sweep.overlap_edge([(200.0, 100.0), (100.0, 200.0), (0.0, 120.0)]).deadtime_ps == 150


@pytest.mark.parametrize("points", [DEEP_OVERLAP, DEEP_OVERLAP[::-1]])
def test_stress_of_deep_overlap_is_no_stress_edge(points):
    # ff_cold, 100 mA, falling edge of the development bridge: the rail rings after shoot-through.
    assert window_sweep.stress_edge(points, 1.65).deadtime_ps == pytest.approx(126.7, abs=0.1)


@pytest.mark.parametrize("first, second", [(1.4, 1.4), (1.4, 1.45), (1.45, 1.4), (1.7, 1.4)])
def test_stress_edge_from_the_least_stressed_point_in_any_case(first, second):
    points = [(40.0, 1.5), (60.0, first), (80.0, second), (100.0, 1.55), (120.0, 1.75)]
    assert window_sweep.stress_edge(points, 1.65).deadtime_ps == pytest.approx(110)


def test_edges_never_crossed_are_not_numbers():
    overlap = window_sweep.overlap_edge([(200.0, 120.0), (100.0, 140.0), (0.0, 169.0)])
    stress = window_sweep.stress_edge([(50.0, 1.3), (200.0, 1.64)], 1.65)
    for edge in (overlap, stress):
        assert edge.deadtime_ps is None and str(edge) == "not reached within the sweep"


def test_stress_past_the_limit_at_every_dead_time_is_not_a_number():
    edge = window_sweep.stress_edge([(62.0, 1.67), (240.0, 1.8), (50.0, 1.71)], 1.65)
    assert edge.deadtime_ps is None and str(edge) == "reached at every dead time swept"


@pytest.mark.parametrize("points", [[], [(100.0, 1.7)]])
def test_fewer_than_two_points_fail(points):
    with pytest.raises(window_sweep.WindowError, match="at least two"):
        window_sweep.stress_edge(points, 1.65)


def test_report_states_an_edge_never_reached_in_words():
    # Two points at the interlock's shortest dead time, then the stress reaches 1.65 V at 137 ps.
    points = [window_sweep.Point(skew, 62.0 + max(skew, 0.0), 1.5 + skew / 500, "VDS xdut.xm4", -0.4, 120.0)
              for skew in (-150.0, 0.0, 100.0)]
    sweep = window_sweep.Sweep("tt", window_sweep.LOADS[1], "rising", points)
    lines = window_sweep.table([sweep], {"tt": (55.0, 183.0)}, 1.65, "bridge.spice", "today", "the command")
    row = next(line for line in lines if line.startswith("tt "))
    assert row.split()[4:] == ["not", "reached", "within", "the", "sweep", "137", "-", "-", "55/183"]


# LIMIT
def test_stress_limit_is_that_of_the_limits_file():
    assert window_sweep.stress_limit() == 1.65


def test_limits_file_without_the_stress_row_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "powerdown_current"\nmax = 50\n')
    with pytest.raises(window_sweep.WindowError, match="no single numeric device_stress"):
        window_sweep.stress_limit(path)


# MAKEFILE
def test_make_window_sweep_is_build_then_the_sweep_of_the_merged_bridge():
    from test_makefile import dry_run

    recipe = dry_run("window_sweep").strip().splitlines()
    assert recipe[-1] == (".venv/bin/python -m plugrid.sim.window_sweep --netlist build/merged/bridge.spice "
                          "--report build/window_sweep/report.txt")
    assert any("cells/bridge/layout.py" in line for line in recipe[:-1])
