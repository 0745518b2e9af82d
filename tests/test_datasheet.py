# ----------------------------------------------------------------------------
# test_datasheet.py  run checks, corner spreads and readers of the datasheet
# ----------------------------------------------------------------------------

import importlib.util
import json
import math
from pathlib import Path

import numpy as np
import pytest

from measure.margin import phase_margin

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "datasheet.py"
CASES = ROOT / "tests" / "cases" / "datasheet"

spec = importlib.util.spec_from_file_location("datasheet", SCRIPT)
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)

Error = datasheet.DatasheetError


def case(name):
    return (CASES / name).read_text()


# ============================================================================
# Output of signoff sim
# ============================================================================

BENCHES = ("boost", "bad_input")


@pytest.mark.parametrize("code", [0, 1])
def test_clean_run_with_a_missed_row_passes(code):
    assert datasheet.check_output(case("signoff_clean.out"), BENCHES, code) == []


@pytest.mark.parametrize("name, words", [
    ("signoff_fault.out", "boost fast_hot: ngspice"),
    ("signoff_samples_fault.out", "3 of 50 runs failed"),
    ("signoff_not_measured.out", "row boost_k, not measured"),
    ("signoff_truncated.out", "did not finish"),
])
def test_failed_run_is_caught(name, words):
    faults = datasheet.check_output(case(name), BENCHES, 1)
    assert any(words in fault for fault in faults)


def test_bench_without_result_is_caught():
    faults = datasheet.check_output(case("signoff_clean.out"), BENCHES + ("operating",), 0)
    assert faults == ["bench operating printed no result line"]


def test_exit_one_without_cause_is_caught():
    text = "\n".join(line for line in case("signoff_clean.out").splitlines() if "missed" not in line)
    assert datasheet.check_output(text, BENCHES, 0) == []
    assert "neither a fault nor a missed row" in datasheet.check_output(text, BENCHES, 1)[0]


def test_configuration_error_is_caught():
    assert "signoff exited with 2" in datasheet.check_output(case("signoff_clean.out"), BENCHES, 2)


# ============================================================================
# Printed figures
# ============================================================================

def test_printed_values():
    values = datasheet.read_values(CASES / "run.log")
    assert datasheet.pick(values, "vsd1_low_mv", "case") == pytest.approx(209.48)
    assert datasheet.pick(values, "k", "case") == pytest.approx(0.782024)
    assert "temp" not in values


def test_value_printed_twice_gives_the_larger():
    values = datasheet.read_values(CASES / "run.log")
    assert datasheet.pick(values, "leak_na", "case") == pytest.approx(0.56)


@pytest.mark.parametrize("name", ["k", "tail_ua", "absent"])
def test_garbled_or_missing_value_fails(name):
    values = datasheet.read_values(CASES / "garbled.log")
    with pytest.raises(Error):
        datasheet.pick(values, name, "case")


def test_missing_log_fails(tmp_path):
    with pytest.raises(Error, match="missing"):
        datasheet.read_values(tmp_path / "run.log")


# ============================================================================
# Spread over the corners
# ============================================================================

SETTLE = {"typical": 3.83, "slow_cold": 3.64, "slow_hot": 5.38, "fast_hot": 4.29}


def test_spread_of_known_values():
    assert datasheet.spread(SETTLE) == ((3.64, "slow_cold"), 3.83, (5.38, "slow_hot"))


def test_spread_in_either_order():
    reversed_order = dict(reversed(list(SETTLE.items())))
    assert datasheet.spread(reversed_order) == datasheet.spread(SETTLE)


def test_spread_of_negative_values_keeps_the_sign():
    slack = {"typical": -0.2, "slow_cold": 0.1, "slow_hot": -0.4, "fast_hot": 0.3}
    assert datasheet.spread(slack) == ((-0.4, "slow_hot"), -0.2, (0.3, "fast_hot"))


def test_ends_name_their_corners_unless_equal():
    assert datasheet.ends(3.64, "slow_cold", 5.38, "slow_hot", 2) == ["3.64 (slow_cold)", "5.38 (slow_hot)"]
    assert datasheet.ends(0.01, "slow_cold", 0.04, "slow_hot", 1) == ["0.0 (every corner)"] * 2


def test_spread_needs_every_corner():
    with pytest.raises(Error, match="fast_hot"):
        datasheet.spread({corner: 1.0 for corner in ("typical", "slow_cold", "slow_hot")})


def test_spread_rejects_nan():
    with pytest.raises(Error):
        datasheet.spread(dict(SETTLE, slow_hot=math.nan))


@pytest.mark.parametrize("values", [SETTLE, dict(reversed(list(SETTLE.items())))])
def test_largest_in_either_order(values):
    assert datasheet.largest(values) == ("slow_hot", 5.38)


def test_largest_of_two_close_values():
    values = {"typical": 5.0, "slow_cold": 1.0, "slow_hot": 4.99, "fast_hot": 2.0}
    assert datasheet.largest(values) == ("typical", 5.0)
    values = {"typical": 4.99, "slow_cold": 1.0, "slow_hot": 5.0, "fast_hot": 2.0}
    assert datasheet.largest(values) == ("slow_hot", 5.0)


def test_largest_needs_every_corner():
    with pytest.raises(Error):
        datasheet.largest({"typical": 1.0})


# ============================================================================
# Rows
# ============================================================================

SETTLING = {"name": "settling", "figure": "settle.settle_us", "min": 0, "max": 10, "unit": "us"}
FAST = {"name": "settling_fast", "figure": "settle.settle_us", "max": 5, "unit": "us", "corners": ["typical"], "stretch": True}
MARGIN = {"name": "phase_margin", "figure": "stability.phase_margin_deg", "min": 55, "unit": "deg",
          "at": {"cload": ["5p", "20p", "50p"]}}


def test_row_over_its_limit_is_missed_and_under_it_met():
    measured = [("settling", "typical cload=20p", 3.83), ("settling", "slow_hot cload=20p", 10.5)]
    verdicts = datasheet.judge([SETTLING], measured)
    assert [met for _, _, _, met in verdicts] == [True, False]


def test_row_under_its_least_is_missed():
    measured = [("phase_margin", "typical cload=50p", 54.9), ("phase_margin", "fast_hot cload=5p", 55.1)]
    assert [met for _, _, _, met in datasheet.judge([MARGIN], measured)] == [False, True]


def test_row_is_judged_at_its_own_corners_only():
    measured = [("settling_fast", "typical cload=20p", 3.83), ("settling_fast", "slow_hot cload=20p", 5.38)]
    verdicts = datasheet.judge([FAST], measured)
    assert [(where, met) for _, where, _, met in verdicts] == [("typical cload=20p", True)]


def test_row_without_value_fails():
    with pytest.raises(Error, match="settling"):
        datasheet.judge([SETTLING], [("phase_margin", "typical cload=50p", 60.0)])


def test_stated_row_is_always_met():
    row = {"name": "boost_doubling", "figure": "boost.doubling_mv", "unit": "mV", "stretch": True}
    assert datasheet.judge([row], [("boost_doubling", "typical", 66.7)])[0][3]


def test_limits_of_a_figure():
    assert datasheet.limits_of([SETTLING, FAST], "settle.settle_us", "20p") == "at most 10 us; at most 5 us at typical (stretch)"
    assert datasheet.limits_of([MARGIN], "stability.phase_margin_deg", "50p") == "at least 55 deg"
    assert datasheet.limits_of([MARGIN], "stability.phase_margin_deg", "10p") == ""
    assert datasheet.limit_text({"min": 0.5, "max": 1.0}) == "0.5 to 1"


@pytest.mark.parametrize("where, corner", [
    ("typical cload=5p", "typical"),
    ("slow_cold temp=-40, mean of 50 samples", "slow_cold"),
    ("typical, sigma of 50 samples", "typical"),
])
def test_corner_of_a_place(where, corner):
    assert datasheet.corner_of(where) == corner


def test_unknown_corner_fails():
    with pytest.raises(Error):
        datasheet.corner_of("cross_ss_cold_high")


def test_values_csv():
    rows = datasheet.read_csv_rows(CASES / "values.csv")
    assert rows[1] == ("settling", "slow_hot cload=20p", 5.38, "us")
    assert rows[-1] == ("dc_error", "slow_cold temp=-40, mean of 50 samples", 1.0, "")


@pytest.mark.parametrize("name", ["values_garbled.csv", "values_header.csv", "absent.csv"])
def test_bad_values_csv_fails(name):
    with pytest.raises(Error):
        datasheet.read_csv_rows(CASES / name)


# ============================================================================
# Step figures from the settle bench's own measurement
# ============================================================================

def write_step(folder, tau=1e-6):
    folder.mkdir(parents=True, exist_ok=True)
    time = np.linspace(0, 30e-6, 30001)
    pad = 0.1 + 0.3 * (1 - np.exp(-np.clip(time - 14e-6, 0, None) / tau))
    rows = [" time v(pad)"] + [f" {t:.10e} {v:.10e}" for t, v in zip(time, pad)]
    (folder / "settle.txt").write_text("\n".join(rows) + "\n")


def test_settle_post_on_a_known_step(tmp_path):
    write_step(tmp_path / "run")
    post = datasheet.bench_entry("settle")["post"]
    values = datasheet.post_figures(post, tmp_path / "run", tmp_path / "post.log")
    # 0.3 V into 1 mV takes ln(300) time constants, 20 to 80 % takes ln(4)
    assert datasheet.pick(values, "settle_us", "case") == pytest.approx(math.log(300), rel=2e-3)
    assert datasheet.pick(values, "overshoot_mv", "case") == pytest.approx(0, abs=1e-6)
    assert datasheet.pick(values, "slew_v_per_us", "case") == pytest.approx(0.18 / math.log(4), rel=2e-3)


def test_settle_post_without_table_fails(tmp_path):
    (tmp_path / "run").mkdir()
    post = datasheet.bench_entry("settle")["post"]
    with pytest.raises(Error, match="measurement failed"):
        datasheet.post_figures(post, tmp_path / "run", tmp_path / "post.log")


OVERSHOOT = {"name": "overshoot", "figure": "settle.overshoot_mv", "max": 30, "unit": "mV", "at": {"cload": ["5p", "20p", "50p"]}}


def steps(settle=4.0):
    return {(corner, load): {"settle_us": settle + index, "overshoot_mv": 1.0 + index, "slew_v_per_us": 0.2}
            for index, corner in enumerate(datasheet.CORNERS) for load in datasheet.LOADS}


def test_step_rows_take_the_row_loads_or_the_deck_default():
    measured = datasheet.step_rows([SETTLING, OVERSHOOT, MARGIN], steps())
    settling = [(where, value) for name, where, value in measured if name == "settling"]
    assert settling == [("typical", 4.0), ("slow_cold", 5.0), ("slow_hot", 6.0), ("fast_hot", 7.0)]
    overshoot = [where for name, where, _ in measured if name == "overshoot"]
    assert len(overshoot) == 12 and "slow_hot cload=50p" in overshoot
    assert not [name for name, _, _ in measured if name == "phase_margin"]


def test_step_rows_need_every_load():
    partial = {key: value for key, value in steps().items() if key[1] != "50p"}
    with pytest.raises(Error, match="50p"):
        datasheet.step_rows([OVERSHOOT], partial)


# ============================================================================
# Model card and formats
# ============================================================================

def test_model_card():
    card = datasheet.model_card(CASES / "model.inc")
    assert list(card) == ["ron", "cbus", "vos", "k", "vdd"]
    assert card["cbus"] == pytest.approx(6.50608e-14)
    assert card["vos"] == pytest.approx(-0.000275838)


@pytest.mark.parametrize("name", ["model_garbled.inc", "model_two.inc", "absent.inc"])
def test_bad_model_card_fails(name):
    with pytest.raises(Error):
        datasheet.model_card(CASES / name)


@pytest.mark.parametrize("value, text", [
    (132142, "132.1k"),
    (6.50608e-14, "65.06f"),
    (-0.000275838, "-275.8u"),
    (0.02, "20m"),
    (7.32785, "7.328"),
    (999.96, "1k"),
    (1.2, "1.2"),
    (0, "0"),
])
def test_engineering(value, text):
    assert datasheet.engineering(value) == text


def test_engineering_rejects_nan():
    with pytest.raises(Error):
        datasheet.engineering(math.nan)


def test_agreement_catches_a_factor_of_two():
    datasheet.agree("case", 66.4, 66.4, 1e-4)
    with pytest.raises(Error):
        datasheet.agree("case", 66.4, 33.2, 1e-4)
    with pytest.raises(Error):
        datasheet.agree("case", 66.4, -66.4, 1e-4)


def test_bode_margin_of_a_two_pole_loop():
    # 1000 / ((1 + jf/100)(1 + jf/1e5)) crosses unity where x^4 + x^2 = 1, x = f/1e5,
    # at 78.6 kHz with 51.8 deg left
    frequency = np.logspace(0, 8, 801)
    loop = 1000 / ((1 + 1j * frequency / 100) * (1 + 1j * frequency / 1e5))
    margin, unity = phase_margin(frequency, loop.real, loop.imag)
    exact = 1e5 * math.sqrt((math.sqrt(5) - 1) / 2)
    assert unity == pytest.approx(exact, rel=2e-3)
    assert margin == pytest.approx(180 - math.degrees(math.atan(exact / 100) + math.atan(exact / 1e5)), abs=0.2)


# ============================================================================
# Re-plotting
# ============================================================================

def test_replot_without_runs_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(datasheet, "MANIFEST", tmp_path / "runs.json")
    assert datasheet.main(["--replot"]) == 1
    assert "no complete set of runs" in capsys.readouterr().err


def test_replot_of_other_commands_fails(tmp_path, monkeypatch):
    manifest = tmp_path / "runs.json"
    runs = {run.name: {"command": run.shown, "exit": 0, "seconds": 1.0} for run in datasheet.RUNS}
    runs["model"]["command"] = "signoff sim signoff/lyntap.toml model --corner typical"
    manifest.write_text(json.dumps({"commit": "0", "dirty": False, "seconds": 1.0, "runs": runs}))
    monkeypatch.setattr(datasheet, "MANIFEST", manifest)
    with pytest.raises(Error, match="another command"):
        datasheet.load_manifest()


def test_pins_match_the_top_cell():
    datasheet.check_pins()
