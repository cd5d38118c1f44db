#!/usr/bin/env python3
"""Figures that the benches compute from ngspice's measurements.

Each bench's `post` calls `figures.py BENCH`, which reads run.log in $SIGNOFF_DIR (or the file
given as a second argument) and prints its figures as `name = number`. A missing, repeated or
unreadable measurement is an error, and the script exits non-zero.
"""
import math
import os
import re
import sys

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(" + NUMBER + r")(?:\s|$)")
STAIRCASE_LEVELS = 16
TRANSITIONS = 14
LEVEL_STEP_MV = 7.5


class FigureError(Exception):
    pass


def read_values(text):
    values = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match:
            continue
        name, number = match.group(1).lower(), float(match.group(2))
        if name in values and values[name] != number:
            raise FigureError(f"{name} is measured twice, as {values[name]} and {number}")
        values[name] = number
    return values


def need(values, name):
    if name not in values:
        raise FigureError(f"{name} was not measured")
    value = values[name]
    if not math.isfinite(value):
        raise FigureError(f"{name} is {value}")
    return value


def code_at(values, name):
    level = need(values, name)
    code = round(level)
    if abs(level - code) > 0.1 or not 0 <= code <= 15:
        raise FigureError(f"{name} = {level} is no output code")
    return code


def staircase(values):
    codes = [code_at(values, f"code{k:02d}") for k in range(STAIRCASE_LEVELS)]
    errors = [code - level for level, code in enumerate(codes)]
    return {
        "code_errors": sum(1 for error in errors if error != 0),
        "nonmonotonic": sum(1 for low, high in zip(codes, codes[1:]) if high < low),
        "missing_codes": STAIRCASE_LEVELS - len(set(codes)),
        "max_error_lsb": max(abs(error) for error in errors),
    }


def transfer(values):
    first = need(values, "first_mv")
    last = need(values, "last_mv")
    if last <= first:
        raise FigureError(f"last transition {last} mV is not above the first, {first} mV")
    return {
        "lsb_mv": (last - first) / TRANSITIONS,
        "first_mv": first,
        "last_mv": last,
    }


# the amplifier rows hold over a +-25 ps input
REACH_PS = 25.0


def ta(values):
    """Chord gains of the symmetric input pairs whose measured skews lie within +-25 ps, and the
    chord at 25 ps itself, interpolated between the pairs on either side of it. A run in which no
    pair reaches 25 ps has not shown the range and fails."""
    skews = {}
    for name in values:
        match = re.fullmatch(r"(in|out)_([pm])(\d+)", name)
        if match:
            side, sign, step = match.groups()
            skews[(side, sign, int(step))] = need(values, name)
    steps = sorted({step for _, _, step in skews})
    if not steps:
        raise FigureError("no amplifier skews were measured")
    pairs = []
    for step in steps:
        for key in (("in", "p", step), ("in", "m", step), ("out", "p", step), ("out", "m", step)):
            if key not in skews:
                raise FigureError("missing skew " + "_".join(map(str, key)))
        span_in = skews[("in", "p", step)] - skews[("in", "m", step)]
        span_out = skews[("out", "p", step)] - skews[("out", "m", step)]
        if span_in <= 0:
            raise FigureError(f"input skews of step {step} are not ordered")
        reach = max(abs(skews[("in", "p", step)]), abs(skews[("in", "m", step)])) * 1e12
        pairs.append((reach, span_in, span_out, step))
    pairs.sort()
    for (reach, *_), (following, *_) in zip(pairs, pairs[1:]):
        if following <= reach:
            raise FigureError("the input skews do not grow with the input pairs")
    within = [pair for pair in pairs if pair[0] <= REACH_PS]
    beyond = [pair for pair in pairs if pair[0] > REACH_PS]
    if not beyond:
        raise FigureError(f"no input pair reaches {REACH_PS:g} ps (widest {pairs[-1][0]:.1f} ps)")
    if not within:
        raise FigureError(f"every input pair lies beyond {REACH_PS:g} ps")
    gains = {step: span_out / span_in for _, span_in, span_out, step in within}
    below, above = within[-1], beyond[0]
    share = (REACH_PS - below[0]) / (above[0] - below[0])
    span_in = below[1] + share * (above[1] - below[1])
    span_out = below[2] + share * (above[2] - below[2])
    gain_at_reach = span_out / span_in
    widest = pairs[-1][3]
    volts = need(values, f"volt_p{widest}") - need(values, f"volt_m{widest}")
    if volts <= 0:
        raise FigureError(f"input levels of step {widest} are not ordered")
    result = {
        "gain_min": min(min(gains.values()), gain_at_reach),
        "gain_max": max(max(gains.values()), gain_at_reach),
        "gain_centre": gains[within[0][3]],
        "gain_25ps": gain_at_reach,
        "pairs_judged": len(within),
        "reach_ps": within[-1][0],
        # seconds per volt to ps per mV
        "k_ps_mv": (skews[("in", "p", widest)] - skews[("in", "m", widest)]) / volts * 1e9,
    }
    for _, _, _, step in within:
        result[f"gain_{step}"] = gains[step]
    return result


def read_columns(path, count=None):
    """Rows of wrdata pairs as [time, value, value, ...]; count is the number of values, or None to
    take it from the first row."""
    rows = []
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if not words:
                continue
            try:
                row = [float(word) for word in words]
            except ValueError as error:
                raise FigureError(f"{path}: {error}") from None
            if count is None:
                if len(row) % 2:
                    raise FigureError(f"{path}: a row has {len(row)} columns, not pairs")
                count = len(row) // 2
            if len(row) != 2 * count:
                raise FigureError(f"{path}: a row has {len(row)} columns, not {2 * count}")
            rows.append([row[0]] + row[1::2])
    if len(rows) < 3:
        raise FigureError(f"{path} holds too few rows")
    return rows


def settle_time(rows, band=0.02):
    """Seconds from the end of the supply ramp (column 1 at its final value) until columns 2 on
    stay in the band around their final values."""
    supply_final = rows[-1][1]
    if supply_final <= 0:
        raise FigureError("the supply ends at zero")
    start = next(row[0] for row in rows if row[1] >= (1 - 1e-5) * supply_final)
    settled = rows[0][0]
    for column in range(2, len(rows[0])):
        final = rows[-1][column]
        if final == 0:
            raise FigureError(f"current {column - 1} ends at zero")
        for index, row in enumerate(rows):
            if abs(row[column] - final) > band * abs(final):
                settled = max(settled, rows[min(index + 1, len(rows) - 1)][0])
    return max(0.0, settled - start)


def startup(folder):
    result = {}
    for ramp in ("1us", "100us"):
        rows = read_columns(os.path.join(folder, f"startup_{ramp}.dat"))
        if len(rows[0]) < 5:
            raise FigureError(f"startup_{ramp}.dat holds fewer than three bias currents")
        result[f"settle_{ramp}_ramp_us"] = settle_time(rows) * 1e6
    result["settle_us"] = max(result.values())
    return result


# expected codes after the warm-ups: a number, or the name of a reference conversion's code
OVERRANGE = ["reference", 15, 15, "reference", 0, 0, "reference"]
STEP = ["low", "high", 15, "low", 0, "high"]


def wrong_codes(values, expected):
    codes = [code_at(values, f"code{k:02d}") for k in range(len(expected))]
    references = {}
    wrong = 0
    for code, expect in zip(codes, expected):
        if isinstance(expect, str):
            if expect not in references:
                references[expect] = code
                continue
            expect = references[expect]
        wrong += code != expect
    return {"wrong_codes": wrong}


def overrange(values):
    return wrong_codes(values, OVERRANGE)


def step(values):
    return wrong_codes(values, STEP)


def ta_core(values, target=8.0):
    """The amplifier's chord gains as ta judges them, and the largest deviation of any of them
    from the target gain, in percent."""
    result = ta(values)
    gains = [value for name, value in result.items() if re.fullmatch(r"gain_(\d+|25ps)", name)]
    result["gain_error_pct"] = max(abs(gain - target) for gain in gains) / target * 100
    return result


BENCHES = {"ta": ta, "ta_core": ta_core, "overrange": overrange, "step": step}
FOLDER_BENCHES = {"startup": startup}


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(argv):
    names = list(BENCHES) + list(FOLDER_BENCHES)
    if len(argv) not in (2, 3) or argv[1] not in names:
        raise SystemExit("usage: figures.py {" + "|".join(names) + "} [run.log or folder]")
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        if argv[1] in FOLDER_BENCHES:
            figures = FOLDER_BENCHES[argv[1]](argv[2] if len(argv) == 3 else folder)
        else:
            path = argv[2] if len(argv) == 3 else os.path.join(folder, "run.log")
            with open(path, errors="replace") as handle:
                values = read_values(handle.read())
            figures = BENCHES[argv[1]](values)
    except (OSError, FigureError) as error:
        print(f"figures.py: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
