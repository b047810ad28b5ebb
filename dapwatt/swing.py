# ============================================================================
# swing.py : linear output range of the integrator OTAs
# ============================================================================

import pathlib

import numpy as np

from dapwatt import measure

# The range ends where the loaded DC gain has fallen to half its value at
# zero output. The gain at zero is the slope over |v_out| <= ZERO_SPAN.
GAIN_FRACTION = 0.5
ZERO_SPAN = 0.1
MIN_POINTS = 10
COLUMNS = ["v1", "e1", "v2", "e2"]
SWEEPS = ("int_swing_up.dat", "int_swing_down.dat")

# Linear range of each OTA's differential output, the least over tt, slow,
# fast and the fs crossing at 3.0 V (bench int_swing, make swing, leaves
# extracted), rounded down to 50 mV. The swing bounds of the benches and the
# model's clipping follow these.
INT1_RANGE_V = 2.05
INT2_RANGE_V = 2.05


def read_sweep(path):
    """Columns of one DC sweep written by benches/int_swing.sp, as a dict.

    The file must be written with wr_singlescale and wr_vecnames: the sweep
    variable, then v1, e1, v2 and e2 (each OTA's differential output and
    input). The first row is dropped. It is the operating point solved from
    scratch, whose input lies some 20 uV off the continued solutions beside
    it, which would read as a false gain.
    """
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise measure.MeasureError(f"{path}: {error.strerror}") from None
    if not lines or lines[0][1:] != COLUMNS:
        raise measure.MeasureError(f"{path}: header is not the sweep and {' '.join(COLUMNS)}")
    try:
        data = np.array([[float(word) for word in row] for row in lines[1:]], dtype=float)
    except ValueError:
        raise measure.MeasureError(f"{path}: a value is not a number") from None
    if data.ndim != 2 or data.shape[0] < MIN_POINTS or data.shape[1] != len(COLUMNS) + 1:
        raise measure.MeasureError(f"{path}: fewer than {MIN_POINTS} rows of {len(COLUMNS) + 1} columns")
    if not np.all(np.isfinite(data)):
        raise measure.MeasureError(f"{path}: a value is not finite")
    return {name: data[1:, i + 1] for i, name in enumerate(COLUMNS)}


def gain_curve(output, error):
    """Output levels and the small-signal gain d(output)/d(error) between them.

    Sweeps of either direction are joined and sorted by output. Each gain is
    the slope between neighbouring points, placed at their mean output.
    """
    output, error = np.asarray(output, float), np.asarray(error, float)
    order = np.argsort(output, kind="stable")
    output, error = output[order], error[order]
    keep = np.concatenate([[True], np.diff(output) > 1e-9])
    output, error = output[keep], error[keep]
    if output.size < MIN_POINTS:
        raise measure.MeasureError(f"fewer than {MIN_POINTS} distinct output levels")
    step = np.diff(error)
    if np.any(step == 0):
        raise measure.MeasureError("the OTA input does not move between two output levels")
    return (output[1:] + output[:-1]) / 2, np.diff(output) / step


def zero_gain(output, error):
    """Slope of output against error over |output| <= ZERO_SPAN."""
    output, error = np.asarray(output, float), np.asarray(error, float)
    near = np.abs(output) <= ZERO_SPAN
    if np.count_nonzero(near) < 3 or not (output[near].min() < 0 < output[near].max()):
        raise measure.MeasureError(f"the sweep needs three points within {ZERO_SPAN} V of zero, on both sides")
    slope = np.polyfit(error[near], output[near], 1)[0]
    if not slope > 0:
        raise measure.MeasureError(f"gain at zero output is {slope:g}, not positive")
    return float(slope)


def edge(levels, gains, limit):
    """First level, walking out from zero, where the gain falls below limit.

    levels rise away from zero. The edge is interpolated linearly between the
    last point above the limit and the first below it.
    """
    below = np.flatnonzero(gains < limit)
    if below.size == 0:
        raise measure.MeasureError(f"the gain stays above {limit:.4g} to {levels[-1]:.3f} V; widen the sweep")
    index = int(below[0])
    if index == 0:
        raise measure.MeasureError(f"the gain is below {limit:.4g} already at {levels[0]:.3f} V")
    g0, g1 = gains[index - 1], gains[index]
    v0, v1 = levels[index - 1], levels[index]
    return float(v0 + (limit - g0) / (g1 - g0) * (v1 - v0))


def linear_range(output, error, fraction=GAIN_FRACTION):
    """Linear range of one OTA from its swept output and input.

    Returns the gain at zero output, the range towards negative and towards
    positive outputs (both as magnitudes in V) and the lesser of the two.
    """
    gain0 = zero_gain(output, error)
    levels, gains = gain_curve(output, error)
    limit = fraction * gain0
    positive = levels > 0
    high = edge(levels[positive], gains[positive], limit)
    low = edge(-levels[~positive][::-1], gains[~positive][::-1], limit)
    return {"gain_zero": gain0, "range_neg_v": low, "range_pos_v": high, "range_v": min(low, high)}


def figures(folder):
    """Gain at zero and linear range of both OTAs from the two sweeps of
    benches/int_swing.sp in folder, each name prefixed int1_ or int2_."""
    sweeps = [read_sweep(pathlib.Path(folder) / name) for name in SWEEPS]
    result = {}
    for stage in ("1", "2"):
        output = np.concatenate([sweep["v" + stage] for sweep in sweeps])
        error = np.concatenate([sweep["e" + stage] for sweep in sweeps])
        for name, value in linear_range(output, error).items():
            result[f"int{stage}_{name}"] = value
    return result
