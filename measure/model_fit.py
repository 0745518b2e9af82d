# ----------------------------------------------------------------------------
# model_fit.py  model parameters from the buffer's block runs
# ----------------------------------------------------------------------------

import numpy as np
from scipy.linalg import eig
from scipy.optimize import least_squares

from measure.table import MeasureError

RPAD = 1e6


def _rising(x, name):
    x = np.asarray(x, float)
    if len(x) < 3 or np.any(np.diff(x) <= 0):
        raise MeasureError(f"{name} must rise through at least three points")
    return x


def _window(x, centre, half, name):
    inside = np.abs(x - centre) <= half + 1e-12
    if inside.sum() < 3:
        raise MeasureError(f"{name}: fewer than three points within {half:g} of {centre:g}")
    return inside


# ============================================================================
# Closed loop, isolation resistor and switch
# ============================================================================

def dc_gain(vin, vout, level, half=0.05):
    """(open-loop gain, input offset) from the closed-loop transfer near level.

    The unity-gain buffer gives out = s (in + vos) with s = A/(1 + A).
    """
    vin = _rising(vin, "input sweep")
    vout = np.asarray(vout, float)
    inside = _window(vin, level, half, "closed-loop sweep")
    slope, intercept = np.polyfit(vin[inside], vout[inside], 1)
    if not 0 < slope < 1:
        raise MeasureError(f"closed-loop slope {slope:.6f} is not between 0 and 1")
    gain = slope / (1 - slope)
    offset = (slope * level + intercept) / slope - level
    return gain, offset


def isolation_resistance(vout, vpad, rpad=RPAD):
    """Series resistance from out to the pad, from the pad resistor's current."""
    current = np.asarray(vpad, float) / rpad
    drop = np.asarray(vout, float) - np.asarray(vpad, float)
    if np.ptp(current) <= 0:
        raise MeasureError("the pad current does not change over the sweep")
    resistance = np.polyfit(current, drop, 1)[0]
    if resistance <= 0:
        raise MeasureError(f"isolation resistance {resistance:g} is not positive")
    return resistance


def switch_resistance(vin, resistance, level):
    """On-resistance of the closed channel at level."""
    vin = _rising(vin, "switch sweep")
    if not vin[0] <= level <= vin[-1]:
        raise MeasureError(f"level {level:g} V lies outside the switch sweep")
    return float(np.interp(level, vin, np.abs(resistance)))


# ============================================================================
# First stage and the output stage's share of the boost
# ============================================================================
# The equilibrium of the boost lines: each line carries k times the drive
# times the side's share beyond the dead zone, and the drive is the rest
# current plus both lines, capped by the limiter.

def drive_current(vd, i1b, vlin, k, xdz, i1lim):
    share = np.maximum(np.abs(np.tanh(np.asarray(vd, float) / vlin)) - xdz, 0.0)
    return np.minimum(i1b / (1.0 - k * share), i1lim)


def stage_current(vd, i1b, vlin, k, xdz, i1lim):
    """First-stage output current at rest of the boost lines."""
    return drive_current(vd, i1b, vlin, k, xdz, i1lim) * np.tanh(np.asarray(vd, float) / vlin)


def share_current(vd, i1b, vlin, k, xdz, i1lim, m2, imob_lim):
    """Extra pull-up current of the output stage at rest of the rise line."""
    x = np.tanh(np.asarray(vd, float) / vlin)
    rise = k * drive_current(vd, i1b, vlin, k, xdz, i1lim) * np.maximum(x - xdz, 0.0)
    return np.minimum(m2 * rise, imob_lim)


STATIC = ("k", "xdz", "i1lim", "m2", "imob_lim")


def rest_current(time, vin, vout, v1, cc, c1, edge, settle=0.1e-6, span=0.3e-6):
    """First-stage output current in the span after a large step, before the
    boost lines have built up: the current that charges the compensation."""
    time = _rising(time, "time")
    grid = np.arange(edge + settle, edge + settle + span, 5e-9)
    if grid[-1] > time[-1]:
        raise MeasureError("the step run ends before the rest span")
    vout_g, v1_g = (np.interp(grid, time, np.asarray(v, float)) for v in (vout, v1))
    current = np.abs(cc * np.gradient(v1_g - vout_g, grid) + c1 * np.gradient(v1_g, grid))
    if np.median(current) <= 0:
        raise MeasureError("no first-stage current after the step")
    return float(np.median(current))


def slope_at_zero(vd, stage1, half=0.006):
    vd = _rising(vd, "difference sweep")
    near = _window(vd, 0.0, half, "difference sweep")
    gm1 = -np.polyfit(vd[near], np.asarray(stage1, float)[near], 1)[0]
    if gm1 <= 0:
        raise MeasureError("the first stage does not follow the input difference")
    return float(gm1)


def first_stage(vd, stage1, stage2, i1b, vlin):
    """Fit the boost and the output share to the forced-node sweep, with the
    rest current and the input scale given.

    stage1 is the current that the first stage pushes into out1 (negative
    for a positive input difference), stage2 the current that the second
    stage pushes into out with out1 held.
    """
    vd = _rising(vd, "difference sweep")
    if vd[0] > -0.1 or vd[-1] < 0.1:
        raise MeasureError("the difference sweep must reach at least 0.1 V either way")
    current = -np.asarray(stage1, float)
    output = np.asarray(stage2, float)
    extra = output - float(np.median(output[vd <= 0]))
    top = float(np.max(np.abs(current)))
    mob = float(np.max(extra))
    if top <= i1b:
        raise MeasureError("the first stage never exceeds its rest current: no boost")
    if mob <= 0:
        raise MeasureError("the output share never rises")

    start = [0.75, 0.1, top, 3.0, mob]
    lower = [0.0, 0.0, top / 2.0, 0.0, mob / 4.0]
    upper = [0.99, 0.6, top * 2.0, 100.0, mob * 2.0]

    def residual(p):
        first = (stage_current(vd, i1b, vlin, *p[:3]) - current) / top
        second = (share_current(vd, i1b, vlin, *p) - np.where(vd > 0, extra, 0.0)) / mob
        return np.concatenate([first, second])

    result = least_squares(residual, start, bounds=(lower, upper), x_scale="jac", max_nfev=5000)
    if not result.success:
        raise MeasureError(f"first-stage fit failed: {result.message}")
    fitted = dict(zip(STATIC, (float(value) for value in result.x)))
    fitted["fit_rms"] = float(np.sqrt(np.mean(result.fun ** 2)))
    return fitted


# ============================================================================
# Second stage
# ============================================================================

def driver(v1, stage2):
    """(i7, v1q, vt6, isink) from the out1 sweep with out held.

    The pull-up sources i7 whatever out1 is; the driver sinks nothing at
    out1 = 0 and i7 exactly at v1q.
    """
    v1 = _rising(v1, "out1 sweep")
    output = np.asarray(stage2, float)
    if v1[0] > 1e-9:
        raise MeasureError("the out1 sweep must start at 0 V")
    i7 = float(output[0])
    if i7 <= 0:
        raise MeasureError(f"pull-up current {i7:g} A is not positive")
    sink = i7 - output
    above = np.nonzero(sink >= i7)[0]
    if not len(above) or above[0] == 0:
        raise MeasureError("the driver never sinks the pull-up current")
    upper = above[0]
    lower = upper - 1
    v1q = float(v1[lower] + (v1[upper] - v1[lower]) * (i7 - sink[lower]) / (sink[upper] - sink[lower]))
    near = _window(v1, v1q, 0.005, "out1 sweep")
    gm6 = np.polyfit(v1[near], sink[near], 1)[0]
    isink = float(sink[-1])
    if gm6 <= 0 or isink <= i7:
        raise MeasureError("the driver does not sink more as out1 rises")
    # inverse of driver_gm: gm6 = (i7 / vt6) (isink / (i7 + isink))^2
    vt6 = float(i7 / gm6 * (isink / (i7 + isink)) ** 2)
    return i7, v1q, vt6, isink


def output_conductance(vout, stage2):
    vout = _rising(vout, "out sweep")
    conductance = -np.polyfit(vout, np.asarray(stage2, float), 1)[0]
    if conductance < 0:
        raise MeasureError(f"output conductance {conductance:g} S is negative")
    return float(conductance)


def passives(frequency, y1_re, y1_im, yo_re, yo_im, low=1e4, high=1e6):
    """(cc, c1, rz, g1) from the admittances seen from out1 with out held.

    y1 is the current into out1's source per volt, yo that into out's.
    """
    frequency = _rising(frequency, "frequency")
    for edge in (low, high):
        if not frequency[0] <= edge <= frequency[-1]:
            raise MeasureError(f"{edge:g} Hz lies outside the sweep")

    def at(values, f):
        return float(np.interp(np.log10(f), np.log10(frequency), np.asarray(values, float)))

    omega = 2 * np.pi * low
    cc = at(yo_im, low) / omega
    c1 = -at(y1_im, low) / omega - cc
    if cc <= 0:
        raise MeasureError(f"compensation capacitance {cc:g} F is not positive")
    if c1 < -0.05 * cc:
        raise MeasureError(f"out1 capacitance {c1:g} F is negative")
    branch = complex(at(yo_re, high) - float(yo_re[0]), at(yo_im, high))
    rz = (1 / branch).real
    g1 = -float(y1_re[0])
    if g1 <= 0:
        raise MeasureError(f"first-stage output conductance {g1:g} S is not positive")
    return cc, max(c1, 0.0), max(rz, 0.0), g1


# ============================================================================
# Small-signal loop of the model
# ============================================================================

def driver_gm(p):
    """gm6 of the model's saturating driver at its rest point v1q."""
    return p["i7"] / p["vt6"] * (p["isink"] / (p["i7"] + p["isink"])) ** 2


def zero_conductance(p):
    """Conductance of the zero resistor in series with C_c; 1 kS (1 mOhm)
    stands in for a resistor fitted at zero, a plain wire."""
    return 1 / p["rz"] if p["rz"] > 0 else 1e3


def loop_gain(p, cload, frequency):
    """Complex loop gain of the model's small-signal circuit, broken at inn."""
    gm1 = p["i1b"] / p["vlin"]
    gm6 = driver_gm(p)
    zero = zero_conductance(p)
    gains = []
    for f in np.asarray(frequency, float):
        s = 2j * np.pi * f
        ycc = s * p["cc"]
        # nodes: out1, comp, out, pad
        y = np.array([
            [p["g1"] + s * p["c1"] + ycc, -ycc, 0, 0],
            [-ycc, ycc + zero, -zero, 0],
            [gm6, -zero, zero + p["g2"] + 1 / p["riso"], -1 / p["riso"]],
            [0, 0, -1 / p["riso"], 1 / p["riso"] + 1 / RPAD + s * cload],
        ], dtype=complex)
        # a test volt on inn is -1 V of input difference, which pushes gm1 into out1
        rhs = np.array([gm1 / (1 + s * p["tm"]), 0, 0, 0], dtype=complex)
        nodes = np.linalg.solve(y, rhs)
        gains.append(-nodes[2])
    return np.array(gains)


def second_pole(p, cload):
    """Frequency of the model's non-dominant pole, in Hz."""
    gm6 = driver_gm(p)
    zero = zero_conductance(p)
    g = np.array([
        [p["g1"], 0, 0, 0],
        [0, zero, -zero, 0],
        [gm6, -zero, zero + p["g2"] + 1 / p["riso"], -1 / p["riso"]],
        [0, 0, -1 / p["riso"], 1 / p["riso"] + 1 / RPAD],
    ])
    c = np.array([
        [p["c1"] + p["cc"], -p["cc"], 0, 0],
        [-p["cc"], p["cc"], 0, 0],
        [0, 0, 0, 0],
        [0, 0, 0, cload],
    ])
    # poles: det(G + s C) = 0, from the generalised eigenvalues of (G, -C)
    values = eig(g, -c, right=False)
    poles = np.sort(np.abs(values[np.isfinite(values)]))
    if len(poles) < 2:
        raise MeasureError("the model has fewer than two poles")
    return float(poles[1] / (2 * np.pi))


def fit_loop(p, cload, unity, margin, phase_margin):
    """Set gm1 (through vlin) and the mirror's delay tm so that the model's
    unity-gain frequency and phase margin equal the transistors'."""
    frequency = np.logspace(0, 9, 361)

    def figures(q):
        loop = loop_gain(q, cload, frequency)
        return phase_margin(frequency, loop.real, loop.imag)

    def residual(x):
        q = dict(p, vlin=p["i1b"] / np.exp(x[0]), tm=x[1] * 1e-9)
        pm, fu = figures(q)
        return [np.log(fu / unity), (pm - margin) / 10.0]

    gm1 = p["i1b"] / p["vlin"]
    result = least_squares(residual, [np.log(gm1), 10.0],
                           bounds=([np.log(gm1 / 4), 0.0], [np.log(gm1 * 4), 1000.0]))
    q = dict(p, vlin=p["i1b"] / np.exp(result.x[0]), tm=result.x[1] * 1e-9)
    pm, fu = figures(q)
    return q, pm, fu


# ============================================================================
# Boost onset and release
# ============================================================================
# A gate line holds the overdrive v of its diode in units of n U_T. Its
# current is knee i1b ln^2(1 + e^(v/2)), exponential below the knee and
# square-law above it, and tau i1b is its charge per n U_T. The rectifiers
# see the side difference behind the sense mirrors' lag tau_sense. Beyond
# the dead zone that difference pushes the line, and inside it the PMOS
# source's excess pulls the line back until it idles at standing times i1b.

def line_current(v, spec):
    return spec * np.logaddexp(0.0, 0.5 * np.asarray(v, float)) ** 2


def line_level(current, spec):
    """Overdrive at which the line carries current."""
    return 2.0 * np.log(np.expm1(np.sqrt(current / spec)))


def _line_step(v, target, step, charge, spec, idle_level):
    """One step of a gate line with the target frozen: an exponential-Euler
    half step gives the rates at the midpoint, which then carry the whole
    step."""
    push = max(target, 0.0)
    pull = max(-target, 0.0)

    def rates(level):
        soft = np.logaddexp(0.0, 0.5 * level)
        back = np.exp(min(idle_level - level, 50.0))
        force = push - pull * (1.0 - back) - spec * soft ** 2
        stiffness = spec * soft / (1.0 + np.exp(-0.5 * level)) + pull * back
        return force, stiffness

    force, stiffness = rates(v)
    middle = v + force / stiffness * -np.expm1(-0.5 * stiffness * step / charge)
    force, stiffness = rates(middle)
    return v + force / stiffness * -np.expm1(-stiffness * step / charge)


def boost_lines(time, vd, p, tau_rise, tau_fall, standing, knee, tau_sense):
    """(drive current of the model's first stage, boost of its rise line),
    stepped along vd(t) from rest."""
    x = np.tanh(np.asarray(vd, float) / p["vlin"])
    sensed = np.empty(len(x))
    sensed[0] = x[0]
    for n in range(1, len(x)):
        decay = np.exp(-(time[n] - time[n - 1]) / tau_sense)
        sensed[n] = x[n - 1] + (sensed[n - 1] - x[n - 1]) * decay
    x = sensed
    idle = standing * p["i1b"]
    spec = knee * p["i1b"]
    idle_level = float(line_level(idle, spec))
    rise = fall = idle_level
    drive = np.empty(len(time))
    boost_rise = np.empty(len(time))
    for n in range(len(time)):
        boost_rise[n] = line_current(rise, spec) - idle
        total = min(p["i1b"] + boost_rise[n] + line_current(fall, spec) - idle, p["i1lim"])
        drive[n] = total
        if n + 1 == len(time):
            break
        step = time[n + 1] - time[n]
        rise = _line_step(rise, p["k"] * total * (x[n] - p["xdz"]), step, tau_rise * p["i1b"], spec, idle_level)
        fall = _line_step(fall, p["k"] * total * (-x[n] - p["xdz"]), step, tau_fall * p["i1b"], spec, idle_level)
    return drive, boost_rise


def share_of_line(vd, rise, stage2, level):
    """Output share of the pull-up at each rise-line voltage in level, read
    off the forced sweep (vd, rise, stage2) with out1 and out held."""
    vd = _rising(vd, "difference sweep")
    rise = np.asarray(rise, float)
    output = np.asarray(stage2, float)
    ahead = vd >= 0
    if ahead.sum() < 3 or np.any(np.diff(rise[ahead]) > 1e-4):
        raise MeasureError("the rise line does not fall as the input difference grows")
    if rise[ahead][0] - rise[ahead][-1] < 0.1:
        raise MeasureError("the rise line barely moves over the sweep")
    extra = output[ahead] - float(np.median(output[vd <= 0]))
    # np.interp wants the line voltage rising
    return np.interp(np.asarray(level, float), rise[ahead][::-1], np.maximum(extra, 0.0)[::-1])


def _step_cases(time, vin, vout, v1, share, p, windows):
    """Each window is (start, judged, end): the lines are stepped from start,
    at rest before the edge, and compared from judged on, after the edge's
    own spike through the compensation capacitor."""
    time = _rising(time, "time")
    cases = []
    for start, judged, end in windows:
        grid = np.arange(start, end, 5e-9)
        if len(grid) < 20 or grid[0] < time[0] or grid[-1] > time[-1] or not start <= judged < end:
            raise MeasureError(f"the window {start:g} to {end:g} s is too short or outside the run")
        vin_g, vout_g, v1_g, share_g = (np.interp(grid, time, np.asarray(v, float)) for v in (vin, vout, v1, share))
        measured = -(p["cc"] * np.gradient(v1_g - vout_g, grid) + p["c1"] * np.gradient(v1_g, grid))
        cases.append((grid, vin_g - vout_g + p["vos"], measured, share_g, grid >= judged))
    scale = max(float(np.max(np.abs(case[2][case[4]]))) for case in cases)
    share_scale = max(float(np.max(case[3][case[4]])) for case in cases)
    if scale <= 0:
        raise MeasureError("no first-stage current in the step windows")
    if share_scale <= 0:
        raise MeasureError("no output share in the step windows")
    return cases, scale, share_scale


# The fit drives the idle current to its lower bound at every corner, and
# slowly, so the idle is held at STANDING times i1b instead.
STANDING = 1e-5
LAG_NAMES = ("tau_rise", "tau_fall", "knee", "tau_sense")


def fit_lags(step, windows, p):
    """Line parameters (LAG_NAMES) and the rms residue that best match the
    first stage's current and the output share over the step windows, where
    out1 stays off the rails and the current flows through the compensation
    capacitor. step is (time, vin, vout, v1, share).

    The share is compared as its square root. The last millivolt of a step
    settles while the share dies away, and a plain difference would leave
    that tail almost unweighted.
    """
    cases, scale, share_scale = _step_cases(*step, p, windows)

    def residual(x):
        tau_rise, tau_fall, knee, tau_sense = np.exp(x)
        errors = []
        for grid, difference, measured, share, judged in cases:
            drive, boost_rise = boost_lines(grid, difference, p, tau_rise, tau_fall, STANDING, knee, tau_sense)
            modelled = np.minimum(p["m2"] * np.maximum(boost_rise, 0.0), p["imob_lim"])
            errors.append(((drive * np.tanh(difference / p["vlin"]) - measured) / scale)[judged])
            errors.append(((np.sqrt(modelled) - np.sqrt(np.maximum(share, 0.0))) / np.sqrt(share_scale))[judged])
        return np.concatenate(errors)

    start = np.log([20e-9, 10e-9, 0.01, 0.4e-6])
    lower = np.log([1e-9, 1e-9, 1e-4, 1e-9])
    upper = np.log([20e-6, 20e-6, 100.0, 2e-6])
    result = least_squares(residual, start, bounds=(lower, upper))
    if not result.success:
        raise MeasureError(f"lag fit failed: {result.message}")
    fitted = dict(zip(LAG_NAMES, (float(value) for value in np.exp(result.x))))
    return fitted, float(np.sqrt(np.mean(result.fun ** 2)))
