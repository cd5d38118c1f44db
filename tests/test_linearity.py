import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import linearity  # noqa: E402

STAND_IN = ROOT / "tests/cases/linearity_model.sv"


def ideal_edges(lsb=7.5, offset=0.0):
    return [offset + (k - 8) * lsb for k in range(1, 16)]


def ramp_of(edges, start=-70.0, stop=70.0, step=0.1):
    count = round((stop - start) / step) + 1
    points = []
    for index in range(count):
        level = start + index * step
        points.append((level, sum(1 for edge in edges if level >= edge)))
    return points


# transitions and linearity

def test_ramp_gives_the_transitions():
    edges = ideal_edges(offset=1.23)
    found = linearity.transitions(ramp_of(edges))
    assert len(found) == 15
    assert max(abs(a - b) for a, b in zip(found, edges)) <= 0.05 + 1e-9


def test_ideal_converter_is_linear():
    result = linearity.linearity(ideal_edges())
    assert result["inl_lsb"] == pytest.approx(0, abs=1e-9)
    assert result["dnl_lsb"] == pytest.approx(0, abs=1e-9)
    assert result["lsb_mv"] == pytest.approx(7.5)


def test_lsb_of_a_double_width_converter():
    assert linearity.linearity(ideal_edges(lsb=15.0))["lsb_mv"] == pytest.approx(15.0)


@pytest.mark.parametrize("shifts, inl", [({5: 0.4, 11: -0.6}, 0.6), ({5: -0.6, 11: 0.4}, 0.6),
                                         ({3: 0.2}, 0.2), ({9: -0.3}, 0.3)])
def test_inl_takes_the_worst_inner_transition(shifts, inl):
    edges = ideal_edges()
    for k, shift in shifts.items():
        edges[k - 1] += shift * 7.5
    assert linearity.linearity(edges)["inl_lsb"] == pytest.approx(inl)


def test_inl_is_taken_from_the_end_point_line():
    # the last transition 1.4 LSB late tilts the line, so every inner one lies below it
    edges = ideal_edges()
    edges[-1] += 1.4 * 7.5
    result = linearity.linearity(edges)
    assert result["lsb_mv"] == pytest.approx(7.5 * 15.4 / 14)
    assert result["inl_lsb"] == pytest.approx(13 * 0.1 / 1.1)


def test_dnl_of_one_wide_code():
    edges = ideal_edges()
    for k in range(6, 16):
        edges[k - 1] += 0.5 * 7.5
    result = linearity.linearity(edges)
    lsb = 7.5 * 14.5 / 14
    assert result["dnl_lsb"] == pytest.approx(1.5 * 7.5 / lsb - 1)


@pytest.mark.parametrize("edges", [ideal_edges()[:14], ideal_edges()[::-1]])
def test_garbled_transitions_fail(edges):
    with pytest.raises(linearity.BenchError):
        linearity.linearity(edges)


def test_ramp_that_misses_a_full_scale_code_fails():
    with pytest.raises(linearity.BenchError):
        linearity.transitions(ramp_of(ideal_edges(), stop=50.0))
    with pytest.raises(linearity.BenchError):
        linearity.transitions(ramp_of(ideal_edges(), start=-50.0))


def test_ramp_off_its_steps_fails():
    points = ramp_of(ideal_edges())
    points[100] = (points[100][0] + 0.05, points[100][1])
    with pytest.raises(linearity.BenchError):
        linearity.transitions(points)


def test_ramp_lines_are_read():
    text = "offset_code = 17\nramp -1.0000 7\nramp -0.9000 8\n"
    assert linearity.ramp_points(text) == [(-1.0, 7), (-0.9, 8)]


@pytest.mark.parametrize("text", ["offset_code = 17\n", "ramp -1.0000 7\nramp x 9\n", "ramp -1.0 7\nramp -0.9 8.5\n",
                                  "ramp -1.0 7\nramp -0.9\n"])
def test_missing_or_garbled_ramp_lines_fail(text):
    with pytest.raises(linearity.BenchError):
        linearity.ramp_points(text)


def test_garbled_bisection_lines_fail():
    with pytest.raises(linearity.BenchError):
        linearity.middles_of("middle 8 20 -0.5\nmiddle 8 21\n")
    with pytest.raises(linearity.BenchError):
        linearity.spans_of("offset_code = 16\n")


def test_transition_at_the_window_edge_fails():
    assert linearity.middles_of("middle 8 20 -0.5\n") == {8: {20: -0.5}}
    with pytest.raises(linearity.BenchError):
        linearity.middles_of(f"middle 8 20 {-linearity.WINDOW_MV + 0.02}\n")
    with pytest.raises(linearity.BenchError):
        linearity.spans_of(f"span 16 3 -60.1 {linearity.WINDOW_MV - 0.02}\n")


# optimum codes and the counts

def test_best_offset_code_is_the_least_offset():
    assert linearity.best_offset_code({19: -2.0, 20: -0.5, 21: 0.9, 22: 2.4, 23: 3.9}) == 20
    assert linearity.best_offset_code({19: -2.4, 20: -0.9, 21: 0.5, 22: 2.0, 23: 3.5}) == 21


def test_best_code_at_an_inner_edge_fails():
    with pytest.raises(linearity.BenchError):
        linearity.best_offset_code({19: 0.1, 20: 1.6, 21: 3.1})
    assert linearity.best_offset_code({29: -3.0, 30: -1.5, 31: -0.2}) == 31


def test_best_lsb_code_is_nearest_the_ideal():
    spans = {code: (-52.5 * (1 + 0.015 * (code - 5)), 52.5 * (1 + 0.015 * (code - 5))) for code in range(16)}
    assert linearity.best_lsb_code(spans) == 5
    sparse = {code: spans[code] for code in (4, 5, 6, 8, 12)}
    assert linearity.best_lsb_code(sparse) == 5
    with pytest.raises(linearity.BenchError):
        linearity.best_lsb_code({code: spans[code] for code in (5, 6, 8, 12)})


def test_summary_counts_beyond_one_code():
    result = linearity.summary({"single": [(0, 0), (2, 0), (1, 3), (3, 1)], "median": [(1, 0), (0, 2)]})
    assert result["single_parts"] == 4 and result["median_parts"] == 2
    assert result["single_parts_beyond_one_code"] == 2 and result["median_parts_beyond_one_code"] == 0
    assert result["single_worst_offset_codes"] == 3 and result["median_worst_offset_codes"] == 1
    assert result["single_lsb_beyond_one_code"] == 1 and result["median_lsb_beyond_one_code"] == 1


def test_parts_are_drawn_from_a_fixed_seed():
    parts = linearity.draw_parts()
    assert parts == linearity.draw_parts() and len(parts) >= 100
    assert all(-24.6 <= offset <= 15.4 and 0.88 <= lsb <= 1.12 for offset, lsb in parts)
    assert min(offset for offset, _ in parts) < -20 and max(offset for offset, _ in parts) > 11


# the testbench on the stand-in model

@pytest.fixture(scope="module")
def programs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("linearity")
    return (linearity.compile_top(str(folder), str(STAND_IN), median=False, root=str(ROOT)),
            linearity.compile_top(str(folder), str(STAND_IN), median=True, root=str(ROOT)))


def parameters(tmp_path, text="lsb_mv 7.5\n"):
    path = tmp_path / "stand_in.params"
    path.write_text(text)
    return str(path)


def test_trimmed_ramp_of_a_linear_model(programs, tmp_path):
    result = linearity.trimmed_linearity(programs[0], parameters(tmp_path), str(tmp_path))
    assert result["offset_code"] == 16 and result["lsb_code"] == 8
    assert result["inl_lsb"] < 0.02
    assert result["lsb_mv"] == pytest.approx(7.5, abs=0.02)


def test_trimmed_ramp_finds_a_shifted_transition(programs, tmp_path):
    path = parameters(tmp_path, "lsb_mv 7.5\nshift5 0.3\nshift11 -0.45\n")
    result = linearity.trimmed_linearity(programs[0], path, str(tmp_path))
    assert result["inl_lsb"] == pytest.approx(0.45, abs=0.02)
    assert result["dnl_lsb"] == pytest.approx(0.45, abs=0.02)


def test_procedure_trims_a_model_with_an_offset(programs, tmp_path):
    path = parameters(tmp_path, "lsb_mv 7.2\noffset_mv 6.1\n")
    result = linearity.trimmed_linearity(programs[0], path, str(tmp_path))
    assert result["offset_code"] == 12
    assert result["lsb_code"] == 11
    assert abs(result["first_mv"] + result["last_mv"]) / 2 < 0.75


def test_optimum_of_a_known_part(programs, tmp_path):
    path = parameters(tmp_path)
    best_lsb, offsets = linearity.optimum(programs[0], path, (-7.1, 1.06), [0, 8])
    # LSB 7.95 mV at code 8, 1.5 % a code: code 4 gives 7.47 mV
    assert best_lsb == 4
    # trim steps of 1.5 mV scaled by the LSB code, against 7.1 mV
    assert offsets == {0: 21, 8: 20}


@pytest.mark.parametrize("median", [False, True])
def test_procedures_without_noise_land_on_the_optimum(programs, tmp_path, median):
    path = parameters(tmp_path)
    part = (9.4, 0.97)
    offset_code, lsb_code = linearity.procedure_in_noise(programs[median], path, part, 0.0, 1, median)
    best_lsb, offsets = linearity.optimum(programs[0], path, part, [lsb_code])
    assert abs(lsb_code - best_lsb) <= 1
    assert offset_code == offsets[lsb_code]


def test_median_beats_a_single_search_in_noise(programs, tmp_path):
    path = parameters(tmp_path)
    parts = linearity.draw_parts(16)
    result = linearity.noise_study(programs[0], programs[1], path, 4500.0, parts, str(tmp_path / "parts.log"))
    assert result["single_parts"] == result["median_parts"] == 16
    # 0 against 5 of 16 with these seeds
    assert result["median_parts_beyond_one_code"] + 3 <= result["single_parts_beyond_one_code"]
    assert len((tmp_path / "parts.log").read_text().splitlines()) == 17


def test_unreadable_parameters_fail(programs, tmp_path):
    with pytest.raises(linearity.BenchError):
        linearity.trimmed_linearity(programs[0], parameters(tmp_path, "lsb_mv seven\n"), str(tmp_path))
    with pytest.raises(linearity.BenchError):
        linearity.trimmed_linearity(programs[0], str(tmp_path / "missing.params"), str(tmp_path))


def test_model_source_that_does_not_compile_fails(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module necstep_model (input logic clk);\n")
    with pytest.raises(linearity.BenchError):
        linearity.compile_top(str(tmp_path), str(broken), median=False, root=str(ROOT))


def test_median_tester_refuses_an_even_count(programs, tmp_path):
    arguments = linearity.PROCEDURE + ["+reads=8", "+repeats=8", "+model_noise_uv=0"]
    with pytest.raises(linearity.BenchError):
        linearity.simulate(programs[1], parameters(tmp_path), arguments)


def test_circuit_fault_applies_to_the_tdc(tmp_path):
    patch = ROOT / "tests/faults/circuit_last_stage_bias.patch"
    assert patch.read_text().startswith("Deliberate test bug")
    shutil.copytree(ROOT / "cells", tmp_path / "cells")
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=tmp_path, check=True)
    text = (tmp_path / "cells/tdc.spice").read_text()
    assert "xchain15 vdd vss tap14 tap15 vbp vbn tdc_stage" in text
    assert "xchainb15 vdd vss comp14 comp15 vbp vbn tdc_stage" in text
