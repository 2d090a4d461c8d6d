# ==========================================================================
#  ratio.py  --  complex ratio of two records at one tone
# ==========================================================================
import cmath
import math

import numpy as np

from measure import MeasureError, Parser, figure, read_record, resolve, run
from measure.spectrum import uniform_step


def phasor(time, value, tone, window):
    """Complex amplitude of one tone over the last window of a record."""
    step = uniform_step(time)
    samples = window / step
    if window <= 0 or abs(samples - round(samples)) > 1e-6 * samples:
        raise MeasureError(f"window {window:g} s is not a whole number of {step:g} s steps")
    samples = round(samples)
    if samples > len(time):
        raise MeasureError(f"record is {time[-1] - time[0]:g} s long, shorter than the {window:g} s window")
    cycles = tone * window
    if abs(cycles - round(cycles)) > 1e-6:
        raise MeasureError(f"window {window:g} s holds {cycles:.4f} periods of {tone:g} Hz")
    time = np.asarray(time[len(time) - samples:], dtype=float)
    value = np.asarray(value[len(value) - samples:], dtype=float)
    return 2 * np.sum(value * np.exp(-2j * np.pi * tone * time)) / samples


def ratio(numerator, denominator, tone, window):
    """Ratio of the tone in the first record to the tone in the second."""
    top = phasor(*numerator, tone, window)
    bottom = phasor(*denominator, tone, window)
    if bottom == 0:
        raise MeasureError(f"the {tone:g} Hz tone of the second record is exactly zero")
    return top / bottom


def main(argv):
    parser = Parser(
        prog="python3 -m measure.ratio",
        description="Print the ratio of one tone in two records written by "
                    "ngspice 'wrdata FILE v(node)' after 'linearize', as its "
                    "error against a target in percent and its phase in "
                    "degrees. A bare file name is taken from $SIGNOFF_DIR "
                    "when it is set.",
        epilog="--pair NAME=NUM,DEN prints NAME_err_pct and NAME_deg; with "
               "--against REF, REF is subtracted from both records first. "
               "Repeat --pair and --tone; each figure is the worst over the "
               "tones, largest in size.")
    parser.add_argument("--pair", action="append", required=True, metavar="NAME=NUM,DEN")
    parser.add_argument("--against", metavar="FILE")
    parser.add_argument("--tone", type=float, action="append", required=True, metavar="HZ")
    parser.add_argument("--window", type=float, required=True)
    parser.add_argument("--target", type=float, required=True,
                        help="expected magnitude of the ratio")
    options = parser.parse_args(argv)
    if options.target <= 0:
        raise MeasureError("target must be above 0")

    reference = read_record(resolve(options.against)) if options.against else None

    def load(name):
        path = resolve(name)
        time, value = read_record(path)
        if reference is not None:
            if len(reference[0]) != len(time) or abs(reference[0] - time).max() > 1e-15:
                raise MeasureError(f"{path}: time scale differs from {options.against}")
            value = value - reference[1]
        return time, value

    figures = []
    for item in options.pair:
        name, separator, files = item.partition("=")
        parts = files.split(",")
        if not separator or not name.isidentifier() or len(parts) != 2 or not all(parts):
            raise MeasureError(f"{item!r} is not NAME=NUM,DEN")
        numerator, denominator = load(parts[0]), load(parts[1])
        errors, phases = [], []
        for tone in options.tone:
            value = ratio(numerator, denominator, tone, options.window)
            errors.append((abs(value) / options.target - 1) * 100)
            phases.append(math.degrees(cmath.phase(value)))
        figures.append((f"{name}_err_pct", figure(max(errors, key=abs), 3)))
        figures.append((f"{name}_deg", figure(max(phases, key=abs), 3)))
    return figures


if __name__ == "__main__":
    run(main, "measure.ratio")
