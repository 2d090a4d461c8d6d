# ==========================================================================
#  test_im3.py  --  IM3 by FFT on records of known IM3
# ==========================================================================
import filecmp
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

import make_cases
from measure import MeasureError, read_record
from measure.im3 import im3

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
TONES = ["--f1", "10e6", "--f2", "11e6", "--window", "2e-6"]


def measure_case(name, window=2e-6, f1=10e6, f2=11e6):
    time, value = read_record(CASES / name)
    return im3(time, value, f1, f2, window)


def cli(*args, folder=CASES):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "measure.im3", *args],
                          cwd=ROOT, env=env, capture_output=True, text=True)


def figures(result):
    assert result.returncode == 0, result.stderr
    pairs = [line.split(" = ") for line in result.stdout.splitlines()]
    return {name: float(value) for name, value in pairs}


def assert_fails(result):
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1
    assert result.stderr.startswith("measure.im3: error: ")


# --------------------------------------------------------------------------
#  Known IM3
# --------------------------------------------------------------------------
@pytest.mark.parametrize("name, expected", [
    ("im3_m30.txt", -30),
    ("im3_m40.txt", -40),
    ("im3_m60.txt", -60),
])
def test_known_im3(name, expected):
    result = measure_case(name)
    assert result["tone_f1"] == pytest.approx(0.1, rel=0.01)
    assert result["tone_f2"] == pytest.approx(0.1, rel=0.01)
    assert result["dbc_2f1_f2"] == pytest.approx(expected, abs=0.5)
    assert result["dbc_2f2_f1"] == pytest.approx(expected, abs=0.5)
    assert result["im3_dbc"] == pytest.approx(expected, abs=0.5)


@pytest.mark.parametrize("name, tone_f1, tone_f2", [
    ("im3_weak_f1.txt", 0.05, 0.1),
    ("im3_weak_f2.txt", 0.1, 0.05),
])
def test_smaller_tone_is_carrier(name, tone_f1, tone_f2):
    result = measure_case(name)
    assert result["tone_f1"] == pytest.approx(tone_f1, rel=0.01)
    assert result["tone_f2"] == pytest.approx(tone_f2, rel=0.01)
    assert result["im3_dbc"] == pytest.approx(-40, abs=0.5)


@pytest.mark.parametrize("name, lower, upper", [
    ("im3_lower_worse.txt", -40, -50),
    ("im3_upper_worse.txt", -50, -40),
])
def test_worst_product(name, lower, upper):
    result = measure_case(name)
    assert result["dbc_2f1_f2"] == pytest.approx(lower, abs=0.5)
    assert result["dbc_2f2_f1"] == pytest.approx(upper, abs=0.5)
    assert result["im3_dbc"] == pytest.approx(-40, abs=0.5)


def test_settling_is_left_out():
    # the first window holds the start-up transient
    time, value = read_record(CASES / "im3_m60.txt")
    result = im3(time[:401], value[:401], 10e6, 11e6, 2e-6)
    assert result["im3_dbc"] > -50


# --------------------------------------------------------------------------
#  Command line
# --------------------------------------------------------------------------
def test_cli_one_record():
    result = cli("im3_m30.txt", *TONES)
    assert list(figures(result)) == ["im3_dbc"]
    assert figures(result)["im3_dbc"] == pytest.approx(-30, abs=0.5)


def test_cli_default_record(tmp_path):
    shutil.copy(CASES / "im3_m40.txt", tmp_path / "im3.txt")
    result = figures(cli(*TONES, folder=tmp_path))
    assert result["im3_dbc"] == pytest.approx(-40, abs=0.5)


@pytest.mark.parametrize("linearized, plain, improvement", [
    ("im3_m60.txt", "im3_m40.txt", 20),
    ("im3_m40.txt", "im3_m60.txt", -20),
])
def test_cli_improvement(linearized, plain, improvement):
    result = figures(cli(linearized, plain, *TONES))
    assert list(result) == ["im3_lin_dbc", "im3_plain_dbc", "improvement_db"]
    assert result["improvement_db"] == pytest.approx(improvement, abs=0.5)
    assert result["improvement_db"] == pytest.approx(
        result["im3_plain_dbc"] - result["im3_lin_dbc"], abs=0.002)


@pytest.mark.parametrize("name, expected", [
    ("im3_m30.txt", -50),
    ("im3_weak_f1.txt", -50),
    ("im3_im2_m35.txt", -35),
])
def test_second_order(name, expected):
    assert measure_case(name)["im2_dbc"] == pytest.approx(expected, abs=0.3)


def test_cli_second_order():
    result = figures(cli("im3_im2_m35.txt", *TONES, "--im2", "im2_dbc"))
    assert list(result) == ["im3_dbc", "im2_dbc"]
    assert result["im2_dbc"] == pytest.approx(-35, abs=0.3)
    assert result["im3_dbc"] == pytest.approx(-40, abs=0.5)


def test_cli_names():
    result = figures(cli("im3_m60.txt", "im3_m30.txt", *TONES,
                         "--names", "im3_dbc", "im3_model_dbc",
                         "--difference", "im3_err_db"))
    assert list(result) == ["im3_dbc", "im3_model_dbc", "im3_err_db"]
    assert result["im3_err_db"] == pytest.approx(30, abs=0.5)


# --------------------------------------------------------------------------
#  Bad records and options
# --------------------------------------------------------------------------
@pytest.mark.parametrize("name, message", [
    ("missing.txt",    "no such file"),
    ("empty.txt",      "empty"),
    ("garbled.txt",    "not two numbers"),
    ("one_column.txt", "found 1"),
    ("complex.txt",    "found 3"),
])
def test_bad_record(name, message):
    with pytest.raises(MeasureError, match=message):
        read_record(CASES / name)
    assert_fails(cli(name, *TONES))


@pytest.mark.parametrize("name, window, f1, message", [
    ("im3_jitter.txt", 2e-6,    10e6,   "not uniform"),
    ("im3_m30.txt",    1.95e-6, 10e6,   "not a whole number"),
    ("im3_m30.txt",    2e-6,    10.2e6, "not a whole number"),
    ("im3_m30.txt",    3e-6,    10e6,   "shorter than"),
])
def test_bad_window(name, window, f1, message):
    with pytest.raises(MeasureError, match=message):
        measure_case(name, window=window, f1=f1)
    assert_fails(cli(name, "--f1", str(f1), "--f2", "11e6", "--window", str(window)))


def test_no_figure_when_second_record_fails():
    assert_fails(cli("im3_m60.txt", "garbled.txt", *TONES))


@pytest.mark.parametrize("args", [
    ["im3_m30.txt"],
    ["im3_m30.txt", "im3_m40.txt", "im3_m60.txt", *TONES],
    ["im3_m30.txt", *TONES, "--names", "a", "b"],
    ["im3_m60.txt", "im3_m40.txt", *TONES, "--im2", "im2_dbc"],
    ["im3_m30.txt", "--f1", "ten", "--f2", "11e6", "--window", "2e-6"],
])
def test_bad_options(args):
    assert_fails(cli(*args))


# --------------------------------------------------------------------------
#  Committed cases
# --------------------------------------------------------------------------
def test_cases_match_generator(tmp_path):
    names = make_cases.write_cases(tmp_path)
    committed = sorted(path.name for path in CASES.iterdir() if path.name != "README.md")
    assert committed == sorted(names)
    match, mismatch, errors = filecmp.cmpfiles(CASES, tmp_path, names, shallow=False)
    assert mismatch == [] and errors == []
