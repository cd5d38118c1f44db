#!/usr/bin/env python3
"""Trim bench: the search at 27 C and 1.2 V, then the offset at the corner, on one mismatch sample.

The search runs in the logic through d_cosim. The offsets are the 7/8 transitions, found by the
tester bisection of benches/tester/level_search.sv, at the landed code and its upper neighbour
under the search's conditions, and at the landed code and code 16 at the corner. The step printed
for the corner is the mean step between those two codes (the neighbour's when the landed code is 16).
Both runs take the same header, so the same seed draws the same sample. This was checked once at tt
and code 16 with the mismatch models: two runs with seed 3 under the same conditions both gave
-31.05 mV, and seed 5 gave +11.48 mV.
"""
import os
import re
import subprocess
import sys

SEARCH_TEMP = 27
SEARCH_VDD = 1.2
STEPS = 6
HOME_WINDOW_MV = 16.0
CORNER_WINDOW_MV = 8.0
MIDDLE = 16


# a co-simulation that cannot load only warns in ngspice, so its messages count as errors
COSIM_FAILURE = r"(?im)^\s*error|unable to open input file|mismatched xspice/co-simulator"


class BenchError(Exception):
    pass


def at_search_conditions(header):
    text, temps = re.subn(r"(?im)^\.temp\s+\S+", f".temp {SEARCH_TEMP}", header)
    text, supplies = re.subn(r"(?im)^\.param\s+vdd\s*=\s*\S+", f".param vdd={SEARCH_VDD}", text)
    if temps != 1 or supplies != 1:
        raise BenchError("the header has no single .temp and .param vdd line")
    return text


def deck(title, header, netlist, root, body):
    return "\n".join([title, header, f".include {netlist}", ".include benches/harness.inc",
                      body.replace("$ROOT", root), ".option method=trap reltol=1e-4 klu", ".end", ""])


def search_body(root):
    return "\n".join([
        ".include benches/cosim.inc",
        '.model necstep_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/necstep.vvp"] delay=150p',
        ".include benches/search_run.inc",
        ".save v(t4) v(t3) v(t2) v(t1) v(t0) v(trim_done)",
        ".tran 50p 166n",
        *(f".meas tran trim_bit{k} find v(t{k}) at=165n" for k in range(5)),
        ".meas tran done find v(trim_done) at=165n",
    ])


def offset_body(searches, window, steps=STEPS):
    args = [f'"+searches={len(searches)}"', f'"+steps={steps}"', '"+warmup=1"', '"+settle=1"']
    for index, (name, code, centre) in enumerate(searches):
        args += [f'"+low{index}={centre - window:.3f}"', f'"+high{index}={centre + window:.3f}"',
                 f'"+threshold{index}=8"',
                 f'"+trim{index}={code}"', f'"+name{index}_{name}"']
    conversions = 1 + 2 * steps * len(searches)
    stop = 10 * (conversions + 2)
    return "\n".join([
        ".include benches/search.inc",
        '.model level_search d_cosim simulation="ivlng" delay=100p',
        '+ sim_args=["$ROOT/build/tester/search_cosim.vvp", ' + ", ".join(args) + "]",
        ".save v(level)",
        f".tran 50p {stop}n",
        f".meas tran level_end find v(level) at={stop - 1}n",
    ])


def run(folder, name, text):
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, name + ".log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(COSIM_FAILURE, result.stdout + result.stderr):
        raise BenchError(f"{name} failed, see {name}.log")
    return read_values(result.stdout)


def read_values(text):
    values = {}
    for name, number in re.findall(r"(?m)^\s*(\w+)\s*=\s*([-+0-9.eE]+)", text):
        try:
            values[name.lower()] = float(number)
        except ValueError:
            raise BenchError(f"{name} = {number} is no number") from None
    return values


def landed_code(values, vdd):
    if values.get("done", 0.0) < vdd / 2:
        raise BenchError("the search did not finish")
    code = 0
    for bit in range(5):
        name = f"trim_bit{bit}"
        if name not in values:
            raise BenchError(f"{name} was not measured")
        code |= (values[name] > vdd / 2) << bit
    return code


def neighbour(code):
    return code + 1 if code < 31 else code - 1


def need(values, name):
    if name not in values:
        raise BenchError(f"{name} was not found, so its search was not bracketed or did not run")
    return values[name]


def step_and_error(offset_landed, offset_neighbour, code, other):
    """Trim step in mV per code, and the distance of the landed code from the least offset.

    Higher codes load line P and move the transition up, so the offset at code + j is taken as
    offset + j step. Where the neighbour shows no positive step (a dead trim code), only the two
    measured codes are compared.
    """
    step = (offset_neighbour - offset_landed) / (other - code)
    if step <= 0:
        return step, 0 if abs(offset_landed) <= abs(offset_neighbour) else 1
    best = round(-offset_landed / step)
    return step, abs(best)


def main():
    folder = os.environ["SIGNOFF_DIR"]
    root = os.getcwd()
    with open(os.environ["SIGNOFF_HEADER"]) as handle:
        header = handle.read()
    netlist = os.environ["SIGNOFF_NETLIST"]
    search_header = at_search_conditions(header)

    code = landed_code(run(folder, "search", deck("trim search", search_header, netlist, root,
                                                    search_body(root))), SEARCH_VDD)
    other = neighbour(code)

    home = run(folder, "offset_search_conditions", deck(
        "offsets at the search's conditions", search_header, netlist, root,
        offset_body([("landed_mv", code, 0.0), ("neighbour_mv", other, 0.0)], HOME_WINDOW_MV)))
    landed_home = need(home, "landed_mv")
    step_home, error = step_and_error(landed_home, need(home, "neighbour_mv"), code, other)

    # At the corner the step is taken between the landed code and code 16, or its neighbour when
    # it landed on 16. Both windows are centred where the search's conditions put them.
    reference = MIDDLE if code != MIDDLE else other
    corner = run(folder, "offset_corner", deck(
        "offsets at the corner", header, netlist, root,
        offset_body([("landed_mv", code, landed_home),
                     ("reference_mv", reference, landed_home + (reference - code) * max(step_home, 0.0))],
                    CORNER_WINDOW_MV)))
    landed = need(corner, "landed_mv")
    step_corner, _ = step_and_error(landed, need(corner, "reference_mv"), code, reference)
    before = need(corner, "reference_mv") if reference == MIDDLE else landed

    print(f"trim_code = {code}")
    print(f"offset_mv = {landed:.4f}")
    print(f"offset_before_mv = {before:.4f}")
    print(f"search_error_codes = {error}")
    print(f"step_mv = {step_corner:.4f}")
    print(f"step_search_conditions_mv = {step_home:.4f}")
    print(f"offset_neighbour_mv = {need(home, 'neighbour_mv'):.4f}")
    print(f"offset_search_conditions_mv = {landed_home:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, KeyError) as error:
        print(f"trim.py: {error}", file=sys.stderr)
        sys.exit(1)
