# ----------------------------------------------------------------------------
# test_model_fit.py  model parameters from known block responses
# ----------------------------------------------------------------------------

import re
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from measure import model_fit
from measure.margin import phase_margin
from measure.table import MeasureError

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import model_bench  # noqa: E402

BASE = dict(ron=1.3e5, cbus=65e-15, vos=0.3e-3, i1b=0.77e-6, vlin=0.064, g1=0.14e-6, c1=0.1e-12,
            tm=44e-9, cc=6.5e-12, rz=6.4e3, i7=8.1e-6, v1q=0.28, vt6=0.043, isink=2e-3, g2=8.9e-6,
            vdd=1.2, vref=0.4, riso=1.5e3, k=0.9, xdz=0.2, i1lim=2.7e-6, m2=7.3, imob_lim=14e-6,
            tau_rise=20e-9, tau_fall=10e-9, standing=1e-4, knee=0.01, tau_sense=0.4e-6)


# ============================================================================
# Closed loop, isolation resistor and switch
# ============================================================================

def test_dc_gain_and_offset():
    vin = np.linspace(0.3, 0.5, 41)
    gain, offset = 1500.0, 0.4e-3
    vout = gain / (1 + gain) * (vin + offset)
    found_gain, found_offset = model_fit.dc_gain(vin, vout, 0.4)
    assert found_gain == pytest.approx(gain, rel=1e-3)
    assert found_offset == pytest.approx(offset, rel=1e-3)


def test_dc_gain_with_negative_offset():
    vin = np.linspace(0.3, 0.5, 41)
    _, offset = model_fit.dc_gain(vin, 0.999 * (vin - 1e-3), 0.4)
    assert offset == pytest.approx(-1e-3, rel=1e-3)


def test_dc_gain_rejects_a_gain_above_one_and_a_garbled_sweep():
    vin = np.linspace(0.3, 0.5, 41)
    with pytest.raises(MeasureError):
        model_fit.dc_gain(vin, 1.01 * vin, 0.4)
    with pytest.raises(MeasureError):
        model_fit.dc_gain(vin[::-1], vin[::-1], 0.4)


def test_isolation_resistance():
    source = np.linspace(0.1, 0.5, 9)
    vpad = source * 1e6 / (1e6 + 1500.0)
    assert model_fit.isolation_resistance(source, vpad) == pytest.approx(1500.0, rel=1e-6)


def test_isolation_resistance_rejects_swapped_nodes():
    source = np.linspace(0.1, 0.5, 9)
    vpad = source * 1e6 / (1e6 + 1500.0)
    with pytest.raises(MeasureError):
        model_fit.isolation_resistance(vpad, source)


def test_switch_resistance():
    vin = np.linspace(0.0, 0.8, 17)
    resistance = 1e5 + 1e5 * vin
    assert model_fit.switch_resistance(vin, resistance, 0.4) == pytest.approx(1.4e5)
    with pytest.raises(MeasureError):
        model_fit.switch_resistance(vin, resistance, 0.9)


# ============================================================================
# First stage and the output share
# ============================================================================

def test_drive_current_at_full_difference():
    # x = 1, share 1 - xdz = 0.8, drive i1b / (1 - 0.5 * 0.8) = i1b / 0.6
    drive = model_fit.drive_current(np.array([10.0]), 1e-6, 0.05, 0.5, 0.2, 10e-6)
    assert drive[0] == pytest.approx(1e-6 / 0.6)
    capped = model_fit.drive_current(np.array([10.0]), 1e-6, 0.05, 0.5, 0.2, 1.2e-6)
    assert capped[0] == pytest.approx(1.2e-6)


def test_stage_current_is_odd():
    vd = np.array([-0.2, 0.2])
    current = model_fit.stage_current(vd, 1e-6, 0.05, 0.5, 0.2, 10e-6)
    assert current[0] == pytest.approx(-current[1])
    assert current[1] > 0


def test_first_stage_recovers_its_parameters():
    vd = np.linspace(-0.3, 0.3, 241)
    truth = dict(k=0.8, xdz=0.15, i1lim=2.0e-6, m2=6.0, imob_lim=6e-6)
    i1b, vlin = 0.8e-6, 0.06
    stage1 = -model_fit.stage_current(vd, i1b, vlin, truth["k"], truth["xdz"], truth["i1lim"])
    stage2 = 1e-6 + model_fit.share_current(vd, i1b, vlin, *truth.values())
    fitted = model_fit.first_stage(vd, stage1, stage2, i1b, vlin)
    for name, value in truth.items():
        assert fitted[name] == pytest.approx(value, rel=0.02), name
    assert fitted["fit_rms"] < 1e-3


def test_first_stage_without_boost_fails():
    vd = np.linspace(-0.3, 0.3, 241)
    stage1 = -0.8e-6 * np.tanh(vd / 0.06)
    stage2 = 1e-6 + 1e-7 * np.maximum(vd, 0)
    with pytest.raises(MeasureError):
        model_fit.first_stage(vd, stage1, stage2, 0.8e-6, 0.06)


def test_first_stage_needs_a_wide_sweep():
    vd = np.linspace(-0.05, 0.05, 41)
    with pytest.raises(MeasureError):
        model_fit.first_stage(vd, -vd * 1e-5, 1e-6 + 0 * vd, 0.8e-6, 0.06)


def test_rest_current_from_the_compensation_ramp():
    time = np.arange(0, 2e-6, 1e-9)
    cc, current = 6e-12, 0.8e-6
    vout = 0.1 + 0.05e6 * np.maximum(time - 1e-6, 0)
    v1 = vout + 0.3 - current / cc * np.maximum(time - 1e-6, 0)
    assert model_fit.rest_current(time, 0 * time, vout, v1, cc, 0.0, 1e-6) == pytest.approx(current, rel=1e-3)


def test_slope_at_zero():
    vd = np.linspace(-0.02, 0.02, 41)
    assert model_fit.slope_at_zero(vd, -12e-6 * vd) == pytest.approx(12e-6)
    with pytest.raises(MeasureError):
        model_fit.slope_at_zero(vd, 12e-6 * vd)


# ============================================================================
# Second stage and passives
# ============================================================================

def test_driver_recovers_the_exponential():
    i7, v1q, vt6, isink = 8e-6, 0.28, 0.045, 300e-6
    v1 = np.linspace(0.0, 1.2, 1201)
    sink = i7 * np.exp((v1 - v1q) / vt6)
    sink = sink * isink / (sink + isink)
    found = model_fit.driver(v1, i7 - sink)
    # out1 = 0 still sinks i7 exp(-v1q/vt6), which the fit takes as no current
    assert found[0] == pytest.approx(i7, rel=5e-3)
    assert found[1] == pytest.approx(v1q + vt6 * np.log(1 + i7 / isink), abs=1e-3)
    assert found[2] == pytest.approx(vt6, rel=0.05)
    assert found[3] == pytest.approx(isink, rel=0.01)


def test_driver_that_never_sinks_fails():
    v1 = np.linspace(0.0, 1.2, 121)
    with pytest.raises(MeasureError):
        model_fit.driver(v1, 8e-6 - 1e-6 * v1)


def test_output_conductance():
    vout = np.linspace(0.35, 0.45, 11)
    assert model_fit.output_conductance(vout, 1e-6 - 9e-6 * (vout - 0.4)) == pytest.approx(9e-6)
    with pytest.raises(MeasureError):
        model_fit.output_conductance(vout, 9e-6 * vout)


def test_passives_of_a_known_network():
    frequency = np.logspace(2, 8, 241)
    s = 2j * np.pi * frequency
    cc, c1, rz, g1 = 6.5e-12, 0.1e-12, 6.4e3, 0.15e-6
    branch = s * cc / (1 + s * cc * rz)
    y1 = -(g1 + s * c1 + branch)
    yo = branch + 2e-6
    found = model_fit.passives(frequency, y1.real, y1.imag, yo.real, yo.imag)
    assert found[0] == pytest.approx(cc, rel=1e-3)
    assert found[1] == pytest.approx(c1, rel=0.02)
    assert found[2] == pytest.approx(rz, rel=0.02)
    assert found[3] == pytest.approx(g1, rel=1e-3)


def test_passives_rejects_a_sweep_that_misses_the_band():
    frequency = np.logspace(5, 8, 61)
    y = np.ones(61)
    with pytest.raises(MeasureError):
        model_fit.passives(frequency, -y, -y, y, y)


# ============================================================================
# Small-signal loop
# ============================================================================

def test_loop_gain_at_dc():
    p = dict(BASE)
    gm1 = p["i1b"] / p["vlin"]
    gm6 = p["i7"] / p["vt6"] * (p["isink"] / (p["i7"] + p["isink"])) ** 2
    expected = gm1 / p["g1"] * gm6 / (p["g2"] + 1 / (p["riso"] + model_fit.RPAD))
    assert model_fit.loop_gain(p, 20e-12, [1e-3])[0].real == pytest.approx(expected, rel=1e-3)


def test_mirror_delay_costs_phase():
    frequency = np.logspace(0, 9, 721)
    fast = model_fit.loop_gain(dict(BASE, tm=0.0), 20e-12, frequency)
    slow = model_fit.loop_gain(dict(BASE, tm=100e-9), 20e-12, frequency)
    margin_fast, unity = phase_margin(frequency, fast.real, fast.imag)
    margin_slow, _ = phase_margin(frequency, slow.real, slow.imag)
    # one pole at 1/(2 pi tm) takes atan(fu tm 2 pi) from the margin
    assert margin_fast - margin_slow == pytest.approx(np.degrees(np.arctan(2 * np.pi * unity * 100e-9)), abs=1.0)


def test_fit_loop_recovers_gm1_and_the_mirror_delay():
    frequency = np.logspace(0, 9, 721)
    truth = dict(BASE, vlin=0.07, tm=60e-9)
    loop = model_fit.loop_gain(truth, 20e-12, frequency)
    margin, unity = phase_margin(frequency, loop.real, loop.imag)
    start = dict(BASE, vlin=0.05, tm=0.0)
    fitted, found_margin, found_unity = model_fit.fit_loop(start, 20e-12, unity, margin, phase_margin)
    assert fitted["vlin"] == pytest.approx(0.07, rel=0.02)
    assert fitted["tm"] == pytest.approx(60e-9, rel=0.05)
    assert found_margin == pytest.approx(margin, abs=0.1)


def test_second_pole_of_the_miller_stage():
    # with rz = 0 and a small c1 the pole sits near gm6 cc / (c1 cc + c1 cl + cc cl)
    p = dict(BASE, rz=0.0, riso=1.0)
    gm6 = p["i7"] / p["vt6"] * (p["isink"] / (p["i7"] + p["isink"])) ** 2
    cl = 20e-12
    expected = gm6 * p["cc"] / (p["c1"] * p["cc"] + p["c1"] * cl + p["cc"] * cl) / (2 * np.pi)
    assert model_fit.second_pole(p, cl) == pytest.approx(expected, rel=0.1)


# ============================================================================
# Boost onset and release
# ============================================================================

LINES = dict(tau_rise=40e-9, tau_fall=20e-9, standing=model_fit.STANDING, knee=0.05, tau_sense=0.3e-6)


def test_line_level_inverts_the_line_current():
    for current in (1e-9, 0.05e-6, 3e-6):
        level = model_fit.line_level(current, 0.1e-6)
        assert model_fit.line_current(level, 0.1e-6) == pytest.approx(current, rel=1e-9)


def test_line_current_is_exponential_below_the_knee_and_square_law_above():
    spec = 0.1e-6
    low = model_fit.line_current(np.array([-14.0, -13.0]), spec)
    assert low[1] / low[0] == pytest.approx(np.e, rel=1e-3)
    high = model_fit.line_current(np.array([40.0, 80.0]), spec)
    assert high[1] / high[0] == pytest.approx(4.0, rel=0.01)


def test_line_heads_for_a_positive_target():
    spec, charge = 0.1e-6, 20e-9 * 0.77e-6
    idle = model_fit.line_level(1e-9, spec)
    level = idle
    for _ in range(20000):
        level = model_fit._line_step(level, 1e-6, 1e-9, charge, spec, idle)
    assert model_fit.line_current(level, spec) == pytest.approx(1e-6, rel=1e-3)


def test_line_released_at_the_rate_of_the_pull():
    # far below the knee, d ln L / dt = -(pull + L) / charge, whose solution
    # is L(t) = pull L0 e^(-a) / (pull + L0 (1 - e^(-a))) with a = pull t / charge
    spec, charge, pull, start = 1.0, 0.2e-6 * 1e-6, 0.3e-6, 1e-6
    idle = model_fit.line_level(1e-15, spec)
    level = model_fit.line_level(start, spec)
    for _ in range(500):
        level = model_fit._line_step(level, -pull, 1e-9, charge, spec, idle)
    decay = np.exp(-pull * 500e-9 / charge)
    expected = pull * start * decay / (pull + start * (1 - decay))
    assert model_fit.line_current(level, spec) == pytest.approx(expected, rel=0.01)


def test_line_idles_under_a_pull():
    spec, charge = 0.05e-6, 20e-9 * 0.77e-6
    idle = model_fit.line_level(1e-9, spec)
    level = model_fit.line_level(1e-6, spec)
    for _ in range(40000):
        level = model_fit._line_step(level, -0.2e-6, 1e-9, charge, spec, idle)
    assert model_fit.line_current(level, spec) == pytest.approx(1e-9, rel=0.02)


def test_boost_lines_without_boost_keep_the_rest_current():
    time = np.arange(0, 1e-6, 1e-9)
    drive, rise = model_fit.boost_lines(time, 0.3 + 0 * time, dict(BASE, k=0.0), *LINES.values())
    assert np.allclose(drive, BASE["i1b"])
    assert np.allclose(rise, 0.0, atol=1e-10)


def onset(tau_sense):
    """Time at which a step of the input difference has raised the drive by
    half its final boost."""
    time = np.arange(0, 6e-6, 5e-9)
    vd = np.where(time >= 0.5e-6, 0.3, 0.0)
    drive, _ = model_fit.boost_lines(time, vd, BASE, *dict(LINES, tau_sense=tau_sense).values())
    return time[np.nonzero(drive - BASE["i1b"] > 0.5 * (drive[-1] - BASE["i1b"]))[0][0]]


def test_sense_lag_delays_the_onset():
    assert onset(1e-6) > onset(0.1e-6) + 0.3e-6
    assert onset(0.1e-6) < onset(1e-6)


def test_boost_on_the_rising_side_only():
    time = np.arange(0, 4e-6, 5e-9)
    for sign in (1, -1):
        drive, rise = model_fit.boost_lines(time, sign * 0.3 + 0 * time, BASE, *LINES.values())
        assert drive[-1] > 2 * BASE["i1b"]
        assert (rise[-1] > 0.5e-6) == (sign > 0)


def synthetic_step(p, lines):
    """A trace whose first-stage current and output share are the model's own,
    for a rising edge at 1 us and a falling one at 6 us, each settled long
    before the next."""
    time = np.arange(0, 11e-6, 5e-9)
    vd = np.where(time < 1e-6, 0.0, np.where(time < 6e-6, 0.3 * np.exp(-(time - 1e-6) / 0.5e-6),
                                             -0.3 * np.exp(-(time - 6e-6) / 0.5e-6)))
    drive, rise = model_fit.boost_lines(time, vd + p["vos"], p, *lines.values())
    current = drive * np.tanh((vd + p["vos"]) / p["vlin"])
    share = np.minimum(p["m2"] * rise, p["imob_lim"])
    vout = 0.1 + 0.01 * time / 1e-6
    charge = np.concatenate([[0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time))])
    v1 = vout + 0.3 - charge / p["cc"]
    return time, vout + vd, vout, v1, share


WINDOWS = [(0.9e-6, 1.0e-6, 5e-6), (5.9e-6, 6.0e-6, 10e-6)]


def test_fit_lags_recovers_onset_and_release():
    p = dict(BASE, c1=0.0)
    trace = synthetic_step(p, LINES)
    fitted, rms = model_fit.fit_lags(trace, WINDOWS, p)
    assert rms < 1e-3
    assert set(fitted) == set(model_fit.LAG_NAMES)
    for name in model_fit.LAG_NAMES:
        assert fitted[name] == pytest.approx(LINES[name], rel=0.05), name


def test_fit_lags_tells_a_slow_sense_lag_from_a_fast_one():
    p = dict(BASE, c1=0.0)
    slow, _ = model_fit.fit_lags(synthetic_step(p, dict(LINES, tau_sense=0.6e-6)), WINDOWS, p)
    fast, _ = model_fit.fit_lags(synthetic_step(p, dict(LINES, tau_sense=0.15e-6)), WINDOWS, p)
    assert slow["tau_sense"] > 2 * fast["tau_sense"]


def test_fit_lags_rejects_a_window_outside_the_run():
    p = dict(BASE, c1=0.0)
    trace = synthetic_step(p, LINES)
    with pytest.raises(MeasureError):
        model_fit.fit_lags(trace, [(9e-6, 9.1e-6, 12e-6)], p)


def test_fit_lags_needs_an_output_share():
    p = dict(BASE, c1=0.0)
    time, vin, vout, v1, share = synthetic_step(p, LINES)
    with pytest.raises(MeasureError):
        model_fit.fit_lags((time, vin, vout, v1, 0 * share), WINDOWS, p)


def test_share_of_line_reads_the_sweep():
    vd = np.linspace(-0.3, 0.3, 301)
    rise = np.where(vd > 0, 1.15 - 2.0 * vd, 1.15)
    stage2 = 1e-6 + np.where(vd > 0, 40e-6 * vd, 0.0)
    # 0.95 V sits at vd = 0.1 V, 4 uA above the rest
    found = model_fit.share_of_line(vd, rise, stage2, np.array([1.2, 1.15, 0.95, 0.75]))
    assert found == pytest.approx([0.0, 0.0, 4e-6, 8e-6], abs=1e-9)


def test_share_of_line_needs_a_falling_line():
    vd = np.linspace(-0.3, 0.3, 301)
    stage2 = 1e-6 + np.where(vd > 0, 40e-6 * vd, 0.0)
    with pytest.raises(MeasureError):
        model_fit.share_of_line(vd, np.where(vd > 0, 1.15 + 2.0 * vd, 1.15), stage2, np.array([1.0]))
    with pytest.raises(MeasureError):
        model_fit.share_of_line(vd, 1.15 + 0 * vd, stage2, np.array([1.0]))


# ============================================================================
# Bench helpers
# ============================================================================

def test_agreement_in_both_orders():
    assert model_bench.agreement(4.4e-6, 4.0e-6) == pytest.approx(10.0)
    assert model_bench.agreement(3.6e-6, 4.0e-6) == pytest.approx(10.0)
    assert model_bench.agreement(8e-6, 4e-6) == pytest.approx(100.0)
    with pytest.raises(model_bench.BenchError):
        model_bench.agreement(0.0, 4e-6)


def test_step_of_both_decks_starts_where_the_bench_measures():
    root = Path(__file__).resolve().parents[1]
    for deck in (root / "benches" / "settle.sp", model_bench.DECKS / "model_step.sp"):
        edge = re.search(r"pwl\(0 0\.1 (\S+)u 0\.1", deck.read_text())
        assert edge, deck
        assert float(edge.group(1)) * 1e-6 == pytest.approx(model_bench.STEP_START)


def test_printed_reads_the_last_value():
    assert model_bench.printed("cin = 1e-12\ncin = 2e-12\n", "cin") == 2e-12
    with pytest.raises(model_bench.BenchError):
        model_bench.printed("cin = nan-ish\n", "cin")
    with pytest.raises(model_bench.BenchError):
        model_bench.printed("other = 1\n", "cin")


CASES = Path(__file__).resolve().parent / "cases" / "model"


def test_loop_margin_of_a_two_pole_loop():
    # T = 1000 / ((1 + j f / 100 Hz) (1 + j f / 200 kHz))
    unity = brentq(lambda f: 1000 / np.hypot(1, f / 100) / np.hypot(1, f / 200e3) - 1, 1e3, 1e6)
    margin = 180 - np.degrees(np.arctan(unity / 100) + np.arctan(unity / 200e3))
    found_margin, found_unity = model_bench.loop_margin(CASES / "model_loop.txt")
    assert found_margin == pytest.approx(margin, abs=0.5)
    assert found_unity == pytest.approx(unity, rel=0.02)


@pytest.mark.parametrize("name", ["model_loop_garbled.txt", "absent.txt"])
def test_loop_margin_of_a_bad_table_fails(name):
    with pytest.raises(MeasureError):
        model_bench.loop_margin(CASES / name)


def test_bench_without_its_environment_fails(monkeypatch, tmp_path):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main([]) == 1
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "absent"))
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "netlist.spice")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert model_bench.main([]) == 1


def test_fill_needs_every_field():
    assert model_bench.fill(".param level=@level@", {"level": 0.4}) == ".param level=0.4"
    with pytest.raises(model_bench.BenchError):
        model_bench.fill(".param cload=@cload@", {"level": 0.4})


def test_settle_deck_inlines_the_tap_of_each_count():
    four = model_bench.inlined(model_bench.TAPS[4]["benches"] / "settle.sp")
    eight = model_bench.inlined(model_bench.TAPS[8]["benches"] / "settle.sp")
    assert re.search(r"(?m)^xdut .* lyntap$", four) and re.search(r"(?m)^\.subckt lyntap in0 ", four)
    assert re.search(r"(?m)^xdut .* lyntap8$", eight) and re.search(r"(?m)^\.subckt lyntap8 in0 ", eight)
    assert "vsrc7" in eight and "vsrc7" not in four
    assert ".include" not in four + eight


def test_inlined_refuses_a_missing_include(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* deck\n.include nothere.inc\n.end\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.inlined(deck)
