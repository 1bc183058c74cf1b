#!/usr/bin/env python3
# RHOTA trim logic bench and reset test

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "tb" / "rhota_trim_tb.sv"
RESET_TEST = ROOT / "tb" / "rhota_trim_reset_tb.sv"
RTL = ROOT / "rtl" / "rhota_trim.sv"


class LogicError(Exception):
    pass


def say(message):
    print(f"logic: {message}", flush=True)


def one_summary(text, pattern, what):
    lines = [line for line in text.splitlines() if line.startswith("summary")]
    if not lines:
        raise LogicError(f"the {what} printed no summary")
    if len(lines) > 1:
        raise LogicError(f"the {what} printed {len(lines)} summaries")
    match = re.fullmatch(pattern, lines[0])
    if not match:
        raise LogicError(f"the {what} summary is garbled: {lines[0]!r}")
    return [int(group) for group in match.groups()]


# Read the bench's failures
# The summary's count must match the FAIL lines, and a bench that ran no case fails.
def bench_failures(text):
    cases, failed = one_summary(text, r"summary: (\d+) cases, (\d+) failed", "bench")
    listed = sum(1 for line in text.splitlines() if line.startswith("FAIL "))
    if cases == 0:
        raise LogicError("the bench ran no case")
    if failed != listed or failed > cases:
        raise LogicError(f"the bench counts {failed} failed cases of {cases} but lists {listed}")
    return failed


# Read the reset test's unknown output bits
def reset_unknowns(text):
    checked, unknown = one_summary(text, r"summary: (\d+) output bits checked, (\d+) unknown", "reset test")
    if checked == 0:
        raise LogicError("the reset test checked no output bit")
    if unknown > checked:
        raise LogicError(f"the reset test counts {unknown} unknown bits of {checked}")
    return unknown


def simulate(name, what, bench, rtl, work):
    image = work / f"{name}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), str(bench), str(rtl)],
                              capture_output=True, text=True)
    (work / f"{name}_compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not image.is_file():
        sys.stderr.write(compiled.stderr)
        raise LogicError(f"iverilog failed on the {what} with exit code {compiled.returncode}")

    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=work)
    (work / f"{name}.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        sys.stderr.write(ran.stdout[-2000:] + ran.stderr)
        raise LogicError(f"vvp failed on the {what} with exit code {ran.returncode}")
    if re.search(r"^(FATAL|ERROR)", ran.stdout + ran.stderr, re.MULTILINE):
        raise LogicError(f"the {what} stopped on an error, see {work / (name + '.log')}")
    return ran.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the trim logic's bench and reset test")
    parser.add_argument("--rtl", type=Path, default=RTL, help="trim logic source")
    arguments = parser.parse_args(argv)

    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise LogicError(f"{tool} is not installed")
    if not arguments.rtl.is_file():
        raise LogicError(f"{arguments.rtl} is missing")

    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "tb").resolve()
    work.mkdir(parents=True, exist_ok=True)

    # Run the self-checking bench
    say(f"compiling and running {BENCH.name} on {arguments.rtl}")
    output = simulate("bench", "bench", BENCH, arguments.rtl, work)
    for line in output.splitlines():
        if line.startswith(("progress:", "FAIL ", "summary")):
            say(line.removeprefix("progress: "))
    failures = bench_failures(output)

    # Run the reset test
    say(f"compiling and running {RESET_TEST.name}")
    output = simulate("reset", "reset test", RESET_TEST, arguments.rtl, work)
    for line in output.splitlines():
        if line.startswith(("progress:", "summary")):
            say(line.removeprefix("progress: "))
    unknowns = reset_unknowns(output)

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknowns}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except LogicError as error:
        print(f"logic: error: {error}", file=sys.stderr)
        sys.exit(1)
