"""The sequencer's co-simulation view written from the netlist and the Liberty."""

import importlib.util
import os
import re

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
SPEC = importlib.util.spec_from_file_location("cosim_view", os.path.join(HERE, "..", "flow", "cosim_view.py"))
cosim_view = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(cosim_view)
LIBERTY = os.path.join(HERE, "cases", "cells_tiny.lib")


def design(cells):
    ports = {"clk": {"direction": "input", "bits": [2]}, "slot": {"direction": "input", "bits": [3, 4]},
             "code": {"direction": "output", "bits": [9]}}
    return {"modules": {"top": {"attributes": {"top": 1}, "ports": ports, "cells": cells}}}


def test_pin_caps_read_and_a_cap_after_a_nested_group_left_unread():
    caps = cosim_view.read_pin_caps(LIBERTY)
    assert caps[("inv_a", "A")] == pytest.approx(0.002)
    assert caps[("ff_a", "CLK")] == pytest.approx(0.003)
    assert ("ff_a", "D") not in caps
    assert ("inv_a", "Y") not in caps


def test_loads_add_every_pin_on_a_net():
    cells = {"u1": {"type": "ff_a", "port_directions": {"CLK": "input"}, "connections": {"CLK": [2]}},
             "u2": {"type": "ff_a", "port_directions": {"CLK": "input"}, "connections": {"CLK": [2]}},
             "u3": {"type": "inv_a", "port_directions": {"A": "input", "Y": "output"}, "connections": {"A": [4], "Y": [2]}}}
    loads = cosim_view.input_loads(design(cells), cosim_view.read_pin_caps(LIBERTY))
    # the inverter's output on clk is no load; slot_1 carries the inverter, slot_0 nothing
    assert loads == {"clk": pytest.approx(0.006), "slot_0": 0.0, "slot_1": pytest.approx(0.002)}


def test_a_pin_without_capacitance_fails():
    cells = {"u1": {"type": "ff_a", "port_directions": {"D": "input"}, "connections": {"D": [3]}}}
    with pytest.raises(SystemExit):
        cosim_view.input_loads(design(cells), cosim_view.read_pin_caps(LIBERTY))


def test_view_orders_msb_first_and_inverts_the_reset_high_strobes():
    loads = {name: 0.001 for name in cosim_view.CTL + cosim_view.OFFSET}
    text = cosim_view.view(loads, "/x/seq")
    inputs = re.search(r"^Aseq \[([^]]*)\]", text, re.M).group(1).split()
    assert inputs[:5] == ["d_clk", "d_rst_n", "d_fsync", "d_lsync", "d_slot_6"]
    assert inputs[24] == "d_bias_code_0" and inputs[25] == "d_offset_code_13" and len(inputs) == 39
    inverted = re.search(r"^Aout_b \[([^]]*)\]", text, re.M).group(1).split()
    assert inverted == ["q_rst", "q_smp_a", "q_smp_b", "q_dac_rst"]
    outputs = re.search(r"^Aseq \[[^]]*\] \[([^]]*)\]", text, re.M).group(1).split()
    # strobe[7:0] of flow/sequencer_cosim.v after code[27:0], MSB first
    assert outputs[28:] == ["q_dac_load", "q_row_en", "q_rst", "q_smp_a", "q_smp_b", "q_sel", "q_buf_en", "q_dac_rst"]
    plain = re.search(r"^Aout \[([^]]*)\]", text, re.M).group(1).split()
    assert "q_sel" in plain
    assert re.search(r"sequencer_out_b dac_bridge out_low=\{vddd\} out_high=0 ", text)
    assert "in_low={vddd/2} in_high={vddd/2}" in text
    assert "Cin_clk" not in text and "Cin_rst_n" in text
    with pytest.raises(SystemExit):
        cosim_view.view({"clk": 0.001}, "/x/seq")
