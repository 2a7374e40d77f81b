import pytest

from conftest import CASES, ROOT
from plugrid.sim import converter, converter_settled as settled

TABLE = ROOT / "benches" / "converter_start.inc"
SETTLED = CASES / "converter_settled_tt_60ma.txt"
CASE = (CASES / "converter_start_case.inc").read_text()
INDUCTOR = ROOT / "models" / "inductor_20n.spice"
TT = converter.CORNERS.index("tt")
LOAD = 0.06


def settled_case(out, il):
    return "* a settled run of this test\nout = %r\nil = %r\n" % (out, il)


# THE TABLE AGAINST THE SETTLED RUN
def test_settled_run_names_its_command():
    first = SETTLED.read_text().splitlines()[0]
    assert first.startswith("*") and "`make converter_settled`" in first and "tt and 60 mA" in first


def test_start_table_holds_the_settled_state_at_tt_and_60ma():
    # make converter_settled remakes the settled run; make converter_start remakes the table.
    (table_out, settled_out), (table_il, settled_il) = settled.compare(
        TABLE.read_text(), SETTLED.read_text(), TT, LOAD, converter.rdc(INDUCTOR))
    assert abs(table_out - settled_out) <= settled.OUT_LIMIT
    assert abs(table_il - settled_il) <= settled.IL_LIMIT


# READING THE TABLE
@pytest.mark.parametrize("corner, load, out, lx", [(0, 0.06, 0.9001, 0.9091), (0, 0.02, 0.9, 0.903),
                                                   (1, 0.06, 0.9011, 0.910175), (4, 0.1, 0.9042, 0.9195)])
def test_table_entry_of_corner_and_load(corner, load, out, lx):
    assert settled.start_value(CASE, "out", corner, load) == pytest.approx(out, abs=1e-12)
    assert settled.start_value(CASE, "lx", corner, load) == pytest.approx(lx, abs=1e-12)


def test_inductor_current_of_the_entry_is_lx_less_out_over_rdc():
    out, il = settled.table_state(CASE, 0, 0.06, 0.15)
    assert out == pytest.approx(0.9001) and il == pytest.approx(0.06)


@pytest.mark.parametrize("edit, match", [
    (("load < 0.08 ? 0.9001 :", "load < 0.08 ? 0.90.01 :"), "0.01 where : was expected"),
    (("load < 0.08 ? 0.9001 :", "load < 0.08 ? 0.9001"), "where : was expected"),
    (("load < 0.08 ? 0.9001 :", "load < 0.08 ? 0.9001 : :"), "where a value was expected"),
    (("{corner == 0 ? (load", "{corner == 0 ? (lode"), "unknown name 'lode'"),
    (("0.9042) : 0}", "0.9042) : 0 0}"), "after the expression"),
    (("0.9042) : 0}", "0.9042) : 0 ; 1}"), "cannot read"),
], ids=["garbled number", "missing branch", "extra colon", "unknown name", "trailing value", "stray character"])
def test_garbled_table_entry_fails(edit, match):
    text = CASE.replace(*edit, 1)
    assert text != CASE
    with pytest.raises(settled.StartError, match=match):
        settled.start_value(text, "out", 0, 0.06)


def test_missing_corner_entry_fails():
    # Without its corner == 0 branch, corner 0 would fall through to the closing 0.
    branch = "corner == 0 ? (load < 0.04 ? 0.9 : load < 0.08 ? 0.9001 : 0.9002) : "
    text = CASE.replace("{" + branch, "{", 1)
    assert text != CASE
    with pytest.raises(settled.StartError, match="start_out holds no entry of corner 0"):
        settled.start_value(text, "out", 0, 0.06)


@pytest.mark.parametrize("count", [0, 2], ids=["missing", "repeated"])
def test_missing_or_repeated_function_fails(count):
    line, = [line for line in CASE.splitlines() if line.startswith(".func start_out(")]
    text = CASE.replace(line + "\n", (line + "\n") * count)
    with pytest.raises(settled.StartError, match="holds %d functions start_out" % count):
        settled.start_value(text, "out", 0, 0.06)


# THE COMPARISON
@pytest.mark.parametrize("shift", [0.99, -0.99], ids=["table above", "table below"])
def test_entry_just_inside_passes(shift):
    settled.compare(CASE, settled_case(0.9001 - shift * 1e-3, 0.06 - shift * 2e-3), 0, 0.06, 0.15)


@pytest.mark.parametrize("shift", [1.01, -1.01], ids=["table above", "table below"])
def test_entry_just_past_fails(shift):
    with pytest.raises(settled.StartError, match="output .* past 1.0 mV"):
        settled.compare(CASE, settled_case(0.9001 - shift * 1e-3, 0.06), 0, 0.06, 0.15)
    with pytest.raises(settled.StartError, match="inductor current .* past 2.0 mA"):
        settled.compare(CASE, settled_case(0.9001, 0.06 - shift * 2e-3), 0, 0.06, 0.15)


@pytest.mark.parametrize("text", ["* run\nil = 0.06\n", "* run\nout = 0.9\nout = 0.9\nil = 0.06\n",
                                  "* run\nout = 0.9.0\nil = 0.06\n"], ids=["missing", "repeated", "garbled"])
def test_unreadable_settled_run_fails(text):
    with pytest.raises(settled.StartError, match="values of out"):
        settled.compare(CASE, text, 0, 0.06, 0.15)
