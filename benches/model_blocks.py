#!/usr/bin/env python3
"""Block runs of the converter at the corner, and the model parameters fitted to them.

One transient of the whole macro converts a fixed list of levels with static trim codes from
voltage sources and no logic. Every conversion is probed inside the chain: the skew at the
amplifier's input (xdut.xcore.a and b) and output (start and stop), the arrival of the edge at
each TDC stage, the flop clocks, and the thermometer and over-range flags at the falling edge.
model/necstep_model.sv reads the parameter file.
"""
import array
import math
import os
import re
import resource
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import converter  # noqa: E402
import figures  # noqa: E402

STAGES = 15
PERIOD_NS = 10.0
FIRST_EDGE_NS = 10.0
HIGH_NS = 5.0
EDGE_NS = 0.05
MIDDLE_TRIM = 16
MIDDLE_LSB = 8
LSB_CURRENT_STEP = 0.015
SKEW_FIT_MV = 90.0


class ModelError(Exception):
    pass


class Conversion:
    """One conversion of the block run: its level in mV, the offset and LSB codes, and its role
    (warmup, level, trim, settle or lsb)."""

    def __init__(self, role, level_mv, trim=MIDDLE_TRIM, lsb=MIDDLE_LSB):
        self.role, self.level_mv, self.trim, self.lsb = role, level_mv, trim, lsb


# levels at code 16 and LSB code 8 over the range and on both sides of the over-range flags; one
# trim bit a conversion at zero; LSB codes 0 and 15 each after a settling conversion
SCHEDULE = (
    [Conversion("warmup", 0.0)]
    + [Conversion("level", level) for level in (-60.0, -30.0, 0.0, 30.0, 60.0, -90.0, 90.0, -200.0, 200.0)]
    + [Conversion("trim", 0.0, trim=code) for code in (0, 17, 18, 20, 24)]
    + [Conversion("settle", 0.0, lsb=0), Conversion("lsb", -60.0, lsb=0), Conversion("lsb", 60.0, lsb=0),
       Conversion("settle", 0.0, lsb=15), Conversion("lsb", -60.0, lsb=15), Conversion("lsb", 60.0, lsb=15)]
)


def bits(code, width):
    return [(code >> index) & 1 for index in range(width)]


def step_source(name, node, values, vdd_expression="{vdd}"):
    """PWL source that holds values[n] (0 or 1) for conversion n, switched at the falling edges."""
    points = [f"0 {vdd_expression if values[0] else 0}"]
    for index in range(1, len(values)):
        if values[index] != values[index - 1]:
            edge = FIRST_EDGE_NS + (index - 1) * PERIOD_NS + HIGH_NS
            before = vdd_expression if values[index - 1] else 0
            after = vdd_expression if values[index] else 0
            points.append(f"{edge:.2f}n {before} {edge + EDGE_NS:.2f}n {after}")
    return f"{name} {node} 0 pwl(" + " ".join(points) + ")"


def level_source(levels):
    points = [f"0 {levels[0] / 1000:.6g}"]
    for index in range(1, len(levels)):
        edge = FIRST_EDGE_NS + (index - 1) * PERIOD_NS + HIGH_NS
        points.append(f"{edge:.2f}n {levels[index - 1] / 1000:.6g} {edge + EDGE_NS:.2f}n {levels[index] / 1000:.6g}")
    lines = ["vlevel level 0 pwl(" + points[0]]
    lines += ["+ " + point for point in points[1:]]
    return "\n".join(lines) + ")"


def probes():
    names = ["clk", "level", "xdut.xcore.a", "xdut.xcore.b", "xdut.start", "xdut.stop", "xdut.tmo", "ovp", "ovn"]
    for stage in range(1, STAGES + 1):
        names += [f"xdut.xtdc.tap{stage}", f"xdut.xtdc.comp{stage}", f"q{stage}"]
    names += [f"xdut.xtdc.clk{branch}" for branch in range(3)]
    return names


def stop_ns(count):
    return FIRST_EDGE_NS + count * PERIOD_NS - 2.0


def block_body(schedule, raw_name, buffered_trims=False):
    """The block run's deck body. With buffered_trims the trim pins are driven through
    sg13g2_buf_1, as the chip's registers drive them."""
    trims = [bits(conversion.trim, 5) for conversion in schedule]
    lsbs = [bits(conversion.lsb, 4) for conversion in schedule]
    lines = [".include benches/harness.inc", "",
             "* The conversion benches run at trtol 1, which d_cosim forces. At the default of 7 the",
             "* amplifier's output skews at tt scattered by up to 50 ps (one LSB) about a smooth transfer.",
             ".option trtol=1", "", "* static codes, no logic"]
    for index in range(5):
        values = [code[index] for code in trims]
        if buffered_trims:
            lines.append(step_source(f"vt{index}", f"trim_source{index}", values))
            lines.append(f"xtrim_buffer{index} t{index} trim_source{index} vdd vss sg13g2_buf_1")
        else:
            lines.append(step_source(f"vt{index}", f"t{index}", values))
    for index in range(4):
        lines.append(step_source(f"vl{index}", f"l{index}", [code[index] for code in lsbs]))
    lines += ["vcal cal 0 0", "vsource_cal_p source_cal_p 0 0.7", "vsource_cal_n source_cal_n 0 0.7", "",
              "* levels, one a conversion, set on the falling edges",
              level_source([conversion.level_mv for conversion in schedule]),
              "bsource_p source_p 0 v=0.7+v(level)/2",
              "bsource_n source_n 0 v=0.7-v(level)/2", ""]
    saved = " ".join(f"v({name})" for name in probes())
    lines += [".save " + saved, ".control", f"tran 50p {stop_ns(len(schedule)):.1f}n",
              f"write {raw_name} " + saved, "quit", ".endc"]
    return "\n".join(lines)


def read_raw(path):
    """Vectors of an ngspice binary raw file of a real transient, by lower-case name."""
    with open(path, "rb") as handle:
        data = handle.read()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise ModelError(f"{path} is no binary raw file")
    header = data[:marker].decode(errors="replace").splitlines()
    count = points = None
    names = []
    try:
        for index, line in enumerate(header):
            if line.startswith("No. Variables:"):
                count = int(line.split(":")[1])
            elif line.startswith("No. Points:"):
                points = int(line.split(":")[1])
            elif line.startswith("Flags:") and "complex" in line:
                raise ModelError(f"{path} holds complex data")
            elif line.startswith("Variables:"):
                for entry in header[index + 1:index + 1 + (count or 0)]:
                    names.append(entry.split()[1].lower())
    except (ValueError, IndexError):
        raise ModelError(f"{path} has a garbled header") from None
    if not count or not points or len(names) != count:
        raise ModelError(f"{path} has a garbled header")
    values = array.array("d")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) < 8 * count * points:
        raise ModelError(f"{path} is cut short")
    values.frombytes(body[:8 * count * points])
    if sys.byteorder != "little":
        values.byteswap()
    vectors = {name: values[column::count] for column, name in enumerate(names)}
    return vectors


def vector(vectors, name):
    for key in (f"v({name})", name):
        if key in vectors:
            return vectors[key]
    raise ModelError(f"{name} was not saved in the block run")


def crossing(time, wave, threshold, begin, end, rising=True):
    """First time in [begin, end) where wave crosses threshold in the given direction, by linear
    interpolation, or None."""
    index = bisect_time(time, begin)
    while index + 1 < len(time) and time[index] < end:
        low, high = wave[index], wave[index + 1]
        if (rising and low < threshold <= high) or (not rising and low > threshold >= high):
            return time[index] + (threshold - low) / (high - low) * (time[index + 1] - time[index])
        index += 1
    return None


def last_crossing(time, wave, threshold, begin, end):
    """Last time in [begin, end) where wave crosses threshold either way, or None."""
    index = bisect_time(time, begin)
    found = None
    while index + 1 < len(time) and time[index] < end:
        low, high = wave[index], wave[index + 1]
        if (low - threshold) * (high - threshold) < 0 or (low != high and high == threshold):
            found = time[index] + (threshold - low) / (high - low) * (time[index + 1] - time[index])
        index += 1
    return found


def difference_crossing(time, rising, falling, begin, end):
    """First time in [begin, end) where the rising node passes above the falling one."""
    index = bisect_time(time, begin)
    while index + 1 < len(time) and time[index] < end:
        low = rising[index] - falling[index]
        high = rising[index + 1] - falling[index + 1]
        if low < 0 <= high:
            return time[index] + (-low) / (high - low) * (time[index + 1] - time[index])
        index += 1
    return None


def bisect_time(time, moment):
    low, high = 0, len(time)
    while low < high:
        middle = (low + high) // 2
        if time[middle] < moment:
            low = middle + 1
        else:
            high = middle
    return max(0, low - 1)


def value_at(time, wave, moment):
    index = bisect_time(time, moment)
    if index + 1 >= len(time):
        return wave[-1]
    span = time[index + 1] - time[index]
    if span <= 0:
        return wave[index]
    return wave[index] + (moment - time[index]) / span * (wave[index + 1] - wave[index])


def measure(vectors, schedule, vdd):
    """Per conversion: skews in ps, the stage arrivals and flop clocks against start and stop,
    the thermometer and flags just before the falling edge, and the output timing."""
    time = vector(vectors, "time") if "time" in vectors else None
    if time is None:
        raise ModelError("the block run saved no time")
    half = vdd / 2
    clock = vector(vectors, "clk")
    waves = {name: vector(vectors, name) for name in probes()}
    results = []
    for number, conversion in enumerate(schedule):
        nominal_rise = (FIRST_EDGE_NS + number * PERIOD_NS) * 1e-9
        window_end = nominal_rise + PERIOD_NS * 1e-9
        rise = crossing(time, clock, half, nominal_rise - 1e-9, nominal_rise + 1e-9, rising=True)
        fall = crossing(time, clock, half, nominal_rise + 3e-9, nominal_rise + 7e-9, rising=False)
        if rise is None or fall is None:
            raise ModelError(f"conversion {number}: no clock edges")
        edges = {}
        for name in ("xdut.xcore.a", "xdut.xcore.b", "xdut.start", "xdut.stop", "xdut.tmo"):
            edges[name] = crossing(time, waves[name], half, rise, fall)
        arrivals = []
        for stage in range(1, STAGES + 1):
            tap, comp = waves[f"xdut.xtdc.tap{stage}"], waves[f"xdut.xtdc.comp{stage}"]
            rising, falling = (tap, comp) if stage % 2 == 0 else (comp, tap)
            arrivals.append(difference_crossing(time, rising, falling, rise, fall))
        clocks = [crossing(time, waves[f"xdut.xtdc.clk{branch}"], half, rise, fall) for branch in range(3)]
        sample = fall - 0.02e-9
        therm = [int(value_at(time, waves[f"q{stage}"], sample) > half) for stage in range(1, STAGES + 1)]
        flags = [int(value_at(time, waves[name], sample) > half) for name in ("ovp", "ovn")]
        settled = [last_crossing(time, waves[f"q{stage}"], half, rise, fall) for stage in range(1, STAGES + 1)]
        settled += [last_crossing(time, waves[name], half, rise, fall) for name in ("ovp", "ovn")]
        cleared = [crossing(time, waves[f"q{stage}"], half, fall, window_end, rising=False)
                   for stage in range(1, STAGES + 1) if therm[stage - 1]]
        cleared += [crossing(time, waves[name], half, fall, window_end, rising=False)
                    for name, flag in zip(("ovp", "ovn"), flags) if flag]

        def skew(early, late):
            if edges[early] is None or edges[late] is None:
                return None
            return (edges[late] - edges[early]) * 1e12

        level_mv = 1000 * value_at(time, waves["level"], rise)
        if abs(level_mv - conversion.level_mv) > 0.01:
            raise ModelError(f"conversion {number} ran at {level_mv:.3f} mV, not {conversion.level_mv} mV")
        results.append({
            "conversion": conversion,
            "level_mv": conversion.level_mv,
            "dt_in_ps": skew("xdut.xcore.a", "xdut.xcore.b"),
            "dt_out_ps": skew("xdut.start", "xdut.stop"),
            "start": edges["xdut.start"], "stop": edges["xdut.stop"], "tmo": edges["xdut.tmo"],
            "arrivals": arrivals, "clocks": clocks, "therm": therm,
            "over_pos": flags[0], "over_neg": flags[1],
            "output_delay_ps": max((moment - rise) * 1e12 for moment in settled if moment is not None)
            if any(moment is not None for moment in settled) else None,
            "clear_delay_ps": min((moment - fall) * 1e12 for moment in cleared if moment is not None)
            if any(moment is not None for moment in cleared) else None,
        })
    return results


# fits

def solve(matrix, right):
    """Gaussian elimination with partial pivoting for a small dense system."""
    size = len(right)
    rows = [list(matrix[index]) + [right[index]] for index in range(size)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        if abs(rows[pivot][column]) < 1e-300:
            raise ModelError("the fit is singular")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(column + 1, size):
            factor = rows[row][column] / rows[column][column]
            for entry in range(column, size + 1):
                rows[row][entry] -= factor * rows[column][entry]
    result = [0.0] * size
    for row in reversed(range(size)):
        total = rows[row][size] - sum(rows[row][entry] * result[entry] for entry in range(row + 1, size))
        result[row] = total / rows[row][row]
    return result


def least_squares(columns, target):
    """Coefficients c minimising |sum_j c_j columns[j] - target|."""
    if len(target) < len(columns):
        raise ModelError(f"{len(target)} points cannot fit {len(columns)} coefficients")
    normal = [[sum(a * b for a, b in zip(first, second)) for second in columns] for first in columns]
    right = [sum(a * b for a, b in zip(column, target)) for column in columns]
    return solve(normal, right)


def fit_skew(levels, skews):
    """dt_in = K x (1 + bend2 x + bend3 x^2) with x = v - v_os, from a cubic in v."""
    if len(levels) < 6:
        raise ModelError(f"only {len(levels)} skews for the delay pair's fit")
    c0, c1, c2, c3 = least_squares([[1.0] * len(levels), levels, [v * v for v in levels],
                                    [v ** 3 for v in levels]], skews)
    root = -c0 / c1
    for _ in range(50):
        value = c0 + c1 * root + c2 * root ** 2 + c3 * root ** 3
        slope = c1 + 2 * c2 * root + 3 * c3 * root ** 2
        root -= value / slope
    slope = c1 + 2 * c2 * root + 3 * c3 * root ** 2
    curvature = c2 + 3 * c3 * root
    if slope <= 0:
        raise ModelError(f"the skew falls with the input (K = {slope:.4g} ps/mV)")
    widest = max(abs(level - root) for level in levels)
    return {"k_ps_mv": slope, "offset_mv": root, "bend2_per_mv": curvature / slope, "bend3_per_mv2": c3 / slope,
            "bend_limit_mv": widest}


def skew_shape(x, parameters):
    """x (1 + bend2 x + bend3 x^2), continued along its tangent beyond the fitted range."""
    limit = parameters.get("bend_limit_mv", math.inf)
    bent = max(-limit, min(limit, x))
    shape = bent * (1 + parameters["bend2_per_mv"] * bent + parameters["bend3_per_mv2"] * bent * bent)
    slope = 1 + 2 * parameters["bend2_per_mv"] * bent + 3 * parameters["bend3_per_mv2"] * bent * bent
    return shape + slope * (x - bent)


def fit_two_points(points, shape):
    """K and v_os of the shape through two (level, skew) points."""
    (v1, s1), (v2, s2) = points
    if v2 <= v1 or s2 <= s1:
        raise ModelError("the LSB-code skews are not ordered")
    k, offset = (s2 - s1) / (v2 - v1), (v1 * s2 - v2 * s1) / (s2 - s1)
    for _ in range(100):
        residuals = [k * shape(v1 - offset) - s1, k * shape(v2 - offset) - s2]
        step = 1e-3
        jacobian = [[shape(v - offset), -k * (shape(v - offset + step) - shape(v - offset - step)) / (2 * step)]
                    for v in (v1, v2)]
        delta = solve(jacobian, [-r for r in residuals])
        k, offset = k + delta[0], offset + delta[1]
        if abs(delta[0]) < 1e-12 and abs(delta[1]) < 1e-9:
            break
    return k, offset


def artanh_fit(skews_in, skews_out):
    """dt_out = amp_offset + 2 tau artanh(dt_in / T_off): T_off by a search on a log scale, the
    offset and tau by least squares at each T_off."""
    if len(skews_in) < 4:
        raise ModelError(f"only {len(skews_in)} skew pairs for the amplifier's fit")
    widest = max(abs(value) for value in skews_in)

    def residual(t_off):
        column = [2 * math.atanh(value / t_off) for value in skews_in]
        offset, tau = least_squares([[1.0] * len(column), column], skews_out)
        error = sum((offset + tau * c - out) ** 2 for c, out in zip(column, skews_out))
        return error, offset, tau

    # the ratio dt_in / T_off from 0.95 down to 1e-3, where the transfer is linear to 1e-6
    ratios = [0.95 * 0.9 ** step for step in range(66)]
    scores = [(residual(widest / ratio)[0], widest / ratio) for ratio in ratios]
    best = min(range(len(scores)), key=lambda index: scores[index][0])
    low = scores[min(best + 1, len(scores) - 1)][1]
    high = scores[max(best - 1, 0)][1]
    if low > high:
        low, high = high, low
    golden = (math.sqrt(5) - 1) / 2
    a, b = math.log(low), math.log(high)
    for _ in range(60):
        c, d = b - golden * (b - a), a + golden * (b - a)
        if residual(math.exp(c))[0] < residual(math.exp(d))[0]:
            b = d
        else:
            a = c
    t_off = math.exp((a + b) / 2)
    error, offset, tau = residual(t_off)
    if tau <= 0:
        raise ModelError(f"the amplifier's tau came out {tau:.4g} ps")
    return {"tau_ps": tau, "t_off_ps": t_off, "amp_offset_ps": offset,
            "amp_rms_ps": math.sqrt(error / len(skews_in))}


def split_point(below, above, name):
    """A threshold between the values that stay below it and those above it."""
    if not below or not above:
        raise ModelError(f"the block run does not bracket {name}")
    low, high = max(below), min(above)
    if low >= high:
        raise ModelError(f"{name} is not a clean threshold: {low:.4g} lies above {high:.4g}")
    return (low + high) / 2


def best_split(below, above, name):
    """The threshold that misplaces the fewest values, the middle of the widest such gap, and the
    count it misplaces; fails where it misplaces more than a twentieth of them."""
    if not below or not above:
        raise ModelError(f"the block run does not bracket {name}")
    marked = sorted([(value, 0) for value in below] + [(value, 1) for value in above])
    misplaced = len(below)
    best = (misplaced, 0.0, marked[0][0] - 1.0)
    for index in range(len(marked)):
        misplaced += 1 if marked[index][1] else -1
        if index + 1 < len(marked):
            gap = marked[index + 1][0] - marked[index][0]
            middle = (marked[index + 1][0] + marked[index][0]) / 2
        else:
            gap, middle = 0.0, marked[index][0] + 1.0
        if (misplaced, -gap) < (best[0], -best[1]):
            best = (misplaced, gap, middle)
    if best[0] > len(marked) / 20:
        raise ModelError(f"{name} misplaces {best[0]} of {len(marked)} decisions")
    return best[2], best[0]


def mean(values):
    values = list(values)
    if not values:
        raise ModelError("no values to average")
    return sum(values) / len(values)


def need_measured(result, key, number):
    value = result[key]
    if value is None:
        raise ModelError(f"conversion {number}: {key} was not measured")
    return value


def interpolate(points, moment):
    """Piecewise-linear value of sorted (x, y) points at moment, held at the ends."""
    if moment <= points[0][0]:
        return points[0][1]
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if moment <= x1:
            return y0 + (moment - x0) / (x1 - x0) * (y1 - y0)
    return points[-1][1]


def merged(points):
    """Points sorted by x, with the y of equal x averaged."""
    groups = {}
    for x, y in points:
        groups.setdefault(round(x, 6), []).append(y)
    return sorted((x, mean(ys)) for x, ys in groups.items())


def fit_tdc(results):
    """Thresholds of the 15 flops on dt_out. Stage k decides high when its edge arrives more than
    the flop offset before its clock: dt_out > (arrival_k - start) - (clock - stop) + offset.
    That difference moves a little with dt_out, so it is taken where dt_out meets the threshold.
    The offset is the one that best separates the flop decisions of the run on their margins."""
    lags, margins_low, margins_high = [[] for _ in range(STAGES)], [], []
    for result in results:
        if result["over_pos"] or result["over_neg"] or result["dt_out_ps"] is None:
            continue
        if None in result["arrivals"] or None in result["clocks"]:
            continue
        # a conversion clocked by the timeout says nothing about the stop's path
        if result["tmo"] is not None and result["tmo"] < max(result["clocks"]):
            continue
        for stage in range(STAGES):
            clock = result["clocks"][stage // 5]
            lag = (result["arrivals"][stage] - result["start"] - (clock - result["stop"])) * 1e12
            lags[stage].append((result["dt_out_ps"], lag))
            margin = (clock - result["arrivals"][stage]) * 1e12
            (margins_high if result["therm"][stage] else margins_low).append(margin)
    if len(lags[0]) < 3:
        raise ModelError(f"only {len(lags[0])} conversions clocked the flops from stop")
    flop_offset, misplaced = best_split(margins_low, margins_high, "the flop offset")
    thresholds = []
    for stage in range(STAGES):
        points = merged(lags[stage])
        threshold = mean(lag for _, lag in points) + flop_offset
        for _ in range(30):
            threshold = interpolate(points, threshold) + flop_offset
        thresholds.append(threshold)
    arrivals = [mean(lag for _, lag in lags[stage]) for stage in (0, STAGES - 1)]
    return thresholds, {"flop_offset_ps": flop_offset, "flop_decisions_misplaced": misplaced,
                        "t_inv_ps": (arrivals[1] - arrivals[0]) / (STAGES - 1)}


def fit(results):
    """Model parameters from the measured conversions, and diagnostics beside them."""
    def role(name):
        return [result for result in results if result["conversion"].role == name]

    for number, result in enumerate(results):
        need_measured(result, "dt_in_ps", number)

    def in_range(result):
        return not (result["over_pos"] or result["over_neg"]) and result["dt_out_ps"] is not None

    diagnostics = {}

    # delay pair at the middle codes, over the converter's range
    middle = [result for result in role("level") if in_range(result) and abs(result["level_mv"]) <= SKEW_FIT_MV]
    parameters = fit_skew([result["level_mv"] for result in middle], [result["dt_in_ps"] for result in middle])

    # LSB trim: K and v_os at codes 0 and 15 from the same shape
    exponent_terms, slope_terms = [], []
    for code in sorted({result["conversion"].lsb for result in role("lsb")}):
        points = sorted((result["level_mv"], result["dt_in_ps"]) for result in role("lsb")
                        if result["conversion"].lsb == code)
        if len(points) != 2:
            raise ModelError(f"LSB code {code} needs two levels, not {len(points)}")
        k, offset = fit_two_points(points, lambda x: skew_shape(x, parameters))
        ratio = 1 + LSB_CURRENT_STEP * (code - MIDDLE_LSB)
        exponent_terms.append((math.log(ratio), math.log(k / parameters["k_ps_mv"])))
        slope_terms.append((code - MIDDLE_LSB, offset - parameters["offset_mv"]))
    if len(exponent_terms) < 2:
        raise ModelError("the block run has fewer than two LSB codes beside the middle one")
    parameters["offset_slope_mv"] = sum(a * b for a, b in slope_terms) / sum(a * a for a, _ in slope_terms)
    parameters["k_exponent"] = -sum(a * b for a, b in exponent_terms) / sum(a * a for a, _ in exponent_terms)
    parameters["lsb_current_step"] = LSB_CURRENT_STEP

    thresholds, tdc = fit_tdc(results)
    for stage, threshold in enumerate(thresholds, start=1):
        parameters[f"threshold{stage:02d}_ps"] = threshold

    # amplifier, at the middle offset code, out to twice the TDC's range
    reach = 2 * max(abs(threshold) for threshold in thresholds)
    pairs = [(result["dt_in_ps"], result["dt_out_ps"]) for result in role("level") + role("lsb")
             if in_range(result) and abs(result["dt_out_ps"]) <= reach]
    amplifier = artanh_fit([pair[0] for pair in pairs], [pair[1] for pair in pairs])
    parameters.update({key: amplifier[key] for key in ("tau_ps", "t_off_ps", "amp_offset_ps")})

    # Offset trim, one bit a conversion at zero input against code 16. The trim load slows the
    # edge on a, which the amplifier sees as a larger skew than the crossing at vdd/2 shows, so
    # each step is the input skew that gives the same output through the fitted transfer.
    def referred(result):
        if not in_range(result):
            raise ModelError("a trim conversion went out of range")
        return parameters["t_off_ps"] * math.tanh((result["dt_out_ps"] - parameters["amp_offset_ps"])
                                                  / (2 * parameters["tau_ps"]))

    reference = [referred(result) for result in role("level") if result["level_mv"] == 0.0]
    if len(reference) != 1:
        raise ModelError("the block run needs one conversion at zero input and code 16")
    for bit in range(5):
        code = MIDDLE_TRIM ^ (1 << bit)
        trials = [referred(result) for result in role("trim") if result["conversion"].trim == code]
        if len(trials) != 1:
            raise ModelError(f"the block run needs one conversion at trim code {code}")
        # a set bit delays line p, which lowers dt_in
        parameters[f"trim_step{bit}_ps"] = (reference[0] - trials[0]) * (1 if code & (1 << bit) else -1)

    # flags on dt_in
    for name, sign in (("over_pos", 1), ("over_neg", -1)):
        quiet = [sign * r["dt_in_ps"] for r in results if not r[name]]
        raised = [sign * r["dt_in_ps"] for r in results if r[name]]
        if raised:
            parameters[f"{name}_ps"] = sign * split_point(quiet, raised, name)
        else:
            # Where the amplifier never leaves its range, the flag stays low over the whole run,
            # so the model raises it only beyond the widest skew measured.
            parameters[f"{name}_ps"] = sign * max(quiet)
            diagnostics[f"{name}_not_seen"] = 1

    # output timing
    delays = [r["output_delay_ps"] for r in results if r["output_delay_ps"] is not None]
    clears = [r["clear_delay_ps"] for r in results if r["clear_delay_ps"] is not None]
    if not delays or not clears:
        raise ModelError("no output edge was seen in the block run")
    # a flop that decides near its threshold settles late, so the typical delay is taken
    parameters["output_delay_ps"] = sorted(delays)[len(delays) // 2]
    parameters["clear_delay_ps"] = min(clears)

    diagnostics.update(tdc)
    diagnostics["amp_rms_ps"] = amplifier["amp_rms_ps"]
    diagnostics["chord_gain"] = amplifier["tau_ps"] * 2 / amplifier["t_off_ps"]
    return parameters, diagnostics


# parameter file

ORDER = (["k_ps_mv", "offset_mv", "bend2_per_mv", "bend3_per_mv2", "bend_limit_mv", "offset_slope_mv", "k_exponent",
          "lsb_current_step"] + [f"trim_step{bit}_ps" for bit in range(5)]
         + ["tau_ps", "t_off_ps", "amp_offset_ps", "over_pos_ps", "over_neg_ps", "output_delay_ps",
            "clear_delay_ps"] + [f"threshold{stage:02d}_ps" for stage in range(1, STAGES + 1)] + ["noise_uv_rms"])


def parameter_text(parameters, corner, diagnostics=None):
    missing = [name for name in ORDER if name not in parameters]
    if missing:
        raise ModelError("no value for " + ", ".join(missing))
    lines = [f"# generated by benches/model_blocks.py from the block runs at {corner}"]
    for name, value in sorted((diagnostics or {}).items()):
        lines.append(f"# {name} {value:.6g}")
    for name in ORDER:
        value = parameters[name]
        if not math.isfinite(value):
            raise ModelError(f"{name} is {value}")
        lines.append(f"{name} = {value:.6g}")
    return "\n".join(lines) + "\n"


def read_parameters(path):
    """The values of a parameter file, refusing what the model would refuse."""
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            words = line.split()
            if not words or words[0].startswith("#"):
                continue
            if len(words) != 3 or words[1] != "=":
                raise ModelError(f"{path} line {number} is not 'name = number'")
            try:
                value = float(words[2])
            except ValueError:
                raise ModelError(f"{path} line {number} is not 'name = number'") from None
            if words[0] not in ORDER or words[0] in values:
                raise ModelError(f"{path} line {number}: {words[0]} is unknown or given twice")
            values[words[0]] = value
    missing = [name for name in ORDER if name not in values]
    if missing:
        raise ModelError(f"{path} has no " + ", ".join(missing))
    return values


def noise_body(root, netlist_text):
    """benches/noise.sp without its title line, for a run through the corner's header. An extracted
    core is one flat subcircuit whose inner nodes keep their schematic paths with underscores
    (xcore.xlines.mp is xcore.xlines_mp), as signoff renames them in its own decks."""
    with open(os.path.join(root, "benches", "noise.sp")) as handle:
        lines = handle.read().splitlines()
    body = "\n".join(line for line in lines[1:] if line.strip().lower() != ".end")
    if re.search(r"(?im)^\.subckt\s+core\b", netlist_text) and not re.search(r"(?im)^\.subckt\s+time_amp\b", netlist_text):
        body = re.sub(r"(?i)(?<![\w.])(xcore\.)((?:x\w+\.)+)", lambda match: match[1] + match[2].replace(".", "_"), body)
    return body


def block_runs(context, schedule=SCHEDULE):
    body = block_body(schedule, "blocks.raw")
    text = converter.deck("necstep model blocks", context.header, context.netlist, body)
    converter.run(context.folder, "blocks", text)
    vectors = read_raw(os.path.join(context.folder, "blocks.raw"))
    vdd = float(converter.re.search(r"(?im)^\.param\s+vdd\s*=\s*(\S+)", context.header).group(1))
    results = measure(vectors, schedule, vdd)
    with open(context.netlist) as handle:
        netlist_text = handle.read()
    noise = converter.run(context.folder, "noise", converter.deck("necstep noise", context.header, context.netlist,
                                                                   noise_body(context.root, netlist_text)))
    return results, figures.need(noise, "input_uv_rms")


def write_parameters(context, path):
    """Runs the block runs at the corner, writes the parameter file and returns its values."""
    results, noise_uv = block_runs(context)
    parameters, diagnostics = fit(results)
    parameters["noise_uv_rms"] = noise_uv
    corner = os.environ.get("SIGNOFF_CORNER", "the corner")
    converter.write(os.path.dirname(os.path.abspath(path)), os.path.basename(path),
                    parameter_text(parameters, corner, diagnostics))
    return parameters


def main(argv):
    if len(argv) != 2:
        print("usage: model_blocks.py PARAMETER_FILE", file=sys.stderr)
        return 2
    try:
        # a relative name lands in the run's own folder, not in the project
        context = converter.Context()
        parameters = write_parameters(context, os.path.join(context.folder, argv[1]))
    except (ModelError, converter.BenchError, figures.FigureError, OSError, KeyError) as error:
        print(f"model_blocks.py: {error}", file=sys.stderr)
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    parameters["cpu_s"] = usage.ru_utime + usage.ru_stime
    figures.print_figures(parameters)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
