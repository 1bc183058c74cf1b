"""RHOTA model fit"""

import math

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import brentq

CODES = 32
MIDDLE = 16
POINTS = 4

# Parameters of the model card, apart from the trim code that each deck sets
RATIO_NAMES = [f"ratio_{index}" for index in range(CODES)]
POINT_GROUPS = ("drive", "offset", "slope", "gm_amp", "supply", "iq", "current", "gm_pass", "gds_pass",
                "c_gate_vin")
POINT_NAMES = [f"{group}_{point}" for group in POINT_GROUPS for point in range(POINTS)]
SCALAR_NAMES = ["upper_leg", "bleed", "vsupply", "vsd_char", "c_gate_vout", "c_gate_vss", "c_out_vin", "c_out_vss"]
CARD_NAMES = RATIO_NAMES + SCALAR_NAMES + POINT_NAMES


class FitError(Exception):
    pass


def finite_array(values, what, least=1):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < least:
        raise FitError(f"{what} needs at least {least} values, got {array.size}")
    if not np.all(np.isfinite(array)):
        raise FitError(f"{what} holds a value that is not finite")
    return array


def divider_fit(points):
    """Tap ratios, the upper leg and the bleed conductance from operating points of the divider.

    points maps each tap index to (vout, vfb, current, thevenin): the current
    drawn from VOUT, and FB's Thevenin resistance, which is the upper leg over
    the ratio.
    """
    if sorted(points) != list(range(CODES)):
        raise FitError(f"the divider sweep has {len(points)} of {CODES} codes")
    table = np.array([points[index] for index in range(CODES)], dtype=float)
    if table.shape != (CODES, 4) or not np.all(np.isfinite(table)):
        raise FitError("the divider sweep holds a value that is missing or not finite")
    vout, vfb, current, thevenin = table.T
    if np.any(vfb <= 0) or np.any(vfb >= vout) or np.any(current <= 0) or np.any(thevenin <= 0):
        raise FitError("the divider sweep has FB outside 0 to VOUT, no current or no resistance")
    ratios = vout / vfb
    legs = thevenin * ratios
    bleeds = (current - (vout - vfb) / legs) / vout

    # Check the upper leg and the bleed, which no code switches
    upper_leg = float(np.median(legs))
    spread = float(np.max(np.abs(legs / upper_leg - 1)))
    if spread > 0.01:
        raise FitError(f"the upper leg moves by {spread:.1%} between codes")
    bleed = float(np.median(bleeds))
    spread = float(np.max(np.abs(bleeds - bleed)) * np.median(vout) / np.median(current))
    if spread > 0.01:
        raise FitError(f"the bleed current moves by {spread:.1%} of the divider current between codes")
    if bleed < -0.001 * float(np.median(current / vout)):
        raise FitError(f"the bleed conductance comes out negative, {bleed * 1e6:.4f} uS")
    return [float(ratio) for ratio in ratios], upper_leg, max(bleed, 0.0)


def log_current_curve(drive, current):
    """Spline of ln(current) against the gate drive, from a rising sweep."""
    drive = finite_array(drive, "gate drive", least=20)
    current = finite_array(current, "pass current", least=20)
    if drive.size != current.size:
        raise FitError("gate drive and pass current differ in length")
    if np.any(np.diff(drive) <= 0):
        raise FitError("the gate drive must rise through the sweep")
    if np.any(current <= 0) or np.any(np.diff(current) <= 0):
        raise FitError("the pass current must be positive and rise with the gate drive")
    return CubicSpline(drive, np.log(current))


def load_points(drive, current, targets):
    """Gate drive, current and transconductance where the pass device carries each target current."""
    curve = log_current_curve(drive, current)
    low, high = curve.x[0], curve.x[-1]
    points = []
    for target in targets:
        if not curve(low) < math.log(target) < curve(high):
            raise FitError(f"{target * 1e3:.4g} mA is outside the gate sweep")
        point = brentq(lambda x: curve(x) - math.log(target), low, high, xtol=1e-9)
        points.append((float(point), float(target), float(target * curve(point, 1))))
    return points


def output_conductance(vsd, currents):
    """dI/dVSD from pass currents at one gate drive and several VSD."""
    vsd = finite_array(vsd, "VSD", least=2)
    currents = finite_array(currents, "pass current", least=2)
    if vsd.size != currents.size or np.ptp(vsd) <= 0:
        raise FitError("output conductance needs distinct VSD values, one a current")
    return float(np.polyfit(vsd, currents, 1)[0])


def zero_crossing(fb, gate_current):
    """FB at which the amplifier's output current is zero, and its transconductance there.

    gate_current is the current that the amplifier drives into the gate node,
    which must rise with FB.
    """
    fb = finite_array(fb, "FB", least=3)
    gate_current = finite_array(gate_current, "gate current", least=3)
    if fb.size != gate_current.size:
        raise FitError("FB and gate current differ in length")
    if not (gate_current.min() < 0 < gate_current.max()):
        raise FitError(f"the gate current keeps one sign from FB = {fb.min():.4f} to {fb.max():.4f} V")
    centre = float(np.mean(fb))
    fit = np.polyfit(fb - centre, gate_current, 2)
    roots = [root.real for root in np.roots(fit) if abs(root.imag) < 1e-12]
    roots = [root for root in roots if fb.min() - centre <= root <= fb.max() - centre]
    if len(roots) != 1:
        raise FitError("the gate current does not cross zero once within the FB sweep")
    slope = float(np.polyval(np.polyder(fit), roots[0]))
    if slope <= 0:
        raise FitError("the amplifier's output current falls as FB rises")
    return centre + float(roots[0]), slope


def linear_slope(x, y, what):
    x = finite_array(x, what, least=2)
    y = finite_array(y, what, least=2)
    if x.size != y.size or np.ptp(x) <= 0:
        raise FitError(f"{what} needs distinct x values, one y each")
    return float(np.polyfit(x, y, 1)[0])


def capacitances(frequency, gate_run, out_run, in_run):
    """Capacitances of the model from the admittances at one frequency.

    Each run holds the currents of the gate, output and input sources with a
    unit AC voltage on one of them, the others held. Each current is ngspice's
    sign, the one that leaves the circuit into the source.
    """
    if not frequency > 0:
        raise FitError("the capacitance run needs a positive frequency")
    omega = 2 * math.pi * frequency
    for run in (gate_run, out_run, in_run):
        if set(run) != {"gate", "out", "in"}:
            raise FitError("each AC run needs the gate, output and input source currents")
        if not all(np.isfinite(complex(value)) for value in run.values()):
            raise FitError("an AC current is not finite")
    gate_total = -complex(gate_run["gate"]).imag / omega
    gate_vout = complex(out_run["gate"]).imag / omega
    gate_vin = complex(in_run["gate"]).imag / omega
    out_total = -complex(out_run["out"]).imag / omega
    out_vin = complex(out_run["in"]).imag / omega
    values = {
        "c_gate_vin": gate_vin,
        "c_gate_vout": gate_vout,
        "c_gate_vss": gate_total - gate_vout - gate_vin,
        "c_out_vin": out_vin,
        "c_out_vss": out_total - gate_vout - out_vin,
    }

    # Clip a small negative remainder, which is rounding of a difference
    for name, value in values.items():
        if value < -0.02 * gate_total:
            raise FitError(f"{name} comes out at {value * 1e12:.3f} pF")
        values[name] = max(value, 0.0)
    return values


def split_sweep(scale, values, outer):
    """Cut a nested DC sweep into one row for each value of its outer source."""
    scale = finite_array(scale, "sweep scale", least=2)
    values = finite_array(values, "sweep values", least=2)
    starts = [0] + [index for index in range(1, scale.size) if scale[index] < scale[index - 1]]
    if len(starts) != outer or scale.size % outer or starts != list(range(0, scale.size, scale.size // outer)):
        raise FitError(f"the nested sweep has {len(starts)} runs of uneven length where {outer} were expected")
    return scale[:scale.size // outer], values.reshape(outer, -1)


# Interpolate as the model does
def hermite(x, xa, xb, ya, yb, sa, sb):
    h = xb - xa
    t = (x - xa) / h
    return ((2 * t**3 - 3 * t**2 + 1) * ya + (t**3 - 2 * t**2 + t) * h * sa
            + (-2 * t**3 + 3 * t**2) * yb + (t**3 - t**2) * h * sb)


def curve(x, xs, ys, slopes, span=0.0):
    def end(y, slope, distance):
        return y + slope * span * math.tanh(distance / span) if span > 0 else y + slope * distance

    if x <= xs[0]:
        return end(ys[0], slopes[0], x - xs[0])
    for k in range(len(xs) - 1):
        if x <= xs[k + 1]:
            return hermite(x, xs[k], xs[k + 1], ys[k], ys[k + 1], slopes[k], slopes[k + 1])
    return end(ys[-1], slopes[-1], x - xs[-1])


def curve_error(xs, ys, slopes, dense_x, dense_y):
    """Largest difference between the model's curve and a denser measurement."""
    dense_x = finite_array(dense_x, "dense curve")
    dense_y = finite_array(dense_y, "dense curve")
    if dense_x.size != dense_y.size:
        raise FitError("the dense curve's drives and offsets differ in length")
    return max(abs(curve(x, xs, ys, slopes) - y) for x, y in zip(dense_x, dense_y))


def worst_difference(model, transistors):
    """Largest |model - transistors| over the loads, in the inputs' unit, and its load."""
    if not model or set(model) != set(transistors):
        raise FitError(f"model loads {sorted(model)} and transistor loads {sorted(transistors)} differ")
    worst, where = -1.0, None
    for load in model:
        difference = float(model[load]) - float(transistors[load])
        if not math.isfinite(difference):
            raise FitError(f"the output at {load} is not finite")
        if abs(difference) > worst:
            worst, where = abs(difference), load
    return worst, where


def card_text(parameters, title):
    """The model card: one .param line a parameter, each named rhota_ and the model's name."""
    missing = [name for name in CARD_NAMES if name not in parameters]
    if missing:
        raise FitError(f"the card lacks {', '.join(missing)}")
    lines = [f"* {title}"]
    for name in CARD_NAMES:
        value = float(parameters[name])
        if not math.isfinite(value):
            raise FitError(f"{name} is not finite")
        lines.append(f".param rhota_{name}={value:.10g}")
    return "\n".join(lines) + "\n"
