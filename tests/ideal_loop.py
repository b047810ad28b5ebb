# ============================================================================
# ideal_loop.py : ideal second-order loop shared by the window tests
# ============================================================================

import numpy as np

PERIOD = 1e-6
C1 = 20e-12
I_DAC = 10e-6


def ideal_loop(u, steps=40, delay_steps=0):
    """Continuous-time loop (1 + 1.5 sT)/(sT)^2 with an NRZ DAC.

    u holds the input of each clock as a fraction of I_DAC, so the first
    integrator of C1 is fed by u*I_DAC less the DAC current. The bit is
    decided from v2 at each clock edge and held for the clock; the DAC takes
    it delay_steps time steps after the edge. Returns the bits, v1 (the C1
    voltage, in volts) at each edge including the last, and v1 after every
    one of the steps time steps of each clock.
    """
    dt = PERIOD / steps
    v1, v2 = 0.0, 0.0
    d_old = -1
    bits, v1_at_edge, v1_trace = [], [], []
    for u_clock in u:
        bit = 1 if v2 < 0 else 0
        d = 2 * bit - 1
        bits.append(bit)
        v1_at_edge.append(v1)
        for step in range(steps):
            slope = ((d if step >= delay_steps else d_old) - u_clock) * I_DAC / C1
            v2 += (v1 / PERIOD) * dt + 1.5 * slope * dt
            v1 += slope * dt
            v1_trace.append(v1)
        d_old = d
    v1_at_edge.append(v1)
    return np.array(bits), np.array(v1_at_edge), np.array(v1_trace)
