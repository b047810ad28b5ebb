# Loop offset at zero inputs read from the integrator output

The bench idle runs the whole modulator at x = y = 0 and prints the mean of clocks 20 to 99 corrected by the first integrator's charge. At tt on the schematic its first attempt read -0.208% FS against the +-0.1% FS row (`signoff sim signoff/dapwatt.toml idle --corner tt`), -0.147% at fast and +0.002% at slow.

The bitstream of that run alternates 0101, the idle tone of a second-order loop, broken by bursts (0011 1000 111) in which v1 swings to -0.71 V and +0.77 V. A record of the first 41 clocks with v2 and the virtual grounds saved shows that the bursts are the loop's idle limit cycle, not a start: during each 0101 stretch v2 drifts by about 25 mV a clock pair until a double bit resets it, every six clocks at first and more seldom later. The first note on this failure took the bursts for a start that had not settled; that was wrong.

The error came from the read of the integrator's state at the window edges, which was taken from v1, the OTA output, 40 ns after the edge and extrapolated back to the edge along the new bit's ramp:

- v1 is not the voltage across C1. When the DAC reverses, the virtual grounds step by about 21 mV differential (settled +-10.7 mV with the bit, 36 mV peak at 20 ns) and v1 steps the other way, while the voltage across C1, v1 + (vgp - vgn), stays continuous. Read in two-clock windows of the same record, v1 gave corrected means off by up to 0.058; the C1 voltage, read the same way, up to 0.012.
- The DAC takes each bit about 9.7 ns after the clock edge (comparator and switches). The charge of a bit flows from that moment to the same moment of the next clock, so a state read at the edge itself is off by 9.7 ns of ramp, about 10 mV of C1 voltage, wherever the bits before the two window ends differ.

The 0101 stretches have the same bit at both ends of any even window, so windows that started and ended there read near zero (the +0.001% from clock 30 in the first note), and windows that touched a burst did not.

Fix: the benches idle and modulator save vgp and vgn beside v1p and v1n, and the window reads the voltage across C1. At each window edge it fits the ramp of the old bit before the edge and of the new bit after it, finds the switching moment where the ramps of the record's bit changes meet (the median over the window), and takes the state there. Tested Python in dapwatt/bitstream.py does this, with cases of a DAC that switches 10 ns late and of a record with no bit change. With the fix, two-clock windows of the same record agree within 0.005 and 20-clock windows within 0.0005 of zero. What is left is the scale of the correction: the ramps in the loop run at 0.5007 V/us against I_DAC/C1 = 0.5031 V/us from the benches dac_op and cap_c1, 0.48% apart, so the corrected mean keeps 0.48% of the raw mean (0.017% FS of the 3.57% FS raw mean at tt). The correction keeps I_DAC and C1 from their own benches, as the row defines it.

After the fix the same command reads +0.017% FS at tt, +0.002% at slow and -0.001% at fast (`signoff sim signoff/dapwatt.toml idle --corner C`, schematic). The modulator bench at tt, read the same way, gives corrected errors of +0.24% and -0.21% FS, where the read at the edge gave -0.28%.
