# ============================================================================
# bandwidth.py : product response and pin capacitance of bandwidth
# ============================================================================

import math
import pathlib

import numpy as np

from dapwatt import loop
from dapwatt.measure import MeasureError

SWEEP = (1.0, 10e6)
NAMES = ["idiff", "ipin_p", "vpin_p", "ipin_n", "vpin_n"]
FILES = {"x": "bandwidth_x.dat", "y": "bandwidth_y.dat"}
POINTS = {"100k": 100e3, "500k": 500e3, "1meg": 1e6}
CAPACITANCE_AT = 100e3
HALF_POWER = 1 / math.sqrt(2)


def at(frequency, values, point):
    """values at point, linear in frequency between the swept points."""
    if not frequency[0] <= point <= frequency[-1]:
        raise MeasureError(f"{point:g} Hz lies outside the sweep")
    return float(np.interp(point, frequency, values))


def path(frequency, vectors):
    """Response of one input path over its value at the sweep's first point,
    its DC gain in A/V, and the capacitance of each of its pins in F.

    Each pin's current is the current through its 10 kOhm source, so
    C = Im(I/V)/(2*pi*f).
    """
    current = vectors["idiff"]
    if abs(current[0]) == 0:
        raise MeasureError("the path has no gain at DC")
    pins = {}
    for side in ("p", "n"):
        admittance = vectors[f"ipin_{side}"] / vectors[f"vpin_{side}"]
        pins[side] = at(frequency, admittance.imag / (2 * math.pi * frequency), CAPACITANCE_AT)
    return current / current[0], float(abs(current[0])), pins


def product_corner(frequency, product):
    """First frequency where the product falls through 1/sqrt(2), linear
    between points."""
    below = np.flatnonzero(product < HALF_POWER)
    if below.size == 0 or below[0] == 0:
        raise MeasureError("the product does not fall through -3 dB inside the sweep")
    index = int(below[0])
    f0, f1 = frequency[index - 1], frequency[index]
    p0, p1 = product[index - 1], product[index]
    return float(f0 + (HALF_POWER - p0) / (p1 - p0) * (f1 - f0))


def responses(frequency_x, x, frequency_y, y):
    """Figures of both paths; x and y are the vectors of loop.read_sweep."""
    if frequency_x.shape != frequency_y.shape or not np.allclose(frequency_x, frequency_y, rtol=1e-9):
        raise MeasureError("the x and y sweeps differ in frequency")
    frequency = frequency_x
    hx, gain_x, pins_x = path(frequency, x)
    hy, gain_y, pins_y = path(frequency, y)
    product = np.abs(hx) * np.abs(hy)

    # ripple in phase on x and y keeps |Hx*Hy|*cos(phase of Hx less that of Hy)
    ripple = product * np.cos(np.angle(hx) - np.angle(hy))

    result = {"c_xp_pf": pins_x["p"] * 1e12, "c_xn_pf": pins_x["n"] * 1e12,
              "c_yp_pf": pins_y["p"] * 1e12, "c_yn_pf": pins_y["n"] * 1e12,
              "x_gain_ua_per_v": gain_x * 1e6, "y_gain_ua_per_v": gain_y * 1e6}
    for label, point in POINTS.items():
        result[f"hx_{label}"] = at(frequency, np.abs(hx), point)
        result[f"hy_{label}"] = at(frequency, np.abs(hy), point)
        result[f"product_{label}"] = result[f"hx_{label}"] * result[f"hy_{label}"]
        result[f"ripple_power_{label}"] = at(frequency, ripple, point)
    result["product_3db_khz"] = product_corner(frequency, product) / 1e3
    result["loss_100k_pct"] = (1 - result["product_100k"]) * 100
    return result


def figures(folder):
    """Figures of one bandwidth run in folder."""
    folder = pathlib.Path(folder)
    sweeps = {name: loop.read_sweep(folder / file, NAMES, *SWEEP) for name, file in FILES.items()}
    return responses(*sweeps["x"], *sweeps["y"])
