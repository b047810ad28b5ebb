# ============================================================================
# test_bitstream.py : window figures of a modulator record
# ============================================================================

import numpy as np
import pytest

from dapwatt import bitstream, measure
from ideal_loop import I_DAC, ideal_loop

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
    figures = bitstream.window_figures(time, bit, v1, POINTS, GAIN, I_DAC, DVDD)
    assert figures["fs_mean"] == pytest.approx(0.7)
    assert figures["predicted_a"] == pytest.approx(0.35)
    assert figures["predicted_b"] == pytest.approx(-0.35)
    assert figures["mean_error_pct"] <= 2.2
    assert figures["corrected_error_a_pct"] == pytest.approx(0.0, abs=0.1)
    assert figures["corrected_error_b_pct"] == pytest.approx(0.0, abs=0.1)
    assert figures["ones_a"] + figures["ones_b"] == pytest.approx(200, abs=4)


def test_halved_dac_and_swapped_sign_are_caught():
    time, bit, v1 = record(POINTS)
    halved = bitstream.window_figures(time, bit, v1, POINTS, GAIN, I_DAC / 2, DVDD)
    assert halved["mean_error_pct"] > 20
    swapped = bitstream.window_figures(time, bit, v1, POINTS, -GAIN, I_DAC, DVDD)
    assert swapped["mean_error_pct"] > 90


def test_worst_window_is_reported_in_both_orders():
    # the second phase asks for a product of 0.3 FS against 0.5 FS delivered
    wrong = ((0.5, 0.25), (0.5, -0.15))
    time, bit, v1 = record(POINTS)
    figures = bitstream.window_figures(time, bit, v1, wrong, GAIN, I_DAC, DVDD)
    assert figures["mean_error_pct"] == pytest.approx(abs(figures["error_b_pct"]))
    assert abs(figures["error_b_pct"]) > 15 > abs(figures["error_a_pct"])
    flipped = ((0.5, 0.15), (0.5, -0.25))
    figures = bitstream.window_figures(time, bit, v1, flipped, GAIN, I_DAC, DVDD)
    assert figures["mean_error_pct"] == pytest.approx(abs(figures["error_a_pct"]))


def test_short_record_fails():
    time, bit, v1 = record(POINTS)
    keep = time < 300e-6
    with pytest.raises(measure.MeasureError):
        bitstream.window_figures(time[keep], bit[keep], v1[keep], POINTS, GAIN, I_DAC, DVDD)


def test_average_power_known_answer():
    time = np.linspace(0, 40e-6, 4001)
    current = -np.full_like(time, 400e-6)
    assert bitstream.average_power(time, (current,), (3.3,)) == pytest.approx(1.32e-3)
    with pytest.raises(measure.MeasureError):
        bitstream.average_power(time[:1], (current[:1],), (3.3,))
