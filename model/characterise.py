"""RHOTA model characterisation and agreement"""

import math
import os
import re
import subprocess
import sys
import time

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

from fit import (CODES, MIDDLE, POINTS, FitError, capacitances, card_text, curve,  # noqa: E402
                 curve_error, divider_fit, linear_slope, load_points, log_current_curve,
                 output_conductance, split_sweep, worst_difference, zero_crossing)
from rhota_measure import MeasureError, fail, read_columns, run_folder, signoff_netlists  # noqa: E402

MODEL_LIBRARY = "build/model/rhota.osdi"
VREF = 1.0

# Loads of the four model points, and the three that the row compares
LOADS = {"no_load": 0.0, "0p1ma": 100e-6, "1ma": 1e-3, "5ma": 5e-3}
COMPARED = ("0p1ma", "1ma", "5ma")

# Block sweeps
PROBE_CURRENT = 1e-6
DRIVE_SWEEP = (0.15, 1.3, 2e-3)
VSD_OFFSETS = (-0.02, -0.01, 0.0, 0.01, 0.02)
FB_STEP = 1.5e-3
FB_POINTS = 5
DRIVE_STEP = 10e-3
DRIVE_OFFSETS = (-DRIVE_STEP, 0.0, DRIVE_STEP)
SUPPLY_STEP = 20e-3
SUPPLY_OFFSETS = (-SUPPLY_STEP, 0.0, SUPPLY_STEP)
DENSE_DRIVES = 8
CAP_FREQUENCY = 100e3

# Load steps of the regulator runs, each held until its output has settled
HOLD = 40e-6
WINDOW = 5e-6
GUARD = 0.5e-6
SETTLE_MV = 0.02

FAILURES = ("error", "fatal", "aborted", "simulation interrupted", "timestep too small",
            "singular matrix", "no such", "cannot", "unknown", "warning: can't find")


def index_bits(index):
    """TRIM pins of a tap index, bit 4 first: the index is TRIM xor 10000."""
    trim = index ^ MIDDLE
    return [(trim >> bit) & 1 for bit in (4, 3, 2, 1, 0)]


def check_log(text, name):
    """Refuse a run whose log shows an ngspice failure."""
    for line in text.splitlines():
        lowered = line.lower()
        if any(re.search(rf"\b{re.escape(failure)}", lowered) for failure in FAILURES):
            raise MeasureError(f"{name}: ngspice: {line.strip()}")


def run_deck(folder, name, text, timeout=600):
    """Write and run one deck, returning its log."""
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(text)
    started = time.time()
    try:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True,
                                timeout=timeout)
    except FileNotFoundError:
        raise MeasureError("ngspice is not installed")
    log = result.stdout + result.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0:
        raise MeasureError(f"{name}: ngspice exited with {result.returncode}, see {name}.log")
    check_log(log, name)
    print(f"model: {name} ran in {time.time() - started:.1f} s", file=sys.stderr)
    return log


def data(folder, name):
    return read_columns(os.path.join(folder, name))


def head(title, header, netlist):
    return [f"* {title}", f".include {header}", f".include {netlist}", ""]


def control_start():
    return [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12"]


# Divider at every code
def divider_deck(header, netlist, supply):
    lines = head("RHOTA model bench: divider at every code", header, netlist)
    lines += [
        "* Supply, a held output, and normal mode",
        "vin VIN 0 {vdd}",
        "vout VOUT 0 1.2",
        "vtest TEST 0 0",
    ]
    lines += [f"vtrim{bit} TRIM{bit} 0 0" for bit in (4, 3, 2, 1, 0)]
    lines += [
        "xdivider VIN 0 VOUT FB TEST TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 rhota_divider",
        "",
        "* Probe current into FB for its Thevenin resistance",
        "iprobe 0 FB dc 0",
        "",
    ]
    lines += control_start()
    for index in range(CODES):
        lines.append(f"* Tap index {index}")
        for bit, level in zip((4, 3, 2, 1, 0), index_bits(index)):
            lines.append(f"alter vtrim{bit} dc = {supply * level:.6f}")
        lines += [f"dc iprobe 0 {PROBE_CURRENT:g} {PROBE_CURRENT:g}", f"wrdata divider_{index}.dat v(VOUT) v(FB) i(vout)"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def divider_results(folder):
    points = {}
    for index in range(CODES):
        probe, columns = data(folder, f"divider_{index}.dat")
        try:
            vout, vfb, current = columns["v(vout)"], columns["v(fb)"], -columns["i(vout)"]
        except KeyError as missing:
            raise MeasureError(f"divider_{index}.dat lacks {missing}")
        if len(probe) != 2 or not probe[1] > probe[0]:
            raise MeasureError(f"divider_{index}.dat does not hold the two probe currents")
        points[index] = (vout[0], vfb[0], current[0], (vfb[1] - vfb[0]) / (probe[1] - probe[0]))
    return points


# Pass device, gate swept at the corner's VOUT and VIN
# The replica is measured in the amplifier runs, where its drain sees the amplifier.
def pass_deck(header, netlist, vout):
    start, stop, step = DRIVE_SWEEP
    lines = head("RHOTA model bench: pass device", header, netlist)
    lines += [
        "* Supply, held output and drive; the replica's drain is held at VIN, where it draws nothing",
        "vin VIN 0 {vdd}",
        f"vout VOUT 0 {vout:.9f}",
        "vdrive VIN GATE dc 0.6",
        "vsense VIN ISENSE 0",
        "xpass VIN 0 GATE VOUT ISENSE rhota_pass",
        "",
    ]
    lines += control_start()
    for number, offset in enumerate(VSD_OFFSETS):
        lines += [f"alter vout dc = {vout - offset:.9f}", f"dc vdrive {start} {stop} {step}",
                  f"wrdata pass_{number}.dat i(vout)"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def pass_results(folder, supply, vout, divider_current):
    """Load points of the pass device and its output conductance at each."""
    sweeps = []
    for number in range(len(VSD_OFFSETS)):
        drive, columns = data(folder, f"pass_{number}.dat")
        if "i(vout)" not in columns:
            raise MeasureError(f"pass_{number}.dat lacks i(vout)")
        sweeps.append((drive, columns["i(vout)"]))
    middle = VSD_OFFSETS.index(0.0)
    drive, current = sweeps[middle]
    targets = [load + divider_current for load in LOADS.values()]
    points = load_points(drive, current, targets)
    results = []
    for point_drive, point_current, gm in points:
        currents = [math.exp(log_current_curve(sweep_drive, sweep_current)(point_drive))
                    for sweep_drive, sweep_current in sweeps]
        gds = output_conductance([supply - vout + offset for offset in VSD_OFFSETS], currents)
        results.append({"drive": point_drive, "current": point_current, "gm_pass": gm, "gds_pass": gds})
    return results, (drive, current)


# Amplifier driving the real gate, with the gate drive and VOUT held
def fb_sweep(source, start, step, count):
    """FB swept inside a sweep of another source, each stop half a step past its last point."""
    fb_start = VREF - FB_STEP * (FB_POINTS - 1) / 2
    fb_stop = fb_start + FB_STEP * (FB_POINTS - 0.5)
    stop = start + step * (count - 0.5)
    return f"dc vfb {fb_start:.9f} {fb_stop:.9f} {FB_STEP:.9f} {source} {start:.9f} {stop:.9f} {step:.9f}"


def amp_vectors(name):
    return ["let gate = -i(vdrive)", "let input = i(vin) + i(vdrive)", "let out = i(vout)",
            "let replica = i(vsense)", "let isense = v(ISENSE_AMP)", f"wrdata {name} gate input out replica isense"]


def amp_deck(header, netlist, supply, vout, drives, dense):
    lines = head("RHOTA model bench: amplifier on the pass gate", header, netlist)
    lines += [
        "* Supply, reference, bias and a held output",
        f"vin VIN 0 dc {supply:.6f} ac 0",
        f"vout VOUT 0 dc {vout:.9f} ac 0",
        f"vref vref_source 0 {VREF}",
        "rref vref_source VREF 1k",
        "cref VREF 0 1p",
        f"vbias vbias 0 {supply:.6f}",
        "ibias vbias IBIAS dc 1u",
        "rbias vbias IBIAS 100meg",
        "",
        "* Held FB and gate drive, and an ammeter in the replica's line",
        f"vfb FB 0 {VREF}",
        f"vdrive VIN GATE dc {drives[0]:.9f} ac 0",
        "vsense ISENSE_PASS ISENSE_AMP 0",
        "",
        "* Amplifier, pass device and the detector that also watches the gate",
        "xamp VIN 0 VREF FB IBIAS ISENSE_AMP GATE IBDET rhota_amp",
        "xpass VIN 0 GATE VOUT ISENSE_PASS rhota_pass",
        "xdetector VIN 0 GATE IBDET VALID rhota_detector",
        "xvalid_n valid_next VALID 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42",
        "xvalid_p valid_next VALID VIN VIN sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26",
        "",
    ]
    lines += control_start()
    for point, drive in enumerate(drives):
        lines.append(f"* Point {point}: offset against the drive, then against VIN at a fixed drive")
        lines += [fb_sweep("vdrive", drive + DRIVE_OFFSETS[0], DRIVE_STEP, len(DRIVE_OFFSETS))]
        lines += amp_vectors(f"amp_{point}_drive.dat")
        lines += [f"alter vdrive dc = {drive:.9f}",
                  fb_sweep("vin", supply + SUPPLY_OFFSETS[0], SUPPLY_STEP, len(SUPPLY_OFFSETS))]
        lines += amp_vectors(f"amp_{point}_supply.dat")

        # A unit step on the gate alone needs -1 on vdrive, and VIN alone needs vdrive to follow it.
        lines.append(f"* Point {point}: admittances at {CAP_FREQUENCY:g} Hz")
        for name, sources in (("gate", {"vdrive": -1}), ("out", {"vout": 1}), ("in", {"vin": 1, "vdrive": 1})):
            lines += [f"alter {source} ac = {level}" for source, level in sources.items()]
            lines += [f"ac lin 1 {CAP_FREQUENCY:g} {CAP_FREQUENCY:g}"] + amp_vectors(f"amp_{point}_ac_{name}.dat")
            lines += [f"alter {source} ac = 0" for source in sources]
    lines.append("* Offset between the points")
    lines += [fb_sweep("vdrive", dense[0], dense[1] - dense[0], len(dense))] + amp_vectors("amp_dense.dat")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def amp_sweeps(folder, name, outer):
    """Zero of each FB sweep in a nested run, with the transconductance and the other currents there."""
    fb_all, columns = data(folder, name)
    missing = {"gate", "input", "out", "replica", "isense"} - set(columns)
    if missing:
        raise MeasureError(f"{name} lacks {sorted(missing)}")
    rows = {key: split_sweep(fb_all, columns[key], outer)[1] for key in columns}
    fb = split_sweep(fb_all, columns["gate"], outer)[0]
    if fb.size != FB_POINTS:
        raise MeasureError(f"{name} has {fb.size} FB points where {FB_POINTS} were swept")
    results = []
    for row in range(outer):
        zero, gm = zero_crossing(fb, rows["gate"][row])
        values = {"fb": zero, "gm": gm}
        for key in ("input", "out", "replica", "isense"):
            values[key] = float(np.interp(zero, fb, rows[key][row]))
        results.append(values)
    return results


def admittances(folder, name):
    _, columns = data(folder, name)
    try:
        return {"gate": columns["gate"][0], "out": columns["out"][0], "in": columns["input"][0]}
    except KeyError as missing:
        raise MeasureError(f"{name} lacks {missing}")


def amp_results(folder, supply, drives):
    points = []
    for point, drive in enumerate(drives):
        by_drive = amp_sweeps(folder, f"amp_{point}_drive.dat", len(DRIVE_OFFSETS))
        by_supply = amp_sweeps(folder, f"amp_{point}_supply.dat", len(SUPPLY_OFFSETS))
        centre = by_drive[DRIVE_OFFSETS.index(0.0)]
        runs = {name: admittances(folder, f"amp_{point}_ac_{name}.dat") for name in ("gate", "out", "in")}
        points.append({
            "offset": centre["fb"] - VREF,
            "slope": linear_slope([drive + offset for offset in DRIVE_OFFSETS],
                                  [run["fb"] for run in by_drive], "offset against drive"),
            "supply": linear_slope([supply + offset for offset in SUPPLY_OFFSETS],
                                   [run["fb"] for run in by_supply], "offset against VIN"),
            "gm_amp": centre["gm"],
            "iq": -centre["input"] - centre["out"],
            "replica": centre["replica"],
            "isense": centre["isense"],
            "capacitance": capacitances(CAP_FREQUENCY, runs["gate"], runs["out"], runs["in"]),
        })
    return points


def dense_offsets(folder, dense):
    return [run["fb"] - VREF for run in amp_sweeps(folder, "amp_dense.dat", len(dense))]


# Regulator runs, transistors and model, through the same load steps
def load_steps():
    points = ["0 0"]
    for number, load in enumerate(LOADS.values()):
        if number:
            points.append(f"{number * HOLD * 1e6:g}u {list(LOADS.values())[number - 1]:g}")
            points.append(f"{(number * HOLD + 1e-6) * 1e6:g}u {load:g}")
    return " ".join(points)


def regulator_control(name):
    stop = len(LOADS) * HOLD
    return control_start() + [
        "save v(VOUT)",
        f"tran 50n {stop * 1e6:g}u 0 100n",
        f"wrdata {name}.dat v(VOUT)",
        ".endc", ".end", "",
    ]


def transistor_deck(header, netlist, root):
    lines = head("RHOTA model bench: transistor regulator at index 16", header, netlist)
    lines += [
        "* Supply, fixture and normal mode with TRIM = 0",
        "vin VIN 0 {vdd}",
        f".include {root}/benches/rhota_env.spice",
        f".include {root}/benches/rhota_normal.spice",
        "",
        "* Load steps",
        f"iload VOUT 0 pwl({load_steps()})",
        "",
    ]
    return "\n".join(lines + regulator_control("transistors"))


def model_deck(header, netlist, card):
    lines = head("RHOTA model bench: model at index 16", header, netlist)
    lines += [
        "* Supply, reference through 1 kohm, output load",
        "vin VIN 0 {vdd}",
        f"vref vref_source 0 {VREF}",
        "rref vref_source VREF 1k",
        "cref VREF 0 1p",
        "cload VOUT 0 100p",
        f"iload VOUT 0 pwl({load_steps()})",
        "",
        "* Model at TRIM = 0 with the corner's card",
        ".param rhota_trim=0",
        f".include {card}",
        "xmodel VIN 0 VOUT VREF rhota_model",
        "",
    ]
    return "\n".join(lines + regulator_control("model"))


def settled_outputs(time_axis, vout):
    """Output at the end of each load's hold, refused unless it has settled."""
    time_axis = np.asarray(time_axis, dtype=float)
    vout = np.asarray(vout, dtype=float)
    if time_axis.size < 10 or time_axis.size != vout.size or not np.all(np.isfinite(vout)):
        raise MeasureError("the output waveform is short, ragged or not finite")
    outputs = {}
    for number, load in enumerate(LOADS):
        end = (number + 1) * HOLD - GUARD
        if time_axis[-1] < end:
            raise MeasureError(f"the run stops at {time_axis[-1] * 1e6:.1f} us, before the {load} hold ends")
        halves = []
        for start, stop in ((end - 2 * WINDOW, end - WINDOW), (end - WINDOW, end)):
            grid = np.linspace(start, stop, 201)
            halves.append(float(np.mean(np.interp(grid, time_axis, vout))))
        drift = abs(halves[1] - halves[0]) * 1000
        if drift > SETTLE_MV:
            raise MeasureError(f"the output at {load} still moves {drift:.3f} mV between its last two windows")
        outputs[load] = halves[1]
    return outputs


def regulator_outputs(folder, name):
    time_axis, columns = data(folder, f"{name}.dat")
    if "v(vout)" not in columns:
        raise MeasureError(f"{name}.dat lacks v(VOUT)")
    return settled_outputs(time_axis, columns["v(vout)"])


def write_spiceinit(folder, root):
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n")
        handle.write(f"osdi '{os.path.join(root, MODEL_LIBRARY)}'\n")
        handle.write(f"setcs sourcepath = ( $sourcepath '{root}' )\n")


def characterise(folder, root, header, netlist, supply, corner):
    """Run the blocks, fit the card and write it; return the card's path, parameters and block figures."""
    run_deck(folder, "divider", divider_deck(header, netlist, supply))
    ratios, upper_leg, bleed = divider_fit(divider_results(folder))
    vout = ratios[MIDDLE] * VREF
    divider_current = (vout - VREF) / upper_leg + vout * bleed

    run_deck(folder, "pass", pass_deck(header, netlist, vout))
    pass_points, (sweep_drive, sweep_current) = pass_results(folder, supply, vout, divider_current)
    drives = [point["drive"] for point in pass_points]
    dense = list(np.linspace(drives[0], drives[-1], DENSE_DRIVES + 2)[1:-1])

    run_deck(folder, "amp", amp_deck(header, netlist, supply, vout, drives, dense))
    amp_points = amp_results(folder, supply, drives)

    # Take the gate-source capacitance at each point and the others at 1 mA, where the loop is judged
    parameters = {f"ratio_{index}": ratio for index, ratio in enumerate(ratios)}
    parameters.update(upper_leg=upper_leg, bleed=bleed, vsupply=supply, vsd_char=supply - vout)
    parameters.update(amp_points[list(LOADS).index("1ma")]["capacitance"])
    del parameters["c_gate_vin"]
    for point in range(POINTS):
        parameters[f"c_gate_vin_{point}"] = amp_points[point]["capacitance"]["c_gate_vin"]
        for key in ("drive", "current", "gm_pass", "gds_pass"):
            parameters[f"{key}_{point}"] = pass_points[point][key]
        for key in ("offset", "slope", "supply", "gm_amp", "iq"):
            parameters[f"{key}_{point}"] = amp_points[point][key]

    # Check the model's curves against the denser runs between the points
    offsets = [parameters[f"offset_{point}"] for point in range(POINTS)]
    slopes = [parameters[f"slope_{point}"] for point in range(POINTS)]
    offset_error = curve_error(drives, offsets, slopes, dense, dense_offsets(folder, dense))
    inside = (sweep_drive >= drives[0]) & (sweep_drive <= drives[-1])
    log_currents = [math.log(point["current"]) for point in pass_points]
    log_slopes = [point["gm_pass"] / point["current"] for point in pass_points]
    current_error = max(abs(math.exp(curve(drive, drives, log_currents, log_slopes)) / current - 1)
                        for drive, current in zip(sweep_drive[inside], sweep_current[inside]))

    card = os.path.join(folder, f"rhota_{corner}.card")
    with open(card, "w") as handle:
        handle.write(card_text(parameters, f"RHOTA model card, {corner}, fitted by model/characterise.py"))
    extras = {"amp": amp_points, "offset_curve_error_uv": offset_error * 1e6,
              "current_curve_error_pct": current_error * 100, "divider_current_ua": divider_current * 1e6}
    return card, parameters, extras


def print_figures(parameters, extras, model, transistors):
    worst, _ = worst_difference({load: model[load] for load in COMPARED},
                                    {load: transistors[load] for load in COMPARED})
    print(f"vout_error_mv = {worst * 1000:.6f}")
    for load in LOADS:
        print(f"model_vout_{load}_v = {model[load]:.6f}")
        print(f"transistor_vout_{load}_v = {transistors[load]:.6f}")
        print(f"difference_{load}_mv = {(model[load] - transistors[load]) * 1000:.6f}")
    for point, load in enumerate(LOADS):
        amp = extras["amp"][point]
        print(f"offset_{load}_mv = {amp['offset'] * 1000:.4f}")
        print(f"offset_slope_{load}_uv_per_v = {amp['slope'] * 1e6:.3f}")
        if amp["slope"]:
            print(f"amp_gain_{load} = {-1 / amp['slope']:.1f}")
        print(f"amp_gm_{load}_us = {amp['gm_amp'] * 1e6:.3f}")
        print(f"pass_gm_{load}_ms = {parameters[f'gm_pass_{point}'] * 1e3:.4f}")
        print(f"pass_gds_{load}_us = {parameters[f'gds_pass_{point}'] * 1e6:.3f}")
        print(f"pass_drive_{load}_v = {parameters[f'drive_{point}']:.5f}")
        print(f"replica_{load}_ua = {amp['replica'] * 1e6:.3f}")
        for name, value in amp["capacitance"].items():
            print(f"{name}_{load}_pf = {value * 1e12:.4f}")
    print(f"offset_curve_error_uv = {extras['offset_curve_error_uv']:.3f}")
    print(f"current_curve_error_pct = {extras['current_curve_error_pct']:.3f}")
    print(f"divider_current_ua = {extras['divider_current_ua']:.4f}")
    for index in range(CODES):
        print(f"ratio_{index} = {parameters[f'ratio_{index}']:.8f}")
    for name in sorted(parameters):
        print(f"card_{name} = {parameters[name]:.8g}")


def main():
    started = time.time()
    try:
        folder = run_folder()
        root = os.getcwd()
        header, netlist = signoff_netlists()
        if not os.path.isfile(os.path.join(root, MODEL_LIBRARY)):
            raise MeasureError(f"{MODEL_LIBRARY} is missing; run make model")
        supply = float(os.environ["SIGNOFF_VDD"])
        corner = os.environ.get("SIGNOFF_CORNER", "corner")
        write_spiceinit(folder, root)

        print(f"model: characterising the blocks at {corner}", file=sys.stderr)
        card, parameters, extras = characterise(folder, root, header, netlist, supply, corner)

        print("model: running the transistor regulator and the model at index 16", file=sys.stderr)
        run_deck(folder, "transistors", transistor_deck(header, netlist, root))
        run_deck(folder, "model", model_deck(header, netlist, card))
        transistors = regulator_outputs(folder, "transistors")
        model = regulator_outputs(folder, "model")
    except (MeasureError, FitError, KeyError, ValueError, subprocess.TimeoutExpired) as error:
        fail(str(error))
    print_figures(parameters, extras, model, transistors)
    print(f"bench_seconds = {time.time() - started:.1f}")


if __name__ == "__main__":
    main()
