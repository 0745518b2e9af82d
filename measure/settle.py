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


def after_start(time, value, start):
    """The samples of a trace from start on, once time is checked to rise through start."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if len(time) < 2 or np.any(np.diff(time) < 0):
        raise MeasureError("time must rise through at least two samples")
    if not time[0] <= start < time[-1]:
        raise MeasureError(f"start {start:g} s lies outside the run")
    return value[time >= start]


def check_names(parser, args):
    """One distinct name for each table, or none for a single table."""
    if args.names is None and len(args.tables) > 1 or args.names is not None and len(args.names) != len(args.tables):
        parser.error("give one name for each table")
    if args.names is not None and len(set(args.names)) != len(args.names):
        parser.error("give each table a name of its own")


def overshoot(time, value, start):
    """How far the trace passes its final value after start, in the step's direction, in volts.

    The step's direction is that from the value at start to the last sample.
    A trace that never passes its final value gives 0.
    """
    after = after_start(time, value, start)
    step = after[-1] - after[0]
    if step == 0:
        raise MeasureError("the trace does not step")
    return max(0.0, float(np.max((after - after[-1]) * np.sign(step))))


def excursion(time, value, start):
    """How far the trace leaves the span between its value at start and its final value, in volts.

    An overshoot past the final value and a dip below the starting value
    count alike. A trace that stays inside the span gives 0.
    """
    after = after_start(time, value, start)
    low, high = sorted((after[0], after[-1]))
    return max(0.0, float(np.max(after - high)), float(np.max(low - after)))


def slew_rate(time, value, start, low=0.2, high=0.8):
    """Mean rate of the step between low and high shares of it, in volts a second, signed."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if not time[0] <= start < time[-1]:
        raise MeasureError(f"start {start:g} s lies outside the run")
    after = time >= start
    times, values = time[after], value[after]
    step = values[-1] - values[0]
    if step == 0:
        raise MeasureError("the trace does not step")
    share = (values - values[0]) / step
    crossings = []
    for level in (low, high):
        index = np.nonzero(share >= level)[0]
        if not len(index) or index[0] == 0:
            raise MeasureError(f"the trace never crosses {level:.0%} of its step")
        upper = index[0]
        s0, s1 = share[upper - 1], share[upper]
        crossings.append(times[upper - 1] + (times[upper] - times[upper - 1]) * (level - s0) / (s1 - s0))
    return (high - low) * step / (crossings[1] - crossings[0])


def case_name(name, case):
    """Figure name of one case: the case goes before the unit, so wake_us becomes wake_CASE_us."""
    stem, _, unit = name.rpartition("_")
    return f"{stem}_{case}_{unit}" if stem else f"{name}_{case}"


def largest(figures):
    """(name, value) of the largest value in a dict of name to value."""
    if not figures:
        raise MeasureError("no figure to judge")
    return max(figures.items(), key=lambda item: item[1])


def window(path, column, stop=None):
    """Time and value of one table, cut at stop where given."""
    data = read(path, ["time", column])
    time, value = data["time"], data[column]
    if stop is None:
        return time, value
    if not time[0] < stop <= time[-1]:
        raise MeasureError(f"stop {stop:g} s lies outside the run")
    kept = time <= stop
    return time[kept], value[kept]


def measure(path, start, stop, args):
    """Settling time in us, overshoot or excursion in mV and slew rate in V/us of one table, None where not asked."""
    time, value = window(path, args.column, stop)
    seconds = settling_time(time, value, start, args.band, args.share, args.settled_for)
    passed = overshoot(time, value, start) * 1e3 if args.overshoot_name else None
    if args.excursion_name:
        passed = excursion(time, value, start) * 1e3
    rate = abs(slew_rate(time, value, start)) * 1e-6 if args.slew_name else None
    return seconds * 1e6, passed, rate


def per_table(values, count, what):
    """One value for every table, from a single value or one a table."""
    if values is None:
        return [None] * count
    if len(values) == 1:
        return values * count
    if len(values) != count:
        raise MeasureError(f"give one {what} for all tables or one for each")
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("tables", nargs="+", help="one transient table a case")
    parser.add_argument("--names", nargs="+", help="one name a table: figures become NAME_CASE_UNIT, wake_low_us for instance")
    parser.add_argument("--worst-name", help="also print the largest settling time of all tables under this name")
    parser.add_argument("--worst-overshoot-name", help="also print the largest overshoot of all tables under this name")
    parser.add_argument("--column", required=True)
    parser.add_argument("--start", type=float, nargs="+", required=True, help="seconds, one for all tables or one a table")
    parser.add_argument("--stop", type=float, nargs="+", help="seconds, end of the window, one for all tables or one a table")
    parser.add_argument("--band", type=float, help="volts")
    parser.add_argument("--share", type=float, help="of the final value")
    parser.add_argument("--settled-for", type=float, help="seconds inside the band before the end")
    parser.add_argument("--name", required=True, help="figure printed, in us")
    parser.add_argument("--overshoot-name", help="also print the overshoot under this name, in mV")
    parser.add_argument("--excursion-name", help="also print how far the trace leaves the span from its start to its final value, in mV")
    parser.add_argument("--worst-excursion-name", help="also print the largest excursion of all tables under this name")
    parser.add_argument("--slew-name", help="also print the 20 to 80 %% slew rate under this name, in V/us")
    args = parser.parse_args(argv)
    check_names(parser, args)
    if args.worst_overshoot_name and not args.overshoot_name:
        parser.error("--worst-overshoot-name needs --overshoot-name")
    if args.worst_excursion_name and not args.excursion_name:
        parser.error("--worst-excursion-name needs --excursion-name")
    if args.overshoot_name and args.excursion_name:
        parser.error("give either --overshoot-name or --excursion-name")

    try:
        starts = per_table(args.start, len(args.tables), "start")
        stops = per_table(args.stop, len(args.tables), "stop")
        found = {}
        for index, path in enumerate(args.tables):
            case = args.names[index] if args.names else None
            found[case] = measure(path, starts[index], stops[index], args)
        worst = largest({case: seconds for case, (seconds, _, _) in found.items()}) if args.worst_name else None
        worst_passed = None
        if args.worst_overshoot_name or args.worst_excursion_name:
            worst_passed = largest({case: passed for case, (_, passed, _) in found.items()})
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for case, (seconds, passed, rate) in found.items():
        passed_name = args.overshoot_name or args.excursion_name
        for name, value in ((args.name, seconds), (passed_name, passed), (args.slew_name, rate)):
            if value is not None:
                show(case_name(name, case) if case else name, value)
    if worst is not None:
        show(args.worst_name, worst[1])
    if worst_passed is not None:
        show(args.worst_overshoot_name or args.worst_excursion_name, worst_passed[1])
    return 0


if __name__ == "__main__":
    sys.exit(main())
