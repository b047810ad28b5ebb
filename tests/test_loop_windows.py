# ============================================================================
# test_loop_windows.py : ideal second-order loop over 200-clock windows
# ============================================================================

import numpy as np
import pytest

from dapwatt import measure

STEPS = 40
PERIOD = 1e-6
C1 = 20e-12
I_DAC = 10e-6


def ideal_loop(u, clocks):
    """Continuous-time loop (1 + 1.5 sT)/(sT)^2 with an NRZ DAC.

    Returns the bits and v1 (volts) at the start of each clock, for a first
    integrator of C1 fed by u*I_DAC less the DAC current.
    """
    dt = PERIOD / STEPS
    v1, v2 = 0.0, 0.0
    bits, v1_at_edge = [], []
    for _ in range(clocks):
        bit = 1 if v2 < 0 else 0
        d = 2 * bit - 1
        bits.append(bit)
        v1_at_edge.append(v1)
        for _ in range(STEPS):
            slope = (d - u) * I_DAC / C1
            v2 += (v1 / PERIOD) * dt + 1.5 * slope * dt
            v1 += slope * dt
    v1_at_edge.append(v1)
    return np.array(bits), np.array(v1_at_edge)


@pytest.mark.parametrize("u", [0.35, -0.35, 0.0, 0.5])
def test_windows_of_ideal_loop(u):
    bits, v1 = ideal_loop(u, 20 + 200 + 200)
    fs = 0.7
    for start in (20, 220):
        window = bits[start:start + 200]
        mean = measure.window_mean(window)
        assert abs(measure.error_pct(mean, u, fs)) <= 2.2
        corrected = measure.corrected_mean(mean, v1[start + 200] - v1[start], C1,
                                           I_DAC, 200, PERIOD)
        assert corrected == pytest.approx(u, abs=1e-9)


def test_window_error_catches_halved_dac():
    bits, _ = ideal_loop(0.35, 220)
    mean = measure.window_mean(bits[20:220])
    assert abs(measure.error_pct(mean, 0.35 / 2, 0.7)) > 20
