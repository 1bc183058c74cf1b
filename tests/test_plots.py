"""Tests of the datasheet readers"""

import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "doc"))

import plots  # noqa: E402
from plots import DatasheetError  # noqa: E402

CONFIG = {
    "corners": ["tt", "ss_cold", "ff_hot"],
    "rows": {
        "undershoot": {"name": "undershoot", "figure": "load_step.undershoot_mv", "max": 250},
        "quiescent": {"name": "quiescent", "figure": "quiescent.iq_ua", "max": 80, "corners": ["tt"]},
        "flag_good": {"name": "flag_good", "figure": "flag.valid_frac", "min": 0.9},
        "edges": {"name": "edges", "figure": "window.valid_edges", "min": 4, "max": 4, "samples": 2},
        "trim_error": {"name": "trim_error", "figure": "trim.error_1ma_mv", "min": -20, "max": 20},
        "trim_error_mismatch": {"name": "trim_error_mismatch", "figure": "trim.error_1ma_mv", "min": -20,
                                "max": 20, "samples": 2, "corners": ["tt", "ss_cold", "ff_hot"]},
        "untrimmed_error": {"name": "untrimmed_error", "figure": "trim.untrimmed_mv", "min": -40, "max": 40,
                            "stretch": True, "samples": 2, "corners": ["tt", "ss_cold", "ff_hot"]},
    },
    "benches": {},
}

VALUES = """row,where,value,unit,netlist
undershoot,tt,112.58,mV,schematic
undershoot,ss_cold,81.58,mV,schematic
undershoot,ff_hot,141.185,mV,schematic
quiescent,tt,32.467,uA,schematic
flag_good,tt vdd=1.6,0.999999,of VIN,schematic
flag_good,tt vdd=1.95,0.95,of VIN,schematic
flag_good,ss_cold vdd=1.6,0.97,of VIN,schematic
flag_good,ff_hot vdd=1.95,0.91,of VIN,schematic
edges,tt vdd=1.15 sample 1,4.0,edges,configured
edges,tt vdd=1.15 sample 2,4.0,edges,configured
trim_error,tt,-3.67,mV,schematic
trim_error,ss_cold,-3.99,mV,schematic
trim_error,ff_hot,-3.44,mV,schematic
trim_error_mismatch,tt sample 1,2.07,mV,schematic
trim_error_mismatch,tt sample 2,-0.58,mV,schematic
trim_error_mismatch,ss_cold sample 1,-6.25,mV,schematic
trim_error_mismatch,ss_cold sample 2,3.4,mV,schematic
trim_error_mismatch,ff_hot sample 1,-5.84,mV,schematic
trim_error_mismatch,ff_hot sample 2,2.26,mV,schematic
untrimmed_error,tt sample 1,-1.82,mV,schematic
untrimmed_error,tt sample 2,2.85,mV,schematic
untrimmed_error,ss_cold sample 1,-3.32,mV,schematic
untrimmed_error,ss_cold sample 2,2.61,mV,schematic
untrimmed_error,ff_hot sample 1,-2.47,mV,schematic
untrimmed_error,ff_hot sample 2,3.03,mV,schematic
"""

CORE_CELLS = "* The cells of bench load_step\n* rhota_core, extracted by Magic\n.subckt rhota_core VIN\n.ends\n" \
             "* rhota_divider\n.subckt rhota_divider VIN\n.ends\n"
DETECTOR_CELLS = "* The cells of bench flag_idle\n* rhota_detector, extracted by Magic\n.subckt rhota_detector VDET\n.ends\n"
SCHEMATIC_CELLS = "* The cells of bench kick\n* rhota_comparator\n.subckt rhota_comparator VIN\n.ends\n"


def write(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(text)
    return str(path)


def make_run(root, values=VALUES, untrimmed=(0.33, 0.01, 0.56)):
    """A run folder with values.csv, the cells of two benches and the trim logs."""
    write(root / "spec" / "values.csv", values)
    for corner in CONFIG["corners"]:
        write(root / "spec" / "load_step" / corner / "cells.spice", CORE_CELLS)
    for corner, value in zip(CONFIG["corners"], untrimmed):
        write(root / "spec" / "trim" / corner / "command.log", f"trim: searching\nuntrimmed_mv = {value:.3f}\n")
        write(root / "spec" / "trim" / corner / "cells.spice", CORE_CELLS)
    return str(root)


def figures_of(tmp_path, text=VALUES):
    return plots.read_values(write(tmp_path / "values.csv", text))


def sweep_text(outputs, extra=""):
    lines = ["Doing analysis at TEMP = 27.000000", "vout_index0 = 1.136325e+00 from= 2.2e-04"]
    lines += [f"sweep_{index} = {value:.5f}" for index, value in enumerate(outputs)]
    return "\n".join(lines) + "\n" + extra


# Known values from values.csv
def test_values_known(tmp_path):
    print("values.csv: reading a known file")
    figures = figures_of(tmp_path)
    assert len(figures) == 25
    first = figures[0]
    assert (first.row, first.corner, first.sample, first.value, first.unit) == ("undershoot", "tt", None, 112.58, "mV")
    edge = [figure for figure in figures if figure.row == "edges"][1]
    assert (edge.corner, edge.sample, edge.value) == ("tt", 2, 4.0)


def test_where_with_supply_and_sample():
    assert plots.parse_where("tt vdd=1.15 sample 3") == ("tt", ["vdd=1.15"], 3)
    assert plots.parse_where("ff_hot vdd=1.95") == ("ff_hot", ["vdd=1.95"], None)
    assert plots.parse_where("ss_cold") == ("ss_cold", [], None)
    with pytest.raises(DatasheetError):
        plots.parse_where("tt sample")


# Least and greatest in both orders
@pytest.mark.parametrize("order", [1, -1])
def test_extremes_both_orders(order):
    figures = [plots.Figure("r", "tt", "tt", None, value, "mV", "schematic") for value in (3.5, -7.25, 12.0)][::order]
    low, high = plots.extremes(figures)
    assert (low.value, high.value) == (-7.25, 12.0)


@pytest.mark.parametrize("order", [1, -1])
def test_characteristic_both_orders(tmp_path, order):
    lines = VALUES.splitlines()
    body = [line for line in lines[1:] if line.startswith("undershoot,")][::order]
    run = make_run(tmp_path, "\n".join([lines[0]] + body) + "\n")
    figures = plots.read_values(os.path.join(run, "spec", "values.csv"))
    entry = plots.characteristic(figures, CONFIG, run, "undershoot", "Undershoot")
    assert (entry["min"], entry["typ"], entry["max"]) == ("81.58", "112.58", "141.19")
    assert (entry["limit"], entry["unit"], entry["source"], entry["bench"]) == ("at most 250", "mV", "extracted core", "load_step")


def test_typical_range_and_single_corner(tmp_path):
    figures = figures_of(tmp_path)
    config = dict(CONFIG, rows=dict(CONFIG["rows"]))
    run = str(tmp_path / "run")
    for bench in ("flag", "quiescent"):
        for corner in CONFIG["corners"]:
            write(tmp_path / "run" / "spec" / bench / corner / "cells.spice", CORE_CELLS)
    flag = plots.characteristic(figures, config, run, "flag_good", "VALID")
    assert (flag["min"], flag["typ"], flag["max"]) == ("0.91", "0.95 to 1", "1")
    quiescent = plots.characteristic(figures, config, run, "quiescent", "Quiescent")
    assert (quiescent["min"], quiescent["typ"], quiescent["max"]) == ("", "32.467", "")


def test_limits_and_numbers():
    assert plots.limit_text({"name": "a", "min": -20, "max": 20}) == "-20 to 20"
    assert plots.limit_text({"name": "a", "min": 4, "max": 4}) == "exactly 4"
    assert plots.limit_text({"name": "a", "min": 50, "stretch": True}) == "at least 50 (stretch)"
    assert plots.limit_text({"name": "a", "max": 0.1}) == "at most 0.1"
    with pytest.raises(DatasheetError):
        plots.limit_text({"name": "a"})
    assert [plots.number(value) for value in (0.0, 4.0, -6.25, 141.185, 5.38922e-06)] == ["0", "4", "-6.25", "141.19", "5.4e-06"]


# Error before and after trim
def test_error_table(tmp_path):
    run = make_run(tmp_path)
    figures = plots.read_values(os.path.join(run, "spec", "values.csv"))
    table = plots.error_table(figures, CONFIG, run)
    assert [entry["corner"] for entry in table] == ["tt", "ss_cold", "ff_hot"]
    assert [entry["before"] for entry in table] == [0.33, 0.01, 0.56]
    assert [entry["after"] for entry in table] == [-3.67, -3.99, -3.44]
    assert table[1]["after_samples"] == [-6.25, 3.4]
    assert table[2]["before_samples"] == [-2.47, 3.03]


def test_error_table_without_command_log(tmp_path):
    run = make_run(tmp_path)
    os.remove(os.path.join(run, "spec", "trim", "ff_hot", "command.log"))
    figures = plots.read_values(os.path.join(run, "spec", "values.csv"))
    with pytest.raises(DatasheetError, match="command.log"):
        plots.error_table(figures, CONFIG, run)


# Missing and garbled values
def test_values_missing_file(tmp_path):
    with pytest.raises(DatasheetError, match="missing"):
        plots.read_values(str(tmp_path / "values.csv"))


def test_values_missing_corner(tmp_path):
    text = "".join(line + "\n" for line in VALUES.splitlines() if not line.startswith("undershoot,ff_hot"))
    figures = figures_of(tmp_path, text)
    with pytest.raises(DatasheetError, match="ff_hot"):
        plots.row_figures(figures, CONFIG, "undershoot")


def test_values_missing_sample(tmp_path):
    text = "".join(line + "\n" for line in VALUES.splitlines() if "ss_cold sample 2" not in line)
    figures = figures_of(tmp_path, text)
    with pytest.raises(DatasheetError, match="samples"):
        plots.row_figures(figures, CONFIG, "trim_error_mismatch")


def test_values_missing_row(tmp_path):
    with pytest.raises(DatasheetError, match="no figure of row"):
        plots.row_figures(figures_of(tmp_path), dict(CONFIG, rows={"psrr": {"figure": "psrr.x"}}), "psrr")


@pytest.mark.parametrize("line", [
    "undershoot,tt,1l2.5,mV,schematic",
    "undershoot,tt,112.5,mV",
    "undershoot,tt,nan,mV,schematic",
    "undershoot,tt at 5 mA,112.5,mV,schematic",
])
def test_values_garbled(tmp_path, line):
    with pytest.raises(DatasheetError):
        figures_of(tmp_path, VALUES + line + "\n")


def test_values_wrong_header(tmp_path):
    with pytest.raises(DatasheetError, match="header"):
        figures_of(tmp_path, VALUES.replace("row,where", "name,where", 1))


# Code sweep from the trim log
def test_sweep_known(tmp_path):
    outputs = 1.13633 + 0.004 * np.arange(32)
    sweep = plots.read_sweep(write(tmp_path / "trim.log", sweep_text(outputs)))
    assert sweep.shape == (32,)
    assert sweep[0] == pytest.approx(1.13633)
    assert sweep[16] == pytest.approx(1.20033)
    assert sweep[31] == pytest.approx(1.26033)


def test_sweep_missing_index(tmp_path):
    text = sweep_text(1.2 + 0.004 * np.arange(32)).replace("sweep_7 =", "other_7 =")
    with pytest.raises(DatasheetError, match="31 of 32"):
        plots.read_sweep(write(tmp_path / "trim.log", text))


@pytest.mark.parametrize("extra", ["sweep_3 = 1.2x\n", "sweep_12 = 1.2\n", "sweep_40 = 1.2\n", "sweep_5 1.2\n"])
def test_sweep_garbled(tmp_path, extra):
    with pytest.raises(DatasheetError):
        plots.read_sweep(write(tmp_path / "trim.log", sweep_text(1.2 + 0.004 * np.arange(32), extra)))


def test_sweep_missing_file(tmp_path):
    with pytest.raises(DatasheetError, match="missing"):
        plots.read_sweep(str(tmp_path / "trim.log"))


def test_printed_figure(tmp_path):
    path = write(tmp_path / "command.log", "code = 0\nuntrimmed_mv = -1.250\nvout_untrimmed_v = 1.19875\n")
    assert plots.read_printed(path, "untrimmed_mv") == -1.25
    with pytest.raises(DatasheetError):
        plots.read_printed(path, "error_1ma_mv")
    twice = write(tmp_path / "twice.log", "untrimmed_mv = 1\nuntrimmed_mv = 2\n")
    with pytest.raises(DatasheetError):
        plots.read_printed(twice, "untrimmed_mv")


# Waveforms from wrdata
def test_trace_known(tmp_path):
    time = np.linspace(0, 10e-6, 11)
    lines = [" time            v(VOUT)         v(VIN)         "]
    lines += [f" {t:.8e}  {1.2 - 0.1 * (t > 5e-6):.8e}  {1.8:.8e} " for t in time]
    path = write(tmp_path / "load_step.dat", "\n".join(lines) + "\n")
    scale, (vin, vout) = plots.read_trace(path, ["v(VIN)", "v(VOUT)"])
    assert scale[-1] == pytest.approx(10e-6)
    assert vout[0] == pytest.approx(1.2)
    assert vout[-1] == pytest.approx(1.1)
    assert np.all(vin == 1.8)


def test_trace_missing_vector(tmp_path):
    path = write(tmp_path / "psrr_curve.dat", " frequency rejection\n 10 60.4\n 100 60.3\n")
    assert plots.read_trace(path, ["rejection"])[1][0][1] == pytest.approx(60.3)
    with pytest.raises(DatasheetError, match="v\\(VOUT\\)"):
        plots.read_trace(path, ["v(VOUT)"])


@pytest.mark.parametrize("text", [
    " frequency rejection\n 10 60.4\n 100 6O.3\n",
    " frequency rejection\n 10 60.4\n 100\n",
    " frequency rejection\n 100 60.4\n 10 60.3\n",
    " frequency rejection\n",
])
def test_trace_garbled(tmp_path, text):
    with pytest.raises(DatasheetError):
        plots.read_trace(write(tmp_path / "psrr_curve.dat", text), ["rejection"])


def test_trace_missing_file(tmp_path):
    with pytest.raises(DatasheetError, match="missing"):
        plots.read_trace(str(tmp_path / "startup_1ma.dat"), ["v(VOUT)"])


# Netlist of each bench
def test_bench_source(tmp_path):
    for bench, text in (("load_step", CORE_CELLS), ("flag_idle", DETECTOR_CELLS), ("kick", SCHEMATIC_CELLS)):
        for corner in ("tt", "ss_cold"):
            write(tmp_path / "spec" / bench / corner / "cells.spice", text)
    assert plots.bench_source(str(tmp_path), "load_step") == "extracted core"
    assert plots.bench_source(str(tmp_path), "flag_idle") == "extracted detector"
    assert plots.bench_source(str(tmp_path), "kick") == "schematic"
    with pytest.raises(DatasheetError, match="no cells.spice"):
        plots.bench_source(str(tmp_path), "psrr")
    write(tmp_path / "spec" / "kick" / "ff_hot" / "cells.spice", CORE_CELLS)
    with pytest.raises(DatasheetError, match="different netlists"):
        plots.bench_source(str(tmp_path), "kick")


# The script fails on a run that is not there
def test_script_fails_without_run(tmp_path):
    script = os.path.join(HERE, "..", "doc", "plots.py")
    result = subprocess.run([sys.executable, script, str(tmp_path / "none"), "--out", str(tmp_path / "out")],
                            capture_output=True, text=True)
    print(result.stdout, result.stderr)
    assert result.returncode == 1
    assert "plots: error: missing" in result.stderr
    assert "Traceback" not in result.stderr
    assert not os.path.exists(tmp_path / "out" / "results.rst")


def write_light_load(root, corners, skip=None, false_good=None):
    for corner, (no_load, light) in corners.items():
        if corner != skip:
            write(os.path.join(root, "spec", "psrr", corner, "run.log"),
                  f"psrr_100k_db_no_load = {no_load}\npsrr_100k_db_0p1ma = {light}\n")
        write(os.path.join(root, "spec", "psrr", corner, "cells.spice"), CORE_CELLS)
        times = (false_good or {}).get(corner, (0, 0, 0, 0))
        write(os.path.join(root, "spec", "load_step", corner, "run.log"),
              "".join(f"line_false_good_us = {time}\n" for time in times))
        write(os.path.join(root, "spec", "load_step", corner, "cells.spice"), CORE_CELLS)


def test_light_load_table_known(tmp_path):
    write_light_load(str(tmp_path), {"tt": (5.2, 15.6), "ss_cold": (9.1, 18.0), "ff_hot": (3.3, 12.4)})
    rows = plots.light_load_table(CONFIG, str(tmp_path))
    assert rows[0][:4] == ["PSRR at 100 kHz, no load", plots.number(5.2), plots.number(9.1), plots.number(3.3)]
    assert rows[1][1:5] == [plots.number(15.6), plots.number(18.0), plots.number(12.4), "dB"]
    assert rows[1][5] == "extracted core"


# The line-step false good is the largest of its four loads, whichever load prints it
def test_light_load_table_largest_false_good(tmp_path):
    write_light_load(str(tmp_path), {"tt": (5.2, 15.6), "ss_cold": (9.1, 18.0), "ff_hot": (3.3, 12.4)},
                     false_good={"tt": (0.75, 0, 0.1, 0), "ss_cold": (0, 0.1, 0, 0.75), "ff_hot": (0, 0, 0, 0)})
    rows = plots.light_load_table(CONFIG, str(tmp_path))
    assert rows[2][1:5] == [plots.number(0.75), plots.number(0.75), plots.number(0), "us"]


def test_light_load_table_short_false_good(tmp_path):
    write_light_load(str(tmp_path), {"tt": (5.2, 15.6), "ss_cold": (9.1, 18.0), "ff_hot": (3.3, 12.4)},
                     false_good={"ss_cold": (0, 0.1, 0)})
    with pytest.raises(DatasheetError, match="3 readable lines of line_false_good_us, not 4"):
        plots.light_load_table(CONFIG, str(tmp_path))


def test_light_load_table_missing_corner(tmp_path):
    write_light_load(str(tmp_path), {"tt": (5.2, 15.6), "ss_cold": (9.1, 18.0), "ff_hot": (3.3, 12.4)}, skip="ff_hot")
    with pytest.raises(DatasheetError):
        plots.light_load_table(CONFIG, str(tmp_path))
