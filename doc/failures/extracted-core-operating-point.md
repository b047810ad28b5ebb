# Loop benches lose their operating point with the extracted core

With the layout key of mult_core set in the modulator's sign-off configuration, so that every bench simulates the extracted block (200 NMOS, 52 PMOS and 18 rppd with dummies, fingers apart, and 453 wire capacitors), mult_dc, startup and idle ran at tt, but the operating points of int1_loop and bias_loop stopped after gmin stepping, source stepping and the transient operating point with "Timestep too small; trouble with node refp" (`signoff sim signoff/dapwatt.toml int1_loop --corner tt`, and the same for bias_loop). Both benches give the first integrator only 100 MOhm across each C1 as its DC path, and both hold the comparator's latch at its balance point with the clock low.

Tried on int1_loop: a transient operating point of 500 us in steps of 1 us, 10 MOhm across each C1, and the default pivot tolerance each still stopped. 1 MOhm across each C1 ran, but moved the icmfb loop's margin from 72.0 to 75.1 degrees, since its crossing at 80 kHz lies near the new pole. A first operating point at 1 MOhm followed by one at 100 MOhm did not help, because ngspice starts each operating point afresh.

Fix so far: bias_loop gives int1 an rppd pair of about 1 MOhm across each C1, as mult_dc does, beside its 100 MOhm (now redundant, and left in place), which leaves the master loop's figure at tt unchanged on the schematic (0.316215 before, 0.316216 after) and lets the bench run with the extracted block (0.316212). int1_loop is not mended, so the modulator's configuration keeps the schematic of mult_core and the pending list holds the case. The transient benches also took 1.7 times as long with the extracted block (idle at tt, 7.4 against 4.3 CPU min).
