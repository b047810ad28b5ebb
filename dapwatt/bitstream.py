# ============================================================================
# bitstream.py : window figures of the modulator transients
# ============================================================================

import numpy as np

from dapwatt import measure

PERIOD = 1e-6
FIRST_EDGE = 0.5e-6
PHASE_CLOCKS = 220
SETTLE_CLOCKS = 20
COUNT_CLOCKS = 200
IDLE_CLOCKS = 80
BIT_DELAY = 0.5e-6
V1_DELAY = 40e-9
DESIGN_FS_MEAN = 0.70


def last_read(first, count):
    """Time of the last point that a window of count clocks from clock first reads."""
    return FIRST_EDGE + PERIOD * (first + count + 0.9)


def v1_at_edge(time, v1, edge):
    """v1 at a clock edge, extrapolated back along the ramp of the new bit.

    v1 is read 40 ns after the edge, once the DAC has switched and the
    integrator has recovered, and the ramp from there to 0.9 clocks is taken
    back to the edge. Read plainly at 40 ns, the window would lose 40 ns of its
    first bit and gain 40 ns of the next one, up to 0.14% FS on 80 clocks.
    """
    early, late = edge + V1_DELAY, edge + 0.9 * PERIOD
    if late > time[-1]:
        raise measure.MeasureError("the record ends before the last v1 read point")
    v_early, v_late = np.interp([early, late], time, v1)
    return v_early - (v_late - v_early) * V1_DELAY / (late - early)


def window(time, bit, v1, first, count, c1, i_dac, dvdd):
    """Plain and charge-corrected mean of d over clocks first to first + count - 1.

    The bit decided at an edge is read half a clock later, and v1 (v1p - v1n)
    is taken at the edges that bound the window. c1 is the first-integrator
    capacitance per side.
    """
    edges = FIRST_EDGE + PERIOD * np.arange(first, first + count)
    bits = measure.sample_bits(time, bit, edges, BIT_DELAY, dvdd / 2)
    mean = measure.window_mean(bits)
    v1_ends = np.array([v1_at_edge(time, v1, edges[0]), v1_at_edge(time, v1, edges[-1] + PERIOD)])
    corrected = measure.corrected_mean(mean, v1_ends[1] - v1_ends[0], c1, i_dac, count, PERIOD)
    return {"ones": int(bits.sum()), "mean": mean, "corrected_mean": corrected,
            "v1_start_v": v1_ends[0], "v1_end_v": v1_ends[1]}


def window_figures(time, bit, v1, points, gain, i_dac, c1, dvdd):
    """Means, predictions and errors of the two 200-clock windows.

    points holds the (x, y) inputs of the two phases. Phase a runs from
    clock 0 and phase b from clock 220; each window takes clocks 20 to 219 of
    its phase.
    """
    if gain == 0 or i_dac <= 0:
        raise measure.MeasureError("gain must be nonzero and I_DAC positive")
    fs_mean = abs(gain) * measure.FULL_SCALE_V2 / i_dac
    figures = {"fs_mean": fs_mean, "c1_pf": c1 * 1e12}
    errors, corrected_errors = [], []
    for index, (phase, (x, y)) in enumerate(zip("ab", points)):
        first = index * PHASE_CLOCKS + SETTLE_CLOCKS
        result = window(time, bit, v1, first, COUNT_CLOCKS, c1, i_dac, dvdd)
        predicted = gain * x * y / i_dac
        error = measure.error_pct(result["mean"], predicted, fs_mean)
        corrected_error = measure.error_pct(result["corrected_mean"], predicted, fs_mean)
        errors.append(error)
        corrected_errors.append(corrected_error)
        figures.update({
            f"x_{phase}_v": x, f"y_{phase}_v": y, f"ones_{phase}": result["ones"],
            f"mean_{phase}": result["mean"], f"predicted_{phase}": predicted,
            f"error_{phase}_pct": error, f"corrected_mean_{phase}": result["corrected_mean"],
            f"corrected_error_{phase}_pct": corrected_error,
            f"v1_start_{phase}_v": result["v1_start_v"], f"v1_end_{phase}_v": result["v1_end_v"],
        })
    figures["mean_error_pct"] = abs(measure.worst(errors))
    figures["corrected_error_pct"] = measure.worst(corrected_errors)
    return figures


def idle_figures(time, bit, v1, i_dac, c1, dvdd, fs_mean=DESIGN_FS_MEAN):
    """Loop offset at zero inputs over clocks 20 to 99, in % FS."""
    if fs_mean <= 0:
        raise measure.MeasureError("full scale in units of d must be positive")
    result = window(time, bit, v1, SETTLE_CLOCKS, IDLE_CLOCKS, c1, i_dac, dvdd)
    return {"offset_pct": result["corrected_mean"] / fs_mean * 100.0,
            "raw_offset_pct": result["mean"] / fs_mean * 100.0,
            "mean": result["mean"], "corrected_mean": result["corrected_mean"],
            "ones": result["ones"], "clocks": IDLE_CLOCKS,
            "v1_start_v": result["v1_start_v"], "v1_end_v": result["v1_end_v"],
            "c1_pf": c1 * 1e12, "i_dac_ua": i_dac * 1e6}


def average_power(time, currents, volts, clocks=20):
    """Supply power over the last whole clocks, from currents into the sources.

    A supply source that delivers power carries a negative current in
    ngspice's sense. A supply that takes power in is a reversed probe or a
    reversed sign, so it raises.
    """
    time = np.asarray(time, float)
    last = time >= time[-1] - clocks * PERIOD
    if np.count_nonzero(last) < 2:
        raise measure.MeasureError("the record is shorter than the power window")
    span = time[last][-1] - time[last][0]
    total = 0.0
    for index, (current, volt) in enumerate(zip(currents, volts)):
        power = -np.trapezoid(np.asarray(current, float)[last], time[last]) * volt / span
        if power <= 0:
            raise measure.MeasureError(f"supply {index} takes {-power:.3g} W in: "
                                       "its current is reversed")
        total += power
    return total
