import json
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))

import spice_netlist  # noqa: E402

PINS = {"sg13g2_inv_1": ["Y", "A", "VDD", "VSS"], "sg13g2_nand2_1": ["Y", "A", "B", "VDD", "VSS"]}


def netlist(cells):
    return {"modules": {"top": {
        "ports": {"a": {"direction": "input", "bits": [2, 3]}, "y": {"direction": "output", "bits": [4]}},
        "netnames": {"a": {"bits": [2, 3], "offset": 1}, "y": {"bits": [4]}, "mid": {"bits": [5]}},
        "cells": cells}}}


def test_kit_pin_order_and_offset():
    text = spice_netlist.convert(netlist({
        "u1": {"type": "sg13g2_nand2_1", "connections": {"A": [2], "B": [3], "Y": [5]}},
        "u2": {"type": "sg13g2_inv_1", "connections": {"A": [5], "Y": [4]}}}), PINS, "top")
    lines = text.splitlines()
    assert lines[0] == ".subckt top a1 a2 y VDD VSS"
    assert lines[1] == "x0 nmid_0 a1 a2 VDD VSS sg13g2_nand2_1"
    assert lines[2] == "x1 y nmid_0 VDD VSS sg13g2_inv_1"


def test_constant_bits_go_to_rails():
    text = spice_netlist.convert(netlist({
        "u1": {"type": "sg13g2_nand2_1", "connections": {"A": ["1"], "B": ["0"], "Y": [4]}}}), PINS, "top")
    assert "x0 y VDD VSS VDD VSS sg13g2_nand2_1" in text


def test_unknown_cell_fails():
    with pytest.raises(SystemExit):
        spice_netlist.convert(netlist({"u1": {"type": "nokit_inv", "connections": {"A": [2], "Y": [4]}}}), PINS, "top")


def test_open_pin_fails():
    with pytest.raises(SystemExit):
        spice_netlist.convert(netlist({"u1": {"type": "sg13g2_inv_1", "connections": {"A": [2]}}}), PINS, "top")


def test_garbled_json_fails(tmp_path):
    bad = tmp_path / "bad.json"
    bad.write_text("{ not json")
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt sg13g2_inv_1 Y A VDD VSS\n.ends\n")
    result = subprocess.run([sys.executable, str(ROOT / "flow/spice_netlist.py"), str(bad), str(cells), "top",
                             str(tmp_path / "out.spice")], capture_output=True)
    assert result.returncode != 0
