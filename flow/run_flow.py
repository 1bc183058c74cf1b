#!/usr/bin/env python3
# RHOTA trim logic through the OpenROAD flow

import os
import re
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
DESIGN = "rhota_trim"
PLATFORM = "sky130hd"
CORNERS = ("slow", "fast")
CLEARS = ("rst_n", "test")

# Leave the other cores to the benches that run beside the flow
FLOW_CORES = "2"

FLOAT = r"[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"


class FlowError(Exception):
    pass


def say(message):
    print(f"flow: {message}", flush=True)


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None


def last_count(text, pattern, what):
    counts = re.findall(pattern, text, re.MULTILINE)
    if not counts:
        raise FlowError(f"no {what} in the log")
    return int(counts[-1])


# Count the routing violations
# TritonRoute leaves 5_route_drc.rpt empty when the route is clean, so the report's
# count must agree with the last count in the routing log.
def route_violations(report_text, log_text):
    entries = len(re.findall(r"^\s*violation type:", report_text, re.MULTILINE))
    if report_text.strip() and entries == 0:
        raise FlowError("5_route_drc.rpt holds text but no violation entry")
    logged = last_count(log_text, r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", "routing violation count")
    if logged != entries:
        raise FlowError(f"the routing log counts {logged} violations and 5_route_drc.rpt lists {entries}")
    return entries


# Count the antenna violations
# check_antennas writes drt_antennas.log only when a net breaks the rule, so the
# count is read from the routing log and the report must agree with it.
def antenna_violations(report_text, log_text):
    nets = last_count(log_text, r"\[INFO ANT-0002\] Found (\d+) net violations\.", "antenna net count")
    last_count(log_text, r"\[INFO ANT-0001\] Found (\d+) pin violations\.", "antenna pin count")
    if (nets == 0) != (report_text.strip() == ""):
        raise FlowError(f"the routing log counts {nets} antenna nets but drt_antennas.log disagrees")
    return nets


# Count the KLayout DRC items
def klayout_violations(lyrdb_text):
    try:
        database = ElementTree.fromstring(lyrdb_text)
    except ElementTree.ParseError as error:
        raise FlowError(f"6_drc.lyrdb is not a report database: {error}") from None
    items = database.find("items")
    if database.tag != "report-database" or items is None:
        raise FlowError("6_drc.lyrdb has no items section")
    total = 0
    for item in items.findall("item"):
        multiplicity = item.findtext("multiplicity", default="1").strip()
        if not multiplicity.isdigit():
            raise FlowError(f"6_drc.lyrdb has an item of multiplicity {multiplicity!r}")
        total += int(multiplicity)
    return total


# Count the electrical rule violations of the final report
def electrical_violations(finish_text):
    total = 0
    for rule in ("slew", "fanout", "cap"):
        counts = re.findall(rf"^max {rule} violation count (\d+)$", finish_text, re.MULTILINE)
        if len(counts) != 1:
            raise FlowError(f"6_finish.rpt has {len(counts)} max {rule} violation counts, not one")
        total += int(counts[0])
    return total


# Check the final constraints
# The slack means something only with a clock of at least 10 MHz and a 5% derate both ways.
def check_constraints(sdc_text):
    periods = re.findall(rf"^create_clock\b.*-period ({FLOAT}).*\[get_ports \{{?clk\}}?\]", sdc_text, re.MULTILINE)
    if len(periods) != 1:
        raise FlowError(f"6_final.sdc has {len(periods)} clocks on clk, not one")
    if float(periods[0]) > 100:
        raise FlowError(f"the clock period of {periods[0]} ns is slower than 10 MHz")
    for side, bound, worse in (("early", 0.95, float.__gt__), ("late", 1.05, float.__lt__)):
        factors = re.findall(rf"^set_timing_derate -{side} ({FLOAT})$", sdc_text, re.MULTILINE)
        if len(factors) != 1:
            raise FlowError(f"6_final.sdc has {len(factors)} {side} derates, not one")
        if worse(float(factors[0]), bound):
            raise FlowError(f"the {side} derate of {factors[0]} is less than 5%")
    return float(periods[0])


# Read one corner's STA session
# Every register's asynchronous pin must have a recovery check and a removal check with a slack,
# and both rst_n and test must reach those pins through a timed path.
# A clean session prints no warning, and one about the SPEF would leave wires without parasitics.
def corner_slack(text):
    complaints = re.findall(r"^\[(?:WARNING|ERROR) .*$", text, re.MULTILINE)
    if complaints:
        raise FlowError(f"the STA session complained: {complaints[0]}")

    slack = {}
    for check in ("max", "min"):
        found = re.findall(rf"^worst slack {check} ({FLOAT})$", text, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"{len(found)} worst {check} slack lines, not one")
        slack[check] = float(found[0])

    counts = re.findall(r"^rhota registers (\d+) async (\d+)$", text, re.MULTILINE)
    if len(counts) != 1:
        raise FlowError("no register count")
    registers, async_pins = (int(count) for count in counts[0])
    if registers == 0 or async_pins != registers:
        raise FlowError(f"{async_pins} asynchronous pins on {registers} registers")

    reset_slack = {"recovery": [], "removal": []}
    ports = {"recovery": [], "removal": []}
    sections = re.split(r"^rhota (recovery|removal) (\S+)$", text, flags=re.MULTILINE)
    for check, name, body in zip(sections[1::3], sections[2::3], sections[3::3]):
        if f"({check} check against" not in body or f"library {check} time" not in body:
            raise FlowError(f"{name} has no {check} check")
        found = re.findall(rf"^\s*({FLOAT})\s+slack \((?:MET|VIOLATED)\)$", body, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"{name} has {len(found)} {check} slacks, not one")
        if "/" in name:
            reset_slack[check].append(float(found[0]))
        else:
            ports[check].append(name)
    for check, values in reset_slack.items():
        if len(values) != async_pins:
            raise FlowError(f"{len(values)} {check} checks for {async_pins} asynchronous pins")
        if sorted(ports[check]) != sorted(CLEARS):
            raise FlowError(f"{check} is timed from {' '.join(ports[check]) or 'no port'}, not from {' '.join(CLEARS)}")
    if "rhota end" not in text:
        raise FlowError("the STA session stopped early")

    return slack["max"], slack["min"], min(reset_slack["recovery"]), min(reset_slack["removal"])


def worst(values):
    if len(values) != len(CORNERS):
        raise FlowError(f"{len(values)} corners were read, not {len(CORNERS)}")
    return min(values)


def run(command, log_path, what):
    with open(log_path, "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = read_text(log_path).splitlines()[-20:]
        for line in tail:
            print(f"flow: | {line}", file=sys.stderr)
        raise FlowError(f"{what} failed with exit code {result.returncode}, see {log_path}")


def flow_variable(flow_home, work, name):
    output = subprocess.run(
        ["make", "-s", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"print-{name}"],
        capture_output=True, text=True)
    found = re.findall(rf"^{name}: (.+)$", output.stdout, re.MULTILINE)
    if output.returncode != 0 or len(found) != 1:
        raise FlowError(f"the flow does not give {name}")
    return found[0].split()


STA_SCRIPT = """\
read_db {results}/6_final.odb
{liberty}
read_sdc {results}/6_final.sdc
read_spef {results}/6_final.spef
set_propagated_clock [all_clocks]
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
set registers [all_registers -cells]
set async_pins [all_registers -async_pins]
puts "rhota registers [llength $registers] async [llength $async_pins]"
foreach pin $async_pins {{
  puts "rhota recovery [get_full_name $pin]"
  report_checks -path_delay max -to $pin -format full -digits 4
  puts "rhota removal [get_full_name $pin]"
  report_checks -path_delay min -to $pin -format full -digits 4
}}
foreach port {{{clears}}} {{
  puts "rhota recovery $port"
  report_checks -path_delay max -from [get_ports $port] -to $async_pins -format full -digits 4
  puts "rhota removal $port"
  report_checks -path_delay min -from [get_ports $port] -to $async_pins -format full -digits 4
}}
puts "rhota end"
"""


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the OpenROAD flow")
    if not os.environ.get("PDK_ROOT"):
        raise FlowError("PDK_ROOT is not set")
    for tool in ("make", "openroad"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not installed")

    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work.mkdir(parents=True, exist_ok=True)
    results = work / "results" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"

    # Start from an empty work folder
    for folder in ("results", "reports", "logs", "objects"):
        shutil.rmtree(work / folder, ignore_errors=True)

    liberty = {}
    for corner in CORNERS:
        files = flow_variable(flow_home, work, f"{corner.upper()}_LIB_FILES")
        for path in files:
            if not Path(path).is_file():
                raise FlowError(f"{path} is missing")
        liberty[corner] = files

    # Run the stock flow and its KLayout DRC
    started = time.monotonic()
    make = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"NUM_CORES={FLOW_CORES}"]
    say(f"running the flow on {PLATFORM} in {work}")
    run(make, work / "flow.log", "the flow")
    say("running the flow's KLayout DRC")
    run(make + ["drc"], work / "drc.log", "the KLayout DRC")
    say(f"flow and DRC took {time.monotonic() - started:.0f} s")

    # Keep the low-power cells out
    netlist = read_text(results / "6_final.v")
    low_power = sorted(set(re.findall(r"\bsky130_fd_sc_hd__lpflow_\w+", netlist)))
    if low_power:
        raise FlowError(f"the routed netlist holds low-power cells: {' '.join(low_power)}")

    # Check the constraints that reached the routed design
    period = check_constraints(read_text(results / "6_final.sdc"))
    say(f"6_final.sdc holds a {period:g} ns clock and a 5% derate")

    # Count the violations
    route_log = read_text(logs / "5_2_route.log")
    drc = route_violations(read_text(reports / "5_route_drc.rpt"), route_log)
    antenna = antenna_violations(read_text(reports / "drt_antennas.log"), route_log)
    klayout = klayout_violations(read_text(reports / "6_drc.lyrdb"))
    electrical = electrical_violations(read_text(reports / "6_finish.rpt"))
    say(f"{drc} routing, {antenna} antenna, {klayout} KLayout DRC and {electrical} slew, fanout or cap violations")

    # Read the slack one corner a session
    setup, hold = [], []
    for corner in CORNERS:
        script = work / f"sta_{corner}.tcl"
        reads = "\n".join(f"read_liberty {path}" for path in liberty[corner])
        script.write_text(STA_SCRIPT.format(results=results, liberty=reads, clears=" ".join(CLEARS)))
        log = work / f"sta_{corner}.log"
        run(["openroad", "-no_init", "-no_splash", "-exit", str(script)], log, f"STA at the {corner} corner")
        try:
            corner_setup, corner_hold, recovery, removal = corner_slack(read_text(log))
        except FlowError as error:
            raise FlowError(f"{log.name}: {error}") from None
        say(f"{corner}: setup {corner_setup:.4f} ns, hold {corner_hold:.4f} ns, "
            f"recovery {recovery:.4f} ns, removal {removal:.4f} ns")
        setup.append(corner_setup)
        hold.append(corner_hold)

    print(f"violations = {drc + antenna + klayout + electrical}")
    print(f"setup_slack_ns = {worst(setup):.4f}")
    print(f"hold_slack_ns = {worst(hold):.4f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: error: {error}", file=sys.stderr)
        sys.exit(1)
