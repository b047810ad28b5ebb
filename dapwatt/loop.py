# ============================================================================
# loop.py : return ratios and phase margins of AC sweeps
# ============================================================================

import math

import numpy as np

from dapwatt import measure

MIN_POINTS = 20


class LoopError(measure.MeasureError):
    pass


# ----------------------------------------------------------------------------
# Sweep files
# ----------------------------------------------------------------------------

def read_sweep(path, names, start, stop):
    """Frequency and complex vectors from an ngspice wrdata file.

    The file must be written with wr_singlescale and wr_vecnames, so its
    header is 'frequency' followed by each name twice (real, imaginary). The
    sweep must rise from start to stop, within 0.1%, on MIN_POINTS points or
    more. Anything else raises LoopError.
    """
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise LoopError(f"{path}: {error.strerror}") from None
    if not lines:
        raise LoopError(f"{path}: empty")

    expected = ["frequency"] + [name for name in names for _ in range(2)]
    if lines[0] != expected:
        raise LoopError(f"{path}: header {' '.join(lines[0])}, not {' '.join(expected)}")
    try:
        data = np.array([[float(word) for word in row] for row in lines[1:]], dtype=float)
    except ValueError:
        raise LoopError(f"{path}: a value is not a number") from None
    if data.ndim != 2 or data.shape[0] < MIN_POINTS or data.shape[1] != len(expected):
        raise LoopError(f"{path}: {len(lines) - 1} rows of {len(expected)} columns needed, "
                        f"at least {MIN_POINTS}")
    if not np.all(np.isfinite(data)):
        raise LoopError(f"{path}: a value is not finite")

    frequency = data[:, 0]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise LoopError(f"{path}: frequency must be positive and rise")
    if not (math.isclose(frequency[0], start, rel_tol=1e-3)
            and math.isclose(frequency[-1], stop, rel_tol=1e-3)):
        raise LoopError(f"{path}: sweep runs {frequency[0]:g} to {frequency[-1]:g} Hz, "
                        f"not {start:g} to {stop:g} Hz")
    vectors = {name: data[:, 1 + 2 * i] + 1j * data[:, 2 + 2 * i] for i, name in enumerate(names)}
    return frequency, vectors


# ----------------------------------------------------------------------------
# Return ratio
# ----------------------------------------------------------------------------

def combine(voltage_ratio, current_ratio):
    """Return ratio T from the series-voltage and shunt-current ratios.

    Both injections are made at one break point, and
    T = (Tv*Ti - 1)/(Tv + Ti + 2) removes the loading of either side.
    """
    tv = np.asarray(voltage_ratio, dtype=complex)
    ti = np.asarray(current_ratio, dtype=complex)
    if tv.shape != ti.shape:
        raise LoopError("voltage and current ratios must have one length")
    return (tv * ti - 1) / (tv + ti + 2)


# ----------------------------------------------------------------------------
# Margins
# ----------------------------------------------------------------------------

def phase(gain):
    """Phase of T in degrees, continuous from its first point.

    The first point is taken in (-180, 180], so a negative-feedback loop
    starts near 0 and a positive-feedback loop near 180.
    """
    gain = np.asarray(gain, dtype=complex)
    return np.degrees(np.unwrap(np.angle(gain)))


def crossings(frequency, gain):
    """Every crossing of |T| = 1 as (frequency, margin in degrees).

    The margin is 180 less the magnitude of the continuous phase, which is
    the phase still left before T reaches -1. Magnitude and phase are
    interpolated against log frequency between the points that straddle 1.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.shape != gain.shape or frequency.size < 2:
        raise LoopError("frequency and gain must match and hold two points or more")
    if np.any(gain == 0) or not np.all(np.isfinite(gain)):
        raise LoopError("gain must be finite and nonzero")

    level = np.log(np.abs(gain))
    degrees = phase(gain)
    logf = np.log(frequency)
    found = []
    for j in range(1, frequency.size):
        a, b = level[j - 1], level[j]
        if a == b or a * b > 0:
            continue
        if b == 0 and j < frequency.size - 1:
            continue
        x = a / (a - b)
        at = math.exp(logf[j - 1] + x * (logf[j] - logf[j - 1]))
        angle = degrees[j - 1] + x * (degrees[j] - degrees[j - 1])
        found.append((at, 180.0 - abs(angle)))
    return found


def phase_margin(frequency, gain):
    """Worst margin over every unity crossing, and its frequency.

    A loop that never crosses unity inside the sweep has no margin and
    raises LoopError.
    """
    found = crossings(frequency, gain)
    if not found:
        raise LoopError("|T| never crosses 1 inside the sweep")
    at, margin = min(found, key=lambda item: item[1])
    return margin, at


def peak_gain(gain):
    """Largest |T| over the sweep."""
    gain = np.asarray(gain, dtype=complex)
    if gain.size == 0 or not np.all(np.isfinite(gain)):
        raise LoopError("gain must be finite and not empty")
    return float(np.max(np.abs(gain)))
