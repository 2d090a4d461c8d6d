# ==========================================================================
#  reject.py  --  leakage rejection of a filtered two-tone record
# ==========================================================================
import numpy as np

from measure import MeasureError, Parser, figure, read_record, resolve, run
from measure.spectrum import tone_amplitudes


def rejection(source, output, band, leak, window):
    """Gain of the in-band tone less gain of the leakage tone, in dB."""
    gains = []
    for tone in (band, leak):
        (into,) = tone_amplitudes(*source, window, [tone])
        (out,) = tone_amplitudes(*output, window, [tone])
        if into == 0 or out == 0:
            raise MeasureError(f"the {tone:g} Hz tone is exactly zero")
        gains.append(20 * np.log10(out / into))
    return {"gain_band_db": gains[0], "gain_leak_db": gains[1],
            "reject_db": gains[0] - gains[1]}


def main(argv):
    parser = Parser(
        prog="python3 -m measure.reject",
        description="Print the rejection of a leakage tone against an "
                    "in-band tone, from the source and output records "
                    "written by ngspice 'wrdata FILE v(node)' after "
                    "'linearize'. Bare file names are taken from "
                    "$SIGNOFF_DIR when it is set.",
        epilog="Prints gain_band_db, gain_leak_db and reject_db, the "
               "first less the second.")
    parser.add_argument("source", metavar="SOURCE")
    parser.add_argument("output", metavar="OUTPUT")
    parser.add_argument("--band", type=float, required=True, help="in-band tone, Hz")
    parser.add_argument("--leak", type=float, required=True, help="leakage tone, Hz")
    parser.add_argument("--window", type=float, required=True,
                        help="window at the end of both records, s; whole periods of both tones")
    options = parser.parse_args(argv)

    records = []
    for name in (options.source, options.output):
        path = resolve(name)
        records.append(read_record(path))
    result = rejection(*records, options.band, options.leak, options.window)
    return [(name, figure(result[name], 3)) for name in ("gain_band_db", "gain_leak_db", "reject_db")]


if __name__ == "__main__":
    run(main, "measure.reject")
