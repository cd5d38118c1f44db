#!/usr/bin/env python3
import os
import pathlib
import re
import resource
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
RTL = [ROOT / "rtl" / name for name in ("necstep_logic.sv", "therm_decode.sv", "trim_search.sv")]
MODEL = ROOT / "model" / "necstep_model.sv"
PARAMETERS = ROOT / "model" / "nominal.params"
CASES = ["ramp", "over_range", "forcing", "bubbles", "trim_range", "search_low", "search_high", "median",
         "trim_load", "lsb_trim"]


class BenchError(Exception):
    pass


def work_folder():
    if os.environ.get("SIGNOFF_DIR"):
        return pathlib.Path(os.environ["SIGNOFF_DIR"])
    return ROOT / "build" / "logic_bench"


def simulate(sources, work, name, arguments=()):
    for source in sources:
        if not pathlib.Path(source).is_file():
            raise BenchError(f"missing {source}")
    binary = work / f"{name}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, sources)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"{name} does not compile:\n{compiled.stdout}{compiled.stderr}")
    result = subprocess.run(["vvp", "-n", str(binary), *arguments], capture_output=True, text=True, timeout=600)
    (work / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"FATAL|ERROR", result.stdout + result.stderr):
        raise BenchError(f"{name} stopped with status {result.returncode}:\n{result.stdout[-2000:]}{result.stderr}")
    return result.stdout


def case_figures(log):
    """Failures and cases from the bench's case lines; every case once, and the bench's own count agrees."""
    results = {}
    for name, verdict in re.findall(r"^case (\w+) (\S+)$", log, re.M):
        if name in results:
            raise BenchError(f"case {name} reported twice")
        if verdict not in ("pass", "fail"):
            raise BenchError(f"case {name} has the verdict {verdict}")
        results[name] = verdict == "pass"
    missing = [name for name in CASES if name not in results]
    unknown = [name for name in results if name not in CASES]
    if missing or unknown:
        raise BenchError(f"cases missing {missing}, unknown {unknown}")
    failures = sum(not passed for passed in results.values())
    printed = dict(re.findall(r"^(failures|cases) = (\d+)$", log, re.M))
    if printed != {"failures": str(failures), "cases": str(len(results))}:
        raise BenchError(f"bench counts {printed} disagree with its case lines")
    return {"failures": failures, "cases": len(results)}


def reset_figures(log):
    found = re.findall(r"^reset_unknowns = (\d+)$", log, re.M)
    if len(found) != 1:
        raise BenchError(f"reset bench printed {len(found)} reset_unknowns lines")
    return {"reset_unknowns": int(found[0])}


def main():
    work = work_folder()
    work.mkdir(parents=True, exist_ok=True)
    try:
        figures = reset_figures(simulate([*RTL, ROOT / "benches" / "logic_reset_tb.sv"], work, "logic_reset"))
        log = simulate([MODEL, *RTL, ROOT / "benches" / "logic_tb.sv"], work, "logic",
                       [f"+model_params={PARAMETERS}", "+model_noise_uv=0", "+model_seed=1"])
        figures.update(case_figures(log))
    except (BenchError, subprocess.TimeoutExpired) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    for line in log.splitlines():
        if line.startswith("case ") and line.endswith(" fail"):
            print(line, file=sys.stderr)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = round(usage.ru_utime + usage.ru_stime, 2)
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
