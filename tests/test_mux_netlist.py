# ----------------------------------------------------------------------------
# test_mux_netlist.py  generated multiplexer netlists
# ----------------------------------------------------------------------------

import importlib.util
import pathlib
import re

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("mux_netlist", ROOT / "cells" / "lyntap_mux.py")
generator = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(generator)

PORTS = {
    4: "in0 in1 in2 in3 ch0 ch1 ch2 ch3 pd_ana pd_n park out bus vdd vss",
    8: "in0 in1 in2 in3 in4 in5 in6 in7 ch0 ch1 ch2 ch3 ch4 ch5 ch6 ch7 pd_ana pd_n park out bus vdd vss",
}


def devices(text):
    """(name, drain, gate, source, bulk, model) of every device line."""
    found = []
    for line in text.splitlines():
        match = re.match(r"^(x\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_\w+)", line)
        if match:
            found.append(match.groups())
    return found


@pytest.mark.parametrize("count", [4, 8])
def test_committed_netlist_is_the_generated_one(count):
    cell, text = generator.netlist(count)
    assert (ROOT / "cells" / f"{cell}.spice").read_text() == text


@pytest.mark.parametrize("count", [4, 8])
def test_ports_and_device_count(count):
    _, text = generator.netlist(count)
    assert f".subckt {'lyntap_mux' if count == 4 else 'lyntap_mux8'} {PORTS[count]}" in text
    assert len(devices(text)) == 13 * count + 3


@pytest.mark.parametrize("count", [4, 8])
def test_no_thin_oxide_nmos_on_a_node_or_the_bus(count):
    _, text = generator.netlist(count)
    watched = {f"in{k}" for k in range(count)} | {"bus"}
    for name, drain, gate, source, bulk, model in devices(text):
        if model == "sg13_lv_nmos":
            assert not watched & {drain, gate, source}, name


def test_thin_oxide_slip_is_found():
    _, text = generator.netlist(4)
    slipped = text.replace("xmh2    in2     ch2     mid2    vss     sg13_hv_nmos",
                           "xmh2    in2     ch2     mid2    vss     sg13_lv_nmos")
    assert slipped != text
    thin = [entry for entry in devices(slipped) if entry[5] == "sg13_lv_nmos" and "in2" in entry[1:4]]
    assert [entry[0] for entry in thin] == ["xmh2"]


def test_only_counts_four_and_eight():
    with pytest.raises(SystemExit):
        generator.main(["6"])
