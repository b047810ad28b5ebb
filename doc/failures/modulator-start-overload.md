# Bitstream window opened during overload recovery

The first runs of the modulator bench started from a plain operating point, in which both integrators have no DC path and rail (v1 at -3.28 V differential). The loop then took about 28 clocks to recover, so the first 200-clock window began with v1 at 1.76 V and its plain mean was 4.1% FS low at the fast corner (1.4% at tt), while the mean corrected by the integrator charge was within 0.42%. The bench now starts both integrator outputs at their common mode with .ic, as a loop that has already run, and the start from power-up stays the subject of the startup bench. The input step of the second phase was also moved from mid-clock to 15 ns before the edge that opens it.
