from conftest import ROOT, run_plugrid
from plugrid.sizing import buck_phase, devices

REPORT = ROOT / "doc" / "sizing_report.rst"
RESULT = buck_phase.size(devices.load())


def test_size_command_prints_every_table():
    result = run_plugrid("size", "buck_phase")
    assert result.returncode == 0, result.stderr
    for title in ("Bridge figures", "Duty at the latch", "Losses at 60 mA", "Drivers at tt", "Type III network",
                  "Error-amp figures"):
        assert title in result.stdout


def test_committed_report_matches_the_code():
    command = "plugrid size buck_phase --report doc/sizing_report.rst"
    assert REPORT.read_text() == "\n".join(buck_phase.report(RESULT, command)) + "\n"


def test_missing_table_fails_in_one_line(tmp_path):
    result = run_plugrid("size", "buck_phase", "--table", str(tmp_path / "absent.csv"))
    assert result.returncode == 1
    assert result.stderr.count("\n") == 1 and "cannot be read" in result.stderr


def test_garbled_table_fails_in_one_line(tmp_path):
    path = tmp_path / "table.csv"
    path.write_text(devices.TABLE.read_text().replace("tt,pmos.ron_width,", "tt,pmos.ron_width,2.4e+03e", 1))
    result = run_plugrid("size", "buck_phase", "--table", str(path))
    assert result.returncode == 1
    assert "not a number" in result.stderr


def test_plant_resistance_is_the_mean_path():
    point = RESULT.bridge.at("tt", 0.06)
    expected = (point.effective_duty * point.high_side_resistance
                + (1 - point.effective_duty) * point.low_side_resistance + 0.15)
    assert RESULT.plants["tt"].series_resistance == expected
    assert RESULT.plants["ss_hot"].vin / RESULT.plants["ss_hot"].ramp == 2.0
