# ============================================================================
# bitstream.py : window figures of the modulator transients
# ============================================================================

import numpy as np

from dapwatt import measure, model

PERIOD = 1e-6
FIRST_EDGE = 0.5e-6
PHASE_CLOCKS = 220
SETTLE_CLOCKS = 20
COUNT_CLOCKS = 200
IDLE_CLOCKS = 80
BIT_DELAY = 0.5e-6
# Points of the two ramps beside an edge, in clocks: the ramp of the old bit
# before the edge and of the new bit after it, clear of the switching.
OLD_RAMP = (-0.6, -0.1)
NEW_RAMP = (0.15, 0.9)
# The DAC must switch within this part of a clock for the ramps to hold.
MAX_SWITCH_DELAY = 0.1
DESIGN_FS_MEAN = 0.70


def last_read(first, count):
    """Time of the last point that a window of count clocks from clock first reads."""
    return FIRST_EDGE + PERIOD * (first + count + NEW_RAMP[1])


def ramps(time, vc, edge):
    """The two straight ramps of the C1 voltage beside a clock edge.

    Returns the ramp of the old bit and the ramp of the new bit, each as
    (value at the edge, slope).
    """
    reads = edge + PERIOD * np.array(OLD_RAMP + NEW_RAMP)
    if reads[0] < time[0] or reads[-1] > time[-1]:
        raise measure.MeasureError("the record does not hold both ramps of a window edge")
    a, b, c, d = np.interp(reads, time, vc)
    old_slope = (b - a) / (reads[1] - reads[0])
    new_slope = (d - c) / (reads[3] - reads[2])
    return (b + old_slope * (edge - reads[1]), old_slope), (c + new_slope * (edge - reads[2]), new_slope)


def switch_delay(time, vc, edges, bits):
    """Median time from a clock edge to the DAC's switching, read off the ramps.

    At an edge where the bit changes, the ramp of the old bit and the ramp of
    the new one meet at the moment the DAC current reverses.
    """
    delays = []
    for index in range(1, len(edges)):
        if bits[index] == bits[index - 1]:
            continue
        (old, old_slope), (new, new_slope) = ramps(time, vc, edges[index])
        delays.append((new - old) / (old_slope - new_slope))
    if not delays:
        raise measure.MeasureError("the window has no edge where the bit changes")
    delay = float(np.median(delays))
    if not -0.01 * PERIOD <= delay <= MAX_SWITCH_DELAY * PERIOD:
        raise measure.MeasureError(f"the DAC switches {delay * 1e9:.3g} ns after the edge, "
                                   "outside the ramps that the reads assume")
    return delay


def c1_state(time, vc, edge, delay):
    """C1 voltage at the DAC's switching after an edge, from the two ramps.

    vc is the differential voltage across C1, (v1p - vgn) - (v1n - vgp),
    which holds the integrator's charge. The output v1 alone is not used: it
    steps with the virtual ground each time the DAC reverses. The bit decided
    at an edge sets the DAC from the edge plus the switching delay to the next
    such moment, so the state is taken there, where both ramps meet.
    """
    (old, old_slope), (new, new_slope) = ramps(time, vc, edge)
    return 0.5 * ((old + old_slope * delay) + (new + new_slope * delay))


def window(time, bit, vc, first, count, c1, i_dac, dvdd):
    """Plain and charge-corrected mean of d over clocks first to first + count - 1.

    The bit decided at an edge is read half a clock later, and the C1
    voltage vc is taken where the DAC switches after the edges that bound
    the window. c1 is the first-integrator capacitance per side.
    """
    time, vc = np.asarray(time, float), np.asarray(vc, float)
    edges = FIRST_EDGE + PERIOD * np.arange(first, first + count)
    bits = measure.sample_bits(time, bit, edges, BIT_DELAY, dvdd / 2)
    mean = measure.window_mean(bits)
    delay = switch_delay(time, vc, edges, bits)
    ends = np.array([c1_state(time, vc, edges[0], delay),
                     c1_state(time, vc, edges[-1] + PERIOD, delay)])
    corrected = measure.corrected_mean(mean, ends[1] - ends[0], c1, i_dac, count, PERIOD)
    return {"ones": int(bits.sum()), "mean": mean, "corrected_mean": corrected,
            "c1_start_v": ends[0], "c1_end_v": ends[1], "switch_delay_ns": delay * 1e9}


def window_figures(time, bit, vc, points, gain, i_dac, c1, dvdd):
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
        result = window(time, bit, vc, first, COUNT_CLOCKS, c1, i_dac, dvdd)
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
            f"c1_start_{phase}_v": result["c1_start_v"], f"c1_end_{phase}_v": result["c1_end_v"],
            f"switch_delay_{phase}_ns": result["switch_delay_ns"],
        })
    figures["mean_error_pct"] = abs(measure.worst(errors))
    figures["corrected_error_pct"] = measure.worst(corrected_errors)
    return figures


def idle_figures(time, bit, vc, i_dac, c1, dvdd, fs_mean=DESIGN_FS_MEAN):
    """Loop offset at zero inputs over clocks 20 to 99, in % FS."""
    if fs_mean <= 0:
        raise measure.MeasureError("full scale in units of d must be positive")
    result = window(time, bit, vc, SETTLE_CLOCKS, IDLE_CLOCKS, c1, i_dac, dvdd)
    return {"offset_pct": result["corrected_mean"] / fs_mean * 100.0,
            "raw_offset_pct": result["mean"] / fs_mean * 100.0,
            "mean": result["mean"], "corrected_mean": result["corrected_mean"],
            "ones": result["ones"], "clocks": IDLE_CLOCKS,
            "c1_start_v": result["c1_start_v"], "c1_end_v": result["c1_end_v"],
            "switch_delay_ns": result["switch_delay_ns"],
            "c1_pf": c1 * 1e12, "i_dac_ua": i_dac * 1e6}


def level_changes(time, signal, threshold, first, count):
    """Clock edges at which a logic signal changes, read in mid-clock.

    The signal is sampled half a clock after the edges of clocks first to
    first + count - 1; a change between two samples is counted at the edge
    between them.
    """
    reads = FIRST_EDGE + PERIOD * (first + 0.5 + np.arange(count))
    if reads[0] < time[0] or reads[-1] > time[-1]:
        raise measure.MeasureError("the record does not hold every clock that is read")
    levels = np.interp(reads, time, signal) > threshold
    return [first + 1 + int(index) for index in np.flatnonzero(levels[1:] != levels[:-1])]


def chopped_figures(time, bit, vc, chop, windows, point, gain, i_dac, c1, dvdd):
    """Plain window, then whole chop periods, of one record at the input
    point (x, y), in % FS.

    windows holds the first clock and the count of the plain window and of
    the chopped one. chop must stay low through the plain window and change
    at the first chopped clock and every half period after it, through the
    clock after the chopped window, where its state is read. Each mean is
    corrected by the charge of C1, and the errors are against k*x*y/I_DAC.
    """
    if gain <= 0 or i_dac <= 0:
        raise measure.MeasureError("gain and I_DAC must be positive")
    fs_mean = gain * measure.FULL_SCALE_V2 / i_dac
    predicted = gain * point[0] * point[1] / i_dac
    plain_first, plain_clocks, chop_first, chop_clocks = windows
    expected = list(range(chop_first, chop_first + chop_clocks + 1, model.CHOP_HALF_CLOCKS))
    found = level_changes(time, chop, dvdd / 2, plain_first, chop_first + chop_clocks - plain_first + 1)
    if found != expected:
        raise measure.MeasureError(f"chop changes at clocks {found}, not {expected}")
    plain = window(time, bit, vc, plain_first, plain_clocks, c1, i_dac, dvdd)
    chopped = window(time, bit, vc, chop_first, chop_clocks, c1, i_dac, dvdd)
    return {
        "fs_mean": fs_mean, "predicted": predicted,
        "plain_mean": plain["mean"], "plain_corrected_mean": plain["corrected_mean"],
        "chopped_mean": chopped["mean"], "chopped_corrected_mean": chopped["corrected_mean"],
        "plain_error_pct": measure.error_pct(plain["corrected_mean"], predicted, fs_mean),
        "chopped_error_pct": measure.error_pct(chopped["corrected_mean"], predicted, fs_mean),
        "chopped_difference_pct": measure.error_pct(chopped["corrected_mean"], plain["corrected_mean"],
                                                    fs_mean),
        "chopped_switch_delay_ns": chopped["switch_delay_ns"],
    }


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
