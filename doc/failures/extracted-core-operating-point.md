# Loop benches lose their operating point with the extracted core

With the layout key of mult_core set in the modulator's sign-off configuration, so that every bench simulates the extracted block (200 NMOS, 52 PMOS and 18 rppd with dummies, fingers apart, and 453 wire capacitors), mult_dc, startup and idle ran at tt, but the operating points of int1_loop and bias_loop stopped after gmin stepping, source stepping and the transient operating point with "Timestep too small; trouble with node refp" (`signoff sim signoff/dapwatt.toml int1_loop --corner tt`, and the same for bias_loop). Both benches give the first integrator only 100 MOhm across each C1 as its DC path, and both hold the comparator's latch at its balance point with the clock low.

Tried on int1_loop: a transient operating point of 500 us in steps of 1 us, 10 MOhm across each C1, and the default pivot tolerance each still stopped. 1 MOhm across each C1 ran, but moved the icmfb loop's margin from 72.0 to 75.1 degrees, since its crossing at 80 kHz lies near the new pole. A first operating point at 1 MOhm followed by one at 100 MOhm did not help, because ngspice starts each operating point afresh.

Fix: bias_loop gives int1 an rppd pair of about 1 MOhm across each C1, as mult_dc does, beside its 100 MOhm (now redundant, and left in place), which leaves the master loop's figure at tt unchanged on the schematic (0.316215 before, 0.316216 after) and lets the bench run with the extracted block (0.316212). int1_loop closes each C1 with 1 MOhm in series with 1 MH, fed from v1 through a 0.5 V source (the step from vcmo to vcmi). The operating point sees 1 MOhm and converges with the extracted block at tt, slow and fast; the inductor opens the path above 1 Hz, so the loops do not see it, and the source keeps common-mode current out of the virtual grounds (a plain 1 MOhm drew 0.5 uA from each and moved vcmc by 11 mV). On the schematic at tt the margins read 77.614 and 71.946 degrees against 77.612 and 71.993 with the 100 MOhm; the loop gain at 10 Hz rose from 63.1 to 67.6 dB, since the 100 MOhm had loaded C1 there. With the block extracted they read 77.416 and 70.396 degrees (`signoff sim signoff/dapwatt.toml int1_loop --corner tt`). The transient benches take longer with the extracted block (idle at tt, 7.4 against 4.3 CPU min), because the extraction keeps every finger as a device of its own.
