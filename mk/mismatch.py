# ==========================================================================
#  mismatch.py  --  worst, mean and spread of a mismatch run
# ==========================================================================
"""Summarise the mismatch samples of one row from a run's values.csv.

signoff sim writes one line for each sample (row, "CORNER sample N",
value, unit, netlist). The worst is the largest value, since the rows
summarised here are upper limits in dBc.
"""
import csv
import math
import re
import sys

USAGE = "usage: python3 mk/mismatch.py VALUES_CSV ROW"


class SummaryError(Exception):
    pass


def samples(path, row):
    values = {}
    try:
        with open(path, newline="") as file:
            reader = csv.DictReader(file)
            if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
                raise SummaryError(f"{path}: no row, where and value columns")
            for line in reader:
                if line["row"] != row:
                    continue
                match = re.fullmatch(r"\S+ sample (\d+)", line["where"] or "")
                if not match:
                    raise SummaryError(f"{path}: {row} at {line['where']!r} is no sample")
                try:
                    value = float(line["value"])
                except (TypeError, ValueError):
                    raise SummaryError(f"{path}: {row} sample {match.group(1)} "
                                       f"reads {line['value']!r}") from None
                if not math.isfinite(value):
                    raise SummaryError(f"{path}: {row} sample {match.group(1)} is {value}")
                values[int(match.group(1))] = value
    except OSError as error:
        raise SummaryError(f"{path}: {error.strerror}") from None
    if len(values) < 2:
        raise SummaryError(f"{path}: {len(values)} samples of {row}, at least 2 needed")
    return [values[index] for index in sorted(values)]


def summary(values):
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    worst = max(values)
    return {
        "samples": len(values),
        "worst":   worst,
        "sample":  values.index(worst) + 1,
        "mean":    mean,
        "sigma":   sigma,
    }


def main(argv):
    if len(argv) != 2:
        raise SummaryError(USAGE)
    result = summary(samples(*argv))
    print(f"samples = {result['samples']}")
    print(f"worst   = {result['worst']:.3f}")
    print(f"sample  = {result['sample']}")
    print(f"mean    = {result['mean']:.3f}")
    print(f"sigma   = {result['sigma']:.3f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except SummaryError as error:
        sys.exit(f"mismatch.py: error: {error}")
