import array
import math
import pathlib
import re
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402
import model_blocks  # noqa: E402

KNOWN = ROOT / "tests" / "cases" / "model_known.params"
SOURCES = [ROOT / source for source in model.SOURCES]


# the model's equations in Python, for known answers

def known_parameters():
    return model_blocks.read_parameters(KNOWN)


def skew_in(p, v_mv, trim=16, lsb=8):
    ratio = 1 + p["lsb_current_step"] * (lsb - 8)
    k = p["k_ps_mv"] * ratio ** -p["k_exponent"]
    x = v_mv - (p["offset_mv"] + p["offset_slope_mv"] * (lsb - 8))
    trim_skew = sum(p[f"trim_step{bit}_ps"] * (((trim >> bit) & 1) - (1 if bit == 4 else 0)) for bit in range(5))
    limit = p["bend_limit_mv"]
    bent = max(-limit, min(limit, x))
    shape = bent * (1 + p["bend2_per_mv"] * bent + p["bend3_per_mv2"] * bent * bent)
    slope = 1 + 2 * p["bend2_per_mv"] * bent + 3 * p["bend3_per_mv2"] * bent * bent
    return k * (shape + slope * (x - bent)) - trim_skew


def skew_out(p, dt_in):
    return p["amp_offset_ps"] + 2 * p["tau_ps"] * math.atanh(dt_in / p["t_off_ps"])


def expected_transition(p, transition, trim=16, lsb=8):
    low, high = -100.0, 100.0
    for _ in range(80):
        middle = (low + high) / 2
        if skew_out(p, skew_in(p, middle, trim, lsb)) > p[f"threshold{transition:02d}_ps"]:
            high = middle
        else:
            low = middle
    return (low + high) / 2


# simulators

@pytest.fixture(scope="module")
def icarus(tmp_path_factory):
    binary = tmp_path_factory.mktemp("icarus") / "transitions.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, SOURCES)], check=True)
    return ["vvp", "-n", str(binary)]


@pytest.fixture(scope="module")
def verilator(tmp_path_factory):
    folder = tmp_path_factory.mktemp("verilator")
    subprocess.run(["verilator", "--binary", "--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style",
                    "--timescale", "1ps/1ps", "--top-module", "model_transitions", "--Mdir", str(folder),
                    "-o", "transitions", *map(str, SOURCES)], check=True, capture_output=True)
    return [str(folder / "transitions")]


def simulate(command, parameters, *arguments):
    return subprocess.run(command + [f"+model_params={parameters}", *arguments], capture_output=True, text=True,
                          timeout=120)


def transitions_of(result):
    assert result.returncode == 0, result.stdout + result.stderr
    return model.read_transitions(result.stdout)


@pytest.mark.parametrize("simulator", ["icarus", "verilator"])
@pytest.mark.parametrize("trim, lsb", [(16, 8), (20, 8), (3, 8), (16, 0), (27, 15)])
def test_model_transitions_known(request, simulator, trim, lsb):
    p = known_parameters()
    found = transitions_of(simulate(request.getfixturevalue(simulator), KNOWN, "+model_noise_uv=0",
                                    f"+offset_code={trim}", f"+lsb_code={lsb}"))
    assert sorted(found) == list(range(1, 16))
    for transition, value in found.items():
        assert value == pytest.approx(expected_transition(p, transition, trim, lsb), abs=1e-3)
    # a positive input gives a high code
    assert found[15] > found[8] > found[1]


def test_model_over_range_flags(icarus):
    p = known_parameters()
    # the flags sit beyond the TDC's ends, so a window inside them still finds every transition
    assert skew_in(p, 90.0) < p["over_pos_ps"]
    found = transitions_of(simulate(icarus, KNOWN, "+model_noise_uv=0", "+low=-90", "+high=90"))
    assert len(found) == 15


def test_model_noise_same_in_both_simulators(icarus, verilator):
    runs = [simulate(command, KNOWN, "+model_seed=7") for command in (icarus, verilator)]
    first, second = (transitions_of(run) for run in runs)
    assert first == second
    quiet = transitions_of(simulate(icarus, KNOWN, "+model_noise_uv=0"))
    # 1 mV rms moves the bisected transitions, and another seed moves them differently
    assert max(abs(first[k] - quiet[k]) for k in quiet) > 0.05
    other = transitions_of(simulate(icarus, KNOWN, "+model_seed=8"))
    assert other != first


def garbled_files(folder):
    text = KNOWN.read_text()
    cases = {
        "missing": re.sub(r"(?m)^tau_ps = .*\n", "", text),
        "unknown": text + "gain_ps = 3\n",
        "number": text.replace("k_ps_mv = 0.8", "k_ps_mv = 0.8x"),
        "twice": text + "k_ps_mv = 0.8\n",
        "words": text.replace("t_off_ps = 200", "t_off_ps 200"),
        "order": text.replace("threshold09_ps = 60", "threshold09_ps = 5"),
        "noise": re.sub(r"(?m)^noise_uv_rms = .*\n", "", text),
    }
    paths = {}
    for name, content in cases.items():
        paths[name] = folder / f"{name}.params"
        paths[name].write_text(content)
    paths["absent"] = folder / "absent.params"
    return paths


@pytest.mark.parametrize("simulator", ["icarus", "verilator"])
def test_model_refuses_bad_parameter_files(request, tmp_path, simulator):
    command = request.getfixturevalue(simulator)
    for name, path in garbled_files(tmp_path).items():
        result = simulate(command, path, "+model_noise_uv=0")
        assert result.returncode != 0, name
        assert "necstep_model:" in result.stdout + result.stderr, name
        assert "transition01_mv" not in result.stdout, name


def test_model_without_parameter_file_stops(icarus):
    result = subprocess.run(icarus, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "model_params" in result.stdout + result.stderr


def test_python_reader_refuses_what_the_model_refuses(tmp_path):
    for name, path in garbled_files(tmp_path).items():
        if name in ("order",):
            continue
        with pytest.raises((model_blocks.ModelError, OSError)):
            model_blocks.read_parameters(path)


def test_nominal_parameters_are_generated_and_complete():
    nominal = ROOT / "model" / "nominal.params"
    assert nominal.read_text().splitlines()[0].startswith("# generated by benches/model_blocks.py")
    values = model_blocks.read_parameters(nominal)
    assert 0.3 < values["k_ps_mv"] < 2.0


# parameter extraction

def test_fit_skew_known():
    truth = {"k_ps_mv": 0.82, "offset_mv": -1.3, "bend2_per_mv": 4e-4, "bend3_per_mv2": -3e-6}
    levels = [-90.0, -60.0, -30.0, -15.0, 0.0, 15.0, 30.0, 60.0, 90.0]
    skews = [truth["k_ps_mv"] * model_blocks.skew_shape(v - truth["offset_mv"], truth) for v in levels]
    found = model_blocks.fit_skew(levels, skews)
    for name, value in truth.items():
        assert found[name] == pytest.approx(value, rel=1e-6)


def test_fit_skew_refuses_falling_skew():
    levels = [-60.0, -30.0, -15.0, 0.0, 15.0, 30.0, 60.0]
    with pytest.raises(model_blocks.ModelError):
        model_blocks.fit_skew(levels, [-0.8 * v for v in levels])


def test_fit_two_points_known():
    shape = {"bend2_per_mv": 3e-4, "bend3_per_mv2": 2e-6}
    points = [(v, 1.1 * model_blocks.skew_shape(v - 2.0, shape)) for v in (-60.0, 60.0)]
    k, offset = model_blocks.fit_two_points(points, lambda x: model_blocks.skew_shape(x, shape))
    assert k == pytest.approx(1.1, rel=1e-6)
    assert offset == pytest.approx(2.0, abs=1e-5)


def test_artanh_fit_known():
    skews_in = [-130.0, -60.0, -40.0, -20.0, -5.0, 0.0, 7.0, 20.0, 40.0, 60.0, 130.0]
    skews_out = [2.0 + 2 * 760 * math.atanh(value / 185.0) for value in skews_in]
    found = model_blocks.artanh_fit(skews_in, skews_out)
    assert found["tau_ps"] == pytest.approx(760, rel=1e-3)
    assert found["t_off_ps"] == pytest.approx(185, rel=1e-3)
    assert found["amp_offset_ps"] == pytest.approx(2.0, abs=0.05)


def test_artanh_fit_of_a_straight_line():
    skews_in = [-60.0, -30.0, 0.0, 30.0, 60.0]
    found = model_blocks.artanh_fit(skews_in, [8.0 * value for value in skews_in])
    assert 2 * found["tau_ps"] / found["t_off_ps"] == pytest.approx(8.0, rel=1e-3)


@pytest.mark.parametrize("below, above, expected", [([1.0, 3.0, 2.0], [6.0, 5.0], 4.0), ([3.0, 1.0], [5.0, 9.0], 4.0)])
def test_split_point_known(below, above, expected):
    assert model_blocks.split_point(below, above, "x") == pytest.approx(expected)


@pytest.mark.parametrize("below, above", [([1.0, 6.0], [5.0]), ([], [5.0]), ([1.0], [])])
def test_split_point_refuses(below, above):
    with pytest.raises(model_blocks.ModelError):
        model_blocks.split_point(below, above, "x")


def test_best_split_known_both_orders():
    below = [float(value) for value in range(0, 40)] + [52.0]
    above = [float(value) for value in range(50, 90)]
    for low, high in ((below, above), (list(reversed(below)), list(reversed(above)))):
        threshold, misplaced = model_blocks.best_split(low, high, "x")
        assert threshold == pytest.approx(44.5)
        assert misplaced == 1


def test_best_split_refuses_noise():
    with pytest.raises(model_blocks.ModelError):
        model_blocks.best_split([1.0, 5.0, 9.0, 13.0], [3.0, 7.0, 11.0, 15.0], "x")
    with pytest.raises(model_blocks.ModelError):
        model_blocks.best_split([], [1.0], "x")


def synthetic_results(p, flop_offset=-60.0, t_inv=50.0, swap=False):
    """Block-run measurements that the model's equations would give, for the schedule in use."""
    chain = [260.0 + t_inv * stage for stage in range(15)]
    results = []
    for conversion in model_blocks.SCHEDULE:
        dt_in = skew_in(p, conversion.level_mv, conversion.trim, conversion.lsb)
        over_pos, over_neg = dt_in > p["over_pos_ps"], dt_in < p["over_neg_ps"]
        start, stop = 11e-9, None
        dt_out = None
        if not (over_pos or over_neg):
            dt_out = skew_out(p, dt_in)
            stop = start + dt_out * 1e-12
        arrivals, clocks, therm = [], [], []
        for stage in range(15):
            arrivals.append(start + chain[stage] * 1e-12)
        for branch in range(3):
            # the tree lag is chosen so that stage k's threshold is the parameter's
            lag = chain[5 * branch] - p[f"threshold{5 * branch + 1:02d}_ps"] + flop_offset
            clocks.append(None if stop is None else stop + lag * 1e-12)
        for stage in range(15):
            if stop is None:
                therm.append(int(over_pos))
            else:
                margin = (clocks[stage // 5] - arrivals[stage]) * 1e12
                therm.append(int((margin > flop_offset) != swap))
        results.append({"conversion": conversion, "level_mv": conversion.level_mv, "dt_in_ps": dt_in,
                        "dt_out_ps": dt_out, "start": start, "stop": stop, "tmo": None, "arrivals": arrivals,
                        "clocks": clocks, "therm": therm, "over_pos": int(over_pos), "over_neg": int(over_neg),
                        "output_delay_ps": 3100.0 + conversion.level_mv, "clear_delay_ps": 800.0 - conversion.level_mv})
    return results


def synthetic_truth():
    p = known_parameters()
    p.update(offset_slope_mv=0.0, amp_offset_ps=0.0, over_pos_ps=120.0, over_neg_ps=-120.0)
    # thresholds one stage apart, as the synthetic chain makes them
    for stage in range(1, 16):
        p[f"threshold{stage:02d}_ps"] = (stage - 8) * 50.0 + 10.0
    return p


def test_fit_recovers_known_parameters():
    truth = synthetic_truth()
    found, diagnostics = model_blocks.fit(synthetic_results(truth))
    for name in ("k_ps_mv", "offset_mv", "tau_ps", "t_off_ps"):
        assert found[name] == pytest.approx(truth[name], rel=2e-3, abs=1e-3), name
    assert found["bend2_per_mv"] == pytest.approx(truth["bend2_per_mv"], rel=0.05)
    assert found["k_exponent"] == pytest.approx(truth["k_exponent"], rel=0.01)
    for bit in range(5):
        assert found[f"trim_step{bit}_ps"] == pytest.approx(truth[f"trim_step{bit}_ps"], rel=1e-3)
    for stage in range(1, 16):
        assert found[f"threshold{stage:02d}_ps"] == pytest.approx(truth[f"threshold{stage:02d}_ps"], abs=10.0)
    # each flag lies midway between the widest skew without it and the narrowest with it
    assert found["over_pos_ps"] == pytest.approx((skew_in(truth, 90.0) + skew_in(truth, 200.0)) / 2)
    assert found["over_neg_ps"] == pytest.approx((skew_in(truth, -90.0) + skew_in(truth, -200.0)) / 2)
    delays = sorted(3100.0 + conversion.level_mv for conversion in model_blocks.SCHEDULE)
    assert found["output_delay_ps"] == pytest.approx(delays[len(delays) // 2])
    assert found["clear_delay_ps"] == pytest.approx(800.0 - max(c.level_mv for c in model_blocks.SCHEDULE))
    assert diagnostics["t_inv_ps"] == pytest.approx(50.0)


def test_fit_refuses_swapped_flop_decisions():
    with pytest.raises(model_blocks.ModelError):
        model_blocks.fit(synthetic_results(synthetic_truth(), swap=True))


def test_fit_refuses_a_missing_skew():
    results = synthetic_results(synthetic_truth())
    results[3]["dt_in_ps"] = None
    with pytest.raises(model_blocks.ModelError):
        model_blocks.fit(results)


def test_parameter_file_round_trip(tmp_path):
    values = known_parameters()
    path = tmp_path / "round.params"
    path.write_text(model_blocks.parameter_text(values, "tt", {"t_inv_ps": 50.0}))
    assert path.read_text().startswith("# generated by benches/model_blocks.py")
    back = model_blocks.read_parameters(path)
    for name, value in values.items():
        assert back[name] == pytest.approx(value, rel=1e-5)
    del values["tau_ps"]
    with pytest.raises(model_blocks.ModelError):
        model_blocks.parameter_text(values, "tt")


# block-run waveforms

def write_raw(path, names, rows):
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}",
              f"No. Points: {len(rows)}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    data = array.array("d", [value for row in rows for value in row])
    if sys.byteorder != "little":
        data.byteswap()
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data.tobytes())


def test_read_raw_known(tmp_path):
    path = tmp_path / "known.raw"
    write_raw(path, ["time", "v(a)", "v(b)"], [[0.0, 0.0, 1.2], [1e-9, 0.6, 0.6], [2e-9, 1.2, 0.0]])
    vectors = model_blocks.read_raw(path)
    assert list(vectors["v(b)"]) == [1.2, 0.6, 0.0]
    assert list(model_blocks.vector(vectors, "a")) == [0.0, 0.6, 1.2]


def test_read_raw_refuses_damage(tmp_path):
    path = tmp_path / "short.raw"
    write_raw(path, ["time", "v(a)"], [[0.0, 0.0], [1e-9, 1.0]])
    path.write_bytes(path.read_bytes()[:-4])
    with pytest.raises(model_blocks.ModelError):
        model_blocks.read_raw(path)
    text = tmp_path / "text.raw"
    text.write_text("Title: test\nValues:\n0 0\n")
    with pytest.raises(model_blocks.ModelError):
        model_blocks.read_raw(text)


def test_crossings_known():
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    wave = [0.0, 0.4, 1.2, 1.2, 0.0]
    assert model_blocks.crossing(time, wave, 0.6, 0.0, 4.0, rising=True) == pytest.approx(1.25)
    assert model_blocks.crossing(time, wave, 0.6, 0.0, 4.0, rising=False) == pytest.approx(3.5)
    assert model_blocks.crossing(time, wave, 0.6, 2.5, 3.0) is None
    assert model_blocks.last_crossing(time, wave, 0.6, 0.0, 4.0) == pytest.approx(3.5)
    rising, falling = [0.0, 0.0, 1.2, 1.2], [1.2, 1.2, 0.0, 0.0]
    assert model_blocks.difference_crossing([0.0, 1.0, 2.0, 3.0], rising, falling, 0.0, 3.0) == pytest.approx(1.5)
    assert model_blocks.difference_crossing([0.0, 1.0, 2.0, 3.0], falling, rising, 0.0, 3.0) is None


def test_block_deck_codes_and_levels():
    schedule = [model_blocks.Conversion("level", 0.0), model_blocks.Conversion("trim", 15.0, trim=17, lsb=3)]
    body = model_blocks.block_body(schedule, "blocks.raw")
    assert "harness.inc" in body and "cosim.inc" not in body and "logic_model" not in body
    assert not re.search(r"(?im)^\s*a\w+\s", body)
    # code 16 to 17 sets bit 0 on the first falling edge, at 15 ns; bit 4 stays set
    assert re.search(r"(?m)^vt0 t0 0 pwl\(0 0 15\.00n 0 15\.05n \{vdd\}\)", body)
    assert re.search(r"(?m)^vt4 t4 0 pwl\(0 \{vdd\}\)", body)
    assert re.search(r"(?m)^vl3 l3 0 pwl\(0 \{vdd\} 15\.00n \{vdd\} 15\.05n 0\)", body)
    assert "15.00n 0 15.05n 0.015" in body


# the bench's figure

def test_compare_known_both_orders():
    base = {k: (k - 8) * 7.5 for k in range(1, 16)}
    shifted = dict(base)
    shifted[4] += 1.5
    for model_side, transistor_side in ((base, shifted), (shifted, base)):
        result = model.compare(model_side, transistor_side)
        assert result["transition_error_lsb"] == pytest.approx(0.2)
        assert result["transitions_compared"] == 15
        assert result["transitions_missing"] == 0


def test_compare_counts_missing_transitions():
    base = {k: (k - 8) * 7.5 for k in range(1, 16)}
    partial = {k: v for k, v in base.items() if k != 15}
    for model_side, transistor_side in ((base, partial), (partial, base)):
        result = model.compare(model_side, transistor_side)
        assert result["transitions_missing"] == 1
        assert result["transitions_compared"] == 14
        assert result["transition_error_lsb"] >= model.WINDOW_MV / model.LSB_MV > 0.5


def test_transitions_read_from_runs():
    text = "transition01_mv = -50.5\nnot bracketed: transition02_mv\ntransition03_mv = -36.6\n"
    assert model.read_transitions(text) == {1: -50.5, 3: -36.6}
    tester = {"transition05": -22.0, "transition12": 28.5, "tester_conversions": 50.0}
    assert model.transistor_transitions(tester) == {5: -22.0, 12: 28.5}
    with pytest.raises(Exception):
        model.read_transitions("transition01_mv = 1\ntransition01_mv = 2\n")


def test_searches_centre_on_the_model():
    searches = model.searches({3: -36.6, 9: 7.0})
    assert [search.threshold for search in searches] == [3, 9]
    assert searches[0].low == pytest.approx(-42.6) and searches[0].high == pytest.approx(-30.6)
    assert all(search.trim == 16 and search.lsb == 8 for search in searches)


def test_noise_body_names_inner_nodes_of_an_extracted_core():
    flat = ".subckt core vdd vss inp\nX1 a b vss sg13_lv_nmos w=1u l=1u\n.ends\n"
    body = model_blocks.noise_body(str(ROOT), flat)
    assert "vhold_p xcore.xlines_mp 0" in body and "vhold_x xcore.xamp_xl1_x 0" in body
    assert "va xcore.a 0" in body and "xcore.xlines.mp" not in body


def test_noise_body_keeps_the_schematic_paths():
    schematic = ".subckt core vdd vss inp\n.ends\n.subckt time_amp a b\n.ends\n"
    body = model_blocks.noise_body(str(ROOT), schematic)
    assert "vhold_p xcore.xlines.mp 0" in body and "vhold_x xcore.xamp.xl1.x 0" in body
