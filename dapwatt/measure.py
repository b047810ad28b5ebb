# ============================================================================
# measure.py : fits, window arithmetic and figure parsing
# ============================================================================

import math
import re

import numpy as np

FULL_SCALE_V2 = 0.25
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class MeasureError(Exception):
    pass


# ----------------------------------------------------------------------------
# Figures printed by a deck
# ----------------------------------------------------------------------------

def parse_figures(text, wanted):
    """Return {name: value} for every wanted name printed as 'name = number'.

    A wanted name that is missing, printed twice with different values, or not
    a finite number raises MeasureError.
    """
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) not in wanted:
            continue
        name, raw = match.groups()
        try:
            value = float(raw)
        except ValueError:
            raise MeasureError(f"{name}: '{raw}' is not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{name}: {raw} is not finite")
        if name in found and found[name] != value:
            raise MeasureError(f"{name}: printed twice, {found[name]} and {value}")
        found[name] = value
    missing = [name for name in wanted if name not in found]
    if missing:
        raise MeasureError("missing figures: " + ", ".join(missing))
    return found


# ----------------------------------------------------------------------------
# Multiplier gain
# ----------------------------------------------------------------------------

def fit_gain(x, y, current):
    """Least-squares k of current - current(0, 0) = k*x*y over a grid."""
    x, y, current = (np.asarray(v, dtype=float) for v in (x, y, current))
    if not (x.shape == y.shape == current.shape) or x.size < 4:
        raise MeasureError("grid vectors must match and hold at least four points")
    origin = np.flatnonzero((x == 0) & (y == 0))
    if origin.size != 1:
        raise MeasureError("the grid must hold exactly one zero-input point")
    product = x * y
    if not np.any(product):
        raise MeasureError("the grid has no nonzero product")
    excess = current - current[origin[0]]
    gain = float(np.dot(excess, product) / np.dot(product, product))
    deviation = np.abs(excess - gain * product)
    return gain, float(np.max(deviation) / abs(gain * FULL_SCALE_V2) * 100.0)


# ----------------------------------------------------------------------------
# Bitstream windows
# ----------------------------------------------------------------------------

def sample_bits(time, bit, edges, delay, threshold):
    """Bit after each clock edge: the level at edge + delay, as 0 or 1."""
    time, bit = np.asarray(time, float), np.asarray(bit, float)
    if time.size < 2 or np.any(np.diff(time) < 0):
        raise MeasureError("time must rise and hold two points or more")
    points = np.asarray(edges, float) + delay
    if points.min() < time[0] or points.max() > time[-1]:
        raise MeasureError("a sampling point lies outside the record")
    return (np.interp(points, time, bit) > threshold).astype(int)


def window_mean(bits):
    """Mean of d = 2*bit - 1 over a window."""
    bits = np.asarray(bits)
    if bits.size == 0 or not np.all((bits == 0) | (bits == 1)):
        raise MeasureError("a window holds bits of 0 and 1 only, at least one")
    return 2.0 * bits.mean() - 1.0


def corrected_mean(mean, delta_v1, c1, i_dac, clocks, period):
    """Window mean less the first-integrator charge over the window.

    Over the window, I_DAC*T*sum(d) - i_m*N*T = C1*delta_v1, so the input
    i_m/I_DAC is the plain mean less C1*delta_v1/(I_DAC*N*T).
    """
    if i_dac <= 0 or clocks <= 0 or period <= 0 or c1 <= 0:
        raise MeasureError("C1, I_DAC, clock count and period must be positive")
    return mean - c1 * delta_v1 / (i_dac * clocks * period)


def error_pct(mean, predicted, fs_mean):
    """Error of a mean of d against its prediction, in % FS."""
    if fs_mean <= 0:
        raise MeasureError("full scale in units of d must be positive")
    return (mean - predicted) / fs_mean * 100.0


def worst(values):
    """The value of largest magnitude, sign kept."""
    values = list(values)
    if not values:
        raise MeasureError("nothing to pick from")
    return max(values, key=abs)


# ----------------------------------------------------------------------------
# Test points of the bitstream row
# ----------------------------------------------------------------------------

HALF_SCALE_POINTS = {
    +1: [(0.5, 0.25), (0.25, 0.5), (-0.5, -0.25), (-0.25, -0.5)],
    -1: [(0.5, -0.25), (0.25, -0.5), (-0.5, 0.25), (-0.25, 0.5)],
}


def point_name(x, y):
    """Figure name of the grid deviation at (x, y), as mult_dc prints it."""
    def code(value):
        return ("p" if value >= 0 else "m") + f"{round(abs(value) * 100):02d}"
    return f"dev_{code(x)}_{code(y)}_pct"


def test_points(deviation):
    """The +0.5 FS and -0.5 FS grid points with the least |deviation|.

    deviation maps point_name(x, y) to the signed grid deviation in % FS.
    """
    chosen = []
    for sign in (+1, -1):
        points = HALF_SCALE_POINTS[sign]
        missing = [point_name(*p) for p in points if point_name(*p) not in deviation]
        if missing:
            raise MeasureError("missing grid deviations: " + ", ".join(missing))
        chosen.append(min(points, key=lambda p: (abs(deviation[point_name(*p)]), p)))
    return chosen
