import pytest

from plugrid.sim import ngspice


def test_figure_reads_print_and_meas_lines():
    text = "Circuit: x\nron = 2.989280e+01\ngate_charge         =  -4.06832e-14 from=  0.00000e+00 to=  2.00000e-09\n"
    assert ngspice.figure(text, "ron") == pytest.approx(29.8928)
    assert ngspice.figure(text, "gate_charge") == pytest.approx(-4.06832e-14)


@pytest.mark.parametrize("text", ["", "ron = 1\nron = 2\n", "ron = 1.2.3\n", "ron = nan\n", "bron = 1\n"],
                         ids=["missing", "twice", "garbled", "not a number", "other name"])
def test_figure_refuses_anything_but_one_clean_value(text):
    with pytest.raises(ngspice.SimulationError, match="values of ron"):
        ngspice.figure(text, "ron")
