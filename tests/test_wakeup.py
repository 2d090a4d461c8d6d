# ==========================================================================
#  test_wakeup.py  --  wake-up time and rejection on records of known answer
# ==========================================================================
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from measure import MeasureError, read_record
from measure.reject import rejection
from measure.wakeup import wakeup

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def record(name):
    return read_record(CASES / name)


def cli(module, *args):
    env = dict(os.environ, SIGNOFF_DIR=str(CASES))
    return subprocess.run([sys.executable, "-m", module, *args], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def figures(result):
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}


# --------------------------------------------------------------------------
#  Wake-up
# --------------------------------------------------------------------------
def known_wakeup(tau):
    # release at 2.2 us, 1 % of final after tau ln(99), from WAKE at 0.5 us
    return 2.2e-6 + tau * math.log(99) - 0.5e-6


@pytest.mark.parametrize("name, tau", [("wake_out_fast.txt", 0.3e-6), ("wake_out_slow.txt", 0.6e-6)])
def test_wakeup_time(name, tau):
    result = wakeup(record(name), record("wake_wake.txt"), record("wake_hold.txt"), 10e6, 0.01)
    # one-period windows resolve the time to 0.1 us
    assert result["wakeup_s"] == pytest.approx(known_wakeup(tau), abs=0.12e-6)
    assert result["hold_feedthrough_db"] == pytest.approx(-40, abs=0.5)


def test_wakeup_tolerance_moves_time():
    fast = record("wake_out_fast.txt")
    tight = wakeup(fast, record("wake_wake.txt"), record("wake_hold.txt"), 10e6, 0.01)["wakeup_s"]
    loose = wakeup(fast, record("wake_wake.txt"), record("wake_hold.txt"), 10e6, 0.1)["wakeup_s"]
    assert tight - loose == pytest.approx(0.3e-6 * (math.log(99) - math.log(9.9)), abs=0.12e-6)


def test_wakeup_swapped_controls_fail():
    with pytest.raises(MeasureError):
        wakeup(record("wake_out_fast.txt"), record("wake_hold.txt"), record("wake_wake.txt"), 10e6, 0.01)


def test_wakeup_cli_takes_the_larger_time():
    result = figures(cli("measure.wakeup", "--tone", "10e6",
                         "--run", "a=wake_out_slow.txt,wake_wake.txt,wake_hold.txt",
                         "--run", "b=wake_out_fast.txt,wake_wake.txt,wake_hold.txt"))
    assert result["wakeup_us"] == result["wakeup_a_us"] > result["wakeup_b_us"]
    result = figures(cli("measure.wakeup", "--tone", "10e6",
                         "--run", "a=wake_out_fast.txt,wake_wake.txt,wake_hold.txt",
                         "--run", "b=wake_out_slow.txt,wake_wake.txt,wake_hold.txt"))
    assert result["wakeup_us"] == result["wakeup_b_us"] > result["wakeup_a_us"]


@pytest.mark.parametrize("files", ["missing.txt,wake_wake.txt,wake_hold.txt",
                                   "empty.txt,wake_wake.txt,wake_hold.txt",
                                   "garbled.txt,wake_wake.txt,wake_hold.txt",
                                   "wake_out_fast.txt,wake_wake.txt"])
def test_wakeup_bad_input_fails(files):
    result = cli("measure.wakeup", "--tone", "10e6", "--run", f"a={files}")
    assert result.returncode != 0 and result.stdout == "" and result.stderr.count("\n") == 1


def test_wakeup_wrong_tone_fails():
    # 3 MHz is not a whole number of 5 ns steps a period
    result = cli("measure.wakeup", "--tone", "3e6", "--run", "a=wake_out_fast.txt,wake_wake.txt,wake_hold.txt")
    assert result.returncode != 0


# --------------------------------------------------------------------------
#  Feedthrough in HOLD
# --------------------------------------------------------------------------
@pytest.mark.parametrize("name, expected", [("wake_out_fast.txt", -40), ("wake_out_leaky.txt", -30)])
def test_feedthrough_known(name, expected):
    result = wakeup(record(name), record("wake_wake.txt"), record("wake_hold.txt"), 10e6, 0.01)
    assert result["hold_feedthrough_db"] == pytest.approx(expected, abs=0.1)


@pytest.mark.parametrize("first, second", [("wake_out_fast.txt", "wake_out_leaky.txt"),
                                           ("wake_out_leaky.txt", "wake_out_fast.txt")])
def test_feedthrough_cli_takes_the_worst(first, second):
    result = figures(cli("measure.wakeup", "--tone", "10e6",
                         "--run", f"a={first},wake_wake.txt,wake_hold.txt",
                         "--run", f"b={second},wake_wake.txt,wake_hold.txt"))
    assert result["hold_feedthrough_a_db"] != result["hold_feedthrough_b_db"]
    assert result["hold_feedthrough_db"] == max(result["hold_feedthrough_a_db"], result["hold_feedthrough_b_db"])
    assert result["hold_feedthrough_db"] == pytest.approx(-30, abs=0.1)


@pytest.mark.parametrize("second", ["missing.txt", "garbled.txt", "empty.txt"])
def test_feedthrough_no_figure_when_a_run_fails(second):
    result = cli("measure.wakeup", "--tone", "10e6",
                 "--run", "a=wake_out_leaky.txt,wake_wake.txt,wake_hold.txt",
                 "--run", f"b={second},wake_wake.txt,wake_hold.txt")
    assert result.returncode != 0 and result.stdout == "" and result.stderr.count("\n") == 1


# --------------------------------------------------------------------------
#  Rejection
# --------------------------------------------------------------------------
def test_rejection_known():
    result = rejection(record("reject_source.txt"), record("reject_output.txt"), 10e6, 0.4e6, 5e-6)
    assert result["reject_db"] == pytest.approx(20 * math.log10(1.12) + 40, abs=0.05)
    assert result["gain_band_db"] == pytest.approx(20 * math.log10(1.12), abs=0.02)


def test_rejection_swapped_tones_change_sign():
    result = rejection(record("reject_source.txt"), record("reject_output.txt"), 0.4e6, 10e6, 5e-6)
    assert result["reject_db"] == pytest.approx(-(20 * math.log10(1.12) + 40), abs=0.05)


def test_rejection_cli():
    result = figures(cli("measure.reject", "reject_source.txt", "reject_output.txt",
                         "--band", "10e6", "--leak", "0.4e6", "--window", "5e-6"))
    assert result["reject_db"] == pytest.approx(40.98, abs=0.05)


@pytest.mark.parametrize("args", [["missing.txt", "reject_output.txt"], ["reject_source.txt", "garbled.txt"],
                                  ["reject_source.txt", "empty.txt"]])
def test_rejection_bad_input_fails(args):
    result = cli("measure.reject", *args, "--band", "10e6", "--leak", "0.4e6", "--window", "5e-6")
    assert result.returncode != 0 and result.stdout == ""


def test_rejection_incoherent_window_fails():
    result = cli("measure.reject", "reject_source.txt", "reject_output.txt",
                 "--band", "10e6", "--leak", "0.4e6", "--window", "4.1e-6")
    assert result.returncode != 0
