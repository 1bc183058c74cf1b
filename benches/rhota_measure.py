"""RHOTA measurements"""

import math
import os
import sys

import numpy as np


class MeasureError(Exception):
    pass


def read_wrdata(path):
    """Read an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    if not os.path.isfile(path):
        raise MeasureError(f"missing data file {path}")
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number row: {line.strip()}")
    if not header or not rows:
        raise MeasureError(f"{path}: no data")
    widths = {len(row) for row in rows}
    if widths != {len(header)}:
        raise MeasureError(f"{path}: rows of {sorted(widths)} fields under {len(header)} names")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: value that is not finite")
    return header, data


def read_columns(path):
    """Return the scale and each vector, pairing repeated names as real and imaginary parts."""
    header, data = read_wrdata(path)
    scale = data[:, 0]
    columns = {}
    index = 1
    while index < len(header):
        name = header[index].lower()
        if index + 1 < len(header) and header[index + 1].lower() == name:
            columns[name] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            columns[name] = data[:, index]
            index += 1
    return scale, columns


def tian_loop_gain(voltage_input, voltage_return, probe_current):
    """Loop gain from a voltage and a current injection at one break point.

    voltage_input and voltage_return are the node voltages on the loop's input
    and return sides in the voltage run, probe_current the current through the
    series probe (input side to return side) in the current run with a unit
    current injected on the input side.
    """
    voltage_gain = -voltage_return / voltage_input
    current_gain = probe_current / (1 - probe_current)
    return (voltage_gain * current_gain - 1) / (voltage_gain + current_gain + 2)


def _loop_vectors(frequency, gain):
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.size < 2 or frequency.size != gain.size:
        raise MeasureError("loop gain needs matching frequency and gain vectors")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency must rise")
    return frequency, gain


def loop_phase(gain):
    """Unwrapped phase of a loop gain in radians, starting between -270 and +90 degrees."""
    # Start there, so a loop with positive feedback at low frequency reads a
    # negative margin rather than a large one.
    phase = np.unwrap(np.angle(gain))
    start = np.angle(gain[0])
    if start > math.pi / 2:
        start -= 2 * math.pi
    return phase + start - phase[0]


def _log_crossing(frequency, values, level):
    """Log-frequency interpolation of the first fall of values through level, with its share."""
    below = np.nonzero(values < level)[0]
    if below.size == 0:
        return None
    upper = below[0]
    if upper == 0:
        return 0, 0, 0.0
    lower = upper - 1
    share = (values[lower] - level) / (values[lower] - values[upper])
    return lower, upper, share


def phase_margin(frequency, gain):
    """Phase margin in degrees and the crossover frequency of a loop gain."""
    frequency, gain = _loop_vectors(frequency, gain)
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasureError(f"loop gain {magnitude[0]:.3g} is below one at {frequency[0]:.3g} Hz")
    crossing = _log_crossing(frequency, np.log(magnitude), 0.0)
    if crossing is None:
        raise MeasureError("loop gain never falls below one")
    lower, upper, share = crossing
    phase = loop_phase(gain)
    log_frequency = np.log(frequency[[lower, upper]])
    crossover = math.exp(log_frequency[0] + share * (log_frequency[1] - log_frequency[0]))
    crossing_phase = phase[lower] + share * (phase[upper] - phase[lower])
    return 180.0 + math.degrees(crossing_phase), crossover


def gain_margin(frequency, gain):
    """Gain margin in dB where the loop's phase first falls to -180 degrees, and that frequency."""
    frequency, gain = _loop_vectors(frequency, gain)
    crossing = _log_crossing(frequency, loop_phase(gain), -math.pi)
    if crossing is None:
        raise MeasureError("loop phase never reaches -180 degrees in the sweep")
    lower, upper, share = crossing
    log_magnitude = np.log(np.abs(gain[[lower, upper]]))
    log_frequency = np.log(frequency[[lower, upper]])
    magnitude = math.exp(log_magnitude[0] + share * (log_magnitude[1] - log_magnitude[0]))
    frequency_180 = math.exp(log_frequency[0] + share * (log_frequency[1] - log_frequency[0]))
    return -20.0 * math.log10(magnitude), frequency_180


def signoff_netlists():
    """The header and netlist that signoff hands a command bench."""
    paths = []
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = os.environ.get(name, "")
        if not os.path.isfile(path):
            raise MeasureError(f"{name} is not a file")
        paths.append(path)
    return tuple(paths)


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR", "")
    if not folder or not os.path.isdir(folder):
        raise MeasureError("SIGNOFF_DIR is not set to a folder")
    return folder


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)
