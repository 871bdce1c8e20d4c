import pytest

from yarrin.gatenetlist import NetlistError, cell_ports, to_spice

CELLS = """.subckt sg13g2_inv_1 Y A VDD VSS
.ends
.subckt sg13g2_tiehi L_HI VDD VSS
.ends
"""


def netlist(connections, kind="sg13g2_inv_1"):
    return {"modules": {"top": {
        "ports": {"a": {"direction": "input", "bits": [2]}, "y": {"direction": "output", "bits": [3]}},
        "netnames": {"a": {"bits": [2]}, "y": {"bits": [3]}},
        "cells": {"u1": {"type": kind, "connections": connections}},
    }}}


def test_pins_follow_the_kit_order():
    text = to_spice(netlist({"A": [2], "Y": [3]}), "top", cell_ports(CELLS), ["a", "y", "VDD", "VSS"])
    assert "Xu1 y a VDD VSS sg13g2_inv_1" in text
    assert text.startswith(".subckt top a y VDD VSS")


def test_constant_on_a_pin_fails():
    with pytest.raises(NetlistError, match="constant"):
        to_spice(netlist({"A": ["1"], "Y": [3]}), "top", cell_ports(CELLS), ["a", "y", "VDD", "VSS"])


def test_unknown_cell_and_open_pin_fail():
    with pytest.raises(NetlistError, match="no SPICE"):
        to_spice(netlist({"A": [2], "Y": [3]}, kind="sg13g2_nokit_1"), "top", cell_ports(CELLS), ["a", "y", "VDD", "VSS"])
    with pytest.raises(NetlistError, match="unconnected"):
        to_spice(netlist({"Y": [3]}), "top", cell_ports(CELLS), ["a", "y", "VDD", "VSS"])


def test_missing_module_and_port_fail():
    with pytest.raises(NetlistError, match="not in the netlist"):
        to_spice(netlist({"A": [2], "Y": [3]}), "other", cell_ports(CELLS), ["a", "y"])
    with pytest.raises(NetlistError, match="not in module"):
        to_spice(netlist({"A": [2], "Y": [3]}), "top", cell_ports(CELLS), ["a", "q", "VDD", "VSS"])
