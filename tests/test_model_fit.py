# ==========================================================================
#  test_model_fit.py  --  model parameters from sweeps of known answer
# ==========================================================================
import math
from pathlib import Path

import numpy as np
import pytest

import make_cases
from measure import MeasureError
from model import fit

CASES = Path(__file__).resolve().parent / "cases"


def sweep(name="model_dc_known.txt"):
    return fit.ramp_average(fit.read_columns(CASES / name, fit.DC_COLUMNS))


# --------------------------------------------------------------------------
#  Unit polynomials
# --------------------------------------------------------------------------
def test_units_recovered():
    main, canc = fit.unit_polynomials(sweep())
    assert main[0] == pytest.approx(make_cases.MAIN_UNIT[0], rel=1e-6)
    assert canc[0] == pytest.approx(make_cases.CANC_UNIT[0], rel=1e-6)
    for k in (1, 2, 4):
        assert main[k] == pytest.approx(make_cases.MAIN_UNIT[k], rel=1e-3)
        assert canc[k] == pytest.approx(make_cases.CANC_UNIT[k], rel=1e-3)


def test_units_not_swapped():
    # the two units differ in the sign and size of their cubic
    main, canc = fit.unit_polynomials(sweep())
    assert main[2] < 0 < canc[2]
    assert abs(canc[2]) > abs(main[2])


def test_cancelling_tap_moving_fails():
    with pytest.raises(MeasureError, match="cancelling tap moves"):
        fit.unit_polynomials(sweep("model_dc_moving.txt"))


def test_whole_check_agrees():
    dc = sweep()
    main, canc = fit.unit_polynomials(dc)
    swept, predicted = fit.whole_check(dc, main, canc)
    assert predicted == pytest.approx(swept, rel=1e-6)


def test_operating_point_outside_sweep_fails():
    dc = sweep()
    dc["x"] = dc["x"] + 0.5
    with pytest.raises(MeasureError, match="operating point"):
        fit.unit_polynomials(dc)


# --------------------------------------------------------------------------
#  Gains, delays and followers
# --------------------------------------------------------------------------
@pytest.mark.parametrize("gain, seconds", [(-0.5, 1e-9), (0.9, 2e-10), (-0.63, -3e-10)])
def test_delay(gain, seconds):
    ratio = gain * np.exp(-2j * math.pi * fit.AC_HZ * seconds)
    found_gain, found_delay = fit.delay(ratio)
    assert found_gain == pytest.approx(gain, rel=1e-9)
    assert found_delay == pytest.approx(seconds, rel=1e-6)


def test_follower_scaled_to_band_gain():
    x = np.arange(-0.32, 0.3201, 0.004)
    x[np.argmin(np.abs(x))] = 0.0
    y = 0.7 + 0.9 * x + 0.01 * x ** 2 - 0.05 * x ** 3
    terms, dc_gain = fit.follower(x, y, 0.95)
    assert dc_gain == pytest.approx(0.9, rel=1e-6)
    assert terms[0] == pytest.approx(0.95, rel=1e-9)
    assert terms[1] == pytest.approx(0.01 * 0.95 / 0.9, rel=1e-4)
    assert terms[2] == pytest.approx(-0.05 * 0.95 / 0.9, rel=1e-4)


def test_short_sweep_fails():
    x = np.arange(-0.1, 0.1001, 0.004)
    x[np.argmin(np.abs(x))] = 0.0
    with pytest.raises(MeasureError, match="short of"):
        fit.poly_fit(x, x ** 3, 5, 0.15)


# --------------------------------------------------------------------------
#  Records and logs
# --------------------------------------------------------------------------
@pytest.mark.parametrize("name", ["model_dc_short.txt", "model_dc_rising.txt", "garbled.txt",
                                  "empty.txt", "missing.txt"])
def test_bad_record_fails(name):
    with pytest.raises(MeasureError):
        sweep(name)


def test_printed_figures():
    log = "Note: no op\nc1                  =  1.02e-11\nr1 = 150.5\nc1 = 1.03e-11\n"
    assert fit.printed_figures(log) == {"c1": 1.03e-11, "r1": 150.5}


def test_garbled_figure_fails():
    with pytest.raises(MeasureError, match="unreadable"):
        fit.printed_figures("c1 = 1.0e-11x\n")
