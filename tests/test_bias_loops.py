import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import bias_loops  # noqa: E402

CELL = (ROOT / "cells" / "bias.spice").read_text()


def test_every_loop_is_broken_once():
    text = bias_loops.loops(CELL)
    assert text.startswith(".subckt bias_loops ")
    assert "xrf g a_loop x" in text and text.count("vbp_m_loop vdd") == 2 and "xgp1 vbn_g vbp_g_loop vdd" in text
    assert "lbreak_r a a_loop" in text and "cbreak_g vbp_g_loop inject_g" in text
    assert "$" not in text


def test_the_rest_of_the_cell_is_kept():
    cell_devices = [line.split()[0] for line in CELL.splitlines() if line.startswith("x")]
    copy_devices = [line.split()[0] for line in bias_loops.loops(CELL).splitlines() if line.startswith("x")]
    assert copy_devices == cell_devices


@pytest.mark.parametrize("device", ["xrf", "xmsrc", "xgp1"])
def test_missing_break_point_fails(device):
    text = "\n".join(line for line in CELL.splitlines() if not line.startswith(device + " "))
    with pytest.raises(bias_loops.LoopError):
        bias_loops.loops(text)


def test_other_cell_fails():
    with pytest.raises(bias_loops.LoopError):
        bias_loops.loops(".subckt tdc a b\n.ends\n")
