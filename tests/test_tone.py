# ==========================================================================
#  test_tone.py  --  tone amplitude on records of known tones
# ==========================================================================
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
TONES = ["--tones", "10e6", "11e6", "--window", "2e-6"]


def cli(*args):
    env = dict(os.environ, SIGNOFF_DIR=str(CASES))
    return subprocess.run([sys.executable, "-m", "measure.tone", *args],
                          cwd=ROOT, env=env, capture_output=True, text=True)


def figures(result):
    assert result.returncode == 0, result.stderr
    pairs = [line.split(" = ") for line in result.stdout.splitlines()]
    return {name: float(value) for name, value in pairs}


def assert_fails(result):
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1
    assert result.stderr.startswith("measure.tone: error: ")


# --------------------------------------------------------------------------
#  Known tones
# --------------------------------------------------------------------------
def test_equal_tones():
    result = figures(cli("--record", "vm_tone_mv=im3_m40.txt", *TONES))
    assert result["vm_tone_mv"] == pytest.approx(100, rel=0.01)


@pytest.mark.parametrize("name", ["im3_weak_f1.txt", "im3_weak_f2.txt"])
def test_strongest_tone_either_order(name):
    result = figures(cli("--record", f"tone_mv={name}", *TONES))
    assert result["tone_mv"] == pytest.approx(100, rel=0.01)


@pytest.mark.parametrize("name, tone, expected", [
    ("im3_weak_f1.txt", "10e6", 50),
    ("im3_weak_f2.txt", "11e6", 50),
])
def test_single_tone(name, tone, expected):
    result = figures(cli("--record", f"tone_mv={name}", "--tones", tone, "--window", "2e-6"))
    assert result["tone_mv"] == pytest.approx(expected, rel=0.01)


def test_record_against_itself():
    result = figures(cli("--record", "left_mv=im3_m40.txt", "--against", "im3_m40.txt", *TONES))
    assert result["left_mv"] == 0


def test_record_against_another():
    # the tones of the two records differ in phase, so the difference is no smaller tone
    result = figures(cli("--record", "left_mv=im3_m40.txt", "--against", "im3_m60.txt", *TONES))
    assert result["left_mv"] > 10


def test_two_records_in_order():
    result = cli("--record", "first_mv=im3_weak_f1.txt", "--record", "second_mv=im3_m40.txt",
                 "--tones", "10e6", "--window", "2e-6")
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == ["first_mv", "second_mv"]
    assert figures(result)["first_mv"] == pytest.approx(50, rel=0.01)
    assert figures(result)["second_mv"] == pytest.approx(100, rel=0.01)


# --------------------------------------------------------------------------
#  Failures
# --------------------------------------------------------------------------
@pytest.mark.parametrize("args", [
    ["--record", "vm_tone_mv=missing.txt", *TONES],
    ["--record", "vm_tone_mv=empty.txt", *TONES],
    ["--record", "vm_tone_mv=garbled.txt", *TONES],
    ["--record", "vm_tone_mv=one_column.txt", *TONES],
    ["--record", "vm_tone_mv=complex.txt", *TONES],
    ["--record", "vm_tone_mv=im3_jitter.txt", *TONES],
    ["--record", "vm_tone_mv=im3_m40.txt", "--tones", "10e6", "--window", "2.05e-6"],
    ["--record", "vm_tone_mv=im3_m40.txt", "--tones", "10.3e6", "--window", "2e-6"],
    ["--record", "im3_m40.txt", *TONES],
    ["--record", "9bad=im3_m40.txt", *TONES],
    ["--record", "left_mv=im3_m40.txt", "--against", "resp_4mhz.txt", *TONES],
    ["--record", "vm_tone_mv=im3_m40.txt"],
])
def test_bad_input_fails(args):
    assert_fails(cli(*args))
