# ==========================================================================
#  wakeup.py  --  wake-up time from the envelope of a probe tone
# ==========================================================================
import numpy as np

from measure import MeasureError, Parser, figure, read_record, resolve, run
from measure.spectrum import uniform_step

FINAL_PERIODS = 10   # periods at the end of the record that set the final amplitude
HOLD_PERIODS  = 5    # periods before the HOLD release that give the feedthrough


def edge(time, value, rising):
    """First crossing of the mid level in the given direction, interpolated."""
    value = np.asarray(value, dtype=float)
    low, high = np.min(value), np.max(value)
    if high - low <= 0:
        raise MeasureError("control record never changes")
    middle = (low + high) / 2
    above = value > middle
    steps = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    if len(steps) == 0:
        raise MeasureError(f"no {'rising' if rising else 'falling'} edge in the control record")
    i = steps[0]
    return time[i] + (middle - value[i]) / (value[i + 1] - value[i]) * (time[i + 1] - time[i])


def envelope(time, value, tone):
    """Amplitude of the tone in consecutive windows of one period: window end times, amplitudes."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    step = uniform_step(time)
    per_period = 1 / (tone * step)
    if abs(per_period - round(per_period)) > 1e-6 * per_period or round(per_period) < 8:
        raise MeasureError(f"a {tone:g} Hz period is not a whole number of "
                           f"at least 8 steps of {step:g} s")
    n = int(round(per_period))
    periods = len(time) // n
    if periods < 2 * FINAL_PERIODS:
        raise MeasureError(f"record holds {periods} periods, fewer than {2 * FINAL_PERIODS}")
    phase = np.exp(-2j * np.pi * tone * time[:periods * n])
    amplitude = 2 * np.abs((value[:periods * n] * phase).reshape(periods, n).sum(axis=1)) / n
    ends = time[n - 1:periods * n:n]
    return ends, amplitude


def wakeup(output, wake, hold, tone, tolerance):
    """Time from WAKE rising until the envelope stays within tolerance of final, and the feedthrough at the end of HOLD."""
    time, value = output
    t_wake = edge(*wake, rising=True)
    t_release = edge(*hold, rising=False)
    if t_release <= t_wake:
        raise MeasureError("HOLD falls before WAKE rises")
    ends, amplitude = envelope(time, value, tone)
    final = np.median(amplitude[-FINAL_PERIODS:])
    if final <= 0:
        raise MeasureError("final amplitude is zero")
    outside = np.nonzero(np.abs(amplitude / final - 1) > tolerance)[0]
    if len(outside) and outside[-1] >= len(amplitude) - FINAL_PERIODS:
        raise MeasureError("envelope has not settled by the end of the record")
    settled = ends[outside[-1] + 1] if len(outside) else ends[0]
    # The bias wakes early in HOLD, and its steps are no feedthrough.
    late = (ends - 1 / tone >= max(t_wake, t_release - HOLD_PERIODS / tone)) & (ends <= t_release)
    during = amplitude[late]
    if len(during) == 0:
        raise MeasureError("HOLD lasts less than one period of the tone")
    return {"wakeup_s": max(settled, t_release) - t_wake,
            "hold_feedthrough_db": 20 * np.log10(max(np.max(during), 1e-12) / final)}


def main(argv):
    parser = Parser(
        prog="python3 -m measure.wakeup",
        description="Print the wake-up time, from WAKE rising to the probe "
                    "tone's envelope at OUT staying within a tolerance of its "
                    "final amplitude, from records written by ngspice 'wrdata' "
                    "after 'linearize'. Bare file names are taken from "
                    "$SIGNOFF_DIR when it is set.",
        epilog="Each --run LABEL=OUT,WAKE,HOLD prints wakeup_LABEL_us and "
               "hold_feedthrough_LABEL_db; wakeup_us is the largest time and "
               "hold_feedthrough_db the largest feedthrough.")
    parser.add_argument("--run", action="append", required=True, metavar="LABEL=OUT,WAKE,HOLD")
    parser.add_argument("--tone", type=float, required=True, help="probe tone, Hz")
    parser.add_argument("--tolerance", type=float, default=0.01, help="share of the final amplitude")
    options = parser.parse_args(argv)

    figures, times, feedthroughs = [], [], []
    for run_text in options.run:
        label, _, files = run_text.partition("=")
        names = files.split(",")
        if not label.isidentifier() or len(names) != 3:
            raise MeasureError(f"{run_text!r} is not LABEL=OUT,WAKE,HOLD")
        records = [read_record(resolve(name)) for name in names]
        try:
            result = wakeup(*records, options.tone, options.tolerance)
        except MeasureError as error:
            raise MeasureError(f"{label}: {error}") from None
        times.append(result["wakeup_s"])
        feedthroughs.append(result["hold_feedthrough_db"])
        figures += [(f"wakeup_{label}_us", figure(result["wakeup_s"] * 1e6, 4)),
                    (f"hold_feedthrough_{label}_db", figure(result["hold_feedthrough_db"], 2))]
    figures.append(("wakeup_us", figure(max(times) * 1e6, 4)))
    figures.append(("hold_feedthrough_db", figure(max(feedthroughs), 2)))
    return figures


if __name__ == "__main__":
    run(main, "measure.wakeup")
