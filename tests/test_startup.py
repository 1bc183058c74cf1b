"""Tests of the start-up measurement"""

import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
BENCHES = os.path.join(HERE, "..", "benches")
sys.path.insert(0, BENCHES)

import startup_settle  # noqa: E402
from rhota_measure import MeasureError  # noqa: E402

# VIN reaches 1.8 V at 100 us, VOUT follows it up to 1.2 V and enters the band at 65.56 us
TIME = np.linspace(0, 300e-6, 30001)
VIN = np.minimum(TIME / 100e-6, 1.0) * 1.8
VOUT = np.minimum(VIN, 1.2)
SETTLED = 1.18 / 1.8 * 100e-6


def valid_after(start, *gaps):
    """VALID at VIN from start on, low inside each gap."""
    valid = np.where(TIME >= start, VIN, 0.0)
    for begin, end in gaps:
        valid = np.where((TIME >= begin) & (TIME < end), 0.0, valid)
    return valid


def write_run(path, vout, valid, vin=VIN, names=("time", "v(VOUT)", "v(VALID)", "v(VIN)")):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(TIME, vout, valid, vin):
            handle.write(" ".join(f"{value:.8e}" for value in row) + "\n")


# Clean start
def test_clean_start():
    valid = valid_after(90e-6)
    peak, settle, final = startup_settle.startup_figures(TIME, VOUT)
    assert peak == pytest.approx(1.2)
    assert final == pytest.approx(1.2)
    assert settle == pytest.approx(SETTLED, abs=0.02e-6)
    assert startup_settle.false_good_time(TIME, VOUT, valid, VIN) == 0
    assert startup_settle.valid_delay(TIME, VOUT, valid, VIN) == pytest.approx(90e-6 - SETTLED, abs=0.02e-6)


def test_clean_start_from_a_file(tmp_path):
    path = tmp_path / "run.dat"
    write_run(path, VOUT + 0.003, valid_after(90e-6))
    figures, errors = startup_settle.run_figures(str(path))
    assert errors == []
    assert figures["final_error_mv"] == pytest.approx(3.0, abs=1e-3)
    assert figures["false_good_us"] == 0
    # the offset output enters the band 3 mV earlier on the ramp
    assert figures["valid_delay_us"] == pytest.approx(90 - 1.177 / 1.8 * 100, abs=0.02)


# Stuck starts read as a failing final error
@pytest.mark.parametrize("stuck, error_mv", [(0.0, -1200.0), (0.3, -900.0)])
def test_stuck_start_fails_the_final_error(tmp_path, stuck, error_mv):
    path = tmp_path / "run.dat"
    write_run(path, np.minimum(VOUT, stuck), np.zeros_like(TIME))
    figures, errors = startup_settle.run_figures(str(path))
    assert figures["final_error_mv"] == pytest.approx(error_mv, abs=1e-3)
    assert not -20 <= figures["final_error_mv"] <= 20
    assert "valid_delay_us" not in figures
    assert any("never settles" in error for error in errors)


def test_output_above_target_reads_positive(tmp_path):
    path = tmp_path / "run.dat"
    write_run(path, np.minimum(VIN, 1.25), valid_after(120e-6))
    figures, _ = startup_settle.run_figures(str(path))
    assert figures["final_error_mv"] == pytest.approx(50.0, abs=1e-3)


# False good of known length
def test_false_good_of_known_length():
    valid = valid_after(40e-6)
    assert startup_settle.false_good_time(TIME, VOUT, valid, VIN) == pytest.approx(SETTLED - 40e-6, abs=0.02e-6)


def test_false_good_counts_from_vin_above_threshold():
    valid = valid_after(20e-6)
    counted = 0.6 / 1.8 * 100e-6
    assert startup_settle.false_good_time(TIME, VOUT, valid, VIN) == pytest.approx(SETTLED - counted, abs=0.02e-6)


def test_false_good_after_settling_on_a_dip():
    vout = np.where((TIME >= 150e-6) & (TIME < 160e-6), 1.15, VOUT)
    valid = valid_after(90e-6)
    assert startup_settle.false_good_time(TIME, vout, valid, VIN) == pytest.approx(10e-6, abs=0.02e-6)


@pytest.mark.parametrize("first, second", [(5e-6, 15e-6), (15e-6, 5e-6)])
def test_false_good_adds_unequal_spans_in_either_order(first, second):
    valid = np.where(((TIME >= 35e-6) & (TIME < 35e-6 + first)) | ((TIME >= 50e-6) & (TIME < 50e-6 + second)), VIN, 0.0)
    valid = np.maximum(valid, valid_after(90e-6))
    assert startup_settle.false_good_time(TIME, VOUT, valid, VIN) == pytest.approx(20e-6, abs=0.02e-6)


def test_valid_below_half_vin_is_not_good():
    valid = np.where(TIME >= 40e-6, VIN * 0.45, 0.0)
    valid = np.maximum(valid, valid_after(90e-6))
    assert startup_settle.false_good_time(TIME, VOUT, valid, VIN) == 0


# Delay from settled output to good flag
def test_known_delay():
    valid = valid_after(110e-6)
    delay = startup_settle.valid_delay(TIME, VOUT, valid, VIN)
    assert delay == pytest.approx(110e-6 - SETTLED, abs=0.02e-6)


@pytest.mark.parametrize("gaps, good", [
    (((80e-6, 85e-6), (100e-6, 130e-6)), 130e-6),
    (((80e-6, 110e-6), (120e-6, 125e-6)), 125e-6),
])
def test_delay_takes_the_last_rise_whatever_the_gap_lengths(gaps, good):
    valid = valid_after(70e-6, *gaps)
    assert startup_settle.valid_delay(TIME, VOUT, valid, VIN) == pytest.approx(good - SETTLED, abs=0.02e-6)


@pytest.mark.parametrize("dips, settled", [
    (((120e-6, 125e-6, 1.15), (150e-6, 152e-6, 1.17)), 152e-6),
    (((120e-6, 125e-6, 1.17), (150e-6, 152e-6, 1.15)), 152e-6),
])
def test_delay_counts_from_the_last_excursion(dips, settled):
    vout = VOUT.copy()
    for begin, end, level in dips:
        vout = np.where((TIME >= begin) & (TIME < end), level, vout)
    valid = valid_after(170e-6)
    assert startup_settle.valid_delay(TIME, vout, valid, VIN) == pytest.approx(170e-6 - settled, abs=0.02e-6)


def test_flag_that_never_rises_fails():
    with pytest.raises(MeasureError):
        startup_settle.valid_delay(TIME, VOUT, np.zeros_like(TIME), VIN)


# Missing or garbled input
def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        startup_settle.run_figures(str(tmp_path / "absent.dat"))


def test_missing_vector_fails(tmp_path):
    path = tmp_path / "run.dat"
    write_run(path, VOUT, valid_after(90e-6), names=("time", "v(VOUT)", "v(FLAG)", "v(VIN)"))
    with pytest.raises(MeasureError):
        startup_settle.run_figures(str(path))


def test_garbled_row_fails(tmp_path):
    path = tmp_path / "run.dat"
    write_run(path, VOUT, valid_after(90e-6))
    with open(path, "a") as handle:
        handle.write("3.0e-4 1.2 garbled 1.8\n")
    with pytest.raises(MeasureError):
        startup_settle.run_figures(str(path))


def test_ragged_short_and_backward_waveforms_fail():
    with pytest.raises(MeasureError):
        startup_settle.false_good_time(TIME, VOUT[:-1], VIN, VIN)
    with pytest.raises(MeasureError):
        startup_settle.valid_delay(TIME[:5], VOUT[:5], VIN[:5], VIN[:5])
    with pytest.raises(MeasureError):
        startup_settle.false_good_time(TIME[::-1], VOUT, VIN, VIN)
    with pytest.raises(MeasureError):
        startup_settle.startup_figures(TIME, np.where(TIME > 200e-6, np.nan, VOUT))


# Whole script on a run folder
def run_script(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, os.path.join(BENCHES, "startup_settle.py")],
                          capture_output=True, text=True, env=environment, cwd=BENCHES)


def printed(output):
    figures = {}
    for line in output.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures.setdefault(name, []).append(float(value))
    return figures


def test_script_prints_each_load(tmp_path):
    write_run(tmp_path / "startup_no_load.dat", np.minimum(VIN, 1.21), valid_after(80e-6))
    write_run(tmp_path / "startup_1ma.dat", VOUT, valid_after(90e-6))
    write_run(tmp_path / "startup_5ma.dat", np.minimum(VIN, 1.19), valid_after(100e-6))
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = printed(result.stdout)
    assert figures["peak_v"] == [pytest.approx(1.2)]
    assert figures["peak_v_no_load"] == [pytest.approx(1.21)]
    assert figures["peak_v_5ma"] == [pytest.approx(1.19)]
    assert set(figures) >= {"settle_us", "settle_us_no_load", "settle_us_5ma"}
    assert figures["final_error_mv"] == [pytest.approx(10), pytest.approx(0), pytest.approx(-10)]
    assert len(figures["false_good_us"]) == 3
    assert len(figures["valid_delay_us"]) == 3


def test_script_fails_on_a_missing_run_but_prints_the_others(tmp_path):
    write_run(tmp_path / "startup_no_load.dat", VOUT, valid_after(80e-6))
    write_run(tmp_path / "startup_1ma.dat", np.zeros_like(TIME), np.zeros_like(TIME))
    result = run_script(tmp_path)
    assert result.returncode != 0
    figures = printed(result.stdout)
    assert figures["final_error_mv"] == [pytest.approx(0), pytest.approx(-1200)]
    assert "5 mA" in result.stderr


def test_script_fails_without_a_run_folder(tmp_path):
    result = run_script(tmp_path / "absent")
    assert result.returncode != 0
