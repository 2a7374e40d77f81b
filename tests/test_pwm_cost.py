import pytest

from plugrid.sim import pwm_cost

NETLIST = """.subckt other A B
XM1 A B B B sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends
.subckt pwm CLK VDDA VSS
XMN1 a CLK VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMP1 a CLK VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMP2 b a VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 m=4
XC1 b VSS cap_cmim w=5u l=5u m=2
XR1 b c VSS rppd w=0.5e-6 l=2e-6 m=1 b=0
.ends
"""


def test_device_count_counts_instances_of_the_cell_only():
    assert pwm_cost.device_count(NETLIST) == {"nmos": 1, "pmos": 2, "cap_cmim": 1, "rppd": 1}


def test_device_count_refuses_an_instance_that_is_no_kit_device():
    with pytest.raises(pwm_cost.CostError):
        pwm_cost.device_count(NETLIST.replace("sg13_lv_pmos w=1u l=0.13u ng=1 m=4", "ideal_switch"))


def test_device_count_refuses_a_netlist_without_the_cell():
    with pytest.raises(pwm_cost.CostError):
        pwm_cost.device_count(NETLIST, cell="buck")


def test_cost_deck_puts_the_modulator_in_place_of_the_pwm_source(tmp_path):
    from plugrid.sizing import devices
    bridge = tmp_path / "bridge.spice"
    bridge.write_text(".subckt bridge VIN VSS LX PWM EN\n.ends\n")
    deck = pwm_cost.deck(bridge, tmp_path / "pwm.spice", devices.corner_named("tt"))
    assert "vpwm" not in deck
    assert "xpwm clk en vc ss ibias vin 0 pwm pwm" in deck
    assert deck.count(" uic") == 1
