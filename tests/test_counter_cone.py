"""Tests of the edge counter's cone into the reference-clock flops."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "flow"))
import counter_cone  # noqa: E402

FLOP_PINS = {"CLK": "input", "D": "input", "RESET_B": "input", "Q": "output"}


def flop(clock, data, out):
    return {"type": "sg13g2_dfrbpq_1", "port_directions": FLOP_PINS,
            "connections": {"CLK": [clock], "D": [data], "RESET_B": [9], "Q": [out]}}


def gate(kind, inputs, out):
    directions = {pin: "input" for pin in inputs}
    directions["Y"] = "output"
    connections = {pin: [bit] for pin, bit in inputs.items()}
    connections["Y"] = [out]
    return {"type": kind, "port_directions": directions, "connections": connections}


def design():
    # clk_ref is net 2 and clk_osc net 3; the counter runs on clk_osc through the clock gate
    cells = {
        "edge_count[0]$_DFF_": flop(20, 21, 10),
        "count_gate": {"type": "sg13g2_lgcp_1",
                       "port_directions": {"CLK": "input", "GATE": "input", "GCLK": "output"},
                       "connections": {"CLK": [3], "GATE": [4], "GCLK": [20]}},
        "clock_buffer": gate("sg13g2_buf_1", {"A": 2}, 30),
        "compare": gate("sg13g2_nand2_1", {"A": 10, "B": 5}, 11),
        "invert": gate("sg13g2_inv_1", {"A": 11}, 12),
        "keep_flag$_DFFE_": flop(30, 12, 13),
        "state[0]$_DFF_": flop(2, 13, 14),
        "timer[0]$_DFF_": flop(2, 5, 15),
        "window_sync[0]$_DFF_": flop(3, 11, 16),
    }
    ports = {"clk_ref": {"direction": "input", "bits": [2]},
             "clk_osc": {"direction": "input", "bits": [3]},
             "start": {"direction": "input", "bits": [5]}}
    return {"modules": {"trimosc_trim": {"ports": ports, "cells": cells}}}


def test_counter_reaches_only_the_flop_behind_its_logic():
    module = counter_cone.load_module(design())
    assert counter_cone.reached_flops(module) == ["keep_flag"]


def test_oscillator_flops_are_left_out():
    module = counter_cone.load_module(design())
    assert counter_cone.reached_flops(module, clock="clk_osc") == ["window_sync[0]"]


def test_second_reached_flop_is_listed():
    netlist = design()
    cells = netlist["modules"]["trimosc_trim"]["cells"]
    cells["timer[0]$_DFF_"]["connections"]["D"] = [12]
    module = counter_cone.load_module(netlist)
    assert counter_cone.reached_flops(module) == ["keep_flag", "timer[0]"]


@pytest.mark.parametrize("netlist", [
    {},
    {"modules": {"other": {}}},
    {"modules": {"trimosc_trim": {"ports": {}, "cells": {"x": {"type": "sg13g2_inv_1"}}}}},
])
def test_garbled_netlist_fails(netlist):
    with pytest.raises(counter_cone.ConeError):
        counter_cone.load_module(netlist)


def test_netlist_without_a_counter_fails():
    netlist = design()
    cells = netlist["modules"]["trimosc_trim"]["cells"]
    del cells["edge_count[0]$_DFF_"]
    with pytest.raises(counter_cone.ConeError):
        counter_cone.reached_flops(counter_cone.load_module(netlist))
