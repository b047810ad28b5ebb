# ============================================================================
# bitstream.py : window figures of the modulator transient
# ============================================================================

import numpy as np

from dapwatt import measure

PERIOD = 1e-6
FIRST_EDGE = 0.5e-6
PHASE_CLOCKS = 220
SETTLE_CLOCKS = 20
COUNT_CLOCKS = 200
BIT_DELAY = 0.5e-6
V1_DELAY = 40e-9

# C1 of levels/int1.spice, per side
C1_FARAD = 20e-12


def window_figures(time, bit, v1, points, gain, i_dac, dvdd):
    """Means, predictions and errors of the two 200-clock windows.

    points holds the (x, y) inputs of the two phases. Phase a runs from
    clock 0 and phase b from clock 220; each window takes clocks 20 to 219 of
    its phase. The bit decided at an edge is read half a clock later, and v1
    is read 40 ns after the edges that bound the window, once the DAC has
    switched.
    """
    if gain == 0 or i_dac <= 0:
        raise measure.MeasureError("gain must be nonzero and I_DAC positive")
    fs_mean = abs(gain) * measure.FULL_SCALE_V2 / i_dac
    figures = {"fs_mean": fs_mean}
    errors = []
    for index, (phase, (x, y)) in enumerate(zip("ab", points)):
        first = index * PHASE_CLOCKS + SETTLE_CLOCKS
        edges = FIRST_EDGE + PERIOD * np.arange(first, first + COUNT_CLOCKS)
        bits = measure.sample_bits(time, bit, edges, BIT_DELAY, dvdd / 2)
        mean = measure.window_mean(bits)
        v1_ends = np.interp([edges[0] + V1_DELAY, edges[-1] + PERIOD + V1_DELAY], time, v1)
        predicted = gain * x * y / i_dac
        error = measure.error_pct(mean, predicted, fs_mean)
        corrected = measure.corrected_mean(mean, v1_ends[1] - v1_ends[0], C1_FARAD, i_dac,
                                           COUNT_CLOCKS, PERIOD)
        errors.append(error)
        figures.update({
            f"x_{phase}_v": x, f"y_{phase}_v": y, f"ones_{phase}": int(bits.sum()),
            f"mean_{phase}": mean, f"predicted_{phase}": predicted,
            f"error_{phase}_pct": error, f"corrected_mean_{phase}": corrected,
            f"corrected_error_{phase}_pct": measure.error_pct(corrected, predicted, fs_mean),
            f"v1_start_{phase}_v": v1_ends[0], f"v1_end_{phase}_v": v1_ends[1],
        })
    figures["mean_error_pct"] = abs(measure.worst(errors))
    return figures


def average_power(time, currents, volts, clocks=20):
    """Supply power over the last whole clocks, from currents into the sources."""
    last = time >= time[-1] - clocks * PERIOD
    if np.count_nonzero(last) < 2:
        raise measure.MeasureError("the record is shorter than the power window")
    span = time[last][-1] - time[last][0]
    return -sum(np.trapezoid(current[last], time[last]) * volt
                for current, volt in zip(currents, volts)) / span
