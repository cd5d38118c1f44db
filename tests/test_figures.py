import math
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import figures  # noqa: E402


def log(values):
    return "\n".join(f"{name}              =  {value:e} targ= 1e-9 trig= 0" for name, value in values.items())


def staircase_log(codes):
    return log({f"code{k:02d}": float(code) for k, code in enumerate(codes)})


def test_staircase_exact():
    values = figures.read_values(staircase_log(range(16)))
    assert figures.staircase(values) == {
        "code_errors": 0, "nonmonotonic": 0, "missing_codes": 0, "max_error_lsb": 0}


def test_staircase_swapped_pair():
    codes = list(range(16))
    codes[5], codes[6] = 6, 5
    result = figures.staircase(figures.read_values(staircase_log(codes)))
    assert result == {"code_errors": 2, "nonmonotonic": 1, "missing_codes": 0, "max_error_lsb": 1}


def test_staircase_missing_and_far():
    codes = list(range(16))
    codes[15] = 14
    codes[0] = 3
    result = figures.staircase(figures.read_values(staircase_log(codes)))
    assert result["missing_codes"] == 2
    assert result["max_error_lsb"] == 3
    assert result["nonmonotonic"] == 1


def test_staircase_garbled_fails():
    text = staircase_log(range(16)).replace("code07              =  7.000000e+00", "code07 = 7.5")
    with pytest.raises(figures.FigureError):
        figures.staircase(figures.read_values(text))


def test_staircase_missing_fails():
    text = "\n".join(line for line in staircase_log(range(16)).splitlines() if not line.startswith("code09"))
    with pytest.raises(figures.FigureError):
        figures.staircase(figures.read_values(text))


def test_transfer_lsb():
    result = figures.transfer(figures.read_values(log({"first_mv": -52.5, "last_mv": 52.5})))
    assert result["lsb_mv"] == pytest.approx(7.5)


def test_transfer_swapped_fails():
    with pytest.raises(figures.FigureError):
        figures.transfer(figures.read_values(log({"first_mv": 52.5, "last_mv": -52.5})))


def ta_values(gain_of_step, offset=3.0, spacing_ps=7.0, k_ps_mv=0.8):
    """Skews in seconds of pairs spaced spacing_ps apart, 0.2 ps off centre, made by K ps/mV."""
    values = {}
    for step, gain in gain_of_step.items():
        skew = spacing_ps * step
        values[f"in_p{step}"] = (skew + 0.2) * 1e-12
        values[f"in_m{step}"] = (-skew + 0.2) * 1e-12
        values[f"out_p{step}"] = (gain * skew + offset) * 1e-12
        values[f"out_m{step}"] = (-gain * skew + offset) * 1e-12
    widest = max(gain_of_step)
    values[f"volt_p{widest}"] = spacing_ps * widest / k_ps_mv * 1e-3
    values[f"volt_m{widest}"] = -spacing_ps * widest / k_ps_mv * 1e-3
    return values


def test_ta_gain_known():
    result = figures.ta(ta_values({1: 8.0, 3: 8.0, 4: 8.0}))
    assert result["gain_min"] == pytest.approx(8.0)
    assert result["gain_max"] == pytest.approx(8.0)
    assert result["pairs_judged"] == 2
    assert result["reach_ps"] == pytest.approx(21.2)


@pytest.mark.parametrize("order", [(7.0, 9.0), (9.0, 7.0)])
def test_ta_picks_worst_both_orders(order):
    result = figures.ta(ta_values({1: order[0], 3: order[1], 4: order[1]}))
    assert result["gain_min"] == pytest.approx(7.0)
    assert result["gain_max"] == pytest.approx(9.0)
    assert result["gain_centre"] == pytest.approx(order[0])


def test_ta_pairs_beyond_25ps_are_not_judged():
    # the pair at 28 ps has a gain of 4, and the chord at 25 ps lies between 8 and 4
    result = figures.ta(ta_values({1: 8.0, 3: 8.0, 4: 4.0}))
    assert result["gain_max"] == pytest.approx(8.0)
    assert 4.0 < result["gain_25ps"] < 8.0
    assert result["gain_min"] == pytest.approx(result["gain_25ps"])


def test_ta_must_reach_25ps():
    with pytest.raises(figures.FigureError, match="reaches"):
        figures.ta(ta_values({1: 8.0, 2: 8.0, 3: 8.0}))


def test_ta_k_from_widest_step():
    assert figures.ta(ta_values({1: 8.0, 3: 8.0, 4: 8.0}, k_ps_mv=0.4))["k_ps_mv"] == pytest.approx(0.4)
    assert figures.ta(ta_values({1: 8.0, 3: 8.0, 4: 8.0}, k_ps_mv=0.8))["k_ps_mv"] == pytest.approx(0.8)


def test_ta_swapped_edges_fails():
    values = ta_values({1: 8.0, 4: 8.0})
    values["in_p1"], values["in_m1"] = values["in_m1"], values["in_p1"]
    with pytest.raises(figures.FigureError):
        figures.ta(values)


def test_ta_sign_of_output():
    values = ta_values({1: 8.0, 4: 8.0})
    values["out_p1"], values["out_m1"] = values["out_m1"], values["out_p1"]
    assert figures.ta(values)["gain_min"] == pytest.approx(-8.0)


@pytest.mark.parametrize("order", [(6.0, 8.8), (8.8, 6.0)])
def test_ta_core_error_is_the_worst_chord_both_orders(order):
    # chords of 6 and 8.8 lie 25 % and 10 % from 8, so the error is 25 % whichever comes first
    result = figures.ta_core(ta_values({1: order[0], 3: order[1], 4: order[1]}))
    assert result["gain_error_pct"] == pytest.approx(25.0)


def test_ta_core_error_of_a_double_gain():
    assert figures.ta_core(ta_values({1: 16.0, 3: 16.0, 4: 16.0}))["gain_error_pct"] == pytest.approx(100.0)
    assert figures.ta_core(ta_values({1: 8.0, 3: 8.0, 4: 8.0}))["gain_error_pct"] == pytest.approx(0.0)


def test_ta_core_swapped_output_is_far_off():
    values = ta_values({1: 8.0, 3: 8.0, 4: 8.0})
    values["out_p1"], values["out_m1"] = values["out_m1"], values["out_p1"]
    assert figures.ta_core(values)["gain_error_pct"] == pytest.approx(200.0)


def test_command_fails_on_missing_file(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "figures.py"), "ta",
                             str(tmp_path / "absent.log")], capture_output=True, text=True)
    assert result.returncode != 0


def test_repeated_measure_with_other_value_fails():
    with pytest.raises(figures.FigureError):
        figures.read_values("first_mv = 1\nfirst_mv = 2\n")


def write_ramp(path, ramp, taus, steps=4000, stop=None):
    import math as m
    stop = stop or ramp + 20e-6
    with open(path, "w") as handle:
        for k in range(steps + 1):
            t = stop * k / steps
            supply = 1.2 * min(1.0, t / ramp)
            cols = [supply] + [10e-6 * (1 - m.exp(-max(0.0, t - ramp) / tau)) + (1e-6 if tau == 0 else 0)
                               for tau in taus]
            handle.write(" ".join(f"{t:.6e} {value:.6e}" for value in cols) + "\n")


def test_settle_known_exponential(tmp_path):
    # 2 % band of an exponential that starts at the end of the ramp: ln(50) tau after it
    path = tmp_path / "r.dat"
    write_ramp(path, 1e-6, [0.5e-6, 1e-6, 0.2e-6, 0.1e-6])
    rows = figures.read_columns(path, 5)
    expected = 1e-6 * math.log(50)
    assert figures.settle_time(rows) == pytest.approx(expected, rel=0.02)


@pytest.mark.parametrize("taus", [[2e-6, 0.1e-6, 0.1e-6, 0.1e-6], [0.1e-6, 0.1e-6, 0.1e-6, 2e-6]])
def test_settle_takes_slowest_in_either_order(tmp_path, taus):
    path = tmp_path / "r.dat"
    write_ramp(path, 1e-6, taus, stop=30e-6)
    expected = 2e-6 * math.log(50)
    assert figures.settle_time(figures.read_columns(path, 5)) == pytest.approx(expected, rel=0.02)


def test_startup_folder_and_garbled(tmp_path):
    write_ramp(tmp_path / "startup_1us.dat", 1e-6, [0.5e-6] * 4)
    write_ramp(tmp_path / "startup_100us.dat", 100e-6, [1e-6] * 4, stop=130e-6)
    result = figures.startup(str(tmp_path))
    assert result["settle_us"] == pytest.approx(math.log(50), rel=0.02)
    (tmp_path / "startup_1us.dat").write_text("0 1 2\n")
    with pytest.raises(figures.FigureError):
        figures.startup(str(tmp_path))
    (tmp_path / "startup_1us.dat").unlink()
    with pytest.raises(OSError):
        figures.startup(str(tmp_path))


def codes_log(codes):
    return figures.read_values(log({f"code{k:02d}": float(code) for k, code in enumerate(codes)}))


def test_overrange_clean_and_stale():
    assert figures.overrange(codes_log([8, 15, 15, 8, 0, 0, 8])) == {"wrong_codes": 0}
    # a stale code after the over-range and a fold-back on the negative side
    assert figures.overrange(codes_log([8, 15, 15, 15, 0, 9, 8])) == {"wrong_codes": 2}


def test_step_references_either_way():
    assert figures.step(codes_log([1, 14, 15, 1, 0, 14])) == {"wrong_codes": 0}
    assert figures.step(codes_log([1, 14, 15, 2, 0, 13])) == {"wrong_codes": 2}
    assert figures.step(codes_log([2, 13, 15, 2, 0, 13])) == {"wrong_codes": 0}


def test_step_missing_code_fails():
    with pytest.raises(figures.FigureError):
        figures.step(codes_log([1, 14, 15, 1, 0]))


def test_startup_needs_three_currents(tmp_path):
    write_ramp(tmp_path / "startup_1us.dat", 1e-6, [0.5e-6] * 2)
    write_ramp(tmp_path / "startup_100us.dat", 100e-6, [1e-6] * 2, stop=130e-6)
    with pytest.raises(figures.FigureError):
        figures.startup(str(tmp_path))


def test_settle_counts_from_the_end_of_the_ramp_not_its_start(tmp_path):
    # a current that follows the supply settles when the ramp ends, not at its 90 % point
    path = tmp_path / "r.dat"
    with open(path, "w") as handle:
        for k in range(2001):
            t = 130e-6 * k / 2000
            supply = 1.2 * min(1.0, t / 100e-6)
            handle.write(" ".join(f"{t:.6e} {value:.6e}" for value in [supply] + [supply * 1e-5] * 3) + "\n")
    assert figures.settle_time(figures.read_columns(path)) == pytest.approx(0.0, abs=0.2e-6)
