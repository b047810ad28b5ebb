# chop_out: output switches too narrow for the on-resistance row

The first cut drew the output switches 10 um wide against 40 um at the input, on the view that the core's high output impedance hides their resistance. The row of the chopper configuration holds every switch to 300 Ohm, 3% of the 10 kOhm source, and chop_switch read 1.20 to 1.36 kOhm for them at slow, tt and fast (schematic). The 40 um input switches read 298 Ohm at fast, too close to the limit. Both choppers now use one 60 um switch (four fingers at 0.4 um), which reads at most 200 Ohm at the input and 228 Ohm at the output. The channel charge that grows with it reaches the first integrator as common mode, and only its mismatch within a pair is differential.
