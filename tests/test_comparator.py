# ============================================================================
# test_comparator.py : delay and decision figures of comp_delay
# ============================================================================

import math

import numpy as np
import pytest

from dapwatt import comparator
from dapwatt.measure import MeasureError

VDD = 3.3
DVDD = 1.2
STEP = 0.5e-9
RAMP = 2e-9

# clock to q and to qb per clock in ns; clock 1 is outside the delay figure
DELAYS_Q  = [40.0, 2.0, 2.5, 3.0, 2.2, 2.8, 2.1]
DELAYS_QB = [40.0, 2.4, 2.4, 2.4, 3.6, 2.4, 2.4]
WORST_NS = 3.6

# the record's bit follows q by 1 ns; clocks 2, 4 and 6 raise it
BIT_LAG_NS = 1.0
BIT_MAX_NS = 4.0
BIT_MIN_NS = 3.0
BIT_RISE_NS = 3.5
BIT_FALL_NS = 4.0


def ramps(time, start_level, steps):
    """Piecewise-linear wave that moves to each level of steps, centred on its time."""
    points, levels = [0.0], [start_level]
    for centre, level in steps:
        points += [centre - RAMP / 2, centre + RAMP / 2]
        levels += [levels[-1], level]
    points.append(comparator.STOP + 1e-9)
    levels.append(levels[-1])
    return np.interp(time, points, levels)


def clock_crossing(clock):
    """Clock at dvdd/2, halfway up the 5 ns rise of the deck's pulse."""
    return comparator.edge_time(clock) + 2.5e-9


def make_record(delays_q=DELAYS_Q, delays_qb=DELAYS_QB, levels=None, stop=comparator.STOP):
    """A comp_delay record with the given delays, ideal supplies and 0.85 uA."""
    time = np.arange(0.0, stop + STEP / 2, STEP)
    levels = list(comparator.DECISIONS) if levels is None else levels

    clock_points, clock_levels = [0.0], [0.0]
    for clock in range(8):
        edge = comparator.edge_time(clock)
        clock_points += [edge, edge + 5e-9, edge + 500e-9, edge + 505e-9]
        clock_levels += [0.0, DVDD, DVDD, 0.0]
    clk = np.interp(time, clock_points, clock_levels)

    def output(delays, high, low, lag=0.0):
        steps, previous = [], 0
        for clock, level in enumerate(levels):
            if level != previous:
                steps.append((clock_crossing(clock) + delays[clock] * 1e-9 + lag,
                              high if level else low))
            previous = level
        return ramps(time, low, steps)

    q = output(delays_q, VDD, 0.0)
    qb = VDD - output(delays_qb, VDD, 0.0)
    bit = output(delays_q, DVDD, 0.0, lag=1e-9)

    # supply currents: large outside the averaging window, 0.85 uA inside it
    i_avdd = np.where((time > 0.1e-6) & (time < 0.2e-6), -100e-6, -0.8e-6)
    i_dvdd = np.where((time > 7.45e-6) & (time < 7.48e-6), -100e-6, -0.05e-6)
    return {"time": time, "clk": clk, "q": q, "qb": qb, "bit": bit,
            "avdd": np.full_like(time, VDD), "dvdd": np.full_like(time, DVDD),
            "i_avdd": i_avdd, "i_dvdd": i_dvdd}


def glitch(record, name, low, high, start=2.8e-6, stop=2.9e-6):
    """Move one output between start and stop from its level to the other one."""
    time = record["time"]
    inside = (time >= start) & (time <= stop)
    level = record[name][inside]
    record[name][inside] = np.where(level > (low + high) / 2, low, high)
    return record


def write_record(path, record, columns=None):
    columns = columns or ["time", *comparator.COLUMNS]
    rows = np.column_stack([record[name] for name in columns])
    lines = [" ".join(columns)] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_known_delays():
    record = make_record()
    delays = comparator.edge_delays(record)
    assert [pair[0] * 1e9 for pair in delays] == pytest.approx(DELAYS_Q[1:], abs=1e-6)
    assert [pair[1] * 1e9 for pair in delays] == pytest.approx(DELAYS_QB[1:], abs=1e-6)
    assert comparator.delay_ns(record) == pytest.approx(WORST_NS, abs=1e-6)


def test_first_clock_is_left_out_of_the_delay():
    # clock 1 sets the state, and its 40 ns must not reach the figure
    assert comparator.delay_ns(make_record()) < 40.0


def test_good_record_decides():
    assert comparator.decisions_ok(make_record()) == 1


def test_current_over_whole_clocks():
    record = make_record()
    assert comparator.i_avg_ua(record) == pytest.approx(0.85, rel=1e-9)
    time = record["time"]
    # a step at the middle of the window, ramped over two points
    record["i_dvdd"] = np.interp(time, [0.0, 3.8995e-6, 3.9005e-6, comparator.STOP],
                                 [-0.05e-6, -0.05e-6, -0.15e-6, -0.15e-6])
    assert comparator.i_avg_ua(record) == pytest.approx(0.9, rel=1e-6)


def test_known_bit_delays():
    record = make_record()
    delays = comparator.bit_delays(record)
    assert [rising for rising, _ in delays] == [bool(level) for level in comparator.DECISIONS[1:]]
    assert [delay * 1e9 for _, delay in delays] == pytest.approx(
        [delay + BIT_LAG_NS for delay in DELAYS_Q[1:]], abs=1e-6)
    figures = comparator.bit_delay_ns(record)
    assert figures["bit_delay_max_ns"] == pytest.approx(BIT_MAX_NS, abs=1e-6)
    assert figures["bit_delay_min_ns"] == pytest.approx(BIT_MIN_NS, abs=1e-6)
    assert figures["bit_rise_delay_ns"] == pytest.approx(BIT_RISE_NS, abs=1e-6)
    assert figures["bit_fall_delay_ns"] == pytest.approx(BIT_FALL_NS, abs=1e-6)


def test_figures_from_file(tmp_path):
    write_record(tmp_path / comparator.RECORD, make_record())
    figures = comparator.figures(tmp_path)
    assert figures["delay_ns"] == pytest.approx(WORST_NS, abs=1e-6)
    assert figures["decisions_ok"] == 1
    assert figures["i_avg_ua"] == pytest.approx(0.85, rel=1e-9)
    assert figures["bit_delay_max_ns"] == pytest.approx(BIT_MAX_NS, abs=1e-6)
    assert figures["bit_delay_min_ns"] == pytest.approx(BIT_MIN_NS, abs=1e-6)


# ----------------------------------------------------------------------------
# Failed decisions
# ----------------------------------------------------------------------------

def test_missing_q_edge():
    # q stays low through the last clock, which wants it high
    record = make_record()
    record["q"] = make_record(levels=comparator.DECISIONS[:-1] + [0])["q"]
    last = comparator.edge_delays(record)[-1]
    assert last[0] is None
    assert last[1] * 1e9 == pytest.approx(DELAYS_QB[-1], abs=1e-6)
    assert comparator.delay_ns(record) == math.inf
    assert comparator.decisions_ok(record) == 0


def test_missing_bit_edge_goes_to_both_worst_sides():
    # the bit stays low through the last clock, which wants it high
    record = make_record()
    record["bit"] = make_record(levels=comparator.DECISIONS[:-1] + [0])["bit"]
    assert comparator.bit_delays(record)[-1][1] is None
    figures = comparator.bit_delay_ns(record)
    assert figures["bit_delay_max_ns"] == math.inf
    assert figures["bit_delay_min_ns"] == -math.inf


def test_bit_in_the_wrong_direction_is_no_delay():
    # an inverted bit crosses half swing at every edge, but the wrong way
    record = make_record()
    record["bit"] = DVDD - record["bit"]
    assert all(delay is None for _, delay in comparator.bit_delays(record))
    assert comparator.bit_delay_ns(record)["bit_delay_max_ns"] == math.inf


def test_bit_before_its_clock_is_no_delay():
    # the bit settles 20 ns ahead of clock 5
    delays = list(DELAYS_Q)
    delays[4] = -22.5
    record = make_record()
    record["bit"] = make_record(delays_q=delays)["bit"]
    assert comparator.bit_delays(record)[3][1] is None
    assert comparator.bit_delay_ns(record)["bit_delay_min_ns"] == -math.inf


def test_q_before_its_clock_is_no_delay():
    # q settles 20 ns ahead of clock 5, so the delay there would be negative
    delays = list(DELAYS_Q)
    delays[4] = -22.5
    record = make_record(delays_q=delays)
    assert comparator.edge_delays(record)[3][0] is None
    assert comparator.delay_ns(record) == math.inf
    assert comparator.decisions_ok(record) == 0


@pytest.mark.parametrize("name, low, high", [
    ("q", 0.0, VDD),
    ("qb", 0.0, VDD),
    ("bit", 0.0, DVDD),
])
def test_decision_flips_mid_clock(name, low, high):
    record = glitch(make_record(), name, low, high)
    assert comparator.delay_ns(record) == pytest.approx(WORST_NS, abs=1e-6)
    assert comparator.decisions_ok(record) == 0


def test_weak_decision():
    # q sags to 85% of avdd, short of the 90% that a decision must hold
    record = make_record()
    time = record["time"]
    record["q"][(time > 2.8e-6) & (time < 2.9e-6)] = 0.85 * VDD
    assert comparator.decisions_ok(record) == 0


def test_swapped_outputs():
    record = make_record()
    record["q"], record["qb"] = record["qb"], record["q"]
    assert comparator.delay_ns(record) == pytest.approx(WORST_NS, abs=1e-6)
    assert comparator.decisions_ok(record) == 0


# ----------------------------------------------------------------------------
# Short, garbled and missing records
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("figure", [comparator.delay_ns, comparator.decisions_ok,
                                    comparator.i_avg_ua, comparator.bit_delay_ns])
def test_record_cut_short_raises(figure):
    record = make_record(stop=6.0e-6)
    with pytest.raises(MeasureError):
        figure(record)


def test_missing_clock_edge_raises():
    record = make_record()
    time = record["time"]
    record["clk"][(time > 3.4e-6) & (time < 4.4e-6)] = 0.0
    with pytest.raises(MeasureError):
        comparator.delay_ns(record)


def test_non_finite_value_raises():
    record = make_record()
    record["qb"][1000] = np.nan
    with pytest.raises(MeasureError):
        comparator.decisions_ok(record)


def test_missing_file_raises(tmp_path):
    with pytest.raises(MeasureError):
        comparator.figures(tmp_path)


@pytest.mark.parametrize("damage", [
    lambda lines: [lines[0].replace("qb", "qx")] + lines[1:],
    lambda lines: [lines[0].replace(" i_dvdd", "")] + lines[1:],
    lambda lines: lines[:5000] + [lines[5000].replace("e", "x", 1)] + lines[5001:],
    lambda lines: lines[:5000] + [" ".join(lines[5000].split()[:-1])] + lines[5001:],
    lambda lines: lines[:1],
    lambda lines: [],
])
def test_garbled_file_raises(tmp_path, damage):
    path = tmp_path / comparator.RECORD
    write_record(path, make_record())
    path.write_text("\n".join(damage(path.read_text().splitlines())) + "\n")
    with pytest.raises(MeasureError):
        comparator.figures(tmp_path)
