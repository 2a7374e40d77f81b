import pytest

from conftest import CASES
from plugrid.sim import extracted


def instances(text):
    return [line.split() for line in text.splitlines() if line.startswith("XM")]


def params(words):
    return dict(word.split("=") for word in words if "=" in word)


# MERGING
def test_two_fingers_on_the_same_nets_merge():
    text, groups, _ = extracted.merged_netlist(CASES / "merge_same.spice")
    (words,) = instances(text)
    assert words[1:6] == ["D", "G", "S", "B", "sg13_lv_pmos"]
    values = params(words)
    assert values["m"] == "2" and values["w"] == "20u" and values["l"] == "0.13u"
    # The per-finger areas are the mean, so the merged source keeps the 10.6p of the two fingers.
    assert float(values["as"]) == pytest.approx(5.3e-12)
    assert float(values["ps"]) == pytest.approx(30.53e-6)
    assert float(values["ad"]) == pytest.approx(3.8e-12)


def test_fingers_with_drain_and_source_swapped_merge():
    text, _, _ = extracted.merged_netlist(CASES / "merge_fingers.spice")
    merged = [words for words in instances(text) if params(words)["m"] == "2"]
    assert len(merged) == 1
    values = params(merged[0])
    # X1 is S G D B, so its as and ps belong to the merged drain.
    assert float(values["ad"]) == pytest.approx(4e-12)
    assert float(values["as"]) == pytest.approx(4e-12)
    assert float(values["pd"]) == pytest.approx(5e-6)
    assert float(values["ps"]) == pytest.approx(5e-6)


def test_other_gate_other_length_and_other_width_stay_apart():
    text, groups, _ = extracted.merged_netlist(CASES / "merge_fingers.spice")
    assert len(groups) == 4
    singles = [params(words) for words in instances(text) if params(words)["m"] == "1"]
    assert sorted((p["w"], p["l"]) for p in singles) == [("2u", "0.13u"), ("2u", "0.26u"), ("4u", "0.13u")]
    assert any(words[2] == "G2" for words in instances(text))


def test_capacitors_and_resistors_are_all_kept():
    text, _, _ = extracted.merged_netlist(CASES / "merge_fingers.spice")
    for line in ("Cw0 D S 1e-15", "Cw1 G B 2e-15", "Rfloat0 untied_substrate 0 1e15"):
        assert line in text.splitlines()


@pytest.mark.parametrize("case", ["merge_same.spice", "merge_source_first.spice"])
def test_drain_is_the_net_first_in_the_port_list(case):
    text, _, _ = extracted.merged_netlist(CASES / case)
    (words,) = instances(text)
    ports = next(line.split()[2:] for line in text.splitlines() if line.startswith(".subckt"))
    assert words[1] == ports[0] and words[3] == ports[2]


def test_source_first_ports_swap_the_geometry_too():
    text, _, _ = extracted.merged_netlist(CASES / "merge_source_first.spice")
    values = params(instances(text)[0])
    assert float(values["ad"]) == pytest.approx(3e-12) and float(values["as"]) == pytest.approx(1e-12)


# UNREADABLE NETLISTS
@pytest.mark.parametrize("case, words", [("merge_garbled_instance.spice", "not a parameter"),
                                         ("merge_three_nodes.spice", "four nodes"),
                                         ("merge_garbled_value.spice", "not a number"),
                                         ("merge_empty.spice", "no whole .subckt"),
                                         ("merge_no_mos.spice", "no MOS instance"),
                                         ("merge_fractional_m.spice", "positive whole number"),
                                         ("merge_zero_m.spice", "positive whole number"),
                                         ("no_such_netlist.spice", "missing")])
def test_unreadable_netlists_fail(case, words):
    with pytest.raises(extracted.NetlistError, match=words):
        extracted.merged_netlist(CASES / case)


def test_the_command_fails_on_a_garbled_netlist(tmp_path):
    status = extracted.main([str(CASES / "merge_garbled_instance.spice"), "-o", str(tmp_path / "out.spice")])
    assert status == 1 and not (tmp_path / "out.spice").exists()


@pytest.mark.parametrize("text, value", [("3.8p", 3.8e-12), ("20.38u", 20.38e-6), ("1e15", 1e15),
                                         ("1meg", 1e6), ("2.5", 2.5), ("0.13U", 0.13e-6)])
def test_numbers(text, value):
    assert extracted.number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["abc", "", "1..2p", "p3"])
def test_bad_numbers_fail(text):
    with pytest.raises(extracted.NetlistError):
        extracted.number(text)


# WIRING
def test_lumped_resistance_of_a_chain_by_hand():
    # 1 A in at P, 0.5 A out at each of n1 and n2: V(n1) = 1 V, V(n2) = 1.5 V, mean 1.25 V.
    wires = [("P", "n1", 1.0), ("n1", "n2", 1.0)]
    assert extracted.lumped_resistance(wires, "P", ["n1", "n2"]) == pytest.approx(1.25)
    assert extracted.lumped_resistance(wires, "P", ["n2", "n1"]) == pytest.approx(1.25)


def test_lumped_resistance_of_parallel_wires_and_of_a_tap_on_the_port():
    assert extracted.lumped_resistance([("P", "n", 2.0), ("n", "P", 2.0)], "P", ["n"]) == pytest.approx(1.0)
    assert extracted.lumped_resistance([("P", "n", 2.0)], "P", ["P", "P"]) == 0.0


def test_lumped_resistance_fails_without_a_path():
    with pytest.raises(extracted.NetlistError, match="no wiring"):
        extracted.lumped_resistance([("P", "n1", 1.0), ("n2", "n3", 1.0)], "P", ["n1", "n2"])


def test_rc_netlist_gives_one_series_resistor_per_wired_terminal():
    text, _, lumped = extracted.merged_netlist(CASES / "merge_same.spice", CASES / "merge_rc.spice")
    lines = text.splitlines()
    assert "RXM1_d D D__XM1 1.25" in lines
    assert "RXM1_s S S__XM1 0.5" in lines
    (words,) = instances(text)
    assert words[1:5] == ["D__XM1", "G", "S__XM1", "B"]
    # The capacitors come from the "c" netlist, not from the "rc" one.
    assert not any(line.startswith("Cw") for line in lines)


def test_rc_netlist_with_a_cut_wire_fails():
    with pytest.raises(extracted.NetlistError, match="no wiring"):
        extracted.merged_netlist(CASES / "merge_same.spice", CASES / "merge_rc_cut.spice")


def test_rc_netlist_with_other_fingers_fails():
    with pytest.raises(extracted.NetlistError, match="differ"):
        extracted.merged_netlist(CASES / "merge_same.spice", CASES / "merge_rc_one_finger.spice")


def test_rc_netlist_of_another_cell_fails():
    with pytest.raises(extracted.NetlistError, match="not the same subcircuit"):
        extracted.merged_netlist(CASES / "merge_same.spice", CASES / "merge_source_first.spice")


# INTERNAL NETS
STAR = [("c", "a", 1.0), ("c", "b", 2.0), ("c", "d", 3.0)]


def test_resistance_between_two_tap_sets_by_hand():
    # Two taps at the far ends of 2 ohm each, in parallel, against one tap: 1 ohm either way round,
    # and one of the two far taps against the other: 4 ohm.
    wires = [("p", "q1", 2.0), ("p", "q2", 2.0)]
    assert extracted.between(wires, ["q1", "q2"], ["p"]) == pytest.approx(1.0)
    assert extracted.between(wires, ["p"], ["q1", "q2"]) == pytest.approx(1.0)
    assert extracted.between(wires, ["q1"], ["q2"]) == pytest.approx(4.0)


def test_star_recovers_the_arms_of_a_star_in_any_order():
    assert extracted.star(STAR, [["a"], ["b"], ["d"]]) == pytest.approx([1.0, 2.0, 3.0])
    assert extracted.star(STAR, [["d"], ["b"], ["a"]]) == pytest.approx([3.0, 2.0, 1.0])


@pytest.mark.parametrize("named_at", ["a", "b"])
@pytest.mark.parametrize("sets", [[["a"], ["b"]], [["b"], ["a"]]])
def test_two_sets_share_their_resistance_equally_wherever_the_named_node_hangs(named_at, sets):
    wires = [("a", "b", 3.0), ("m", named_at, 5.0)]
    assert extracted.star(wires, sets) == pytest.approx([1.5, 1.5])


def test_star_fails_where_a_tap_has_no_wiring():
    with pytest.raises(extracted.NetlistError, match="no wiring"):
        extracted.star([("a", "b", 1.0), ("c", "d", 1.0)], [["a"], ["d"]])


def test_internal_net_lumps_add_up_to_the_wiring_between_its_groups():
    # From the named node the lumps would be 5 and 8 ohm; the current between the groups sees 3.
    text, _, _ = extracted.merged_netlist(CASES / "merge_internal.spice", CASES / "merge_internal_rc.spice")
    lumps = {line.split()[0]: float(line.split()[3]) for line in text.splitlines() if line.startswith("RXM")}
    # The lower group's drain is VSS, the net first in the port list, so M is its source.
    assert lumps["RXM1_s"] + lumps["RXM2_s"] == pytest.approx(3.0, rel=1e-5)
    assert lumps["RXM1_s"] == pytest.approx(1.5, rel=1e-5)


def test_internal_net_lumps_do_not_follow_the_named_node():
    # Magic moves the named node along such a net from one extraction to the next.
    near_upper, _, _ = extracted.merged_netlist(CASES / "merge_internal.spice", CASES / "merge_internal_rc.spice")
    near_lower, _, _ = extracted.merged_netlist(CASES / "merge_internal.spice",
                                                CASES / "merge_internal_rc_lower.spice")
    assert near_upper == near_lower
