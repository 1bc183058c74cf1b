"""Loop phase and gain margins from Tian probe runs"""

import os

import numpy as np

from rhota_measure import MeasureError, fail, gain_margin, phase_margin, read_columns, run_folder, tian_loop_gain

LOADS = {"0": "pm_no_load_deg", "100u": "pm_deg", "1m": "pm_deg", "5m": "pm_deg"}


def load_margins(folder, load):
    frequency, voltage = read_columns(os.path.join(folder, f"loop_voltage_{load}.dat"))
    current_frequency, current = read_columns(os.path.join(folder, f"loop_current_{load}.dat"))
    if not np.array_equal(frequency, current_frequency):
        raise MeasureError(f"load {load}: the two runs have different frequencies")
    try:
        gain = tian_loop_gain(voltage["v(fba)"], voltage["v(fbd)"], current["i(vprobe)"])
    except KeyError as missing:
        raise MeasureError(f"load {load}: no vector {missing}")
    return phase_margin(frequency, gain), gain_margin(frequency, gain)


def main():
    try:
        folder = run_folder()
        for load, name in LOADS.items():
            (margin, crossover), (gain_db, frequency_180) = load_margins(folder, load)
            print(f"{name} = {margin:.2f}")
            print(f"crossover_{load}_mhz = {crossover / 1e6:.4f}")
            print(f"gm_db = {gain_db:.2f}")
            print(f"phase_180_{load}_mhz = {frequency_180 / 1e6:.4f}")
    except MeasureError as error:
        fail(str(error))


if __name__ == "__main__":
    main()
