#!/usr/bin/env python3
"""RHOTA datasheet plots and tables"""

import argparse
import csv
import datetime
import glob
import json
import math
import os
import re
import sys
import tomllib
from dataclasses import dataclass

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

from rhota_measure import MeasureError, read_columns  # noqa: E402

TARGET = 1.200
CODES = 32
MIDDLE = 16
TYPICAL = "tt"
HEADER = ["row", "where", "value", "unit", "netlist"]
WHERE = re.compile(r"^(?P<corner>[A-Za-z]\w*)(?P<params>(?: \w+=[-+.\deE]+)*)(?: sample (?P<sample>\d+))?$")
SWEEP = re.compile(r"^sweep_(\d+) = (\S+)$")
PRINTED = re.compile(r"^(\w+) = (\S+)$")
PIXELS = (6.4, 4.0)
DPI = 100

# Rows of the electrical characteristics, by group
CHARACTERISTICS = (
    ("Regulation", (
        ("regulation", "Output error after trim, 0.1 to 5 mA"),
        ("trim_code", "Search result against the closest code"),
        ("phase_margin", "Phase margin, 0.1 to 5 mA"),
        ("phase_margin_no_load", "Phase margin, no load"),
        ("gain_margin", "Gain margin, no load to 5 mA"),
        ("undershoot", "Undershoot, 0.1 to 5 mA in 1 us"),
        ("psrr_100k", "PSRR at 100 kHz, 1 mA"),
        ("psrr_1k", "PSRR at 1 kHz, 1 mA"),
        ("quiescent", "Quiescent current, no load"),
        ("startup_peak", "Start-up peak, 100 us ramp, 1 mA"),
        ("startup_time", "Start-up time to within 20 mV, 1 mA"),
        ("startup_final", "Output after start-up, no load to 5 mA"),
        ("dropout_peak", "VOUT peak, VIN ramped to 1.15 V and back"),
    )),
    ("Light load", (
        ("line_step_rise", "VOUT excursion, VIN 1.6 to 1.95 V in 1 us, no load to 5 mA"),
        ("line_step_fall", "VOUT excursion, VIN 1.95 to 1.6 V in 1 us, no load to 5 mA"),
        ("undershoot_no_load", "Undershoot, no load to 5 mA in 1 us"),
        ("release_overshoot", "Overshoot, 5 to 0.1 mA in 1 us"),
        ("quiescent_light", "Quiescent current, no load, no bleed"),
        ("dc_states", "VOUT of the two no-load operating points, apart"),
    )),
    ("Valid flag", (
        ("flag_good", "VALID in regulation, 0.1 to 5 mA"),
        ("flag_no_load", "VALID in regulation, no load"),
        ("flag_dropout", "VALID in dropout at 1.15 V"),
        ("dropout_flag", "VALID after VIN is ramped down to 1.15 V"),
        ("flag_lost_upward", "VALID with the pass gate at VIN"),
        ("startup_false_good", "VALID good with VOUT off by over 20 mV, start-up"),
        ("startup_valid_delay", "VALID delay after VOUT settles, start-up"),
        ("flag_current", "Detector current, input at mid-rail, IBDET 50 nA from the bench"),
        ("flag_edges", "VALID edges on a 10 ms gate ramp"),
        ("flag_edges_mismatch", "VALID edges on that ramp, mismatch"),
    )),
    ("Test mode", (
        ("divider_step_min", "Smallest trim step, VOUT driven"),
        ("divider_step_max", "Largest trim step, VOUT driven"),
        ("comparator_kick", "Comparator kick on VTARGET, 1 kohm"),
        ("comparator_decisions", "Wrong comparator decisions, 1 to 3 mV apart"),
    )),
)

# Rows of the model and the trim logic
VIEWS = (
    ("Model and trim logic", (
        ("model_agreement", "Model against transistors, VOUT at 0.1 to 5 mA"),
        ("logic_bench", "Failed cases of the trim logic's testbench"),
        ("logic_reset", "Outputs unknown after reset"),
        ("flow_violations", "Routing, DRC and antenna violations"),
        ("flow_setup", "Setup slack, slow and fast, 5% derate"),
        ("flow_hold", "Hold slack, slow and fast, 5% derate"),
    )),
)

# Sources of the benches that simulate no analog cell
SOURCES = {
    "logic": "RTL in Icarus",
    "flow": "routed layout",
    "model": "model and extracted core",
}

# Figures at light load, printed by the benches under names of their own
# The count is how many times a run prints the figure, once for each load, and the table gives the largest.
LIGHT_LOAD = (
    ("psrr", "psrr_100k_db_no_load", "PSRR at 100 kHz, no load", "dB", 1),
    ("psrr", "psrr_100k_db_0p1ma", "PSRR at 100 kHz, 0.1 mA", "dB", 1),
    ("load_step", "line_false_good_us", "VALID good with VOUT over 50 mV off, line steps, no load to 5 mA", "us", 4),
)

# Rows that the error table reads
ERROR_ROWS = ("untrimmed_error", "trim_error", "trim_error_mismatch")


class DatasheetError(Exception):
    pass


@dataclass(frozen=True)
class Figure:
    row: str
    where: str
    corner: str
    sample: int | None
    value: float
    unit: str
    netlist: str


def parse_where(where):
    """Corner, parameters and sample number of a values.csv place."""
    match = WHERE.match(where)
    if not match:
        raise DatasheetError(f"cannot read the place '{where}'")
    sample = match.group("sample")
    return match.group("corner"), match.group("params").split(), None if sample is None else int(sample)


def read_values(path):
    """Every judged figure of a run's values.csv."""
    if not os.path.isfile(path):
        raise DatasheetError(f"missing {path}")
    figures = []
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != HEADER:
            raise DatasheetError(f"{path}: header {header} is not {','.join(HEADER)}")
        for number, fields in enumerate(reader, start=2):
            if not fields:
                continue
            if len(fields) != len(HEADER):
                raise DatasheetError(f"{path}:{number}: {len(fields)} fields, not {len(HEADER)}")
            row, where, text, unit, netlist = (field.strip() for field in fields)
            try:
                value = float(text)
            except ValueError:
                raise DatasheetError(f"{path}:{number}: value '{text}' of row {row} is not a number")
            if not math.isfinite(value) or not row:
                raise DatasheetError(f"{path}:{number}: garbled line")
            try:
                corner, _, sample = parse_where(where)
            except DatasheetError as error:
                raise DatasheetError(f"{path}:{number}: {error}")
            figures.append(Figure(row, where, corner, sample, value, unit, netlist))
    if not figures:
        raise DatasheetError(f"{path}: no figures")
    return figures


def number(value):
    """A figure as the tables print it."""
    if value == 0:
        return "0"
    if value == round(value) and abs(value) < 1e6:
        return f"{value:.0f}"
    if abs(value) < 1e-3:
        return f"{value:.2g}"
    return f"{value:.5g}"


def extremes(figures):
    """Least and greatest figure."""
    if not figures:
        raise DatasheetError("no figures to compare")
    return min(figures, key=lambda figure: figure.value), max(figures, key=lambda figure: figure.value)


def read_config(path, seen=None):
    """Corners, rows and benches of a configuration with its includes."""
    seen = set() if seen is None else seen
    if not os.path.isfile(path):
        raise DatasheetError(f"missing configuration {path}")
    if os.path.abspath(path) in seen:
        raise DatasheetError(f"{path} includes itself")
    seen.add(os.path.abspath(path))
    with open(path, "rb") as handle:
        try:
            data = tomllib.load(handle)
        except tomllib.TOMLDecodeError as error:
            raise DatasheetError(f"{path}: {error}")
    config = {"corners": [], "rows": {}, "benches": {}}
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        inner = read_config(os.path.join(ROOT, include), seen)
        config["corners"] += inner["corners"]
        config["rows"].update(inner["rows"])
        config["benches"].update(inner["benches"])
    config["corners"] += [corner["name"] for corner in data.get("corner", [])]
    config["rows"].update({spec["name"]: spec for spec in data.get("spec", [])})
    config["benches"].update({bench["name"]: bench for bench in data.get("bench", [])})
    return config


def row_bench(config, row):
    spec = config["rows"].get(row)
    if spec is None:
        raise DatasheetError(f"row {row} is not in the configuration")
    return spec["figure"].split(".")[0]


def row_figures(figures, config, row):
    """Figures of one row, checked for every corner and sample that the row names."""
    spec = config["rows"].get(row)
    if spec is None:
        raise DatasheetError(f"row {row} is not in the configuration")
    chosen = [figure for figure in figures if figure.row == row]
    if not chosen:
        raise DatasheetError(f"values.csv has no figure of row {row}")
    samples = spec.get("samples", 0)
    corners = spec.get("corners", [TYPICAL] if samples else config["corners"])
    for corner in corners:
        here = [figure for figure in chosen if figure.corner == corner]
        if not here:
            raise DatasheetError(f"row {row} has no figure at corner {corner}")
        numbers = {figure.sample for figure in here}
        expected = set(range(1, samples + 1)) if samples else {None}
        if not expected <= numbers:
            raise DatasheetError(f"row {row} at {corner} lacks samples {sorted(expected - numbers, key=str)}")
    return chosen


def limit_text(spec):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        text = f"exactly {low:g}" if low == high else f"{low:g} to {high:g}"
    elif low is not None:
        text = f"at least {low:g}"
    elif high is not None:
        text = f"at most {high:g}"
    else:
        raise DatasheetError(f"row {spec['name']} has no limit")
    return text + " (stretch)" if spec.get("stretch") else text


def read_printed(path, name):
    """The one figure NAME that a log prints as 'NAME = value'."""
    return read_printed_all(path, name, 1)[0]


def read_printed_all(path, name, count):
    """Every figure NAME that a log prints as 'NAME = value', which must be COUNT of them."""
    if not os.path.isfile(path):
        raise DatasheetError(f"missing {path}")
    found = []
    with open(path) as handle:
        for line in handle:
            match = PRINTED.match(line.strip())
            if match and match.group(1) == name:
                try:
                    found.append(float(match.group(2)))
                except ValueError:
                    raise DatasheetError(f"{path}: {name} = '{match.group(2)}' is not a number")
    if len(found) != count or not all(math.isfinite(value) for value in found):
        raise DatasheetError(f"{path}: {len(found)} readable lines of {name}, not {count}")
    return found


def read_sweep(path):
    """Output at every tap index from a trim log's sweep_<index> lines."""
    if not os.path.isfile(path):
        raise DatasheetError(f"missing {path}")
    sweep = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            if not line.startswith("sweep_"):
                continue
            match = SWEEP.match(line.strip())
            if not match:
                raise DatasheetError(f"{path}:{number}: garbled sweep line: {line.strip()}")
            index = int(match.group(1))
            try:
                value = float(match.group(2))
            except ValueError:
                raise DatasheetError(f"{path}:{number}: sweep value '{match.group(2)}' is not a number")
            if index in sweep or not 0 <= index < CODES or not math.isfinite(value):
                raise DatasheetError(f"{path}:{number}: sweep index {index} repeated, out of range or not finite")
            sweep[index] = value
    if sorted(sweep) != list(range(CODES)):
        raise DatasheetError(f"{path}: sweep holds {len(sweep)} of {CODES} tap indices")
    return np.array([sweep[index] for index in range(CODES)])


def read_trace(path, names):
    """Scale and the named real vectors of a wrdata file."""
    try:
        scale, columns = read_columns(path)
    except MeasureError as error:
        raise DatasheetError(str(error))
    vectors = []
    for name in names:
        if name.lower() not in columns:
            raise DatasheetError(f"{path}: no vector {name}")
        vector = columns[name.lower()]
        if np.iscomplexobj(vector):
            raise DatasheetError(f"{path}: vector {name} is complex")
        vectors.append(vector)
    if scale.size < 2 or np.any(np.diff(scale) <= 0):
        raise DatasheetError(f"{path}: scale does not rise")
    return scale, vectors


def run_folder(run, bench, corner):
    folder = os.path.join(run, "spec", bench, corner)
    if not os.path.isdir(folder):
        raise DatasheetError(f"missing {folder}: no run of bench {bench} at corner {corner}")
    return folder


def bench_source(run, bench):
    """Which netlists a bench simulated, from the cells.spice of each of its runs."""
    if bench in SOURCES:
        return SOURCES[bench]
    paths = sorted(glob.glob(os.path.join(run, "spec", bench, "*", "cells.spice")))
    if not paths:
        raise DatasheetError(f"no cells.spice under {os.path.join(run, 'spec', bench)}")
    sources = set()
    for path in paths:
        with open(path) as handle:
            labels = [line[2:].strip() for line in handle if line.startswith("* ")]
        if "rhota_core, extracted by Magic" in labels:
            sources.add("extracted core")
        elif "rhota_detector, extracted by Magic" in labels:
            sources.add("extracted detector")
        elif labels[1:]:
            sources.add("schematic")
        else:
            raise DatasheetError(f"{path} names no cell")
    if len(sources) != 1:
        raise DatasheetError(f"runs of bench {bench} simulated different netlists: {sorted(sources)}")
    return sources.pop()


def read_report(folder):
    """A run's report.json and its path."""
    path = os.path.join(folder, "report.json")
    if not os.path.isfile(path):
        raise DatasheetError(f"missing {path}")
    with open(path) as handle:
        try:
            return json.load(handle), path
        except json.JSONDecodeError as error:
            raise DatasheetError(f"{path}: unreadable report ({error})")


def read_area(core_run):
    report, path = read_report(core_run)
    figures = report.get("figures")
    if not isinstance(figures, dict):
        raise DatasheetError(f"{path}: unreadable report (no figures)")
    areas = {}
    for cell in ("rhota_core", "rhota_detector"):
        if f"{cell}.area_um2" not in figures:
            raise DatasheetError(f"{path}: no figure {cell}.area_um2")
        areas[cell] = float(figures[f"{cell}.area_um2"])
    return areas


def run_name(run):
    path = os.path.abspath(run)
    return os.path.relpath(path, ROOT) if path.startswith(ROOT + os.sep) else path


def read_verdict(run):
    report, path = read_report(run)
    if "name" not in report or "verdict" not in report:
        raise DatasheetError(f"{path}: unreadable report (no name or verdict)")
    return report["name"], report["verdict"]


def say(text):
    print(f"plots: {text}", flush=True)


# Tables
def characteristic(figures, config, run, row, parameter):
    spec = config["rows"][row]
    chosen = row_figures(figures, config, row)
    bench = row_bench(config, row)
    units = {figure.unit for figure in chosen}
    if len(units) != 1:
        raise DatasheetError(f"row {row} has figures in several units: {sorted(units)}")
    low, high = extremes(chosen)
    typical = [figure for figure in chosen if figure.corner == TYPICAL and figure.sample is None]
    if typical:
        least, greatest = (number(figure.value) for figure in extremes(typical))
        typ = least if least == greatest else f"{least} to {greatest}"
    else:
        typ = ""
    single = spec.get("corners") == [TYPICAL] and not spec.get("samples")
    return {
        "parameter": parameter,
        "min": "" if single else number(low.value),
        "typ": typ,
        "max": "" if single else number(high.value),
        "limit": limit_text(spec),
        "unit": units.pop(),
        "source": bench_source(run, bench),
        "bench": bench,
    }


def error_table(figures, config, run):
    """Error before and after trim at 1 mA, nominal and with mismatch, at each corner."""
    untrimmed = row_figures(figures, config, "untrimmed_error")
    trimmed = row_figures(figures, config, "trim_error")
    mismatch = row_figures(figures, config, "trim_error_mismatch")
    table = []
    for corner in config["corners"]:
        nominal = read_printed(os.path.join(run_folder(run, "trim", corner), "command.log"), "untrimmed_mv")
        after = [figure for figure in trimmed if figure.corner == corner and figure.sample is None]
        if len(after) != 1:
            raise DatasheetError(f"row trim_error has {len(after)} figures at {corner}, not one")
        before_samples = [figure for figure in untrimmed if figure.corner == corner and figure.sample]
        after_samples = [figure for figure in mismatch if figure.corner == corner and figure.sample]
        table.append({
            "corner": corner,
            "before": nominal,
            "after": after[0].value,
            "before_samples": [figure.value for figure in before_samples],
            "after_samples": [figure.value for figure in after_samples],
        })
    return table


def span(values):
    low, high = min(values), max(values)
    return f"{low:.2f} to {high:.2f}"


def list_table(columns, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for cells in [columns] + rows:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    return lines + [""]


def light_load_table(config, run):
    """Figures at light load at each corner, from each run's log."""
    rows = []
    for bench, name, parameter, unit, count in LIGHT_LOAD:
        values = [max(read_printed_all(os.path.join(run_folder(run, bench, corner), "run.log"), name, count))
                  for corner in config["corners"]]
        rows.append([parameter] + [number(value) for value in values] + [unit, bench_source(run, bench), bench])
    return rows


def results_text(figures, config, run, core_run, label=None):
    name, verdict = read_verdict(run)
    stamp = datetime.datetime.fromtimestamp(os.path.getmtime(os.path.join(run, "spec", "values.csv")), datetime.UTC)
    areas = read_area(core_run)
    lines = [
        f".. Written by doc/plots.py from {run_name(run)} and {run_name(core_run)}. Run the script again rather than edit.",
        "",
        f"doc/plots.py wrote the tables below from {label or 'the sign-off run'} in {run_name(run)} "
        f"(configuration {name}, SIGNOFF {verdict}, values.csv of {stamp:%Y-%m-%d %H:%M} UTC). "
        f"Min and max are taken over the corners {', '.join(config['corners'])} and over every load, supply and sample that the row names. "
        f"Typ is the figure at {TYPICAL}, or its range where {TYPICAL} has several loads or supplies.",
        "",
    ]

    # Electrical characteristics
    used = set(ERROR_ROWS)
    for group, rows in CHARACTERISTICS + VIEWS:
        lines += [group, "~" * len(group), ""]
        cells = []
        for row, parameter in rows:
            entry = characteristic(figures, config, run, row, parameter)
            cells.append([entry[key] for key in ("parameter", "min", "typ", "max", "limit", "unit", "source", "bench")])
            used.add(row)
        lines += list_table(["Parameter", "Min", "Typ", "Max", "Limit", "Unit", "Source", "Bench"], cells,
                            [30, 9, 12, 9, 12, 7, 12, 10])

    # Light load
    title = "Light load"
    lines += [title, "~" * len(title), ""]
    lines.append("These figures are printed by the benches named and judged by no row. They lie outside the "
                 "specification's load range and are given as limits of use.")
    lines.append("")
    lines += list_table(["Parameter"] + list(config["corners"]) + ["Unit", "Source", "Bench"],
                        light_load_table(config, run))

    # Error before and after trim
    title = "Error before and after trim"
    lines += [title, "~" * len(title), ""]
    table = error_table(figures, config, run)
    samples = len(table[0]["after_samples"])
    lines.append(
        f"The output error against 1.200 V at 1 mA, in mV, from the trim bench ({bench_source(run, 'trim')}). "
        f"Without mismatch, the error before trim is the bench's untrimmed_mv from each corner's command.log, "
        f"and the error after trim is row trim_error. With mismatch, the {samples} fixed-seed samples at each corner "
        "are rows untrimmed_error and trim_error_mismatch.")
    lines.append("")
    cells = []
    for entry in table:
        cells.append([entry["corner"], f"{entry['before']:.2f}", f"{entry['after']:.2f}",
                      span(entry["before_samples"]), span(entry["after_samples"])])
    cells.append(["all corners"] + [span([value for entry in table for value in
                                           (entry[key] if key.endswith("samples") else [entry[key]])])
                                     for key in ("before", "after", "before_samples", "after_samples")])
    lines += list_table(["Corner", "Before trim", "After trim", f"Before trim, {samples} samples",
                         f"After trim, {samples} samples"], cells)
    spread = {key: np.std([value for entry in table for value in entry[key]], ddof=1)
              for key in ("before_samples", "after_samples")}
    lines.append(f"Over the {samples * len(table)} mismatch samples the standard deviation is "
                 f"{spread['before_samples']:.2f} mV before trim and {spread['after_samples']:.2f} mV after trim.")
    lines.append("")

    # Area
    title = "Area"
    lines += [title, "~" * len(title), ""]
    lines += list_table(["Cell", "Area"], [
        ["rhota_core", f"{areas['rhota_core']:,.0f} um2"],
        ["rhota_detector, inside rhota_core", f"{areas['rhota_detector']:,.0f} um2"],
    ])
    lines.append(f"The areas are the figures rhota_core.area_um2 and rhota_detector.area_um2 of {run_name(core_run)}/report.json.")
    lines.append("")
    left = sorted({figure.row for figure in figures} - used)
    return "\n".join(lines), left


# Plots
def pyplot():
    try:
        import matplotlib
    except ImportError:
        raise DatasheetError("matplotlib is not installed (make setup installs it)")
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def new_figure(plt):
    figure, axes = plt.subplots(figsize=PIXELS, dpi=DPI)
    axes.grid(True, color="#dddddd", linewidth=0.6)
    return figure, axes


# Names of the runs for the plots' footers, set from --label
RUN_LABELS = {}


def save(plt, figure, run, corner, path):
    name = RUN_LABELS.get(run, f"run {run_name(run)}")
    figure.text(0.99, 0.01, f"{name}, {corner}", ha="right", va="bottom", fontsize=7, color="#555555")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(figure)
    say(f"wrote {run_name(path)} ({os.path.getsize(path) / 1000:.0f} kB)")


def one_figure(figures, config, row, corner=TYPICAL):
    chosen = [figure for figure in row_figures(figures, config, row) if figure.corner == corner and figure.sample is None]
    if len(chosen) != 1:
        raise DatasheetError(f"row {row} has {len(chosen)} figures at {corner}, not one")
    return chosen[0]


def plot_load_step(plt, figures, config, run, path):
    data = os.path.join(run_folder(run, "load_step", TYPICAL), "load_step.dat")
    time, (vout,) = read_trace(data, ["v(VOUT)"])
    undershoot = one_figure(figures, config, "undershoot")
    figure, axes = new_figure(plt)
    axes.plot(time * 1e6, vout, color="tab:blue", linewidth=1.2, label="VOUT")
    axes.set_xlabel("Time (us)")
    axes.set_ylabel("VOUT (V)")
    axes.set_title("Load step 0.1 to 5 mA in 1 us and back, 100 pF")
    axes.text(0.98, 0.05, f"undershoot {number(undershoot.value)} {undershoot.unit}", transform=axes.transAxes,
              ha="right", fontsize=9)
    save(plt, figure, run, TYPICAL, path)


def plot_line_step(plt, figures, config, run, path):
    data = os.path.join(run_folder(run, "load_step", TYPICAL), "line_step_0.dat")
    time, (vin, vout, valid) = read_trace(data, ["v(VIN)", "v(VOUT)", "v(VALID)"])
    figure, axes = new_figure(plt)
    axes.plot(time * 1e6, (vout - vout[0]) * 1000, color="tab:blue", linewidth=1.2, label="VOUT change (mV)")
    twin = axes.twinx()
    twin.plot(time * 1e6, vin, color="tab:gray", linewidth=1.0, label="VIN (V)")
    twin.plot(time * 1e6, valid, color="tab:green", linewidth=1.0, linestyle="--", label="VALID (V)")
    twin.set_ylabel("VIN, VALID (V)")
    axes.set_xlabel("Time (us)")
    axes.set_ylabel("VOUT change (mV)")
    axes.set_title("Line step 1.6 to 1.95 V in 1 us and back, no load")
    lines = axes.get_lines() + twin.get_lines()
    axes.legend(lines, [line.get_label() for line in lines], loc="lower right", fontsize=8)
    save(plt, figure, run, TYPICAL, path)


def plot_psrr(plt, figures, config, run, path):
    data = os.path.join(run_folder(run, "psrr", TYPICAL), "psrr_curve.dat")
    frequency, (rejection,) = read_trace(data, ["rejection"])
    figure, axes = new_figure(plt)
    axes.semilogx(frequency, rejection, color="tab:blue", linewidth=1.2)
    for row, at in (("psrr_1k", 1e3), ("psrr_100k", 1e5)):
        point = one_figure(figures, config, row)
        axes.plot([at], [point.value], "o", color="tab:red", markersize=4)
        axes.annotate(f"{number(point.value)} dB", (at, point.value), textcoords="offset points", xytext=(6, 6), fontsize=9)
        limit = config["rows"][row]["min"]
        axes.plot([at], [limit], "_", color="black", markersize=14, markeredgewidth=1.5)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("PSRR (dB)")
    axes.set_title("Supply rejection at 1 mA (bars: limits at 1 kHz and 100 kHz)")
    save(plt, figure, run, TYPICAL, path)


def plot_startup(plt, figures, config, run, path):
    data = os.path.join(run_folder(run, "startup", TYPICAL), "startup_1ma.dat")
    time, (vin, vout, valid) = read_trace(data, ["v(VIN)", "v(VOUT)", "v(VALID)"])
    settle = one_figure(figures, config, "startup_time")
    figure, axes = new_figure(plt)
    axes.plot(time * 1e6, vin, color="tab:gray", linewidth=1.2, label="VIN")
    axes.plot(time * 1e6, vout, color="tab:blue", linewidth=1.2, label="VOUT")
    axes.plot(time * 1e6, valid, color="tab:green", linewidth=1.0, linestyle="--", label="VALID")
    axes.axvline(settle.value, color="black", linewidth=0.8, linestyle=":")
    axes.annotate(f"VOUT within 20 mV at {number(settle.value)} us", (settle.value, 0.2), xytext=(4, 0),
                  textcoords="offset points", fontsize=8)
    axes.set_xlabel("Time (us)")
    axes.set_ylabel("Voltage (V)")
    axes.set_title("Start-up on a 100 us supply ramp, 1 mA")
    axes.legend(loc="lower right", fontsize=8)
    save(plt, figure, run, TYPICAL, path)


def plot_code_sweep(plt, figures, config, run, path):
    figure, axes = new_figure(plt)
    codes = np.arange(CODES) - MIDDLE
    sweeps = {}
    for corner in config["corners"]:
        sweeps[corner] = read_sweep(os.path.join(run_folder(run, "trim", corner), "trim.log"))
        axes.plot(codes, sweeps[corner], marker="o", markersize=2.5, linewidth=1.0, label=corner)
    typical = sweeps[TYPICAL]
    axes.axhline(TARGET, color="black", linewidth=0.8)
    axes.axhspan(typical[0], typical[-1], color="tab:blue", alpha=0.07)
    low, high = (typical[0] - typical[MIDDLE]) * 1000, (typical[-1] - typical[MIDDLE]) * 1000
    axes.text(codes[0], TARGET + 0.002, "1.200 V", fontsize=8)
    axes.text(codes[-1], typical[0] + 0.002, f"trim range at {TYPICAL}: {low:+.1f} to {high:+.1f} mV",
              ha="right", fontsize=8)
    axes.set_xlabel("TRIM code (0 selects the middle tap)")
    axes.set_ylabel("VOUT at 1 mA (V)")
    axes.set_title("Output at every trim code, normal mode")
    axes.legend(loc="upper left", fontsize=8)
    save(plt, figure, run, ", ".join(config["corners"]), path)


def plot_trim_error(plt, figures, config, run, path):
    table = error_table(figures, config, run)
    figure, axes = new_figure(plt)
    for place, entry in enumerate(table):
        for offset, key, color in ((-0.15, "before", "tab:orange"), (0.15, "after", "tab:blue")):
            samples = entry[f"{key}_samples"]
            spread = np.linspace(-0.06, 0.06, len(samples))
            axes.plot(place + offset + spread, samples, "o", markersize=3.5, markerfacecolor="none", color=color)
            axes.plot([place + offset], [entry[key]], "s", markersize=7, color=color)
    spec = config["rows"]["trim_error"]
    for limit in (spec["min"], spec["max"]):
        axes.axhline(limit, color="black", linewidth=0.8, linestyle="--")
    axes.plot([], [], "s", color="tab:orange", label="before trim")
    axes.plot([], [], "s", color="tab:blue", label="after trim")
    axes.plot([], [], "o", color="gray", markerfacecolor="none", label="mismatch samples")
    axes.set_xticks(range(len(table)), [entry["corner"] for entry in table])
    axes.set_xlim(-0.6, len(table) - 0.4)
    axes.set_ylabel("Error at 1 mA (mV)")
    axes.set_title(f"Error before and after trim (dashed: limits of {spec['min']:g} and {spec['max']:g} mV)")
    axes.legend(loc="upper right", fontsize=8, ncol=3)
    save(plt, figure, run, ", ".join(config["corners"]), path)


PLOTS = (
    ("load_step.png", plot_load_step),
    ("line_step.png", plot_line_step),
    ("psrr.png", plot_psrr),
    ("startup.png", plot_startup),
    ("code_sweep.png", plot_code_sweep),
    ("trim_error.png", plot_trim_error),
)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Make the datasheet's plots and results tables from a sign-off run.")
    parser.add_argument("run", nargs="?", default=os.path.join(ROOT, "build", "signoff", "rhota"))
    parser.add_argument("--core", default=os.path.join(ROOT, "build", "signoff", "rhota_core"),
                        help="sign-off run of the drawn core, for the area")
    parser.add_argument("--config", default=os.path.join(ROOT, "signoff", "rhota.toml"))
    parser.add_argument("--out", default=os.path.join(ROOT, "doc"))
    parser.add_argument("--label", help="words that name the run in the tables and plots, such as its command and commit")
    options = parser.parse_args(arguments)
    if options.label:
        RUN_LABELS[options.run] = options.label

    try:
        # Read the run
        say(f"reading {run_name(options.run)}")
        config = read_config(options.config)
        if TYPICAL not in config["corners"]:
            raise DatasheetError(f"{options.config} has no corner {TYPICAL}")
        figures = read_values(os.path.join(options.run, "spec", "values.csv"))
        say(f"{len(figures)} figures of {len({figure.row for figure in figures})} rows")

        # Write the tables
        text, left = results_text(figures, config, options.run, options.core, options.label)
        os.makedirs(options.out, exist_ok=True)
        results = os.path.join(options.out, "results.rst")
        with open(results, "w") as handle:
            handle.write(text)
        say(f"wrote {run_name(results)}")
        if left:
            say(f"rows not in the tables: {', '.join(left)}")

        # Draw the plots
        plt = pyplot()
        for name, draw in PLOTS:
            draw(plt, figures, config, options.run, os.path.join(options.out, name))
    except DatasheetError as error:
        print(f"plots: error: {error}", file=sys.stderr, flush=True)
        return 1
    say("done")
    return 0


if __name__ == "__main__":
    sys.exit(main())
