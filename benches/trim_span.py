#!/usr/bin/env python3
"""Weights of the offset trim's bits, at 27 C and 1.2 V on the corner's process.

One transient of the whole macro at LSB code 8, with static trim codes driven through kit buffers
and no logic, converts a map of levels at code 16 and then zero input at the other codes. Each
code's move of the 7/8 transition is the input that gives, at code 16, the same amplifier output
(stop minus start) as that code gives at zero: the trim load slows the lower part of line P's edge,
to which the amplifier responds, so the crossings at vdd/2 would show too little.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import converter  # noqa: E402
import model_blocks  # noqa: E402
from model_blocks import Conversion  # noqa: E402

MIDDLE = 16
MAP_MV = (-40.0, -30.0, -20.0, -10.0, 0.0, 10.0, 20.0, 30.0, 40.0)

# codes 0 and 31 for the span, each bit alone above code 16 (bit 4 from code 0), and for each bit
# the code just below it, whose lower bits are all set
CODES = (0, 15, 17, 18, 19, 20, 23, 24, 31)

SCHEDULE = ([Conversion("warmup", 0.0), Conversion("warmup", 0.0)]
            + [Conversion("level", level) for level in MAP_MV]
            + [Conversion("trim", 0.0, trim=code) for code in CODES])


class SpanError(Exception):
    pass


def read_map(points, skew):
    """Input in mV at code 16 for an output skew, by the cubic through the four map points nearest
    to it."""
    if not points[0][0] <= skew <= points[-1][0]:
        raise SpanError(f"an output skew of {skew:.1f} ps lies beyond the map")
    below = sum(1 for x, _ in points if x <= skew)
    first = min(max(below - 2, 0), len(points) - 4)
    nearest = points[first:first + 4]
    total = 0.0
    for index, (x, y) in enumerate(nearest):
        term = y
        for other, (x_other, _) in enumerate(nearest):
            if other != index:
                term *= (skew - x_other) / (x - x_other)
        total += term
    return total


def moves(results):
    """Move of the 7/8 transition in mV for every trim code of the run, from the amplifier's output
    skews."""
    def usable(result):
        return not (result["over_pos"] or result["over_neg"]) and result["dt_out_ps"] is not None

    levels = [result for result in results if result["conversion"].role == "level"]
    if len(levels) < 5 or not all(usable(result) for result in levels):
        raise SpanError("the map at code 16 has fewer than five levels in range")
    points = sorted((result["dt_out_ps"], result["level_mv"]) for result in levels)
    if any(low[1] >= high[1] or low[0] == high[0] for low, high in zip(points, points[1:])):
        raise SpanError("the amplifier's output does not grow with the input at code 16")

    reference = [result for result in levels if result["level_mv"] == 0.0]
    if len(reference) != 1:
        raise SpanError("the map needs one conversion at zero input")
    zero = read_map(points, reference[0]["dt_out_ps"])
    found = {MIDDLE: 0.0}
    for result in results:
        code = result["conversion"].trim
        if result["conversion"].role != "trim":
            continue
        if not usable(result):
            raise SpanError(f"trim code {code} went out of range")
        if result["level_mv"] != 0.0:
            raise SpanError(f"trim code {code} was not converted at zero input")
        # an output that the map reaches at input v is cancelled by -v, so the transition moves by -v
        found[code] = zero - read_map(points, result["dt_out_ps"])
    return found


def weights(found):
    """The span from code 0 to 31, each bit's weight, and the least margin by which a bit outweighs
    all lower bits together (the move from the code below it)."""
    missing = sorted(set(CODES) - set(found))
    if missing:
        raise SpanError("no move for trim codes " + ", ".join(map(str, missing)))
    result = {"span_mv": found[31] - found[0], "code0_mv": found[0], "code31_mv": found[31]}
    carries = []
    for bit in range(5):
        high = MIDDLE + (1 << bit) if bit < 4 else MIDDLE
        low = MIDDLE if bit < 4 else 0
        result[f"bit{bit}_mv"] = found[high] - found[low]
        carries.append(found[high] - found[high - 1])
    result["least_carry_mv"] = min(carries)
    return result


def bench(context):
    body = model_blocks.block_body(SCHEDULE, "trim_span.raw", buffered_trims=True)
    header = converter.at_search_conditions(context.header)
    converter.run(context.folder, "trim_span", converter.deck("necstep trim span", header, context.netlist, body))
    vectors = model_blocks.read_raw(os.path.join(context.folder, "trim_span.raw"))
    results = model_blocks.measure(vectors, SCHEDULE, converter.SEARCH_VDD)
    return weights(moves(results))


def main(argv):
    if len(argv) != 1:
        print("usage: trim_span.py", file=sys.stderr)
        return 2
    return converter.finish("trim_span.py", bench, (SpanError, model_blocks.ModelError))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
