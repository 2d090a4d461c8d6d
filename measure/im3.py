# ==========================================================================
#  im3.py  --  two-tone IM3 of a transient record by FFT
# ==========================================================================
import numpy as np

from measure import MeasureError, Parser, figure, read_record, resolve, run
from measure.spectrum import tone_amplitudes


def im3(time, value, f1, f2, window):
    """Tones and third-order products in the last window seconds."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if len(time) < 2 or len(time) != len(value):
        raise MeasureError("record needs matching time and value columns")
    if f1 <= 0 or f2 <= 0 or f1 == f2 or 2 * f1 <= f2 or 2 * f2 <= f1:
        raise MeasureError(f"tones {f1:g} and {f2:g} Hz leave no two "
                           "third-order products above 0 Hz")

    tone_f1, tone_f2, product_2f1_f2, product_2f2_f1, product_f2_f1 = tone_amplitudes(
        time, value, window, [f1, f2, 2 * f1 - f2, 2 * f2 - f1, abs(f2 - f1)])
    if min(tone_f1, tone_f2, product_2f1_f2, product_2f2_f1, product_f2_f1) == 0:
        raise MeasureError("a tone or product is exactly zero")

    # smaller tone is the carrier
    carrier = min(tone_f1, tone_f2)
    dbc_2f1_f2 = 20 * np.log10(product_2f1_f2 / carrier)
    dbc_2f2_f1 = 20 * np.log10(product_2f2_f1 / carrier)
    return {
        "tone_f1":        tone_f1,
        "tone_f2":        tone_f2,
        "product_2f1_f2": product_2f1_f2,
        "product_2f2_f1": product_2f2_f1,
        "product_f2_f1":  product_f2_f1,
        "dbc_2f1_f2":     dbc_2f1_f2,
        "dbc_2f2_f1":     dbc_2f2_f1,
        "im3_dbc":        max(dbc_2f1_f2, dbc_2f2_f1),
        "im2_dbc":        20 * np.log10(product_f2_f1 / carrier),
    }


def main(argv):
    parser = Parser(
        prog="python3 -m measure.im3",
        description="Print the worst IM3 of two-tone transient records "
                    "written by ngspice 'wrdata FILE v(out)' after "
                    "'linearize'. A bare file name is taken from "
                    "$SIGNOFF_DIR when it is set.",
        epilog="One record prints im3_dbc. Two records, the linearized "
               "filter first and the plain filter second, print "
               "im3_lin_dbc, im3_plain_dbc and improvement_db, which is "
               "plain less linearized and so positive when the linearized "
               "filter is better.")
    parser.add_argument("records", nargs="*", default=["im3.txt"],
                        metavar="FILE",
                        help="one or two records (default im3.txt)")
    parser.add_argument("--f1", type=float, required=True,
                        help="lower tone, Hz")
    parser.add_argument("--f2", type=float, required=True,
                        help="upper tone, Hz")
    parser.add_argument("--window", type=float, required=True,
                        help="FFT window at the end of the record, s; "
                             "whole periods of both tones")
    parser.add_argument("--names", nargs="+", metavar="NAME",
                        help="figure names, one for each record")
    parser.add_argument("--im2", metavar="NAME",
                        help="also print the second-order product at "
                             "f2 - f1 of a single record under NAME")
    parser.add_argument("--difference", default="improvement_db",
                        metavar="NAME",
                        help="name of the second less the first "
                             "(default improvement_db)")
    options = parser.parse_args(argv)

    records = options.records
    if len(records) > 2:
        raise MeasureError(f"one or two records, not {len(records)}")
    names = options.names or (["im3_dbc"] if len(records) == 1
                              else ["im3_lin_dbc", "im3_plain_dbc"])
    if len(names) != len(records):
        raise MeasureError(f"{len(names)} names for {len(records)} records")

    if options.im2 and len(records) != 1:
        raise MeasureError("--im2 takes a single record")

    results = []
    second_order = []
    for record in records:
        path = resolve(record)
        time, value = read_record(path)
        try:
            products = im3(time, value, options.f1, options.f2, options.window)
        except MeasureError as error:
            raise MeasureError(f"{path}: {error}") from None
        results.append(products["im3_dbc"])
        second_order.append(products["im2_dbc"])

    figures = [(name, figure(result, 3)) for name, result in zip(names, results)]
    if len(results) == 2:
        figures.append((options.difference, figure(results[1] - results[0], 3)))
    if options.im2:
        figures.append((options.im2, figure(second_order[0], 3)))
    return figures


if __name__ == "__main__":
    run(main, "measure.im3")
