#!/usr/bin/env python3
"""Block benches at the crossings that the locked corners leave out.

Each bench is first run by `signoff sim` at tt, so that its deck and cells are written as in the
sign-off. The deck's corner lines are then set to each crossing and run again with ngspice in a
folder of its own. The figures go to OUT/crossed.csv and a Markdown table to OUT/crossed.md.

usage: crossed.py OUT BENCH [BENCH ...]
"""
import csv
import os
import re
import shutil
import subprocess
import sys
import tomllib

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import figures  # noqa: E402

CONFIG = "signoff/necstep.toml"

# name: MOS corner, supply, temperature, passives
CROSSINGS = {
    "ff_hot_low": ("ff", 1.08, 105, "bcs"),
    "ss_cold_high": ("ss", 1.32, -40, "wcs"),
    "tt_wcs": ("tt", 1.2, 27, "wcs"),
    "tt_bcs": ("tt", 1.2, 27, "bcs"),
    "ss_hot_bcs": ("ss", 1.08, 105, "bcs"),
    "ff_cold_wcs": ("ff", 1.32, -40, "wcs"),
}


class CrossError(Exception):
    pass


def at_crossing(deck, process, vdd, temp, passives):
    rules = [
        (r"(cornerMOS[lh]v\.lib\s+)mos_\w+", rf"\g<1>mos_{process}"),
        (r"(cornerRES\.lib\s+)res_\w+", rf"\g<1>res_{passives}"),
        (r"(cornerCAP\.lib\s+)cap_\w+", rf"\g<1>cap_{passives}"),
        (r"(cornerDIO\.lib\s+)dio_\w+", rf"\g<1>dio_{process}"),
        (r"(?m)^\.temp\s+\S+", f".temp {temp}"),
        (r"(?m)^\.param\s+vdd\s*=\s*\S+", f".param vdd={vdd}"),
    ]
    for pattern, replacement in rules:
        deck, count = re.subn(pattern, replacement, deck)
        if count == 0:
            raise CrossError(f"the deck has no line for {pattern}")
    return deck


def post_command(bench):
    with open(CONFIG, "rb") as handle:
        config = tomllib.load(handle)
    for entry in config.get("bench", []):
        if entry.get("name") == bench:
            return entry.get("post")
    raise CrossError(f"no bench {bench} in {CONFIG}")


def run_bench(out, bench):
    post = post_command(bench)
    typical = os.path.join(out, "typical", bench)
    subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", "tt", "--out", typical], check=True,
                   stdout=subprocess.DEVNULL)
    source = os.path.join(typical, "spec", bench, "tt")
    with open(os.path.join(source, "run.sp")) as handle:
        deck = handle.read()
    rows = []
    for name, (process, vdd, temp, passives) in CROSSINGS.items():
        folder = os.path.join(out, name, bench)
        shutil.rmtree(folder, ignore_errors=True)
        shutil.copytree(source, folder, ignore=shutil.ignore_patterns("*.log", "*.raw", "cosim*"))
        shutil.copy(os.path.join(typical, "spice", ".spiceinit"), folder)
        with open(os.path.join(folder, "run.sp"), "w") as handle:
            handle.write(at_crossing(deck, process, vdd, temp, passives))
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
        log = result.stdout + result.stderr
        with open(os.path.join(folder, "run.log"), "w") as handle:
            handle.write(log)
        failed = result.returncode != 0 or re.search(r"(?im)^\s*error", log)
        if post and not failed:
            after = subprocess.run(post.split(), capture_output=True, text=True,
                                   env=dict(os.environ, SIGNOFF_DIR=folder))
            failed = after.returncode != 0
            log += after.stdout
        values = {} if failed else figures.read_values(log)
        failed = failed or not values
        rows.append((name, bench, "failed" if failed else "", values))
    return rows


def main(argv):
    if len(argv) < 3:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    out = os.path.abspath(argv[1])
    rows = []
    for bench in argv[2:]:
        rows += run_bench(out, bench)
    with open(os.path.join(out, "crossed.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["crossing", "bench", "status", "figure", "value"])
        for name, bench, status, values in rows:
            for figure, value in sorted(values.items()):
                writer.writerow([name, bench, status, figure, f"{value:.6g}"])
            if not values:
                writer.writerow([name, bench, status or "no figures", "", ""])
    names = list(CROSSINGS)
    with open(os.path.join(out, "crossed.md"), "w") as handle:
        handle.write("| Bench | Figure | " + " | ".join(names) + " |\n")
        handle.write("|---|---|" + "---|" * len(names) + "\n")
        for bench in argv[2:]:
            found = {(name, figure): value for name, b, _, values in rows if b == bench
                     for figure, value in values.items()}
            for figure in sorted({figure for _, figure in found}):
                cells = [f"{found[(name, figure)]:.4g}" if (name, figure) in found else "-" for name in names]
                handle.write(f"| `{bench}` | {figure} | " + " | ".join(cells) + " |\n")
    failed = [(name, bench) for name, bench, status, _ in rows if status]
    for name, bench in failed:
        print(f"crossed.py: {bench} failed at {name}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
