# ==========================================================================
#  test_ratio.py  --  tap ratio on records of known gain and phase
# ==========================================================================
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parents[1]
CASES  = ROOT / "tests" / "cases"
TONES  = ["--tone", "10e6", "--tone", "11e6", "--window", "2e-6"]
TARGET = ["--target", "1.25992105"]


def cli(*args):
    env = dict(os.environ, SIGNOFF_DIR=str(CASES))
    return subprocess.run([sys.executable, "-m", "measure.ratio", *args],
                          cwd=ROOT, env=env, capture_output=True, text=True)


def figures(result):
    assert result.returncode == 0, result.stderr
    pairs = [line.split(" = ") for line in result.stdout.splitlines()]
    return {name: float(value) for name, value in pairs}


def assert_fails(result):
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1
    assert result.stderr.startswith("measure.ratio: error: ")


# --------------------------------------------------------------------------
#  Known ratios
# --------------------------------------------------------------------------
def test_same_record_is_unity():
    result = figures(cli("--pair", "tap=tap_main.txt,tap_main.txt", *TONES, "--target", "1"))
    assert result["tap_err_pct"] == pytest.approx(0, abs=1e-3)
    assert result["tap_deg"] == pytest.approx(0, abs=1e-3)


@pytest.mark.parametrize("tone, gain, degrees", [("10e6", 1.26, 2), ("11e6", 1.25, -5)])
def test_one_tone(tone, gain, degrees):
    result = figures(cli("--pair", "tap=tap_aux_f2_worse.txt,tap_main.txt",
                         "--tone", tone, "--window", "2e-6", *TARGET))
    assert result["tap_err_pct"] == pytest.approx((gain / 1.25992105 - 1) * 100, abs=0.01)
    assert result["tap_deg"] == pytest.approx(degrees, abs=0.01)


@pytest.mark.parametrize("name, error, degrees", [
    ("tap_aux_f2_worse.txt", (1.25 / 1.25992105 - 1) * 100, -5),
    ("tap_aux_f1_worse.txt", (1.24 / 1.25992105 - 1) * 100, -6),
])
def test_worst_tone_either_order(name, error, degrees):
    result = figures(cli("--pair", f"tap={name},tap_main.txt", *TONES, *TARGET))
    assert result["tap_err_pct"] == pytest.approx(error, abs=0.01)
    assert result["tap_deg"] == pytest.approx(degrees, abs=0.01)


def test_inverse_ratio():
    result = figures(cli("--pair", "tap=tap_main.txt,tap_aux_f2_worse.txt",
                         "--tone", "10e6", "--window", "2e-6", "--target", str(1 / 1.26)))
    assert result["tap_err_pct"] == pytest.approx(0, abs=0.01)
    assert result["tap_deg"] == pytest.approx(-2, abs=0.01)


def test_common_node_subtracted():
    args = ["--pair", "tap=tap_aux_ground.txt,tap_main_ground.txt", "--tone", "10e6",
            "--window", "2e-6", "--target", "1.26"]
    plain = figures(cli(*args))
    against = figures(cli(*args, "--against", "tap_ground.txt"))
    assert against["tap_err_pct"] == pytest.approx(0, abs=0.01)
    assert against["tap_deg"] == pytest.approx(2, abs=0.01)
    assert abs(plain["tap_err_pct"]) > 0.3


def test_two_pairs_in_order():
    result = cli("--pair", "first=tap_aux_f1_worse.txt,tap_main.txt",
                 "--pair", "second=tap_aux_f2_worse.txt,tap_main.txt", *TONES, *TARGET)
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == ["first_err_pct", "first_deg", "second_err_pct", "second_deg"]


# --------------------------------------------------------------------------
#  Failures
# --------------------------------------------------------------------------
@pytest.mark.parametrize("args", [
    ["--pair", "tap=missing.txt,tap_main.txt", *TONES, *TARGET],
    ["--pair", "tap=tap_main.txt,empty.txt", *TONES, *TARGET],
    ["--pair", "tap=garbled.txt,tap_main.txt", *TONES, *TARGET],
    ["--pair", "tap=tap_main.txt,one_column.txt", *TONES, *TARGET],
    ["--pair", "tap=complex.txt,tap_main.txt", *TONES, *TARGET],
    ["--pair", "tap=im3_jitter.txt,tap_main.txt", *TONES, *TARGET],
    ["--pair", "tap=tap_main.txt", *TONES, *TARGET],
    ["--pair", "tap_main.txt,tap_main.txt", *TONES, *TARGET],
    ["--pair", "tap=tap_main.txt,tap_main.txt", "--tone", "10.3e6", "--window", "2e-6", *TARGET],
    ["--pair", "tap=tap_main.txt,tap_main.txt", "--tone", "10e6", "--window", "2.05e-6", *TARGET],
    ["--pair", "tap=tap_main.txt,tap_main.txt", *TONES, "--target", "0"],
    ["--pair", "tap=tap_main.txt,tap_main.txt", *TONES],
    ["--pair", "tap=tap_main.txt,tap_main.txt", *TONES, *TARGET, "--against", "resp_4mhz.txt"],
])
def test_bad_input_fails(args):
    assert_fails(cli(*args))
