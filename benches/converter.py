#!/usr/bin/env python3
"""Conversion benches that trim the part first, as production does: staircase, stretch, transfer
and trim.

The first ngspice run takes the corner's header at 27 C and 1.2 V and runs the tester procedure
of benches/tester/tester.sv on that process (and mismatch sample). The second run converts at the
corner with the two codes it found. Both runs take the same header, so the same seed draws the
same sample.
"""
import os
import re
import resource
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import figures  # noqa: E402

SEARCH_TEMP = 27
SEARCH_VDD = 1.2
OUTER_MV = 52.5
HOLD_MV = 0.75
UNTRIMMED_LSB = 8
MIDDLE = 16
PROCEDURE_CONVERSIONS = 60
LEVEL_STEP_MV = 7.5

# a co-simulation that cannot load only warns in ngspice, so its messages count as errors
COSIM_FAILURE = r"(?im)^\s*error|unable to open input file|mismatched xspice/co-simulator|^tester: "
REDEFINED = r"(?i)redefinition of \.subckt (\S+?),? ignored"


class BenchError(Exception):
    pass


def at_search_conditions(header):
    text, temps = re.subn(r"(?im)^\.temp\s+\S+", f".temp {SEARCH_TEMP}", header)
    text, supplies = re.subn(r"(?im)^\.param\s+vdd\s*=\s*\S+", f".param vdd={SEARCH_VDD}", text)
    if temps != 1 or supplies != 1:
        raise BenchError("the header has no single .temp and .param vdd line")
    return text


def deck(title, header, netlist, body):
    return "\n".join([title, header, f".include {netlist}", body, ".end", ""])


class Search:
    """One bisection of the tester: a window in mV, the code that marks the upper side, the trim
    code (a number, or the tester's LANDED) and the LSB code (-1 for the one in use)."""

    LANDED = -1

    def __init__(self, name, low, high, threshold, trim=LANDED, lsb=-1):
        if not low < high:
            raise BenchError(f"window of {name} is empty")
        self.name, self.low, self.high = name, low, high
        self.threshold, self.trim, self.lsb = threshold, trim, lsb

    def arguments(self, index):
        return [f"+low{index}={self.low:.3f}", f"+high{index}={self.high:.3f}",
                f"+threshold{index}={self.threshold}", f"+trim{index}={self.trim}",
                f"+lsb{index}={self.lsb}", f"+name{index}_{self.name}"]


def conversions(searches, steps, procedure, levels=0):
    """Upper bound of the conversions a tester run takes, for the length of the transient."""
    groups = 1 + len({search.lsb for search in searches})
    count = 2 + (PROCEDURE_CONVERSIONS if procedure else 0) + (levels + 4 if levels else 0)
    count += steps * max(2, len(searches)) + 4 * groups
    return count


def tester_body(root, arguments, searches, steps, procedure, cal, saves=(), after=(), levels=0):
    for index, search in enumerate(searches):
        arguments += search.arguments(index)
    arguments += [f"+searches={len(searches)}", f"+steps={steps}"]
    quoted = ", ".join(f'"{argument}"' for argument in [f"{root}/build/tester/tester_cosim.vvp"] + arguments)
    driven, idle = ("source_cal", "source") if cal else ("source", "source_cal")
    stop = 10 * (conversions(searches, steps, procedure, levels) + 2)
    return "\n".join([
        ".include benches/harness.inc",
        ".include benches/tester.inc",
        f'.model tester_program d_cosim simulation="ivlng" delay=100p sim_args=[{quoted}]',
        f"vcal cal 0 {{vdd*{int(cal)}}}",
        f"b{driven}_p {driven}_p 0 v=0.7+v(level)/2",
        f"b{driven}_n {driven}_n 0 v=0.7-v(level)/2",
        f"v{idle}_p {idle}_p 0 0.7",
        f"v{idle}_n {idle}_n 0 0.7",
        ".save " + " ".join(["v(finished)", "v(level)", *saves]),
        ".control",
        "stop when v(finished) > 0.5",
        f"tran 50p {stop}n",
        *after,
        "quit",
        ".endc",
    ])


def procedure_body(root):
    arguments = ["+procedure=1", f"+outer={OUTER_MV}", f"+hold={HOLD_MV}", "+reads=1", "+settle=0", "+warmup=2"]
    return tester_body(root, arguments, [], 5, True, cal=True)


def stored_body(root, offset_code, lsb_code, searches, steps, cal, saves=(), after=(), levels=0,
                level_step=LEVEL_STEP_MV):
    """A run at stored codes: first, with levels, that many code centres one LSB apart, then the
    searches."""
    arguments = [f"+offset_code={offset_code}", f"+lsb_code={lsb_code}", "+settle=1", "+warmup=2"]
    if levels:
        arguments += [f"+levels={levels}", f"+level_step={level_step}"]
    return tester_body(root, arguments, list(searches), steps, False, cal=cal, saves=saves, after=after,
                       levels=levels)


# stage delay of the chain, over ten stages of the first conversion
T_INV_SAVES = ("v(xdut.xtdc.tap3)", "v(xdut.xtdc.tap13)")
T_INV_AFTER = ("meas tran tap_span trig v(xdut.xtdc.tap3) val=0.5 cross=1 targ v(xdut.xtdc.tap13) val=0.5 cross=1",
               "let t_inv_ps = tap_span / 10 * 1e12",
               'echo "t_inv_ps = $&t_inv_ps"')


def write(folder, file_name, text):
    path = os.path.join(folder, file_name)
    with open(path, "w") as handle:
        handle.write(text)
    return path


def run(folder, name, text):
    path = write(folder, name + ".sp", text)
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    write(folder, name + ".log", log)
    return values_of(name, log, result.returncode)


def values_of(name, log, returncode=0):
    if returncode != 0 or re.search(COSIM_FAILURE, log):
        raise BenchError(f"{name} failed, see {name}.log")

    # ngspice keeps the first of two definitions and only warns, so the run may have simulated
    # another view of a block than the sign-off's netlist
    if redefined := re.findall(REDEFINED, log):
        raise BenchError(f"{name} defines {', '.join(sorted(set(redefined)))} twice, see {name}.log")
    try:
        return figures.read_values(log)
    except figures.FigureError as error:
        raise BenchError(f"{name}: {error}") from None


def need(values, name):
    try:
        return figures.need(values, name)
    except figures.FigureError:
        raise BenchError(f"{name} was not found in the run, so its search was not bracketed or did "
                         "not finish") from None


def codes_of(values):
    if "tester_conversions" not in values:
        raise BenchError("the tester did not finish")
    offset_code, lsb_code = need(values, "offset_code"), need(values, "lsb_code")
    if offset_code != int(offset_code) or not 0 <= offset_code <= 31:
        raise BenchError(f"offset code {offset_code} is no trim code")
    if lsb_code != int(lsb_code) or not 0 <= lsb_code <= 15:
        raise BenchError(f"lsb code {lsb_code} is no trim code")
    return int(offset_code), int(lsb_code)


def step_and_error(offset_landed, offset_other, code, other):
    """Trim step in mV per code, and the distance of the landed code from the least offset.

    Higher codes load line P and move the transition up, so the offset at code + j is taken as
    offset + j step. Where the other code shows no positive step (a dead trim code), only the two
    measured codes are compared.
    """
    step = (offset_other - offset_landed) / (other - code)
    if step <= 0:
        return step, 0 if abs(offset_landed) <= abs(offset_other) else 1
    return step, abs(round(-offset_landed / step))


class Context:
    def __init__(self):
        self.folder = os.environ["SIGNOFF_DIR"]
        self.root = os.getcwd()
        with open(os.environ["SIGNOFF_HEADER"]) as handle:
            self.header = handle.read()
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        self.search_header = at_search_conditions(self.header)

    def at_corner(self, name, body):
        return run(self.folder, name, deck(f"necstep {name}", self.header, self.netlist, body))

    def procedure(self):
        text = deck("necstep procedure", self.search_header, self.netlist, procedure_body(self.root))
        return codes_of(run(self.folder, "procedure", text))


# outer transitions after the staircase, within about 23 % of their ideal places
STAIRCASE_WINDOW_MV = 12.0
STAIRCASE_STEPS = 5
LEVELS = 16


def staircase(context):
    offset_code, lsb_code = context.procedure()
    searches = [Search("first_mv", -OUTER_MV - STAIRCASE_WINDOW_MV, -OUTER_MV + STAIRCASE_WINDOW_MV, 1),
                Search("last_mv", OUTER_MV - STAIRCASE_WINDOW_MV, OUTER_MV + STAIRCASE_WINDOW_MV, 15)]
    values = context.at_corner("staircase", stored_body(context.root, offset_code, lsb_code, searches,
                                                        STAIRCASE_STEPS, cal=False, levels=LEVELS))
    return staircase_figures(values, offset_code, lsb_code)


def staircase_figures(values, offset_code, lsb_code):
    result = figures.staircase(values)
    result.update(offset_code=offset_code, lsb_code=lsb_code)
    if "first_mv" in values and "last_mv" in values:
        result.update(figures.transfer(values))
    else:
        print("converter.py: an outer transition lies outside its window, so lsb_mv is not measured",
              file=sys.stderr)
    return result


# wide mode: 10 mV code centres over +-80 mV, outer transitions at +-70 mV
WIDE_STEP_MV = 10.0
WIDE_OUTER_MV = 70.0
WIDE_WINDOW_MV = 16.0
FULL_SCALE_MV = 80.0
FULL_SCALE_CONVERSION = 3


def in_wide_mode(body):
    """The same run with the macro's wide pin high. harness.inc sets wide_mode to 0 and ngspice
    takes the last definition, so the line must come after its include."""
    if ".include benches/harness.inc" not in body:
        raise BenchError("the run does not include the harness, so wide_mode is not set")
    return "\n".join([body, ".param wide_mode=1"])


# The stop meets the timeout at the root of the tdc's clock tree, after the mid-scale stages, so
# the margin is taken there; the stop at the core's output is printed beside it.
FULL_SCALE_MEASURES = (("root_stop_s", "xdut.xtdc.treein"), ("core_stop_s", "xdut.stop"),
                       ("timeout_s", "xdut.tmo"))


def full_scale_body(offset_code, lsb_code):
    """Static codes without the logic, the level held at full scale, the first two conversions
    as warm-ups."""
    stop = 10 * (FULL_SCALE_CONVERSION + 1)
    return in_wide_mode("\n".join([
        f".param trim_code={offset_code} lsb_code={lsb_code}",
        ".include benches/harness.inc",
        ".include benches/static_codes.inc",
        ".option trtol=1",
        f"vlevel level 0 {FULL_SCALE_MV / 1000:.4f}",
        "bsource_p source_p 0 v=0.7+v(level)/2",
        "bsource_n source_n 0 v=0.7-v(level)/2",
        ".save v(xdut.xtdc.treein) v(xdut.stop) v(xdut.tmo)",
        f".tran 50p {stop}n",
        *(f".meas tran {name} when v({node})={{vdd/2}} rise={FULL_SCALE_CONVERSION}"
          for name, node in FULL_SCALE_MEASURES),
    ]))


def timeout_margins(values, conversion=FULL_SCALE_CONVERSION):
    """Time from each stop to the timeout in ps, positive when the timeout comes after the stop.
    Every edge must lie in the high phase of its own conversion."""
    launch = 10e-9 * conversion
    times = {}
    for name, _ in FULL_SCALE_MEASURES:
        time = need(values, name)
        if not launch < time < launch + 5e-9:
            raise BenchError(f"{name} = {time} lies outside conversion {conversion}")
        times[name] = time
    return {"timeout_margin_ps": (times["timeout_s"] - times["root_stop_s"]) * 1e12,
            "core_stop_margin_ps": (times["timeout_s"] - times["core_stop_s"]) * 1e12}


def stretch(context):
    offset_code, lsb_code = context.procedure()
    searches = [Search("first_mv", -WIDE_OUTER_MV - WIDE_WINDOW_MV, -WIDE_OUTER_MV + WIDE_WINDOW_MV, 1),
                Search("last_mv", WIDE_OUTER_MV - WIDE_WINDOW_MV, WIDE_OUTER_MV + WIDE_WINDOW_MV, 15)]
    values = context.at_corner("stretch", in_wide_mode(stored_body(
        context.root, offset_code, lsb_code, searches, STAIRCASE_STEPS, cal=False, levels=LEVELS,
        level_step=WIDE_STEP_MV)))
    result = staircase_figures(values, offset_code, lsb_code)
    full_scale = context.at_corner("full_scale", full_scale_body(offset_code, lsb_code))
    try:
        result.update(timeout_margins(full_scale))
    except BenchError as error:
        print(f"converter.py: {error}, so timeout_margin_ps is not measured", file=sys.stderr)
    return result


# outer transitions at the corner: trimmed within about 10 %, untrimmed within about 30 %
TRIMMED_WINDOW_MV = 8.0
UNTRIMMED_WINDOW_MV = 18.0
TRANSFER_STEPS = 6


def transfer(context):
    offset_code, lsb_code = context.procedure()
    searches = [
        Search("first_mv", -OUTER_MV - TRIMMED_WINDOW_MV, -OUTER_MV + TRIMMED_WINDOW_MV, 1),
        Search("last_mv", OUTER_MV - TRIMMED_WINDOW_MV, OUTER_MV + TRIMMED_WINDOW_MV, 15),
        Search("untrimmed_first_mv", -OUTER_MV - UNTRIMMED_WINDOW_MV, -OUTER_MV + UNTRIMMED_WINDOW_MV, 1,
               lsb=UNTRIMMED_LSB),
        Search("untrimmed_last_mv", OUTER_MV - UNTRIMMED_WINDOW_MV, OUTER_MV + UNTRIMMED_WINDOW_MV, 15,
               lsb=UNTRIMMED_LSB),
    ]
    values = context.at_corner("transfer", stored_body(context.root, offset_code, lsb_code, searches,
                                                       TRANSFER_STEPS, cal=False, saves=T_INV_SAVES,
                                                       after=T_INV_AFTER))
    trimmed = figures.transfer({"first_mv": need(values, "first_mv"), "last_mv": need(values, "last_mv")})
    untrimmed = figures.transfer({"first_mv": need(values, "untrimmed_first_mv"),
                                  "last_mv": need(values, "untrimmed_last_mv")})
    result = dict(trimmed)
    result.update(untrimmed_lsb_mv=untrimmed["lsb_mv"], offset_code=offset_code, lsb_code=lsb_code,
                  t_inv_ps=need(values, "t_inv_ps"))
    return result


# The offsets are bisected at the corner only: the landed code in a fixed window, and code 16
# (or 17 where the search landed on 16) in a window from the nominal trim steps, which widens
# with the distance because a step may lie anywhere from 0.75 to 2.25 mV. The landed window of
# +-16 mV in six steps keeps the 0.5 mV grid of the +-8 mV window in five, and holds the offsets
# that drift out of +-8 mV away from 27 C and 1.2 V.
LANDED_WINDOW_MV = 16.0
NOMINAL_STEP_MV = 1.5
CORNER_STEPS = 6


def reference_window(offset_code):
    reference = MIDDLE if offset_code != MIDDLE else MIDDLE + 1
    distance = reference - offset_code
    ends = (distance * 0.5 * NOMINAL_STEP_MV, distance * 1.5 * NOMINAL_STEP_MV)
    return reference, min(ends) - LANDED_WINDOW_MV, max(ends) + LANDED_WINDOW_MV


def trim(context):
    offset_code, lsb_code = context.procedure()
    reference, low, high = reference_window(offset_code)
    corner = context.at_corner("offsets", stored_body(context.root, offset_code, lsb_code, [
        Search("landed_mv", -LANDED_WINDOW_MV, LANDED_WINDOW_MV, 8),
        Search("reference_mv", low, high, 8, trim=reference),
    ], CORNER_STEPS, cal=True))
    landed = need(corner, "landed_mv")
    result = {"offset_code": offset_code, "lsb_code": lsb_code, "offset_mv": landed}
    if "reference_mv" in corner:
        step, error = step_and_error(landed, corner["reference_mv"], offset_code, reference)
        result.update(search_error_codes=error, step_mv=step)
        result["offset_before_mv"] = corner["reference_mv"] if reference == MIDDLE else landed
    else:
        print(f"converter.py: the code-{reference} search at the corner was not bracketed, so "
              "search_error_codes, offset_before_mv and step_mv are not measured", file=sys.stderr)
    return result


BENCHES = {"staircase": staircase, "stretch": stretch, "transfer": transfer, "trim": trim}


def finish(script, bench, errors=()):
    """Runs a command bench on the corner's context and prints its figures with the CPU time of
    its simulations; a failed bench prints why and returns 1."""
    try:
        result = bench(Context())
    except (BenchError, figures.FigureError, OSError, KeyError, *errors) as error:
        print(f"{script}: {error}", file=sys.stderr)
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    result["cpu_s"] = usage.ru_utime + usage.ru_stime
    figures.print_figures(result)
    return 0


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print("usage: converter.py {" + "|".join(BENCHES) + "}", file=sys.stderr)
        return 2
    return finish("converter.py", BENCHES[argv[1]])


if __name__ == "__main__":
    sys.exit(main(sys.argv))
