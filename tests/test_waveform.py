import numpy as np
import pytest

from cenra import MeasurementError
from cenra.waveform import read_columns


def test_reads_ngspice_transient(cases):
    time, value = read_columns(cases / "tran_good.dat", ["time", "v(out)"])
    assert time.size == 11
    assert time[0] == 0.0
    assert time[-1] == pytest.approx(3.28e-5, rel=1e-9)
    assert value[1] == pytest.approx(7.50031416e-02, rel=1e-9)
    assert value[-1] == pytest.approx(7.60303694e-02, rel=1e-9)


def test_names_ignore_case(cases):
    (value,) = read_columns(cases / "tran_good.dat", ["V(OUT)"])
    assert value[-1] == pytest.approx(7.60303694e-02, rel=1e-9)


def test_picks_named_column_among_others(cases):
    freq, inoise, onoise = read_columns(
        cases / "noise_columns.dat", ["frequency", "inoise_spectrum", "onoise_spectrum"])
    assert freq[1] == pytest.approx(10.4712855, rel=1e-9)
    assert inoise[0] == pytest.approx(1.82077270e-08, rel=1e-9)
    assert onoise[0] == pytest.approx(9.10386350e-09, rel=1e-9)


def test_repeated_scale_without_single_scale(cases):
    freq, onoise = read_columns(cases / "noise_scales.dat", ["frequency", "onoise_spectrum"])
    assert freq.size == 5
    assert freq[-1] == pytest.approx(1000.0, rel=1e-9)
    assert onoise[2] == pytest.approx(9.10386350e-09, rel=1e-9)


def test_complex_with_zero_imaginary_reads_as_real(cases):
    (value,) = read_columns(cases / "ac_complex.dat", ["v(in)"])
    assert np.all(value == 1.0)


def test_complex_with_imaginary_part_fails(cases):
    with pytest.raises(MeasurementError, match="complex"):
        read_columns(cases / "ac_complex.dat", ["v(out)"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        read_columns(tmp_path / "thd.dat", ["time"])


def test_garbled_row_fails_with_its_line(cases):
    with pytest.raises(MeasurementError, match=r"tran_garbled.dat:7: not a number"):
        read_columns(cases / "tran_garbled.dat", ["time", "v(out)"])


def test_truncated_file_fails(cases):
    with pytest.raises(MeasurementError, match="truncated"):
        read_columns(cases / "tran_truncated.dat", ["time", "v(out)"])


def test_short_row_fails(tmp_path, cases):
    text = (cases / "tran_good.dat").read_text().splitlines()
    text[5] = " 8.00000000e-07 "
    path = tmp_path / "short.dat"
    path.write_text("\n".join(text) + "\n")
    with pytest.raises(MeasurementError, match=r":6: 1 fields where the header names 2"):
        read_columns(path, ["time", "v(out)"])


def test_missing_column_fails(cases):
    with pytest.raises(MeasurementError, match=r"no column 'v\(in\)'"):
        read_columns(cases / "tran_good.dat", ["time", "v(in)"])


def test_missing_header_fails(tmp_path, cases):
    lines = (cases / "tran_good.dat").read_text().splitlines()[1:]
    path = tmp_path / "bare.dat"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="wr_vecnames"):
        read_columns(path, ["time"])


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.dat"
    path.write_text("")
    with pytest.raises(MeasurementError, match="empty"):
        read_columns(path, ["time"])


def test_header_alone_fails(tmp_path):
    path = tmp_path / "header.dat"
    path.write_text(" time            v(out)         \n")
    with pytest.raises(MeasurementError, match="no data rows"):
        read_columns(path, ["time"])


def test_blank_line_inside_data_fails(tmp_path, cases):
    lines = (cases / "tran_good.dat").read_text().splitlines()
    lines.insert(6, "")
    path = tmp_path / "sweeps.dat"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="blank line"):
        read_columns(path, ["time"])


def test_nan_fails(tmp_path, cases):
    lines = (cases / "tran_good.dat").read_text().splitlines()
    lines[4] = " 4.00000000e-07  nan "
    path = tmp_path / "nan.dat"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match=r":5: 'v\(out\)' is nan"):
        read_columns(path, ["time", "v(out)"])
