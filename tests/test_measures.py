import pytest

from cenra import MeasurementError
from cenra.measures import read_measures


def test_values_from_ngspice_log(cases):
    values = read_measures(cases / "measures.log", ["wake_us_high", "peak_v", "settle_error", "track_error_uv"])

    assert values["wake_us_high"] == pytest.approx(1.791760e-03, rel=1e-9)
    assert values["peak_v"] == pytest.approx(2.979888e-01, rel=1e-9)
    assert values["settle_error"] == pytest.approx(-3.5e-4, rel=1e-9)
    assert values["track_error_uv"] == pytest.approx(-812.5, rel=1e-9)


def test_last_print_counts(cases):
    # wake_us_low is measured in seconds and printed again in microseconds
    values = read_measures(cases / "measures.log", ["wake_us_low"])

    assert values["wake_us_low"] == pytest.approx(1098.609, rel=1e-9)


def test_names_ignore_case(cases):
    values = read_measures(cases / "measures.log", ["WAKE_US_HIGH"])

    assert values["WAKE_US_HIGH"] == pytest.approx(1.791760e-03, rel=1e-9)


def test_failed_measure_fails(cases):
    with pytest.raises(MeasurementError, match="measure 'deck_missed' failed"):
        read_measures(cases / "measures.log", ["peak_v", "deck_missed"])


def test_failed_measure_printed_later_fails(cases):
    # the log prints wake_us_mid = 1.5 after its measure failed
    with pytest.raises(MeasurementError, match="measure 'wake_us_mid' failed"):
        read_measures(cases / "measures.log", ["wake_us_mid"])


def test_printed_as_failed_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("wake_us_low = 4.12e+02\nwake_us_high = failed\n")

    with pytest.raises(MeasurementError, match="'wake_us_high' reads 'failed'"):
        read_measures(path, ["wake_us_low", "wake_us_high"])


@pytest.mark.parametrize("token", ["4.1e+02x", "1.0e+00,2.0e+00", "nan", "", "1_000"])
def test_not_a_number_fails(tmp_path, token):
    path = tmp_path / "run.log"
    path.write_text(f"wake_us_high = {token}\n")

    with pytest.raises(MeasurementError, match="not a number"):
        read_measures(path, ["wake_us_high"])


def test_missing_name_fails(cases):
    with pytest.raises(MeasurementError, match="'wake_us_top' is not printed"):
        read_measures(cases / "measures.log", ["wake_us_high", "wake_us_top"])


def test_missing_log_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        read_measures(tmp_path / "run.log", ["wake_us_high"])
