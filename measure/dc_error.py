#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# dc_error.py  untrimmed DC error of the tap at set levels
# ----------------------------------------------------------------------------

import argparse
import sys

import numpy as np

from measure.table import MeasureError, read, show

LEVELS = (0.1, 0.3, 0.43)


def errors_at(source, pad, levels=LEVELS):
    """pad - source in volts at each level, interpolated along a rising sweep."""
    source, pad = np.asarray(source, float), np.asarray(pad, float)
    if len(source) < 2 or np.any(np.diff(source) <= 0):
        raise MeasureError("the source must rise through the sweep")
    for level in levels:
        if not source[0] - 1e-9 <= level <= source[-1] + 1e-9:
            raise MeasureError(f"{level:g} V lies outside the sweep {source[0]:g} to {source[-1]:g} V")
    return [float(np.interp(level, source, pad)) - level for level in levels]


def worst(errors):
    """The error of largest magnitude, with its sign."""
    if not len(errors):
        raise MeasureError("no error to judge")
    return max(errors, key=abs)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("tables", nargs="+", help="one table a sweep; each has the columns given")
    parser.add_argument("--source", required=True)
    parser.add_argument("--pad", required=True)
    parser.add_argument("--limit", type=float, default=8e-3, help="volts")
    args = parser.parse_args(argv)
    try:
        found = []
        for path in args.tables:
            data = read(path, [args.source, args.pad])
            found += errors_at(data[args.source], data[args.pad])
        largest = worst(found)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    show("error_mv", largest * 1e3)
    show("within_8mv", float(abs(largest) <= args.limit))
    return 0


if __name__ == "__main__":
    sys.exit(main())
