import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SOURCES = ["benches/tester/tester_cosim.sv", "benches/tester/tester.sv", "rtl/necstep_logic.sv",
           "rtl/therm_decode.sv", "rtl/trim_search.sv", "tests/cases/tester_tb.sv"]


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    out = tmp_path_factory.mktemp("tester") / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "tester_tb", "-o", str(out), *(str(ROOT / name) for name in SOURCES)],
                   check=True)
    return out


def run(bench, *args):
    result = subprocess.run(["vvp", "-n", str(bench), *args], capture_output=True, text=True, timeout=60)
    values = {name: float(value) for name, value in re.findall(r"^(\w+) = ([-\d.]+)$", result.stdout, re.M)}
    return result.returncode, values, result.stdout


def best_lsb_code(lsb_mv, step=0.015):
    return min(range(16), key=lambda code: abs(lsb_mv * (1 + step * (code - 8)) - 7.5))


def best_offset_code(offset, step=1.5):
    return min(range(32), key=lambda code: abs(offset + (code - 16) * step))


PROCEDURE = ["+procedure=1", "+outer=52.5", "+hold=0.75"]


@pytest.mark.parametrize("lsb_mv", [7.5 * 1.08, 7.5 * 1.03, 7.5, 7.5 * 0.96, 7.5 * 0.91])
def test_lsb_search_lands_near_the_best_code(bench, lsb_mv):
    code, values, text = run(bench, *PROCEDURE, f"+lsb_mv={lsb_mv}")
    assert code == 0, text
    assert abs(values["lsb_code"] - best_lsb_code(lsb_mv)) <= 1


def test_lsb_direction(bench):
    _, large, _ = run(bench, *PROCEDURE, "+lsb_mv=8.2")
    _, small, _ = run(bench, *PROCEDURE, "+lsb_mv=6.9")
    assert large["lsb_code"] < 8 < small["lsb_code"]


@pytest.mark.parametrize("offset", [-19.0, -4.4, 0.6, 7.9, 21.5])
def test_offset_searches_land_within_one_code(bench, offset):
    code, values, text = run(bench, *PROCEDURE, f"+offset={offset}", "+lsb_mv=7.8")
    assert code == 0, text
    assert abs(values["offset_code"] - best_offset_code(offset)) <= 1


@pytest.mark.parametrize("offset", [-19.0, -4.4, 0.6, 7.9, 21.5])
def test_offset_search_lands_on_the_nearest_code(bench, offset):
    code, values, text = run(bench, *PROCEDURE, f"+offset={offset}")
    assert code == 0, text
    assert values["offset_code"] == best_offset_code(offset)


@pytest.mark.parametrize("offset, lsb_mv", [(-19.0, 8.2), (19.0, 8.2), (-14.0, 6.9), (14.0, 6.9)])
def test_second_search_follows_the_lsb_code(bench, offset, lsb_mv):
    code, values, text = run(bench, *PROCEDURE, f"+offset={offset}", f"+lsb_mv={lsb_mv}",
                             "+trim_follows_lsb=1")
    assert code == 0, text
    step = 1.5 * (1 + 0.015 * (values["lsb_code"] - 8))
    assert values["offset_code"] == best_offset_code(offset, step)


def test_offset_search_needs_its_hold(bench):
    code, _, text = run(bench, "+procedure=1", "+outer=52.5")
    assert code != 0
    assert "tester: no +hold" in text


def test_procedure_length(bench):
    _, values, _ = run(bench, *PROCEDURE)
    assert values["tester_conversions"] <= 36


def test_outer_transitions_with_stored_codes(bench):
    code, values, text = run(bench, "+offset_code=18", "+lsb_code=5", "+searches=2", "+steps=8",
                             "+low0=-80", "+high0=-25", "+threshold0=1", "+name0_first_mv",
                             "+low1=25", "+high1=80", "+threshold1=15", "+name1_last_mv",
                             "+lsb_mv=7.3", "+offset=1.1")
    assert code == 0, text
    width = 7.3 * (1 + 0.015 * (5 - 8))
    shift = 1.1 + 2 * 1.5
    assert values["first_mv"] == pytest.approx(-7 * width + shift, abs=0.25)
    assert values["last_mv"] == pytest.approx(7 * width + shift, abs=0.25)


def test_offsets_at_two_trims_interleaved(bench):
    code, values, text = run(bench, "+offset_code=12", "+searches=2", "+steps=8",
                             "+low0=-20", "+high0=20", "+threshold0=8", "+trim0=-1", "+name0_landed_mv",
                             "+low1=-20", "+high1=20", "+threshold1=8", "+trim1=-2", "+name1_reference_mv",
                             "+offset=-2.0")
    assert code == 0, text
    assert values["landed_mv"] == pytest.approx(-2.0 - 4 * 1.5, abs=0.2)
    assert values["reference_mv"] == pytest.approx(-2.0, abs=0.2)


def test_second_lsb_group_after_the_first(bench):
    code, values, text = run(bench, "+offset_code=16", "+lsb_code=12", "+searches=2", "+steps=8",
                             "+low0=25", "+high0=80", "+threshold0=15", "+name0_trimmed_mv",
                             "+low1=25", "+high1=80", "+threshold1=15", "+lsb1=8", "+name1_untrimmed_mv")
    assert code == 0, text
    assert values["trimmed_mv"] == pytest.approx(7 * 7.5 * 1.06, abs=0.25)
    assert values["untrimmed_mv"] == pytest.approx(7 * 7.5, abs=0.25)


def test_unbracketed_gives_no_figure(bench):
    _, values, text = run(bench, "+searches=1", "+steps=8", "+low0=-20", "+high0=20", "+threshold0=8",
                          "+name0_zero_mv", "+offset=30")
    assert "zero_mv" not in values
    assert "not bracketed" in text


@pytest.mark.parametrize("args", [["+searches=1", "+threshold0=8", "+name0_a_mv"],
                                  ["+searches=1", "+low0=-1", "+high0=1", "+name0_a_mv"],
                                  ["+procedure=1"]])
def test_missing_arguments_fail(bench, args):
    code, values, _ = run(bench, *args)
    assert code != 0
    assert not any(name.endswith("_mv") for name in values)


def test_staircase_levels_with_stored_codes(bench):
    code, values, text = run(bench, "+offset_code=16", "+lsb_code=8", "+levels=16", "+level_step=7.5",
                             "+lsb_mv=7.5", "+offset=0.0")
    assert code == 0, text
    assert [values[f"code{k:02d}"] for k in range(16)] == list(range(16))


def test_staircase_follows_the_stored_offset_code(bench):
    # +4.5 mV of offset moves every code centre up by more than half an LSB, and code 13 brings
    # it back by 4.5 mV
    _, shifted, _ = run(bench, "+offset_code=16", "+levels=16", "+level_step=7.5", "+offset=4.5")
    _, trimmed, text = run(bench, "+offset_code=13", "+levels=16", "+level_step=7.5", "+offset=4.5")
    assert [shifted[f"code{k:02d}"] for k in range(16)] == [0] + list(range(15))
    assert [trimmed[f"code{k:02d}"] for k in range(16)] == list(range(16)), text


def test_staircase_needs_its_step(bench):
    code, values, _ = run(bench, "+levels=16")
    assert code != 0
    assert "code00" not in values
