#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# bist.py  Builds and runs the March C- and reset testbenches
# ---------------------------------------------------------------------------
"""Run from anywhere, with the folder that holds krill_params.svh and krill_leakage.svh:
python3 tb/bist.py --params DIR
The scratch folder is SIGNOFF_DIR, or build/bist when it is not set.
"""

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONTROLLER = ROOT / "rtl" / "krill_bist.sv"
MODEL = ROOT / "model" / "krill_macro_model.sv"
BENCH = ROOT / "tb" / "krill_bist_tb.sv"
RESET_BENCH = ROOT / "tb" / "krill_bist_reset_tb.sv"
TOOLS = ("verilator", "iverilog", "vvp")


class BistError(Exception):
    pass


def run(command, log):
    """Run a tool with its output in log, and return that output."""
    with open(log, "w") as out:
        result = subprocess.run(command, cwd=log.parent, stdout=out, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise BistError(f"{Path(command[0]).name} exited with {result.returncode}, see {log}")
    return log.read_text()


def figure(text, name, log):
    values = re.findall(rf"^{name} = (\d+)$", text, re.MULTILINE)
    if len(values) != 1:
        raise BistError(f"{log} holds {len(values)} lines of {name}, not one")
    return int(values[0])


def fresh(folder):
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    return folder


# ===========================================================================
# Verilator bench
# ===========================================================================
def march_bench(folder, params):
    folder = fresh(folder)
    run(["verilator", "--binary", "--timing", "-j", "2", "--timescale", "1ns/1ps",
         "--top-module", "krill_bist_tb", f"+incdir+{params}", "-Mdir", str(folder / "obj"),
         "-o", "krill_bist_tb", str(CONTROLLER), str(MODEL), str(BENCH)],
        folder / "build.log")
    log = folder / "run.log"
    text = run([str(folder / "obj" / "krill_bist_tb")], log)
    for line in text.splitlines():
        if line.startswith("case "):
            print(line)
    return figure(text, "failures", log)


# ===========================================================================
# Icarus reset test
# ===========================================================================
def reset_test(folder, params):
    folder = fresh(folder)
    files = folder / "files.f"
    files.write_text("\n".join([f"+incdir+{params}", str(CONTROLLER), str(MODEL),
                                str(RESET_BENCH)]) + "\n")
    run(["iverilog", "-g2012", "-s", "krill_bist_reset_tb", "-o", "reset.vvp", "-c", str(files)],
        folder / "build.log")
    log = folder / "run.log"
    text = run(["vvp", "-n", "reset.vvp"], log)
    for line in text.splitlines():
        if line.startswith("unknown output "):
            print(line)
    return figure(text, "unknown_outputs", log)


def main():
    parser = argparse.ArgumentParser(description="March C- controller benches")
    parser.add_argument("--params", required=True, type=Path,
                        help="folder that holds krill_params.svh and krill_leakage.svh")
    args = parser.parse_args()
    scratch = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "bist").resolve()
    params = args.params.resolve()

    try:
        missing = [tool for tool in TOOLS if shutil.which(tool) is None]
        if missing:
            raise BistError(f"not on PATH: {', '.join(missing)}")
        for path in (params / "krill_params.svh", params / "krill_leakage.svh", CONTROLLER, MODEL, BENCH,
                     RESET_BENCH):
            if not path.is_file():
                raise BistError(f"{path} is missing")

        failures = march_bench(scratch / "verilator", params)
        unknown_outputs = reset_test(scratch / "icarus", params)
    except (BistError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"CPU time of the builds and runs: {used.ru_utime + used.ru_stime:.1f} s")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown_outputs}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
