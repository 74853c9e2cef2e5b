import math
import shutil

import numpy as np
import pytest

BOLTZMANN = 1.380649e-23


def sine_file(path, time, write_wrdata):
    omega = 2 * math.pi * 100
    value = 0.15 + 0.1 * np.sin(omega * time) + 0.002 * np.sin(3 * omega * time + 0.7)
    return write_wrdata(path, ["time", "v(out)"], [time, value])


def assert_failed(result):
    assert result.returncode != 0
    assert result.stdout == ""
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1, result.stderr
    return lines[0]


def test_thd_post_figures(tmp_path, ngspice_time, write_wrdata, run_post, figures):
    sine_file(tmp_path / "thd.dat", ngspice_time(0.06), write_wrdata)

    result = run_post("thd_post.py", "--freq", 100, "--start", 0.02, "--periods", 4)

    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["thd_pct"] == pytest.approx(2.0, rel=1e-4)
    assert values["thd_fund_mv"] == pytest.approx(100.0, rel=1e-4)
    assert values["thd_largest_order"] == 3


def test_thd_post_record_ending_early(tmp_path, ngspice_time, write_wrdata, run_post):
    sine_file(tmp_path / "thd.dat", ngspice_time(0.05), write_wrdata)

    result = run_post("thd_post.py", "--freq", 100, "--start", 0.02, "--periods", 4)

    assert "record ends" in assert_failed(result)


@pytest.mark.parametrize("case, message", [
    ("tran_truncated.dat", "truncated"),
    ("tran_garbled.dat", "not a number"),
])
def test_thd_post_bad_file(tmp_path, cases, run_post, case, message):
    shutil.copy(cases / case, tmp_path / "thd.dat")

    result = run_post("thd_post.py", "--freq", 100, "--start", 0.0, "--periods", 1)

    assert message in assert_failed(result)


def test_thd_post_missing_file(run_post):
    result = run_post("thd_post.py", "--freq", 100, "--start", 0.02, "--periods", 4)

    assert "no such file" in assert_failed(result)


def test_post_without_signoff_dir(run_post):
    result = run_post("noise_post.py", "--from", 10, "--to", 1000, signoff_dir=None)

    assert "SIGNOFF_DIR" in assert_failed(result)


def test_post_bad_argument(run_post):
    result = run_post("thd_post.py", "--freq", 100, "--start", 0.02, "--periods", "four")

    assert "--periods" in assert_failed(result)


def test_noise_post_resistor(tmp_path, cases, run_post, figures):
    shutil.copy(cases / "noise_resistor.dat", tmp_path / "noise.dat")

    result = run_post("noise_post.py", "--from", 10, "--to", 1000)

    assert result.returncode == 0, result.stderr
    expected = 1e6 * math.sqrt(4 * BOLTZMANN * 300.15 * 20e3 * 990)
    assert figures(result.stdout) == {"inoise_uvrms": pytest.approx(expected, rel=1e-5)}


def test_noise_post_band_outside_data(tmp_path, cases, run_post):
    shutil.copy(cases / "noise_resistor.dat", tmp_path / "noise.dat")

    result = run_post("noise_post.py", "--from", 10, "--to", 2000)

    assert "not the band" in assert_failed(result)


def test_noise_post_complex_density(tmp_path, cases, run_post):
    shutil.copy(cases / "ac_complex.dat", tmp_path / "noise.dat")

    result = run_post("noise_post.py", "--from", 10, "--to", 1000, "--signal", "v(out)")

    assert "complex" in assert_failed(result)


LOG = """\
wake_us_high        =  4.123456e+02 at=  1.000000e-03
wake_us_low = -5.5e+02
wake_us_mid = 3.0e+02
wake_us_none = failed
"""


@pytest.mark.parametrize("sense, names, expected", [
    ("max", ["wake_us_high", "wake_us_low"], 412.3456),
    ("max", ["wake_us_low", "wake_us_high"], 412.3456),
    ("min", ["wake_us_mid", "wake_us_low"], -550.0),
    ("min", ["wake_us_low", "wake_us_mid"], -550.0),
    ("maxabs", ["wake_us_high", "wake_us_low", "wake_us_mid"], 550.0),
])
def test_worst_post(tmp_path, run_post, figures, sense, names, expected):
    (tmp_path / "run.log").write_text(LOG)

    result = run_post("worst_post.py", "--name", "wake_us", "--sense", sense, *names)

    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"wake_us": pytest.approx(expected, rel=1e-6)}


def test_worst_post_scale(tmp_path, run_post, figures):
    (tmp_path / "run.log").write_text("track_error_high = -8.125e-04\ntrack_error_low = 2.5e-04\n")

    result = run_post("worst_post.py", "--name", "track_error_uv", "--sense", "maxabs", "--scale", "1e6",
                      "track_error_low", "track_error_high")

    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"track_error_uv": pytest.approx(812.5, rel=1e-6)}


@pytest.mark.parametrize("arguments, message", [
    (["--sense", "max", "wake_us_high", "wake_us_none"], "reads 'failed'"),
    (["--sense", "max", "wake_us_high", "wake_us_gone"], "not printed"),
    (["--sense", "max", "--scale", "-1", "wake_us_high"], "not positive"),
    (["--sense", "largest", "wake_us_high"], "--sense"),
])
def test_worst_post_failures(tmp_path, run_post, arguments, message):
    (tmp_path / "run.log").write_text(LOG)

    result = run_post("worst_post.py", "--name", "wake_us", *arguments)

    assert message in assert_failed(result)


def wake_files(path, write_wrdata, ngspice_time, finals):
    time = ngspice_time(12e-3, largest=5e-6)
    value = np.full_like(time, 0.15)
    for release, final, tau in ((3e-3, 0.25, 100e-6), (9e-3, 0.05, 150e-6)):
        after = time >= release
        value[after] = final + (0.15 - final) * np.exp(-(time[after] - release) / tau)
    # cmfb lands 20 mV above its running level, vbg falls 0.2 V with 50 us, vbb sits still
    held = np.full_like(time, 0.21)
    for release in (3e-3, 9e-3):
        held[(time >= release - 1e-3) & (time < release)] = 0.23
        after = (time >= release) & (time < release + 3e-3)
        held[after] = 0.21 + 0.02 * np.exp(-(time[after] - release) / 100e-6)
    gate = np.full_like(time, 0.3)
    for release in (3e-3, 9e-3):
        after = (time >= release) & (time < release + 6e-3)
        gate[after] = 0.1 + 0.2 * np.exp(-(time[after] - release) / 50e-6)
    well = np.full_like(time, 0.1)
    columns = ["time", "v(out)", "v(xbuf.xota.cmfb)", "v(xbuf.vbg)", "v(xbuf.vbb)"]
    write_wrdata(path / "wake.dat", columns, [time, value, held, gate, well])
    (path / "run.log").write_text("".join(f"{name} = {level:.9e}\n" for name, level in finals.items()))


WAKE = ("--release", 3e-3, 9e-3, "--final", "out_op_high", "out_op_low", "--label", "high", "low", "--window", 3e-3)


def test_wake_post_picks_the_slower_release(tmp_path, write_wrdata, ngspice_time, run_post, figures):
    wake_files(tmp_path, write_wrdata, ngspice_time, {"out_op_high": 0.25, "out_op_low": 0.05})

    result = run_post("wake_post.py", *WAKE)

    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["wake_us_high"] == pytest.approx(100 * math.log(100), rel=3e-3)
    assert values["wake_us_low"] == pytest.approx(150 * math.log(100), rel=3e-3)
    assert values["wake_us"] == values["wake_us_low"]
    assert values["excursion_mv_high"] == 0.0
    assert values["held_step_mv_high"] == pytest.approx(20, rel=2e-2)
    assert values["vbg_settle_us_low"] == pytest.approx(50 * math.log(200), rel=3e-3)
    assert values["vbb_settle_us_low"] == 0.0


def test_wake_post_against_a_missed_operating_point(tmp_path, write_wrdata, ngspice_time, run_post):
    # the waveform settles 3 mV away from its own operating point: not settled at all
    wake_files(tmp_path, write_wrdata, ngspice_time, {"out_op_high": 0.253, "out_op_low": 0.05})

    assert "still" in assert_failed(run_post("wake_post.py", *WAKE))


def test_wake_post_missing_operating_point(tmp_path, write_wrdata, ngspice_time, run_post):
    wake_files(tmp_path, write_wrdata, ngspice_time, {"out_op_high": 0.25})

    assert "out_op_low" in assert_failed(run_post("wake_post.py", *WAKE))
