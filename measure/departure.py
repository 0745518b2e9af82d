#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# departure.py  largest step of a trace away from its level
# ----------------------------------------------------------------------------

import argparse
import sys

import numpy as np

from measure.settle import case_name, check_names, largest, window
from measure.table import MeasureError, show


def departure(time, value, start, stop):
    """Largest distance of the trace from its value at start, from start to stop, in volts."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if len(time) < 2 or np.any(np.diff(time) < 0):
        raise MeasureError("time must rise through at least two samples")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run")
    inside = (time >= start) & (time <= stop)
    level = np.interp(start, time, value)
    return float(np.max(np.abs(value[inside] - level)))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("tables", nargs="+", help="one transient table a case")
    parser.add_argument("--names", nargs="+", help="one name a table: figures become NAME_CASE_UNIT")
    parser.add_argument("--column", required=True)
    parser.add_argument("--start", type=float, required=True, help="seconds")
    parser.add_argument("--stop", type=float, required=True, help="seconds")
    parser.add_argument("--name", required=True, help="figure printed, in mV")
    parser.add_argument("--worst-name", help="also print the largest departure of all tables under this name")
    args = parser.parse_args(argv)
    check_names(parser, args)

    try:
        found = {}
        for index, path in enumerate(args.tables):
            case = args.names[index] if args.names else None
            time, value = window(path, args.column)
            found[case] = departure(time, value, args.start, args.stop) * 1e3
        worst = largest(found) if args.worst_name else None
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for case, value in found.items():
        show(case_name(args.name, case) if case else args.name, value)
    if worst is not None:
        show(args.worst_name, worst[1])
    return 0


if __name__ == "__main__":
    sys.exit(main())
