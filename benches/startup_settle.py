"""Start-up figures"""

import os
import sys

import numpy as np

from rhota_measure import MeasureError, read_columns, run_folder

TARGET = 1.200
BAND = 0.020
FINAL_WINDOW = 20e-6
VIN_COUNTED = 0.6

# Runs of the bench, with the suffix of their peak and settling names
LOADS = (
    ("no load", "startup_no_load.dat", "_no_load"),
    ("1 mA", "startup_1ma.dat", ""),
    ("5 mA", "startup_5ma.dat", "_5ma"),
)


def check_waveform(time, *signals):
    time = np.asarray(time, dtype=float)
    signals = [np.asarray(signal, dtype=float) for signal in signals]
    if time.size < 10 or any(signal.size != time.size for signal in signals):
        raise MeasureError("start-up waveform is too short or ragged")
    if np.any(np.diff(time) < 0):
        raise MeasureError("start-up time must rise")
    if not all(np.all(np.isfinite(signal)) for signal in [time] + signals):
        raise MeasureError("start-up waveform holds a value that is not finite")
    return time, signals


def startup_figures(time, vout, band=BAND):
    """Peak output and the time after which it stays within band of its final value."""
    time, (vout,) = check_waveform(time, vout)
    tail = time >= time[-1] - FINAL_WINDOW
    final = float(np.mean(vout[tail]))
    if np.ptp(vout[tail]) > band:
        raise MeasureError(f"output still moves {np.ptp(vout[tail]) * 1000:.1f} mV at the end of the run")
    outside = np.nonzero(np.abs(vout - final) > band)[0]
    settle = 0.0 if outside.size == 0 else float(time[min(outside[-1] + 1, time.size - 1)])
    return float(np.max(vout)), settle, final


def false_good_time(time, vout, valid, vin, target=TARGET, band=BAND):
    """Time for which VALID reads good while VOUT is outside band of target, once VIN is above VIN_COUNTED."""
    time, (vout, valid, vin) = check_waveform(time, vout, valid, vin)
    wrong = (valid > vin / 2) & (np.abs(vout - target) > band) & (vin > VIN_COUNTED)
    share = (wrong[:-1].astype(float) + wrong[1:]) / 2
    return float(np.sum(share * np.diff(time)))


def valid_delay(time, vout, valid, vin, target=TARGET, band=BAND):
    """Time from VOUT staying within band of target to VALID staying good."""
    time, (vout, valid, vin) = check_waveform(time, vout, valid, vin)
    outside = np.nonzero(np.abs(vout - target) > band)[0]
    if outside.size and outside[-1] == time.size - 1:
        raise MeasureError(f"output ends {(vout[-1] - target) * 1000:.1f} mV from {target:.3f} V and never settles")
    settled = time[0] if outside.size == 0 else time[outside[-1] + 1]
    low = np.nonzero(valid <= vin / 2)[0]
    if low.size and low[-1] == time.size - 1:
        raise MeasureError("VALID is not good at the end of the run")
    good = time[0] if low.size == 0 else time[low[-1] + 1]
    return float(max(good - settled, 0.0))


def run_figures(path):
    """Every figure of one run that can be read, and the reasons for those that can't."""
    time, columns = read_columns(path)
    for name in ("v(vout)", "v(valid)", "v(vin)"):
        if name not in columns:
            raise MeasureError(f"{path}: no vector {name}")
    vout, valid, vin = columns["v(vout)"], columns["v(valid)"], columns["v(vin)"]
    figures = {}
    errors = []

    # Take the output's figures first, so a stuck start still reads its final error
    try:
        peak, settle, final = startup_figures(time, vout)
        figures.update(peak_v=peak, settle_us=settle * 1e6, final_error_mv=(final - TARGET) * 1000)
    except MeasureError as error:
        errors.append(str(error))

    # Judge the flag against the output
    figures["false_good_us"] = false_good_time(time, vout, valid, vin) * 1e6
    try:
        figures["valid_delay_us"] = valid_delay(time, vout, valid, vin) * 1e6
    except MeasureError as error:
        errors.append(str(error))
    return figures, errors


def main():
    failures = 0
    try:
        folder = run_folder()
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)

    # Read each load's run
    for load, file_name, suffix in LOADS:
        print(f"startup: {load} from {file_name}")
        try:
            figures, errors = run_figures(os.path.join(folder, file_name))
        except MeasureError as error:
            figures, errors = {}, [str(error)]
        for name, value in figures.items():
            printed = name + suffix if name in ("peak_v", "settle_us") else name
            print(f"{printed} = {value:.4f}" if name == "peak_v" else f"{printed} = {value:.2f}")
        for error in errors:
            print(f"error: {load}: {error}", file=sys.stderr)
        failures += len(errors)

    if failures:
        sys.exit(1)


if __name__ == "__main__":
    main()
