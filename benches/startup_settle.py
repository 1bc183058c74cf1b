"""Start-up peak and settling time"""

import os

import numpy as np

from rhota_measure import MeasureError, fail, read_columns, run_folder

BAND = 0.020
FINAL_WINDOW = 20e-6


def startup_figures(time, vout, band=BAND):
    """Peak output and the time after which it stays within band of its final value."""
    time = np.asarray(time, dtype=float)
    vout = np.asarray(vout, dtype=float)
    if time.size < 10 or time.size != vout.size:
        raise MeasureError("start-up waveform is too short or ragged")
    if np.any(np.diff(time) < 0):
        raise MeasureError("start-up time must rise")
    tail = time >= time[-1] - FINAL_WINDOW
    final = float(np.mean(vout[tail]))
    if np.ptp(vout[tail]) > band:
        raise MeasureError(f"output still moves {np.ptp(vout[tail]) * 1000:.1f} mV at the end of the run")
    outside = np.nonzero(np.abs(vout - final) > band)[0]
    settle = 0.0 if outside.size == 0 else float(time[min(outside[-1] + 1, time.size - 1)])
    return float(np.max(vout)), settle, final


def main():
    try:
        time, columns = read_columns(os.path.join(run_folder(), "startup_wave.dat"))
        if "v(vout)" not in columns:
            raise MeasureError("no vector v(vout)")
        peak, settle, final = startup_figures(time, columns["v(vout)"])
    except MeasureError as error:
        fail(str(error))
    print(f"peak_v = {peak:.4f}")
    print(f"settle_us = {settle * 1e6:.2f}")
    print(f"final_v = {final:.4f}")


if __name__ == "__main__":
    main()
