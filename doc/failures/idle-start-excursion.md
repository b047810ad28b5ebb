# Loop offset at zero inputs read from a start that has not settled

The bench idle runs the whole modulator at x = y = 0 from the start of the modulator bench (both integrators at 1.5 V on each side) and counts clocks 20 to 99. At tt on the schematic its charge-corrected mean read -0.208% FS against the +-0.1% FS row (`signoff sim signoff/dapwatt.toml idle --corner tt`, the first attempt). The bitstream of that run alternates 0101, the idle tone of a second-order loop, but is broken every six clocks by an excursion (0011 1000 111) in which v1 swings to -0.71 V and +0.77 V; the last excursion ends at clock 22, after which v1 steps between -0.20 and +0.26 V. Read from the same record, the window of 80 clocks from clock 20 gives -0.208%, 70 clocks from clock 30 give +0.001% and 60 clocks from clock 40 give 0.000% FS. So the figure is set by the start, not by the loop in its idle tone. The error of -0.0015 in d over 80 clocks is about 0.12 of one clock's DAC charge, or 60 mV of v1; how much of it is the read of v1 at the peak of an excursion and how much a charge that the correction misses was not found.

Cause: the start state of the bench, with both integrators balanced, is far from the idle tone's states of the second integrator, and the loop needs about 22 clocks to leave its start-up limit cycle.

Fix: not made yet. The row stays pending at its bench of 20 settling clocks. Candidates are a start of the second integrator at its idle-tone level, or a read of v1 at each window edge that holds through the integrator's recovery; neither may hide a loop offset that is there once the tone has settled.
