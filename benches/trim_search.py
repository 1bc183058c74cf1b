"""RHOTA trim search and code sweep"""

import os
import re
import subprocess
import sys

import numpy as np

from rhota_measure import MeasureError, fail, run_folder, signoff_netlists

TARGET = 1.200
MIDDLE = 16
CODES = 32
PERIOD = 10e-6
SWEEP_START = 205e-6
SWEEP_FIRST = 10e-6
SWEEP_HOLD = 10e-6
SWEEP_AVERAGE = 3e-6
LIBRARY = "build/cosim/rhota_trim_cosim.so"
LOADS = {"0p1": 100e-6, "1": 1e-3, "5": 5e-3}
FIGURE = re.compile(r"^(\w+) = (\S+)$")
FAILURES = ("d_cosim failed to load", "error:", "simulation interrupted", "fatal", "aborted")


def index_of(code):
    """Tap index of a two's-complement trim code."""
    return (code & 0x1F) ^ MIDDLE


def code_of(index):
    """Signed trim code of a tap index."""
    value = index ^ MIDDLE
    return value - CODES if value >= MIDDLE else value


def trim_figures(found_index, sweep, after_search, target=TARGET):
    """Figures of one search run against its code sweep.

    sweep maps each tap index to its output at 1 mA in normal mode, and
    after_search maps each load name to the output in test mode once DONE has
    risen. The trimmed output at 1 mA is the sweep's value at the found code.
    The half-step segment is in the leg while TEST is high, so the outputs at
    the other loads are the sweep's value moved by their test-mode difference
    from 1 mA.
    """
    if sorted(sweep) != list(range(CODES)):
        raise MeasureError(f"the sweep has {len(sweep)} of {CODES} codes")
    if not 0 <= found_index < CODES:
        raise MeasureError(f"search result {found_index} is not a tap index")
    missing = set(LOADS) - set(after_search)
    if missing:
        raise MeasureError(f"no output after the search at {sorted(missing)} mA")
    outputs = np.array([sweep[index] for index in range(CODES)])
    if not np.all(np.isfinite(outputs)):
        raise MeasureError("the sweep holds a value that is not finite")
    closest = int(np.argmin(np.abs(outputs - target)))
    steps = np.diff(outputs) * 1000
    trimmed = {load: sweep[found_index] + after_search[load] - after_search["1"] for load in LOADS}
    return {
        "code": code_of(found_index),
        "index": found_index,
        "closest_index": closest,
        "code_error": abs(found_index - closest),
        "error_1ma_mv": (trimmed["1"] - target) * 1000,
        "test_mode_error_mv": (after_search["1"] - target) * 1000,
        "error_mv": [(trimmed[load] - target) * 1000 for load in LOADS],
        "untrimmed_mv": (sweep[MIDDLE] - target) * 1000,
        "step_min_mv": float(np.min(steps)),
        "step_max_mv": float(np.max(steps)),
    }


def logic_level(voltage, supply):
    """Read a bridged logic output, refusing a level between the rails."""
    if voltage > 0.8 * supply:
        return 1
    if voltage < 0.2 * supply:
        return 0
    raise MeasureError(f"logic output at {voltage:.3f} V is neither level on a {supply:.3f} V supply")


def sweep_window(index):
    """Averaging window of one tap index in the sweep."""
    end = SWEEP_START + SWEEP_FIRST + (index + 1) * SWEEP_HOLD
    return end - SWEEP_AVERAGE, end


def sweep_end():
    return sweep_window(CODES - 1)[1]


def sweep_levels(bit, supply):
    """PWL of one TRIM_IN bit: code 0 through the search, then tap indices 0 to 31 in turn."""
    points = ["0 0"]
    level = 0
    for index in range(CODES):
        change = SWEEP_START if index == 0 else SWEEP_START + SWEEP_FIRST + index * SWEEP_HOLD
        wanted = ((index ^ MIDDLE) >> bit) & 1
        if wanted != level:
            points.append(f"{change * 1e6:g}u {level * supply:.4f}")
            points.append(f"{change * 1e6 + 0.01:g}u {wanted * supply:.4f}")
            level = wanted
    return " ".join(points)


def deck_text(root, header, netlist, supply):
    """Write the ngspice deck of the search and the sweep."""
    library = os.path.join(root, LIBRARY)
    high = f"{supply:.4f}"
    lines = [
        "* RHOTA trim search",
        f".include {header}",
        f".include {netlist}",
        "",
        "* Supply and fixture",
        "vin VIN 0 {vdd}",
        f".include {root}/benches/rhota_env.spice",
        "",
        "* Tester: 100 kHz clock, test mode with two reset cycles, 1 mA load stepped after the search",
        f"vclk clk_source 0 pulse(0 {high} 5u 5n 5n 4.995u 10u)",
        "rclk clk_source CLK 1k",
        f"vtest test_source 0 pwl(0 {high} {SWEEP_START * 1e6:g}u {high} {SWEEP_START * 1e6 + 0.01:g}u 0)",
        "rtest test_source TEST 1k",
        f"vreset reset_source 0 pwl(0 0 22u 0 22.01u {high})",
        "rreset reset_source RST_N 1k",
        "iload VOUT 0 dc 1m pwl(0 1m 90u 1m 110u 5m 130u 5m 170u 100u 200u 100u 205u 1m)",
    ]
    for bit in range(5):
        lines += [f"vtrim_in{bit} trim_in_source{bit} 0 pwl({sweep_levels(bit, supply)})",
                  f"rtrim_in{bit} trim_in_source{bit} TRIM_IN{bit} 1k"]
    lines += [
        "",
        "* Trim logic in Verilator",
        "atester [CLK RST_N TEST CMP TRIM_IN4 TRIM_IN3 TRIM_IN2 TRIM_IN1 TRIM_IN0]",
        "+ [clk_d reset_d test_d cmp_d trim_in4_d trim_in3_d trim_in2_d trim_in1_d trim_in0_d] logic_in",
        "asearch [clk_d reset_d test_d cmp_d trim_in4_d trim_in3_d trim_in2_d trim_in1_d trim_in0_d]",
        "+ [trim4_d trim3_d trim2_d trim1_d trim0_d done_d] trim_logic",
        "aoutputs [trim4_d trim3_d trim2_d trim1_d trim0_d done_d]",
        "+ [trim_drive4 trim_drive3 trim_drive2 trim_drive1 trim_drive0 DONE] logic_out",
        f".model trim_logic d_cosim simulation=\"{library}\"",
        f".model logic_in adc_bridge in_low={0.3 * supply:.4f} in_high={0.7 * supply:.4f}",
        f".model logic_out dac_bridge out_low=0 out_high={high} t_rise=1n t_fall=1n",
        "",
        "* Cell output resistance on the tap lines, and a logic load on DONE",
    ]
    for bit in range(5):
        lines.append(f"rtrim_drive{bit} trim_drive{bit} TRIM{bit} 500")
    lines += [
        "cdone DONE 0 2f",
        "",
        "* Resolve the comparator to well under 1 mV",
        ".option reltol=1e-4",
        "",
        ".control",
        "option numdgt=8",
        "",
        "* Search at 1 mA, hold the code at 5 and 0.1 mA, then drop TEST and step through every code in normal mode",
        "* The sweep shares the search's transient because d_cosim drives its outputs in the first analysis only.",
        "* Cap the step at 100 ns, which gives the same codes and outputs to the printed digit as 20 ns in 40% less time.",
        f"tran 20n {sweep_end() * 1e6:g}u 0 100n",
        "meas tran vout_1 avg v(VOUT) from=80u to=90u",
        "meas tran vout_5 avg v(VOUT) from=120u to=130u",
        "meas tran vout_0p1 avg v(VOUT) from=190u to=200u",
        "meas tran done find v(DONE) at=199u",
    ]
    for bit in range(5):
        lines.append(f"meas tran trim{bit} find v(TRIM{bit}) at=199u")
    lines += ["meas tran valid_search min v(VALID) from=30u to=200u", ""]
    for name in ("vout_1", "vout_5", "vout_0p1", "done", "trim4", "trim3", "trim2", "trim1", "trim0", "valid_search"):
        lines.append(f'echo "search_{name} = $&{name}"')
    lines.append("")
    for index in range(CODES):
        start, end = sweep_window(index)
        lines.append(f"meas tran vout_index{index} avg v(VOUT) from={start * 1e6:g}u to={end * 1e6:g}u")
        lines.append(f'echo "sweep_{index} = $&vout_index{index}"')
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def parse_log(text):
    """Collect the deck's echoed figures, refusing a run with an error."""
    for line in text.splitlines():
        lowered = line.lower()
        if any(failure in lowered for failure in FAILURES):
            raise MeasureError(f"ngspice: {line.strip()}")
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match and (match.group(1).startswith("search_") or match.group(1).startswith("sweep_")):
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise MeasureError(f"not a number: {line.strip()}")
    return values


def figures_from_values(values, supply):
    """Turn the echoed values into the bench's figures."""
    try:
        if logic_level(values["search_done"], supply) != 1:
            raise MeasureError("DONE did not rise")
        code = sum(logic_level(values[f"search_trim{bit}"], supply) << bit for bit in range(5))
        sweep = {index: values[f"sweep_{index}"] for index in range(CODES) if f"sweep_{index}" in values}
        after_search = {load: values[f"search_vout_{load}"] for load in LOADS}
    except KeyError as missing:
        raise MeasureError(f"the run printed no {missing}")
    figures = trim_figures(index_of(code), sweep, after_search)
    figures["valid_min_frac"] = values.get("search_valid_search", float("nan")) / supply
    return figures


def main():
    try:
        folder = run_folder()
        root = os.getcwd()
        header, netlist = signoff_netlists()
        if not os.path.isfile(os.path.join(root, LIBRARY)):
            raise MeasureError(f"{LIBRARY} is missing; run make cosim")
        supply = float(os.environ["SIGNOFF_VDD"])
        deck = os.path.join(folder, "trim.sp")
        with open(deck, "w") as handle:
            handle.write(deck_text(root, header, netlist, supply))
        with open(os.path.join(folder, ".spiceinit"), "w") as handle:
            handle.write("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n")
            handle.write(f"setcs sourcepath = ( $sourcepath '{root}' )\n")
        print("trim: searching at 1 mA, then sweeping 32 codes in the same transient", file=sys.stderr)
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True, timeout=1500)
        log = result.stdout + result.stderr
        with open(os.path.join(folder, "trim.log"), "w") as handle:
            handle.write(log)
        if result.returncode != 0:
            raise MeasureError(f"ngspice exited with {result.returncode}, see trim.log")
        figures = figures_from_values(parse_log(log), supply)
    except (MeasureError, KeyError, ValueError, subprocess.TimeoutExpired) as error:
        fail(str(error))
    print(f"code = {figures['code']}")
    print(f"code_error = {figures['code_error']}")
    print(f"error_1ma_mv = {figures['error_1ma_mv']:.3f}")
    print(f"test_mode_error_mv = {figures['test_mode_error_mv']:.3f}")
    for value in figures["error_mv"]:
        print(f"error_mv = {value:.3f}")
    print(f"untrimmed_mv = {figures['untrimmed_mv']:.3f}")
    print(f"vout_untrimmed_v = {TARGET + figures['untrimmed_mv'] / 1000:.5f}")
    print(f"vout_trimmed_v = {TARGET + figures['error_1ma_mv'] / 1000:.5f}")
    print(f"step_min_mv = {figures['step_min_mv']:.3f}")
    print(f"step_max_mv = {figures['step_max_mv']:.3f}")
    print(f"valid_min_frac = {figures['valid_min_frac']:.3f}")


if __name__ == "__main__":
    main()
