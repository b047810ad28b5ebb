# ============================================================================
# test_bitstream.py : window figures of a modulator record
# ============================================================================

import numpy as np
import pytest

from dapwatt import bitstream, measure
from ideal_loop import C1, I_DAC, ideal_loop

STEPS = 50
GAIN = 28e-6
DVDD = 1.2


def record(inputs):
    """Ideal loop as a transistor record: time, bit level and v1 in volts.

    The clock edges sit at 0.5 us + n us, and the bit decided at an edge
    holds until the next one. The inputs change from the first pair to the
    second at clock 220.
    """
    clocks = 2 * bitstream.PHASE_CLOCKS + 2
    phase = [inputs[0 if clock < bitstream.PHASE_CLOCKS else 1] for clock in range(clocks)]
    bits, _, v1 = ideal_loop([GAIN * x * y / I_DAC for x, y in phase], STEPS)
    time = bitstream.FIRST_EDGE + bitstream.PERIOD / STEPS * np.arange(1, v1.size + 1)
    return time, DVDD * np.repeat(bits, STEPS), v1


POINTS = ((0.5, 0.25), (0.5, -0.25))


def test_ideal_loop_meets_its_prediction():
    time, bit, v1 = record(POINTS)
    figures = bitstream.window_figures(time, bit, v1, POINTS, GAIN, I_DAC, C1, DVDD)
    assert figures["fs_mean"] == pytest.approx(0.7)
    assert figures["predicted_a"] == pytest.approx(0.35)
    assert figures["predicted_b"] == pytest.approx(-0.35)
    assert figures["mean_error_pct"] <= 2.2
    assert figures["corrected_error_a_pct"] == pytest.approx(0.0, abs=0.1)
    assert figures["corrected_error_b_pct"] == pytest.approx(0.0, abs=0.1)
    assert figures["ones_a"] + figures["ones_b"] == pytest.approx(200, abs=4)


def test_halved_dac_and_swapped_sign_are_caught():
    time, bit, v1 = record(POINTS)
    halved = bitstream.window_figures(time, bit, v1, POINTS, GAIN, I_DAC / 2, C1, DVDD)
    assert halved["mean_error_pct"] > 20
    swapped = bitstream.window_figures(time, bit, v1, POINTS, -GAIN, I_DAC, C1, DVDD)
    assert swapped["mean_error_pct"] > 90


def test_worst_window_is_reported_in_both_orders():
    # the second phase asks for a product of 0.3 FS against 0.5 FS delivered
    wrong = ((0.5, 0.25), (0.5, -0.15))
    time, bit, v1 = record(POINTS)
    figures = bitstream.window_figures(time, bit, v1, wrong, GAIN, I_DAC, C1, DVDD)
    assert figures["mean_error_pct"] == pytest.approx(abs(figures["error_b_pct"]))
    assert abs(figures["error_b_pct"]) > 15 > abs(figures["error_a_pct"])
    flipped = ((0.5, 0.15), (0.5, -0.25))
    figures = bitstream.window_figures(time, bit, v1, flipped, GAIN, I_DAC, C1, DVDD)
    assert figures["mean_error_pct"] == pytest.approx(abs(figures["error_a_pct"]))


def test_short_record_fails():
    time, bit, v1 = record(POINTS)
    keep = time < 300e-6
    with pytest.raises(measure.MeasureError):
        bitstream.window_figures(time[keep], bit[keep], v1[keep], POINTS, GAIN, I_DAC, C1, DVDD)


def test_swapped_phases_are_caught():
    time, bit, v1 = record(POINTS)
    swapped = bitstream.window_figures(time, bit, v1, POINTS[::-1], GAIN, I_DAC, C1, DVDD)
    assert swapped["mean_error_pct"] > 90
    assert abs(swapped["corrected_error_pct"]) > 90


def test_swapped_v1_flips_the_correction():
    # With v1 of the wrong sign the correction adds the window residue
    # instead of removing it, so each corrected error doubles the plain one.
    time, bit, v1 = record(POINTS)
    right = bitstream.window_figures(time, bit, v1, POINTS, GAIN, I_DAC, C1, DVDD)
    wrong = bitstream.window_figures(time, bit, -v1, POINTS, GAIN, I_DAC, C1, DVDD)
    assert abs(right["corrected_error_pct"]) < 0.1
    residues = []
    for phase in "ab":
        error, corrected = right[f"error_{phase}_pct"], right[f"corrected_error_{phase}_pct"]
        residues.append(abs(error - corrected))
        assert wrong[f"corrected_error_{phase}_pct"] == pytest.approx(2 * error - corrected)
    assert max(residues) > 0.3


def test_corrected_error_keeps_the_worst_sign_in_both_orders():
    inputs = ((0.5, 0.25), (0.5, -0.25))
    time, bit, v1 = record(inputs)
    low_b = bitstream.window_figures(time, bit, v1, ((0.5, 0.25), (0.5, -0.2)),
                                     GAIN, I_DAC, C1, DVDD)
    assert low_b["corrected_error_pct"] == pytest.approx(low_b["corrected_error_b_pct"])
    assert low_b["corrected_error_pct"] < -5
    high_a = bitstream.window_figures(time, bit, v1, ((0.5, 0.2), (0.5, -0.25)),
                                      GAIN, I_DAC, C1, DVDD)
    assert high_a["corrected_error_pct"] == pytest.approx(high_a["corrected_error_a_pct"])
    assert high_a["corrected_error_pct"] > 5


# ----------------------------------------------------------------------------
# Idle offset
# ----------------------------------------------------------------------------

def idle_record(u, steps=STEPS, delay_steps=0):
    clocks = bitstream.SETTLE_CLOCKS + bitstream.IDLE_CLOCKS + 2
    bits, _, v1 = ideal_loop([u] * clocks, steps, delay_steps)
    time = bitstream.FIRST_EDGE + bitstream.PERIOD / steps * np.arange(1, v1.size + 1)
    return time, DVDD * np.repeat(bits, steps), v1


@pytest.mark.parametrize("u", [0.0, 0.0007, -0.0035])
def test_idle_offset_known_answer(u):
    # u of 0.0007 is 0.1% FS of the 0.70 mapping
    time, bit, v1 = idle_record(u)
    figures = bitstream.idle_figures(time, bit, v1, I_DAC, C1, DVDD)
    assert figures["offset_pct"] == pytest.approx(u / 0.7 * 100, abs=1e-6)
    assert figures["clocks"] == 80
    assert figures["ones"] == pytest.approx(40 + 40 * u, abs=2)


@pytest.mark.parametrize("u", [0.0, 0.0007, -0.0035])
def test_idle_offset_with_a_late_dac(u):
    # The DAC takes each bit 10 ns after the edge, as the comparator and the
    # switches do. The reads follow the switching, so the offset holds.
    time, bit, vc = idle_record(u, steps=200, delay_steps=2)
    figures = bitstream.idle_figures(time, bit, vc, I_DAC, C1, DVDD)
    assert figures["switch_delay_ns"] == pytest.approx(10.0, abs=0.1)
    assert figures["offset_pct"] == pytest.approx(u / 0.7 * 100, abs=1e-4)


def test_reads_at_the_clock_edge_miss_a_late_dac():
    # The same late DAC read at the clock edges, as if it switched there,
    # leaves an error of the order of 10 ns of DAC current over a window of
    # 79 clocks, where the bits before its two ends differ.
    time, bit, vc = idle_record(0.0, steps=200, delay_steps=2)
    edges = bitstream.FIRST_EDGE + bitstream.PERIOD * np.arange(20, 99)
    bits = measure.sample_bits(time, bit, edges, bitstream.BIT_DELAY, DVDD / 2)
    exact = bitstream.window(time, bit, vc, 20, 79, C1, I_DAC, DVDD)
    at_edges = [bitstream.c1_state(time, vc, edge, 0.0) for edge in (edges[0], edges[-1] + 1e-6)]
    plain = measure.corrected_mean(measure.window_mean(bits), at_edges[1] - at_edges[0],
                                   C1, I_DAC, 79, bitstream.PERIOD)
    assert exact["corrected_mean"] == pytest.approx(0.0, abs=1e-6)
    assert abs(plain) > 1e-4


def test_window_with_no_bit_change_fails():
    # a record stuck at one bit gives no switching moment to read
    time = bitstream.FIRST_EDGE + 1e-8 * np.arange(1, 12001)
    bit = np.full_like(time, DVDD)
    vc = (time - time[0]) * I_DAC / C1
    with pytest.raises(measure.MeasureError):
        bitstream.idle_figures(time, bit, vc, I_DAC, C1, DVDD)


def test_idle_offset_needs_the_right_c1():
    time, bit, v1 = idle_record(0.0)
    right = bitstream.idle_figures(time, bit, v1, I_DAC, C1, DVDD)
    double = bitstream.idle_figures(time, bit, v1, I_DAC, 2 * C1, DVDD)
    assert right["offset_pct"] == pytest.approx(0.0, abs=1e-6)
    raw = right["raw_offset_pct"]
    assert double["offset_pct"] == pytest.approx(-raw, abs=1e-6)


def test_idle_offset_refuses_short_record():
    time, bit, v1 = idle_record(0.0)
    keep = time < bitstream.last_read(20, 80) - 20e-9
    with pytest.raises(measure.MeasureError):
        bitstream.idle_figures(time[keep], bit[keep], v1[keep], I_DAC, C1, DVDD)


# ----------------------------------------------------------------------------
# Power
# ----------------------------------------------------------------------------

def test_average_power_known_answer():
    time = np.linspace(0, 40e-6, 4001)
    current = -np.full_like(time, 400e-6)
    small = -np.full_like(time, 10e-6)
    assert bitstream.average_power(time, (current,), (3.3,)) == pytest.approx(1.32e-3)
    assert bitstream.average_power(time, (current, small), (3.3, 1.2)) == pytest.approx(1.332e-3)
    with pytest.raises(measure.MeasureError):
        bitstream.average_power(time[:1], (current[:1],), (3.3,))


@pytest.mark.parametrize("order", [0, 1])
def test_reversed_supply_current_raises(order):
    time = np.linspace(0, 40e-6, 4001)
    currents = [-np.full_like(time, 400e-6), np.full_like(time, 10e-6)]
    volts = [3.3, 1.2]
    if order:
        currents, volts = currents[::-1], volts[::-1]
    with pytest.raises(measure.MeasureError, match="reversed"):
        bitstream.average_power(time, currents, volts)


def chop_wave(first, half, clocks):
    """A chop square wave that changes 3 ns into the edges of clocks first,
    first + half, first + 2 * half, ..."""
    time = np.arange(0.0, bitstream.FIRST_EDGE + (clocks + 1) * bitstream.PERIOD, 1e-9)
    since = time - (bitstream.FIRST_EDGE + first * bitstream.PERIOD + 3e-9)
    high = (since >= 0) & (np.floor(since / (half * bitstream.PERIOD)) % 2 == 0)
    return time, np.where(high, 1.2, 0.0)


def test_level_changes_at_the_chop_edges():
    time, chop = chop_wave(61, 128, 330)
    assert bitstream.level_changes(time, chop, 0.6, 20, 298) == [61, 189, 317]


def test_level_changes_late_by_one_clock_are_seen():
    time, chop = chop_wave(62, 128, 330)
    assert bitstream.level_changes(time, chop, 0.6, 20, 298) == [62, 190]


def test_level_changes_refuse_a_short_record():
    time, chop = chop_wave(61, 128, 200)
    with pytest.raises(measure.MeasureError):
        bitstream.level_changes(time, chop, 0.6, 20, 298)


WINDOWS = (20, 20, 41, 256)


def chopped_record(product, offset, chop_first=41):
    """Ideal loop with an offset that the chopper leaves alone in the plain
    window and alternates with chop after it, and the chop wave."""
    clocks = WINDOWS[2] + WINDOWS[3] + 2
    high = [clock >= chop_first and (clock - chop_first) // 128 % 2 == 0 for clock in range(clocks)]
    u = [product + (-offset if chopped else offset) for chopped in high]
    bits, _, v1 = ideal_loop(u, STEPS)
    time = bitstream.FIRST_EDGE + bitstream.PERIOD / STEPS * np.arange(1, v1.size + 1)
    # chop follows the edge by a few ns, as the decimator's register does
    chop = DVDD * np.repeat(high, STEPS).astype(float)
    return time, DVDD * np.repeat(bits, STEPS), v1, chop


# x = 0.5 V and y = 0.25 V give 0.35 of I_DAC, +0.5 FS of the 0.70 mapping
POINT = (0.5, 0.25)


def test_chopped_figures_known_answer():
    # an offset of 0.007 of I_DAC is 1% FS
    time, bit, v1, chop = chopped_record(0.35, 0.007)
    figures = bitstream.chopped_figures(time, bit, v1, chop, WINDOWS, POINT, GAIN, I_DAC, C1, DVDD)
    assert figures["fs_mean"] == pytest.approx(0.7)
    assert figures["predicted"] == pytest.approx(0.35)
    assert figures["plain_error_pct"] == pytest.approx(1.0, abs=1e-6)
    assert figures["chopped_error_pct"] == pytest.approx(0.0, abs=1e-6)
    assert figures["chopped_difference_pct"] == pytest.approx(-1.0, abs=1e-6)


def test_chopped_figures_catch_a_halved_dac_and_a_swapped_sign():
    time, bit, v1, chop = chopped_record(0.35, 0.007)
    halved = bitstream.chopped_figures(time, bit, v1, chop, WINDOWS, POINT, GAIN, I_DAC / 2, C1, DVDD)
    assert halved["chopped_error_pct"] < -20
    swapped = bitstream.chopped_figures(time, bit, v1, chop, WINDOWS, (0.5, -0.25), GAIN, I_DAC, C1, DVDD)
    assert swapped["chopped_error_pct"] == pytest.approx(100.0, abs=1e-6)
    # an offset of the other sign turns the difference round
    time, bit, v1, chop = chopped_record(0.35, -0.007)
    figures = bitstream.chopped_figures(time, bit, v1, chop, WINDOWS, POINT, GAIN, I_DAC, C1, DVDD)
    assert figures["chopped_difference_pct"] == pytest.approx(1.0, abs=1e-6)


def test_chopped_figures_refuse_chop_a_clock_late():
    time, bit, v1, chop = chopped_record(0.35, 0.007, chop_first=42)
    with pytest.raises(measure.MeasureError):
        bitstream.chopped_figures(time, bit, v1, chop, WINDOWS, POINT, GAIN, I_DAC, C1, DVDD)
