"""Tests of the RHOTA measurement code"""

import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import rhota_measure  # noqa: E402
import startup_settle  # noqa: E402
import trim_search  # noqa: E402
from rhota_measure import MeasureError  # noqa: E402


def two_pole(frequency, dc_gain, first, second):
    return dc_gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


def two_pole_margin(dc_gain, first, second):
    frequency = np.logspace(0, 10, 200001)
    magnitude = np.abs(two_pole(frequency, dc_gain, first, second))
    crossover = frequency[np.argmin(np.abs(magnitude - 1))]
    return 180 - math.degrees(math.atan(crossover / first) + math.atan(crossover / second)), crossover


# Phase margin of known loops
@pytest.mark.parametrize("second", [1e6, 3e6, 1e7])
def test_phase_margin_two_pole(second):
    frequency = np.logspace(1, 9, 801)
    gain = two_pole(frequency, 1000, 1e3, second)
    margin, crossover = rhota_measure.phase_margin(frequency, gain)
    expected, expected_crossover = two_pole_margin(1000, 1e3, second)
    assert margin == pytest.approx(expected, abs=0.3)
    assert crossover == pytest.approx(expected_crossover, rel=0.01)


def test_phase_margin_single_pole_is_ninety():
    frequency = np.logspace(0, 9, 901)
    margin, crossover = rhota_measure.phase_margin(frequency, 1e4 / (1 + 1j * frequency / 100))
    assert margin == pytest.approx(90, abs=0.2)
    assert crossover == pytest.approx(1e6, rel=0.01)


def test_phase_margin_of_positive_feedback_is_negative():
    frequency = np.logspace(1, 9, 801)
    expected, _ = two_pole_margin(1000, 1e3, 1e6)
    margin, _ = rhota_measure.phase_margin(frequency, -two_pole(frequency, 1000, 1e3, 1e6))
    assert margin == pytest.approx(expected - 180, abs=0.3)
    assert margin < 0


def test_phase_margin_below_a_dominant_pole():
    # the sweep starts well above the dominant pole, where the phase is already near -90 degrees
    frequency = np.logspace(3, 9, 601)
    margin, _ = rhota_measure.phase_margin(frequency, two_pole(frequency, 1e6, 1.0, 3e6))
    expected, _ = two_pole_margin(1e6, 1.0, 3e6)
    assert margin == pytest.approx(expected, abs=0.3)


def test_phase_margin_refuses_no_crossing():
    frequency = np.logspace(1, 5, 401)
    with pytest.raises(MeasureError):
        rhota_measure.phase_margin(frequency, two_pole(frequency, 1000, 1e6, 1e7))


def test_phase_margin_refuses_ragged_input():
    with pytest.raises(MeasureError):
        rhota_measure.phase_margin([1.0, 2.0, 3.0], [10.0, 1.0])
    with pytest.raises(MeasureError):
        rhota_measure.phase_margin([3.0, 2.0, 1.0], [10.0, 1.0, 0.1])


# Gain margin of known loops
def three_pole(frequency, dc_gain, pole):
    return dc_gain / (1 + 1j * frequency / pole) ** 3


@pytest.mark.parametrize("dc_gain", [2.0, 4.0])
def test_gain_margin_three_pole(dc_gain):
    # three equal poles reach -180 degrees at sqrt(3) times the pole, where the gain is dc_gain / 8
    frequency = np.logspace(2, 8, 1201)
    margin, frequency_180 = rhota_measure.gain_margin(frequency, three_pole(frequency, dc_gain, 1e5))
    assert margin == pytest.approx(20 * math.log10(8 / dc_gain), abs=0.05)
    assert frequency_180 == pytest.approx(math.sqrt(3) * 1e5, rel=0.01)


def test_gain_margin_with_a_dominant_pole():
    # a dominant pole at 10 Hz and two at 1 MHz reach -180 degrees at 1 MHz, where the gain is 1/2
    frequency = np.logspace(0, 9, 1801)
    gain = 1e5 / ((1 + 1j * frequency / 10) * (1 + 1j * frequency / 1e6) ** 2)
    margin, frequency_180 = rhota_measure.gain_margin(frequency, gain)
    assert margin == pytest.approx(6.02, abs=0.1)
    assert frequency_180 == pytest.approx(1e6, rel=0.01)


def test_gain_margin_of_positive_feedback_is_negative():
    frequency = np.logspace(2, 8, 601)
    margin, _ = rhota_measure.gain_margin(frequency, -three_pole(frequency, 10.0, 1e5))
    assert margin == pytest.approx(-20.0, abs=0.05)


def test_gain_margin_refuses_no_crossing():
    frequency = np.logspace(1, 9, 801)
    with pytest.raises(MeasureError):
        rhota_measure.gain_margin(frequency, two_pole(frequency, 1000, 1e3, 1e6))


def test_gain_margin_refuses_ragged_input():
    with pytest.raises(MeasureError):
        rhota_measure.gain_margin([1.0, 2.0, 3.0], [10.0, 1.0])
    with pytest.raises(MeasureError):
        rhota_measure.gain_margin([3.0, 2.0, 1.0], [-10.0, -1.0, -0.1])


# Tian probe against a loop of known gain
def test_tian_two_pole_in_ngspice(tmp_path):
    assert shutil.which("ngspice") is not None, "ngspice is not installed"
    shutil.copy(os.path.join(HERE, "cases", "two_pole_loop.sp"), tmp_path)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", "two_pole_loop.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    frequency, voltage = rhota_measure.read_columns(str(tmp_path / "two_pole_voltage.dat"))
    _, current = rhota_measure.read_columns(str(tmp_path / "two_pole_current.dat"))
    gain = rhota_measure.tian_loop_gain(voltage["v(fba)"], voltage["v(last)"], current["i(vprobe)"])
    # gm R1 = 100 and the stages' poles at 100 kHz and 1 MHz
    assert abs(gain[0]) == pytest.approx(100, rel=0.01)
    margin, crossover = rhota_measure.phase_margin(frequency, gain)
    expected, expected_crossover = two_pole_margin(100, 1e5, 1e6)
    assert margin == pytest.approx(expected, abs=0.5)
    assert crossover == pytest.approx(expected_crossover, rel=0.02)


def test_tian_bilateral_in_ngspice(tmp_path):
    # The feedback resistor and both loads conduct both ways, so the current run matters.
    # The return ratio of g1 is gm (RL || (RF + RIN)) RIN / (RF + RIN) = 1m * 66.67k * 0.5,
    # with one pole at 1 / (2 pi (RL || (RF + RIN)) CL).
    assert shutil.which("ngspice") is not None, "ngspice is not installed"
    shutil.copy(os.path.join(HERE, "cases", "bilateral_loop.sp"), tmp_path)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", "bilateral_loop.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    frequency, voltage = rhota_measure.read_columns(str(tmp_path / "bilateral_voltage.dat"))
    _, current = rhota_measure.read_columns(str(tmp_path / "bilateral_current.dat"))
    gain = rhota_measure.tian_loop_gain(voltage["v(fba)"], voltage["v(ret)"], current["i(vprobe)"])
    resistance = 1 / (1 / 100e3 + 1 / 200e3)
    expected = 1e-3 * resistance * 0.5 / (1 + 1j * frequency * 2 * math.pi * resistance * 10e-12)
    assert np.allclose(gain, expected, rtol=1e-3)
    # the voltage run alone reads the loaded gain, which differs from the return ratio here
    voltage_gain = -voltage["v(ret)"] / voltage["v(fba)"]
    assert abs(voltage_gain[0]) > 1.2 * abs(expected[0])


# Data files
def test_read_columns_pairs_complex(tmp_path):
    path = tmp_path / "ac.dat"
    path.write_text(" frequency v(a) v(a) v(b) v(b)\n 1 2 3 4 5\n 10 6 7 8 9\n")
    scale, columns = rhota_measure.read_columns(str(path))
    assert list(scale) == [1, 10]
    assert columns["v(a)"][1] == 6 + 7j
    assert columns["v(b)"][0] == 4 + 5j


def test_read_columns_refuses_missing_and_garbled(tmp_path):
    with pytest.raises(MeasureError):
        rhota_measure.read_columns(str(tmp_path / "none.dat"))
    garbled = tmp_path / "garbled.dat"
    garbled.write_text(" time v(a)\n 1 2\n 2 nan?\n")
    with pytest.raises(MeasureError):
        rhota_measure.read_columns(str(garbled))
    ragged = tmp_path / "ragged.dat"
    ragged.write_text(" time v(a)\n 1 2\n 2\n")
    with pytest.raises(MeasureError):
        rhota_measure.read_columns(str(ragged))
    empty = tmp_path / "empty.dat"
    empty.write_text(" time v(a)\n")
    with pytest.raises(MeasureError):
        rhota_measure.read_columns(str(empty))


# Start-up
def ramp_wave(peak_time, settle_time, peak):
    time = np.linspace(0, 300e-6, 3001)
    vout = np.where(time < peak_time, 1.2 * time / peak_time, 1.2)
    bump = (time >= peak_time) & (time < settle_time)
    vout = np.where(bump, 1.2 + (peak - 1.2) * (settle_time - time) / (settle_time - peak_time), vout)
    return time, vout


def test_startup_known_peak_and_settle():
    time, vout = ramp_wave(80e-6, 120e-6, 1.25)
    peak, settle, final = startup_settle.startup_figures(time, vout)
    assert peak == pytest.approx(1.25, abs=1e-3)
    assert final == pytest.approx(1.2, abs=1e-6)
    # the bump falls through 20 mV at 2/5 of its length from its end
    assert settle == pytest.approx(120e-6 - 40e-6 * 0.4, abs=0.2e-6)


def test_startup_takes_the_last_excursion():
    time, vout = ramp_wave(80e-6, 90e-6, 1.25)
    late = (time > 200e-6) & (time < 210e-6)
    vout = np.where(late, 1.15, vout)
    _, settle, _ = startup_settle.startup_figures(time, vout)
    assert settle == pytest.approx(210e-6, abs=0.2e-6)


def test_startup_refuses_unsettled_and_short():
    time = np.linspace(0, 300e-6, 3001)
    with pytest.raises(MeasureError):
        startup_settle.startup_figures(time, 1.2 + 0.05 * np.sin(time * 2e6))
    with pytest.raises(MeasureError):
        startup_settle.startup_figures(time[:5], time[:5])


# Trim figures
def linear_sweep(offset_mv, step_mv=4.0):
    return {index: 1.2 + (offset_mv + (index - 16) * step_mv) / 1000 for index in range(32)}


def test_code_mapping():
    assert trim_search.index_of(0) == 16
    assert trim_search.index_of(-16) == 0
    assert trim_search.index_of(15) == 31
    assert trim_search.code_of(16) == 0
    assert trim_search.code_of(0) == -16
    assert trim_search.code_of(31) == 15


@pytest.mark.parametrize("offset_mv, closest, error_mv", [(9.0, 14, 1.0), (-9.0, 18, -1.0), (1.5, 16, 1.5)])
def test_trim_closest_code_both_sides(offset_mv, closest, error_mv):
    sweep = linear_sweep(offset_mv)
    # test mode reads half a step low, and the load moves the output by +0.1 and -0.3 mV
    after = {"0p1": 1.1981, "1": 1.1980, "5": 1.1977}
    figures = trim_search.trim_figures(closest, sweep, after)
    assert figures["closest_index"] == closest
    assert figures["code_error"] == 0
    assert figures["untrimmed_mv"] == pytest.approx(offset_mv)
    assert figures["error_1ma_mv"] == pytest.approx(error_mv)
    assert figures["test_mode_error_mv"] == pytest.approx(-2.0)
    assert figures["error_mv"] == pytest.approx([error_mv + 0.1, error_mv, error_mv - 0.3])


@pytest.mark.parametrize("found, error", [(12, 2), (16, 2), (15, 1)])
def test_trim_code_error_in_both_orders(found, error):
    figures = trim_search.trim_figures(found, linear_sweep(8.0), {"0p1": 1.2, "1": 1.2, "5": 1.2})
    assert figures["closest_index"] == 14
    assert figures["code_error"] == error


def test_trim_error_sign():
    low = trim_search.trim_figures(16, linear_sweep(-10), {"0p1": 1.2, "1": 1.2, "5": 1.2})
    assert low["error_1ma_mv"] == pytest.approx(-10)
    assert low["step_min_mv"] == pytest.approx(4.0)


@pytest.mark.parametrize("narrow, wide", [(5, 20), (20, 5)])
def test_trim_steps_unequal_in_both_orders(narrow, wide):
    # one step of 3 mV and one of 5 mV, at either end of the range
    sweep = linear_sweep(0)
    for index in range(narrow, 32):
        sweep[index] -= 0.001
    for index in range(wide, 32):
        sweep[index] += 0.001
    figures = trim_search.trim_figures(16, sweep, {"0p1": 1.2, "1": 1.2, "5": 1.2})
    assert figures["step_min_mv"] == pytest.approx(3.0)
    assert figures["step_max_mv"] == pytest.approx(5.0)


def level_at(points, time):
    """Value of a PWL written as 'time value' pairs, held after each point."""
    pairs = points.split()
    level = None
    for moment, value in zip(pairs[0::2], pairs[1::2]):
        moment = float(moment[:-1]) * 1e-6 if moment.endswith("u") else float(moment)
        if moment <= time:
            level = float(value)
    return level


@pytest.mark.parametrize("index", [0, 1, 15, 16, 17, 30, 31])
def test_sweep_window_holds_its_own_code(index):
    # the pins over the whole averaging window must spell TRIM = index xor 10000
    start, end = trim_search.sweep_window(index)
    assert end - start == pytest.approx(trim_search.SWEEP_AVERAGE)
    for time in (start, 0.5 * (start + end), end - 1e-9):
        code = 0
        for bit in range(5):
            level = level_at(trim_search.sweep_levels(bit, 1.8), time)
            assert level in (0.0, 1.8)
            code |= int(level > 0.9) << bit
        assert code == index ^ 16


def test_sweep_window_settles_after_its_change():
    # the window of each code begins at least 5 us after its pins change
    for index in range(1, 32):
        change = trim_search.SWEEP_START + trim_search.SWEEP_FIRST + index * trim_search.SWEEP_HOLD
        start, _ = trim_search.sweep_window(index)
        assert start - change >= 5e-6
    assert trim_search.sweep_window(0)[0] - trim_search.SWEEP_START >= 5e-6


def test_sweep_window_and_stimulus_mistakes_are_seen(monkeypatch):
    # a window one code late, or a stimulus without its xor, must break the pin check above
    def decoded(index):
        start, end = trim_search.sweep_window(index)
        middle = 0.5 * (start + end)
        return sum(int(level_at(trim_search.sweep_levels(bit, 1.8), middle) > 0.9) << bit for bit in range(5))

    assert decoded(5) == 5 ^ 16
    original_window = trim_search.sweep_window
    monkeypatch.setattr(trim_search, "sweep_window", lambda index: original_window(index + 1))
    assert decoded(5) != 5 ^ 16
    monkeypatch.setattr(trim_search, "sweep_window", original_window)
    monkeypatch.setattr(trim_search, "MIDDLE", 0)
    assert decoded(5) != 5 ^ 16


def test_trim_refuses_incomplete_input():
    sweep = linear_sweep(0)
    del sweep[7]
    with pytest.raises(MeasureError):
        trim_search.trim_figures(16, sweep, {"0p1": 1.2, "1": 1.2, "5": 1.2})
    with pytest.raises(MeasureError):
        trim_search.trim_figures(16, linear_sweep(0), {"1": 1.2})
    with pytest.raises(MeasureError):
        trim_search.trim_figures(40, linear_sweep(0), {"0p1": 1.2, "1": 1.2, "5": 1.2})


def test_logic_level():
    assert trim_search.logic_level(1.75, 1.8) == 1
    assert trim_search.logic_level(0.05, 1.8) == 0
    with pytest.raises(MeasureError):
        trim_search.logic_level(0.9, 1.8)


def test_parse_log_refuses_failures():
    assert trim_search.parse_log("search_done = 1.8\nsweep_3 = 1.19\n") == {"search_done": 1.8, "sweep_3": 1.19}
    with pytest.raises(MeasureError):
        trim_search.parse_log("Message: d_cosim failed to load simulation binary\nsearch_done = 1.8\n")
    with pytest.raises(MeasureError):
        trim_search.parse_log("Error: no such vector\n")


def test_figures_from_values_reads_the_code():
    values = {f"sweep_{index}": value for index, value in linear_sweep(-9).items()}
    values.update({"search_done": 1.8, "search_vout_1": 1.2, "search_vout_5": 1.2, "search_vout_0p1": 1.2})
    # index 18 is the closest to 1.2 V for an offset of -9 mV, and code 3 is index 19
    for bit in range(5):
        values[f"search_trim{bit}"] = 1.8 if (3 >> bit) & 1 else 0.0
    figures = trim_search.figures_from_values(values, 1.8)
    assert figures["code"] == 3
    assert figures["closest_index"] == 18
    assert figures["code_error"] == 1
    values["search_done"] = 0.0
    with pytest.raises(MeasureError):
        trim_search.figures_from_values(values, 1.8)


# Netlists handed to a command bench
def test_signoff_netlists(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    assert rhota_measure.signoff_netlists() == (str(header), str(netlist))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "missing.spice"))
    with pytest.raises(MeasureError):
        rhota_measure.signoff_netlists()
    monkeypatch.delenv("SIGNOFF_HEADER")
    with pytest.raises(MeasureError):
        rhota_measure.signoff_netlists()
