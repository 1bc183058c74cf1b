"""RHOTA model records over temperature and load"""

import csv
import math
import os
import sys
import time

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

from characterise import (CODES, LOADS, MIDDLE, VREF, characterise, control_start, data,  # noqa: E402
                          head, run_deck, write_spiceinit)
from fit import FitError  # noqa: E402
from rhota_measure import MeasureError, fail, run_folder, signoff_netlists  # noqa: E402

RECORDS = "build/model/sweeps"
CORNERS = ("tt_cold", "tt", "tt_hot")
TRIM_LOAD = 1e-3
SHOWN_CODES = (-16, 0, 15)
SHOWN_FREQUENCIES = (1e3, 100e3)


def code_of(index):
    return index - MIDDLE


def model_fixture(card, load):
    return [
        "* Supply with a unit AC ripple, reference through 1 kohm, output load",
        "vin VIN 0 dc {vdd} ac 1",
        f"vref vref_source 0 {VREF}",
        "rref vref_source VREF 1k",
        "cref VREF 0 1p",
        "cload VOUT 0 100p",
        f"iload VOUT 0 dc {load:g}",
        "",
        "* Model with the corner's card",
        ".param rhota_trim=0",
        f".include {card}",
        "xmodel VIN 0 VOUT VREF rhota_model",
        "",
    ]


def trim_deck(header, netlist, card):
    lines = head("RHOTA model sweep: output at every code, 1 mA", header, netlist) + model_fixture(card, TRIM_LOAD)
    lines += control_start()
    for index in range(CODES):
        lines += [f"alterparam rhota_trim={code_of(index)}", "reset", "op", f"wrdata trim_{index}.dat v(VOUT)"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def psrr_deck(header, netlist, card):
    lines = head("RHOTA model sweep: supply rejection against load", header, netlist) + model_fixture(card, 0)
    lines += control_start()
    for name, load in LOADS.items():
        lines += [f"alter iload dc = {load:g}", "ac dec 20 10 100meg", f"wrdata psrr_{name}.dat v(VOUT)"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def trim_outputs(folder):
    outputs = []
    for index in range(CODES):
        _, columns = data(folder, f"trim_{index}.dat")
        if "v(vout)" not in columns:
            raise MeasureError(f"trim_{index}.dat lacks v(VOUT)")
        outputs.append(float(columns["v(vout)"][0]))
    return outputs


def rejection(folder, name):
    frequency, columns = data(folder, f"psrr_{name}.dat")
    if "v(vout)" not in columns or not np.iscomplexobj(columns["v(vout)"]):
        raise MeasureError(f"psrr_{name}.dat lacks the complex v(VOUT)")
    return frequency, -20 * np.log10(np.abs(columns["v(vout)"]))


def at_frequency(frequency, values, wanted):
    if not frequency[0] <= wanted <= frequency[-1]:
        raise MeasureError(f"{wanted:g} Hz is outside the sweep")
    return float(np.interp(math.log10(wanted), np.log10(frequency), values))


def write_csv(path, header, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)


def run_corner():
    """Characterise the blocks at this corner and run the model's sweeps."""
    started = time.time()
    try:
        folder = run_folder()
        root = os.getcwd()
        header, netlist = signoff_netlists()
        supply = float(os.environ["SIGNOFF_VDD"])
        corner = os.environ.get("SIGNOFF_CORNER", "corner")
        write_spiceinit(folder, root)

        print(f"sweeps: characterising the blocks at {corner}", file=sys.stderr)
        card, _, _ = characterise(folder, root, header, netlist, supply, corner)
        print("sweeps: running the model through every code and the supply rejection", file=sys.stderr)
        run_deck(folder, "trim", trim_deck(header, netlist, card))
        run_deck(folder, "psrr", psrr_deck(header, netlist, card))
        outputs = trim_outputs(folder)
        curves = {name: rejection(folder, name) for name in LOADS}
    except (MeasureError, FitError, KeyError, ValueError) as error:
        fail(str(error))

    # Record the sweeps
    records = os.path.join(root, RECORDS)
    os.makedirs(records, exist_ok=True)
    write_csv(os.path.join(records, f"trim_{corner}.csv"), ["code", "index", "vout_v"],
              [[code_of(index), index, f"{outputs[index]:.6f}"] for index in range(CODES)])
    frequency = curves["1ma"][0]
    if any(len(curve[0]) != len(frequency) or np.any(curve[0] != frequency) for curve in curves.values()):
        fail("the supply rejection runs have different frequencies")
    write_csv(os.path.join(records, f"psrr_{corner}.csv"), ["frequency_hz"] + [f"psrr_{name}_db" for name in LOADS],
              [[f"{value:.6g}"] + [f"{curves[name][1][row]:.3f}" for name in LOADS]
               for row, value in enumerate(frequency)])
    with open(os.path.join(records, f"card_{corner}.spice"), "w") as handle:
        handle.write(open(card).read())

    steps = np.diff(outputs) * 1000
    print(f"trim_step_min_mv = {steps.min():.4f}")
    print(f"trim_step_max_mv = {steps.max():.4f}")
    for code in SHOWN_CODES:
        name = f"m{-code}" if code < 0 else f"{code}"
        print(f"vout_code_{name}_v = {outputs[code + MIDDLE]:.5f}")
    for name in LOADS:
        for wanted in SHOWN_FREQUENCIES:
            print(f"psrr_{wanted / 1e3:g}k_{name}_db = {at_frequency(*curves[name], wanted):.2f}")
    print(f"bench_seconds = {time.time() - started:.1f}")


def read_csv(path):
    if not os.path.isfile(path):
        raise MeasureError(f"missing record {path}; run make model-sweeps")
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if len(rows) < 2:
        raise MeasureError(f"{path} holds no rows")
    try:
        return rows[0], [[float(value) for value in row] for row in rows[1:]]
    except ValueError:
        raise MeasureError(f"{path} holds a value that is not a number")


def print_table(records=RECORDS):
    """Print the output at three codes and the rejection at two frequencies for each corner."""
    print("Output through the model at 1 mA, V")
    print("corner    " + "".join(f"{f'code {code:+d}':>12}" for code in SHOWN_CODES) + "  step min, max (mV)")
    for corner in CORNERS:
        _, rows = read_csv(os.path.join(records, f"trim_{corner}.csv"))
        if sorted(int(row[0]) for row in rows) != [code_of(index) for index in range(CODES)]:
            raise MeasureError(f"trim_{corner}.csv does not hold each of the {CODES} codes once")
        by_code = {int(row[0]): row[2] for row in rows}
        steps = np.diff([by_code[code_of(index)] for index in range(CODES)]) * 1000
        print(f"{corner:10}" + "".join(f"{by_code[code]:12.5f}" for code in SHOWN_CODES)
              + f"  {steps.min():.3f}, {steps.max():.3f}")
    print()
    print("Supply rejection through the model, dB")
    print("corner    load     " + "".join(f"{f'{frequency / 1e3:g} kHz':>10}" for frequency in SHOWN_FREQUENCIES))
    for corner in CORNERS:
        header, rows = read_csv(os.path.join(records, f"psrr_{corner}.csv"))
        table = np.array(rows)
        for name in LOADS:
            column = header.index(f"psrr_{name}_db")
            values = [at_frequency(table[:, 0], table[:, column], wanted) for wanted in SHOWN_FREQUENCIES]
            print(f"{corner:10}{name:9}" + "".join(f"{value:10.2f}" for value in values))


def main():
    if sys.argv[1:] == ["--table"]:
        try:
            print_table()
        except MeasureError as error:
            fail(str(error))
    elif not sys.argv[1:]:
        run_corner()
    else:
        fail("usage: sweeps.py [--table]")


if __name__ == "__main__":
    main()
