import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import trim  # noqa: E402

HEADER = """* ss_cold sample 2
.lib /kit/cornerMOSlv.lib mos_ss_mismatch
.option seed=2
.temp -40
.param vdd=1.08
"""


def test_search_conditions_keep_sample():
    text = trim.at_search_conditions(HEADER)
    assert ".temp 27" in text and ".param vdd=1.2" in text
    assert ".option seed=2" in text and "mos_ss_mismatch" in text
    assert "-40" not in text and "1.08" not in text


def test_header_without_temperature_fails():
    with pytest.raises(trim.BenchError):
        trim.at_search_conditions(HEADER.replace(".temp -40\n", ""))


def test_landed_code_bits():
    values = {"trim_bit4": 1.2, "trim_bit3": 0.0, "trim_bit2": 1.2, "trim_bit1": 0.0, "trim_bit0": 1.2, "done": 1.2}
    assert trim.landed_code(values, 1.2) == 21


def test_unfinished_search_fails():
    values = {f"trim_bit{k}": 0.0 for k in range(5)}
    values["done"] = 0.0
    with pytest.raises(trim.BenchError):
        trim.landed_code(values, 1.2)


def test_missing_bit_fails():
    with pytest.raises(trim.BenchError):
        trim.landed_code({"trim_bit4": 1.2, "done": 1.2}, 1.2)


@pytest.mark.parametrize("offset, error", [(-0.5, 0), (0.7, 0), (2.0, 1), (-2.0, 1), (3.1, 2)])
def test_step_and_error_known(offset, error):
    step, found = trim.step_and_error(offset, offset + 1.5, 20, 21)
    assert step == pytest.approx(1.5)
    assert found == error


def test_step_from_lower_neighbour():
    step, found = trim.step_and_error(2.0, 2.0 - 1.5, 31, 30)
    assert step == pytest.approx(1.5)
    assert found == 1


@pytest.mark.parametrize("landed, neighbour, error", [(-0.1, -0.1, 0), (0.6, -0.2, 1), (-0.5, -0.6, 0)])
def test_dead_or_reversed_step_compares_the_two_codes(landed, neighbour, error):
    step, found = trim.step_and_error(landed, neighbour, 20, 21)
    assert step <= 0
    assert found == error


def test_read_values_and_need():
    values = trim.read_values("landed_mv = -1.25\nsearch_conversions = 18\n")
    assert trim.need(values, "landed_mv") == -1.25
    with pytest.raises(trim.BenchError):
        trim.need(values, "neighbour_mv")


def test_offset_body_lists_every_search():
    body = trim.offset_body([("a_mv", 17, 0.0), ("b_mv", 18, 0.0), ("c_mv", 16, -12.5)], 8.0, 7)
    assert '"+searches=3"' in body and '"+trim2=16"' in body and '"+low2=-20.500"' in body
    assert '"+high2=-4.500"' in body and '"+settle=1"' in body
    # one warm-up and two conversions for each step of each search, then two to read the last
    assert ".tran 50p 450n" in body


@pytest.mark.parametrize("line", [
    "$root/build/logic/necstep.vvp: Unable to open input file.",
    "Instance: alogic   Message: Warning: mismatched XSPICE/co-simulator input counts: 26/0.",
    "Error: unknown subckt: x1 a b nokit_inv",
])
def test_cosim_and_spice_failures_are_caught(line):
    assert trim.re.search(trim.COSIM_FAILURE, "Circuit: trim search\n" + line + "\n")


def test_clean_log_passes():
    assert not trim.re.search(trim.COSIM_FAILURE, "Circuit: trim search\ntrim_bit0 = 1.2\n")
