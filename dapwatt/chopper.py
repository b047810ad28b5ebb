# ============================================================================
# chopper.py : switch resistance and edge figures of the choppers
# ============================================================================

import numpy as np

from dapwatt import measure

# chop_switch.sp: both states at seven points of the y and virtual-ground range
SWITCH_COLUMNS = ["phase", "r_cyp", "r_cyn", "r_outp", "r_outn"]
SWITCH_POINTS = 7

# chop_edge.sp: chop rises at 0.2 us and falls at 1.2 us. A gate counts as
# on below 1.0 V, at least 1 V under the lowest switched level of 2.0 V. The
# charge of each edge is the current into the 2.0 V sources from 20 ns
# before to 500 ns after it, with the steady 10 uA of each sink added back.
EDGE_COLUMNS = ["v(dvdd)", "v(chop)", "v(ga)", "v(gb)", "i(vvgp)", "i(vvgn)"]
GATE_ON_V = 1.0
CHARGE_WINDOWS = {"rise": (0.18e-6, 0.7e-6), "fall": (1.18e-6, 1.7e-6)}
SINK_A = 10e-6


# ----------------------------------------------------------------------------
# Switch resistance
# ----------------------------------------------------------------------------

def switch_figures(sweep):
    """Largest closed-switch resistance of each chopper over both states.

    Each row holds one AC point: the state and the magnitude of the voltage
    that a unit current raises on each core-side node, its resistance.
    """
    phases = np.asarray(sweep["phase"], float)
    for phase in (0.0, 1.0):
        count = int(np.count_nonzero(phases == phase))
        if count != SWITCH_POINTS:
            raise measure.MeasureError(f"state {phase:g} holds {count} points, not {SWITCH_POINTS}")
    resistance = {name: np.asarray(sweep[name], float) for name in SWITCH_COLUMNS[1:]}
    for name, values in resistance.items():
        if not np.all(values > 0):
            raise measure.MeasureError(f"{name} is not positive at every point")
    ron_in = float(max(resistance["r_cyp"].max(), resistance["r_cyn"].max()))
    ron_out = float(max(resistance["r_outp"].max(), resistance["r_outn"].max()))
    return {"ron_in_max_ohm": ron_in, "ron_out_max_ohm": ron_out, "ron_max_ohm": max(ron_in, ron_out)}


# ----------------------------------------------------------------------------
# Chop edges
# ----------------------------------------------------------------------------

def crossing(time, signal, level, rising):
    """Time of the first crossing of level in one direction, interpolated."""
    above = np.asarray(signal, float) > level
    changes = np.flatnonzero(above[1:] != above[:-1])
    changes = [index for index in changes if above[index + 1] == rising]
    if not changes:
        raise measure.MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level:g} V")
    index = changes[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))


def charge(time, current, start, stop):
    """Charge into a source between two times, with the sink's steady current
    added back, in C. A current into the source is positive."""
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, current)
    return float(np.trapezoid(values, points)) + SINK_A * (stop - start)


def edge_figures(record):
    """Overlap, delay and charge of the two chop edges of chop_edge.sp.

    The overlap runs from the falling gate of the pair that closes to the
    rising gate of the pair that opens, each taken at 1.0 V, so a positive
    figure means that both pairs conduct at once and no node floats.
    """
    time = np.asarray(record["time"], float)
    if time.size < 2 or np.any(np.diff(time) <= 0):
        raise measure.MeasureError("the record's time must rise")
    if time[-1] < CHARGE_WINDOWS["fall"][1]:
        raise measure.MeasureError("the record ends before the charge window of the falling edge")
    half = float(np.interp(0.1e-6, time, record["v(dvdd)"])) / 2
    chop_rise = crossing(time, record["v(chop)"], half, True)
    chop_fall = crossing(time, record["v(chop)"], half, False)
    gb_make = crossing(time, record["v(gb)"], GATE_ON_V, False)
    ga_break = crossing(time, record["v(ga)"], GATE_ON_V, True)
    ga_make = crossing(time, record["v(ga)"], GATE_ON_V, False)
    gb_break = crossing(time, record["v(gb)"], GATE_ON_V, True)

    result = {
        "overlap_rise_ns": (ga_break - gb_make) * 1e9,
        "overlap_fall_ns": (gb_break - ga_make) * 1e9,
        "delay_make_rise_ns": (gb_make - chop_rise) * 1e9,
        "delay_make_fall_ns": (ga_make - chop_fall) * 1e9,
        "delay_break_rise_ns": (ga_break - chop_rise) * 1e9,
        "delay_break_fall_ns": (gb_break - chop_fall) * 1e9,
    }
    result["overlap_min_ns"] = min(result["overlap_rise_ns"], result["overlap_fall_ns"])
    result["delay_max_ns"] = max(result["delay_break_rise_ns"], result["delay_break_fall_ns"])

    sides = []
    for edge, (start, stop) in CHARGE_WINDOWS.items():
        positive = charge(time, record["i(vvgp)"], start, stop) * 1e15
        negative = charge(time, record["i(vvgn)"], start, stop) * 1e15
        result[f"qdiff_{edge}_fc"] = positive - negative
        sides += [positive, negative]
    result["qdiff_max_fc"] = max(abs(result["qdiff_rise_fc"]), abs(result["qdiff_fall_fc"]))
    result["qside_max_fc"] = max(abs(value) for value in sides)
    for name, value in result.items():
        if not np.isfinite(value):
            raise measure.MeasureError(f"{name} is not finite")
    return result
