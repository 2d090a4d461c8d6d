# ==========================================================================
#  spectrum.py  --  tone amplitudes of a coherent transient window
# ==========================================================================
import numpy as np

from measure import MeasureError

JITTER_MAX = 1e-6   # relative spread of the time step
CYCLES_TOL = 1e-6   # periods in the window off a whole number


def uniform_step(time):
    step = (time[-1] - time[0]) / (len(time) - 1)
    if step <= 0:
        raise MeasureError("time does not increase")
    jitter = np.max(np.abs(np.diff(time) - step)) / step
    if jitter >= JITTER_MAX:
        raise MeasureError(f"time step is not uniform (jitter {jitter:.1e}); "
                           "write the record after linearize")
    return step


def tone_amplitudes(time, value, window, tones, end=None):
    """Peak amplitude of each tone in the window that ends at end (default: the record's end)."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if len(time) < 2 or len(time) != len(value):
        raise MeasureError("record needs matching time and value columns")
    step = uniform_step(time)

    # coherent window
    samples = window / step
    if window <= 0 or abs(samples - round(samples)) > JITTER_MAX * samples:
        raise MeasureError(f"window {window:g} s is not a whole number "
                           f"of {step:g} s steps")
    samples = round(samples)
    last = len(time) if end is None else int(round((end - time[0]) / step)) + 1
    if samples > last or last > len(time):
        raise MeasureError(f"record is {time[-1] - time[0]:g} s long, "
                           f"shorter than the {window:g} s window")
    for tone in tones:
        cycles = tone * window
        if abs(cycles - round(cycles)) > CYCLES_TOL:
            raise MeasureError(f"window {window:g} s holds {cycles:.4f} "
                               f"periods of {tone:g} Hz, not a whole number")

    spectrum = 2 * np.abs(np.fft.rfft(value[last - samples:last])) / samples
    amplitudes = []
    for tone in tones:
        bin = round(tone * window)
        if not 0 < bin < samples / 2:
            raise MeasureError(f"{tone:g} Hz is outside the "
                               "spectrum of the record")
        amplitudes.append(spectrum[bin])
    return amplitudes
