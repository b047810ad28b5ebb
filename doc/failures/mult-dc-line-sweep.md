# One sweep for both feedthrough lines rails the first integrator

The first cut of the five-sweep `mult_dc` put the x line and the y line into one sweep, x from -0.55 to 0.55 V in 50 mV steps inside y at -0.5, 0 and 0.5 V, and picked the zero, feedthrough and overdrive points out of its 69 rows. On the 1 MOhm feedback the product term at x = y = +-0.5 V, about 7 uA, drives int1 to a rail, so the off-line rows needed dynamic gmin stepping one after another and ngspice warned of a singular matrix at node fp1. That sweep alone took about 28 s of the run's 39 s, against 26 s for the whole old deck (nominal run at tt, ngspice's `rusage`). Its first write of the picked rows also failed: with `wr_singlescale` set, `wrdata` refuses vectors shorter than the plot's scale ("Option 'singlescale' not possible"), and a string variable was needed to keep the overdrive minimum past the plots that followed.

Fix: the x line runs at y = 0 only (23 points) and the y line at x = 0 (3 points) in a sweep of its own, each file holds its whole sweep, and dapwatt/grid.py finds each point by its coordinates, as it already did for the feedthrough points; the device figures are columns of the same files. The run then took 12.4 s, with the figures of the old deck (run-time record, section 3).
