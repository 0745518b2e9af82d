# ----------------------------------------------------------------------------
# test_measure.py  settling, phase margin and DC error
# ----------------------------------------------------------------------------

import pathlib
import subprocess
import sys

import numpy as np
import pytest

from measure.dc_error import errors_at, worst
from measure.margin import phase_margin, worst_margin
from measure.departure import departure
from measure.settle import case_name, excursion, largest, overshoot, settling_time, slew_rate
from measure.table import MeasureError, read

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "measure"


def run(module, *args):
    return subprocess.run([sys.executable, "-m", f"measure.{module}", *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True)


# ============================================================================
# settling
# ============================================================================

def exponential(tau=1e-6, start=2e-6, stop=30e-6, step=0.3):
    time = np.linspace(0, stop, 30001)
    value = 0.1 + step * (1 - np.exp(-np.clip(time - start, 0, None) / tau))
    return time, value


def test_settling_of_an_exponential():
    time, value = exponential()
    # 0.3 V into a 1 mV band takes ln(300) time constants
    assert settling_time(time, value, 2e-6, band=1e-3) == pytest.approx(np.log(300) * 1e-6, rel=2e-3)


def test_settling_doubles_with_tau():
    fast = settling_time(*exponential(tau=1e-6), 2e-6, band=1e-3)
    slow = settling_time(*exponential(tau=2e-6, stop=60e-6), 2e-6, band=1e-3)
    assert slow / fast == pytest.approx(2, rel=1e-2)


def test_settling_falling_step_is_the_same():
    time, value = exponential()
    assert settling_time(time, 0.5 - value, 2e-6, band=1e-3) == pytest.approx(np.log(300) * 1e-6, rel=2e-3)


def test_settling_takes_the_last_exit():
    time, value = exponential()
    value = value.copy()
    value[(time > 15e-6) & (time < 15.5e-6)] += 5e-3
    assert settling_time(time, value, 2e-6, band=1e-3) == pytest.approx(13.5e-6, abs=2e-8)


def test_settling_by_share():
    time, value = exponential()
    # 1 % of the final 0.4 V is 4 mV: ln(0.3 / 4e-3) time constants
    assert settling_time(time, value, 2e-6, share=0.01) == pytest.approx(np.log(75) * 1e-6, rel=2e-3)


def test_unsettled_run_fails():
    time, value = exponential(tau=10e-6)
    with pytest.raises(MeasureError):
        settling_time(time, value, 2e-6, band=1e-3, settled_for=2e-6)


def test_start_outside_the_run_fails():
    time, value = exponential()
    with pytest.raises(MeasureError):
        settling_time(time, value, 40e-6, band=1e-3)


def ringing(zeta=0.3, start=2e-6, stop=40e-6, step=0.3, natural=2e6):
    """Step response of a second-order system, peak overshoot exp(-pi zeta / sqrt(1 - zeta^2))."""
    time = np.linspace(0, stop, 40001)
    t = np.clip(time - start, 0, None)
    damped = natural * np.sqrt(1 - zeta ** 2)
    response = 1 - np.exp(-zeta * natural * t) * (np.cos(damped * t) + zeta / np.sqrt(1 - zeta ** 2) * np.sin(damped * t))
    return time, 0.1 + step * response


def test_overshoot_of_a_second_order_step():
    time, value = ringing()
    expected = 0.3 * np.exp(-np.pi * 0.3 / np.sqrt(1 - 0.3 ** 2))
    assert overshoot(time, value, 2e-6) == pytest.approx(expected, rel=1e-3)


def test_overshoot_of_a_falling_step_has_the_same_size():
    time, value = ringing()
    assert overshoot(time, 0.5 - value, 2e-6) == pytest.approx(overshoot(time, value, 2e-6), rel=1e-9)


def test_overshoot_ignores_undershoot():
    time, value = exponential()
    assert overshoot(time, value, 2e-6) == 0
    # a dip below the start is no overshoot of a rising step
    value = value.copy()
    value[(time > 2e-6) & (time < 2.1e-6)] = 0.05
    assert overshoot(time, value, 2e-6) == 0


def test_overshoot_of_a_flat_trace_fails():
    time = np.linspace(0, 1e-5, 101)
    with pytest.raises(MeasureError):
        overshoot(time, np.full_like(time, 0.2), 1e-6)


def test_slew_rate_of_a_ramp():
    time = np.linspace(0, 10e-6, 10001)
    value = 0.1 + 0.3 * np.clip((time - 2e-6) / 1e-6, 0, 1)
    assert slew_rate(time, value, 1e-6) == pytest.approx(0.3e6, rel=1e-3)
    assert slew_rate(time, 0.5 - value, 1e-6) == pytest.approx(-0.3e6, rel=1e-3)


def test_case_name_goes_before_the_unit():
    assert case_name("wake_us", "low_5p") == "wake_low_5p_us"
    assert case_name("glitch_mv", "high_50p") == "glitch_high_50p_mv"
    assert case_name("wake", "low") == "wake_low"


def test_largest_in_both_orders():
    assert largest({"low": 3.0, "mid": 5.0, "high": 4.0}) == ("mid", 5.0)
    assert largest({"high": 4.0, "mid": 5.0, "low": 3.0}) == ("mid", 5.0)
    assert largest({"low": 0.0, "high": -1.0}) == ("low", 0.0)
    with pytest.raises(MeasureError):
        largest({})


def test_excursion_counts_overshoot_and_dip():
    time, value = ringing()
    assert excursion(time, value, 2e-6) == pytest.approx(overshoot(time, value, 2e-6), rel=1e-9)
    assert excursion(time, 0.5 - value, 2e-6) == pytest.approx(overshoot(time, value, 2e-6), rel=1e-9)
    # a dip to 50 mV, 50 mV below the start of a rising step
    time, value = exponential()
    value = value.copy()
    value[(time > 2.05e-6) & (time < 2.1e-6)] = 0.05
    assert excursion(time, value, 2e-6) == pytest.approx(0.05, rel=1e-9)


def test_excursion_of_a_clean_step_is_zero():
    time, value = exponential()
    assert excursion(time, value, 2e-6) == 0
    assert excursion(time, 0.5 - value, 2e-6) == 0


def test_excursion_start_outside_the_run_fails():
    time, value = exponential()
    with pytest.raises(MeasureError):
        excursion(time, value, 40e-6)


def test_departure_of_a_kick():
    # 0.1 V level kicked down by 120 mV at 5 us for 50 ns
    time = np.linspace(0, 10e-6, 10001)
    value = np.full_like(time, 0.1)
    value[(time > 5e-6) & (time < 5.05e-6)] = -0.02
    assert departure(time, value, 4e-6, 6e-6) == pytest.approx(0.12, rel=1e-9)
    assert departure(time, value, 5.5e-6, 6e-6) == 0
    assert departure(time, 0.5 - value, 4e-6, 6e-6) == pytest.approx(0.12, rel=1e-9)


def test_departure_window_outside_the_run_fails():
    time = np.linspace(0, 10e-6, 101)
    value = np.zeros_like(time)
    for start, stop in ((9e-6, 11e-6), (-1e-6, 1e-6), (6e-6, 5e-6)):
        with pytest.raises(MeasureError):
            departure(time, value, start, stop)


def test_slew_rate_halves_with_a_slower_ramp():
    time = np.linspace(0, 10e-6, 10001)
    fast = 0.1 + 0.3 * np.clip((time - 2e-6) / 1e-6, 0, 1)
    slow = 0.1 + 0.3 * np.clip((time - 2e-6) / 2e-6, 0, 1)
    assert slew_rate(time, fast, 1e-6) / slew_rate(time, slow, 1e-6) == pytest.approx(2, rel=1e-3)


# ============================================================================
# phase margin
# ============================================================================

def two_pole(dc=1000.0, first=1e3, second=1e6, points=2001):
    frequency = np.logspace(0, 9, points)
    s = 1j * frequency
    loop = dc / ((1 + s / first) * (1 + s / second))
    return frequency, loop.real, loop.imag


def test_margin_of_two_poles():
    # crossing near 786 kHz, where the second pole adds 38.2 degrees
    frequency, real, imag = two_pole()
    margin, unity = phase_margin(frequency, real, imag)
    expected = np.sqrt((np.sqrt(1 + 4 * (1000 * 1e3 / 1e6) ** 2) - 1) / 2) * 1e6
    assert unity == pytest.approx(expected, rel=1e-3)
    assert margin == pytest.approx(180 - 90 - np.degrees(np.arctan(expected / 1e6)) - np.degrees(np.arctan(expected / 1e3)) + 90, abs=0.1)


def test_margin_falls_with_a_lower_second_pole():
    high = phase_margin(*two_pole(second=2e6))[0]
    low = phase_margin(*two_pole(second=0.5e6))[0]
    assert high > low + 10


def test_worst_margin_in_both_orders():
    assert worst_margin({"low": 60.0, "mid": 70.0, "high": 65.0}) == ("low", 60.0)
    assert worst_margin({"high": 65.0, "mid": 70.0, "low": 60.0}) == ("low", 60.0)
    assert worst_margin({"low": 70.0, "high": 55.0}) == ("high", 55.0)
    with pytest.raises(MeasureError):
        worst_margin({})


def test_inverted_loop_fails():
    frequency, real, imag = two_pole()
    with pytest.raises(MeasureError):
        phase_margin(frequency, -real, -imag)


def test_loop_without_crossing_fails():
    frequency, real, imag = two_pole(second=1e12)
    with pytest.raises(MeasureError):
        phase_margin(frequency[:500], real[:500], imag[:500])


# ============================================================================
# DC error
# ============================================================================

def test_errors_at_levels():
    source = np.linspace(0.05, 0.5, 46)
    pad = source * 0.998 + 2e-3
    found = errors_at(source, pad)
    assert found == pytest.approx([2e-3 - 2e-4, 2e-3 - 6e-4, 2e-3 - 8.6e-4], abs=1e-9)


def test_worst_keeps_sign_in_both_orders():
    assert worst([1e-3, -5e-3, 4e-3]) == -5e-3
    assert worst([4e-3, -5e-3, 1e-3]) == -5e-3
    assert worst([-1e-3, 6e-3]) == 6e-3
    assert worst([6e-3, -1e-3]) == 6e-3


def test_level_outside_sweep_fails():
    with pytest.raises(MeasureError):
        errors_at([0.2, 0.3, 0.4], [0.2, 0.3, 0.4])


# ============================================================================
# tables and command lines
# ============================================================================

def test_missing_table_fails(tmp_path):
    result = run("settle", tmp_path / "none.txt", "--column", "v(pad)", "--start", "0", "--band", "1e-3", "--name", "x")
    assert result.returncode != 0 and "x =" not in result.stdout


def test_garbled_table_fails():
    with pytest.raises(MeasureError):
        read(CASES / "garbled.txt", ["time", "v(pad)"])


def test_missing_column_fails():
    with pytest.raises(MeasureError):
        read(CASES / "step.txt", ["time", "v(out)"])


def test_settle_command_line():
    result = run("settle", CASES / "step.txt", "--column", "v(pad)", "--start", "1e-6", "--band", "1e-3", "--name", "settle_us")
    assert result.returncode == 0, result.stderr
    value = float(result.stdout.split("=")[1])
    assert value == pytest.approx(np.log(300), rel=5e-3)


def test_dc_error_command_line():
    result = run("dc_error", CASES / "sweep.txt", "--source", "v(src)", "--pad", "v(pad)")
    assert result.returncode == 0, result.stderr
    assert "error_mv = -9" in result.stdout and "within_8mv = 0" in result.stdout


def test_margin_command_line():
    result = run("margin", CASES / "loop.txt", "--real", "t_re", "--imag", "t_im")
    assert result.returncode == 0, result.stderr
    assert "phase_margin_deg = " in result.stdout and "gbw_hz = " in result.stdout


def figures(text):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in text.splitlines())}


def write_loop(path, **poles):
    frequency, real, imag = two_pole(points=181, **poles)
    rows = "\n".join(f"{f:.6e} {r:.6e} {i:.6e}" for f, r, i in zip(frequency, real, imag))
    path.write_text("frequency t_re t_im\n" + rows + "\n")
    return path


def test_margin_command_line_takes_the_worst_of_named_tables(tmp_path):
    late = write_loop(tmp_path / "late.txt", second=4e6)
    result = run("margin", CASES / "loop.txt", late, "--names", "early", "late",
                 "--worst-name", "phase_margin_deg", "--real", "t_re", "--imag", "t_im")
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["phase_margin_late_deg"] > found["phase_margin_early_deg"] + 10
    assert found["phase_margin_deg"] == found["phase_margin_early_deg"]
    swapped = figures(run("margin", late, CASES / "loop.txt", "--names", "late", "early",
                          "--worst-name", "phase_margin_deg", "--real", "t_re", "--imag", "t_im").stdout)
    assert swapped["phase_margin_deg"] == found["phase_margin_early_deg"]


def test_margin_command_line_fails_on_a_missing_table(tmp_path):
    result = run("margin", CASES / "loop.txt", tmp_path / "none.txt", "--names", "a", "b",
                 "--worst-name", "phase_margin_deg", "--real", "t_re", "--imag", "t_im")
    assert result.returncode != 0 and "phase_margin_deg" not in result.stdout


def test_settle_command_line_prints_overshoot_and_slew():
    result = run("settle", CASES / "step.txt", "--column", "v(pad)", "--start", "1e-6", "--band", "1e-3",
                 "--name", "settle_us", "--overshoot-name", "overshoot_mv", "--slew-name", "slew_v_per_us")
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["overshoot_mv"] == 0
    # 0.3 V exponential of 1 us: 20 to 80 % in ln(4) us
    assert found["slew_v_per_us"] == pytest.approx(0.18 / np.log(4), rel=1e-2)


def write_trace(path, time, value):
    rows = "\n".join(f"{t:.9e} {v:.9e}" for t, v in zip(time, value))
    path.write_text("time v(pad)\n" + rows + "\n")
    return path


WAKE = ["--column", "v(pad)", "--start", "3e-6", "--band", "1e-3", "--settled-for", "3e-6",
        "--name", "wake_us", "--overshoot-name", "glitch_mv",
        "--worst-name", "wake_us", "--worst-overshoot-name", "glitch_mv"]


def test_settle_command_line_of_a_wake_up():
    # 0 to 0.27 V in 0.7 us, then back to 0.1 V with 0.5 us: 0.7 us + 0.5 us ln(170)
    result = run("settle", CASES / "wake_low.txt", "--column", "v(pad)", "--start", "3e-6", "--band", "1e-3",
                 "--settled-for", "3e-6", "--name", "wake_us", "--overshoot-name", "glitch_mv")
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["wake_us"] == pytest.approx(0.7 + 0.5 * np.log(170), rel=1e-3)
    assert found["glitch_mv"] == pytest.approx(170, rel=1e-3)


def test_settle_command_line_takes_the_worst_of_named_tables(tmp_path):
    # slow: settles last (2 us ln(300)) and never passes its final value;
    # low: settles first and has the largest glitch
    slow = write_trace(tmp_path / "slow.txt", *exponential(tau=2e-6, start=3e-6, stop=40e-6))
    ring = write_trace(tmp_path / "ring.txt", *ringing(start=3e-6))
    result = run("settle", CASES / "wake_low.txt", slow, ring, "--names", "low", "slow", "ring", *WAKE)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["wake_slow_us"] == pytest.approx(2 * np.log(300), rel=2e-3)
    assert found["glitch_slow_mv"] == 0
    assert found["glitch_ring_mv"] == pytest.approx(300 * np.exp(-np.pi * 0.3 / np.sqrt(1 - 0.3 ** 2)), rel=1e-3)
    assert found["wake_low_us"] < found["wake_ring_us"] < found["wake_slow_us"]
    assert found["glitch_slow_mv"] < found["glitch_ring_mv"] < found["glitch_low_mv"]
    assert found["wake_us"] == found["wake_slow_us"]
    assert found["glitch_mv"] == found["glitch_low_mv"]
    swapped = figures(run("settle", ring, slow, CASES / "wake_low.txt", "--names", "ring", "slow", "low", *WAKE).stdout)
    assert swapped == found


def test_settle_command_line_fails_on_a_garbled_or_missing_table(tmp_path):
    for bad in (CASES / "garbled.txt", tmp_path / "none.txt"):
        result = run("settle", CASES / "wake_low.txt", bad, "--names", "low", "bad", *WAKE)
        assert result.returncode != 0 and "wake_us" not in result.stdout


def test_settle_command_line_fails_on_an_unsettled_case(tmp_path):
    late = write_trace(tmp_path / "late.txt", *exponential(tau=5e-6, start=3e-6, stop=16e-6))
    result = run("settle", CASES / "wake_low.txt", late, "--names", "low", "late", *WAKE)
    assert result.returncode != 0 and "wake_us" not in result.stdout


def test_settle_command_line_needs_a_name_for_each_table():
    for names in ([], ["low"], ["low", "low"]):
        result = run("settle", CASES / "wake_low.txt", CASES / "wake_low.txt", *(["--names", *names] if names else []), *WAKE)
        assert result.returncode != 0 and "wake_us" not in result.stdout


def power_cycle(dip=0.0):
    """Wake to 0.1 V at 3 us, a 3 us power-down from 11 us, wake again at 14 us."""
    time = np.linspace(0, 22e-6, 22001)
    first = 0.1 * (1 - np.exp(-np.clip(time - 3e-6, 0, None) / 0.5e-6))
    down = 0.1 * np.exp(-np.clip(time - 11e-6, 0, None) / 5e-6)
    value = np.where(time < 11e-6, first, down)
    level = np.interp(14e-6, time, value)
    again = 0.1 - (0.1 - level) * np.exp(-np.clip(time - 14e-6, 0, None) / 0.5e-6)
    value = np.where(time < 14e-6, value, again)
    value[(time > 14.1e-6) & (time < 14.2e-6)] -= dip
    return time, value


def test_settle_command_line_of_two_windows(tmp_path):
    # the first wake ends at the power-down, the second runs to the end
    clean = write_trace(tmp_path / "clean.txt", *power_cycle())
    dipped = write_trace(tmp_path / "dipped.txt", *power_cycle(dip=0.04))
    args = ["--column", "v(pad)", "--band", "1e-3", "--settled-for", "2e-6", "--name", "wake_us",
            "--excursion-name", "glitch_mv", "--worst-name", "wake_us", "--worst-excursion-name", "glitch_mv"]
    result = run("settle", clean, clean, dipped, "--names", "first", "again", "dipped",
                 "--start", "3e-6", "14e-6", "14e-6", "--stop", "11e-6", "22e-6", "22e-6", *args)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["wake_first_us"] == pytest.approx(0.5 * np.log(100), rel=1e-2)
    assert found["glitch_first_mv"] == 0
    level = 0.1 * np.exp(-3 / 5)
    assert found["wake_again_us"] == pytest.approx(0.5 * np.log((0.1 - level) / 1e-3), rel=1e-2)
    # the dip starts 0.1 us into the rise back from the level
    dipped_to = 0.1 - (0.1 - level) * np.exp(-0.1 / 0.5) - 0.04
    assert found["glitch_dipped_mv"] == pytest.approx(1e3 * (level - dipped_to), rel=2e-2)
    assert found["glitch_mv"] == found["glitch_dipped_mv"]
    swapped = figures(run("settle", dipped, clean, clean, "--names", "dipped", "again", "first",
                          "--start", "14e-6", "14e-6", "3e-6", "--stop", "22e-6", "22e-6", "11e-6", *args).stdout)
    assert swapped == found


def test_settle_command_line_fails_on_a_window_outside_the_run_or_a_count_mismatch(tmp_path):
    clean = write_trace(tmp_path / "clean.txt", *power_cycle())
    args = ["--column", "v(pad)", "--band", "1e-3", "--name", "wake_us"]
    for window in (["--start", "3e-6", "--stop", "30e-6"], ["--start", "3e-6", "14e-6", "3e-6"]):
        result = run("settle", clean, clean, "--names", "a", "b", *window, *args)
        assert result.returncode != 0 and "wake_a_us" not in result.stdout


def test_departure_command_line_takes_the_worst(tmp_path):
    clean = write_trace(tmp_path / "clean.txt", *power_cycle())
    time, value = power_cycle()
    value[(time > 11.01e-6) & (time < 11.05e-6)] -= 0.12
    kicked = write_trace(tmp_path / "kicked.txt", time, value)
    args = ["--column", "v(pad)", "--start", "11e-6", "--stop", "11.2e-6", "--name", "entry_mv", "--worst-name", "entry_mv"]
    found = figures(run("departure", clean, kicked, "--names", "clean", "kicked", *args).stdout)
    # the clean trace only decays, 0.1 V over 5 us for 0.2 us
    assert found["entry_clean_mv"] == pytest.approx(100 * (1 - np.exp(-0.2 / 5)), rel=1e-2)
    assert found["entry_mv"] == found["entry_kicked_mv"] > 120
    swapped = figures(run("departure", kicked, clean, "--names", "kicked", "clean", *args).stdout)
    assert swapped == found


def test_departure_command_line_fails_on_a_garbled_or_missing_table(tmp_path):
    args = ["--column", "v(pad)", "--start", "1e-6", "--stop", "2e-6", "--name", "entry_mv"]
    for bad in (CASES / "garbled.txt", tmp_path / "none.txt"):
        result = run("departure", CASES / "wake_low.txt", bad, "--names", "low", "bad", *args)
        assert result.returncode != 0 and "entry_mv" not in result.stdout
