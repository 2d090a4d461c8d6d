# ==========================================================================
#  __init__.py  --  ngspice record reading for the measurements
# ==========================================================================
import argparse
import os
import sys

import numpy as np


class MeasureError(ValueError):
    pass


class Parser(argparse.ArgumentParser):
    # Bad options raise like bad records, so every failure is one line.
    def error(self, message):
        raise MeasureError(message)


def resolve(name):
    folder = os.environ.get("SIGNOFF_DIR")
    if folder and os.path.basename(name) == name:
        return os.path.join(folder, name)
    return name


def read_record(path):
    """Scale and value of a wrdata record of one real vector."""
    try:
        with open(path) as file:
            lines = file.read().splitlines()
    except UnicodeDecodeError:
        raise MeasureError(f"{path}: not a text record") from None
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror.lower()}") from None
    if not lines:
        raise MeasureError(f"{path}: record is empty")

    rows = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if len(fields) != 2:
            raise MeasureError(f"{path}, line {number}: expected 2 columns "
                               f"(scale, one real vector), found {len(fields)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}, line {number}: "
                               f"{line.strip()!r} is not two numbers") from None
        if not np.all(np.isfinite(row)):
            raise MeasureError(f"{path}, line {number}: value is not finite")
        rows.append(row)

    data = np.array(rows)
    return data[:, 0], data[:, 1]


def figure(value, decimals):
    # Round first so that a tiny negative prints as 0, not -0.
    return f"{round(value, decimals) + 0.0:.{decimals}f}"


def run(main, program):
    try:
        figures = main(sys.argv[1:])
    except MeasureError as error:
        sys.exit(f"{program}: error: {error}")
    for name, value in figures:
        print(f"{name} = {value}")
