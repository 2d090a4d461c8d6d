# ==========================================================================
#  test_mismatch.py  --  mismatch summary on runs of known spread
# ==========================================================================
import subprocess
import sys
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def summarise(name, row="im3_mismatch"):
    return subprocess.run([sys.executable, "mk/mismatch.py", str(CASES / name), row],
                          cwd=ROOT, capture_output=True, text=True)


def figures(result):
    assert result.returncode == 0, result.stderr
    pairs = [line.split("=") for line in result.stdout.splitlines()]
    return {name.strip(): float(value) for name, value in pairs}


def assert_fails(result):
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.startswith("mismatch.py: error: ")


# --------------------------------------------------------------------------
#  Known spread
# --------------------------------------------------------------------------
def test_known_spread():
    result = figures(summarise("mm_five.csv"))
    assert result["samples"] == 5
    assert result["worst"] == pytest.approx(-50, abs=1e-3)
    assert result["sample"] == 2
    assert result["mean"] == pytest.approx(-56.4, abs=1e-3)
    assert result["sigma"] == pytest.approx(6.107, abs=1e-3)


@pytest.mark.parametrize("name, sample", [
    ("mm_worst_first.csv", 1),
    ("mm_worst_last.csv", 3),
])
def test_worst_in_both_orders(name, sample):
    result = figures(summarise(name))
    assert result["worst"] == pytest.approx(-50.5, abs=1e-3)
    assert result["sample"] == sample
    assert result["mean"] == pytest.approx(-55.167, abs=1e-3)


# --------------------------------------------------------------------------
#  Bad input
# --------------------------------------------------------------------------
@pytest.mark.parametrize("name, row", [
    ("mm_garbled.csv", "im3_mismatch"),
    ("mm_one.csv", "im3_mismatch"),
    ("mm_other_row.csv", "im3_mismatch"),
    ("mm_five.csv", "im3"),
    ("missing.csv", "im3_mismatch"),
    ("garbled.txt", "im3_mismatch"),
])
def test_bad_input(name, row):
    assert_fails(summarise(name, row))
