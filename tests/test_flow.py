"""Tests of the flow script's report readers"""

import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.join(HERE, "..")
CASES = os.path.join(HERE, "cases")
sys.path.insert(0, os.path.join(ROOT, "flow"))

import run_flow  # noqa: E402
from run_flow import FlowError  # noqa: E402

CLEAN_ROUTE_LOG = """\
[INFO DRT-0195] Start 0th optimization iteration.
    Completing 100% with 4 violations.
[INFO DRT-0199]   Number of violations = 4.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 0.
[INFO DRT-0198] Complete detail routing.
[INFO ANT-0002] Found 0 net violations.
[INFO ANT-0001] Found 0 pin violations.
"""

VIOLATION = """\
violation type: {kind}
\tsrcs: net12 net14
\tbbox = ( 10.1, 20.2 ) - ( 10.4, 20.5 ) on Layer met1
"""

LYRDB = """\
<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <categories><category><name>m1.2</name></category></categories>
 <items>
{items} </items>
</report-database>
"""

ITEM = """\
  <item>
   <category>'m1.2'</category>
   <cell>rhota_trim</cell>
   <multiplicity>{count}</multiplicity>
   <values><value>edge-pair: (0,0;1,0)/(0,1;1,1)</value></values>
  </item>
"""

FINISH = """\
finish max_slew_violation_count
max slew violation count {slew}

finish max_fanout_violation_count
max fanout violation count {fanout}

finish max_cap_violation_count
max cap violation count {cap}
"""


def sta_case():
    with open(os.path.join(CASES, "flow_sta_corner.log")) as handle:
        return handle.read()


# Routing violations
def test_clean_route_reads_zero():
    assert run_flow.route_violations("", CLEAN_ROUTE_LOG) == 0


def test_route_violations_are_counted():
    report = VIOLATION.format(kind="Short") + VIOLATION.format(kind="Metal Spacing") + VIOLATION.format(kind="Cut Spacing")
    log = CLEAN_ROUTE_LOG.replace("Number of violations = 0.", "Number of violations = 3.")
    assert run_flow.route_violations(report, log) == 3


def test_route_report_must_agree_with_the_log():
    with pytest.raises(FlowError, match="counts 0 violations"):
        run_flow.route_violations(VIOLATION.format(kind="Short"), CLEAN_ROUTE_LOG)


def test_route_log_without_a_count_fails():
    with pytest.raises(FlowError, match="routing violation count"):
        run_flow.route_violations("", "[INFO DRT-0198] Complete detail routing.\n")


def test_garbled_route_report_fails():
    with pytest.raises(FlowError, match="no violation entry"):
        run_flow.route_violations("Segmentation fault\n", CLEAN_ROUTE_LOG)


# Antenna violations
def test_clean_antennas_read_zero():
    assert run_flow.antenna_violations("", CLEAN_ROUTE_LOG) == 0


def test_antenna_nets_are_counted():
    log = CLEAN_ROUTE_LOG.replace("Found 0 net violations", "Found 2 net violations").replace(
        "Found 0 pin violations", "Found 3 pin violations")
    assert run_flow.antenna_violations("Net: net7\n  Pin: _12_/A\nNet: net9\n", log) == 2


def test_antenna_report_must_agree_with_the_log():
    with pytest.raises(FlowError, match="disagrees"):
        run_flow.antenna_violations("Net: net7\n", CLEAN_ROUTE_LOG)


def test_antenna_log_without_a_count_fails():
    with pytest.raises(FlowError, match="antenna net count"):
        run_flow.antenna_violations("", "[INFO DRT-0199]   Number of violations = 0.\n")


# KLayout DRC
def test_clean_klayout_database_reads_zero():
    assert run_flow.klayout_violations(LYRDB.format(items="")) == 0


def test_klayout_items_are_counted_with_their_multiplicity():
    items = ITEM.format(count=1) + ITEM.format(count=3)
    assert run_flow.klayout_violations(LYRDB.format(items=items)) == 4


def test_garbled_klayout_database_fails():
    with pytest.raises(FlowError, match="not a report database"):
        run_flow.klayout_violations(LYRDB.format(items="")[:120])


def test_klayout_database_without_items_fails():
    with pytest.raises(FlowError, match="no items"):
        run_flow.klayout_violations("<report-database><categories/></report-database>")


# Electrical rules
def test_electrical_counts_add_up():
    assert run_flow.electrical_violations(FINISH.format(slew=1, fanout=0, cap=2)) == 3
    assert run_flow.electrical_violations(FINISH.format(slew=0, fanout=0, cap=0)) == 0


def test_missing_electrical_count_fails():
    text = FINISH.format(slew=0, fanout=0, cap=0).replace("max cap violation count 0\n", "")
    with pytest.raises(FlowError, match="max cap"):
        run_flow.electrical_violations(text)


# Slack of one corner
def test_known_corner_log():
    setup, hold, recovery, removal = run_flow.corner_slack(sta_case())
    assert setup == pytest.approx(29.0348)
    assert hold == pytest.approx(0.2682)
    assert recovery == pytest.approx(29.8178)
    assert removal == pytest.approx(69.8223)


def test_negative_slack_keeps_its_sign():
    text = sta_case().replace("worst slack min 0.2682", "worst slack min -0.1350").replace(
        "29.8829   slack (MET)", "-2.5000   slack (VIOLATED)")
    setup, hold, recovery, _ = run_flow.corner_slack(text)
    assert setup == pytest.approx(29.0348)
    assert hold == pytest.approx(-0.135)
    assert recovery == pytest.approx(-2.5)


def test_untimed_reset_pin_fails():
    # OpenSTA prints this when no check reaches the pin.
    text = sta_case()
    start = text.index("rhota removal index[4]")
    end = text.index("rhota recovery rst_n")
    text = text[:start] + "rhota removal index[4]$_DFFE_NN1P_/SET_B\nNo paths found.\n" + text[end:]
    with pytest.raises(FlowError, match="has no removal check"):
        run_flow.corner_slack(text)


def test_clear_port_without_a_timed_path_fails():
    text = sta_case()
    start = text.index("rhota recovery test")
    end = text.index("rhota removal test")
    with pytest.raises(FlowError, match="test has no recovery check"):
        run_flow.corner_slack(text[:start] + "rhota recovery test\nNo paths found.\n" + text[end:])
    with pytest.raises(FlowError, match="recovery is timed from rst_n, not"):
        run_flow.corner_slack(text[:start] + text[end:])


def test_register_without_an_asynchronous_pin_fails():
    with pytest.raises(FlowError, match="asynchronous pins on"):
        run_flow.corner_slack(sta_case().replace("rhota registers 2 async 2", "rhota registers 3 async 2"))


def test_session_that_stopped_early_fails():
    text = sta_case()
    with pytest.raises(FlowError):
        run_flow.corner_slack(text[:text.index("rhota removal index[4]")])


def test_missing_worst_slack_fails():
    with pytest.raises(FlowError, match="worst max slack"):
        run_flow.corner_slack(sta_case().replace("worst slack max 29.0348\n", ""))


def test_garbled_worst_slack_fails():
    with pytest.raises(FlowError, match="worst min slack"):
        run_flow.corner_slack(sta_case().replace("worst slack min 0.2682", "worst slack min INF"))


# Worst of the two corners
def test_worst_corner_in_both_orders():
    assert run_flow.worst([1.25, -0.2]) == pytest.approx(-0.2)
    assert run_flow.worst([-0.2, 1.25]) == pytest.approx(-0.2)
    assert run_flow.worst([0.8, 0.3]) == pytest.approx(0.3)
    assert run_flow.worst([0.3, 0.8]) == pytest.approx(0.3)


def test_one_corner_alone_fails():
    with pytest.raises(FlowError, match="1 corners"):
        run_flow.worst([0.5])


# Whole script
def test_script_without_the_flow_fails(tmp_path):
    environment = dict(os.environ, FLOW_HOME=str(tmp_path), SIGNOFF_DIR=str(tmp_path / "run"))
    done = subprocess.run([sys.executable, os.path.join(ROOT, "flow", "run_flow.py")],
                          capture_output=True, text=True, env=environment)
    assert done.returncode != 0
    assert "FLOW_HOME" in done.stderr
    assert " = " not in done.stdout


# Final constraints
FINAL_SDC = """\
current_design rhota_trim
create_clock -name clk -period 100.0000 [get_ports {clk}]
set_propagated_clock [get_clocks {clk}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
"""


def test_final_constraints_are_read():
    assert run_flow.check_constraints(FINAL_SDC) == pytest.approx(100.0)


def test_slow_clock_fails():
    with pytest.raises(FlowError, match="slower than 10 MHz"):
        run_flow.check_constraints(FINAL_SDC.replace("100.0000", "200.0000"))


def test_weak_derate_fails_on_either_side():
    with pytest.raises(FlowError, match="early derate"):
        run_flow.check_constraints(FINAL_SDC.replace("-early 0.9500", "-early 0.9750"))
    with pytest.raises(FlowError, match="late derate"):
        run_flow.check_constraints(FINAL_SDC.replace("-late 1.0500", "-late 1.0250"))


def test_missing_derate_fails():
    with pytest.raises(FlowError, match="0 late derates"):
        run_flow.check_constraints(FINAL_SDC.replace("set_timing_derate -late 1.0500\n", ""))


def test_session_warning_fails():
    text = "[WARNING STA-1557] net _12_ not found in the SPEF.\n" + sta_case()
    with pytest.raises(FlowError, match="complained"):
        run_flow.corner_slack(text)
