import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import converter  # noqa: E402

HEADER = """* ss_cold sample 2
.lib /kit/cornerMOSlv.lib mos_ss_mismatch
.option seed=2
.temp -40
.param vdd=1.08
"""


def test_search_conditions_keep_sample():
    text = converter.at_search_conditions(HEADER)
    assert ".temp 27" in text and ".param vdd=1.2" in text
    assert ".option seed=2" in text and "mos_ss_mismatch" in text
    assert "-40" not in text and "1.08" not in text


def test_header_without_temperature_fails():
    with pytest.raises(converter.BenchError):
        converter.at_search_conditions(HEADER.replace(".temp -40\n", ""))


def test_codes_of_finished_run():
    values = {"offset_code": 21.0, "lsb_code": 9.0, "tester_conversions": 44.0}
    assert converter.codes_of(values) == (21, 9)


@pytest.mark.parametrize("values", [
    {"offset_code": 21.0, "lsb_code": 9.0},
    {"offset_code": 21.5, "lsb_code": 9.0, "tester_conversions": 44.0},
    {"offset_code": 32.0, "lsb_code": 9.0, "tester_conversions": 44.0},
    {"offset_code": 3.0, "lsb_code": 16.0, "tester_conversions": 44.0},
    {"lsb_code": 9.0, "tester_conversions": 44.0},
])
def test_unfinished_or_garbled_codes_fail(values):
    with pytest.raises(converter.BenchError):
        converter.codes_of(values)


@pytest.mark.parametrize("offset, error", [(-0.5, 0), (0.7, 0), (2.0, 1), (-2.0, 1), (3.1, 2)])
def test_step_and_error_known(offset, error):
    step, found = converter.step_and_error(offset, offset + 1.5, 20, 21)
    assert step == pytest.approx(1.5)
    assert found == error


def test_step_from_lower_neighbour():
    step, found = converter.step_and_error(2.0, 2.0 - 1.5, 31, 30)
    assert step == pytest.approx(1.5)
    assert found == 1


@pytest.mark.parametrize("landed, neighbour, error", [(-0.1, -0.1, 0), (0.6, -0.2, 1), (-0.5, -0.6, 0)])
def test_dead_or_reversed_step_compares_the_two_codes(landed, neighbour, error):
    step, found = converter.step_and_error(landed, neighbour, 20, 21)
    assert step <= 0
    assert found == error


def test_need_reports_a_missing_search():
    values = converter.figures.read_values("landed_mv = -1.25\ntester_conversions = 18\n")
    assert converter.need(values, "landed_mv") == -1.25
    with pytest.raises(converter.BenchError):
        converter.need(values, "neighbour_mv")


def test_tester_body_lists_every_search():
    searches = [converter.Search("a_mv", -6, 6, 8), converter.Search("b_mv", -6, 6, 8, trim=18),
                converter.Search("c_mv", -20.5, -4.5, 8, trim=16, lsb=8)]
    body = converter.stored_body("/root", 17, 11, searches, 5, cal=True)
    assert '"+searches=3"' in body and '"+trim1=18"' in body and '"+low2=-20.500"' in body
    assert '"+high2=-4.500"' in body and '"+lsb2=8"' in body and '"+offset_code=17"' in body
    assert '"/root/build/tester/tester_cosim.vvp"' in body
    assert "vcal cal 0 {vdd*1}" in body and "bsource_cal_p" in body and "vsource_p source_p 0 0.7" in body
    assert "stop when v(finished)" in body


def test_signal_inputs_when_cal_is_low():
    body = converter.stored_body("/root", 16, 8, [converter.Search("a_mv", -6, 6, 8)], 5, cal=False)
    assert "vcal cal 0 {vdd*0}" in body and "bsource_p source_p" in body and "vsource_cal_p" in body


def test_transient_covers_the_procedure_and_searches():
    searches = [converter.Search("a_mv", -6, 6, 8), converter.Search("b_mv", -6, 6, 8, lsb=8)]
    assert converter.conversions(searches, 5, True) >= 45 + 2 * 5 + 2
    assert converter.conversions([], 5, False) >= 2


def test_empty_window_fails():
    with pytest.raises(converter.BenchError):
        converter.Search("a_mv", 3, 3, 8)


@pytest.mark.parametrize("line", [
    "$root/build/logic/necstep.vvp: Unable to open input file.",
    "Instance: atester   Message: Warning: mismatched XSPICE/co-simulator input counts: 19/0.",
    "tester: more than 512 conversions",
    "Error: unknown subckt: x1 a b nokit_inv",
])
def test_cosim_and_spice_failures_are_caught(line):
    assert converter.re.search(converter.COSIM_FAILURE, "Circuit: trim search\n" + line + "\n")


def test_clean_log_passes():
    assert not converter.re.search(converter.COSIM_FAILURE, "Circuit: procedure\noffset_code = 17\n")


@pytest.mark.parametrize("landed, reference, low, high", [
    (28, 16, -43.0, 7.0),
    (4, 16, -7.0, 43.0),
    (16, 17, -15.25, 18.25),
    (15, 16, -15.25, 18.25),
])
def test_reference_window_follows_the_trim_steps(landed, reference, low, high):
    assert converter.reference_window(landed) == pytest.approx((reference, low, high))


def test_unbracketed_report_is_no_failure():
    log = "Circuit: offsets\nnot bracketed: reference_mv, from -35.000 to -1.000 mV\nlanded_mv = 0.4\n"
    assert not converter.re.search(converter.COSIM_FAILURE, log)


def test_staircase_levels_lengthen_the_run():
    searches = [converter.Search("first_mv", -64, -40, 1), converter.Search("last_mv", 40, 64, 15)]
    plain = converter.stored_body("/root", 16, 8, searches, 5, cal=False)
    body = converter.stored_body("/root", 16, 8, searches, 5, cal=False, levels=16)
    assert '"+levels=16"' in body and '"+level_step=7.5"' in body and "+levels" not in plain
    assert converter.conversions(searches, 5, False, levels=16) >= converter.conversions(searches, 5, False) + 16


class FakeContext:
    def __init__(self, corner_log):
        self.root = "/root"
        self.corner_log = corner_log

    def procedure(self):
        return 17, 10

    def at_corner(self, name, body):
        return converter.figures.read_values(self.corner_log)


CODES = "".join(f"code{k:02d} = {k}\n" for k in range(16))


def test_staircase_figures_with_its_lsb():
    result = converter.staircase(FakeContext(CODES + "first_mv = -52.0\nlast_mv = 53.4\n"))
    assert result["code_errors"] == 0 and result["missing_codes"] == 0
    assert result["lsb_mv"] == pytest.approx(105.4 / 14)
    assert (result["offset_code"], result["lsb_code"]) == (17, 10)


def test_staircase_without_an_outer_transition_keeps_its_codes(capsys):
    result = converter.staircase(FakeContext(CODES + "first_mv = -52.0\n"))
    assert "lsb_mv" not in result and result["nonmonotonic"] == 0
    assert "lsb_mv is not measured" in capsys.readouterr().err


def test_staircase_with_a_code_missing_fails():
    with pytest.raises(converter.figures.FigureError):
        converter.staircase(FakeContext(CODES.replace("code07 = 7\n", "")))


@pytest.fixture
def corner_environment(tmp_path, monkeypatch):
    (tmp_path / "header.sp").write_text(HEADER)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.sp"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))


def test_finish_prints_figures_and_cpu_time(corner_environment, capsys):
    assert converter.finish("x.py", lambda context: {"lsb_mv": 7.5}) == 0
    printed = converter.figures.read_values(capsys.readouterr().out)
    assert printed["lsb_mv"] == 7.5 and "cpu_s" in printed


def test_finish_fails_on_a_bench_error_and_on_its_own_errors(corner_environment, capsys):
    def failing(context):
        raise converter.BenchError("not bracketed")

    def own(context):
        raise ValueError("garbled")

    assert converter.finish("x.py", failing) == 1
    assert converter.finish("x.py", own, (ValueError,)) == 1
    assert "x.py: garbled" in capsys.readouterr().err
    with pytest.raises(ValueError):
        converter.finish("x.py", own)


def test_redefined_subcircuit_fails():
    log = "Warning: redefinition of .subckt core, ignored\nlsb_mv = 7.5\n"
    with pytest.raises(converter.BenchError, match="core"):
        converter.values_of("staircase", log)
    assert converter.values_of("staircase", "lsb_mv = 7.5\n")["lsb_mv"] == 7.5


def test_no_bench_includes_the_core_schematic():
    benches = [path for path in (ROOT / "benches").rglob("*") if path.suffix in (".sp", ".inc", ".py")]
    assert benches
    for path in benches:
        assert "cells/core.spice" not in path.read_text(), path


def test_wide_mode_follows_the_harness():
    body = converter.stored_body("/root", 17, 10, [], 5, cal=False, levels=16, level_step=converter.WIDE_STEP_MV)
    wide = converter.in_wide_mode(body)
    assert '"+level_step=10.0"' in wide
    assert wide.index(".include benches/harness.inc") < wide.index(".param wide_mode=1")
    with pytest.raises(converter.BenchError):
        converter.in_wide_mode(".include cells/necstep.spice\n")


def test_full_scale_run_is_wide_at_80_mv():
    body = converter.full_scale_body(17, 10)
    assert ".param trim_code=17 lsb_code=10" in body and "vlevel level 0 0.0800" in body
    assert body.count("rise=3") == 3 and body.rstrip().endswith(".param wide_mode=1")


FULL_SCALE = "root_stop_s = 3.2e-08\ncore_stop_s = 3.18e-08\ntimeout_s = 3.25e-08\n"


def test_timeout_margin_after_the_stop():
    margins = converter.timeout_margins(converter.figures.read_values(FULL_SCALE))
    assert margins["timeout_margin_ps"] == pytest.approx(500.0)
    assert margins["core_stop_margin_ps"] == pytest.approx(700.0)


def test_timeout_before_the_stop_is_negative():
    log = "root_stop_s = 3.25e-08\ncore_stop_s = 3.2e-08\ntimeout_s = 3.22e-08\n"
    margins = converter.timeout_margins(converter.figures.read_values(log))
    assert margins["timeout_margin_ps"] == pytest.approx(-300.0)
    assert margins["core_stop_margin_ps"] == pytest.approx(200.0)


@pytest.mark.parametrize("log", [
    "root_stop_s = 3.2e-08\ntimeout_s = 3.25e-08\n",
    "root_stop_s = 2.2e-08\ncore_stop_s = 2.18e-08\ntimeout_s = 3.25e-08\n",
    "root_stop_s = 3.2e-08\ncore_stop_s = 3.18e-08\ntimeout_s = 3.6e-08\n",
])
def test_timeout_margin_of_a_missing_or_foreign_edge_fails(log):
    with pytest.raises(converter.BenchError):
        converter.timeout_margins(converter.figures.read_values(log))


def test_stretch_figures_and_margin():
    result = converter.stretch(FakeContext(CODES + "first_mv = -70.5\nlast_mv = 69.5\n" + FULL_SCALE))
    assert result["missing_codes"] == 0 and result["nonmonotonic"] == 0
    assert result["lsb_mv"] == pytest.approx(10.0)
    assert result["timeout_margin_ps"] == pytest.approx(500.0)


def test_stretch_without_a_timeout_keeps_its_codes(capsys):
    result = converter.stretch(FakeContext(CODES.replace("code15 = 15", "code15 = 14") + "first_mv = -70.0\n"))
    assert result["missing_codes"] == 1 and "lsb_mv" not in result and "timeout_margin_ps" not in result
    assert "timeout_margin_ps is not measured" in capsys.readouterr().err
