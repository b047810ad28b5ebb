# ============================================================================
# test_loop_windows.py : ideal second-order loop over 200-clock windows
# ============================================================================

import pytest

from dapwatt import measure
from ideal_loop import C1, I_DAC, PERIOD, ideal_loop


@pytest.mark.parametrize("u", [0.35, -0.35, 0.0, 0.5])
def test_windows_of_ideal_loop(u):
    bits, v1, _ = ideal_loop([u] * (20 + 200 + 200))
    fs = 0.7
    for start in (20, 220):
        window = bits[start:start + 200]
        mean = measure.window_mean(window)
        assert abs(measure.error_pct(mean, u, fs)) <= 2.2
        corrected = measure.corrected_mean(mean, v1[start + 200] - v1[start], C1,
                                           I_DAC, 200, PERIOD)
        assert corrected == pytest.approx(u, abs=1e-9)


def test_window_error_catches_halved_dac():
    bits, _, _ = ideal_loop([0.35] * 220)
    mean = measure.window_mean(bits[20:220])
    assert abs(measure.error_pct(mean, 0.35 / 2, 0.7)) > 20
