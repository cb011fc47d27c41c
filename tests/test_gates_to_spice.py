# ============================================================================
# test_gates_to_spice.py  Gate netlist conversion on a small netlist
# ============================================================================
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import gates_to_spice  # noqa: E402

KIT = """\
.subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y
.ends
.subckt sky130_fd_sc_hd__conb_1 VGND VNB VPB VPWR HI LO
.ends
"""


def netlist(cells):
    return {"modules": {
        "top": {"ports": {"a": {"direction": "input", "bits": [2]},
                          "b": {"direction": "input", "bits": [3]},
                          "y": {"direction": "output", "bits": [4]}},
                "cells": cells,
                "netnames": {"internal": {"bits": [5], "hide_name": 0}}},
        "sky130_fd_sc_hd__conb_1": {"ports": {"HI": {"direction": "output", "bits": [9]},
                                              "LO": {"direction": "output", "bits": [10]}}}}}


def orders(tmp_path):
    path = tmp_path / "kit.spice"
    path.write_text(KIT)
    return gates_to_spice.kit_pin_orders(path)


def test_pins_follow_the_kit_order(tmp_path):
    cells = {"g": {"type": "sky130_fd_sc_hd__nand2_1",
                   "connections": {"Y": [4], "B": [3], "A": [2]}}}
    text = gates_to_spice.convert(netlist(cells), "top", orders(tmp_path), "top_gates")
    assert ".subckt top_gates vdd vss a b y" in text
    assert "x0 a b vss vss vdd vdd y sky130_fd_sc_hd__nand2_1" in text


def test_constants_and_open_outputs(tmp_path):
    cells = {"g": {"type": "sky130_fd_sc_hd__nand2_1",
                   "connections": {"A": ["1"], "B": [5], "Y": [4]}},
             "t": {"type": "sky130_fd_sc_hd__conb_1", "connections": {"HI": [5]}}}
    text = gates_to_spice.convert(netlist(cells), "top", orders(tmp_path), "top_gates")
    assert "x0 vdd internal vss vss vdd vdd y sky130_fd_sc_hd__nand2_1" in text
    assert "x1 vss vss vdd vdd internal open_1_lo sky130_fd_sc_hd__conb_1" in text


def test_an_unconnected_input_fails(tmp_path):
    cells = {"g": {"type": "sky130_fd_sc_hd__nand2_1", "connections": {"A": [2], "Y": [4]}}}
    with pytest.raises(ValueError):
        gates_to_spice.convert(netlist(cells), "top", orders(tmp_path), "top_gates")


def test_an_unknown_cell_fails(tmp_path):
    cells = {"g": {"type": "sky130_fd_sc_hd__nokit_1", "connections": {"A": [2]}}}
    with pytest.raises(ValueError):
        gates_to_spice.convert(netlist(cells), "top", orders(tmp_path), "top_gates")


def test_two_outputs_on_one_net_each_get_a_driver(tmp_path):
    design = netlist({"g": {"type": "sky130_fd_sc_hd__nand2_1",
                            "connections": {"A": [2], "B": [3], "Y": [4]}}})
    design["modules"]["top"]["ports"]["z"] = {"direction": "output", "bits": [4]}
    text = gates_to_spice.convert(design, "top", orders(tmp_path), "top_gates")
    assert "x0 a b vss vss vdd vdd y sky130_fd_sc_hd__nand2_1" in text
    assert "xalias0 y vss vss vdd vdd z sky130_fd_sc_hd__buf_2" in text


def test_an_input_on_an_output_net_fails(tmp_path):
    design = netlist({"g": {"type": "sky130_fd_sc_hd__nand2_1",
                            "connections": {"A": [2], "B": [3], "Y": [4]}}})
    design["modules"]["top"]["ports"] = {"y": {"direction": "output", "bits": [4]},
                                         "a": {"direction": "input", "bits": [4]},
                                         "b": {"direction": "input", "bits": [3]}}
    with pytest.raises(ValueError):
        gates_to_spice.convert(design, "top", orders(tmp_path), "top_gates")
