# ============================================================================
# ideal_loop.py : ideal second-order loop shared by the window tests
# ============================================================================

import numpy as np

PERIOD = 1e-6
C1 = 20e-12
I_DAC = 10e-6


def ideal_loop(u, steps=40):
    """Continuous-time loop (1 + 1.5 sT)/(sT)^2 with an NRZ DAC.

    u holds the input of each clock as a fraction of I_DAC, so the first
    integrator of C1 is fed by u*I_DAC less the DAC current. The bit is
    decided from v2 at each clock edge and held for the clock. Returns the
    bits, v1 (volts) at each edge including the last, and v1 after every one
    of the steps time steps of each clock.
    """
    dt = PERIOD / steps
    v1, v2 = 0.0, 0.0
    bits, v1_at_edge, v1_trace = [], [], []
    for u_clock in u:
        bit = 1 if v2 < 0 else 0
        d = 2 * bit - 1
        bits.append(bit)
        v1_at_edge.append(v1)
        slope = (d - u_clock) * I_DAC / C1
        for _ in range(steps):
            v2 += (v1 / PERIOD) * dt + 1.5 * slope * dt
            v1 += slope * dt
            v1_trace.append(v1)
    v1_at_edge.append(v1)
    return np.array(bits), np.array(v1_at_edge), np.array(v1_trace)
