# ==========================================================================
#  tone.py  --  largest tone of a record, in mV
# ==========================================================================
from measure import MeasureError, Parser, figure, read_record, resolve, run
from measure.spectrum import tone_amplitudes


def largest_tone(time, value, tones, window):
    """Peak amplitude of the strongest of the given tones in the last window."""
    if not tones:
        raise MeasureError("no tone given")
    return max(tone_amplitudes(time, value, window, tones))


def main(argv):
    parser = Parser(
        prog="python3 -m measure.tone",
        description="Print the peak amplitude, in mV, of the strongest of "
                    "the given tones in records written by ngspice "
                    "'wrdata FILE v(node)' after 'linearize'. A bare file "
                    "name is taken from $SIGNOFF_DIR when it is set.",
        epilog="Each --record NAME=FILE prints NAME; with --against REF "
               "the record REF is subtracted first, sample by sample.")
    parser.add_argument("--record", action="append", required=True, metavar="NAME=FILE",
                        help="figure name and record; repeat for more")
    parser.add_argument("--against", metavar="FILE",
                        help="record subtracted from each one, on the same time scale")
    parser.add_argument("--tones", type=float, nargs="+", required=True, metavar="HZ")
    parser.add_argument("--window", type=float, required=True,
                        help="window at the end of the record, s; whole periods of every tone")
    options = parser.parse_args(argv)

    reference = None
    if options.against:
        reference = read_record(resolve(options.against))

    figures = []
    for item in options.record:
        name, separator, record = item.partition("=")
        if not separator or not name.isidentifier() or not record:
            raise MeasureError(f"{item!r} is not NAME=FILE")
        path = resolve(record)
        time, value = read_record(path)
        if reference is not None:
            if len(reference[0]) != len(time) or abs(reference[0] - time).max() > 1e-15:
                raise MeasureError(f"{path}: time scale differs from {options.against}")
            value = value - reference[1]
        try:
            amplitude = largest_tone(time, value, options.tones, options.window)
        except MeasureError as error:
            raise MeasureError(f"{path}: {error}") from None
        figures.append((name, figure(amplitude * 1e3, 4)))
    return figures


if __name__ == "__main__":
    run(main, "measure.tone")
