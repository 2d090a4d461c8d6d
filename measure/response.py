# ==========================================================================
#  response.py  --  ideal high-pass response and measured cutoff
# ==========================================================================
import argparse
import math
import re

import numpy as np

from measure import MeasureError, Parser, figure, read_record, resolve, run

# --------------------------------------------------------------------------
#  Ideal response
# --------------------------------------------------------------------------
# The low-pass prototype s^2 + 1.0977 s + 1.1025 with s -> wc/s gives
# H(s) = s^2 / (s^2 + B wc s + C wc^2), unity gain at high frequency.
PROTOTYPE_B   = 1.0977
PROTOTYPE_C   = 1.1025
B             = PROTOTYPE_B / PROTOTYPE_C
C             = 1 / PROTOTYPE_C
Q_IDEAL       = math.sqrt(PROTOTYPE_C) / PROTOTYPE_B   # 0.9565, prototype pole Q
PEAK_IDEAL_DB = 1.0                                    # ripple
PASSBAND_HZ   = 10e6
SWEEP_TOP_HZ  = 20e6


def ideal_gain_db(freq, fc):
    s = 1j * np.asarray(freq, dtype=float) / fc
    return 20 * np.log10(np.abs(s**2 / (s**2 + B * s + C)))


def q_from_peak(peak_db):
    # |H|max = Q / sqrt(1 - 1/(4 Q^2)) solved for Q^2, root above 0.5.
    # Flat loss lowers the peak as well, so it reads here as a lower Q.
    gain = 10 ** (peak_db / 20)
    if gain <= 1:
        raise MeasureError(f"peak of {peak_db:.3f} dB is not above 0 dB, "
                           "so the pole Q is below 0.707")
    return math.sqrt(gain * (gain + math.sqrt(gain**2 - 1)) / 2)


def fit_q(freq, gain_db):
    """Pole Q of a second-order high-pass fitted to the shape of a response.

    The flat gain is a free parameter, so a flat loss does not read as a
    lower Q, and a pole Q under 0.707 with no peak still fits.
    """
    log_freq = np.log10(freq)

    def misfit(log_f0, q):
        x = 10 ** (log_freq - log_f0)
        shape = 20 * np.log10(x**2 / np.sqrt((1 - x**2) ** 2 + (x / q) ** 2))
        error = gain_db - shape
        return np.sum((error - np.mean(error)) ** 2)

    # coarse grid, then halving steps around the best point
    grid = [(misfit(f, q), f, q) for f in np.linspace(log_freq[0], log_freq[-1], 41)
            for q in np.geomspace(0.3, 5, 41)]
    best, log_f0, q = min(grid)
    step_f, step_q = (log_freq[-1] - log_freq[0]) / 40, 0.1
    for _ in range(60):
        moves = [(misfit(log_f0 + df, q * (1 + dq)), log_f0 + df, q * (1 + dq))
                 for df in (-step_f, 0, step_f) for dq in (-step_q, 0, step_q)]
        trial = min(moves)
        if trial[0] < best:
            best, log_f0, q = trial
        else:
            step_f, step_q = step_f / 2, step_q / 2
    return q


# --------------------------------------------------------------------------
#  Measured response
# --------------------------------------------------------------------------
def measure(freq, gain_db, fc_nominal):
    """Cutoff, peak and 10 MHz gain of a high-pass response in dB."""
    freq = np.asarray(freq, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    if len(freq) < 3 or len(freq) != len(gain_db):
        raise MeasureError("response needs matching frequency and gain columns")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise MeasureError("frequency does not increase from above 0 Hz")
    if freq[0] > 0.1 * fc_nominal * (1 + 1e-9) or freq[-1] < SWEEP_TOP_HZ * (1 - 1e-9):
        raise MeasureError(f"sweep {freq[0]:g} to {freq[-1]:g} Hz does not "
                           f"cover {0.1 * fc_nominal:g} to {SWEEP_TOP_HZ:g} Hz")
    log_freq = np.log10(freq)

    # peak, parabola in log frequency through the top three points
    top = int(np.argmax(gain_db))
    if top == 0 or top == len(freq) - 1:
        raise MeasureError(f"peak is at the end of the sweep ({freq[top]:g} Hz)")
    curve = np.polyfit(log_freq[top - 1:top + 2], gain_db[top - 1:top + 2], 2)
    peak_log_freq = -curve[1] / (2 * curve[0])
    peak_db = np.polyval(curve, peak_log_freq)

    # cutoff, 1 dB under the peak on the low side
    level = peak_db - 1.0
    below = np.nonzero(gain_db[:top] <= level)[0]
    if len(below) == 0:
        raise MeasureError(f"gain never falls 1 dB under the peak below {freq[top]:g} Hz")
    i = below[-1]
    fc = 10 ** np.interp(level, gain_db[i:i + 2], log_freq[i:i + 2])

    gain_passband_db = np.interp(math.log10(PASSBAND_HZ), log_freq, gain_db)
    fit = (freq >= 0.1 * fc_nominal * (1 - 1e-9)) & (freq <= SWEEP_TOP_HZ * (1 + 1e-9))
    return {
        "fc":               fc,
        "peak_db":          peak_db,
        "peak_freq":        10 ** peak_log_freq,
        "gain_passband_db": gain_passband_db,
        "gain_err_db":      gain_passband_db - ideal_gain_db(PASSBAND_HZ, fc_nominal),
        "peak_err_db":      peak_db - PEAK_IDEAL_DB,
        "q":                fit_q(freq[fit], gain_db[fit]),
    }


# --------------------------------------------------------------------------
#  Command line
# --------------------------------------------------------------------------
def parse_record(text):
    match = re.fullmatch(r"(\w+)=(.+):([^:]+)", text)
    try:
        fc = float(match.group(3))
    except (AttributeError, ValueError):
        raise argparse.ArgumentTypeError(f"{text!r} is not LABEL=FILE:FC") from None
    if fc <= 0:
        raise argparse.ArgumentTypeError(f"{text!r} has a cutoff at or below 0 Hz")
    return match.group(1), match.group(2), fc


def main(argv):
    parser = Parser(
        prog="python3 -m measure.response",
        description="Print the cutoff, the 10 MHz gain and peak errors "
                    "against the ideal response, and the pole Q fitted to "
                    "the shape, of responses written by ngspice "
                    "'wrdata FILE vdb(out)' after an .ac sweep. A bare file "
                    "name is taken from $SIGNOFF_DIR when it is set.",
        epilog="Each record LABEL prints fc_LABEL_mhz, gain_err_LABEL_db, "
               "peak_err_LABEL_db and q_LABEL, in the order given. The tune "
               "bench calls: --record low=tune_low.txt:1e6 "
               "--record high=tune_high.txt:4e6")
    parser.add_argument("--record", action="append", required=True,
                        type=parse_record, metavar="LABEL=FILE:FC",
                        help="a response and its nominal cutoff in Hz; "
                             "repeat for each setting")
    options = parser.parse_args(argv)
    labels = [label for label, _, _ in options.record]
    if len(set(labels)) != len(labels):
        raise MeasureError(f"labels {' '.join(labels)} repeat")

    figures = []
    for label, record, fc_nominal in options.record:
        path = resolve(record)
        freq, gain_db = read_record(path)
        try:
            result = measure(freq, gain_db, fc_nominal)
        except MeasureError as error:
            raise MeasureError(f"{path}: {error}") from None
        figures += [
            (f"fc_{label}_mhz",       figure(result["fc"] / 1e6, 5)),
            (f"gain_err_{label}_db",  figure(result["gain_err_db"], 4)),
            (f"peak_err_{label}_db",  figure(result["peak_err_db"], 4)),
            (f"q_{label}",            figure(result["q"], 4)),
        ]
    return figures


if __name__ == "__main__":
    run(main, "measure.response")
