"""Saturation margins of the amplifier devices"""

import math
import os

from rhota_measure import MeasureError, fail, run_folder

TYPES = ("nfet", "pfet")


def read_operating_points(path):
    """Return (device, type, vds, vdsat) rows from the deck's table."""
    if not os.path.isfile(path):
        raise MeasureError(f"missing operating-point table {path}")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines or lines[0] != ["device", "type", "vds", "vdsat"]:
        raise MeasureError(f"{path}: no table header")
    rows = []
    for fields in lines[1:]:
        if len(fields) != 4 or fields[1] not in TYPES:
            raise MeasureError(f"{path}: bad row {' '.join(fields)}")
        try:
            vds, vdsat = float(fields[2]), float(fields[3])
        except ValueError:
            raise MeasureError(f"{path}: not a number in {' '.join(fields)}")
        if not (math.isfinite(vds) and math.isfinite(vdsat)):
            raise MeasureError(f"{path}: {fields[0]} is not finite")
        if vdsat <= 0:
            raise MeasureError(f"{path}: {fields[0]} has no vdsat")
        rows.append((fields[0].upper(), fields[1], vds, vdsat))
    if not rows:
        raise MeasureError(f"{path}: no devices")
    return rows


def margins_mv(rows):
    """Margin of each device in mV, vds - vdsat in the device's own polarity."""
    return {device: (vds - vdsat) * 1000 for device, _, vds, vdsat in rows}


def worst(margins):
    """Device with the smallest margin, and that margin."""
    device = min(margins, key=margins.get)
    return device, margins[device]


def main():
    try:
        margins = margins_mv(read_operating_points(os.path.join(run_folder(), "amp_headroom.txt")))
        for device, margin in margins.items():
            print(f"margin_{device}_mv = {margin:.1f}")
        device, margin = worst(margins)
        print(f"margin_min_mv = {margin:.1f}")
        print(f"worst device {device}")
    except MeasureError as error:
        fail(str(error))


if __name__ == "__main__":
    main()
