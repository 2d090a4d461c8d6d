# ==========================================================================
#  test_response.py  --  ideal response and measured cutoff
# ==========================================================================
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError, read_record
from measure.response import B, C, Q_IDEAL, fit_q, ideal_gain_db, measure, q_from_peak

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def measure_case(name, fc_nominal):
    freq, gain_db = read_record(CASES / name)
    return measure(freq, gain_db, fc_nominal)


def cli(*args):
    env = dict(os.environ, SIGNOFF_DIR=str(CASES))
    return subprocess.run([sys.executable, "-m", "measure.response", *args],
                          cwd=ROOT, env=env, capture_output=True, text=True)


def assert_fails(result):
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1
    assert result.stderr.startswith("measure.response: error: ")


# --------------------------------------------------------------------------
#  Ideal response
# --------------------------------------------------------------------------
def test_coefficients():
    assert B == pytest.approx(0.99565, abs=5e-6)
    assert C == pytest.approx(0.90703, abs=5e-6)
    assert Q_IDEAL == pytest.approx(0.9565, abs=5e-5)


@pytest.mark.parametrize("fc", [1e6, 4e6])
def test_ideal_peak(fc):
    freq = fc * np.logspace(0, 0.5, 20001)
    gain_db = ideal_gain_db(freq, fc)
    assert gain_db.max() == pytest.approx(1.000, abs=0.001)
    assert freq[gain_db.argmax()] == pytest.approx(1.414 * fc, rel=0.002)


@pytest.mark.parametrize("freq, fc, expected, tolerance", [
    (4e6,   4e6, 0.000,  0.001),
    (0.4e6, 4e6, -39.1,  0.05),
    (0.1e6, 1e6, -39.1,  0.05),
    (10e6,  4e6, 0.509,  0.001),
    (10e6,  1e6, 0.036,  0.001),
])
def test_ideal_points(freq, fc, expected, tolerance):
    assert ideal_gain_db(freq, fc) == pytest.approx(expected, abs=tolerance)


def test_q_from_peak():
    assert q_from_peak(1.0) == pytest.approx(Q_IDEAL, rel=1e-4)
    for q in (0.8, 1.2, 3.0):
        peak_db = 20 * np.log10(q / np.sqrt(1 - 1 / (4 * q**2)))
        assert q_from_peak(peak_db) == pytest.approx(q, rel=1e-9)
    with pytest.raises(MeasureError):
        q_from_peak(-0.1)


# --------------------------------------------------------------------------
#  Measured response
# --------------------------------------------------------------------------
@pytest.mark.parametrize("name, fc", [
    ("resp_4mhz.txt", 4e6),
    ("resp_1mhz.txt", 1e6),
])
def test_ideal_record(name, fc):
    result = measure_case(name, fc)
    assert result["fc"] == pytest.approx(fc, rel=0.002)
    assert result["gain_err_db"] == pytest.approx(0, abs=0.01)
    assert result["peak_err_db"] == pytest.approx(0, abs=0.01)
    assert result["peak_freq"] == pytest.approx(1.414 * fc, rel=0.01)
    assert result["q"] == pytest.approx(Q_IDEAL, rel=0.005)


def test_shifted_cutoff():
    result = measure_case("resp_4p2mhz.txt", 4e6)
    assert result["fc"] == pytest.approx(4.2e6, rel=0.002)
    shift_db = ideal_gain_db(10e6, 4.2e6) - ideal_gain_db(10e6, 4e6)
    assert shift_db > 0.03
    assert result["gain_err_db"] == pytest.approx(shift_db, abs=0.005)
    assert result["peak_err_db"] == pytest.approx(0, abs=0.01)


def test_scaled_gain():
    result = measure_case("resp_4mhz_low.txt", 4e6)
    assert result["fc"] == pytest.approx(4e6, rel=0.002)
    assert result["gain_err_db"] == pytest.approx(-0.3, abs=0.01)
    assert result["peak_err_db"] == pytest.approx(-0.3, abs=0.01)


def test_rolloff_above_peak():
    # a parasitic pole at 30 MHz takes the gain 1 dB under the peak above it too
    freq, gain_db = read_record(CASES / "resp_4mhz.txt")
    result = measure(freq, gain_db - 10 * np.log10(1 + (freq / 30e6) ** 2), 4e6)
    assert result["fc"] == pytest.approx(4e6, rel=0.01)


def test_cli_tune():
    result = cli("--record", "low=resp_1mhz.txt:1e6", "--record", "high=resp_4p2mhz.txt:4e6")
    assert result.returncode == 0, result.stderr
    pairs = [line.split(" = ") for line in result.stdout.splitlines()]
    assert [name for name, _ in pairs] == [
        "fc_low_mhz", "gain_err_low_db", "peak_err_low_db", "q_low",
        "fc_high_mhz", "gain_err_high_db", "peak_err_high_db", "q_high"]
    values = {name: float(value) for name, value in pairs}
    assert values["fc_low_mhz"] == pytest.approx(1.0, rel=0.002)
    assert values["fc_high_mhz"] == pytest.approx(4.2, rel=0.002)
    assert values["gain_err_high_db"] > 0.03
    assert values["q_low"] == pytest.approx(Q_IDEAL, rel=0.005)


# --------------------------------------------------------------------------
#  Bad responses and options
# --------------------------------------------------------------------------
def test_sweep_coverage():
    freq, gain_db = read_record(CASES / "resp_4mhz.txt")
    with pytest.raises(MeasureError, match="does not cover"):
        measure_case("resp_short.txt", 4e6)
    with pytest.raises(MeasureError, match="does not cover"):
        measure(freq[freq > 0.5e6], gain_db[freq > 0.5e6], 4e6)
    with pytest.raises(MeasureError, match="does not cover"):
        measure(freq, gain_db, 0.5e6)
    sweep = freq[freq < 22e6]
    with pytest.raises(MeasureError, match="end of the sweep"):
        measure(sweep, ideal_gain_db(sweep, 20e6), 1e6)
    with pytest.raises(MeasureError, match="does not increase"):
        measure(freq[::-1], gain_db[::-1], 4e6)


@pytest.mark.parametrize("name", [
    "missing.txt", "empty.txt", "garbled.txt", "one_column.txt",
    "complex.txt", "resp_short.txt",
])
def test_cli_bad_record(name):
    assert_fails(cli("--record", "low=resp_1mhz.txt:1e6", "--record", f"high={name}:4e6"))


@pytest.mark.parametrize("args", [
    [],
    ["--record", "resp_4mhz.txt"],
    ["--record", "high=resp_4mhz.txt:four"],
    ["--record", "high=resp_4mhz.txt:-4e6"],
    ["--record", "high=resp_4mhz.txt:4e6", "--record", "high=resp_1mhz.txt:1e6"],
])
def test_cli_bad_options(args):
    assert_fails(cli(*args))


def high_pass_db(freq, f0, q):
    x = np.asarray(freq) / f0
    return 20 * np.log10(x**2 / np.sqrt((1 - x**2) ** 2 + (x / q) ** 2))


def test_fit_q_ignores_flat_loss():
    freq = np.geomspace(1e5, 2e7, 400)
    result = measure(freq, ideal_gain_db(freq, 4e6) - 0.3, 4e6)
    assert result["q"] == pytest.approx(Q_IDEAL, rel=0.005)


def test_fit_q_below_peaking():
    # A pole Q of 0.6 has no peak above the passband.
    freq = np.geomspace(1e5, 2e7, 400)
    assert fit_q(freq, high_pass_db(freq, 3e6, 0.6)) == pytest.approx(0.6, rel=0.005)
    assert fit_q(freq, high_pass_db(freq, 3e6, 1.4)) == pytest.approx(1.4, rel=0.005)
