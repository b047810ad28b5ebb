# Bias master loop oscillates after power-up

The replica tail is mirrored from the master current, and a step of that tail reaches routp, and so the master diode, before the degenerated routn mirror can copy its half across. For about 100 ns the loop gain is near 7, and a supply-ramp transient at tt swung I_U between 0.2 and 16 uA with a period of about 20 us. A DC operating point does not show it, because the loop gain at DC is only 0.08. A 500 kOhm, 4 pF filter on ntail cured the oscillation but stopped the operating point of mult_dc from converging at the slow corner, so the fix is 31 pF of cap_cmim from routp to avdd (1.7 us with the master diode). I_U now settles within 1% about 15 us after the supply ramp ends, at tt, slow and fast.

The loop benches of both integrators were first written with an ideal bias stand-in while this oscillation stood. With the 31 pF in place they now run on the bias cell and its replica core.
