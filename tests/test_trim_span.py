import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import model_blocks  # noqa: E402
import trim_span  # noqa: E402

NOMINAL = [1.5, 3.0, 6.0, 12.0, 24.0]


def input_of(skew_ps):
    # the amplifier's map read backwards: mV at code 16 for an output skew in ps, gently bent
    return 0.125 * skew_ps + 4e-8 * skew_ps ** 3 - 0.4


def skew_of(level_mv):
    low, high = -2000.0, 2000.0
    for _ in range(100):
        middle = (low + high) / 2
        if input_of(middle) < level_mv:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def move_of(code, bit_weights):
    return sum(weight for bit, weight in enumerate(bit_weights) if code >> bit & 1) - bit_weights[4]


def results_for(bit_weights, map_mv=trim_span.MAP_MV):
    results = []
    for level in map_mv:
        results.append({"conversion": model_blocks.Conversion("level", level), "level_mv": level,
                        "dt_out_ps": skew_of(level), "over_pos": 0, "over_neg": 0})
    zero = input_of(skew_of(0.0))
    for code in trim_span.CODES:
        # code c at zero input looks like code 16 at the input that cancels its move
        skew = skew_of(zero - move_of(code, bit_weights))
        results.append({"conversion": model_blocks.Conversion("trim", 0.0, trim=code), "level_mv": 0.0,
                        "dt_out_ps": skew, "over_pos": 0, "over_neg": 0})
    return results


def test_nominal_weights_read_back():
    result = trim_span.weights(trim_span.moves(results_for(NOMINAL)))
    assert result["span_mv"] == pytest.approx(46.5, abs=0.02)
    assert result["code0_mv"] == pytest.approx(-24.0, abs=0.02)
    assert result["code31_mv"] == pytest.approx(22.5, abs=0.02)
    for bit, weight in enumerate(NOMINAL):
        assert result[f"bit{bit}_mv"] == pytest.approx(weight, abs=0.02)
    assert result["least_carry_mv"] == pytest.approx(1.5, abs=0.02)


def test_light_bits_read_back():
    # the weights measured on the drawn core before its trim was resized
    light = [0.55, 2.39, 4.97, 8.64, 16.71]
    result = trim_span.weights(trim_span.moves(results_for(light)))
    assert result["span_mv"] == pytest.approx(sum(light), abs=0.02)
    assert result["bit0_mv"] == pytest.approx(0.55, abs=0.02)
    assert result["least_carry_mv"] == pytest.approx(16.71 - sum(light[:4]), abs=0.02)


@pytest.mark.parametrize("bit_weights, least", [
    ([1.5, 3.0, 6.0, 12.0, 20.0], 20.0 - 22.5),
    ([1.5, 1.0, 6.0, 12.0, 24.0], 1.0 - 1.5),
])
def test_least_carry_either_bit(bit_weights, least):
    result = trim_span.weights(trim_span.moves(results_for(bit_weights)))
    assert result["least_carry_mv"] == pytest.approx(least, abs=0.02)


def test_map_reads_a_cubic_exactly():
    points = [(x, 0.1 * x - 2e-4 * x * x + 3e-6 * x ** 3) for x in (-300.0, -200.0, -90.0, 0.0, 110.0, 200.0, 320.0)]
    for skew in (-300.0, -250.0, -5.0, 47.0, 250.0, 320.0):
        assert trim_span.read_map(points, skew) == pytest.approx(0.1 * skew - 2e-4 * skew ** 2 + 3e-6 * skew ** 3)


def test_missing_code_fails():
    results = [result for result in results_for(NOMINAL) if result["conversion"].trim != 23]
    with pytest.raises(trim_span.SpanError):
        trim_span.weights(trim_span.moves(results))


def test_flagged_conversion_fails():
    results = results_for(NOMINAL)
    results[-1]["over_neg"] = 1
    with pytest.raises(trim_span.SpanError):
        trim_span.moves(results)


def test_unmeasured_output_fails():
    results = results_for(NOMINAL)
    results[2]["dt_out_ps"] = None
    with pytest.raises(trim_span.SpanError):
        trim_span.moves(results)


def test_map_that_falls_fails():
    results = results_for(NOMINAL)
    results[1]["dt_out_ps"], results[2]["dt_out_ps"] = results[2]["dt_out_ps"], results[1]["dt_out_ps"]
    with pytest.raises(trim_span.SpanError):
        trim_span.moves(results)


def test_code_beyond_the_map_fails():
    heavy = [1.5, 3.0, 6.0, 12.0, 60.0]
    with pytest.raises(trim_span.SpanError):
        trim_span.moves(results_for(heavy))


def test_trim_pins_go_through_buffers():
    body = model_blocks.block_body(trim_span.SCHEDULE, "x.raw", buffered_trims=True)
    for bit in range(5):
        assert f"xtrim_buffer{bit} t{bit} trim_source{bit} vdd vss sg13g2_buf_1" in body
        assert f"vt{bit} trim_source{bit} 0 pwl(" in body
        assert f"vt{bit} t{bit} 0" not in body


def test_block_runs_drive_trim_pins_directly():
    body = model_blocks.block_body(trim_span.SCHEDULE, "x.raw")
    for bit in range(5):
        assert f"vt{bit} t{bit} 0 pwl(" in body
    assert "xtrim_buffer" not in body
