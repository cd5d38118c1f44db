#!/usr/bin/env python3
"""Static linearity of the trimmed converter, and the tester procedure in noise, on the channel
model at the corner.

The model's parameters come from the block runs of benches/model_blocks.py at the corner. The
production procedure of benches/tester/tester.sv trims the noiseless model in Icarus, with the
logic of rtl/, and a ramp in 0.1 mV steps at the codes found gives the 15 transitions, from which
the INL and DNL are taken by end-point fit.

The noise study trims model parts, each the model behind its own input offset and gain, with the
input-referred noise of the corner (input_uv_rms of benches/noise.sp, which the block runs simulate,
and at least 1 mV rms). Each part is trimmed once by the production procedure with eight reads of
each end in the LSB search, and once by benches/tester/median_tester.sv, which also loads the median
of nine offset searches. The codes found are compared with the part's optimum, from bisections on
the same part without noise, and parts.log in the run's folder lists every part.
"""
import os
import random
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import converter  # noqa: E402
import figures  # noqa: E402
import model_blocks  # noqa: E402

MODEL = "model/necstep_model.sv"
LOGIC = ["rtl/necstep_logic.sv", "rtl/therm_decode.sv", "rtl/trim_search.sv"]
TESTBENCH = ["benches/linearity_top.sv", "benches/tester/tester.sv", "benches/tester/median_tester.sv"]

TRANSITIONS = 15
IDEAL_LSB_MV = 7.5
NOMINAL_LSB_CODE = 8
RAMP_FROM_MV = -500.0
RAMP_TO_MV = 500.0
RAMP_STEP_MV = 0.1
WINDOW_MV = 512.0

PROCEDURE = ["+procedure=1", f"+outer={converter.OUTER_MV}", f"+hold={converter.HOLD_MV}", "+settle=0",
             "+warmup=2"]
PRODUCTION_READS = 1
TESTER_READS = 8
REPEATS = 9

# Parts: offsets before trim uniform over the span of the eight tt mismatch samples, and the
# LSB before trim uniform within the reach of the LSB trim.
PARTS = 100
PARTS_SEED = 20251
OFFSET_SPAN_MV = (-24.6, 15.4)
LSB_SPAN = (0.88, 1.12)
NOISE_FLOOR_UV = 1000.0

FAILURE = re.compile(r"(?im)^(FATAL|ERROR|error|necstep_model:|linearity_top:|tester:|median_tester:)")


class BenchError(Exception):
    pass


# Icarus

def compile_top(folder, model, median, root="."):
    output = os.path.join(folder, f"linearity_{'median' if median else 'production'}.vvp")
    sources = [os.path.join(root, name) for name in TESTBENCH + LOGIC] + [model]
    result = subprocess.run(["iverilog", "-g2012", "-s", "linearity_top", f"-Plinearity_top.MEDIAN={int(median)}",
                             "-o", output, *sources], capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed: {result.stderr.strip()}")
    return output


def simulate(program, parameters, arguments, log=None):
    command = ["vvp", "-n", program, f"+model_params={parameters}", *arguments]
    result = subprocess.run(command, capture_output=True, text=True)
    text = result.stdout + result.stderr
    if log:
        with open(log, "w") as handle:
            handle.write(" ".join(command) + "\n" + text)
    if result.returncode != 0 or FAILURE.search(text) or "top_cycles" not in text:
        raise BenchError(f"the model run failed: {' '.join(arguments)}\n{text[-2000:]}")
    return text


def codes_of(text):
    return converter.codes_of(figures.read_values(text))


# transitions and linearity

def rows(text, key, kinds):
    """The lines of the testbench that start with key, each as its values; a line that does not
    hold exactly the values of kinds fails."""
    found = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != key:
            continue
        try:
            if len(words) != len(kinds) + 1:
                raise ValueError
            found.append(tuple(kind(word) for kind, word in zip(kinds, words[1:])))
        except ValueError:
            raise BenchError(f"unreadable line from the testbench: {line}") from None
    return found


def ramp_points(text):
    points = rows(text, "ramp", (float, int))
    if len(points) < 2:
        raise BenchError("the ramp printed no codes")
    return points


def transitions(points):
    """Transitions 1 to 15 from the number of ramp points below each code, which holds for a
    code that is not monotonic as well. The ramp must be uniform and reach codes 0 and 15."""
    levels = [level for level, _ in points]
    step = (levels[-1] - levels[0]) / (len(levels) - 1)
    if step <= 0:
        raise BenchError("the ramp does not rise")
    for index, level in enumerate(levels):
        if abs(level - levels[0] - index * step) > 0.01 * step:
            raise BenchError(f"ramp point {index} at {level} mV is off the ramp's steps")
    codes = [code for _, code in points]
    if codes[0] != 0 or codes[-1] != TRANSITIONS:
        raise BenchError(f"the ramp runs from code {codes[0]} to {codes[-1]}, not from 0 to {TRANSITIONS}")
    if any(not 0 <= code <= TRANSITIONS for code in codes):
        raise BenchError("the ramp printed a code out of range")
    return [levels[0] + step * (sum(1 for code in codes if code < k) - 0.5) for k in range(1, TRANSITIONS + 1)]


def linearity(edges):
    """INL and DNL in LSB of the end-point line through the first and the last transition."""
    if len(edges) != TRANSITIONS:
        raise BenchError(f"{len(edges)} transitions, not {TRANSITIONS}")
    lsb = (edges[-1] - edges[0]) / (TRANSITIONS - 1)
    if lsb <= 0:
        raise BenchError("the last transition is not above the first")
    inl = [(edge - edges[0]) / lsb - index for index, edge in enumerate(edges)]
    dnl = [(high - low) / lsb - 1 for low, high in zip(edges, edges[1:])]
    return {"inl_lsb": max(abs(value) for value in inl), "dnl_lsb": max(abs(value) for value in dnl),
            "lsb_mv": lsb, "first_mv": edges[0], "last_mv": edges[-1]}


def trimmed_linearity(production, parameters, folder):
    arguments = PROCEDURE + [f"+reads={PRODUCTION_READS}", "+model_noise_uv=0", "+ramp=1",
                             f"+ramp_from={RAMP_FROM_MV}", f"+ramp_to={RAMP_TO_MV}", f"+ramp_step={RAMP_STEP_MV}"]
    text = simulate(production, parameters, arguments, os.path.join(folder, "ramp.log"))
    offset_code, lsb_code = codes_of(text)
    result = linearity(transitions(ramp_points(text)))
    result.update(offset_code=offset_code, lsb_code=lsb_code)
    return result


# parts and their optimum codes

def draw_parts(count=PARTS, seed=PARTS_SEED):
    """(offset in mV, LSB against the model's) of each part."""
    generator = random.Random(seed)
    return [(generator.uniform(*OFFSET_SPAN_MV), generator.uniform(*LSB_SPAN)) for _ in range(count)]


def part_arguments(offset_mv, lsb_ratio):
    return [f"+part_offset={offset_mv:.6f}", f"+part_gain={1 / lsb_ratio:.6f}"]


def bracketed(level):
    """A bisection that ended within 0.1 mV of its window's edge has not found its transition."""
    if abs(level) > WINDOW_MV - 0.1:
        raise BenchError(f"a transition at {level} mV lies outside the bisection window of +-{WINDOW_MV:g} mV")
    return level


def spans_of(text):
    spans = {lsb: (bracketed(first), bracketed(last))
             for _, lsb, first, last in rows(text, "span", (int, int, float, float))}
    if not spans:
        raise BenchError("no outer transitions were bisected")
    return spans


def middles_of(text):
    middles = {}
    for lsb, trim, level in rows(text, "middle", (int, int, float)):
        middles.setdefault(lsb, {})[trim] = bracketed(level)
    return middles


def best_code(candidates, error, top):
    """The candidate code of least error. Its neighbours must have been bisected too, or else a
    better code may lie beyond them."""
    if not candidates:
        raise BenchError("no codes were bisected")
    best = min(candidates, key=lambda code: (error(code), code))
    missing = [code for code in (best - 1, best + 1) if 0 <= code <= top and code not in candidates]
    if missing:
        raise BenchError(f"the best code {best} has no bisected neighbour {missing[0]} among {sorted(candidates)}")
    return best


def best_lsb_code(spans):
    """The LSB code whose end-point LSB lies nearest the ideal one."""
    return best_code(spans, lambda code: abs((spans[code][1] - spans[code][0]) / (TRANSITIONS - 1)
                                             - IDEAL_LSB_MV), 15)


def best_offset_code(middle):
    """The trim code whose mid-scale transition lies nearest zero."""
    return best_code(middle, lambda code: abs(middle[code]), 31)


def optimum(production, parameters, part, lsb_codes):
    """Optimum LSB code of the part, and its optimum offset code at each of lsb_codes, from one
    run without noise. The outer transitions are bisected at the offset code that is best at
    the nominal LSB code."""
    mask = sum(1 << code for code in set(lsb_codes))
    text = simulate(production, parameters, part_arguments(*part) + [
        "+model_noise_uv=0", "+procedure=0", f"+lsb_code={NOMINAL_LSB_CODE}", f"+optimum={mask}",
        f"+window={WINDOW_MV}"])
    middles = middles_of(text)
    offsets = {code: best_offset_code(middles.get(code, {})) for code in lsb_codes}
    return best_lsb_code(spans_of(text)), offsets


def procedure_in_noise(program, parameters, part, noise_uv, seed, median):
    arguments = PROCEDURE + [f"+reads={TESTER_READS}", f"+model_seed={seed}",
                             f"+model_noise_uv={noise_uv / part[1]:.3f}"] + part_arguments(*part)
    if median:
        arguments.append(f"+repeats={REPEATS}")
    return codes_of(simulate(program, parameters, arguments))


def noise_study(production, median, parameters, noise_uv, parts, log=None):
    """Offset and LSB codes of each part against its optimum, for the production procedure and the
    median procedure. The model's noise is scaled with the part's gain, so that the noise at the
    part's input is noise_uv."""
    errors = {"single": [], "median": []}
    lines = ["part offset_mv lsb_ratio single_offset single_lsb median_offset median_lsb best_lsb best_offsets"]
    for index, part in enumerate(parts):
        found = {"single": procedure_in_noise(production, parameters, part, noise_uv, 2 * index + 1, False),
                 "median": procedure_in_noise(median, parameters, part, noise_uv, 2 * index + 2, True)}
        best_lsb, best_offsets = optimum(production, parameters, part, [lsb for _, lsb in found.values()])
        for name, (offset_code, lsb_code) in found.items():
            errors[name].append((abs(offset_code - best_offsets[lsb_code]), abs(lsb_code - best_lsb)))
        lines.append(f"{index} {part[0]:.3f} {part[1]:.4f} {' '.join(f'{a} {b}' for a, b in found.values())} "
                     f"{best_lsb} {','.join(f'{lsb}:{code}' for lsb, code in sorted(best_offsets.items()))}")
    if log:
        with open(log, "w") as handle:
            handle.write("\n".join(lines) + "\n")
    return summary(errors)


def summary(errors):
    result = {}
    for name, pairs in errors.items():
        result[f"{name}_parts"] = len(pairs)
        result[f"{name}_parts_beyond_one_code"] = sum(1 for offset, _ in pairs if offset > 1)
        result[f"{name}_worst_offset_codes"] = max(offset for offset, _ in pairs)
        result[f"{name}_lsb_beyond_one_code"] = sum(1 for _, lsb in pairs if lsb > 1)
    return result


def bench(context):
    parameters = os.path.join(context.folder, "necstep_model.params")
    noise_uv = max(model_blocks.write_parameters(context, parameters)["noise_uv_rms"], NOISE_FLOOR_UV)
    model = os.path.join(context.root, MODEL)
    production = compile_top(context.folder, model, median=False, root=context.root)
    median = compile_top(context.folder, model, median=True, root=context.root)

    result = trimmed_linearity(production, parameters, context.folder)
    result["procedure_noise_uv"] = noise_uv
    result.update(noise_study(production, median, parameters, noise_uv, draw_parts(),
                              os.path.join(context.folder, "parts.log")))
    return result


def main():
    return converter.finish("linearity.py", bench, (BenchError, model_blocks.ModelError))


if __name__ == "__main__":
    sys.exit(main())
