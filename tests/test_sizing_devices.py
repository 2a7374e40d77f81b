import numpy as np
import pytest

from conftest import ROOT
from plugrid.sim import extracted, ngspice, switch_bench
from plugrid.sizing import bridge, devices

TABLE = devices.load()
TT = devices.corner_named("tt")
FF_HOT = devices.corner_named("ff_hot")


def run(deck, folder, *names):
    output, _ = ngspice.run(deck, folder, timeout=600)
    return {name: ngspice.figure(output, name) for name in names}


# CACHED TABLE
def test_cached_table_matches_a_fresh_run_at_tt(tmp_path):
    fresh = devices.characterise_corner(TT, tmp_path)
    for quantity in devices.expected_quantities():
        assert fresh[quantity] == pytest.approx(TABLE.value("tt", quantity), rel=1e-4), quantity


def test_table_header_names_its_generator():
    head = devices.TABLE.read_text().splitlines()[:2]
    assert "python -m plugrid.sizing.devices" in head[1]


def edited_table(tmp_path, old, new):
    text = devices.TABLE.read_text()
    assert old in text
    path = tmp_path / "table.csv"
    path.write_text(text.replace(old, new, 1))
    return path


def test_missing_table_fails(tmp_path):
    with pytest.raises(devices.DeviceTableError, match="cannot be read"):
        devices.load(tmp_path / "absent.csv")


@pytest.mark.parametrize("old,new,message", [
    ("tt,nmos.ron_width,", "tt,nmos.ron_width,x", "not a number"),
    ("tt,nmos.leakage,", "tt,nmos.leakage,,", "fields"),
    (",ohm*um\n", ",ohm\n", "expected ohm\\*um"),
    ("corner,quantity,value,unit\n", "", "header"),
], ids=["garbled number", "garbled row", "wrong unit", "missing header"])
def test_garbled_table_fails(tmp_path, old, new, message):
    with pytest.raises(devices.DeviceTableError, match=message):
        devices.load(edited_table(tmp_path, old, new))


def test_missing_figure_fails(tmp_path):
    text = devices.TABLE.read_text()
    lines = [line for line in text.splitlines() if not line.startswith("ss_hot,pmos.leakage,")]
    path = tmp_path / "table.csv"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(devices.DeviceTableError, match="lacks 1 figures at corner ss_hot"):
        devices.load(path)


def test_repeated_figure_fails(tmp_path):
    text = devices.TABLE.read_text()
    line = next(row for row in text.splitlines() if row.startswith("tt,npn.vbe@2.5e-06,"))
    path = tmp_path / "table.csv"
    path.write_text(text + line + "\n")
    with pytest.raises(devices.DeviceTableError, match="given twice"):
        devices.load(path)


def test_readings_outside_the_characterised_range_fail():
    with pytest.raises(devices.DeviceTableError, match="outside"):
        TABLE.reverse_drop("tt", "nmos", 400e-6)
    with pytest.raises(devices.DeviceTableError, match="outside"):
        TABLE.unit("tt", "pmos", 0.5, "vgs", 60e-6)
    with pytest.raises(devices.DeviceTableError, match="outside"):
        TABLE.npn_vbe("tt", 0.1e-6)


def test_crossing_refuses_a_curve_that_starts_above_its_target():
    with pytest.raises(devices.DeviceTableError, match="never crosses"):
        devices.crossing([0, 1, 2], [5, 6, 7], 1, "curve")
    assert devices.crossing([0, 1, 2], [0, 2, 4], 3, "curve") == pytest.approx(1.5)


# SECOND SIMULATIONS
# Each kind of figure is measured again by another method, at tt unless said.
def capacitance_deck(kind, terminal, corner):
    """Small-signal capacitance of one finger at 25 bias points, for C(V) integrated to a charge."""
    sign = 1 if kind == "nmos" else -1
    lines = ["* %s %s capacitance against bias" % (kind, terminal), devices.library_lines(corner)]
    for index, volts in enumerate(np.linspace(0, corner.vdd, 25)):
        node = "n%d" % index
        lines.append("v%s %s 0 dc %g ac 1" % (node, node, sign * volts))
        pins = "0 %s 0 0" % node if terminal == "gate" else "%s 0 0 0" % node
        lines.append("x%s %s sg13_lv_%s w=20u l=0.13u ng=1" % (node, pins, kind))
    lines += [".control", "ac lin 1 1meg 1meg"]
    lines += ["let c%d = abs(imag(i(vn%d))) / (2 * pi * 1e6)" % (i, i) for i in range(25)]
    lines += ["print %s" % " ".join("c%d" % i for i in range(25)), "quit", ".endc", ".end", ""]
    return "\n".join(lines)


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
@pytest.mark.parametrize("terminal", ["gate", "drain"])
def test_charge_matches_the_integrated_small_signal_capacitance(tmp_path, kind, terminal):
    values = run(capacitance_deck(kind, terminal, TT), tmp_path, *("c%d" % i for i in range(25)))
    capacitance = np.array([values["c%d" % i] for i in range(25)])
    volts = np.linspace(0, TT.vdd, 25)
    charge = np.trapezoid(capacitance, volts) / 20.0
    energy = np.trapezoid(capacitance * volts, volts) / 20.0
    assert charge == pytest.approx(TABLE.value("tt", "%s.%s_charge" % (kind, terminal)), rel=0.03)
    if terminal == "drain":
        assert energy == pytest.approx(TABLE.value("tt", "%s.drain_energy" % kind), rel=0.03)


def test_on_resistance_matches_the_extracted_low_side_channel(tmp_path):
    source = ROOT / "build" / "extracted" / "ls_switch.spice"
    assert source.exists(), "%s is missing; make build writes it" % source
    text, _, _ = extracted.merged_netlist(source)
    netlist = tmp_path / "channel.spice"
    netlist.write_text(text)
    ron = switch_bench.run(netlist, "ls_switch", "ron", tmp_path / "ron", kind="nmos")
    assert ron * bridge.DRAWN_WIDTHS[1] == pytest.approx(TABLE.value("tt", "nmos.ron_width"), rel=0.02)


def operating_point_deck(title, corner, circuit, figure, expression):
    return "\n".join(["* " + title, devices.library_lines(corner), circuit, ".control", "op",
                      "let %s = %s" % (figure, expression), "print " + figure, "quit", ".endc", ".end", ""])


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_leakage_of_a_wide_fingered_device_at_ff_hot(tmp_path, kind):
    sign = 1 if kind == "nmos" else -1
    circuit = "vd d 0 %g\nx1 d 0 0 0 sg13_lv_%s w=8000u l=0.13u ng=400" % (sign * FF_HOT.vdd, kind)
    deck = operating_point_deck("leakage of 8000 um in 400 fingers", FF_HOT, circuit, "leakage", "abs(i(vd))")
    leakage = run(deck, tmp_path, "leakage")["leakage"] / 8000
    assert leakage == pytest.approx(TABLE.value("ff_hot", "%s.leakage" % kind), rel=0.05)


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_reverse_drop_with_the_current_forced(tmp_path, kind):
    density = 30e-6
    sign = 1 if kind == "nmos" else -1
    circuit = "i1 d 0 %g\nx1 d 0 0 0 sg13_lv_%s w=20u l=0.13u ng=1" % (sign * density * 20, kind)
    deck = operating_point_deck("third-quadrant drop with the current forced", TT, circuit, "drop", "abs(v(d))")
    drop = run(deck, tmp_path, "drop")["drop"]
    assert drop == pytest.approx(TABLE.reverse_drop("tt", kind, density), abs=0.003)


def test_npn_collector_current_and_output_conductance_at_the_tabled_bias(tmp_path):
    vbe = TABLE.npn_vbe("tt", 2.5e-6)
    deck = """* npn13G2 at the tabled VBE
{libraries}
vb b 0 {vbe}
vc c 0 dc {vce} ac 1
xq c b 0 0 npn13G2 Nx=1 selft=0
.control
op
let collector = abs(i(vc))
print collector
ac lin 1 1k 1k
let go = abs(real(i(vc)))
print go
quit
.endc
.end
""".format(libraries=devices.library_lines(TT), vbe=vbe, vce=devices.NPN_VCE)
    values = run(deck, tmp_path, "collector", "go")
    assert values["collector"] == pytest.approx(2.5e-6, rel=0.01)
    assert values["go"] == pytest.approx(TABLE.npn_go("tt", devices.NPN_VCE), rel=0.15)


@pytest.mark.parametrize("kind,length", [("pmos", 0.5), ("pmos", 0.13), ("nmos", 1.0)])
def test_unit_current_gm_and_gds_at_the_tabled_gate_voltage(tmp_path, kind, length):
    current = 10e-6
    sign = 1 if kind == "nmos" else -1
    vgs = TABLE.unit("tt", kind, length, "vgs", current)
    deck = """* one 4 um unit at the tabled gate voltage
{libraries}
vg g 0 dc {gate} ac 1
vd d 0 dc {drain}
x1 d g 0 0 sg13_lv_{kind} w=4u l={length}u ng=1
vg2 g2 0 dc {gate}
vd2 d2 0 dc {drain} ac 1
x2 d2 g2 0 0 sg13_lv_{kind} w=4u l={length}u ng=1
.control
op
let current = abs(i(vd))
print current
ac lin 1 1k 1k
let gm = abs(real(i(vd)))
let gds = abs(real(i(vd2)))
print gm gds
quit
.endc
.end
""".format(libraries=devices.library_lines(TT), gate=sign * vgs, drain=sign * devices.UNIT_VDS, kind=kind,
           length=length)
    values = run(deck, tmp_path, "current", "gm", "gds")
    assert values["current"] == pytest.approx(current, rel=0.01)
    assert values["gm"] == pytest.approx(TABLE.unit("tt", kind, length, "gm", current), rel=0.03)
    assert values["gds"] == pytest.approx(TABLE.unit("tt", kind, length, "gds", current), rel=0.1)


def test_passives_against_the_kit_parameters():
    # rppd: 260 ohm a square at res_typ over a 10 um by 1.006 um body, plus two heads.
    body = 260.0 * 10 / 1.006
    assert TABLE.value("tt", "rppd.sheet") * 10 == pytest.approx(body, rel=0.05)
    # cap_cmim: 1.5 fF/um2 at cap_typ, and 10% more at cap_wcs.
    assert TABLE.value("tt", "cmim.area_capacitance") == pytest.approx(1.5e-15, rel=0.03)
    ratio = TABLE.value("ss_hot", "cmim.area_capacitance") / TABLE.value("tt", "cmim.area_capacitance")
    assert ratio == pytest.approx(1.1, rel=0.01)


def test_a_run_without_its_sweep_or_figure_fails(tmp_path):
    with pytest.raises(devices.DeviceTableError, match="cannot read the sweep"):
        devices.switch_figures("nmos", "ron = 30\n", tmp_path)
    (tmp_path / "reverse.txt").write_text("0 0\n-0.5 1e-3\n")
    with pytest.raises(devices.DeviceTableError, match="printed 0 values of leakage"):
        devices.switch_figures("nmos", "ron = 30\n", tmp_path)
