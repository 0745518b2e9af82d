# ----------------------------------------------------------------------------
# test_ctrl_flow.py  report parsers of the control flow bench
# ----------------------------------------------------------------------------

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "ctrl_flow.py"
CASES = ROOT / "tests" / "cases" / "ctrl_flow"

spec = importlib.util.spec_from_file_location("ctrl_flow", SCRIPT)
ctrl_flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ctrl_flow)


def case(name):
    return (CASES / name).read_text()


# known slacks

@pytest.mark.parametrize("name", ["worst_first.rpt", "worst_last.rpt"])
def test_worst_slacks_in_either_order(name):
    figures = ctrl_flow.parse_timing_report(case(name))
    assert figures["setup"] == pytest.approx(-0.1234, abs=1e-6)
    assert figures["hold"] == pytest.approx(0.0512, abs=1e-6)


def test_design_size():
    figures = ctrl_flow.parse_timing_report(case("worst_first.rpt"))
    assert figures["cells"] == 41
    assert figures["area_um2"] == pytest.approx(593.3088, abs=1e-4)


# rejected reports

@pytest.mark.parametrize("name, message", [
    ("garbled_slack.rpt", "cannot be read"),
    ("truncated_table.rpt", "disagrees with the endpoint table"),
    ("no_hold.rpt", "no hold endpoints"),
    ("infinite_slack.rpt", "not a finite number"),
    ("no_cells.rpt", "no design cells"),
    ("tool_error.rpt", "cannot be read"),
    ("route_clean_drc.rpt", "no setup endpoints"),
])
def test_bad_timing_report_fails(name, message):
    with pytest.raises(ctrl_flow.FlowError, match=message):
        ctrl_flow.parse_timing_report(case(name))


def test_missing_report_fails(tmp_path):
    with pytest.raises(ctrl_flow.FlowError, match="cannot read"):
        ctrl_flow.read_report(tmp_path / "timing_slow.rpt", "the slow timing report")


# router violations

def test_clean_route_takes_last_count():
    assert ctrl_flow.parse_route_log(case("route_clean.log"), case("route_clean_drc.rpt")) == 0


def test_violations_left_are_counted():
    assert ctrl_flow.parse_route_log(case("route_left.log"), case("route_left_drc.rpt")) == 2


@pytest.mark.parametrize("log, report, message", [
    ("route_unfinished.log", "route_clean_drc.rpt", "does not reach the end"),
    ("route_no_count.log", "route_clean_drc.rpt", "no count of violations"),
    ("route_left.log", "route_clean_drc.rpt", "lists 0"),
    ("route_clean.log", "route_left_drc.rpt", "lists 2"),
])
def test_bad_route_report_fails(log, report, message):
    with pytest.raises(ctrl_flow.FlowError, match=message):
        ctrl_flow.parse_route_log(case(log), case(report))


# run folder

def run_bench(env, *arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], env=env,
                          capture_output=True, text=True, timeout=60)


def test_unset_run_folder_fails():
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = run_bench(env)
    assert result.returncode == 1
    assert "SIGNOFF_DIR is not set" in result.stderr
    assert result.stdout == ""


def test_missing_run_folder_fails(tmp_path):
    result = run_bench(dict(os.environ, SIGNOFF_DIR=str(tmp_path / "absent")))
    assert result.returncode == 1
    assert "no folder" in result.stderr
    assert result.stdout == ""


# channel count

def test_each_count_has_its_own_settings_and_nickname():
    assert set(ctrl_flow.DESIGNS) == {4, 8}
    (config4, name4), (config8, name8) = ctrl_flow.DESIGNS[4], ctrl_flow.DESIGNS[8]
    assert config4.is_file() and config8.is_file()
    assert (name4, name8) == ("lyntap_ctrl", "lyntap_ctrl8")
    assert "CTRL_CHANNELS = 8" in config8.read_text()


def test_other_channel_count_is_refused(tmp_path):
    result = run_bench(dict(os.environ, SIGNOFF_DIR=str(tmp_path)), "--channels", "6")
    assert result.returncode == 2
    assert "invalid choice: 6" in result.stderr
    assert result.stdout == ""
    assert not (tmp_path / "orfs").exists()
