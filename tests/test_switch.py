# ----------------------------------------------------------------------------
# test_switch.py  switch leakage and on-resistance sweep
# ----------------------------------------------------------------------------

import math
import pathlib
import subprocess
import sys

import pytest

from sizing import switch_leakage as sweep

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "switch"
SCRIPT = ROOT / "sizing" / "switch_leakage.py"
NAMES = [f"leakw{number}{case}" for number in range(4)
         for case in ("zero", "vdd_top", "vdd_bottom", "range_low", "range_high")]


# ============================================================================
# Reading ngspice
# ============================================================================

def test_values_are_read_by_name():
    values = sweep.read_values((CASES / "leak.log").read_text(), NAMES)
    assert values["leakw0zero"] == pytest.approx(7.738274e-9)
    assert values["leakw3vdd_bottom"] == pytest.approx(4.153832e-10)
    assert len(values) == len(NAMES)


def test_garbled_value_fails():
    with pytest.raises(sweep.SweepError, match="leakw3zero"):
        sweep.read_values((CASES / "garbled.log").read_text(), NAMES)


def test_missing_value_fails():
    with pytest.raises(sweep.SweepError, match="leakw2vdd_top"):
        sweep.read_values((CASES / "missing.log").read_text(), NAMES)


def test_non_finite_value_fails():
    with pytest.raises(sweep.SweepError, match="non-finite"):
        sweep.read_values("leak = nan\n", ["leak"])


# ============================================================================
# Figures
# ============================================================================

def test_resistance_of_a_known_resistor_with_gate_current():
    # 250 kOhm with 40 nA of gate current added to both points
    ohms, gate = 250e3, 40e-9
    low = (0.3 - 1e-3 - 0.3) / ohms + gate
    high = (0.3 + 1e-3 - 0.3) / ohms + gate
    assert sweep.resistance(low, high) == pytest.approx(ohms, rel=1e-9)
    assert sweep.resistance(high, low) == pytest.approx(ohms, rel=1e-9)


def test_resistance_of_an_open_switch_is_infinite():
    assert math.isinf(sweep.resistance(1e-12, 1e-12))


def test_swing_of_a_decade_per_100_mv():
    assert sweep.swing(1e-9, 1e-10, 0.1) == pytest.approx(0.1)
    assert sweep.swing(1e-9, 1e-11, 0.1) == pytest.approx(0.05)


def test_swing_with_swapped_currents_fails():
    with pytest.raises(sweep.SweepError):
        sweep.swing(1e-10, 1e-9, 0.1)


def test_switched_well_follows_the_bus_only_while_closed():
    switch = [("hv_nmos", 1, 0.45, 1), ("lv_pmos", 1, 1, 1, "well")]
    closed = sweep.branches("t", switch, True, "n", "b")
    opened = sweep.branches("t", switch, False, "n", "b")
    assert closed[1].split()[1:5] == ["b", "0", "n", "b"]
    assert opened[1].split()[1:5] == ["b", "vdd", "n", "vdd"]
    assert closed[0].split()[4] == opened[0].split()[4] == "0"




# ============================================================================
# Runs
# ============================================================================

def test_resistor_through_ngspice(tmp_path):
    lines = sweep.header("typical", "resistor") + ["vdelta step 0 0", "vn n 0 0.3", "vb b step 0.3", "r1 n b 470k"]
    text, names = sweep.control(f"dc vdelta {-sweep.DELTA} {sweep.DELTA} {2 * sweep.DELTA}",
                                [("low", "i(vn)[0]"), ("high", "i(vn)[1]")])
    values = sweep.run(tmp_path, "resistor", lines + text, names)
    assert sweep.resistance(values["low"], values["high"]) == pytest.approx(470e3, rel=1e-6)


def test_broken_deck_fails(tmp_path):
    lines = sweep.header("typical", "broken") + ["xm1 a b c d no_such_model w=1u l=1u"]
    text, names = sweep.control("op", [("leak", "abs(i(vn))")])
    with pytest.raises(sweep.SweepError):
        sweep.run(tmp_path, "broken", lines + text, names)


def test_script_without_ngspice_exits_non_zero(tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPT), "--out", str(tmp_path)], cwd=ROOT,
                          capture_output=True, text=True, env={"PATH": str(tmp_path)})
    assert done.returncode != 0
    assert "ngspice" in done.stderr
