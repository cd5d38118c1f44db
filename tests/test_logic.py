import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
RTL = [ROOT / "rtl" / name for name in ("necstep_logic.sv", "therm_decode.sv", "trim_search.sv")]


@pytest.fixture(scope="module")
def trim_bench(tmp_path_factory):
    out = tmp_path_factory.mktemp("logic") / "trim.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(out), *map(str, RTL),
                    str(ROOT / "tests/cases/trim_search_tb.sv")], check=True)
    return out


def run(bench, *args):
    result = subprocess.run(["vvp", "-n", str(bench), *args], capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout
    return {name: int(value) for name, value in re.findall(r"^(\w+) = (\d+)$", result.stdout, re.M)}


def best_code(offset, step):
    return min(range(32), key=lambda code: abs(offset - (code - 16) * step))


@pytest.mark.parametrize("offset", [-23.0, -9.4, -1.2, 0.4, 2.6, 11.1, 21.0])
def test_search_lands_within_one_code(trim_bench, offset):
    values = run(trim_bench, f"+offset={offset}", "+step=1.5")
    assert abs(values["trim"] - best_code(offset, 1.5)) <= 1
    assert values["cycles"] <= 12


def test_search_direction(trim_bench):
    assert run(trim_bench, "+offset=10", "+step=1.5")["trim"] > 16
    assert run(trim_bench, "+offset=-10", "+step=1.5")["trim"] < 16


def test_load_overrides(trim_bench):
    assert run(trim_bench, "+offset=3", "+step=1.5")["loaded"] == 7



@pytest.fixture(scope="module")
def decode_bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("decode")
    source = folder / "decode_tb.sv"
    cases = [(0x0000, 0, 0), (0x0001, 0, 0), (0x00ff, 0, 0), (0x7fff, 0, 0), (0x00f7, 0, 0),
             (0x00bf, 0, 0), (0x0000, 1, 0), (0x7fff, 0, 1), (0x003f, 1, 1)]
    lines = ["`timescale 1ps / 1ps", "module decode_tb;", "  logic [15:1] therm; logic op, on; logic [3:0] count;",
             "  therm_decode dut(.therm(therm), .over_pos(op), .over_neg(on), .count(count));", "  initial begin"]
    for therm, over_pos, over_neg in cases:
        lines.append(f"    therm = 15'h{therm:04x}; op = {over_pos}; on = {over_neg}; #10 "
                     f"$display(\"count_{therm:04x}_{over_pos}{over_neg} = %0d\", count);")
    lines += ["  end", "endmodule"]
    source.write_text("\n".join(lines) + "\n")
    out = folder / "decode.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(out), str(ROOT / "rtl/therm_decode.sv"), str(source)], check=True)
    return out


def test_decode(decode_bench):
    values = run(decode_bench)
    assert values["count_0000_00"] == 0
    assert values["count_0001_00"] == 1
    assert values["count_00ff_00"] == 8
    assert values["count_7fff_00"] == 15
    # single bubbles below and above the edge are voted away
    assert values["count_00f7_00"] == 8
    assert values["count_00bf_00"] == 7
    # over-range forces the ends, positive first
    assert values["count_0000_10"] == 15
    assert values["count_7fff_01"] == 0
    assert values["count_003f_11"] == 15
