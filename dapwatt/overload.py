# ============================================================================
# overload.py : full-scale windows, overload and recovery of the modulator
# ============================================================================

import math

import numpy as np

from dapwatt import bitstream, measure, swing

PERIOD = bitstream.PERIOD
FIRST_EDGE = bitstream.FIRST_EDGE

# phase, first clock, clocks, x and y in V
OVERLOAD_XY = 0.5 * math.sqrt(1.5)
PHASES = [
    ("pos_fs",   0,   120, 0.5, 0.5),
    ("neg_fs",   120, 120, 0.5, -0.5),
    ("overload", 240, 30,  OVERLOAD_XY, OVERLOAD_XY),
    ("after",    270, 130, 0.5, 0.25),
]
SETTLE_CLOCKS = 20
AFTER_WINDOW = (300, 100)
BIT_WINDOW = 20
BIT_TOLERANCE = 0.2


def phase(name):
    for entry in PHASES:
        if entry[0] == name:
            return entry
    raise KeyError(name)


def last_clock():
    name, first, count, *_ = PHASES[-1]
    return first + count


def peak(time, signal, first, count):
    """Largest |signal| from edge first to edge first + count."""
    start = FIRST_EDGE + PERIOD * first
    stop = start + PERIOD * count
    inside = (time >= start) & (time < stop)
    if np.count_nonzero(inside) < count:
        raise measure.MeasureError(f"the record holds too few points from clock {first} on")
    return float(np.max(np.abs(signal[inside])))


def clock_bits(time, bit, first, count, dvdd):
    edges = FIRST_EDGE + PERIOD * np.arange(first, first + count)
    return measure.sample_bits(time, bit, edges, bitstream.BIT_DELAY, dvdd / 2)


def recovery(time, v1, v2, bits, predicted, first, count):
    """Clocks from the end of the overload until the loop has recovered.

    bits are the decisions of clocks first to first + count - 1. Recovered
    means, from that clock to the end of the record: both integrator outputs
    within their OTAs' linear range at every point, and every 20-clock mean
    of d that starts there or later and ends inside the record within 0.2 of
    the prediction, as the start-up bench judges the bitstream. Returns None
    when the loop has not recovered by the last such window.
    """
    bits = np.asarray(bits)
    if bits.size != count or count < BIT_WINDOW:
        raise measure.MeasureError(f"recovery needs {count} bits, at least {BIT_WINDOW}")
    means = np.convolve(2.0 * bits - 1.0, np.ones(BIT_WINDOW) / BIT_WINDOW, mode="valid")
    ok = np.abs(means - predicted) <= BIT_TOLERANCE
    edges = FIRST_EDGE + PERIOD * np.arange(first, first + ok.size)
    outside = (np.abs(v1) > swing.INT1_RANGE_V) | (np.abs(v2) > swing.INT2_RANGE_V)
    late = time[outside]
    if late.size:
        ok &= edges > late[-1]
    if not ok[-1]:
        return None
    bad = np.flatnonzero(~ok)
    return 0 if bad.size == 0 else int(bad[-1]) + 1


def figures(time, bit, vc, v1, v2, gain, i_dac, c1, dvdd):
    """Means, swings and recovery of the four phases."""
    time = np.asarray(time, float)
    if gain <= 0 or i_dac <= 0:
        raise measure.MeasureError("gain and I_DAC must be positive")
    fs_mean = gain * measure.FULL_SCALE_V2 / i_dac
    result = {"fs_mean": fs_mean, "c1_pf": c1 * 1e12}
    for name, first, count, x, y in PHASES:
        predicted = gain * x * y / i_dac
        result[f"predicted_{name}"] = predicted
        result[f"v1_peak_{name}_v"] = peak(time, v1, first, count)
        result[f"v2_peak_{name}_v"] = peak(time, v2, first, count)
        if name in ("pos_fs", "neg_fs"):
            window = bitstream.window(time, bit, vc, first + SETTLE_CLOCKS, count - SETTLE_CLOCKS,
                                      c1, i_dac, dvdd)
        elif name == "after":
            window = bitstream.window(time, bit, vc, *AFTER_WINDOW, c1, i_dac, dvdd)
        else:
            result[f"mean_{name}"] = measure.window_mean(clock_bits(time, bit, first, count, dvdd))
            continue
        result[f"mean_{name}"] = window["mean"]
        result[f"corrected_mean_{name}"] = window["corrected_mean"]
        result[f"error_{name}_pct"] = measure.error_pct(window["mean"], predicted, fs_mean)
        result[f"corrected_error_{name}_pct"] = measure.error_pct(window["corrected_mean"], predicted, fs_mean)

    name, first, count, *_ = phase("after")
    start = FIRST_EDGE + PERIOD * first
    after = time >= start
    clocks = recovery(time[after], np.asarray(v1)[after], np.asarray(v2)[after],
                      clock_bits(time, bit, first, count, dvdd), result["predicted_after"], first, count)
    result["recovered"] = int(clocks is not None)
    result["recovery_clocks"] = float(clocks if clocks is not None else count)
    return result
