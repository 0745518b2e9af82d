# ----------------------------------------------------------------------------
# test_ctrl_spice.py  gate netlist to SPICE writer
# ----------------------------------------------------------------------------

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
WRITER = ROOT / "scripts" / "ctrl_spice.py"
CASES = ROOT / "tests" / "cases" / "ctrl"
KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / \
    "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
SUBCIRCUITS = {
    "lyntap_ctrl.spice":
        ".subckt lyntap_ctrl  clk rst_n sel0 sel1 pd ch0 ch1 ch2 ch3 pd_ana park vdd vss",
    "lyntap_ctrl8.spice":
        ".subckt lyntap_ctrl8 clk rst_n sel0 sel1 sel2 pd ch0 ch1 ch2 ch3 ch4 ch5 ch6 ch7 "
        "pd_ana park vdd vss",
}


def run_writer(case, workdir):
    shutil.copy(CASES / f"{case}.json", workdir)
    return subprocess.run(
        [sys.executable, str(WRITER), f"{case}.json", f"{case}.spice"],
        cwd=workdir, capture_output=True, text=True)


def kit_pins():
    pins = {}
    for line in KIT.read_text().splitlines():
        words = line.split()
        if words[:1] == [".subckt"]:
            pins[words[1]] = words[2:]
    return pins


def element_lines(text):
    return [line for line in text.splitlines()
            if line.strip() and not line.startswith(("*", "."))]


# known netlist

def test_small_netlist_gives_expected_spice(tmp_path):
    result = run_writer("small", tmp_path)
    assert result.returncode == 0, result.stderr
    expected = (CASES / "small.spice").read_text()
    assert (tmp_path / "small.spice").read_text() == expected


def test_small_netlist_has_no_voltage_source(tmp_path):
    assert run_writer("small", tmp_path).returncode == 0
    lines = element_lines((tmp_path / "small.spice").read_text())
    assert lines
    assert not [line for line in lines if line[0] in "vV"]


# rejected inputs

@pytest.mark.parametrize("case, message", [
    ("unknown_cell", "unknown cell sg13g2_nand9_1"),
    ("missing_pin", "leaves pin B unconnected"),
    ("extra_pin", "connects pin C"),
    ("garbled", "is not a Yosys JSON netlist"),
    ("joined_ports", "ports a and b are one net"),
    ("constant", "tied to the constant"),
])
def test_bad_input_fails_clearly(tmp_path, case, message):
    result = run_writer(case, tmp_path)
    assert result.returncode == 1
    assert message in result.stderr
    assert not (tmp_path / f"{case}.spice").exists()


def test_usage_without_arguments():
    result = subprocess.run([sys.executable, str(WRITER)], capture_output=True, text=True)
    assert result.returncode == 2
    assert "usage" in result.stderr


# committed control netlist

@pytest.mark.parametrize("name", sorted(SUBCIRCUITS))
def test_committed_netlist_matches_kit(name):
    text = (ROOT / "cells" / name).read_text()
    subcircuits = [line.split() for line in text.splitlines() if line.startswith(".subckt")]
    assert subcircuits == [SUBCIRCUITS[name].split()]
    assert ".include" not in text.lower()

    pins = kit_pins()
    lines = element_lines(text)
    assert not [line for line in lines if line[0] in "vV"]
    kinds = []
    for line in lines:
        words = line.split()
        kind = words[-1]
        assert kind in pins, line
        assert len(words) - 2 == len(pins[kind]), line
        assert words[-3:-1] == ["vdd", "vss"], line
        kinds.append(kind)
    assert kinds.count("sg13g2_lgcp_1") == 1
