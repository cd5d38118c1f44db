import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    out = tmp_path_factory.mktemp("level_search") / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(out), str(ROOT / "benches/tester/level_search.sv"),
                    str(ROOT / "tests/cases/level_search_tb.sv")], check=True)
    return out


def run(bench, *args):
    result = subprocess.run(["vvp", "-n", str(bench), *args], capture_output=True, text=True, timeout=60)
    return result.returncode, dict(re.findall(r"^(\w+) = ([-\d.]+)$", result.stdout, re.M)), result.stdout


def test_two_transitions(bench):
    code, values, _ = run(bench, "+searches=2", "+steps=8", "+low0=-80", "+high0=-25", "+threshold0=1",
                          "+name0_first_mv", "+low1=25", "+high1=80", "+threshold1=15", "+name1_last_mv",
                          "+lsb=7.3", "+offset=1.1")
    assert code == 0
    assert float(values["first_mv"]) == pytest.approx(-7 * 7.3 + 1.1, abs=0.25)
    assert float(values["last_mv"]) == pytest.approx(7 * 7.3 + 1.1, abs=0.25)


def test_offset_follows_trim(bench):
    code, values, _ = run(bench, "+searches=2", "+steps=8", "+settle=1", "+warmup=1", "+low0=-40", "+high0=40",
                          "+threshold0=8", "+trim0=10", "+name0_at10_mv", "+low1=-40", "+high1=40",
                          "+threshold1=8", "+trim1=20", "+name1_at20_mv", "+offset=-2.0", "+trim_step=1.5")
    assert code == 0
    assert float(values["at10_mv"]) == pytest.approx(-2.0 - 6 * 1.5, abs=0.4)
    assert float(values["at20_mv"]) == pytest.approx(-2.0 + 4 * 1.5, abs=0.4)


def test_single_search_waits_for_its_result(bench):
    code, values, _ = run(bench, "+searches=1", "+steps=8", "+low0=-20", "+high0=20", "+threshold0=8",
                          "+name0_zero_mv", "+offset=3.3")
    assert code == 0
    assert float(values["zero_mv"]) == pytest.approx(3.3, abs=0.2)


def test_unbracketed_gives_no_figure(bench):
    _, values, text = run(bench, "+searches=1", "+steps=8", "+low0=-20", "+high0=20", "+threshold0=8",
                          "+name0_zero_mv", "+offset=30")
    assert "zero_mv" not in values
    assert "not bracketed" in text


def test_missing_window_fails(bench):
    code, values, _ = run(bench, "+searches=1", "+threshold0=8")
    assert code != 0 or not values


def test_other_trims_need_settling(bench):
    code, values, text = run(bench, "+searches=2", "+steps=8", "+low0=-40", "+high0=40", "+threshold0=8",
                             "+trim0=10", "+name0_at10_mv", "+low1=-40", "+high1=40", "+threshold1=8",
                             "+trim1=20", "+name1_at20_mv")
    assert code != 0 and not values
    assert "settle" in text
