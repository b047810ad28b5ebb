# icmfb: compensator gates swamp the vcmc zero

The first icmfb closed its loop with a series 450 kOhm and 10 pF from vcmc to avdd, which gave 65 degrees against the small compensator stand-in. The drawn mult_load compensators put roughly 24 pF of gate on vcmc, which shunts the resistor below the loop crossing, and the margin fell to 19 degrees. The resistor and capacitor were replaced by 3 pF from each virtual ground to vcmc, which gives a proportional path through capacitive division with no DC load, and the margin is now 72 degrees at tt with mult_load.
