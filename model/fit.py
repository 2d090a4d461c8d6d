# ==========================================================================
#  fit.py  --  filter model parameters from block runs
# ==========================================================================
import math
import re

import numpy as np

from measure import MeasureError

GRID_STEP    = 0.004  # V between averaged sweep points
GRID_SPAN    = 0.30   # V each side of the operating point
UNIT_ORDER   = 5      # unit transconductor polynomial
FOLLOW_ORDER = 3      # buffers and output follower
UNIT_SPAN    = 0.10   # V of tap swing fitted, past the two tones. 0.092 V
FOLLOW_SPAN  = 0.25   # V of X swing fitted
AC_HZ        = 10.5e6
WIRE_CAP     = 10e-15 # estimated wiring on X and on Y, as in the filter

DC_COLUMNS = ["x", "vm", "b_whole", "tap1_whole", "tapc_whole", "i_whole",
              "b_main", "tap1_main", "tapc_main", "i_main",
              "b_canc", "tap1_canc", "tapc_canc", "i_canc"]
PRINTED = re.compile(r"^(\w+)\s+=\s+(\S+)\s*$")


def read_columns(path, names):
    """Named value columns of a wrdata record of several real vectors."""
    try:
        with open(path) as file:
            text = file.read()
        if not text.strip():
            raise MeasureError(f"{path}: record is empty")
        data = np.loadtxt(text.splitlines(), ndmin=2)
    except (OSError, UnicodeDecodeError, ValueError) as error:
        if isinstance(error, MeasureError):
            raise
        raise MeasureError(f"{path}: {error}") from None
    if data.shape[1] != 2 * len(names):
        raise MeasureError(f"{path}: {data.shape[1]} columns, expected "
                           f"{2 * len(names)} for {len(names)} vectors")
    if len(data) < 2 * UNIT_ORDER + 1:
        raise MeasureError(f"{path}: {len(data)} points are too few to fit")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    scales = data[:, 0::2]
    if np.ptp(scales - scales[:, :1]) != 0:
        raise MeasureError(f"{path}: vectors do not share one sweep")
    columns = {name: data[:, 2 * k + 1] for k, name in enumerate(names)}
    columns["time"] = scales[:, 0]
    return columns


def ramp_average(columns):
    """Rising and falling ramps of a record on one grid of the sweep.

    Each value's mean over the two directions is its static curve, in which
    the charging currents that follow the ramp's sign cancel.
    """
    x = columns["x"]
    step = np.diff(x)
    grid = np.round(np.arange(-round(GRID_SPAN / GRID_STEP), round(GRID_SPAN / GRID_STEP) + 1)
                    * GRID_STEP, 12)
    ramps = []
    for direction in (1, -1):
        points = np.flatnonzero(direction * step > 0)
        if len(points) < 2:
            raise MeasureError("the record has no ramp in each direction")
        # the longest run of steps in this direction
        runs = np.split(points, np.flatnonzero(np.diff(points) != 1) + 1)
        run = max(runs, key=len)
        span = np.append(run, run[-1] + 1)
        order = np.argsort(x[span])
        if x[span].min() > -GRID_SPAN or x[span].max() < GRID_SPAN:
            raise MeasureError(f"a ramp covers {x[span].min():.3f} to {x[span].max():.3f} V, "
                               f"short of +-{GRID_SPAN} V")
        ramps.append((span[order], x[span][order]))
    averaged = {"x": grid}
    for name, values in columns.items():
        if name not in ("x", "time"):
            averaged[name] = sum(np.interp(grid, ramp_x, values[ramp]) for ramp, ramp_x in ramps) / 2
    return averaged


def printed_figures(log):
    """name = value lines of an ngspice log, the last of each name kept."""
    figures = {}
    for line in log.splitlines():
        match = PRINTED.match(line)
        if match:
            try:
                figures[match[1]] = float(match[2])
            except ValueError:
                raise MeasureError(f"unreadable figure line {line.strip()!r}") from None
    return figures


def operating_index(x):
    """Sweep point nearest the operating point, where the sweep is zero."""
    index = int(np.argmin(np.abs(x)))
    if abs(x[index]) > 1e-9 or index in (0, len(x) - 1):
        raise MeasureError("the sweep does not pass through its operating point inside its span")
    return index


def poly_fit(u, y, order, span, usable=None):
    """Coefficients 1..order of y - y(0) against u, over |u| <= span."""
    keep = np.abs(u) <= span
    if usable is not None:
        keep &= usable
    if keep.sum() < 2 * order + 1:
        raise MeasureError(f"{keep.sum()} points within {span} V, too few for order {order}")
    if u[keep].min() > -0.7 * span or u[keep].max() < 0.7 * span:
        raise MeasureError(f"the sweep covers {u[keep].min():.3f} to {u[keep].max():.3f} V, "
                           f"short of +-{span} V")
    coefficients = np.polynomial.polynomial.polyfit(u[keep], y[keep], order)
    return list(coefficients[1:])


def following(dc, tap):
    """Sweep points where the tap still follows X at half its slope or more.

    At fast_hot an amplifier's output saturates at one end of the sweep, and
    the points past that carry no unit curve.
    """
    slope = np.abs(np.gradient(dc[tap], dc["x"]))
    return slope >= 0.5 * slope[operating_index(dc["x"])]


def unit_polynomials(dc):
    """Main and cancelling unit polynomials of one gm_lin.

    The main units move alone when the aux input sits at VM, and the
    cancelling unit alone when the main input does. Each is fitted
    against its own tap, so the amplifiers' gains never enter it.
    """
    op = operating_index(dc["x"])
    tap_main = dc["tap1_main"] - dc["tap1_main"][op]
    tap_canc = dc["tapc_canc"] - dc["tapc_canc"][op]
    if np.ptp(dc["tapc_main"]) > 0.01 * np.ptp(dc["tap1_main"]):
        raise MeasureError("the cancelling tap moves in the main sweep")
    if np.ptp(dc["tap1_canc"]) > 0.01 * np.ptp(dc["tapc_canc"]):
        raise MeasureError("the main tap moves in the cancelling sweep")
    main = poly_fit(tap_main, (dc["i_main"] - dc["i_main"][op]) / 2, UNIT_ORDER, UNIT_SPAN,
                    following(dc, "tap1_main"))
    canc = poly_fit(tap_canc, dc["i_canc"] - dc["i_canc"][op], UNIT_ORDER, UNIT_SPAN,
                    following(dc, "tapc_canc"))
    return main, canc


def whole_check(dc, main, canc):
    """Cubic of the whole gm_lin against X, swept and predicted."""
    op = operating_index(dc["x"])
    x = dc["x"]
    tap1 = dc["tap1_whole"] - dc["tap1_whole"][op]
    tapc = dc["tapc_whole"] - dc["tapc_whole"][op]
    predicted = (2 * np.polynomial.polynomial.polyval(tap1, [0] + main)
                 + np.polynomial.polynomial.polyval(tapc, [0] + canc))
    swept = dc["i_whole"] - dc["i_whole"][op]
    span = 0.13
    return (poly_fit(x, swept, UNIT_ORDER, span)[2],
            poly_fit(x, predicted, UNIT_ORDER, span)[2])


def delay(ratio, hertz=AC_HZ):
    """Gain and delay of a complex ratio; the gain keeps the real part's sign."""
    sign = 1.0 if ratio.real >= 0 else -1.0
    phase = math.atan2((sign * ratio).imag, (sign * ratio).real)
    return sign * abs(ratio), -phase / (2 * math.pi * hertz)


def follower(x, y, ac_gain, span=FOLLOW_SPAN):
    """Gain, square and cubic terms with the gain taken at AC_HZ.

    The DC sweep gives the curve's shape, the AC run its gain in band, so
    every coefficient is scaled by their ratio.
    """
    op = operating_index(x)
    coefficients = poly_fit(x, y - y[op], FOLLOW_ORDER, span)
    scale = ac_gain / coefficients[0]
    return [c * scale for c in coefficients], coefficients[0]


def cell_parameters(dc, ac, suffix):
    """Verilog-A parameters of one gm_lin and its buffer."""
    def get(name):
        try:
            return complex(ac[f"{name}_{suffix}_re"], ac[f"{name}_{suffix}_im"])
        except KeyError:
            raise MeasureError(f"the block run printed no {name}_{suffix}") from None

    buffer_gain, buffer_delay = delay(get("buf"))
    buffer, buffer_dc = follower(dc["x"], dc["b_whole"], buffer_gain)
    gain_main, delay_main = delay(get("tap1"))
    gain_canc, delay_canc = delay(get("tapc"))
    main, canc = unit_polynomials(dc)
    swept3, predicted3 = whole_check(dc, main, canc)

    # Each unit's gain and lag at AC_HZ against its own tap. The DC curve
    # keeps its shape and takes the AC gain, as the followers do.
    unit_main, lag_main = delay(get("unit_main") / 2)
    unit_canc, lag_canc = delay(get("unit_canc"))
    main_dc, canc_dc = main[0], canc[0]
    main = [c * unit_main / main_dc for c in main]
    canc = [c * unit_canc / canc_dc for c in canc]

    # whole gm_lin at AC_HZ, predicted from the parts, as a check
    w = 2 * math.pi * AC_HZ
    predicted = buffer_gain * np.exp(-1j * w * buffer_delay) * (
        2 * main[0] * gain_main * np.exp(-1j * w * (delay_main + lag_main))
        + canc[0] * gain_canc * np.exp(-1j * w * (delay_canc + lag_canc)))
    measured = get("gm")

    parameters = {"b1": buffer[0], "b2": buffer[1], "b3": buffer[2], "tb": buffer_delay,
                  "a1": gain_main, "t1": delay_main, "ac": gain_canc, "tc": delay_canc,
                  "tum": lag_main, "tuc": lag_canc, "go": ac[f"go_{suffix}"], "co": ac[f"co_{suffix}"]}
    parameters.update({f"gm{k + 1}": value for k, value in enumerate(main)})
    parameters.update({f"gc{k + 1}": value for k, value in enumerate(canc)})
    checks = {"buf_dc_gain": buffer_dc, "unit_main_dc_gain": main_dc, "unit_canc_dc_gain": canc_dc,
              "gm_ac_ratio": abs(measured / predicted),
              "gm_ac_deg": math.degrees(np.angle(measured / predicted)),
              "whole_gm3": swept3, "whole_gm3_predicted": predicted3}
    return parameters, checks


def filter_parameters(dc_n, dc_p, dc_out, ac):
    """Every parameter of the filter model from one block run."""
    for name in ["sf_re", "sf_im", "go_n", "go_p", "co_n", "co_p", "cin_buf",
                 "cin_out", "cin_hold_y", "c1", "c2", "r1", "rlead"]:
        if name not in ac:
            raise MeasureError(f"the block run printed no {name}")
    cell_n, checks_n = cell_parameters(dc_n, ac, "n")
    cell_p, checks_p = cell_parameters(dc_p, ac, "p")
    sf_gain, sf_delay = delay(complex(ac["sf_re"], ac["sf_im"]))
    sf, sf_dc = follower(dc_out["x"], dc_out["out"], sf_gain)
    top = {"r1": ac["r1"], "c1": ac["c1"], "c2": ac["c2"], "rlead": ac["rlead"],
           # the transconductors' own output capacitance is in their model
           "cx": 2 * ac["cin_buf"] + ac["cin_out"] + WIRE_CAP,
           "cy": ac["cin_buf"] + ac["cin_hold_y"] + WIRE_CAP,
           "s1": sf[0], "s2": sf[1], "s3": sf[2], "ts": sf_delay}
    checks = {f"{name}_n": value for name, value in checks_n.items()}
    checks.update({f"{name}_p": value for name, value in checks_p.items()})
    checks["sf_dc_gain"] = sf_dc
    return top, cell_n, cell_p, checks
