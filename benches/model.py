#!/usr/bin/env python3
"""The model against the transistors at the corner, at offset code 16 and LSB code 8.

The block runs give the parameter file. The model, with the logic behind it, is bisected for
its 15 transitions in Icarus without noise, and the tester then bisects the same transitions on
the transistors, each in a short window around the model's value.
"""
import os
import re
import resource
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import converter  # noqa: E402
import figures  # noqa: E402
import model_blocks  # noqa: E402

TRANSITIONS = 15
OFFSET_CODE = 16
LSB_CODE = 8
WINDOW_MV = 6.0
STEPS = 3
LSB_MV = 7.5
SOURCES = ["model/necstep_model.sv", "model/necstep_channel.sv", "rtl/necstep_logic.sv", "rtl/therm_decode.sv",
           "rtl/trim_search.sv", "benches/model_transitions.sv"]


class ModelBenchError(Exception):
    pass


def transition_name(transition):
    return f"transition{transition:02d}_mv"


def read_transitions(text):
    """The transitions a run printed, by number; a transition reported as not bracketed, or
    not printed at all, is left out."""
    values = figures.read_values(text)
    found = {}
    for transition in range(1, TRANSITIONS + 1):
        name = transition_name(transition)
        if name in values:
            found[transition] = figures.need(values, name)
    return found


def model_transitions(root, folder, parameter_path):
    binary = os.path.join(folder, "model_transitions.vvp")
    compiled = subprocess.run(["iverilog", "-g2012", "-o", binary] + [os.path.join(root, source) for source in SOURCES],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise ModelBenchError("the model did not compile: " + compiled.stdout + compiled.stderr)
    result = subprocess.run(["vvp", "-n", binary, f"+model_params={parameter_path}", "+model_noise_uv=0",
                             f"+offset_code={OFFSET_CODE}", f"+lsb_code={LSB_CODE}"],
                            capture_output=True, text=True, cwd=folder)
    converter.write(folder, "model_transitions.log", result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"(?im)^\s*(fatal|error)", result.stdout + result.stderr):
        raise ModelBenchError("the model's run failed, see model_transitions.log")
    return read_transitions(result.stdout)


def searches(predicted):
    return [converter.Search(transition_name(transition)[:-3], value - WINDOW_MV, value + WINDOW_MV, transition,
                             trim=OFFSET_CODE, lsb=LSB_CODE)
            for transition, value in sorted(predicted.items())]


def transistor_transitions(values):
    found = {}
    for name, value in values.items():
        match = re.fullmatch(r"transition(\d\d)", name)
        if match:
            found[int(match.group(1))] = value
    return found


def compare(model, transistor):
    """Worst |transistor - model| in LSB over the transitions that both sides show. A transition
    that one side lacks counts as missing and sets the error to at least the window's half-width."""
    compared = sorted(set(model) & set(transistor))
    missing = TRANSITIONS - len(compared)
    errors = [abs(transistor[transition] - model[transition]) / LSB_MV for transition in compared]
    worst = max(errors) if errors else 0.0
    if missing:
        worst = max(worst, WINDOW_MV / LSB_MV)
    return {"transition_error_lsb": worst, "transitions_compared": len(compared), "transitions_missing": missing}


def run(context):
    parameter_path = os.path.join(context.folder, "model.params")
    model_blocks.write_parameters(context, parameter_path)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    blocks_cpu = usage.ru_utime + usage.ru_stime
    model = model_transitions(context.root, context.folder, parameter_path)
    if not model:
        raise ModelBenchError("the model shows no transition")
    body = converter.stored_body(context.root, OFFSET_CODE, LSB_CODE, searches(model), STEPS, cal=False)
    values = context.at_corner("transitions", body)
    if "tester_conversions" not in values:
        raise ModelBenchError("the tester did not finish")
    transistor = transistor_transitions(values)
    result = compare(model, transistor)
    worst = max(sorted(set(model) & set(transistor)),
                key=lambda transition: abs(transistor[transition] - model[transition]), default=None)
    if worst is not None:
        result["worst_transition"] = worst
    result["blocks_cpu_s"] = blocks_cpu
    return result


def main(argv):
    if len(argv) != 1:
        print("usage: model.py", file=sys.stderr)
        return 2
    return converter.finish("model.py", run, (ModelBenchError, model_blocks.ModelError))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
