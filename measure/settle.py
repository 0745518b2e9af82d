#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# settle.py  settling time from a transient table
# ----------------------------------------------------------------------------

import argparse
import sys

import numpy as np

from measure.table import MeasureError, read, show


def settling_time(time, value, start, band=None, share=None, settled_for=None):
    """Time from start to the last exit from the band around the final value.

    The band is absolute (band, in volts) or a share of the final value. The
    run must end settled: the final value is taken as the last sample, and the
    trace must stay inside the band for settled_for seconds before the end,
    because a trace still moving at the end has no final value.
    """
    time, value = np.asarray(time, float), np.asarray(value, float)
    if (band is None) == (share is None):
        raise MeasureError("give the band either in volts or as a share")
    if len(time) < 2 or np.any(np.diff(time) < 0):
        raise MeasureError("time must rise through at least two samples")
    if not time[0] <= start < time[-1]:
        raise MeasureError(f"start {start:g} s lies outside the run")
    final = value[-1]
    width = band if band is not None else abs(share * final)
    if width <= 0:
        raise MeasureError("the band has no width")
    after = time >= start
    times, values = time[after], value[after]
    outside = np.abs(values - final) > width
    if settled_for is not None and np.any(outside[times >= time[-1] - settled_for]):
        raise MeasureError("the trace has not settled by the end of the run")
    if not np.any(outside):
        return 0.0
    last = np.nonzero(outside)[0][-1]
    if last + 1 >= len(times):
        raise MeasureError("the trace leaves the band at the last sample")
    # the crossing between the last sample outside and the first inside
    t0, t1 = times[last], times[last + 1]
    e0, e1 = abs(values[last] - final) - width, abs(values[last + 1] - final) - width
    crossing = t0 + (t1 - t0) * e0 / (e0 - e1) if e0 != e1 else t1
    return crossing - start


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table")
    parser.add_argument("--column", required=True)
    parser.add_argument("--start", type=float, required=True, help="seconds")
    parser.add_argument("--band", type=float, help="volts")
    parser.add_argument("--share", type=float, help="of the final value")
    parser.add_argument("--settled-for", type=float, help="seconds inside the band before the end")
    parser.add_argument("--name", required=True, help="figure printed, in us")
    args = parser.parse_args(argv)
    try:
        data = read(args.table, ["time", args.column])
        seconds = settling_time(data["time"], data[args.column], args.start, args.band, args.share, args.settled_for)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    show(args.name, seconds * 1e6)
    return 0


if __name__ == "__main__":
    sys.exit(main())
