"""Tests of the RHOTA model fit and bench"""

import math
import os
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.join(HERE, "..")
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import characterise  # noqa: E402
import fit  # noqa: E402
import sweeps  # noqa: E402
from fit import FitError  # noqa: E402
from rhota_measure import MeasureError  # noqa: E402

VREF = characterise.VREF


def write_wrdata(path, names, rows):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.15e}" for value in row) + "\n")


# Divider
def divider_points(ratios, upper_leg, bleed, vout=1.2):
    points = {}
    for index, ratio in enumerate(ratios):
        vfb = vout / ratio
        current = (vout - vfb) / upper_leg + vout * bleed
        points[index] = (vout, vfb, current, upper_leg / ratio)
    return points


def test_divider_fit_returns_known_ratios_leg_and_bleed():
    ratios = [1.136 + 0.004 * index for index in range(32)]
    found, upper_leg, bleed = fit.divider_fit(divider_points(ratios, 10e3, 1 / 80e3))
    assert found == pytest.approx(ratios, rel=1e-12)
    assert upper_leg == pytest.approx(10e3, rel=1e-9)
    assert bleed == pytest.approx(1 / 80e3, rel=1e-6)


def test_divider_fit_without_bleed():
    _, _, bleed = fit.divider_fit(divider_points([1.2] * 32, 10e3, 0.0))
    assert bleed == pytest.approx(0.0, abs=1e-12)


def test_divider_fit_follows_exchanged_bits():
    # Two trim bits exchanged in the tap tree move the ratio of every code that differs in them.
    ratios = [1.136 + 0.004 * index for index in range(32)]
    swapped = [ratios[(index & 0b00111) | ((index & 0b01000) << 1) | ((index & 0b10000) >> 1)] for index in range(32)]
    found, _, _ = fit.divider_fit(divider_points(swapped, 10e3, 0.0))
    assert found[8] == pytest.approx(ratios[16])
    assert found[16] == pytest.approx(ratios[8])


def test_divider_fit_refuses_short_garbled_and_moving_input():
    points = divider_points([1.2] * 32, 10e3, 0.0)
    short = {index: points[index] for index in range(31)}
    with pytest.raises(FitError):
        fit.divider_fit(short)
    garbled = dict(points)
    garbled[5] = (1.2, float("nan"), 2e-5, 8e3)
    with pytest.raises(FitError):
        fit.divider_fit(garbled)
    moving = dict(points)
    vout, vfb, current, thevenin = moving[7]
    moving[7] = (vout, vfb, current, thevenin * 1.05)
    with pytest.raises(FitError):
        fit.divider_fit(moving)
    inverted = dict(points)
    inverted[3] = (1.2, 1.3, 2e-5, 8e3)
    with pytest.raises(FitError):
        fit.divider_fit(inverted)


def test_divider_results_reads_the_probe(tmp_path):
    points = divider_points([1.15 + 0.003 * index for index in range(32)], 10e3, 1 / 80e3)
    for index, (vout, vfb, current, thevenin) in points.items():
        rows = [[0.0, vout, vfb, -current], [1e-6, vout, vfb + thevenin * 1e-6, -current + 1e-6 * 0]]
        write_wrdata(tmp_path / f"divider_{index}.dat", ["i-sweep", "v(VOUT)", "v(FB)", "i(vout)"], rows)
    found = characterise.divider_results(str(tmp_path))
    assert found[9][3] == pytest.approx(points[9][3], rel=1e-9)
    assert found[9][2] == pytest.approx(points[9][2], rel=1e-12)
    write_wrdata(tmp_path / "divider_4.dat", ["i-sweep", "v(VOUT)", "v(FB)"], [[0.0, 1.2, 1.0]])
    with pytest.raises(MeasureError):
        characterise.divider_results(str(tmp_path))


# Pass device
def pass_current(drive, vsd, threshold=0.45, slope=15.0, lam=0.8, vsd_char=0.6):
    return 20e-6 * np.exp((drive - threshold) * slope) * (1 + lam * (vsd - vsd_char))


def test_load_points_find_drive_and_transconductance():
    drive = np.arange(0.3, 1.0, 2e-3)
    current = pass_current(drive, 0.6)
    points = fit.load_points(drive, current, [20e-6, 1e-3, 5e-3])
    for (found_drive, found_current, gm), target in zip(points, [20e-6, 1e-3, 5e-3]):
        assert found_drive == pytest.approx(0.45 + math.log(target / 20e-6) / 15, abs=1e-6)
        assert found_current == target
        assert gm == pytest.approx(15 * target, rel=1e-3)


def test_load_points_refuse_bad_sweeps():
    drive = np.arange(0.3, 1.0, 2e-3)
    current = pass_current(drive, 0.6)
    with pytest.raises(FitError):
        fit.load_points(drive, current, [1.0])
    with pytest.raises(FitError):
        fit.load_points(drive[:10], current[:10], [30e-6])
    with pytest.raises(FitError):
        fit.load_points(drive, current[::-1], [1e-3])
    garbled = current.copy()
    garbled[100] = np.nan
    with pytest.raises(FitError):
        fit.load_points(drive, garbled, [1e-3])


def test_pass_results_find_output_conductance(tmp_path):
    supply, vout = 1.8, 1.2
    drive = np.arange(0.15, 1.3, 2e-3)
    for number, offset in enumerate(characterise.VSD_OFFSETS):
        current = pass_current(drive, supply - vout + offset)
        write_wrdata(tmp_path / f"pass_{number}.dat", ["v-sweep", "i(vout)"], zip(drive, current))
    results, _ = characterise.pass_results(str(tmp_path), supply, vout, 35e-6)
    for result, load in zip(results, characterise.LOADS.values()):
        assert result["current"] == pytest.approx(load + 35e-6)
        assert result["gm_pass"] == pytest.approx(15 * (load + 35e-6), rel=1e-3)
        assert result["gds_pass"] == pytest.approx(0.8 * (load + 35e-6), rel=1e-3)


def test_output_conductance_refuses_one_point():
    with pytest.raises(FitError):
        fit.output_conductance([0.6], [1e-3])
    with pytest.raises(FitError):
        fit.output_conductance([0.6, 0.6], [1e-3, 2e-3])


# Amplifier
@pytest.mark.parametrize("offset", [1.5e-3, -1.5e-3])
@pytest.mark.parametrize("gm", [50e-6, 100e-6])
def test_zero_crossing_finds_offset_and_transconductance(offset, gm):
    fb = VREF + np.arange(-2, 3) * 1.5e-3
    zero, found = fit.zero_crossing(fb, gm * (fb - VREF - offset))
    assert zero - VREF == pytest.approx(offset, abs=1e-9)
    assert found == pytest.approx(gm, rel=1e-9)


def test_zero_crossing_refuses_falling_missing_and_garbled_input():
    fb = VREF + np.arange(-2, 3) * 1.5e-3
    with pytest.raises(FitError):
        fit.zero_crossing(fb, -1e-4 * (fb - VREF))
    with pytest.raises(FitError):
        fit.zero_crossing(fb, 1e-4 * (fb - VREF - 5e-3))
    with pytest.raises(FitError):
        fit.zero_crossing(fb[:2], [-1e-7, 1e-7])
    with pytest.raises(FitError):
        fit.zero_crossing(fb, [np.nan, -1e-7, 0, 1e-7, 2e-7])


AMP_POINTS = [
    # offset, slope of the offset against the drive, supply, gm, quiescent current
    (0.45e-3, 6e-4, 5e-4, 25e-6, 12e-6),
    (-0.30e-3, -1e-4, 7e-4, 80e-6, 20e-6),
    (0.25e-3, -2e-3, 6e-4, 400e-6, 90e-6),
    (-0.80e-3, -6e-4, -4e-4, 700e-6, 160e-6),
]
CAPS = {"c_gate_vin": 5e-12, "c_gate_vout": 14.8e-12, "c_gate_vss": 1e-12, "c_out_vin": 1.4e-12, "c_out_vss": 0.3e-12}


def admittance_runs(caps, frequency):
    """Source currents, ngspice's sign, of a capacitance network of gate (G), output (O) and input (V)."""
    omega = 2 * math.pi * frequency
    nodes = ("gate", "out", "in")
    c = np.zeros((3, 3))
    for (a, b), value in {(0, 2): caps["c_gate_vin"], (0, 1): caps["c_gate_vout"], (1, 2): caps["c_out_vin"]}.items():
        c[a, a] += value
        c[b, b] += value
        c[a, b] -= value
        c[b, a] -= value
    c[0, 0] += caps["c_gate_vss"]
    c[1, 1] += caps["c_out_vss"]
    # A real part stands for the transconductances, which the fit must ignore.
    admittance = 1j * omega * c + np.array([[3e-6, 0, -1e-6], [-1.6e-2, 1e-3, 1.5e-2], [1.6e-2, -1e-3, -1.5e-2]])
    return {driven: {node: -admittance[row, column] for row, node in enumerate(nodes)}
            for column, driven in enumerate(nodes)}


def write_amp_point(folder, point, drive, supply, values):
    offset, slope, sensitivity, gm, iq = values
    names = ["v-sweep", "gate", "input", "out", "replica", "isense"]
    fb = VREF + (np.arange(characterise.FB_POINTS) - (characterise.FB_POINTS - 1) / 2) * characterise.FB_STEP
    for kind, offsets in (("drive", characterise.DRIVE_OFFSETS), ("supply", characterise.SUPPLY_OFFSETS)):
        rows = []
        for shift in offsets:
            drive_shift, supply_shift = (shift, 0.0) if kind == "drive" else (0.0, shift)
            error = offset + slope * drive_shift + sensitivity * supply_shift
            for value in fb:
                rows.append([value, gm * (value - VREF - error), -(iq + 1e-3), 1e-3, 4e-5, 1.7])
        write_wrdata(os.path.join(folder, f"amp_{point}_{kind}.dat"), names, rows)
    for driven, currents in admittance_runs(CAPS, characterise.CAP_FREQUENCY).items():
        row = [characterise.CAP_FREQUENCY]
        for node in ("gate", "in", "out"):
            row += [currents[node].real, currents[node].imag]
        write_wrdata(os.path.join(folder, f"amp_{point}_ac_{driven}.dat"),
                     ["frequency", "gate", "gate", "input", "input", "out", "out"], [row])


def test_amp_results_return_known_parameters(tmp_path):
    drives = [0.46, 0.58, 0.72, 0.82]
    for point, (drive, values) in enumerate(zip(drives, AMP_POINTS)):
        write_amp_point(str(tmp_path), point, drive, 1.8, values)
    results = characterise.amp_results(str(tmp_path), 1.8, drives)
    for result, (offset, slope, sensitivity, gm, iq) in zip(results, AMP_POINTS):
        assert result["offset"] == pytest.approx(offset, abs=1e-9)
        assert result["slope"] == pytest.approx(slope, rel=1e-6)
        assert result["supply"] == pytest.approx(sensitivity, rel=1e-6)
        assert result["gm_amp"] == pytest.approx(gm, rel=1e-6)
        assert result["iq"] == pytest.approx(iq, rel=1e-9)
        for name, value in CAPS.items():
            assert result["capacitance"][name] == pytest.approx(value, rel=1e-6)


def test_amp_results_refuse_a_short_sweep(tmp_path):
    drives = [0.46, 0.58, 0.72, 0.82]
    for point, (drive, values) in enumerate(zip(drives, AMP_POINTS)):
        write_amp_point(str(tmp_path), point, drive, 1.8, values)
    path = tmp_path / "amp_2_drive.dat"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises((FitError, MeasureError)):
        characterise.amp_results(str(tmp_path), 1.8, drives)


def test_amp_results_refuse_a_garbled_value(tmp_path):
    drives = [0.46, 0.58, 0.72, 0.82]
    for point, (drive, values) in enumerate(zip(drives, AMP_POINTS)):
        write_amp_point(str(tmp_path), point, drive, 1.8, values)
    path = tmp_path / "amp_1_supply.dat"
    path.write_text(path.read_text().replace("e-", "x-", 1))
    with pytest.raises(MeasureError):
        characterise.amp_results(str(tmp_path), 1.8, drives)


def test_capacitances_refuse_missing_and_negative():
    runs = admittance_runs(CAPS, 1e5)
    with pytest.raises(FitError):
        fit.capacitances(1e5, runs["gate"], runs["out"], {"gate": 0j, "out": 0j})
    wrong = dict(runs["in"])
    wrong["gate"] = -wrong["gate"]
    with pytest.raises(FitError):
        fit.capacitances(1e5, runs["gate"], runs["out"], wrong)


def test_split_sweep_refuses_uneven_runs():
    scale = np.tile(np.arange(5.0), 3)
    _, rows = fit.split_sweep(scale, np.arange(15.0), 3)
    assert rows.shape == (3, 5)
    with pytest.raises(FitError):
        fit.split_sweep(scale[:-1], np.arange(14.0), 3)
    with pytest.raises(FitError):
        fit.split_sweep(scale, np.arange(15.0), 4)


# Curves as the model draws them
def test_curve_passes_its_points_with_their_slopes():
    xs, ys, slopes = [0.4, 0.6, 0.7, 0.9], [1.0, 2.0, 1.5, 3.0], [0.5, -2.0, 4.0, 1.0]
    for x, y, slope in zip(xs, ys, slopes):
        assert fit.curve(x, xs, ys, slopes) == pytest.approx(y)
        derivative = (fit.curve(x + 1e-7, xs, ys, slopes) - fit.curve(x - 1e-7, xs, ys, slopes)) / 2e-7
        assert derivative == pytest.approx(slope, rel=1e-4)


def test_curve_ends_straight_or_bounded():
    xs, ys, slopes = [0.4, 0.6, 0.7, 0.9], [1.0, 2.0, 1.5, 3.0], [0.5, -2.0, 4.0, 1.0]
    assert fit.curve(1.9, xs, ys, slopes) == pytest.approx(4.0)
    assert fit.curve(-99.6, xs, ys, slopes, span=0.1) == pytest.approx(1.0 - 0.05)
    assert fit.curve(100.9, xs, ys, slopes, span=0.1) == pytest.approx(3.1)


def test_curve_error_measures_the_largest_departure():
    xs, ys, slopes = [0.0, 1.0, 2.0, 3.0], [0.0, 1.0, 2.0, 3.0], [1.0, 1.0, 1.0, 1.0]
    assert fit.curve_error(xs, ys, slopes, [0.5, 1.5, 2.5], [0.5, 1.7, 2.4]) == pytest.approx(0.2)
    with pytest.raises(FitError):
        fit.curve_error(xs, ys, slopes, [0.5, 1.5, 2.5], [0.5, 1.7])


# Worst difference and settled outputs
@pytest.mark.parametrize("model, transistors, worst, load", [
    ({"0p1ma": 1.2005, "1ma": 1.2003, "5ma": 1.2010}, {"0p1ma": 1.2004, "1ma": 1.2003, "5ma": 1.2002}, 0.8e-3, "5ma"),
    ({"0p1ma": 1.2010, "1ma": 1.2003, "5ma": 1.2005}, {"0p1ma": 1.2002, "1ma": 1.2003, "5ma": 1.2004}, 0.8e-3, "0p1ma"),
    ({"0p1ma": 1.1990, "1ma": 1.2003, "5ma": 1.2005}, {"0p1ma": 1.2002, "1ma": 1.2003, "5ma": 1.2004}, 1.2e-3, "0p1ma"),
    ({"0p1ma": 1.2009, "1ma": 1.2003, "5ma": 1.1990}, {"0p1ma": 1.2004, "1ma": 1.2003, "5ma": 1.2002}, 1.2e-3, "5ma"),
])
def test_worst_difference_in_both_orders(model, transistors, worst, load):
    found, where = fit.worst_difference(model, transistors)
    assert found == pytest.approx(worst, abs=1e-12)
    assert where == load


def test_worst_difference_refuses_missing_and_garbled_loads():
    with pytest.raises(FitError):
        fit.worst_difference({"1ma": 1.2}, {"1ma": 1.2, "5ma": 1.2})
    with pytest.raises(FitError):
        fit.worst_difference({"1ma": float("nan")}, {"1ma": 1.2})
    with pytest.raises(FitError):
        fit.worst_difference({}, {})


def step_waveform(levels, drift=0.0):
    time_axis = np.linspace(0, len(levels) * characterise.HOLD, 4001)
    number = np.minimum((time_axis / characterise.HOLD).astype(int), len(levels) - 1)
    return time_axis, np.array(levels)[number] + drift * time_axis


def test_settled_outputs_pick_each_hold():
    levels = [1.2005, 1.2004, 1.2003, 1.2001]
    outputs = characterise.settled_outputs(*step_waveform(levels))
    assert list(outputs) == list(characterise.LOADS)
    assert [outputs[load] for load in characterise.LOADS] == pytest.approx(levels, abs=1e-9)


def test_settled_outputs_refuse_drift_and_a_short_run():
    levels = [1.2005, 1.2004, 1.2003, 1.2001]
    with pytest.raises(MeasureError):
        characterise.settled_outputs(*step_waveform(levels, drift=10.0))
    time_axis, vout = step_waveform(levels)
    with pytest.raises(MeasureError):
        characterise.settled_outputs(time_axis[:3000], vout[:3000])


# Deck and log handling
def test_index_bits_follow_the_trim_code():
    assert characterise.index_bits(16) == [0, 0, 0, 0, 0]
    assert characterise.index_bits(0) == [1, 0, 0, 0, 0]
    assert characterise.index_bits(31) == [0, 1, 1, 1, 1]
    assert characterise.index_bits(15) == [1, 1, 1, 1, 1]


def test_check_log_refuses_ngspice_errors():
    characterise.check_log("Note: Dynamic gmin stepping completed\nxamp_mirror 0.52\n", "amp")
    with pytest.raises(MeasureError):
        characterise.check_log("Error: unknown subckt: rhota_amp\n", "amp")
    with pytest.raises(MeasureError):
        characterise.check_log("doAnalyses: TRAN:  Timestep too small\n", "model")
    with pytest.raises(MeasureError):
        characterise.check_log("Warning: singular matrix:  check node gate\n", "model")


def test_fb_sweep_stops_past_its_last_point():
    text = characterise.fb_sweep("vdrive", 0.5, 0.01, 3)
    values = [float(field) for field in text.split()[2:5] + text.split()[6:9]]
    fb_start, fb_stop, fb_step, start, stop, step = values
    assert round((fb_stop - fb_start) / fb_step) == characterise.FB_POINTS - 1
    assert fb_start + (characterise.FB_POINTS - 1) * fb_step < fb_stop < fb_start + characterise.FB_POINTS * fb_step
    assert start + 2 * step < stop < start + 3 * step


# Card and wrapper
def known_card(offset=2e-3, slope=-2e-4, supply=0.01):
    drives = [0.5, 0.6, 0.75, 0.85]
    parameters = {f"ratio_{index}": 1.2 for index in range(32)}
    parameters.update(ratio_16=1.25, ratio_0=1.1, upper_leg=10e3, bleed=1 / 80e3, vsupply=1.7, vsd_char=0.6,
                      c_gate_vout=14e-12, c_gate_vss=1e-12, c_out_vin=1e-12, c_out_vss=0.0)
    for point, drive in enumerate(drives):
        current = 20e-6 * math.exp((drive - 0.5) * 15)
        parameters.update({
            f"drive_{point}": drive, f"offset_{point}": offset + slope * (drive - 0.5), f"slope_{point}": slope,
            f"gm_amp_{point}": 100e-6, f"supply_{point}": supply, f"iq_{point}": 10e-6,
            f"current_{point}": current, f"gm_pass_{point}": 15 * current, f"gds_pass_{point}": 0.0,
            f"c_gate_vin_{point}": 5e-12,
        })
    return parameters


def known_output(parameters, ratio, load):
    """DC output of the model's equations, solved by iteration."""
    vout = 1.2
    for _ in range(50):
        divider = vout * (ratio - 1) / (ratio * parameters["upper_leg"])
        total = load + divider + vout * parameters["bleed"]
        drive = 0.5 + math.log(total / 20e-6) / 15
        error = parameters["offset_0"] + parameters["slope_0"] * (drive - 0.5) + parameters["supply_0"] * (1.8 - 1.7)
        vout = ratio * (VREF + error)
    return vout


def test_card_text_holds_every_parameter_once():
    text = fit.card_text(known_card(), "known card")
    names = re.findall(r"^\.param rhota_(\w+)=", text, re.MULTILINE)
    assert names == fit.CARD_NAMES
    assert len(set(names)) == len(names)


def test_card_text_refuses_missing_and_garbled_values():
    parameters = known_card()
    del parameters["gm_amp_2"]
    with pytest.raises(FitError):
        fit.card_text(parameters, "short card")
    parameters = known_card()
    parameters["offset_1"] = float("nan")
    with pytest.raises(FitError):
        fit.card_text(parameters, "garbled card")


def test_wrapper_and_model_take_every_card_parameter():
    with open(os.path.join(ROOT, "circuits", "rhota_model.spice")) as handle:
        wrapper = handle.read()
    with open(os.path.join(ROOT, "model", "rhota.va")) as handle:
        model = handle.read()
    pairs = re.findall(r"(\w+)=\{rhota_(\w+)\}", wrapper)
    assert all(name == value for name, value in pairs)
    assert [name for name, _ in pairs] == ["trim"] + fit.CARD_NAMES
    declared = re.findall(r"parameter (?:real|integer) (\w+)", model)
    assert sorted(declared) == sorted(["trim"] + fit.CARD_NAMES)


# Records through the model
def test_at_frequency_reads_a_log_scale():
    frequency = np.logspace(1, 8, 141)
    values = 20 * np.log10(frequency)
    assert sweeps.at_frequency(frequency, values, 1e3) == pytest.approx(60.0, abs=1e-9)
    assert sweeps.at_frequency(frequency, values, 3e5) == pytest.approx(20 * math.log10(3e5), abs=1e-9)
    with pytest.raises(MeasureError):
        sweeps.at_frequency(frequency, values, 1.0)


def write_records(folder, corners):
    frequency = np.logspace(1, 8, 141)
    for corner in corners:
        sweeps.write_csv(os.path.join(folder, f"trim_{corner}.csv"), ["code", "index", "vout_v"],
                         [[index - 16, index, 1.136 + 0.004 * index] for index in range(32)])
        sweeps.write_csv(os.path.join(folder, f"psrr_{corner}.csv"),
                         ["frequency_hz"] + [f"psrr_{name}_db" for name in characterise.LOADS],
                         [[value] + [80 - 20 * math.log10(value / 10) + shift for shift in (0, 5, 10, 15)]
                          for value in frequency])


def test_print_table_shows_each_corner(tmp_path, capsys):
    write_records(str(tmp_path), sweeps.CORNERS)
    sweeps.print_table(str(tmp_path))
    text = capsys.readouterr().out
    assert text.count("1.13600") == 3 and text.count("1.26000") == 3
    assert text.count("4.000, 4.000") == 3
    # 80 dB less 20 dB a decade from 10 Hz gives 40 dB at 1 kHz and 0 dB at 100 kHz, and 1 mA adds 10 dB.
    assert f"{'tt':10}{'1ma':9}{50.0:10.2f}{10.0:10.2f}" in text


def test_print_table_refuses_missing_and_garbled_records(tmp_path):
    write_records(str(tmp_path), sweeps.CORNERS[:2])
    with pytest.raises(MeasureError):
        sweeps.print_table(str(tmp_path))
    write_records(str(tmp_path), sweeps.CORNERS)
    path = tmp_path / "trim_tt.csv"
    path.write_text(path.read_text().replace("1.2", "one point two", 1))
    with pytest.raises(MeasureError):
        sweeps.print_table(str(tmp_path))
    write_records(str(tmp_path), sweeps.CORNERS)
    lines = (tmp_path / "trim_tt_hot.csv").read_text().splitlines()
    (tmp_path / "trim_tt_hot.csv").write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(MeasureError):
        sweeps.print_table(str(tmp_path))


# Model compiled by OpenVAF and run in ngspice
@pytest.mark.parametrize("offset", [2e-3, -2e-3])
def test_model_gives_the_known_output_in_ngspice(tmp_path, offset):
    assert shutil.which("openvaf") is not None, "openvaf is not installed"
    assert shutil.which("ngspice") is not None, "ngspice is not installed"
    compiled = subprocess.run(["openvaf", os.path.join(ROOT, "model", "rhota.va"), "-o", str(tmp_path / "rhota.osdi")],
                              capture_output=True, text=True, env=dict(os.environ, NO_COLOR="1"))
    assert compiled.returncode == 0 and (tmp_path / "rhota.osdi").is_file(), compiled.stdout + compiled.stderr

    parameters = known_card(offset=offset)
    (tmp_path / "card.spice").write_text(fit.card_text(parameters, "known card"))
    shutil.copy(os.path.join(ROOT, "circuits", "rhota_model.spice"), tmp_path)
    shutil.copy(os.path.join(HERE, "cases", "model_known.sp"), tmp_path)
    (tmp_path / ".spiceinit").write_text(f"set num_threads=1\nosdi '{tmp_path / 'rhota.osdi'}'\n")
    result = subprocess.run(["ngspice", "-b", "model_known.sp"], cwd=tmp_path, capture_output=True, text=True)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    characterise.check_log(log, "known answer")
    values = dict((name, float(value)) for name, value in re.findall(r"^known_(\w+) = (\S+)$", log, re.MULTILINE))
    assert sorted(values) == ["0p1ma", "1ma", "5ma", "index0_1ma"], log

    # A factor of 2 in the offset or the gain, or a swapped sign, moves these by 30 uV or more.
    for name, load in (("0p1ma", 100e-6), ("1ma", 1e-3), ("5ma", 5e-3)):
        assert values[name] == pytest.approx(known_output(parameters, 1.25, load), abs=3e-6)
    assert values["index0_1ma"] == pytest.approx(known_output(parameters, 1.1, 1e-3), abs=3e-6)
