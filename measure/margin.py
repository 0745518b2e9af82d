#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# margin.py  phase margin and unity-gain frequency of a loop gain
# ----------------------------------------------------------------------------

import argparse
import sys

import numpy as np

from measure.table import MeasureError, read, show


def phase_margin(frequency, real, imag):
    """(phase margin in degrees, unity-gain frequency in Hz) of T = real + j imag.

    T must be above one at the lowest frequency with a phase near 0 (a
    positive DC loop gain) and fall through one inside the sweep. The first
    crossing is taken, in log frequency and log magnitude.
    """
    frequency = np.asarray(frequency, float)
    loop = np.asarray(real, float) + 1j * np.asarray(imag, float)
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasureError("frequency must rise from above 0 through at least two points")
    magnitude = np.abs(loop)
    if np.any(magnitude == 0):
        raise MeasureError("the loop gain is zero at some frequency")
    if magnitude[0] <= 1:
        raise MeasureError(f"the loop gain is {magnitude[0]:.3g} at the lowest frequency, no crossing to find")
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if abs(phase[0]) > 45:
        raise MeasureError(f"the loop gain starts at {phase[0]:.1f} degrees, not near 0: the loop is not negative feedback")
    below = np.nonzero(magnitude <= 1)[0]
    if not len(below):
        raise MeasureError("the loop gain never falls to one inside the sweep")
    upper = below[0]
    lower = upper - 1
    gain = np.log10(magnitude[[lower, upper]])
    logf = np.log10(frequency[[lower, upper]])
    share = gain[0] / (gain[0] - gain[1])
    unity = 10 ** (logf[0] + share * (logf[1] - logf[0]))
    crossing_phase = phase[lower] + share * (phase[upper] - phase[lower])
    return 180.0 + crossing_phase, unity


def worst_margin(margins):
    """(name, margin) of the smallest margin in a dict of name to margin."""
    if not margins:
        raise MeasureError("no margin to judge")
    return min(margins.items(), key=lambda item: item[1])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("tables", nargs="+", help="one loop-gain table a condition")
    parser.add_argument("--real", required=True)
    parser.add_argument("--imag", required=True)
    parser.add_argument("--names", nargs="+", help="one name a table: figures become phase_margin_NAME_deg and gbw_NAME_hz")
    parser.add_argument("--worst-name", help="also print the smallest margin of all tables under this name")
    args = parser.parse_args(argv)
    if args.names is None and len(args.tables) > 1 or args.names is not None and len(args.names) != len(args.tables):
        parser.error("give one name for each table")
    try:
        found = {}
        for index, path in enumerate(args.tables):
            data = read(path, ["frequency", args.real, args.imag])
            name = args.names[index] if args.names else None
            found[name] = phase_margin(data["frequency"], data[args.real], data[args.imag])
        worst = worst_margin({name: margin for name, (margin, _) in found.items()}) if args.worst_name else None
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, (margin, unity) in found.items():
        show(f"phase_margin_{name}_deg" if name else "phase_margin_deg", margin)
        show(f"gbw_{name}_hz" if name else "gbw_hz", unity)
    if worst is not None:
        show(args.worst_name, worst[1])
    return 0


if __name__ == "__main__":
    sys.exit(main())
