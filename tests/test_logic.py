"""Tests of the trim logic bench script"""

import os
import re
import shutil
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.join(HERE, "..")
CASES = os.path.join(HERE, "cases")
SCRIPT = os.path.join(ROOT, "tb", "run_logic.py")
sys.path.insert(0, os.path.join(ROOT, "tb"))

import run_logic  # noqa: E402
from run_logic import LogicError  # noqa: E402

BENCH_OUTPUT = """\
progress: target sweep, equal steps
FAIL sweep equal steps, offset 0 uV, target 1100000 uV: kept index 1 (1140000 uV) for a threshold of 1100000 uV
progress: ties
FAIL tie between indices 3 and 4, comparator high at the tie: DONE rose after 4 decisions
summary: 12 cases, 2 failed
"""

RESET_OUTPUT = """\
progress: in reset, 64 of 1536 output bits unknown
progress: after release, 0 of 1536 output bits unknown
summary: 3072 output bits checked, 64 unknown
"""


def figures(stdout):
    return {name: int(value) for name, value in re.findall(r"^(\w+) = (\d+)$", stdout, re.MULTILINE)}


def run_script(tmp_path, *arguments):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "run"))
    return subprocess.run([sys.executable, SCRIPT, *arguments], capture_output=True, text=True, env=environment)


# Bench summary
def test_bench_failures_are_read():
    assert run_logic.bench_failures(BENCH_OUTPUT) == 2


def test_clean_bench_reads_zero():
    assert run_logic.bench_failures("summary: 4889 cases, 0 failed\n") == 0


def test_bench_count_must_match_its_listed_failures():
    with pytest.raises(LogicError, match="lists 1"):
        run_logic.bench_failures(BENCH_OUTPUT.replace("FAIL tie", "tie"))


def test_bench_without_a_summary_fails():
    with pytest.raises(LogicError, match="no summary"):
        run_logic.bench_failures(BENCH_OUTPUT.split("summary")[0])


def test_garbled_bench_summary_fails():
    with pytest.raises(LogicError, match="garbled"):
        run_logic.bench_failures(BENCH_OUTPUT.replace("12 cases", "twelve cases"))


def test_bench_with_two_summaries_fails():
    with pytest.raises(LogicError, match="2 summaries"):
        run_logic.bench_failures(BENCH_OUTPUT + "summary: 12 cases, 2 failed\n")


def test_bench_that_ran_nothing_fails():
    with pytest.raises(LogicError, match="no case"):
        run_logic.bench_failures("summary: 0 cases, 0 failed\n")


# Reset summary
def test_reset_unknowns_are_read():
    assert run_logic.reset_unknowns(RESET_OUTPUT) == 64


def test_reset_without_a_summary_fails():
    with pytest.raises(LogicError, match="no summary"):
        run_logic.reset_unknowns(RESET_OUTPUT.split("summary")[0])


def test_garbled_reset_summary_fails():
    with pytest.raises(LogicError, match="garbled"):
        run_logic.reset_unknowns(RESET_OUTPUT.replace("64 unknown", "x unknown"))


def test_reset_that_checked_nothing_fails():
    with pytest.raises(LogicError, match="no output bit"):
        run_logic.reset_unknowns("summary: 0 output bits checked, 0 unknown\n")


# Whole script on the logic
def test_logic_passes(tmp_path):
    done = run_script(tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout) == {"failures": 0, "unknown_outputs": 0}


def test_planted_fault_is_counted(tmp_path):
    copy = tmp_path / "copy"
    (copy / "rtl").mkdir(parents=True)
    shutil.copy(os.path.join(ROOT, "rtl", "rhota_trim.sv"), copy / "rtl")
    with open(os.path.join(HERE, "faults", "test_hold_sync.patch")) as patch:
        subprocess.run(["patch", "-p1", "-d", str(copy)], stdin=patch, check=True, capture_output=True)
    done = run_script(tmp_path, "--rtl", str(copy / "rtl" / "rhota_trim.sv"))
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["failures"] >= 1
    assert "FAIL TEST dropped after two decisions, CLK stopped" in done.stdout


def test_broken_source_fails(tmp_path):
    done = run_script(tmp_path, "--rtl", os.path.join(CASES, "rhota_trim_broken.sv"))
    assert done.returncode != 0
    assert "iverilog failed" in done.stderr
    assert figures(done.stdout) == {}


def test_missing_source_fails(tmp_path):
    done = run_script(tmp_path, "--rtl", str(tmp_path / "absent.sv"))
    assert done.returncode != 0
    assert figures(done.stdout) == {}
