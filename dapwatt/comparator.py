# ============================================================================
# comparator.py : clock-to-q, clock-to-bit and decision figures of comp_delay
# ============================================================================

import math
import pathlib

import numpy as np

from dapwatt import grid
from dapwatt.measure import MeasureError

RECORD = "comp_delay.dat"
COLUMNS = ["clk", "q", "qb", "bit", "avdd", "dvdd", "i_avdd", "i_dvdd"]

# clock and stimulus of the deck
PERIOD        = 1e-6
FIRST_EDGE    = 0.5e-6
STOP          = 7.5e-6
DECISIONS     = [1, 0, 1, 0, 1, 0, 1]
DELAY_CLOCKS  = range(1, 7)
SEARCH_LEAD   = 0.1e-6
SETTLE        = 50e-9
LAST_HOLD_END = 7.49e-6
AVERAGE_FROM  = 0.4e-6
AVERAGE_TO    = 7.4e-6

# decision levels as fractions of the supply
HIGH           = 0.9
LOW            = 0.1
TIME_TOLERANCE = 1e-12


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def load_record(path):
    """Named columns of the wrdata record, written with one time column."""
    record = grid.load_sweep(path, ["time", *COLUMNS])
    check_record(record)
    return record


def check_record(record):
    """Raise unless the record holds every column, finite, over the whole run."""
    missing = [name for name in ["time", *COLUMNS] if name not in record]
    if missing:
        raise MeasureError("the record has no " + ", ".join(missing))
    time = np.asarray(record["time"], dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise MeasureError("the record holds fewer than two points")
    for name in ["time", *COLUMNS]:
        column = np.asarray(record[name], dtype=float)
        if column.shape != time.shape:
            raise MeasureError(f"{name} holds {column.size} points, time {time.size}")
        if not np.all(np.isfinite(column)):
            raise MeasureError(f"{name} holds a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time does not rise")
    if time[0] > TIME_TOLERANCE or time[-1] < STOP - TIME_TOLERANCE:
        raise MeasureError(f"the record runs from {time[0]:.6g} s to {time[-1]:.6g} s,"
                           f" not 0 to {STOP:g} s")


# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------

def edge_time(clock):
    """Start of the rising clock edge that opens clock number clock (from 0)."""
    return FIRST_EDGE + clock * PERIOD


def crossing(time, signal, level, start, rising=False):
    """First crossing of level at or after start, linear between points, or None.

    Points before start are skipped, as ngspice's meas does with TD.
    """
    time, signal = np.asarray(time, dtype=float), np.asarray(signal, dtype=float)
    first = int(np.searchsorted(time, start, side="left"))
    if first >= time.size:
        return None
    below = signal[first:] < level
    changes = np.flatnonzero(below[1:] != below[:-1]) + first + 1
    if rising:
        changes = changes[~below[changes - first]]
    if changes.size == 0:
        return None
    index = changes[0]
    slope = (signal[index] - signal[index - 1]) / (time[index] - time[index - 1])
    return float(time[index - 1] + (level - signal[index - 1]) / slope)


def supplies(record):
    """Mean avdd and dvdd over the record."""
    return float(np.mean(record["avdd"])), float(np.mean(record["dvdd"]))


def clock_trigger(record, clock, dvdd):
    """Search start and the clock's rise through dvdd/2 for one clock.

    The search starts 0.1 us ahead of the edge. A clock edge that is missing
    raises, because the record is then not this bench's.
    """
    start = edge_time(clock) - SEARCH_LEAD
    trigger = crossing(record["time"], record["clk"], dvdd / 2, start, rising=True)
    if trigger is None or trigger > edge_time(clock) + PERIOD / 2:
        raise MeasureError(f"the clock does not rise near {edge_time(clock):.6g} s")
    return start, trigger


def edge_delays(record):
    """Clock to q and clock to qb of clocks 2 to 7, in s, as (q, qb) pairs.

    The clock is taken at dvdd/2 on its rise (clock_trigger) and q and qb at
    avdd/2 in either direction, each first after the search start. A delay
    that is missing or negative is None.
    """
    check_record(record)
    vdd, dvdd = supplies(record)
    delays = []
    for clock in DELAY_CLOCKS:
        start, trigger = clock_trigger(record, clock, dvdd)
        pair = []
        for name in ("q", "qb"):
            target = crossing(record["time"], record[name], vdd / 2, start)
            pair.append(None if target is None or target < trigger else target - trigger)
        delays.append(tuple(pair))
    return delays


def bit_delays(record):
    """Clock to bit of clocks 2 to 7, in s, as (rising, delay) pairs.

    Both are taken at dvdd/2, the clock on its rise and the bit in the
    direction of the clock's decision. A delay that is missing or negative is
    None. Every clock of the deck changes the bit.
    """
    check_record(record)
    _, dvdd = supplies(record)
    delays = []
    for clock in DELAY_CLOCKS:
        start, trigger = clock_trigger(record, clock, dvdd)
        rising = bool(DECISIONS[clock])
        target = crossing(record["time"], record["bit"], dvdd / 2, start)
        if target is not None:
            after = int(np.searchsorted(record["time"], target, side="right"))
            if after >= len(record["time"]) or (record["bit"][after] > dvdd / 2) != rising:
                target = None
        delays.append((rising, None if target is None or target < trigger else target - trigger))
    return delays


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def delay_ns(record):
    """Largest clock-to-q or clock-to-qb delay of clocks 2 to 7, in ns.

    A missing crossing gives infinity, so that no limit can pass on it.
    """
    found = [delay for pair in edge_delays(record) for delay in pair]
    if any(delay is None for delay in found):
        return math.inf
    return max(found) * 1e9


def held(record, clock):
    """Whether q, qb and bit hold the decision of clock from 50 ns after its
    edge to the next edge, within 10% and 90% of their supply."""
    vdd, dvdd = supplies(record)
    time = record["time"]
    stop = LAST_HOLD_END if clock == len(DECISIONS) - 1 else edge_time(clock + 1)
    inside = (time >= edge_time(clock) + SETTLE) & (time <= stop)
    if not np.any(inside):
        raise MeasureError(f"no point between {edge_time(clock) + SETTLE:.6g} s and {stop:.6g} s")
    q, qb, bit = (np.asarray(record[name])[inside] for name in ("q", "qb", "bit"))
    if DECISIONS[clock]:
        return bool(q.min() >= HIGH * vdd and qb.max() <= LOW * vdd and bit.min() >= HIGH * dvdd)
    return bool(q.max() <= LOW * vdd and qb.min() >= HIGH * vdd and bit.max() <= LOW * dvdd)


def decisions_ok(record):
    """1 when every crossing is found and every clock holds its decision, else 0."""
    crossings_found = all(delay is not None for pair in edge_delays(record) for delay in pair)
    every_held = all([held(record, clock) for clock in range(len(DECISIONS))])
    return int(crossings_found and every_held)


def i_avg_ua(record):
    """Mean current drawn from avdd and dvdd over seven whole clocks, in uA.

    As ngspice's meas AVG, the trapezoid runs over the points inside the
    window and is divided by the time those points span.
    """
    check_record(record)
    time = record["time"]
    inside = (time >= AVERAGE_FROM) & (time <= AVERAGE_TO)
    if np.count_nonzero(inside) < 2:
        raise MeasureError("fewer than two points in the averaging window")
    span = time[inside][-1] - time[inside][0]
    if not span > 0:
        raise MeasureError("the averaging window spans no time")
    total = 0.0
    for name in ("i_avdd", "i_dvdd"):
        current = np.asarray(record[name])[inside]
        total += float(np.sum((current[1:] + current[:-1]) / 2 * np.diff(time[inside]))) / span
    return float(-total * 1e6)


def bit_delay_ns(record):
    """Largest and smallest clock-to-bit delay of clocks 2 to 7, and the
    largest of each direction, in ns.

    A missing edge moves each figure to its own worst side, infinity for the
    largest and minus infinity for the smallest, so no timing can pass on it.
    """
    found = bit_delays(record)
    if any(delay is None for _, delay in found):
        return {"bit_delay_max_ns": math.inf, "bit_delay_min_ns": -math.inf,
                "bit_rise_delay_ns": math.inf, "bit_fall_delay_ns": math.inf}
    return {
        "bit_delay_max_ns":  max(delay for _, delay in found) * 1e9,
        "bit_delay_min_ns":  min(delay for _, delay in found) * 1e9,
        "bit_rise_delay_ns": max(delay for rising, delay in found if rising) * 1e9,
        "bit_fall_delay_ns": max(delay for rising, delay in found if not rising) * 1e9,
    }


def figures(folder):
    """Delay, decision, clock-to-bit and current figures of one comp_delay
    run in folder."""
    record = load_record(pathlib.Path(folder) / RECORD)
    return {
        "delay_ns":     delay_ns(record),
        "decisions_ok": decisions_ok(record),
        "i_avg_ua":     i_avg_ua(record),
        **bit_delay_ns(record),
    }
